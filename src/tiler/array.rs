// ==================================================================================================
// array.rs
// GDS of the gm array's site grid
// ==================================================================================================

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef};

use crate::kit::{self, dbu};
use crate::sitemap::{SiteMap, ARRAY_CELL, UNIT_CELL};
use crate::tiler::gds::{fixed_date, new_library};

/// Empty gm_unit and one reference to it per site of a checked map, site (c, r) at (c width, r height)
pub fn array_library(map: &SiteMap, site_width_um: f64, site_height_um: f64) -> Result<GdsLibrary, String> {
    for (side, value, count) in [("width", site_width_um, map.columns), ("height", site_height_um, map.rows)] {
        if value.is_nan() || value <= 0.0 || !kit::on_grid(value, kit::DRAW_GRID_UM) {
            return Err(format!("tile {ARRAY_CELL}: site {side} {value} um is not a positive step of the drawing grid"));
        }
        if f64::from(count) * value / kit::DBU_UM > f64::from(i32::MAX) {
            return Err(format!("tile {ARRAY_CELL}: {count} sites of {value} um pass the GDS coordinate range"));
        }
    }
    let (width, height) = (dbu(site_width_um), dbu(site_height_um));

    let mut top = GdsStruct::new(ARRAY_CELL);
    for site in &map.sites {
        let origin = GdsPoint::new(site.column as i32 * width, site.row as i32 * height);
        top.elems.push(GdsStructRef { name: UNIT_CELL.into(), xy: origin, ..Default::default() }.into());
    }

    let mut library = new_library(ARRAY_CELL);
    library.structs.push(GdsStruct::new(UNIT_CELL));
    library.structs.push(top);
    library.set_all_dates(fixed_date());
    Ok(library)
}

/// References to gm_unit in the array's top, an array reference counted per site
pub fn site_references(library: &GdsLibrary) -> Result<usize, String> {
    let top = library
        .structs
        .iter()
        .find(|structure| structure.name == ARRAY_CELL)
        .ok_or(format!("GDS library {} has no structure {ARRAY_CELL}", library.name))?;
    let count = top
        .elems
        .iter()
        .map(|element| match element {
            GdsElement::GdsStructRef(reference) if reference.name == UNIT_CELL => 1,
            GdsElement::GdsArrayRef(reference) if reference.name == UNIT_CELL => {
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
    use gds21::GdsArrayRef;

    fn small() -> SiteMap {
        SiteMap::plan(2, 3).unwrap()
    }

    #[test]
    fn sites_sit_on_the_site_pitch() {
        let library = array_library(&small(), 7.2, 9.6).unwrap();
        let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
        assert_eq!(names, [UNIT_CELL, ARRAY_CELL]);
        let GdsElement::GdsStructRef(last) = library.structs[1].elems.last().unwrap() else { panic!("not a reference") };
        assert_eq!((last.xy.x, last.xy.y), (4 * 7200, 4 * 9600));
    }

    #[test]
    fn the_count_survives_a_write_and_read() {
        let mut bytes = Vec::new();
        array_library(&small(), 7.2, 9.6).unwrap().write(&mut bytes).unwrap();
        assert_eq!(site_references(&GdsLibrary::from_bytes(&bytes).unwrap()), Ok(25));
    }

    #[test]
    fn the_count_sees_a_missing_reference_and_an_array_reference() {
        let mut library = array_library(&small(), 7.2, 9.6).unwrap();
        library.structs[1].elems.pop();
        assert_eq!(site_references(&library), Ok(24));
        let origin = || GdsPoint::new(0, 0);
        let block = GdsArrayRef { name: UNIT_CELL.into(), xy: [origin(), origin(), origin()], cols: 2, rows: 3, ..Default::default() };
        library.structs[1].elems.push(block.into());
        assert_eq!(site_references(&library), Ok(30));
    }

    #[test]
    fn a_library_without_the_array_top_fails() {
        let error = site_references(&new_library("other")).unwrap_err();
        assert_eq!(error, "GDS library other has no structure hr_gm_array");
    }

    #[test]
    fn site_sizes_off_the_grid_or_not_positive_fail() {
        for (width, height) in [(0.0, 9.6), (7.2, -9.6), (7.202, 9.6), (7.2, f64::NAN)] {
            let error = array_library(&small(), width, height).unwrap_err();
            assert!(error.contains("is not a positive step"), "{width} {height}: {error}");
        }
    }

    #[test]
    fn the_last_site_within_the_coordinate_range_fits_and_one_step_more_does_not() {
        // Five columns of 429496.725 um end at 2147483625 nm, 22 nm short of the i32 range
        assert!(array_library(&small(), 429496.725, 9.6).is_ok());
        let error = array_library(&small(), 429496.73, 9.6).unwrap_err();
        assert!(error.contains("5 sites of 429496.73 um pass the GDS coordinate range"), "{error}");
    }

    #[test]
    fn netlist_instances_gds_references_and_sites_agree() {
        for map in [small(), SiteMap::plan(12, 17).unwrap()] {
            let text = array_subckt(&map);
            let instances = text.lines().filter(|line| line.starts_with("XSITE_")).count();
            let references = site_references(&array_library(&map, 7.2, 9.6).unwrap()).unwrap();
            assert_eq!((instances, references), (map.sites.len(), map.sites.len()));
        }
    }

    #[test]
    fn the_counts_differ_when_one_reference_is_lost() {
        let map = SiteMap::plan(12, 17).unwrap();
        let mut library = array_library(&map, 7.2, 9.6).unwrap();
        library.structs[1].elems.remove(40);
        assert_eq!(site_references(&library), Ok(76));
    }
}
