// ==================================================================================================
// reduction.rs
// Magic's netlist against the reduced one in ngspice
// ==================================================================================================

use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::bench::OUTPUT_V;
use crate::files;
use crate::netlist;
use crate::ngspice::{self, Corner};
use crate::reduce::{self, MAGIC_HEADER, REDUCED_HEADER};
use crate::sizer::plan::PATHS;
use crate::sizer::predict;
use crate::sizer::sizing::Sizing;
use crate::spec::plain;

// --------------------------------------------------------------------------------------------------
// Settings
// --------------------------------------------------------------------------------------------------

/// Largest relative difference of the reduced netlist's figure from Magic's
pub const DC_TOLERANCE:    f64 = 0.001;   // drain currents and differential gm
pub const RON_TOLERANCE:   f64 = 0.001;
/// Each sigma of 400 samples spreads about 3.5 %, and the merged device draws its length once
pub const SIGMA_TOLERANCE: f64 = 0.15;

pub const SAMPLES:         u32 = 400;
pub const SEED:            u32 = 11;
/// Input of each side in the offset sweep, so the difference steps by twice this
pub const SWEEP_STEP_V:    f64 = 1e-3;
pub const GM_HZ:           f64 = 1e3;
pub const ADMITTANCE_HZ:   f64 = 500e6;

/// The two forms of a cell's extracted netlist
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Form {
    Magic,
    Reduced,
}

impl Form {
    pub fn name(self) -> &'static str {
        match self {
            Form::Magic => "magic",
            Form::Reduced => "reduced",
        }
    }

    fn folder(self) -> &'static str {
        match self {
            Form::Magic => "extracted",
            Form::Reduced => "reduced",
        }
    }

    fn header(self) -> &'static str {
        match self {
            Form::Magic => MAGIC_HEADER,
            Form::Reduced => REDUCED_HEADER,
        }
    }
}

/// FOLDER's netlist of CELL in this form, by its absolute path; its first line must name the form
pub fn netlist_path(folder: &Path, cell: &str, form: Form) -> Result<PathBuf, String> {
    let path = folder.join(form.folder()).join(format!("{cell}.spice"));
    reduce::check_header(&files::read_text(&path)?, cell, form.header(), &path.display().to_string())?;
    path.canonicalize().map_err(|error| format!("cannot read {}: {}", path.display(), files::reason(&error)))
}

// --------------------------------------------------------------------------------------------------
// Decks
// --------------------------------------------------------------------------------------------------

/// One gm_unit biased as in rx_i: tail from a diode reference, inputs at vcm, outputs held
fn unit_sources(corner: &Corner, sizing: &Sizing) -> String {
    format!(
        "\
VDD vdd 0 {vdd}
VUNIT vunit 0 {vdd}
IBIAS vb 0 {bias}
VCOMMON common 0 {vcm}
VINP inp common dc 0 ac 0.5
EINN inn common inp common -1
VOUTP outp 0 {out}
VOUTN outn 0 {out}
",
        vdd = plain(corner.vdd_v),
        bias = plain(sizing.unit_current_a),
        vcm = plain(sizing.vcm_v),
        out = plain(OUTPUT_V),
    )
}

fn unit_circuit(sizing: &Sizing) -> Result<String, String> {
    Ok(format!("XREF vb vb vdd vdd {}\nXDUT inp inn outp outn tail vb vunit gm_unit\n", netlist::reference_device(sizing)?))
}

/// Drain currents of the pair and the tail at the operating point, and the differential gm
pub fn unit_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path) -> Result<String, String> {
    let analysis = format!(
        "\
op
let id_outp = i(VOUTP)
let id_outn = i(VOUTN)
let id_tail = -i(VUNIT)
print id_outp
print id_outn
print id_tail
ac lin 1 {frequency} {frequency}
let gm_diff = abs(i(VOUTP) - i(VOUTN))
print gm_diff
",
        frequency = plain(GM_HZ)
    );
    let deck = ngspice::Deck {
        name,
        about: "DC currents and differential gm of one gm_unit",
        sources: unit_sources(corner, sizing),
        circuit: unit_circuit(sizing)?,
        analysis,
        includes: &format!(".include {}\n", netlist.display()),
    };
    Ok(deck.text(corner))
}

