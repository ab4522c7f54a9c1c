use std::fs;
use std::path::{Path, PathBuf};

use kabquadsizer::sizing::Requirements;

const BIAS_NET: &str = "vbn";
const TAIL_NET: &str = "tail";

#[derive(Debug)]
struct Mos {
    name: String,
    line: usize,
    drain: String,
    gate: String,
    source: String,
    model: String,
    w: f64,
    l: f64,
}

fn crate_path(relative: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

// continuation lines joined, comments dropped
fn statements(text: &str, titled: bool) -> Vec<(usize, String)> {
    let mut found: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate().skip(titled as usize) {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some((_, last)) = found.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
        } else if !line.is_empty() && !line.starts_with('*') {
            found.push((index + 1, line.to_string()));
        }
    }
    found
}

fn number(path: &Path, line: usize, key: &str, value: &str) -> Result<f64, String> {
    value
        .parse::<f64>()
        .ok()
        .filter(|number| number.is_finite() && *number > 0.0)
        .ok_or_else(|| {
            format!(
                "{}:{line}: {key}={value} is not a plain positive number",
                path.display()
            )
        })
}

// kit transistors at the top level (scope None) or inside one subcircuit
fn transistors(path: &Path, titled: bool, scope: Option<&str>) -> Result<Vec<Mos>, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut inside: Option<String> = None;
    let mut found = Vec::new();
    for (line, statement) in statements(&text, titled) {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if first == ".subckt" && words.len() > 1 {
            inside = Some(words[1].to_ascii_lowercase());
            continue;
        }
        if first == ".ends" {
            inside = None;
            continue;
        }
        if inside.as_deref() != scope || !first.starts_with('x') {
            continue;
        }

        let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        let (positional, parameters) = words.split_at(split);
        if positional.len() < 2 {
            continue;
        }
        let model = positional[positional.len() - 1].to_ascii_lowercase();
        if !model.starts_with("sky130_fd_pr__") || !model.contains("fet_") {
            continue;
        }
        if positional.len() != 6 {
            return Err(format!(
                "{}:{line}: {} does not have four terminals",
                path.display(),
                words[0]
            ));
        }

        let (mut w, mut l) = (None, None);
        for parameter in parameters {
            let Some((key, value)) = parameter.split_once('=') else {
                return Err(format!("{}:{line}: cannot read {parameter}", path.display()));
            };
            match key.to_ascii_lowercase().as_str() {
                "w" => w = Some(number(path, line, key, value)?),
                "l" => l = Some(number(path, line, key, value)?),
                _ => {
                    return Err(format!(
                        "{}:{line}: {key} is not compared, only W and L",
                        path.display()
                    ))
                }
            }
        }
        let (Some(w), Some(l)) = (w, l) else {
            return Err(format!("{}:{line}: {} lacks W or L", path.display(), words[0]));
        };
        found.push(Mos {
            name: words[0].to_string(),
            line,
            drain: positional[1].to_ascii_lowercase(),
            gate: positional[2].to_ascii_lowercase(),
            source: positional[3].to_ascii_lowercase(),
            model,
            w,
            l,
        });
    }
    Ok(found)
}

