// ==================================================================================================
// bus.rs
// Drawn rf and rpn resistance on the reduced rx_i
// ==================================================================================================

use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::bench::{self, Load};
use crate::files;
use crate::netlist::RX_CELL;
use crate::ngspice::Corner;
use crate::reduce::{self, MOS_MODELS, REDUCED_HEADER};
use crate::sizer::plan::PATHS;
use crate::sizer::switched::{self, Complex};
use crate::study::{self, megahertz, Measured, Run, KIT_PASSIVES};

// --------------------------------------------------------------------------------------------------
// Settings
// --------------------------------------------------------------------------------------------------

/// LO of the bus study
pub const BUS_LO_HZ:     f64 = 100e6;
/// Header of mako tile's wiring notes
pub const WIRING_HEADER: &str = "item,path_or_line,value,unit";
/// Netlists of the batch, the reduced one as drawn and its copy with the series resistors
pub const NETLISTS:      [&str; 2] = ["reduced", "bus"];

/// The two shared nets whose drawn resistance the extraction leaves out
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Bus {
    Rf,
    Rpn,
}

impl Bus {
    pub const ALL: [Bus; 2] = [Bus::Rf, Bus::Rpn];

    pub fn net(self) -> &'static str {
        match self {
            Bus::Rf => "rf",
            Bus::Rpn => "rpn",
        }
    }

    /// Item of the wiring notes that holds this net's resistance
    pub fn item(self) -> &'static str {
        match self {
            Bus::Rf => "rf_series",
            Bus::Rpn => "rpn_series",
        }
    }

    /// Node of path PATH behind its series resistor
    pub fn path_net(self, path: usize) -> String {
        format!("{}_p{path}", self.net())
    }

    pub fn resistor(self, path: usize) -> String {
        format!("R{}", self.path_net(path))
    }
}

// --------------------------------------------------------------------------------------------------
// Wiring notes
// --------------------------------------------------------------------------------------------------

/// Series resistance of each path, rf first, then rpn
#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub ohm: [[f64; PATHS]; 2],
}

impl Series {
    pub fn of(&self, bus: Bus, path: usize) -> f64 {
        self.ohm[bus as usize][path]
    }
}

/// Every path's rf_series and rpn_series rows of mako tile's wiring notes; other items are passed over
pub fn read_wiring(text: &str, place: &str) -> Result<Series, String> {
    let mut found = [[None; PATHS]; 2];
    let mut header = false;
    for (index, line) in text.lines().enumerate() {
        let at = format!("{place}: line {}", index + 1);
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if !header {
            if line != WIRING_HEADER {
                return Err(format!("{at}: '{line}' is not the header '{WIRING_HEADER}'"));
            }
            header = true;
            continue;
        }

        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != 4 {
            return Err(format!("{at}: '{line}' is not ITEM,PATH,VALUE,UNIT"));
        }
        let Some(bus) = Bus::ALL.into_iter().find(|bus| bus.item() == fields[0]) else { continue };
        let path = (0..PATHS)
            .find(|path| path.to_string() == fields[1])
            .ok_or(format!("{at}: '{}' is not a path from 0 to {}", fields[1], PATHS - 1))?;
        let ohm = fields[2]
            .parse::<f64>()
            .ok()
            .filter(|ohm| ohm.is_finite() && *ohm > 0.0)
            .ok_or(format!("{at}: '{}' is not a resistance above 0", fields[2]))?;
        if fields[3] != "ohm" {
            return Err(format!("{at}: unit '{}' is not ohm", fields[3]));
        }
        let slot = &mut found[bus as usize][path];
        if slot.is_some() {
            return Err(format!("{at}: a second {} row for path {path}", bus.item()));
        }
        *slot = Some(ohm);
    }
    if !header {
        return Err(format!("{place}: no header '{WIRING_HEADER}'"));
    }

    let mut series = Series { ohm: [[0.0; PATHS]; 2] };
    for bus in Bus::ALL {
        for (path, slot) in series.ohm[bus as usize].iter_mut().enumerate() {
            *slot = found[bus as usize][path].ok_or(format!("{place}: no {} row for path {path}", bus.item()))?;
        }
    }
    Ok(series)
}

