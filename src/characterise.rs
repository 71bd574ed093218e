use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use crate::sizing::{resistor_model, Kind, CAPACITOR_UNIT, LOAD_LENGTHS, LOAD_WIDTH, RESISTOR_UNIT};
use crate::spice::{in_parallel, Simulator, Table, SEED};
use crate::taylor::{Coefficients, Curve, ORDER, WINDOW};

// SWEEP GRID
// Gate and drain steps in mV, so that every grid point is an exact integer.
const GATE_STEP_MV: i64 = 1;
const GATE_LAST_MV: i64 = 1800;
const DRAIN_STEP_MV: i64 = 100;
const DRAIN_FIRST_MV: i64 = 100;
const DRAIN_LAST_MV: i64 = 1800;

/// The bias of the operating-point gm that checks the fit, in moderate inversion at
/// every corner, where the kit's source and drain resistances barely move gm.
pub const CHECK_VGS: f64 = 0.65;
pub const CHECK_VDS: f64 = 0.9;

/// Drop across the unit resistor, which hangs from VDD as R_L does.
const RESISTOR_DROP: f64 = 0.1;

const CAPACITOR_FREQUENCY: f64 = 1e6;

/// Current densities of the gm/ID table, in A/m (uA/um).
pub const DENSITIES: [f64; 13] = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0];

pub const LIBRARY: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

// CORNERS

/// A TOML number, written with or without a decimal point.
pub fn number(value: &toml::Value) -> Option<f64> {
    value
        .as_float()
        .or_else(|| value.as_integer().map(|whole| whole as f64))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// A deck's title line, the kit's library at this corner's process, the seed and the temperature.
    pub fn header(&self, title: &str, library: &Path) -> String {
        format!(
            "{title} at {}\n.lib \"{}\" {}\n.option seed={SEED}\n.temp {}\n",
            self.name,
            library.display(),
            self.process,
            self.temp
        )
    }
}

/// The kit and the corners of the specification's limits file.
#[derive(Clone, Debug, PartialEq)]
pub struct Specification {
    pub kit: String,
    pub corners: Vec<Corner>,
}

impl Specification {
    pub fn read(path: &Path) -> Result<Specification, String> {
        let name = path.display();
        let text = std::fs::read_to_string(path).map_err(|error| format!("reading {name}: {error}"))?;
        let table: toml::Table = text.parse().map_err(|error| format!("{name}: {error}"))?;
        let kit = table
            .get("kit")
            .and_then(|value| value.as_str())
            .ok_or_else(|| format!("{name} names no kit"))?
            .to_string();
        let entries = table
            .get("corner")
            .and_then(|value| value.as_array())
            .ok_or_else(|| format!("{name} has no [[corner]] tables"))?;
        let mut corners = Vec::new();
        for entry in entries {
            let text = |key: &str| entry.get(key).and_then(|value| value.as_str()).map(String::from);
            let number = |key: &str| entry.get(key).and_then(number);
            let corner_name = text("name").ok_or_else(|| format!("{name}: a corner has no name"))?;
            let missing = |key: &str| format!("{name}: corner {corner_name} has no {key}");
            corners.push(Corner {
                process: text("process").ok_or_else(|| missing("process"))?,
                vdd: number("vdd").ok_or_else(|| missing("vdd"))?,
                temp: number("temp").ok_or_else(|| missing("temp"))?,
                name: corner_name,
            });
        }
        if corners.is_empty() {
            return Err(format!("{name} lists no corners"));
        }
        Ok(Specification { kit, corners })
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corners.iter().find(|corner| corner.name == name).ok_or_else(|| {
            let known: Vec<&str> = self.corners.iter().map(|corner| corner.name.as_str()).collect();
            format!("unknown corner {name}; the corners are {}", known.join(", "))
        })
    }

