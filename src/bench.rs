// ==================================================================================================
// bench.rs
// Match bench deck and its method check on known loads
// ==================================================================================================

use std::f64::consts::PI;
use std::fmt::Write;
use std::path::Path;

use crate::netlist::{self, RX_CELL};
use crate::ngspice::{self, Corner};
use crate::sizer::bank::MatchDesign;
use crate::sizer::matching;
use crate::sizer::plan::PATHS;
use crate::sizer::switched::{self, Complex};
use crate::spec::{self, plain};

// --------------------------------------------------------------------------------------------------
// Bench settings
// --------------------------------------------------------------------------------------------------

/// Tone of -40 dBm available from 50 ohm: 6.32 mV peak EMF, half of it across a match
pub const TONE_EMF_V:      f64 = 0.00632;
/// Coherent at 100, 300 and 500 MHz: 25, 75 or 125 LO cycles and 26, 76 or 126 tone cycles
pub const WINDOW_S:        f64 = 250e-9;
/// Time points of an LO period on the grid of the coherent sum
pub const GRID_PER_CYCLE:  u32 = 400;
/// The folded cascode of the next stage holds the outputs here
pub const OUTPUT_V:        f64 = 0.3;
/// Source of the method check, whose hand figures are worked against 50 ohm
pub const METHOD_SOURCE_OHM: f64 = 50.0;
/// 10 to 90 % of a tanh edge is 2 atanh(0.8) time constants
pub const TANH_EDGE_SPAN:  f64 = 2.197_224_577_336_219;

/// LO sources: the pulse form, or smooth edges that set no simulator breakpoint
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum LoForm {
    Pulse,
    Smooth,
}

/// LO form, step limit, settling and tolerance options of a match run
#[derive(Debug, Clone, PartialEq)]
pub struct Settings {
    pub lo: LoForm,
    /// Step limit as a fraction of the LO period
    pub steps_per_cycle: u32,
    pub settle_s: f64,
    /// ngspice option line, empty for the defaults
    pub options: &'static str,
}

/// The reference of the step and settling study
pub const REFERENCE: Settings = Settings { lo: LoForm::Pulse, steps_per_cycle: 200, settle_s: 150e-9, options: "" };

/// Settings of the signed-off bench, from mako step-study. The smooth LO is not used, because it read Zin more
/// than 1 % off the reference at every step tried, and 1.6 % off at 500 MHz even at T/1000.
pub const CHOSEN: Settings = Settings { lo: LoForm::Pulse, steps_per_cycle: 50, settle_s: 50e-9, options: ".options reltol=3e-3" };

/// What the bench drives: rx_i, or a known load for the method check
pub enum Load<'a> {
    Channel { design: &'a MatchDesign, bias_a: f64, source_ohm: f64 },
    Known { circuit: String, lo_hz: f64, vdd_v: f64 },
}

impl Load<'_> {
    pub fn source_ohm(&self) -> f64 {
        match self {
            Load::Channel { source_ohm, .. } => *source_ohm,
            Load::Known { .. } => METHOD_SOURCE_OHM,
        }
    }
}

/// A run outside signoff: its own LO, supply and netlists
pub struct Standalone {
    pub lo_hz: f64,
    pub vdd_v: f64,
    /// .include lines of rx_i and its cells
    pub includes: String,
    /// Settling times measured as windows of one run, longest last
    pub settles_s: Vec<f64>,
}

// --------------------------------------------------------------------------------------------------
// Deck
// --------------------------------------------------------------------------------------------------

/// Rp code of each LO as one parameter: the nearest row of the code table, rows of one code merged
fn code_expression(design: &MatchDesign) -> String {
    let rows = &design.codes;
    let mut expression = rows.last().map(|row| row.code.to_string()).unwrap_or_default();
    for pair in rows.windows(2).rev() {
        if pair[0].code == pair[1].code {
            continue;
        }
        let edge = (pair[0].lo_hz + pair[1].lo_hz) / 2.0;
        expression = format!("flo < {edge:e} ? {} : ({expression})", pair[0].code);
    }
    expression
}

