use super::mos::TapKind;
use super::{Cell, LayoutError, Rect};
use crate::tech::{self, Layer};

const MCON: i64 = tech::MCON_SIZE.value;
const LICON: i64 = tech::LICON_SIZE.value;

/// Width of a met1 stub over an li strip: the mcon with m1.4 on both sides.
pub const STUB_WIDTH: i64 = MCON + 2 * tech::M1_ENCLOSE_MCON.value;
/// Height of a met2 track, which holds a via on it with m2.4 and via2 with via2.4.
pub const TRACK_WIDTH: i64 = 300;
pub const TRACK_PITCH: i64 = 600;
/// Width of a met3 trunk, which holds via2 with m3.4 and via2.5.
pub const TRUNK_WIDTH: i64 = 400;
pub const TRUNK_PITCH: i64 = 1000;

/// Draws a via between met1 and met2 centred on (cx, cy), with square pads that meet the
/// one-way enclosure rules on every side.
/// The met2 above must be a track, which encloses the via with m2.4 and runs past it.
pub fn draw_via1(cell: &mut Cell, cx: i64, cy: i64, net: &str) -> Result<(), LayoutError> {
    let via = tech::VIA_SIZE.value;
    cell.add(Layer::Via1, Rect::centred(cx, cy, via, via), Some(net))?;
    let m1 = via + 2 * tech::M1_ENCLOSE_VIA_ONE_WAY.value;
    cell.add(Layer::Met1, Rect::centred(cx, cy, m1, m1), Some(net))
}

/// Draws a via2 centred on (cx, cy) where a trunk crosses a track, which enclose it by
/// via2.4 and m3.4 and run past it.
pub fn draw_via2(cell: &mut Cell, cx: i64, cy: i64, net: &str) -> Result<(), LayoutError> {
    let via = tech::VIA2_SIZE.value;
    cell.add(Layer::Via2, Rect::centred(cx, cy, via, via), Some(net))
}

/// Side of a square pad that meets the minimum area of met3 and met4.
const WIDE_PAD: i64 = 490;

/// Draws a via3 centred on (cx, cy), with met3 and met4 pads large enough for m3.6 and m4.4a.
pub fn draw_via3(cell: &mut Cell, cx: i64, cy: i64, net: &str) -> Result<(), LayoutError> {
    let via = tech::VIA3_SIZE.value;
    cell.add(Layer::Via3, Rect::centred(cx, cy, via, via), Some(net))?;
    cell.add(Layer::Met3, Rect::centred(cx, cy, WIDE_PAD, WIDE_PAD), Some(net))?;
    cell.add(Layer::Met4, Rect::centred(cx, cy, WIDE_PAD, WIDE_PAD), Some(net))
}

/// Draws mcons up an li strip and a met1 stub over it, from the strip's top to `to_y`,
/// which may lie above or below the strip.
pub fn draw_stub(cell: &mut Cell, strip: &Rect, to_y: i64, net: &str) -> Result<Rect, LayoutError> {
    let pitch = MCON + tech::MCON_SPACE.value;
    let count = ((strip.height() - MCON) / pitch + 1).max(1);
    let span = count * MCON + (count - 1) * tech::MCON_SPACE.value;
    let first = strip.y0 + tech::snap((strip.height() - span) / 2);
    let cx = strip.cx();
    for index in 0..count {
        let y = first + index * pitch;
        cell.add(
            Layer::Mcon,
            Rect::new(cx - MCON / 2, y, cx - MCON / 2 + MCON, y + MCON),
            Some(net),
        )?;
    }
    let reach = tech::M1_ENCLOSE_MCON_ONE_WAY.value;
    let stub = Rect::new(
        cx - STUB_WIDTH / 2,
        (first - reach).min(to_y),
        cx - STUB_WIDTH / 2 + STUB_WIDTH,
        (first + span + reach).max(to_y),
    );
    cell.add(Layer::Met1, stub, Some(net))?;
    Ok(stub)
}

/// A closed tap ring: its hole and its outer edge.
#[derive(Clone, Copy, Debug)]
pub struct Ring {
    pub inner: Rect,
    pub outer: Rect,
}

