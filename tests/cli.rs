use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn build(out: &PathBuf, sets: &[&str]) -> std::process::Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_kabquadsizer"));
    command.arg("build").arg("--out").arg(out);
    for set in sets {
        command.arg("--set").arg(set);
    }
    command.output().expect("the binary runs")
}

#[test]
fn build_writes_every_view() {
    let out = scratch("views");
    let result = build(&out, &[]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    for cell in ["tgate", "mimunit"] {
        for (folder, extension) in [("spice", "spice"), ("gds", "gds"), ("lef", "lef")] {
            let path = out.join(folder).join(format!("{cell}.{extension}"));
            assert!(path.is_file(), "{} is missing", path.display());
        }
    }
    let leftovers: Vec<_> = walk(&out)
        .into_iter()
        .filter(|p| p.to_string_lossy().contains(".tmp"))
        .collect();
    assert!(leftovers.is_empty(), "{leftovers:?}");
}

fn walk(folder: &PathBuf) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(walk(&path));
        } else {
            found.push(path);
        }
    }
    found
}

#[test]
fn bad_parameters_fail_with_one_line_and_write_nothing() {
    let cases = [
        ("narrow", "tgate.wn=0.30", "under the kit's minimum"),
        ("unknown", "tgate.nmos=nfet_05v0_nvt", "unknown device"),
        ("polarity", "tgate.nmos=pfet_01v8", "needs nfet_01v8"),
        ("garbled", "tgate.wp=wide", "not a length"),
        ("key", "tgate.fingers=2", "unknown cell parameter"),
        ("small capacitor", "mimunit.side=0.5", "capm.1"),
    ];
    for (name, set, says) in cases {
        let out = scratch(&format!("bad-{}", name.replace(' ', "-")));
        let result = build(&out, &[set]);
        let stderr = String::from_utf8_lossy(&result.stderr);
        assert_eq!(result.status.code(), Some(2), "{name}: {stderr}");
        assert_eq!(stderr.lines().count(), 1, "{name}: {stderr}");
        assert!(
            stderr.starts_with("error: ") && stderr.contains(says),
            "{name}: {stderr}"
        );
        assert!(!out.exists(), "{name}: {} was written", out.display());
    }
}