    /// The kit's combined model library, which signoff loads too.
    pub fn library(&self) -> Result<PathBuf, String> {
        if self.kit != "sky130" {
            return Err(format!(
                "kit {}: the characterisation runs on the sky130 kit only",
                self.kit
            ));
        }
        let root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set, so the sky130 models can't be found")?;
        let library = Path::new(&root).join(LIBRARY);
        let text =
            std::fs::read_to_string(&library).map_err(|error| format!("reading {}: {error}", library.display()))?;
        for corner in &self.corners {
            let section = format!(".lib {}", corner.process);
            if !text.lines().any(|line| line.trim_end() == section) {
                return Err(format!(
                    "corner {}: process {} is not a section of {}",
                    corner.name,
                    corner.process,
                    library.display()
                ));
            }
        }
        Ok(library)
    }
}

// FINGERS

/// One characterised finger, nf = 1, with W and L in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Finger {
    pub kind: Kind,
    pub width: f64,
    pub length: f64,
}

impl Finger {
    pub fn name(&self) -> String {
        format!("{}_w{}_l{}", self.kind.device(), self.width, self.length)
    }

    pub fn sweep_file(&self) -> String {
        format!("{}.dat", self.name())
    }

    pub fn matches(&self, kind: Kind, width: f64, length: f64) -> bool {
        self.kind == kind && (self.width - width).abs() < 5e-4 && (self.length - length).abs() < 5e-4
    }
}

/// The finger library: the unit nfet of M1a and M2a, the unit pfet of the
/// mirror array, and the 2 um nfet of M1, M2 and the switching quad. The sizer
/// counts fingers of these and nothing else.
pub const FINGERS: [Finger; 3] = [
    Finger {
        kind: Kind::Nfet,
        width: 1.0,
        length: 0.15,
    },
    Finger {
        kind: Kind::Pfet,
        width: 1.0,
        length: 0.15,
    },
    Finger {
        kind: Kind::Nfet,
        width: 2.0,
        length: 0.15,
    },
];

pub fn find_finger(list: &[Finger], kind: Kind, width: f64, length: f64) -> Result<Finger, String> {
    list.iter()
        .copied()
        .find(|finger| finger.matches(kind, width, length))
        .ok_or_else(|| {
            let known: Vec<String> = list.iter().map(Finger::name).collect();
            format!(
                "no {} finger of W = {width} um and L = {length} um is characterised; the fingers are {}",
                kind.device(),
                known.join(", ")
            )
        })
}

// DECK

