mod common;

use std::collections::HashMap;
use std::fmt::{self, Write};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;

use mirror_sizer::characterise::{Corner, Specification};
use mirror_sizer::netlist::load_instance;
use mirror_sizer::sizing::record::{Device, Load, Record};
use mirror_sizer::sizing::Kind;
use mirror_sizer::spice::{in_parallel, kit_transistor, microns, Simulator, Table, SEED};
use mirror_sizer::testing::{fingerprint, rewrite, writing, WRITE};

const DEVICES: [&str; 4] = ["M1", "M3a", "M5a", "M3"];
const MAIN: &str = "M1";
const SWITCH: &str = "M3";

const CURRENT_TOLERANCE: f64 = 0.005;
const RESISTANCE_TOLERANCE: f64 = 0.01;
const SIGMA_TOLERANCE: f64 = 0.15;
const PREDICTION_TOLERANCE: f64 = 0.2;

const DEVICE_SAMPLES: usize = 200;
const LOAD_SAMPLES: usize = 300;

/// ngspice's parse and operating point grow faster than the instance count, so we spread
/// the samples over decks of their own seeds. One deck of every copy took 750 s, against
/// about a minute for each of four.
const MONTE_CARLO_PARTS: usize = 4;
const MONTE_CARLO_PROCESS: &str = "tt_mm";
const MONTE_CARLO_TEMP: f64 = 27.0;

/// About R_L's drop at the tile's bias.
const LOAD_DROP: f64 = 0.7;
const SEGMENT_MODEL: &str = "sky130_fd_pr__res_xhigh_po_5p73";

/// The process sections where the total-width form reads another current.
const SKEWED: [&str; 2] = ["sf", "fs"];

// FORMS

#[derive(Clone, Copy, Debug, PartialEq)]
enum Form {
    Merged,
    Fingers,
    TotalWidth,
}

const FORMS: [Form; 3] = [Form::Merged, Form::Fingers, Form::TotalWidth];

impl Form {
    fn name(self) -> &'static str {
        match self {
            Form::Merged => "merged",
            Form::Fingers => "fingers",
            Form::TotalWidth => "total_width",
        }
    }

    /// The kit lines of one device in this form.
    fn lines(self, instance: &str, device: &Device, terminals: [&str; 4]) -> String {
        let size = device.size;
        let model = device.kind.model();
        let [drain, gate, source, body] = terminals;
        match self {
            Form::Merged => format!(
                "{}\n",
                kit_transistor(instance, model, size.fingers, size.width, size.length, terminals)
            ),
            Form::Fingers => (1..=size.fingers)
                .map(|finger| {
                    format!(
                        "{instance}_{finger} {drain} {gate} {source} {body} {model} w={} l={} nf=1\n",
                        microns(size.width),
                        microns(size.length)
                    )
                })
                .collect(),
            Form::TotalWidth => format!(
                "{instance} {drain} {gate} {source} {body} {model} w={} l={} nf={}\n",
                microns(size.width * size.fingers as f64),
                microns(size.length),
                size.fingers
            ),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum LoadForm {
    Collapsed,
    Segments,
}

impl LoadForm {
    fn name(self) -> &'static str {
        match self {
            LoadForm::Collapsed => "collapsed",
            LoadForm::Segments => "segments",
        }
    }
}

// CIRCUITS

/// One device or R_L in one form, as a subcircuit that holds its own bias and sense source.
struct Circuit {
    name: String,
    /// The deck's nodes on the subcircuit's ports.
    ports: Vec<String>,
    definition: String,
    /// The sign that turns the sense source's current into the device's current.
    sign: &'static str,
}

fn device_circuit(device: &Device, form: Form) -> Circuit {
    let name = circuit_name(&device.name, form.name());
    let instance = format!("x{}", device.name.to_lowercase());

    // A pfet's source sits at VDD and its drain the recorded magnitude below
    let (rail, drain, sign) = match device.kind {
        Kind::Nfet => ("0", device.vds, "-"),
        Kind::Pfet => ("top", -device.vds, ""),
    };
    let mut definition = format!(".subckt {name} gate top\n");
    writeln!(definition, "vsense drain {rail} {drain}").unwrap();
    definition.push_str(&form.lines(&instance, device, ["drain", "gate", rail, rail]));
    writeln!(definition, ".ends {name}").unwrap();
    Circuit {
        ports: vec![gate_node(device), "top".into()],
        name,
        definition,
        sign,
    }
}

fn load_circuit(load: &Load, form: LoadForm) -> Circuit {
    let name = circuit_name("load", form.name());
    let mut definition = format!(".subckt {name} top\n");
    writeln!(definition, "vsense far top {}", -LOAD_DROP).unwrap();
    match form {
        LoadForm::Collapsed => {
            writeln!(definition, "{}", load_instance("xload", load, ["top", "far", "0"])).unwrap();
        }
        // ngspice drops m= on the kit's resistor, so each segment is an instance of its own
        LoadForm::Segments => {
            for segment in 1..=load.segments {
                writeln!(
                    definition,
                    "xload_{segment} top far 0 {SEGMENT_MODEL} l={}",
                    microns(load.length)
                )
                .unwrap();
            }
        }
    }
    writeln!(definition, ".ends {name}").unwrap();
    Circuit {
        name,
        ports: vec!["top".into()],
        definition,
        sign: "",
    }
}

fn circuit_name(part: &str, form: &str) -> String {
    format!("{}_{form}", part.to_lowercase())
}

fn gate_node(device: &Device) -> String {
    format!("gate_{}", device.name.to_lowercase())
}

// DECKS

/// The library section, seed, temperature and supply of one deck.
struct Setting<'a> {
    title: String,
    seed: u32,
    library: &'a Path,
    process: &'a str,
    temp: f64,
    vdd: f64,
}

