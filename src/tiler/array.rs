// ==================================================================================================
// array.rs
// GDS and LEF of the gm array from its site map
// ==================================================================================================

use std::collections::BTreeMap;

use gds21::{GdsLibrary, GdsPoint, GdsStruct, GdsStructRef};

use crate::kit::{self, dbu};
use crate::sitemap::{Role, SiteMap, ARRAY_CELL, ARRAY_PORTS, DUMMY_CELL, LOAD_CELL, LOAD_PORTS, UNIT_CELL, UNIT_PORTS};
use crate::tiler::gds::{boundary, fixed_date, import_leaves, merge, new_library, pin, top_struct};
use crate::tiler::lef::block_lef;
use crate::tiler::wiring::{Leaf, Rect, Wiring};

// --------------------------------------------------------------------------------------------------
// Grid and buses
// --------------------------------------------------------------------------------------------------

// Rows stand apart so that the sites' full-height Metal3 straps never touch and their wells keep
// NW.b (0.62 um).
pub const ROW_GAP_UM:     f64 = 0.83;

// Metal4 buses across each row, bottom to top from the row's foot. The load's nets come lowest, where a
// load cell shorter than the unit still reaches them.
pub const BUS_FIRST_UM:   f64 = 3.0;
pub const BUS_PITCH_UM:   f64 = 2.2;
pub const BUS_W_UM:       f64 = 1.0;
pub const BUS_NETS:       [&str; 15] =
    ["vdd", "bb0", "bb4", "bb1", "bb5", "bb7", "bb3", "bb2", "bb6", "vb", "tail_a", "tail_b", "tail_c", "outp", "outn"];

// Metal5 spines over the edge columns, left to right from the column's left side. The tail spines
// join each group's rows and carry no pin.
pub const SPINE_FIRST_UM: f64 = 0.35;
pub const SPINE_PITCH_UM: f64 = 1.0;
pub const SPINE_W_UM:     f64 = 0.5;
pub const LEFT_SPINES:    [&str; 8] = ["bb0", "bb1", "bb2", "bb3", "bb4", "bb5", "bb6", "bb7"];
pub const RIGHT_SPINES:   [&str; 7] = ["outp", "outn", "vb", "vdd", "tail_a", "tail_b", "tail_c"];

/// Sites, buses, spines and vias of the array, in dbu
#[derive(Debug, Clone, Default)]
pub struct ArrayLayout {
    pub size: (i32, i32),
    /// Cell and origin of each site
    pub sites: Vec<(&'static str, i32, i32)>,
    /// Metal4 buses of each net, row by row
    pub buses: BTreeMap<String, Vec<Rect>>,
    /// Metal5 spine of each port, which holds its pin, then of each tail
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

/// First strap of each port of a site's cell, with the net the site ties it to
fn first_straps<'n>(cell: &str, wiring: &Wiring, ports: &[&str], nets: &[&'n str]) -> Result<Vec<(Rect, &'n str)>, String> {
    let mut joins = Vec::new();
    for (port, net) in ports.iter().zip(nets) {
        let strap = wiring.straps.get(*port).and_then(|straps| straps.first());
        joins.push((*strap.ok_or(format!("tile {ARRAY_CELL}: {cell} has no strap on {port}"))?, *net));
    }
    Ok(joins)
}

/// The tiled cells of the array's sites
pub struct SiteCells<'a> {
    pub unit: &'a Wiring,
    pub load: &'a Wiring,
    pub dummy: &'a Wiring,
}

