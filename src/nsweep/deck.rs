use std::fmt::Write;
use std::path::Path;

use super::{Form, Stage};
use crate::characterise::Specification;
use crate::netlist::{self, Tile};
use crate::sizing::record::Record;
use crate::sizing::{DeviceSize, Kind, CAPACITOR_UNIT};
use crate::spice::{kit_transistor, microns, SEED};

// TRANSIENT
// One LO period is 416.67 ps. The step is T_LO/16 and the record runs from 100 ns to 600 ns,
// one period of the 2 MHz grid that every tone sits on.
pub const STEP: &str = "26.041666666667p";
pub const STOP: &str = "600n";
pub const START: &str = "100n";
pub const POINTS: usize = 19201;

/// Peak of each tone on each side, -30 dBm differential in 50 Ohm.
pub const TONE_AMPLITUDE: f64 = 5e-3;

pub const LO_FREQUENCY: f64 = 2.4e9;
pub const LO_AMPLITUDE: f64 = 0.6;

/// IREF as the two-tone bench sinks it.
pub const REFERENCE_CURRENT: f64 = 10e-6;

/// The transient's accuracy: the sweep's, or the convergence run's at half the step.
/// The sweep needs the convergence run's tolerances too. At reltol 1e-4 and T_LO/64 the
/// LO-on reading near the null was 3 dB off the converged one, and at T_LO/32 with
/// reltol 1e-6, vntol 1e-9 and chgtol 1e-18 it was within 0.1 dB.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Setting {
    Sweep,
    Convergence,
}

impl Setting {
    /// T_LO/32 or T_LO/64.
    pub fn max_step(self) -> &'static str {
        match self {
            Setting::Sweep => "13.020833333333p",
            Setting::Convergence => "6.5104166666667p",
        }
    }

    pub fn options(self) -> &'static str {
        "reltol=1e-6 vntol=1e-9 chgtol=1e-18"
    }
}

/// Everything a deck of one stage, form and corner needs, M3a's fingers aside.
#[derive(Clone, Debug, PartialEq)]
pub struct Circuit {
    pub stage: Stage,
    pub form: Form,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub main_vgs: f64,
    pub auxiliary_vgs: f64,
    pub quad_drain: f64,
    pub lo_bias: f64,
    /// The DC level that holds nodes A and B in the low-offset form.
    pub node_a: f64,
    /// M1, M2, M1a, M2a.
    pub transconductors: [DeviceSize; 4],
    /// M3a and M4a, whose finger count the sweep sets.
    pub mirrors: [DeviceSize; 2],
    /// M5a and M6a.
    pub diodes: [DeviceSize; 2],
    /// M3, M4, M5, M6.
    pub quad: [DeviceSize; 4],
    pub miller_units: u32,
    /// The netlister's mixer, which the whole-tile form copies for every run.
    pub tile: Option<String>,
}

impl Circuit {
    pub fn from_record(
        record: &Record,
        specification: &Specification,
        corner: &str,
        stage: Stage,
        form: Form,
    ) -> Result<Circuit, String> {
        let kit = specification.corner(corner)?;
        let predicted = record
            .corners
            .iter()
            .find(|entry| entry.name == corner)
            .ok_or_else(|| format!("the sizing record has no corner {corner}"))?;
        if (predicted.vdd - kit.vdd).abs() > 1e-9 || (predicted.temp - kit.temp).abs() > 1e-9 {
            return Err(format!(
                "corner {corner}: the sizing record has {} V at {} C where the limits file gives {} V at {} C",
                predicted.vdd, predicted.temp, kit.vdd, kit.temp
            ));
        }
        let device = |name: &str| -> Result<DeviceSize, String> {
            let size = record.device(name).map_err(|error| error.to_string())?;
            size.check(name).map_err(|error| error.to_string())?;
            Ok(size)
        };
        Ok(Circuit {
            stage,
            form,
            corner: corner.to_string(),
            process: kit.process.clone(),
            vdd: kit.vdd,
            temp: kit.temp,
            main_vgs: predicted.main_vgs,
            auxiliary_vgs: predicted.auxiliary_vgs,
            quad_drain: predicted.quad_drain,
            lo_bias: predicted.lo_bias,
            node_a: record.point.node_a,
            transconductors: [device("M1")?, device("M2")?, device("M1a")?, device("M2a")?],
            mirrors: [device("M3a")?, device("M4a")?],
            diodes: [device("M5a")?, device("M6a")?],
            quad: [device("M3")?, device("M4")?, device("M5")?, device("M6")?],
            miller_units: record.miller.units,
            tile: match form {
                Form::Whole => {
                    let text = netlist::tile(record, Tile::Mixer)?;
                    run_copy(&text, stage, 1)?;
                    Some(text)
                }
                _ => None,
            },
        })
    }

