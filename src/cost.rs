// ==================================================================================================
// cost.rs
// Cost of an LO cycle on rx_i's netlists
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::bench::{self, Load, Settings, Standalone};
use crate::files;
use crate::hrr::{self, Figures};
use crate::loads;
use crate::ngspice::{self, Corner};
use crate::spec::plain;
use crate::study::{self, megahertz, step_text, Measured, Run, StandIn, Window, SOURCES};

// --------------------------------------------------------------------------------------------------
// Batch
// --------------------------------------------------------------------------------------------------

/// LO of the cost study and of its S11 runs
pub const COST_LO_HZ: f64 = 500e6;
pub const S11_LO_HZ:  f64 = 300e6;

/// Index of each netlist of the batch in study::SOURCES
pub const SCHEMATIC: usize = 0;
pub const DRAWN:     usize = 1;
pub const MERGED:    usize = 4;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Bench {
    Match,
    Hrr,
}

impl Bench {
    pub fn name(self) -> &'static str {
        match self {
            Bench::Match => "match",
            Bench::Hrr => "hrr",
        }
    }
}

/// One run of the batch: netlist, bench, settings and LO
#[derive(Debug, Clone)]
pub struct Planned {
    pub source:   usize,
    pub bench:    Bench,
    pub settings: Settings,
    pub lo_hz:    f64,
}

const fn planned(source: usize, bench: Bench, settings: Settings, lo_hz: f64) -> Planned {
    Planned { source, bench, settings, lo_hz }
}

