use std::fmt::{self, Write as _};
use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::layout::microns;
use crate::layout::mos::MosKind;
use crate::layout::nanometres;
use crate::spec::corners::Corner;
use crate::tech::CapSpread;

/// Width of the swept device, one finger. The sizing uses fingers of 1 to 3 um, all in one width bin of the kit.
pub const WIDTH_UM: f64 = 2.0;
pub const LENGTHS_NM: [i64; 5] = [500, 1000, 2000, 4000, 8000];
pub const VGS: Axis = Axis {
    name: "vgs",
    start_mv: 0,
    step_mv: 20,
    count: 101,
};
pub const VDS: Axis = Axis {
    name: "vds",
    start_mv: 50,
    step_mv: 50,
    count: 40,
};
pub const VSB: Axis = Axis {
    name: "vsb",
    start_mv: 0,
    step_mv: 100,
    count: 13,
};

pub const DEVICES: [MosKind; 2] = [MosKind::Nfet, MosKind::Pfet];

pub const COLUMNS: [&str; 13] = [
    "l_um", "vgs", "vds", "vsb", "id_w", "gm_id", "gds_id", "vt", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "g0_w",
];

const TITLE: &str = "# kabquadsizer gm/ID table, written by kabquadsizer lut from src/gmid.rs, do not edit";
const QUANTITIES: [&str; 8] = ["id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd"];
const GRID_TOLERANCE_V: f64 = 1e-6;
const BISECTION_STEPS: usize = 60;
const DECK: &str = "deck.spice";
const LOG: &str = "ngspice.log";

/// One bias axis, held in whole millivolts so that its values print and compare exactly.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Axis {
    pub name: &'static str,
    pub start_mv: i64,
    pub step_mv: i64,
    pub count: usize,
}

impl Axis {
    pub fn value(&self, index: usize) -> f64 {
        self.millivolts(index) as f64 / 1000.0
    }

    pub fn first(&self) -> f64 {
        self.value(0)
    }

    pub fn last(&self) -> f64 {
        self.value(self.count - 1)
    }

    fn millivolts(&self, index: usize) -> i64 {
        self.start_mv + self.step_mv * index as i64
    }

    /// The grid position of a value that lies on the axis.
    fn index_of(&self, value: f64) -> Option<usize> {
        let position = ((value * 1000.0 - self.start_mv as f64) / self.step_mv as f64).round();
        if !(0.0..self.count as f64).contains(&position) {
            return None;
        }
        let index = position as usize;
        ((self.value(index) - value).abs() <= GRID_TOLERANCE_V).then_some(index)
    }

    /// The grid cell that holds a value, and the fraction of the way across it.
    fn locate(&self, value: f64) -> Result<(usize, f64), String> {
        if !(value >= self.first() - 1e-12 && value <= self.last() + 1e-12) {
            return Err(format!(
                "{} {value} V is outside the table's {} to {} V",
                self.name,
                self.first(),
                self.last()
            ));
        }
        let position = ((value - self.first()) / (self.step_mv as f64 / 1000.0)).clamp(0.0, (self.count - 1) as f64);
        let cell = (position.floor() as usize).min(self.count - 2);
        Ok((cell, position - cell as f64))
    }

    fn describe(&self) -> String {
        format!(
            "{} to {} V in {} V steps",
            self.first(),
            self.last(),
            self.step_mv as f64 / 1000.0
        )
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LutError {
    pub source: Option<PathBuf>,
    pub message: String,
}

impl LutError {
    pub(crate) fn at(source: &Path, message: impl Into<String>) -> LutError {
        LutError {
            source: Some(source.to_path_buf()),
            message: message.into(),
        }
    }

    pub(crate) fn bare(message: impl Into<String>) -> LutError {
        LutError {
            source: None,
            message: message.into(),
        }
    }
}

impl fmt::Display for LutError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.source {
            Some(source) => write!(f, "{}: {}", source.display(), self.message),
            None => f.write_str(&self.message),
        }
    }
}

impl std::error::Error for LutError {}

/// The kit's combined model library and the open_pdks commit that built it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Kit {
    pub library: PathBuf,
    pub commit: String,
}

impl Kit {
    pub fn from_env() -> Result<Kit, LutError> {
        match std::env::var_os("PDK_ROOT") {
            Some(root) if !root.is_empty() => Kit::at(Path::new(&root)),
            _ => Err(LutError::bare(
                "PDK_ROOT is not set, so the sky130A kit cannot be found",
            )),
        }
    }

    pub fn at(root: &Path) -> Result<Kit, LutError> {
        let library = root.join("sky130A/libs.tech/combined/sky130.lib.spice");
        if !library.is_file() {
            return Err(LutError::at(&library, "is missing"));
        }
        // ngspice reads the .lib path up to the first blank
        if library.to_string_lossy().chars().any(char::is_whitespace) {
            return Err(LutError::at(
                &library,
                "contains a blank, which ngspice cannot read in .lib",
            ));
        }
        let nodeinfo = root.join("sky130A/.config/nodeinfo.json");
        let text = fs::read_to_string(&nodeinfo)
            .map_err(|error| LutError::at(&nodeinfo, format!("cannot be read ({error})")))?;
        let commit = json_text(&text, &["commit", "open_pdks"])
            .filter(|commit| !commit.is_empty() && !commit.chars().any(char::is_whitespace))
            .ok_or_else(|| LutError::at(&nodeinfo, "has no commit.open_pdks string"))?;
        Ok(Kit { library, commit })
    }

    pub(crate) fn line(&self) -> String {
        format!("# kit sky130A open_pdks {}", self.commit)
    }

    /// The kit as a table's header gives it, without the comment mark.
    pub(crate) fn name(&self) -> String {
        self.line().trim_start_matches("# kit ").to_string()
    }
}

