pub mod bias;
pub mod biquad;
pub mod caparray;
pub mod clkgen;
pub mod cmfb;
pub mod mimunit;
pub mod ota;
pub mod tgate;

use crate::circuit::{Description, Element};
use crate::gmid::WIDTH_UM;
use crate::layout::mos::{Mos, MosNets};
use crate::layout::{nanometres, Cell, LayoutError, Pin, Rect};
use crate::ratios::cmfb::CmfbSizes;
use crate::sizing::Device;
use crate::tech::Layer;

pub use bias::bias;
pub use cmfb::cmfb;
pub use mimunit::{mimunit, MimunitParams};
pub use ota::ota;
pub use tgate::{tgate, TgateParams};

/// One transistor of the table's finger width.
pub(crate) fn transistor(name: &str, device: &Device, nets: MosNets) -> Result<Element, LayoutError> {
    let width = nanometres(WIDTH_UM).expect("the table width is on the grid");
    Ok(Element::Mos {
        name: name.into(),
        mos: Mos::new(device.kind, width, device.length_nm, device.fingers)?,
        nets,
    })
}

/// Labels each port of `description` on met3 at its rect, with the port's direction and use.
pub(crate) fn add_met3_pins(
    cell: &mut Cell,
    description: &Description,
    pins: Vec<(String, Rect)>,
) -> Result<(), LayoutError> {
    for (name, rect) in pins {
        let port = description
            .port(&name)
            .ok_or_else(|| LayoutError::Parameter(format!("{}: {name} is not a port", description.name)))?;
        cell.add_pin(Pin {
            name,
            layer: Layer::Met3,
            rect,
            direction: port.direction,
            usage: port.usage,
        })?;
    }
    Ok(())
}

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
    /// Cs and Cr in units, held to their rules only when the cmfb is drawn
    pub cmfb: CmfbSizes,
}

/// Parses a length in microns into nanometres, refusing anything finer than 1 nm.
fn parse_length(key: &str, value: &str) -> Result<i64, LayoutError> {
    let bad = || LayoutError::Parameter(format!("{key}: '{value}' is not a length in microns"));
    let microns: f64 = value.trim().parse().map_err(|_| bad())?;
    nanometres(microns).ok_or_else(bad)
}

/// Parses a whole count of capacitor units.
fn parse_units(key: &str, value: &str) -> Result<u32, LayoutError> {
    value
        .trim()
        .parse()
        .map_err(|_| LayoutError::Parameter(format!("{key}: '{value}' is not a whole count of units")))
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
            "cmfb.cs" => self.cmfb.sense_units = parse_units(key, value)?,
            "cmfb.cr" => self.cmfb.refresh_units = parse_units(key, value)?,
            _ => {
                return Err(LayoutError::Parameter(format!(
                    "unknown cell parameter '{key}': known are tgate.nmos, tgate.pmos, tgate.wn, tgate.wp, tgate.l, mimunit.side, cmfb.cs and cmfb.cr"
                )))
            }
        }
        Ok(())
    }
}

/// Draws every cell. Any refused parameter or shape fails the whole set.
pub fn all(params: &CellParams) -> Result<Vec<CellView>, LayoutError> {
    let sizes = CmfbSizes::new(params.cmfb.sense_units, params.cmfb.refresh_units)
        .map_err(|error| LayoutError::Parameter(error.to_string()))?;
    Ok(vec![
        tgate(&params.tgate)?,
        mimunit(&params.mimunit)?,
        cmfb(&sizes, params)?,
    ])
}
