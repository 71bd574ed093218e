use std::path::{Path, PathBuf};
use std::process::ExitCode;

use mirror_sizer::characterise::{self, Bias, GmComparison, Specification};
use mirror_sizer::comparisons::{self, BenchComparison};
use mirror_sizer::layout::{array, cells, gds};
use mirror_sizer::netlist::{self, Tile};
use mirror_sizer::nsweep::{self, Form, Selection, Stage, Study};
use mirror_sizer::results;
use mirror_sizer::sizing::bias::MONTE_CARLO_SAMPLES;
use mirror_sizer::sizing::kit::ResistorTemperature;
use mirror_sizer::sizing::limits::Limits;
use mirror_sizer::sizing::mismatch::{self as replica, SpreadComparison};
use mirror_sizer::sizing::operating::{self, BiasComparison};
use mirror_sizer::sizing::record::Record;
use mirror_sizer::sizing::report;
use mirror_sizer::sizing::solve::{self, Bench, Overrides, Sizer};
use mirror_sizer::sizing::Kind;
use mirror_sizer::spice::{Simulator, Slots};
use mirror_sizer::stability;

const USAGE: &str = "usage:
  diode-mirror-sizer gds|netlist mirror_array|switching_quad [--sizing FILE] OUTPUT
  diode-mirror-sizer netlist mixer|conventional [--sizing FILE] OUTPUT
  diode-mirror-sizer size [--n N] [--i1 A] [--i2a A] [--cn UNITS] [--replica FINGERS] [--limits FILE] [--sweeps DIR]
                          [--output FILE] [-j N]
  diode-mirror-sizer sizing-report [--sizing FILE] OUTPUT
  diode-mirror-sizer compare-bias [--limits FILE] [--sizing FILE] [--folder DIR]
  diode-mirror-sizer compare-replica [--limits FILE] [--sizing FILE] [--folder DIR]
  diode-mirror-sizer compare-benches [--limits FILE] [--sizing FILE] [--netlist FILE] [--values FILE] [--folder DIR]
  diode-mirror-sizer schematic-report [--table FILE] [--values FILE] OUTPUT
  diode-mirror-sizer characterise [-j N] [--limits FILE] [--output DIR]
  diode-mirror-sizer taylor --corner C --device nfet_01v8|pfet_01v8 --width W --length L --vds V (--vgs V | --id A)
                            [--limits FILE] [--sweeps DIR]
  diode-mirror-sizer compare-gm [--limits FILE] [--sweeps DIR]
  diode-mirror-sizer report [--limits FILE] [--sweeps DIR] OUTPUT
  diode-mirror-sizer n-sweep [--sizing FILE] [--limits FILE] [--folder DIR] [--corners C,...] [--stages S,...]
                             [--forms F,...] [-j N] [--misses FILE] [--results FILE]
  diode-mirror-sizer n-sweep-sign (the options of n-sweep)
  diode-mirror-sizer n-sweep-report [--results FILE] OUTPUT
  diode-mirror-sizer stability RECORD
  diode-mirror-sizer stability-bench [--limits FILE] [--netlist FILE] [--folder DIR] [-j N]";

const LIMITS: &str = "signoff/mixer.limits.toml";
const SWEEPS: &str = "build/characterisation";
const RECORD: &str = "build/sizing/mixer.toml";
const BIAS_RUN: &str = "build/sizing/bias";
const REPLICA_RUN: &str = "build/sizing/replica";
const MIXER_NETLIST: &str = "build/netlist/mixer.spice";
const VALUES: &str = "build/signoff/mixer/spec/values.csv";
const BENCH_RUN: &str = "build/comparisons";
const TABLE: &str = "build/signoff/mixer/spec/table.md";
const N_SWEEP_RUN: &str = "build/n_sweep";
const N_SWEEP_RESULTS: &str = "build/n_sweep/results.toml";
const STABILITY_BENCH: &str = "benches/stability.sp";
const STABILITY_RUN: &str = "build/stability";

/// `--name value` pairs and the bare words left over.
struct Options {
    pairs: Vec<(String, String)>,
    words: Vec<String>,
}

