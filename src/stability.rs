use std::f64::consts::PI;
use std::fmt::Write;
use std::path::Path;

use crate::characterise::{Corner, Specification};
use crate::spice::{in_parallel, Simulator, Table};

/// The record's columns as the stability bench writes them, with the names printed for each.
pub const NODES: [(&str, &str); 6] = [
    ("v(xdut.a)", "a"),
    ("v(xdut.b)", "b"),
    ("v(xdut.c)", "c"),
    ("v(xdut.d)", "d"),
    ("v(outp)", "outp"),
    ("v(outn)", "outn"),
];

/// Samples in the 500 ns window, at one sixteenth of the LO period.
pub const SAMPLES: usize = 19_200;
pub const WINDOW: f64 = 500e-9;
pub const SAMPLE_STEP: f64 = WINDOW / SAMPLES as f64;
pub const GRID: f64 = 1.0 / WINDOW;
pub const LO: f64 = 2.4e9;

/// Grid bins between LO harmonics.
const LO_BINS: usize = 1200;

/// Largest unexpected tone that a node may show, 1.5 mV.
///
/// It lies near the geometric mean of the sized tile's floor and the planted
/// fault's tone, so that each is about a factor of seven away.
pub const THRESHOLD: f64 = 1.5e-3;

/// Grid bins either side of DC and each LO harmonic that the Hann scan leaves out.
///
/// A full-sized tone of 1 V leaks about 10 uV into the Hann scan this far away, a
/// two-hundredth of the threshold. The plain grid scan still reads these bins.
pub const NEIGHBOURHOOD: usize = 40;

// RECORD

/// The six nodes over exactly one window, the repeated last point dropped.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub nodes: Vec<(String, Vec<f64>)>,
}

impl Record {
    /// Reads wrdata's text with one time column and a header of vector names.
    pub fn parse(text: &str) -> Result<Record, String> {
        let table = Table::parse(text).map_err(|error| format!("the stability record: {error}"))?;
        if table.names.first().map(String::as_str) != Some("time") {
            return Err(format!(
                "the stability record's header does not start with time: {}",
                table.names.join(" ")
            ));
        }
        for (column, _) in NODES {
            if table.names.iter().filter(|name| *name == column).count() > 1 {
                return Err(format!("the stability record has {column} more than once"));
            }
        }

        // linearize repeats the first point at the end
        let times = table.column("time")?;
        if times.len() != SAMPLES + 1 {
            return Err(format!(
                "the stability record holds {} points where {} were expected",
                times.len(),
                SAMPLES + 1
            ));
        }
        for pair in times.windows(2) {
            if ((pair[1] - pair[0]) / SAMPLE_STEP - 1.0).abs() > 1e-3 {
                return Err(format!(
                    "the stability record steps from {:e} to {:e} s, off its grid of {SAMPLE_STEP:e} s",
                    pair[0], pair[1]
                ));
            }
        }
        let mut nodes = Vec::new();
        for (column, name) in NODES {
            let mut samples = table
                .column(column)
                .map_err(|error| format!("the stability record has {error}"))?;
            samples.truncate(SAMPLES);
            nodes.push((name.to_string(), samples));
        }
        Ok(Record { nodes })
    }
}

// SPECTRUM

/// The largest tone of one node that is neither DC nor an LO harmonic.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tone {
    pub amplitude: f64,
    pub frequency: f64,
}

/// Discrete Fourier transform of any length whose factors are small, by recursive decimation in time.
fn transform(samples: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let length = samples.len();
    if length == 1 {
        return samples.to_vec();
    }
    let factor = (2..=length).find(|factor| length % factor == 0).unwrap();
    let part = length / factor;
    let parts: Vec<Vec<(f64, f64)>> = (0..factor)
        .map(|offset| {
            let picked: Vec<(f64, f64)> = samples.iter().skip(offset).step_by(factor).copied().collect();
            transform(&picked)
        })
        .collect();
    (0..length)
        .map(|bin| {
            let mut sum = (0.0, 0.0);
            for (offset, spectrum) in parts.iter().enumerate() {
                let angle = -2.0 * PI * (offset * bin % length) as f64 / length as f64;
                let (re, im) = spectrum[bin % part];
                let (cos, sin) = (angle.cos(), angle.sin());
                sum.0 += re * cos - im * sin;
                sum.1 += re * sin + im * cos;
            }
            sum
        })
        .collect()
}

