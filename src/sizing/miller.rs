use std::f64::consts::PI;
use std::fmt::Write;
use std::path::Path;

use super::bias::REFERENCE;
use super::model::{check_poles, least_damped, loop_poles, LoState, Pole, FIRST_TONE, LEAST_DAMPING};
use super::network::{damping, Complex};
use super::record::{Corner as CornerRecord, Record, Stability};
use crate::characterise::Corner;
use crate::netlist::{tile, Tile, MIXER_PORTS};
use crate::spice::{Simulator, Slots, Table};

/// Largest difference between the capacitance seen at C and C_N (1 - Re K) plus the rest
/// of node C, as a share of C_N (1 - Re K).
pub const CHECK_TOLERANCE: f64 = 0.25;

/// The copy that the record draws, and the copy of the C_C check where C_N is removed.
pub const TILE_COPY: &str = "tile";
pub const CHECK_COPY: &str = "check";

/// Node C's elements besides M1a, each behind a 0 V sense source of the bench.
const SENSES: [&str; 3] = ["m4a", "m6a", "cn"];

/// One copy of the tile in the deck, with its count of C_N units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TileCopy<'a> {
    pub name: &'a str,
    pub units: u32,
}

/// One copy's reading at FIRST_TONE: K, and node C's admittance through C_N and
/// through the rest of its elements but M1a, each per volt at C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub gain: Complex,
    pub through_miller: Complex,
    pub through_rest: Complex,
}

impl Reading {
    fn omega() -> f64 {
        2.0 * PI * FIRST_TONE
    }

    /// The capacitance seen at node C through every element but M1a.
    pub fn seen(&self) -> f64 {
        (self.through_miller + self.through_rest).im / Reading::omega()
    }

    /// The same without C_N.
    pub fn without_miller(&self) -> f64 {
        self.through_rest.im / Reading::omega()
    }
}

/// The C_C check at one corner: C_N (1 - Re K) plus the rest of node C against the
/// capacitance seen there.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NodeCheck {
    pub units: u32,
    pub gain: Complex,
    pub seen: f64,
    pub expected: f64,
    pub without_miller: f64,
}

impl NodeCheck {
    pub fn new(reading: &Reading, units: u32, unit: f64) -> NodeCheck {
        let miller = units as f64 * unit * (1.0 - reading.gain.re);
        NodeCheck {
            units,
            gain: reading.gain,
            seen: reading.seen(),
            expected: miller + reading.without_miller(),
            without_miller: reading.without_miller(),
        }
    }

    /// C_N (1 - Re K) alone.
    pub fn miller(&self) -> f64 {
        self.expected - self.without_miller
    }

    pub fn judge(&self) -> Result<(), String> {
        let miller = self.miller();
        if self.units == 0 {
            return Err("the C_C check needs at least one C_N unit".into());
        }
        if !((self.seen - self.expected).abs() <= CHECK_TOLERANCE * miller.abs()) {
            return Err(format!(
                "C_C check: node C shows {:.2} fF where C_N (1 - K) = {:.2} fF with K = {} and {:.2} fF without C_N give {:.2} fF, more than {:.0}% of C_N (1 - K) apart",
                self.seen * 1e15,
                miller * 1e15,
                self.gain,
                self.without_miller * 1e15,
                self.expected * 1e15,
                CHECK_TOLERANCE * 100.0
            ));
        }
        Ok(())
    }
}

// DECK

