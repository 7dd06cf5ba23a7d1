//! sizing.json: the device sizes and the cell plans that the leaves, the netlister and the tiler all read.
//! One plan per cell: its ports, its leaves stacked bottom to top with the net on each leaf port, and the
//! Metal3 tracks of each net. The netlist and the layout come from the same plan, so they cannot disagree.

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::kit;
use crate::spec::{DesignSpec, MosSize};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeafSpec {
    /// nmos, pmos, ptap or ntap.
    pub kind: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub model: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub w_finger_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub l_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ng: Option<u32>,
    /// The leaf's least width; the leaf may be wider if its device needs it.
    pub width_um: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Placement {
    pub leaf: String,
    /// Instance name: the device name in the netlist (XMN), or the tie's name.
    pub instance: String,
    /// Leaf port (g, s, d, b) to cell net.
    pub nets: BTreeMap<String, String>,
    /// Bulk net of a MOS device: the substrate net for nmos, the well net for pmos.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub body: Option<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellPlan {
    pub about: String,
    pub ports: Vec<String>,
    /// Bottom to top; every leaf of a stack has the same width.
    pub stack: Vec<Placement>,
    /// Net to the Metal3 tracks it owns (track k: x from 0.3 + 0.6 k um, 0.3 um wide).
    pub tracks: BTreeMap<String, Vec<u32>>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Sizing {
    pub generator: String,
    pub kit: String,
    pub vdd_v: f64,
    pub track_pitch_um: f64,
    pub leaves: BTreeMap<String, LeafSpec>,
    pub cells: BTreeMap<String, CellPlan>,
}

fn mos_leaf(kind: &str, size: &MosSize, width_um: f64) -> LeafSpec {
    LeafSpec {
        kind: kind.into(),
        model: Some(if kind == "nmos" { "sg13_lv_nmos" } else { "sg13_lv_pmos" }.into()),
        w_finger_um: Some(size.w_finger_um),
        l_um: Some(size.l_um),
        ng: Some(size.ng),
        width_um,
    }
}

fn tap_leaf(kind: &str, width_um: f64) -> LeafSpec {
    LeafSpec { kind: kind.into(), model: None, w_finger_um: None, l_um: None, ng: None, width_um }
}

fn place(leaf: &str, instance: &str, nets: &[(&str, &str)], body: Option<&str>) -> Placement {
    Placement {
        leaf: leaf.into(),
        instance: instance.into(),
        nets: nets.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect(),
        body: body.map(str::to_string),
    }
}

fn tracks(list: &[(&str, &[u32])]) -> BTreeMap<String, Vec<u32>> {
    list.iter().map(|(n, t)| (n.to_string(), t.to_vec())).collect()
}

/// The first cut: sizes straight from the design spec's [first_cut] table, marked as such.
/// The sizer of the next step replaces it (architecture, Section 5).
pub fn first_cut(spec: &DesignSpec) -> Sizing {
    let fc = &spec.first_cut;
    // Each stack takes the width of its widest leaf, rounded up to the 0.6 um track pitch: the 16-finger
    // switch nmos needs 9.6 um; the gm tail (4 fingers at L = 1 um) needs 6.44 um, and 8 tracks need 5.4 um.
    let sw_width = 9.6;
    let gm_width = 7.2;
    let mut leaves = BTreeMap::new();
    leaves.insert("sw_n".into(), mos_leaf("nmos", &fc["mixer_nmos"], sw_width));
    leaves.insert("sw_p".into(), mos_leaf("pmos", &fc["mixer_pmos"], sw_width));
    leaves.insert("sw_tap_p".into(), tap_leaf("ptap", sw_width));
    leaves.insert("sw_tap_n".into(), tap_leaf("ntap", sw_width));
    leaves.insert("gm_in".into(), mos_leaf("pmos", &fc["gm_input"], gm_width));
    leaves.insert("gm_tail".into(), mos_leaf("pmos", &fc["gm_tail"], gm_width));
    leaves.insert("gm_tap_n".into(), tap_leaf("ntap", gm_width));

    let mut cells = BTreeMap::new();
    cells.insert(
        "mixer_switch".into(),
        CellPlan {
            about: "complementary mixer switch from rf to one baseband node: nmos on lo, pmos on lob, in parallel".into(),
            ports: ["rf", "bb", "lo", "lob", "vdd", "vss"].map(String::from).to_vec(),
            stack: vec![
                place("sw_tap_p", "TAPSUB", &[("b", "vss")], None),
                place("sw_n", "MN", &[("g", "lo"), ("s", "rf"), ("d", "bb")], Some("vss")),
                place("sw_p", "MP", &[("g", "lob"), ("s", "rf"), ("d", "bb")], Some("vdd")),
                place("sw_tap_n", "TAPWELL", &[("b", "vdd")], None),
            ],
            tracks: tracks(&[
                ("vss", &[0]),
                ("lo", &[1]),
                ("rf", &[2, 3, 4, 5]),
                ("bb", &[6, 7, 8, 9]),
                ("lob", &[10]),
                ("vdd", &[11]),
            ]),
        },
    );
    cells.insert(
        "gm_unit".into(),
        CellPlan {
            about: "unit cell of the harmonic-recombining gm array: pmos differential pair on its own pmos tail".into(),
            ports: ["inp", "inn", "outp", "outn", "vb", "vdd"].map(String::from).to_vec(),
            stack: vec![
                place("gm_tap_n", "TAPWELL", &[("b", "vdd")], None),
                place("gm_tail", "MT", &[("g", "vb"), ("s", "vdd"), ("d", "tail")], Some("vdd")),
                // Rising inp lowers the current of MINP, so outp rises against outn: a non-inverting pair.
                place("gm_in", "MINP", &[("g", "inp"), ("s", "tail"), ("d", "outn")], Some("vdd")),
                place("gm_in", "MINN", &[("g", "inn"), ("s", "tail"), ("d", "outp")], Some("vdd")),
            ],
            tracks: tracks(&[
                ("vdd", &[0]),
                ("vb", &[1]),
                ("tail", &[2, 3]),
                ("inp", &[4]),
                ("outn", &[5]),
                ("inn", &[6]),
                ("outp", &[7]),
            ]),
        },
    );
    Sizing {
        generator: "mako size: first cut, copied from the design spec's [first_cut] table; the sizer replaces it".into(),
        kit: spec.kit.clone(),
        vdd_v: spec.vdd_v,
        track_pitch_um: kit::TRACK_PITCH_UM,
        leaves,
        cells,
    }
}

impl Sizing {
    pub fn load(path: &std::path::Path) -> Result<Sizing, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let s: Sizing = serde_json::from_str(&text).map_err(|e| format!("{}: not a sizing file: {e}", path.display()))?;
        s.check()?;
        Ok(s)
    }

    /// What every reader relies on: known leaves, nets on every port, MOS leaves with sizes.
    pub fn check(&self) -> Result<(), String> {
        if self.kit != kit::KIT_NAME {
            return Err(format!("sizing: kit '{}' is not {}", self.kit, kit::KIT_NAME));
        }
        for (name, leaf) in &self.leaves {
            match leaf.kind.as_str() {
                "nmos" | "pmos" => {
                    if leaf.model.is_none() || leaf.w_finger_um.is_none() || leaf.l_um.is_none() || leaf.ng.is_none() {
                        return Err(format!("sizing: leaf {name}: a MOS leaf needs model, w_finger_um, l_um and ng"));
                    }
                }
                "ptap" | "ntap" => {}
                other => return Err(format!("sizing: leaf {name}: unknown kind '{other}'")),
            }
        }
        for (cell, plan) in &self.cells {
            for p in &plan.stack {
                let leaf = self.leaves.get(&p.leaf).ok_or(format!("sizing: cell {cell}: unknown leaf '{}'", p.leaf))?;
                let want: &[&str] = if leaf.kind.ends_with("tap") { &["b"] } else { &["d", "g", "s"] };
                let have: Vec<&str> = p.nets.keys().map(String::as_str).collect();
                if have != want {
                    return Err(format!("sizing: cell {cell}: {} has ports {have:?}, not {want:?}", p.instance));
                }
                if !leaf.kind.ends_with("tap") && p.body.is_none() {
                    return Err(format!("sizing: cell {cell}: {} has no body net", p.instance));
                }
            }
            for port in &plan.ports {
                if !plan.tracks.contains_key(port) {
                    return Err(format!("sizing: cell {cell}: port {port} has no track"));
                }
            }
        }
        Ok(())
    }
}
