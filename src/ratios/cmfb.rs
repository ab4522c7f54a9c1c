//! Capacitors of the switched-capacitor CMFB of one OTA.

use std::fmt;

/// Finding 3 of the design review: the sense capacitor is at least four refresh capacitors.
pub const SENSE_PER_REFRESH: u32 = 4;

/// The output common mode may start this far from VCM, V: half the supply.
pub const START_ERROR_V: f64 = 0.9;
/// It must come within this of VCM, V, as the startup row asks.
pub const SETTLED_V: f64 = 0.02;
/// ... within this many clock periods, half of the startup row's 100, for the OTA's own settling
/// and the supply ramp.
pub const SETTLE_PERIODS: u32 = 50;

/// Sense and refresh capacitors on each output, in units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CmfbSizes {
    pub sense_units: u32,
    pub refresh_units: u32,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum CmfbError {
    NoRefresh,
    SenseBelow { sense: u32, refresh: u32 },
    SlowCorrection { sense: u32, refresh: u32, periods: u32 },
}

impl fmt::Display for CmfbError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            CmfbError::NoRefresh => write!(f, "cmfb: Cr needs at least one unit"),
            CmfbError::SenseBelow { sense, refresh } => write!(
                f,
                "cmfb: Cs of {sense} units is below {SENSE_PER_REFRESH} Cr ({} units)",
                SENSE_PER_REFRESH * refresh
            ),
            CmfbError::SlowCorrection { sense, refresh, periods } => write!(
                f,
                "cmfb: Cs of {sense} and Cr of {refresh} units correct the common mode in {periods} periods, more than {SETTLE_PERIODS}"
            ),
        }
    }
}

impl Default for CmfbSizes {
    fn default() -> Self {
        CmfbSizes::chosen()
    }
}

impl CmfbSizes {
    /// Refuses a Cs below 4 Cr, an empty Cr, and a correction too slow for the startup row.
    pub fn new(sense_units: u32, refresh_units: u32) -> Result<CmfbSizes, CmfbError> {
        if refresh_units == 0 {
            return Err(CmfbError::NoRefresh);
        }
        if sense_units < SENSE_PER_REFRESH * refresh_units {
            return Err(CmfbError::SenseBelow {
                sense: sense_units,
                refresh: refresh_units,
            });
        }
        let sizes = CmfbSizes {
            sense_units,
            refresh_units,
        };
        let periods = sizes.settle_periods();
        if periods > SETTLE_PERIODS {
            return Err(CmfbError::SlowCorrection {
                sense: sense_units,
                refresh: refresh_units,
                periods,
            });
        }
        Ok(sizes)
    }

    /// The smallest capacitors that the rules allow: one unit of Cr and four of Cs. Any larger
    /// pair loads the OTA more and corrects no faster, since Cs/Cr may not fall below 4.
    pub fn chosen() -> CmfbSizes {
        CmfbSizes::new(SENSE_PER_REFRESH, 1).expect("four units of Cs and one of Cr meet every rule")
    }

    /// Share of the common-mode error that one clock period removes. In the sense phase Cr,
    /// charged to VCM - VBCM, is put in parallel with Cs across output and control node; with a
    /// high loop gain the control node stays put, so the output moves the difference between
    /// the two capacitors' voltages by Cr / (Cs + Cr).
    pub fn correction(&self) -> f64 {
        let (sense, refresh) = (f64::from(self.sense_units), f64::from(self.refresh_units));
        refresh / (sense + refresh)
    }

    /// Whole periods that take a start error of START_ERROR_V within SETTLED_V.
    pub fn settle_periods(&self) -> u32 {
        let periods = (SETTLED_V / START_ERROR_V).ln() / (1.0 - self.correction()).ln();
        periods.ceil() as u32
    }

    /// Units of capacitance that the CMFB hangs on each output of its OTA.
    pub fn load_units(&self) -> u32 {
        self.sense_units + self.refresh_units
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_sense_capacitor_below_four_refresh_capacitors_is_refused() {
        assert_eq!(
            CmfbSizes::new(3, 1),
            Err(CmfbError::SenseBelow { sense: 3, refresh: 1 })
        );
        assert_eq!(
            CmfbSizes::new(7, 2),
            Err(CmfbError::SenseBelow { sense: 7, refresh: 2 })
        );
        assert_eq!(CmfbSizes::new(4, 0), Err(CmfbError::NoRefresh));
    }

    #[test]
    fn a_sense_capacitor_of_exactly_four_refresh_capacitors_is_accepted() {
        assert!(CmfbSizes::new(4, 1).is_ok());
        assert!(CmfbSizes::new(8, 2).is_ok());
        assert_eq!(CmfbSizes::chosen(), CmfbSizes::new(4, 1).unwrap());
    }

    #[test]
    fn the_correction_follows_the_charge_sharing_by_hand() {
        // Cr / (Cs + Cr) = 1 / 5; ln(0.02 / 0.9) / ln(0.8) = 17.06, so 18 periods
        let sizes = CmfbSizes::new(4, 1).unwrap();
        assert!((sizes.correction() - 0.2).abs() < 1e-12);
        assert_eq!(sizes.settle_periods(), 18);
        assert_eq!(sizes.load_units(), 5);
    }

    #[test]
    fn a_correction_too_slow_for_the_startup_row_is_refused() {
        // 1 / 14 per period takes 51.4, so 52 periods
        assert_eq!(
            CmfbSizes::new(13, 1),
            Err(CmfbError::SlowCorrection {
                sense: 13,
                refresh: 1,
                periods: 52
            })
        );
        // 1 / 13 takes 48, just within 50
        assert_eq!(CmfbSizes::new(12, 1).unwrap().settle_periods(), 48);
    }
}
