// ==================================================================================================
// matching.rs
// Discharge match model: corner elements, code table, Zin predictions and studies
// ==================================================================================================

use std::fmt::Write;

use crate::kit;
use crate::ngspice::Corner;
use crate::sizer::bank::{Bank, Cmim, MatchDesign, RppdFit, BANK_WIDTH_HIGH_UM, BANK_WIDTH_LOW_UM, BANK_WIDTH_STEP_UM};
use crate::sizer::plan::PATHS;
use crate::sizer::switched::{self, Complex, Network};
use crate::spec::{self, plain, DesignSpec};

// --------------------------------------------------------------------------------------------------
// Constants
// --------------------------------------------------------------------------------------------------

/// Tone of the match bench, above the LO
pub const TONE_OFFSET_HZ: f64 = 4e6;

/// Code table step over the LO band
pub const CODE_STEP_HZ:   f64 = 25e6;

/// MIM area budget of the I channel
pub const MIM_BUDGET_UM2: f64 = 250e3;

/// rpn capacitance allowed, as a fraction of Cp
pub const RPN_LIMIT:      f64 = 0.02;
/// Largest relative error of the predicted complex Zin against the match bench
pub const ZIN_TOLERANCE:  f64 = 0.20;
/// Bank resistances the code search evaluates, log spaced
const SEARCH_LOW_OHM:  f64 = 1.0;
const SEARCH_HIGH_OHM: f64 = 1000.0;
const SEARCH_POINTS:   usize = 49;
/// Offsets of the ripple prediction, from -4 to 4 MHz
const RIPPLE_STEP_HZ:  f64 = 0.5e6;

// --------------------------------------------------------------------------------------------------
// Limits of the design
// --------------------------------------------------------------------------------------------------

/// rpn's capacitance over Cp, refused above its limit
pub fn rpn_ratio(rpn_f: f64, discharge_f: f64) -> Result<f64, String> {
    let ratio = rpn_f / discharge_f;
    if !(ratio <= RPN_LIMIT) {
        return Err(format!("match: rpn carries {:.2} % of Cp, over {} %", ratio * 100.0, RPN_LIMIT * 100.0));
    }
    Ok(ratio)
}

/// MIM area, refused above the budget
pub fn mim_area(area_um2: f64) -> Result<f64, String> {
    if !(area_um2 <= MIM_BUDGET_UM2) {
        return Err(format!("match: {} um2 of MIM is over the {} um2 budget", plain(area_um2), plain(MIM_BUDGET_UM2)));
    }
    Ok(area_um2)
}

// --------------------------------------------------------------------------------------------------
// Design at each corner
// --------------------------------------------------------------------------------------------------

/// What the match model needs of one corner, beside the bank
#[derive(Debug, Clone, PartialEq)]
pub struct CornerElements {
    pub corner: Corner,
    /// Network with the bank left at 1 ohm, to be set per code
    pub network: Network,
    pub rppd: RppdFit,
    /// nmos Ron per um at vcm, for the bank's switches
    pub ron_n_ohm_um: f64,
}

impl CornerElements {
    pub fn with_bank(&self, bank_ohm: f64) -> Network {
        Network { bank_ohm, ..self.network.clone() }
    }
}

/// A predicted Zin at one LO, corner and code, with the transparency form beside it
#[derive(Debug, Clone, PartialEq)]
pub struct ZinPrediction {
    pub lo_hz: f64,
    pub corner: String,
    pub code: u32,
    pub bank_ohm: f64,
    pub zin: Complex,
    pub transparency: Complex,
}

pub const MATCH_HEADER: &str = "lo_hz,corner,code,bank_ohm,zin_re_ohm,zin_im_ohm,s11_db,transparency_re_ohm,transparency_im_ohm";

pub fn match_csv(rows: &[ZinPrediction], source_ohm: f64) -> String {
    let mut out = format!("{MATCH_HEADER}\n");
    for row in rows {
        writeln!(
            out,
            "{:.0},{},{},{:.3},{:.3},{:.3},{:.2},{:.3},{:.3}",
            row.lo_hz,
            row.corner,
            row.code,
            row.bank_ohm,
            row.zin.re,
            row.zin.im,
            switched::s11_db(row.zin, source_ohm),
            row.transparency.re,
            row.transparency.im
        )
        .unwrap();
    }
    out
}

/// Predicted Zin rows read back for the comparison
pub fn read_match_csv(text: &str, place: &str) -> Result<Vec<ZinPrediction>, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == MATCH_HEADER => {}
        _ => return Err(format!("{place}: line 1 is not '{MATCH_HEADER}'")),
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let at = format!("{place}: line {}", index + 1);
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 9 {
            return Err(format!("{at}: {} fields, not 9", fields.len()));
        }
        let number = |i: usize| -> Result<f64, String> {
            fields[i].trim().parse::<f64>().ok().filter(|v| v.is_finite()).ok_or(format!("{at}: '{}' is not a number", fields[i]))
        };
        rows.push(ZinPrediction {
            lo_hz: number(0)?,
            corner: fields[1].to_string(),
            code: fields[2].trim().parse().map_err(|_| format!("{at}: code '{}' is not a whole number", fields[2]))?,
            bank_ohm: number(3)?,
            zin: Complex::new(number(4)?, number(5)?),
            transparency: Complex::new(number(7)?, number(8)?),
        });
    }
    if rows.is_empty() {
        return Err(format!("{place}: no predictions"));
    }
    Ok(rows)
}

