use crate::circuit::{Description, Port};
use crate::layout::mos::{MosNets, TapKind};
use crate::layout::route::{self, draw_via2, terminal_counts, Block, Bus, Ring, BLOCK_GAP, TRUNK_PITCH, TRUNK_WIDTH};
use crate::layout::{Cell, Direction, LayoutError, PortUse, Rect};
use crate::sizing::bias::BiasSizes;
use crate::tech::{self, Layer};

use super::ota::{alternating, block};
use super::{add_met3_pins, transistor, CellView};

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
    for index in 0..sizes.stack {
        elements.push(transistor(
            &format!("MS{index}"),
            &sizes.sink,
            MosNets::new(&stack_node(sizes, index), "vbcm", &stack_node(sizes, index + 1), "vssa"),
        )?);
    }
    Ok(Description {
        name: "bias".into(),
        ports: ports(),
        elements,
    })
}

/// Node `index` of the stack, from vbcm at the top to vssa at the bottom.
fn stack_node(sizes: &BiasSizes, index: usize) -> String {
    if index == 0 {
        "vbcm".into()
    } else if index == sizes.stack {
        "vssa".into()
    } else {
        format!("n{index}")
    }
}

pub fn bias(sizes: &BiasSizes) -> Result<CellView, LayoutError> {
    let description = description(sizes)?;
    let layout = draw(sizes, &description)?;
    Ok(CellView {
        description,
        layout: Some(layout),
    })
}

/// MB0 and MB1 back to back on one diffusion around their shared source.
fn mirror(sizes: &BiasSizes) -> Block {
    let fingers = sizes.unit.fingers;
    let mut strips = alternating("vssa", "t0", fingers);
    strips.reverse();
    strips.extend(&alternating("vssa", "t1", fingers)[1..]);
    block(&sizes.unit, strips, vec!["ibias"; 2 * fingers], TapKind::Ptap, "vssa")
}

/// A cascode with a dummy finger at each end, as the OTA's input pair has. Each dummy sits
/// between two strips of the outer net and has its gate tied to them, so netgen drops it.
fn cascode(sizes: &BiasSizes, source: &str, drain: &str) -> Block {
    let fingers = sizes.cascode.fingers;
    let inner = alternating(source, drain, fingers);
    let (first, last) = (inner[0], inner[inner.len() - 1]);
    let strips: Vec<&str> = std::iter::once(first)
        .chain(inner.iter().copied())
        .chain(std::iter::once(last))
        .collect();
    let mut gates = vec![first];
    gates.extend(vec!["vcm"; fingers]);
    gates.push(last);
    block(&sizes.cascode, strips, gates, TapKind::Ptap, "vssa")
}

/// MB2 and MB3 on one diffusion with every gate on xr. MB3 sits between the two halves of MB2
/// where it has an even count of fingers, else at the right end. The row ties the gates to a
/// drain of MB2 at an end.
fn pfets(sizes: &BiasSizes) -> Result<Block, LayoutError> {
    let (load, output) = (&sizes.load, &sizes.output);
    if load.length_nm != output.length_nm || load.kind != output.kind {
        return Err(LayoutError::Parameter(
            "bias: MB2 and MB3 share a diffusion and need one device and length".into(),
        ));
    }
    let half = load.fingers / 2;
    let (left, right) = if output.fingers % 2 == 1 {
        (load.fingers, 0)
    } else if load.fingers % 2 == 0 && half % 2 == 0 {
        // two odd halves, so that both ends are drains of MB2
        (half + 1, half - 1)
    } else {
        (load.fingers - half, half)
    };
    let mut strips = alternating("vdda", "xr", left);
    strips.reverse();
    strips.extend(&alternating("vdda", "vbcm", output.fingers)[1..]);
    if right > 0 {
        strips.extend(&alternating("vdda", "xr", right)[1..]);
    }
    // an even load beside an odd output leaves vdda at one end and vbcm at the other
    if strips[0] != "xr" && strips[strips.len() - 1] != "xr" {
        return Err(LayoutError::Parameter(format!(
            "bias: {} fingers of MB2 and {} of MB3 leave no drain of MB2 at an end of their diffusion",
            load.fingers, output.fingers
        )));
    }
    let gates = vec!["xr"; load.fingers + output.fingers];
    Ok(block(load, strips, gates, TapKind::Ntap, "vdda"))
}

