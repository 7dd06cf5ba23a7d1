// ==================================================================================================
// tile_cases.rs
// mako tile on good, missing and cut-short leaves
// ==================================================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsLibrary, GdsPoint, GdsStruct, GdsUnits};

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tile")
}

/// Build folder with the case's sizing.json and leaf ports, no leaf GDS yet
fn build_folder(name: &str) -> PathBuf {
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("tile_cases").join(name);
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(out.join("size")).unwrap();
    std::fs::create_dir_all(out.join("leaf")).unwrap();
    std::fs::copy(cases().join("sizing.json"), out.join("size/sizing.json")).unwrap();
    for leaf in ["mos", "tap"] {
        let file = format!("{leaf}.ports.json");
        std::fs::copy(cases().join(&file), out.join("leaf").join(&file)).unwrap();
    }
    out
}

/// Leaf GDS of one Metal1 box under a top named after the leaf
fn leaf_gds(leaf: &str) -> Vec<u8> {
    let mut library = GdsLibrary::new(leaf);
    library.units = GdsUnits::new(0.001, 1e-9);
    let mut top = GdsStruct::new(leaf);
    top.elems.push(
        GdsBoundary {
            layer: 8,
            datatype: 0,
            xy: GdsPoint::vec(&[(0, 0), (1000, 0), (1000, 160), (0, 160), (0, 0)]),
            ..Default::default()
        }
        .into(),
    );
    library.structs.push(top);
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    bytes
}

fn tile(out: &Path) -> (bool, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_mako")).args(["tile", "--out"]).arg(out).output().unwrap();
    (run.status.success(), String::from_utf8_lossy(&run.stderr).into_owned())
}

fn wrote_nothing(out: &Path) -> bool {
    !out.join("gds").exists() && !out.join("lef").exists()
}

#[test]
fn good_leaves_tile() {
    let out = build_folder("good");
    for leaf in ["mos", "tap"] {
        std::fs::write(out.join(format!("leaf/{leaf}.gds")), leaf_gds(leaf)).unwrap();
    }
    let (ok, said) = tile(&out);
    assert!(ok, "{said}");
    let gds = GdsLibrary::open(out.join("gds/probe.gds")).unwrap();
    let names: Vec<&str> = gds.structs.iter().map(|structure| structure.name.as_str()).collect();
    assert_eq!(names, ["mos", "tap", "probe"]);
    assert!(std::fs::read_to_string(out.join("lef/probe.lef")).unwrap().contains("MACRO probe"));
}

/// Tiles with the given mos.gds (none when absent) and requires the one-line error on it.
fn mos_gds_fails(case: &str, mos_gds: Option<&[u8]>, reason: &str) {
    let out = build_folder(case);
    if let Some(bytes) = mos_gds {
        std::fs::write(out.join("leaf/mos.gds"), bytes).unwrap();
    }
    std::fs::write(out.join("leaf/tap.gds"), leaf_gds("tap")).unwrap();
    let (ok, said) = tile(&out);
    let want = format!("mako: error: cannot read {}: {reason}\n", out.join("leaf/mos.gds").display());
    assert!(!ok && said == want, "{said}");
    assert!(wrote_nothing(&out));
}

#[test]
fn a_missing_leaf_gds_fails_and_writes_nothing() {
    mos_gds_fails("missing_gds", None, "no such file");
}

#[test]
fn a_truncated_leaf_gds_fails_and_writes_nothing() {
    let whole = leaf_gds("mos");
    mos_gds_fails("truncated_gds", Some(&whole[..whole.len() / 2]), "not a complete GDS file");
}

#[test]
fn a_garbled_ports_file_fails_and_writes_nothing() {
    let out = build_folder("garbled_ports");
    for leaf in ["mos", "tap"] {
        std::fs::write(out.join(format!("leaf/{leaf}.gds")), leaf_gds(leaf)).unwrap();
    }
    let ports = out.join("leaf/mos.ports.json");
    let text = std::fs::read_to_string(&ports).unwrap();
    std::fs::write(&ports, &text[..text.len() / 2]).unwrap();
    let (ok, said) = tile(&out);
    assert!(!ok && said.contains(&format!("{}: not a ports file", ports.display())), "{said}");
    assert!(wrote_nothing(&out));
}

#[test]
fn a_missing_sizing_names_its_maker() {
    let out = build_folder("missing_sizing");
    std::fs::remove_file(out.join("size/sizing.json")).unwrap();
    let (ok, said) = tile(&out);
    let want = format!("cannot read {}: no such file (mako size writes it)", out.join("size/sizing.json").display());
    assert!(!ok && said.contains(&want), "{said}");
}
