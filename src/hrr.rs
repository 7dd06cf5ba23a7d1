// ==================================================================================================
// hrr.rs
// Harmonic rejection bench, its method check and rx_i run
// ==================================================================================================

use std::fmt::Write;
use std::path::Path;

use crate::bench::{self, nanoseconds, Grid, Load, Settings, Standalone, CHOSEN, GRID_PER_CYCLE, TONE_EMF_V};
use crate::files;
use crate::netlist;
use crate::ngspice::{self, Corner};
use crate::sitemap::Group;
use crate::sizer::plan::PATHS;
use crate::sizer::weights::{self, Weights, Window};
use crate::spec::{self, plain};
use crate::study;

// --------------------------------------------------------------------------------------------------
// Tone plans
// --------------------------------------------------------------------------------------------------

/// Three tones of one amplitude on their own baseband bins in one coherent window
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TonePlan {
    pub name:     &'static str,
    pub about:    &'static str,
    pub window_s: f64,
    /// Baseband bins of the tones above flo, 3 flo and 5 flo
    pub bins_hz:  [f64; 3],
}

/// LO harmonic that brings each tone down to its bin
pub const HARMONICS: [u32; 3] = [1, 3, 5];

/// The fundamental on the outermost bin, where the baseband's roll-off can only lower the HRR read
pub const SHORT: TonePlan = TonePlan {
    name:     "hrr",
    about:    "Harmonic rejection of rx_i: tones on the 12, 4 and 8 MHz bins",
    window_s: 250e-9,
    bins_hz:  [12e6, 4e6, 8e6],
};

pub const IN_CHANNEL: TonePlan = TonePlan {
    name:     "hrr_in_channel",
    about:    "Harmonic rejection of rx_i: tones on the 4, 4/3 and 8/3 MHz bins",
    window_s: 750e-9,
    bins_hz:  [4e6, 4e6 / 3.0, 8e6 / 3.0],
};

pub const FORMS: [TonePlan; 2] = [SHORT, IN_CHANNEL];

impl TonePlan {
    /// Tone frequency of each harmonic at LO_HZ
    pub fn tones_hz(&self, lo_hz: f64) -> [f64; 3] {
        [0, 1, 2].map(|index| f64::from(HARMONICS[index]) * lo_hz + self.bins_hz[index])
    }

    /// Whole cycles of the LO, of every tone and of every bin in the window
    pub fn coherent(&self, lo_hz: f64) -> bool {
        let whole = |hertz: f64| {
            let cycles = hertz * self.window_s;
            (cycles - cycles.round()).abs() < 1e-6
        };
        whole(lo_hz) && self.tones_hz(lo_hz).iter().chain(&self.bins_hz).all(|&hertz| whole(hertz))
    }
}

// --------------------------------------------------------------------------------------------------
// Deck
// --------------------------------------------------------------------------------------------------

/// Control lines of a bin's amplitude over the window
fn amplitude(name: &str, vector: &str, hertz: &str) -> String {
    format!("let {name} = 2 * sqrt(mean({vector} * cos(2 * pi * {hertz} * t))^2 + mean({vector} * sin(2 * pi * {hertz} * t))^2)\n")
}

/// Control line of a bin's phase over the window in degrees, of the phasor X with x = Re(X exp(j omega t))
fn phase(name: &str, vector: &str, hertz: &str) -> String {
    format!("let {name} = 180 / pi * ph(mean({vector} * cos(2 * pi * {hertz} * t)) - j(mean({vector} * sin(2 * pi * {hertz} * t))))\n")
}

/// Node of path K's baseband net inside the DUT
pub fn baseband_node(k: usize) -> String {
    format!("v(xdut.bb{k})")
}

