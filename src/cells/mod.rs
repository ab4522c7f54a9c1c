pub mod mimunit;
pub mod ota;
pub mod tgate;

use crate::circuit::Description;
use crate::layout::{nanometres, Cell, LayoutError};

pub use mimunit::{mimunit, MimunitParams};
pub use ota::ota;
pub use tgate::{tgate, TgateParams};

/// A cell's netlist description and the layout drawn from it, where it has one yet.
#[derive(Clone, Debug)]
pub struct CellView {
    pub description: Description,
    pub layout: Option<Cell>,
}

/// Sizes of every cell that `build` draws. The defaults are the signed-off views.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct CellParams {
    pub tgate: TgateParams,
    pub mimunit: MimunitParams,
}

/// Parses a length in microns into nanometres, refusing anything finer than 1 nm.
fn parse_length(key: &str, value: &str) -> Result<i64, LayoutError> {
    let bad = || LayoutError::Parameter(format!("{key}: '{value}' is not a length in microns"));
    let microns: f64 = value.trim().parse().map_err(|_| bad())?;
    nanometres(microns).ok_or_else(bad)
}

impl CellParams {
    /// Applies one KEY=VALUE override, such as tgate.wn=0.5 or mimunit.side=5.
    pub fn set(&mut self, assignment: &str) -> Result<(), LayoutError> {
        let (key, value) = assignment
            .split_once('=')
            .ok_or_else(|| LayoutError::Parameter(format!("'{assignment}' is not KEY=VALUE")))?;
        let key = key.trim();
        match key {
            "tgate.nmos" => self.tgate.nmos = value.trim().parse()?,
            "tgate.pmos" => self.tgate.pmos = value.trim().parse()?,
            "tgate.wn" => self.tgate.wn = parse_length(key, value)?,
            "tgate.wp" => self.tgate.wp = parse_length(key, value)?,
            "tgate.l" => self.tgate.length = parse_length(key, value)?,
            "mimunit.side" => self.mimunit.side = parse_length(key, value)?,
            _ => {
                return Err(LayoutError::Parameter(format!(
                    "unknown cell parameter '{key}': known are tgate.nmos, tgate.pmos, tgate.wn, tgate.wp, tgate.l and mimunit.side"
                )))
            }
        }
        Ok(())
    }
}

/// Draws every cell. Any refused parameter or shape fails the whole set.
pub fn all(params: &CellParams) -> Result<Vec<CellView>, LayoutError> {
    Ok(vec![tgate(&params.tgate)?, mimunit(&params.mimunit)?])
}
