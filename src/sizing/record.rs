use std::fmt::Write;
use std::path::Path;

use super::{DeviceSize, Kind, Sizing, SizingError};
use crate::characterise::number;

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
}

/// R_L as series and parallel unit segments, C_L as unit capacitors, per output.
#[derive(Clone, Debug, PartialEq)]
pub struct Load {
    pub series: u32,
    pub parallel: u32,
    pub resistor_unit: f64,
    pub resistor_cold: f64,
    pub capacitor_units: u32,
    pub capacitor_unit: f64,
}

impl Load {
    pub fn segments(&self) -> u32 {
        self.series * self.parallel
    }

    pub fn resistance(&self) -> f64 {
        self.resistor_unit * self.series as f64 / self.parallel as f64
    }

    pub fn capacitance(&self) -> f64 {
        self.capacitor_unit * self.capacitor_units as f64
    }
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
    pub headroom: Vec<Headroom>,
    pub corners: Vec<Corner>,
}

const DEVICES: [&str; 12] = [
    "M1", "M2", "M1a", "M2a", "M3a", "M4a", "M5a", "M6a", "M3", "M4", "M5", "M6",
];

impl Record {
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
        ] {
            writeln!(text, "{key} = {value:.6e}").unwrap();
        }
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
        writeln!(text, "rl_series = {}", load.series).unwrap();
        writeln!(text, "rl_parallel = {}", load.parallel).unwrap();
        writeln!(text, "rl_unit_ohm = {:.6e}", load.resistor_unit).unwrap();
        writeln!(text, "rl_cold_ohm = {:.6e}", load.resistor_cold).unwrap();
        writeln!(text, "cl_units = {}", load.capacitor_units).unwrap();
        writeln!(text, "cl_unit_f = {:.6e}", load.capacitor_unit).unwrap();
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
            series: whole("rl_series")?,
            parallel: whole("rl_parallel")?,
            resistor_unit: positive(load, "load", "rl_unit_ohm")?,
            resistor_cold: positive(load, "load", "rl_cold_ohm")?,
            capacitor_units: whole("cl_units")?,
            capacitor_unit: positive(load, "load", "cl_unit_f")?,
        };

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
                name,
            });
        }
        Ok(Record {
            point,
            devices,
            load,
            headroom,
            corners,
        })
    }
}

impl Corner {
    fn figures(&self) -> [(&'static str, f64); 14] {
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
        ]
    }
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