/// Offset of one gm_unit over SAMPLES draws of the kit's mismatch, in one run
pub fn monte_carlo_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path) -> Result<String, String> {
    let step = plain(SWEEP_STEP_V * 1e3);
    let analysis = format!(
        "\
* ngspice 45 drew other samples on every run with set rndseed, so the seed is set by setseed.
* remcirc goes before each mc_source, since every re-sourced circuit otherwise stays in memory.
setseed {SEED}
let samples = {SAMPLES}
let offsets = vector(samples)
let index = 0
while index < samples
  remcirc
  mc_source
  dc VINP -{step}m {step}m {step}m
  let difference = i(VOUTP) - i(VOUTN)
  let slope = (difference[2] - difference[0]) / (4 * {step}m)
  let offsets[index] = -difference[1] / slope
  let index = index + 1
end

* Spread
let samples_run = index
let mean_offset = mean(offsets)
let sigma_offset = sqrt(mean((offsets - mean_offset)^2) * samples / (samples - 1))
print samples_run
print mean_offset
print sigma_offset
"
    );
    let deck = ngspice::Deck {
        name,
        about: "Input offset of one gm_unit over the kit's mismatch",
        sources: unit_sources(corner, sizing),
        circuit: unit_circuit(sizing)?,
        analysis,
        includes: &format!(".include {}\n", netlist.display()),
    };
    Ok(deck.text(&corner.with_mismatch()))
}

/// mixer_path with its switch on and the discharge switch off; rpn held at vcm
fn path_circuit() -> &'static str {
    "XPATH rf bb rpn lo lob discharge vdd 0 mixer_path\nVDISCHARGE discharge 0 0\n"
}

pub fn ron_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path) -> String {
    let circuit = format!("{}VRPN rpn 0 {}\n", path_circuit(), plain(sizing.vcm_v));
    let includes = format!(".include {}\n{}", netlist.display(), corner.passive_libraries());
    predict::ron_deck(name, corner, &circuit, &includes, sizing.vcm_v)
}

/// Admittance into rf, switch on or off, with bb and cp as in the path and every other node at DC
pub fn admittance_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path, on: bool) -> String {
    let (lo, lob) = if on { (corner.vdd_v, 0.0) } else { (0.0, corner.vdd_v) };
    let sources = format!(
        "VDD vdd 0 {vdd}\nVLO lo 0 {lo}\nVLOB lob 0 {lob}\nVRPN rpn 0 {vcm}\nVRF rf 0 dc {vcm} ac 1\n",
        vdd = plain(corner.vdd_v),
        lo = plain(lo),
        lob = plain(lob),
        vcm = plain(sizing.vcm_v)
    );
    let analysis = format!(
        "\
ac lin 1 {frequency} {frequency}
let y_rf = -i(VRF)
let g_rf = real(y_rf)
let c_rf = imag(y_rf) / (2 * pi * {frequency})
print g_rf
print c_rf
",
        frequency = plain(ADMITTANCE_HZ)
    );
    let deck = ngspice::Deck {
        name,
        about: if on { "rf-port admittance of one mixer path, switch on" } else { "rf-port admittance of one mixer path, switch off" },
        sources,
        circuit: path_circuit().to_string(),
        analysis,
        includes: &format!(".include {}\n{}", netlist.display(), corner.passive_libraries()),
    };
    deck.text(corner)
}

// --------------------------------------------------------------------------------------------------
// Logs
// --------------------------------------------------------------------------------------------------

/// Named figures of a run's log, each of which must be there
pub fn read_figures(log: &Path, names: &[&str]) -> Result<Vec<f64>, String> {
    let text = files::read_text(log)?;
    names.iter().map(|name| ngspice::figure(&text, name, &log.display().to_string())).collect()
}

/// Mean and sigma of the offset; a run cut short fails
pub fn read_spread(log: &Path) -> Result<(f64, f64), String> {
    let figures = read_figures(log, &["samples_run", "mean_offset", "sigma_offset"])?;
    if figures[0] != SAMPLES as f64 {
        return Err(format!("{}: {} samples run, not {SAMPLES}", log.display(), figures[0]));
    }
    Ok((figures[1], figures[2]))
}

// --------------------------------------------------------------------------------------------------
// Comparison
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub name: String,
    pub unit: String,
    pub magic: f64,
    pub reduced: f64,
    pub tolerance: f64,
}