impl Options {
    fn parse(arguments: &[String], names: &[&str]) -> Result<Options, String> {
        let mut pairs = Vec::new();
        let mut words = Vec::new();
        let mut rest = arguments.iter();
        while let Some(argument) = rest.next() {
            if argument.starts_with('-') {
                if !names.contains(&argument.as_str()) {
                    return Err(format!("unknown option {argument}\n{USAGE}"));
                }
                let value = rest.next().ok_or(format!("{argument} needs a value\n{USAGE}"))?;
                if pairs.iter().any(|(name, _)| name == argument) {
                    return Err(format!("{argument} is given twice"));
                }
                pairs.push((argument.clone(), value.clone()));
            } else {
                words.push(argument.clone());
            }
        }
        Ok(Options { pairs, words })
    }

    fn get(&self, name: &str) -> Option<&str> {
        self.pairs
            .iter()
            .find(|(key, _)| key == name)
            .map(|(_, value)| value.as_str())
    }

    fn path(&self, name: &str, default: &str) -> PathBuf {
        PathBuf::from(self.get(name).unwrap_or(default))
    }

    fn count(&self, name: &str) -> Result<Option<u32>, String> {
        self.get(name)
            .map(|text| {
                text.parse::<u32>()
                    .map_err(|_| format!("{name} {text} is not a whole number"))
            })
            .transpose()
    }

    fn number(&self, name: &str) -> Result<Option<f64>, String> {
        self.get(name)
            .map(|text| {
                text.parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or(format!("{name} {text} is not a number"))
            })
            .transpose()
    }

    fn required(&self, name: &str) -> Result<f64, String> {
        self.number(name)?.ok_or(format!("{name} is required\n{USAGE}"))
    }

    /// The names of a comma-separated list.
    fn list(&self, name: &str) -> Option<Vec<String>> {
        self.get(name)
            .map(|text| text.split(',').map(|item| item.trim().to_string()).collect())
    }

    /// -j, one job a core by default.
    fn jobs(&self) -> Result<usize, String> {
        match self.get("-j") {
            Some(text) => text
                .parse::<usize>()
                .ok()
                .filter(|&count| count > 0)
                .ok_or(format!("-j {text} is not a positive count")),
            None => Ok(cores()),
        }
    }
}

fn cores() -> usize {
    std::thread::available_parallelism().map_or(1, |count| count.get())
}

fn view(view: &str, arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--sizing"])?;
    let [cell, output] = &options.words[..] else {
        return Err(USAGE.into());
    };
    let output = Path::new(output);
    let record = Record::read(&options.path("--sizing", RECORD))?;
    if view == "netlist" && (cell == "mixer" || cell == "conventional") {
        let tile = if cell == "mixer" {
            Tile::Mixer
        } else {
            Tile::Conventional
        };
        let text = netlist::tile(&record, tile)?;
        return std::fs::write(output, text).map_err(|error| format!("writing {}: {error}", output.display()));
    }
    let sizing = record.sizing().map_err(|error| error.to_string())?;
    let (spec, text) = match cell.as_str() {
        "mirror_array" => (cells::mirror(&sizing), netlist::mirror_array(&sizing)),
        "switching_quad" => (cells::quad(&sizing), netlist::switching_quad(&sizing)),
        other => return Err(format!("no cell {other}\n{USAGE}")),
    };
    match view {
        "gds" => {
            let drawn = array::draw(&spec.map_err(|error| error.to_string())?)?;
            gds::write(&drawn, output)
        }
        "netlist" => {
            let text = text.map_err(|error| error.to_string())?;
            std::fs::write(output, text).map_err(|error| format!("writing {}: {error}", output.display()))
        }
        _ => Err(USAGE.into()),
    }
}

fn characterise(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["-j", "--limits", "--output"])?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let cores = cores();
    let jobs = options.jobs()?;
    let output = options.path("--output", SWEEPS);
    let report = |line: &str| eprintln!("{line}");
    let summary = characterise::characterise(
        &options.path("--limits", LIMITS),
        &output,
        jobs,
        cores,
        &Simulator::default(),
        &report,
    )?;
    eprintln!(
        "characterise: {} corners in {:.1} s on {} jobs, into {}",
        summary.corners.len(),
        summary.wall_seconds,
        summary.jobs,
        output.display()
    );
    Ok(())
}