/// The code table's highest LO, refused where the LO pulse keeps no flat top
pub fn check_pulse(design: &MatchDesign) -> Result<(), String> {
    let top_hz = design.codes.iter().map(|row| row.lo_hz).fold(f64::NAN, f64::max);
    if !top_hz.is_finite() || top_hz <= 0.0 {
        return Err("bench: the sizing's code table holds no LO".into());
    }
    let top_s = spec::lo_pulse_top_s(top_hz);
    if top_s > 0.0 {
        return Ok(());
    }
    Err(format!(
        "bench: at the band's top, {}, the LO pulse (T/8 less two {} edges) is {} wide, and it must be positive",
        spec::quantity(top_hz, "Hz"),
        spec::picoseconds(spec::LO_EDGE_S),
        spec::picoseconds(top_s)
    ))
}

/// LO phases and their complements. Each phase fills one eighth of the period, so neighbours never
/// overlap, and is T/8 - 20 ps wide at 50 %.
pub fn lo_sources(form: LoForm) -> String {
    let edge_ps = spec::LO_EDGE_S * 1e12;
    let mut out = String::new();
    match form {
        LoForm::Pulse => {
            writeln!(out, ".param high = {{period / 8 - {}p}}", plain(2.0 * edge_ps)).unwrap();
            let edge = plain(edge_ps);
            for k in 0..PATHS {
                writeln!(out, "VLO{k} lo{k} 0 pulse(0 {{vdd}} {{{k} * period / 8}} {edge}p {edge}p {{high}} {{period}})").unwrap();
            }
            for k in 0..PATHS {
                writeln!(out, "VLOB{k} lob{k} 0 pulse({{vdd}} 0 {{{k} * period / 8}} {edge}p {edge}p {{high}} {{period}})").unwrap();
            }
        }
        LoForm::Smooth => {
            // Two tanh edges about the phase's centre, in a time folded to one period with the fold
            // half a period away, where both edges are flat to the last bit.
            writeln!(out, ".param width = {{period / 8 - {}p}}", plain(edge_ps)).unwrap();
            writeln!(out, ".param tau = {{{}p / {TANH_EDGE_SPAN}}}", plain(edge_ps)).unwrap();
            writeln!(out, ".func lo_time(t, k) {{t + period / 2 - (k + 0.5) * period / 8 - period * floor((t + period / 2 - (k + 0.5) * period / 8) / period)}}").unwrap();
            writeln!(out, ".func lo_wave(t, k) {{vdd / 2 * (tanh((lo_time(t, k) - period / 2 + width / 2) / tau) - tanh((lo_time(t, k) - period / 2 - width / 2) / tau))}}").unwrap();
            for k in 0..PATHS {
                writeln!(out, "BLO{k} lo{k} 0 v = lo_wave(time, {k})").unwrap();
            }
            for k in 0..PATHS {
                writeln!(out, "BLOB{k} lob{k} 0 v = vdd - v(lo{k})").unwrap();
            }
        }
    }
    out
}

/// Suffix of a window's figures when one run holds windows after several settling times
pub fn window_suffix(settles_s: &[f64], settle_s: f64) -> String {
    if settles_s.len() > 1 {
        format!("_{}", plain(settle_s * 1e9))
    } else {
        String::new()
    }
}

pub fn nanoseconds(seconds: f64) -> String {
    plain(seconds * 1e9) + "n"
}

/// Where the transient's grid and step limit are written
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Grid {
    /// tran in the control block, from control values
    Control,
    /// A .tran card from parameters, run by the control block
    Card,
}

/// .tran card of a Grid::Card deck
pub fn tran_card(settings: &Settings, settles_s: &[f64], window_s: f64) -> String {
    let first = settles_s.iter().copied().fold(f64::INFINITY, f64::min);
    let last = settles_s.iter().copied().fold(0.0, f64::max);
    format!(
        ".tran {{period / {GRID_PER_CYCLE}}} {} {} {{period / {}}}\n",
        nanoseconds(last + window_s),
        nanoseconds(first),
        settings.steps_per_cycle
    )
}

