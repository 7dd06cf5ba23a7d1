// ==================================================================================================
// loads.rs
// Load equality of the eight bb nets from hrr logs
// ==================================================================================================

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::bench::{self, Load, LoForm, Settings, Standalone};
use crate::files;
use crate::hrr;
use crate::ngspice::Corner;
use crate::sizer::plan::PATHS;
use crate::study;

// --------------------------------------------------------------------------------------------------
// Limits
// --------------------------------------------------------------------------------------------------

/// Every net's phase at the fifth's bin within this of the mean progression
pub const TOLERANCE_DEG: f64 = 0.1;
/// Phase step of the LO from one path to the next, times the harmonic
pub const PATH_STEP_DEG: f64 = 360.0 / PATHS as f64;
/// Bins of the hrr bench's bb phases and the LO harmonic that lands on each
pub const BINS:          [(&str, u32); 2] = [("third", 3), ("fifth", 5)];

/// The hrr bench's step and tolerance. The settling is 150 ns until the bench's own study shows less.
pub const SETTINGS: Settings = Settings { lo: LoForm::Pulse, steps_per_cycle: 800, settle_s: 150e-9, options: ".options reltol=3e-3" };
/// A window after 50 ns rides along in the run on rx_i, to show how far the phases still move
pub const EARLY_SETTLE_S: f64 = 50e-9;

pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];

// --------------------------------------------------------------------------------------------------
// Phases
// --------------------------------------------------------------------------------------------------

/// Angle in (-180, 180]
pub fn wrap_deg(angle: f64) -> f64 {
    let wrapped = (angle + 180.0).rem_euclid(360.0) - 180.0;
    if wrapped == -180.0 {
        180.0
    } else {
        wrapped
    }
}

/// Phase of path K against path 0 with ideal, equal paths. A tone above the n-th harmonic reaches path
/// k + 1 one eighth of an LO period later, so its bin phasor leads by n x 45 degrees.
pub fn ideal_deg(harmonic: u32, k: usize) -> f64 {
    f64::from(harmonic) * k as f64 * PATH_STEP_DEG
}

/// Every bb net's phase at one bin of the window of SUFFIX, in degrees, read from a log
pub fn read_bin(log: &str, bin: &str, suffix: &str, place: &str) -> Result<[f64; PATHS], String> {
    let mut phases = [0.0; PATHS];
    for (k, phase) in phases.iter_mut().enumerate() {
        *phase = study::labelled(log, &format!("bb{k}_{bin}_deg{suffix}"), place)?;
    }
    Ok(phases)
}

/// Each net's deviation from the circular mean of the phases less the ideal progression
pub fn deviations(phases_deg: &[f64; PATHS], harmonic: u32) -> Result<[f64; PATHS], String> {
    let residuals: Vec<f64> = phases_deg.iter().enumerate().map(|(k, phase)| (phase - ideal_deg(harmonic, k)).to_radians()).collect();
    let sine: f64 = residuals.iter().map(|residual| residual.sin()).sum();
    let cosine: f64 = residuals.iter().map(|residual| residual.cos()).sum();
    if sine.hypot(cosine) < 1e-6 * PATHS as f64 {
        return Err(format!("the residual phases at harmonic {harmonic} cancel, so they have no mean"));
    }
    let mean = sine.atan2(cosine);
    Ok(std::array::from_fn(|k| wrap_deg((residuals[k] - mean).to_degrees())))
}

// --------------------------------------------------------------------------------------------------
// Check
// --------------------------------------------------------------------------------------------------

/// Deviations of one log at the third's and the fifth's bins
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub name:      String,
    pub third_deg: [f64; PATHS],
    pub fifth_deg: [f64; PATHS],
}

impl Outcome {
    /// The window of SUFFIX, empty for a run of one window
    pub fn from_log(name: &str, log: &str, suffix: &str) -> Result<Outcome, String> {
        let [third, fifth] = BINS.map(|(bin, harmonic)| {
            let phases = read_bin(log, bin, suffix, name)?;
            deviations(&phases, harmonic).map_err(|error| format!("{name}: {error}"))
        });
        Ok(Outcome { name: name.into(), third_deg: third?, fifth_deg: fifth? })
    }

    pub fn read(path: &Path) -> Result<Outcome, String> {
        Outcome::from_log(&path.display().to_string(), &files::read_text(path)?, "")
    }

    /// Net of the largest deviation at the fifth's bin, the first of equals
    pub fn worst(&self) -> (usize, f64) {
        let mut worst = (0, self.fifth_deg[0]);
        for (k, &deviation) in self.fifth_deg.iter().enumerate().skip(1) {
            if !(deviation.abs() <= worst.1.abs()) {
                worst = (k, deviation);
            }
        }
        worst
    }

    pub fn misses(&self) -> Vec<usize> {
        (0..PATHS).filter(|&k| !(self.fifth_deg[k].abs() <= TOLERANCE_DEG)).collect()
    }

    pub fn passes(&self) -> bool {
        self.misses().is_empty()
    }
}

pub fn table(outcome: &Outcome) -> String {
    let mut out = format!("{}\nnet   third (deg)  fifth (deg)\n", outcome.name);
    for k in 0..PATHS {
        let fifth = outcome.fifth_deg[k];
        let mark = if fifth.abs() <= TOLERANCE_DEG { "" } else { "  MISS" };
        writeln!(out, "bb{k}   {:>+11.3}  {:>+11.3}{mark}", outcome.third_deg[k], fifth).unwrap();
    }
    let (k, deviation) = outcome.worst();
    writeln!(
        out,
        "worst at the fifth's bin: bb{k} at {deviation:+.3} deg against {TOLERANCE_DEG} deg, {}",
        if outcome.passes() { "pass" } else { "MISS" }
    )
    .unwrap();
    out
}

