mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::Command;
use std::sync::OnceLock;

use kabquadsizer::cells::{self, CellParams};
use kabquadsizer::layout::Cell;
use kabquadsizer::ratios::cmfb::CmfbSizes;
use kabquadsizer::ratios::{self, Design};
use kabquadsizer::sizing::network::Network;
use kabquadsizer::sizing::predictions::{self, CornerPredictions, Parasitics};
use kabquadsizer::sizing::settling;
use kabquadsizer::spec;
use kabquadsizer::tech::CapSpread;

struct Predicted {
    design: Design,
    ota: Cell,
    cmfb: Cell,
    parasitics: Parasitics,
    networks: [Network; 2],
    corners: Vec<CornerPredictions>,
}

fn predicted() -> &'static Predicted {
    static PREDICTED: OnceLock<Predicted> = OnceLock::new();
    PREDICTED.get_or_init(|| {
        let setup = common::setup();
        let spec = spec::read(&common::crate_path("designs/bp1k.toml")).unwrap();
        let design = ratios::search(&spec).unwrap();
        let ota = cells::ota(&setup.evaluation.sizes).unwrap().layout.unwrap();
        let cmfb = cells::cmfb(&CmfbSizes::chosen(), &CellParams::default())
            .unwrap()
            .layout
            .unwrap();
        let parasitics = Parasitics::from_cells(&spec.unit, &ota, &cmfb).unwrap();
        let networks_at = |spread| {
            predictions::networks(
                &design,
                &setup.evaluation.sizes,
                &CmfbSizes::chosen(),
                &parasitics,
                spread,
            )
        };
        let networks = networks_at(CapSpread::Nominal);
        let corners = predictions::predict(&setup.library, &setup.evaluation, networks_at, 0.9).unwrap();
        Predicted {
            design,
            ota,
            cmfb,
            parasitics,
            networks,
            corners,
        }
    })
}

fn at(name: &str) -> (&'static CornerPredictions, &'static kabquadsizer::sizing::CornerFigures) {
    let predictions = predicted().corners.iter().find(|corner| corner.corner == name).unwrap();
    let figures = common::setup()
        .evaluation
        .corners
        .iter()
        .find(|figures| figures.point.corner.name == name)
        .unwrap();
    (predictions, figures)
}

#[test]
fn dc_loop_gain_is_the_ota_gain_times_the_feedback_factor() {
    for name in ["tt", "ss", "ff"] {
        let (predictions, figures) = at(name);
        let hand = figures.point.gain() * predictions.feedback[1];
        let found = predictions.loop_gain;
        assert!((found / hand - 1.0).abs() < 0.02, "{name}: {found} against {hand}");
    }
    // C2 over C2, C7, C8, the top plates, the input wiring and the pair's gates, by hand at tt
    let p = &predicted().parasitics;
    let (predictions, figures) = at("tt");
    let unit = 53.045 + p.unit.plate_ff;
    let c2 = 80.0 * unit;
    let rest = 2.0 * unit + 82.0 * p.unit.top_ff + p.ota_input_ff + figures.point.input.cgg * 1e15;
    let hand = c2 / (c2 + rest);
    assert!(
        (predictions.feedback[1] - hand).abs() < 1e-3,
        "{} against {hand}",
        predictions.feedback[1]
    );
}

