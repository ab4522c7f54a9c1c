use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::gmid::{self, Kit, LutError};
use crate::layout::microns;
use crate::spec::corners::Corner;
use crate::transmission_gate::{self, TgateParams};

/// The table runs from this far above ground to this far below the corner's vdd.
pub const RAIL_MARGIN_MV: i64 = 100;
pub const STEP_MV: i64 = 10;
/// Voltage across the switch, split evenly about the signal voltage.
pub const DROP_V: f64 = 0.001;

const TITLE: &str =
    "# kabquadsizer tgate on-resistance table, written by kabquadsizer lut from src/ron.rs, do not edit";
const COLUMNS: &str = "v\tron_ohm";
const OUTPUT: &str = "ron.txt";
const OUTPUT_COLUMNS: [&str; 3] = ["v-sweep", "v(m)", "i(vhigh)"];
const GRID_TOLERANCE_V: f64 = 1e-6;

pub fn table_name(corner: &str) -> String {
    format!("tgate_{corner}.tsv")
}

/// Signal voltages of a corner's table, in mV.
pub fn grid_mv(vdd: f64) -> Vec<i64> {
    let last = (vdd * 1000.0).round() as i64 - RAIL_MARGIN_MV;
    (RAIL_MARGIN_MV..=last).step_by(STEP_MV as usize).collect()
}

fn grid_of(corner: &Corner, source: &Path) -> Result<Vec<i64>, LutError> {
    let grid = grid_mv(corner.vdd);
    if grid.len() < 2 {
        return Err(LutError::at(
            source,
            format!(
                "vdd {} V of corner {} leaves no signal range {} V inside either rail",
                corner.vdd,
                corner.name,
                RAIL_MARGIN_MV as f64 / 1000.0
            ),
        ));
    }
    Ok(grid)
}

/// The unit tgate's devices, as the header of every table names them.
fn unit_line() -> String {
    let unit = TgateParams::default();
    format!(
        "# tgate {} w {} l {} {} w {} l {}",
        unit.nmos,
        microns(unit.wn),
        microns(unit.length),
        unit.pmos,
        microns(unit.wp),
        microns(unit.length)
    )
}

/// Both gates on and both bodies at their rails, with the drop held across a and b while the
/// signal voltage m is swept.
pub fn deck(corner: &Corner, kit: &Kit) -> Result<String, LutError> {
    let tgate =
        transmission_gate::description(&TgateParams::default()).map_err(|error| LutError::bare(error.to_string()))?;
    let grid = grid_of(corner, Path::new(OUTPUT))?;
    let half_drop = DROP_V / 2.0;
    let mut deck = vec![
        format!("* on-resistance of the unit tgate at corner {}", corner.name),
        format!(".lib {} {}", kit.library.display(), corner.process),
        format!(".temp {}", corner.temp),
        ".option gmin=1e-15 abstol=1e-18".to_string(),
        tgate.spice("the unit tgate as build draws it").trim_end().to_string(),
        format!("vdd vdd 0 dc {}", corner.vdd),
        format!("vg g 0 dc {}", corner.vdd),
        "vgb gb 0 dc 0".to_string(),
        format!("vm m 0 dc {}", gmid::volts(grid[0])),
        format!("vlow m a dc {half_drop}"),
        format!("vhigh b m dc {half_drop}"),
        "xsw a b g gb vdd 0 tgate".to_string(),
    ];
    deck.extend(
        [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            "save v(m) i(vhigh)",
        ]
        .map(String::from),
    );
    deck.push(format!(
        "dc vm {} {} {}",
        gmid::volts(grid[0]),
        gmid::volts(grid[grid.len() - 1]),
        gmid::volts(STEP_MV)
    ));
    deck.push(format!("wrdata {OUTPUT} v(m) i(vhigh)"));
    deck.push(".endc".to_string());
    deck.push(".end".to_string());
    Ok(deck.join("\n") + "\n")
}

