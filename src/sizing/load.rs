use super::mismatch::ResistorMismatch;
use super::{SizingError, LOAD_LENGTHS, LOAD_WIDTH};

/// R_L's relative sigma a side may be at most this, the spread of the seven strings of
/// 1.41 um units that the wide segments replaced.
pub const LOAD_SIGMA: f64 = 0.0055;

pub const MOST_LOAD_SEGMENTS: u32 = 8;

/// Segment lengths in um, on the layout grid.
pub const LENGTH_GRID: f64 = 0.005;
pub const SHORTEST_SEGMENT: f64 = 1.0;
pub const LONGEST_SEGMENT: f64 = 100.0;

/// One load segment at one corner, as heads plus a body that grows with its length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Segment {
    pub heads: f64,
    pub body_per_um: f64,
}

impl Segment {
    /// The straight line through the segment's values at the two characterised lengths.
    pub fn from_values(values: [f64; 2]) -> Result<Segment, String> {
        let [short, long] = values;
        let [first, last] = LOAD_LENGTHS;
        if !(short.is_finite() && long.is_finite() && short > 0.0 && long > short) {
            return Err(format!(
                "the load segment reads {short} Ohm at {first} um and {long} Ohm at {last} um, which is no resistor"
            ));
        }
        let body_per_um = (long - short) / (last - first);
        let heads = short - body_per_um * first;
        if !(heads > 0.0) {
            return Err(format!("the load segment's heads come out at {heads} Ohm"));
        }
        Ok(Segment { heads, body_per_um })
    }

    /// ngspice keeps the body at its tnom value and moves the heads with temperature, so
    /// the card's body factor applies to the body alone.
    pub fn value(&self, length: f64, body_factor: f64) -> f64 {
        self.heads + self.body_per_um * length * body_factor
    }
}

/// Each side's R_L, `segments` segments of LOAD_WIDTH by `length` um in parallel.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shape {
    pub segments: u32,
    pub length: f64,
}

impl Shape {
    pub fn value(&self, segment: &Segment, body_factor: f64) -> f64 {
        segment.value(self.length, body_factor) / self.segments as f64
    }

    /// The summed width of the segments, which the netlists simulate as one instance.
    pub fn width(&self) -> f64 {
        LOAD_WIDTH * self.segments as f64
    }

    pub fn area(&self) -> f64 {
        self.width() * self.length
    }

    /// The relative sigma of one side. Each segment draws its body and its two heads
    /// apart from the others, so the parallel segments spread as one piece of their
    /// summed width.
    pub fn sigma(&self, segment: &Segment, mismatch: &ResistorMismatch) -> Result<f64, String> {
        let body = segment.body_per_um * self.length;
        let total = body + segment.heads;
        let body_part = body / total * mismatch.body(self.width(), self.length)?;
        let head_part = segment.heads / total * mismatch.head(self.width())?;
        Ok(body_part.hypot(head_part))
    }
}

/// The longest length on the grid, from the shortest segment up, that `fits` accepts,
/// or the error of the shortest when none does. `fits` must hold up to some length and
/// fail beyond it, as the headroom does.
pub fn longest_fitting(fits: impl Fn(f64) -> Result<(), SizingError>) -> Result<f64, SizingError> {
    let length = |step: i64| (step as f64 * LENGTH_GRID * 1000.0).round() / 1000.0;
    let mut low = (SHORTEST_SEGMENT / LENGTH_GRID).round() as i64;
    let mut high = (LONGEST_SEGMENT / LENGTH_GRID).round() as i64;
    fits(length(low))?;
    if fits(length(high)).is_ok() {
        return Ok(length(high));
    }
    while high - low > 1 {
        let middle = (low + high) / 2;
        match fits(length(middle)) {
            Ok(()) => low = middle,
            Err(_) => high = middle,
        }
    }
    Ok(length(low))
}