/// The series stack on one diffusion: vssa at the left end, the inner nodes in falling order,
/// and vbcm at the right end, where the row ties the gates to it.
fn stack(sizes: &BiasSizes) -> Block {
    let nodes: Vec<String> = (0..=sizes.stack).rev().map(|index| stack_node(sizes, index)).collect();
    block(
        &sizes.sink,
        nodes.iter().map(String::as_str).collect(),
        vec!["vbcm"; sizes.stack],
        TapKind::Ptap,
        "vssa",
    )
}

/// Lanes of the met3 trunks, left to right: over the left end of the stack, and past the right
/// end of the upper row.
const LEFT_LANES: [&str; 3] = ["vssa", "ibias", "vcm"];
const RIGHT_LANES: [&str; 2] = ["vdda", "vbcm"];
/// x of the first lane from the left edge of the stack's ring.
const LANE_START: i64 = 1000;
/// Space between the lanes and the rings of the upper row.
const LANE_CLEAR: i64 = 1500;

/// Places blocks left to right from x0, the outer edge of the first ring. Gives each block
/// with the x of its diffusion's left edge, and the outer edge of the last ring.
fn place(x0: i64, blocks: Vec<Block>) -> (Vec<(Block, i64)>, i64) {
    let mut edge = x0;
    let placed = blocks
        .into_iter()
        .map(|b| {
            let side = (b.outer_width() - b.fingers.span()) / 2;
            let x = edge + side;
            edge = x + b.fingers.span() + side + BLOCK_GAP;
            (b, x)
        })
        .collect();
    (placed, edge - BLOCK_GAP)
}

