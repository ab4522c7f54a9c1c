use std::path::PathBuf;
use std::process::Command;

mod common;

use common::assert_refused;

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn build(out: &PathBuf, sets: &[&str]) -> std::process::Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"));
    command.arg("build").arg("--out").arg(out);
    for set in sets {
        command.arg("--set").arg(set);
    }
    command.output().expect("the binary runs")
}

#[test]
fn build_writes_every_view() {
    let out = scratch("views");
    let result = build(&out, &[]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for cell in ["tgate", "mimunit", "cmfb"] {
        for (folder, extension) in [("spice", "spice"), ("gds", "gds"), ("lef", "lef")] {
            let path = out.join(folder).join(format!("{cell}.{extension}"));
            assert!(path.is_file(), "{} is missing", path.display());
        }
    }
    let leftovers: Vec<_> = walk(&out)
        .into_iter()
        .filter(|p| p.to_string_lossy().contains(".tmp"))
        .collect();
    assert!(leftovers.is_empty(), "{leftovers:?}");
}

fn walk(folder: &PathBuf) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(walk(&path));
        } else {
            found.push(path);
        }
    }
    found
}

#[test]
fn cmfb_capacitors_are_refused_below_four_refresh_units_and_accepted_at_four() {
    let out = scratch("cmfb-7-2");
    let result = build(&out, &["cmfb.cs=7", "cmfb.cr=2"]);
    assert_refused("7 and 2", &result, 2, "Cs of 7 units is below 4 Cr (8 units)", &out);

    for (sense, refresh) in [(4, 1), (8, 2)] {
        let out = scratch(&format!("cmfb-{sense}-{refresh}"));
        let result = build(&out, &[&format!("cmfb.cs={sense}"), &format!("cmfb.cr={refresh}")]);
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        let netlist = std::fs::read_to_string(out.join("spice/cmfb.spice")).unwrap();
        let count = |prefix: &str| netlist.lines().filter(|line| line.starts_with(prefix)).count();
        assert_eq!(count("XCS"), 2 * sense);
        assert_eq!(count("XCR"), 2 * refresh);
    }
}

#[test]
fn bad_parameters_fail_with_one_line_and_write_nothing() {
    let cases = [
        ("narrow", "tgate.wn=0.30", "under the kit's minimum"),
        ("unknown", "tgate.nmos=nfet_05v0_nvt", "unknown device"),
        ("polarity", "tgate.nmos=pfet_01v8", "needs nfet_01v8"),
        ("garbled", "tgate.wp=wide", "not a length"),
        ("key", "tgate.fingers=2", "unknown cell parameter"),
        ("small capacitor", "mimunit.side=0.5", "capm.1"),
        (
            "sense below four refresh",
            "cmfb.cs=3",
            "Cs of 3 units is below 4 Cr (4 units)",
        ),
        ("garbled units", "cmfb.cr=one", "not a whole count of units"),
    ];
    for (name, set, says) in cases {
        let out = scratch(&format!("bad-{}", name.replace(' ', "-")));
        let result = build(&out, &[set]);
        assert_refused(name, &result, 2, says, &out);
    }
}

fn ratios(spec: &std::path::Path, out: &PathBuf) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .arg("ratios")
        .arg(spec)
        .arg("--out")
        .arg(out)
        .output()
        .expect("the binary runs")
}

/// The text that a case's first line says its error must contain, between quotes.
fn expected_error(case: &std::path::Path) -> String {
    let text = std::fs::read_to_string(case).unwrap();
    let first = text.lines().next().unwrap();
    let quoted: Vec<&str> = first.split('\'').collect();
    assert_eq!(quoted.len(), 3, "{}: first line names no quoted text", case.display());
    quoted[1].to_string()
}

fn cases(folder: &str) -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = std::fs::read_dir(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(folder))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    found.sort();
    assert!(!found.is_empty(), "no cases in {folder}");
    found
}