/// One operating point of `copies` instances of each circuit. Each kit instance draws its
/// own offset at a mismatch section, so every copy is a sample there.
fn deck(setting: &Setting, devices: &[&Device], circuits: &[(Circuit, usize)]) -> String {
    let mut text = format!("{}\n", setting.title);
    writeln!(text, ".lib \"{}\" {}", setting.library.display(), setting.process).unwrap();
    writeln!(text, ".option seed={}", setting.seed).unwrap();
    writeln!(text, ".temp {}", setting.temp).unwrap();

    writeln!(text, "\n* CIRCUITS").unwrap();
    for (circuit, _) in circuits {
        text.push_str(&circuit.definition);
    }

    writeln!(text, "\n* BIAS").unwrap();
    writeln!(text, "vtop top 0 {}", setting.vdd).unwrap();
    for device in devices {
        let node = gate_node(device);
        match device.kind {
            Kind::Nfet => writeln!(text, "v{node} {node} 0 {}", device.vgs).unwrap(),
            Kind::Pfet => writeln!(text, "v{node} {node} top {}", -device.vgs).unwrap(),
        }
    }

    writeln!(text, "\n* COPIES").unwrap();
    for (circuit, copies) in circuits {
        for copy in 0..*copies {
            writeln!(
                text,
                "x{}_{copy} {} {}",
                circuit.name,
                circuit.ports.join(" "),
                circuit.name
            )
            .unwrap();
        }
    }

    writeln!(text, "\n.control\nop").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    for (circuit, copies) in circuits {
        let mut columns = Vec::new();
        for copy in 0..*copies {
            let column = format!("{}_{copy}", circuit.name);
            writeln!(text, "let {column} = {}i(v.x{column}.vsense)", circuit.sign).unwrap();
            columns.push(column);
        }
        writeln!(text, "wrdata {}.dat {}", circuit.name, columns.join(" ")).unwrap();
    }
    writeln!(text, ".endc\n.end").unwrap();
    text
}

/// Every copy's current in A from one circuit's table, each one positive.
fn gather(table: &Table, circuit: &str, copies: usize) -> Result<Vec<f64>, String> {
    if copies == 0 {
        return Err(format!("{circuit}: no copies to read"));
    }
    let mut currents = Vec::new();
    for copy in 0..copies {
        let current = table.single(&format!("{circuit}_{copy}"))?;
        if !(current.is_finite() && current > 0.0) {
            return Err(format!("{circuit}: copy {copy} carries {current} A"));
        }
        currents.push(current);
    }
    Ok(currents)
}

