// ==================================================================================================
// limits.rs
// Corners and row limits from the locked limits
// ==================================================================================================

use std::path::Path;

use crate::files;
use crate::ngspice::Corner;

#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    rows: Vec<toml::Table>,
}

fn number(table: &toml::Table, key: &str, place: &str) -> Result<f64, String> {
    match table.get(key) {
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        Some(_) => Err(format!("{place}: {key} is not a number")),
        None => Err(format!("{place}: no {key}")),
    }
}

fn text<'a>(table: &'a toml::Table, key: &str, place: &str) -> Result<&'a str, String> {
    match table.get(key) {
        Some(toml::Value::String(value)) => Ok(value),
        Some(_) => Err(format!("{place}: {key} is not a string")),
        None => Err(format!("{place}: no {key}")),
    }
}

/// Resistor or capacitor corner of the kit, typical where the corner names none
fn passive(table: &toml::Table, key: &str, place: &str) -> Result<String, String> {
    match table.get(key) {
        None => Ok("typ".into()),
        Some(toml::Value::String(value)) if ["typ", "wcs", "bcs"].contains(&value.as_str()) => Ok(value.clone()),
        Some(_) => Err(format!("{place}: {key} is not typ, wcs or bcs")),
    }
}

fn tables(root: &toml::Table, key: &str, place: &str) -> Result<Vec<toml::Table>, String> {
    let Some(toml::Value::Array(items)) = root.get(key) else {
        return Err(format!("{place}: no [[{key}]] entries"));
    };
    items
        .iter()
        .map(|item| match item {
            toml::Value::Table(table) => Ok(table.clone()),
            _ => Err(format!("{place}: a [[{key}]] entry is not a table")),
        })
        .collect()
}

impl Limits {
    pub fn from_toml(source: &str, place: &str) -> Result<Limits, String> {
        let root: toml::Table = source.parse().map_err(|_| format!("{place}: not valid TOML"))?;
        let mut corners = Vec::new();
        for table in tables(&root, "corner", place)? {
            let name = text(&table, "name", &format!("{place}: corner"))?.to_string();
            let corner_place = format!("{place}: corner {name}");
            let process = text(&table, "process", &corner_place)?.to_string();
            if !["tt", "ss", "ff"].contains(&process.as_str()) {
                return Err(format!("{corner_place}: process '{process}' is not tt, ss or ff"));
            }
            let mut corner = Corner::new(&name, &process, number(&table, "vdd", &corner_place)?, number(&table, "temp", &corner_place)?);
            corner.res = passive(&table, "res", &corner_place)?;
            corner.cap = passive(&table, "cap", &corner_place)?;
            corners.push(corner);
        }
        let rows = tables(&root, "spec", place)?;
        Ok(Limits { corners, rows })
    }

    pub fn load(path: &Path) -> Result<Limits, String> {
        Self::from_toml(&files::read_text(path)?, &path.display().to_string())
    }

    /// Upper limit of a row in the unit it must carry
    pub fn row_max(&self, row: &str, unit: &str) -> Result<f64, String> {
        let table = self.rows.iter().find(|table| table.get("name").and_then(|v| v.as_str()) == Some(row));
        let table = table.ok_or(format!("limits: no row {row}"))?;
        let place = format!("limits: row {row}");
        let have = text(table, "unit", &place)?;
        if have != unit {
            return Err(format!("{place}: unit {have}, not {unit}"));
        }
        number(table, "max", &place)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corners.iter().find(|corner| corner.name == name).ok_or(format!("limits: no corner {name}"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOCKED: &str = include_str!("../signoff/baseband.limits.toml");

    #[test]
    fn the_locked_limits_read() {
        let limits = Limits::from_toml(LOCKED, "locked").unwrap();
        let names: Vec<&str> = limits.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss", "ff"]);
        assert_eq!(limits.corner("ss").unwrap().vdd_v, 1.08);
        assert_eq!((limits.corner("ss").unwrap().res.as_str(), limits.corner("ff").unwrap().cap.as_str()), ("wcs", "bcs"));
        assert_eq!(limits.corner("tt").unwrap().res, "typ");
        assert_eq!(limits.row_max("supply_current", "mA").unwrap(), 5.0);
    }

    #[test]
    fn wrong_units_missing_rows_and_garbled_files_fail() {
        let limits = Limits::from_toml(LOCKED, "locked").unwrap();
        assert_eq!(limits.row_max("supply_current", "A").unwrap_err(), "limits: row supply_current: unit mA, not A");
        assert_eq!(limits.row_max("hrr3", "dB").unwrap_err(), "limits: row hrr3: no max");
        assert_eq!(limits.row_max("bogus", "dB").unwrap_err(), "limits: no row bogus");
        assert_eq!(Limits::from_toml("[[corner]\n", "bad").unwrap_err(), "bad: not valid TOML");
        let odd = LOCKED.replacen("process = \"ss\"", "process = \"sf\"", 1);
        assert_eq!(Limits::from_toml(&odd, "odd").unwrap_err(), "odd: corner ss: process 'sf' is not tt, ss or ff");
        let high = LOCKED.replacen("res = \"wcs\"", "res = \"high\"", 1);
        assert_eq!(Limits::from_toml(&high, "high").unwrap_err(), "high: corner ss: res is not typ, wcs or bcs");
    }
}
