use std::collections::{BTreeMap, BTreeSet};

use crate::circuit::{Description, Element, Port};
use crate::gmid::{Library, LutError};
use crate::layout::mos::{Fingers, Mos, MosKind, MosNets, TapKind};
use crate::layout::route::{
    draw_via2, stack_row, terminal_counts, Block, Bus, Ring, BLOCK_GAP, TRUNK_PITCH, TRUNK_WIDTH,
};
use crate::layout::{Cell, Direction, LayoutError, PortUse, Rect};
use crate::ron::RonTable;
use crate::tech::{self, Layer};

use super::tgate::TgateParams;
use super::{add_met3_pins, CellView};

/// Length of the two slow inverters on each side, whose delay grows with L squared. At the
/// fastest corner the delayed edge must trail the early one by twice EDGE_S, so that a top-plate
/// switch is off before its bottom-plate switch starts to open, and the gaps between the phases
/// must be as long. 6 um gives 4.4 ns from early to delayed edge at ff and 1.98 V, and 5.5 um
/// gives 3.7 ns. The biquad tests hold the rule with the supply bench at ff.
pub const DELAY_LENGTH_NM: i64 = 6000;

/// Longest 10 to 90 % edge of a phase line at its worst corner.
pub const EDGE_S: f64 = 2e-9;

/// A driver in saturation gives about half the current of its triode on-resistance at the rail.
const SATURATION_FACTOR: f64 = 2.0;

/// 10 to 90 % of an RC edge, in time constants.
const RISE_CONSTANTS: f64 = 2.2;

/// Wiring on each phase line, a little over what 100 um of met1 carries.
pub const LINE_WIRING_F: f64 = 10e-15;

pub const MAX_DRIVER_FINGERS: usize = 16;

/// The eight phase lines, early and delayed, true and complement.
pub const PHASES: [&str; 8] = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"];

#[derive(Clone, Debug, PartialEq)]
pub struct ClkgenSizes {
    /// unit inverters (nfet and pfet of the unit tgate) in parallel on every phase line
    pub driver_fingers: usize,
    /// the heaviest line in unit tgates, its gate load and the resulting edge at the worst corner
    pub load_tgates: usize,
    pub load_f: f64,
    pub edge_s: f64,
    pub worst_corner: String,
}

/// Gate capacitance of an on transistor of width `width_um` and length `length_um`, from the
/// table's cgg at L = 0.5 and 1 um carried down to `length_um`: the area part falls with L and
/// the overlap part does not.
pub fn gate_capacitance_f(
    library: &Library,
    kind: MosKind,
    corner: &str,
    width_um: f64,
    length_um: f64,
    vdd: f64,
) -> Result<f64, LutError> {
    let table = library.table(kind, corner);
    let short = table.at(500, vdd, 0.05, 0.0)?.cgg_w;
    let long = table.at(1000, vdd, 0.05, 0.0)?.cgg_w;
    let per_length = (long - short) / 0.5;
    Ok(width_um * (short + per_length * (length_um - 0.5)))
}

/// The fewest unit inverters that drive `load_f` through an edge of at most EDGE_S, with the
/// pull-down and pull-up resistance of the unit tgate's own devices at the rails.
pub fn driver_fingers(load_f: f64, pull_down_ohms: f64, pull_up_ohms: f64) -> Result<(usize, f64), LayoutError> {
    let ohms = pull_down_ohms.max(pull_up_ohms);
    let usable = |value: f64| value.is_finite() && value > 0.0;
    if !(usable(pull_down_ohms) && usable(pull_up_ohms) && usable(load_f)) {
        return Err(LayoutError::Parameter(format!(
            "clkgen: cannot size drivers for {load_f} F through {ohms} ohm"
        )));
    }
    let edge = |fingers: usize| RISE_CONSTANTS * SATURATION_FACTOR * ohms * load_f / fingers as f64;
    (1..=MAX_DRIVER_FINGERS)
        .find(|&fingers| edge(fingers) <= EDGE_S)
        .map(|fingers| (fingers, edge(fingers)))
        .ok_or_else(|| {
            LayoutError::Parameter(format!(
                "clkgen: {} unit drivers give a {:.2} ns edge on {:.1} fF, over the {:.1} ns allowed",
                MAX_DRIVER_FINGERS,
                edge(MAX_DRIVER_FINGERS) * 1e9,
                load_f * 1e15,
                EDGE_S * 1e9
            ))
        })
}

