// ==================================================================================================
// gmid.rs
// gm/ID tables swept with ngspice
// ==================================================================================================

use std::fmt::Write;
use std::path::Path;

use crate::files;
use crate::ngspice::{self, Corner};
use crate::spec::plain;

// --------------------------------------------------------------------------------------------------
// Sweep settings
// --------------------------------------------------------------------------------------------------

/// Reference device of every table
pub const REFERENCE_W_UM:  f64 = 10.0;
pub const REFERENCE_NG:    u32 = 2;
pub const VGS_STEP_V:      f64 = 0.01;
/// Lengths always swept; the design's own lengths join them
pub const SWEPT_LENGTHS_UM: [f64; 5] = [0.13, 0.25, 0.5, 1.0, 2.0];

/// Kit device of a polarity
pub fn model(device: &str) -> &'static str {
    if device == "nmos" {
        "sg13_lv_nmos"
    } else {
        "sg13_lv_pmos"
    }
}

/// Operating-point vector of one instance (ngspice names the PSP device inside the kit subcircuit)
pub fn vector(instance: &str, device: &str, quantity: &str) -> String {
    format!("@n.{}.n{}[{quantity}]", instance.to_lowercase(), model(device))
}

const QUANTITIES: [&str; 7] = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd"];

// --------------------------------------------------------------------------------------------------
// Tables
// --------------------------------------------------------------------------------------------------

/// One bias point, per um of width and per ampere of drain current
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    /// Magnitude of the gate-source voltage
    pub vgs_v: f64,
    pub id_per_um: f64,
    pub gm_per_id: f64,
    pub gds_per_id: f64,
    /// Intrinsic gate capacitance and both overlaps
    pub cgg_per_um: f64,
    /// Drain junction
    pub cdb_per_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub l_um: f64,
    pub points: Vec<Point>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub device: String,
    pub corner: String,
    /// Magnitude of the drain-source voltage of the sweep
    pub vds_v: f64,
    pub curves: Vec<Curve>,
}

fn lerp(low: f64, high: f64, fraction: f64) -> f64 {
    low + (high - low) * fraction
}

/// Point between two neighbours; ID is taken on a log scale, the rest linearly in Vgs
fn between(low: &Point, high: &Point, fraction: f64) -> Point {
    Point {
        vgs_v: lerp(low.vgs_v, high.vgs_v, fraction),
        id_per_um: lerp(low.id_per_um.ln(), high.id_per_um.ln(), fraction).exp(),
        gm_per_id: lerp(low.gm_per_id, high.gm_per_id, fraction),
        gds_per_id: lerp(low.gds_per_id, high.gds_per_id, fraction),
        cgg_per_um: lerp(low.cgg_per_um, high.cgg_per_um, fraction),
        cdb_per_um: lerp(low.cdb_per_um, high.cdb_per_um, fraction),
    }
}

impl Curve {
    /// Point where gm/ID falls to the target, on the strong-inversion side of its peak
    pub fn at_gm_per_id(&self, target: f64) -> Result<Point, String> {
        let peak = (0..self.points.len())
            .max_by(|&a, &b| self.points[a].gm_per_id.total_cmp(&self.points[b].gm_per_id))
            .ok_or("empty curve")?;
        let branch = &self.points[peak..];
        for pair in branch.windows(2) {
            let (low, high) = (&pair[0], &pair[1]);
            if low.gm_per_id >= target && high.gm_per_id <= target {
                let fraction = (low.gm_per_id - target) / (low.gm_per_id - high.gm_per_id).max(f64::MIN_POSITIVE);
                return Ok(between(low, high, fraction));
            }
        }
        Err(format!(
            "gm/ID {} S/A is outside {} to {} S/A at L = {} um",
            plain(target),
            plain(branch.last().map_or(0.0, |point| point.gm_per_id)),
            plain(self.points[peak].gm_per_id),
            plain(self.l_um)
        ))
    }

    /// Point where the drain current per um reaches the target
    pub fn at_id_per_um(&self, target: f64) -> Result<Point, String> {
        for pair in self.points.windows(2) {
            let (low, high) = (&pair[0], &pair[1]);
            if low.id_per_um <= target && high.id_per_um >= target {
                let fraction = (target.ln() - low.id_per_um.ln()) / (high.id_per_um.ln() - low.id_per_um.ln());
                return Ok(between(low, high, fraction));
            }
        }
        Err(format!("{} A/um is outside the sweep at L = {} um", plain(target), plain(self.l_um)))
    }
}

