// ==================================================================================================
// size.rs
// mako size: tables, device sizes, cell plans and sizing.json
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::files;
use crate::kit;
use crate::limits::Limits;
use crate::ngspice::Corner;
use crate::sitemap::{self, SiteMap};
use crate::sizer::bank::{self, Bank, Cmim, CodeRow, MatchDesign, RppdFit, BANK_LENGTH_UM, BANK_LSB_FINGERS, BIAS_WIDTH_UM, CMIM_WIDTH_UM};
use crate::sizer::gmid;
use crate::sizer::matching::{self, CornerElements, ZinPrediction};
use crate::sizer::plan::{place, tracks, CellPlan, LeafSpec, Placement, BIAS_CELL, PATHS};
use crate::sizer::predict::{self, Prediction};
use crate::sizer::sizing::{sizing_path, Sizing};
use crate::sizer::switch;
use crate::sizer::switched::Network;
use crate::spec::{self, plain, DesignSpec};

// --------------------------------------------------------------------------------------------------
// Leaves
// --------------------------------------------------------------------------------------------------

/// Device of a MOS leaf
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MosSize {
    pub w_finger_um: f64,
    pub l_um: f64,
    pub ng: u32,
}

impl MosSize {
    pub fn w_um(&self) -> f64 {
        self.w_finger_um * self.ng as f64
    }
}

fn mos_leaf(kind: &str, size: &MosSize, width_um: f64) -> LeafSpec {
    LeafSpec {
        kind: kind.into(),
        model: Some(if kind == "nmos" { "sg13_lv_nmos" } else { "sg13_lv_pmos" }.into()),
        w_finger_um: Some(size.w_finger_um),
        w_um: None,
        l_um: Some(size.l_um),
        ng: Some(size.ng),
        outline_finger_um: None,
        width_um,
    }
}

fn tap_leaf(kind: &str, width_um: f64) -> LeafSpec {
    LeafSpec { kind: kind.into(), model: None, w_finger_um: None, w_um: None, l_um: None, ng: None, outline_finger_um: None, width_um }
}

/// cmim or rppd leaf of one device
fn passive_leaf(kind: &str, w_um: f64, l_um: f64, width_um: f64) -> LeafSpec {
    let model = if kind == "cmim" { "cap_cmim" } else { "rppd" };
    LeafSpec { kind: kind.into(), model: Some(model.into()), w_finger_um: None, w_um: Some(w_um), l_um: Some(l_um), ng: None, outline_finger_um: None, width_um }
}

// --------------------------------------------------------------------------------------------------
// Sizer
// --------------------------------------------------------------------------------------------------

/// Metal3 tracks of the two cells
const PATH_TRACKS:   u32 = 35;
const BANK_TRACKS:   u32 = 11;
/// Leaf width around a cmim or rppd device
const CMIM_LEAF_MARGIN_UM: f64 = 1.0;
const RPPD_LEAF_MARGIN_UM: f64 = 1.0;
const GM_TRACKS:     u32 = 8;
/// The bias reference draws one unit's current
const BIAS_UNITS:    u32 = 1;

/// Input gm/ID values the gm study compares
const GM_PER_ID_STUDY:      [f64; 6] = [8.0, 10.0, 12.0, 15.0, 18.0, 20.0];
const BOLTZMANN:            f64 = 1.380649e-23;
/// Channel thermal-noise factor of a long-channel device in saturation
const THERMAL_NOISE_FACTOR: f64 = 2.0 / 3.0;
/// DC block reactance at the lowest LO, as a fraction of the source impedance
const DC_BLOCK_REACTANCE:   f64 = 0.4;
// A load device's finger against the unit input's. The load's channel sits at vdd, in strong
// inversion, where the unit's input is in moderate inversion and its source partly follows the gate,
// so a load finger of the unit's width carries about 1.9 units' gate load in the transient. The
// ratio, set from probe runs, centres the load-equality check's tt, ss and ff runs at 300 MHz
// (datasheet "mako-tiles gm array", Section 6.2); the AC figure at the DC point cannot show it.
const LOAD_FINGER_RATIO:    f64 = 0.5145;

/// Largest relative error of each prediction
pub const GM_TOLERANCE:          f64 = 0.05;
pub const RON_TOLERANCE:         f64 = 0.10;
pub const CAPACITANCE_TOLERANCE: f64 = 0.15;
pub const BANK_TOLERANCE:        f64 = 0.05;

/// Fewest fingers of at most the leaf's widest finger, each on the 10 nm grid
fn fingers_for(w_um: f64, l_um: f64) -> Result<MosSize, String> {
    let ng = ((w_um / kit::LEAF_MAX_FINGER_UM) - 1e-9).ceil().max(1.0) as u32;
    let w_finger_um = up_to_grid(w_um / ng as f64);
    check_finger(w_finger_um, ng)?;
    Ok(MosSize { w_finger_um, l_um, ng })
}

fn up_to_grid(value_um: f64) -> f64 {
    (value_um / kit::FINGER_GRID_UM - 1e-6).ceil() * kit::FINGER_GRID_UM
}

fn nearest_grid(value_um: f64) -> f64 {
    (value_um / kit::FINGER_GRID_UM).round() * kit::FINGER_GRID_UM
}

