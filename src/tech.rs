use std::fmt;

/// Manufacturing grid of the kit.
pub const GRID_NM: i64 = 5;

/// The kit's corner of its capacitor models.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum CapSpread {
    #[default]
    Nominal,
    High,
    Low,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Npc,
    Nsdm,
    Psdm,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Boundary,
}

impl Layer {
    pub const ALL: [Layer; 19] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Capm,
        Layer::Boundary,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Npc => "npc",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Licon => "licon1",
            Layer::Li => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via1 => "via",
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Capm => "capm",
            Layer::Boundary => "prBoundary",
        }
    }

    /// GDS layer and datatype of drawn shapes.
    pub fn drawing(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
            Layer::Boundary => (235, 4),
        }
    }

    /// GDS layer and datatype of pin shapes, for the layers that carry ports.
    pub fn pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            Layer::Met4 => Some((71, 16)),
            _ => None,
        }
    }

    /// GDS layer and texttype of port labels.
    pub fn label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    /// Routing layers, which a LEF abstract shows as pins or obstructions.
    pub fn is_routing(self) -> bool {
        matches!(self, Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4)
    }

    /// Layers whose spacing is measured together (difftap.3 treats diff and tap as one).
    pub fn spacing_group(self) -> Layer {
        match self {
            Layer::Tap => Layer::Diff,
            other => other,
        }
    }

    pub fn min_width(self) -> Option<Rule> {
        match self {
            Layer::Nwell => Some(NWELL_WIDTH),
            Layer::Diff | Layer::Tap => Some(DIFFTAP_WIDTH),
            Layer::Poly => Some(POLY_WIDTH),
            Layer::Npc => Some(NPC_WIDTH),
            Layer::Nsdm => Some(NSDM_WIDTH),
            Layer::Psdm => Some(PSDM_WIDTH),
            Layer::Licon => Some(LICON_SIZE),
            Layer::Li => Some(LI_WIDTH),
            Layer::Mcon => Some(MCON_SIZE),
            Layer::Met1 => Some(M1_WIDTH),
            Layer::Via1 => Some(VIA_SIZE),
            Layer::Met2 => Some(M2_WIDTH),
            Layer::Via2 => Some(VIA2_SIZE),
            Layer::Met3 => Some(M3_WIDTH),
            Layer::Via3 => Some(VIA3_SIZE),
            Layer::Met4 => Some(M4_WIDTH),
            Layer::Capm => Some(CAPM_WIDTH),
            Layer::Boundary => None,
        }
    }

    pub fn min_space(self) -> Option<Rule> {
        match self {
            Layer::Nwell => Some(NWELL_SPACE),
            Layer::Diff | Layer::Tap => Some(DIFFTAP_SPACE),
            Layer::Poly => Some(POLY_SPACE),
            Layer::Npc => Some(NPC_SPACE),
            Layer::Nsdm => Some(NSDM_SPACE),
            Layer::Psdm => Some(PSDM_SPACE),
            Layer::Licon => Some(LICON_SPACE),
            Layer::Li => Some(LI_SPACE),
            Layer::Mcon => Some(MCON_SPACE),
            Layer::Met1 => Some(M1_SPACE),
            Layer::Via1 => Some(VIA_SPACE),
            Layer::Met2 => Some(M2_SPACE),
            Layer::Via2 => Some(VIA2_SPACE),
            Layer::Met3 => Some(M3_SPACE),
            Layer::Via3 => Some(VIA3_SPACE),
            Layer::Met4 => Some(M4_SPACE),
            Layer::Capm => Some(CAPM_SPACE),
            Layer::Boundary => None,
        }
    }

    /// Cuts are drawn at exactly one size.
    pub fn cut_size(self) -> Option<Rule> {
        match self {
            Layer::Licon => Some(LICON_SIZE),
            Layer::Mcon => Some(MCON_SIZE),
            Layer::Via1 => Some(VIA_SIZE),
            Layer::Via2 => Some(VIA2_SIZE),
            Layer::Via3 => Some(VIA3_SIZE),
            _ => None,
        }
    }

    /// LEF layer name in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// One design rule: its name and its value in nanometres (or square nanometres for an area).
