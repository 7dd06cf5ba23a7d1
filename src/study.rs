// ==================================================================================================
// study.rs
// Step and settling studies, and rx_i's netlists
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::bench::{self, LoForm, Load, Settings, Standalone};
use crate::files;
use crate::netlist;
use crate::ngspice::{self, Corner};
use crate::reduce;
use crate::sitemap;
use crate::sizer::switched::Complex;
use crate::spec::plain;

// --------------------------------------------------------------------------------------------------
// Study settings
// --------------------------------------------------------------------------------------------------

/// LO points of the step study, the band's ends
pub const STEP_LO_HZ:        [f64; 2] = [100e6, 500e6];
/// Step limits of either LO, as LO periods over the step
pub const STEPS_PER_CYCLE:   [u32; 3] = [200, 100, 50];
/// Settling times read as windows of one run, longest last
pub const SETTLES_S:         [f64; 3] = [50e-9, 100e-9, 150e-9];
/// Tolerance options tried at the largest step that holds; the kit's .spiceinit sets none
pub const TOLERANCE_OPTIONS: [&str; 6] = [
    ".options reltol=2e-3",
    ".options reltol=3e-3",
    ".options reltol=5e-3",
    ".options chgtol=1e-13",
    ".options trtol=14",
    ".options reltol=2e-3 trtol=14",
];
/// Zin error against the reference, as |Zin - Zin_ref| / |Zin_ref|, and S11 difference
pub const ZIN_TOLERANCE:     f64 = 0.01;
pub const S11_TOLERANCE_DB:  f64 = 0.1;

/// Cells that the stand-ins take from another netlist
pub const STAND_IN_CELLS:    [&str; 3] = ["gm_unit", "mixer_path", "rp_bank"];
/// Cells of the merged stand-in, whose array is the reduced one with every group merged
pub const MERGED_CELLS:      [&str; 3] = ["mixer_path", "rp_bank", "hr_gm_array"];
/// The drawn channel, reduced whole
pub const DRAWN_CELLS:       [&str; 1] = [netlist::RX_CELL];
/// Kit devices that are not MOS
pub const KIT_PASSIVES:      [&str; 4] = ["rppd", "rsil", "rhigh", "cap_cmim"];

// --------------------------------------------------------------------------------------------------
// Runs
// --------------------------------------------------------------------------------------------------

/// One ngspice run of the match bench with windows after each settling time
#[derive(Debug, Clone)]
pub struct Run {
    pub name: String,
    pub lo_hz: f64,
    pub settings: Settings,
    pub settles_s: Vec<f64>,
}

/// Zin and S11 of one coherent window
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub settle_s: f64,
    pub zin: Complex,
    pub s11_db: f64,
}

/// What one run printed
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub seconds: f64,
    pub timepoints: f64,
    pub lo_cycles: f64,
    pub points_per_cycle: f64,
    pub windows: Vec<Window>,
}

impl Measured {
    pub fn seconds_per_cycle(&self) -> f64 {
        self.seconds / self.lo_cycles
    }
}

pub fn megahertz(hertz: f64) -> String {
    plain(hertz / 1e6)
}

pub fn step_text(steps_per_cycle: u32) -> String {
    format!("T/{steps_per_cycle}")
}

pub fn lo_text(form: LoForm) -> &'static str {
    match form {
        LoForm::Pulse => "pulse",
        LoForm::Smooth => "smooth",
    }
}

/// A figure that rusage prints as "Label = number"
pub fn labelled(log: &str, label: &str, place: &str) -> Result<f64, String> {
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        if name.trim() != label {
            continue;
        }
        let number = value.split_whitespace().next().and_then(|word| word.parse::<f64>().ok());
        return match number {
            Some(number) if number.is_finite() => Ok(number),
            _ => Err(format!("{place}: '{}' is not a number", line.trim())),
        };
    }
    Err(format!("{place}: ngspice printed no {label}"))
}