/// DFT of the differential output current at the three bins, of rf at the fundamental tone, and the phase
/// of every bb net at the third's and the fifth's bins
fn analysis(plan: &TonePlan, settings: &Settings, settles_s: &[f64]) -> String {
    let nodes: Vec<String> = (0..PATHS).map(baseband_node).collect();
    let vectors = format!("v(rf) i(voutp) i(voutn) {}", nodes.join(" "));
    let mut out = bench::transient(settings, settles_s, plan.window_s, &vectors, Grid::Card);
    writeln!(out, "let window_points = floor({GRID_PER_CYCLE} * {} * lo_hz + 0.5)", nanoseconds(plan.window_s)).unwrap();
    let [first, third, fifth] = plan.bins_hz.map(|hertz| format!("{hertz:e}"));
    for settle in settles_s {
        let suffix = bench::window_suffix(settles_s, *settle);
        writeln!(out, "\n* Bins after {}", nanoseconds(*settle)).unwrap();
        writeln!(out, "{}", bench::window_start(settles_s, *settle)).unwrap();
        writeln!(out, "let t = time[start, start + window_points - 1]").unwrap();
        writeln!(out, "let v_rf = v(rf)[start, start + window_points - 1]").unwrap();
        writeln!(out, "let i_out = i(voutp)[start, start + window_points - 1] - i(voutn)[start, start + window_points - 1]").unwrap();
        out += &amplitude("rf_fundamental", "v_rf", "fundamental_hz");
        out += &amplitude("out_fundamental", "i_out", &first);
        out += &amplitude("out_third", "i_out", &third);
        out += &amplitude("out_fifth", "i_out", &fifth);
        writeln!(out, "let gconv_ms{suffix} = 1000 * out_fundamental / rf_fundamental").unwrap();
        writeln!(out, "let hrr3_db{suffix} = 20 * log10(out_fundamental / out_third)").unwrap();
        writeln!(out, "let hrr5_db{suffix} = 20 * log10(out_fundamental / out_fifth)").unwrap();
        writeln!(out, "print gconv_ms{suffix}\nprint hrr3_db{suffix}\nprint hrr5_db{suffix}").unwrap();

        writeln!(out, "\n* bb phases after {}", nanoseconds(*settle)).unwrap();
        for (k, node) in nodes.iter().enumerate() {
            writeln!(out, "let bb{k} = {node}[start, start + window_points - 1]").unwrap();
            for (bin, hertz) in [("third", &third), ("fifth", &fifth)] {
                let name = format!("bb{k}_{bin}_deg{suffix}");
                out += &phase(&name, &format!("bb{k}"), hertz);
                writeln!(out, "print {name}").unwrap();
            }
        }
    }
    out
}

/// The hrr bench in one tone plan, on rx_i for signoff or standalone, or on the ideal mixer
pub fn hrr_deck(load: &Load, plan: &TonePlan, corner: &Corner, settings: &Settings, standalone: Option<&Standalone>) -> String {
    let mut sources = bench::own_parameters(load, standalone);
    writeln!(sources, ".param period = {{1 / flo}}").unwrap();
    writeln!(sources, ".csparam lo_hz = {{flo}}").unwrap();
    writeln!(sources, ".csparam fundamental_hz = {{flo + {:e}}}", plan.bins_hz[0]).unwrap();

    // The grid goes on a .tran card, where ngspice keeps every digit of period / 400. A control line's
    // $& keeps six, which at 300 MHz puts the grid off a multiple of the LO, so that the products near
    // the grid's rate alias just beside the bins and leak into them.
    let settles = standalone.map_or(vec![settings.settle_s], |run| run.settles_s.clone());
    write!(sources, "\n* Transient\n{}", bench::tran_card(settings, &settles, plan.window_s)).unwrap();
    writeln!(sources, "\n* Supply and source, three tones in series").unwrap();
    writeln!(sources, "VDD vdd 0 {{vdd}}").unwrap();
    let nodes = ["source", "third", "fifth", "0"];
    for (index, harmonic) in HARMONICS.iter().enumerate() {
        let frequency = match harmonic {
            1 => format!("flo + {:e}", plan.bins_hz[index]),
            _ => format!("{harmonic} * flo + {:e}", plan.bins_hz[index]),
        };
        let (plus, minus) = (nodes[index], nodes[index + 1]);
        writeln!(sources, "VTONE{harmonic} {plus} {minus} sin(0 {} {{{frequency}}})", plain(TONE_EMF_V)).unwrap();
    }
    writeln!(sources, "RSOURCE source rf {}", plain(load.source_ohm())).unwrap();
    writeln!(sources, "\n* LO phases\n{}", bench::lo_sources(settings.lo)).unwrap();

    let circuit = match load {
        Load::Channel { design, bias_a, .. } => {
            sources += &bench::channel_sources(design, *bias_a);
            sources += &bench::output_sources();
            bench::channel_call(design.bank.bits)
        }
        Load::Known { circuit, .. } => {
            sources += "* Outputs\n";
            sources += &bench::output_sources();
            circuit.clone()
        }
    };
    let deck = ngspice::Deck { name: plan.name, about: plan.about, sources, circuit, analysis: analysis(plan, settings, &settles), includes: "" };
    bench::finish(deck, load, corner, standalone)
}