fn read_currents(folder: &Path, circuit: &str, copies: usize) -> Result<Vec<f64>, String> {
    let table = Table::read(&folder.join(format!("{circuit}.dat"))).map_err(|error| error.to_string())?;
    gather(&table, circuit, copies).map_err(|error| format!("{}: {error}", folder.display()))
}

/// Sample sigma over n - 1, as a share of the mean.
fn relative_sigma(values: &[f64]) -> Result<f64, String> {
    if values.len() < 2 {
        return Err(format!("{} samples give no sigma", values.len()));
    }
    if values.iter().any(|value| !value.is_finite()) {
        return Err("a sample is not a number".into());
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    if !(mean > 0.0) {
        return Err(format!("the samples' mean is {mean}"));
    }
    let variance = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0);
    Ok(variance.sqrt() / mean)
}

fn resistance(current: f64) -> f64 {
    LOAD_DROP / current
}

// COMPARISONS

#[derive(Clone, Copy, Debug, PartialEq)]
enum Quantity {
    Current,
    Resistance,
    Sigma,
}

/// One form's figure against the form it stands for.
#[derive(Clone, Debug, PartialEq)]
struct Comparison {
    label: String,
    quantity: Quantity,
    value: f64,
    reference: f64,
    tolerance: f64,
}

impl Comparison {
    fn difference(&self) -> f64 {
        self.value / self.reference - 1.0
    }

    /// False for a figure that is not a number, or a reference of zero.
    fn holds(&self) -> bool {
        self.difference().abs() <= self.tolerance
    }
}

impl fmt::Display for Comparison {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (scale, unit, digits) = match self.quantity {
            Quantity::Current => (1e3, "mA", 5),
            Quantity::Resistance => (1.0, "Ohm", 2),
            Quantity::Sigma => (100.0, "%", 4),
        };
        write!(
            f,
            "{}: {:.digits$} {unit} against {:.digits$} {unit}, {:+.3}% (limit {:.1}%)",
            self.label,
            self.value * scale,
            self.reference * scale,
            self.difference() * 100.0,
            self.tolerance * 100.0
        )
    }
}

/// Prints every comparison, then fails on the first that misses.
fn judge(title: &str, comparisons: &[Comparison]) {
    show(title, comparisons);
    if let Some(miss) = comparisons.iter().find(|comparison| !comparison.holds()) {
        panic!("{title}: {miss}");
    }
}

/// One block, so that the cases running beside each other don't interleave their lines.
fn show(title: &str, comparisons: &[Comparison]) {
    let mut text = format!("{title}\n");
    for comparison in comparisons {
        writeln!(text, "  {comparison}").unwrap();
    }
    print!("{text}");
}

// RUNS

struct Bench {
    record: Record,
    specification: Specification,
    library: PathBuf,
}

impl Bench {
    fn device(&self, name: &str) -> &Device {
        self.record
            .devices
            .iter()
            .find(|device| device.name == name)
            .unwrap_or_else(|| panic!("the sizing record has no device {name}"))
    }

    fn devices(&self) -> Vec<&Device> {
        DEVICES.iter().map(|name| self.device(name)).collect()
    }
}

fn bench() -> &'static Bench {
    static BENCH: OnceLock<Bench> = OnceLock::new();
    BENCH.get_or_init(|| {
        let specification = Specification::read(&common::limits()).unwrap();
        Bench {
            record: Record::read(&common::root().join("tests/cases/sizing.toml")).unwrap(),
            library: specification.library().unwrap(),
            specification,
        }
    })
}

/// Every circuit's currents from one run, by circuit name.
type Currents = HashMap<String, Vec<f64>>;

// READINGS

/// Each deck's currents as ngspice gave them, committed so that the cases compare the
/// forms without running the 1000-odd instances again. `READINGS=write cargo test
/// --release --locked --test forms` runs every deck in ngspice and writes them anew.
const READINGS: &str = "tests/cases/forms";
const TARGET: &str = "--test forms";

