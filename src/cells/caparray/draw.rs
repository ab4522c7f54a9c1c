use std::collections::{BTreeMap, BTreeSet, VecDeque};

use crate::layout::mim::{draw_mim, Mim};
use crate::layout::{Cell, LayoutError, Pin, Rect};
use crate::tech::{self, Layer};

use super::{plate_port, Half, Placement, Unit};

/// Space between the bottom plates of neighbouring units (capm.2b).
const GAP: i64 = tech::CAPM_BOTTOM_PLATE_SPACE.value;
/// Distance from every bottom plate to met3 that belongs to no plate (capm.2b_a, and capm.11 in
/// Magic's rules, which it measures from the capm).
const CLEAR: i64 = tech::BOTTOM_PLATE_SPACE_M3.value;

// met2 tracks of the bottom plates, from the plate's edge into the channel
const BOTTOM_FIRST: i64 = 300;
const BOTTOM_WIDTH: i64 = 300;
const BOTTOM_PITCH: i64 = BOTTOM_WIDTH + 140;

// met4 tracks of the top plates
const TOP_WIDTH: i64 = 400;
const TOP_PITCH: i64 = TOP_WIDTH + 300;

/// Width of every stub, jumper and bus, which holds a via2 or via3 with 100 nm on each side.
const WIRE: i64 = 400;
const BUS_PITCH: i64 = WIRE + 300;
/// Space between the outermost top tracks of the two sides of a channel.
const MIDDLE: i64 = 300;

// stubs within a unit's row, from the bottom of its plate
const BOTTOM_STUB_Y: i64 = 800;
const TOP_STUB_Y: i64 = 4000;

/// Reach of the vssa shields past the buses' ends, where a met4 strip ties them to the ring.
const SHIELD_REACH: i64 = 900;

/// Inset of a bridge between two dummies from the corners of their plates, which the vssa pin
/// shares.
const BRIDGE_INSET: i64 = 1000;
const CROSSING_HEIGHT: i64 = 2000;
const PIN_LENGTH: i64 = 1000;

/// A net of the array.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Net {
    Plate { index: usize, half: Half, top: bool },
    Vssa,
}

impl Net {
    fn of(unit: Unit, top: bool) -> Net {
        match unit {
            Unit::Capacitor { index, half } => Net::Plate { index, half, top },
            Unit::Dummy => Net::Vssa,
        }
    }

    fn image(self) -> Net {
        match self {
            Net::Plate { index, half, top } => Net::Plate {
                index,
                half: match half {
                    Half::P => Half::N,
                    Half::N => Half::P,
                },
                top,
            },
            Net::Vssa => Net::Vssa,
        }
    }

    fn name(self, placement: &Placement) -> String {
        match self {
            Net::Plate { index, half, top } => {
                plate_port(&placement.capacitors[index].name, half, if top { "top" } else { "bot" })
            }
            Net::Vssa => "vssa".into(),
        }
    }
}

/// Positions along one side of a channel, measured from the edge of the plates that it serves,
/// for a side whose column holds `nets` capacitor halves.
#[derive(Clone, Copy, Debug)]
struct Side {
    nets: usize,
}

impl Side {
    fn bottom_centre(&self, track: usize) -> i64 {
        BOTTOM_FIRST + track as i64 * BOTTOM_PITCH + BOTTOM_WIDTH / 2
    }

    /// Where a top stub drops from met4 to its met3 jumper: clear of the bottom stubs and far
    /// enough from every plate for met3 of another net.
    fn drop(&self) -> i64 {
        let last = self.bottom_centre(self.nets.saturating_sub(1)) + WIRE / 2;
        CLEAR.max(last + 300)
    }

    fn top_centre(&self, track: usize) -> i64 {
        self.drop() + WIRE + 300 + track as i64 * TOP_PITCH + TOP_WIDTH / 2
    }

    fn width(&self) -> i64 {
        if self.nets == 0 {
            0
        } else {
            self.top_centre(self.nets - 1) + TOP_WIDTH / 2
        }
    }
}

