// ==================================================================================================
// module_imports.rs
// No circle of imports among src/'s modules
// ==================================================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

// --------------------------------------------------------------------------------------------------
// Module tree
// --------------------------------------------------------------------------------------------------

/// Module path of every .rs file under a source root: main.rs is the root "", a/mod.rs and a.rs are
/// "a", a/b.rs is "a::b"
fn modules_of(root: &Path) -> Result<BTreeMap<String, PathBuf>, String> {
    if !root.join("main.rs").is_file() {
        return Err(format!("{}: no main.rs", root.display()));
    }
    let mut modules = BTreeMap::new();
    let mut folders = vec![(root.to_path_buf(), Vec::<String>::new())];
    while let Some((folder, prefix)) = folders.pop() {
        let entries = std::fs::read_dir(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        for entry in entries {
            let path = entry.map_err(|error| error.to_string())?.path();
            let name = path.file_name().and_then(|name| name.to_str()).ok_or(format!("{}: unreadable name", path.display()))?;
            let mut segments = prefix.clone();
            if path.is_dir() {
                segments.push(name.to_string());
                folders.push((path.clone(), segments));
                continue;
            }
            let Some(stem) = name.strip_suffix(".rs") else { continue };
            if !((stem == "main" && prefix.is_empty()) || stem == "mod") {
                segments.push(stem.to_string());
            }
            modules.insert(segments.join("::"), path);
        }
    }
    Ok(modules)
}

// --------------------------------------------------------------------------------------------------
// Paths in a file
// --------------------------------------------------------------------------------------------------

fn is_word(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_'
}

/// Every path that starts at a word followed by '::', braces expanded: "a::{b, c::D}" gives a::b and
/// a::c::D
fn paths_in(text: &str, place: &str) -> Result<Vec<Vec<String>>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut paths = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let starts = is_word(chars[i]) && (i == 0 || !(is_word(chars[i - 1]) || chars[i - 1] == ':'));
        if !starts {
            i += 1;
            continue;
        }
        let mut end = i;
        while end < chars.len() && is_word(chars[end]) {
            end += 1;
        }
        if chars.get(end) == Some(&':') && chars.get(end + 1) == Some(&':') {
            let (found, next) = read_path(&chars, i, place)?;
            paths.extend(found);
            i = next;
        } else {
            i = end;
        }
    }
    Ok(paths)
}

/// Path from a word at `start`, with its brace groups; returns the paths and where reading stopped
fn read_path(chars: &[char], start: usize, place: &str) -> Result<(Vec<Vec<String>>, usize), String> {
    let mut segments = Vec::new();
    let mut i = start;
    loop {
        let begin = i;
        while i < chars.len() && is_word(chars[i]) {
            i += 1;
        }
        if i == begin {
            if chars.get(i) == Some(&'{') {
                let (items, next) = read_group(chars, i + 1, place)?;
                let paths = items.into_iter().map(|item| segments.iter().cloned().chain(item).collect()).collect();
                return Ok((paths, next));
            }
            // "a::*" or "a::<T>": the path ends at its last word
            return Ok((vec![segments], i));
        }
        segments.push(chars[begin..i].iter().collect());
        if chars.get(i) == Some(&':') && chars.get(i + 1) == Some(&':') {
            i += 2;
        } else {
            return Ok((vec![segments], i));
        }
    }
}

/// Items of a brace group up to its closing brace, each read as a path
fn read_group(chars: &[char], mut i: usize, place: &str) -> Result<(Vec<Vec<String>>, usize), String> {
    let mut items = Vec::new();
    loop {
        while i < chars.len() && (chars[i].is_whitespace() || chars[i] == ',') {
            i += 1;
        }
        match chars.get(i) {
            None => return Err(format!("{place}: a brace group of a path is never closed")),
            Some('}') => return Ok((items, i + 1)),
            Some(&c) if is_word(c) => {
                let (found, next) = read_path(chars, i, place)?;
                items.extend(found);
                i = next;
                // "x as y" names x
                while i < chars.len() && !matches!(chars[i], ',' | '}') {
                    if chars[i] == '{' {
                        return Err(format!("{place}: unreadable brace group"));
                    }
                    i += 1;
                }
            }
            Some('*') => i += 1,
            Some(other) => return Err(format!("{place}: unexpected '{other}' in a brace group")),
        }
    }
}

// --------------------------------------------------------------------------------------------------
// Graph
// --------------------------------------------------------------------------------------------------

/// Longest module that a path names, or None for a path outside the crate
fn resolve(module: &str, path: &[String], modules: &BTreeSet<String>, place: &str) -> Result<Option<String>, String> {
    let join = |base: &str, rest: &[String]| -> String {
        let mut segments: Vec<&str> = if base.is_empty() { Vec::new() } else { vec![base] };
        segments.extend(rest.iter().map(String::as_str));
        segments.join("::")
    };
    let (base, rest) = match path[0].as_str() {
        "crate" => (String::new(), &path[1..]),
        "self" => (module.to_string(), &path[1..]),
        "super" => return Err(format!("{place}: super:: other than 'use super::*;' in a test module (write crate::)")),
        first if modules.contains(&join(module, &[first.to_string()])) => (module.to_string(), path),
        _ => return Ok(None),
    };
    for length in (0..=rest.len()).rev() {
        let name = join(&base, &rest[..length]);
        if modules.contains(&name) {
            return Ok(Some(name));
        }
    }
    Ok(Some(String::new()))
}

