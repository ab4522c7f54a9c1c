mod draw;

use crate::circuit::{Description, Element, Port};
use crate::layout::mim::Mim;
use crate::layout::{Direction, LayoutError, PortUse};
use crate::ratios::Design;

use super::CellView;

/// Indexes of C1 to C8 in each integrator's array: OA1 integrates on C4 and takes C3, C5 and C6,
/// OA2 integrates on C2 and takes C1, C7 and C8.
pub const OA1_CAPACITORS: [usize; 4] = [3, 2, 4, 5];
pub const OA2_CAPACITORS: [usize; 4] = [1, 0, 6, 7];

/// Widest aspect ratio of the array of used units.
const MAX_ASPECT: f64 = 1.5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Half {
    P,
    N,
}

impl Half {
    pub fn suffix(self) -> &'static str {
        match self {
            Half::P => "p",
            Half::N => "n",
        }
    }
}

/// What sits at one place of the array.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    /// one unit of the capacitor at this index of `Placement::capacitors`
    Capacitor { index: usize, half: Half },
    /// both plates on vssa
    Dummy,
}

/// A capacitor of the array and its units in each half.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Member {
    /// c1 to c8
    pub name: String,
    pub units: u32,
}

/// The units of an integrator's array on a grid of `columns` by `rows`, row by row from the
/// bottom, with the ring of dummies included. The used part has an even number of columns and
/// an odd number of rows. The two halves of every capacitor are mirror images about the middle
/// column line, and each half is symmetric about the centre, except for the one unit of an odd
/// half, which sits on the middle row beside the centre.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub capacitors: Vec<Member>,
    pub columns: usize,
    pub rows: usize,
    pub units: Vec<Unit>,
}

/// The used grid: the smallest area that holds every unit, with no side over MAX_ASPECT times
/// the other, and the squarer of two equal areas.
fn grid(capacitors: &[Member]) -> Option<(usize, usize)> {
    let odd = capacitors.iter().filter(|member| member.units % 2 == 1).count();
    let quads: usize = capacitors.iter().map(|member| member.units as usize / 2).sum();
    let mut best: Option<(usize, usize)> = None;
    for columns in (2..=64).step_by(2) {
        for rows in (1..=63).step_by(2) {
            let aspect = columns.max(rows) as f64 / columns.min(rows) as f64;
            let pairs = columns / 2;
            if aspect > MAX_ASPECT || pairs < odd {
                continue;
            }
            let spare_pairs = pairs - odd;
            if quads > pairs * (rows - 1) / 2 + spare_pairs / 2 {
                continue;
            }
            let better = match best {
                None => true,
                Some((c, r)) => {
                    let (area, best_area) = (columns * rows, c * r);
                    area < best_area || (area == best_area && columns.abs_diff(rows) < c.abs_diff(r))
                }
            };
            if better {
                best = Some((columns, rows));
            }
        }
    }
    best
}

/// Places the units of `capacitors` (units in each half). The smaller capacitors take the places
/// nearest the centre, and the odd unit of each odd half takes a middle-row pair in the same order.
pub fn place(capacitors: &[Member]) -> Result<Placement, LayoutError> {
    let present: Vec<Member> = capacitors.iter().filter(|member| member.units > 0).cloned().collect();
    if present.is_empty() {
        return Err(LayoutError::Parameter("caparray: no capacitor has units".into()));
    }
    let (columns, rows) = grid(&present).ok_or_else(|| {
        LayoutError::Parameter("caparray: no grid of at most 64 by 63 units holds the capacitors".into())
    })?;
    let total_columns = columns + 2;
    let total_rows = rows + 2;
    let mut units = vec![Unit::Dummy; total_columns * total_rows];
    let middle_row = rows / 2;

    // a place is (column, row) in the used grid; x is measured from the middle column line in half pitches
    let offset = |column: usize| 2 * column as i64 + 1 - columns as i64;
    let mut set = |column: usize, row: usize, unit: Unit| {
        units[(row + 1) * total_columns + column + 1] = unit;
    };

    // middle-row pairs, innermost first: P right of centre, N its mirror on the left
    let mut pairs: Vec<usize> = (columns / 2..columns).collect();
    pairs.sort_by_key(|&column| offset(column));
    let mut pairs = pairs.into_iter();

    // quadruples above the middle row, nearest first: P at (x, y) and (-x, -y), N at (-x, y) and (x, -y)
    let mut quads: Vec<(usize, usize)> = (middle_row + 1..rows)
        .flat_map(|row| (columns / 2..columns).map(move |column| (column, row)))
        .collect();
    quads.sort_by_key(|&(column, row)| {
        let (x, y) = (offset(column), 2 * (row - middle_row) as i64);
        (x * x + y * y, y, x)
    });
    let mut quads = quads.into_iter();

    let mut order: Vec<usize> = (0..present.len()).collect();
    order.sort_by_key(|&index| (present[index].units, index));
    let mirror = |column: usize| columns - 1 - column;
    let flip = |row: usize| rows - 1 - row;

    for &index in &order {
        if present[index].units % 2 == 1 {
            let column = pairs
                .next()
                .ok_or_else(|| LayoutError::Parameter("caparray: the middle row has no pair left".into()))?;
            set(column, middle_row, Unit::Capacitor { index, half: Half::P });
            set(mirror(column), middle_row, Unit::Capacitor { index, half: Half::N });
        }
    }
    let mut middle_quads = 0usize;
    for &index in &order {
        for _ in 0..present[index].units / 2 {
            let p = Unit::Capacitor { index, half: Half::P };
            let n = Unit::Capacitor { index, half: Half::N };
            if let Some((column, row)) = quads.next() {
                set(column, row, p);
                set(mirror(column), flip(row), p);
                set(mirror(column), row, n);
                set(column, flip(row), n);
            } else {
                // two middle-row pairs make a quadruple of their own, half p on both sides of the
                // centre and the side of the nearer unit alternating, so that each half stays centred
                let (Some(first), Some(second)) = (pairs.next(), pairs.next()) else {
                    return Err(LayoutError::Parameter("caparray: the grid has no place left".into()));
                };
                let (right, left) = if middle_quads.is_multiple_of(2) {
                    (first, second)
                } else {
                    (second, first)
                };
                middle_quads += 1;
                set(right, middle_row, p);
                set(mirror(right), middle_row, n);
                set(mirror(left), middle_row, p);
                set(left, middle_row, n);
            }
        }
    }
    Ok(Placement {
        capacitors: present,
        columns: total_columns,
        rows: total_rows,
        units,
    })
}

