use std::fmt;
use std::fmt::Write;

use crate::gmid::{Library, LutError, Point, Table, LENGTHS_NM, VDS, WIDTH_UM};
use crate::layout::microns;
use crate::layout::mim::Mim;
use crate::layout::mos::MosKind;
use crate::ratios::cmfb::CmfbSizes;
use crate::ratios::linear::solve;
use crate::ratios::{Complex, Design};
use crate::spec::corners::Corner;

pub mod bias;
pub mod block;
pub mod network;
pub mod predictions;
pub mod settling;
pub mod switches;

use bias::{BiasError, BiasSizes, Supply};

/// What the OTA must do, from the plan's budgets and the swing that OA1 needs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Requirements {
    pub vcm: f64,
    /// DC gain at the common mode, V/V
    pub gain: f64,
    /// DC gain, V/V, that must hold over the whole swing
    pub swing_gain: f64,
    /// output swing of each half around vcm, V
    pub swing: f64,
    pub tail_a: f64,
    /// current of one output branch, A
    pub branch_a: f64,
    /// whole OTA with its replica stack, A
    pub budget_a: f64,
    /// lowest gm/ID of the input pair, which must stay in weak inversion
    pub input_gm_id: f64,
    /// predicted loop phase margin of OA2 in either phase, degrees
    pub phase_margin_deg: f64,
    /// reference current into the ibias pin, A
    pub ibias_a: f64,
    /// bias branches and IBIAS, A
    pub bias_budget_a: f64,
    /// the whole analog supply, both OTAs, CMFBs, bias and IBIAS, A: the specification's limit
    pub supply_limit_a: f64,
    /// the plan's budget for the 0.1 % settling of OA2, s; the compensation is chosen to settle
    /// fastest, and a sizing that misses the budget is reported, not refused
    pub settling_s: f64,
    /// first-stage currents that the search tries, lowest first
    pub tail_options_a: [f64; 2],
}

impl Default for Requirements {
    fn default() -> Self {
        Requirements {
            vcm: 0.9,
            gain: 1000.0,
            swing_gain: 1000.0,
            swing: 0.55,
            tail_a: 0.4e-6,
            branch_a: 0.4e-6,
            budget_a: 1.5e-6,
            input_gm_id: 20.0,
            phase_margin_deg: 60.0,
            ibias_a: 0.1e-6,
            bias_budget_a: 0.5e-6,
            supply_limit_a: SUPPLY_LIMIT_A,
            settling_s: 3.5e-6,
            tail_options_a: [0.4e-6, 0.6e-6],
        }
    }
}

/// The specification's limit on the analog supply current, A.
pub const SUPPLY_LIMIT_A: f64 = 4.0e-6;

/// The search asks this much more of the gain at the common mode, and of the phase margin, than the
/// requirements do, for what the model leaves out (mismatch, wiring, the CMFB's own devices). The
/// gain at the ends of the swing gets no margin, because there the model reads about 0.75 dB low at ss.
pub const GAIN_MARGIN_DB: f64 = 3.0;
pub const PHASE_MARGIN_MARGIN_DEG: f64 = 10.0;

/// Diode and cross-coupled fingers of each first-stage load. At equal current density the load's
/// differential conductance is a quarter of the diode's gm, and its common-mode one the sum of both.
pub const LOAD_DIODE_FINGERS: usize = 4;
pub const LOAD_CROSS_FINGERS: usize = 3;

/// The input pair is drawn as two-finger units in the order ABBA, so each side has a multiple
/// of four fingers.
pub const PAIR_FINGER_STEP: usize = 4;
/// Lengths of the nulling pfet and its replica, short so that the stack keeps its sink in
/// saturation at ff, where the pfets' threshold is highest.
pub const NULLING_LENGTHS_NM: [i64; 2] = [500, 1000];
const MAX_NULLING_FINGERS: usize = 32;
const MAX_REPLICA_FINGERS: usize = 64;
/// The replica's sink must carry this share of what it carries with its drain at the tail node.
pub const REPLICA_SINK_RATIO: f64 = 0.95;
/// Miller capacitors of one to four cap_mim_m3_1 devices, square, with sides in 0.5 um steps.
const MILLER_COUNTS: std::ops::RangeInclusive<u32> = 1..=4;
const MILLER_SIDE_MIN_NM: i64 = 8000;
const MILLER_SIDE_STEP_NM: i64 = 500;
/// What the compensation sets, and the static search leaves for it.
const COMPENSATION_REQUIREMENTS: [&str; 4] = [
    "phase margin in phase 1",
    "phase margin in phase 2",
    "zero at the crossover",
    "replica headroom",
];
const BISECTION_STEPS: usize = 40;
const OPERATING_POINT_PASSES: usize = 12;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Device {
    pub kind: MosKind,
    /// fingers of the table width, 2 um each
    pub fingers: usize,
    pub length_nm: i64,
}

impl Device {
    pub fn width_um(&self) -> f64 {
        WIDTH_UM * self.fingers as f64
    }

    pub fn gate_area_um2(&self) -> f64 {
        self.width_um() * self.length_nm as f64 / 1000.0
    }
}

/// Sizes of one OTA. Every device but the tail and the replica exists once in each half.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    pub tail: Device,
    pub input: Device,
    pub diode: Device,
    pub cross: Device,
    pub output: Device,
    pub sink: Device,
    /// pfet from the first-stage output to the Miller capacitor, body on the first-stage output
    pub nulling: Device,
    pub replica: Replica,
    /// each half's Miller capacitor is `miller_count` cap_mim_m3_1 devices of this size
    pub miller: Mim,
    pub miller_count: u32,
    /// the unit capacitor of the filter
    pub unit: Mim,
}

/// The stack that biases the nulling pfets' gates, one per OTA: a diode copy of the output pfet
/// from vdda, a diode copy of the nulling pfet with its body on its own source, and one finger of
/// the tail's nfet on vbn that sinks a reference current through both.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Replica {
    pub output: Device,
    pub nulling: Device,
    pub sink: Device,
}

impl Sizes {
    pub fn gate_area_um2(&self) -> f64 {
        let halves = [self.input, self.diode, self.cross, self.output, self.sink, self.nulling]
            .iter()
            .map(Device::gate_area_um2)
            .sum::<f64>();
        let replica = [self.replica.output, self.replica.nulling, self.replica.sink]
            .iter()
            .map(Device::gate_area_um2)
            .sum::<f64>();
        self.tail.gate_area_um2() + 2.0 * halves + replica
    }

    pub fn miller_ff(&self) -> f64 {
        f64::from(self.miller_count) * self.miller.nominal_ff()
    }
}

/// Capacitance on each output of OA2, and its feedback factor, in one phase.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Load {
    pub phase: u8,
    pub load_ff: f64,
    pub feedback: f64,
}

/// The loads of OA2 in both phases, from the capacitor units of a design and of its CMFB. The
/// OTA's own input capacitance, bottom-plate and wiring capacitance are not included.
pub fn oa2_loads(design: &Design, unit: &Mim, cmfb: &CmfbSizes) -> [Load; 2] {
    let [c1, c2, c3, _c4, _c5, c6, c7, c8] = design.units.map(f64::from);
    let unit_ff = unit.nominal_ff();
    // both CMFB capacitors hang on the output in the sense phase, and the load counts them in both
    let cmfb = f64::from(cmfb.load_units());
    // phase 1: C6 hangs on the output, C7 and C8 sample elsewhere
    // phase 2: C7 and C8 dump into the virtual ground, C6 sits at VCM
    let series = |a: f64, b: f64| if a + b > 0.0 { a * b / (a + b) } else { 0.0 };
    let phase1 = Load {
        phase: 1,
        load_ff: unit_ff * (c3 + c6 + cmfb + series(c2, c1)),
        feedback: c2 / (c2 + c1),
    };
    let phase2 = Load {
        phase: 2,
        load_ff: unit_ff * (c3 + cmfb + series(c2, c1 + c7 + c8)),
        feedback: c2 / (c2 + c1 + c7 + c8),
    };
    [phase1, phase2]
}

