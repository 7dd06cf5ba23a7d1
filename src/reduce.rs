// ==================================================================================================
// reduce.rs
// Magic's finger devices merged into multi-finger lines
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::files;

// --------------------------------------------------------------------------------------------------
// Settings
// --------------------------------------------------------------------------------------------------

/// The kit's MOS subcircuits, whose fingers merge; every other subcircuit call is copied
pub const MOS_MODELS: [&str; 4] = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"];

pub const MAGIC_HEADER:    &str = "extracted by Magic";
pub const REDUCED_HEADER:  &str = "reduced by mako reduce from Magic's extraction";
/// Largest relative difference of a total (capacitance, width, area) before and after the reduction
pub const TOTAL_TOLERANCE: f64 = 1e-9;
/// Significant digits of a summed size, so a sum keeps 1e-10 where 1e-6 is needed
const DIGITS:              i32 = 10;

/// Sizes that add up when fingers merge; every other parameter must be equal
const SUMMED: [&str; 6] = ["w", "ng", "ad", "as", "pd", "ps"];
const NEEDED: [&str; 6] = ["w", "l", "ad", "as", "pd", "ps"];

// --------------------------------------------------------------------------------------------------
// Numbers
// --------------------------------------------------------------------------------------------------

/// A SPICE number with an optional scale suffix (1.8354p, 10.04u, 1m, 1e15)
pub fn spice_number(text: &str) -> Option<f64> {
    const SUFFIXES: [(&str, f64); 9] =
        [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)];
    let lower = text.to_ascii_lowercase();
    let (mantissa, scale) = SUFFIXES
        .iter()
        .find_map(|&(suffix, scale)| lower.strip_suffix(suffix).map(|mantissa| (mantissa, scale)))
        .unwrap_or((lower.as_str(), 1.0));
    if !mantissa.starts_with(|c: char| c.is_ascii_digit() || c == '.' || c == '-' || c == '+') {
        return None;
    }
    mantissa.parse::<f64>().ok().map(|value| value * scale).filter(|value| value.is_finite())
}

/// VALUE in units of SCALE with its suffix, to DIGITS significant digits
fn suffixed(value: f64, scale: f64, suffix: &str) -> String {
    let scaled = value / scale;
    let magnitude = if scaled == 0.0 { 0 } else { scaled.abs().log10().floor() as i32 };
    let decimals = (DIGITS - 1 - magnitude).clamp(0, 17) as usize;
    let mut text = format!("{scaled:.decimals$}");
    if text.contains('.') {
        text = text.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    text + suffix
}

fn written(key: &str, value: f64) -> String {
    match key {
        "ng" => format!("{value:.0}"),
        "ad" | "as" => suffixed(value, 1e-12, "p"),
        _ => suffixed(value, 1e-6, "u"),
    }
}

/// Equal within TOTAL_TOLERANCE of the larger
pub fn agrees(before: f64, after: f64) -> bool {
    (before - after).abs() <= TOTAL_TOLERANCE * before.abs().max(after.abs())
}

// --------------------------------------------------------------------------------------------------
// Reading
// --------------------------------------------------------------------------------------------------

/// One finger as Magic writes it: X d g s b MODEL key=value ...
#[derive(Debug, Clone)]
struct Mos {
    name: String,
    drain: String,
    gate: String,
    source: String,
    bulk: String,
    model: String,
    /// Key, value and the text as written, in the line's order
    parameters: Vec<(String, f64, String)>,
}

impl Mos {
    /// Only ng may be missing, and then counts 1
    fn value(&self, key: &str) -> f64 {
        self.parameters.iter().find(|(have, _, _)| have == key).map_or(1.0, |(_, value, _)| *value)
    }

    fn tied_off(&self) -> bool {
        [&self.gate, &self.source, &self.bulk].iter().all(|net| **net == self.drain)
    }
}

#[derive(Debug)]
enum Line {
    Mos(Mos),
    Capacitor(f64),
    Start,
    End,
    Copied,
}

fn node_name(word: &str) -> bool {
    !word.is_empty() && !word.contains(['=', '(', ')', ',', '{', '}', '\'', '"'])
}

fn read_line(line: &str) -> Result<Line, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(first) = words.first() else { return Ok(Line::Copied) };
    if first.starts_with('*') {
        return Ok(Line::Copied);
    }
    if first.starts_with('.') {
        return match first.to_ascii_lowercase().as_str() {
            ".subckt" if words.len() >= 2 && words.iter().all(|word| node_name(word)) => Ok(Line::Start),
            ".ends" => Ok(Line::End),
            _ => Err(format!("cannot read '{}'", line.trim())),
        };
    }

    let letter = first.chars().next().unwrap().to_ascii_uppercase();
    match letter {
        'C' | 'R' => {
            if words.len() != 4 || !words[1..3].iter().all(|word| node_name(word)) {
                return Err(format!("cannot read '{}': not NAME NET NET VALUE", line.trim()));
            }
            let value = spice_number(words[3]).ok_or(format!("'{}' is not a number", words[3]))?;
            Ok(if letter == 'C' { Line::Capacitor(value) } else { Line::Copied })
        }
        'X' => read_call(line, &words),
        other => Err(format!("unknown element letter '{other}' in '{}'", line.trim())),
    }
}

