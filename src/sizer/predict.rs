// ==================================================================================================
// predict.rs
// Sizer predictions checked against ngspice
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::files;
use crate::limits::Limits;
use crate::ngspice::{self, Corner};
use crate::sizer::gmid::{model, vector};
use crate::sizer::plan::PATHS;
use crate::sizer::sizing::Sizing;
use crate::spec::plain;

// --------------------------------------------------------------------------------------------------
// predictions.csv
// --------------------------------------------------------------------------------------------------

/// A figure the sizer predicts, with the bias the check simulates it at
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub name: String,
    pub corner: String,
    pub unit: String,
    pub predicted: f64,
    /// Largest relative error that passes
    pub tolerance: f64,
    pub bias: BTreeMap<String, f64>,
}

const HEADER: &str = "name,corner,unit,predicted,tolerance,bias";

/// Names the check can simulate
pub const NAMES: [&str; 5] = ["gm_input", "gm_tail", "ron_switch", "c_rf_switches", "r_bank"];

pub fn to_csv(predictions: &[Prediction]) -> String {
    let mut out = format!("{HEADER}\n");
    for prediction in predictions {
        let bias: Vec<String> = prediction.bias.iter().map(|(key, value)| format!("{key}={value:e}")).collect();
        writeln!(
            out,
            "{},{},{},{:.6e},{},{}",
            prediction.name,
            prediction.corner,
            prediction.unit,
            prediction.predicted,
            plain(prediction.tolerance),
            bias.join(" ")
        )
        .unwrap();
    }
    out
}

pub fn read_csv(path: &Path) -> Result<Vec<Prediction>, String> {
    let text = files::read_text(path)?;
    let place = path.display();
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == HEADER => {}
        _ => return Err(format!("{place}: line 1 is not '{HEADER}'")),
    }
    let mut predictions = Vec::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let at = format!("{place}: line {}", index + 1);
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 6 {
            return Err(format!("{at}: {} fields, not 6", fields.len()));
        }
        if !NAMES.contains(&fields[0]) {
            return Err(format!("{at}: unknown prediction '{}'", fields[0]));
        }
        let number = |text: &str, what: &str| -> Result<f64, String> {
            text.trim()
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or(format!("{at}: {what} '{text}' is not a number"))
        };
        let mut bias = BTreeMap::new();
        for pair in fields[5].split_whitespace() {
            let (key, value) = pair.split_once('=').ok_or(format!("{at}: bias '{pair}' is not KEY=VALUE"))?;
            bias.insert(key.to_string(), number(value, key)?);
        }
        predictions.push(Prediction {
            name: fields[0].into(),
            corner: fields[1].into(),
            unit: fields[2].into(),
            predicted: number(fields[3], "predicted")?,
            tolerance: number(fields[4], "tolerance")?,
            bias,
        });
    }
    if predictions.is_empty() {
        return Err(format!("{place}: no predictions"));
    }
    Ok(predictions)
}

// --------------------------------------------------------------------------------------------------
// Check decks
// --------------------------------------------------------------------------------------------------

fn bias(prediction: &Prediction, key: &str) -> Result<f64, String> {
    prediction.bias.get(key).copied().ok_or(format!("{} at {}: no bias {key}", prediction.name, prediction.corner))
}

/// Operating point of one sized device at the predicted bias; prints gm and id
pub fn gm_deck(name: &str, corner: &Corner, device: (&str, f64, f64, u32), vgs_v: f64, vds_v: f64) -> String {
    let (polarity, w_um, l_um, ng) = device;
    let sources = format!("VG gate 0 {}\nVD drain 0 {}\n", plain(vgs_v), plain(vds_v));
    let circuit = format!("XDUT drain gate 0 0 {} w={}u l={}u ng={ng} m=1\n", model(polarity), plain(w_um), plain(l_um));
    let analysis = format!(
        "op\nlet gm = {}\nlet id = abs({})\nprint gm\nprint id\n",
        vector("XDUT", polarity, "gm"),
        vector("XDUT", polarity, "ids")
    );
    ngspice::Deck { name, about: "gm of a sized device at its predicted bias", sources, circuit, analysis, includes: "" }.text(corner)
}

