use std::fmt;
use std::ops::RangeInclusive;

use crate::spice::failure;

/// Fingers swept either side of the rounded prediction.
pub const SPAN: i64 = 6;

/// The binding range's shares of the smaller and of the larger prediction.
pub const RANGE_LOW: f64 = 0.4;
pub const RANGE_HIGH: f64 = 2.5;

/// A corner counts only where the two stages' predictions lie this many fingers apart.
pub const SEPARATION: f64 = 3.0;

/// How far the optimum may lie from its own prediction, in fingers.
pub const PROOF_LIMIT: f64 = 1.0;

/// How far the convergence run's |reading| may lie from the sweep's, in dB.
pub const CONVERGENCE_LIMIT_DB: f64 = 0.5;

// Distances are differences of recorded fingers, so a limit met exactly can come out a few
// ulps past it. This slack keeps such a case on the passing side.
const SLACK: f64 = 1e-9;

// READING

/// A complex amplitude at the IM2 frequency, peak value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Phasor {
    pub re: f64,
    pub im: f64,
}

impl Phasor {
    pub fn magnitude(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn over(self, other: Phasor) -> Phasor {
        let scale = other.re * other.re + other.im * other.im;
        Phasor {
            re: (self.re * other.re + self.im * other.im) / scale,
            im: (self.im * other.re - self.re * other.im) / scale,
        }
    }
}

/// What one run read: the common-mode IM2 current into nodes A and B, and node A's mean.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub fingers: u32,
    pub current: Phasor,
    pub node_a_mean: f64,
}

impl Reading {
    /// The values that the deck's control block printed, from its log.
    pub fn parse(log: &str, fingers: u32) -> Result<Reading, String> {
        if let Some(line) = failure(log) {
            return Err(format!("the log reports a failure: {line}"));
        }
        let value = |name: &str| -> Result<f64, String> {
            let prefix = format!("{name} =");
            let mut found = log
                .split(['\n', '\r'])
                .map(str::trim)
                .filter_map(|line| line.strip_prefix(prefix.as_str()));
            let text = found.next().ok_or_else(|| format!("the log prints no {name}"))?;
            if found.next().is_some() {
                return Err(format!("the log prints {name} more than once"));
            }
            text.trim()
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| format!("the log's {name} line is garbled: {name} = {}", text.trim()))
        };
        Ok(Reading {
            fingers,
            current: Phasor {
                re: value("im2_re")?,
                im: value("im2_im")?,
            },
            node_a_mean: value("node_a_mean")?,
        })
    }
}

// RANGE

/// The finger counts of M3a swept around a prediction: the nearest whole finger, six either
/// side, never below one.
pub fn range(prediction: f64) -> RangeInclusive<u32> {
    let centre = prediction.round() as i64;
    let bound = |fingers: i64| fingers.max(1) as u32;
    bound(centre - SPAN)..=bound(centre + SPAN)
}

/// The binding range: from 0.4 times the smaller to 2.5 times the larger of the two
/// stages' predictions, outward to whole fingers, never below one.
pub fn wide_range(own: f64, other: f64) -> RangeInclusive<u32> {
    let low = (RANGE_LOW * own.min(other)).floor().max(1.0) as u32;
    let high = (RANGE_HIGH * own.max(other)).ceil().max(low as f64) as u32;
    low..=high
}

/// The two whole finger counts either side of a prediction.
pub fn either_side(prediction: f64) -> RangeInclusive<u32> {
    let below = prediction.floor().max(1.0) as u32;
    below..=below + 1
}

/// The one finger count that runs again with the convergence setting.
pub fn convergence_fingers(prediction: f64) -> u32 {
    (prediction.round() as i64).max(1) as u32
}

// OPTIMUM

/// Each swept reading over the reading without M3a, in finger order.
pub fn relative(readings: &[Reading], reference: Phasor) -> Result<Vec<(u32, Phasor)>, String> {
    if reference.magnitude() == 0.0 {
        return Err("the reading without M3a is zero".into());
    }
    let mut points: Vec<(u32, Phasor)> = readings
        .iter()
        .map(|reading| (reading.fingers, reading.current.over(reference)))
        .collect();
    points.sort_by_key(|(fingers, _)| *fingers);
    if let Some(pair) = points.windows(2).find(|pair| pair[0].0 == pair[1].0) {
        return Err(format!("two readings at {} fingers", pair[0].0));
    }
    Ok(points)
}