fn check_finger(w_finger_um: f64, ng: u32) -> Result<(), String> {
    if !(kit::LEAF_MIN_FINGER_UM..=kit::LEAF_MAX_FINGER_UM).contains(&w_finger_um) || ng > kit::MAX_FINGERS {
        return Err(format!(
            "{ng} fingers of {} um are outside the leaf's {} to {} um fingers, at most {}",
            plain(w_finger_um),
            plain(kit::LEAF_MIN_FINGER_UM),
            plain(kit::LEAF_MAX_FINGER_UM),
            kit::MAX_FINGERS
        ));
    }
    Ok(())
}

/// Tail current of each unit, whole microamperes, with the bias reference counted as units
fn unit_current(limit_ma: f64, margin: f64, units: u32) -> f64 {
    (limit_ma * 1e3 * (1.0 - margin) / units as f64).floor() * 1e-6
}

/// Supply left over vcm, the input's |Vgs| and the tail's saturation voltage
fn headroom(corner: &Corner, vcm_v: f64, input_vgs_v: f64, tail_saturation_v: f64) -> Result<f64, String> {
    let headroom_v = corner.vdd_v - vcm_v - input_vgs_v - tail_saturation_v;
    if headroom_v < 0.0 {
        return Err(format!(
            "gm unit: no headroom at {} ({} V): vcm {} V, input |Vgs| {} V and tail saturation {} V leave {} V",
            corner.name,
            plain(corner.vdd_v),
            plain(vcm_v),
            plain(input_vgs_v),
            plain(tail_saturation_v),
            plain(headroom_v)
        ));
    }
    Ok(headroom_v)
}

/// Corner of the locked limits run with the slow process
fn slow_corner(limits: &Limits) -> Result<&Corner, String> {
    limits.corners.iter().find(|corner| corner.process == "ss").ok_or("limits: no corner with the ss process".into())
}

/// Sizes, predictions and the common-mode study of one design spec
pub struct Sized {
    pub sizing: Sizing,
    pub predictions: Vec<Prediction>,
    pub vcm_study: String,
    pub gm_study: String,
    /// Predicted Zin of every code-table row and corner
    pub match_rows: Vec<ZinPrediction>,
    pub match_offsets: String,
    pub match_ripple: String,
    pub match_carry: String,
    pub match_capacitors: String,
}

/// gm unit current, input pair and tail from the gm/ID tables
fn size_gm(spec: &DesignSpec, limits: &Limits, tables: &[gmid::Table]) -> Result<(GmDesign, Vec<Prediction>), String> {
    let choice = &spec.gm;
    let slow = slow_corner(limits)?;
    let typical = limits.corner("tt")?;

    // Unit current from the supply budget
    let units = 2 * spec.units_outer + spec.units_centre + BIAS_UNITS;
    let unit_current_a = unit_current(limits.row_max("supply_current", "mA")?, choice.supply_margin, units);

    // Widths at the typical corner
    let pmos = gmid::find(tables, "pmos", &typical.name)?;
    let input_point = pmos.curve(choice.input_l_um)?.at_gm_per_id(choice.input_gm_per_id).map_err(|error| format!("gm input: {error}"))?;
    let tail_point = pmos.curve(choice.tail_l_um)?.at_gm_per_id(choice.tail_gm_per_id).map_err(|error| format!("gm tail: {error}"))?;
    let input = fingers_for(unit_current_a / 2.0 / input_point.id_per_um, choice.input_l_um)
        .map_err(|error| format!("gm input: {error}"))?;
    let tail = fingers_for(unit_current_a / tail_point.id_per_um, choice.tail_l_um).map_err(|error| format!("gm tail: {error}"))?;

    // Headroom at the slow corner
    let slow_pmos = gmid::find(tables, "pmos", &slow.name)?;
    let slow_input = slow_pmos.curve(input.l_um)?.at_id_per_um(unit_current_a / 2.0 / input.w_um())?;
    let slow_tail = slow_pmos.curve(tail.l_um)?.at_id_per_um(unit_current_a / tail.w_um())?;
    let tail_saturation_v = 2.0 / slow_tail.gm_per_id;
    let headroom_v = headroom(slow, spec.switch.vcm_v, slow_input.vgs_v, tail_saturation_v)?;

    // gm/ID study of the input pair at the chosen tail
    let mut study = String::from("input_gm_id_s_per_a,input_w_um,input_cgg_f,input_vgs_ss_v,headroom_ss_v,noise_nv_per_root_hz\n");
    for gm_per_id in GM_PER_ID_STUDY {
        let point = pmos.curve(choice.input_l_um)?.at_gm_per_id(gm_per_id)?;
        let w_um = unit_current_a / 2.0 / point.id_per_um;
        let slow_point = slow_pmos.curve(choice.input_l_um)?.at_id_per_um(point.id_per_um)?;
        let gm = gm_per_id * unit_current_a / 2.0;
        let noise = (2.0 * 4.0 * BOLTZMANN * (typical.temp_c + 273.15) * THERMAL_NOISE_FACTOR / gm).sqrt();
        writeln!(
            study,
            "{},{:.2},{:.4e},{:.4},{:.4},{:.3}",
            plain(gm_per_id),
            w_um,
            w_um * point.cgg_per_um,
            slow_point.vgs_v,
            slow.vdd_v - spec.switch.vcm_v - slow_point.vgs_v - tail_saturation_v,
            noise * 1e9
        )
        .unwrap();
    }

    // gm of each device at every corner
    let mut predictions = Vec::new();
    for corner in &limits.corners {
        let table = gmid::find(tables, "pmos", &corner.name)?;
        for (name, size, current_a) in [("gm_input", &input, unit_current_a / 2.0), ("gm_tail", &tail, unit_current_a)] {
            let point = table.curve(size.l_um)?.at_id_per_um(current_a / size.w_um())?;
            predictions.push(Prediction {
                name: name.into(),
                corner: corner.name.clone(),
                unit: "S".into(),
                predicted: point.gm_per_id * current_a,
                tolerance: GM_TOLERANCE,
                bias: [("vgs_v".to_string(), -point.vgs_v), ("vds_v".to_string(), -table.vds_v)].into(),
            });
        }
    }
    let load = MosSize { w_finger_um: nearest_grid(input.w_finger_um * LOAD_FINGER_RATIO), ..input };
    check_finger(load.w_finger_um, load.ng).map_err(|error| format!("gm load: {error}"))?;
    Ok((GmDesign { unit_current_a, input, tail, load, headroom_v, study }, predictions))
}