    /// The sources whose currents make the reading: the quad's drain holders, or in the
    /// low-offset form the holders of A and B.
    fn sensed(&self) -> [&'static str; 2] {
        match self.form {
            Form::LowOffset => ["vha", "vhb"],
            Form::LoOn | Form::LoDc => ["vop", "von"],
            Form::Whole => ["vsense_a", "vsense_b"],
        }
    }

    /// The common-mode current into A and B from above, from the sensed sources.
    fn reading(&self) -> String {
        let [first, second] = self.sensed();
        // ngspice counts a branch current into a source's plus terminal as positive. The
        // holders of the other forms sit above A and B, the sense sources between them.
        match self.form {
            Form::Whole => format!("(i({first}) + i({second})) / 2"),
            _ => format!("-(i({first}) + i({second})) / 2"),
        }
    }
}

// WHOLE TILE

/// The run's copy of the netlister's mixer, flat, with M3a and M4a at `fingers` or left
/// out at zero, the quad's sources on 0 V sense sources to A and B, and for the
/// summed-drain stage both auxiliary drains on the diode M6a.
pub fn run_copy(tile: &str, stage: Stage, fingers: u32) -> Result<String, String> {
    let body = tile
        .split_once(".subckt mixer ")
        .and_then(|(_, rest)| rest.split_once(".ends mixer"))
        .map(|(body, _)| body)
        .ok_or("the netlister's text holds no mixer subcircuit")?;
    let summed = stage == Stage::SummedDrain;
    let edited = ["XM2a", "XM3a", "XM4a", "XM5a", "XM3", "XM4", "XM5", "XM6"];
    let mut found = [0usize; 8];
    let mut copy = String::new();
    for line in body.lines().skip(1) {
        let mut words: Vec<String> = line.split_whitespace().map(String::from).collect();
        let Some(index) = words
            .first()
            .and_then(|name| edited.iter().position(|edit| edit == name))
        else {
            writeln!(copy, "{line}").unwrap();
            continue;
        };
        found[index] += 1;
        if words.len() < 5 {
            return Err(format!("the netlister's {} line is short: {line}", edited[index]));
        }
        match edited[index] {
            "XM2a" if summed => words[1] = "C".into(),
            "XM3a" | "XM4a" => {
                if fingers == 0 {
                    continue;
                }
                if summed && words[0] == "XM3a" {
                    words[2] = "C".into();
                }
                let mut counted = 0;
                for word in words.iter_mut() {
                    for key in ["m=", "mult="] {
                        if word.starts_with(key) {
                            *word = format!("{key}{fingers}");
                            counted += 1;
                        }
                    }
                }
                if counted != 2 {
                    return Err(format!("the netlister's {} line has no m= and mult=: {line}", words[0]));
                }
            }
            "XM5a" if summed => continue,
            "XM3" | "XM4" | "XM5" | "XM6" => {
                words[3] = match words[3].as_str() {
                    "A" => "quad_a".into(),
                    "B" => "quad_b".into(),
                    other => return Err(format!("the netlister's {} has its source at {other}", words[0])),
                }
            }
            _ => {}
        }
        writeln!(copy, "{}", words.join(" ")).unwrap();
    }
    if let Some(index) = found.iter().position(|&count| count != 1) {
        return Err(format!(
            "the netlister's mixer holds {} {} lines where the copy needs one",
            found[index], edited[index]
        ));
    }
    writeln!(copy, "\n* SENSE SOURCES").unwrap();
    writeln!(copy, "vsense_a quad_a A 0").unwrap();
    writeln!(copy, "vsense_b quad_b B 0").unwrap();
    Ok(copy)
}

