// ==================================================================================================
// usage_cases.rs
// mako command line refusals
// ==================================================================================================

use std::process::Command;

fn mako(words: &[&str]) -> (Option<i32>, String, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_mako")).args(words).output().unwrap();
    let stdout = String::from_utf8_lossy(&run.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    (run.status.code(), stdout, stderr)
}

#[test]
fn help_prints_the_usage() {
    let (code, stdout, _) = mako(&["--help"]);
    assert_eq!(code, Some(0));
    assert!(stdout.starts_with("usage: mako COMMAND"), "{stdout}");
}

#[test]
fn refusals_name_the_word_and_print_the_usage() {
    let cases: [(&[&str], &str); 4] = [
        (&[], "mako: error: no command given\n"),
        (&["sizes"], "mako: error: unknown command sizes\n"),
        (&["size", "--bogus", "x"], "mako: error: unknown option --bogus\n"),
        (&["size", "--out"], "mako: error: --out needs a value\n"),
    ];
    for (words, first_line) in cases {
        let (code, _, stderr) = mako(words);
        assert_eq!(code, Some(2), "{words:?}");
        assert!(stderr.starts_with(first_line) && stderr.contains("usage: mako COMMAND"), "{words:?}: {stderr}");
    }
}

#[test]
fn match_check_needs_its_values_file() {
    let out = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("usage_cases").join("match_check");
    let (code, _, stderr) = mako(&["match-check", "--out", out.to_str().unwrap()]);
    assert_eq!(code, Some(2));
    assert_eq!(stderr, "mako: error: match-check needs --values FILE\n");
    let missing = out.join("no_values.csv");
    let (code, _, stderr) = mako(&["match-check", "--out", out.to_str().unwrap(), "--values", missing.to_str().unwrap()]);
    assert_eq!(code, Some(2));
    assert!(stderr.contains("no_values.csv"), "{stderr}");
}

#[test]
fn load_check_passes_inside_its_tolerance_and_fails_past_it_or_without_a_log() {
    let case = |name: &str| std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/loads").join(name).display().to_string();
    let (code, stdout, _) = mako(&["load-check", &case("inside.txt")]);
    assert_eq!(code, Some(0), "{stdout}");
    assert!(stdout.contains("against 0.1 deg, pass"), "{stdout}");

    let (code, stdout, stderr) = mako(&["load-check", &case("inside.txt"), &case("past_high.txt")]);
    assert_eq!(code, Some(2));
    assert!(stdout.contains("inside.txt\n") && stdout.contains("bb3 at +0.101 deg against 0.1 deg, MISS"), "{stdout}");
    assert!(stderr.ends_with("past_high.txt (bb3)\n"), "{stderr}");

    let (code, stdout, stderr) = mako(&["load-check", &case("inside.txt"), &case("no_such.txt")]);
    assert_eq!(code, Some(2));
    assert!(stdout.is_empty() && stderr.contains("no_such.txt: no such file"), "{stderr}");
    let (code, _, stderr) = mako(&["load-check"]);
    assert_eq!(code, Some(2));
    assert!(stderr.starts_with("mako: error: load-check needs at least one LOG\n"), "{stderr}");
}
