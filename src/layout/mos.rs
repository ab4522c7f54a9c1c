use std::fmt;
use std::str::FromStr;

use super::{microns, Cell, LayoutError, Rect};
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    /// Model name in the kit, which Magic also extracts.
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    fn implant(self) -> Layer {
        match self {
            MosKind::Nfet => Layer::Nsdm,
            MosKind::Pfet => Layer::Psdm,
        }
    }

    fn poly_licon_space(self) -> i64 {
        match self {
            MosKind::Nfet => tech::POLY_LICON_SPACE_DIFF.value,
            MosKind::Pfet => tech::POLY_LICON_SPACE_PDIFF.value,
        }
    }
}

impl fmt::Display for MosKind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.model().trim_start_matches("sky130_fd_pr__"))
    }
}

impl FromStr for MosKind {
    type Err = LayoutError;

    fn from_str(text: &str) -> Result<MosKind, LayoutError> {
        match text.trim_start_matches("sky130_fd_pr__") {
            "nfet_01v8" => Ok(MosKind::Nfet),
            "pfet_01v8" => Ok(MosKind::Pfet),
            other => Err(LayoutError::Parameter(format!(
                "unknown device '{other}': the generator draws nfet_01v8 and pfet_01v8"
            ))),
        }
    }
}

/// Where the poly gate contact sits, above or below the diffusion.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateSide {
    Top,
    Bottom,
}

/// One transistor: width of each finger, channel length, and finger count, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    pub fingers: usize,
}

impl Mos {
    pub fn new(kind: MosKind, width: i64, length: i64, fingers: usize) -> Result<Mos, LayoutError> {
        let mos = Mos {
            kind,
            width,
            length,
            fingers,
        };
        mos.check()?;
        Ok(mos)
    }

    pub fn check(&self) -> Result<(), LayoutError> {
        let bad = |text: String| Err(LayoutError::Parameter(format!("{}: {text}", self.kind)));
        if self.width < tech::MOS_WIDTH.value {
            return bad(format!(
                "W = {} um is under the kit's minimum of {} um ({})",
                microns(self.width),
                microns(tech::MOS_WIDTH.value),
                tech::MOS_WIDTH.name
            ));
        }
        if self.length < tech::POLY_WIDTH.value || self.length > tech::MOS_LENGTH_MAX.value {
            return bad(format!(
                "L = {} um is outside {} um to {} um",
                microns(self.length),
                microns(tech::POLY_WIDTH.value),
                microns(tech::MOS_LENGTH_MAX.value)
            ));
        }
        if self.width % tech::GRID_NM != 0 || self.length % tech::GRID_NM != 0 {
            return bad(format!("W and L must be on the {} nm grid", tech::GRID_NM));
        }
        if self.fingers == 0 {
            return bad("a transistor needs at least one finger".to_string());
        }
        Ok(())
    }
}

/// Nets of the four terminals. Source and drain alternate along the fingers, source first.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MosNets {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

impl MosNets {
    pub fn new(drain: &str, gate: &str, source: &str, body: &str) -> MosNets {
        MosNets {
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            body: body.into(),
        }
    }
}

/// What a drawn transistor offers to the cell's routing.
#[derive(Clone, Debug)]
pub struct MosShapes {
    pub diff: Rect,
    /// li strips over the source and drain contacts, left to right.
    pub contacts: Vec<Rect>,
    pub gate_li: Rect,
    /// Region that an nwell must cover for a pfet.
    pub well: Rect,
}

/// A row of fingers on one diffusion, where every diffusion strip and every gate has its own
/// net: an interdigitated pair, a series stack, or a plain transistor.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Fingers {
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    /// nets of the diffusion strips, left to right, one more than the gates
    pub strips: Vec<String>,
    pub gates: Vec<String>,
}

impl Fingers {
    /// The fingers of one transistor: source and drain alternate, source first.
    pub fn of(mos: &Mos, nets: &MosNets) -> Fingers {
        let strips = (0..=mos.fingers)
            .map(|i| {
                if i % 2 == 0 {
                    nets.source.clone()
                } else {
                    nets.drain.clone()
                }
            })
            .collect();
        Fingers {
            kind: mos.kind,
            width: mos.width,
            length: mos.length,
            strips,
            gates: vec![nets.gate.clone(); mos.fingers],
        }
    }

    /// Length of the diffusion along the row.
    pub fn span(&self) -> i64 {
        let fingers = self.gates.len() as i64;
        2 * END + fingers * self.length + (fingers - 1) * INNER
    }
}

/// A run of neighbouring fingers on one gate net, contacted by one poly bar.
#[derive(Clone, Debug)]
pub struct GateGroup {
    pub net: String,
    pub li: Rect,
    pub bar: Rect,
}

