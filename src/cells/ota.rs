use crate::circuit::{Description, Element, Port};
use crate::gmid::WIDTH_UM;
use crate::layout::mim::Mim;
use crate::layout::mos::{Fingers, MosKind, MosNets, TapKind};
use crate::layout::route::{
    draw_via2, draw_via3, stack_row, terminal_counts, Block, Bus, Ring, BLOCK_GAP, TRUNK_PITCH, TRUNK_WIDTH,
};
use crate::layout::{nanometres, Cell, Direction, LayoutError, PortUse, Rect};
use crate::sizing::{Device, Sizes, PAIR_FINGER_STEP};
use crate::tech::{self, Layer};

use super::{add_met3_pins, transistor, CellView};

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

/// The two-stage OTA of the sizing, with its layout.
pub fn ota(sizes: &Sizes) -> Result<CellView, LayoutError> {
    let mut view = description(sizes)?;
    view.layout = Some(draw(sizes, &view.description)?.cell);
    Ok(view)
}

/// The layout alone, with the figures that its own checks compare with.
pub fn layout(sizes: &Sizes) -> Result<OtaLayout, LayoutError> {
    draw(sizes, &description(sizes)?.description)
}

fn description(sizes: &Sizes) -> Result<CellView, LayoutError> {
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

        // the nulling pfet's body rides on the first stage, as its replica's does on its source
        elements.push(transistor(
            &format!("MZ{half}"),
            &sizes.nulling,
            MosNets::new(node, "zg", first, first),
        )?);

        // the bottom plate faces the output, which is the low-impedance side
        for index in 0..sizes.miller_count {
            elements.push(Element::Mim {
                name: format!("CC{half}{index}"),
                mim: sizes.miller,
                top: node.into(),
                bottom: output.into(),
            });
        }
    }

    // replica stack of the nulling gate, zg
    let replica = &sizes.replica;
    elements.push(transistor(
        "MRO",
        &replica.output,
        MosNets::new("zr", "zr", "vdda", "vdda"),
    )?);
    elements.push(transistor(
        "MRZ",
        &replica.nulling,
        MosNets::new("zg", "zg", "zr", "zr"),
    )?);
    elements.push(transistor(
        "MRS",
        &replica.sink,
        MosNets::new("zg", "vbn", "vssa", "vssa"),
    )?);

    Ok(CellView {
        description: Description {
            name: "ota".into(),
            ports: ports(),
            elements,
        },
        layout: None,
    })
}

/// The layout and the figures that its checks compare with.
pub struct OtaLayout {
    pub cell: Cell,
    /// hole of the p+ ring around the input pair
    pub guard_ring: Rect,
}

/// The net of the other half: xa and xb, za1 and zb1, inp and inn, outp and outn.
fn other_half(net: &str) -> String {
    let swap = [("xa", "xb"), ("za", "zb"), ("inp", "inn"), ("outp", "outn")];
    for (a, b) in swap {
        if let Some(rest) = net.strip_prefix(a) {
            return format!("{b}{rest}");
        }
        if let Some(rest) = net.strip_prefix(b) {
            return format!("{a}{rest}");
        }
    }
    net.to_string()
}

/// The block of half b: the fingers of half a in mirror order, on the nets of half b.
fn mirrored(block: &Block) -> Block {
    let mut fingers = block.fingers.clone();
    fingers.strips = fingers.strips.iter().rev().map(|n| other_half(n)).collect();
    fingers.gates = fingers.gates.iter().rev().map(|n| other_half(n)).collect();
    Block {
        fingers,
        ring_net: other_half(&block.ring_net),
        ..block.clone()
    }
}

pub(crate) fn block(device: &Device, strips: Vec<&str>, gates: Vec<&str>, tap: TapKind, ring_net: &str) -> Block {
    let width = nanometres(WIDTH_UM).expect("the table width is on the grid");
    Block {
        fingers: Fingers {
            kind: device.kind,
            width,
            length: device.length_nm,
            strips: strips.into_iter().map(String::from).collect(),
            gates: gates.into_iter().map(String::from).collect(),
        },
        tap,
        ring_net: ring_net.into(),
    }
}

/// Strips of a transistor whose sources are on `source`: source, drain, source and so on.
pub(crate) fn alternating<'a>(source: &'a str, drain: &'a str, fingers: usize) -> Vec<&'a str> {
    (0..=fingers).map(|i| if i % 2 == 0 { source } else { drain }).collect()
}