/// Supply, IREF, LO and both tones on RFP and RFN, as the two-tone bench drives the tile.
fn bench_drive(text: &mut String, circuit: &Circuit, tones: [f64; 2]) {
    writeln!(text, "\n* SUPPLY, REFERENCE AND LO").unwrap();
    writeln!(text, "vdd VDD 0 {}", circuit.vdd).unwrap();
    writeln!(text, "vss VSS 0 0").unwrap();
    writeln!(text, "iref 0 IREF dc {REFERENCE_CURRENT:e}").unwrap();
    writeln!(text, "vlop LOP 0 sin(0 {LO_AMPLITUDE} {LO_FREQUENCY:e})").unwrap();
    writeln!(text, "vlon LON 0 sin(0 {} {LO_FREQUENCY:e})", -LO_AMPLITUDE).unwrap();

    writeln!(text, "\n* TONES").unwrap();
    let [first, second] = tones;
    for (port, sign) in [("RFP", 1.0), ("RFN", -1.0)] {
        let middle = format!("{}_tone", port.to_lowercase());
        let amplitude = sign * TONE_AMPLITUDE;
        writeln!(
            text,
            "v{}_1 {port} {middle} sin(0 {amplitude:e} {first:e})",
            port.to_lowercase()
        )
        .unwrap();
        writeln!(
            text,
            "v{}_2 {middle} 0 sin(0 {amplitude:e} {second:e})",
            port.to_lowercase()
        )
        .unwrap();
    }
}

fn transistor(text: &mut String, name: &str, kind: Kind, size: DeviceSize, terminals: [&str; 3]) {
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
    writeln!(text, "{line}").unwrap();
}

/// A gate at bias plus both tones, or minus them, from series sin sources.
fn drive(text: &mut String, gate: &str, bias: &str, plus: bool, tones: [f64; 2]) {
    let middle = format!("{gate}_tone");
    let [first, second] = tones;
    for (number, frequency, upper, lower) in [(1, first, middle.as_str(), bias), (2, second, gate, middle.as_str())] {
        let (positive, negative) = if plus { (upper, lower) } else { (lower, upper) };
        writeln!(
            text,
            "v{gate}_{number} {positive} {negative} sin(0 {TONE_AMPLITUDE:e} {frequency:e})"
        )
        .unwrap();
    }
}

