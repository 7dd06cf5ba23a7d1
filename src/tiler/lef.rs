// ==================================================================================================
// lef.rs
// LEF 5.8 abstract of a tiled cell through lef21
// ==================================================================================================

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::kit;
use crate::sizer::plan::CellPlan;
use crate::tiler::wiring::{Rect, Wiring};

fn dec(dbu: i32) -> LefDecimal {
    LefDecimal::new(dbu as i64, 3).normalize()
}

fn rect(corners: &Rect) -> LefGeometry {
    let Rect { x0, y0, x1, y1 } = *corners;
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(x0), dec(y0)), LefPoint::new(dec(x1), dec(y1))))
}

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.into(),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn pin_use(net: &str) -> Option<LefPinUse> {
    match net {
        "vdd" => Some(LefPinUse::Power),
        "vss" => Some(LefPinUse::Ground),
        _ => Some(LefPinUse::Signal),
    }
}

/// Pins on the Metal3 straps of the ports, OBS over the outline on Metal1, Metal2 and the leaves' upper
/// metals, and on inner straps.
pub fn cell_lef(cell: &str, plan: &CellPlan, wiring: &Wiring) -> Result<String, String> {
    let outline = Rect { x0: 0, y0: 0, x1: wiring.size.0, y1: wiring.size.1 };
    let mut pins = Vec::new();
    for port in &plan.ports {
        let straps = wiring.straps.get(port).ok_or(format!("lef {cell}: port {port} has no strap"))?;
        pins.push((port.clone(), kit::METAL3.name, straps.clone()));
    }
    let mut obs = vec![(kit::METAL1.name, vec![outline]), (kit::METAL2.name, vec![outline])];
    let inner: Vec<Rect> = wiring
        .straps
        .iter()
        .filter(|(net, _)| !plan.ports.contains(net))
        .flat_map(|(_, s)| s.iter().copied())
        .collect();
    if !inner.is_empty() {
        obs.push((kit::METAL3.name, inner));
    }
    obs.extend(wiring.upper_metals.iter().map(|metal| (metal.name, vec![outline])));
    block_lef(cell, wiring.size, &pins, &obs)
}

/// A block macro: each pin's rectangles on its layer, then the OBS layers
pub fn block_lef(cell: &str, size: (i32, i32), pins: &[(String, &str, Vec<Rect>)], obs: &[(&str, Vec<Rect>)]) -> Result<String, String> {
    let mut m = LefMacro::new(cell);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.foreign = Some(LefForeign { cell_name: cell.into(), pt: Some(LefPoint::new(dec(0), dec(0))), orient: None });
    m.origin = Some(LefPoint::new(dec(0), dec(0)));
    m.size = Some((dec(size.0), dec(size.1)));
    for (port, metal, rects) in pins {
        let pin = LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers: vec![layer(metal, rects)] }],
            direction: Some(LefPinDirection::Inout),
            use_: pin_use(port),
            shape: None,
            antenna_model: None,
            antenna_attrs: vec![],
            taper_rule: None,
            net_expr: None,
            supply_sensitivity: None,
            ground_sensitivity: None,
            must_join: None,
            properties: None,
        };
        m.pins.push(pin);
    }
    m.obs = obs.iter().map(|(metal, rects)| layer(metal, rects)).collect();
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.units = Some(lef21::LefUnits {
        database_microns: Some(lef21::LefDbuPerMicron(1000)),
        ..Default::default()
    });
    lib.macros.push(m);
    lib.to_string().map_err(|_| format!("lef {cell}: the LEF writer refused the macro"))
}
