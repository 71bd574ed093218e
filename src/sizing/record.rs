use std::fmt::Write;
use std::path::Path;

use super::bias::{Branch, Network, SchemePoint};
use super::load::Shape;
use super::miller::NodeCheck;
use super::mismatch::BiasChain;
use super::model::{LoState, Loop, Pole};
use super::network::Complex;
use super::small_signal::Admittance;
use super::{DeviceSize, Kind, Sizing, SizingError};
use crate::characterise::number;
use crate::characterise::Specification;

/// The design point, at the design corner.
#[derive(Clone, Debug, PartialEq)]
pub struct OperatingPoint {
    pub corner: String,
    pub overrides: Vec<String>,
    pub main_current: f64,
    pub auxiliary_current: f64,
    pub ratio: f64,
    pub ratio_eq9: f64,
    pub ratio_eq19: f64,
    pub ratio_eq7: f64,
    pub rho: f64,
    pub main_density: f64,
    pub auxiliary_density: f64,
    pub mirror_current: f64,
    pub switch_current: f64,
    pub node_a: f64,
    pub node_c: f64,
    /// The N that cancels the IM2 at the 4 MHz offset with C_N and the RF kernels.
    pub ratio_offset: f64,
    /// The N of the first pass, from the low-offset cancellation.
    pub first_ratio: f64,
    /// Whether the second pass set N and I2a from the 4 MHz terms.
    pub refined: bool,
}

/// R_L as parallel segments of the wide res_xhigh_po, C_L as unit capacitors, per output.
#[derive(Clone, Debug, PartialEq)]
pub struct Load {
    pub segments: u32,
    /// Each segment's drawn length, in um.
    pub length: f64,
    /// R_L at the design corner, with the body at the card's value there.
    pub resistance: f64,
    pub resistor_cold: f64,
    /// R_L's relative sigma a side, from the kit's mismatch cards.
    pub sigma: f64,
    pub capacitor_units: u32,
    pub capacitor_unit: f64,
}

impl Load {
    pub fn shape(&self) -> Shape {
        Shape {
            segments: self.segments,
            length: self.length,
        }
    }

    pub fn capacitance(&self) -> f64 {
        self.capacitor_unit * self.capacitor_units as f64
    }
}

/// C_N as unit capacitors, with K and the share of C_P2 it cancels at the design corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Miller {
    pub units: u32,
    pub unit: f64,
    pub gain_re: f64,
    pub gain_im: f64,
    pub node_c_capacitance: f64,
    pub share: f64,
    /// The largest difference of a pole from ngspice's pole analysis of the same network.
    pub pole_check: f64,
    /// No C_N is drawn, as `--cn 0` asks.
    pub removed: bool,
    /// K from the AC run of the tile at the design corner.
    pub simulated_re: f64,
    pub simulated_im: f64,
    pub check: NodeCheck,
    /// The smallest count of units that the pole rule refuses with the simulated K, and
    /// the least damped pole that refuses it.
    pub refused_units: u32,
    pub refused: Stability,
}

impl Miller {
    pub fn capacitance(&self) -> f64 {
        self.unit * self.units as f64
    }

    pub fn simulated_gain(&self) -> Complex {
        Complex::new(self.simulated_re, self.simulated_im)
    }
}

/// The least damped pole of one corner, LO state and mode of the C_N loop.
#[derive(Clone, Debug, PartialEq)]
pub struct Stability {
    pub corner: String,
    pub state: String,
    pub mode: String,
    pub damping: f64,
    pub real_hz: f64,
    pub imaginary_hz: f64,
}

/// The mirrored IREF network, its replica's mismatch, and the bias study's verdict.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasRecord {
    pub kept: String,
    pub reference: f64,
    pub replica_fingers: u32,
    pub main_source_fingers: u32,
    pub auxiliary_source_fingers: u32,
    pub auxiliary_replica_fingers: u32,
    pub switch_source_fingers: u32,
    pub main_replica_width: f64,
    pub auxiliary_replica_width: f64,
    pub switch_replica_width: f64,
    pub network_supply: f64,
    pub spread_side: f64,
    pub spread_pair: f64,
    pub spread_shared: f64,
    pub spread_own: f64,
    pub gm_over_id: [f64; 3],
    pub mirrored_gain_margin: f64,
    pub mirrored_supply_margin: f64,
    pub constant_gain_margin: f64,
    pub constant_supply_margin: f64,
    pub constant_started: bool,
    pub constant_supply: f64,
}

/// One bias RC: a gate's coupling capacitor and resistor, or a mirror node.
#[derive(Clone, Debug, PartialEq)]
pub struct BiasTime {
    pub name: String,
    pub coupling_units: u32,
    pub resistor_units: u32,
    pub capacitance: f64,
    pub resistance: f64,
    pub time_constant: f64,
    pub divider_db: f64,
}

/// One device's Vds against its saturation voltage, at its worst corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Headroom {
    pub device: String,
    pub corner: String,
    pub vdd: f64,
    pub vds: f64,
    pub saturation: f64,
}

impl Headroom {
    pub fn spare(&self) -> f64 {
        self.vds - self.saturation
    }
}