/// Width of a channel between two columns whose sides hold these counts of halves.
fn channel_width(left: Side, right: Side) -> i64 {
    match (left.nets, right.nets) {
        (0, 0) => GAP,
        (_, 0) => left.width() + CLEAR,
        (0, _) => right.width() + CLEAR,
        _ => left.width() + MIDDLE + right.width(),
    }
}

/// Columns followed by a routing channel. Every used column borders one channel, and the pairs
/// are chosen so that none straddles the middle, where the halves mirror each other.
fn channel_after(columns: usize) -> Vec<bool> {
    let used = columns - 2;
    let first = if (used / 2).is_multiple_of(2) { 1 } else { 0 };
    (0..columns)
        .map(|column| column >= first && (column - first).is_multiple_of(2) && column + first + 1 < columns)
        .collect()
}

/// Every dummy must reach the outer ring through other dummies, since dummies are tied by bridges.
fn check_dummies(placement: &Placement) -> Result<(), LayoutError> {
    let (columns, rows) = (placement.columns, placement.rows);
    let mut reached = vec![false; columns * rows];
    let mut queue: VecDeque<usize> = (0..columns * rows)
        .filter(|&place| {
            let (column, row) = (place % columns, place / columns);
            column == 0 || row == 0 || column == columns - 1 || row == rows - 1
        })
        .collect();
    for &place in &queue {
        reached[place] = true;
    }
    while let Some(place) = queue.pop_front() {
        let (column, row) = (place % columns, place / columns);
        let mut next = Vec::new();
        if column > 0 {
            next.push(place - 1);
        }
        if column + 1 < columns {
            next.push(place + 1);
        }
        if row > 0 {
            next.push(place - columns);
        }
        if row + 1 < rows {
            next.push(place + columns);
        }
        for other in next {
            if !reached[other] && placement.units[other] == Unit::Dummy {
                reached[other] = true;
                queue.push_back(other);
            }
        }
    }
    match (0..columns * rows).find(|&place| placement.units[place] == Unit::Dummy && !reached[place]) {
        Some(place) => Err(LayoutError::Parameter(format!(
            "caparray: the dummy at column {} row {} is enclosed by capacitor units",
            place % columns,
            place / columns
        ))),
        None => Ok(()),
    }
}

/// A shape of the left half with the net it carries.
struct Drawn {
    layer: Layer,
    rect: Rect,
    net: Net,
}

/// A vertical track: its layer, its centre and its net, which a via ties to the net's bus.
struct Track {
    layer: Layer,
    x: i64,
    net: Net,
}

struct Geometry {
    plate: i64,
    row_pitch: i64,
    /// left edge of each column's plates
    x: Vec<i64>,
    width: i64,
    /// lowest edge of the top buses and highest of the bottom buses
    top_buses: i64,
    bottom_buses: i64,
    top_nets: Vec<Net>,
    bottom_nets: Vec<Net>,
}

impl Geometry {
    fn row(&self, row: usize) -> i64 {
        row as i64 * self.row_pitch
    }

    /// Line of a bus in its region, counted from the array: each capacitor's p and n buses lie
    /// between two vssa shields, so that both see the same neighbours.
    fn slot(position: usize) -> i64 {
        (3 * (position / 2) + 1 + position % 2) as i64
    }

    fn top_line(&self, slot: i64) -> (i64, i64) {
        let y0 = self.top_buses + slot * BUS_PITCH;
        (y0, y0 + WIRE)
    }

    fn bottom_line(&self, slot: i64) -> (i64, i64) {
        let y1 = self.bottom_buses - slot * BUS_PITCH;
        (y1 - WIRE, y1)
    }

    fn bus_y(&self, net: Net) -> (i64, i64) {
        if let Some(position) = self.top_nets.iter().position(|n| *n == net) {
            return self.top_line(Geometry::slot(position));
        }
        let position = self
            .bottom_nets
            .iter()
            .position(|n| *n == net)
            .expect("every bottom net has a bus");
        self.bottom_line(Geometry::slot(position))
    }

    fn top_shields(&self) -> Vec<(i64, i64)> {
        (0..=self.top_nets.len() as i64 / 2)
            .map(|pair| self.top_line(3 * pair))
            .collect()
    }

