use crate::circuit::{Description, Port};
use crate::layout::mos::MosNets;
use crate::layout::{Direction, LayoutError, PortUse};
use crate::sizing::bias::BiasSizes;

use super::{transistor, CellView};

pub fn ports() -> Vec<Port> {
    vec![
        Port::new("ibias", Direction::Input, PortUse::Signal),
        Port::new("vcm", Direction::Input, PortUse::Signal),
        Port::new("vbcm", Direction::Output, PortUse::Signal),
        Port::new("vdda", Direction::Inout, PortUse::Power),
        Port::new("vssa", Direction::Inout, PortUse::Ground),
    ]
}

/// The bias of both OTAs. IBIAS flows into the ibias pin, through the cascode MBJ (gate at
/// vcm) and the reference MB0, whose gate is the pin: the pin's voltage is vbn, the gate of the
/// tails, and MB0's drain sits at the tail node as the tails' drains do. MB1 and its cascode MBI
/// copy IBIAS into the pfet diode MB2, a replica of one half of the OTA's load, and MB3 copies
/// from MB2 the current of one finger of the OTA's output pfet into MS, a series stack of the
/// sink's nfet wired as a diode. Its gate is vbcm, the sink gate voltage that puts the output at
/// VCM.
pub fn description(sizes: &BiasSizes) -> Result<Description, LayoutError> {
    let mut elements = vec![
        transistor("MB0", &sizes.unit, MosNets::new("t0", "ibias", "vssa", "vssa"))?,
        transistor("MBJ", &sizes.cascode, MosNets::new("ibias", "vcm", "t0", "vssa"))?,
        transistor("MB1", &sizes.unit, MosNets::new("t1", "ibias", "vssa", "vssa"))?,
        transistor("MBI", &sizes.cascode, MosNets::new("xr", "vcm", "t1", "vssa"))?,
        transistor("MB2", &sizes.load, MosNets::new("xr", "xr", "vdda", "vdda"))?,
        transistor("MB3", &sizes.output, MosNets::new("vbcm", "xr", "vdda", "vdda"))?,
    ];
    let node = |index: usize| -> String {
        if index == 0 {
            "vbcm".into()
        } else if index == sizes.stack {
            "vssa".into()
        } else {
            format!("n{index}")
        }
    };
    for index in 0..sizes.stack {
        elements.push(transistor(
            &format!("MS{index}"),
            &sizes.sink,
            MosNets::new(&node(index), "vbcm", &node(index + 1), "vssa"),
        )?);
    }
    Ok(Description {
        name: "bias".into(),
        ports: ports(),
        elements,
    })
}

pub fn bias(sizes: &BiasSizes) -> Result<CellView, LayoutError> {
    Ok(CellView {
        description: description(sizes)?,
        layout: None,
    })
}