fn taylor(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(
        arguments,
        &[
            "--corner", "--device", "--width", "--length", "--vds", "--vgs", "--id", "--limits", "--sweeps",
        ],
    )?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let specification = Specification::read(&options.path("--limits", LIMITS))?;
    specification.library()?;
    let corner = specification.corner(
        options
            .get("--corner")
            .ok_or(format!("--corner is required\n{USAGE}"))?,
    )?;
    let kind = match options.get("--device") {
        Some("nfet_01v8") => Kind::Nfet,
        Some("pfet_01v8") => Kind::Pfet,
        Some(other) => return Err(format!("--device {other} is neither nfet_01v8 nor pfet_01v8")),
        None => return Err(format!("--device is required\n{USAGE}")),
    };
    let finger = characterise::find_finger(
        &characterise::FINGERS,
        kind,
        options.required("--width")?,
        options.required("--length")?,
    )?;
    let bias = match (options.number("--vgs")?, options.number("--id")?) {
        (Some(vgs), None) => Bias::Vgs(vgs),
        (None, Some(id)) => Bias::Current(id),
        _ => return Err(format!("give one of --vgs and --id\n{USAGE}")),
    };
    let folder = options.path("--sweeps", SWEEPS).join(&corner.name);
    let fit = characterise::coefficients(&folder, &finger, options.required("--vds")?, bias)?;
    println!("vgs = {:.6e}", fit.vgs);
    println!("id = {:.6e}", fit.id);
    println!("gm = {:.6e}", fit.gm);
    println!("gm2 = {:.6e}", fit.gm2);
    println!("gm3 = {:.6e}", fit.gm3);
    Ok(())
}

fn compare_gm(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--limits", "--sweeps"])?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let comparisons = characterise::compare_gm(&options.path("--limits", LIMITS), &options.path("--sweeps", SWEEPS))?;
    let failures = print_judged(&comparisons, GmComparison::judge);
    if failures > 0 {
        return Err(format!(
            "{failures} fitted gm values are more than {}% from the operating point",
            characterise::GM_TOLERANCE * 100.0
        ));
    }
    println!("gm check: pass");
    Ok(())
}

/// Prints every comparison and counts those that fail.
fn print_judged<T: std::fmt::Display>(comparisons: &[T], judge: impl Fn(&T) -> Result<(), String>) -> usize {
    comparisons
        .iter()
        .filter(|comparison| {
            println!("{comparison}");
            judge(comparison).is_err()
        })
        .count()
}

fn report(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--limits", "--sweeps"])?;
    let [output] = &options.words[..] else {
        return Err(USAGE.into());
    };
    let text = characterise::report(&options.path("--limits", LIMITS), &options.path("--sweeps", SWEEPS))?;
    std::fs::write(output, text).map_err(|error| format!("writing {output}: {error}"))
}

