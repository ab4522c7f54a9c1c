use crate::circuit::{Description, Element, Port};
use crate::layout::mim::{draw_mim_on_plate, Mim};
use crate::layout::route::{draw_via1, draw_via2, draw_via3, TRACK_PITCH, TRACK_WIDTH, TRUNK_PITCH, TRUNK_WIDTH};
use crate::layout::{Cell, Direction, LayoutError, PortUse, Rect};
use crate::ratios::cmfb::CmfbSizes;
use crate::tech::{self, Layer};

use super::{add_met3_pins, tgate, CellParams, CellView};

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

/// The four switches of one half: name, a, b, gate and inverted gate. S1 and S2 charge Cr
/// between vcm and vbcm in phase 1, S3 and S4 put it between the output and vcmfb in phase 2.
fn switches<'a>(output: &'a str, plate_out: &'a str, plate_control: &'a str) -> [[&'a str; 5]; 4] {
    [
        ["S1", plate_out, "vcm", "p1", "p1b"],
        ["S2", plate_control, "vbcm", "p1", "p1b"],
        ["S3", plate_out, output, "p2", "p2b"],
        ["S4", plate_control, "vcmfb", "p2", "p2b"],
    ]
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
        for [name, a, b, gate, gate_bar] in switches(output, &plate_out, &plate_control) {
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
    let description = description(sizes);
    let layout = draw(sizes, params, &description)?;
    Ok(CellView {
        description,
        layout: Some(layout),
    })
}

/// Bottom plates of different nets stand this far apart: capm.2b's 1.2 um and 0.1 um more,
/// so that each capm keeps Magic's 1.34 um from the other plate with margin.
const PLATE_GAP: i64 = 1300;
/// Space from the highest met3 that belongs to no plate up to the plates, for the same rule.
const PLATE_CLEAR: i64 = 1300;
/// Space between neighbouring switches, which keeps their implants nsdm.1 and psdm.1 apart.
const SWITCH_GAP: i64 = 360;
/// Space between the switches' boxes and the nearest bus track.
const SWITCH_CLEAR: i64 = 300;
/// How far met2 and met3 run past the centre of a via at their end.
const VIA_END: i64 = 200;
/// How far a bus runs past its outermost via.
const BUS_END: i64 = 200;
/// Width of a met4 strap or drop that joins a top-plate net to its via3.
const DROP: i64 = 600;
/// Height of each pin at the foot of its trunk.
const PIN_HEIGHT: i64 = 1000;

/// Bus tracks below the switches, nearest first, and above them.
const LOWER: [&str; 5] = ["vssa", "p1", "p2", "vcm", "vbcm"];
const UPPER: [&str; 3] = ["vdda", "p1b", "p2b"];
/// Buses that a trunk in the middle of the cell brings down to a pin.
const MIDDLE: [&str; 6] = ["vssa", "vdda", "p1", "p1b", "p2", "p2b"];
/// Switches of a half from its outer edge inwards, as indices into `switches`: S2, S1, S3, S4.
const ROW: [usize; 4] = [1, 0, 2, 3];

/// Centre of a bus track, below the switches or above `switch_top`.
fn track(net: &str, switch_top: i64) -> i64 {
    if let Some(index) = LOWER.iter().position(|n| *n == net) {
        return -(SWITCH_CLEAR + TRACK_WIDTH / 2 + index as i64 * TRACK_PITCH);
    }
    let index = UPPER.iter().position(|n| *n == net).expect("a bus net");
    switch_top + SWITCH_CLEAR + TRACK_WIDTH / 2 + index as i64 * TRACK_PITCH
}

/// Nets of the N half for those of the P half.
fn image(net: &str) -> String {
    match net {
        "outp" => "outn",
        "rpo" => "rno",
        "rpc" => "rnc",
        other => other,
    }
    .to_string()
}

fn mirror(rect: &Rect) -> Rect {
    Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1)
}

/// Copies the shapes of `source` but its nwell into `cell`, mirrored about x = 0 where
/// `mirrored` is set, then moved by `dx`, with each net renamed. The nwells of neighbouring
/// switches would stand closer than nwell.2a, so the caller draws one across them.
fn place(
    cell: &mut Cell,
    source: &Cell,
    dx: i64,
    mirrored: bool,
    rename: &dyn Fn(&str) -> String,
) -> Result<(), LayoutError> {
    for shape in source.shapes() {
        if matches!(shape.layer, Layer::Boundary | Layer::Nwell) {
            continue;
        }
        let rect = if mirrored { mirror(&shape.rect) } else { shape.rect };
        let net = shape.net.as_deref().map(rename);
        cell.add(shape.layer, rect.shift(dx, 0), net.as_deref())?;
    }
    Ok(())
}

/// Units on one met3 plate in rows of `columns`, the plate's lower-left corner at (x, y).
/// Gives the plate and the box of the capm grid.
#[allow(clippy::too_many_arguments)]
fn draw_array(
    cell: &mut Cell,
    unit: &Mim,
    units: u32,
    columns: u32,
    x: i64,
    y: i64,
    top: &str,
    bottom: &str,
) -> Result<(Rect, Rect), LayoutError> {
    let enclose = tech::M3_ENCLOSE_CAPM.value;
    let space = tech::CAPM_SPACE.value;
    let rows = units.div_ceil(columns);
    let width = i64::from(columns) * (unit.width + space) - space;
    let height = i64::from(rows) * (unit.length + space) - space;
    let grid = Rect::new(x + enclose, y + enclose, x + enclose + width, y + enclose + height);
    let plate = grid.grow(enclose);
    cell.add(Layer::Met3, plate, Some(bottom))?;
    for index in 0..units {
        let (row, column) = (i64::from(index / columns), i64::from(index % columns));
        let ux = grid.x0 + column * (unit.width + space);
        let uy = grid.y0 + row * (unit.length + space);
        draw_mim_on_plate(cell, unit, top, ux, uy)?;
    }
    Ok((plate, grid))
}

/// Columns of a square array, or of the nearest to a square with no more rows than columns.
fn columns(units: u32) -> u32 {
    (1..=units).find(|c| c * c >= units).unwrap_or(1)
}

/// Span of a met4 drop centred on `x` up into a grid of units `side` wide. A drop that would
/// end within m4.2 of a unit's met4 is widened to overlap it, since the check of each shape
/// as it is added sees the two apart even where the sheet above joins them.
fn landing(x: i64, grid: &Rect, side: i64) -> (i64, i64) {
    let (mut x0, mut x1) = (x - DROP / 2, x + DROP / 2);
    let space = tech::M4_SPACE.value;
    let mut column = grid.x0;
    while column < grid.x1 {
        let end = column + side;
        if x1 < column && column - x1 < space {
            x1 = column + DROP / 2;
        }
        if end < x0 && x0 - end < space {
            x0 = end - DROP / 2;
        }
        column = end + tech::CAPM_SPACE.value;
    }
    (x0, x1)
}

/// Where a half is tied to the shared buses and pins.
struct Half {
    cell: Cell,
    /// bus net and x of each via on it
    taps: Vec<(String, i64)>,
    /// pins at the foot of the trunks
    pins: Vec<(String, Rect)>,
}

/// The P half, left of x = 0: Cs on one plate at the middle, Cr on its own plate outside it,
/// and the four switches in a row below. Each switch takes a and b out on met3 trunks, one
/// lane each, and its gates and supplies drop on met1 to met2 buses above and below the row.
fn draw_half(sizes: &CmfbSizes, switch: &Cell, unit: &Mim) -> Result<Half, LayoutError> {
    let mut cell = Cell::new("half");
    let mut taps = Vec::new();
    let mut pins = Vec::new();

    let frame = switch.bbox().expect("the tgate is drawn");
    let pin = |name: &str| {
        switch
            .pins()
            .iter()
            .find(|p| p.name == name)
            .map(|p| p.rect)
            .expect("the tgate has its pins")
    };
    let (a, b) = (pin("a"), pin("b"));
    let middle = tech::snap((a.cx() + b.cx()) / 2);
    let pitch = (2 * TRUNK_PITCH).max(tech::on_grid(frame.width() + SWITCH_GAP));
    let well = switch
        .shapes()
        .iter()
        .find(|s| s.layer == Layer::Nwell)
        .map(|s| s.rect)
        .expect("the tgate has an nwell");

    // tracks and the lowest edge, where the pins are
    let bus_y = |net: &str| track(net, frame.y1);
    let bottom = bus_y(LOWER[LOWER.len() - 1]) - VIA_END;
    let lift_y = bus_y(UPPER[UPPER.len() - 1]);

    // plates from the middle outwards
    let side = |columns: u32| {
        i64::from(columns) * (unit.width + tech::CAPM_SPACE.value) - tech::CAPM_SPACE.value
            + 2 * tech::M3_ENCLOSE_CAPM.value
    };
    // Cr stands in as many rows as Cs
    let sense_columns = columns(sizes.sense_units);
    let refresh_columns = sizes.refresh_units.div_ceil(sizes.sense_units.div_ceil(sense_columns));
    let sense_width = side(sense_columns);

    // the row stands so that S3's b lane rises into the Cs plate just inside its edge, and
    // the half moves out where small plates would leave no room for the trunks in the middle
    let s3_lane = TRUNK_WIDTH - sense_width;
    let inner_lane = s3_lane + pitch;
    let room = (MIDDLE.len() as i64 + 1) * TRUNK_PITCH - TRUNK_PITCH / 2;
    let sense_x1 = -PLATE_GAP / 2 - (inner_lane - PLATE_GAP / 2 + room).max(0);
    let sense_x0 = sense_x1 - sense_width;
    let refresh_x1 = sense_x0 - PLATE_GAP;
    let refresh_x0 = refresh_x1 - side(refresh_columns);
    let s3_origin = sense_x0 + TRUNK_WIDTH - middle - TRUNK_PITCH / 2;
    let origin = |slot: usize| s3_origin + (slot as i64 - 2) * pitch;
    let lane_a = |slot: usize| origin(slot) + middle - TRUNK_PITCH / 2;
    let lane_b = |slot: usize| origin(slot) + middle + TRUNK_PITCH / 2;

    let nets = switches("outp", "rpo", "rpc");
    let via = tech::VIA_SIZE.value;
    let stub_half = via / 2 + tech::M2_ENCLOSE_VIA_ONE_WAY.value;
    let stub_y = a.cy();
    for (slot, &index) in ROW.iter().enumerate() {
        let [_, net_a, net_b, gate, gate_bar] = nets[index];
        let rename = |net: &str| -> String {
            match net {
                "a" => net_a,
                "b" => net_b,
                "g" => gate,
                "gb" => gate_bar,
                "vdd" => "vdda",
                "vss" => "vssa",
                other => other,
            }
            .to_string()
        };
        let dx = origin(slot);
        place(&mut cell, switch, dx, false, &rename)?;

        // a and b: via1 on the pad, met2 out to the lane, via2 up to the trunk
        let inner = via / 2 + tech::M2_ENCLOSE_VIA.value;
        for (pad, net, lane) in [(a, net_a, lane_a(slot)), (b, net_b, lane_b(slot))] {
            let pad = pad.shift(dx, 0);
            cell.add(
                Layer::Met1,
                Rect::new(pad.x0, stub_y - stub_half, pad.x1, stub_y + stub_half),
                Some(net),
            )?;
            cell.add(Layer::Via1, Rect::centred(pad.cx(), stub_y, via, via), Some(net))?;
            let (x0, x1) = if lane < pad.cx() {
                (lane - VIA_END, pad.cx() + inner)
            } else {
                (pad.cx() - inner, lane + VIA_END)
            };
            cell.add(
                Layer::Met2,
                Rect::new(x0, stub_y - stub_half, x1, stub_y + stub_half),
                Some(net),
            )?;
            draw_via2(&mut cell, lane, stub_y, net)?;
        }

        // gates and supplies: met1 from each pad to its bus
        for (name, net) in [("g", gate), ("vss", "vssa"), ("gb", gate_bar), ("vdd", "vdda")] {
            let pad = pin(name).shift(dx, 0);
            let y = bus_y(net);
            cell.add(
                Layer::Met1,
                Rect::new(pad.x0, y.min(pad.cy()), pad.x1, y.max(pad.cy())),
                Some(net),
            )?;
            draw_via1(&mut cell, pad.cx(), y, net)?;
            taps.push((net.to_string(), pad.cx()));
        }
    }
    cell.add(
        Layer::Nwell,
        Rect::new(origin(0) + well.x0, well.y0, origin(ROW.len() - 1) + well.x1, well.y1),
        Some("vdda"),
    )?;

    // the lanes of vbcm and vcm come down to their buses, those of rpc go up to a via3, and
    // the rpo lane of S3 joins the rpo lane of S1 in met3
    let trunk = |cell: &mut Cell, net: &str, x: i64, y0: i64, y1: i64| {
        cell.add(
            Layer::Met3,
            Rect::new(x - TRUNK_WIDTH / 2, y0, x + TRUNK_WIDTH / 2, y1),
            Some(net),
        )
    };
    let (up, down) = (stub_y - VIA_END, stub_y + VIA_END);
    for (slot, net) in [(0, "vbcm"), (1, "vcm")] {
        let x = lane_b(slot);
        trunk(&mut cell, net, x, bottom, down)?;
        draw_via2(&mut cell, x, bus_y(net), net)?;
        taps.push((net.to_string(), x));
    }
    for slot in [0, 3] {
        trunk(&mut cell, "rpc", lane_a(slot), up, lift_y)?;
        draw_via3(&mut cell, lane_a(slot), lift_y, "rpc")?;
    }
    trunk(&mut cell, "rpo", lane_a(2), up, lift_y + VIA_END)?;
    cell.add(
        Layer::Met3,
        Rect::new(
            lane_a(1) - TRUNK_WIDTH / 2,
            lift_y - VIA_END,
            lane_a(2) + TRUNK_WIDTH / 2,
            lift_y + VIA_END,
        ),
        Some("rpo"),
    )?;
    trunk(&mut cell, "vcmfb", lane_b(3), bottom, lift_y)?;
    draw_via3(&mut cell, lane_b(3), lift_y, "vcmfb")?;

    // plates above every met3 that is not theirs
    let highest = cell
        .shapes()
        .iter()
        .filter(|s| s.layer == Layer::Met3)
        .map(|s| s.rect.y1)
        .max()
        .unwrap_or(0);
    let plate_y = highest + PLATE_CLEAR;
    let (sense_plate, sense_grid) = draw_array(
        &mut cell,
        unit,
        sizes.sense_units,
        sense_columns,
        sense_x0,
        plate_y,
        "vcmfb",
        "outp",
    )?;
    let (refresh_plate, refresh_grid) = draw_array(
        &mut cell,
        unit,
        sizes.refresh_units,
        refresh_columns,
        refresh_x0,
        plate_y,
        "rpc",
        "rpo",
    )?;

    // one met4 sheet over all of Cs, which meets the sheet of the other half at x = 0: straps
    // between separate plates would leave met4 slivers that Magic's met4.5a refuses
    cell.add(
        Layer::Met4,
        Rect::new(sense_grid.x0, sense_grid.y0, 0, sense_grid.y1),
        Some("vcmfb"),
    )?;
    if sizes.refresh_units > 1 {
        cell.add(Layer::Met4, refresh_grid, Some("rpc"))?;
    }

    // rpo and the output rise into their plates
    let fits = |x: i64, plate: &Rect| plate.x0 + TRUNK_WIDTH / 2 <= x && x <= plate.x1 - TRUNK_WIDTH / 2;
    if !fits(lane_a(1), &refresh_plate) || !fits(lane_b(2), &sense_plate) {
        return Err(LayoutError::Parameter(
            "cmfb: the switch lanes miss the Cr and Cs plates, as the unit is too small".into(),
        ));
    }
    trunk(&mut cell, "rpo", lane_a(1), up, plate_y + TRUNK_WIDTH)?;
    trunk(&mut cell, "outp", lane_b(2), bottom, plate_y + TRUNK_WIDTH)?;

    // met4 from the via3s of rpc and vcmfb up to their sheets, the rpc drop moved along its
    // strap to lie over Cr where the first lane misses it
    let drop_x = lane_a(0)
        .max(refresh_grid.x0 + DROP / 2)
        .min(refresh_grid.x1 - DROP / 2);
    if drop_x > lane_a(3) {
        return Err(LayoutError::Parameter(
            "cmfb: the rpc strap misses the Cr top plates, as the unit is too small".into(),
        ));
    }
    cell.add(
        Layer::Met4,
        Rect::new(
            lane_a(0) - DROP / 2,
            lift_y - DROP / 2,
            lane_a(3) + DROP / 2,
            lift_y + DROP / 2,
        ),
        Some("rpc"),
    )?;
    for (x, grid, net) in [(drop_x, refresh_grid, "rpc"), (lane_b(3), sense_grid, "vcmfb")] {
        let (x0, x1) = landing(x, &grid, unit.width);
        cell.add(
            Layer::Met4,
            Rect::new(x0, lift_y - DROP / 2, x1, grid.y0 + DROP),
            Some(net),
        )?;
    }

    for (net, x) in [
        ("vbcm", lane_b(0)),
        ("vcm", lane_b(1)),
        ("outp", lane_b(2)),
        ("vcmfb", lane_b(3)),
    ] {
        pins.push((
            net.to_string(),
            Rect::new(x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, bottom + PIN_HEIGHT),
        ));
    }
    Ok(Half { cell, taps, pins })
}

fn draw(sizes: &CmfbSizes, params: &CellParams, description: &Description) -> Result<Cell, LayoutError> {
    let switch = tgate(&params.tgate)?.layout.expect("the tgate has a layout");
    let unit = Mim::new(params.mimunit.side, params.mimunit.side)?;
    let half = draw_half(sizes, &switch, &unit)?;
    let switch_top = switch.bbox().expect("the tgate is drawn").y1;

    let mut cell = Cell::new("cmfb");
    place(&mut cell, &half.cell, 0, false, &|net| net.to_string())?;
    place(&mut cell, &half.cell, 0, true, &image)?;
    for shape in half.cell.shapes().iter().filter(|s| s.layer == Layer::Nwell) {
        for rect in [shape.rect, mirror(&shape.rect)] {
            cell.add(Layer::Nwell, rect, shape.net.as_deref())?;
        }
    }
    let mut taps: Vec<(String, i64)> = half
        .taps
        .iter()
        .flat_map(|(net, x)| [(net.clone(), *x), (net.clone(), -x)])
        .collect();
    let mut pins = half.pins.clone();
    pins.extend(
        half.pins
            .iter()
            .filter(|(net, _)| image(net) != *net)
            .map(|(net, rect)| (image(net), mirror(rect))),
    );

    // trunks in the middle bring the buses down to the pins, one on each side of x = 0 so
    // that both halves see the same load
    let bottom = cell.bbox().expect("halves drawn").y0;
    for (index, net) in MIDDLE.iter().enumerate() {
        let x = -(TRUNK_PITCH / 2 + index as i64 * TRUNK_PITCH);
        let y = track(net, switch_top);
        for x in [x, -x] {
            let trunk = Rect::new(x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, y + VIA_END);
            cell.add(Layer::Met3, trunk, Some(net))?;
            draw_via2(&mut cell, x, y, net)?;
            taps.push((net.to_string(), x));
        }
        pins.push((
            net.to_string(),
            Rect::new(x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, bottom + PIN_HEIGHT),
        ));
    }

    // buses, each as long as its vias need on both sides
    for net in LOWER.iter().chain(UPPER.iter()) {
        let reach = taps
            .iter()
            .filter(|(n, _)| n == net)
            .map(|(_, x)| x.abs())
            .max()
            .expect("every bus has a via")
            + BUS_END;
        let y = track(net, switch_top);
        cell.add(
            Layer::Met2,
            Rect::new(-reach, y - TRACK_WIDTH / 2, reach, y + TRACK_WIDTH / 2),
            Some(net),
        )?;
    }

    add_met3_pins(&mut cell, description, pins)?;
    cell.to_origin();
    cell.add_boundary();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::MimunitParams;
    use crate::layout::Pin;

    fn drawn(sense: u32, refresh: u32) -> Cell {
        let sizes = CmfbSizes::new(sense, refresh).unwrap();
        cmfb(&sizes, &CellParams::default()).unwrap().layout.unwrap()
    }

    /// The net of the other half, both ways.
    fn swapped(net: &str) -> String {
        let pairs = [("outp", "outn"), ("rpo", "rno"), ("rpc", "rnc")];
        for (p, n) in pairs {
            if net == p {
                return n.into();
            }
            if net == n {
                return p.into();
            }
        }
        net.into()
    }

    #[test]
    fn every_unit_of_cs_and_cr_is_one_capm_of_the_unit_size() {
        let side = MimunitParams::default().side;
        for (sense, refresh) in [(4, 1), (8, 2), (5, 1)] {
            let cell = drawn(sense, refresh);
            let capms: Vec<Rect> = cell
                .shapes()
                .iter()
                .filter(|s| s.layer == Layer::Capm)
                .map(|s| s.rect)
                .collect();
            assert_eq!(capms.len() as u32, 2 * (sense + refresh));
            assert!(capms.iter().all(|r| r.width() == side && r.height() == side));
        }
    }

    #[test]
    fn the_two_halves_are_mirror_images() {
        let cell = drawn(4, 1);
        let bbox = cell.bbox().unwrap();
        let axis = bbox.x0 + bbox.x1;
        let key = |layer: Layer, rect: Rect, net: Option<String>| (layer, rect, net);
        let mut shapes: Vec<_> = cell
            .shapes()
            .iter()
            .map(|s| key(s.layer, s.rect, s.net.clone()))
            .collect();
        let mut images: Vec<_> = cell
            .shapes()
            .iter()
            .map(|s| {
                let rect = Rect::new(axis - s.rect.x1, s.rect.y0, axis - s.rect.x0, s.rect.y1);
                key(s.layer, rect, s.net.as_deref().map(swapped))
            })
            .collect();
        shapes.sort();
        images.sort();
        assert_eq!(shapes, images);
    }

    #[test]
    fn every_port_has_one_met3_pin_on_the_lower_edge() {
        let cell = drawn(4, 1);
        for port in ports() {
            let pins: Vec<&Pin> = cell.pins().iter().filter(|p| p.name == port.name).collect();
            assert_eq!(pins.len(), 1, "{}", port.name);
            assert_eq!((pins[0].layer, pins[0].rect.y0), (Layer::Met3, 0), "{}", port.name);
        }
    }
}
