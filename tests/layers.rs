use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

mod common;

/// The crate's modules from the bottom up. Each may name only those before it.
const ORDER: [&str; 12] = [
    "tech",
    "layout",
    "circuit",
    "spec",
    "transmission_gate",
    "gmid",
    "ron",
    "lut",
    "ratios",
    "sizing",
    "cells",
    "views",
];

/// The module path of a source file under src, such as ["sizing", "settling"].
fn module_of(relative: &Path) -> Vec<String> {
    let mut parts: Vec<String> = relative
        .with_extension("")
        .iter()
        .map(|part| part.to_string_lossy().to_string())
        .collect();
    if matches!(parts.last().map(String::as_str), Some("mod")) {
        parts.pop();
    }
    parts
}

/// The words after each `crate::` and `super::` of a text, comments left out.
fn references(text: &str, prefix: &str) -> Vec<Vec<String>> {
    let mut found = Vec::new();
    for line in text.lines() {
        let code = line.split("//").next().unwrap_or("");
        let mut rest = code;
        while let Some(place) = rest.find(prefix) {
            let before = rest[..place].chars().last();
            rest = &rest[place + prefix.len()..];
            if before.is_some_and(|c| c.is_alphanumeric() || c == '_') {
                continue;
            }
            // a group such as {settling, network::Network} names each of its members
            let members: Vec<&str> = match rest.strip_prefix('{') {
                Some(group) => group
                    .split('}')
                    .next()
                    .unwrap_or("")
                    .split(',')
                    .map(str::trim)
                    .collect(),
                None => vec![rest],
            };
            for member in members {
                let path: Vec<String> = member
                    .split(|c: char| !(c.is_alphanumeric() || c == '_' || c == ':'))
                    .next()
                    .unwrap_or("")
                    .split("::")
                    .take_while(|word| word.chars().next().is_some_and(|c| c.is_ascii_lowercase()))
                    .map(str::to_string)
                    .collect();
                if !path.is_empty() {
                    found.push(path);
                }
            }
        }
    }
    found
}

/// Every import that names a module above its own, and every cycle among the children of one module.
fn violations(files: &[(Vec<String>, String)]) -> Vec<String> {
    let modules: BTreeSet<Vec<String>> = files.iter().map(|(module, _)| module.clone()).collect();
    let rank = |name: &str| ORDER.iter().position(|known| *known == name);
    let mut found = Vec::new();
    let mut siblings: BTreeMap<Vec<String>, BTreeSet<Vec<String>>> = BTreeMap::new();
    for (module, text) in files {
        let top = &module[0];
        let Some(own) = rank(top) else {
            found.push(format!("{} is in no layer", module.join("::")));
            continue;
        };
        let mut named: Vec<Vec<String>> = references(text, "crate::");
        if module.len() > 1 {
            for path in references(text, "super::") {
                let mut full = module[..module.len() - 1].to_vec();
                full.extend(path);
                named.push(full);
            }
        }
        for path in named {
            if &path[0] != top {
                match rank(&path[0]) {
                    Some(other) if other < own => {}
                    _ => found.push(format!("{} names crate::{}", module.join("::"), path.join("::"))),
                }
                continue;
            }
            // a child of the same parent as this file, other than itself
            if module.len() >= 2 && path.len() >= module.len() && path[..module.len() - 1] == module[..module.len() - 1]
            {
                let sibling = path[..module.len()].to_vec();
                if sibling != *module && modules.contains(&sibling) {
                    siblings.entry(module.clone()).or_default().insert(sibling);
                }
            }
        }
    }
    for (module, named) in &siblings {
        for other in named {
            let mut seen = BTreeSet::new();
            let mut queue = vec![other.clone()];
            while let Some(next) = queue.pop() {
                if next == *module {
                    found.push(format!(
                        "{} and {} name each other",
                        module.join("::"),
                        other.join("::")
                    ));
                    break;
                }
                if seen.insert(next.clone()) {
                    queue.extend(siblings.get(&next).into_iter().flatten().cloned());
                }
            }
        }
    }
    found
}

fn sources(folder: &Path, root: &Path, into: &mut Vec<(Vec<String>, String)>) {
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            sources(&path, root, into);
        } else if path.extension().is_some_and(|extension| extension == "rs") {
            let relative = path.strip_prefix(root).unwrap();
            if relative != Path::new("main.rs") && relative != Path::new("lib.rs") {
                into.push((module_of(relative), std::fs::read_to_string(&path).unwrap()));
            }
        }
    }
}

#[test]
fn every_module_names_only_those_below_it() {
    let root = common::crate_path("src");
    let mut files = Vec::new();
    sources(&root, &root, &mut files);
    let tops: BTreeSet<&str> = files.iter().map(|(module, _)| module[0].as_str()).collect();
    assert_eq!(
        tops,
        ORDER.into_iter().collect(),
        "a module of src is missing from ORDER, or the reverse"
    );
    assert_eq!(violations(&files), Vec::<String>::new());
}

#[test]
fn an_import_from_above_and_a_cycle_of_children_are_found() {
    let file = |module: &str, text: &str| (module.split("::").map(str::to_string).collect(), text.to_string());
    let upwards = [
        file("gmid", "use crate::ratios::Design;"),
        file("ratios", "use crate::gmid::Library;"),
    ];
    assert_eq!(violations(&upwards), ["gmid names crate::ratios"]);

    let cycle = [
        file("sizing", ""),
        file("sizing::predictions", "use super::settling;"),
        file("sizing::settling", "use super::{predictions::Network, Sizes};"),
    ];
    assert_eq!(
        violations(&cycle),
        [
            "sizing::predictions and sizing::settling name each other",
            "sizing::settling and sizing::predictions name each other"
        ]
    );

    // a child may use its parent, and a comment names nothing
    let fine = [
        file("sizing", "use crate::gmid::Library; // crate::cells"),
        file("sizing::settling", "use super::Sizes;"),
        file("gmid", ""),
    ];
    assert_eq!(violations(&fine), Vec::<String>::new());
    assert_eq!(violations(&[file("extra", "")]), ["extra is in no layer"]);
}
