use std::collections::BTreeMap;

use crate::circuit::{Description, Element, Port};
use crate::layout::{Direction, LayoutError, PortUse};
use crate::ratios::Design;
use crate::sizing::switches::SwitchSizing;

use super::caparray::{plate_port, Half, Placement};
use super::CellView;

/// Names of the two arrays, for OA1 and OA2.
pub const ARRAYS: [&str; 2] = ["caparray1", "caparray2"];

/// Ports in the order of the block's port table.
pub fn ports() -> Vec<Port> {
    [
        ("inp", Direction::Input, PortUse::Signal),
        ("inn", Direction::Input, PortUse::Signal),
        ("outp", Direction::Output, PortUse::Signal),
        ("outn", Direction::Output, PortUse::Signal),
        ("vcm", Direction::Input, PortUse::Signal),
        ("ibias", Direction::Input, PortUse::Signal),
        ("clk", Direction::Input, PortUse::Signal),
        ("vdda", Direction::Inout, PortUse::Power),
        ("vssa", Direction::Inout, PortUse::Ground),
        ("vddd", Direction::Inout, PortUse::Power),
    ]
    .into_iter()
    .map(|(name, direction, usage)| Port::new(name, direction, usage))
    .collect()
}

/// The nets of one half in the single-ended names of the filter's table. The virtual ground of a
/// half is the ota input that inverts to that half's output.
struct Nets {
    input: &'static str,
    v1: &'static str,
    output: &'static str,
    vg1: &'static str,
    vg2: &'static str,
}

fn nets(half: Half) -> Nets {
    match half {
        Half::P => Nets {
            input: "inp",
            v1: "v1p",
            output: "outp",
            vg1: "vg1p",
            vg2: "vg2p",
        },
        Half::N => Nets {
            input: "inn",
            v1: "v1n",
            output: "outn",
            vg1: "vg1n",
            vg2: "vg2n",
        },
    }
}

/// One switch of a switched capacitor: the plate, the node it joins and the phase line that
/// closes it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SwitchPlace {
    pub capacitor: String,
    pub half: Half,
    pub plate: &'static str,
    pub node: String,
    pub phase: &'static str,
}

/// The four switches of every switched capacitor in each half. Top plates face the virtual
/// grounds and switch on the early phases. Bottom plates switch on the delayed phases, so a top
/// plate is always opened first and its charge does not depend on the bottom switch.
pub fn switch_places(design: &Design) -> Vec<SwitchPlace> {
    let mut places = Vec::new();
    for half in [Half::P, Half::N] {
        let nets = nets(half);
        for (index, signal, delayed) in [
            (4, nets.input, false),
            (5, nets.output, false),
            (6, nets.input, true),
            (7, nets.v1, true),
        ] {
            if design.units[index] == 0 {
                continue;
            }
            let capacitor = format!("c{}", index + 1);
            let place = |plate, node: &str, phase| SwitchPlace {
                capacitor: capacitor.clone(),
                half,
                plate,
                node: node.to_string(),
                phase,
            };
            if delayed {
                // C7 and C8 sample to VCM in phase 1 and give their charge to OA2 in phase 2
                places.push(place("bot", signal, "p1d"));
                places.push(place("top", "vcm", "p1"));
                places.push(place("bot", "vcm", "p2d"));
                places.push(place("top", nets.vg2, "p2"));
            } else {
                // C5 and C6 charge into OA1 in phase 1 and are cleared in phase 2
                places.push(place("bot", signal, "p1d"));
                places.push(place("top", nets.vg1, "p1"));
                places.push(place("bot", "vcm", "p2d"));
                places.push(place("top", "vcm", "p2"));
            }
        }
    }
    places
}

/// The node that each plate of an unswitched capacitor of one half sits on.
fn fixed_plates(index: usize, half: Half) -> Option<(&'static str, &'static str)> {
    let nets = nets(half);
    match index {
        0 => Some((nets.vg2, nets.input)),
        1 => Some((nets.vg2, nets.output)),
        2 => Some((nets.vg1, nets.output)),
        3 => Some((nets.vg1, nets.v1)),
        _ => None,
    }
}

fn plate_net(capacitor: &str, half: Half, plate: &str) -> String {
    let index: usize = capacitor[1..].parse::<usize>().expect("capacitors are c1 to c8") - 1;
    match fixed_plates(index, half) {
        Some((top, bottom)) => if plate == "top" { top } else { bottom }.to_string(),
        None => plate_port(capacitor, half, plate),
    }
}

