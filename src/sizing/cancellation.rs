use std::fmt::Write;
use std::path::Path;
use std::sync::atomic::{AtomicBool, Ordering};

use super::bias::REFERENCE;
use super::network::Complex;
use crate::characterise::Corner;
use crate::netlist::BIAS_SUBCIRCUIT;
use crate::spice::{in_parallel, kit_transistor, Simulator, Slots, Table, SEED};

// TONES AND LO
pub const RADIO_TONES: [f64; 2] = [2.404e9, 2.410e9];
pub const LOW_TONES: [f64; 2] = [100e6, 104e6];
pub const LO_AMPLITUDE: f64 = 0.6;
pub const LO_FREQUENCY: f64 = 2.4e9;

/// LO phases of a quarter cycle at which the switching quad is held. The common-mode
/// IM2 repeats every half LO cycle and is even in the LO, so a quarter cycle is the mean.
pub const LO_PHASES: usize = 8;

/// Gate and drain step of the probes' Taylor grid, 5 by 5 points.
const PROBE_STEP: f64 = 0.004;
const GRID: i32 = 2;

const SEARCH_ROUNDS: usize = 4;

/// One device kind and finger of the sizing record.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub model: &'static str,
    pub fingers: u32,
    pub width: f64,
    pub length: f64,
}

impl Device {
    fn instance(&self, name: &str, drain: &str, gate: &str, source: &str, body: &str) -> String {
        kit_transistor(
            name,
            self.model,
            self.fingers,
            self.width,
            self.length,
            [drain, gate, source, body],
        )
    }

    fn with(self, fingers: u32) -> Device {
        Device { fingers, ..self }
    }
}

/// The transconductor of one corner as the N sweep draws it.
#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub corner: Corner,
    pub library: String,
    pub main: Device,
    pub auxiliary: Device,
    pub diode: Device,
    pub mirror: Device,
    pub switch: Device,
    pub main_vgs: f64,
    pub auxiliary_vgs: f64,
    pub lo_bias: f64,
    pub quad_drain: f64,
    pub node_a: f64,
    pub miller_units: u32,
    pub load: OutputLoad,
    /// The tile's bias network as a subcircuit of the netlister's ports, which biases the
    /// loaded copies.
    pub bias_network: String,
}

/// Each output's R_L and C_L as the benches simulate them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OutputLoad {
    pub resistance: f64,
    pub capacitance: f64,
}

impl OutputLoad {
    fn admittance(&self, frequency: f64) -> Complex {
        Complex::new(
            1.0 / self.resistance,
            2.0 * std::f64::consts::PI * frequency * self.capacitance,
        )
    }
}

/// The M3a fingers, not rounded, that cancel the IM2 of each form at one corner, or none
/// where the search found no finger count that does.
#[derive(Clone, Debug, PartialEq)]
pub struct Cancellation {
    pub corner: String,
    pub lo_on: Option<f64>,
    pub lo_dc: Option<f64>,
    pub low_offset: Option<f64>,
    pub summed_drain: Option<f64>,
    /// The LO-on N of each stage as the whole tile runs it, with its outputs on R_L and C_L
    /// and its gates on the tile's bias network.
    pub whole: Option<f64>,
    pub whole_summed: Option<f64>,
    /// The tile's LO-on N with the diode's second-order term of the other sign, as Eq. (A.17) has it.
    pub paper_sign: Option<f64>,
    /// M1's own IM2 current with node A held, per volt squared of the two tones' product.
    pub main_im2: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Form {
    LoOn,
    LoDc,
    LowOffset,
    SummedDrain,
    PaperSign,
    Whole,
    WholeSummed,
}

const FORMS: [Form; 7] = [
    Form::LoOn,
    Form::LoDc,
    Form::LowOffset,
    Form::SummedDrain,
    Form::PaperSign,
    Form::Whole,
    Form::WholeSummed,
];

// DEVICE TERMS

/// The current that a device sends into its drain node, as a series in the deviations
/// of its gate and drain node voltages.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Terms {
    pub gate: f64,
    pub drain: f64,
    pub gate_gate: f64,
    pub gate_drain: f64,
    pub drain_drain: f64,
}

impl Terms {
    /// Least squares of the cubic in two variables over the probe grid, gate fastest.
    pub fn fit(currents: &[f64], step: f64) -> Result<Terms, String> {
        let side = (2 * GRID + 1) as usize;
        if currents.len() != side * side {
            return Err(format!(
                "{} probe points where {} were expected",
                currents.len(),
                side * side
            ));
        }
        let mut rows = Vec::new();
        for (index, current) in currents.iter().enumerate() {
            let gate = ((index % side) as i32 - GRID) as f64 * step;
            let drain = ((index / side) as i32 - GRID) as f64 * step;
            rows.push((
                [
                    1.0,
                    gate,
                    drain,
                    gate * gate,
                    gate * drain,
                    drain * drain,
                    gate.powi(3),
                    gate * gate * drain,
                    gate * drain * drain,
                    drain.powi(3),
                ],
                *current,
            ));
        }
        let c = least_squares(&rows)?;
        Ok(Terms {
            gate: c[1],
            drain: c[2],
            gate_gate: c[3],
            gate_drain: c[4],
            drain_drain: c[5],
        })
    }

    /// A diode, gate on drain, as one node.
    fn diode(self) -> (f64, f64) {
        (
            self.gate + self.drain,
            self.gate_gate + self.gate_drain + self.drain_drain,
        )
    }

    /// The second-order current at the offset from the first-order kernels of both tones.
    fn second(&self, gate: [Complex; 2], drain: [Complex; 2]) -> Complex {
        product(gate, gate).scale(self.gate_gate)
            + product(gate, drain).scale(self.gate_drain)
            + product(drain, drain).scale(self.drain_drain)
    }
}

/// The difference-frequency part of x y for two tones, (X1 Y2* + Y1 X2*) / 2.
fn product(x: [Complex; 2], y: [Complex; 2]) -> Complex {
    (x[0] * y[1].conj() + y[0] * x[1].conj()).scale(0.5)
}

fn least_squares(rows: &[([f64; 10], f64)]) -> Result<[f64; 10], String> {
    let mut matrix = [[0.0; 11]; 10];
    for (x, y) in rows {
        for i in 0..10 {
            for j in 0..10 {
                matrix[i][j] += x[i] * x[j];
            }
            matrix[i][10] += x[i] * y;
        }
    }
    for column in 0..10 {
        let pivot = (column..10)
            .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))
            .unwrap();
        if matrix[pivot][column].abs() < 1e-300 {
            return Err("the probe grid gives a singular fit".into());
        }
        matrix.swap(column, pivot);
        for row in 0..10 {
            if row != column {
                let factor = matrix[row][column] / matrix[column][column];
                for k in column..11 {
                    matrix[row][k] -= factor * matrix[column][k];
                }
            }
        }
    }
    let mut solution = [0.0; 10];
    for i in 0..10 {
        solution[i] = matrix[i][10] / matrix[i][i];
    }
    Ok(solution)
}

// ONE STATE OF THE LO

/// The terms and kernels of one section of the run, a copy of the transconductor, at one LO state. Node `a` is
/// the main drain, `c` the auxiliary drain that feeds M3a's gate.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Section {
    pub main: Terms,
    pub auxiliary: Terms,
    pub diode: Terms,
    pub mirror: Terms,
    pub quad: Option<(f64, f64)>,
    /// One switch of the quad with its gate above the LO bias and one below, in the
    /// source and drain voltages, source as the first variable.
    pub on: Terms,
    pub off: Terms,
    pub a: [Complex; 2],
    pub c: [Complex; 2],
}

impl Section {
    /// The common-mode IM2 current that flows into node A from the quad, or from the
    /// source that holds node A, per volt squared of the tones at each gate.
    ///
    /// `summed` puts both auxiliary devices on one diode, and `diode_sign` sets the sign of
    /// the diode's second-order current.
    pub fn reading(&self, summed: bool, diode_sign: f64) -> Complex {
        let rf = [Complex::real(1.0); 2];
        let second_c = self.second_c(summed, diode_sign);

        let node_a =
            self.main.second(rf, self.a) + self.mirror.second(self.c, self.a) + second_c.scale(self.mirror.gate);
        match self.quad {
            None => -node_a,
            Some((quad_conductance, quad_second)) => {
                let quad = product(self.a, self.a).scale(quad_second);
                let conductance_a = self.main.drain + self.mirror.drain + quad_conductance;
                let second_a = -(node_a + quad).scale(1.0 / conductance_a);
                second_a.scale(quad_conductance) + quad
            }
        }
    }

    /// The IM2 voltage at M3a's gate. The product of two tones drops the carrier, so the
    /// kernels may carry the LO phase or not.
    fn second_c(&self, summed: bool, diode_sign: f64) -> Complex {
        let rf = [Complex::real(1.0); 2];
        let minus = [Complex::real(-1.0); 2];
        let (diode_conductance, diode_second) = self.diode.diode();
        let mut node_c = product(self.c, self.c).scale(diode_sign * diode_second);
        let mut conductance_c = diode_conductance + self.auxiliary.drain;
        if summed {
            node_c = node_c + self.auxiliary.second(rf, self.c) + self.auxiliary.second(minus, self.c);
            conductance_c += self.auxiliary.drain;
        } else {
            node_c = node_c + self.auxiliary.second(minus, self.c);
        }
        -node_c.scale(1.0 / conductance_c)
    }

    /// The switches of node A at one LO phase, the one on OUTP first. Past half a cycle
    /// the LO's sign turns and the other switch is on.
    fn switches(&self, upper: bool) -> (Terms, Terms) {
        if upper {
            (self.on, self.off)
        } else {
            (self.off, self.on)
        }
    }

    /// Node A's conductance at low frequency, as the sum of what each device sends into it.
    fn conductance_a(&self) -> f64 {
        self.main.drain + self.mirror.drain + self.on.gate + self.off.gate
    }
}

// THE OUTPUTS' IF SWING

