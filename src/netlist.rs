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

        let (Some(model), Some(w_finger), Some(l), Some(ng)) = (&leaf.model, leaf.w_finger_um, leaf.l_um, leaf.ng) else {
            return Err(format!("netlist: {name}: leaf {} lacks its size", placement.leaf));
        };
        let net = |port: &str| {
            placement.nets.get(port).cloned().ok_or(format!("netlist: {name}: {} has no {port}", placement.instance))
        };
        let body = placement.body.clone().ok_or(format!("netlist: {name}: {} has no body", placement.instance))?;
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
    use super::*;

    #[test]
    fn lengths_print_plainly() {
        assert_eq!(um(64.0), "64u");
        assert_eq!(um(0.13), "0.13u");
        assert_eq!(um(8.000000001), "8u");
    }
}
