use std::f64::consts::PI;

use super::network::{damping, Complex, Network, Node};
use super::small_signal::{Admittance, SmallSignal, TwoPort};
use super::solve::Transconductor;

/// The two tones of the two-tone bench and their IM2 offset.
pub const FIRST_TONE: f64 = 2.402e9;
pub const SECOND_TONE: f64 = 2.406e9;

/// Least damping ratio of any pole of the C_N loop (design review, finding 5).
pub const LEAST_DAMPING: f64 = 0.3;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum LoState {
    Balanced,
    Steered,
}

impl LoState {
    pub fn name(self) -> &'static str {
        match self {
            LoState::Balanced => "balanced",
            LoState::Steered => "steered",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mode {
    Differential,
    Common,
}

impl Mode {
    pub fn name(self) -> &'static str {
        match self {
            Mode::Differential => "differential",
            Mode::Common => "common",
        }
    }
}

// ELEMENTS

/// The element values of one half circuit: conductances and Taylor terms from the
/// fits, capacitances and the switches from ngspice's small-signal table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Half {
    pub main: Device,
    pub auxiliary: Device,
    pub mirror: Device,
    pub diode_conductance: f64,
    pub diode_capacitance: f64,
    pub diode_gm2: f64,
    pub switches: Admittance,
    pub miller: f64,
}

/// One transistor: g_m, g'_m and g_ds from the fits, its capacitances from ngspice.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub gm: f64,
    pub gm2: f64,
    pub gds: f64,
    pub ports: TwoPort,
}

impl Half {
    /// `mirror_scale` scales M3a from the fingers that the table measured to the ones drawn now.
    pub fn new(side: &Transconductor, table: &SmallSignal, mirror_scale: f64, state: LoState, miller: f64) -> Half {
        let device = |bias: &super::solve::Bias, ports: TwoPort| Device {
            gm: bias.gm,
            gm2: bias.gm2,
            gds: bias.gds,
            ports,
        };
        let mirror_ports = TwoPort {
            cgg: table.mirror.cgg * mirror_scale,
            cgd: table.mirror.cgd * mirror_scale,
            cdg: table.mirror.cdg * mirror_scale,
            cdd: table.mirror.cdd * mirror_scale,
            ..table.mirror
        };
        Half {
            main: device(&side.main, table.main),
            auxiliary: device(&side.auxiliary, table.auxiliary),
            mirror: device(&side.mirror, mirror_ports),
            diode_conductance: side.diode.gm + side.diode.gds,
            diode_capacitance: table.diode.capacitance,
            diode_gm2: side.diode.gm2,
            switches: match state {
                LoState::Balanced => table.balanced,
                LoState::Steered => table.steered,
            },
            miller,
        }
    }

    /// Conductance and capacitance from node A to ground.
    fn node_a(&self) -> (f64, f64) {
        (
            self.main.gds + self.mirror.gds + self.switches.conductance,
            self.main.ports.cdd + self.mirror.ports.cdd - self.mirror.ports.cgd + self.switches.capacitance,
        )
    }

    /// Conductance and capacitance from node C to ground, with M4a's gate.
    fn node_c(&self) -> (f64, f64) {
        (
            self.diode_conductance + self.auxiliary.gds,
            self.auxiliary.ports.cdd + self.diode_capacitance + self.mirror.ports.cgg - self.mirror.ports.cgd,
        )
    }

    /// C_P2, every capacitance at node C but C_N, M4a's gate-drain capacitance counted once.
    pub fn node_c_capacitance(&self) -> f64 {
        self.node_c().1 + self.mirror.ports.cgd
    }

    /// The C_N loop's elements with node A as the small-signal table gives it.
    pub fn loop_model(&self) -> Loop {
        let (conductance_a, capacitance_a) = self.node_a();
        let (conductance_c, capacitance_c) = self.node_c();
        Loop {
            conductance_a,
            capacitance_a,
            conductance_c,
            capacitance_c,
            coupling: self.mirror.ports.cgd,
            transconductance: self.mirror.gm,
            miller: self.miller,
        }
    }