/// Ron from rf to bb with 1 mV across; the circuit joins rf to bb between lo, lob, vdd and 0
pub fn ron_deck(name: &str, corner: &Corner, circuit: &str, includes: &str, vcm_v: f64) -> String {
    let sources = format!(
        "VDD vdd 0 {vdd}\nVLO lo 0 {vdd}\nVLOB lob 0 0\nVRF rf 0 {}\nVBB bb 0 {}\n",
        plain(vcm_v + 0.001),
        plain(vcm_v),
        vdd = plain(corner.vdd_v)
    );
    let analysis = "op\nlet ron = 1m / abs(i(VBB))\nprint ron\n".to_string();
    let about = "Ron of the mixer switch with 1 mV across";
    ngspice::Deck { name, about, sources, circuit: circuit.to_string(), analysis, includes }.text(corner)
}

/// rf node capacitance from the imaginary part of its admittance at one frequency
pub fn capacitance_deck(name: &str, corner: &Corner, circuit: &str, includes: &str, vcm_v: f64, frequency_hz: f64) -> String {
    let mut sources = format!("VDD vdd 0 {}\nVRF rf 0 dc {} ac 1\n", plain(corner.vdd_v), plain(vcm_v));
    for path in 0..PATHS {
        let (lo, lob) = if path == 0 { (corner.vdd_v, 0.0) } else { (0.0, corner.vdd_v) };
        writeln!(sources, "VLO{path} lo{path} 0 {}\nVLOB{path} lob{path} 0 {}\nVBB{path} bb{path} 0 {}", plain(lo), plain(lob), plain(vcm_v))
            .unwrap();
    }
    let analysis = format!(
        "ac lin 1 {frequency} {frequency}\nlet c_rf = -imag(i(VRF)) / (2 * pi * {frequency})\nprint c_rf\n",
        frequency = plain(frequency_hz)
    );
    let about = "rf node capacitance of the switches, path 0 on";
    ngspice::Deck { name, about, sources, circuit: circuit.to_string(), analysis, includes }.text(corner)
}

/// Rp bank resistance at one code, 1 mV from rpn to vss
pub fn bank_deck(name: &str, corner: &Corner, includes: &str, code: u32, bits: u32) -> String {
    let mut sources = String::from("VRPN rpn 0 0.001\n");
    let mut gates = Vec::new();
    for k in 0..bits {
        let on = code & (1 << k) != 0;
        writeln!(sources, "VRP{k} rp{k} 0 {}", if on { plain(corner.vdd_v) } else { "0".into() }).unwrap();
        gates.push(format!("rp{k}"));
    }
    let circuit = format!("XBANK rpn {} 0 rp_bank\n", gates.join(" "));
    let analysis = "op\nlet r_bank = 1m / abs(i(VRPN))\nprint r_bank\n".to_string();
    let about = "Rp bank resistance at one code with 1 mV across";
    ngspice::Deck { name, about, sources, circuit, analysis, includes }.text(corner)
}

/// The eight mixer switches at rf, path 0 on
fn switch_bank() -> String {
    (0..PATHS).map(|path| format!("XS{path} rf bb{path} lo{path} lob{path} vdd 0 mixer_switch\n")).collect()
}

/// Deck and the figure it prints for one prediction
fn check_deck(prediction: &Prediction, corner: &Corner, sizing: &Sizing, netlists: &Path) -> Result<(String, String, &'static str), String> {
    let name = format!("{}_{}", prediction.name, prediction.corner);
    let include = format!(".include {}\n", netlists.join("mixer_switch.spice").display());
    match prediction.name.as_str() {
        "gm_input" | "gm_tail" => {
            let leaf_name = if prediction.name == "gm_input" { "gm_in" } else { "gm_tail" };
            let leaf = sizing.leaves.get(leaf_name).ok_or(format!("sizing: no leaf {leaf_name}"))?;
            let (Some(w_finger), Some(l), Some(ng)) = (leaf.w_finger_um, leaf.l_um, leaf.ng) else {
                return Err(format!("sizing: leaf {leaf_name} lacks its size"));
            };
            let device = (leaf.kind.as_str(), w_finger * ng as f64, l, ng);
            let text = gm_deck(&name, corner, device, bias(prediction, "vgs_v")?, bias(prediction, "vds_v")?);
            Ok((name, text, "gm"))
        }
        "ron_switch" => {
            let circuit = "XS rf bb lo lob vdd 0 mixer_switch\n";
            Ok((name.clone(), ron_deck(&name, corner, circuit, &include, bias(prediction, "vcm_v")?), "ron"))
        }
        "c_rf_switches" => {
            let text = capacitance_deck(
                &name,
                corner,
                &switch_bank(),
                &include,
                bias(prediction, "vcm_v")?,
                bias(prediction, "frequency_hz")?,
            );
            Ok((name, text, "c_rf"))
        }
        "r_bank" => {
            let code = bias(prediction, "code")?;
            let name = format!("{name}_code{code}");
            let includes = format!(".include {}\n{}", netlists.join("rp_bank.spice").display(), corner.passive_libraries());
            Ok((name.clone(), bank_deck(&name, corner, &includes, code as u32, sizing.matching.bank.bits), "r_bank"))
        }
        other => Err(format!("unknown prediction '{other}'")),
    }
}

