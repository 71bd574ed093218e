use std::ops::Deref;
use std::path::{Path, PathBuf};

use crate::spice::{Simulator, Table};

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

// STAND-IN NGSPICE

/// A stand-in for ngspice that writes the given files into its run folder and nothing
/// else, as ngspice leaves its outputs there. Its script and files go with it.
pub struct Replay {
    simulator: Simulator,
    _folder: Scratch,
}

impl Replay {
    pub fn new(name: &str, files: &[(&str, String)]) -> Replay {
        let folder = Scratch::made(&format!("replay-{name}"));
        let outputs = folder.join("outputs");
        std::fs::create_dir_all(&outputs).unwrap();
        for (file, text) in files {
            std::fs::write(outputs.join(file), text).unwrap();
        }
        let program = folder.join("ngspice");
        std::fs::write(&program, format!("#!/bin/sh\ncp \"{}\"/* .\n", outputs.display())).unwrap();
        std::fs::set_permissions(&program, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
        Replay {
            simulator: Simulator { program },
            _folder: folder,
        }
    }

    pub fn program(&self) -> &Path {
        &self.simulator.program
    }
}

impl Deref for Replay {
    type Target = Simulator;

    fn deref(&self) -> &Simulator {
        &self.simulator
    }
}

// READINGS

/// Where the readings of the lib and integration tests are committed, below the project's root.
pub const READINGS: &str = "tests/cases/readings";

/// The committed reading of this name, for the unit tests.
#[cfg(test)]
pub fn reading_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join(READINGS)
        .join(format!("{name}.toml"))
}

/// The variable that, set to `write`, has the tests run their decks in ngspice and write
/// each reading anew.
pub const WRITE: &str = "READINGS";

/// Whether the tests write their readings anew. Any value of READINGS but `write` fails,
/// so that a misspelt switch never passes as a read.
pub fn writing() -> Result<bool, String> {
    match std::env::var(WRITE) {
        Err(std::env::VarError::NotPresent) => Ok(false),
        Ok(value) if value == "write" => Ok(true),
        Ok(value) => Err(format!("{WRITE}={value}: the readings are written with {WRITE}=write")),
        Err(error) => Err(format!("{WRITE}: {error}")),
    }
}

/// The command that writes the readings of one test target again, such as `--lib`.
pub fn rewrite(target: &str) -> String {
    format!("{WRITE}=write cargo test --release --locked {target}")
}

/// FNV-1a over the deck with the kit's path left out, so that a reading belongs to one deck
/// wherever the kit is installed.
pub fn fingerprint(text: &str, library: &Path) -> String {
    let text = text.replace(&library.display().to_string(), "LIBRARY");
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.bytes() {
        hash ^= byte as u64;
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    format!("{hash:016x}")
}

/// ngspice's figures for one set of decks, kept beside the fingerprint of the decks so that
/// a test reads them instead of running the decks. Figures sit in tables by dotted place,
/// such as `tt.op.lo_bias`.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    path: PathBuf,
    figures: toml::Table,
}

impl Reading {
    /// The committed reading of the decks of fingerprint `deck`, or under READINGS=write the
    /// figures of `run`, written anew. `target` names the tests for the command that writes it.
    pub fn get(
        path: &Path,
        deck: &str,
        target: &str,
        run: impl FnOnce() -> Result<toml::Table, String>,
    ) -> Result<Reading, String> {
        if !writing()? {
            return Reading::read(path, deck, target);
        }
        let figures = run()?;
        Reading::write(path, deck, target, &figures)?;
        Ok(Reading {
            path: path.to_path_buf(),
            figures,
        })
    }

    /// The reading at path, refused unless it was written for the decks of fingerprint `deck`.
    pub fn read(path: &Path, deck: &str, target: &str) -> Result<Reading, String> {
        let name = path.display();
        let again = format!("run `{}` to write it again", rewrite(target));
        let text = std::fs::read_to_string(path).map_err(|error| format!("reading {name}: {error}; {again}"))?;
        let mut figures: toml::Table = text.parse().map_err(|error| format!("{name}: {error}; {again}"))?;
        let written = figures.remove("deck");
        let written = written.as_ref().and_then(|value| value.as_str());
        if written != Some(deck) {
            return Err(format!(
                "{name} was written for deck {} and the deck is now {deck}; {again}",
                written.unwrap_or("(none)")
            ));
        }
        Ok(Reading {
            path: path.to_path_buf(),
            figures,
        })
    }

