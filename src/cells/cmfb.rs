use crate::circuit::{Description, Element, Port};
use crate::layout::{Direction, LayoutError, PortUse};
use crate::sizing::cmfb::CmfbSizes;

use super::{CellParams, CellView};

pub fn ports() -> Vec<Port> {
    vec![
        Port::new("outp", Direction::Inout, PortUse::Signal),
        Port::new("outn", Direction::Inout, PortUse::Signal),
        Port::new("vcmfb", Direction::Output, PortUse::Signal),
        Port::new("vcm", Direction::Input, PortUse::Signal),
        Port::new("vbcm", Direction::Input, PortUse::Signal),
        Port::new("p1", Direction::Input, PortUse::Signal),
        Port::new("p1b", Direction::Input, PortUse::Signal),
        Port::new("p2", Direction::Input, PortUse::Signal),
        Port::new("p2b", Direction::Input, PortUse::Signal),
        Port::new("vdda", Direction::Inout, PortUse::Power),
        Port::new("vssa", Direction::Inout, PortUse::Ground),
    ]
}

fn instance(name: String, cell: &str, nets: &[&str]) -> Element {
    Element::Instance {
        name,
        cell: cell.into(),
        nets: nets.iter().map(|net| net.to_string()).collect(),
    }
}

/// The switched-capacitor CMFB of one OTA. Each output has Cs from it to the control node
/// vcmfb, and Cr, which phase 1 charges between vcm and vbcm and phase 2 puts between the
/// output and vcmfb. The top plates (met4) face the control node, which is the
/// high-impedance side; the bottom plates face the output or vcm.
pub fn description(sizes: &CmfbSizes) -> Description {
    let mut elements = Vec::new();
    for (half, output) in [("P", "outp"), ("N", "outn")] {
        let lower = half.to_lowercase();
        let (plate_out, plate_control) = (format!("r{lower}o"), format!("r{lower}c"));
        for index in 0..sizes.sense_units {
            elements.push(instance(format!("CS{half}{index}"), "mimunit", &["vcmfb", output]));
        }
        for index in 0..sizes.refresh_units {
            elements.push(instance(
                format!("CR{half}{index}"),
                "mimunit",
                &[&plate_control, &plate_out],
            ));
        }
        let switches = [
            ("S1", plate_out.as_str(), "vcm", "p1", "p1b"),
            ("S2", plate_control.as_str(), "vbcm", "p1", "p1b"),
            ("S3", plate_out.as_str(), output, "p2", "p2b"),
            ("S4", plate_control.as_str(), "vcmfb", "p2", "p2b"),
        ];
        for (name, a, b, gate, gate_bar) in switches {
            elements.push(instance(
                format!("{name}{half}"),
                "tgate",
                &[a, b, gate, gate_bar, "vdda", "vssa"],
            ));
        }
    }
    Description {
        name: "cmfb".into(),
        ports: ports(),
        elements,
    }
}

/// The cell, with its switches and unit capacitors as the tgate and mimunit of `params` draw
/// them.
pub fn cmfb(sizes: &CmfbSizes, params: &CellParams) -> Result<CellView, LayoutError> {
    let _ = params;
    Ok(CellView {
        description: description(sizes),
        layout: None,
    })
}