/// The batch, longest runs first so that it ends soon after them. The order follows run C-4's times, with
/// the schematic's hrr run counted at the reduced stand-in's 5.4 times its chosen match run, and the drawn
/// rx_i, with the merged stand-in's 52 MOS, at twice the merged stand-in for its wiring capacitors.
pub const PLAN: [Planned; 12] = [
    planned(SCHEMATIC, Bench::Hrr,   loads::SETTINGS,  COST_LO_HZ),
    planned(SCHEMATIC, Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(DRAWN,     Bench::Hrr,   loads::SETTINGS,  COST_LO_HZ),
    planned(MERGED,    Bench::Hrr,   loads::SETTINGS,  COST_LO_HZ),
    planned(SCHEMATIC, Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(DRAWN,     Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(SCHEMATIC, Bench::Match, bench::CHOSEN,    S11_LO_HZ),
    planned(DRAWN,     Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(MERGED,    Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(DRAWN,     Bench::Match, bench::CHOSEN,    S11_LO_HZ),
    planned(MERGED,    Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(MERGED,    Bench::Match, bench::CHOSEN,    S11_LO_HZ),
];

/// Netlists that PLAN runs, each once, in the order of study::SOURCES
pub fn planned_sources() -> Vec<usize> {
    let mut sources: Vec<usize> = PLAN.iter().map(|run| run.source).collect();
    sources.sort();
    sources.dedup();
    sources
}

impl Planned {
    pub fn name(&self) -> String {
        let settings = match self.bench {
            Bench::Hrr => format!("hrr_t{}", self.settings.steps_per_cycle),
            Bench::Match if self.settings == bench::REFERENCE => "reference".into(),
            Bench::Match => "chosen".into(),
        };
        format!("{}_{settings}_{}mhz", SOURCES[self.source].name, megahertz(self.lo_hz))
    }

    pub fn run(&self) -> Run {
        Run { name: self.name(), lo_hz: self.lo_hz, settings: self.settings.clone(), settles_s: vec![self.settings.settle_s] }
    }
}

// --------------------------------------------------------------------------------------------------
// Rows
// --------------------------------------------------------------------------------------------------

/// What a run's bench read
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Reading {
    Match(Window),
    Hrr(Figures),
}

impl Reading {
    pub fn bench(&self) -> Bench {
        match self {
            Reading::Match(_) => Bench::Match,
            Reading::Hrr(_) => Bench::Hrr,
        }
    }
}

/// One run of the cost study
#[derive(Debug, Clone)]
pub struct CostRow {
    pub netlist:     String,
    pub lo_hz:       f64,
    pub settings:    Settings,
    pub mos_devices: usize,
    pub measured:    Measured,
    pub reading:     Reading,
    /// Seconds a cycle over the schematic's chosen match run at the cost LO
    pub ratio:       Option<f64>,
    /// Seconds a cycle over the schematic's run of the same bench, settings and LO
    pub same_ratio:  Option<f64>,
}

/// Time, points and the hrr figures of an hrr run of one window
pub fn read_hrr_log(path: &Path) -> Result<(Measured, Figures), String> {
    let log = files::read_text(path)?;
    let place = path.display().to_string();
    let measured = Measured {
        seconds:          study::labelled(&log, "Transient analysis time", &place)?,
        timepoints:       study::labelled(&log, "Transient timepoints", &place)?,
        lo_cycles:        ngspice::figure(&log, "lo_cycles", &place)?,
        points_per_cycle: ngspice::figure(&log, "points_per_cycle", &place)?,
        windows:          Vec::new(),
    };
    Ok((measured, hrr::read_figures(&log, &place)?))
}

/// The log of RUN in FOLDER, read as its bench prints it
pub fn read_run(folder: &Path, bench: Bench, run: &Run) -> Result<(Measured, Reading), String> {
    let path = folder.join(&run.name).join(format!("{}.log", run.name));
    match bench {
        Bench::Match => {
            let measured = study::read_log(&path, &run.settles_s)?;
            let window = measured.windows[0];
            Ok((measured, Reading::Match(window)))
        }
        Bench::Hrr => read_hrr_log(&path).map(|(measured, figures)| (measured, Reading::Hrr(figures))),
    }
}

/// Seconds a cycle of the schematic's run of BENCH, SETTINGS and LO_HZ
fn schematic_cost(rows: &[CostRow], bench: Bench, settings: &Settings, lo_hz: f64) -> Option<f64> {
    rows.iter()
        .find(|row| row.netlist == SOURCES[SCHEMATIC].name && row.reading.bench() == bench && row.settings == *settings && row.lo_hz == lo_hz)
        .map(|row| row.measured.seconds_per_cycle())
}

/// Ratios of every run's seconds a cycle to the schematic's chosen match run at the cost LO, and to the
/// schematic's run of the same bench, settings and LO
pub fn add_ratios(rows: &mut [CostRow]) -> Result<(), String> {
    let base = schematic_cost(rows, Bench::Match, &bench::CHOSEN, COST_LO_HZ).ok_or("no chosen match run of the schematic at the cost LO")?;
    let mut same = Vec::new();
    for row in rows.iter() {
        let schematic = schematic_cost(rows, row.reading.bench(), &row.settings, row.lo_hz).ok_or(format!(
            "no {} run of the schematic at {} MHz with {}",
            row.reading.bench().name(),
            megahertz(row.lo_hz),
            study::describe(&row.settings)
        ))?;
        same.push(schematic);
    }
    for (row, schematic) in rows.iter_mut().zip(same) {
        row.ratio = Some(row.measured.seconds_per_cycle() / base);
        row.same_ratio = Some(row.measured.seconds_per_cycle() / schematic);
    }
    Ok(())
}

pub fn cost_csv(rows: &[CostRow]) -> String {
    let mut out = String::from(
        "netlist,bench,lo_mhz,lo,step,settle_ns,options,mos_devices,analysis_s,lo_cycles,seconds_per_cycle,points_per_cycle,ratio,\
         same_ratio,s11_db,zin_re_ohm,zin_im_ohm,gconv_ms,hrr3_db,hrr5_db\n",
    );
    for row in rows {
        let figures = match row.reading {
            Reading::Match(window) => format!("{:.3},{:.3},{:.3},,,", window.s11_db, window.zin.re, window.zin.im),
            Reading::Hrr(figures) => format!(",,,{:.4},{:.2},{:.2}", figures.gconv_ms, figures.hrr3_db, figures.hrr5_db),
        };
        writeln!(
            out,
            "{},{},{},{},{},{},{},{},{:.1},{:.0},{:.3},{:.1},{},{},{figures}",
            row.netlist,
            row.reading.bench().name(),
            megahertz(row.lo_hz),
            study::lo_text(row.settings.lo),
            step_text(row.settings.steps_per_cycle),
            plain(row.settings.settle_s * 1e9),
            row.settings.options,
            row.mos_devices,
            row.measured.seconds,
            row.measured.lo_cycles,
            row.measured.seconds_per_cycle(),
            row.measured.points_per_cycle,
            row.ratio.map_or(String::new(), |ratio| format!("{ratio:.3}")),
            row.same_ratio.map_or(String::new(), |ratio| format!("{ratio:.3}"))
        )
        .unwrap();
    }
    out
}

/// Netlist by netlist, match before hrr, the cost LO first and the reference before the chosen
pub fn sort_rows(rows: &mut [(usize, CostRow)]) {
    rows.sort_by(|(a, a_row), (b, b_row)| {
        a.cmp(b)
            .then(a_row.reading.bench().cmp(&b_row.reading.bench()))
            .then(b_row.lo_hz.total_cmp(&a_row.lo_hz))
            .then((a_row.settings != bench::REFERENCE).cmp(&(b_row.settings != bench::REFERENCE)))
    });
}

// --------------------------------------------------------------------------------------------------
// Cost study
// --------------------------------------------------------------------------------------------------

/// The netlist of every source that PLAN runs, read and checked before anything is written or run
pub fn planned_netlists(build: &Path) -> Result<Vec<(usize, StandIn)>, String> {
    let netlists = build.join("netlist");
    let mut read = Vec::new();
    for source in planned_sources() {
        read.push((source, study::stand_in(&netlists, &build.join(SOURCES[source].folder), &SOURCES[source])?));
    }
    Ok(read)
}

/// Every run of PLAN at tt in one batch, JOBS at a time; writes FOLDER/cost.csv
pub fn cost_study(load: &Load, corner: &Corner, build: &Path, folder: &Path, jobs: usize) -> Result<Vec<CostRow>, String> {
    if !hrr::SHORT.coherent(COST_LO_HZ) {
        return Err(format!("the hrr tones at {} MHz are not coherent in its window", megahertz(COST_LO_HZ)));
    }

    // Netlists
    let mut netlists = BTreeMap::new();
    for (source, stand_in) in planned_netlists(build)? {
        let source_name = SOURCES[source].name;
        let path = folder.join("netlists").join(format!("rx_i_{source_name}.spice"));
        files::write(&path, stand_in.text.as_bytes())?;
        let cells = build.join(SOURCES[source].folder);
        let note = if SOURCES[source].whole_channel() {
            format!("rx_i from {}", cells.join("rx_i.spice").display())
        } else if SOURCES[source].whole_array() {
            format!("the array from {}", cells.join("hr_gm_array.spice").display())
        } else {
            format!("{} dummy sites left out", stand_in.dummies_dropped)
        };
        println!("{}: {} MOS after flattening, {note}", path.display(), stand_in.mos_devices);
        netlists.insert(source, (stand_in.mos_devices, study::include_lines(&[path])?));
    }

    // Decks
    let mut decks = Vec::new();
    for planned in &PLAN {
        let run = planned.run();
        let includes = &netlists[&planned.source].1;
        let deck = match planned.bench {
            Bench::Match => study::channel_deck(load, corner, &run, includes),
            Bench::Hrr => {
                let standalone = Standalone { lo_hz: run.lo_hz, vdd_v: corner.vdd_v, includes: includes.clone(), settles_s: run.settles_s.clone() };
                hrr::hrr_deck(load, &hrr::SHORT, corner, &run.settings, Some(&standalone))
            }
        };
        decks.push((run.name, deck));
    }
    let outcomes = study::run_decks(&decks, folder, jobs);

    // Rows
    let mut rows = Vec::new();
    let mut failures = Vec::new();
    for (planned, outcome) in PLAN.iter().zip(outcomes) {
        match outcome.and_then(|()| read_run(folder, planned.bench, &planned.run())) {
            Ok((measured, reading)) => {
                let row = CostRow {
                    netlist: SOURCES[planned.source].name.into(),
                    lo_hz: planned.lo_hz,
                    settings: planned.settings.clone(),
                    mos_devices: netlists[&planned.source].0,
                    measured,
                    reading,
                    ratio: None,
                    same_ratio: None,
                };
                rows.push((planned.source, row));
            }
            Err(error) => failures.push(error),
        }
    }
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    sort_rows(&mut rows);
    let mut rows: Vec<CostRow> = rows.into_iter().map(|(_, row)| row).collect();
    add_ratios(&mut rows)?;
    files::write(&folder.join("cost.csv"), cost_csv(&rows).as_bytes())?;
    Ok(rows)
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizer::switched::Complex;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/study").join(name)
    }

    fn measured(seconds: f64, lo_cycles: f64) -> Measured {
        Measured { seconds, timepoints: 0.0, lo_cycles, points_per_cycle: 100.0, windows: Vec::new() }
    }

    fn matched(netlist: &str, lo_hz: f64, settings: Settings, figures: Measured) -> CostRow {
        let window = Window { settle_s: settings.settle_s, zin: Complex::new(50.0, -10.0), s11_db: -20.0 };
        CostRow { netlist: netlist.into(), lo_hz, settings, mos_devices: 0, measured: figures, reading: Reading::Match(window), ratio: None, same_ratio: None }
    }

    fn harmonic(netlist: &str, figures: Measured) -> CostRow {
        let reading = Reading::Hrr(Figures { gconv_ms: 46.1, hrr3_db: 47.8, hrr5_db: 51.0 });
        CostRow { netlist: netlist.into(), lo_hz: COST_LO_HZ, settings: loads::SETTINGS, mos_devices: 0, measured: figures, reading, ratio: None, same_ratio: None }
    }

    #[test]
    fn the_batch_holds_every_run_once_and_names_the_drawn_rx_i() {
        let names: Vec<String> = PLAN.iter().map(Planned::name).collect();
        let mut unique = names.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), PLAN.len(), "{names:?}");
        assert_eq!(names[0], "schematic_hrr_t800_500mhz");
        for name in ["drawn_reference_500mhz", "drawn_chosen_500mhz", "drawn_chosen_300mhz", "drawn_hrr_t800_500mhz", "merged_hrr_t800_500mhz"] {
            assert!(names.contains(&name.to_string()), "{name} is not in {names:?}");
        }
        assert!(!names.iter().any(|name| name.starts_with("magic_") || name.starts_with("reduced_")), "{names:?}");
        assert_eq!(planned_sources(), [SCHEMATIC, DRAWN, MERGED]);
        assert_eq!((SOURCES[DRAWN].name, SOURCES[DRAWN].folder, SOURCES[DRAWN].header), ("drawn", "reduced", Some(crate::reduce::REDUCED_HEADER)));
        assert!(SOURCES[DRAWN].whole_channel() && !SOURCES[SCHEMATIC].whole_channel() && !SOURCES[MERGED].whole_channel());
        assert_eq!(SOURCES[MERGED].name, "merged");
        for source in [SCHEMATIC, DRAWN, MERGED] {
            let runs = |bench: Bench, settings: &Settings, lo_hz: f64| {
                PLAN.iter().filter(|run| run.source == source && run.bench == bench && run.settings == *settings && run.lo_hz == lo_hz).count()
            };
            assert_eq!(runs(Bench::Match, &bench::REFERENCE, COST_LO_HZ), 1, "{source}");
            assert_eq!(runs(Bench::Match, &bench::CHOSEN, COST_LO_HZ), 1, "{source}");
            assert_eq!(runs(Bench::Match, &bench::CHOSEN, S11_LO_HZ), 1, "{source}");
            assert_eq!(runs(Bench::Hrr, &loads::SETTINGS, COST_LO_HZ), 1, "{source}");
        }
        let hrr = PLAN.iter().find(|run| run.bench == Bench::Hrr).unwrap().run();
        assert_eq!((hrr.settings.steps_per_cycle, hrr.settings.options, hrr.settles_s), (800, ".options reltol=3e-3", vec![150e-9]));
        assert!(hrr::SHORT.coherent(COST_LO_HZ));
    }

    #[test]
    fn a_missing_drawn_netlist_fails_before_any_run() {
        // The case build holds the schematic and the merged stand-in's cells but no reduced rx_i
        let folder = std::env::temp_dir().join(format!("mako_cost_missing_{}", std::process::id()));
        let load = Load::Known { circuit: String::new(), lo_hz: COST_LO_HZ, vdd_v: 1.2 };
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let error = cost_study(&load, &corner, &case(""), &folder, 1).unwrap_err();
        assert!(error.ends_with("reduced/rx_i.spice: no such file"), "{error}");
        assert!(!folder.exists(), "{} was written", folder.display());
        assert_eq!(planned_netlists(&case("")).unwrap_err(), error);
    }

    #[test]
    fn every_run_is_a_ratio_to_the_schematic_chosen_run_and_to_its_own_schematic_run() {
        // 234 s over 150 cycles is 1.56 s a cycle, the base; the drawn hrr run at 3.51 s a cycle is 1.5 times
        // the schematic's at 2.34
        let rows = vec![
            matched("drawn", COST_LO_HZ, bench::CHOSEN, measured(117.0, 150.0)),
            matched("schematic", COST_LO_HZ, bench::REFERENCE, measured(468.0, 200.0)),
            matched("schematic", COST_LO_HZ, bench::CHOSEN, measured(234.0, 150.0)),
            matched("schematic", S11_LO_HZ, bench::CHOSEN, measured(120.0, 90.0)),
            matched("drawn", S11_LO_HZ, bench::CHOSEN, measured(60.0, 90.0)),
            harmonic("schematic", measured(468.0, 200.0)),
            harmonic("drawn", measured(702.0, 200.0)),
        ];
        for reversed in [false, true] {
            let mut rows = rows.clone();
            if reversed {
                rows.reverse();
            }
            add_ratios(&mut rows).unwrap();
            let ratios = |netlist: &str, bench: Bench, settings: &Settings, lo_hz: f64| {
                let row = rows
                    .iter()
                    .find(|row| row.netlist == netlist && row.reading.bench() == bench && row.settings == *settings && row.lo_hz == lo_hz)
                    .unwrap();
                (row.ratio.unwrap(), row.same_ratio.unwrap())
            };
            let close = |(ratio, same): (f64, f64), expected: (f64, f64)| (ratio - expected.0).abs() < 1e-12 && (same - expected.1).abs() < 1e-12;
            assert!(close(ratios("schematic", Bench::Match, &bench::CHOSEN, COST_LO_HZ), (1.0, 1.0)));
            assert!(close(ratios("drawn", Bench::Match, &bench::CHOSEN, COST_LO_HZ), (0.5, 0.5)));
            assert!(close(ratios("schematic", Bench::Match, &bench::REFERENCE, COST_LO_HZ), (2.34 / 1.56, 1.0)));
            assert!(close(ratios("drawn", Bench::Match, &bench::CHOSEN, S11_LO_HZ), ((2.0 / 3.0) / 1.56, 0.5)));
            assert!(close(ratios("schematic", Bench::Hrr, &loads::SETTINGS, COST_LO_HZ), (2.34 / 1.56, 1.0)));
            assert!(close(ratios("drawn", Bench::Hrr, &loads::SETTINGS, COST_LO_HZ), (3.51 / 1.56, 1.5)));
        }
    }

    #[test]
    fn neither_the_reference_nor_another_lo_bench_or_netlist_is_the_base() {
        let mut others = vec![
            matched("schematic", COST_LO_HZ, bench::REFERENCE, measured(468.0, 200.0)),
            CostRow { settings: bench::CHOSEN, ..harmonic("schematic", measured(468.0, 200.0)) },
            matched("schematic", S11_LO_HZ, bench::CHOSEN, measured(100.0, 90.0)),
            matched("drawn", COST_LO_HZ, bench::CHOSEN, measured(100.0, 150.0)),
        ];
        assert_eq!(add_ratios(&mut others).unwrap_err(), "no chosen match run of the schematic at the cost LO");
        assert!(others.iter().all(|row| row.ratio.is_none() && row.same_ratio.is_none()));
    }

    #[test]
    fn a_run_without_its_schematic_run_fails() {
        let mut rows = vec![
            matched("schematic", COST_LO_HZ, bench::CHOSEN, measured(234.0, 150.0)),
            harmonic("drawn", measured(702.0, 200.0)),
        ];
        let error = add_ratios(&mut rows).unwrap_err();
        assert_eq!(error, "no hrr run of the schematic at 500 MHz with pulse LO, step T/800, 150 ns settling, .options reltol=3e-3");
        assert!(rows.iter().all(|row| row.ratio.is_none()));
    }

    #[test]
    fn rows_sort_the_same_from_either_order() {
        let mut rows = vec![
            (MERGED, harmonic("merged", measured(1.0, 1.0))),
            (MERGED, matched("merged", S11_LO_HZ, bench::CHOSEN, measured(2.0, 1.0))),
            (MERGED, matched("merged", COST_LO_HZ, bench::CHOSEN, measured(3.0, 1.0))),
            (MERGED, matched("merged", COST_LO_HZ, bench::REFERENCE, measured(4.0, 1.0))),
            (DRAWN, harmonic("drawn", measured(6.0, 1.0))),
            (SCHEMATIC, matched("schematic", COST_LO_HZ, bench::CHOSEN, measured(5.0, 1.0))),
        ];
        let order = |rows: &[(usize, CostRow)]| rows.iter().map(|(_, row)| row.measured.seconds).collect::<Vec<f64>>();
        sort_rows(&mut rows);
        assert_eq!(order(&rows), [5.0, 6.0, 4.0, 3.0, 2.0, 1.0]);
        rows.reverse();
        sort_rows(&mut rows);
        assert_eq!(order(&rows), [5.0, 6.0, 4.0, 3.0, 2.0, 1.0]);
    }

    #[test]
    fn an_hrr_log_reads_its_time_and_figures() {
        let (figures, hrr) = read_hrr_log(&case("hrr_good.txt")).unwrap();
        assert_eq!((figures.seconds, figures.timepoints, figures.lo_cycles, figures.points_per_cycle), (412.5, 170250.0, 200.0, 851.25));
        assert_eq!(hrr, Figures { gconv_ms: 46.123, hrr3_db: 47.81, hrr5_db: 51.02 });
        assert!((figures.seconds_per_cycle() - 2.0625).abs() < 1e-12);
    }

    #[test]
    fn a_missing_hrr_log_or_a_missing_or_garbled_figure_fails() {
        let missing = read_hrr_log(&case("no_such.txt")).unwrap_err();
        assert!(missing.ends_with("no_such.txt: no such file"), "{missing}");
        let short = read_hrr_log(&case("hrr_no_hrr5.txt")).unwrap_err();
        assert!(short.ends_with("hrr_no_hrr5.txt: ngspice printed no hrr5_db"), "{short}");
        let garbled = read_hrr_log(&case("hrr_garbled.txt")).unwrap_err();
        assert!(garbled.ends_with("hrr_garbled.txt: ngspice printed no hrr3_db"), "{garbled}");
        let time = read_hrr_log(&case("hrr_no_trantime.txt")).unwrap_err();
        assert!(time.ends_with("hrr_no_trantime.txt: ngspice printed no Transient analysis time"), "{time}");
    }

    #[test]
    fn the_table_has_a_column_for_the_bench_and_the_hrr_figures() {
        let mut rows = vec![
            matched("schematic", COST_LO_HZ, bench::CHOSEN, measured(351.0, 150.0)),
            harmonic("schematic", measured(468.0, 200.0)),
            harmonic("drawn", measured(702.0, 200.0)),
        ];
        add_ratios(&mut rows).unwrap();
        let table = cost_csv(&rows);
        let lines: Vec<&str> = table.lines().collect();
        assert!(lines[0].starts_with("netlist,bench,lo_mhz,") && lines[0].ends_with(",ratio,same_ratio,s11_db,zin_re_ohm,zin_im_ohm,gconv_ms,hrr3_db,hrr5_db"), "{table}");
        assert_eq!(lines[1], "schematic,match,500,pulse,T/50,50,.options reltol=3e-3,0,351.0,150,2.340,100.0,1.000,1.000,-20.000,50.000,-10.000,,,");
        assert_eq!(lines[3], "drawn,hrr,500,pulse,T/800,150,.options reltol=3e-3,0,702.0,200,3.510,100.0,1.500,1.500,,,,46.1000,47.80,51.00");
        let columns = lines[0].split(',').count();
        assert!(lines.iter().all(|line| line.split(',').count() == columns), "{table}");
    }
}