/// LO frequencies of the code table, from the band's low end in steps
pub fn table_frequencies(spec: &DesignSpec) -> Vec<f64> {
    let count = ((spec.lo_max_hz - spec.lo_min_hz) / CODE_STEP_HZ + 1e-6).floor() as usize;
    let mut frequencies: Vec<f64> = (0..=count).map(|i| spec.lo_min_hz + i as f64 * CODE_STEP_HZ).collect();
    if (frequencies.last().copied().unwrap_or(0.0) - spec.lo_max_hz).abs() > 1.0 {
        frequencies.push(spec.lo_max_hz);
    }
    frequencies
}

/// Refusal of a match whose predicted S11 misses the limit anywhere: each corner's missed LOs as runs
/// of the code table, and the worst point
pub fn check_s11(rows: &[ZinPrediction], source_ohm: f64, s11_max_db: f64) -> Result<(), String> {
    if rows.is_empty() {
        return Err("match: no predictions to hold to the s11 limit".into());
    }
    let mut figures = Vec::new();
    for row in rows {
        let s11 = switched::s11_db(row.zin, source_ohm);
        if !s11.is_finite() {
            return Err(format!("match: the predicted S11 at {} {} is not a number", row.corner, spec::quantity(row.lo_hz, "Hz")));
        }
        figures.push((row, s11));
    }
    let misses: Vec<&(&ZinPrediction, f64)> = figures.iter().filter(|(_, s11)| *s11 > s11_max_db).collect();
    // The first of equal worsts is named, since min_by keeps the first of equals.
    let Some((worst_row, worst_db)) = misses.iter().min_by(|a, b| b.1.total_cmp(&a.1)) else {
        return Ok(());
    };

    // Runs of neighbouring table rows, corner by corner in the order met
    let mut corners: Vec<&str> = Vec::new();
    for (row, _) in &figures {
        if !corners.contains(&row.corner.as_str()) {
            corners.push(&row.corner);
        }
    }
    let mut runs = Vec::new();
    for corner in corners {
        let mut points: Vec<(f64, bool)> =
            figures.iter().filter(|(row, _)| row.corner == corner).map(|(row, s11)| (row.lo_hz, *s11 > s11_max_db)).collect();
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        let mut start: Option<f64> = None;
        for (i, &(lo_hz, missed)) in points.iter().enumerate() {
            if missed && start.is_none() {
                start = Some(lo_hz);
            }
            let run_ends = missed && points.get(i + 1).map_or(true, |next| !next.1);
            if let (true, Some(low)) = (run_ends, start) {
                let span = if low == lo_hz { spec::quantity(low, "Hz") } else { spec::range(low, lo_hz, "Hz") };
                runs.push(format!("{corner} {span}"));
                start = None;
            }
        }
    }
    Err(format!(
        "match: the predicted S11 misses the limit of {} dB at {} of {} points ({}), worst {:.2} dB at {} {}",
        plain(s11_max_db),
        misses.len(),
        rows.len(),
        runs.join(", "),
        worst_db,
        worst_row.corner,
        spec::quantity(worst_row.lo_hz, "Hz")
    ))
}

/// Worst |Gamma| over the corners at one LO and code
fn worst_reflection(elements: &[CornerElements], bank: &Bank, code: u32, lo_hz: f64, source_ohm: f64) -> Result<f64, String> {
    let mut worst: f64 = 0.0;
    for corner in elements {
        let bank_ohm = bank.code_ohm(code, &corner.rppd, corner.ron_n_ohm_um)?;
        let zin = corner.with_bank(bank_ohm).input_impedance(lo_hz, lo_hz + TONE_OFFSET_HZ)?;
        worst = worst.max(switched::reflection(zin, source_ohm).abs());
    }
    Ok(worst)
}

/// |Gamma| against log bank resistance, sampled once per corner and LO
struct ReflectionCurve {
    log_ohm: Vec<f64>,
    reflection: Vec<f64>,
}

impl ReflectionCurve {
    fn at(&self, ohm: f64) -> f64 {
        let x = ohm.ln().clamp(self.log_ohm[0], *self.log_ohm.last().unwrap());
        let i = self.log_ohm.partition_point(|&value| value <= x).clamp(1, self.log_ohm.len() - 1);
        let fraction = (x - self.log_ohm[i - 1]) / (self.log_ohm[i] - self.log_ohm[i - 1]);
        self.reflection[i - 1] + (self.reflection[i] - self.reflection[i - 1]) * fraction
    }
}

