use std::path::{Path, PathBuf};

use mirror_sizer::characterise::{self, Finger, GmComparison, Measured, Specification, Sweeps, FINGERS};
use mirror_sizer::sizing::{Kind, CAPACITOR_UNIT, LOAD_LENGTHS, LOAD_WIDTH, RESISTOR_UNIT};
use mirror_sizer::spice::{Simulator, Table};
use mirror_sizer::taylor::Coefficients;

mod common;
use common::{assert_no_run, limits, made, no_ngspice, scratch, tool, tool_without_ngspice, Scratch, CHARACTERISATION};

const UNIT_NFET: &str = "nfet_01v8_w1_l0.15.dat";

/// The specification's limits file with its text edited, written beside the scratch data.
fn edited_limits(folder: &Path, edit: impl Fn(&mut toml::Table)) -> PathBuf {
    let mut table: toml::Table = std::fs::read_to_string(limits()).unwrap().parse().unwrap();
    edit(&mut table);
    let path = folder.join("limits.toml");
    std::fs::write(&path, table.to_string()).unwrap();
    path
}

fn only_tt(table: &mut toml::Table) {
    let corners = table["corner"].as_array_mut().unwrap();
    corners.retain(|corner| corner["name"].as_str() == Some("tt"));
}

/// A sweep file in ngspice's wrdata layout over the characterisation's grid.
fn write_sweep(path: &Path, law: impl Fn(f64, f64) -> f64) {
    let mut text = String::from(" v-sweep                v(drain)               i(vsense1)\n");
    for step in 1..=18 {
        let vds = step as f64 * 0.1;
        for mv in 0..=1800 {
            let vgs = mv as f64 * 1e-3;
            text.push_str(&format!(" {vgs:.15e}  {vds:.15e}  {:.15e} \n", law(vgs, vds)));
        }
    }
    std::fs::write(path, text).unwrap();
}

const K: f64 = 2.5e-4;
const THRESHOLD: f64 = 0.45;
const MODULATION: f64 = 0.2;

fn square_law(vgs: f64, vds: f64) -> f64 {
    1e-12
        + if vgs > THRESHOLD {
            K * (1.0 + MODULATION * vds) * (vgs - THRESHOLD).powi(2)
        } else {
            0.0
        }
}

fn printed(stdout: &str, name: &str) -> f64 {
    stdout
        .lines()
        .find_map(|line| line.strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("no {name} in {stdout}"))
        .parse()
        .unwrap()
}

fn close(value: f64, expected: f64, relative: f64) -> bool {
    (value - expected).abs() <= relative * expected.abs()
}

// LIMITS

#[test]
fn corners_come_from_the_limits() {
    let specification = Specification::read(&limits()).unwrap();
    let names: Vec<&str> = specification
        .corners
        .iter()
        .map(|corner| corner.name.as_str())
        .collect();
    assert_eq!(names, ["tt", "ff_cold", "ss_hot", "sf", "fs"]);
    let hot = specification.corner("ss_hot").unwrap();
    assert_eq!((hot.process.as_str(), hot.vdd, hot.temp), ("ss", 1.62, 125.0));
    assert_eq!(specification.kit, "sky130");
    specification.library().unwrap();
}

#[test]
fn nokit_refused() {
    let folder = scratch("nokit");
    let path = edited_limits(&folder, |table| {
        table.insert("kit".into(), "nokit".into());
    });
    let error = Specification::read(&path).unwrap().library().unwrap_err();
    assert!(error.contains("kit nokit"), "{error}");
    let error = characterise::characterise(&path, &folder, 1, 1, &no_ngspice(), &|_| {}).unwrap_err();
    assert_no_run(&error);
    assert!(error.contains("kit nokit"), "{error}");
    let arguments = ["--limits", path.to_str().unwrap(), "--vds", "0.9", "--vgs", "0.7"];
    let (passed, _, stderr) = taylor_with(tool_without_ngspice, &arguments);
    assert!(!passed && stderr.contains("kit nokit"), "{stderr}");
}

#[test]
fn unknown_process_refused() {
    let folder = scratch("process");
    let path = edited_limits(&folder, |table| {
        table["corner"].as_array_mut().unwrap()[2]["process"] = "xx".into();
    });
    let error = Specification::read(&path).unwrap().library().unwrap_err();
    assert!(error.contains("corner ss_hot: process xx is not a section"), "{error}");
}