#[test]
fn ratios_writes_the_default_design() {
    let out = scratch("ratios");
    let spec = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/bp1k.toml");
    let result = ratios(&spec, &out);
    let stdout = String::from_utf8_lossy(&result.stdout);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert!(stdout.contains("C2             80"), "{stdout}");
    assert!(stdout.contains("total         163"), "{stdout}");
    let written = std::fs::read_to_string(out.join("bp1k/ratios.toml")).unwrap();
    assert!(written.starts_with("# bp1k: written by kabquadsizer ratios from "));

    assert!(stdout.contains("Cr              1        53.0"), "{stdout}");
    let parsed: toml::Value = written.parse().unwrap();
    assert!(parsed.get("switch").is_none(), "{written}");
    let leftovers: Vec<_> = walk(&out)
        .into_iter()
        .filter(|p| p.to_string_lossy().contains(".tmp"))
        .collect();
    assert!(leftovers.is_empty(), "{leftovers:?}");
}

#[test]
fn bad_specifications_fail_with_one_line_and_write_nothing() {
    for case in cases("tests/cases/bad") {
        let name = case.file_stem().unwrap().to_string_lossy().to_string();
        let out = scratch(&format!("bad-spec-{name}"));
        let result = ratios(&case, &out);
        assert_refused(&name, &result, 2, &expected_error(&case), &out);
        assert!(result.stdout.is_empty(), "{name}");
    }
}

#[test]
fn a_missing_specification_fails_and_writes_nothing() {
    let out = scratch("missing-spec");
    let result = ratios(&out.join("absent.toml"), &out);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert_eq!(result.status.code(), Some(2), "{stderr}");
    assert!(stderr.contains("cannot be read"), "{stderr}");
    assert!(!out.exists());
}

#[test]
fn specifications_with_no_design_fail_and_write_nothing() {
    for case in cases("tests/cases/refused") {
        let name = case.file_stem().unwrap().to_string_lossy().to_string();
        let out = scratch(&format!("refused-{name}"));
        let result = ratios(&case, &out);
        assert_refused(&name, &result, 1, &expected_error(&case), &out);
    }
}

fn size(spec: &str, lut: &str, out: &PathBuf) -> std::process::Output {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .current_dir(&root)
        .arg("size")
        .arg(spec)
        .arg("--lut")
        .arg(lut)
        .arg("--out")
        .arg(out)
        .output()
        .expect("the binary runs")
}

#[test]
fn build_refuses_a_mimunit_other_than_the_specification_unit() {
    // one grid step over the 5 um unit of bp1k
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let out = scratch("unit-differs");
    let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .current_dir(&root)
        .args([
            "build",
            "--spec",
            "designs/bp1k.toml",
            "--lut",
            "build/lut",
            "--set",
            "mimunit.side=5.005",
            "--out",
        ])
        .arg(&out)
        .output()
        .expect("the binary runs");
    assert_refused(
        "unit differs",
        &result,
        1,
        "the specification's unit is 5 um, and the drawn mimunit is 5.005 um",
        &out,
    );
}

#[test]
fn build_sizes_the_ota_for_the_cmfb_that_it_draws() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let compensation = |sets: &[&str]| {
        let out = scratch(&format!("sized-{}", sets.len()));
        let mut command = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"));
        command
            .current_dir(&root)
            .args(["build", "--spec", "designs/bp1k.toml", "--lut", "build/lut", "--out"])
            .arg(&out);
        for set in sets {
            command.arg("--set").arg(set);
        }
        let result = command.output().expect("the binary runs");
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        for cell in ["clkgen", "caparray1", "caparray2"] {
            for view in [
                format!("gds/{cell}.gds"),
                format!("lef/{cell}.lef"),
                format!("spice/{cell}.spice"),
            ] {
                assert!(out.join(&view).is_file(), "{view} is missing");
            }
        }
        // the compensation of half a: the Miller capacitors' lines and the nulling pfet's fingers
        let netlist = std::fs::read_to_string(out.join("spice/ota.spice")).unwrap();
        let miller: Vec<String> = netlist
            .lines()
            .filter(|line| line.starts_with("XCCA"))
            .map(|line| line.split_whitespace().skip(1).collect::<Vec<_>>().join(" "))
            .collect();
        let nulling = netlist.lines().filter(|line| line.starts_with("XMZA")).count();
        assert!(!miller.is_empty() && nulling > 0, "{netlist}");
        (miller, nulling)
    };
    // twice the CMFB's capacitors on the outputs change the loop, and the compensation follows
    let (default, doubled) = (compensation(&[]), compensation(&["cmfb.cs=8", "cmfb.cr=2"]));
    assert_ne!(doubled, default);
}

