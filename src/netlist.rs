// ==================================================================================================
// netlist.rs
// Cell schematics for LVS and the benches
// ==================================================================================================

use std::fmt::Write;

use crate::sizing::{CellPlan, Sizing};

/// Length in um as SPICE text (64u, 0.13u)
pub fn um(value: f64) -> String {
    let mut text = format!("{value:.4}");
    while text.ends_with('0') {
        text.pop();
    }
    if text.ends_with('.') {
        text.pop();
    }
    format!("{text}u")
}

pub fn cell_netlist(name: &str, plan: &CellPlan, sizing: &Sizing) -> Result<String, String> {
    let rule = format!("* {}", "=".repeat(98));
    let mut out = String::new();
    writeln!(out, "{rule}\n* {name}.spice\n* Schematic written by mako netlist\n{rule}").unwrap();
    writeln!(out, "* {}", plan.about).unwrap();
    writeln!(out, "* Sizes from sizing.json ({})", sizing.generator).unwrap();
    writeln!(out, ".subckt {name} {}", plan.ports.join(" ")).unwrap();
    for placement in &plan.stack {
        let leaf = &sizing.leaves[&placement.leaf];

        // Substrate and well ties are wires in the schematic
        if leaf.kind.ends_with("tap") {
            continue;
        }

        let lacks = || format!("netlist: {name}: leaf {} lacks its size", placement.leaf);
        let net = |port: &str| {
            placement.nets.get(port).cloned().ok_or(format!("netlist: {name}: {} has no {port}", placement.instance))
        };
        let body = || placement.body.clone().ok_or(format!("netlist: {name}: {} has no body", placement.instance));

        if leaf.kind == "cmim" || leaf.kind == "rppd" {
            let (Some(model), Some(w), Some(l)) = (&leaf.model, leaf.w_um, leaf.l_um) else {
                return Err(lacks());
            };
            // The top plate comes first, as LVS compares a MIM.
            let line = if leaf.kind == "cmim" {
                format!("XC{} {} {} {model} w={} l={} m=1", placement.instance, net("plus")?, net("minus")?, um(w), um(l))
            } else {
                format!("XR{} {} {} {} {model} w={} l={} b=0 m=1", placement.instance, net("a")?, net("b")?, body()?, um(w), um(l))
            };
            writeln!(out, "{line}").unwrap();
            continue;
        }

        let (Some(model), Some(w_finger), Some(l), Some(ng)) = (&leaf.model, leaf.w_finger_um, leaf.l_um, leaf.ng) else {
            return Err(lacks());
        };
        let body = body()?;
        writeln!(
            out,
            "X{} {} {} {} {} {} w={} l={} ng={} m=1",
            placement.instance,
            net("d")?,
            net("g")?,
            net("s")?,
            body,
            model,
            um(w_finger * ng as f64),
            um(l),
            ng
        )
        .unwrap();
    }
    writeln!(out, ".ends {name}").unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;

    use crate::sizing::{CellPlan, LeafSpec, Placement};

    fn passive(kind: &str, model: &str, w_um: f64, l_um: f64) -> LeafSpec {
        LeafSpec { kind: kind.into(), model: Some(model.into()), w_finger_um: None, w_um: Some(w_um), l_um: Some(l_um), ng: None, width_um: 72.0 }
    }

    fn one_device(leaf: LeafSpec, nets: &[(&str, &str)], body: Option<&str>) -> Result<String, String> {
        let sizing_text = include_str!("../tests/cases/tile/sizing.json");
        let mut sizing: Sizing = serde_json::from_str(sizing_text).unwrap();
        sizing.leaves.insert("part".into(), leaf);
        let plan = CellPlan {
            about: "one part".into(),
            ports: vec![],
            stack: vec![Placement {
                leaf: "part".into(),
                instance: "P1".into(),
                nets: nets.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect(),
                body: body.map(str::to_string),
            }],
            tracks: BTreeMap::new(),
        };
        cell_netlist("c", &plan, &sizing)
    }

    #[test]
    fn a_cmim_line_has_its_top_plate_first() {
        let text = one_device(passive("cmim", "cap_cmim", 70.0, 71.43), &[("plus", "bb"), ("minus", "vss")], None).unwrap();
        assert!(text.contains("\nXCP1 bb vss cap_cmim w=70u l=71.43u m=1\n"), "{text}");
    }

    #[test]
    fn an_rppd_line_has_its_body_and_no_bends() {
        let text = one_device(passive("rppd", "rppd", 0.5, 0.5), &[("a", "rpn"), ("b", "n0")], Some("vss")).unwrap();
        assert!(text.contains("\nXRP1 rpn n0 vss rppd w=0.5u l=0.5u b=0 m=1\n"), "{text}");
    }

    #[test]
    fn a_cmim_without_its_width_or_an_rppd_without_its_body_fails() {
        let mut leaf = passive("cmim", "cap_cmim", 70.0, 71.43);
        leaf.w_um = None;
        let e = one_device(leaf, &[("plus", "bb"), ("minus", "vss")], None).unwrap_err();
        assert_eq!(e, "netlist: c: leaf part lacks its size");
        let e = one_device(passive("rppd", "rppd", 0.5, 0.5), &[("a", "rpn"), ("b", "n0")], None).unwrap_err();
        assert_eq!(e, "netlist: c: P1 has no body");
    }

    #[test]
    fn lengths_print_plainly() {
        assert_eq!(um(64.0), "64u");
        assert_eq!(um(0.13), "0.13u");
        assert_eq!(um(8.000000001), "8u");
    }
}
