use std::fmt;

use crate::characterise::{Finger, FINGERS};

pub mod bias;
pub mod cancellation;
pub mod kit;
pub mod limits;
pub mod load;
pub mod miller;
pub mod mismatch;
pub mod model;
pub mod network;
pub mod noise;
pub mod operating;
pub mod record;
pub mod reference;
pub mod report;
pub mod small_signal;
pub mod solve;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nfet,
    Pfet,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => "sky130_fd_pr__nfet_01v8",
            Kind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn device(self) -> &'static str {
        match self {
            Kind::Nfet => "nfet_01v8",
            Kind::Pfet => "pfet_01v8",
        }
    }
}

/// Finger count and the drawn width and length of one finger, in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DeviceSize {
    pub fingers: u32,
    pub width: f64,
    pub length: f64,
}

/// W and L of one passive unit, in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plate {
    pub width: f64,
    pub length: f64,
}

impl Plate {
    /// The kit's fixed-width res_xhigh_po device of this width, which Magic extracts.
    pub fn resistor_model(&self) -> String {
        resistor_model(self.width)
    }
}

pub fn resistor_model(width: f64) -> String {
    format!("sky130_fd_pr__res_xhigh_po_{}", format!("{width:.2}").replace('.', "p"))
}

/// The kit's res_xhigh_po of any width, in which each side's R_L segments are simulated.
pub const GENERIC_RESISTOR: &str = "sky130_fd_pr__res_xhigh_po";

/// The fingers that the sizer counts, from the characterised library.
pub const AUXILIARY_FINGER: Finger = FINGERS[0];
pub const MIRROR_FINGER: Finger = FINGERS[1];
pub const MAIN_FINGER: Finger = FINGERS[2];

/// One res_xhigh_po segment of R_L and the gate resistors, about 3 kOhm.
pub const RESISTOR_UNIT: Plate = Plate {
    width: 1.41,
    length: 2.0,
};

/// R_L is drawn as parallel segments of the kit's widest res_xhigh_po, whose value the
/// characterisation reads at two lengths.
pub const LOAD_WIDTH: f64 = 5.73;
pub const LOAD_LENGTHS: [f64; 2] = [2.0, 20.0];

/// One cap_mim_m3_1 plate of C_N and C_L, about 0.2 pF.
pub const CAPACITOR_UNIT: Plate = Plate {
    width: 10.0,
    length: 10.0,
};

#[derive(Clone, Debug, PartialEq)]
pub struct SizingError(pub String);

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SizingError {}

// The kit's smallest legal nfet_01v8 and pfet_01v8 finger.
const MIN_WIDTH: f64 = 0.42;
const MIN_LENGTH: f64 = 0.15;
const GRID: f64 = 0.005;

impl DeviceSize {
    pub fn check(&self, device: &str) -> Result<(), SizingError> {
        if self.fingers == 0 {
            return Err(SizingError(format!("{device}: zero fingers")));
        }
        for (name, value, least) in [("width", self.width, MIN_WIDTH), ("length", self.length, MIN_LENGTH)] {
            if !value.is_finite() || value <= 0.0 {
                return Err(SizingError(format!("{device}: {name} {value} um is not positive")));
            }
            if value < least - 1e-9 {
                return Err(SizingError(format!(
                    "{device}: {name} {value} um is under the kit's {least} um"
                )));
            }
            if ((value / GRID).round() * GRID - value).abs() > 1e-9 {
                return Err(SizingError(format!(
                    "{device}: {name} {value} um is off the 0.005 um grid"
                )));
            }
        }
        Ok(())
    }

    pub fn width_nm(&self) -> i64 {
        (self.width * 1000.0).round() as i64
    }

    pub fn length_nm(&self) -> i64 {
        (self.length * 1000.0).round() as i64
    }
}

/// The central cells' devices. One record feeds both the tiler and the netlister.
#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub m3a: DeviceSize,
    pub m4a: DeviceSize,
    pub m5a: DeviceSize,
    pub m6a: DeviceSize,
    pub m3: DeviceSize,
    pub m4: DeviceSize,
    pub m5: DeviceSize,
    pub m6: DeviceSize,
}

impl Sizing {
    pub fn check(&self) -> Result<(), SizingError> {
        for (name, size) in self.devices() {
            size.check(name)?;
        }
        Ok(())
    }

    pub fn devices(&self) -> [(&'static str, DeviceSize); 8] {
        [
            ("M3a", self.m3a),
            ("M4a", self.m4a),
            ("M5a", self.m5a),
            ("M6a", self.m6a),
            ("M3", self.m3),
            ("M4", self.m4),
            ("M5", self.m5),
            ("M6", self.m6),
        ]
    }

    /// Mirror ratio as drawn, fingers(M3a) / fingers(M5a).
    pub fn mirror_ratio(&self) -> f64 {
        self.m3a.fingers as f64 / self.m5a.fingers as f64
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limits_just_past() {
        let size = |width, length| DeviceSize {
            fingers: 1,
            width,
            length,
        };
        assert!(size(0.415, 0.15).check("M1").is_err());
        assert!(size(0.42, 0.145).check("M1").is_err());
        assert!(size(0.42, 0.15).check("M1").is_ok());
        assert!(size(0.4225, 0.15).check("M1").is_err());
        assert!(size(f64::NAN, 0.15).check("M1").is_err());
    }
}
