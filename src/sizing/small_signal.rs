use std::f64::consts::PI;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::record::Record;
use super::Kind;
use crate::characterise::{Corner, Specification};
use crate::spice::{Simulator, Slots, Table};

/// LO amplitude per side, V peak, as the plan drives the switches.
pub const LO_PEAK: f64 = 0.6;

/// Frequency of the admittances, low enough for them to be quasi-static.
pub const MEASURE_FREQUENCY: f64 = 100e6;

/// Frequency of the channel noise, far above the flicker corner.
pub const NOISE_FREQUENCY: f64 = 1e9;

/// Boltzmann's constant in J/K.
pub const BOLTZMANN: f64 = 1.380649e-23;

/// Gate step of the switch sweep, which runs from 0 V to VDD.
const GATE_STEP: f64 = 0.001;

/// Largest difference between the balanced switch finger's current at lo_bias and its share.
pub const LO_BIAS_TOLERANCE: f64 = 1e-3;

/// Largest difference between the diode's |Vgs| and |Vds|.
pub const DIODE_TOLERANCE: f64 = 1e-3;

// BIAS

/// One device's bias in magnitudes, as one finger sees it. Pfets hang from VDD.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FingerBias {
    pub kind: Kind,
    pub width: f64,
    pub length: f64,
    pub fingers: u32,
    pub vgs: f64,
    pub vds: f64,
}

/// One switch of a pair in the balanced LO state, source at node A and bulk at ground.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SwitchBias {
    pub width: f64,
    pub length: f64,
    pub fingers: u32,
    pub current: f64,
    pub node_a: f64,
    pub output: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CornerBias {
    pub corner: Corner,
    pub main: FingerBias,
    pub auxiliary: FingerBias,
    pub diode: FingerBias,
    pub mirror: FingerBias,
    pub switch: SwitchBias,
}

fn check_size(device: &str, width: f64, length: f64, fingers: u32) -> Result<(), String> {
    if fingers == 0 {
        return Err(format!("{device}: zero fingers"));
    }
    for (name, value) in [("width", width), ("length", length)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{device}: {name} {value} um is not positive"));
        }
    }
    Ok(())
}

fn check_voltage(device: &str, name: &str, value: f64, vdd: f64) -> Result<(), String> {
    if !(value.is_finite() && value >= 0.0 && value <= vdd) {
        return Err(format!(
            "{device}: {name} {value} V is not between 0 V and VDD = {vdd} V"
        ));
    }
    Ok(())
}

impl FingerBias {
    fn check(&self, device: &str, vdd: f64) -> Result<(), String> {
        check_size(device, self.width, self.length, self.fingers)?;
        check_voltage(device, "|Vgs|", self.vgs, vdd)?;
        check_voltage(device, "|Vds|", self.vds, vdd)
    }

    /// Gate and drain voltages to ground and the node of source and bulk.
    fn terminals(&self, vdd: f64) -> (f64, f64, &'static str) {
        match self.kind {
            Kind::Nfet => (self.vgs, self.vds, "0"),
            Kind::Pfet => (vdd - self.vgs, vdd - self.vds, "top"),
        }
    }
}

impl SwitchBias {
    fn check(&self, vdd: f64) -> Result<(), String> {
        check_size("switch", self.width, self.length, self.fingers)?;
        if !(self.current.is_finite() && self.current > 0.0) {
            return Err(format!("switch: current {} A is not positive", self.current));
        }
        check_voltage("switch", "node A", self.node_a, vdd)?;
        check_voltage("switch", "output", self.output, vdd)?;
        if self.output <= self.node_a {
            return Err(format!(
                "switch: the output {} V is not above node A at {} V",
                self.output, self.node_a
            ));
        }
        Ok(())
    }

    /// The current of one finger of one switch.
    pub fn finger_current(&self) -> f64 {
        self.current / self.fingers as f64
    }
}

impl CornerBias {
    pub fn check(&self) -> Result<(), String> {
        let vdd = self.corner.vdd;
        if !(vdd.is_finite() && vdd > 0.0) {
            return Err(format!("VDD {vdd} V is not positive"));
        }
        self.main.check("main", vdd)?;
        self.auxiliary.check("auxiliary", vdd)?;
        self.diode.check("diode", vdd)?;
        self.mirror.check("mirror", vdd)?;
        self.switch.check(vdd)?;
        if (self.diode.vgs - self.diode.vds).abs() > DIODE_TOLERANCE {
            return Err(format!(
                "diode: |Vgs| {} V and |Vds| {} V differ, but its gate is tied to its drain",
                self.diode.vgs, self.diode.vds
            ));
        }
        Ok(())
    }

    /// The sized devices at the record's design corner: M1, M1a, the diode M5a, the
    /// mirror M3a and the switch M3, which carries I_sw / 2 with its source at V_A.
    pub fn from_record(record: &Record, corner: &Corner) -> Result<CornerBias, String> {
        if record.point.corner != corner.name {
            return Err(format!(
                "the sizing record holds the bias at {}, not at {}",
                record.point.corner, corner.name
            ));
        }
        let device = |name: &str| {
            record
                .devices
                .iter()
                .find(|device| device.name == name)
                .ok_or_else(|| format!("the sizing record has no device {name}"))
        };
        let finger = |name: &str| -> Result<FingerBias, String> {
            let device = device(name)?;
            Ok(FingerBias {
                kind: device.kind,
                width: device.size.width,
                length: device.size.length,
                fingers: device.size.fingers,
                vgs: device.vgs,
                vds: device.vds,
            })
        };
        let switch = device("M3")?;
        let bias = CornerBias {
            corner: corner.clone(),
            main: finger("M1")?,
            auxiliary: finger("M1a")?,
            diode: finger("M5a")?,
            mirror: finger("M3a")?,
            switch: SwitchBias {
                width: switch.size.width,
                length: switch.size.length,
                fingers: switch.size.fingers,
                current: switch.id,
                node_a: record.point.node_a,
                output: record.point.node_a + switch.vds,
            },
        };
        bias.check()?;
        Ok(bias)
    }
}

// RESULTS