fn reading_path(name: &str) -> PathBuf {
    common::root().join(READINGS).join(format!("{name}.toml"))
}

fn write_reading(path: &Path, deck: &str, circuits: &[(Circuit, usize)], currents: &Currents) -> Result<(), String> {
    let mut text = format!(
        "# ngspice's currents in A for the deck of this name in tests/forms.rs, written by\n\
         # `{}`.\n\
         deck = \"{deck}\"\n\n[currents]\n",
        rewrite(TARGET)
    );
    for (circuit, _) in circuits {
        let values: Vec<String> = currents[&circuit.name]
            .iter()
            .map(|value| format!("{value:e}"))
            .collect();
        writeln!(text, "{} = [{}]", circuit.name, values.join(", ")).unwrap();
    }
    std::fs::write(path, text).map_err(|error| format!("writing {}: {error}", path.display()))
}

/// The committed currents of one deck, refused when the deck has changed since.
fn read_reading(path: &Path, deck: &str, circuits: &[(Circuit, usize)]) -> Result<Currents, String> {
    let name = path.display();
    let rerun = format!("run `{}` to write it again", rewrite(TARGET));
    let text = std::fs::read_to_string(path).map_err(|error| format!("reading {name}: {error}; {rerun}"))?;
    let table: toml::Table = text.parse().map_err(|error| format!("{name}: {error}"))?;
    let written = table.get("deck").and_then(|value| value.as_str());
    if written != Some(deck) {
        return Err(format!(
            "{name} was written for deck {} and the deck is now {deck}; {rerun}",
            written.unwrap_or("(none)")
        ));
    }
    let columns = table
        .get("currents")
        .and_then(|value| value.as_table())
        .ok_or_else(|| format!("{name}: no [currents] table"))?;
    let mut currents = Currents::new();
    for (circuit, copies) in circuits {
        let values = columns
            .get(&circuit.name)
            .and_then(|value| value.as_array())
            .ok_or_else(|| format!("{name}: no currents for {}", circuit.name))?;
        if values.len() != *copies {
            return Err(format!(
                "{name}: {} holds {} copies where the deck has {copies}",
                circuit.name,
                values.len()
            ));
        }
        let mut list = Vec::new();
        for (copy, value) in values.iter().enumerate() {
            let current = value.as_float().unwrap_or(f64::NAN);
            if !(current.is_finite() && current > 0.0) {
                return Err(format!("{name}: {} copy {copy} carries {value}", circuit.name));
            }
            list.push(current);
        }
        currents.insert(circuit.name.clone(), list);
    }
    if columns.len() != circuits.len() {
        return Err(format!(
            "{name}: {} circuits where the deck has {}",
            columns.len(),
            circuits.len()
        ));
    }
    Ok(currents)
}

/// One deck's currents, from its committed reading or, when asked, from ngspice.
fn simulate(name: &str, setting: &Setting, circuits: &[(Circuit, usize)]) -> Result<Currents, String> {
    let bench = bench();
    let text = deck(setting, &bench.devices(), circuits);
    let print = fingerprint(&text, setting.library);
    let path = reading_path(name);
    if !writing()? {
        return read_reading(&path, &print, circuits);
    }
    let folder = common::scratch(name);
    let outputs: Vec<String> = circuits
        .iter()
        .map(|(circuit, _)| format!("{}.dat", circuit.name))
        .collect();
    let outputs: Vec<&str> = outputs.iter().map(String::as_str).collect();
    let start = Instant::now();
    Simulator::default()
        .run(&folder, &text, &outputs)
        .map_err(|error| error.to_string())?;
    println!("{name}: ngspice took {:.1} s", start.elapsed().as_secs_f64());
    let currents = circuits
        .iter()
        .map(|(circuit, copies)| Ok((circuit.name.clone(), read_currents(&folder, &circuit.name, *copies)?)))
        .collect::<Result<Currents, String>>()?;
    write_reading(&path, &print, circuits, &currents)?;
    Ok(currents)
}