#[derive(Clone, Debug)]
pub enum SizingError {
    Table(LutError),
    Bias(BiasError),
    /// no candidate meets every requirement; the best one's misses
    Unmet(Vec<Miss>),
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            SizingError::Table(error) => write!(f, "{error}"),
            SizingError::Bias(error) => write!(f, "{error}"),
            SizingError::Unmet(misses) => {
                let names: Vec<String> = misses.iter().map(|miss| miss.to_string()).collect();
                write!(
                    f,
                    "no OTA sizing meets every requirement, the closest misses {}",
                    names.join("; ")
                )
            }
        }
    }
}

impl From<LutError> for SizingError {
    fn from(error: LutError) -> Self {
        SizingError::Table(error)
    }
}

/// One requirement that a sizing misses at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub requirement: &'static str,
    pub corner: String,
    pub found: String,
    pub needed: String,
}

impl fmt::Display for Miss {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{} at {}: {}, needs {}",
            self.requirement, self.corner, self.found, self.needed
        )
    }
}

/// Bias of one device: the voltages it sees and the small-signal values there.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gm_id: f64,
    /// F, for the whole device
    pub cgg: f64,
    pub cgd: f64,
    pub cdd: f64,
}

fn bias(table: &Table, device: &Device, vgs: f64, vds: f64, vsb: f64) -> Result<Bias, LutError> {
    let point: Point = table.at(device.length_nm, vgs, vds, vsb)?;
    let width = device.width_um();
    let id = point.id_w * width;
    Ok(Bias {
        vgs,
        vds,
        vsb,
        id,
        gm: point.gm_id * id,
        gds: point.gds_id * id,
        gm_id: point.gm_id,
        cgg: point.cgg_w * width,
        cgd: point.cgd_w * width,
        cdd: point.cdd_w * width,
    })
}

/// The lowest value in [low, high] where an increasing function reaches a target, by a fixed count of
/// halvings.
pub(crate) fn bisect(
    mut low: f64,
    mut high: f64,
    target: f64,
    mut value: impl FnMut(f64) -> Result<f64, LutError>,
) -> Result<f64, LutError> {
    for _ in 0..BISECTION_STEPS {
        let middle = 0.5 * (low + high);
        if value(middle)? < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// Operating point and small-signal figures of one sizing at one corner, at the common mode.
#[derive(Clone, Debug, PartialEq)]
pub struct OperatingPoint {
    pub corner: Corner,
    pub tail_node: f64,
    pub first_stage: f64,
    pub vcmfb: f64,
    pub tail: Bias,
    pub input: Bias,
    pub diode: Bias,
    pub cross: Bias,
    pub output: Bias,
    pub sink: Bias,
    pub first_gain: f64,
    pub second_gain: f64,
    /// tail, both output branches and the replica stack
    pub supply_a: f64,
    pub replica: ReplicaPoint,
    /// the nulling pfet at zero drain voltage: its resistance, ohm, and channel capacitance, F
    pub nulling_ohm: f64,
    pub nulling_cap: f64,
}

/// Operating point of the replica stack.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReplicaPoint {
    pub current_a: f64,
    /// between the two diodes, near the first stage's common mode
    pub upper_v: f64,
    /// the nulling pfets' gates
    pub gate_v: f64,
    /// the sink's current over what it carries with its drain at the tail node
    pub sink_ratio: f64,
}

impl OperatingPoint {
    pub fn gain(&self) -> f64 {
        self.first_gain * self.second_gain
    }
}

pub(crate) fn tables<'a>(library: &'a Library, corner: &Corner) -> (&'a Table, &'a Table) {
    (
        library.table(MosKind::Nfet, &corner.name),
        library.table(MosKind::Pfet, &corner.name),
    )
}

/// Source-gate voltage of the first-stage load, a diode at its share of half the tail current.
fn load_vsg(pfet: &Table, sizes: &Sizes, half_a: f64) -> Result<f64, LutError> {
    let load = Device {
        fingers: sizes.diode.fingers + sizes.cross.fingers,
        ..sizes.diode
    };
    diode_vgs(pfet, &load, half_a)
}

pub fn operating_point(
    library: &Library,
    corner: &Corner,
    sizes: &Sizes,
    requirements: &Requirements,
) -> Result<OperatingPoint, LutError> {
    let (nfet, pfet) = tables(library, corner);
    let vdd = corner.vdd;
    let vcm = requirements.vcm;
    let half = requirements.tail_a / 2.0;

    // first stage: the loads set its common mode, the input pair the tail node
    let vsg = load_vsg(pfet, sizes, half)?;
    let first_stage = vdd - vsg;
    let mut tail_node = 0.3;
    let density = half / sizes.input.width_um();
    for _ in 0..OPERATING_POINT_PASSES {
        let vds = (first_stage - tail_node).max(0.05);
        let vsb = tail_node.clamp(0.0, 1.2);
        let vgs = bisect(0.0, 2.0, density, |vgs| {
            Ok(nfet.at(sizes.input.length_nm, vgs, vds, vsb)?.id_w)
        })?;
        tail_node = vcm - vgs;
    }
    let input = bias(nfet, &sizes.input, vcm - tail_node, first_stage - tail_node, tail_node)?;
    let tail_density = requirements.tail_a / sizes.tail.width_um();
    let tail_vgs = bisect(0.0, 2.0, tail_density, |vgs| {
        Ok(nfet.at(sizes.tail.length_nm, vgs, tail_node.max(0.05), 0.0)?.id_w)
    })?;
    let tail = bias(nfet, &sizes.tail, tail_vgs, tail_node, 0.0)?;
    let diode = bias(pfet, &sizes.diode, vsg, vsg, 0.0)?;
    let cross = bias(pfet, &sizes.cross, vsg, vsg, 0.0)?;

    // output stage: the pfet mirrors the load, the CMFB sets the sink to carry the same current
    let output = bias(pfet, &sizes.output, vsg, vdd - vcm, 0.0)?;
    let sink_density = output.id / sizes.sink.width_um();
    let vcmfb = bisect(0.0, 2.0, sink_density, |vgs| {
        Ok(nfet.at(sizes.sink.length_nm, vgs, vcm, 0.0)?.id_w)
    })?;
    let sink = bias(nfet, &sizes.sink, vcmfb, vcm, 0.0)?;

    let first_gain = input.gm / (diode.gm - cross.gm + input.gds + diode.gds + cross.gds);
    let second_gain = output.gm / (output.gds + sink.gds);
    let replica = replica_point(library, corner, sizes, tail.vgs, tail_node)?;
    let (nulling_ohm, nulling_cap) = nulling_resistance(pfet, &sizes.nulling, first_stage - replica.gate_v)?;
    Ok(OperatingPoint {
        corner: corner.clone(),
        tail_node,
        first_stage,
        vcmfb,
        tail,
        input,
        diode,
        cross,
        output,
        sink,
        first_gain,
        second_gain,
        supply_a: requirements.tail_a + 2.0 * output.id + replica.current_a,
        replica,
        nulling_ohm,
        nulling_cap,
    })
}

/// Resistance of the nulling pfet at zero drain voltage and its channel capacitance. Its body is
/// on its source, the first-stage output.
pub(crate) fn nulling_resistance(pfet: &Table, nulling: &Device, vsg: f64) -> Result<(f64, f64), LutError> {
    let conductance = triode_conductance(pfet, nulling, vsg)?;
    let first = pfet.at(nulling.length_nm, vsg, VDS.first(), 0.0)?;
    Ok((1.0 / conductance, first.cgg_w * nulling.width_um()))
}

/// Drain conductance at zero drain voltage, S, with the body on the source.
pub(crate) fn triode_conductance(table: &Table, device: &Device, vgs: f64) -> Result<f64, LutError> {
    Ok(table.at(device.length_nm, vgs, VDS.first(), 0.0)?.g0_w * device.width_um())
}

/// Gate voltage of a diode-connected device that carries `current` with its source at 0 V and its
/// body on its source.
fn diode_vgs(table: &Table, device: &Device, current: f64) -> Result<f64, LutError> {
    let density = current / device.width_um();
    bisect(0.0, 2.0, density, |vgs| {
        Ok(table.at(device.length_nm, vgs, vgs.max(VDS.first()), 0.0)?.id_w)
    })
}

