use std::path::PathBuf;

mod common;

use common::{corner, crate_path, setup};
use kabquadsizer::gmid::Library;
use kabquadsizer::ratios::cmfb::CmfbSizes;
use kabquadsizer::sizing::{self, switches, Evaluation, Requirements};
use kabquadsizer::spec::corners::{self, Corner};
use kabquadsizer::tech::CapSpread;
use kabquadsizer::{ratios, ron, spec};

fn figures<'a>(evaluation: &'a Evaluation, corner: &str) -> &'a sizing::CornerFigures {
    evaluation
        .corners
        .iter()
        .find(|figures| figures.point.corner.name == corner)
        .unwrap()
}

fn decibels(gain: f64) -> f64 {
    20.0 * gain.log10()
}

fn misses_of(evaluation: &Evaluation, requirements: &Requirements, requirement: &str) -> Vec<String> {
    sizing::check(evaluation, requirements)
        .into_iter()
        .filter(|miss| miss.requirement == requirement)
        .map(|miss| miss.corner)
        .collect()
}

#[test]
fn the_default_design_meets_every_requirement() {
    let setup = setup();
    let misses = sizing::check(&setup.evaluation, &Requirements::default());
    assert!(misses.is_empty(), "{misses:?}");
    assert_eq!(setup.evaluation.corners.len(), 3);
}

#[test]
fn the_gain_check_fails_just_past_its_limit() {
    let setup = setup();
    let lowest = sizing::least(setup.evaluation.corners.iter().map(|figures| figures.point.gain()));
    let corner = setup
        .evaluation
        .corners
        .iter()
        .find(|figures| figures.point.gain() == lowest)
        .unwrap()
        .point
        .corner
        .name
        .clone();
    let above = Requirements {
        gain: lowest * 1.001,
        ..Requirements::default()
    };
    assert_eq!(misses_of(&setup.evaluation, &above, "gain"), vec![corner]);
    let below = Requirements {
        gain: lowest * 0.999,
        ..Requirements::default()
    };
    assert!(misses_of(&setup.evaluation, &below, "gain").is_empty());
}

#[test]
fn the_swing_check_fails_just_past_its_limit() {
    let setup = setup();
    let largest = figures(&setup.evaluation, "ss").largest_swing;
    for (swing, fails) in [(largest + 0.003, true), (largest - 0.003, false)] {
        let requirements = Requirements {
            swing,
            ..Requirements::default()
        };
        let evaluation = sizing::evaluate(
            &setup.library,
            &setup.corners,
            &setup.evaluation.sizes,
            &setup.loads,
            &requirements,
        )
        .unwrap();
        let misses = misses_of(&evaluation, &requirements, "swing");
        assert_eq!(misses.contains(&"ss".to_string()), fails, "±{swing} V: {misses:?}");
    }
}

#[test]
fn the_current_checks_fail_just_past_their_limits() {
    let setup = setup();
    let branch = sizing::least(setup.evaluation.corners.iter().map(|f| -f.point.output.id));
    let supply = sizing::least(setup.evaluation.corners.iter().map(|f| -f.point.supply_a));
    let tight = Requirements {
        branch_a: -branch * 0.999,
        budget_a: -supply * 0.999,
        ..Requirements::default()
    };
    assert!(!misses_of(&setup.evaluation, &tight, "output branch current").is_empty());
    assert!(!misses_of(&setup.evaluation, &tight, "current budget").is_empty());
    let loose = Requirements {
        branch_a: -branch * 1.001,
        budget_a: -supply * 1.001,
        ..Requirements::default()
    };
    assert!(misses_of(&setup.evaluation, &loose, "output branch current").is_empty());
    assert!(misses_of(&setup.evaluation, &loose, "current budget").is_empty());
}