/// Time, points and every window of a run's log
pub fn read_log(path: &Path, settles_s: &[f64]) -> Result<Measured, String> {
    let log = files::read_text(path)?;
    let place = path.display().to_string();
    let mut windows = Vec::new();
    for &settle_s in settles_s {
        let end = bench::window_suffix(settles_s, settle_s);
        let zin = Complex::new(
            ngspice::figure(&log, &format!("zin_re_ohm{end}"), &place)?,
            ngspice::figure(&log, &format!("zin_im_ohm{end}"), &place)?,
        );
        windows.push(Window { settle_s, zin, s11_db: ngspice::figure(&log, &format!("s11_db{end}"), &place)? });
    }
    Ok(Measured {
        seconds: labelled(&log, "Transient analysis time", &place)?,
        timepoints: labelled(&log, "Transient timepoints", &place)?,
        lo_cycles: ngspice::figure(&log, "lo_cycles", &place)?,
        points_per_cycle: ngspice::figure(&log, "points_per_cycle", &place)?,
        windows,
    })
}

/// Decks as (name, text), JOBS at a time, each in FOLDER/NAME; the outcome of each in order
pub fn run_decks(decks: &[(String, String)], folder: &Path, jobs: usize) -> Vec<Result<(), String>> {
    let next = AtomicUsize::new(0);
    let outcomes: Mutex<Vec<Option<Result<(), String>>>> = Mutex::new(vec![None; decks.len()]);
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some((name, deck)) = decks.get(index) else { break };
                let outcome = ngspice::run(&folder.join(name), name, deck).map(|_| ());
                outcomes.lock().unwrap()[index] = Some(outcome);
            });
        }
    });
    let names = decks.iter().map(|(name, _)| name);
    outcomes.into_inner().unwrap().into_iter().zip(names).map(|(outcome, name)| outcome.unwrap_or(Err(format!("{name} never ran")))).collect()
}

/// Every run, JOBS at a time, each in FOLDER/NAME; the log of each is read back from its file
pub fn run_all(runs: &[(Run, String)], folder: &Path, jobs: usize) -> Result<Vec<Measured>, String> {
    let decks: Vec<(String, String)> = runs.iter().map(|(run, deck)| (run.name.clone(), deck.clone())).collect();
    let outcomes = run_decks(&decks, folder, jobs);

    let mut measured = Vec::new();
    let mut failures = Vec::new();
    for ((run, _), outcome) in runs.iter().zip(outcomes) {
        let read = outcome.and_then(|()| read_log(&folder.join(&run.name).join(format!("{}.log", run.name)), &run.settles_s));
        match read {
            Ok(figures) => measured.push(figures),
            Err(error) => failures.push(error),
        }
    }
    if failures.is_empty() {
        Ok(measured)
    } else {
        Err(failures.join("\n"))
    }
}

/// The match bench on rx_i from INCLUDES, standalone at LO_HZ
pub fn channel_deck(load: &Load, corner: &Corner, run: &Run, includes: &str) -> String {
    let standalone = Standalone { lo_hz: run.lo_hz, vdd_v: corner.vdd_v, includes: includes.into(), settles_s: run.settles_s.clone() };
    bench::match_deck(load, corner, &run.settings, Some(&standalone))
}

/// .include lines of FILES, with absolute paths since every run has its own folder
pub fn include_lines(files: &[PathBuf]) -> Result<String, String> {
    let mut out = String::new();
    for file in files {
        let path = std::fs::canonicalize(file).map_err(|error| format!("{}: {}", file.display(), files::reason(&error)))?;
        writeln!(out, ".include {}", path.display()).unwrap();
    }
    Ok(out)
}

// --------------------------------------------------------------------------------------------------
// Step study
// --------------------------------------------------------------------------------------------------

/// One window of the step study, judged against the reference at its LO
#[derive(Debug, Clone)]
pub struct StepRow {
    pub variant: String,
    pub lo_hz: f64,
    pub settings: Settings,
    pub window: Window,
    pub seconds: f64,
    pub points_per_cycle: f64,
    pub zin_error: f64,
    pub s11_difference_db: f64,
}

impl StepRow {
    pub fn passes(&self) -> bool {
        within(self.zin_error, self.s11_difference_db)
    }
}

pub fn within(zin_error: f64, s11_difference_db: f64) -> bool {
    zin_error <= ZIN_TOLERANCE && s11_difference_db.abs() <= S11_TOLERANCE_DB
}

pub fn zin_error(zin: Complex, reference: Complex) -> f64 {
    (zin - reference).abs() / reference.abs()
}

