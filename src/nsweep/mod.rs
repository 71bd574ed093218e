use std::fmt::Write;
use std::ops::RangeInclusive;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::characterise::{number, Specification};
use crate::sizing::record::Record;
use crate::spice::{in_parallel, Simulator};

pub mod analysis;
pub mod deck;
pub mod report;

pub use analysis::{Phasor, Reading, Verdict};
pub use deck::{Circuit, Setting};

// STAGES AND FORMS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stage {
    /// The tile as drawn, one diode per auxiliary device.
    Tile,
    /// M1a and M2a summed on node C into one diode.
    SummedDrain,
}

impl Stage {
    pub const ALL: [Stage; 2] = [Stage::Tile, Stage::SummedDrain];

    pub fn name(self) -> &'static str {
        match self {
            Stage::Tile => "tile",
            Stage::SummedDrain => "summed_drain",
        }
    }

    pub fn parse(name: &str) -> Result<Stage, String> {
        Stage::ALL
            .into_iter()
            .find(|stage| stage.name() == name)
            .ok_or_else(|| format!("no stage {name}; the stages are tile and summed_drain"))
    }

    /// The stage whose binding prediction the proof holds the optimum against.
    pub fn other(self) -> Stage {
        match self {
            Stage::Tile => Stage::SummedDrain,
            Stage::SummedDrain => Stage::Tile,
        }
    }

    pub fn runs(self, form: Form) -> bool {
        self == Stage::Tile || matches!(form, Form::Whole | Form::LoOn)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Form {
    /// The binding form, the netlister's whole tile driven as the two-tone bench drives it.
    Whole,
    /// The transconductor with its quad's drains held, the switches driven by the LO.
    LoOn,
    LoDc,
    LowOffset,
}

impl Form {
    pub const ALL: [Form; 4] = [Form::Whole, Form::LoOn, Form::LoDc, Form::LowOffset];

    pub fn name(self) -> &'static str {
        match self {
            Form::Whole => "whole",
            Form::LoOn => "lo_on",
            Form::LoDc => "lo_dc",
            Form::LowOffset => "low_offset",
        }
    }

    pub fn parse(name: &str) -> Result<Form, String> {
        Form::ALL
            .into_iter()
            .find(|form| form.name() == name)
            .ok_or_else(|| format!("no form {name}; the forms are whole, lo_on, lo_dc and low_offset"))
    }

    pub fn binding(self) -> bool {
        self == Form::Whole
    }

    /// The two RF tones in Hz, both on the 2 MHz grid of the record.
    pub fn tones(self) -> [f64; 2] {
        match self {
            Form::Whole | Form::LoOn | Form::LoDc => [2.404e9, 2.410e9],
            Form::LowOffset => [100e6, 104e6],
        }
    }

    pub fn im2_frequency(self) -> f64 {
        let [first, second] = self.tones();
        second - first
    }
}

// PLAN

/// One stage, form and corner, its range and convergence point fixed before any run.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub circuit: Circuit,
    pub prediction: f64,
    /// The other stage's binding prediction, which the proof of a binding form needs.
    pub other_prediction: Option<f64>,
    /// Why the sweep is on the misses list, when it is.
    pub listed: Option<String>,
    pub fingers: RangeInclusive<u32>,
    /// The count that runs again at half the step, none in a sign check.
    pub convergence: Option<u32>,
}

impl Sweep {
    /// The reference, every finger count of the range and the convergence run.
    pub fn runs(&self) -> usize {
        self.fingers.clone().count() + 1 + usize::from(self.convergence.is_some())
    }

    pub fn name(&self) -> String {
        let circuit = &self.circuit;
        format!("{} {} {}", circuit.stage.name(), circuit.form.name(), circuit.corner)
    }

    pub fn folder(&self, root: &Path) -> PathBuf {
        let circuit = &self.circuit;
        root.join(circuit.stage.name())
            .join(circuit.form.name())
            .join(&circuit.corner)
    }
}

/// The record's M3a fingers, not rounded, for one corner, stage and form.
pub fn prediction(record: &Record, corner: &str, stage: Stage, form: Form) -> Result<f64, String> {
    let found: Vec<f64> = record
        .predictions
        .iter()
        .filter(|entry| entry.corner == corner && entry.stage == stage.name() && entry.form == form.name())
        .map(|entry| entry.fingers)
        .collect();
    match found[..] {
        [fingers] => Ok(fingers),
        [] => Err(format!(
            "the sizing record has no M3a prediction for {} {} at {corner}",
            stage.name(),
            form.name()
        )),
        _ => Err(format!(
            "the sizing record has {} M3a predictions for {} {} at {corner}",
            found.len(),
            stage.name(),
            form.name()
        )),
    }
}

