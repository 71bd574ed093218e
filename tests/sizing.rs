use std::path::{Path, PathBuf};

use mirror_sizer::characterise::{self, Specification};
use mirror_sizer::sizing::bias::BIAS_TIME_CONSTANT;
use mirror_sizer::sizing::kit::ResistorTemperature;
use mirror_sizer::sizing::limits::Limits;
use mirror_sizer::sizing::model::LEAST_DAMPING;
use mirror_sizer::sizing::operating;
use mirror_sizer::sizing::record::Record;
use mirror_sizer::sizing::solve::{self, Bench, Core, Overrides, Sizer, Transconductor, MILLER_UNITS};
use mirror_sizer::sizing::solve::{CONSTANT_GM, MIRRORED, SWITCH_SHARE};
use mirror_sizer::spice::{Simulator, Table};
use mirror_sizer::testing::{fingerprint, row_figures, table_text, Reading, Replay, READINGS};

mod common;
use common::{limits, made, made_record, root, scratch, tool_without_ngspice, BARE_SIZING, CHARACTERISATION, SIZING};

fn tool(arguments: &[&str]) -> (bool, String) {
    let (success, _, stderr) = common::tool(arguments);
    (success, stderr)
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set"))
}

// LIMITS AND READINGS

/// The limits file cut to tt and ss_hot, which hold the lowest supply and the hottest corner.
const TWO_CORNERS: &str = "tests/cases/limits_tt_ss_hot.toml";
/// The same with the supply limit at 2.40 mA, where the replica needs more than one finger.
const TIGHT_SUPPLY: &str = "tests/cases/limits_tt_ss_hot_2v4ma.toml";

// Records that `diode-mirror-sizer size` wrote at the two corners from make's
// characterisation, each with its command in its first lines.
const RATIO_GIVEN: &str = "tests/cases/sizing_n6.toml";
const AUXILIARY_GIVEN: &str = "tests/cases/sizing_i2a_40ua.toml";
const TIGHT_SIZED: &str = "tests/cases/sizing_2v4ma.toml";
const TIGHT_REPLICA_GIVEN: &str = "tests/cases/sizing_2v4ma_replica.toml";

fn table(path: &Path) -> toml::Table {
    std::fs::read_to_string(path)
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()))
        .parse()
        .unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn committed(path: &str) -> Record {
    Record::read(&root().join(path)).unwrap()
}

/// The committed two-corner limits still say what the signoff limits say.
#[test]
fn committed_limits_follow_the_signoff_limits() {
    let mut expected = table(&limits());
    let corners = expected["corner"].as_array_mut().unwrap();
    corners.retain(|corner| matches!(corner["name"].as_str(), Some("tt") | Some("ss_hot")));
    assert_eq!(table(&root().join(TWO_CORNERS)), expected, "{TWO_CORNERS}");

    let text = std::fs::read_to_string(root().join(TWO_CORNERS)).unwrap();
    assert_eq!(text.matches("max = 2.5").count(), 1);
    let tight: toml::Table = text.replace("max = 2.5", "max = 2.4").parse().unwrap();
    assert_eq!(table(&root().join(TIGHT_SUPPLY)), tight, "{TIGHT_SUPPLY}");
}

/// The sizer's first pass on make's fits at the two corners, which runs no ngspice.
fn first_pass(overrides: &Overrides) -> (Core, Transconductor) {
    let limits_path = root().join(TWO_CORNERS);
    let specification = Specification::read(&limits_path).unwrap();
    let library = specification.library().unwrap();
    let fits = solve::read_fits(&specification, &made(CHARACTERISATION)).unwrap();
    let design = specification.corner(solve::DESIGN_CORNER).unwrap();
    let sizer = Sizer {
        fits: &fits,
        limits: Limits::read(&limits_path).unwrap(),
        body: ResistorTemperature::read(&pdk_root(), &library, &design.process).unwrap(),
        bench: Bench {
            specification: &specification,
            simulator: common::no_ngspice(),
            folder: PathBuf::from("/nonexistent"),
            pdk_root: pdk_root(),
            jobs: 1,
        },
    };
    let core = sizer.core(overrides).unwrap_or_else(|error| panic!("{error}"));
    let design_fits = fits
        .iter()
        .find(|fits| fits.corner.name == solve::DESIGN_CORNER)
        .unwrap();
    let side = Transconductor::evaluate(design_fits, &core, design.vdd).unwrap();
    (core, side)
}

