use super::mismatch::{BiasChain, MirrorDevice, Stage, ThresholdMismatch};
use super::solve::{at_vgs, diode, gain_db, Core, CornerFits, Transconductor};
use super::{Kind, SizingError, AUXILIARY_FINGER, MAIN_FINGER};

// DESIGN CHOICES

/// IREF, sunk into the tile from the receiver's bias block.
pub const REFERENCE: f64 = 10e-6;

/// The mirrors between IREF and the replicas are long devices, for matching and
/// output resistance. Their ratios are finger ratios of these fingers.
pub const SINK_WIDTH: f64 = 2.0;
pub const SINK_LENGTH: f64 = 2.0;
pub const SOURCE_WIDTH: f64 = 4.0;
pub const SOURCE_LENGTH: f64 = 1.0;

/// MB0 takes IREF in four fingers and MB1 copies it one to one.
pub const SINK_FINGERS: u32 = 4;

/// MP0 takes MB1's current in one finger, so the pfet outputs step by IREF. Each
/// replica's finger width takes up the step, which keeps the Monte Carlo of the
/// chain to a few dozen instances a sample.
pub const SOURCE_FINGERS: u32 = 1;

/// M1's current at this many sigmas of mismatch must keep the supply and the gain within the specification.
pub const SPREAD_SIGMAS: f64 = 2.5;

pub const MOST_REPLICA_FINGERS: u32 = 8;

/// Samples of the replica's Monte Carlo, the second simulation of the predicted spread.
pub const MONTE_CARLO_SAMPLES: usize = 200;

/// Largest loss of the RF or LO divider of a coupling capacitor against its gate.
pub const COUPLING_LOSS_DB: f64 = 0.5;

/// Every bias RC (design review, finding 8).
pub const BIAS_TIME_CONSTANT: f64 = 20e-9;

pub const MOST_GATE_UNITS: u32 = 16;

/// Gate oxide capacitance of the 1.8 V devices, 3.9 epsilon_0 over the cards' toxe of 4.148 nm.
/// The long bias devices are not characterised, so their gate capacitance is the whole
/// W L Cox, which errs high.
pub const OXIDE_CAPACITANCE: f64 = 8.325e-3;

// NETWORK

/// One pfet output of MP0 and the replica it feeds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Branch {
    pub source_fingers: u32,
    pub replica_fingers: u32,
    pub replica_width: f64,
}

impl Branch {
    pub fn current(&self) -> f64 {
        REFERENCE * self.source_fingers as f64 / SOURCE_FINGERS as f64
    }

    /// The current that one characterised finger of `width` carries at the replica's Vgs.
    fn finger_current(&self, width: f64, scale: f64) -> f64 {
        self.current() * scale / self.replica_fingers as f64 * width / self.replica_width
    }
}

const GRID: f64 = 0.005;

/// The fingers of MP0's output for a target current, and the replica finger width
/// that makes the delivered current give the target's Vgs.
fn trimmed(target: f64, replica_fingers: u32, finger_width: f64) -> Result<Branch, SizingError> {
    let source_fingers = (target / (REFERENCE / SOURCE_FINGERS as f64)).round().max(1.0) as u32;
    let mut branch = Branch {
        source_fingers,
        replica_fingers,
        replica_width: finger_width,
    };
    branch.replica_width = (finger_width * branch.current() / target / GRID).round() * GRID;
    if branch.replica_width < 0.42 {
        return Err(SizingError(format!(
            "bias network: a replica finger would be {:.3} um wide, under the kit's 0.42 um",
            branch.replica_width
        )));
    }
    Ok(branch)
}

/// The mirrored IREF network: MB0 and MB1, MP0 and its three outputs, the M1 replica
/// MR1, the M1a replica MR2, and the switch stack of a switch replica MRS over an M1
/// finger MRX whose gate MR1 sets.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Network {
    pub main: Branch,
    pub auxiliary: Branch,
    pub switch: Branch,
}

impl Network {
    /// Currents from VDD: MB1's copy of IREF through MP0 and the three branches.
    pub fn supply(&self) -> f64 {
        REFERENCE + self.main.current() + self.auxiliary.current() + self.switch.current()
    }