fn size(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(
        arguments,
        &[
            "--n",
            "--i1",
            "--i2a",
            "--cn",
            "--replica",
            "--limits",
            "--sweeps",
            "--output",
            "-j",
        ],
    )?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let output = options.path("--output", RECORD);

    // Drop the old record first, so that a refused point leaves none behind.
    if output.exists() {
        std::fs::remove_file(&output).map_err(|error| format!("removing {}: {error}", output.display()))?;
    }

    let jobs = options.jobs()?;
    let overrides = Overrides {
        ratio: options.number("--n")?,
        main_current: options.number("--i1")?,
        auxiliary_current: options.number("--i2a")?,
        miller_units: options.count("--cn")?,
        replica_fingers: options.count("--replica")?,
    };
    let limits_path = options.path("--limits", LIMITS);
    let specification = Specification::read(&limits_path)?;
    let library = specification.library()?;
    let limits = Limits::read(&limits_path)?;
    let fits = solve::read_fits(&specification, &options.path("--sweeps", SWEEPS))?;
    let root = std::env::var_os("PDK_ROOT").ok_or("PDK_ROOT is not set")?;
    let design = specification.corner(solve::DESIGN_CORNER)?;
    let body = ResistorTemperature::read(Path::new(&root), &library, &design.process)?;
    let runs = output
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
        .unwrap_or(Path::new("."))
        .join("runs");
    let sizer = Sizer {
        fits: &fits,
        limits,
        body,
        bench: Bench {
            specification: &specification,
            simulator: Simulator::default(),
            folder: runs,
            pdk_root: PathBuf::from(&root),
            jobs,
        },
    };
    let record = sizer.size(&overrides).map_err(|error| format!("refused: {error}"))?;
    for tile in [Tile::Mixer, Tile::Conventional] {
        netlist::tile(&record, tile).map_err(|error| format!("refused: {} tile: {error}", tile.name()))?;
    }
    record.write(&output)?;
    let point = &record.point;
    eprintln!(
        "size: N = {}, I1 = {:.4} mA, I2a = {:.4} mA, I_sw = {:.4} mA, R_L = {} segments of {} um, C_L = {} units, C_N = {} units, replica {} fingers, {}, into {}",
        point.ratio,
        point.main_current * 1e3,
        point.auxiliary_current * 1e3,
        point.switch_current * 1e3,
        record.load.segments,
        record.load.length,
        record.load.capacitor_units,
        record.miller.units,
        record.bias.replica_fingers,
        record.bias.kept,
        output.display()
    );
    Ok(())
}

fn sizing_report(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--sizing"])?;
    let [output] = &options.words[..] else {
        return Err(USAGE.into());
    };
    let path = options.path("--sizing", RECORD);
    let text = report::sizing(&Record::read(&path)?, &path);
    std::fs::write(output, text).map_err(|error| format!("writing {output}: {error}"))
}

fn compare_bias(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--limits", "--sizing", "--folder"])?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let specification = Specification::read(&options.path("--limits", LIMITS))?;
    let record = Record::read(&options.path("--sizing", RECORD))?;
    let comparisons = operating::compare(
        &record,
        &specification,
        &Simulator::default(),
        &options.path("--folder", BIAS_RUN),
    )?;
    let failures = print_judged(&comparisons, BiasComparison::judge);
    if failures > 0 {
        return Err(format!(
            "{failures} recorded drain currents are more than {}% from ngspice at the recorded bias",
            operating::BIAS_TOLERANCE * 100.0
        ));
    }
    println!("bias check: pass");
    Ok(())
}

fn compare_replica(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--limits", "--sizing", "--folder"])?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let specification = Specification::read(&options.path("--limits", LIMITS))?;
    let record = Record::read(&options.path("--sizing", RECORD))?;
    let chain = record.bias_chain(&specification)?;
    let library = specification.library()?;
    let run = replica::monte_carlo(
        &chain,
        &library,
        MONTE_CARLO_SAMPLES,
        &Simulator::default(),
        &options.path("--folder", REPLICA_RUN),
        &Slots::cores(),
    )?;
    let comparison = SpreadComparison {
        predicted: record.bias.spread_side,
        simulated: run.relative,
    };
    println!(
        "replica: {} samples, M1 at {:.4} mA nominal, {:.4} mA mean, {:.4} to {:.4} mA",
        MONTE_CARLO_SAMPLES,
        run.nominal * 1e3,
        run.mean * 1e3,
        run.least * 1e3,
        run.greatest * 1e3
    );
    if print_judged(&[comparison], SpreadComparison::judge) > 0 {
        return Err(format!(
            "the predicted spread of M1's current is more than {}% from the Monte Carlo's",
            replica::SPREAD_TOLERANCE * 100.0
        ));
    }
    println!("replica check: pass");
    Ok(())
}