/// gm unit of the design, and the gate load that evens out the bb nets
struct GmDesign {
    unit_current_a: f64,
    input: MosSize,
    tail: MosSize,
    load: MosSize,
    headroom_v: f64,
    study: String,
}

/// nmos width for the target Ron at the slow corner, at one common mode
fn switch_width_um(spec: &DesignSpec, point: &switch::Point) -> f64 {
    let siemens_per_um = 1.0 / point.ron_n_ohm_um + spec.switch.pmos_ratio / point.ron_p_ohm_um;
    1.0 / (spec.switch.ron_ohm * siemens_per_um)
}

/// Mixer switch from the switch tables, with the common-mode study
fn size_switch(spec: &DesignSpec, limits: &Limits, tables: &[switch::Table]) -> Result<(MosSize, MosSize, Vec<Prediction>, String), String> {
    let choice = &spec.switch;
    let slow = slow_corner(limits)?;
    let table = |name: &str| {
        tables.iter().find(|table| table.corner == name).ok_or(format!("no switch table at {name}"))
    };

    // Widths at the slow corner
    let wn_um = switch_width_um(spec, &table(&slow.name)?.at(choice.vcm_v)?);
    let w_finger_um = up_to_grid(wn_um / choice.nmos_fingers as f64);
    check_finger(w_finger_um, choice.nmos_fingers).map_err(|error| format!("mixer switch nmos: {error}"))?;
    let nmos = MosSize { w_finger_um, l_um: choice.l_um, ng: choice.nmos_fingers };
    let p_finger_um = nearest_grid(choice.pmos_ratio * nmos.w_um() / choice.pmos_fingers as f64);
    check_finger(p_finger_um, choice.pmos_fingers).map_err(|error| format!("mixer switch pmos: {error}"))?;
    let pmos = MosSize { w_finger_um: p_finger_um, l_um: choice.l_um, ng: choice.pmos_fingers };

    // Ron and the rf node at every corner
    let mut predictions = Vec::new();
    for corner in &limits.corners {
        let figures = switch::figures(&table(&corner.name)?.at(choice.vcm_v)?, nmos.w_um(), pmos.w_um(), PATHS);
        let bias: BTreeMap<String, f64> = [("vcm_v".to_string(), choice.vcm_v)].into();
        predictions.push(Prediction {
            name: "ron_switch".into(),
            corner: corner.name.clone(),
            unit: "ohm".into(),
            predicted: figures.ron_ohm,
            tolerance: RON_TOLERANCE,
            bias: bias.clone(),
        });
        let mut rf_bias = bias;
        rf_bias.insert("frequency_hz".into(), spec.lo_max_hz);
        predictions.push(Prediction {
            name: "c_rf_switches".into(),
            corner: corner.name.clone(),
            unit: "F".into(),
            predicted: figures.c_rf_f,
            tolerance: CAPACITANCE_TOLERANCE,
            bias: rf_bias,
        });
    }

    // Common-mode study: each candidate sized for the same Ron
    let names: Vec<&str> = limits.corners.iter().map(|corner| corner.name.as_str()).collect();
    let ron_columns: Vec<String> = names.iter().map(|name| format!("ron_{name}_ohm")).collect();
    let c_columns: Vec<String> = names.iter().map(|name| format!("c_rf_{name}_f")).collect();
    let mut study = format!("vcm_v,wn_um,{},{},dc_block_f,dc_block_area_um2\n", ron_columns.join(","), c_columns.join(","));
    for point in &table(&slow.name)?.points {
        let width = switch_width_um(spec, point);
        let mut row = format!("{},{:.3}", plain(point.vcm_v), width);
        let mut capacitances = String::new();
        for name in &names {
            let figures = switch::figures(&table(name)?.at(point.vcm_v)?, width, choice.pmos_ratio * width, PATHS);
            row += &format!(",{:.3}", figures.ron_ohm);
            capacitances += &format!(",{:.4e}", figures.c_rf_f);
        }
        let block_f = if point.vcm_v > 0.0 { dc_block_f(spec) } else { 0.0 };
        row += &format!("{capacitances},{:.4e},{:.0}\n", block_f, block_f / (kit::CMIM_F_PER_UM2 * kit::CMIM_BCS_FACTOR));
        study += &row;
    }
    Ok((nmos, pmos, predictions, study))
}