    /// The four-node network of A, B, C and D.
    pub fn network(&self) -> (Network, [Node; 4]) {
        self.loop_model().network()
    }

    pub fn mode_network(&self, mode: Mode) -> Network {
        self.loop_model().mode_network(mode)
    }

    /// The currents that M1 and M1a inject into A and C per volt at RFP.
    pub fn drives(&self, frequency: f64) -> (Complex, Complex) {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let drive = |device: &Device| -(Complex::real(device.gm) - s.scale(device.ports.cdg));
        (drive(&self.main), drive(&self.auxiliary))
    }

    /// The loop with the admittance at node A that makes its K at frequency equal to
    /// `gain`, and that admittance as a conductance and a capacitance.
    ///
    /// Node A is where the model is least sure, with the switches, both drains and the
    /// wiring on it, so a K from ngspice corrects the model there and nowhere else.
    pub fn fitted_loop(&self, frequency: f64, gain: Complex) -> Result<(Loop, Admittance), String> {
        let model = self.loop_model();
        let network = model.mode_network(Mode::Differential);
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let (main, auxiliary) = self.drives(frequency);
        let driven = network.solve(s, &[main, auxiliary])?;
        let unit = network.solve(s, &[Complex::real(1.0), Complex::real(0.0)])?;

        // The shunt y at A gives v = v0 - y v(A) z, with z the response to 1 A into A.
        let denominator = driven[1] * unit[0] - driven[0] * unit[1];
        let added = (driven[0] / gain - driven[1]) / denominator;
        if !(added.is_finite() && denominator.abs() > 0.0) {
            return Err(format!("no admittance at node A gives K = {gain}"));
        }
        let fit = Admittance {
            conductance: added.re,
            capacitance: added.im / s.im,
        };
        let fitted = model.with_node_a(fit);
        let check = fitted.differential_gain(frequency, main, auxiliary)?;
        if !((check - gain).abs() <= 1e-6 * gain.abs()) {
            return Err(format!("the fitted loop gives K = {check} where {gain} was fitted"));
        }
        Ok((fitted, fit))
    }

    // RESPONSE

    /// Node voltages A, B, C, D per volt at RFP, with RFN at minus that.
    pub fn first_order(&self, frequency: f64) -> Result<Vec<Complex>, String> {
        let (network, _) = self.network();
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let (main, auxiliary) = self.drives(frequency);
        network.solve(s, &[main, -main, auxiliary, -auxiliary])
    }

    /// K = v(A) / v(C) at frequency.
    pub fn miller_gain(&self, frequency: f64) -> Result<Complex, String> {
        let voltages = self.first_order(frequency)?;
        Ok(voltages[0] / voltages[2])
    }

    /// The switches' share of node A's current per volt at RFP, the transconductance that reaches the load.
    pub fn transconductance(&self, frequency: f64) -> Result<f64, String> {
        Ok(self.first_order(frequency)?[0].scale(self.switches.conductance).abs())
    }

    /// Node A's IM2 voltage at the offset of the two tones, per volt squared of each tone at RFP.
    ///
    /// The second-order currents are M1's g'_m, and the diode's and the mirror's
    /// g'_m acting on the RF voltage of their gate, with the RF kernels of both
    /// tones. `main_only` keeps M1's and M2's terms alone, the reference that
    /// the cancellation is judged against.
    pub fn im2(&self, main_only: bool) -> Result<Complex, String> {
        let first = self.first_order(FIRST_TONE)?;
        let second = self.first_order(SECOND_TONE)?;
        let product = |node: usize| first[node] * second[node].conj();
        let (c, d) = (product(2), product(3));
        let keep = if main_only { 0.0 } else { 1.0 };
        let main = Complex::real(self.main.gm2);
        let leaving = [
            main - d.scale(self.mirror.gm2 * keep),
            main - c.scale(self.mirror.gm2 * keep),
            Complex::real(self.auxiliary.gm2 * keep) - c.scale(self.diode_gm2 * keep),
            Complex::real(self.auxiliary.gm2 * keep) - d.scale(self.diode_gm2 * keep),
        ];
        let injected: Vec<Complex> = leaving.iter().map(|current| -*current).collect();
        let (network, _) = self.network();
        let s = Complex::new(0.0, 2.0 * PI * (SECOND_TONE - FIRST_TONE));
        Ok(network.solve(s, &injected)?[0])
    }

