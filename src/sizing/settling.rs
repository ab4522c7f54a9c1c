use super::network::{stages, Network, PredictionError, SETTLE_FRACTION};
use super::{tables, Device, OperatingPoint, Sizes};
use crate::gmid::{Library, LutError, Table, VDS, VGS, VSB};
use crate::ratios::linear::solve;

/// Backward-Euler steps of the large-signal model. The recorded step is under a sixtieth of the
/// loop's time constant at every corner of bp1k. Before the full step only the end state counts, so
/// those steps are long. The hold and the record are as long as the settling bench's, which ss needs.
pub const STEP_S: f64 = 5e-9;
const PRESETTLE_STEP_S: f64 = 50e-9;
const PRESETTLE_S: f64 = 20e-6;
const HOLD_S: f64 = 30e-6;
const RECORD_S: f64 = 40e-6;
const NEWTON_ITERATIONS: usize = 60;
const NEWTON_TOLERANCE_V: f64 = 1e-9;
const NEWTON_LIMIT_V: f64 = 0.1;
const PERTURBATION_V: f64 = 1e-6;
// nodes of the large-signal model: both gates, the tail, both first-stage outputs, both nulling
// nodes, both outputs and vcmfb
const NODES: usize = 10;
const GATE: [usize; 2] = [0, 1];
const TAIL: usize = 2;
const FIRST: [usize; 2] = [3, 4];
const NULLING: [usize; 2] = [5, 6];
const OUTPUT: [usize; 2] = [7, 8];
const CONTROL: usize = 9;

/// Drain current of a device from its table, in A. The tables start at 50 mV of drain voltage,
/// so below that the current falls linearly to zero, and a reversed drain voltage reverses it.
fn drain_current(table: &Table, device: &Device, vgs: f64, vds: f64, vsb: f64) -> Result<f64, LutError> {
    let magnitude = vds.abs();
    let lowest = VDS.first();
    let point = table.at(
        device.length_nm,
        vgs.clamp(VGS.first(), VGS.last()),
        magnitude.clamp(lowest, VDS.last()),
        vsb.clamp(VSB.first(), VSB.last()),
    )?;
    let current = point.id_w * device.width_um() * (magnitude / lowest).min(1.0);
    Ok(current.copysign(vds))
}

/// The two-stage OTA in both halves with its capacitors, C2 crossing from each output to the other
/// half's gate, and the CMFB's capacitors on vcmfb, every device from its table.
struct Model<'a> {
    nfet: &'a Table,
    pfet: &'a Table,
    sizes: &'a Sizes,
    vdd: f64,
    vbn: f64,
    /// the nulling pfets' gates, held by the replica stack
    nulling_gate: f64,
    capacitance: [[f64; NODES]; NODES],
}