/// The unit's on-resistance at every grid voltage, from the wrdata file of one run.
pub fn read_run(corner: &Corner, path: &Path, text: &str) -> Result<Vec<f64>, LutError> {
    let fail = |number: usize, message: String| LutError::at(path, format!("line {number}: {message}"));
    let grid = grid_of(corner, path)?;
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((number, header)) = lines.next() else {
        return Err(LutError::at(path, "is empty"));
    };
    let names: Vec<&str> = header.split_whitespace().collect();
    if names != OUTPUT_COLUMNS {
        return Err(fail(
            number,
            format!(
                "columns are '{}', expected '{}'",
                names.join(" "),
                OUTPUT_COLUMNS.join(" ")
            ),
        ));
    }

    let mut ohms = Vec::with_capacity(grid.len());
    for (number, line) in lines {
        let values = line
            .split_whitespace()
            .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .filter(|values| values.len() == OUTPUT_COLUMNS.len())
            .ok_or_else(|| fail(number, format!("'{}' is not three finite numbers", line.trim())))?;
        let Some(&millivolts) = grid.get(ohms.len()) else {
            return Err(fail(number, format!("is past the {} rows of the sweep", grid.len())));
        };
        let expected = millivolts as f64 / 1000.0;
        if (values[1] - expected).abs() > GRID_TOLERANCE_V {
            return Err(fail(number, format!("v(m) is {} V, expected {expected} V", values[1])));
        }
        // the current runs from b through the switch to a, so vhigh's branch current is negative
        let current = -values[2];
        if current <= 0.0 {
            return Err(fail(
                number,
                format!("i(vhigh) is {} A, so no current runs from b to a", values[2]),
            ));
        }
        ohms.push(DROP_V / current);
    }
    if ohms.len() != grid.len() {
        return Err(LutError::at(
            path,
            format!("has {} rows, expected {}", ohms.len(), grid.len()),
        ));
    }
    Ok(ohms)
}

/// The on-resistance of the unit tgate over the signal range of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct RonTable {
    corner: Corner,
    kit: String,
    source: PathBuf,
    /// signal voltage in mV and on-resistance in ohms, at every grid voltage in order
    points: Vec<(i64, f64)>,
}

impl RonTable {
    /// Builds a table from a function of the signal voltage, for tables made in memory.
    pub fn from_fn(corner: Corner, kit: &str, source: &Path, ohms: impl Fn(f64) -> f64) -> RonTable {
        let points = grid_mv(corner.vdd)
            .into_iter()
            .map(|millivolts| (millivolts, ohms(millivolts as f64 / 1000.0)))
            .collect();
        RonTable {
            corner,
            kit: kit.to_string(),
            source: source.to_path_buf(),
            points,
        }
    }

    pub fn corner(&self) -> &Corner {
        &self.corner
    }

    pub fn kit(&self) -> &str {
        &self.kit
    }

    pub fn source(&self) -> &Path {
        &self.source
    }

