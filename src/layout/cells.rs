use super::array::ArraySpec;
use super::row::{Finger, RowSpec};
use crate::sizing::{DeviceSize, Kind, Sizing, SizingError};

pub const MIRROR_PORTS: [&str; 5] = ["A", "B", "C", "D", "VDD"];
pub const QUAD_PORTS: [&str; 7] = ["A", "B", "LOP", "LON", "OUTP", "OUTN", "VSS"];

/// One transistor of a cell with its terminals, in the kit's pin order.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub kind: Kind,
    pub size: DeviceSize,
    pub drain: &'static str,
    pub gate: &'static str,
    pub source: &'static str,
    pub body: &'static str,
}

pub fn mirror_devices(sizing: &Sizing) -> Vec<Device> {
    let pfet = |name, size, drain, gate| Device {
        name,
        kind: Kind::Pfet,
        size,
        drain,
        gate,
        source: "VDD",
        body: "VDD",
    };
    vec![
        pfet("M3a", sizing.m3a, "A", "D"),
        pfet("M4a", sizing.m4a, "B", "C"),
        pfet("M5a", sizing.m5a, "D", "D"),
        pfet("M6a", sizing.m6a, "C", "C"),
    ]
}

pub fn quad_devices(sizing: &Sizing) -> Vec<Device> {
    let nfet = |name, size, drain, gate, source| Device {
        name,
        kind: Kind::Nfet,
        size,
        drain,
        gate,
        source,
        body: "VSS",
    };
    vec![
        nfet("M3", sizing.m3, "OUTP", "LOP", "A"),
        nfet("M4", sizing.m4, "OUTN", "LON", "A"),
        nfet("M5", sizing.m5, "OUTP", "LON", "B"),
        nfet("M6", sizing.m6, "OUTN", "LOP", "B"),
    ]
}

fn same_fingers(devices: &[&Device]) -> Result<DeviceSize, SizingError> {
    let first = devices[0];
    for other in &devices[1..] {
        if other.size.width != first.size.width || other.size.length != first.size.length {
            return Err(SizingError(format!(
                "{} and {} share one diffusion strip, so their fingers need the same W and L",
                first.name, other.name
            )));
        }
    }
    Ok(first.size)
}

// MIRROR ARRAY

#[derive(Clone, Copy, Debug, PartialEq)]
enum Unit {
    Half(usize),
    Pair(usize),
}

/// M3a/M5a and M4a/M6a in four rows. The upper two rows are the lower two
/// turned by half a turn, so every device's centroid is the array's centre.
/// A device with an odd finger count in the lower half takes one lone finger
/// at a row end, where its drain ends the strip.
pub fn mirror(sizing: &Sizing) -> Result<ArraySpec, SizingError> {
    sizing.check()?;
    let devices = mirror_devices(sizing);
    let size = same_fingers(&devices.iter().collect::<Vec<_>>())?;
    for device in &devices {
        if device.size.fingers % 2 != 0 {
            return Err(SizingError(format!(
                "{} has {} fingers, but the array splits every device evenly between its halves",
                device.name, device.size.fingers
            )));
        }
    }
    let lower: Vec<u32> = devices.iter().map(|device| device.size.fingers / 2).collect();
    let total: u32 = lower.iter().sum();
    if total % 2 != 0 {
        return Err(SizingError(format!(
            "{} fingers in the lower half do not fill two equal rows",
            total
        )));
    }
    let per_row = total / 2;

    // Lone fingers go to row ends, two in a row only when they sit on different bars
    let on_top = |k: usize| devices[k].gate == "C";
    let top = |unit: &Unit| match unit {
        Unit::Half(k) | Unit::Pair(k) => on_top(*k),
    };
    let halves: Vec<usize> = (0..devices.len()).filter(|&k| lower[k] % 2 == 1).collect();
    let split = (0..1u32 << halves.len())
        .map(|mask| {
            let (first, second): (Vec<usize>, Vec<usize>) = (0..halves.len()).partition(|&i| mask >> i & 1 == 1);
            [first, second].map(|part| part.into_iter().map(|i| halves[i]).collect::<Vec<usize>>())
        })
        .find(|rows| {
            rows.iter().all(|row| {
                row.len() <= 2
                    && row.len() as u32 <= per_row
                    && (per_row - row.len() as u32) % 2 == 0
                    && (row.len() < 2 || on_top(row[0]) != on_top(row[1]))
            })
        })
        .ok_or(SizingError(format!(
            "finger counts {:?} leave lone fingers that cannot end two equal rows",
            devices.iter().map(|d| d.size.fingers).collect::<Vec<_>>()
        )))?;

    // Mirror devices alternate, diodes follow them
    let mut pairs: Vec<usize> = Vec::new();
    let pair_counts: Vec<u32> = lower.iter().map(|n| n / 2).collect();
    let most = *pair_counts.iter().max().unwrap();
    for i in 0..most {
        let order = if i % 2 == 0 { [0, 1, 3, 2] } else { [1, 0, 2, 3] };
        for k in order {
            if i < pair_counts[k] {
                pairs.push(k);
            }
        }
    }
    pairs.sort_by_key(|&k| k >= 2);

    let mut rows: Vec<Vec<Unit>> = Vec::new();
    let mut next = pairs.into_iter();
    for mut ends in split {
        ends.sort_by_key(|&k| !on_top(k));
        let mut units: Vec<Unit> = ends.first().map(|&k| Unit::Half(k)).into_iter().collect();
        let tail = ends.get(1).map(|&k| Unit::Half(k));
        for _ in 0..(per_row - ends.len() as u32) / 2 {
            let k = next.next().ok_or(SizingError(
                "the mirror's pairs ran out before the rows were full".into(),
            ))?;
            units.push(Unit::Pair(k));
        }
        units.extend(tail);

        // Bring a pair of the other bar to the end
        let last = units.len() - 1;
        if top(&units[0]) == top(&units[last]) {
            let swap = (1..last)
                .find(|&j| top(&units[j]) != top(&units[0]) && matches!(units[last], Unit::Pair(_)))
                .ok_or(SizingError(
                    "a mirror row has fingers on one bar only, so one bar cannot leave the row".into(),
                ))?;
            units.swap(swap, last);
        }
        rows.push(units);
    }
    if next.next().is_some() {
        return Err(SizingError("the mirror's pairs do not fit two rows".into()));
    }
    let mut turned: Vec<Vec<Unit>> = rows
        .iter()
        .rev()
        .map(|units| units.iter().rev().copied().collect())
        .collect();
    rows.append(&mut turned);

    let mut specs = Vec::new();
    for units in &rows {
        specs.push(mirror_row(&devices, size, units)?);
    }
    Ok(ArraySpec {
        name: "mirror_array".into(),
        kind: Kind::Pfet,
        rows: specs,
        ports: MIRROR_PORTS.iter().map(|p| p.to_string()).collect(),
        body: "VDD".into(),
    })
}