#[test]
fn size_writes_the_sizing_of_the_default_design() {
    let out = scratch("size");
    let result = size("designs/bp1k.toml", "build/lut", &out);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let text = std::fs::read_to_string(out.join("bp1k/ota.toml")).unwrap();
    for section in [
        "[device.input]",
        "[miller]",
        "[corner.tt]",
        "[corner.ss]",
        "[corner.ff]",
    ] {
        assert!(text.contains(section), "{section} is missing");
    }

    // every switch of bp1k is one unit tgate
    let stdout = String::from_utf8_lossy(&result.stdout);
    assert!(stdout.contains("switch    units       fF   Ron, kOhm"), "{stdout}");
    for name in ["C6", "C7", "C8", "Cr"] {
        let row = stdout
            .lines()
            .find(|line| line.starts_with(&format!("{name:<8}")) && line.contains(" V "))
            .unwrap_or_else(|| panic!("no switch row for {name}: {stdout}"));
        assert!(row.contains("  1     0.42     0.84"), "{row}");
    }
    let written = std::fs::read_to_string(out.join("bp1k/switches.toml")).unwrap();
    let parsed: toml::Value = written.parse().unwrap();
    assert_eq!(parsed["design"].as_str(), Some("bp1k"));
    let switches = parsed["switch"].as_table().unwrap();
    let names: Vec<&str> = switches.keys().map(String::as_str).collect();
    assert_eq!(names, ["c6", "c7", "c8", "cr"]);
    let c6 = &switches["c6"];
    assert_eq!(c6["units"].as_integer(), Some(11));
    assert_eq!(c6["fingers"].as_integer(), Some(1));
    assert_eq!(c6["phase_us"].as_float(), Some(4.8));
    let settle = c6["settle_us"].as_float().unwrap();
    let ron = c6["worst_ron_kohm"].as_float().unwrap();
    assert!(
        (settle - 5.0 * 2.0 * ron * 1e3 * 583.495e-15 * 1e6).abs() < 1e-3,
        "{settle} us from {ron} kOhm"
    );
    assert!(["tt", "ss", "ff"].contains(&c6["worst_corner"].as_str().unwrap()));
}

/// An empty folder of its own with a copy of designs/bp1k.toml, and no build folder.
fn elsewhere(name: &str) -> (PathBuf, PathBuf) {
    let folder = scratch(name);
    std::fs::create_dir_all(&folder).unwrap();
    let spec = folder.join("bp1k.toml");
    std::fs::copy(common::crate_path("designs/bp1k.toml"), &spec).unwrap();
    (folder, spec)
}

#[test]
fn ratios_works_in_an_empty_folder_without_tables_or_limits() {
    let (folder, _) = elsewhere("ratios-elsewhere");
    let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .current_dir(&folder)
        .args(["ratios", "bp1k.toml"])
        .output()
        .expect("the binary runs");
    let stdout = String::from_utf8_lossy(&result.stdout);
    assert_eq!(
        result.status.code(),
        Some(0),
        "{}",
        String::from_utf8_lossy(&result.stderr)
    );
    assert!(stdout.contains("C2             80"), "{stdout}");
    assert!(stdout.contains("Cs              4       212.2"), "{stdout}");
    assert!(stdout.contains("exact response: f0 1000.86 Hz"), "{stdout}");
    let written = std::fs::read_to_string(folder.join("build/bp1k/ratios.toml")).unwrap();
    assert!(written.contains("[units]\nc1 = 0\nc2 = 80\n"), "{written}");
    assert!(!folder.join("build/lut").exists());
}