fn compare_benches(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(
        arguments,
        &["--limits", "--sizing", "--netlist", "--values", "--folder"],
    )?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let specification = Specification::read(&options.path("--limits", LIMITS))?;
    let record = Record::read(&options.path("--sizing", RECORD))?;
    let values = comparisons::read_values(&options.path("--values", VALUES))?;
    let netlist = std::fs::canonicalize(options.path("--netlist", MIXER_NETLIST))
        .map_err(|error| format!("reading the mixer netlist: {error}"))?;
    let comparisons = comparisons::compare(
        &values,
        &record,
        &specification,
        &netlist,
        &Simulator::default(),
        &options.path("--folder", BENCH_RUN),
    )?;
    let failures = print_judged(&comparisons, BenchComparison::judge);
    if failures > 0 {
        return Err(format!(
            "{failures} of the conversion bench's figures at tt are outside the tolerance of their second calculation"
        ));
    }
    println!("bench check: pass");
    Ok(())
}

fn schematic_report(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--table", "--values"])?;
    let [output] = &options.words[..] else {
        return Err(USAGE.into());
    };
    let read =
        |path: PathBuf| std::fs::read_to_string(&path).map_err(|error| format!("reading {}: {error}", path.display()));
    let text = results::report(
        &read(options.path("--table", TABLE))?,
        &read(options.path("--values", VALUES))?,
    )?;
    let output = Path::new(output);
    if let Some(folder) = output.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("creating {}: {error}", folder.display()))?;
    }
    std::fs::write(output, text).map_err(|error| format!("writing {}: {error}", output.display()))
}

fn n_sweep(arguments: &[String], sign_check: bool) -> Result<(), String> {
    let options = Options::parse(
        arguments,
        &[
            "--sizing",
            "--limits",
            "--folder",
            "--corners",
            "--stages",
            "--forms",
            "-j",
            "--misses",
            "--results",
        ],
    )?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let specification = Specification::read(&options.path("--limits", LIMITS))?;
    let library = specification.library()?;
    let selection = Selection {
        corners: options
            .list("--corners")
            .unwrap_or_else(|| specification.corners.iter().map(|corner| corner.name.clone()).collect()),
        stages: match options.list("--stages") {
            Some(names) => names.iter().map(|name| Stage::parse(name)).collect::<Result<_, _>>()?,
            None => Stage::ALL.to_vec(),
        },
        forms: match options.list("--forms") {
            Some(names) => names.iter().map(|name| Form::parse(name)).collect::<Result<_, _>>()?,
            None => Form::ALL.to_vec(),
        },
        sign_check,
    };
    let misses = match options.get("--misses") {
        Some(path) => nsweep::read_misses(Path::new(path))?,
        None => Vec::new(),
    };
    let jobs = options.jobs()?;
    selection.check(&specification)?;
    let record = Record::read(&options.path("--sizing", RECORD))?;
    let sweeps = nsweep::plan(&record, &specification, &selection, &misses)?;

    // Drop the old results first, so that a study that stops on an error leaves none to report.
    let results = options.path("--results", N_SWEEP_RESULTS);
    if results.exists() {
        std::fs::remove_file(&results).map_err(|error| format!("removing {}: {error}", results.display()))?;
    }

    let name = if sign_check {
        "diode-mirror-sizer n-sweep-sign"
    } else {
        "diode-mirror-sizer n-sweep"
    };
    let command = std::iter::once(name)
        .chain(arguments.iter().map(String::as_str))
        .collect::<Vec<_>>()
        .join(" ");
    let report = |line: &str| eprintln!("{line}");
    let study = nsweep::run(
        &sweeps,
        &library,
        &options.path("--folder", N_SWEEP_RUN),
        jobs,
        &Simulator::default(),
        &command,
        &report,
    )?;
    study.write(&results)?;
    print!("{}", study.table()?);
    println!(
        "n-sweep: {} transient runs in {:.1} s on {} jobs, readings in {}",
        study.runs,
        study.wall_seconds,
        study.jobs,
        results.display()
    );
    let failures = study.failures()?;
    if !failures.is_empty() {
        return Err(format!(
            "{} of {} sweeps fail:\n  {}",
            failures.len(),
            study.sweeps.len(),
            failures.join("\n  ")
        ));
    }
    println!("n-sweep: pass");
    Ok(())
}

