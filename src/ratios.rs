use std::f64::consts::PI;
use std::fmt::Write;
use std::ops::{Add, Div, Mul, Sub};

use crate::spec::{Response, Specification};

pub mod charge;
pub mod cmfb;
pub(crate) mod linear;

use cmfb::CmfbSizes;

/// A rounding is accepted only when its exact response meets these.
pub const F0_TOLERANCE: f64 = 0.0025;
pub const Q_TOLERANCE: f64 = 0.0025;
pub const GAIN_TOLERANCE_DB: f64 = 0.05;

/// Largest sum of C1 to C8 of one half, in units. Both halves of 1000 units of 5 um
/// fill about 0.09 mm2 with their dummies, well inside the area stretch row.
pub const MAX_TOTAL_UNITS: u32 = 1000;

/// f0 moves with about half the relative error of the loop gain, so a C6 that misses
/// its ideal by more than eight times the f0 tolerance can't give an accepted design,
/// and its rounding is not tried.
const LOOP_GAIN_SLACK: f64 = 8.0 * F0_TOLERANCE;

pub const NAMES: [&str; 8] = ["C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8"];

#[derive(Clone, Copy, Debug, PartialEq)]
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

    pub fn unit(angle: f64) -> Complex {
        Complex::new(angle.cos(), angle.sin())
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }

    pub fn ln(self) -> Complex {
        Complex::new(self.abs().ln(), self.arg())
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Mul<Complex> for f64 {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self * other.re, self * other.im)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let norm = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / norm,
            (self.im * other.re - self.re * other.im) / norm,
        )
    }
}

/// Roots of z^2 + p z + r.
fn quadratic_roots(p: f64, r: f64) -> (Complex, Complex) {
    let discriminant = p * p - 4.0 * r;
    if discriminant < 0.0 {
        let im = (-discriminant).sqrt() / 2.0;
        (Complex::new(-p / 2.0, im), Complex::new(-p / 2.0, -im))
    } else {
        // the larger root first, the smaller from the product, to keep precision
        let large = -(p + p.signum() * discriminant.sqrt()) / 2.0;
        let large = if large == 0.0 { -p / 2.0 } else { large };
        let small = if large != 0.0 { r / large } else { 0.0 };
        (Complex::real(large), Complex::real(small))
    }
}

/// Capacitor values of one half, in units. Zero means absent.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Capacitors {
    pub c1: f64,
    pub c2: f64,
    pub c3: f64,
    pub c4: f64,
    pub c5: f64,
    pub c6: f64,
    pub c7: f64,
    pub c8: f64,
}

impl Capacitors {
    pub const NONE: Capacitors = Capacitors {
        c1: 0.0,
        c2: 0.0,
        c3: 0.0,
        c4: 0.0,
        c5: 0.0,
        c6: 0.0,
        c7: 0.0,
        c8: 0.0,
    };

    pub fn from_units(units: &[u32; 8]) -> Capacitors {
        let [c1, c2, c3, c4, c5, c6, c7, c8] = units.map(f64::from);
        Capacitors {
            c1,
            c2,
            c3,
            c4,
            c5,
            c6,
            c7,
            c8,
        }
    }

    /// The loop gain of the two integrators over one period, which sets f0.
    pub fn loop_gain(&self) -> f64 {
        self.c6 * self.c8 / (self.c2 * self.c4)
    }

    /// The damping of the loop over one period, which sets Q.
    pub fn damping(&self) -> f64 {
        self.c3 * self.c8 / (self.c2 * self.c4)
    }

    /// Coefficients p and r of the pole polynomial z^2 + p z + r, which is the
    /// denominator (z - 1)^2 + b (z - 1) + a z with a the loop gain and b the damping.
    pub fn pole_polynomial(&self) -> (f64, f64) {
        let (a, b) = (self.loop_gain(), self.damping());
        (a + b - 2.0, 1.0 - b)
    }

    /// The exact transfer function from the input, held through phase 1 and settled at
    /// the end of phase 2, to the output at the end of phase 2.
    pub fn transfer(&self, z: Complex) -> Complex {
        let (p, r) = self.pole_polynomial();
        let one = Complex::real(1.0);
        let numerator = (self.c1 / self.c2) * ((z - one) * (z - one)) - (self.c7 / self.c2) * (z - one)
            + (self.c5 * self.c8 / (self.c2 * self.c4)) * z;
        let denominator = z * z + p * z + Complex::real(r);
        Complex::real(0.0) - numerator / denominator
    }

    /// Zeros of the numerator, which has degree two only when C1 is present.
    fn zeros(&self) -> Option<(Complex, Complex)> {
        if self.c1 == 0.0 {
            return None;
        }
        let n2 = self.c1 / self.c2;
        let n1 = -2.0 * n2 - self.c7 / self.c2 + self.c5 * self.c8 / (self.c2 * self.c4);
        let n0 = n2 + self.c7 / self.c2;
        Some(quadratic_roots(n1 / n2, n0 / n2))
    }
}

/// f0 and Q of a z-plane pole pair, each pole mapped by s = fc ln z.
pub fn pole_figures(p: f64, r: f64, clock_hz: f64) -> Option<(f64, f64)> {
    let (z1, z2) = quadratic_roots(p, r);
    if z1.abs() >= 1.0 || z2.abs() >= 1.0 {
        return None;
    }
    let (s1, s2) = if z1.im != 0.0 {
        let s = z1.ln();
        (s, Complex::new(s.re, -s.im))
    } else if z1.re > 0.0 && z2.re > 0.0 {
        (z1.ln(), z2.ln())
    } else {
        return None;
    };
    let product = (s1 * s2).re * clock_hz * clock_hz;
    let sum = (s1 + s2).re * clock_hz;
    if product <= 0.0 || sum >= 0.0 {
        return None;
    }
    let w0 = product.sqrt();
    Some((w0 / (2.0 * PI), -w0 / sum))
}