// --------------------------------------------------------------------------------------------------
// Ideal mixer
// --------------------------------------------------------------------------------------------------

pub const IDEAL_CELL:   &str = "ideal_mixer";
/// Transconductance of one unit of weight
pub const IDEAL_UNIT_S: f64  = 0.1e-3;

fn weight(weights: &Weights, group: Group) -> f64 {
    match group {
        Group::A => weights.a,
        Group::B => weights.b,
        Group::C => weights.c,
    }
}

/// A series resistor and a capacitor to vss on each bb net of the ideal mixer
#[derive(Debug, Clone, PartialEq)]
pub struct PathLoads {
    pub series_ohm: f64,
    pub farads:     [f64; PATHS],
}

/// Behavioural mixer with rx_i's ports and its call, the Rp code and bias ports on ground
pub fn ideal_mixer(weights: &Weights, input_ohm: f64, bits: u32) -> String {
    mixer_text(weights, input_ohm, bits, None)
}

/// The ideal mixer with each path's product filtered by its own RC before the readout
#[cfg(test)]
pub fn loaded_mixer(weights: &Weights, input_ohm: f64, bits: u32, loads: &PathLoads) -> String {
    mixer_text(weights, input_ohm, bits, Some(loads))
}

fn mixer_text(weights: &Weights, input_ohm: f64, bits: u32, loads: Option<&PathLoads>) -> String {
    let ports = netlist::rx_ports(bits);
    let mut out = String::new();
    writeln!(out, "* Ideal switches into ideal transconductors of weights {}", weights.text()).unwrap();
    if let Some(loads) = loads {
        writeln!(out, "* Each product through {} ohm into its bb net's capacitor", plain(loads.series_ohm)).unwrap();
    }
    writeln!(out, ".subckt {IDEAL_CELL} {}", ports.join(" ")).unwrap();
    writeln!(out, "RIN rf vss {}", plain(input_ohm)).unwrap();

    // Each path passes rf in proportion to its phase, so the LO's own edges shape the window.
    for k in 0..PATHS {
        match loads {
            None => writeln!(out, "BPATH{k} bb{k} vss v = v(rf, vss) * v(lo{k}, vss) / v(vdd, vss)").unwrap(),
            Some(loads) => {
                writeln!(out, "BPATH{k} product{k} vss v = v(rf, vss) * v(lo{k}, vss) / v(vdd, vss)").unwrap();
                writeln!(out, "RLOAD{k} product{k} bb{k} {}", plain(loads.series_ohm)).unwrap();
                writeln!(out, "CLOAD{k} bb{k} vss {:e}", loads.farads[k]).unwrap();
            }
        }
    }

    // Groups onto the outputs, as gm_unit's inp drives outn
    let sum = |side: usize| {
        let terms: Vec<String> = Group::ALL.iter().map(|&group| format!("{} * v({}, vss)", plain(weight(weights, group)), group.phase_pair()[side])).collect();
        terms.join(" + ")
    };
    let unit = format!("{:e}", IDEAL_UNIT_S);
    writeln!(out, "BOUTN outn vss i = {unit} * ({})", sum(0)).unwrap();
    writeln!(out, "BOUTP outp vss i = {unit} * ({})", sum(1)).unwrap();
    writeln!(out, ".ends {IDEAL_CELL}\n").unwrap();

    let nets: Vec<String> = ports
        .into_iter()
        .map(|port| if port == "vss" || port == "ibias" || port.starts_with("rp") { "0".into() } else { port })
        .collect();
    writeln!(out, "XDUT {} {IDEAL_CELL}", nets.join(" ")).unwrap();
    out
}

// --------------------------------------------------------------------------------------------------
// Figures
// --------------------------------------------------------------------------------------------------

/// What the bench prints, or what the hand calculation gives
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub gconv_ms: f64,
    pub hrr3_db:  f64,
    pub hrr5_db:  f64,
}

pub fn read_figures(log: &str, place: &str) -> Result<Figures, String> {
    Ok(Figures {
        gconv_ms: ngspice::figure(log, "gconv_ms", place)?,
        hrr3_db:  ngspice::figure(log, "hrr3_db", place)?,
        hrr5_db:  ngspice::figure(log, "hrr5_db", place)?,
    })
}