// --------------------------------------------------------------------------------------------------
// Comparison
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub prediction: Prediction,
    pub measured: f64,
    /// Relative to the simulated figure
    pub error: f64,
}

impl Outcome {
    pub fn new(prediction: Prediction, measured: f64) -> Outcome {
        let error = if measured != 0.0 { (prediction.predicted - measured).abs() / measured.abs() } else { f64::INFINITY };
        Outcome { prediction, measured, error }
    }

    pub fn passes(&self) -> bool {
        self.error <= self.prediction.tolerance
    }
}

/// Largest error of each prediction name over its corners
pub fn worst(outcomes: &[Outcome]) -> BTreeMap<String, &Outcome> {
    let mut worst: BTreeMap<String, &Outcome> = BTreeMap::new();
    for outcome in outcomes {
        let entry = worst.entry(outcome.prediction.name.clone()).or_insert(outcome);
        if outcome.error > entry.error {
            *entry = outcome;
        }
    }
    worst
}

pub fn report(outcomes: &[Outcome]) -> String {
    let mut out = String::from("name,corner,unit,predicted,simulated,error_percent,tolerance_percent,verdict\n");
    for outcome in outcomes {
        writeln!(
            out,
            "{},{},{},{:.4e},{:.4e},{:.2},{},{}",
            outcome.prediction.name,
            outcome.prediction.corner,
            outcome.prediction.unit,
            outcome.prediction.predicted,
            outcome.measured,
            outcome.error * 100.0,
            plain(outcome.prediction.tolerance * 100.0),
            if outcome.passes() { "pass" } else { "MISS" }
        )
        .unwrap();
    }
    out
}