#[test]
fn unity_gain_frequency_is_near_the_hand_estimate() {
    // beta gm1 / (s Cc) with the nulling zero at 1 / (Cc (Rz - 1/gm2)) and the output pole at
    // gm2 / CL, by hand. At ss the zero lies far below the crossing, where this form reads high.
    let sizes = &common::setup().evaluation.sizes;
    for name in ["tt", "ff"] {
        let (predictions, figures) = at(name);
        let point = &figures.point;
        let miller = sizes.miller_ff() * 1e-15 + predicted().networks[1].miller_plate;
        let zero = 1.0 / (2.0 * PI * miller * (point.nulling_ohm - 1.0 / point.output.gm));
        let pole = point.output.gm / (2.0 * PI * predictions.load_f[1]);
        let magnitude = |hz: f64| {
            predictions.feedback[1] * point.input.gm / (2.0 * PI * hz * miller) * (1.0 + (hz / zero).powi(2)).sqrt()
                / (1.0 + (hz / pole).powi(2)).sqrt()
        };
        let (mut low, mut high) = (1e3f64, 1e8f64);
        for _ in 0..60 {
            let middle = (low * high).sqrt();
            if magnitude(middle) > 1.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let ratio = predictions.loop_ugf_hz / low;
        assert!(
            (0.75..1.25).contains(&ratio),
            "{name}: {} Hz against {low} Hz",
            predictions.loop_ugf_hz
        );
    }
}

#[test]
fn the_lower_margin_of_the_two_phases_is_reported() {
    let mut corner = predicted().corners[0].clone();
    corner.phase_margin_deg = [58.0, 62.0];
    assert_eq!(corner.lower_phase_margin(), 58.0);
    corner.phase_margin_deg = [62.0, 58.0];
    assert_eq!(corner.lower_phase_margin(), 58.0);
    let written = predictions::predictions_toml("bp1k", &predicted().parasitics, &[corner]);
    assert!(written.contains("pm_phase1_deg = 62.00\n"), "{written}");
    assert!(written.contains("pm_phase2_deg = 58.00\n"), "{written}");
    assert!(written.contains("pm_deg = 58.00\n"), "{written}");
}

#[test]
fn phase_one_carries_c6_and_phase_two_the_dump() {
    let [phase1, phase2] = predicted().networks;
    let unit = 53.045 + predicted().parasitics.unit.plate_ff;
    let bottom = predicted().parasitics.unit.bottom_ff;
    let c6 = 11.0 * (unit + bottom) * 1e-15;
    assert!((phase1.output - phase2.output - c6).abs() < 1e-18);
    assert!((phase2.gate - phase1.gate - 2.0 * (unit + predicted().parasitics.unit.top_ff) * 1e-15).abs() < 1e-18);
    assert_eq!(phase1.dump, 0.0);
    assert!((phase2.dump - 2.0 * unit * 1e-15).abs() < 1e-18);
    // Cr leaves the output in phase 1
    assert!((phase2.sense - phase1.sense - unit * 1e-15).abs() < 1e-18);
    let _ = &predicted().design;
}

#[test]
fn a_small_step_settles_near_a_single_pole_loop() {
    // far below the slewing range a single-pole loop settles to 0.1 % in ln(1000) time constants of
    // its crossover; the doublet of the nulling zero and the output pole they cancel only in part
    // adds to that, by a fifth at the corners of bp1k (3.65 against 3.00 us at tt)
    for name in ["tt", "ss", "ff"] {
        let (predictions, _) = at(name);
        let found = predictions.small_step_settling_s;
        let hand = 1000f64.ln() / (2.0 * PI * predictions.loop_ugf_hz);
        let ratio = found / hand;
        eprintln!(
            "{name}: small step {:.2} us, single pole {:.2} us",
            found * 1e6,
            hand * 1e6
        );
        assert!((0.9..1.5).contains(&ratio), "{name}: {found} s against {hand} s");
        // the full step slews first, so it takes longer
        assert!(predictions.settling_s > 1.2 * found, "{name}");
    }
}

#[test]
fn settling_refuses_a_network_without_a_dump() {
    let setup = common::setup();
    let figures = &setup.evaluation.corners[0];
    let result = settling::settling_time(
        &setup.library,
        &figures.point,
        &setup.evaluation.sizes,
        &predicted().networks[0],
        0.9,
        0.4,
    );
    assert!(result.unwrap_err().0.contains("dumps no charge"));
}

#[test]
fn wiring_needs_every_net_that_the_model_uses() {
    let empty = Cell::new("ota");
    let unit = common::setup().unit;
    let error = Parasitics::from_cells(&unit, &empty, &predicted().cmfb).unwrap_err();
    assert!(error.0.contains("ota: no wiring drawn on net outp"), "{error}");
    let error = Parasitics::from_cells(&unit, &predicted().ota, &empty).unwrap_err();
    assert!(error.0.contains("no wiring drawn on net outp"), "{error}");
}

/// Capacitors of an extracted netlist between each pair of nets, in fF, either order.
fn extracted_caps(path: &PathBuf) -> BTreeMap<(String, String), f64> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let mut caps = BTreeMap::new();
    for line in text.lines().filter(|line| line.starts_with('C')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words.len(), 4, "{line}");
        let value: f64 = words[3].parse().unwrap_or_else(|_| panic!("{line}"));
        let mut pair = [words[1].to_string(), words[2].to_string()];
        pair.sort();
        *caps.entry((pair[0].clone(), pair[1].clone())).or_default() += value * 1e15;
    }
    caps
}