impl Table {
    pub fn curve(&self, l_um: f64) -> Result<&Curve, String> {
        self.curves
            .iter()
            .find(|curve| (curve.l_um - l_um).abs() < 1e-9)
            .ok_or(format!("{} table at {} has no L = {} um", self.device, self.corner, plain(l_um)))
    }

    pub fn csv(&self) -> String {
        let mut out = String::from("l_um,vds_v,vgs_v,id_per_um_a,gm_per_id_s_per_a,gds_per_id_s_per_a,cgg_per_um_f,cdb_per_um_f\n");
        for curve in &self.curves {
            for point in &curve.points {
                writeln!(
                    out,
                    "{},{},{:.3},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}",
                    plain(curve.l_um),
                    plain(self.vds_v),
                    point.vgs_v,
                    point.id_per_um,
                    point.gm_per_id,
                    point.gds_per_id,
                    point.cgg_per_um,
                    point.cdb_per_um
                )
                .unwrap();
            }
        }
        out
    }
}

// --------------------------------------------------------------------------------------------------
// Sweep deck
// --------------------------------------------------------------------------------------------------

fn instance(index: usize) -> String {
    format!("XL{index}")
}

/// Vgs sweep of one device at every length, at fixed Vds of half the supply
pub fn sweep_deck(device: &str, corner: &Corner, lengths_um: &[f64], output: &str) -> String {
    let sign = if device == "nmos" { 1.0 } else { -1.0 };
    let mut sources = String::from("VG gate 0 0\n");
    let mut circuit = String::new();
    let mut vectors = Vec::new();
    for (index, l_um) in lengths_um.iter().enumerate() {
        writeln!(sources, "VD{index} drain{index} 0 {}", plain(sign * corner.vdd_v / 2.0)).unwrap();
        writeln!(
            circuit,
            "{} drain{index} gate 0 0 {} w={}u l={}u ng={REFERENCE_NG} m=1",
            instance(index),
            model(device),
            plain(REFERENCE_W_UM),
            plain(*l_um)
        )
        .unwrap();
        vectors.extend(QUANTITIES.iter().map(|quantity| vector(&instance(index), device, quantity)));
    }
    let sweep = format!("dc VG 0 {} {}", plain(sign * corner.vdd_v), plain(sign * VGS_STEP_V));
    let name = format!("gmid_{device}_{}", corner.name);
    ngspice::Deck {
        name: &name,
        about: "gm/ID sweep written by mako size",
        sources,
        circuit,
        analysis: ngspice::sweep_analysis(&sweep, &vectors, output),
        includes: "",
    }
    .text(corner)
}

/// Table from the sweep's output; every value is per reference width and per ampere
pub fn read_sweep(path: &Path, device: &str, corner: &Corner, lengths_um: &[f64]) -> Result<Table, String> {
    let columns = ngspice::read_columns(path)?;
    let place = path.display().to_string();
    let mut curves = Vec::new();
    for (index, l_um) in lengths_um.iter().enumerate() {
        let mut position = Vec::new();
        for quantity in QUANTITIES {
            let name = vector(&instance(index), device, quantity);
            position.push(columns.column(&name).map_err(|error| format!("{place}: {error}"))?);
        }
        let mut points = Vec::new();
        for row in &columns.rows {
            let value = |k: usize| row[position[k]];
            let id = value(0).abs();

            // Below a picoampere gm/ID is numerical noise
            if id < 1e-12 {
                continue;
            }
            points.push(Point {
                vgs_v: row[0].abs(),
                id_per_um: id / REFERENCE_W_UM,
                gm_per_id: value(1).abs() / id,
                gds_per_id: value(2).abs() / id,
                cgg_per_um: (value(3) + value(4) + value(5)) / REFERENCE_W_UM,
                cdb_per_um: value(6) / REFERENCE_W_UM,
            });
        }
        if points.len() < 2 {
            return Err(format!("{place}: L = {} um has no conducting points", plain(*l_um)));
        }
        curves.push(Curve { l_um: *l_um, points });
    }
    Ok(Table { device: device.into(), corner: corner.name.clone(), vds_v: corner.vdd_v / 2.0, curves })
}