/// A subcircuit call: a kit MOS is read whole, any other is only checked
fn read_call(line: &str, words: &[&str]) -> Result<Line, String> {
    let garbled = || format!("cannot read '{}'", line.trim());
    let first_parameter = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    if first_parameter < 3 || !words[1..first_parameter].iter().all(|word| node_name(word)) {
        return Err(garbled());
    }
    let mut parameters: Vec<(String, f64, String)> = Vec::new();
    for word in &words[first_parameter..] {
        let (key, text) = word.split_once('=').ok_or_else(garbled)?;
        if key.is_empty() || !key.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(garbled());
        }
        let value = spice_number(text).ok_or(format!("{key} '{text}' is not a number"))?;
        let key = key.to_ascii_lowercase();
        if parameters.iter().any(|(have, _, _)| *have == key) {
            return Err(format!("{key} given twice in '{}'", line.trim()));
        }
        parameters.push((key, value, text.to_string()));
    }

    let model = words[first_parameter - 1].to_ascii_lowercase();
    if !MOS_MODELS.contains(&model.as_str()) {
        return Ok(Line::Copied);
    }
    let nets = &words[1..first_parameter - 1];
    if nets.len() != 4 {
        return Err(format!("{model} with {} nets, not 4, in '{}'", nets.len(), line.trim()));
    }
    for key in NEEDED {
        if !parameters.iter().any(|(have, _, _)| have == key) {
            return Err(format!("{} has no {key}", words[0]));
        }
    }
    let mos = Mos {
        name: words[0].into(),
        drain: nets[0].into(),
        gate: nets[1].into(),
        source: nets[2].into(),
        bulk: nets[3].into(),
        model,
        parameters,
    };
    let fingers = mos.value("ng");
    if fingers < 1.0 || fingers.fract() != 0.0 {
        return Err(format!("{} has ng {fingers}, not a whole count", mos.name));
    }
    Ok(Line::Mos(mos))
}

/// Every line after the header, read; the file must hold one .subckt and end with .ends
fn read_body(text: &str, place: &str) -> Result<Vec<(String, Line)>, String> {
    // Continuations first, so that the line they continue is not blamed for what it lacks
    if let Some(index) = text.lines().position(|line| line.trim_start().starts_with('+')) {
        return Err(format!("{place}: line {}: a '+' continuation line, which mako reduce does not read", index + 1));
    }

    let mut lines = Vec::new();
    let (mut started, mut ended) = (false, false);
    for (index, line) in text.lines().enumerate().skip(1) {
        let at = format!("{place}: line {}", index + 1);
        let read = read_line(line).map_err(|error| format!("{at}: {error}"))?;
        match read {
            Line::Start if started => return Err(format!("{at}: a second .subckt")),
            Line::Start => started = true,
            Line::Copied if line.trim().is_empty() || line.trim_start().starts_with('*') => {}
            _ if ended => return Err(format!("{at}: '{}' after .ends", line.trim())),
            Line::End if !started => return Err(format!("{at}: .ends before .subckt")),
            Line::End => ended = true,
            _ if !started => return Err(format!("{at}: '{}' before .subckt", line.trim())),
            _ => {}
        }
        lines.push((line.to_string(), read));
    }
    if !ended {
        return Err(format!("{place}: no .ends, so the file is cut short"));
    }
    Ok(lines)
}

// --------------------------------------------------------------------------------------------------
// Reduction
// --------------------------------------------------------------------------------------------------

/// What merges: model, gate, bulk, every fixed parameter and the unordered drain and source pair
#[derive(Debug, PartialEq, Eq, PartialOrd, Ord)]
struct MergeKey {
    model: String,
    gate: String,
    bulk: String,
    ends: (String, String),
    fixed: Vec<(String, u64)>,
}