/// The fewest segments whose sigma meets the budget, with the sigma of each count from
/// `sigma_of`.
pub fn fewest_segments(budget: f64, sigma_of: impl Fn(u32) -> Result<f64, SizingError>) -> Result<u32, SizingError> {
    let mut last = f64::NAN;
    for segments in 1..=MOST_LOAD_SEGMENTS {
        last = sigma_of(segments)?;
        if !last.is_finite() {
            return Err(SizingError(format!("R_L: {segments} segments give a sigma of {last}")));
        }
        if last <= budget {
            return Ok(segments);
        }
    }
    Err(SizingError(format!(
        "R_L: {MOST_LOAD_SEGMENTS} segments a side spread by {:.3}%, over the {:.3}% budget",
        last * 100.0,
        budget * 100.0
    )))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    // The kit's card by hand, as the characterisation's test has it
    fn by_hand(length: f64) -> f64 {
        let width = LOAD_WIDTH - 0.056;
        2000.0 * (length - 0.0592) / width + 2.0 * 188.2 / (width + 1.41)
    }

    fn segment() -> Segment {
        Segment::from_values(LOAD_LENGTHS.map(by_hand)).unwrap()
    }

    fn mismatch() -> ResistorMismatch {
        let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is set"));
        ResistorMismatch::read(&root).unwrap()
    }

    #[test]
    fn segment_from_two_lengths() {
        let found = segment();
        assert!((found.value(7.0, 1.0) - by_hand(7.0)).abs() < 1e-9);
        let heads = 2.0 * 188.2 / (LOAD_WIDTH - 0.056 + 1.41) - 2000.0 * 0.0592 / (LOAD_WIDTH - 0.056);
        assert!((found.heads - heads).abs() < 1e-9, "{found:?}");
        // the body factor leaves the heads alone
        let cold = found.value(7.0, 1.2) - found.value(7.0, 1.0);
        assert!((cold - 0.2 * found.body_per_um * 7.0).abs() < 1e-9);
        let shape = Shape {
            segments: 2,
            length: 7.0,
        };
        assert!((shape.value(&found, 1.0) - by_hand(7.0) / 2.0).abs() < 1e-9);
        assert_eq!(shape.width(), 11.46);
    }

    #[test]
    fn garbled_segment_values_refused() {
        assert!(Segment::from_values([100.0, 90.0]).is_err());
        assert!(Segment::from_values([f64::NAN, 90.0]).is_err());
        assert!(Segment::from_values([0.0, 90.0]).is_err());
        // a line through the origin or below it has no heads
        assert!(Segment::from_values([100.0, 1000.0]).is_err());
    }

    #[test]
    fn sigma_by_hand() {
        let shape = Shape {
            segments: 2,
            length: 7.2,
        };
        let found = segment();
        let body = found.body_per_um * 7.2;
        let total = body + found.heads;
        let expected =
            (body / total * 4.64e-2 / (11.46f64 * 7.2).sqrt()).hypot(found.heads / total * 6.3e-2 / 11.46f64.sqrt());
        let sigma = shape.sigma(&found, &mismatch()).unwrap();
        assert!((sigma / expected - 1.0).abs() < 1e-9, "{sigma} against {expected}");
        // about half a percent, as the review's two 5.73 um segments a side
        assert!(sigma > 0.0045 && sigma < 0.0055, "{sigma}");
    }

    #[test]
    fn longest_length_just_inside() {
        let limit = |edge: f64| {
            move |length: f64| match length <= edge + 1e-9 {
                true => Ok(()),
                false => Err(SizingError(format!("{length} past {edge}"))),
            }
        };
        assert!((longest_fitting(limit(7.2)).unwrap() - 7.2).abs() < 1e-9);
        assert!((longest_fitting(limit(7.2049)).unwrap() - 7.2).abs() < 1e-9);
        assert_eq!(longest_fitting(limit(500.0)).unwrap(), LONGEST_SEGMENT);
        let error = longest_fitting(limit(0.5)).unwrap_err();
        assert!(error.0.contains("past 0.5"), "{error}");
    }

    #[test]
    fn fewest_segments_just_past_the_budget() {
        let sigmas = [0.0101, 0.0051, 0.0034];
        let sigma_of = |segments: u32| Ok(sigmas.get(segments as usize - 1).copied().unwrap_or(0.001));
        assert_eq!(fewest_segments(0.0051, sigma_of).unwrap(), 2);
        assert_eq!(fewest_segments(0.00509, sigma_of).unwrap(), 3);
        assert_eq!(fewest_segments(0.02, sigma_of).unwrap(), 1);
        let error = fewest_segments(1e-4, sigma_of).unwrap_err();
        assert!(error.0.contains("8 segments"), "{error}");
        assert!(fewest_segments(0.01, |_| Ok(f64::NAN)).is_err());
    }
}