/// DC block whose reactance at the lowest LO stays a fraction of the source
fn dc_block_f(spec: &DesignSpec) -> f64 {
    1.0 / (2.0 * std::f64::consts::PI * spec.lo_min_hz * DC_BLOCK_REACTANCE * spec.source_ohm)
}

/// Tables the sizer reads, each swept at every corner
pub struct Tables<'a> {
    pub gmid: &'a [gmid::Table],
    pub switch: &'a [switch::Table],
    pub rppd: &'a [RppdFit],
}

/// The discharge match from the switch, gm/ID and rppd tables
struct MatchSizing {
    design: MatchDesign,
    predictions: Vec<Prediction>,
    rows: Vec<ZinPrediction>,
    offsets: String,
    ripple: String,
    carry: String,
    capacitors: String,
}

/// Gate capacitance of one gm input device at its operating point
fn input_gate_f(tables: &[gmid::Table], corner: &Corner, gm: &GmDesign) -> Result<f64, String> {
    let table = gmid::find(tables, "pmos", &corner.name)?;
    let point = table.curve(gm.input.l_um)?.at_id_per_um(gm.unit_current_a / 2.0 / gm.input.w_um())?;
    Ok(point.cgg_per_um * gm.input.w_um())
}

fn size_match(spec: &DesignSpec, limits: &Limits, tables: &Tables, nmos: &MosSize, pmos: &MosSize, gm: &GmDesign) -> Result<MatchSizing, String> {
    let choice = &spec.matching;
    let sample = Cmim::for_capacitance(choice.sample_f)?;
    let discharge = Cmim::for_capacitance(choice.discharge_f)?;
    let fit = |name: &str| tables.rppd.iter().find(|fit| fit.corner == name).ok_or(format!("no rppd fit at {name}"));
    let bias_l_um = fit("tt")?.length_for(choice.bias_ohm, BIAS_WIDTH_UM);

    // Elements at each corner
    let mut elements = Vec::new();
    for corner in &limits.corners {
        let table = tables.switch.iter().find(|table| table.corner == corner.name).ok_or(format!("no switch table at {}", corner.name))?;
        let point = table.at(spec.switch.vcm_v)?;
        let figures = switch::figures(&point, nmos.w_um(), pmos.w_um(), PATHS);
        let gate_f = input_gate_f(tables.gmid, corner, gm)?;
        // The gate loads give every path the gates of the largest group.
        let gates = spec.units_centre.max(spec.units_outer) as f64;
        let baseband_f = [sample.farad(corner) + gates * gate_f; PATHS];
        let rppd = fit(&corner.name)?.clone();
        let nmos_ohm = point.ron_n_ohm_um / nmos.w_um();
        let discharge_um = nmos.w_finger_um * choice.discharge_fingers as f64;
        let network = Network {
            source_ohm: spec.source_ohm,
            switch_ohm: figures.ron_ohm,
            shunt_f: figures.c_rf_f + choice.rf_bus_f + choice.gate_fringe_f,
            baseband_f,
            bias_ohm: rppd.ohm(BIAS_WIDTH_UM, bias_l_um),
            discharge_f: discharge.farad(corner),
            charge_switch_ohm: nmos_ohm,
            discharge_switch_ohm: point.ron_n_ohm_um / discharge_um,
            bank_ohm: 1.0,
            rpn_f: discharge_um * (point.c_on_n_per_um + (PATHS - 1) as f64 * point.c_off_n_per_um),
            edge_s: spec::LO_EDGE_S,
        };
        elements.push(CornerElements { corner: corner.clone(), network, rppd, ron_n_ohm_um: point.ron_n_ohm_um });
    }

    // Charge carried on rpn from one path to the next
    let typical_elements = elements.iter().find(|e| e.corner.name == "tt").ok_or("limits: no corner tt")?;
    let rpn_ratio = matching::rpn_ratio(typical_elements.network.rpn_f, typical_elements.network.discharge_f)?;

    // Bank and codes
    let top_fingers = BANK_LSB_FINGERS << (spec.rp_code_bits - 1);
    check_finger(nmos.w_finger_um, top_fingers).map_err(|error| format!("Rp bank switch: {error}"))?;
    let template = Bank {
        bits: spec.rp_code_bits,
        unit_w_um: 0.0,
        l_um: BANK_LENGTH_UM,
        lsb_fingers: BANK_LSB_FINGERS,
        finger_um: nmos.w_finger_um,
    };
    let frequencies = matching::table_frequencies(spec);
    let bank = matching::choose_bank(&elements, &template, &frequencies, spec.source_ohm)?;
    let mut predictions = Vec::new();
    for corner in &elements {
        for code in [1, (1 << bank.bits) - 1] {
            predictions.push(Prediction {
                name: "r_bank".into(),
                corner: corner.corner.name.clone(),
                unit: "ohm".into(),
                predicted: bank.code_ohm(code, &corner.rppd, corner.ron_n_ohm_um)?,
                tolerance: BANK_TOLERANCE,
                bias: [("code".to_string(), code as f64)].into(),
            });
        }
    }
    let mut codes = Vec::new();
    let mut rows = Vec::new();
    for &lo_hz in &frequencies {
        let code = matching::choose_code(&elements, &bank, lo_hz, spec.source_ohm)?;
        codes.push(CodeRow { lo_hz, code });
        rows.extend(matching::predict(&elements, &bank, code, lo_hz)?);
    }
    let mim_area_um2 = matching::mim_area(PATHS as f64 * (sample.area_um2() + discharge.area_um2()))?;
    let design = MatchDesign {
        sample,
        discharge,
        bias_w_um: BIAS_WIDTH_UM,
        bias_l_um,
        bank,
        rpn_ratio,
        mim_area_um2,
        codes,
    };

    // Offsets, ripple, carry-over and capacitors at the band's ends and middle
    let points = matching::band_points(spec);
    let weights = matching::output_weights(spec.units_outer, spec.units_centre);
    let (offsets, ripple) = matching::offset_study(&elements, &bank, &design, &points, &weights, spec.source_ohm)?;
    let carry = matching::carry_over(&elements, &bank, &design, &points)?;
    let capacitors = matching::capacitor_study(&elements, &design.sample, &points, spec.source_ohm)?;
    Ok(MatchSizing { design, rows, offsets, ripple, carry, capacitors, predictions })
}