impl Placement {
    pub fn count(&self, index: usize, half: Half) -> usize {
        self.units
            .iter()
            .filter(|unit| **unit == Unit::Capacitor { index, half })
            .count()
    }

    pub fn dummies(&self) -> usize {
        self.units.iter().filter(|unit| **unit == Unit::Dummy).count()
    }

    /// Place of unit `position` in pitches from the array's centre.
    pub fn centre_offset(&self, position: usize) -> (f64, f64) {
        let column = (position % self.columns) as f64;
        let row = (position / self.columns) as f64;
        (
            column - (self.columns - 1) as f64 / 2.0,
            row - (self.rows - 1) as f64 / 2.0,
        )
    }
}

/// Port names of one plate of a capacitor's half, such as c2p_top.
pub fn plate_port(capacitor: &str, half: Half, plate: &str) -> String {
    format!("{capacitor}{}_{plate}", half.suffix())
}

/// The members of one integrator's array from the design's units, in the order given.
pub fn members(design: &Design, indexes: &[usize]) -> Vec<Member> {
    indexes
        .iter()
        .map(|&index| Member {
            name: format!("c{}", index + 1),
            units: design.units[index],
        })
        .filter(|member| member.units > 0)
        .collect()
}

/// An integrator's array: one mimunit of side `unit` for every place, top plate first, with the
/// dummies' plates on vssa, and its layout.
pub fn caparray(name: &str, placement: &Placement, unit: &Mim) -> Result<CellView, LayoutError> {
    let mut ports = Vec::new();
    for member in &placement.capacitors {
        for half in [Half::P, Half::N] {
            for plate in ["top", "bot"] {
                ports.push(Port::new(
                    &plate_port(&member.name, half, plate),
                    Direction::Inout,
                    PortUse::Signal,
                ));
            }
        }
    }
    ports.push(Port::new("vssa", Direction::Inout, PortUse::Ground));

    let mut elements = Vec::new();
    let mut dummies = 0;
    let mut counts = vec![[0usize; 2]; placement.capacitors.len()];
    for unit in &placement.units {
        let (name, nets) = match *unit {
            Unit::Capacitor { index, half } => {
                let member = &placement.capacitors[index];
                let count = &mut counts[index][half as usize];
                let name = format!("{}{}_{count}", member.name.to_uppercase(), half.suffix().to_uppercase());
                *count += 1;
                (
                    name,
                    vec![
                        plate_port(&member.name, half, "top"),
                        plate_port(&member.name, half, "bot"),
                    ],
                )
            }
            Unit::Dummy => {
                let name = format!("D{dummies}");
                dummies += 1;
                (name, vec!["vssa".to_string(), "vssa".to_string()])
            }
        };
        elements.push(Element::Instance {
            name,
            cell: "mimunit".into(),
            nets,
        });
    }
    for (member, count) in placement.capacitors.iter().zip(&counts) {
        if count.iter().any(|&placed| placed != member.units as usize) {
            return Err(LayoutError::Parameter(format!(
                "{name}: {} has {} and {} units placed, not {}",
                member.name, count[0], count[1], member.units
            )));
        }
    }
    Ok(CellView {
        description: Description {
            name: name.into(),
            ports,
            elements,
        },
        layout: Some(draw::draw(name, placement, unit)?),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn member(name: &str, units: u32) -> Member {
        Member {
            name: name.into(),
            units,
        }
    }

    fn centroid(placement: &Placement, keep: impl Fn(&Unit) -> bool) -> (f64, f64, usize) {
        let (mut x, mut y, mut count) = (0.0, 0.0, 0);
        for (position, unit) in placement.units.iter().enumerate() {
            if keep(unit) {
                let (dx, dy) = placement.centre_offset(position);
                x += dx;
                y += dy;
                count += 1;
            }
        }
        (x / count as f64, y / count as f64, count)
    }

    #[test]
    fn arrays_are_common_centroid() {
        // bp1k, then arrays of tests/cases that fill the middle row with quadruples
        for capacitors in [
            vec![member("c4", 35), member("c3", 35), member("c6", 11)],
            vec![member("c2", 80), member("c7", 1), member("c8", 1)],
            vec![member("c4", 24), member("c3", 24), member("c5", 3), member("c6", 3)],
            vec![member("c4", 58), member("c3", 59), member("c6", 92)],
            vec![member("c4", 18), member("c3", 39), member("c6", 58)],
            vec![member("c4", 53), member("c3", 24), member("c5", 6), member("c6", 3)],
            vec![member("c2", 97), member("c1", 95), member("c8", 3)],
        ] {
            let placement = place(&capacitors).unwrap();
            for (index, member) in placement.capacitors.iter().enumerate() {
                let (x, y, count) = centroid(
                    &placement,
                    |unit| matches!(unit, Unit::Capacitor { index: i, .. } if *i == index),
                );
                assert_eq!(count, 2 * member.units as usize);
                assert!(x.abs() < 1e-9 && y.abs() < 1e-9, "{}: {x} {y}", member.name);
                for half in [Half::P, Half::N] {
                    let (x, y, count) = centroid(&placement, |unit| *unit == Unit::Capacitor { index, half });
                    assert_eq!(count, member.units as usize);
                    if member.units >= 4 {
                        assert!(x.abs() <= 0.5 && y.abs() < 1e-9, "{} {half:?}: {x} {y}", member.name);
                    }
                }
            }

            // the halves are mirror images about the middle column line
            for (position, unit) in placement.units.iter().enumerate() {
                let row = position / placement.columns;
                let column = position % placement.columns;
                let mirrored = placement.units[row * placement.columns + placement.columns - 1 - column];
                let expected = match *unit {
                    Unit::Capacitor { index, half: Half::P } => Unit::Capacitor { index, half: Half::N },
                    Unit::Capacitor { index, half: Half::N } => Unit::Capacitor { index, half: Half::P },
                    Unit::Dummy => Unit::Dummy,
                };
                assert_eq!(mirrored, expected);
            }

            // every place of the outer ring is a dummy
            for (position, unit) in placement.units.iter().enumerate() {
                let (row, column) = (position / placement.columns, position % placement.columns);
                if row == 0 || column == 0 || row == placement.rows - 1 || column == placement.columns - 1 {
                    assert_eq!(*unit, Unit::Dummy);
                }
            }
        }
    }

    #[test]
    fn bp1k_grids() {
        let oa1 = place(&[member("c4", 35), member("c3", 35), member("c6", 11)]).unwrap();
        let oa2 = place(&[member("c2", 80), member("c7", 1), member("c8", 1)]).unwrap();
        assert_eq!((oa1.columns, oa1.rows), (18, 13));
        assert_eq!((oa2.columns, oa2.rows), (18, 13));
        assert_eq!(oa1.dummies(), 18 * 13 - 162);
        assert_eq!(oa2.dummies(), 18 * 13 - 164);
    }

    #[test]
    fn smaller_capacitors_sit_nearer_the_centre() {
        // in both orders of the list, the single unit of c7 sits next to the centre
        for capacitors in [
            vec![member("c2", 80), member("c7", 1)],
            vec![member("c7", 1), member("c2", 80)],
        ] {
            let placement = place(&capacitors).unwrap();
            let index = placement
                .capacitors
                .iter()
                .position(|member| member.name == "c7")
                .unwrap();
            let position = placement
                .units
                .iter()
                .position(|unit| *unit == Unit::Capacitor { index, half: Half::P })
                .unwrap();
            assert_eq!(placement.centre_offset(position), (0.5, 0.0));
        }
    }

    #[test]
    fn an_empty_array_is_refused() {
        assert!(place(&[member("c1", 0)]).is_err());
        assert!(place(&[]).is_err());
    }

    #[test]
    fn netlist_counts_and_dummies() {
        let placement = place(&[member("c2", 80), member("c7", 1), member("c8", 1)]).unwrap();
        let view = caparray("caparray2", &placement, &Mim::new(5000, 5000).unwrap()).unwrap();
        let spice = view.description.spice("test");
        let count = |nets: &str| {
            spice
                .lines()
                .filter(|line| line.ends_with(&format!("{nets} mimunit")))
                .count()
        };
        assert_eq!(count("c2p_top c2p_bot"), 80);
        assert_eq!(count("c2n_top c2n_bot"), 80);
        assert_eq!(count("c7p_top c7p_bot"), 1);
        assert_eq!(count("vssa vssa"), placement.dummies());
        assert!(!spice.contains(" m="));
    }
}