/// The replica stack's current and node voltages. The sink's drain is the nulling gate, so the
/// two are found together: the gate voltage is the one at which the sink's current puts the
/// stack's lower end there.
pub fn replica_point(
    library: &Library,
    corner: &Corner,
    sizes: &Sizes,
    vbn: f64,
    tail_node: f64,
) -> Result<ReplicaPoint, LutError> {
    let (nfet, pfet) = tables(library, corner);
    let vdd = corner.vdd;
    let replica = &sizes.replica;
    let sink_current = |drain: f64| -> Result<f64, LutError> {
        Ok(nfet
            .at(replica.sink.length_nm, vbn, drain.clamp(VDS.first(), VDS.last()), 0.0)?
            .id_w
            * replica.sink.width_um())
    };
    let lower_end = |gate: f64| -> Result<f64, LutError> {
        let current = sink_current(gate)?;
        let upper = vdd - diode_vgs(pfet, &replica.output, current)?;
        Ok(upper - diode_vgs(pfet, &replica.nulling, current)?)
    };
    // the stack's lower end falls as the gate rises, so their difference rises
    let gate_v = bisect(VDS.first(), vdd, 0.0, |gate| Ok(gate - lower_end(gate)?))?;
    let current_a = sink_current(gate_v)?;
    Ok(ReplicaPoint {
        current_a,
        upper_v: vdd - diode_vgs(pfet, &replica.output, current_a)?,
        gate_v,
        sink_ratio: current_a / sink_current(tail_node)?,
    })
}

/// Gain of the common-mode loop that holds the output common mode, as in the ota bench.
pub const COMMON_MODE_LOOP_GAIN: f64 = 1000.0;

/// Differential DC gain of the whole circuit, both halves and the tail node, from the small-signal
/// values of each device. The halves may be biased apart, so the output stage of each has its own
/// figures. The common-mode loop holds the output common mode and moves both sink gates together.
fn differential_gain(point: &OperatingPoint, outputs: [(&Bias, &Bias); 2]) -> f64 {
    let (input, diode, cross, tail) = (&point.input, &point.diode, &point.cross, &point.tail);
    // unknowns: tail node, xa, xb, outp, outn, sink gate; the input is +1/2 on inp and -1/2 on inn
    let mut a = [[0.0f64; 6]; 6];
    let mut b = [0.0f64; 6];
    let (t, first, out, gate) = (0, [1, 2], [3, 4], 5);
    for half in 0..2 {
        let sign = if half == 0 { 0.5 } else { -0.5 };
        let x = first[half];
        let other = first[1 - half];
        // input pair current from x to the tail node
        let pair = |a: &mut [[f64; 6]; 6], row: usize, direction: f64| {
            a[row][t] -= direction * (input.gm + input.gds);
            a[row][x] += direction * input.gds;
        };
        pair(&mut a, x, 1.0);
        b[x] -= input.gm * sign;
        pair(&mut a, t, -1.0);
        b[t] += input.gm * sign;
        // diode and cross-coupled load into x
        a[x][x] += diode.gm + diode.gds + cross.gds;
        a[x][other] += cross.gm;
        // output stage of this half
        let (output, sink) = outputs[half];
        let o = out[half];
        a[o][x] += output.gm;
        a[o][o] += output.gds + sink.gds;
        a[o][gate] += sink.gm;
    }
    a[t][t] += tail.gds;
    a[gate][gate] = 1.0;
    a[gate][out[0]] = -0.5 * COMMON_MODE_LOOP_GAIN;
    a[gate][out[1]] = -0.5 * COMMON_MODE_LOOP_GAIN;
    let v = solve(a, b);
    v[out[0]] - v[out[1]]
}

/// Differential DC gain with the outputs held at vcm + swing and vcm - swing. The CMFB sets one
/// gate voltage for both sinks, and the first stage moves its outputs apart until each output
/// pfet carries what its sink does. The first stage keeps its figures at the common mode.
pub fn gain_at_swing(
    library: &Library,
    point: &OperatingPoint,
    sizes: &Sizes,
    requirements: &Requirements,
    swing: f64,
) -> Result<f64, LutError> {
    let (nfet, pfet) = tables(library, &point.corner);
    let vdd = point.corner.vdd;
    let vsg = vdd - point.first_stage;
    let outputs = [requirements.vcm + swing, requirements.vcm - swing];
    // an output closer to a rail than the tables reach leaves the gain unknown there
    let lowest = crate::gmid::VDS.first();
    if outputs.iter().any(|&out| out < lowest || vdd - out < lowest) {
        return Ok(f64::NAN);
    }

    let needed_vsg = |vcmfb: f64, out: f64| -> Result<f64, LutError> {
        let current = nfet.at(sizes.sink.length_nm, vcmfb, out, 0.0)?.id_w * sizes.sink.width_um();
        let density = current / sizes.output.width_um();
        bisect(0.0, 2.0, density, |vsg| {
            Ok(pfet.at(sizes.output.length_nm, vsg, vdd - out, 0.0)?.id_w)
        })
    };
    let vcmfb = bisect(0.0, 2.0, 2.0 * vsg, |vcmfb| {
        Ok(needed_vsg(vcmfb, outputs[0])? + needed_vsg(vcmfb, outputs[1])?)
    })?;

    let mut stages = Vec::new();
    for out in outputs {
        let gate = needed_vsg(vcmfb, out)?;
        stages.push((
            bias(pfet, &sizes.output, gate, vdd - out, 0.0)?,
            bias(nfet, &sizes.sink, vcmfb, out, 0.0)?,
        ));
    }
    Ok(differential_gain(
        point,
        [(&stages[0].0, &stages[0].1), (&stages[1].0, &stages[1].1)],
    ))
}

/// The largest swing of each half at which the gain still reaches the requirement.
pub fn largest_swing(
    library: &Library,
    point: &OperatingPoint,
    sizes: &Sizes,
    requirements: &Requirements,
) -> Result<f64, LutError> {
    let reach = (point.corner.vdd - requirements.vcm).min(requirements.vcm) - 0.05;
    if gain_at_swing(library, point, sizes, requirements, 0.0)? < requirements.swing_gain {
        return Ok(0.0);
    }
    // the gain falls with the swing, so bisect on its negative
    bisect(0.0, reach, -requirements.swing_gain, |swing| {
        Ok(-gain_at_swing(library, point, sizes, requirements, swing)?)
    })
}

/// Loop of OA2 in one phase: unity-gain frequency in Hz and phase margin in degrees.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Loop {
    pub phase: u8,
    pub load_ff: f64,
    pub feedback: f64,
    pub unity_hz: f64,
    pub phase_margin_deg: f64,
    /// 0.1 % settling after a small step, s
    pub settling_s: f64,
}

/// Element values of the differential half-circuit at an operating point, in S and F.
#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) struct Stages {
    pub first_conductance: f64,
    pub first_cap: f64,
    /// gate-drain capacitance of the output pfet, from the first stage to the output
    pub bridge: f64,
    /// drain capacitance of the output pfet and the sink
    pub output_cap: f64,
    pub output_conductance: f64,
    pub miller: f64,
    pub nulling: f64,
    /// the nulling pfet's channel capacitance goes to its gate, half at each end; both halves'
    /// gates share the replica's node, which the differential signal leaves still
    pub channel: f64,
}

impl Stages {
    pub fn new(point: &OperatingPoint, sizes: &Sizes) -> Stages {
        Stages {
            first_conductance: point.diode.gm - point.cross.gm + point.input.gds + point.diode.gds + point.cross.gds,
            first_cap: point.input.cdd
                + point.diode.cgg
                + point.diode.cdd
                + point.cross.cgg
                + point.cross.cdd
                + 2.0 * point.cross.cgd
                + point.output.cgg
                - point.output.cgd,
            bridge: point.output.cgd,
            output_cap: point.output.cdd + point.sink.cdd,
            output_conductance: point.output.gds + point.sink.gds,
            miller: f64::from(sizes.miller_count) * sizes.miller.ff_at(point.corner.cap) * 1e-15,
            nulling: 1.0 / point.nulling_ohm,
            channel: 0.5 * point.nulling_cap,
        }
    }
}

