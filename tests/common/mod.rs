#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use kabquadsizer::gmid::{self, Library};
use kabquadsizer::ratios::cmfb::CmfbSizes;
use kabquadsizer::sizing::{self, Evaluation, Load, Requirements};
use kabquadsizer::spec::corners;
use kabquadsizer::spec::corners::Corner;
use kabquadsizer::{ratios, spec};

/// Holds that a command was refused with `status`, one error line that contains `says`, and
/// nothing written to `out`.
pub fn assert_refused(name: &str, result: &std::process::Output, status: i32, says: &str, out: &Path) {
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert_eq!(result.status.code(), Some(status), "{name}: {stderr}");
    assert_eq!(stderr.lines().count(), 1, "{name}: {stderr}");
    assert!(
        stderr.starts_with("error: ") && stderr.contains(says),
        "{name}: {stderr}"
    );
    assert!(!out.exists(), "{name}: {} was written", out.display());
}

pub fn crate_path(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

pub struct Setup {
    pub library: Library,
    pub corners: Vec<Corner>,
    pub loads: [Load; 2],
    pub unit: kabquadsizer::layout::mim::Mim,
    pub evaluation: Evaluation,
}

/// The default design sized once from the built tables, for every test of a binary.
pub fn setup() -> &'static Setup {
    static SETUP: OnceLock<Setup> = OnceLock::new();
    SETUP.get_or_init(|| {
        let lut = std::env::var_os("KABQUADSIZER_LUT")
            .map(PathBuf::from)
            .unwrap_or_else(|| crate_path("build/lut"));
        let corners = corners::read(&crate_path("signoff/biquad.limits.toml")).unwrap();
        let library = Library::load(&lut, &corners).unwrap_or_else(|error| panic!("{error}, run `make lut` first"));
        let spec = spec::read(&crate_path("designs/bp1k.toml")).unwrap();
        let design = ratios::search(&spec).unwrap();
        let loads = sizing::oa2_loads(&design, &spec.unit, &CmfbSizes::chosen());
        let evaluation = sizing::size(&library, &corners, &loads, &spec.unit, &Requirements::default())
            .unwrap_or_else(|error| panic!("{error}"));
        Setup {
            library,
            corners,
            loads,
            unit: spec.unit,
            evaluation,
        }
    })
}

/// One corner of the limits file, by name.
pub fn corner(name: &str) -> Corner {
    setup()
        .corners
        .iter()
        .find(|corner| corner.name == name)
        .unwrap_or_else(|| panic!("no corner {name}"))
        .clone()
}

/// Runs a deck in a fresh folder with one ngspice thread, and returns its log. A failed run, or a
/// log with an error line, fails the test.
pub fn ngspice(folder: &Path, deck: &str) -> String {
    let _ = fs::remove_dir_all(folder);
    fs::create_dir_all(folder).unwrap();
    fs::write(folder.join("deck.spice"), deck).unwrap();
    // the folder's own init keeps a user's ~/.spiceinit out, and sets the kit's compatibility mode
    fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\n").unwrap();
    let result = Command::new("ngspice")
        .args(["-b", "deck.spice"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let log = String::from_utf8_lossy(&result.stdout).to_string() + &String::from_utf8_lossy(&result.stderr);
    assert!(result.status.success(), "{log}");
    gmid::check_log(&folder.join("deck.spice"), &log).unwrap();
    log
}

/// A bench of benches/, or a variant of it, run by ngspice at one corner on the committed
/// netlists of `cells`, in a folder of its own.
pub fn bench(
    name: &str,
    cells: &[&str],
    corner: &Corner,
    variant: &str,
    edit: impl Fn(String) -> String,
    control: &str,
) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let bench = fs::read_to_string(crate_path(&format!("benches/{name}.sp"))).unwrap();
    let mut deck = edit(bench.replace("{vdd}", &corner.vdd.to_string()));
    let includes: String = cells
        .iter()
        .map(|cell| format!(".include {}\n", crate_path(&format!("spice/{cell}.spice")).display()))
        .collect();
    let models = format!(
        ".lib {} {}\n.temp {}\n{includes}.control\nset num_threads=1\n{control}\n.endc\n.end\n",
        library.display(),
        corner.process,
        corner.temp,
    );
    assert!(deck.contains("\n.end\n"), "benches/{name}.sp must end in .end");
    deck = deck.replace("\n.end\n", &format!("\n{models}"));

    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{variant}-{}", corner.name));
    ngspice(&folder, &deck)
}

/// The first figure that ngspice printed under `name`.
pub fn value(log: &str, name: &str) -> f64 {
    let line = log
        .lines()
        .find(|line| line.split_whitespace().next() == Some(name) && line.contains('='))
        .unwrap_or_else(|| panic!("ngspice printed no {name}: {log}"));
    line.split('=')
        .nth(1)
        .unwrap()
        .split_whitespace()
        .next()
        .unwrap()
        .parse()
        .unwrap_or_else(|_| panic!("{name} is not a number: {line}"))
}
