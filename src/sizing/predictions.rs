use std::f64::consts::PI;
use std::fmt::Write;

use super::network::stages;
use super::network::{Network, PredictionError, SETTLE_FRACTION};
use super::settling;
use super::{miller_zero, unity_crossing, Evaluation, OperatingPoint, Sizes, Stages};
use crate::gmid::Library;
use crate::layout::mim::Mim;
use crate::layout::parasitics::{mim_parasitics, net_capacitance_ff, MimParasitics};
use crate::layout::Cell;
use crate::ratios::cmfb::CmfbSizes;
use crate::ratios::linear::solve;
use crate::ratios::{Complex, Design};
use crate::tech::CapSpread;

/// Full-scale differential output step of the settling prediction, V: the 400 mVpp of the
/// specification, from one end to the other.
pub const STEP_V: f64 = 0.4;
/// A step a hundred times smaller stays linear, as the steps of OA2 in the biquad do.
pub const SMALL_STEP_V: f64 = STEP_V / 100.0;
/// The DC loop gain is read here, far below the OTA's first pole.
const DC_HZ: f64 = 1e-3;

/// What the model of the predictions leaves out.
pub const LEAVES_OUT: [&str; 5] = [
    "poles above the nulling zero other than those of the first stage, the output and the virtual ground",
    "the switches' on-resistance and junction capacitance",
    "coupling capacitance between nets, other than across the MIM plates",
    "the wiring of the drawn capacitor arrays, which makes OA2 in the block slower than predicted",
    "the input pair's common-mode transconductance and the bias cell, in the common-mode loop",
];

/// Capacitance that the layout generator draws beside the devices, fF.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Parasitics {
    pub unit: MimParasitics,
    pub ota_output_ff: f64,
    pub ota_input_ff: f64,
    pub ota_first_ff: f64,
    pub ota_nulling_ff: f64,
    /// the whole net, which serves both halves
    pub ota_vcmfb_ff: f64,
    /// the CMFB's wiring on one output, with the bottom plates of Cs
    pub cmfb_output_ff: f64,
    pub cmfb_vcmfb_ff: f64,
}

impl Parasitics {
    /// Estimates from the drawn ota and cmfb cells and the unit capacitor.
    pub fn from_cells(unit: &Mim, ota: &Cell, cmfb: &Cell) -> Result<Parasitics, PredictionError> {
        let ota_nets = net_capacitance_ff(ota);
        let cmfb_nets = net_capacitance_ff(cmfb);
        let net = |nets: &std::collections::BTreeMap<String, f64>, cell: &Cell, name: &str| {
            nets.get(name)
                .copied()
                .ok_or_else(|| PredictionError(format!("{}: no wiring drawn on net {name}", cell.name)))
        };
        Ok(Parasitics {
            unit: mim_parasitics(unit),
            ota_output_ff: net(&ota_nets, ota, "outp")?,
            ota_input_ff: net(&ota_nets, ota, "inp")?,
            ota_first_ff: net(&ota_nets, ota, "xa")?,
            ota_nulling_ff: net(&ota_nets, ota, "za")?,
            ota_vcmfb_ff: net(&ota_nets, ota, "vcmfb")?,
            cmfb_output_ff: net(&cmfb_nets, cmfb, "outp")?,
            cmfb_vcmfb_ff: net(&cmfb_nets, cmfb, "vcmfb")?,
        })
    }
}