/// Sizes from the gm/ID, switch and rppd tables
pub fn size(spec: &DesignSpec, limits: &Limits, tables: &Tables) -> Result<Sized, String> {
    let (gm, mut predictions) = size_gm(spec, limits, tables.gmid)?;
    let (switch_n, switch_p, switch_predictions, vcm_study) = size_switch(spec, limits, tables.switch)?;
    predictions.extend(switch_predictions);
    let matched = size_match(spec, limits, tables, &switch_n, &switch_p, &gm)?;
    predictions.extend(matched.predictions.iter().cloned());

    // Stack widths from the widest device and the tracks
    let switch_width = kit::to_pitch(
        kit::mos_leaf_width_um(switch_n.ng, switch_n.l_um)
            .max(kit::mos_leaf_width_um(switch_p.ng, switch_p.l_um))
            .max(kit::track_width_um(PATH_TRACKS))
            .max(CMIM_WIDTH_UM + 2.0 * CMIM_LEAF_MARGIN_UM),
    );
    let bank = &matched.design.bank;
    let bank_width = kit::to_pitch(
        kit::mos_leaf_width_um(bank.lsb_fingers << (bank.bits - 1), switch_n.l_um)
            .max(bank.unit_w_um + 2.0 * RPPD_LEAF_MARGIN_UM)
            .max(kit::track_width_um(BANK_TRACKS)),
    );
    let gm_width = kit::to_pitch(
        kit::mos_leaf_width_um(gm.input.ng, gm.input.l_um)
            .max(kit::mos_leaf_width_um(gm.tail.ng, gm.tail.l_um))
            .max(kit::track_width_um(GM_TRACKS)),
    );

    let gm_array = SiteMap::plan(spec.units_outer, spec.units_centre)?;
    let widths = Widths { switch: switch_width, gm: gm_width, bank: bank_width };
    let sizing = cells(spec, &gm, (&switch_n, &switch_p), &widths, gm_array, matched.design);
    Ok(Sized {
        sizing,
        predictions,
        vcm_study,
        gm_study: gm.study.clone(),
        match_rows: matched.rows,
        match_offsets: matched.offsets,
        match_ripple: matched.ripple,
        match_carry: matched.carry,
        match_capacitors: matched.capacitors,
    })
}

/// Leaves of a gm site, bottom to top, with its input leaf and the nets on vb, tail, inp, inn, outp and outn
fn gm_stack(input: &str, nets: [&str; 6]) -> Vec<Placement> {
    let [vb, tail, inp, inn, outp, outn] = nets;
    vec![
        place("gm_tap_n", "TAPWELL", &[("b", "vdd")], None),
        place("gm_tail", "MT", &[("g", vb), ("s", "vdd"), ("d", tail)], Some("vdd")),
        // Rising inp lowers the current of MINP, which drives outn, so the pair does not invert.
        place(input, "MINP", &[("g", inp), ("s", tail), ("d", outn)], Some("vdd")),
        place(input, "MINN", &[("g", inn), ("s", tail), ("d", outp)], Some("vdd")),
        // A well tie at each end keeps every pmos within the 20 um of latch-up rule LU.a.
        place("gm_tap_n", "TAPWELLTOP", &[("b", "vdd")], None),
    ]
}

/// Stack widths of the cells
struct Widths {
    switch: f64,
    gm: f64,
    bank: f64,
}

