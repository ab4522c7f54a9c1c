use std::f64::consts::PI;

use super::linear::solved;
use super::{Capacitors, Complex};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Node {
    In,
    Gnd,
    V1,
    Vo,
    Vg1,
    Vg2,
}

use Node::{Gnd, In, Vg1, Vg2, Vo, V1};

/// In, V1, Vo, Vg1 and Vg2 at the end of a phase.
const STATE: usize = 5;

const NEWTON_STEPS: usize = 50;

/// (left, right) plate of C1 to C8 in phase 1 and in phase 2, the table of model/zdomain.py.
const PLATES: [[(Node, Node); 2]; 8] = [
    [(In, Vg2), (In, Vg2)],
    [(Vg2, Vo), (Vg2, Vo)],
    [(Vo, Vg1), (Vo, Vg1)],
    [(Vg1, V1), (Vg1, V1)],
    [(In, Vg1), (Gnd, Gnd)],
    [(Vo, Vg1), (Gnd, Gnd)],
    [(In, Gnd), (Gnd, Vg2)],
    [(V1, Gnd), (Gnd, Vg2)],
];

fn place(node: Node) -> Option<usize> {
    match node {
        In => Some(0),
        V1 => Some(1),
        Vo => Some(2),
        Vg1 => Some(3),
        Vg2 => Some(4),
        Gnd => None,
    }
}

/// One OTA of the model: OA1 drives V1 from Vg1, OA2 drives Vo from Vg2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Amplifier {
    /// 1 / DC gain, zero for an ideal OTA
    pub inverse_gain: f64,
    /// the capacitance at its input, in units
    pub input_units: f64,
    /// the share of each phase's step left at the end of phase 1 and of phase 2
    pub unsettled: [f64; 2],
}

impl Amplifier {
    pub const IDEAL: Amplifier = Amplifier {
        inverse_gain: 0.0,
        input_units: 0.0,
        unsettled: [0.0; 2],
    };

    /// An OTA of this DC gain and unity-gain frequency, settling as one pole for `phase_s` in
    /// each phase with the feedback factor that the capacitors give it there.
    pub fn settling(
        capacitors: &Capacitors,
        which: usize,
        gain: f64,
        unity_hz: f64,
        input_units: f64,
        phase_s: f64,
    ) -> Amplifier {
        let mut amplifier = Amplifier {
            inverse_gain: 1.0 / gain,
            input_units,
            unsettled: [0.0; 2],
        };
        for phase in 0..2 {
            let beta = feedback(capacitors, which, phase, input_units);
            amplifier.unsettled[phase] = (-2.0 * PI * unity_hz * beta * phase_s).exp();
        }
        amplifier
    }
}

/// The feedback factor of OA1 (which 0) or OA2 (which 1) in a phase: its feedback capacitor,
/// C4 or C2, over everything on its input.
pub fn feedback(capacitors: &Capacitors, which: usize, phase: usize, input_units: f64) -> f64 {
    let ground = [Vg1, Vg2][which];
    let values = values(capacitors);
    let mut total = input_units;
    for (index, plates) in PLATES.iter().enumerate() {
        let (left, right) = plates[phase];
        if left == ground || right == ground {
            total += values[index];
        }
    }
    values[[3, 1][which]] / total
}

fn values(capacitors: &Capacitors) -> [f64; 8] {
    let c = capacitors;
    [c.c1, c.c2, c.c3, c.c4, c.c5, c.c6, c.c7, c.c8]
}

/// The two integrators through both phases, with charge conserved on each virtual ground.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Model {
    pub capacitors: Capacitors,
    pub amplifiers: [Amplifier; 2],
}

impl Model {
    pub fn ideal(capacitors: Capacitors) -> Model {
        Model {
            capacitors,
            amplifiers: [Amplifier::IDEAL; 2],
        }
    }