/// Grid bins from the nearest multiple of the LO, DC included.
fn from_lo(bin: f64) -> f64 {
    let bins = LO_BINS as f64;
    (bin - (bin / bins).round() * bins).abs()
}

/// Scans every 2 MHz bin with the single-bin DFT of the benches, and every half bin under a
/// Hann window, which catches a tone between bins. The grid scan drops only DC and the LO
/// harmonics themselves, since a tone that repeats in the window leaks into no other bin.
pub fn largest_unexpected(samples: &[f64]) -> Result<Tone, String> {
    if samples.len() != SAMPLES {
        return Err(format!("{} samples where {SAMPLES} were expected", samples.len()));
    }
    let mut largest = Tone {
        amplitude: 0.0,
        frequency: f64::NAN,
    };
    let mut keep = |amplitude: f64, bin: f64| {
        if amplitude > largest.amplitude || largest.frequency.is_nan() {
            largest = Tone {
                amplitude,
                frequency: bin * GRID,
            };
        }
    };

    // GRID
    let plain: Vec<(f64, f64)> = samples.iter().map(|&value| (value, 0.0)).collect();
    let spectrum = transform(&plain);
    for (bin, &(re, im)) in spectrum.iter().enumerate().take(SAMPLES / 2) {
        if bin % LO_BINS != 0 {
            keep(2.0 * re.hypot(im) / SAMPLES as f64, bin as f64);
        }
    }

    // HALF BINS UNDER A HANN WINDOW
    let weights: Vec<f64> = (0..SAMPLES)
        .map(|index| 0.5 - 0.5 * (2.0 * PI * index as f64 / SAMPLES as f64).cos())
        .collect();
    let gain: f64 = weights.iter().sum();
    let mut padded: Vec<(f64, f64)> = samples
        .iter()
        .zip(&weights)
        .map(|(value, weight)| (value * weight, 0.0))
        .collect();
    padded.resize(2 * SAMPLES, (0.0, 0.0));
    let spectrum = transform(&padded);
    for (half, &(re, im)) in spectrum.iter().enumerate().take(SAMPLES) {
        let bin = half as f64 / 2.0;
        if from_lo(bin) > NEIGHBOURHOOD as f64 {
            keep(2.0 * re.hypot(im) / gain, bin);
        }
    }

    if !(largest.amplitude.is_finite() && largest.frequency.is_finite()) {
        return Err("the spectrum holds no finite tone".into());
    }
    Ok(largest)
}

// JUDGEMENT

/// The largest unexpected tone of each node, in the order of NODES.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub tones: Vec<(String, Tone)>,
}

impl Reading {
    pub fn read(record: &Record) -> Result<Reading, String> {
        let tones = record
            .nodes
            .iter()
            .map(|(name, samples)| {
                Ok((
                    name.clone(),
                    largest_unexpected(samples).map_err(|error| format!("{name}: {error}"))?,
                ))
            })
            .collect::<Result<_, String>>()?;
        Ok(Reading { tones })
    }

    pub fn worst(&self) -> Tone {
        self.tones.iter().map(|(_, tone)| *tone).fold(
            Tone {
                amplitude: 0.0,
                frequency: f64::NAN,
            },
            |worst, tone| {
                if tone.amplitude > worst.amplitude || worst.frequency.is_nan() {
                    tone
                } else {
                    worst
                }
            },
        )
    }

    /// The worst tone over the threshold, which signoff's goal holds under one.
    pub fn ratio(&self) -> f64 {
        self.worst().amplitude / THRESHOLD
    }