fn circuits(copies: usize, load_copies: usize, forms: &[Form]) -> Vec<(Circuit, usize)> {
    let bench = bench();
    let mut list = Vec::new();
    for device in bench.devices() {
        for &form in forms {
            list.push((device_circuit(device, form), copies));
        }
    }
    for form in [LoadForm::Collapsed, LoadForm::Segments] {
        list.push((load_circuit(&bench.record.load, form), load_copies));
    }
    list
}

/// One operating point a corner, at the corner's own process section.
fn corner_runs() -> &'static Result<Vec<(Corner, Currents)>, String> {
    static RUNS: OnceLock<Result<Vec<(Corner, Currents)>, String>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let bench = bench();
        let corners = &bench.specification.corners;
        let runs = in_parallel(corners, corners.len(), |corner| {
            let setting = Setting {
                title: format!("Device and load forms at {}", corner.name),
                seed: SEED,
                library: &bench.library,
                process: &corner.process,
                temp: corner.temp,
                vdd: corner.vdd,
            };
            let currents = simulate(&format!("forms-{}", corner.name), &setting, &circuits(1, 1, &FORMS))?;
            Ok((corner.clone(), currents))
        });
        runs.into_iter().collect()
    })
}

fn monte_carlo() -> &'static Result<Currents, String> {
    static RUN: OnceLock<Result<Currents, String>> = OnceLock::new();
    RUN.get_or_init(|| {
        let bench = bench();
        let tt = bench.specification.corner("tt")?;
        let parts: Vec<u32> = (0..MONTE_CARLO_PARTS as u32).collect();
        let runs = in_parallel(&parts, parts.len(), |&part| {
            let setting = Setting {
                title: format!("Device and load forms at {MONTE_CARLO_PROCESS}, part {part}"),
                seed: SEED + part,
                library: &bench.library,
                process: MONTE_CARLO_PROCESS,
                temp: MONTE_CARLO_TEMP,
                vdd: tt.vdd,
            };
            let copies = DEVICE_SAMPLES / MONTE_CARLO_PARTS;
            let load_copies = LOAD_SAMPLES / MONTE_CARLO_PARTS;
            simulate(
                &format!("forms-monte-carlo-{part}"),
                &setting,
                &circuits(copies, load_copies, &FORMS),
            )
        });
        merge(runs.into_iter().collect::<Result<_, _>>()?)
    })
}

/// Each circuit's samples from every part, end to end. A part whose first sample repeats
/// an earlier one drew with another part's seed.
fn merge(parts: Vec<Currents>) -> Result<Currents, String> {
    if parts.is_empty() {
        return Err("no Monte Carlo parts ran".into());
    }
    let mut merged = Currents::new();
    for (index, part) in parts.into_iter().enumerate() {
        for (circuit, samples) in part {
            let list = merged.entry(circuit.clone()).or_default();
            let first = samples
                .first()
                .ok_or_else(|| format!("{circuit}: part {index} holds no samples"))?;
            if list.contains(first) {
                return Err(format!("{circuit}: part {index} repeats a sample of an earlier part"));
            }
            list.extend(samples);
        }
    }
    Ok(merged)
}

fn one(currents: &Currents, circuit: &str) -> f64 {
    match currents.get(circuit).map(Vec::as_slice) {
        Some([current]) => *current,
        other => panic!("{circuit}: one current expected, found {other:?}"),
    }
}

fn sigma(currents: &Currents, circuit: &str, count: usize) -> f64 {
    let samples = currents
        .get(circuit)
        .unwrap_or_else(|| panic!("the Monte Carlo ran no {circuit}"));
    assert_eq!(samples.len(), count, "{circuit}: samples");
    relative_sigma(samples).unwrap_or_else(|error| panic!("{circuit}: {error}"))
}

fn current_comparison(device: &str, corner: &str, currents: &Currents, form: Form) -> Comparison {
    Comparison {
        label: format!("{device} at {corner}, {} against fingers", form.name()),
        quantity: Quantity::Current,
        value: one(currents, &circuit_name(device, form.name())),
        reference: one(currents, &circuit_name(device, Form::Fingers.name())),
        tolerance: CURRENT_TOLERANCE,
    }
}