pub fn deck(corner: &Corner, library: &Path, fingers: &[Finger]) -> String {
    let mut text = String::new();
    let volts = |mv: i64| mv as f64 / 1000.0;
    text.push_str(&corner.header("Unit device characterisation", library));

    // The pfet's gate and drain follow the nfet's, mirrored below ground, so one
    // nested sweep covers both devices in magnitudes.
    writeln!(text, "\n* SWEPT SOURCES").unwrap();
    writeln!(text, "vgate gate 0 {CHECK_VGS}").unwrap();
    writeln!(text, "vdrain drain 0 {CHECK_VDS}").unwrap();
    writeln!(text, "epgate pgate 0 gate 0 -1").unwrap();
    writeln!(text, "epdrain pdrain 0 drain 0 -1").unwrap();

    writeln!(text, "\n* FINGERS").unwrap();
    for (index, finger) in fingers.iter().enumerate() {
        let number = index + 1;
        let (gate, sense) = match finger.kind {
            Kind::Nfet => ("gate", format!("vsense{number} drain d{number} 0")),
            Kind::Pfet => ("pgate", format!("vsense{number} d{number} pdrain 0")),
        };
        writeln!(text, "{sense}").unwrap();
        writeln!(
            text,
            "x{number} d{number} {gate} 0 0 {} w={} l={} nf=1",
            finger.kind.model(),
            finger.width,
            finger.length
        )
        .unwrap();
    }

    writeln!(text, "\n* UNIT PASSIVES").unwrap();
    writeln!(text, "vtop top 0 {}", corner.vdd).unwrap();
    writeln!(text, "vbottom bottom 0 {}", corner.vdd - RESISTOR_DROP).unwrap();
    writeln!(
        text,
        "xresistor top bottom 0 {} l={}",
        RESISTOR_UNIT.resistor_model(),
        RESISTOR_UNIT.length
    )
    .unwrap();
    for (number, length) in LOAD_LENGTHS.iter().enumerate() {
        writeln!(text, "vload{number} load{number} 0 {}", corner.vdd).unwrap();
        writeln!(
            text,
            "xload{number} load{number} bottom 0 {} l={length}",
            resistor_model(LOAD_WIDTH)
        )
        .unwrap();
    }
    writeln!(text, "vplate plate 0 dc 0 ac 1").unwrap();
    writeln!(
        text,
        "xcapacitor plate 0 sky130_fd_pr__cap_mim_m3_1 w={} l={}",
        CAPACITOR_UNIT.width, CAPACITOR_UNIT.length
    )
    .unwrap();

    writeln!(text, "\n.control").unwrap();
    writeln!(text, "rusage").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();

    writeln!(text, "\n* OPERATING POINT").unwrap();
    writeln!(text, "op").unwrap();
    let mut columns = vec!["v(gate)".to_string(), "v(drain)".to_string()];
    for (index, finger) in fingers.iter().enumerate() {
        let number = index + 1;
        writeln!(text, "let gm{number} = @m.x{number}.m{}[gm]", finger.kind.model()).unwrap();
        columns.push(format!("gm{number}"));
        columns.push(format!("i(vsense{number})"));
    }
    writeln!(text, "let resistance = {RESISTOR_DROP} / (-i(vtop))").unwrap();
    columns.push("resistance".into());
    for number in 0..LOAD_LENGTHS.len() {
        writeln!(text, "let load{number} = {RESISTOR_DROP} / (-i(vload{number}))").unwrap();
        columns.push(format!("load{number}"));
    }
    writeln!(text, "wrdata op.dat {}", columns.join(" ")).unwrap();

    writeln!(text, "\n* CAPACITOR").unwrap();
    writeln!(text, "ac lin 1 {CAPACITOR_FREQUENCY} {CAPACITOR_FREQUENCY}").unwrap();
    writeln!(text, "let capacitance = -imag(i(vplate)) / (2 * pi * real(frequency))").unwrap();
    writeln!(text, "wrdata capacitor.dat capacitance").unwrap();

    writeln!(text, "\n* SWEEPS").unwrap();
    writeln!(
        text,
        "dc vgate 0 {} {} vdrain {} {} {}",
        volts(GATE_LAST_MV),
        volts(GATE_STEP_MV),
        volts(DRAIN_FIRST_MV),
        volts(DRAIN_LAST_MV),
        volts(DRAIN_STEP_MV)
    )
    .unwrap();
    for (index, finger) in fingers.iter().enumerate() {
        writeln!(text, "wrdata {} v(drain) i(vsense{})", finger.sweep_file(), index + 1).unwrap();
    }
    writeln!(text, ".endc\n.end").unwrap();
    text
}

// SWEEPS

/// The Id(Vgs) curves of one finger at every swept Vds.
#[derive(Clone, Debug)]
pub struct Sweeps {
    pub steps: Vec<(f64, Curve)>,
}

