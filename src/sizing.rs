// ==================================================================================================
// sizing.rs
// Device sizes and cell plans in sizing.json
// ==================================================================================================

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::files;
use crate::kit;
use crate::spec::{DesignSpec, MosSize};

// --------------------------------------------------------------------------------------------------
// sizing.json
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeafSpec {
    /// nmos, pmos, ptap or ntap
    pub kind: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub model: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub w_finger_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub l_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ng: Option<u32>,
    /// Least width of the leaf, wider where its device needs it
    pub width_um: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Placement {
    pub leaf: String,
    /// Netlist device name (MN becomes XMN) or tie name
    pub instance: String,
    /// Leaf port (g, s, d, b) to cell net
    pub nets: BTreeMap<String, String>,
    /// Substrate net of an nmos, well net of a pmos
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub body: Option<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellPlan {
    pub about: String,
    pub ports: Vec<String>,
    /// Bottom to top, all leaves of one width
    pub stack: Vec<Placement>,
    /// Metal3 tracks of each net (track k from x = 0.3 + 0.6 k um, 0.3 um wide)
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
        nets: nets.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect(),
        body: body.map(str::to_string),
    }
}

fn tracks(list: &[(&str, &[u32])]) -> BTreeMap<String, Vec<u32>> {
    list.iter().map(|(net, numbers)| (net.to_string(), numbers.to_vec())).collect()
}

// --------------------------------------------------------------------------------------------------
// First cut
// --------------------------------------------------------------------------------------------------

/// Sizes from the design spec's [first_cut] table
pub fn first_cut(spec: &DesignSpec) -> Sizing {
    let sizes = &spec.first_cut;

    // Stack widths are fixed here, not derived: the 16-finger switch nmos needs 9.6 um, and the gm tail
    // (4 fingers at L = 1 um) needs 6.44 um where 8 tracks need 5.4 um, so 7.2 um on the 0.6 um pitch.
    let switch_width = 9.6;
    let gm_width = 7.2;

    let mut leaves = BTreeMap::new();
    leaves.insert("sw_n".into(), mos_leaf("nmos", &sizes["mixer_nmos"], switch_width));
    leaves.insert("sw_p".into(), mos_leaf("pmos", &sizes["mixer_pmos"], switch_width));
    leaves.insert("sw_tap_p".into(), tap_leaf("ptap", switch_width));
    leaves.insert("sw_tap_n".into(), tap_leaf("ntap", switch_width));
    leaves.insert("gm_in".into(), mos_leaf("pmos", &sizes["gm_input"], gm_width));
    leaves.insert("gm_tail".into(), mos_leaf("pmos", &sizes["gm_tail"], gm_width));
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
                // Rising inp lowers the current of MINP, which drives outn, so the pair does not invert.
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
        generator: "mako size, first cut copied from the design spec's [first_cut] table".into(),
        kit: spec.kit.clone(),
        vdd_v: spec.vdd_v,
        track_pitch_um: kit::TRACK_PITCH_UM,
        leaves,
        cells,
    }
}

// --------------------------------------------------------------------------------------------------
// Reading and checking
// --------------------------------------------------------------------------------------------------

impl Sizing {
    pub fn load(path: &std::path::Path) -> Result<Sizing, String> {
        let text = files::read_text(path).map_err(|error| {
            if path.exists() {
                error
            } else {
                format!("{error} (mako size writes it)")
            }
        })?;
        let sizing: Sizing =
            serde_json::from_str(&text).map_err(|error| format!("{}: not a sizing file ({error})", path.display()))?;
        sizing.check()?;
        Ok(sizing)
    }

    /// Leaves, ports and sizes that every reader relies on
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
            for placement in &plan.stack {
                let leaf = self
                    .leaves
                    .get(&placement.leaf)
                    .ok_or(format!("sizing: cell {cell}: unknown leaf '{}'", placement.leaf))?;
                let want: &[&str] = if leaf.kind.ends_with("tap") { &["b"] } else { &["d", "g", "s"] };
                let have: Vec<&str> = placement.nets.keys().map(String::as_str).collect();
                if have != want {
                    return Err(format!(
                        "sizing: cell {cell}: {} has ports {}, not {}",
                        placement.instance,
                        have.join(" "),
                        want.join(" ")
                    ));
                }
                if !leaf.kind.ends_with("tap") && placement.body.is_none() {
                    return Err(format!("sizing: cell {cell}: {} has no body net", placement.instance));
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