fn cells(spec: &DesignSpec, gm: &GmDesign, switch: (&MosSize, &MosSize), widths: &Widths, gm_array: SiteMap, matching: MatchDesign) -> Sizing {
    let (switch_width, gm_width) = (widths.switch, widths.gm);
    let mut leaves = BTreeMap::new();
    leaves.insert("sw_n".into(), mos_leaf("nmos", switch.0, switch_width));
    leaves.insert("sw_p".into(), mos_leaf("pmos", switch.1, switch_width));
    leaves.insert("sw_tap_p".into(), tap_leaf("ptap", switch_width));
    leaves.insert("sw_tap_n".into(), tap_leaf("ntap", switch_width));
    leaves.insert("gm_in".into(), mos_leaf("pmos", &gm.input, gm_width));
    leaves.insert("gm_tail".into(), mos_leaf("pmos", &gm.tail, gm_width));
    // The load leaf is as tall as the input leaf, so that a load site has the unit's outline and wells.
    let gate = mos_leaf("pmos", &gm.load, gm_width);
    leaves.insert("gm_gate".into(), LeafSpec { outline_finger_um: Some(gm.input.w_finger_um), ..gate });
    leaves.insert("gm_tap_n".into(), tap_leaf("ntap", gm_width));
    let mut cells = BTreeMap::new();
    cells.insert(
        "mixer_switch".into(),
        CellPlan {
            about: "complementary mixer switch from rf to one baseband node: nmos on lo, pmos on lob, in parallel".into(),
            ports: ["rf", "bb", "lo", "lob", "vdd", "vss"].map(String::from).to_vec(),
            stack: vec![
                place("sw_tap_p", "TAPSUB", &[("b", "vss")], None),
                place("sw_n", "MN", &[("g", "lo"), ("s", "rf"), ("d", "bb")], Some("vss")),
                place("sw_p", "MP", &[("g", "lob"), ("s", "rf"), ("d", "bb")], Some("vdd")),
                place("sw_tap_n", "TAPWELL", &[("b", "vdd")], None),
            ],
            tracks: tracks(&[
                ("vss", &[0]),
                ("lo", &[1]),
                ("rf", &[2, 3, 4, 5]),
                ("bb", &[6, 7, 8, 9]),
                ("lob", &[10]),
                ("vdd", &[11]),
            ]),
        },
    );
    cells.insert(
        sitemap::UNIT_CELL.into(),
        CellPlan {
            about: "unit cell of the harmonic-recombining gm array: pmos differential pair and pmos tail on the group's tail node".into(),
            ports: sitemap::UNIT_PORTS.map(String::from).to_vec(),
            stack: gm_stack("gm_in", ["vb", "tail", "inp", "inn", "outp", "outn"]),
            tracks: tracks(&[
                ("vdd", &[0]),
                ("vb", &[1]),
                ("tail", &[2, 3]),
                ("inp", &[4]),
                ("outn", &[5]),
                ("inn", &[6]),
                ("outp", &[7]),
            ]),
        },
    );

    // The dummy holds the unit's devices with every terminal on vdd, and its straps on the unit's tracks.
    cells.insert(
        sitemap::DUMMY_CELL.into(),
        CellPlan {
            about: "dummy site of the gm array: the unit's devices with gate, source, drain and tail on vdd".into(),
            ports: vec!["vdd".into()],
            stack: gm_stack("gm_in", ["vdd"; 6]),
            tracks: tracks(&[("vdd", &[0, 1, 2, 3, 4, 5, 6, 7])]),
        },
    );

    // The load holds the tail tied off and two load devices with source, drain and body on vdd, which
    // draw no current and keep the channel under the gate in strong inversion.
    cells.insert(
        sitemap::LOAD_CELL.into(),
        CellPlan {
            about: "gate load of the gm array: two pmos gates on one bb pair with their channel on vdd".into(),
            ports: sitemap::LOAD_PORTS.map(String::from).to_vec(),
            stack: gm_stack("gm_gate", ["vdd", "vdd", "inp", "inn", "vdd", "vdd"]),
            tracks: tracks(&[("vdd", &[0, 1, 2, 3, 5, 7]), ("inp", &[4]), ("inn", &[6])]),
        },
    );

    // Mixer path: the mixer switch's leaves, the two Cp switches and the capacitors
    let discharge_switch = MosSize { ng: spec.matching.discharge_fingers, ..*switch.0 };
    leaves.insert("sw_dis".into(), mos_leaf("nmos", &discharge_switch, switch_width));
    leaves.insert("cap_s".into(), passive_leaf("cmim", matching.sample.w_um, matching.sample.l_um, switch_width));
    leaves.insert("cap_p".into(), passive_leaf("cmim", matching.discharge.w_um, matching.discharge.l_um, switch_width));
    let mut path_stack = vec![
        place("sw_tap_p", "TAPSUB", &[("b", "vss")], None),
        place("sw_n", "MCP", &[("g", "lo"), ("s", "cp"), ("d", "bb")], Some("vss")),
        place("sw_dis", "MDIS", &[("g", "lo_discharge"), ("s", "rpn"), ("d", "cp")], Some("vss")),
        place("sw_tap_p", "TAPSUB2", &[("b", "vss")], None),
        place("sw_n", "MN", &[("g", "lo"), ("s", "rf"), ("d", "bb")], Some("vss")),
        place("sw_p", "MP", &[("g", "lob"), ("s", "rf"), ("d", "bb")], Some("vdd")),
        place("sw_tap_n", "TAPWELL", &[("b", "vdd")], None),
    ];
    for k in 1..=matching.sample.devices {
        path_stack.push(place("cap_s", &format!("CS{k}"), &[("plus", "bb"), ("minus", "vss")], None));
    }
    for k in 1..=matching.discharge.devices {
        path_stack.push(place("cap_p", &format!("CP{k}"), &[("plus", "cp"), ("minus", "vss")], None));
    }
    cells.insert(
        "mixer_path".into(),
        CellPlan {
            about: "one mixer path: the mixer switch, Cs on bb, Cp joined to bb in its phase and to rpn in the opposite phase".into(),
            ports: ["rf", "bb", "rpn", "lo", "lob", "lo_discharge", "vdd", "vss"].map(String::from).to_vec(),
            stack: path_stack,
            tracks: tracks(&[
                ("vss", &[0, 1]),
                ("lo", &[2]),
                ("lo_discharge", &[3]),
                ("rpn", &[4, 5, 6, 7]),
                ("cp", &[8, 9, 10, 11, 12, 13, 14, 15]),
                ("bb", &[16, 17, 18, 19, 20, 21, 22, 23]),
                ("rf", &[24, 25, 26, 27, 28, 29, 30, 31]),
                ("lob", &[32]),
                ("vdd", &[33, 34]),
            ]),
        },
    );

    // Rp bank: branch k is 2^k unit rppd from rpn to nk and an nmos from nk to vss on rpk
    let bank = &matching.bank;
    leaves.insert("rp_tap".into(), tap_leaf("ptap", widths.bank));
    leaves.insert("rp_r".into(), passive_leaf("rppd", bank.unit_w_um, bank.l_um, widths.bank));
    let mut bank_stack = vec![place("rp_tap", "TAPSUB0", &[("b", "vss")], None)];
    let mut bank_tracks: Vec<(String, Vec<u32>)> = vec![("vss".into(), vec![0]), ("rpn".into(), vec![1, 2])];
    for k in 0..bank.bits {
        let scale = 1u32 << k;
        let switch_leaf = format!("rp_sw{k}");
        let size = MosSize { w_finger_um: bank.finger_um, l_um: switch.0.l_um, ng: bank.lsb_fingers * scale };
        leaves.insert(switch_leaf.clone(), mos_leaf("nmos", &size, widths.bank));
        let node = format!("n{k}");
        let gate = format!("rp{k}");
        for copy in 0..scale {
            bank_stack.push(place("rp_r", &format!("R{k}_{copy}"), &[("a", "rpn"), ("b", &node)], Some("vss")));
        }
        bank_stack.push(place(&switch_leaf, &format!("M{k}"), &[("g", &gate), ("s", "vss"), ("d", &node)], Some("vss")));
        bank_stack.push(place("rp_tap", &format!("TAPSUB{}", k + 1), &[("b", "vss")], None));
        bank_tracks.push((node, vec![3 + k]));
        bank_tracks.push((gate, vec![3 + bank.bits + k]));
    }
    let mut bank_ports = vec!["rpn".to_string()];
    bank_ports.extend((0..bank.bits).map(|k| format!("rp{k}")));
    bank_ports.push("vss".into());
    cells.insert(
        "rp_bank".into(),
        CellPlan {
            about: "tunable Rp shared by the 8 discharge switches: binary rppd branches from rpn to vss, each switched by an nmos".into(),
            ports: bank_ports,
            stack: bank_stack,
            tracks: bank_tracks.into_iter().collect(),
        },
    );

    // Bias of rx_i: a bias resistor from each bb node to vss, then the reference that sets the gm tails.
    // The reference is a copy of the tail leaf, so it sits between two well ties like a gm site.
    leaves.insert("bias_tap_p".into(), tap_leaf("ptap", gm_width));
    leaves.insert("bias_r".into(), passive_leaf("rppd", matching.bias_w_um, matching.bias_l_um, gm_width));
    let mut bias_stack = vec![place("bias_tap_p", "TAPSUB", &[("b", "vss")], None)];
    let mut bias_tracks: Vec<(String, Vec<u32>)> = vec![("vss".into(), vec![0])];
    let mut bias_ports = Vec::new();
    for k in 0..PATHS {
        let node = format!("bb{k}");
        bias_stack.push(place("bias_r", &format!("R{k}"), &[("a", &node), ("b", "vss")], Some("vss")));
        bias_tracks.push((node.clone(), vec![1 + k as u32]));
        bias_ports.push(node);
    }
    bias_stack.extend([
        place("bias_tap_p", "TAPSUB2", &[("b", "vss")], None),
        place("gm_tap_n", "TAPWELL", &[("b", "vdd")], None),
        place("gm_tail", "MREF", &[("g", "ibias"), ("s", "vdd"), ("d", "ibias")], Some("vdd")),
        place("gm_tap_n", "TAPWELLTOP", &[("b", "vdd")], None),
    ]);
    bias_tracks.extend([("ibias".into(), vec![1 + PATHS as u32]), ("vdd".into(), vec![2 + PATHS as u32])]);
    bias_ports.extend(["ibias", "vdd", "vss"].map(String::from));
    cells.insert(
        BIAS_CELL.into(),
        CellPlan {
            about: "bias of rx_i: a bias resistor from each bb node to vss and the diode reference of the gm tails".into(),
            ports: bias_ports,
            stack: bias_stack,
            tracks: bias_tracks.into_iter().collect(),
        },
    );

    Sizing {
        generator: "mako size, from the gm/ID and switch tables".into(),
        kit: spec.kit.clone(),
        vdd_v: spec.vdd_v,
        source_ohm: spec.source_ohm,
        vcm_v: spec.switch.vcm_v,
        unit_current_a: gm.unit_current_a,
        gm_headroom_v: gm.headroom_v,
        track_pitch_um: kit::TRACK_PITCH_UM,
        leaves,
        cells,
        gm_array,
        matching,
    }
}

