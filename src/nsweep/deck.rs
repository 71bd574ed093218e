use std::fmt::Write;
use std::path::Path;

use super::{Form, Stage};
use crate::characterise::Specification;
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
        })
    }

    /// The sources whose currents make the reading: the quad's drain holders, or in the
    /// low-offset form the holders of A and B.
    fn sensed(&self) -> [&'static str; 2] {
        match self.form {
            Form::LowOffset => ["vha", "vhb"],
            Form::LoOn | Form::LoDc => ["vop", "von"],
        }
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
pub fn deck(circuit: &Circuit, library: &Path, fingers: u32, setting: Setting) -> String {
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

    writeln!(text, "\n* SUPPLY").unwrap();
    writeln!(text, "vdd VDD 0 {}", circuit.vdd).unwrap();
    writeln!(text, "vss VSS 0 0").unwrap();

    writeln!(text, "\n* RF DRIVE").unwrap();
    let tones = form.tones();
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

    // ngspice counts a branch current into a source's plus terminal as positive, so the
    // current that flows into A and B from above is minus the sensed sources' currents.
    let [first, second] = circuit.sensed();
    let last = POINTS - 2;
    writeln!(text, "\n.control").unwrap();
    writeln!(text, "save i({first}) i({second}) v(a)").unwrap();
    writeln!(text, "tran {STEP} {STOP} {START} {}", setting.max_step()).unwrap();
    writeln!(text, "linearize i({first}) i({second}) v(a)").unwrap();
    writeln!(text, "let reading = -(i({first}) + i({second})) / 2").unwrap();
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
    text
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
        }
    }

    fn written(stage: Stage, form: Form, fingers: u32) -> String {
        deck(
            &circuit(stage, form),
            Path::new("/kit/sky130.lib.spice"),
            fingers,
            Setting::Sweep,
        )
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
        );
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
}
