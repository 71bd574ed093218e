use std::fmt;

/// Half-width of the fit window around the bias, in volts.
pub const WINDOW: f64 = 0.020;

/// Order of the local polynomial.
pub const ORDER: usize = 5;

// Points closer to the window's edge than this count as inside, so that the drift of
// ngspice's sweep values (1.799999999999913) does not drop an end point.
const EDGE: f64 = 1e-9;

const NEWTON_STEPS: usize = 40;

#[derive(Clone, Debug, PartialEq)]
pub struct FitError(pub String);

impl fmt::Display for FitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for FitError {}

/// Id(Vgs) at one Vds, in magnitudes, with Vgs rising.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub vgs: Vec<f64>,
    pub id: Vec<f64>,
}

/// The paper's series around a bias, Id(vgs + v) = id + gm v + gm2 v^2 + gm3 v^3.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Coefficients {
    pub vgs: f64,
    pub id: f64,
    pub gm: f64,
    pub gm2: f64,
    pub gm3: f64,
}

impl Curve {
    pub fn new(vgs: Vec<f64>, id: Vec<f64>) -> Result<Curve, FitError> {
        if vgs.len() != id.len() {
            return Err(FitError(format!(
                "{} gate voltages against {} currents",
                vgs.len(),
                id.len()
            )));
        }
        if vgs.len() < ORDER + 1 {
            return Err(FitError(format!("a curve of {} points is too short to fit", vgs.len())));
        }
        for (index, (&v, &i)) in vgs.iter().zip(&id).enumerate() {
            if !v.is_finite() || !i.is_finite() {
                return Err(FitError(format!("point {index} is not a number: vgs {v}, id {i}")));
            }
        }
        for pair in vgs.windows(2) {
            if pair[1] <= pair[0] {
                return Err(FitError(format!(
                    "vgs does not rise from {} V to {} V",
                    pair[0], pair[1]
                )));
            }
        }
        Ok(Curve { vgs, id })
    }

    pub fn first(&self) -> f64 {
        self.vgs[0]
    }

    pub fn last(&self) -> f64 {
        self.vgs[self.vgs.len() - 1]
    }

    /// Least-squares polynomial of order ORDER through the points within WINDOW of vgs.
    pub fn fit(&self, vgs: f64) -> Result<Coefficients, FitError> {
        if !vgs.is_finite() || vgs < self.first() - EDGE || vgs > self.last() + EDGE {
            return Err(FitError(format!(
                "bias {vgs} V is outside the sweep from {} V to {} V",
                self.first(),
                self.last()
            )));
        }
        if vgs - WINDOW < self.first() - EDGE || vgs + WINDOW > self.last() + EDGE {
            return Err(FitError(format!(
                "the sweep from {} V to {} V ends inside the {} mV fit window around {vgs} V",
                self.first(),
                self.last(),
                WINDOW * 1e3
            )));
        }
        let (offsets, currents): (Vec<f64>, Vec<f64>) = self
            .vgs
            .iter()
            .zip(&self.id)
            .filter(|(&v, _)| (v - vgs).abs() <= WINDOW + EDGE)
            .map(|(&v, &i)| ((v - vgs) / WINDOW, i))
            .unzip();
        if offsets.len() < 2 * ORDER + 1 {
            return Err(FitError(format!(
                "only {} points lie within {} mV of {vgs} V, and the fit needs {}",
                offsets.len(),
                WINDOW * 1e3,
                2 * ORDER + 1
            )));
        }
        let scaled = least_squares(&offsets, &currents, ORDER)?;
        Ok(Coefficients {
            vgs,
            id: scaled[0],
            gm: scaled[1] / WINDOW,
            gm2: scaled[2] / WINDOW.powi(2),
            gm3: scaled[3] / WINDOW.powi(3),
        })
    }