impl Comparison {
    pub fn new(name: &str, unit: &str, magic: f64, reduced: f64, tolerance: f64) -> Comparison {
        Comparison { name: name.into(), unit: unit.into(), magic, reduced, tolerance }
    }

    /// Relative to Magic's figure
    pub fn error(&self) -> f64 {
        if self.magic != 0.0 {
            (self.reduced - self.magic).abs() / self.magic.abs()
        } else {
            f64::INFINITY
        }
    }

    pub fn passes(&self) -> bool {
        self.error() <= self.tolerance
    }
}

/// The comparison nearest its tolerance, or furthest past it
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().max_by(|a, b| (a.error() / a.tolerance).total_cmp(&(b.error() / b.tolerance)))
}

pub fn report(comparisons: &[Comparison]) -> String {
    let mut out = String::from("name,unit,magic,reduced,error_percent,tolerance_percent,verdict\n");
    for comparison in comparisons {
        writeln!(
            out,
            "{},{},{:.6e},{:.6e},{:.4},{},{}",
            comparison.name,
            comparison.unit,
            comparison.magic,
            comparison.reduced,
            comparison.error() * 100.0,
            plain(comparison.tolerance * 100.0),
            if comparison.passes() { "pass" } else { "MISS" }
        )
        .unwrap();
    }
    out
}

/// rf admittance of one path in both forms at ADMITTANCE_HZ, as conductance and capacitance
#[derive(Debug, Clone, PartialEq)]
pub struct Admittance {
    pub magic_on: (f64, f64),
    pub reduced_on: (f64, f64),
    pub magic_off: (f64, f64),
    pub reduced_off: (f64, f64),
}

impl Admittance {
    /// Magic's capacitance less the reduced one on rf, where one path is on and the others off
    pub fn difference_f(&self) -> f64 {
        (self.magic_on.1 - self.reduced_on.1) + (PATHS - 1) as f64 * (self.magic_off.1 - self.reduced_off.1)
    }

    /// The sizer's allowance covers the difference
    pub fn within(&self, allowance_f: f64) -> bool {
        self.difference_f() <= allowance_f
    }