#[test]
fn missing_and_garbled_limits_refused() {
    let folder = scratch("limits");
    let missing = folder.join("absent.toml");
    let error = Specification::read(&missing).unwrap_err();
    assert!(error.contains("absent.toml"), "{error}");
    let garbled = folder.join("garbled.toml");
    std::fs::write(&garbled, "kit = \"sky130\"\n[[corner]\nname = tt\n").unwrap();
    let error = Specification::read(&garbled).unwrap_err();
    assert!(error.contains("garbled.toml"), "{error}");
    let path = edited_limits(&folder, |table| {
        table["corner"].as_array_mut().unwrap()[1]
            .as_table_mut()
            .unwrap()
            .remove("vdd");
    });
    let error = Specification::read(&path).unwrap_err();
    assert!(error.contains("corner ff_cold has no vdd"), "{error}");
}

// STORED SWEEPS

fn synthetic_sweeps(name: &str) -> Scratch {
    let folder = scratch(name);
    std::fs::create_dir_all(folder.join("tt")).unwrap();
    write_sweep(&folder.join("tt").join(UNIT_NFET), square_law);
    folder
}

/// The unit nfet at tt, with the sweeps, limits and bias that the case gives.
fn taylor(rest: &[&str]) -> (bool, String, String) {
    taylor_with(tool, rest)
}

fn taylor_with(run: fn(&[&str]) -> (bool, String, String), rest: &[&str]) -> (bool, String, String) {
    let mut arguments = vec![
        "taylor",
        "--corner",
        "tt",
        "--device",
        "nfet_01v8",
        "--width",
        "1",
        "--length",
        "0.15",
    ];
    arguments.extend_from_slice(rest);
    run(&arguments)
}

/// taylor on the stored sweeps in one folder.
fn taylor_on(sweeps: &Path, bias: &[&str]) -> (bool, String, String) {
    let arguments: Vec<&str> = ["--sweeps", sweeps.to_str().unwrap()]
        .into_iter()
        .chain(bias.iter().copied())
        .collect();
    taylor(&arguments)
}

#[test]
fn taylor_gives_the_square_law_back() {
    let sweeps = synthetic_sweeps("square");
    let (passed, stdout, stderr) = taylor_on(&sweeps, &["--vds", "0.9", "--vgs", "0.9"]);
    assert!(passed, "{stderr}");
    let k = K * (1.0 + MODULATION * 0.9);
    assert!(close(printed(&stdout, "gm2"), k, 1e-3), "{stdout}");
    assert!(close(printed(&stdout, "gm"), 2.0 * k * 0.45, 1e-3), "{stdout}");
    assert!(printed(&stdout, "gm3").abs() <= 1e-3 * k, "{stdout}");
    for name in ["vgs", "id", "gm", "gm2", "gm3"] {
        printed(&stdout, name);
    }

    // By current, and between two swept drain voltages
    let current = k * 0.04;
    let (passed, stdout, stderr) = taylor_on(&sweeps, &["--vds", "0.9", "--id", &current.to_string()]);
    assert!(passed, "{stderr}");
    assert!((printed(&stdout, "vgs") - 0.65).abs() < 1e-6, "{stdout}");
    let (passed, stdout, stderr) = taylor_on(&sweeps, &["--vds", "0.45", "--vgs", "0.9"]);
    assert!(passed, "{stderr}");
    assert!(
        close(printed(&stdout, "gm2"), K * (1.0 + MODULATION * 0.45), 1e-3),
        "{stdout}"
    );
}

#[test]
fn taylor_refuses_bad_biases() {
    let sweeps = synthetic_sweeps("biases");
    for (bias, message) in [
        ("--vds 0.9 --vgs 1.79", "ends inside the 20 mV fit window around 1.79 V"),
        ("--vds 0.9 --vgs 2.0", "bias 2 V is outside the sweep"),
        ("--vds 1.9 --vgs 0.9", "vds 1.9 V is outside the swept 0.1 V to 1.8 V"),
        ("--vds 0.9 --id 1", "current 1 A is outside the sweep"),
        ("--vds 0.9 --vgs nan", "--vgs nan is not a number"),
        ("--vds 0.9 --vgs 0.9 --id 1e-5", "give one of --vgs and --id"),
        ("--vds 0.9", "give one of --vgs and --id"),
    ] {
        let (passed, _, stderr) = taylor_on(&sweeps, &bias.split_whitespace().collect::<Vec<_>>());
        assert!(!passed && stderr.contains(message), "{bias}: {stderr}");
    }
}