pub fn variant_name(settings: &Settings) -> String {
    if *settings == bench::REFERENCE {
        return "reference".into();
    }
    let mut name = format!("{}_t{}", lo_text(settings.lo), settings.steps_per_cycle);
    for word in settings.options.split_whitespace().skip(1) {
        write!(name, "_{}", word.replace('=', "_")).unwrap();
    }
    name
}

pub fn step_runs(settings: &[Settings]) -> Vec<Run> {
    let mut runs = Vec::new();
    for lo_hz in STEP_LO_HZ.iter().rev() {
        for chosen in settings {
            let name = format!("{}_{}mhz", variant_name(chosen), megahertz(*lo_hz));
            runs.push(Run { name, lo_hz: *lo_hz, settings: chosen.clone(), settles_s: SETTLES_S.to_vec() });
        }
    }
    runs
}

/// Rows of every window, each against the reference's window after the reference's settling
pub fn step_rows(runs: &[Run], measured: &[Measured]) -> Result<Vec<StepRow>, String> {
    let mut rows = Vec::new();
    for (run, figures) in runs.iter().zip(measured) {
        let variant = variant_name(&run.settings);
        let reference = runs
            .iter()
            .zip(measured)
            .find(|(other, _)| other.settings == bench::REFERENCE && other.lo_hz == run.lo_hz)
            .and_then(|(_, other)| other.windows.iter().find(|window| window.settle_s == bench::REFERENCE.settle_s))
            .ok_or(format!("no reference window at {} MHz", megahertz(run.lo_hz)))?;
        for window in &figures.windows {
            rows.push(StepRow {
                variant: variant.clone(),
                lo_hz: run.lo_hz,
                settings: Settings { settle_s: window.settle_s, ..run.settings.clone() },
                window: *window,
                seconds: figures.seconds,
                points_per_cycle: figures.points_per_cycle,
                zin_error: zin_error(window.zin, reference.zin),
                s11_difference_db: window.s11_db - reference.s11_db,
            });
        }
    }
    Ok(rows)
}

/// Largest step, then shortest settling, then the fastest LO form and option, that holds at every LO point
pub fn choose(rows: &[StepRow], lo_points: &[f64]) -> Option<Settings> {
    let key = |settings: &Settings| (settings.steps_per_cycle, settings.settle_s.to_bits(), settings.lo == LoForm::Smooth, settings.options);
    let mut candidates: BTreeMap<(u32, u64, bool, &str), (Settings, usize, f64)> = BTreeMap::new();
    let mut failed = Vec::new();
    for row in rows {
        if !row.passes() || !lo_points.contains(&row.lo_hz) {
            failed.push(key(&row.settings));
            continue;
        }
        let entry = candidates.entry(key(&row.settings)).or_insert((row.settings.clone(), 0, 0.0));
        entry.1 += 1;
        entry.2 += row.seconds;
    }
    candidates
        .into_iter()
        .filter(|(key, (_, count, _))| *count == lo_points.len() && !failed.contains(key))
        .min_by(|(a, (_, _, a_seconds)), (b, (_, _, b_seconds))| {
            a.0.cmp(&b.0).then(a.1.cmp(&b.1)).then(a_seconds.total_cmp(b_seconds)).then(a.cmp(b))
        })
        .map(|(_, (settings, _, _))| settings)
}

pub fn step_csv(rows: &[StepRow]) -> String {
    let mut out = String::from(
        "variant,lo_mhz,lo,step,settle_ns,options,zin_re_ohm,zin_im_ohm,s11_db,zin_error_pct,s11_difference_db,seconds,points_per_cycle\n",
    );
    for row in rows {
        writeln!(
            out,
            "{},{},{},{},{},{},{:.3},{:.3},{:.3},{:.3},{:.3},{:.1},{:.1}",
            row.variant,
            megahertz(row.lo_hz),
            lo_text(row.settings.lo),
            step_text(row.settings.steps_per_cycle),
            plain(row.settings.settle_s * 1e9),
            row.settings.options,
            row.window.zin.re,
            row.window.zin.im,
            row.window.s11_db,
            row.zin_error * 100.0,
            row.s11_difference_db,
            row.seconds,
            row.points_per_cycle
        )
        .unwrap();
    }
    out
}

