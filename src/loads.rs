// ==================================================================================================
// loads.rs
// Load equality of the eight bb nets from hrr logs
// ==================================================================================================

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::bench::{self, Load, LoForm, Settings, Standalone};
use crate::files;
use crate::hrr;
use crate::ngspice::{self, Corner};
use crate::sizer::plan::PATHS;
use crate::spec::plain;
use crate::study;

// --------------------------------------------------------------------------------------------------
// Limits
// --------------------------------------------------------------------------------------------------

/// Every net's phase at the fifth's bin within this of the mean progression
pub const TOLERANCE_DEG: f64             = 0.1;
/// Phase step of the LO from one path to the next, times the harmonic
pub const PATH_STEP_DEG: f64             = 360.0 / PATHS as f64;
/// Bins of the hrr bench's bb phases and the LO harmonic that lands on each
pub const BINS:          [(&str, u32); 2] = [("third", 3), ("fifth", 5)];

/// Step and tolerance of the converged hrr bench. The settling is 150 ns until the bench's own study
/// shows less, and a window after 50 ns rides along in the run on rx_i to show how far the phases move.
pub const SETTINGS:       Settings  = Settings { lo: LoForm::Pulse, steps_per_cycle: 800, settle_s: 150e-9, options: ".options reltol=3e-3" };
pub const EARLY_SETTLE_S: f64       = 50e-9;
pub const CORNERS:        [&str; 3] = ["tt", "ss", "ff"];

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

/// Phase of path K against path 0 with ideal, equal paths. Path k + 1 samples an eighth of an LO period
/// after path k, when a tone above the n-th harmonic has turned n x 45 degrees further, so the bin phasor
/// leads by that much. The ideal mixer's run in the tests holds this sense.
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