#[test]
fn taylor_refuses_unknown_names() {
    let sweeps = synthetic_sweeps("names");
    let base = [
        "taylor",
        "--sweeps",
        sweeps.to_str().unwrap(),
        "--vds",
        "0.9",
        "--vgs",
        "0.9",
    ];
    for (rest, message) in [
        (
            "--corner slow --device nfet_01v8 --width 1 --length 0.15",
            "unknown corner slow",
        ),
        ("--corner tt --device nmos --width 1 --length 0.15", "--device nmos"),
        (
            "--corner tt --device nfet_01v8 --width 3 --length 0.15",
            "no nfet_01v8 finger of W = 3 um",
        ),
        ("--corner ss_hot --device nfet_01v8 --width 1 --length 0.15", "no sweep"),
        (
            "--corner tt --device pfet_01v8 --width 1 --length 0.15",
            "pfet_01v8_w1_l0.15.dat",
        ),
    ] {
        let arguments: Vec<&str> = base.into_iter().chain(rest.split_whitespace()).collect();
        let (passed, _, stderr) = tool(&arguments);
        assert!(!passed && stderr.contains(message), "{rest}: {stderr}");
    }
}

#[test]
fn garbled_sweeps_refused() {
    let folder = scratch("garbled");
    let path = folder.join(UNIT_NFET);
    let corrupt = |number: usize, text: &str| {
        write_sweep(&path, square_law);
        let mut lines: Vec<String> = std::fs::read_to_string(&path)
            .unwrap()
            .lines()
            .map(String::from)
            .collect();
        lines[number - 1] = text.to_string();
        std::fs::write(&path, lines.join("\n")).unwrap();
        Sweeps::read(&path).unwrap_err()
    };
    for (number, text, message) in [
        (40, " 3.9e-02  1.0e-01", "line 40 has 2 values for 3 names"),
        (41, " 4.0e-02  1.0e-01  1.0e-1x", "line 41 is garbled"),
        (50, " 4.9e-02  1.0e-01  nan", "line 50 is garbled"),
        (1, " 0.0  0.1  1.0e-12", "line 1 is not a header"),
        (
            1,
            " v-sweep  v(gate)  i(vsense1)",
            "is not v-sweep, v(drain) and a current",
        ),
        (
            60,
            " 5.0e-02  2.0e-01  1.0e-12",
            "line 60 holds vgs 0.05 V and vds 0.2 V",
        ),
    ] {
        let error = corrupt(number, text);
        assert!(
            error.contains(path.to_str().unwrap()) && error.contains(message),
            "{error}"
        );
    }

    let text = std::fs::read_to_string(&path).unwrap();
    let short: Vec<&str> = text.lines().take(1000).collect();
    std::fs::write(&path, short.join("\n")).unwrap();
    let error = Sweeps::read(&path).unwrap_err();
    assert!(
        error.contains("999 rows where the sweep has 18 drain steps of 1801 points"),
        "{error}"
    );

    let error = Sweeps::read(&folder.join("absent.dat")).unwrap_err();
    assert!(error.contains("absent.dat"), "{error}");
}

#[test]
fn fits_table_against_the_square_law() {
    let folder = scratch("fits");
    let finger = Finger {
        kind: Kind::Nfet,
        width: 1.0,
        length: 0.15,
    };
    write_sweep(&folder.join(UNIT_NFET), square_law);
    characterise::write_fits(&folder, &[finger]).unwrap();
    let text = std::fs::read_to_string(folder.join("fits.csv")).unwrap();
    let row = text
        .lines()
        .find(|line| line.contains(",0.9,2,"))
        .unwrap_or_else(|| panic!("no row at 0.9 V and 2 uA/um in {text}"));
    let fields: Vec<f64> = row.split(',').skip(6).map(|field| field.parse().unwrap()).collect();
    let [_, id, gm, gm2, _] = fields[..] else {
        panic!("{row}")
    };

    // Square law by hand: gm/ID = 2 / (Vgs - Vt) and g'm/ID = 1 / (Vgs - Vt)^2.
    let k = K * (1.0 + MODULATION * 0.9);
    let overdrive = (2e-6 / k).sqrt();
    assert!(close(id, 2e-6, 1e-6), "{row}");
    assert!(close(gm / id, 2.0 / overdrive, 1e-3), "{row}");
    assert!(close(gm2 / id, 1.0 / overdrive.powi(2), 1e-3), "{row}");
}