/// One LO phase of the whole cycle: the section of its LO state, its carrier e^{j theta},
/// and whether the LO sits above its bias on LOP.
struct Phase<'a> {
    section: &'a Section,
    carrier: Complex,
    upper: bool,
}

/// The held states cover a quarter cycle. The rest of the cycle reuses them, since node A
/// sees the same quad at theta and pi - theta, and the switches trade places past pi.
fn whole_cycle(sections: &[Section]) -> Vec<Phase<'_>> {
    let pi = std::f64::consts::PI;
    let mut phases = Vec::new();
    for (k, section) in sections.iter().enumerate() {
        let phase = (k as f64 + 0.5) * pi / (2.0 * sections.len() as f64);
        for (theta, upper) in [
            (phase, true),
            (pi - phase, true),
            (pi + phase, false),
            (2.0 * pi - phase, false),
        ] {
            phases.push(Phase {
                section,
                carrier: Complex::new(theta.cos(), theta.sin()),
                upper,
            });
        }
    }
    phases
}

fn mean<'a>(phases: &[Phase<'a>], value: impl Fn(&Phase<'a>) -> Complex) -> Complex {
    let total = phases.iter().fold(Complex::real(0.0), |sum, phase| sum + value(phase));
    total.scale(1.0 / phases.len() as f64)
}

/// Node A's IF voltage per volt of differential output, from the switches' drain terms.
fn reflection(phase: &Phase) -> f64 {
    let (outp, outn) = phase.section.switches(phase.upper);
    -(outp.drain - outn.drain) / (2.0 * phase.section.conductance_a())
}

/// The differential IF output of each tone, OUTP less OUTN, per volt at each gate.
///
/// Each switch draws from its output what it sends into its source. Node B mirrors
/// node A, with its RF of the other sign and its switches in the other places, so the
/// differential current is twice node A's part of it.
pub fn if_output(sections: &[Section], load: &OutputLoad) -> [Complex; 2] {
    let phases = whole_cycle(sections);
    let spread = |phase: &Phase| {
        let (outp, outn) = phase.section.switches(phase.upper);
        outp.gate - outn.gate
    };
    let output_conductance = mean(&phases, |phase| {
        let (outp, outn) = phase.section.switches(phase.upper);
        Complex::real(2.0 * spread(phase) * reflection(phase) + outp.drain + outn.drain)
    });
    let mut output = [Complex::real(0.0); 2];
    for tone in 0..2 {
        let drive = mean(&phases, |phase| {
            (phase.section.a[tone] * phase.carrier).scale(2.0 * spread(phase))
        });
        let admittance = load.admittance(RADIO_TONES[tone] - LO_FREQUENCY);
        output[tone] = -(drive / (admittance + output_conductance));
    }
    output
}

/// The common-mode IM2 current that the quad sends into node A of the whole tile, with
/// the outputs' IF swing on the switches' drains, per volt squared of the tones.
///
/// The IF output moves node A through the switches' drain terms, at the LO's odd
/// harmonics, and meets the RF there in every device's second-order terms.
pub fn whole_reading(sections: &[Section], summed: bool, load: &OutputLoad) -> Complex {
    let output = if_output(sections, load);
    let phases = whole_cycle(sections);
    mean(&phases, |phase| {
        let section = phase.section;
        let (outp, outn) = section.switches(phase.upper);
        let rf = [phase.carrier; 2];
        let a = [0, 1].map(|tone| section.a[tone] * phase.carrier + output[tone].scale(reflection(phase)));
        let c = [0, 1].map(|tone| section.c[tone] * phase.carrier);
        let drain_p = output.map(|value| value.scale(0.5));
        let drain_n = output.map(|value| value.scale(-0.5));
        let quad = outp.second(a, drain_p) + outn.second(a, drain_n);
        let node_a = section.main.second(rf, a)
            + section.mirror.second(c, a)
            + section.second_c(summed, 1.0).scale(section.mirror.gate)
            + quad;
        let second_a = -node_a.scale(1.0 / section.conductance_a());
        second_a.scale(outp.gate + outn.gate) + quad
    })
}

/// Every copy of one M3a count: the low-offset copy at the first state, the tile and the
/// summed-drain stage with the quad at every state, the first with the LO at DC.
#[derive(Clone, Debug, PartialEq)]
pub struct Readings {
    pub low: Section,
    pub tile: Vec<Section>,
    pub summed: Vec<Section>,
    pub whole: Vec<Section>,
    pub whole_summed: Vec<Section>,
}

impl Readings {
    fn form(&self, form: Form, load: &OutputLoad) -> Complex {
        let average = |copies: &[Section], summed: bool, sign: f64| {
            let total = copies
                .iter()
                .fold(Complex::real(0.0), |sum, copy| sum + copy.reading(summed, sign));
            total.scale(1.0 / copies.len() as f64)
        };
        match form {
            Form::LowOffset => self.low.reading(false, 1.0),
            Form::LoDc => self.tile[0].reading(false, 1.0),
            Form::LoOn => average(&self.tile[1..], false, 1.0),
            Form::SummedDrain => average(&self.summed[1..], true, 1.0),
            Form::PaperSign => average(&self.tile[1..], false, -1.0),
            Form::Whole => whole_reading(&self.whole[1..], false, load),
            Form::WholeSummed => whole_reading(&self.whole_summed[1..], true, load),
        }
    }
}

pub fn lo_offsets() -> Vec<f64> {
    let mut offsets = vec![0.0];
    for k in 0..LO_PHASES {
        let phase = (k as f64 + 0.5) * std::f64::consts::PI / (2.0 * LO_PHASES as f64);
        offsets.push(LO_AMPLITUDE * phase.sin());
    }
    offsets
}

// DECK

/// The low-offset copy, the two stages with the quad's drains held at the sized output
/// voltage, and the two stages again with them at the output voltage that R_L gives with
/// the LO on and the gates on the tile's bias network.
const COPIES: [&str; 5] = ["low", "tile", "summed", "whole", "whole_summed"];

/// The copies whose quad drains sit at their own output voltage.
const LOADED: [&str; 2] = ["whole", "whole_summed"];

/// A gate node of one copy, on the tile's bias network for a loaded copy.
fn gate_node(copy: &str, node: &str) -> String {
    if LOADED.contains(&copy) {
        format!("whole_{node}")
    } else {
        node.to_string()
    }
}

/// The AC kernels of each LO state, as the vector's name and the node it reads.
const RADIO_KERNELS: [(&str, &str); 8] = [
    ("tile_a", "tile_a"),
    ("tile_c", "tile_d"),
    ("summed_a", "summed_a"),
    ("summed_c", "summed_c"),
    ("whole_a", "whole_a"),
    ("whole_c", "whole_d"),
    ("whole_summed_a", "whole_summed_a"),
    ("whole_summed_c", "whole_summed_c"),
];

/// Output voltages over which the LO-on output voltage of the loaded copies is sought.
const OUTPUT_SWEEP: (f64, f64, f64) = (0.2, 1.8, 0.005);

/// Both auxiliary drains on one diode.
fn is_summed(copy: &str) -> bool {
    copy.ends_with("summed")
}

/// The nodes of one copy whose operating point holds the probes, as node A and the gate of M3a.
fn held_nodes(copy: &str) -> (&'static str, &'static str) {
    match copy {
        "low" => ("low_a", "low_d"),
        "summed" => ("summed_a", "summed_c"),
        "whole" => ("whole_a", "whole_d"),
        "whole_summed" => ("whole_summed_a", "whole_summed_c"),
        _ => ("tile_a", "tile_d"),
    }
}

/// The mark on every node, instance, source, vector and table name of one M3a count.
fn prefix(fingers: u32) -> String {
    format!("m3a_{fingers}_")
}

/// The probed devices of one copy, in the order of its probe table.
fn probed(copy: &str, mirror_fingers: u32) -> Vec<&'static str> {
    let mut devices = vec!["main", "auxiliary", "diode"];
    if mirror_fingers > 0 {
        devices.push("mirror");
    }
    if copy != "low" {
        devices.extend(["quad", "on", "off"]);
    }
    devices
}