/// Every prediction simulated in RUN_FOLDER; the comparison goes to RUN_FOLDER/compare.csv
pub fn check(predictions: &[Prediction], limits: &Limits, sizing: &Sizing, netlists: &Path, run_folder: &Path) -> Result<Vec<Outcome>, String> {
    let netlists = netlists.canonicalize().map_err(|error| format!("cannot read {}: {}", netlists.display(), files::reason(&error)))?;
    let mut outcomes = Vec::new();
    for prediction in predictions {
        let corner = limits.corner(&prediction.corner)?;
        let (name, text, figure) = check_deck(prediction, corner, sizing, &netlists)?;
        let log = ngspice::run(run_folder, &name, &text)?;
        let measured = ngspice::figure(&log, figure, &format!("{name}.sp"))?;
        outcomes.push(Outcome::new(prediction.clone(), measured));
    }
    files::write(&run_folder.join("compare.csv"), report(&outcomes).as_bytes())?;
    Ok(outcomes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/predictions").join(name)
    }

    fn prediction(name: &str, corner: &str, predicted: f64, tolerance: f64) -> Prediction {
        Prediction { name: name.into(), corner: corner.into(), unit: "S".into(), predicted, tolerance, bias: BTreeMap::new() }
    }

    #[test]
    fn each_tolerance_just_inside_and_just_past() {
        for (name, tolerance) in [("gm_input", 0.05), ("ron_switch", 0.10), ("c_rf_switches", 0.15)] {
            let inside = Outcome::new(prediction(name, "tt", 1.0 + tolerance * 0.98, tolerance), 1.0);
            let past = Outcome::new(prediction(name, "tt", 1.0 + tolerance * 1.02, tolerance), 1.0);
            let below = Outcome::new(prediction(name, "tt", 1.0 - tolerance * 1.02, tolerance), 1.0);
            assert!(inside.passes(), "{name}");
            assert!(!past.passes() && !below.passes(), "{name}");
        }
        assert!(!Outcome::new(prediction("gm_tail", "tt", 1.0, 0.05), 0.0).passes());
    }

    #[test]
    fn the_worst_corner_is_found_in_either_order() {
        let small = Outcome::new(prediction("gm_tail", "tt", 1.03, 0.05), 1.0);
        let large = Outcome::new(prediction("gm_tail", "ss", 1.08, 0.05), 1.0);
        let other = Outcome::new(prediction("gm_input", "ff", 0.99, 0.05), 1.0);
        for outcomes in [vec![small.clone(), large.clone(), other.clone()], vec![large.clone(), other.clone(), small.clone()]] {
            let found = worst(&outcomes);
            assert_eq!(found["gm_tail"].prediction.corner, "ss");
            assert_eq!(found["gm_input"].prediction.corner, "ff");
        }
    }

    #[test]
    fn predictions_survive_a_round_trip() {
        let mut one = prediction("c_rf_switches", "ss", 1.234567e-12, 0.15);
        one.bias.insert("vcm_v".into(), 0.0);
        one.bias.insert("frequency_hz".into(), 5e8);
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/predictions");
        let path = folder.join("round_trip.csv");
        files::write(&path, to_csv(&[one.clone()]).as_bytes()).unwrap();
        assert_eq!(read_csv(&path).unwrap(), [one]);
    }

    #[test]
    fn missing_garbled_and_unknown_predictions_fail() {
        let missing = read_csv(&case("no_such_file.csv")).unwrap_err();
        assert!(missing.ends_with("no_such_file.csv: no such file"), "{missing}");
        let header = read_csv(&case("wrong_header.csv")).unwrap_err();
        assert!(header.ends_with("wrong_header.csv: line 1 is not 'name,corner,unit,predicted,tolerance,bias'"), "{header}");
        let garbled = read_csv(&case("garbled_number.csv")).unwrap_err();
        assert!(garbled.ends_with("garbled_number.csv: line 3: predicted '1.2e-3x' is not a number"), "{garbled}");
        let short = read_csv(&case("short_line.csv")).unwrap_err();
        assert!(short.ends_with("short_line.csv: line 2: 5 fields, not 6"), "{short}");
        let unknown = read_csv(&case("unknown_name.csv")).unwrap_err();
        assert!(unknown.ends_with("unknown_name.csv: line 2: unknown prediction 'gm_cascode'"), "{unknown}");
        let empty = read_csv(&case("header_only.csv")).unwrap_err();
        assert!(empty.ends_with("header_only.csv: no predictions"), "{empty}");
    }

    // ----------------------------------------------------------------------------------------------
    // Method checks on known loads (these run ngspice)
    // ----------------------------------------------------------------------------------------------

    fn typical() -> Corner {
        Corner::new("tt", "tt", 1.2, 27.0)
    }

    fn run_folder(name: &str) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/method").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn the_ron_deck_reads_a_12_ohm_resistor() {
        let text = ron_deck("ron_method", &typical(), "RKNOWN rf bb 12\n", "", 0.0);
        let log = ngspice::run(&run_folder("ron"), "ron_method", &text).unwrap();
        let ron = ngspice::figure(&log, "ron", "ron_method.sp").unwrap();
        assert!((ron - 12.0).abs() < 0.01, "{ron}");
    }

    #[test]
    fn the_capacitance_deck_reads_1_pf_beside_a_resistor() {
        // 1 pF to ground and 50 ohm from rf to bb0: only the capacitor adds to the imaginary part
        let circuit = "CKNOWN rf 0 1p\nRKNOWN rf bb0 50\n";
        let text = capacitance_deck("c_method", &typical(), circuit, "", 0.0, 500e6);
        let log = ngspice::run(&run_folder("c"), "c_method", &text).unwrap();
        let capacitance = ngspice::figure(&log, "c_rf", "c_method.sp").unwrap();
        assert!((capacitance - 1e-12).abs() < 1e-15, "{capacitance}");
    }
}
