use std::fmt;
use std::fs;
use std::ops::RangeInclusive;
use std::path::{Path, PathBuf};
use std::str::FromStr;

use crate::layout::mim::Mim;
use crate::layout::nanometres;

pub mod corners;

pub const F0_RANGE_HZ: RangeInclusive<f64> = 1.0..=100_000.0;
pub const Q_RANGE: RangeInclusive<f64> = 0.5..=50.0;
pub const GAIN_RANGE_DB: RangeInclusive<f64> = -40.0..=40.0;
pub const CLOCK_RANGE_HZ: RangeInclusive<f64> = 1_000.0..=1_000_000.0;

/// The clock must be at least this many times f0.
pub const CLOCK_OVER_F0_MIN: f64 = 8.0;

/// Differential output, peak to peak, at which V1 must stay within the OTA's swing, mV.
pub const FULL_SCALE_DEFAULT_MVPP: f64 = 400.0;
/// Each half of the output may swing the OTA's ±0.55 V at most.
pub const FULL_SCALE_RANGE_MVPP: RangeInclusive<f64> = 1.0..=2200.0;

const KEYS: [&str; 8] = [
    "response",
    "f0_hz",
    "q",
    "gain_db",
    "clock_hz",
    "unit_side_um",
    "full_scale_mvpp",
    "v1_scaling",
];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Response {
    Bandpass,
    Lowpass,
    Highpass,
    Notch,
}

impl Response {
    pub fn name(self) -> &'static str {
        match self {
            Response::Bandpass => "bandpass",
            Response::Lowpass => "lowpass",
            Response::Highpass => "highpass",
            Response::Notch => "notch",
        }
    }

    /// Where the specified gain applies.
    pub fn gain_point(self) -> &'static str {
        match self {
            Response::Bandpass => "at f0",
            Response::Lowpass | Response::Notch => "at DC",
            Response::Highpass => "at half the clock",
        }
    }
}

impl FromStr for Response {
    type Err = ();

    fn from_str(text: &str) -> Result<Response, ()> {
        match text {
            "bandpass" => Ok(Response::Bandpass),
            "lowpass" => Ok(Response::Lowpass),
            "highpass" => Ok(Response::Highpass),
            "notch" => Ok(Response::Notch),
            _ => Err(()),
        }
    }
}

/// A biquad specification, read from a TOML file whose stem names the design.
#[derive(Clone, Debug, PartialEq)]
pub struct Specification {
    pub design: String,
    pub source: PathBuf,
    pub response: Response,
    pub f0_hz: f64,
    pub q: f64,
    pub gain_db: f64,
    pub clock_hz: f64,
    pub unit: Mim,
    /// differential output, peak to peak, V
    pub full_scale_v: f64,
    /// C4 and C8 may be multiplied by one factor so that V1 fits the swing
    pub v1_scaling: bool,
}

