// ==================================================================================================
// reduction.rs
// Magic's netlist against the reduced one in ngspice
// ==================================================================================================

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::bench::OUTPUT_V;
use crate::files;
use crate::netlist;
use crate::ngspice::{self, Corner};
use crate::reduce::{self, MAGIC_HEADER, REDUCED_HEADER};
use crate::sitemap::{self, Group};
use crate::sizer::plan::PATHS;
use crate::sizer::predict;
use crate::sizer::sizing::Sizing;
use crate::spec::plain;
use crate::study;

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

/// A merged group's gm sigma over its per-unit sigma, against the hand ratio
pub const RATIO_TOLERANCE: f64 = 0.15;
/// The array's samples run as CHUNKS decks of fixed seeds, so --jobs changes only the schedule
pub const CHUNKS:          u32 = 8;
pub const ARRAY_SEED:      u32 = 1100;
/// Central-difference steps of the sensitivity run
pub const DELVTO_STEP_V:   f64 = 1e-3;
pub const RELATIVE_STEP:   f64 = 1e-3;
/// The kit's MOS corner library, whose mismatch section gives the hand ratio
pub const MOS_LIBRARY:     &str = "cornerMOSlv.lib";

const _: () = assert!(SAMPLES % CHUNKS == 0);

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

/// Drain currents at the operating point, the lines of MORE, and the differential gm
fn gm_analysis(more: &str) -> String {
    format!(
        "\
op
let id_outp = i(VOUTP)
let id_outn = i(VOUTN)
print id_outp
print id_outn
{more}ac lin 1 {frequency} {frequency}
let gm_diff = abs(i(VOUTP) - i(VOUTN))
print gm_diff
",
        frequency = plain(GM_HZ)
    )
}

/// Drain currents of the pair and the tail at the operating point, and the differential gm
pub fn unit_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path) -> Result<String, String> {
    let analysis = gm_analysis("let id_tail = -i(VUNIT)\nprint id_tail\n");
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
// Kit mismatch
// --------------------------------------------------------------------------------------------------

/// One MOS model's mismatch in the kit: delvto and factuo scale with 1/sqrt(m l w), dw and dl do not
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mismatch {
    pub delvto_v_um: f64,
    pub factuo_um: f64,
    pub dw_m: f64,
    pub dl_m: f64,
}

/// MODEL's mismatch from SECTION of the MOS library in FOLDER and the files that the section includes
pub fn kit_mismatch(folder: &Path, section: &str, model: &str) -> Result<Mismatch, String> {
    let prefix = model.strip_prefix("sg13_").map(|rest| format!("sg13g2_{rest}")).ok_or(format!("{model} is not a MOS model of the kit"))?;
    let library = folder.join(MOS_LIBRARY);
    let place = library.display().to_string();
    let text = files::read_text(&library)?;

    // Section and its includes
    let (mut inside, mut found, mut closed) = (false, false, false);
    let mut includes = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words.first().map(|word| word.to_ascii_lowercase());
        let named = words.get(1) == Some(&section);
        match keyword.as_deref() {
            Some(".lib") if named => (inside, found) = (true, true),
            Some(".endl") if inside => (inside, closed) = (false, true),
            Some(".include") if inside => {
                let file = words.get(1).ok_or(format!("{place}: an .include without a file in {section}"))?;
                includes.push(file.trim_matches(['"', '\'']).to_string());
            }
            _ => {}
        }
    }
    if !found {
        return Err(format!("{place}: no section {section}"));
    }
    if !closed {
        return Err(format!("{place}: section {section} has no .endl"));
    }

    // Parameters and the form of each draw
    let mut values = BTreeMap::new();
    let mut forms = String::new();
    for include in &includes {
        let path = folder.join(include);
        let text = files::read_text(&path)?;
        for (index, line) in text.lines().enumerate() {
            let Some(rest) = line.trim_start().strip_prefix(".param") else { continue };
            let Some((name, value)) = rest.split_once('=') else { continue };
            let name = name.trim();
            if !name.starts_with(&prefix) {
                continue;
            }
            let word = value.split_whitespace().next().unwrap_or("");
            let at = format!("{}: line {}", path.display(), index + 1);
            let number = reduce::spice_number(word).ok_or(format!("{at}: {name} '{word}' is not a number"))?;
            if values.insert(name.to_string(), number).is_some() {
                return Err(format!("{at}: {name} is set twice in section {section}"));
            }
        }
        forms.push_str(&text.to_ascii_lowercase().replace([' ', '\t'], ""));
    }
    let value = |name: &str| {
        let key = format!("{prefix}_{name}_mm");
        values.get(&key).copied().ok_or(format!("{place}: section {section} sets no {key}"))
    };

    // The hand ratio holds only while the kit draws its mismatch in this form.
    let draws = [
        format!("agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12)"),
        format!("agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12)"),
        format!("w='agauss(w,{prefix}_dw_mm,"),
        format!("l='agauss(l,{prefix}_dl_mm,"),
    ];
    for draw in draws {
        if !forms.contains(&draw) {
            return Err(format!("{place}: section {section} does not draw {draw}...), which the hand ratio assumes"));
        }
    }
    Ok(Mismatch { delvto_v_um: value("delvto")?, factuo_um: value("factuo")?, dw_m: value("dw")?, dl_m: value("dl")? })
}

// --------------------------------------------------------------------------------------------------
// Array netlists
// --------------------------------------------------------------------------------------------------

/// Ports that the array's testbench drives by name; every bb port is a baseband net
const BENCH_PORTS: [&str; 4] = ["outp", "outn", "vb", "vdd"];
const OUTPUTS:     [&str; 2] = ["outp", "outn"];

fn words_of(line: &str) -> Vec<&str> {
    line.split_whitespace().collect()
}

fn subckt_line<'a>(text: &'a str, cell: &str, place: &str) -> Result<Vec<&'a str>, String> {
    let lines: Vec<Vec<&str>> =
        text.lines().map(words_of).filter(|words| words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell).collect();
    match lines.as_slice() {
        [one] => Ok(one.clone()),
        [] => Err(format!("{place}: no .subckt {cell}")),
        _ => Err(format!("{place}: {} lines open .subckt {cell}", lines.len())),
    }
}

/// The array's ports in the order of its .subckt line
pub fn array_ports(text: &str, place: &str) -> Result<Vec<String>, String> {
    let words = subckt_line(text, sitemap::ARRAY_CELL, place)?;
    let ports: Vec<String> = words[2..].iter().map(|port| port.to_string()).collect();
    for (index, port) in ports.iter().enumerate() {
        let baseband = port.strip_prefix("bb").is_some_and(|k| !k.is_empty() && k.chars().all(|c| c.is_ascii_digit()));
        if !baseband && !BENCH_PORTS.contains(&port.as_str()) {
            return Err(format!("{place}: port {port} of {} is none that the testbench drives", sitemap::ARRAY_CELL));
        }
        if ports[..index].contains(port) {
            return Err(format!("{place}: port {port} of {} is given twice", sitemap::ARRAY_CELL));
        }
    }
    for port in sitemap::ARRAY_PORTS {
        if !ports.iter().any(|have| have == port) {
            return Err(format!("{place}: {} has no port {port}", sitemap::ARRAY_CELL));
        }
    }
    Ok(ports)
}