/// Half-circuit of the two stages with the nulling resistor and the Miller capacitor, solved at
/// one frequency for the output per unit of differential input.
fn open_loop(point: &OperatingPoint, sizes: &Sizes, load_ff: f64, omega: f64) -> Complex {
    let j = |value: f64| Complex::new(0.0, value);
    let stages = Stages::new(point, sizes);
    let Stages {
        first_conductance,
        first_cap,
        bridge,
        miller,
        nulling,
        channel,
        ..
    } = stages;
    let output_cap = load_ff * 1e-15 + stages.output_cap;

    // nodes x (first stage), z (between the nulling resistor and Cc), o (output)
    let a = [
        [
            Complex::real(first_conductance + nulling) + j(omega * (first_cap + bridge + channel)),
            Complex::real(-nulling),
            j(-omega * bridge),
        ],
        [
            Complex::real(-nulling),
            Complex::real(nulling) + j(omega * (miller + channel)),
            j(-omega * miller),
        ],
        [
            Complex::real(point.output.gm) + j(-omega * bridge),
            j(-omega * miller),
            Complex::real(stages.output_conductance) + j(omega * (output_cap + miller + bridge)),
        ],
    ];
    let b = [Complex::real(-point.input.gm), Complex::real(0.0), Complex::real(0.0)];
    solve(a, b)[2]
}

/// Steps per decade of the frequency scan, from 1 Hz to 1 GHz, and halvings at the crossing.
const SCAN_STEPS_PER_DECADE: usize = 50;
const CROSSING_STEPS: usize = 30;

pub fn loop_figures(point: &OperatingPoint, sizes: &Sizes, load: &Load) -> Loop {
    let (unity_hz, phase_margin_deg) = loop_margin(point, sizes, load);
    Loop {
        phase: load.phase,
        load_ff: load.load_ff,
        feedback: load.feedback,
        unity_hz,
        phase_margin_deg,
        settling_s: small_step_settling(point, sizes, load),
    }
}

/// The left-half-plane zero of the Miller capacitor and the nulling pfet, 1 / (2 pi Cc (Rz - 1/gm6)),
/// at the corner's spread of the capacitor models. A nulling resistance under 1/gm6 puts the zero
/// in the right half plane, which gives a negative frequency.
pub fn miller_zero_hz(point: &OperatingPoint, sizes: &Sizes) -> f64 {
    miller_zero(point, &Stages::new(point, sizes))
}

/// The same zero with the Miller capacitance of `stages`, which the predictions give its plate
/// fringe.
pub(crate) fn miller_zero(point: &OperatingPoint, stages: &Stages) -> f64 {
    1.0 / (2.0 * std::f64::consts::PI * stages.miller * (point.nulling_ohm - 1.0 / point.output.gm))
}

/// A load of unit capacitors at the corner's spread of the capacitor models, fF.
fn load_at(load: &Load, sizes: &Sizes, point: &OperatingPoint) -> f64 {
    load.load_ff * sizes.unit.spread_ratio(point.corner.cap)
}

fn loop_margin(point: &OperatingPoint, sizes: &Sizes, load: &Load) -> (f64, f64) {
    let feedback = load.feedback;
    let load_ff = load_at(load, sizes, point);
    unity_crossing(|hz| feedback * open_loop(point, sizes, load_ff, 2.0 * std::f64::consts::PI * hz))
}

/// Steps of the small-step response and the length of its record.
const RESPONSE_STEP_S: f64 = 5e-9;
const RESPONSE_S: f64 = 40e-6;

/// 0.1 % settling of the half circuit in its feedback loop after a small step at the input, by
/// backward Euler on the elements of the operating point. A loop that does not settle within the
/// record gives infinity.
pub fn small_step_settling(point: &OperatingPoint, sizes: &Sizes, load: &Load) -> f64 {
    let s = Stages::new(point, sizes);
    let output_cap = load_at(load, sizes, point) * 1e-15 + s.output_cap;
    let transconductance = point.input.gm;
    // nodes x, z and o, with the input less the fed-back output on the pair
    let conductance = [
        [
            s.first_conductance + s.nulling,
            -s.nulling,
            -transconductance * load.feedback,
        ],
        [-s.nulling, s.nulling, 0.0],
        [point.output.gm, 0.0, s.output_conductance],
    ];
    let capacitance = [
        [s.first_cap + s.bridge + s.channel, 0.0, -s.bridge],
        [0.0, s.miller + s.channel, -s.miller],
        [-s.bridge, -s.miller, output_cap + s.miller + s.bridge],
    ];
    let drive = [-transconductance, 0.0, 0.0];
    let final_value = solve(conductance, drive)[2];
    let mut matrix = conductance;
    for row in 0..3 {
        for column in 0..3 {
            matrix[row][column] += capacitance[row][column] / RESPONSE_STEP_S;
        }
    }
    let mut state = [0.0; 3];
    let mut samples = vec![0.0];
    for _ in 0..(RESPONSE_S / RESPONSE_STEP_S).round() as usize {
        let mut right = drive;
        for row in 0..3 {
            right[row] += (0..3)
                .map(|column| capacitance[row][column] * state[column] / RESPONSE_STEP_S)
                .sum::<f64>();
        }
        state = solve(matrix, right);
        samples.push(state[2]);
    }
    if !final_value.is_finite() || !((samples[samples.len() - 1] - final_value).abs() <= 1e-4 * final_value.abs()) {
        return f64::INFINITY;
    }
    settling::settling_from(&samples, RESPONSE_STEP_S, network::SETTLE_FRACTION * final_value.abs())
        .unwrap_or(f64::INFINITY)
}