/// The loads of OA2 in phase 1 and phase 2 from the units of a design at one spread of the
/// capacitor models, with their plate capacitance and the wiring of the ota and the cmfb.
pub fn networks(
    design: &Design,
    sizes: &Sizes,
    cmfb: &CmfbSizes,
    parasitics: &Parasitics,
    spread: CapSpread,
) -> [Network; 2] {
    let unit = &sizes.unit;
    let [c1, c2, c3, _c4, _c5, c6, c7, c8] = design.units.map(f64::from);
    let plate = parasitics.unit;
    let unit_ff = unit.ff_at(spread) + plate.plate_ff;
    let sense_units = f64::from(cmfb.sense_units);
    let refresh_units = f64::from(cmfb.refresh_units);
    let femto = 1e-15;
    let fixed_output =
        unit_ff * c3 + plate.bottom_ff * (c2 + c3) + parasitics.ota_output_ff + parasitics.cmfb_output_ff;
    let control = 0.5 * (parasitics.ota_vcmfb_ff + parasitics.cmfb_vcmfb_ff);
    let network = |phase, gate_units: f64, top_units: f64, output_ff: f64, sense_units: f64, dump_units: f64| Network {
        phase,
        feedback: unit_ff * c2 * femto,
        gate: (unit_ff * gate_units + plate.top_ff * top_units + parasitics.ota_input_ff) * femto,
        output: output_ff * femto,
        sense: unit_ff * sense_units * femto,
        control: control * femto,
        first: parasitics.ota_first_ff * femto,
        nulling: parasitics.ota_nulling_ff * femto,
        dump: unit_ff * dump_units * femto,
        miller_plate: mim_parasitics(&sizes.miller).plate_ff * f64::from(sizes.miller_count) * femto,
    };
    // phase 1: C6 hangs on the output and Cr is away being charged; phase 2: C7 and C8 dump into
    // the virtual ground and Cr sits across the output and vcmfb
    [
        network(
            1,
            c1,
            c2 + c1,
            fixed_output + (unit_ff + plate.bottom_ff) * c6,
            sense_units,
            0.0,
        ),
        network(
            2,
            c1 + c7 + c8,
            c2 + c1 + c7 + c8,
            fixed_output,
            sense_units + refresh_units,
            c7 + c8,
        ),
    ]
}

/// Differential loop gain of OA2, returned by the input pair's transconductance. Nodes x (first
/// stage), z (nulling resistor to Cc), o (output) and f (the virtual ground that the output feeds,
/// which is the other half's gate, so couplings to it change sign in the half-circuit).
pub fn loop_gain(point: &OperatingPoint, sizes: &Sizes, network: &Network, hz: f64) -> Complex {
    let omega = 2.0 * PI * hz;
    let j = |value: f64| Complex::new(0.0, omega * value);
    let real = Complex::real;
    let s = stages(point, sizes, network);
    let input = &point.input;
    let a = [
        [
            real(s.first_conductance + s.nulling) + j(s.first_cap + network.first + s.bridge + s.channel),
            real(-s.nulling),
            j(-s.bridge),
            j(input.cgd),
        ],
        [
            real(-s.nulling),
            real(s.nulling) + j(s.miller + s.channel + network.nulling),
            j(-s.miller),
            real(0.0),
        ],
        [
            real(point.output.gm) + j(-s.bridge),
            j(-s.miller),
            real(s.output_conductance)
                + j(s.output_cap + network.output + network.sense + network.feedback + s.miller + s.bridge),
            j(-network.feedback),
        ],
        [
            j(input.cgd),
            real(0.0),
            j(-network.feedback),
            j(network.feedback + network.gate + input.cgg),
        ],
    ];
    let b = [real(-input.gm), real(0.0), real(0.0), real(0.0)];
    solve(a, b)[3]
}