/// The array drawn from a checked map around the tiled gm_unit, gm_load and gm_dummy
pub fn draw(map: &SiteMap, cells: &SiteCells) -> Result<ArrayLayout, String> {
    let SiteCells { unit, load, dummy } = *cells;
    let fail = |what: String| Err(format!("tile {ARRAY_CELL}: {what}"));
    if unit.size != dummy.size {
        return fail(format!("{UNIT_CELL} is {:?} nm and {DUMMY_CELL} {:?} nm", unit.size, dummy.size));
    }
    if load.size.0 != unit.size.0 || load.size.1 > unit.size.1 {
        return fail(format!("{LOAD_CELL} is {:?} nm, where a site is {:?} nm", load.size, unit.size));
    }
    if [unit, load, dummy].iter().any(|cell| !cell.upper_metals.is_empty()) {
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
            Role::Unit => (UNIT_CELL, first_straps(UNIT_CELL, unit, &UNIT_PORTS, &site.ties.nets())?),
            Role::Load => (LOAD_CELL, first_straps(LOAD_CELL, load, &LOAD_PORTS, &site.ties.load_nets())?),
            Role::InnerDummy | Role::EdgeDummy => {
                let straps = dummy.straps.get("vdd").ok_or(format!("tile {ARRAY_CELL}: {DUMMY_CELL} has no vdd strap"))?;
                (DUMMY_CELL, straps.iter().map(|strap| (*strap, site.ties.vdd.as_str())).collect())
            }
        };
        for (strap, net) in joins {
            let index = slot(net).ok_or(format!("tile {ARRAY_CELL}: site ({}, {}) needs net {net}, which has no bus", site.column, site.row))?;
            let (cx, _) = centre(&strap);
            let (_, cy) = centre(&bus(site.row, index));
            let via = square(x + cx, cy, kit::VIA3_UM);
            if !strap.shift(x, y).contains(&via) {
                return fail(format!("the {net} bus passes above the {net} strap of {cell} at site ({}, {})", site.column, site.row));
            }
            layout.via3.push(via);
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
    layout.spines.sort_by_key(|(net, _)| ARRAY_PORTS.iter().position(|port| port == net).unwrap_or(ARRAY_PORTS.len()));
    Ok(layout)
}

// --------------------------------------------------------------------------------------------------
// Views
// --------------------------------------------------------------------------------------------------

/// gm_unit, gm_load, gm_dummy and their leaves, then the array's top
pub fn array_library(layout: &ArrayLayout, cells: &SiteCells, leaves: &BTreeMap<String, Leaf>) -> Result<GdsLibrary, String> {
    let SiteCells { unit, load, dummy } = *cells;
    let mut library = new_library(ARRAY_CELL);
    import_leaves(&mut library, [unit, load, dummy], leaves)?;
    merge(&mut library, vec![top_struct(UNIT_CELL, unit), top_struct(LOAD_CELL, load), top_struct(DUMMY_CELL, dummy)])?;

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
    for (net, spine) in port_spines(layout) {
        top.elems.extend(pin(kit::METAL5_PIN, kit::METAL5_TEXT, net, spine));
    }
    merge(&mut library, vec![top])?;
    library.set_all_dates(fixed_date());
    Ok(library)
}

/// Spines of the array's ports
fn port_spines(layout: &ArrayLayout) -> impl Iterator<Item = (&String, &Rect)> {
    layout.spines.iter().filter(|(net, _)| ARRAY_PORTS.contains(&net.as_str())).map(|(net, spine)| (net, spine))
}

/// Pins on the Metal5 spines of the ports, OBS over the outline on Metal1 to Metal4 and over the tail spines
pub fn array_lef(layout: &ArrayLayout) -> Result<String, String> {
    let outline = Rect { x0: 0, y0: 0, x1: layout.size.0, y1: layout.size.1 };
    let pins: Vec<(String, &str, Vec<Rect>)> = port_spines(layout).map(|(net, spine)| (net.clone(), kit::METAL5.name, vec![*spine])).collect();
    let mut obs: Vec<(&str, Vec<Rect>)> = [kit::METAL1, kit::METAL2, kit::METAL3, kit::METAL4].iter().map(|metal| (metal.name, vec![outline])).collect();
    let tails: Vec<Rect> = layout.spines.iter().filter(|(net, _)| !ARRAY_PORTS.contains(&net.as_str())).map(|(_, spine)| *spine).collect();
    if !tails.is_empty() {
        obs.push((kit::METAL5.name, tails));
    }
    block_lef(ARRAY_CELL, layout.size, &pins, &obs)
}

/// References to gm_unit, gm_load and gm_dummy in the array's top, an array reference counted per site
#[cfg(test)]
pub fn site_references(library: &GdsLibrary) -> Result<usize, String> {
    let top = library
        .structs
        .iter()
        .find(|structure| structure.name == ARRAY_CELL)
        .ok_or(format!("GDS library {} has no structure {ARRAY_CELL}", library.name))?;
    use gds21::GdsElement;

    let site = |name: &str| [UNIT_CELL, LOAD_CELL, DUMMY_CELL].contains(&name);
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

    /// A load 9.38 um shorter than the unit, as the leaves draw it
    const LOAD_HEIGHT: i32 = HEIGHT - 9380;

    /// Tiled sites as the leaves draw them: the unit's ports on tracks 0, 1, 2 and 4 to 7, the load's on
    /// 0, 4 and 6, the dummy's vdd on all eight
    fn sites(width: i32, height: i32, load_height: i32) -> [Wiring; 3] {
        let mut unit = Wiring { size: (width, height), ..Default::default() };
        for (port, track) in [("vdd", 0), ("vb", 1), ("tail", 2), ("inp", 4), ("outn", 5), ("inn", 6), ("outp", 7)] {
            unit.straps.insert(port.into(), vec![strap(track, height)]);
        }
        let mut load = Wiring { size: (width, load_height), ..Default::default() };
        for (port, track) in [("vdd", 0), ("inp", 4), ("inn", 6)] {
            load.straps.insert(port.into(), vec![strap(track, load_height)]);
        }
        let mut dummy = Wiring { size: (width, height), ..Default::default() };
        dummy.straps.insert("vdd".into(), (0..8).map(|track| strap(track, height)).collect());
        [unit, load, dummy]
    }

    fn drawn_with(map: &SiteMap, [unit, load, dummy]: &[Wiring; 3]) -> Result<ArrayLayout, String> {
        draw(map, &SiteCells { unit, load, dummy })
    }

    fn drawn(map: &SiteMap) -> ArrayLayout {
        drawn_with(map, &sites(WIDTH, HEIGHT, LOAD_HEIGHT)).unwrap()
    }

    fn library(map: &SiteMap) -> GdsLibrary {
        let [unit, load, dummy] = &sites(WIDTH, HEIGHT, LOAD_HEIGHT);
        let cells = SiteCells { unit, load, dummy };
        array_library(&draw(map, &cells).unwrap(), &cells, &BTreeMap::new()).unwrap()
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
    fn every_unit_and_load_port_lands_on_the_bus_of_its_net_and_dummies_on_vdd() {
        let map = small();
        let layout = drawn(&map);
        assert_eq!(layout.via3.len(), 7 * 7 + 5 * 3 + 13 * 8);

        // Centre unit, group B: inp on track 4 reaches bb0 and inn on track 6 reaches bb4
        let inp = layout.via3.iter().find(|via| via.x0 == 2 * WIDTH + 2755 && via.y0 >= 2 * PITCH && via.y1 <= 3 * PITCH).unwrap();
        assert_eq!(bus_of(&layout, inp), ["bb0"]);
        let inn = layout.via3.iter().find(|via| via.x0 == 2 * WIDTH + 3955 && via.y0 >= 2 * PITCH && via.y1 <= 3 * PITCH).unwrap();
        assert_eq!(bus_of(&layout, inn), ["bb4"]);

        // Load at (1, 0): inp on track 4 reaches bb1 and inn on track 6 reaches bb5
        let site = map.sites.iter().find(|site| (site.column, site.row) == (1, 0)).unwrap();
        assert_eq!((site.role, site.ties.load_nets()), (Role::Load, ["bb1", "bb5", "vdd"]));
        let inp = layout.via3.iter().find(|via| via.x0 == WIDTH + 2755 && via.y1 <= PITCH).unwrap();
        assert_eq!(bus_of(&layout, inp), ["bb1"]);
        let inn = layout.via3.iter().find(|via| via.x0 == WIDTH + 3955 && via.y1 <= PITCH).unwrap();
        assert_eq!(bus_of(&layout, inn), ["bb5"]);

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
    fn edge_rows_hold_only_the_vdd_and_load_buses() {
        let layout = drawn(&small());
        for (net, buses) in &layout.buses {
            for bus in buses {
                let row = bus.y0 / PITCH;
                let load_net = ["vdd", "bb1", "bb5", "bb7", "bb3", "bb2", "bb6"].contains(&net.as_str());
                assert!(load_net || (row != 0 && row != 4), "{net} in row {row}");
            }
        }
        assert_eq!(layout.buses["vdd"].len(), 5);
        assert_eq!(layout.buses["outp"].len(), 3);
        assert_eq!(layout.buses["tail_b"].len(), 3);
    }

    #[test]
    fn each_spine_joins_every_bus_of_its_net() {
        let layout = drawn(&small());
        let names: Vec<&str> = layout.spines.iter().map(|(net, _)| net.as_str()).collect();
        assert_eq!(names[..12], ARRAY_PORTS);
        assert_eq!(names[12..], ["tail_a", "tail_b", "tail_c"]);
        let buses: usize = layout.buses.values().map(Vec::len).sum();
        assert_eq!(layout.via4.len(), buses);
        for (net, spine) in &layout.spines {
            for via in layout.via4.iter().filter(|via| spine.contains(via)) {
                assert_eq!(bus_of(&layout, via), [net.as_str()]);
            }
        }
        let (_, left) = &layout.spines[0];
        let (_, right) = &layout.spines[11];
        assert_eq!((left.x0, left.x1), (350, 850));
        assert_eq!((right.x0, right.y1), (4 * WIDTH + 350 + 3 * 1000, layout.size.1));
    }

    // Limits

    #[test]
    fn unequal_sites_a_load_taller_than_a_site_or_a_site_with_metal4_fail() {
        let [unit, load, dummy] = sites(WIDTH, HEIGHT, LOAD_HEIGHT);
        let [taller, _, _] = sites(WIDTH, HEIGHT + 10, LOAD_HEIGHT);
        let error = drawn_with(&small(), &[unit.clone(), load.clone(), taller.clone()]).unwrap_err();
        assert!(error.contains("gm_unit is (8400, 37570) nm and gm_dummy (8400, 37580) nm"), "{error}");
        let error = drawn_with(&small(), &[taller, load.clone(), dummy.clone()]).unwrap_err();
        assert!(error.contains("gm_unit is (8400, 37580) nm"), "{error}");

        // A load as tall as the unit fits, one nm more does not
        let [_, level, _] = sites(WIDTH, HEIGHT, HEIGHT);
        assert!(drawn_with(&small(), &[unit.clone(), level, dummy.clone()]).is_ok());
        let [_, over, _] = sites(WIDTH, HEIGHT, HEIGHT + 1);
        let error = drawn_with(&small(), &[unit.clone(), over, dummy.clone()]).unwrap_err();
        assert!(error.contains("gm_load is (8400, 37571) nm, where a site is (8400, 37570) nm"), "{error}");

        let mut upper = load.clone();
        upper.upper_metals = vec![kit::METAL4];
        assert!(drawn_with(&small(), &[unit, upper, dummy]).unwrap_err().contains("draws Metal4 or above"));
    }

    #[test]
    fn a_load_below_its_highest_bus_fails() {
        // bb6, the load's highest bus, runs from 3.0 + 8 x 2.2 = 20.6 to 21.6 um, so its via ends at 21.195 um.
        let [unit, _, dummy] = sites(WIDTH, HEIGHT, LOAD_HEIGHT);
        let [_, low, _] = sites(WIDTH, HEIGHT, 21195);
        assert!(drawn_with(&small(), &[unit.clone(), low, dummy.clone()]).is_ok());
        let [_, lower, _] = sites(WIDTH, HEIGHT, 21190);
        let error = drawn_with(&small(), &[unit, lower, dummy]).unwrap_err();
        assert!(error.contains("the bb6 bus passes above the bb6 strap of gm_load at site"), "{error}");
    }

    #[test]
    fn the_buses_and_spines_just_fit_and_one_step_less_fails() {
        // 15 buses end at 3.0 + 14 x 2.2 + 1.0 = 34.8 um, eight spines at 0.35 + 7 x 1.0 + 0.5 = 7.85 um
        for (width, height) in [(7850, 34800), (WIDTH, HEIGHT)] {
            assert!(drawn_with(&small(), &sites(width, height, LOAD_HEIGHT)).is_ok(), "{width} x {height}");
        }
        let error = drawn_with(&small(), &sites(WIDTH, 34795, LOAD_HEIGHT)).unwrap_err();
        assert!(error.contains("15 buses need 34800 nm where a site is 34795 nm tall"), "{error}");
        let error = drawn_with(&small(), &sites(7845, HEIGHT, LOAD_HEIGHT)).unwrap_err();
        assert!(error.contains("the spines need 7850 nm where a site is 7845 nm wide"), "{error}");
    }

    #[test]
    fn a_net_without_a_bus_or_a_unit_without_its_strap_fails() {
        let mut map = small();
        map.sites[12].ties.inp = "bb9".into();
        let [unit, load, dummy] = sites(WIDTH, HEIGHT, LOAD_HEIGHT);
        assert!(drawn_with(&map, &[unit.clone(), load.clone(), dummy.clone()]).unwrap_err().contains("site (2, 2) needs net bb9, which has no bus"));
        let mut strapless = unit.clone();
        strapless.straps.remove("tail");
        assert!(drawn_with(&small(), &[strapless, load.clone(), dummy.clone()]).unwrap_err().contains("gm_unit has no strap on tail"));
        let mut strapless = load;
        strapless.straps.remove("inn");
        assert!(drawn_with(&small(), &[unit, strapless, dummy]).unwrap_err().contains("gm_load has no strap on inn"));
    }

    #[test]
    fn a_grid_past_the_coordinate_range_fails() {
        let error = drawn_with(&small(), &sites(WIDTH, 1 << 29, LOAD_HEIGHT)).unwrap_err();
        assert!(error.contains("5 x 5 sites pass the GDS coordinate range"), "{error}");
    }

    // Views

    #[test]
    fn the_library_holds_unit_load_dummy_and_array_and_pins_on_metal5() {
        let library = library(&small());
        let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
        assert_eq!(names, [UNIT_CELL, LOAD_CELL, DUMMY_CELL, ARRAY_CELL]);
        let labels: Vec<(String, i16)> = library.structs[3]
            .elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsTextElem(text) => Some((text.string.clone(), text.layer)),
                _ => None,
            })
            .collect();
        assert_eq!(labels.len(), 12);
        assert!(labels.iter().all(|(_, layer)| *layer == kit::METAL5_TEXT.layer));
    }

    #[test]
    fn the_lef_puts_every_pin_on_its_spine() {
        let text = array_lef(&drawn(&small())).unwrap();
        let obs_at = text.find("OBS").unwrap();
        assert_eq!(text[..obs_at].matches("LAYER Metal5 ;").count(), 12);
        assert!(!text[..obs_at].contains("PIN tail"));
        let obs = &text[obs_at..];
        for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"] {
            assert!(obs.contains(&format!("LAYER {metal} ;")), "{text}");
        }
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
        library.structs[3].elems.remove(0);
        assert_eq!(site_references(&library), Ok(24));
        let origin = || GdsPoint::new(0, 0);
        let block = GdsArrayRef { name: UNIT_CELL.into(), xy: [origin(), origin(), origin()], cols: 2, rows: 3, ..Default::default() };
        library.structs[3].elems.push(block.into());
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
        library.structs[3].elems.remove(40);
        assert_eq!(site_references(&library), Ok(76));
    }
}
