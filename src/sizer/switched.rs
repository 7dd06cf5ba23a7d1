// ==================================================================================================
// switched.rs
// Input impedance of the switched mixer network
// ==================================================================================================

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul, Sub};

use crate::sizer::plan::PATHS;
use crate::spec;

// --------------------------------------------------------------------------------------------------
// Complex numbers
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    /// e^(j phase)
    pub fn turn(phase: f64) -> Complex {
        Complex { re: phase.cos(), im: phase.sin() }
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn scale(self, factor: f64) -> Complex {
        Complex { re: self.re * factor, im: self.im * factor }
    }

    #[cfg(test)]
    pub fn conj(self) -> Complex {
        Complex { re: self.re, im: -self.im }
    }

    pub fn inverse(self) -> Complex {
        let power = self.re * self.re + self.im * self.im;
        Complex { re: self.re / power, im: -self.im / power }
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex { re: self.re + other.re, im: self.im + other.im }
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex { re: self.re - other.re, im: self.im - other.im }
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex { re: self.re * other.re - self.im * other.im, im: self.re * other.im + self.im * other.re }
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        self * other.inverse()
    }
}

/// Reflection against a real reference impedance
pub fn reflection(impedance: Complex, reference_ohm: f64) -> Complex {
    (impedance - Complex::real(reference_ohm)) / (impedance + Complex::real(reference_ohm))
}

/// |Gamma| in dB, as the bench prints s11_db
pub fn s11_db(impedance: Complex, reference_ohm: f64) -> f64 {
    20.0 * reflection(impedance, reference_ohm).abs().log10()
}

// --------------------------------------------------------------------------------------------------
// Dense matrices
// --------------------------------------------------------------------------------------------------

/// Square real matrix, row by row
#[derive(Debug, Clone, PartialEq)]
struct Matrix {
    size: usize,
    values: Vec<f64>,
}

impl Matrix {
    fn zero(size: usize) -> Matrix {
        Matrix { size, values: vec![0.0; size * size] }
    }

    fn identity(size: usize) -> Matrix {
        let mut matrix = Matrix::zero(size);
        for i in 0..size {
            matrix.values[i * size + i] = 1.0;
        }
        matrix
    }

    fn at(&self, row: usize, column: usize) -> f64 {
        self.values[row * self.size + column]
    }

    fn add_at(&mut self, row: usize, column: usize, value: f64) {
        self.values[row * self.size + column] += value;
    }

    fn product(&self, other: &Matrix) -> Matrix {
        let n = self.size;
        let mut out = Matrix::zero(n);
        for i in 0..n {
            for k in 0..n {
                let a = self.at(i, k);
                if a == 0.0 {
                    continue;
                }
                for j in 0..n {
                    out.values[i * n + j] += a * other.values[k * n + j];
                }
            }
        }
        out
    }

    fn apply(&self, vector: &[Complex]) -> Vec<Complex> {
        let n = self.size;
        (0..n)
            .map(|i| {
                let mut sum = Complex::default();
                for (j, value) in vector.iter().enumerate() {
                    let a = self.values[i * n + j];
                    sum.re += a * value.re;
                    sum.im += a * value.im;
                }
                sum
            })
            .collect()
    }

    /// Inverse by Gauss-Jordan elimination with partial pivoting
    fn inverse(&self) -> Result<Matrix, String> {
        let n = self.size;
        let mut left = self.clone();
        let mut right = Matrix::identity(n);
        for column in 0..n {
            let pivot = (column..n)
                .max_by(|&a, &b| left.at(a, column).abs().total_cmp(&left.at(b, column).abs()))
                .unwrap();
            if left.at(pivot, column).abs() < 1e-300 {
                return Err("switched network: singular step matrix".into());
            }
            for j in 0..n {
                left.values.swap(column * n + j, pivot * n + j);
                right.values.swap(column * n + j, pivot * n + j);
            }
            let scale = 1.0 / left.at(column, column);
            for j in 0..n {
                left.values[column * n + j] *= scale;
                right.values[column * n + j] *= scale;
            }
            for row in 0..n {
                let factor = left.at(row, column);
                if row == column || factor == 0.0 {
                    continue;
                }
                for j in 0..n {
                    left.values[row * n + j] -= factor * left.values[column * n + j];
                    right.values[row * n + j] -= factor * right.values[column * n + j];
                }
            }
        }
        Ok(right)
    }
}