// NGSPICE RUNS

// Simulator::run is checked against ngspice itself, on a two-resistor divider
#[test]
fn run_reads_its_outputs() {
    let parent = scratch("run");
    let folder = parent.join("divider");
    let deck = "divider\nv1 top 0 1\nr1 top middle 1k\nr2 middle 0 3k\n.control\nset wr_singlescale\nset wr_vecnames\n\
                op\nwrdata out.dat v(middle)\n.endc\n.end\n";
    let run = Simulator::default().run(&folder, deck, &["out.dat"]).unwrap();
    assert!(folder.join("ngspice.log").is_file());
    let table = Table::read(&run.folder.join("out.dat")).unwrap();
    assert!(close(table.column("v(middle)").unwrap()[0], 0.75, 1e-9), "{table:?}");

    let error = Simulator::default()
        .run(&folder, deck, &["out.dat", "absent.dat"])
        .unwrap_err();
    assert!(
        error.0.contains("absent.dat") && error.0.contains(folder.to_str().unwrap()),
        "{error}"
    );
}

// A deck that ngspice itself rejects is the failure under test, so one tiny run starts
#[test]
fn missing_or_failing_ngspice_names_its_run_folder() {
    let parent = scratch("failing");
    let folder = parent.join("run");
    let deck = "title\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n";
    let missing = Simulator {
        program: "/nonexistent/ngspice".into(),
    };
    let failing = Simulator {
        program: "false".into(),
    };
    for simulator in [missing, failing] {
        let error = simulator.run(&folder, deck, &[]).unwrap_err();
        assert!(error.0.contains(folder.to_str().unwrap()), "{error}");
    }

    let broken = "title\n.include absent.spice\nv1 a 0 1\n.control\nop\nprint v(b)\n.endc\n.end\n";
    let error = Simulator::default().run(&folder, broken, &[]).unwrap_err();
    assert!(
        error.0.contains("ngspice failed in run folder") && error.0.contains(folder.to_str().unwrap()),
        "{error}"
    );

    let output = scratch("failing-corners");
    let missing = Simulator {
        program: "/nonexistent/ngspice".into(),
    };
    let error = characterise::characterise(&limits(), &output, 2, 2, &missing, &|_| {}).unwrap_err();
    assert!(error.contains(output.join("tt").to_str().unwrap()), "{error}");
}

// SECOND SIMULATION

fn comparison(fitted: f64, simulated: f64) -> GmComparison {
    GmComparison {
        corner: "tt".into(),
        finger: Finger {
            kind: Kind::Pfet,
            width: 1.0,
            length: 0.15,
        },
        vgs: 0.65,
        vds: 0.9,
        fitted: Coefficients {
            vgs: 0.65,
            id: 1e-6,
            gm: fitted,
            gm2: 0.0,
            gm3: 0.0,
        },
        simulated_gm: simulated,
        simulated_id: 1e-6,
    }
}

#[test]
fn gm_tolerance_both_ways() {
    for (fitted, simulated) in [(1.0e-5, 1.019e-5), (1.019e-5, 1.0e-5), (1.0e-5, 0.981e-5)] {
        assert!(comparison(fitted, simulated).judge().is_ok(), "{fitted} {simulated}");
    }
    for (fitted, simulated) in [(1.0e-5, 1.0215e-5), (1.0215e-5, 1.0e-5), (0.0, 0.0), (-1.0e-5, -1.0e-5)] {
        assert!(comparison(fitted, simulated).judge().is_err(), "{fitted} {simulated}");
    }
    let mut wrong_current = comparison(1.0e-5, 1.0e-5);
    wrong_current.simulated_id = 2e-6;
    assert!(wrong_current.judge().is_err());
}

#[test]
fn compare_gm_needs_the_operating_point() {
    let sweeps = synthetic_sweeps("operating");
    let path = edited_limits(&sweeps, only_tt);
    let error = characterise::compare_gm(&path, &sweeps).unwrap_err();
    assert!(error.contains("op.dat"), "{error}");
}

// ONE CORNER IN FULL