#[test]
fn size_outside_the_root_takes_the_built_in_corners_and_sizes_as_in_the_root() {
    let (folder, spec) = elsewhere("size-elsewhere");
    let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .current_dir(&folder)
        .arg("size")
        .arg(&spec)
        .arg("--lut")
        .arg(common::crate_path("build/lut"))
        .output()
        .expect("the binary runs");
    assert_eq!(
        result.status.code(),
        Some(0),
        "{}",
        String::from_utf8_lossy(&result.stderr)
    );

    let root = scratch("size-root");
    let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args([
            "size",
            "designs/bp1k.toml",
            "--lut",
            "build/lut",
            "--limits",
            "signoff/biquad.limits.toml",
            "--out",
        ])
        .arg(&root)
        .output()
        .expect("the binary runs");
    assert_eq!(
        result.status.code(),
        Some(0),
        "{}",
        String::from_utf8_lossy(&result.stderr)
    );
    for file in ["ota.toml", "predictions.toml", "switches.toml"] {
        let here = std::fs::read_to_string(folder.join("build/bp1k").join(file)).unwrap();
        let there = std::fs::read_to_string(root.join("bp1k").join(file)).unwrap();
        assert_eq!(here, there, "{file}");
    }
}

#[test]
fn size_fails_on_a_bad_specification_or_missing_tables_and_writes_nothing() {
    let out = scratch("size-bad");
    let bad = size("tests/cases/bad/garbled.toml", "build/lut", &out);
    assert_eq!(bad.status.code(), Some(2));
    let missing = size("designs/bp1k.toml", "build/no-such-lut", &out);
    assert_eq!(missing.status.code(), Some(1));
    let message = String::from_utf8_lossy(&missing.stderr);
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(message.contains("tgate_tt.tsv: cannot be read"), "{message}");
    assert!(!out.exists());
}

#[test]
fn specifications_whose_switches_cannot_settle_fail_size_and_write_nothing() {
    for case in cases("tests/cases/refused_switches") {
        let name = case.file_stem().unwrap().to_string_lossy().to_string();
        let out = scratch(&format!("refused-switches-{name}"));
        let result = size(&case.to_string_lossy(), "build/lut", &out);
        assert_refused(&name, &result, 1, &expected_error(&case), &out);
    }
}

#[test]
fn size_with_a_missing_or_garbled_limits_file_fails_and_writes_nothing() {
    let out = scratch("size-bad-limits");
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let garbled = scratch("size-garbled-limits");
    std::fs::create_dir_all(&garbled).unwrap();
    std::fs::write(garbled.join("limits.toml"), "[[corner]\nname = ").unwrap();
    for (limits, says) in [
        (
            root.join("signoff/absent.limits.toml"),
            "absent.limits.toml: cannot be read",
        ),
        (garbled.join("limits.toml"), "limits.toml: is not valid TOML"),
    ] {
        let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
            .current_dir(&root)
            .args(["size", "designs/bp1k.toml", "--lut", "build/lut", "--limits"])
            .arg(&limits)
            .arg("--out")
            .arg(&out)
            .output()
            .expect("the binary runs");
        assert_refused(says, &result, 2, says, &out);
    }
}

#[test]
fn build_refuses_a_tgate_narrower_than_the_switches_of_cr() {
    let out = scratch("narrow-switch");
    let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args([
            "build",
            "--spec",
            "designs/bp1k.toml",
            "--lut",
            "build/lut",
            "--set",
            "tgate.wp=0.42",
            "--out",
        ])
        .arg(&out)
        .output()
        .expect("the binary runs");
    assert_refused(
        "narrow pfet",
        &result,
        1,
        "bp1k: the switches of Cr need nfet 0.42 um and pfet 0.84 um (fingers 1), and the drawn tgate has nfet 0.42 um and pfet 0.42 um",
        &out,
    );
}
