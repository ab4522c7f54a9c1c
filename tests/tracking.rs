use std::fs;
use std::path::{Path, PathBuf};

mod common;

use common::{corner, crate_path, setup, value};
use kabquadsizer::sizing::CornerFigures;
use kabquadsizer::spec::corners::Corner;

/// How far the product of the nulling resistance and gm6 in ngspice may lie from the sizing's.
const TOLERANCE: f64 = 0.10;

/// The weak-inversion slope factor of the hand estimate.
const SLOPE_FACTOR: f64 = 1.3;

/// Instances of one device of the ota's netlist: XNAME alone, or one per finger, XNAME_0, XNAME_1
/// and so on.
fn instances(netlist: &str, name: &str) -> Vec<String> {
    let whole = format!("X{name}");
    netlist
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter(|word| {
            word.strip_prefix(&whole).is_some_and(|rest| {
                rest.is_empty()
                    || rest
                        .strip_prefix('_')
                        .is_some_and(|index| !index.is_empty() && index.chars().all(|c| c.is_ascii_digit()))
            })
        })
        .map(|word| word.to_ascii_lowercase())
        .collect()
}

/// A sum over every finger of a device of one of its operating-point quantities.
fn sum(netlist: &str, name: &str, model: &str, quantity: &str) -> String {
    let found = instances(netlist, name);
    assert!(!found.is_empty(), "the netlist has no {name}");
    found
        .iter()
        .map(|instance| format!("@m.xdut.{instance}.msky130_fd_pr__{model}[{quantity}]"))
        .collect::<Vec<_>>()
        .join(" + ")
}

/// The ota bench's operating point on an ota netlist: the conductance of half a's nulling pfet at
/// zero drain voltage, gm of half a's output pfet, the replica's current and the output branch's.
struct Measured {
    nulling_ohm: f64,
    output_gm: f64,
    replica_a: f64,
    branch_a: f64,
}

fn measure(corner: &Corner, variant: &str, netlist: &str) -> Measured {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("tracking-{variant}-{}", corner.name));
    let bench = fs::read_to_string(crate_path("benches/ota.sp")).unwrap();
    let control = [
        "op".to_string(),
        format!("let conductance = {}", sum(netlist, "MZA", "pfet_01v8", "gds")),
        format!("let transconductance = {}", sum(netlist, "M5A", "pfet_01v8", "gm")),
        format!("let replica = {}", sum(netlist, "MRS", "nfet_01v8", "id")),
        format!("let branch = {}", sum(netlist, "M6A", "nfet_01v8", "id")),
        "print conductance transconductance replica branch".to_string(),
    ]
    .join("\n");
    // common::ngspice clears its own folder, so the netlist sits beside it
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    let path = folder.join("ota.spice");
    fs::write(&path, netlist).unwrap();
    let deck = bench.replace("{vdd}", &corner.vdd.to_string()).replace(
        "\n.end\n",
        &format!(
            "\n.lib {} {}\n.temp {}\n.include {}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n",
            library.display(),
            corner.process,
            corner.temp,
            path.display()
        ),
    );
    let log = common::ngspice(&folder.join("run"), &deck);
    Measured {
        nulling_ohm: 1.0 / value(&log, "conductance"),
        output_gm: value(&log, "transconductance"),
        replica_a: value(&log, "replica"),
        branch_a: value(&log, "branch"),
    }
}

/// The measured product against the sizing's at one corner.
fn tracks(name: &str, measured: f64, predicted: f64) -> Result<(), String> {
    let ratio = measured / predicted;
    if ratio.is_finite() && (ratio - 1.0).abs() <= TOLERANCE {
        Ok(())
    } else {
        Err(format!(
            "{name}: Rz gm6 is {measured:.3} in ngspice and {predicted:.3} in the sizing"
        ))
    }
}

fn sized(name: &str) -> &'static CornerFigures {
    setup()
        .evaluation
        .corners
        .iter()
        .find(|figures| figures.point.corner.name == name)
        .unwrap_or_else(|| panic!("no corner {name}"))
}

fn committed() -> String {
    fs::read_to_string(crate_path("spice/ota.spice")).unwrap()
}

#[test]
fn the_nulling_resistance_follows_the_output_stage_at_every_corner() {
    let netlist = committed();
    for name in ["tt", "ss", "ff"] {
        let found = measure(&corner(name), "committed", &netlist);
        let point = &sized(name).point;
        let measured = found.nulling_ohm * found.output_gm;
        let predicted = point.nulling_ohm * point.output.gm;
        eprintln!(
            "{name}: Rz {:.0} kohm, gm6 {:.3} uS, product {measured:.3} in ngspice; {:.0} kohm, {:.3} uS, {predicted:.3} sized",
            found.nulling_ohm / 1e3,
            found.output_gm * 1e6,
            point.nulling_ohm / 1e3,
            point.output.gm * 1e6
        );
        if let Err(error) = tracks(name, measured, predicted) {
            panic!("{error}");
        }
    }
}

#[test]
fn the_product_agrees_with_a_hand_estimate_at_tt() {
    // in weak inversion the nulling pfet conducts I_F / UT at zero drain voltage, where I_F is the
    // replica's current scaled by the widths, and gm6 is I6 / (n UT); so Rz gm6 is
    // (W_replica / W_nulling) (I6 / I_replica) / n
    let netlist = committed();
    let found = measure(&corner("tt"), "hand", &netlist);
    let sizes = &setup().evaluation.sizes;
    let widths = sizes.replica.nulling.width_um() / sizes.nulling.width_um();
    let hand = widths * found.branch_a / found.replica_a / SLOPE_FACTOR;
    let measured = found.nulling_ohm * found.output_gm;
    eprintln!("tt: Rz gm6 {measured:.3} in ngspice, {hand:.3} by hand");
    assert!(
        (measured / hand - 1.0).abs() <= 0.3,
        "Rz gm6 is {measured:.3} in ngspice and {hand:.3} by hand"
    );
}

#[test]
fn a_replica_with_twice_its_current_fails_the_comparison() {
    // a second sink finger beside the first doubles the replica's current
    let netlist = committed();
    let sinks = instances(&netlist, "MRS");
    assert_eq!(sinks.len(), 1, "the replica's sink is one finger");
    let sink = netlist
        .lines()
        .find(|line| line.split_whitespace().next().map(str::to_ascii_lowercase) == Some(sinks[0].clone()))
        .expect("the replica's sink")
        .to_string();
    let (name, rest) = sink.split_once(' ').expect("an instance line");
    let doubled = netlist.replace(&sink, &format!("{name}_0 {rest}\n{name}_1 {rest}"));
    assert_eq!(instances(&doubled, "MRS").len(), 2 * instances(&netlist, "MRS").len());
    let found = measure(&corner("tt"), "doubled", &doubled);
    assert!(found.replica_a > 1.8 * sized("tt").point.replica.current_a);
    let point = &sized("tt").point;
    let result = tracks(
        "tt",
        found.nulling_ohm * found.output_gm,
        point.nulling_ohm * point.output.gm,
    );
    assert!(result.is_err(), "twice the replica's current passed: {result:?}");
}

#[test]
fn the_comparison_fails_just_past_its_tolerance_and_on_a_missing_figure() {
    assert!(tracks("tt", 1.099, 1.0).is_ok());
    assert!(tracks("tt", 1.101, 1.0).is_err());
    assert!(tracks("tt", 0.901, 1.0).is_ok());
    assert!(tracks("tt", 0.899, 1.0).is_err());
    assert!(tracks("tt", f64::NAN, 1.0).is_err());
    assert!(tracks("tt", 1.0, 0.0).is_err());
}
