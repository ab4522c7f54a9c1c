use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;

use kabquadsizer::gmid::{self, Corner, Library, Table};
use kabquadsizer::layout::mos::MosKind;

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
    gmid::read_corners(&crate_path("signoff/biquad.limits.toml")).unwrap()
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

/// One device per bias point, so that a single ngspice run measures all of them.
fn ngspice_points(points: &[(MosKind, i64, f64, f64, f64)], corner: &Corner) -> Vec<(f64, f64)> {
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
        for quantity in ["id", "gm"] {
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

    let log = common::ngspice(&scratch("lut-points"), &(deck.join("\n") + "\n"));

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
            let id = value(&format!("@m.xm{index}.m{}[id]", kind.model()));
            let gm = value(&format!("@m.xm{index}.m{}[gm]", kind.model()));
            (id, gm)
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
    let measured = ngspice_points(&points, nfet.corner());
    for ((kind, length, vgs, vds, vsb), (id, gm)) in points.iter().zip(measured) {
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
fn damaged_tables_fail_to_load_naming_the_fault() {
    let text = fs::read_to_string(built("nfet_01v8_tt.tsv")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let folder = scratch("lut-damaged");
    fs::create_dir_all(&folder).unwrap();

    let without_cdd: Vec<String> = lines
        .iter()
        .map(|line| match line.starts_with('#') {
            true => line.to_string(),
            false => line.rsplit_once('\t').unwrap().0.to_string(),
        })
        .collect();
    let truncated = &lines[..lines.len() - 10];
    let mut garbled: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    let mut fields: Vec<&str> = lines[1000].split('\t').collect();
    fields[5] = "2.6e1.5";
    garbled[1000] = fields.join("\t");

    let cases = [
        (
            "missing-column",
            without_cdd.join("\n"),
            "column 'cdd_w' is missing".to_string(),
        ),
        (
            "truncated",
            truncated.join("\n"),
            "holds 262590 of the 262600 grid points".to_string(),
        ),
        (
            "garbled",
            garbled.join("\n"),
            "line 1001: gm_id '2.6e1.5' is not a number".to_string(),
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
    ];
    for (name, text, says) in cases {
        let path = folder.join(format!("{name}.toml"));
        fs::write(&path, text).unwrap();
        let error = gmid::read_corners(&path).unwrap_err().to_string();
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