/// Transient from the first settling to the last window's end, saving and then linearizing VECTORS
pub fn transient(settings: &Settings, settles_s: &[f64], window_s: f64, vectors: &str, grid: Grid) -> String {
    let first = settles_s.iter().copied().fold(f64::INFINITY, f64::min);
    let last = settles_s.iter().copied().fold(0.0, f64::max);
    let mut out = String::new();
    writeln!(out, "save {vectors}").unwrap();
    if !settings.options.is_empty() {
        writeln!(out, "{}", settings.options).unwrap();
    }
    match grid {
        Grid::Control => {
            writeln!(out, "let step_limit = 1 / (lo_hz * {})", settings.steps_per_cycle).unwrap();
            writeln!(out, "let grid = 1 / (lo_hz * {GRID_PER_CYCLE})").unwrap();
            writeln!(out, "tran $&grid {} {} $&step_limit", nanoseconds(last + window_s), nanoseconds(first)).unwrap();
        }
        Grid::Card => writeln!(out, "run").unwrap(),
    }
    writeln!(out, "let lo_cycles = {} * lo_hz", nanoseconds(last + window_s)).unwrap();
    writeln!(out, "let points_per_cycle = length(time) / ({} * lo_hz)", nanoseconds(last + window_s - first)).unwrap();
    writeln!(out, "print lo_cycles\nprint points_per_cycle").unwrap();
    writeln!(out, "\n* Coherent windows\nlinearize {vectors}").unwrap();
    out
}

/// Start of the window after SETTLE_S, in grid points from the first settling
pub fn window_start(settles_s: &[f64], settle_s: f64) -> String {
    let first = settles_s.iter().copied().fold(f64::INFINITY, f64::min);
    format!("let start = floor({GRID_PER_CYCLE} * {} * lo_hz + 0.5)", nanoseconds(settle_s - first))
}

/// DFT of rf's voltage and the source current at the tone over a coherent window after each settling
fn analysis(settings: &Settings, settles_s: &[f64], source_ohm: f64) -> String {
    let source = plain(source_ohm);
    let mut out = transient(settings, settles_s, WINDOW_S, "v(rf) v(source)", Grid::Control);
    writeln!(out, "let omega = 2 * pi * tone_hz").unwrap();
    writeln!(out, "let window_points = floor({GRID_PER_CYCLE} * {} * lo_hz + 0.5)", nanoseconds(WINDOW_S)).unwrap();
    for settle in settles_s {
        let suffix = window_suffix(settles_s, *settle);
        writeln!(out, "\n* Tone bin after {}", nanoseconds(*settle)).unwrap();
        writeln!(out, "{}", window_start(settles_s, *settle)).unwrap();
        writeln!(out, "let t = time[start, start + window_points - 1]").unwrap();
        writeln!(out, "let v_rf = v(rf)[start, start + window_points - 1]").unwrap();
        writeln!(out, "let i_rf = (v(source)[start, start + window_points - 1] - v_rf) / {source}").unwrap();
        writeln!(out, "let v_re = 2 * mean(v_rf * cos(omega * t))").unwrap();
        writeln!(out, "let v_im = -2 * mean(v_rf * sin(omega * t))").unwrap();
        writeln!(out, "let i_re = 2 * mean(i_rf * cos(omega * t))").unwrap();
        writeln!(out, "let i_im = -2 * mean(i_rf * sin(omega * t))").unwrap();
        writeln!(out, "let power = i_re^2 + i_im^2").unwrap();
        writeln!(out, "let zin_re_ohm{suffix} = (v_re * i_re + v_im * i_im) / power").unwrap();
        writeln!(out, "let zin_im_ohm{suffix} = (v_im * i_re - v_re * i_im) / power").unwrap();
        writeln!(
            out,
            "let gamma_squared = ((zin_re_ohm{suffix} - {source})^2 + zin_im_ohm{suffix}^2) / ((zin_re_ohm{suffix} + {source})^2 + zin_im_ohm{suffix}^2)"
        )
        .unwrap();
        writeln!(out, "let s11_db{suffix} = 10 * log10(gamma_squared)").unwrap();
        writeln!(out, "print s11_db{suffix}\nprint zin_re_ohm{suffix}\nprint zin_im_ohm{suffix}").unwrap();
    }
    out
}

