use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use crate::tech::CapSpread;

/// The .lib sections of the kit that hold MOS corners.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// The limits file whose corners are built into the binary, and the name its errors carry.
pub const BUILT_IN: &str = include_str!("../../signoff/biquad.limits.toml");
pub const BUILT_IN_NAME: &str = "signoff/biquad.limits.toml (built in)";

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CornerError {
    pub source: Option<PathBuf>,
    pub message: String,
}

impl CornerError {
    fn at(source: &Path, message: impl Into<String>) -> CornerError {
        CornerError {
            source: Some(source.to_path_buf()),
            message: message.into(),
        }
    }
}

impl fmt::Display for CornerError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.source {
            Some(source) => write!(f, "{}: {}", source.display(), self.message),
            None => f.write_str(&self.message),
        }
    }
}

impl std::error::Error for CornerError {}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// the capacitors' spread (the limits' cap key), which the MOS sweeps do not depend on
    pub cap: CapSpread,
}

impl Corner {
    pub(crate) fn line(&self) -> String {
        format!(
            "# corner {} process {} vdd {} temp {}",
            self.name, self.process, self.vdd, self.temp
        )
    }

    /// The same sweep: everything but the capacitors' spread.
    pub(crate) fn same_sweep(&self, other: &Corner) -> bool {
        self.name == other.name && self.process == other.process && self.vdd == other.vdd && self.temp == other.temp
    }
}

/// The corners of a limits file's [[corner]] tables.
pub fn read(path: &Path) -> Result<Vec<Corner>, CornerError> {
    let text = fs::read_to_string(path).map_err(|error| CornerError::at(path, format!("cannot be read ({error})")))?;
    parse(&text, &path.display().to_string())
}

/// The corners of the specification's limits file as it was when the tool was built.
pub fn built_in() -> Vec<Corner> {
    parse(BUILT_IN, BUILT_IN_NAME).expect("the built-in limits file parses, as a unit test holds")
}

/// The corners of the text of a limits file, its errors named after `source`.
pub fn parse(text: &str, source: &str) -> Result<Vec<Corner>, CornerError> {
    let fail = |message: String| CornerError::at(Path::new(source), message);

    // toml reports a garbled file over several lines, and the error must stay on one
    let value = text.parse::<toml::Value>().map_err(|error| {
        let reason = error.to_string().split_whitespace().collect::<Vec<_>>().join(" ");
        fail(format!("is not valid TOML: {reason}"))
    })?;
    let tables = match value.get("corner") {
        Some(toml::Value::Array(tables)) if !tables.is_empty() => tables,
        _ => return Err(fail("has no [[corner]] tables".into())),
    };

    let mut corners: Vec<Corner> = Vec::new();
    for (position, table) in tables.iter().enumerate() {
        let name = match table.get("name") {
            Some(toml::Value::String(name)) => name.clone(),
            Some(other) => return Err(fail(format!("corner {}: name '{other}' is not a string", position + 1))),
            None => return Err(fail(format!("corner {}: name missing", position + 1))),
        };
        let fail = |message: String| fail(format!("corner {name}: {message}"));
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
            return Err(fail("the name must be letters, digits, '_' or '-'".into()));
        }
        if corners.iter().any(|corner| corner.name == name) {
            return Err(fail("appears twice".into()));
        }
        let process = match table.get("process") {
            Some(toml::Value::String(process)) if PROCESSES.contains(&process.as_str()) => process.clone(),
            Some(toml::Value::String(process)) => {
                return Err(fail(format!(
                    "process '{process}' is not one of the kit's sections {}",
                    PROCESSES.join(", ")
                )))
            }
            Some(other) => return Err(fail(format!("process '{other}' is not a string"))),
            None => return Err(fail("process missing".into())),
        };
        let number = |key: &str| match table.get(key) {
            Some(toml::Value::Integer(integer)) => Ok(*integer as f64),
            Some(toml::Value::Float(float)) if float.is_finite() => Ok(*float),
            Some(other) => Err(fail(format!("{key} '{other}' is not a number"))),
            None => Err(fail(format!("{key} missing"))),
        };
        let vdd = number("vdd")?;
        if vdd <= 0.0 {
            return Err(fail(format!("vdd {vdd} is not positive")));
        }
        let temp = number("temp")?;
        let cap = match table.get("cap") {
            None => CapSpread::Nominal,
            Some(toml::Value::String(spread)) if spread == "high" => CapSpread::High,
            Some(toml::Value::String(spread)) if spread == "low" => CapSpread::Low,
            Some(other) => return Err(fail(format!("cap '{other}' is not \"high\" or \"low\""))),
        };
        corners.push(Corner {
            name,
            process,
            vdd,
            temp,
            cap,
        });
    }
    Ok(corners)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_built_in_corners_are_those_of_the_limits_file() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/biquad.limits.toml");
        let corners = built_in();
        assert_eq!(corners, read(&path).unwrap());
        let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss", "ff"]);
    }

    #[test]
    fn a_garbled_text_is_named_after_its_source() {
        let error = parse("[[corner]\nname = ", "x.toml").unwrap_err().to_string();
        assert!(error.starts_with("x.toml: is not valid TOML"), "{error}");
        let error = parse("kind = \"analog\"\n", BUILT_IN_NAME).unwrap_err().to_string();
        assert_eq!(error, "signoff/biquad.limits.toml (built in): has no [[corner]] tables");
    }
}