/// The string at a path of object keys in a JSON document.
fn json_text(text: &str, keys: &[&str]) -> Option<String> {
    let document: serde_json::Value = serde_json::from_str(text).ok()?;
    let mut value = &document;
    for key in keys {
        value = value.get(key)?;
    }
    value.as_str().map(str::to_string)
}

/// The sign that turns a source-referenced magnitude into the node voltage of the device.
fn polarity(kind: MosKind) -> i64 {
    match kind {
        MosKind::Nfet => 1,
        MosKind::Pfet => -1,
    }
}

pub(crate) fn volts(millivolts: i64) -> String {
    format!("{}", millivolts as f64 / 1000.0)
}

pub fn table_name(kind: MosKind, corner: &str) -> String {
    format!("{kind}_{corner}.tsv")
}

fn sweep_name(vsb_index: usize) -> String {
    format!("vsb{vsb_index}.txt")
}

fn zero_drain_name(vsb_index: usize) -> String {
    format!("vsb{vsb_index}_g0.txt")
}

/// The vectors that each sweep writes, after ngspice's own scale column.
pub fn vectors(kind: MosKind) -> Vec<String> {
    let mut vectors = vec!["v(g)".to_string(), "v(d)".to_string(), "v(b)".to_string()];
    for index in 0..LENGTHS_NM.len() {
        for quantity in QUANTITIES {
            vectors.push(format!("@m.xm{index}.m{}[{quantity}]", kind.model()));
        }
    }
    vectors
}

/// The vectors of each sweep at zero drain voltage, after ngspice's own scale column.
pub fn zero_drain_vectors(kind: MosKind) -> Vec<String> {
    let mut vectors = vec!["v(g)".to_string(), "v(b)".to_string()];
    for index in 0..LENGTHS_NM.len() {
        vectors.push(format!("@m.xm{index}.m{}[gds]", kind.model()));
    }
    vectors
}

pub fn deck(kind: MosKind, corner: &Corner, kit: &Kit) -> String {
    let sign = polarity(kind);
    let saved = vectors(kind).join(" ");
    let mut deck = vec![
        format!("* gm/ID sweeps of {kind} at corner {}", corner.name),
        format!(".lib {} {}", kit.library.display(), corner.process),
        format!(".temp {}", corner.temp),
        ".option gmin=1e-15 abstol=1e-18".to_string(),
        "vg g 0 dc 0".to_string(),
        "vd d 0 dc 0".to_string(),
        "vb b 0 dc 0".to_string(),
    ];
    for (index, length) in LENGTHS_NM.iter().enumerate() {
        deck.push(format!(
            "xm{index} d g 0 b {} w={} l={}",
            kind.model(),
            WIDTH_UM,
            microns(*length)
        ));
    }
    deck.extend(
        [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
        ]
        .map(String::from),
    );
    deck.push(format!("save {saved}"));

    // ngspice 45 refuses variables in wrdata file names, so every sweep is spelled out
    let sweep = format!(
        "dc vg {} {} {} vd {} {} {}",
        volts(sign * VGS.millivolts(0)),
        volts(sign * VGS.millivolts(VGS.count - 1)),
        volts(sign * VGS.step_mv),
        volts(sign * VDS.millivolts(0)),
        volts(sign * VDS.millivolts(VDS.count - 1)),
        volts(sign * VDS.step_mv)
    );
    let zero_drain = format!(
        "dc vg {} {} {}",
        volts(sign * VGS.millivolts(0)),
        volts(sign * VGS.millivolts(VGS.count - 1)),
        volts(sign * VGS.step_mv)
    );
    let zero_drain_saved = zero_drain_vectors(kind).join(" ");
    for index in 0..VSB.count {
        deck.push(format!("alter vb dc = {}", volts(-sign * VSB.millivolts(index))));
        deck.push(sweep.clone());
        deck.push(format!("wrdata {} {saved}", sweep_name(index)));
        deck.push("destroy all".to_string());
        deck.push("alter vd dc = 0".to_string());
        deck.push(zero_drain.clone());
        deck.push(format!("wrdata {} {zero_drain_saved}", zero_drain_name(index)));
        deck.push("destroy all".to_string());
    }
    deck.push(".endc".to_string());
    deck.push(".end".to_string());
    deck.join("\n") + "\n"
}

/// Fails on the first line of an ngspice log that reports an error, because ngspice carries on after one.
pub fn check_log(path: &Path, text: &str) -> Result<(), LutError> {
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.starts_with("Error")
            || line.to_ascii_lowercase().contains("error:")
            || line.contains("could not find a valid modelname")
            || line.contains("no such vector")
        {
            return Err(LutError::at(path, format!("line {}: {line}", number + 1)));
        }
    }
    Ok(())
}

/// The raw quantities of one wrdata file, in the order VDS, VGS, length.
#[derive(Clone, Debug)]
pub struct Sweep {
    quantities: Vec<[f64; 8]>,
}

impl Sweep {
    fn at(&self, length: usize, vds: usize, vgs: usize) -> &[f64; 8] {
        &self.quantities[(vds * VGS.count + vgs) * LENGTHS_NM.len() + length]
    }
}

/// The drain conductance of each length at zero drain voltage, in the order VGS, length.
#[derive(Clone, Debug)]
pub struct ZeroDrain {
    gds: Vec<f64>,
}

impl ZeroDrain {
    fn at(&self, length: usize, vgs: usize) -> f64 {
        self.gds[vgs * LENGTHS_NM.len() + length]
    }
}

