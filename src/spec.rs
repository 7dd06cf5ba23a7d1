// ==================================================================================================
// spec.rs
// Design spec reader
// ==================================================================================================

use std::fmt;
use std::path::Path;

use crate::files;
use crate::kit;
use crate::sizer::plan::PATHS;

// --------------------------------------------------------------------------------------------------
// Spec contents
// --------------------------------------------------------------------------------------------------

/// Error about one key, or about the whole file when the key is empty
#[derive(Debug, Clone, PartialEq)]
pub struct SpecError {
    pub key: String,
    pub message: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(formatter, "{}", self.message)
        } else {
            write!(formatter, "{}: {}", self.key, self.message)
        }
    }
}

impl std::error::Error for SpecError {}

fn err<T>(key: &str, message: impl Into<String>) -> Result<T, SpecError> {
    Err(SpecError { key: key.to_string(), message: message.into() })
}

/// Mixer switch choices: sized for its Ron at the slow corner
#[derive(Debug, Clone, PartialEq)]
pub struct SwitchChoice {
    pub ron_ohm: f64,
    pub l_um: f64,
    pub nmos_fingers: u32,
    pub pmos_fingers: u32,
    /// pmos width over nmos width
    pub pmos_ratio: f64,
    pub vcm_v: f64,
}

/// gm unit choices: lengths, gm/ID and the supply margin kept in hand
#[derive(Debug, Clone, PartialEq)]
pub struct GmChoice {
    pub input_l_um: f64,
    pub tail_l_um: f64,
    pub input_gm_per_id: f64,
    pub tail_gm_per_id: f64,
    pub supply_margin: f64,
}

