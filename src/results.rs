use std::fmt::Write;

use crate::comparisons::{Value, Values};
use crate::sizing::report::{section, table};

/// The rows that the benches measure at every corner, in the order of the table.
pub const CORNER_ROWS: [&str; 4] = ["gain", "iip3", "supply_current", "bandwidth"];

/// The row held over mismatch samples.
pub const SAMPLED_ROW: &str = "iip2";

/// The project's readings at tt: the two-tone bench and its convergence run.
const CONVERGENCE: [(&str, &str, &str); 2] = [
    ("4 MHz IM2", "im2_tt", "im2_fine_tt"),
    ("10 MHz IM3", "im3_tt", "im3_fine_tt"),
];

const SINGLE_TONES: [(&str, &str); 2] = [
    ("2.402 GHz alone", "first_tone_bin4_tt"),
    ("2.406 GHz alone", "second_tone_bin4_tt"),
];

/// One line of signoff's spec/table.md.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub row: String,
    pub limit: String,
    pub worst: String,
    pub unit: String,
    pub place: String,
    pub status: String,
}

/// A row's bound as table.md words it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    AtLeast(f64),
    AtMost(f64),
}

impl Bound {
    pub fn parse(text: &str) -> Result<Bound, String> {
        let number = |rest: &str| {
            rest.trim()
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| format!("the limit '{text}' holds no number"))
        };
        if let Some(rest) = text.strip_prefix("at least ") {
            Ok(Bound::AtLeast(number(rest)?))
        } else if let Some(rest) = text.strip_prefix("at most ") {
            Ok(Bound::AtMost(number(rest)?))
        } else {
            Err(format!("the limit '{text}' is neither 'at least' nor 'at most'"))
        }
    }

    pub fn holds(self, value: f64) -> bool {
        match self {
            Bound::AtLeast(limit) => value >= limit,
            Bound::AtMost(limit) => value <= limit,
        }
    }

    /// Whether `value` lies further on the failing side than `other`.
    pub fn worse(self, value: f64, other: f64) -> bool {
        match self {
            Bound::AtLeast(_) => value < other,
            Bound::AtMost(_) => value > other,
        }
    }
}

/// The body lines of table.md, refusing a line with another count of cells.
pub fn parse_table(text: &str) -> Result<Vec<Line>, String> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let (_, header) = lines.next().ok_or("the table is empty")?;
    let names: Vec<&str> = cells(header);
    if names != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"] {
        return Err(format!("line 1 is not the header of signoff's spec table: {header}"));
    }
    let mut found = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let fields = cells(line);
        if fields.iter().all(|field| field.chars().all(|c| c == '-' || c == ':')) {
            continue;
        }
        let [row, limit, worst, unit, place, _, _, status] = fields[..] else {
            return Err(format!(
                "line {number} has {} cells where 8 were expected: {line}",
                fields.len()
            ));
        };
        if row.is_empty() || status.is_empty() {
            return Err(format!("line {number} leaves its row or status empty: {line}"));
        }
        found.push(Line {
            row: row.into(),
            limit: limit.into(),
            worst: worst.into(),
            unit: unit.into(),
            place: place.into(),
            status: status.into(),
        });
    }
    if found.is_empty() {
        return Err("the table holds no rows".into());
    }
    Ok(found)
}

fn cells(line: &str) -> Vec<&str> {
    let line = line.trim();
    let inner = line.strip_prefix('|').unwrap_or(line);
    let inner = inner.strip_suffix('|').unwrap_or(inner);
    inner.split('|').map(str::trim).collect()
}

// STATISTICS

/// The worst of a row's values against its bound, the first of equal values kept.
pub fn worst(bound: Bound, values: &[&Value]) -> Result<Value, String> {
    let mut found: Option<&Value> = None;
    for value in values {
        if found.map_or(true, |best| bound.worse(value.value, best.value)) {
            found = Some(value);
        }
    }
    found
        .cloned()
        .ok_or_else(|| "no values to pick the worst of".to_string())
}

pub fn median(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        return Err("a median needs finite values".into());
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 {
        sorted[middle]
    } else {
        (sorted[middle - 1] + sorted[middle]) / 2.0
    })
}

// REPORT

/// The corners of the run, in the order that values.csv first gives them.
fn corners(values: &Values) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for line in &values.lines {
        if !line.place.contains(' ') && !found.contains(&line.place) {
            found.push(line.place.clone());
        }
    }
    found
}

fn nominal<'a>(values: &'a Values, row: &str, corner: &str) -> Result<&'a Value, String> {
    values
        .lines
        .iter()
        .find(|line| line.row == row && line.place == corner && line.netlist == "schematic")
        .ok_or_else(|| format!("values.csv has no schematic value of {row} at {corner}"))
}