// one model and one length for the group, widths summed
fn total(path: &Path, what: &str, devices: &[Mos]) -> Result<(String, f64, f64), String> {
    let Some(first) = devices.first() else {
        return Err(format!("{}: no {what} with gate {BIAS_NET} was found", path.display()));
    };
    if let Some(odd) = devices.iter().find(|mos| mos.model != first.model || mos.l != first.l) {
        return Err(format!(
            "{}:{}: {} differs from {} in model or L",
            path.display(),
            odd.line,
            odd.name,
            first.name
        ));
    }
    Ok((first.model.clone(), devices.iter().map(|mos| mos.w).sum(), first.l))
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

// The tail is found by its gate net and the tail node, because the replica's sink shares the
// gate, and its fingers are summed, because the generator splits wide devices into W=2 fingers
// and one finger alone would pass.
fn compare(bench: &Path, netlist: &Path) -> Result<(), String> {
    let reference: Vec<Mos> = transistors(bench, true, None)?
        .into_iter()
        .filter(|mos| mos.gate == BIAS_NET && mos.drain == BIAS_NET)
        .collect();
    let tail: Vec<Mos> = transistors(netlist, false, Some("ota"))?
        .into_iter()
        .filter(|mos| mos.gate == BIAS_NET && (mos.drain == TAIL_NET || mos.source == TAIL_NET))
        .collect();

    let (bench_model, bench_w, bench_l) = total(bench, "diode-connected reference", &reference)?;
    let (tail_model, tail_w, tail_l) = total(netlist, "tail device in subcircuit ota", &tail)?;
    let ratio = Requirements::default().tail_a / reference_current(bench)?;
    if bench_model != tail_model || !same(bench_w * ratio, tail_w) || !same(bench_l, tail_l) {
        return Err(format!(
            "{} biases the tail with {bench_model} W={bench_w} L={bench_l} for {ratio} times its current, but {} has {tail_model} W={tail_w} L={tail_l}",
            bench.display(),
            netlist.display()
        ));
    }
    Ok(())
}

// the DC value of the current source ibias, which feeds the reference
fn reference_current(bench: &Path) -> Result<f64, String> {
    let text = fs::read_to_string(bench).map_err(|error| format!("{}: {error}", bench.display()))?;
    for (line, statement) in statements(&text, true) {
        let words: Vec<&str> = statement.split_whitespace().collect();
        if !words[0].eq_ignore_ascii_case("ibias") {
            continue;
        }
        let value = match words.as_slice() {
            [_, _, _, dc, value, ..] if dc.eq_ignore_ascii_case("dc") => *value,
            [_, _, _, value] => *value,
            _ => return Err(format!("{}:{line}: cannot read the current of ibias", bench.display())),
        };
        let (digits, scale) = match value.to_ascii_lowercase().chars().last() {
            Some('u') => (&value[..value.len() - 1], 1e-6),
            Some('n') => (&value[..value.len() - 1], 1e-9),
            _ => (value, 1.0),
        };
        return number(bench, line, "ibias", digits).map(|current| current * scale);
    }
    Err(format!("{}: no current source ibias", bench.display()))
}

#[test]
fn bench_reference_matches_the_tail() {
    let bench = crate_path("benches/ota.sp");
    let netlist = crate_path("spice/ota.spice");
    if let Err(error) = compare(&bench, &netlist) {
        panic!("{error}");
    }
}

#[test]
fn a_resized_tail_is_refused() {
    let folder = scratch("bench_ota");
    let bench = folder.join("bench.sp");
    fs::write(
        &bench,
        "bench with a tail reference\n\
         ibias vdda vbn dc 0.4u\n\
         xref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8\n\
         xdut inp inn outp outn vcmfb vbn vdda vssa ota\n\
         .end\n",
    )
    .unwrap();
    let cases = [
        ("same", "XM0 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8\n"),
        ("wider", "XM0 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=8\n"),
        ("shorter", "XM0 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4\n"),
        (
            "fingers",
            "XM0_0 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8\n\
             XM0_1 vssa vbn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=8\n",
        ),
        ("lvt", "XM0 tail vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt W=2 L=8\n"),
        ("renamed", "XM0 tail vb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8\n"),
    ];
    for (name, tail) in cases {
        let path = folder.join(format!("{name}.spice"));
        fs::write(
            &path,
            format!(
                "* garbled copy\n\
                 .subckt ota inp inn outp outn vcmfb vbn vdda vssa\n\
                 {tail}\
                 XM1A_0 xa inp tail vssa sky130_fd_pr__nfet_01v8 W=2 L=1\n\
                 XM1B_0 xb inn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=1\n\
                 .ends ota\n"
            ),
        )
        .unwrap();
        let outcome = compare(&bench, &path);
        if name == "same" {
            assert!(outcome.is_ok(), "{outcome:?}");
        } else {
            let error = outcome.expect_err(name);
            assert!(error.contains(&path.display().to_string()), "{error}");
        }
    }

    let garbled = folder.join("garbled.sp");
    fs::write(
        &garbled,
        "bench\nibias vdda vbn dc lots\nxref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8\n.end\n",
    )
    .unwrap();
    let same = folder.join("same.spice");
    let error = compare(&garbled, &same).unwrap_err();
    assert!(error.contains("ibias=lots"), "{error}");

    let missing = folder.join("missing.spice");
    let error = compare(&bench, &missing).unwrap_err();
    assert!(error.contains(&missing.display().to_string()), "{error}");
}
