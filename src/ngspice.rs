// ==================================================================================================
// ngspice.rs
// ngspice runs in their own folders
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::files;
use crate::kit;
use crate::spec::plain;

/// Corner of the locked limits, as the decks use it
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    /// Resistor and capacitor corners of the kit (typ, wcs or bcs)
    pub res: String,
    pub cap: String,
}

impl Corner {
    /// Corner with typical resistors and capacitors
    pub fn new(name: &str, process: &str, vdd_v: f64, temp_c: f64) -> Corner {
        Corner { name: name.into(), process: process.into(), vdd_v, temp_c, res: "typ".into(), cap: "typ".into() }
    }

    /// Model section of the kit's MOS corner library
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    /// The same corner with the kit's mismatch section (mos_tt_mismatch), for Monte Carlo runs
    pub fn with_mismatch(&self) -> Corner {
        Corner { process: format!("{}_mismatch", self.process), ..self.clone() }
    }

    /// Library lines of the kit's resistor and capacitor corners
    pub fn passive_libraries(&self) -> String {
        format!(".lib cornerRES.lib res_{}\n.lib cornerCAP.lib cap_{}\n", self.res, self.cap)
    }

    /// Area capacitance of cap_cmim at this corner, as the kit's corner library scales it
    pub fn cmim_factor(&self) -> f64 {
        match self.cap.as_str() {
            "wcs" => kit::CMIM_WCS_FACTOR,
            "bcs" => kit::CMIM_BCS_FACTOR,
            _ => 1.0,
        }
    }
}

/// Deck in ruled sections: sources, circuit, analysis in .control, models
pub struct Deck<'a> {
    pub name: &'a str,
    pub about: &'a str,
    pub sources: String,
    pub circuit: String,
    /// Control lines between set num_threads=1 and .endc
    pub analysis: String,
    /// Lines ahead of the kit's MOS corner library
    pub includes: &'a str,
}

impl Deck<'_> {
    pub fn text(&self, corner: &Corner) -> String {
        self.write(corner, true)
    }

    /// Deck for signoff, which sets each corner's temperature itself and refuses a deck's own
    pub fn bench_text(&self, corner: &Corner) -> String {
        self.write(corner, false)
    }

    fn write(&self, corner: &Corner, temperature: bool) -> String {
        let rule = "=".repeat(98);
        let ruled = "-".repeat(98);
        let section = |title: &str| format!("* {ruled}\n* {title}\n* {ruled}\n");
        let mut deck = String::new();
        writeln!(deck, "* {rule}\n* {}.sp\n* {}\n* {rule}\n", self.name, self.about).unwrap();
        writeln!(deck, "{}\n{}", section("Sources"), self.sources).unwrap();
        writeln!(deck, "{}\n{}", section("Circuit"), self.circuit).unwrap();
        if temperature {
            writeln!(deck, "{}\n.temp {}", section("Analysis"), plain(corner.temp_c)).unwrap();
        } else {
            writeln!(deck, "{}", section("Analysis")).unwrap();
        }
        writeln!(deck, ".control\nset num_threads=1\n{}.endc\n", self.analysis).unwrap();
        writeln!(deck, "{}\n{}.lib cornerMOSlv.lib {}\n.end", section("Models"), self.includes, corner.mos_section()).unwrap();
        deck
    }
}

/// Control lines of a DC sweep whose vectors go to OUTPUT as wrdata columns
pub fn sweep_analysis(sweep: &str, vectors: &[String], output: &str) -> String {
    let list = vectors.join(" ");
    format!("save {list}\n{sweep}\nset wr_singlescale\nset wr_vecnames\nwrdata {output} {list}\n")
}

/// Kit folder of the ngspice models, from PDK_ROOT
pub fn kit_ngspice_folder() -> Result<PathBuf, String> {
    let root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set (the kit's ngspice models live under it)")?;
    let folder = PathBuf::from(root).join(kit::KIT_NAME).join("libs.tech").join("ngspice");
    if !folder.join(".spiceinit").is_file() {
        return Err(format!("{} has no .spiceinit", folder.display()));
    }
    Ok(folder)
}

/// Deck run in FOLDER with the kit's .spiceinit beside it; the log is FOLDER/NAME.log
pub fn run(folder: &Path, name: &str, deck: &str) -> Result<String, String> {
    let kit_folder = kit_ngspice_folder()?;
    files::make_folder(folder)?;
    let spiceinit = files::read_bytes(&kit_folder.join(".spiceinit"))?;
    files::write(&folder.join(".spiceinit"), &spiceinit)?;
    let deck_file = format!("{name}.sp");
    files::write(&folder.join(&deck_file), deck.as_bytes())?;

    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck_file)
        .current_dir(folder)
        .env("PDK", kit::KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("cannot run ngspice: {}", files::reason(&error)))?;
    let log = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    let log_path = folder.join(format!("{name}.log"));
    files::write(&log_path, log.as_bytes())?;

    if !output.status.success() {
        return Err(format!("ngspice failed on {} (see {})", folder.join(&deck_file).display(), log_path.display()));
    }
    for line in log.lines() {
        let lower = line.to_lowercase();
        if lower.contains("error") && !lower.contains("error(s)") || lower.contains("simulation interrupted") {
            return Err(format!("ngspice reported '{}' on {}", line.trim(), folder.join(&deck_file).display()));
        }
    }
    Ok(log)
}