/// Sizes the drivers for `load_tgates` unit tgates on the heaviest line, at every corner of the
/// tables. A line carries the nfet gates or the pfet gates of its tgates, and the pfet line is
/// the heavier one.
pub fn size(library: &Library, tables: &[RonTable], load_tgates: usize) -> Result<ClkgenSizes, LayoutError> {
    let unit = TgateParams::default();
    let mut worst: Option<ClkgenSizes> = None;
    for table in tables {
        let corner = table.corner();
        let lookup = |error: LutError| LayoutError::Parameter(format!("clkgen: {error}"));
        let length_um = unit.length as f64 / 1000.0;
        let gate = |kind, width_nm: i64| {
            gate_capacitance_f(
                library,
                kind,
                &corner.name,
                width_nm as f64 / 1000.0,
                length_um,
                corner.vdd,
            )
            .map_err(lookup)
        };
        let (nfet, pfet) = (gate(MosKind::Nfet, unit.wn)?, gate(MosKind::Pfet, unit.wp)?);
        let load_f = load_tgates as f64 * nfet.max(pfet) + LINE_WIRING_F;
        let (first, last) = table
            .points()
            .fold((None, None), |(first, _), point| (first.or(Some(point)), Some(point)));
        let (Some((_, pull_down)), Some((_, pull_up))) = (first, last) else {
            return Err(LayoutError::Parameter(format!(
                "clkgen: the tgate table of {} is empty",
                corner.name
            )));
        };
        let (fingers, edge_s) = driver_fingers(load_f, pull_down, pull_up)?;
        if worst
            .as_ref()
            .is_none_or(|worst| (fingers, edge_s) > (worst.driver_fingers, worst.edge_s))
        {
            worst = Some(ClkgenSizes {
                driver_fingers: fingers,
                load_tgates,
                load_f,
                edge_s,
                worst_corner: corner.name.clone(),
            });
        }
    }
    worst.ok_or_else(|| LayoutError::Parameter("clkgen: no tgate tables to size the drivers from".into()))
}

/// One CMOS inverter of `fingers` unit devices.
fn inverter(
    elements: &mut Vec<Element>,
    name: &str,
    input: &str,
    output: &str,
    sizes: Stage,
) -> Result<(), LayoutError> {
    elements.push(Element::Mos {
        name: format!("{name}N"),
        mos: Mos::new(MosKind::Nfet, sizes.wn, sizes.length, sizes.fingers)?,
        nets: MosNets::new(output, input, "vssa", "vssa"),
    });
    elements.push(Element::Mos {
        name: format!("{name}P"),
        mos: Mos::new(MosKind::Pfet, sizes.wp, sizes.length, sizes.fingers)?,
        nets: MosNets::new(output, input, "vddd", "vddd"),
    });
    Ok(())
}

#[derive(Clone, Copy)]
struct Stage {
    wn: i64,
    wp: i64,
    length: i64,
    fingers: usize,
}

/// Two-input NAND, the nfets in series from the output down.
fn nand(elements: &mut Vec<Element>, name: &str, first: &str, second: &str, output: &str) -> Result<(), LayoutError> {
    let unit = TgateParams::default();
    let width = 2 * unit.wn;
    let middle = format!("{}_m", output);
    for (suffix, gate, drain, source) in [
        ("N1", first, output, middle.as_str()),
        ("N2", second, middle.as_str(), "vssa"),
    ] {
        elements.push(Element::Mos {
            name: format!("{name}{suffix}"),
            mos: Mos::new(MosKind::Nfet, width, unit.length, 1)?,
            nets: MosNets::new(drain, gate, source, "vssa"),
        });
    }
    for (suffix, gate) in [("P1", first), ("P2", second)] {
        elements.push(Element::Mos {
            name: format!("{name}{suffix}"),
            mos: Mos::new(MosKind::Pfet, unit.wp, unit.length, 1)?,
            nets: MosNets::new(output, gate, "vddd", "vddd"),
        });
    }
    Ok(())
}

/// The non-overlapping two-phase generator. Each side gates its clock with the complement of
/// the other side's delayed phase, so a phase rises only once the other delayed phase has fallen,
/// and the delayed edge trails the early one by a slow inverter. Every extra node that toggles
/// costs transient time in the response benches, so the chain has one slow stage for each gap.
pub fn clkgen(sizes: &ClkgenSizes) -> Result<CellView, LayoutError> {
    let description = description(sizes)?;
    let layout = draw(&description)?;
    Ok(CellView {
        description,
        layout: Some(layout),
    })
}