// --------------------------------------------------------------------------------------------------
// mako size
// --------------------------------------------------------------------------------------------------

/// Tables swept at every corner, then the sizes, predictions and studies written to OUT/size, and
/// sizing.json last, only when the predicted match meets the s11 limit
pub fn run(spec_path: &Path, limits_path: &Path, out: &Path) -> Result<(), String> {
    // An earlier run's design goes first, so that a refusal leaves none for the next step.
    files::remove_if_present(&sizing_path(out))?;
    let design = DesignSpec::load(spec_path)?;
    let limits = Limits::load(limits_path)?;
    let size_folder = out.join("size");
    let run_folder = size_folder.join("run");

    // Tables
    let mut lengths: Vec<f64> = gmid::SWEPT_LENGTHS_UM.to_vec();
    lengths.extend([design.gm.input_l_um, design.gm.tail_l_um]);
    lengths.sort_by(f64::total_cmp);
    lengths.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    let gmid_tables = gmid::sweep_all(&limits.corners, &lengths, &run_folder, &size_folder.join("gmid"))?;
    let fingers = (design.switch.nmos_fingers, design.switch.pmos_fingers);
    let switch_tables = switch::sweep_all(&limits.corners, design.switch.l_um, fingers, &run_folder, &size_folder.join("switch"))?;
    let rppd_fits = bank::sweep_rppd(&limits.corners, &run_folder)?;

    // Sizes and predictions
    let tables = Tables { gmid: &gmid_tables, switch: &switch_tables, rppd: &rppd_fits };
    let sized = size(&design, &limits, &tables).map_err(|error| format!("{}: {error}", spec_path.display()))?;
    sized.sizing.check()?;
    let text = serde_json::to_string_pretty(&sized.sizing).map_err(|error| error.to_string())? + "\n";
    files::write(&size_folder.join("predictions.csv"), predict::to_csv(&sized.predictions).as_bytes())?;
    files::write(&size_folder.join("vcm_study.csv"), sized.vcm_study.as_bytes())?;
    files::write(&size_folder.join("gm_study.csv"), sized.gm_study.as_bytes())?;
    files::write(&size_folder.join("rppd.csv"), bank::rppd_csv(&rppd_fits).as_bytes())?;
    files::write(&size_folder.join("match.csv"), matching::match_csv(&sized.match_rows, design.source_ohm).as_bytes())?;
    files::write(&size_folder.join("match_offsets.csv"), sized.match_offsets.as_bytes())?;
    files::write(&size_folder.join("match_ripple.csv"), sized.match_ripple.as_bytes())?;
    files::write(&size_folder.join("match_carry.csv"), sized.match_carry.as_bytes())?;
    files::write(&size_folder.join("match_capacitors.csv"), sized.match_capacitors.as_bytes())?;

    // Match held to the specification
    let s11_max_db = limits.row_max("s11", "dB")?;
    matching::check_s11(&sized.match_rows, design.source_ohm, s11_max_db)
        .map_err(|error| format!("{}: {error}; the tables are in {}, and no sizing.json was written", spec_path.display(), size_folder.display()))?;
    files::write(&sizing_path(out), text.as_bytes())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn slow() -> Corner {
        Corner::new("ss", "ss", 1.08, 85.0)
    }

    #[test]
    fn fingers_just_past_the_widest_and_narrowest() {
        assert_eq!(fingers_for(10.0, 0.5).unwrap(), MosSize { w_finger_um: 10.0, l_um: 0.5, ng: 1 });
        // 10.01 um in two fingers is 5.005 um each, up to 5.01 um on the 10 nm grid
        let two = fingers_for(10.01, 0.5).unwrap();
        assert_eq!(two.ng, 2);
        assert!((two.w_finger_um - 5.01).abs() < 1e-9);
        assert!(fingers_for(2.0, 0.5).is_ok());
        assert!(fingers_for(1.99, 0.5).unwrap_err().contains("1 fingers of 1.99 um"));
        assert!(fingers_for(320.0, 0.5).is_ok());
        assert!(fingers_for(320.01, 0.5).unwrap_err().contains("33 fingers"));
    }

    #[test]
    fn unit_current_by_hand() {
        // 5 mA less 10 % over 41 units and the reference: 107.1 uA, whole microamperes down
        assert!((unit_current(5.0, 0.1, 42) - 107e-6).abs() < 1e-12);
        assert!((unit_current(5.0, 0.0, 42) - 119e-6).abs() < 1e-12);
        assert!(unit_current(5.0, 0.1, 42) * 42.0 <= 4.5e-3);
    }

    #[test]
    fn switch_width_by_hand() {
        // 1 / 640 + 0.5 / 2560 S per um is 1.7578 mS per um, so 10 ohm needs 56.89 um of nmos
        let point = switch::Point {
            vcm_v: 0.0,
            ron_n_ohm_um: 640.0,
            ron_p_ohm_um: 2560.0,
            c_on_n_per_um: 0.0,
            c_off_n_per_um: 0.0,
            c_on_p_per_um: 0.0,
            c_off_p_per_um: 0.0,
        };
        let spec = DesignSpec::from_toml(include_str!("../../specs/rx_i.toml")).unwrap();
        assert_eq!((spec.switch.ron_ohm, spec.switch.pmos_ratio), (10.0, 0.5));
        assert!((switch_width_um(&spec, &point) - 1.0 / (10.0 * (1.0 / 640.0 + 0.5 / 2560.0))).abs() < 1e-9);
        assert!((switch_width_um(&spec, &point) - 56.889).abs() < 1e-3);
    }

    #[test]
    fn headroom_just_inside_and_just_past_zero() {
        assert!((headroom(&slow(), 0.0, 0.5, 0.57).unwrap() - 0.01).abs() < 1e-9);
        let error = headroom(&slow(), 0.0, 0.5, 0.59).unwrap_err();
        assert_eq!(error, "gm unit: no headroom at ss (1.08 V): vcm 0 V, input |Vgs| 0.5 V and tail saturation 0.59 V leave -0.01 V");
    }
}