/// The record keeps seven digits.
fn same(recorded: f64, value: f64) -> bool {
    (recorded / value - 1.0).abs() < 1e-6
}

// THE SIZED POINT

#[test]
fn sizes_the_tile_from_the_fits() {
    let record = made_record(SIZING);
    let corners = Specification::read(&limits()).unwrap().corners.len();
    let point = &record.point;
    assert!(point.overrides.is_empty());
    let sizing = record.sizing().unwrap();
    assert_eq!(point.ratio, sizing.mirror_ratio());
    assert!(point.refined, "{point:?}");
    assert!((point.ratio_offset - point.ratio).abs() < 0.01, "{point:?}");
    assert!((point.ratio_eq19 - point.ratio).abs() < 0.5, "{point:?}");
    assert!((point.ratio_eq9 - point.ratio).abs() < 0.5, "{point:?}");
    // the record keeps seven digits
    assert!(
        (point.ratio_eq7 / (point.ratio_eq9 / 2.0) - 1.0).abs() < 1e-6,
        "{point:?}"
    );
    assert_eq!(record.corners.len(), corners);
    for corner in &record.corners {
        assert!(corner.switch_current >= SWITCH_SHARE * point.main_current, "{corner:?}");
        assert!(corner.bandwidth >= 30e6, "{corner:?}");
        assert!(
            (corner.gain_db - corner.half_load_gain_db - 6.0206).abs() < 1e-3,
            "{corner:?}"
        );
    }
    for item in &record.headroom {
        assert!(item.spare() >= 0.05, "{item:?}");
        assert_eq!(item.vdd, 1.62);
    }

    // C_N, the pole rule and its second simulation
    let miller = &record.miller;
    assert_eq!(miller.units, MILLER_UNITS, "{miller:?}");
    assert!(miller.pole_check <= 0.01, "{miller:?}");
    assert_eq!(record.stability.len(), corners * 2 * 2);
    assert!(
        record.stability.iter().all(|row| row.damping >= LEAST_DAMPING),
        "{:?}",
        record.stability
    );

    // Bias network, replica and study
    let bias = &record.bias;
    assert!(bias.kept == MIRRORED || bias.kept == CONSTANT_GM, "{bias:?}");
    assert!(record.gates.iter().all(|time| time.time_constant <= BIAS_TIME_CONSTANT));
    assert_eq!(record.study.len(), corners * 2);
    for corner in &record.corners {
        assert!(
            corner.spread_supply <= 2.5e-3 && corner.spread_gain_db >= 13.5,
            "{corner:?}"
        );
        assert!(corner.supply_current > 2.0 * point.main_current, "{corner:?}");
        assert!(corner.gamma > 0.5 && corner.noise_stage > 0.0, "{corner:?}");
    }
}

#[test]
fn views_and_report_come_from_the_record() {
    let output = made(SIZING);
    let record = made_record(SIZING);
    let folder = scratch("sizing-views");
    for (view, cell, file) in [
        ("gds", "mirror_array", "mirror_array.gds"),
        ("netlist", "mirror_array", "mirror_array.spice"),
        ("gds", "switching_quad", "switching_quad.gds"),
        ("netlist", "switching_quad", "switching_quad.spice"),
    ] {
        let target = folder.join(file);
        let (success, stderr) = tool(&[
            view,
            cell,
            "--sizing",
            output.to_str().unwrap(),
            target.to_str().unwrap(),
        ]);
        assert!(success, "{stderr}");
        assert!(target.is_file());
    }
    let netlist = std::fs::read_to_string(folder.join("mirror_array.spice")).unwrap();
    let fingers = record.device("M3a").unwrap().fingers as usize;
    assert_eq!(netlist.matches("XM3a_").count(), fingers);

    let report = folder.join("sizing.rst");
    let (success, stderr) = tool(&[
        "sizing-report",
        "--sizing",
        output.to_str().unwrap(),
        report.to_str().unwrap(),
    ]);
    assert!(success, "{stderr}");
    let text = std::fs::read_to_string(report).unwrap();
    for heading in [
        "Operating point",
        "Devices",
        "Headroom",
        "Predicted figures",
        "I_sw (mA)",
        "ss_hot",
        "C_N and the pole rule",
        "Bias network",
        "Bias study",
        "Noise-factor penalty",
    ] {
        assert!(text.contains(heading), "{heading}");
    }
}