fn draw(sizes: &BiasSizes, description: &Description) -> Result<Cell, LayoutError> {
    // rows, bottom to top: the stack, then the cascode of the reference, the mirror, the
    // cascode of the copy and the pfets, so that each of t0, t1 and xr joins neighbours
    let mut lanes: Vec<(&str, i64)> = LEFT_LANES
        .iter()
        .enumerate()
        .map(|(index, net)| (*net, LANE_START + index as i64 * TRUNK_PITCH))
        .collect();
    let (stack_row, _) = place(0, vec![stack(sizes)]);
    let (upper_row, upper_end) = place(
        lanes[lanes.len() - 1].1 + LANE_CLEAR,
        vec![
            cascode(sizes, "t0", "ibias"),
            mirror(sizes),
            cascode(sizes, "t1", "xr"),
            pfets(sizes)?,
        ],
    );
    for (index, net) in RIGHT_LANES.iter().enumerate() {
        lanes.push((net, upper_end + LANE_CLEAR + index as i64 * TRUNK_PITCH));
    }
    let rows = [stack_row, upper_row];

    // nets with more than one terminal, or a port, are routed
    let count = terminal_counts(rows.iter().flatten().map(|(b, _)| b));
    let routed = |net: &str| count.get(net).copied().unwrap_or(0) > 1 || description.port(net).is_some();
    let lane_of = |net: &str| -> Vec<i64> { lanes.iter().filter(|(n, _)| *n == net).map(|(_, x)| *x).collect() };
    let order = |net: &str| lanes.iter().position(|(n, _)| *n == net).unwrap_or(lanes.len());
    // no net has a mirror image here, and an empty name has no terminals
    let no_image = |_: &str| String::new();

    let mut cell = Cell::new("bias");
    let mut buses: Vec<Bus> = Vec::new();
    let mut pfet_ring: Option<Ring> = None;
    let mut top = None;
    for (index, placed) in rows.iter().enumerate() {
        let shapes = route::stack_row(&mut cell, &mut top, placed, &routed, &lane_of, &order, &no_image)?;
        buses.extend(shapes.buses);
        if index == 1 {
            pfet_ring = shapes.rings.last().copied();
        }
    }

    let well = pfet_ring
        .expect("the pfets have a ring")
        .outer
        .grow(tech::NWELL_ENCLOSE_NTAP.value);
    cell.add(Layer::Nwell, well, Some("vdda"))?;

    // met3 trunks join the buses of each net and reach down to the lowest edge for the pins
    let crossings: Vec<(&str, i64, Vec<i64>)> = lanes
        .iter()
        .map(|(net, x)| {
            let ys = buses
                .iter()
                .filter(|b| b.net == *net && b.rect.x0 < *x && *x < b.rect.x1)
                .map(|b| b.rect.cy())
                .collect();
            (*net, *x, ys)
        })
        .collect();
    let bottom = crossings
        .iter()
        .flat_map(|(_, _, ys)| ys.iter().map(|y| y - TRUNK_WIDTH / 2))
        .fold(cell.bbox().expect("rows drawn").y0, i64::min);
    let mut pins = Vec::new();
    for (net, x, ys) in crossings {
        let high = ys.iter().max().map_or(bottom, |y| y + TRUNK_WIDTH / 2);
        let trunk = Rect::new(
            x - TRUNK_WIDTH / 2,
            bottom,
            x - TRUNK_WIDTH / 2 + TRUNK_WIDTH,
            high.max(bottom + 2 * TRUNK_WIDTH),
        );
        cell.add(Layer::Met3, trunk, Some(net))?;
        for y in ys {
            draw_via2(&mut cell, x, y, net)?;
        }
        pins.push((
            net.to_string(),
            Rect::new(trunk.x0, trunk.y0, trunk.x1, trunk.y0 + 1000),
        ));
    }

    add_met3_pins(&mut cell, description, pins)?;

    cell.to_origin();
    cell.add_boundary();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeSet;

    use super::*;
    use crate::layout::mos::MosKind;
    use crate::sizing::Device;

    /// The sizes of bp1k.
    fn sizes() -> BiasSizes {
        let device = |kind, fingers, length_nm| Device {
            kind,
            fingers,
            length_nm,
        };
        BiasSizes {
            unit: device(MosKind::Nfet, 1, 4000),
            cascode: device(MosKind::Nfet, 2, 500),
            load: device(MosKind::Pfet, 7, 2000),
            output: device(MosKind::Pfet, 2, 2000),
            sink: device(MosKind::Nfet, 1, 8000),
            stack: 12,
        }
    }

    /// Each diffusion of the layout with the nets of the contacts on it.
    fn diffusions(cell: &Cell) -> Vec<(Rect, BTreeSet<String>)> {
        let shapes = cell.shapes();
        shapes
            .iter()
            .filter(|s| s.layer == Layer::Diff)
            .map(|diff| {
                let nets = shapes
                    .iter()
                    .filter(|s| s.layer == Layer::Licon && diff.rect.contains(&s.rect))
                    .filter_map(|s| s.net.clone())
                    .collect();
                (diff.rect, nets)
            })
            .collect()
    }

    /// Poly fingers of one length that cross a diffusion.
    fn gates_across(cell: &Cell, diff: &Rect, length: i64) -> usize {
        cell.shapes()
            .iter()
            .filter(|s| s.layer == Layer::Poly && s.rect.width() == length)
            .filter(|s| s.rect.y0 < diff.y0 && s.rect.y1 > diff.y1 && diff.x0 < s.rect.x0 && s.rect.x1 < diff.x1)
            .count()
    }

    #[test]
    fn the_stack_is_one_diffusion_with_a_gate_for_each_device() {
        let sizes = sizes();
        let cell = bias(&sizes).unwrap().layout.unwrap();
        let stacks: Vec<_> = diffusions(&cell)
            .into_iter()
            .filter(|(_, nets)| nets.contains("n1"))
            .collect();
        assert_eq!(stacks.len(), 1);
        let (diff, nets) = &stacks[0];
        let nodes: BTreeSet<String> = (0..=sizes.stack).map(|i| stack_node(&sizes, i)).collect();
        assert_eq!(nets, &nodes);
        assert_eq!(gates_across(&cell, diff, sizes.sink.length_nm), sizes.stack);
    }

    #[test]
    fn the_mirror_and_its_reference_share_one_diffusion() {
        let sizes = sizes();
        let cell = bias(&sizes).unwrap().layout.unwrap();
        let shared: Vec<_> = diffusions(&cell)
            .into_iter()
            .filter(|(_, nets)| nets.contains("t0") && nets.contains("t1"))
            .collect();
        assert_eq!(shared.len(), 1);
        let (diff, nets) = &shared[0];
        let expected: BTreeSet<String> = ["t0", "t1", "vssa"].map(String::from).into();
        assert_eq!(nets, &expected);
        assert_eq!(gates_across(&cell, diff, sizes.unit.length_nm), 2 * sizes.unit.fingers);
    }

    #[test]
    fn the_cascode_dummies_sit_on_one_net() {
        let sizes = sizes();
        for (source, drain) in [("t0", "ibias"), ("t1", "xr")] {
            let fingers = cascode(&sizes, source, drain).fingers;
            let last = fingers.gates.len() - 1;
            assert_eq!(
                fingers.gates.iter().filter(|g| *g == "vcm").count(),
                sizes.cascode.fingers
            );
            for (gate, strip) in [(0, 0), (last, last)] {
                assert_eq!(fingers.gates[gate], fingers.strips[strip]);
                assert_eq!(fingers.strips[strip], fingers.strips[strip + 1]);
            }
        }
    }
}