/// Bank unit width whose best code at every LO leaves the least worst-corner |Gamma|
pub fn choose_bank(elements: &[CornerElements], template: &Bank, frequencies: &[f64], source_ohm: f64) -> Result<Bank, String> {
    let log_ohm: Vec<f64> = (0..SEARCH_POINTS)
        .map(|i| SEARCH_LOW_OHM.ln() + (SEARCH_HIGH_OHM / SEARCH_LOW_OHM).ln() * i as f64 / (SEARCH_POINTS - 1) as f64)
        .collect();
    let mut curves = Vec::new();
    for corner in elements {
        let mut per_lo = Vec::new();
        for &lo_hz in frequencies {
            let mut reflection = Vec::new();
            for &x in &log_ohm {
                let zin = corner.with_bank(x.exp()).input_impedance(lo_hz, lo_hz + TONE_OFFSET_HZ)?;
                reflection.push(switched::reflection(zin, source_ohm).abs());
            }
            per_lo.push(ReflectionCurve { log_ohm: log_ohm.clone(), reflection });
        }
        curves.push(per_lo);
    }

    let steps = ((BANK_WIDTH_HIGH_UM - BANK_WIDTH_LOW_UM) / BANK_WIDTH_STEP_UM).round() as u32;
    let mut best: Option<(f64, Bank)> = None;
    for step in 0..=steps {
        let bank = Bank { unit_w_um: BANK_WIDTH_LOW_UM + step as f64 * BANK_WIDTH_STEP_UM, ..*template };
        let mut worst_lo: f64 = 0.0;
        for lo_index in 0..frequencies.len() {
            let mut best_code = f64::INFINITY;
            for code in bank.codes() {
                let mut worst: f64 = 0.0;
                for (corner, per_lo) in elements.iter().zip(&curves) {
                    let ohm = bank.code_ohm(code, &corner.rppd, corner.ron_n_ohm_um)?;
                    worst = worst.max(per_lo[lo_index].at(ohm));
                }
                best_code = best_code.min(worst);
            }
            worst_lo = worst_lo.max(best_code);
        }
        if best.as_ref().map_or(true, |(value, _)| worst_lo < *value) {
            best = Some((worst_lo, bank));
        }
    }
    best.map(|(_, bank)| Bank { unit_w_um: (bank.unit_w_um / kit::DRAW_GRID_UM).round() * kit::DRAW_GRID_UM, ..bank })
        .ok_or("match: no bank width to choose from".into())
}

/// Code whose worst |Gamma| over the corners is least at one LO
pub fn choose_code(elements: &[CornerElements], bank: &Bank, lo_hz: f64, source_ohm: f64) -> Result<u32, String> {
    let mut best: Option<(f64, u32)> = None;
    for code in bank.codes() {
        let worst = worst_reflection(elements, bank, code, lo_hz, source_ohm)?;
        if best.map_or(true, |(value, _)| worst < value) {
            best = Some((worst, code));
        }
    }
    best.map(|(_, code)| code).ok_or("match: the bank has no codes".into())
}

/// Zin of every corner at one LO and code, with the transparency form beside it
pub fn predict(elements: &[CornerElements], bank: &Bank, code: u32, lo_hz: f64) -> Result<Vec<ZinPrediction>, String> {
    let tone_hz = lo_hz + TONE_OFFSET_HZ;
    let mut rows = Vec::new();
    for corner in elements {
        let bank_ohm = bank.code_ohm(code, &corner.rppd, corner.ron_n_ohm_um)?;
        let network = corner.with_bank(bank_ohm);
        rows.push(ZinPrediction {
            lo_hz,
            corner: corner.corner.name.clone(),
            code,
            bank_ohm,
            zin: network.input_impedance(lo_hz, tone_hz)?,
            transparency: switched::transparency_impedance(&network, lo_hz, tone_hz),
        });
    }
    Ok(rows)
}

// --------------------------------------------------------------------------------------------------
// Offsets, ripple and the baseband pole
// --------------------------------------------------------------------------------------------------

/// Output weights of the I channel on bb0..bb7 (outer groups 1, centre group sqrt(2) as 17 : 12)
pub fn output_weights(units_outer: u32, units_centre: u32) -> [f64; PATHS] {
    let (outer, centre) = (units_outer as f64, units_centre as f64);
    [centre, outer, 0.0, -outer, -centre, -outer, 0.0, outer]
}

