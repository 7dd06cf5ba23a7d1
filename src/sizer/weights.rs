// ==================================================================================================
// weights.rs
// Closed-form harmonic rejection of the gm weights
// ==================================================================================================

use std::f64::consts::PI;

use crate::sitemap::{Group, Role, SiteMap};
use crate::sizer::plan::PATHS;

// --------------------------------------------------------------------------------------------------
// Weights and windows
// --------------------------------------------------------------------------------------------------

/// Transconductance of groups A (bb1, bb5), B (bb0, bb4) and C (bb7, bb3), in any one unit
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Weights {
    pub a: f64,
    pub b: f64,
    pub c: f64,
}

/// One phase's window of unit height: the ideal T/8 rectangle, or the bench's LO with linear edges
/// that is T/8 - edge wide at 50 %
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Window {
    Rectangle,
    Trapezoid { lo_hz: f64, edge_s: f64 },
}

fn sinc(x: f64) -> f64 {
    if x == 0.0 {
        1.0
    } else {
        (PI * x).sin() / (PI * x)
    }
}

impl Window {
    /// Amplitude of the window's cosine at harmonic n, sign kept
    pub fn coefficient(&self, harmonic: u32) -> f64 {
        let n = f64::from(harmonic);
        let slot = 1.0 / PATHS as f64;
        let (width, edge) = match *self {
            Window::Rectangle => (slot, 0.0),
            Window::Trapezoid { lo_hz, edge_s } => (slot - edge_s * lo_hz, edge_s * lo_hz),
        };

        // A trapezoid is its 50 % rectangle smoothed by a rectangle as long as one edge
        2.0 * width * sinc(n * width) * sinc(n * edge)
    }
}

impl Weights {
    pub const fn new(a: f64, b: f64, c: f64) -> Weights {
        Weights { a, b, c }
    }

    /// Units of each group in the site map
    pub fn from_map(map: &SiteMap) -> Weights {
        let count = |group: Group| map.sites.iter().filter(|site| site.role == Role::Unit && site.group == Some(group)).count() as f64;
        Weights { a: count(Group::A), b: count(Group::B), c: count(Group::C) }
    }

    /// |wB + wA e^(-j n pi/4) + wC e^(+j n pi/4)|, since path 1 lags path 0 by an eighth of the
    /// period and path 7 leads it
    pub fn sum(&self, harmonic: u32) -> f64 {
        let angle = f64::from(harmonic) * PI / 4.0;
        let real = self.b + (self.a + self.c) * angle.cos();
        let imaginary = (self.c - self.a) * angle.sin();
        real.hypot(imaginary)
    }

    pub fn text(&self) -> String {
        let number = |value: f64| format!("{value}");
        format!("{} : {} : {}", number(self.a), number(self.b), number(self.c))
    }
}

// --------------------------------------------------------------------------------------------------
// Figures
// --------------------------------------------------------------------------------------------------

/// Rejection of an odd harmonic against the fundamental at the I output, in dB
pub fn rejection_db(weights: &Weights, window: &Window, harmonic: u32) -> f64 {
    let fundamental = window.coefficient(1).abs() * weights.sum(1);
    let harmonic_gain = window.coefficient(harmonic).abs() * weights.sum(harmonic);
    20.0 * (fundamental / harmonic_gain).log10()
}

/// Differential output current over rf voltage at the fundamental, for a path current of
/// unit_s v(rf) v(lo) / vdd per unit of weight
pub fn conversion_s(weights: &Weights, window: &Window, unit_s: f64) -> f64 {
    unit_s * window.coefficient(1).abs() * weights.sum(1)
}

#[cfg(test)]
mod tests {
    use super::*;

    const EDGE_S: f64 = 20e-12;

    fn near(have: f64, want: f64, within: f64) -> bool {
        (have - want).abs() <= within
    }

    #[test]
    fn a_worked_case_of_groups_a_and_b() {
        // 1 : 1 : 0 with the T/8 rectangle. |1 + e^(-jx)| = 2 cos(x/2), so the weights give
        // cos(pi/8) / cos(3 pi/8) = cot(pi/8) = 1 + sqrt(2) for the third, and the same for the fifth,
        // since |cos(5 pi/8)| = cos(3 pi/8). The window gives 3 sin(pi/8) / sin(3 pi/8) = 3 tan(pi/8)
        // = 3 (sqrt(2) - 1) and 5 tan(pi/8). HRR3 is 3 (sqrt(2) - 1)(sqrt(2) + 1) = 3, 9.542 dB, and
        // HRR5 is 5, 13.979 dB.
        let weights = Weights::new(1.0, 1.0, 0.0);
        assert!(near(weights.sum(1), 2.0 * (PI / 8.0).cos(), 1e-12));
        assert!(near(weights.sum(3), 2.0 * (3.0 * PI / 8.0).cos(), 1e-12));
        assert!(near(rejection_db(&weights, &Window::Rectangle, 3), 20.0 * 3f64.log10(), 1e-9));
        assert!(near(rejection_db(&weights, &Window::Rectangle, 5), 20.0 * 5f64.log10(), 1e-9));
    }