/// S4 at LO_HZ with the bench's LO; gconv for the ideal mixer's unit of weight
pub fn hand_figures(weights: &Weights, lo_hz: f64) -> Figures {
    let window = Window::Trapezoid { lo_hz, edge_s: spec::LO_EDGE_S };
    Figures {
        gconv_ms: 1e3 * weights::conversion_s(weights, &window, IDEAL_UNIT_S),
        hrr3_db:  weights::rejection_db(weights, &window, 3),
        hrr5_db:  weights::rejection_db(weights, &window, 5),
    }
}

// --------------------------------------------------------------------------------------------------
// Method check
// --------------------------------------------------------------------------------------------------

pub struct MethodCase {
    pub name:    &'static str,
    pub weights: Weights,
}

/// 1 : 1 : 1 reads far under the others, so a bench that lost the weights fails it
pub const METHOD_CASES: [MethodCase; 3] = [
    MethodCase { name: "weights_12_17_12", weights: Weights::new(12.0, 17.0, 12.0) },
    MethodCase { name: "weights_1_1p5_1",  weights: Weights::new(1.0, 1.5, 1.0) },
    MethodCase { name: "weights_1_1_1",    weights: Weights::new(1.0, 1.0, 1.0) },
];

/// Bench figures within this of the hand's
pub const METHOD_TOLERANCE_DB: f64 = 0.5;

#[derive(Debug, Clone, PartialEq)]
pub struct MethodOutcome {
    pub name:    String,
    pub form:    &'static str,
    pub weights: Weights,
    pub hand:    Figures,
    pub bench:   Figures,
}

impl MethodOutcome {
    /// Bench less hand of gconv, HRR3 and HRR5, in dB
    pub fn differences_db(&self) -> [(&'static str, f64); 3] {
        [
            ("gconv", 20.0 * (self.bench.gconv_ms / self.hand.gconv_ms).log10()),
            ("hrr3", self.bench.hrr3_db - self.hand.hrr3_db),
            ("hrr5", self.bench.hrr5_db - self.hand.hrr5_db),
        ]
    }

    pub fn misses(&self) -> Vec<&'static str> {
        self.differences_db().into_iter().filter(|(_, difference)| !(difference.abs() <= METHOD_TOLERANCE_DB)).map(|(name, _)| name).collect()
    }

    pub fn passes(&self) -> bool {
        self.misses().is_empty()
    }
}

/// Both plans whole in the window at LO_HZ
fn check_coherence(lo_hz: f64) -> Result<(), String> {
    match FORMS.iter().find(|plan| !plan.coherent(lo_hz)) {
        Some(plan) => Err(format!("{}: the tones at {} MHz are not coherent in {} us", plan.name, plain(lo_hz / 1e6), plain(plan.window_s * 1e6))),
        None => Ok(()),
    }
}

/// Every case in both tone plans through the bench writer and ngspice
pub fn method_check(corner: &Corner, bits: u32, folder: &Path) -> Result<Vec<MethodOutcome>, String> {
    let lo_hz = bench::METHOD_LO_HZ;
    check_coherence(lo_hz)?;
    let mut outcomes = Vec::new();
    for case in &METHOD_CASES {
        for plan in &FORMS {
            let circuit = ideal_mixer(&case.weights, bench::METHOD_SOURCE_OHM, bits);
            let load = Load::Known { circuit, lo_hz, vdd_v: corner.vdd_v };
            let name = format!("{}_{}", case.name, plan.name);
            let log = ngspice::run(&folder.join(&name), &name, &hrr_deck(&load, plan, corner, &CHOSEN, None))?;
            let bench = read_figures(&log, &format!("{name}.sp"))?;
            outcomes.push(MethodOutcome { name, form: plan.name, weights: case.weights, hand: hand_figures(&case.weights, lo_hz), bench });
        }
    }
    Ok(outcomes)
}

pub fn method_table(outcomes: &[MethodOutcome]) -> String {
    let mut out = String::from("weights        form             hrr3 hand  bench  hrr5 hand  bench  gconv_ms hand  bench\n");
    for outcome in outcomes {
        let (hand, bench) = (&outcome.hand, &outcome.bench);
        writeln!(
            out,
            "{:<14} {:<16} {:>9.2} {:>6.2} {:>10.2} {:>6.2} {:>14.4} {:>6.4}  {}",
            outcome.weights.text(),
            outcome.form,
            hand.hrr3_db,
            bench.hrr3_db,
            hand.hrr5_db,
            bench.hrr5_db,
            hand.gconv_ms,
            bench.gconv_ms,
            if outcome.passes() { "pass" } else { "MISS" }
        )
        .unwrap();
    }
    out
}