impl<'a> Model<'a> {
    fn new(
        library: &'a Library,
        point: &OperatingPoint,
        sizes: &'a Sizes,
        network: &Network,
    ) -> Result<Model<'a>, LutError> {
        let (nfet, pfet) = tables(library, &point.corner);
        let s = stages(point, sizes, network);
        let (input, cross, sink) = (&point.input, &point.cross, &point.sink);
        let mut c = [[0.0; NODES]; NODES];
        let mut couple = |a: usize, b: usize, value: f64| {
            c[a][a] += value;
            c[b][b] += value;
            c[a][b] -= value;
            c[b][a] -= value;
        };
        for half in 0..2 {
            let other = 1 - half;
            couple(GATE[half], TAIL, input.cgg - input.cgd);
            couple(GATE[half], FIRST[half], input.cgd);
            couple(OUTPUT[half], GATE[other], network.feedback);
            couple(FIRST[half], OUTPUT[half], s.bridge);
            couple(NULLING[half], OUTPUT[half], s.miller);
            couple(OUTPUT[half], CONTROL, network.sense + sink.cgd);
        }
        couple(FIRST[0], FIRST[1], 2.0 * cross.cgd);
        for half in 0..2 {
            c[GATE[half]][GATE[half]] += network.gate;
            c[FIRST[half]][FIRST[half]] += s.first_cap - 4.0 * cross.cgd - input.cgd + network.first + s.channel;
            c[NULLING[half]][NULLING[half]] += s.channel + network.nulling;
            c[OUTPUT[half]][OUTPUT[half]] += s.output_cap - sink.cgd + network.output;
        }
        c[TAIL][TAIL] += point.tail.cdd;
        c[CONTROL][CONTROL] += 2.0 * (network.control + sink.cgg - sink.cgd);
        Ok(Model {
            nfet,
            pfet,
            sizes,
            vdd: point.corner.vdd,
            vbn: point.tail.vgs,
            nulling_gate: point.replica.gate_v,
            capacitance: c,
        })
    }

    /// Current through the nulling pfet from its Miller side to the first stage. The higher end
    /// is its source. Below the tables' lowest drain voltage the current follows a parabola with
    /// the tables' measured conductance at zero and their current at that voltage, so that the
    /// small-signal resistance is the operating point's.
    fn nulling_current(&self, miller_side: f64, first: f64) -> Result<f64, LutError> {
        let device = &self.sizes.nulling;
        let source = miller_side.max(first);
        let vsg = (source - self.nulling_gate).clamp(VGS.first(), VGS.last());
        let vsd = (miller_side - first).abs();
        let lowest = VDS.first();
        let current = if vsd >= lowest {
            self.pfet.at(device.length_nm, vsg, vsd.min(VDS.last()), 0.0)?.id_w * device.width_um()
        } else {
            let conductance = super::triode_conductance(self.pfet, device, vsg)?;
            let edge = self.pfet.at(device.length_nm, vsg, lowest, 0.0)?.id_w * device.width_um();
            let fraction = vsd / lowest;
            conductance * vsd + (edge - conductance * lowest) * fraction * fraction
        };
        Ok(current.copysign(miller_side - first))
    }

    /// Device currents into every node.
    fn currents(&self, v: &[f64; NODES]) -> Result<[f64; NODES], LutError> {
        let (nfet, pfet, sizes, vdd) = (self.nfet, self.pfet, self.sizes, self.vdd);
        let mut into = [0.0; NODES];
        let tail = v[TAIL];
        into[TAIL] -= drain_current(nfet, &sizes.tail, self.vbn, tail, 0.0)?;
        for half in 0..2 {
            let (x, other, out) = (v[FIRST[half]], v[FIRST[1 - half]], v[OUTPUT[half]]);
            let pair = drain_current(nfet, &sizes.input, v[GATE[half]] - tail, x - tail, tail)?;
            into[TAIL] += pair;
            into[FIRST[half]] -= pair;
            into[FIRST[half]] += drain_current(pfet, &sizes.diode, vdd - x, vdd - x, 0.0)?;
            into[FIRST[half]] += drain_current(pfet, &sizes.cross, vdd - other, vdd - x, 0.0)?;
            into[OUTPUT[half]] += drain_current(pfet, &sizes.output, vdd - x, vdd - out, 0.0)?;
            into[OUTPUT[half]] -= drain_current(nfet, &sizes.sink, v[CONTROL], out, 0.0)?;
            let through = self.nulling_current(v[NULLING[half]], x)?;
            into[FIRST[half]] += through;
            into[NULLING[half]] -= through;
        }
        Ok(into)
    }

    /// Charge balance of one backward-Euler step: what the capacitors take less what flows in,
    /// with `injected` the charge that the step source puts on each node.
    fn residual(
        &self,
        v: &[f64; NODES],
        previous: &[f64; NODES],
        step: f64,
        injected: &[f64; NODES],
    ) -> Result<[f64; NODES], LutError> {
        let into = self.currents(v)?;
        let mut residual = [0.0; NODES];
        for (row, value) in residual.iter_mut().enumerate() {
            let charge: f64 = (0..NODES)
                .map(|column| self.capacitance[row][column] * (v[column] - previous[column]))
                .sum();
            *value = charge - injected[row] - step * into[row];
        }
        Ok(residual)
    }

    fn advance(
        &self,
        previous: &[f64; NODES],
        step: f64,
        injected: &[f64; NODES],
    ) -> Result<[f64; NODES], PredictionError> {
        let mut v = *previous;
        for _ in 0..NEWTON_ITERATIONS {
            let residual = self.residual(&v, previous, step, injected)?;
            let mut jacobian = [[0.0; NODES]; NODES];
            for column in 0..NODES {
                let mut moved = v;
                moved[column] += PERTURBATION_V;
                let shifted = self.residual(&moved, previous, step, injected)?;
                for row in 0..NODES {
                    jacobian[row][column] = (shifted[row] - residual[row]) / PERTURBATION_V;
                }
            }
            let change = solve(jacobian, residual.map(|value| -value));
            let largest = change.iter().fold(0.0f64, |most, value| most.max(value.abs()));
            if !largest.is_finite() {
                break;
            }
            let scale = if largest > NEWTON_LIMIT_V {
                NEWTON_LIMIT_V / largest
            } else {
                1.0
            };
            for (node, delta) in v.iter_mut().zip(change) {
                *node += scale * delta;
            }
            if largest < NEWTON_TOLERANCE_V {
                return Ok(v);
            }
        }
        Err(PredictionError(
            "the large-signal model of OA2 did not converge in a step".into(),
        ))
    }

    fn run(&self, start: [f64; NODES], length: f64, step: f64) -> Result<Vec<[f64; NODES]>, PredictionError> {
        let count = (length / step).round() as usize;
        let mut states = vec![start];
        let quiet = [0.0; NODES];
        for _ in 0..count {
            let next = self.advance(states.last().expect("a start"), step, &quiet)?;
            states.push(next);
        }
        Ok(states)
    }
}

