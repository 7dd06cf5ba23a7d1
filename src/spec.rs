//! The design spec: a TOML file of quantities with units, read whole before anything is written.
//! Every error names the key it is about, as `table.key: what is wrong`.

use std::collections::BTreeMap;
use std::fmt;

use crate::kit;

#[derive(Debug, Clone, PartialEq)]
pub struct SpecError {
    pub key: String,
    pub message: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.key, self.message)
    }
}

impl std::error::Error for SpecError {}

fn err<T>(key: &str, message: impl Into<String>) -> Result<T, SpecError> {
    Err(SpecError { key: key.to_string(), message: message.into() })
}

/// One transistor of the first cut: finger width, length and finger count.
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
    /// First-cut sizes by role; the sizer replaces them (architecture, Section 5).
    pub first_cut: BTreeMap<String, MosSize>,
}

/// The roles that the first cut must size, and what each is.
pub const FIRST_CUT_ROLES: [(&str, &str); 4] = [
    ("mixer_nmos", "nmos half of the mixer switch"),
    ("mixer_pmos", "pmos half of the mixer switch"),
    ("gm_input", "pmos input device of the gm unit"),
    ("gm_tail", "pmos tail device of the gm unit"),
];

/// Rows of the specification that the sizer may aim at.
pub const KNOWN_ROWS: [&str; 7] = ["s11", "hrr3", "hrr3_mc", "hrr5", "hrr5_mc", "ripple", "supply_current"];

/// SI prefixes that a quantity may carry.
fn prefix_scale(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "M" => 1e6,
        "G" => 1e9,
        _ => return None,
    })
}

/// Reads "500 MHz" against the unit `unit` ("Hz", "ohm", "V", "m").
/// Returns the value in the base unit (Hz, ohm, V, m).
pub fn parse_quantity(key: &str, text: &str, unit: &str) -> Result<f64, SpecError> {
    let text = text.trim();
    let split = text
        .find(|c: char| c.is_whitespace())
        .ok_or_else(|| SpecError { key: key.into(), message: format!("'{text}' has no unit; write it as '<number> <prefix>{unit}'") })?;
    let (number, suffix) = text.split_at(split);
    let suffix = suffix.trim();
    let value: f64 = number
        .parse()
        .map_err(|_| SpecError { key: key.into(), message: format!("'{number}' is not a number") })?;
    if !value.is_finite() {
        return err(key, format!("'{number}' is not a finite number"));
    }
    let Some(prefix) = suffix.strip_suffix(unit) else {
        return err(key, format!("unit '{suffix}' is wrong here; this key takes {unit}"));
    };
    let Some(scale) = prefix_scale(prefix) else {
        return err(key, format!("unit '{suffix}' is wrong here; this key takes {unit} with an SI prefix"));
    };
    Ok(value * scale)
}

struct Reader<'a> {
    root: &'a toml::Table,
}

impl<'a> Reader<'a> {
    fn table(&self, name: &str) -> Result<&'a toml::Table, SpecError> {
        match self.root.get(name) {
            None => err(name, "missing table"),
            Some(toml::Value::Table(t)) => Ok(t),
            Some(_) => err(name, "must be a table"),
        }
    }

    fn value(&self, table: &str, key: &str) -> Result<&'a toml::Value, SpecError> {
        let t = self.table(table)?;
        t.get(key).ok_or_else(|| SpecError { key: format!("{table}.{key}"), message: "missing key".into() })
    }

    fn quantity(&self, table: &str, key: &str, unit: &str) -> Result<f64, SpecError> {
        let full = format!("{table}.{key}");
        match self.value(table, key)? {
            toml::Value::String(s) => parse_quantity(&full, s, unit),
            _ => err(&full, format!("must be a string such as '1.2 V' with its unit ({unit})")),
        }
    }

    fn count(&self, table: &str, key: &str, lo: i64, hi: i64) -> Result<u32, SpecError> {
        let full = format!("{table}.{key}");
        match self.value(table, key)? {
            toml::Value::Integer(n) if *n >= lo && *n <= hi => Ok(*n as u32),
            toml::Value::Integer(n) => err(&full, format!("{n} is out of range {lo} to {hi}")),
            _ => err(&full, "must be a whole number"),
        }
    }
}

fn in_range(key: &str, value: f64, lo: f64, hi: f64, unit: &str) -> Result<f64, SpecError> {
    if value < lo || value > hi {
        return err(key, format!("{value:e} {unit} is out of range {lo:e} to {hi:e} {unit}"));
    }
    Ok(value)
}