    pub fn chain(&self, main_fingers: u32, vdd: f64, node_a: f64) -> BiasChain {
        let device = |name: &str, kind, width, length, fingers| MirrorDevice {
            name: name.to_string(),
            kind,
            width,
            length,
            fingers,
        };
        BiasChain {
            reference: REFERENCE,
            vdd,
            drain: node_a,
            stages: vec![
                Stage {
                    input: device("mb0", Kind::Nfet, SINK_WIDTH, SINK_LENGTH, SINK_FINGERS),
                    output: device("mb1", Kind::Nfet, SINK_WIDTH, SINK_LENGTH, SINK_FINGERS),
                },
                Stage {
                    input: device("mp0", Kind::Pfet, SOURCE_WIDTH, SOURCE_LENGTH, SOURCE_FINGERS),
                    output: device("mp1", Kind::Pfet, SOURCE_WIDTH, SOURCE_LENGTH, self.main.source_fingers),
                },
                Stage {
                    input: device(
                        "mr1",
                        Kind::Nfet,
                        self.main.replica_width,
                        MAIN_FINGER.length,
                        self.main.replica_fingers,
                    ),
                    output: device("m1", Kind::Nfet, MAIN_FINGER.width, MAIN_FINGER.length, main_fingers),
                },
            ],
        }
    }
}

/// I1 and I2a at one corner as the replicas set them, with every branch current scaled by `scale`.
pub fn realised(fits: &CornerFits, core: &Core, network: &Network, vdd: f64, scale: f64) -> Result<(f64, f64), String> {
    let main_gate = diode(&fits.main, 1, network.main.finger_current(MAIN_FINGER.width, scale))?.vgs;
    let main = at_vgs(&fits.main, core.main_fingers, main_gate, core.node_a)?.id;
    let auxiliary_gate = diode(
        &fits.auxiliary,
        1,
        network.auxiliary.finger_current(AUXILIARY_FINGER.width, scale),
    )?
    .vgs;

    // Node C follows I2a through the diode, so M1a's current is found by iteration
    let mut auxiliary = core.auxiliary_current;
    for _ in 0..40 {
        let node_c = vdd - diode(&fits.mirror, core.diode_fingers, auxiliary)?.vgs;
        let next = at_vgs(&fits.auxiliary, core.auxiliary_fingers, auxiliary_gate, node_c)?.id;
        if (next - auxiliary).abs() < 1e-12 {
            return Ok((main, next));
        }
        auxiliary = next;
    }
    Err("the M1a replica finds no current within 40 steps".into())
}

/// The pfet fingers of MP0's outputs and the replica fingers for M1's replica count,
/// each replica at the density of its device at the design corner.
pub fn design(
    design: &CornerFits,
    core: &Core,
    side: &Transconductor,
    switch_finger_current: f64,
    replica_fingers: u32,
) -> Result<Network, SizingError> {
    let bias =
        |sweeps, vgs: f64| at_vgs(sweeps, 1, vgs, vgs).map_err(|error| SizingError(format!("bias network: {error}")));

    // A diode replica at its device's Vgs carries the current of its own Vds
    let main = bias(&design.main, side.main.vgs)?.id * replica_fingers as f64;
    let auxiliary = bias(&design.auxiliary, side.auxiliary.vgs)?.id * core.auxiliary_fingers as f64;

    // MRX carries one M1 finger's current at V_A, and MRS's width gives that current the switch density
    let stack = side.main.id / core.main_fingers as f64;
    let mut switch = trimmed(stack, 1, MAIN_FINGER.width)?;
    switch.replica_width = (MAIN_FINGER.width * switch.current() / switch_finger_current / GRID).round() * GRID;
    if switch.replica_width < 0.42 {
        return Err(SizingError(format!(
            "bias network: the switch replica would be {:.3} um wide, under the kit's 0.42 um",
            switch.replica_width
        )));
    }
    Ok(Network {
        main: trimmed(main, replica_fingers, MAIN_FINGER.width)?,
        auxiliary: trimmed(auxiliary, core.auxiliary_fingers, AUXILIARY_FINGER.width)?,
        switch,
    })
}

// MISMATCH

/// M1's relative current sigma, split into the part that the shared chain gives both
/// sides and M1's own.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub shared: f64,
    pub own: f64,
}

impl Spread {
    /// The relative sigma of one side's current.
    pub fn side(&self) -> f64 {
        (self.shared * self.shared + self.own * self.own).sqrt()
    }

    /// The sigma of M1 and M2 together over one side's current: the shared part
    /// moves both, and each device's own part is independent.
    pub fn pair(&self) -> f64 {
        (4.0 * self.shared * self.shared + 2.0 * self.own * self.own).sqrt()
    }
}

/// Linear propagation through the chain with each stage output's gm/Id.
pub fn spread(chain: &BiasChain, mismatch: &ThresholdMismatch, gm_over_id: &[f64]) -> Result<Spread, String> {
    let side = super::mismatch::predicted_spread(chain, mismatch, gm_over_id)?;
    let last = gm_over_id[gm_over_id.len() - 1];
    let own = last * chain.m1().sigma(mismatch)?;
    Ok(Spread {
        shared: (side * side - own * own).max(0.0).sqrt(),
        own,
    })
}