// --------------------------------------------------------------------------------------------------
// Rewrite
// --------------------------------------------------------------------------------------------------

/// What a MOS on a bus is to its path
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    MixerNmos,
    MixerPmos,
    Discharge,
}

pub const ROLES: [Role; 3] = [Role::MixerNmos, Role::MixerPmos, Role::Discharge];

impl Role {
    pub fn gate(self, path: usize) -> String {
        match self {
            Role::MixerNmos => format!("lo{path}"),
            Role::MixerPmos => format!("lob{path}"),
            Role::Discharge => format!("lo{}", (path + PATHS / 2) % PATHS),
        }
    }

    pub fn describe(self, path: usize) -> String {
        match self {
            Role::MixerNmos => format!("mixer nmos on rf (gate {})", self.gate(path)),
            Role::MixerPmos => format!("mixer pmos on rf (gate {})", self.gate(path)),
            Role::Discharge => format!("discharge switch on rpn (gate {})", self.gate(path)),
        }
    }
}

/// Path and role of a kit MOS on BUS, by its model and gate net
pub fn path_of(bus: Bus, model: &str, gate: &str) -> Option<(usize, Role)> {
    let role = match bus {
        Bus::Rf if model.ends_with("_nmos") => Role::MixerNmos,
        Bus::Rf if model.ends_with("_pmos") => Role::MixerPmos,
        Bus::Rf => return None,
        Bus::Rpn => Role::Discharge,
    };
    (0..PATHS).find(|&path| role.gate(path) == gate).map(|path| (path, role))
}

/// A device moved onto its path's node
#[derive(Debug, Clone, PartialEq)]
pub struct Moved {
    pub device: String,
    pub bus: Bus,
    pub path: usize,
    pub role: Role,
}

/// The reduced rx_i with each path's switches behind its own series resistors
#[derive(Debug, Clone)]
pub struct BusNetlist {
    pub text: String,
    pub moved: Vec<Moved>,
}

/// An element line, with a kit MOS on a bus moved to its path's nodes; None where the line stays
fn move_element(words: &[&str], place: &str) -> Result<Option<(String, Vec<Moved>)>, String> {
    let name = words[0];
    let letter = name.chars().next().unwrap_or(' ').to_ascii_uppercase();
    let first_parameter = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    let model = if first_parameter >= 2 { words[first_parameter - 1].to_ascii_lowercase() } else { String::new() };
    let kit_mos = letter == 'X' && MOS_MODELS.contains(&model.as_str());
    if kit_mos && first_parameter != 6 {
        return Err(format!("{place}: {name} calls {model} with {} nets, not 4", first_parameter.saturating_sub(2)));
    }

    let touched: Vec<Bus> = Bus::ALL.into_iter().filter(|bus| words[1..first_parameter].contains(&bus.net())).collect();
    let Some(first_bus) = touched.first() else { return Ok(None) };
    if !kit_mos {
        let passive = matches!(letter, 'C' | 'R') || (letter == 'X' && KIT_PASSIVES.contains(&model.as_str()));
        if passive {
            return Ok(None);
        }
        return Err(format!("{place}: {name} on {} is neither a kit MOS nor a passive, so it cannot be given a path", first_bus.net()));
    }

    // Terminals onto the path's nodes
    let gate = words[2];
    let mut nets: Vec<String> = words[1..5].iter().map(|net| net.to_string()).collect();
    let mut moved = Vec::new();
    for bus in touched {
        let (path, role) = path_of(bus, &model, gate)
            .ok_or(format!("{place}: {name} ({model}, gate {gate}) is on {} but belongs to no path", bus.net()))?;
        for net in nets.iter_mut().filter(|net| *net == bus.net()) {
            *net = bus.path_net(path);
        }
        moved.push(Moved { device: name.to_string(), bus, path, role });
    }
    let line = [vec![name.to_string()], nets, words[5..].iter().map(|word| word.to_string()).collect()].concat().join(" ");
    Ok(Some((line, moved)))
}