/// The transient deck of one run, M3a and M4a at `fingers`, or left out at zero.
pub fn deck(circuit: &Circuit, library: &Path, fingers: u32, setting: Setting) -> Result<String, String> {
    let mut text = String::new();
    let form = circuit.form;
    let quad = form != Form::LowOffset;
    let with_miller = circuit.stage == Stage::Tile && quad && circuit.miller_units > 0;
    writeln!(
        text,
        "N sweep {} {} at {}, M3a and M4a at {fingers} fingers",
        circuit.stage.name(),
        form.name(),
        circuit.corner
    )
    .unwrap();
    writeln!(text, ".lib \"{}\" {}", library.display(), circuit.process).unwrap();
    writeln!(text, ".temp {}", circuit.temp).unwrap();
    writeln!(text, ".option seed={SEED}").unwrap();
    writeln!(text, ".options {}", setting.options()).unwrap();

    let tones = form.tones();
    if form == Form::Whole {
        bench_drive(&mut text, circuit, tones);
        writeln!(text, "\n* TILE").unwrap();
        let tile = circuit
            .tile
            .as_deref()
            .ok_or("the whole-tile form has no netlist of the tile")?;
        text.push_str(&run_copy(tile, circuit.stage, fingers)?);
        control(&mut text, circuit, setting);
        return Ok(text);
    }

    writeln!(text, "\n* SUPPLY").unwrap();
    writeln!(text, "vdd VDD 0 {}", circuit.vdd).unwrap();
    writeln!(text, "vss VSS 0 0").unwrap();

    writeln!(text, "\n* RF DRIVE").unwrap();
    writeln!(text, "vmain_bias main_bias 0 {}", circuit.main_vgs).unwrap();
    writeln!(text, "vauxiliary_bias auxiliary_bias 0 {}", circuit.auxiliary_vgs).unwrap();
    drive(&mut text, "main_gate_p", "main_bias", true, tones);
    drive(&mut text, "main_gate_n", "main_bias", false, tones);
    drive(&mut text, "auxiliary_gate_p", "auxiliary_bias", true, tones);
    drive(&mut text, "auxiliary_gate_n", "auxiliary_bias", false, tones);

    if quad {
        writeln!(text, "\n* LO AND QUAD DRAINS").unwrap();
        let bias = circuit.lo_bias;
        if form == Form::LoOn {
            writeln!(text, "vlop lo_p 0 sin({bias} {LO_AMPLITUDE} {LO_FREQUENCY:e})").unwrap();
            writeln!(text, "vlon lo_n 0 sin({bias} {} {LO_FREQUENCY:e})", -LO_AMPLITUDE).unwrap();
        } else {
            writeln!(text, "vlop lo_p 0 {bias}").unwrap();
            writeln!(text, "vlon lo_n 0 {bias}").unwrap();
        }
        writeln!(text, "vop OUTP 0 {}", circuit.quad_drain).unwrap();
        writeln!(text, "von OUTN 0 {}", circuit.quad_drain).unwrap();
    } else {
        writeln!(text, "\n* NODES A AND B HELD").unwrap();
        writeln!(text, "vha A 0 {}", circuit.node_a).unwrap();
        writeln!(text, "vhb B 0 {}", circuit.node_a).unwrap();
    }

    writeln!(text, "\n* TRANSCONDUCTORS").unwrap();
    let [main, other_main, auxiliary, other_auxiliary] = circuit.transconductors;
    let summed = circuit.stage == Stage::SummedDrain;
    let other_node = if summed { "C" } else { "D" };
    transistor(&mut text, "M1", Kind::Nfet, main, ["A", "main_gate_p", "VSS"]);
    transistor(&mut text, "M2", Kind::Nfet, other_main, ["B", "main_gate_n", "VSS"]);
    transistor(
        &mut text,
        "M1a",
        Kind::Nfet,
        auxiliary,
        ["C", "auxiliary_gate_p", "VSS"],
    );
    transistor(
        &mut text,
        "M2a",
        Kind::Nfet,
        other_auxiliary,
        [other_node, "auxiliary_gate_n", "VSS"],
    );

    writeln!(text, "\n* MIRRORS").unwrap();
    let [diode, other_diode] = circuit.diodes;
    if !summed {
        transistor(&mut text, "M5a", Kind::Pfet, diode, ["D", "D", "VDD"]);
    }
    transistor(&mut text, "M6a", Kind::Pfet, other_diode, ["C", "C", "VDD"]);
    if fingers > 0 {
        let [mirror, other_mirror] = circuit.mirrors.map(|size| DeviceSize { fingers, ..size });
        transistor(&mut text, "M3a", Kind::Pfet, mirror, ["A", other_node, "VDD"]);
        transistor(&mut text, "M4a", Kind::Pfet, other_mirror, ["B", "C", "VDD"]);
    }

    if with_miller {
        writeln!(text, "\n* MILLER CAPACITORS").unwrap();
        for (name, top, bottom) in [("CN1", "C", "A"), ("CN2", "D", "B")] {
            for unit in 1..=circuit.miller_units {
                writeln!(
                    text,
                    "X{name}_{unit} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={} l={}",
                    microns(CAPACITOR_UNIT.width),
                    microns(CAPACITOR_UNIT.length)
                )
                .unwrap();
            }
        }
    }

    if quad {
        writeln!(text, "\n* SWITCHING QUAD").unwrap();
        let [m3, m4, m5, m6] = circuit.quad;
        transistor(&mut text, "M3", Kind::Nfet, m3, ["OUTP", "lo_p", "A"]);
        transistor(&mut text, "M4", Kind::Nfet, m4, ["OUTN", "lo_n", "A"]);
        transistor(&mut text, "M5", Kind::Nfet, m5, ["OUTP", "lo_n", "B"]);
        transistor(&mut text, "M6", Kind::Nfet, m6, ["OUTN", "lo_p", "B"]);
    }

    control(&mut text, circuit, setting);
    Ok(text)
}