/// What the command line asks to run.
#[derive(Clone, Debug, PartialEq)]
pub struct Selection {
    pub corners: Vec<String>,
    pub stages: Vec<Stage>,
    pub forms: Vec<Form>,
    /// Only the two counts either side of the prediction, to see Re z change sign.
    pub sign_check: bool,
}

impl Selection {
    /// Refuses a selection that names a corner the limits file lacks, names anything twice
    /// or holds no sweep.
    pub fn check(&self, specification: &Specification) -> Result<(), String> {
        for corner in &self.corners {
            specification.corner(corner)?;
        }

        // Two sweeps of the same name would share their run folders.
        let corners = &self.corners;
        if let Some(corner) =
            (0..corners.len()).find_map(|index| corners[..index].contains(&corners[index]).then_some(&corners[index]))
        {
            return Err(format!("corner {corner} is given twice"));
        }
        for (index, stage) in self.stages.iter().enumerate() {
            if self.stages[..index].contains(stage) {
                return Err(format!("stage {} is given twice", stage.name()));
            }
        }
        for (index, form) in self.forms.iter().enumerate() {
            if self.forms[..index].contains(form) {
                return Err(format!("form {} is given twice", form.name()));
            }
        }

        let runs = |stage: &Stage| self.forms.iter().any(|&form| stage.runs(form));
        if self.corners.is_empty() || !self.stages.iter().any(runs) {
            return Err("the selection holds no sweep; summed_drain runs whole and lo_on only".into());
        }
        Ok(())
    }
}

/// Every sweep of the selection, with its prediction and listing, before any run.
pub fn plan(
    record: &Record,
    specification: &Specification,
    selection: &Selection,
    misses: &[Miss],
) -> Result<Vec<Sweep>, String> {
    selection.check(specification)?;
    let mut sweeps = Vec::new();
    for corner in &selection.corners {
        for &stage in &selection.stages {
            for &form in selection.forms.iter().filter(|&&form| stage.runs(form)) {
                let circuit = Circuit::from_record(record, specification, corner, stage, form)?;
                let own = prediction(record, corner, stage, form)?;
                let other_prediction = if form.binding() {
                    Some(prediction(record, corner, stage.other(), form)?)
                } else {
                    None
                };
                let (fingers, convergence) = match (selection.sign_check, other_prediction) {
                    (true, _) => (analysis::either_side(own), None),
                    (false, Some(other)) => (
                        analysis::wide_range(own, other),
                        Some(analysis::convergence_fingers(own)),
                    ),
                    (false, None) => (analysis::range(own), Some(analysis::convergence_fingers(own))),
                };
                let listed = misses
                    .iter()
                    .find(|miss| miss.stage == stage && miss.form == form && &miss.corner == corner)
                    .map(|miss| miss.why.clone());
                sweeps.push(Sweep {
                    prediction: own,
                    circuit,
                    other_prediction,
                    listed,
                    fingers,
                    convergence,
                });
            }
        }
    }
    Ok(sweeps)
}

// MISSES

/// An expected failure of one sweep, from the --misses list.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub stage: Stage,
    pub form: Form,
    pub corner: String,
    pub why: String,
}

pub fn read_misses(path: &Path) -> Result<Vec<Miss>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("reading {}: {error}", path.display()))?;
    parse_misses(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse_misses(text: &str) -> Result<Vec<Miss>, String> {
    let table: toml::Table = text.parse().map_err(|error: toml::de::Error| error.to_string())?;
    if let Some(key) = table.keys().find(|key| *key != "miss") {
        return Err(format!("unknown key {key}; the list holds [[miss]] tables only"));
    }
    let Some(entries) = table.get("miss") else {
        return Ok(Vec::new());
    };
    let entries = entries.as_array().ok_or("miss is not a list of [[miss]] tables")?;
    let mut misses = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let place = format!("miss {}", index + 1);
        let entry = entry.as_table().ok_or_else(|| format!("{place} is not a table"))?;
        let text = |key: &str| {
            entry
                .get(key)
                .and_then(|value| value.as_str())
                .map(String::from)
                .ok_or_else(|| format!("{place}: {key} is missing or not text"))
        };
        let stage = Stage::parse(&text("stage")?).map_err(|error| format!("{place}: {error}"))?;
        let form = Form::parse(&text("form")?).map_err(|error| format!("{place}: {error}"))?;
        if !stage.runs(form) {
            return Err(format!("{place}: summed_drain runs whole and lo_on only"));
        }
        let why = text("why")?;
        if why.trim().is_empty() {
            return Err(format!("{place}: why is empty"));
        }
        misses.push(Miss {
            stage,
            form,
            corner: text("corner")?,
            why,
        });
    }
    Ok(misses)
}