/// |Gamma| and baseband gain over offsets, the ripple over +-4 MHz and the baseband pole
pub fn offset_study(
    elements: &[CornerElements],
    bank: &Bank,
    design: &MatchDesign,
    bench_frequencies: &[f64],
    weights: &[f64; PATHS],
    source_ohm: f64,
) -> Result<(String, String), String> {
    let mut offsets_csv = String::from("lo_hz,corner,code,offset_hz,s11_db,gain_db\n");
    let mut ripple_csv = String::from("lo_hz,corner,code,ripple_db,pole_hz,worst_s11_offset_hz\n");
    // A pole written >F lies above F, a quarter of the LO, where the search stops.
    for &lo_hz in bench_frequencies {
        let code = design.code_at(lo_hz)?;
        for corner in elements {
            let network = corner.with_bank(bank.code_ohm(code, &corner.rppd, corner.ron_n_ohm_um)?);
            let gain_db = |offset: f64| -> Result<(f64, f64), String> {
                let response = network.response(lo_hz, lo_hz + offset, weights)?;
                Ok((switched::s11_db(response.impedance, source_ohm), 20.0 * response.baseband.abs().log10()))
            };

            // Offsets from -4 to 4 MHz
            let count = (TONE_OFFSET_HZ / RIPPLE_STEP_HZ).round() as i32;
            let mut gains = Vec::new();
            let mut worst = (f64::NEG_INFINITY, 0.0);
            for i in -count..=count {
                let offset = i as f64 * RIPPLE_STEP_HZ;
                let (s11, gain) = gain_db(offset)?;
                gains.push(gain);
                if i >= 0 {
                    writeln!(offsets_csv, "{:.0},{},{code},{:.0},{:.2},{:.3}", lo_hz, corner.corner.name, offset, s11, gain).unwrap();
                }
                if s11 > worst.0 {
                    worst = (s11, offset);
                }
            }
            let ripple = gains.iter().copied().fold(f64::NEG_INFINITY, f64::max) - gains.iter().copied().fold(f64::INFINITY, f64::min);

            // Pole: the positive offset 3 dB below the gain at the LO, by bisection up to a quarter of the LO
            let centre = gain_db(0.0)?.1;
            let (mut low, mut high) = (0.0, lo_hz / 4.0);
            let pole = if gain_db(high)?.1 > centre - 3.0 {
                format!(">{high:.4e}")
            } else {
                for _ in 0..30 {
                    let middle = (low + high) / 2.0;
                    if gain_db(middle)?.1 > centre - 3.0 {
                        low = middle;
                    } else {
                        high = middle;
                    }
                }
                format!("{:.4e}", (low + high) / 2.0)
            };
            writeln!(ripple_csv, "{:.0},{},{code},{:.3},{pole},{:.0}", lo_hz, corner.corner.name, ripple, worst.1).unwrap();
        }
    }
    Ok((offsets_csv, ripple_csv))
}

/// Cs and Cp the capacitor study compares
pub const STUDY_SAMPLE_F:    [f64; 3] = [6e-12, 10e-12, 15e-12];
pub const STUDY_DISCHARGE_F: [f64; 3] = [15e-12, 20e-12, 25e-12];

/// The design spec's lowest, middle and highest LO
pub fn band_points(spec: &DesignSpec) -> [f64; 3] {
    [spec.lo_min_hz, (spec.lo_min_hz + spec.lo_max_hz) / 2.0, spec.lo_max_hz]
}

/// Best worst-corner S11 at each LO for other Cs and Cp, over bank resistances held equal at every
/// corner
pub fn capacitor_study(elements: &[CornerElements], sample: &Cmim, frequencies: &[f64], source_ohm: f64) -> Result<String, String> {
    let mut out = String::from("sample_f,discharge_f,mim_area_um2,lo_hz,best_s11_db,bank_ohm\n");
    let log_ohm: Vec<f64> = (0..SEARCH_POINTS)
        .map(|i| SEARCH_LOW_OHM.ln() + (SEARCH_HIGH_OHM / SEARCH_LOW_OHM).ln() * i as f64 / (SEARCH_POINTS - 1) as f64)
        .collect();
    for &sample_f in &STUDY_SAMPLE_F {
        for &discharge_f in &STUDY_DISCHARGE_F {
            let (other_sample, other_discharge) = (Cmim::for_capacitance(sample_f)?, Cmim::for_capacitance(discharge_f)?);
            let area = PATHS as f64 * (other_sample.area_um2() + other_discharge.area_um2());
            let variants: Vec<Network> = elements
                .iter()
                .map(|corner| {
                    let mut network = corner.network.clone();
                    let change = other_sample.farad(&corner.corner) - sample.farad(&corner.corner);
                    for value in network.baseband_f.iter_mut() {
                        *value += change;
                    }
                    network.discharge_f = other_discharge.farad(&corner.corner);
                    network
                })
                .collect();
            for &lo_hz in frequencies {
                let mut best = (f64::INFINITY, 0.0);
                for &x in &log_ohm {
                    let mut worst: f64 = 0.0;
                    for network in &variants {
                        let zin = Network { bank_ohm: x.exp(), ..network.clone() }.input_impedance(lo_hz, lo_hz + TONE_OFFSET_HZ)?;
                        worst = worst.max(switched::reflection(zin, source_ohm).abs());
                    }
                    if worst < best.0 {
                        best = (worst, x.exp());
                    }
                }
                writeln!(out, "{sample_f:e},{discharge_f:e},{area:.0},{lo_hz:.0},{:.2},{:.2}", 20.0 * best.0.log10(), best.1).unwrap();
            }
        }
    }
    Ok(out)
}