/// Solution of A x = b for a complex A, by Gaussian elimination with partial pivoting
fn solve_complex(mut a: Vec<Vec<Complex>>, mut b: Vec<Complex>) -> Result<Vec<Complex>, String> {
    let n = b.len();
    for column in 0..n {
        let pivot = (column..n).max_by(|&x, &y| a[x][column].abs().total_cmp(&a[y][column].abs())).unwrap();
        if a[pivot][column].abs() < 1e-300 {
            return Err("switched network: no periodic steady state".into());
        }
        a.swap(column, pivot);
        b.swap(column, pivot);
        for row in column + 1..n {
            let factor = a[row][column] / a[column][column];
            if factor.abs() == 0.0 {
                continue;
            }
            for j in column..n {
                let term = factor * a[column][j];
                a[row][j] = a[row][j] - term;
            }
            let term = factor * b[column];
            b[row] = b[row] - term;
        }
    }
    let mut x = vec![Complex::default(); n];
    for row in (0..n).rev() {
        let mut sum = b[row];
        for j in row + 1..n {
            sum = sum - a[row][j] * x[j];
        }
        x[row] = sum / a[row][row];
    }
    Ok(x)
}

// --------------------------------------------------------------------------------------------------
// Network
// --------------------------------------------------------------------------------------------------

/// Trapezoid steps of an on window and of the gap between windows
const ON_STEPS:  u32 = 64;
const GAP_STEPS: u32 = 8;

/// Element values of the I channel's input as the match sees it, switches as resistors
#[derive(Debug, Clone, PartialEq)]
pub struct Network {
    pub source_ohm: f64,
    /// Mixer switch, rf to bb
    pub switch_ohm: f64,
    /// rf node to ground: the switches' own capacitance and the bus
    pub shunt_f: f64,
    /// Each bb node to ground: Cs and the gate load on that path
    pub baseband_f: [f64; PATHS],
    pub bias_ohm: f64,
    pub discharge_f: f64,
    /// Cp switch, bb to cp, on in the path's own phase
    pub charge_switch_ohm: f64,
    /// Discharge switch, cp to rpn, on in the opposite phase
    pub discharge_switch_ohm: f64,
    /// Rp bank, rpn to vcm
    pub bank_ohm: f64,
    pub rpn_f: f64,
    /// Rise or fall time of an LO edge; the windows are 50 % to 50 %
    pub edge_s: f64,
}

/// Node numbers: rf, then bb of each path, then cp of each path, then rpn
fn bb(path: usize) -> usize {
    1 + path
}

fn cp(path: usize) -> usize {
    1 + PATHS + path
}

const RF:    usize = 0;
const RPN:   usize = 1 + 2 * PATHS;
const NODES: usize = 2 + 2 * PATHS;

/// Input impedance and baseband output at one tone
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Response {
    pub impedance: Complex,
    pub baseband: Complex,
}

/// One stretch of the LO period with a fixed set of switches on
struct Segment {
    phase: Option<usize>,
    duration_s: f64,
    steps: u32,
}

/// Trapezoid step of one segment: x' = P x + q (u + u') / 2
struct Step {
    p: Matrix,
    q: Vec<f64>,
    h: f64,
}

impl Network {
    fn check(&self) -> Result<(), String> {
        let positive = [
            ("source", self.source_ohm),
            ("switch", self.switch_ohm),
            ("shunt capacitance", self.shunt_f),
            ("bias", self.bias_ohm),
            ("Cp", self.discharge_f),
            ("Cp switch", self.charge_switch_ohm),
            ("discharge switch", self.discharge_switch_ohm),
            ("Rp bank", self.bank_ohm),
            ("rpn capacitance", self.rpn_f),
        ];
        for (name, value) in positive.iter().chain(self.baseband_f.iter().map(|value| ("baseband capacitance", *value)).collect::<Vec<_>>().iter()) {
            if !(value.is_finite() && *value > 0.0) {
                return Err(format!("switched network: {name} {value} is not positive"));
            }
        }
        if !(self.edge_s.is_finite() && self.edge_s >= 0.0) {
            return Err("switched network: the LO edge time is negative".into());
        }
        Ok(())
    }