// RUN

struct Job {
    sweep: usize,
    fingers: u32,
    setting: Setting,
    folder: PathBuf,
}

/// One transient run in its own folder and its reading.
pub fn measure(
    circuit: &Circuit,
    library: &Path,
    fingers: u32,
    setting: Setting,
    folder: &Path,
    simulator: &Simulator,
) -> Result<Reading, String> {
    let text = deck::deck(circuit, library, fingers, setting)
        .map_err(|error| format!("run folder {}: {error}", folder.display()))?;
    let run = simulator.run(folder, &text, &[]).map_err(|error| error.to_string())?;
    Reading::parse(&run.log, fingers).map_err(|error| format!("run folder {}: {error}", folder.display()))
}

/// Runs every sweep, one ngspice a job, and stops starting runs at the first failure.
pub fn run(
    sweeps: &[Sweep],
    library: &Path,
    folder: &Path,
    jobs: usize,
    simulator: &Simulator,
    command: &str,
    report: &(dyn Fn(&str) + Sync),
) -> Result<Study, String> {
    let start = Instant::now();

    // The convergence run is the longest, so each sweep starts with it.
    let mut queue = Vec::new();
    for (index, sweep) in sweeps.iter().enumerate() {
        let root = sweep.folder(folder);
        let job = |fingers: u32, setting: Setting, name: String| Job {
            sweep: index,
            fingers,
            setting,
            folder: root.join(name),
        };
        if let Some(fingers) = sweep.convergence {
            queue.push(job(fingers, Setting::Convergence, "convergence".into()));
        }
        for fingers in std::iter::once(0).chain(sweep.fingers.clone()) {
            queue.push(job(fingers, Setting::Sweep, format!("m3a_{fingers}")));
        }
    }

    let remaining: Vec<AtomicUsize> = sweeps.iter().map(|sweep| AtomicUsize::new(sweep.runs())).collect();
    let finished = AtomicUsize::new(0);
    let stopped = AtomicBool::new(false);
    let first_failure: Mutex<Option<String>> = Mutex::new(None);
    let done = in_parallel(&queue, jobs, |job| {
        if stopped.load(Ordering::SeqCst) {
            return None;
        }
        let sweep = &sweeps[job.sweep];
        match measure(
            &sweep.circuit,
            library,
            job.fingers,
            job.setting,
            &job.folder,
            simulator,
        ) {
            Ok(reading) => {
                let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
                if remaining[job.sweep].fetch_sub(1, Ordering::SeqCst) == 1 {
                    report(&format!(
                        "n-sweep: {} done, {} runs ({count} of {} runs, {:.0} s)",
                        sweep.name(),
                        sweep.runs(),
                        queue.len(),
                        start.elapsed().as_secs_f64()
                    ));
                }
                Some(reading)
            }
            Err(error) => {
                stopped.store(true, Ordering::SeqCst);
                first_failure.lock().unwrap().get_or_insert(error);
                None
            }
        }
    });
    if let Some(error) = first_failure.into_inner().unwrap() {
        return Err(format!("the study stopped: {error}"));
    }

    let mut swept = Vec::new();
    for (index, sweep) in sweeps.iter().enumerate() {
        let mut reference = None;
        let mut convergence = None;
        let mut readings = Vec::new();
        for (job, result) in queue.iter().zip(&done).filter(|(job, _)| job.sweep == index) {
            let Some(reading) = result else {
                return Err(format!("run folder {} has no reading", job.folder.display()));
            };
            match (job.setting, job.fingers) {
                (Setting::Convergence, _) => convergence = Some(*reading),
                (Setting::Sweep, 0) => reference = Some(*reading),
                (Setting::Sweep, _) => readings.push(*reading),
            }
        }
        let missing = || format!("{} has no reference reading", sweep.name());
        if sweep.convergence.is_some() && convergence.is_none() {
            return Err(format!("{} has no convergence reading", sweep.name()));
        }
        swept.push(Swept {
            stage: sweep.circuit.stage,
            form: sweep.circuit.form,
            corner: sweep.circuit.corner.clone(),
            prediction: sweep.prediction,
            other_prediction: sweep.other_prediction,
            listed: sweep.listed.clone(),
            reference: reference.ok_or_else(missing)?,
            readings,
            convergence,
        });
    }
    Ok(Study {
        sweeps: swept,
        runs: queue.len(),
        jobs,
        wall_seconds: start.elapsed().as_secs_f64(),
        command: command.to_string(),
    })
}

