use std::process::Command;

mod common;
use common::scratch;

const CASE: &str = "tests/cases/sizing.toml";

fn tool() -> Command {
    Command::new(env!("CARGO_BIN_EXE_diode-mirror-sizer"))
}

#[test]
fn writes_both_views() {
    let folder = scratch("cli");
    for cell in ["mirror_array", "switching_quad"] {
        let gds = folder.join(format!("{cell}.gds"));
        let spice = folder.join(format!("{cell}.spice"));
        assert!(tool()
            .args(["gds", cell, "--sizing", CASE, gds.to_str().unwrap()])
            .status()
            .unwrap()
            .success());
        assert!(tool()
            .args(["netlist", cell, "--sizing", CASE, spice.to_str().unwrap()])
            .status()
            .unwrap()
            .success());
        let library = gds21::GdsLibrary::open(&gds).unwrap();
        assert_eq!(library.structs.len(), 1);
        assert_eq!(library.structs[0].name, cell);
        assert!(std::fs::read_to_string(&spice)
            .unwrap()
            .starts_with(&format!(".subckt {cell} ")));
    }
}

#[test]
fn unknown_cell_or_view_fails() {
    for arguments in [
        ["gds", "mixer_tile", "--sizing", CASE, "out.gds"],
        ["netlist", "mixer_tile", "--sizing", CASE, "out.spice"],
        ["lef", "mirror_array", "--sizing", CASE, "out.lef"],
    ] {
        let output = tool().args(arguments).output().unwrap();
        assert!(!output.status.success(), "{arguments:?}");
        assert!(String::from_utf8_lossy(&output.stderr).contains("diode-mirror-sizer:"));
    }
    let output = tool().arg("gds").output().unwrap();
    assert!(!output.status.success());
}

#[test]
fn garbled_record_writes_no_mixer_netlist() {
    let folder = scratch("cli-tile");
    let record = std::fs::read_to_string(CASE).unwrap();
    let garbled = folder.join("garbled.toml");
    std::fs::write(&garbled, record.replace("cl_units = 17", "cl_units = seventeen")).unwrap();
    for cell in ["mixer", "conventional"] {
        let spice = folder.join(format!("{cell}.spice"));
        let output = tool()
            .args([
                "netlist",
                cell,
                "--sizing",
                garbled.to_str().unwrap(),
                spice.to_str().unwrap(),
            ])
            .output()
            .unwrap();
        assert!(!output.status.success(), "{cell}");
        assert!(String::from_utf8_lossy(&output.stderr).contains("garbled.toml"));
        assert!(!spice.exists(), "{cell}");
        assert!(tool()
            .args(["netlist", cell, "--sizing", CASE, spice.to_str().unwrap()])
            .status()
            .unwrap()
            .success());
        assert!(std::fs::read_to_string(&spice)
            .unwrap()
            .starts_with(&format!(".subckt {cell} VDD VSS ")));
    }
}