/// The block: two otas with their cmfbs, bias, clkgen, the two arrays and the switch network.
/// `arrays` are the placements of OA1's and OA2's array.
pub fn biquad(design: &Design, switches: &SwitchSizing, arrays: &[Placement; 2]) -> Result<CellView, LayoutError> {
    let instance = |name: &str, cell: &str, nets: &[&str]| Element::Instance {
        name: name.into(),
        cell: cell.into(),
        nets: nets.iter().map(|net| net.to_string()).collect(),
    };
    let mut elements = vec![
        instance("BIAS", "bias", &["ibias", "vcm", "vbcm", "vdda", "vssa"]),
        instance(
            "CLKGEN",
            "clkgen",
            &[
                "clk", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "vddd", "vssa",
            ],
        ),
        instance(
            "OTA1",
            "ota",
            &["vg1n", "vg1p", "v1p", "v1n", "vcmfb1", "ibias", "vdda", "vssa"],
        ),
        instance(
            "OTA2",
            "ota",
            &["vg2n", "vg2p", "outp", "outn", "vcmfb2", "ibias", "vdda", "vssa"],
        ),
        instance(
            "CMFB1",
            "cmfb",
            &[
                "v1p", "v1n", "vcmfb1", "vcm", "vbcm", "p1", "p1b", "p2", "p2b", "vdda", "vssa",
            ],
        ),
        instance(
            "CMFB2",
            "cmfb",
            &[
                "outp", "outn", "vcmfb2", "vcm", "vbcm", "p1", "p1b", "p2", "p2b", "vdda", "vssa",
            ],
        ),
    ];

    for (name, placement) in ARRAYS.iter().zip(arrays) {
        let mut nets = Vec::new();
        for member in &placement.capacitors {
            for half in [Half::P, Half::N] {
                for plate in ["top", "bot"] {
                    nets.push(plate_net(&member.name, half, plate));
                }
            }
        }
        nets.push("vssa".into());
        elements.push(Element::Instance {
            name: name.to_uppercase(),
            cell: name.to_string(),
            nets,
        });
    }

    for place in switch_places(design) {
        let upper = place.capacitor.to_uppercase();
        let switch = switches
            .switch(&upper)
            .ok_or_else(|| LayoutError::Parameter(format!("biquad: {upper} has no switch size")))?;
        let complement = format!("{}b", place.phase);
        let role = match (place.plate, place.node.as_str()) {
            ("top", "vcm") => "TC",
            ("bot", "vcm") => "BC",
            ("top", _) => "VG",
            _ => "IN",
        };
        for finger in 0..switch.fingers {
            elements.push(Element::Instance {
                name: format!("S{}{}_{role}_{finger}", &upper[1..], place.half.suffix().to_uppercase()),
                cell: "tgate".into(),
                nets: vec![
                    plate_port(&place.capacitor, place.half, place.plate),
                    place.node.clone(),
                    place.phase.to_string(),
                    complement.clone(),
                    "vdda".into(),
                    "vssa".into(),
                ],
            });
        }
    }

    Ok(CellView {
        description: Description {
            name: "biquad".into(),
            ports: ports(),
            elements,
        },
        layout: None,
    })
}

/// Gates of unit tgates on each net of `top`, through every level of `cells`.
pub fn tgate_gates(top: &Description, cells: &[&Description]) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for element in &top.elements {
        let Element::Instance { cell, nets, .. } = element else {
            continue;
        };
        if cell == "tgate" {
            for net in &nets[2..4] {
                *counts.entry(net.clone()).or_insert(0) += 1;
            }
        } else if let Some(inner) = cells.iter().find(|description| &description.name == cell) {
            let below = tgate_gates(inner, cells);
            for (port, net) in inner.ports.iter().zip(nets) {
                if let Some(count) = below.get(&port.name) {
                    *counts.entry(net.clone()).or_insert(0) += count;
                }
            }
        }
    }
    counts
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tgate(name: &str, gate: &str) -> Element {
        Element::Instance {
            name: name.into(),
            cell: "tgate".into(),
            nets: ["a", "b", gate, &format!("{gate}b"), "vdd", "vss"]
                .map(String::from)
                .to_vec(),
        }
    }

    #[test]
    fn gates_are_counted_through_the_hierarchy() {
        // two tgates on ck inside the inner cell, whose ck port the top ties to p1, and one more on p2
        let inner = Description {
            name: "inner".into(),
            ports: vec![Port::new("ck", Direction::Input, PortUse::Signal)],
            elements: vec![tgate("A", "ck"), tgate("B", "ck")],
        };
        let top = Description {
            name: "top".into(),
            ports: Vec::new(),
            elements: vec![
                Element::Instance {
                    name: "I".into(),
                    cell: "inner".into(),
                    nets: vec!["p1".into()],
                },
                tgate("C", "p2"),
                tgate("D", "p1"),
            ],
        };
        let counts = tgate_gates(&top, &[&inner]);
        assert_eq!(counts.get("p1"), Some(&3));
        assert_eq!(counts.get("p2"), Some(&1));
        assert_eq!(counts.get("p2b"), Some(&1));
        // the inner cell's complement has no port, so it stays inside
        assert_eq!(counts.get("ckb"), None);
    }
}
