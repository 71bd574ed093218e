use std::path::Path;

use crate::characterise::number;

/// The specification's limits that the sizer designs to, in SI units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub gain_db: f64,
    pub iip3_dbm: f64,
    pub supply_current: f64,
    pub bandwidth: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits, String> {
        let name = path.display();
        let text = std::fs::read_to_string(path).map_err(|error| format!("reading {name}: {error}"))?;
        let table: toml::Table = text.parse().map_err(|error| format!("{name}: {error}"))?;
        let rows = table
            .get("spec")
            .and_then(|value| value.as_array())
            .ok_or_else(|| format!("{name} has no [[spec]] rows"))?;
        let bound = |row_name: &str, side: &str, unit: &str, scale: f64| -> Result<f64, String> {
            let row = rows
                .iter()
                .find(|row| row.get("name").and_then(|value| value.as_str()) == Some(row_name))
                .ok_or_else(|| format!("{name} has no [[spec]] row {row_name}"))?;
            let given = row.get("unit").and_then(|value| value.as_str());
            if given != Some(unit) {
                return Err(format!(
                    "{name}: row {row_name} is in {}, where the sizer reads {unit}",
                    given.unwrap_or("no unit")
                ));
            }
            let value = row
                .get(side)
                .and_then(number)
                .ok_or_else(|| format!("{name}: row {row_name} has no {side}"))?;
            Ok(value * scale)
        };
        Ok(Limits {
            gain_db: bound("gain", "min", "dB", 1.0)?,
            iip3_dbm: bound("iip3", "min", "dBm", 1.0)?,
            supply_current: bound("supply_current", "max", "mA", 1e-3)?,
            bandwidth: bound("bandwidth", "min", "MHz", 1e6)?,
        })
    }
}