/// The predicted figures of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
    pub switch_current: f64,
    pub supply_current: f64,
    pub transconductance: f64,
    pub signal_ratio: f64,
    pub gain_db: f64,
    pub division_db: f64,
    pub iip3_dbm: f64,
    pub bandwidth: f64,
    pub load: f64,
    pub ratio_eq19: f64,
    pub im2_suppression_db: f64,
    pub half_load_gain_db: f64,
    pub fault_ratio_error: f64,
    pub fault_im2_suppression_db: f64,
    pub radio_transconductance: f64,
    pub radio_gain_db: f64,
    /// The same without C_N.
    pub bare_gain_db: f64,
    pub miller_gain_re: f64,
    pub miller_gain_im: f64,
    pub node_c_capacitance: f64,
    pub miller_share: f64,
    pub ratio_offset: f64,
    pub offset_suppression_db: f64,
    pub balanced_damping: f64,
    pub steered_damping: f64,
    pub lo_bias: f64,
    pub gamma: f64,
    pub noise_stage: f64,
    pub noise_mixer: f64,
    pub bias_main_current: f64,
    pub bias_auxiliary_current: f64,
    pub bias_gain_db: f64,
    pub spread_supply: f64,
    pub spread_gain_db: f64,
    /// Gate voltages of M1 and M1a that give the record's currents at this corner, from the fits.
    pub main_vgs: f64,
    pub auxiliary_vgs: f64,
    /// The outputs' DC voltage, VDD less R_L times the switch current.
    pub quad_drain: f64,
    /// M1's g'_m from the fits, and its IM2 current per volt squared with node A held, from the cancellation runs.
    pub main_gm2: f64,
    pub main_im2: f64,
    /// K from the AC run of the tile, and the K that node C is held at, which is the
    /// same but for a record without C_N, where a copy with one unit gives it.
    pub simulated_gain_re: f64,
    pub simulated_gain_im: f64,
    pub held_gain_re: f64,
    pub held_gain_im: f64,
    /// The C_N loop as the model has it, node A in the balanced and the steered LO state.
    pub loop_balanced: Admittance,
    pub loop_steered: Admittance,
    pub loop_node_c: Admittance,
    pub m4a_cgd: f64,
    pub m3a_gm: f64,
    /// The admittance added at node A that gives the model the held K, at one unit of C_N
    /// where C_N is removed.
    pub loop_fit: Admittance,
    /// g_m of M1 and M1a from the fits.
    pub main_gm: f64,
    pub auxiliary_gm: f64,
    /// C_P2 + C_N (1 - Re K) with the simulated K, and node C's pole with K held, in Hz.
    pub held_capacitance: f64,
    pub held_pole: f64,
}

impl Corner {
    pub fn simulated_gain(&self) -> Complex {
        Complex::new(self.simulated_gain_re, self.simulated_gain_im)
    }

    pub fn held_gain(&self) -> Complex {
        Complex::new(self.held_gain_re, self.held_gain_im)
    }

    /// The loop of one LO state with `miller` of C_N, fitted to the simulated K.
    pub fn fitted_loop(&self, state: LoState, miller: f64) -> Loop {
        let node_a = match state {
            LoState::Balanced => self.loop_balanced,
            LoState::Steered => self.loop_steered,
        };
        Loop {
            conductance_a: node_a.conductance,
            capacitance_a: node_a.capacitance,
            conductance_c: self.loop_node_c.conductance,
            capacitance_c: self.loop_node_c.capacitance,
            coupling: self.m4a_cgd,
            transconductance: self.m3a_gm,
            miller,
        }
        .with_node_a(self.loop_fit)
    }
}

/// The M3a finger count, not rounded, that the model predicts for one stage and form of the N sweep.
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub stage: String,
    pub form: String,
    pub fingers: f64,
}

/// One device of the tile with its bias at the design corner, pfet values in magnitudes.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub size: DeviceSize,
    pub vgs: f64,
    pub vds: f64,
    pub id: f64,
}

/// The sizing record, build/sizing/mixer.toml, which the tiler and the netlister both read.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub point: OperatingPoint,
    pub devices: Vec<Device>,
    pub load: Load,
    pub miller: Miller,
    pub stability: Vec<Stability>,
    pub bias: BiasRecord,
    pub gates: Vec<BiasTime>,
    pub study: Vec<SchemePoint>,
    pub headroom: Vec<Headroom>,
    pub corners: Vec<Corner>,
    pub predictions: Vec<Prediction>,
}

const DEVICES: [&str; 12] = [
    "M1", "M2", "M1a", "M2a", "M3a", "M4a", "M5a", "M6a", "M3", "M4", "M5", "M6",
];

impl Record {
    /// The chain from IREF to M1 as the record sizes it, at the design corner.
    pub fn bias_chain(&self, specification: &Specification) -> Result<BiasChain, String> {
        let corner = specification.corner(&self.point.corner)?;
        let main = self.device("M1").map_err(|error| error.to_string())?;
        let branch = |source_fingers, replica_fingers, replica_width| Branch {
            source_fingers,
            replica_fingers,
            replica_width,
        };
        let network = Network {
            main: branch(
                self.bias.main_source_fingers,
                self.bias.replica_fingers,
                self.bias.main_replica_width,
            ),
            auxiliary: branch(
                self.bias.auxiliary_source_fingers,
                self.bias.auxiliary_replica_fingers,
                self.bias.auxiliary_replica_width,
            ),
            switch: branch(self.bias.switch_source_fingers, 1, self.bias.switch_replica_width),
        };
        Ok(network.chain(main.fingers, corner.vdd, self.point.node_a))
    }