    /// Rows of the charge on Vg1 and Vg2 in a phase, over the state at its end, and over the
    /// state at the end of the phase before, whose charge each plate carries over.
    fn charge_rows(&self, phase: usize) -> [([f64; STATE], [f64; STATE]); 2] {
        let values = values(&self.capacitors);
        let previous = 1 - phase;
        let mut rows = [([0.0; STATE], [0.0; STATE]); 2];
        for (row, ground) in [Vg1, Vg2].into_iter().enumerate() {
            let (now, before) = &mut rows[row];
            let input = self.amplifiers[row].input_units;
            now[3 + row] += input;
            before[3 + row] += input;
            for (index, plates) in PLATES.iter().enumerate() {
                let value = values[index];
                let [(left, right), (left_before, right_before)] = [plates[phase], plates[previous]];
                for (plate, other, plate_before, other_before) in [
                    (left, right, left_before, right_before),
                    (right, left, right_before, left_before),
                ] {
                    if plate != ground {
                        continue;
                    }
                    for (node, sign) in [(plate, 1.0), (other, -1.0)] {
                        if let Some(at) = place(node) {
                            now[at] += sign * value;
                        }
                    }
                    for (node, sign) in [(plate_before, 1.0), (other_before, -1.0)] {
                        if let Some(at) = place(node) {
                            before[at] += sign * value;
                        }
                    }
                }
            }
        }
        rows
    }

    /// The state at the end of a phase from the state at the end of the one before and the
    /// input that this phase holds.
    fn phase(&self, phase: usize, before: &[f64; STATE], input: f64) -> Option<[f64; STATE]> {
        let rows = self.charge_rows(phase);
        let held: [f64; 2] = rows.map(|(_, earlier)| earlier.iter().zip(before).map(|(a, b)| a * b).sum());

        // settled: charge on both grounds, and each ground at -1/A of its OTA's output
        let mut matrix = [[0.0; 4]; 4];
        let mut right = [0.0; 4];
        for row in 0..2 {
            let (now, _) = rows[row];
            matrix[row].copy_from_slice(&now[1..]);
            right[row] = held[row] - now[0] * input;
            matrix[2 + row][2 + row] = 1.0;
            matrix[2 + row][row] = self.amplifiers[row].inverse_gain;
        }
        let settled = solved(matrix, right)?;

        // each output covers all but its unsettled share of the step, and the grounds follow
        let outputs: [f64; 2] = std::array::from_fn(|which| {
            let left = self.amplifiers[which].unsettled[phase];
            settled[which] + left * (before[1 + which] - settled[which])
        });
        let mut grounds = [[0.0; 2]; 2];
        let mut rest = [0.0; 2];
        for row in 0..2 {
            let (now, _) = rows[row];
            grounds[row] = [now[3], now[4]];
            rest[row] = held[row] - now[0] * input - now[1] * outputs[0] - now[2] * outputs[1];
        }
        let [vg1, vg2] = solved(grounds, rest)?;
        Some([input, outputs[0], outputs[1], vg1, vg2])
    }

    /// s[n] = F s[n-1] + G x[n] at the end of phase 2, and the map from s[n-1] to the end of the
    /// next phase 1, which holds the input of the phase 2 before it.
    pub fn maps(&self) -> Option<Maps> {
        let mut period = [[0.0; STATE]; STATE];
        let mut first = [[0.0; STATE]; STATE];
        for column in 0..STATE {
            let mut unit = [0.0; STATE];
            unit[column] = 1.0;
            let middle = self.phase(0, &unit, unit[0])?;
            let end = self.phase(1, &middle, 0.0)?;
            for row in 0..STATE {
                first[row][column] = middle[row];
                period[row][column] = end[row];
            }
        }
        let zero = [0.0; STATE];
        let middle = self.phase(0, &zero, 0.0)?;
        let input = self.phase(1, &middle, 1.0)?;
        Some(Maps { period, input, first })
    }

    /// f0 and Q of the complex pole pair of the period map, mapped by s = fc ln z. The pole is
    /// found from the ideal pair of the same capacitors by Newton's method on the
    /// characteristic polynomial.
    pub fn figures(&self, clock_hz: f64) -> Option<(f64, f64)> {
        let coefficients = characteristic(&self.maps()?.period);
        let (p, r) = self.capacitors.pole_polynomial();
        let discriminant = r - p * p / 4.0;
        if discriminant <= 0.0 {
            return None;
        }
        let mut pole = Complex::new(-p / 2.0, discriminant.sqrt());
        for _ in 0..NEWTON_STEPS {
            let (value, slope) = horner(&coefficients, pole);
            if slope.abs() == 0.0 {
                return None;
            }
            let step = value / slope;
            pole = pole - step;
            if step.abs() < 1e-15 {
                break;
            }
        }
        if !(pole.im > 0.0 && pole.abs() < 1.0) {
            return None;
        }
        let s = clock_hz * pole.ln();
        let w0 = s.abs();
        Some((w0 / (2.0 * PI), w0 / (-2.0 * s.re)))
    }

