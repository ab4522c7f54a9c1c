use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;

use kabquadsizer::gmid::{self, Library, Table};
use kabquadsizer::layout::mos::MosKind;
use kabquadsizer::spec::corners;
use kabquadsizer::spec::corners::Corner;
use kabquadsizer::tech::CapSpread;

fn crate_path(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn lut_folder() -> PathBuf {
    std::env::var_os("KABQUADSIZER_LUT")
        .map(PathBuf::from)
        .unwrap_or_else(|| crate_path("build/lut"))
}

fn built(name: &str) -> PathBuf {
    let path = lut_folder().join(name);
    assert!(path.is_file(), "{} is missing, run `make lut` first", path.display());
    path
}

fn load(name: &str) -> Table {
    Table::load(&built(name)).unwrap_or_else(|error| panic!("{error}, run `make lut` again"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    folder
}

fn project_corners() -> Vec<Corner> {
    corners::read(&crate_path("signoff/biquad.limits.toml")).unwrap()
}

#[test]
fn points_just_outside_the_table_are_refused() {
    let table = load("nfet_01v8_tt.tsv");
    assert!(table.at(2000, 0.0, 0.05, 0.0).is_ok());
    assert!(table.at(2000, 2.0, 2.0, 1.2).is_ok());
    let cases = [
        (2000, -0.001, 1.0, 0.3, "vgs -0.001 V"),
        (2000, 2.001, 1.0, 0.3, "vgs 2.001 V"),
        (2000, 0.8, 0.049, 0.3, "vds 0.049 V"),
        (2000, 0.8, 2.001, 0.3, "vds 2.001 V"),
        (2000, 0.8, 1.0, -0.001, "vsb -0.001 V"),
        (2000, 0.8, 1.0, 1.201, "vsb 1.201 V"),
        (1500, 0.8, 1.0, 0.3, "length 1500 nm is not a table length"),
    ];
    for (length, vgs, vds, vsb, says) in cases {
        let error = table.at(length, vgs, vds, vsb).unwrap_err().to_string();
        assert!(error.contains(says), "{error}");
    }
}

/// One device per bias point, so that a single ngspice run in `folder` measures all of them.
/// Gives id, gm and gds of each.
fn ngspice_points(folder: &str, points: &[(MosKind, i64, f64, f64, f64)], corner: &Corner) -> Vec<[f64; 3]> {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.is_file(), "{} is missing", library.display());

    let mut deck = vec![
        "* single bias points against the tables".to_string(),
        format!(".lib {} {}", library.display(), corner.process),
        format!(".temp {}", corner.temp),
        ".option gmin=1e-15 abstol=1e-18".to_string(),
    ];
    let mut prints = Vec::new();
    for (index, (kind, length_nm, vgs, vds, vsb)) in points.iter().enumerate() {
        let sign = if *kind == MosKind::Nfet { 1.0 } else { -1.0 };
        deck.push(format!("vg{index} g{index} 0 dc {}", sign * vgs));
        deck.push(format!("vd{index} d{index} 0 dc {}", sign * vds));
        deck.push(format!("vb{index} b{index} 0 dc {}", -sign * vsb));
        deck.push(format!(
            "xm{index} d{index} g{index} 0 b{index} {} w=2 l={}",
            kind.model(),
            *length_nm as f64 / 1000.0
        ));
        for quantity in ["id", "gm", "gds"] {
            prints.push(format!("print @m.xm{index}.m{}[{quantity}]", kind.model()));
        }
    }
    deck.extend([
        ".control".to_string(),
        "set num_threads=1".to_string(),
        "op".to_string(),
    ]);
    deck.extend(prints.iter().cloned());
    deck.extend([".endc".to_string(), ".end".to_string()]);

    let log = common::ngspice(&scratch(folder), &(deck.join("\n") + "\n"));

    let value = |name: &str| -> f64 {
        let prefix = format!("{name} = ");
        let line = log
            .lines()
            .find_map(|line| line.trim().strip_prefix(&prefix))
            .unwrap_or_else(|| panic!("ngspice printed no {name}: {log}"));
        line.trim().parse().unwrap()
    };
    points
        .iter()
        .enumerate()
        .map(|(index, (kind, ..))| {
            ["id", "gm", "gds"].map(|quantity| value(&format!("@m.xm{index}.m{}[{quantity}]", kind.model())))
        })
        .collect()
}

#[test]
fn interpolation_agrees_with_ngspice_within_one_percent() {
    let nfet = load("nfet_01v8_tt.tsv");
    let pfet = load("pfet_01v8_tt.tsv");
    // each point lies halfway between grid values on all three axes, the last two in triode
    // and at the saturation edge
    let points = [
        (MosKind::Nfet, 2000, 0.41, 0.625, 0.35),
        (MosKind::Nfet, 1000, 0.91, 0.825, 0.15),
        (MosKind::Pfet, 4000, 1.15, 0.925, 0.25),
        (MosKind::Nfet, 1000, 1.21, 0.075, 0.05),
        (MosKind::Pfet, 2000, 0.93, 0.175, 0.05),
    ];
    let measured = ngspice_points("lut-points", &points, nfet.corner());
    for ((kind, length, vgs, vds, vsb), [id, gm, _]) in points.iter().zip(measured) {
        let table = if *kind == MosKind::Nfet { &nfet } else { &pfet };
        let point = table.at(*length, *vgs, *vds, *vsb).unwrap();
        let id_error = point.id_w / (id / gmid::WIDTH_UM) - 1.0;
        let gm_id_error = point.gm_id / (gm / id) - 1.0;
        assert!(
            id_error.abs() <= 0.01 && gm_id_error.abs() <= 0.01,
            "{kind} L {length} nm at {vgs}, {vds}, {vsb} V: id_w off by {:.3} %, gm/ID by {:.3} %",
            100.0 * id_error,
            100.0 * gm_id_error
        );
    }
}

#[test]
fn zero_drain_conductance_agrees_with_ngspice_within_two_percent() {
    // halfway between grid values of vgs, in weak and moderate inversion
    let cases = [
        ("tt", MosKind::Pfet, vec![(500, 0.69, 0.0), (500, 0.81, 0.0)]),
        ("ss", MosKind::Nfet, vec![(1000, 0.45, 0.2)]),
    ];
    for (corner, kind, biases) in cases {
        let table = load(&gmid::table_name(kind, corner));
        let points: Vec<_> = biases
            .iter()
            .map(|&(length, vgs, vsb)| (kind, length, vgs, 0.0, vsb))
            .collect();
        let measured = ngspice_points(&format!("lut-g0-{corner}"), &points, table.corner());
        for ((length, vgs, vsb), [_, _, gds]) in biases.into_iter().zip(measured) {
            let g0 = table.at(length, vgs, gmid::VDS.first(), vsb).unwrap().g0_w * gmid::WIDTH_UM;
            let error = g0 / gds - 1.0;
            assert!(
                error.abs() <= 0.02,
                "{kind} L {length} nm at {corner}, {vgs} V, vsb {vsb} V: g0 {g0:.4e} S against {gds:.4e} S, off by {:.3} %",
                100.0 * error
            );
        }
    }
}

/// The table text with one column taken out of its column line and its rows.
fn without_column(lines: &[&str], column: &str) -> String {
    let position = lines
        .iter()
        .find(|line| !line.starts_with('#'))
        .and_then(|names| names.split('\t').position(|name| name == column))
        .unwrap();
    let kept: Vec<String> = lines
        .iter()
        .map(|line| match line.starts_with('#') {
            true => line.to_string(),
            false => {
                let mut fields: Vec<&str> = line.split('\t').collect();
                fields.remove(position);
                fields.join("\t")
            }
        })
        .collect();
    kept.join("\n")
}

/// The table text with one field of one line replaced.
fn with_field(lines: &[&str], line: usize, position: usize, value: &str) -> String {
    let mut changed: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    let mut fields: Vec<&str> = lines[line].split('\t').collect();
    fields[position] = value;
    changed[line] = fields.join("\t");
    changed.join("\n")
}

#[test]
fn damaged_tables_fail_to_load_naming_the_fault() {
    let text = fs::read_to_string(built("nfet_01v8_tt.tsv")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let folder = scratch("lut-damaged");
    fs::create_dir_all(&folder).unwrap();

    let truncated = &lines[..lines.len() - 10];
    let g0_w = gmid::COLUMNS.iter().position(|&column| column == "g0_w").unwrap();

    let cases = [
        (
            "missing-column",
            without_column(&lines, "cdd_w"),
            "line 6: column 'cdd_w' is missing".to_string(),
        ),
        (
            "missing-g0",
            without_column(&lines, "g0_w"),
            "line 6: column 'g0_w' is missing".to_string(),
        ),
        (
            "truncated",
            truncated.join("\n"),
            "holds 262590 of the 262600 grid points".to_string(),
        ),
        (
            "garbled",
            with_field(&lines, 1000, 5, "2.6e1.5"),
            "line 1001: gm_id '2.6e1.5' is not a number".to_string(),
        ),
        (
            "garbled-g0",
            with_field(&lines, 2000, g0_w, "1.8e-0.7"),
            "line 2001: g0_w '1.8e-0.7' is not a number".to_string(),
        ),
        (
            "zero-g0",
            with_field(&lines, 3000, g0_w, "0.000000e0"),
            "line 3001: g0_w 0 is not positive".to_string(),
        ),
        (
            "negative-g0",
            with_field(&lines, 3001, g0_w, "-1.8e-7"),
            "line 3002: g0_w -0.00000018 is not positive".to_string(),
        ),
        (
            "infinite-g0",
            with_field(&lines, 3002, g0_w, "inf"),
            "line 3003: g0_w is inf, not a finite number".to_string(),
        ),
        ("empty", String::new(), "is empty".to_string()),
    ];
    for (name, content, says) in cases {
        let path = folder.join(format!("{name}.tsv"));
        fs::write(&path, content).unwrap();
        let error = Table::load(&path).unwrap_err().to_string();
        assert!(error.contains(&says), "{name}: {error}");
    }
    let error = Table::load(&folder.join("absent.tsv")).unwrap_err().to_string();
    assert!(error.contains("absent.tsv: cannot be read"), "{error}");
}

#[test]
fn the_run_checker_refuses_a_garbled_ngspice_run() {
    let log = "Circuit: * gm/ID sweeps\nError: no such vector @m.xm0.msky130_fd_pr__nfet_01v8[gm]\nngspice-45 done\n";
    let error = gmid::check_log(Path::new("run/ngspice.log"), log)
        .unwrap_err()
        .to_string();
    assert_eq!(
        error,
        "run/ngspice.log: line 2: Error: no such vector @m.xm0.msky130_fd_pr__nfet_01v8[gm]"
    );

    // the runner keeps no raw sweep, so one is made here from the tool's own deck
    let folder = scratch("lut-raw");
    let kit = gmid::Kit::from_env().unwrap();
    let typical = project_corners()
        .into_iter()
        .find(|corner| corner.name == "tt")
        .unwrap();
    common::ngspice(&folder, &gmid::deck(MosKind::Nfet, &typical, &kit));
    let path = folder.join("vsb3.txt");
    let text = fs::read_to_string(&path).unwrap();
    gmid::read_sweep(MosKind::Nfet, 3, &path, &text).unwrap();
    let error = gmid::read_sweep(MosKind::Nfet, 4, &path, &text)
        .unwrap_err()
        .to_string();
    assert!(error.contains("line 2: v(b) is -0.3 V, expected -0.4 V"), "{error}");

    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let missing_row = [&lines[..500], &lines[501..]].concat().join("\n");
    let error = gmid::read_sweep(MosKind::Nfet, 3, &path, &missing_row)
        .unwrap_err()
        .to_string();
    assert!(error.contains("line 501: v(g)"), "{error}");

    let id_column = lines[0]
        .split_whitespace()
        .position(|name| name == "@m.xm2.msky130_fd_pr__nfet_01v8[id]")
        .unwrap();
    let mut fields: Vec<String> = lines[7].split_whitespace().map(str::to_string).collect();
    fields[id_column] = format!("-{}", fields[id_column]);
    lines[7] = fields.join(" ");
    let error = gmid::read_sweep(MosKind::Nfet, 3, &path, &lines.join("\n"))
        .unwrap_err()
        .to_string();
    assert!(
        error.contains("line 8: id of xm2 (L 2 um)") && error.contains("wrong sign"),
        "{error}"
    );

    let path = folder.join("vsb3_g0.txt");
    let text = fs::read_to_string(&path).unwrap();
    gmid::read_zero_drain(MosKind::Nfet, 3, &path, &text).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let gds_column = lines[0]
        .split_whitespace()
        .position(|name| name == "@m.xm3.msky130_fd_pr__nfet_01v8[gds]")
        .unwrap();
    let with_value = |line: usize, column: usize, value: &str| {
        let mut changed: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
        let mut fields: Vec<&str> = lines[line].split_whitespace().collect();
        fields[column] = value;
        changed[line] = fields.join(" ");
        changed.join("\n")
    };
    let cases = [
        (
            "wrong header",
            with_value(0, 2, "v(d)"),
            "vsb3_g0.txt: line 1: column 3 is 'v(d)', expected 'v(b)'",
        ),
        (
            "missing row",
            [&lines[..40], &lines[41..]].concat().join("\n"),
            "vsb3_g0.txt: line 41: v(g) is 0.8 V, expected 0.78 V",
        ),
        (
            "short",
            lines[..lines.len() - 1].join("\n"),
            "vsb3_g0.txt: has 100 rows, expected 101 VGS",
        ),
        (
            "off-grid gate",
            with_value(12, 1, "0.2215"),
            "vsb3_g0.txt: line 13: v(g) is 0.2215 V, expected 0.22 V",
        ),
        (
            "non-finite gds",
            with_value(30, gds_column, "nan"),
            "vsb3_g0.txt: line 31: @m.xm3.msky130_fd_pr__nfet_01v8[gds] is nan, not a finite number",
        ),
        (
            "zero gds",
            with_value(50, gds_column, "0.0000000e+00"),
            "vsb3_g0.txt: line 51: gds of xm3 (L 4 um) is 0 S, not positive",
        ),
        (
            "negative gds",
            with_value(51, gds_column, "-2.5e-09"),
            "vsb3_g0.txt: line 52: gds of xm3 (L 4 um) is -0.0000000025 S, not positive",
        ),
    ];
    for (name, content, says) in cases {
        let error = gmid::read_zero_drain(MosKind::Nfet, 3, &path, &content)
            .unwrap_err()
            .to_string();
        assert!(error.ends_with(says), "{name}: {error}");
    }
    let error = gmid::read_zero_drain(MosKind::Nfet, 2, &path, &text)
        .unwrap_err()
        .to_string();
    assert!(error.ends_with("line 2: v(b) is -0.3 V, expected -0.2 V"), "{error}");
}

#[test]
fn corners_come_from_the_limits_file() {
    let corners = project_corners();
    let found: Vec<(&str, &str, f64, f64)> = corners
        .iter()
        .map(|corner| (corner.name.as_str(), corner.process.as_str(), corner.vdd, corner.temp))
        .collect();
    assert_eq!(
        found,
        [
            ("tt", "tt", 1.8, 27.0),
            ("ss", "ss", 1.62, 85.0),
            ("ff", "ff", 1.98, -40.0)
        ]
    );
    let spreads: Vec<CapSpread> = corners.iter().map(|corner| corner.cap).collect();
    assert_eq!(spreads, [CapSpread::Nominal, CapSpread::High, CapSpread::Low]);

    let folder = scratch("lut-corners");
    fs::create_dir_all(&folder).unwrap();
    let cases = [
        (
            "no-vdd",
            "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n",
            "corner tt: vdd missing",
        ),
        (
            "nokit",
            "[[corner]]\nname = \"tt\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 27\n",
            "process 'nokit' is not one of the kit's sections",
        ),
        (
            "cap",
            "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.62\ntemp = 85\ncap = \"hgih\"\n",
            "corner ss: cap '\"hgih\"' is not \"high\" or \"low\"",
        ),
    ];
    for (name, text, says) in cases {
        let path = folder.join(format!("{name}.toml"));
        fs::write(&path, text).unwrap();
        let error = corners::read(&path).unwrap_err().to_string();
        assert!(error.contains(says), "{name}: {error}");
    }
}

#[test]
fn the_library_holds_the_tables_of_the_limits_corners() {
    let mut corners = project_corners();
    let library = Library::load(&lut_folder(), &corners).unwrap_or_else(|error| panic!("{error}, run `make lut`"));
    let pfet = library.table(MosKind::Pfet, "ss");
    assert_eq!((pfet.kind(), pfet.corner().temp), (MosKind::Pfet, 85.0));
    assert!(pfet.kit().starts_with("sky130A open_pdks "));

    corners[0].temp = 30.0;
    let error = Library::load(&lut_folder(), &corners).unwrap_err().to_string();
    assert!(error.contains("temp 27', the limits give"), "{error}");
}

#[test]
fn bad_arguments_exit_with_2_and_write_nothing() {
    let cases = [
        ("jobs", vec!["--jobs", "0"], "--jobs 0"),
        (
            "limits",
            vec!["--limits", "signoff/absent.limits.toml"],
            "cannot be read",
        ),
    ];
    for (name, arguments, says) in cases {
        let out = scratch(&format!("lut-bad-{name}"));
        let result = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"))
            .arg("lut")
            .args(&arguments)
            .arg("--out")
            .arg(&out)
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .output()
            .expect("the binary runs");
        common::assert_refused(name, &result, 2, says, &out);
    }
}