impl Sweeps {
    pub fn read(path: &Path) -> Result<Sweeps, String> {
        let name = path.display();
        let table = Table::read(path).map_err(|error| error.to_string())?;
        if table.names.len() != 3 || table.names[0] != "v-sweep" || table.names[1] != "v(drain)" {
            return Err(format!(
                "{name}: the header {} is not v-sweep, v(drain) and a current",
                table.names.join(" ")
            ));
        }
        let points = (GATE_LAST_MV / GATE_STEP_MV + 1) as usize;
        let drains = ((DRAIN_LAST_MV - DRAIN_FIRST_MV) / DRAIN_STEP_MV + 1) as usize;
        if table.rows.len() != points * drains {
            return Err(format!(
                "{name}: {} rows where the sweep has {drains} drain steps of {points} points",
                table.rows.len()
            ));
        }
        let mut steps = Vec::new();
        for (step, block) in table.rows.chunks(points).enumerate() {
            let vds = (DRAIN_FIRST_MV + step as i64 * DRAIN_STEP_MV) as f64 / 1000.0;
            for (index, row) in block.iter().enumerate() {
                let vgs = (index as i64 * GATE_STEP_MV) as f64 / 1000.0;
                if (row[0] - vgs).abs() > 1e-6 || (row[1] - vds).abs() > 1e-6 {
                    return Err(format!(
                        "{name}: line {} holds vgs {} V and vds {} V where the sweep puts {vgs} V and {vds} V",
                        step * points + index + 2,
                        row[0],
                        row[1]
                    ));
                }
            }
            let curve = Curve::new(
                block.iter().map(|row| row[0]).collect(),
                block.iter().map(|row| row[2]).collect(),
            )
            .map_err(|error| format!("{name}: vds {vds} V: {error}"))?;
            steps.push((vds, curve));
        }
        Ok(Sweeps { steps })
    }