    pub fn device(&self, name: &str) -> Result<DeviceSize, SizingError> {
        self.devices
            .iter()
            .find(|device| device.name == name)
            .map(|device| device.size)
            .ok_or_else(|| SizingError(format!("the sizing record has no device {name}")))
    }

    /// The devices of the drawn cells.
    pub fn sizing(&self) -> Result<Sizing, SizingError> {
        Ok(Sizing {
            m3a: self.device("M3a")?,
            m4a: self.device("M4a")?,
            m5a: self.device("M5a")?,
            m6a: self.device("M6a")?,
            m3: self.device("M3")?,
            m4: self.device("M4")?,
            m5: self.device("M5")?,
            m6: self.device("M6")?,
        })
    }

    pub fn to_toml(&self) -> String {
        let mut text = String::new();
        let point = &self.point;
        writeln!(
            text,
            "# Written by `diode-mirror-sizer size` from the fits in build/characterisation and\n\
             # the limits in signoff/mixer.limits.toml. Currents in A, voltages in V, widths in um."
        )
        .unwrap();
        writeln!(text, "\n[operating_point]").unwrap();
        writeln!(text, "corner = \"{}\"", point.corner).unwrap();
        let overrides: Vec<String> = point.overrides.iter().map(|name| format!("\"{name}\"")).collect();
        writeln!(text, "overrides = [{}]", overrides.join(", ")).unwrap();
        for (key, value) in [
            ("i1", point.main_current),
            ("i2a", point.auxiliary_current),
            ("n", point.ratio),
            ("n_eq9", point.ratio_eq9),
            ("n_eq19", point.ratio_eq19),
            ("n_eq7_summed_drain", point.ratio_eq7),
            ("rho", point.rho),
            ("m1_density_a_per_m", point.main_density),
            ("m1a_density_a_per_m", point.auxiliary_density),
            ("i_m3a", point.mirror_current),
            ("i_sw", point.switch_current),
            ("v_a", point.node_a),
            ("v_c", point.node_c),
            ("n_offset", point.ratio_offset),
            ("n_first_pass", point.first_ratio),
        ] {
            writeln!(text, "{key} = {value:.6e}").unwrap();
        }
        writeln!(text, "refined = {}", point.refined).unwrap();
        for device in &self.devices {
            writeln!(text, "\n[[device]]").unwrap();
            writeln!(text, "name = \"{}\"", device.name).unwrap();
            writeln!(text, "model = \"{}\"", device.kind.model()).unwrap();
            writeln!(text, "fingers = {}", device.size.fingers).unwrap();
            writeln!(text, "w = {}", device.size.width).unwrap();
            writeln!(text, "l = {}", device.size.length).unwrap();
            writeln!(text, "vgs = {:.6e}", device.vgs).unwrap();
            writeln!(text, "vds = {:.6e}", device.vds).unwrap();
            writeln!(text, "id = {:.6e}", device.id).unwrap();
        }
        let load = &self.load;
        writeln!(text, "\n[load]").unwrap();
        writeln!(text, "rl_segments = {}", load.segments).unwrap();
        writeln!(text, "rl_length_um = {}", load.length).unwrap();
        writeln!(text, "rl_ohm = {:.6e}", load.resistance).unwrap();
        writeln!(text, "rl_cold_ohm = {:.6e}", load.resistor_cold).unwrap();
        writeln!(text, "rl_sigma = {:.6e}", load.sigma).unwrap();
        writeln!(text, "cl_units = {}", load.capacitor_units).unwrap();
        writeln!(text, "cl_unit_f = {:.6e}", load.capacitor_unit).unwrap();
        let miller = &self.miller;
        writeln!(text, "\n[miller]").unwrap();
        writeln!(text, "cn_units = {}", miller.units).unwrap();
        writeln!(text, "cn_removed = {}", miller.removed).unwrap();
        for (key, value) in miller.figures() {
            writeln!(text, "{key} = {value:.6e}").unwrap();
        }
        writeln!(text, "cc_check_units = {}", miller.check.units).unwrap();
        for (key, value) in miller.check_figures() {
            writeln!(text, "{key} = {value:.6e}").unwrap();
        }
        writeln!(text, "cn_units_refused = {}", miller.refused_units).unwrap();
        let refused = &miller.refused;
        writeln!(text, "refused_corner = \"{}\"", refused.corner).unwrap();
        writeln!(text, "refused_lo = \"{}\"", refused.state).unwrap();
        writeln!(text, "refused_mode = \"{}\"", refused.mode).unwrap();
        for (key, value) in refused.figures() {
            writeln!(text, "refused_{key} = {value:.6e}").unwrap();
        }
        for row in &self.stability {
            writeln!(text, "\n[[stability]]").unwrap();
            writeln!(text, "corner = \"{}\"", row.corner).unwrap();
            writeln!(text, "lo = \"{}\"", row.state).unwrap();
            writeln!(text, "mode = \"{}\"", row.mode).unwrap();
            for (key, value) in row.figures() {
                writeln!(text, "{key} = {value:.6e}").unwrap();
            }
        }
        let bias = &self.bias;
        writeln!(text, "\n[bias]").unwrap();
        writeln!(text, "kept = \"{}\"", bias.kept).unwrap();
        writeln!(text, "constant_gm_started = {}", bias.constant_started).unwrap();
        for (key, value) in bias.counts() {
            writeln!(text, "{key} = {value}").unwrap();
        }
        for (key, value) in bias.figures() {
            writeln!(text, "{key} = {value:.6e}").unwrap();
        }
        for time in &self.gates {
            writeln!(text, "\n[[bias_rc]]").unwrap();
            writeln!(text, "name = \"{}\"", time.name).unwrap();
            writeln!(text, "coupling_units = {}", time.coupling_units).unwrap();
            writeln!(text, "resistor_units = {}", time.resistor_units).unwrap();
            for (key, value) in time.figures() {
                writeln!(text, "{key} = {value:.6e}").unwrap();
            }
        }
        for point in &self.study {
            writeln!(text, "\n[[bias_study]]").unwrap();
            writeln!(text, "scheme = \"{}\"", point.scheme).unwrap();
            writeln!(text, "corner = \"{}\"", point.corner).unwrap();
            for (key, value) in study_figures(point) {
                writeln!(text, "{key} = {value:.6e}").unwrap();
            }
        }
        for item in &self.headroom {
            writeln!(text, "\n[[headroom]]").unwrap();
            writeln!(text, "device = \"{}\"", item.device).unwrap();
            writeln!(text, "corner = \"{}\"", item.corner).unwrap();
            writeln!(text, "vdd = {}", item.vdd).unwrap();
            writeln!(text, "vds = {:.6e}", item.vds).unwrap();
            writeln!(text, "saturation = {:.6e}", item.saturation).unwrap();
        }
        for corner in &self.corners {
            writeln!(text, "\n[[corner]]").unwrap();
            writeln!(text, "name = \"{}\"", corner.name).unwrap();
            writeln!(text, "vdd = {}", corner.vdd).unwrap();
            writeln!(text, "temp = {}", corner.temp).unwrap();
            for (key, value) in corner.figures() {
                writeln!(text, "{key} = {value:.6e}").unwrap();
            }
        }
        for prediction in &self.predictions {
            writeln!(text, "\n[[n_prediction]]").unwrap();
            writeln!(text, "corner = \"{}\"", prediction.corner).unwrap();
            writeln!(text, "stage = \"{}\"", prediction.stage).unwrap();
            writeln!(text, "form = \"{}\"", prediction.form).unwrap();
            writeln!(text, "m3a_fingers = {:.6e}", prediction.fingers).unwrap();
        }
        text
    }