pub fn describe(settings: &Settings) -> String {
    let options = if settings.options.is_empty() { "no options".to_string() } else { settings.options.to_string() };
    format!(
        "{} LO, step {}, {} ns settling, {options}",
        lo_text(settings.lo),
        step_text(settings.steps_per_cycle),
        plain(settings.settle_s * 1e9)
    )
}

/// Smooth-LO settings at a step, with or without an option line
pub fn smooth(steps_per_cycle: u32, options: &'static str) -> Settings {
    Settings { lo: LoForm::Smooth, steps_per_cycle, settle_s: bench::REFERENCE.settle_s, options }
}

/// Either LO at each step, then the tolerance options at the largest step that holds
pub fn step_study(load: &Load, corner: &Corner, includes: &str, folder: &Path, jobs: usize) -> Result<(Vec<StepRow>, Settings), String> {
    let mut settings = vec![bench::REFERENCE];
    settings.extend(STEPS_PER_CYCLE[1..].iter().map(|&steps| Settings { steps_per_cycle: steps, ..bench::REFERENCE }));
    settings.extend(STEPS_PER_CYCLE.iter().map(|&steps| smooth(steps, "")));
    let mut runs = step_runs(&settings);
    let mut measured = run_all(&decks(load, corner, &runs, includes), folder, jobs)?;

    // Tolerance options
    let rows = step_rows(&runs, &measured)?;
    let Some(held) = choose(&rows, &STEP_LO_HZ) else {
        files::write(&folder.join("step.csv"), step_csv(&rows).as_bytes())?;
        return Err(format!("no step of either LO holds the reference (see {})", folder.join("step.csv").display()));
    };
    let options: Vec<Settings> = TOLERANCE_OPTIONS.iter().map(|&options| Settings { options, ..held.clone() }).collect();
    let option_runs = step_runs(&options);
    measured.extend(run_all(&decks(load, corner, &option_runs, includes), folder, jobs)?);
    runs.extend(option_runs);

    let rows = step_rows(&runs, &measured)?;
    files::write(&folder.join("step.csv"), step_csv(&rows).as_bytes())?;
    let chosen = choose(&rows, &STEP_LO_HZ).ok_or("no settings hold the reference at both LO points")?;
    Ok((rows, chosen))
}

fn decks(load: &Load, corner: &Corner, runs: &[Run], includes: &str) -> Vec<(Run, String)> {
    runs.iter().map(|run| (run.clone(), channel_deck(load, corner, run, includes))).collect()
}

// --------------------------------------------------------------------------------------------------
// Netlists
// --------------------------------------------------------------------------------------------------

/// A netlist of the cost study: where its cells come from and whether its dummies stay
#[derive(Debug, Clone, Copy)]
pub struct Source {
    pub name: &'static str,
    pub folder: &'static str,
    /// What the first line of each cell's file must say after "* CELL, "
    pub header: Option<&'static str>,
    pub drop_dummies: bool,
    /// Cells taken from the folder in place of the schematic's
    pub cells: &'static [&'static str],
}

impl Source {
    /// The array comes whole from the folder, so none of the schematic's array file is kept
    pub fn whole_array(&self) -> bool {
        self.cells.contains(&sitemap::ARRAY_CELL)
    }

    /// rx_i itself comes from the folder, so nothing of the schematic is kept but its ports
    pub fn whole_channel(&self) -> bool {
        self.cells.contains(&netlist::RX_CELL)
    }
}

pub const SOURCES: [Source; 5] = [
    Source { name: "schematic", folder: "netlist",   header: None,                          drop_dummies: false, cells: &STAND_IN_CELLS },
    Source { name: "drawn",     folder: "reduced",   header: Some(reduce::REDUCED_HEADER), drop_dummies: false, cells: &DRAWN_CELLS },
    Source { name: "magic",     folder: "extracted", header: Some(reduce::MAGIC_HEADER),   drop_dummies: true,  cells: &STAND_IN_CELLS },
    Source { name: "reduced",   folder: "reduced",   header: Some(reduce::REDUCED_HEADER), drop_dummies: true,  cells: &STAND_IN_CELLS },
    Source { name: "merged",    folder: "reduced",   header: Some(reduce::REDUCED_HEADER), drop_dummies: true,  cells: &MERGED_CELLS },
];