    pub fn write(path: &Path, deck: &str, target: &str, figures: &toml::Table) -> Result<(), String> {
        let mut text = format!(
            "# ngspice's figures for the decks of this fingerprint, written by\n# `{}`.\ndeck = \"{deck}\"\n\n",
            rewrite(target)
        );
        text.push_str(&toml::to_string(figures).map_err(|error| format!("{}: {error}", path.display()))?);
        std::fs::write(path, text).map_err(|error| format!("writing {}: {error}", path.display()))
    }

    fn value(&self, place: &str) -> Result<&toml::Value, String> {
        let mut parts = place.split('.');
        let first = parts.next().unwrap_or_default();
        let mut value = self.figures.get(first);
        for part in parts {
            value = value.and_then(|value| value.get(part));
        }
        value.ok_or_else(|| format!("{}: no {place}", self.path.display()))
    }

    fn finite(&self, place: &str, value: &toml::Value) -> Result<f64, String> {
        match value.as_float() {
            Some(number) if number.is_finite() => Ok(number),
            _ => Err(format!("{}: {place} is {value}, not a number", self.path.display())),
        }
    }

    pub fn number(&self, place: &str) -> Result<f64, String> {
        self.finite(place, self.value(place)?)
    }

    pub fn numbers(&self, place: &str) -> Result<Vec<f64>, String> {
        let value = self.value(place)?;
        let list = value
            .as_array()
            .ok_or_else(|| format!("{}: {place} is {value}, not a list", self.path.display()))?;
        list.iter().map(|item| self.finite(place, item)).collect()
    }

    pub fn text(&self, place: &str) -> Result<&str, String> {
        let value = self.value(place)?;
        value
            .as_str()
            .ok_or_else(|| format!("{}: {place} is {value}, not a name", self.path.display()))
    }

    /// A table of numbers as the one-row table of a `wrdata` file.
    pub fn row(&self, place: &str) -> Result<Table, String> {
        let value = self.value(place)?;
        let columns = value
            .as_table()
            .ok_or_else(|| format!("{}: {place} is not a table", self.path.display()))?;
        let mut table = Table {
            names: Vec::new(),
            rows: vec![Vec::new()],
        };
        for (name, value) in columns {
            table.names.push(name.clone());
            table.rows[0].push(self.finite(&format!("{place}.{name}"), value)?);
        }
        if table.names.is_empty() {
            return Err(format!("{}: {place} is empty", self.path.display()));
        }
        Ok(table)
    }
}

/// The one row of a `wrdata` table as figures.
pub fn row_figures(table: &Table) -> Result<toml::Table, String> {
    let [row] = &table.rows[..] else {
        return Err(format!("{} rows where one was expected", table.rows.len()));
    };
    Ok(table
        .names
        .iter()
        .zip(row)
        .map(|(name, value)| (name.clone(), toml::Value::Float(*value)))
        .collect())
}

