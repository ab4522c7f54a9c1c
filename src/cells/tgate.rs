use crate::layout::mos::{draw_mcon_pad, draw_mos, draw_tap, GateSide, TapKind, TAP_HALF_HEIGHT};
use crate::layout::{Cell, LayoutError, Pin, Rect};
use crate::tech::{self, Layer};
pub use crate::transmission_gate::TgateParams;
use crate::transmission_gate::{description, devices};

use super::CellView;

pub fn tgate(params: &TgateParams) -> Result<CellView, LayoutError> {
    let description = description(params)?;
    let [(n, n_nets), (p, p_nets)] = devices(params)?;

    let mut cell = Cell::new("tgate");

    // nfet below, pfet above in its nwell, both gates contacted on the outside
    let gap = tech::NWELL_SPACE_NDIFF.value + tech::NWELL_ENCLOSE_PDIFF.value;
    let nfet = draw_mos(&mut cell, &n, &n_nets, 0, 0, GateSide::Bottom)?;
    let pfet = draw_mos(&mut cell, &p, &p_nets, 0, params.wn + gap, GateSide::Top)?;

    // body taps to the left, one diffusion space away, and held far enough from the other
    // transistor that their implants keep psdm.1 and nsdm.1 across the corner
    let tap_x = -tech::DIFFTAP_SPACE.value - (tech::LICON_SIZE.value + 2 * tech::DIFF_ENCLOSE_LICON_ONE_WAY.value) / 2;
    let clear =
        2 * tech::IMPLANT_ENCLOSE_DIFF.value + tech::PSDM_SPACE.value.max(tech::NSDM_SPACE.value) + TAP_HALF_HEIGHT;
    let ptap = draw_tap(
        &mut cell,
        TapKind::Ptap,
        tap_x,
        tech::snap(nfet.diff.cy()).min(pfet.diff.y0 - clear),
        "vss",
    )?;
    let ntap = draw_tap(
        &mut cell,
        TapKind::Ntap,
        tap_x,
        tech::snap(pfet.diff.cy()).max(nfet.diff.y1 + clear),
        "vdd",
    )?;
    let well = pfet.well.union(&ntap.well);
    let well = well.grow_xy(0, tech::on_grid((tech::NWELL_WIDTH.value - well.height()).max(0) / 2));
    cell.add(Layer::Nwell, well, Some("vdd"))?;

    // a and b: li straps joining the two transistors, met1 pads in the gap
    let mut pads = Vec::new();
    for (index, net) in ["a", "b"].iter().enumerate() {
        let lower = nfet.contacts[index];
        let upper = pfet.contacts[index];
        let strap = Rect::new(lower.x0, lower.y1, lower.x1, upper.y0);
        cell.add(Layer::Li, strap, Some(net))?;
        let pad = draw_mcon_pad(&mut cell, strap.cx(), (nfet.diff.y1 + pfet.diff.y0) / 2, net)?;
        pads.push((*net, pad));
    }
    pads.push((
        "g",
        draw_mcon_pad(&mut cell, nfet.gate_li.cx(), nfet.gate_li.cy(), "g")?,
    ));
    pads.push((
        "gb",
        draw_mcon_pad(&mut cell, pfet.gate_li.cx(), pfet.gate_li.cy(), "gb")?,
    ));
    pads.push(("vss", draw_mcon_pad(&mut cell, ptap.li.cx(), ptap.li.cy(), "vss")?));
    pads.push(("vdd", draw_mcon_pad(&mut cell, ntap.li.cx(), ntap.li.cy(), "vdd")?));

    for (name, pad) in pads {
        let port = description.port(name).expect("every pad is a port");
        cell.add_pin(Pin {
            name: name.into(),
            layer: Layer::Met1,
            rect: pad,
            direction: port.direction,
            usage: port.usage,
        })?;
    }
    cell.to_origin();
    cell.add_boundary();
    Ok(CellView {
        description,
        layout: Some(cell),
    })
}
