use std::fmt::Write;
use std::path::Path;

use super::{Outcome, Study, Swept};

/// The generated RST and its plots, each plot by file name, to be written beside it.
#[derive(Clone, Debug, PartialEq)]
pub struct Document {
    pub text: String,
    pub plots: Vec<(String, String)>,
}

// PLOT

const WIDTH: f64 = 620.0;
const HEIGHT: f64 = 340.0;
const LEFT: f64 = 56.0;
const RIGHT: f64 = 160.0;
const TOP: f64 = 16.0;
const BOTTOM: f64 = 44.0;
const COLOURS: [&str; 4] = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd"];

/// 20 log10 |z| at a finger count between two swept ones, linear in dB.
fn level(points: &[(u32, f64)], fingers: f64) -> f64 {
    for pair in points.windows(2) {
        let ((low, below), (high, above)) = (pair[0], pair[1]);
        if (low as f64..=high as f64).contains(&fingers) {
            return below + (fingers - low as f64) / (high - low) as f64 * (above - below);
        }
    }
    points[0].1
}

/// A plain step for axis ticks that gives at most about eight of them.
fn tick_step(span: f64, steps: &[f64]) -> f64 {
    steps
        .iter()
        .copied()
        .find(|step| span / step <= 8.0)
        .unwrap_or(steps[steps.len() - 1])
}

fn plot(corner: &str, sweeps: &[(&Swept, &Outcome)]) -> String {
    let curves: Vec<Vec<(u32, f64)>> = sweeps
        .iter()
        .map(|(_, outcome)| {
            outcome
                .points
                .iter()
                .map(|(fingers, z)| (*fingers, 20.0 * z.magnitude().log10()))
                .collect()
        })
        .collect();
    let predictions: Vec<(usize, f64)> = sweeps
        .iter()
        .enumerate()
        .filter(|(_, (sweep, _))| sweep.form.binding())
        .map(|(index, (sweep, _))| (index, sweep.prediction))
        .collect();

    // AXES
    let fingers = curves
        .iter()
        .flatten()
        .map(|(fingers, _)| *fingers as f64)
        .chain(predictions.iter().map(|(_, prediction)| *prediction));
    let (low, high) = fingers.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| {
        (low.min(value), high.max(value))
    });
    let (low, high) = (low.floor(), high.ceil().max(low.floor() + 1.0));
    let levels = curves.iter().flatten().map(|(_, level)| *level);
    let (bottom, top) = levels.fold((0.0f64, 0.0f64), |(bottom, top), value| {
        (bottom.min(value), top.max(value))
    });
    let (bottom, top) = (
        (bottom / 10.0).floor() * 10.0,
        ((top / 10.0).ceil() * 10.0).max(bottom + 10.0),
    );
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let x = |fingers: f64| LEFT + (fingers - low) / (high - low) * plot_width;
    let y = |level: f64| TOP + (top - level) / (top - bottom) * plot_height;

    let mut svg = String::new();
    writeln!(
        svg,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" \
         viewBox=\"0 0 {WIDTH} {HEIGHT}\" font-family=\"sans-serif\" font-size=\"11\">"
    )
    .unwrap();
    writeln!(svg, "<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>").unwrap();
    writeln!(
        svg,
        "<rect x=\"{LEFT}\" y=\"{TOP}\" width=\"{plot_width}\" height=\"{plot_height}\" fill=\"none\" stroke=\"black\"/>"
    )
    .unwrap();
    let step = tick_step(high - low, &[1.0, 2.0, 5.0, 10.0, 20.0]);
    let mut tick = (low / step).ceil() * step;
    while tick <= high + 1e-9 {
        let at = x(tick);
        let base = TOP + plot_height;
        writeln!(
            svg,
            "<line x1=\"{at:.1}\" y1=\"{base:.1}\" x2=\"{at:.1}\" y2=\"{:.1}\" stroke=\"black\"/>",
            base + 4.0
        )
        .unwrap();
        writeln!(
            svg,
            "<text x=\"{at:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{tick}</text>",
            base + 16.0
        )
        .unwrap();
        tick += step;
    }
    let step = tick_step(top - bottom, &[5.0, 10.0, 20.0, 50.0]);
    let mut tick = bottom;
    while tick <= top + 1e-9 {
        let at = y(tick);
        writeln!(
            svg,
            "<line x1=\"{:.1}\" y1=\"{at:.1}\" x2=\"{LEFT}\" y2=\"{at:.1}\" stroke=\"black\"/>",
            LEFT - 4.0
        )
        .unwrap();
        writeln!(
            svg,
            "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{tick}</text>",
            LEFT - 6.0,
            at + 4.0
        )
        .unwrap();
        tick += step;
    }
    writeln!(
        svg,
        "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">M3a fingers at {corner}</text>",
        LEFT + plot_width / 2.0,
        HEIGHT - 8.0
    )
    .unwrap();
    writeln!(
        svg,
        "<text x=\"14\" y=\"{:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 14 {:.1})\">20 log10 |z| (dB)</text>",
        TOP + plot_height / 2.0,
        TOP + plot_height / 2.0
    )
    .unwrap();

    // PREDICTIONS
    for (index, prediction) in &predictions {
        let at = x(*prediction);
        writeln!(
            svg,
            "<line x1=\"{at:.1}\" y1=\"{TOP}\" x2=\"{at:.1}\" y2=\"{:.1}\" stroke=\"{}\" stroke-dasharray=\"5 4\"/>",
            TOP + plot_height,
            COLOURS[index % COLOURS.len()]
        )
        .unwrap();
    }

    // CURVES AND OPTIMA
    for (index, ((sweep, outcome), curve)) in sweeps.iter().zip(&curves).enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let points: Vec<String> = curve
            .iter()
            .map(|(fingers, level)| format!("{:.1},{:.1}", x(*fingers as f64), y(*level)))
            .collect();
        writeln!(
            svg,
            "<polyline points=\"{}\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\"/>",
            points.join(" ")
        )
        .unwrap();
        if let Ok(optimum) = outcome.optimum {
            writeln!(
                svg,
                "<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"4\" fill=\"white\" stroke=\"{colour}\" stroke-width=\"1.5\"/>",
                x(optimum),
                y(level(curve, optimum))
            )
            .unwrap();
        }
        let row = TOP + 14.0 + 16.0 * index as f64;
        let left = WIDTH - RIGHT + 12.0;
        writeln!(
            svg,
            "<line x1=\"{left:.1}\" y1=\"{:.1}\" x2=\"{:.1}\" y2=\"{:.1}\" stroke=\"{colour}\" stroke-width=\"1.5\"/>",
            row - 4.0,
            left + 18.0,
            row - 4.0
        )
        .unwrap();
        writeln!(
            svg,
            "<text x=\"{:.1}\" y=\"{row:.1}\">{} {}</text>",
            left + 24.0,
            sweep.stage.name(),
            sweep.form.name()
        )
        .unwrap();
    }
    let row = TOP + 14.0 + 16.0 * (sweeps.len() as f64 + 0.5);
    let left = WIDTH - RIGHT + 12.0;
    writeln!(
        svg,
        "<text x=\"{left:.1}\" y=\"{row:.1}\">dashed: binding prediction</text>"
    )
    .unwrap();
    writeln!(
        svg,
        "<text x=\"{left:.1}\" y=\"{:.1}\">circle: optimum</text>",
        row + 16.0
    )
    .unwrap();
    writeln!(svg, "</svg>").unwrap();
    svg
}

