// ==================================================================================================
// reduce_cases.rs
// mako reduce on a build folder
// ==================================================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

fn build_folder(name: &str, cells: &[&str]) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("reduce_cases").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("extracted")).unwrap();
    for cell in cells {
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/reduce").join(format!("{cell}.spice"));
        std::fs::copy(case, folder.join("extracted").join(format!("{cell}.spice"))).unwrap();
    }
    folder
}

fn reduce(folder: &Path, cells: &[&str]) -> (Option<i32>, String, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_mako")).arg("reduce").args(cells).arg("--out").arg(folder).output().unwrap();
    (run.status.code(), String::from_utf8_lossy(&run.stdout).into_owned(), String::from_utf8_lossy(&run.stderr).into_owned())
}

#[test]
fn each_cell_is_reduced_and_summed_up() {
    let folder = build_folder("good", &["swapped", "dummy"]);
    let (code, stdout, _) = reduce(&folder, &["swapped", "dummy"]);
    assert_eq!(code, Some(0));
    assert_eq!(
        stdout,
        "swapped: 2 MOS in, 1 out, 0 dropped; C 1.500 fF in, 1.500 fF out\n\
         dummy: 4 MOS in, 2 out, 2 dropped; C 2.000 fF in, 2.000 fF out\n"
    );
    assert!(folder.join("reduced/swapped.spice").is_file() && folder.join("reduced/dummy.spice").is_file());
}

#[test]
fn one_refused_cell_writes_nothing_for_any() {
    let folder = build_folder("refused", &["swapped", "truncated"]);
    let (code, _, stderr) = reduce(&folder, &["swapped", "truncated"]);
    assert_eq!(code, Some(2));
    assert!(stderr.contains("truncated.spice: no .ends"), "{stderr}");
    assert!(!folder.join("reduced").exists());
    let (code, _, stderr) = reduce(&folder, &[]);
    assert_eq!(code, Some(2));
    assert!(stderr.starts_with("mako: error: reduce needs at least one CELL"), "{stderr}");
}