/// Whole-device admittances in S and F, gate and drain driven in turn, source and bulk
/// at AC ground. With Y_ij the current into terminal i per volt at terminal j, gm is
/// Re Y_dg, gds is Re Y_dd, cgg is Im Y_gg / w, cgd is -Im Y_gd / w, cdg is -Im Y_dg / w
/// and cdd is Im Y_dd / w. A pfet hung from VDD takes the same definitions with its
/// small-signal voltages to AC ground, which makes its gm and gds positive magnitudes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TwoPort {
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub cgd: f64,
    pub cdg: f64,
    pub cdd: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Admittance {
    pub conductance: f64,
    pub capacitance: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SmallSignal {
    pub corner: String,
    pub main: TwoPort,
    pub auxiliary: TwoPort,
    pub mirror: TwoPort,
    /// The diode with its gate tied to its drain, seen at the drain.
    pub diode: Admittance,
    /// Switch gate voltage to ground for the switch current in the balanced state, body effect included.
    pub lo_bias: f64,
    /// Both switches of a pair at lo_bias, seen at node A, gates and drains at AC ground.
    pub balanced: Admittance,
    /// The LO at its peak with node A held: one switch carries the pair's whole current
    /// and the other's gate sits 2 LO_PEAK lower.
    pub steered: Admittance,
    /// The on switch's drain current in the steered state.
    pub steered_current: f64,
    /// The M1 finger's channel noise factor S_id / (4 k T gm) at NOISE_FREQUENCY.
    pub gamma: f64,
}

/// One complex admittance of one finger, current into the terminal per volt.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Complex {
    real: f64,
    imag: f64,
}

fn omega() -> f64 {
    2.0 * PI * MEASURE_FREQUENCY
}

impl TwoPort {
    /// Y_gg, Y_gd, Y_dg and Y_dd of one finger, scaled to `fingers`.
    fn new(gg: Complex, gd: Complex, dg: Complex, dd: Complex, fingers: u32) -> TwoPort {
        let scale = fingers as f64;
        TwoPort {
            gm: dg.real * scale,
            gds: dd.real * scale,
            cgg: gg.imag / omega() * scale,
            cgd: -gd.imag / omega() * scale,
            cdg: -dg.imag / omega() * scale,
            cdd: dd.imag / omega() * scale,
        }
    }

    fn check(&self, device: &str) -> Result<(), String> {
        for (name, value) in [("gm", self.gm), ("gds", self.gds), ("cgg", self.cgg), ("cdd", self.cdd)] {
            positive(&format!("{device} {name}"), value)?;
        }
        // The gate-drain terms are transcapacitances, which BSIM4 can take through zero in saturation.
        for (name, value) in [("cgd", self.cgd), ("cdg", self.cdg)] {
            if !value.is_finite() {
                return Err(format!(
                    "{device} {name} comes out as {value:e}, where a number was expected"
                ));
            }
        }
        Ok(())
    }
}

impl Admittance {
    fn new(value: Complex, fingers: u32) -> Admittance {
        let scale = fingers as f64;
        Admittance {
            conductance: value.real * scale,
            capacitance: value.imag / omega() * scale,
        }
    }

    fn check(&self, name: &str) -> Result<(), String> {
        positive(&format!("{name} conductance"), self.conductance)?;
        positive(&format!("{name} capacitance"), self.capacitance)
    }
}

fn positive(name: &str, value: f64) -> Result<(), String> {
    if !(value.is_finite() && value > 0.0) {
        return Err(format!(
            "{name} comes out as {value:e}, where a positive value was expected"
        ));
    }
    Ok(())
}

// DECK

const TWO_PORTS: [&str; 3] = ["main", "auxiliary", "mirror"];
const PORTS: [&str; 4] = ["gg", "gd", "dg", "dd"];

/// The current into the terminal of one copy that each Y_ij is read from.
fn port_source(device: &str, port: &str) -> String {
    match port {
        "gg" => format!("v{device}_g_gate"),
        "dg" => format!("v{device}_g_drain"),
        "gd" => format!("v{device}_d_gate"),
        _ => format!("v{device}_d_drain"),
    }
}

/// A kit finger instance on drain, gate, source and bulk.
fn finger_line(name: &str, nodes: [&str; 4], kind: Kind, width: f64, length: f64) -> String {
    format!(
        "x{name} {} {} w={width} l={length} nf=1\n",
        nodes.join(" "),
        kind.model()
    )
}

/// Two copies of the finger, one with the gate driven and one with the drain driven.
fn two_port(text: &mut String, device: &str, bias: &FingerBias, vdd: f64) {
    let (gate, drain, source) = bias.terminals(vdd);
    for (copy, gate_ac, drain_ac) in [("g", " ac 1", ""), ("d", "", " ac 1")] {
        writeln!(text, "v{device}_{copy}_gate {device}_{copy}_gate 0 dc {gate}{gate_ac}").unwrap();
        writeln!(
            text,
            "v{device}_{copy}_drain {device}_{copy}_drain 0 dc {drain}{drain_ac}"
        )
        .unwrap();
        let (drain, gate) = (format!("{device}_{copy}_drain"), format!("{device}_{copy}_gate"));
        text.push_str(&finger_line(
            &format!("{device}_{copy}"),
            [&drain, &gate, source, source],
            bias.kind,
            bias.width,
            bias.length,
        ));
    }
}

/// The noise set-up around an element between noise_drain and noise_gate. A DC source
/// holds the drain at `drain` V through a 0 V sense source, and the H source copies the
/// sensed current into node out at 1 V/A. Ideal sources carry no noise, so only the
/// element's noise reaches out.
pub fn noise_bench(element: &str, gate: f64, drain: f64) -> String {
    format!(
        "vnoise_gate noise_gate 0 dc {gate} ac 1\n\
         vnoise_drain noise_supply 0 dc {drain}\n\
         vnoise_sense noise_supply noise_drain 0\n\
         hnoise out 0 vnoise_sense 1\n\
         {element}\n"
    )
}

/// Output noise at out, referred to the gate source, at NOISE_FREQUENCY alone.
pub fn noise_analysis() -> String {
    format!("noise v(out) vnoise_gate lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}")
}

fn operating_vector(instance: &str, kind: Kind, parameter: &str) -> String {
    format!("@m.x{instance}.m{}[{parameter}]", kind.model())
}

/// The operating-point figures of the noise finger that op.dat holds beside its gm.
pub const NOISE_FINGER_FIGURES: [&str; 6] = ["gmbs", "gds", "id", "vgs", "vds", "vdseff"];

