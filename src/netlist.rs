//! The schematics that LVS and the benches read: one .subckt per cell, MOS devices in the kit's
//! subcircuit form (X name d g s b model w= l= ng= m=), written from the same cell plan as the layout.

use std::fmt::Write;

use crate::sizing::{CellPlan, Sizing};

/// A length in um as SPICE text: "64u", "0.13u".
pub fn um(value: f64) -> String {
    let mut s = format!("{:.4}", value);
    while s.ends_with('0') {
        s.pop();
    }
    if s.ends_with('.') {
        s.pop();
    }
    format!("{s}u")
}

pub fn cell_netlist(name: &str, plan: &CellPlan, sizing: &Sizing) -> Result<String, String> {
    let mut out = String::new();
    writeln!(out, "* {name}: {}", plan.about).unwrap();
    writeln!(out, "* Written by mako netlist from sizing.json ({}).", sizing.generator).unwrap();
    writeln!(out, ".subckt {name} {}", plan.ports.join(" ")).unwrap();
    for p in &plan.stack {
        let leaf = &sizing.leaves[&p.leaf];
        if leaf.kind.ends_with("tap") {
            // Substrate and well ties are wires in the schematic.
            continue;
        }
        let (Some(model), Some(wf), Some(l), Some(ng)) = (&leaf.model, leaf.w_finger_um, leaf.l_um, leaf.ng) else {
            return Err(format!("netlist: {name}: leaf {} lacks its size", p.leaf));
        };
        let net = |port: &str| p.nets.get(port).cloned().ok_or(format!("netlist: {name}: {} has no {port}", p.instance));
        let body = p.body.clone().ok_or(format!("netlist: {name}: {} has no body", p.instance))?;
        writeln!(
            out,
            "X{} {} {} {} {} {} w={} l={} ng={} m=1",
            p.instance,
            net("d")?,
            net("g")?,
            net("s")?,
            body,
            model,
            um(wf * ng as f64),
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
    use super::*;

    #[test]
    fn lengths_print_plainly() {
        assert_eq!(um(64.0), "64u");
        assert_eq!(um(0.13), "0.13u");
        assert_eq!(um(8.000000001), "8u");
    }
}