/// Width of a ring's tap, which holds its licons with licon.7 on both sides.
pub const RING_TAP: i64 = LICON + 2 * tech::TAP_ENCLOSE_LICON_ONE_WAY.value;
/// Pitch of the licons along a ring.
const RING_LICON_PITCH: i64 = 1000;

/// Four rectangles that frame `inner` with a band `width` wide.
fn frame(inner: &Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grow(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
}

/// Draws a closed tap ring whose hole is `inner`: tap and implant, licons along every side
/// clear of the corners, and li over the centre line.
pub fn draw_ring(cell: &mut Cell, kind: TapKind, inner: Rect, net: &str) -> Result<Ring, LayoutError> {
    for side in frame(&inner, RING_TAP) {
        cell.add(Layer::Tap, side, Some(net))?;
    }
    let implant = match kind {
        TapKind::Ptap => Layer::Psdm,
        TapKind::Ntap => Layer::Nsdm,
    };
    let grown = inner.grow(-tech::IMPLANT_ENCLOSE_DIFF.value);
    for side in frame(&grown, RING_TAP + 2 * tech::IMPLANT_ENCLOSE_DIFF.value) {
        cell.add(implant, side, None)?;
    }

    let half = (RING_TAP - tech::LI_WIDTH.value) / 2;
    for side in frame(&inner.grow(half), tech::LI_WIDTH.value) {
        cell.add(Layer::Li, side, Some(net))?;
    }

    // licons along each side, clear of the corners
    let bottom_y = inner.y0 - RING_TAP / 2;
    let top_y = inner.y1 + RING_TAP / 2;
    let left_x = inner.x0 - RING_TAP / 2;
    let right_x = inner.x1 + RING_TAP / 2;
    let along = |from: i64, to: i64| -> Vec<i64> {
        let length = to - from;
        let count = (length / RING_LICON_PITCH).max(1);
        let step = length / (count + 1);
        (1..=count).map(|i| tech::snap(from + i * step)).collect()
    };
    let mut licons = Vec::new();
    for x in along(inner.x0, inner.x1) {
        licons.push((x, bottom_y));
        licons.push((x, top_y));
    }
    for y in along(inner.y0, inner.y1) {
        licons.push((left_x, y));
        licons.push((right_x, y));
    }
    for (x, y) in licons {
        let (x, y) = (x - LICON / 2, y - LICON / 2);
        cell.add(Layer::Licon, Rect::new(x, y, x + LICON, y + LICON), Some(net))?;
    }
    Ok(Ring {
        inner,
        outer: inner.grow(RING_TAP),
    })
}

/// One diffusion of a row with the tap ring around it.
#[derive(Clone, Debug)]
pub struct Block {
    pub fingers: super::mos::Fingers,
    pub tap: TapKind,
    pub ring_net: String,
}

/// How many strips, gates and rings of the blocks are on each net. A net on only one of them
/// needs no bus unless it is a port.
pub fn terminal_counts<'a>(blocks: impl IntoIterator<Item = &'a Block>) -> std::collections::HashMap<String, usize> {
    let mut count = std::collections::HashMap::new();
    for block in blocks {
        let fingers = &block.fingers;
        for net in fingers.strips.iter().chain(&fingers.gates).chain([&block.ring_net]) {
            *count.entry(net.clone()).or_default() += 1;
        }
    }
    count
}

/// Space from a block's drawn extent to its ring's hole: with the implants' 125 nm it keeps
/// difftap.3 between the ring and the diffusion, and the two implants apart.
pub const RING_CLEAR: i64 = 200;
/// Space between the rings of neighbouring blocks.
pub const BLOCK_GAP: i64 = 1000;
/// Space between a ring and the first track beside it.
const TRACK_CLEAR: i64 = 700;
/// Space between two buses that share a track.
const BUS_GAP: i64 = 600;
/// How far a bus runs past its last via.
const BUS_END: i64 = 200;

impl Block {
    /// Width of the block from the outer edge of its ring to the other.
    pub fn outer_width(&self) -> i64 {
        self.fingers.span() + 2 * (tech::IMPLANT_ENCLOSE_DIFF.value + RING_CLEAR + RING_TAP)
    }
}

/// A horizontal met2 bus of a row, and the terminals that it joins.
#[derive(Clone, Debug)]
pub struct Bus {
    pub net: String,
    pub rect: Rect,
}