/// Zin with rpn's own capacitance and with it taken away (1 fF), at the bench's LO points
pub fn carry_over(elements: &[CornerElements], bank: &Bank, design: &MatchDesign, bench_frequencies: &[f64]) -> Result<String, String> {
    let mut out = String::from("lo_hz,corner,code,rpn_f,zin_re_ohm,zin_im_ohm,without_re_ohm,without_im_ohm,shift_ohm\n");
    for &lo_hz in bench_frequencies {
        let code = design.code_at(lo_hz)?;
        for corner in elements {
            let network = corner.with_bank(bank.code_ohm(code, &corner.rppd, corner.ron_n_ohm_um)?);
            let without = Network { rpn_f: 1e-15, ..network.clone() };
            let tone = lo_hz + TONE_OFFSET_HZ;
            let (with_rpn, bare) = (network.input_impedance(lo_hz, tone)?, without.input_impedance(lo_hz, tone)?);
            writeln!(
                out,
                "{:.0},{},{code},{:.4e},{:.3},{:.3},{:.3},{:.3},{:.3}",
                lo_hz,
                corner.corner.name,
                network.rpn_f,
                with_rpn.re,
                with_rpn.im,
                bare.re,
                bare.im,
                (with_rpn - bare).abs()
            )
            .unwrap();
        }
    }
    Ok(out)
}

// --------------------------------------------------------------------------------------------------
// Comparison with the match bench
// --------------------------------------------------------------------------------------------------

/// One bench run read from signoff's values: corner, LO and its printed figures
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub corner: String,
    pub lo_hz: f64,
    pub zin: Complex,
    pub s11_db: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub measured: Measured,
    pub predicted: ZinPrediction,
    pub error: f64,
    pub transparency_error: f64,
}

impl Comparison {
    pub fn zin_passes(&self) -> bool {
        self.error <= ZIN_TOLERANCE
    }

    /// The predicted code matches when the bench reads S11 under the row's limit
    pub fn code_matches(&self, s11_max_db: f64) -> bool {
        self.measured.s11_db < s11_max_db
    }
}

/// Bench runs of the schematic from signoff's values.csv (row,where,value,unit,netlist), where each
/// place reads "CORNER flo=HZ" and holds s11, zin_re and zin_im
pub fn read_values(text: &str, place: &str) -> Result<Vec<Measured>, String> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == "row,where,value,unit,netlist" => {}
        _ => return Err(format!("{place}: line 1 is not 'row,where,value,unit,netlist'")),
    }
    let mut found: Vec<(String, f64, [Option<f64>; 3])> = Vec::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let at = format!("{place}: line {}", index + 1);
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            return Err(format!("{at}: {} fields, not 5", fields.len()));
        }
        let slot = match fields[0] {
            "s11" => 0,
            "zin_re" => 1,
            "zin_im" => 2,
            _ => continue,
        };
        if fields[4].trim() != "schematic" {
            continue;
        }
        let value: f64 = fields[2].trim().parse().ok().filter(|v: &f64| v.is_finite()).ok_or(format!("{at}: '{}' is not a number", fields[2]))?;
        let mut words = fields[1].split_whitespace();
        let corner = words.next().ok_or(format!("{at}: no corner in '{}'", fields[1]))?.to_string();
        let lo_hz = words
            .find_map(|word| word.strip_prefix("flo="))
            .and_then(|text| text.parse::<f64>().ok())
            .ok_or(format!("{at}: no flo=HZ in '{}'", fields[1]))?;
        let entry = match found.iter_mut().find(|(c, f, _)| *c == corner && (*f - lo_hz).abs() < 1.0) {
            Some(entry) => entry,
            None => {
                found.push((corner, lo_hz, [None; 3]));
                found.last_mut().unwrap()
            }
        };
        if entry.2[slot].replace(value).is_some() {
            return Err(format!("{at}: {} given twice at {}", fields[0], fields[1]));
        }
    }
    let mut measured = Vec::new();
    for (corner, lo_hz, values) in found {
        let [Some(s11_db), Some(re), Some(im)] = values else {
            return Err(format!("{place}: {corner} flo={lo_hz} lacks one of s11, zin_re and zin_im"));
        };
        measured.push(Measured { corner, lo_hz, zin: Complex::new(re, im), s11_db });
    }
    if measured.is_empty() {
        return Err(format!("{place}: no schematic runs of the match bench"));
    }
    Ok(measured)
}

/// Each measured point against the prediction of the same corner and LO
pub fn compare(measured: &[Measured], predicted: &[ZinPrediction]) -> Result<Vec<Comparison>, String> {
    if measured.is_empty() {
        return Err("match: no bench runs to compare".into());
    }
    let mut out = Vec::new();
    for point in measured {
        let row = predicted
            .iter()
            .find(|row| row.corner == point.corner && (row.lo_hz - point.lo_hz).abs() < 1.0)
            .ok_or(format!("match: no prediction at {} and {} Hz", point.corner, plain(point.lo_hz)))?;
        let error = (row.zin - point.zin).abs() / point.zin.abs();
        let transparency_error = (row.transparency - point.zin).abs() / point.zin.abs();
        out.push(Comparison { measured: point.clone(), predicted: row.clone(), error, transparency_error });
    }
    Ok(out)
}