fn sigma_comparison(device: &str, currents: &Currents, form: Form) -> Comparison {
    Comparison {
        label: format!(
            "{device} over {DEVICE_SAMPLES} samples, {} against fingers",
            form.name()
        ),
        quantity: Quantity::Sigma,
        value: sigma(currents, &circuit_name(device, form.name()), DEVICE_SAMPLES),
        reference: sigma(currents, &circuit_name(device, Form::Fingers.name()), DEVICE_SAMPLES),
        tolerance: SIGMA_TOLERANCE,
    }
}

// OPERATING POINT

#[test]
fn merged_currents_match_fingers() {
    let runs = corner_runs().as_ref().unwrap();
    let mut comparisons = Vec::new();
    for device in DEVICES {
        for (corner, currents) in runs {
            comparisons.push(current_comparison(device, &corner.name, currents, Form::Merged));
        }
    }
    judge("Merged drain currents against the fingers' sum", &comparisons);
}

#[test]
fn total_width_form_misses_at_skewed_corners() {
    let runs = corner_runs().as_ref().unwrap();
    let mut comparisons = Vec::new();
    for device in DEVICES {
        for (corner, currents) in runs {
            comparisons.push(current_comparison(device, &corner.name, currents, Form::TotalWidth));
        }
    }
    show("Total-width drain currents against the fingers' sum", &comparisons);
    let misses: Vec<Comparison> = runs
        .iter()
        .filter(|(corner, _)| SKEWED.contains(&corner.process.as_str()))
        .map(|(corner, currents)| current_comparison(MAIN, &corner.name, currents, Form::TotalWidth))
        .filter(|comparison| !comparison.holds())
        .collect();
    assert!(
        !misses.is_empty(),
        "the total-width form of {MAIN} reads within {}% of its fingers at sf and fs, so the merged \
         form's case would not catch it",
        CURRENT_TOLERANCE * 100.0
    );
}

// LOAD

#[test]
fn collapsed_load_matches_segments() {
    let runs = corner_runs().as_ref().unwrap();
    let load = &bench().record.load;
    let comparisons: Vec<Comparison> = runs
        .iter()
        .map(|(corner, currents)| Comparison {
            label: format!(
                "R_L at {}, one {} um instance against {} segments",
                corner.name,
                microns(load.shape().width()),
                load.segments
            ),
            quantity: Quantity::Resistance,
            value: resistance(one(currents, &circuit_name("load", LoadForm::Collapsed.name()))),
            reference: resistance(one(currents, &circuit_name("load", LoadForm::Segments.name()))),
            tolerance: RESISTANCE_TOLERANCE,
        })
        .collect();
    judge("Collapsed R_L against its segments", &comparisons);
}

#[test]
fn collapsed_load_sigma_matches_segments() {
    let currents = monte_carlo().as_ref().unwrap();
    let load = &bench().record.load;
    let segments = sigma(currents, &circuit_name("load", LoadForm::Segments.name()), LOAD_SAMPLES);
    let comparisons = [
        Comparison {
            label: format!("R_L over {LOAD_SAMPLES} samples, collapsed against segments"),
            quantity: Quantity::Sigma,
            value: sigma(
                currents,
                &circuit_name("load", LoadForm::Collapsed.name()),
                LOAD_SAMPLES,
            ),
            reference: segments,
            tolerance: SIGMA_TOLERANCE,
        },
        Comparison {
            label: format!("R_L, the record's predicted sigma against {LOAD_SAMPLES} samples of segments"),
            quantity: Quantity::Sigma,
            value: load.sigma,
            reference: segments,
            tolerance: PREDICTION_TOLERANCE,
        },
    ];
    judge("R_L sigma a side", &comparisons);
}

// MONTE CARLO

#[test]
fn merged_sigma_matches_fingers() {
    let currents = monte_carlo().as_ref().unwrap();
    let comparisons: Vec<Comparison> = DEVICES
        .iter()
        .map(|device| sigma_comparison(device, currents, Form::Merged))
        .collect();
    judge("Merged current sigma against the fingers'", &comparisons);
}