#[test]
fn the_bias_and_supply_checks_fail_just_past_their_limits_at_the_corner_that_draws_most() {
    let setup = setup();
    let supplies: Vec<_> = setup.evaluation.corners.iter().map(|f| f.supply.unwrap()).collect();
    let most = |value: &dyn Fn(&kabquadsizer::sizing::bias::Supply) -> f64| {
        -sizing::least(supplies.iter().map(|supply| -value(supply)))
    };
    let bias = most(&|supply| supply.bias_a());
    let total = most(&|supply| supply.total_a());
    let hungriest = |value: f64, of: &dyn Fn(&kabquadsizer::sizing::bias::Supply) -> f64| {
        setup
            .evaluation
            .corners
            .iter()
            .filter(|f| of(&f.supply.unwrap()) > value)
            .map(|f| f.point.corner.name.clone())
            .collect::<Vec<_>>()
    };
    let tight = Requirements {
        bias_budget_a: bias * 0.999,
        supply_limit_a: total * 0.999,
        ..Requirements::default()
    };
    assert_eq!(
        misses_of(&setup.evaluation, &tight, "bias budget"),
        hungriest(bias * 0.999, &|supply| supply.bias_a())
    );
    assert_eq!(
        misses_of(&setup.evaluation, &tight, "analog supply"),
        hungriest(total * 0.999, &|supply| supply.total_a())
    );
    let loose = Requirements {
        bias_budget_a: bias * 1.001,
        supply_limit_a: total * 1.001,
        ..Requirements::default()
    };
    assert!(misses_of(&setup.evaluation, &loose, "bias budget").is_empty());
    assert!(misses_of(&setup.evaluation, &loose, "analog supply").is_empty());
}

#[test]
fn an_unmet_requirement_is_named() {
    let setup = setup();
    let requirements = Requirements {
        swing: 0.7,
        ..Requirements::default()
    };
    let error = sizing::size(&setup.library, &setup.corners, &setup.loads, &setup.unit, &requirements)
        .unwrap_err()
        .to_string();
    assert!(error.contains("swing at ss"), "{error}");
}

#[test]
fn missing_tables_fail_to_load() {
    let corners = corners::read(&crate_path("signoff/biquad.limits.toml")).unwrap();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("no-tables");
    let error = Library::load(&folder, &corners).unwrap_err().to_string();
    assert!(error.contains("nfet_01v8_tt.tsv: cannot be read"), "{error}");
}

/// The ota bench, or a variant of it, run by ngspice on the committed netlist at one corner.
fn bench_run(corner: &Corner, name: &str, edit: impl Fn(String) -> String, control: &str) -> String {
    common::bench("ota", &["ota"], corner, name, edit, control)
}

#[test]
fn predicted_gain_agrees_with_the_ota_bench_at_tt() {
    let typical = corner("tt");
    let log = bench_run(
        &typical,
        "gain",
        |deck| deck,
        "ac dec 20 0.01 100meg\nmeas ac dc_gain_db find vdb(vd) at=0.1",
    );
    let measured = 10f64.powf(common::value(&log, "dc_gain_db") / 20.0);
    let predicted = figures(&setup().evaluation, "tt").point.gain();
    let ratio = measured / predicted;
    eprintln!(
        "tt dc gain: ngspice {:.2} dB, predicted {:.2} dB",
        20.0 * measured.log10(),
        20.0 * predicted.log10()
    );
    assert!(
        (0.8..=1.2).contains(&ratio),
        "measured {measured:.0}, predicted {predicted:.0}"
    );
}

#[test]
fn swing_gain_and_supply_agree_with_ngspice_at_ss() {
    let slow = corner("ss");
    let swing = Requirements::default().swing;
    let log = bench_run(
        &slow,
        "swing",
        |deck| {
            deck.replace(
                "ediff vd 0 outp outn 1",
                &format!("ediff vd 0 vol='v(outp) - v(outn) - {}'", 2.0 * swing),
            )
        },
        "op\nprint i(vdda)\nac dec 20 0.01 100meg\nmeas ac dc_gain_db find vdb(vd) at=0.1",
    );
    let ss = figures(&setup().evaluation, "ss");
    let measured_db = common::value(&log, "dc_gain_db");
    let predicted_db = decibels(ss.swing_gain);
    eprintln!("ss gain at ±{swing} V: ngspice {measured_db:.2} dB, predicted {predicted_db:.2} dB");
    assert!(
        (measured_db - predicted_db).abs() <= 1.5,
        "at ±{swing} V: measured {measured_db:.2} dB, predicted {predicted_db:.2} dB"
    );

    // the bench's tail reference draws its 0.1 uA from vdda too
    let measured_a = -common::value(&log, "i(vdda)") - Requirements::default().ibias_a;
    let predicted_a = ss.point.supply_a;
    eprintln!(
        "ss supply: ngspice {:.4} uA, predicted {:.4} uA",
        measured_a * 1e6,
        predicted_a * 1e6
    );
    assert!(
        (measured_a / predicted_a - 1.0).abs() <= 0.05,
        "measured {measured_a:.4e} A, predicted {predicted_a:.4e} A"
    );
}