/// The netlist alone, for a driver of 1 to MAX_DRIVER_FINGERS unit inverters.
pub fn description(sizes: &ClkgenSizes) -> Result<Description, LayoutError> {
    if !(1..=MAX_DRIVER_FINGERS).contains(&sizes.driver_fingers) {
        return Err(LayoutError::Parameter(format!(
            "clkgen: {} driver fingers is outside 1 to {MAX_DRIVER_FINGERS}",
            sizes.driver_fingers
        )));
    }
    let unit = TgateParams::default();
    let logic = Stage {
        wn: unit.wn,
        wp: unit.wp,
        length: unit.length,
        fingers: 1,
    };
    let slow = Stage {
        wn: unit.wn,
        wp: unit.wn,
        length: DELAY_LENGTH_NM,
        fingers: 1,
    };
    let driver = Stage {
        fingers: sizes.driver_fingers,
        ..logic
    };

    let mut elements = Vec::new();
    inverter(&mut elements, "CKB", "clk", "clkb", logic)?;
    for (phase, clock, other) in [("1", "clk", "p2db"), ("2", "clkb", "p1db")] {
        let gated = format!("x{phase}");
        let first = format!("s{phase}");
        let second = format!("s{phase}d");
        let early = format!("p{phase}");
        let delayed = format!("p{phase}d");
        nand(&mut elements, &format!("G{phase}"), clock, other, &gated)?;

        // early phase after one slow stage, delayed phase after two
        inverter(&mut elements, &format!("S{phase}"), &gated, &first, slow)?;
        inverter(
            &mut elements,
            &format!("B{phase}"),
            &first,
            &format!("{early}b"),
            driver,
        )?;
        inverter(
            &mut elements,
            &format!("T{phase}"),
            &format!("{early}b"),
            &early,
            driver,
        )?;
        inverter(&mut elements, &format!("S{phase}D"), &first, &second, slow)?;
        inverter(&mut elements, &format!("T{phase}D"), &second, &delayed, driver)?;
        inverter(
            &mut elements,
            &format!("B{phase}D"),
            &delayed,
            &format!("{delayed}b"),
            driver,
        )?;
    }

    let mut ports = vec![Port::new("clk", Direction::Input, PortUse::Signal)];
    ports.extend(
        PHASES
            .iter()
            .map(|name| Port::new(name, Direction::Output, PortUse::Signal)),
    );
    ports.push(Port::new("vddd", Direction::Inout, PortUse::Power));
    ports.push(Port::new("vssa", Direction::Inout, PortUse::Ground));
    Ok(Description {
        name: "clkgen".into(),
        ports,
        elements,
    })
}

/// Stages of one side from the middle of the rows outwards, with # for the phase and ? for N
/// or P. The clock inverter CKB sits in the middle, phase 1 to its right and phase 2 to its left.
const STAGES: [&str; 8] = ["G#?1", "G#?2", "S#?", "B#?", "T#?", "S#D?", "T#D?", "B#D?"];

/// Column of a device from the middle: CKB at 0, phase 1 at 1 to 8 and phase 2 at -1 to -8.
fn column(name: &str) -> Option<i64> {
    if name == "CKBN" || name == "CKBP" {
        return Some(0);
    }
    for (phase, side) in [("1", 1), ("2", -1)] {
        for (index, stage) in STAGES.iter().enumerate() {
            let named = |letter: &str| stage.replace('#', phase).replace('?', letter);
            if name == named("N") || name == named("P") {
                return Some(side * (index as i64 + 1));
            }
        }
    }
    None
}