#[test]
fn overrides_pass_the_same_constraints() {
    let record = committed(RATIO_GIVEN);
    assert_eq!(record.point.ratio, 6.0);
    assert_eq!(record.point.overrides, ["--n"]);
    assert!((record.point.ratio_eq19 - 6.0).abs() < 1e-6);

    let record = committed(AUXILIARY_GIVEN);
    assert_eq!(record.point.auxiliary_current, 4e-5);
    assert_eq!(record.point.overrides, ["--i2a"]);
    assert!(
        (record.point.ratio - record.point.ratio_eq19).abs() <= 0.5,
        "{:?}",
        record.point
    );
}

/// A given point stands as given, so the sizer's first pass today must give the
/// committed records' currents and counts.
#[test]
fn overrides_readings_match_the_first_pass() {
    let diode = |record: &Record| record.device("M5a").unwrap().fingers;
    for (path, overrides) in [
        (
            RATIO_GIVEN,
            Overrides {
                ratio: Some(6.0),
                ..Overrides::default()
            },
        ),
        (
            AUXILIARY_GIVEN,
            Overrides {
                auxiliary_current: Some(4e-5),
                ..Overrides::default()
            },
        ),
    ] {
        let record = committed(path);
        let (core, side) = first_pass(&overrides);
        let point = &record.point;
        assert!(!point.refined, "{path}");
        assert_eq!(core.diode_fingers, diode(&record), "{path}");
        assert_eq!(core.mirror_fingers, record.device("M3a").unwrap().fingers, "{path}");
        assert_eq!(core.main_fingers, record.device("M1").unwrap().fingers, "{path}");
        assert_eq!(core.auxiliary_fingers, record.device("M1a").unwrap().fingers, "{path}");
        assert!(same(point.main_current, core.main_current), "{path}: {core:?}");
        assert!(
            same(point.auxiliary_current, core.auxiliary_current),
            "{path}: {core:?}"
        );
        assert!(same(point.node_a, core.node_a), "{path}: {core:?}");
        assert!(same(point.ratio_eq19, side.ratio_eq19(&core)), "{path}: {core:?}");
    }
}

#[test]
fn miller_count_given_is_recorded() {
    let record = made_record(BARE_SIZING);
    assert_eq!(record.miller.units, 0);
    assert_eq!(record.point.overrides, ["--cn"]);
    refused("word-miller", &["--cn", "two"], "--cn two is not a whole number");
}

/// With the supply limit at 2.40 mA the replica needs more than one finger, and one fewer is refused.
#[test]
fn replica_one_step_too_small_refused() {
    let sized = committed(TIGHT_SIZED);
    assert!(sized.point.overrides.is_empty());
    let fingers = sized.bias.replica_fingers;
    assert!(fingers >= 2, "{fingers}");
    let given = committed(TIGHT_REPLICA_GIVEN);
    assert_eq!(given.point.overrides, ["--replica"]);
    assert_eq!(given.bias.replica_fingers, fingers);

    // The replica needs the refined core and the nominal chain's gm/Id, which are ngspice runs of their own
    let smaller = (fingers - 1).to_string();
    let (success, stderr, folder) = size(TIGHT_SUPPLY, "replica-small", &["--replica", &smaller]);
    assert!(!success && !folder.join("mixer.toml").exists(), "{stderr}");
    assert!(
        stderr.contains(&format!("replica: with {smaller} fingers")) && stderr.contains("supply current"),
        "{stderr}"
    );
}