pub fn method_csv(outcomes: &[MethodOutcome]) -> String {
    let mut out = String::from("case,form,weight_a,weight_b,weight_c,hand_hrr3_db,bench_hrr3_db,hand_hrr5_db,bench_hrr5_db,hand_gconv_ms,bench_gconv_ms,outcome\n");
    for outcome in outcomes {
        let (weights, hand, bench) = (&outcome.weights, &outcome.hand, &outcome.bench);
        writeln!(
            out,
            "{},{},{},{},{},{:.3},{:.3},{:.3},{:.3},{:.5},{:.5},{}",
            outcome.name,
            outcome.form,
            weights.a,
            weights.b,
            weights.c,
            hand.hrr3_db,
            bench.hrr3_db,
            hand.hrr5_db,
            bench.hrr5_db,
            hand.gconv_ms,
            bench.gconv_ms,
            if outcome.passes() { "pass" } else { "MISS" }
        )
        .unwrap();
    }
    out
}

// --------------------------------------------------------------------------------------------------
// Run on rx_i
// --------------------------------------------------------------------------------------------------

pub const CHANNEL_LO_HZ: f64 = 300e6;

/// One form's run on rx_i
#[derive(Debug, Clone, PartialEq)]
pub struct ChannelRun {
    pub form:      &'static str,
    pub figures:   Figures,
    pub lo_cycles: f64,
    /// ngspice's transient analysis time
    pub seconds:   f64,
}

impl ChannelRun {
    pub fn seconds_per_cycle(&self) -> f64 {
        self.seconds / self.lo_cycles
    }
}

pub fn read_channel(form: &'static str, path: &Path) -> Result<ChannelRun, String> {
    let log = files::read_text(path)?;
    let place = path.display().to_string();
    Ok(ChannelRun {
        form,
        figures:   read_figures(&log, &place)?,
        lo_cycles: ngspice::figure(&log, "lo_cycles", &place)?,
        seconds:   study::labelled(&log, "Transient analysis time", &place)?,
    })
}

/// Figures that the short form reads higher than the in-channel form
pub fn short_above_in_channel(short: &Figures, in_channel: &Figures) -> Vec<&'static str> {
    let mut above = Vec::new();
    if !(short.hrr3_db <= in_channel.hrr3_db) {
        above.push("hrr3");
    }
    if !(short.hrr5_db <= in_channel.hrr5_db) {
        above.push("hrr5");
    }
    above
}

/// Both forms on rx_i's schematic at CHANNEL_LO_HZ, JOBS at a time, short form first in the answer
pub fn schematic_run(load: &Load, corner: &Corner, build: &Path, folder: &Path, jobs: usize) -> Result<Vec<ChannelRun>, String> {
    check_coherence(CHANNEL_LO_HZ)?;
    let netlists = build.join("netlist");
    let stand_in = study::stand_in(&netlists, &netlists, &study::SOURCES[0])?;
    let path = folder.join("netlists").join("rx_i_schematic.spice");
    files::write(&path, stand_in.text.as_bytes())?;
    let standalone = Standalone {
        lo_hz:     CHANNEL_LO_HZ,
        vdd_v:     corner.vdd_v,
        includes:  study::include_lines(&[path])?,
        settles_s: vec![CHOSEN.settle_s],
    };

    // Longest first
    let plans = [IN_CHANNEL, SHORT];
    let decks: Vec<(String, String)> = plans.iter().map(|plan| (plan.name.to_string(), hrr_deck(load, plan, corner, &CHOSEN, Some(&standalone)))).collect();
    let outcomes = study::run_decks(&decks, folder, jobs);

    let mut runs = Vec::new();
    let mut failures = Vec::new();
    for (plan, outcome) in plans.iter().zip(outcomes).rev() {
        let log = folder.join(plan.name).join(format!("{}.log", plan.name));
        match outcome.and_then(|()| read_channel(plan.name, &log)) {
            Ok(run) => runs.push(run),
            Err(error) => failures.push(error),
        }
    }
    if failures.is_empty() {
        Ok(runs)
    } else {
        Err(failures.join("\n"))
    }
}