/// The finger count where Re z crosses zero, linear between the two counts either side.
/// No crossing or more than one leaves the sweep undecided, and the error says which.
pub fn crossing(points: &[(u32, Phasor)]) -> Result<f64, String> {
    let mut sorted = points.to_vec();
    sorted.sort_by_key(|(fingers, _)| *fingers);
    let (Some(first), Some(last)) = (sorted.first(), sorted.last()) else {
        return Err("no readings".into());
    };
    let span = format!("{}..{} fingers", first.0, last.0);
    let crossings: Vec<f64> = sorted
        .windows(2)
        .filter(|pair| (pair[0].1.re >= 0.0) != (pair[1].1.re >= 0.0))
        .map(|pair| {
            let ((low, below), (high, above)) = (pair[0], pair[1]);
            low as f64 + below.re / (below.re - above.re) * (high - low) as f64
        })
        .collect();
    match crossings[..] {
        [optimum] => Ok(optimum),
        [] => Err(format!("Re z does not cross zero over {span}")),
        _ => Err(format!(
            "Re z crosses zero {} times over {span}, at {}",
            crossings.len(),
            crossings
                .iter()
                .map(|fingers| format!("{fingers:.2}"))
                .collect::<Vec<_>>()
                .join(", ")
        )),
    }
}

/// The deepest 20 log10 |z| over the swept counts, in dB against no M3a.
pub fn depth_db(points: &[(u32, Phasor)]) -> f64 {
    let least = points.iter().map(|(_, z)| z.magnitude()).fold(f64::INFINITY, f64::min);
    20.0 * least.log10()
}

// JUDGEMENT

/// The binding proof: the optimum within one finger of its own stage's prediction, and
/// nearer it than the other stage's.
pub fn prove(optimum: f64, own: f64, other: f64) -> Result<(), String> {
    let distance = optimum - own;
    let other_distance = optimum - other;
    if other_distance.abs() <= distance.abs() {
        return Err(format!(
            "finding 6: the optimum {optimum:.3} lies {:.3} fingers from the other stage's prediction {other:.3}, \
             no farther than {:.3} from its own {own:.3}",
            other_distance.abs(),
            distance.abs()
        ));
    }
    if distance.abs() > PROOF_LIMIT + SLACK {
        return Err(format!(
            "the optimum {optimum:.3} lies {distance:+.3} fingers from its prediction {own:.3}, past {PROOF_LIMIT}"
        ));
    }
    Ok(())
}

/// Refuses a corner whose two stages' predictions lie under three fingers apart, where a
/// sizer using the wrong equation could pass (finding 25).
pub fn counts(own: f64, other: f64) -> Result<(), String> {
    let apart = (own - other).abs();
    if apart + SLACK >= SEPARATION {
        return Ok(());
    }
    Err(format!(
        "finding 25: the two stages' predictions {own:.3} and {other:.3} lie {apart:.3} fingers apart, \
         under {SEPARATION}, so the corner does not count"
    ))
}

/// 20 log10 of the convergence run's |reading| over the sweep's at the same finger count.
pub fn convergence_db(sweep: Phasor, fine: Phasor) -> f64 {
    20.0 * (fine.magnitude() / sweep.magnitude()).log10()
}

pub fn judge_convergence(difference_db: f64) -> Result<(), String> {
    if difference_db.is_finite() && difference_db.abs() <= CONVERGENCE_LIMIT_DB + SLACK {
        return Ok(());
    }
    Err(format!(
        "the convergence run differs by {difference_db:+.2} dB, past {CONVERGENCE_LIMIT_DB} dB"
    ))
}

// VERDICT

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Pass,
    /// A diagnostic form that decided its optimum, which gates nothing.
    Diagnostic,
    Fail(String),
    Undecided(String),
    /// A convergence failure, which the misses list does not excuse.
    Unconverged(String),
    ListedMiss(String),
    ListedNowPasses,
}

impl Verdict {
    pub fn fails(&self) -> bool {
        matches!(self, Verdict::Fail(_) | Verdict::Undecided(_) | Verdict::Unconverged(_))
    }

    /// The verdict once the sweep is found on the misses list.
    pub fn listed(self) -> Verdict {
        match self {
            Verdict::Pass | Verdict::Diagnostic => Verdict::ListedNowPasses,
            Verdict::Fail(why) => Verdict::ListedMiss(format!("fail: {why}")),
            Verdict::Undecided(why) => Verdict::ListedMiss(format!("undecided: {why}")),
            other => other,
        }
    }
}

