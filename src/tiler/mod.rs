//! The tiler: places leaf tiles by reference, bottom to top, and wires them with vertical Metal3 straps
//! that drop a Via2 onto each Metal2 port bar of their own net. It never redraws a device.

pub mod gds;
pub mod lef;

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::kit::{self, dbu};
use crate::sizing::{CellPlan, Sizing};

/// A rectangle in database units (1 nm).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn from_um(b: [f64; 4]) -> Rect {
        Rect { x0: dbu(b[0]), y0: dbu(b[1]), x1: dbu(b[2]), y1: dbu(b[3]) }
    }
    pub fn shift(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn grow(&self, dx: i32, dy: i32) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
}

/// One port of a leaf, as leaves.py writes it in NAME.ports.json.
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

/// A leaf as the tiler sees it: its GDS and its ports.
pub struct Leaf {
    pub ports: LeafPorts,
    pub gds: gds21::GdsLibrary,
}

impl Leaf {
    pub fn load(dir: &Path, name: &str) -> Result<Leaf, String> {
        let pj = dir.join(format!("{name}.ports.json"));
        let text = std::fs::read_to_string(&pj).map_err(|e| format!("cannot read {}: {e}", pj.display()))?;
        let ports: LeafPorts = serde_json::from_str(&text).map_err(|e| format!("{}: not a ports file: {e}", pj.display()))?;
        if ports.leaf != name {
            return Err(format!("{}: names leaf '{}', not '{name}'", pj.display(), ports.leaf));
        }
        let gp = dir.join(format!("{name}.gds"));
        let gds = gds21::GdsLibrary::open(&gp).map_err(|e| format!("cannot read {}: {e:?}", gp.display()))?;
        Ok(Leaf { ports, gds })
    }

    fn port(&self, name: &str) -> Result<&LeafPort, String> {
        self.ports.ports.iter().find(|p| p.name == name).ok_or(format!("leaf {} has no port {name}", self.ports.leaf))
    }
}

/// A placed Metal2 port bar of a net.
#[derive(Debug, Clone)]
struct Bar {
    net: String,
    rect: Rect,
}

/// What a tiled cell holds besides its leaf references: straps, vias and pins, in dbu.
#[derive(Debug, Clone, Default)]
pub struct Wiring {
    pub size: (i32, i32),
    /// (leaf name, y offset) bottom to top.
    pub refs: Vec<(String, i32)>,
    /// net -> Metal3 straps.
    pub straps: BTreeMap<String, Vec<Rect>>,
    pub vias: Vec<Rect>,
    /// Cell ports, each with the strap that carries its pin and label.
    pub pins: Vec<(String, Rect)>,
}

fn track_x(k: u32) -> i32 {
    dbu(kit::TRACK0_UM + k as f64 * kit::TRACK_PITCH_UM)
}