    /// The curve at vds, linear between the two nearest swept drain voltages.
    pub fn curve(&self, vds: f64) -> Result<Curve, String> {
        let (first, last) = (self.steps[0].0, self.steps[self.steps.len() - 1].0);
        if !vds.is_finite() || vds < first - 1e-9 || vds > last + 1e-9 {
            return Err(format!("vds {vds} V is outside the swept {first} V to {last} V"));
        }
        if let Some((_, curve)) = self.steps.iter().find(|(step, _)| (step - vds).abs() < 1e-9) {
            return Ok(curve.clone());
        }
        let upper = self.steps.iter().position(|(step, _)| *step > vds).unwrap();
        let ((low, below), (high, above)) = (&self.steps[upper - 1], &self.steps[upper]);
        let share = (vds - low) / (high - low);
        let id = below
            .id
            .iter()
            .zip(&above.id)
            .map(|(a, b)| a + share * (b - a))
            .collect();
        Curve::new(below.vgs.clone(), id).map_err(|error| error.to_string())
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bias {
    Vgs(f64),
    Current(f64),
}

/// The fitted coefficients of one finger at one corner, from the stored sweeps.
pub fn coefficients(folder: &Path, finger: &Finger, vds: f64, bias: Bias) -> Result<Coefficients, String> {
    let path = folder.join(finger.sweep_file());
    if !path.is_file() {
        return Err(format!(
            "no sweep {}; run `diode-mirror-sizer characterise` first",
            path.display()
        ));
    }
    let curve = Sweeps::read(&path)?
        .curve(vds)
        .map_err(|error| format!("{}: {error}", path.display()))?;
    match bias {
        Bias::Vgs(vgs) => curve.fit(vgs),
        Bias::Current(id) => curve.fit_at_current(id),
    }
    .map_err(|error| format!("{}: vds {vds} V: {error}", path.display()))
}

// OPERATING POINT

/// What the operating point and AC run measured at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub vgs: f64,
    pub vds: f64,
    pub gm: Vec<f64>,
    pub id: Vec<f64>,
    pub resistance: f64,
    /// The load segment at each of LOAD_LENGTHS.
    pub load: [f64; 2],
    pub capacitance: f64,
}

impl Measured {
    pub fn read(folder: &Path, count: usize) -> Result<Measured, String> {
        let op_path = folder.join("op.dat");
        let operating = Table::read(&op_path).map_err(|error| error.to_string())?;
        let value = |table: &Table, path: &Path, name: &str| -> Result<f64, String> {
            table
                .single(name)
                .map_err(|error| format!("{}: {error}", path.display()))
        };
        let mut gm = Vec::new();
        let mut id = Vec::new();
        for number in 1..=count {
            gm.push(value(&operating, &op_path, &format!("gm{number}"))?);
            id.push(value(&operating, &op_path, &format!("i(vsense{number})"))?);
        }
        let capacitor_path = folder.join("capacitor.dat");
        let capacitor = Table::read(&capacitor_path).map_err(|error| error.to_string())?;
        Ok(Measured {
            vgs: value(&operating, &op_path, "v(gate)")?,
            vds: value(&operating, &op_path, "v(drain)")?,
            gm,
            id,
            resistance: value(&operating, &op_path, "resistance")?,
            load: [
                value(&operating, &op_path, "load0")?,
                value(&operating, &op_path, "load1")?,
            ],
            capacitance: value(&capacitor, &capacitor_path, "capacitance")?,
        })
    }
}

// RUN

#[derive(Clone, Debug, PartialEq)]
pub struct CornerRun {
    pub corner: Corner,
    pub seconds: f64,
    pub parse_seconds: f64,
    pub resistance: f64,
    pub load: [f64; 2],
    pub capacitance: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub kit: String,
    pub jobs: usize,
    pub cores: usize,
    pub wall_seconds: f64,
    pub corners: Vec<CornerRun>,
}

/// One corner's deck, its run and its gm/ID table, in the corner's own folder.
fn run_corner(
    corner: &Corner,
    library: &Path,
    fingers: &[Finger],
    folder: &Path,
    simulator: &Simulator,
) -> Result<CornerRun, String> {
    let outputs: Vec<String> = ["op.dat".to_string(), "capacitor.dat".to_string()]
        .into_iter()
        .chain(fingers.iter().map(Finger::sweep_file))
        .collect();
    let outputs: Vec<&str> = outputs.iter().map(String::as_str).collect();
    let run = simulator
        .run(folder, &deck(corner, library, fingers), &outputs)
        .map_err(|error| error.to_string())?;
    let parse_seconds = run
        .parse_seconds
        .ok_or_else(|| format!("run folder {}: the log gives no parse time", folder.display()))?;
    let measured = Measured::read(folder, fingers.len())?;
    write_fits(folder, fingers)?;
    Ok(CornerRun {
        corner: corner.clone(),
        seconds: run.seconds.as_secs_f64(),
        parse_seconds,
        resistance: measured.resistance,
        load: measured.load,
        capacitance: measured.capacitance,
    })
}

/// gm/ID, g'm/ID and g''m/ID against ID/W at every swept Vds, as fits.csv.
pub fn write_fits(folder: &Path, fingers: &[Finger]) -> Result<(), String> {
    let mut text = String::from(
        "device,width_um,length_um,sweep,vds_v,density_a_per_m,vgs_v,id_a,gm_s,gm2_a_per_v2,gm3_a_per_v3\n",
    );
    for finger in fingers {
        let path = folder.join(finger.sweep_file());
        let sweeps = Sweeps::read(&path)?;
        for (vds, curve) in &sweeps.steps {
            let reach = |vgs: f64| curve.id[curve.vgs.iter().position(|&v| v >= vgs - 1e-9).unwrap()];
            let (least, most) = (reach(curve.first() + WINDOW), reach(curve.last() - WINDOW));
            for density in DENSITIES {
                let current = density * finger.width * 1e-6;
                if current <= least || current >= most {
                    continue;
                }
                let fit = curve
                    .fit_at_current(current)
                    .map_err(|error| format!("{}: vds {vds} V: {error}", path.display()))?;
                writeln!(
                    text,
                    "{},{},{},{},{vds},{density},{:.9},{:.9e},{:.9e},{:.9e},{:.9e}",
                    finger.kind.device(),
                    finger.width,
                    finger.length,
                    finger.sweep_file(),
                    fit.vgs,
                    fit.id,
                    fit.gm,
                    fit.gm2,
                    fit.gm3
                )
                .unwrap();
            }
        }
    }
    let path = folder.join("fits.csv");
    std::fs::write(&path, text).map_err(|error| format!("writing {}: {error}", path.display()))
}

/// Runs every corner of the limits file, one worker a job, and writes summary.toml.
pub fn characterise(
    limits: &Path,
    output: &Path,
    jobs: usize,
    cores: usize,
    simulator: &Simulator,
    progress: &(dyn Fn(&str) + Sync),
) -> Result<Summary, String> {
    let specification = Specification::read(limits)?;
    let library = specification.library()?;
    let fingers = FINGERS;

    // Drop the old summary first, so that a run that fails part-way leaves make
    // nothing to take as up to date.
    let path = output.join("summary.toml");
    if path.exists() {
        std::fs::remove_file(&path).map_err(|error| format!("removing {}: {error}", path.display()))?;
    }

    let start = Instant::now();
    let jobs = jobs.clamp(1, specification.corners.len());
    let finished = AtomicUsize::new(0);
    let results = in_parallel(&specification.corners, jobs, |corner| {
        let result = run_corner(corner, &library, &fingers, &output.join(&corner.name), simulator);
        let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
        let total = specification.corners.len();
        match &result {
            Ok(run) => progress(&format!(
                "characterise: {} done in {:.1} s, {:.1} s of it parsing the models ({count} of {total})",
                corner.name, run.seconds, run.parse_seconds
            )),
            Err(error) => progress(&format!(
                "characterise: {} failed ({count} of {total}): {error}",
                corner.name
            )),
        }
        result
    });
    let corners = results.into_iter().collect::<Result<Vec<CornerRun>, String>>()?;
    let summary = Summary {
        kit: specification.kit,
        jobs,
        cores,
        wall_seconds: start.elapsed().as_secs_f64(),
        corners,
    };
    std::fs::write(&path, summary.to_toml()).map_err(|error| format!("writing {}: {error}", path.display()))?;
    Ok(summary)
}

impl Summary {
    pub fn to_toml(&self) -> String {
        let mut text = String::new();
        writeln!(text, "kit = \"{}\"", self.kit).unwrap();
        writeln!(text, "fit_window_v = {WINDOW}").unwrap();
        writeln!(text, "fit_order = {ORDER}").unwrap();
        writeln!(text, "jobs = {}", self.jobs).unwrap();
        writeln!(text, "cores = {}", self.cores).unwrap();
        writeln!(text, "wall_seconds = {:.2}", self.wall_seconds).unwrap();
        for run in &self.corners {
            writeln!(text, "\n[[corner]]").unwrap();
            writeln!(text, "name = \"{}\"", run.corner.name).unwrap();
            writeln!(text, "process = \"{}\"", run.corner.process).unwrap();
            writeln!(text, "vdd = {}", run.corner.vdd).unwrap();
            writeln!(text, "temp = {}", run.corner.temp).unwrap();
            writeln!(text, "seconds = {:.2}", run.seconds).unwrap();
            writeln!(text, "parse_seconds = {:.2}", run.parse_seconds).unwrap();
            writeln!(text, "resistor_ohm = {:.6e}", run.resistance).unwrap();
            for (length, value) in LOAD_LENGTHS.iter().zip(run.load) {
                writeln!(text, "load_{length}um_ohm = {value:.6e}").unwrap();
            }
            writeln!(text, "capacitor_f = {:.6e}", run.capacitance).unwrap();
        }
        text
    }
}

// SECOND SIMULATION

/// Largest difference between a fitted figure and ngspice's own at the same bias.
pub const GM_TOLERANCE: f64 = 0.02;

#[derive(Clone, Debug, PartialEq)]
pub struct GmComparison {
    pub corner: String,
    pub finger: Finger,
    pub vgs: f64,
    pub vds: f64,
    pub fitted: Coefficients,
    pub simulated_gm: f64,
    pub simulated_id: f64,
}

fn difference(a: f64, b: f64) -> f64 {
    let scale = a.abs().max(b.abs());
    if scale == 0.0 {
        0.0
    } else {
        (a - b).abs() / scale
    }
}

impl GmComparison {
    pub fn judge(&self) -> Result<(), String> {
        for (figure, fitted, simulated) in [
            ("gm", self.fitted.gm, self.simulated_gm),
            ("id", self.fitted.id, self.simulated_id),
        ] {
            if !(fitted > 0.0 && simulated > 0.0) || difference(fitted, simulated) > GM_TOLERANCE {
                return Err(format!(
                    "{} {}: fitted {figure} {fitted:.6e} against {simulated:.6e} at the operating point",
                    self.corner,
                    self.finger.name()
                ));
            }
        }
        Ok(())
    }
}

impl std::fmt::Display for GmComparison {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            f,
            "{} {} vgs {} V vds {} V: gm fitted {:.6e} S, operating point {:.6e} S, {:.2}% apart; id {:.2}% apart{}",
            self.corner,
            self.finger.name(),
            self.vgs,
            self.vds,
            self.fitted.gm,
            self.simulated_gm,
            100.0 * difference(self.fitted.gm, self.simulated_gm),
            100.0 * difference(self.fitted.id, self.simulated_id),
            if self.judge().is_ok() { "" } else { ", FAIL" }
        )
    }
}