impl Specification {
    pub fn gain(&self) -> f64 {
        10f64.powf(self.gain_db / 20.0)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SpecError {
    pub source: PathBuf,
    pub field: Option<String>,
    pub message: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.field {
            Some(field) => write!(f, "{}: {field}: {}", self.source.display(), self.message),
            None => write!(f, "{}: {}", self.source.display(), self.message),
        }
    }
}

pub fn read(path: &Path) -> Result<Specification, SpecError> {
    let text = fs::read_to_string(path).map_err(|error| SpecError {
        source: path.to_path_buf(),
        field: None,
        message: format!("cannot be read ({error})"),
    })?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Specification, SpecError> {
    let fail = |field: Option<&str>, message: String| SpecError {
        source: path.to_path_buf(),
        field: field.map(str::to_string),
        message,
    };

    let design = path
        .file_stem()
        .and_then(|stem| stem.to_str())
        .filter(|stem| !stem.is_empty() && stem.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-'))
        .ok_or_else(|| {
            fail(
                None,
                "the file's name must be letters, digits, '_' or '-', then .toml".into(),
            )
        })?
        .to_string();

    // toml reports a garbled file over several lines, and the error must stay on one
    let table: toml::value::Table = text
        .parse::<toml::Value>()
        .map_err(|error| {
            let reason = error.to_string().split_whitespace().collect::<Vec<_>>().join(" ");
            fail(None, format!("is not valid TOML: {reason}"))
        })?
        .as_table()
        .cloned()
        .ok_or_else(|| fail(None, "is not a TOML table".into()))?;

    if let Some(key) = table.keys().find(|key| !KEYS.contains(&key.as_str())) {
        return Err(fail(
            Some(key),
            format!("unknown key, the keys are {}", KEYS.join(", ")),
        ));
    }

    let value = |key: &str| table.get(key).ok_or_else(|| fail(Some(key), "missing".into()));
    let number = |key: &str| -> Result<f64, SpecError> {
        let number = match value(key)? {
            toml::Value::Integer(integer) => *integer as f64,
            toml::Value::Float(float) if float.is_finite() => *float,
            other => return Err(fail(Some(key), format!("'{other}' is not a number"))),
        };
        Ok(number)
    };
    let positive = |key: &str| -> Result<f64, SpecError> {
        let number = number(key)?;
        if number <= 0.0 {
            return Err(fail(Some(key), format!("{number} is not positive")));
        }
        Ok(number)
    };
    let within = |key: &str, number: f64, range: RangeInclusive<f64>, unit: &str| {
        if range.contains(&number) {
            Ok(number)
        } else {
            Err(fail(
                Some(key),
                format!(
                    "{number}{unit} is outside the supported {}{unit} to {}{unit}",
                    range.start(),
                    range.end()
                ),
            ))
        }
    };

    let response = match value("response")? {
        toml::Value::String(name) => name.parse::<Response>().map_err(|_| {
            fail(
                Some("response"),
                format!("'{name}' is not one of bandpass, lowpass, highpass, notch"),
            )
        })?,
        other => return Err(fail(Some("response"), format!("'{other}' is not a string"))),
    };
    let f0_hz = within("f0_hz", positive("f0_hz")?, F0_RANGE_HZ, " Hz")?;
    let q = within("q", positive("q")?, Q_RANGE, "")?;
    let gain_db = within("gain_db", number("gain_db")?, GAIN_RANGE_DB, " dB")?;
    let clock_hz = within("clock_hz", positive("clock_hz")?, CLOCK_RANGE_HZ, " Hz")?;
    if clock_hz < CLOCK_OVER_F0_MIN * f0_hz {
        return Err(fail(
            Some("clock_hz"),
            format!(
                "{clock_hz} Hz is below {CLOCK_OVER_F0_MIN} times f0 ({} Hz)",
                CLOCK_OVER_F0_MIN * f0_hz
            ),
        ));
    }

    let side_um = positive("unit_side_um")?;
    let side_nm = nanometres(side_um)
        .ok_or_else(|| fail(Some("unit_side_um"), format!("{side_um} is not a whole number of nm")))?;
    let unit = Mim::new(side_nm, side_nm).map_err(|error| fail(Some("unit_side_um"), error.to_string()))?;

    let full_scale_mvpp = match table.get("full_scale_mvpp") {
        None => FULL_SCALE_DEFAULT_MVPP,
        Some(_) => within(
            "full_scale_mvpp",
            positive("full_scale_mvpp")?,
            FULL_SCALE_RANGE_MVPP,
            " mVpp",
        )?,
    };
    let v1_scaling = match table.get("v1_scaling") {
        None => false,
        Some(toml::Value::Boolean(scaling)) => *scaling,
        Some(other) => return Err(fail(Some("v1_scaling"), format!("'{other}' is not true or false"))),
    };

    Ok(Specification {
        design,
        source: path.to_path_buf(),
        response,
        f0_hz,
        q,
        gain_db,
        clock_hz,
        unit,
        full_scale_v: full_scale_mvpp / 1000.0,
        v1_scaling,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const BP1K: &str =
        "response = \"bandpass\"\nf0_hz = 1000\nq = 5\ngain_db = 0\nclock_hz = 100000\nunit_side_um = 5\n";

    fn field_of(text: &str) -> Option<String> {
        parse(Path::new("x.toml"), text).unwrap_err().field
    }

    #[test]
    fn reads_the_default_design() {
        let spec = parse(Path::new("designs/bp1k.toml"), BP1K).unwrap();
        assert_eq!(spec.design, "bp1k");
        assert_eq!(spec.response, Response::Bandpass);
        assert_eq!(
            (spec.f0_hz, spec.q, spec.gain_db, spec.clock_hz),
            (1000.0, 5.0, 0.0, 100000.0)
        );
        assert_eq!(spec.unit, Mim::new(5000, 5000).unwrap());
    }

    #[test]
    fn limits_hold_exactly_at_their_edges() {
        let at = |key: &str, value: &str| BP1K.replace(&format!("{key} = "), &format!("{key} = {value} #"));
        assert!(parse(Path::new("x.toml"), &at("clock_hz", "8000")).is_ok());
        assert_eq!(field_of(&at("clock_hz", "7999.9")), Some("clock_hz".into()));
        assert!(parse(Path::new("x.toml"), &at("q", "0.5")).is_ok());
        assert_eq!(field_of(&at("q", "0.4999")), Some("q".into()));
        assert!(parse(Path::new("x.toml"), &at("q", "50")).is_ok());
        assert_eq!(field_of(&at("q", "50.001")), Some("q".into()));
        let at_both = |f0: &str, clock: &str| at("clock_hz", clock).replace("f0_hz = ", &format!("f0_hz = {f0} #"));
        assert!(parse(Path::new("x.toml"), &at_both("100000", "1000000")).is_ok());
        assert_eq!(field_of(&at_both("100000.5", "1000000")), Some("f0_hz".into()));
        assert_eq!(field_of(&at_both("100000", "1000000.5")), Some("clock_hz".into()));
        assert!(parse(Path::new("x.toml"), &at_both("1", "1000")).is_ok());
        assert_eq!(field_of(&at_both("0.999", "1000")), Some("f0_hz".into()));
        assert_eq!(field_of(&at_both("1", "999.9")), Some("clock_hz".into()));
        assert!(parse(Path::new("x.toml"), &at("unit_side_um", "1")).is_ok());
        assert_eq!(field_of(&at("unit_side_um", "0.995")), Some("unit_side_um".into()));
        assert!(parse(Path::new("x.toml"), &at("unit_side_um", "30")).is_ok());
        assert_eq!(field_of(&at("unit_side_um", "30.005")), Some("unit_side_um".into()));
        assert_eq!(field_of(&at("unit_side_um", "5.0001")), Some("unit_side_um".into()));
        assert_eq!(field_of(&at("gain_db", "40.01")), Some("gain_db".into()));
        assert_eq!(field_of(&at("gain_db", "-40.01")), Some("gain_db".into()));
    }

    #[test]
    fn names_the_field_at_fault() {
        assert_eq!(field_of(&BP1K.replace("q = 5\n", "")), Some("q".into()));
        assert_eq!(field_of(&BP1K.replace("5\ngain", "-5\ngain")), Some("q".into()));
        assert_eq!(
            field_of(&BP1K.replace("\"bandpass\"", "\"allpass\"")),
            Some("response".into())
        );
        assert_eq!(field_of(&BP1K.replace("\"bandpass\"", "3")), Some("response".into()));
        assert_eq!(
            field_of(&BP1K.replace("gain_db = 0", "gain_db = \"0\"")),
            Some("gain_db".into())
        );
        assert_eq!(field_of(&format!("{BP1K}colour = 1\n")), Some("colour".into()));
        assert_eq!(field_of(&BP1K.replace("= 5\n", "= 0.5\n")), Some("unit_side_um".into()));
        assert_eq!(field_of("response = "), None);
    }

    #[test]
    fn a_garbled_file_gives_one_line() {
        let error = parse(Path::new("x.toml"), "response = \"bandpass\nf0_hz = [1,\n").unwrap_err();
        assert!(!error.to_string().contains('\n'), "{error}");
    }
}
