use std::fmt::{self, Write};
use std::path::Path;

use super::record::Record;
use super::Kind;
use crate::characterise::Specification;
use crate::spice::{Simulator, Table, SEED};

/// Largest difference between a recorded drain current and ngspice's at the recorded bias.
pub const BIAS_TOLERANCE: f64 = 0.02;

/// One device of each kind of bias: the main device, the auxiliary device, the
/// mirror, its diode and a switch in the balanced state.
pub const CHECKED: [&str; 5] = ["M1", "M1a", "M3a", "M5a", "M3"];

#[derive(Clone, Debug, PartialEq)]
pub struct BiasComparison {
    pub device: String,
    pub recorded: f64,
    pub simulated: f64,
}

impl BiasComparison {
    pub fn difference(&self) -> f64 {
        (self.simulated - self.recorded) / self.recorded
    }

    pub fn judge(&self) -> Result<(), String> {
        if !(self.difference().abs() <= BIAS_TOLERANCE) {
            return Err(format!(
                "{}: ngspice gives {:.6e} A at the recorded bias where the record has {:.6e} A",
                self.device, self.simulated, self.recorded
            ));
        }
        Ok(())
    }
}

impl fmt::Display for BiasComparison {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{}: recorded {:.6e} A, ngspice {:.6e} A, {:+.3}%",
            self.device,
            self.recorded,
            self.simulated,
            self.difference() * 100.0
        )
    }
}

/// Every finger of the checked devices at its recorded Vgs and Vds, each device on
/// sources of its own, with the pfets hung from VDD.
pub fn deck(record: &Record, specification: &Specification, library: &Path) -> Result<String, String> {
    let corner = specification.corner(&record.point.corner)?;
    let mut text = String::new();
    writeln!(text, "Operating point of the sized devices at {}", corner.name).unwrap();
    writeln!(text, ".lib \"{}\" {}", library.display(), corner.process).unwrap();
    writeln!(text, ".option seed={SEED}").unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, "vtop top 0 {}", corner.vdd).unwrap();
    let mut currents = Vec::new();
    for (number, name) in CHECKED.iter().enumerate() {
        let device = record
            .devices
            .iter()
            .find(|device| device.name == *name)
            .ok_or_else(|| format!("the sizing record has no device {name}"))?;
        let number = number + 1;
        writeln!(text, "\n* {name}").unwrap();
        let (gate, drain, source) = match device.kind {
            Kind::Nfet => (device.vgs, device.vds, "0"),
            Kind::Pfet => (corner.vdd - device.vgs, corner.vdd - device.vds, "top"),
        };
        writeln!(text, "vgate{number} gate{number} 0 {gate}").unwrap();
        writeln!(text, "vdrain{number} drain{number} 0 {drain}").unwrap();
        for finger in 1..=device.size.fingers {
            writeln!(
                text,
                "x{name}_{finger} drain{number} gate{number} {source} {source} {} w={} l={} nf=1",
                device.kind.model(),
                device.size.width,
                device.size.length
            )
            .unwrap();
        }
        // An nfet draws its current out of the drain source, a pfet drives it in.
        let sign = match device.kind {
            Kind::Nfet => "-",
            Kind::Pfet => "",
        };
        currents.push(format!("let id{number} = {sign}i(vdrain{number})"));
    }
    writeln!(text, "\n.control\nop").unwrap();
    for line in &currents {
        writeln!(text, "{line}").unwrap();
    }
    let names: Vec<String> = (1..=CHECKED.len()).map(|number| format!("id{number}")).collect();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    writeln!(text, "wrdata bias.dat {}\n.endc\n.end", names.join(" ")).unwrap();
    Ok(text)
}

/// Runs the deck in folder and sets each simulated current beside the record's.
pub fn compare(
    record: &Record,
    specification: &Specification,
    simulator: &Simulator,
    folder: &Path,
) -> Result<Vec<BiasComparison>, String> {
    let library = specification.library()?;
    simulator
        .run(folder, &deck(record, specification, &library)?, &["bias.dat"])
        .map_err(|error| error.to_string())?;
    let path = folder.join("bias.dat");
    let table = Table::read(&path).map_err(|error| error.to_string())?;
    let mut comparisons = Vec::new();
    for (number, name) in CHECKED.iter().enumerate() {
        let simulated = table
            .single(&format!("id{}", number + 1))
            .map_err(|error| format!("{}: {error}", path.display()))?;
        let recorded = record
            .devices
            .iter()
            .find(|device| device.name == *name)
            .map(|device| device.id)
            .ok_or_else(|| format!("the sizing record has no device {name}"))?;
        comparisons.push(BiasComparison {
            device: name.to_string(),
            recorded,
            simulated,
        });
    }
    Ok(comparisons)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(recorded: f64, simulated: f64) -> BiasComparison {
        BiasComparison {
            device: "M1".into(),
            recorded,
            simulated,
        }
    }

    #[test]
    fn tolerance_both_ways() {
        for simulated in [1.019e-4, 0.981e-4] {
            assert!(comparison(1e-4, simulated).judge().is_ok(), "{simulated}");
        }
        for simulated in [1.021e-4, 0.979e-4, -1e-4, f64::NAN] {
            assert!(comparison(1e-4, simulated).judge().is_err(), "{simulated}");
        }
        assert!(comparison(1e-4, 2e-4).to_string().contains("+100.000%"));
    }
}