    /// The output at the end of phase 2, and V1 at the end of phase 1 and of phase 2, each over a
    /// held input, at z.
    pub fn transfers(&self, z: Complex) -> Option<[Complex; 3]> {
        self.maps()?.transfers(z)
    }
}

/// The period map of a model, its input column, and the map to the end of phase 1.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Maps {
    period: [[f64; STATE]; STATE],
    input: [f64; STATE],
    first: [[f64; STATE]; STATE],
}

impl Maps {
    /// The output at the end of phase 2, and V1 at the end of phase 1 and of phase 2, each over a
    /// held input, at z.
    pub fn transfers(&self, z: Complex) -> Option<[Complex; 3]> {
        // (I - F / z) S = G
        let mut matrix = [[Complex::real(0.0); STATE]; STATE];
        for row in 0..STATE {
            for column in 0..STATE {
                let identity = if row == column { 1.0 } else { 0.0 };
                matrix[row][column] = Complex::real(identity) - Complex::real(self.period[row][column]) / z;
            }
        }
        let state = solved(matrix, self.input.map(Complex::real))?;
        let phase1_v1 = (0..STATE).fold(Complex::real(0.0), |sum, k| sum + self.first[1][k] * state[k]);
        Some([state[2], phase1_v1, state[1]])
    }
}

/// Coefficients of det(zI - M) = z^N + c1 z^(N-1) + ... + cN, highest first, by Faddeev and LeVerrier.
fn characteristic<const N: usize>(matrix: &[[f64; N]; N]) -> Vec<f64> {
    let mut coefficients = vec![1.0];
    let mut previous = [[0.0; N]; N];
    for (index, row) in previous.iter_mut().enumerate() {
        row[index] = 1.0;
    }
    for k in 1..=N {
        let mut power = [[0.0; N]; N];
        for row in 0..N {
            for column in 0..N {
                power[row][column] = (0..N).map(|m| matrix[row][m] * previous[m][column]).sum();
            }
        }
        let c = -(0..N).map(|i| power[i][i]).sum::<f64>() / k as f64;
        coefficients.push(c);
        for row in 0..N {
            for column in 0..N {
                previous[row][column] = power[row][column] + if row == column { c } else { 0.0 };
            }
        }
    }
    coefficients
}