/// Modules that each module imports, itself left out
fn import_graph(root: &Path) -> Result<BTreeMap<String, BTreeSet<String>>, String> {
    let files = modules_of(root)?;
    let modules: BTreeSet<String> = files.keys().cloned().collect();
    let mut graph = BTreeMap::new();
    for (module, path) in &files {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let place = path.display().to_string();
        let code: String = text
            .lines()
            // An indented "use super::*;" is a test module's import of its own file; at the margin it
            // would import the parent, so it stays in and fails as a super:: path.
            .filter(|line| !(line.trim() == "use super::*;" && line.starts_with(char::is_whitespace)))
            .map(|line| line.split("//").next().unwrap_or(""))
            .collect::<Vec<_>>()
            .join("\n");
        let mut imports = BTreeSet::new();
        for found in paths_in(&code, &place)? {
            if let Some(target) = resolve(module, &found, &modules, &place)? {
                if &target != module {
                    imports.insert(target);
                }
            }
        }
        graph.insert(module.clone(), imports);
    }
    Ok(graph)
}

/// First circle of imports found, as the modules around it
fn find_loop(graph: &BTreeMap<String, BTreeSet<String>>) -> Option<Vec<String>> {
    fn visit(
        module: &str,
        graph: &BTreeMap<String, BTreeSet<String>>,
        trail: &mut Vec<String>,
        done: &mut BTreeSet<String>,
    ) -> Option<Vec<String>> {
        if let Some(at) = trail.iter().position(|seen| seen == module) {
            return Some(trail[at..].to_vec());
        }
        if done.contains(module) {
            return None;
        }
        trail.push(module.to_string());
        for next in graph.get(module).into_iter().flatten() {
            if let Some(circle) = visit(next, graph, trail, done) {
                return Some(circle);
            }
        }
        trail.pop();
        done.insert(module.to_string());
        None
    }
    let mut done = BTreeSet::new();
    graph.keys().find_map(|module| visit(module, graph, &mut Vec::new(), &mut done))
}

fn show(name: &str) -> String {
    if name.is_empty() { "main".into() } else { name.into() }
}

fn loop_of(root: &Path) -> Result<Option<String>, String> {
    Ok(find_loop(&import_graph(root)?).map(|circle| circle.iter().map(|name| show(name)).collect::<Vec<_>>().join(" -> ")))
}

// --------------------------------------------------------------------------------------------------
// Tests
// --------------------------------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/imports").join(name)
}

#[test]
fn the_project_has_no_loop_of_imports() {
    let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    assert_eq!(loop_of(&source), Ok(None));

    // The graph is read, not empty: a few imports that the sources hold
    let graph = import_graph(&source).unwrap();
    let has = |from: &str, to: &str| graph.get(from).is_some_and(|imports| imports.contains(to));
    assert!(has("", "sizer::size"), "main runs mako size");
    assert!(has("sizer::size", "sizer::plan") && has("sizer::switched", "sizer::plan"));
    assert!(has("tiler", "tiler::wiring") && has("tiler::gds", "tiler::wiring"));
    assert!(has("netlist", "sitemap") && has("tiler::array", "sitemap"));
}

#[test]
fn a_tree_without_a_loop_passes() {
    let graph = import_graph(&case("clean")).unwrap();
    assert_eq!(find_loop(&graph), None);
    assert_eq!(graph[""], ["a", "b", "b::c"].map(String::from).into());
    // A child may import its parent while the parent only declares it
    assert_eq!(graph["b::c"], ["a", "b"].map(String::from).into());
}

#[test]
fn loops_of_two_and_three_fail() {
    assert_eq!(loop_of(&case("two")), Ok(Some("a -> b".into())));
    assert_eq!(loop_of(&case("three")), Ok(Some("a -> b -> c".into())));
}

#[test]
fn a_parent_and_its_child_importing_each_other_fail() {
    assert_eq!(loop_of(&case("parent_child")), Ok(Some("p -> p::q".into())));
}

#[test]
fn an_import_in_a_test_module_counts() {
    assert_eq!(loop_of(&case("test_import")), Ok(Some("a -> b".into())));
}

#[test]
fn garbled_or_missing_trees_fail() {
    let super_path = loop_of(&case("super_path")).unwrap_err();
    assert!(super_path.contains("super:: other than"), "{super_path}");
    let super_glob = loop_of(&case("super_glob")).unwrap_err();
    assert!(super_glob.contains("super:: other than"), "{super_glob}");
    let open_brace = loop_of(&case("open_brace")).unwrap_err();
    assert!(open_brace.contains("never closed"), "{open_brace}");
    let no_main = loop_of(&case("no_main")).unwrap_err();
    assert!(no_main.contains("no main.rs"), "{no_main}");
    assert!(loop_of(&case("no_such_tree")).is_err());
}