// DOCUMENT

fn cell(optimum: &Result<f64, String>, undecided: &str, value: impl Fn(f64) -> String) -> String {
    optimum.as_ref().map_or(undecided.into(), |optimum| value(*optimum))
}

/// The N-sweep doc from a results file: a plot and a table for every corner.
pub fn document(study: &Study, results: &Path, output: &Path) -> Result<Document, String> {
    if study.sweeps.is_empty() {
        return Err(format!("{} holds no sweep", results.display()));
    }
    let stem = output
        .file_stem()
        .and_then(|stem| stem.to_str())
        .ok_or_else(|| format!("{} has no file name", output.display()))?;
    let outcomes = study.sweeps.iter().map(Swept::outcome).collect::<Result<Vec<_>, _>>()?;
    let mut corners: Vec<&str> = Vec::new();
    for sweep in &study.sweeps {
        if !corners.contains(&sweep.corner.as_str()) {
            corners.push(&sweep.corner);
        }
    }

    let mut text = String::new();
    writeln!(
        text,
        ".. Generated by `diode-mirror-sizer n-sweep-report --results {} {}`. Edit the study, not this file.\n",
        results.display(),
        output.display()
    )
    .unwrap();
    writeln!(text, "N sweep\n=======\n").unwrap();
    writeln!(
        text,
        "Each sweep steps M3a and M4a one finger at a time and reads the common-mode IM2\n\
         current into nodes A and B in ngspice. z is that reading over the reading without\n\
         M3a, and the optimum is where Re z crosses zero. The binding form, whole, is the\n\
         netlister's tile driven as the two-tone bench drives it, swept from 0.4 times the\n\
         smaller to 2.5 times the larger of the two stages' predictions. The other forms\n\
         are diagnostics, each swept six fingers either side of its own prediction.\n"
    )
    .unwrap();
    writeln!(
        text,
        "The readings come from ``{}``, {} transient runs in {:.0} s on {} jobs.\n",
        study.command, study.runs, study.wall_seconds, study.jobs
    )
    .unwrap();

    let mut plots = Vec::new();
    for corner in corners {
        let rows: Vec<(&Swept, &Outcome)> = study
            .sweeps
            .iter()
            .zip(&outcomes)
            .filter(|(sweep, _)| sweep.corner == corner)
            .collect();
        let name = format!("{stem}_{corner}.svg");
        plots.push((name.clone(), plot(corner, &rows)));

        writeln!(text, "{corner}\n{}\n", "-".repeat(corner.len())).unwrap();
        writeln!(
            text,
            ".. image:: {name}\n   :alt: 20 log10 |z| against M3a fingers at {corner}\n"
        )
        .unwrap();
        writeln!(
            text,
            ".. list-table:: M3a fingers at {corner}, predicted and swept\n   :header-rows: 1\n"
        )
        .unwrap();
        let header = [
            "Stage",
            "Form",
            "Predicted",
            "Optimum",
            "Distance",
            "Depth (dB)",
            "Convergence (dB)",
            "Verdict",
        ];
        let mut lines = vec![header.map(String::from).to_vec()];
        for (sweep, outcome) in rows {
            lines.push(vec![
                sweep.stage.name().to_string(),
                sweep.form.name().to_string(),
                format!("{:.3}", sweep.prediction),
                cell(&outcome.optimum, "undecided", |optimum| format!("{optimum:.3}")),
                cell(&outcome.optimum, "-", |optimum| {
                    format!("{:+.3}", optimum - sweep.prediction)
                }),
                format!("{:.1}", outcome.depth_db),
                outcome
                    .convergence_db
                    .map_or("-".into(), |difference| format!("{difference:+.2}")),
                outcome.verdict.to_string(),
            ]);
        }
        for line in lines {
            for (column, value) in line.iter().enumerate() {
                let lead = if column == 0 { "   * - " } else { "     - " };
                writeln!(text, "{lead}{value}").unwrap();
            }
        }
        writeln!(text).unwrap();
    }
    Ok(Document {
        text: text.trim_end().to_string() + "\n",
        plots,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::nsweep::{Form, Phasor, Reading, Stage};

    fn sweep(stage: Stage, form: Form, prediction: f64, centre: f64) -> Swept {
        let reading = |fingers: u32, re: f64, im: f64| Reading {
            fingers,
            current: Phasor { re, im },
            node_a_mean: 0.29,
        };
        let readings: Vec<Reading> = analysis_range(prediction)
            .map(|fingers| reading(fingers, (centre - fingers as f64) * 0.3e-7, 0.02e-7))
            .collect();
        let fingers = prediction.round() as u32;
        Swept {
            stage,
            form,
            corner: "tt".into(),
            prediction,
            other_prediction: form.binding().then_some(8.0),
            listed: None,
            reference: reading(0, 3e-7, 0.0),
            convergence: readings.iter().find(|reading| reading.fingers == fingers).copied(),
            readings,
        }
    }

    fn analysis_range(prediction: f64) -> std::ops::RangeInclusive<u32> {
        crate::nsweep::analysis::range(prediction)
    }

    #[test]
    fn document_has_a_plot_and_table_per_corner() {
        let mut summed = sweep(Stage::SummedDrain, Form::Whole, 8.26, 8.5);
        summed.other_prediction = Some(16.0);
        let mut other_corner = sweep(Stage::Tile, Form::Whole, 16.0, 16.4);
        other_corner.corner = "ss_hot".into();
        let study = Study {
            sweeps: vec![
                sweep(Stage::Tile, Form::Whole, 16.0, 16.4),
                sweep(Stage::Tile, Form::LoDc, 16.0, 30.0),
                summed,
                other_corner,
            ],
            runs: 60,
            jobs: 8,
            wall_seconds: 400.0,
            command: "diode-mirror-sizer n-sweep".into(),
        };
        let document = document(
            &study,
            Path::new("build/n_sweep/results.toml"),
            Path::new("doc/n_sweep.rst"),
        )
        .unwrap();
        let text = &document.text;
        assert!(text.starts_with(
            ".. Generated by `diode-mirror-sizer n-sweep-report --results build/n_sweep/results.toml doc/n_sweep.rst`"
        ));
        assert!(text.contains(".. image:: n_sweep_tt.svg\n"));
        assert!(text.contains(".. image:: n_sweep_ss_hot.svg\n"));
        assert!(text.contains("60 transient runs in 400 s on 8 jobs"));
        assert!(text.contains("``diode-mirror-sizer n-sweep``"));
        assert!(text.contains("     - 16.400\n     - +0.400\n"));
        assert!(text.contains("     - undecided: Re z does not cross zero"));
        let names: Vec<&str> = document.plots.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["n_sweep_tt.svg", "n_sweep_ss_hot.svg"]);
        let svg = &document.plots[0].1;
        assert!(svg.starts_with("<svg ") && svg.trim_end().ends_with("</svg>"));
        assert_eq!(svg.matches("<polyline").count(), 3);
        assert_eq!(svg.matches("stroke-dasharray").count(), 2);
        assert_eq!(svg.matches("<circle").count(), 2);
        assert!(svg.contains(">summed_drain whole</text>"));
    }

    #[test]
    fn level_between_swept_counts() {
        let points = [(10, -10.0), (11, -30.0), (12, -20.0)];
        assert_eq!(level(&points, 10.5), -20.0);
        assert_eq!(level(&points, 11.5), -25.0);
        assert_eq!(tick_step(12.0, &[1.0, 2.0, 5.0]), 2.0);
    }
}