/// The pole polynomial's a and b that place the poles at z = exp(s/fc) of f0 and Q.
pub fn target_loop(f0_hz: f64, q: f64, clock_hz: f64) -> (f64, f64) {
    let w = 2.0 * PI * f0_hz / clock_hz;
    let sigma = -w / (2.0 * q);
    let omega = w * (1.0 - 1.0 / (4.0 * q * q)).max(0.0).sqrt();
    let radius = sigma.exp();
    let a = 1.0 + radius * radius - 2.0 * radius * omega.cos();
    let b = 1.0 - radius * radius;
    (a, b)
}

/// The damping that gives Q for a fixed loop gain. With the poles at exp(σ (1 ± jk)),
/// k = sqrt(4 Q^2 - 1), the loop gain is |1 - exp(σ (1 + jk))|^2 and the damping
/// 1 - exp(2σ), so σ is found by Newton's method from its small-angle value.
fn damping_for_q(loop_gain: f64, q: f64) -> Option<f64> {
    if !(loop_gain > 0.0 && q >= 0.5) {
        return None;
    }
    let k = (4.0 * q * q - 1.0).sqrt();
    let mut sigma = -(loop_gain / (1.0 + k * k)).sqrt();
    let error = |sigma: f64| {
        let (radius, angle) = (sigma.exp(), k * sigma);
        1.0 + radius * radius - 2.0 * radius * angle.cos() - loop_gain
    };
    for _ in 0..20 {
        let (radius, angle) = (sigma.exp(), k * sigma);
        let slope = 2.0 * radius * radius - 2.0 * radius * (angle.cos() - k * angle.sin());
        let step = error(sigma) / slope;
        sigma -= step;
        if step.abs() <= 1e-12 * sigma.abs() {
            break;
        }
    }
    let converged = sigma < 0.0 && error(sigma).abs() <= 1e-12 * loop_gain;
    converged.then(|| 1.0 - (2.0 * sigma).exp())
}