    fn bottom_shields(&self) -> Vec<(i64, i64)> {
        (0..=self.bottom_nets.len() as i64 / 2)
            .map(|pair| self.bottom_line(3 * pair))
            .collect()
    }

    fn top_end(&self) -> i64 {
        self.top_line(Geometry::slot(self.top_nets.len() - 1)).1
    }

    fn bottom_end(&self) -> i64 {
        self.bottom_line(Geometry::slot(self.bottom_nets.len() - 1)).0
    }

    fn mirror(&self, rect: &Rect) -> Rect {
        Rect::new(self.width - rect.x1, rect.y0, self.width - rect.x0, rect.y1)
    }
}

/// Capacitor halves in a column, in the order of their tracks.
fn column_nets(placement: &Placement, column: usize) -> Vec<(usize, Half)> {
    let set: BTreeSet<(usize, Half)> = (0..placement.rows)
        .filter_map(|row| match placement.units[row * placement.columns + column] {
            Unit::Capacitor { index, half } => Some((index, half)),
            Unit::Dummy => None,
        })
        .collect();
    set.into_iter().collect()
}

/// The shapes of one side of a channel: `edge` is the edge of the column's plates that faces
/// the channel and `sense` is +1 when the channel lies to its right.
fn draw_side(
    placement: &Placement,
    geometry: &Geometry,
    column: usize,
    edge: i64,
    sense: i64,
    shapes: &mut Vec<Drawn>,
    tracks: &mut Vec<Track>,
) {
    let nets = column_nets(placement, column);
    let side = Side { nets: nets.len() };
    let at = |offset: i64| edge + sense * offset;
    let span = |a: i64, b: i64| (at(a).min(at(b)), at(a).max(at(b)));

    for (track, &(index, half)) in nets.iter().enumerate() {
        let rows: Vec<usize> = (0..placement.rows)
            .filter(|&row| placement.units[row * placement.columns + column] == Unit::Capacitor { index, half })
            .collect();
        let bottom = Net::Plate {
            index,
            half,
            top: false,
        };
        let top = Net::Plate { index, half, top: true };
        let bottom_x = side.bottom_centre(track);
        let top_x = side.top_centre(track);

        for &row in &rows {
            let y = geometry.row(row);

            // bottom plate: met3 stub out to its met2 track
            let (x0, x1) = span(-200, bottom_x + WIRE / 2);
            let stub = Rect::new(x0, y + BOTTOM_STUB_Y, x1, y + BOTTOM_STUB_Y + WIRE);
            shapes.push(Drawn {
                layer: Layer::Met3,
                rect: stub,
                net: bottom,
            });
            let via = tech::VIA2_SIZE.value;
            shapes.push(Drawn {
                layer: Layer::Via2,
                rect: Rect::centred(at(bottom_x), stub.cy(), via, via),
                net: bottom,
            });

            // top plate: met4 stub to the drop, met3 jumper under the other top tracks
            let drop = side.drop();
            let (x0, x1) = span(-340, drop + WIRE);
            let stub = Rect::new(x0, y + TOP_STUB_Y, x1, y + TOP_STUB_Y + WIRE);
            shapes.push(Drawn {
                layer: Layer::Met4,
                rect: stub,
                net: top,
            });
            let (x0, x1) = span(drop, top_x + WIRE / 2);
            shapes.push(Drawn {
                layer: Layer::Met3,
                rect: Rect::new(x0, stub.y0, x1, stub.y1),
                net: top,
            });
            let via = tech::VIA3_SIZE.value;
            for x in [drop + WIRE / 2, top_x] {
                shapes.push(Drawn {
                    layer: Layer::Via3,
                    rect: Rect::centred(at(x), stub.cy(), via, via),
                    net: top,
                });
            }
        }

        // tracks from the outermost bus to the farthest stub
        let lowest = geometry.row(*rows.first().expect("the net has a unit in the column"));
        let highest = geometry.row(*rows.last().expect("the net has a unit in the column"));
        let (x0, x1) = span(bottom_x - BOTTOM_WIDTH / 2, bottom_x + BOTTOM_WIDTH / 2);
        shapes.push(Drawn {
            layer: Layer::Met2,
            rect: Rect::new(x0, geometry.bottom_end(), x1, highest + BOTTOM_STUB_Y + WIRE),
            net: bottom,
        });
        tracks.push(Track {
            layer: Layer::Met2,
            x: at(bottom_x),
            net: bottom,
        });
        let (x0, x1) = span(top_x - TOP_WIDTH / 2, top_x + TOP_WIDTH / 2);
        shapes.push(Drawn {
            layer: Layer::Met4,
            rect: Rect::new(x0, lowest + TOP_STUB_Y, x1, geometry.top_end()),
            net: top,
        });
        tracks.push(Track {
            layer: Layer::Met4,
            x: at(top_x),
            net: top,
        });
    }
}

