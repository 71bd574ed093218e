#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use mirror_sizer::sizing::record::Record;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn limits() -> PathBuf {
    root().join("signoff/mixer.limits.toml")
}

// MAKE'S OUTPUTS

pub const SIZING: &str = "build/sizing/mixer.toml";
pub const BARE_SIZING: &str = "build/sizing/bare/mixer.toml";
pub const CHARACTERISATION: &str = "build/characterisation";

/// One of the files or folders that `make` writes, which must be there.
pub fn made(path: &str) -> PathBuf {
    let full = root().join(path);
    assert!(
        full.exists(),
        "no {}: the tests read what make writes, so run `make all {BARE_SIZING}` first",
        full.display()
    );
    full
}

/// One of make's sizing records, read.
pub fn made_record(path: &str) -> Record {
    let full = made(path);
    Record::read(&full).unwrap_or_else(|error| panic!("{error}; run `make all {BARE_SIZING}` first"))
}

// SCRATCH FOLDERS AND NO NGSPICE

#[allow(unused_imports)]
pub use mirror_sizer::testing::{assert_no_run, no_ngspice, Scratch, NO_NGSPICE};

/// An empty folder of one test's own, removed when it goes out of scope.
pub fn scratch(name: &str) -> Scratch {
    Scratch::made(name)
}

// THE TOOL

fn run(arguments: &[&str], ngspice: Option<&str>) -> (bool, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_diode-mirror-sizer"));
    command.args(arguments).current_dir(root());
    if let Some(program) = ngspice {
        command.env("NGSPICE", program);
    }
    let output = command.output().unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

/// The tool run from the project's root: success, stdout and stderr.
pub fn tool(arguments: &[&str]) -> (bool, String, String) {
    run(arguments, None)
}

/// The tool run with a stand-in for ngspice.
pub fn tool_on(arguments: &[&str], ngspice: &Path) -> (bool, String, String) {
    run(arguments, Some(ngspice.to_str().unwrap()))
}

/// The tool run with no ngspice to start, for cases that must be refused before any run.
pub fn tool_without_ngspice(arguments: &[&str]) -> (bool, String, String) {
    let (success, stdout, stderr) = run(arguments, Some(NO_NGSPICE));
    assert_no_run(&stderr);
    assert_no_run(&stdout);
    (success, stdout, stderr)
}