#[test]
fn loop_figures_agree_with_ngspice_at_every_corner() {
    for name in ["tt", "ss", "ff"] {
        let at = corner(name);
        // the kit's plain sections hold the capacitors nominal, so the model is taken there too
        let mut point = figures(&setup().evaluation, name).point.clone();
        point.corner.cap = CapSpread::Nominal;
        let sizes = &setup().evaluation.sizes;
        for load in setup().loads.iter() {
            let predicted = &sizing::loop_figures(&point, sizes, load);
            let log = bench_run(
            &at,
            &format!("loop{}", load.phase),
            |deck| {
                deck.replace(
                    "xdut inp",
                    &format!("cla outp 0 {0}f\nclb outn 0 {0}f\nxdut inp", load.load_ff),
                )
            },
            &format!(
                "ac dec 50 0.01 100meg\nlet lg = {}*(v(outp)-v(outn))\nlet lgdb = db(lg)\nlet lph = 180/pi*cph(lg)\nmeas ac unity_hz when lgdb=0\nmeas ac crossing_deg find lph when lgdb=0",
                load.feedback
            ),
        );
            let unity = common::value(&log, "unity_hz");
            let margin = 180.0 + common::value(&log, "crossing_deg");
            eprintln!(
                "{name} phase {}: ngspice {:.1} kHz {margin:.1} deg, predicted {:.1} kHz {:.1} deg",
                load.phase,
                unity / 1e3,
                predicted.unity_hz / 1e3,
                predicted.phase_margin_deg
            );
            assert!(
                (unity / predicted.unity_hz - 1.0).abs() <= 0.15,
                "{name} phase {}: unity-gain {unity:.0} Hz, predicted {:.0} Hz",
                load.phase,
                predicted.unity_hz
            );
            assert!(
                (margin - predicted.phase_margin_deg).abs() <= 6.0,
                "{name} phase {}: margin {margin:.1} deg, predicted {:.1} deg",
                load.phase,
                predicted.phase_margin_deg
            );
        }
    }
}

#[test]
fn the_whole_circuit_gain_at_no_swing_equals_the_product_of_the_stages() {
    let setup = setup();
    for figures in &setup.evaluation.corners {
        let whole = sizing::gain_at_swing(
            &setup.library,
            &figures.point,
            &setup.evaluation.sizes,
            &Requirements::default(),
            0.0,
        )
        .unwrap();
        let product = figures.point.gain();
        assert!(
            (whole / product - 1.0).abs() < 0.02,
            "{}: whole circuit {whole:.0}, product {product:.0}",
            figures.point.corner.name
        );
    }
}

#[test]
fn a_large_unit_gets_the_fewest_fingers_that_settle_in_a_phase() {
    let spec = spec::read(&crate_path("tests/cases/bp1k_unit30.toml")).unwrap();
    let design = ratios::search(&spec).unwrap();
    let corners = corners::read(&crate_path("signoff/biquad.limits.toml")).unwrap();
    let tables = ron::load_all(&crate_path("build/lut"), &corners).unwrap();
    let capacitors = switches::switched_capacitors(&design, &CmfbSizes::chosen());
    let sized = switches::size(
        &capacitors,
        &spec.unit,
        &tables,
        spec.clock_hz,
        &Requirements::default(),
    )
    .unwrap();
    let c6 = sized.switch("C6").unwrap();
    // 11 units of 1818 fF need more than one unit tgate, and one fewer finger would not settle
    assert!(c6.fingers > 1, "{c6:?}");
    let fingers = f64::from(c6.fingers);
    assert!(
        c6.settle_s <= sized.phase_s && c6.settle_s * fingers / (fingers - 1.0) > sized.phase_s,
        "{c6:?}"
    );
    assert_eq!(c6.nfet_width_nm(), 420 * i64::from(c6.fingers));
    assert_eq!(sized.switch("C7").unwrap().fingers, 1);
}