/// The point of the z-plane at which the specified gain applies.
pub fn gain_point(spec: &Specification) -> Complex {
    match spec.response {
        Response::Bandpass => Complex::unit(2.0 * PI * spec.f0_hz / spec.clock_hz),
        Response::Lowpass | Response::Notch => Complex::real(1.0),
        Response::Highpass => Complex::real(-1.0),
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub f0_hz: f64,
    pub q: f64,
    pub gain_db: f64,
    /// notch only: the frequency of the zeros on the unit circle
    pub notch_hz: Option<f64>,
}

impl Figures {
    pub fn of(capacitors: &Capacitors, spec: &Specification) -> Option<Figures> {
        let (p, r) = capacitors.pole_polynomial();
        let (f0_hz, q) = pole_figures(p, r, spec.clock_hz)?;
        let gain = capacitors.transfer(gain_point(spec)).abs();
        if !(gain.is_finite() && gain > 0.0) {
            return None;
        }
        let notch_hz = match spec.response {
            Response::Notch => {
                let (zero, _) = capacitors.zeros()?;
                if (zero.abs() - 1.0).abs() > 1e-9 {
                    return None;
                }
                Some(zero.arg().abs() * spec.clock_hz / (2.0 * PI))
            }
            _ => None,
        };
        Some(Figures {
            f0_hz,
            q,
            gain_db: 20.0 * gain.log10(),
            notch_hz,
        })
    }

    /// The largest error, each as a share of its tolerance, so that 1 is at the limit.
    pub fn worst_error(&self, spec: &Specification) -> f64 {
        let mut errors = vec![
            (self.f0_hz / spec.f0_hz - 1.0).abs() / F0_TOLERANCE,
            (self.q / spec.q - 1.0).abs() / Q_TOLERANCE,
            (self.gain_db - spec.gain_db).abs() / GAIN_TOLERANCE_DB,
        ];
        if let Some(notch) = self.notch_hz {
            errors.push((notch / spec.f0_hz - 1.0).abs() / F0_TOLERANCE);
        }
        errors.into_iter().fold(0.0, f64::max)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Design {
    /// C1 to C8 of one half, in units
    pub units: [u32; 8],
    pub figures: Figures,
    pub worst_error: f64,
    /// C4 and C8 over those of the equal-value design
    pub v1_scale: u32,
}

impl Design {
    pub fn total(&self) -> u32 {
        self.units.iter().sum()
    }

    pub fn cw(&self) -> u32 {
        self.units[7] / self.v1_scale
    }

    pub fn capacitors(&self) -> Capacitors {
        Capacitors::from_units(&self.units)
    }
}

/// Smaller total first, then the smaller error, then the smaller units in order, so that
/// the choice never depends on the order of the search.
pub fn better(candidate: &Design, incumbent: &Design) -> bool {
    (candidate.total(), candidate.worst_error, candidate.units)
        .partial_cmp(&(incumbent.total(), incumbent.worst_error, incumbent.units))
        .is_some_and(|ordering| ordering.is_lt())
}

#[derive(Clone, Debug, PartialEq)]
pub enum SearchError {
    /// no rounding within the unit limit met the tolerances; the closest one, if any
    NoDesign { closest: Option<Design> },
    /// V1 passes the swing at the specification's full scale
    Clips { peak_v: f64, largest_full_scale_v: f64 },
    /// the V1 scaling that fits would pass the unit limit
    ScaledPastLimit { scale: u32, total: u32 },
}

/// The swing of each half of OA1's output that the plan budgets at 1.62 V and 85 C, V.
pub const V1_SWING_V: f64 = 0.55;

/// Points of the frequency grid on which the peaks of V1 and of the output are sought, from DC
/// to half the clock, before each is refined between its neighbours.
const PEAK_GRID: usize = 4000;
const PEAK_REFINEMENT: usize = 80;

/// The largest magnitude over frequency of one of the model's transfers (0: the output, 1 and 2:
/// V1 at the end of phase 1 and of phase 2).
fn peak(maps: &charge::Maps, which: usize) -> Option<f64> {
    let at = |angle: f64| {
        maps.transfers(Complex::unit(angle))
            .map(|transfers| transfers[which].abs())
    };
    let step = PI / PEAK_GRID as f64;
    let mut best = (0.0, at(0.0)?);
    for index in 1..=PEAK_GRID {
        let value = at(index as f64 * step)?;
        if value > best.1 {
            best = (index as f64 * step, value);
        }
    }
    let (mut low, mut high) = ((best.0 - step).max(0.0), (best.0 + step).min(PI));
    for _ in 0..PEAK_REFINEMENT {
        let (left, right) = (low + (high - low) / 3.0, high - (high - low) / 3.0);
        if at(left)? < at(right)? {
            low = left;
        } else {
            high = right;
        }
    }
    Some(best.1.max(at((low + high) / 2.0)?))
}

/// V1's peak for each half at a full scale of the differential output (peak to peak): the
/// input that brings the output's own peak to full scale, times V1's peak over frequency at
/// the end of either phase.
pub fn v1_peak(capacitors: &Capacitors, full_scale_v: f64) -> Option<f64> {
    let maps = charge::Model::ideal(*capacitors).maps()?;
    let output = peak(&maps, 0)?;
    let v1 = peak(&maps, 1)?.max(peak(&maps, 2)?);
    (output > 0.0).then(|| full_scale_v / 2.0 / output * v1 / 2.0)
}

/// The search's design held to the swing of OA1, with C4 and C8 scaled by the fewest whole
/// times that fit where the specification allows it.
pub fn design(spec: &Specification) -> Result<Design, SearchError> {
    let mut design = search(spec)?;
    let peak_v = v1_peak(&design.capacitors(), spec.full_scale_v).ok_or(SearchError::NoDesign { closest: None })?;
    if peak_v <= V1_SWING_V {
        return Ok(design);
    }
    if !spec.v1_scaling {
        return Err(SearchError::Clips {
            peak_v,
            largest_full_scale_v: spec.full_scale_v * V1_SWING_V / peak_v,
        });
    }
    let scale = (peak_v / V1_SWING_V).ceil() as u32;
    design.units[3] *= scale;
    design.units[7] *= scale;
    design.v1_scale = scale;
    if design.total() > MAX_TOTAL_UNITS {
        return Err(SearchError::ScaledPastLimit {
            scale,
            total: design.total(),
        });
    }
    design.figures = Figures::of(&design.capacitors(), spec).ok_or(SearchError::NoDesign { closest: None })?;
    design.worst_error = design.figures.worst_error(spec);
    Ok(design)
}

fn roundings(ideal: f64) -> Vec<u32> {
    if !ideal.is_finite() || ideal > f64::from(MAX_TOTAL_UNITS) {
        return Vec::new();
    }
    let floor = ideal.floor().max(1.0) as u32;
    let ceil = ideal.ceil().max(1.0) as u32;
    if floor == ceil {
        vec![floor]
    } else {
        vec![floor, ceil]
    }
}

struct Search<'a> {
    spec: &'a Specification,
    loop_gain: f64,
    damping: f64,
    limit: u32,
    best: Option<Design>,
    closest: Option<Design>,
}

impl Search<'_> {
    fn budget(&self) -> u32 {
        self.best.map_or(self.limit, |best| best.total().min(self.limit))
    }

    fn offer(&mut self, units: [u32; 8]) {
        let total: u32 = units.iter().sum();
        if total > self.budget() {
            return;
        }
        let capacitors = Capacitors::from_units(&units);
        let Some(figures) = Figures::of(&capacitors, self.spec) else {
            return;
        };
        let design = Design {
            units,
            figures,
            worst_error: figures.worst_error(self.spec),
            v1_scale: 1,
        };
        if design.worst_error <= 1.0 {
            if self.best.is_none_or(|best| better(&design, &best)) {
                self.best = Some(design);
            }
        } else if self
            .closest
            .is_none_or(|closest| design.worst_error < closest.worst_error)
        {
            self.closest = Some(design);
        }
    }

    /// C3 from Q, solved on the exact loop of the other capacitors, rounded down and up.
    fn c3_roundings(&self, others: &Capacitors) -> Vec<u32> {
        let Some(damping) = damping_for_q(others.loop_gain(), self.spec.q) else {
            return Vec::new();
        };
        roundings(damping / Capacitors { c3: 1.0, ..*others }.damping())
    }

    /// C6 from f0 and C3 from Q, each solved on the exact loop of the capacitors
    /// chosen so far. `rest` completes the units once C3 and C6 are whole.
    fn loop_capacitors(&mut self, base: Capacitors, mut rest: impl FnMut(&mut Self, Capacitors, [u32; 2])) {
        let per_c6 = Capacitors { c6: 1.0, ..base }.loop_gain();
        let c6_ideal = self.loop_gain / per_c6;
        for c6 in roundings(c6_ideal) {
            if (f64::from(c6) / c6_ideal - 1.0).abs() > LOOP_GAIN_SLACK {
                continue;
            }
            let with_c6 = Capacitors {
                c6: f64::from(c6),
                ..base
            };
            for c3 in self.c3_roundings(&with_c6) {
                rest(
                    self,
                    Capacitors {
                        c3: f64::from(c3),
                        ..with_c6
                    },
                    [c3, c6],
                );
            }
        }
    }

    /// C2 for each unit of Cw, from the centre gain (C7/C2)|z - 1|/|D(z)| of a
    /// band-pass whose pole polynomial D is the target's.
    fn bandpass_c2_per_cw(&self) -> f64 {
        let z = gain_point(self.spec);
        let one = Complex::real(1.0);
        let denominator = (z - one) * (z - one) + self.damping * (z - one) + self.loop_gain * z;
        (z - one).abs() / (self.spec.gain() * denominator.abs())
    }

    fn bandpass(&mut self, cw: u32) {
        for c2 in roundings(f64::from(cw) * self.bandpass_c2_per_cw()) {
            for c4 in 1..MAX_TOTAL_UNITS {
                if c2 + c4 + 2 * cw > self.budget() {
                    break;
                }
                let base = Capacitors {
                    c2: f64::from(c2),
                    c4: f64::from(c4),
                    c7: f64::from(cw),
                    c8: f64::from(cw),
                    ..Capacitors::NONE
                };
                self.loop_capacitors(base, |search, _, [c3, c6]| {
                    search.offer([0, c2, c3, c4, 0, c6, cw, cw]);
                });
            }
        }
    }

    fn highpass(&mut self, cw: u32) {
        for c2 in 1..MAX_TOTAL_UNITS {
            if c2 + cw > self.budget() {
                break;
            }
            for c4 in 1..MAX_TOTAL_UNITS {
                let base = Capacitors {
                    c2: f64::from(c2),
                    c4: f64::from(c4),
                    c8: f64::from(cw),
                    ..Capacitors::NONE
                };
                // C6 grows with C2 C4, so past the budget every larger C4 is too
                let c6_floor = (self.loop_gain / Capacitors { c6: 1.0, ..base }.loop_gain()).floor() as u32;
                if c2 + c4 + cw + c6_floor > self.budget() {
                    break;
                }
                self.loop_capacitors(base, |search, loop_only, [c3, c6]| {
                    // C1 from the gain, which is proportional to it
                    let per_c1 = Capacitors { c1: 1.0, ..loop_only }.transfer(Complex::real(-1.0)).abs();
                    for c1 in roundings(search.spec.gain() / per_c1) {
                        search.offer([c1, c2, c3, c4, 0, c6, 0, cw]);
                    }
                });
            }
        }
    }

    /// Low-pass and notch: C6 from the gain at DC, which is C5/C6, C4 from f0 for each
    /// C2, then C3 from Q and, for a notch, C1 from the zeros at f0.
    fn lowpass_or_notch(&mut self, cw: u32, notch: bool) {
        let w = 2.0 * PI * self.spec.f0_hz / self.spec.clock_hz;
        for c6 in roundings(f64::from(cw) / self.spec.gain()) {
            for c2 in 1..MAX_TOTAL_UNITS {
                if c2 + c6 + 2 * cw > self.budget() {
                    break;
                }
                let base = Capacitors {
                    c2: f64::from(c2),
                    c4: 1.0,
                    c5: f64::from(cw),
                    c6: f64::from(c6),
                    c8: f64::from(cw),
                    ..Capacitors::NONE
                };
                for c4 in roundings(base.loop_gain() / self.loop_gain) {
                    let with_c4 = Capacitors {
                        c4: f64::from(c4),
                        ..base
                    };
                    for c3 in self.c3_roundings(&with_c4) {
                        if !notch {
                            self.offer([0, c2, c3, c4, cw, c6, 0, cw]);
                            continue;
                        }
                        // zeros where (z - 1)^2/z = -4 sin^2(w/2) = -C5 C8/(C1 C4)
                        let c1_ideal = f64::from(cw * cw) / (f64::from(c4) * 4.0 * (w / 2.0).sin().powi(2));
                        for c1 in roundings(c1_ideal) {
                            self.offer([c1, c2, c3, c4, cw, c6, 0, cw]);
                        }
                    }
                }
            }
        }
    }

    /// A total that no design with this Cw can go below, so that the search over Cw can
    /// stop. Each term is an ideal value less the one unit that rounding can take off,
    /// and the C2 C4 product that a rounded C6 of at least one unit needs.
    fn least_total(&self, cw: u32) -> f64 {
        let cw = f64::from(cw);
        let pair = |product: f64| 2.0 * (product.max(1.0)).sqrt();
        match self.spec.response {
            Response::Bandpass => 2.0 * cw + (cw * self.bandpass_c2_per_cw() - 1.0).max(1.0) + 3.0,
            Response::Highpass => cw + pair(0.5 * cw / self.loop_gain) + 3.0,
            Response::Lowpass | Response::Notch => {
                let c6 = (cw / self.spec.gain() - 1.0).max(1.0);
                2.0 * cw + c6 + pair(0.5 * c6 * cw / self.loop_gain) + 1.0
            }
        }
    }
}

/// Searches every whole-unit rounding for the smallest total that meets the
/// specification, with C5 = C7 = C8 = Cw wherever they are present.
pub fn search(spec: &Specification) -> Result<Design, SearchError> {
    search_within(spec, MAX_TOTAL_UNITS)
}

/// The search with its own limit on the total of one half, which may not exceed
/// MAX_TOTAL_UNITS.
pub fn search_within(spec: &Specification, limit: u32) -> Result<Design, SearchError> {
    let (loop_gain, damping) = target_loop(spec.f0_hz, spec.q, spec.clock_hz);
    let mut search = Search {
        spec,
        loop_gain,
        damping,
        limit: limit.min(MAX_TOTAL_UNITS),
        best: None,
        closest: None,
    };
    for cw in 1..MAX_TOTAL_UNITS {
        if search.least_total(cw) > f64::from(search.budget()) {
            break;
        }
        match spec.response {
            Response::Bandpass => search.bandpass(cw),
            Response::Highpass => search.highpass(cw),
            Response::Lowpass => search.lowpass_or_notch(cw, false),
            Response::Notch => search.lowpass_or_notch(cw, true),
        }
    }
    search.best.ok_or(SearchError::NoDesign {
        closest: search.closest,
    })
}

fn signed_percent(value: f64, target: f64) -> String {
    format!("{:+.3} %", 100.0 * (value / target - 1.0))
}

/// The table that `kabquadsizer ratios` prints.
pub fn table(spec: &Specification, design: &Design) -> String {
    let unit_ff = spec.unit.nominal_ff();
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{}: {}, f0 {} Hz, Q {}, {} dB {}, clock {} Hz, unit {} um ({:.3} fF)",
        spec.design,
        spec.response.name(),
        spec.f0_hz,
        spec.q,
        spec.gain_db,
        spec.response.gain_point(),
        spec.clock_hz,
        spec.unit.width as f64 / 1000.0,
        unit_ff
    );
    let _ = writeln!(text, "{:<10}{:>7}{:>12}", "capacitor", "units", "fF");
    for (name, units) in NAMES.iter().zip(design.units) {
        let _ = writeln!(text, "{name:<10}{units:>7}{:>12.1}", f64::from(units) * unit_ff);
    }
    let total = design.total();
    let _ = writeln!(text, "{:<10}{total:>7}{:>12.1}", "total", f64::from(total) * unit_ff);
    let cmfb = CmfbSizes::chosen();
    for (name, units) in [("Cs", cmfb.sense_units), ("Cr", cmfb.refresh_units)] {
        let _ = writeln!(text, "{name:<10}{units:>7}{:>12.1}", f64::from(units) * unit_ff);
    }
    let figures = &design.figures;
    let _ = write!(
        text,
        "exact response: f0 {:.2} Hz ({}), Q {:.4} ({}), gain {:+.3} dB ({:+.3} dB)",
        figures.f0_hz,
        signed_percent(figures.f0_hz, spec.f0_hz),
        figures.q,
        signed_percent(figures.q, spec.q),
        figures.gain_db,
        figures.gain_db - spec.gain_db
    );
    if let Some(notch) = figures.notch_hz {
        let _ = write!(text, ", notch {notch:.2} Hz ({})", signed_percent(notch, spec.f0_hz));
    }
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "units are one half of the differential circuit, Cw = {}",
        design.cw()
    );
    let peak = v1_peak(&design.capacitors(), spec.full_scale_v).unwrap_or(f64::NAN);
    if design.v1_scale > 1 {
        let _ = writeln!(
            text,
            "C4 and C8 are {} times those of the equal-value design, so C8 differs from C7, and V1 peaks at ±{peak:.3} V for each half at {:.0} mVpp, within OA1's ±{V1_SWING_V} V",
            design.v1_scale,
            spec.full_scale_v * 1000.0
        );
    } else {
        let _ = writeln!(
            text,
            "V1 peaks at ±{peak:.3} V for each half at {:.0} mVpp, within OA1's ±{V1_SWING_V} V",
            spec.full_scale_v * 1000.0
        );
    }
    let _ = writeln!(
        text,
        "Cs and Cr are on each output of each CMFB, which corrects {:.0} % of a common-mode error per period ({} periods from {} V to {} mV)",
        100.0 * cmfb.correction(),
        cmfb.settle_periods(),
        cmfb::START_ERROR_V,
        1000.0 * cmfb::SETTLED_V
    );
    text
}