    /// The nodes whose largest tone reaches the threshold.
    pub fn failures(&self) -> Vec<String> {
        self.tones
            .iter()
            .filter(|(_, tone)| !(tone.amplitude < THRESHOLD))
            .map(|(name, tone)| {
                format!(
                    "node {name} shows {:.3} mV at {:.1} MHz, at or over {:.3} mV",
                    tone.amplitude * 1e3,
                    tone.frequency / 1e6,
                    THRESHOLD * 1e3
                )
            })
            .collect()
    }

    /// The lines that signoff judges, `name = number`.
    pub fn lines(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for (name, tone) in &self.tones {
            lines.push(format!("tone_{name}_uv = {:.6e}", tone.amplitude * 1e6));
            lines.push(format!("tone_{name}_mhz = {:.6e}", tone.frequency / 1e6));
        }
        let worst = self.worst();
        lines.push(format!("worst_dbv = {:.6e}", 20.0 * worst.amplitude.log10()));
        lines.push(format!("threshold_ratio = {:.6e}", self.ratio()));
        lines
    }
}

/// Reads a record and gives the lines to print.
pub fn check(text: &str) -> Result<Reading, String> {
    Reading::read(&Record::parse(text)?)
}

// OWN RUN OF THE BENCH

/// The record that the bench writes.
pub const RECORD: &str = "stability.txt";

/// The stability bench as a deck of its own at one corner, on the given netlist and
/// the kit's combined library. Its includes are given whole paths, so that the
/// deck runs in any folder.
pub fn deck(bench: &Path, corner: &Corner, library: &Path, netlist: &Path) -> Result<String, String> {
    let text = std::fs::read_to_string(bench).map_err(|error| format!("reading {}: {error}", bench.display()))?;
    let folder = bench.parent().unwrap_or(Path::new("."));
    let mut lines = text.lines();
    let title = lines.next().ok_or(format!("{} is empty", bench.display()))?;
    let mut deck = corner.header(title, library);
    writeln!(deck, ".param vdd={}", corner.vdd).unwrap();
    writeln!(deck, ".include \"{}\"", netlist.display()).unwrap();
    for line in lines {
        match line.trim().strip_prefix(".include ") {
            Some(name) => writeln!(deck, ".include \"{}\"", folder.join(name.trim()).display()).unwrap(),
            None => writeln!(deck, "{line}").unwrap(),
        }
    }
    Ok(deck)
}