// RESULTS

/// The readings of one finished sweep, from which its verdict is worked out.
#[derive(Clone, Debug, PartialEq)]
pub struct Swept {
    pub stage: Stage,
    pub form: Form,
    pub corner: String,
    pub prediction: f64,
    pub other_prediction: Option<f64>,
    pub listed: Option<String>,
    /// The run without M3a and M4a.
    pub reference: Reading,
    pub readings: Vec<Reading>,
    /// The run at half the step, none in a sign check.
    pub convergence: Option<Reading>,
}

/// What a sweep's readings give.
#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    /// z against M3a fingers, in finger order.
    pub points: Vec<(u32, Phasor)>,
    pub optimum: Result<f64, String>,
    pub depth_db: f64,
    pub convergence_db: Option<f64>,
    pub verdict: Verdict,
}

impl Swept {
    pub fn name(&self) -> String {
        format!("{} {} {}", self.stage.name(), self.form.name(), self.corner)
    }

    pub fn outcome(&self) -> Result<Outcome, String> {
        let name = self.name();
        let points =
            analysis::relative(&self.readings, self.reference.current).map_err(|error| format!("{name}: {error}"))?;
        if points.is_empty() {
            return Err(format!("{name}: no swept readings"));
        }
        let optimum = analysis::crossing(&points);
        let Some(convergence) = &self.convergence else {
            // A sign check asks only that Re z changes sign between its two counts.
            let mut verdict = match &optimum {
                Ok(_) => Verdict::Pass,
                Err(why) => Verdict::Fail(why.clone()),
            };
            if self.listed.is_some() {
                verdict = verdict.listed();
            }
            return Ok(Outcome {
                depth_db: analysis::depth_db(&points),
                points,
                optimum,
                convergence_db: None,
                verdict,
            });
        };
        let fingers = convergence.fingers;
        let swept = self
            .readings
            .iter()
            .find(|reading| reading.fingers == fingers)
            .ok_or_else(|| format!("{name}: no swept reading at the convergence point, {fingers} fingers"))?;
        let convergence_db = analysis::convergence_db(swept.current, convergence.current);
        let mut verdict = match &optimum {
            Err(why) => Verdict::Undecided(why.clone()),
            Ok(optimum) if self.form.binding() => {
                let other = self
                    .other_prediction
                    .ok_or_else(|| format!("{name}: the binding form has no other stage's prediction"))?;
                match analysis::counts(self.prediction, other)
                    .and_then(|()| analysis::prove(*optimum, self.prediction, other))
                {
                    Ok(()) => Verdict::Pass,
                    Err(why) => Verdict::Fail(why),
                }
            }
            Ok(_) => Verdict::Diagnostic,
        };
        if self.listed.is_some() {
            verdict = verdict.listed();
        }
        if let Err(why) = analysis::judge_convergence(convergence_db) {
            verdict = Verdict::Unconverged(format!("{why} (without it: {verdict})"));
        }
        Ok(Outcome {
            depth_db: analysis::depth_db(&points),
            points,
            optimum,
            convergence_db: Some(convergence_db),
            verdict,
        })
    }
}

/// The readings of a whole study, as the results file keeps them.
#[derive(Clone, Debug, PartialEq)]
pub struct Study {
    pub sweeps: Vec<Swept>,
    pub runs: usize,
    pub jobs: usize,
    pub wall_seconds: f64,
    pub command: String,
}

fn quoted(text: &str) -> String {
    toml::Value::String(text.to_string()).to_string()
}