    /// Signal voltage in V and on-resistance in ohms.
    pub fn points(&self) -> impl Iterator<Item = (f64, f64)> + '_ {
        self.points
            .iter()
            .map(|&(millivolts, ohms)| (millivolts as f64 / 1000.0, ohms))
    }

    fn span(&self) -> (f64, f64) {
        let first = self.points.first().map_or(0.0, |point| point.0 as f64 / 1000.0);
        let last = self.points.last().map_or(0.0, |point| point.0 as f64 / 1000.0);
        (first, last)
    }

    /// Linear between grid voltages.
    pub fn at(&self, volts: f64) -> Result<f64, LutError> {
        let (first, last) = self.span();
        if !(volts >= first - GRID_TOLERANCE_V && volts <= last + GRID_TOLERANCE_V) {
            return Err(LutError::at(
                &self.source,
                format!("{volts} V is outside the table's {first} to {last} V"),
            ));
        }
        let step = STEP_MV as f64 / 1000.0;
        let position = ((volts - first) / step).clamp(0.0, (self.points.len() - 1) as f64);
        let cell = (position.floor() as usize).min(self.points.len() - 2);
        let fraction = position - cell as f64;
        Ok((1.0 - fraction) * self.points[cell].1 + fraction * self.points[cell + 1].1)
    }

    /// The highest on-resistance from `low` to `high` volts and the voltage where it occurs.
    pub fn worst_within(&self, low: f64, high: f64) -> Result<(f64, f64), LutError> {
        let mut worst = (low, self.at(low)?);
        for (volts, ohms) in self.points().chain([(high, self.at(high)?)]) {
            if volts >= low && volts <= high && ohms > worst.1 {
                worst = (volts, ohms);
            }
        }
        Ok(worst)
    }

    pub fn render(&self) -> String {
        let mut text = [
            TITLE.to_string(),
            format!("# kit {}", self.kit),
            self.corner.line(),
            unit_line(),
            format!("# drop_v {DROP_V}"),
            COLUMNS.to_string(),
        ]
        .join("\n");
        text.push('\n');
        for (volts, ohms) in self.points() {
            let _ = writeln!(text, "{volts}\t{ohms:.6e}");
        }
        text
    }

    pub fn load(path: &Path) -> Result<RonTable, LutError> {
        RonTable::parse(path, &gmid::read_output(path)?)
    }

    pub fn parse(path: &Path, text: &str) -> Result<RonTable, LutError> {
        let fail = |number: usize, message: String| LutError::at(path, format!("line {number}: {message}"));
        if text.trim().is_empty() {
            return Err(LutError::at(path, "is empty"));
        }
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));
        let mut header = Vec::new();
        for part in ["title", "kit", "corner", "tgate", "drop", "column"] {
            header.push(
                lines
                    .next()
                    .ok_or_else(|| LutError::at(path, format!("ends before its {part} line")))?,
            );
        }

        if header[0].1 != TITLE {
            return Err(fail(
                1,
                "is not the title of a kabquadsizer tgate on-resistance table".into(),
            ));
        }
        let (number, line) = header[1];
        let kit = gmid::parse_kit(line)
            .ok_or_else(|| fail(number, format!("'{line}' is not '# kit sky130A open_pdks <commit>'")))?;
        let (number, line) = header[2];
        let corner = gmid::parse_corner(line).ok_or_else(|| {
            fail(
                number,
                format!("'{line}' is not '# corner <name> process <process> vdd <V> temp <C>'"),
            )
        })?;
        let expected = [unit_line(), format!("# drop_v {DROP_V}"), COLUMNS.to_string()];
        for ((number, line), expected) in header[3..].iter().zip(&expected) {
            if line != expected {
                return Err(fail(*number, format!("'{line}' is not '{expected}'")));
            }
        }

        let grid = grid_of(&corner, path)?;
        let mut points = Vec::with_capacity(grid.len());
        for (number, line) in lines.filter(|(_, line)| !line.trim().is_empty()) {
            let fields: Vec<&str> = line.split('\t').collect();
            if fields.len() != 2 {
                return Err(fail(
                    number,
                    format!("has {} fields, expected 2 (v, ron_ohm)", fields.len()),
                ));
            }
            let [volts, ohms] = [("v", fields[0]), ("ron_ohm", fields[1])].map(|(column, field)| {
                field
                    .parse::<f64>()
                    .map_err(|_| fail(number, format!("{column} '{field}' is not a number")))
            });
            let (volts, ohms) = (volts?, ohms?);
            let Some(&millivolts) = grid.get(points.len()) else {
                return Err(fail(
                    number,
                    format!("is past the {} voltages of corner {}", grid.len(), corner.name),
                ));
            };
            if (volts - millivolts as f64 / 1000.0).abs() > GRID_TOLERANCE_V {
                return Err(fail(
                    number,
                    format!("v {volts} V is off the grid, expected {} V", millivolts as f64 / 1000.0),
                ));
            }
            if !ohms.is_finite() {
                return Err(fail(number, format!("ron_ohm is {}, not a finite number", fields[1])));
            }
            if ohms <= 0.0 {
                return Err(fail(number, format!("ron_ohm {ohms} is not positive")));
            }
            points.push((millivolts, ohms));
        }
        if points.len() != grid.len() {
            return Err(LutError::at(
                path,
                format!(
                    "holds {} of the {} voltages from {} to {} V",
                    points.len(),
                    grid.len(),
                    grid[0] as f64 / 1000.0,
                    grid[grid.len() - 1] as f64 / 1000.0
                ),
            ));
        }
        Ok(RonTable {
            corner,
            kit,
            source: path.to_path_buf(),
            points,
        })
    }
}

/// The tables of every corner of a limits file, in the order of the corners.
pub fn load_all(dir: &Path, corners: &[Corner]) -> Result<Vec<RonTable>, LutError> {
    let mut tables: Vec<RonTable> = Vec::with_capacity(corners.len());
    for corner in corners {
        let path = dir.join(table_name(&corner.name));
        let table = RonTable::load(&path)?;
        let first = tables.first().map(|first| (first.source(), first.kit()));
        gmid::check_origin(&path, (&table.corner, &table.kit), corner, first)?;
        tables.push(table);
    }
    Ok(tables)
}

/// Runs the deck of one corner in its run folder and reads back its table.
pub fn sweep(corner: &Corner, kit: &Kit, folder: &Path, ngspice: &Path) -> Result<RonTable, LutError> {
    gmid::run_deck(folder, &deck(corner, kit)?, ngspice)?;
    let path = folder.join(OUTPUT);
    let ohms = read_run(corner, &path, &gmid::read_output(&path)?)?;
    let points = grid_mv(corner.vdd).into_iter().zip(ohms).collect();
    Ok(RonTable {
        corner: corner.clone(),
        kit: kit.name(),
        source: folder.to_path_buf(),
        points,
    })
}
