use std::fs;

mod common;

use common::{bench, corner, crate_path, setup, value};
use kabquadsizer::sizing::bias::{self, STACK_SHORTFALL};
use kabquadsizer::sizing::Requirements;
use kabquadsizer::spec::corners::Corner;

/// Names of the elements of a netlist that are neither a kit device nor an instance of one of
/// `own` cells, and any line that can't be read as an element.
fn foreign_elements(text: &str, own: &[&str]) -> Vec<String> {
    const KIT: [&str; 3] = [
        "sky130_fd_pr__nfet_01v8",
        "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__cap_mim_m3_1",
    ];
    let mut found = Vec::new();
    let mut inside = false;
    let mut subcircuits = 0;
    for line in text.lines() {
        let line = line.trim();
        let lower = line.to_lowercase();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if lower.starts_with(".subckt ") {
            inside = true;
            subcircuits += 1;
            continue;
        }
        if lower.starts_with(".ends") {
            inside = false;
            continue;
        }
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let cell = tokens.iter().rev().find(|token| !token.contains('=')).copied();
        let multiplied = tokens.iter().any(|token| token.to_lowercase().starts_with("m="));
        let known = cell.is_some_and(|cell| KIT.contains(&cell) || own.contains(&cell));
        if !inside || !lower.starts_with('x') || tokens.len() < 3 || multiplied || !known {
            found.push(line.to_string());
        }
    }
    if subcircuits == 0 {
        found.push("no subcircuit".into());
    }
    found
}

const OWN: [&str; 5] = ["tgate", "mimunit", "ota", "cmfb", "bias"];

#[test]
fn committed_cmfb_and_bias_netlists_hold_only_kit_devices_and_own_cells() {
    for cell in ["cmfb", "bias"] {
        let text = fs::read_to_string(crate_path(&format!("spice/{cell}.spice"))).unwrap();
        assert_eq!(foreign_elements(&text, &OWN), Vec::<String>::new(), "{cell}");
    }
}

#[test]
fn the_element_check_finds_what_is_not_a_kit_device_or_an_own_cell() {
    let good = ".subckt a x y\nXM1 x y x y sky130_fd_pr__nfet_01v8 W=2 L=1\nXC1 x y mimunit\n.ends a\n";
    assert!(foreign_elements(good, &OWN).is_empty());
    let cases = [
        ("resistor", "R1 x y 1k"),
        ("ideal source", "V1 x y 0.9"),
        ("other kit device", "XR1 x y sky130_fd_pr__res_high_po W=1 L=1"),
        ("unknown cell", "XU1 x y nokit_cell"),
        ("multiplied", "XC2 x y mimunit m=2"),
        ("garbled", "XM2"),
    ];
    for (name, line) in cases {
        let text = good.replace(".ends a", &format!("{line}\n.ends a"));
        assert_eq!(foreign_elements(&text, &OWN), vec![line.to_string()], "{name}");
    }
    assert_eq!(foreign_elements("XM1 x y sky130_fd_pr__nfet_01v8\n", &OWN).len(), 2);
    assert_eq!(foreign_elements("", &OWN), vec!["no subcircuit".to_string()]);
}

/// A stack of the sink's nfet, as long as the output pfet has fingers, held at the gate voltage
/// at which one sink at the common mode carries the output branch's current.
fn stack_shortfall(corner: &Corner) -> f64 {
    let figures = setup()
        .evaluation
        .corners
        .iter()
        .find(|figures| figures.point.corner.name == corner.name)
        .unwrap();
    let sizes = &setup().evaluation.sizes;
    let count = sizes.output.fingers;
    let current = figures.point.output.id;
    let device = |name: &str, drain: &str, source: &str| {
        format!(
            "X{name} {drain} g {source} 0 sky130_fd_pr__nfet_01v8 W={} L={}\n",
            sizes.sink.width_um(),
            sizes.sink.length_nm as f64 / 1000.0
        )
    };
    let mut stack = String::new();
    for index in 0..count {
        let drain = if index == 0 {
            "g".to_string()
        } else {
            format!("n{index}")
        };
        let source = if index + 1 == count {
            "ds".to_string()
        } else {
            format!("n{}", index + 1)
        };
        stack += &device(&format!("S{index}"), &drain, &source);
    }
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
    let deck = format!(
        "stack of sinks against one sink\n\
         .lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n\
         .temp {temp}\n\
         vg g 0 0.6\n\
         vd d 0 0.9\n\
         vds ds 0 0\n\
         {single}{stack}\
         .control\n\
         set num_threads=1\n\
         dc vg 0.3 1.0 0.0002\n\
         meas dc gate when i(vd)=-{current:e}\n\
         alter vg dc = gate\n\
         op\n\
         let shortfall = 1 - i(vds) * {count} / {current:e}\n\
         print shortfall\n\
         .endc\n\
         .end\n",
        process = corner.process,
        temp = corner.temp,
        single = device("ONE", "d", "0"),
    );
    let folder = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("stack-{}", corner.name));
    let log = common::ngspice(&folder, &deck);
    value(&log, "shortfall")
}

