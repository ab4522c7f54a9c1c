use crate::circuit::{Description, Element, Port};
use crate::layout::mim::{draw_mim, Mim};
use crate::layout::{Cell, Direction, LayoutError, Pin, PortUse, Rect};
use crate::tech::Layer;

use super::CellView;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimunitParams {
    /// capm side, in nm
    pub side: i64,
}

impl Default for MimunitParams {
    fn default() -> Self {
        MimunitParams { side: 5000 }
    }
}

pub fn mimunit(params: &MimunitParams) -> Result<CellView, LayoutError> {
    let mim = Mim::new(params.side, params.side)?;
    let description = Description {
        name: "mimunit".into(),
        ports: vec![
            Port::new("top", Direction::Inout, PortUse::Signal),
            Port::new("bot", Direction::Inout, PortUse::Signal),
        ],
        elements: vec![Element::Mim {
            name: "C".into(),
            mim,
            top: "top".into(),
            bottom: "bot".into(),
        }],
    };

    let mut cell = Cell::new("mimunit");
    let shapes = draw_mim(&mut cell, &mim, "top", "bot", 0, 0)?;
    cell.add_pin(Pin {
        name: "top".into(),
        layer: Layer::Met4,
        rect: shapes.top,
        direction: Direction::Inout,
        usage: PortUse::Signal,
    })?;

    // the bottom plate's label goes on its rim, clear of the capm above it
    let rim = shapes.bottom.x1 - shapes.capm.x1;
    let bottom = shapes.bottom;
    let label = Rect::new(bottom.x0, bottom.y0, bottom.x1, bottom.y0 + rim);
    cell.add_pin(Pin {
        name: "bot".into(),
        layer: Layer::Met3,
        rect: label,
        direction: Direction::Inout,
        usage: PortUse::Signal,
    })?;
    cell.to_origin();
    cell.add_boundary();
    Ok(CellView {
        description,
        layout: Some(cell),
    })
}
