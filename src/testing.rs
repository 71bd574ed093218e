use std::ops::Deref;
use std::path::{Path, PathBuf};

use crate::spice::Simulator;

/// A program that does not exist, given as ngspice where a case must be refused before
/// any run. A run that starts anyway fails with this name in its message.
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

/// A folder of one unit test's own under the system's temporary folder, removed when it
/// goes out of scope, also when the test panics.
pub struct Scratch(PathBuf);

impl Scratch {
    /// The folder's path, not yet made, with whatever an earlier run left there removed.
    pub fn empty(name: &str) -> Scratch {
        let folder = std::env::temp_dir().join(format!("diode-mirror-sizer-{name}-{}", std::process::id()));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        Scratch(folder)
    }

    /// The same folder, made.
    pub fn made(name: &str) -> Scratch {
        let folder = Scratch::empty(name);
        std::fs::create_dir_all(&folder.0).unwrap();
        folder
    }
}

impl Scratch {
    pub fn path(&self) -> &Path {
        &self.0
    }
}

impl AsRef<Path> for Scratch {
    fn as_ref(&self) -> &Path {
        &self.0
    }
}

impl Deref for Scratch {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.0
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        // A failed removal must not turn a failing test into an abort
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn removed_when_dropped_and_when_a_test_panics() {
        let kept = Scratch::made("testing-dropped");
        let path = kept.to_path_buf();
        std::fs::write(path.join("file"), "x").unwrap();
        drop(kept);
        assert!(!path.exists());

        let path = Scratch::empty("testing-panicked").to_path_buf();
        let result = std::panic::catch_unwind(|| {
            let folder = Scratch::made("testing-panicked");
            std::fs::write(folder.join("file"), "x").unwrap();
            panic!("on purpose");
        });
        assert!(result.is_err());
        assert!(!path.exists());
    }
}
