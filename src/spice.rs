use std::fmt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

#[derive(Clone, Debug, PartialEq)]
pub struct SpiceError(pub String);

impl fmt::Display for SpiceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SpiceError {}

/// The start-up lines of every run, as signoff sets them: one thread, its parser mode
/// and no check of the model parameters.
const START_UP: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

pub const SEED: u32 = 1;

// Words in a line of an ngspice log that make its results worthless. Progress lines
// end in a carriage return, so an error can follow one on the same line.
const FAILURES: [&str; 11] = [
    "error",
    "fatal",
    "no such vector",
    "aborted",
    "timestep too small",
    "no such command",
    "unable to open",
    "could not find",
    "unknown subckt",
    "unknown model",
    "singular matrix",
];

/// Settings for every ngspice run, which a test may point at another program.
#[derive(Clone, Debug)]
pub struct Simulator {
    pub program: PathBuf,
}

impl Default for Simulator {
    fn default() -> Simulator {
        Simulator {
            program: std::env::var_os("NGSPICE")
                .map(PathBuf::from)
                .unwrap_or_else(|| "ngspice".into()),
        }
    }
}

/// What a finished run left: its folder, its log and the time that ngspice took to
/// parse the deck, read from `rusage` at the start of the control block.
#[derive(Clone, Debug)]
pub struct Run {
    pub folder: PathBuf,
    pub log: String,
    pub seconds: Duration,
    pub parse_seconds: Option<f64>,
}

impl Simulator {
    /// Writes the deck into an emptied run folder, runs `ngspice -b` there and checks
    /// that the run finished cleanly and wrote every named output.
    pub fn run(&self, folder: &Path, deck: &str, outputs: &[&str]) -> Result<Run, SpiceError> {
        let name = folder.display();
        if folder.exists() {
            std::fs::remove_dir_all(folder)
                .map_err(|error| SpiceError(format!("emptying run folder {name}: {error}")))?;
        }
        std::fs::create_dir_all(folder).map_err(|error| SpiceError(format!("making run folder {name}: {error}")))?;
        std::fs::write(folder.join(".spiceinit"), START_UP)
            .and_then(|_| std::fs::write(folder.join("deck.sp"), deck))
            .map_err(|error| SpiceError(format!("writing the deck in run folder {name}: {error}")))?;

        // The folder's .spiceinit is the only one read, whatever HOME holds.
        let start = Instant::now();
        let result = Command::new(&self.program)
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("SPICE_USERINIT_DIR", ".")
            .stdin(Stdio::null())
            .output()
            .map_err(|error| {
                SpiceError(format!(
                    "ngspice ({}) did not start in run folder {name}: {error}",
                    self.program.display()
                ))
            })?;
        let seconds = start.elapsed();
        let log = format!(
            "{}{}",
            String::from_utf8_lossy(&result.stdout),
            String::from_utf8_lossy(&result.stderr)
        );
        std::fs::write(folder.join("ngspice.log"), &log)
            .map_err(|error| SpiceError(format!("writing the log in run folder {name}: {error}")))?;

        if !result.status.success() {
            return Err(SpiceError(format!(
                "ngspice failed in run folder {name} ({}); see its ngspice.log",
                result.status
            )));
        }
        if let Some(line) = failure(&log) {
            return Err(SpiceError(format!("ngspice failed in run folder {name}: {line}")));
        }
        for output in outputs {
            if !folder.join(output).is_file() {
                return Err(SpiceError(format!("ngspice wrote no {output} in run folder {name}")));
            }
        }
        Ok(Run {
            folder: folder.to_path_buf(),
            parse_seconds: parse_seconds(&log),
            log,
            seconds,
        })
    }
}

/// Runs job on every item, at most `jobs` at a time in threads of their own, and gives
/// the results in the items' order.
pub fn in_parallel<I: Sync, T: Send>(items: &[I], jobs: usize, job: impl Fn(&I) -> T + Sync) -> Vec<T> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<T>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, items.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else {
                    break;
                };
                let result = job(item);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .map(|result| result.expect("every item ran"))
        .collect()
}

// KIT INSTANCES

