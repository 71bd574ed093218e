use std::f64::consts::PI;
use std::time::Instant;

use mirror_sizer::characterise::Specification;
use mirror_sizer::nsweep::{self, Circuit, Form, Phasor, Reading, Setting, Stage, Study, Swept};
use mirror_sizer::sizing::record::Record;
use mirror_sizer::spice::{in_parallel, Simulator};
use mirror_sizer::testing::{self, fingerprint, READINGS};

mod common;
use common::{limits, made_record, root, scratch, tool, tool_without_ngspice, SIZING};

/// M1's own IM2 current at tt, g'_m1 (5 mV)^2, with g'_m1 = 0.0229 A/V^2 from the fits for
/// its 20 fingers at 0.8 mA.
const HAND_IM2: f64 = 0.0229 * 5e-3 * 5e-3;

/// The sizing record that `make` leaves, which the study reads.
fn record() -> Record {
    made_record(SIZING)
}

/// The runs of circuit at each M3a count, from the committed reading of their decks or,
/// under READINGS=write, from ngspice. The decks come from make's record, so a new sizing
/// asks for the readings to be written again.
fn measured(name: &str, circuit: &Circuit, counts: &[u32]) -> Vec<Reading> {
    let library = Specification::read(&limits()).unwrap().library().unwrap();
    let decks: String = counts
        .iter()
        .map(|&fingers| nsweep::deck::deck(circuit, &library, fingers, Setting::Sweep).unwrap())
        .collect();
    let path = root().join(READINGS).join(format!("nsweep-{name}.toml"));
    let reading = testing::Reading::get(&path, &fingerprint(&decks, &library), "--test nsweep", || {
        let folder = scratch(&format!("nsweep-{name}"));
        let start = Instant::now();
        let readings = in_parallel(counts, counts.len(), |&fingers| {
            let run = folder.join(format!("m3a_{fingers}"));
            nsweep::measure(circuit, &library, fingers, Setting::Sweep, &run, &Simulator::default())
        });
        println!("{name}: ngspice took {:.1} s", start.elapsed().as_secs_f64());
        let mut figures = toml::Table::new();
        for reading in readings {
            let reading = reading?;
            let mut one = toml::Table::new();
            one.insert("im2_re".into(), reading.current.re.into());
            one.insert("im2_im".into(), reading.current.im.into());
            one.insert("node_a_mean".into(), reading.node_a_mean.into());
            figures.insert(format!("m3a_{}", reading.fingers), toml::Value::Table(one));
        }
        Ok(figures)
    })
    .unwrap_or_else(|error| panic!("{error}"));
    counts
        .iter()
        .map(|&fingers| {
            let figure = |name: &str| reading.number(&format!("m3a_{fingers}.{name}")).unwrap();
            Reading {
                fingers,
                current: Phasor {
                    re: figure("im2_re"),
                    im: figure("im2_im"),
                },
                node_a_mean: figure("node_a_mean"),
            }
        })
        .collect()
}

#[test]
fn one_tile_run_reads_the_main_im2() {
    let specification = Specification::read(&limits()).unwrap();
    let circuit = Circuit::from_record(&record(), &specification, "tt", Stage::Tile, Form::LoDc).unwrap();
    let readings = measured("lo-dc", &circuit, &[0, 16]);
    let (reference, mirrored) = (readings[0], readings[1]);
    println!("reference {reference:?}, 16 fingers {mirrored:?}");

    // With no M3a the reading is M1's own IM2, and with g'_m1 > 0 it is a cosine at 6 MHz
    // from t = 0, which the record starts 100 ns into.
    let magnitude = reference.current.magnitude();
    assert!(
        (HAND_IM2 / 2.0..HAND_IM2 * 2.0).contains(&magnitude),
        "|reading| {magnitude:e} A against g'_m1 (5 mV)^2 = {HAND_IM2:e} A"
    );
    let angle = 2.0 * PI * 6e6 * 100e-9;
    let turned = reference.current.over(Phasor {
        re: angle.cos(),
        im: angle.sin(),
    });
    let phase = turned.im.atan2(turned.re).to_degrees();
    assert!(phase.abs() < 20.0, "the reading lies {phase:.1} degrees from M1's IM2");
    assert!((0.2..0.4).contains(&reference.node_a_mean), "{reference:?}");

    // M3a near its predicted count cancels most of it
    let z = mirrored.current.over(reference.current).magnitude();
    assert!(z < 0.5, "|z| = {z} at 16 fingers");
}

/// The second calculation of the study: with node A held and no M3a the reading is M1's
/// IM2 alone, g'_m1 from the fits times the product of the two 5 mV tones, within 1 dB.
#[test]
fn held_main_im2_against_the_fits() {
    let specification = Specification::read(&limits()).unwrap();
    let record = record();
    let circuit = Circuit::from_record(&record, &specification, "tt", Stage::Tile, Form::LowOffset).unwrap();
    let reading = measured("low-offset", &circuit, &[0])[0];
    let tt = record.corners.iter().find(|corner| corner.name == "tt").unwrap();
    let expected = tt.main_gm2 * 5e-3 * 5e-3;
    let difference = 20.0 * (reading.current.magnitude() / expected).log10();
    println!(
        "held M1 IM2 {:e} A against {expected:e} A, {difference:+.2} dB",
        reading.current.magnitude()
    );
    assert!(difference.abs() < 1.0, "{difference:+.2} dB");
}

