// ==================================================================================================
// rx.rs
// GDS and LEF of the I channel, rx_i
// ==================================================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use gds21::{GdsLibrary, GdsPoint, GdsStruct, GdsStructRef};

use crate::kit::{self, dbu, Layer};
use crate::netlist::RX_CELL;
use crate::sitemap::ARRAY_CELL;
use crate::sizer::plan::{BIAS_CELL, PATHS};
use crate::tiler::array::{self, ArrayLayout, SiteCells};
use crate::tiler::gds::{boundary, fixed_date, import_leaf, merge, pin, top_struct};
use crate::tiler::lef::block_lef;
use crate::tiler::wiring::{Leaf, Rect, Wiring};

pub const PATH_CELL: &str = "mixer_path";
pub const BANK_CELL: &str = "rp_bank";
pub const RING_CELL: &str = "guard_ring";

// --------------------------------------------------------------------------------------------------
// Floorplan values
// --------------------------------------------------------------------------------------------------

// Guard ring: a p+ tap loop around the eight paths
pub const RING_GAP_UM:        f64 = 2.0;
pub const RING_W_UM:          f64 = 1.0;
pub const RING_PSD_UM:        f64 = 0.2;
pub const RING_CONT_PITCH_UM: f64 = 0.5;

// rf and rpn run on TopMetal1 under the ring, each fed from the middle of its pads, so that the eight
// paths see nearly the same series resistance.
pub const FEED_TOP_UM:        f64 = 6.0;
pub const FEED_W_UM:          f64 = 16.0;
pub const FEED_GAP_UM:        f64 = 4.0;
pub const PAD_INSET_UM:       f64 = 4.0;
pub const PAD_OVER_UM:        f64 = 0.1;
pub const BANK_PAD_W_UM:      f64 = 4.5;

// Metal4 buses of the bottom and top channels
pub const BUS_W_UM:           f64 = 1.0;
pub const BUS_PITCH_UM:       f64 = 2.0;
pub const CHANNEL_GAP_UM:     f64 = 4.0;
pub const BANK_GAP_UM:        f64 = 5.0;
pub const BIAS_GAP_UM:        f64 = 3.0;
pub const ARRAY_GAP_UM:       f64 = 4.0;
pub const PIN_UM:             f64 = 2.0;
pub const STRAP_OVERLAP_UM:   f64 = 0.3;

// Via arrays: margin inside the lower metal and pitch
pub const VIA_MARGIN_UM:      f64 = 0.1;

/// Bottom channel, top down; lo and lob lines are drawn to one length from the pins.
fn bottom_nets() -> Vec<String> {
    let mut nets = vec!["vss".to_string(), "vdd".to_string()];
    for k in 0..PATHS {
        nets.push(format!("lo{k}"));
        nets.push(format!("lob{k}"));
    }
    nets
}

/// Top channel, bottom up
fn top_nets() -> Vec<String> {
    let mut nets = vec!["vdd".to_string(), "ibias".to_string()];
    nets.extend((0..PATHS).map(|k| format!("bb{k}")));
    nets
}

// --------------------------------------------------------------------------------------------------
// Layout
// --------------------------------------------------------------------------------------------------

/// Placed cells, the ring, the wiring and the pins of rx_i, in dbu with the origin at the lower left
#[derive(Debug, Clone, Default)]
pub struct RxLayout {
    pub size: (i32, i32),
    /// Cell and origin of each placement
    pub places: Vec<(String, i32, i32)>,
    /// Shapes of the ring cell in its own coordinates, and its origin
    pub ring: Vec<(Layer, Rect)>,
    pub ring_origin: (i32, i32),
    /// Shapes of the top cell
    pub shapes: Vec<(Layer, Rect)>,
    /// Port, pin layer, text layer, LEF layer and pin shape
    pub pins: Vec<(String, Layer, Layer, &'static str, Rect)>,
    /// Series resistance from each feed to each path, ohm
    pub rf_ohm: Vec<f64>,
    pub rpn_ohm: Vec<f64>,
    /// Drawn length of each lo and lob line from its pin, um, Metal4 and Metal3 together
    pub lo_um: Vec<(String, f64)>,
}

/// The tiled cells that rx_i places
pub struct RxCells<'a> {
    pub path: &'a Wiring,
    pub bank: &'a Wiring,
    pub bias: &'a Wiring,
    pub array: &'a ArrayLayout,
}

fn centre_x(rect: &Rect) -> i32 {
    (rect.x0 + rect.x1) / 2
}

fn centre_y(rect: &Rect) -> i32 {
    (rect.y0 + rect.y1) / 2
}

fn square(cx: i32, cy: i32, side: i32) -> Rect {
    Rect { x0: cx - side / 2, y0: cy - side / 2, x1: cx - side / 2 + side, y1: cy - side / 2 + side }
}

/// Squares of SIDE at PITCH filling AREA less MARGIN, centred in it
fn via_grid(area: &Rect, side: i32, pitch: i32, margin: i32) -> Vec<Rect> {
    let count = |span: i32| if span < side { 0 } else { (span - side) / pitch + 1 };
    let (width, height) = (area.x1 - area.x0 - 2 * margin, area.y1 - area.y0 - 2 * margin);
    let (columns, rows) = (count(width), count(height));
    let x0 = area.x0 + margin + (width - (side + (columns - 1).max(0) * pitch)) / 2;
    let y0 = area.y0 + margin + (height - (side + (rows - 1).max(0) * pitch)) / 2;
    let mut vias = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            let (x, y) = (x0 + column * pitch, y0 + row * pitch);
            vias.push(Rect { x0: x, y0: y, x1: x + side, y1: y + side });
        }
    }
    vias
}