    pub fn forms(&self) -> [(&'static str, (f64, f64)); 4] {
        [
            ("magic_on", self.magic_on),
            ("reduced_on", self.reduced_on),
            ("magic_off", self.magic_off),
            ("reduced_off", self.reduced_off),
        ]
    }

    pub fn report(&self) -> String {
        let mut out = String::from("form,g_rf_s,c_rf_f\n");
        for (form, (conductance, capacitance)) in self.forms() {
            writeln!(out, "{form},{conductance:.6e},{capacitance:.6e}").unwrap();
        }
        writeln!(out, "one_on_seven_off_magic_less_reduced,,{:.6e}", self.difference_f()).unwrap();
        out
    }
}

pub struct Outcome {
    pub comparisons: Vec<Comparison>,
    pub admittance: Admittance,
    /// Mean offset of Magic's netlist and of the reduced one
    pub mean_offsets: (f64, f64),
    /// Each run's name and its wall time in seconds
    pub runs: Vec<(String, f64)>,
}

/// Every deck of both forms, run one after another in FOLDER/check/reduction
pub fn check(sizing: &Sizing, corner: &Corner, folder: &Path) -> Result<Outcome, String> {
    let run_folder = folder.join("check").join("reduction");
    let mut runs = Vec::new();
    let mut run = |name: String, deck: String| -> Result<PathBuf, String> {
        let start = Instant::now();
        ngspice::run(&run_folder, &name, &deck)?;
        runs.push((name.clone(), start.elapsed().as_secs_f64()));
        Ok(run_folder.join(format!("{name}.log")))
    };

    let mut unit = Vec::new();
    let mut ron = Vec::new();
    let mut spread = Vec::new();
    let mut admittance = Vec::new();
    let mut admittance_off = Vec::new();
    for form in [Form::Magic, Form::Reduced] {
        let gm_unit = netlist_path(folder, "gm_unit", form)?;
        let mixer_path = netlist_path(folder, "mixer_path", form)?;
        let name = |what: &str| format!("{what}_{}", form.name());

        let log = run(name("unit"), unit_deck(&name("unit"), corner, sizing, &gm_unit)?)?;
        unit.push(read_figures(&log, &["id_outp", "id_outn", "id_tail", "gm_diff"])?);
        let log = run(name("ron"), ron_deck(&name("ron"), corner, sizing, &mixer_path))?;
        ron.push(read_figures(&log, &["ron"])?[0]);
        let log = run(name("admittance_on"), admittance_deck(&name("admittance_on"), corner, sizing, &mixer_path, true))?;
        let figures = read_figures(&log, &["g_rf", "c_rf"])?;
        admittance.push((figures[0], figures[1]));
        let log = run(name("admittance_off"), admittance_deck(&name("admittance_off"), corner, sizing, &mixer_path, false))?;
        let figures = read_figures(&log, &["g_rf", "c_rf"])?;
        admittance_off.push((figures[0], figures[1]));
        let log = run(name("offset"), monte_carlo_deck(&name("offset"), corner, sizing, &gm_unit)?)?;
        spread.push(read_spread(&log)?);
    }

    let mut comparisons = Vec::new();
    for (index, (name, unit_name)) in [("id_outp", "A"), ("id_outn", "A"), ("id_tail", "A"), ("gm_diff", "S")].into_iter().enumerate() {
        comparisons.push(Comparison::new(name, unit_name, unit[0][index], unit[1][index], DC_TOLERANCE));
    }
    comparisons.push(Comparison::new("ron", "ohm", ron[0], ron[1], RON_TOLERANCE));
    comparisons.push(Comparison::new("sigma_offset", "V", spread[0].1, spread[1].1, SIGMA_TOLERANCE));

    let admittance = Admittance { magic_on: admittance[0], reduced_on: admittance[1], magic_off: admittance_off[0], reduced_off: admittance_off[1] };
    files::write(&run_folder.join("compare.csv"), report(&comparisons).as_bytes())?;
    files::write(&run_folder.join("admittance.csv"), admittance.report().as_bytes())?;
    Ok(Outcome { comparisons, admittance, mean_offsets: (spread[0].0, spread[1].0), runs })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/reduction").join(name)
    }

    #[test]
    fn each_tolerance_just_inside_and_just_past() {
        for tolerance in [DC_TOLERANCE, RON_TOLERANCE, SIGMA_TOLERANCE] {
            assert!(Comparison::new("t", "A", 1.0, 1.0 + 0.98 * tolerance, tolerance).passes(), "{tolerance}");
            assert!(Comparison::new("t", "A", 1.0, 1.0 - 0.98 * tolerance, tolerance).passes(), "{tolerance}");
            assert!(!Comparison::new("t", "A", 1.0, 1.0 + 1.02 * tolerance, tolerance).passes(), "{tolerance}");
            assert!(!Comparison::new("t", "A", 1.0, 1.0 - 1.02 * tolerance, tolerance).passes(), "{tolerance}");
        }
        assert!(!Comparison::new("t", "A", 0.0, 0.0, DC_TOLERANCE).passes());
    }

