use std::collections::BTreeMap;

use mirror_sizer::netlist::{self, Tile};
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

// TILES

fn tile(kind: Tile) -> String {
    let record = Record::read(std::path::Path::new("tests/cases/sizing.toml")).unwrap();
    netlist::tile(&record, kind).unwrap()
}

/// The element lines of a written tile, each with its instance name first.
fn elements(text: &str) -> Vec<Vec<&str>> {
    text.lines()
        .filter(|line| !line.is_empty() && !line.starts_with('*') && !line.starts_with('.'))
        .map(|line| line.split_whitespace().collect())
        .collect()
}

#[test]
fn mixer_has_its_ports_and_kit_devices_only() {
    let text = tile(Tile::Mixer);
    assert!(
        text.starts_with(".subckt mixer VDD VSS RFP RFN LOP LON IREF OUTP OUTN\n"),
        "{text}"
    );
    assert!(text.ends_with(".ends mixer\n"));
    assert_eq!(text.matches(".subckt").count(), 1);
    for element in elements(&text) {
        assert!(element[0].starts_with('X'), "not a kit instance: {element:?}");
        let model = element.iter().find(|word| word.starts_with("sky130_fd_pr__"));
        assert!(model.is_some(), "no kit device: {element:?}");
        // m= only on the kit's transistors, which ngspice repeats exactly
        let transistor = model.is_some_and(|model| model.contains("fet_01v8"));
        let multiplied = element.iter().any(|word| word.starts_with("m="));
        assert!(transistor || !multiplied, "{element:?}");
    }
}

#[test]
fn transistors_at_their_finger_width() {
    let text = tile(Tile::Mixer);
    for element in elements(&text).iter().filter(|element| element[5].contains("fet_01v8")) {
        let value = |key: &str| {
            element
                .iter()
                .find_map(|word| word.strip_prefix(&format!("{key}=")))
                .unwrap_or_else(|| panic!("no {key} in {element:?}"))
        };
        assert_eq!(value("nf"), "1", "{element:?}");
        assert_eq!(value("m"), value("mult"), "{element:?}");
        let width: f64 = value("w").parse().unwrap();
        assert!(width <= 4.0, "{element:?} is wider than a finger");
    }
}

#[test]
fn kit_resistors_within_the_limit() {
    let record = Record::read(std::path::Path::new("tests/cases/sizing.toml")).unwrap();
    for kind in [Tile::Mixer, Tile::Conventional] {
        let text = netlist::tile(&record, kind).unwrap();
        let count = netlist::check_resistors(&text).unwrap();
        assert_eq!(count, if kind == Tile::Mixer { 8 } else { 6 }, "{}", kind.name());
        assert!(count <= netlist::MOST_KIT_RESISTORS);
    }
}

#[test]
fn mixer_devices_follow_the_record() {
    let text = tile(Tile::Mixer);
    for line in [
        "XM1 A main_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=20 mult=20",
        "XM2a D auxiliary_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=10 mult=10",
        "XM3a A D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16",
        "XM6a C C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2",
        "XM5 OUTP lo_gate_n B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6",
        "XCN1_1 C A sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "XRLP VDD OUTP VSS sky130_fd_pr__res_xhigh_po w=11.46 l=7.265",
        "XCLN_17 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "XRG1a auxiliary_bias auxiliary_gate_p VSS sky130_fd_pr__res_xhigh_po_1p41 l=26",
        "XMR1 main_bias main_bias VSS VSS sky130_fd_pr__nfet_01v8 w=2.07 l=0.15 nf=1 m=1 mult=1",
        "XMRS switch_bias switch_bias switch_stack VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 m=1 mult=1",
    ] {
        assert!(text.lines().any(|candidate| candidate == line), "no line {line}");
    }
    let count = |prefix: &str| {
        elements(&text)
            .iter()
            .filter(|element| element[0].starts_with(prefix))
            .count()
    };
    assert_eq!(count("XRLP"), 1);
    assert_eq!(count("XCLP_"), 17);
    assert_eq!(count("XCG1_"), 6);
    assert_eq!(count("XCLOP_"), 3);
    assert_eq!(count("XCN"), 2);
}