/// One run of every M3a finger count in `counts` at one corner. Each count is a circuit
/// of its own names on the shared supply, biases, RF, LO and grid steps. Each state of
/// the LO takes the operating point, holds a probe of every device at its own node
/// voltages for a 5 by 5 grid, and runs AC at both tones.
pub fn deck(stage: &Stage, counts: &[u32], outputs: &[[f64; 2]]) -> String {
    let mut text = String::new();
    circuits(&mut text, "Cancellation terms", stage, counts, outputs, true);
    control(&mut text, stage, counts);
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// The LO-on output voltage of the loaded copies. Each LO state sweeps the output step,
/// and the tables give the current that the quad draws at every step.
pub fn output_deck(stage: &Stage, counts: &[u32]) -> String {
    let mut text = String::new();
    let zero = vec![[0.0; 2]; counts.len()];
    circuits(&mut text, "Output voltage", stage, counts, &zero, false);
    writeln!(text, "\n.control").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    let sources: Vec<String> = counts
        .iter()
        .flat_map(|&fingers| LOADED.map(|copy| format!("i(v{}{copy}_out)", prefix(fingers))))
        .collect();
    writeln!(text, "save {}", sources.join(" ")).unwrap();
    let (low, high, step) = OUTPUT_SWEEP;
    for (state, offset) in lo_offsets().iter().enumerate().skip(1) {
        lo_state(&mut text, stage, state, *offset);
        writeln!(text, "dc vstep_output {low} {high} {step}").unwrap();
        for &fingers in counts {
            let count = prefix(fingers);
            let mut currents = Vec::new();
            for copy in LOADED {
                writeln!(text, "let o_{count}{copy} = i(v{count}{copy}_out)").unwrap();
                currents.push(format!("o_{count}{copy}"));
            }
            writeln!(text, "wrdata {count}outputs_{state}.dat {}", currents.join(" ")).unwrap();
        }
    }
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// One LO state on both the record's LO bias and the tile's switch bias.
fn lo_state(text: &mut String, stage: &Stage, state: usize, offset: f64) {
    writeln!(text, "\n* LO STATE {state}").unwrap();
    writeln!(text, "alter vlop dc = {}", stage.lo_bias + offset).unwrap();
    writeln!(text, "alter vlon dc = {}", stage.lo_bias - offset).unwrap();
    writeln!(text, "alter vwlop dc = {offset}").unwrap();
    writeln!(text, "alter vwlon dc = {}", -offset).unwrap();
}

/// Title, kit, sources and the circuit of every count. Without `probes` only the loaded
/// copies are drawn, which is all that the output voltage needs.
fn circuits(text: &mut String, title: &str, stage: &Stage, counts: &[u32], outputs: &[[f64; 2]], probes: bool) {
    let corner = &stage.corner;
    let names: Vec<String> = counts.iter().map(u32::to_string).collect();
    writeln!(text, "{title} at {}, M3a {} fingers", corner.name, names.join(", ")).unwrap();
    writeln!(text, ".lib \"{}\" {}", stage.library, corner.process).unwrap();
    writeln!(text, ".option seed={SEED}").unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();

    writeln!(text, "\n* SUPPLY, BIAS AND RF").unwrap();
    writeln!(text, "Vdd vdd 0 {}", corner.vdd).unwrap();
    writeln!(text, "Vmain main_bias 0 {}", stage.main_vgs).unwrap();
    writeln!(text, "Vauxiliary auxiliary_bias 0 {}", stage.auxiliary_vgs).unwrap();
    writeln!(text, "Vout out 0 {}", stage.quad_drain).unwrap();
    writeln!(text, "Vlop lo_p 0 {}", stage.lo_bias).unwrap();
    writeln!(text, "Vlon lo_n 0 {}", stage.lo_bias).unwrap();
    writeln!(text, "Vrf rfp 0 dc 0 ac 1").unwrap();
    writeln!(text, "Erf rfn 0 rfp 0 -1").unwrap();
    writeln!(text, "Emp main_p main_bias rfp 0 1").unwrap();
    writeln!(text, "Emn main_n main_bias rfn 0 1").unwrap();
    writeln!(text, "Eap auxiliary_p auxiliary_bias rfp 0 1").unwrap();
    writeln!(text, "Ean auxiliary_n auxiliary_bias rfn 0 1").unwrap();

    // The loaded copies take their gates from the tile's own bias network, whose replicas
    // set other gate voltages than the record's currents need.
    writeln!(text, "\n* TILE BIAS").unwrap();
    write!(text, "{}", stage.bias_network).unwrap();
    writeln!(text, "Itile_iref 0 tile_iref {REFERENCE}").unwrap();
    writeln!(
        text,
        "Xtile_bias vdd 0 tile_iref tile_main_bias tile_auxiliary_bias tile_switch_bias {BIAS_SUBCIRCUIT}"
    )
    .unwrap();
    writeln!(text, "Ewmp whole_main_p tile_main_bias rfp 0 1").unwrap();
    writeln!(text, "Ewmn whole_main_n tile_main_bias rfn 0 1").unwrap();
    writeln!(text, "Ewap whole_auxiliary_p tile_auxiliary_bias rfp 0 1").unwrap();
    writeln!(text, "Ewan whole_auxiliary_n tile_auxiliary_bias rfn 0 1").unwrap();
    writeln!(text, "Vwlop whole_lo_p tile_switch_bias 0").unwrap();
    writeln!(text, "Vwlon whole_lo_n tile_switch_bias 0").unwrap();

    writeln!(text, "\n* GRID STEPS").unwrap();
    writeln!(text, "Vstep_gate step_gate 0 0").unwrap();
    writeln!(text, "Vstep_drain step_drain 0 0").unwrap();
    writeln!(text, "Vstep_output step_output 0 0").unwrap();

    for (&fingers, output) in counts.iter().zip(outputs) {
        circuit(text, stage, fingers, *output, probes);
    }
}

/// The copies and the probes of one M3a finger count, with the loaded copies' quad
/// drains at `outputs` plus the output step.
fn circuit(text: &mut String, stage: &Stage, mirror_fingers: u32, outputs: [f64; 2], probes: bool) {
    let count = prefix(mirror_fingers);
    let mirror = stage.mirror.with(mirror_fingers);
    let copies: &[&str] = if probes { &COPIES } else { &LOADED };
    writeln!(text, "\n* M3A {mirror_fingers} FINGERS").unwrap();
    if probes {
        writeln!(text, "V{count}held_a {count}low_a 0 {}", stage.node_a).unwrap();
        writeln!(text, "V{count}held_b {count}low_b 0 {}", stage.node_a).unwrap();
    }
    for (copy, output) in LOADED.iter().zip(outputs) {
        writeln!(text, "V{count}{copy}_out {count}{copy}_held 0 {output}").unwrap();
        writeln!(
            text,
            "E{count}{copy}_out {count}{copy}_out {count}{copy}_held step_output 0 1"
        )
        .unwrap();
    }

    for &copy in copies {
        writeln!(text, "\n* M3A {mirror_fingers} FINGERS, {} COPY", copy.to_uppercase()).unwrap();
        let copy_name = format!("{count}{copy}");
        let node = |name: &str| format!("{copy_name}_{name}");
        let out = if LOADED.contains(&copy) {
            node("out")
        } else {
            "out".to_string()
        };
        let gate = |name: &str| gate_node(copy, name);
        let (d, b_gate) = if is_summed(copy) {
            (node("c"), node("c"))
        } else {
            (node("d"), node("c"))
        };
        let lines = [
            stage
                .main
                .instance(&format!("X{copy_name}_m1"), &node("a"), &gate("main_p"), "0", "0"),
            stage
                .main
                .instance(&format!("X{copy_name}_m2"), &node("b"), &gate("main_n"), "0", "0"),
            stage
                .auxiliary
                .instance(&format!("X{copy_name}_m1a"), &node("c"), &gate("auxiliary_p"), "0", "0"),
            stage
                .auxiliary
                .instance(&format!("X{copy_name}_m2a"), &d, &gate("auxiliary_n"), "0", "0"),
            stage
                .diode
                .instance(&format!("X{copy_name}_m6a"), &node("c"), &node("c"), "vdd", "vdd"),
        ];
        for line in lines {
            writeln!(text, "{line}").unwrap();
        }
        if !is_summed(copy) {
            writeln!(
                text,
                "{}",
                stage.diode.instance(&format!("X{copy_name}_m5a"), &d, &d, "vdd", "vdd")
            )
            .unwrap();
        }
        if mirror_fingers > 0 {
            writeln!(
                text,
                "{}",
                mirror.instance(&format!("X{copy_name}_m3a"), &node("a"), &d, "vdd", "vdd")
            )
            .unwrap();
            writeln!(
                text,
                "{}",
                mirror.instance(&format!("X{copy_name}_m4a"), &node("b"), &b_gate, "vdd", "vdd")
            )
            .unwrap();
        }
        if copy == "tile" || copy == "whole" {
            for unit in 1..=stage.miller_units {
                writeln!(
                    text,
                    "X{copy_name}_cn1_{unit} {} {} sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                    node("c"),
                    node("a")
                )
                .unwrap();
                writeln!(
                    text,
                    "X{copy_name}_cn2_{unit} {} {} sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                    node("d"),
                    node("b")
                )
                .unwrap();
            }
        }
        if copy != "low" {
            for (name, lo, source) in [
                ("m3", "lo_p", node("a")),
                ("m4", "lo_n", node("a")),
                ("m5", "lo_n", node("b")),
                ("m6", "lo_p", node("b")),
            ] {
                writeln!(
                    text,
                    "{}",
                    stage
                        .switch
                        .instance(&format!("X{copy_name}_{name}"), &out, &gate(lo), &source, "0")
                )
                .unwrap();
            }
        }
    }

    if !probes {
        return;
    }

    // Each probe's gate and drain sit on bias sources that the control block moves to
    // the copy's node voltages, plus the two common grid steps.
    writeln!(text, "\n* M3A {mirror_fingers} FINGERS, PROBES").unwrap();
    for copy in COPIES {
        let mut probes = vec![
            ("main", stage.main, false),
            ("auxiliary", stage.auxiliary, false),
            ("diode", stage.diode, true),
        ];
        if mirror_fingers > 0 {
            probes.push(("mirror", mirror, true));
        }
        for (device, size, pfet) in probes {
            let name = format!("{count}{copy}_{device}");
            writeln!(text, "Vg_{name} g0_{name} 0 0").unwrap();
            writeln!(text, "Vd_{name} d0_{name} 0 0").unwrap();
            writeln!(text, "Eg_{name} g_{name} g0_{name} step_gate 0 1").unwrap();
            writeln!(text, "Ed_{name} d1_{name} d0_{name} step_drain 0 1").unwrap();
            writeln!(text, "Vi_{name} d_{name} d1_{name} 0").unwrap();
            let (source, body) = if pfet { ("vdd", "vdd") } else { ("0", "0") };
            writeln!(
                text,
                "{}",
                size.instance(
                    &format!("Xp_{name}"),
                    &format!("d_{name}"),
                    &format!("g_{name}"),
                    source,
                    body
                )
            )
            .unwrap();
        }
        if copy != "low" {
            let name = format!("{count}{copy}_quad");
            let loaded = LOADED
                .iter()
                .position(|loaded| *loaded == copy)
                .map(|index| outputs[index]);

            // A loaded copy's probes take a drain source of their own, so that the output
            // deck, which leaves their sources at 0 V, reads only the quad's current.
            let out = match loaded {
                Some(output) => {
                    writeln!(text, "Vd_{name} d_{name} 0 {output}").unwrap();
                    format!("d_{name}")
                }
                None => "out".to_string(),
            };
            writeln!(text, "Vs_{name} s0_{name} 0 0").unwrap();
            writeln!(text, "Es_{name} s1_{name} s0_{name} step_drain 0 1").unwrap();
            writeln!(text, "Vi_{name} s_{name} s1_{name} 0").unwrap();
            for (side, lo) in [("p", "lo_p"), ("n", "lo_n")] {
                let instance = stage.switch.instance(
                    &format!("Xp_{name}_{side}"),
                    &out,
                    &gate_node(copy, lo),
                    &format!("s_{name}"),
                    "0",
                );
                writeln!(text, "{instance}").unwrap();
            }

            // Each switch alone, its source on the gate step and its drain on the drain step
            for (device, gate) in [("on", "lo_p"), ("off", "lo_n")] {
                let name = format!("{count}{copy}_{device}");
                writeln!(text, "Vs_{name} s0_{name} 0 0").unwrap();
                writeln!(text, "Es_{name} s1_{name} s0_{name} step_gate 0 1").unwrap();
                writeln!(text, "Vi_{name} s_{name} s1_{name} 0").unwrap();
                let drain = loaded.unwrap_or(stage.quad_drain);
                writeln!(text, "Vd_{name} d0_{name} 0 {drain}").unwrap();
                writeln!(text, "Ed_{name} d_{name} d0_{name} step_drain 0 1").unwrap();
                writeln!(
                    text,
                    "{}",
                    stage.switch.instance(
                        &format!("Xp_{name}"),
                        &format!("d_{name}"),
                        &gate_node(copy, gate),
                        &format!("s_{name}"),
                        "0"
                    )
                )
                .unwrap();
            }
        }
    }
}

/// The control block, each analysis once for every count, each count's tables under its prefix.
fn control(text: &mut String, stage: &Stage, counts: &[u32]) {
    writeln!(text, "\n.control").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();

    // Save only the vectors that the tables read. The lets and wrdata slow down with the
    // size of each plot, and in a deck of five counts that saved every node they took
    // several times as long as the analyses.
    writeln!(text, "save v(tile_main_bias) v(tile_auxiliary_bias)").unwrap();
    for &fingers in counts {
        writeln!(text, "save {}", saved(fingers).join(" ")).unwrap();
    }
    let limit = GRID as f64 * PROBE_STEP;
    for (state, offset) in lo_offsets().iter().enumerate() {
        lo_state(text, stage, state, *offset);
        writeln!(text, "op").unwrap();
        writeln!(text, "let tile_main_bias0 = v(tile_main_bias)").unwrap();
        writeln!(text, "let tile_auxiliary_bias0 = v(tile_auxiliary_bias)").unwrap();
        for &fingers in counts {
            hold_probes(text, stage, fingers);
        }
        writeln!(
            text,
            "dc vstep_gate -{limit} {limit} {PROBE_STEP} vstep_drain -{limit} {limit} {PROBE_STEP}"
        )
        .unwrap();
        for &fingers in counts {
            let count = prefix(fingers);
            let mut currents = Vec::new();
            for copy in COPIES {
                for device in probed(copy, fingers) {
                    writeln!(text, "let p_{count}{copy}_{device} = i(vi_{count}{copy}_{device})").unwrap();
                    currents.push(format!("p_{count}{copy}_{device}"));
                }
            }
            writeln!(text, "wrdata {count}probes_{state}.dat {}", currents.join(" ")).unwrap();
        }

        // One AC run a tone, since a two-point sweep may drop its last point.
        for (tone, frequency) in RADIO_TONES.iter().enumerate() {
            writeln!(text, "ac lin 1 {frequency:e} {frequency:e}").unwrap();
            for &fingers in counts {
                let count = prefix(fingers);
                let mut kernels = Vec::new();
                for (name, node) in RADIO_KERNELS {
                    let name = format!("{count}{name}");
                    writeln!(
                        text,
                        "let {name}_re = real(v({count}{node}))\nlet {name}_im = imag(v({count}{node}))"
                    )
                    .unwrap();
                    kernels.push(format!("{name}_re {name}_im"));
                }
                writeln!(text, "wrdata {count}radio_{state}_{tone}.dat {}", kernels.join(" ")).unwrap();
            }
        }
        if state == 0 {
            for (tone, frequency) in LOW_TONES.iter().enumerate() {
                writeln!(text, "ac lin 1 {frequency:e} {frequency:e}").unwrap();
                for &fingers in counts {
                    let count = prefix(fingers);
                    writeln!(
                        text,
                        "let {count}low_c_re = real(v({count}low_d))\nlet {count}low_c_im = imag(v({count}low_d))"
                    )
                    .unwrap();
                    writeln!(text, "wrdata {count}low_{tone}.dat {count}low_c_re {count}low_c_im").unwrap();
                }
            }
        }
    }
}

/// The node voltages and probe currents of one count that the control block reads.
fn saved(mirror_fingers: u32) -> Vec<String> {
    let count = prefix(mirror_fingers);
    let mut nodes: Vec<&str> = COPIES
        .iter()
        .flat_map(|copy| {
            let (a, c) = held_nodes(copy);
            [a, c]
        })
        .chain(RADIO_KERNELS.iter().map(|(_, node)| *node))
        .chain(["low_d"])
        .collect();
    nodes.sort();
    nodes.dedup();
    let mut vectors: Vec<String> = nodes.iter().map(|node| format!("v({count}{node})")).collect();
    for copy in COPIES {
        for device in probed(copy, mirror_fingers) {
            vectors.push(format!("i(vi_{count}{copy}_{device})"));
        }
    }
    vectors
}

/// Reads one count's node voltages at the operating point and moves its probes there.
fn hold_probes(text: &mut String, stage: &Stage, mirror_fingers: u32) {
    let count = prefix(mirror_fingers);
    for copy in COPIES {
        let (a, c) = held_nodes(copy);
        let copy_name = format!("{count}{copy}");
        writeln!(text, "let {copy_name}_a0 = v({count}{a})").unwrap();
        writeln!(text, "let {copy_name}_c0 = v({count}{c})").unwrap();
        let (main_gate, auxiliary_gate) = if LOADED.contains(&copy) {
            ("$&tile_main_bias0".to_string(), "$&tile_auxiliary_bias0".to_string())
        } else {
            (stage.main_vgs.to_string(), stage.auxiliary_vgs.to_string())
        };
        let mut probes = vec![
            ("main", main_gate, format!("{copy_name}_a0")),
            ("auxiliary", auxiliary_gate, format!("{copy_name}_c0")),
            ("diode", format!("$&{copy_name}_c0"), format!("{copy_name}_c0")),
        ];
        if mirror_fingers > 0 {
            probes.push(("mirror", format!("$&{copy_name}_c0"), format!("{copy_name}_a0")));
        }
        for (device, gate, drain) in probes {
            writeln!(text, "alter vg_{copy_name}_{device} dc = {gate}").unwrap();
            writeln!(text, "alter vd_{copy_name}_{device} dc = $&{drain}").unwrap();
        }
        if copy != "low" {
            for device in ["quad", "on", "off"] {
                writeln!(text, "alter vs_{copy_name}_{device} dc = $&{copy_name}_a0").unwrap();
            }
        }
    }
}

// READ

fn kernel(tables: &[Table; 2], name: &str) -> Result<[Complex; 2], String> {
    let tone = |table: &Table| -> Result<Complex, String> {
        Ok(Complex::new(
            table.single(&format!("{name}_re"))?,
            table.single(&format!("{name}_im"))?,
        ))
    };
    Ok([tone(&tables[0])?, tone(&tables[1])?])
}

fn tones(folder: &Path, stem: &str) -> Result<[Table; 2], String> {
    let read = |tone: usize| Table::read(&folder.join(format!("{stem}_{tone}.dat"))).map_err(|error| error.0);
    Ok([read(0)?, read(1)?])
}

fn quad_terms(currents: &[f64], step: f64) -> Result<(f64, f64), String> {
    // The quad's probe moves with the drain step only; the gate step leaves it alone.
    let side = (2 * GRID + 1) as usize;
    let column: Vec<f64> = (0..side).map(|row| currents[row * side + GRID as usize]).collect();
    let x: Vec<f64> = (0..side).map(|row| (row as i32 - GRID) as f64 * step).collect();
    let c = crate::taylor::least_squares(&x, &column, 3).map_err(|error| error.0)?;
    Ok((c[1], c[2]))
}

/// The output voltage of each loaded copy of every count, where R_L carries the mean
/// current that the quad draws over the LO-on states.
pub fn read_outputs(folder: &Path, stage: &Stage, counts: &[u32]) -> Result<Vec<[f64; 2]>, String> {
    let mut outputs = Vec::new();
    for &fingers in counts {
        let count = prefix(fingers);
        let mut voltages: Vec<f64> = Vec::new();
        let mut drawn = [Vec::new(), Vec::new()];
        for state in 1..=LO_PHASES {
            let table = Table::read(&folder.join(format!("{count}outputs_{state}.dat")))
                .map_err(|error| format!("M3a {fingers} fingers: {}", error.0))?;
            let scale: Vec<f64> = table.rows.iter().map(|row| row[0]).collect();
            if voltages.is_empty() {
                voltages = scale;
            } else if scale != voltages {
                return Err(format!(
                    "M3a {fingers} fingers: LO state {state} swept other output voltages than the first"
                ));
            }
            for (index, copy) in LOADED.iter().enumerate() {
                // The holding source sees the quad's current flow into it from below. One
                // node stands for both outputs, so each R_L carries half of it.
                let column = table.column(&format!("o_{count}{copy}"))?;
                drawn[index].push(column.iter().map(|current| -current / 2.0).collect::<Vec<f64>>());
            }
        }
        let mut pair = [0.0; 2];
        for (index, copy) in LOADED.iter().enumerate() {
            let mean: Vec<f64> = (0..voltages.len())
                .map(|row| drawn[index].iter().map(|state| state[row]).sum::<f64>() / LO_PHASES as f64)
                .collect();
            pair[index] = output_voltage(&voltages, &mean, stage.corner.vdd, stage.load.resistance)
                .map_err(|error| format!("M3a {fingers} fingers, {copy} copy: {error}"))?;
        }
        outputs.push(pair);
    }
    Ok(outputs)
}

/// The swept output voltage at which the supply less R_L times the drawn current meets it.
fn output_voltage(voltages: &[f64], currents: &[f64], supply: f64, resistance: f64) -> Result<f64, String> {
    if let Some(index) = voltages
        .iter()
        .zip(currents)
        .position(|(voltage, current)| !(voltage.is_finite() && current.is_finite()))
    {
        return Err(format!("the output sweep holds a non-finite value at step {index}"));
    }
    let gap: Vec<f64> = voltages
        .iter()
        .zip(currents)
        .map(|(voltage, current)| voltage - (supply - resistance * current))
        .collect();
    for index in 1..gap.len() {
        let (before, after) = (gap[index - 1], gap[index]);
        if before <= 0.0 && after > 0.0 {
            let share = before / (before - after);
            return Ok(voltages[index - 1] + share * (voltages[index] - voltages[index - 1]));
        }
    }
    Err(format!(
        "R_L's line meets the quad's current nowhere between {} V and {} V",
        voltages.first().copied().unwrap_or(f64::NAN),
        voltages.last().copied().unwrap_or(f64::NAN)
    ))
}

/// The readings of one M3a finger count from the tables of a run that held it.
pub fn read(folder: &Path, mirror_fingers: u32) -> Result<Readings, String> {
    let count = prefix(mirror_fingers);
    if !folder.join(format!("{count}probes_0.dat")).is_file() {
        return Err(format!(
            "M3a {mirror_fingers} fingers: the run in {} holds no tables of this count",
            folder.display()
        ));
    }
    read_count(folder, mirror_fingers, &count).map_err(|error| format!("M3a {mirror_fingers} fingers: {error}"))
}

fn read_count(folder: &Path, mirror_fingers: u32, count: &str) -> Result<Readings, String> {
    let mut tile = Vec::new();
    let mut summed = Vec::new();
    let mut whole = Vec::new();
    let mut whole_summed = Vec::new();
    let mut low = None;
    for state in 0..=LO_PHASES {
        let probes = Table::read(&folder.join(format!("{count}probes_{state}.dat"))).map_err(|error| error.0)?;
        let radio = tones(folder, &format!("{count}radio_{state}"))?;
        let column = |copy: &str, device: &str| probes.column(&format!("p_{count}{copy}_{device}"));
        let terms =
            |copy: &str, device: &str| -> Result<Terms, String> { Terms::fit(&column(copy, device)?, PROBE_STEP) };
        let build = |copy: &str, a: [Complex; 2], c: [Complex; 2]| -> Result<Section, String> {
            let mirror = if mirror_fingers > 0 {
                terms(copy, "mirror")?
            } else {
                Terms::default()
            };
            let (quad, on, off) = if copy == "low" {
                (None, Terms::default(), Terms::default())
            } else {
                (
                    Some(quad_terms(&column(copy, "quad")?, PROBE_STEP)?),
                    terms(copy, "on")?,
                    terms(copy, "off")?,
                )
            };
            // Each probe's ammeter sits between the device's node and its holding source, so
            // it reads the current that the device sends into the node.
            Ok(Section {
                main: terms(copy, "main")?,
                auxiliary: terms(copy, "auxiliary")?,
                diode: terms(copy, "diode")?,
                mirror,
                quad,
                on,
                off,
                a,
                c,
            })
        };
        let radio_kernel = |name: &str| kernel(&radio, &format!("{count}{name}"));
        tile.push(build("tile", radio_kernel("tile_a")?, radio_kernel("tile_c")?)?);
        summed.push(build("summed", radio_kernel("summed_a")?, radio_kernel("summed_c")?)?);
        whole.push(build("whole", radio_kernel("whole_a")?, radio_kernel("whole_c")?)?);
        whole_summed.push(build(
            "whole_summed",
            radio_kernel("whole_summed_a")?,
            radio_kernel("whole_summed_c")?,
        )?);
        if state == 0 {
            let table = tones(folder, &format!("{count}low"))?;
            let zero = [Complex::real(0.0); 2];
            low = Some(build("low", zero, kernel(&table, &format!("{count}low_c"))?)?);
        }
    }
    Ok(Readings {
        low: low.ok_or("no low-offset state")?,
        tile,
        summed,
        whole,
        whole_summed,
    })
}

// SEARCH

/// Re of the reading against the reading without M3a.
fn share(reading: Complex, reference: Complex) -> f64 {
    (reading / reference).re
}

/// The zero of Re z between two adjacent finger counts, or the next count to try by the secant.
fn next(points: &[(u32, f64)]) -> Result<Result<f64, u32>, String> {
    let mut sorted = points.to_vec();
    sorted.sort_by_key(|point| point.0);
    for pair in sorted.windows(2) {
        let ((low, first), (high, second)) = (pair[0], pair[1]);
        if high == low + 1 && first.signum() != second.signum() {
            return Ok(Ok(low as f64 + first / (first - second)));
        }
    }
    let [.., (x0, y0), (x1, y1)] = points[..] else {
        return Err("the search needs two points".into());
    };
    if y1 == y0 {
        return Err("the search found no slope".into());
    }
    let zero = x1 as f64 - y1 * (x1 as f64 - x0 as f64) / (y1 - y0);
    if !zero.is_finite() || zero < 1.0 || zero > 200.0 {
        return Err(format!("the search left the range of fingers at {zero:.2}"));
    }
    let below = zero.floor() as u32;
    Ok(Err(if points.iter().any(|point| point.0 == below) {
        below + 1
    } else {
        below
    }))
}

/// Why a corner's search stopped short: its own run failed, or another corner's did.
enum Halt {
    Failed { round: usize, error: String },
    Stopped,
}

/// The output voltage run and then the cancellation run of one round at one corner,
/// each in a slot of its own.
fn run_round(
    stage: &Stage,
    counts: &[u32],
    round: usize,
    simulator: &Simulator,
    folder: &Path,
    slots: &Slots,
    stopped: &AtomicBool,
) -> Result<Vec<(u32, Readings)>, Halt> {
    let failed = |error: String| Halt::Failed { round, error };
    let corner = folder.join(&stage.corner.name);

    // OUTPUT VOLTAGES
    if stopped.load(Ordering::SeqCst) {
        return Err(Halt::Stopped);
    }
    let output_folder = corner.join(format!("outputs_{round}"));
    let tables: Vec<String> = counts
        .iter()
        .map(|&fingers| format!("{}outputs_{LO_PHASES}.dat", prefix(fingers)))
        .collect();
    let tables: Vec<&str> = tables.iter().map(String::as_str).collect();
    let outputs = slots
        .hold(|| simulator.run(&output_folder, &output_deck(stage, counts), &tables))
        .map_err(|error| error.0)
        .and_then(|_| read_outputs(&output_folder, stage, counts))
        .map_err(|error| failed(format!("output voltage run {}: {error}", output_folder.display())))?;

    // READINGS
    if stopped.load(Ordering::SeqCst) {
        return Err(Halt::Stopped);
    }
    let run_folder = corner.join(format!("round_{round}"));
    let expected: Vec<String> = counts
        .iter()
        .flat_map(|&fingers| {
            ["low_1.dat", "probes_0.dat", "radio_0_1.dat"].map(|table| format!("{}{table}", prefix(fingers)))
        })
        .collect();
    let expected: Vec<&str> = expected.iter().map(String::as_str).collect();
    slots
        .hold(|| simulator.run(&run_folder, &deck(stage, counts, &outputs), &expected))
        .map_err(|error| error.0)
        .and_then(|_| {
            counts
                .iter()
                .map(|&fingers| Ok((fingers, read(&run_folder, fingers)?)))
                .collect::<Result<Vec<_>, String>>()
        })
        .map_err(|error| failed(format!("cancellation run {}: {error}", run_folder.display())))
}

/// The search of one corner, round after round, from its first tile and summed-drain guesses.
fn search(
    stage: &Stage,
    guess: (f64, f64),
    simulator: &Simulator,
    folder: &Path,
    slots: &Slots,
    stopped: &AtomicBool,
) -> Result<Cancellation, Halt> {
    let mut runs: Vec<(u32, Readings)> = Vec::new();
    let tile = guess.0.round().max(1.0) as u32;
    let summed = guess.1.round().max(1.0) as u32;
    let mut wanted = vec![0, tile, tile + 4, summed, summed + 4];
    wanted.sort();
    wanted.dedup();
    let mut found = [None; FORMS.len()];
    let mut given_up = [false; FORMS.len()];
    for round in 1..=SEARCH_ROUNDS {
        let fresh: Vec<u32> = wanted
            .iter()
            .copied()
            .filter(|fingers| !runs.iter().any(|run| run.0 == *fingers))
            .collect();
        if !fresh.is_empty() {
            runs.extend(run_round(stage, &fresh, round, simulator, folder, slots, stopped)?);
        }

        // NEXT COUNTS
        wanted.clear();
        let reference = runs
            .iter()
            .find(|run| run.0 == 0)
            .map(|run| run.1.clone())
            .ok_or_else(|| Halt::Failed {
                round,
                error: "no run without M3a".into(),
            })?;
        for (number, form) in FORMS.iter().enumerate() {
            if found[number].is_some() || given_up[number] {
                continue;
            }
            let base = reference.form(*form, &stage.load);
            // The run without M3a is a point of the search too, since a form whose
            // zero lies below the first guess is bracketed only by it.
            let mut points: Vec<(u32, f64)> = runs
                .iter()
                .map(|run| (run.0, share(run.1.form(*form, &stage.load), base)))
                .collect();
            // The secant takes the two points nearest the zero, last.
            points.sort_by(|a, b| b.1.abs().total_cmp(&a.1.abs()));
            // A reading that runs away or stays flat has no cancelling count, which
            // the record shows as a missing prediction.
            match next(&points) {
                Ok(Ok(zero)) => found[number] = Some(zero),
                Ok(Err(fingers)) => wanted.push(fingers),
                Err(_) => given_up[number] = true,
            }
        }
        wanted.sort();
        wanted.dedup();
        if wanted.is_empty() {
            break;
        }
    }
    let reference = &runs.iter().find(|run| run.0 == 0).unwrap().1;
    Ok(Cancellation {
        corner: stage.corner.name.clone(),
        lo_on: found[0],
        lo_dc: found[1],
        low_offset: found[2],
        summed_drain: found[3],
        paper_sign: found[4],
        whole: found[5],
        whole_summed: found[6],
        main_im2: reference.form(Form::LowOffset, &stage.load).abs(),
    })
}

/// The cancelling M3a fingers of every form at every corner. `guesses` gives each stage's
/// first finger count, tile first.
///
/// Each corner goes on to its next round as soon as its own round is read, and every
/// run takes one of the shared slots. A failed run stops the other corners before their
/// next run, and the failure of the earliest round is reported, the first corner first.
pub fn predict(
    stages: &[Stage],
    guesses: &[(f64, f64)],
    simulator: &Simulator,
    folder: &Path,
    slots: &Slots,
) -> Result<Vec<Cancellation>, String> {
    if guesses.len() != stages.len() {
        return Err(format!("{} guesses for {} stages", guesses.len(), stages.len()));
    }
    let corners: Vec<(&Stage, (f64, f64))> = stages.iter().zip(guesses.iter().copied()).collect();
    let stopped = AtomicBool::new(false);
    let searches = in_parallel(&corners, corners.len(), |&(stage, guess)| {
        let result = search(stage, guess, simulator, folder, slots, &stopped);
        if result.is_err() {
            stopped.store(true, Ordering::SeqCst);
        }
        result
    });
    let mut predictions = Vec::new();
    let mut first: Option<(usize, String)> = None;
    for search in searches {
        match search {
            Ok(prediction) => predictions.push(prediction),
            Err(Halt::Failed { round, error }) => {
                if first.as_ref().is_none_or(|(earliest, _)| round < *earliest) {
                    first = Some((round, error));
                }
            }
            Err(Halt::Stopped) => {}
        }
    }
    match first {
        Some((_, error)) => Err(error),
        None if predictions.len() == stages.len() => Ok(predictions),
        None => Err("a cancellation search stopped with no failed run".into()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::{Finger, Specification};
    use crate::sizing::{AUXILIARY_FINGER, MAIN_FINGER, MIRROR_FINGER};
    use crate::testing::{fingerprint, reading_path, Reading, Scratch};

    const AGREEMENT: f64 = 1e-6;

    fn grid(function: impl Fn(f64, f64) -> f64) -> Vec<f64> {
        let mut values = Vec::new();
        for drain in -GRID..=GRID {
            for gate in -GRID..=GRID {
                values.push(function(gate as f64 * PROBE_STEP, drain as f64 * PROBE_STEP));
            }
        }
        values
    }

    #[test]
    fn fit_reads_each_term() {
        let values =
            grid(|g, d| 1e-3 + 8e-3 * g + 7e-4 * d + 0.023 * g * g + 6e-3 * g * d - 6e-4 * d * d + 0.1 * g.powi(3));
        let terms = Terms::fit(&values, PROBE_STEP).unwrap();
        for (found, wanted) in [
            (terms.gate, 8e-3),
            (terms.drain, 7e-4),
            (terms.gate_gate, 0.023),
            (terms.gate_drain, 6e-3),
            (terms.drain_drain, -6e-4),
        ] {
            assert!((found / wanted - 1.0).abs() < 1e-6, "{found} against {wanted}");
        }
    }

    #[test]
    fn fit_refuses_a_short_grid() {
        assert!(Terms::fit(&[0.0; 24], PROBE_STEP).is_err());
    }

    /// With node A held, no mirror terms of the drain and a linear diode, the reading is
    /// M1's g'_m less N times the mirrored g'_m of M2a, as Eq. (9) has it.
    #[test]
    fn held_node_reduces_to_eq9() {
        let one = [Complex::real(1.0); 2];
        let gate = |gm: f64, gm2: f64| Terms {
            gate: gm,
            gate_gate: gm2,
            ..Terms::default()
        };
        let (main_gm2, auxiliary_gm, auxiliary_gm2, diode_g, mirror_g) = (0.023, 3e-4, 2e-3, 1.5e-4, 1.2e-3);
        let copy = Section {
            main: gate(1e-2, -main_gm2),
            auxiliary: gate(-auxiliary_gm, -auxiliary_gm2),
            diode: Terms {
                gate: 0.0,
                drain: -diode_g,
                ..Terms::default()
            },
            mirror: gate(-mirror_g, 0.0),
            quad: None,
            on: Terms::default(),
            off: Terms::default(),
            a: [Complex::real(0.0); 2],
            c: one.map(|x| x.scale(auxiliary_gm / diode_g)),
        };
        let reading = copy.reading(false, 1.0);
        let ratio = mirror_g / diode_g;
        assert!(
            (reading.re - (main_gm2 - ratio * auxiliary_gm2)).abs() < 1e-12,
            "{reading}"
        );
    }

    #[test]
    fn search_interpolates_between_adjacent_fingers() {
        let points = [(16, 0.2), (17, -0.2)];
        assert_eq!(next(&points).unwrap(), Ok(16.5));
        let reversed = [(17, -0.2), (16, 0.2)];
        assert_eq!(next(&reversed).unwrap(), Ok(16.5));
    }

    #[test]
    fn search_steps_by_the_secant() {
        assert_eq!(next(&[(16, 0.4), (20, 0.2)]).unwrap(), Err(24));
        assert_eq!(next(&[(20, 0.2), (24, 0.01), (23, 0.02)]).unwrap(), Err(25));
    }

    #[test]
    fn search_brackets_a_low_zero_from_the_run_without_m3a() {
        assert_eq!(next(&[(8, -0.7), (0, 1.0), (2, 0.108)]).unwrap(), Err(3));
        assert_eq!(
            next(&[(8, -0.7), (0, 1.0), (2, 0.108), (3, -0.05)]).unwrap(),
            Ok(2.0 + 0.108 / 0.158)
        );
    }

    #[test]
    fn search_refuses_a_flat_or_runaway_reading() {
        assert!(next(&[(16, 0.2), (20, 0.2)]).is_err());
        assert!(next(&[(16, 0.2), (17, 0.1999999)]).is_err());
    }

    // OUTPUTS

    fn sweep() -> Vec<f64> {
        let (low, high, step) = OUTPUT_SWEEP;
        let points = ((high - low) / step).round() as usize;
        (0..=points).map(|index| low + step * index as f64).collect()
    }

    #[test]
    fn output_meets_the_load_line() {
        let voltages = sweep();
        let constant = vec![0.5e-3; voltages.len()];
        assert!((output_voltage(&voltages, &constant, 1.8, 1000.0).unwrap() - 1.3).abs() < 1e-9);
        let rising: Vec<f64> = voltages.iter().map(|voltage| 0.4e-3 + 1e-4 * voltage).collect();
        let expected = 1.4 / 1.1;
        assert!((output_voltage(&voltages, &rising, 1.8, 1000.0).unwrap() - expected).abs() < 1e-9);
    }

    #[test]
    fn output_outside_the_sweep_fails() {
        let voltages = sweep();
        let current = |output: f64| vec![(1.8 - output) / 1000.0; voltages.len()];
        assert!(output_voltage(&voltages, &current(0.195), 1.8, 1000.0).is_err());
        assert!((output_voltage(&voltages, &current(0.2025), 1.8, 1000.0).unwrap() - 0.2025).abs() < 1e-9);
        assert!(output_voltage(&voltages, &current(1.805), 1.8, 1000.0).is_err());
        assert!((output_voltage(&voltages, &current(1.7975), 1.8, 1000.0).unwrap() - 1.7975).abs() < 1e-9);
        assert!(output_voltage(&[], &[], 1.8, 1000.0).is_err());
        let mut garbled = current(1.0);
        garbled[100] = f64::NAN;
        assert!(output_voltage(&voltages, &garbled, 1.8, 1000.0).is_err());
    }

    /// Output tables of one count in which each copy draws twice `current` at every step.
    fn write_outputs(folder: &Path, fingers: u32, current: f64) {
        let count = prefix(fingers);
        for state in 1..=LO_PHASES {
            let mut text = format!(" v-sweep o_{count}whole o_{count}whole_summed\n");
            for voltage in sweep() {
                text.push_str(&format!(" {voltage:e} {:e} {:e}\n", -2.0 * current, -2.0 * current));
            }
            std::fs::write(folder.join(format!("{count}outputs_{state}.dat")), text).unwrap();
        }
    }

    #[test]
    fn outputs_read_from_their_tables() {
        let folder = scratch("outputs");
        let stage = stage(tt(), "/kit/sky130.lib.spice");
        let current = (1.8 - 1.0) / stage.load.resistance;
        write_outputs(&folder, 0, current);
        write_outputs(&folder, 16, current);
        let outputs = read_outputs(&folder, &stage, &[0, 16]).unwrap();
        for pair in outputs {
            for output in pair {
                assert!((output - 1.0).abs() < 1e-9, "{output}");
            }
        }
    }

    #[test]
    fn missing_or_garbled_output_table_fails() {
        let folder = scratch("outputs-broken");
        let stage = stage(tt(), "/kit/sky130.lib.spice");
        write_outputs(&folder, 0, 0.5e-3);
        let last = folder.join(format!("m3a_0_outputs_{LO_PHASES}.dat"));
        std::fs::remove_file(&last).unwrap();
        assert!(read_outputs(&folder, &stage, &[0]).is_err());
        std::fs::write(
            &last,
            " v-sweep o_m3a_0_whole o_m3a_0_whole_summed\n 0.2 1e-3 garbled\n",
        )
        .unwrap();
        assert!(read_outputs(&folder, &stage, &[0]).is_err());
        write_outputs(&folder, 0, 0.5e-3);
        assert!(read_outputs(&folder, &stage, &[0, 16]).is_err());
    }

    /// A switch that passes its source current when on and nothing when off.
    fn ideal_section(conductance: f64) -> Section {
        Section {
            main: Terms {
                drain: 1e-4,
                gate_gate: 2e-3,
                ..Terms::default()
            },
            auxiliary: Terms::default(),
            diode: Terms {
                gate: 1e-3,
                ..Terms::default()
            },
            mirror: Terms {
                drain: 2e-5,
                ..Terms::default()
            },
            quad: Some((conductance, 0.0)),
            on: Terms {
                gate: conductance,
                ..Terms::default()
            },
            off: Terms::default(),
            a: [Complex::new(0.2, -0.1), Complex::new(0.2, -0.1)],
            c: [Complex::real(0.0); 2],
        }
    }

    /// Ideal switches chop node A's current by a square wave, whose fundamental gives 2/pi of
    /// it at the IF, and node B adds as much again.
    #[test]
    fn ideal_switches_give_the_square_waves_conversion() {
        let conductance = 5e-3;
        let sections = vec![ideal_section(conductance); LO_PHASES];
        let load = OutputLoad {
            resistance: 1000.0,
            capacitance: 0.0,
        };
        let output = if_output(&sections, &load);
        let expected = 4.0 / std::f64::consts::PI * conductance * Complex::new(0.2, -0.1).abs() * load.resistance;
        for tone in output {
            assert!((tone.abs() / expected - 1.0).abs() < 0.005, "{tone} against {expected}");
        }
    }

    /// With the outputs held, the whole tile reads as the LO-on form.
    #[test]
    fn whole_reading_with_the_outputs_held_is_the_lo_on_reading() {
        let mut section = ideal_section(5e-3);
        section.on = Terms {
            gate: 4e-3,
            drain: 3e-4,
            gate_gate: 6e-3,
            gate_drain: 1e-3,
            drain_drain: 2e-4,
        };
        section.off = Terms {
            gate: 1e-3,
            drain: 1e-4,
            gate_gate: 2e-3,
            gate_drain: 5e-4,
            drain_drain: 1e-4,
        };
        section.quad = Some((5e-3, 8e-3));
        section.mirror = Terms {
            gate: 2e-3,
            drain: 2e-5,
            gate_gate: 1e-3,
            ..Terms::default()
        };
        section.c = [Complex::new(0.1, 0.05), Complex::new(0.1, 0.04)];
        let sections = vec![section.clone(); LO_PHASES];
        let held = OutputLoad {
            resistance: 1e-9,
            capacitance: 0.0,
        };
        let whole = whole_reading(&sections, false, &held);
        let lo_on = section.reading(false, 1.0);
        assert!((whole - lo_on).abs() < 1e-9 * lo_on.abs(), "{whole} against {lo_on}");
        let loaded = whole_reading(
            &sections,
            false,
            &OutputLoad {
                resistance: 1000.0,
                capacitance: 0.0,
            },
        );
        assert!((loaded - lo_on).abs() > 1e-6 * lo_on.abs(), "{loaded} against {lo_on}");
    }

    // DECK AND TABLES

    fn device(finger: &Finger, fingers: u32) -> Device {
        Device {
            model: finger.kind.model(),
            fingers,
            width: finger.width,
            length: finger.length,
        }
    }

    /// The transconductor at tt near the committed record's sizes.
    fn stage(corner: Corner, library: &str) -> Stage {
        Stage {
            corner,
            library: library.to_string(),
            main: device(&MAIN_FINGER, 20),
            auxiliary: device(&AUXILIARY_FINGER, 10),
            diode: device(&MIRROR_FINGER, 2),
            mirror: device(&MIRROR_FINGER, 16),
            switch: device(&MAIN_FINGER, 6),
            main_vgs: 0.861,
            auxiliary_vgs: 0.6799,
            lo_bias: 1.171,
            quad_drain: 1.092,
            node_a: 0.288,
            miller_units: 1,
            load: OutputLoad {
                resistance: 1630.0,
                capacitance: 2.0e-12,
            },
            bias_network: held_network(0.858, 0.6706, 1.1628),
        }
    }

    /// A stand-in for the tile's network that holds each bias node at a fixed voltage.
    fn held_network(main: f64, auxiliary: f64, switch: f64) -> String {
        format!(
            ".subckt tile_bias VDD VSS IREF main_bias auxiliary_bias switch_bias\n\
             Vheld_main main_bias VSS {main}\nVheld_auxiliary auxiliary_bias VSS {auxiliary}\n\
             Vheld_switch switch_bias VSS {switch}\nRheld_iref IREF VSS 1e4\n.ends tile_bias\n"
        )
    }

    fn tt() -> Corner {
        Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
        }
    }

    fn scratch(name: &str) -> Scratch {
        Scratch::made(&format!("cancellation-{name}"))
    }

    /// Tables of one count under the names that the deck gives them, with made-up values.
    fn write_tables(folder: &Path, fingers: u32) {
        let count = prefix(fingers);
        let side = (2 * GRID + 1) as usize;
        let write = |file: String, names: Vec<String>, rows: usize| {
            let mut text = format!(" scale {}\n", names.join(" "));
            for row in 0..rows {
                let values: Vec<String> = (0..=names.len())
                    .map(|column| format!("{:e}", 1e-4 * (1.0 + 0.01 * row as f64 + 0.001 * column as f64)))
                    .collect();
                text.push_str(&format!(" {}\n", values.join(" ")));
            }
            std::fs::write(folder.join(file), text).unwrap();
        };
        let kernels = |names: &[&str]| -> Vec<String> {
            names
                .iter()
                .flat_map(|name| [format!("{count}{name}_re"), format!("{count}{name}_im")])
                .collect()
        };
        for state in 0..=LO_PHASES {
            let currents = COPIES
                .iter()
                .flat_map(|copy| {
                    probed(copy, fingers)
                        .into_iter()
                        .map(move |device| format!("p_{}{copy}_{device}", prefix(fingers)))
                })
                .collect();
            write(format!("{count}probes_{state}.dat"), currents, side * side);
            let radio: Vec<&str> = RADIO_KERNELS.iter().map(|(name, _)| *name).collect();
            for tone in 0..2 {
                write(format!("{count}radio_{state}_{tone}.dat"), kernels(&radio), 1);
            }
        }
        for tone in 0..2 {
            write(format!("{count}low_{tone}.dat"), kernels(&["low_c"]), 1);
        }
    }

    #[test]
    fn deck_of_two_counts_names_each_circuit() {
        let text = deck(
            &stage(tt(), "/kit/sky130.lib.spice"),
            &[0, 16],
            &[[0.66, 0.67], [0.88, 1.02]],
        );
        assert!(text.starts_with(
            "Cancellation terms at tt, M3a 0, 16 fingers\n.lib \"/kit/sky130.lib.spice\" tt\n.option seed=1\n.temp 27\n"
        ));
        let (netlist, control) = text.split_once("\n.control\n").unwrap();

        // Shared sources once
        for source in [
            "Vdd vdd 0 1.8\n",
            "Vmain main_bias 0 0.861\n",
            "Vauxiliary auxiliary_bias 0 0.6799\n",
            "Vout out 0 1.092\n",
            "Vlop lo_p 0 1.171\n",
            "Vlon lo_n 0 1.171\n",
            "Vrf rfp 0 dc 0 ac 1\n",
            "Erf rfn 0 rfp 0 -1\n",
            "Emp main_p main_bias rfp 0 1\n",
            "Emn main_n main_bias rfn 0 1\n",
            "Eap auxiliary_p auxiliary_bias rfp 0 1\n",
            "Ean auxiliary_n auxiliary_bias rfn 0 1\n",
            "Vstep_gate step_gate 0 0\n",
            "Vstep_drain step_drain 0 0\n",
        ] {
            assert_eq!(netlist.matches(&format!("\n{source}")).count(), 1, "{source}");
        }

        // Distinct element names
        let elements: Vec<&str> = netlist
            .lines()
            .skip(1)
            .filter(|line| !line.is_empty() && !line.starts_with(['*', '.']))
            .map(|line| line.split_whitespace().next().unwrap())
            .collect();
        let mut names = elements.clone();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), elements.len());

        // Each circuit under its own prefix
        let sections: Vec<&str> = netlist.split("\n* M3A ").skip(1).collect();
        assert_eq!(
            sections
                .iter()
                .filter(|section| section.starts_with("0 FINGERS"))
                .count(),
            COPIES.len() + 2
        );
        assert_eq!(
            sections
                .iter()
                .filter(|section| section.starts_with("16 FINGERS"))
                .count(),
            COPIES.len() + 2
        );
        for section in &sections {
            let (own, other) = if section.starts_with("0 ") {
                ("m3a_0_", "m3a_16_")
            } else {
                ("m3a_16_", "m3a_0_")
            };
            for line in section.lines().skip(1).filter(|line| !line.is_empty()) {
                assert!(line.split_whitespace().next().unwrap().contains(own), "{line}");
                assert!(!line.contains(other), "{line}");
            }
        }
        for count in ["m3a_0_", "m3a_16_"] {
            assert!(netlist.contains(&format!("\nV{count}held_a {count}low_a 0 0.288\n")));
            for copy in COPIES {
                let gate = gate_node(copy, "main_p");
                assert!(netlist.contains(&format!(
                    "\nX{count}{copy}_m1 {count}{copy}_a {gate} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=20 mult=20\n"
                )));
            }
        }
        assert!(netlist.contains(
            "\nXm3a_16_tile_m3a m3a_16_tile_a m3a_16_tile_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=16 mult=16\n"
        ));
        assert!(netlist.contains("\nXm3a_16_tile_cn1_1 m3a_16_tile_c m3a_16_tile_a sky130_fd_pr__cap_mim_m3_1 "));
        assert!(!netlist.contains("m3a_0_tile_m3a") && !netlist.contains("m3a_0_tile_mirror"));

        // Loaded copies on the tile's bias
        assert!(netlist
            .contains("\nXtile_bias vdd 0 tile_iref tile_main_bias tile_auxiliary_bias tile_switch_bias tile_bias\n"));
        assert!(netlist.contains("\nXm3a_16_whole_m1 m3a_16_whole_a whole_main_p 0 0 "));
        assert!(netlist.contains("\nXm3a_16_whole_summed_m2a m3a_16_whole_summed_c whole_auxiliary_n 0 0 "));
        assert!(netlist.contains("\nXm3a_16_whole_m3 m3a_16_whole_out whole_lo_p m3a_16_whole_a 0 "));
        assert!(netlist.contains("\nXm3a_16_tile_m1 m3a_16_tile_a main_p 0 0 "));

        // Each analysis once a state for both counts
        let states = LO_PHASES + 1;
        assert_eq!(control.lines().filter(|line| *line == "op").count(), states);
        assert_eq!(
            control.lines().filter(|line| line.starts_with("dc vstep_gate")).count(),
            states
        );
        assert_eq!(
            control.lines().filter(|line| line.starts_with("ac lin 1 ")).count(),
            2 * states + 2
        );
        assert!(control.contains("\nlet m3a_16_tile_a0 = v(m3a_16_tile_a)\n"));
        assert!(control.contains("\nalter vd_m3a_16_tile_mirror dc = $&m3a_16_tile_a0\n"));
        assert!(control.contains("\nalter vs_m3a_0_summed_quad dc = $&m3a_0_summed_a0\n"));
        assert!(control.contains("\nalter vg_m3a_16_whole_main dc = $&tile_main_bias0\n"));
        assert!(control.contains("\nalter vg_m3a_16_tile_main dc = 0.861\n"));
        assert_eq!(control.matches("\nalter vwlop dc = ").count(), states);
        let saved: Vec<&str> = control
            .lines()
            .filter_map(|line| line.strip_prefix("save "))
            .flat_map(str::split_whitespace)
            .collect();
        assert_eq!(saved.len(), 2 + 2 * 10 + 27 + 32);
        for line in control.lines().filter(|line| line.starts_with("let ")) {
            let read = line.split_once(" = ").unwrap().1;
            let vector = read
                .trim_start_matches("real(")
                .trim_start_matches("imag(")
                .trim_end_matches(')');
            assert!(saved.contains(&format!("{vector})").as_str()), "{line}");
        }
        for count in ["m3a_0_", "m3a_16_"] {
            for state in 0..states {
                assert!(control.contains(&format!("\nwrdata {count}probes_{state}.dat p_{count}low_main ")));
                assert!(control.contains(&format!("\nwrdata {count}radio_{state}_1.dat {count}tile_a_re ")));
            }
            assert!(control.contains(&format!("\nwrdata {count}low_1.dat {count}low_c_re {count}low_c_im\n")));
        }
    }

    #[test]
    fn each_count_reads_its_own_tables() {
        let folder = scratch("tables");
        write_tables(&folder, 0);
        write_tables(&folder, 16);
        let bare = read(&folder, 0).unwrap();
        let mirrored = read(&folder, 16).unwrap();
        assert_eq!(bare.tile.len(), LO_PHASES + 1);
        assert_eq!(bare.tile[3].mirror, Terms::default());
        assert_ne!(mirrored.tile[3].mirror, Terms::default());
        let error = read(&folder, 12).unwrap_err();
        assert!(
            error.starts_with("M3a 12 fingers: ") && error.contains("holds no tables"),
            "{error}"
        );
    }

    #[test]
    fn missing_or_garbled_table_names_its_count() {
        let folder = scratch("missing");
        write_tables(&folder, 0);
        write_tables(&folder, 16);
        std::fs::remove_file(folder.join("m3a_16_radio_3_1.dat")).unwrap();
        let error = read(&folder, 16).unwrap_err();
        assert!(
            error.starts_with("M3a 16 fingers: reading ") && error.contains("m3a_16_radio_3_1.dat"),
            "{error}"
        );
        read(&folder, 0).unwrap();

        std::fs::write(folder.join("m3a_0_probes_5.dat"), " scale p_m3a_0_low_main\n 1.0 x\n").unwrap();
        let error = read(&folder, 0).unwrap_err();
        assert!(
            error.starts_with("M3a 0 fingers: ") && error.contains("m3a_0_probes_5.dat: line 2 is garbled"),
            "{error}"
        );

        // Another count's table under this count's name
        let folder = scratch("crossed");
        write_tables(&folder, 0);
        write_tables(&folder, 16);
        std::fs::copy(folder.join("m3a_16_low_1.dat"), folder.join("m3a_0_low_1.dat")).unwrap();
        let error = read(&folder, 0).unwrap_err();
        assert!(
            error.starts_with("M3a 0 fingers: ") && error.contains("no column m3a_0_low_c_re"),
            "{error}"
        );
    }

    #[test]
    fn output_deck_draws_the_loaded_copies_only() {
        let text = output_deck(&stage(tt(), "/kit/sky130.lib.spice"), &[0, 16]);
        assert!(text.starts_with("Output voltage at tt, M3a 0, 16 fingers\n"));
        for count in ["m3a_0_", "m3a_16_"] {
            for copy in LOADED {
                assert!(text.contains(&format!("\nX{count}{copy}_m1 {count}{copy}_a whole_main_p 0 0 ")));
                assert!(text.contains(&format!("\nV{count}{copy}_out {count}{copy}_held 0 0\n")));
            }
            for copy in ["low", "tile", "summed"] {
                assert!(!text.contains(&format!("{count}{copy}_")), "{copy}");
            }
        }
        assert!(!text.contains("PROBES") && !text.contains("Xp_"));
        assert_eq!(text.matches("\ndc vstep_output 0.2 1.8 0.005\n").count(), LO_PHASES);
        assert!(text.contains("\nalter vwlop dc = 0.0588"));
    }

    #[test]
    fn failed_run_names_its_round_folder() {
        let folder = scratch("failure");
        let simulator = Simulator { program: "true".into() };
        let stages = [stage(tt(), "/kit/sky130.lib.spice")];
        let error = predict(&stages, &[(16.0, 19.0)], &simulator, &folder, &Slots::new(2)).unwrap_err();
        let run = folder.join("tt").join("outputs_1");
        assert!(
            error.starts_with(&format!("output voltage run {}: ", run.display()))
                && error.contains(&format!("m3a_0_outputs_{LO_PHASES}.dat")),
            "{error}"
        );
        let text = std::fs::read_to_string(run.join("deck.sp")).unwrap();
        assert!(text.starts_with("Output voltage at tt, M3a 0, 16, 19, 20, 23 fingers\n"));
    }

    #[test]
    fn first_failed_corner_reported() {
        let folder = scratch("corners");
        let program = folder.join("ngspice");
        std::fs::write(&program, "#!/bin/sh\ncase \"$PWD\" in\n*/ss_hot/*) exit 1 ;;\nesac\n").unwrap();
        std::fs::set_permissions(&program, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
        let simulator = Simulator { program };
        let hot = Corner {
            name: "ss_hot".into(),
            ..tt()
        };
        let library = "/kit/sky130.lib.spice";
        let guesses = [(16.0, 19.0), (16.0, 19.0)];
        let slots = Slots::new(2);

        // Both corners fail in round 1, so the first corner's failure is the one reported
        let stages = [stage(hot.clone(), library), stage(tt(), library)];
        let error = predict(&stages, &guesses, &simulator, &folder, &slots).unwrap_err();
        let run = folder.join("ss_hot").join("outputs_1");
        assert!(
            error.starts_with(&format!("output voltage run {}: ngspice failed", run.display())),
            "{error}"
        );
        let stages = [stage(tt(), library), stage(hot, library)];
        let error = predict(&stages, &guesses, &simulator, &folder, &slots).unwrap_err();
        let run = folder.join("tt").join("outputs_1");
        assert!(
            error.starts_with(&format!("output voltage run {}: ngspice wrote no ", run.display())),
            "{error}"
        );
        assert!(!folder.join("tt").join("round_1").exists());

        let error = predict(&stages, &guesses[..1], &simulator, &folder, &slots).unwrap_err();
        assert_eq!(error, "1 guesses for 2 stages");
    }

    /// Two counts in one deck read as each does in a deck of its own. Each deck's readings
    /// of every form come from their committed reading, or from ngspice under READINGS=write.
    #[test]
    fn counts_in_one_deck_read_as_alone() {
        let specification =
            Specification::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/mixer.limits.toml")).unwrap();
        let library = specification.library().unwrap();
        let stage = stage(
            specification.corner("tt").unwrap().clone(),
            &library.display().to_string(),
        );
        let decks = [("both", vec![0, 16]), ("bare", vec![0]), ("mirrored", vec![16])];
        let texts: Vec<String> = decks
            .iter()
            .map(|(_, counts)| deck(&stage, counts, &vec![[0.8, 0.9]; counts.len()]))
            .collect();
        let path = reading_path("cancellation-batched");
        let reading = Reading::get(&path, &fingerprint(&texts.concat(), &library), "--lib", || {
            let folder = scratch("batched");
            let simulator = Simulator::default();
            let numbered: Vec<usize> = (0..decks.len()).collect();
            let runs = in_parallel(&numbered, decks.len(), |&index| {
                let (name, counts) = &decks[index];
                let run = folder.join(name);
                simulator
                    .run(&run, &texts[index], &[])
                    .map_err(|error| error.to_string())?;
                let mut figures = toml::Table::new();
                for &fingers in counts {
                    let readings = read(&run, fingers)?;
                    let mut forms = toml::Table::new();
                    for form in FORMS {
                        let value = readings.form(form, &stage.load);
                        forms.insert(format!("{form:?}"), vec![value.re, value.im].into());
                    }
                    figures.insert(format!("m3a_{fingers}"), toml::Value::Table(forms));
                }
                Ok((name.to_string(), toml::Value::Table(figures)))
            });
            runs.into_iter().collect()
        })
        .unwrap_or_else(|error| panic!("{error}"));

        let form = |deck: &str, fingers: u32, form: Form| {
            let value = reading.numbers(&format!("{deck}.m3a_{fingers}.{form:?}")).unwrap();
            assert_eq!(value.len(), 2, "{deck}, M3a {fingers}, {form:?}: {value:?}");
            Complex::new(value[0], value[1])
        };
        for (fingers, alone) in [(0, "bare"), (16, "mirrored")] {
            for item in FORMS {
                let (together, apart) = (form("both", fingers, item), form(alone, fingers, item));
                assert!(
                    (together - apart).abs() <= AGREEMENT * apart.abs(),
                    "M3a {fingers}, {item:?}: {together} in one deck against {apart} alone"
                );
            }
        }
    }
}