fn read_mos(key: &str, value: &toml::Value) -> Result<MosSize, SpecError> {
    let toml::Value::Table(t) = value else {
        return err(key, "must be a table { w_finger = '2 um', l = '0.13 um', ng = 4 }");
    };
    for k in t.keys() {
        if !["w_finger", "l", "ng"].contains(&k.as_str()) {
            return err(&format!("{key}.{k}"), "unknown key");
        }
    }
    let get_len = |k: &str| -> Result<f64, SpecError> {
        let full = format!("{key}.{k}");
        match t.get(k) {
            None => err(&full, "missing key"),
            Some(toml::Value::String(s)) => Ok(parse_quantity(&full, s, "m")? * 1e6),
            Some(_) => err(&full, "must be a string such as '2 um'"),
        }
    };
    let w_finger_um = get_len("w_finger")?;
    let l_um = get_len("l")?;
    let ng_key = format!("{key}.ng");
    let ng = match t.get("ng") {
        None => return err(&ng_key, "missing key"),
        Some(toml::Value::Integer(n)) if (1..=kit::MAX_FINGERS as i64).contains(n) => *n as u32,
        Some(toml::Value::Integer(n)) => return err(&ng_key, format!("{n} is out of range 1 to {}", kit::MAX_FINGERS)),
        Some(_) => return err(&ng_key, "must be a whole number"),
    };
    let wkey = format!("{key}.w_finger");
    in_range(&wkey, w_finger_um, kit::LEAF_MIN_FINGER_UM, kit::LEAF_MAX_FINGER_UM, "um")?;
    if !kit::on_grid(w_finger_um, kit::FINGER_GRID_UM) {
        return err(&wkey, format!("{w_finger_um} um is not a multiple of {} um (the PCell draws no contacts then)", kit::FINGER_GRID_UM));
    }
    let lkey = format!("{key}.l");
    in_range(&lkey, l_um, kit::LV_MIN_L_UM, kit::LEAF_MAX_L_UM, "um")?;
    if !kit::on_grid(l_um, kit::DRAW_GRID_UM) {
        return err(&lkey, format!("{l_um} um is off the {} um drawing grid", kit::DRAW_GRID_UM));
    }
    Ok(MosSize { w_finger_um, l_um, ng })
}

const TOP_KEYS: [&str; 8] = ["kit", "band", "source", "supply", "channel", "targets", "array", "rp"];

