// ==================================================================================================
// netlist.rs
// Cell schematics for LVS and the benches
// ==================================================================================================

use std::fmt::Write;

use crate::sitemap;
use crate::sizer::plan::{CellPlan, BIAS_CELL, PATHS};
use crate::sizer::sizing::Sizing;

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

/// Ruled title of every netlist that mako netlist writes
pub fn banner(name: &str) -> String {
    let rule = format!("* {}", "=".repeat(98));
    format!("{rule}\n* {name}.spice\n* Schematic written by mako netlist\n{rule}\n")
}

pub fn cell_netlist(name: &str, plan: &CellPlan, sizing: &Sizing) -> Result<String, String> {
    Ok(banner(name) + &cell_subckt(name, plan, sizing)?)
}

/// One cell's subcircuit with its about and sizes lines
fn cell_subckt(name: &str, plan: &CellPlan, sizing: &Sizing) -> Result<String, String> {
    let mut out = String::new();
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
                format!("X{} {} {} {model} w={} l={} m=1", placement.instance, net("plus")?, net("minus")?, um(w), um(l))
            } else {
                format!("X{} {} {} {} {model} w={} l={} b=0 m=1", placement.instance, net("a")?, net("b")?, body()?, um(w), um(l))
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

// --------------------------------------------------------------------------------------------------
// The I channel
// --------------------------------------------------------------------------------------------------

pub const RX_CELL: &str = "rx_i";

/// Ports of rx_i in order
pub fn rx_ports(bits: u32) -> Vec<String> {
    let mut ports = vec!["rf".to_string()];
    ports.extend((0..PATHS).map(|k| format!("lo{k}")));
    ports.extend((0..PATHS).map(|k| format!("lob{k}")));
    ports.extend((0..bits).map(|k| format!("rp{k}")));
    ports.extend(["ibias", "outp", "outn", "vdd", "vss"].map(String::from));
    ports
}

/// Model and size of the diode-connected pmos that sets the gm tails: a copy of the tail
pub fn reference_device(sizing: &Sizing) -> Result<String, String> {
    let tail = sizing.leaves.get("gm_tail").ok_or("netlist: no leaf gm_tail")?;
    let (Some(w_finger), Some(l), Some(ng)) = (tail.w_finger_um, tail.l_um, tail.ng) else {
        return Err("netlist: leaf gm_tail lacks its size".into());
    };
    Ok(format!("sg13_lv_pmos w={} l={} ng={ng} m=1", um(w_finger * ng as f64), um(l)))
}

/// rx_i with its bias cell: 8 paths, the Rp bank, bias resistors, the gm array and its bias reference
pub fn rx_netlist(sizing: &Sizing) -> Result<String, String> {
    let matching = &sizing.matching;
    let bias = sizing.cells.get(BIAS_CELL).ok_or(format!("netlist: no cell plan {BIAS_CELL}"))?;
    let mut out = banner(RX_CELL);
    out.push_str(&cell_subckt(BIAS_CELL, bias, sizing)?);
    writeln!(out).unwrap();
    writeln!(out, "* I channel of the mixer-first receiver. vcm is {} V, so the bias resistors and the Rp bank", sizing.vcm_v).unwrap();
    writeln!(out, "* return to vss. Sizes from sizing.json ({})", sizing.generator).unwrap();
    writeln!(out, ".subckt {RX_CELL} {}", rx_ports(matching.bank.bits).join(" ")).unwrap();

    // Mixer paths
    for k in 0..PATHS {
        let opposite = (k + PATHS / 2) % PATHS;
        writeln!(out, "XPATH{k} rf bb{k} rpn lo{k} lob{k} lo{opposite} vdd vss mixer_path").unwrap();
    }

    // Rp bank, bias resistors and the reference of the gm tails
    let gates: Vec<String> = (0..matching.bank.bits).map(|k| format!("rp{k}")).collect();
    writeln!(out, "XBANK rpn {} vss rp_bank", gates.join(" ")).unwrap();
    writeln!(out, "XBIAS {} {BIAS_CELL}", bias.ports.join(" ")).unwrap();

    // gm array, whose gate loads hold bb2 and bb6 too
    let array_nets: Vec<&str> = sitemap::ARRAY_PORTS.iter().map(|&port| if port == "vb" { "ibias" } else { port }).collect();
    writeln!(out, "XARRAY {} {}", array_nets.join(" "), sitemap::ARRAY_CELL).unwrap();
    writeln!(out, ".ends {RX_CELL}").unwrap();
    Ok(out)
}

/// hr_gm_array with gm_unit, gm_load and gm_dummy, so that the file stands alone
pub fn array_netlist(sizing: &Sizing) -> Result<String, String> {
    let mut out = banner(sitemap::ARRAY_CELL);
    for cell in [sitemap::UNIT_CELL, sitemap::LOAD_CELL, sitemap::DUMMY_CELL] {
        let plan = sizing.cells.get(cell).ok_or(format!("netlist: no cell plan {cell}"))?;
        writeln!(out, "{}", cell_subckt(cell, plan, sizing)?).unwrap();
    }
    writeln!(out, "* {}", sizing.gm_array.about).unwrap();
    out.push_str(&sitemap::array_subckt(&sizing.gm_array));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;

    use crate::sitemap::SiteMap;
    use crate::sizer::plan::{CellPlan, LeafSpec, Placement};

    fn passive(kind: &str, model: &str, w_um: f64, l_um: f64) -> LeafSpec {
        LeafSpec { kind: kind.into(), model: Some(model.into()), w_finger_um: None, w_um: Some(w_um), l_um: Some(l_um), ng: None, outline_finger_um: None, width_um: 72.0 }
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
    fn rx_i_joins_each_path_to_its_opposite_phase_and_calls_the_array() {
        let mut sizing: Sizing = serde_json::from_str(include_str!("../tests/cases/tile/sizing.json")).unwrap();
        let mut ports: Vec<String> = (0..PATHS).map(|k| format!("bb{k}")).collect();
        ports.extend(["ibias", "vdd", "vss"].map(String::from));
        let reference = Placement {
            leaf: "mos".into(),
            instance: "MREF".into(),
            nets: [("g", "ibias"), ("s", "vdd"), ("d", "ibias")].iter().map(|(port, net)| (port.to_string(), net.to_string())).collect(),
            body: Some("vdd".into()),
        };
        let bias = CellPlan { about: "bias".into(), ports, stack: vec![reference], tracks: BTreeMap::new() };
        sizing.cells.insert(BIAS_CELL.into(), bias);
        let text = rx_netlist(&sizing).unwrap();
        assert!(text.contains("\n.subckt rx_i rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 "), "{text}");
        assert!(text.contains(" rp3 ibias outp outn vdd vss\n"));
        assert!(text.contains("\nXPATH1 rf bb1 rpn lo1 lob1 lo5 vdd vss mixer_path\n"));
        assert!(text.contains("\nXPATH6 rf bb6 rpn lo6 lob6 lo2 vdd vss mixer_path\n"));
        assert!(text.contains("\nXARRAY bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn ibias vdd hr_gm_array\n"));
        assert!(text.contains("\nXBIAS bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ibias vdd vss rx_bias\n"));

        // The bias cell is defined ahead of rx_i, so that the file stands alone
        let definition = text.find(".subckt rx_bias bb0 ").unwrap();
        assert!(definition < text.find(".subckt rx_i ").unwrap());
        assert!(text.contains("\nXMREF ibias ibias vdd vdd "));
        assert!(!text.contains("cap_cmim"));
        assert!(!text.contains(".subckt hr_gm_array"));
        assert!(text.ends_with("\n.ends rx_i\n"));
        sizing.cells.remove(BIAS_CELL);
        assert_eq!(rx_netlist(&sizing).unwrap_err(), "netlist: no cell plan rx_bias");
    }

    #[test]
    fn the_array_file_defines_its_unit_and_dummy() {
        let mut sizing: Sizing = serde_json::from_str(include_str!("../tests/cases/tile/sizing.json")).unwrap();
        sizing.gm_array = SiteMap::plan(2, 3).unwrap();
        let part = |leaf: &str, instance: &str| Placement {
            leaf: leaf.into(),
            instance: instance.into(),
            nets: [("g", "vdd"), ("s", "vdd"), ("d", "vdd")].iter().map(|(port, net)| (port.to_string(), net.to_string())).collect(),
            body: Some("vdd".into()),
        };
        for (cell, ports) in [("gm_unit", vec!["inp", "inn", "outp", "outn", "tail", "vb", "vdd"]), ("gm_load", vec!["inp", "inn", "vdd"]), ("gm_dummy", vec!["vdd"])] {
            let plan = CellPlan {
                about: cell.into(),
                ports: ports.iter().map(|port| port.to_string()).collect(),
                stack: vec![part("mos", "MT")],
                tracks: BTreeMap::new(),
            };
            sizing.cells.insert(cell.into(), plan);
        }
        let text = array_netlist(&sizing).unwrap();
        assert!(text.starts_with(&banner("hr_gm_array")));
        let opened: Vec<&str> = text.lines().filter(|line| line.starts_with(".subckt")).collect();
        assert_eq!(
            opened,
            [
                ".subckt gm_unit inp inn outp outn tail vb vdd",
                ".subckt gm_load inp inn vdd",
                ".subckt gm_dummy vdd",
                ".subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd"
            ]
        );
        assert_eq!(text.lines().filter(|line| line.starts_with("XSITE_")).count(), 25);
        sizing.cells.remove("gm_dummy");
        assert_eq!(array_netlist(&sizing).unwrap_err(), "netlist: no cell plan gm_dummy");
    }

    #[test]
    fn a_cmim_line_has_its_top_plate_first() {
        let text = one_device(passive("cmim", "cap_cmim", 70.0, 71.43), &[("plus", "bb"), ("minus", "vss")], None).unwrap();
        assert!(text.contains("\nXP1 bb vss cap_cmim w=70u l=71.43u m=1\n"), "{text}");
    }

    #[test]
    fn an_rppd_line_has_its_body_and_no_bends() {
        let text = one_device(passive("rppd", "rppd", 0.5, 0.5), &[("a", "rpn"), ("b", "n0")], Some("vss")).unwrap();
        assert!(text.contains("\nXP1 rpn n0 vss rppd w=0.5u l=0.5u b=0 m=1\n"), "{text}");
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