/// Capacitors and resistors of the discharge match, for each path
#[derive(Debug, Clone, PartialEq)]
pub struct MatchChoice {
    /// Cs, bb to vss
    pub sample_f: f64,
    /// Cp, switched between bb and the Rp bank
    pub discharge_f: f64,
    /// rppd from each bb to vcm
    pub bias_ohm: f64,
    /// rf wiring capacitance allowed for beside the switches
    pub rf_bus_f: f64,
    /// Gate fringe that Magic's one-finger lines put on rf beyond the multi-finger form, all paths
    pub gate_fringe_f: f64,
    /// Fingers of the discharge switch, of the mixer nmos finger width
    pub discharge_fingers: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DesignSpec {
    pub kit: String,
    pub lo_min_hz: f64,
    pub lo_max_hz: f64,
    pub source_ohm: f64,
    pub vdd_v: f64,
    pub channel_bandwidth_hz: f64,
    pub target_rows: Vec<String>,
    pub units_outer: u32,
    pub units_centre: u32,
    pub rp_code_bits: u32,
    pub switch: SwitchChoice,
    pub gm: GmChoice,
    pub matching: MatchChoice,
}

/// Tables and their keys
const TABLES: [(&str, &[&str]); 10] = [
    ("band",    &["lo_min", "lo_max"]),
    ("source",  &["impedance"]),
    ("supply",  &["vdd"]),
    ("channel", &["bandwidth"]),
    ("targets", &["rows"]),
    ("array",   &["units_outer", "units_centre"]),
    ("rp",      &["code_bits"]),
    ("switch",  &["ron", "length", "nmos_fingers", "pmos_fingers", "pmos_ratio", "vcm"]),
    ("gm",      &["input_length", "tail_length", "input_gm_id", "tail_gm_id", "supply_margin"]),
    ("match",   &["sample_capacitance", "discharge_capacitance", "bias_resistance", "rf_bus", "gate_fringe", "discharge_fingers"]),
];

/// Common modes the switch study sweeps
pub const VCM_MAX_V: f64 = 0.35;

/// Edge of every LO phase, 10 to 90 %, in the match bench and in the sizer's switched model
pub const LO_EDGE_S: f64 = 20e-12;

/// Binding rows that the sizer may aim at
pub const KNOWN_ROWS: [&str; 7] = ["s11", "hrr3", "hrr3_mc", "hrr5", "hrr5_mc", "ripple", "supply_current"];

// --------------------------------------------------------------------------------------------------
// Quantities
// --------------------------------------------------------------------------------------------------

const PREFIXES: [(&str, f64); 9] = [
    ("f", 1e-15),
    ("p", 1e-12),
    ("n", 1e-9),
    ("u", 1e-6),
    ("m", 1e-3),
    ("",  1.0),
    ("k", 1e3),
    ("M", 1e6),
    ("G", 1e9),
];

fn prefix_scale(prefix: &str) -> Option<f64> {
    PREFIXES.iter().find(|(name, _)| *name == prefix).map(|(_, scale)| *scale)
}

/// Quantity such as "500 MHz" in `unit` (Hz, ohm, V, m) with an SI prefix
pub fn parse_quantity(key: &str, text: &str, unit: &str) -> Result<f64, SpecError> {
    let text = text.trim();
    let Some(split) = text.find(char::is_whitespace) else {
        return err(key, format!("'{text}' has no unit (write a number, a space and the unit, as in '1 {unit}')"));
    };
    let (number, suffix) = text.split_at(split);
    let suffix = suffix.trim();

    let Ok(value) = number.parse::<f64>() else {
        return err(key, format!("'{number}' is not a number"));
    };
    if !value.is_finite() {
        return err(key, format!("'{number}' is not a finite number"));
    }

    let Some(scale) = suffix.strip_suffix(unit).and_then(prefix_scale) else {
        return err(key, format!("unit '{suffix}' is wrong here (this key takes {unit})"));
    };

    // Rust reads a number too small to hold as 0 without an error, so a non-zero digit must survive.
    let scaled = value * scale;
    let digits = number.split(['e', 'E']).next().unwrap_or("");
    let written_nonzero = digits.chars().any(|c| c.is_ascii_digit() && c != '0');
    if !scaled.is_finite() {
        return err(key, format!("'{text}' is too large to hold"));
    }
    if written_nonzero && !scaled.is_normal() {
        return err(key, format!("'{text}' underflows: it is below 2.2e-308 {unit}, the least number held in full"));
    }
    Ok(scaled)
}

/// Up to six significant digits, no exponent, no trailing zeros
pub fn plain(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (5 - magnitude).clamp(0, 15) as usize;
    let mut text = format!("{value:.decimals$}");
    if text.contains('.') {
        while text.ends_with('0') {
            text.pop();
        }
        if text.ends_with('.') {
            text.pop();
        }
    }
    if text == "-0" {
        text = "0".into();
    }
    text
}

/// SI prefix that puts the magnitude between 1 and 1000
fn prefix_for(value: f64) -> (&'static str, f64) {
    let magnitude = value.abs();
    if magnitude == 0.0 {
        return ("", 1.0);
    }
    PREFIXES
        .iter()
        .rev()
        .find(|(_, scale)| magnitude >= scale * (1.0 - 1e-12))
        .copied()
        .unwrap_or(PREFIXES[0])
}

/// Value with its prefixed unit (20 GHz, -50 ohm, 1.07 V)
pub fn quantity(value: f64, unit: &str) -> String {
    let (prefix, scale) = prefix_for(value);
    format!("{} {prefix}{unit}", plain(value / scale))
}

/// One prefix where the upper end stays under 10000 (1 to 1000 ohm), else one an end (1 MHz to 10 GHz)
pub fn range(low: f64, high: f64, unit: &str) -> String {
    let (prefix, scale) = prefix_for(if low != 0.0 { low } else { high });
    if (high / scale).abs() < 1e4 {
        format!("{} to {} {prefix}{unit}", plain(low / scale), plain(high / scale))
    } else {
        format!("{} to {}", quantity(low, unit), quantity(high, unit))
    }
}

fn in_range(key: &str, value: f64, low: f64, high: f64, unit: &str) -> Result<f64, SpecError> {
    // A prefix scales in binary floating point, so 350 mV must still read as 0.35 V.
    let slack = 1e-12 * low.abs().max(high.abs());
    if value < low - slack || value > high + slack {
        return err(key, format!("{} is out of range {}", quantity(value, unit), range(low, high, unit)));
    }
    Ok(value)
}

/// Lengths stay in um
fn length_in_range(key: &str, value_um: f64, low_um: f64, high_um: f64) -> Result<f64, SpecError> {
    if value_um < low_um || value_um > high_um {
        return err(key, format!("{} um is out of range {} to {} um", plain(value_um), plain(low_um), plain(high_um)));
    }
    Ok(value_um)
}

// --------------------------------------------------------------------------------------------------
// Band reach
// --------------------------------------------------------------------------------------------------

/// Flat top of the bench's LO pulse: an eighth of the period less its two edges
pub fn lo_pulse_top_s(lo_hz: f64) -> f64 {
    1.0 / (PATHS as f64 * lo_hz) - 2.0 * LO_EDGE_S
}

/// Highest LO served: the lower of the frequencies where the pulse's top and the switched model's
/// window (an eighth of the period less one edge) close
pub fn band_reach_hz() -> f64 {
    let pulse_hz = 1.0 / (PATHS as f64 * 2.0 * LO_EDGE_S);
    let model_hz = 1.0 / (PATHS as f64 * LO_EDGE_S);
    pulse_hz.min(model_hz)
}

/// Picoseconds to the hundredth, as written in a message
pub fn picoseconds(seconds: f64) -> String {
    format!("{} ps", plain((seconds * 1e14).round() / 100.0))
}

fn within_reach(key: &str, lo_hz: f64) -> Result<f64, SpecError> {
    let reach_hz = band_reach_hz();
    if lo_hz < reach_hz {
        return Ok(lo_hz);
    }
    err(
        key,
        format!(
            "{} is past the reach of {} (the bench's LO pulse, T/8 less two {} edges, has a top of {} there)",
            quantity(lo_hz, "Hz"),
            quantity(reach_hz, "Hz"),
            picoseconds(LO_EDGE_S),
            picoseconds(lo_pulse_top_s(lo_hz))
        ),
    )
}

// --------------------------------------------------------------------------------------------------
// Unknown keys
// --------------------------------------------------------------------------------------------------

fn edit_distance(left: &str, right: &str) -> usize {
    let right: Vec<char> = right.chars().collect();
    let mut row: Vec<usize> = (0..=right.len()).collect();
    for (i, left_char) in left.chars().enumerate() {
        let mut diagonal = row[0];
        row[0] = i + 1;
        for j in 0..right.len() {
            let above = row[j + 1];
            let cost = if left_char == right[j] { 0 } else { 1 };
            row[j + 1] = (above + 1).min(row[j] + 1).min(diagonal + cost);
            diagonal = above;
        }
    }
    row[right.len()]
}

/// Unknown key, with the nearest known key where one is close
fn refuse_unknown(prefix: &str, table: &toml::Table, known: &[&str]) -> Result<(), SpecError> {
    for key in table.keys() {
        if known.contains(&key.as_str()) {
            continue;
        }
        let full = format!("{prefix}{key}");
        let nearest = known.iter().map(|name| (edit_distance(key, name), *name)).min();
        return match nearest {
            Some((distance, name)) if distance <= 2 => err(&full, format!("unknown key (did you mean {prefix}{name}?)")),
            _ => err(&full, format!("unknown key (known here: {})", known.join(", "))),
        };
    }
    Ok(())
}

fn refuse_unknown_keys(root: &toml::Table) -> Result<(), SpecError> {
    let top: Vec<&str> = std::iter::once("kit").chain(TABLES.iter().map(|(name, _)| *name)).collect();
    refuse_unknown("", root, &top)?;
    for (name, keys) in TABLES {
        if let Some(toml::Value::Table(table)) = root.get(name) {
            refuse_unknown(&format!("{name}."), table, keys)?;
        }
    }
    Ok(())
}

// --------------------------------------------------------------------------------------------------
// Reader
// --------------------------------------------------------------------------------------------------

struct Reader<'a> {
    root: &'a toml::Table,
}