fn merge_key(mos: &Mos) -> MergeKey {
    let mut fixed: Vec<(String, u64)> = mos
        .parameters
        .iter()
        .filter(|(key, _, _)| !SUMMED.contains(&key.as_str()))
        .map(|(key, value, _)| (key.clone(), value.to_bits()))
        .collect();
    fixed.sort();
    let ends = if mos.drain <= mos.source { (mos.drain.clone(), mos.source.clone()) } else { (mos.source.clone(), mos.drain.clone()) };
    MergeKey { model: mos.model.clone(), gate: mos.gate.clone(), bulk: mos.bulk.clone(), ends, fixed }
}

/// Fingers of one device: the first line's terminals, sums turned to its drain and source
struct Group {
    first: Mos,
    original: String,
    members: usize,
    sums: BTreeMap<&'static str, f64>,
}

impl Group {
    fn new(first: &Mos, original: &str) -> Group {
        let sums = SUMMED.iter().map(|&key| (key, first.value(key))).collect();
        Group { first: first.clone(), original: original.into(), members: 1, sums }
    }

    fn add(&mut self, finger: &Mos) {
        let swapped = finger.drain != self.first.drain;
        let turned = |key: &'static str| -> &'static str {
            match (swapped, key) {
                (true, "ad") => "as",
                (true, "as") => "ad",
                (true, "pd") => "ps",
                (true, "ps") => "pd",
                _ => key,
            }
        };
        for key in SUMMED {
            *self.sums.get_mut(turned(key)).unwrap() += finger.value(key);
        }
        self.members += 1;
    }

    /// The first line unchanged when alone, else with the sums and ng after l
    fn line(&self) -> String {
        if self.members == 1 {
            return self.original.clone();
        }
        let mos = &self.first;
        let mut line = format!("{} {} {} {} {} {}", mos.name, mos.drain, mos.gate, mos.source, mos.bulk, mos.model);
        for (key, _, text) in &mos.parameters {
            match key.as_str() {
                "ng" => continue,
                key if SUMMED.contains(&key) => write!(line, " {key}={}", written(key, self.sums[key])).unwrap(),
                _ => write!(line, " {key}={text}").unwrap(),
            }
            if key == "l" {
                write!(line, " ng={}", written("ng", self.sums["ng"])).unwrap();
            }
        }
        line
    }
}

/// Totals that the reduction keeps
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Totals {
    pub mos: usize,
    pub capacitance_f: f64,
    pub width_m: f64,
    pub area_m2: f64,
    pub perimeter_m: f64,
}

fn totals(lines: &[(String, Line)]) -> Totals {
    let mut totals = Totals::default();
    for (_, line) in lines {
        match line {
            Line::Capacitor(value) => totals.capacitance_f += value,
            Line::Mos(mos) if !mos.tied_off() => {
                totals.mos += 1;
                totals.width_m += mos.value("w");
                totals.area_m2 += mos.value("ad") + mos.value("as");
                totals.perimeter_m += mos.value("pd") + mos.value("ps");
            }
            _ => {}
        }
    }
    totals
}