/// One transistor alone on its diffusion, in a ring on its source, which is the rail of its
/// kind: p+ on vssa for an nfet, n+ on vdda for a pfet.
fn plain(device: &Device, source: &str, drain: &str, gate: &str) -> Block {
    let tap = match device.kind {
        MosKind::Nfet => TapKind::Ptap,
        MosKind::Pfet => TapKind::Ntap,
    };
    block(
        device,
        alternating(source, drain, device.fingers),
        vec![gate; device.fingers],
        tap,
        source,
    )
}

/// The input pair in two-finger units with a drain between two tail strips, in the order
/// ABBA repeated, and one dummy finger at each end with its gate tied to the tail, so that all
/// its terminals are on one net.
fn pair(input: &Device) -> Result<Block, LayoutError> {
    if input.fingers == 0 || !input.fingers.is_multiple_of(PAIR_FINGER_STEP) {
        return Err(LayoutError::Parameter(format!(
            "ota: the input pair needs a multiple of {PAIR_FINGER_STEP} fingers for its ABBA units, not {}",
            input.fingers
        )));
    }
    let mut strips = vec!["tail", "tail"];
    let mut gates = vec!["tail"];
    for unit in 0..input.fingers {
        let (drain, gate) = if matches!(unit % 4, 0 | 3) {
            ("xa", "inp")
        } else {
            ("xb", "inn")
        };
        strips.extend([drain, "tail"]);
        gates.extend([gate, gate]);
    }
    strips.push("tail");
    gates.push("tail");
    Ok(block(input, strips, gates, TapKind::Ptap, "vssa"))
}

/// Places the blocks of a row symmetrically about x = 0: an optional block in the middle, then
/// the blocks of half a leftwards from the middle and their mirror images rightwards. Gives
/// each block with the x of its diffusion's left edge, and the half width of the row.
fn place(middle: Option<Block>, half: &[Block]) -> (Vec<(Block, i64)>, i64) {
    let ring_side = |b: &Block| (b.outer_width() - b.fingers.span()) / 2;
    let mut placed = Vec::new();
    let mut edge = match &middle {
        Some(b) => {
            let x = -tech::snap(b.fingers.span() / 2);
            placed.push((b.clone(), x));
            x - ring_side(b) - BLOCK_GAP
        }
        None => -BLOCK_GAP / 2,
    };
    for b in half {
        let x = edge - ring_side(b) - b.fingers.span();
        let image = mirrored(b);
        placed.push((b.clone(), x));
        placed.push((image, -x - b.fingers.span()));
        edge = x - ring_side(b) - BLOCK_GAP;
    }
    (placed, -(edge + BLOCK_GAP))
}

/// Lanes of the met3 trunks, from the middle outwards on each side. Nets of half a run on the
/// left, their images on the right, and the shared nets on both.
const LANES: [&str; 10] = ["xa", "za", "outp", "inp", "zg", "zr", "vcmfb", "vbn", "vdda", "vssa"];
const PINNED: [&str; 8] = ["inp", "inn", "outp", "outn", "vcmfb", "vbn", "vdda", "vssa"];
/// Space from the widest row to the first lane.
const LANE_CLEAR: i64 = 1500;
/// Space from the rows' highest metal to the bottom plates, over capm.2b_a.
const PLATE_CLEAR: i64 = 2500;
/// Height of the via3 that lifts each nulling node to met4, below the plate by capm.11.
const LIFT: i64 = 1700;
/// Space between the bottom plates of the two Miller capacitors.
const ARRAY_GAP: i64 = 2000;
/// Height of a met4 strap that joins a row of top plates.
const STRAP: i64 = 1000;