/// build/<design>/ratios.toml
pub fn ratios_toml(spec: &Specification, design: &Design) -> String {
    let unit_ff = spec.unit.nominal_ff();
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# {}: written by kabquadsizer ratios from {}, do not edit",
        spec.design,
        spec.source.display()
    );
    let _ = writeln!(text, "\n[specification]");
    let _ = writeln!(text, "source = \"{}\"", spec.source.display());
    let _ = writeln!(text, "response = \"{}\"", spec.response.name());
    let _ = writeln!(text, "f0_hz = {:?}", spec.f0_hz);
    let _ = writeln!(text, "q = {:?}", spec.q);
    let _ = writeln!(text, "gain_db = {:?}", spec.gain_db);
    let _ = writeln!(text, "clock_hz = {:?}", spec.clock_hz);
    let _ = writeln!(text, "unit_side_um = {:?}", spec.unit.width as f64 / 1000.0);
    let _ = writeln!(text, "full_scale_mvpp = {:?}", spec.full_scale_v * 1000.0);
    let _ = writeln!(text, "v1_scaling = {}", spec.v1_scaling);

    let _ = writeln!(text, "\n[units]");
    for (name, units) in NAMES.iter().zip(design.units) {
        let _ = writeln!(text, "{} = {units}", name.to_lowercase());
    }
    let _ = writeln!(text, "total = {}", design.total());

    let _ = writeln!(text, "\n[capacitance_ff]");
    let _ = writeln!(text, "unit = {unit_ff:.3}");
    for (name, units) in NAMES.iter().zip(design.units) {
        let _ = writeln!(text, "{} = {:.3}", name.to_lowercase(), f64::from(units) * unit_ff);
    }
    let _ = writeln!(text, "total = {:.3}", f64::from(design.total()) * unit_ff);

    let cmfb = CmfbSizes::chosen();
    let _ = writeln!(text, "\n[cmfb]");
    let _ = writeln!(text, "sense_units = {}", cmfb.sense_units);
    let _ = writeln!(text, "refresh_units = {}", cmfb.refresh_units);
    let _ = writeln!(text, "sense_ff = {:.3}", f64::from(cmfb.sense_units) * unit_ff);
    let _ = writeln!(text, "refresh_ff = {:.3}", f64::from(cmfb.refresh_units) * unit_ff);
    let _ = writeln!(text, "correction_per_period = {:.4}", cmfb.correction());
    let _ = writeln!(text, "settle_periods = {}", cmfb.settle_periods());

    let _ = writeln!(text, "\n[v1]");
    let _ = writeln!(text, "scale = {}", design.v1_scale);
    let _ = writeln!(
        text,
        "peak_v = {:.4}",
        v1_peak(&design.capacitors(), spec.full_scale_v).unwrap_or(f64::NAN)
    );
    let _ = writeln!(text, "swing_v = {V1_SWING_V}");

    let figures = &design.figures;
    let _ = writeln!(text, "\n[response]");
    let _ = writeln!(text, "f0_hz = {:?}", figures.f0_hz);
    let _ = writeln!(text, "q = {:?}", figures.q);
    let _ = writeln!(text, "gain_db = {:?}", figures.gain_db);
    if let Some(notch) = figures.notch_hz {
        let _ = writeln!(text, "notch_hz = {notch:?}");
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::mim::Mim;

    fn spec(response: Response, f0_hz: f64, q: f64, gain_db: f64) -> Specification {
        Specification {
            design: "test".into(),
            source: "test.toml".into(),
            response,
            f0_hz,
            q,
            gain_db,
            clock_hz: 100_000.0,
            unit: Mim::new(5000, 5000).unwrap(),
            full_scale_v: 0.4,
            v1_scaling: false,
        }
    }

    fn figures(f0_hz: f64, q: f64, gain_db: f64) -> Figures {
        Figures {
            f0_hz,
            q,
            gain_db,
            notch_hz: None,
        }
    }

    #[test]
    fn acceptance_design() {
        let design = search(&spec(Response::Bandpass, 1000.0, 5.0, 0.0)).unwrap();
        assert_eq!(design.units, [0, 80, 35, 35, 0, 11, 1, 1]);
        let figures = design.figures;
        assert!((figures.f0_hz - 1000.86).abs() < 0.01, "{figures:?}");
        assert!((figures.q - 4.9994).abs() < 1e-4, "{figures:?}");
        assert!((figures.gain_db - 0.004).abs() < 1e-3, "{figures:?}");
    }

    #[test]
    fn no_smaller_band_pass_meets_the_tolerances() {
        // every C3, C4 and C6 with C2 from 70 to 90 and Cw = 1, below the chosen 163 units;
        // Cw = 2 needs C2 near 159 and can't come under it
        let spec = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        let mut tried = 0;
        for c2 in 70..=90u32 {
            for c4 in 1..(163 - c2 - 2) {
                for c3 in 1..(163 - c2 - c4 - 2) {
                    for c6 in 1..(163 - c2 - c4 - c3 - 2) {
                        let units = [0, c2, c3, c4, 0, c6, 1, 1];
                        tried += 1;
                        if let Some(figures) = Figures::of(&Capacitors::from_units(&units), &spec) {
                            assert!(figures.worst_error(&spec) > 1.0, "{units:?} {figures:?}");
                        }
                    }
                }
            }
        }
        assert!(tried > 100_000);
    }

    #[test]
    fn better_takes_the_smaller_total_in_either_order() {
        let small = Design {
            units: [0, 80, 35, 35, 0, 11, 1, 1],
            figures: figures(1000.0, 5.0, 0.0),
            worst_error: 0.9,
            v1_scale: 1,
        };
        let large = Design {
            units: [0, 80, 36, 36, 0, 11, 1, 1],
            worst_error: 0.1,
            ..small
        };
        assert!(better(&small, &large));
        assert!(!better(&large, &small));

        let closer = Design {
            worst_error: 0.2,
            ..small
        };
        assert!(better(&closer, &small));
        assert!(!better(&small, &closer));
        assert!(!better(&small, &small));
    }

    #[test]
    fn tolerances_hold_exactly_at_their_edges() {
        let spec = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        let inside = 0.999;
        let past = 1.001;
        for sign in [1.0, -1.0] {
            let f0 = |share: f64| figures(1000.0 * (1.0 + sign * share * F0_TOLERANCE), 5.0, 0.0);
            let q = |share: f64| figures(1000.0, 5.0 * (1.0 + sign * share * Q_TOLERANCE), 0.0);
            let gain = |share: f64| figures(1000.0, 5.0, sign * share * GAIN_TOLERANCE_DB);
            for make in [&f0 as &dyn Fn(f64) -> Figures, &q, &gain] {
                assert!(make(inside).worst_error(&spec) <= 1.0);
                assert!(make(past).worst_error(&spec) > 1.0);
            }
            let notch = |share: f64| Figures {
                notch_hz: Some(1000.0 * (1.0 + sign * share * F0_TOLERANCE)),
                ..figures(1000.0, 5.0, 0.0)
            };
            assert!(notch(inside).worst_error(&spec) <= 1.0);
            assert!(notch(past).worst_error(&spec) > 1.0);
        }
    }

    #[test]
    fn worst_error_is_the_largest_in_either_order() {
        let spec = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        let f0_worse = figures(
            1000.0 * (1.0 + 2.0 * F0_TOLERANCE),
            5.0 * (1.0 + 0.5 * Q_TOLERANCE),
            0.0,
        );
        let q_worse = figures(
            1000.0 * (1.0 + 0.5 * F0_TOLERANCE),
            5.0 * (1.0 - 2.0 * Q_TOLERANCE),
            0.0,
        );
        assert!((f0_worse.worst_error(&spec) - 2.0).abs() < 1e-9);
        assert!((q_worse.worst_error(&spec) - 2.0).abs() < 1e-9);
    }

    #[test]
    fn target_loop_places_the_poles() {
        for q in [0.5, 0.707, 5.0, 20.0] {
            let (a, b) = target_loop(1000.0, q, 100_000.0);
            let (f0, found_q) = pole_figures(a + b - 2.0, 1.0 - b, 100_000.0).unwrap();
            assert!((f0 / 1000.0 - 1.0).abs() < 1e-6, "Q {q}: f0 {f0}");
            assert!((found_q / q - 1.0).abs() < 1e-6, "Q {q}: {found_q}");
            let damping = damping_for_q(a, q).unwrap();
            assert!((damping / b - 1.0).abs() < 1e-9, "Q {q}: {damping} against {b}");
        }
    }

    #[test]
    fn an_unstable_or_oscillating_loop_has_no_figures() {
        assert!(pole_figures(-2.0, 1.0, 1.0).is_none());
        assert!(pole_figures(-1.9, 1.01, 1.0).is_none());
        assert!(pole_figures(1.0, 0.2, 1.0).is_none());
    }

    #[test]
    fn transfer_function_meets_its_limits() {
        // band-pass: zero at DC; low-pass: C5/C6 at DC; high-pass: zero at DC; notch: zeros on the circle
        let band = Capacitors::from_units(&[0, 80, 35, 35, 0, 11, 1, 1]);
        assert!(band.transfer(Complex::real(1.0)).abs() < 1e-12);
        let low = Capacitors::from_units(&[0, 16, 22, 16, 1, 1, 0, 1]);
        assert!((low.transfer(Complex::real(1.0)).abs() - 1.0).abs() < 1e-12);
        let high = Capacitors::from_units(&[10, 16, 22, 16, 0, 1, 0, 1]);
        assert!(high.transfer(Complex::real(1.0)).abs() < 1e-12);
        let notch = Capacitors::from_units(&[60, 16, 22, 16, 1, 1, 0, 1]);
        let (zero, other) = notch.zeros().unwrap();
        assert!((zero.abs() - 1.0).abs() < 1e-12 && (other.abs() - 1.0).abs() < 1e-12);
    }

    #[test]
    fn every_response_meets_its_specification() {
        for (response, f0, q, gain) in [
            (Response::Bandpass, 10_000.0, 5.0, 0.0),
            (Response::Lowpass, 1000.0, 0.707, 0.0),
            (Response::Highpass, 1000.0, 0.707, 0.0),
            (Response::Notch, 1000.0, 2.0, 0.0),
        ] {
            let spec = spec(response, f0, q, gain);
            let design = search(&spec).unwrap();
            assert!(design.worst_error <= 1.0, "{response:?} {design:?}");
            let [c1, _, _, _, c5, _, c7, c8] = design.units;
            match response {
                Response::Bandpass => assert_eq!((c1, c5, c7), (0, 0, c8)),
                Response::Lowpass => assert_eq!((c1, c5, c7), (0, c8, 0)),
                Response::Highpass => assert_eq!((c5, c7), (0, 0)),
                Response::Notch => assert_eq!((c5, c7), (c8, 0)),
            }
            assert!(c1 > 0 || !matches!(response, Response::Highpass | Response::Notch));
        }
    }

    #[test]
    fn s_domain_formulas_miss_where_the_search_meets() {
        // equation (10) of the reference solved in ideal values with C4 = 50 and Cw = 1,
        // against the exact response: f0 error and gain error at the specified f0
        for (f0, q, f0_error, gain_error_db) in [
            (1000.0, 0.707, 0.0235, 0.000),
            (5000.0, 5.0, 0.0206, -0.063),
            (10_000.0, 5.0, 0.0528, -0.528),
        ] {
            let spec = spec(Response::Bandpass, f0, q, 0.0);
            let w = 2.0 * PI * f0 / spec.clock_hz;
            let c4 = 50.0;
            let c2 = q / w;
            let s_domain = Capacitors {
                c2,
                c3: w * c2 * c4 / q,
                c4,
                c6: w * w * c2 * c4,
                c7: 1.0,
                c8: 1.0,
                ..Capacitors::NONE
            };
            let figures = Figures::of(&s_domain, &spec).unwrap();
            assert!(
                (figures.f0_hz / f0 - 1.0 - f0_error).abs() < 0.0005,
                "{f0} {q}: {figures:?}"
            );
            assert!((figures.gain_db - gain_error_db).abs() < 0.001, "{f0} {q}: {figures:?}");
            assert!(figures.worst_error(&spec) > 1.0);

            let design = search(&spec).unwrap();
            assert!(design.worst_error <= 1.0, "{f0} {q}: {design:?}");
        }
    }

    #[test]
    fn the_unit_limit_holds_at_its_edge() {
        let spec = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        assert_eq!(search_within(&spec, 163).unwrap().total(), 163);
        assert!(matches!(search_within(&spec, 162), Err(SearchError::NoDesign { .. })));
    }

    #[test]
    fn refuses_a_design_past_the_unit_limit() {
        let found = search(&spec(Response::Bandpass, 100.0, 5.0, 0.0));
        assert!(matches!(found, Err(SearchError::NoDesign { .. })), "{found:?}");
    }

    #[test]
    fn ratios_file_names_every_capacitor() {
        let spec = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        let design = search(&spec).unwrap();
        let text = ratios_toml(&spec, &design);
        let parsed: toml::Value = text.parse().unwrap();
        assert_eq!(parsed["units"]["c2"].as_integer(), Some(80));
        assert_eq!(parsed["units"]["total"].as_integer(), Some(163));
        assert!((parsed["capacitance_ff"]["unit"].as_float().unwrap() - 53.045).abs() < 1e-9);
        assert_eq!(parsed["specification"]["response"].as_str(), Some("bandpass"));
        assert!(parsed["response"].get("notch_hz").is_none());
        assert_eq!(parsed["cmfb"]["refresh_units"].as_integer(), Some(1));
        assert!(parsed.get("switch").is_none());
    }

    fn with_full_scale(spec: Specification, full_scale_v: f64, v1_scaling: bool) -> Specification {
        Specification {
            full_scale_v,
            v1_scaling,
            ..spec
        }
    }

    #[test]
    fn v1_of_bp1k_peaks_as_a_hand_calculation_of_the_continuous_band_pass_says() {
        // at f0, V1 over the output is about (1 + Q^2)^1/2 / H0 for C7 = C8, so at 400 mVpp each half
        // of V1 swings about 0.1 V times 26^1/2 = 0.510 V
        let spec = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        let design = search(&spec).unwrap();
        let peak = v1_peak(&design.capacitors(), 0.4).unwrap();
        assert!((peak / (0.1 * 26f64.sqrt()) - 1.0).abs() < 0.02, "{peak}");
        // the peak is the greater of V1 at the end of phase 1 and of phase 2, over the output's peak
        let maps = charge::Model::ideal(design.capacitors()).maps().unwrap();
        let [output, first, second] = [0, 1, 2].map(|which| super::peak(&maps, which).unwrap());
        assert!(first != second);
        assert!((peak - 0.1 * first.max(second) / output).abs() < 1e-12);
        assert!(
            (output - design.capacitors().transfer(gain_point(&spec)).abs()).abs() < 1e-4,
            "{output}"
        );
    }

    #[test]
    fn v1_is_held_to_the_swing_just_either_side_of_it() {
        let base = spec(Response::Bandpass, 1000.0, 5.0, 0.0);
        let peak = v1_peak(&search(&base).unwrap().capacitors(), 0.4).unwrap();
        let largest = 0.4 * V1_SWING_V / peak;
        assert!(design(&with_full_scale(base.clone(), largest * 0.999, false)).is_ok());
        let refused = design(&with_full_scale(base, largest * 1.001, false));
        let Err(SearchError::Clips {
            peak_v,
            largest_full_scale_v,
        }) = refused
        else {
            panic!("{refused:?}");
        };
        assert!(
            peak_v > V1_SWING_V && (largest_full_scale_v / largest - 1.0).abs() < 1e-9,
            "{peak_v} {largest_full_scale_v}"
        );
    }

    #[test]
    fn q10_clips_by_default_and_fits_with_c4_and_c8_scaled() {
        let base = spec(Response::Bandpass, 1000.0, 10.0, 0.0);
        let refused = design(&base);
        let Err(SearchError::Clips {
            peak_v,
            largest_full_scale_v,
        }) = refused
        else {
            panic!("{refused:?}");
        };
        // finding 7: about 1.0 V for each half, and about 220 mVpp fits
        assert!(
            (peak_v - 1.0).abs() < 0.03 && (largest_full_scale_v - 0.22).abs() < 0.01,
            "{peak_v} {largest_full_scale_v}"
        );

        let equal = search(&base).unwrap();
        let scaled = design(&with_full_scale(base.clone(), 0.4, true)).unwrap();
        assert_eq!(scaled.v1_scale, 2);
        assert_eq!(scaled.units[3], 2 * equal.units[3]);
        assert_eq!(scaled.units[7], 2 * equal.units[7]);
        assert_ne!(scaled.units[7], scaled.units[6]);
        assert_eq!(scaled.cw(), equal.cw());
        for (a, b) in [
            (scaled.figures.f0_hz, equal.figures.f0_hz),
            (scaled.figures.q, equal.figures.q),
        ] {
            assert!((a / b - 1.0).abs() < 1e-12, "{a} against {b}");
        }
        let peak = v1_peak(&scaled.capacitors(), 0.4).unwrap();
        assert!(peak <= V1_SWING_V && (peak * 2.0 / peak_v - 1.0).abs() < 1e-9, "{peak}");
        let text = table(&with_full_scale(base, 0.4, true), &scaled);
        assert!(
            text.contains("C4 and C8 are 2 times those of the equal-value design, so C8 differs from C7"),
            "{text}"
        );
    }
}