    #[test]
    fn the_worst_is_found_in_either_order() {
        let near = Comparison::new("id_tail", "A", 1.0, 1.0009, DC_TOLERANCE);
        let far = Comparison::new("sigma_offset", "V", 1.0, 1.10, SIGMA_TOLERANCE);
        let small = Comparison::new("ron", "ohm", 1.0, 1.0001, RON_TOLERANCE);
        for list in [vec![near.clone(), far.clone(), small.clone()], vec![small.clone(), far.clone(), near.clone()]] {
            assert_eq!(worst(&list).unwrap().name, "id_tail");
        }
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn missing_garbled_and_short_logs_fail() {
        let missing = read_figures(&case("no_such_run.log"), &["ron"]).unwrap_err();
        assert!(missing.ends_with("no_such_run.log: no such file"), "{missing}");
        let garbled = read_figures(&case("unit_garbled.txt"), &["id_outp", "id_outn", "id_tail", "gm_diff"]).unwrap_err();
        assert!(garbled.ends_with("unit_garbled.txt: ngspice printed no id_tail"), "{garbled}");
        let short = read_spread(&case("offset_short.txt")).unwrap_err();
        assert!(short.ends_with("offset_short.txt: 399 samples run, not 400"), "{short}");
    }

    #[test]
    fn a_netlist_of_the_other_form_or_none_fails() {
        let wrong = netlist_path(&case(""), "gm_unit", Form::Magic).unwrap_err();
        assert!(wrong.ends_with("gm_unit.spice: line 1 is not '* gm_unit, extracted by Magic'"), "{wrong}");
        let missing = netlist_path(&case(""), "gm_unit", Form::Reduced).unwrap_err();
        assert!(missing.ends_with("reduced/gm_unit.spice: no such file"), "{missing}");
    }

    fn sizing() -> Sizing {
        let mut sizing: Sizing = serde_json::from_str(include_str!("../tests/cases/tile/sizing.json")).unwrap();
        sizing.leaves.insert("gm_tail".into(), sizing.leaves["mos"].clone());
        sizing
    }

    #[test]
    fn the_offset_deck_draws_the_kit_mismatch_from_a_fixed_seed() {
        let sizing = sizing();
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let deck = monte_carlo_deck("offset", &corner, &sizing, Path::new("/cells/gm_unit.spice")).unwrap();
        assert!(deck.contains(".lib cornerMOSlv.lib mos_tt_mismatch\n"), "{deck}");
        assert!(deck.contains("\nsetseed 11\nlet samples = 400\n"));
        assert!(deck.contains("XREF vb vb vdd vdd sg13_lv_pmos w="));
        assert!(unit_deck("unit", &corner, &sizing, Path::new("/cells/gm_unit.spice")).unwrap().contains(".lib cornerMOSlv.lib mos_tt\n"));
    }

    #[test]
    fn the_fringe_allowance_just_either_side() {
        // 30 fF on and 20 fF off a path: 30 + 7 x 20 = 170 fF on rf
        let admittance = Admittance {
            magic_on: (0.0, 1.030e-12),
            reduced_on: (0.0, 1.000e-12),
            magic_off: (0.0, 0.520e-12),
            reduced_off: (0.0, 0.500e-12),
        };
        assert!((admittance.difference_f() - 170e-15).abs() < 1e-18);
        assert!(admittance.within(171e-15));
        assert!(!admittance.within(169e-15));
        let swapped = Admittance { magic_on: admittance.magic_off, reduced_on: admittance.reduced_off, ..admittance.clone() };
        assert!((swapped.difference_f() - 160e-15).abs() < 1e-18, "the on path counts once, the off paths seven times");
    }

    // ----------------------------------------------------------------------------------------------
    // Method checks on known elements (these run ngspice)
    // ----------------------------------------------------------------------------------------------

    #[test]
    fn the_path_decks_read_known_elements() {
        // 2 kohm and 1 pF from rf to vss: 0.5 mS and 1 pF; 12 ohm from rf to bb
        let sizing = sizing();
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/reduction");
        let _ = std::fs::remove_dir_all(&folder);
        let known = case("known_path.spice");

        ngspice::run(&folder, "admittance", &admittance_deck("admittance", &corner, &sizing, &known, true)).unwrap();
        let figures = read_figures(&folder.join("admittance.log"), &["g_rf", "c_rf"]).unwrap();
        assert!((figures[0] - 0.5e-3).abs() < 1e-9 && (figures[1] - 1e-12).abs() < 1e-16, "{figures:?}");
        ngspice::run(&folder, "ron", &ron_deck("ron", &corner, &sizing, &known)).unwrap();
        let ron = read_figures(&folder.join("ron.log"), &["ron"]).unwrap()[0];
        assert!((ron - 12.0).abs() < 1e-3, "{ron}");
    }

    #[test]
    fn the_offset_deck_reads_a_drawn_offset_of_1_mv_sigma() {
        // The sigma of 400 samples spreads 3.5 %, so 10 % is about three of its sigmas
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/reduction_offset");
        let _ = std::fs::remove_dir_all(&folder);
        let deck = monte_carlo_deck("offset", &Corner::new("tt", "tt", 1.2, 27.0), &sizing(), &case("known_unit.spice")).unwrap();
        ngspice::run(&folder, "offset", &deck).unwrap();
        let (mean, sigma) = read_spread(&folder.join("offset.log")).unwrap();
        assert!(mean.abs() < 0.2e-3 && (sigma - 1e-3).abs() < 0.1e-3, "{mean} {sigma}");
    }
}