fn mirror_row(devices: &[Device], size: DeviceSize, units: &[Unit]) -> Result<RowSpec, SizingError> {
    let mut regions: Vec<String> = Vec::new();
    let mut fingers: Vec<Finger> = Vec::new();
    let finger = |k: usize| Finger {
        device: devices[k].name.into(),
        gate: devices[k].gate.into(),
    };
    for (position, unit) in units.iter().enumerate() {
        match *unit {
            Unit::Half(k) if position == 0 => {
                regions.push(devices[k].drain.into());
                fingers.push(finger(k));
                regions.push("VDD".into());
            }
            Unit::Half(k) if position == units.len() - 1 => {
                if regions.is_empty() {
                    regions.push("VDD".into());
                }
                fingers.push(finger(k));
                regions.push(devices[k].drain.into());
            }
            Unit::Half(_) => return Err(SizingError("a lone finger can only end a row".into())),
            Unit::Pair(k) => {
                if regions.is_empty() {
                    regions.push("VDD".into());
                }
                fingers.push(finger(k));
                regions.push(devices[k].drain.into());
                fingers.push(finger(k));
                regions.push("VDD".into());
            }
        }
    }
    Ok(RowSpec {
        kind: Kind::Pfet,
        width: size.width_nm(),
        length: size.length_nm(),
        fingers,
        regions,
        top: "C".into(),
        bottom: "D".into(),
    })
}

// SWITCHING QUAD

/// M3, M5, M6 and M4 in turn on one strip, so that every region is shared:
/// A, OUTP, B, OUTN, A. The second row runs the other way.
pub fn quad(sizing: &Sizing) -> Result<ArraySpec, SizingError> {
    sizing.check()?;
    let devices = quad_devices(sizing);
    let order = [&devices[0], &devices[2], &devices[3], &devices[1]];
    let size = same_fingers(&order)?;
    let count = size.fingers;
    if order.iter().any(|device| device.size.fingers != count) || count % 2 != 0 {
        return Err(SizingError(format!(
            "the quad interleaves M3, M5, M6 and M4 one by one over two rows, so each needs the same even finger count, not {:?}",
            order.iter().map(|d| d.size.fingers).collect::<Vec<_>>()
        )));
    }
    let mut forward_fingers = Vec::new();
    let mut forward_regions = vec!["A".to_string()];
    for _ in 0..count / 2 {
        for device in order {
            forward_fingers.push(Finger {
                device: device.name.into(),
                gate: device.gate.into(),
            });
            let last = forward_regions.last().unwrap().clone();
            let next = if device.source == last {
                device.drain
            } else {
                device.source
            };
            forward_regions.push(next.into());
        }
    }
    let row = |fingers: Vec<Finger>, regions: Vec<String>| RowSpec {
        kind: Kind::Nfet,
        width: size.width_nm(),
        length: size.length_nm(),
        fingers,
        regions,
        top: "LOP".into(),
        bottom: "LON".into(),
    };
    let backward = row(
        forward_fingers.iter().rev().cloned().collect(),
        forward_regions.iter().rev().cloned().collect(),
    );
    Ok(ArraySpec {
        name: "switching_quad".into(),
        kind: Kind::Nfet,
        rows: vec![row(forward_fingers, forward_regions), backward],
        ports: QUAD_PORTS.iter().map(|p| p.to_string()).collect(),
        body: "VSS".into(),
    })
}