// SECOND SIMULATION

/// compare-bias on make's record. The currents of its operating-point deck come from the
/// committed reading of the deck, which a stand-in for ngspice leaves in the run folder, or
/// from ngspice under READINGS=write. The deck holds no recorded current, so a record with
/// one changed runs the same deck.
#[test]
fn recorded_bias_against_ngspice() {
    let output = made(SIZING);
    let folder = scratch("sizing-bias");
    let limits = root().join(TWO_CORNERS);
    let specification = Specification::read(&limits).unwrap();
    let library = specification.library().unwrap();
    let record = made_record(SIZING);
    let deck = operating::deck(&record, &specification, &library).unwrap();
    let path = root().join(READINGS).join("sizing-recorded-bias.toml");
    let reading = Reading::get(&path, &fingerprint(&deck, &library), "--test sizing", || {
        let run = folder.join("ngspice");
        operating::compare(&record, &specification, &Simulator::default(), &run)?;
        let table = Table::read(&run.join("bias.dat")).map_err(|error| error.to_string())?;
        let mut figures = toml::Table::new();
        figures.insert("bias".into(), toml::Value::Table(row_figures(&table)?));
        Ok(figures)
    })
    .unwrap_or_else(|error| panic!("{error}"));
    let stand_in = Replay::new(
        "sizing-bias",
        &[("bias.dat", table_text(&reading.row("bias").unwrap()))],
    );

    let run_folder = folder.join("run");
    let run = |record: &Path| {
        let list = [
            "compare-bias",
            "--limits",
            limits.to_str().unwrap(),
            "--sizing",
            record.to_str().unwrap(),
            "--folder",
            run_folder.to_str().unwrap(),
        ];
        let result = common::tool_on(&list, stand_in.program());
        assert_eq!(std::fs::read_to_string(run_folder.join("deck.sp")).unwrap(), deck);
        result
    };
    let (success, stdout, stderr) = run(&output);
    assert!(success && stdout.contains("bias check: pass"), "{stdout}{stderr}");

    // The mirror's current doubled in the record is caught
    let mut record = record;
    for device in record.devices.iter_mut().filter(|device| device.name == "M3a") {
        device.id *= 2.0;
    }
    let doubled = folder.join("doubled.toml");
    record.write(&doubled).unwrap();
    let (success, stdout, stderr) = run(&doubled);
    assert!(!success, "{stdout}");
    assert!(
        stdout.contains("M3a: recorded") && stderr.contains("1 recorded drain currents"),
        "{stdout}{stderr}"
    );
}

// CONSTRAINTS

/// The arguments of `size` into a scratch folder, with a stale record planted there first.
fn size_arguments(limits: &str, sweeps: &Path, name: &str, extra: &[&str]) -> (Vec<String>, common::Scratch) {
    let folder = scratch(&format!("sizing-{name}"));
    let output = folder.join("mixer.toml");
    std::fs::write(&output, "stale").unwrap();
    let mut arguments: Vec<String> = vec![
        "size".into(),
        "--limits".into(),
        root().join(limits).to_str().unwrap().into(),
        "--sweeps".into(),
        sweeps.to_str().unwrap().into(),
        "--output".into(),
        output.to_str().unwrap().into(),
    ];
    arguments.extend(extra.iter().map(|argument| argument.to_string()));
    (arguments, folder)
}

/// `size` at the two corners on make's fits.
fn size(limits: &str, name: &str, extra: &[&str]) -> (bool, String, common::Scratch) {
    let (arguments, folder) = size_arguments(limits, &made(CHARACTERISATION), name, extra);
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    let (success, _, stderr) = common::tool(&arguments);
    (success, stderr, folder)
}

/// A point refused before any ngspice run, leaving no record.
fn refused_on(sweeps: &Path, name: &str, extra: &[&str], says: &str) {
    let (arguments, folder) = size_arguments(TWO_CORNERS, sweeps, name, extra);
    let output = folder.join("mixer.toml");
    let arguments: Vec<&str> = arguments.iter().map(String::as_str).collect();
    let (success, _, stderr) = tool_without_ngspice(&arguments);
    assert!(!success, "{extra:?} was accepted");
    assert!(stderr.contains(says), "{extra:?}: {stderr}");
    assert!(!output.exists(), "{extra:?} left a record");
}