// GATES

/// One gate's coupling capacitor and bias resistor.
#[derive(Clone, Debug, PartialEq)]
pub struct Gate {
    pub name: String,
    pub input: f64,
    pub coupling_units: u32,
    pub coupling: f64,
    pub resistor_units: u32,
    pub resistor_cold: f64,
}

impl Gate {
    pub fn time_constant(&self) -> f64 {
        self.resistor_cold * (self.coupling + self.input)
    }

    pub fn divider_db(&self) -> f64 {
        20.0 * (self.coupling / (self.coupling + self.input)).log10()
    }
}

/// The fewest unit capacitors that keep the divider within COUPLING_LOSS_DB, and the
/// most unit resistors in series that keep the RC within BIAS_TIME_CONSTANT with the resistor cold.
pub fn gate(name: &str, input: f64, capacitor_unit: f64, resistor_cold: f64) -> Result<Gate, SizingError> {
    if !(input > 0.0 && capacitor_unit > 0.0 && resistor_cold > 0.0) {
        return Err(SizingError(format!(
            "{name} gate: the capacitances or the resistor are not positive"
        )));
    }
    let share = 10f64.powf(-COUPLING_LOSS_DB / 20.0);
    let coupling_units = (input * share / (1.0 - share) / capacitor_unit).ceil().max(1.0) as u32;
    let coupling = coupling_units as f64 * capacitor_unit;
    let resistor_units = (BIAS_TIME_CONSTANT / (resistor_cold * (coupling + input)))
        .floor()
        .min(MOST_GATE_UNITS as f64);
    if !(resistor_units >= 1.0) {
        return Err(SizingError(format!(
            "{name} gate: one unit resistor with {:.3} pF already makes an RC over {} ns",
            (coupling + input) * 1e12,
            BIAS_TIME_CONSTANT * 1e9
        )));
    }
    let resistor_units = resistor_units as u32;
    Ok(Gate {
        name: name.to_string(),
        input,
        coupling_units,
        coupling,
        resistor_units,
        resistor_cold: resistor_cold * resistor_units as f64,
    })
}

/// One node of the bias network with its charging conductance and capacitance.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasNode {
    pub name: String,
    pub conductance: f64,
    pub capacitance: f64,
}

impl BiasNode {
    pub fn time_constant(&self) -> f64 {
        self.capacitance / self.conductance
    }
}

/// The long devices' gate capacitance, the whole W L Cox of their fingers.
pub fn gate_capacitance(width: f64, length: f64, fingers: u32) -> f64 {
    width * length * 1e-12 * OXIDE_CAPACITANCE * fingers as f64
}

/// Every time constant within BIAS_TIME_CONSTANT, the slowest named.
pub fn check_time_constants(items: &[(String, f64)]) -> Result<(), SizingError> {
    if items.is_empty() {
        return Err(SizingError("bias RC: no time constants to check".into()));
    }
    let (name, slowest) = super::solve::greatest(items);
    if !(slowest <= BIAS_TIME_CONSTANT) {
        return Err(SizingError(format!(
            "bias RC: {name} settles with {:.2} ns, over the {} ns rule",
            slowest * 1e9,
            BIAS_TIME_CONSTANT * 1e9
        )));
    }
    Ok(())
}

// STUDY

/// The predicted gain and supply current of one bias scheme at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct SchemePoint {
    pub scheme: String,
    pub corner: String,
    pub main_current: f64,
    pub auxiliary_current: f64,
    pub supply: f64,
    pub gain_db: f64,
}

/// The gain with M1's current moved by `shift` of itself, at one corner.
pub fn shifted_gain(
    fits: &CornerFits,
    core: &Core,
    main_current: f64,
    auxiliary_current: f64,
    shift: f64,
    load: f64,
) -> Result<f64, String> {
    let trial = Core {
        main_current: main_current * (1.0 + shift),
        auxiliary_current,
        ..*core
    };
    let side = Transconductor::evaluate(fits, &trial, fits.corner.vdd)?;
    Ok(gain_db(side.transconductance(), load))
}

/// Worst-corner margins of one scheme on the gain and on the supply current.
pub fn margins(points: &[SchemePoint], gain_limit: f64, supply_limit: f64) -> (f64, f64) {
    let gains: Vec<(String, f64)> = points.iter().map(|p| (p.corner.clone(), p.gain_db)).collect();
    let supplies: Vec<(String, f64)> = points.iter().map(|p| (p.corner.clone(), p.supply)).collect();
    (
        super::solve::least(&gains).1 - gain_limit,
        supply_limit - super::solve::greatest(&supplies).1,
    )
}