#[derive(Clone, Debug)]
pub struct FingerShapes {
    pub diff: Rect,
    /// each strip's net and li, left to right
    pub strips: Vec<(String, Rect)>,
    pub gates: Vec<GateGroup>,
    /// region that an nwell must cover for a pfet
    pub well: Rect,
    /// everything drawn: diffusion, implant, poly and li
    pub extent: Rect,
}

const LICON: i64 = tech::LICON_SIZE.value;
const END: i64 = tech::LICON_SPACE_GATE.value + LICON + tech::DIFF_ENCLOSE_LICON_ONE_WAY.value;
const INNER: i64 = 2 * tech::LICON_SPACE_GATE.value + LICON;

/// Draws the transistor with its diffusion's lower-left corner at (x, y): vertical poly
/// fingers, a contact column between and beside them, and the gate contact bar on `side`.
pub fn draw_mos(
    cell: &mut Cell,
    mos: &Mos,
    nets: &MosNets,
    x: i64,
    y: i64,
    side: GateSide,
) -> Result<MosShapes, LayoutError> {
    let drawn = draw_fingers(cell, &Fingers::of(mos, nets), x, y, side)?;
    Ok(MosShapes {
        diff: drawn.diff,
        contacts: drawn.strips.iter().map(|(_, li)| *li).collect(),
        gate_li: drawn.gates[0].li,
        well: drawn.well,
    })
}