/// A row as drawn: its buses, and the ring of each block in the order given.
#[derive(Clone, Debug)]
pub struct RowShapes {
    pub buses: Vec<Bus>,
    pub rings: Vec<Ring>,
}

struct Terminal {
    net: String,
    /// li that the stub starts from
    li: Rect,
    up: bool,
}

/// Tracks for a set of buses: each bus goes on the lowest track where it keeps BUS_GAP from
/// the buses already there, so that mirrored buses of the two halves share a track.
fn assign_tracks(spans: &[(String, i64, i64)]) -> Vec<usize> {
    let mut tracks: Vec<Vec<(i64, i64)>> = Vec::new();
    let mut chosen = Vec::new();
    for (_, x0, x1) in spans {
        let free = tracks
            .iter()
            .position(|taken| taken.iter().all(|(a, b)| *x1 + BUS_GAP <= *a || *b + BUS_GAP <= *x0));
        let index = free.unwrap_or_else(|| {
            tracks.push(Vec::new());
            tracks.len() - 1
        });
        tracks[index].push((*x0, *x1));
        chosen.push(index);
    }
    chosen
}

/// Draws the blocks of a row with their diffusions' lower edges at y = 0 and each block's
/// diffusion starting at its x, rings around them, and the buses of the routed nets: sources and
/// drains on tracks below the row, gates on tracks above. Each bus runs out to every lane x that
/// `lanes` gives for its net. `order` sets which net takes a track first. A net and its
/// `mirror` image about x = 0 get buses of one length, mirror images of each other.
pub fn draw_row(
    cell: &mut Cell,
    blocks: &[(Block, i64)],
    routed: &dyn Fn(&str) -> bool,
    lanes: &dyn Fn(&str) -> Vec<i64>,
    order: &dyn Fn(&str) -> usize,
    mirror: &dyn Fn(&str) -> String,
) -> Result<RowShapes, LayoutError> {
    use super::mos::{draw_fingers, GateSide};

    let mut terminals = Vec::new();
    let mut rings = Vec::new();
    for (block, x) in blocks {
        let shapes = draw_fingers(cell, &block.fingers, *x, 0, GateSide::Top)?;
        let hole = shapes.extent.grow(RING_CLEAR);
        let ring = draw_ring(cell, block.tap, hole, &block.ring_net)?;
        for (net, li) in &shapes.strips {
            if routed(net) {
                terminals.push(Terminal {
                    net: net.clone(),
                    li: *li,
                    up: false,
                });
            }
        }
        let (first, last) = (&shapes.strips[0], &shapes.strips[shapes.strips.len() - 1]);
        for (index, group) in shapes.gates.iter().enumerate() {
            // a dummy at either end has its gate tied to the outer strip in li
            let outer = match index {
                0 if group.net == first.0 => Some(Rect::new(first.1.x0, first.1.y1 - 200, group.li.x0, group.li.y1)),
                i if i + 1 == shapes.gates.len() && group.net == last.0 => {
                    Some(Rect::new(group.li.x1, last.1.y1 - 200, last.1.x1, group.li.y1))
                }
                _ => None,
            };
            if let Some(tie) = outer {
                cell.add(Layer::Li, tie, Some(&group.net))?;
            } else if routed(&group.net) {
                terminals.push(Terminal {
                    net: group.net.clone(),
                    li: group.li,
                    up: true,
                });
            }
        }
        // the ring's lower corners reach down to its net's bus
        for x in [ring.inner.x0 - RING_TAP / 2, ring.inner.x1 + RING_TAP / 2] {
            let y = ring.inner.y0 - RING_TAP / 2;
            terminals.push(Terminal {
                net: block.ring_net.clone(),
                li: Rect::centred(x, y, MCON, MCON),
                up: false,
            });
        }
        rings.push(ring);
    }

    let bottom = rings.iter().map(|r| r.outer.y0).min().unwrap_or(0);
    let top = rings.iter().map(|r| r.outer.y1).max().unwrap_or(0);
    let mut buses = Vec::new();
    for up in [false, true] {
        let mut nets: Vec<String> = terminals.iter().filter(|t| t.up == up).map(|t| t.net.clone()).collect();
        nets.sort_by_key(|net| (order(net), net.clone()));
        nets.dedup();
        let reach = |net: &str| -> Option<(i64, i64)> {
            let xs: Vec<i64> = terminals
                .iter()
                .filter(|t| t.up == up && t.net == net)
                .map(|t| t.li.cx())
                .chain(lanes(net))
                .collect();
            Some((*xs.iter().min()?, *xs.iter().max()?))
        };
        let spans: Vec<(String, i64, i64)> = nets
            .iter()
            .map(|net| {
                let (mut x0, mut x1) = reach(net).expect("a net with terminals");
                if let Some((image0, image1)) = reach(&mirror(net)) {
                    (x0, x1) = (x0.min(-image1), x1.max(-image0));
                }
                (net.clone(), x0 - BUS_END, x1 + BUS_END)
            })
            .collect();
        let tracks = assign_tracks(&spans);
        for ((net, x0, x1), track) in spans.iter().zip(&tracks) {
            let offset = TRACK_CLEAR + TRACK_WIDTH / 2 + *track as i64 * TRACK_PITCH;
            let y = if up { top + offset } else { bottom - offset };
            let rect = Rect::new(*x0, y - TRACK_WIDTH / 2, *x1, y + TRACK_WIDTH / 2);
            cell.add(Layer::Met2, rect, Some(net))?;
            for terminal in terminals.iter().filter(|t| t.up == up && &t.net == net) {
                draw_stub(cell, &terminal.li, y, net)?;
                draw_via1(cell, terminal.li.cx(), y, net)?;
            }
            buses.push(Bus { net: net.clone(), rect });
        }
    }
    Ok(RowShapes { buses, rings })
}

