// ==================================================================================================
// gds.rs
// GDS of a tiled cell through gds21
// ==================================================================================================

use std::collections::{BTreeMap, BTreeSet};

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::kit::{self, Layer};
use crate::tiler::wiring::{Leaf, Rect, Wiring};

/// KLayout's PCell bookkeeping, no geometry
const CONTEXT_INFO: &str = "$$$CONTEXT_INFO$$$";

/// A fixed date keeps the output the same byte for byte for the same inputs.
pub fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

fn clean(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

/// Structures of one leaf, all but its top renamed LEAF__NAME
// KLayout names every PCell variant after its PCell, so two leaves can each hold an "nmos" of another size.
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
    for source in &lib.structs {
        if source.name == CONTEXT_INFO {
            continue;
        }
        let mut renamed = source.clone();
        renamed.name = rename(&source.name);
        for element in renamed.elems.iter_mut() {
            let target = match element {
                GdsElement::GdsStructRef(reference) => &mut reference.name,
                GdsElement::GdsArrayRef(reference) => &mut reference.name,
                _ => continue,
            };
            if !names.contains(target.as_str()) {
                return Err(format!("leaf {leaf_name}: {} refers to missing structure {target}", source.name));
            }
            *target = rename(target);
        }
        out.push(renamed);
    }
    Ok(out)
}

/// Imported structures joined, a name brought twice refused
pub fn merge(into: &mut GdsLibrary, structs: Vec<GdsStruct>) -> Result<(), String> {
    let have: BTreeSet<String> = into.structs.iter().map(|existing| existing.name.clone()).collect();
    let mut seen = BTreeSet::new();
    for incoming in &structs {
        if have.contains(&incoming.name) || !seen.insert(incoming.name.clone()) {
            return Err(format!("duplicate structure name {} in the tiled GDS", incoming.name));
        }
    }
    into.structs.extend(structs);
    Ok(())
}

pub fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let Rect { x0, y0, x1, y1 } = *rect;
    GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }
    .into()
}

pub fn new_library(name: &str) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(kit::DBU_UM, kit::DBU_UM * 1e-6);
    lib
}

pub fn cell_library(cell: &str, wiring: &Wiring, leaves: &BTreeMap<String, Leaf>) -> Result<GdsLibrary, String> {
    let mut lib = new_library(cell);
    import_leaves(&mut lib, [wiring], leaves)?;
    merge(&mut lib, vec![top_struct(cell, wiring)])?;
    lib.set_all_dates(fixed_date());
    Ok(lib)
}

/// Every leaf that the wirings place, each imported once
pub fn import_leaves<'a>(
    lib: &mut GdsLibrary,
    wirings: impl IntoIterator<Item = &'a Wiring>,
    leaves: &BTreeMap<String, Leaf>,
) -> Result<(), String> {
    let used: BTreeSet<&str> = wirings.into_iter().flat_map(|wiring| wiring.refs.iter().map(|(leaf, _)| leaf.as_str())).collect();
    for name in used {
        let leaf = leaves.get(name).ok_or(format!("tile: leaf {name} not loaded"))?;
        merge(lib, import_leaf(name, &leaf.gds)?)?;
    }
    Ok(())
}

/// Top structure of a tiled cell: leaf references, straps, vias, pins and labels
pub fn top_struct(cell: &str, wiring: &Wiring) -> GdsStruct {
    let mut top = GdsStruct::new(cell);
    for (leaf, y) in &wiring.refs {
        top.elems.push(
            GdsStructRef { name: leaf.clone(), xy: GdsPoint::new(0, *y), strans: None::<GdsStrans>, ..Default::default() }.into(),
        );
    }
    for straps in wiring.straps.values() {
        for strap in straps {
            top.elems.push(boundary(kit::METAL3, strap));
        }
    }
    for (layer, via) in &wiring.vias {
        top.elems.push(boundary(*layer, via));
    }
    for (net, strap) in &wiring.pins {
        top.elems.extend(pin(kit::METAL3_PIN, kit::METAL3_TEXT, net, strap));
    }
    top
}

/// Pin shape and its label at the shape's centre
pub fn pin(shape: Layer, text: Layer, net: &str, rect: &Rect) -> [GdsElement; 2] {
    let label = GdsTextElem {
        string: net.to_string(),
        layer: text.layer,
        texttype: text.datatype,
        xy: GdsPoint::new((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2),
        ..Default::default()
    };
    [boundary(shape, rect), label.into()]
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Leaf library with a top and one PCell variant "nmos", as KLayout writes it
    fn leaf_lib(leaf: &str, width: i32) -> GdsLibrary {
        let mut lib = new_library(leaf);
        let mut device = GdsStruct::new("nmos");
        device.elems.push(boundary(kit::METAL1, &Rect { x0: 0, y0: 0, x1: width, y1: 160 }));
        let mut top = GdsStruct::new(leaf);
        top.elems.push(GdsStructRef { name: "nmos".into(), xy: GdsPoint::new(0, 0), ..Default::default() }.into());
        lib.structs.push(device);
        lib.structs.push(top);
        lib.structs.push(GdsStruct::new(CONTEXT_INFO));
        lib
    }

    #[test]
    fn two_leaves_that_each_hold_nmos_keep_both() {
        // Each leaf's "nmos" is another device, so both must survive under their own names
        let mut lib = new_library("t");
        merge(&mut lib, import_leaf("sw_n", &leaf_lib("sw_n", 4000)).unwrap()).unwrap();
        merge(&mut lib, import_leaf("gm_in", &leaf_lib("gm_in", 2000)).unwrap()).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|structure| structure.name.as_str()).collect();
        assert_eq!(names, ["sw_n__nmos", "sw_n", "gm_in__nmos", "gm_in"]);
        let refs: Vec<String> = lib
            .structs
            .iter()
            .flat_map(|structure| structure.elems.iter())
            .filter_map(|element| match element {
                GdsElement::GdsStructRef(reference) => Some(reference.name.clone()),
                _ => None,
            })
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
        lib.structs.retain(|structure| structure.name != "nmos");
        assert!(import_leaf("sw_n", &lib).unwrap_err().contains("missing structure nmos"));
    }
}