/// Places the columns left to right from x = 0, each as wide as its wider ring, with the nfet
/// and pfet of a column centred on one line. Gives the blocks of each row with their x.
fn place(rows: &[Vec<(i64, Block)>; 2]) -> [Vec<(Block, i64)>; 2] {
    let columns: BTreeSet<i64> = rows.iter().flatten().map(|(column, _)| *column).collect();
    let mut placed: [Vec<(Block, i64)>; 2] = Default::default();
    let mut edge = 0;
    for column in columns {
        let members: Vec<(usize, &Block)> = rows
            .iter()
            .enumerate()
            .flat_map(|(row, blocks)| {
                blocks
                    .iter()
                    .filter(move |(c, _)| *c == column)
                    .map(move |(_, block)| (row, block))
            })
            .collect();
        let width = members.iter().map(|(_, b)| b.outer_width()).max().unwrap_or(0);
        for (row, block) in members {
            let x = edge + tech::snap((width - block.fingers.span()) / 2);
            placed[row].push((block.clone(), x));
        }
        edge += width + BLOCK_GAP;
    }
    placed
}

/// x of each lane, as near the middle of its net's blocks as the trunk pitch lets it sit.
fn lanes(placed: &[Vec<(Block, i64)>; 2], description: &Description) -> Vec<(String, i64)> {
    // the row and side of every bus that a net has, and the centres of its blocks
    let mut sides: BTreeMap<&str, BTreeSet<(usize, bool)>> = BTreeMap::new();
    let mut centres: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
    for (row, blocks) in placed.iter().enumerate() {
        for (block, x) in blocks {
            let fingers = &block.fingers;
            let below = fingers.strips.iter().chain([&block.ring_net]).map(|net| (net, false));
            let above = fingers.gates.iter().map(|net| (net, true));
            let mut seen = BTreeSet::new();
            for (net, up) in below.chain(above) {
                sides.entry(net).or_default().insert((row, up));
                if seen.insert(net) {
                    centres.entry(net).or_default().push(x + fingers.span() / 2);
                }
            }
        }
    }
    let mut wanted: Vec<(i64, &str)> = sides
        .iter()
        .filter(|(net, sides)| sides.len() > 1 || description.port(net).is_some())
        .map(|(net, _)| {
            let xs = &centres[net];
            (xs.iter().sum::<i64>() / xs.len() as i64, *net)
        })
        .collect();
    wanted.sort();

    let mut lanes: Vec<(String, i64)> = Vec::new();
    for (x, net) in wanted {
        let x = match lanes.last() {
            Some((_, last)) => tech::snap(x).max(last + TRUNK_PITCH),
            None => tech::snap(x),
        };
        lanes.push((net.to_string(), x));
    }
    lanes
}

/// Length of each met3 pin, from the lower edge of the cell up its trunk.
const PIN_LENGTH: i64 = 1000;