/// Bridges between neighbouring dummies: met3, met4 and via3 across a plain gap, and met3 alone
/// across a channel, where the tracks pass over and under it.
fn draw_bridges(
    cell: &mut Cell,
    placement: &Placement,
    geometry: &Geometry,
    crossing: &[bool],
) -> Result<(), LayoutError> {
    let (columns, rows) = (placement.columns, placement.rows);
    let enclose = tech::M3_ENCLOSE_CAPM.value;
    let via = tech::VIA3_SIZE.value;
    let dummy = |column: usize, row: usize| placement.units[row * columns + column] == Unit::Dummy;
    let vias = |cell: &mut Cell, gap: Rect, along_x: bool| -> Result<(), LayoutError> {
        let (start, end) = if along_x { (gap.x0, gap.x1) } else { (gap.y0, gap.y1) };
        let pitch = via + tech::VIA3_SPACE.value;
        let count = (end - start - 400 - via) / pitch + 1;
        let first = start + tech::snap((end - start - (count - 1) * pitch - via) / 2);
        for step in 0..count {
            let position = first + step * pitch;
            let rect = if along_x {
                Rect::new(position, gap.cy() - via / 2, position + via, gap.cy() - via / 2 + via)
            } else {
                Rect::new(gap.cx() - via / 2, position, gap.cx() - via / 2 + via, position + via)
            };
            cell.add(Layer::Via3, rect, Some("vssa"))?;
        }
        Ok(())
    };

    for row in 0..rows {
        for column in 0..columns {
            if !dummy(column, row) {
                continue;
            }
            let x = geometry.x[column];
            let y = geometry.row(row);

            // to the dummy above
            if row + 1 < rows && dummy(column, row + 1) {
                let above = geometry.row(row + 1);
                let (x0, x1) = (x + BRIDGE_INSET, x + geometry.plate - BRIDGE_INSET);
                cell.add(
                    Layer::Met3,
                    Rect::new(x0, y + geometry.plate - 200, x1, above + 200),
                    Some("vssa"),
                )?;
                cell.add(
                    Layer::Met4,
                    Rect::new(x0, y + geometry.plate - enclose - 200, x1, above + enclose + 200),
                    Some("vssa"),
                )?;
                vias(cell, Rect::new(x0, y + geometry.plate, x1, above), true)?;
            }

            // to the dummy on the right
            if column + 1 < columns && dummy(column + 1, row) {
                let next = geometry.x[column + 1];
                let (y0, y1) = (y + BRIDGE_INSET, y + geometry.plate - BRIDGE_INSET);
                if crossing[column] {
                    let middle = y + geometry.plate / 2;
                    let rect = Rect::new(
                        x + geometry.plate - 200,
                        middle - CROSSING_HEIGHT / 2,
                        next + 200,
                        middle + CROSSING_HEIGHT / 2,
                    );
                    cell.add(Layer::Met3, rect, Some("vssa"))?;

                    // a dummy whose other neighbours are units reaches vssa only here, so each
                    // top plate drops onto the crossing beside its own plate
                    for (edge, sense) in [(x + geometry.plate, 1), (next, -1)] {
                        let (a, b) = (edge - sense * 340, edge + sense * 900);
                        cell.add(
                            Layer::Met4,
                            Rect::new(a.min(b), middle - WIRE / 2, a.max(b), middle + WIRE / 2),
                            Some("vssa"),
                        )?;
                        cell.add(
                            Layer::Via3,
                            Rect::centred(edge + sense * 700, middle, via, via),
                            Some("vssa"),
                        )?;
                    }
                } else {
                    cell.add(
                        Layer::Met3,
                        Rect::new(x + geometry.plate - 200, y0, next + 200, y1),
                        Some("vssa"),
                    )?;
                    cell.add(
                        Layer::Met4,
                        Rect::new(x + geometry.plate - enclose - 200, y0, next + enclose + 200, y1),
                        Some("vssa"),
                    )?;
                    vias(cell, Rect::new(x + geometry.plate, y0, next, y1), false)?;
                }
            }
        }
    }
    Ok(())
}

