// ==================================================================================================
// spec.rs
// Design spec reader
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

use crate::files;
use crate::kit;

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

#[derive(Debug, Clone, PartialEq)]
pub struct MosSize {
    pub w_finger_um: f64,
    pub l_um: f64,
    pub ng: u32,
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
    pub first_cut: BTreeMap<String, MosSize>,
}

/// Tables and their keys
const TABLES: [(&str, &[&str]); 8] = [
    ("band",      &["lo_min", "lo_max"]),
    ("source",    &["impedance"]),
    ("supply",    &["vdd"]),
    ("channel",   &["bandwidth"]),
    ("targets",   &["rows"]),
    ("array",     &["units_outer", "units_centre"]),
    ("rp",        &["code_bits"]),
    ("first_cut", &FIRST_CUT_ROLES),
];

const MOS_KEYS: [&str; 3] = ["w_finger", "l", "ng"];

/// Roles that the first cut sizes
pub const FIRST_CUT_ROLES: [&str; 4] = ["mixer_nmos", "mixer_pmos", "gm_input", "gm_tail"];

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
        return err(key, format!("'{text}' has no unit (write it as a number, a space and a {unit} unit)"));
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
    Ok(value * scale)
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
    if value < low || value > high {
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
}

fn read_mos(key: &str, value: &toml::Value) -> Result<MosSize, SpecError> {
    let toml::Value::Table(table) = value else {
        return err(key, "must be a table such as { w_finger = \"2 um\", l = \"0.13 um\", ng = 4 }");
    };
    refuse_unknown(&format!("{key}."), table, &MOS_KEYS)?;

    let length_um = |name: &str| -> Result<f64, SpecError> {
        let full = format!("{key}.{name}");
        match table.get(name) {
            None => err(&full, "missing key"),
            Some(toml::Value::String(text)) => Ok(parse_quantity(&full, text, "m")? * 1e6),
            Some(_) => err(&full, "must be a string with its unit, such as '2 um'"),
        }
    };
    let w_finger_um = length_um("w_finger")?;
    let l_um = length_um("l")?;

    let fingers_key = format!("{key}.ng");
    let ng = match table.get("ng") {
        None => return err(&fingers_key, "missing key"),
        Some(toml::Value::Integer(n)) if (1..=kit::MAX_FINGERS as i64).contains(n) => *n as u32,
        Some(toml::Value::Integer(n)) => return err(&fingers_key, format!("{n} is out of range 1 to {}", kit::MAX_FINGERS)),
        Some(_) => return err(&fingers_key, "must be a whole number"),
    };

    let width_key = format!("{key}.w_finger");
    length_in_range(&width_key, w_finger_um, kit::LEAF_MIN_FINGER_UM, kit::LEAF_MAX_FINGER_UM)?;
    // The SG13_dev PCell silently draws no contacts on a finger off the 10 nm grid.
    if !kit::on_grid(w_finger_um, kit::FINGER_GRID_UM) {
        return err(&width_key, format!("{} um is not a multiple of {} um", plain(w_finger_um), plain(kit::FINGER_GRID_UM)));
    }

    let length_key = format!("{key}.l");
    length_in_range(&length_key, l_um, kit::LV_MIN_L_UM, kit::LEAF_MAX_L_UM)?;
    if !kit::on_grid(l_um, kit::DRAW_GRID_UM) {
        return err(&length_key, format!("{} um is off the {} um drawing grid", plain(l_um), plain(kit::DRAW_GRID_UM)));
    }
    Ok(MosSize { w_finger_um, l_um, ng })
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

        // First-cut device sizes
        let first_cut_table = reader.table("first_cut")?;
        let mut first_cut = BTreeMap::new();
        for role in FIRST_CUT_ROLES {
            let key = format!("first_cut.{role}");
            let value = first_cut_table.get(role).ok_or_else(|| SpecError { key: key.clone(), message: "missing key".into() })?;
            first_cut.insert(role.to_string(), read_mos(&key, value)?);
        }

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
            first_cut,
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
        assert_eq!(spec.first_cut["mixer_nmos"].ng, 16);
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
    fn unit_ratio_within_two_percent_of_sqrt2() {
        // 17 : 12 is 0.17 % from sqrt(2), 16 : 12 is 5.7 % off and 18 : 12 is 6.1 % off
        fails_on(with("units_centre = 17", "units_centre = 16"), "array.units_centre");
        fails_on(with("units_centre = 17", "units_centre = 18"), "array.units_centre");
        assert!(with("units_outer  = 12\nunits_centre = 17", "units_outer  = 24\nunits_centre = 34").is_ok());
    }

    #[test]
    fn finger_width_length_and_count_just_past_their_limits() {
        let base = "gm_input   = { w_finger = \"2 um\", l = \"0.5 um\",  ng = 4 }";
        assert!(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.13 um\", ng = 32 }").is_ok());
        let narrow = fails_on(with(base, "gm_input = { w_finger = \"1.99 um\", l = \"0.5 um\", ng = 4 }"), "first_cut.gm_input.w_finger");
        assert_eq!(narrow, "first_cut.gm_input.w_finger: 1.99 um is out of range 2 to 10 um");
        fails_on(with(base, "gm_input = { w_finger = \"10.01 um\", l = \"0.5 um\", ng = 4 }"), "first_cut.gm_input.w_finger");
        fails_on(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.125 um\", ng = 4 }"), "first_cut.gm_input.l");
        fails_on(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.5 um\", ng = 33 }"), "first_cut.gm_input.ng");
        fails_on(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.5 um\", ng = 0 }"), "first_cut.gm_input.ng");
        fails_on(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.5 um\" }"), "first_cut.gm_input.ng");
        fails_on(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.5 um\", ng = 4, m = 2 }"), "first_cut.gm_input.m");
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
        fails_on(with("[first_cut]", "[first_cut]\nmixer_nmoss = 1"), "first_cut.mixer_nmoss");
    }
}
