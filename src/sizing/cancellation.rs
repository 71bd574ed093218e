use std::fmt::Write;
use std::path::Path;

use super::network::Complex;
use crate::characterise::Corner;
use crate::spice::{in_parallel, Simulator, Table, SEED};

// TONES AND LO
pub const RADIO_TONES: [f64; 2] = [2.404e9, 2.410e9];
pub const LOW_TONES: [f64; 2] = [100e6, 104e6];
pub const LO_AMPLITUDE: f64 = 0.6;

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
        format!(
            "{name} {drain} {gate} {source} {body} {} w={} l={} nf={}",
            self.model,
            self.width * self.fingers as f64,
            self.length,
            self.fingers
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
}

const FORMS: [Form; 5] = [
    Form::LoOn,
    Form::LoDc,
    Form::LowOffset,
    Form::SummedDrain,
    Form::PaperSign,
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
        let second_c = -node_c.scale(1.0 / conductance_c);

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
}

/// Every copy of one run: the low-offset copy at the first state, the tile and the
/// summed-drain stage with the quad at every state, the first with the LO at DC.
#[derive(Clone, Debug, PartialEq)]
pub struct Readings {
    pub low: Section,
    pub tile: Vec<Section>,
    pub summed: Vec<Section>,
}

impl Readings {
    fn form(&self, form: Form) -> Complex {
        let mean = |copies: &[Section], summed: bool, sign: f64| {
            let total = copies
                .iter()
                .fold(Complex::real(0.0), |sum, copy| sum + copy.reading(summed, sign));
            total.scale(1.0 / copies.len() as f64)
        };
        match form {
            Form::LowOffset => self.low.reading(false, 1.0),
            Form::LoDc => self.tile[0].reading(false, 1.0),
            Form::LoOn => mean(&self.tile[1..], false, 1.0),
            Form::SummedDrain => mean(&self.summed[1..], true, 1.0),
            Form::PaperSign => mean(&self.tile[1..], false, -1.0),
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

const COPIES: [&str; 3] = ["low", "tile", "summed"];

/// One run at one M3a finger count. Each state of the LO takes the operating point,
/// holds a probe of every device at its own node voltages for a 5 by 5 grid, and runs
/// AC at both tones.
pub fn deck(stage: &Stage, mirror_fingers: u32) -> String {
    let mut text = String::new();
    let corner = &stage.corner;
    writeln!(
        text,
        "Cancellation terms at {}, M3a {mirror_fingers} fingers",
        corner.name
    )
    .unwrap();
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
    writeln!(text, "Vheld low_a 0 {}", stage.node_a).unwrap();
    writeln!(text, "Vheldb low_b 0 {}", stage.node_a).unwrap();
    writeln!(text, "Vrf rfp 0 dc 0 ac 1").unwrap();
    writeln!(text, "Erf rfn 0 rfp 0 -1").unwrap();
    writeln!(text, "Emp main_p main_bias rfp 0 1").unwrap();
    writeln!(text, "Emn main_n main_bias rfn 0 1").unwrap();
    writeln!(text, "Eap auxiliary_p auxiliary_bias rfp 0 1").unwrap();
    writeln!(text, "Ean auxiliary_n auxiliary_bias rfn 0 1").unwrap();

    let mirror = stage.mirror.with(mirror_fingers);
    for copy in COPIES {
        writeln!(text, "\n* {} COPY", copy.to_uppercase()).unwrap();
        let node = |name: &str| format!("{copy}_{name}");
        let (d, b_gate) = if copy == "summed" {
            (node("c"), node("c"))
        } else {
            (node("d"), node("c"))
        };
        let lines = [
            stage
                .main
                .instance(&format!("X{copy}_m1"), &node("a"), "main_p", "0", "0"),
            stage
                .main
                .instance(&format!("X{copy}_m2"), &node("b"), "main_n", "0", "0"),
            stage
                .auxiliary
                .instance(&format!("X{copy}_m1a"), &node("c"), "auxiliary_p", "0", "0"),
            stage
                .auxiliary
                .instance(&format!("X{copy}_m2a"), &d, "auxiliary_n", "0", "0"),
            stage
                .diode
                .instance(&format!("X{copy}_m6a"), &node("c"), &node("c"), "vdd", "vdd"),
        ];
        for line in lines {
            writeln!(text, "{line}").unwrap();
        }
        if copy != "summed" {
            writeln!(
                text,
                "{}",
                stage.diode.instance(&format!("X{copy}_m5a"), &d, &d, "vdd", "vdd")
            )
            .unwrap();
        }
        if mirror_fingers > 0 {
            writeln!(
                text,
                "{}",
                mirror.instance(&format!("X{copy}_m3a"), &node("a"), &d, "vdd", "vdd")
            )
            .unwrap();
            writeln!(
                text,
                "{}",
                mirror.instance(&format!("X{copy}_m4a"), &node("b"), &b_gate, "vdd", "vdd")
            )
            .unwrap();
        }
        if copy == "tile" {
            for unit in 1..=stage.miller_units {
                writeln!(
                    text,
                    "X{copy}_cn1_{unit} {} {} sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                    node("c"),
                    node("a")
                )
                .unwrap();
                writeln!(
                    text,
                    "X{copy}_cn2_{unit} {} {} sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                    node("d"),
                    node("b")
                )
                .unwrap();
            }
        }
        if copy != "low" {
            for (name, drain, gate, source) in [
                ("m3", "out", "lo_p", node("a")),
                ("m4", "out", "lo_n", node("a")),
                ("m5", "out", "lo_n", node("b")),
                ("m6", "out", "lo_p", node("b")),
            ] {
                writeln!(
                    text,
                    "{}",
                    stage
                        .switch
                        .instance(&format!("X{copy}_{name}"), drain, gate, &source, "0")
                )
                .unwrap();
            }
        }
    }

    // Each probe's gate and drain sit on bias sources that the control block moves to
    // the copy's node voltages, plus the two common grid steps.
    writeln!(text, "\n* PROBES").unwrap();
    writeln!(text, "Vstep_gate step_gate 0 0").unwrap();
    writeln!(text, "Vstep_drain step_drain 0 0").unwrap();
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
            let name = format!("{copy}_{device}");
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
            let name = format!("{copy}_quad");
            writeln!(text, "Vs_{name} s0_{name} 0 0").unwrap();
            writeln!(text, "Es_{name} s1_{name} s0_{name} step_drain 0 1").unwrap();
            writeln!(text, "Vi_{name} s_{name} s1_{name} 0").unwrap();
            writeln!(
                text,
                "{}",
                stage
                    .switch
                    .instance(&format!("Xp_{name}_p"), "out", "lo_p", &format!("s_{name}"), "0")
            )
            .unwrap();
            writeln!(
                text,
                "{}",
                stage
                    .switch
                    .instance(&format!("Xp_{name}_n"), "out", "lo_n", &format!("s_{name}"), "0")
            )
            .unwrap();
        }
    }

    writeln!(text, "\n.control").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    let limit = GRID as f64 * PROBE_STEP;
    for (state, offset) in lo_offsets().iter().enumerate() {
        writeln!(text, "\n* LO STATE {state}").unwrap();
        writeln!(text, "alter vlop dc = {}", stage.lo_bias + offset).unwrap();
        writeln!(text, "alter vlon dc = {}", stage.lo_bias - offset).unwrap();
        writeln!(text, "op").unwrap();
        for copy in COPIES {
            let (a, c) = if copy == "low" {
                ("low_a".to_string(), "low_d".to_string())
            } else if copy == "summed" {
                ("summed_a".to_string(), "summed_c".to_string())
            } else {
                ("tile_a".to_string(), "tile_d".to_string())
            };
            writeln!(text, "let {copy}_a0 = v({a})").unwrap();
            writeln!(text, "let {copy}_c0 = v({c})").unwrap();
            let mut probes = vec![
                ("main", "main_bias".to_string(), format!("{copy}_a0")),
                ("auxiliary", "auxiliary_bias".to_string(), format!("{copy}_c0")),
                ("diode", format!("{copy}_c0"), format!("{copy}_c0")),
            ];
            if mirror_fingers > 0 {
                probes.push(("mirror", format!("{copy}_c0"), format!("{copy}_a0")));
            }
            for (device, gate, drain) in probes {
                let name = format!("{copy}_{device}");
                let gate = if gate == "main_bias" {
                    stage.main_vgs.to_string()
                } else if gate == "auxiliary_bias" {
                    stage.auxiliary_vgs.to_string()
                } else {
                    format!("$&{gate}")
                };
                writeln!(text, "alter vg_{name} dc = {gate}").unwrap();
                writeln!(text, "alter vd_{name} dc = $&{drain}").unwrap();
            }
            if copy != "low" {
                writeln!(text, "alter vs_{copy}_quad dc = $&{copy}_a0").unwrap();
            }
        }
        writeln!(
            text,
            "dc vstep_gate -{limit} {limit} {PROBE_STEP} vstep_drain -{limit} {limit} {PROBE_STEP}"
        )
        .unwrap();
        let mut currents = Vec::new();
        for copy in COPIES {
            let mut devices = vec!["main", "auxiliary", "diode"];
            if mirror_fingers > 0 {
                devices.push("mirror");
            }
            if copy != "low" {
                devices.push("quad");
            }
            for device in devices {
                writeln!(text, "let p_{copy}_{device} = i(vi_{copy}_{device})").unwrap();
                currents.push(format!("p_{copy}_{device}"));
            }
        }
        writeln!(text, "wrdata probes_{state}.dat {}", currents.join(" ")).unwrap();

        // One AC run a tone, since a two-point sweep may drop its last point.
        for (tone, frequency) in RADIO_TONES.iter().enumerate() {
            writeln!(text, "ac lin 1 {frequency:e} {frequency:e}").unwrap();
            let mut kernels = Vec::new();
            for (name, node) in [
                ("tile_a", "tile_a"),
                ("tile_c", "tile_d"),
                ("summed_a", "summed_a"),
                ("summed_c", "summed_c"),
            ] {
                writeln!(text, "let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))").unwrap();
                kernels.push(format!("{name}_re {name}_im"));
            }
            writeln!(text, "wrdata radio_{state}_{tone}.dat {}", kernels.join(" ")).unwrap();
        }
        if state == 0 {
            for (tone, frequency) in LOW_TONES.iter().enumerate() {
                writeln!(text, "ac lin 1 {frequency:e} {frequency:e}").unwrap();
                writeln!(text, "let low_c_re = real(v(low_d))\nlet low_c_im = imag(v(low_d))").unwrap();
                writeln!(text, "wrdata low_{tone}.dat low_c_re low_c_im").unwrap();
            }
        }
    }
    writeln!(text, ".endc\n.end").unwrap();
    text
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

pub fn read(folder: &Path, mirror_fingers: u32) -> Result<Readings, String> {
    let mut tile = Vec::new();
    let mut summed = Vec::new();
    let mut low = None;
    for state in 0..=LO_PHASES {
        let probes = Table::read(&folder.join(format!("probes_{state}.dat"))).map_err(|error| error.0)?;
        let radio = tones(folder, &format!("radio_{state}"))?;
        let terms = |copy: &str, device: &str| -> Result<Terms, String> {
            Terms::fit(&probes.column(&format!("p_{copy}_{device}"))?, PROBE_STEP)
        };
        let build = |copy: &str, a: [Complex; 2], c: [Complex; 2]| -> Result<Section, String> {
            let mirror = if mirror_fingers > 0 {
                terms(copy, "mirror")?
            } else {
                Terms::default()
            };
            let quad = if copy == "low" {
                None
            } else {
                Some(quad_terms(&probes.column(&format!("p_{copy}_quad"))?, PROBE_STEP)?)
            };
            // Each probe's ammeter sits between the device's node and its holding source, so
            // it reads the current that the device sends into the node.
            Ok(Section {
                main: terms(copy, "main")?,
                auxiliary: terms(copy, "auxiliary")?,
                diode: terms(copy, "diode")?,
                mirror,
                quad,
                a,
                c,
            })
        };
        tile.push(build("tile", kernel(&radio, "tile_a")?, kernel(&radio, "tile_c")?)?);
        summed.push(build(
            "summed",
            kernel(&radio, "summed_a")?,
            kernel(&radio, "summed_c")?,
        )?);
        if state == 0 {
            let table = tones(folder, "low")?;
            let zero = [Complex::real(0.0); 2];
            low = Some(build("low", zero, kernel(&table, "low_c")?)?);
        }
    }
    Ok(Readings {
        low: low.ok_or("no low-offset state")?,
        tile,
        summed,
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

/// The cancelling M3a fingers of every form at every corner. `guesses` gives each stage's
/// first finger count, tile first.
pub fn predict(
    stages: &[Stage],
    guesses: &[(f64, f64)],
    simulator: &Simulator,
    folder: &Path,
    jobs: usize,
) -> Result<Vec<Cancellation>, String> {
    let mut runs: Vec<Vec<(u32, Readings)>> = vec![Vec::new(); stages.len()];
    let mut wanted: Vec<Vec<u32>> = guesses
        .iter()
        .map(|(tile, summed)| {
            let tile = tile.round().max(1.0) as u32;
            let summed = summed.round().max(1.0) as u32;
            let mut list = vec![0, tile, tile + 4, summed, summed + 4];
            list.sort();
            list.dedup();
            list
        })
        .collect();
    let mut found: Vec<[Option<f64>; 5]> = vec![[None; 5]; stages.len()];
    let mut given_up: Vec<[bool; 5]> = vec![[false; 5]; stages.len()];
    for _ in 0..SEARCH_ROUNDS {
        let items: Vec<(usize, u32)> = wanted
            .iter()
            .enumerate()
            .flat_map(|(index, list)| list.iter().map(move |&fingers| (index, fingers)))
            .filter(|(index, fingers)| !runs[*index].iter().any(|run| run.0 == *fingers))
            .collect();
        let results = in_parallel(&items, jobs, |&(index, fingers)| {
            let stage = &stages[index];
            let run_folder = folder.join(&stage.corner.name).join(format!("m3a_{fingers}"));
            let outputs = ["low_1.dat", "probes_0.dat", "radio_0_1.dat"];
            simulator
                .run(&run_folder, &deck(stage, fingers), &outputs)
                .map_err(|error| error.0)
                .and_then(|_| read(&run_folder, fingers))
                .map_err(|error| format!("cancellation run {}: {error}", run_folder.display()))
        });
        for ((index, fingers), result) in items.iter().zip(results) {
            runs[*index].push((*fingers, result?));
        }
        for (index, list) in wanted.iter_mut().enumerate() {
            list.clear();
            let reference = runs[index]
                .iter()
                .find(|run| run.0 == 0)
                .map(|run| run.1.clone())
                .ok_or("no run without M3a")?;
            for (number, form) in FORMS.iter().enumerate() {
                if found[index][number].is_some() || given_up[index][number] {
                    continue;
                }
                let base = reference.form(*form);
                let mut points: Vec<(u32, f64)> = runs[index]
                    .iter()
                    .filter(|run| run.0 > 0)
                    .map(|run| (run.0, share(run.1.form(*form), base)))
                    .collect();
                // The secant takes the two points nearest the zero, last.
                points.sort_by(|a, b| b.1.abs().total_cmp(&a.1.abs()));
                // A reading that runs away or stays flat has no cancelling count, which
                // the record shows as a missing prediction.
                match next(&points) {
                    Ok(Ok(zero)) => found[index][number] = Some(zero),
                    Ok(Err(fingers)) => list.push(fingers),
                    Err(_) => given_up[index][number] = true,
                }
            }
            list.sort();
            list.dedup();
        }
        if wanted.iter().all(|list| list.is_empty()) {
            break;
        }
    }
    let mut predictions = Vec::new();
    for (index, stage) in stages.iter().enumerate() {
        let name = &stage.corner.name;
        let zero = |number: usize| found[index][number];
        let reference = &runs[index].iter().find(|run| run.0 == 0).unwrap().1;
        predictions.push(Cancellation {
            corner: name.clone(),
            lo_on: zero(0),
            lo_dc: zero(1),
            low_offset: zero(2),
            summed_drain: zero(3),
            paper_sign: zero(4),
            main_im2: reference.form(Form::LowOffset).abs(),
        });
    }
    Ok(predictions)
}

#[cfg(test)]
mod tests {
    use super::*;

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
    fn search_refuses_a_flat_or_runaway_reading() {
        assert!(next(&[(16, 0.2), (20, 0.2)]).is_err());
        assert!(next(&[(16, 0.2), (17, 0.1999999)]).is_err());
    }
}