/// The array's layout: every unit on its place, its plates brought out to met2 and met4 tracks
/// in the channels, the tracks tied to met3 buses above (top plates) and below (bottom plates)
/// with a pin at one end of each bus, and the dummies tied together and to vssa.
pub fn draw(name: &str, placement: &Placement, unit: &Mim) -> Result<Cell, LayoutError> {
    check_dummies(placement)?;
    let (columns, rows) = (placement.columns, placement.rows);
    let after = channel_after(columns);
    let plate = unit.width.max(unit.length) + 2 * tech::M3_ENCLOSE_CAPM.value;
    let enclose = tech::M3_ENCLOSE_CAPM.value;

    // columns of the left half, then their images
    let half = columns / 2;
    let mut x = vec![0; columns];
    for column in 1..half {
        let gap = if after[column - 1] {
            let left = Side {
                nets: column_nets(placement, column - 1).len(),
            };
            let right = Side {
                nets: column_nets(placement, column).len(),
            };
            channel_width(left, right)
        } else {
            GAP
        };
        x[column] = x[column - 1] + plate + gap;
    }
    let width = 2 * (x[half - 1] + plate) + GAP;
    for column in half..columns {
        x[column] = width - x[columns - 1 - column] - plate;
    }

    // a bus for each net, p and n of each capacitor side by side
    let mut top_nets = Vec::new();
    let mut bottom_nets = Vec::new();
    for index in 0..placement.capacitors.len() {
        for half in [Half::P, Half::N] {
            top_nets.push(Net::Plate { index, half, top: true });
            bottom_nets.push(Net::Plate {
                index,
                half,
                top: false,
            });
        }
    }
    let row_pitch = plate + GAP;
    let geometry = Geometry {
        plate,
        row_pitch,
        x,
        width,
        top_buses: (rows as i64 - 1) * row_pitch + plate + CLEAR,
        bottom_buses: -CLEAR,
        top_nets,
        bottom_nets,
    };

    let mut cell = Cell::new(name);

    // units
    for (place, unit_kind) in placement.units.iter().enumerate() {
        let (column, row) = (place % columns, place / columns);
        let top = Net::of(*unit_kind, true).name(placement);
        let bottom = Net::of(*unit_kind, false).name(placement);
        draw_mim(
            &mut cell,
            unit,
            &top,
            &bottom,
            geometry.x[column] + enclose,
            geometry.row(row) + enclose,
        )?;
    }
    // a channel with no capacitor on either side is a plain gap
    let crossing: Vec<bool> = (0..columns)
        .map(|column| {
            after[column] && column_nets(placement, column).len() + column_nets(placement, column + 1).len() > 0
        })
        .collect();
    draw_bridges(&mut cell, placement, &geometry, &crossing)?;

    // channels of the left half, drawn again as their images
    let mut shapes = Vec::new();
    let mut tracks = Vec::new();
    for column in 0..half {
        if column > 0 && after[column - 1] {
            draw_side(
                placement,
                &geometry,
                column,
                geometry.x[column],
                -1,
                &mut shapes,
                &mut tracks,
            );
        }
        if after[column] {
            draw_side(
                placement,
                &geometry,
                column,
                geometry.x[column] + plate,
                1,
                &mut shapes,
                &mut tracks,
            );
        }
    }
    for shape in &shapes {
        cell.add(shape.layer, shape.rect, Some(&shape.net.name(placement)))?;
        let image = shape.net.image().name(placement);
        cell.add(shape.layer, geometry.mirror(&shape.rect), Some(&image))?;
    }
    let images: Vec<Track> = tracks
        .iter()
        .map(|track| Track {
            layer: track.layer,
            x: width - track.x,
            net: track.net.image(),
        })
        .collect();

    // buses across the whole array, each tied to every track of its net
    let mut used: BTreeMap<Net, usize> = BTreeMap::new();
    for track in tracks.iter().chain(&images) {
        *used.entry(track.net).or_default() += 1;
        let (y0, y1) = geometry.bus_y(track.net);
        let (cut, size) = match track.layer {
            Layer::Met2 => (Layer::Via2, tech::VIA2_SIZE.value),
            _ => (Layer::Via3, tech::VIA3_SIZE.value),
        };
        cell.add(
            cut,
            Rect::centred(track.x, (y0 + y1) / 2, size, size),
            Some(&track.net.name(placement)),
        )?;
    }
    let mut pins = Vec::new();
    for net in geometry.top_nets.iter().chain(&geometry.bottom_nets) {
        if !used.contains_key(net) {
            return Err(LayoutError::Parameter(format!(
                "{name}: {} has no track",
                net.name(placement)
            )));
        }
        let (y0, y1) = geometry.bus_y(*net);
        let net_name = net.name(placement);
        cell.add(Layer::Met3, Rect::new(0, y0, width, y1), Some(&net_name))?;
        let pin = match net {
            Net::Plate { half: Half::N, .. } => Rect::new(0, y0, PIN_LENGTH, y1),
            _ => Rect::new(width - PIN_LENGTH, y0, width, y1),
        };
        pins.push((net_name, pin));
    }

    // vssa shields beside every pair of buses, tied at both ends by met4 strips to the corner
    // dummies' top plates; met3 there would face the capm within Magic's capm.11 although it
    // belongs to the same plate
    let strips = [
        (-SHIELD_REACH, -500, enclose + 200),
        (width + SHIELD_REACH, width + 500, width - enclose - 200),
    ];
    let via = tech::VIA3_SIZE.value;
    for (lines, row) in [(geometry.top_shields(), rows - 1), (geometry.bottom_shields(), 0)] {
        let middle = geometry.row(row) + plate / 2;
        let low = lines
            .iter()
            .map(|line| line.0)
            .min()
            .expect("shields drawn")
            .min(middle - WIRE / 2);
        let high = lines
            .iter()
            .map(|line| line.1)
            .max()
            .expect("shields drawn")
            .max(middle + WIRE / 2);
        for &(y0, y1) in &lines {
            cell.add(
                Layer::Met3,
                Rect::new(-SHIELD_REACH, y0, width + SHIELD_REACH, y1),
                Some("vssa"),
            )?;
        }
        for (outer, inner, top_plate) in strips {
            let (x0, x1) = (outer.min(inner), outer.max(inner));
            cell.add(Layer::Met4, Rect::new(x0, low, x1, high), Some("vssa"))?;
            let (a, b) = (outer.min(top_plate), outer.max(top_plate));
            cell.add(
                Layer::Met4,
                Rect::new(a, middle - WIRE / 2, b, middle + WIRE / 2),
                Some("vssa"),
            )?;
            for &(y0, y1) in &lines {
                cell.add(
                    Layer::Via3,
                    Rect::centred((x0 + x1) / 2, (y0 + y1) / 2, via, via),
                    Some("vssa"),
                )?;
            }
        }
    }

    // vssa on the bridge between the two lowest dummies of the first column
    let bridge_x = geometry.x[0] + BRIDGE_INSET;
    pins.push((
        "vssa".to_string(),
        Rect::new(bridge_x, plate, geometry.x[0] + plate - BRIDGE_INSET, row_pitch),
    ));
    for (net, rect) in pins {
        cell.add_pin(Pin {
            name: net.clone(),
            layer: Layer::Met3,
            rect,
            direction: crate::layout::Direction::Inout,
            usage: if net == "vssa" {
                crate::layout::PortUse::Ground
            } else {
                crate::layout::PortUse::Signal
            },
        })?;
    }
    cell.to_origin();
    cell.add_boundary();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::cells::caparray::{place, Member};

    fn bp1k() -> [Placement; 2] {
        let member = |name: &str, units| Member {
            name: name.into(),
            units,
        };
        [
            place(&[member("c4", 35), member("c3", 35), member("c6", 11)]).unwrap(),
            place(&[member("c2", 80), member("c7", 1), member("c8", 1)]).unwrap(),
        ]
    }

    fn unit() -> Mim {
        Mim::new(5000, 5000).unwrap()
    }

    #[test]
    fn channels_never_straddle_the_middle() {
        // 16 used columns pair among themselves, 14 pair with the dummy columns
        let after = channel_after(18);
        assert_eq!(
            (0..18).filter(|&c| after[c]).collect::<Vec<_>>(),
            vec![1, 3, 5, 7, 9, 11, 13, 15]
        );
        let after = channel_after(16);
        assert_eq!(
            (0..16).filter(|&c| after[c]).collect::<Vec<_>>(),
            vec![0, 2, 4, 6, 8, 10, 12, 14]
        );
        for columns in (4..40).step_by(2) {
            let after = channel_after(columns);
            assert!(
                !after[columns / 2 - 1],
                "{columns} columns: a channel crosses the middle"
            );
            assert!(!after[columns - 1]);
            for column in 0..columns - 1 {
                // the channel after column c mirrors the one after columns - 2 - c
                assert_eq!(
                    after[column],
                    after[columns - 2 - column],
                    "{columns} columns, column {column}"
                );
            }
            let paired = (0..columns - 1).filter(|&c| after[c]).count();
            assert!(
                paired * 2 >= columns - 2,
                "{columns} columns: a used column borders no channel"
            );
        }
    }

    #[test]
    fn side_positions_hold_the_rules() {
        for nets in 1..8 {
            let side = Side { nets };
            assert!(side.drop() >= CLEAR);
            assert!(side.drop() >= side.bottom_centre(nets - 1) + WIRE / 2 + 300);
            assert_eq!(side.top_centre(1) - side.top_centre(0), TOP_PITCH);
            assert_eq!(side.width() % tech::GRID_NM, 0);
        }
        assert_eq!(channel_width(Side { nets: 0 }, Side { nets: 0 }), GAP);
        assert!(channel_width(Side { nets: 2 }, Side { nets: 0 }) >= Side { nets: 2 }.width() + CLEAR);
    }

    #[test]
    fn every_unit_lies_on_its_own_nets_and_every_port_has_a_pin() {
        for placement in bp1k() {
            let cell = draw("caparray", &placement, &unit()).unwrap();
            let capms: Vec<_> = cell.shapes().iter().filter(|s| s.layer == Layer::Capm).collect();
            assert_eq!(capms.len(), placement.units.len());
            let dummies = capms.iter().filter(|s| s.net.as_deref() == Some("vssa")).count();
            assert_eq!(dummies, placement.dummies());
            for (index, member) in placement.capacitors.iter().enumerate() {
                for half in [Half::P, Half::N] {
                    let top = plate_port(&member.name, half, "top");
                    let count = capms.iter().filter(|s| s.net.as_deref() == Some(top.as_str())).count();
                    assert_eq!(count, placement.count(index, half));
                    for plate in ["top", "bot"] {
                        let port = plate_port(&member.name, half, plate);
                        assert!(cell.pins().iter().any(|p| p.name == port), "no pin {port}");
                    }
                }
            }
            assert!(cell.pins().iter().any(|p| p.name == "vssa"));
        }
    }

    #[test]
    fn the_halves_are_drawn_as_mirror_images() {
        let swap = |net: &str| {
            for (from, to) in [("p_", "n_"), ("n_", "p_")] {
                if let Some(position) = net.find(from) {
                    return format!("{}{to}{}", &net[..position], &net[position + 2..]);
                }
            }
            net.to_string()
        };
        for placement in bp1k() {
            let cell = draw("caparray", &placement, &unit()).unwrap();
            let bbox = cell.bbox().unwrap();
            // buses and their vias lie outside the rows of units and are not mirrored
            let rows = cell
                .shapes()
                .iter()
                .filter(|s| s.layer == Layer::Capm)
                .map(|s| s.rect)
                .reduce(|a, b| a.union(&b))
                .unwrap();
            let drawn: std::collections::HashSet<(Layer, Rect, String)> = cell
                .shapes()
                .iter()
                .filter(|s| s.layer != Layer::Boundary)
                .map(|s| (s.layer, s.rect, s.net.clone().unwrap_or_default()))
                .collect();
            let mut compared = 0;
            for (layer, rect, net) in &drawn {
                if rect.y1 < rows.y0 || rect.y0 > rows.y1 {
                    continue;
                }
                let image = Rect::new(
                    bbox.x1 - rect.x1 + bbox.x0,
                    rect.y0,
                    bbox.x1 - rect.x0 + bbox.x0,
                    rect.y1,
                );
                assert!(
                    drawn.contains(&(*layer, image, swap(net))),
                    "{layer} {rect} of {net} has no image"
                );
                compared += 1;
            }
            assert!(compared > 1000);
        }
    }

    /// Eight columns with one capacitor in the middle, so that the channels by the ring have no
    /// capacitor on either side.
    fn sparse() -> Placement {
        let mut units = vec![Unit::Dummy; 24];
        units[8 + 3] = Unit::Capacitor {
            index: 0,
            half: Half::P,
        };
        units[8 + 4] = Unit::Capacitor {
            index: 0,
            half: Half::N,
        };
        Placement {
            capacitors: vec![Member {
                name: "c7".into(),
                units: 1,
            }],
            columns: 8,
            rows: 3,
            units,
        }
    }

    #[test]
    fn no_two_cuts_touch() {
        // cuts that touch would merge into one longer than via2.1a or via3.1 allow
        let [oa1, oa2] = bp1k();
        for placement in [oa1, oa2, sparse()] {
            let cell = draw("caparray", &placement, &unit()).unwrap();
            for layer in [Layer::Via2, Layer::Via3] {
                let cuts: Vec<Rect> = cell
                    .shapes()
                    .iter()
                    .filter(|s| s.layer == layer)
                    .map(|s| s.rect)
                    .collect();
                let mut sorted = cuts.clone();
                sorted.sort_by_key(|rect| (rect.x0, rect.y0));
                for (index, cut) in sorted.iter().enumerate() {
                    for other in sorted[index + 1..].iter().take_while(|other| other.x0 <= cut.x1) {
                        assert!(!cut.touches(other), "{layer} cuts {cut} and {other} touch");
                    }
                }
            }
        }
    }

    #[test]
    fn each_bus_lies_between_its_other_half_and_a_shield() {
        for placement in bp1k() {
            let cell = draw("caparray", &placement, &unit()).unwrap();
            let width = cell.bbox().unwrap().width();
            let lines: BTreeMap<i64, String> = cell
                .shapes()
                .iter()
                .filter(|s| s.layer == Layer::Met3 && s.rect.width() > width / 2 && s.rect.height() == WIRE)
                .map(|s| (s.rect.y0, s.net.clone().unwrap()))
                .collect();
            let buses = lines.values().filter(|net| *net != "vssa").count();
            assert_eq!(buses, 4 * placement.capacitors.len());
            for (y, net) in lines.iter().filter(|(_, net)| *net != "vssa") {
                let mut neighbours = [&lines[&(y - BUS_PITCH)], &lines[&(y + BUS_PITCH)]];
                neighbours.sort();
                let other = if net.contains("p_") {
                    net.replace("p_", "n_")
                } else {
                    net.replace("n_", "p_")
                };
                let mut expected = [&other, &"vssa".to_string()].map(|n| n.clone());
                expected.sort();
                assert_eq!(neighbours.map(|n| n.clone()), expected, "{net}");
            }
        }
    }

    #[test]
    fn an_enclosed_dummy_is_refused() {
        let member = Member {
            name: "c2".into(),
            units: 4,
        };
        let mut units = vec![Unit::Dummy; 25];
        for place in [6, 7, 8, 11, 13, 16, 17, 18] {
            units[place] = Unit::Capacitor {
                index: 0,
                half: if place % 5 < 2 { Half::N } else { Half::P },
            };
        }
        let placement = Placement {
            capacitors: vec![member],
            columns: 5,
            rows: 5,
            units,
        };
        let error = draw("caparray", &placement, &unit()).unwrap_err();
        assert!(error.to_string().contains("column 2 row 2 is enclosed"), "{error}");
    }
}