impl<'a> Reader<'a> {
    fn table(&self, name: &str) -> Result<&'a toml::Table, SpecError> {
        match self.root.get(name) {
            None => err(name, "missing table"),
            Some(toml::Value::Table(table)) => Ok(table),
            Some(_) => err(name, "must be a table"),
        }
    }

    fn value(&self, table: &str, key: &str) -> Result<&'a toml::Value, SpecError> {
        self.table(table)?
            .get(key)
            .ok_or_else(|| SpecError { key: format!("{table}.{key}"), message: "missing key".into() })
    }

    fn quantity(&self, table: &str, key: &str, unit: &str) -> Result<f64, SpecError> {
        let full = format!("{table}.{key}");
        match self.value(table, key)? {
            toml::Value::String(text) => parse_quantity(&full, text, unit),
            _ => err(&full, format!("must be a string with its unit, such as '1.2 V' (this key takes {unit})")),
        }
    }

    fn count(&self, table: &str, key: &str, low: i64, high: i64) -> Result<u32, SpecError> {
        let full = format!("{table}.{key}");
        match self.value(table, key)? {
            toml::Value::Integer(n) if (low..=high).contains(n) => Ok(*n as u32),
            toml::Value::Integer(n) => err(&full, format!("{n} is out of range {low} to {high}")),
            _ => err(&full, "must be a whole number"),
        }
    }

    fn fraction(&self, table: &str, key: &str, low: f64, high: f64) -> Result<f64, SpecError> {
        let full = format!("{table}.{key}");
        let value = match self.value(table, key)? {
            toml::Value::Float(value) => *value,
            toml::Value::Integer(value) => *value as f64,
            _ => return err(&full, "must be a plain number"),
        };
        if !(low..=high).contains(&value) {
            return err(&full, format!("{} is out of range {} to {}", plain(value), plain(low), plain(high)));
        }
        Ok(value)
    }
}