fn samples<'a>(values: &'a Values, row: &str, corner: &str) -> Vec<&'a Value> {
    let prefix = format!("{corner} sample ");
    values
        .lines
        .iter()
        .filter(|line| line.row == row && line.netlist == "schematic" && line.place.starts_with(&prefix))
        .collect()
}

fn figure(value: f64) -> String {
    format!("{value:.2}")
}

/// doc/schematic_results.rst from signoff's spec/table.md and spec/values.csv.
pub fn report(table_text: &str, values_text: &str) -> Result<String, String> {
    let lines = parse_table(table_text).map_err(|error| format!("table.md: {error}"))?;
    let values = Values::parse(values_text).map_err(|error| format!("values.csv: {error}"))?;
    let corners = corners(&values);
    if corners.is_empty() {
        return Err("values.csv holds no corner".into());
    }

    let mut text = String::new();
    writeln!(
        text,
        ".. Generated by `diode-mirror-sizer schematic-report` from signoff's spec/table.md and\n\
         .. spec/values.csv, through `make results`. Edit the benches, not this file.\n"
    )
    .unwrap();
    writeln!(text, "Schematic results\n=================\n").unwrap();
    writeln!(
        text,
        "These figures come from ``signoff run signoff/mixer.toml`` in ``make test``, which\n\
         simulates the mixer's schematic at every corner, and the specification's mismatch\n\
         samples for IIP2. ``make test`` writes this file again from that run and fails when\n\
         it differs from the committed one, so the figures are those of the commit that\n\
         holds them. doc/benches.rst gives the benches.\n"
    )
    .unwrap();

    // ROWS
    section(&mut text, "Rows");
    let rows: Vec<Vec<String>> = lines
        .iter()
        .map(|line| {
            vec![
                line.row.clone(),
                line.limit.clone(),
                line.worst.clone(),
                line.unit.clone(),
                line.place.clone(),
                line.status.clone(),
            ]
        })
        .collect();
    table(
        &mut text,
        "Every row of the run as signoff gives it, worst value over the corners and samples",
        &["Row", "Limit", "Worst", "Unit", "Where", "Status"],
        &rows,
    );

    // EVERY CORNER
    section(&mut text, "Every corner");
    let mut header = vec!["Row".to_string(), "Unit".to_string()];
    header.extend(corners.iter().cloned());
    let mut rows = Vec::new();
    for row in CORNER_ROWS {
        let mut cells = vec![row.to_string(), nominal(&values, row, &corners[0])?.unit.clone()];
        for corner in &corners {
            cells.push(figure(nominal(&values, row, corner)?.value));
        }
        rows.push(cells);
    }
    let header: Vec<&str> = header.iter().map(String::as_str).collect();
    table(
        &mut text,
        "The nominal run of each bench at each corner",
        &header,
        &rows,
    );

    // IIP2 OVER MISMATCH
    section(&mut text, "IIP2 over mismatch");
    // The sampled row is the one whose worst value is a mismatch sample
    let line = lines
        .iter()
        .find(|line| line.place.contains(" sample "))
        .ok_or("table.md has no row whose worst value is a mismatch sample")?;
    let bound = Bound::parse(&line.limit)?;
    let mut rows = Vec::new();
    for corner in &corners {
        let drawn = samples(&values, SAMPLED_ROW, corner);
        if drawn.is_empty() {
            return Err(format!("values.csv has no {SAMPLED_ROW} sample at {corner}"));
        }
        let worst = worst(bound, &drawn)?;
        let spread: Vec<f64> = drawn.iter().map(|value| value.value).collect();
        let outside = drawn.iter().filter(|value| !bound.holds(value.value)).count();
        rows.push(vec![
            corner.clone(),
            drawn.len().to_string(),
            figure(worst.value),
            worst.place.trim_start_matches(corner.as_str()).trim().to_string(),
            figure(median(&spread)?),
            outside.to_string(),
        ]);
    }
    table(
        &mut text,
        &format!(
            "IIP2 of the mismatch samples at each corner in {}, against {} {}",
            line.unit, line.limit, line.unit
        ),
        &[
            "Corner",
            "Samples",
            "Worst",
            "Worst sample",
            "Median",
            "Outside the limit",
        ],
        &rows,
    );

    // READINGS AT TT
    section(&mut text, "Readings at tt");
    let reading = |row: &str| -> Result<f64, String> { Ok(nominal(&values, row, "tt")?.value) };
    let mut rows = Vec::new();
    for (name, bench, fine) in CONVERGENCE {
        let (bench, fine) = (reading(bench)?, reading(fine)?);
        rows.push(vec![
            name.to_string(),
            figure(bench),
            figure(fine),
            figure((bench - fine).abs()),
        ]);
    }
    table(
        &mut text,
        "The two-tone bench's nominal tt run against its convergence run, in dBV, held within 0.5 dB by signoff's goals",
        &["Reading", "Bench", "Half step, tight tolerances", "Difference (dB)"],
        &rows,
    );
    let microvolts = |dbv: f64| 10f64.powf(dbv / 20.0) * 1e6;
    let mut rows = vec![vec![
        "both tones".to_string(),
        format!("{:.3}", microvolts(reading("im2_tt")?)),
    ]];
    for (name, row) in SINGLE_TONES {
        rows.push(vec![name.to_string(), format!("{:.3}", reading(row)?)]);
    }
    table(
        &mut text,
        "The 4 MHz output at tt in uV, with both tones and with each tone alone",
        &["Tones", "4 MHz output (uV)"],
        &rows,
    );
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn value(place: &str, number: f64) -> Value {
        Value {
            row: "iip2".into(),
            place: place.into(),
            value: number,
            unit: "dBm".into(),
            netlist: "schematic".into(),
        }
    }

    #[test]
    fn bounds_read_and_hold() {
        let least = Bound::parse("at least 50").unwrap();
        assert!(least.holds(50.0) && !least.holds(49.99));
        let most = Bound::parse("at most 2.5").unwrap();
        assert!(most.holds(2.5) && !most.holds(2.51));
        for text in ["50", "at least", "at least fifty", "over 50", "at most nan"] {
            assert!(Bound::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn worst_in_both_orders() {
        let low = value("tt sample 1", 21.5);
        let high = value("tt sample 2", 60.0);
        for order in [vec![&low, &high], vec![&high, &low]] {
            assert_eq!(worst(Bound::AtLeast(50.0), &order).unwrap().place, "tt sample 1");
            assert_eq!(worst(Bound::AtMost(50.0), &order).unwrap().place, "tt sample 2");
        }
        assert!(worst(Bound::AtLeast(50.0), &[]).is_err());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn garbled_tables_refused() {
        assert!(parse_table("").is_err());
        assert!(parse_table("| Row | Limit |\n").is_err());
        let header =
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n";
        assert!(parse_table(header).is_err());
        let error = parse_table(&format!("{header}| gain | at least 12 | 14 | dB |\n")).unwrap_err();
        assert!(error.contains("4 cells where 8"), "{error}");
        let good = format!("{header}| gain | at least 12 | 14 | dB | ss_hot | 14 | 17 | met on the schematic |\n");
        assert_eq!(parse_table(&good).unwrap()[0].place, "ss_hot");
    }
}

#[cfg(test)]
mod fixtures {
    use super::*;

    fn fixture(name: &str) -> String {
        std::fs::read_to_string(format!("{}/tests/fixtures/signoff/{name}", env!("CARGO_MANIFEST_DIR"))).unwrap()
    }

    #[test]
    fn report_of_a_signoff_run() {
        let text = report(&fixture("table.md"), &fixture("values.csv")).unwrap();
        assert!(text.starts_with(".. Generated by `diode-mirror-sizer schematic-report`"));
        for lines in [
            "   * - fs\n     - 20\n     - 21.57\n     - sample 12\n     - 43.09\n     - 15\n",
            "   * - gain\n     - dB\n     - 16.34\n     - 17.87\n     - 14.11\n     - 16.22\n     - 16.27\n",
            "   * - 4 MHz IM2\n     - -133.17\n     - -133.36\n     - 0.18\n",
            "   * - both tones\n     - 0.219\n",
        ] {
            assert!(text.contains(lines), "no lines\n{lines}in\n{text}");
        }
    }

    #[test]
    fn missing_values_refused() {
        let table = fixture("table.md");
        let values = fixture("values.csv");
        for (cut, needed) in [
            ("im2_fine_tt,tt,", "im2_fine_tt at tt"),
            ("bandwidth,sf,", "bandwidth at sf"),
        ] {
            let kept: String = values
                .lines()
                .filter(|line| !line.starts_with(cut))
                .map(|line| format!("{line}\n"))
                .collect();
            let error = report(&table, &kept).unwrap_err();
            assert!(error.contains(needed), "{error}");
        }
        let no_samples: String = values
            .lines()
            .filter(|line| !line.contains("ss_hot sample"))
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(report(&table, &no_samples).unwrap_err().contains("sample at ss_hot"));
        assert!(report(&table, &values.replace("21.567", "21.5x7")).is_err());
        assert!(report(&table.replace("| at least 50 |", "| over 50 |"), &values).is_err());
        assert!(report("", &values).is_err());
    }
}