/// The scheme kept: the one with the larger worst-corner margin on both the gain and
/// the supply current, and the mirrored IREF of the plan when neither wins on both.
pub fn kept<'a>(mirrored: (&'a str, (f64, f64)), constant: (&'a str, (f64, f64))) -> &'a str {
    let (name, (gain, supply)) = constant;
    if gain > mirrored.1 .0 && supply > mirrored.1 .1 {
        name
    } else {
        mirrored.0
    }
}

/// The input capacitance of a gate at RF, with its gate-drain capacitance raised by the gain to its drain.
pub fn input_capacitance(cgg: f64, cgd: f64, drain_gain: f64) -> f64 {
    cgg + cgd * drain_gain.abs()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gate_by_hand() {
        // 50 fF at the gate: 0.5 dB needs 16.9 times that, 845 fF, so 5 units of 206 fF
        let found = gate("M1", 50e-15, 206e-15, 3.5e3).unwrap();
        assert_eq!(found.coupling_units, 5);
        assert!(found.divider_db() >= -COUPLING_LOSS_DB, "{}", found.divider_db());
        // 20 ns over 3.5 kOhm and 1.08 pF is 5.29 units
        assert_eq!(found.resistor_units, 5);
        assert!(found.time_constant() <= BIAS_TIME_CONSTANT);
    }

    #[test]
    fn gate_refused_when_one_unit_is_too_slow() {
        assert!(gate("LO", 1e-12, 206e-15, 30e3).is_err());
        assert!(gate("LO", f64::NAN, 206e-15, 3e3).is_err());
    }

    #[test]
    fn time_constants_just_past() {
        let items = |slow: f64| vec![("MP0".to_string(), 5e-9), ("M1 gate".to_string(), slow)];
        assert!(check_time_constants(&items(19.99e-9)).is_ok());
        let error = check_time_constants(&items(20.01e-9)).unwrap_err();
        assert!(error.0.contains("M1 gate settles with 20.01 ns"), "{error}");
        let reversed = vec![("M1 gate".to_string(), 20.01e-9), ("MP0".to_string(), 5e-9)];
        assert!(check_time_constants(&reversed).unwrap_err().0.contains("M1 gate"));
        assert!(check_time_constants(&[("MB0".to_string(), f64::NAN)]).is_err());
        assert!(check_time_constants(&[]).is_err());
    }

    #[test]
    fn pair_spread_by_hand() {
        let spread = Spread { shared: 0.1, own: 0.02 };
        assert!((spread.side() - 0.0104f64.sqrt()).abs() < 1e-12);
        assert!((spread.pair() - 0.0408f64.sqrt()).abs() < 1e-12);
    }

    #[test]
    fn kept_scheme_in_both_orders() {
        let point = |corner: &str, gain, supply| SchemePoint {
            scheme: "x".into(),
            corner: corner.into(),
            main_current: 0.0,
            auxiliary_current: 0.0,
            supply,
            gain_db: gain,
        };
        let points = [point("tt", 19.0, 1.8e-3), point("ss_hot", 15.0, 2.1e-3)];
        let reversed = [point("ss_hot", 15.0, 2.1e-3), point("tt", 19.0, 1.8e-3)];
        for items in [&points, &reversed] {
            let (gain, supply) = margins(items, 12.0, 2.5e-3);
            assert!((gain - 3.0).abs() < 1e-12 && (supply - 0.4e-3).abs() < 1e-12);
        }
        assert_eq!(
            kept(("mirrored", (3.0, 0.4e-3)), ("constant", (4.0, 0.5e-3))),
            "constant"
        );
        assert_eq!(
            kept(("mirrored", (3.0, 0.4e-3)), ("constant", (4.0, 0.3e-3))),
            "mirrored"
        );
        assert_eq!(
            kept(("mirrored", (3.0, 0.4e-3)), ("constant", (2.0, 0.5e-3))),
            "mirrored"
        );
        assert_eq!(
            kept(("mirrored", (3.0, 0.4e-3)), ("constant", (f64::NAN, 0.5e-3))),
            "mirrored"
        );
    }

    #[test]
    fn long_gate_by_hand() {
        // 4 fingers of 2 by 2 um: 16 um2 at 8.325 fF/um2
        assert!((gate_capacitance(2.0, 2.0, 4) - 133.2e-15).abs() < 1e-18);
    }
}
