use std::fmt::Write;

use crate::layout::cells::{mirror_devices, quad_devices, Device, MIRROR_PORTS, QUAD_PORTS};
use crate::sizing::bias::{SINK_FINGERS, SINK_LENGTH, SINK_WIDTH, SOURCE_FINGERS, SOURCE_LENGTH, SOURCE_WIDTH};
use crate::sizing::record::{BiasRecord, BiasTime, Load, Record};
use crate::sizing::{
    DeviceSize, Kind, Sizing, SizingError, CAPACITOR_UNIT, GENERIC_RESISTOR, MAIN_FINGER, RESISTOR_UNIT,
};
use crate::spice::{kit_transistor, microns};

/// The LVS netlist of one cell: one kit device line for every finger, since
/// ngspice can drop m= and netgen merges the parallel fingers again.
pub fn subcircuit(name: &str, ports: &[&str], devices: &[Device]) -> String {
    let mut text = String::new();
    writeln!(text, ".subckt {} {}", name, ports.join(" ")).unwrap();
    for device in devices {
        for finger in 1..=device.size.fingers {
            writeln!(
                text,
                "X{}_{} {} {} {} {} {} w={} l={}",
                device.name,
                finger,
                device.drain,
                device.gate,
                device.source,
                device.body,
                device.kind.model(),
                device.size.width,
                device.size.length
            )
            .unwrap();
        }
    }
    writeln!(text, ".ends {}", name).unwrap();
    text
}

pub fn mirror_array(sizing: &Sizing) -> Result<String, SizingError> {
    sizing.check()?;
    Ok(subcircuit("mirror_array", &MIRROR_PORTS, &mirror_devices(sizing)))
}

pub fn switching_quad(sizing: &Sizing) -> Result<String, SizingError> {
    sizing.check()?;
    Ok(subcircuit("switching_quad", &QUAD_PORTS, &quad_devices(sizing)))
}

// MIXER

/// Which tile the writer draws: the mixer, or the conventional tile with the
/// auxiliary transconductors, their mirrors, C_N and M1a's bias branch left out.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tile {
    Mixer,
    Conventional,
}

impl Tile {
    pub fn name(self) -> &'static str {
        match self {
            Tile::Mixer => "mixer",
            Tile::Conventional => "conventional",
        }
    }
}

/// Each kit resistor costs a two-tone run about as much as four or five transistors, so
/// a simulated tile holds at most this many.
pub const MOST_KIT_RESISTORS: usize = 10;

/// Refuses a netlist with more kit resistor instances than MOST_KIT_RESISTORS.
pub fn check_resistors(text: &str) -> Result<usize, String> {
    let count = text
        .lines()
        .filter(|line| !line.starts_with('*'))
        .filter(|line| {
            line.split_whitespace()
                .any(|word| word.starts_with("sky130_fd_pr__res_"))
        })
        .count();
    if count > MOST_KIT_RESISTORS {
        return Err(format!(
            "the simulated tile holds {count} kit resistor instances, more than {MOST_KIT_RESISTORS}"
        ));
    }
    Ok(count)
}

pub const MIXER_PORTS: [&str; 9] = ["VDD", "VSS", "RFP", "RFN", "LOP", "LON", "IREF", "OUTP", "OUTN"];

/// One side's R_L segments as one generic kit instance of their summed width, terminals
/// r0, r1 and the substrate. ngspice drops m= on the kit's resistor, and each instance
/// costs a two-tone run seconds.
pub fn load_instance(name: &str, load: &Load, terminals: [&str; 3]) -> String {
    let [from, to, substrate] = terminals;
    format!(
        "{name} {from} {to} {substrate} {GENERIC_RESISTOR} w={} l={}",
        microns(load.shape().width()),
        microns(load.length)
    )
}

/// Lines of one subcircuit body, kit devices only.
struct Body {
    text: String,
}

impl Body {
    /// One kit transistor with all its fingers.
    fn transistor(&mut self, name: &str, kind: Kind, size: DeviceSize, terminals: [&str; 3]) {
        let body = match kind {
            Kind::Nfet => "VSS",
            Kind::Pfet => "VDD",
        };
        let [drain, gate, source] = terminals;
        let line = kit_transistor(
            &format!("X{name}"),
            kind.model(),
            size.fingers,
            size.width,
            size.length,
            [drain, gate, source, body],
        );
        writeln!(self.text, "{line}").unwrap();
    }

    /// Unit MiM plates in parallel, the top plate on the first node.
    fn capacitor(&mut self, name: &str, units: u32, top: &str, bottom: &str) {
        for unit in 1..=units {
            writeln!(
                self.text,
                "X{name}_{unit} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={} l={}",
                microns(CAPACITOR_UNIT.width),
                microns(CAPACITOR_UNIT.length)
            )
            .unwrap();
        }
    }

    /// A gate resistor of `units` unit segments in series, drawn as one segment of their
    /// summed length.
    fn gate_resistor(&mut self, name: &str, units: u32, from: &str, to: &str) {
        writeln!(
            self.text,
            "X{name} {from} {to} VSS {} l={}",
            RESISTOR_UNIT.resistor_model(),
            microns(RESISTOR_UNIT.length * units as f64)
        )
        .unwrap();
    }