/// .param lines of a deck with its own LO and supply, a known load's or a standalone run's
pub fn own_parameters(load: &Load, standalone: Option<&Standalone>) -> String {
    let mut out = String::new();
    if let Load::Known { lo_hz, vdd_v, .. } = load {
        writeln!(out, ".param flo = {lo_hz:e}\n.param vdd = {}", plain(*vdd_v)).unwrap();
    }
    if let Some(run) = standalone {
        writeln!(out, ".param flo = {:e}\n.param vdd = {}", run.lo_hz, plain(run.vdd_v)).unwrap();
    }
    out
}

/// Rp code from the code table and the bias of rx_i
pub fn channel_sources(design: &MatchDesign, bias_a: f64) -> String {
    let mut out = String::new();
    writeln!(out, "* Rp code from the code table").unwrap();
    writeln!(out, ".param code = {{{}}}", code_expression(design)).unwrap();
    for k in 0..design.bank.bits {
        let (high, low) = (1u32 << (k + 1), 1u32 << k);
        writeln!(out, "VRP{k} rp{k} 0 {{vdd * (floor(code / {low}) - 2 * floor(code / {high}))}}").unwrap();
    }
    writeln!(out, "\n* Bias and outputs").unwrap();
    writeln!(out, "IBIAS ibias 0 {}", plain(bias_a)).unwrap();
    out
}

/// The next stage's hold on the outputs
pub fn output_sources() -> String {
    format!("VOUTP outp 0 {}\nVOUTN outn 0 {}\n", plain(OUTPUT_V), plain(OUTPUT_V))
}

/// rx_i between the bench's nets, vss on ground
pub fn channel_call(bits: u32) -> String {
    let ports: Vec<String> = netlist::rx_ports(bits).into_iter().map(|port| if port == "vss" { "0".into() } else { port }).collect();
    format!("XDUT {} {RX_CELL}\n", ports.join(" "))
}

/// Deck text: for signoff when it drives rx_i without a standalone run, else with its own temperature,
/// and with a standalone run's netlists and timing
pub fn finish(deck: ngspice::Deck, load: &Load, corner: &Corner, standalone: Option<&Standalone>) -> String {
    let mut analysis = deck.analysis;
    let mut includes = corner.passive_libraries();
    if let Some(run) = standalone {
        analysis.push_str("rusage trantime tranpoints\n");
        includes = run.includes.clone() + &includes;
    }
    let deck = ngspice::Deck { analysis, includes: &includes, ..deck };
    match (load, standalone) {
        (Load::Channel { .. }, None) => deck.bench_text(corner),
        _ => deck.text(corner),
    }
}

/// The match bench, on rx_i for signoff or standalone, or on a known load with its own parameters
pub fn match_deck(load: &Load, corner: &Corner, settings: &Settings, standalone: Option<&Standalone>) -> String {
    let source_ohm = load.source_ohm();
    let mut sources = own_parameters(load, standalone);
    writeln!(sources, ".param period = {{1 / flo}}").unwrap();
    writeln!(sources, ".csparam lo_hz = {{flo}}").unwrap();
    writeln!(sources, ".csparam tone_hz = {{flo + {:e}}}", matching::TONE_OFFSET_HZ).unwrap();
    writeln!(sources, "\n* Supply and source").unwrap();
    writeln!(sources, "VDD vdd 0 {{vdd}}").unwrap();
    writeln!(sources, "VSOURCE source 0 sin(0 {} {{flo + {:e}}})", plain(TONE_EMF_V), matching::TONE_OFFSET_HZ).unwrap();
    writeln!(sources, "RSOURCE source rf {}", plain(source_ohm)).unwrap();
    writeln!(sources, "\n* LO phases\n{}", lo_sources(settings.lo)).unwrap();

    let circuit = match load {
        Load::Channel { design, bias_a, .. } => {
            sources += &channel_sources(design, *bias_a);
            sources += &output_sources();
            channel_call(design.bank.bits)
        }
        Load::Known { circuit, .. } => circuit.clone(),
    };
    let settles = standalone.map_or(vec![settings.settle_s], |run| run.settles_s.clone());
    let deck = ngspice::Deck {
        name: "match",
        about: "Input match of rx_i: Zin and S11 at a tone 4 MHz above the LO",
        sources,
        circuit,
        analysis: analysis(settings, &settles, source_ohm),
        includes: "",
    };
    finish(deck, load, corner, standalone)
}