/// The netlister's tile with `units` of C_N as a subcircuit named after the copy, with
/// A and C as ports and node C's elements but M1a moved onto sense ports.
pub fn sensed_tile(record: &Record, copy: &TileCopy) -> Result<String, String> {
    let mut drawn = record.clone();
    drawn.miller.units = copy.units;
    let text = tile(&drawn, Tile::Mixer)?;
    let name = format!("k_{}", copy.name);
    let mut ports: Vec<&str> = MIXER_PORTS.to_vec();
    ports.extend(["A", "C", "sense_m4a", "sense_m6a"]);
    if copy.units > 0 {
        ports.push("sense_cn");
    }
    let mut out = String::new();
    let mut moved = [0u32; 3];
    for line in text.lines() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let rewritten = match tokens.first().map(|first| first.to_ascii_lowercase()) {
            Some(first) if first == ".subckt" => format!(".subckt {name} {}", ports.join(" ")),
            Some(first) if first == ".ends" => format!(".ends {name}"),
            Some(first) if first == "xm4a" && tokens.get(2) == Some(&"C") => {
                moved[0] += 1;
                line.replacen(" C ", " sense_m4a ", 1)
            }
            Some(first) if first == "xm6a" && tokens.get(1..3) == Some(&["C", "C"][..]) => {
                moved[1] += 1;
                line.replacen(" C C ", " sense_m6a sense_m6a ", 1)
            }
            Some(first) if first.starts_with("xcn1_") && tokens.get(1) == Some(&"C") => {
                moved[2] += 1;
                line.replacen(" C ", " sense_cn ", 1)
            }
            _ => line.to_string(),
        };

        // Only M1a may stay on node C, or the sensed currents would miss an element.
        let name_of = rewritten.split_whitespace().next().unwrap_or("");
        let on_c = rewritten
            .split_whitespace()
            .skip(1)
            .any(|token| token.eq_ignore_ascii_case("C"));
        if on_c && !name_of.starts_with('.') && !name_of.eq_ignore_ascii_case("XM1a") {
            return Err(format!(
                "the tile's {name_of} sits on node C, which the K deck does not sense"
            ));
        }
        writeln!(out, "{rewritten}").unwrap();
    }
    if moved != [1, 1, copy.units] {
        return Err(format!(
            "the tile's node C holds {} M4a gates, {} M6a diodes and {} C_N units, where 1, 1 and {} were expected",
            moved[0], moved[1], moved[2], copy.units
        ));
    }
    Ok(out)
}

/// The whole tile at one corner with both LO pins on AC ground, so that the switches sit
/// at the tile's own LO bias, and RF driven differentially at FIRST_TONE.
pub fn deck(record: &Record, corner: &Corner, library: &Path, copies: &[TileCopy]) -> Result<String, String> {
    let mut text = String::new();
    text.push_str(&corner.header("K = v(A) / v(C) of the tile", library));

    writeln!(text, "\n* SUPPLY, RF AND LO").unwrap();
    writeln!(text, "Vdd vdd 0 {}", corner.vdd).unwrap();
    writeln!(text, "Vrfp rfp 0 dc 0 ac 0.5").unwrap();
    writeln!(text, "Erfn rfn 0 rfp 0 -1").unwrap();
    writeln!(text, "Vlop lop 0 0").unwrap();
    writeln!(text, "Vlon lon 0 0").unwrap();

    for copy in copies {
        let name = copy.name;
        writeln!(text, "\n* {} COPY, C_N OF {} UNITS", name.to_uppercase(), copy.units).unwrap();
        text.push_str(&sensed_tile(record, copy)?);
        writeln!(text, "I{name}_iref 0 {name}_iref {REFERENCE}").unwrap();
        let mut nodes: Vec<String> = [
            "vdd",
            "0",
            "rfp",
            "rfn",
            "lop",
            "lon",
            "iref",
            "outp",
            "outn",
            "a",
            "c",
            "sense_m4a",
            "sense_m6a",
        ]
        .iter()
        .map(|node| match *node {
            "vdd" | "0" | "rfp" | "rfn" | "lop" | "lon" => node.to_string(),
            other => format!("{name}_{other}"),
        })
        .collect();
        if copy.units > 0 {
            nodes.push(format!("{name}_sense_cn"));
        }
        writeln!(text, "X{name} {} k_{name}", nodes.join(" ")).unwrap();
        for sense in senses(copy) {
            writeln!(text, "V{name}_{sense} {name}_c {name}_sense_{sense} 0").unwrap();
        }
    }

    writeln!(text, "\n.control").unwrap();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    writeln!(text, "op").unwrap();
    writeln!(text, "ac lin 1 {FIRST_TONE:e} {FIRST_TONE:e}").unwrap();
    let mut columns = Vec::new();
    for copy in copies {
        let name = copy.name;
        let mut complex = |vector: &str, value: String| {
            writeln!(text, "let {name}_{vector}_re = real({value})").unwrap();
            writeln!(text, "let {name}_{vector}_im = imag({value})").unwrap();
            columns.push(format!("{name}_{vector}_re {name}_{vector}_im"));
        };
        complex("k", format!("v({name}_a) / v({name}_c)"));
        complex("rest", format!("(i(v{name}_m4a) + i(v{name}_m6a)) / v({name}_c)"));
        if copy.units > 0 {
            complex("cn", format!("i(v{name}_cn) / v({name}_c)"));
        }
    }
    writeln!(text, "wrdata k.dat {}", columns.join(" ")).unwrap();
    writeln!(text, ".endc\n.end").unwrap();
    Ok(text)
}