/// Runs the bench at every corner of the specification, side by side, and reads each record.
pub fn run_corners(
    bench: &Path,
    specification: &Specification,
    netlist: &Path,
    simulator: &Simulator,
    folder: &Path,
    jobs: usize,
) -> Result<Vec<(String, Reading)>, String> {
    let library = specification.library()?;
    let results = in_parallel(&specification.corners, jobs, |corner| {
        let text = deck(bench, corner, &library, netlist)?;
        let run = simulator
            .run(&folder.join(&corner.name), &text, &[RECORD])
            .map_err(|error| error.0)?;
        let record =
            std::fs::read_to_string(run.folder.join(RECORD)).map_err(|error| format!("reading the record: {error}"))?;
        check(&record)
    });
    specification
        .corners
        .iter()
        .zip(results)
        .map(|(corner, result)| {
            Ok((
                corner.name.clone(),
                result.map_err(|error| format!("{}: {error}", corner.name))?,
            ))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A record of the six nodes, each a DC level with the given tones on node C, written as wrdata writes it.
    fn record(tones: &[(f64, f64)]) -> String {
        let mut text = String::from(" time");
        for (column, _) in NODES {
            text.push_str(&format!(" {column}"));
        }
        text.push('\n');
        let start = 100e-9;
        for index in 0..=SAMPLES {
            let time = start + index as f64 * SAMPLE_STEP;
            text.push_str(&format!(" {time:.10e}"));
            for (node, _) in NODES.iter().enumerate() {
                let mut value = 0.5 + 0.1 * node as f64;
                if node == 2 {
                    for (amplitude, frequency) in tones {
                        value += amplitude * (2.0 * PI * frequency * time + 0.3).sin();
                    }
                }
                text.push_str(&format!(" {value:.10e}"));
            }
            text.push('\n');
        }
        text
    }

    fn reading(tones: &[(f64, f64)]) -> Reading {
        check(&record(tones)).unwrap()
    }

    #[test]
    fn quiet_record_passes() {
        let found = reading(&[]);
        assert!(found.failures().is_empty() && found.ratio() < 0.01, "{found:?}");
        assert_eq!(found.lines().len(), 2 * NODES.len() + 2);
    }

    /// fLO/5 lies on the grid, so a check that looked only between bins would miss it.
    #[test]
    fn tone_on_the_grid_at_480_mhz() {
        let above = reading(&[(1.02 * THRESHOLD, 480e6)]);
        assert_eq!(above.failures().len(), 1, "{above:?}");
        assert!(above.failures()[0].contains("node c"));
        assert!((above.tones[2].1.frequency - 480e6).abs() < 1.0);
        assert!((above.tones[2].1.amplitude / THRESHOLD - 1.02).abs() < 1e-3);
        assert!(above.ratio() > 1.0);

        let below = reading(&[(0.98 * THRESHOLD, 480e6)]);
        assert!(below.failures().is_empty() && below.ratio() < 1.0, "{below:?}");
    }

    #[test]
    fn tone_between_bins_at_481_3_mhz() {
        let above = reading(&[(1.02 * THRESHOLD, 481.3e6)]);
        assert_eq!(above.failures().len(), 1, "{above:?}");
        assert!((above.tones[2].1.frequency - 481.3e6).abs() <= 0.5 * GRID);

        let below = reading(&[(0.98 * THRESHOLD, 481.3e6)]);
        assert!(below.failures().is_empty(), "{below:?}");
    }

    /// DC and the LO harmonics at full size are expected, and leak nothing past the threshold.
    #[test]
    fn lo_harmonics_of_full_size_pass() {
        let found = reading(&[(0.6, LO), (0.15, 2.0 * LO), (0.05, 3.0 * LO), (0.02, 7.0 * LO)]);
        assert!(found.failures().is_empty(), "{found:?}");
        assert!(found.ratio() < 0.01, "{found:?}");
    }

    #[test]
    fn largest_of_several_tones_is_printed() {
        for (first, second) in [(1.5e-3, 3e-3), (3e-3, 1.5e-3)] {
            let found = reading(&[(first, 300e6), (second, 700.6e6)]);
            let tone = found.tones[2].1;
            let expected = if first > second { 300e6 } else { 700.6e6 };
            assert!((tone.frequency - expected).abs() <= 0.5 * GRID, "{tone:?}");
            assert!(
                (tone.amplitude - first.max(second)).abs() < 0.03 * first.max(second),
                "{tone:?}"
            );
            let line = found
                .lines()
                .into_iter()
                .find(|line| line.starts_with("tone_c_mhz"))
                .unwrap();
            let printed: f64 = line.split(" = ").nth(1).unwrap().parse().unwrap();
            assert!((printed * 1e6 - expected).abs() <= 0.5 * GRID, "{line}");
        }
    }

    /// The worst node sets worst_dbv and threshold_ratio, whichever node comes first, and a
    /// node exactly at the threshold fails.
    #[test]
    fn worst_node_in_both_orders() {
        let tone = |amplitude: f64, frequency: f64| Tone { amplitude, frequency };
        for (a, d) in [(0.4e-3, 1.2e-3), (1.2e-3, 0.4e-3)] {
            let found = Reading {
                tones: vec![("a".into(), tone(a, 83e6)), ("d".into(), tone(d, 4802e6))],
            };
            let worst = found.worst();
            assert_eq!(worst.amplitude, a.max(d));
            assert_eq!(worst.frequency, if a > d { 83e6 } else { 4802e6 });
            assert!((found.ratio() - 0.8).abs() < 1e-12, "{found:?}");
            assert!(found.failures().is_empty());
            assert!(found
                .lines()
                .contains(&format!("worst_dbv = {:.6e}", 20.0 * 1.2e-3f64.log10())));
        }
        let at = Reading {
            tones: vec![("a".into(), tone(0.4e-3, 83e6)), ("d".into(), tone(THRESHOLD, 480e6))],
        };
        let failures = at.failures();
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(
            failures[0].starts_with("node d shows 1.500 mV at 480.0 MHz"),
            "{failures:?}"
        );
    }

    #[test]
    fn missing_node_fails() {
        let text = record(&[]).replacen(" v(xdut.d)", " v(xdut.e)", 1);
        assert!(check(&text).unwrap_err().contains("no column v(xdut.d)"));
    }

    #[test]
    fn garbled_record_fails() {
        let text = record(&[]);
        let mut lines: Vec<&str> = text.lines().collect();
        lines[500] = " 1.2e-07 0.5 0.6 zero 0.8 0.9 1.0";
        assert!(check(&lines.join("\n")).unwrap_err().contains("garbled"));

        lines[500] = " 1.2e-07 0.5 0.6 0.7 0.8 0.9";
        assert!(check(&lines.join("\n"))
            .unwrap_err()
            .contains("has 6 values for 7 names"));

        lines[500] = " 1.2e-07 0.5 0.6 nan 0.8 0.9 1.0";
        assert!(check(&lines.join("\n")).is_err());
    }

    #[test]
    fn short_or_empty_record_fails() {
        let text = record(&[]);
        let short: Vec<&str> = text.lines().take(SAMPLES + 1).collect();
        assert!(check(&short.join("\n"))
            .unwrap_err()
            .contains("19200 points where 19201"));
        let header: Vec<&str> = text.lines().take(1).collect();
        assert!(check(&header.join("\n")).is_err());
        assert!(check("").is_err());
    }

    #[test]
    fn record_off_its_time_grid_fails() {
        let text = record(&[]).replace(" 1.0002604167e-7", " 1.0003e-7");
        assert!(check(&text).unwrap_err().contains("off its grid"), "{}", &text[..300]);
    }

    /// The bench's own deck at ss_hot, from the committed bench file.
    #[test]
    fn deck_at_a_corner() {
        let corner = Corner {
            name: "ss_hot".into(),
            process: "ss".into(),
            vdd: 1.62,
            temp: 125.0,
        };
        let bench = Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/stability.sp");
        let text = deck(
            &bench,
            &corner,
            Path::new("/kit/sky130.lib.spice"),
            Path::new("/build/mixer.spice"),
        )
        .unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "stability bench at ss_hot");
        for expected in [
            ".lib \"/kit/sky130.lib.spice\" ss",
            ".temp 125",
            ".param vdd=1.62",
            ".include \"/build/mixer.spice\"",
        ] {
            assert!(lines.contains(&expected), "{expected} in {text}");
        }
        let benches = bench.parent().unwrap();
        for include in ["kick.inc", "record.inc"] {
            let expected = format!(".include \"{}\"", benches.join(include).display());
            assert!(lines.contains(&expected.as_str()), "{expected} in {text}");
        }
    }

    /// The transform against the single-bin sum of the benches on a few bins.
    #[test]
    fn transform_matches_the_single_bin_sum() {
        let samples: Vec<f64> = (0..SAMPLES)
            .map(|index| {
                let time = index as f64 * SAMPLE_STEP;
                0.3 * (2.0 * PI * 6e6 * time + 0.4).sin()
                    + 1e-3 * (2.0 * PI * 4.8e9 * time).cos()
                    + 0.01 * (index % 7) as f64
            })
            .collect();
        let plain: Vec<(f64, f64)> = samples.iter().map(|&value| (value, 0.0)).collect();
        let spectrum = transform(&plain);
        for bin in [0, 1, 3, 599, 2400, 9599] {
            let frequency = bin as f64 * GRID;
            let (mut re, mut im) = (0.0, 0.0);
            for (index, value) in samples.iter().enumerate() {
                let angle = 2.0 * PI * frequency * index as f64 * SAMPLE_STEP;
                re += value * angle.cos();
                im -= value * angle.sin();
            }
            let (fast_re, fast_im) = spectrum[bin];
            assert!(
                (fast_re - re).abs() < 1e-7 && (fast_im - im).abs() < 1e-7,
                "bin {bin}: {fast_re} {fast_im} against {re} {im}"
            );
        }
    }
}