/// The numbered lines of a wrdata file after its header, which must name `columns` in order.
fn wrdata_rows<'a>(
    path: &Path,
    text: &'a str,
    columns: &[String],
) -> Result<impl Iterator<Item = (usize, &'a str)>, LutError> {
    let fail = |number: usize, message: String| LutError::at(path, format!("line {number}: {message}"));
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line))
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((number, header)) = lines.next() else {
        return Err(LutError::at(path, "is empty"));
    };
    let names: Vec<&str> = header.split_whitespace().collect();
    if let Some(position) =
        (0..columns.len()).find(|&position| names.get(position) != Some(&columns[position].as_str()))
    {
        return Err(fail(
            number,
            format!(
                "column {} is '{}', expected '{}'",
                position + 1,
                names.get(position).unwrap_or(&""),
                columns[position]
            ),
        ));
    }
    if names.len() != columns.len() {
        return Err(fail(
            number,
            format!("has {} columns, expected {}", names.len(), columns.len()),
        ));
    }
    Ok(lines)
}

/// The finite numbers of one wrdata row, one for each of `columns`.
fn wrdata_values(path: &Path, number: usize, line: &str, columns: &[String]) -> Result<Vec<f64>, LutError> {
    let fail = |message: String| LutError::at(path, format!("line {number}: {message}"));
    let mut values = Vec::with_capacity(columns.len());
    for (column, field) in columns.iter().zip(line.split_whitespace()) {
        let value: f64 = field
            .parse()
            .map_err(|_| fail(format!("{column} '{field}' is not a number")))?;
        if !value.is_finite() {
            return Err(fail(format!("{column} is {field}, not a finite number")));
        }
        values.push(value);
    }
    let fields = line.split_whitespace().count();
    if fields != columns.len() {
        return Err(fail(format!("has {fields} values, expected {}", columns.len())));
    }
    Ok(values)
}

/// Holds the bias columns of a row to the grid, given as (column, expected volts).
fn check_bias(path: &Path, number: usize, values: &[f64], expected: &[(&str, f64)]) -> Result<(), LutError> {
    for (offset, (name, volts)) in expected.iter().enumerate() {
        let found = values[1 + offset];
        if (found - volts).abs() > GRID_TOLERANCE_V {
            return Err(LutError::at(
                path,
                format!("line {number}: {name} is {found} V, expected {volts} V"),
            ));
        }
    }
    Ok(())
}

fn device_name(length: usize) -> String {
    format!("xm{length} (L {} um)", microns(LENGTHS_NM[length]))
}

/// Reads one wrdata file and checks its grid, its numbers and the sign of every drain current.
pub fn read_sweep(kind: MosKind, vsb_index: usize, path: &Path, text: &str) -> Result<Sweep, LutError> {
    let fail = |number: usize, message: String| LutError::at(path, format!("line {number}: {message}"));
    let mut columns = vec!["v-sweep".to_string()];
    columns.extend(vectors(kind));
    let rows_expected = VGS.count * VDS.count;
    let sign = polarity(kind) as f64;

    let mut quantities = Vec::with_capacity(rows_expected * LENGTHS_NM.len());
    let mut rows = 0;
    for (number, line) in wrdata_rows(path, text, &columns)? {
        if rows == rows_expected {
            return Err(fail(number, format!("is beyond the {rows_expected} rows of the sweep")));
        }
        let values = wrdata_values(path, number, line, &columns)?;
        let expected = [
            ("v(g)", sign * VGS.value(rows % VGS.count)),
            ("v(d)", sign * VDS.value(rows / VGS.count)),
            ("v(b)", -sign * VSB.value(vsb_index)),
        ];
        check_bias(path, number, &values, &expected)?;

        for (length, chunk) in values[4..].chunks_exact(QUANTITIES.len()).enumerate() {
            let device = device_name(length);
            // ngspice 45 gives id as the conducting current of either device, so it is positive for both
            if chunk[0] <= 0.0 {
                let fault = if chunk[0] == 0.0 { "zero" } else { "of the wrong sign" };
                return Err(fail(number, format!("id of {device} is {} A, {fault}", chunk[0])));
            }
            // and vth as a magnitude
            if chunk[3] <= 0.0 {
                return Err(fail(number, format!("vth of {device} is {} V, not positive", chunk[3])));
            }
            quantities.push(<[f64; 8]>::try_from(chunk).expect("eight quantities"));
        }
        rows += 1;
    }
    if rows != rows_expected {
        return Err(LutError::at(
            path,
            format!(
                "has {rows} rows, expected {rows_expected} ({} VGS by {} VDS)",
                VGS.count, VDS.count
            ),
        ));
    }
    Ok(Sweep { quantities })
}

/// Reads one wrdata file of the sweep at zero drain voltage and checks its grid, its numbers
/// and that every gds is positive.
pub fn read_zero_drain(kind: MosKind, vsb_index: usize, path: &Path, text: &str) -> Result<ZeroDrain, LutError> {
    let fail = |number: usize, message: String| LutError::at(path, format!("line {number}: {message}"));
    let mut columns = vec!["v-sweep".to_string()];
    columns.extend(zero_drain_vectors(kind));
    let sign = polarity(kind) as f64;

    let mut gds = Vec::with_capacity(VGS.count * LENGTHS_NM.len());
    let mut rows = 0;
    for (number, line) in wrdata_rows(path, text, &columns)? {
        if rows == VGS.count {
            return Err(fail(number, format!("is beyond the {} rows of the sweep", VGS.count)));
        }
        let values = wrdata_values(path, number, line, &columns)?;
        let expected = [("v(g)", sign * VGS.value(rows)), ("v(b)", -sign * VSB.value(vsb_index))];
        check_bias(path, number, &values, &expected)?;
        for (length, &value) in values[3..].iter().enumerate() {
            if value <= 0.0 {
                return Err(fail(
                    number,
                    format!("gds of {} is {value} S, not positive", device_name(length)),
                ));
            }
            gds.push(value);
        }
        rows += 1;
    }
    if rows != VGS.count {
        return Err(LutError::at(
            path,
            format!("has {rows} rows, expected {} VGS", VGS.count),
        ));
    }
    Ok(ZeroDrain { gds })
}

