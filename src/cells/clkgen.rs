use crate::circuit::{Element, Port};
use crate::gmid::{Library, LutError};
use crate::layout::mos::{Mos, MosKind, MosNets};
use crate::layout::{Direction, LayoutError, PortUse};
use crate::ron::RonTable;

use super::tgate::TgateParams;
use super::CellView;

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
    Ok(CellView::netlist_only("clkgen", ports, elements))
}

#[cfg(test)]
mod tests {
    use super::*;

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
        let sizes = ClkgenSizes {
            driver_fingers: 2,
            load_tgates: 14,
            load_f: 40e-15,
            edge_s: 1e-9,
            worst_corner: "ss".into(),
        };
        let view = clkgen(&sizes).unwrap();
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
        assert!(view.layout.is_none());
    }
}