/// The card's width factors put the total-width switch's sigma 21% under its fingers',
/// but at these seeds it samples 10% under, inside the limit. Two hundred samples can't
/// tell that shortfall from the limit, so we show the figures and assert nothing.
#[test]
fn total_width_sigma_shown() {
    let currents = monte_carlo().as_ref().unwrap();
    let comparisons: Vec<Comparison> = DEVICES
        .iter()
        .map(|device| sigma_comparison(device, currents, Form::TotalWidth))
        .collect();
    show("Total-width current sigma against the fingers'", &comparisons);
}

// HELPERS

fn table(text: &str) -> Table {
    Table::parse(text).unwrap()
}

#[test]
fn currents_gathered_by_copy() {
    let text = " gate_m1 m1_merged_0 m1_merged_1\n 0.861 1.2e-3 1.3e-3\n";
    assert_eq!(gather(&table(text), "m1_merged", 2).unwrap(), [1.2e-3, 1.3e-3]);
    let error = gather(&table(text), "m1_merged", 3).unwrap_err();
    assert!(error.contains("no column m1_merged_2"), "{error}");
    assert!(gather(&table(text), "m1_fingers", 1).is_err());
    assert!(gather(&table(text), "m1_merged", 0).is_err());

    // A reversed sense source reads a negative current, and a dead device none
    for value in ["-1.3e-3", "0"] {
        let text = format!(" gate_m1 m1_merged_0 m1_merged_1\n 0.861 1.2e-3 {value}\n");
        let error = gather(&table(&text), "m1_merged", 2).unwrap_err();
        assert!(error.contains("copy 1 carries"), "{error}");
    }
    let twice = format!("{text} 0.861 1.2e-3 1.3e-3\n");
    assert!(gather(&table(&twice), "m1_merged", 1).is_err());
}

#[test]
fn missing_or_garbled_tables_fail() {
    let folder = common::scratch("forms-tables");
    assert!(read_currents(&folder, "m1_merged", 1).is_err());
    for text in [
        "",
        " gate_m1 m1_merged_0\n",
        " gate_m1 m1_merged_0\n 0.861 x\n",
        " gate_m1 m1_merged_0\n 0.861 nan\n",
        " gate_m1 m1_merged_0\n 0.861\n",
    ] {
        std::fs::write(folder.join("m1_merged.dat"), text).unwrap();
        assert!(read_currents(&folder, "m1_merged", 1).is_err(), "{text:?}");
    }
    std::fs::write(folder.join("m1_merged.dat"), " gate_m1 m1_merged_0\n 0.861 1.2e-3\n").unwrap();
    assert_eq!(read_currents(&folder, "m1_merged", 1).unwrap(), [1.2e-3]);
}

#[test]
fn stale_or_garbled_readings_refused() {
    let folder = common::scratch("forms-readings");
    let circuits = vec![(device_circuit(bench().device(MAIN), Form::Merged), 2)];
    let currents = Currents::from([(circuits[0].0.name.clone(), vec![1.2e-3, 1.3e-3])]);
    let path = folder.join("reading.toml");
    write_reading(&path, "0123", &circuits, &currents).unwrap();
    assert_eq!(read_reading(&path, "0123", &circuits).unwrap(), currents);
    let error = read_reading(&path, "4567", &circuits).unwrap_err();
    assert!(error.contains("the deck is now 4567"), "{error}");

    let text = std::fs::read_to_string(&path).unwrap();
    for (from, to) in [
        ("1.3e-3", "-1.3e-3"),
        ("1.3e-3", "\"x\""),
        (", 1.3e-3", ""),
        ("m1_merged", "m1_fingers"),
        ("[currents]", "[current]"),
    ] {
        assert!(text.contains(from), "{from}");
        std::fs::write(&path, text.replace(from, to)).unwrap();
        assert!(read_reading(&path, "0123", &circuits).is_err(), "{to}");
    }
    let error = read_reading(&folder.join("absent.toml"), "0123", &circuits).unwrap_err();
    assert!(error.contains(WRITE), "{error}");
}

