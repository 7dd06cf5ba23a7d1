// ==================================================================================================
// bank.rs
// Capacitors, the rppd fit, the Rp bank and the match section of sizing.json
// ==================================================================================================

use std::fmt::Write;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::kit;
use crate::ngspice::{self, Corner};
use crate::spec::plain;

// --------------------------------------------------------------------------------------------------
// Constants
// --------------------------------------------------------------------------------------------------

/// cmim devices: one width, at most MIM.g of area each
pub const CMIM_WIDTH_UM:      f64 = 70.0;
pub const CMIM_MAX_AREA_UM2:  f64 = 5625.0;

/// Rp bank branch k: 2^k rppd of the unit width and a fixed length in parallel, nmos of LSB_FINGERS * 2^k fingers
pub const BANK_LENGTH_UM:     f64 = 1.0;
pub const BANK_LSB_FINGERS:   u32 = 4;
pub const BANK_WIDTH_LOW_UM:  f64 = 0.5;
pub const BANK_WIDTH_HIGH_UM: f64 = 5.0;
pub const BANK_WIDTH_STEP_UM: f64 = 0.05;

/// Bias rppd width
pub const BIAS_WIDTH_UM:      f64 = 0.5;

/// rppd characterisation lengths at 1 um width
const RPPD_SHORT_UM:          f64 = 1.0;
const RPPD_LONG_UM:           f64 = 4.0;
const RPPD_SENSE_V:           f64 = 0.001;

// --------------------------------------------------------------------------------------------------
// rppd
// --------------------------------------------------------------------------------------------------

/// rppd at one corner: R = (head + sheet l) / w, w and l in um
#[derive(Debug, Clone, PartialEq)]
pub struct RppdFit {
    pub corner: String,
    pub head_ohm_um: f64,
    pub sheet_ohm: f64,
}

impl RppdFit {
    pub fn ohm(&self, w_um: f64, l_um: f64) -> f64 {
        (self.head_ohm_um + self.sheet_ohm * l_um) / w_um
    }

    /// Length on the drawing grid that gives the resistance at width w
    pub fn length_for(&self, ohm: f64, w_um: f64) -> f64 {
        let length = (ohm * w_um - self.head_ohm_um) / self.sheet_ohm;
        (length / kit::DRAW_GRID_UM).round() * kit::DRAW_GRID_UM
    }
}

/// Two 1 um wide rppd of two lengths with 1 mV across; prints r_short and r_long
pub fn rppd_deck(corner: &Corner) -> String {
    let sources = format!("VSHORT short 0 {sense}\nVLONG long 0 {sense}\n", sense = plain(RPPD_SENSE_V));
    let circuit = format!(
        "XSHORT short 0 0 rppd w=1u l={}u b=0 m=1\nXLONG long 0 0 rppd w=1u l={}u b=0 m=1\n",
        plain(RPPD_SHORT_UM),
        plain(RPPD_LONG_UM)
    );
    let analysis = format!(
        "op\nlet r_short = {sense} / abs(i(VSHORT))\nlet r_long = {sense} / abs(i(VLONG))\nprint r_short\nprint r_long\n",
        sense = plain(RPPD_SENSE_V)
    );
    let name = format!("rppd_{}", corner.name);
    ngspice::Deck {
        name: &name,
        about: "rppd head and sheet resistance written by mako size",
        sources,
        circuit,
        analysis,
        includes: &corner.passive_libraries(),
    }
    .text(corner)
}

pub fn read_rppd(log: &str, corner: &Corner, deck: &str) -> Result<RppdFit, String> {
    let short = ngspice::figure(log, "r_short", deck)?;
    let long = ngspice::figure(log, "r_long", deck)?;
    let sheet_ohm = (long - short) / (RPPD_LONG_UM - RPPD_SHORT_UM);
    let head_ohm_um = short - sheet_ohm * RPPD_SHORT_UM;
    if !(sheet_ohm > 0.0 && head_ohm_um >= 0.0) {
        return Err(format!("{deck}: rppd of {} and {} ohm give no sheet and head resistance", plain(short), plain(long)));
    }
    Ok(RppdFit { corner: corner.name.clone(), head_ohm_um, sheet_ohm })
}

pub fn rppd_csv(fits: &[RppdFit]) -> String {
    let mut out = String::from("corner,head_ohm_um,sheet_ohm\n");
    for fit in fits {
        writeln!(out, "{},{:.3},{:.3}", fit.corner, fit.head_ohm_um, fit.sheet_ohm).unwrap();
    }
    out
}