// --------------------------------------------------------------------------------------------------
// Method check
// --------------------------------------------------------------------------------------------------

/// A known load and the Zin a hand calculation gives at the bench's tone
pub struct KnownLoad {
    pub name: &'static str,
    pub circuit: &'static str,
    pub resistance_ohm: f64,
    /// Series capacitance, none for a plain resistor
    pub capacitance_f: Option<f64>,
}

pub const KNOWN_LOADS: [KnownLoad; 3] = [
    KnownLoad { name: "load_50_ohm", circuit: "RLOAD rf 0 50\n", resistance_ohm: 50.0, capacitance_f: None },
    KnownLoad { name: "load_100_ohm", circuit: "RLOAD rf 0 100\n", resistance_ohm: 100.0, capacitance_f: None },
    KnownLoad {
        name: "load_30_ohm_10_pf",
        circuit: "RLOAD rf middle 30\nCLOAD middle 0 10p\n",
        resistance_ohm: 30.0,
        capacitance_f: Some(10e-12),
    },
];

/// LO of the method check: 300 MHz, so the tone is at 304 MHz
pub const METHOD_LO_HZ: f64 = 300e6;
/// S11 the bench must read within this of the hand figure, and a match under this
pub const METHOD_TOLERANCE_DB: f64 = 0.2;
pub const MATCHED_BELOW_DB:    f64 = -40.0;

impl KnownLoad {
    pub fn impedance(&self, tone_hz: f64) -> Complex {
        let reactance = self.capacitance_f.map_or(0.0, |c| -1.0 / (2.0 * PI * tone_hz * c));
        Complex::new(self.resistance_ohm, reactance)
    }
}

/// One method run: what the bench printed against the hand figure
#[derive(Debug, Clone, PartialEq)]
pub struct MethodOutcome {
    pub name: String,
    pub expected: Complex,
    pub zin: Complex,
    pub s11_db: f64,
}

impl MethodOutcome {
    pub fn expected_db(&self) -> f64 {
        switched::s11_db(self.expected, METHOD_SOURCE_OHM)
    }

    /// A matched load reads under -40 dB; any other reads its S11 within 0.2 dB and the sign of Im(Zin)
    pub fn passes(&self) -> bool {
        let expected = self.expected_db();
        if expected < MATCHED_BELOW_DB {
            return self.s11_db < MATCHED_BELOW_DB;
        }
        let same_sign = self.expected.im == 0.0 || self.expected.im.signum() == self.zin.im.signum();
        (self.s11_db - expected).abs() <= METHOD_TOLERANCE_DB && same_sign
    }
}

pub fn read_method(name: &str, log: &str, expected: Complex, deck: &str) -> Result<MethodOutcome, String> {
    let zin = Complex::new(ngspice::figure(log, "zin_re_ohm", deck)?, ngspice::figure(log, "zin_im_ohm", deck)?);
    Ok(MethodOutcome { name: name.into(), expected, zin, s11_db: ngspice::figure(log, "s11_db", deck)? })
}