/// A kit MOS line of a flat netlist
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub model: String,
    pub w_m: f64,
    pub l_m: f64,
}

/// Every kit MOS line of a flat netlist such as the reduced array
pub fn read_devices(text: &str, place: &str) -> Result<Vec<Device>, String> {
    // Continuations first, so that the line they continue is not blamed for what it lacks
    if let Some(index) = text.lines().position(|line| line.trim_start().starts_with('+')) {
        return Err(format!("{place}: line {}: a '+' continuation line, which the check does not read", index + 1));
    }

    let mut devices = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let at = format!("{place}: line {}", index + 1);
        let trimmed = line.trim_start();
        if !trimmed.starts_with(['X', 'x']) {
            continue;
        }
        let words = words_of(trimmed);
        let first_parameter = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        if first_parameter < 2 {
            return Err(format!("{at}: cannot read '{}'", trimmed.trim_end()));
        }
        let model = words[first_parameter - 1].to_ascii_lowercase();
        if !reduce::MOS_MODELS.contains(&model.as_str()) {
            continue;
        }
        if first_parameter != 6 {
            return Err(format!("{at}: {model} with {} nets, not 4", first_parameter - 2));
        }
        let size = |key: &str| -> Result<f64, String> {
            let text = words[first_parameter..]
                .iter()
                .find_map(|word| word.split_once('=').filter(|(have, _)| have.eq_ignore_ascii_case(key)).map(|(_, value)| value))
                .ok_or(format!("{at}: {} has no {key}", words[0]))?;
            reduce::spice_number(text).filter(|value| *value > 0.0).ok_or(format!("{at}: {key} '{text}' of {} is not a size", words[0]))
        };
        devices.push(Device {
            name: words[0].into(),
            drain: words[1].into(),
            gate: words[2].into(),
            source: words[3].into(),
            model,
            w_m: size("w")?,
            l_m: size("l")?,
        });
    }
    Ok(devices)
}

/// A group's devices by their place in the unit: the tail and the pair by the gate of each side
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Role {
    Tail,
    Inp,
    Inn,
}

impl Role {
    pub const ALL: [Role; 3] = [Role::Tail, Role::Inp, Role::Inn];

    pub fn name(self) -> &'static str {
        match self {
            Role::Tail => "tail",
            Role::Inp => "inp",
            Role::Inn => "inn",
        }
    }
}

/// GROUP's devices by role: the pair by its gates and outputs, the tail by the pair's common nets
pub fn group_devices(devices: &[Device], group: Group, place: &str) -> Result<Vec<(Role, Vec<Device>)>, String> {
    let [plus, minus] = group.phase_pair();
    let on_output = |device: &&Device| OUTPUTS.contains(&device.drain.as_str()) || OUTPUTS.contains(&device.source.as_str());
    let inputs = |gate: &str| -> Vec<Device> { devices.iter().filter(|device| device.gate == gate).filter(on_output).cloned().collect() };
    let (inp, inn) = (inputs(plus), inputs(minus));
    let tails: BTreeSet<&str> = inp
        .iter()
        .chain(&inn)
        .map(|device| if OUTPUTS.contains(&device.drain.as_str()) { device.source.as_str() } else { device.drain.as_str() })
        .collect();
    let tail: Vec<Device> = devices
        .iter()
        .filter(|device| device.gate != plus && device.gate != minus)
        .filter(|device| tails.contains(device.drain.as_str()) || tails.contains(device.source.as_str()))
        .cloned()
        .collect();

    let roles = vec![(Role::Tail, tail), (Role::Inp, inp), (Role::Inn, inn)];
    for (role, list) in &roles {
        let Some(first) = list.first() else {
            return Err(format!("{place}: group {group} has no {} device", role.name()));
        };
        if list.iter().any(|device| device.model != first.model || device.l_m != first.l_m) {
            return Err(format!("{place}: the {} devices of group {group} differ in model or length", role.name()));
        }
    }
    Ok(roles)
}

/// gm_unit instances of the schematic array on GROUP's pair, found by the net on gm_unit's inp
pub fn unit_count(text: &str, group: Group, place: &str) -> Result<u32, String> {
    let ports = subckt_line(text, sitemap::UNIT_CELL, place)?.split_off(2);
    let inp = ports.iter().position(|port| *port == "inp").ok_or(format!("{place}: {} has no port inp", sitemap::UNIT_CELL))?;
    let mut count = 0;
    for (index, line) in text.lines().enumerate() {
        let words = words_of(line);
        if !words.first().is_some_and(|first| first.starts_with(['X', 'x'])) || words.last() != Some(&sitemap::UNIT_CELL) {
            continue;
        }
        if words.len() != ports.len() + 2 {
            return Err(format!("{place}: line {}: {} nets on a {}, not {}", index + 1, words.len() - 2, sitemap::UNIT_CELL, ports.len()));
        }
        if words[1 + inp] == group.phase_pair()[0] {
            count += 1;
        }
    }
    if count == 0 {
        return Err(format!("{place}: no {} of group {group}", sitemap::UNIT_CELL));
    }
    Ok(count)
}

// --------------------------------------------------------------------------------------------------
// Array decks
// --------------------------------------------------------------------------------------------------

fn letter(group: Group) -> String {
    group.to_string().to_ascii_lowercase()
}

/// Supply, bias and held outputs; DRIVEN's pair carries the AC, and every other pair sits at vcm, or at vdd when OFF
fn array_sources(corner: &Corner, sizing: &Sizing, ports: &[String], driven: Group, off: bool) -> String {
    let mut out = format!(
        "VDD vdd 0 {vdd}\nIBIAS vb 0 {bias}\nVCOMMON common 0 {vcm}\nVOUTP outp 0 {output}\nVOUTN outn 0 {output}\n",
        vdd = plain(corner.vdd_v),
        bias = plain(sizing.unit_current_a),
        vcm = plain(sizing.vcm_v),
        output = plain(OUTPUT_V),
    );
    for group in Group::ALL {
        let [plus, minus] = group.phase_pair();
        if off && group != driven {
            writeln!(out, "VOFF{group}P {plus} vdd 0\nVOFF{group}N {minus} vdd 0").unwrap();
        } else {
            let magnitude = if group == driven { 0.5 } else { 0.0 };
            writeln!(out, "VIN{group} {plus} common dc 0 ac {magnitude}\nEIN{group} {minus} common {plus} common -1").unwrap();
        }
    }

    // Baseband ports of no group
    for port in ports.iter().filter(|port| port.starts_with("bb")) {
        if !Group::ALL.iter().any(|group| group.phase_pair().contains(&port.as_str())) {
            writeln!(out, "VHOLD{port} {port} common 0").unwrap();
        }
    }
    out
}