/// Suffix of the last window that a log prints, the one after the longest settling; empty for a run of
/// one window
pub fn last_window(log: &str) -> String {
    let mut last: Option<(f64, String)> = None;
    for line in log.lines() {
        let Some((name, _)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name == "bb0_fifth_deg" {
            return String::new();
        }
        let Some(settle) = name.strip_prefix("bb0_fifth_deg_").and_then(|text| text.parse::<f64>().ok()) else { continue };
        match &last {
            Some((longest, _)) if settle <= *longest => {}
            _ => last = Some((settle, name["bb0_fifth_deg".len()..].to_string())),
        }
    }
    last.map(|(_, suffix)| suffix).unwrap_or_default()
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

    /// The last window of the log at PATH
    pub fn read(path: &Path) -> Result<Outcome, String> {
        let log = files::read_text(path)?;
        Outcome::from_log(&path.display().to_string(), &log, &last_window(&log))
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
    /// The bench's own figures in the checked window
    pub figures: hrr::Figures,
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
    let suffix = bench::window_suffix(&settles_s(), SETTINGS.settle_s);
    let figure = |name: &str| ngspice::figure(&log, &format!("{name}{suffix}"), &place);
    Ok(CornerRun {
        corner:  corner.into(),
        outcome: outcome?,
        early:   early?,
        figures: hrr::Figures { gconv_ms: figure("gconv_ms")?, hrr3_db: figure("hrr3_db")?, hrr5_db: figure("hrr5_db")? },
        seconds: study::labelled(&log, "Transient analysis time", &place)?,
    })
}

/// Log of CORNER's run under FOLDER
pub fn log_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(corner).join(format!("{corner}.log"))
}

/// Run name of a corner at LO_HZ: the corner alone at hrr::CHANNEL_LO_HZ
pub fn run_name(corner: &str, lo_hz: f64) -> String {
    if lo_hz == hrr::CHANNEL_LO_HZ {
        corner.to_string()
    } else {
        format!("{corner}_{}", plain(lo_hz / 1e6))
    }
}

/// The short form on rx_i's schematic at LO_HZ, one run a corner in FOLDER/RUN, JOBS at a time; the
/// outcome of each corner in order
pub fn schematic_run(load: &Load, corners: &[&Corner], lo_hz: f64, build: &Path, folder: &Path, jobs: usize) -> Result<Vec<Result<CornerRun, String>>, String> {
    let netlists = build.join("netlist");
    let stand_in = study::stand_in(&netlists, &netlists, &study::SOURCES[0])?;
    let path = folder.join("netlists").join("rx_i_schematic.spice");
    files::write(&path, stand_in.text.as_bytes())?;
    let includes = study::include_lines(&[path])?;

    let mut decks = Vec::new();
    for corner in corners {
        let standalone = Standalone { lo_hz, vdd_v: corner.vdd_v, includes: includes.clone(), settles_s: settles_s().to_vec() };
        decks.push((run_name(&corner.name, lo_hz), hrr::hrr_deck(load, &hrr::SHORT, corner, &SETTINGS, Some(&standalone))));
    }
    let outcomes = study::run_decks(&decks, folder, jobs);
    let read = |corner: &Corner| read_run(&corner.name, &log_path(folder, &run_name(&corner.name, lo_hz)));
    Ok(corners.iter().zip(outcomes).map(|(corner, outcome)| outcome.and_then(|()| read(corner))).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/loads").join(name)
    }

    use crate::hrr::{ideal_mixer, loaded_mixer, PathLoads, SHORT};
    use crate::sizer::weights::Weights;
    use std::f64::consts::PI;

    fn close(have: &[f64], want: &[f64], within: f64) -> bool {
        have.len() == want.len() && have.iter().zip(want).all(|(have, want)| (have - want).abs() <= within)
    }

    #[test]
    fn angles_wrap_into_one_turn() {
        assert_eq!(wrap_deg(180.0), 180.0);
        assert_eq!(wrap_deg(-180.0), 180.0);
        assert_eq!(wrap_deg(190.0), -170.0);
        assert_eq!(wrap_deg(-190.0), 170.0);
        assert!((wrap_deg(5.0 * 7.0 * 45.0) - 135.0).abs() < 1e-12);
    }

    #[test]
    fn only_the_leading_progression_has_a_mean() {
        // Against the reverse sense the residuals turn by 2n x 45 degrees a path and cancel
        for harmonic in [3, 5] {
            let leading: [f64; PATHS] = std::array::from_fn(|k| wrap_deg(40.0 + ideal_deg(harmonic, k)));
            assert!(close(&deviations(&leading, harmonic).unwrap(), &[0.0; PATHS], 1e-9), "{harmonic}");
            let lagging: [f64; PATHS] = std::array::from_fn(|k| wrap_deg(40.0 - ideal_deg(harmonic, k)));
            assert!(deviations(&lagging, harmonic).unwrap_err().contains("no mean"), "{harmonic}");
        }
        assert_eq!(deviations(&[0.0; PATHS], 5).unwrap_err(), "the residual phases at harmonic 5 cancel, so they have no mean");
    }

    #[test]
    fn just_inside_and_just_past_the_tolerance_on_either_side() {
        let inside = Outcome::read(&case("inside.txt")).unwrap();
        assert!(inside.passes());
        assert!(close(&inside.fifth_deg, &[0.0, 0.0, 0.0, 0.099, 0.0, 0.0, 0.0, -0.099], 1e-9), "{inside:?}");
        assert!(close(&inside.third_deg, &[0.5, 0.0, 0.0, 0.0, -0.5, 0.0, 0.0, 0.0], 1e-9), "the third is printed, not held");

        // One net 0.002 degree past its pair moves the mean by 0.00025 degree
        let high = Outcome::read(&case("past_high.txt")).unwrap();
        assert_eq!(high.misses(), [3]);
        assert!((high.fifth_deg[3] - 0.10075).abs() < 1e-6 && (high.fifth_deg[7] + 0.09925).abs() < 1e-6, "{high:?}");
        let low = Outcome::read(&case("past_low.txt")).unwrap();
        assert_eq!(low.misses(), [7]);
        assert!((low.fifth_deg[7] + 0.10075).abs() < 1e-6, "{low:?}");
        assert!(table(&low).ends_with("worst at the fifth's bin: bb7 at -0.101 deg against 0.1 deg, MISS\n"), "{}", table(&low));
        let rows: Vec<String> = table(&inside).lines().map(String::from).collect();
        assert!(rows[2].starts_with("bb0        +0.500") && rows[5].ends_with("+0.099") && rows[9].ends_with("-0.099"), "{rows:?}");
        assert!(rows[10].ends_with("against 0.1 deg, pass"), "{rows:?}");
    }

    #[test]
    fn the_worst_net_is_found_in_both_orders() {
        // 0.3 and -0.4 degree move the mean by -0.0125 degree
        let five = Outcome::read(&case("worst_bb5.txt")).unwrap();
        assert_eq!(five.worst().0, 5);
        assert!((five.worst().1 + 0.3875).abs() < 1e-4, "{five:?}");
        let two = Outcome::read(&case("worst_bb2.txt")).unwrap();
        assert_eq!(two.worst().0, 2);
        assert!((two.worst().1 + 0.3875).abs() < 1e-4, "{two:?}");
        assert_eq!((five.misses(), two.misses()), (vec![2, 5], vec![2, 5]));
    }

    #[test]
    fn phases_that_wrap_across_180_degrees_keep_their_mean() {
        let wrap = Outcome::read(&case("wrap.txt")).unwrap();
        assert!(close(&wrap.third_deg, &[0.0, 0.0, 0.06, 0.0, 0.0, 0.0, -0.06, 0.0], 1e-9), "{wrap:?}");
        assert!(close(&wrap.fifth_deg, &[0.0, 0.08, 0.0, 0.0, 0.0, -0.08, 0.0, 0.0], 1e-9), "{wrap:?}");
        assert!(wrap.passes());
    }

    #[test]
    fn a_missing_log_a_garbled_line_or_a_missing_net_fails() {
        let missing = Outcome::read(&case("no_such.txt")).unwrap_err();
        assert!(missing.ends_with("no_such.txt: no such file"), "{missing}");
        let garbled = Outcome::read(&case("garbled.txt")).unwrap_err();
        assert!(garbled.ends_with("garbled.txt: 'bb3_fifth_deg = -7.6x5000e+01' is not a number"), "{garbled}");
        let short = Outcome::read(&case("no_bb6_fifth.txt")).unwrap_err();
        assert!(short.ends_with("no_bb6_fifth.txt: ngspice printed no bb6_fifth_deg"), "{short}");
        let windows = Outcome::from_log("t", &files::read_text(&case("inside.txt")).unwrap(), "_150").unwrap_err();
        assert_eq!(windows, "t: ngspice printed no bb0_third_deg_150");
    }

    #[test]
    fn the_last_window_of_a_log_is_checked() {
        let log = files::read_text(&case("two_windows.txt")).unwrap();
        assert_eq!(last_window(&log), "_150");
        assert_eq!(last_window(&files::read_text(&case("inside.txt")).unwrap()), "");
        assert_eq!(last_window("bb0_fifth_deg_62.5 = 1\nbb0_fifth_deg_150 = 1\nbb0_fifth_deg_50 = 1\n"), "_150");
        let outcome = Outcome::read(&case("two_windows.txt")).unwrap();
        assert!(outcome.passes() && (outcome.fifth_deg[3] - 0.05).abs() < 1e-9, "{outcome:?}");

        // 0.3 degree on bb3 alone reads 0.2625 after the mean moves, then 0.05
        let run = read_run("tt", &case("two_windows.txt")).unwrap();
        assert!(!run.early.passes() && run.outcome.passes());
        assert!((run.settling_deg() - 0.2125).abs() < 1e-4, "{}", run.settling_deg());
        assert_eq!(run.seconds, 512.3);
        assert_eq!((run.figures.gconv_ms, run.figures.hrr3_db, run.figures.hrr5_db), (45.91, 45.96, 46.56));
    }

    #[test]
    fn a_run_log_needs_both_windows_and_its_time() {
        let error = read_run("tt", &case("inside.txt")).unwrap_err();
        assert!(error.ends_with("inside.txt: ngspice printed no bb0_third_deg_150"), "{error}");
        let missing = read_run("tt", &log_path(&case("no_such"), "tt")).unwrap_err();
        assert!(missing.ends_with("tt.log: no such file"), "{missing}");
    }

    /// Lag of an RC low-pass at HERTZ with extra capacitance, against its lag without, in degrees
    fn extra_lag_deg(hertz: f64, ohm: f64, farads: f64, extra: f64) -> f64 {
        let omega = 2.0 * PI * hertz;
        ((omega * ohm * (farads + extra)).atan() - (omega * ohm * farads).atan()).to_degrees()
    }

    /// Deviations when net LOADED alone lags by LAG_DEG: the circular mean moves by a little under an eighth of it
    fn hand_deviations(loaded: usize, lag_deg: f64) -> [f64; PATHS] {
        let lag = lag_deg.to_radians();
        let mean = (-lag.sin()).atan2(PATHS as f64 - 1.0 + lag.cos()).to_degrees();
        std::array::from_fn(|k| if k == loaded { -lag_deg - mean } else { -mean })
    }

    #[test]
    fn the_ideal_mixer_leads_by_n_times_45_degrees_and_an_extra_capacitor_lags_as_by_hand() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let weights = Weights::new(12.0, 17.0, 12.0);
        let (ohm, farads, extra, loaded) = (1e3, 10e-12, 1e-12, 3);
        let mut heavier = PathLoads { series_ohm: ohm, farads: [farads; PATHS] };
        heavier.farads[loaded] += extra;
        let circuits = [
            ("ideal", ideal_mixer(&weights, 50.0, 4)),
            ("equal", loaded_mixer(&weights, 50.0, 4, &PathLoads { series_ohm: ohm, farads: [farads; PATHS] })),
            ("heavier", loaded_mixer(&weights, 50.0, 4, &heavier)),
        ];
        let decks: Vec<(String, String)> = circuits
            .iter()
            .map(|(name, circuit)| {
                let load = Load::Known { circuit: circuit.clone(), lo_hz: hrr::CHANNEL_LO_HZ, vdd_v: corner.vdd_v };
                (name.to_string(), hrr::hrr_deck(&load, &SHORT, &corner, &SETTINGS, None))
            })
            .collect();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/loads");
        for outcome in study::run_decks(&decks, &folder, decks.len()) {
            outcome.unwrap();
        }
        let log = |name: &str| files::read_text(&log_path(&folder, name)).unwrap();

        // From path k to k + 1 the third's bin leads by 135 degrees and the fifth's by 225, never the reverse
        let ideal = log("ideal");
        for (bin, step) in [("third", 135.0), ("fifth", -135.0)] {
            let phases = read_bin(&ideal, bin, "", "ideal").unwrap();
            let steps: Vec<f64> = phases.windows(2).map(|pair| wrap_deg(pair[1] - pair[0])).collect();
            assert!(close(&steps, &[step; PATHS - 1], 0.01), "{bin}: {steps:?}");
        }
        for name in ["ideal", "equal"] {
            let outcome = Outcome::from_log(name, &log(name), "").unwrap();
            assert!(close(&outcome.third_deg, &[0.0; PATHS], 0.002) && close(&outcome.fifth_deg, &[0.0; PATHS], 0.002), "{outcome:?}");
        }

        // 1 pF on 10 pF behind 1 kohm lags bb3 by 1.35 degrees at 4 MHz and 2.25 at 8 MHz
        let outcome = Outcome::from_log("heavier", &log("heavier"), "").unwrap();
        let [third, fifth] = [1, 2].map(|index| hand_deviations(loaded, extra_lag_deg(SHORT.bins_hz[index], ohm, farads, extra)));
        assert!((fifth[loaded] + 1.970).abs() < 0.001 && (third[loaded] + 1.178).abs() < 0.001, "{third:?} {fifth:?}");
        assert!(close(&outcome.third_deg, &third, 0.005), "{outcome:?} against {third:?}");
        assert!(close(&outcome.fifth_deg, &fifth, 0.005), "{outcome:?} against {fifth:?}");
        assert_eq!((outcome.worst().0, outcome.misses().len()), (loaded, PATHS));
    }
}