#[test]
fn the_stack_shortfall_that_shortens_the_replica_holds_at_every_corner() {
    for corner in &setup().corners {
        let shortfall = stack_shortfall(corner);
        eprintln!(
            "{}: a stack of sinks carries {:.1} % less",
            corner.name,
            100.0 * shortfall
        );
        assert!(
            (shortfall - STACK_SHORTFALL).abs() < 0.03,
            "{}: {shortfall:.3} against {STACK_SHORTFALL}",
            corner.name
        );
    }
}

fn probe(instance: &str, kind: &str) -> String {
    format!("@m.{instance}.msky130_fd_pr__{kind}_01v8[id]")
}

#[test]
fn predicted_currents_agree_with_the_bias_bench_at_tt() {
    let typical = corner("tt");
    let evaluation = &setup().evaluation;
    let sizes = &evaluation.sizes;
    let figures = evaluation.corners.iter().find(|f| f.point.corner.name == "tt").unwrap();
    let supply = figures.supply.unwrap();
    let tail_units = bias::tail_units(&Requirements::default()).unwrap();

    // each branch read at its own device, which only the schematic's names allow
    let tail: Vec<String> = (0..sizes.tail.fingers)
        .map(|finger| probe(&format!("xota1.xm0_{finger}"), "nfet"))
        .collect();
    let branches = [
        ("tail", tail.join(" + ")),
        ("sink", probe("xota1.xm6a", "nfet")),
        ("mirror", probe("xbias.xmb1", "nfet")),
        ("replica", probe("xbias.xms0", "nfet")),
    ];
    let mut control = String::from("save all");
    for (_, expression) in &branches {
        for vector in expression.split(" + ") {
            control += &format!(" {vector}");
        }
    }
    control += "\nrun\n";
    for (name, expression) in &branches {
        control += &format!("let {name} = {expression}\nmeas tran {name}_branch avg {name} from=310u to=320u\n");
    }
    let log = bench(
        "bias",
        &["tgate", "mimunit", "ota", "cmfb", "bias"],
        &typical,
        "currents",
        |deck| deck,
        &control,
    );

    let checks = [
        ("ibias", supply.reference_a, value(&log, "ibias_na") * 1e-9),
        (
            "tail",
            tail_units as f64 * supply.reference_a,
            value(&log, "tail_branch"),
        ),
        ("output branch", figures.point.output.id, value(&log, "sink_branch")),
        ("mirror", supply.mirror_a, value(&log, "mirror_branch")),
        ("replica", supply.replica_a, value(&log, "replica_branch")),
        ("one ota", supply.ota_a, value(&log, "ota1_na") * 1e-9),
        ("bias and ibias", supply.bias_a(), value(&log, "bias_ua") * 1e-6),
        ("analog supply", supply.total_a(), value(&log, "idd_ua") * 1e-6),
    ];
    for (name, predicted, measured) in checks {
        eprintln!(
            "tt {name}: predicted {:.2} nA, bias bench {:.2} nA",
            predicted * 1e9,
            measured * 1e9
        );
        let ratio = measured / predicted;
        assert!(
            (0.9..=1.1).contains(&ratio),
            "{name}: predicted {predicted:e}, measured {measured:e}"
        );
    }
}
