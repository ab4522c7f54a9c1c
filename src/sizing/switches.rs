use std::fmt::{self, Write as _};

use crate::gmid::LutError;
use crate::layout::microns;
use crate::layout::mim::Mim;
use crate::ratios::cmfb::CmfbSizes;
use crate::ratios::{Design, NAMES};
use crate::ron::RonTable;
use crate::sizing::Requirements;
use crate::transmission_gate::TgateParams;

/// Dead time between the phases, at each end of a phase, s.
pub const NON_OVERLAP_S: f64 = 0.1e-6;
pub const TIME_CONSTANTS: f64 = 5.0;
/// Each plate of a switched capacitor reaches its node through a switch of its own (the signal
/// or virtual-ground switch and the VCM switch), so in either phase the capacitor charges
/// through two switches in series.
pub const SWITCHES_IN_SERIES: f64 = 2.0;
pub const MAX_FINGERS: u32 = 16;

/// The time a phase leaves for settling once both non-overlap gaps are taken off.
pub fn phase_s(clock_hz: f64) -> f64 {
    0.5 / clock_hz - 2.0 * NON_OVERLAP_S
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SwitchedCapacitor {
    pub name: &'static str,
    pub units: u32,
}

/// C5 to C8 where the design has them, and the refresh capacitor of the CMFB.
pub fn switched_capacitors(design: &Design, cmfb: &CmfbSizes) -> Vec<SwitchedCapacitor> {
    let mut capacitors: Vec<SwitchedCapacitor> = NAMES
        .iter()
        .zip(design.units)
        .skip(4)
        .filter(|(_, units)| *units > 0)
        .map(|(name, units)| SwitchedCapacitor { name, units })
        .collect();
    capacitors.push(SwitchedCapacitor {
        name: "Cr",
        units: cmfb.refresh_units,
    });
    capacitors
}

/// The highest on-resistance of the unit tgate, and where it occurs.
#[derive(Clone, Debug, PartialEq)]
pub struct WorstRon {
    pub ohms: f64,
    pub corner: String,
    pub volts: f64,
}

/// The highest on-resistance over `low` to `high` volts at every corner. A tie keeps the
/// earlier corner.
pub fn worst_ron(tables: &[RonTable], low: f64, high: f64) -> Result<WorstRon, SwitchError> {
    let mut worst: Option<WorstRon> = None;
    for table in tables {
        let (volts, ohms) = table.worst_within(low, high).map_err(SwitchError::Table)?;
        if worst.as_ref().is_none_or(|worst| ohms > worst.ohms) {
            worst = Some(WorstRon {
                ohms,
                corner: table.corner().name.clone(),
                volts,
            });
        }
    }
    worst.ok_or(SwitchError::NoTables)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Switch {
    pub name: &'static str,
    pub units: u32,
    pub capacitance_ff: f64,
    /// unit tgates in parallel
    pub fingers: u32,
    /// five time constants of the charging path, s
    pub settle_s: f64,
}

impl Switch {
    pub fn nfet_width_nm(&self) -> i64 {
        TgateParams::default().wn * i64::from(self.fingers)
    }

    pub fn pfet_width_nm(&self) -> i64 {
        TgateParams::default().wp * i64::from(self.fingers)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SwitchSizing {
    pub worst: WorstRon,
    pub low_v: f64,
    pub high_v: f64,
    pub phase_s: f64,
    pub switches: Vec<Switch>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum SwitchError {
    NoPhase {
        clock_hz: f64,
    },
    NoTables,
    Table(LutError),
    TooWide {
        name: &'static str,
        units: u32,
        settle_s: f64,
        phase_s: f64,
    },
}

impl fmt::Display for SwitchError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            SwitchError::NoPhase { clock_hz } => write!(
                f,
                "switches: a {clock_hz} Hz clock leaves no time in a phase after the {} us non-overlap gaps",
                NON_OVERLAP_S * 1e6
            ),
            SwitchError::NoTables => write!(f, "switches: no tgate on-resistance table was loaded"),
            SwitchError::Table(error) => write!(f, "{error}"),
            SwitchError::TooWide {
                name,
                units,
                settle_s,
                phase_s,
            } => write!(
                f,
                "switches: {name} of {units} units settles in {:.3} us (5 R C) even through {MAX_FINGERS} unit tgates, more than the {:.3} us phase",
                settle_s * 1e6,
                phase_s * 1e6
            ),
        }
    }
}

/// Gives each capacitor the fewest unit tgates in parallel whose charging path settles within
/// five time constants in a phase at the worst corner. Wider switches would inject more charge.
pub fn size(
    capacitors: &[SwitchedCapacitor],
    unit: &Mim,
    tables: &[RonTable],
    clock_hz: f64,
    requirements: &Requirements,
) -> Result<SwitchSizing, SwitchError> {
    let phase_s = phase_s(clock_hz);
    if !(phase_s > 0.0) {
        return Err(SwitchError::NoPhase { clock_hz });
    }
    let (low_v, high_v) = (
        requirements.vcm - requirements.swing,
        requirements.vcm + requirements.swing,
    );
    let worst = worst_ron(tables, low_v, high_v)?;

    let mut switches = Vec::with_capacity(capacitors.len());
    for capacitor in capacitors {
        let capacitance_ff = f64::from(capacitor.units) * unit.nominal_ff();
        let settle_s = |fingers: u32| {
            TIME_CONSTANTS * SWITCHES_IN_SERIES * worst.ohms / f64::from(fingers) * capacitance_ff * 1e-15
        };
        let fingers = (1..=MAX_FINGERS)
            .find(|&fingers| settle_s(fingers) <= phase_s)
            .ok_or(SwitchError::TooWide {
                name: capacitor.name,
                units: capacitor.units,
                settle_s: settle_s(MAX_FINGERS),
                phase_s,
            })?;
        switches.push(Switch {
            name: capacitor.name,
            units: capacitor.units,
            capacitance_ff,
            fingers,
            settle_s: settle_s(fingers),
        });
    }
    Ok(SwitchSizing {
        worst,
        low_v,
        high_v,
        phase_s,
        switches,
    })
}

impl SwitchSizing {
    pub fn switch(&self, name: &str) -> Option<&Switch> {
        self.switches.iter().find(|switch| switch.name == name)
    }

    /// The rows that `kabquadsizer ratios` prints below the capacitors.
    pub fn table(&self) -> String {
        let worst = &self.worst;
        let at = format!("{} {:.2} V", worst.corner, worst.volts);
        let mut text = String::new();
        let _ = writeln!(
            text,
            "{:<8}{:>7}{:>9}{:>12}  {:<11}{:>8}{:>9}{:>9}{:>11}{:>11}",
            "switch", "units", "fF", "Ron, kOhm", "at", "fingers", "nfet um", "pfet um", "5 R C, us", "phase, us"
        );
        for switch in &self.switches {
            let _ = writeln!(
                text,
                "{:<8}{:>7}{:>9.1}{:>12.2}  {:<11}{:>8}{:>9}{:>9}{:>11.3}{:>11.3}",
                switch.name,
                switch.units,
                switch.capacitance_ff,
                worst.ohms / 1000.0,
                at,
                switch.fingers,
                microns(switch.nfet_width_nm()),
                microns(switch.pfet_width_nm()),
                switch.settle_s * 1e6,
                self.phase_s * 1e6
            );
        }
        let _ = writeln!(
            text,
            "Ron is the unit tgate's worst from {:.2} to {:.2} V at any corner, and R is two switches in series of Ron / fingers each",
            self.low_v, self.high_v
        );
        text
    }

    /// build/<design>/switches.toml: one [switch.<capacitor>] table each.
    pub fn toml(&self, design: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(
            text,
            "# written by kabquadsizer size from src/sizing/switches.rs, do not edit"
        );
        let _ = writeln!(text, "design = \"{design}\"");
        for switch in &self.switches {
            let _ = writeln!(text, "\n[switch.{}]", switch.name.to_lowercase());
            let _ = writeln!(text, "units = {}", switch.units);
            let _ = writeln!(text, "ff = {:.3}", switch.capacitance_ff);
            let _ = writeln!(text, "fingers = {}", switch.fingers);
            let _ = writeln!(text, "nfet_w_um = {}", microns(switch.nfet_width_nm()));
            let _ = writeln!(text, "pfet_w_um = {}", microns(switch.pfet_width_nm()));
            let _ = writeln!(text, "worst_ron_kohm = {:.3}", self.worst.ohms / 1000.0);
            let _ = writeln!(text, "worst_corner = \"{}\"", self.worst.corner);
            let _ = writeln!(text, "worst_v = {:.3}", self.worst.volts);
            let _ = writeln!(text, "settle_us = {:.4}", switch.settle_s * 1e6);
            let _ = writeln!(text, "phase_us = {:.4}", self.phase_s * 1e6);
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use std::fs;
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::ron;
    use crate::spec::corners::Corner;

    const KIT: &str = "sky130A open_pdks 0123abc";

    fn corner(name: &str, vdd: f64) -> Corner {
        Corner {
            name: name.into(),
            process: name.into(),
            vdd,
            temp: 27.0,
            cap: crate::tech::CapSpread::Nominal,
        }
    }

    fn table(name: &str, vdd: f64, ohms: impl Fn(f64) -> f64) -> RonTable {
        RonTable::from_fn(corner(name, vdd), KIT, Path::new("synthetic.tsv"), ohms)
    }

    fn flat(ohms: f64) -> Vec<RonTable> {
        vec![table("tt", 1.8, |_| ohms)]
    }

    fn bp1k() -> crate::spec::Specification {
        crate::spec::Specification {
            design: "bp1k".into(),
            source: "bp1k.toml".into(),
            response: crate::spec::Response::Bandpass,
            f0_hz: 1000.0,
            q: 5.0,
            gain_db: 0.0,
            clock_hz: 100_000.0,
            unit: Mim::new(5000, 5000).unwrap(),
            full_scale_v: 0.4,
            v1_scaling: false,
        }
    }

    fn near(volts: f64, at: f64) -> bool {
        (volts - at).abs() < 1e-9
    }

    fn fingers(units: u32, tables: &[RonTable]) -> Result<u32, SwitchError> {
        let unit = Mim::new(5000, 5000).unwrap();
        let capacitors = [SwitchedCapacitor { name: "C6", units }];
        size(&capacitors, &unit, tables, 100_000.0, &Requirements::default()).map(|sizing| sizing.switches[0].fingers)
    }

    #[test]
    fn the_switch_file_names_every_switched_capacitor() {
        let spec = bp1k();
        let design = crate::ratios::search(&spec).unwrap();
        let capacitors = switched_capacitors(&design, &CmfbSizes::chosen());
        let sized = size(
            &capacitors,
            &spec.unit,
            &flat(2e4),
            spec.clock_hz,
            &Requirements::default(),
        )
        .unwrap();
        let parsed: toml::Value = sized.toml("bp1k").parse().unwrap();
        assert_eq!(parsed["design"].as_str(), Some("bp1k"));
        assert_eq!(parsed["switch"]["c6"]["units"].as_integer(), Some(11));
        assert_eq!(parsed["switch"]["cr"]["fingers"].as_integer(), Some(1));
        assert!(parsed["switch"].get("c5").is_none());
    }

    #[test]
    fn the_phase_leaves_out_both_gaps() {
        assert!((phase_s(100_000.0) - 4.8e-6).abs() < 1e-15);
        assert!(matches!(fingers(1, &[]).unwrap_err(), SwitchError::NoTables));
        let unit = Mim::new(5000, 5000).unwrap();
        let error = size(&[], &unit, &flat(1e4), 2.5e6, &Requirements::default()).unwrap_err();
        assert_eq!(error, SwitchError::NoPhase { clock_hz: 2.5e6 });
    }

    #[test]
    fn fingers_step_up_just_past_the_phase() {
        // 10 kOhm a switch, 20 kOhm of path for one finger; 5 R C = 4.8 us holds 48 pF a finger,
        // which is 904.9 units of 53.045 fF: 904 units settle in 4.7953 us, 905 in 4.8006 us
        let tables = flat(1e4);
        assert_eq!(fingers(904, &tables), Ok(1));
        assert_eq!(fingers(905, &tables), Ok(2));
        // two fingers hold 1809.8 units: 4.7979 us and 4.8006 us
        assert_eq!(fingers(1809, &tables), Ok(2));
        assert_eq!(fingers(1810, &tables), Ok(3));
        // sixteen hold 14478.2 units
        assert_eq!(fingers(14478, &tables), Ok(16));
        let error = fingers(14479, &tables).unwrap_err();
        assert!(
            matches!(error, SwitchError::TooWide { units: 14479, .. })
                && error
                    .to_string()
                    .contains("settles in 4.800 us (5 R C) even through 16 unit tgates"),
            "{error}"
        );
    }

    #[test]
    fn the_worst_ron_is_taken_over_voltages_and_corners_in_either_order() {
        // tt peaks at 0.8 V, ss at 1.2 V; 90 kOhm at 0.2 V lies outside 0.35 to 1.45 V
        let typical = |peak: f64| {
            table("tt", 1.8, move |volts| {
                if near(volts, 0.8) {
                    peak
                } else if volts < 0.3 {
                    9e4
                } else {
                    1e4
                }
            })
        };
        let slow = table("ss", 1.62, |volts| if near(volts, 1.2) { 3e4 } else { 1.2e4 });
        for tables in [vec![typical(2.5e4), slow.clone()], vec![slow.clone(), typical(2.5e4)]] {
            let worst = worst_ron(&tables, 0.35, 1.45).unwrap();
            assert_eq!((worst.corner.as_str(), worst.ohms), ("ss", 3e4), "{worst:?}");
            assert!(near(worst.volts, 1.2), "{worst:?}");
        }
        for tables in [vec![typical(3.5e4), slow.clone()], vec![slow.clone(), typical(3.5e4)]] {
            let worst = worst_ron(&tables, 0.35, 1.45).unwrap();
            assert_eq!((worst.corner.as_str(), worst.ohms), ("tt", 3.5e4), "{worst:?}");
            assert!(near(worst.volts, 0.8), "{worst:?}");
        }

        // falling and rising with the voltage, each worst at its own end of the range
        let falling = table("tt", 1.8, |volts| 1e4 * (2.0 - volts));
        let rising = table("tt", 1.8, |volts| 1e4 * (1.0 + volts));
        let low = worst_ron(&[falling], 0.35, 1.45).unwrap();
        let high = worst_ron(&[rising], 0.35, 1.45).unwrap();
        assert!(near(low.volts, 0.35) && (low.ohms - 1.65e4).abs() < 1e-6, "{low:?}");
        assert!(near(high.volts, 1.45) && (high.ohms - 2.45e4).abs() < 1e-6, "{high:?}");
    }

    #[test]
    fn a_range_outside_the_table_is_refused() {
        let tables = [table("ss", 1.62, |_| 1e4)];
        let error = worst_ron(&tables, 0.35, 1.55).unwrap_err().to_string();
        assert!(error.contains("1.55 V is outside the table's 0.1 to 1.52 V"), "{error}");
    }

    #[test]
    fn the_switched_capacitors_are_c5_to_c8_and_cr() {
        let design = crate::ratios::search(&bp1k()).unwrap();
        let found: Vec<(&str, u32)> = switched_capacitors(&design, &CmfbSizes::chosen())
            .iter()
            .map(|capacitor| (capacitor.name, capacitor.units))
            .collect();
        assert_eq!(found, [("C6", 11), ("C7", 1), ("C8", 1), ("Cr", 1)]);
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("kabquadsizer-switches-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn a_rendered_table_loads_back() {
        let rendered = table("tt", 1.8, |volts| 2e4 + 1e3 * volts);
        let loaded = RonTable::parse(Path::new("tgate_tt.tsv"), &rendered.render()).unwrap();
        assert_eq!(loaded.corner(), rendered.corner());
        assert_eq!(loaded.kit(), KIT);
        assert_eq!(loaded.points().count(), 161);
        for ((volts, found), (_, expected)) in loaded.points().zip(rendered.points()) {
            assert!((found / expected - 1.0).abs() < 1e-6, "{volts} V");
        }
    }

    #[test]
    fn damaged_tables_fail_naming_the_fault() {
        let text = table("tt", 1.8, |_| 2e4).render();
        let lines: Vec<&str> = text.lines().collect();
        let with_row = |row: usize, replacement: &str| {
            let mut changed = lines.clone();
            changed[row] = replacement;
            changed.join("\n")
        };
        // the header has six lines, so row 6 is the table's 0.1 V
        let cases = [
            ("empty", String::new(), "is empty"),
            (
                "garbled",
                with_row(16, "0.2\t2.0e4.5"),
                "line 17: ron_ohm '2.0e4.5' is not a number",
            ),
            ("short", with_row(16, "0.2"), "line 17: has 1 fields, expected 2"),
            ("zero", with_row(16, "0.2\t0"), "line 17: ron_ohm 0 is not positive"),
            (
                "negative",
                with_row(16, "0.2\t-2e4"),
                "line 17: ron_ohm -20000 is not positive",
            ),
            (
                "infinite",
                with_row(16, "0.2\tinf"),
                "line 17: ron_ohm is inf, not a finite number",
            ),
            (
                "off grid",
                with_row(16, "0.205\t2e4"),
                "line 17: v 0.205 V is off the grid, expected 0.2 V",
            ),
            (
                "truncated",
                lines[..100].join("\n"),
                "holds 94 of the 161 voltages from 0.1 to 1.7 V",
            ),
            ("title", with_row(0, "# gm/ID table"), "line 1: is not the title"),
            (
                "other tgate",
                with_row(3, "# tgate nfet_01v8 w 0.84 l 0.15 pfet_01v8 w 1.68 l 0.15"),
                "line 4: '# tgate nfet_01v8 w 0.84",
            ),
        ];
        for (name, content, says) in cases {
            let error = RonTable::parse(Path::new("tgate_tt.tsv"), &content)
                .unwrap_err()
                .to_string();
            assert!(error.contains(says), "{name}: {error}");
        }
    }

    #[test]
    fn tables_of_another_corner_or_a_missing_table_fail_to_load() {
        let folder = scratch("load");
        let corners = [corner("tt", 1.8), corner("ss", 1.62)];
        for corner in &corners {
            let table = RonTable::from_fn(corner.clone(), KIT, Path::new("x"), |_| 2e4);
            fs::write(folder.join(ron::table_name(&corner.name)), table.render()).unwrap();
        }
        assert_eq!(ron::load_all(&folder, &corners).unwrap().len(), 2);

        let low_supply = [corner("tt", 1.8), corner("ss", 1.6)];
        let error = ron::load_all(&folder, &low_supply).unwrap_err().to_string();
        assert!(
            error.contains("tgate_ss.tsv: was swept at 'corner ss process ss vdd 1.62 temp 27', the limits give 'corner ss process ss vdd 1.6 temp 27'"),
            "{error}"
        );
        let renamed = [
            corner("tt", 1.8),
            Corner {
                name: "ss".into(),
                ..corner("tt", 1.62)
            },
        ];
        let error = ron::load_all(&folder, &renamed).unwrap_err().to_string();
        assert!(error.contains("process tt vdd 1.62"), "{error}");

        let error = ron::load_all(&folder, &[corner("ff", 1.98)]).unwrap_err().to_string();
        assert!(error.contains("tgate_ff.tsv: cannot be read"), "{error}");
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn the_run_reader_refuses_a_reversed_current_and_a_short_sweep() {
        let typical = corner("tt", 1.8);
        let rows = |current: f64| {
            let mut text = "v-sweep v(m) i(vhigh)\n".to_string();
            for millivolts in ron::grid_mv(1.8) {
                let volts = millivolts as f64 / 1000.0;
                text += &format!("{volts} {volts} {current}\n");
            }
            text
        };
        let ohms = ron::read_run(&typical, Path::new("ron.txt"), &rows(-1e-7)).unwrap();
        assert_eq!(ohms.len(), 161);
        assert!(ohms.iter().all(|ohms| (ohms - 1e4).abs() < 1e-6));

        let error = ron::read_run(&typical, Path::new("ron.txt"), &rows(1e-7)).unwrap_err();
        assert!(error.to_string().contains("line 2: i(vhigh) is 0.0000001 A"), "{error}");
        let short: String = rows(-1e-7).lines().take(100).map(|line| format!("{line}\n")).collect();
        let error = ron::read_run(&typical, Path::new("ron.txt"), &short).unwrap_err();
        assert!(error.to_string().contains("has 99 rows, expected 161"), "{error}");
    }

    #[test]
    fn the_sections_name_every_switch() {
        let unit = Mim::new(5000, 5000).unwrap();
        let capacitors = [
            SwitchedCapacitor { name: "C6", units: 11 },
            SwitchedCapacitor { name: "Cr", units: 1 },
        ];
        let sizing = size(&capacitors, &unit, &flat(2.5e4), 100_000.0, &Requirements::default()).unwrap();
        let parsed: toml::Value = sizing.toml("test").parse().unwrap();
        let c6 = &parsed["switch"]["c6"];
        assert_eq!(c6["fingers"].as_integer(), Some(1));
        assert_eq!(c6["nfet_w_um"].as_float(), Some(0.42));
        assert_eq!(c6["worst_corner"].as_str(), Some("tt"));
        // 5 x 50 kOhm x 583.495 fF
        assert!((c6["settle_us"].as_float().unwrap() - 0.1459).abs() < 1e-9);
        assert_eq!(parsed["switch"]["cr"]["phase_us"].as_float(), Some(4.8));
        assert!(
            sizing.table().contains("Cr            1     53.0"),
            "{}",
            sizing.table()
        );
    }
}
