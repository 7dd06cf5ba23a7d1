// ==================================================================================================
// tile_cases.rs
// mako tile on good, missing and cut-short leaves
// ==================================================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsBoundary, GdsLibrary, GdsPoint, GdsStruct, GdsUnits};

const LEAVES: [&str; 3] = ["gm", "mos", "tap"];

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
    for leaf in LEAVES {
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
    for leaf in LEAVES {
        std::fs::write(out.join(format!("leaf/{leaf}.gds")), leaf_gds(leaf)).unwrap();
    }
    let (ok, said) = tile(&out);
    assert!(ok, "{said}");
    let names = |cell: &str| {
        let gds = GdsLibrary::open(out.join(format!("gds/{cell}.gds"))).unwrap();
        gds.structs.iter().map(|structure| structure.name.clone()).collect::<Vec<String>>()
    };
    assert_eq!(names("probe"), ["mos", "tap", "probe"]);
    assert_eq!(names("hr_gm_array"), ["gm", "gm_unit", "gm_load", "gm_dummy", "hr_gm_array"]);
    assert!(std::fs::read_to_string(out.join("lef/probe.lef")).unwrap().contains("MACRO probe"));
    let array_lef = std::fs::read_to_string(out.join("lef/hr_gm_array.lef")).unwrap();
    let pins = &array_lef[..array_lef.find("OBS").unwrap()];
    assert_eq!(pins.matches("LAYER Metal5 ;").count(), 12);
}

/// Tiles with the given mos.gds (none when absent) and requires the one-line error on it.
fn mos_gds_fails(case: &str, mos_gds: Option<&[u8]>, reason: &str) {
    let out = build_folder(case);
    if let Some(bytes) = mos_gds {
        std::fs::write(out.join("leaf/mos.gds"), bytes).unwrap();
    }
    for leaf in ["gm", "tap"] {
        std::fs::write(out.join(format!("leaf/{leaf}.gds")), leaf_gds(leaf)).unwrap();
    }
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
    for leaf in LEAVES {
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

#[test]
fn a_sizing_without_the_dummy_or_the_load_cell_fails_and_writes_nothing() {
    for cell in ["gm_dummy", "gm_load"] {
        let out = build_folder(&format!("no_{cell}"));
        for leaf in LEAVES {
            std::fs::write(out.join(format!("leaf/{leaf}.gds")), leaf_gds(leaf)).unwrap();
        }
        let sizing = out.join("size/sizing.json");
        let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&sizing).unwrap()).unwrap();
        value["cells"].as_object_mut().unwrap().remove(cell);
        std::fs::write(&sizing, value.to_string()).unwrap();
        let (ok, said) = tile(&out);
        assert!(!ok && said.contains(&format!("tile hr_gm_array: the sizing has no cell {cell}")), "{said}");
        assert!(wrote_nothing(&out));
    }
}
