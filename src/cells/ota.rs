use crate::circuit::{Description, Element, Port};
use crate::gmid::WIDTH_UM;
use crate::layout::mos::{Mos, MosNets};
use crate::layout::{nanometres, Direction, LayoutError, PortUse};
use crate::sizing::{Device, Sizes};

use super::CellView;

fn transistor(name: &str, device: &Device, nets: MosNets) -> Result<Element, LayoutError> {
    let width = nanometres(WIDTH_UM).expect("the table width is on the grid");
    Ok(Element::Mos {
        name: name.into(),
        mos: Mos::new(device.kind, width, device.length_nm, device.fingers)?,
        nets,
    })
}

pub fn ports() -> Vec<Port> {
    vec![
        Port::new("inp", Direction::Input, PortUse::Signal),
        Port::new("inn", Direction::Input, PortUse::Signal),
        Port::new("outp", Direction::Output, PortUse::Signal),
        Port::new("outn", Direction::Output, PortUse::Signal),
        Port::new("vcmfb", Direction::Input, PortUse::Signal),
        Port::new("vbn", Direction::Input, PortUse::Signal),
        Port::new("vdda", Direction::Inout, PortUse::Power),
        Port::new("vssa", Direction::Inout, PortUse::Ground),
    ]
}

/// The two-stage OTA of the sizing. It has no layout yet.
pub fn ota(sizes: &Sizes) -> Result<CellView, LayoutError> {
    let mut elements = vec![transistor(
        "M0",
        &sizes.tail,
        MosNets::new("tail", "vbn", "vssa", "vssa"),
    )?];

    // half a drives outp from inp, half b outn from inn
    for (half, input, first, other, output, node) in [
        ("A", "inp", "xa", "xb", "outp", "za"),
        ("B", "inn", "xb", "xa", "outn", "zb"),
    ] {
        elements.push(transistor(
            &format!("M1{half}"),
            &sizes.input,
            MosNets::new(first, input, "tail", "vssa"),
        )?);
        elements.push(transistor(
            &format!("M3{half}"),
            &sizes.diode,
            MosNets::new(first, first, "vdda", "vdda"),
        )?);
        elements.push(transistor(
            &format!("M4{half}"),
            &sizes.cross,
            MosNets::new(first, other, "vdda", "vdda"),
        )?);
        elements.push(transistor(
            &format!("M5{half}"),
            &sizes.output,
            MosNets::new(output, first, "vdda", "vdda"),
        )?);
        elements.push(transistor(
            &format!("M6{half}"),
            &sizes.sink,
            MosNets::new(output, "vcmfb", "vssa", "vssa"),
        )?);

        // nulling resistor: nfets in series from the first-stage output to the Miller capacitor
        for index in 0..sizes.nulling_series {
            let from = if index == 0 {
                first.to_string()
            } else {
                format!("{node}{index}")
            };
            let to = if index + 1 == sizes.nulling_series {
                node.to_string()
            } else {
                format!("{node}{}", index + 1)
            };
            elements.push(transistor(
                &format!("MZ{half}{index}"),
                &sizes.nulling,
                MosNets::new(&to, "vdda", &from, "vssa"),
            )?);
        }

        // the bottom plate faces the output, which is the low-impedance side
        for index in 0..sizes.miller_units {
            elements.push(Element::Mim {
                name: format!("CC{half}{index}"),
                mim: sizes.unit,
                top: node.into(),
                bottom: output.into(),
            });
        }
    }

    Ok(CellView {
        description: Description {
            name: "ota".into(),
            ports: ports(),
            elements,
        },
        layout: None,
    })
}