fn between(caps: &BTreeMap<(String, String), f64>, net: &str, others: &[&str]) -> f64 {
    caps.iter()
        .filter(|((a, b), _)| (a == net && others.contains(&b.as_str())) || (b == net && others.contains(&a.as_str())))
        .map(|(_, value)| value)
        .sum()
}

#[test]
fn wiring_estimates_agree_with_magic_extraction() {
    // Magic extracts the built layouts of the three cells into a folder of this test
    let scratch = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("predictions-extract");
    let _ = std::fs::remove_dir_all(&scratch);
    let result = Command::new("signoff")
        .args([
            "extract",
            "signoff/biquad.toml",
            "mimunit",
            "ota",
            "cmfb",
            "-j",
            "1",
            "--out",
        ])
        .arg(scratch.join("report"))
        .arg("--to")
        .arg(scratch.join("cells"))
        .current_dir(common::crate_path(""))
        .output()
        .expect("signoff must be on PATH");
    assert!(
        result.status.success(),
        "signoff extract failed (run `make views` first): {}{}",
        String::from_utf8_lossy(&result.stdout),
        String::from_utf8_lossy(&result.stderr)
    );
    let p = &predicted().parasitics;
    let close = |name: &str, found: f64, extracted: f64, tolerance: f64| {
        assert!(
            (found / extracted - 1.0).abs() < tolerance,
            "{name}: estimate {found} fF, extraction {extracted} fF"
        );
    };

    // the unit: plates, bottom and top to the substrate
    let unit = extracted_caps(&scratch.join("cells/mimunit.spice"));
    let substrate = ["untied_substrate", "vssa", "0"];
    close("plate fringe", p.unit.plate_ff, between(&unit, "top", &["bot"]), 0.05);
    close(
        "bottom plate",
        p.unit.bottom_ff,
        between(&unit, "bot", &substrate),
        0.05,
    );
    close("top plate", p.unit.top_ff, between(&unit, "top", &substrate), 0.05);

    // ota nets to the supplies and the bias, which are AC grounds
    let ota = extracted_caps(&scratch.join("cells/ota.spice"));
    let grounds = ["vssa", "vdda", "vbn", "0"];
    close("ota outp", p.ota_output_ff, between(&ota, "outp", &grounds), 0.3);
    close("ota xa", p.ota_first_ff, between(&ota, "xa", &grounds), 0.3);
    let cmfb = extracted_caps(&scratch.join("cells/cmfb.spice"));
    let extracted = between(&cmfb, "outp", &["vssa", "vdda", "vcm", "vbcm", "0"]);
    close("cmfb outp", p.cmfb_output_ff, extracted, 0.5);
}

#[test]
fn common_mode_dc_gain_is_the_sink_gain_times_the_sense_divider() {
    let setup = common::setup();
    let network = &predicted().networks[1];
    for figures in &setup.evaluation.corners {
        let point = &figures.point;
        let sink = &point.sink;
        let divider = (network.sense + sink.cgd) / (network.sense + network.control + sink.cgg);
        let hand = sink.gm / (point.output.gds + sink.gds) * divider;
        let found = predictions::common_mode_loop_gain(point, &setup.evaluation.sizes, network, 1e-3);
        assert!(
            (found.re / hand - 1.0).abs() < 0.01,
            "{}: {found:?} against {hand}",
            point.corner.name
        );
        assert!(found.im.abs() < 1e-3 * found.re);
    }
}

#[test]
fn the_predictions_file_holds_every_key_at_every_corner() {
    let text = predictions::predictions_toml("bp1k", &predicted().parasitics, &predicted().corners);
    let parsed: toml::Value = toml::from_str(&text).unwrap();
    assert_eq!(parsed["step_v"].as_float(), Some(0.4));
    assert_eq!(parsed["settle_fraction"].as_float(), Some(0.001));
    assert!(parsed["leaves_out"].as_array().unwrap().len() >= 3);
    for name in ["tt", "ss", "ff"] {
        let corner = &parsed["corner"][name];
        for key in [
            "loop_gain",
            "loop_ugf_khz",
            "pm_phase1_deg",
            "pm_phase2_deg",
            "pm_deg",
            "cm_pm_deg",
            "settling_us",
            "small_step_settling_us",
        ] {
            let value = corner[key].as_float().unwrap_or_else(|| panic!("{name}.{key}"));
            assert!(value.is_finite() && value > 0.0, "{name}.{key} = {value}");
        }
        let lower = corner["pm_phase1_deg"]
            .as_float()
            .unwrap()
            .min(corner["pm_phase2_deg"].as_float().unwrap());
        assert_eq!(corner["pm_deg"].as_float(), Some(lower));
    }
}

