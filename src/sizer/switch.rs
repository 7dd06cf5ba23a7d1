// ==================================================================================================
// switch.rs
// Mixer switch Ron and capacitance per um
// ==================================================================================================

use std::fmt::Write;
use std::path::Path;

use crate::files;
use crate::ngspice::{self, Corner};
use crate::sizer::gmid::{model, vector};
use crate::spec::plain;

// --------------------------------------------------------------------------------------------------
// Sweep settings
// --------------------------------------------------------------------------------------------------

pub const VCM_LOW_V:      f64 = 0.0;
pub const VCM_HIGH_V:     f64 = 0.35;
pub const VCM_STEP_V:     f64 = 0.05;
/// Drain-source voltage of the Ron measurement
pub const SENSE_V:        f64 = 0.001;
/// Finger width of the sweep devices; the sizer keeps their finger counts
pub const SWEEP_FINGER_UM: f64 = 4.0;

const QUANTITIES: [&str; 3] = ["css", "cgsol", "cjs"];

/// One state of one polarity: the device is on (gate driven) or off
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Device {
    pub polarity: &'static str,
    pub on: bool,
}

pub const DEVICES: [Device; 4] = [
    Device { polarity: "nmos", on: true },
    Device { polarity: "nmos", on: false },
    Device { polarity: "pmos", on: true },
    Device { polarity: "pmos", on: false },
];

impl Device {
    fn instance(&self) -> String {
        format!("X{}{}", self.polarity.to_uppercase(), if self.on { "ON" } else { "OFF" })
    }

    fn sense(&self) -> String {
        format!("VS{}{}", self.polarity.to_uppercase(), if self.on { "ON" } else { "OFF" })
    }

    /// Gate at the supply turns an nmos on and a pmos off
    fn gate_high(&self) -> bool {
        (self.polarity == "nmos") == self.on
    }
}

// --------------------------------------------------------------------------------------------------
// Table
// --------------------------------------------------------------------------------------------------

/// Switch figures at one common mode, per um of width; capacitance is at the rf side (the source)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vcm_v: f64,
    pub ron_n_ohm_um: f64,
    pub ron_p_ohm_um: f64,
    pub c_on_n_per_um: f64,
    pub c_off_n_per_um: f64,
    pub c_on_p_per_um: f64,
    pub c_off_p_per_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub corner: String,
    pub points: Vec<Point>,
}

impl Table {
    /// Linear interpolation in vcm within the sweep
    pub fn at(&self, vcm_v: f64) -> Result<Point, String> {
        for pair in self.points.windows(2) {
            let (low, high) = (&pair[0], &pair[1]);
            if vcm_v >= low.vcm_v - 1e-9 && vcm_v <= high.vcm_v + 1e-9 {
                let fraction = ((vcm_v - low.vcm_v) / (high.vcm_v - low.vcm_v)).clamp(0.0, 1.0);
                let mix = |a: f64, b: f64| a + (b - a) * fraction;
                return Ok(Point {
                    vcm_v,
                    ron_n_ohm_um: mix(low.ron_n_ohm_um, high.ron_n_ohm_um),
                    ron_p_ohm_um: mix(low.ron_p_ohm_um, high.ron_p_ohm_um),
                    c_on_n_per_um: mix(low.c_on_n_per_um, high.c_on_n_per_um),
                    c_off_n_per_um: mix(low.c_off_n_per_um, high.c_off_n_per_um),
                    c_on_p_per_um: mix(low.c_on_p_per_um, high.c_on_p_per_um),
                    c_off_p_per_um: mix(low.c_off_p_per_um, high.c_off_p_per_um),
                });
            }
        }
        Err(format!("switch table at {}: vcm {} V is outside the sweep", self.corner, plain(vcm_v)))
    }

    pub fn csv(&self) -> String {
        let mut out = String::from("vcm_v,ron_n_ohm_um,ron_p_ohm_um,c_on_n_f_per_um,c_off_n_f_per_um,c_on_p_f_per_um,c_off_p_f_per_um\n");
        for point in &self.points {
            writeln!(
                out,
                "{},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}",
                plain(point.vcm_v),
                point.ron_n_ohm_um,
                point.ron_p_ohm_um,
                point.c_on_n_per_um,
                point.c_off_n_per_um,
                point.c_on_p_per_um,
                point.c_off_p_per_um
            )
            .unwrap();
        }
        out
    }
}

/// Switch width and its figures at one corner
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub ron_ohm: f64,
    /// RF node capacitance of 8 switches, one of them on
    pub c_rf_f: f64,
}

pub fn figures(point: &Point, wn_um: f64, wp_um: f64, paths: usize) -> Figures {
    let off = (paths - 1) as f64;
    Figures {
        ron_ohm: 1.0 / (wn_um / point.ron_n_ohm_um + wp_um / point.ron_p_ohm_um),
        c_rf_f: wn_um * (point.c_on_n_per_um + off * point.c_off_n_per_um)
            + wp_um * (point.c_on_p_per_um + off * point.c_off_p_per_um),
    }
}

// --------------------------------------------------------------------------------------------------
// Sweep deck
// --------------------------------------------------------------------------------------------------

fn width_um(polarity: &str, fingers: (u32, u32)) -> f64 {
    SWEEP_FINGER_UM * if polarity == "nmos" { fingers.0 } else { fingers.1 } as f64
}