/// The same capacitance, width, area and perimeter before and after
pub fn check_totals(before: &Totals, after: &Totals, place: &str) -> Result<(), String> {
    let pairs = [
        ("capacitance", before.capacitance_f, after.capacitance_f),
        ("MOS width", before.width_m, after.width_m),
        ("MOS area", before.area_m2, after.area_m2),
        ("MOS perimeter", before.perimeter_m, after.perimeter_m),
    ];
    for (name, was, now) in pairs {
        if !agrees(was, now) {
            return Err(format!("{place}: the reduction changed the total {name} from {was:e} to {now:e}"));
        }
    }
    Ok(())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Reduction {
    pub text: String,
    pub devices_in: usize,
    pub devices_out: usize,
    pub dropped: usize,
    pub capacitance_in_f: f64,
    pub capacitance_out_f: f64,
}

impl Reduction {
    pub fn summary(&self, cell: &str) -> String {
        format!(
            "{cell}: {} MOS in, {} out, {} dropped; C {:.3} fF in, {:.3} fF out",
            self.devices_in,
            self.devices_out,
            self.dropped,
            self.capacitance_in_f * 1e15,
            self.capacitance_out_f * 1e15
        )
    }
}

/// The first line of CELL's netlist names who wrote it ("* CELL, WRITER")
pub fn check_header(text: &str, cell: &str, writer: &str, place: &str) -> Result<(), String> {
    let header = format!("* {cell}, {writer}");
    if text.lines().next().map(str::trim_end) != Some(header.as_str()) {
        return Err(format!("{place}: line 1 is not '{header}'"));
    }
    Ok(())
}

/// CELL's netlist from Magic, reduced; PLACE names the file in errors
pub fn reduce(cell: &str, text: &str, place: &str) -> Result<Reduction, String> {
    check_header(text, cell, MAGIC_HEADER, place).map_err(|error| format!("{error}, and mako reduce reads only Magic's extraction"))?;
    let lines = read_body(text, place)?;

    // Groups at their first finger's place
    enum Out<'a> {
        Line(&'a str),
        Group(usize),
    }
    let mut order = Vec::new();
    let mut groups: Vec<Group> = Vec::new();
    let mut places: BTreeMap<MergeKey, usize> = BTreeMap::new();
    let (mut devices_in, mut dropped) = (0, 0);
    for (text, line) in &lines {
        let Line::Mos(mos) = line else {
            order.push(Out::Line(text));
            continue;
        };
        devices_in += 1;
        if mos.tied_off() {
            dropped += 1;
            continue;
        }
        match places.get(&merge_key(mos)) {
            Some(&index) => groups[index].add(mos),
            None => {
                places.insert(merge_key(mos), groups.len());
                order.push(Out::Group(groups.len()));
                groups.push(Group::new(mos, text));
            }
        }
    }

    // Written, then read back
    let mut reduced = format!("* {cell}, {REDUCED_HEADER}\n");
    for out in &order {
        match out {
            Out::Line(text) => reduced.push_str(text),
            Out::Group(index) => reduced.push_str(&groups[*index].line()),
        }
        reduced.push('\n');
    }
    let before = totals(&lines);
    let after = totals(&read_body(&reduced, &format!("{place} reduced"))?);
    check_totals(&before, &after, place)?;
    if after.mos != groups.len() {
        return Err(format!("{place}: {} MOS written back, {} meant", after.mos, groups.len()));
    }
    Ok(Reduction {
        text: reduced,
        devices_in,
        devices_out: groups.len(),
        dropped,
        capacitance_in_f: before.capacitance_f,
        capacitance_out_f: after.capacitance_f,
    })
}

/// FOLDER/extracted/CELL.spice of every cell reduced into FOLDER/reduced; nothing is written on an error
pub fn reduce_cells(cells: &[String], folder: &Path) -> Result<Vec<(String, Reduction)>, String> {
    let mut reductions = Vec::new();
    for cell in cells {
        let path = folder.join("extracted").join(format!("{cell}.spice"));
        let text = files::read_text(&path)?;
        reductions.push((cell.clone(), reduce(cell, &text, &path.display().to_string())?));
    }
    for (cell, reduction) in &reductions {
        files::write(&folder.join("reduced").join(format!("{cell}.spice")), reduction.text.as_bytes())?;
    }
    Ok(reductions)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(cell: &str) -> Result<Reduction, String> {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/reduce").join(format!("{cell}.spice"));
        let text = files::read_text(&path)?;
        reduce(cell, &text, &format!("{cell}.spice"))
    }

    fn devices(reduction: &Reduction) -> Vec<&str> {
        reduction.text.lines().filter(|line| line.starts_with('X')).collect()
    }

    #[test]
    fn swapped_fingers_merge_with_their_areas_turned() {
        let reduced = case("swapped").unwrap();
        assert_eq!(devices(&reduced), ["X0 d g s vss sg13_lv_nmos ad=6p pd=16u as=5p ps=14u w=4u l=0.13u ng=2 pre_layout=0"]);
        assert!(reduced.text.starts_with("* swapped, reduced by mako reduce from Magic's extraction\n"));
        assert!(reduced.text.contains("ng=2 pre_layout=0\nCw0 d s 1.5f\n.ends swapped\n"));
        assert_eq!((reduced.devices_in, reduced.devices_out, reduced.dropped), (2, 1, 0));
    }

    #[test]
    fn another_length_gate_bulk_model_or_m_keeps_apart() {
        let reduced = case("apart").unwrap();
        let text = files::read_text(Path::new("tests/cases/reduce/apart.spice")).unwrap();
        assert_eq!(devices(&reduced), text.lines().filter(|line| line.starts_with('X')).collect::<Vec<_>>());
        assert_eq!((reduced.devices_in, reduced.devices_out), (7, 7));
    }

    #[test]
    fn tied_off_dummies_drop_and_are_counted() {
        let reduced = case("dummy").unwrap();
        assert_eq!((reduced.devices_in, reduced.devices_out, reduced.dropped), (4, 2, 2));
        assert_eq!(devices(&reduced)[0], "X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0");
        assert!(devices(&reduced)[1].starts_with("X3 vdd g vdd vdd"));
    }

    #[test]
    fn both_orders_merge_beside_a_third_on_other_nets() {
        let reduced = case("both_orders").unwrap();
        let body: Vec<&str> = reduced.text.lines().skip(6).collect();
        assert_eq!(
            body,
            [
                ".subckt both_orders a b c d g vss",
                "X0 a g b vss sg13_lv_nmos ad=4p pd=14u as=5p ps=16u w=6u l=0.13u ng=3 pre_layout=0",
                "X1 c g d vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0",
                "Cw0 a b 1f",
                "Rfloat0 c 0 1e15",
                ".ends both_orders",
            ]
        );
    }

    #[test]
    fn a_two_finger_sum_worked_by_hand() {
        // w 9.66 + 9.66 = 19.32 um; ad 1.8354 + 1.8354 = 3.6708 pm2; pd 10.04 + 10.04 = 20.08 um;
        // as 3.2844 + 1.8354 = 5.1198 pm2; ps 20 + 10.04 = 30.04 um
        let reduced = case("hand_sum").unwrap();
        let line = devices(&reduced)[0];
        let value = |key: &str| {
            let word = line.split_whitespace().find_map(|word| word.strip_prefix(&format!("{key}="))).unwrap();
            spice_number(word).unwrap()
        };
        for (key, hand) in [("w", 19.32e-6), ("ad", 3.6708e-12), ("pd", 20.08e-6), ("as", 5.1198e-12), ("ps", 30.04e-6), ("ng", 2.0)] {
            assert!((value(key) - hand).abs() <= 1e-6 * hand, "{key}: {line}");
        }
        assert_eq!((reduced.capacitance_in_f, reduced.capacitance_out_f), (7.00465e-15, 7.00465e-15));
    }

    #[test]
    fn unreadable_cut_missing_and_foreign_netlists_fail() {
        let cases = [
            ("garbled", "garbled.spice: line 8: cannot read 'X0 d g (s vss"),
            ("continuation", "continuation.spice: line 9: a '+' continuation line"),
            ("unknown_letter", "unknown_letter.spice: line 8: unknown element letter 'L'"),
            ("bad_number", "bad_number.spice: line 9: '1.5x' is not a number"),
            ("truncated", "truncated.spice: no .ends, so the file is cut short"),
            ("project_header", "project_header.spice: line 1 is not '* project_header, extracted by Magic'"),
            ("no_such_cell", "no_such_cell.spice: no such file"),
        ];
        for (cell, start) in cases {
            let error = case(cell).unwrap_err();
            assert!(error.contains(start), "{cell}: {error}");
        }
    }

    #[test]
    fn totals_just_inside_and_just_past_their_tolerance() {
        let before = Totals { mos: 2, capacitance_f: 1e-12, width_m: 4e-6, area_m2: 8e-12, perimeter_m: 20e-6 };
        let inside = Totals { capacitance_f: 1e-12 * (1.0 + 0.98 * TOTAL_TOLERANCE), ..before };
        let past = Totals { capacitance_f: 1e-12 * (1.0 + 1.02 * TOTAL_TOLERANCE), ..before };
        assert!(check_totals(&before, &inside, "t").is_ok());
        let error = check_totals(&before, &past, "t").unwrap_err();
        assert!(error.starts_with("t: the reduction changed the total capacitance"), "{error}");
        let narrower = Totals { width_m: 3.9e-6, ..before };
        assert!(check_totals(&before, &narrower, "t").unwrap_err().contains("MOS width"));
    }

    #[test]
    fn spice_numbers_read_with_their_suffixes() {
        assert_eq!(spice_number("1.8354p"), Some(1.8354e-12));
        assert_eq!(spice_number("1m"), Some(1e-3));
        assert_eq!(spice_number("2Meg"), Some(2e6));
        assert_eq!(spice_number("1e15"), Some(1e15));
        for bad in ["1.5x", "p", "nan", "1e999", "1.2.3u"] {
            assert_eq!(spice_number(bad), None, "{bad}");
        }
        assert_eq!(written("w", 3.0 * 9.66e-6), "28.98u");
        assert_eq!(written("ad", 1.8354e-12 + 3.2844e-12), "5.1198p");
    }
}
