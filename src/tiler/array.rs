// ==================================================================================================
// array.rs
// GDS and LEF of the gm array from its site map
// ==================================================================================================

use std::collections::BTreeMap;

use gds21::{GdsLibrary, GdsPoint, GdsStruct, GdsStructRef};

use crate::kit::{self, dbu};
use crate::sitemap::{Role, SiteMap, ARRAY_CELL, ARRAY_PORTS, DUMMY_CELL, UNIT_CELL, UNIT_PORTS};
use crate::tiler::gds::{boundary, fixed_date, import_leaves, merge, new_library, pin, top_struct};
use crate::tiler::lef::block_lef;
use crate::tiler::wiring::{Leaf, Rect, Wiring};

// --------------------------------------------------------------------------------------------------
// Grid and buses
// --------------------------------------------------------------------------------------------------

// Rows stand apart so that the sites' full-height Metal3 straps never touch and their wells keep
// NW.b (0.62 um).
pub const ROW_GAP_UM:     f64 = 0.83;

// Metal4 buses across each row, bottom to top from the row's foot
pub const BUS_FIRST_UM:   f64 = 3.0;
pub const BUS_PITCH_UM:   f64 = 3.2;
pub const BUS_W_UM:       f64 = 1.0;
pub const BUS_NETS:       [&str; 10] = ["vdd", "vb", "bb0", "bb4", "bb1", "bb5", "bb7", "bb3", "outp", "outn"];

// Metal5 spines over the edge columns, left to right from the column's left side
pub const SPINE_FIRST_UM: f64 = 0.35;
pub const SPINE_PITCH_UM: f64 = 1.4;
pub const SPINE_W_UM:     f64 = 0.7;
pub const LEFT_SPINES:    [&str; 6] = ["bb0", "bb1", "bb3", "bb4", "bb5", "bb7"];
pub const RIGHT_SPINES:   [&str; 4] = ["outp", "outn", "vb", "vdd"];

