use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use super::bias::{
    self, check_time_constants, BiasNode, SchemePoint, MOST_REPLICA_FINGERS, SINK_FINGERS, SINK_LENGTH, SINK_WIDTH,
    SOURCE_FINGERS, SOURCE_LENGTH, SOURCE_WIDTH, SPREAD_SIGMAS,
};
use super::cancellation::{self, OutputLoad, Stage};
use super::kit::ResistorTemperature;
use super::limits::Limits;
use super::load::{fewest_segments, longest_fitting, Segment, Shape, LOAD_SIGMA};
use super::miller::{self as miller_gain, NodeCheck};
use super::mismatch::{self, MonteCarlo, ResistorMismatch, ThresholdMismatch};
use super::model::{check_poles, least_damped, poles, Half, LoState, Mode, Pole, FIRST_TONE};
use super::network::{compare_poles, Complex};
use super::noise;
use super::record::{
    BiasRecord, BiasTime, Corner as CornerRecord, Device, Headroom, Load, Miller, OperatingPoint, Prediction, Record,
    Stability,
};
use super::reference::{self, ReferenceRun};
use super::small_signal::{self, Admittance, CornerBias, FingerBias, SmallSignal, SwitchBias};
use super::{DeviceSize, Kind, SizingError, AUXILIARY_FINGER, MAIN_FINGER, MIRROR_FINGER};
use crate::characterise::{Corner, Finger, Measured, Specification, Sweeps, FINGERS};
use crate::layout::cells;
use crate::spice::{together, Simulator, Slots};

// DESIGN CHOICES

/// The corner where N is set to cancel the IM2 and the switches are sized.
pub const DESIGN_CORNER: &str = "tt";

/// The plan's operating point, which leaves room under the 2.0 mA target for the bias network.
pub const MAIN_CURRENT: f64 = 0.8e-3;

/// Current densities in A/m (uA/um): M1 as in the plan's sweep (0.8 mA in 40 um),
/// M1a near weak inversion (0.1 mA in 50 um), the pfet mirror in strong
/// inversion for matching, and each switch in its balanced state.
pub const MAIN_DENSITY: f64 = 20.0;
pub const AUXILIARY_DENSITY: f64 = 2.0;
pub const MIRROR_DENSITY: f64 = 10.0;
pub const SWITCH_DENSITY: f64 = 20.0;

/// M5a and M6a each take two fingers, the least that the mirror array splits
/// evenly, so N steps in whole numbers.
pub const DIODE_FINGERS: u32 = 2;

/// Vds that each device keeps above 2 ID/gm, its saturation voltage in the gm/ID method.
pub const SATURATION_MARGIN: f64 = 0.05;

/// The switches keep at least this share of I1 at every corner.
pub const SWITCH_SHARE: f64 = 0.5;

/// The predicted gain clears the limit by the plan's tolerance on the gain prediction.
pub const GAIN_MARGIN_DB: f64 = 1.5;

pub const POLE_TARGET: f64 = 30e6;

/// The planted fault of Release 2 leaves out one pair of M3a fingers.
pub const DROPPED_FINGERS: u32 = 2;

/// One unit of C_N unless a count is given. Without it the LO-on N sweep holds the
/// prediction at every corner, but the conversion bench's gain at ss_hot falls under
/// the limit, so the tile keeps the unit until it is sized again for the gain.
pub const MILLER_UNITS: u32 = 1;

const SOURCE_RESISTANCE: f64 = 50.0;

// FITS

/// The stored sweeps and passives of one corner.
pub struct CornerFits {
    pub corner: Corner,
    pub main: Sweeps,
    pub auxiliary: Sweeps,
    pub mirror: Sweeps,
    pub resistor: f64,
    pub load: Segment,
    pub capacitor: f64,
}

pub fn read_fits(specification: &Specification, sweeps: &Path) -> Result<Vec<CornerFits>, String> {
    let summary = sweeps.join("summary.toml");
    if !summary.is_file() {
        return Err(format!(
            "no {}: the characterisation has not finished; run `diode-mirror-sizer characterise` first",
            summary.display()
        ));
    }
    let sweep = |folder: &Path, finger: &Finger| -> Result<Sweeps, String> {
        let path = folder.join(finger.sweep_file());
        if !path.is_file() {
            return Err(format!("no sweep {}", path.display()));
        }
        Sweeps::read(&path)
    };
    let mut fits = Vec::new();
    for corner in &specification.corners {
        let folder = sweeps.join(&corner.name);
        let measured = Measured::read(&folder, FINGERS.len())?;
        fits.push(CornerFits {
            corner: corner.clone(),
            main: sweep(&folder, &MAIN_FINGER)?,
            auxiliary: sweep(&folder, &AUXILIARY_FINGER)?,
            mirror: sweep(&folder, &MIRROR_FINGER)?,
            resistor: measured.resistance,
            load: Segment::from_values(measured.load).map_err(|error| format!("{}: {error}", corner.name))?,
            capacitor: measured.capacitance,
        });
    }
    Ok(fits)
}

// DEVICES

/// The small-signal values of one whole device, all fingers, in the paper's series.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub id: f64,
    pub gm: f64,
    pub gm2: f64,
    pub gm3: f64,
    pub gds: f64,
}

impl Bias {
    /// The gm/ID estimate of the saturation voltage, 2 ID / gm.
    pub fn saturation(&self) -> f64 {
        2.0 * self.id / self.gm
    }
}

const FIRST_VDS: f64 = 0.1;
const LAST_VDS: f64 = 1.8;
const GDS_STEP: f64 = 0.05;

fn swept(vds: f64) -> f64 {
    vds.clamp(FIRST_VDS, LAST_VDS)
}

fn drain_current(sweeps: &Sweeps, vgs: f64, vds: f64) -> Result<f64, String> {
    Ok(sweeps.curve(vds)?.fit(vgs).map_err(|error| error.to_string())?.id)
}

/// A device at vgs. Below the sweep's first Vds the device is read at that Vds,
/// where the headroom check fails it anyway.
pub fn at_vgs(sweeps: &Sweeps, fingers: u32, vgs: f64, vds: f64) -> Result<Bias, String> {
    let at = swept(vds);
    let fit = sweeps.curve(at)?.fit(vgs).map_err(|error| error.to_string())?;
    let (low, high) = (swept(at - GDS_STEP), swept(at + GDS_STEP));
    let gds = (drain_current(sweeps, vgs, high)? - drain_current(sweeps, vgs, low)?) / (high - low);
    let count = fingers as f64;
    Ok(Bias {
        vgs,
        vds,
        id: fit.id * count,
        gm: fit.gm * count,
        gm2: fit.gm2 * count,
        gm3: fit.gm3 * count,
        gds: gds * count,
    })
}

pub fn at_current(sweeps: &Sweeps, fingers: u32, current: f64, vds: f64) -> Result<Bias, String> {
    let fit = sweeps
        .curve(swept(vds))?
        .fit_at_current(current / fingers as f64)
        .map_err(|error| error.to_string())?;
    at_vgs(sweeps, fingers, fit.vgs, vds)
}

/// A diode-connected device, whose Vds is its own Vgs.
pub fn diode(sweeps: &Sweeps, fingers: u32, current: f64) -> Result<Bias, String> {
    let mut vds = 0.9;
    for _ in 0..30 {
        let bias = at_current(sweeps, fingers, current, vds)?;
        if (bias.vgs - vds).abs() < 1e-6 {
            return Ok(bias);
        }
        vds = swept(bias.vgs);
    }
    Err(format!("the diode at {current} A finds no Vgs within 30 steps"))
}

// TRANSCONDUCTOR

/// The currents, finger counts and node A voltage that fix the transconductor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Core {
    pub main_current: f64,
    pub auxiliary_current: f64,
    pub main_fingers: u32,
    pub auxiliary_fingers: u32,
    pub diode_fingers: u32,
    pub mirror_fingers: u32,
    pub node_a: f64,
}

/// M1, M1a, the diode M6a and the mirror M3a of one side at one corner and supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transconductor {
    pub main: Bias,
    pub auxiliary: Bias,
    pub diode: Bias,
    pub mirror: Bias,
    pub node_c: f64,
}

impl Transconductor {
    pub fn evaluate(fits: &CornerFits, core: &Core, vdd: f64) -> Result<Transconductor, String> {
        let diode = diode(&fits.mirror, core.diode_fingers, core.auxiliary_current)?;
        let node_c = vdd - diode.vgs;
        Ok(Transconductor {
            main: at_current(&fits.main, core.main_fingers, core.main_current, core.node_a)?,
            auxiliary: at_current(&fits.auxiliary, core.auxiliary_fingers, core.auxiliary_current, node_c)?,
            mirror: at_vgs(&fits.mirror, core.mirror_fingers, diode.vgs, vdd - core.node_a)?,
            diode,
            node_c,
        })
    }

    /// Conductance G2 at node C, the output conductances of M1a and M6a.
    pub fn node_c_conductance(&self) -> f64 {
        self.auxiliary.gds + self.diode.gds
    }

    /// The mirror's small-signal gain from M1a's current to M3a's, the N that the signal sees.
    pub fn signal_ratio(&self) -> f64 {
        self.mirror.gm / (self.diode.gm + self.node_c_conductance())
    }

    pub fn switch_current(&self) -> f64 {
        self.main.id - self.mirror.id
    }

    /// G_m = g_m1 + N g_m2a, Eq. (8) to (10).
    pub fn transconductance(&self) -> f64 {
        self.main.gm + self.signal_ratio() * self.auxiliary.gm
    }

    /// The cubic coefficient of the same sum, g''_m1 + N g''_m2a.
    pub fn cubic(&self) -> f64 {
        self.main.gm3 + self.signal_ratio() * self.auxiliary.gm3
    }

    /// The common-mode IM2 current that M3a returns to node A per volt squared of input.
    ///
    /// From the nodal equations of the half circuit at a low offset: node C
    /// carries M1a, the diode and G2, and M3a copies the diode's gate voltage
    /// with its own g'_m. With G2 = 0 this is N g'_m2a, so the condition
    /// g'_m1 = this is Eq. (9), and with G2 and the diode's g'_m it is the
    /// conductive part of Eq. (19).
    pub fn mirror_im2(&self) -> f64 {
        let load = self.diode.gm + self.node_c_conductance();
        let first = self.auxiliary.gm / load;
        let second = (self.auxiliary.gm2 - self.diode.gm2 * first * first) / load;
        self.mirror.gm * second + self.mirror.gm2 * first * first
    }

