use std::f64::consts::PI;

/// Source resistance of Eq. (23) and (24), the plan's 50 Ohm differential source.
pub const SOURCE_RESISTANCE: f64 = 50.0;

/// The noise-factor terms that N > 1 adds, in the paper's half-circuit forms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoisePenalty {
    /// Eq. (23), the transconductance stage alone: (1/2) gamma (N - 1) / (g_m1 R_S).
    pub stage: f64,
    /// Eq. (24), the whole mixer with the load's noise, single sideband:
    /// pi^2 / (8 g_m1 R_S) [2 gamma (N - 1) - 3 / (g_m1 R_L)].
    pub mixer: f64,
}

pub fn penalty(gamma: f64, main_gm: f64, ratio: f64, load: f64) -> Result<NoisePenalty, String> {
    for (name, value) in [("gamma", gamma), ("g_m1", main_gm), ("N", ratio), ("R_L", load)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("noise penalty: {name} = {value} is not a positive number"));
        }
    }
    let excess = ratio - 1.0;
    Ok(NoisePenalty {
        stage: 0.5 * gamma * excess / (main_gm * SOURCE_RESISTANCE),
        mixer: PI * PI / (8.0 * main_gm * SOURCE_RESISTANCE) * (2.0 * gamma * excess - 3.0 / (main_gm * load)),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn penalty_by_hand() {
        // gamma 1.2, g_m1 10 mS, N = 8, R_L 1.3 kOhm
        // Eq. (23): 0.5 x 1.2 x 7 / 0.5 = 8.4
        // Eq. (24): pi^2 / 4 x (16.8 - 3 / 13) = 2.4674 x 16.56923 = 40.883
        let found = penalty(1.2, 10e-3, 8.0, 1.3e3).unwrap();
        assert!((found.stage - 8.4).abs() < 1e-9, "{found:?}");
        assert!((found.mixer - 40.8830).abs() < 1e-3, "{found:?}");
    }

    #[test]
    fn penalty_vanishes_at_one() {
        let found = penalty(1.0, 10e-3, 1.0, 1e3).unwrap();
        assert_eq!(found.stage, 0.0);
        assert!(found.mixer < 0.0);
    }

    #[test]
    fn garbled_inputs_refused() {
        assert!(penalty(f64::NAN, 10e-3, 8.0, 1e3).is_err());
        assert!(penalty(1.0, 0.0, 8.0, 1e3).is_err());
        assert!(penalty(1.0, 10e-3, -1.0, 1e3).is_err());
        assert!(penalty(1.0, 10e-3, 8.0, f64::INFINITY).is_err());
    }
}