fn draw(sizes: &Sizes, description: &Description) -> Result<OtaLayout, LayoutError> {
    // rows, bottom to top: the replica's nulling diode; the tail with the replica's sink and the
    // nulling pfets; the sinks and the input pair; the replica's output diode, loads and outputs
    let replica = &sizes.replica;
    if replica.sink.kind != sizes.tail.kind || replica.sink.length_nm != sizes.tail.length_nm {
        return Err(LayoutError::Parameter(
            "ota: the replica's sink shares the tail's diffusion and needs its device and length".into(),
        ));
    }
    if replica.sink.fingers != 1 {
        return Err(LayoutError::Parameter(format!(
            "ota: the replica's sink is drawn as one finger beside the tail, not {}",
            replica.sink.fingers
        )));
    }
    let mut tail_strips = vec!["zg"];
    tail_strips.extend(alternating("vssa", "tail", sizes.tail.fingers));
    let tail = block(
        &sizes.tail,
        tail_strips,
        vec!["vbn"; sizes.tail.fingers + 1],
        TapKind::Ptap,
        "vssa",
    );
    let replica_nulling = plain(&replica.nulling, "zr", "zg", "zg");
    let replica_output = plain(&replica.output, "vdda", "zr", "zr");
    // each nulling pfet sits in a well of its own on its body, the first stage
    let nulling = plain(&sizes.nulling, "xa", "za", "zg");
    let sink = plain(&sizes.sink, "vssa", "outp", "vcmfb");
    let output = plain(&sizes.output, "vdda", "outp", "xa");
    // diode and cross-coupled loads share one diffusion, the diode nearer the middle
    let load_fingers = sizes.diode.fingers + sizes.cross.fingers;
    let mut load_gates = vec!["xb"; sizes.cross.fingers];
    load_gates.extend(vec!["xa"; sizes.diode.fingers]);
    if sizes.diode.length_nm != sizes.cross.length_nm {
        return Err(LayoutError::Parameter(
            "ota: the diode and cross-coupled loads share a diffusion and need one length".into(),
        ));
    }
    let load = block(
        &sizes.diode,
        alternating("vdda", "xa", load_fingers),
        load_gates,
        TapKind::Ntap,
        "vdda",
    );
    let rows = [
        place(Some(replica_nulling), &[]),
        place(Some(tail), &[nulling]),
        place(Some(pair(&sizes.input)?), &[sink]),
        place(Some(replica_output), &[load, output]),
    ];

    // nets with more than one terminal, or a port, are routed
    let mut count = terminal_counts(rows.iter().flat_map(|(placed, _)| placed.iter().map(|(b, _)| b)));
    // the nulling nodes also reach the Miller capacitors
    for net in ["za", "zb"] {
        *count.entry(net.to_string()).or_default() += 1;
    }
    let routed = |net: &str| count.get(net).copied().unwrap_or(0) > 1 || description.port(net).is_some();

    let widest = rows.iter().map(|(_, half)| *half).max().unwrap_or(0);
    let lane_x = |index: usize| -(widest + LANE_CLEAR + index as i64 * TRUNK_PITCH);
    let lanes = |net: &str| -> Vec<i64> {
        if net == "tail" {
            return vec![0];
        }
        let left = LANES.iter().position(|n| *n == net);
        let right = LANES.iter().position(|n| other_half(n) == net);
        match (left, right) {
            (Some(l), Some(r)) if l == r => vec![lane_x(l), -lane_x(l)],
            (Some(l), _) => vec![lane_x(l)],
            (_, Some(r)) => vec![-lane_x(r)],
            _ => Vec::new(),
        }
    };
    let order = |net: &str| {
        LANES
            .iter()
            .position(|n| *n == net || other_half(n) == net)
            .unwrap_or(LANES.len())
    };

    let mut cell = Cell::new("ota");
    let mut buses: Vec<Bus> = Vec::new();
    let mut guard_ring: Option<Ring> = None;
    let mut supply_wells: Vec<Rect> = Vec::new();
    let mut top = None;
    for (index, (placed, _)) in rows.iter().enumerate() {
        let shapes = stack_row(&mut cell, &mut top, placed, &routed, &lanes, &order, &other_half)?;
        buses.extend(shapes.buses);
        let rings = shapes.rings;
        if index == 2 {
            // the pair is the middle block of the third row
            guard_ring = rings.first().copied();
        }
        // pfets on vdda share one well, and every other pfet has a well of its own on its ring's net
        for ((block, _), ring) in placed.iter().zip(&rings) {
            if block.tap != TapKind::Ntap {
                continue;
            }
            let well = ring.outer.grow(tech::NWELL_ENCLOSE_NTAP.value);
            if block.ring_net == "vdda" {
                supply_wells.push(well);
            } else {
                cell.add(Layer::Nwell, well, Some(&block.ring_net))?;
            }
        }
    }
    let well = supply_wells
        .into_iter()
        .reduce(|a, b| a.union(&b))
        .expect("the loads have rings");
    cell.add(Layer::Nwell, well, Some("vdda"))?;

    // met3 trunks join the buses of each net, and the ports reach down to the lowest edge
    let rows_top = cell.bbox().expect("rows drawn").y1;
    let bottom = cell.bbox().expect("rows drawn").y0;
    let plate_y = rows_top + PLATE_CLEAR;
    let mut lane_nets: Vec<(String, i64)> = Vec::new();
    for net in LANES
        .iter()
        .map(|n| n.to_string())
        .chain(LANES.iter().map(|n| other_half(n)))
        .chain(["tail".to_string()])
    {
        for x in lanes(&net) {
            if !lane_nets.contains(&(net.clone(), x)) {
                lane_nets.push((net.clone(), x));
            }
        }
    }
    let mut pins = Vec::new();
    for (net, x) in &lane_nets {
        let ys: Vec<i64> = buses
            .iter()
            .filter(|b| &b.net == net && b.rect.x0 < *x && *x < b.rect.x1)
            .map(|b| b.rect.cy())
            .collect();
        if ys.is_empty() {
            continue;
        }
        let pinned = PINNED.contains(&net.as_str()) && (*x < 0 || !LANES.contains(&net.as_str()));
        let mut y0 = ys.iter().min().copied().unwrap_or(0) - TRUNK_WIDTH / 2;
        let mut y1 = ys.iter().max().copied().unwrap_or(0) + TRUNK_WIDTH / 2;
        if pinned {
            y0 = y0.min(bottom);
        }
        // a trunk that meets one bus only still needs m3.6's area
        y1 = y1.max(y0 + 2 * TRUNK_WIDTH);
        if net == "outp" || net == "outn" {
            y1 = plate_y + TRUNK_WIDTH;
        }
        if net == "za" || net == "zb" {
            y1 = plate_y - LIFT;
            draw_via3(&mut cell, *x, y1, net)?;
        }
        let trunk = Rect::new(x - TRUNK_WIDTH / 2, y0, x - TRUNK_WIDTH / 2 + TRUNK_WIDTH, y1);
        cell.add(Layer::Met3, trunk, Some(net))?;
        for y in ys {
            draw_via2(&mut cell, *x, y, net)?;
        }
        if pinned {
            pins.push((net.clone(), Rect::new(trunk.x0, trunk.y0, trunk.x1, trunk.y0 + 1000)));
        }
    }

    // Miller capacitors: a met3 bottom plate on the output under a grid of units whose top
    // plates join in met4 to the trunk of the nulling node
    let outer = -lane_x(LANES.len() - 1) + TRUNK_WIDTH;
    for (bottom_net, top_net) in [("outp", "za"), ("outn", "zb")] {
        let side = if bottom_net == "outp" { -1 } else { 1 };
        draw_miller(
            &mut cell,
            &sizes.miller,
            sizes.miller_count as usize,
            side,
            outer,
            plate_y,
            bottom_net,
            top_net,
            -side * lane_x(LANES.iter().position(|n| *n == "za").expect("za has a lane")),
        )?;
    }

    add_met3_pins(&mut cell, description, pins)?;

    let origin = cell.bbox().expect("drawn");
    cell.to_origin();
    cell.add_boundary();
    let guard_ring = guard_ring
        .expect("the pair has a ring")
        .inner
        .shift(-origin.x0, -origin.y0);
    Ok(OtaLayout { cell, guard_ring })
}