/// rx_i from one source, as one file
#[derive(Debug, Clone)]
pub struct StandIn {
    pub text: String,
    pub dummies_dropped: usize,
    pub mos_devices: usize,
}

/// SPICE lines with continuations joined
pub fn joined_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

/// Ports of .subckt CELL in TEXT
fn ports(text: &str, cell: &str, place: &str) -> Result<Vec<String>, String> {
    joined_lines(text)
        .iter()
        .map(|line| line.split_whitespace().map(str::to_string).collect::<Vec<_>>())
        .find(|words| words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell)
        .map(|words| words[2..].iter().filter(|word| !word.contains('=')).cloned().collect())
        .ok_or(format!("{place}: no .subckt {cell}"))
}

/// A site of the gm array whose every net is vdd
fn dummy_site(line: &str) -> bool {
    let words: Vec<&str> = line.split_whitespace().filter(|word| !word.contains('=')).collect();
    words.len() > 2 && words[0].to_ascii_uppercase().starts_with("XSITE") && words[1..words.len() - 1].iter().all(|net| *net == "vdd")
}

/// rx_i's schematic and, unless the source has its own, the array's from NETLISTS, with the source's cells
/// taken from CELLS
pub fn stand_in(netlists: &Path, cells: &Path, source: &Source) -> Result<StandIn, String> {
    let mut schematic = String::new();
    if !source.whole_channel() {
        schematic += &files::read_text(&netlists.join(format!("{}.spice", netlist::RX_CELL)))?;
    }
    if !source.whole_array() && !source.whole_channel() {
        schematic += &files::read_text(&netlists.join(format!("{}.spice", sitemap::ARRAY_CELL)))?;
    }
    let mut text = String::new();
    let mut dummies_dropped = 0;
    let mut skipping = false;
    for line in joined_lines(&schematic) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let taken = |cell: &str| source.cells.contains(&cell) || (source.drop_dummies && cell == sitemap::DUMMY_CELL);
        let opens_cell = words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && taken(words[1]);
        if opens_cell {
            skipping = true;
        }
        if skipping {
            skipping = !words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ends"));
            continue;
        }
        if source.drop_dummies && dummy_site(&line) {
            dummies_dropped += 1;
            continue;
        }
        writeln!(text, "{line}").unwrap();
    }

    // Cells
    for &cell in source.cells {
        let path = cells.join(format!("{cell}.spice"));
        let place = path.display().to_string();
        let cell_text = files::read_text(&path)?;
        if let Some(header) = source.header {
            reduce::check_header(&cell_text, cell, header, &place)?;
        }
        let schematic_path = netlists.join(format!("{cell}.spice"));
        let schematic_ports = ports(&files::read_text(&schematic_path)?, cell, &schematic_path.display().to_string())?;
        let cell_ports = ports(&cell_text, cell, &place)?;
        if cell_ports != schematic_ports {
            return Err(format!("{place}: ports {} differ from the schematic's {}", cell_ports.join(" "), schematic_ports.join(" ")));
        }
        writeln!(text, "\n{}", cell_text.trim_end()).unwrap();
    }

    let mos_devices = count_mos(&text, netlist::RX_CELL).map_err(|error| format!("rx_i_{} from {}: {error}", source.name, cells.display()))?;
    let rule = "=".repeat(98);
    let contents = match (source.whole_channel(), source.whole_array()) {
        (true, _) => format!("rx_i as drawn, from {}", source.folder),
        (false, true) => format!("rx_i with its cells and array from {}", source.folder),
        (false, false) => format!("rx_i with its cells from {}", source.folder),
    };
    let banner = format!("* {rule}\n* rx_i_{}.spice\n* {contents}\n* {rule}\n", source.name);
    Ok(StandIn { text: banner + &text, dummies_dropped, mos_devices })
}