/// One table point in source-referenced magnitudes: A/um, 1/V, 1/V, V, F/um and S/um.
/// g0_w is the drain conductance at zero drain voltage, the same at every VDS.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Point {
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub vt: f64,
    pub cgg_w: f64,
    pub cgs_w: f64,
    pub cgd_w: f64,
    pub cdd_w: f64,
    pub g0_w: f64,
}

/// The positions in `Point::values` of the quantities that are exponential in VGS and VSB.
const EXPONENTIAL: [usize; 2] = [0, 8];

impl Point {
    fn values(&self) -> [f64; 9] {
        [
            self.id_w,
            self.gm_id,
            self.gds_id,
            self.vt,
            self.cgg_w,
            self.cgs_w,
            self.cgd_w,
            self.cdd_w,
            self.g0_w,
        ]
    }

    fn from_values(values: [f64; 9]) -> Point {
        let [id_w, gm_id, gds_id, vt, cgg_w, cgs_w, cgd_w, cdd_w, g0_w] = values;
        Point {
            id_w,
            gm_id,
            gds_id,
            vt,
            cgg_w,
            cgs_w,
            cgd_w,
            cdd_w,
            g0_w,
        }
    }

    fn from_raw(raw: &[f64; 8], zero_drain_gds: f64) -> Point {
        let [id, gm, gds, vth, cgg, cgs, cgd, cdd] = *raw;
        // BSIM4 reports cgs and cgd as negative transcapacitances
        Point {
            id_w: id / WIDTH_UM,
            gm_id: gm / id,
            gds_id: gds / id,
            vt: vth,
            cgg_w: cgg / WIDTH_UM,
            cgs_w: -cgs / WIDTH_UM,
            cgd_w: -cgd / WIDTH_UM,
            cdd_w: cdd / WIDTH_UM,
            g0_w: zero_drain_gds / WIDTH_UM,
        }
    }
}

fn point_index(length: usize, vsb: usize, vds: usize, vgs: usize) -> usize {
    ((length * VSB.count + vsb) * VDS.count + vds) * VGS.count + vgs
}

fn point_count() -> usize {
    LENGTHS_NM.len() * VSB.count * VDS.count * VGS.count
}

/// The gm/ID table of one device at one corner, over the axes of this module.
#[derive(Clone, Debug)]
pub struct Table {
    kind: MosKind,
    corner: Corner,
    kit: String,
    source: PathBuf,
    points: Vec<Point>,
}

impl Table {
    /// Builds a table from a point function, for tables made in memory.
    pub fn from_fn(
        kind: MosKind,
        corner: Corner,
        kit: &str,
        source: &Path,
        mut point: impl FnMut(i64, f64, f64, f64) -> Point,
    ) -> Table {
        let mut points = Vec::with_capacity(point_count());
        for length in LENGTHS_NM {
            for vsb in 0..VSB.count {
                for vds in 0..VDS.count {
                    for vgs in 0..VGS.count {
                        points.push(point(length, VGS.value(vgs), VDS.value(vds), VSB.value(vsb)));
                    }
                }
            }
        }
        Table {
            kind,
            corner,
            kit: kit.to_string(),
            source: source.to_path_buf(),
            points,
        }
    }

    /// Builds a table from the sweeps of every VSB, each with its sweep at zero drain voltage.
    fn from_sweeps(kind: MosKind, corner: &Corner, kit: &Kit, source: &Path, sweeps: &[(Sweep, ZeroDrain)]) -> Table {
        let mut points = Vec::with_capacity(point_count());
        for length in 0..LENGTHS_NM.len() {
            for (sweep, zero_drain) in sweeps {
                for vds in 0..VDS.count {
                    for vgs in 0..VGS.count {
                        points.push(Point::from_raw(sweep.at(length, vds, vgs), zero_drain.at(length, vgs)));
                    }
                }
            }
        }
        Table {
            kind,
            corner: corner.clone(),
            kit: kit.name(),
            source: source.to_path_buf(),
            points,
        }
    }

    pub fn kind(&self) -> MosKind {
        self.kind
    }

    pub fn corner(&self) -> &Corner {
        &self.corner
    }

    /// The kit and its open_pdks commit, as the table's header gives them.
    pub fn kit(&self) -> &str {
        &self.kit
    }

    pub fn source(&self) -> &Path {
        &self.source
    }

    /// The point at grid positions of length, VSB, VDS and VGS.
    pub fn grid(&self, length: usize, vsb: usize, vds: usize, vgs: usize) -> &Point {
        &self.points[point_index(length, vsb, vds, vgs)]
    }

    pub fn render(&self) -> String {
        let mut text = [
            TITLE.to_string(),
            format!("# kit {}", self.kit),
            format!("# device {}", self.kind),
            self.corner.line(),
            format!("# width_um {WIDTH_UM}"),
            COLUMNS.join("\t"),
        ]
        .join("\n");
        text.push('\n');
        text.reserve(self.points.len() * 135);
        for (length_index, length) in LENGTHS_NM.iter().enumerate() {
            let length = microns(*length);
            for vsb in 0..VSB.count {
                for vds in 0..VDS.count {
                    for vgs in 0..VGS.count {
                        let point = self.grid(length_index, vsb, vds, vgs);
                        let _ = write!(
                            text,
                            "{length}\t{}\t{}\t{}",
                            VGS.value(vgs),
                            VDS.value(vds),
                            VSB.value(vsb)
                        );
                        for value in point.values() {
                            let _ = write!(text, "\t{value:.6e}");
                        }
                        text.push('\n');
                    }
                }
            }
        }
        text
    }

    pub fn load(path: &Path) -> Result<Table, LutError> {
        let text = fs::read_to_string(path).map_err(|error| LutError::at(path, format!("cannot be read ({error})")))?;
        Table::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Table, LutError> {
        let fail = |number: usize, message: String| LutError::at(path, format!("line {number}: {message}"));
        if text.trim().is_empty() {
            return Err(LutError::at(path, "is empty"));
        }
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));
        let mut header = |expected: &str| {
            lines
                .next()
                .ok_or_else(|| LutError::at(path, format!("ends before its {expected} line")))
        };