/// Metal3 from the end of a strap to the far side of a target band, none when the band lies on the strap
fn extension(strap: &Rect, band: (i32, i32)) -> Option<Rect> {
    let overlap = dbu(STRAP_OVERLAP_UM);
    if band.0 < strap.y0 {
        Some(Rect { x0: strap.x0, y0: band.0, x1: strap.x1, y1: strap.y0 + overlap })
    } else if band.1 > strap.y1 {
        Some(Rect { x0: strap.x0, y0: strap.y1 - overlap, x1: strap.x1, y1: band.1 })
    } else {
        None
    }
}

/// Straps of a placed cell's net, in the top's coordinates
fn straps(cell: &str, wiring: &Wiring, net: &str, at: (i32, i32)) -> Result<Vec<Rect>, String> {
    let list = wiring.straps.get(net).ok_or(format!("tile {RX_CELL}: {cell} has no strap on {net}"))?;
    Ok(list.iter().map(|strap| strap.shift(at.0, at.1)).collect())
}

/// A Metal4 bus: its band and the x of each via on it
#[derive(Default)]
struct Bus {
    band: (i32, i32),
    joins: Vec<i32>,
}

/// A pad stack from Metal3 straps to a TopMetal1 feed in BAND: the straps run on to the band, and a
/// Metal4 column over them reaches from the band up to REACH with Via3 all along each strap, so that
/// the column carries the current beside the straps. Metal5 over the band with Via4, then TopVia1.
struct Pad {
    rect: Rect,
    via3: usize,
    via4: usize,
    topvia1: usize,
    /// Squares of Metal3 and Metal4 in parallel from the cell's edge to the pad's centre
    squares: f64,
}

fn pad_stack(shapes: &mut Vec<(Layer, Rect)>, strap_list: &[Rect], band: (i32, i32), reach: i32) -> Result<Pad, String> {
    let over = dbu(PAD_OVER_UM);
    let x0 = strap_list.iter().map(|strap| strap.x0).min().ok_or(format!("tile {RX_CELL}: a pad with no strap"))?;
    let x1 = strap_list.iter().map(|strap| strap.x1).max().unwrap_or(x0);
    let rect = Rect { x0: x0 - over, y0: band.0, x1: x1 + over, y1: band.1 };
    let column = Rect { y1: reach, ..rect };
    let via_pitch = dbu(kit::VIA3_UM + kit::VIA_ARRAY_SPACE_UM);
    let mut via3 = 0;
    let mut length = 0;
    let mut width = column.x1 - column.x0;
    for strap in strap_list {
        let end = extension(strap, band).ok_or(format!("tile {RX_CELL}: a pad lies on its own strap"))?;
        if end.y1 < reach {
            return Err(format!("tile {RX_CELL}: a pad column reaches past the end of its strap"));
        }
        length = end.y1 - centre_y(&rect);
        width += strap.x1 - strap.x0;
        shapes.push((kit::METAL3, end));
        let along = Rect { x0: strap.x0, y0: band.0, x1: strap.x1, y1: reach };
        for via in via_grid(&along, dbu(kit::VIA3_UM), via_pitch, dbu(kit::VIA3_END_ENCL_UM)) {
            shapes.push((kit::VIA3, via));
            via3 += 1;
        }
    }
    shapes.push((kit::METAL4, column));
    let (via4, topvia1) = upper_vias(shapes, &rect)?;
    Ok(Pad { rect, via3, via4, topvia1, squares: f64::from(length) / f64::from(width) })
}

/// Metal5 over RECT with Via4 from the Metal4 below it and TopVia1 up to TopMetal1, and their counts
fn upper_vias(shapes: &mut Vec<(Layer, Rect)>, rect: &Rect) -> Result<(usize, usize), String> {
    let via_pitch = dbu(kit::VIA4_UM + kit::VIA_ARRAY_SPACE_UM);
    let via4 = via_grid(rect, dbu(kit::VIA4_UM), via_pitch, dbu(VIA_MARGIN_UM));
    let topvia1 = via_grid(rect, dbu(kit::TOPVIA1_UM), dbu(kit::TOPVIA1_UM + kit::TOPVIA1_SPACE_UM), dbu(kit::TOPVIA1_ENCL_UM));
    if via4.is_empty() || topvia1.is_empty() {
        return Err(format!("tile {RX_CELL}: a pad of {} x {} nm holds no Via4 or no TopVia1", rect.x1 - rect.x0, rect.y1 - rect.y0));
    }
    let counts = (via4.len(), topvia1.len());
    shapes.push((kit::METAL5, *rect));
    shapes.extend(via4.into_iter().map(|via| (kit::VIA4, via)));
    shapes.extend(topvia1.into_iter().map(|via| (kit::TOPVIA1, via)));
    Ok(counts)
}

impl Pad {
    /// Resistance from the feed at FEED_X along a TopMetal1 feed of WIDTH to the cell's edge; the Via3
    /// all share the current, which holds only roughly along the column
    fn ohm(&self, feed_x: i32, width: i32) -> f64 {
        let along = (centre_x(&self.rect) - feed_x).abs() as f64 / width as f64 * kit::TOPMETAL1_SHEET_OHM;
        let vias = kit::VIA_OHM / self.via3 as f64 + kit::VIA_OHM / self.via4 as f64 + kit::TOPVIA1_OHM / self.topvia1 as f64;
        along + vias + self.squares * kit::METAL_SHEET_OHM
    }
}

fn rpn_band_rect(band: (i32, i32)) -> Rect {
    Rect { x0: 0, y0: band.0, x1: 0, y1: band.1 }
}