fn senses(copy: &TileCopy) -> Vec<&'static str> {
    SENSES
        .iter()
        .copied()
        .filter(|sense| *sense != "cn" || copy.units > 0)
        .collect()
}

// READ

pub const OUTPUT: &str = "k.dat";

/// Every copy's reading from the run's table.
pub fn read(folder: &Path, copies: &[TileCopy]) -> Result<Vec<Reading>, String> {
    let path = folder.join(OUTPUT);
    let table = Table::read(&path).map_err(|error| error.to_string())?;
    let place = |error: String| format!("{}: {error}", path.display());
    let frequency = table.single("frequency").map_err(place)?;
    if !((frequency - FIRST_TONE).abs() <= 1e-9 * FIRST_TONE) {
        return Err(place(format!(
            "the analysis ran at {frequency} Hz where {FIRST_TONE} Hz was set"
        )));
    }
    let complex = |name: &str| -> Result<Complex, String> {
        let value = Complex::new(
            table.single(&format!("{name}_re")).map_err(place)?,
            table.single(&format!("{name}_im")).map_err(place)?,
        );
        if !value.is_finite() {
            return Err(place(format!("{name} comes out as {value}")));
        }
        Ok(value)
    };
    let mut readings = Vec::new();
    for copy in copies {
        let name = copy.name;
        let gain = complex(&format!("{name}_k"))?;
        if !(gain.abs() > 0.0) {
            return Err(place(format!("the {name} copy's K is zero")));
        }
        let through_miller = if copy.units > 0 {
            complex(&format!("{name}_cn"))?
        } else {
            Complex::real(0.0)
        };
        readings.push(Reading {
            gain,
            through_miller,
            through_rest: complex(&format!("{name}_rest"))?,
        });
    }
    Ok(readings)
}

// RUN

/// The tile as the record draws it, and a copy with the smallest unit where the record
/// removes C_N, which gives the K that the pole rule holds node C at.
pub fn copies(units: u32) -> Vec<TileCopy<'static>> {
    let mut copies = vec![TileCopy { name: TILE_COPY, units }];
    if units == 0 {
        copies.push(TileCopy {
            name: CHECK_COPY,
            units: 1,
        });
    }
    copies
}

/// The readings of every corner, each run in folder/k_<corner> in one of the slots.
pub fn simulate(
    record: &Record,
    corners: &[Corner],
    library: &Path,
    simulator: &Simulator,
    folder: &Path,
    slots: &Slots,
) -> Vec<Result<Vec<Reading>, String>> {
    slots.each(corners, |corner| {
        let copies = copies(record.miller.units);
        let deck = deck(record, corner, library, &copies)?;
        let run_folder = folder.join(format!("k_{}", corner.name));
        simulator
            .run(&run_folder, &deck, &[OUTPUT])
            .map_err(|error| format!("{}: {error}", corner.name))?;
        read(&run_folder, &copies).map_err(|error| format!("{}: {error}", corner.name))
    })
}

// POLE RULE

/// Most units that the search for the smallest refused count tries.
pub const MOST_UNITS: u32 = 64;

/// The four-node poles of every corner and LO state with `miller` of C_N, each loop
/// fitted to its corner's simulated K.
pub fn fitted_poles(corners: &[CornerRecord], miller: f64) -> Result<Vec<Pole>, String> {
    let mut found = Vec::new();
    for corner in corners {
        for state in [LoState::Balanced, LoState::Steered] {
            found.extend(loop_poles(&corner.fitted_loop(state, miller), &corner.name, state)?);
        }
    }
    Ok(found)
}

/// Node C with A held at K times v(C): its capacitance C_P2 + C_N (1 - Re K) and its
/// pole, whose conductance takes w C_N Im K beside the diode's. K is the tile's with its
/// C_N, or with one unit where C_N is removed.
pub fn held_node_c(corner: &CornerRecord, miller: f64) -> (f64, Complex) {
    let gain = corner.held_gain();
    let capacitance = corner.node_c_capacitance + miller * (1.0 - gain.re);
    let conductance = corner.loop_node_c.conductance + 2.0 * PI * FIRST_TONE * miller * gain.im;
    (capacitance, Complex::real(-conductance / capacitance))
}

/// The row of node C's held pole at one corner.
pub fn held_row(corner: &CornerRecord, miller: f64) -> Stability {
    let (_, pole) = held_node_c(corner, miller);
    Stability {
        corner: corner.name.clone(),
        state: LoState::Balanced.name().to_string(),
        mode: HELD_MODE.to_string(),
        damping: damping(pole),
        real_hz: pole.re / (2.0 * PI),
        imaginary_hz: 0.0,
    }
}