        let (number, line) = header("title")?;
        if line != TITLE {
            return Err(fail(number, "is not the title of a kabquadsizer gm/ID table".into()));
        }
        let (number, line) = header("kit")?;
        let kit = parse_kit(line)
            .ok_or_else(|| fail(number, format!("'{line}' is not '# kit sky130A open_pdks <commit>'")))?;
        let (number, line) = header("device")?;
        let kind: MosKind = line
            .strip_prefix("# device ")
            .ok_or_else(|| fail(number, format!("'{line}' is not '# device <name>'")))?
            .parse()
            .map_err(|error| fail(number, format!("{error}")))?;
        let (number, line) = header("corner")?;
        let corner = parse_corner(line).ok_or_else(|| {
            fail(
                number,
                format!("'{line}' is not '# corner <name> process <process> vdd <V> temp <C>'"),
            )
        })?;
        let (number, line) = header("width")?;
        let width: Option<f64> = line.strip_prefix("# width_um ").and_then(|width| width.parse().ok());
        if width != Some(WIDTH_UM) {
            return Err(fail(number, format!("'{line}' is not '# width_um {WIDTH_UM}'")));
        }

        let (number, line) = header("column")?;
        let names: Vec<&str> = line.split('\t').collect();
        for (position, name) in names.iter().enumerate() {
            if !COLUMNS.contains(name) {
                return Err(fail(
                    number,
                    format!("column '{name}' is not one of {}", COLUMNS.join(", ")),
                ));
            }
            if names[..position].contains(name) {
                return Err(fail(number, format!("column '{name}' appears twice")));
            }
        }
        if let Some(missing) = COLUMNS.iter().find(|column| !names.contains(column)) {
            return Err(fail(number, format!("column '{missing}' is missing")));
        }
        let position: Vec<usize> = COLUMNS
            .iter()
            .map(|column| names.iter().position(|name| name == column).expect("checked above"))
            .collect();

