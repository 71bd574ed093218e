use std::fmt::Write;

use crate::layout::cells::{mirror_devices, quad_devices, Device, MIRROR_PORTS, QUAD_PORTS};
use crate::sizing::{Sizing, SizingError};

/// The LVS netlist of one cell: one kit device line for every finger, since
/// ngspice can drop m= and netgen merges the parallel fingers again.
pub fn subcircuit(name: &str, ports: &[&str], devices: &[Device]) -> String {
    let mut text = String::new();
    writeln!(text, ".subckt {} {}", name, ports.join(" ")).unwrap();
    for device in devices {
        for finger in 1..=device.size.fingers {
            writeln!(
                text,
                "X{}_{} {} {} {} {} {} w={} l={}",
                device.name,
                finger,
                device.drain,
                device.gate,
                device.source,
                device.body,
                device.kind.model(),
                device.size.width,
                device.size.length
            )
            .unwrap();
        }
    }
    writeln!(text, ".ends {}", name).unwrap();
    text
}

pub fn mirror_array(sizing: &Sizing) -> Result<String, SizingError> {
    sizing.check()?;
    Ok(subcircuit("mirror_array", &MIRROR_PORTS, &mirror_devices(sizing)))
}

pub fn switching_quad(sizing: &Sizing) -> Result<String, SizingError> {
    sizing.check()?;
    Ok(subcircuit("switching_quad", &QUAD_PORTS, &quad_devices(sizing)))
}