/// The transient and the single-bin DFT of the reading.
fn control(text: &mut String, circuit: &Circuit, setting: Setting) {
    let form = circuit.form;
    let [first, second] = circuit.sensed();
    let last = POINTS - 2;
    writeln!(text, "\n.control").unwrap();
    writeln!(text, "save i({first}) i({second}) v(a)").unwrap();
    writeln!(text, "tran {STEP} {STOP} {START} {}", setting.max_step()).unwrap();
    writeln!(text, "linearize i({first}) i({second}) v(a)").unwrap();
    writeln!(text, "let reading = {}", circuit.reading()).unwrap();
    writeln!(text, "let points = length(reading)").unwrap();
    writeln!(text, "if points ne {POINTS}").unwrap();
    writeln!(
        text,
        "  echo \"error: the linearized record holds $&points points where the DFT needs {POINTS}\""
    )
    .unwrap();
    writeln!(text, "else").unwrap();

    // The last point repeats the first, one 2 MHz period on, so the DFT drops it. A
    // record of the wrong length leaks the DC current into the bin.
    writeln!(text, "  let record = reading[0,{last}]").unwrap();
    writeln!(text, "  let node = v(a)").unwrap();
    writeln!(text, "  let node = node[0,{last}]").unwrap();
    writeln!(text, "  let t = time[0,{last}] - time[0]").unwrap();
    let frequency = form.im2_frequency();
    writeln!(
        text,
        "  let im2_re = 2 * mean(record * cos(2 * pi * {frequency:e} * t))"
    )
    .unwrap();
    writeln!(
        text,
        "  let im2_im = -2 * mean(record * sin(2 * pi * {frequency:e} * t))"
    )
    .unwrap();
    writeln!(text, "  let node_a_mean = mean(node)").unwrap();
    writeln!(text, "  set numdgt=12").unwrap();
    writeln!(text, "  print im2_re im2_im node_a_mean").unwrap();
    writeln!(text, "end\n.endc\n.end").unwrap();
}

#[cfg(test)]
mod tests {
    use super::*;

    fn size(fingers: u32, width: f64) -> DeviceSize {
        DeviceSize {
            fingers,
            width,
            length: 0.15,
        }
    }

    fn circuit(stage: Stage, form: Form) -> Circuit {
        Circuit {
            stage,
            form,
            corner: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
            main_vgs: 0.861,
            auxiliary_vgs: 0.68,
            quad_drain: 1.0976,
            lo_bias: 1.1707,
            node_a: 0.288,
            transconductors: [size(20, 2.0), size(20, 2.0), size(10, 1.0), size(10, 1.0)],
            mirrors: [size(16, 1.0), size(16, 1.0)],
            diodes: [size(2, 1.0), size(2, 1.0)],
            quad: [size(6, 2.0); 4],
            miller_units: 1,
            tile: None,
        }
    }

    fn written(stage: Stage, form: Form, fingers: u32) -> String {
        deck(
            &circuit(stage, form),
            Path::new("/kit/sky130.lib.spice"),
            fingers,
            Setting::Sweep,
        )
        .unwrap()
    }

