// ==================================================================================================
// sizing.rs
// sizing.json: the sizes, cell plans, site map and match of a design
// ==================================================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::files;
use crate::kit;
use crate::sitemap::SiteMap;
use crate::sizer::bank::MatchDesign;
use crate::sizer::plan::{leaf_ports, CellPlan, LeafSpec};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Sizing {
    pub generator: String,
    pub kit: String,
    pub vdd_v: f64,
    /// Source impedance that the match and its bench are held to
    pub source_ohm: f64,
    /// Baseband and rf common mode
    pub vcm_v: f64,
    /// Tail current of one gm unit
    pub unit_current_a: f64,
    /// Supply left at the slow corner over vcm, the input's |Vgs| and the tail's saturation
    pub gm_headroom_v: f64,
    pub track_pitch_um: f64,
    pub leaves: BTreeMap<String, LeafSpec>,
    pub cells: BTreeMap<String, CellPlan>,
    /// Sites of the gm array, dummies included
    pub gm_array: SiteMap,
    /// Capacitors, bias resistors, Rp bank and code table of the discharge match
    pub matching: MatchDesign,
}

/// sizing.json in a build folder
pub fn sizing_path(out: &Path) -> PathBuf {
    out.join("size").join("sizing.json")
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing, String> {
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
                "cmim" | "rppd" => {
                    if leaf.model.is_none() || leaf.w_um.is_none() || leaf.l_um.is_none() {
                        return Err(format!("sizing: leaf {name}: a {} leaf needs model, w_um and l_um", leaf.kind));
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
                let want = leaf_ports(&leaf.kind);
                let have: Vec<&str> = placement.nets.keys().map(String::as_str).collect();
                if have != want {
                    return Err(format!(
                        "sizing: cell {cell}: {} has ports {}, not {}",
                        placement.instance,
                        have.join(" "),
                        want.join(" ")
                    ));
                }
                let has_body = matches!(leaf.kind.as_str(), "nmos" | "pmos" | "rppd");
                if has_body && placement.body.is_none() {
                    return Err(format!("sizing: cell {cell}: {} has no body net", placement.instance));
                }
            }
            for port in &plan.ports {
                if !plan.tracks.contains_key(port) {
                    return Err(format!("sizing: cell {cell}: port {port} has no track"));
                }
            }
        }
        self.gm_array.check()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizer::plan::place;

    fn tile_case() -> Sizing {
        serde_json::from_str(include_str!("../../tests/cases/tile/sizing.json")).unwrap()
    }

    #[test]
    fn a_passive_leaf_needs_its_width_and_an_rppd_its_body() {
        let mut sizing = tile_case();
        let cap = LeafSpec { kind: "cmim".into(), model: Some("cap_cmim".into()), w_finger_um: None, w_um: Some(70.0), l_um: Some(71.43), ng: None, outline_finger_um: None, width_um: 72.0 };
        sizing.leaves.insert("cap".into(), LeafSpec { w_um: None, ..cap.clone() });
        assert_eq!(sizing.check().unwrap_err(), "sizing: leaf cap: a cmim leaf needs model, w_um and l_um");

        sizing.leaves.insert("cap".into(), cap);
        sizing.leaves.insert("res".into(), LeafSpec { kind: "rppd".into(), model: Some("rppd".into()), w_um: Some(0.5), l_um: Some(0.5), ..sizing.leaves["tap"].clone() });
        let probe = sizing.cells.get_mut("probe").unwrap();
        probe.stack.push(place("cap", "C1", &[("plus", "b"), ("minus", "vss")], None));
        probe.stack.push(place("res", "R1", &[("a", "a"), ("b", "b")], Some("vss")));
        assert_eq!(sizing.check(), Ok(()));

        let probe = sizing.cells.get_mut("probe").unwrap();
        probe.stack[3].body = None;
        assert_eq!(sizing.check().unwrap_err(), "sizing: cell probe: R1 has no body net");
        let probe = sizing.cells.get_mut("probe").unwrap();
        probe.stack[2].nets.remove("minus");
        assert_eq!(sizing.check().unwrap_err(), "sizing: cell probe: C1 has ports plus, not minus plus");
    }
}