    /// The IM2 left at node A against M1 alone, complex.
    pub fn im2_residual(&self) -> Result<Complex, String> {
        Ok(self.im2(false)? / self.im2(true)?)
    }
}

// LOOP

/// The elements of the C_N loop on one side, in S and F: node A and node C to ground
/// without C_N, M4a's gate-drain capacitance and g_m, and C_N.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Loop {
    pub conductance_a: f64,
    pub capacitance_a: f64,
    pub conductance_c: f64,
    pub capacitance_c: f64,
    pub coupling: f64,
    pub transconductance: f64,
    pub miller: f64,
}

impl Loop {
    /// The same loop with `added` in parallel at node A.
    pub fn with_node_a(&self, added: Admittance) -> Loop {
        Loop {
            conductance_a: self.conductance_a + added.conductance,
            capacitance_a: self.capacitance_a + added.capacitance,
            ..*self
        }
    }

    pub fn with_miller(&self, miller: f64) -> Loop {
        Loop { miller, ..*self }
    }

    /// The four-node network of A, B, C and D. M3a's gate is D and its drain A, M4a's gate C and its drain B.
    pub fn network(&self) -> (Network, [Node; 4]) {
        let mut network = Network::new();
        let nodes = [
            network.node("a"),
            network.node("b"),
            network.node("c"),
            network.node("d"),
        ];
        let [a, b, c, d] = nodes;
        let ground = Node::Ground;
        for (drain, gate, mirrored_drain) in [(a, c, b), (b, d, a)] {
            network.conductance(drain, ground, self.conductance_a);
            network.capacitance(drain, ground, self.capacitance_a);
            network.conductance(gate, ground, self.conductance_c);
            network.capacitance(gate, ground, self.capacitance_c);
            network.capacitance(drain, gate, self.miller);
            network.capacitance(gate, mirrored_drain, self.coupling);
            network.transconductance(mirrored_drain, ground, gate, ground, self.transconductance);
        }
        (network, nodes)
    }

    /// The two-node network of A and C in one mode, with B = -A and D = -C in the
    /// differential mode and B = A and D = C in the common mode.
    pub fn mode_network(&self, mode: Mode) -> Network {
        let mut network = Network::new();
        let a = network.node("a");
        let c = network.node("c");
        let ground = Node::Ground;
        let coupling = self.coupling;
        network.conductance(a, ground, self.conductance_a);
        network.capacitance(a, ground, self.capacitance_a);
        network.conductance(c, ground, self.conductance_c);
        network.capacitance(c, ground, self.capacitance_c);
        network.capacitance(a, c, self.miller);
        match mode {
            // A gate-drain capacitance c from C to -A is 2 c to ground and -c from A to C.
            Mode::Differential => {
                network.capacitance(a, ground, 2.0 * coupling);
                network.capacitance(c, ground, 2.0 * coupling);
                network.capacitance(a, c, -coupling);
                network.transconductance(a, ground, c, ground, -self.transconductance);
            }
            Mode::Common => {
                network.capacitance(a, c, coupling);
                network.transconductance(a, ground, c, ground, self.transconductance);
            }
        }
        network
    }