        let mut points = vec![Point::default(); point_count()];
        let mut seen = vec![false; point_count()];
        let mut found = 0;
        for (number, line) in lines {
            if line.trim().is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split('\t').collect();
            if fields.len() != names.len() {
                return Err(fail(
                    number,
                    format!("has {} fields, expected {}", fields.len(), names.len()),
                ));
            }
            let mut values = [0.0; COLUMNS.len()];
            for (slot, column) in COLUMNS.iter().enumerate() {
                let field = fields[position[slot]];
                let value: f64 = field
                    .parse()
                    .map_err(|_| fail(number, format!("{column} '{field}' is not a number")))?;
                if !value.is_finite() {
                    return Err(fail(number, format!("{column} is {field}, not a finite number")));
                }
                values[slot] = value;
            }

            let length = nanometres(values[0])
                .and_then(|nm| LENGTHS_NM.iter().position(|&length| length == nm))
                .ok_or_else(|| fail(number, format!("l_um {} is not one of the table lengths", values[0])))?;
            let mut grid = [0; 3];
            for (slot, axis) in [VGS, VDS, VSB].iter().enumerate() {
                grid[slot] = axis.index_of(values[1 + slot]).ok_or_else(|| {
                    fail(
                        number,
                        format!(
                            "{} {} is off the axis, {}",
                            axis.name,
                            values[1 + slot],
                            axis.describe()
                        ),
                    )
                })?;
            }
            let index = point_index(length, grid[2], grid[1], grid[0]);
            if seen[index] {
                return Err(fail(
                    number,
                    format!(
                        "the point l_um {} vgs {} vds {} vsb {} appears twice",
                        values[0], values[1], values[2], values[3]
                    ),
                ));
            }
            for slot in EXPONENTIAL.map(|position| 4 + position) {
                if values[slot] <= 0.0 {
                    return Err(fail(
                        number,
                        format!("{} {} is not positive", COLUMNS[slot], values[slot]),
                    ));
                }
            }
            seen[index] = true;
            found += 1;
            points[index] = Point::from_values(values[4..].try_into().expect("nine values"));
        }
        if found != point_count() {
            return Err(LutError::at(
                path,
                format!(
                    "holds {found} of the {} grid points ({} lengths by {} VSB by {} VDS by {} VGS)",
                    point_count(),
                    LENGTHS_NM.len(),
                    VSB.count,
                    VDS.count,
                    VGS.count
                ),
            ));
        }
        Ok(Table {
            kind,
            corner,
            kit,
            source: path.to_path_buf(),
            points,
        })
    }

    fn error(&self, message: String) -> LutError {
        LutError::at(&self.source, message)
    }

    fn length_index(&self, length_nm: i64) -> Result<usize, LutError> {
        LENGTHS_NM
            .iter()
            .position(|&length| length == length_nm)
            .ok_or_else(|| {
                let lengths: Vec<String> = LENGTHS_NM.iter().map(|length| length.to_string()).collect();
                self.error(format!(
                    "length {length_nm} nm is not a table length, the lengths are {} nm",
                    lengths.join(", ")
                ))
            })
    }

    /// Interpolates trilinearly in VGS, VDS and VSB at one table length. Across VGS and VSB the
    /// drain current and the zero-drain conductance are interpolated as ln(id_w) and ln(g0_w),
    /// because both are exponential in weak inversion. Across VDS they are interpolated linearly,
    /// because in triode the current is close to linear and g0_w does not change.
    pub fn at(&self, length_nm: i64, vgs: f64, vds: f64, vsb: f64) -> Result<Point, LutError> {
        let length = self.length_index(length_nm)?;
        let (gate, gate_fraction) = VGS.locate(vgs).map_err(|message| self.error(message))?;
        let (drain, drain_fraction) = VDS.locate(vds).map_err(|message| self.error(message))?;
        let (body, body_fraction) = VSB.locate(vsb).map_err(|message| self.error(message))?;
        let weights = |step: usize, fraction: f64| if step == 1 { fraction } else { 1.0 - fraction };

        let mut sum = [0.0; 9];
        for drain_step in 0..2 {
            let drain_weight = weights(drain_step, drain_fraction);
            if drain_weight == 0.0 {
                continue;
            }
            let mut plane = [0.0; 9];
            for (gate_step, body_step) in [(0, 0), (1, 0), (0, 1), (1, 1)] {
                let weight = weights(gate_step, gate_fraction) * weights(body_step, body_fraction);
                if weight == 0.0 {
                    continue;
                }
                let mut values = self
                    .grid(length, body + body_step, drain + drain_step, gate + gate_step)
                    .values();
                for position in EXPONENTIAL {
                    values[position] = values[position].ln();
                }
                for (total, value) in plane.iter_mut().zip(values) {
                    *total += weight * value;
                }
            }
            for position in EXPONENTIAL {
                plane[position] = plane[position].exp();
            }
            for (total, value) in sum.iter_mut().zip(plane) {
                *total += drain_weight * value;
            }
        }
        Ok(Point::from_values(sum))
    }

    /// The lowest VGS at which gm/ID reaches a target.
    pub fn vgs_for_gm_id(&self, length_nm: i64, gm_id: f64, vds: f64, vsb: f64) -> Result<f64, LutError> {
        self.solve_vgs(length_nm, vds, vsb, ("gm/ID", "/V", gm_id), |point| point.gm_id)
    }

    /// The VGS at which the current per micron reaches a target.
    pub fn vgs_for_id_w(&self, length_nm: i64, id_w: f64, vds: f64, vsb: f64) -> Result<f64, LutError> {
        self.solve_vgs(length_nm, vds, vsb, ("id_w", " A/um", id_w), |point| point.id_w)
    }

    /// Bisects within the first VGS step, from the low end, whose ends bracket the target. The pfet's
    /// gm/ID has a hump in moderate inversion at tt and ff, so a target there can be met at up to
    /// three VGS, and this picks the lowest.
    fn solve_vgs(
        &self,
        length_nm: i64,
        vds: f64,
        vsb: f64,
        (name, unit, target): (&str, &str, f64),
        quantity: impl Fn(&Point) -> f64,
    ) -> Result<f64, LutError> {
        let value = |vgs: f64| self.at(length_nm, vgs, vds, vsb).map(|point| quantity(&point));
        let samples = (0..VGS.count)
            .map(|index| value(VGS.value(index)))
            .collect::<Result<Vec<f64>, LutError>>()?;
        let Some(step) = samples
            .windows(2)
            .position(|pair| target.is_finite() && target >= pair[0].min(pair[1]) && target <= pair[0].max(pair[1]))
        else {
            let lowest = samples.iter().copied().fold(f64::INFINITY, f64::min);
            let highest = samples.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            return Err(self.error(format!(
                "{name} {target}{unit} is not reached at L {} um, VDS {vds} V, VSB {vsb} V, where VGS from {} to {} V gives {lowest:.4e} to {highest:.4e}{unit}",
                microns(length_nm),
                VGS.first(),
                VGS.last()
            )));
        };

        let rising = samples[step + 1] > samples[step];
        let (mut low, mut high) = (VGS.value(step), VGS.value(step + 1));
        for _ in 0..BISECTION_STEPS {
            let middle = 0.5 * (low + high);
            if (value(middle)? < target) == rising {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

pub(crate) fn parse_kit(line: &str) -> Option<String> {
    line.strip_prefix("# kit ")
        .filter(|kit| kit.starts_with("sky130A open_pdks ") && kit.split_whitespace().count() == 3)
        .map(str::to_string)
}

pub(crate) fn parse_corner(line: &str) -> Option<Corner> {
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["#", "corner", name, "process", process, "vdd", vdd, "temp", temp] => Some(Corner {
            name: name.to_string(),
            process: process.to_string(),
            vdd: vdd.parse().ok().filter(|vdd: &f64| vdd.is_finite())?,
            temp: temp.parse().ok().filter(|temp: &f64| temp.is_finite())?,
            cap: CapSpread::Nominal,
        }),
        _ => None,
    }
}

/// Holds a loaded table to the corner of the limits file, and to the kit of the first table
/// loaded before it.
pub(crate) fn check_origin(
    path: &Path,
    (swept, kit): (&Corner, &str),
    corner: &Corner,
    first: Option<(&Path, &str)>,
) -> Result<(), LutError> {
    if !swept.same_sweep(corner) {
        return Err(LutError::at(
            path,
            format!(
                "was swept at '{}', the limits give '{}'",
                swept.line().trim_start_matches("# "),
                corner.line().trim_start_matches("# ")
            ),
        ));
    }
    match first {
        Some((source, first_kit)) if first_kit != kit => Err(LutError::at(
            path,
            format!("was swept with {kit}, {} with {first_kit}", source.display()),
        )),
        _ => Ok(()),
    }
}

/// The tables of both devices at every corner of a limits file.
#[derive(Clone, Debug)]
pub struct Library {
    tables: Vec<Table>,
}

impl Library {
    pub fn load(dir: &Path, corners: &[Corner]) -> Result<Library, LutError> {
        let mut tables: Vec<Table> = Vec::new();
        for corner in corners {
            for kind in DEVICES {
                let path = dir.join(table_name(kind, &corner.name));
                let table = Table::load(&path)?;
                if table.kind != kind {
                    return Err(LutError::at(&path, format!("holds {}, not {kind}", table.kind)));
                }
                let first = tables.first().map(|first| (first.source.as_path(), first.kit.as_str()));
                check_origin(&path, (&table.corner, &table.kit), corner, first)?;
                tables.push(table);
            }
        }
        Ok(Library { tables })
    }

    /// Panics when the corner was not loaded, which is a fault of the caller.
    pub fn table(&self, kind: MosKind, corner_name: &str) -> &Table {
        self.tables
            .iter()
            .find(|table| table.kind == kind && table.corner.name == corner_name)
            .unwrap_or_else(|| panic!("no {kind} table for corner {corner_name} was loaded"))
    }
}

/// Runs a deck with one ngspice thread in a fresh run folder, which keeps the deck and the log.
/// Fails on an error line in the log or a failed exit.
pub(crate) fn run_deck(folder: &Path, deck: &str, ngspice: &Path) -> Result<(), LutError> {
    let fail = |message: String| LutError::at(folder, message);
    let io = |error: std::io::Error| fail(format!("cannot be written ({error})"));
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(io)?;
    }
    fs::create_dir_all(folder).map_err(io)?;
    fs::write(folder.join(DECK), deck).map_err(io)?;
    // the run folder's own init keeps a user's ~/.spiceinit out, and sets the kit's compatibility mode
    fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\n").map_err(io)?;

    let log_path = folder.join(LOG);
    let log = File::create(&log_path).map_err(io)?;
    let status = Command::new(ngspice)
        .arg("-b")
        .arg(DECK)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone().map_err(io)?)
        .stderr(log)
        .status()
        .map_err(|error| fail(format!("cannot start {} ({error})", ngspice.display())))?;

    let log_text = fs::read(&log_path).map_err(|error| LutError::at(&log_path, format!("cannot be read ({error})")))?;
    let log_text = String::from_utf8_lossy(&log_text);
    check_log(&log_path, &log_text)?;
    if !status.success() {
        let last = log_text
            .lines()
            .rev()
            .find(|line| !line.trim().is_empty())
            .unwrap_or("");
        return Err(LutError::at(
            &log_path,
            format!("ngspice ended with {status}, last line: {}", last.trim()),
        ));
    }
    Ok(())
}