/// Gate length in um, on the drawing grid and within the leaf's range
fn gate_length(reader: &Reader, table: &str, key: &str) -> Result<f64, SpecError> {
    let full = format!("{table}.{key}");
    let l_um = reader.quantity(table, key, "m")? * 1e6;
    length_in_range(&full, l_um, kit::LV_MIN_L_UM, kit::LEAF_MAX_L_UM)?;
    if !kit::on_grid(l_um, kit::DRAW_GRID_UM) {
        return err(&full, format!("{} um is off the {} um drawing grid", plain(l_um), plain(kit::DRAW_GRID_UM)));
    }
    Ok(l_um)
}

/// Line of a byte offset, from 1
fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

impl DesignSpec {
    pub fn from_toml(text: &str) -> Result<DesignSpec, SpecError> {
        let root: toml::Table = text.parse().map_err(|error: toml::de::Error| {
            let place = error.span().map(|span| format!(" at line {}", line_of(text, span.start))).unwrap_or_default();
            let detail = error.message().lines().next().unwrap_or("").trim_end_matches('.').to_string();
            SpecError { key: String::new(), message: format!("not valid TOML{place} ({detail})") }
        })?;
        refuse_unknown_keys(&root)?;
        let reader = Reader { root: &root };

        // Kit
        let kit_name = match root.get("kit") {
            None => return err("kit", "missing key"),
            Some(toml::Value::String(name)) => name.clone(),
            Some(_) => return err("kit", "must be a string"),
        };
        if kit_name != kit::KIT_NAME {
            return err("kit", format!("'{kit_name}' is not a kit that this tool draws for (it draws for {})", kit::KIT_NAME));
        }

        // Band, source, supply and channel
        let lo_min_hz = in_range("band.lo_min", reader.quantity("band", "lo_min", "Hz")?, 1e6, 10e9, "Hz")?;
        let lo_max_hz = in_range("band.lo_max", reader.quantity("band", "lo_max", "Hz")?, 1e6, 10e9, "Hz")?;
        if lo_max_hz <= lo_min_hz {
            return err(
                "band.lo_max",
                format!(
                    "the LO band is reversed or empty: lo_max {} is not above lo_min {}",
                    quantity(lo_max_hz, "Hz"),
                    quantity(lo_min_hz, "Hz")
                ),
            );
        }
        within_reach("band.lo_max", lo_max_hz)?;
        let source_ohm = in_range("source.impedance", reader.quantity("source", "impedance", "ohm")?, 1.0, 1e3, "ohm")?;
        let vdd_v = in_range("supply.vdd", reader.quantity("supply", "vdd", "V")?, kit::LV_VDD_MIN_V, kit::LV_VDD_MAX_V, "V")?;
        let channel_bandwidth_hz = reader.quantity("channel", "bandwidth", "Hz")?;
        in_range("channel.bandwidth", channel_bandwidth_hz, 1e3, lo_min_hz / 2.0, "Hz")?;

        // Target rows
        let target_rows = match reader.value("targets", "rows")? {
            toml::Value::Array(names) if !names.is_empty() => {
                let mut rows = Vec::new();
                for name in names {
                    match name {
                        toml::Value::String(row) if KNOWN_ROWS.contains(&row.as_str()) => rows.push(row.clone()),
                        toml::Value::String(row) => {
                            return err("targets.rows", format!("'{row}' is not a binding row of the specification"))
                        }
                        _ => return err("targets.rows", "must hold row names"),
                    }
                }
                rows
            }
            _ => return err("targets.rows", "must be a non-empty list of row names"),
        };

        // Array and Rp code
        let units_outer = reader.count("array", "units_outer", 1, 64)?;
        let units_centre = reader.count("array", "units_centre", 1, 91)?;
        let ratio = units_centre as f64 / units_outer as f64;
        if (ratio / std::f64::consts::SQRT_2 - 1.0).abs() > 0.02 {
            return err("array.units_centre", format!("{units_centre} : {units_outer} is {ratio:.4}, more than 2 % from sqrt(2)"));
        }
        let rp_code_bits = reader.count("rp", "code_bits", 1, 8)?;

        // Switch choices
        let switch = SwitchChoice {
            ron_ohm: in_range("switch.ron", reader.quantity("switch", "ron", "ohm")?, 1.0, 100.0, "ohm")?,
            l_um: gate_length(&reader, "switch", "length")?,
            nmos_fingers: reader.count("switch", "nmos_fingers", 1, kit::MAX_FINGERS as i64)?,
            pmos_fingers: reader.count("switch", "pmos_fingers", 1, kit::MAX_FINGERS as i64)?,
            pmos_ratio: reader.fraction("switch", "pmos_ratio", 0.0, 2.0)?,
            vcm_v: in_range("switch.vcm", reader.quantity("switch", "vcm", "V")?, 0.0, VCM_MAX_V, "V")?,
        };

        // gm unit choices
        let gm = GmChoice {
            input_l_um: gate_length(&reader, "gm", "input_length")?,
            tail_l_um: gate_length(&reader, "gm", "tail_length")?,
            input_gm_per_id: in_range("gm.input_gm_id", reader.quantity("gm", "input_gm_id", "S/A")?, 2.0, 25.0, "S/A")?,
            tail_gm_per_id: in_range("gm.tail_gm_id", reader.quantity("gm", "tail_gm_id", "S/A")?, 2.0, 25.0, "S/A")?,
            supply_margin: reader.fraction("gm", "supply_margin", 0.0, 0.5)?,
        };

        // Match choices
        let matching = MatchChoice {
            sample_f: in_range("match.sample_capacitance", reader.quantity("match", "sample_capacitance", "F")?, 1e-12, 50e-12, "F")?,
            discharge_f: in_range(
                "match.discharge_capacitance",
                reader.quantity("match", "discharge_capacitance", "F")?,
                1e-12,
                50e-12,
                "F",
            )?,
            bias_ohm: in_range("match.bias_resistance", reader.quantity("match", "bias_resistance", "ohm")?, 1e3, 100e3, "ohm")?,
            rf_bus_f: in_range("match.rf_bus", reader.quantity("match", "rf_bus", "F")?, 0.0, 2e-12, "F")?,
            gate_fringe_f: in_range("match.gate_fringe", reader.quantity("match", "gate_fringe", "F")?, 0.0, 1e-12, "F")?,
            discharge_fingers: reader.count("match", "discharge_fingers", 1, kit::MAX_FINGERS as i64)?,
        };

        Ok(DesignSpec {
            kit: kit_name,
            lo_min_hz,
            lo_max_hz,
            source_ohm,
            vdd_v,
            channel_bandwidth_hz,
            target_rows,
            units_outer,
            units_centre,
            rp_code_bits,
            switch,
            gm,
            matching,
        })
    }

