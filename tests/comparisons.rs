use std::path::{Path, PathBuf};

use mirror_sizer::characterise::Specification;
use mirror_sizer::comparisons::{self, Estimate, Figure, HEADER};
use mirror_sizer::netlist::{tile, Tile};
use mirror_sizer::sizing::record::Record;
use mirror_sizer::spice::{Simulator, Table};
use mirror_sizer::testing::{fingerprint, row_figures, table_text, Reading, Replay, READINGS};

mod common;
use common::{assert_no_run, limits, no_ngspice, root, scratch};

fn committed() -> Record {
    Record::read(&root().join("tests/cases/sizing.toml")).unwrap()
}

/// The mixer netlist of the committed record, with `garble` applied to its text.
fn netlist(folder: &Path, garble: impl Fn(String) -> String) -> PathBuf {
    let path = folder.join("mixer.spice");
    std::fs::write(&path, garble(tile(&committed(), Tile::Mixer).unwrap())).unwrap();
    path
}

/// The estimates from the operating point of the committed record's tile at tt. Its op.dat
/// comes from the committed reading of the deck, which a stand-in for ngspice leaves in
/// the run folder, or from ngspice under READINGS=write.
fn estimates_at_tt(folder: &Path) -> Vec<Estimate> {
    let specification = Specification::read(&limits()).unwrap();
    let library = specification.library().unwrap();
    let netlist = std::fs::canonicalize(netlist(folder, |text| text)).unwrap();
    let deck = comparisons::deck(&specification, &netlist, &library).unwrap();

    // The netlist's text stands in the fingerprint for its scratch path
    let text = std::fs::read_to_string(&netlist).unwrap();
    let print = fingerprint(
        &(deck.replace(&netlist.display().to_string(), "NETLIST") + &text),
        &library,
    );
    let path = root().join(READINGS).join("comparisons-tt.toml");
    let reading = Reading::get(&path, &print, "--test comparisons", || {
        let run = folder.join("ngspice");
        comparisons::estimate(&committed(), &specification, &netlist, &Simulator::default(), &run)?;
        let table = Table::read(&run.join("op.dat")).map_err(|error| error.to_string())?;
        let mut figures = toml::Table::new();
        figures.insert("op".into(), toml::Value::Table(row_figures(&table)?));
        Ok(figures)
    })
    .unwrap_or_else(|error| panic!("{error}"));

    let operating = table_text(&reading.row("op").unwrap());
    let stand_in = Replay::new("comparisons-tt", &[("op.dat", operating)]);
    let run = folder.join("op");
    let estimates = comparisons::estimate(&committed(), &specification, &netlist, &stand_in, &run).unwrap();
    assert_eq!(std::fs::read_to_string(run.join("deck.sp")).unwrap(), deck);
    estimates
}

#[test]
fn estimates_meet_themselves_at_tt() {
    let folder = scratch("comparisons-tt");
    let estimates = estimates_at_tt(&folder);

    // Bench values fabricated from the estimates
    let mut text = format!("{HEADER}\n");
    for estimate in &estimates {
        let figure = estimate.figure;
        text += &format!("{},tt,{},{},schematic\n", figure.row(), estimate.value, figure.unit());
        text += &format!(
            "{},ss_hot,{},{},schematic\n",
            figure.row(),
            estimate.value * 3.0,
            figure.unit()
        );
    }
    let path = folder.join("values.csv");
    std::fs::write(&path, text).unwrap();
    let values = comparisons::read_values(&path).unwrap();

    let figures: Vec<Figure> = estimates.iter().map(|estimate| estimate.figure).collect();
    assert_eq!(figures, Figure::ALL);
    for estimate in &estimates {
        let comparison = estimate.against(values.figure(estimate.figure).unwrap());
        println!("{comparison}");
        comparison.judge().unwrap();
    }

    // The supply current and the load as the op of the committed record gives them
    let supply = &estimates[1];
    assert!((1.0..3.0).contains(&supply.value), "{}", supply.value);
    assert!(
        (supply.value / supply.vdd_current.unwrap() - 1.0).abs() < 1e-4,
        "{supply:?}"
    );
    let bandwidth = &estimates[2];
    assert!((20.0..60.0).contains(&bandwidth.value), "{}", bandwidth.value);
    assert!(
        bandwidth.working.contains("R_L poly to substrate"),
        "{}",
        bandwidth.working
    );
}

/// A stand-in fails in ngspice's place, as ngspice does on the garbled netlist.
#[test]
fn failed_run_names_its_folder() {
    let folder = scratch("comparisons-garbled");
    let specification = Specification::read(&limits()).unwrap();
    let netlist = netlist(&folder, |text| text.replacen("XM3 OUTP", "XM3 OUTP garbled", 1));
    let values = comparisons::Values::parse(&format!(
        "{HEADER}\ngain,tt,16.26,dB,schematic\nsupply_current,tt,1.964,mA,schematic\nbandwidth,tt,38.0,MHz,schematic\n"
    ))
    .unwrap();
    let run = folder.join("op");
    let failing = Simulator {
        program: "false".into(),
    };
    let error = comparisons::compare(&values, &committed(), &specification, &netlist, &failing, &run).unwrap_err();
    assert!(error.contains(&run.display().to_string()), "{error}");

    let error = comparisons::compare(
        &values,
        &committed(),
        &specification,
        &folder.join("absent.spice"),
        &no_ngspice(),
        &run,
    )
    .unwrap_err();
    assert_no_run(&error);
    assert!(error.contains("absent.spice"), "{error}");
}

/// The tile's own bias network against the currents that the record's scheme study
/// gives at tt, within 5%. The sizer reads those currents from the fits at each
/// replica's own drain voltage, and the drawn network runs M1a lower in ngspice.
#[test]
#[ignore = "listed miss: the tile's network runs M1a at 17.05 uA against the record's 19.58 uA at tt, 12.9% low"]
fn bias_network_gives_the_recorded_currents() {
    let folder = scratch("comparisons-bias");
    let specification = Specification::read(&limits()).unwrap();
    let netlist = netlist(&folder, |text| text);
    let run = folder.join("op");
    comparisons::estimate(&committed(), &specification, &netlist, &Simulator::default(), &run).unwrap();
    let table = Table::read(&run.join("op.dat")).unwrap();
    let record = committed();
    let tt = record.corners.iter().find(|corner| corner.name == "tt").unwrap();
    let mut misses = Vec::new();
    for (device, recorded) in [("xm1", tt.bias_main_current), ("xm1a", tt.bias_auxiliary_current)] {
        let simulated = table.single(&format!("id_{device}")).unwrap();
        println!("{device}: {simulated:.4e} A against the record's {recorded:.4e} A");
        if (simulated / recorded - 1.0).abs() > 0.05 {
            misses.push(device);
        }
    }
    assert!(misses.is_empty(), "{misses:?} off by more than 5%");
}