/// The mode name of node C's held pole in the record.
pub const HELD_MODE: &str = "node C with K held";

/// The pole rule with the simulated K: the fitted four-node poles, and node C's pole with
/// K held, which leaves the left half plane once C_N (K - 1) outgrows C_P2. A refusal
/// comes back with the pole that refuses.
pub fn check_rule(corners: &[CornerRecord], miller: f64) -> Result<Option<(String, Stability)>, String> {
    let found = fitted_poles(corners, miller)?;
    if let Err(error) = check_poles(&found) {
        let worst = least_damped(&found).ok_or("the pole rule found no poles")?;
        return Ok(Some((error, Stability::of(worst))));
    }

    // Every real pole in the right half plane has damping -1, so the fastest one is named.
    let mut worst: Option<(&CornerRecord, Stability)> = None;
    for corner in corners {
        let row = held_row(corner, miller);
        if !(row.damping >= LEAST_DAMPING) && worst.as_ref().map_or(true, |(_, known)| row.real_hz > known.real_hz) {
            worst = Some((corner, row));
        }
    }
    Ok(worst.map(|(corner, row)| {
        let (capacitance, _) = held_node_c(corner, miller);
        let error = format!(
            "C_N pole rule: at {} node C with K held at {} has a pole at {:.1} MHz in the right half plane, since C_P2 + C_N (1 - K) comes to {:.2} fF",
            row.corner,
            corner.held_gain(),
            row.real_hz / 1e6,
            capacitance * 1e15
        );
        (error, row)
    }))
}

/// The smallest count of `unit` that the pole rule refuses at some corner, with the pole
/// that refuses it.
pub fn smallest_refused(corners: &[CornerRecord], unit: f64) -> Result<(u32, Stability), String> {
    for units in 1..=MOST_UNITS {
        if let Some((_, row)) = check_rule(corners, units as f64 * unit)? {
            return Ok((units, row));
        }
    }
    Err(format!("the pole rule refuses no C_N up to {MOST_UNITS} units"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn record() -> Record {
        Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing.toml")).unwrap()
    }

    fn corner() -> Corner {
        Corner {
            name: "tt".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 27.0,
        }
    }

    #[test]
    fn deck_senses_every_element_on_node_c_but_m1a() {
        let record = record();
        assert_eq!(record.miller.units, 1);
        let text = deck(&record, &corner(), Path::new("kit.lib"), &copies(1)).unwrap();
        for line in [
            "XM4a B sense_m4a VDD VDD",
            "XM6a sense_m6a sense_m6a VDD VDD",
            "XCN1_1 sense_cn A sky130_fd_pr__cap_mim_m3_1",
            "XCN2_1 D B sky130_fd_pr__cap_mim_m3_1",
            "Vtile_cn tile_c tile_sense_cn 0",
            "ac lin 1 2.402e9 2.402e9",
        ] {
            assert!(text.contains(line), "{line}");
        }
        assert!(!text.contains("check"));
    }

    #[test]
    fn removed_c_n_runs_a_copy_with_one_unit() {
        let mut record = record();
        record.miller.units = 0;
        let copies = copies(0);
        assert_eq!(copies.len(), 2);
        let text = deck(&record, &corner(), Path::new("kit.lib"), &copies).unwrap();
        assert!(!text.contains("Vtile_cn"));
        assert!(text.contains("Vcheck_cn check_c check_sense_cn 0"));
        assert_eq!(text.matches("XCN1_1 sense_cn A").count(), 1);
    }

    #[test]
    fn check_needs_a_unit_and_the_sign_of_one_less_k() {
        let reading = Reading {
            gain: Complex::new(1.1, 0.04),
            through_miller: Complex::new(0.0, -2.0 * PI * FIRST_TONE * 20e-15),
            through_rest: Complex::new(1e-4, 2.0 * PI * FIRST_TONE * 19e-15),
        };
        assert!(NodeCheck::new(&reading, 1, 200e-15).judge().is_ok());
        assert!(NodeCheck::new(&reading, 2, 200e-15).judge().is_err());
        assert!(NodeCheck::new(&reading, 0, 200e-15).judge().is_err());
        let flipped = Reading {
            gain: Complex::new(0.9, 0.04),
            ..reading
        };
        assert!(NodeCheck::new(&flipped, 1, 200e-15).judge().is_err());
    }
}