/// Sites, buses, spines and vias of the array, in dbu
#[derive(Debug, Clone, Default)]
pub struct ArrayLayout {
    pub size: (i32, i32),
    /// Cell and origin of each site
    pub sites: Vec<(&'static str, i32, i32)>,
    /// Metal4 buses of each net, row by row
    pub buses: BTreeMap<String, Vec<Rect>>,
    /// Metal5 spine of each port, which holds its pin
    pub spines: Vec<(String, Rect)>,
    pub via3: Vec<Rect>,
    pub via4: Vec<Rect>,
}

fn square(cx: i32, cy: i32, side_um: f64) -> Rect {
    let half = dbu(side_um) / 2;
    Rect { x0: cx - half, y0: cy - half, x1: cx + half, y1: cy + half }
}

fn centre(rect: &Rect) -> (i32, i32) {
    ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
}

/// The array drawn from a checked map around the tiled gm_unit and gm_dummy
pub fn draw(map: &SiteMap, unit: &Wiring, dummy: &Wiring) -> Result<ArrayLayout, String> {
    let fail = |what: String| Err(format!("tile {ARRAY_CELL}: {what}"));
    if unit.size != dummy.size {
        return fail(format!("{UNIT_CELL} is {:?} nm and {DUMMY_CELL} {:?} nm", unit.size, dummy.size));
    }
    if !unit.upper_metals.is_empty() || !dummy.upper_metals.is_empty() {
        return fail("a site draws Metal4 or above, where the buses run".into());
    }
    let (width, height) = unit.size;
    let pitch = height + dbu(ROW_GAP_UM);
    let columns = i64::from(map.columns);
    let rows = i64::from(map.rows);
    let total = (columns * i64::from(width), (rows - 1) * i64::from(pitch) + i64::from(height));
    if total.0 > i64::from(i32::MAX) || total.1 > i64::from(i32::MAX) {
        return fail(format!("{} x {} sites pass the GDS coordinate range", map.columns, map.rows));
    }
    let size = (total.0 as i32, total.1 as i32);

    // Buses and spines within a site
    let slot = |net: &str| BUS_NETS.iter().position(|name| *name == net);
    let bus_top = dbu(BUS_FIRST_UM + (BUS_NETS.len() - 1) as f64 * BUS_PITCH_UM + BUS_W_UM);
    if bus_top > height {
        return fail(format!("{} buses need {bus_top} nm where a site is {height} nm tall", BUS_NETS.len()));
    }
    let spine_right = dbu(SPINE_FIRST_UM + (LEFT_SPINES.len().max(RIGHT_SPINES.len()) - 1) as f64 * SPINE_PITCH_UM + SPINE_W_UM);
    if spine_right > width {
        return fail(format!("the spines need {spine_right} nm where a site is {width} nm wide"));
    }
    let bus = |row: u32, index: usize| {
        let y0 = row as i32 * pitch + dbu(BUS_FIRST_UM + index as f64 * BUS_PITCH_UM);
        Rect { x0: 0, y0, x1: size.0, y1: y0 + dbu(BUS_W_UM) }
    };

    // Sites and their Via3
    let mut layout = ArrayLayout { size, ..Default::default() };
    let mut row_nets: BTreeMap<(u32, usize), &str> = BTreeMap::new();
    for site in &map.sites {
        let (x, y) = (site.column as i32 * width, site.row as i32 * pitch);
        let (cell, joins): (&'static str, Vec<(Rect, &str)>) = match site.role {
            Role::Unit => {
                let mut joins = Vec::new();
                for (port, net) in UNIT_PORTS.iter().zip(site.ties.nets()) {
                    let strap = unit.straps.get(*port).and_then(|straps| straps.first());
                    let strap = strap.ok_or(format!("tile {ARRAY_CELL}: {UNIT_CELL} has no strap on {port}"))?;
                    joins.push((*strap, net));
                }
                (UNIT_CELL, joins)
            }
            Role::InnerDummy | Role::EdgeDummy => {
                let straps = dummy.straps.get("vdd").ok_or(format!("tile {ARRAY_CELL}: {DUMMY_CELL} has no vdd strap"))?;
                (DUMMY_CELL, straps.iter().map(|strap| (*strap, site.ties.vdd.as_str())).collect())
            }
        };
        for (strap, net) in joins {
            let index = slot(net).ok_or(format!("tile {ARRAY_CELL}: site ({}, {}) needs net {net}, which has no bus", site.column, site.row))?;
            let (cx, _) = centre(&strap);
            let (_, cy) = centre(&bus(site.row, index));
            layout.via3.push(square(x + cx, cy, kit::VIA3_UM));
            row_nets.insert((site.row, index), BUS_NETS[index]);
        }
        layout.sites.push((cell, x, y));
    }

    // Buses of the nets each row joins
    for (&(row, index), net) in &row_nets {
        layout.buses.entry(net.to_string()).or_default().push(bus(row, index));
    }

    // Spines, each joined to every bus of its net
    let edges = [(0, &LEFT_SPINES[..]), ((map.columns as i32 - 1) * width, &RIGHT_SPINES[..])];
    for (column_x, nets) in edges {
        for (k, net) in nets.iter().enumerate() {
            let x0 = column_x + dbu(SPINE_FIRST_UM + k as f64 * SPINE_PITCH_UM);
            let spine = Rect { x0, y0: 0, x1: x0 + dbu(SPINE_W_UM), y1: size.1 };
            let buses = layout.buses.get(*net).ok_or(format!("tile {ARRAY_CELL}: port {net} joins no site"))?;
            for bus in buses {
                layout.via4.push(square(centre(&spine).0, centre(bus).1, kit::VIA4_UM));
            }
            layout.spines.push((net.to_string(), spine));
        }
    }
    layout.spines.sort_by_key(|(net, _)| ARRAY_PORTS.iter().position(|port| port == net));
    Ok(layout)
}

// --------------------------------------------------------------------------------------------------
// Views
// --------------------------------------------------------------------------------------------------

/// gm_unit, gm_dummy and their leaves, then the array's top
pub fn array_library(layout: &ArrayLayout, unit: &Wiring, dummy: &Wiring, leaves: &BTreeMap<String, Leaf>) -> Result<GdsLibrary, String> {
    let mut library = new_library(ARRAY_CELL);
    import_leaves(&mut library, [unit, dummy], leaves)?;
    merge(&mut library, vec![top_struct(UNIT_CELL, unit), top_struct(DUMMY_CELL, dummy)])?;

    let mut top = GdsStruct::new(ARRAY_CELL);
    for (cell, x, y) in &layout.sites {
        top.elems.push(GdsStructRef { name: cell.to_string(), xy: GdsPoint::new(*x, *y), ..Default::default() }.into());
    }
    for bus in layout.buses.values().flatten() {
        top.elems.push(boundary(kit::METAL4, bus));
    }
    for via in &layout.via3 {
        top.elems.push(boundary(kit::VIA3, via));
    }
    for (_, spine) in &layout.spines {
        top.elems.push(boundary(kit::METAL5, spine));
    }
    for via in &layout.via4 {
        top.elems.push(boundary(kit::VIA4, via));
    }
    for (net, spine) in &layout.spines {
        top.elems.extend(pin(kit::METAL5_PIN, kit::METAL5_TEXT, net, spine));
    }
    merge(&mut library, vec![top])?;
    library.set_all_dates(fixed_date());
    Ok(library)
}

/// Pins on the Metal5 spines, OBS over the outline on Metal1 to Metal4
pub fn array_lef(layout: &ArrayLayout) -> Result<String, String> {
    let outline = Rect { x0: 0, y0: 0, x1: layout.size.0, y1: layout.size.1 };
    let pins: Vec<(String, &str, Vec<Rect>)> = layout.spines.iter().map(|(net, spine)| (net.clone(), kit::METAL5.name, vec![*spine])).collect();
    let obs: Vec<(&str, Vec<Rect>)> = [kit::METAL1, kit::METAL2, kit::METAL3, kit::METAL4].iter().map(|metal| (metal.name, vec![outline])).collect();
    block_lef(ARRAY_CELL, layout.size, &pins, &obs)
}

/// References to gm_unit and gm_dummy in the array's top, an array reference counted per site
#[cfg(test)]
pub fn site_references(library: &GdsLibrary) -> Result<usize, String> {
    let top = library
        .structs
        .iter()
        .find(|structure| structure.name == ARRAY_CELL)
        .ok_or(format!("GDS library {} has no structure {ARRAY_CELL}", library.name))?;
    use gds21::GdsElement;

    let site = |name: &str| name == UNIT_CELL || name == DUMMY_CELL;
    let count = top
        .elems
        .iter()
        .map(|element| match element {
            GdsElement::GdsStructRef(reference) if site(&reference.name) => 1,
            GdsElement::GdsArrayRef(reference) if site(&reference.name) => {
                usize::try_from(reference.cols).unwrap_or(0) * usize::try_from(reference.rows).unwrap_or(0)
            }
            _ => 0,
        })
        .sum();
    Ok(count)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sitemap::array_subckt;
    use gds21::{GdsArrayRef, GdsElement};

    const WIDTH:  i32 = 8400;
    const HEIGHT: i32 = 37570;
    const PITCH:  i32 = HEIGHT + 830;

    fn small() -> SiteMap {
        SiteMap::plan(2, 3).unwrap()
    }

    fn strap(track: i32, height: i32) -> Rect {
        Rect { x0: 300 + 600 * track, y0: 0, x1: 600 + 600 * track, y1: height }
    }

    /// Tiled sites as the leaves draw them: the unit's ports on tracks 0, 1 and 4 to 7, the dummy's vdd on all eight
    fn sites(width: i32, height: i32) -> (Wiring, Wiring) {
        let mut unit = Wiring { size: (width, height), ..Default::default() };
        for (port, track) in [("vdd", 0), ("vb", 1), ("inp", 4), ("outn", 5), ("inn", 6), ("outp", 7)] {
            unit.straps.insert(port.into(), vec![strap(track, height)]);
        }
        let mut dummy = Wiring { size: (width, height), ..Default::default() };
        dummy.straps.insert("vdd".into(), (0..8).map(|track| strap(track, height)).collect());
        (unit, dummy)
    }

    fn drawn(map: &SiteMap) -> ArrayLayout {
        let (unit, dummy) = sites(WIDTH, HEIGHT);
        draw(map, &unit, &dummy).unwrap()
    }

    fn library(map: &SiteMap) -> GdsLibrary {
        let (unit, dummy) = sites(WIDTH, HEIGHT);
        array_library(&draw(map, &unit, &dummy).unwrap(), &unit, &dummy, &BTreeMap::new()).unwrap()
    }

    fn bus_of<'a>(layout: &'a ArrayLayout, point: &Rect) -> Vec<&'a str> {
        let buses = layout.buses.iter().flat_map(|(net, rects)| rects.iter().map(move |rect| (net.as_str(), rect)));
        buses.filter(|(_, rect)| rect.contains(point)).map(|(net, _)| net).collect()
    }

    // Grid

    #[test]
    fn sites_sit_on_the_site_pitch_in_their_cells() {
        let layout = drawn(&small());
        assert_eq!(layout.size, (5 * WIDTH, 4 * PITCH + HEIGHT));
        assert_eq!(layout.sites.len(), 25);
        assert_eq!(layout.sites[24], (DUMMY_CELL, 4 * WIDTH, 4 * PITCH));
        assert_eq!(layout.sites[12], (UNIT_CELL, 2 * WIDTH, 2 * PITCH));
    }

    #[test]
    fn every_unit_port_lands_on_the_bus_of_its_net_and_dummies_on_vdd() {
        let map = small();
        let layout = drawn(&map);
        assert_eq!(layout.via3.len(), 7 * 6 + 18 * 8);

        // Centre unit, group B: inp on track 4 reaches bb0 and inn on track 6 reaches bb4
        let inp = layout.via3.iter().find(|via| via.x0 == 2 * WIDTH + 2755 && via.y0 >= 2 * PITCH && via.y1 <= 3 * PITCH).unwrap();
        assert_eq!(bus_of(&layout, inp), ["bb0"]);
        let inn = layout.via3.iter().find(|via| via.x0 == 2 * WIDTH + 3955 && via.y0 >= 2 * PITCH && via.y1 <= 3 * PITCH).unwrap();
        assert_eq!(bus_of(&layout, inn), ["bb4"]);

        // Every via on one bus, and inside a strap of its site
        for via in &layout.via3 {
            assert_eq!(bus_of(&layout, via).len(), 1, "{via:?}");
            let column = via.x0 / WIDTH;
            let row = via.y0 / PITCH;
            let local = via.shift(-column * WIDTH, -row * PITCH);
            assert!((0..8).any(|track| strap(track, HEIGHT).contains(&local.grow(55, 0))), "{via:?}");
        }
    }

    #[test]
    fn edge_rows_hold_only_the_vdd_bus() {
        let layout = drawn(&small());
        for (net, buses) in &layout.buses {
            for bus in buses {
                let row = bus.y0 / PITCH;
                assert!(net == "vdd" || (row != 0 && row != 4), "{net} in row {row}");
            }
        }
        assert_eq!(layout.buses["vdd"].len(), 5);
        assert_eq!(layout.buses["outp"].len(), 3);
    }

    #[test]
    fn each_spine_joins_every_bus_of_its_net() {
        let layout = drawn(&small());
        let names: Vec<&str> = layout.spines.iter().map(|(net, _)| net.as_str()).collect();
        assert_eq!(names, ARRAY_PORTS);
        let buses: usize = layout.buses.values().map(Vec::len).sum();
        assert_eq!(layout.via4.len(), buses);
        for (net, spine) in &layout.spines {
            for via in layout.via4.iter().filter(|via| spine.contains(via)) {
                assert_eq!(bus_of(&layout, via), [net.as_str()]);
            }
        }
        let (_, left) = &layout.spines[0];
        let (_, right) = &layout.spines[9];
        assert_eq!((left.x0, left.x1), (350, 1050));
        assert_eq!((right.x0, right.y1), (4 * WIDTH + 350 + 3 * 1400, layout.size.1));
    }

    // Limits

    #[test]
    fn unequal_sites_or_a_site_with_metal4_fail() {
        let (unit, _) = sites(WIDTH, HEIGHT);
        let (_, taller) = sites(WIDTH, HEIGHT + 10);
        assert!(draw(&small(), &unit, &taller).unwrap_err().contains("gm_unit is (8400, 37570) nm and gm_dummy (8400, 37580) nm"));
        assert!(draw(&small(), &taller, &unit.clone()).unwrap_err().contains("gm_unit is (8400, 37580) nm"));
        let mut upper = unit.clone();
        upper.upper_metals = vec![kit::METAL4];
        assert!(draw(&small(), &upper, &sites(WIDTH, HEIGHT).1).unwrap_err().contains("draws Metal4 or above"));
    }

    #[test]
    fn the_buses_and_spines_just_fit_and_one_step_less_fails() {
        // Ten buses end at 3.0 + 9 x 3.2 + 1.0 = 32.8 um, six spines at 0.35 + 5 x 1.4 + 0.7 = 8.05 um
        for (width, height) in [(8050, 32800), (WIDTH, HEIGHT)] {
            let (unit, dummy) = sites(width, height);
            assert!(draw(&small(), &unit, &dummy).is_ok(), "{width} x {height}");
        }
        let (unit, dummy) = sites(WIDTH, 32795);
        assert!(draw(&small(), &unit, &dummy).unwrap_err().contains("10 buses need 32800 nm where a site is 32795 nm tall"));
        let (unit, dummy) = sites(8045, HEIGHT);
        assert!(draw(&small(), &unit, &dummy).unwrap_err().contains("the spines need 8050 nm where a site is 8045 nm wide"));
    }

    #[test]
    fn a_net_without_a_bus_or_a_unit_without_its_strap_fails() {
        let mut map = small();
        map.sites[12].ties.inp = "bb2".into();
        let (unit, dummy) = sites(WIDTH, HEIGHT);
        assert!(draw(&map, &unit, &dummy).unwrap_err().contains("site (2, 2) needs net bb2, which has no bus"));
        let mut strapless = unit.clone();
        strapless.straps.remove("vb");
        assert!(draw(&small(), &strapless, &dummy).unwrap_err().contains("gm_unit has no strap on vb"));
    }

    #[test]
    fn a_grid_past_the_coordinate_range_fails() {
        let (unit, dummy) = sites(WIDTH, 1 << 29);
        assert!(draw(&small(), &unit, &dummy).unwrap_err().contains("5 x 5 sites pass the GDS coordinate range"));
    }

    // Views

    #[test]
    fn the_library_holds_unit_dummy_and_array_and_pins_on_metal5() {
        let library = library(&small());
        let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
        assert_eq!(names, [UNIT_CELL, DUMMY_CELL, ARRAY_CELL]);
        let labels: Vec<(String, i16)> = library.structs[2]
            .elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsTextElem(text) => Some((text.string.clone(), text.layer)),
                _ => None,
            })
            .collect();
        assert_eq!(labels.len(), 10);
        assert!(labels.iter().all(|(_, layer)| *layer == kit::METAL5_TEXT.layer));
    }

    #[test]
    fn the_lef_puts_every_pin_on_its_spine() {
        let text = array_lef(&drawn(&small())).unwrap();
        assert_eq!(text.matches("LAYER Metal5 ;").count(), 10);
        let obs = &text[text.find("OBS").unwrap()..];
        for metal in ["Metal1", "Metal2", "Metal3", "Metal4"] {
            assert!(obs.contains(&format!("LAYER {metal} ;")), "{text}");
        }
        assert!(!obs.contains("Metal5"));
        assert!(text.contains("SIZE 42 BY 191.17 ;"), "{text}");
    }

    #[test]
    fn the_count_survives_a_write_and_read() {
        let mut bytes = Vec::new();
        library(&small()).write(&mut bytes).unwrap();
        assert_eq!(site_references(&GdsLibrary::from_bytes(&bytes).unwrap()), Ok(25));
    }

    #[test]
    fn the_count_sees_a_missing_reference_and_an_array_reference() {
        let mut library = library(&small());
        library.structs[2].elems.remove(0);
        assert_eq!(site_references(&library), Ok(24));
        let origin = || GdsPoint::new(0, 0);
        let block = GdsArrayRef { name: UNIT_CELL.into(), xy: [origin(), origin(), origin()], cols: 2, rows: 3, ..Default::default() };
        library.structs[2].elems.push(block.into());
        assert_eq!(site_references(&library), Ok(30));
    }

    #[test]
    fn a_library_without_the_array_top_fails() {
        let error = site_references(&new_library("other")).unwrap_err();
        assert_eq!(error, "GDS library other has no structure hr_gm_array");
    }

    #[test]
    fn netlist_instances_gds_references_and_sites_agree() {
        for map in [small(), SiteMap::plan(12, 17).unwrap()] {
            let instances = array_subckt(&map).lines().filter(|line| line.starts_with("XSITE_")).count();
            let references = site_references(&library(&map)).unwrap();
            assert_eq!((instances, references), (map.sites.len(), map.sites.len()));
        }
    }

    #[test]
    fn the_counts_differ_when_one_reference_is_lost() {
        let mut library = library(&SiteMap::plan(12, 17).unwrap());
        library.structs[2].elems.remove(40);
        assert_eq!(site_references(&library), Ok(76));
    }
}