// The kit's res_xhigh_po card gives 2000 Ohm a square over L - 0.0592 by W - 0.056, and
// 188.2 Ohm um over W - 0.056 + 1.41 at each head. ngspice applies none of its temperature
// coefficients, so the hand figure is the nominal one.
fn resistor_by_hand() -> f64 {
    let width = RESISTOR_UNIT.width - 0.056;
    2000.0 * (RESISTOR_UNIT.length - 0.0592) / width + 2.0 * 188.2 / (width + 1.41)
}

fn load_by_hand(length: f64) -> f64 {
    let width = LOAD_WIDTH - 0.056;
    2000.0 * (length - 0.0592) / width + 2.0 * 188.2 / (width + 1.41)
}

// The MiM card gives 2 fF/um2 over a plate grown by 0.15 um each way.
fn capacitor_by_hand() -> f64 {
    2e-15 * (CAPACITOR_UNIT.width + 0.15) * (CAPACITOR_UNIT.length + 0.15)
}

/// make's characterisation of tt, which must come from the deck that the code writes today.
#[test]
fn typical_corner_against_hand_figures() {
    let characterisation = made(CHARACTERISATION);
    let folder = scratch("typical");
    let path = edited_limits(&folder, only_tt);
    let specification = Specification::read(&path).unwrap();
    let tt = specification.corner("tt").unwrap();
    let deck = characterise::deck(tt, &specification.library().unwrap(), &FINGERS);
    let run_folder = characterisation.join("tt");
    let made_deck = std::fs::read_to_string(run_folder.join("deck.sp")).unwrap();
    assert!(
        made_deck == deck,
        "{} is not the deck that the code writes; run `make all` again",
        run_folder.join("deck.sp").display()
    );

    let run = Measured::read(&run_folder, FINGERS.len()).unwrap();
    assert!(
        close(run.resistance, resistor_by_hand(), 0.01),
        "{} Ohm",
        run.resistance
    );
    for (length, value) in LOAD_LENGTHS.iter().zip(run.load) {
        assert!(close(value, load_by_hand(*length), 0.01), "{length} um: {value} Ohm");
    }
    assert!(
        close(run.capacitance, capacitor_by_hand(), 1e-3),
        "{} F",
        run.capacitance
    );
    let stored = std::fs::read_to_string(characterisation.join("summary.toml")).unwrap();
    let summary: toml::Table = stored.parse().unwrap();
    let corner = summary["corner"]
        .as_array()
        .unwrap()
        .iter()
        .find(|corner| corner["name"].as_str() == Some("tt"))
        .unwrap_or_else(|| panic!("no tt in {stored}"));
    let seconds = |name: &str| corner[name].as_float().unwrap_or_else(|| panic!("tt has no {name}"));
    assert!(
        seconds("parse_seconds") > 0.0 && seconds("parse_seconds") < seconds("seconds"),
        "{corner:?}"
    );

    for comparison in characterise::compare_gm(&path, &characterisation).unwrap() {
        comparison.judge().unwrap();
    }
    let report = characterise::report(&path, &characterisation).unwrap();
    assert!(
        report.contains("g'_m/I_D (1/V^2) of the pfet_01v8 unit finger"),
        "{report}"
    );
    assert!(report.contains(&format!("{:.1}", run.resistance)), "{report}");
    assert!(
        stored.contains("fit_window_v = 0.02") && stored.contains("fit_order = 5"),
        "{stored}"
    );
}

#[test]
fn failed_run_leaves_no_summary() {
    let output = scratch("stale");
    std::fs::write(output.join("summary.toml"), "kit = \"sky130\"\n").unwrap();
    let missing = Simulator {
        program: "/nonexistent/ngspice".into(),
    };
    assert!(characterise::characterise(&limits(), &output, 2, 2, &missing, &|_| {}).is_err());
    assert!(!output.join("summary.toml").exists());
}

#[test]
fn drain_voltage_just_past_the_sweep_refused() {
    let folder = scratch("drain");
    let path = folder.join(UNIT_NFET);
    write_sweep(&path, square_law);
    let sweeps = Sweeps::read(&path).unwrap();
    for vds in [0.1, 1.8, 0.15] {
        assert!(sweeps.curve(vds).is_ok(), "{vds}");
    }
    for vds in [0.0999, 1.8001, f64::NAN] {
        let error = sweeps.curve(vds).unwrap_err();
        assert!(error.contains("is outside the swept 0.1 V to 1.8 V"), "{error}");
    }
}