    /// K = v(A) / v(C) of the differential mode, driven by `main` into A and `auxiliary` into C.
    pub fn differential_gain(&self, frequency: f64, main: Complex, auxiliary: Complex) -> Result<Complex, String> {
        let s = Complex::new(0.0, 2.0 * PI * frequency);
        let voltages = self.mode_network(Mode::Differential).solve(s, &[main, auxiliary])?;
        Ok(voltages[0] / voltages[1])
    }
}

// POLES

/// One pole of one mode and LO state at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Pole {
    pub corner: String,
    pub state: LoState,
    pub mode: Mode,
    pub pole: Complex,
}

impl Pole {
    pub fn damping(&self) -> f64 {
        damping(self.pole)
    }

    pub fn label(&self) -> String {
        format!("{}, {} LO, {} mode", self.corner, self.state.name(), self.mode.name())
    }
}

/// The poles of both modes, checked against the four-node network's, whose
/// poles must be the union of the two.
pub fn poles(half: &Half, corner: &str, state: LoState) -> Result<Vec<Pole>, String> {
    loop_poles(&half.loop_model(), corner, state)
}

pub fn loop_poles(model: &Loop, corner: &str, state: LoState) -> Result<Vec<Pole>, String> {
    let mut found = Vec::new();
    for mode in [Mode::Differential, Mode::Common] {
        for pole in model.mode_network(mode).poles()? {
            found.push(Pole {
                corner: corner.to_string(),
                state,
                mode,
                pole,
            });
        }
    }
    let (network, _) = model.network();
    let mut whole = network.poles()?;
    let mut agrees = whole.len() == found.len();
    for pole in &found {
        let nearest = whole
            .iter()
            .enumerate()
            .min_by(|a, b| (*a.1 - pole.pole).abs().total_cmp(&(*b.1 - pole.pole).abs()))
            .map(|(index, other)| {
                (
                    index,
                    (*other - pole.pole).abs() <= 1e-6 * pole.pole.abs().max(other.abs()),
                )
            });
        match nearest {
            Some((index, true)) => {
                whole.remove(index);
            }
            _ => agrees = false,
        }
    }
    if !agrees {
        return Err(format!(
            "{corner}, {} LO: the four-node network's poles are not the union of its two modes'",
            state.name()
        ));
    }
    Ok(found)
}

/// The pole of least damping, a right-half-plane or undecided one first.
pub fn least_damped(poles: &[Pole]) -> Option<&Pole> {
    let mut worst: Option<&Pole> = None;
    for pole in poles {
        let replace = match worst {
            None => true,
            Some(known) => pole.damping() < known.damping() || pole.damping().is_nan(),
        };
        if replace && !worst.is_some_and(|known| known.damping().is_nan()) {
            worst = Some(pole);
        }
    }
    worst
}