/// Stacks the plan's leaves and draws the straps. Fails on a leaf of the wrong width, a track that does not
/// fit, a track owned twice, a net with a bar but no track, or a via that its bar cannot enclose.
pub fn wire(cell: &str, plan: &CellPlan, leaves: &BTreeMap<String, Leaf>) -> Result<Wiring, String> {
    let mut w = Wiring::default();
    let mut bars: Vec<Bar> = Vec::new();
    let mut y = 0;
    let mut width: Option<i32> = None;
    for p in &plan.stack {
        let leaf = leaves.get(&p.leaf).ok_or(format!("tile {cell}: leaf {} not loaded", p.leaf))?;
        let b = Rect::from_um(leaf.ports.bbox);
        if b.x0 != 0 || b.y0 != 0 {
            return Err(format!("tile {cell}: leaf {} box does not start at the origin", p.leaf));
        }
        match width {
            None => width = Some(b.x1),
            Some(wd) if wd != b.x1 => {
                return Err(format!("tile {cell}: leaf {} is {} nm wide where the stack is {} nm", p.leaf, b.x1, wd))
            }
            _ => {}
        }
        for (port, net) in &p.nets {
            let lp = leaf.port(port)?;
            if lp.gds != [kit::METAL2.layer, kit::METAL2.datatype] {
                return Err(format!("tile {cell}: leaf {} port {port} is not on Metal2", p.leaf));
            }
            bars.push(Bar { net: net.clone(), rect: Rect::from_um(lp.bbox).shift(0, y) });
        }
        w.refs.push((p.leaf.clone(), y));
        y += b.y1;
    }
    let width = width.ok_or(format!("tile {cell}: empty stack"))?;
    w.size = (width, y);

    let mut owner: BTreeMap<u32, &str> = BTreeMap::new();
    for (net, ks) in &plan.tracks {
        for k in ks {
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

    let half_via = dbu(kit::VIA2_UM) / 2;
    for (net, ks) in &plan.tracks {
        let own: Vec<&Bar> = bars.iter().filter(|b| &b.net == net).collect();
        if own.is_empty() {
            return Err(format!("tile {cell}: net {net} has a track but no port bar"));
        }
        let is_port = plan.ports.contains(net);
        let (y0, y1) = if is_port {
            // Cell ports run the full height, so the level above can reach them from either side.
            (0, y)
        } else {
            (own.iter().map(|b| b.rect.y0).min().unwrap(), own.iter().map(|b| b.rect.y1).max().unwrap())
        };
        let mut straps = Vec::new();
        for k in ks {
            let x0 = track_x(*k);
            let strap = Rect { x0, y0, x1: x0 + dbu(kit::STRAP_W_UM), y1 };
            let cx = (strap.x0 + strap.x1) / 2;
            for bar in &own {
                let cy = (bar.rect.y0 + bar.rect.y1) / 2;
                let via = Rect { x0: cx - half_via, y0: cy - half_via, x1: cx + half_via, y1: cy + half_via };
                let end = dbu(kit::VIA2_END_ENCL_UM);
                let side = dbu(kit::VIA2_ENCL_UM);
                if !bar.rect.contains(&via.grow(end, side)) {
                    return Err(format!("tile {cell}: the {net} bar at y {} nm cannot enclose a Via2 on track {k}", bar.rect.y0));
                }
                if !strap.contains(&via.grow(side, end)) {
                    return Err(format!("tile {cell}: the {net} strap on track {k} cannot enclose its Via2"));
                }
                w.vias.push(via);
            }
            straps.push(strap);
        }
        if is_port {
            w.pins.push((net.clone(), straps[0]));
        }
        w.straps.insert(net.clone(), straps);
    }
    for port in &plan.ports {
        if !w.pins.iter().any(|(n, _)| n == port) {
            return Err(format!("tile {cell}: port {port} has no strap"));
        }
    }
    w.pins.sort_by_key(|(n, _)| plan.ports.iter().position(|p| p == n));
    Ok(w)
}

/// Tiles every cell of the sizing: build/gds/CELL.gds and build/lef/CELL.lef.
pub fn tile_all(sizing: &Sizing, leaf_dir: &Path, out: &Path) -> Result<Vec<String>, String> {
    let mut leaves = BTreeMap::new();
    for name in sizing.leaves.keys() {
        leaves.insert(name.clone(), Leaf::load(leaf_dir, name)?);
    }
    let mut made = Vec::new();
    let mut libs = Vec::new();
    for (cell, plan) in &sizing.cells {
        let wiring = wire(cell, plan, &leaves)?;
        let lib = gds::cell_library(cell, &wiring, &leaves)?;
        let lef = lef::cell_lef(cell, plan, &wiring)?;
        libs.push((cell.clone(), lib, lef));
    }
    // Nothing is written until every cell has tiled.
    let gdir = out.join("gds");
    let ldir = out.join("lef");
    std::fs::create_dir_all(&gdir).map_err(|e| e.to_string())?;
    std::fs::create_dir_all(&ldir).map_err(|e| e.to_string())?;
    for (cell, lib, lef) in libs {
        let gp = gdir.join(format!("{cell}.gds"));
        lib.save(&gp).map_err(|e| format!("cannot write {}: {e:?}", gp.display()))?;
        let lp = ldir.join(format!("{cell}.lef"));
        std::fs::write(&lp, lef).map_err(|e| format!("cannot write {}: {e}", lp.display()))?;
        made.push(cell);
    }
    Ok(made)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::Placement;

    fn leaf(name: &str, w: f64, h: f64, ports: &[(&str, f64)]) -> Leaf {
        Leaf {
            ports: LeafPorts {
                leaf: name.into(),
                bbox: [0.0, 0.0, w, h],
                ports: ports
                    .iter()
                    .map(|(n, y)| LeafPort { name: n.to_string(), gds: [10, 0], bbox: [0.15, *y, w - 0.15, y + 0.3] })
                    .collect(),
            },
            gds: gds21::GdsLibrary::new(name),
        }
    }

    fn leaves(w_mos: f64, w_tap: f64) -> BTreeMap<String, Leaf> {
        let mut m = BTreeMap::new();
        m.insert("mos".into(), leaf("mos", w_mos, 3.0, &[("g", 0.15), ("s", 1.0), ("d", 2.0)]));
        m.insert("tap".into(), leaf("tap", w_tap, 1.8, &[("b", 0.75)]));
        m
    }

    fn plan(tracks: &[(&str, &[u32])]) -> CellPlan {
        let nets = |l: &[(&str, &str)]| l.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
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
            tracks: tracks.iter().map(|(n, t)| (n.to_string(), t.to_vec())).collect(),
        }
    }

    #[test]
    fn straps_vias_and_pins_of_a_small_stack() {
        let w = wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2, 3])]), &leaves(3.0, 3.0)).unwrap();
        assert_eq!(w.size, (3000, 4800));
        // vss meets the tap bar and the source bar; a meets the gate bar; b meets the drain bar twice.
        assert_eq!(w.vias.len(), 2 + 1 + 2);
        assert_eq!(w.straps["b"][1], Rect { x0: 2100, y0: 0, x1: 2400, y1: 4800 });
        let names: Vec<&str> = w.pins.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["a", "b", "vss"]);
    }

    #[test]
    fn the_last_track_fits_and_one_more_does_not() {
        // 3.0 um wide: track 3 ends at 2.4 um, 0.6 um inside; track 4 would end at 3.0 um, past 2.7 um.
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
        let p = plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2])]);
        assert!(wire("t", &p, &leaves(3.0, 3.6)).unwrap_err().contains("leaf mos is 3000 nm wide where the stack is 3600 nm"));
        assert!(wire("t", &p, &leaves(3.6, 3.0)).unwrap_err().contains("leaf mos is 3600 nm wide where the stack is 3000 nm"));
    }

    #[test]
    fn a_net_without_a_track_fails() {
        let e = wire("t", &plan(&[("vss", &[0]), ("a", &[1])]), &leaves(3.0, 3.0)).unwrap_err();
        assert!(e.contains("net b has a port bar but no track"), "{e}");
    }

    #[test]
    fn a_bar_too_short_for_its_via_fails() {
        let mut l = leaves(3.0, 3.0);
        l.get_mut("mos").unwrap().ports.ports[2].bbox = [0.15, 2.0, 0.8, 2.3];
        let e = wire("t", &plan(&[("vss", &[0]), ("a", &[1]), ("b", &[2])]), &l).unwrap_err();
        assert!(e.contains("cannot enclose a Via2 on track 2"), "{e}");
    }
}