// The reference draws no mismatch, so that each group's spread is its own and not the bias's.
fn array_circuit(sizing: &Sizing, ports: &[String]) -> Result<String, String> {
    Ok(format!("XREF vb vb vdd vdd {} mm_ok=0\nXARRAY {} {}\n", netlist::reference_device(sizing)?, ports.join(" "), sitemap::ARRAY_CELL))
}

/// Drain currents and differential gm of GROUP, with the other groups' pairs at vdd
pub fn group_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path, ports: &[String], group: Group) -> Result<String, String> {
    let analysis = gm_analysis("");
    let deck = ngspice::Deck {
        name,
        about: &format!("DC currents and differential gm of group {group} of the gm array"),
        sources: array_sources(corner, sizing, ports, group, true),
        circuit: array_circuit(sizing, ports)?,
        analysis,
        includes: &format!(".include {}\n", netlist.display()),
    };
    Ok(deck.text(corner))
}

/// Each group's gm over COUNT draws of the kit's mismatch from SEED, one group driven at a time
pub fn spread_deck(name: &str, corner: &Corner, sizing: &Sizing, netlist: &Path, ports: &[String], seed: u32, count: u32) -> Result<String, String> {
    let frequency = plain(GM_HZ);
    let mut analysis = format!("setseed {seed}\nlet samples = {count}\n");
    for group in Group::ALL {
        writeln!(analysis, "let gm_{} = vector(samples)", letter(group)).unwrap();
    }
    // mc_source sources the deck afresh, so every sample starts with the first group driven.
    analysis.push_str("let index = 0\nwhile index < samples\n  remcirc\n  mc_source\n");
    for (index, group) in Group::ALL.into_iter().enumerate() {
        if index > 0 {
            writeln!(analysis, "  alter @VIN{}[acmag] = 0\n  alter @VIN{group}[acmag] = 0.5", Group::ALL[index - 1]).unwrap();
        }
        writeln!(analysis, "  ac lin 1 {frequency} {frequency}\n  let gm_{}[index] = abs(i(VOUTP) - i(VOUTN))", letter(group)).unwrap();
    }
    analysis.push_str("  let index = index + 1\nend\n\n* Spread\nlet samples_run = index\nprint samples_run\n");
    for group in Group::ALL {
        let g = letter(group);
        writeln!(
            analysis,
            "let mean_{g} = mean(gm_{g})\nlet sigma_{g} = sqrt(mean((gm_{g} - mean_{g})^2) * samples / (samples - 1))\nprint mean_{g}\nprint sigma_{g}"
        )
        .unwrap();
    }
    let deck = ngspice::Deck {
        name,
        about: "gm of each group of the gm array over the kit's mismatch",
        sources: array_sources(corner, sizing, ports, Group::ALL[0], false),
        circuit: array_circuit(sizing, ports)?,
        analysis,
        includes: &format!(".include {}\n", netlist.display()),
    };
    Ok(deck.text(&corner.with_mismatch()))
}

/// Parameters of the kit's MOS instance that the mismatch library draws, in the order of RoleFigures
pub const PARAMETERS: [&str; 4] = ["delvto", "factuo", "w", "l"];

fn stepped(parameter: &str, device: &Device, sign: f64) -> f64 {
    match parameter {
        "delvto" => sign * DELVTO_STEP_V,
        "factuo" => 1.0 + sign * RELATIVE_STEP,
        "w" => device.w_m * (1.0 + sign * RELATIVE_STEP),
        _ => device.l_m * (1.0 + sign * RELATIVE_STEP),
    }
}

fn step(parameter: &str) -> f64 {
    if parameter == "delvto" {
        DELVTO_STEP_V
    } else {
        RELATIVE_STEP
    }
}

/// Relative change of each group's gm for a step of one parameter in every device of one role, at nominal models
// alter reaches the kit's PSP instance inside its subcircuit (n.xarray.x1.nsg13_lv_pmos), where the mismatch
// library puts its draws.
pub fn sensitivity_deck(
    name: &str,
    corner: &Corner,
    sizing: &Sizing,
    netlist: &Path,
    ports: &[String],
    groups: &[(Group, Vec<(Role, Vec<Device>)>)],
) -> Result<String, String> {
    let frequency = plain(GM_HZ);
    let instance = |device: &Device, parameter: &str| format!("@n.xarray.{}.n{}[{parameter}]", device.name.to_ascii_lowercase(), device.model);
    let mut vectors = Vec::new();
    let mut body = String::new();
    let mut results = String::new();
    for (index, group) in Group::ALL.into_iter().enumerate() {
        let roles = &groups.iter().find(|(have, _)| *have == group).ok_or(format!("no devices of group {group}"))?.1;
        let g = letter(group);
        if index > 0 {
            writeln!(body, "alter @VIN{}[acmag] = 0\nalter @VIN{group}[acmag] = 0.5", Group::ALL[index - 1]).unwrap();
        }
        let mut measure = |vector: String, body: &mut String| {
            writeln!(body, "ac lin 1 {frequency} {frequency}\nlet {vector}[0] = abs(i(VOUTP) - i(VOUTN))").unwrap();
            vectors.push(vector);
        };
        measure(format!("gm_{g}"), &mut body);
        for (role, devices) in roles {
            for parameter in PARAMETERS {
                let label = format!("{g}_{}_{parameter}", role.name());
                for (sign, side) in [(1.0, "up"), (-1.0, "down")] {
                    for device in devices {
                        writeln!(body, "alter {} = {:e}", instance(device, parameter), stepped(parameter, device, sign)).unwrap();
                    }
                    measure(format!("{side}_{label}"), &mut body);
                }
                for device in devices {
                    writeln!(body, "alter {} = {:e}", instance(device, parameter), stepped(parameter, device, 0.0)).unwrap();
                }
                writeln!(results, "let s_{label} = (up_{label} - down_{label}) / {:e} / gm_{g}\nprint s_{label}", 2.0 * step(parameter)).unwrap();
            }
        }
        writeln!(results, "print gm_{g}").unwrap();
    }

    // Results go in the const plot, which every analysis can see.
    let mut analysis: String = vectors.iter().map(|vector| format!("let {vector} = vector(1)\n")).collect();
    analysis.push_str(&body);
    analysis.push_str("\n* Sensitivities\nsetplot const\n");
    analysis.push_str(&results);
    let deck = ngspice::Deck {
        name,
        about: "gm sensitivity of each group of the gm array to the parameters that the kit's mismatch draws",
        sources: array_sources(corner, sizing, ports, Group::ALL[0], false),
        circuit: array_circuit(sizing, ports)?,
        analysis,
        includes: &format!(".include {}\n", netlist.display()),
    };
    Ok(deck.text(corner))
}

// --------------------------------------------------------------------------------------------------
// Array spread
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub samples: f64,
    pub mean: f64,
    pub sigma: f64,
}

impl Spread {
    pub fn relative(&self) -> f64 {
        self.sigma / self.mean.abs()
    }
}

