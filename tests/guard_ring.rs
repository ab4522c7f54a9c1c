use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;

use common::{crate_path, setup};
use kabquadsizer::cells::ota;
use kabquadsizer::layout::{gds, microns};
use kabquadsizer::sizing::Sizes;

/// Writes the ota's GDS into its own folder and runs the guard-ring check on it.
fn check(name: &str, sizes: &Sizes) -> (ota::OtaLayout, String, bool) {
    let drawn = ota::layout(sizes).unwrap_or_else(|error| panic!("{name}: {error}"));
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("guard-ring-{name}"));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    let path = folder.join("ota.gds");
    fs::write(&path, gds::to_bytes(&gds::library("ota", &[&drawn.cell])).unwrap()).unwrap();
    let (text, passed) = run(&path);
    (drawn, text, passed)
}

fn run(path: &Path) -> (String, bool) {
    let python = crate_path(".venv/bin/python");
    assert!(
        python.is_file(),
        "no {}, run `make .venv/installed` first",
        python.display()
    );
    let result = Command::new(python)
        .args(["-m", "checks.guard_ring"])
        .arg(path)
        .current_dir(crate_path(""))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&result.stdout).to_string() + &String::from_utf8_lossy(&result.stderr);
    (text, result.status.success())
}

/// The inner width and height that the check prints for one input.
fn inner(text: &str, input: &str) -> (String, String) {
    let line = text
        .lines()
        .find(|line| line.starts_with(&format!("PASS {input}:")))
        .unwrap_or_else(|| panic!("no PASS line for {input} in\n{text}"));
    let sizes = line
        .split(", inner ")
        .nth(1)
        .unwrap_or_else(|| panic!("no inner size in '{line}'"));
    let (width, height) = sizes.trim_end_matches(" um").split_once(" x ").unwrap();
    (width.to_string(), height.to_string())
}

#[test]
fn the_ring_that_the_check_finds_is_the_one_the_generator_drew() {
    let (drawn, text, passed) = check("default", &setup().evaluation.sizes);
    assert!(passed, "{text}");
    assert_eq!(text.lines().last(), Some("guard ring: PASS"), "{text}");
    let expected = (
        format!("{:.3}", drawn.guard_ring.width() as f64 / 1000.0),
        format!("{:.3}", drawn.guard_ring.height() as f64 / 1000.0),
    );
    for input in ["inp", "inn"] {
        assert_eq!(inner(&text, input), expected, "{input}: {text}");
    }
    // the default pair is 2 x 4 fingers of 2 um at L 0.5 with a dummy at each end
    assert_eq!(microns(drawn.guard_ring.width()), "8.74");
}

#[test]
fn other_sizes_are_drawn_with_the_pair_in_its_ring() {
    let default = setup().evaluation.sizes;
    let mut variants = Vec::new();
    let mut wide = default;
    wide.input.fingers = 8;
    wide.output.fingers = 9;
    variants.push(("wide-pair", wide));
    let mut short = default;
    short.input.length_nm = 1000;
    short.diode.length_nm = 1000;
    short.cross.length_nm = 1000;
    short.output.length_nm = 1000;
    short.replica.output.length_nm = 1000;
    short.nulling.length_nm = 1000;
    short.replica.nulling.length_nm = 1000;
    short.miller_count = 1;
    variants.push(("short", short));
    let mut small = default;
    small.miller_count = 2;
    small.miller = kabquadsizer::layout::mim::Mim::new(6000, 6000).unwrap();
    small.sink.fingers = 2;
    small.nulling.fingers = 1;
    small.replica.nulling.fingers = 3;
    variants.push(("small", small));
    for (name, sizes) in variants {
        let (_, text, passed) = check(name, &sizes);
        assert!(passed, "{name}: {text}");
    }
}

#[test]
fn a_pair_that_is_not_a_multiple_of_four_fingers_is_refused() {
    let mut sizes = setup().evaluation.sizes;
    sizes.input.fingers = 6;
    let error = ota::layout(&sizes).err().expect("six fingers cannot form ABBA units");
    assert!(error.to_string().contains("multiple of 4"), "{error}");
}