/// Every known load through the bench writer and ngspice
pub fn method_check(corner: &Corner, run_folder: &Path) -> Result<Vec<MethodOutcome>, String> {
    let tone_hz = METHOD_LO_HZ + matching::TONE_OFFSET_HZ;
    let mut outcomes = Vec::new();
    for known in &KNOWN_LOADS {
        let load = Load::Known { circuit: known.circuit.into(), lo_hz: METHOD_LO_HZ, vdd_v: corner.vdd_v };
        let log = ngspice::run(run_folder, known.name, &match_deck(&load, corner, &CHOSEN, None))?;
        outcomes.push(read_method(known.name, &log, known.impedance(tone_hz), &format!("{}.sp", known.name))?);
    }
    Ok(outcomes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizer::bank::example_design;

    #[test]
    fn the_code_expression_picks_the_nearest_row() {
        let text = code_expression(&example_design(&[(100e6, 15), (125e6, 11), (150e6, 9)]));
        assert_eq!(text, "flo < 1.125e8 ? 15 : (flo < 1.375e8 ? 11 : (9))");
        let merged = code_expression(&example_design(&[(100e6, 15), (125e6, 15), (150e6, 9), (175e6, 9)]));
        assert_eq!(merged, "flo < 1.375e8 ? 15 : (9)");
    }

    #[test]
    fn the_pulse_just_inside_and_just_past_its_top_closing() {
        // T/8 is 40 ps at 3.125 GHz, the two edges take all of it
        assert!(check_pulse(&example_design(&[(100e6, 15), (3.12e9, 1)])).is_ok());
        let past = check_pulse(&example_design(&[(100e6, 15), (3.13e9, 1)])).unwrap_err();
        assert_eq!(past, "bench: at the band's top, 3.13 GHz, the LO pulse (T/8 less two 20 ps edges) is -0.06 ps wide, and it must be positive");
        let reversed = check_pulse(&example_design(&[(3.13e9, 1), (100e6, 15)])).unwrap_err();
        assert!(reversed.contains("at the band's top, 3.13 GHz"), "{reversed}");
        assert!(check_pulse(&example_design(&[])).unwrap_err().contains("holds no LO"));
        assert!(check_pulse(&example_design(&[(f64::NAN, 1)])).unwrap_err().contains("holds no LO"));
    }

    #[test]
    fn the_hand_figures_of_the_known_loads() {
        // 100 ohm reflects 1/3, -9.54 dB; 30 ohm and 10 pF at 304 MHz is 30 - j52.35 ohm, -4.64 dB
        let tone = METHOD_LO_HZ + matching::TONE_OFFSET_HZ;
        assert!((switched::s11_db(KNOWN_LOADS[1].impedance(tone), 50.0) + 9.542).abs() < 1e-3);
        let rc = KNOWN_LOADS[2].impedance(tone);
        assert!((rc.im + 52.35).abs() < 0.01, "{rc:?}");
        assert!((switched::s11_db(rc, 50.0) + 4.64).abs() < 0.01);
    }

    fn outcome(expected: Complex, zin: Complex, s11_db: f64) -> MethodOutcome {
        MethodOutcome { name: "t".into(), expected, zin, s11_db }
    }

    #[test]
    fn method_just_inside_and_just_past_its_tolerance() {
        let hundred = Complex::real(100.0);
        assert!(outcome(hundred, hundred, -9.542 + 0.19).passes());
        assert!(!outcome(hundred, hundred, -9.542 - 0.21).passes());
        let matched = Complex::real(50.0);
        assert!(outcome(matched, matched, -40.1).passes());
        assert!(!outcome(matched, matched, -39.9).passes());
    }

    #[test]
    fn a_swapped_sign_of_the_reactance_fails() {
        let rc = Complex::new(30.0, -52.35);
        assert!(outcome(rc, rc, -4.64).passes());
        assert!(!outcome(rc, rc.conj(), -4.64).passes());
    }

    #[test]
    fn a_log_without_a_figure_or_garbled_fails() {
        let expected = Complex::real(100.0);
        let log = "s11_db = -9.5\nzin_re_ohm = 99\n";
        assert!(read_method("t", log, expected, "t.sp").unwrap_err().contains("printed no zin_im_ohm"));
        let garbled = "s11_db = -9.5x\nzin_re_ohm = 99\nzin_im_ohm = 0\n";
        assert!(read_method("t", garbled, expected, "t.sp").unwrap_err().contains("printed no s11_db"));
    }

    /// First crossing of a level after a time, by linear interpolation between samples
    fn crossing(times: &[f64], values: &[f64], level: f64, rising: bool, after: f64) -> f64 {
        (1..values.len())
            .filter(|&i| times[i - 1] >= after)
            .find_map(|i| {
                let (before, now) = (values[i - 1] - level, values[i] - level);
                let crosses = if rising { before < 0.0 && now >= 0.0 } else { before > 0.0 && now <= 0.0 };
                crosses.then(|| times[i - 1] + (times[i] - times[i - 1]) * before / (before - now))
            })
            .unwrap()
    }

    #[test]
    fn the_smooth_lo_phases_hold_width_gap_edge_and_complement() {
        let (lo_hz, vdd) = (500e6, 1.2);
        let period = 1.0 / lo_hz;
        let paths = PATHS;
        let names: Vec<String> = (0..PATHS).map(|k| format!("v(lo{k})")).chain((0..PATHS).map(|k| format!("v(lob{k})"))).collect();
        let complements: String =
            (0..paths).map(|k| format!("let complement_offset_{k} = vecmax(abs(v(lo{k}) + v(lob{k}) - {vdd}))\nprint complement_offset_{k}\n")).collect();
        let deck = format!(
            "* lo_waves\n.param flo = {lo_hz:e}\n.param vdd = {vdd}\n.param period = {{1 / flo}}\n{}\n.control\nset num_threads=1\n\
             tran 0.25p 4n 0 0.25p\nset wr_singlescale\nset wr_vecnames\nwrdata lo_waves.txt {}\n{complements}.endc\n.end\n",
            lo_sources(LoForm::Smooth),
            names.join(" ")
        );
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/lo_waves");
        let log = ngspice::run(&folder, "lo_waves", &deck).unwrap();
        let columns = ngspice::read_columns(&folder.join("lo_waves.txt")).unwrap();
        let column = |name: &str| -> Vec<f64> {
            let index = columns.column(name).unwrap();
            columns.rows.iter().map(|row| row[index]).collect()
        };
        let times = column("time");
        let waves: Vec<Vec<f64>> = names.iter().map(|name| column(name)).collect();

        // Width at 50 % and the 10 to 90 % edge, in the second period
        for (k, wave) in waves.iter().take(paths).enumerate() {
            let rise = crossing(&times, wave, vdd / 2.0, true, period - period / 16.0);
            let width = crossing(&times, wave, vdd / 2.0, false, rise) - rise;
            assert!((width - (period / 8.0 - spec::LO_EDGE_S)).abs() < 0.1e-12, "lo{k} is {width:e} s wide at 50 %");
            let ten = crossing(&times, wave, 0.1 * vdd, true, rise - 2.0 * spec::LO_EDGE_S);
            let edge = crossing(&times, wave, 0.9 * vdd, true, ten) - ten;
            assert!((edge - spec::LO_EDGE_S).abs() < 0.2e-12, "lo{k} edge {edge:e} s");
        }

        // No two phases above 50 %, complements exact
        for (i, time) in times.iter().enumerate() {
            let high = (0..paths).filter(|&k| waves[k][i] > vdd / 2.0).count();
            assert!(high <= 1, "{high} phases above 50 % at {time:e} s");
        }
        for k in 0..paths {
            let error = ngspice::figure(&log, &format!("complement_offset_{k}"), "lo_waves.sp").unwrap();
            assert!(error < 1e-12, "lob{k} is off vdd - lo{k} by {error:e} V");
        }
    }

    #[test]
    fn the_channel_deck_names_rx_i_and_only_saves_what_it_measures() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let load = Load::Channel { design: &example_design(&[(100e6, 15), (500e6, 7)]), bias_a: 107e-6, source_ohm: 50.0 };
        let deck = match_deck(&load, &corner, &CHOSEN, None);
        assert!(deck.contains("XDUT rf lo0 lo1"), "{deck}");
        assert!(deck.contains(".options reltol=3e-3\nlet step_limit = 1 / (lo_hz * 50)\n"), "{deck}");
        assert!(deck.contains("tran $&grid 300n 50n $&step_limit\n"), "{deck}");
        assert!(deck.contains(" ibias outp outn vdd 0 rx_i\n"));
        assert!(deck.contains("save v(rf) v(source)\n"));
        assert!(!deck.contains(".param flo"));
        assert!(!deck.contains(".temp"), "signoff refuses a bench's own temperature");
        assert!(deck.contains("VRP3 rp3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}"));
    }
}