    #[test]
    fn groups_a_and_c_mirror_and_group_b_does_not() {
        // 2 : 1.5 : 1 sums 1.5 + 3 cos(n pi/4) - j sin(n pi/4): 3.6897 at n = 1 and 0.9413 at n = 3,
        // a ratio of 3.9198 and, times 3 tan(pi/8), HRR3 of 4.871, 13.752 dB. Swapping A and C
        // conjugates the sum and reads the same. A rotation of one sign for both groups would read
        // 7.46 dB.
        for (first, second) in [(Weights::new(2.0, 1.5, 1.0), Weights::new(1.0, 1.5, 2.0)), (Weights::new(1.0, 1.0, 0.0), Weights::new(0.0, 1.0, 1.0))] {
            for harmonic in [1, 3, 5] {
                assert!(near(first.sum(harmonic), second.sum(harmonic), 1e-12));
            }
        }
        assert!(near(Weights::new(2.0, 1.5, 1.0).sum(3), 0.94130, 1e-5));
        assert!(near(rejection_db(&Weights::new(2.0, 1.5, 1.0), &Window::Rectangle, 3), 13.752, 1e-3));
        assert!(near(rejection_db(&Weights::new(1.0, 1.5, 2.0), &Window::Rectangle, 3), 13.752, 1e-3));

        // B against A is another array: 1 : 0 : 1 sums 2 cos(n pi/4), sqrt(2) at n = 1 and at n = 3,
        // so HRR3 is the window's 3 tan(pi/8) alone, 1.887 dB, where 1 : 1 : 0 reads 9.542 dB
        assert!(near(rejection_db(&Weights::new(1.0, 0.0, 1.0), &Window::Rectangle, 3), 1.887, 1e-3));
        assert!(near(rejection_db(&Weights::new(0.0, 1.0, 1.0), &Window::Rectangle, 3), 9.542, 1e-3));
    }

    #[test]
    fn the_figures_of_the_three_weightings() {
        // With wA = wC = w the sum is wB + 2 w cos(n pi/4): wB + w sqrt(2) at n = 1 and wB - w sqrt(2)
        // at n = 3 and 5. 12 : 17 : 12 gives (17 + 12 sqrt(2)) / (17 - 12 sqrt(2)) = (17 + 12 sqrt(2))^2
        // = 1154.0, as 17^2 - 2 * 12^2 = 1; times 3 tan(pi/8) = 1.2426 it is 1434.0, 63.13 dB, and
        // times 5 tan(pi/8) = 2.0711 it is 2390.0, 67.57 dB. 1 : 1.5 : 1 gives 33.97, so 32.51 and
        // 36.95 dB; 1 : 1 : 1 gives (1 + sqrt(2))^2 = 5.828, so 17.20 and 21.63 dB.
        let cases = [((12.0, 17.0, 12.0), 63.131, 67.568), ((1.0, 1.5, 1.0), 32.509, 36.946), ((1.0, 1.0, 1.0), 17.198, 21.635)];
        for ((a, b, c), third, fifth) in cases {
            let weights = Weights::new(a, b, c);
            assert!(near(rejection_db(&weights, &Window::Rectangle, 3), third, 1e-3), "{}", weights.text());
            assert!(near(rejection_db(&weights, &Window::Rectangle, 5), fifth, 1e-3), "{}", weights.text());
        }
    }

    #[test]
    fn the_trapezoid_of_the_bench_lo() {
        // At 300 MHz a 20 ps edge is 0.006 of the period and the window 0.119 of it at 50 %. The first
        // over the third coefficient is 3 sin(0.119 pi) / sin(0.357 pi) = 1.21630, times
        // sinc(0.006) / sinc(0.018) = 1.00047, which is 0.182 dB under the rectangle's 1.24264.
        let window = Window::Trapezoid { lo_hz: 300e6, edge_s: EDGE_S };
        let ratio = window.coefficient(1) / window.coefficient(3);
        assert!(near(ratio, 1.216873, 1e-5), "{ratio}");
        let weights = Weights::new(12.0, 17.0, 12.0);
        assert!(near(rejection_db(&weights, &window, 3), 63.131 - 0.182, 2e-3));
        assert!(near(rejection_db(&weights, &window, 5), 66.879, 2e-3));

        // Sharp edges give back the rectangle
        let sharp = Window::Trapezoid { lo_hz: 300e6, edge_s: 0.0 };
        for harmonic in [1, 3, 5, 7] {
            assert!(near(sharp.coefficient(harmonic), Window::Rectangle.coefficient(harmonic), 1e-15));
        }
        assert!(near(Window::Rectangle.coefficient(1), 2.0 * (PI / 8.0).sin() / PI, 1e-15));
    }

    #[test]
    fn the_conversion_of_a_unit_weight() {
        // One path of unit weight against its opposite: the window's first cosine of 2 sin(pi/8) / pi
        // = 0.243624 mixes the tone down at half amplitude, twice over the pair
        let alone = Weights::new(0.0, 1.0, 0.0);
        assert!(near(conversion_s(&alone, &Window::Rectangle, 1e-3), 0.243624e-3, 1e-9));
    }

    #[test]
    fn the_map_of_the_design_spec_weighs_12_17_12() {
        let map = SiteMap::plan(12, 17).unwrap();
        assert_eq!(Weights::from_map(&map), Weights::new(12.0, 17.0, 12.0));
    }
}
