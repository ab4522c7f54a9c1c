//! The bias cell: the reference of both tails, and the replica of the output stage that gives
//! VBCM, the voltage that the CMFB's refresh capacitors put on the sink gates.

use std::fmt;

use super::{bisect, tables, Device, OperatingPoint, Requirements, Sizes};
use crate::gmid::{Library, LutError};
use crate::layout::mos::MosKind;

/// A series stack of the sink's nfet carries less current than one device of the stack's whole
/// length would at the same gate voltage. tests/cmfb_bias.rs measures this shortfall in ngspice
/// at every corner (4.4 % to 8.5 % for 13 of W 2 um L 8 um), and the stack is shortened by it.
pub const STACK_SHORTFALL: f64 = 0.07;

/// Devices of the bias cell. The reference diode and the mirror into the replica are each one
/// finger of the tail's device, and each has a cascode of the input pair's device with its gate
/// at VCM, which holds its drain at the tail node of the OTA. The tails then carry
/// `tail_units` times IBIAS whatever their drain voltage does over the corners.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BiasSizes {
    /// one finger of the tail's nfet
    pub unit: Device,
    /// the input pair's nfet, with the fingers that run it at the pair's current density
    pub cascode: Device,
    /// pfet diode of the replica's first stage, as many fingers as one half of the OTA's load
    pub load: Device,
    /// pfet of the replica's output stage: with `tail_units` / 2 fingers it carries what one
    /// finger of the OTA's output pfet carries
    pub output: Device,
    /// one finger of the OTA's sink, repeated `stack` times in series as a diode
    pub sink: Device,
    pub stack: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct BiasError(pub String);

impl fmt::Display for BiasError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "bias: {}", self.0)
    }
}

/// Tail fingers: the tail current in units of IBIAS, which must be a whole, even number.
pub fn tail_units(requirements: &Requirements) -> Result<usize, BiasError> {
    let units = requirements.tail_a / requirements.ibias_a;
    let whole = units.round();
    if (units - whole).abs() > 1e-9 || whole < 2.0 || whole % 2.0 != 0.0 {
        return Err(BiasError(format!(
            "the tail current of {:.3} uA is not an even number of {:.3} uA references",
            requirements.tail_a * 1e6,
            requirements.ibias_a * 1e6
        )));
    }
    Ok(whole as usize)
}

pub fn bias_sizes(sizes: &Sizes, requirements: &Requirements) -> Result<BiasSizes, BiasError> {
    let units = tail_units(requirements)?;
    if sizes.tail.fingers != units {
        return Err(BiasError(format!(
            "the tail has {} fingers, not the {units} of its reference",
            sizes.tail.fingers
        )));
    }
    // each half of the pair carries units / 2 references over input.fingers fingers
    let doubled = 2 * sizes.input.fingers;
    if doubled % units != 0 {
        return Err(BiasError(format!(
            "{} input fingers do not divide into {units} references",
            sizes.input.fingers
        )));
    }
    if sizes.sink.fingers != 1 {
        return Err(BiasError(format!(
            "the replica stacks one sink finger, and the sink has {}",
            sizes.sink.fingers
        )));
    }
    if sizes.output.length_nm != sizes.diode.length_nm || sizes.cross.length_nm != sizes.diode.length_nm {
        return Err(BiasError(
            "the replica needs one length for the load and the output pfets".into(),
        ));
    }
    let stack = ((sizes.output.fingers as f64) * (1.0 - STACK_SHORTFALL))
        .round()
        .max(1.0) as usize;
    Ok(BiasSizes {
        unit: Device {
            fingers: 1,
            ..sizes.tail
        },
        cascode: Device {
            fingers: doubled / units,
            ..sizes.input
        },
        load: Device {
            kind: MosKind::Pfet,
            fingers: sizes.diode.fingers + sizes.cross.fingers,
            length_nm: sizes.diode.length_nm,
        },
        output: Device {
            fingers: units / 2,
            ..sizes.output
        },
        sink: sizes.sink,
        stack,
    })
}

/// Predicted currents of the whole analog supply at one corner, A.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Supply {
    /// IBIAS, into the ibias pin
    pub reference_a: f64,
    /// the mirror into the replica's first stage
    pub mirror_a: f64,
    /// the replica's output stage
    pub replica_a: f64,
    /// one OTA: tail and both output branches
    pub ota_a: f64,
    pub otas: usize,
}

impl Supply {
    /// Bias branches and IBIAS, which the plan's budget holds to 0.5 uA.
    pub fn bias_a(&self) -> f64 {
        self.reference_a + self.mirror_a + self.replica_a
    }

    /// Both OTAs, the CMFBs (capacitors and switches, no DC current), bias and IBIAS.
    pub fn total_a(&self) -> f64 {
        self.otas as f64 * self.ota_a + self.bias_a()
    }
}

/// The OTAs of the biquad.
pub const OTAS: usize = 2;

/// The supply at one corner, from the OTA's operating point there. The cascodes make the mirror
/// carry IBIAS exactly; the replica's output pfet shares the gate of its diode, and its drain
/// sits near the sink gate voltage of the operating point.
pub fn supply(
    library: &Library,
    point: &OperatingPoint,
    bias: &BiasSizes,
    requirements: &Requirements,
) -> Result<Supply, LutError> {
    let (_, pfet) = tables(library, &point.corner);
    let vdd = point.corner.vdd;
    let mirror_a = requirements.ibias_a;
    let density = mirror_a / bias.load.width_um();
    let vsg = bisect(0.0, 2.0, density, |vsg| {
        Ok(pfet.at(bias.load.length_nm, vsg, vsg.max(0.05), 0.0)?.id_w)
    })?;
    let replica_a = pfet.at(bias.output.length_nm, vsg, vdd - point.vcmfb, 0.0)?.id_w * bias.output.width_um();
    Ok(Supply {
        reference_a: requirements.ibias_a,
        mirror_a,
        replica_a,
        ota_a: point.supply_a,
        otas: OTAS,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn requirements(tail_a: f64) -> Requirements {
        Requirements {
            tail_a,
            ..Requirements::default()
        }
    }

    #[test]
    fn the_tail_is_a_whole_even_number_of_references() {
        assert_eq!(tail_units(&requirements(0.4e-6)), Ok(4));
        assert_eq!(tail_units(&requirements(0.2e-6)), Ok(2));
        assert!(tail_units(&requirements(0.3e-6)).is_err());
        assert!(tail_units(&requirements(0.35e-6)).is_err());
        assert!(tail_units(&requirements(0.0)).is_err());
    }

    #[test]
    fn the_supply_adds_two_otas_to_the_bias_and_ibias() {
        let supply = Supply {
            reference_a: 100e-9,
            mirror_a: 100e-9,
            replica_a: 30e-9,
            ota_a: 1.2e-6,
            otas: OTAS,
        };
        assert!((supply.bias_a() - 230e-9).abs() < 1e-15);
        assert!((supply.total_a() - 2.63e-6).abs() < 1e-15);
    }
}