pub fn channel_csv(runs: &[ChannelRun], corner: &str, prediction: &Figures) -> String {
    let mut out = String::from("form,corner,lo_mhz,gconv_ms,hrr3_db,hrr5_db,lo_cycles,analysis_s,seconds_per_cycle,s4_hrr3_db,s4_hrr5_db\n");
    for run in runs {
        let figures = &run.figures;
        writeln!(
            out,
            "{},{corner},{},{:.4},{:.2},{:.2},{:.0},{:.1},{:.3},{:.2},{:.2}",
            run.form,
            plain(CHANNEL_LO_HZ / 1e6),
            figures.gconv_ms,
            figures.hrr3_db,
            figures.hrr5_db,
            run.lo_cycles,
            run.seconds,
            run.seconds_per_cycle(),
            prediction.hrr3_db,
            prediction.hrr5_db
        )
        .unwrap();
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/hrr").join(name)
    }

    #[test]
    fn both_tone_plans_are_coherent_across_the_band() {
        // 0.25 us holds 25, 75 or 125 LO cycles at 100, 300 and 500 MHz, and 1, 2 and 3 cycles of the 4,
        // 8 and 12 MHz bins, so the third's tone at 300 MHz, 904 MHz, makes 226 cycles. 0.75 us holds
        // 75, 225 or 375 LO cycles and 1, 2 and 3 cycles of the 4/3, 8/3 and 4 MHz bins: the third's
        // tone at 300 MHz, 901.33 MHz, makes 676.
        for lo_hz in [100e6, 300e6, 500e6] {
            assert!(SHORT.coherent(lo_hz) && IN_CHANNEL.coherent(lo_hz), "{lo_hz}");
        }
        assert!((SHORT.tones_hz(300e6)[1] * SHORT.window_s - 226.0).abs() < 1e-9);
        assert!((IN_CHANNEL.tones_hz(300e6)[1] * IN_CHANNEL.window_s - 676.0).abs() < 1e-9);
        assert!(!SHORT.coherent(310e6), "77.5 LO cycles are not whole");
        let off_bin = TonePlan { bins_hz: [12e6, 4e6, 9e6], ..SHORT };
        assert!(!off_bin.coherent(300e6), "9 MHz is 2.25 cycles");
    }

    #[test]
    fn the_fundamental_sits_on_the_outermost_bin() {
        for plan in FORMS {
            assert!(plan.bins_hz[1..].iter().all(|&bin| bin < plan.bins_hz[0]), "{}", plan.name);
        }
    }

    const HAND: Figures = Figures { gconv_ms: 0.7, hrr3_db: 32.33, hrr5_db: 36.26 };

    fn outcome(bench: Figures) -> MethodOutcome {
        MethodOutcome { name: "t".into(), form: SHORT.name, weights: Weights::new(1.0, 1.5, 1.0), hand: HAND, bench }
    }

    #[test]
    fn method_just_inside_and_just_past_its_tolerance() {
        assert!(outcome(Figures { hrr3_db: HAND.hrr3_db + 0.49, hrr5_db: HAND.hrr5_db - 0.49, ..HAND }).passes());
        assert_eq!(outcome(Figures { hrr3_db: HAND.hrr3_db + 0.51, ..HAND }).misses(), ["hrr3"]);
        assert_eq!(outcome(Figures { hrr3_db: HAND.hrr3_db - 0.51, ..HAND }).misses(), ["hrr3"]);
        assert_eq!(outcome(Figures { hrr5_db: HAND.hrr5_db + 0.51, ..HAND }).misses(), ["hrr5"]);
        assert_eq!(outcome(Figures { hrr5_db: HAND.hrr5_db - 0.51, ..HAND }).misses(), ["hrr5"]);

        // 0.5 dB of gconv is a factor of 1.0593
        assert!(outcome(Figures { gconv_ms: HAND.gconv_ms * 1.0587, ..HAND }).passes());
        assert!(outcome(Figures { gconv_ms: HAND.gconv_ms / 1.0587, ..HAND }).passes());
        assert_eq!(outcome(Figures { gconv_ms: HAND.gconv_ms * 1.0600, ..HAND }).misses(), ["gconv"]);
        assert_eq!(outcome(Figures { gconv_ms: HAND.gconv_ms / 1.0600, ..HAND }).misses(), ["gconv"]);
        assert_eq!(outcome(Figures { gconv_ms: f64::NAN, ..HAND }).misses(), ["gconv"]);
    }

    #[test]
    fn a_log_reads_its_figures_and_a_missing_or_garbled_one_fails() {
        let good = files::read_text(&case("good.txt")).unwrap();
        let figures = read_figures(&good, "good.txt").unwrap();
        assert_eq!(figures, Figures { gconv_ms: 0.7881517, hrr3_db: 63.01973, hrr5_db: 67.19274 });
        let missing = read_figures(&files::read_text(&case("no_hrr5.txt")).unwrap(), "no_hrr5.txt").unwrap_err();
        assert_eq!(missing, "no_hrr5.txt: ngspice printed no hrr5_db");
        let garbled = read_figures(&files::read_text(&case("garbled.txt")).unwrap(), "garbled.txt").unwrap_err();
        assert_eq!(garbled, "garbled.txt: ngspice printed no hrr3_db");
    }

    #[test]
    fn a_channel_log_needs_its_cycles_and_time() {
        // The ideal mixer's short form with the rusage line of a standalone run
        let run = read_channel(SHORT.name, &case("good.txt")).unwrap();
        assert_eq!((run.lo_cycles, run.seconds), (90.0, 0.39028));
        assert!((run.seconds_per_cycle() - 0.39028 / 90.0).abs() < 1e-15);
        let untimed = read_channel(SHORT.name, &case("no_trantime.txt")).unwrap_err();
        assert!(untimed.ends_with("no_trantime.txt: ngspice printed no Transient analysis time"), "{untimed}");
        let missing = read_channel(SHORT.name, &case("no_such.txt")).unwrap_err();
        assert!(missing.ends_with("no_such.txt: no such file"), "{missing}");
    }

    #[test]
    fn the_short_form_may_not_read_above_the_in_channel_form() {
        let in_channel = Figures { gconv_ms: 10.0, hrr3_db: 40.0, hrr5_db: 45.0 };
        assert!(short_above_in_channel(&Figures { hrr3_db: 39.9, hrr5_db: 44.9, ..in_channel }, &in_channel).is_empty());
        assert!(short_above_in_channel(&in_channel, &in_channel).is_empty());
        assert_eq!(short_above_in_channel(&Figures { hrr3_db: 40.01, ..in_channel }, &in_channel), ["hrr3"]);
        assert_eq!(short_above_in_channel(&Figures { hrr5_db: 45.01, ..in_channel }, &in_channel), ["hrr5"]);
        let swapped = Figures { hrr3_db: 39.0, hrr5_db: 46.0, ..in_channel };
        assert_eq!(short_above_in_channel(&swapped, &in_channel), ["hrr5"]);
        assert_eq!(short_above_in_channel(&in_channel, &swapped), ["hrr3"]);
        assert_eq!(short_above_in_channel(&Figures { hrr3_db: f64::NAN, ..in_channel }, &in_channel), ["hrr3"]);
    }

    #[test]
    fn the_ideal_mixer_weighs_each_phase_pair() {
        let text = ideal_mixer(&Weights::new(12.0, 17.0, 12.0), 50.0, 4);
        assert!(text.contains(".subckt ideal_mixer rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 "), "{text}");
        assert!(text.contains("rp3 ibias outp outn vdd vss\nRIN rf vss 50\n"), "{text}");
        assert!(text.contains("BPATH7 bb7 vss v = v(rf, vss) * v(lo7, vss) / v(vdd, vss)\n"));
        assert!(text.contains("BOUTN outn vss i = 1e-4 * (12 * v(bb1, vss) + 17 * v(bb0, vss) + 12 * v(bb7, vss))\n"), "{text}");
        assert!(text.contains("BOUTP outp vss i = 1e-4 * (12 * v(bb5, vss) + 17 * v(bb4, vss) + 12 * v(bb3, vss))\n"), "{text}");
        assert!(text.contains("lob7 0 0 0 0 0 outp outn vdd 0 ideal_mixer\n"), "{text}");
    }

    #[test]
    fn the_signoff_deck_drives_rx_i_from_signoff_parameters() {
        let design = crate::sizer::bank::example_design(&[(100e6, 15), (500e6, 7)]);
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let load = Load::Channel { design: &design, bias_a: 107e-6, source_ohm: 75.0 };
        let deck = hrr_deck(&load, &SHORT, &corner, &CHOSEN, None);
        assert!(deck.contains(" ibias outp outn vdd 0 rx_i\n"), "{deck}");
        assert!(deck.contains("RSOURCE source rf 75\n"));
        assert!(deck.contains(".tran {period / 400} 300n 50n {period / 50}\n"));
        assert!(deck.contains("VRP3 rp3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}\n"));
        assert!(!deck.contains(".param flo") && !deck.contains(".param vdd"), "signoff sets flo and vdd");
        assert!(!deck.contains(".temp"), "signoff refuses a bench's own temperature");
        assert!(!deck.contains("rusage"));
    }

    #[test]
    fn the_decks_hold_three_tones_and_read_the_output_current() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let load = Load::Known { circuit: ideal_mixer(&Weights::new(1.0, 1.5, 1.0), 50.0, 4), lo_hz: 300e6, vdd_v: 1.2 };
        let deck = hrr_deck(&load, &IN_CHANNEL, &corner, &CHOSEN, None);
        assert!(deck.contains("* hrr_in_channel.sp\n"));
        assert!(deck.contains("VTONE1 source third sin(0 0.00632 {flo + 4e6})\n"), "{deck}");
        assert!(deck.contains("VTONE3 third fifth sin(0 0.00632 {3 * flo + 1.3333333333333333e6})\n"), "{deck}");
        assert!(deck.contains("VTONE5 fifth 0 sin(0 0.00632 {5 * flo + 2.6666666666666665e6})\n"), "{deck}");
        assert!(deck.contains(".tran {period / 400} 800n 50n {period / 50}\n"), "{deck}");
        assert!(deck.contains(".options reltol=3e-3\nrun\nlet lo_cycles = 800n * lo_hz\n"), "{deck}");
        let bb = "v(xdut.bb0) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4) v(xdut.bb5) v(xdut.bb6) v(xdut.bb7)";
        assert!(deck.contains(&format!("save v(rf) i(voutp) i(voutn) {bb}\n")), "{deck}");
        assert!(deck.contains(&format!("linearize v(rf) i(voutp) i(voutn) {bb}\n")));
        assert!(deck.contains("let window_points = floor(400 * 750n * lo_hz + 0.5)\n"));
        assert!(deck.contains("VOUTP outp 0 0.3\n"));
        assert!(deck.contains(".param flo = 3e8\n") && deck.contains(".temp 27\n"));
        assert!(deck.contains("let hrr5_db = 20 * log10(out_fundamental / out_fifth)\nprint gconv_ms\nprint hrr3_db\nprint hrr5_db\n"));
        assert!(deck.contains("let bb7 = v(xdut.bb7)[start, start + window_points - 1]\n"));
        assert!(deck.contains(
            "let bb7_fifth_deg = 180 / pi * ph(mean(bb7 * cos(2 * pi * 2.6666666666666665e6 * t)) - j(mean(bb7 * sin(2 * pi * 2.6666666666666665e6 * t))))\nprint bb7_fifth_deg\n"
        ));
        assert!(deck.contains("let bb0_third_deg = 180 / pi * ph(mean(bb0 * cos(2 * pi * 1.3333333333333333e6 * t))"));
    }

    #[test]
    fn a_standalone_run_of_several_windows_suffixes_the_bb_phases() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let load = Load::Known { circuit: ideal_mixer(&Weights::new(1.0, 1.5, 1.0), 50.0, 4), lo_hz: 300e6, vdd_v: 1.2 };
        let standalone = Standalone { lo_hz: 300e6, vdd_v: 1.2, includes: String::new(), settles_s: vec![50e-9, 150e-9] };
        let deck = hrr_deck(&load, &SHORT, &corner, &CHOSEN, Some(&standalone));
        for figure in ["hrr5_db_150", "bb3_fifth_deg_50", "bb3_fifth_deg_150", "bb6_third_deg_150"] {
            assert!(deck.contains(&format!("\nprint {figure}\n")), "{figure}");
        }
        assert!(!deck.contains("print bb3_fifth_deg\n"));
    }

    #[test]
    fn the_loaded_mixer_puts_its_own_rc_on_each_bb_net() {
        let mut farads = [10e-12; PATHS];
        farads[3] = 11e-12;
        let text = loaded_mixer(&Weights::new(12.0, 17.0, 12.0), 50.0, 4, &PathLoads { series_ohm: 1e3, farads });
        assert!(text.contains("BPATH3 product3 vss v = v(rf, vss) * v(lo3, vss) / v(vdd, vss)\nRLOAD3 product3 bb3 1000\nCLOAD3 bb3 vss 1.1e-11\n"), "{text}");
        assert!(text.contains("CLOAD4 bb4 vss 1e-11\n"));
        assert!(text.contains("BOUTP outp vss i = 1e-4 * (12 * v(bb5, vss) + 17 * v(bb4, vss) + 12 * v(bb3, vss))\n"));
        assert!(!ideal_mixer(&Weights::new(12.0, 17.0, 12.0), 50.0, 4).contains("LOAD"));
    }
}