    /// What is left of M1's common-mode IM2 at node A, against M1 alone, in dB.
    pub fn im2_suppression_db(&self) -> f64 {
        20.0 * ((self.main.gm2 - self.mirror_im2()).abs() / self.main.gm2.abs()).log10()
    }

    /// Eq. (9), N = g'_m1 / g'_m2a.
    pub fn ratio_eq9(&self) -> f64 {
        self.main.gm2 / self.auxiliary.gm2
    }

    /// The finger ratio that makes mirror_im2 equal g'_m1; the mirror scales with its fingers.
    pub fn ratio_eq19(&self, core: &Core) -> f64 {
        core.mirror_fingers as f64 / core.diode_fingers as f64 * self.main.gm2 / self.mirror_im2()
    }
}

/// Eq. (7), N = g'_m1 / (2 g'_m1a), for the summed-drain stage of Figure 2,
/// where both auxiliary drains share one diode.
pub fn summed_drain_ratio(main_gm2: f64, auxiliary_gm2: f64) -> f64 {
    main_gm2 / (2.0 * auxiliary_gm2)
}

// FIGURES

/// A_V = (2 / pi) G_m R_L, Eq. (8), in dB.
pub fn gain_db(transconductance: f64, load: f64) -> f64 {
    20.0 * (2.0 / PI * transconductance * load).log10()
}

/// IIP3 in dBm of one tone's differential peak in 50 Ohm, from the side's
/// series i = G_m v + G_3 v^3 driven with v = v_d / 2 on each side.
///
/// The differential current is G_m v_d + (G_3 / 4) v_d^3, so the intercept
/// amplitude is the square root of (4 / 3) G_m / (G_3 / 4).
pub fn iip3_dbm(transconductance: f64, cubic: f64) -> f64 {
    let amplitude_squared = 16.0 / 3.0 * (transconductance / cubic).abs();
    10.0 * (amplitude_squared / (2.0 * SOURCE_RESISTANCE) / 1e-3).log10()
}

pub fn pole(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance)
}

// CONSTRAINTS

/// The corner of the least value, the first on a tie.
pub fn least(items: &[(String, f64)]) -> (&str, f64) {
    pick(items, |a, b| a < b)
}

/// The corner of the greatest value, the first on a tie.
pub fn greatest(items: &[(String, f64)]) -> (&str, f64) {
    pick(items, |a, b| a > b)
}

fn pick(items: &[(String, f64)], better: impl Fn(f64, f64) -> bool) -> (&str, f64) {
    let mut best = &items[0];
    for item in &items[1..] {
        if better(item.1, best.1) || item.1.is_nan() {
            best = item;
        }
    }
    (best.0.as_str(), best.1)
}

fn refuse(text: String) -> Result<(), SizingError> {
    Err(SizingError(text))
}

pub fn check_switch_current(currents: &[(String, f64)], main_current: f64) -> Result<(), SizingError> {
    let (corner, current) = least(currents);
    let least_allowed = SWITCH_SHARE * main_current;
    if !(current >= least_allowed) {
        return refuse(format!(
            "switch current: at {corner} the switches carry {:.4} mA of I1 = {:.4} mA, under the {:.4} mA that is {:.0}% of I1; lower N I2a",
            current * 1e3,
            main_current * 1e3,
            least_allowed * 1e3,
            SWITCH_SHARE * 100.0
        ));
    }
    Ok(())
}

/// Keeps each device's item of least spare Vds, and an undecided one over any other.
pub fn keep_worst(items: &mut Vec<Headroom>, found: Headroom) {
    match items.iter_mut().find(|known| known.device == found.device) {
        Some(known) if found.spare() < known.spare() || found.spare().is_nan() => *known = found,
        Some(_) => {}
        None => items.push(found),
    }
}

pub fn check_headroom(items: &[Headroom]) -> Result<(), SizingError> {
    let worst = items
        .iter()
        .min_by(|a, b| a.spare().total_cmp(&b.spare()))
        .ok_or_else(|| SizingError("R_L headroom: no device to check".into()))?;
    if !(worst.spare() >= SATURATION_MARGIN) || items.iter().any(|item| item.spare().is_nan()) {
        return refuse(format!(
            "R_L headroom: at {} and {} V with R_L cold, {} keeps {:.3} V of Vds where it needs {:.3} V and {:.3} V of margin",
            worst.corner, worst.vdd, worst.device, worst.vds, worst.saturation, SATURATION_MARGIN
        ));
    }
    Ok(())
}

pub fn check_supply(currents: &[(String, f64)], limit: f64) -> Result<(), SizingError> {
    let (corner, current) = greatest(currents);
    if !(current <= limit) {
        return refuse(format!(
            "supply current: at {corner} the tile draws {:.4} mA, over the {:.4} mA limit",
            current * 1e3,
            limit * 1e3
        ));
    }
    Ok(())
}

pub fn check_gain(gains: &[(String, f64)], limit: f64) -> Result<(), SizingError> {
    let (corner, gain) = least(gains);
    if !(gain >= limit + GAIN_MARGIN_DB) {
        return refuse(format!(
            "gain: at {corner} the predicted gain is {gain:.2} dB, under the {limit} dB limit plus {GAIN_MARGIN_DB} dB of margin"
        ));
    }
    Ok(())
}

pub fn check_bandwidth(poles: &[(String, f64)], limit: f64) -> Result<(), SizingError> {
    let (corner, pole) = least(poles);
    if !(pole >= limit) {
        return refuse(format!(
            "bandwidth: at {corner} the baseband pole is {:.2} MHz, under the {:.2} MHz limit",
            pole / 1e6,
            limit / 1e6
        ));
    }
    Ok(())
}

pub fn check_iip3(points: &[(String, f64)], limit: f64) -> Result<(), SizingError> {
    let (corner, iip3) = least(points);
    if !(iip3 >= limit) {
        return refuse(format!(
            "IIP3: at {corner} the predicted IIP3 is {iip3:.2} dBm, under the {limit} dBm limit"
        ));
    }
    Ok(())
}

// SIZER

/// A designer's trial point; each given value replaces the sizer's choice.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Overrides {
    pub ratio: Option<f64>,
    pub main_current: Option<f64>,
    pub auxiliary_current: Option<f64>,
    pub miller_units: Option<u32>,
    pub replica_fingers: Option<u32>,
}

fn count(total: f64, each: f64) -> u32 {
    (total / each).round().max(1.0) as u32
}

fn even(total: f64, each: f64) -> u32 {
    2 * (total / each / 2.0).round().max(1.0) as u32
}

fn per_finger(density: f64, finger: &Finger) -> f64 {
    density * finger.width * 1e-6
}

/// What the sizer runs in ngspice beside the fits, and where.
pub struct Bench<'a> {
    pub specification: &'a Specification,
    pub simulator: Simulator,
    pub folder: PathBuf,
    pub pdk_root: PathBuf,
    /// ngspice runs at a time
    pub jobs: usize,
}

pub struct Sizer<'a> {
    pub fits: &'a [CornerFits],
    pub limits: Limits,
    pub body: ResistorTemperature,
    pub bench: Bench<'a>,
}

/// The small-signal table and C_N that the 4 MHz terms of the cancellation use.
struct Refinement<'t> {
    table: &'t SmallSignal,
    measured_mirror: u32,
    miller: f64,
}

impl Refinement<'_> {
    fn half(&self, side: &Transconductor, mirror_fingers: f64) -> Half {
        Half::new(
            side,
            self.table,
            mirror_fingers / self.measured_mirror as f64,
            LoState::Balanced,
            self.miller,
        )
    }
}

/// The first half at one core: switch current, switches, R_L and C_L.
struct Operating {
    sides: Vec<(String, Transconductor)>,
    switch_fingers: u32,
    load: Shape,
    load_cold: f64,
    load_sigma: f64,
    /// The gate resistors' unit at its coldest, for the bias RCs.
    unit_cold: f64,
    headroom: Vec<Headroom>,
    capacitor_units: u32,
    switches: Vec<Bias>,
}

impl Operating {
    fn load(&self, fits: &CornerFits, body: &ResistorTemperature) -> f64 {
        self.load.value(&fits.load, body.factor(fits.corner.temp))
    }
}

/// C_N as chosen, with K and the share of C_P2 that it cancels at the design corner.
struct MillerChoice {
    units: u32,
    capacitance: f64,
    gain: Complex,
    share: f64,
    node_c: f64,
    poles: Vec<Pole>,
}

fn sizing_error(corner: &str) -> impl Fn(String) -> SizingError + '_ {
    move |error| SizingError(format!("{corner}: {error}"))
}

/// M3a's bias scaled to x times its fingers, for a continuous N.
fn scaled(bias: Bias, x: f64) -> Bias {
    Bias {
        id: bias.id * x,
        gm: bias.gm * x,
        gm2: bias.gm2 * x,
        gm3: bias.gm3 * x,
        gds: bias.gds * x,
        ..bias
    }
}