/// Each group's spread in one chunk's log, in Group::ALL order; a run cut short fails
pub fn read_chunk(log: &Path, count: u32) -> Result<Vec<Spread>, String> {
    let mut names = vec!["samples_run".to_string()];
    for group in Group::ALL {
        names.push(format!("mean_{}", letter(group)));
        names.push(format!("sigma_{}", letter(group)));
    }
    let figures = read_figures(log, &names.iter().map(String::as_str).collect::<Vec<_>>())?;
    if figures[0] != count as f64 {
        return Err(format!("{}: {} samples run, not {count}", log.display(), figures[0]));
    }
    Ok(figures[1..].chunks(2).map(|pair| Spread { samples: count as f64, mean: pair[0], sigma: pair[1] }).collect())
}

/// Mean and sigma over every chunk, as if drawn in one run
pub fn pool(chunks: &[Spread]) -> Spread {
    let samples: f64 = chunks.iter().map(|chunk| chunk.samples).sum();
    let mean = chunks.iter().map(|chunk| chunk.samples * chunk.mean).sum::<f64>() / samples;
    let squares: f64 = chunks.iter().map(|chunk| (chunk.samples - 1.0) * chunk.sigma.powi(2) + chunk.samples * (chunk.mean - mean).powi(2)).sum();
    Spread { samples, mean, sigma: (squares / (samples - 1.0)).sqrt() }
}

/// One role of a group: total width, length, the kit's mismatch and the gm sensitivities
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RoleFigures {
    pub width_m: f64,
    pub length_m: f64,
    pub kit: Mismatch,
    /// Relative gm change per volt of delvto, then per relative change of factuo, w and l
    pub sensitivity: [f64; 4],
}

/// Variance of a group's relative gm when each role is split into INSTANCES equal devices
// delvto and factuo scale with the role's whole area however it is split. dw and dl are drawn once a
// device: the dw of N devices adds up on the role's width, so it weighs N times more than one device's,
// while the dl of N devices averages to a variance N times less.
pub fn hand_variance(roles: &[RoleFigures], instances: f64) -> f64 {
    roles
        .iter()
        .map(|role| {
            let area_um2 = role.width_m * role.length_m * 1e12;
            let [threshold, mobility, width, length] = role.sensitivity;
            let kit = &role.kit;
            ((threshold * kit.delvto_v_um).powi(2) + (mobility * kit.factuo_um).powi(2)) / area_um2
                + instances * (width * kit.dw_m / role.width_m).powi(2)
                + (length * kit.dl_m / role.length_m).powi(2) / instances
        })
        .sum()
}

#[derive(Debug, Clone, PartialEq)]
pub struct GroupSpread {
    pub group: Group,
    /// gm_unit instances on the group's pair in the schematic
    pub units: u32,
    /// Devices of the group in the reduced array, one a role when merged
    pub reduced_devices: usize,
    pub merged: Spread,
    pub per_unit: Spread,
    /// Relative gm sigma from the kit's parameters, merged and per unit
    pub hand_merged: f64,
    pub hand_per_unit: f64,
}

impl GroupSpread {
    pub fn measured_ratio(&self) -> f64 {
        self.merged.relative() / self.per_unit.relative()
    }

    pub fn hand_ratio(&self) -> f64 {
        self.hand_merged / self.hand_per_unit
    }

    /// Measured ratio relative to the hand ratio
    pub fn ratio_error(&self) -> f64 {
        self.measured_ratio() / self.hand_ratio() - 1.0
    }

    pub fn misses(&self) -> Vec<String> {
        let group = self.group;
        let mut misses = Vec::new();
        if self.reduced_devices != Role::ALL.len() {
            misses.push(format!("group {group} is {} devices in the reduced array, not one a role", self.reduced_devices));
        }
        if !(self.merged.relative() >= self.per_unit.relative()) {
            misses.push(format!("group {group}'s gm sigma merged is under its sigma per unit"));
        }
        if !(self.ratio_error().abs() <= RATIO_TOLERANCE) {
            misses.push(format!("group {group}'s sigma ratio is {:.1} % off the hand ratio", self.ratio_error() * 100.0));
        }
        misses
    }

    pub fn passes(&self) -> bool {
        self.misses().is_empty()
    }
}

/// The group whose sigma ratio lies furthest from the hand ratio
pub fn worst_group(groups: &[GroupSpread]) -> Option<&GroupSpread> {
    groups.iter().max_by(|a, b| a.ratio_error().abs().total_cmp(&b.ratio_error().abs()))
}

pub fn groups_report(groups: &[GroupSpread]) -> String {
    let mut out = String::from(
        "group,units,reduced_devices,mean_gm_s,sigma_merged_percent,sigma_per_unit_percent,ratio,\
         hand_merged_percent,hand_per_unit_percent,hand_ratio,ratio_error_percent,tolerance_percent,verdict\n",
    );
    for spread in groups {
        writeln!(
            out,
            "{},{},{},{:.6e},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.2},{},{}",
            spread.group,
            spread.units,
            spread.reduced_devices,
            spread.merged.mean,
            spread.merged.relative() * 100.0,
            spread.per_unit.relative() * 100.0,
            spread.measured_ratio(),
            spread.hand_merged * 100.0,
            spread.hand_per_unit * 100.0,
            spread.hand_ratio(),
            spread.ratio_error() * 100.0,
            plain(RATIO_TOLERANCE * 100.0),
            if spread.passes() { "pass" } else { "MISS" }
        )
        .unwrap();
    }
    out
}

/// One role's row of the sensitivity table
#[derive(Debug, Clone, PartialEq)]
pub struct RoleRow {
    pub group: Group,
    pub role: Role,
    pub devices: usize,
    pub figures: RoleFigures,
}