fn refused(name: &str, extra: &[&str], says: &str) {
    refused_on(&made(CHARACTERISATION), name, extra, says);
}

#[test]
fn finding_4_point_refused_for_its_switch_current() {
    refused(
        "finding4",
        &["--n", "12", "--i2a", "1e-4", "--i1", "8e-4"],
        "refused: switch current: at tt",
    );
}

#[test]
fn large_main_current_refused_for_headroom() {
    refused("headroom", &["--i1", "8e-3"], "refused: R_L headroom: at ");
}

#[test]
fn large_main_current_refused_for_supply() {
    // The supply is judged on the core that the first small-signal pass refines, which is an ngspice run
    let (success, stderr, folder) = size(TWO_CORNERS, "supply", &["--i1", "1.3e-3"]);
    assert!(!success, "--i1 1.3e-3 was accepted");
    assert!(stderr.contains("refused: supply current: at ss_hot"), "{stderr}");
    assert!(!folder.join("mixer.toml").exists(), "--i1 1.3e-3 left a record");
}

#[test]
fn bad_overrides_refused() {
    refused(
        "half",
        &["--n", "7.5"],
        "--n 7.5: the mirror array draws N in whole numbers",
    );
    refused("negative", &["--n", "-3"], "--n -3 is not positive");
    refused("zero", &["--i1", "0"], "--i1 0 is not positive");
    refused("word", &["--i2a", "some"], "--i2a some is not a number");
    refused("no-jobs", &["-j", "0"], "-j 0 is not a positive count");
    refused("word-jobs", &["-j", "two"], "-j two is not a positive count");
}

// BAD FITS

fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

#[test]
fn garbled_or_missing_fits_refused() {
    let folder = scratch("sizing-fits");
    let garbled = folder.join("fits");
    let characterisation = made(CHARACTERISATION);
    for corner in ["tt", "ss_hot"] {
        copy_folder(&characterisation.join(corner), &garbled.join(corner));
    }
    std::fs::copy(characterisation.join("summary.toml"), garbled.join("summary.toml")).unwrap();
    let sweep = garbled.join("ss_hot").join("pfet_01v8_w1_l0.15.dat");
    let text = std::fs::read_to_string(&sweep).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[500] = " 4.99e-01 nonsense 1.0e-06";
    std::fs::write(&sweep, lines.join("\n")).unwrap();
    refused_on(&garbled, "garbled-run", &[], "pfet_01v8_w1_l0.15.dat");

    std::fs::remove_file(&sweep).unwrap();
    refused_on(&garbled, "missing-run", &[], "no sweep");

    std::fs::remove_file(garbled.join("summary.toml")).unwrap();
    refused_on(&garbled, "unfinished-run", &[], "the characterisation has not finished");
}

#[test]
fn garbled_limits_refused() {
    let folder = scratch("sizing-limits");
    let text = std::fs::read_to_string(limits()).unwrap();
    let path = folder.join("limits.toml");
    std::fs::write(&path, text.replace("unit = \"mA\"", "unit = \"A\"")).unwrap();
    let error = Limits::read(&path).unwrap_err();
    assert!(error.contains("row supply_current is in A"), "{error}");
    std::fs::write(&path, text.replace("name = \"iip3\"", "name = \"third\"")).unwrap();
    assert!(Limits::read(&path).unwrap_err().contains("no [[spec]] row iip3"));
    let read = Limits::read(&limits()).unwrap();
    assert_eq!(
        (read.gain_db, read.supply_current, read.bandwidth),
        (12.0, 2.5e-3, 20e6)
    );
}

// RESISTOR CARD