/// Common-mode loop gain of OA2 with the CMFB sensing, returned by the sinks' transconductance.
/// The first stage holds its own common mode, so x sees the load's common-mode conductance, and
/// the gates follow the output through C2 with the tail node following them.
pub fn common_mode_loop_gain(point: &OperatingPoint, sizes: &Sizes, network: &Network, hz: f64) -> Complex {
    let omega = 2.0 * PI * hz;
    let j = |value: f64| Complex::new(0.0, omega * value);
    let real = Complex::real;
    let s = stages(point, sizes, network);
    let (input, sink, cross) = (&point.input, &point.sink, &point.cross);
    let conductance = point.diode.gm + cross.gm + input.gds + point.diode.gds + cross.gds;
    // the cross-coupled pair's gate-drain capacitance carries no common-mode current
    let first_cap = s.first_cap - 4.0 * cross.cgd;
    let a = [
        [
            real(conductance + s.nulling) + j(first_cap + network.first + s.bridge + s.channel),
            real(-s.nulling),
            j(-s.bridge),
            j(-input.cgd),
            real(0.0),
        ],
        [
            real(-s.nulling),
            real(s.nulling) + j(s.miller + s.channel + network.nulling),
            j(-s.miller),
            real(0.0),
            real(0.0),
        ],
        [
            real(point.output.gm) + j(-s.bridge),
            j(-s.miller),
            real(s.output_conductance)
                + j(s.output_cap + network.output + network.sense + network.feedback + s.miller + s.bridge),
            j(-network.feedback),
            j(-network.sense - sink.cgd),
        ],
        [
            j(-input.cgd),
            real(0.0),
            j(-network.feedback),
            j(network.feedback + network.gate + input.cgd),
            real(0.0),
        ],
        [
            real(0.0),
            real(0.0),
            j(-network.sense - sink.cgd),
            real(0.0),
            j(network.sense + network.control + sink.cgg),
        ],
    ];
    let b = [real(0.0), real(0.0), real(-sink.gm), real(0.0), real(0.0)];
    let returned = solve(a, b)[4];
    Complex::real(0.0) - returned
}

/// Capacitive feedback factor of one phase, with the input pair's gate capacitance.
pub fn feedback_factor(point: &OperatingPoint, network: &Network) -> f64 {
    network.feedback / (network.feedback + network.gate + point.input.cgg)
}

/// Capacitance on each output, with C2 in series with the rest of the virtual ground, F.
pub fn output_load(point: &OperatingPoint, network: &Network) -> f64 {
    let rest = network.gate + point.input.cgg;
    network.output + network.sense + network.feedback * rest / (network.feedback + rest)
}

/// The non-dominant pole of the two-stage loop with the Miller capacitor, gm6 Cc / (C1 C2 + Cc (C1 + C2)),
/// with C1 the first stage and C2 the output's whole load in the phase.
pub(crate) fn output_pole(point: &OperatingPoint, stages: &Stages, network: &Network) -> f64 {
    let first = stages.first_cap + network.first + stages.bridge + stages.channel;
    let output = stages.output_cap + output_load(point, network);
    let miller = stages.miller;
    point.output.gm * miller / (2.0 * PI * (first * output + miller * (first + output)))
}

/// The predictions at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerPredictions {
    pub corner: String,
    pub loop_gain: f64,
    pub loop_ugf_hz: f64,
    pub feedback: [f64; 2],
    pub load_f: [f64; 2],
    pub phase_margin_deg: [f64; 2],
    pub cm_ugf_hz: f64,
    pub cm_phase_margin_deg: f64,
    pub settling_s: f64,
    pub small_step_settling_s: f64,
    pub nulling_ohm: f64,
    /// the left-half-plane zero of the Miller capacitor and its nulling pfet
    pub zero_hz: f64,
    /// the output pole in each phase, which the zero is meant to cancel
    pub output_pole_hz: [f64; 2],
    /// the loop's unity-gain frequency in each phase
    pub crossover_hz: [f64; 2],
}

impl CornerPredictions {
    pub fn lower_phase_margin(&self) -> f64 {
        super::least(self.phase_margin_deg)
    }
}