// --------------------------------------------------------------------------------------------------
// Run on rx_i's schematic
// --------------------------------------------------------------------------------------------------

/// One corner's run, its check and the early window
#[derive(Debug, Clone, PartialEq)]
pub struct CornerRun {
    pub corner:  String,
    pub outcome: Outcome,
    pub early:   Outcome,
    /// ngspice's transient analysis time
    pub seconds: f64,
}

impl CornerRun {
    /// Largest change of a deviation from the early window to the checked one, at either bin
    pub fn settling_deg(&self) -> f64 {
        let (late, early) = (&self.outcome, &self.early);
        let third = late.third_deg.iter().zip(&early.third_deg);
        let fifth = late.fifth_deg.iter().zip(&early.fifth_deg);
        third.chain(fifth).map(|(late, early)| wrap_deg(late - early).abs()).fold(0.0, f64::max)
    }
}

pub fn settles_s() -> [f64; 2] {
    [EARLY_SETTLE_S, SETTINGS.settle_s]
}

pub fn read_run(corner: &str, path: &Path) -> Result<CornerRun, String> {
    let log = files::read_text(path)?;
    let place = path.display().to_string();
    let [early, outcome] = settles_s().map(|settle| Outcome::from_log(&place, &log, &bench::window_suffix(&settles_s(), settle)));
    Ok(CornerRun {
        corner:  corner.into(),
        outcome: outcome?,
        early:   early?,
        seconds: study::labelled(&log, "Transient analysis time", &place)?,
    })
}

/// Log of CORNER's run under FOLDER
pub fn log_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(corner).join(format!("{corner}.log"))
}

/// The short form on rx_i's schematic at hrr::CHANNEL_LO_HZ, one run a corner in FOLDER/CORNER, JOBS at a
/// time; the outcome of each corner in order
pub fn schematic_run(load: &Load, corners: &[&Corner], build: &Path, folder: &Path, jobs: usize) -> Result<Vec<Result<CornerRun, String>>, String> {
    let netlists = build.join("netlist");
    let stand_in = study::stand_in(&netlists, &netlists, &study::SOURCES[0])?;
    let path = folder.join("netlists").join("rx_i_schematic.spice");
    files::write(&path, stand_in.text.as_bytes())?;
    let includes = study::include_lines(&[path])?;

    let mut decks = Vec::new();
    for corner in corners {
        let standalone = Standalone { lo_hz: hrr::CHANNEL_LO_HZ, vdd_v: corner.vdd_v, includes: includes.clone(), settles_s: settles_s().to_vec() };
        decks.push((corner.name.clone(), hrr::hrr_deck(load, &hrr::SHORT, corner, &SETTINGS, Some(&standalone))));
    }
    let outcomes = study::run_decks(&decks, folder, jobs);
    Ok(corners.iter().zip(outcomes).map(|(corner, outcome)| outcome.and_then(|()| read_run(&corner.name, &log_path(folder, &corner.name)))).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/loads").join(name)
    }

    use crate::hrr::{ideal_mixer, loaded_mixer, PathLoads, SHORT};
    use crate::sizer::weights::Weights;

    #[test]
    fn ideal_runs() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let weights = Weights::new(12.0, 17.0, 12.0);
        let mut farads = [10e-12; PATHS];
        let equal = PathLoads { series_ohm: 1e3, farads };
        farads[3] += 1e-12;
        let heavier = PathLoads { series_ohm: 1e3, farads };
        let circuits = [
            ("ideal", ideal_mixer(&weights, 50.0, 4)),
            ("equal", loaded_mixer(&weights, 50.0, 4, &equal)),
            ("heavier", loaded_mixer(&weights, 50.0, 4, &heavier)),
        ];
        let decks: Vec<(String, String)> = circuits
            .iter()
            .map(|(name, circuit)| {
                let load = Load::Known { circuit: circuit.clone(), lo_hz: 300e6, vdd_v: 1.2 };
                (name.to_string(), hrr::hrr_deck(&load, &SHORT, &corner, &SETTINGS, None))
            })
            .collect();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/loads");
        let outcomes = study::run_decks(&decks, &folder, 3);
        for ((name, _), outcome) in decks.iter().zip(outcomes) {
            outcome.unwrap();
            let log = files::read_text(&folder.join(name).join(format!("{name}.log"))).unwrap();
            let third = read_bin(&log, "third", "", name).unwrap();
            let fifth = read_bin(&log, "fifth", "", name).unwrap();
            eprintln!("{name} third {third:?}\nfifth {fifth:?}");
            let outcome = Outcome::from_log(name, &log, "").unwrap();
            eprintln!("{}", table(&outcome));
        }
    }

    #[test]
    fn angles_wrap_into_one_turn() {
        assert_eq!(wrap_deg(180.0), 180.0);
        assert_eq!(wrap_deg(-180.0), 180.0);
        assert_eq!(wrap_deg(190.0), -170.0);
        assert_eq!(wrap_deg(-190.0), 170.0);
        assert!((wrap_deg(5.0 * 7.0 * 45.0) - 135.0).abs() < 1e-12);
    }
}
