use std::f64::consts::PI;
use std::fmt::Write;

use super::network::PredictionError;
use super::{Evaluation, Stages};
use crate::ratios::charge::{Amplifier, Model};
use crate::ratios::{gain_point, Design};
use crate::spec::Specification;

/// The biquad at one corner, from the charge model with the OTA of its sizing there.
#[derive(Clone, Debug, PartialEq)]
pub struct BlockPrediction {
    pub corner: String,
    pub f0_hz: f64,
    pub q: f64,
    pub gain_db: f64,
    /// both OTAs, the bias cell and IBIAS at the corner's own supply, A
    pub supply_a: f64,
    /// the OTA's DC gain and its unity-gain frequency, gm of the input pair over Cc
    pub ota_gain: f64,
    pub unity_hz: f64,
    /// the share of a step that OA1 and OA2 leave at the end of phase 1 and of phase 2
    pub unsettled: [[f64; 2]; 2],
}

/// f0, Q and the gain of the block at every corner of the evaluation. Each OTA has the DC gain
/// and the unity-gain frequency of the sizing at that corner and its input capacitance, and
/// settles as one pole for `phase_s` with the feedback factor of each phase.
pub fn predict(
    spec: &Specification,
    design: &Design,
    evaluation: &Evaluation,
    phase_s: f64,
) -> Result<Vec<BlockPrediction>, PredictionError> {
    let capacitors = design.capacitors();
    let sizes = &evaluation.sizes;
    let mut predictions = Vec::new();
    for figures in &evaluation.corners {
        let point = &figures.point;
        let corner = &point.corner.name;
        let unity_hz = point.input.gm / (2.0 * PI * Stages::new(point, sizes).miller);
        let input_units = point.input.cgg / (spec.unit.ff_at(point.corner.cap) * 1e-15);
        let amplifier = |which| Amplifier::settling(&capacitors, which, point.gain(), unity_hz, input_units, phase_s);
        let model = Model {
            capacitors,
            amplifiers: [amplifier(0), amplifier(1)],
        };
        let failed = |what: &str| PredictionError(format!("{corner}: the block's charge model has no {what}"));
        let (f0_hz, q) = model
            .figures(spec.clock_hz)
            .ok_or_else(|| failed("complex pole pair inside the unit circle"))?;
        let [output, _, _] = model
            .transfers(gain_point(spec))
            .ok_or_else(|| failed("solution at the gain point"))?;
        let supply = figures.supply.as_ref().ok_or_else(|| {
            PredictionError(format!(
                "{corner}: the supply is not predicted, because the bias cell is not sized"
            ))
        })?;
        predictions.push(BlockPrediction {
            corner: corner.clone(),
            f0_hz,
            q,
            gain_db: 20.0 * output.abs().log10(),
            supply_a: supply.total_a(),
            ota_gain: point.gain(),
            unity_hz,
            unsettled: model.amplifiers.map(|amplifier| amplifier.unsettled),
        });
    }
    Ok(predictions)
}

/// The [block.<corner>] tables of predictions.toml.
pub fn block_toml(predictions: &[BlockPrediction]) -> String {
    let mut text = String::new();
    for prediction in predictions {
        let _ = writeln!(text);
        let _ = writeln!(text, "[block.{}]", prediction.corner);
        let _ = writeln!(text, "f0_hz = {:.3}", prediction.f0_hz);
        let _ = writeln!(text, "q = {:.5}", prediction.q);
        let _ = writeln!(text, "gain_db = {:.4}", prediction.gain_db);
        let _ = writeln!(text, "idd_ua = {:.4}", prediction.supply_a * 1e6);
        let _ = writeln!(text, "ota_gain_db = {:.2}", 20.0 * prediction.ota_gain.log10());
        let _ = writeln!(text, "ota_ugf_khz = {:.1}", prediction.unity_hz / 1e3);
        for (name, unsettled) in ["oa1", "oa2"].iter().zip(prediction.unsettled) {
            let _ = writeln!(text, "{name}_unsettled = [{:.3e}, {:.3e}]", unsettled[0], unsettled[1]);
        }
    }
    text
}

/// The block's table that `kabquadsizer size` prints.
pub fn block_table(predictions: &[BlockPrediction]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "block predictions (charge model with each OTA's gain and gm/Cc, supply at the corner's vdd)"
    );
    let _ = writeln!(
        text,
        "{:<8}{:>10}{:>9}{:>10}{:>9}{:>10}{:>12}{:>12}",
        "corner", "f0, Hz", "Q", "gain, dB", "idd, uA", "A, dB", "gm/Cc, kHz", "OA1 left"
    );
    for prediction in predictions {
        let _ = writeln!(
            text,
            "{:<8}{:>10.2}{:>9.4}{:>10.4}{:>9.3}{:>10.2}{:>12.1}{:>12.2e}",
            prediction.corner,
            prediction.f0_hz,
            prediction.q,
            prediction.gain_db,
            prediction.supply_a * 1e6,
            20.0 * prediction.ota_gain.log10(),
            prediction.unity_hz / 1e3,
            prediction.unsettled[0][0]
        );
    }
    text
}