/// f0, Q and the gain at f0 of the response bench on the schematic, in the CI run on a fresh
/// clone of commit 84c2875 (doc/biquad.rst, Figures).
const RESPONSE_BENCH: [(&str, f64, f64, f64); 3] = [
    ("tt", 1000.58, 4.95979, -0.0651668),
    ("ss", 1000.23, 4.96275, -0.0568873),
    ("ff", 1000.54, 4.96351, -0.0570994),
];

/// The key under which signoff/pending lists the sign of Q's move from tt to ss as a miss.
const Q_SHIFT_MISS: &str = "sizer:block-q-shift";

fn blocks() -> &'static Vec<kabquadsizer::sizing::block::BlockPrediction> {
    static BLOCKS: OnceLock<Vec<kabquadsizer::sizing::block::BlockPrediction>> = OnceLock::new();
    BLOCKS.get_or_init(|| {
        let spec = spec::read(&common::crate_path("designs/bp1k.toml")).unwrap();
        let design = ratios::design(&spec).unwrap();
        let phase_s = kabquadsizer::sizing::switches::phase_s(spec.clock_hz);
        kabquadsizer::sizing::block::predict(&spec, &design, &common::setup().evaluation, phase_s).unwrap()
    })
}

fn block(name: &str) -> &'static kabquadsizer::sizing::block::BlockPrediction {
    blocks().iter().find(|block| block.corner == name).unwrap()
}

#[test]
fn the_block_predictions_agree_with_the_response_bench_at_every_corner() {
    for (corner, f0_hz, q, gain_db) in RESPONSE_BENCH {
        let predicted = block(corner);
        assert!(
            (predicted.f0_hz / f0_hz - 1.0).abs() < 1e-3,
            "{corner}: f0 {} against {f0_hz}",
            predicted.f0_hz
        );
        assert!(
            (predicted.q / q - 1.0).abs() < 2e-3,
            "{corner}: Q {} against {q}",
            predicted.q
        );
        assert!(
            (predicted.gain_db - gain_db).abs() < 0.02,
            "{corner}: gain {} against {gain_db}",
            predicted.gain_db
        );
    }
}

#[test]
fn the_block_predictions_move_from_tt_to_ss_as_the_bench_does() {
    let (tt, ss) = (block("tt"), block("ss"));
    let bench = |corner: &str| RESPONSE_BENCH.iter().find(|row| row.0 == corner).copied().unwrap();
    let (bench_tt, bench_ss) = (bench("tt"), bench("ss"));
    assert_eq!(
        (ss.f0_hz - tt.f0_hz).signum(),
        (bench_ss.1 - bench_tt.1).signum(),
        "f0 moves the other way"
    );

    // a listed miss must still miss, and a sign that agrees must not be listed
    let agrees = (ss.q - tt.q).signum() == (bench_ss.2 - bench_tt.2).signum();
    let pending = std::fs::read_to_string(common::crate_path("signoff/pending")).unwrap();
    let listed = pending
        .lines()
        .any(|line| line.split_whitespace().next() == Some(Q_SHIFT_MISS));
    assert_ne!(
        agrees, listed,
        "Q moves from {} to {} against the bench's {} to {}; listed: {listed}",
        tt.q, ss.q, bench_tt.2, bench_ss.2
    );
}

#[test]
fn the_block_draws_the_supply_of_the_sizing() {
    for figures in &common::setup().evaluation.corners {
        let predicted = block(&figures.point.corner.name);
        assert_eq!(predicted.supply_a, figures.supply.as_ref().unwrap().total_a());
    }
    // the supply bench at tt, in the same CI run, at 1.8 V
    assert!(
        (block("tt").supply_a * 1e6 / 2.71101 - 1.0).abs() < 0.01,
        "{}",
        block("tt").supply_a
    );
}