#[test]
fn kit_card_gives_the_body_coefficients() {
    let library = pdk_root().join(characterise::LIBRARY);
    let body = ResistorTemperature::read(&pdk_root(), &library, "tt").unwrap();
    // tc1 = -1.47e-3 - 5e-7 x 2000 Ohm a square
    assert!((body.tc1 + 2.47e-3).abs() < 1e-12, "{body:?}");
    assert_eq!((body.tc2, body.tnom), (2.7e-6, 25.0));
    assert!(body.factor(-40.0) > 1.17 && body.factor(125.0) < 0.79);
}

#[test]
fn garbled_card_refused() {
    let fake = scratch("sizing-card");
    let models = fake.join(mirror_sizer::sizing::kit::RESISTOR_MODELS);
    std::fs::create_dir_all(models.parent().unwrap()).unwrap();
    let library = fake.join("sky130.lib.spice");
    std::fs::write(&library, ".lib tt\n.param corner_factor=1\n.endl tt\n").unwrap();
    let card = |body: &str| {
        std::fs::write(
            &models,
            format!(".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n{body}\n.ends sky130_fd_pr__res_xhigh_po\n"),
        )
        .unwrap();
        ResistorTemperature::read(&fake, &library, "tt")
    };
    assert!(card(".model resbody r tc1 = -2e-3 tc2 = 1e-6 tnom = 25").is_ok());
    assert!(card(".model resbody r tc1 = {-1e-3-5e-7*sw_rs} tc2 = 1e-6 tnom = 25")
        .unwrap_err()
        .contains("unknown parameter"));
    assert!(card(".model resbody r tc1 = -2e-3 tnom = 25")
        .unwrap_err()
        .contains("no tc2"));
    assert!(card(".model reshead r tc1 = -2e-3")
        .unwrap_err()
        .contains("no .model resbody"));
    assert!(ResistorTemperature::read(&fake, &library, "ss")
        .unwrap_err()
        .contains("no section ss"));
}

// RECORD

#[test]
fn garbled_record_refused_by_the_views() {
    let folder = scratch("sizing-record");
    let text = std::fs::read_to_string(root().join("tests/cases/sizing.toml")).unwrap();
    let output = folder.join("mirror_array.gds");
    for (from, to, says) in [
        (
            "fingers = 16",
            "fingers = \"many\"",
            "device M3a: fingers is not a positive whole number",
        ),
        ("name = \"M5a\"", "name = \"M7a\"", "the record needs one device M5a"),
        (
            "rl_segments = 2",
            "rl_segments = 0",
            "load: rl_segments is not a positive whole number",
        ),
        ("rl_sigma = ", "rl_sigma = -", "load: rl_sigma = -"),
        ("[load]", "[loads]", "no [load] table"),
        ("[miller]", "[millers]", "no [miller] table"),
        (
            "cn_units = 1",
            "cn_units = -1",
            "miller: cn_units is not a whole number",
        ),
        (
            "kept = \"mirrored IREF\"",
            "kept = 3",
            "bias: kept is missing or not a name",
        ),
        (
            "\ndamping = ",
            "\ndamping = \"high\" #",
            "stability: damping is missing or not a number",
        ),
        (
            "scheme = \"mirrored IREF\"",
            "scheme = 7",
            "bias_study tt: scheme is missing or not a name",
        ),
    ] {
        assert!(text.contains(from), "{from}");
        let path = folder.join("mixer.toml");
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let (success, _, stderr) = tool_without_ngspice(&[
            "gds",
            "mirror_array",
            "--sizing",
            path.to_str().unwrap(),
            output.to_str().unwrap(),
        ]);
        assert!(!success && stderr.contains(says), "{to}: {stderr}");
        assert!(!output.exists());
    }
    let (success, _, stderr) = tool_without_ngspice(&[
        "netlist",
        "mirror_array",
        "--sizing",
        "/nonexistent/mixer.toml",
        "out.spice",
    ]);
    assert!(
        !success && stderr.contains("run `diode-mirror-sizer size` first"),
        "{stderr}"
    );
}

#[test]
fn record_reads_back_as_written() {
    let text = std::fs::read_to_string(root().join("tests/cases/sizing.toml")).unwrap();
    let record = Record::parse(&text).unwrap();
    assert_eq!(Record::parse(&record.to_toml()).unwrap(), record);
}