    /// Spec file, named in every error
    pub fn load(path: &Path) -> Result<DesignSpec, String> {
        let text = files::read_text(path)?;
        Self::from_toml(&text).map_err(|error| format!("{}: {error}", path.display()))
    }
}

// --------------------------------------------------------------------------------------------------
// Tests
// --------------------------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quantity_prefixes_and_units() {
        assert_eq!(parse_quantity("k", "500 MHz", "Hz").unwrap(), 500e6);
        assert!((parse_quantity("k", "0.13 um", "m").unwrap() - 0.13e-6).abs() < 1e-18);
        assert_eq!(parse_quantity("k", "50 ohm", "ohm").unwrap(), 50.0);
        let error = parse_quantity("band.lo_min", "100 mV", "Hz").unwrap_err();
        assert_eq!(error.key, "band.lo_min");
        assert!(error.message.contains("'mV'"), "{error}");
        assert!(parse_quantity("k", "100", "Hz").is_err());
        assert!(parse_quantity("k", "abc Hz", "Hz").is_err());
        assert!(parse_quantity("k", "1 xHz", "Hz").is_err());
    }

    #[test]
    fn quantities_too_small_or_too_large_to_hold_fail_as_written() {
        let tiny = parse_quantity("source.impedance", "1e-400 ohm", "ohm").unwrap_err();
        assert_eq!(tiny.to_string(), "source.impedance: '1e-400 ohm' underflows: it is below 2.2e-308 ohm, the least number held in full");
        assert!(parse_quantity("k", "-1e-400 ohm", "ohm").unwrap_err().message.contains("underflows"));
        assert!(parse_quantity("k", "1e-300 fF", "F").unwrap_err().message.contains("underflows"));
        assert!(parse_quantity("k", "1e-290 fF", "F").is_ok());
        assert_eq!(parse_quantity("k", "0 ohm", "ohm").unwrap(), 0.0);
        assert_eq!(parse_quantity("k", "0.000e-400 ohm", "ohm").unwrap(), 0.0);
        assert_eq!(parse_quantity("k", "1e300 GHz", "Hz").unwrap_err().message, "'1e300 GHz' is too large to hold");
        assert!(parse_quantity("k", "1e400 Hz", "Hz").unwrap_err().message.contains("not a finite number"));
    }

    #[test]
    fn a_number_without_its_unit_is_told_how_to_write_it() {
        let bare = parse_quantity("source.impedance", "50", "ohm").unwrap_err();
        assert_eq!(bare.message, "'50' has no unit (write a number, a space and the unit, as in '1 ohm')");
    }

    #[test]
    fn numbers_print_as_a_designer_writes_them() {
        assert_eq!(plain(1.07), "1.07");
        assert_eq!(plain(-50.0), "-50");
        assert_eq!(plain(1000.0), "1000");
        assert_eq!(plain(0.125), "0.125");
        assert_eq!(plain(100.001), "100.001");
        assert_eq!(quantity(20e9, "Hz"), "20 GHz");
        assert_eq!(quantity(-50.0, "ohm"), "-50 ohm");
        assert_eq!(quantity(1e-3, "V"), "1 mV");
        assert_eq!(quantity(999.9999999, "Hz"), "1000 Hz");
        assert_eq!(quantity(2e-18, "F"), "0.002 fF");
        assert_eq!(quantity(0.0, "V"), "0 V");
        assert_eq!(range(1.0, 1e3, "ohm"), "1 to 1000 ohm");
        assert_eq!(range(1e6, 10e9, "Hz"), "1 MHz to 10 GHz");
        assert_eq!(range(1.08, 1.32, "V"), "1.08 to 1.32 V");
        assert_eq!(range(1e3, 50e6, "Hz"), "1 kHz to 50 MHz");
    }

    #[test]
    fn near_keys_are_suggested() {
        assert_eq!(edit_distance("bandwith", "bandwidth"), 1);
        assert_eq!(edit_distance("bandwidth", "bandwith"), 1);
        assert_eq!(edit_distance("bogus", "bandwidth"), 8);
        assert_eq!(edit_distance("", "ng"), 2);
    }
}