/// Draws a row of fingers with its diffusion's lower-left corner at (x, y). Neighbouring
/// fingers on the same gate net share a contact bar on `side`; the bars of other nets are
/// separate, so they must keep poly.2 between them.
pub fn draw_fingers(
    cell: &mut Cell,
    row: &Fingers,
    x: i64,
    y: i64,
    side: GateSide,
) -> Result<FingerShapes, LayoutError> {
    if row.gates.is_empty() || row.strips.len() != row.gates.len() + 1 {
        return Err(LayoutError::Parameter(format!(
            "{}: {} strips do not fit {} fingers",
            row.kind,
            row.strips.len(),
            row.gates.len()
        )));
    }
    Mos::new(row.kind, row.width, row.length, row.gates.len())?;
    let diff = Rect::new(x, y, x + row.span(), y + row.width);
    cell.add(Layer::Diff, diff, None)?;
    let implant = diff.grow(tech::IMPLANT_ENCLOSE_DIFF.value);
    cell.add(row.kind.implant(), implant, None)?;

    let gates: Vec<i64> = (0..row.gates.len() as i64)
        .map(|i| x + END + i * (row.length + INNER))
        .collect();

    // source and drain contacts, kept far enough inside the diffusion that their li ends
    // there and stays clear of the gate contact's li; the 5 nm beyond li.5 keeps a
    // one-contact strip above li.6's area
    let pitch = LICON + tech::LICON_SPACE.value;
    let li_end = tech::LI_ENCLOSE_LICON_ONE_WAY.value + 5;
    let rows = ((row.width - 2 * li_end - LICON) / pitch + 1).max(1);
    let span = rows * LICON + (rows - 1) * tech::LICON_SPACE.value;
    let first = y + tech::snap((row.width - span) / 2);
    let mut columns = vec![x + tech::DIFF_ENCLOSE_LICON_ONE_WAY.value];
    columns.extend(gates.iter().map(|g| g + row.length + tech::LICON_SPACE_GATE.value));
    let mut strips = Vec::new();
    for (column, net) in columns.iter().zip(&row.strips) {
        for index in 0..rows {
            let cy = first + index * pitch;
            cell.add(
                Layer::Licon,
                Rect::new(*column, cy, column + LICON, cy + LICON),
                Some(net),
            )?;
        }
        let strip = Rect::new(*column, first - li_end, column + LICON, first + span + li_end);
        cell.add(Layer::Li, strip, Some(net))?;
        strips.push((net.clone(), strip));
    }

    // gate contact bars, one for each run of fingers on one net
    let reach = row.kind.poly_licon_space();
    let (licon_y0, licon_y1) = match side {
        GateSide::Top => (diff.y1 + reach, diff.y1 + reach + LICON),
        GateSide::Bottom => (diff.y0 - reach - LICON, diff.y0 - reach),
    };
    let mut groups: Vec<(String, Vec<i64>)> = Vec::new();
    for (gate, net) in gates.iter().zip(&row.gates) {
        match groups.last_mut() {
            Some((last, members)) if last == net => members.push(*gate),
            _ => groups.push((net.clone(), vec![*gate])),
        }
    }
    let mut bars = Vec::new();
    let mut licon_span: Option<Rect> = None;
    let mut poly = diff;
    for (net, members) in &groups {
        let licons: Vec<Rect> = members
            .iter()
            .map(|g| {
                let cx = tech::snap(g + row.length / 2);
                Rect::new(cx - LICON / 2, licon_y0, cx - LICON / 2 + LICON, licon_y1)
            })
            .collect();
        let span_x0 = licons[0].x0;
        let span_x1 = licons[licons.len() - 1].x1;
        let one_way = tech::POLY_ENCLOSE_LICON_ONE_WAY.value;
        let bar = Rect::new(
            members[0].min(span_x0 - tech::POLY_ENCLOSE_LICON.value),
            licon_y0 - one_way,
            (members[members.len() - 1] + row.length).max(span_x1 + tech::POLY_ENCLOSE_LICON.value),
            licon_y1 + one_way,
        );
        cell.add(Layer::Poly, bar, Some(net))?;
        for gate in members {
            let finger = match side {
                GateSide::Top => Rect::new(*gate, diff.y0 - tech::POLY_EXTEND_GATE.value, gate + row.length, bar.y0),
                GateSide::Bottom => Rect::new(*gate, bar.y1, gate + row.length, diff.y1 + tech::POLY_EXTEND_GATE.value),
            };
            cell.add(Layer::Poly, finger, Some(net))?;
            poly = poly.union(&finger);
        }
        for licon in &licons {
            cell.add(Layer::Licon, *licon, Some(net))?;
        }
        let contacts = Rect::new(span_x0, licon_y0, span_x1, licon_y1);
        licon_span = Some(licon_span.map_or(contacts, |all| all.union(&contacts)));
        // 15 nm above and below lifts a one-contact gate pad over li.6's area
        let li = contacts.grow_xy(tech::LI_ENCLOSE_LICON_ONE_WAY.value, 15);
        cell.add(Layer::Li, li, Some(net))?;
        bars.push(GateGroup {
            net: net.clone(),
            li,
            bar,
        });
    }
    // one npc over every gate contact of the row, since separate ones would break npc.2
    let npc = licon_span
        .expect("at least one gate")
        .grow(tech::NPC_ENCLOSE_POLY_LICON.value);
    cell.add(Layer::Npc, npc, None)?;

    let mut extent = implant.union(&npc).union(&poly);
    for group in &bars {
        extent = extent.union(&group.bar).union(&group.li);
    }
    Ok(FingerShapes {
        diff,
        strips,
        gates: bars,
        well: diff.grow(tech::NWELL_ENCLOSE_PDIFF.value),
        extent,
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap to the substrate
    Ptap,
    /// n+ tap to an nwell, which the cell draws
    Ntap,
}

#[derive(Clone, Debug)]
pub struct TapShapes {
    pub tap: Rect,
    pub li: Rect,
    /// Region that an nwell must cover for an n+ tap.
    pub well: Rect,
}

/// Half the height of a body tap, whose 10 nm over licon.7 keeps it above nsd.10b's area.
pub const TAP_HALF_HEIGHT: i64 = (LICON + 2 * tech::TAP_ENCLOSE_LICON_ONE_WAY.value + 10) / 2;

/// Draws a single-contact body tap centred on (cx, cy).
pub fn draw_tap(cell: &mut Cell, kind: TapKind, cx: i64, cy: i64, net: &str) -> Result<TapShapes, LayoutError> {
    let across = LICON + 2 * tech::DIFF_ENCLOSE_LICON_ONE_WAY.value;
    let along = 2 * TAP_HALF_HEIGHT;
    let tap = Rect::centred(cx, cy, across, along);
    cell.add(Layer::Tap, tap, Some(net))?;
    let implant = match kind {
        TapKind::Ptap => Layer::Psdm,
        TapKind::Ntap => Layer::Nsdm,
    };
    cell.add(implant, tap.grow(tech::IMPLANT_ENCLOSE_DIFF.value), None)?;
    cell.add(Layer::Licon, Rect::centred(cx, cy, LICON, LICON), Some(net))?;
    let li = Rect::centred(cx, cy, LICON, LICON + 2 * (tech::LI_ENCLOSE_LICON_ONE_WAY.value + 5));
    cell.add(Layer::Li, li, Some(net))?;
    Ok(TapShapes {
        tap,
        li,
        well: tap.grow(tech::NWELL_ENCLOSE_NTAP.value),
    })
}

/// Draws an mcon and a met1 pad centred on (cx, cy) over li that the caller has drawn.
pub fn draw_mcon_pad(cell: &mut Cell, cx: i64, cy: i64, net: &str) -> Result<Rect, LayoutError> {
    let mcon = tech::MCON_SIZE.value;
    cell.add(Layer::Mcon, Rect::centred(cx, cy, mcon, mcon), Some(net))?;
    let side = mcon + 2 * tech::M1_ENCLOSE_MCON_ONE_WAY.value;
    let pad = Rect::centred(cx, cy, side, side);
    cell.add(Layer::Met1, pad, Some(net))?;
    Ok(pad)
}
