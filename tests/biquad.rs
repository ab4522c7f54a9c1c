use std::collections::{BTreeMap, BTreeSet};
use std::fs;

use kabquadsizer::{ratios, spec};

mod common;
use common::crate_path;

const KIT_DEVICES: [&str; 3] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
];

const CELLS: [&str; 9] = [
    "tgate",
    "mimunit",
    "ota",
    "cmfb",
    "bias",
    "clkgen",
    "caparray1",
    "caparray2",
    "biquad",
];

/// Each subcircuit of a netlist: its ports and its instance lines split into words.
struct Subcircuit {
    ports: Vec<String>,
    instances: Vec<Vec<String>>,
}

fn read_netlist(text: &str) -> BTreeMap<String, Subcircuit> {
    let mut subcircuits = BTreeMap::new();
    let mut current: Option<(String, Subcircuit)> = None;
    for line in text.lines() {
        let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        match words.first().map(String::as_str) {
            None => {}
            Some(word) if word.starts_with('*') => {}
            Some(".subckt") => {
                current = Some((
                    words[1].clone(),
                    Subcircuit {
                        ports: words[2..].to_vec(),
                        instances: Vec::new(),
                    },
                ))
            }
            Some(".ends") => {
                let (name, subcircuit) = current.take().expect(".ends without .subckt");
                subcircuits.insert(name, subcircuit);
            }
            Some(_) => current
                .as_mut()
                .unwrap_or_else(|| panic!("a line outside any subcircuit: {line}"))
                .1
                .instances
                .push(words),
        }
    }
    subcircuits
}

fn committed() -> BTreeMap<String, Subcircuit> {
    let mut all = BTreeMap::new();
    for cell in CELLS {
        let text = fs::read_to_string(crate_path(&format!("spice/{cell}.spice"))).unwrap();
        all.extend(read_netlist(&text));
    }
    all
}

/// The model or subcircuit of an instance line: the last word without an equals sign.
fn model(words: &[String]) -> &str {
    words.iter().rev().find(|word| !word.contains('=')).unwrap()
}

/// The nets of an instance, without its name, model and parameters.
fn nets(words: &[String]) -> Vec<&str> {
    let model = model(words);
    let end = words.iter().position(|word| word == model).unwrap();
    words[1..end].iter().map(String::as_str).collect()
}

#[test]
fn biquad_holds_kit_devices_and_own_subcircuits_only() {
    let all = committed();
    let own: BTreeSet<&str> = all.keys().map(String::as_str).collect();
    for (name, subcircuit) in &all {
        for words in &subcircuit.instances {
            assert!(
                words[0].starts_with(['X', 'x']),
                "{name}: {} is not a subcircuit instance",
                words[0]
            );
            let model = model(words);
            assert!(
                KIT_DEVICES.contains(&model) || own.contains(model),
                "{name}: {model} is neither a kit device nor one of ours"
            );
            if own.contains(model) {
                assert!(
                    !words.iter().any(|word| word.to_lowercase().starts_with("m=")),
                    "{name}: {words:?}"
                );
                assert_eq!(nets(words).len(), all[model].ports.len(), "{name}: {words:?}");
            }
        }
    }
    // clkgen and both arrays come from their own netlists in the library, not from the block
    let block = read_netlist(&fs::read_to_string(crate_path("spice/biquad.spice")).unwrap());
    for cell in ["clkgen", "caparray1", "caparray2"] {
        assert!(!block.contains_key(cell), "biquad.spice still carries {cell}");
        assert!(own.contains(cell));
    }
}

#[test]
fn every_capacitor_has_its_units_in_each_half() {
    let all = committed();
    let spec = spec::read(&crate_path("designs/bp1k.toml")).unwrap();
    let design = ratios::search(&spec).unwrap();

    // (top net, bottom net) of every mimunit, seen from the biquad
    let mut units: BTreeMap<(String, String), u32> = BTreeMap::new();
    for words in &all["biquad"].instances {
        let cell = model(words);
        if !cell.starts_with("caparray") {
            continue;
        }
        let outer = nets(words);
        let array = &all[cell];
        let to_outer = |port: &str| outer[array.ports.iter().position(|name| name == port).unwrap()].to_string();
        for unit in &array.instances {
            assert_eq!(model(unit), "mimunit");
            let inner = nets(unit);
            *units.entry((to_outer(inner[0]), to_outer(inner[1]))).or_insert(0) += 1;
        }
    }

    // the plates of the filter's table, written out here apart from the generator
    let plates = |index: usize, half: &str| -> (String, String) {
        let (input, v1, output, vg1, vg2) = (
            format!("in{half}"),
            format!("v1{half}"),
            format!("out{half}"),
            format!("vg1{half}"),
            format!("vg2{half}"),
        );
        match index {
            0 => (vg2, input),
            1 => (vg2, output),
            2 => (vg1, output),
            3 => (vg1, v1),
            _ => (format!("c{}{half}_top", index + 1), format!("c{}{half}_bot", index + 1)),
        }
    };
    for (index, &expected) in design.units.iter().enumerate() {
        for half in ["p", "n"] {
            let found = units.get(&plates(index, half)).copied().unwrap_or(0);
            assert_eq!(found, expected, "C{} {half}", index + 1);
        }
    }
    let dummies = units
        .get(&("vssa".to_string(), "vssa".to_string()))
        .copied()
        .unwrap_or(0);
    assert!(dummies > 0, "no dummy units");
}