    fn line<'a>(text: &'a str, start: &str) -> Option<&'a str> {
        text.lines().find(|line| line.starts_with(start))
    }

    #[test]
    fn tile_lo_on_deck() {
        let text = written(Stage::Tile, Form::LoOn, 13);
        assert_eq!(
            line(&text, "XM3a "),
            Some("XM3a A D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=13 mult=13")
        );
        assert_eq!(
            line(&text, "XM4a "),
            Some("XM4a B C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=13 mult=13")
        );
        assert_eq!(line(&text, "vlop "), Some("vlop lo_p 0 sin(1.1707 0.6 2.4e9)"));
        assert_eq!(line(&text, "vlon "), Some("vlon lo_n 0 sin(1.1707 -0.6 2.4e9)"));
        for tone in ["2.404e9", "2.41e9"] {
            assert_eq!(text.matches(&format!("sin(0 5e-3 {tone})")).count(), 4, "{tone}");
        }
        assert!(text.contains("if points ne 19201\n"));
        assert!(text.contains("echo \"error: the linearized record holds"));
        assert!(text.contains("let record = reading[0,19199]\n"));
        assert!(text.contains("2 * pi * 6e6 * t"));
        assert!(text.contains("tran 26.041666666667p 600n 100n 13.020833333333p\n"));
        assert!(text.contains(".options reltol=1e-6 vntol=1e-9 chgtol=1e-18\n"));
        assert!(text.contains("let reading = -(i(vop) + i(von)) / 2\n"));
        assert!(text.contains(".lib \"/kit/sky130.lib.spice\" tt\n"));
        assert!(text.contains(".option seed=1\n"));
        assert!(line(&text, "XCN1_1 C A sky130_fd_pr__cap_mim_m3_1").is_some());
        assert!(line(&text, "XCN2_1 D B sky130_fd_pr__cap_mim_m3_1").is_some());
        assert_eq!(
            line(&text, "XM3 "),
            Some("XM3 OUTP lo_p A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6")
        );
        assert_eq!(
            line(&text, "XM6 "),
            Some("XM6 OUTN lo_p B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6")
        );
    }

    #[test]
    fn gates_carry_both_tones_with_opposite_signs() {
        let text = written(Stage::Tile, Form::LoOn, 16);
        assert!(text.contains("vmain_gate_p_1 main_gate_p_tone main_bias sin(0 5e-3 2.404e9)\n"));
        assert!(text.contains("vmain_gate_p_2 main_gate_p main_gate_p_tone sin(0 5e-3 2.41e9)\n"));
        assert!(text.contains("vmain_gate_n_1 main_bias main_gate_n_tone sin(0 5e-3 2.404e9)\n"));
        assert!(text.contains("vmain_gate_n_2 main_gate_n_tone main_gate_n sin(0 5e-3 2.41e9)\n"));
        assert!(text.contains("vauxiliary_bias auxiliary_bias 0 0.68\n"));
    }

    #[test]
    fn lo_dc_and_convergence_decks() {
        let text = written(Stage::Tile, Form::LoDc, 16);
        assert_eq!(line(&text, "vlop "), Some("vlop lo_p 0 1.1707"));
        assert_eq!(line(&text, "vlon "), Some("vlon lo_n 0 1.1707"));
        assert!(line(&text, "XCN1_1 ").is_some());
        let fine = deck(
            &circuit(Stage::Tile, Form::LoOn),
            Path::new("kit.lib"),
            16,
            Setting::Convergence,
        )
        .unwrap();
        assert!(fine.contains("tran 26.041666666667p 600n 100n 6.5104166666667p\n"));
        assert!(fine.contains(".options reltol=1e-6 vntol=1e-9 chgtol=1e-18\n"));
    }

    #[test]
    fn summed_drain_deck() {
        let text = written(Stage::SummedDrain, Form::LoOn, 8);
        assert!(line(&text, "XM5a ").is_none());
        assert_eq!(
            line(&text, "XM6a "),
            Some("XM6a C C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2")
        );
        assert_eq!(
            text.lines()
                .filter(|line| line.starts_with("XM") && line.contains(" C C VDD "))
                .count(),
            1
        );
        assert_eq!(
            line(&text, "XM3a "),
            Some("XM3a A C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=8 mult=8")
        );
        assert!(line(&text, "XM2a ")
            .unwrap()
            .starts_with("XM2a C auxiliary_gate_n VSS VSS "));
        assert!(!text
            .lines()
            .any(|line| line.starts_with('X') && line.split_whitespace().any(|node| node == "D")));
        assert!(!text.contains("cap_mim"));
    }

    #[test]
    fn reference_deck_has_no_mirror() {
        let text = written(Stage::Tile, Form::LoOn, 0);
        assert!(line(&text, "XM3a ").is_none());
        assert!(line(&text, "XM4a ").is_none());
        assert!(line(&text, "XM5a ").is_some());
        assert!(text.contains("M3a and M4a at 0 fingers"));
    }

    #[test]
    fn low_offset_deck() {
        let text = written(Stage::Tile, Form::LowOffset, 16);
        for device in ["XM3 ", "XM4 ", "XM5 ", "XM6 ", "vlop", "vop "] {
            assert!(line(&text, device).is_none(), "{device}");
        }
        assert!(!text.contains("cap_mim"));
        assert_eq!(line(&text, "vha "), Some("vha A 0 0.288"));
        assert_eq!(line(&text, "vhb "), Some("vhb B 0 0.288"));
        assert!(text.contains("let reading = -(i(vha) + i(vhb)) / 2\n"));
        assert!(text.contains("sin(0 5e-3 1e8)"));
        assert!(text.contains("sin(0 5e-3 1.04e8)"));
        assert!(text.contains("2 * pi * 4e6 * t"));
    }

    const TILE: &str = ".subckt mixer VDD VSS RFP RFN LOP LON IREF OUTP OUTN\n\
        XM1 A main_gate_p VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=20 mult=20\n\
        XM2a D auxiliary_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=10 mult=10\n\
        XM3a A D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16\n\
        XM4a B C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16\n\
        XM5a D D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2\n\
        XM3 OUTP lo_gate_p A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6\n\
        XM4 OUTN lo_gate_n A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6\n\
        XM5 OUTP lo_gate_n B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6\n\
        XM6 OUTN lo_gate_p B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6\n\
        XRLP VDD OUTP VSS sky130_fd_pr__res_xhigh_po w=11.46 l=7.24\n\
        .ends mixer\n";

    #[test]
    fn whole_tile_copy_senses_the_quad() {
        let copy = run_copy(TILE, Stage::Tile, 9).unwrap();
        assert_eq!(
            line(&copy, "XM3a "),
            Some("XM3a A D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=9 mult=9")
        );
        assert_eq!(
            line(&copy, "XM4a "),
            Some("XM4a B C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=9 mult=9")
        );
        assert_eq!(
            line(&copy, "XM4 "),
            Some("XM4 OUTN lo_gate_n quad_a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6")
        );
        assert!(line(&copy, "XM6 ").unwrap().contains(" lo_gate_p quad_b VSS "));
        assert!(copy.contains("vsense_a quad_a A 0\nvsense_b quad_b B 0\n"));
        assert!(line(&copy, "XRLP ").is_some() && line(&copy, "XM1 ").is_some());
        assert!(!copy.contains(".subckt") && !copy.contains(".ends"));

        let reference = run_copy(TILE, Stage::Tile, 0).unwrap();
        assert!(line(&reference, "XM3a ").is_none() && line(&reference, "XM4a ").is_none());
        assert!(line(&reference, "XM5a ").is_some());
    }

    #[test]
    fn summed_drain_copy_puts_both_drains_on_one_diode() {
        let copy = run_copy(TILE, Stage::SummedDrain, 5).unwrap();
        assert!(line(&copy, "XM5a ").is_none());
        assert!(line(&copy, "XM2a ")
            .unwrap()
            .starts_with("XM2a C auxiliary_gate_n VSS VSS "));
        assert!(line(&copy, "XM3a ").unwrap().starts_with("XM3a A C VDD VDD "));
        assert!(line(&copy, "XM4a ").unwrap().starts_with("XM4a B C VDD VDD "));
    }

    #[test]
    fn copy_refuses_a_netlist_it_cannot_edit() {
        let error = run_copy(&TILE.replace("XM5a D D", "XM5b D D"), Stage::Tile, 9).unwrap_err();
        assert!(error.contains("holds 0 XM5a lines"), "{error}");
        let twice = TILE.replace(".ends", "XM3 OUTP lo_gate_p A VSS x w=2\n.ends");
        assert!(run_copy(&twice, Stage::Tile, 9)
            .unwrap_err()
            .contains("holds 2 XM3 lines"));
        let moved = TILE.replace("lo_gate_n B VSS", "lo_gate_n E VSS");
        assert!(run_copy(&moved, Stage::Tile, 9).unwrap_err().contains("source at E"));
        let bare = TILE.replace("w=1 l=0.15 nf=1 m=16 mult=16", "w=16 l=0.15");
        assert!(run_copy(&bare, Stage::Tile, 9).unwrap_err().contains("no m= and mult="));
        assert!(run_copy("XM1 A B C D x", Stage::Tile, 9).is_err());
    }

    #[test]
    fn whole_tile_deck_drives_the_ports() {
        let mut whole = circuit(Stage::Tile, Form::Whole);
        assert!(deck(&whole, Path::new("kit.lib"), 9, Setting::Sweep).is_err());
        whole.tile = Some(TILE.into());
        let text = deck(&whole, Path::new("kit.lib"), 9, Setting::Sweep).unwrap();
        assert_eq!(line(&text, "iref "), Some("iref 0 IREF dc 1e-5"));
        assert_eq!(line(&text, "vlop "), Some("vlop LOP 0 sin(0 0.6 2.4e9)"));
        assert_eq!(line(&text, "vlon "), Some("vlon LON 0 sin(0 -0.6 2.4e9)"));
        assert!(text.contains("vrfp_1 RFP rfp_tone sin(0 5e-3 2.404e9)\nvrfp_2 rfp_tone 0 sin(0 5e-3 2.41e9)\n"));
        assert!(text.contains("vrfn_1 RFN rfn_tone sin(0 -5e-3 2.404e9)\nvrfn_2 rfn_tone 0 sin(0 -5e-3 2.41e9)\n"));
        assert!(text.contains("let reading = (i(vsense_a) + i(vsense_b)) / 2\n"));
        assert!(text.contains("2 * pi * 6e6 * t"));
        assert!(text.contains(".options reltol=1e-6 vntol=1e-9 chgtol=1e-18\n"));
        assert!(line(&text, "vop ").is_none() && line(&text, "vmain_bias ").is_none());
    }
}