/// The fitted gm of every finger at every corner beside ngspice's @m[gm] at the same bias.
pub fn compare_gm(limits: &Path, sweeps: &Path) -> Result<Vec<GmComparison>, String> {
    let specification = Specification::read(limits)?;
    let fingers = FINGERS;
    let mut comparisons = Vec::new();
    for corner in &specification.corners {
        let folder = sweeps.join(&corner.name);
        let measured = Measured::read(&folder, fingers.len())?;
        for (index, finger) in fingers.iter().enumerate() {
            let fitted = coefficients(&folder, finger, measured.vds, Bias::Vgs(measured.vgs))?;
            comparisons.push(GmComparison {
                corner: corner.name.clone(),
                finger: *finger,
                vgs: measured.vgs,
                vds: measured.vds,
                fitted,
                simulated_gm: measured.gm[index],
                simulated_id: measured.id[index],
            });
        }
    }
    Ok(comparisons)
}

// REPORT

/// Drain voltage and current densities of the tables in the design notes.
pub const REPORT_VDS: f64 = 0.9;
pub const REPORT_DENSITIES: [f64; 8] = [0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0];

fn list_table(text: &mut String, title: &str, header: &[String], rows: &[Vec<String>]) {
    writeln!(text, ".. list-table:: {title}\n   :header-rows: 1\n").unwrap();
    for row in std::iter::once(header).chain(rows.iter().map(Vec::as_slice)) {
        for (index, cell) in row.iter().enumerate() {
            writeln!(text, "   {} {cell}", if index == 0 { "* -" } else { "  -" }).unwrap();
        }
    }
    text.push('\n');
}