/// A whole-tile run whose kit does not load fails and names its run folder. A stand-in
/// fails in ngspice's place, as ngspice does on the missing kit.
#[test]
fn failed_whole_tile_run_names_its_folder() {
    let folder = scratch("nsweep-whole-failed");
    let specification = Specification::read(&limits()).unwrap();
    let circuit = Circuit::from_record(&record(), &specification, "tt", Stage::Tile, Form::Whole).unwrap();
    let run = folder.join("m3a_16");
    let failing = Simulator {
        program: "false".into(),
    };
    let error = nsweep::measure(
        &circuit,
        &folder.join("nokit.lib.spice"),
        16,
        Setting::Sweep,
        &run,
        &failing,
    )
    .unwrap_err();
    assert!(error.contains(run.to_str().unwrap()), "{error}");
    let deck = std::fs::read_to_string(run.join("deck.sp")).unwrap();
    assert!(deck.contains("vsense_a quad_a A 0\n"));
}

fn reading(fingers: u32, re: f64) -> Reading {
    Reading {
        fingers,
        current: Phasor { re, im: 1e-9 },
        node_a_mean: 0.3,
    }
}

#[test]
fn report_written_from_a_results_file() {
    let folder = scratch("nsweep-report");
    let readings: Vec<Reading> = (10..=22)
        .map(|fingers| reading(fingers, (16.3 - fingers as f64) * 2e-8))
        .collect();
    let study = Study {
        sweeps: vec![Swept {
            stage: Stage::Tile,
            form: Form::Whole,
            corner: "tt".into(),
            prediction: 15.99873,
            other_prediction: Some(8.259082),
            listed: None,
            reference: reading(0, 3.8e-7),
            convergence: Some(readings[6]),
            readings,
        }],
        runs: 15,
        jobs: 2,
        wall_seconds: 61.0,
        command: "diode-mirror-sizer n-sweep --corners tt --stages tile --forms whole".into(),
    };
    let results = folder.join("results.toml");
    study.write(&results).unwrap();
    let output = folder.join("doc/n_sweep.rst");
    let (success, _, error) = tool(&[
        "n-sweep-report",
        "--results",
        results.to_str().unwrap(),
        output.to_str().unwrap(),
    ]);
    assert!(success, "{error}");
    let text = std::fs::read_to_string(&output).unwrap();
    assert!(text.starts_with(".. Generated by `diode-mirror-sizer n-sweep-report"));
    assert!(text.contains(".. image:: n_sweep_tt.svg"));
    assert!(text.contains("     - 16.300\n     - +0.301\n"), "{text}");
    assert!(text.contains("     - pass\n"));
    let svg = std::fs::read_to_string(folder.join("doc/n_sweep_tt.svg")).unwrap();
    assert!(svg.contains("<polyline"));

    // A results file without its reference reading is refused
    let text = std::fs::read_to_string(&results).unwrap();
    std::fs::write(&results, text.replacen("fingers = 0\n", "fingers = 23\n", 1)).unwrap();
    let (success, _, error) = tool(&["n-sweep-report", "--results", results.to_str().unwrap(), "out.rst"]);
    assert!(!success);
    assert!(error.contains("no reading without M3a"), "{error}");
}

#[test]
fn selection_refused_before_any_run() {
    let folder = scratch("nsweep-refused");
    let run = folder.join("runs");
    let misses = folder.join("misses.toml");
    std::fs::write(
        &misses,
        "[[miss]]\nstage = \"tile\"\nform = \"lo_on\"\ncorner = \"tt\"\n",
    )
    .unwrap();
    for (arguments, expected) in [
        (
            vec!["--stages", "summed_drain", "--forms", "lo_dc"],
            "summed_drain runs whole and lo_on only",
        ),
        (vec!["--stages", "stacked"], "no stage stacked"),
        (vec!["--corners", "tt,ff_hot"], "unknown corner ff_hot"),
        (vec!["-j", "0"], "-j 0 is not a positive count"),
        (vec!["--corners", "tt,tt"], "corner tt is given twice"),
        (vec!["--misses", misses.to_str().unwrap()], "why is missing"),
    ] {
        let mut command = vec!["n-sweep", "--folder", run.to_str().unwrap()];
        command.extend(&arguments);
        let (success, _, error) = tool_without_ngspice(&command);
        assert!(!success, "{arguments:?}");
        assert!(error.contains(expected), "{arguments:?}: {error}");
        assert!(!run.exists(), "{arguments:?}");
    }
}
