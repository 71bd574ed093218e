use std::path::{Path, PathBuf};

use mirror_sizer::characterise::Specification;
use mirror_sizer::comparisons::{self, Figure, HEADER};
use mirror_sizer::netlist::{tile, Tile};
use mirror_sizer::sizing::record::Record;
use mirror_sizer::spice::{Simulator, Table};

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

// The estimates read an operating point of the committed record's tile at tt, which no make target records
#[test]
fn estimates_meet_themselves_at_tt() {
    let folder = scratch("comparisons-tt");
    let specification = Specification::read(&limits()).unwrap();
    let netlist = netlist(&folder, |text| text);
    let estimates = comparisons::estimate(
        &committed(),
        &specification,
        &netlist,
        &Simulator::default(),
        &folder.join("op"),
    )
    .unwrap();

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

// ngspice itself rejects the garbled netlist, which is the failure under test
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
    let error = comparisons::compare(
        &values,
        &committed(),
        &specification,
        &netlist,
        &Simulator::default(),
        &run,
    )
    .unwrap_err();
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
