use std::collections::VecDeque;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex, PoisonError};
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

/// Runs first here and second in a thread of its own, and gives both results.
pub fn together<A, B: Send>(first: impl FnOnce() -> A, second: impl FnOnce() -> B + Send) -> (A, B) {
    std::thread::scope(|scope| {
        let other = scope.spawn(second);
        let mine = first();
        let theirs = other.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic));
        (mine, theirs)
    })
}

/// Room for a fixed number of ngspice runs at once, shared by every thread that holds
/// the same `Slots` and handed out in the order that the threads asked.
///
/// A sizing starts its independent runs in threads of their own and lets each take a
/// slot for the run alone, so that one run never waits for another that it does not need.
pub struct Slots {
    count: usize,
    state: Mutex<Queue>,
    changed: Condvar,
}

struct Queue {
    free: usize,
    issued: u64,
    waiting: VecDeque<u64>,
}

/// Frees its slot when dropped, also when the job panics.
struct Held<'a>(&'a Slots);

impl Drop for Held<'_> {
    fn drop(&mut self) {
        let mut queue = self.0.state.lock().unwrap_or_else(PoisonError::into_inner);
        queue.free += 1;
        self.0.changed.notify_all();
    }
}

impl Slots {
    pub fn new(count: usize) -> Slots {
        let count = count.max(1);
        Slots {
            count,
            state: Mutex::new(Queue {
                free: count,
                issued: 0,
                waiting: VecDeque::new(),
            }),
            changed: Condvar::new(),
        }
    }

    /// One slot for each core that this process may run on.
    pub fn cores() -> Slots {
        Slots::new(std::thread::available_parallelism().map_or(1, |count| count.get()))
    }

    pub fn count(&self) -> usize {
        self.count
    }

    /// Waits for a free slot, then runs job in it.
    pub fn hold<T>(&self, job: impl FnOnce() -> T) -> T {
        let held = {
            let mut queue = self.state.lock().unwrap_or_else(PoisonError::into_inner);
            let ticket = queue.issued;
            queue.issued += 1;
            queue.waiting.push_back(ticket);
            while !(queue.free > 0 && queue.waiting.front() == Some(&ticket)) {
                queue = self.changed.wait(queue).unwrap_or_else(PoisonError::into_inner);
            }
            queue.waiting.pop_front();
            queue.free -= 1;
            // The next in line may find a slot free too
            self.changed.notify_all();
            Held(self)
        };
        let result = job();
        drop(held);
        result
    }

    /// Runs job on every item, each in a slot of its own, and gives the results in the
    /// items' order.
    pub fn each<I: Sync, T: Send>(&self, items: &[I], job: impl Fn(&I) -> T + Sync) -> Vec<T> {
        in_parallel(items, items.len(), |item| self.hold(|| job(item)))
    }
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
    fn slots_hold_the_limit_and_keep_the_order() {
        for (count, most) in [(0, 1), (1, 1), (2, 2), (3, 3)] {
            let slots = Slots::new(count);
            assert_eq!(slots.count(), most);
            let running = AtomicUsize::new(0);
            let busiest = AtomicUsize::new(0);
            let items: Vec<u64> = (1..=7).collect();
            let found = slots.each(&items, |item| {
                let now = running.fetch_add(1, Ordering::SeqCst) + 1;
                busiest.fetch_max(now, Ordering::SeqCst);
                std::thread::sleep(Duration::from_millis(8 - item));
                running.fetch_sub(1, Ordering::SeqCst);
                item * item
            });
            assert_eq!(found, [1, 4, 9, 16, 25, 36, 49], "{count} slots");
            assert!(busiest.load(Ordering::SeqCst) <= most, "{count} slots");
        }
        assert!(Slots::new(2).each(&[] as &[u64], |item| *item).is_empty());
    }

    #[test]
    fn failed_job_reported_in_its_place() {
        let items = ["tt", "ss_hot", "ff_cold"];
        let found: Vec<Result<&str, String>> = Slots::new(2).each(&items, |&corner| match corner {
            "ss_hot" => Err(format!("{corner}: ngspice failed")),
            _ => Ok(corner),
        });
        assert_eq!(found[0], Ok("tt"));
        assert_eq!(found[1], Err("ss_hot: ngspice failed".to_string()));
        assert_eq!(found[2], Ok("ff_cold"));
        let all: Result<Vec<&str>, String> = found.into_iter().collect();
        assert_eq!(all.unwrap_err(), "ss_hot: ngspice failed");
    }

    #[test]
    fn slot_freed_by_a_panicking_job() {
        let slots = Slots::new(1);
        let caught = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| {
            slots.hold(|| panic!("the job failed"));
        }));
        assert!(caught.is_err());
        assert_eq!(slots.hold(|| 7), 7);
    }

    #[test]
    fn slots_shared_by_threads_of_their_own() {
        // Two searches of three runs each share one slot, as the cancellation's corners do.
        let slots = Slots::new(1);
        let running = AtomicUsize::new(0);
        let busiest = AtomicUsize::new(0);
        let run = |name: &str| {
            slots.hold(|| {
                let now = running.fetch_add(1, Ordering::SeqCst) + 1;
                busiest.fetch_max(now, Ordering::SeqCst);
                std::thread::sleep(Duration::from_millis(2));
                running.fetch_sub(1, Ordering::SeqCst);
                name.to_string()
            })
        };
        let search = |corner: &str| {
            (1..=3)
                .map(|round| run(&format!("{corner} {round}")))
                .collect::<Vec<_>>()
        };
        let (first, second) = together(|| search("tt"), || search("fs"));
        assert_eq!(first, ["tt 1", "tt 2", "tt 3"]);
        assert_eq!(second, ["fs 1", "fs 2", "fs 3"]);
        assert_eq!(busiest.load(Ordering::SeqCst), 1);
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
