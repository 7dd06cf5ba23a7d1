// ==================================================================================================
// cost.rs
// Cost of an LO cycle on rx_i's stand-ins
// ==================================================================================================

use std::fmt::Write;
use std::path::Path;

use crate::bench::{self, Load, Settings, Standalone};
use crate::files;
use crate::hrr::{self, Figures};
use crate::loads;
use crate::ngspice::{self, Corner};
use crate::spec::plain;
use crate::study::{self, megahertz, step_text, Measured, Run, Window, SOURCES};

// --------------------------------------------------------------------------------------------------
// Batch
// --------------------------------------------------------------------------------------------------

/// LO of the cost study and of its S11 runs
pub const COST_LO_HZ: f64 = 500e6;
pub const S11_LO_HZ:  f64 = 300e6;

/// Index of each netlist in study::SOURCES
pub const SCHEMATIC: usize = 0;
pub const MAGIC:     usize = 1;
pub const REDUCED:   usize = 2;
pub const MERGED:    usize = 3;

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

/// The batch, longest runs first so that it ends soon after them: by run C-1's times, with an hrr run at
/// T/800 counted at four times the chosen match settings a cycle and the merged array at a third of the
/// reduced one
pub const PLAN: [Planned; 14] = [
    planned(MAGIC,     Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(MAGIC,     Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(MAGIC,     Bench::Match, bench::CHOSEN,    S11_LO_HZ),
    planned(REDUCED,   Bench::Hrr,   loads::SETTINGS,  COST_LO_HZ),
    planned(SCHEMATIC, Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(REDUCED,   Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(MERGED,    Bench::Hrr,   loads::SETTINGS,  COST_LO_HZ),
    planned(SCHEMATIC, Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(REDUCED,   Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(SCHEMATIC, Bench::Match, bench::CHOSEN,    S11_LO_HZ),
    planned(REDUCED,   Bench::Match, bench::CHOSEN,    S11_LO_HZ),
    planned(MERGED,    Bench::Match, bench::REFERENCE, COST_LO_HZ),
    planned(MERGED,    Bench::Match, bench::CHOSEN,    COST_LO_HZ),
    planned(MERGED,    Bench::Match, bench::CHOSEN,    S11_LO_HZ),
];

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
    /// Seconds a cycle over the schematic's match reference at the cost LO
    pub ratio:       Option<f64>,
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

/// Ratios of every run's seconds a cycle to the schematic's match reference at the cost LO
pub fn add_ratios(rows: &mut [CostRow]) -> Result<(), String> {
    let base = rows
        .iter()
        .find(|row| {
            row.netlist == SOURCES[SCHEMATIC].name && row.reading.bench() == Bench::Match && row.lo_hz == COST_LO_HZ && row.settings == bench::REFERENCE
        })
        .map(|row| row.measured.seconds_per_cycle())
        .ok_or("no match reference run of the schematic at the cost LO")?;
    for row in rows.iter_mut() {
        row.ratio = Some(row.measured.seconds_per_cycle() / base);
    }
    Ok(())
}

pub fn cost_csv(rows: &[CostRow]) -> String {
    let mut out = String::from(
        "netlist,bench,lo_mhz,lo,step,settle_ns,options,mos_devices,analysis_s,lo_cycles,seconds_per_cycle,points_per_cycle,ratio,\
         s11_db,zin_re_ohm,zin_im_ohm,gconv_ms,hrr3_db,hrr5_db\n",
    );
    for row in rows {
        let figures = match row.reading {
            Reading::Match(window) => format!("{:.3},{:.3},{:.3},,,", window.s11_db, window.zin.re, window.zin.im),
            Reading::Hrr(figures) => format!(",,,{:.4},{:.2},{:.2}", figures.gconv_ms, figures.hrr3_db, figures.hrr5_db),
        };
        writeln!(
            out,
            "{},{},{},{},{},{},{},{},{:.1},{:.0},{:.3},{:.1},{},{figures}",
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
            row.ratio.map_or(String::new(), |ratio| format!("{ratio:.3}"))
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

/// Every run of PLAN at tt in one batch, JOBS at a time; writes FOLDER/cost.csv
pub fn cost_study(load: &Load, corner: &Corner, build: &Path, folder: &Path, jobs: usize) -> Result<Vec<CostRow>, String> {
    if !hrr::SHORT.coherent(COST_LO_HZ) {
        return Err(format!("the hrr tones at {} MHz are not coherent in its window", megahertz(COST_LO_HZ)));
    }

    // Stand-ins
    let netlists = build.join("netlist");
    let mut stand_ins = Vec::new();
    for source in &SOURCES {
        let stand_in = study::stand_in(&netlists, &build.join(source.folder), source)?;
        let path = folder.join("netlists").join(format!("rx_i_{}.spice", source.name));
        files::write(&path, stand_in.text.as_bytes())?;
        let array = if source.whole_array() {
            format!("the array from {}", build.join(source.folder).join("hr_gm_array.spice").display())
        } else {
            format!("{} dummy sites left out", stand_in.dummies_dropped)
        };
        println!("{}: {} MOS after flattening, {array}", path.display(), stand_in.mos_devices);
        stand_ins.push((stand_in.mos_devices, study::include_lines(&[path])?));
    }

    // Decks
    let mut decks = Vec::new();
    for planned in &PLAN {
        let run = planned.run();
        let includes = &stand_ins[planned.source].1;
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
                    mos_devices: stand_ins[planned.source].0,
                    measured,
                    reading,
                    ratio: None,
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
        CostRow { netlist: netlist.into(), lo_hz, settings, mos_devices: 0, measured: figures, reading: Reading::Match(window), ratio: None }
    }

    fn harmonic(netlist: &str, figures: Measured) -> CostRow {
        let reading = Reading::Hrr(Figures { gconv_ms: 46.1, hrr3_db: 47.8, hrr5_db: 51.0 });
        CostRow { netlist: netlist.into(), lo_hz: COST_LO_HZ, settings: loads::SETTINGS, mos_devices: 0, measured: figures, reading, ratio: None }
    }

    #[test]
    fn the_batch_holds_every_run_once() {
        let names: Vec<String> = PLAN.iter().map(Planned::name).collect();
        let mut unique = names.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), PLAN.len(), "{names:?}");
        assert_eq!(names[0], "magic_reference_500mhz");
        assert!(names.contains(&"merged_hrr_t800_500mhz".to_string()) && names.contains(&"reduced_hrr_t800_500mhz".to_string()));
        for source in [SCHEMATIC, MAGIC, REDUCED, MERGED] {
            let runs = |bench: Bench, settings: &Settings, lo_hz: f64| {
                PLAN.iter().filter(|run| run.source == source && run.bench == bench && run.settings == *settings && run.lo_hz == lo_hz).count()
            };
            assert_eq!(runs(Bench::Match, &bench::REFERENCE, COST_LO_HZ), 1, "{source}");
            assert_eq!(runs(Bench::Match, &bench::CHOSEN, COST_LO_HZ), 1, "{source}");
            assert_eq!(runs(Bench::Match, &bench::CHOSEN, S11_LO_HZ), 1, "{source}");
            let hrr = usize::from(source == REDUCED || source == MERGED);
            assert_eq!(runs(Bench::Hrr, &loads::SETTINGS, COST_LO_HZ), hrr, "{source}");
        }
        let hrr = PLAN.iter().find(|run| run.bench == Bench::Hrr).unwrap().run();
        assert_eq!((hrr.settings.steps_per_cycle, hrr.settings.options, hrr.settles_s), (800, ".options reltol=3e-3", vec![150e-9]));
        assert!(hrr::SHORT.coherent(COST_LO_HZ));
    }

    #[test]
    fn every_run_is_a_ratio_to_the_schematic_match_reference() {
        // 468 s over 200 cycles is 2.34 s a cycle; 234 s over 200 is half of it, 60 s over 120 cycles is 0.5 s
        let mut rows = vec![
            matched("merged", COST_LO_HZ, bench::CHOSEN, measured(234.0, 200.0)),
            matched("schematic", COST_LO_HZ, bench::REFERENCE, measured(468.0, 200.0)),
            matched("merged", S11_LO_HZ, bench::CHOSEN, measured(60.0, 120.0)),
            harmonic("merged", measured(702.0, 200.0)),
        ];
        add_ratios(&mut rows).unwrap();
        assert!((rows[1].measured.seconds_per_cycle() - 2.34).abs() < 1e-12);
        let ratios: Vec<f64> = rows.iter().map(|row| row.ratio.unwrap()).collect();
        assert!((ratios[0] - 0.5).abs() < 1e-12 && (ratios[1] - 1.0).abs() < 1e-12, "{ratios:?}");
        assert!((ratios[2] - 0.5 / 2.34).abs() < 1e-12 && (ratios[3] - 1.5).abs() < 1e-12, "{ratios:?}");

        // Neither an hrr run of the schematic nor a match reference at 300 MHz is the base
        let mut others = vec![
            CostRow { settings: bench::REFERENCE, ..harmonic("schematic", measured(468.0, 200.0)) },
            matched("schematic", S11_LO_HZ, bench::REFERENCE, measured(100.0, 120.0)),
            matched("merged", COST_LO_HZ, bench::REFERENCE, measured(100.0, 200.0)),
        ];
        assert_eq!(add_ratios(&mut others).unwrap_err(), "no match reference run of the schematic at the cost LO");
    }

    #[test]
    fn rows_sort_the_same_from_either_order() {
        let mut rows = vec![
            (MERGED, harmonic("merged", measured(1.0, 1.0))),
            (MERGED, matched("merged", S11_LO_HZ, bench::CHOSEN, measured(2.0, 1.0))),
            (MERGED, matched("merged", COST_LO_HZ, bench::CHOSEN, measured(3.0, 1.0))),
            (MERGED, matched("merged", COST_LO_HZ, bench::REFERENCE, measured(4.0, 1.0))),
            (SCHEMATIC, matched("schematic", COST_LO_HZ, bench::CHOSEN, measured(5.0, 1.0))),
        ];
        let order = |rows: &[(usize, CostRow)]| rows.iter().map(|(_, row)| row.measured.seconds).collect::<Vec<f64>>();
        sort_rows(&mut rows);
        assert_eq!(order(&rows), [5.0, 4.0, 3.0, 2.0, 1.0]);
        rows.reverse();
        sort_rows(&mut rows);
        assert_eq!(order(&rows), [5.0, 4.0, 3.0, 2.0, 1.0]);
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
            matched("schematic", COST_LO_HZ, bench::REFERENCE, measured(468.0, 200.0)),
            harmonic("merged", measured(702.0, 200.0)),
        ];
        add_ratios(&mut rows).unwrap();
        let table = cost_csv(&rows);
        let lines: Vec<&str> = table.lines().collect();
        assert!(lines[0].starts_with("netlist,bench,lo_mhz,") && lines[0].ends_with(",s11_db,zin_re_ohm,zin_im_ohm,gconv_ms,hrr3_db,hrr5_db"), "{table}");
        assert_eq!(lines[1], "schematic,match,500,pulse,T/200,150,,0,468.0,200,2.340,100.0,1.000,-20.000,50.000,-10.000,,,");
        assert_eq!(lines[2], "merged,hrr,500,pulse,T/800,150,.options reltol=3e-3,0,702.0,200,3.510,100.0,1.500,,,,46.1000,47.80,51.00");
        let columns = lines[0].split(',').count();
        assert!(lines.iter().all(|line| line.split(',').count() == columns), "{table}");
    }
}