/// vcm sweep of an on and an off device of each polarity, each from vcm to vcm + 1 mV
pub fn sweep_deck(corner: &Corner, l_um: f64, fingers: (u32, u32), output: &str) -> String {
    let mut sources = format!("VDD vdd 0 {}\nVCM vcm 0 0\n", plain(corner.vdd_v));
    let mut circuit = String::new();
    let mut vectors = Vec::new();
    for device in DEVICES {
        let drain = format!("drain_{}", device.instance().to_lowercase());
        writeln!(sources, "{} {drain} vcm {}", device.sense(), plain(SENSE_V)).unwrap();
        let gate = if device.gate_high() { "vdd" } else { "0" };
        let body = if device.polarity == "nmos" { "0" } else { "vdd" };
        let ng = if device.polarity == "nmos" { fingers.0 } else { fingers.1 };
        writeln!(
            circuit,
            "{} {drain} {gate} vcm {body} {} w={}u l={}u ng={ng} m=1",
            device.instance(),
            model(device.polarity),
            plain(width_um(device.polarity, fingers)),
            plain(l_um)
        )
        .unwrap();
        vectors.push(format!("i({})", device.sense().to_lowercase()));
        vectors.extend(QUANTITIES.iter().map(|quantity| vector(&device.instance(), device.polarity, quantity)));
    }
    let sweep = format!("dc VCM {} {} {}", plain(VCM_LOW_V), plain(VCM_HIGH_V), plain(VCM_STEP_V));
    let name = format!("switch_{}", corner.name);
    ngspice::Deck {
        name: &name,
        about: "Switch Ron and capacitance sweep written by mako size",
        sources,
        circuit,
        analysis: ngspice::sweep_analysis(&sweep, &vectors, output),
        includes: "",
    }
    .text(corner)
}

pub fn read_sweep(path: &Path, corner: &Corner, fingers: (u32, u32)) -> Result<Table, String> {
    let columns = ngspice::read_columns(path)?;
    let place = path.display().to_string();
    let column = |name: &str| columns.column(name).map_err(|error| format!("{place}: {error}"));
    let mut positions = Vec::new();
    for device in DEVICES {
        let mut position = vec![column(&format!("i({})", device.sense().to_lowercase()))?];
        for quantity in QUANTITIES {
            position.push(column(&vector(&device.instance(), device.polarity, quantity))?);
        }
        positions.push(position);
    }

    let mut points = Vec::new();
    for row in &columns.rows {
        let mut ron = [0.0; 4];
        let mut capacitance = [0.0; 4];
        for (k, device) in DEVICES.iter().enumerate() {
            let width = width_um(device.polarity, fingers);
            let current = row[positions[k][0]].abs();
            ron[k] = if current > 0.0 { SENSE_V / current * width } else { f64::INFINITY };
            capacitance[k] = positions[k][1..].iter().map(|&p| row[p]).sum::<f64>() / width;
        }
        if !ron[0].is_finite() {
            return Err(format!("{place}: the on nmos carries no current at vcm {} V", plain(row[0])));
        }
        points.push(Point {
            vcm_v: row[0],
            ron_n_ohm_um: ron[0],
            ron_p_ohm_um: ron[2],
            c_on_n_per_um: capacitance[0],
            c_off_n_per_um: capacitance[1],
            c_on_p_per_um: capacitance[2],
            c_off_p_per_um: capacitance[3],
        });
    }
    if points.len() < 2 {
        return Err(format!("{place}: fewer than two vcm points"));
    }
    Ok(Table { corner: corner.name.clone(), points })
}

pub fn sweep_all(corners: &[Corner], l_um: f64, fingers: (u32, u32), run_folder: &Path, table_folder: &Path) -> Result<Vec<Table>, String> {
    let mut tables = Vec::new();
    for corner in corners {
        let name = format!("switch_{}", corner.name);
        let output = format!("{name}.txt");
        ngspice::run(run_folder, &name, &sweep_deck(corner, l_um, fingers, &output))?;
        tables.push(read_sweep(&run_folder.join(&output), corner, fingers)?);
    }
    for table in &tables {
        files::write(&table_folder.join(format!("switch_{}.csv", table.corner)), table.csv().as_bytes())?;
    }
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(vcm_v: f64, ron: f64) -> Point {
        Point {
            vcm_v,
            ron_n_ohm_um: ron,
            ron_p_ohm_um: 4.0 * ron,
            c_on_n_per_um: 2e-15,
            c_off_n_per_um: 1e-15,
            c_on_p_per_um: 1.5e-15,
            c_off_p_per_um: 1e-15,
        }
    }

    #[test]
    fn figures_by_hand() {
        // 64 um at 640 ohm um is 10 ohm; 32 um of pmos at 2560 ohm um adds 80 ohm in parallel
        let figures = figures(&point(0.0, 640.0), 64.0, 32.0, 8);
        assert!((figures.ron_ohm - 1.0 / (0.1 + 1.0 / 80.0)).abs() < 1e-9);
        // 64 um x (2 + 7 x 1) fF + 32 um x (1.5 + 7 x 1) fF = 576 fF + 272 fF
        assert!((figures.c_rf_f - 848e-15).abs() < 1e-21);
    }

    #[test]
    fn vcm_is_interpolated_inside_the_sweep_only() {
        let table = Table { corner: "tt".into(), points: vec![point(0.0, 600.0), point(0.05, 700.0), point(0.1, 900.0)] };
        assert!((table.at(0.025).unwrap().ron_n_ohm_um - 650.0).abs() < 1e-9);
        assert!((table.at(0.075).unwrap().ron_n_ohm_um - 800.0).abs() < 1e-9);
        assert!(table.at(0.1).is_ok());
        assert!(table.at(0.1001).is_err());
        assert!(table.at(-0.0001).is_err());
    }
}