impl Study {
    pub fn to_toml(&self) -> String {
        let mut text = String::new();
        writeln!(
            text,
            "# Written by `diode-mirror-sizer n-sweep`. Each reading is the peak common-mode IM2\n\
             # current into nodes A and B in A, as cos and -sin parts from the record's start, and\n\
             # node A's mean in V."
        )
        .unwrap();
        writeln!(text, "command = {}", quoted(&self.command)).unwrap();
        writeln!(text, "runs = {}", self.runs).unwrap();
        writeln!(text, "jobs = {}", self.jobs).unwrap();
        writeln!(text, "wall_seconds = {:.1}", self.wall_seconds).unwrap();
        let reading = |text: &mut String, prefix: &str, reading: &Reading| {
            writeln!(text, "{prefix}fingers = {}", reading.fingers).unwrap();
            writeln!(text, "{prefix}re = {:e}", reading.current.re).unwrap();
            writeln!(text, "{prefix}im = {:e}", reading.current.im).unwrap();
            writeln!(text, "{prefix}node_a_mean = {:e}", reading.node_a_mean).unwrap();
        };
        for sweep in &self.sweeps {
            writeln!(text, "\n[[sweep]]").unwrap();
            writeln!(text, "stage = \"{}\"", sweep.stage.name()).unwrap();
            writeln!(text, "form = \"{}\"", sweep.form.name()).unwrap();
            writeln!(text, "corner = {}", quoted(&sweep.corner)).unwrap();
            writeln!(text, "prediction = {:e}", sweep.prediction).unwrap();
            if let Some(other) = sweep.other_prediction {
                writeln!(text, "other_prediction = {other:e}").unwrap();
            }
            if let Some(why) = &sweep.listed {
                writeln!(text, "listed = {}", quoted(why)).unwrap();
            }
            match &sweep.convergence {
                Some(convergence) => reading(&mut text, "convergence_", convergence),
                None => writeln!(text, "sign_check = true").unwrap(),
            }
            for swept in std::iter::once(&sweep.reference).chain(&sweep.readings) {
                writeln!(text, "\n[[sweep.reading]]").unwrap();
                reading(&mut text, "", swept);
            }
        }
        text
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            std::fs::create_dir_all(folder).map_err(|error| format!("creating {}: {error}", folder.display()))?;
        }
        std::fs::write(path, self.to_toml()).map_err(|error| format!("writing {}: {error}", path.display()))
    }

    pub fn read(path: &Path) -> Result<Study, String> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            format!(
                "reading the N-sweep results {}: {error}; run `diode-mirror-sizer n-sweep` first",
                path.display()
            )
        })?;
        Study::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Study, String> {
        let table: toml::Table = text.parse().map_err(|error: toml::de::Error| error.to_string())?;
        let whole = |table: &toml::Table, place: &str, key: &str| -> Result<u32, String> {
            table
                .get(key)
                .and_then(|value| value.as_integer())
                .and_then(|count| u32::try_from(count).ok())
                .ok_or_else(|| format!("{place}: {key} is missing or not a whole number"))
        };
        let real = |table: &toml::Table, place: &str, key: &str| -> Result<f64, String> {
            table
                .get(key)
                .and_then(number)
                .filter(|value| value.is_finite())
                .ok_or_else(|| format!("{place}: {key} is missing or not a number"))
        };
        let text_of = |table: &toml::Table, place: &str, key: &str| -> Result<String, String> {
            table
                .get(key)
                .and_then(|value| value.as_str())
                .map(String::from)
                .ok_or_else(|| format!("{place}: {key} is missing or not text"))
        };
        let reading = |table: &toml::Table, place: &str, prefix: &str| -> Result<Reading, String> {
            let key = |name: &str| format!("{prefix}{name}");
            Ok(Reading {
                fingers: whole(table, place, &key("fingers"))?,
                current: Phasor {
                    re: real(table, place, &key("re"))?,
                    im: real(table, place, &key("im"))?,
                },
                node_a_mean: real(table, place, &key("node_a_mean"))?,
            })
        };

        let entries = table
            .get("sweep")
            .and_then(|value| value.as_array())
            .ok_or("no [[sweep]] tables")?;
        let mut sweeps = Vec::new();
        for (index, entry) in entries.iter().enumerate() {
            let entry = entry
                .as_table()
                .ok_or_else(|| format!("sweep {} is not a table", index + 1))?;
            let place = format!("sweep {}", index + 1);
            let stage = Stage::parse(&text_of(entry, &place, "stage")?).map_err(|error| format!("{place}: {error}"))?;
            let form = Form::parse(&text_of(entry, &place, "form")?).map_err(|error| format!("{place}: {error}"))?;
            let corner = text_of(entry, &place, "corner")?;
            let place = format!("sweep {} {} {corner}", stage.name(), form.name());
            let listed = match entry.get("listed") {
                Some(_) => Some(text_of(entry, &place, "listed")?),
                None => None,
            };
            let other_prediction = match entry.get("other_prediction") {
                Some(_) => Some(real(entry, &place, "other_prediction")?),
                None => None,
            };
            let mut readings = Vec::new();
            for item in entry
                .get("reading")
                .and_then(|value| value.as_array())
                .ok_or_else(|| format!("{place}: no [[sweep.reading]] tables"))?
            {
                let item = item
                    .as_table()
                    .ok_or_else(|| format!("{place}: a reading is not a table"))?;
                readings.push(reading(item, &place, "")?);
            }
            let position = readings
                .iter()
                .position(|reading| reading.fingers == 0)
                .ok_or_else(|| format!("{place}: no reading without M3a"))?;
            let reference = readings.remove(position);
            sweeps.push(Swept {
                prediction: real(entry, &place, "prediction")?,
                convergence: match entry.get("sign_check").map(|value| value.as_bool()) {
                    None => Some(reading(entry, &place, "convergence_")?),
                    Some(Some(true)) if !entry.contains_key("convergence_fingers") => None,
                    Some(Some(true)) => return Err(format!("{place}: a sign check holds a convergence reading")),
                    Some(_) => return Err(format!("{place}: sign_check is not true")),
                },
                stage,
                form,
                corner,
                other_prediction,
                listed,
                reference,
                readings,
            });
        }
        Ok(Study {
            sweeps,
            runs: whole(&table, "results", "runs")? as usize,
            jobs: whole(&table, "results", "jobs")? as usize,
            wall_seconds: real(&table, "results", "wall_seconds")?,
            command: text_of(&table, "results", "command")?,
        })
    }

    /// The printed table, one line a sweep.
    pub fn table(&self) -> Result<String, String> {
        let header = [
            "stage",
            "form",
            "corner",
            "prediction",
            "other prediction",
            "optimum",
            "distance",
            "depth dB",
            "convergence dB",
            "verdict",
        ];
        let mut rows = vec![header.map(String::from).to_vec()];
        for sweep in &self.sweeps {
            let outcome = sweep.outcome()?;
            rows.push(vec![
                sweep.stage.name().to_string(),
                sweep.form.name().to_string(),
                sweep.corner.clone(),
                format!("{:.3}", sweep.prediction),
                sweep.other_prediction.map_or("-".into(), |other| format!("{other:.3}")),
                outcome
                    .optimum
                    .as_ref()
                    .map_or("undecided".into(), |optimum| format!("{optimum:.3}")),
                outcome
                    .optimum
                    .as_ref()
                    .map_or("-".into(), |optimum| format!("{:+.3}", optimum - sweep.prediction)),
                format!("{:.1}", outcome.depth_db),
                outcome
                    .convergence_db
                    .map_or("-".into(), |difference| format!("{difference:+.2}")),
                outcome.verdict.to_string(),
            ]);
        }
        let columns = header.len();
        let widths: Vec<usize> = (0..columns)
            .map(|column| rows.iter().map(|row| row[column].len()).max().unwrap_or(0))
            .collect();
        let mut text = String::new();
        for row in &rows {
            let cells: Vec<String> = row
                .iter()
                .zip(&widths)
                .map(|(cell, width)| format!("{cell:<width$}"))
                .collect();
            writeln!(text, "{}", cells.join("  ").trim_end()).unwrap();
        }
        Ok(text)
    }

    /// The sweeps whose verdict fails the command, each with its reason.
    pub fn failures(&self) -> Result<Vec<String>, String> {
        let mut failures = Vec::new();
        for sweep in &self.sweeps {
            let verdict = sweep.outcome()?.verdict;
            if verdict.fails() {
                failures.push(format!("{}: {verdict}", sweep.name()));
            }
        }
        Ok(failures)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reading(fingers: u32, re: f64, im: f64) -> Reading {
        Reading {
            fingers,
            current: Phasor { re, im },
            node_a_mean: 0.29,
        }
    }

    /// A tile lo_on sweep at tt whose Re z falls through zero at 16.25 fingers.
    fn swept(prediction: f64, other: f64, convergence: f64) -> Swept {
        let reference = Phasor { re: -3e-7, im: -2e-7 };
        let readings = (10..=22)
            .map(|fingers| {
                let re_z = (16.25 - fingers as f64) * 0.1;
                let z = Phasor { re: re_z, im: 0.05 };
                let current = Phasor {
                    re: z.re * reference.re - z.im * reference.im,
                    im: z.re * reference.im + z.im * reference.re,
                };
                reading(fingers, current.re, current.im)
            })
            .collect::<Vec<_>>();
        let at_sixteen = readings[6].current;
        Swept {
            stage: Stage::Tile,
            form: Form::Whole,
            corner: "tt".into(),
            prediction,
            other_prediction: Some(other),
            listed: None,
            reference: reading(0, reference.re, reference.im),
            readings,
            convergence: Some(reading(16, at_sixteen.re * convergence, at_sixteen.im * convergence)),
        }
    }

    /// The CI check of the same sweep at two counts only.
    fn sign_check(low: u32) -> Swept {
        let mut sweep = swept(16.02, 8.83, 1.0);
        sweep
            .readings
            .retain(|reading| (low..=low + 1).contains(&reading.fingers));
        sweep.convergence = None;
        sweep
    }

    fn study(sweeps: Vec<Swept>) -> Study {
        Study {
            sweeps,
            runs: 15,
            jobs: 8,
            wall_seconds: 123.4,
            command: "diode-mirror-sizer n-sweep --corners \"tt\"".into(),
        }
    }

    #[test]
    fn outcome_of_a_sweep() {
        let outcome = swept(15.99873, 8.259082, 1.0).outcome().unwrap();
        assert!((outcome.optimum.clone().unwrap() - 16.25).abs() < 1e-9);
        assert_eq!(outcome.verdict, Verdict::Pass);
        assert!(outcome.convergence_db.unwrap().abs() < 1e-9);
        let expected = 20.0 * 0.025f64.hypot(0.05).log10();
        assert!((outcome.depth_db - expected).abs() < 1e-9, "{}", outcome.depth_db);

        let far = swept(14.9, 8.259082, 1.0).outcome().unwrap();
        assert!(matches!(far.verdict, Verdict::Fail(_)), "{:?}", far.verdict);
        let mut listed = swept(14.9, 8.259082, 1.0);
        listed.listed = Some("the LO shifts node A".into());
        let verdict = listed.outcome().unwrap().verdict;
        assert!(verdict.to_string().starts_with("listed miss"), "{verdict}");
        assert!(!verdict.fails());
        listed.prediction = 16.0;
        assert_eq!(listed.outcome().unwrap().verdict, Verdict::ListedNowPasses);

        let unconverged = swept(15.99873, 8.259082, 1.07).outcome().unwrap();
        assert!(matches!(unconverged.verdict, Verdict::Unconverged(_)));

        // The misses list does not excuse a convergence failure
        let convergence = listed.convergence.as_mut().unwrap();
        convergence.current.re *= 1.07;
        convergence.current.im *= 1.07;
        assert!(listed.outcome().unwrap().verdict.fails());
    }

    #[test]
    fn corner_counts_only_with_predictions_three_fingers_apart() {
        // The optimum lies on its own prediction, but the other stage's lies 2.99 away.
        for (own, other) in [(16.25, 13.26), (16.25, 19.24)] {
            let verdict = swept(own, other, 1.0).outcome().unwrap().verdict;
            assert!(verdict.to_string().contains("finding 25"), "{verdict}");
            assert!(verdict.fails());
        }
        for (own, other) in [(16.25, 13.25), (16.25, 19.25)] {
            assert_eq!(swept(own, other, 1.0).outcome().unwrap().verdict, Verdict::Pass);
        }
    }

    #[test]
    fn null_at_the_other_equation_or_half_the_prediction_fails() {
        // The null sits at 16.25 fingers in both sweeps.
        let verdict = swept(32.5, 16.4, 1.0).outcome().unwrap().verdict;
        assert!(verdict.to_string().contains("finding 6"), "{verdict}");
        let verdict = swept(32.5, 60.0, 1.0).outcome().unwrap().verdict;
        let text = verdict.to_string();
        assert!(text.contains("the optimum 16.250 lies -16.250 fingers"), "{text}");
    }

    #[test]
    fn sign_check_needs_re_z_to_change_sign() {
        assert_eq!(sign_check(16).outcome().unwrap().verdict, Verdict::Pass);
        for low in [14, 17] {
            let verdict = sign_check(low).outcome().unwrap().verdict;
            assert!(verdict.to_string().contains("does not cross zero"), "{verdict}");
            assert!(verdict.fails());
        }
        let mut listed = sign_check(17);
        listed.listed = Some("the sizer lacks the load's terms".into());
        let verdict = listed.outcome().unwrap().verdict;
        assert!(
            !verdict.fails() && verdict.to_string().starts_with("listed miss"),
            "{verdict}"
        );
        let mut listed = sign_check(16);
        listed.listed = Some("the sizer lacks the load's terms".into());
        assert_eq!(listed.outcome().unwrap().verdict, Verdict::ListedNowPasses);
        assert_eq!(sign_check(16).outcome().unwrap().convergence_db, None);
    }

    #[test]
    fn diagnostic_forms_gate_nothing() {
        let mut sweep = swept(12.0, 8.0, 1.0);
        sweep.form = Form::LoDc;
        sweep.other_prediction = None;
        let outcome = sweep.outcome().unwrap();
        assert_eq!(outcome.verdict, Verdict::Diagnostic);
        assert!(!outcome.verdict.fails());
    }

    #[test]
    fn results_round_trip() {
        let mut listed = swept(15.99873, 8.259082, 1.01);
        listed.listed = Some("a \"quoted\" reason".into());
        let mut diagnostic = swept(16.23963, 8.0, 0.99);
        diagnostic.form = Form::LowOffset;
        diagnostic.other_prediction = None;
        let written = study(vec![listed, diagnostic, sign_check(16)]);
        let read = Study::parse(&written.to_toml()).unwrap();
        assert_eq!(read, written);
        assert!(read.table().unwrap().contains("low_offset"));
    }

    #[test]
    fn sign_check_marked_in_the_results() {
        let text = study(vec![sign_check(16)]).to_toml();
        assert!(text.contains("sign_check = true\n"));
        assert!(Study::parse(&text.replace("sign_check = true", "sign_check = 1")).is_err());
        let without = text.replace("sign_check = true\n", "");
        let error = Study::parse(&without).unwrap_err();
        assert!(error.contains("convergence_fingers is missing"), "{error}");
        let full = study(vec![swept(15.99873, 8.259082, 1.0)]).to_toml();
        let both = full.replacen("convergence_fingers", "sign_check = true\nconvergence_fingers", 1);
        assert!(Study::parse(&both).is_err());
    }

    #[test]
    fn garbled_results_refused() {
        let text = study(vec![swept(15.99873, 8.259082, 1.0)]).to_toml();
        let garbled = text.replacen("re = ", "re = x", 1);
        assert!(Study::parse(&garbled).is_err());
        let without_reference = text.replacen("fingers = 0\n", "fingers = 9\n", 1);
        let error = Study::parse(&without_reference).unwrap_err();
        assert!(error.contains("no reading without M3a"), "{error}");
        assert!(Study::parse("runs = 1\n").is_err());
    }

    #[test]
    fn failures_named() {
        let failing = study(vec![swept(15.99873, 8.259082, 1.0), swept(14.2, 8.259082, 1.0)]);
        let failures = failing.failures().unwrap();
        assert_eq!(failures.len(), 1);
        assert!(failures[0].starts_with("tile whole tt: fail:"), "{}", failures[0]);
    }

    #[test]
    fn misses_list_parses() {
        let text = "[[miss]]\nstage = \"tile\"\nform = \"lo_on\"\ncorner = \"tt\"\nwhy = \"the LO shifts node A\"\n";
        let misses = parse_misses(text).unwrap();
        assert_eq!(
            misses,
            [Miss {
                stage: Stage::Tile,
                form: Form::LoOn,
                corner: "tt".into(),
                why: "the LO shifts node A".into(),
            }]
        );
        assert!(parse_misses("").unwrap().is_empty());
        assert!(parse_misses(&text.replace("lo_on", "lo_off")).is_err());
        assert!(parse_misses(&text.replace("tile", "summed_drain").replace("lo_on", "lo_dc")).is_err());
        assert!(parse_misses(&text.replace("tile", "summed_drain").replace("lo_on", "whole")).is_ok());
        assert!(parse_misses(&text.replace("why = \"the LO shifts node A\"\n", "")).is_err());
        assert!(parse_misses("[[misses]]\nstage = \"tile\"\n").is_err());
    }

    #[test]
    fn forms_and_stages() {
        assert_eq!(Form::LoOn.im2_frequency(), 6e6);
        assert_eq!(Form::Whole.im2_frequency(), 6e6);
        assert!(Form::Whole.binding() && !Form::LoOn.binding());
        assert!(Stage::SummedDrain.runs(Form::Whole));
        assert_eq!(Form::LowOffset.im2_frequency(), 4e6);
        assert!(!Stage::SummedDrain.runs(Form::LoDc));
        assert_eq!(Stage::parse("summed_drain"), Ok(Stage::SummedDrain));
        assert!(Form::parse("lo").is_err());
    }
}
