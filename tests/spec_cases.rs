// ==================================================================================================
// spec_cases.rs
// mako size on the design-spec error cases
// ==================================================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn fresh_out(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("spec_cases").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn size(spec: &Path, out: &Path) -> (bool, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_mako"))
        .args(["size", "--spec"])
        .arg(spec)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    (run.status.success(), String::from_utf8_lossy(&run.stderr).into_owned())
}

fn files_under(folder: &Path) -> usize {
    std::fs::read_dir(folder).unwrap().count()
}

#[test]
fn default_spec_sizes() {
    let out = fresh_out("default");
    let (ok, said) = size(&root().join("specs/rx_i.toml"), &out);
    assert!(ok, "{said}");
    assert!(out.join("size/sizing.json").is_file());
}

#[test]
fn each_bad_spec_fails_naming_its_key_and_writes_nothing() {
    let cases = [
        ("missing_key",      "missing_key.toml: source.impedance: missing key"),
        ("garbled",          "garbled.toml: not valid TOML at line 8"),
        ("wrong_unit",       "wrong_unit.toml: supply.vdd: unit 'mA' is wrong here (this key takes V)"),
        ("reversed_band",    "band.lo_max: the LO band is reversed or empty: lo_max 100 MHz is not above lo_min 500 MHz"),
        ("nokit",            "kit: 'nokit' is not a kit"),
        ("length_off_grid",  "switch.length: 0.1325 um is off the 0.005 um drawing grid"),
        ("vdd_out_of_range", "supply.vdd: 3.3 V is out of range 1.08 to 1.32 V"),
        ("misspelt_key",     "channel.bandwith: unknown key (did you mean channel.bandwidth?)"),
        ("unknown_key",      "channel.bogus: unknown key (known here: bandwidth)"),
        ("negative_source",  "source.impedance: -50 ohm is out of range 1 to 1000 ohm"),
        ("band_2_4_ghz",     "band.lo_max: 4 GHz is past the reach of 3.125 GHz (the bench's LO pulse, T/8 less two 20 ps edges, has a top of -8.75 ps there)"),
        ("band_5_10_ghz",    "band_5_10_ghz.toml: band.lo_max: 10 GHz is past the reach of 3.125 GHz"),
        ("band_past_reach",  "band.lo_max: 3.13 GHz is past the reach of 3.125 GHz (the bench's LO pulse, T/8 less two 20 ps edges, has a top of -0.06 ps there)"),
        ("source_underflow", "source.impedance: '1e-400 ohm' underflows: it is below 2.2e-308 ohm"),
        ("source_no_unit",   "source.impedance: '50' has no unit (write a number, a space and the unit, as in '1 ohm')"),
    ];
    let mut misses = Vec::new();
    for (case, want) in cases {
        let out = fresh_out(case);
        let (ok, said) = size(&root().join(format!("tests/cases/spec/{case}.toml")), &out);
        if ok || !said.contains(want) || files_under(&out) != 0 {
            misses.push(format!("{case}: ok={ok}, wrote {} entries, said: {said}", files_under(&out)));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn a_missing_spec_file_fails() {
    let out = fresh_out("missing_file");
    let (ok, said) = size(&root().join("tests/cases/spec/no_such_spec.toml"), &out);
    assert!(!ok && said.contains("no_such_spec.toml: no such file"), "{said}");
    assert_eq!(files_under(&out), 0);
}

#[test]
fn a_75_ohm_source_reaches_the_match_bench() {
    let out = fresh_out("source_75_ohm");
    let (ok, said) = size(&root().join("tests/cases/spec/source_75_ohm.toml"), &out);
    assert!(ok, "{said}");
    let bench = Command::new(env!("CARGO_BIN_EXE_mako")).args(["bench", "--out"]).arg(&out).output().unwrap();
    assert!(bench.status.success(), "{}", String::from_utf8_lossy(&bench.stderr));
    let deck = std::fs::read_to_string(out.join("bench/match.sp")).unwrap();
    assert!(deck.contains("\nRSOURCE source rf 75\n"), "{deck}");
    assert!(deck.contains("/ 75\n"), "source current through 75 ohm");
    assert!(deck.contains("((zin_re_ohm - 75)^2 + zin_im_ohm^2) / ((zin_re_ohm + 75)^2 + zin_im_ohm^2)"));
    assert!(!deck.contains(" 50\n") && !deck.contains("- 50)"), "no 50 ohm left in the deck");
}

#[test]
fn the_capacitor_study_runs_on_the_spec_s_own_band() {
    let out = fresh_out("band_150_350_mhz");
    let (ok, said) = size(&root().join("tests/cases/spec/band_150_350_mhz.toml"), &out);
    assert!(ok, "{said}");
    let study = std::fs::read_to_string(out.join("size/match_capacitors.csv")).unwrap();
    let mut header = study.lines().next().unwrap().split(',');
    assert_eq!(header.nth(3), Some("lo_hz"));
    let mut points: Vec<&str> = study.lines().skip(1).map(|line| line.split(',').nth(3).unwrap()).collect();
    points.sort();
    points.dedup();
    assert_eq!(points, ["150000000", "250000000", "350000000"]);
    let rows = study.lines().count() - 1;
    assert_eq!(rows, 3 * 9, "three LO points for each of the nine capacitor pairs");
}

/// Exit, message and the files of a sizing refused for its match
fn refused_for_its_match(case: &str, want: &[&str]) {
    let out = fresh_out(case);
    let (ok, said) = size(&root().join(format!("tests/cases/spec/{case}.toml")), &out);
    assert!(!ok, "{case}: sized");
    for text in want {
        assert!(said.contains(text), "{case}: said {said}");
    }
    assert!(said.contains("no sizing.json was written"), "{said}");
    assert!(!out.join("size/sizing.json").exists(), "{case}: sizing.json written");
    assert!(out.join("size/match.csv").is_file(), "{case}: the tables are kept for reading");
}

#[test]
fn a_band_just_inside_the_reach_is_read_and_refused_for_its_match() {
    refused_for_its_match(
        "band_inside_reach",
        &["band_inside_reach.toml: match: the predicted S11 misses the limit of -10 dB at 18 of 18 points (tt 3 to 3.12 GHz"],
    );
}

#[test]
fn a_band_whose_match_misses_is_refused_naming_its_points() {
    refused_for_its_match("band_1_2_ghz", &["band_1_2_ghz.toml: match: the predicted S11 misses the limit of -10 dB at ", " points (tt ", ", ss ", "worst "]);
}

#[test]
fn a_refused_spec_leaves_no_earlier_design() {
    let out = fresh_out("stale_design");
    std::fs::create_dir_all(out.join("size")).unwrap();
    std::fs::write(out.join("size/sizing.json"), "{}\n").unwrap();
    let (ok, said) = size(&root().join("tests/cases/spec/band_past_reach.toml"), &out);
    assert!(!ok && said.contains("past the reach"), "{said}");
    assert!(!out.join("size/sizing.json").exists(), "an earlier sizing.json stayed");
}

/// LO points of one study's CSV, from its lo_hz column
fn study_points(out: &Path, study: &str) -> Vec<String> {
    let text = std::fs::read_to_string(out.join("size").join(study)).unwrap();
    let column = text.lines().next().unwrap().split(',').position(|name| name == "lo_hz").expect("an lo_hz column");
    let mut points: Vec<String> = text.lines().skip(1).map(|line| line.split(',').nth(column).unwrap().to_string()).collect();
    points.sort_by_key(|point| point.parse::<u64>().unwrap());
    points.dedup();
    points
}

#[test]
fn the_studies_run_at_the_spec_s_own_band_and_the_bench_refuses_a_closed_pulse() {
    let out = fresh_out("band_150_450_mhz");
    let (ok, said) = size(&root().join("tests/cases/spec/band_150_450_mhz.toml"), &out);
    assert!(ok, "{said}");
    for study in ["match_offsets.csv", "match_ripple.csv", "match_carry.csv", "match_capacitors.csv"] {
        assert_eq!(study_points(&out, study), ["150000000", "300000000", "450000000"], "{study}");
    }

    // The same sizing with its code table's top moved past the pulse's closing
    let sizing = std::fs::read_to_string(out.join("size/sizing.json")).unwrap();
    assert!(sizing.contains("\"lo_hz\": 450000000.0"), "the table's top row");
    let closed = fresh_out("pulse_closed");
    std::fs::create_dir_all(closed.join("size")).unwrap();
    std::fs::write(closed.join("size/sizing.json"), sizing.replace("\"lo_hz\": 450000000.0", "\"lo_hz\": 3200000000.0")).unwrap();
    let bench = Command::new(env!("CARGO_BIN_EXE_mako")).args(["bench", "--out"]).arg(&closed).output().unwrap();
    let said = String::from_utf8_lossy(&bench.stderr);
    assert!(!bench.status.success());
    assert!(said.contains("bench: at the band's top, 3.2 GHz, the LO pulse (T/8 less two 20 ps edges) is -0.94 ps wide"), "{said}");
    assert!(!closed.join("bench").exists(), "decks written");
}