fn differential(state: &[f64; NODES]) -> f64 {
    state[OUTPUT[0]] - state[OUTPUT[1]]
}

/// Time from the start of a step to the last sample outside the band around the final value, by
/// linear interpolation to the band's edge. The last sample stands for the final value, so a record
/// whose last quarter still leaves the band is undecided.
pub fn settling_from(samples: &[f64], step: f64, band: f64) -> Option<f64> {
    let last = *samples.last()?;
    let outside = |value: f64| (value - last).abs() > band;
    let index = samples.iter().rposition(|&value| outside(value))?;
    if 4 * index > 3 * (samples.len() - 1) {
        return None;
    }
    let (before, after) = ((samples[index] - last).abs(), (samples[index + 1] - last).abs());
    let fraction = (before - band) / (before - after);
    Some((index as f64 + fraction) * step)
}

/// The 0.1 % settling time of OA2 in its phase-2 configuration for a full-scale differential step,
/// made as the settling bench makes it: the charge of a step on the bottom plates of C7 and C8.
/// The output is first taken to half the step below the common mode and held there.
pub fn settling_time(
    library: &Library,
    point: &OperatingPoint,
    sizes: &Sizes,
    network: &Network,
    vcm: f64,
    step_v: f64,
) -> Result<f64, PredictionError> {
    let samples = step_response(library, point, sizes, network, vcm, step_v)?;
    settling_from(&samples, STEP_S, SETTLE_FRACTION * step_v).ok_or_else(|| {
        PredictionError(format!(
            "{}: OA2 does not settle within {} us in the large-signal model",
            point.corner.name,
            RECORD_S * 1e6
        ))
    })
}

/// The differential output from the start of the full step on, one sample per STEP_S.
pub fn step_response(
    library: &Library,
    point: &OperatingPoint,
    sizes: &Sizes,
    network: &Network,
    vcm: f64,
    step_v: f64,
) -> Result<Vec<f64>, PredictionError> {
    if !(network.dump > 0.0) {
        return Err(PredictionError(
            "the phase-2 network dumps no charge into OA2's virtual ground".into(),
        ));
    }
    let model = Model::new(library, point, sizes, network)?;
    let mut start = [0.0; NODES];
    for half in 0..2 {
        start[GATE[half]] = vcm;
        start[FIRST[half]] = point.first_stage;
        start[NULLING[half]] = point.first_stage;
        start[OUTPUT[half]] = vcm;
    }
    start[TAIL] = point.tail_node;
    start[CONTROL] = point.vcmfb;
    let settled = *model
        .run(start, PRESETTLE_S, PRESETTLE_STEP_S)?
        .last()
        .expect("a state");

    // a charge into the gate that outp feeds moves outp the other way
    let kick = |state: &[f64; NODES], output_change: f64| -> Result<[f64; NODES], PredictionError> {
        let mut injected = [0.0; NODES];
        let charge = network.feedback * output_change / 2.0;
        injected[GATE[1]] = -charge;
        injected[GATE[0]] = charge;
        model.advance(state, STEP_S, &injected)
    };
    let low = kick(&settled, -step_v / 2.0)?;
    let held = *model.run(low, HOLD_S, PRESETTLE_STEP_S)?.last().expect("a state");
    let stepped = kick(&held, step_v)?;
    let mut record = model.run(stepped, RECORD_S, STEP_S)?;
    record.insert(0, held);
    Ok(record.iter().map(differential).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn settling_is_read_at_the_last_excursion() {
        // 1, 0.5, 0.25 ... around a final 0, band 0.1: the last outside sample is 0.125 at index 3,
        // and the band's edge lies a fifth of the way to 0.0625
        let samples: Vec<f64> = (0..12).map(|k| 0.5f64.powi(k)).chain([0.0]).collect();
        let found = settling_from(&samples, 1.0, 0.1).unwrap();
        assert!((found - 3.4).abs() < 1e-12, "{found}");
        // a record whose last quarter leaves the band is undecided
        assert_eq!(settling_from(&[0.0, 1.0, 1.0, 1.0, 1.0], 1.0, 0.1), Some(0.9));
        assert_eq!(settling_from(&[1.0, 1.0, 1.0, 1.0, 0.0, 1.0], 1.0, 0.1), None);
        assert_eq!(settling_from(&[], 1.0, 0.1), None);
    }
}