    fn conductance(&self, phase: Option<usize>) -> Matrix {
        let mut g = Matrix::zero(NODES);
        let mut resistor = |a: usize, b: Option<usize>, ohm: f64| {
            let value = 1.0 / ohm;
            g.add_at(a, a, value);
            if let Some(b) = b {
                g.add_at(b, b, value);
                g.add_at(a, b, -value);
                g.add_at(b, a, -value);
            }
        };
        resistor(RF, None, self.source_ohm);
        resistor(RPN, None, self.bank_ohm);
        for path in 0..PATHS {
            resistor(bb(path), None, self.bias_ohm);
        }
        if let Some(k) = phase {
            resistor(RF, Some(bb(k)), self.switch_ohm);
            resistor(bb(k), Some(cp(k)), self.charge_switch_ohm);
            resistor(cp((k + PATHS / 2) % PATHS), Some(RPN), self.discharge_switch_ohm);
        }
        g
    }

    fn capacitance(&self) -> Vec<f64> {
        let mut c = vec![0.0; NODES];
        c[RF] = self.shunt_f;
        c[RPN] = self.rpn_f;
        for path in 0..PATHS {
            c[bb(path)] = self.baseband_f[path];
            c[cp(path)] = self.discharge_f;
        }
        c
    }

    fn segments(&self, lo_hz: f64) -> Result<Vec<Segment>, String> {
        let window = 1.0 / (lo_hz * PATHS as f64);
        if self.edge_s >= window {
            return Err(format!(
                "switched network: a {} edge leaves no window at {}",
                spec::picoseconds(self.edge_s),
                spec::quantity(lo_hz, "Hz")
            ));
        }
        let mut segments = Vec::new();
        for phase in 0..PATHS {
            segments.push(Segment { phase: Some(phase), duration_s: window - self.edge_s, steps: ON_STEPS });
            if self.edge_s > 0.0 {
                segments.push(Segment { phase: None, duration_s: self.edge_s, steps: GAP_STEPS });
            }
        }
        Ok(segments)
    }

    fn step(&self, segment: &Segment, capacitance: &[f64]) -> Result<Step, String> {
        let h = segment.duration_s / segment.steps as f64;
        let g = self.conductance(segment.phase);
        let mut left = Matrix::zero(NODES);
        let mut right = Matrix::zero(NODES);
        for i in 0..NODES {
            for j in 0..NODES {
                let diagonal = if i == j { capacitance[i] / h } else { 0.0 };
                left.values[i * NODES + j] = diagonal + g.at(i, j) / 2.0;
                right.values[i * NODES + j] = diagonal - g.at(i, j) / 2.0;
            }
        }
        let inverse = left.inverse()?;
        let q = (0..NODES).map(|i| inverse.at(i, RF) / self.source_ohm).collect();
        Ok(Step { p: inverse.product(&right), q, h })
    }

    /// Input impedance at one tone, from the periodic steady state under a tone e^(j w t)
    pub fn input_impedance(&self, lo_hz: f64, tone_hz: f64) -> Result<Complex, String> {
        Ok(self.response(lo_hz, tone_hz, &[0.0; PATHS])?.impedance)
    }