fn draw(description: &Description) -> Result<Cell, LayoutError> {
    // nfets in the lower row on p+ rings, pfets above them on n+ rings in one well
    let mut rows: [Vec<(i64, Block)>; 2] = Default::default();
    for element in &description.elements {
        let Element::Mos { name, mos, nets } = element else {
            return Err(LayoutError::Parameter("clkgen: only transistors are drawn".into()));
        };
        let column =
            column(name).ok_or_else(|| LayoutError::Parameter(format!("clkgen: {name} has no place in the rows")))?;
        let (row, tap) = match mos.kind {
            MosKind::Nfet => (0, TapKind::Ptap),
            MosKind::Pfet => (1, TapKind::Ntap),
        };
        if rows[row].iter().any(|(c, _)| *c == column) {
            return Err(LayoutError::Parameter(format!(
                "clkgen: {name} shares its place with another device"
            )));
        }
        rows[row].push((
            column,
            Block {
                fingers: Fingers::of(mos, nets),
                tap,
                ring_net: nets.body.clone(),
            },
        ));
    }
    let placed = place(&rows);
    let lanes = lanes(&placed, description);

    let count = terminal_counts(placed.iter().flatten().map(|(b, _)| b));
    let routed = |net: &str| count.get(net).copied().unwrap_or(0) > 1 || description.port(net).is_some();
    let lane_of = |net: &str| -> Vec<i64> { lanes.iter().filter(|(n, _)| n == net).map(|(_, x)| *x).collect() };
    let no_image = |_: &str| String::new();

    let mut cell = Cell::new("clkgen");
    let mut buses: Vec<Bus> = Vec::new();
    let mut pfet_rings: Vec<Ring> = Vec::new();
    let mut top = None;
    for (index, row_blocks) in placed.iter().enumerate() {
        // buses take tracks in the order of their left ends, which packs them onto few
        let start = |net: &str| -> usize {
            row_blocks
                .iter()
                .filter(|(b, _)| b.ring_net == net || b.fingers.strips.iter().chain(&b.fingers.gates).any(|n| n == net))
                .map(|(_, x)| *x)
                .chain(lane_of(net))
                .min()
                .map_or(usize::MAX, |x| x.max(0) as usize)
        };
        let shapes = stack_row(&mut cell, &mut top, row_blocks, &routed, &lane_of, &start, &no_image)?;
        buses.extend(shapes.buses);
        if index == 1 {
            pfet_rings.extend(shapes.rings);
        }
    }

    let well = pfet_rings
        .iter()
        .map(|r| r.outer)
        .reduce(|a, b| a.union(&b))
        .expect("the pfets have rings")
        .grow(tech::NWELL_ENCLOSE_NTAP.value);
    cell.add(Layer::Nwell, well, Some("vddd"))?;

    // met3 trunks join the buses of each net, and those of the ports reach down to the lowest edge
    let crossings: Vec<(&str, i64, Vec<i64>)> = lanes
        .iter()
        .map(|(net, x)| {
            let ys = buses
                .iter()
                .filter(|b| &b.net == net && b.rect.x0 < *x && *x < b.rect.x1)
                .map(|b| b.rect.cy())
                .collect();
            (net.as_str(), *x, ys)
        })
        .collect();
    let bottom = crossings
        .iter()
        .flat_map(|(_, _, ys)| ys.iter().map(|y| y - TRUNK_WIDTH / 2))
        .fold(cell.bbox().expect("rows drawn").y0, i64::min);
    let mut pins = Vec::new();
    for (net, x, ys) in crossings {
        let pinned = description.port(net).is_some();
        let low = match ys.iter().min() {
            Some(y) if !pinned => y - TRUNK_WIDTH / 2,
            _ => bottom,
        };
        // a trunk whose only bus is the lowest track still holds its whole pin
        let high = ys.iter().max().map_or(low, |y| y + TRUNK_WIDTH / 2);
        let trunk = Rect::new(
            x - TRUNK_WIDTH / 2,
            low,
            x - TRUNK_WIDTH / 2 + TRUNK_WIDTH,
            high.max(low + PIN_LENGTH),
        );
        cell.add(Layer::Met3, trunk, Some(net))?;
        for y in ys {
            draw_via2(&mut cell, x, y, net)?;
        }
        if pinned {
            pins.push((
                net.to_string(),
                Rect::new(trunk.x0, trunk.y0, trunk.x1, trunk.y0 + PIN_LENGTH),
            ));
        }
    }

    add_met3_pins(&mut cell, description, pins)?;

    cell.to_origin();
    cell.add_boundary();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Shape;

    fn sizes(driver_fingers: usize) -> ClkgenSizes {
        ClkgenSizes {
            driver_fingers,
            load_tgates: 14,
            load_f: 40e-15,
            edge_s: 1e-9,
            worst_corner: "ss".into(),
        }
    }

    /// Pairs of shapes of two nets that touch on one layer, or that a cut joins across layers.
    fn shorts(cell: &Cell) -> Vec<String> {
        let named: Vec<&Shape> = cell.shapes().iter().filter(|s| s.net.is_some()).collect();
        let joined = |cut: Layer, other: Layer| match cut {
            Layer::Mcon => matches!(other, Layer::Li | Layer::Met1),
            Layer::Via1 => matches!(other, Layer::Met1 | Layer::Met2),
            Layer::Via2 => matches!(other, Layer::Met2 | Layer::Met3),
            _ => false,
        };
        let mut found = Vec::new();
        for (index, a) in named.iter().enumerate() {
            for b in &named[index + 1..] {
                let connected = a.layer == b.layer || joined(a.layer, b.layer) || joined(b.layer, a.layer);
                if connected && a.net != b.net && a.rect.touches(&b.rect) {
                    found.push(format!("{:?} {:?} on {} and {}", a.net, b.net, a.layer, b.rect));
                }
            }
        }
        found
    }

    /// Poly fingers that cross a diffusion.
    fn gates(cell: &Cell) -> usize {
        let shapes = cell.shapes();
        let diffusions: Vec<&Rect> = shapes
            .iter()
            .filter(|s| s.layer == Layer::Diff)
            .map(|s| &s.rect)
            .collect();
        shapes
            .iter()
            .filter(|s| s.layer == Layer::Poly)
            .filter(|s| {
                diffusions
                    .iter()
                    .any(|d| s.rect.y0 < d.y0 && s.rect.y1 > d.y1 && d.x0 < s.rect.x0 && s.rect.x1 < d.x1)
            })
            .count()
    }

    #[test]
    fn one_and_three_driver_fingers_draw_without_shorts() {
        let mut widths = Vec::new();
        for fingers in [1, 3] {
            let view = clkgen(&sizes(fingers)).unwrap();
            let cell = view.layout.as_ref().unwrap();
            let shorts = shorts(cell);
            assert!(shorts.is_empty(), "{fingers} fingers: {shorts:?}");
            let drawn: usize = view
                .description
                .elements
                .iter()
                .map(|element| match element {
                    Element::Mos { mos, .. } => mos.fingers,
                    _ => 0,
                })
                .sum();
            assert_eq!(gates(cell), drawn, "{fingers} fingers");
            widths.push(cell.bbox().unwrap().width());
        }
        assert!(widths[1] > widths[0], "{widths:?}");
    }

    #[test]
    fn every_port_has_one_met3_pin_on_the_lower_edge() {
        let view = clkgen(&sizes(1)).unwrap();
        let cell = view.layout.unwrap();
        for port in &view.description.ports {
            let pins: Vec<_> = cell.pins().iter().filter(|p| p.name == port.name).collect();
            assert_eq!(pins.len(), 1, "{}", port.name);
            assert_eq!((pins[0].layer, pins[0].rect.y0), (Layer::Met3, 0), "{}", port.name);
        }
    }

    #[test]
    fn the_latch_is_cross_coupled() {
        let spice = description(&sizes(1)).unwrap().spice("test");
        let gate = |device: &str| -> String {
            let line = spice
                .lines()
                .find(|line| line.split_whitespace().next() == Some(&format!("X{device}")))
                .unwrap_or_else(|| panic!("no {device}:\n{spice}"));
            line.split_whitespace().nth(2).unwrap().to_string()
        };
        for (device, net) in [("G1N2", "p2db"), ("G1P2", "p2db"), ("G2N2", "p1db"), ("G2P2", "p1db")] {
            assert_eq!(gate(device), net, "{device}");
        }
        for (device, net) in [("G1N1", "clk"), ("G2N1", "clkb")] {
            assert_eq!(gate(device), net, "{device}");
        }
    }

    #[test]
    fn a_bad_finger_count_is_refused() {
        for fingers in [0, MAX_DRIVER_FINGERS + 1] {
            assert!(clkgen(&sizes(fingers)).is_err(), "{fingers} fingers");
        }
        assert!(clkgen(&sizes(MAX_DRIVER_FINGERS)).is_ok());
    }

    #[test]
    fn fingers_just_past_the_edge() {
        // one unit gives exactly EDGE_S on this load, a little more load needs two
        let ohms = 10e3;
        let load = EDGE_S / (RISE_CONSTANTS * SATURATION_FACTOR * ohms);
        assert_eq!(driver_fingers(load, ohms, ohms).unwrap().0, 1);
        assert_eq!(driver_fingers(load * 1.001, ohms, ohms).unwrap().0, 2);
    }

    #[test]
    fn the_weaker_rail_sets_the_edge() {
        let load = 50e-15;
        assert_eq!(driver_fingers(load, 5e3, 20e3), driver_fingers(load, 20e3, 5e3));
        assert_eq!(driver_fingers(load, 20e3, 20e3), driver_fingers(load, 5e3, 20e3));
    }

    #[test]
    fn an_impossible_load_is_refused() {
        assert!(driver_fingers(1e-9, 10e3, 10e3).is_err());
        assert!(driver_fingers(f64::NAN, 10e3, 10e3).is_err());
        assert!(driver_fingers(50e-15, 0.0, 10e3).is_err());
    }

    #[test]
    fn every_phase_has_its_driver() {
        let view = clkgen(&sizes(2)).unwrap();
        let spice = view.description.spice("test");
        for phase in PHASES {
            let drives = spice
                .lines()
                .filter(|line| {
                    let words: Vec<&str> = line.split_whitespace().collect();
                    words.len() > 3 && !words[0].starts_with('.') && (words[1] == phase || words[3] == phase)
                })
                .count();
            // two fingers of nfet and of pfet drive each phase line
            assert_eq!(drives, 4, "{phase}:\n{spice}");
        }
        assert!(view.layout.is_some());
    }
}
