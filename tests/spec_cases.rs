//! The design spec's error cases: each must fail, name its key, and write nothing.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn fresh_out(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("spec_cases").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn size(spec: &Path, out: &Path) -> (bool, String) {
    let o = Command::new(env!("CARGO_BIN_EXE_mako"))
        .args(["size", "--spec"])
        .arg(spec)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    (o.status.success(), String::from_utf8_lossy(&o.stderr).into_owned())
}

fn files_under(d: &Path) -> usize {
    std::fs::read_dir(d).unwrap().count()
}

#[test]
fn default_spec_sizes() {
    let out = fresh_out("default");
    let (ok, err) = size(&root().join("specs/rx_i.toml"), &out);
    assert!(ok, "{err}");
    assert!(out.join("size/sizing.json").is_file());
}

#[test]
fn each_bad_spec_fails_naming_its_key_and_writes_nothing() {
    let cases = [
        ("missing_key", "source.impedance: missing key"),
        ("garbled", "(file): not valid TOML"),
        ("wrong_unit", "supply.vdd: unit 'mA' is wrong here"),
        ("reversed_band", "band.lo_max: the LO band is reversed"),
        ("nokit", "kit: 'nokit' is not a kit"),
        ("finger_off_grid", "first_cut.mixer_nmos.w_finger:"),
        ("vdd_out_of_range", "supply.vdd:"),
    ];
    let mut misses = Vec::new();
    for (case, want) in cases {
        let out = fresh_out(case);
        let (ok, err) = size(&root().join(format!("tests/cases/spec/{case}.toml")), &out);
        if ok || !err.contains(want) || files_under(&out) != 0 {
            misses.push(format!("{case}: ok={ok}, wrote {} entries, said: {err}", files_under(&out)));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn a_missing_spec_file_fails() {
    let out = fresh_out("missing_file");
    let (ok, err) = size(&root().join("tests/cases/spec/no_such_spec.toml"), &out);
    assert!(!ok && err.contains("cannot read"), "{err}");
    assert_eq!(files_under(&out), 0);
}