#[cfg(test)]
mod limit_tests {
    use super::*;

    const DEFAULT: &str = include_str!("../specs/rx_i.toml");

    fn with(from: &str, to: &str) -> Result<DesignSpec, SpecError> {
        assert!(DEFAULT.contains(from), "the default spec has no '{from}'");
        DesignSpec::from_toml(&DEFAULT.replacen(from, to, 1))
    }

    fn fails_on(outcome: Result<DesignSpec, SpecError>, key: &str) -> String {
        match outcome {
            Ok(_) => panic!("{key}: accepted"),
            Err(error) => {
                assert_eq!(error.key, key, "{error}");
                error.to_string()
            }
        }
    }

    #[test]
    fn the_default_spec_reads() {
        let spec = DesignSpec::from_toml(DEFAULT).unwrap();
        assert_eq!((spec.lo_min_hz, spec.lo_max_hz, spec.vdd_v), (100e6, 500e6, 1.2));
        assert_eq!(spec.switch.nmos_fingers, 16);
        assert_eq!((spec.gm.input_gm_per_id, spec.gm.supply_margin), (15.0, 0.1));
    }

    #[test]
    fn supply_just_inside_and_just_past_its_range() {
        assert!(with("vdd = \"1.2 V\"", "vdd = \"1.08 V\"").is_ok());
        assert!(with("vdd = \"1.2 V\"", "vdd = \"1.32 V\"").is_ok());
        let low = fails_on(with("vdd = \"1.2 V\"", "vdd = \"1.07 V\""), "supply.vdd");
        assert_eq!(low, "supply.vdd: 1.07 V is out of range 1.08 to 1.32 V");
        fails_on(with("vdd = \"1.2 V\"", "vdd = \"1.33 V\""), "supply.vdd");
        fails_on(with("vdd = \"1.2 V\"", "vdd = \"1200 mA\""), "supply.vdd");
    }