// --------------------------------------------------------------------------------------------------
// Outputs
// --------------------------------------------------------------------------------------------------

/// Columns of a wrdata file written with wr_singlescale and wr_vecnames
#[derive(Debug)]
pub struct Columns {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Columns {
    pub fn column(&self, name: &str) -> Result<usize, String> {
        self.names.iter().position(|have| have == name).ok_or(format!("no column {name}"))
    }
}

pub fn read_columns(path: &Path) -> Result<Columns, String> {
    let text = files::read_text(path)?;
    let place = path.display();
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header = lines.next().ok_or(format!("{place}: empty ngspice output"))?;
    let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        let mut row = Vec::new();
        for word in line.split_whitespace() {
            let value: f64 = word
                .parse()
                .map_err(|_| format!("{place}: line {}: '{word}' is not a number", index + 2))?;
            if !value.is_finite() {
                return Err(format!("{place}: line {}: '{word}' is not a finite number", index + 2));
            }
            row.push(value);
        }
        if row.len() != names.len() {
            return Err(format!("{place}: line {}: {} values under {} columns", index + 2, row.len(), names.len()));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(format!("{place}: ngspice output has a header and no values"));
    }
    Ok(Columns { names, rows })
}

/// Figures printed as "name = number" in a log
pub fn figures(log: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let Some(first) = value.split_whitespace().next() else { continue };
        if let Ok(number) = first.parse::<f64>() {
            if number.is_finite() {
                found.insert(name.to_string(), number);
            }
        }
    }
    found
}

/// One figure of a log, which must be there
pub fn figure(log: &str, name: &str, deck: &str) -> Result<f64, String> {
    figures(log).get(name).copied().ok_or(format!("{deck}: ngspice printed no {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice").join(name)
    }

    #[test]
    fn a_good_wrdata_file_reads() {
        let columns = read_columns(&case("good.txt")).unwrap();
        assert_eq!(columns.names, ["v-sweep", "ids", "gm"]);
        assert_eq!(columns.rows.len(), 3);
        assert_eq!(columns.rows[2][2], 3e-3);
    }

    #[test]
    fn missing_empty_garbled_and_short_outputs_fail() {
        let missing = read_columns(&case("no_such_output.txt")).unwrap_err();
        assert!(missing.ends_with("no_such_output.txt: no such file"), "{missing}");
        let empty = read_columns(&case("empty.txt")).unwrap_err();
        assert!(empty.ends_with("empty.txt: empty ngspice output"), "{empty}");
        let garbled = read_columns(&case("garbled.txt")).unwrap_err();
        assert!(garbled.ends_with("garbled.txt: line 3: '2.0e-0x' is not a number"), "{garbled}");
        let short = read_columns(&case("short_row.txt")).unwrap_err();
        assert!(short.ends_with("short_row.txt: line 3: 2 values under 3 columns"), "{short}");
        let header_only = read_columns(&case("header_only.txt")).unwrap_err();
        assert!(header_only.ends_with("header_only.txt: ngspice output has a header and no values"), "{header_only}");
    }

    #[test]
    fn a_deck_that_ngspice_refuses_fails_naming_it() {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/unit_runs/refused");
        let deck = "* refused\nXBAD a 0 no_such_subcircuit\n.control\nset num_threads=1\nop\n.endc\n.end\n";
        let error = run(&folder, "refused", deck).unwrap_err();
        assert!(error.contains("refused.sp"), "{error}");
    }

    #[test]
    fn printed_figures_are_found_and_others_ignored() {
        let log = "Circuit: * bench\nron_ohm = 1.234000e+01\ngm               =  2.5e-03 at= 0\nnote = none\n";
        let found = figures(log);
        assert_eq!(found["ron_ohm"], 12.34);
        assert_eq!(found["gm"], 2.5e-3);
        assert!(!found.contains_key("note"));
        assert_eq!(figure(log, "cap", "bench.sp").unwrap_err(), "bench.sp: ngspice printed no cap");
    }
}