pub fn sensitivity_report(rows: &[RoleRow]) -> String {
    let mut out = String::from("group,role,devices,width_um,length_um,per_v_delvto,per_factuo,per_w,per_l\n");
    for row in rows {
        let figures = &row.figures;
        let [threshold, mobility, width, length] = figures.sensitivity;
        writeln!(
            out,
            "{},{},{},{},{},{threshold:.5},{mobility:.5},{width:.5},{length:.5}",
            row.group,
            row.role.name(),
            row.devices,
            plain(figures.width_m * 1e6),
            plain(figures.length_m * 1e6)
        )
        .unwrap();
    }
    out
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

/// The schematic of CELL that mako netlist wrote, by its absolute path
pub fn schematic_path(folder: &Path, cell: &str) -> Result<PathBuf, String> {
    let path = folder.join("netlist").join(format!("{cell}.spice"));
    if !files::read_text(&path)?.starts_with(&netlist::banner(cell)) {
        return Err(format!("{}: it does not open with the title that mako netlist writes", path.display()));
    }
    path.canonicalize().map_err(|error| format!("cannot read {}: {}", path.display(), files::reason(&error)))
}

pub struct ArrayOutcome {
    /// Each group's currents and gm, Magic's netlist against the reduced one
    pub comparisons: Vec<Comparison>,
    pub groups: Vec<GroupSpread>,
    pub roles: Vec<RoleRow>,
    pub runs: usize,
    pub seconds: f64,
}

/// The gm array's groups: nominal runs of Magic's and the reduced netlist, the sensitivity run, and the
/// spread of the reduced (merged) array against the schematic (per unit), JOBS runs at a time in RUN_FOLDER
pub fn array_check(sizing: &Sizing, corner: &Corner, folder: &Path, run_folder: &Path, jobs: usize) -> Result<ArrayOutcome, String> {
    let cell = sitemap::ARRAY_CELL;
    let magic = netlist_path(folder, cell, Form::Magic)?;
    let reduced = netlist_path(folder, cell, Form::Reduced)?;
    let schematic = schematic_path(folder, cell)?;
    let place = |path: &Path| path.display().to_string();
    let ports = |path: &Path| array_ports(&files::read_text(path)?, &place(path));
    let (magic_ports, reduced_ports, schematic_ports) = (ports(&magic)?, ports(&reduced)?, ports(&schematic)?);

    // Groups of the reduced array and of the schematic
    let devices = read_devices(&files::read_text(&reduced)?, &place(&reduced))?;
    let schematic_text = files::read_text(&schematic)?;
    let mut groups = Vec::new();
    for group in Group::ALL {
        groups.push((group, group_devices(&devices, group, &place(&reduced))?));
    }
    let units: Vec<u32> = Group::ALL.iter().map(|&group| unit_count(&schematic_text, group, &place(&schematic))).collect::<Result<_, _>>()?;
    let models_folder = ngspice::kit_ngspice_folder()?.join("models");
    let section = corner.with_mismatch().mos_section();

    // Decks, the longest first
    let count = SAMPLES / CHUNKS;
    let spread_name = |form: &str, chunk: u32| format!("spread_{form}_{chunk}");
    let mut decks = Vec::new();
    for (form, path, ports) in [("per_unit", &schematic, &schematic_ports), ("merged", &reduced, &reduced_ports)] {
        for chunk in 0..CHUNKS {
            let name = spread_name(form, chunk);
            decks.push((name.clone(), spread_deck(&name, corner, sizing, path, ports, ARRAY_SEED + chunk, count)?));
        }
    }
    for group in Group::ALL {
        for (form, path, ports) in [(Form::Magic, &magic, &magic_ports), (Form::Reduced, &reduced, &reduced_ports)] {
            let name = format!("group_{}_{}", letter(group), form.name());
            decks.push((name.clone(), group_deck(&name, corner, sizing, path, ports, group)?));
        }
    }
    decks.push(("sensitivity".into(), sensitivity_deck("sensitivity", corner, sizing, &reduced, &reduced_ports, &groups)?));

    let started = Instant::now();
    let outcomes = study::run_decks(&decks, run_folder, jobs);
    let seconds = started.elapsed().as_secs_f64();
    let failures: Vec<String> = outcomes.into_iter().filter_map(Result::err).collect();
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    let log = |name: &str| run_folder.join(name).join(format!("{name}.log"));

    // Nominal
    let mut comparisons = Vec::new();
    for group in Group::ALL {
        let names = ["id_outp", "id_outn", "gm_diff"];
        let magic_figures = read_figures(&log(&format!("group_{}_magic", letter(group))), &names)?;
        let reduced_figures = read_figures(&log(&format!("group_{}_reduced", letter(group))), &names)?;
        for (index, (name, unit)) in names.iter().zip(["A", "A", "S"]).enumerate() {
            let name = format!("group_{group}_{name}");
            comparisons.push(Comparison::new(&name, unit, magic_figures[index], reduced_figures[index], DC_TOLERANCE));
        }
    }

    // Spread of each form, pooled over its chunks
    let mut pooled = BTreeMap::new();
    for form in ["per_unit", "merged"] {
        let mut chunks = Vec::new();
        for chunk in 0..CHUNKS {
            chunks.push(read_chunk(&log(&spread_name(form, chunk)), count)?);
        }
        for index in 0..Group::ALL.len() {
            let column: Vec<Spread> = chunks.iter().map(|chunk| chunk[index]).collect();
            pooled.insert((form, index), pool(&column));
        }
    }

    // Sensitivities and the hand figure
    let sensitivity_log = log("sensitivity");
    let mut roles = Vec::new();
    let mut spreads = Vec::new();
    for (index, (group, group_roles)) in groups.iter().enumerate() {
        let mut figures = Vec::new();
        for (role, role_devices) in group_roles {
            let names: Vec<String> = PARAMETERS.iter().map(|parameter| format!("s_{}_{}_{parameter}", letter(*group), role.name())).collect();
            let values = read_figures(&sensitivity_log, &names.iter().map(String::as_str).collect::<Vec<_>>())?;
            let first = &role_devices[0];
            let role_figures = RoleFigures {
                width_m: role_devices.iter().map(|device| device.w_m).sum(),
                length_m: first.l_m,
                kit: kit_mismatch(&models_folder, &section, &first.model)?,
                sensitivity: [values[0], values[1], values[2], values[3]],
            };
            figures.push(role_figures);
            roles.push(RoleRow { group: *group, role: *role, devices: role_devices.len(), figures: role_figures });
        }
        let units = units[index];
        spreads.push(GroupSpread {
            group: *group,
            units,
            reduced_devices: group_roles.iter().map(|(_, list)| list.len()).sum(),
            merged: pooled[&("merged", index)],
            per_unit: pooled[&("per_unit", index)],
            hand_merged: hand_variance(&figures, 1.0).sqrt(),
            hand_per_unit: hand_variance(&figures, units as f64).sqrt(),
        });
    }

    files::write(&run_folder.join("groups.csv"), groups_report(&spreads).as_bytes())?;
    files::write(&run_folder.join("sensitivity.csv"), sensitivity_report(&roles).as_bytes())?;
    Ok(ArrayOutcome { comparisons, groups: spreads, roles, runs: decks.len(), seconds })
}

pub struct Outcome {
    pub comparisons: Vec<Comparison>,
    pub admittance: Admittance,
    /// Mean offset of Magic's netlist and of the reduced one
    pub mean_offsets: (f64, f64),
    /// Each run's name and its wall time in seconds
    pub runs: Vec<(String, f64)>,
    pub array: ArrayOutcome,
}

/// Every deck of both forms in FOLDER/check/reduction: the cells' one after another, then the array's JOBS at a time
pub fn check(sizing: &Sizing, corner: &Corner, folder: &Path, jobs: usize) -> Result<Outcome, String> {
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

    let array = array_check(sizing, corner, folder, &run_folder.join("array"), jobs)?;
    comparisons.extend(array.comparisons.iter().cloned());

    let admittance = Admittance { magic_on: admittance[0], reduced_on: admittance[1], magic_off: admittance_off[0], reduced_off: admittance_off[1] };
    files::write(&run_folder.join("compare.csv"), report(&comparisons).as_bytes())?;
    files::write(&run_folder.join("admittance.csv"), admittance.report().as_bytes())?;
    Ok(Outcome { comparisons, admittance, mean_offsets: (spread[0].0, spread[1].0), runs, array })
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::sizer::plan::LeafSpec;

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

    // ----------------------------------------------------------------------------------------------
    // gm array groups
    // ----------------------------------------------------------------------------------------------

    // groups/ holds the built array with each group's tails on one net: Magic's netlist with its tail nets
    // renamed, mako reduce's reduction of it, and the schematic with a tail port on gm_unit. Written by
    // write_group_case below from a build of the unjoined array (make all, then
    // cargo test --release write_group_case -- --ignored).
    const COPIED_NOTE: &str = "* Copied from a build by write_group_case in reduction.rs";

    /// TEXT with the note after its first LINES lines
    fn noted(text: &str, lines: usize) -> String {
        let mut out: Vec<&str> = text.lines().collect();
        out.insert(lines, COPIED_NOTE);
        out.join("\n") + "\n"
    }

    #[test]
    #[ignore]
    fn write_group_case() {
        let build = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build");
        let file = format!("{}.spice", sitemap::ARRAY_CELL);
        let magic = noted(&files::read_text(&build.join("extracted").join(&file)).unwrap(), 1);
        let reduced = reduce::reduce(sitemap::ARRAY_CELL, &magic, "copied").unwrap().text;
        let banner_lines = netlist::banner(sitemap::ARRAY_CELL).lines().count();
        let schematic = noted(&files::read_text(&build.join("netlist").join(&file)).unwrap(), banner_lines);
        for (folder, text) in [("extracted", magic), ("reduced", reduced), ("netlist", schematic)] {
            files::write(&case("groups").join(folder).join(&file), text.as_bytes()).unwrap();
        }
    }

    fn group_case(folder: &str) -> (PathBuf, String) {
        let path = case("groups").join(folder).join("hr_gm_array.spice");
        let text = files::read_text(&path).unwrap();
        (path, text)
    }

    fn array_sizing() -> Sizing {
        let mut sizing = sizing();
        let tail = LeafSpec { kind: "pmos".into(), model: Some("sg13_lv_pmos".into()), w_finger_um: Some(9.49), w_um: None, l_um: Some(1.0), ng: Some(5), outline_finger_um: None, width_um: 8.4 };
        sizing.leaves.insert("gm_tail".into(), tail);
        sizing.unit_current_a = 107e-6;
        sizing
    }

    fn kit() -> Mismatch {
        Mismatch { delvto_v_um: 2.2e-3, factuo_um: 3.3e-3, dw_m: 4e-9, dl_m: 2e-9 }
    }

    fn spread(relative: f64) -> Spread {
        Spread { samples: 400.0, mean: 1e-2, sigma: relative * 1e-2 }
    }

    /// A merged group whose measured ratio lies ERROR off a hand ratio of 2
    fn group_spread(group: Group, error: f64) -> GroupSpread {
        GroupSpread {
            group,
            units: 12,
            reduced_devices: 3,
            merged: spread(2e-3 * (1.0 + error)),
            per_unit: spread(1e-3),
            hand_merged: 2e-3,
            hand_per_unit: 1e-3,
        }
    }

    #[test]
    fn the_ratio_passes_14_percent_off_the_hand_figure_and_fails_16() {
        for error in [0.14, -0.14] {
            assert!(group_spread(Group::A, error).passes(), "{error}");
        }
        for error in [0.16, -0.16] {
            let misses = group_spread(Group::A, error).misses();
            assert_eq!(misses, [format!("group A's sigma ratio is {:.1} % off the hand ratio", error * 100.0)]);
        }
    }

    #[test]
    fn a_merged_sigma_just_under_the_per_unit_one_fails() {
        let mut level = group_spread(Group::B, 0.0);
        (level.hand_merged, level.merged) = (1e-3, spread(1e-3));
        assert!(level.passes(), "at the per-unit sigma it holds");
        level.merged = spread(0.999e-3);
        assert_eq!(level.misses(), ["group B's gm sigma merged is under its sigma per unit"]);
        level.merged = spread(f64::NAN);
        assert!(!level.passes());
    }

    #[test]
    fn a_group_not_merged_fails() {
        let mut unmerged = group_spread(Group::C, 0.0);
        unmerged.reduced_devices = 36;
        assert_eq!(unmerged.misses(), ["group C is 36 devices in the reduced array, not one a role"]);
    }

    #[test]
    fn the_worst_group_is_found_in_either_order() {
        let near = group_spread(Group::A, 0.05);
        let far = group_spread(Group::B, -0.12);
        let middle = group_spread(Group::C, 0.11);
        for list in [vec![near.clone(), far.clone(), middle.clone()], vec![middle.clone(), far.clone(), near.clone()]] {
            assert_eq!(worst_group(&list).unwrap().group, Group::B);
        }
        assert!(worst_group(&[]).is_none());
    }

    #[test]
    fn the_hand_variance_splits_each_draw_as_the_kit_does() {
        // One role of 100 um by 1 um with a unit sensitivity to one parameter at a time, over 4 instances
        let role = |sensitivity: [f64; 4]| RoleFigures { width_m: 100e-6, length_m: 1e-6, kit: kit(), sensitivity };
        let ratio = |sensitivity| (hand_variance(&[role(sensitivity)], 1.0) / hand_variance(&[role(sensitivity)], 4.0)).sqrt();
        assert!((ratio([1.0, 0.0, 0.0, 0.0]) - 1.0).abs() < 1e-12);
        assert!((ratio([0.0, 1.0, 0.0, 0.0]) - 1.0).abs() < 1e-12);
        assert!((ratio([0.0, 0.0, 1.0, 0.0]) - 0.5).abs() < 1e-12, "four dw draws add on the width");
        assert!((ratio([0.0, 0.0, 0.0, 1.0]) - 2.0).abs() < 1e-12, "four dl draws average");
        let threshold = hand_variance(&[role([1.0, 0.0, 0.0, 0.0])], 1.0).sqrt();
        assert!((threshold - 2.2e-4).abs() < 1e-12, "2.2 mV um over 10 um is 0.22 mV");
        let length = hand_variance(&[role([0.0, 0.0, 0.0, 1.0])], 1.0).sqrt();
        assert!((length - 2e-3).abs() < 1e-12, "2 nm on 1 um");
    }

    #[test]
    fn chunks_pool_as_one_run() {
        let values = [1.0, 2.0, 4.0, 7.0, 11.0, 3.0, 5.0];
        let spread_of = |part: &[f64]| {
            let n = part.len() as f64;
            let mean = part.iter().sum::<f64>() / n;
            let sigma = (part.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();
            Spread { samples: n, mean, sigma }
        };
        let pooled = pool(&[spread_of(&values[..2]), spread_of(&values[2..5]), spread_of(&values[5..])]);
        let whole = spread_of(&values);
        assert!((pooled.mean - whole.mean).abs() < 1e-12 && (pooled.sigma - whole.sigma).abs() < 1e-12, "{pooled:?} {whole:?}");
    }

    #[test]
    fn missing_garbled_and_short_chunk_logs_fail() {
        let missing = read_chunk(&case("no_such_chunk.txt"), 50).unwrap_err();
        assert!(missing.ends_with("no_such_chunk.txt: no such file"), "{missing}");
        let garbled = read_chunk(&case("chunk_garbled.txt"), 50).unwrap_err();
        assert!(garbled.ends_with("chunk_garbled.txt: ngspice printed no sigma_b"), "{garbled}");
        let short = read_chunk(&case("chunk_short.txt"), 50).unwrap_err();
        assert!(short.ends_with("chunk_short.txt: 49 samples run, not 50"), "{short}");
        let good = read_chunk(&case("chunk_good.txt"), 50).unwrap();
        assert_eq!(good.len(), 3);
        assert_eq!((good[1].mean, good[1].sigma), (1.300425e-02, 1.994149e-05));
    }

    #[test]
    fn the_kit_mismatch_is_read_from_its_section() {
        let models = ngspice::kit_ngspice_folder().unwrap().join("models");
        let pmos = kit_mismatch(&models, "mos_tt_mismatch", "sg13_lv_pmos").unwrap();
        assert_eq!(pmos, kit());
        let nmos = kit_mismatch(&models, "mos_tt_mismatch", "sg13_lv_nmos").unwrap();
        assert_eq!((nmos.delvto_v_um, nmos.factuo_um), (3.9e-3, 5e-3));
    }

    #[test]
    fn a_kit_library_without_its_section_value_or_form_fails() {
        let folder = case("kit");
        let read = |section: &str| kit_mismatch(&folder, section, "sg13_lv_pmos").unwrap_err();
        assert!(read("mos_tt_mismatch").ends_with("section mos_tt_mismatch sets no sg13g2_lv_pmos_dl_mm"), "{}", read("mos_tt_mismatch"));
        assert!(read("mos_ss_mismatch").contains("line 2: sg13g2_lv_pmos_delvto_mm '0.00x22' is not a number"), "{}", read("mos_ss_mismatch"));
        assert!(read("mos_ff_mismatch").contains("does not draw w='agauss(w,sg13g2_lv_pmos_dw_mm,"), "{}", read("mos_ff_mismatch"));
        assert!(read("mos_sf_mismatch").ends_with("no such file"), "{}", read("mos_sf_mismatch"));
        assert!(read("mos_fs_mismatch").ends_with("no section mos_fs_mismatch"), "{}", read("mos_fs_mismatch"));
        let nokit = kit_mismatch(&folder, "mos_tt_mismatch", "nokit_pmos").unwrap_err();
        assert_eq!(nokit, "nokit_pmos is not a MOS model of the kit");
    }

    #[test]
    fn the_ports_are_read_in_their_own_order() {
        let text = ".subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vb outn outp\n.ends\n";
        let ports = array_ports(text, "array").unwrap();
        assert_eq!(ports.join(" "), "bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vb outn outp");
        let deck = spread_deck("spread", &Corner::new("tt", "tt", 1.2, 27.0), &array_sizing(), Path::new("/a.spice"), &ports, 1100, 50).unwrap();
        assert!(deck.contains("\nXARRAY bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vb outn outp hr_gm_array\n"), "{deck}");
        assert!(deck.contains("\nVHOLDbb2 bb2 common 0\nVHOLDbb6 bb6 common 0\n"), "{deck}");

        let fail = |text: &str| array_ports(text, "array").unwrap_err();
        assert_eq!(fail(".subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vdd\n"), "array: hr_gm_array has no port vb");
        assert_eq!(fail(".subckt hr_gm_array bb0 bb1 bb3 bb4 bb5 bb7 outp outn vb vdd\n"), "array: hr_gm_array has no port bb2");
        let tail = ".subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd tail_a\n";
        assert_eq!(fail(tail), "array: port tail_a of hr_gm_array is none that the testbench drives");
        assert_eq!(fail(".subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd bb1\n"), "array: port bb1 of hr_gm_array is given twice");
        assert_eq!(fail(".subckt gm_unit inp inn outp outn vb vdd\n"), "array: no .subckt hr_gm_array");
        assert_eq!(fail(".subckt hr_gm_array bb0\n.subckt hr_gm_array bb1\n"), "array: 2 lines open .subckt hr_gm_array");
    }

    #[test]
    fn the_decks_draw_from_fixed_seeds_with_a_reference_free_of_mismatch() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let ports: Vec<String> = sitemap::ARRAY_PORTS.iter().map(|port| port.to_string()).collect();
        let deck = spread_deck("spread", &corner, &array_sizing(), Path::new("/a.spice"), &ports, 1103, 50).unwrap();
        assert!(deck.contains(".lib cornerMOSlv.lib mos_tt_mismatch\n"));
        assert!(deck.contains("\nsetseed 1103\nlet samples = 50\n"));
        assert!(deck.contains("\nXREF vb vb vdd vdd sg13_lv_pmos w=47.45u l=1u ng=5 m=1 mm_ok=0\n"), "{deck}");
        assert!(deck.contains("\nVINA bb1 common dc 0 ac 0.5\nEINA bb5 common bb1 common -1\nVINB bb0 common dc 0 ac 0\n"), "{deck}");
        assert!(deck.contains("\n  alter @VINB[acmag] = 0\n  alter @VINC[acmag] = 0.5\n"), "{deck}");

        let nominal = group_deck("group", &corner, &array_sizing(), Path::new("/a.spice"), &ports, Group::B).unwrap();
        assert!(nominal.contains(".lib cornerMOSlv.lib mos_tt\n"));
        assert!(nominal.contains("\nVOFFAP bb1 vdd 0\nVOFFAN bb5 vdd 0\nVINB bb0 common dc 0 ac 0.5\n"), "{nominal}");
    }

    #[test]
    fn the_merged_case_holds_one_device_a_role_and_the_schematic_its_units() {
        let (path, text) = group_case("reduced");
        let devices = read_devices(&text, "reduced").unwrap();
        for (group, units) in [(Group::A, 12.0), (Group::B, 17.0), (Group::C, 12.0)] {
            let roles = group_devices(&devices, group, "reduced").unwrap();
            let widths: Vec<(Role, usize, f64)> = roles.iter().map(|(role, list)| (*role, list.len(), list[0].w_m / units)).collect();
            for (role, count, unit_width) in widths {
                let want = if role == Role::Tail { 47.45e-6 } else { 57.96e-6 };
                assert!(count == 1 && (unit_width - want).abs() < 1e-12, "{group} {role:?} {count} {unit_width}");
            }
        }
        assert_eq!(array_ports(&text, "reduced").unwrap().len(), sitemap::ARRAY_PORTS.len());
        assert!(netlist_path(&case("groups"), "hr_gm_array", Form::Reduced).unwrap() == path.canonicalize().unwrap());

        let (_, schematic) = group_case("netlist");
        let counts: Vec<u32> = Group::ALL.iter().map(|&group| unit_count(&schematic, group, "netlist").unwrap()).collect();
        assert_eq!(counts, [12, 17, 12]);
        assert!(schematic_path(&case("groups"), "hr_gm_array").is_ok());
    }

    #[test]
    fn garbled_or_missing_array_netlists_fail() {
        let line = |text: &str| read_devices(text, "array").unwrap_err();
        assert_eq!(line("X1 d g s vdd sg13_lv_pmos w=1u\n"), "array: line 1: X1 has no l");
        assert_eq!(line("X1 d g s vdd sg13_lv_pmos w=1x l=1u\n"), "array: line 1: w '1x' of X1 is not a size");
        assert_eq!(line("X1 d g s sg13_lv_pmos w=1u l=1u\n"), "array: line 1: sg13_lv_pmos with 3 nets, not 4");
        assert_eq!(line("X1 d g s vdd sg13_lv_pmos\n+ w=1u l=1u\n"), "array: line 2: a '+' continuation line, which the check does not read");

        let tail_only = read_devices("X1 t vb vdd vdd sg13_lv_pmos w=1u l=1u\n", "array").unwrap();
        assert_eq!(group_devices(&tail_only, Group::A, "array").unwrap_err(), "array: group A has no tail device");
        let mixed = read_devices(
            "X1 t vb vdd vdd sg13_lv_pmos w=1u l=1u\nX2 t vb vdd vdd sg13_lv_pmos w=1u l=2u\nX3 outp bb1 t vdd sg13_lv_pmos w=1u l=1u\nX4 outn bb5 t vdd sg13_lv_pmos w=1u l=1u\n",
            "array",
        )
        .unwrap();
        assert_eq!(group_devices(&mixed, Group::A, "array").unwrap_err(), "array: the tail devices of group A differ in model or length");

        assert_eq!(unit_count(".subckt gm_unit inp inn outp outn vb vdd\nXSITE_1_1 bb1 bb5 outp outn vb gm_unit\n", Group::A, "netlist").unwrap_err(), "netlist: line 2: 5 nets on a gm_unit, not 6");
        assert_eq!(unit_count(".subckt gm_unit inp inn outp outn vb vdd\n", Group::C, "netlist").unwrap_err(), "netlist: no gm_unit of group C");

        let missing = schematic_path(&case("kit"), "hr_gm_array").unwrap_err();
        assert!(missing.ends_with("kit/netlist/hr_gm_array.spice: no such file"), "{missing}");
        let foreign = schematic_path(&case(""), "hr_gm_array").unwrap_err();
        assert!(foreign.ends_with("reduction/netlist/hr_gm_array.spice: it does not open with the title that mako netlist writes"), "{foreign}");
    }

    #[test]
    fn the_merged_case_matches_magic_per_group_and_gives_the_hand_ratio() {
        // Sensitivities and nominal figures of the group case, from its own ngspice runs
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let sizing = array_sizing();
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/reduction_groups");
        let _ = std::fs::remove_dir_all(&folder);
        let (magic, magic_text) = group_case("extracted");
        let (reduced, reduced_text) = group_case("reduced");
        let (magic_ports, reduced_ports) = (array_ports(&magic_text, "m").unwrap(), array_ports(&reduced_text, "r").unwrap());
        let devices = read_devices(&reduced_text, "reduced").unwrap();
        let groups: Vec<(Group, Vec<(Role, Vec<Device>)>)> = Group::ALL.iter().map(|&group| (group, group_devices(&devices, group, "r").unwrap())).collect();

        let mut decks = vec![("sensitivity".to_string(), sensitivity_deck("sensitivity", &corner, &sizing, &reduced, &reduced_ports, &groups).unwrap())];
        for group in [Group::A, Group::B] {
            for (form, path, ports) in [("magic", &magic, &magic_ports), ("reduced", &reduced, &reduced_ports)] {
                let name = format!("group_{}_{form}", letter(group));
                decks.push((name.clone(), group_deck(&name, &corner, &sizing, path, ports, group).unwrap()));
            }
        }
        for outcome in study::run_decks(&decks, &folder, 2) {
            outcome.unwrap();
        }
        let log = |name: &str| folder.join(name).join(format!("{name}.log"));
        for group in [Group::A, Group::B] {
            let names = ["id_outp", "id_outn", "gm_diff"];
            let magic = read_figures(&log(&format!("group_{}_magic", letter(group))), &names).unwrap();
            let reduced = read_figures(&log(&format!("group_{}_reduced", letter(group))), &names).unwrap();
            for index in 0..3 {
                assert!(Comparison::new(names[index], "", magic[index], reduced[index], DC_TOLERANCE).passes(), "{group} {magic:?} {reduced:?}");
            }
        }

        // Hand ratios of groups A and B, as the development run read them
        for (group, units, want) in [(Group::A, 12.0, 2.41), (Group::B, 17.0, 2.83)] {
            let roles: Vec<RoleFigures> = groups[group as usize]
                .1
                .iter()
                .map(|(role, list)| {
                    let names: Vec<String> = PARAMETERS.iter().map(|parameter| format!("s_{}_{}_{parameter}", letter(group), role.name())).collect();
                    let values = read_figures(&log("sensitivity"), &names.iter().map(String::as_str).collect::<Vec<_>>()).unwrap();
                    RoleFigures { width_m: list[0].w_m, length_m: list[0].l_m, kit: kit(), sensitivity: [values[0], values[1], values[2], values[3]] }
                })
                .collect();
            let ratio = (hand_variance(&roles, 1.0) / hand_variance(&roles, units)).sqrt();
            assert!((ratio - want).abs() < 0.02, "{group} {ratio}");
        }
    }

    #[test]
    fn the_spread_deck_reads_drawn_gm_sigmas_of_1_2_and_3_percent() {
        // Each sigma of 400 samples spreads 3.5 %, so 10 % is about three of its sigmas
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let known = case("known_array.spice");
        let ports = array_ports(&files::read_text(&known).unwrap(), "known").unwrap();
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/reduction_spread");
        let _ = std::fs::remove_dir_all(&folder);
        let count = SAMPLES / CHUNKS;
        let decks: Vec<(String, String)> = (0..CHUNKS)
            .map(|chunk| {
                let name = format!("spread_{chunk}");
                let deck = spread_deck(&name, &corner, &array_sizing(), &known, &ports, ARRAY_SEED + chunk, count).unwrap();
                (name, deck)
            })
            .collect();
        for outcome in study::run_decks(&decks, &folder, 2) {
            outcome.unwrap();
        }
        let chunks: Vec<Vec<Spread>> = (0..CHUNKS).map(|chunk| read_chunk(&folder.join(format!("spread_{chunk}")).join(format!("spread_{chunk}.log")), count).unwrap()).collect();
        for (index, want) in [0.01, 0.02, 0.03].into_iter().enumerate() {
            let pooled = pool(&chunks.iter().map(|chunk| chunk[index]).collect::<Vec<_>>());
            assert!((pooled.relative() / want - 1.0).abs() < 0.1 && (pooled.mean / 1e-3 - 1.0).abs() < 0.005, "{index} {pooled:?}");
        }
    }
}