/// The predictions at every corner of an evaluation, with the networks of each corner's spread of
/// the capacitor models.
pub fn predict(
    library: &Library,
    evaluation: &Evaluation,
    networks_at: impl Fn(CapSpread) -> [Network; 2],
    vcm: f64,
) -> Result<Vec<CornerPredictions>, PredictionError> {
    let sizes = &evaluation.sizes;
    let mut found = Vec::new();
    for figures in &evaluation.corners {
        let point = &figures.point;
        let networks = &networks_at(point.corner.cap);
        let mut phase_margin_deg = [0.0; 2];
        let mut ugf = [0.0; 2];
        for (index, network) in networks.iter().enumerate() {
            let (unity_hz, margin) = unity_crossing(|hz| loop_gain(point, sizes, network, hz));
            if unity_hz <= 0.0 {
                return Err(PredictionError(format!(
                    "{}: the loop of OA2 in phase {} never falls through unity",
                    point.corner.name, network.phase
                )));
            }
            ugf[index] = unity_hz;
            phase_margin_deg[index] = margin;
        }
        let (cm_ugf_hz, cm_phase_margin_deg) =
            unity_crossing(|hz| common_mode_loop_gain(point, sizes, &networks[1], hz));
        if cm_ugf_hz <= 0.0 {
            return Err(PredictionError(format!(
                "{}: the common-mode loop of OA2 never falls through unity",
                point.corner.name
            )));
        }
        let settling_s = settling::settling_time(library, point, sizes, &networks[1], vcm, STEP_V)?;
        let small_step_settling_s = settling::settling_time(library, point, sizes, &networks[1], vcm, SMALL_STEP_V)?;
        let s = stages(point, sizes, &networks[1]);
        found.push(CornerPredictions {
            nulling_ohm: point.nulling_ohm,
            zero_hz: miller_zero(point, &s),
            output_pole_hz: networks.map(|network| output_pole(point, &s, &network)),
            crossover_hz: ugf,
            corner: point.corner.name.clone(),
            loop_gain: loop_gain(point, sizes, &networks[1], DC_HZ).abs(),
            loop_ugf_hz: ugf[1],
            feedback: networks.map(|network| feedback_factor(point, &network)),
            load_f: networks.map(|network| output_load(point, &network)),
            phase_margin_deg,
            cm_ugf_hz,
            cm_phase_margin_deg,
            settling_s,
            small_step_settling_s,
        });
    }
    Ok(found)
}

/// The predictions file that the loopgain, cmloop and settling benches compare with.
pub fn predictions_toml(design: &str, parasitics: &Parasitics, predictions: &[CornerPredictions]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# written by kabquadsizer from src/sizing/predictions.rs, do not edit"
    );
    let _ = writeln!(text, "design = \"{design}\"");
    let _ = writeln!(text, "step_v = {STEP_V}");
    let _ = writeln!(text, "settle_fraction = {SETTLE_FRACTION}");
    let _ = writeln!(text, "small_step_v = {SMALL_STEP_V}");
    let quoted: Vec<String> = LEAVES_OUT.iter().map(|item| format!("  \"{item}\",")).collect();
    let _ = writeln!(text, "leaves_out = [\n{}\n]", quoted.join("\n"));
    let _ = writeln!(text);
    let _ = writeln!(text, "[parasitics_ff]");
    let _ = writeln!(text, "unit_plate = {:.3}", parasitics.unit.plate_ff);
    let _ = writeln!(text, "unit_bottom = {:.3}", parasitics.unit.bottom_ff);
    let _ = writeln!(text, "unit_top = {:.3}", parasitics.unit.top_ff);
    let _ = writeln!(text, "ota_output = {:.2}", parasitics.ota_output_ff);
    let _ = writeln!(text, "ota_input = {:.2}", parasitics.ota_input_ff);
    let _ = writeln!(text, "ota_first = {:.2}", parasitics.ota_first_ff);
    let _ = writeln!(text, "ota_nulling = {:.2}", parasitics.ota_nulling_ff);
    let _ = writeln!(text, "ota_vcmfb = {:.2}", parasitics.ota_vcmfb_ff);
    let _ = writeln!(text, "cmfb_output = {:.2}", parasitics.cmfb_output_ff);
    let _ = writeln!(text, "cmfb_vcmfb = {:.2}", parasitics.cmfb_vcmfb_ff);
    for corner in predictions {
        let _ = writeln!(text);
        let _ = writeln!(text, "[corner.{}]", corner.corner);
        let _ = writeln!(text, "loop_gain = {:.1}", corner.loop_gain);
        let _ = writeln!(text, "loop_gain_db = {:.2}", 20.0 * corner.loop_gain.log10());
        let _ = writeln!(text, "loop_ugf_khz = {:.2}", corner.loop_ugf_hz / 1e3);
        for phase in 0..2 {
            let _ = writeln!(text, "feedback_phase{} = {:.4}", phase + 1, corner.feedback[phase]);
            let _ = writeln!(text, "load_phase{}_ff = {:.1}", phase + 1, corner.load_f[phase] * 1e15);
            let _ = writeln!(
                text,
                "pm_phase{}_deg = {:.2}",
                phase + 1,
                corner.phase_margin_deg[phase]
            );
        }
        let _ = writeln!(text, "pm_deg = {:.2}", corner.lower_phase_margin());
        let _ = writeln!(text, "cm_ugf_khz = {:.2}", corner.cm_ugf_hz / 1e3);
        let _ = writeln!(text, "cm_pm_deg = {:.2}", corner.cm_phase_margin_deg);
        let _ = writeln!(text, "nulling_kohm = {:.1}", corner.nulling_ohm / 1e3);
        let _ = writeln!(text, "zero_khz = {:.1}", corner.zero_hz / 1e3);
        for phase in 0..2 {
            let _ = writeln!(
                text,
                "output_pole_phase{}_khz = {:.1}",
                phase + 1,
                corner.output_pole_hz[phase] / 1e3
            );
            let _ = writeln!(
                text,
                "crossover_phase{}_khz = {:.1}",
                phase + 1,
                corner.crossover_hz[phase] / 1e3
            );
        }
        let _ = writeln!(text, "settling_us = {:.3}", corner.settling_s * 1e6);
        let _ = writeln!(
            text,
            "small_step_settling_us = {:.3}",
            corner.small_step_settling_s * 1e6
        );
    }
    text
}