/// The generated tables of doc/characterisation.rst, from the stored sweeps and summary.toml.
pub fn report(limits: &Path, sweeps: &Path) -> Result<String, String> {
    let specification = Specification::read(limits)?;
    let summary_path = sweeps.join("summary.toml");
    let summary: toml::Table = std::fs::read_to_string(&summary_path)
        .map_err(|error| format!("reading {}: {error}", summary_path.display()))?
        .parse()
        .map_err(|error| format!("{}: {error}", summary_path.display()))?;
    let number = |table: &toml::Table, key: &str| -> Result<f64, String> {
        table
            .get(key)
            .and_then(number)
            .ok_or(format!("{}: no {key}", summary_path.display()))
    };
    let runs = summary
        .get("corner")
        .and_then(|value| value.as_array())
        .ok_or(format!("{}: no [[corner]] tables", summary_path.display()))?;
    let run = |name: &str| -> Result<&toml::Table, String> {
        runs.iter()
            .filter_map(|value| value.as_table())
            .find(|table| table.get("name").and_then(|value| value.as_str()) == Some(name))
            .ok_or(format!("{}: corner {name} did not run", summary_path.display()))
    };

    let mut text = String::new();
    writeln!(
        text,
        ".. Generated by `diode-mirror-sizer report` from the sweeps in {}. Edit the generator, not this file.\n",
        sweeps.display()
    )
    .unwrap();
    let corner_names: Vec<String> = specification.corners.iter().map(|corner| corner.name.clone()).collect();
    let header: Vec<String> = std::iter::once("I_D/W (uA/um)".to_string())
        .chain(corner_names.iter().cloned())
        .collect();

    // COEFFICIENT TABLES
    for finger in [FINGERS[0], FINGERS[1]] {
        let mut curves = Vec::new();
        for corner in &specification.corners {
            let path = sweeps.join(&corner.name).join(finger.sweep_file());
            let curve = Sweeps::read(&path)?
                .curve(REPORT_VDS)
                .map_err(|error| format!("{}: {error}", path.display()))?;
            curves.push((path, curve));
        }
        let mut first = Vec::new();
        let mut second = Vec::new();
        for density in REPORT_DENSITIES {
            let mut first_row = vec![format!("{density}")];
            let mut second_row = vec![format!("{density}")];
            for (path, curve) in &curves {
                let fit = curve
                    .fit_at_current(density * finger.width * 1e-6)
                    .map_err(|error| format!("{}: {density} uA/um: {error}", path.display()))?;
                first_row.push(format!("{:.2}", fit.gm / fit.id));
                second_row.push(format!("{:.1}", fit.gm2 / fit.id));
            }
            first.push(first_row);
            second.push(second_row);
        }
        let device = format!(
            "{} unit finger (W = {} um, L = {} um) at Vds = {REPORT_VDS} V",
            finger.kind.device(),
            finger.width,
            finger.length
        );
        list_table(&mut text, &format!("g_m/I_D (1/V) of the {device}"), &header, &first);
        list_table(
            &mut text,
            &format!("g'_m/I_D (1/V^2) of the {device}"),
            &header,
            &second,
        );
    }

    // PASSIVES AND TIMES
    let mut passives = Vec::new();
    let mut times = Vec::new();
    for corner in &specification.corners {
        let table = run(&corner.name)?;
        passives.push(vec![
            corner.name.clone(),
            format!("{}", corner.temp),
            format!("{:.1}", number(table, "resistor_ohm")?),
            format!("{:.1}", number(table, &format!("load_{}um_ohm", LOAD_LENGTHS[0]))?),
            format!("{:.1}", number(table, &format!("load_{}um_ohm", LOAD_LENGTHS[1]))?),
            format!("{:.2}", number(table, "capacitor_f")? * 1e15),
        ]);
        times.push(vec![
            corner.name.clone(),
            format!("{:.1}", number(table, "parse_seconds")?),
            format!("{:.1}", number(table, "seconds")?),
        ]);
    }
    list_table(
        &mut text,
        &format!(
            "Unit passives, {} of L = {} um, the load segment {} at two lengths, and cap_mim_m3_1 of {} um by {} um",
            RESISTOR_UNIT.resistor_model().trim_start_matches("sky130_fd_pr__"),
            RESISTOR_UNIT.length,
            resistor_model(LOAD_WIDTH).trim_start_matches("sky130_fd_pr__"),
            CAPACITOR_UNIT.width,
            CAPACITOR_UNIT.length
        ),
        &[
            "Corner".to_string(),
            "T (C)".to_string(),
            "R (Ohm)".to_string(),
            format!("Load, L = {} um (Ohm)", LOAD_LENGTHS[0]),
            format!("Load, L = {} um (Ohm)", LOAD_LENGTHS[1]),
            "C (fF)".to_string(),
        ],
        &passives,
    );
    list_table(
        &mut text,
        &format!(
            "Run times of `diode-mirror-sizer characterise -j {}` on {} cores, {:.1} s wall time in all",
            number(&summary, "jobs")?,
            number(&summary, "cores")?,
            number(&summary, "wall_seconds")?
        ),
        &["Corner", "ngspice parse (s)", "ngspice run (s)"].map(String::from),
        &times,
    );
    Ok(text)
}
