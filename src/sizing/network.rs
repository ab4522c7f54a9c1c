use std::fmt;

use super::{OperatingPoint, Sizes, Stages};
use crate::gmid::LutError;

/// The settled share of a step, 0.1 %.
pub const SETTLE_FRACTION: f64 = 1e-3;

#[derive(Clone, Debug, PartialEq)]
pub struct PredictionError(pub String);

impl fmt::Display for PredictionError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl From<LutError> for PredictionError {
    fn from(error: LutError) -> Self {
        PredictionError(error.to_string())
    }
}

/// Capacitors around each half of OA2 in one phase, beyond the OTA's devices, F.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Network {
    pub phase: u8,
    /// C2, from the output to the virtual ground
    pub feedback: f64,
    /// the rest of the virtual ground, to AC ground
    pub gate: f64,
    /// the output to AC ground, other than C2 and the CMFB
    pub output: f64,
    /// the CMFB's capacitors from the output to vcmfb
    pub sense: f64,
    /// vcmfb to AC ground, half of the net
    pub control: f64,
    pub first: f64,
    pub nulling: f64,
    /// C7 and C8 where they dump into the virtual ground
    pub dump: f64,
    /// the Miller capacitor's plate fringe, in parallel with it
    pub miller_plate: f64,
}

/// The OTA's elements with the Miller capacitor's plate fringe.
pub(crate) fn stages(point: &OperatingPoint, sizes: &Sizes, network: &Network) -> Stages {
    let mut stages = Stages::new(point, sizes);
    stages.miller += network.miller_plate;
    stages
}