pub fn deck(bias: &CornerBias, library: &Path) -> String {
    let corner = &bias.corner;
    let vdd = corner.vdd;
    let switch = &bias.switch;
    let nfet = Kind::Nfet;
    let mut text = String::new();
    text.push_str(&corner.header("Small-signal measurement of the sized devices", library));
    writeln!(text, "vtop top 0 {vdd}").unwrap();

    writeln!(text, "\n* TWO-PORTS").unwrap();
    for (device, finger) in TWO_PORTS.iter().zip([&bias.main, &bias.auxiliary, &bias.mirror]) {
        two_port(&mut text, device, finger, vdd);
    }

    writeln!(text, "\n* DIODE").unwrap();
    let diode = &bias.diode;
    let (gate, _, source) = diode.terminals(vdd);
    writeln!(text, "vdiode diode 0 dc {gate} ac 1").unwrap();
    text.push_str(&finger_line(
        "diode",
        ["diode", "diode", source, source],
        diode.kind,
        diode.width,
        diode.length,
    ));

    // The gates of both pairs start at 0 V and take the LO bias by alter once the sweep has found it.
    writeln!(text, "\n* SWITCHES").unwrap();
    let (width, length) = (switch.width, switch.length);
    writeln!(text, "vsweep_gate sweep_gate 0 dc 0").unwrap();
    writeln!(text, "vsweep_source sweep_source 0 dc {}", switch.node_a).unwrap();
    writeln!(text, "vsweep_drain sweep_drain 0 dc {}", switch.output).unwrap();
    text.push_str(&finger_line(
        "sweep",
        ["sweep_drain", "sweep_gate", "sweep_source", "0"],
        nfet,
        width,
        length,
    ));
    writeln!(text, "vbalanced_gate balanced_gate 0 dc 0").unwrap();
    writeln!(text, "vbalanced_source balanced_source 0 dc {} ac 1", switch.node_a).unwrap();
    for side in ["left", "right"] {
        writeln!(text, "vbalanced_{side} balanced_{side} 0 dc {}", switch.output).unwrap();
        let drain = format!("balanced_{side}");
        text.push_str(&finger_line(
            &drain,
            [&drain, "balanced_gate", "balanced_source", "0"],
            nfet,
            width,
            length,
        ));
    }
    writeln!(text, "vsteered_source steered_source 0 dc {} ac 1", switch.node_a).unwrap();
    for side in ["on", "off"] {
        writeln!(text, "vsteered_{side}_gate steered_{side}_gate 0 dc 0").unwrap();
        writeln!(
            text,
            "vsteered_{side}_drain steered_{side}_drain 0 dc {}",
            switch.output
        )
        .unwrap();
        let (drain, gate) = (format!("steered_{side}_drain"), format!("steered_{side}_gate"));
        text.push_str(&finger_line(
            &format!("steered_{side}"),
            [&drain, &gate, "steered_source", "0"],
            nfet,
            width,
            length,
        ));
    }

    writeln!(text, "\n* NOISE").unwrap();
    let main = &bias.main;
    let (gate, drain, source) = main.terminals(vdd);
    let element = finger_line(
        "noise",
        ["noise_drain", "noise_gate", source, source],
        main.kind,
        main.width,
        main.length,
    );
    text.push_str(&noise_bench(element.trim_end(), gate, drain));

    writeln!(text, "\n.control").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();

    // The guards stop the run where meas would find no crossing, and check_sweep gives
    // the reason from sweep.dat once the run has ended.
    writeln!(text, "\n* LO BIAS").unwrap();
    writeln!(text, "dc vsweep_gate 0 {vdd} {GATE_STEP}").unwrap();
    writeln!(text, "let switch_current = -i(vsweep_drain)").unwrap();
    writeln!(text, "wrdata sweep.dat switch_current").unwrap();
    writeln!(text, "let target = {}", switch.finger_current()).unwrap();
    writeln!(text, "let least = vecmin(switch_current)").unwrap();
    writeln!(text, "let most = vecmax(switch_current)").unwrap();
    writeln!(text, "if target < least | target > most\n  quit\nend").unwrap();
    // meas keeps six significant digits, a few uV here, which the balanced currents in op.dat bound.
    writeln!(text, "meas dc lo_bias when switch_current=target").unwrap();
    // At the LO's peak one switch takes the whole pair current, and the other's gate sits 2 LO_PEAK lower.
    writeln!(text, "let whole = 2 * target").unwrap();
    writeln!(text, "if whole > most\n  quit\nend").unwrap();
    writeln!(text, "meas dc steered_on when switch_current=whole").unwrap();
    writeln!(text, "let steered_off = steered_on - {}", 2.0 * LO_PEAK).unwrap();
    writeln!(text, "alter vbalanced_gate dc = $&lo_bias").unwrap();
    writeln!(text, "alter vsteered_on_gate dc = $&steered_on").unwrap();
    writeln!(text, "alter vsteered_off_gate dc = $&steered_off").unwrap();

    writeln!(text, "\n* OPERATING POINT").unwrap();
    writeln!(text, "op").unwrap();
    writeln!(text, "let lo_bias = v(balanced_gate)").unwrap();
    writeln!(text, "let balanced_left = -i(vbalanced_left)").unwrap();
    writeln!(text, "let balanced_right = -i(vbalanced_right)").unwrap();
    writeln!(text, "let steered_current = -i(vsteered_on_drain)").unwrap();
    writeln!(text, "let main_gm = {}", operating_vector("main_g", main.kind, "gm")).unwrap();
    writeln!(
        text,
        "let mirror_gm = {}",
        operating_vector("mirror_g", bias.mirror.kind, "gm")
    )
    .unwrap();
    writeln!(text, "let noise_gm = {}", operating_vector("noise", main.kind, "gm")).unwrap();
    let mut columns: Vec<String> = [
        "lo_bias",
        "balanced_left",
        "balanced_right",
        "steered_current",
        "main_gm",
        "mirror_gm",
        "noise_gm",
    ]
    .map(String::from)
    .to_vec();
    for figure in NOISE_FINGER_FIGURES {
        writeln!(
            text,
            "let noise_{figure} = {}",
            operating_vector("noise", main.kind, figure)
        )
        .unwrap();
        columns.push(format!("noise_{figure}"));
    }
    writeln!(text, "wrdata op.dat {}", columns.join(" ")).unwrap();

    writeln!(text, "\n* ADMITTANCES").unwrap();
    writeln!(text, "ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}").unwrap();
    let mut columns = Vec::new();
    let mut admittance = |name: String, source: String| {
        writeln!(text, "let {name}_real = real(-i({source}))").unwrap();
        writeln!(text, "let {name}_imag = imag(-i({source}))").unwrap();
        columns.push(format!("{name}_real {name}_imag"));
    };
    for device in TWO_PORTS {
        for port in PORTS {
            admittance(format!("{device}_{port}"), port_source(device, port));
        }
    }
    admittance("diode".into(), "vdiode".into());
    admittance("balanced".into(), "vbalanced_source".into());
    admittance("steered".into(), "vsteered_source".into());
    writeln!(text, "wrdata ac.dat {}", columns.join(" ")).unwrap();

    writeln!(text, "\n* NOISE").unwrap();
    writeln!(text, "{}", noise_analysis()).unwrap();
    writeln!(text, "wrdata noise.dat onoise_spectrum").unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    text
}

// READING

pub const OUTPUTS: [&str; 4] = ["sweep.dat", "op.dat", "ac.dat", "noise.dat"];

/// The one value of a column that holds a single row.
pub fn single(table: &Table, path: &Path, name: &str) -> Result<f64, String> {
    table
        .single(name)
        .map_err(|error| format!("{}: {error}", path.display()))
}

