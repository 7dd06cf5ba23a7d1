// ==================================================================================================
// mod.rs
// Tiler placing leaves and wiring them on Metal3
// ==================================================================================================

// Only the site-count test builds the array grid until the tiler draws hr_gm_array.
#[cfg(test)]
pub mod array;
pub mod gds;
pub mod lef;

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::files;
use crate::kit::{self, dbu, Layer, PortVia};
use crate::sizing::{CellPlan, Sizing};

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

// --------------------------------------------------------------------------------------------------
// Every cell
// --------------------------------------------------------------------------------------------------

/// Every cell of the sizing into OUT/gds/CELL.gds and OUT/lef/CELL.lef
pub fn tile_all(sizing: &Sizing, leaf_folder: &Path, out: &Path) -> Result<Vec<String>, String> {
    let mut leaves = BTreeMap::new();
    for name in sizing.leaves.keys() {
        leaves.insert(name.clone(), Leaf::load(leaf_folder, name)?);
    }

    // Every cell in memory first, so that an error writes nothing
    let mut views = Vec::new();
    for (cell, plan) in &sizing.cells {
        let wiring = wire(cell, plan, &leaves)?;
        let library = gds::cell_library(cell, &wiring, &leaves)?;
        let mut gds_bytes = Vec::new();
        library.write(&mut gds_bytes).map_err(|_| format!("tile {cell}: the GDS writer refused the cell"))?;
        let lef_text = lef::cell_lef(cell, plan, &wiring)?;
        views.push((cell.clone(), gds_bytes, lef_text));
    }

    let mut made = Vec::new();
    for (cell, gds_bytes, lef_text) in views {
        files::write(&out.join("gds").join(format!("{cell}.gds")), &gds_bytes)?;
        files::write(&out.join("lef").join(format!("{cell}.lef")), lef_text.as_bytes())?;
        made.push(cell);
    }
    Ok(made)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::Placement;

    fn leaf(name: &str, width: f64, height: f64, ports: &[(&str, f64)]) -> Leaf {
        leaf_on(name, width, height, ports, kit::METAL2)
    }

    fn leaf_on(name: &str, width: f64, height: f64, ports: &[(&str, f64)], bar: Layer) -> Leaf {
        Leaf {
            ports: LeafPorts {
                leaf: name.into(),
                bbox: [0.0, 0.0, width, height],
                ports: ports
                    .iter()
                    .map(|(port, y)| LeafPort {
                        name: port.to_string(),
                        gds: [bar.layer, bar.datatype],
                        bbox: [0.15, *y, width - 0.15, y + 0.3],
                    })
                    .collect(),
            },
            gds: gds21::GdsLibrary::new(name),
        }
    }

    /// Leaf GDS with one shape on each layer given, as a cmim leaf draws its plates and bars
    fn draw(leaf: &mut Leaf, layers: &[Layer]) {
        let mut top = gds21::GdsStruct::new(&leaf.ports.leaf);
        for layer in layers {
            top.elems.push(
                gds21::GdsBoundary {
                    layer: layer.layer,
                    datatype: layer.datatype,
                    xy: gds21::GdsPoint::vec(&[(0, 0), (1000, 0), (1000, 300), (0, 300), (0, 0)]),
                    ..Default::default()
                }
                .into(),
            );
        }
        leaf.gds.structs.push(top);
    }

    /// The small stack with a capacitor leaf on top, plus on b and minus on vss
    fn with_cap(cap: Leaf) -> (BTreeMap<String, Leaf>, CellPlan) {
        let mut loaded = leaves(3.0, 3.0);
        loaded.insert("cap".into(), cap);
        let mut stack = plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2, 3])]);
        stack.stack.push(Placement {
            leaf: "cap".into(),
            instance: "C".into(),
            nets: [("plus".to_string(), "b".to_string()), ("minus".to_string(), "vss".to_string())].into(),
            body: None,
        });
        (loaded, stack)
    }

    fn leaves(mos_width: f64, tap_width: f64) -> BTreeMap<String, Leaf> {
        let mut loaded = BTreeMap::new();
        loaded.insert("mos".into(), leaf("mos", mos_width, 3.0, &[("g", 0.15), ("s", 1.0), ("d", 2.0)]));
        loaded.insert("tap".into(), leaf("tap", tap_width, 1.8, &[("b", 0.75)]));
        loaded
    }

    fn plan(tracks: &[(&str, &[u32])]) -> CellPlan {
        let nets = |pairs: &[(&str, &str)]| pairs.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect();
        CellPlan {
            about: "test".into(),
            ports: vec!["a".into(), "b".into(), "vss".into()],
            stack: vec![
                Placement { leaf: "tap".into(), instance: "T".into(), nets: nets(&[("b", "vss")]), body: None },
                Placement {
                    leaf: "mos".into(),
                    instance: "M".into(),
                    nets: nets(&[("g", "a"), ("s", "vss"), ("d", "b")]),
                    body: Some("vss".into()),
                },
            ],
            tracks: tracks.iter().map(|(net, numbers)| (net.to_string(), numbers.to_vec())).collect(),
        }
    }

    #[test]
    fn straps_vias_and_pins_of_a_small_stack() {
        let wiring = wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2, 3])]), &leaves(3.0, 3.0)).unwrap();
        assert_eq!(wiring.size, (3000, 4800));
        // Two vias on vss (tap and source), one on a (gate), two on b (its drain bar, from two tracks)
        assert_eq!(wiring.vias.len(), 2 + 1 + 2);
        assert_eq!(wiring.straps["b"][1], Rect { x0: 2100, y0: 0, x1: 2400, y1: 4800 });
        let names: Vec<&str> = wiring.pins.iter().map(|(net, _)| net.as_str()).collect();
        assert_eq!(names, ["a", "b", "vss"]);
    }

    #[test]
    fn the_last_track_fits_and_one_more_does_not() {
        // On 3.0 um track 3 ends at 2.4 um and track 4 would end at 3.0 um, past the 2.7 um margin
        assert!(wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[3])]), &leaves(3.0, 3.0)).is_ok());
        let e = wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[4])]), &leaves(3.0, 3.0)).unwrap_err();
        assert!(e.contains("track 4 of b does not fit"), "{e}");
    }

    #[test]
    fn a_track_owned_twice_fails() {
        let e = wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[1])]), &leaves(3.0, 3.0)).unwrap_err();
        assert!(e.contains("track 1 is given to both"), "{e}");
    }

    #[test]
    fn unequal_leaf_widths_fail_in_either_order() {
        let stack = plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2])]);
        assert!(wire("t", &stack, &leaves(3.0, 3.6)).unwrap_err().contains("leaf mos is 3000 nm wide where the stack is 3600 nm"));
        assert!(wire("t", &stack, &leaves(3.6, 3.0)).unwrap_err().contains("leaf mos is 3600 nm wide where the stack is 3000 nm"));
    }

    #[test]
    fn a_net_without_a_track_fails() {
        let e = wire("t", &plan(&[("vss", &[0]), ("a", &[1])]), &leaves(3.0, 3.0)).unwrap_err();
        assert!(e.contains("net b has a port bar but no track"), "{e}");
    }

    #[test]
    fn a_metal4_port_gets_a_via3_enclosed_by_its_bar_and_strap() {
        let (loaded, stack) = with_cap(leaf_on("cap", 3.0, 4.0, &[("plus", 1.3), ("minus", 2.5)], kit::METAL4));
        let wiring = wire("t", &stack, &loaded).unwrap();

        // b reaches the plus bar from two tracks and vss the minus bar from one
        let via3: Vec<Rect> = wiring.vias.iter().filter(|(layer, _)| *layer == kit::VIA3).map(|(_, via)| *via).collect();
        assert_eq!(via3.len(), 3);
        assert_eq!(wiring.vias.len() - via3.len(), 5);
        let plus = Rect { x0: 150, y0: 4800 + 1300, x1: 2850, y1: 4800 + 1600 };
        let strap = wiring.straps["b"][0];
        let first = via3.iter().find(|via| plus.contains(via)).unwrap();
        assert_eq!(*first, Rect { x0: 1555, y0: 6155, x1: 1745, y1: 6345 });
        assert!(plus.contains(&first.grow(50, 5)) && strap.contains(&first.grow(5, 50)));
    }

    #[test]
    fn a_metal4_bar_just_short_of_its_via3_fails() {
        // The vss Via3 on track 0 spans x 0.355 to 0.545 um, so the minus bar must start by 0.305 um.
        let mut cap = leaf_on("cap", 3.0, 4.0, &[("plus", 1.3), ("minus", 2.5)], kit::METAL4);
        cap.ports.ports[1].bbox = [0.305, 2.5, 2.85, 2.8];
        let (loaded, stack) = with_cap(cap);
        assert!(wire("t", &stack, &loaded).is_ok());

        let mut cap = leaf_on("cap", 3.0, 4.0, &[("plus", 1.3), ("minus", 2.5)], kit::METAL4);
        cap.ports.ports[1].bbox = [0.31, 2.5, 2.85, 2.8];
        let (loaded, stack) = with_cap(cap);
        let e = wire("t", &stack, &loaded).unwrap_err();
        assert!(e.contains("the vss bar at y 7300 nm cannot enclose a Via3 on track 0"), "{e}");
    }

    #[test]
    fn a_port_on_any_other_layer_fails() {
        for wrong in [kit::METAL3, kit::METAL5, kit::METAL1] {
            let (loaded, stack) = with_cap(leaf_on("cap", 3.0, 4.0, &[("plus", 1.3), ("minus", 2.5)], wrong));
            let e = wire("t", &stack, &loaded).unwrap_err();
            let want = format!("leaf cap port minus is on GDS layer {}/0, not on Metal2 or Metal4", wrong.layer);
            assert!(e.contains(&want), "{e}");
        }
    }

    #[test]
    fn lef_obs_covers_the_upper_metals_the_leaves_draw_and_pins_stay_on_metal3() {
        let mut cap = leaf_on("cap", 3.0, 4.0, &[("plus", 1.3), ("minus", 2.5)], kit::METAL4);
        draw(&mut cap, &[kit::METAL4, kit::METAL5, kit::TOPMETAL1]);
        let (loaded, stack) = with_cap(cap);
        let wiring = wire("t", &stack, &loaded).unwrap();
        assert_eq!(wiring.upper_metals, [kit::METAL4, kit::METAL5, kit::TOPMETAL1]);
        let text = lef::cell_lef("t", &stack, &wiring).unwrap();
        let obs = &text[text.find("OBS").expect("no OBS")..];
        for metal in ["Metal1", "Metal2", "Metal4", "Metal5", "TopMetal1"] {
            let at = obs.find(&format!("LAYER {metal} ;")).unwrap_or_else(|| panic!("no OBS on {metal}:\n{text}"));
            assert_eq!(obs[at..].lines().nth(1).map(str::trim), Some("RECT 0 0 3 8.8 ;"), "{metal}:\n{text}");
        }
        let pins = &text[..text.find("OBS").unwrap()];
        assert_eq!(pins.matches("LAYER ").count(), 3);
        assert_eq!(pins.matches("LAYER Metal3 ;").count(), 3);
    }

    #[test]
    fn a_stack_without_upper_metals_gets_no_obs_on_them() {
        let mut cap = leaf_on("cap", 3.0, 4.0, &[("plus", 1.3), ("minus", 2.5)], kit::METAL4);
        draw(&mut cap, &[kit::METAL4]);
        let (loaded, stack) = with_cap(cap);
        let text = lef::cell_lef("t", &stack, &wire("t", &stack, &loaded).unwrap()).unwrap();
        assert!(text.contains("LAYER Metal4 ;") && !text.contains("LAYER Metal5 ;") && !text.contains("TopMetal1"), "{text}");
    }

    #[test]
    fn a_bar_too_short_for_its_via_fails() {
        let mut short = leaves(3.0, 3.0);
        short.get_mut("mos").unwrap().ports.ports[2].bbox = [0.15, 2.0, 0.8, 2.3];
        let e = wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2])]), &short).unwrap_err();
        assert!(e.contains("cannot enclose a Via2 on track 2"), "{e}");
    }
}