/// The ring cell's shapes around INNER: tap, pSD, contacts and Metal1
fn ring_shapes(inner: &Rect) -> Vec<(Layer, Rect)> {
    let width = dbu(RING_W_UM);
    let outer = inner.grow(width, width);
    let frame = |outside: &Rect, inside: &Rect| {
        [
            Rect { x0: outside.x0, y0: outside.y0, x1: outside.x1, y1: inside.y0 },
            Rect { x0: outside.x0, y0: inside.y1, x1: outside.x1, y1: outside.y1 },
            Rect { x0: outside.x0, y0: inside.y0, x1: inside.x0, y1: inside.y1 },
            Rect { x0: inside.x1, y0: inside.y0, x1: outside.x1, y1: inside.y1 },
        ]
    };
    let mut shapes = Vec::new();
    for side in frame(&outer, inner) {
        shapes.push((kit::ACTIV, side));
        shapes.push((kit::METAL1, side));
    }
    let psd = dbu(RING_PSD_UM);
    for side in frame(&outer.grow(psd, psd), &inner.grow(-psd, -psd)) {
        shapes.push((kit::PSD, side));
    }

    // Contacts on the centre line: full rows along the bottom and top, columns between them
    let contact = dbu(kit::CONT_UM);
    let pitch = dbu(RING_CONT_PITCH_UM);
    let half = width / 2;
    for y in [outer.y0 + half, inner.y1 + half] {
        let row = Rect { x0: outer.x0 + half - contact / 2, y0: y - contact / 2, x1: outer.x1 - half + contact / 2, y1: y + contact / 2 };
        shapes.extend(via_grid(&row, contact, pitch, 0).into_iter().map(|cont| (kit::CONT, cont)));
    }
    let gap = dbu(kit::CONT_SPACE_UM) + contact;
    for x in [outer.x0 + half, inner.x1 + half] {
        let column = Rect { x0: x - contact / 2, y0: inner.y0 + gap - half, x1: x + contact / 2, y1: inner.y1 - gap + half };
        shapes.extend(via_grid(&column, contact, pitch, 0).into_iter().map(|cont| (kit::CONT, cont)));
    }
    shapes
}