fn read_table(folder: &Path, name: &str) -> Result<(Table, PathBuf), String> {
    let path = folder.join(name);
    let table = Table::read(&path).map_err(|error| error.to_string())?;
    Ok((table, path))
}

fn check_frequency(table: &Table, path: &Path, frequency: f64) -> Result<(), String> {
    let found = single(table, path, "frequency")?;
    if !((found - frequency).abs() <= 1e-9 * frequency) {
        return Err(format!(
            "{}: the analysis ran at {found} Hz where {frequency} Hz was set",
            path.display()
        ));
    }
    Ok(())
}

/// Refuses a switch current that the gate sweep from 0 V to VDD does not reach, balanced
/// or steered, as the deck's guards do.
pub fn check_sweep(sweep: &Table, bias: &CornerBias) -> Result<(), String> {
    let current = sweep.column("switch_current")?;
    let least = current.iter().copied().fold(f64::INFINITY, f64::min);
    let most = current.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let target = bias.switch.finger_current();
    if target < least || target > most {
        return Err(format!(
            "the switch finger current {target:e} A lies outside the {least:e} A to {most:e} A of the gate sweep from 0 V to {} V",
            bias.corner.vdd
        ));
    }
    let whole = 2.0 * target;
    if whole > most {
        return Err(format!(
            "the steered switch finger current {whole:e} A lies above the {most:e} A of the gate sweep"
        ));
    }
    Ok(())
}

/// The small-signal table of one corner from the outputs of its run in folder.
pub fn read(folder: &Path, bias: &CornerBias) -> Result<SmallSignal, String> {
    let (operating, op_path) = read_table(folder, "op.dat")?;
    let value = |name: &str| single(&operating, &op_path, name);
    let lo_bias = value("lo_bias")?;
    let target = bias.switch.finger_current();
    for side in ["balanced_left", "balanced_right"] {
        let current = value(side)?;
        if !((current - target).abs() <= LO_BIAS_TOLERANCE * target) {
            return Err(format!(
                "{}: the {side} switch finger carries {current:e} A at the LO bias {lo_bias} V where {target:e} A was sought",
                op_path.display()
            ));
        }
    }
    let fingers = bias.switch.fingers as f64;
    let steered_current = value("steered_current")? * fingers;
    let whole = 2.0 * bias.switch.current;
    if !((steered_current - whole).abs() <= LO_BIAS_TOLERANCE * whole) {
        return Err(format!(
            "{}: the steered switch carries {steered_current:e} A where the pair's {whole:e} A was sought",
            op_path.display()
        ));
    }

    let (admittances, ac_path) = read_table(folder, "ac.dat")?;
    check_frequency(&admittances, &ac_path, MEASURE_FREQUENCY)?;
    let complex = |name: &str| -> Result<Complex, String> {
        Ok(Complex {
            real: single(&admittances, &ac_path, &format!("{name}_real"))?,
            imag: single(&admittances, &ac_path, &format!("{name}_imag"))?,
        })
    };
    let two_port = |device: &str, finger: &FingerBias| -> Result<TwoPort, String> {
        let port = |port: &str| complex(&format!("{device}_{port}"));
        let result = TwoPort::new(port("gg")?, port("gd")?, port("dg")?, port("dd")?, finger.fingers);
        result.check(device)?;
        Ok(result)
    };
    let main = two_port("main", &bias.main)?;
    let auxiliary = two_port("auxiliary", &bias.auxiliary)?;
    let mirror = two_port("mirror", &bias.mirror)?;
    let diode = Admittance::new(complex("diode")?, bias.diode.fingers);
    diode.check("diode")?;
    let balanced = Admittance::new(complex("balanced")?, bias.switch.fingers);
    balanced.check("balanced pair")?;
    let steered = Admittance::new(complex("steered")?, bias.switch.fingers);
    steered.check("steered pair")?;

    // gamma
    let (noise, noise_path) = read_table(folder, "noise.dat")?;
    check_frequency(&noise, &noise_path, NOISE_FREQUENCY)?;
    let density = single(&noise, &noise_path, "onoise_spectrum")?;
    positive("the output noise", density)?;
    let gm = value("noise_gm")?;
    positive("the noise finger's gm", gm)?;
    let gamma = gamma(density, gm, bias.corner.temp);
    positive("gamma", gamma)?;

    Ok(SmallSignal {
        corner: bias.corner.name.clone(),
        main,
        auxiliary,
        mirror,
        diode,
        lo_bias,
        balanced,
        steered,
        steered_current,
        gamma,
    })
}

/// S_id / (4 k T gm), from ngspice's output noise at 1 V/A, which it gives in V/sqrt(Hz).
pub fn gamma(output_noise: f64, gm: f64, temp: f64) -> f64 {
    output_noise * output_noise / (4.0 * BOLTZMANN * (temp + 273.15) * gm)
}

// RUN

fn run_corner(bias: &CornerBias, library: &Path, simulator: &Simulator, folder: &Path) -> Result<SmallSignal, String> {
    let run = simulator
        .run(folder, &deck(bias, library), &OUTPUTS)
        .map_err(|error| error.to_string());

    // A run that its guards stopped leaves the sweep alone, which gives the reason
    let (sweep, path) = match read_table(folder, "sweep.dat") {
        Ok(sweep) => sweep,
        Err(error) => return Err(run.err().unwrap_or(error)),
    };
    check_sweep(&sweep, bias).map_err(|error| format!("{}: {error}", path.display()))?;
    run?;
    read(folder, bias)
}

/// Runs every corner in folder/<corner name>, as many at a time as there are cores.
pub fn measure(
    biases: &[CornerBias],
    specification: &Specification,
    simulator: &Simulator,
    folder: &Path,
) -> Result<Vec<SmallSignal>, String> {
    measure_in(biases, specification, simulator, folder, &Slots::cores())
}

