use crate::circuit::{Description, Element, Port};
use crate::layout::mos::{Mos, MosKind, MosNets};
use crate::layout::{Direction, LayoutError, PortUse};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct TgateParams {
    pub nmos: MosKind,
    pub pmos: MosKind,
    /// widths and the common channel length, in nm
    pub wn: i64,
    pub wp: i64,
    pub length: i64,
}

impl Default for TgateParams {
    fn default() -> Self {
        TgateParams {
            nmos: MosKind::Nfet,
            pmos: MosKind::Pfet,
            wn: 420,
            wp: 840,
            length: 150,
        }
    }
}

/// Both devices of the tgate with their nets, nfet first.
pub fn devices(params: &TgateParams) -> Result<[(Mos, MosNets); 2], LayoutError> {
    if params.nmos != MosKind::Nfet || params.pmos != MosKind::Pfet {
        return Err(LayoutError::Parameter(format!(
            "tgate: needs nfet_01v8 for nmos and pfet_01v8 for pmos, got {} and {}",
            params.nmos, params.pmos
        )));
    }
    let n = Mos::new(params.nmos, params.wn, params.length, 1)?;
    let p = Mos::new(params.pmos, params.wp, params.length, 1)?;
    let n_nets = MosNets::new("b", "g", "a", "vss");
    let p_nets = MosNets::new("b", "gb", "a", "vdd");
    Ok([(n, n_nets), (p, p_nets)])
}

/// The tgate's netlist, which the on-resistance sweep and the drawn cell share.
pub fn description(params: &TgateParams) -> Result<Description, LayoutError> {
    let [(n, n_nets), (p, p_nets)] = devices(params)?;
    Ok(Description {
        name: "tgate".into(),
        ports: vec![
            Port::new("a", Direction::Inout, PortUse::Signal),
            Port::new("b", Direction::Inout, PortUse::Signal),
            Port::new("g", Direction::Input, PortUse::Signal),
            Port::new("gb", Direction::Input, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ],
        elements: vec![
            Element::Mos {
                name: "MN".into(),
                mos: n,
                nets: n_nets,
            },
            Element::Mos {
                name: "MP".into(),
                mos: p,
                nets: p_nets,
            },
        ],
    })
}