#[test]
fn every_switched_capacitor_has_its_four_switches_on_the_right_phases() {
    let all = committed();
    let spec = spec::read(&crate_path("designs/bp1k.toml")).unwrap();
    let design = ratios::search(&spec).unwrap();

    // (plate, node, phase) of each switch, with the delayed phases on the bottom plates
    let mut found: BTreeMap<String, BTreeSet<(String, String, String)>> = BTreeMap::new();
    for words in &all["biquad"].instances {
        if model(words) != "tgate" {
            continue;
        }
        let nets = nets(words);
        assert_eq!(
            format!("{}b", nets[2]),
            nets[3],
            "{words:?}: gate and complement differ"
        );
        assert_eq!((nets[4], nets[5]), ("vdda", "vssa"), "{words:?}");
        found.entry(nets[0].to_string()).or_default().insert((
            nets[0].to_string(),
            nets[1].to_string(),
            nets[2].to_string(),
        ));
    }
    for (index, units) in design.units.iter().enumerate().skip(4) {
        for half in ["p", "n"] {
            let top = format!("c{}{half}_top", index + 1);
            let bottom = format!("c{}{half}_bot", index + 1);
            let (signal, phase_one_top) = match index {
                4 => (format!("in{half}"), format!("vg1{half}")),
                5 => (format!("out{half}"), format!("vg1{half}")),
                6 => (format!("in{half}"), "vcm".to_string()),
                _ => (format!("v1{half}"), "vcm".to_string()),
            };
            let phase_two_top = if index < 6 {
                "vcm".to_string()
            } else {
                format!("vg2{half}")
            };
            let expected_top: BTreeSet<_> = [
                (top.clone(), phase_one_top, "p1".to_string()),
                (top.clone(), phase_two_top, "p2".to_string()),
            ]
            .into();
            let expected_bottom: BTreeSet<_> = [
                (bottom.clone(), signal, "p1d".to_string()),
                (bottom.clone(), "vcm".to_string(), "p2d".to_string()),
            ]
            .into();
            if *units == 0 {
                assert!(
                    !found.contains_key(&top),
                    "{top} is switched but C{} is absent",
                    index + 1
                );
                continue;
            }
            assert_eq!(found.get(&top), Some(&expected_top), "{top}");
            assert_eq!(found.get(&bottom), Some(&expected_bottom), "{bottom}");
        }
    }
}

#[test]
fn clkgen_gate_load_against_a_hand_calculation() {
    use kabquadsizer::cells::clkgen;
    use kabquadsizer::layout::mos::MosKind;

    // Cox of 4.15 nm of oxide is 8.3 fF/um2, so the pfet of the unit tgate (0.84/0.15 um) has
    // 1.05 fF over its drawn channel and some 0.2 fF/um of overlap on each side, 1.4 fF in all;
    // the table, carried down from 0.5 um, gives about 1 fF, which is well within a factor of two
    let setup = common::setup();
    let found = clkgen::gate_capacitance_f(&setup.library, MosKind::Pfet, "tt", 0.84, 0.15, 1.8).unwrap();
    let hand = 1.4e-15;
    assert!(found > hand / 2.0 && found < hand * 1.4, "{found}");

    // 14 unit tgates at ss need one unit driver within the 2 ns edge, and eight times that many need more
    let lut = crate_path("build/lut");
    let tables = kabquadsizer::ron::load_all(&lut, &setup.corners).unwrap();
    let one = clkgen::size(&setup.library, &tables, 14).unwrap();
    assert_eq!(one.driver_fingers, 1, "{one:?}");
    assert!(one.edge_s < clkgen::EDGE_S);
    let more = clkgen::size(&setup.library, &tables, 112).unwrap();
    assert!(more.driver_fingers > 1, "{more:?}");
    assert!(more.edge_s <= clkgen::EDGE_S);

    // the worst corner is the same whichever order the corners come in
    let reversed: Vec<_> = tables.iter().rev().cloned().collect();
    assert_eq!(clkgen::size(&setup.library, &reversed, 112).unwrap(), more);
    assert_eq!(more.worst_corner, "ss");
}

#[test]
fn clkgen_gaps_are_two_edges_at_the_fastest_corner() {
    use kabquadsizer::cells::clkgen::EDGE_S;

    // the bench measures the early-to-delayed gap of phase 1 only
    let fast = common::corner("ff");
    let edit = |deck: String| {
        let (title, body) = deck.split_once('\n').unwrap();
        let body = body.replace(
            "\n.end\n",
            "\n.meas tran p2_to_p2d_ns param='(p2d_fall - p2_fall)*1e9'\n.end\n",
        );
        format!("{title}\n.param vdd={}\n{body}", fast.vdd)
    };
    let log = common::bench("supply", &CELLS, &fast, "clkgen-gaps", edit, "");
    for name in ["early_to_delayed_ns", "p2_to_p2d_ns", "gap12_ns", "gap21_ns"] {
        let gap = common::value(&log, name);
        eprintln!("ff at {} V: {name} = {gap:.2}", fast.vdd);
        assert!(
            gap * 1e-9 >= 2.0 * EDGE_S,
            "{name}: {gap:.2} ns at ff, under twice EDGE_S"
        );
    }
}