/// Every pole in the left half plane with a damping ratio of LEAST_DAMPING or more.
pub fn check_poles(poles: &[Pole]) -> Result<(), String> {
    let worst = least_damped(poles).ok_or("C_N pole rule: no poles to check")?;
    let damping = worst.damping();
    if !(damping >= LEAST_DAMPING) {
        let place = if worst.pole.re >= 0.0 {
            "in the right half plane"
        } else {
            "in the left half plane"
        };
        return Err(format!(
            "C_N pole rule: at {} a pole at {:.1} {:+.1}j MHz lies {place} with a damping ratio of {damping:.3}, under {LEAST_DAMPING}",
            worst.label(),
            worst.pole.re / (2.0 * PI * 1e6),
            worst.pole.im / (2.0 * PI * 1e6)
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ports(cgg: f64, cgd: f64, cdd: f64) -> TwoPort {
        TwoPort {
            gm: 0.0,
            gds: 0.0,
            cgg,
            cgd,
            cdg: cgd,
            cdd,
        }
    }

    /// A half circuit near the sized one, with node A's conductance `node_a` and N = 10.
    fn half(node_a: f64, miller: f64) -> Half {
        let device = |gm: f64, gm2: f64, gds: f64, ports| Device { gm, gm2, gds, ports };
        Half {
            main: device(8e-3, 10e-3, 0.5e-3, ports(50e-15, 10e-15, 18e-15)),
            auxiliary: device(0.37e-3, 6e-3, 16e-6, ports(11e-15, 2.5e-15, 3.85e-15)),
            mirror: device(1.7e-3, 1e-3, 0.1e-3, ports(17e-15, 0.0, 2.4e-15)),
            diode_conductance: 0.17e-3,
            diode_capacitance: 1.8e-15,
            diode_gm2: 0.1e-3,
            switches: Admittance {
                conductance: node_a - 0.6e-3,
                capacitance: 19e-15,
            },
            miller,
        }
    }

    fn least(node_a: f64) -> f64 {
        let poles = poles(&half(node_a, 1e-12), "tt", LoState::Balanced).unwrap();
        least_damped(&poles).unwrap().damping()
    }

    /// Finding 5: with N = 10, C_N = 1 pF and a weak node A, the differential s-term
    /// goes negative while the net capacitance at C stays positive.
    #[test]
    fn plan_point_of_finding_5_refused() {
        let weak = half(1.4e-3, 1e-12);
        let found = poles(&weak, "tt", LoState::Balanced).unwrap();
        let pair: Vec<&Pole> = found
            .iter()
            .filter(|pole| pole.mode == Mode::Differential && pole.pole.re > 0.0)
            .collect();
        assert_eq!(pair.len(), 2, "{found:?}");
        // about +95 +/- j310 MHz by hand from the quadratic of the differential mode
        let frequency = pair[0].pole.re / (2.0 * PI * 1e6);
        assert!((frequency - 94.8).abs() < 1.0, "{frequency}");
        assert!(pair[0].pole.im.abs() / (2.0 * PI * 1e6) > 300.0);
        assert!(weak.node_c_capacitance() > 0.0);
        let error = check_poles(&found).unwrap_err();
        assert!(
            error.contains("right half plane") && error.contains("differential"),
            "{error}"
        );

        // The common mode of the same point is stable, since its s-term adds C_N g_m3a.
        assert!(found
            .iter()
            .filter(|pole| pole.mode == Mode::Common)
            .all(|pole| pole.pole.re < 0.0));
    }

    /// The node A conductance where the least damping ratio crosses 0.3, and the mixer
    /// model just either side of it.
    #[test]
    fn model_just_past_the_damping_rule() {
        let (mut low, mut high) = (1.4e-3, 4e-3);
        assert!(least(low) < LEAST_DAMPING && least(high) > LEAST_DAMPING);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if least(middle) < LEAST_DAMPING {
                low = middle;
            } else {
                high = middle;
            }
        }
        let at = |node_a: f64| poles(&half(node_a, 1e-12), "ss_hot", LoState::Steered).unwrap();
        let under = at(low * 0.999);
        let over = at(high * 1.001);
        assert!(least_damped(&under).unwrap().damping() < LEAST_DAMPING);
        assert!(check_poles(&under).unwrap_err().contains("ss_hot, steered LO"));
        assert!(check_poles(&over).is_ok(), "{:?}", least_damped(&over));
    }

    /// A K equal to the model's adds nothing at node A, and any other is met exactly.
    #[test]
    fn fit_at_node_a_gives_the_simulated_gain() {
        let model = half(3e-3, 0.2e-12);
        let gain = model.miller_gain(FIRST_TONE).unwrap();
        let (_, nothing) = model.fitted_loop(FIRST_TONE, gain).unwrap();
        assert!(
            nothing.conductance.abs() < 1e-9 && nothing.capacitance.abs() < 1e-21,
            "{nothing:?}"
        );

        let moved = gain * Complex::new(1.02, 0.01);
        let (fitted, fit) = model.fitted_loop(FIRST_TONE, moved).unwrap();
        let (main, auxiliary) = model.drives(FIRST_TONE);
        let found = fitted.differential_gain(FIRST_TONE, main, auxiliary).unwrap();
        assert!((found - moved).abs() < 1e-9, "{found} against {moved}");
        assert!(fit.conductance.abs() > 1e-6, "{fit:?}");
    }

    /// The cancellation at a low offset reduces to the sizer's nodal form.
    #[test]
    fn residual_against_the_low_offset_form() {
        let mut quiet = half(6e-3, 0.0);
        quiet.main.ports = ports(0.0, 0.0, 0.0);
        quiet.auxiliary.ports = ports(0.0, 0.0, 0.0);
        quiet.mirror.ports = ports(0.0, 0.0, 0.0);
        quiet.diode_capacitance = 0.0;
        quiet.switches.capacitance = 0.0;
        let load = quiet.diode_conductance + quiet.auxiliary.gds;
        let first = quiet.auxiliary.gm / load;
        let second = (quiet.auxiliary.gm2 - quiet.diode_gm2 * first * first) / load;
        let returned = quiet.mirror.gm * second + quiet.mirror.gm2 * first * first;
        let expected = (quiet.main.gm2 - returned) / quiet.main.gm2;
        let found = quiet.im2_residual().unwrap();
        assert!((found.re - expected).abs() < 1e-6, "{found} against {expected}");
        assert!(found.im.abs() < 1e-6, "{found}");
    }

    fn pole(corner: &str, re: f64, im: f64) -> Pole {
        Pole {
            corner: corner.into(),
            state: LoState::Balanced,
            mode: Mode::Differential,
            pole: Complex::new(re, im),
        }
    }

    /// A pair of damping ratio zeta at 100 Mrad/s.
    fn pair(corner: &str, zeta: f64) -> [Pole; 2] {
        let (re, im) = (-zeta * 1e8, (1.0 - zeta * zeta).sqrt() * 1e8);
        [pole(corner, re, im), pole(corner, re, -im)]
    }

    #[test]
    fn damping_just_past() {
        let real = pole("tt", -1e9, 0.0);
        let over: Vec<Pole> = pair("ss_hot", 0.301).into_iter().chain([real.clone()]).collect();
        assert!(check_poles(&over).is_ok());
        let under: Vec<Pole> = pair("ss_hot", 0.299).into_iter().chain([real.clone()]).collect();
        let error = check_poles(&under).unwrap_err();
        assert!(error.contains("at ss_hot, balanced LO"), "{error}");
        assert!(error.contains("0.299"), "{error}");
        let reversed: Vec<Pole> = [real].into_iter().chain(pair("ss_hot", 0.299)).collect();
        assert!(check_poles(&reversed).unwrap_err().contains("ss_hot"));
    }

    #[test]
    fn right_half_plane_pair_refused() {
        // The plan point of finding 5: +444 +/- j451 MHz
        let (re, im) = (2.0 * PI * 444e6, 2.0 * PI * 451e6);
        let poles = [pole("tt", -1e9, 0.0), pole("tt", re, im), pole("tt", re, -im)];
        let error = check_poles(&poles).unwrap_err();
        assert!(error.contains("right half plane"), "{error}");
        assert!(
            error.contains("444.0 +451.0j") || error.contains("444.0 -451.0j"),
            "{error}"
        );
    }

    #[test]
    fn least_damped_in_both_orders() {
        let [weak, _] = pair("fs", 0.4);
        let strong = pole("sf", -1e9, 0.0);
        for poles in [[weak.clone(), strong.clone()], [strong.clone(), weak.clone()]] {
            assert_eq!(least_damped(&poles).unwrap().corner, "fs");
        }
        let undecided = pole("ff_cold", 0.0, 0.0);
        for poles in [[weak.clone(), undecided.clone()], [undecided.clone(), weak.clone()]] {
            assert_eq!(least_damped(&poles).unwrap().corner, "ff_cold");
            assert!(check_poles(&poles).is_err());
        }
        assert!(check_poles(&[]).is_err());
    }
}