    /// Input impedance and the baseband output at one tone. The output is the weighted sum of the
    /// bb nodes at the offset from the LO, for a source of 1 V.
    pub fn response(&self, lo_hz: f64, tone_hz: f64, weights: &[f64; PATHS]) -> Result<Response, String> {
        self.check()?;
        if !(lo_hz > 0.0 && tone_hz > 0.0) {
            return Err("switched network: the LO and the tone must be positive".into());
        }
        let period = 1.0 / lo_hz;
        let omega = 2.0 * PI * tone_hz;
        let offset = 2.0 * PI * (tone_hz - lo_hz);
        let capacitance = self.capacitance();
        let segments = self.segments(lo_hz)?;
        let mut steps = Vec::new();
        for segment in &segments {
            steps.push(self.step(segment, &capacitance)?);
        }

        // Homogeneous map over one period
        let mut map = Matrix::identity(NODES);
        for (segment, step) in segments.iter().zip(&steps) {
            let mut power = Matrix::identity(NODES);
            let mut base = step.p.clone();
            let mut count = segment.steps;
            while count > 0 {
                if count & 1 == 1 {
                    power = base.product(&power);
                }
                base = base.product(&base);
                count >>= 1;
            }
            map = power.product(&map);
        }

        // One period from a given start, the rf voltage and source current integrated against the tone
        let start_s = self.edge_s / 2.0;
        let run = |initial: &[Complex], integrate: bool| -> (Vec<Complex>, Complex, Complex, Complex) {
            let mut x = initial.to_vec();
            let mut t = start_s;
            let mut voltage = Complex::default();
            let mut current = Complex::default();
            let mut baseband = Complex::default();
            for (segment, step) in segments.iter().zip(&steps) {
                for _ in 0..segment.steps {
                    let u0 = Complex::turn(omega * t);
                    let u1 = Complex::turn(omega * (t + step.h));
                    let drive = (u0 + u1).scale(0.5);
                    let mut next = step.p.apply(&x);
                    for (value, q) in next.iter_mut().zip(&step.q) {
                        *value = *value + drive.scale(*q);
                    }
                    if integrate {
                        for (state, u, time) in [(&x, u0, t), (&next, u1, t + step.h)] {
                            let weight = Complex::turn(-omega * time).scale(step.h / 2.0);
                            voltage = voltage + state[RF] * weight;
                            current = current + (u - state[RF]).scale(1.0 / self.source_ohm) * weight;
                            let mut sum = Complex::default();
                            for (path, factor) in weights.iter().enumerate() {
                                sum = sum + state[bb(path)].scale(*factor);
                            }
                            baseband = baseband + sum * Complex::turn(-offset * time).scale(step.h / 2.0);
                        }
                    }
                    x = next;
                    t += step.h;
                }
            }
            (x, voltage, current, baseband)
        };

        // Steady state: x(T) = e^(j w T) x(0)
        let (forced, _, _, _) = run(&vec![Complex::default(); NODES], false);
        let rotation = Complex::turn(omega * period);
        let system: Vec<Vec<Complex>> = (0..NODES)
            .map(|i| {
                (0..NODES)
                    .map(|j| {
                        let diagonal = if i == j { rotation } else { Complex::default() };
                        diagonal - Complex::real(map.at(i, j))
                    })
                    .collect()
            })
            .collect();
        let initial = solve_complex(system, forced)?;
        let (_, voltage, current, baseband) = run(&initial, true);
        if current.abs() == 0.0 {
            return Err("switched network: no input current at the tone".into());
        }
        Ok(Response { impedance: voltage / current, baseband: baseband.scale(lo_hz) })
    }
}

// --------------------------------------------------------------------------------------------------
// Transparency model
// --------------------------------------------------------------------------------------------------

/// gamma = (N / pi^2) sin^2(pi / N) of an N-path mixer with 1/N duty
pub fn gamma(paths: usize) -> f64 {
    let n = paths as f64;
    n / (PI * PI) * (PI / n).sin().powi(2)
}

/// Discharge fraction of Cp in one window of T / 8 through R
pub fn discharge_fraction(lo_hz: f64, resistance_ohm: f64, discharge_f: f64) -> f64 {
    1.0 - (-1.0 / (lo_hz * PATHS as f64 * resistance_ohm * discharge_f)).exp()
}

/// Rbb = 1 / (alpha Cp fLO)
pub fn discharge_resistance(lo_hz: f64, resistance_ohm: f64, discharge_f: f64) -> f64 {
    1.0 / (discharge_fraction(lo_hz, resistance_ohm, discharge_f) * discharge_f * lo_hz)
}