    pub fn write(&self, path: &Path) -> Result<(), String> {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).map_err(|error| format!("creating {}: {error}", folder.display()))?;
        }
        std::fs::write(path, self.to_toml()).map_err(|error| format!("writing {}: {error}", path.display()))
    }

    pub fn read(path: &Path) -> Result<Record, String> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            format!(
                "reading the sizing record {}: {error}; run `diode-mirror-sizer size` first",
                path.display()
            )
        })?;
        Record::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Record, String> {
        let table: toml::Table = text.parse().map_err(|error: toml::de::Error| error.to_string())?;
        let section = |name: &str| -> Result<&toml::Table, String> {
            table
                .get(name)
                .and_then(|value| value.as_table())
                .ok_or_else(|| format!("no [{name}] table"))
        };
        let list = |name: &str| -> Result<&Vec<toml::Value>, String> {
            table
                .get(name)
                .and_then(|value| value.as_array())
                .ok_or_else(|| format!("no [[{name}]] tables"))
        };
        let point = section("operating_point")?;
        let overrides = point
            .get("overrides")
            .and_then(|value| value.as_array())
            .ok_or("operating_point: no overrides list")?
            .iter()
            .map(|value| {
                value
                    .as_str()
                    .map(String::from)
                    .ok_or("operating_point: an override is not a name")
            })
            .collect::<Result<Vec<_>, _>>()?;
        let point = OperatingPoint {
            corner: text_of(point, "operating_point", "corner")?,
            overrides,
            main_current: positive(point, "operating_point", "i1")?,
            auxiliary_current: positive(point, "operating_point", "i2a")?,
            ratio: positive(point, "operating_point", "n")?,
            ratio_eq9: positive(point, "operating_point", "n_eq9")?,
            ratio_eq19: positive(point, "operating_point", "n_eq19")?,
            ratio_eq7: positive(point, "operating_point", "n_eq7_summed_drain")?,
            rho: positive(point, "operating_point", "rho")?,
            main_density: positive(point, "operating_point", "m1_density_a_per_m")?,
            auxiliary_density: positive(point, "operating_point", "m1a_density_a_per_m")?,
            mirror_current: positive(point, "operating_point", "i_m3a")?,
            switch_current: real(point, "operating_point", "i_sw")?,
            node_a: positive(point, "operating_point", "v_a")?,
            node_c: positive(point, "operating_point", "v_c")?,
            ratio_offset: positive(point, "operating_point", "n_offset")?,
            first_ratio: positive(point, "operating_point", "n_first_pass")?,
            refined: flag(point, "operating_point", "refined")?,
        };

        let mut devices = Vec::new();
        for entry in list("device")? {
            let entry = entry.as_table().ok_or("a [[device]] entry is not a table")?;
            let name = text_of(entry, "device", "name")?;
            let place = format!("device {name}");
            let model = text_of(entry, &place, "model")?;
            let kind = [Kind::Nfet, Kind::Pfet]
                .into_iter()
                .find(|kind| kind.model() == model)
                .ok_or_else(|| format!("{place}: model {model} is neither nfet_01v8 nor pfet_01v8"))?;
            let fingers = entry
                .get("fingers")
                .and_then(|value| value.as_integer())
                .filter(|&count| count > 0 && count <= u32::MAX as i64)
                .ok_or_else(|| format!("{place}: fingers is not a positive whole number"))?;
            devices.push(Device {
                kind,
                size: DeviceSize {
                    fingers: fingers as u32,
                    width: positive(entry, &place, "w")?,
                    length: positive(entry, &place, "l")?,
                },
                vgs: positive(entry, &place, "vgs")?,
                vds: positive(entry, &place, "vds")?,
                id: positive(entry, &place, "id")?,
                name,
            });
        }
        for name in DEVICES {
            if devices.iter().filter(|device| device.name == name).count() != 1 {
                return Err(format!("the record needs one device {name}"));
            }
        }

        let load = section("load")?;
        let whole = |key: &str| -> Result<u32, String> {
            load.get(key)
                .and_then(|value| value.as_integer())
                .filter(|&count| count > 0 && count <= u32::MAX as i64)
                .map(|count| count as u32)
                .ok_or_else(|| format!("load: {key} is not a positive whole number"))
        };
        let load = Load {
            segments: whole("rl_segments")?,
            length: positive(load, "load", "rl_length_um")?,
            resistance: positive(load, "load", "rl_ohm")?,
            resistor_cold: positive(load, "load", "rl_cold_ohm")?,
            sigma: positive(load, "load", "rl_sigma")?,
            capacitor_units: whole("cl_units")?,
            capacitor_unit: positive(load, "load", "cl_unit_f")?,
        };

        let entry = section("miller")?;
        let miller = Miller {
            units: entry
                .get("cn_units")
                .and_then(|value| value.as_integer())
                .filter(|&count| (0..=u32::MAX as i64).contains(&count))
                .map(|count| count as u32)
                .ok_or("miller: cn_units is not a whole number")?,
            unit: positive(entry, "miller", "cn_unit_f")?,
            gain_re: real(entry, "miller", "k_re")?,
            gain_im: real(entry, "miller", "k_im")?,
            node_c_capacitance: positive(entry, "miller", "cp2_f")?,
            share: real(entry, "miller", "cancelled_share")?,
            pole_check: real(entry, "miller", "pz_difference")?,
            removed: flag(entry, "miller", "cn_removed")?,
            simulated_re: real(entry, "miller", "k_simulated_re")?,
            simulated_im: real(entry, "miller", "k_simulated_im")?,
            check: NodeCheck {
                units: count(entry, "miller", "cc_check_units")?,
                gain: Complex::new(
                    real(entry, "miller", "cc_check_k_re")?,
                    real(entry, "miller", "cc_check_k_im")?,
                ),
                seen: real(entry, "miller", "cc_seen_f")?,
                expected: real(entry, "miller", "cc_expected_f")?,
                without_miller: positive(entry, "miller", "cc_without_cn_f")?,
            },
            refused_units: count(entry, "miller", "cn_units_refused")?,
            refused: Stability {
                corner: text_of(entry, "miller", "refused_corner")?,
                state: text_of(entry, "miller", "refused_lo")?,
                mode: text_of(entry, "miller", "refused_mode")?,
                damping: real(entry, "miller", "refused_damping")?,
                real_hz: real(entry, "miller", "refused_pole_re_hz")?,
                imaginary_hz: real(entry, "miller", "refused_pole_im_hz")?,
            },
        };
        if miller.removed != (miller.units == 0) {
            return Err(format!(
                "miller: cn_removed = {} does not agree with cn_units = {}",
                miller.removed, miller.units
            ));
        }
        miller.check.judge().map_err(|error| format!("miller: {error}"))?;
        if miller.refused_units <= miller.units {
            return Err(format!(
                "miller: cn_units_refused = {} is no more than the {} units drawn",
                miller.refused_units, miller.units
            ));
        }

        let mut stability = Vec::new();
        for entry in list("stability")? {
            let entry = entry.as_table().ok_or("a [[stability]] entry is not a table")?;
            stability.push(Stability {
                corner: text_of(entry, "stability", "corner")?,
                state: text_of(entry, "stability", "lo")?,
                mode: text_of(entry, "stability", "mode")?,
                damping: real(entry, "stability", "damping")?,
                real_hz: real(entry, "stability", "pole_re_hz")?,
                imaginary_hz: real(entry, "stability", "pole_im_hz")?,
            });
        }

        let entry = section("bias")?;
        let figure = |key: &str| real(entry, "bias", key);
        let bias = BiasRecord {
            kept: text_of(entry, "bias", "kept")?,
            constant_started: flag(entry, "bias", "constant_gm_started")?,
            replica_fingers: count(entry, "bias", "replica_fingers")?,
            main_source_fingers: count(entry, "bias", "main_source_fingers")?,
            auxiliary_source_fingers: count(entry, "bias", "auxiliary_source_fingers")?,
            auxiliary_replica_fingers: count(entry, "bias", "auxiliary_replica_fingers")?,
            switch_source_fingers: count(entry, "bias", "switch_source_fingers")?,
            reference: positive(entry, "bias", "iref")?,
            main_replica_width: positive(entry, "bias", "main_replica_w")?,
            auxiliary_replica_width: positive(entry, "bias", "auxiliary_replica_w")?,
            switch_replica_width: positive(entry, "bias", "switch_replica_w")?,
            network_supply: positive(entry, "bias", "network_supply")?,
            spread_side: positive(entry, "bias", "spread_side")?,
            spread_pair: positive(entry, "bias", "spread_pair")?,
            spread_shared: figure("spread_shared")?,
            spread_own: figure("spread_own")?,
            gm_over_id: [
                positive(entry, "bias", "gm_over_id_mb1")?,
                positive(entry, "bias", "gm_over_id_mp1")?,
                positive(entry, "bias", "gm_over_id_m1")?,
            ],
            mirrored_gain_margin: figure("mirrored_gain_margin_db")?,
            mirrored_supply_margin: figure("mirrored_supply_margin")?,
            constant_gain_margin: figure("constant_gm_gain_margin_db")?,
            constant_supply_margin: figure("constant_gm_supply_margin")?,
            constant_supply: figure("constant_gm_supply")?,
        };

        let mut gates = Vec::new();
        for entry in list("bias_rc")? {
            let entry = entry.as_table().ok_or("a [[bias_rc]] entry is not a table")?;
            let name = text_of(entry, "bias_rc", "name")?;
            let place = format!("bias_rc {name}");
            let whole = |key: &str| -> Result<u32, String> {
                entry
                    .get(key)
                    .and_then(|value| value.as_integer())
                    .filter(|&count| (0..=u32::MAX as i64).contains(&count))
                    .map(|count| count as u32)
                    .ok_or_else(|| format!("{place}: {key} is not a whole number"))
            };
            gates.push(BiasTime {
                coupling_units: whole("coupling_units")?,
                resistor_units: whole("resistor_units")?,
                capacitance: positive(entry, &place, "capacitance_f")?,
                resistance: positive(entry, &place, "resistance_ohm")?,
                time_constant: positive(entry, &place, "time_constant_s")?,
                divider_db: real(entry, &place, "divider_db")?,
                name,
            });
        }

        let mut study = Vec::new();
        for entry in list("bias_study")? {
            let entry = entry.as_table().ok_or("a [[bias_study]] entry is not a table")?;
            let corner = text_of(entry, "bias_study", "corner")?;
            let place = format!("bias_study {corner}");
            study.push(SchemePoint {
                scheme: text_of(entry, &place, "scheme")?,
                main_current: positive(entry, &place, "i1")?,
                auxiliary_current: positive(entry, &place, "i2a")?,
                supply: positive(entry, &place, "idd")?,
                gain_db: real(entry, &place, "gain_db")?,
                corner,
            });
        }

        let mut headroom = Vec::new();
        for entry in list("headroom")? {
            let entry = entry.as_table().ok_or("a [[headroom]] entry is not a table")?;
            headroom.push(Headroom {
                device: text_of(entry, "headroom", "device")?,
                corner: text_of(entry, "headroom", "corner")?,
                vdd: positive(entry, "headroom", "vdd")?,
                vds: real(entry, "headroom", "vds")?,
                saturation: positive(entry, "headroom", "saturation")?,
            });
        }

        let mut corners = Vec::new();
        for entry in list("corner")? {
            let entry = entry.as_table().ok_or("a [[corner]] entry is not a table")?;
            let name = text_of(entry, "corner", "name")?;
            let place = format!("corner {name}");
            let figure = |key: &str| real(entry, &place, key);
            corners.push(Corner {
                vdd: positive(entry, &place, "vdd")?,
                temp: real(entry, &place, "temp")?,
                switch_current: figure("i_sw")?,
                supply_current: figure("idd")?,
                transconductance: figure("gm_total")?,
                signal_ratio: figure("n_signal")?,
                gain_db: figure("gain_db")?,
                division_db: figure("node_a_division_db")?,
                iip3_dbm: figure("iip3_dbm")?,
                bandwidth: figure("bw_hz")?,
                load: figure("rl_ohm")?,
                ratio_eq19: figure("n_eq19")?,
                im2_suppression_db: figure("im2_suppression_db")?,
                half_load_gain_db: figure("gain_half_rl_db")?,
                fault_ratio_error: figure("n_error_two_m3a_fingers_dropped")?,
                fault_im2_suppression_db: figure("im2_suppression_two_m3a_fingers_dropped_db")?,
                radio_transconductance: figure("gm_2g4")?,
                radio_gain_db: figure("gain_2g4_db")?,
                bare_gain_db: figure("gain_2g4_without_cn_db")?,
                miller_gain_re: figure("k_re")?,
                miller_gain_im: figure("k_im")?,
                node_c_capacitance: figure("cp2_f")?,
                miller_share: figure("cancelled_share")?,
                ratio_offset: figure("n_offset")?,
                offset_suppression_db: figure("im2_suppression_offset_db")?,
                balanced_damping: figure("damping_balanced")?,
                steered_damping: figure("damping_steered")?,
                lo_bias: figure("lo_bias")?,
                gamma: figure("gamma")?,
                noise_stage: figure("noise_eq23")?,
                noise_mixer: figure("noise_eq24")?,
                bias_main_current: figure("bias_i1")?,
                bias_auxiliary_current: figure("bias_i2a")?,
                bias_gain_db: figure("bias_gain_db")?,
                spread_supply: figure("idd_spread")?,
                spread_gain_db: figure("gain_spread_db")?,
                main_vgs: positive(entry, &place, "vgs_m1")?,
                auxiliary_vgs: positive(entry, &place, "vgs_m1a")?,
                quad_drain: positive(entry, &place, "v_out")?,
                main_gm2: positive(entry, &place, "gm2_m1")?,
                main_im2: positive(entry, &place, "im2_m1_held")?,
                simulated_gain_re: figure("k_simulated_re")?,
                simulated_gain_im: figure("k_simulated_im")?,
                held_gain_re: figure("k_held_re")?,
                held_gain_im: figure("k_held_im")?,
                loop_balanced: Admittance {
                    conductance: positive(entry, &place, "g_a_s")?,
                    capacitance: positive(entry, &place, "c_a_f")?,
                },
                loop_steered: Admittance {
                    conductance: positive(entry, &place, "g_a_steered_s")?,
                    capacitance: positive(entry, &place, "c_a_steered_f")?,
                },
                loop_node_c: Admittance {
                    conductance: positive(entry, &place, "g_c_s")?,
                    capacitance: positive(entry, &place, "c_c_f")?,
                },
                m4a_cgd: figure("cgd_m4a_f")?,
                m3a_gm: positive(entry, &place, "gm_m3a_s")?,
                loop_fit: Admittance {
                    conductance: figure("g_a_fit_s")?,
                    capacitance: figure("c_a_fit_f")?,
                },
                main_gm: positive(entry, &place, "gm_m1_s")?,
                auxiliary_gm: positive(entry, &place, "gm_m1a_s")?,
                held_capacitance: figure("c_c_held_f")?,
                held_pole: figure("pole_c_held_hz")?,
                name,
            });
        }

        let mut predictions = Vec::new();
        for entry in list("n_prediction")? {
            let entry = entry.as_table().ok_or("a [[n_prediction]] entry is not a table")?;
            predictions.push(Prediction {
                corner: text_of(entry, "n_prediction", "corner")?,
                stage: text_of(entry, "n_prediction", "stage")?,
                form: text_of(entry, "n_prediction", "form")?,
                fingers: positive(entry, "n_prediction", "m3a_fingers")?,
            });
        }
        Ok(Record {
            point,
            devices,
            load,
            miller,
            stability,
            bias,
            gates,
            study,
            headroom,
            corners,
            predictions,
        })
    }
}