/// Reads a file that an ngspice run wrote into its folder.
pub(crate) fn read_output(path: &Path) -> Result<String, LutError> {
    fs::read_to_string(path).map_err(|error| LutError::at(path, format!("cannot be read ({error})")))
}

pub(crate) fn sweep_device(
    kind: MosKind,
    corner: &Corner,
    kit: &Kit,
    folder: &Path,
    ngspice: &Path,
) -> Result<Table, LutError> {
    run_deck(folder, &deck(kind, corner, kit), ngspice)?;
    let mut sweeps = Vec::with_capacity(VSB.count);
    for index in 0..VSB.count {
        let path = folder.join(sweep_name(index));
        let sweep = read_sweep(kind, index, &path, &read_output(&path)?)?;
        let path = folder.join(zero_drain_name(index));
        let zero_drain = read_zero_drain(kind, index, &path, &read_output(&path)?)?;
        sweeps.push((sweep, zero_drain));
    }
    // the raw sweeps are ten times the table's size, so only the deck and log stay
    for index in 0..VSB.count {
        for path in [folder.join(sweep_name(index)), folder.join(zero_drain_name(index))] {
            fs::remove_file(&path).map_err(|error| LutError::at(&path, format!("cannot be removed ({error})")))?;
        }
    }
    Ok(Table::from_sweeps(kind, corner, kit, folder, &sweeps))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn typical() -> Corner {
        Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            cap: CapSpread::Nominal,
        }
    }

    fn id_of(vgs: f64, vds: f64, vsb: f64) -> f64 {
        1e-9 * (30.0 * vgs - 3.0 * vsb).exp() * (1.0 + 0.5 * vds)
    }

    fn gm_id_of(vgs: f64, vds: f64, vsb: f64) -> f64 {
        30.0 - 10.0 * vgs + 2.0 * vds + 4.0 * vsb
    }

    fn g0_of(vgs: f64, vsb: f64) -> f64 {
        2e-8 * (25.0 * vgs - 2.0 * vsb).exp()
    }

    fn synthetic() -> Table {
        Table::from_fn(
            MosKind::Nfet,
            typical(),
            "sky130A open_pdks 0123abc",
            Path::new("synthetic.tsv"),
            |length, vgs, vds, vsb| Point {
                id_w: id_of(vgs, vds, vsb) * 1000.0 / length as f64,
                gm_id: gm_id_of(vgs, vds, vsb),
                gds_id: 0.1 + vds,
                vt: 0.5 + 0.2 * vsb,
                cgg_w: 1e-15 * (1.0 + vgs),
                cgs_w: 1e-15 * vgs,
                cgd_w: 1e-16 * vds,
                cdd_w: 1e-16 * (1.0 + vsb),
                g0_w: g0_of(vgs, vsb) * 1000.0 / length as f64,
            },
        )
    }

    fn close(found: f64, expected: f64) -> bool {
        (found / expected - 1.0).abs() < 1e-12
    }

    #[test]
    fn exponential_current_and_linear_quantities_interpolate_exactly() {
        let table = synthetic();
        for (vgs, vds, vsb) in [(0.41, 0.625, 0.35), (0.013, 1.999, 0.05), (1.987, 0.051, 0.79)] {
            let point = table.at(1000, vgs, vds, vsb).unwrap();
            assert!(close(point.id_w, id_of(vgs, vds, vsb)), "{point:?}");
            assert!(close(point.gm_id, gm_id_of(vgs, vds, vsb)), "{point:?}");
            assert!(close(point.gds_id, 0.1 + vds), "{point:?}");
            assert!(close(point.vt, 0.5 + 0.2 * vsb), "{point:?}");
            assert!(close(point.cgs_w, 1e-15 * vgs), "{point:?}");
            assert!(close(point.g0_w, g0_of(vgs, vsb)), "{point:?}");
        }
        let between = table.at(1000, 0.41, 0.6, 0.0).unwrap().id_w;
        let linear = 0.5 * (id_of(0.40, 0.6, 0.0) + id_of(0.42, 0.6, 0.0));
        assert!(
            linear / between - 1.0 > 0.03,
            "ln interpolation should differ from linear here"
        );
    }

    #[test]
    fn axis_ends_are_held_exactly() {
        let table = synthetic();
        assert!(table.at(500, 0.0, 0.05, 0.0).is_ok());
        assert!(table.at(8000, 2.0, 2.0, 1.2).is_ok());
        let error = table.at(500, 2.001, 1.0, 0.0).unwrap_err().to_string();
        assert!(error.contains("vgs 2.001 V is outside the table's 0 to 2 V"), "{error}");
        let error = table.at(500, 1.0, 0.049, 0.0).unwrap_err().to_string();
        assert!(error.contains("vds 0.049 V"), "{error}");
        assert!(table.at(500, f64::NAN, 1.0, 0.0).is_err());
        let error = table.at(1500, 1.0, 1.0, 0.0).unwrap_err().to_string();
        assert!(error.contains("500, 1000, 2000, 4000, 8000 nm"), "{error}");
    }

    #[test]
    fn bisection_finds_the_bias_of_a_target() {
        let table = synthetic();
        let vgs = table.vgs_for_gm_id(2000, 25.0, 0.6, 0.0).unwrap();
        assert!((vgs - 0.62).abs() < 1e-9, "{vgs}");
        let target = table.at(2000, 0.733, 0.6, 0.2).unwrap().id_w;
        let vgs = table.vgs_for_id_w(2000, target, 0.6, 0.2).unwrap();
        assert!((vgs - 0.733).abs() < 1e-9, "{vgs}");
        let error = table.vgs_for_gm_id(2000, 40.0, 0.6, 0.0).unwrap_err().to_string();
        assert!(error.contains("gm/ID 40/V is not reached"), "{error}");
        assert!(table.vgs_for_id_w(2000, 1e-12, 0.6, 0.0).is_err());
    }

    #[test]
    fn bisection_takes_the_lowest_crossing_of_a_hump() {
        let hump = |vgs: f64| 20.0 - 10.0 * vgs + 3.0 * (-((vgs - 1.0) / 0.05).powi(2)).exp();
        let table = Table::from_fn(
            MosKind::Pfet,
            typical(),
            "sky130A open_pdks 0123abc",
            Path::new("hump.tsv"),
            |_, vgs, _, _| Point {
                id_w: 1e-6,
                gm_id: hump(vgs),
                g0_w: 1e-6,
                ..Point::default()
            },
        );
        let vgs = table.vgs_for_gm_id(1000, 11.5, 1.0, 0.0).unwrap();
        assert!(
            vgs < 0.9 && (table.at(1000, vgs, 1.0, 0.0).unwrap().gm_id - 11.5).abs() < 1e-9,
            "{vgs}"
        );
    }

    #[test]
    fn a_rendered_table_loads_back() {
        let table = synthetic();
        let loaded = Table::parse(Path::new("synthetic.tsv"), &table.render()).unwrap();
        assert_eq!(loaded.kind(), MosKind::Nfet);
        assert_eq!(loaded.corner(), &typical());
        assert_eq!(loaded.kit(), "sky130A open_pdks 0123abc");
        for (found, expected) in loaded.points.iter().zip(&table.points) {
            for (a, b) in found.values().iter().zip(expected.values()) {
                assert!((a - b).abs() <= 1e-6 * b.abs(), "{found:?} {expected:?}");
            }
        }
    }

    #[test]
    fn the_deck_spells_out_every_sweep() {
        let kit = Kit {
            library: PathBuf::from("/pdk/sky130.lib.spice"),
            commit: "0123abc".into(),
        };
        let deck = deck(MosKind::Pfet, &typical(), &kit);
        assert!(deck.contains(".lib /pdk/sky130.lib.spice tt\n"));
        assert!(deck.contains("xm4 d g 0 b sky130_fd_pr__pfet_01v8 w=2 l=8\n"));
        assert!(deck.contains("dc vg 0 -2 -0.02 vd -0.05 -2 -0.05\n"));
        assert!(deck.contains("alter vb dc = 0\n"));
        assert!(deck.contains("alter vb dc = 1.2\n"));
        assert!(deck.contains("wrdata vsb8.txt v(g) v(d) v(b) @m.xm0.msky130_fd_pr__pfet_01v8[id]"));
        assert!(deck.contains(
            "destroy all\nalter vd dc = 0\ndc vg 0 -2 -0.02\nwrdata vsb8_g0.txt v(g) v(b) @m.xm0.msky130_fd_pr__pfet_01v8[gds] @m.xm1."
        ));
        assert!(deck.contains("@m.xm4.msky130_fd_pr__pfet_01v8[gds]\ndestroy all\nalter vb dc = 0.9\n"));
        assert!(!deck.contains('$'));
        let nfet = super::deck(MosKind::Nfet, &typical(), &kit);
        assert!(nfet.contains("alter vb dc = -0.3\n") && nfet.contains("dc vg 0 2 0.02 vd 0.05 2 0.05\n"));
        assert!(nfet.contains("\ndc vg 0 2 0.02\nwrdata vsb0_g0.txt "));
    }

    #[test]
    fn the_open_pdks_commit_is_read_from_nodeinfo() {
        let text = r#"{"node": "sky130A", "options": ["MIM", "x"], "commit": {"magic": "8.3", "open_pdks": "3e0e31dc"}, "n": 1}"#;
        assert_eq!(json_text(text, &["commit", "open_pdks"]).as_deref(), Some("3e0e31dc"));
        assert_eq!(json_text(text, &["commit", "klayout"]), None);
        assert_eq!(
            json_text("{\"commit\": {\"open_pdks\": 3", &["commit", "open_pdks"]),
            None
        );
    }
}
