// ==================================================================================================
// wiring.rs
// Leaves read from the leaf generator, and their Metal3 wiring
// ==================================================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::files;
use crate::kit::{self, dbu, Layer, PortVia};
use crate::sizer::plan::CellPlan;

// --------------------------------------------------------------------------------------------------
// Leaves
// --------------------------------------------------------------------------------------------------

/// Rectangle in database units (1 nm)
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn from_um(corners: [f64; 4]) -> Rect {
        Rect { x0: dbu(corners[0]), y0: dbu(corners[1]), x1: dbu(corners[2]), y1: dbu(corners[3]) }
    }
    pub fn shift(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
    pub fn grow(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
}

/// Port of a leaf from LEAF.ports.json
#[derive(Debug, Clone, Deserialize)]
pub struct LeafPort {
    pub name: String,
    pub gds: [i16; 2],
    #[serde(rename = "box")]
    pub bbox: [f64; 4],
}

#[derive(Debug, Clone, Deserialize)]
pub struct LeafPorts {
    pub leaf: String,
    #[serde(rename = "box")]
    pub bbox: [f64; 4],
    pub ports: Vec<LeafPort>,
}

pub struct Leaf {
    pub ports: LeafPorts,
    pub gds: gds21::GdsLibrary,
}

impl Leaf {
    pub fn load(folder: &Path, name: &str) -> Result<Leaf, String> {
        let ports_path = folder.join(format!("{name}.ports.json"));
        let text = files::read_text(&ports_path)?;
        let ports: LeafPorts = serde_json::from_str(&text)
            .map_err(|error| format!("{}: not a ports file ({error})", ports_path.display()))?;
        if ports.leaf != name {
            return Err(format!("{}: names leaf '{}', not '{name}'", ports_path.display(), ports.leaf));
        }

        let gds_path = folder.join(format!("{name}.gds"));
        let bytes = files::read_bytes(&gds_path)?;
        let gds = gds21::GdsLibrary::from_bytes(&bytes)
            .map_err(|_| format!("cannot read {}: not a complete GDS file", gds_path.display()))?;
        Ok(Leaf { ports, gds })
    }

    fn port(&self, name: &str) -> Result<&LeafPort, String> {
        self.ports.ports.iter().find(|p| p.name == name).ok_or(format!("leaf {} has no port {name}", self.ports.leaf))
    }

    /// Whether any structure of the leaf holds a shape on the layer
    pub fn draws(&self, layer: Layer) -> bool {
        self.gds.structs.iter().flat_map(|structure| structure.elems.iter()).any(|element| match element {
            gds21::GdsElement::GdsBoundary(shape) => (shape.layer, shape.datatype) == (layer.layer, layer.datatype),
            gds21::GdsElement::GdsPath(shape) => (shape.layer, shape.datatype) == (layer.layer, layer.datatype),
            gds21::GdsElement::GdsBox(shape) => (shape.layer, shape.boxtype) == (layer.layer, layer.datatype),
            _ => false,
        })
    }
}

// --------------------------------------------------------------------------------------------------
// Wiring
// --------------------------------------------------------------------------------------------------

/// Placed port bar of a net, with the via that joins it to a strap
#[derive(Debug, Clone)]
struct Bar {
    net: String,
    rect: Rect,
    via: &'static PortVia,
}

/// Leaf references, straps, vias and pins of a tiled cell, in dbu
#[derive(Debug, Clone, Default)]
pub struct Wiring {
    pub size: (i32, i32),
    /// Leaf name and y offset, bottom to top
    pub refs: Vec<(String, i32)>,
    /// Metal3 straps of each net
    pub straps: BTreeMap<String, Vec<Rect>>,
    /// Via2 or Via3 of each strap on each bar of its net
    pub vias: Vec<(Layer, Rect)>,
    /// Metals above Metal3 that any leaf of the stack draws
    pub upper_metals: Vec<Layer>,
    /// Cell ports, each with the strap of its pin and label
    pub pins: Vec<(String, Rect)>,
}

fn track_x(k: u32) -> i32 {
    dbu(kit::TRACK0_UM + k as f64 * kit::TRACK_PITCH_UM)
}

/// Leaf stack and net straps of one cell
pub fn wire(cell: &str, plan: &CellPlan, leaves: &BTreeMap<String, Leaf>) -> Result<Wiring, String> {
    let mut wiring = Wiring::default();
    let mut bars: Vec<Bar> = Vec::new();

    // Leaf stack
    let mut y = 0;
    let mut width: Option<i32> = None;
    for placement in &plan.stack {
        let name = &placement.leaf;
        let leaf = leaves.get(name).ok_or(format!("tile {cell}: leaf {name} not loaded"))?;
        let outline = Rect::from_um(leaf.ports.bbox);
        if outline.x0 != 0 || outline.y0 != 0 {
            return Err(format!("tile {cell}: leaf {name} box does not start at the origin"));
        }
        match width {
            None => width = Some(outline.x1),
            Some(stack_width) if stack_width != outline.x1 => {
                return Err(format!("tile {cell}: leaf {name} is {} nm wide where the stack is {stack_width} nm", outline.x1))
            }
            _ => {}
        }
        for (port, net) in &placement.nets {
            let leaf_port = leaf.port(port)?;
            let via = kit::port_via(leaf_port.gds).ok_or(format!(
                "tile {cell}: leaf {name} port {port} is on GDS layer {}/{}, not on Metal2 or Metal4",
                leaf_port.gds[0], leaf_port.gds[1]
            ))?;
            bars.push(Bar { net: net.clone(), rect: Rect::from_um(leaf_port.bbox).shift(0, y), via });
        }
        wiring.refs.push((name.clone(), y));
        y += outline.y1;
    }
    let width = width.ok_or(format!("tile {cell}: empty stack"))?;
    wiring.size = (width, y);
    wiring.upper_metals = kit::LEAF_UPPER_METALS
        .into_iter()
        .filter(|metal| plan.stack.iter().any(|placement| leaves[&placement.leaf].draws(*metal)))
        .collect();

    // Track owners
    let mut owner: BTreeMap<u32, &str> = BTreeMap::new();
    for (net, numbers) in &plan.tracks {
        for k in numbers {
            if let Some(other) = owner.insert(*k, net) {
                return Err(format!("tile {cell}: track {k} is given to both {other} and {net}"));
            }
            let x1 = track_x(*k) + dbu(kit::STRAP_W_UM);
            if x1 > width - dbu(kit::TRACK0_UM) {
                return Err(format!("tile {cell}: track {k} of {net} does not fit in {width} nm"));
            }
        }
    }
    for bar in &bars {
        if !plan.tracks.contains_key(&bar.net) {
            return Err(format!("tile {cell}: net {} has a port bar but no track", bar.net));
        }
    }

    // Straps and vias
    for (net, numbers) in &plan.tracks {
        let own: Vec<&Bar> = bars.iter().filter(|bar| &bar.net == net).collect();
        if own.is_empty() {
            return Err(format!("tile {cell}: net {net} has a track but no port bar"));
        }
        let is_port = plan.ports.contains(net);
        let (y0, y1) = if is_port {
            // Cell ports run the full height, so the level above can reach them from either side.
            (0, y)
        } else {
            (own.iter().map(|bar| bar.rect.y0).min().unwrap(), own.iter().map(|bar| bar.rect.y1).max().unwrap())
        };
        let mut straps = Vec::new();
        for k in numbers {
            let x0 = track_x(*k);
            let strap = Rect { x0, y0, x1: x0 + dbu(kit::STRAP_W_UM), y1 };
            let cx = (strap.x0 + strap.x1) / 2;
            for bar in &own {
                let cy = (bar.rect.y0 + bar.rect.y1) / 2;
                let half_via = dbu(bar.via.size_um) / 2;
                let via = Rect { x0: cx - half_via, y0: cy - half_via, x1: cx + half_via, y1: cy + half_via };
                let end = dbu(bar.via.end_encl_um);
                let side = dbu(bar.via.encl_um);
                let kind = bar.via.via.name;
                if !bar.rect.contains(&via.grow(end, side)) {
                    return Err(format!("tile {cell}: the {net} bar at y {} nm cannot enclose a {kind} on track {k}", bar.rect.y0));
                }
                if !strap.contains(&via.grow(side, end)) {
                    return Err(format!("tile {cell}: the {net} strap on track {k} cannot enclose its {kind}"));
                }
                wiring.vias.push((bar.via.via, via));
            }
            straps.push(strap);
        }
        if is_port {
            wiring.pins.push((net.clone(), straps[0]));
        }
        wiring.straps.insert(net.clone(), straps);
    }

    // Pins in port order
    for port in &plan.ports {
        if !wiring.pins.iter().any(|(net, _)| net == port) {
            return Err(format!("tile {cell}: port {port} has no strap"));
        }
    }
    wiring.pins.sort_by_key(|(net, _)| plan.ports.iter().position(|port| port == net));
    Ok(wiring)
}