impl Miller {
    fn figures(&self) -> [(&'static str, f64); 8] {
        [
            ("cn_unit_f", self.unit),
            ("k_re", self.gain_re),
            ("k_im", self.gain_im),
            ("cp2_f", self.node_c_capacitance),
            ("cancelled_share", self.share),
            ("pz_difference", self.pole_check),
            ("k_simulated_re", self.simulated_re),
            ("k_simulated_im", self.simulated_im),
        ]
    }

    fn check_figures(&self) -> [(&'static str, f64); 5] {
        [
            ("cc_check_k_re", self.check.gain.re),
            ("cc_check_k_im", self.check.gain.im),
            ("cc_seen_f", self.check.seen),
            ("cc_expected_f", self.check.expected),
            ("cc_without_cn_f", self.check.without_miller),
        ]
    }
}

impl Stability {
    pub fn of(pole: &Pole) -> Stability {
        Stability {
            corner: pole.corner.clone(),
            state: pole.state.name().to_string(),
            mode: pole.mode.name().to_string(),
            damping: pole.damping(),
            real_hz: pole.pole.re / (2.0 * std::f64::consts::PI),
            imaginary_hz: pole.pole.im.abs() / (2.0 * std::f64::consts::PI),
        }
    }

    fn figures(&self) -> [(&'static str, f64); 3] {
        [
            ("damping", self.damping),
            ("pole_re_hz", self.real_hz),
            ("pole_im_hz", self.imaginary_hz),
        ]
    }
}

impl BiasRecord {
    fn counts(&self) -> [(&'static str, u32); 5] {
        [
            ("replica_fingers", self.replica_fingers),
            ("main_source_fingers", self.main_source_fingers),
            ("auxiliary_source_fingers", self.auxiliary_source_fingers),
            ("auxiliary_replica_fingers", self.auxiliary_replica_fingers),
            ("switch_source_fingers", self.switch_source_fingers),
        ]
    }

    fn figures(&self) -> [(&'static str, f64); 17] {
        [
            ("iref", self.reference),
            ("main_replica_w", self.main_replica_width),
            ("auxiliary_replica_w", self.auxiliary_replica_width),
            ("switch_replica_w", self.switch_replica_width),
            ("network_supply", self.network_supply),
            ("spread_side", self.spread_side),
            ("spread_pair", self.spread_pair),
            ("spread_shared", self.spread_shared),
            ("spread_own", self.spread_own),
            ("gm_over_id_mb1", self.gm_over_id[0]),
            ("gm_over_id_mp1", self.gm_over_id[1]),
            ("gm_over_id_m1", self.gm_over_id[2]),
            ("mirrored_gain_margin_db", self.mirrored_gain_margin),
            ("mirrored_supply_margin", self.mirrored_supply_margin),
            ("constant_gm_gain_margin_db", self.constant_gain_margin),
            ("constant_gm_supply_margin", self.constant_supply_margin),
            ("constant_gm_supply", self.constant_supply),
        ]
    }
}

impl BiasTime {
    fn figures(&self) -> [(&'static str, f64); 4] {
        [
            ("capacitance_f", self.capacitance),
            ("resistance_ohm", self.resistance),
            ("time_constant_s", self.time_constant),
            ("divider_db", self.divider_db),
        ]
    }
}

fn study_figures(point: &SchemePoint) -> [(&'static str, f64); 4] {
    [
        ("i1", point.main_current),
        ("i2a", point.auxiliary_current),
        ("idd", point.supply),
        ("gain_db", point.gain_db),
    ]
}

fn count(table: &toml::Table, place: &str, key: &str) -> Result<u32, String> {
    table
        .get(key)
        .and_then(|value| value.as_integer())
        .filter(|&count| count > 0 && count <= u32::MAX as i64)
        .map(|count| count as u32)
        .ok_or_else(|| format!("{place}: {key} is not a positive whole number"))
}

impl Corner {
    fn figures(&self) -> [(&'static str, f64); 57] {
        [
            ("i_sw", self.switch_current),
            ("idd", self.supply_current),
            ("gm_total", self.transconductance),
            ("n_signal", self.signal_ratio),
            ("gain_db", self.gain_db),
            ("node_a_division_db", self.division_db),
            ("iip3_dbm", self.iip3_dbm),
            ("bw_hz", self.bandwidth),
            ("rl_ohm", self.load),
            ("n_eq19", self.ratio_eq19),
            ("im2_suppression_db", self.im2_suppression_db),
            ("gain_half_rl_db", self.half_load_gain_db),
            ("n_error_two_m3a_fingers_dropped", self.fault_ratio_error),
            (
                "im2_suppression_two_m3a_fingers_dropped_db",
                self.fault_im2_suppression_db,
            ),
            ("gm_2g4", self.radio_transconductance),
            ("gain_2g4_db", self.radio_gain_db),
            ("gain_2g4_without_cn_db", self.bare_gain_db),
            ("k_re", self.miller_gain_re),
            ("k_im", self.miller_gain_im),
            ("cp2_f", self.node_c_capacitance),
            ("cancelled_share", self.miller_share),
            ("n_offset", self.ratio_offset),
            ("im2_suppression_offset_db", self.offset_suppression_db),
            ("damping_balanced", self.balanced_damping),
            ("damping_steered", self.steered_damping),
            ("lo_bias", self.lo_bias),
            ("gamma", self.gamma),
            ("noise_eq23", self.noise_stage),
            ("noise_eq24", self.noise_mixer),
            ("bias_i1", self.bias_main_current),
            ("bias_i2a", self.bias_auxiliary_current),
            ("bias_gain_db", self.bias_gain_db),
            ("idd_spread", self.spread_supply),
            ("gain_spread_db", self.spread_gain_db),
            ("vgs_m1", self.main_vgs),
            ("vgs_m1a", self.auxiliary_vgs),
            ("v_out", self.quad_drain),
            ("gm2_m1", self.main_gm2),
            ("im2_m1_held", self.main_im2),
            ("k_simulated_re", self.simulated_gain_re),
            ("k_simulated_im", self.simulated_gain_im),
            ("k_held_re", self.held_gain_re),
            ("k_held_im", self.held_gain_im),
            ("g_a_s", self.loop_balanced.conductance),
            ("c_a_f", self.loop_balanced.capacitance),
            ("g_a_steered_s", self.loop_steered.conductance),
            ("c_a_steered_f", self.loop_steered.capacitance),
            ("g_c_s", self.loop_node_c.conductance),
            ("c_c_f", self.loop_node_c.capacitance),
            ("cgd_m4a_f", self.m4a_cgd),
            ("gm_m3a_s", self.m3a_gm),
            ("g_a_fit_s", self.loop_fit.conductance),
            ("c_a_fit_f", self.loop_fit.capacitance),
            ("gm_m1_s", self.main_gm),
            ("gm_m1a_s", self.auxiliary_gm),
            ("c_c_held_f", self.held_capacitance),
            ("pole_c_held_hz", self.held_pole),
        ]
    }
}

fn flag(table: &toml::Table, place: &str, key: &str) -> Result<bool, String> {
    table
        .get(key)
        .and_then(|value| value.as_bool())
        .ok_or_else(|| format!("{place}: {key} is not true or false"))
}

fn text_of(table: &toml::Table, place: &str, key: &str) -> Result<String, String> {
    table
        .get(key)
        .and_then(|value| value.as_str())
        .map(String::from)
        .ok_or_else(|| format!("{place}: {key} is missing or not a name"))
}

fn real(table: &toml::Table, place: &str, key: &str) -> Result<f64, String> {
    table
        .get(key)
        .and_then(number)
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("{place}: {key} is missing or not a number"))
}

fn positive(table: &toml::Table, place: &str, key: &str) -> Result<f64, String> {
    let value = real(table, place, key)?;
    if value <= 0.0 {
        return Err(format!("{place}: {key} = {value} is not positive"));
    }
    Ok(value)
}