/// The reduced rx_i from PLACE with each path's switches on rf_pK and rpn_pK, joined to rf and rpn by the
/// path's series resistance. The wiring capacitors stay on rf and rpn.
pub fn add_series(text: &str, series: &Series, place: &str) -> Result<BusNetlist, String> {
    reduce::check_header(text, RX_CELL, REDUCED_HEADER, place)?;
    let lines = study::joined_lines(text);

    // New names unused
    let used: BTreeSet<String> = lines
        .iter()
        .filter(|line| !line.trim_start().starts_with('*'))
        .flat_map(|line| line.split_whitespace().map(str::to_ascii_lowercase).collect::<Vec<_>>())
        .collect();
    for bus in Bus::ALL {
        for path in 0..PATHS {
            for name in [bus.path_net(path), bus.resistor(path)] {
                if used.contains(&name.to_ascii_lowercase()) {
                    return Err(format!("{place}: {name} is already in use"));
                }
            }
        }
    }

    // Lines
    let mut body = String::new();
    let mut moved = Vec::new();
    let (mut opened, mut ended) = (false, false);
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|word| word.to_ascii_lowercase()).unwrap_or_default();
        if first.is_empty() || first.starts_with('*') {
            writeln!(body, "{line}").unwrap();
            continue;
        }
        if ended {
            return Err(format!("{place}: '{}' after .ends", line.trim()));
        }
        if first == ".subckt" {
            if opened || words.get(1) != Some(&RX_CELL) {
                return Err(format!("{place}: '{}', where only one flat .subckt {RX_CELL} is read", words[..2.min(words.len())].join(" ")));
            }
            opened = true;
            writeln!(body, "{line}").unwrap();
            continue;
        }
        if !opened {
            return Err(format!("{place}: '{}' before .subckt {RX_CELL}", line.trim()));
        }
        if first == ".ends" {
            writeln!(body, "\n* Drawn series resistance of each path").unwrap();
            for bus in Bus::ALL {
                for path in 0..PATHS {
                    writeln!(body, "{} {} {} {}", bus.resistor(path), bus.net(), bus.path_net(path), series.of(bus, path)).unwrap();
                }
            }
            writeln!(body, "{line}").unwrap();
            ended = true;
            continue;
        }
        if first.starts_with('.') {
            writeln!(body, "{line}").unwrap();
            continue;
        }
        match move_element(&words, place)? {
            Some((rewritten, devices)) => {
                writeln!(body, "{rewritten}").unwrap();
                moved.extend(devices);
            }
            None => writeln!(body, "{line}").unwrap(),
        }
    }
    if !ended {
        return Err(format!("{place}: no .subckt {RX_CELL} closed by .ends"));
    }

    // Every path whole
    for path in 0..PATHS {
        for role in ROLES {
            if !moved.iter().any(|one| one.path == path && one.role == role) {
                return Err(format!("{place}: path {path} has no {}", role.describe(path)));
            }
        }
    }

    let rule = "=".repeat(98);
    let banner = format!("* {rule}\n* {RX_CELL}_bus.spice\n* Reduced {RX_CELL} with the drawn rf and rpn resistance\n* {rule}\n");
    Ok(BusNetlist { text: banner + &body, moved })
}

// --------------------------------------------------------------------------------------------------
// Study
// --------------------------------------------------------------------------------------------------

/// Zin, |Gamma| and S11 of one netlist
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BusRow {
    pub netlist: &'static str,
    pub zin: Complex,
    pub gamma: f64,
    pub s11_db: f64,
    pub seconds: f64,
}

pub fn bus_row(netlist: &'static str, measured: &Measured, source_ohm: f64) -> Result<BusRow, String> {
    let window = measured.windows.first().ok_or(format!("the {netlist} run has no window"))?;
    let gamma = switched::reflection(window.zin, source_ohm).abs();
    Ok(BusRow { netlist, zin: window.zin, gamma, s11_db: window.s11_db, seconds: measured.seconds })
}