/// Comparison as CSV, and the points that missed: the Zin tolerance first, then the predicted code's S11
pub fn comparison_report(comparisons: &[Comparison], s11_max_db: f64) -> (String, Vec<String>) {
    let mut report =
        String::from("corner,lo_hz,code,zin_re_ohm,zin_im_ohm,s11_db,predicted_re_ohm,predicted_im_ohm,error,transparency_error,outcome\n");
    let mut misses = Vec::new();
    for comparison in comparisons {
        let (measured, predicted) = (&comparison.measured, &comparison.predicted);
        let outcome = match (comparison.zin_passes(), comparison.code_matches(s11_max_db)) {
            (true, true) => "pass",
            (false, _) => "zin miss",
            (true, false) => "code miss",
        };
        if outcome != "pass" {
            misses.push(format!("{outcome} at {} {} Hz", measured.corner, measured.lo_hz));
        }
        writeln!(
            report,
            "{},{:.0},{},{:.3},{:.3},{:.2},{:.3},{:.3},{:.4},{:.4},{outcome}",
            measured.corner,
            measured.lo_hz,
            predicted.code,
            measured.zin.re,
            measured.zin.im,
            measured.s11_db,
            predicted.zin.re,
            predicted.zin.im,
            comparison.error,
            comparison.transparency_error
        )
        .unwrap();
    }
    (report, misses)
}

/// The worst comparison: largest Zin error
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().max_by(|a, b| a.error.total_cmp(&b.error))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fit(sheet: f64) -> RppdFit {
        RppdFit { corner: "tt".into(), head_ohm_um: 70.0, sheet_ohm: sheet }
    }

    fn bank() -> Bank {
        Bank { bits: 4, unit_w_um: 1.0, l_um: 1.0, lsb_fingers: 4, finger_um: 5.0 }
    }

    fn measured(corner: &str, lo_hz: f64, zin: Complex) -> Measured {
        Measured { corner: corner.into(), lo_hz, zin, s11_db: switched::s11_db(zin, 50.0) }
    }

    fn predicted(corner: &str, lo_hz: f64, zin: Complex) -> ZinPrediction {
        ZinPrediction { lo_hz, corner: corner.into(), code: 8, bank_ohm: 20.0, zin, transparency: zin }
    }

    #[test]
    fn zin_just_inside_and_just_past_twenty_percent() {
        // |50 - j0| measured; predictions 9.9 and 10.1 ohm away
        let bench = [measured("tt", 300e6, Complex::new(50.0, 0.0))];
        let inside = compare(&bench, &[predicted("tt", 300e6, Complex::new(50.0, 9.9))]).unwrap();
        assert!(inside[0].zin_passes());
        let past = compare(&bench, &[predicted("tt", 300e6, Complex::new(50.0, -10.1))]).unwrap();
        assert!(!past[0].zin_passes());
    }

    #[test]
    fn the_worst_comparison_is_found_in_either_order() {
        let bench = [measured("tt", 100e6, Complex::new(50.0, 0.0)), measured("ss", 100e6, Complex::new(40.0, -10.0))];
        let near = [predicted("tt", 100e6, Complex::new(51.0, 0.0)), predicted("ss", 100e6, Complex::new(30.0, -10.0))];
        let first = compare(&bench, &near).unwrap();
        assert_eq!(worst(&first).unwrap().measured.corner, "ss");
        let reversed: Vec<Measured> = bench.iter().rev().cloned().collect();
        let second = compare(&reversed, &near).unwrap();
        assert_eq!(worst(&second).unwrap().measured.corner, "ss");
    }

    #[test]
    fn a_point_without_a_prediction_or_no_points_fail() {
        let bench = [measured("ff", 300e6, Complex::new(50.0, 0.0))];
        let error = compare(&bench, &[predicted("tt", 300e6, Complex::new(50.0, 0.0))]).unwrap_err();
        assert!(error.contains("no prediction at ff"), "{error}");
        assert!(compare(&[], &[predicted("tt", 300e6, Complex::new(50.0, 0.0))]).is_err());
    }

    #[test]
    fn code_match_just_either_side_of_the_limit() {
        let at = |db: f64| Comparison {
            measured: Measured { corner: "tt".into(), lo_hz: 1e8, zin: Complex::real(50.0), s11_db: db },
            predicted: predicted("tt", 1e8, Complex::real(50.0)),
            error: 0.0,
            transparency_error: 0.0,
        };
        assert!(at(-10.01).code_matches(-10.0));
        assert!(!at(-9.99).code_matches(-10.0));
    }

    #[test]
    fn the_report_names_a_zin_miss_and_a_code_miss() {
        let bench = [measured("tt", 300e6, Complex::new(50.0, 0.0)), measured("ss", 300e6, Complex::new(100.0, 0.0))];
        let near = [predicted("tt", 300e6, Complex::new(50.0, 10.5)), predicted("ss", 300e6, Complex::new(100.0, 0.0))];
        let (report, misses) = comparison_report(&compare(&bench, &near).unwrap(), -10.0);
        assert_eq!(misses, ["zin miss at tt 300000000 Hz", "code miss at ss 300000000 Hz"]);
        assert_eq!(report.lines().count(), 3);
    }

    #[test]
    fn match_csv_reads_back_and_garbled_rows_fail() {
        let rows = [predicted("tt", 300e6, Complex::new(48.5, -12.25))];
        let back = read_match_csv(&match_csv(&rows, 50.0), "m.csv").unwrap();
        assert_eq!(back[0].zin, Complex::new(48.5, -12.25));
        assert!(read_match_csv("lo_hz,corner\n", "m.csv").unwrap_err().contains("line 1"));
        let text = format!("{MATCH_HEADER}\n300000000,tt,8,20,4x,1,1,1,1\n");
        assert!(read_match_csv(&text, "m.csv").unwrap_err().contains("'4x' is not a number"));
        assert!(read_match_csv(&format!("{MATCH_HEADER}\n"), "m.csv").unwrap_err().contains("no predictions"));
    }

    const VALUES: &str = "row,where,value,unit,netlist