pub fn sweep_rppd(corners: &[Corner], run_folder: &Path) -> Result<Vec<RppdFit>, String> {
    let mut fits = Vec::new();
    for corner in corners {
        let name = format!("rppd_{}", corner.name);
        let log = ngspice::run(run_folder, &name, &rppd_deck(corner))?;
        fits.push(read_rppd(&log, corner, &format!("{name}.sp"))?);
    }
    Ok(fits)
}

// --------------------------------------------------------------------------------------------------
// Capacitors and the bank
// --------------------------------------------------------------------------------------------------

/// A capacitor drawn as equal cmim devices
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Cmim {
    pub devices: u32,
    pub w_um: f64,
    pub l_um: f64,
}

impl Cmim {
    /// Fewest devices of CMIM_WIDTH_UM under MIM.g for the capacitance at the typical corner
    pub fn for_capacitance(farad: f64) -> Result<Cmim, String> {
        Self::of_width(farad, CMIM_WIDTH_UM)
    }

    fn of_width(farad: f64, w_um: f64) -> Result<Cmim, String> {
        let area = farad / kit::CMIM_F_PER_UM2;
        let devices = (area / CMIM_MAX_AREA_UM2 - 1e-9).ceil().max(1.0) as u32;
        let l_um = (area / devices as f64 / w_um / kit::DRAW_GRID_UM).round() * kit::DRAW_GRID_UM;
        if w_um * l_um > CMIM_MAX_AREA_UM2 + 1e-6 || l_um < 1.14 {
            return Err(format!("cmim of {} F does not split into devices of {} um width", farad, plain(w_um)));
        }
        Ok(Cmim { devices, w_um, l_um })
    }

    /// Capacitance at a corner: area scaled by the corner, perimeter as the model has it
    pub fn farad(&self, corner: &Corner) -> f64 {
        let one = kit::CMIM_F_PER_UM2 * corner.cmim_factor() * self.w_um * self.l_um
            + kit::CMIM_F_PER_UM * 2.0 * (self.w_um + self.l_um);
        one * self.devices as f64
    }

    pub fn area_um2(&self) -> f64 {
        self.w_um * self.l_um * self.devices as f64
    }
}

/// Binary Rp bank: branch k is 2^k unit rppd in parallel and an nmos of LSB fingers * 2^k
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Bank {
    pub bits: u32,
    pub unit_w_um: f64,
    pub l_um: f64,
    pub lsb_fingers: u32,
    pub finger_um: f64,
}

impl Bank {
    pub fn branch_ohm(&self, k: u32, rppd: &RppdFit, ron_n_ohm_um: f64) -> f64 {
        let scale = (1u32 << k) as f64;
        (rppd.ohm(self.unit_w_um, self.l_um) + ron_n_ohm_um / (self.finger_um * self.lsb_fingers as f64)) / scale
    }

    /// Resistance of the bank at a code; code 0 leaves rpn open
    pub fn code_ohm(&self, code: u32, rppd: &RppdFit, ron_n_ohm_um: f64) -> Result<f64, String> {
        if code == 0 || code >= 1 << self.bits {
            return Err(format!("Rp code {code} is outside 1 to {}", (1u32 << self.bits) - 1));
        }
        let conductance: f64 =
            (0..self.bits).filter(|k| code & (1 << k) != 0).map(|k| 1.0 / self.branch_ohm(k, rppd, ron_n_ohm_um)).sum();
        Ok(1.0 / conductance)
    }

    pub fn codes(&self) -> std::ops::Range<u32> {
        1..(1 << self.bits)
    }
}

/// One row of the code table
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct CodeRow {
    pub lo_hz: f64,
    pub code: u32,
}

/// The match section of sizing.json
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct MatchDesign {
    pub sample: Cmim,
    pub discharge: Cmim,
    pub bias_w_um: f64,
    pub bias_l_um: f64,
    pub bank: Bank,
    /// rpn capacitance over Cp at the typical corner
    pub rpn_ratio: f64,
    /// MIM of the eight paths
    pub mim_area_um2: f64,
    pub codes: Vec<CodeRow>,
}

impl MatchDesign {
    /// Code of the table row nearest the LO
    pub fn code_at(&self, lo_hz: f64) -> Result<u32, String> {
        self.codes
            .iter()
            .min_by(|a, b| (a.lo_hz - lo_hz).abs().total_cmp(&(b.lo_hz - lo_hz).abs()))
            .map(|row| row.code)
            .ok_or("sizing: the Rp code table is empty".into())
    }
}