    fn load(&mut self, name: &str, load: &Load, from: &str, to: &str) {
        writeln!(
            self.text,
            "{}",
            load_instance(&format!("X{name}"), load, [from, to, "VSS"])
        )
        .unwrap();
    }

    fn section(&mut self, title: &str) {
        writeln!(self.text, "\n* {title}").unwrap();
    }
}

fn gate(record: &Record, name: &str) -> Result<BiasTime, String> {
    let time = record
        .gates
        .iter()
        .find(|time| time.name == name)
        .cloned()
        .ok_or_else(|| format!("the sizing record has no bias RC {name}"))?;
    if time.coupling_units == 0 || time.resistor_units == 0 {
        return Err(format!(
            "the sizing record's {name} needs a coupling capacitor and a gate resistor"
        ));
    }
    Ok(time)
}

fn record_device(record: &Record, name: &str) -> Result<DeviceSize, String> {
    let size = record.device(name).map_err(|error| error.to_string())?;
    size.check(name).map_err(|error| error.to_string())?;
    Ok(size)
}

/// The whole tile from the sizing record, with the mirror array and the
/// switching quad as subcircuits of their own.
pub fn tile(record: &Record, tile: Tile) -> Result<String, String> {
    let sizing = record.sizing().map_err(|error| error.to_string())?;
    sizing.check().map_err(|error| error.to_string())?;
    let main = record_device(record, "M1")?;
    let other_main = record_device(record, "M2")?;
    let auxiliary = record_device(record, "M1a")?;
    let other_auxiliary = record_device(record, "M2a")?;
    let main_gate = gate(record, "M1 gate")?;
    let auxiliary_gate = gate(record, "M1a gate")?;
    let lo_gate = gate(record, "LO gate")?;
    let load = &record.load;
    if load.segments == 0 || !(load.length > 0.0) || load.capacitor_units == 0 {
        return Err("the sizing record's load has no R_L or C_L".into());
    }
    let mixer = tile == Tile::Mixer;

    let mut body = Body {
        text: format!(".subckt {} {}\n", tile.name(), MIXER_PORTS.join(" ")),
    };

    body.section("TRANSCONDUCTORS");
    body.transistor("M1", Kind::Nfet, main, ["A", "main_gate_p", "VSS"]);
    body.transistor("M2", Kind::Nfet, other_main, ["B", "main_gate_n", "VSS"]);
    if mixer {
        body.transistor("M1a", Kind::Nfet, auxiliary, ["C", "auxiliary_gate_p", "VSS"]);
        body.transistor("M2a", Kind::Nfet, other_auxiliary, ["D", "auxiliary_gate_n", "VSS"]);
        for device in mirror_devices(&sizing) {
            body.transistor(
                device.name,
                device.kind,
                device.size,
                [device.drain, device.gate, device.source],
            );
        }

        body.section("MILLER CAPACITORS");
        body.capacitor("CN1", record.miller.units, "C", "A");
        body.capacitor("CN2", record.miller.units, "D", "B");
    }

    body.section("SWITCHING QUAD");
    for device in quad_devices(&sizing) {
        let lo = |port| match port {
            "LOP" => "lo_gate_p",
            "LON" => "lo_gate_n",
            other => other,
        };
        body.transistor(
            device.name,
            device.kind,
            device.size,
            [device.drain, lo(device.gate), device.source],
        );
    }

    body.section("LOAD");
    body.load("RLP", load, "VDD", "OUTP");
    body.load("RLN", load, "VDD", "OUTN");
    body.capacitor("CLP", load.capacitor_units, "OUTP", "VSS");
    body.capacitor("CLN", load.capacitor_units, "OUTN", "VSS");

    body.section("INPUT COUPLING");
    body.capacitor("CG1", main_gate.coupling_units, "main_gate_p", "RFP");
    body.capacitor("CG2", main_gate.coupling_units, "main_gate_n", "RFN");
    body.gate_resistor("RG1", main_gate.resistor_units, "main_bias", "main_gate_p");
    body.gate_resistor("RG2", main_gate.resistor_units, "main_bias", "main_gate_n");
    if mixer {
        body.capacitor("CG1a", auxiliary_gate.coupling_units, "auxiliary_gate_p", "RFP");
        body.capacitor("CG2a", auxiliary_gate.coupling_units, "auxiliary_gate_n", "RFN");
        body.gate_resistor(
            "RG1a",
            auxiliary_gate.resistor_units,
            "auxiliary_bias",
            "auxiliary_gate_p",
        );
        body.gate_resistor(
            "RG2a",
            auxiliary_gate.resistor_units,
            "auxiliary_bias",
            "auxiliary_gate_n",
        );
    }
    body.capacitor("CLOP", lo_gate.coupling_units, "lo_gate_p", "LOP");
    body.capacitor("CLON", lo_gate.coupling_units, "lo_gate_n", "LON");
    body.gate_resistor("RLOP", lo_gate.resistor_units, "switch_bias", "lo_gate_p");
    body.gate_resistor("RLON", lo_gate.resistor_units, "switch_bias", "lo_gate_n");

    body.section("BIAS NETWORK");
    draw_bias(&mut body, &record.bias, mixer)?;
    writeln!(body.text, ".ends {}", tile.name()).unwrap();
    check_resistors(&body.text)?;
    Ok(body.text)
}