s11,tt flo=300000000.0,-17.02403977,dB,schematic
zin_re,tt flo=300000000.0,43.503349931,ohm,schematic
zin_im,tt flo=300000000.0,-11.57287562,ohm,schematic
s11,ss flo=100000000.0,-15,dB,schematic
zin_re,ss flo=100000000.0,55,ohm,schematic
zin_im,ss flo=100000000.0,-20,ohm,schematic
";

    #[test]
    fn signoff_values_read_by_corner_and_lo() {
        let measured = read_values(VALUES, "values.csv").unwrap();
        assert_eq!(measured.len(), 2);
        assert_eq!((measured[0].corner.as_str(), measured[0].lo_hz), ("tt", 300e6));
        assert_eq!(measured[0].zin, Complex::new(43.503349931, -11.57287562));
        assert_eq!((measured[1].corner.as_str(), measured[1].s11_db), ("ss", -15.0));
    }

    #[test]
    fn signoff_values_missing_a_figure_garbled_or_empty_fail() {
        let short = VALUES.replace("zin_im,ss flo=100000000.0,-20,ohm,schematic\n", "");
        assert!(read_values(&short, "v.csv").unwrap_err().contains("ss flo=100000000 lacks one of"));
        let garbled = VALUES.replace("-17.02403977", "-17.0x");
        assert!(read_values(&garbled, "v.csv").unwrap_err().contains("'-17.0x' is not a number"));
        let no_lo = VALUES.replace("tt flo=300000000.0,-17", "tt,-17");
        assert!(read_values(&no_lo, "v.csv").is_err());
        assert!(read_values("row,where,value,unit,netlist\n", "v.csv").unwrap_err().contains("no schematic runs"));
        assert!(read_values("", "v.csv").unwrap_err().contains("line 1"));
        let twice = format!("{VALUES}s11,tt flo=300000000.0,-17,dB,schematic\n");
        assert!(read_values(&twice, "v.csv").unwrap_err().contains("given twice"));
    }

    fn elements(corner: &str, switch_ohm: f64) -> CornerElements {
        let network = Network {
            source_ohm: 50.0,
            switch_ohm,
            shunt_f: 0.75e-12,
            baseband_f: [12.5e-12; PATHS],
            bias_ohm: 20e3,
            discharge_f: 20e-12,
            charge_switch_ohm: 7.2,
            discharge_switch_ohm: 14.4,
            bank_ohm: 1.0,
            rpn_f: 0.24e-12,
            edge_s: spec::LO_EDGE_S,
        };
        CornerElements { corner: Corner::new(corner, corner, 1.2, 27.0), network, rppd: fit(257.0), ron_n_ohm_um: 640.0 }
    }

    #[test]
    fn the_worst_corner_and_the_least_code_in_either_order() {
        // A 7 ohm and a 14 ohm switch: the worse corner sets each code's figure whichever comes first
        let (low, high) = (elements("tt", 7.0), elements("ss", 14.0));
        let bank = Bank { unit_w_um: 4.7, finger_um: 5.46, ..bank() };
        let lo_hz = 300e6;
        let one = |element: &CornerElements, code: u32| {
            let network = element.with_bank(bank.code_ohm(code, &element.rppd, element.ron_n_ohm_um).unwrap());
            switched::reflection(network.input_impedance(lo_hz, lo_hz + TONE_OFFSET_HZ).unwrap(), 50.0).abs()
        };
        let forward = [low.clone(), high.clone()];
        let backward = [high.clone(), low.clone()];
        for code in [1, 7, 15] {
            let expected = one(&low, code).max(one(&high, code));
            assert_eq!(worst_reflection(&forward, &bank, code, lo_hz, 50.0).unwrap(), expected);
            assert_eq!(worst_reflection(&backward, &bank, code, lo_hz, 50.0).unwrap(), expected);
        }
        let chosen = choose_code(&forward, &bank, lo_hz, 50.0).unwrap();
        assert_eq!(choose_code(&backward, &bank, lo_hz, 50.0).unwrap(), chosen);
        let least = bank.codes().map(|code| worst_reflection(&forward, &bank, code, lo_hz, 50.0).unwrap()).fold(f64::INFINITY, f64::min);
        assert_eq!(worst_reflection(&forward, &bank, chosen, lo_hz, 50.0).unwrap(), least);
    }

    #[test]
    fn rpn_and_mim_area_just_inside_and_just_past_their_limits() {
        assert!(rpn_ratio(0.399e-12, 20e-12).is_ok());
        assert_eq!(rpn_ratio(0.401e-12, 20e-12).unwrap_err(), "match: rpn carries 2.01 % of Cp, over 2 %");
        assert!(rpn_ratio(f64::NAN, 20e-12).is_err());
        assert!(mim_area(249_999.0).is_ok());
        assert!(mim_area(250_001.0).unwrap_err().contains("over the 250000 um2 budget"));
    }

    #[test]
    fn the_reflection_curve_interpolates_in_log_resistance() {
        let curve = ReflectionCurve { log_ohm: vec![1f64.ln(), 100f64.ln()], reflection: vec![0.2, 0.4] };
        assert!((curve.at(10.0) - 0.3).abs() < 1e-12);
        assert_eq!(curve.at(0.5), 0.2);
        assert_eq!(curve.at(1000.0), 0.4);
    }

    #[test]
    fn the_table_spans_the_band() {
        let spec = DesignSpec::from_toml(include_str!("../../specs/rx_i.toml")).unwrap();
        let frequencies = table_frequencies(&spec);
        assert_eq!(frequencies.len(), 17);
        assert_eq!((frequencies[0], frequencies[16]), (100e6, 500e6));
    }

    /// Real Zin above 50 ohm whose S11 is the given figure
    fn at_s11(corner: &str, lo_hz: f64, s11_db: f64) -> ZinPrediction {
        let gamma = 10f64.powf(s11_db / 20.0);
        predicted(corner, lo_hz, Complex::new(50.0 * (1.0 + gamma) / (1.0 - gamma), 0.0))
    }

    #[test]
    fn s11_just_inside_and_just_past_the_limit() {
        let inside = [at_s11("tt", 300e6, -10.01), at_s11("ss", 300e6, -25.0)];
        assert_eq!(check_s11(&inside, 50.0, -10.0), Ok(()));
        let past = [at_s11("tt", 300e6, -9.99), at_s11("ss", 300e6, -25.0)];
        let error = check_s11(&past, 50.0, -10.0).unwrap_err();
        assert_eq!(error, "match: the predicted S11 misses the limit of -10 dB at 1 of 2 points (tt 300 MHz), worst -9.99 dB at tt 300 MHz");
    }

    #[test]
    fn s11_misses_run_by_corner_and_the_worst_in_either_order() {
        let rows = [
            at_s11("tt", 100e6, -9.0),
            at_s11("tt", 125e6, -8.0),
            at_s11("tt", 150e6, -12.0),
            at_s11("tt", 175e6, -9.5),
            at_s11("ss", 100e6, -11.0),
            at_s11("ss", 125e6, -5.0),
        ];
        let error = check_s11(&rows, 50.0, -10.0).unwrap_err();
        assert!(error.contains("at 4 of 6 points (tt 100 to 125 MHz, tt 175 MHz, ss 125 MHz), worst -5.00 dB at ss 125 MHz"), "{error}");
        let reversed: Vec<ZinPrediction> = rows.iter().rev().cloned().collect();
        let error = check_s11(&reversed, 50.0, -10.0).unwrap_err();
        assert!(error.contains("(ss 125 MHz, tt 100 to 125 MHz, tt 175 MHz), worst -5.00 dB at ss 125 MHz"), "{error}");
        let equal = [at_s11("tt", 100e6, -8.0), at_s11("ff", 200e6, -8.0)];
        assert!(check_s11(&equal, 50.0, -10.0).unwrap_err().ends_with("worst -8.00 dB at tt 100 MHz"));
    }

    #[test]
    fn s11_check_of_no_rows_or_a_garbled_zin_fails() {
        assert!(check_s11(&[], 50.0, -10.0).unwrap_err().contains("no predictions"));
        let garbled = [predicted("tt", 300e6, Complex::new(f64::NAN, 0.0))];
        assert_eq!(check_s11(&garbled, 50.0, -10.0).unwrap_err(), "match: the predicted S11 at tt 300 MHz is not a number");
    }

    #[test]
    fn the_capacitor_study_takes_the_band_s_ends_and_middle() {
        let spec = DesignSpec::from_toml(include_str!("../../specs/rx_i.toml")).unwrap();
        assert_eq!(band_points(&spec), [100e6, 300e6, 500e6]);
        let narrow = DesignSpec { lo_min_hz: 150e6, lo_max_hz: 350e6, ..spec };
        assert_eq!(band_points(&narrow), [150e6, 250e6, 350e6]);
    }
}