/// Draws one Miller capacitor on the side of x = 0 that `side` gives, from the middle gap out
/// to `outer`, with its plate's lower edge at `plate_y`. The top plates join a met4 spine that
/// runs down to the via3 at `lift_x` on the top plate's trunk.
#[allow(clippy::too_many_arguments)]
fn draw_miller(
    cell: &mut Cell,
    unit: &Mim,
    units: usize,
    side: i64,
    outer: i64,
    plate_y: i64,
    bottom_net: &str,
    top_net: &str,
    lift_x: i64,
) -> Result<(), LayoutError> {
    let enclose = tech::M3_ENCLOSE_CAPM.value;
    let pitch_x = unit.width + tech::CAPM_SPACE.value;
    let pitch_y = unit.length + tech::CAPM_SPACE.value;
    let room = outer - ARRAY_GAP / 2 - 2 * enclose + tech::CAPM_SPACE.value;
    let columns = ((room / pitch_x) as usize).max(1);
    let rows = units.div_ceil(columns);
    let width = columns as i64 * pitch_x - tech::CAPM_SPACE.value;
    let height = rows as i64 * pitch_y - tech::CAPM_SPACE.value;

    // columns from the outer edge inwards, so that both halves are mirror images
    let x_outer = side * outer;
    let x0 = if side < 0 {
        x_outer + enclose
    } else {
        x_outer - enclose - width
    };
    let y0 = plate_y + enclose;
    let plate = Rect::new(x0, y0, x0 + width, y0 + height).grow(enclose);
    cell.add(Layer::Met3, plate, Some(bottom_net))?;

    // one met4 sheet over the top plates of the full rows: separate straps across the 0.84 um
    // gaps would leave slivers within 0.4 um of the wide plates (met4.5a)
    let mut sheet: Option<Rect> = None;
    let mut lowest: Option<Rect> = None;
    for row in 0..rows {
        let in_row = (units - row * columns).min(columns);
        let y = y0 + row as i64 * pitch_y;
        for column in 0..in_row {
            let index = if side < 0 { column } else { columns - 1 - column };
            crate::layout::mim::draw_mim_on_plate(cell, unit, top_net, x0 + index as i64 * pitch_x, y)?;
        }
        let full = Rect::new(x0, y, x0 + width, y + unit.length);
        let covered = if in_row == columns {
            sheet = Some(sheet.map_or(full, |s| s.union(&full)));
            full
        } else {
            // the last row keeps its units at the outer edge, and its met4 reaches down over
            // the gap to the sheet
            let part = in_row as i64 * pitch_x - tech::CAPM_SPACE.value;
            let reach = if row == 0 { 0 } else { tech::CAPM_SPACE.value };
            let rect = if side < 0 {
                Rect::new(full.x0, full.y0 - reach, full.x0 + part, full.y1)
            } else {
                Rect::new(full.x1 - part, full.y0 - reach, full.x1, full.y1)
            };
            cell.add(Layer::Met4, rect, Some(top_net))?;
            rect
        };
        lowest.get_or_insert(covered);
    }
    if let Some(sheet) = sheet {
        cell.add(Layer::Met4, sheet, Some(top_net))?;
    }

    let via_y = plate_y - LIFT;
    let lowest = lowest.expect("at least one unit");
    let drop = Rect::new(
        lift_x - STRAP / 2,
        via_y - STRAP / 2,
        lift_x - STRAP / 2 + STRAP,
        lowest.y0 + STRAP,
    );
    cell.add(Layer::Met4, drop, Some(top_net))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn input(fingers: usize) -> Device {
        Device {
            kind: crate::layout::mos::MosKind::Nfet,
            fingers,
            length_nm: 500,
        }
    }

    /// Mean finger index of the gates on a net.
    fn centroid(block: &Block, net: &str) -> f64 {
        let found: Vec<usize> = (0..block.fingers.gates.len())
            .filter(|&i| block.fingers.gates[i] == net)
            .collect();
        found.iter().sum::<usize>() as f64 / found.len() as f64
    }

    #[test]
    fn the_pair_has_one_centroid_and_a_dummy_at_each_end() {
        for fingers in [4, 8] {
            let pair = pair(&input(fingers)).unwrap();
            let gates = &pair.fingers.gates;
            assert_eq!(gates.iter().filter(|g| *g == "inp").count(), fingers);
            assert_eq!(gates.iter().filter(|g| *g == "inn").count(), fingers);
            assert_eq!(centroid(&pair, "inp"), centroid(&pair, "inn"));
            assert_eq!((gates[0].as_str(), gates[gates.len() - 1].as_str()), ("tail", "tail"));
            let strips = &pair.fingers.strips;
            assert_eq!((strips[0].as_str(), strips[1].as_str()), ("tail", "tail"));
        }
    }

    #[test]
    fn the_mirror_image_swaps_the_halves() {
        let image = mirrored(&pair(&input(4)).unwrap());
        let original = pair(&input(4)).unwrap();
        let swapped: Vec<String> = original.fingers.gates.iter().rev().map(|n| other_half(n)).collect();
        assert_eq!(image.fingers.gates, swapped);
        assert_eq!(other_half("za3"), "zb3");
        assert_eq!(other_half("outn"), "outp");
        assert_eq!(other_half("vdda"), "vdda");
    }
}