/// Runs every corner in folder/<corner name>, each in one of the slots.
pub fn measure_in(
    biases: &[CornerBias],
    specification: &Specification,
    simulator: &Simulator,
    folder: &Path,
    slots: &Slots,
) -> Result<Vec<SmallSignal>, String> {
    if biases.is_empty() {
        return Err("no corner to measure".into());
    }
    for (index, bias) in biases.iter().enumerate() {
        let name = &bias.corner.name;
        if biases[..index].iter().any(|other| &other.corner.name == name) {
            return Err(format!("corner {name} is listed twice"));
        }
        if specification.corner(name)? != &bias.corner {
            return Err(format!(
                "corner {name}: the bias is for another corner than the specification's {name}"
            ));
        }
        bias.check().map_err(|error| format!("corner {name}: {error}"))?;
    }
    let library = specification.library()?;

    let results = slots.each(biases, |bias| {
        run_corner(bias, &library, simulator, &folder.join(&bias.corner.name))
    });

    let mut measured = Vec::new();
    let mut failures = Vec::new();
    for (bias, result) in biases.iter().zip(results) {
        match result {
            Ok(table) => measured.push(table),
            Err(error) => failures.push(format!("corner {}: {error}", bias.corner.name)),
        }
    }
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }
    Ok(measured)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testing::{
        assert_no_run, fingerprint, no_ngspice, reading_path, row_figures, table_text, Reading, Replay, Scratch,
    };
    use std::sync::OnceLock;

    /// The value that every bin of the kit's nfet_01v8 card gives `key`. The card writes
    /// cgso over sw_func_tox_lv_ratio, which is 1 at tt.
    fn card_value(key: &str) -> f64 {
        let library = std::env::var_os("PDK_ROOT")
            .map(PathBuf::from)
            .unwrap()
            .join(crate::characterise::LIBRARY);
        let path = library.parent().unwrap().join("continuous/models_fet.spice");
        let text = std::fs::read_to_string(&path).unwrap();
        let model = Kind::Nfet.model();
        let start = text
            .lines()
            .position(|line| line.split_whitespace().take(2).eq([".subckt", model]))
            .unwrap();
        let lines: Vec<&str> = text
            .lines()
            .skip(start)
            .take_while(|line| !line.starts_with(".ends"))
            .collect();
        let words: Vec<&str> = lines.iter().flat_map(|line| line.split_whitespace()).collect();
        let values: Vec<&str> = words
            .windows(3)
            .filter(|window| window[0] == key && window[1] == "=")
            .map(|window| window[2])
            .collect();
        assert!(values.len() > 1, "{key}: {values:?}");
        assert!(values.iter().all(|value| value == &values[0]), "{key}: {values:?}");
        let value = values[0].trim_start_matches('{').trim_end_matches('}');
        let value = value.strip_suffix("/sw_func_tox_lv_ratio").unwrap_or(value);
        value.parse().unwrap()
    }

    // SHARED RUNS

    // Every test that runs ngspice takes this lock, so that no more than the two
    // corners of one measure call run at a time.
    static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());

    fn lock() -> std::sync::MutexGuard<'static, ()> {
        NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }

    fn scratch(name: &str) -> Scratch {
        Scratch::empty(&format!("small-signal-{name}"))
    }

    fn tt() -> Corner {
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/mixer.limits.toml");
        Specification::read(&limits).unwrap().corner("tt").unwrap().clone()
    }

    fn sized(corner: &Corner) -> CornerBias {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing.toml");
        CornerBias::from_record(&Record::read(&path).unwrap(), &tt())
            .map(|bias| CornerBias {
                corner: corner.clone(),
                ..bias
            })
            .unwrap()
    }

    fn renamed(name: &str) -> Corner {
        Corner {
            name: name.into(),
            ..tt()
        }
    }

    fn specification(corners: &[&Corner]) -> Specification {
        Specification {
            kit: "sky130".into(),
            corners: corners.iter().map(|corner| (*corner).clone()).collect(),
        }
    }

    /// A long-channel nfet_01v8 at about 3 uA in saturation.
    const LONG: FingerBias = FingerBias {
        kind: Kind::Nfet,
        width: 4.0,
        length: 4.0,
        fingers: 1,
        vgs: 0.7,
        vds: 0.9,
    };

    // READINGS

    /// What the tests read of one corner's run: its table, the one row of op.dat and the
    /// two ends of the gate sweep.
    struct Measured {
        table: SmallSignal,
        operating: (PathBuf, Table),
        sweep: Table,
    }

    /// The gate sweep as its two ends, at 0 V and at VDD.
    fn sweep_ends_table(least: f64, most: f64, vdd: f64) -> Table {
        Table {
            names: vec!["v-sweep".into(), "switch_current".into()],
            rows: vec![vec![0.0, least], vec![vdd, most]],
        }
    }

    /// One corner's outputs as figures, the gate sweep kept as its two ends.
    fn corner_figures(run: &Path) -> Result<toml::Table, String> {
        let mut figures = toml::Table::new();
        for file in ["op", "ac", "noise"] {
            let (table, _) = read_table(run, &format!("{file}.dat"))?;
            figures.insert(file.into(), toml::Value::Table(row_figures(&table)?));
        }
        let (sweep, _) = read_table(run, "sweep.dat")?;
        let current = sweep.column("switch_current")?;
        let mut ends = toml::Table::new();
        ends.insert(
            "least".into(),
            current.iter().copied().fold(f64::INFINITY, f64::min).into(),
        );
        ends.insert(
            "most".into(),
            current.iter().copied().fold(f64::NEG_INFINITY, f64::max).into(),
        );
        figures.insert("sweep".into(), toml::Value::Table(ends));
        Ok(figures)
    }

    /// The runs of biases from the committed reading of their decks, or from ngspice under
    /// READINGS=write. Each corner's outputs go through read as the run's own would.
    fn measured(name: &str, biases: &[CornerBias], specification: &Specification) -> Vec<Measured> {
        let library = specification.library().unwrap();
        let decks: String = biases.iter().map(|bias| deck(bias, &library)).collect();
        let path = reading_path(&format!("small-signal-{name}"));
        let reading = Reading::get(&path, &fingerprint(&decks, &library), "--lib", || {
            let _guard = lock();
            let folder = scratch(name);
            measure(biases, specification, &Simulator::default(), &folder)?;
            let mut figures = toml::Table::new();
            for bias in biases {
                let corner = &bias.corner.name;
                figures.insert(
                    corner.clone(),
                    toml::Value::Table(corner_figures(&folder.join(corner))?),
                );
            }
            Ok(figures)
        })
        .unwrap_or_else(|error| panic!("{error}"));

        let folder = Scratch::made(&format!("small-signal-{name}-read"));
        biases
            .iter()
            .map(|bias| {
                let corner = &bias.corner.name;
                let run = folder.join(corner);
                std::fs::create_dir_all(&run).unwrap();
                for file in ["op", "ac", "noise"] {
                    let table = reading.row(&format!("{corner}.{file}")).unwrap();
                    std::fs::write(run.join(format!("{file}.dat")), table_text(&table)).unwrap();
                }
                let end = |which: &str| reading.number(&format!("{corner}.sweep.{which}")).unwrap();
                Measured {
                    table: read(&run, bias).unwrap_or_else(|error| panic!("{error}")),
                    operating: (path.clone(), reading.row(&format!("{corner}.op")).unwrap()),
                    sweep: sweep_ends_table(end("least"), end("most"), bias.corner.vdd),
                }
            })
            .collect()
    }

    /// The sized devices at tt and, as a second corner, the same with M1 replaced by the long finger.
    fn runs() -> &'static [Measured] {
        static RUNS: OnceLock<Vec<Measured>> = OnceLock::new();
        RUNS.get_or_init(|| {
            let long = renamed("long");
            let biases = [
                sized(&tt()),
                CornerBias {
                    main: LONG,
                    ..sized(&long)
                },
            ];
            measured("runs", &biases, &specification(&[&tt(), &long]))
        })
    }

    fn run(corner: &str) -> &'static Measured {
        let index = ["tt", "long"].iter().position(|known| *known == corner).unwrap();
        &runs()[index]
    }

    fn operating(corner: &str, name: &str) -> f64 {
        let (path, table) = &run(corner).operating;
        single(table, path, name).unwrap()
    }

    // HAND CALCULATIONS

    #[test]
    fn main_cgg_by_hand() {
        let finger = sized(&tt()).main;
        let (width, length) = (finger.width * 1e-6, finger.length * 1e-6);
        let cox = card_value("epsrox") * 8.8541878128e-12 / card_value("toxe");
        let overlap = card_value("cgso");
        let hand = 2.0 / 3.0 * width * length * cox + 2.0 * width * overlap;
        let measured = run("tt").table.main.cgg / finger.fingers as f64;
        println!(
            "M1 finger cgg {measured:.4e} F, by hand {hand:.4e} F, ratio {:.3}",
            measured / hand
        );
        assert!(
            measured > 0.5 * hand && measured < 1.5 * hand,
            "{measured:e} against {hand:e}"
        );
    }

    #[test]
    #[ignore = "listed miss: @m[gm] is the inner gm, 1.9% above the terminal gm that Y gives"]
    fn main_gm_against_operating_point() {
        let finger = sized(&tt()).main;
        let from_y = run("tt").table.main.gm / finger.fingers as f64;
        let from_op = operating("tt", "main_gm");
        println!("M1 finger gm from Y {from_y:.6e} S, @m[gm] {from_op:.6e} S");
        assert!((from_y / from_op - 1.0).abs() < 0.01, "{from_y:e} against {from_op:e}");
    }

    /// @m[gm] belongs to the inner nodes. Seen from the terminals it is degenerated by the
    /// finger's source and drain resistances, which the op's inner Vgs and Vds give.
    #[test]
    fn main_gm_behind_series_resistance() {
        let finger = sized(&tt()).main;
        let value = |name: &str| operating("tt", &format!("noise_{name}"));
        let (gm, gmbs, gds, id) = (value("gm"), value("gmbs"), value("gds"), value("id"));
        let source = (finger.vgs - value("vgs")) / id;
        let drain = (finger.vds - value("vds")) / id - source;
        let terminal = gm / (1.0 + (gm + gmbs) * source + gds * (source + drain));
        let from_y = run("tt").table.main.gm / finger.fingers as f64;
        println!("M1 finger R_S {source:.2} Ohm, R_D {drain:.2} Ohm, gm at the terminals {terminal:.6e} S, from Y {from_y:.6e} S");
        assert!(
            (from_y / terminal - 1.0).abs() < 2e-3,
            "{from_y:e} against {terminal:e}"
        );
    }

    // ngspice's noise units are the thing under test, on one ideal resistor
    #[test]
    fn resistor_noise_by_hand() {
        let _guard = lock();
        let resistance = 1e3;
        let temp = 27.0;
        let deck = format!(
            "Noise of an ideal resistor\n.temp {temp}\n{}\n.control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n{}\nwrdata noise.dat onoise_spectrum\n.endc\n.end\n",
            noise_bench(&format!("rnoise noise_drain noise_gate {resistance}"), 0.1, 0.0),
            noise_analysis()
        );
        let folder = scratch("resistor");
        Simulator::default().run(&folder, &deck, &["noise.dat"]).unwrap();
        let path = folder.join("noise.dat");
        let output = single(&Table::read(&path).unwrap(), &path, "onoise_spectrum").unwrap();

        // 4 k T / R at 300.15 K and 1 kOhm is 1.6576e-23 A^2/Hz, which the square of
        // onoise_spectrum gives, so ngspice writes V/sqrt(Hz) and not V^2/Hz.
        let hand = 4.0 * BOLTZMANN * (temp + 273.15) / resistance;
        assert!((hand - 1.6576e-23).abs() < 1e-26);
        assert!((output * output / hand - 1.0).abs() < 0.01, "{output:e}");
        assert!((output / hand - 1.0).abs() > 0.5, "{output:e}");
        assert!((gamma(output, 1.0 / resistance, temp) - 1.0).abs() < 0.01);
    }

    #[test]
    #[ignore = "listed miss: the kit's tnoimod = 1 card gives about 2.2 for a long channel, not 2/3"]
    fn long_channel_gamma() {
        let gamma = run("long").table.gamma;
        println!(
            "gamma of nfet_01v8 W = 4 um, L = 4 um at {:.3e} A: {gamma:.3}",
            operating("long", "noise_id")
        );
        assert!(gamma > 0.55 && gamma < 0.8, "{gamma}");
    }

    /// The card's tnoimod = 1 channel noise, (beta (gm + gmbs) + gds)^2 - theta^2 (gm + gmbs + gds)^2
    /// over ID / Vdseff, with beta = rnoia and theta = rnoib. At L = 4 um their
    /// velocity-saturation terms stay under 1%.
    #[test]
    fn long_channel_noise_against_card() {
        let value = |name: &str| operating("long", &format!("noise_{name}"));
        let (gm, gmbs, gds, id, vdseff) = (value("gm"), value("gmbs"), value("gds"), value("id"), value("vdseff"));
        let (beta, theta) = (card_value("rnoia"), card_value("rnoib"));
        let card = ((beta * (gm + gmbs) + gds).powi(2) - (theta * (gm + gmbs + gds)).powi(2)) * vdseff / id;
        let expected = card / gm;
        let measured = run("long").table.gamma;
        println!("long-channel gamma {measured:.3}, from the card's expression {expected:.3}");
        assert!(
            (measured / expected - 1.0).abs() < 0.03,
            "{measured} against {expected}"
        );
    }

    /// The pfet's Y gives gm and gds as positive magnitudes, as @m[gm] does. They differ
    /// by the finger's series resistance, about 260 Ohm at W = 1 um.
    #[test]
    fn pfet_magnitudes_positive() {
        let mirror = run("tt").table.mirror;
        let from_y = mirror.gm / sized(&tt()).mirror.fingers as f64;
        let from_op = operating("tt", "mirror_gm");
        println!("M3a finger gm from Y {from_y:.6e} S, @m[gm] {from_op:.6e} S");
        assert!(mirror.gds > 0.0 && mirror.gds < mirror.gm, "{mirror:?}");
        assert!(
            from_op > 0.0 && (from_y / from_op - 1.0).abs() < 0.05,
            "{from_y:e} against {from_op:e}"
        );
    }

    #[test]
    fn sized_devices_at_tt() {
        let bias = sized(&tt());
        let table = &run("tt").table;
        println!("{table:#?}");
        println!("M1 finger gamma {:.3}", table.gamma);
        assert_eq!(table.corner, "tt");

        // body effect lifts the gate above V_A + Vgs of the fits
        let gate = bias.switch.node_a + 0.8378734;
        assert!(table.lo_bias > gate && table.lo_bias < gate + 0.1, "{}", table.lo_bias);
        assert!(
            table.steered_current > 1.5 * bias.switch.current,
            "{:e}",
            table.steered_current
        );
        assert!(
            table.main.gm > 1e-3 && table.main.cgg > table.main.cgd,
            "{:?}",
            table.main
        );
    }

    // REFUSALS

    /// The two ends of the tt switch finger's swept current, and the switch current of a
    /// target `share` of the way past them, outwards for a share above 0.
    fn sweep_ends(share: f64) -> (f64, f64) {
        let current = run("tt").sweep.column("switch_current").unwrap();
        let (least, most) = (current[0], current[1]);
        assert!(least > 0.0 && most > 1e3 * least, "{least:e} to {most:e}");
        let fingers = sized(&tt()).switch.fingers as f64;
        (least * (1.0 - share) * fingers, most * (1.0 + share) * fingers)
    }

    /// The sized devices at tt under two names, with the switch currents given. Their gate
    /// sweeps are the tt run's, since the switch current sets only the target.
    fn at_switch_currents(currents: [f64; 2]) -> ([CornerBias; 2], Specification) {
        let (low, high) = (renamed("low"), renamed("high"));
        let mut biases = [sized(&low), sized(&high)];
        for (bias, current) in biases.iter_mut().zip(currents) {
            bias.switch.current = current;
        }
        (biases, specification(&[&low, &high]))
    }

    /// measure on a stand-in for ngspice that leaves the tt run's gate sweep alone, as a run
    /// that its guards stop does.
    fn stopped_after_the_sweep(currents: [f64; 2], name: &str) -> String {
        let (biases, specification) = at_switch_currents(currents);
        let sweep = table_text(&run("tt").sweep);
        let stand_in = Replay::new(&format!("small-signal-{name}"), &[("sweep.dat", sweep)]);
        measure(&biases, &specification, &stand_in, &scratch(name)).unwrap_err()
    }

    #[test]
    fn target_just_past_sweep_refused() {
        let (below, above) = sweep_ends(1e-3);
        let error = stopped_after_the_sweep([below, above], "past");
        for corner in ["corner low:", "corner high:"] {
            let line = error
                .lines()
                .find(|line| line.starts_with(corner))
                .unwrap_or_else(|| panic!("{error}"));
            assert!(
                line.contains("lies outside") && line.contains("of the gate sweep"),
                "{line}"
            );
        }
    }

    /// The steered switch takes twice the balanced current, so the high end is half the sweep's top.
    #[test]
    fn target_just_inside_sweep_measured() {
        let (below, above) = sweep_ends(-1e-3);
        let (biases, specification) = at_switch_currents([below, above / 2.0]);
        for bias in &biases {
            check_sweep(&run("tt").sweep, bias).unwrap();
        }
        let measured = measured("inside", &biases, &specification);
        let (low, high) = (&measured[0].table, &measured[1].table);
        let vdd = tt().vdd;
        assert!(low.lo_bias < 0.5 * vdd, "{}", low.lo_bias);
        assert!(
            high.lo_bias < vdd && high.steered_current > 1.99 * above / 2.0,
            "{high:?}"
        );
    }

    /// The low corner's target lies inside, so the stand-in's missing outputs fail it alone.
    #[test]
    fn steered_current_just_past_sweep_refused() {
        let (below, above) = sweep_ends(1e-3);
        let error = stopped_after_the_sweep([below * 1e3, above / 2.0], "steered");
        let line = error
            .lines()
            .find(|line| line.starts_with("corner high:"))
            .unwrap_or_else(|| panic!("{error}"));
        assert!(line.contains("steered switch finger current"), "{line}");
    }

    #[test]
    fn sweep_ends_judged_as_the_guards_do() {
        let bias = sized(&tt());
        let target = bias.switch.finger_current();
        let ends = |least: f64, most: f64| sweep_ends_table(least, most, 1.8);
        assert!(check_sweep(&ends(target, 2.0 * target), &bias).is_ok());
        let error = check_sweep(&ends(target * 1.001, 4.0 * target), &bias).unwrap_err();
        assert!(error.contains("lies outside"), "{error}");
        let error = check_sweep(&ends(target * 0.5, target * 0.999), &bias).unwrap_err();
        assert!(error.contains("lies outside"), "{error}");
        let error = check_sweep(&ends(target * 0.5, 1.999 * target), &bias).unwrap_err();
        assert!(error.contains("steered switch finger current"), "{error}");
        assert!(check_sweep(&Table::parse(" v-sweep current\n 0 1e-3\n").unwrap(), &bias).is_err());
    }

    #[test]
    fn failing_ngspice_names_corner() {
        let simulator = Simulator {
            program: "false".into(),
        };
        let error = measure(&[sized(&tt())], &specification(&[&tt()]), &simulator, &scratch("false")).unwrap_err();
        assert!(error.starts_with("corner tt: ngspice failed"), "{error}");
    }

    #[test]
    fn inputs_refused() {
        let simulator = no_ngspice();
        let folder = scratch("inputs");
        let spec = specification(&[&tt()]);
        let refused = |biases: &[CornerBias]| {
            let error = measure(biases, &spec, &simulator, &folder).unwrap_err();
            assert_no_run(&error);
            error
        };
        refused(&[]);
        let error = refused(&[sized(&tt()), sized(&tt())]);
        assert!(error.contains("twice"), "{error}");
        let error = refused(&[sized(&renamed("ss_hot"))]);
        assert!(error.contains("unknown corner ss_hot"), "{error}");

        let mut hotter = sized(&tt());
        hotter.corner.temp = 125.0;
        refused(&[hotter]);
        let mut diode = sized(&tt());
        diode.diode.vds = diode.diode.vgs + 1.5e-3;
        let error = refused(&[diode]);
        assert!(error.contains("corner tt: diode"), "{error}");
        let mut diode = sized(&tt());
        diode.diode.vds = diode.diode.vgs + 0.5e-3;
        assert!(diode.check().is_ok());
        let changes: [fn(&mut CornerBias); 5] = [
            |bias: &mut CornerBias| bias.main.fingers = 0,
            |bias: &mut CornerBias| bias.mirror.vgs = f64::NAN,
            |bias: &mut CornerBias| bias.auxiliary.vds = 1.81,
            |bias: &mut CornerBias| bias.switch.current = -1e-4,
            |bias: &mut CornerBias| bias.switch.output = bias.switch.node_a,
        ];
        for change in changes {
            let mut bias = sized(&tt());
            change(&mut bias);
            assert!(bias.check().is_err(), "{bias:?}");
        }
        let wrong = renamed("ss_hot");
        let record = Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing.toml")).unwrap();
        assert!(CornerBias::from_record(&record, &wrong).is_err());
    }

    // TABLES

    /// Run outputs of hand-picked values, every finger admittance 1 mS + j 2 uS, so that
    /// each capacitance is 2 uS / (2 pi 100 MHz) = 3.1831 fF a finger. `adjust` may
    /// change any value by its column name.
    fn fake_run(folder: &Path, bias: &CornerBias, adjust: &dyn Fn(&str, f64) -> f64) {
        std::fs::create_dir_all(folder).unwrap();
        let write = |file: &str, columns: Vec<(String, f64)>| {
            let names: Vec<&str> = columns.iter().map(|(name, _)| name.as_str()).collect();
            let values: Vec<String> = columns
                .iter()
                .map(|(name, value)| format!("{:e}", adjust(name, *value)))
                .collect();
            std::fs::write(
                folder.join(file),
                format!("{}\n{}\n", names.join(" "), values.join(" ")),
            )
            .unwrap();
        };

        let target = bias.switch.finger_current();
        let mut columns: Vec<(String, f64)> = [
            ("lo_bias", 1.16),
            ("balanced_left", target),
            ("balanced_right", target),
            ("steered_current", 2.0 * target),
            ("main_gm", 4e-4),
            ("mirror_gm", 1e-4),
            ("noise_gm", 4e-4),
        ]
        .map(|(name, value)| (name.to_string(), value))
        .to_vec();
        for figure in NOISE_FINGER_FIGURES {
            columns.push((format!("noise_{figure}"), 1.0));
        }
        write("op.dat", columns);

        let mut columns = vec![("frequency".to_string(), MEASURE_FREQUENCY)];
        let devices = TWO_PORTS
            .iter()
            .flat_map(|device| PORTS.map(|port| format!("{device}_{port}")))
            .chain(["diode", "balanced", "steered"].map(String::from));
        for device in devices {
            let sign = if device.ends_with("_gd") || device.ends_with("_dg") {
                -1.0
            } else {
                1.0
            };
            columns.push((format!("{device}_real"), 1e-3));
            columns.push((format!("{device}_imag"), sign * 2e-6));
        }
        write("ac.dat", columns);

        // sqrt(4 k T gm) at 300.15 K and 400 uS, so that gamma = 1
        let density = (4.0 * BOLTZMANN * 300.15 * 4e-4_f64).sqrt();
        write(
            "noise.dat",
            vec![
                ("frequency".into(), NOISE_FREQUENCY),
                ("onoise_spectrum".into(), density),
            ],
        );
    }

    fn unchanged(_: &str, value: f64) -> f64 {
        value
    }

    #[test]
    fn tables_scaled_by_hand() {
        let folder = scratch("fake");
        let bias = sized(&tt());
        fake_run(&folder, &bias, &unchanged);
        let table = read(&folder, &bias).unwrap();
        let farads = 2e-6 / (2.0 * PI * 100e6);
        assert!((farads - 3.1831e-15).abs() < 1e-19);
        let main = table.main;
        assert!((main.gm - 20e-3).abs() < 1e-12 && (main.gds - 20e-3).abs() < 1e-12);
        for value in [main.cgg, main.cgd, main.cdg, main.cdd] {
            assert!((value / (20.0 * farads) - 1.0).abs() < 1e-9, "{main:?}");
        }
        assert!((table.mirror.gm - 16e-3).abs() < 1e-12);
        assert!((table.diode.conductance - 2e-3).abs() < 1e-12);
        assert!((table.balanced.conductance - 6e-3).abs() < 1e-12);
        assert!((table.steered.capacitance / (6.0 * farads) - 1.0).abs() < 1e-9);
        assert!((table.steered_current / (2.0 * bias.switch.current) - 1.0).abs() < 1e-9);
        assert!((table.gamma - 1.0).abs() < 1e-9, "{}", table.gamma);
    }

    #[test]
    fn garbled_or_missing_tables_refused() {
        let bias = sized(&tt());
        let folder = scratch("garbled");
        let edit = |file: &str, change: &dyn Fn(String) -> String| {
            fake_run(&folder, &bias, &unchanged);
            let path = folder.join(file);
            let text = std::fs::read_to_string(&path).unwrap();
            std::fs::write(&path, change(text)).unwrap();
            read(&folder, &bias)
        };
        assert!(edit("op.dat", &|text| text).is_ok());
        assert!(edit("op.dat", &|text| text.replacen("1.16e0", "1.16e0x", 1)).is_err());
        assert!(edit("ac.dat", &|text| text.replacen("main_gg_real", "main_gg_reel", 1)).is_err());
        assert!(edit("ac.dat", &|text| text.replacen("1e-3", "NaN", 1)).is_err());
        assert!(edit("noise.dat", &|text| text + "1e9 1e-12\n").is_err());
        assert!(edit("noise.dat", &|text| text.replace("1e9", "1e8")).is_err());
        for file in ["op.dat", "ac.dat", "noise.dat"] {
            fake_run(&folder, &bias, &unchanged);
            std::fs::remove_file(folder.join(file)).unwrap();
            assert!(read(&folder, &bias).is_err(), "{file}");
        }
    }

    #[test]
    fn values_just_past_limits_refused() {
        let bias = sized(&tt());
        let folder = scratch("limits");
        let attempt = |column: &'static str, factor: f64| {
            fake_run(&folder, &bias, &|name, value| {
                if name == column {
                    value * factor
                } else {
                    value
                }
            });
            read(&folder, &bias)
        };
        for column in ["balanced_left", "balanced_right"] {
            assert!(attempt(column, 1.0009).is_ok(), "{column}");
            assert!(attempt(column, 0.9991).is_ok(), "{column}");
            assert!(attempt(column, 1.0011).is_err(), "{column}");
            assert!(attempt(column, 0.9989).is_err(), "{column}");
        }
        for column in [
            "main_gg_imag",
            "mirror_dd_real",
            "diode_imag",
            "steered_real",
            "noise_gm",
            "onoise_spectrum",
        ] {
            assert!(attempt(column, -1.0).is_err(), "{column}");
        }
        // A gate-drain transcapacitance may come out negative, but not as a non-number
        assert!(attempt("auxiliary_gd_imag", -1.0).is_ok());
        assert!(attempt("auxiliary_gd_imag", f64::NAN).is_err());
        assert!(attempt("steered_current", 0.0).is_err());
        assert!(attempt("steered_current", 1.0011).is_err());
        assert!(attempt("steered_current", 0.9991).is_ok());
    }
}