    /// The fit at the Vgs where the local polynomial carries `id`.
    pub fn fit_at_current(&self, id: f64) -> Result<Coefficients, FitError> {
        let highest = self.id.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        if !id.is_finite() || id <= 0.0 || id > highest {
            return Err(FitError(format!(
                "current {id} A is outside the sweep, which reaches {highest} A"
            )));
        }

        // Start from the highest crossing, where the curve rises through the current
        // above the leakage floor.
        let below = self
            .id
            .iter()
            .rposition(|&i| i < id)
            .ok_or_else(|| FitError(format!("current {id} A lies under the whole sweep")))?;
        if below + 1 >= self.id.len() {
            return Err(FitError(format!(
                "current {id} A is outside the sweep, which reaches {highest} A"
            )));
        }
        let share = (id - self.id[below]) / (self.id[below + 1] - self.id[below]);
        let mut vgs = self.vgs[below] + share * (self.vgs[below + 1] - self.vgs[below]);

        // NEWTON ON THE LOCAL FIT
        for _ in 0..NEWTON_STEPS {
            let fit = self.fit(vgs)?;
            if fit.gm <= 0.0 {
                return Err(FitError(format!(
                    "gm is not positive at {vgs} V, so {id} A can't be solved"
                )));
            }
            let step = (id - fit.id) / fit.gm;
            if step.abs() < 1e-9 {
                return self.fit(vgs + step);
            }
            vgs += step.clamp(-WINDOW, WINDOW);
        }
        Err(FitError(format!(
            "no bias for {id} A after {NEWTON_STEPS} Newton steps"
        )))
    }
}