/// Sweeps of both polarities at every corner, each run in RUN_FOLDER, tables written to TABLE_FOLDER
pub fn sweep_all(corners: &[Corner], lengths_um: &[f64], run_folder: &Path, table_folder: &Path) -> Result<Vec<Table>, String> {
    let mut tables = Vec::new();
    for corner in corners {
        for device in ["nmos", "pmos"] {
            let name = format!("gmid_{device}_{}", corner.name);
            let output = format!("{name}.txt");
            ngspice::run(run_folder, &name, &sweep_deck(device, corner, lengths_um, &output))?;
            tables.push(read_sweep(&run_folder.join(&output), device, corner, lengths_um)?);
        }
    }
    for table in &tables {
        files::write(&table_folder.join(format!("{}_{}.csv", table.device, table.corner)), table.csv().as_bytes())?;
    }
    Ok(tables)
}

pub fn find<'a>(tables: &'a [Table], device: &str, corner: &str) -> Result<&'a Table, String> {
    tables
        .iter()
        .find(|table| table.device == device && table.corner == corner)
        .ok_or(format!("no {device} table at {corner}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(vgs_v: f64, id_per_um: f64, gm_per_id: f64) -> Point {
        Point { vgs_v, id_per_um, gm_per_id, gds_per_id: 0.1, cgg_per_um: 1e-15, cdb_per_um: 1e-16 }
    }

    /// Weak inversion rising to a peak of 30 S/A at 0.2 V, then falling
    fn curve() -> Curve {
        Curve {
            l_um: 0.5,
            points: vec![
                point(0.1, 1e-9, 28.0),
                point(0.2, 2e-8, 30.0),
                point(0.3, 4e-7, 20.0),
                point(0.4, 2e-6, 10.0),
                point(0.5, 6e-6, 6.0),
            ],
        }
    }

    #[test]
    fn gm_per_id_is_found_on_the_strong_side_of_the_peak() {
        // 29 S/A lies on both sides of the peak; only the falling side counts
        let found = curve().at_gm_per_id(29.0).unwrap();
        assert!((found.vgs_v - 0.21).abs() < 1e-9, "{found:?}");
        let found = curve().at_gm_per_id(15.0).unwrap();
        assert!((found.vgs_v - 0.35).abs() < 1e-9);
        assert!((found.id_per_um - (4e-7f64 * 2e-6).sqrt()).abs() < 1e-12);
    }

    #[test]
    fn gm_per_id_just_past_either_end_fails() {
        assert!(curve().at_gm_per_id(30.0).is_ok());
        assert!(curve().at_gm_per_id(30.01).is_err());
        assert!(curve().at_gm_per_id(6.0).is_ok());
        let error = curve().at_gm_per_id(5.99).unwrap_err();
        assert_eq!(error, "gm/ID 5.99 S/A is outside 6 to 30 S/A at L = 0.5 um");
    }

    #[test]
    fn the_peak_is_found_first_or_last() {
        // Falling from the first point the whole curve is the strong side; rising to the last it is one point
        let falling = Curve { l_um: 1.0, points: vec![point(0.1, 1e-8, 30.0), point(0.2, 1e-7, 20.0), point(0.3, 1e-6, 10.0)] };
        assert!((falling.at_gm_per_id(25.0).unwrap().vgs_v - 0.15).abs() < 1e-9);
        let rising = Curve { l_um: 1.0, points: vec![point(0.1, 1e-8, 10.0), point(0.2, 1e-7, 20.0), point(0.3, 1e-6, 30.0)] };
        assert!(rising.at_gm_per_id(25.0).is_err());
    }

    #[test]
    fn current_per_um_is_interpolated_on_a_log_scale() {
        let found = curve().at_id_per_um(2e-7).unwrap();
        let fraction = (2e-7f64 / 2e-8).ln() / (4e-7f64 / 2e-8).ln();
        assert!((found.vgs_v - (0.2 + 0.1 * fraction)).abs() < 1e-9);
        assert!(curve().at_id_per_um(6e-6).is_ok());
        assert!(curve().at_id_per_um(6.01e-6).is_err());
        assert!(curve().at_id_per_um(0.99e-9).is_err());
    }

    #[test]
    fn a_sweep_output_missing_a_column_fails() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ngspice/good.txt");
        let error = read_sweep(&case, "nmos", &corner, &[0.5]).unwrap_err();
        assert!(error.ends_with("no column @n.xl0.nsg13_lv_nmos[ids]"), "{error}");
    }
}