/// Names are those of the kit's KLayout deck. Where the deck does not check a rule that
/// Magic's full rules do, the name is the one in the SkyWater periphery rules.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
}

const fn rule(name: &'static str, value: i64) -> Rule {
    Rule { name, value }
}

// nwell
pub const NWELL_WIDTH: Rule = rule("nwell.1", 840);
pub const NWELL_SPACE: Rule = rule("nwell.2a", 1270);
pub const NWELL_ENCLOSE_PDIFF: Rule = rule("difftap.8", 180);
pub const NWELL_ENCLOSE_NTAP: Rule = rule("difftap.10", 180);
pub const NWELL_SPACE_NDIFF: Rule = rule("difftap.9", 340);
pub const NWELL_SPACE_PTAP: Rule = rule("difftap.11", 130);

// diff and tap
pub const DIFFTAP_WIDTH: Rule = rule("difftap.1", 150);
pub const DIFFTAP_SPACE: Rule = rule("difftap.3", 270);
/// The pfet_01v8 model bins start at 0.42 um and the nfet_01v8 bins at 0.36 um. The
/// generator holds both devices to 0.42 um.
pub const MOS_WIDTH: Rule = rule("wmin of the pfet_01v8 model bins", 420);
pub const TAP_AREA: Rule = rule("nsd.10b", 70_110);

// poly
pub const POLY_WIDTH: Rule = rule("poly.1a", 150);
pub const POLY_SPACE: Rule = rule("poly.2", 210);
pub const POLY_SPACE_DIFF: Rule = rule("poly.4", 75);
pub const DIFF_EXTEND_GATE: Rule = rule("poly.7", 250);
pub const POLY_EXTEND_GATE: Rule = rule("poly.8", 130);
pub const MOS_LENGTH_MAX: Rule = rule("lmax of the model bins", 100_000);

// npc
pub const NPC_WIDTH: Rule = rule("npc.1", 270);
pub const NPC_SPACE: Rule = rule("npc.2", 270);
pub const NPC_ENCLOSE_POLY_LICON: Rule = rule("licon.9", 100);

// implants
pub const NSDM_WIDTH: Rule = rule("nsdm.2", 380);
pub const NSDM_SPACE: Rule = rule("nsdm.1", 380);
pub const PSDM_WIDTH: Rule = rule("psdm.2", 380);
pub const PSDM_SPACE: Rule = rule("psdm.1", 380);
pub const IMPLANT_ENCLOSE_DIFF: Rule = rule("nsd.5a", 125);
pub const NSDM_AREA: Rule = rule("nsd.10a", 265_000);
pub const PSDM_AREA: Rule = rule("psd.10a", 255_000);

// licon
pub const LICON_SIZE: Rule = rule("licon.3", 170);
pub const LICON_SPACE: Rule = rule("licon.2", 170);
pub const DIFF_ENCLOSE_LICON: Rule = rule("licon.5a", 40);
pub const DIFF_ENCLOSE_LICON_ONE_WAY: Rule = rule("licon.5c", 60);
pub const TAP_ENCLOSE_LICON_ONE_WAY: Rule = rule("licon.7", 120);
pub const POLY_ENCLOSE_LICON: Rule = rule("licon.8", 50);
pub const POLY_ENCLOSE_LICON_ONE_WAY: Rule = rule("licon.8a", 80);
pub const LICON_SPACE_GATE: Rule = rule("licon.11", 55);
pub const POLY_LICON_SPACE_DIFF: Rule = rule("licon.14", 190);
/// Poly contact to p+ diffusion: licon.9 plus psdm.5a.
pub const POLY_LICON_SPACE_PDIFF: Rule = rule("licon.9 + psd.5a", 235);
pub const DIFF_LICON_SPACE_NPC: Rule = rule("licon.4", 90);