/// A small design for the benches' tests, with the code table given
#[cfg(test)]
pub fn example_design(codes: &[(f64, u32)]) -> MatchDesign {
    MatchDesign {
        sample: Cmim::for_capacitance(10e-12).unwrap(),
        discharge: Cmim::for_capacitance(20e-12).unwrap(),
        bias_w_um: 0.5,
        bias_l_um: 38.6,
        bank: Bank { bits: 4, unit_w_um: 4.7, l_um: 1.0, lsb_fingers: 4, finger_um: 5.46 },
        rpn_ratio: 0.01,
        mim_area_um2: 0.0,
        codes: codes.iter().map(|&(lo_hz, code)| CodeRow { lo_hz, code }).collect(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fit(sheet: f64) -> RppdFit {
        RppdFit { corner: "tt".into(), head_ohm_um: 70.0, sheet_ohm: sheet }
    }

    fn bank() -> Bank {
        Bank { bits: 4, unit_w_um: 1.0, l_um: 1.0, lsb_fingers: 4, finger_um: 5.0 }
    }

    #[test]
    fn rppd_by_hand() {
        // 1 x 4 um: 70 + 4 x 257 = 1098 ohm; 0.5 um wide for 20 kohm: (10000 - 70) / 257 = 38.64 um
        assert!((fit(257.0).ohm(1.0, 4.0) - 1098.0).abs() < 1e-9);
        assert!((fit(257.0).length_for(20e3, 0.5) - 38.64).abs() < 0.003);
        let log = "r_short = 3.27e+02\nr_long = 1.098e+03\n";
        let read = read_rppd(log, &Corner::new("tt", "tt", 1.2, 27.0), "rppd_tt.sp").unwrap();
        assert!((read.sheet_ohm - 257.0).abs() < 1e-9 && (read.head_ohm_um - 70.0).abs() < 1e-9);
    }

    #[test]
    fn rppd_logs_missing_a_figure_or_reversed_fail() {
        let corner = Corner::new("tt", "tt", 1.2, 27.0);
        assert!(read_rppd("r_short = 3.27e+02\n", &corner, "d.sp").unwrap_err().contains("printed no r_long"));
        assert!(read_rppd("r_short = 1.1e+03\nr_long = 3.27e+02\n", &corner, "d.sp").unwrap_err().contains("no sheet"));
    }

    #[test]
    fn the_bank_halves_by_branch_and_adds_in_parallel() {
        // Branch 0: (70 + 257) / 1 + 640 / 20 = 359 ohm; branch 1 is half of it
        let (rppd, ron) = (fit(257.0), 640.0);
        assert!((bank().branch_ohm(0, &rppd, ron) - 359.0).abs() < 1e-9);
        assert!((bank().branch_ohm(1, &rppd, ron) - 179.5).abs() < 1e-9);
        assert!((bank().code_ohm(3, &rppd, ron).unwrap() - 359.0 / 3.0).abs() < 1e-9);
        assert!((bank().code_ohm(15, &rppd, ron).unwrap() - 359.0 / 15.0).abs() < 1e-9);
        assert!(bank().code_ohm(0, &rppd, ron).is_err());
        assert!(bank().code_ohm(16, &rppd, ron).unwrap_err().contains("outside 1 to 15"));
    }

    #[test]
    fn capacitors_split_under_mim_g() {
        // 10 pF is 6667 um2: two devices of 70 x 47.62 um; 8.4 pF is one device of 5600 um2
        let sample = Cmim::for_capacitance(10e-12).unwrap();
        assert_eq!((sample.devices, sample.w_um), (2, 70.0));
        assert!((sample.l_um - 47.62).abs() < 0.003);
        assert_eq!(Cmim::for_capacitance(8.4e-12).unwrap().devices, 1);
        assert_eq!(Cmim::for_capacitance(8.5e-12).unwrap().devices, 2);
        let wcs = Corner { cap: "wcs".into(), ..Corner::new("ss", "ss", 1.08, 85.0) };
        let typical = Corner::new("tt", "tt", 1.2, 27.0);
        assert!(sample.farad(&wcs) > 1.09 * sample.farad(&typical));
    }

    #[test]
    fn the_nearest_table_row_gives_the_code() {
        let design = example_design(&[(100e6, 15), (125e6, 12)]);
        assert_eq!(design.code_at(100e6).unwrap(), 15);
        assert_eq!(design.code_at(112.4e6).unwrap(), 15);
        assert_eq!(design.code_at(112.6e6).unwrap(), 12);
        assert_eq!(design.code_at(500e6).unwrap(), 12);
    }
}
