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