/// The root of residual between low and high by bisection, refused when it keeps its sign.
fn bisect(
    mut low: f64,
    mut high: f64,
    residual: impl Fn(f64) -> Result<f64, SizingError>,
    what: &str,
) -> Result<f64, SizingError> {
    let low_residual = residual(low)?;
    let high_residual = residual(high)?;
    let decided = low_residual.is_finite() && high_residual.is_finite();
    if !(decided && low_residual.signum() != high_residual.signum()) {
        return Err(SizingError(format!(
            "cancellation: no {what} from {low:.4e} to {high:.4e} cancels the IM2"
        )));
    }
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        let found = residual(middle)?;
        if !found.is_finite() {
            return Err(SizingError(format!(
                "cancellation: the IM2 at a {what} of {middle:.4e} is {found}"
            )));
        }
        if found.signum() == low_residual.signum() {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

impl Sizer<'_> {
    fn design(&self) -> Result<&CornerFits, SizingError> {
        self.fits
            .iter()
            .find(|fits| fits.corner.name == DESIGN_CORNER)
            .ok_or_else(|| SizingError(format!("the limits file has no {DESIGN_CORNER} corner to design at")))
    }

    fn design_index(&self) -> usize {
        self.fits
            .iter()
            .position(|fits| fits.corner.name == DESIGN_CORNER)
            .unwrap_or(0)
    }

    fn each<T>(
        &self,
        mut figure: impl FnMut(&CornerFits) -> Result<T, String>,
    ) -> Result<Vec<(String, T)>, SizingError> {
        self.fits
            .iter()
            .map(|fits| {
                figure(fits)
                    .map(|value| (fits.corner.name.clone(), value))
                    .map_err(|error| SizingError(format!("{}: {error}", fits.corner.name)))
            })
            .collect()
    }

    fn over_corners(&self, figure: impl Fn(&CornerFits) -> f64) -> Vec<(String, f64)> {
        self.fits
            .iter()
            .map(|fits| (fits.corner.name.clone(), figure(fits)))
            .collect()
    }

    fn least_supply(&self) -> f64 {
        least(&self.over_corners(|fits| fits.corner.vdd)).1
    }

    fn coldest(&self) -> f64 {
        least(&self.over_corners(|fits| fits.corner.temp)).1
    }

    /// Node A sits at M1's largest saturation voltage over the corners plus the margin.
    fn node_a(&self, main_current: f64, main_fingers: u32) -> Result<f64, SizingError> {
        let mut node_a = 0.3;
        for _ in 0..30 {
            let needed = self.each(|fits| at_current(&fits.main, main_fingers, main_current, node_a))?;
            let saturation: Vec<(String, f64)> = needed
                .into_iter()
                .map(|(corner, bias)| (corner, bias.saturation()))
                .collect();
            let next = greatest(&saturation).1 + SATURATION_MARGIN;
            if (next - node_a).abs() < 1e-5 {
                return Ok((next * 1e3).ceil() / 1e3);
            }
            node_a = next;
        }
        Err(SizingError("node A: M1's saturation voltage does not settle".into()))
    }

    /// The IM2 left at node A at the design corner: its real part at the 4 MHz
    /// offset with the RF kernels when a refinement is given, else the low-offset form.
    fn residual(&self, core: &Core, refinement: Option<&Refinement>) -> Result<f64, SizingError> {
        let design = self.design()?;
        let side = Transconductor::evaluate(design, core, design.corner.vdd).map_err(sizing_error(DESIGN_CORNER))?;
        match refinement {
            None => Ok(side.main.gm2 - side.mirror_im2()),
            Some(refinement) => Ok(refinement
                .half(&side, core.mirror_fingers as f64)
                .im2_residual()
                .map_err(sizing_error(DESIGN_CORNER))?
                .re),
        }
    }

    /// The auxiliary current that cancels the IM2 at the design corner with the drawn fingers.
    fn cancelling_current(&self, core: &Core, refinement: Option<&Refinement>) -> Result<f64, SizingError> {
        let residual = |current: f64| {
            self.residual(
                &Core {
                    auxiliary_current: current,
                    ..*core
                },
                refinement,
            )
        };
        bisect(
            core.auxiliary_current / 3.0,
            core.auxiliary_current * 3.0,
            residual,
            &format!(
                "auxiliary current at N = {}",
                core.mirror_fingers as f64 / core.diode_fingers as f64
            ),
        )
    }

    /// The continuous N that cancels the IM2 at the 4 MHz offset at one corner, M3a scaled with N.
    fn offset_ratio(&self, fits: &CornerFits, core: &Core, refinement: &Refinement) -> Result<f64, SizingError> {
        let name = fits.corner.name.as_str();
        let unit = Core {
            mirror_fingers: core.diode_fingers,
            ..*core
        };
        let side = Transconductor::evaluate(fits, &unit, fits.corner.vdd).map_err(sizing_error(name))?;
        let ratio = core.mirror_fingers as f64 / core.diode_fingers as f64;
        let residual = |x: f64| -> Result<f64, SizingError> {
            let trial = Transconductor {
                mirror: scaled(side.mirror, x),
                ..side
            };
            Ok(refinement
                .half(&trial, x * core.diode_fingers as f64)
                .im2_residual()
                .map_err(sizing_error(name))?
                .re)
        };
        bisect(ratio / 3.0, ratio * 3.0, residual, "N")
    }

    /// Finger counts and currents of the transconductor, from the overrides or the cancellation.
    pub fn core(&self, overrides: &Overrides) -> Result<Core, SizingError> {
        let design = self.design()?;
        let main_current = overrides.main_current.unwrap_or(MAIN_CURRENT);
        for (name, value) in [
            ("--i1", overrides.main_current),
            ("--i2a", overrides.auxiliary_current),
            ("--n", overrides.ratio),
        ] {
            if let Some(value) = value {
                if !(value.is_finite() && value > 0.0) {
                    return Err(SizingError(format!("{name} {value} is not positive")));
                }
            }
        }
        if overrides.replica_fingers == Some(0) {
            return Err(SizingError("--replica 0 is not a count of units".into()));
        }
        let main_fingers = count(main_current, per_finger(MAIN_DENSITY, &MAIN_FINGER));
        let node_a = self.node_a(main_current, main_fingers)?;
        let diode_fingers = DIODE_FINGERS;
        let ratio_fingers = |ratio: f64| -> Result<u32, SizingError> {
            let fingers = ratio * diode_fingers as f64;
            if (fingers - fingers.round()).abs() > 1e-9 || fingers.round() as u32 % 2 != 0 {
                return Err(SizingError(format!(
                    "--n {ratio}: the mirror array draws N in whole numbers over {diode_fingers} diode fingers"
                )));
            }
            Ok(fingers.round() as u32)
        };

        // First guess of I2a from Eq. (9) at the densities
        let unit = Core {
            main_current,
            auxiliary_current: MIRROR_DENSITY * diode_fingers as f64 * MIRROR_FINGER.width * 1e-6,
            main_fingers,
            auxiliary_fingers: 1,
            diode_fingers,
            mirror_fingers: diode_fingers,
            node_a,
        };
        let guess = match (overrides.auxiliary_current, overrides.ratio) {
            (Some(current), _) => current,
            (None, Some(ratio)) => {
                let at = Core {
                    auxiliary_fingers: count(unit.auxiliary_current, per_finger(AUXILIARY_DENSITY, &AUXILIARY_FINGER)),
                    ..unit
                };
                let side =
                    Transconductor::evaluate(design, &at, design.corner.vdd).map_err(sizing_error(DESIGN_CORNER))?;
                let rho = (side.main.gm2 / side.main.id) / (side.auxiliary.gm2 / side.auxiliary.id);
                rho * main_current / ratio
            }
            (None, None) => unit.auxiliary_current,
        };
        let auxiliary_fingers = count(guess, per_finger(AUXILIARY_DENSITY, &AUXILIARY_FINGER));
        let mut core = Core {
            auxiliary_current: guess,
            auxiliary_fingers,
            ..unit
        };
        core.mirror_fingers = match overrides.ratio {
            Some(ratio) => ratio_fingers(ratio)?,
            None => {
                let side =
                    Transconductor::evaluate(design, &core, design.corner.vdd).map_err(sizing_error(DESIGN_CORNER))?;
                diode_fingers * side.ratio_eq19(&core).round().max(1.0) as u32
            }
        };
        if overrides.auxiliary_current.is_none() {
            core.auxiliary_current = self.cancelling_current(&core, None)?;
        }
        Ok(core)
    }

    /// N and I2a again with the 4 MHz terms of Eq. (19), C_N and the RF kernels.
    fn refine(&self, core: &Core, refinement: &Refinement) -> Result<Core, SizingError> {
        let design = self.design()?;
        let ratio = self.offset_ratio(design, core, refinement)?;
        let mut refined = Core {
            mirror_fingers: core.diode_fingers * ratio.round().max(1.0) as u32,
            ..*core
        };
        refined.auxiliary_current = self.cancelling_current(&refined, Some(refinement))?;
        Ok(refined)
    }

    /// Switch current, switches, R_L and C_L at one core.
    fn operating(&self, core: &Core) -> Result<Operating, SizingError> {
        let least_supply = self.least_supply();

        // SWITCH CURRENT
        let sides = self.each(|fits| Transconductor::evaluate(fits, core, fits.corner.vdd))?;
        let low_supply = self.each(|fits| Transconductor::evaluate(fits, core, least_supply))?;
        let currents: Vec<(String, f64)> = sides
            .iter()
            .map(|(corner, side)| (corner.clone(), side.switch_current()))
            .chain(
                low_supply
                    .iter()
                    .map(|(corner, side)| (format!("{corner} and {least_supply} V"), side.switch_current())),
            )
            .collect();
        check_switch_current(&currents, core.main_current)?;

        // SWITCHES
        let design_side = &sides[self.design_index()].1;
        let switch_fingers = even(
            design_side.switch_current() / 2.0,
            per_finger(SWITCH_DENSITY, &MAIN_FINGER),
        );

        // R_L
        // The longest segments whose drop, with the body at its coldest at the worst
        // corner, leaves every device its headroom, in the fewest that meet the sigma budget
        let cold = self.body.factor(self.coldest());
        let unit_cold = greatest(&self.over_corners(|fits| fits.resistor * cold)).1;
        let load_cold = |shape: &Shape| greatest(&self.over_corners(|fits| shape.value(&fits.load, cold))).1;
        let headroom_at = |shape: &Shape| -> Result<Vec<Headroom>, SizingError> {
            self.headroom(core, &low_supply, switch_fingers, load_cold(shape), least_supply)
        };
        let mismatch =
            ResistorMismatch::read(&self.bench.pdk_root).map_err(|error| SizingError(format!("R_L: {error}")))?;
        let design_segment = self.design()?.load;
        let longest = |segments: u32| {
            longest_fitting(|length| check_headroom(&headroom_at(&Shape { segments, length })?))
                .map(|length| Shape { segments, length })
        };
        let segments = fewest_segments(LOAD_SIGMA, |segments| {
            let shape = longest(segments)?;
            shape
                .sigma(&design_segment, &mismatch)
                .map_err(|error| SizingError(format!("R_L: {error}")))
        })?;
        let load = longest(segments)?;
        let headroom = headroom_at(&load)?;
        let load_sigma = load
            .sigma(&design_segment, &mismatch)
            .map_err(|error| SizingError(format!("R_L: {error}")))?;
        let value = |fits: &CornerFits| load.value(&fits.load, self.body.factor(fits.corner.temp));

        // C_L
        let time_constant = greatest(&self.over_corners(|fits| value(fits) * fits.capacitor)).1;
        let capacitor_units = (1.0 / (2.0 * PI * time_constant * POLE_TARGET)).floor();
        if !(capacitor_units >= 1.0) {
            return Err(SizingError(format!(
                "C_L: one unit capacitor already puts the baseband pole under {} MHz",
                POLE_TARGET / 1e6
            )));
        }

        // SWITCH BIAS
        let mut switches = Vec::new();
        for (fits, (_, side)) in self.fits.iter().zip(&sides) {
            let load = value(fits);
            let current = side.switch_current();
            let output = fits.corner.vdd - load * current;
            switches.push(
                at_current(&fits.main, switch_fingers, current / 2.0, output - core.node_a)
                    .map_err(|error| SizingError(format!("{}: switch: {error}", fits.corner.name)))?,
            );
        }
        Ok(Operating {
            sides,
            switch_fingers,
            load_cold: load_cold(&load),
            load_sigma,
            load,
            unit_cold,
            headroom,
            capacitor_units: capacitor_units as u32,
            switches,
        })
    }

    /// The small-signal table of every corner from ngspice, at this core's bias.
    fn measure(
        &self,
        core: &Core,
        operating: &Operating,
        pass: u32,
        slots: &Slots,
    ) -> Result<Vec<SmallSignal>, SizingError> {
        let mut biases = Vec::new();
        for (fits, (_, side)) in self.fits.iter().zip(&operating.sides) {
            let finger = |finger: &Finger, fingers, vgs, vds| FingerBias {
                kind: finger.kind,
                width: finger.width,
                length: finger.length,
                fingers,
                vgs,
                vds,
            };
            let vdd = fits.corner.vdd;
            let load = operating.load(fits, &self.body);
            biases.push(CornerBias {
                corner: fits.corner.clone(),
                main: finger(&MAIN_FINGER, core.main_fingers, side.main.vgs, core.node_a),
                auxiliary: finger(
                    &AUXILIARY_FINGER,
                    core.auxiliary_fingers,
                    side.auxiliary.vgs,
                    side.node_c,
                ),
                diode: finger(&MIRROR_FINGER, core.diode_fingers, side.diode.vgs, side.diode.vgs),
                mirror: finger(&MIRROR_FINGER, core.mirror_fingers, side.diode.vgs, vdd - core.node_a),
                switch: SwitchBias {
                    width: MAIN_FINGER.width,
                    length: MAIN_FINGER.length,
                    fingers: operating.switch_fingers,
                    current: side.switch_current() / 2.0,
                    node_a: core.node_a,
                    output: vdd - load * side.switch_current(),
                },
            });
        }
        small_signal::measure_in(
            &biases,
            self.bench.specification,
            &self.bench.simulator,
            &self.bench.folder.join(format!("small_signal_{pass}")),
            slots,
        )
        .map_err(|error| SizingError(format!("small-signal table: {error}")))
    }

    /// C_N: the given count, or MILLER_UNITS. Either passes the pole rule at every corner in both LO states.
    fn miller(
        &self,
        operating: &Operating,
        tables: &[SmallSignal],
        given: Option<u32>,
    ) -> Result<MillerChoice, SizingError> {
        let design = self.design()?;
        let index = self.design_index();
        let units = given.unwrap_or(MILLER_UNITS);
        let capacitance = units as f64 * design.capacitor;
        let mut found = Vec::new();
        for ((corner, side), table) in operating.sides.iter().zip(tables) {
            for state in [LoState::Balanced, LoState::Steered] {
                let half = Half::new(side, table, 1.0, state, capacitance);
                found.extend(poles(&half, corner, state).map_err(SizingError)?);
            }
        }
        check_poles(&found).map_err(|error| SizingError(format!("{error}, with C_N of {units} units")))?;
        let half = Half::new(
            &operating.sides[index].1,
            &tables[index],
            1.0,
            LoState::Balanced,
            capacitance,
        );
        let gain = half.miller_gain(FIRST_TONE).map_err(sizing_error(DESIGN_CORNER))?;
        let node_c = half.node_c_capacitance();
        Ok(MillerChoice {
            units,
            capacitance,
            gain,
            share: capacitance * (gain.re - 1.0) / node_c + 0.0,
            node_c,
            poles: found,
        })
    }

    /// The constrained sizes and the predicted figures at every corner.
    pub fn size(&self, overrides: &Overrides) -> Result<Record, SizingError> {
        // FIRST PASS, LOW OFFSET
        let first_core = self.core(overrides)?;
        let first = self.operating(&first_core)?;
        self.size_from(overrides, first_core, first, &Slots::new(self.bench.jobs))
    }

    /// The runs of the constant-gm reference at every corner and at start-up.
    fn constant_gm(&self, slots: &Slots) -> Result<Vec<ReferenceRun>, String> {
        let corners: Vec<Corner> = self.fits.iter().map(|fits| fits.corner.clone()).collect();
        reference::simulate(
            &reference::design(),
            self.bench.specification,
            &corners,
            &self.bench.pdk_root,
            &self.bench.simulator,
            &self.bench.folder.join("constant_gm"),
            slots,
        )
    }

    /// The nominal bias chain at the design corner. Its long mirrors run at the same
    /// current whatever the replica, so one run gives their gm/Id. Two samples is the
    /// least that the run takes.
    fn nominal_chain(&self, core: &Core, operating: &Operating, slots: &Slots) -> Result<MonteCarlo, SizingError> {
        let design = self.design()?;
        let side = &operating.sides[self.design_index()].1;
        let library = self.bench.specification.library().map_err(SizingError)?;
        let trial = bias::design(design, core, side, self.switch_finger(operating), 1)?;
        mismatch::monte_carlo(
            &trial.chain(core.main_fingers, design.corner.vdd, core.node_a),
            &library,
            2,
            &self.bench.simulator,
            &self.bench.folder.join("bias_chain"),
            slots,
        )
        .map_err(|error| SizingError(format!("bias chain: {error}")))
    }

    /// The nominal chain, the replica that it gives and the constant-gm reference, which
    /// need the core alone. The reference's runs wait for the replica, so that a point
    /// refused for its replica runs none of them.
    fn early_bias(
        &self,
        core: &Core,
        operating: &Operating,
        given: Option<u32>,
        slots: &Slots,
    ) -> Result<EarlyBias, SizingError> {
        let chain = self.nominal_chain(core, operating, slots)?;
        let replica = self.replica(core, operating, &chain, given)?;
        Ok(EarlyBias {
            replica,
            references: self.constant_gm(slots),
        })
    }

    /// The sizing from the first core on, every ngspice run in one of the slots.
    fn size_from(
        &self,
        overrides: &Overrides,
        first_core: Core,
        first: Operating,
        slots: &Slots,
    ) -> Result<Record, SizingError> {
        let design = self.design()?;
        let index = self.design_index();
        let first_tables = self.measure(&first_core, &first, 1, slots)?;
        let first_miller = self.miller(&first, &first_tables, overrides.miller_units)?;

        // SECOND PASS, 4 MHz TERMS
        // Only the sizer's own N and I2a are refined; a designer's point stands as given.
        let refinement = Refinement {
            table: &first_tables[index],
            measured_mirror: first_core.mirror_fingers,
            miller: first_miller.capacitance,
        };
        let refined = overrides.ratio.is_none() && overrides.auxiliary_current.is_none();
        // The bias network's early runs need the core alone, so they run beside the second
        // small-signal pass.
        let given = overrides.replica_fingers;
        let (core, operating, tables, miller, early) = if refined {
            let core = self.refine(&first_core, &refinement)?;
            let operating = self.operating(&core)?;
            self.check_nominal_supply(&core, &operating, given)?;
            let (tables, early) = together(
                || self.measure(&core, &operating, 2, slots),
                || self.early_bias(&core, &operating, given, slots),
            );
            let tables = tables?;
            let miller = self.miller(&operating, &tables, overrides.miller_units)?;
            (core, operating, tables, miller, early)
        } else {
            self.check_nominal_supply(&first_core, &first, given)?;
            let early = self.early_bias(&first_core, &first, given, slots);
            (first_core, first, first_tables.clone(), first_miller, early)
        };
        let design_side = operating.sides[index].1;
        let final_refinement = Refinement {
            table: &tables[index],
            measured_mirror: core.mirror_fingers,
            miller: miller.capacitance,
        };

        // SECOND SIMULATION OF THE POLES
        // ngspice's pole search gives up on the four-node network when the two modes'
        // poles lie close together, so each mode's two-node network goes to it alone.
        // poles() has checked that the four-node network's poles are their union.
        let mut checks = Vec::new();
        for ((corner, side), table) in operating.sides.iter().zip(&tables) {
            for state in [LoState::Balanced, LoState::Steered] {
                for mode in [Mode::Differential, Mode::Common] {
                    checks.push((corner, side, table, state, mode));
                }
            }
        }
        let differences = slots.each(&checks, |&(corner, side, table, state, mode)| {
            let half = Half::new(side, table, 1.0, state, miller.capacitance);
            let place = format!("{corner}, {} LO, {} mode", state.name(), mode.name());
            let failed = |error: String| SizingError(format!("pole check: {place}: {error}"));
            let folder = self
                .bench
                .folder
                .join(format!("poles_{corner}_{}_{}", state.name(), mode.name()));
            let comparisons =
                compare_poles(&half.mode_network(mode), &self.bench.simulator, &folder).map_err(failed)?;
            let mut largest = 0.0f64;
            for comparison in &comparisons {
                comparison.judge().map_err(failed)?;
                largest = largest.max(comparison.difference().abs());
            }
            Ok(largest)
        });
        let mut pole_check = 0.0f64;
        for difference in differences {
            pole_check = pole_check.max(difference?);
        }

        // BIAS NETWORK
        let network = self.bias(&core, &operating, &tables, &miller, early)?;

        // PREDICTIONS
        let faulted = Core {
            mirror_fingers: core.mirror_fingers.saturating_sub(DROPPED_FINGERS).max(1),
            ..core
        };
        let mut corners = Vec::new();
        let mut halves = Vec::new();
        let mut guesses = Vec::new();
        let mut stages = Vec::new();
        let library = self
            .bench
            .specification
            .library()
            .map_err(SizingError)?
            .display()
            .to_string();
        let bias_network = crate::netlist::bias_subcircuit(&network.record, true).map_err(SizingError)?;
        for (number, (fits, (_, side))) in self.fits.iter().zip(&operating.sides).enumerate() {
            let name = fits.corner.name.as_str();
            let load = operating.load(fits, &self.body);
            let quad_drain = fits.corner.vdd - load * side.switch_current();
            let fault = Transconductor::evaluate(fits, &faulted, fits.corner.vdd).map_err(sizing_error(name))?;
            let transconductance = side.transconductance();
            let pair = operating.switches[number];
            let switches = 2.0 * (pair.gm + pair.gds);
            let division = switches / (switches + side.main.gds + side.mirror.gds);
            let table = &tables[number];
            let refinement = Refinement {
                table,
                measured_mirror: core.mirror_fingers,
                miller: miller.capacitance,
            };
            let half = refinement.half(side, core.mirror_fingers as f64);
            let steered = Half::new(side, table, 1.0, LoState::Steered, miller.capacitance).loop_model();
            let gain = half.miller_gain(FIRST_TONE).map_err(sizing_error(name))?;
            let radio = half.transconductance(FIRST_TONE).map_err(sizing_error(name))?;
            let bare = Half { miller: 0.0, ..half }
                .transconductance(FIRST_TONE)
                .map_err(sizing_error(name))?;
            let residual = half.im2_residual().map_err(sizing_error(name))?;
            let damping = |state: LoState| {
                let items: Vec<Pole> = miller
                    .poles
                    .iter()
                    .filter(|pole| pole.corner == name && pole.state == state)
                    .cloned()
                    .collect();
                least_damped(&items).map_or(f64::NAN, Pole::damping)
            };
            let noise = noise::penalty(
                table.gamma,
                side.main.gm,
                core.mirror_fingers as f64 / core.diode_fingers as f64,
                load,
            )
            .map_err(sizing_error(name))?;
            let study = &network.study;
            let point = |scheme: &str| {
                study
                    .iter()
                    .find(|point| point.scheme == scheme && point.corner == name)
                    .cloned()
                    .ok_or_else(|| SizingError(format!("{name}: the bias study has no {scheme} point")))
            };
            let kept = point(&network.kept)?;
            corners.push(CornerRecord {
                name: fits.corner.name.clone(),
                vdd: fits.corner.vdd,
                temp: fits.corner.temp,
                switch_current: side.switch_current(),
                supply_current: kept.supply,
                transconductance,
                signal_ratio: side.signal_ratio(),
                gain_db: gain_db(transconductance, load),
                division_db: 20.0 * division.log10(),
                iip3_dbm: iip3_dbm(transconductance, side.cubic()),
                bandwidth: pole(load, fits.capacitor * operating.capacitor_units as f64),
                load,
                ratio_eq19: side.ratio_eq19(&core),
                im2_suppression_db: side.im2_suppression_db(),
                half_load_gain_db: gain_db(transconductance, load / 2.0),
                fault_ratio_error: faulted.mirror_fingers as f64
                    / faulted.diode_fingers as f64
                    / side.ratio_eq19(&core)
                    - 1.0,
                fault_im2_suppression_db: fault.im2_suppression_db(),
                radio_transconductance: radio,
                radio_gain_db: gain_db(radio, load),
                bare_gain_db: gain_db(bare, load),
                miller_gain_re: gain.re,
                miller_gain_im: gain.im,
                node_c_capacitance: half.node_c_capacitance(),
                miller_share: miller.capacitance * (gain.re - 1.0) / half.node_c_capacitance(),
                ratio_offset: self.offset_ratio(fits, &core, &refinement)?,
                offset_suppression_db: 20.0 * residual.abs().log10(),
                balanced_damping: damping(LoState::Balanced),
                steered_damping: damping(LoState::Steered),
                lo_bias: table.lo_bias,
                gamma: table.gamma,
                noise_stage: noise.stage,
                noise_mixer: noise.mixer,
                bias_main_current: kept.main_current,
                bias_auxiliary_current: kept.auxiliary_current,
                bias_gain_db: kept.gain_db,
                spread_supply: network.spread_supply[number],
                spread_gain_db: network.spread_gain[number],
                main_vgs: side.main.vgs,
                auxiliary_vgs: side.auxiliary.vgs,
                quad_drain,
                main_gm2: side.main.gm2,
                main_im2: 0.0,
                // The AC run of the tile needs the record, so K and the fit come after it.
                simulated_gain_re: f64::NAN,
                simulated_gain_im: f64::NAN,
                held_gain_re: f64::NAN,
                held_gain_im: f64::NAN,
                loop_balanced: Admittance {
                    conductance: half.loop_model().conductance_a,
                    capacitance: half.loop_model().capacitance_a,
                },
                loop_steered: Admittance {
                    conductance: steered.conductance_a,
                    capacitance: steered.capacitance_a,
                },
                loop_node_c: Admittance {
                    conductance: steered.conductance_c,
                    capacitance: steered.capacitance_c,
                },
                m4a_cgd: steered.coupling,
                m3a_gm: steered.transconductance,
                loop_fit: Admittance {
                    conductance: f64::NAN,
                    capacitance: f64::NAN,
                },
                main_gm: side.main.gm,
                auxiliary_gm: side.auxiliary.gm,
                held_capacitance: f64::NAN,
                held_pole: f64::NAN,
            });
            halves.push(half);
            let diode = core.diode_fingers as f64;
            guesses.push((
                self.offset_ratio(fits, &core, &refinement)? * diode,
                summed_drain_ratio(side.main.gm2, side.auxiliary.gm2) * diode,
            ));
            stages.push(Stage {
                corner: fits.corner.clone(),
                library: library.clone(),
                main: cancellation_device(&MAIN_FINGER, core.main_fingers),
                auxiliary: cancellation_device(&AUXILIARY_FINGER, core.auxiliary_fingers),
                diode: cancellation_device(&MIRROR_FINGER, core.diode_fingers),
                mirror: cancellation_device(&MIRROR_FINGER, core.mirror_fingers),
                switch: cancellation_device(&MAIN_FINGER, operating.switch_fingers),
                main_vgs: side.main.vgs,
                auxiliary_vgs: side.auxiliary.vgs,
                lo_bias: table.lo_bias,
                quad_drain,
                node_a: core.node_a,
                miller_units: miller.units,
                // The benches hold R_L's body at its tnom value, and the model predicts them
                load: OutputLoad {
                    resistance: operating.load.value(&fits.load, 1.0),
                    capacitance: fits.capacitor * operating.capacitor_units as f64,
                },
                bias_network: bias_network.clone(),
            });
        }
        let by_corner = |figure: fn(&CornerRecord) -> f64| -> Vec<(String, f64)> {
            corners
                .iter()
                .map(|corner| (corner.name.clone(), figure(corner)))
                .collect()
        };
        check_supply(&by_corner(|corner| corner.supply_current), self.limits.supply_current)?;
        check_gain(&by_corner(|corner| corner.gain_db), self.limits.gain_db)?;
        check_gain(&by_corner(|corner| corner.bias_gain_db), self.limits.gain_db)?;
        check_iip3(&by_corner(|corner| corner.iip3_dbm), self.limits.iip3_dbm)?;
        check_bandwidth(&by_corner(|corner| corner.bandwidth), self.limits.bandwidth)?;

        // CANCELLATION
        // The cancellation runs take most of the sizer's time, so a point refused on its
        // figures above is refused before them.
        let cancelling = cancellation::predict(
            &stages,
            &guesses,
            &self.bench.simulator,
            &self.bench.folder.join("cancellation"),
            slots,
        )
        .map_err(SizingError)?;
        let mut predictions = Vec::new();
        for found in &cancelling {
            let prediction = |stage: &str, form: &str, fingers: Option<f64>| {
                fingers.map(|fingers| Prediction {
                    corner: found.corner.clone(),
                    stage: stage.to_string(),
                    form: form.to_string(),
                    fingers,
                })
            };
            predictions.extend(
                [
                    prediction("tile", "lo_on", found.lo_on),
                    prediction("tile", "lo_dc", found.lo_dc),
                    prediction("tile", "low_offset", found.low_offset),
                    prediction("tile", "lo_on_paper_sign", found.paper_sign),
                    prediction("summed_drain", "lo_on", found.summed_drain),
                    prediction("tile", "whole", found.whole),
                    prediction("summed_drain", "whole", found.whole_summed),
                ]
                .into_iter()
                .flatten(),
            );
        }
        for (corner, found) in corners.iter_mut().zip(&cancelling) {
            corner.main_im2 = found.main_im2;
        }
        // With C_N the LO-on sweep found no cancelling count at all, so the drawn count is
        // held to the model only without it.
        if refined && miller.units == 0 {
            let predicted = cancelling[index]
                .lo_on
                .ok_or_else(|| SizingError(format!("the LO-on cancellation at {DESIGN_CORNER} finds no M3a count")))?;
            if predicted.round() != core.mirror_fingers as f64 {
                return Err(SizingError(format!(
                    "the LO-on cancellation at {DESIGN_CORNER} puts M3a at {predicted:.2} fingers where {} are drawn; size again with --n {}",
                    core.mirror_fingers,
                    predicted.round() / core.diode_fingers as f64
                )));
            }
        }

        // RECORD
        let finger = |finger: &Finger, fingers| DeviceSize {
            fingers,
            width: finger.width,
            length: finger.length,
        };
        let main = finger(&MAIN_FINGER, core.main_fingers);
        let auxiliary = finger(&AUXILIARY_FINGER, core.auxiliary_fingers);
        let mirror = finger(&MIRROR_FINGER, core.mirror_fingers);
        let diode_size = finger(&MIRROR_FINGER, core.diode_fingers);
        let switch = finger(&MAIN_FINGER, operating.switch_fingers);
        let pair = operating.switches[index];
        let device = |name: &str, kind, size, bias: &Bias| Device {
            name: name.to_string(),
            kind,
            size,
            vgs: bias.vgs,
            vds: bias.vds,
            id: bias.id,
        };
        let devices = vec![
            device("M1", Kind::Nfet, main, &design_side.main),
            device("M2", Kind::Nfet, main, &design_side.main),
            device("M1a", Kind::Nfet, auxiliary, &design_side.auxiliary),
            device("M2a", Kind::Nfet, auxiliary, &design_side.auxiliary),
            device("M3a", Kind::Pfet, mirror, &design_side.mirror),
            device("M4a", Kind::Pfet, mirror, &design_side.mirror),
            device("M5a", Kind::Pfet, diode_size, &design_side.diode),
            device("M6a", Kind::Pfet, diode_size, &design_side.diode),
            device("M3", Kind::Nfet, switch, &pair),
            device("M4", Kind::Nfet, switch, &pair),
            device("M5", Kind::Nfet, switch, &pair),
            device("M6", Kind::Nfet, switch, &pair),
        ];
        let mut overridden = Vec::new();
        for (name, given) in [
            ("--n", overrides.ratio.is_some()),
            ("--i1", overrides.main_current.is_some()),
            ("--i2a", overrides.auxiliary_current.is_some()),
            ("--cn", overrides.miller_units.is_some()),
            ("--replica", overrides.replica_fingers.is_some()),
        ] {
            if given {
                overridden.push(name.to_string());
            }
        }
        let record = Record {
            point: OperatingPoint {
                corner: DESIGN_CORNER.to_string(),
                overrides: overridden,
                main_current: core.main_current,
                auxiliary_current: core.auxiliary_current,
                ratio: core.mirror_fingers as f64 / core.diode_fingers as f64,
                ratio_eq9: design_side.ratio_eq9(),
                ratio_eq19: design_side.ratio_eq19(&core),
                ratio_eq7: summed_drain_ratio(design_side.main.gm2, design_side.auxiliary.gm2),
                rho: (design_side.main.gm2 / design_side.main.id)
                    / (design_side.auxiliary.gm2 / design_side.auxiliary.id),
                main_density: core.main_current / (core.main_fingers as f64 * MAIN_FINGER.width * 1e-6),
                auxiliary_density: core.auxiliary_current
                    / (core.auxiliary_fingers as f64 * AUXILIARY_FINGER.width * 1e-6),
                mirror_current: design_side.mirror.id,
                switch_current: design_side.switch_current(),
                node_a: core.node_a,
                node_c: design_side.node_c,
                ratio_offset: self.offset_ratio(design, &core, &final_refinement)?,
                first_ratio: first_core.mirror_fingers as f64 / first_core.diode_fingers as f64,
                refined,
            },
            devices,
            load: Load {
                segments: operating.load.segments,
                length: operating.load.length,
                resistance: operating.load(design, &self.body),
                resistor_cold: operating.load_cold,
                sigma: operating.load_sigma,
                capacitor_units: operating.capacitor_units,
                capacitor_unit: design.capacitor,
            },
            miller: Miller {
                units: miller.units,
                unit: design.capacitor,
                gain_re: miller.gain.re,
                gain_im: miller.gain.im,
                node_c_capacitance: miller.node_c,
                share: miller.share,
                pole_check,
                removed: miller.units == 0,
                simulated_re: f64::NAN,
                simulated_im: f64::NAN,
                check: NodeCheck {
                    units: 0,
                    gain: Complex::real(f64::NAN),
                    seen: f64::NAN,
                    expected: f64::NAN,
                    without_miller: f64::NAN,
                },
                refused_units: 0,
                refused: stability_rows(&miller.poles)[0].clone(),
            },
            stability: stability_rows(&miller.poles),
            bias: network.record,
            gates: network.gates,
            study: network.study,
            headroom: operating.headroom,
            corners,
            predictions,
        };
        let sizing = record.sizing()?;
        cells::mirror(&sizing)?;
        cells::quad(&sizing)?;
        self.simulated_gain(record, &halves, slots)
    }

    /// K from the AC run of the tile at every corner, the pole rule held with it, the
    /// C_C check at the design corner and the smallest count that the rule refuses.
    fn simulated_gain(&self, mut record: Record, halves: &[Half], slots: &Slots) -> Result<Record, SizingError> {
        let corners: Vec<Corner> = self.fits.iter().map(|fits| fits.corner.clone()).collect();
        let library = self.bench.specification.library().map_err(SizingError)?;
        let readings = miller_gain::simulate(
            &record,
            &corners,
            &library,
            &self.bench.simulator,
            &self.bench.folder.join("miller_gain"),
            slots,
        );
        let units = record.miller.units;
        let unit = record.miller.unit;
        for ((corner, half), readings) in record.corners.iter_mut().zip(halves).zip(readings) {
            let failed = |error: String| SizingError(format!("K from the tile: {error}"));
            let readings = readings.map_err(failed)?;
            let gain = readings[0].gain;
            let held = readings
                .last()
                .ok_or_else(|| failed(format!("{}: no reading", corner.name)))?;

            // Without C_N, A hardly reaches C and a fit to the tile's K can put any admittance
            // at A, so the loop is fitted with one unit to the copy that has it.
            let loaded = Half {
                miller: units.max(1) as f64 * unit,
                ..*half
            };
            let (_, fit) = loaded
                .fitted_loop(FIRST_TONE, held.gain)
                .map_err(|error| failed(format!("{}: {error}", corner.name)))?;
            corner.simulated_gain_re = gain.re;
            corner.simulated_gain_im = gain.im;
            corner.held_gain_re = held.gain.re;
            corner.held_gain_im = held.gain.im;
            corner.loop_fit = fit;
            if corner.name == DESIGN_CORNER {
                record.miller.simulated_re = gain.re;
                record.miller.simulated_im = gain.im;
                let check = NodeCheck::new(held, units.max(1), unit);
                check.judge().map_err(failed)?;
                record.miller.check = check;
            }
        }

        // POLE RULE WITH THE SIMULATED K
        let capacitance = record.miller.capacitance();
        if let Some((error, _)) = miller_gain::check_rule(&record.corners, capacitance).map_err(SizingError)? {
            return Err(SizingError(format!(
                "{error}, with C_N of {units} units and the simulated K"
            )));
        }
        let found = miller_gain::fitted_poles(&record.corners, capacitance).map_err(SizingError)?;
        record.stability = stability_rows(&found);
        for corner in &mut record.corners {
            let name = corner.name.clone();
            let damping = |state: LoState| {
                let items: Vec<Pole> = found
                    .iter()
                    .filter(|pole| pole.corner == name && pole.state == state)
                    .cloned()
                    .collect();
                least_damped(&items).map_or(f64::NAN, Pole::damping)
            };
            corner.balanced_damping = damping(LoState::Balanced);
            corner.steered_damping = damping(LoState::Steered);
            let (held, pole) = miller_gain::held_node_c(corner, capacitance);
            corner.held_capacitance = held;
            corner.held_pole = pole.re / (2.0 * PI);
        }
        let (refused_units, refused) = miller_gain::smallest_refused(&record.corners, unit).map_err(SizingError)?;
        record.miller.refused_units = refused_units;
        record.miller.refused = refused;
        Ok(record)
    }

    /// Each device's Vds against its saturation voltage at the lowest supply with R_L cold,
    /// the worst corner of each device kept.
    fn headroom(
        &self,
        core: &Core,
        sides: &[(String, Transconductor)],
        switch_fingers: u32,
        load: f64,
        vdd: f64,
    ) -> Result<Vec<Headroom>, SizingError> {
        let mut items: Vec<Headroom> = Vec::new();
        for (fits, (corner, side)) in self.fits.iter().zip(sides) {
            let current = side.switch_current();
            let output = vdd - load * current;
            let switch = at_current(&fits.main, switch_fingers, current, output - core.node_a)
                .map_err(|error| SizingError(format!("{corner}: switch: {error}")))?;
            let item = |device: &str, vds: f64, saturation: f64| Headroom {
                device: device.to_string(),
                corner: corner.clone(),
                vdd,
                vds,
                saturation,
            };
            for found in [
                item("M1", core.node_a, side.main.saturation()),
                item("M1a", side.node_c, side.auxiliary.saturation()),
                item("M3a", vdd - core.node_a, side.mirror.saturation()),
                item("M3", output - core.node_a, switch.saturation()),
            ] {
                keep_worst(&mut items, found);
            }
        }
        Ok(items)
    }
}

/// The least damped pole of each corner, LO state and mode.
pub fn stability_rows(poles: &[Pole]) -> Vec<Stability> {
    let mut rows: Vec<Stability> = Vec::new();
    for pole in poles {
        let known = rows
            .iter_mut()
            .find(|row| row.corner == pole.corner && row.state == pole.state.name() && row.mode == pole.mode.name());
        let row = Stability::of(pole);
        match known {
            Some(known) if row.damping < known.damping || row.damping.is_nan() => *known = row,
            Some(_) => {}
            None => rows.push(row),
        }
    }
    rows
}

pub const MIRRORED: &str = "mirrored IREF";
pub const CONSTANT_GM: &str = "constant-gm reference";

/// The bias network as sized and its study, for the record.
struct BiasOutcome {
    record: BiasRecord,
    gates: Vec<BiasTime>,
    study: Vec<SchemePoint>,
    kept: String,
    spread_supply: Vec<f64>,
    spread_gain: Vec<f64>,
}

/// The replica that keeps M1's current within the supply and gain limits at SPREAD_SIGMAS,
/// with the figures that it gives.
struct Replica {
    /// gm/Id of the two long mirrors in the nominal chain and of M1 at the design corner
    ratios: [f64; 3],
    network: bias::Network,
    spread: bias::Spread,
    mirrored: Vec<SchemePoint>,
    supplies: Vec<(String, f64)>,
    gains: Vec<(String, f64)>,
}

/// What the bias network takes from the runs that start before the tables are final.
struct EarlyBias {
    replica: Replica,
    references: Result<Vec<ReferenceRun>, String>,
}

impl Sizer<'_> {
    /// One scheme's currents, supply and gain at every corner, with each corner's IREF
    /// scaled and its own supply added.
    fn scheme(
        &self,
        core: &Core,
        operating: &Operating,
        network: &bias::Network,
        name: &str,
        scales: &[(f64, f64)],
    ) -> Result<Vec<SchemePoint>, SizingError> {
        self.fits
            .iter()
            .zip(scales)
            .map(|(fits, &(scale, extra))| {
                let corner = fits.corner.name.as_str();
                let (main, auxiliary) =
                    bias::realised(fits, core, network, fits.corner.vdd, scale).map_err(sizing_error(corner))?;
                let load = operating.load(fits, &self.body);
                Ok(SchemePoint {
                    scheme: name.to_string(),
                    corner: corner.to_string(),
                    main_current: main,
                    auxiliary_current: auxiliary,
                    supply: 2.0 * (main + auxiliary) + network.supply() * scale + extra,
                    gain_db: bias::shifted_gain(fits, core, main, auxiliary, 0.0, load)
                        .map_err(sizing_error(corner))?,
                })
            })
            .collect()
    }

    fn unscaled(&self) -> Vec<(f64, f64)> {
        self.fits.iter().map(|_| (1.0, 0.0)).collect()
    }

    /// The switch finger's current at the design corner.
    fn switch_finger(&self, operating: &Operating) -> f64 {
        operating.sides[self.design_index()].1.switch_current() / 2.0 / operating.switch_fingers as f64
    }

    /// A point whose supply is over the limit with the fewest replica fingers and no
    /// mismatch is refused for that. It needs the fits alone, so it is checked before the
    /// runs that the replica needs.
    fn check_nominal_supply(&self, core: &Core, operating: &Operating, given: Option<u32>) -> Result<(), SizingError> {
        let design = self.design()?;
        let side = &operating.sides[self.design_index()].1;
        let least = bias::design(design, core, side, self.switch_finger(operating), given.unwrap_or(1))?;
        let nominal_supply: Vec<(String, f64)> = self
            .scheme(core, operating, &least, MIRRORED, &self.unscaled())?
            .into_iter()
            .map(|point| (point.corner, point.supply))
            .collect();
        check_supply(&nominal_supply, self.limits.supply_current)
    }

    /// The given replica, or the fewest fingers up to MOST_REPLICA_FINGERS whose spread of
    /// M1's current keeps the supply and the gain within their limits.
    fn replica(
        &self,
        core: &Core,
        operating: &Operating,
        nominal: &MonteCarlo,
        given: Option<u32>,
    ) -> Result<Replica, SizingError> {
        let design = self.design()?;
        let side = &operating.sides[self.design_index()].1;
        let failed = |what: &'static str| move |error: String| SizingError(format!("{what}: {error}"));
        let mismatch = ThresholdMismatch::read(&self.bench.pdk_root).map_err(failed("mismatch"))?;
        let ratios = [
            nominal.gm_over_id[0],
            nominal.gm_over_id[1],
            side.main.gm / side.main.id,
        ];
        let counts: Vec<u32> = match given {
            Some(fingers) => vec![fingers],
            None => (1..=MOST_REPLICA_FINGERS).collect(),
        };
        let mut refusal = None;
        for fingers in counts {
            let network = bias::design(design, core, side, self.switch_finger(operating), fingers)?;
            let chain = network.chain(core.main_fingers, design.corner.vdd, core.node_a);
            let spread = bias::spread(&chain, &mismatch, &ratios).map_err(failed("mismatch"))?;
            let points = self.scheme(core, operating, &network, MIRRORED, &self.unscaled())?;
            let mut supplies = Vec::new();
            let mut gains = Vec::new();
            for (fits, point) in self.fits.iter().zip(&points) {
                let rise = SPREAD_SIGMAS * spread.pair() * point.main_current;
                supplies.push((point.corner.clone(), point.supply + rise));
                let load = operating.load(fits, &self.body);
                let shift = -SPREAD_SIGMAS * spread.side();
                let gain = bias::shifted_gain(fits, core, point.main_current, point.auxiliary_current, shift, load)
                    .map_err(sizing_error(&point.corner))?;
                gains.push((point.corner.clone(), gain));
            }
            let verdict = check_supply(&supplies, self.limits.supply_current)
                .and_then(|()| check_gain(&gains, self.limits.gain_db));
            match verdict {
                Ok(()) => {
                    return Ok(Replica {
                        ratios,
                        network,
                        spread,
                        mirrored: points,
                        supplies,
                        gains,
                    })
                }
                Err(error) => {
                    refusal = Some(SizingError(format!(
                        "replica: with {fingers} fingers, M1's current {SPREAD_SIGMAS} sigma off breaks the {error}"
                    )))
                }
            }
        }
        Err(refusal.unwrap())
    }

    /// The mirrored IREF network with its replica sized for mismatch, the gate
    /// couplings and resistors, and the study against a constant-gm reference.
    fn bias(
        &self,
        core: &Core,
        operating: &Operating,
        tables: &[SmallSignal],
        miller: &MillerChoice,
        early: Result<EarlyBias, SizingError>,
    ) -> Result<BiasOutcome, SizingError> {
        let design = self.design()?;
        let index = self.design_index();
        let side = &operating.sides[index].1;
        let table = &tables[index];
        let failed = |what: &'static str| move |error: String| SizingError(format!("{what}: {error}"));
        let EarlyBias { replica, references } = early?;
        let Replica {
            ratios,
            network,
            spread,
            mirrored,
            supplies,
            gains,
        } = replica;

        // GATES
        let half = Half::new(side, table, 1.0, LoState::Balanced, miller.capacitance);
        let voltages = half.first_order(FIRST_TONE).map_err(sizing_error(DESIGN_CORNER))?;
        let finger_gate = table.main.cgg / core.main_fingers as f64;
        let inputs = [
            (
                "M1 gate",
                bias::input_capacitance(table.main.cgg, table.main.cgd, voltages[0].abs()),
            ),
            (
                "M1a gate",
                bias::input_capacitance(table.auxiliary.cgg, table.auxiliary.cgd, voltages[2].abs()),
            ),
            // The table holds no switch gate, so each LO node counts two switches of M1's finger.
            ("LO gate", 2.0 * operating.switch_fingers as f64 * finger_gate),
        ];
        let mut gates = Vec::new();
        for (name, input) in inputs {
            gates.push(bias::gate(name, input, design.capacitor, operating.unit_cold)?);
        }

        // NODES
        let replica =
            diode(&design.main, network.main.replica_fingers, network.main.current()).map_err(failed("M1 replica"))?;
        let auxiliary_replica = diode(
            &design.auxiliary,
            network.auxiliary.replica_fingers,
            network.auxiliary.current(),
        )
        .map_err(failed("M1a replica"))?;
        let stack = at_current(&design.main, 1, network.switch.current(), table.lo_bias - core.node_a)
            .map_err(failed("switch replica"))?;
        let load = |gate: &bias::Gate| 2.0 * (gate.coupling + gate.input);
        let sources = SOURCE_FINGERS
            + network.main.source_fingers
            + network.auxiliary.source_fingers
            + network.switch.source_fingers;
        let nodes = [
            BiasNode {
                name: "MR1 gate".into(),
                conductance: replica.gm + replica.gds,
                capacitance: load(&gates[0]) + finger_gate * (network.main.replica_fingers + 1) as f64,
            },
            BiasNode {
                name: "MR2 gate".into(),
                conductance: auxiliary_replica.gm + auxiliary_replica.gds,
                capacitance: load(&gates[1]) + table.auxiliary.cgg,
            },
            BiasNode {
                name: "MRS gate".into(),
                conductance: stack.gm + stack.gds,
                capacitance: load(&gates[2]) + finger_gate,
            },
            BiasNode {
                name: "MB0 gate".into(),
                conductance: ratios[0] * bias::REFERENCE,
                capacitance: bias::gate_capacitance(SINK_WIDTH, SINK_LENGTH, 2 * SINK_FINGERS),
            },
            BiasNode {
                name: "MP0 gate".into(),
                conductance: ratios[1] * bias::REFERENCE,
                capacitance: bias::gate_capacitance(SOURCE_WIDTH, SOURCE_LENGTH, sources),
            },
        ];
        let mut times: Vec<BiasTime> = gates
            .iter()
            .map(|gate| BiasTime {
                name: gate.name.clone(),
                coupling_units: gate.coupling_units,
                resistor_units: gate.resistor_units,
                capacitance: gate.coupling + gate.input,
                resistance: gate.resistor_cold,
                time_constant: gate.time_constant(),
                divider_db: gate.divider_db(),
            })
            .collect();
        times.extend(nodes.iter().map(|node| BiasTime {
            name: node.name.clone(),
            coupling_units: 0,
            resistor_units: 0,
            capacitance: node.capacitance,
            resistance: 1.0 / node.conductance,
            time_constant: node.time_constant(),
            divider_db: 0.0,
        }));
        let items: Vec<(String, f64)> = times
            .iter()
            .map(|time| (time.name.clone(), time.time_constant))
            .collect();
        check_time_constants(&items)?;

        // STUDY
        let runs = references.map_err(failed("constant-gm reference"))?;
        let started = reference::check_start_up(&runs).is_ok();
        let scales = self
            .fits
            .iter()
            .map(|fits| {
                runs.iter()
                    .find(|run| run.corner == fits.corner.name)
                    .map(|run| (run.output / bias::REFERENCE, run.supply))
                    .ok_or_else(|| SizingError(format!("constant-gm reference: no run at {}", fits.corner.name)))
            })
            .collect::<Result<Vec<_>, _>>()?;
        let constant = self.scheme(core, operating, &network, CONSTANT_GM, &scales)?;
        let mirrored_margins = bias::margins(&mirrored, self.limits.gain_db, self.limits.supply_current);
        let constant_margins = bias::margins(&constant, self.limits.gain_db, self.limits.supply_current);
        let kept = if started {
            bias::kept((MIRRORED, mirrored_margins), (CONSTANT_GM, constant_margins))
        } else {
            MIRRORED
        };
        let design_run = &runs[runs.iter().position(|run| run.corner == DESIGN_CORNER).unwrap_or(0)];

        let record = BiasRecord {
            kept: kept.to_string(),
            reference: bias::REFERENCE,
            replica_fingers: network.main.replica_fingers,
            main_source_fingers: network.main.source_fingers,
            auxiliary_source_fingers: network.auxiliary.source_fingers,
            auxiliary_replica_fingers: network.auxiliary.replica_fingers,
            switch_source_fingers: network.switch.source_fingers,
            main_replica_width: network.main.replica_width,
            auxiliary_replica_width: network.auxiliary.replica_width,
            switch_replica_width: network.switch.replica_width,
            network_supply: network.supply(),
            spread_side: spread.side(),
            spread_pair: spread.pair(),
            spread_shared: spread.shared,
            spread_own: spread.own,
            gm_over_id: ratios,
            mirrored_gain_margin: mirrored_margins.0,
            mirrored_supply_margin: mirrored_margins.1,
            constant_gain_margin: constant_margins.0,
            constant_supply_margin: constant_margins.1,
            constant_started: started,
            constant_supply: design_run.supply,
        };
        let mut study = mirrored;
        study.extend(constant);
        Ok(BiasOutcome {
            record,
            gates: times,
            study,
            kept: kept.to_string(),
            spread_supply: supplies.into_iter().map(|(_, value)| value).collect(),
            spread_gain: gains.into_iter().map(|(_, value)| value).collect(),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn picks_in_both_orders() {
        let forward = corners(&[("tt", 1.0), ("ss_hot", 0.5)]);
        let backward = corners(&[("ss_hot", 0.5), ("tt", 1.0)]);
        for items in [&forward, &backward] {
            assert_eq!(least(items), ("ss_hot", 0.5));
            assert_eq!(greatest(items), ("tt", 1.0));
        }
        let garbled = corners(&[("tt", 1.0), ("fs", f64::NAN)]);
        assert_eq!(least(&garbled).0, "fs");
        assert_eq!(greatest(&garbled).0, "fs");
    }

    #[test]
    fn bisection_refuses_a_residual_it_cannot_decide() {
        let root = bisect(0.0, 4.0, |x| Ok(x - 1.5), "x").unwrap();
        assert!((root - 1.5).abs() < 1e-12);
        let falling = bisect(0.0, 4.0, |x| Ok(1.5 - x), "x").unwrap();
        assert!((falling - 1.5).abs() < 1e-12);
        assert!(bisect(2.0, 4.0, |x| Ok(x - 1.5), "x").is_err());
        assert!(bisect(0.0, 4.0, |_| Ok(f64::NAN), "x").is_err());
        assert!(bisect(0.0, 4.0, |x| Ok(if x > 3.0 { f64::NAN } else { x - 1.5 }), "x").is_err());
        assert!(bisect(0.0, 4.0, |x| Ok(if x == 2.0 { f64::NAN } else { x - 1.5 }), "x").is_err());
    }

    #[test]
    fn least_damped_row_of_each_group_in_both_orders() {
        let pole = |corner: &str, mode, re: f64, im: f64| Pole {
            corner: corner.into(),
            state: LoState::Balanced,
            mode,
            pole: Complex::new(re, im),
        };
        let weak = pole("tt", Mode::Differential, -1e8, 3e8);
        let strong = pole("tt", Mode::Differential, -1e9, 0.0);
        let other = pole("tt", Mode::Common, -2e9, 0.0);
        for poles in [
            vec![weak.clone(), strong.clone(), other.clone()],
            vec![other.clone(), strong.clone(), weak.clone()],
        ] {
            let rows = stability_rows(&poles);
            assert_eq!(rows.len(), 2);
            let differential = rows.iter().find(|row| row.mode == "differential").unwrap();
            assert!((differential.damping - weak.damping()).abs() < 1e-12, "{rows:?}");
            assert!((differential.imaginary_hz - 3e8 / (2.0 * PI)).abs() < 1e-3);
        }
        let undecided = pole("tt", Mode::Common, 0.0, 0.0);
        let rows = stability_rows(&[other, undecided]);
        assert!(rows[0].damping.is_nan());
    }

    #[test]
    fn gain_by_hand() {
        // (2 / pi) x 10 mS x 1 kOhm = 6.3662, 16.077 dB
        assert!((gain_db(10e-3, 1e3) - 16.0769).abs() < 1e-3);
        // halving R_L takes 6.02 dB
        assert!((gain_db(10e-3, 1e3) - gain_db(10e-3, 500.0) - 6.0206).abs() < 1e-3);
    }

    #[test]
    fn iip3_by_hand() {
        // G_m / G_3 = 1 V^2: A^2 = 16 / 3 V^2, P = A^2 / 100 Ohm = 53.33 mW = 17.27 dBm
        assert!((iip3_dbm(10e-3, 10e-3) - 17.270).abs() < 1e-3);
        assert_eq!(iip3_dbm(10e-3, -10e-3), iip3_dbm(10e-3, 10e-3));
    }

    /// Two tones through the side's polynomial, read by a DFT, extrapolated to the intercept.
    #[test]
    fn iip3_against_a_two_tone_run() {
        let (gm, g3) = (10e-3, -40e-3);
        let tone = 0.01;
        let samples = 4096;
        let output = |k: usize| {
            let t = k as f64 / samples as f64;
            let differential = tone * ((2.0 * PI * 20.0 * t).cos() + (2.0 * PI * 22.0 * t).cos());
            let side = |v: f64| gm * v + g3 * v * v * v;
            side(differential / 2.0) - side(-differential / 2.0)
        };
        let amplitude = |cycles: f64| {
            let (mut real, mut imaginary) = (0.0, 0.0);
            for k in 0..samples {
                let phase = 2.0 * PI * cycles * k as f64 / samples as f64;
                real += output(k) * phase.cos();
                imaginary += output(k) * phase.sin();
            }
            2.0 * (real * real + imaginary * imaginary).sqrt() / samples as f64
        };
        let (fundamental, third) = (amplitude(22.0), amplitude(24.0));
        let input_dbm = 10.0 * (tone * tone / 100.0 / 1e-3).log10();
        let measured = input_dbm + 10.0 * (fundamental / third).log10();
        assert!(
            (measured - iip3_dbm(gm, g3)).abs() < 0.05,
            "{measured} against {}",
            iip3_dbm(gm, g3)
        );
    }

    #[test]
    fn summed_drain_by_hand() {
        assert_eq!(summed_drain_ratio(3.0e-3, 0.25e-3), 6.0);
    }

    #[test]
    fn switch_current_just_past() {
        let just = |current: f64| corners(&[("tt", 0.7e-3), ("ss_hot", current)]);
        assert!(check_switch_current(&just(0.4001e-3), 0.8e-3).is_ok());
        let error = check_switch_current(&just(0.3999e-3), 0.8e-3).unwrap_err();
        assert!(error.0.starts_with("switch current: at ss_hot"), "{error}");
        let reversed = corners(&[("ss_hot", 0.3999e-3), ("tt", 0.7e-3)]);
        assert!(check_switch_current(&reversed, 0.8e-3)
            .unwrap_err()
            .0
            .contains("at ss_hot"));
        assert!(check_switch_current(&corners(&[("tt", f64::NAN)]), 0.8e-3).is_err());
    }

    fn headroom(device: &str, corner: &str, vds: f64) -> Headroom {
        Headroom {
            device: device.into(),
            corner: corner.into(),
            vdd: 1.62,
            vds,
            saturation: 0.2,
        }
    }

    #[test]
    fn headroom_just_past() {
        assert!(check_headroom(&[headroom("M3", "tt", 0.2501)]).is_ok());
        let error = check_headroom(&[headroom("M1", "tt", 0.4), headroom("M3", "ss_hot", 0.2499)]).unwrap_err();
        assert!(error.0.starts_with("R_L headroom: at ss_hot and 1.62 V"), "{error}");
        assert!(error.0.contains("M3 keeps 0.250 V"), "{error}");
        let error = check_headroom(&[headroom("M3", "ss_hot", 0.2499), headroom("M1", "tt", 0.4)]).unwrap_err();
        assert!(error.0.contains("M3"), "{error}");
        assert!(check_headroom(&[headroom("M3", "tt", f64::NAN), headroom("M1", "tt", 0.4)]).is_err());
        assert!(check_headroom(&[]).is_err());
    }

    #[test]
    fn worst_headroom_of_each_device_in_both_orders() {
        let tight = headroom("M3", "ss_hot", 0.3);
        let loose = headroom("M3", "tt", 0.4);
        for order in [[tight.clone(), loose.clone()], [loose.clone(), tight.clone()]] {
            let mut items = Vec::new();
            for item in order {
                keep_worst(&mut items, item);
            }
            keep_worst(&mut items, headroom("M1", "tt", 0.5));
            assert_eq!(items.len(), 2);
            assert_eq!(items[0].corner, "ss_hot");
        }
        let mut items = vec![tight];
        keep_worst(&mut items, headroom("M3", "fs", f64::NAN));
        assert_eq!(items[0].corner, "fs");
        assert!(check_headroom(&items).is_err());
    }

    #[test]
    fn supply_just_past() {
        assert!(check_supply(&corners(&[("tt", 2.0e-3), ("ff_cold", 2.4999e-3)]), 2.5e-3).is_ok());
        for items in [
            corners(&[("tt", 2.0e-3), ("ff_cold", 2.5001e-3)]),
            corners(&[("ff_cold", 2.5001e-3), ("tt", 2.0e-3)]),
        ] {
            let error = check_supply(&items, 2.5e-3).unwrap_err();
            assert!(error.0.starts_with("supply current: at ff_cold"), "{error}");
        }
    }

    #[test]
    fn gain_just_past() {
        assert!(check_gain(&corners(&[("tt", 16.0), ("ss_hot", 13.501)]), 12.0).is_ok());
        for items in [
            corners(&[("tt", 16.0), ("ss_hot", 13.499)]),
            corners(&[("ss_hot", 13.499), ("tt", 16.0)]),
        ] {
            let error = check_gain(&items, 12.0).unwrap_err();
            assert!(
                error.0.starts_with("gain: at ss_hot the predicted gain is 13.50 dB"),
                "{error}"
            );
        }
    }

    #[test]
    fn bandwidth_just_past() {
        assert!(check_bandwidth(&corners(&[("tt", 35e6), ("ff_cold", 20.001e6)]), 20e6).is_ok());
        for items in [
            corners(&[("tt", 35e6), ("ff_cold", 19.999e6)]),
            corners(&[("ff_cold", 19.999e6), ("tt", 35e6)]),
        ] {
            assert!(check_bandwidth(&items, 20e6)
                .unwrap_err()
                .0
                .starts_with("bandwidth: at ff_cold"));
        }
    }

    #[test]
    fn iip3_just_past() {
        assert!(check_iip3(&corners(&[("tt", 3.0), ("ff_cold", -4.999)]), -5.0).is_ok());
        for items in [
            corners(&[("tt", 3.0), ("ff_cold", -5.001)]),
            corners(&[("ff_cold", -5.001), ("tt", 3.0)]),
        ] {
            assert!(check_iip3(&items, -5.0).unwrap_err().0.starts_with("IIP3: at ff_cold"));
        }
    }
}

fn cancellation_device(finger: &Finger, fingers: u32) -> cancellation::Device {
    cancellation::Device {
        model: finger.kind.model(),
        fingers,
        width: finger.width,
        length: finger.length,
    }
}
