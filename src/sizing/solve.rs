use std::f64::consts::PI;
use std::path::Path;

use super::kit::ResistorTemperature;
use super::limits::Limits;
use super::record::{Corner as CornerRecord, Device, Headroom, Load, OperatingPoint, Record};
use super::{DeviceSize, Kind, SizingError, AUXILIARY_FINGER, MAIN_FINGER, MIRROR_FINGER};
use crate::characterise::{Corner, Finger, Measured, Specification, Sweeps, FINGERS};
use crate::layout::cells;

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

/// R_L is s unit segments in series in each of p parallel strings, s and p up to this.
pub const MOST_SEGMENTS: u32 = 8;

/// The planted fault of Release 2 leaves out one pair of M3a fingers.
pub const DROPPED_FINGERS: u32 = 2;

const SOURCE_RESISTANCE: f64 = 50.0;

// FITS

/// The stored sweeps and passives of one corner.
pub struct CornerFits {
    pub corner: Corner,
    main: Sweeps,
    auxiliary: Sweeps,
    mirror: Sweeps,
    pub resistor: f64,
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
fn at_vgs(sweeps: &Sweeps, fingers: u32, vgs: f64, vds: f64) -> Result<Bias, String> {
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

fn at_current(sweeps: &Sweeps, fingers: u32, current: f64, vds: f64) -> Result<Bias, String> {
    let fit = sweeps
        .curve(swept(vds))?
        .fit_at_current(current / fingers as f64)
        .map_err(|error| error.to_string())?;
    at_vgs(sweeps, fingers, fit.vgs, vds)
}

/// A diode-connected device, whose Vds is its own Vgs.
fn diode(sweeps: &Sweeps, fingers: u32, current: f64) -> Result<Bias, String> {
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

/// The resistor's value at temp, the kit's body coefficients applied to the
/// whole unit as ngspice gives it at that corner.
///
/// The two heads are about 4.5% of the unit, and ngspice already applies their
/// own coefficients, so this overstates the cold value and understates the hot
/// one by about 1%, which errs to the safe side on headroom and on gain.
pub fn resistor_at(fits: &CornerFits, body: &ResistorTemperature, temp: f64) -> f64 {
    fits.resistor * body.factor(temp)
}

pub struct Sizer<'a> {
    pub fits: &'a [CornerFits],
    pub limits: Limits,
    pub body: ResistorTemperature,
}

impl Sizer<'_> {
    fn design(&self) -> Result<&CornerFits, SizingError> {
        self.fits
            .iter()
            .find(|fits| fits.corner.name == DESIGN_CORNER)
            .ok_or_else(|| SizingError(format!("the limits file has no {DESIGN_CORNER} corner to design at")))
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

    /// The auxiliary current that cancels the IM2 at the design corner with the drawn fingers.
    fn cancelling_current(&self, core: &Core) -> Result<f64, SizingError> {
        let design = self.design()?;
        let residual = |current: f64| -> Result<f64, SizingError> {
            let trial = Core {
                auxiliary_current: current,
                ..*core
            };
            let side = Transconductor::evaluate(design, &trial, design.corner.vdd)
                .map_err(|error| SizingError(format!("{DESIGN_CORNER}: {error}")))?;
            Ok(side.main.gm2 - side.mirror_im2())
        };
        let (mut low, mut high) = (core.auxiliary_current / 3.0, core.auxiliary_current * 3.0);
        let (low_residual, high_residual) = (residual(low)?, residual(high)?);
        if low_residual.signum() == high_residual.signum() {
            return Err(SizingError(format!(
                "cancellation: no auxiliary current from {:.4} to {:.4} mA cancels the IM2 at N = {}",
                low * 1e3,
                high * 1e3,
                core.mirror_fingers as f64 / core.diode_fingers as f64
            )));
        }
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if residual(middle)?.signum() == low_residual.signum() {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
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
                let side = Transconductor::evaluate(design, &at, design.corner.vdd)
                    .map_err(|error| SizingError(format!("{DESIGN_CORNER}: {error}")))?;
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
                let side = Transconductor::evaluate(design, &core, design.corner.vdd)
                    .map_err(|error| SizingError(format!("{DESIGN_CORNER}: {error}")))?;
                diode_fingers * side.ratio_eq19(&core).round().max(1.0) as u32
            }
        };
        if overrides.auxiliary_current.is_none() {
            core.auxiliary_current = self.cancelling_current(&core)?;
        }
        Ok(core)
    }

    /// The constrained sizes and the predicted figures at every corner.
    pub fn size(&self, overrides: &Overrides) -> Result<Record, SizingError> {
        let design = self.design()?;
        let core = self.core(overrides)?;
        let least_supply = self.least_supply();

        // SWITCH CURRENT
        let sides = self.each(|fits| Transconductor::evaluate(fits, &core, fits.corner.vdd))?;
        let low_supply = self.each(|fits| Transconductor::evaluate(fits, &core, least_supply))?;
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
        let design_side = &sides.iter().find(|(corner, _)| corner == DESIGN_CORNER).unwrap().1;
        let switch_fingers = even(
            design_side.switch_current() / 2.0,
            per_finger(SWITCH_DENSITY, &MAIN_FINGER),
        );

        // R_L
        let cold = self.coldest();
        let unit_cold = greatest(&self.over_corners(|fits| fits.resistor * self.body.factor(cold))).1;
        let mut candidates: Vec<(u32, u32)> = (1..=MOST_SEGMENTS)
            .flat_map(|series| (1..=MOST_SEGMENTS).map(move |parallel| (series, parallel)))
            .collect();
        candidates.sort_by(|a, b| {
            let value = |(series, parallel): &(u32, u32)| *series as f64 / *parallel as f64;
            value(b).total_cmp(&value(a)).then((a.0 * a.1).cmp(&(b.0 * b.1)))
        });
        let mut chosen = None;
        let mut last_refusal = None;
        for (series, parallel) in candidates {
            let load = unit_cold * series as f64 / parallel as f64;
            let items = self.headroom(&core, &low_supply, switch_fingers, load, least_supply)?;
            match check_headroom(&items) {
                Ok(()) => {
                    chosen = Some((series, parallel, items));
                    break;
                }
                Err(error) => last_refusal = Some(error),
            }
        }
        let (series, parallel, headroom) = match chosen {
            Some(found) => found,
            None => return Err(last_refusal.unwrap()),
        };
        let segments = series as f64 / parallel as f64;

        // C_L
        let time_constant = greatest(
            &self.over_corners(|fits| resistor_at(fits, &self.body, fits.corner.temp) * segments * fits.capacitor),
        )
        .1;
        let capacitor_units = (1.0 / (2.0 * PI * time_constant * POLE_TARGET)).floor();
        if !(capacitor_units >= 1.0) {
            return Err(SizingError(format!(
                "C_L: one unit capacitor already puts the baseband pole under {} MHz",
                POLE_TARGET / 1e6
            )));
        }

        let capacitor_units = capacitor_units as u32;

        // PREDICTIONS
        let faulted = Core {
            mirror_fingers: core.mirror_fingers.saturating_sub(DROPPED_FINGERS).max(1),
            ..core
        };
        let mut corners = Vec::new();
        let mut pairs = Vec::new();
        for (fits, (_, side)) in self.fits.iter().zip(&sides) {
            let load = resistor_at(fits, &self.body, fits.corner.temp) * segments;
            let fault = Transconductor::evaluate(fits, &faulted, fits.corner.vdd)
                .map_err(|error| SizingError(format!("{}: {error}", fits.corner.name)))?;
            let transconductance = side.transconductance();
            let current = side.switch_current();
            let output = fits.corner.vdd - load * current;
            let pair = at_current(&fits.main, switch_fingers, current / 2.0, output - core.node_a)
                .map_err(|error| SizingError(format!("{}: switch: {error}", fits.corner.name)))?;
            let switches = 2.0 * (pair.gm + pair.gds);
            let division = switches / (switches + side.main.gds + side.mirror.gds);
            pairs.push(pair);
            corners.push(CornerRecord {
                name: fits.corner.name.clone(),
                vdd: fits.corner.vdd,
                temp: fits.corner.temp,
                switch_current: side.switch_current(),
                supply_current: 2.0 * (core.main_current + core.auxiliary_current),
                transconductance,
                signal_ratio: side.signal_ratio(),
                gain_db: gain_db(transconductance, load),
                division_db: 20.0 * division.log10(),
                iip3_dbm: iip3_dbm(transconductance, side.cubic()),
                bandwidth: pole(load, fits.capacitor * capacitor_units as f64),
                load,
                ratio_eq19: side.ratio_eq19(&core),
                im2_suppression_db: side.im2_suppression_db(),
                half_load_gain_db: gain_db(transconductance, load / 2.0),
                fault_ratio_error: faulted.mirror_fingers as f64
                    / faulted.diode_fingers as f64
                    / side.ratio_eq19(&core)
                    - 1.0,
                fault_im2_suppression_db: fault.im2_suppression_db(),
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
        check_iip3(&by_corner(|corner| corner.iip3_dbm), self.limits.iip3_dbm)?;
        check_bandwidth(&by_corner(|corner| corner.bandwidth), self.limits.bandwidth)?;

        // RECORD
        let design_bias = design_side;
        let finger = |finger: &Finger, fingers| DeviceSize {
            fingers,
            width: finger.width,
            length: finger.length,
        };
        let main = finger(&MAIN_FINGER, core.main_fingers);
        let auxiliary = finger(&AUXILIARY_FINGER, core.auxiliary_fingers);
        let mirror = finger(&MIRROR_FINGER, core.mirror_fingers);
        let diode_size = finger(&MIRROR_FINGER, core.diode_fingers);
        let switch = finger(&MAIN_FINGER, switch_fingers);
        let pair = pairs[self
            .fits
            .iter()
            .position(|fits| fits.corner.name == DESIGN_CORNER)
            .unwrap()];
        let device = |name: &str, kind, size, bias: &Bias| Device {
            name: name.to_string(),
            kind,
            size,
            vgs: bias.vgs,
            vds: bias.vds,
            id: bias.id,
        };
        let devices = vec![
            device("M1", Kind::Nfet, main, &design_bias.main),
            device("M2", Kind::Nfet, main, &design_bias.main),
            device("M1a", Kind::Nfet, auxiliary, &design_bias.auxiliary),
            device("M2a", Kind::Nfet, auxiliary, &design_bias.auxiliary),
            device("M3a", Kind::Pfet, mirror, &design_bias.mirror),
            device("M4a", Kind::Pfet, mirror, &design_bias.mirror),
            device("M5a", Kind::Pfet, diode_size, &design_bias.diode),
            device("M6a", Kind::Pfet, diode_size, &design_bias.diode),
            device("M3", Kind::Nfet, switch, &pair),
            device("M4", Kind::Nfet, switch, &pair),
            device("M5", Kind::Nfet, switch, &pair),
            device("M6", Kind::Nfet, switch, &pair),
        ];
        let mut overridden = Vec::new();
        for (name, value) in [
            ("--n", overrides.ratio),
            ("--i1", overrides.main_current),
            ("--i2a", overrides.auxiliary_current),
        ] {
            if value.is_some() {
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
                ratio_eq9: design_bias.ratio_eq9(),
                ratio_eq19: design_bias.ratio_eq19(&core),
                ratio_eq7: summed_drain_ratio(design_bias.main.gm2, design_bias.auxiliary.gm2),
                rho: (design_bias.main.gm2 / design_bias.main.id)
                    / (design_bias.auxiliary.gm2 / design_bias.auxiliary.id),
                main_density: core.main_current / (core.main_fingers as f64 * MAIN_FINGER.width * 1e-6),
                auxiliary_density: core.auxiliary_current
                    / (core.auxiliary_fingers as f64 * AUXILIARY_FINGER.width * 1e-6),
                mirror_current: design_bias.mirror.id,
                switch_current: design_bias.switch_current(),
                node_a: core.node_a,
                node_c: design_bias.node_c,
            },
            devices,
            load: Load {
                series,
                parallel,
                resistor_unit: design.resistor,
                resistor_cold: unit_cold * segments,
                capacitor_units,
                capacitor_unit: design.capacitor,
            },
            headroom,
            corners,
        };
        let sizing = record.sizing()?;
        cells::mirror(&sizing)?;
        cells::quad(&sizing)?;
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