impl fmt::Display for Verdict {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Verdict::Pass => f.write_str("pass"),
            Verdict::Diagnostic => f.write_str("diagnostic"),
            Verdict::Fail(why) => write!(f, "fail: {why}"),
            Verdict::Undecided(why) => write!(f, "undecided: {why}"),
            Verdict::Unconverged(why) => write!(f, "fail: {why}"),
            Verdict::ListedMiss(why) => write!(f, "listed miss ({why})"),
            Verdict::ListedNowPasses => f.write_str("listed miss now passes: take it off the list"),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reading(fingers: u32, re: f64, im: f64) -> Reading {
        Reading {
            fingers,
            current: Phasor { re, im },
            node_a_mean: 0.3,
        }
    }

    const REFERENCE: Phasor = Phasor { re: 2e-7, im: -1e-7 };

    /// Readings whose Re z is the given value at each finger count.
    fn readings(values: &[(u32, f64)]) -> Vec<Reading> {
        values
            .iter()
            .map(|&(fingers, re_z)| {
                let current = Phasor {
                    re: re_z * REFERENCE.re - 0.2 * REFERENCE.im,
                    im: re_z * REFERENCE.im + 0.2 * REFERENCE.re,
                };
                reading(fingers, current.re, current.im)
            })
            .collect()
    }

    fn optimum(values: &[(u32, f64)]) -> Result<f64, String> {
        crossing(&relative(&readings(values), REFERENCE).unwrap())
    }

    #[test]
    fn one_crossing_interpolates() {
        let values = [(14, 0.5), (15, 0.2), (16, -0.2), (17, -0.6)];
        let found = optimum(&values).unwrap();
        assert!((found - 15.5).abs() < 1e-12, "{found}");
        let values = [(14, 0.3), (15, 0.1), (16, -0.3)];
        assert!((optimum(&values).unwrap() - 15.25).abs() < 1e-12);
        let points = relative(&readings(&values), REFERENCE).unwrap();
        assert!((points[0].1.re - 0.3).abs() < 1e-12 && (points[0].1.im - 0.2).abs() < 1e-12);
    }

    #[test]
    fn either_finger_order_gives_one_optimum() {
        let rising = [(10, -0.4), (11, -0.1), (12, 0.3), (13, 0.6)];
        let mut falling = rising;
        falling.reverse();
        let (up, down) = (optimum(&rising).unwrap(), optimum(&falling).unwrap());
        assert_eq!(up, down);
        assert!((up - 11.25).abs() < 1e-12, "{up}");
    }

    #[test]
    fn no_crossing_or_two_undecided() {
        let error = optimum(&[(10, 0.4), (11, 0.2), (12, 0.1)]).unwrap_err();
        assert!(error.contains("does not cross zero over 10..12 fingers"), "{error}");
        let error = optimum(&[(10, 0.4), (11, -0.2), (12, 0.1), (13, 0.3)]).unwrap_err();
        assert!(error.contains("crosses zero 2 times"), "{error}");
        assert!(crossing(&[]).is_err());
        let twice = [reading(10, 1e-7, 0.0), reading(10, 2e-7, 0.0)];
        assert!(relative(&twice, REFERENCE).is_err());
        assert!(relative(&twice[..1], Phasor { re: 0.0, im: 0.0 }).is_err());
    }

    #[test]
    fn depth_is_the_least_magnitude() {
        let points = [(1, Phasor { re: 0.1, im: 0.0 }), (2, Phasor { re: 0.0, im: 0.01 })];
        assert!((depth_db(&points) + 40.0).abs() < 1e-9);
    }

    const LOG: &str = "Circuit: N sweep\n Reference value :  5.86844e-07\r\
                       im2_re = -1.53161645400e-07\nim2_im = -1.41595473912e-07\n\
                       node_a_mean = 5.071645935526e-01\nNote: Simulation executed from .control section\n";

    #[test]
    fn log_values_parse() {
        let found = Reading::parse(LOG, 16).unwrap();
        assert_eq!(found.fingers, 16);
        assert_eq!(
            found.current,
            Phasor {
                re: -1.53161645400e-07,
                im: -1.41595473912e-07
            }
        );
        assert_eq!(found.node_a_mean, 5.071645935526e-01);
    }

