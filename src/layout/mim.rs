use super::{microns, Cell, LayoutError, Rect};
use crate::tech::CapSpread;
use crate::tech::{self, Layer};

pub const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Longest side of a single capm rectangle that the generator draws.
pub const SIDE_MAX_NM: i64 = 30_000;

// model values of cap_mim_m3_1 (sw_cap_mim_ca and sw_cap_mim_dw) in the kit's parameters_cap_nom,
// _high and _low files
const AREA_FF_PER_UM2: f64 = 2.0;
const SIDE_GROWTH_UM: f64 = 0.15;
const HIGH_AREA_FF_PER_UM2: f64 = 2.23;
const HIGH_SIDE_GROWTH_UM: f64 = 0.245;
const LOW_AREA_FF_PER_UM2: f64 = 1.78;
const LOW_SIDE_GROWTH_UM: f64 = 0.055;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mim {
    /// capm width and length, in nm
    pub width: i64,
    pub length: i64,
}

impl Mim {
    pub fn new(width: i64, length: i64) -> Result<Mim, LayoutError> {
        let mim = Mim { width, length };
        mim.check()?;
        Ok(mim)
    }

    pub fn check(&self) -> Result<(), LayoutError> {
        for side in [self.width, self.length] {
            if !(tech::CAPM_WIDTH.value..=SIDE_MAX_NM).contains(&side) {
                return Err(LayoutError::Parameter(format!(
                    "cap_mim_m3_1: side {} um is outside {} um ({}) to {} um",
                    microns(side),
                    microns(tech::CAPM_WIDTH.value),
                    tech::CAPM_WIDTH.name,
                    microns(SIDE_MAX_NM)
                )));
            }
            if side % tech::GRID_NM != 0 {
                return Err(LayoutError::Parameter(format!(
                    "cap_mim_m3_1: side {side} nm is off the 5 nm grid"
                )));
            }
        }
        Ok(())
    }

    /// Capacitance at the kit's nominal corner, in fF. The model grows each side by
    /// sw_cap_mim_dw before it applies the area capacitance.
    pub fn nominal_ff(&self) -> f64 {
        self.ff_at(CapSpread::Nominal)
    }

    /// Capacitance at one spread of the kit's capacitor models, in fF.
    pub fn ff_at(&self, spread: CapSpread) -> f64 {
        let (area, growth) = match spread {
            CapSpread::Nominal => (AREA_FF_PER_UM2, SIDE_GROWTH_UM),
            CapSpread::High => (HIGH_AREA_FF_PER_UM2, HIGH_SIDE_GROWTH_UM),
            CapSpread::Low => (LOW_AREA_FF_PER_UM2, LOW_SIDE_GROWTH_UM),
        };
        let width = self.width as f64 / 1000.0 + growth;
        let length = self.length as f64 / 1000.0 + growth;
        area * width * length
    }

    /// The spread's capacitance over the nominal one.
    pub fn spread_ratio(&self, spread: CapSpread) -> f64 {
        self.ff_at(spread) / self.nominal_ff()
    }
}

#[derive(Clone, Debug)]
pub struct MimShapes {
    pub capm: Rect,
    pub top: Rect,
    pub bottom: Rect,
}

/// Draws the capacitor with the capm's lower-left corner at (x, y).
pub fn draw_mim(
    cell: &mut Cell,
    mim: &Mim,
    top_net: &str,
    bottom_net: &str,
    x: i64,
    y: i64,
) -> Result<MimShapes, LayoutError> {
    mim.check()?;
    let capm = Rect::new(x, y, x + mim.width, y + mim.length);
    let bottom = capm.grow(tech::M3_ENCLOSE_CAPM.value);
    cell.add(Layer::Met3, bottom, Some(bottom_net))?;
    draw_mim_on_plate(cell, mim, top_net, x, y)?;
    Ok(MimShapes {
        capm,
        top: capm,
        bottom,
    })
}

/// Draws the capm, its via3 array and the met4 over it with the capm's lower-left corner at
/// (x, y), over a bottom plate that the caller draws.
pub fn draw_mim_on_plate(cell: &mut Cell, mim: &Mim, top_net: &str, x: i64, y: i64) -> Result<(), LayoutError> {
    mim.check()?;
    let capm = Rect::new(x, y, x + mim.width, y + mim.length);
    cell.add(Layer::Capm, capm, Some(top_net))?;
    cell.add(Layer::Met4, capm, Some(top_net))?;

    // via3 array, centred, as dense as via3.2 allows
    let via = tech::VIA3_SIZE.value;
    let pitch = via + tech::VIA3_SPACE.value;
    let inner = capm.grow(-tech::CAPM_ENCLOSE_VIA3.value);
    let columns = (inner.width() - via) / pitch + 1;
    let rows = (inner.height() - via) / pitch + 1;
    let x0 = inner.x0 + tech::snap((inner.width() - (columns - 1) * pitch - via) / 2);
    let y0 = inner.y0 + tech::snap((inner.height() - (rows - 1) * pitch - via) / 2);
    for column in 0..columns {
        for row in 0..rows {
            let vx = x0 + column * pitch;
            let vy = y0 + row * pitch;
            cell.add(Layer::Via3, Rect::new(vx, vy, vx + via, vy + via), Some(top_net))?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_spread_grows_the_sides_and_scales_the_area_by_hand() {
        let unit = Mim::new(5000, 5000).unwrap();
        // 2 fF/um2 over 5.15 um squared, 2.23 over 5.245 and 1.78 over 5.055
        assert!((unit.nominal_ff() - 53.045).abs() < 1e-9);
        assert!((unit.ff_at(CapSpread::High) - 61.3473).abs() < 1e-3);
        assert!((unit.ff_at(CapSpread::Low) - 45.4847).abs() < 1e-3);
        // the growth counts for more on a small side
        let large = Mim::new(20000, 20000).unwrap();
        assert!(unit.spread_ratio(CapSpread::High) > large.spread_ratio(CapSpread::High));
        assert!(unit.spread_ratio(CapSpread::Low) < large.spread_ratio(CapSpread::Low));
    }
}