/// A polynomial and its slope at z.
fn horner(coefficients: &[f64], z: Complex) -> (Complex, Complex) {
    let mut value = Complex::real(0.0);
    let mut slope = Complex::real(0.0);
    for &c in coefficients {
        slope = slope * z + value;
        value = value * z + Complex::real(c);
    }
    (value, slope)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn units(units: [u32; 8]) -> Capacitors {
        Capacitors::from_units(&units)
    }

    const CLOCK_HZ: f64 = 100_000.0;

    // bp1k, a low-pass with C5, a high-pass with C1 and a notch with both
    const DESIGNS: [[u32; 8]; 4] = [
        [0, 80, 35, 35, 0, 11, 1, 1],
        [0, 70, 30, 40, 2, 12, 0, 2],
        [5, 60, 28, 33, 0, 9, 3, 1],
        [4, 64, 30, 36, 2, 10, 0, 2],
    ];

    #[test]
    fn the_ideal_model_gives_the_exact_response_of_the_capacitors() {
        for design in DESIGNS {
            let capacitors = units(design);
            let model = Model::ideal(capacitors);
            let (p, r) = capacitors.pole_polynomial();
            let (f0, q) = super::super::pole_figures(p, r, CLOCK_HZ).unwrap();
            let (model_f0, model_q) = model.figures(CLOCK_HZ).unwrap();
            assert!(
                (model_f0 / f0 - 1.0).abs() < 1e-12,
                "{design:?}: {model_f0} against {f0}"
            );
            assert!((model_q / q - 1.0).abs() < 1e-12, "{design:?}: {model_q} against {q}");
            for angle in [0.0, 0.02, 0.0628, 0.3, PI] {
                let z = Complex::unit(angle);
                let exact = capacitors.transfer(z);
                let [output, _, _] = model.transfers(z).unwrap();
                assert!(
                    (output - exact).abs() < 1e-9 * exact.abs().max(1e-6),
                    "{design:?} at {angle}: {output:?} against {exact:?}"
                );
            }
        }
    }

    #[test]
    fn v1_of_the_ideal_model_is_the_charge_that_c4_integrates() {
        // with C5 absent, vg1 takes -C6 vo in phase 1 and -C3 dvo over the period, and vo holds
        // through phase 1, so at the end of phase 2 C4 V1 (1 - 1/z) = -(C6 / z + C3 (1 - 1/z)) Vo
        let capacitors = units(DESIGNS[0]);
        let model = Model::ideal(capacitors);
        for angle in [0.01, 0.0628, 0.5] {
            let z = Complex::unit(angle);
            let [output, _, v1] = model.transfers(z).unwrap();
            let one = Complex::real(1.0);
            let left = capacitors.c4 * (v1 * (one - one / z));
            let right =
                Complex::real(0.0) - (capacitors.c6 * (output / z) + capacitors.c3 * (output * (one - one / z)));
            assert!(
                (left - right).abs() < 1e-9 * right.abs(),
                "{angle}: {left:?} against {right:?}"
            );
        }
    }

    #[test]
    fn an_unsettled_first_integrator_moves_f0_and_q_as_a_hand_calculation_says() {
        // C8 samples V1 at the end of phase 1 short by a share e of its step -c6 vo (c6 = C6 / C4).
        // The missing charge stays on vg1, C6 leaves with its share g = C6 / (C3 + C4 + C6) of it,
        // and OA1 makes up the rest in phase 2. Carried through the two integrators, the pole
        // polynomial z^2 + (a + b - 2) z + (1 - b) becomes z^2 + (a + b - 2 - a e) z + (1 - b + a e (1 - g))
        let capacitors = units(DESIGNS[0]);
        let (a, b) = (capacitors.loop_gain(), capacitors.damping());
        let share = capacitors.c6 / (capacitors.c3 + capacitors.c4 + capacitors.c6);
        let ideal = Model::ideal(capacitors).figures(CLOCK_HZ).unwrap();
        for unsettled in [1e-3, 1e-2] {
            let mut model = Model::ideal(capacitors);
            model.amplifiers[0].unsettled = [unsettled, 0.0];
            let (f0, q) = model.figures(CLOCK_HZ).unwrap();
            let (hand_f0, hand_q) = super::super::pole_figures(
                a + b - 2.0 - a * unsettled,
                1.0 - b + a * unsettled * (1.0 - share),
                CLOCK_HZ,
            )
            .unwrap();
            let f0_change = f0 / ideal.0 - 1.0;
            let q_change = q / ideal.1 - 1.0;
            let hand_f0_change = hand_f0 / ideal.0 - 1.0;
            let hand_q_change = hand_q / ideal.1 - 1.0;
            assert!(
                f0_change < 0.0 && q_change > 0.0,
                "{unsettled}: f0 {f0_change}, Q {q_change}"
            );
            assert!(
                (f0_change / hand_f0_change - 1.0).abs() < 0.01,
                "{unsettled}: f0 moved {f0_change}, hand {hand_f0_change}"
            );
            assert!(
                (q_change / hand_q_change - 1.0).abs() < 0.01,
                "{unsettled}: Q moved {q_change}, hand {hand_q_change}"
            );
        }
    }

    #[test]
    fn a_finite_gain_lowers_q() {
        let capacitors = units(DESIGNS[0]);
        let ideal = Model::ideal(capacitors).figures(CLOCK_HZ).unwrap();
        let mut model = Model::ideal(capacitors);
        for amplifier in &mut model.amplifiers {
            amplifier.inverse_gain = 1.0 / 3000.0;
            amplifier.input_units = 0.5;
        }
        let (f0, q) = model.figures(CLOCK_HZ).unwrap();
        assert!(q < ideal.1, "{q} against {}", ideal.1);
        assert!((f0 / ideal.0 - 1.0).abs() < 1e-2, "{f0} against {}", ideal.0);
    }

    #[test]
    fn the_feedback_factors_are_those_of_the_capacitors_on_each_input() {
        let capacitors = units(DESIGNS[0]);
        // OA1 has C4 over C3, C4 and C6 in phase 1 and over C3 and C4 in phase 2, OA2 C2 over C2, then over C2, C7 and C8
        assert!((feedback(&capacitors, 0, 0, 0.0) - 35.0 / 81.0).abs() < 1e-12);
        assert!((feedback(&capacitors, 0, 1, 0.0) - 0.5).abs() < 1e-12);
        assert!((feedback(&capacitors, 1, 0, 2.0) - 80.0 / 82.0).abs() < 1e-12);
        assert!((feedback(&capacitors, 1, 1, 0.0) - 80.0 / 82.0).abs() < 1e-12);
    }
}