/// rx_i around its tiled cells
pub fn draw(cells: &RxCells) -> Result<RxLayout, String> {
    let RxCells { path, bank, bias, array } = *cells;
    let (path_w, path_h) = path.size;
    let row = (PATHS as i32 * path_w, path_h);
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();
    let mut places: Vec<(String, i32, i32)> = Vec::new();
    for k in 0..PATHS as i32 {
        places.push((PATH_CELL.into(), k * path_w, 0));
    }

    // Ring around the row
    let gap = dbu(RING_GAP_UM);
    let inner = Rect { x0: -gap, y0: -gap, x1: row.0 + gap, y1: row.1 + gap };
    let ring = ring_shapes(&inner);
    let ring_outer = inner.grow(dbu(RING_W_UM + RING_PSD_UM), dbu(RING_W_UM + RING_PSD_UM));

    // Bottom channel bands, top down
    let rf_band = (-dbu(FEED_TOP_UM + FEED_W_UM), -dbu(FEED_TOP_UM));
    let rpn_band = (rf_band.0 - dbu(FEED_GAP_UM + FEED_W_UM), rf_band.0 - dbu(FEED_GAP_UM));
    let inset = dbu(PAD_INSET_UM);
    if inset < dbu(kit::TOPMETAL1_ENCL_UM) {
        return Err(format!("tile {RX_CELL}: pads {PAD_INSET_UM} um inside their feeds miss TopMetal1's enclosure of TopVia1"));
    }
    let pad_band = |band: (i32, i32)| (band.0 + inset, band.1 - inset);
    let reach = -dbu(STRAP_OVERLAP_UM) - dbu(RING_GAP_UM) / 2;
    let bottom_first = rpn_band.0 - dbu(CHANNEL_GAP_UM);
    let bottom_band = |index: usize| {
        let top = bottom_first - index as i32 * dbu(BUS_PITCH_UM);
        (top - dbu(BUS_W_UM), top)
    };
    let bottom = bottom_nets();
    let bottom_last = bottom_band(bottom.len() - 1).0;

    // Top channel bands, bottom up
    let top_first = ring_outer.y1 + dbu(CHANNEL_GAP_UM);
    let top_band = |index: usize| {
        let foot = top_first + index as i32 * dbu(BUS_PITCH_UM);
        (foot, foot + dbu(BUS_W_UM))
    };
    let top = top_nets();
    let top_last = top_band(top.len() - 1).1;

    // Bias cell left of the ring, Rp bank under the channel, array over the top channel
    let bias_at = (ring_outer.x0 - dbu(BIAS_GAP_UM) - bias.size.0, 0);
    places.push((BIAS_CELL.into(), bias_at.0, bias_at.1));
    let left = bias_at.0 - dbu(PIN_UM + 1.0);
    let array_at = {
        let x = row.0 / 2 - array.size.0 / 2;
        (x - x.rem_euclid(5), top_last + dbu(ARRAY_GAP_UM))
    };
    places.push((ARRAY_CELL.into(), array_at.0, array_at.1));

    // rf and rpn pads of each path
    let mut rf_pads = Vec::new();
    let mut rpn_pads = Vec::new();
    for k in 0..PATHS as i32 {
        let at = (k * path_w, 0);
        rf_pads.push(pad_stack(&mut shapes, &straps(PATH_CELL, path, "rf", at)?, pad_band(rf_band), reach)?);
        rpn_pads.push(pad_stack(&mut shapes, &straps(PATH_CELL, path, "rpn", at)?, pad_band(rpn_band), reach)?);
    }
    let mean = |pads: &[Pad]| pads.iter().map(|pad| i64::from(centre_x(&pad.rect))).sum::<i64>() / pads.len() as i64;
    let rf_feed = mean(&rf_pads) as i32;
    let rpn_middle = mean(&rpn_pads) as i32;

    // Rp bank with its rpn straps under the middle of the rpn pads
    let bank_rpn = bank.straps.get("rpn").ok_or(format!("tile {RX_CELL}: {BANK_CELL} has no strap on rpn"))?;
    let bank_rpn_x = (bank_rpn.iter().map(|s| s.x0).min().unwrap_or(0) + bank_rpn.iter().map(|s| s.x1).max().unwrap_or(0)) / 2;
    let bank_at = {
        let x = rpn_middle - bank_rpn_x;
        (x - x.rem_euclid(5), bottom_last - dbu(BANK_GAP_UM) - bank.size.1)
    };
    places.push((BANK_CELL.into(), bank_at.0, bank_at.1));
    // Over the bank, a Metal4 pad on its rpn straps and a TopMetal1 column up to the rpn feed, which
    // crosses the Metal4 buses between them.
    let bank_straps = straps(BANK_CELL, bank, "rpn", bank_at)?;
    let bank_x0 = bank_straps.iter().map(|strap| strap.x0).min().unwrap_or(0) - dbu(PAD_OVER_UM);
    let bank_pad_rect = Rect {
        x0: bank_x0,
        y0: bank_at.1 + dbu(1.0),
        x1: bank_x0 + dbu(BANK_PAD_W_UM),
        y1: bank_at.1 + bank.size.1 - dbu(1.0),
    };
    let via_pitch = dbu(kit::VIA3_UM + kit::VIA_ARRAY_SPACE_UM);
    let mut bank_via3 = 0;
    for strap in &bank_straps {
        let along = Rect { x0: strap.x0, y0: bank_pad_rect.y0, x1: strap.x1, y1: bank_pad_rect.y1 };
        for via in via_grid(&along, dbu(kit::VIA3_UM), via_pitch, dbu(kit::VIA3_END_ENCL_UM)) {
            shapes.push((kit::VIA3, via));
            bank_via3 += 1;
        }
    }
    shapes.push((kit::METAL4, bank_pad_rect));
    let (bank_via4, bank_topvia1) = upper_vias(&mut shapes, &bank_pad_rect)?;
    let enclosure = dbu(kit::TOPMETAL1_ENCL_UM) + dbu(VIA_MARGIN_UM);
    let bank_column = Rect { x0: bank_pad_rect.x0 - enclosure, y0: bank_pad_rect.y0 - enclosure, x1: bank_pad_rect.x1 + enclosure, y1: rpn_band.1 };
    shapes.push((kit::TOPMETAL1, bank_column));
    let rpn_feed = centre_x(&bank_column);
    let column_squares = f64::from(centre_y(&rpn_band_rect(rpn_band)) - centre_y(&bank_pad_rect)) / f64::from(bank_column.x1 - bank_column.x0);
    let bank_ohm = column_squares * kit::TOPMETAL1_SHEET_OHM
        + kit::VIA_OHM / bank_via3 as f64
        + kit::VIA_OHM / bank_via4 as f64
        + kit::TOPVIA1_OHM / bank_topvia1 as f64;

    // Feeds on TopMetal1
    let feed_span = |pads: &[&Pad], band: (i32, i32)| {
        let x0 = pads.iter().map(|pad| pad.rect.x0).min().unwrap_or(0) - dbu(1.0);
        let x1 = pads.iter().map(|pad| pad.rect.x1).max().unwrap_or(0) + dbu(1.0);
        Rect { x0, y0: band.0, x1, y1: band.1 }
    };
    let rf_bus = feed_span(&rf_pads.iter().collect::<Vec<_>>(), rf_band);
    let rpn_bus = feed_span(&rpn_pads.iter().collect::<Vec<_>>(), rpn_band);
    shapes.push((kit::TOPMETAL1, rf_bus));
    shapes.push((kit::TOPMETAL1, rpn_bus));
    let feed_w = dbu(FEED_W_UM);
    let rf_ohm: Vec<f64> = rf_pads.iter().map(|pad| pad.ohm(rf_feed, feed_w)).collect();
    let rpn_ohm: Vec<f64> = rpn_pads.iter().map(|pad| pad.ohm(rpn_feed, feed_w) + bank_ohm).collect();

    // Joins of each bus
    let mut buses: BTreeMap<(bool, String), Bus> = BTreeMap::new();
    for (index, net) in bottom.iter().enumerate() {
        buses.insert((false, net.clone()), Bus { band: bottom_band(index), ..Default::default() });
    }
    for (index, net) in top.iter().enumerate() {
        buses.insert((true, net.clone()), Bus { band: top_band(index), ..Default::default() });
    }
    let mut strap_joins: Vec<(bool, String, Rect)> = Vec::new();
    for k in 0..PATHS {
        let at = (k as i32 * path_w, 0);
        let opposite = (k + PATHS / 2) % PATHS;
        for (port, net) in [("vss", "vss".to_string()), ("vdd", "vdd".into()), ("lo", format!("lo{k}")), ("lob", format!("lob{k}"))] {
            strap_joins.extend(straps(PATH_CELL, path, port, at)?.into_iter().map(|strap| (false, net.clone(), strap)));
        }
        strap_joins.extend(straps(PATH_CELL, path, "lo_discharge", at)?.into_iter().map(|strap| (false, format!("lo{opposite}"), strap)));
        strap_joins.extend(straps(PATH_CELL, path, "bb", at)?.into_iter().map(|strap| (true, format!("bb{k}"), strap)));
    }
    for net in ["vss", "vdd"] {
        strap_joins.extend(straps(BIAS_CELL, bias, net, bias_at)?.into_iter().map(|strap| (false, net.to_string(), strap)));
    }
    for net in &top {
        strap_joins.extend(straps(BIAS_CELL, bias, net, bias_at)?.into_iter().map(|strap| (true, net.clone(), strap)));
    }
    strap_joins.extend(straps(BANK_CELL, bank, "vss", bank_at)?.into_iter().map(|strap| (false, "vss".to_string(), strap)));

    let via3 = dbu(kit::VIA3_UM);
    let mut lo_metal3: BTreeMap<String, i32> = BTreeMap::new();
    for (upper, net, strap) in &strap_joins {
        let bus = buses.get_mut(&(*upper, net.clone())).ok_or(format!("tile {RX_CELL}: net {net} has no bus"))?;
        if let Some(end) = extension(strap, bus.band) {
            if net.starts_with("lo") {
                *lo_metal3.entry(net.clone()).or_default() += end.y1 - end.y0;
            }
            shapes.push((kit::METAL3, end));
        }
        shapes.push((kit::VIA3, square(centre_x(strap), (bus.band.0 + bus.band.1) / 2, via3)));
        bus.joins.push(centre_x(strap));
    }

    // Ring tie: a Via1 and a Via2 where each path's vss straps cross the ring's foot
    let ring_foot = (inner.y0 - dbu(RING_W_UM) + inner.y0) / 2;
    for k in 0..PATHS as i32 {
        let ties = straps(PATH_CELL, path, "vss", (k * path_w, 0))?;
        let x0 = ties.iter().map(|s| s.x0).min().unwrap_or(0) - dbu(0.05);
        let x1 = ties.iter().map(|s| s.x1).max().unwrap_or(0) + dbu(0.05);
        shapes.push((kit::METAL2, Rect { x0, y0: ring_foot - dbu(0.4), x1, y1: ring_foot + dbu(0.4) }));
        for strap in &ties {
            shapes.push((kit::VIA1, square(centre_x(strap), ring_foot - dbu(0.2), dbu(kit::VIA1_UM))));
            shapes.push((kit::VIA2, square(centre_x(strap), ring_foot + dbu(0.2), dbu(kit::VIA2_UM))));
        }
    }

    // Array spines down to the top channel, outp and outn up to their pins
    let mut pins: Vec<(String, Layer, Layer, &'static str, Rect)> = Vec::new();
    let via4 = dbu(kit::VIA4_UM);
    for (net, spine) in &array.spines {
        let spine = spine.shift(array_at.0, array_at.1);
        let target = match net.as_str() {
            "vb" => Some("ibias".to_string()),
            "vdd" => Some("vdd".into()),
            bb if bb.starts_with("bb") => Some(bb.to_string()),
            _ => None,
        };
        if let Some(target) = target {
            let bus = buses.get_mut(&(true, target.clone())).ok_or(format!("tile {RX_CELL}: net {target} has no bus"))?;
            shapes.push((kit::METAL5, Rect { x0: spine.x0, y0: bus.band.0, x1: spine.x1, y1: spine.y0 + dbu(STRAP_OVERLAP_UM) }));
            shapes.push((kit::VIA4, square(centre_x(&spine), (bus.band.0 + bus.band.1) / 2, via4)));
            bus.joins.push(centre_x(&spine));
        } else if net == "outp" || net == "outn" {
            let end = Rect { x0: spine.x0, y0: spine.y1 - dbu(STRAP_OVERLAP_UM), x1: spine.x1, y1: spine.y1 + dbu(PIN_UM) };
            shapes.push((kit::METAL5, end));
            pins.push((net.clone(), kit::METAL5_PIN, kit::METAL5_TEXT, kit::METAL5.name, Rect { y0: spine.y1, ..end }));
        }
    }

    // Buses: the lo and lob lines from the pins to one right end, the others over their joins
    let lo_right = buses
        .iter()
        .filter(|((upper, net), _)| !upper && net.starts_with("lo"))
        .flat_map(|(_, bus)| bus.joins.iter().copied())
        .max()
        .ok_or(format!("tile {RX_CELL}: no lo line joins a path"))?
        + dbu(1.0);
    let pinned: BTreeSet<(bool, &str)> = [(false, "vss"), (false, "vdd"), (true, "ibias")].into();
    let mut lo_um = Vec::new();
    for ((upper, net), bus) in buses.iter_mut() {
        if bus.joins.is_empty() {
            return Err(format!("tile {RX_CELL}: the {net} bus joins nothing"));
        }
        let lo_line = !*upper && net.starts_with("lo");
        let x0 = if lo_line || pinned.contains(&(*upper, net.as_str())) { left } else { bus.joins.iter().copied().min().unwrap_or(0) - dbu(1.0) };
        let x1 = if lo_line { lo_right } else { bus.joins.iter().copied().max().unwrap_or(0) + dbu(1.0) };
        let rect = Rect { x0, y0: bus.band.0, x1, y1: bus.band.1 };
        shapes.push((kit::METAL4, rect));
        if lo_line || pinned.contains(&(*upper, net.as_str())) {
            let pin_rect = Rect { x0, y0: bus.band.0, x1: x0 + dbu(PIN_UM), y1: bus.band.1 };
            pins.push((net.clone(), kit::METAL4_PIN, kit::METAL4_TEXT, kit::METAL4.name, pin_rect));
        }
        if lo_line {
            let metal3 = lo_metal3.get(net).copied().unwrap_or(0);
            lo_um.push((net.clone(), f64::from(x1 - x0 + metal3) / 1000.0));
        }
    }

    // rf pin at the middle of its pads, rp pins under the bank
    let feed_pin = Rect { x0: rf_feed - dbu(PIN_UM), y0: rf_band.0 + inset, x1: rf_feed + dbu(PIN_UM), y1: rf_band.1 - inset };
    pins.push(("rf".into(), kit::TOPMETAL1_PIN, kit::TOPMETAL1_TEXT, kit::TOPMETAL1.name, feed_pin));
    let gates: Vec<&String> = bank.straps.keys().filter(|net| net.starts_with("rp") && *net != "rpn").collect();
    for net in gates {
        for strap in straps(BANK_CELL, bank, net, bank_at)?.into_iter().take(1) {
            let end = Rect { x0: strap.x0, y0: strap.y0 - dbu(PIN_UM), x1: strap.x1, y1: strap.y0 + dbu(STRAP_OVERLAP_UM) };
            shapes.push((kit::METAL3, end));
            pins.push((net.clone(), kit::METAL3_PIN, kit::METAL3_TEXT, kit::METAL3.name, Rect { y1: strap.y0, ..end }));
        }
    }

    // Origin at the lower left
    let mut extent = Rect { x0: ring_outer.x0, y0: ring_outer.y0, x1: ring_outer.x1, y1: ring_outer.y1 };
    let mut include = |rect: &Rect| {
        extent = Rect { x0: extent.x0.min(rect.x0), y0: extent.y0.min(rect.y0), x1: extent.x1.max(rect.x1), y1: extent.y1.max(rect.y1) };
    };
    for (_, rect) in &shapes {
        include(rect);
    }
    for (_, _, _, _, rect) in &pins {
        include(rect);
    }
    for (cell, x, y) in &places {
        let size = match cell.as_str() {
            PATH_CELL => path.size,
            BANK_CELL => bank.size,
            BIAS_CELL => bias.size,
            _ => array.size,
        };
        include(&Rect { x0: *x, y0: *y, x1: x + size.0, y1: y + size.1 });
    }
    let (dx, dy) = (-extent.x0, -extent.y0);
    Ok(RxLayout {
        size: (extent.x1 - extent.x0, extent.y1 - extent.y0),
        places: places.into_iter().map(|(cell, x, y)| (cell, x + dx, y + dy)).collect(),
        ring,
        ring_origin: (dx, dy),
        shapes: shapes.into_iter().map(|(layer, rect)| (layer, rect.shift(dx, dy))).collect(),
        pins: pins.into_iter().map(|(net, shape, text, name, rect)| (net, shape, text, name, rect.shift(dx, dy))).collect(),
        rf_ohm,
        rpn_ohm,
        lo_um,
    })
}

// --------------------------------------------------------------------------------------------------
// Views
// --------------------------------------------------------------------------------------------------

/// Every structure of rx_i: the array's library, the other cells and their leaves, the ring and the top
pub fn rx_library(layout: &RxLayout, cells: &RxCells, sites: &SiteCells, leaves: &BTreeMap<String, Leaf>) -> Result<GdsLibrary, String> {
    let mut library = array::array_library(cells.array, sites, leaves)?;
    library.name = RX_CELL.into();
    let present: BTreeSet<String> = library.structs.iter().map(|structure| structure.name.clone()).collect();
    let used: BTreeSet<&str> =
        [cells.path, cells.bank, cells.bias].iter().flat_map(|wiring| wiring.refs.iter().map(|(leaf, _)| leaf.as_str())).collect();
    for name in used.into_iter().filter(|name| !present.contains(*name)) {
        let leaf = leaves.get(name).ok_or(format!("tile: leaf {name} not loaded"))?;
        merge(&mut library, import_leaf(name, &leaf.gds)?)?;
    }
    merge(&mut library, vec![top_struct(PATH_CELL, cells.path), top_struct(BANK_CELL, cells.bank), top_struct(BIAS_CELL, cells.bias)])?;

    let mut ring = GdsStruct::new(RING_CELL);
    for (layer, rect) in &layout.ring {
        ring.elems.push(boundary(*layer, rect));
    }
    let mut top = GdsStruct::new(RX_CELL);
    for (cell, x, y) in &layout.places {
        top.elems.push(GdsStructRef { name: cell.clone(), xy: GdsPoint::new(*x, *y), ..Default::default() }.into());
    }
    top.elems.push(GdsStructRef { name: RING_CELL.into(), xy: GdsPoint::new(layout.ring_origin.0, layout.ring_origin.1), ..Default::default() }.into());
    for (layer, rect) in &layout.shapes {
        top.elems.push(boundary(*layer, rect));
    }
    for (net, shape, text, _, rect) in &layout.pins {
        top.elems.extend(pin(*shape, *text, net, rect));
    }
    merge(&mut library, vec![ring, top])?;
    library.set_all_dates(fixed_date());
    Ok(library)
}

/// Rectangles that cover OUTLINE less the HOLES, which lie inside it
fn cover_around(outline: &Rect, holes: &[Rect]) -> Vec<Rect> {
    let mut edges: Vec<i32> = vec![outline.x0, outline.x1];
    for hole in holes {
        edges.extend([hole.x0, hole.x1]);
    }
    edges.sort_unstable();
    edges.dedup();
    let mut cover = Vec::new();
    for pair in edges.windows(2) {
        let (x0, x1) = (pair[0], pair[1]);
        let mut cuts: Vec<(i32, i32)> = holes.iter().filter(|hole| hole.x0 <= x0 && hole.x1 >= x1).map(|hole| (hole.y0, hole.y1)).collect();
        cuts.sort_unstable();
        let mut y = outline.y0;
        for (y0, y1) in cuts {
            if y0 > y {
                cover.push(Rect { x0, y0: y, x1, y1: y0 });
            }
            y = y.max(y1);
        }
        if y < outline.y1 {
            cover.push(Rect { x0, y0: y, x1, y1: outline.y1 });
        }
    }
    cover
}

/// Pins on their own metals, OBS over the rest of the outline on Metal1 to TopMetal1
pub fn rx_lef(layout: &RxLayout) -> Result<String, String> {
    let outline = Rect { x0: 0, y0: 0, x1: layout.size.0, y1: layout.size.1 };
    let mut pins: Vec<(String, &str, Vec<Rect>)> = Vec::new();
    for (net, _, _, metal, rect) in &layout.pins {
        pins.push((net.clone(), metal, vec![*rect]));
    }
    let mut obs = Vec::new();
    for metal in [kit::METAL1, kit::METAL2, kit::METAL3, kit::METAL4, kit::METAL5, kit::TOPMETAL1] {
        let holes: Vec<Rect> = layout.pins.iter().filter(|(_, _, _, name, _)| *name == metal.name).map(|(_, _, _, _, rect)| *rect).collect();
        obs.push((metal.name, cover_around(&outline, &holes)));
    }
    block_lef(RX_CELL, layout.size, &pins, &obs)
}

/// Wiring notes of rx_i: each path's rf and rpn resistance and each lo line's length
pub fn wiring_csv(layout: &RxLayout) -> String {
    let mut text = String::from("# rx_i wiring written by mako tile: drawn squares and vias at the kit's typical sheet resistance\n");
    writeln!(text, "{}", crate::bus::WIRING_HEADER).unwrap();
    for (k, ohm) in layout.rf_ohm.iter().enumerate() {
        writeln!(text, "rf_series,{k},{ohm:.4},ohm").unwrap();
    }
    for (k, ohm) in layout.rpn_ohm.iter().enumerate() {
        writeln!(text, "rpn_series,{k},{ohm:.4},ohm").unwrap();
    }
    for (net, length) in &layout.lo_um {
        writeln!(text, "lo_length,{net},{length:.3},um").unwrap();
    }
    writeln!(text, "size,rx_i,{:.3} x {:.3},um", f64::from(layout.size.0) / 1000.0, f64::from(layout.size.1) / 1000.0).unwrap();
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const PATH_W: i32 = 72000;
    const PATH_H: i32 = 337130;

    fn strap(track: i32, height: i32) -> Rect {
        Rect { x0: 300 + 600 * track, y0: 0, x1: 600 + 600 * track, y1: height }
    }

    fn cell(size: (i32, i32), tracks: &[(&str, &[i32])]) -> Wiring {
        let mut wiring = Wiring { size, ..Default::default() };
        for (net, numbers) in tracks {
            wiring.straps.insert(net.to_string(), numbers.iter().map(|track| strap(*track, size.1)).collect());
        }
        wiring
    }

    fn path() -> Wiring {
        let rf: Vec<i32> = (24..32).collect();
        let bb: Vec<i32> = (16..24).collect();
        cell(
            (PATH_W, PATH_H),
            &[("vss", &[0, 1]), ("lo", &[2]), ("lo_discharge", &[3]), ("rpn", &[4, 5, 6, 7]), ("bb", &bb), ("rf", &rf), ("lob", &[32]), ("vdd", &[33, 34])],
        )
    }

    fn bank() -> Wiring {
        cell((17400, 77120), &[("vss", &[0]), ("rpn", &[1, 2]), ("n0", &[3]), ("rp0", &[7]), ("rp1", &[8]), ("rp2", &[9]), ("rp3", &[10])])
    }

    fn bias() -> Wiring {
        let mut tracks: Vec<(String, Vec<i32>)> = vec![("vss".into(), vec![0])];
        tracks.extend((0..PATHS as i32).map(|k| (format!("bb{k}"), vec![1 + k])));
        tracks.extend([("ibias".to_string(), vec![9]), ("vdd".to_string(), vec![10])]);
        let borrowed: Vec<(&str, &[i32])> = tracks.iter().map(|(net, numbers)| (net.as_str(), numbers.as_slice())).collect();
        cell((8400, 343930), &borrowed)
    }

    fn array() -> ArrayLayout {
        let mut layout = ArrayLayout { size: (92400, 267970), ..Default::default() };
        for (k, net) in array::LEFT_SPINES.iter().enumerate() {
            let x0 = 350 + 1000 * k as i32;
            layout.spines.push((net.to_string(), Rect { x0, y0: 0, x1: x0 + 500, y1: 267970 }));
        }
        for (k, net) in array::RIGHT_SPINES.iter().enumerate() {
            let x0 = 84000 + 350 + 1000 * k as i32;
            layout.spines.push((net.to_string(), Rect { x0, y0: 0, x1: x0 + 500, y1: 267970 }));
        }
        layout
    }

    fn drawn() -> RxLayout {
        let (path, bank, bias, array) = (path(), bank(), bias(), array());
        draw(&RxCells { path: &path, bank: &bank, bias: &bias, array: &array }).unwrap()
    }

    fn place_of<'a>(layout: &'a RxLayout, cell: &str) -> Vec<&'a (String, i32, i32)> {
        layout.places.iter().filter(|(name, _, _)| name == cell).collect()
    }

    // Helpers

    #[test]
    fn a_via_grid_is_centred_and_keeps_its_margin() {
        // 2.0 um less 0.1 um each side holds 4 vias at a 0.48 um pitch, and 0.39 um one
        let vias = via_grid(&Rect { x0: 0, y0: 0, x1: 2000, y1: 390 }, 190, 480, 100);
        assert_eq!(vias.len(), 4);
        let spread = (vias[0].x0, vias[3].x1);
        assert_eq!(spread.0 - 0, 2000 - spread.1);
        assert!(spread.0 >= 100);
        assert!(via_grid(&Rect { x0: 0, y0: 0, x1: 389, y1: 1000 }, 190, 480, 100).is_empty());
        assert_eq!(via_grid(&Rect { x0: 0, y0: 0, x1: 390, y1: 390 }, 190, 480, 100).len(), 1);
    }

    #[test]
    fn a_strap_runs_on_below_or_above_and_not_where_the_band_lies_on_it() {
        let strap = Rect { x0: 0, y0: 0, x1: 300, y1: 10000 };
        assert_eq!(extension(&strap, (-5000, -4000)), Some(Rect { x0: 0, y0: -5000, x1: 300, y1: 300 }));
        assert_eq!(extension(&strap, (12000, 13000)), Some(Rect { x0: 0, y0: 9700, x1: 300, y1: 13000 }));
        assert_eq!(extension(&strap, (2000, 3000)), None);
    }

    #[test]
    fn the_cover_fills_the_outline_less_the_pins() {
        let outline = Rect { x0: 0, y0: 0, x1: 1000, y1: 1000 };
        let holes = [Rect { x0: 100, y0: 100, x1: 300, y1: 200 }, Rect { x0: 200, y0: 500, x1: 400, y1: 900 }];
        let cover = cover_around(&outline, &holes);
        let area = |rect: &Rect| i64::from(rect.x1 - rect.x0) * i64::from(rect.y1 - rect.y0);
        assert_eq!(cover.iter().map(area).sum::<i64>(), area(&outline) - holes.iter().map(area).sum::<i64>());
        let overlaps = |a: &Rect, b: &Rect| a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
        assert!(cover.iter().all(|piece| holes.iter().all(|hole| !overlaps(piece, hole))));
    }

    // Floorplan

    #[test]
    fn eight_paths_sit_inside_the_ring_and_the_others_outside() {
        let layout = drawn();
        let paths = place_of(&layout, PATH_CELL);
        assert_eq!(paths.len(), 8);
        let tap: Vec<&Rect> = layout.ring.iter().filter(|(layer, _)| *layer == kit::ACTIV).map(|(_, rect)| rect).collect();
        let (x0, y0) = (tap.iter().map(|r| r.x0).min().unwrap(), tap.iter().map(|r| r.y0).min().unwrap());
        let (x1, y1) = (tap.iter().map(|r| r.x1).max().unwrap(), tap.iter().map(|r| r.y1).max().unwrap());
        let (ox, oy) = layout.ring_origin;
        let hole = Rect { x0: x0 + ox + 1000, y0: y0 + oy + 1000, x1: x1 + ox - 1000, y1: y1 + oy - 1000 };
        for (_, x, y) in paths {
            assert!(hole.contains(&Rect { x0: *x, y0: *y, x1: x + PATH_W, y1: y + PATH_H }));
        }
        for other in [BANK_CELL, BIAS_CELL, ARRAY_CELL] {
            let (_, x, y) = place_of(&layout, other)[0];
            assert!(!hole.contains(&Rect { x0: *x, y0: *y, x1: x + 1, y1: y + 1 }), "{other}");
        }
    }

    #[test]
    fn the_array_sits_centred_over_the_paths() {
        let layout = drawn();
        let first = place_of(&layout, PATH_CELL)[0];
        let (_, x, y) = place_of(&layout, ARRAY_CELL)[0];
        assert_eq!(2 * (x - first.1) + 92400, 8 * PATH_W);
        assert!(*y > first.2 + PATH_H);
    }

    #[test]
    fn every_port_has_one_pin_on_its_metal() {
        let layout = drawn();
        let mut names: Vec<&str> = layout.pins.iter().map(|(net, ..)| net.as_str()).collect();
        names.sort_unstable();
        let mut want: Vec<String> = crate::netlist::rx_ports(4);
        want.sort_unstable();
        assert_eq!(names, want);
        for (net, _, _, metal, _) in &layout.pins {
            let expected = match net.as_str() {
                "rf" => "TopMetal1",
                "outp" | "outn" => "Metal5",
                gate if gate.starts_with("rp") => "Metal3",
                _ => "Metal4",
            };
            assert_eq!(*metal, expected, "{net}");
        }
    }

    #[test]
    fn opposite_paths_see_equal_feeds_and_the_middle_ones_the_least() {
        let layout = drawn();
        for k in 0..PATHS {
            assert!((layout.rf_ohm[k] - layout.rf_ohm[PATHS - 1 - k]).abs() < 1e-9, "rf {k}");
            assert!((layout.rpn_ohm[k] - layout.rpn_ohm[PATHS - 1 - k]).abs() < 0.01, "rpn {k}");
        }
        assert!(layout.rf_ohm[3] < layout.rf_ohm[0] && layout.rpn_ohm[3] < layout.rpn_ohm[0]);
    }

    #[test]
    fn the_lo_buses_run_to_one_end_from_the_pins() {
        let layout = drawn();
        let buses: Vec<&Rect> = layout
            .pins
            .iter()
            .filter(|(net, ..)| net.starts_with("lo"))
            .map(|(_, _, _, _, pin)| layout.shapes.iter().find(|(layer, rect)| *layer == kit::METAL4 && rect.contains(pin)).map(|(_, rect)| rect).unwrap())
            .collect();
        assert_eq!(buses.len(), 16);
        assert!(buses.iter().all(|bus| bus.x0 == buses[0].x0 && bus.x1 == buses[0].x1));
        assert_eq!(layout.lo_um.len(), 16);
    }

    #[test]
    fn no_two_metal4_buses_touch() {
        let layout = drawn();
        let buses: Vec<&Rect> = layout.shapes.iter().filter(|(layer, rect)| *layer == kit::METAL4 && rect.y1 - rect.y0 == dbu(BUS_W_UM)).map(|(_, rect)| rect).collect();
        assert_eq!(buses.len(), bottom_nets().len() + top_nets().len());
        for (i, a) in buses.iter().enumerate() {
            for b in &buses[i + 1..] {
                let apart = a.y1 < b.y0 || b.y1 < a.y0 || a.x1 < b.x0 || b.x1 < a.x0;
                assert!(apart, "{a:?} {b:?}");
            }
        }
    }

    #[test]
    fn a_cell_without_a_strap_it_needs_fails() {
        let (mut path, bank, bias, array) = (path(), bank(), bias(), array());
        path.straps.remove("lo_discharge");
        let error = draw(&RxCells { path: &path, bank: &bank, bias: &bias, array: &array }).unwrap_err();
        assert_eq!(error, "tile rx_i: mixer_path has no strap on lo_discharge");
        let (path, mut bank) = (self::path(), self::bank());
        bank.straps.remove("rpn");
        let error = draw(&RxCells { path: &path, bank: &bank, bias: &bias, array: &array }).unwrap_err();
        assert_eq!(error, "tile rx_i: rp_bank has no strap on rpn");
    }

    #[test]
    fn the_lef_puts_rf_on_topmetal1_and_covers_the_rest() {
        let text = rx_lef(&drawn()).unwrap();
        let obs_at = text.find("OBS").unwrap();
        assert!(text[..obs_at].contains("PIN rf"));
        assert_eq!(text[..obs_at].matches("LAYER TopMetal1 ;").count(), 1);
        assert_eq!(text[..obs_at].matches("LAYER Metal4 ;").count(), 19);
        for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"] {
            assert!(text[obs_at..].contains(&format!("LAYER {metal} ;")), "{metal}");
        }
    }
}