    #[test]
    fn source_impedance_just_past_both_ends_and_negative() {
        assert!(with("impedance = \"50 ohm\"", "impedance = \"1 ohm\"").is_ok());
        assert!(with("impedance = \"50 ohm\"", "impedance = \"1 kohm\"").is_ok());
        fails_on(with("impedance = \"50 ohm\"", "impedance = \"0.99 ohm\""), "source.impedance");
        fails_on(with("impedance = \"50 ohm\"", "impedance = \"1001 ohm\""), "source.impedance");
        let negative = fails_on(with("impedance = \"50 ohm\"", "impedance = \"-50 ohm\""), "source.impedance");
        assert_eq!(negative, "source.impedance: -50 ohm is out of range 1 to 1000 ohm");
    }

    #[test]
    fn lo_band_equal_ends_fail_in_either_order() {
        let equal = fails_on(with("lo_max = \"500 MHz\"", "lo_max = \"100 MHz\""), "band.lo_max");
        assert!(equal.ends_with("lo_max 100 MHz is not above lo_min 100 MHz"), "{equal}");
        assert!(with("lo_max = \"500 MHz\"", "lo_max = \"100.001 MHz\"").is_ok());
        fails_on(with("lo_min = \"100 MHz\"", "lo_min = \"500 MHz\""), "band.lo_max");
        let high = fails_on(with("lo_max = \"500 MHz\"", "lo_max = \"20 GHz\""), "band.lo_max");
        assert_eq!(high, "band.lo_max: 20 GHz is out of range 1 MHz to 10 GHz");
    }

    #[test]
    fn lo_band_just_inside_and_just_past_its_reach() {
        assert_eq!(band_reach_hz(), 3.125e9);
        assert!(with("lo_max = \"500 MHz\"", "lo_max = \"3.12 GHz\"").is_ok());
        let past = fails_on(with("lo_max = \"500 MHz\"", "lo_max = \"3.13 GHz\""), "band.lo_max");
        assert_eq!(
            past,
            "band.lo_max: 3.13 GHz is past the reach of 3.125 GHz (the bench's LO pulse, T/8 less two 20 ps edges, has a top of -0.06 ps there)"
        );
        let closed = fails_on(with("lo_max = \"500 MHz\"", "lo_max = \"3.125 GHz\""), "band.lo_max");
        assert!(closed.contains("has a top of 0 ps there"), "{closed}");
        let far = fails_on(with("lo_min = \"100 MHz\"\nlo_max = \"500 MHz\"", "lo_min = \"5 GHz\"\nlo_max = \"10 GHz\""), "band.lo_max");
        assert!(far.starts_with("band.lo_max: 10 GHz is past the reach of 3.125 GHz"), "{far}");
    }

    #[test]
    fn unit_ratio_within_two_percent_of_sqrt2() {
        // 17 : 12 is 0.17 % from sqrt(2), 16 : 12 is 5.7 % off and 18 : 12 is 6.1 % off
        fails_on(with("units_centre = 17", "units_centre = 16"), "array.units_centre");
        fails_on(with("units_centre = 17", "units_centre = 18"), "array.units_centre");
        assert!(with("units_outer  = 12\nunits_centre = 17", "units_outer  = 24\nunits_centre = 34").is_ok());
    }

    #[test]
    fn lengths_and_finger_counts_just_past_their_limits() {
        let base = "length       = \"0.13 um\"";
        assert!(with(base, "length = \"2 um\"").is_ok());
        let short = fails_on(with(base, "length = \"0.125 um\""), "switch.length");
        assert_eq!(short, "switch.length: 0.125 um is out of range 0.13 to 2 um");
        fails_on(with(base, "length = \"2.005 um\""), "switch.length");
        let off_grid = fails_on(with(base, "length = \"0.1325 um\""), "switch.length");
        assert_eq!(off_grid, "switch.length: 0.1325 um is off the 0.005 um drawing grid");
        fails_on(with("tail_length   = \"1 um\"", "tail_length = \"1 V\""), "gm.tail_length");
        assert!(with("nmos_fingers = 16", "nmos_fingers = 32").is_ok());
        fails_on(with("nmos_fingers = 16", "nmos_fingers = 33"), "switch.nmos_fingers");
        fails_on(with("pmos_fingers = 8", "pmos_fingers = 0"), "switch.pmos_fingers");
    }