// li
pub const LI_WIDTH: Rule = rule("li.1", 170);
pub const LI_SPACE: Rule = rule("li.3", 170);
pub const LI_ENCLOSE_LICON_ONE_WAY: Rule = rule("li.5", 80);
pub const LI_AREA: Rule = rule("li.6", 56_100);

// mcon and met1
pub const MCON_SIZE: Rule = rule("ct.1", 170);
pub const MCON_SPACE: Rule = rule("ct.2", 190);
pub const M1_WIDTH: Rule = rule("m1.1", 140);
pub const M1_SPACE: Rule = rule("m1.2", 140);
pub const M1_ENCLOSE_MCON: Rule = rule("m1.4", 30);
pub const M1_ENCLOSE_MCON_ONE_WAY: Rule = rule("m1.5", 60);
pub const M1_AREA: Rule = rule("m1.6", 83_000);

// via and met2
pub const VIA_SIZE: Rule = rule("via.1a", 150);
pub const VIA_SPACE: Rule = rule("via.2", 170);
pub const M1_ENCLOSE_VIA: Rule = rule("via.4a", 55);
pub const M1_ENCLOSE_VIA_ONE_WAY: Rule = rule("via.5a", 85);
pub const M2_ENCLOSE_VIA: Rule = rule("m2.4", 55);
pub const M2_ENCLOSE_VIA_ONE_WAY: Rule = rule("m2.5", 85);
pub const M2_WIDTH: Rule = rule("m2.1", 140);
pub const M2_SPACE: Rule = rule("m2.2", 140);

// via2 and met3
pub const VIA2_SIZE: Rule = rule("via2.1a", 200);
pub const VIA2_SPACE: Rule = rule("via2.2", 200);
pub const M2_ENCLOSE_VIA2: Rule = rule("via2.4", 40);
pub const M3_ENCLOSE_VIA2: Rule = rule("m3.4", 65);
pub const M3_ENCLOSE_VIA2_ONE_WAY: Rule = rule("via2.5", 85);
pub const M3_WIDTH: Rule = rule("m3.1", 300);
pub const M3_SPACE: Rule = rule("m3.2", 300);
pub const M3_AREA: Rule = rule("m3.6", 240_000);

// via3 and met4
pub const VIA3_SIZE: Rule = rule("via3.1", 200);
pub const VIA3_SPACE: Rule = rule("via3.2", 200);
pub const M3_ENCLOSE_VIA3: Rule = rule("via3.4", 60);
pub const M3_ENCLOSE_VIA3_ONE_WAY: Rule = rule("via3.5", 90);
pub const M4_WIDTH: Rule = rule("m4.1", 300);
pub const M4_SPACE: Rule = rule("m4.2", 300);
pub const M4_ENCLOSE_VIA3: Rule = rule("m4.3", 65);
pub const M4_AREA: Rule = rule("m4.4a", 240_000);

// MIM capacitor
pub const CAPM_WIDTH: Rule = rule("capm.1", 1000);
pub const CAPM_SPACE: Rule = rule("capm.2a", 840);
pub const CAPM_BOTTOM_PLATE_SPACE: Rule = rule("capm.2b", 1200);
pub const M3_ENCLOSE_CAPM: Rule = rule("capm.3", 140);
pub const CAPM_ENCLOSE_VIA3: Rule = rule("capm.4", 140);
pub const BOTTOM_PLATE_SPACE_M3: Rule = rule("capm.2b_a", 1200);
pub const CAPM_SPACE_M3: Rule = rule("capm.11", 500);

/// Rounds up to the manufacturing grid.
pub fn on_grid(value: i64) -> i64 {
    (value + GRID_NM - 1).div_euclid(GRID_NM) * GRID_NM
}

/// Rounds down to the manufacturing grid.
pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID_NM) * GRID_NM
}