/// A length in um on the 1 nm grid, without trailing zeros.
pub fn microns(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// One kit transistor of `fingers` equal fingers, terminals drain, gate, source and body.
///
/// The kit scales a device's corner shift and mismatch by factors of the instance's own
/// w, so a merged device keeps the finger's width with nf=1. m repeats the finger in
/// ngspice and mult divides the mismatch term as that many fingers would.
pub fn kit_transistor(name: &str, model: &str, fingers: u32, width: f64, length: f64, terminals: [&str; 4]) -> String {
    let [drain, gate, source, body] = terminals;
    format!(
        "{name} {drain} {gate} {source} {body} {model} w={} l={} nf=1 m={fingers} mult={fingers}",
        microns(width),
        microns(length)
    )
}

/// The first line of a log that voids the run.
pub fn failure(log: &str) -> Option<&str> {
    log.split(['\n', '\r']).map(str::trim).find(|line| {
        let lower = line.to_lowercase();
        FAILURES.iter().any(|word| lower.contains(word))
    })
}

fn parse_seconds(log: &str) -> Option<f64> {
    log.lines()
        .find_map(|line| line.trim().strip_prefix("Total elapsed time (seconds) ="))
        .and_then(|value| value.trim().parse().ok())
}

/// Columns of a `wrdata` file written with wr_singlescale and wr_vecnames.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, SpiceError> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| SpiceError(format!("reading {}: {error}", path.display())))?;
        Table::parse(&text).map_err(|error| SpiceError(format!("{}: {error}", path.display())))
    }

    pub fn parse(text: &str) -> Result<Table, String> {
        let mut lines = text.lines().enumerate();
        let (_, header) = lines.next().ok_or("the file is empty")?;
        let names: Vec<String> = header.split_whitespace().map(String::from).collect();
        if names.is_empty() || names.iter().any(|name| name.parse::<f64>().is_ok()) {
            return Err(format!("line 1 is not a header of vector names: {header}"));
        }
        let mut rows = Vec::new();
        for (index, line) in lines {
            if line.trim().is_empty() {
                continue;
            }
            let row: Vec<f64> = line
                .split_whitespace()
                .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| {
                    format!(
                        "line {} is garbled or holds a value that is not a number: {line}",
                        index + 1
                    )
                })?;
            if row.len() != names.len() {
                return Err(format!(
                    "line {} has {} values for {} names",
                    index + 1,
                    row.len(),
                    names.len()
                ));
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err("the file holds no data".into());
        }
        Ok(Table { names, rows })
    }

    /// The one value of a column that holds a single row.
    pub fn single(&self, name: &str) -> Result<f64, String> {
        let column = self.column(name)?;
        match column[..] {
            [value] => Ok(value),
            _ => Err(format!("{} rows of {name} where one was expected", column.len())),
        }
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self
            .names
            .iter()
            .position(|candidate| candidate == name)
            .ok_or_else(|| format!("no column {name} among {}", self.names.join(" ")))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn transistor_at_its_finger_width() {
        let line = kit_transistor(
            "XM1",
            "sky130_fd_pr__nfet_01v8",
            20,
            2.0,
            0.15,
            ["A", "g", "VSS", "VSS"],
        );
        assert_eq!(
            line,
            "XM1 A g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=20 mult=20"
        );
        assert_eq!(microns(1.265), "1.265");
        assert_eq!(microns(12.0), "12");
        assert_eq!(microns(5.7300001), "5.73");
    }

    #[test]
    fn table_reads_wrdata() {
        let text = " v-sweep                v(d)                   i(vsn1)\n \
                    0.000000000000000e+00  1.000000000000000e-01  2.1e-14 \n \
                    1.000000000000000e-03  1.000000000000000e-01  2.2e-14 \n";
        let table = Table::parse(text).unwrap();
        assert_eq!(table.names, ["v-sweep", "v(d)", "i(vsn1)"]);
        assert_eq!(table.column("i(vsn1)").unwrap(), [2.1e-14, 2.2e-14]);
        assert!(table.column("i(vsp1)").is_err());
        assert!(table.single("v(d)").unwrap_err().contains("2 rows of v(d)"));
        let one = Table::parse("a b\n1.0 2.0\n").unwrap();
        assert_eq!(one.single("b").unwrap(), 2.0);
        assert!(one.single("c").is_err());
    }

    #[test]
    fn garbled_tables_refused() {
        assert!(Table::parse("").is_err());
        assert!(Table::parse("a b\n").is_err());
        assert!(Table::parse("1.0 2.0\n3.0 4.0\n").is_err());
        let error = Table::parse("a b\n1.0 2.0\n1.0 x\n").unwrap_err();
        assert!(error.contains("line 3 is garbled"), "{error}");
        let error = Table::parse("a b\n1.0 nan\n").unwrap_err();
        assert!(error.contains("line 2 is garbled"), "{error}");
        assert!(Table::parse("a b\n1.0 2.0 3.0\n").is_err());
    }

    #[test]
    fn parallel_results_keep_their_order() {
        let items: Vec<u64> = (1..=7).collect();
        for jobs in [0, 1, 3, 20] {
            let found = in_parallel(&items, jobs, |item| {
                std::thread::sleep(Duration::from_millis(8 - item));
                item * item
            });
            assert_eq!(found, [1, 4, 9, 16, 25, 36, 49], "{jobs} jobs");
        }
        assert!(in_parallel(&[] as &[u64], 2, |item| *item).is_empty());
    }

    #[test]
    fn failures_found_in_logs() {
        assert_eq!(
            failure("Circuit: x\nError: no such vector d\n"),
            Some("Error: no such vector d")
        );
        assert_eq!(
            failure(" Reference value :  1.0e+00\rError: no such vector d"),
            Some("Error: no such vector d")
        );
        assert_eq!(
            failure("doAnalyses: TRAN:  Timestep too small"),
            Some("doAnalyses: TRAN:  Timestep too small")
        );
        assert_eq!(failure("Circuit: x\nNo. of Data Rows : 1\n"), None);
    }
}