pub const BIAS_SUBCIRCUIT: &str = "tile_bias";
pub const BIAS_PORTS: [&str; 6] = ["VDD", "VSS", "IREF", "main_bias", "auxiliary_bias", "switch_bias"];

/// The mirrored IREF network of the tile as its own subcircuit, for decks that bias a
/// circuit as the tile does.
pub fn bias_subcircuit(bias: &BiasRecord, mixer: bool) -> Result<String, String> {
    let mut body = Body {
        text: format!(".subckt {BIAS_SUBCIRCUIT} {}\n", BIAS_PORTS.join(" ")),
    };
    draw_bias(&mut body, bias, mixer)?;
    writeln!(body.text, ".ends {BIAS_SUBCIRCUIT}").unwrap();
    Ok(body.text)
}

/// IREF's sinks, MP0 and its pfet outputs, each with the diode replica it feeds.
fn draw_bias(body: &mut Body, bias: &BiasRecord, mixer: bool) -> Result<(), String> {
    if bias.kept != "mirrored IREF" {
        return Err(format!(
            "the sizing record keeps the {} scheme, and the netlister draws the mirrored IREF network only",
            bias.kept
        ));
    }
    let replica = |width: f64, fingers: u32, name: &str| {
        let size = DeviceSize {
            fingers,
            width,
            length: MAIN_FINGER.length,
        };
        size.check(name).map(|_| size).map_err(|error| error.to_string())
    };
    let main_replica = replica(bias.main_replica_width, bias.replica_fingers, "MR1")?;
    let auxiliary_replica = replica(bias.auxiliary_replica_width, bias.auxiliary_replica_fingers, "MR2")?;
    let switch_replica = replica(bias.switch_replica_width, 1, "MRS")?;
    let sink = |fingers| DeviceSize {
        fingers,
        width: SINK_WIDTH,
        length: SINK_LENGTH,
    };
    let source = |fingers, name: &str| -> Result<DeviceSize, String> {
        if fingers == 0 {
            return Err(format!("the sizing record gives {name} no fingers"));
        }
        Ok(DeviceSize {
            fingers,
            width: SOURCE_WIDTH,
            length: SOURCE_LENGTH,
        })
    };
    body.transistor("MB0", Kind::Nfet, sink(SINK_FINGERS), ["IREF", "IREF", "VSS"]);
    body.transistor("MB1", Kind::Nfet, sink(SINK_FINGERS), ["bias_source", "IREF", "VSS"]);
    body.transistor(
        "MP0",
        Kind::Pfet,
        source(SOURCE_FINGERS, "MP0")?,
        ["bias_source", "bias_source", "VDD"],
    );
    // Each pfet output of MP0 with the diode replica it feeds
    let branches = [
        (
            "MP1",
            bias.main_source_fingers,
            "main_bias",
            Some(("MR1", main_replica)),
            true,
        ),
        (
            "MP2",
            bias.auxiliary_source_fingers,
            "auxiliary_bias",
            Some(("MR2", auxiliary_replica)),
            mixer,
        ),
        ("MP3", bias.switch_source_fingers, "switch_bias", None, true),
    ];
    for (name, fingers, node, replica, drawn) in branches {
        if !drawn {
            continue;
        }
        body.transistor(name, Kind::Pfet, source(fingers, name)?, [node, "bias_source", "VDD"]);
        if let Some((replica_name, size)) = replica {
            body.transistor(replica_name, Kind::Nfet, size, [node, node, "VSS"]);
        }
    }
    body.transistor(
        "MRS",
        Kind::Nfet,
        switch_replica,
        ["switch_bias", "switch_bias", "switch_stack"],
    );
    body.transistor(
        "MRX",
        Kind::Nfet,
        DeviceSize {
            fingers: 1,
            width: MAIN_FINGER.width,
            length: MAIN_FINGER.length,
        },
        ["switch_stack", "main_bias", "VSS"],
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn resistor_count_just_past() {
        let line = "XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=2\n";
        let text = |count: usize| {
            format!(
                ".subckt t a b VSS\n* one sky130_fd_pr__res_ note\n{}.ends t\n",
                line.repeat(count)
            )
        };
        assert_eq!(check_resistors(&text(10)), Ok(10));
        let error = check_resistors(&text(11)).unwrap_err();
        assert!(error.contains("11 kit resistor instances"), "{error}");
        let generic = "XRLP VDD OUTP VSS sky130_fd_pr__res_xhigh_po w=11.46 l=7.2\n";
        assert!(check_resistors(&format!("{}{generic}", text(10))).is_err());
        assert_eq!(
            check_resistors("XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"),
            Ok(0)
        );
    }
}