/// Zin = 1 / (j w Csh + 1 / (Rsw + gamma Zbb || Zsh)), Zbb = Rbb || Rbias || Cs at the offset
pub fn transparency_impedance(network: &Network, lo_hz: f64, tone_hz: f64) -> Complex {
    let g = gamma(PATHS);
    let n_gamma = PATHS as f64 * g;
    let discharge = discharge_resistance(lo_hz, network.discharge_switch_ohm + network.bank_ohm, network.discharge_f);
    let mean_baseband_f = network.baseband_f.iter().sum::<f64>() / PATHS as f64;
    let offset = 2.0 * PI * (tone_hz - lo_hz);
    let baseband_admittance =
        Complex::new(1.0 / discharge + 1.0 / network.bias_ohm, offset * mean_baseband_f);
    let baseband = baseband_admittance.inverse().scale(g);
    let shunt = Complex::real(n_gamma * (network.source_ohm + network.switch_ohm) / (1.0 - n_gamma));
    let parallel = baseband * shunt / (baseband + shunt);
    let series = Complex::real(network.switch_ohm) + parallel;
    (Complex::new(0.0, 2.0 * PI * tone_hz * network.shunt_f) + series.inverse()).inverse()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The probe's network at 300 MHz: 8 paths, Cs 15 pF with 2.5 pF of gate load, Cp 25 pF, Rp 30 ohm
    fn probe() -> Network {
        Network {
            source_ohm: 50.0,
            switch_ohm: 7.22,
            shunt_f: 0.646e-12,
            baseband_f: [17.5e-12; PATHS],
            bias_ohm: 20e3,
            discharge_f: 25e-12,
            charge_switch_ohm: 7.22,
            discharge_switch_ohm: 7.22,
            bank_ohm: 30.0,
            rpn_f: 0.45e-12,
            edge_s: 20e-12,
        }
    }

    #[test]
    fn gamma_of_eight_paths() {
        assert!((gamma(8) - 0.1187).abs() < 1e-4);
    }

    #[test]
    fn discharge_resistance_at_100_mhz_keeps_the_exponential() {
        // Rp 12 ohm and Rdis 10 ohm on 40 pF: T / (8 R Cp) = 1.42, alpha = 0.758, Rbb = 330 ohm, where 8 R is 176 ohm
        let rbb = discharge_resistance(100e6, 22.0, 40e-12);
        assert!((discharge_fraction(100e6, 22.0, 40e-12) - 0.7583).abs() < 1e-3);
        assert!((rbb - 329.7).abs() < 0.5, "{rbb}");
        assert!(rbb / (8.0 * 22.0) > 1.85);
    }

    #[test]
    fn complex_arithmetic_by_hand() {
        let a = Complex::new(3.0, 4.0);
        assert_eq!(a.abs(), 5.0);
        let quotient = Complex::new(-7.0, 24.0) / a;
        assert!((quotient.re - 3.0).abs() < 1e-12 && (quotient.im - 4.0).abs() < 1e-12);
        // 100 ohm on 50 ohm reflects 1/3, -9.54 dB
        assert!((s11_db(Complex::real(100.0), 50.0) + 9.542).abs() < 1e-3);
    }

    #[test]
    fn with_every_switch_open_only_the_shunt_capacitance_remains() {
        let mut network = probe();
        network.switch_ohm = 1e9;
        network.charge_switch_ohm = 1e9;
        network.discharge_switch_ohm = 1e9;
        let tone = 304e6;
        let z = network.input_impedance(300e6, tone).unwrap();
        let expected = -1.0 / (2.0 * PI * tone * network.shunt_f);
        assert!(z.re.abs() < 0.5 && (z.im / expected - 1.0).abs() < 0.01, "{z:?}");
    }

    #[test]
    fn the_probe_network_reads_the_transistor_run() {
        // tests/cases/match/probe_300mhz.sp, PSP switches at tt, read 46.57 - j17.36 ohm
        let z = probe().input_impedance(300e6, 304e6).unwrap();
        let measured = Complex::new(46.57, -17.36);
        assert!((z - measured).abs() / measured.abs() < 0.03, "{z:?}");
    }

    #[test]
    fn an_unloaded_path_holds_the_window_average() {
        // A 5 kohm switch barely loads the 50 ohm source, and with no discharge and no bias load bb0
        // settles to the rf tone averaged over its window: sin(pi / 8) / (pi / 8) = 0.9745 of it.
        let mut network = probe();
        network.switch_ohm = 5e3;
        network.shunt_f = 1e-15;
        network.charge_switch_ohm = 1e12;
        network.bias_ohm = 1e12;
        network.edge_s = 0.0;
        let mut weights = [0.0; PATHS];
        weights[0] = 1.0;
        let response = network.response(300e6, 300.001e6, &weights).unwrap();
        let rf = response.impedance / (response.impedance + Complex::real(50.0));
        let ratio = response.baseband.abs() / rf.abs();
        assert!((ratio - 0.9745).abs() < 0.02, "{ratio}");
    }

    #[test]
    fn bad_elements_fail() {
        let mut network = probe();
        network.discharge_f = 0.0;
        assert!(network.input_impedance(300e6, 304e6).unwrap_err().contains("Cp 0 is not positive"));
        let mut network = probe();
        network.bank_ohm = f64::NAN;
        assert!(network.input_impedance(300e6, 304e6).is_err());
        let mut network = probe();
        network.edge_s = 1e-9;
        assert!(network.input_impedance(300e6, 304e6).unwrap_err().contains("leaves no window"));
    }
}