#[test]
fn record_without_miller_units_writes_no_c_n() {
    let mut record = Record::read(std::path::Path::new("tests/cases/sizing.toml")).unwrap();
    record.miller.units = 0;
    let text = netlist::tile(&record, Tile::Mixer).unwrap();
    assert!(!text.contains("XCN"), "{text}");
    assert!(text.contains("XM3a A D VDD VDD"));
}

#[test]
fn conventional_tile_leaves_out_the_auxiliary_path() {
    let text = tile(Tile::Conventional);
    assert!(text.starts_with(".subckt conventional VDD VSS RFP RFN LOP LON IREF OUTP OUTN\n"));
    let names: Vec<&str> = elements(&text).iter().map(|element| element[0]).collect();
    for gone in [
        "XM1a", "XM2a", "XM3a", "XM4a", "XM5a", "XM6a", "XCN1_1", "XMR2", "XMP2", "XRG1a",
    ] {
        assert!(!names.contains(&gone), "{gone} is in the conventional tile");
    }
    for kept in [
        "XM1", "XM2", "XM3", "XM6", "XRLP", "XCLN_17", "XMR1", "XMRS", "XMRX", "XRLOP",
    ] {
        assert!(names.contains(&kept), "{kept} is missing");
    }
    assert!(
        !text.contains(" C ") && !text.contains(" D "),
        "nodes C and D left behind"
    );
}

#[test]
fn garbled_or_missing_record_field_writes_no_tile() {
    let text = std::fs::read_to_string("tests/cases/sizing.toml").unwrap();
    let missing = text.replace("cn_units = 1\n", "");
    assert!(Record::parse(&missing).unwrap_err().contains("cn_units"));
    let garbled = text.replace("rl_segments = 2", "rl_segments = \"two\"");
    assert!(Record::parse(&garbled).is_err());

    let mut record = Record::parse(&text).unwrap();
    record.gates.retain(|time| time.name != "LO gate");
    let error = netlist::tile(&record, Tile::Mixer).unwrap_err();
    assert!(error.contains("LO gate"), "{error}");
    let mut record = Record::parse(&text).unwrap();
    record.bias.kept = "constant-gm reference".into();
    assert!(netlist::tile(&record, Tile::Mixer).is_err());
    let mut record = Record::parse(&text).unwrap();
    record.bias.switch_replica_width = 0.3;
    assert!(netlist::tile(&record, Tile::Mixer).unwrap_err().contains("MRS"));
}

/// The bias subcircuit that the sizer's decks draw holds the tile's bias network, line
/// for line, and refuses what the tile refuses.
#[test]
fn bias_subcircuit_is_the_tiles_network() {
    let record = Record::read(std::path::Path::new("tests/cases/sizing.toml")).unwrap();
    let text = netlist::bias_subcircuit(&record.bias, true).unwrap();
    let mut lines = text.lines();
    assert_eq!(
        lines.next(),
        Some(".subckt tile_bias VDD VSS IREF main_bias auxiliary_bias switch_bias")
    );
    let body: Vec<&str> = lines.clone().filter(|line| !line.starts_with(".ends")).collect();
    assert_eq!(lines.last(), Some(".ends tile_bias"));
    let tile = tile(Tile::Mixer);
    let network = tile.split("\n* BIAS NETWORK\n").nth(1).unwrap();
    let drawn: Vec<&str> = network.lines().filter(|line| !line.starts_with(".ends")).collect();
    assert_eq!(body, drawn);
    for name in ["XMB0 ", "XMP1 ", "XMR1 ", "XMP2 ", "XMR2 ", "XMP3 ", "XMRS ", "XMRX "] {
        assert_eq!(body.iter().filter(|line| line.starts_with(name)).count(), 1, "{name}");
    }

    let mut record = record.clone();
    record.bias.kept = "constant-gm reference".into();
    assert!(netlist::bias_subcircuit(&record.bias, true).is_err());
    record.bias.kept = "mirrored IREF".into();
    record.bias.auxiliary_replica_width = 0.3;
    assert!(netlist::bias_subcircuit(&record.bias, true)
        .unwrap_err()
        .contains("MR2"));
}
