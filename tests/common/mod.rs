#![allow(dead_code)]

use std::ops::Deref;
use std::path::{Path, PathBuf};
use std::process::Command;

use mirror_sizer::sizing::record::Record;
use mirror_sizer::spice::Simulator;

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

// SCRATCH FOLDERS

/// An empty folder of one test's own under the system's temporary folder, removed
/// when it goes out of scope, also when the test panics.
pub struct Scratch(PathBuf);

impl Scratch {
    pub fn path(&self) -> &Path {
        &self.0
    }
}

impl Deref for Scratch {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.0
    }
}

impl AsRef<Path> for Scratch {
    fn as_ref(&self) -> &Path {
        &self.0
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        // A failed removal must not turn a failing test into an abort
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

pub fn scratch(name: &str) -> Scratch {
    let folder = std::env::temp_dir().join(format!("diode-mirror-sizer-{name}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    Scratch(folder)
}

// NO NGSPICE

/// A program that does not exist, given as ngspice where a case must be refused
/// before any run. A run that starts anyway fails with this name in its message.
pub const NO_NGSPICE: &str = "refused-before-any-ngspice-run";

pub fn no_ngspice() -> Simulator {
    Simulator {
        program: NO_NGSPICE.into(),
    }
}

/// Fails the test when a message shows that ngspice was started.
pub fn assert_no_run(message: &str) {
    assert!(
        !message.contains(NO_NGSPICE),
        "ngspice was started where the case should be refused first: {message}"
    );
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

/// The tool run with no ngspice to start, for cases that must be refused before any run.
pub fn tool_without_ngspice(arguments: &[&str]) -> (bool, String, String) {
    let (success, stdout, stderr) = run(arguments, Some(NO_NGSPICE));
    assert_no_run(&stderr);
    assert_no_run(&stdout);
    (success, stdout, stderr)
}
