use std::collections::BTreeMap;

use mirror_sizer::netlist;
use mirror_sizer::sizing::record::Record;
use mirror_sizer::sizing::Sizing;

/// The committed record that the layout and netlist cases follow.
fn recorded() -> Sizing {
    Record::read(std::path::Path::new("tests/cases/sizing.toml"))
        .unwrap()
        .sizing()
        .unwrap()
}

/// Ports and one line per device, with its fingers counted, from a written subcircuit.
fn summary(text: &str) -> Result<Vec<String>, String> {
    let mut lines = text.lines();
    let header = lines.next().ok_or("empty netlist")?;
    let ports: Vec<&str> = header
        .strip_prefix(".subckt ")
        .ok_or(format!("no .subckt line: {header}"))?
        .split_whitespace()
        .skip(1)
        .collect();
    let mut devices: BTreeMap<String, (String, u32)> = BTreeMap::new();
    let mut ended = false;
    for line in lines {
        if line.starts_with(".ends") {
            ended = true;
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [instance, drain, gate, source, body, model, width, length] = fields[..] else {
            return Err(format!("unparsed line: {line}"));
        };
        let (device, _) = instance
            .strip_prefix('X')
            .and_then(|name| name.rsplit_once('_'))
            .ok_or(format!("bad instance {instance}"))?;
        let rest = format!("{model} {drain} {gate} {source} {body} {width} {length}");
        let entry = devices.entry(device.to_string()).or_insert((rest.clone(), 0));
        if entry.0 != rest {
            return Err(format!("{device} fingers differ: {} against {rest}", entry.0));
        }
        entry.1 += 1;
    }
    if !ended {
        return Err("no .ends line".into());
    }
    let mut out = vec![format!("ports {}", ports.join(" "))];
    for (device, (rest, count)) in devices {
        out.push(format!("{device} {rest} fingers={count}"));
    }
    Ok(out)
}

fn case(name: &str) -> Vec<String> {
    let path = format!("{}/tests/cases/{name}.devices", env!("CARGO_MANIFEST_DIR"));
    std::fs::read_to_string(path)
        .unwrap()
        .lines()
        .map(String::from)
        .collect()
}

#[test]
fn mirror_netlist_matches_case() {
    let text = netlist::mirror_array(&recorded()).unwrap();
    assert_eq!(summary(&text).unwrap(), case("mirror_array"));
}

#[test]
fn quad_netlist_matches_case() {
    let text = netlist::switching_quad(&recorded()).unwrap();
    assert_eq!(summary(&text).unwrap(), case("switching_quad"));
}

#[test]
fn changed_record_differs_from_case() {
    let mut sizing = recorded();
    sizing.m3a.fingers = 14;
    let text = netlist::mirror_array(&sizing).unwrap();
    assert_ne!(summary(&text).unwrap(), case("mirror_array"));
}

#[test]
fn garbled_netlist_is_refused() {
    assert!(summary("").is_err());
    assert!(summary("XM1_1 A B C D model w=1 l=0.15\n").is_err());
    assert!(summary(".subckt x A\nXM1_1 A B C\n.ends x\n").is_err());
    assert!(summary(".subckt x A\nXM1_1 A B C D model w=1 l=0.15\n").is_err());
}

#[test]
fn refused_record_writes_nothing() {
    let mut sizing = recorded();
    sizing.m4.width = -2.0;
    assert!(netlist::switching_quad(&sizing).is_err());
}