    #[test]
    fn design_choices_just_past_their_ranges() {
        assert!(with("vcm          = \"0 V\"", "vcm = \"350 mV\"").is_ok());
        let vcm = fails_on(with("vcm          = \"0 V\"", "vcm = \"351 mV\""), "switch.vcm");
        assert_eq!(vcm, "switch.vcm: 351 mV is out of range 0 to 350 mV");
        fails_on(with("vcm          = \"0 V\"", "vcm = \"-1 mV\""), "switch.vcm");
        assert!(with("input_gm_id   = \"15 S/A\"", "input_gm_id = \"25 S/A\"").is_ok());
        fails_on(with("input_gm_id   = \"15 S/A\"", "input_gm_id = \"25.1 S/A\""), "gm.input_gm_id");
        fails_on(with("tail_gm_id    = \"8 S/A\"", "tail_gm_id = \"1.9 S/A\""), "gm.tail_gm_id");
        fails_on(with("input_gm_id   = \"15 S/A\"", "input_gm_id = 15"), "gm.input_gm_id");
        assert!(with("supply_margin = 0.1", "supply_margin = 0.5").is_ok());
        let margin = fails_on(with("supply_margin = 0.1", "supply_margin = 0.51"), "gm.supply_margin");
        assert_eq!(margin, "gm.supply_margin: 0.51 is out of range 0 to 0.5");
        fails_on(with("pmos_ratio   = 0.5", "pmos_ratio = -0.01"), "switch.pmos_ratio");
        fails_on(with("pmos_ratio   = 0.5", "pmos_ratio = \"half\""), "switch.pmos_ratio");
        fails_on(with("ron          = \"10 ohm\"", "ron = \"0.99 ohm\""), "switch.ron");
    }

    #[test]
    fn match_choices_just_past_their_ranges() {
        let sample = "sample_capacitance    = \"10 pF\"";
        assert!(with(sample, "sample_capacitance = \"50 pF\"").is_ok());
        let large = fails_on(with(sample, "sample_capacitance = \"50.1 pF\""), "match.sample_capacitance");
        assert_eq!(large, "match.sample_capacitance: 50.1 pF is out of range 1 to 50 pF");
        fails_on(with(sample, "sample_capacitance = \"0.99 pF\""), "match.sample_capacitance");
        fails_on(with(sample, "sample_capacitance = \"10 pH\""), "match.sample_capacitance");
        let discharge = "discharge_capacitance = \"20 pF\"";
        fails_on(with(discharge, "discharge_capacitance = \"51 pF\""), "match.discharge_capacitance");
        let bias = "bias_resistance       = \"20 kohm\"";
        assert!(with(bias, "bias_resistance = \"100 kohm\"").is_ok());
        fails_on(with(bias, "bias_resistance = \"999 ohm\""), "match.bias_resistance");
        let bus = "rf_bus                = \"0.1 pF\"";
        assert!(with(bus, "rf_bus = \"0 F\"").is_ok());
        fails_on(with(bus, "rf_bus = \"-1 fF\""), "match.rf_bus");
        fails_on(with(bus, "rf_bus = \"2.01 pF\""), "match.rf_bus");
        let fringe = "gate_fringe           = \"0.18 pF\"";
        assert!(with(fringe, "gate_fringe = \"1 pF\"").is_ok());
        fails_on(with(fringe, "gate_fringe = \"1.01 pF\""), "match.gate_fringe");
        fails_on(with(fringe, "gate_fringe = \"-1 fF\""), "match.gate_fringe");
        let fingers = "discharge_fingers     = 8";
        assert!(with(fingers, "discharge_fingers = 32").is_ok());
        fails_on(with(fingers, "discharge_fingers = 33"), "match.discharge_fingers");
        fails_on(with(fingers, "discharge_fingers = 0"), "match.discharge_fingers");
    }

    #[test]
    fn unknown_keys_and_rows_fail() {
        fails_on(with("[rp]", "[rp_bank]"), "rp_bank");
        fails_on(with("\"supply_current\"]", "\"supply\"]"), "targets.rows");
        fails_on(with("code_bits = 4", "code_bits = 9"), "rp.code_bits");
        let typo = fails_on(with("bandwidth = ", "bandwith = "), "channel.bandwith");
        assert_eq!(typo, "channel.bandwith: unknown key (did you mean channel.bandwidth?)");
        let bogus = fails_on(with("bandwidth = \"4 MHz\"", "bandwidth = \"4 MHz\"\nbogus = 3"), "channel.bogus");
        assert_eq!(bogus, "channel.bogus: unknown key (known here: bandwidth)");
        fails_on(with("[gm]", "[gm]\ninput_lenght = 1"), "gm.input_lenght");
    }
}
