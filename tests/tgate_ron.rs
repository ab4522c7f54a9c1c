use std::path::{Path, PathBuf};

mod common;

use kabquadsizer::ron::{self, RonTable};

const LOAD_F: f64 = 1e-12;
const START_V: f64 = 0.895;
const STEP_V: f64 = 0.01;
const EDGE_S: f64 = 1e-9;
const RISE_S: f64 = 1e-12;

fn lut_folder() -> PathBuf {
    std::env::var_os("KABQUADSIZER_LUT")
        .map(PathBuf::from)
        .unwrap_or_else(|| common::crate_path("build/lut"))
}

/// A 10 mV step about mid-rail charges 1 pF through the committed tgate, whose gate capacitance
/// is a few fF. The time to 1 - 1/e of the step, over the capacitance, is its on-resistance.
#[test]
fn ron_table_agrees_with_an_rc_charge_through_the_tgate_at_tt_mid_rail() {
    let path = lut_folder().join(ron::table_name("tt"));
    let table = RonTable::load(&path).unwrap_or_else(|error| panic!("{error}, run `make lut` first"));
    let corner = table.corner().clone();
    let tabled = table.at(0.9).unwrap();

    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let end_v = START_V + STEP_V;
    let crossing_v = START_V + STEP_V * (1.0 - (-1.0f64).exp());
    let deck = [
        "* rc charge of 1 pF through the unit tgate".to_string(),
        format!(".lib {} {}", library.display(), corner.process),
        format!(".temp {}", corner.temp),
        format!(".include {}", common::crate_path("spice/tgate.spice").display()),
        format!("vdd vdd 0 dc {}", corner.vdd),
        format!("vg g 0 dc {}", corner.vdd),
        "vgb gb 0 dc 0".to_string(),
        format!("va a 0 pwl(0 {START_V} {EDGE_S} {START_V} {} {end_v})", EDGE_S + RISE_S),
        "xsw a c g gb vdd 0 tgate".to_string(),
        format!("cl c 0 {LOAD_F}"),
        ".control".to_string(),
        "set num_threads=1".to_string(),
        "tran 10p 200n".to_string(),
        format!("meas tran crossing when v(c)={crossing_v}"),
        ".endc".to_string(),
        ".end".to_string(),
    ]
    .join("\n")
        + "\n";
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tgate-ron-charge");
    let log = common::ngspice(&folder, &deck);
    let time_constant = common::value(&log, "crossing") - EDGE_S - RISE_S / 2.0;
    let charged = time_constant / LOAD_F;

    println!(
        "tt at 0.9 V: table {:.0} ohm, rc charge {:.0} ohm ({:+.2} %)",
        tabled,
        charged,
        100.0 * (charged / tabled - 1.0)
    );
    assert!(
        (charged / tabled - 1.0).abs() <= 0.2,
        "the table gives {tabled:.0} ohm at 0.9 V, the rc charge {charged:.0} ohm"
    );
}