fn n_sweep_report(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--results"])?;
    let [output] = &options.words[..] else {
        return Err(USAGE.into());
    };
    let output = Path::new(output);
    let results = options.path("--results", N_SWEEP_RESULTS);
    let study = Study::read(&results)?;
    let document = nsweep::report::document(&study, &results, output)?;
    let folder = output.parent().unwrap_or(Path::new(""));
    if !folder.as_os_str().is_empty() {
        std::fs::create_dir_all(folder).map_err(|error| format!("creating {}: {error}", folder.display()))?;
    }
    let write = |path: &Path, text: &str| {
        std::fs::write(path, text).map_err(|error| format!("writing {}: {error}", path.display()))
    };
    for (name, svg) in &document.plots {
        write(&folder.join(name), svg)?;
    }
    write(output, &document.text)
}

/// Prints the stability bench's figures for signoff, which judges them. A record that can't
/// be read prints none and fails the run.
fn stability_check(arguments: &[String]) -> Result<(), String> {
    let [record] = arguments else {
        return Err(USAGE.into());
    };
    let text = std::fs::read_to_string(record).map_err(|error| format!("reading {record}: {error}"))?;
    let reading = stability::check(&text).map_err(|error| format!("{record}: {error}"))?;
    for line in reading.lines() {
        println!("{line}");
    }
    for failure in reading.failures() {
        println!("stability: {failure}");
    }
    Ok(())
}

/// The stability bench at every corner outside signoff, for the planted fault's own check.
fn stability_bench(arguments: &[String]) -> Result<(), String> {
    let options = Options::parse(arguments, &["--limits", "--netlist", "--folder", "-j"])?;
    if !options.words.is_empty() {
        return Err(USAGE.into());
    }
    let specification = Specification::read(&options.path("--limits", LIMITS))?;
    let netlist = std::fs::canonicalize(options.path("--netlist", MIXER_NETLIST))
        .map_err(|error| format!("reading the mixer netlist: {error}"))?;
    let bench =
        std::fs::canonicalize(STABILITY_BENCH).map_err(|error| format!("reading {STABILITY_BENCH}: {error}"))?;
    let readings = stability::run_corners(
        &bench,
        &specification,
        &netlist,
        &Simulator::default(),
        &options.path("--folder", STABILITY_RUN),
        options.jobs()?,
    )?;
    let mut failures = Vec::new();
    for (corner, reading) in &readings {
        println!("{corner}: {}", reading.lines().join(", "));
        failures.extend(
            reading
                .failures()
                .into_iter()
                .map(|failure| format!("{corner}: {failure}")),
        );
    }
    if !failures.is_empty() {
        return Err(format!("stability bench: {}", failures.join("; ")));
    }
    println!("stability bench: pass");
    Ok(())
}

fn run(arguments: &[String]) -> Result<(), String> {
    match arguments {
        [command, rest @ ..] if command == "characterise" => characterise(rest),
        [command, rest @ ..] if command == "taylor" => taylor(rest),
        [command, rest @ ..] if command == "compare-gm" => compare_gm(rest),
        [command, rest @ ..] if command == "report" => report(rest),
        [command, rest @ ..] if command == "size" => size(rest),
        [command, rest @ ..] if command == "sizing-report" => sizing_report(rest),
        [command, rest @ ..] if command == "compare-bias" => compare_bias(rest),
        [command, rest @ ..] if command == "compare-replica" => compare_replica(rest),
        [command, rest @ ..] if command == "compare-benches" => compare_benches(rest),
        [command, rest @ ..] if command == "schematic-report" => schematic_report(rest),
        [command, rest @ ..] if command == "n-sweep" => n_sweep(rest, false),
        [command, rest @ ..] if command == "n-sweep-sign" => n_sweep(rest, true),
        [command, rest @ ..] if command == "n-sweep-report" => n_sweep_report(rest),
        [command, rest @ ..] if command == "stability" => stability_check(rest),
        [command, rest @ ..] if command == "stability-bench" => stability_bench(rest),
        [kind, rest @ ..] if kind == "gds" || kind == "netlist" => view(kind, rest),
        _ => Err(USAGE.into()),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("diode-mirror-sizer: {error}");
            ExitCode::FAILURE
        }
    }
}
