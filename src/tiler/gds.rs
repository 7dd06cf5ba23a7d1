//! GDS of a tiled cell, through gds21. Leaf structures come in by reference, renamed with their leaf's name
//! (KLayout names PCell variants after the PCell, so two leaves can each hold an "nmos" of another size).

use std::collections::{BTreeMap, BTreeSet};

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use super::{Leaf, Rect, Wiring};
use crate::kit::{self, Layer};

/// KLayout's PCell bookkeeping structure: metadata, no geometry.
const CONTEXT_INFO: &str = "$$$CONTEXT_INFO$$$";

/// A fixed date, so that the same inputs give the same bytes.
fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

fn clean(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

/// The structures of one leaf, renamed: the leaf's top keeps the leaf's name, every other structure
/// becomes LEAF__NAME. References inside follow the renaming.
pub fn import_leaf(leaf_name: &str, lib: &GdsLibrary) -> Result<Vec<GdsStruct>, String> {
    let dbu_m = kit::DBU_UM * 1e-6;
    if (lib.units.db_unit() / dbu_m - 1.0).abs() > 1e-9 {
        return Err(format!("leaf {leaf_name}: database unit {:e} m is not {dbu_m:e} m", lib.units.db_unit()));
    }
    let names: BTreeSet<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
    if !names.contains(leaf_name) {
        return Err(format!("leaf {leaf_name}: its GDS has no top structure named {leaf_name}"));
    }
    let rename = |n: &str| -> String {
        if n == leaf_name {
            n.to_string()
        } else {
            format!("{leaf_name}__{}", clean(n))
        }
    };
    let mut out = Vec::new();
    for s in &lib.structs {
        if s.name == CONTEXT_INFO {
            continue;
        }
        let mut t = s.clone();
        t.name = rename(&s.name);
        for e in t.elems.iter_mut() {
            match e {
                GdsElement::GdsStructRef(r) => {
                    if !names.contains(r.name.as_str()) {
                        return Err(format!("leaf {leaf_name}: {} refers to missing structure {}", s.name, r.name));
                    }
                    r.name = rename(&r.name);
                }
                GdsElement::GdsArrayRef(r) => {
                    if !names.contains(r.name.as_str()) {
                        return Err(format!("leaf {leaf_name}: {} refers to missing structure {}", s.name, r.name));
                    }
                    r.name = rename(&r.name);
                }
                _ => {}
            }
        }
        out.push(t);
    }
    Ok(out)
}

/// Joins imported structures into one library; a name that two leaves would both bring is an error.
pub fn merge(into: &mut GdsLibrary, structs: Vec<GdsStruct>) -> Result<(), String> {
    let have: BTreeSet<String> = into.structs.iter().map(|s| s.name.clone()).collect();
    let mut seen = BTreeSet::new();
    for s in &structs {
        if have.contains(&s.name) || !seen.insert(s.name.clone()) {
            return Err(format!("duplicate structure name {} in the tiled GDS", s.name));
        }
    }
    into.structs.extend(structs);
    Ok(())
}

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
        ..Default::default()
    }
    .into()
}

pub fn new_library(name: &str) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(kit::DBU_UM, kit::DBU_UM * 1e-6);
    lib
}

pub fn cell_library(cell: &str, w: &Wiring, leaves: &BTreeMap<String, Leaf>) -> Result<GdsLibrary, String> {
    let mut lib = new_library(cell);
    let used: BTreeSet<&str> = w.refs.iter().map(|(l, _)| l.as_str()).collect();
    for name in &used {
        let leaf = &leaves[*name];
        merge(&mut lib, import_leaf(name, &leaf.gds)?)?;
    }
    let mut top = GdsStruct::new(cell);
    for (leaf, y) in &w.refs {
        top.elems.push(
            GdsStructRef { name: leaf.clone(), xy: GdsPoint::new(0, *y), strans: None::<GdsStrans>, ..Default::default() }.into(),
        );
    }
    for straps in w.straps.values() {
        for s in straps {
            top.elems.push(boundary(kit::METAL3, s));
        }
    }
    for v in &w.vias {
        top.elems.push(boundary(kit::VIA2, v));
    }
    for (net, strap) in &w.pins {
        top.elems.push(boundary(kit::METAL3_PIN, strap));
        top.elems.push(
            GdsTextElem {
                string: net.clone(),
                layer: kit::METAL3_TEXT.layer,
                texttype: kit::METAL3_TEXT.datatype,
                xy: GdsPoint::new((strap.x0 + strap.x1) / 2, (strap.y0 + strap.y1) / 2),
                ..Default::default()
            }
            .into(),
        );
    }
    merge(&mut lib, vec![top])?;
    lib.set_all_dates(fixed_date());
    Ok(lib)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A leaf library holding a top structure and one PCell variant called "nmos", as KLayout writes it.
    fn leaf_lib(leaf: &str, width: i32) -> GdsLibrary {
        let mut lib = new_library(leaf);
        let mut dev = GdsStruct::new("nmos");
        dev.elems.push(boundary(kit::METAL1, &Rect { x0: 0, y0: 0, x1: width, y1: 160 }));
        let mut top = GdsStruct::new(leaf);
        top.elems.push(GdsStructRef { name: "nmos".into(), xy: GdsPoint::new(0, 0), ..Default::default() }.into());
        lib.structs.push(dev);
        lib.structs.push(top);
        lib.structs.push(GdsStruct::new(CONTEXT_INFO));
        lib
    }

    #[test]
    fn two_leaves_that_each_hold_nmos_keep_both() {
        // Finding R5: each leaf's "nmos" is another device; both must survive, under distinct names.
        let mut lib = new_library("t");
        merge(&mut lib, import_leaf("sw_n", &leaf_lib("sw_n", 4000)).unwrap()).unwrap();
        merge(&mut lib, import_leaf("gm_in", &leaf_lib("gm_in", 2000)).unwrap()).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["sw_n__nmos", "sw_n", "gm_in__nmos", "gm_in"]);
        let refs: Vec<String> = lib
            .structs
            .iter()
            .flat_map(|s| s.elems.iter())
            .filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r.name.clone()) } else { None })
            .collect();
        assert_eq!(refs, ["sw_n__nmos", "gm_in__nmos"]);
    }

    #[test]
    fn a_duplicate_structure_name_fails() {
        let mut lib = new_library("t");
        merge(&mut lib, import_leaf("sw_n", &leaf_lib("sw_n", 4000)).unwrap()).unwrap();
        let e = merge(&mut lib, import_leaf("sw_n", &leaf_lib("sw_n", 2000)).unwrap()).unwrap_err();
        assert!(e.contains("duplicate structure name sw_n"), "{e}");
    }

    #[test]
    fn a_leaf_without_its_top_or_with_a_dangling_reference_fails() {
        assert!(import_leaf("gm_tail", &leaf_lib("sw_n", 4000)).is_err());
        let mut lib = leaf_lib("sw_n", 4000);
        lib.structs.retain(|s| s.name != "nmos");
        assert!(import_leaf("sw_n", &lib).unwrap_err().contains("missing structure nmos"));
    }
}