#[test]
fn parts_merged_end_to_end() {
    let part = |samples: &[f64]| Currents::from([("m1_merged".to_string(), samples.to_vec())]);
    let merged = merge(vec![part(&[1.0, 2.0]), part(&[3.0, 4.0])]).unwrap();
    assert_eq!(merged["m1_merged"], [1.0, 2.0, 3.0, 4.0]);

    // Two parts that drew alike ran at one seed
    let error = merge(vec![part(&[1.0, 2.0]), part(&[1.0, 2.0])]).unwrap_err();
    assert!(error.contains("part 1 repeats"), "{error}");
    assert!(merge(vec![part(&[1.0]), part(&[])]).is_err());
    assert!(merge(Vec::new()).is_err());
}

#[test]
fn relative_sigma_by_hand() {
    // mean 2, squares 1 + 0 + 1 over 2
    let found = relative_sigma(&[1.0, 2.0, 3.0]).unwrap();
    assert!((found - 0.5).abs() < 1e-12, "{found}");
    assert_eq!(relative_sigma(&[2.0, 2.0]).unwrap(), 0.0);
    assert!(relative_sigma(&[1.0]).is_err());
    assert!(relative_sigma(&[]).is_err());
    assert!(relative_sigma(&[1.0, f64::NAN]).is_err());
    assert!(relative_sigma(&[-1.0, -2.0]).is_err());
    assert!((resistance(0.7e-3) - 1000.0).abs() < 1e-9);
}

#[test]
fn tolerance_both_ways() {
    let compare = |value: f64, reference: f64| Comparison {
        label: "M1 at tt".into(),
        quantity: Quantity::Current,
        value,
        reference,
        tolerance: CURRENT_TOLERANCE,
    };
    for value in [1.0049, 0.9951] {
        assert!(compare(value, 1.0).holds(), "{value}");
    }
    for value in [1.0051, 0.9949, f64::NAN, 0.0] {
        assert!(!compare(value, 1.0).holds(), "{value}");
    }
    assert!(!compare(1.0, 0.0).holds());
    assert!(!compare(0.0, 0.0).holds());
    let text = compare(1.2e-3, 1.0e-3).to_string();
    assert!(
        text.contains("M1 at tt: 1.20000 mA against 1.00000 mA, +20.000%"),
        "{text}"
    );
}

#[test]
fn forms_written_as_the_kit_reads_them() {
    let bench = bench();
    let switch = bench.device(SWITCH);
    let terminals = ["drain", "gate", "0", "0"];
    assert_eq!(
        Form::Merged.lines("xm3", switch, terminals),
        "xm3 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6 mult=6\n"
    );
    let fingers = Form::Fingers.lines("xm3", switch, terminals);
    assert_eq!(fingers.lines().count(), 6);
    assert!(fingers.starts_with("xm3_1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1\n"));
    assert!(fingers.ends_with("xm3_6 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1\n"));
    assert_eq!(
        Form::TotalWidth.lines("xm3", switch, terminals),
        "xm3 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6\n"
    );

    let mirror = device_circuit(bench.device("M3a"), Form::Merged);
    assert!(
        mirror.definition.contains("vsense drain top -1.512\n"),
        "{}",
        mirror.definition
    );
    assert!(mirror
        .definition
        .contains("xm3a drain gate top top sky130_fd_pr__pfet_01v8"));
    assert_eq!(mirror.sign, "");
    assert_eq!(device_circuit(switch, Form::Fingers).sign, "-");

    let segments = load_circuit(&bench.record.load, LoadForm::Segments);
    assert!(
        segments.definition.contains("vsense far top -0.7\n"),
        "{}",
        segments.definition
    );
    assert!(segments
        .definition
        .contains(&format!("xload_2 top far 0 {SEGMENT_MODEL} l=7.265\n")));
    assert!(!segments.definition.contains("xload_3 "));
    let collapsed = load_circuit(&bench.record.load, LoadForm::Collapsed);
    assert!(collapsed
        .definition
        .contains("xload top far 0 sky130_fd_pr__res_xhigh_po w=11.46 l=7.265\n"));
}