    #[test]
    fn garbled_or_short_logs_fail() {
        let garbled = LOG.replace("im2_re = -1.53161645400e-07", "im2_re = -1.5316.1645400e-07");
        let error = Reading::parse(&garbled, 16).unwrap_err();
        assert!(error.contains("im2_re line is garbled"), "{error}");
        let missing = LOG.replace("im2_im = -1.41595473912e-07\n", "");
        let error = Reading::parse(&missing, 16).unwrap_err();
        assert!(error.contains("prints no im2_im"), "{error}");
        let failed = format!("{LOG}error: the linearized record holds 7681 points where the DFT needs 19201\n");
        let error = Reading::parse(&failed, 16).unwrap_err();
        assert!(error.contains("7681 points"), "{error}");
        let twice = format!("{LOG}im2_re = 1e-7\n");
        assert!(Reading::parse(&twice, 16).is_err());
        let infinite = LOG.replace("node_a_mean = 5.071645935526e-01", "node_a_mean = inf");
        assert!(Reading::parse(&infinite, 16).is_err());
    }

    #[test]
    fn proof_holds_within_one_finger() {
        for sign in [1.0, -1.0] {
            assert_eq!(prove(16.0 + sign * 1.0, 16.0, 8.0), Ok(()), "{sign}");
            let error = prove(16.0 + sign * 1.01, 16.0, 8.0).unwrap_err();
            assert!(error.contains("past 1"), "{error}");
        }
        assert_eq!(prove(15.99873 + 1.0, 15.99873, 8.259082), Ok(()));
    }

    #[test]
    fn proof_fails_nearer_the_other_prediction() {
        let error = prove(10.6, 10.0, 11.0).unwrap_err();
        assert!(error.contains("finding 6"), "{error}");
        assert_eq!(prove(10.6, 11.0, 10.0), Ok(()));
        assert_eq!(prove(7.5, 8.0, 16.0), Ok(()));
        let error = prove(7.5, 16.0, 8.0).unwrap_err();
        assert!(error.contains("finding 6"), "{error}");
    }

    #[test]
    fn convergence_within_half_a_decibel() {
        assert!(judge_convergence(0.49).is_ok());
        assert!(judge_convergence(-0.49).is_ok());
        assert!(judge_convergence(0.51).is_err());
        assert!(judge_convergence(-0.51).is_err());
        assert!(judge_convergence(f64::NAN).is_err());
        let sweep = Phasor { re: 3e-8, im: 4e-8 };
        let fine = Phasor { re: -5e-8, im: 0.0 };
        assert!(convergence_db(sweep, fine).abs() < 1e-12);
    }

    #[test]
    fn range_is_six_fingers_either_side() {
        assert_eq!(range(15.6), 10..=22);
        assert_eq!(range(3.2), 1..=9);
        assert_eq!(convergence_fingers(15.6), 16);
        assert_eq!(convergence_fingers(0.3), 1);
    }

    #[test]
    fn wide_range_spans_both_predictions() {
        assert_eq!(wide_range(16.02, 8.83), 3..=41);
        assert_eq!(wide_range(8.83, 16.02), 3..=41);
        assert_eq!(wide_range(2.0, 1.0), 1..=5);
        assert_eq!(wide_range(10.0, 20.0), 4..=50);
        assert_eq!(either_side(16.02), 16..=17);
        assert_eq!(either_side(16.0), 16..=17);
        assert_eq!(either_side(0.4), 1..=2);
    }

    #[test]
    fn predictions_three_fingers_apart() {
        assert_eq!(counts(16.0, 13.0), Ok(()));
        assert_eq!(counts(13.0, 16.0), Ok(()));
        for (own, other) in [(16.0, 13.01), (13.01, 16.0)] {
            let error = counts(own, other).unwrap_err();
            assert!(
                error.contains("finding 25") && error.contains("2.990 fingers apart"),
                "{error}"
            );
        }
    }

    #[test]
    fn listing_turns_failures_into_misses() {
        assert!(!Verdict::Fail("far".into()).listed().fails());
        assert!(!Verdict::Undecided("none".into()).listed().fails());
        assert_eq!(Verdict::Pass.listed(), Verdict::ListedNowPasses);
        assert!(Verdict::Unconverged("0.6 dB".into()).listed().fails());
        assert!(Verdict::ListedNowPasses.to_string().contains("take it off the list"));
    }
}