/// Draws a row into `cell` BLOCK_GAP above the rows already stacked there, whose top `top` holds
/// and moves up, and gives its buses and rings where they landed. The first row keeps y = 0.
pub fn stack_row(
    cell: &mut Cell,
    top: &mut Option<i64>,
    blocks: &[(Block, i64)],
    routed: &dyn Fn(&str) -> bool,
    lanes: &dyn Fn(&str) -> Vec<i64>,
    order: &dyn Fn(&str) -> usize,
    mirror: &dyn Fn(&str) -> String,
) -> Result<RowShapes, LayoutError> {
    let mut row = Cell::new("row");
    let shapes = draw_row(&mut row, blocks, routed, lanes, order, mirror)?;
    let bbox = row.bbox().expect("a row has shapes");
    let dy = top.map_or(0, |y| y - bbox.y0);
    cell.absorb(&row, 0, dy)?;
    *top = Some(bbox.y1 + dy + BLOCK_GAP);
    Ok(RowShapes {
        buses: shapes
            .buses
            .into_iter()
            .map(|bus| Bus {
                rect: bus.rect.shift(0, dy),
                ..bus
            })
            .collect(),
        rings: shapes
            .rings
            .into_iter()
            .map(|ring| Ring {
                inner: ring.inner.shift(0, dy),
                outer: ring.outer.shift(0, dy),
            })
            .collect(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn span(net: &str, x0: i64, x1: i64) -> (String, i64, i64) {
        (net.to_string(), x0, x1)
    }

    #[test]
    fn mirrored_buses_that_do_not_overlap_share_a_track() {
        let tracks = assign_tracks(&[span("xa", -5000, -1000), span("xb", 1000, 5000)]);
        assert_eq!(tracks, vec![0, 0]);
    }

    #[test]
    fn buses_closer_than_the_gap_take_separate_tracks() {
        let tracks = assign_tracks(&[span("a", 0, 1000), span("b", 1000 + BUS_GAP - 5, 3000)]);
        assert_eq!(tracks, vec![0, 1]);
        let tracks = assign_tracks(&[span("a", 0, 1000), span("b", 1000 + BUS_GAP, 3000)]);
        assert_eq!(tracks, vec![0, 0]);
    }

    #[test]
    fn a_bus_takes_the_lowest_free_track() {
        let tracks = assign_tracks(&[span("a", 0, 9000), span("b", 0, 2000), span("c", 5000, 9000)]);
        assert_eq!(tracks, vec![0, 1, 1]);
    }
}