impl DesignSpec {
    pub fn from_toml(text: &str) -> Result<DesignSpec, SpecError> {
        let root: toml::Table = text
            .parse()
            .map_err(|e: toml::de::Error| SpecError { key: "(file)".into(), message: format!("not valid TOML: {}", e.message()) })?;
        for k in root.keys() {
            if !TOP_KEYS.contains(&k.as_str()) && k != "first_cut" {
                return err(k, "unknown key");
            }
        }
        let r = Reader { root: &root };
        let kit_name = match root.get("kit") {
            None => return err("kit", "missing key"),
            Some(toml::Value::String(s)) => s.clone(),
            Some(_) => return err("kit", "must be a string"),
        };
        if kit_name != kit::KIT_NAME {
            return err("kit", format!("'{kit_name}' is not a kit this tool draws for; it draws for {}", kit::KIT_NAME));
        }
        let lo_min_hz = in_range("band.lo_min", r.quantity("band", "lo_min", "Hz")?, 1e6, 10e9, "Hz")?;
        let lo_max_hz = in_range("band.lo_max", r.quantity("band", "lo_max", "Hz")?, 1e6, 10e9, "Hz")?;
        if lo_max_hz <= lo_min_hz {
            return err("band.lo_max", format!("the LO band is reversed or empty: lo_max {lo_max_hz:e} Hz is not above lo_min {lo_min_hz:e} Hz"));
        }
        let source_ohm = in_range("source.impedance", r.quantity("source", "impedance", "ohm")?, 1.0, 1e3, "ohm")?;
        let vdd_v = in_range("supply.vdd", r.quantity("supply", "vdd", "V")?, kit::LV_VDD_MIN_V, kit::LV_VDD_MAX_V, "V")?;
        let channel_bandwidth_hz = r.quantity("channel", "bandwidth", "Hz")?;
        in_range("channel.bandwidth", channel_bandwidth_hz, 1e3, lo_min_hz / 2.0, "Hz")?;

        let target_rows = match r.value("targets", "rows")? {
            toml::Value::Array(a) if !a.is_empty() => {
                let mut rows = Vec::new();
                for v in a {
                    match v {
                        toml::Value::String(s) if KNOWN_ROWS.contains(&s.as_str()) => rows.push(s.clone()),
                        toml::Value::String(s) => return err("targets.rows", format!("'{s}' is not a binding row of the specification")),
                        _ => return err("targets.rows", "must hold row names"),
                    }
                }
                rows
            }
            _ => return err("targets.rows", "must be a non-empty list of row names"),
        };
        let units_outer = r.count("array", "units_outer", 1, 64)?;
        let units_centre = r.count("array", "units_centre", 1, 91)?;
        let ratio = units_centre as f64 / units_outer as f64;
        if (ratio / std::f64::consts::SQRT_2 - 1.0).abs() > 0.02 {
            return err("array.units_centre", format!("{units_centre} : {units_outer} is {ratio:.4}, more than 2 % from sqrt(2)"));
        }
        let rp_code_bits = r.count("rp", "code_bits", 1, 8)?;

        let fc = match root.get("first_cut") {
            None => return err("first_cut", "missing table"),
            Some(toml::Value::Table(t)) => t,
            Some(_) => return err("first_cut", "must be a table"),
        };
        for k in fc.keys() {
            if !FIRST_CUT_ROLES.iter().any(|(r, _)| r == k) {
                return err(&format!("first_cut.{k}"), "unknown key");
            }
        }
        let mut first_cut = BTreeMap::new();
        for (role, _) in FIRST_CUT_ROLES {
            let key = format!("first_cut.{role}");
            let v = fc.get(role).ok_or_else(|| SpecError { key: key.clone(), message: "missing key".into() })?;
            first_cut.insert(role.to_string(), read_mos(&key, v)?);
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

    pub fn load(path: &std::path::Path) -> Result<DesignSpec, SpecError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| SpecError { key: "(file)".into(), message: format!("cannot read {}: {e}", path.display()) })?;
        Self::from_toml(&text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn quantity_prefixes_and_units() {
        assert_eq!(parse_quantity("k", "500 MHz", "Hz").unwrap(), 500e6);
        assert!((parse_quantity("k", "0.13 um", "m").unwrap() - 0.13e-6).abs() < 1e-18);
        assert_eq!(parse_quantity("k", "50 ohm", "ohm").unwrap(), 50.0);
        let e = parse_quantity("band.lo_min", "100 mV", "Hz").unwrap_err();
        assert_eq!(e.key, "band.lo_min");
        assert!(e.message.contains("'mV'"), "{e}");
        assert!(parse_quantity("k", "100", "Hz").is_err());
        assert!(parse_quantity("k", "abc Hz", "Hz").is_err());
        assert!(parse_quantity("k", "1 xHz", "Hz").is_err());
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

    fn fails_on(r: Result<DesignSpec, SpecError>, key: &str) {
        match r {
            Ok(_) => panic!("{key}: accepted"),
            Err(e) => assert_eq!(e.key, key, "{e}"),
        }
    }

    #[test]
    fn the_default_spec_reads() {
        let s = DesignSpec::from_toml(DEFAULT).unwrap();
        assert_eq!((s.lo_min_hz, s.lo_max_hz, s.vdd_v), (100e6, 500e6, 1.2));
        assert_eq!(s.first_cut["mixer_nmos"].ng, 16);
    }

    #[test]
    fn supply_just_inside_and_just_past_its_range() {
        assert!(with("vdd = \"1.2 V\"", "vdd = \"1.08 V\"").is_ok());
        assert!(with("vdd = \"1.2 V\"", "vdd = \"1.32 V\"").is_ok());
        fails_on(with("vdd = \"1.2 V\"", "vdd = \"1.07 V\""), "supply.vdd");
        fails_on(with("vdd = \"1.2 V\"", "vdd = \"1.33 V\""), "supply.vdd");
        fails_on(with("vdd = \"1.2 V\"", "vdd = \"1200 mA\""), "supply.vdd");
    }

    #[test]
    fn lo_band_equal_ends_fail_in_either_order() {
        fails_on(with("lo_max = \"500 MHz\"", "lo_max = \"100 MHz\""), "band.lo_max");
        assert!(with("lo_max = \"500 MHz\"", "lo_max = \"100.001 MHz\"").is_ok());
        fails_on(with("lo_min = \"100 MHz\"", "lo_min = \"500 MHz\""), "band.lo_max");
    }

    #[test]
    fn unit_ratio_within_two_percent_of_sqrt2() {
        // 17 : 12 is 0.17 % from sqrt(2); 16 : 12 is 5.7 % off, 18 : 12 is 6.1 % off.
        fails_on(with("units_centre = 17", "units_centre = 16"), "array.units_centre");
        fails_on(with("units_centre = 17", "units_centre = 18"), "array.units_centre");
        assert!(with("units_outer = 12\nunits_centre = 17", "units_outer = 24\nunits_centre = 34").is_ok());
    }

    #[test]
    fn finger_width_length_and_count_just_past_their_limits() {
        let base = "gm_input = { w_finger = \"2 um\", l = \"0.5 um\", ng = 4 }";
        assert!(with(base, "gm_input = { w_finger = \"2 um\", l = \"0.13 um\", ng = 32 }").is_ok());
        fails_on(with(base, "gm_input = { w_finger = \"1.99 um\", l = \"0.5 um\", ng = 4 }"), "first_cut.gm_input.w_finger");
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
    }
}