/// Coefficients of the least-squares polynomial through (x, y), by Householder QR.
pub fn least_squares(x: &[f64], y: &[f64], order: usize) -> Result<Vec<f64>, FitError> {
    let rows = x.len();
    let columns = order + 1;
    if rows < columns || y.len() != rows {
        return Err(FitError(format!(
            "{rows} points can't fix a polynomial of order {order}"
        )));
    }
    let mut matrix: Vec<Vec<f64>> = x
        .iter()
        .map(|&t| (0..columns).map(|k| t.powi(k as i32)).collect())
        .collect();
    let mut right = y.to_vec();

    // HOUSEHOLDER REFLECTIONS
    for column in 0..columns {
        let norm = (column..rows)
            .map(|row| matrix[row][column].powi(2))
            .sum::<f64>()
            .sqrt();
        if norm == 0.0 {
            return Err(FitError("the points are degenerate".into()));
        }
        let alpha = if matrix[column][column] > 0.0 { -norm } else { norm };
        let mut reflector: Vec<f64> = (column..rows).map(|row| matrix[row][column]).collect();
        reflector[0] -= alpha;
        let length = reflector.iter().map(|v| v * v).sum::<f64>();
        for later in column..columns {
            let dot: f64 = (column..rows)
                .map(|row| reflector[row - column] * matrix[row][later])
                .sum();
            for row in column..rows {
                matrix[row][later] -= 2.0 * dot / length * reflector[row - column];
            }
        }
        let dot: f64 = (column..rows).map(|row| reflector[row - column] * right[row]).sum();
        for row in column..rows {
            right[row] -= 2.0 * dot / length * reflector[row - column];
        }
    }

    // BACK SUBSTITUTION
    let mut coefficients = vec![0.0; columns];
    for row in (0..columns).rev() {
        let known: f64 = (row + 1..columns).map(|k| matrix[row][k] * coefficients[k]).sum();
        coefficients[row] = (right[row] - known) / matrix[row][row];
    }
    Ok(coefficients)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn curve(function: impl Fn(f64) -> f64, first_mv: i32, last_mv: i32) -> Curve {
        let vgs: Vec<f64> = (first_mv..=last_mv).map(|mv| mv as f64 * 1e-3).collect();
        let id = vgs.iter().map(|&v| function(v)).collect();
        Curve::new(vgs, id).unwrap()
    }

    fn close(value: f64, expected: f64, relative: f64) -> bool {
        (value - expected).abs() <= relative * expected.abs()
    }

    #[test]
    fn square_law() {
        let (k, threshold) = (2.5e-4, 0.45);
        let sweep = curve(
            |v| {
                if v > threshold {
                    k * (v - threshold).powi(2)
                } else {
                    0.0
                }
            },
            0,
            1800,
        );
        let fit = sweep.fit(0.9).unwrap();
        assert!(close(fit.gm2, k, 1e-3), "{fit:?}");
        assert!(close(fit.gm, 2.0 * k * 0.45, 1e-3), "{fit:?}");
        assert!(fit.gm3.abs() <= 1e-3 * k, "{fit:?}");
    }

    #[test]
    fn cubic_gives_each_coefficient() {
        let (a, b, c, d) = (1e-6, 3e-5, -4e-5, 7e-5);
        let bias = 0.6;
        let sweep = curve(
            |v| a + b * (v - bias) + c * (v - bias).powi(2) + d * (v - bias).powi(3),
            0,
            1800,
        );
        let fit = sweep.fit(bias).unwrap();
        assert!(close(fit.id, a, 1e-3), "{fit:?}");
        assert!(close(fit.gm, b, 1e-3), "{fit:?}");
        assert!(close(fit.gm2, c, 1e-3), "{fit:?}");
        assert!(close(fit.gm3, d, 1e-3), "{fit:?}");
    }

    // The steepest curve of the corners is weak inversion at -40 C, where gm/ID reaches
    // 30 per volt. The case takes 26 mV, steeper still, for margin.
    #[test]
    fn exponential_at_cold() {
        let slope = 0.026;
        let sweep = curve(|v| 1e-9 * (v / slope).exp(), 0, 400);
        let fit = sweep.fit(0.2).unwrap();
        let current = 1e-9 * (0.2f64 / slope).exp();
        assert!(close(fit.gm, current / slope, 1e-4), "{fit:?}");
        assert!(close(fit.gm2, current / (2.0 * slope.powi(2)), 1e-3), "{fit:?}");
        assert!(close(fit.gm3, current / (6.0 * slope.powi(3)), 1e-3), "{fit:?}");
    }

    #[test]
    fn bias_from_current() {
        let k = 2.5e-4;
        let sweep = curve(|v| if v > 0.45 { k * (v - 0.45).powi(2) } else { 0.0 }, 0, 1800);
        let fit = sweep.fit_at_current(k * 0.04).unwrap();
        assert!((fit.vgs - 0.65).abs() < 1e-7, "{fit:?}");
        assert!(close(fit.id, k * 0.04, 1e-9), "{fit:?}");
    }

    #[test]
    fn current_solved_above_the_leakage_floor() {
        let k = 2.5e-4;
        let leakage = |v: f64| 1e-9 * (-v / 0.05).exp();
        let sweep = curve(
            |v| leakage(v) + if v > 0.45 { k * (v - 0.45).powi(2) } else { 0.0 },
            0,
            1800,
        );
        let fit = sweep.fit_at_current(5e-10).unwrap();
        assert!(fit.vgs > 0.45 && fit.gm > 0.0, "{fit:?}");
    }

    #[test]
    fn window_past_either_end_refused() {
        let sweep = curve(|v| v * v, 0, 1800);
        for bias in [0.019, 1.781] {
            let error = sweep.fit(bias).unwrap_err();
            assert!(error.0.contains("ends inside the 20 mV fit window"), "{error}");
        }
        assert!(sweep.fit(0.020).is_ok());
        assert!(sweep.fit(1.780).is_ok());
    }

    #[test]
    fn bias_outside_refused() {
        let sweep = curve(|v| v * v, 0, 1800);
        for bias in [-0.1, 1.9, f64::NAN] {
            let error = sweep.fit(bias).unwrap_err();
            assert!(error.0.contains("outside the sweep"), "{error}");
        }
        for current in [10.0, -1e-6, 0.0] {
            let error = sweep.fit_at_current(current).unwrap_err();
            assert!(error.0.contains("outside the sweep"), "{error}");
        }
    }

    #[test]
    fn garbled_curves_refused() {
        assert!(Curve::new(vec![0.0, 0.001], vec![1.0]).is_err());
        let vgs: Vec<f64> = (0..100).map(|mv| mv as f64 * 1e-3).collect();
        let mut id = vec![1e-6; 100];
        id[50] = f64::NAN;
        let error = Curve::new(vgs.clone(), id).unwrap_err();
        assert!(error.0.contains("point 50 is not a number"), "{error}");
        let mut falling = vgs;
        falling.swap(10, 11);
        assert!(Curve::new(falling, vec![1e-6; 100]).is_err());
    }

    #[test]
    fn least_squares_of_a_line() {
        let x = [0.0, 1.0, 2.0, 3.0];
        let y = [1.0, 3.0, 5.0, 7.0];
        let fit = least_squares(&x, &y, 1).unwrap();
        assert!((fit[0] - 1.0).abs() < 1e-12 && (fit[1] - 2.0).abs() < 1e-12, "{fit:?}");
        assert!(least_squares(&x[..1], &y[..1], 1).is_err());
    }
}