/// The first frequency from 1 Hz up to 1 GHz where a loop gain falls through unity, and the phase
/// margin there. A loop that never crosses gives 0 Hz and 180 degrees.
pub(crate) fn unity_crossing(gain: impl Fn(f64) -> Complex) -> (f64, f64) {
    // the phase is unwrapped step by step so that it falls continuously from 0
    let turn = |from: Complex, to: Complex| {
        let change = (to / from).arg().to_degrees();
        if change > 180.0 {
            change - 360.0
        } else {
            change
        }
    };
    let mut previous_hz = 1.0;
    let mut previous = gain(previous_hz);
    let mut phase = previous.arg().to_degrees();
    for step in 1..=9 * SCAN_STEPS_PER_DECADE {
        let hz = 10f64.powf(step as f64 / SCAN_STEPS_PER_DECADE as f64);
        let value = gain(hz);
        if previous.abs() >= 1.0 && value.abs() < 1.0 {
            let (mut low, mut high) = (previous_hz.ln(), hz.ln());
            for _ in 0..CROSSING_STEPS {
                let middle = 0.5 * (low + high);
                if gain(middle.exp()).abs() >= 1.0 {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            let crossing = (0.5 * (low + high)).exp();
            return (crossing, 180.0 + phase + turn(previous, gain(crossing)));
        }
        phase += turn(previous, value);
        previous = value;
        previous_hz = hz;
    }
    (0.0, 180.0)
}

/// Every figure of one sizing at every corner.
#[derive(Clone, Debug)]
pub struct Evaluation {
    pub sizes: Sizes,
    /// what it was sized for, with the first-stage current that the search chose
    pub requirements: Requirements,
    /// the bias cell that serves this OTA, or why it can't
    pub bias: Result<BiasSizes, BiasError>,
    pub corners: Vec<CornerFigures>,
}

#[derive(Clone, Debug)]
pub struct CornerFigures {
    pub point: OperatingPoint,
    pub swing_gain: f64,
    pub largest_swing: f64,
    pub loops: [Loop; 2],
    /// the biquad's analog supply, where the bias cell can be sized
    pub supply: Option<Supply>,
}

pub fn evaluate(
    library: &Library,
    corners: &[Corner],
    sizes: &Sizes,
    loads: &[Load; 2],
    requirements: &Requirements,
) -> Result<Evaluation, LutError> {
    evaluate_corners(library, corners, sizes, Some(loads), requirements)
}

/// Without loads only the operating points and the gain at the swing are found, which is what the
/// device search needs, and the loops and the largest swing are left idle.
fn evaluate_corners(
    library: &Library,
    corners: &[Corner],
    sizes: &Sizes,
    loads: Option<&[Load; 2]>,
    requirements: &Requirements,
) -> Result<Evaluation, LutError> {
    let idle = Loop {
        phase: 0,
        load_ff: 0.0,
        feedback: 0.0,
        unity_hz: 0.0,
        phase_margin_deg: 0.0,
        settling_s: 0.0,
    };
    let bias = bias::bias_sizes(sizes, requirements);
    let mut figures = Vec::new();
    for corner in corners {
        let point = operating_point(library, corner, sizes, requirements)?;
        let swing_gain = gain_at_swing(library, &point, sizes, requirements, requirements.swing)?;
        let (largest_swing, loops) = match loads {
            Some(loads) => (
                largest_swing(library, &point, sizes, requirements)?,
                [
                    loop_figures(&point, sizes, &loads[0]),
                    loop_figures(&point, sizes, &loads[1]),
                ],
            ),
            None => (requirements.swing, [idle, idle]),
        };
        let supply = match &bias {
            Ok(bias) => Some(bias::supply(library, &point, bias, requirements)?),
            Err(_) => None,
        };
        figures.push(CornerFigures {
            point,
            swing_gain,
            largest_swing,
            loops,
            supply,
        });
    }
    Ok(Evaluation {
        sizes: *sizes,
        requirements: *requirements,
        bias,
        corners: figures,
    })
}

fn decibels(gain: f64) -> f64 {
    20.0 * gain.log10()
}

/// Every requirement that the evaluation misses, at every corner.
pub fn check(evaluation: &Evaluation, requirements: &Requirements) -> Vec<Miss> {
    let mut misses = Vec::new();
    if let Err(error) = &evaluation.bias {
        misses.push(Miss {
            requirement: "bias cell",
            corner: "every corner".into(),
            found: error.0.clone(),
            needed: "a bias cell for the OTA".into(),
        });
    }
    let mut miss = |requirement, corner: &Corner, found: String, needed: String| {
        misses.push(Miss {
            requirement,
            corner: corner.name.clone(),
            found,
            needed,
        })
    };
    for figures in &evaluation.corners {
        let point = &figures.point;
        let corner = &point.corner;
        if let Some(supply) = &figures.supply {
            if !(supply.bias_a() <= requirements.bias_budget_a) {
                miss(
                    "bias budget",
                    corner,
                    format!("{:.3} uA", supply.bias_a() * 1e6),
                    format!("at most {:.3} uA", requirements.bias_budget_a * 1e6),
                );
            }
            if !(supply.total_a() <= requirements.supply_limit_a) {
                miss(
                    "analog supply",
                    corner,
                    format!("{:.3} uA", supply.total_a() * 1e6),
                    format!("at most {:.3} uA", requirements.supply_limit_a * 1e6),
                );
            }
        }
        if !(point.gain() >= requirements.gain) {
            miss(
                "gain",
                corner,
                format!("{:.1} dB", decibels(point.gain())),
                format!("{:.1} dB", decibels(requirements.gain)),
            );
        }
        if !(figures.swing_gain >= requirements.swing_gain) {
            miss(
                "swing",
                corner,
                if figures.swing_gain.is_nan() {
                    format!(
                        "±{} V reaches past the tables' lowest drain voltage",
                        requirements.swing
                    )
                } else {
                    format!("{:.1} dB at ±{} V", decibels(figures.swing_gain), requirements.swing)
                },
                format!("{:.1} dB over the swing", decibels(requirements.swing_gain)),
            );
        }
        if !(point.output.id <= requirements.branch_a) {
            miss(
                "output branch current",
                corner,
                format!("{:.3} uA", point.output.id * 1e6),
                format!("at most {:.3} uA", requirements.branch_a * 1e6),
            );
        }
        if !(point.supply_a <= requirements.budget_a) {
            miss(
                "current budget",
                corner,
                format!("{:.3} uA", point.supply_a * 1e6),
                format!("at most {:.3} uA", requirements.budget_a * 1e6),
            );
        }
        if !(point.input.gm_id >= requirements.input_gm_id) {
            miss(
                "input pair in weak inversion",
                corner,
                format!("gm/ID {:.1} /V", point.input.gm_id),
                format!("at least {:.1} /V", requirements.input_gm_id),
            );
        }
        for figures in &figures.loops {
            if !(figures.phase_margin_deg >= requirements.phase_margin_deg) || figures.unity_hz <= 0.0 {
                miss(
                    if figures.phase == 1 {
                        "phase margin in phase 1"
                    } else {
                        "phase margin in phase 2"
                    },
                    corner,
                    format!("{:.1} deg", figures.phase_margin_deg),
                    format!("at least {:.1} deg", requirements.phase_margin_deg),
                );
            }
        }
        let crossover = figures.loops.iter().map(|figures| figures.unity_hz).fold(0.0, f64::max);
        if crossover > 0.0 {
            let zero = miller_zero_hz(point, &evaluation.sizes);
            if !(zero >= crossover) {
                miss(
                    "zero at the crossover",
                    corner,
                    format!(
                        "the zero at {:.1} kHz, the crossover at {:.1} kHz",
                        zero / 1e3,
                        crossover / 1e3
                    ),
                    "the zero at or above the crossover".into(),
                );
            }
        }
        if !(point.replica.sink_ratio >= REPLICA_SINK_RATIO) {
            miss(
                "replica headroom",
                corner,
                format!(
                    "the sink carries {:.1} % with its drain at {:.3} V",
                    point.replica.sink_ratio * 100.0,
                    point.replica.gate_v
                ),
                format!("at least {:.0} %", REPLICA_SINK_RATIO * 100.0),
            );
        }
    }
    misses
}

/// What the search holds each candidate to: the requirements with their margins.
pub fn with_margins(requirements: &Requirements) -> Requirements {
    Requirements {
        gain: requirements.gain * 10f64.powf(GAIN_MARGIN_DB / 20.0),
        phase_margin_deg: requirements.phase_margin_deg + PHASE_MARGIN_MARGIN_DEG,
        ..*requirements
    }
}

/// Candidate devices of the first stage and output stage, before the compensation is chosen.
fn candidates(unit: &Mim, tail_units: usize) -> Vec<Sizes> {
    let device = |kind, fingers, length_nm| Device {
        kind,
        fingers,
        length_nm,
    };
    let mut found = Vec::new();
    for &input_length in &LENGTHS_NM[..3] {
        for input_fingers in (PAIR_FINGER_STEP..=3 * PAIR_FINGER_STEP).step_by(PAIR_FINGER_STEP) {
            for &load_length in &LENGTHS_NM[1..4] {
                for scale in 1..=2 {
                    for &sink_length in &LENGTHS_NM[2..] {
                        for &tail_length in &LENGTHS_NM[3..] {
                            let diode = device(MosKind::Pfet, LOAD_DIODE_FINGERS * scale, load_length);
                            let cross = device(MosKind::Pfet, LOAD_CROSS_FINGERS * scale, load_length);
                            let load_fingers = diode.fingers + cross.fingers;
                            // each output branch carries up to twice half the tail current
                            let output = device(MosKind::Pfet, 2 * load_fingers, load_length);
                            let tail = device(MosKind::Nfet, tail_units, tail_length);
                            let nulling = device(MosKind::Pfet, 1, NULLING_LENGTHS_NM[0]);
                            found.push(Sizes {
                                tail,
                                input: device(MosKind::Nfet, input_fingers, input_length),
                                diode,
                                cross,
                                output,
                                sink: device(MosKind::Nfet, 1, sink_length),
                                nulling,
                                replica: Replica {
                                    output: Device { fingers: 1, ..output },
                                    nulling,
                                    sink: Device { fingers: 1, ..tail },
                                },
                                miller: *unit,
                                miller_count: 1,
                                unit: *unit,
                            });
                        }
                    }
                }
            }
        }
    }
    found
}

/// Static checks at every corner, everything but what the compensation sets.
fn static_misses(evaluation: &Evaluation, requirements: &Requirements) -> Vec<Miss> {
    check(evaluation, requirements)
        .into_iter()
        .filter(|miss| !COMPENSATION_REQUIREMENTS.contains(&miss.requirement))
        .collect()
}

/// The largest count of output fingers, up to twice the load's, whose branch current stays within
/// its budget at every corner. The pfet mirror runs a little high where the output's source-drain
/// voltage exceeds the load's.
fn output_fingers(
    library: &Library,
    corners: &[Corner],
    sizes: &Sizes,
    requirements: &Requirements,
) -> Result<usize, LutError> {
    let mut per_finger = Vec::new();
    for corner in corners {
        let point = operating_point(library, corner, sizes, requirements)?;
        per_finger.push(point.output.id / sizes.output.fingers as f64);
    }
    Ok(fingers_within(sizes.output.fingers, requirements.branch_a, &per_finger))
}

/// Fingers, at most `most`, whose current at the corner with the most current per finger stays
/// within the budget.
pub fn fingers_within(most: usize, budget_a: f64, per_finger_a: &[f64]) -> usize {
    let highest = -least(per_finger_a.iter().map(|current| -current));
    if !(highest > 0.0) {
        return 0;
    }
    most.min((budget_a / highest * (1.0 + 1e-9)).floor() as usize)
}

/// The lowest of a set of figures, and not a number if any of them is not.
pub fn least(values: impl IntoIterator<Item = f64>) -> f64 {
    let mut lowest = f64::INFINITY;
    for value in values {
        if value.is_nan() {
            return f64::NAN;
        }
        lowest = lowest.min(value);
    }
    lowest
}

/// Sizes the OTA for the loads of a design. Each first-stage current is tried in turn, lowest
/// first: the smallest gate area that meets every static requirement with its margin, then the
/// compensation. The first current whose sizing meets every requirement is kept.
pub fn size(
    library: &Library,
    corners: &[Corner],
    loads: &[Load; 2],
    unit: &Mim,
    requirements: &Requirements,
) -> Result<Evaluation, SizingError> {
    let mut closest: Option<Vec<Miss>> = None;
    let mut static_misses_found = Vec::new();
    for tail_a in requirements.tail_options_a {
        let requirements = Requirements {
            tail_a,
            ..*requirements
        };
        let statics = match static_sizing(library, corners, unit, &requirements)? {
            Ok(statics) => statics,
            Err(misses) => {
                static_misses_found = misses;
                continue;
            }
        };
        let sizes = compensate(library, &statics, loads, &requirements)?;
        let evaluation = evaluate(library, corners, &sizes, loads, &requirements)?;
        let misses = check(&evaluation, &with_margins(&requirements));
        if misses.is_empty() {
            return Ok(evaluation);
        }
        if closest.as_ref().map_or(true, |best| misses.len() < best.len()) {
            closest = Some(misses);
        }
    }
    Err(SizingError::Unmet(closest.unwrap_or(static_misses_found)))
}

/// The first-stage and output-stage devices of the smallest gate area that meet every static
/// requirement with its margin, or the misses of the closest candidate.
fn static_sizing(
    library: &Library,
    corners: &[Corner],
    unit: &Mim,
    requirements: &Requirements,
) -> Result<Result<Evaluation, Vec<Miss>>, SizingError> {
    let target = with_margins(requirements);
    let tail_units = bias::tail_units(requirements).map_err(SizingError::Bias)?;
    let mut best: Option<Evaluation> = None;
    let mut closest: Option<(usize, Vec<Miss>)> = None;
    for mut candidate in candidates(unit, tail_units) {
        candidate.output.fingers = output_fingers(library, corners, &candidate, requirements)?;
        if candidate.output.fingers == 0 {
            continue;
        }
        let evaluation = evaluate_corners(library, corners, &candidate, None, &target)?;
        let misses = static_misses(&evaluation, &target);
        if !misses.is_empty() {
            if closest.as_ref().map_or(true, |(count, _)| misses.len() < *count) {
                closest = Some((misses.len(), misses));
            }
            continue;
        }
        let better = match &best {
            None => true,
            Some(incumbent) => {
                let area = candidate.gate_area_um2();
                let incumbent_area = incumbent.sizes.gate_area_um2();
                area < incumbent_area - 1e-9
                    || (area < incumbent_area + 1e-9 && worst_gain(&evaluation) > worst_gain(incumbent))
            }
        };
        if better {
            best = Some(evaluation);
        }
    }
    Ok(best.ok_or_else(|| closest.map(|(_, misses)| misses).unwrap_or_default()))
}

/// The Miller capacitors that the search tries, each a count of square devices, by total
/// capacitance and without repeats within a percent.
fn miller_choices() -> Vec<(u32, Mim)> {
    let mut found: Vec<(u32, Mim)> = Vec::new();
    for count in MILLER_COUNTS {
        let mut side = MILLER_SIDE_MIN_NM;
        while side <= crate::layout::mim::SIDE_MAX_NM {
            if let Ok(mim) = Mim::new(side, side) {
                found.push((count, mim));
            }
            side += MILLER_SIDE_STEP_NM;
        }
    }
    let total = |(count, mim): &(u32, Mim)| f64::from(*count) * mim.nominal_ff();
    // fewer devices first among equal totals
    found.sort_by(|a, b| total(a).total_cmp(&total(b)).then(a.0.cmp(&b.0)));
    let mut kept: Vec<(u32, Mim)> = Vec::new();
    for choice in found {
        if kept.last().map_or(true, |last| total(&choice) > 1.01 * total(last)) {
            kept.push(choice);
        }
    }
    kept
}

/// The compensation of a static sizing: the replica's nulling diode, the nulling pfet and the
/// Miller capacitor. For each length the replica diode takes the fewest fingers that keep its
/// sink in saturation at every corner. Among the nulling pfets and Miller capacitors that keep the
/// zero at or above the crossover and give the sized phase margin in both phases at every corner,
/// the one whose slowest small-step settling is shortest is kept, and on a tie the smaller capacitor.
fn compensate(
    library: &Library,
    statics: &Evaluation,
    loads: &[Load; 2],
    requirements: &Requirements,
) -> Result<Sizes, SizingError> {
    let target = with_margins(requirements);
    let base = statics.sizes;
    let typical = &statics.corners[0].point;
    // the upper diode carries the reference at about the output pfet's current density
    let upper = ((base.output.fingers as f64) * requirements.ibias_a / typical.output.id)
        .round()
        .max(1.0) as usize;
    let millers = miller_choices();
    let mut best: Option<(f64, f64, Sizes)> = None;
    let mut fallback: Option<(f64, Sizes)> = None;
    for length_nm in NULLING_LENGTHS_NM {
        let mut sizes = base;
        sizes.replica.output.fingers = upper;
        let nulling = Device {
            kind: MosKind::Pfet,
            fingers: 1,
            length_nm,
        };
        let mut points = Vec::new();
        for fingers in 1..=MAX_REPLICA_FINGERS {
            sizes.replica.nulling = Device { fingers, ..nulling };
            points.clear();
            for figures in &statics.corners {
                let point = &figures.point;
                let replica = replica_point(library, &point.corner, &sizes, point.tail.vgs, point.tail_node)?;
                points.push((point.clone(), replica));
            }
            if points
                .iter()
                .all(|(_, replica)| replica.sink_ratio >= REPLICA_SINK_RATIO)
            {
                break;
            }
        }
        if !points
            .iter()
            .all(|(_, replica)| replica.sink_ratio >= REPLICA_SINK_RATIO)
        {
            continue;
        }
        for fingers in 1..=MAX_NULLING_FINGERS {
            sizes.nulling = Device { fingers, ..nulling };
            let mut corner_points = Vec::new();
            for (point, replica) in &points {
                let (_, pfet) = tables(library, &point.corner);
                let mut point = point.clone();
                point.replica = *replica;
                (point.nulling_ohm, point.nulling_cap) =
                    nulling_resistance(pfet, &sizes.nulling, point.first_stage - replica.gate_v)?;
                corner_points.push(point);
            }
            for &(count, mim) in &millers {
                sizes.miller = mim;
                sizes.miller_count = count;
                let mut margin = f64::INFINITY;
                let mut zero_under_crossover = false;
                for point in &corner_points {
                    let zero = miller_zero_hz(point, &sizes);
                    for load in loads {
                        let (unity_hz, found) = loop_margin(point, &sizes, load);
                        margin = least([margin, if unity_hz > 0.0 { found } else { f64::NEG_INFINITY }]);
                        zero_under_crossover |= !(zero >= unity_hz);
                    }
                }
                if zero_under_crossover {
                    continue;
                }
                if !(margin >= target.phase_margin_deg) {
                    if fallback.as_ref().map_or(true, |(best, _)| margin > *best) {
                        fallback = Some((margin, sizes));
                    }
                    continue;
                }
                let mut slowest = 0.0f64;
                for point in &corner_points {
                    for load in loads {
                        slowest = slowest.max(small_step_settling(point, &sizes, load));
                    }
                }
                let capacitance = sizes.miller_ff();
                let better = best.as_ref().map_or(true, |(time, area, _)| {
                    slowest < *time - 1e-9 || (slowest < *time + 1e-9 && capacitance < *area)
                });
                if better {
                    best = Some((slowest, capacitance, sizes));
                }
            }
        }
    }
    match (best, fallback) {
        (Some((_, _, sizes)), _) => Ok(sizes),
        (None, Some((_, sizes))) => Ok(sizes),
        (None, None) => Err(SizingError::Unmet(vec![Miss {
            requirement: "replica headroom",
            corner: "every corner".into(),
            found: format!("no replica of up to {MAX_REPLICA_FINGERS} fingers keeps its sink in saturation"),
            needed: format!("at least {:.0} % of the sink's current", REPLICA_SINK_RATIO * 100.0),
        }])),
    }
}

/// The slowest small-step settling of an evaluation, over corners and phases.
pub fn worst_settling(evaluation: &Evaluation) -> f64 {
    evaluation
        .corners
        .iter()
        .flat_map(|figures| figures.loops.iter())
        .map(|figures| figures.settling_s)
        .fold(0.0, f64::max)
}

pub fn worst_gain(evaluation: &Evaluation) -> f64 {
    least(
        evaluation
            .corners
            .iter()
            .map(|figures| figures.point.gain().min(figures.swing_gain)),
    )
}

pub fn worst_phase_margin(evaluation: &Evaluation) -> f64 {
    least(
        evaluation
            .corners
            .iter()
            .flat_map(|figures| figures.loops.iter())
            .map(|figures| {
                if figures.unity_hz > 0.0 {
                    figures.phase_margin_deg
                } else {
                    f64::NEG_INFINITY
                }
            }),
    )
}

fn device_row(text: &mut String, name: &str, device: &Device, bias: &Bias) {
    let _ = writeln!(
        text,
        "{name:<10} {:<10} {:>3} {:>6} {:>6} {:>7.1} {:>9.1} {:>7.3}",
        device.kind.to_string(),
        device.fingers,
        microns((device.width_um() * 1000.0).round() as i64),
        microns(device.length_nm),
        bias.gm_id,
        bias.id * 1e9,
        bias.vgs
    );
}

/// The sizing table that the `size` command prints.
pub fn table(evaluation: &Evaluation) -> String {
    let sizes = &evaluation.sizes;
    let mut text = String::new();
    let typical = evaluation
        .corners
        .iter()
        .find(|figures| figures.point.corner.name == "tt")
        .unwrap_or(&evaluation.corners[0]);
    let point = &typical.point;
    let _ = writeln!(text, "devices at {} (each half, tail shared)", point.corner.name);
    let _ = writeln!(
        text,
        "{:<10} {:<10} {:>3} {:>6} {:>6} {:>7} {:>9} {:>7}",
        "device", "model", "nf", "W um", "L um", "gm/ID", "ID nA", "VGS V"
    );
    device_row(&mut text, "tail", &sizes.tail, &point.tail);
    device_row(&mut text, "input", &sizes.input, &point.input);
    device_row(&mut text, "diode", &sizes.diode, &point.diode);
    device_row(&mut text, "cross", &sizes.cross, &point.cross);
    device_row(&mut text, "output", &sizes.output, &point.output);
    device_row(&mut text, "sink", &sizes.sink, &point.sink);
    let width = |device: &Device| microns((device.width_um() * 1000.0).round() as i64);
    let _ = writeln!(
        text,
        "nulling    pfet_01v8 {} fingers W {} um L {} um, body on the first stage",
        sizes.nulling.fingers,
        width(&sizes.nulling),
        microns(sizes.nulling.length_nm)
    );
    let replica = &sizes.replica;
    let _ = writeln!(
        text,
        "replica    output copy {} fingers, nulling copy {} fingers W {} um, sink {} finger L {} um on vbn",
        replica.output.fingers,
        replica.nulling.fingers,
        width(&replica.nulling),
        replica.sink.fingers,
        microns(replica.sink.length_nm)
    );
    let _ = writeln!(
        text,
        "miller     {} x cap_mim_m3_1 {} x {} um, {:.0} fF",
        sizes.miller_count,
        microns(sizes.miller.width),
        microns(sizes.miller.length),
        sizes.miller_ff()
    );
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "{:<6} {:>8} {:>9} {:>9} {:>9} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8}",
        "corner",
        "gain dB",
        "swing dB",
        "swing V",
        "IDD uA",
        "vcmfb V",
        "gate V",
        "sink %",
        "Rz kohm",
        "Rz gm6",
        "pm1 deg",
        "pm2 deg"
    );
    for figures in &evaluation.corners {
        let point = &figures.point;
        let _ = writeln!(
            text,
            "{:<6} {:>8.1} {:>9.1} {:>9.3} {:>9.3} {:>8.3} {:>8.3} {:>8.1} {:>8.0} {:>8.2} {:>8.1} {:>8.1}",
            point.corner.name,
            decibels(point.gain()),
            decibels(figures.swing_gain),
            figures.largest_swing,
            point.supply_a * 1e6,
            point.vcmfb,
            point.replica.gate_v,
            point.replica.sink_ratio * 100.0,
            point.nulling_ohm / 1e3,
            point.nulling_ohm * point.output.gm,
            figures.loops[0].phase_margin_deg,
            figures.loops[1].phase_margin_deg,
        );
    }
    let budget = evaluation.requirements.settling_s;
    for figures in &evaluation.corners {
        let slowest = figures
            .loops
            .iter()
            .map(|figures| figures.settling_s)
            .fold(0.0, f64::max);
        if !(slowest <= budget) {
            let _ = writeln!(
                text,
                "{}: a small step settles to 0.1 % in {:.2} us, past the budget of {:.2} us",
                figures.point.corner.name,
                slowest * 1e6,
                budget * 1e6
            );
        }
    }
    match &evaluation.bias {
        Ok(bias) => {
            let _ = writeln!(text);
            let _ = writeln!(
                text,
                "bias       reference and mirror {} x {} finger L {} um, cascodes {} fingers L {} um,",
                bias.unit.kind,
                bias.unit.fingers,
                microns(bias.unit.length_nm),
                bias.cascode.fingers,
                microns(bias.cascode.length_nm)
            );
            let _ = writeln!(
                text,
                "           replica load {} fingers, output {} fingers L {} um, sink stack {} x L {} um",
                bias.load.fingers,
                bias.output.fingers,
                microns(bias.output.length_nm),
                bias.stack,
                microns(bias.sink.length_nm)
            );
        }
        Err(error) => {
            let _ = writeln!(text, "{error}");
        }
    }
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "{:<6} {:>9} {:>9} {:>9} {:>10} {:>9}",
        "corner", "OTA uA", "bias uA", "IBIAS uA", "supply uA", "limit uA"
    );
    for figures in &evaluation.corners {
        if let Some(supply) = &figures.supply {
            let _ = writeln!(
                text,
                "{:<6} {:>9.3} {:>9.3} {:>9.3} {:>10.3} {:>9.3}",
                figures.point.corner.name,
                supply.ota_a * 1e6,
                (supply.mirror_a + supply.replica_a) * 1e6,
                supply.reference_a * 1e6,
                supply.total_a() * 1e6,
                SUPPLY_LIMIT_A * 1e6
            );
        }
    }
    let _ = writeln!(
        text,
        "supply is both OTAs, the bias cell and IBIAS; the CMFBs draw no DC current"
    );
    text
}