/// Both rows and the copy's less the reduced one's
pub fn bus_csv(reduced: &BusRow, bus: &BusRow, lo_hz: f64) -> String {
    let mut out = String::from("netlist,lo_mhz,zin_re_ohm,zin_im_ohm,gamma,s11_db,analysis_s\n");
    let lo = megahertz(lo_hz);
    for row in [reduced, bus] {
        writeln!(out, "{},{lo},{:.4},{:.4},{:.5},{:.4},{:.1}", row.netlist, row.zin.re, row.zin.im, row.gamma, row.s11_db, row.seconds).unwrap();
    }
    let change = bus.zin - reduced.zin;
    writeln!(out, "difference,{lo},{:.4},{:.4},{:.5},{:.4},", change.re, change.im, bus.gamma - reduced.gamma, bus.s11_db - reduced.s11_db).unwrap();
    out
}

/// What the study read and wrote
pub struct BusStudy {
    pub series: Series,
    pub moved: Vec<Moved>,
    pub rows: [BusRow; 2],
    pub netlist: PathBuf,
}

/// The match bench at tt and BUS_LO_HZ on the reduced rx_i and on its copy with the drawn series resistance,
/// in one batch; writes FOLDER/bus.csv
pub fn bus_study(load: &Load, corner: &Corner, build: &Path, folder: &Path, jobs: usize) -> Result<BusStudy, String> {
    let wiring_path = build.join("gds").join(format!("{RX_CELL}_wiring.csv"));
    let series = read_wiring(&files::read_text(&wiring_path)?, &wiring_path.display().to_string())?;
    let reduced_path = build.join("reduced").join(format!("{RX_CELL}.spice"));
    let copy = add_series(&files::read_text(&reduced_path)?, &series, &reduced_path.display().to_string())?;
    let copy_path = folder.join("netlists").join(format!("{RX_CELL}_bus.spice"));
    files::write(&copy_path, copy.text.as_bytes())?;

    // Runs
    let mut runs = Vec::new();
    for (netlist, path) in NETLISTS.iter().zip([&reduced_path, &copy_path]) {
        let run = Run {
            name: format!("{netlist}_{}mhz", megahertz(BUS_LO_HZ)),
            lo_hz: BUS_LO_HZ,
            settings: bench::CHOSEN,
            settles_s: vec![bench::CHOSEN.settle_s],
        };
        let deck = study::channel_deck(load, corner, &run, &study::include_lines(&[path.to_path_buf()])?);
        runs.push((run, deck));
    }
    let measured = study::run_all(&runs, folder, jobs)?;

    let rows = [bus_row(NETLISTS[0], &measured[0], load.source_ohm())?, bus_row(NETLISTS[1], &measured[1], load.source_ohm())?];
    files::write(&folder.join("bus.csv"), bus_csv(&rows[0], &rows[1], BUS_LO_HZ).as_bytes())?;
    Ok(BusStudy { series, moved: copy.moved, rows, netlist: copy_path })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::study::Window;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bus").join(name)
    }

    fn netlist() -> String {
        files::read_text(&case("rx_i.spice")).unwrap()
    }

    /// Wiring notes with rf k at 0.1 + 0.01 k ohm and rpn k at 1 + 0.1 k ohm
    fn wiring_rows() -> Vec<String> {
        let mut rows: Vec<String> = (0..PATHS).map(|k| format!("rf_series,{k},{:.4},ohm", 0.1 + 0.01 * k as f64)).collect();
        rows.extend((0..PATHS).map(|k| format!("rpn_series,{k},{:.4},ohm", 1.0 + 0.1 * k as f64)));
        rows.push("lo_length,lo0,644.850,um".into());
        rows.push("size,rx_i,596.800 x 802.420,um".into());
        rows
    }

    fn wiring(rows: &[String]) -> String {
        format!("# rx_i wiring written by mako tile\n{WIRING_HEADER}\n{}\n", rows.join("\n"))
    }

    fn series() -> Series {
        read_wiring(&wiring(&wiring_rows()), "wiring.csv").unwrap()
    }

    #[test]
    fn the_wiring_notes_read_the_same_in_either_order() {
        let mut rows = wiring_rows();
        let forward = read_wiring(&wiring(&rows), "wiring.csv").unwrap();
        rows.reverse();
        let backward = read_wiring(&wiring(&rows), "wiring.csv").unwrap();
        assert_eq!(forward, backward);
        assert_eq!((forward.of(Bus::Rf, 3), forward.of(Bus::Rpn, 6)), (0.13, 1.6));
        assert_eq!((forward.of(Bus::Rf, 7), forward.of(Bus::Rpn, 0)), (0.17, 1.0));
    }

    #[test]
    fn a_missing_or_garbled_wiring_row_fails() {
        let without = |item: &str| -> Vec<String> { wiring_rows().into_iter().filter(|row| !row.starts_with(item)).collect() };
        let missing = read_wiring(&wiring(&without("rpn_series,5,")), "wiring.csv").unwrap_err();
        assert_eq!(missing, "wiring.csv: no rpn_series row for path 5");
        let garbled = |from: &str, to: &str| read_wiring(&wiring(&wiring_rows()).replace(from, to), "wiring.csv").unwrap_err();
        assert_eq!(garbled("rf_series,3,0.1300,ohm", "rf_series,3,0.13x,ohm"), "wiring.csv: line 6: '0.13x' is not a resistance above 0");
        assert_eq!(garbled("rf_series,3,0.1300,ohm", "rf_series,3,0.1300"), "wiring.csv: line 6: 'rf_series,3,0.1300' is not ITEM,PATH,VALUE,UNIT");
        assert_eq!(garbled("rf_series,3,0.1300,ohm", "rf_series,3,0.1300,mohm"), "wiring.csv: line 6: unit 'mohm' is not ohm");
        assert_eq!(garbled("rf_series,3,", "rf_series,2,"), "wiring.csv: line 6: a second rf_series row for path 2");
        assert_eq!(garbled("rf_series,3,0.1300,ohm", "rf_series,3,nan,ohm"), "wiring.csv: line 6: 'nan' is not a resistance above 0");
        assert_eq!(garbled(WIRING_HEADER, "item,path,value,unit"), "wiring.csv: line 2: 'item,path,value,unit' is not the header 'item,path_or_line,value,unit'");
        assert_eq!(read_wiring("# nothing\n", "wiring.csv").unwrap_err(), "wiring.csv: no header 'item,path_or_line,value,unit'");
    }

    #[test]
    fn a_path_and_a_resistance_just_inside_and_just_past_their_limits() {
        let changed = |from: &str, to: &str| read_wiring(&wiring(&wiring_rows()).replace(from, to), "wiring.csv");
        let small = changed("rpn_series,2,1.2000,ohm", "rpn_series,2,1e-6,ohm").unwrap();
        assert_eq!(small.of(Bus::Rpn, 2), 1e-6);
        assert_eq!(changed("rpn_series,2,1.2000,ohm", "rpn_series,2,0,ohm").unwrap_err(), "wiring.csv: line 13: '0' is not a resistance above 0");
        assert!(changed("rf_series,7,", "rf_series,7,").is_ok());
        let past = changed("rf_series,7,", "rf_series,8,").unwrap_err();
        assert_eq!(past, "wiring.csv: line 10: '8' is not a path from 0 to 7");
    }

    #[test]
    fn every_path_is_found_and_moved_behind_its_resistors() {
        let copy = add_series(&netlist(), &series(), "rx_i.spice").unwrap();
        assert_eq!(copy.moved.len(), 3 * PATHS + 1, "three switches a path, and path 2's nmos in two lines");
        for path in 0..PATHS {
            for role in ROLES {
                assert!(copy.moved.iter().any(|one| one.path == path && one.role == role), "path {path} {role:?}");
            }
        }
        let text = &copy.text;
        assert!(text.contains("\nXN3 bb3 lo3 rf_p3 vss sg13_lv_nmos w=87.36u l=0.13u ng=16\n"), "{text}");
        assert!(text.contains("\nXP3 rf_p3 lob3 bb3 vdd sg13_lv_pmos w=43.68u l=0.13u ng=8\n"), "{text}");
        assert!(text.contains("\nXD3 xpath3_cp lo7 rpn_p3 vss sg13_lv_nmos w=43.68u l=0.13u ng=8\n"), "{text}");
        assert!(text.contains("\nXD7 rpn_p7 lo3 xpath7_cp vss sg13_lv_nmos w=43.68u l=0.13u ng=8\n"), "{text}");
        assert!(text.contains("\nXN2B rf_p2 lo2 bb2 vss sg13_lv_nmos w=10u l=0.13u ng=2\n"), "{text}");

        // Wiring capacitors, the bank and the Cp switches stay
        assert!(text.contains("\nC1 rf vss 120f\n") && text.contains("\nC2 rpn vss 40f\n") && text.contains("\nC3 rf rpn 2f\n"));
        assert!(text.contains("\nXR0 xbank_n0 rpn vss rppd l=1u w=3.8u\n") && text.contains("\nXS3 bb3 lo3 xpath3_cp vss sg13_lv_nmos"));
        assert!(text.starts_with("* ====") && text.contains("\n* rx_i_bus.spice\n"));
    }

    #[test]
    fn the_resistors_land_on_their_paths_in_either_order_of_the_file() {
        let mut rows = wiring_rows();
        let forward = add_series(&netlist(), &read_wiring(&wiring(&rows), "wiring.csv").unwrap(), "rx_i.spice").unwrap();
        rows.reverse();
        let backward = add_series(&netlist(), &read_wiring(&wiring(&rows), "wiring.csv").unwrap(), "rx_i.spice").unwrap();
        assert_eq!(forward.text, backward.text);
        let text = forward.text;
        assert!(text.contains("\nRrf_p0 rf rf_p0 0.1\n") && text.contains("\nRrf_p5 rf rf_p5 0.15\n"), "{text}");
        assert!(text.contains("\nRrpn_p1 rpn rpn_p1 1.1\n") && text.contains("\nRrpn_p7 rpn rpn_p7 1.7\n"), "{text}");
        let resistors = text.find("\nRrf_p0 ").unwrap();
        assert!(resistors < text.find("\n.ends").unwrap() && text.find("\nRrpn_p7 ").unwrap() < text.find("\n.ends").unwrap());
        assert_eq!(text.matches("\nRr").count(), 2 * PATHS);
    }

    #[test]
    fn a_device_of_no_path_on_rf_or_rpn_fails() {
        let changed = |from: &str, to: &str| {
            let text = netlist();
            assert!(text.contains(from), "{from}");
            add_series(&text.replace(from, to), &series(), "rx_i.spice").unwrap_err()
        };
        let nmos_on_lob = changed("XN4 rf lo4 bb4", "XN4 rf lob4 bb4");
        assert_eq!(nmos_on_lob, "rx_i.spice: XN4 (sg13_lv_nmos, gate lob4) is on rf but belongs to no path");
        let bias = changed("XD1 xpath1_cp lo5 rpn", "XD1 xpath1_cp ibias rpn");
        assert_eq!(bias, "rx_i.spice: XD1 (sg13_lv_nmos, gate ibias) is on rpn but belongs to no path");
        let gate_on_rf = changed("XP6 bb6 lob6 rf", "XP6 bb6 rf vdd");
        assert_eq!(gate_on_rf, "rx_i.spice: XP6 (sg13_lv_pmos, gate rf) is on rf but belongs to no path");
        let path_eight = changed("XP6 bb6 lob6 rf", "XP6 bb6 lob8 rf");
        assert_eq!(path_eight, "rx_i.spice: XP6 (sg13_lv_pmos, gate lob8) is on rf but belongs to no path");
        let subcircuit = changed("XR0 xbank_n0 rpn vss rppd l=1u w=3.8u", "XR0 xbank_n0 rpn vss rp_bank");
        assert_eq!(subcircuit, "rx_i.spice: XR0 on rpn is neither a kit MOS nor a passive, so it cannot be given a path");
    }

    #[test]
    fn a_path_without_its_devices_fails() {
        let dropped = |devices: &[&str]| {
            let text: String =
                netlist().lines().filter(|line| !devices.iter().any(|device| line.starts_with(&format!("{device} ")))).map(|line| format!("{line}\n")).collect();
            add_series(&text, &series(), "rx_i.spice")
        };
        assert_eq!(dropped(&["XP5"]).unwrap_err(), "rx_i.spice: path 5 has no mixer pmos on rf (gate lob5)");
        assert_eq!(dropped(&["XD0"]).unwrap_err(), "rx_i.spice: path 0 has no discharge switch on rpn (gate lo4)");
        assert_eq!(dropped(&["XN2"]).unwrap().moved.len(), 3 * PATHS, "path 2 keeps its second nmos");
        assert_eq!(dropped(&["XN2", "XN2B"]).unwrap_err(), "rx_i.spice: path 2 has no mixer nmos on rf (gate lo2)");
    }

    #[test]
    fn another_netlist_a_used_name_or_a_garbled_line_fails() {
        let text = netlist();
        let header = add_series(&text.replacen("reduced by mako reduce", "extracted by Magic", 1), &series(), "rx_i.spice").unwrap_err();
        assert!(header.starts_with("rx_i.spice: line 1 is not '* rx_i, reduced by mako reduce"), "{header}");
        let used = add_series(&text.replace("C2 rpn vss 40f", "C2 rpn rf_p4 40f"), &series(), "rx_i.spice").unwrap_err();
        assert_eq!(used, "rx_i.spice: rf_p4 is already in use");
        let short = add_series(&text.replace("XN6 rf lo6 bb6 vss", "XN6 rf lo6 bb6"), &series(), "rx_i.spice").unwrap_err();
        assert_eq!(short, "rx_i.spice: XN6 calls sg13_lv_nmos with 3 nets, not 4");
        let cut: String = text.lines().filter(|line| !line.starts_with(".ends")).map(|line| format!("{line}\n")).collect();
        assert_eq!(add_series(&cut, &series(), "rx_i.spice").unwrap_err(), "rx_i.spice: no .subckt rx_i closed by .ends");
        let nested = add_series(&text.replace("\n.ends", "\n.subckt mixer_path rf\n.ends"), &series(), "rx_i.spice").unwrap_err();
        assert_eq!(nested, "rx_i.spice: '.subckt mixer_path', where only one flat .subckt rx_i is read");
    }

    fn row(netlist: &'static str, re: f64, im: f64) -> BusRow {
        let zin = Complex::new(re, im);
        let measured = Measured {
            seconds: 12.0,
            timepoints: 0.0,
            lo_cycles: 30.0,
            points_per_cycle: 100.0,
            windows: vec![Window { settle_s: 50e-9, zin, s11_db: switched::s11_db(zin, 50.0) }],
        };
        bus_row(netlist, &measured, 50.0).unwrap()
    }

    #[test]
    fn the_table_holds_both_netlists_and_the_copy_less_the_reduced() {
        // 100 ohm reflects 1/3, -9.542 dB; 50 + j50 ohm reflects 0.2 + j0.4, |Gamma| = sqrt(0.2), -6.990 dB
        let reduced = row("reduced", 100.0, 0.0);
        let copy = row("bus", 50.0, 50.0);
        assert!((reduced.gamma - 1.0 / 3.0).abs() < 1e-12 && (copy.gamma - 0.2_f64.sqrt()).abs() < 1e-12);
        let table = bus_csv(&reduced, &copy, BUS_LO_HZ);
        let lines: Vec<&str> = table.lines().collect();
        assert_eq!(lines[0], "netlist,lo_mhz,zin_re_ohm,zin_im_ohm,gamma,s11_db,analysis_s");
        assert_eq!(lines[1], "reduced,100,100.0000,0.0000,0.33333,-9.5424,12.0");
        assert_eq!(lines[2], "bus,100,50.0000,50.0000,0.44721,-6.9897,12.0");
        assert_eq!(lines[3], "difference,100,-50.0000,50.0000,0.11388,2.5527,");
        let swapped = bus_csv(&copy, &reduced, BUS_LO_HZ);
        assert!(swapped.ends_with("difference,100,50.0000,-50.0000,-0.11388,-2.5527,\n"), "{swapped}");
        let empty = Measured { seconds: 12.0, timepoints: 0.0, lo_cycles: 30.0, points_per_cycle: 100.0, windows: Vec::new() };
        assert_eq!(bus_row("bus", &empty, 50.0).unwrap_err(), "the bus run has no window");
    }
}