/// MOS instances of TOP after flattening
pub fn count_mos(text: &str, top: &str) -> Result<usize, String> {
    let mut calls: BTreeMap<String, Vec<String>> = BTreeMap::new();
    let mut open: Option<String> = None;
    for line in joined_lines(text) {
        let words: Vec<&str> = line.split_whitespace().filter(|word| !word.contains('=')).collect();
        let Some(first) = words.first() else { continue };
        if first.eq_ignore_ascii_case(".subckt") && words.len() >= 2 {
            open = Some(words[1].to_string());
            calls.entry(words[1].to_string()).or_default();
        } else if first.eq_ignore_ascii_case(".ends") {
            open = None;
        } else if let Some(cell) = &open {
            let letter = first.chars().next().unwrap().to_ascii_uppercase();
            if letter == 'X' && words.len() >= 2 {
                calls.get_mut(cell).unwrap().push(words[words.len() - 1].to_string());
            } else if letter == 'M' {
                calls.get_mut(cell).unwrap().push(reduce::MOS_MODELS[0].to_string());
            }
        }
    }
    fn count(cell: &str, calls: &BTreeMap<String, Vec<String>>, depth: usize) -> Result<usize, String> {
        if depth > 32 {
            return Err(format!("subcircuit {cell} calls itself"));
        }
        let mut total = 0;
        for called in calls.get(cell).ok_or(format!("no .subckt {cell}"))? {
            if reduce::MOS_MODELS.contains(&called.as_str()) {
                total += 1;
            } else if calls.contains_key(called) {
                total += count(called, calls, depth + 1)?;
            } else if !KIT_PASSIVES.contains(&called.as_str()) {
                return Err(format!("{cell} calls {called}, which is neither defined nor a kit device"));
            }
        }
        Ok(total)
    }
    count(top, &calls, 0)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/study").join(name)
    }

    fn row(steps_per_cycle: u32, settle_ns: f64, options: &'static str, lo_hz: f64, zin_error: f64, seconds: f64) -> StepRow {
        let settings = Settings { lo: LoForm::Smooth, steps_per_cycle, settle_s: settle_ns / 1e9, options };
        let window = Window { settle_s: settings.settle_s, zin: Complex::real(50.0), s11_db: -15.0 };
        StepRow { variant: variant_name(&settings), lo_hz, settings, window, seconds, points_per_cycle: 100.0, zin_error, s11_difference_db: 0.0 }
    }

    #[test]
    fn zin_and_s11_just_inside_and_just_past_their_tolerance() {
        let reference = Complex::new(50.0, -18.0);
        let inside = reference + Complex::real(0.0099 * reference.abs());
        let past = reference + Complex::new(0.0, 0.0101 * reference.abs());
        assert!(within(zin_error(inside, reference), 0.099));
        assert!(!within(zin_error(past, reference), 0.0));
        assert!(within(0.0, -0.099));
        assert!(!within(0.0, 0.101) && !within(0.0, -0.101));
    }

    #[test]
    fn the_choice_is_the_same_in_either_order() {
        let (low, high) = (STEP_LO_HZ[0], STEP_LO_HZ[1]);
        let mut rows = vec![
            // T/50 misses at 500 MHz, T/100 holds after 100 ns at both points but after 50 ns only at 100 MHz
            row(50, 150.0, "", low, 0.002, 20.0),
            row(50, 150.0, "", high, 0.030, 90.0),
            row(100, 150.0, "", low, 0.001, 30.0),
            row(100, 150.0, "", high, 0.004, 200.0),
            row(100, 100.0, "", low, 0.002, 30.0),
            row(100, 100.0, "", high, 0.008, 200.0),
            row(100, 50.0, "", low, 0.003, 30.0),
            row(100, 50.0, "", high, 0.012, 200.0),
            // reltol=2e-3 holds and is faster; reltol=5e-3 is faster still but misses at 100 MHz
            row(100, 100.0, ".options reltol=2e-3", low, 0.004, 25.0),
            row(100, 100.0, ".options reltol=2e-3", high, 0.009, 170.0),
            row(100, 100.0, ".options reltol=5e-3", low, 0.011, 20.0),
            row(100, 100.0, ".options reltol=5e-3", high, 0.009, 150.0),
            row(200, 50.0, "", low, 0.0, 60.0),
            row(200, 50.0, "", high, 0.0, 400.0),
        ];
        let expected = Settings { lo: LoForm::Smooth, steps_per_cycle: 100, settle_s: 100e-9, options: ".options reltol=2e-3" };
        assert_eq!(choose(&rows, &STEP_LO_HZ), Some(expected.clone()));
        rows.reverse();
        assert_eq!(choose(&rows, &STEP_LO_HZ), Some(expected));
        let one_point: Vec<StepRow> = rows.into_iter().filter(|row| row.lo_hz == low).collect();
        assert_eq!(choose(&one_point, &STEP_LO_HZ), None, "one LO point alone is no choice");
    }

    #[test]
    fn a_log_reads_every_window() {
        let measured = read_log(&case("good.txt"), &SETTLES_S).unwrap();
        assert_eq!(measured.windows.len(), 3);
        assert_eq!(measured.windows[2].zin, Complex::new(50.90831, -18.0245));
        assert_eq!((measured.seconds, measured.timepoints), (76.7058, 16175.0));
    }

    #[test]
    fn a_missing_log_or_a_garbled_or_missing_figure_fails() {
        let missing = read_log(&case("no_such.log"), &SETTLES_S).unwrap_err();
        assert!(missing.ends_with("no_such.log: no such file"), "{missing}");
        let garbled = read_log(&case("garbled.txt"), &SETTLES_S).unwrap_err();
        assert!(garbled.ends_with("garbled.txt: ngspice printed no s11_db_100"), "{garbled}");
        let short = read_log(&case("no_window.txt"), &SETTLES_S).unwrap_err();
        assert!(short.ends_with("no_window.txt: ngspice printed no zin_im_ohm_50"), "{short}");
    }

    #[test]
    fn a_log_without_the_analysis_time_fails() {
        let error = read_log(&case("no_trantime.txt"), &[150e-9]).unwrap_err();
        assert!(error.ends_with("no_trantime.txt: ngspice printed no Transient analysis time"), "{error}");
    }

    #[test]
    fn the_stand_in_takes_the_cells_and_drops_the_dummies() {
        // The case array holds a unit, a load and a dummy site of three devices each
        let schematic = stand_in(&case("netlist"), &case("netlist"), &SOURCES[0]).unwrap();
        assert_eq!((schematic.mos_devices, schematic.dummies_dropped), (13, 0));
        let magic = stand_in(&case("netlist"), &case("extracted"), &SOURCES[2]).unwrap();
        assert_eq!((magic.mos_devices, magic.dummies_dropped), (15, 1));
        assert!(magic.text.contains("X4 tail vb vdd vdd sg13_lv_pmos w=9.49u l=1u\n"));
        assert!(!magic.text.contains("XMT tail") && !magic.text.contains("XSITE_0_0") && !magic.text.contains("gm_dummy"));
        assert!(magic.text.contains("\n.subckt gm_load inp inn vdd\n") && magic.text.contains("XSITE_2_0 bb0 bb4 vdd gm_load\n"));
        assert!(schematic.text.contains("\nXSITE_0_0 vdd gm_dummy\n") && schematic.text.contains("\n.subckt gm_dummy vdd\n"));
        assert!(magic.text.contains("XSITE_1_0 bb0 bb4 outp outn vb vdd gm_unit\n"));
    }

    #[test]
    fn a_missing_cell_or_other_ports_or_header_fail() {
        let missing = stand_in(&case("netlist"), &case("missing"), &SOURCES[2]).unwrap_err();
        assert!(missing.ends_with("missing/rp_bank.spice: no such file"), "{missing}");
        let swapped = stand_in(&case("netlist"), &case("swapped"), &SOURCES[2]).unwrap_err();
        assert!(swapped.contains("ports inn inp outp outn vb vdd differ from the schematic's inp inn"), "{swapped}");
        let header = stand_in(&case("netlist"), &case("extracted"), &SOURCES[3]).unwrap_err();
        assert!(header.contains("line 1 is not '* gm_unit, reduced by mako reduce"), "{header}");
    }

    #[test]
    fn the_merged_stand_in_takes_the_array_whole_from_the_reduced_folder() {
        let merged = stand_in(&case("netlist"), &case("reduced"), &SOURCES[4]).unwrap();
        assert_eq!((merged.mos_devices, merged.dummies_dropped), (8, 0));
        assert!(merged.text.contains("\n* hr_gm_array, reduced by mako reduce from Magic's extraction\n"));
        assert!(merged.text.contains("\nX4 vdd bb0 vdd vdd sg13_lv_pmos w=59.64u"), "the merged load device");
        assert_eq!(merged.text.matches(".subckt hr_gm_array ").count(), 1);
        for cell in ["gm_unit", "gm_load", "gm_dummy"] {
            assert!(!merged.text.contains(cell), "{cell} is left in");
        }
        assert!(!merged.text.contains("XSITE") && merged.text.contains("* rx_i with its cells and array from reduced\n"));

        // The unmerged stand-in from the same folder keeps the schematic's array with the reduced gm_unit
        let reduced = stand_in(&case("netlist"), &case("reduced"), &SOURCES[3]).unwrap();
        assert_eq!((reduced.mos_devices, reduced.dummies_dropped), (10, 1));
        assert!(reduced.text.contains("XSITE_1_0 bb0 bb4 outp outn vb vdd gm_unit\n") && reduced.text.contains("\n.subckt gm_load inp inn vdd\n"));
        assert!(!reduced.text.contains("X4 vdd bb0 vdd vdd"));
    }

    #[test]
    fn a_merged_array_with_other_ports_or_without_the_reduced_header_or_missing_fails() {
        let ports = stand_in(&case("netlist"), &case("merged_ports"), &SOURCES[4]).unwrap_err();
        assert!(ports.contains("merged_ports/hr_gm_array.spice: ports bb4 bb0 outp outn vb vdd differ from the schematic's bb0 bb4"), "{ports}");
        let header = stand_in(&case("netlist"), &case("merged_header"), &SOURCES[4]).unwrap_err();
        assert!(header.ends_with("merged_header/hr_gm_array.spice: line 1 is not '* hr_gm_array, reduced by mako reduce from Magic's extraction'"), "{header}");
        let missing = stand_in(&case("netlist"), &case("merged_missing"), &SOURCES[4]).unwrap_err();
        assert!(missing.ends_with("merged_missing/hr_gm_array.spice: no such file"), "{missing}");
        let magic = stand_in(&case("netlist"), &case("extracted"), &SOURCES[4]).unwrap_err();
        assert!(magic.contains("line 1 is not '* mixer_path, reduced by mako reduce"), "{magic}");
    }

    #[test]
    fn the_drawn_netlist_is_the_reduced_rx_i_alone() {
        let drawn = stand_in(&case("netlist"), &case("drawn"), &SOURCES[1]).unwrap();
        assert_eq!((drawn.mos_devices, drawn.dummies_dropped), (6, 0));
        assert!(drawn.text.starts_with(&format!("* {}\n* rx_i_drawn.spice\n* rx_i as drawn, from reduced\n", "=".repeat(98))), "{}", drawn.text);
        assert!(drawn.text.contains("\n* rx_i, reduced by mako reduce from Magic's extraction\n") && drawn.text.contains("\nCw1 outp outn 3.1e-15\n"));
        assert_eq!(drawn.text.matches(".subckt ").count(), 1);
        for cell in ["XPATH0", "mixer_path", "rp_bank", "hr_gm_array", "gm_unit"] {
            assert!(!drawn.text.contains(cell), "{cell} is left in");
        }
    }

    #[test]
    fn a_missing_or_garbled_drawn_netlist_or_other_ports_or_header_fail() {
        let missing = stand_in(&case("netlist"), &case("missing"), &SOURCES[1]).unwrap_err();
        assert!(missing.ends_with("missing/rx_i.spice: no such file"), "{missing}");
        let ports = stand_in(&case("netlist"), &case("drawn_ports"), &SOURCES[1]).unwrap_err();
        assert!(ports.contains("drawn_ports/rx_i.spice: ports rf lob lo ibias outp outn vdd vss differ from the schematic's rf lo lob"), "{ports}");
        let magic = stand_in(&case("netlist"), &case("drawn_magic"), &SOURCES[1]).unwrap_err();
        assert!(magic.ends_with("drawn_magic/rx_i.spice: line 1 is not '* rx_i, reduced by mako reduce from Magic's extraction'"), "{magic}");
        let garbled = stand_in(&case("netlist"), &case("drawn_garbled"), &SOURCES[1]).unwrap_err();
        assert!(garbled.ends_with("drawn_garbled: rx_i calls hr_gm_array, which is neither defined nor a kit device"), "{garbled}");
    }
}