/// A table in the form that `wrdata` writes.
pub fn table_text(table: &Table) -> String {
    let mut text = format!(" {}\n", table.names.join(" "));
    for row in &table.rows {
        let values: Vec<String> = row.iter().map(|value| format!("{value:e}")).collect();
        text.push_str(&format!(" {}\n", values.join(" ")));
    }
    text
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

    #[test]
    fn fingerprint_leaves_out_the_kit_path() {
        let print = |library: &str, value: u32| {
            fingerprint(&format!(".lib \"{library}\" tt\nv1 a 0 {value}\n"), Path::new(library))
        };
        assert_eq!(
            print("/opt/pdk/sky130.lib.spice", 1),
            print("/home/kit/sky130.lib.spice", 1)
        );
        assert_ne!(
            print("/opt/pdk/sky130.lib.spice", 1),
            print("/opt/pdk/sky130.lib.spice", 2)
        );
        assert_eq!(print("/opt/pdk/sky130.lib.spice", 1).len(), 16);
    }

    #[test]
    fn reading_read_as_written() {
        let folder = Scratch::made("testing-reading");
        let path = folder.join("reading.toml");
        let op = Table::parse(" lo_bias steered_current\n 1.171 9.15e-5\n").unwrap();
        let mut corner = toml::Table::new();
        corner.insert("op".into(), toml::Value::Table(row_figures(&op).unwrap()));
        corner.insert("settled".into(), toml::Value::String("never".into()));
        let mut figures = toml::Table::new();
        figures.insert("tt".into(), toml::Value::Table(corner));
        figures.insert(
            "gm_over_id".into(),
            toml::Value::Array(vec![toml::Value::Float(12.8), toml::Value::Float(7.25)]),
        );
        Reading::write(&path, "0123", "--lib", &figures).unwrap();

        let reading = Reading::read(&path, "0123", "--lib").unwrap();
        assert_eq!(reading.number("tt.op.lo_bias").unwrap(), 1.171);
        assert_eq!(reading.numbers("gm_over_id").unwrap(), [12.8, 7.25]);
        assert_eq!(reading.text("tt.settled").unwrap(), "never");
        let table = reading.row("tt.op").unwrap();
        assert_eq!(table.single("steered_current").unwrap(), 9.15e-5);
        assert_eq!(Table::parse(&table_text(&table)).unwrap(), table);
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(
            text.contains("READINGS=write cargo test --release --locked --lib"),
            "{text}"
        );
    }

    #[test]
    fn stale_garbled_or_missing_readings_refused() {
        let folder = Scratch::made("testing-refused");
        let path = folder.join("reading.toml");
        let figures: toml::Table = "[tt]\nlo_bias = 1.171\nsettled = \"never\"\nlist = [1.0, 2.0]\n"
            .parse()
            .unwrap();
        Reading::write(&path, "0123", "--lib", &figures).unwrap();
        let error = Reading::read(&path, "4567", "--lib").unwrap_err();
        assert!(error.contains("the deck is now 4567"), "{error}");
        assert!(
            error.contains("READINGS=write cargo test --release --locked --lib"),
            "{error}"
        );

        let reading = Reading::read(&path, "0123", "--lib").unwrap();
        assert!(reading.number("tt.gm").is_err());
        assert!(reading.number("tt.settled").is_err());
        assert!(reading.text("tt.lo_bias").is_err());
        assert!(reading.numbers("tt.lo_bias").is_err());
        assert!(reading.row("tt").is_err());
        assert!(reading.row("tt.lo_bias").is_err());

        let text = std::fs::read_to_string(&path).unwrap();
        for (from, to) in [
            ("lo_bias = 1.171", "lo_bias = nan"),
            ("lo_bias = 1.171", "lo_bias = 1.171 x"),
            ("deck = \"0123\"", ""),
        ] {
            assert!(text.contains(from), "{from}");
            std::fs::write(&path, text.replace(from, to)).unwrap();
            let read = Reading::read(&path, "0123", "--lib").and_then(|reading| reading.number("tt.lo_bias"));
            assert!(read.is_err(), "{to}");
        }
        let error = Reading::read(&folder.join("absent.toml"), "0123", "--test nsweep").unwrap_err();
        assert!(
            error.contains("READINGS=write cargo test --release --locked --test nsweep"),
            "{error}"
        );
    }

    #[test]
    fn replay_writes_its_files_and_nothing_else() {
        let replay = Replay::new("testing", &[("op.dat", " a\n 1\n".into())]);
        let folder = Scratch::empty("testing-replay-run");
        let run = replay.run(&folder, "title\n.end\n", &["op.dat"]).unwrap();
        assert_eq!(std::fs::read_to_string(run.folder.join("op.dat")).unwrap(), " a\n 1\n");
        assert!(replay.run(&folder, "title\n.end\n", &["ac.dat"]).is_err());
        let program = replay.program().to_path_buf();
        drop(replay);
        assert!(!program.exists());
    }
}