/// The predictions as the `size` command prints them.
pub fn table(predictions: &[CornerPredictions]) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "predictions of OA2 with the wiring of the drawn ota and cmfb");
    let _ = writeln!(
        text,
        "{:<6} {:>10} {:>9} {:>8} {:>8} {:>9} {:>9} {:>11} {:>11}",
        "corner", "loop dB", "UGF kHz", "pm1 deg", "pm2 deg", "CM kHz", "CM deg", "settle us", "small us"
    );
    for corner in predictions {
        let _ = writeln!(
            text,
            "{:<6} {:>10.2} {:>9.1} {:>8.1} {:>8.1} {:>9.1} {:>9.1} {:>11.2} {:>11.2}",
            corner.corner,
            20.0 * corner.loop_gain.log10(),
            corner.loop_ugf_hz / 1e3,
            corner.phase_margin_deg[0],
            corner.phase_margin_deg[1],
            corner.cm_ugf_hz / 1e3,
            corner.cm_phase_margin_deg,
            corner.settling_s * 1e6,
            corner.small_step_settling_s * 1e6
        );
    }
    let _ = writeln!(
        text,
        "loop gain and UGF in phase 2; settling to {} % of a {} V and of a {} V differential step in phase 2",
        SETTLE_FRACTION * 100.0,
        STEP_V,
        SMALL_STEP_V
    );
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "{:<6} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}",
        "corner", "Rz kohm", "zero kHz", "pole1 kHz", "pole2 kHz", "UGF1 kHz", "UGF2 kHz"
    );
    for corner in predictions {
        let _ = writeln!(
            text,
            "{:<6} {:>9.0} {:>9.1} {:>9.1} {:>9.1} {:>9.1} {:>9.1}",
            corner.corner,
            corner.nulling_ohm / 1e3,
            corner.zero_hz / 1e3,
            corner.output_pole_hz[0] / 1e3,
            corner.output_pole_hz[1] / 1e3,
            corner.crossover_hz[0] / 1e3,
            corner.crossover_hz[1] / 1e3
        );
    }
    let _ = writeln!(
        text,
        "the zero of the Miller capacitor and its nulling pfet against the output pole and the crossover of each phase"
    );
    text
}
