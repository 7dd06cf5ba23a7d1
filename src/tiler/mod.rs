// ==================================================================================================
// mod.rs
// Tiler: the GDS and LEF of every cell from its plan
// ==================================================================================================

pub mod array;
pub mod gds;
pub mod lef;
pub mod rx;
pub mod wiring;

use std::collections::BTreeMap;
use std::path::Path;

use crate::files;
use crate::netlist::RX_CELL;
use crate::sitemap::{ARRAY_CELL, DUMMY_CELL, LOAD_CELL, UNIT_CELL};
use crate::sizer::plan::BIAS_CELL;
use crate::sizer::sizing::Sizing;
use crate::tiler::wiring::{wire, Leaf};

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
    let mut wirings = BTreeMap::new();
    for (cell, plan) in &sizing.cells {
        let wiring = wire(cell, plan, &leaves)?;
        let library = gds::cell_library(cell, &wiring, &leaves)?;
        views.push((cell.clone(), gds_bytes(cell, &library)?, lef::cell_lef(cell, plan, &wiring)?));
        wirings.insert(cell.as_str(), wiring);
    }

    // gm array around its unit, load and dummy
    let site = |cell: &str| wirings.get(cell).ok_or(format!("tile {ARRAY_CELL}: the sizing has no cell {cell}"));
    let cells = array::SiteCells { unit: site(UNIT_CELL)?, load: site(LOAD_CELL)?, dummy: site(DUMMY_CELL)? };
    let layout = array::draw(&sizing.gm_array, &cells)?;
    let library = array::array_library(&layout, &cells, &leaves)?;
    views.push((ARRAY_CELL.to_string(), gds_bytes(ARRAY_CELL, &library)?, array::array_lef(&layout)?));

    // rx_i around the paths, the bank, the bias cell and the array, where the sizing plans a channel
    let mut notes = None;
    if sizing.cells.contains_key(rx::PATH_CELL) {
        let placed = |cell: &str| wirings.get(cell).ok_or(format!("tile {RX_CELL}: the sizing has no cell {cell}"));
        let parts = rx::RxCells { path: placed(rx::PATH_CELL)?, bank: placed(rx::BANK_CELL)?, bias: placed(BIAS_CELL)?, array: &layout };
        let drawn = rx::draw(&parts)?;
        let library = rx::rx_library(&drawn, &parts, &cells, &leaves)?;
        views.push((RX_CELL.to_string(), gds_bytes(RX_CELL, &library)?, rx::rx_lef(&drawn)?));
        notes = Some(rx::wiring_csv(&drawn));
    }

    let mut made = Vec::new();
    for (cell, gds_bytes, lef_text) in views {
        files::write(&out.join("gds").join(format!("{cell}.gds")), &gds_bytes)?;
        files::write(&out.join("lef").join(format!("{cell}.lef")), lef_text.as_bytes())?;
        made.push(cell);
    }
    if let Some(text) = notes {
        files::write(&out.join("gds").join(format!("{RX_CELL}_wiring.csv")), text.as_bytes())?;
    }
    Ok(made)
}

fn gds_bytes(cell: &str, library: &gds21::GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|_| format!("tile {cell}: the GDS writer refused the cell"))?;
    Ok(bytes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{self, Layer};
    use crate::sizer::plan::{CellPlan, Placement};
    use crate::tiler::wiring::{LeafPort, LeafPorts, Rect};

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