fn device_table(text: &mut String, section: &str, device: &Device) {
    let _ = writeln!(text);
    let _ = writeln!(text, "[{section}]");
    let _ = writeln!(text, "model = \"{}\"", device.kind);
    let _ = writeln!(text, "fingers = {}", device.fingers);
    let _ = writeln!(text, "finger_w_um = {}", WIDTH_UM);
    let _ = writeln!(text, "l_um = {}", microns(device.length_nm));
}

/// The sizing as TOML: requirements, devices, and the figures of every corner.
pub fn report_toml(
    spec: &crate::spec::Specification,
    evaluation: &Evaluation,
    loads: &[Load; 2],
    requirements: &Requirements,
) -> String {
    let sizes = &evaluation.sizes;
    let mut text = String::new();
    let _ = writeln!(text, "# written by kabquadsizer size from src/sizing.rs, do not edit");
    let _ = writeln!(text, "design = \"{}\"", spec.design);
    let _ = writeln!(text);
    let _ = writeln!(text, "[requirements]");
    let _ = writeln!(text, "vcm_v = {}", requirements.vcm);
    let _ = writeln!(text, "gain_db = {:.1}", decibels(requirements.gain));
    let _ = writeln!(text, "gain_db_sized = {:.1}", decibels(with_margins(requirements).gain));
    let _ = writeln!(text, "swing_v = {}", requirements.swing);
    let _ = writeln!(text, "tail_ua = {:.3}", requirements.tail_a * 1e6);
    let _ = writeln!(text, "branch_ua = {:.3}", requirements.branch_a * 1e6);
    let _ = writeln!(text, "budget_ua = {:.3}", requirements.budget_a * 1e6);
    let _ = writeln!(text, "settling_us = {:.2}", requirements.settling_s * 1e6);
    let _ = writeln!(text, "ibias_ua = {:.3}", requirements.ibias_a * 1e6);
    let _ = writeln!(text, "bias_budget_ua = {:.3}", requirements.bias_budget_a * 1e6);
    let _ = writeln!(text, "supply_limit_ua = {:.3}", requirements.supply_limit_a * 1e6);
    let _ = writeln!(text, "input_gm_id = {}", requirements.input_gm_id);
    let _ = writeln!(text, "phase_margin_deg = {}", requirements.phase_margin_deg);
    let _ = writeln!(
        text,
        "phase_margin_deg_sized = {}",
        with_margins(requirements).phase_margin_deg
    );
    for load in loads {
        let _ = writeln!(text);
        let _ = writeln!(text, "[load.phase{}]", load.phase);
        let _ = writeln!(text, "load_ff = {:.1}", load.load_ff);
        let _ = writeln!(text, "feedback = {:.4}", load.feedback);
    }
    let devices = [
        ("tail", &sizes.tail),
        ("input", &sizes.input),
        ("diode", &sizes.diode),
        ("cross", &sizes.cross),
        ("output", &sizes.output),
        ("sink", &sizes.sink),
        ("nulling", &sizes.nulling),
        ("replica_output", &sizes.replica.output),
        ("replica_nulling", &sizes.replica.nulling),
        ("replica_sink", &sizes.replica.sink),
    ];
    for (name, device) in devices {
        device_table(&mut text, &format!("device.{name}"), device);
    }
    if let Ok(bias) = &evaluation.bias {
        for (name, device) in [
            ("unit", &bias.unit),
            ("cascode", &bias.cascode),
            ("load", &bias.load),
            ("output", &bias.output),
            ("sink", &bias.sink),
        ] {
            device_table(&mut text, &format!("bias.{name}"), device);
        }
        let _ = writeln!(text, "series = {}", bias.stack);
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "[miller]");
    let _ = writeln!(text, "count = {}", sizes.miller_count);
    let _ = writeln!(text, "w_um = {}", microns(sizes.miller.width));
    let _ = writeln!(text, "l_um = {}", microns(sizes.miller.length));
    let _ = writeln!(text, "ff = {:.1}", sizes.miller_ff());
    for figures in &evaluation.corners {
        let point = &figures.point;
        let _ = writeln!(text);
        let _ = writeln!(text, "[corner.{}]", point.corner.name);
        let _ = writeln!(text, "vdd_v = {}", point.corner.vdd);
        let _ = writeln!(text, "temp_c = {}", point.corner.temp);
        let _ = writeln!(text, "gain_db = {:.2}", decibels(point.gain()));
        let _ = writeln!(text, "first_stage_gain = {:.2}", point.first_gain);
        let _ = writeln!(text, "second_stage_gain = {:.1}", point.second_gain);
        let _ = writeln!(text, "gain_at_swing_db = {:.2}", decibels(figures.swing_gain));
        let _ = writeln!(text, "largest_swing_v = {:.3}", figures.largest_swing);
        let _ = writeln!(text, "supply_ua = {:.4}", point.supply_a * 1e6);
        let _ = writeln!(text, "output_branch_ua = {:.4}", point.output.id * 1e6);
        let _ = writeln!(text, "tail_node_v = {:.4}", point.tail_node);
        let _ = writeln!(text, "first_stage_v = {:.4}", point.first_stage);
        let _ = writeln!(text, "vcmfb_v = {:.4}", point.vcmfb);
        let _ = writeln!(text, "input_gm_id = {:.2}", point.input.gm_id);
        let _ = writeln!(text, "nulling_kohm = {:.1}", point.nulling_ohm / 1e3);
        let _ = writeln!(text, "nulling_times_gm6 = {:.3}", point.nulling_ohm * point.output.gm);
        let _ = writeln!(text, "replica_ua = {:.4}", point.replica.current_a * 1e6);
        let _ = writeln!(text, "replica_upper_v = {:.4}", point.replica.upper_v);
        let _ = writeln!(text, "nulling_gate_v = {:.4}", point.replica.gate_v);
        let _ = writeln!(text, "replica_sink_ratio = {:.4}", point.replica.sink_ratio);
        if let Some(supply) = &figures.supply {
            let _ = writeln!(text, "ibias_ua = {:.4}", supply.reference_a * 1e6);
            let _ = writeln!(text, "bias_mirror_ua = {:.4}", supply.mirror_a * 1e6);
            let _ = writeln!(text, "bias_replica_ua = {:.4}", supply.replica_a * 1e6);
            let _ = writeln!(text, "bias_and_ibias_ua = {:.4}", supply.bias_a() * 1e6);
            let _ = writeln!(text, "analog_supply_ua = {:.4}", supply.total_a() * 1e6);
        }
        for figures in &figures.loops {
            let _ = writeln!(text, "unity_khz_phase{} = {:.1}", figures.phase, figures.unity_hz / 1e3);
            let _ = writeln!(
                text,
                "phase_margin_deg_phase{} = {:.1}",
                figures.phase, figures.phase_margin_deg
            );
            let _ = writeln!(
                text,
                "small_step_settling_us_phase{} = {:.3}",
                figures.phase,
                figures.settling_s * 1e6
            );
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_takes_the_lowest_in_either_order_and_keeps_a_gap() {
        assert_eq!(least([62.0, 58.0]), 58.0);
        assert_eq!(least([58.0, 62.0]), 58.0);
        assert!(least([62.0, f64::NAN, 58.0]).is_nan());
        assert_eq!(least([]), f64::INFINITY);
    }

    #[test]
    fn output_fingers_follow_the_corner_with_the_most_current() {
        // 28.6 nA per finger fits 13 fingers in 0.4 uA, 27.0 nA would fit 14
        assert_eq!(fingers_within(14, 0.4e-6, &[27.0e-9, 28.6e-9]), 13);
        assert_eq!(fingers_within(14, 0.4e-6, &[28.6e-9, 27.0e-9]), 13);
        assert_eq!(fingers_within(14, 0.4e-6, &[27.0e-9]), 14);
        // exactly at the budget is within it
        assert_eq!(fingers_within(14, 0.4e-6, &[0.4e-6 / 13.0]), 13);
        assert_eq!(fingers_within(14, 0.4e-6, &[f64::NAN, 27.0e-9]), 0);
        assert_eq!(fingers_within(14, 0.4e-6, &[]), 0);
    }
}
