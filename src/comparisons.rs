use std::collections::HashMap;
use std::f64::consts::PI;
use std::fmt::{self, Write};
use std::path::Path;

use crate::characterise::Specification;
use crate::sizing::record::Record;
use crate::spice::{Simulator, Table, SEED};

/// The corner of the bench values that the second calculation meets.
pub const CORNER: &str = "tt";

/// Largest differences between the bench and the second calculation. A factor of 2 is
/// 6.02 dB of gain, and +100% or -50% of a current or a bandwidth.
pub const GAIN_TOLERANCE_DB: f64 = 3.0;
pub const BANDWIDTH_TOLERANCE: f64 = 0.25;

/// The LO's swing lifts node A's mean by about 0.2 V, and M1, close to the edge of
/// saturation, draws about 15% more than at the operating point. The tolerance leaves
/// room for that and still catches a factor of 2.
pub const SUPPLY_TOLERANCE: f64 = 0.25;

/// Largest share by which the summed branches may miss the op's own i(vdd).
pub const BRANCH_TOLERANCE: f64 = 0.01;

pub const HEADER: &str = "row,where,value,unit,netlist";

/// The nfets that carry the supply current into VSS. MB0 is not among them, since IREF
/// reaches it from node 0 and not from VDD.
pub const BRANCHES: [&str; 8] = ["XM1", "XM2", "XM1a", "XM2a", "XMB1", "XMR1", "XMR2", "XMRX"];

/// The switches whose drains are OUTP.
pub const OUTPUT_SWITCHES: [&str; 2] = ["XM3", "XM5"];

const OUTPUT: &str = "op.dat";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Gain,
    SupplyCurrent,
    Bandwidth,
}

impl Figure {
    pub const ALL: [Figure; 3] = [Figure::Gain, Figure::SupplyCurrent, Figure::Bandwidth];

    /// The row of the specification, as values.csv names it.
    pub fn row(self) -> &'static str {
        match self {
            Figure::Gain => "gain",
            Figure::SupplyCurrent => "supply_current",
            Figure::Bandwidth => "bandwidth",
        }
    }

    /// The conversion bench's name for the figure.
    pub fn bench_figure(self) -> &'static str {
        match self {
            Figure::Gain => "conv.gain_db",
            Figure::SupplyCurrent => "conv.idd_ma",
            Figure::Bandwidth => "conv.bw_mhz",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Figure::Gain => "dB",
            Figure::SupplyCurrent => "mA",
            Figure::Bandwidth => "MHz",
        }
    }

    /// In dB for the gain, as a share of the estimate for the others.
    pub fn tolerance(self) -> f64 {
        match self {
            Figure::Gain => GAIN_TOLERANCE_DB,
            Figure::SupplyCurrent => SUPPLY_TOLERANCE,
            Figure::Bandwidth => BANDWIDTH_TOLERANCE,
        }
    }

    fn difference(self, value: f64) -> String {
        match self {
            Figure::Gain => format!("{value:+.3} dB"),
            _ => format!("{:+.2}%", value * 100.0),
        }
    }
}

// COMPARISON

/// One figure worked out a second way at tt, with its working for the report.
#[derive(Clone, Debug, PartialEq)]
pub struct Estimate {
    pub figure: Figure,
    pub value: f64,
    pub working: String,
    /// The op's own i(vdd) in mA, beside the summed branches of the supply current.
    pub vdd_current: Option<f64>,
}

impl Estimate {
    pub fn against(&self, bench: f64) -> BenchComparison {
        BenchComparison {
            figure: self.figure,
            bench,
            estimate: self.value,
            working: self.working.clone(),
            vdd_current: self.vdd_current,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct BenchComparison {
    pub figure: Figure,
    pub bench: f64,
    pub estimate: f64,
    pub working: String,
    pub vdd_current: Option<f64>,
}

impl BenchComparison {
    /// The bench less the estimate in dB for the gain, else the bench over the estimate less one.
    pub fn difference(&self) -> f64 {
        match self.figure {
            Figure::Gain => self.bench - self.estimate,
            Figure::SupplyCurrent | Figure::Bandwidth => self.bench / self.estimate - 1.0,
        }
    }

    pub fn judge(&self) -> Result<(), String> {
        let row = self.figure.row();
        let unit = self.figure.unit();
        if self.figure == Figure::SupplyCurrent {
            let total = self
                .vdd_current
                .ok_or_else(|| format!("{row}: no op i(vdd) to set beside the summed branches"))?;
            if !((self.estimate / total - 1.0).abs() <= BRANCH_TOLERANCE) {
                return Err(format!(
                    "{row}: the branches sum to {:.4} mA where the op's i(vdd) is {total:.4} mA, \
                     so a path from VDD to VSS is missing from the branches",
                    self.estimate
                ));
            }
        }
        if !(self.difference().abs() <= self.figure.tolerance()) {
            return Err(format!(
                "{row}: the bench gives {:.4} {unit} at {CORNER} where the second calculation gives {:.4} {unit}, \
                 {} against a tolerance of {}",
                self.bench,
                self.estimate,
                self.figure.difference(self.difference()),
                self.figure.difference(self.figure.tolerance()).trim_start_matches('+')
            ));
        }
        Ok(())
    }
}

impl fmt::Display for BenchComparison {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let unit = self.figure.unit();
        write!(
            f,
            "{} at {CORNER}: bench {:.4} {unit}, estimate {:.4} {unit}, {}",
            self.figure.row(),
            self.bench,
            self.estimate,
            self.figure.difference(self.difference())
        )?;
        if let Some(total) = self.vdd_current {
            write!(f, ", op i(vdd) {total:.4} mA")?;
        }
        if !self.working.is_empty() {
            write!(f, " ({})", self.working)?;
        }
        Ok(())
    }
}

// BENCH VALUES

/// One line of values.csv.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Values {
    pub lines: Vec<Value>,
}

impl Values {
    pub fn parse(text: &str) -> Result<Values, String> {
        let mut lines = text.lines().enumerate();
        let (_, header) = lines.next().ok_or("the file is empty")?;
        if header != HEADER {
            return Err(format!("line 1 is not the header {HEADER}: {header}"));
        }
        let mut seen: HashMap<(String, String), usize> = HashMap::new();
        let mut found = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            let fields: Vec<&str> = line.split(',').collect();
            let [row, place, value, unit, netlist] = fields[..] else {
                let count = match fields.len() {
                    1 => "1 field".to_string(),
                    count => format!("{count} fields"),
                };
                return Err(format!("line {number} has {count} where 5 were expected: {line}"));
            };
            if row.is_empty() || place.is_empty() || unit.is_empty() {
                return Err(format!("line {number} leaves its row, where or unit empty: {line}"));
            }
            let value = value
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| format!("line {number} holds a value that is not a finite number: {line}"))?;
            if let Some(first) = seen.insert((row.to_string(), place.to_string()), number) {
                return Err(format!("line {number} repeats {row} at {place} from line {first}"));
            }
            found.push(Value {
                row: row.into(),
                place: place.into(),
                value,
                unit: unit.into(),
                netlist: netlist.into(),
            });
        }
        if found.is_empty() {
            return Err("the file holds no values".into());
        }
        Ok(Values { lines: found })
    }

    /// The bench value of a figure at tt, in the unit that the comparison takes.
    pub fn figure(&self, figure: Figure) -> Result<f64, String> {
        let row = figure.row();
        let line = self
            .lines
            .iter()
            .find(|line| line.row == row && line.place == CORNER)
            .ok_or_else(|| {
                format!(
                    "the bench values have no {CORNER} line for {row} ({})",
                    figure.bench_figure()
                )
            })?;
        if line.unit != figure.unit() {
            return Err(format!(
                "the bench gives {row} at {CORNER} in {} where {} was expected",
                line.unit,
                figure.unit()
            ));
        }
        Ok(line.value)
    }
}

pub fn read_values(path: &Path) -> Result<Values, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("reading {}: {error}", path.display()))?;
    Values::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
}

// SECOND CALCULATION

/// The frequency in MHz of the pole of R and C.
pub fn pole_mhz(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance) / 1e6
}

/// The predicted gain at 2.4 GHz of the record's tt corner with the M1 gate's coupling divider.
pub fn gain_estimate(record: &Record) -> Result<Estimate, String> {
    let corner = record
        .corners
        .iter()
        .find(|corner| corner.name == CORNER)
        .ok_or_else(|| format!("the sizing record predicts no figures at {CORNER}"))?;
    let divider = record
        .gates
        .iter()
        .find(|time| time.name == "M1 gate")
        .ok_or("the sizing record has no bias RC M1 gate")?;
    Ok(Estimate {
        figure: Figure::Gain,
        value: corner.radio_gain_db + divider.divider_db,
        working: format!(
            "{:.3} dB predicted at 2.4 GHz with {:+.3} dB of the M1 gate divider",
            corner.radio_gain_db, divider.divider_db
        ),
        vdd_current: None,
    })
}

fn device_vector(quantity: &str, device: &str) -> String {
    format!("{quantity}_{}", device.to_lowercase())
}

/// OUTP's load, as the netlister names it.
const LOAD: &str = "xrlp";

/// The mixer at tt on the conversion bench's DC drive, with LO and RF at 0 V.
pub fn deck(specification: &Specification, netlist: &Path, library: &Path) -> Result<String, String> {
    let corner = specification.corner(CORNER)?;
    let mut text = String::new();
    writeln!(
        text,
        "Operating point of the mixer at {} on the conversion bench's DC drive",
        corner.name
    )
    .unwrap();
    writeln!(text, ".lib \"{}\" {}", library.display(), corner.process).unwrap();
    writeln!(text, ".option seed={SEED}").unwrap();
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, ".include \"{}\"", netlist.display()).unwrap();

    writeln!(text, "\n* DRIVE").unwrap();
    writeln!(text, "Vdd VDD 0 {}", corner.vdd).unwrap();
    writeln!(text, "Vss VSS 0 0\nIref 0 IREF dc 10u").unwrap();
    for port in ["LOP", "LON", "RFP", "RFN"] {
        writeln!(text, "V{} {port} 0 0", port.to_lowercase()).unwrap();
    }
    writeln!(text, "Xdut VDD VSS RFP RFN LOP LON IREF OUTP OUTN mixer").unwrap();

    let transistor = |quantity: &str, device: &str| {
        (
            device_vector(quantity, device),
            format!("@m.xdut.{}.msky130_fd_pr__nfet_01v8[{quantity}]", device.to_lowercase()),
        )
    };
    let mut vectors = vec![
        ("supply".to_string(), "-i(vdd)".to_string()),
        ("outp".to_string(), "v(outp)".to_string()),
    ];
    for device in BRANCHES {
        vectors.push(transistor("id", device));
    }
    for device in OUTPUT_SWITCHES {
        for quantity in ["id", "cdd", "cgdo", "capbd"] {
            vectors.push(transistor(quantity, device));
        }
    }

    // The kit's res_xhigh_po puts half its poly-to-substrate capacitance at each end, as c0
    // inside xc0 and xc1. Only xc1 counts, since it sits on r1, the OUTP end.
    vectors.push(("poly".to_string(), format!("@c.xdut.{LOAD}.xc1.c0[capacitance]")));

    writeln!(text, "\n.control\nop").unwrap();
    for (vector, expression) in &vectors {
        writeln!(text, "let {vector} = {expression}").unwrap();
    }
    let names: Vec<&str> = vectors.iter().map(|(vector, _)| vector.as_str()).collect();
    writeln!(text, "set wr_singlescale\nset wr_vecnames\nset numdgt=15").unwrap();
    writeln!(text, "wrdata {OUTPUT} {}\n.endc\n.end", names.join(" ")).unwrap();
    Ok(text)
}

/// The three figures worked out again from the record and one op of the netlist in folder,
/// in the order of `Figure::ALL`.
pub fn estimate(
    record: &Record,
    specification: &Specification,
    netlist: &Path,
    simulator: &Simulator,
    folder: &Path,
) -> Result<Vec<Estimate>, String> {
    let gain = gain_estimate(record)?;
    let corner = specification.corner(CORNER)?;
    let netlist =
        std::fs::canonicalize(netlist).map_err(|error| format!("the netlist {}: {error}", netlist.display()))?;
    let library = specification.library()?;
    simulator
        .run(folder, &deck(specification, &netlist, &library)?, &[OUTPUT])
        .map_err(|error| error.to_string())?;
    let path = folder.join(OUTPUT);
    let table = Table::read(&path).map_err(|error| error.to_string())?;
    let read = |name: &str| {
        table
            .single(name)
            .map_err(|error| format!("{}: {error}", path.display()))
    };

    // SUPPLY CURRENT
    let mut branches = 0.0;
    for device in BRANCHES {
        branches += read(&device_vector("id", device))?;
    }
    let supply = Estimate {
        figure: Figure::SupplyCurrent,
        value: branches * 1e3,
        working: format!("drain currents of {} summed", BRANCHES.join(", ")),
        vdd_current: Some(read("supply")? * 1e3),
    };

    // BANDWIDTH
    let mut load_current = 0.0;
    let mut drains = 0.0;
    for device in OUTPUT_SWITCHES {
        load_current += read(&device_vector("id", device))?;

        // ngspice's BSIM4 cdd is the intrinsic part alone, near zero in saturation, so the
        // gate overlap cgdo and the junction capbd are added to it.
        for quantity in ["cdd", "cgdo", "capbd"] {
            drains += read(&device_vector(quantity, device))?;
        }
    }
    let poly = read("poly")?;
    let drop = corner.vdd - read("outp")?;
    if !(load_current > 0.0 && drop > 0.0) {
        return Err(format!(
            "{}: the load carries {load_current:.4e} A with {drop:.4} V across it, so R_L can't be read",
            path.display()
        ));
    }
    let resistance = drop / load_current;
    let load = record.load.capacitance();
    let capacitance = load + drains + poly;
    let bandwidth = Estimate {
        figure: Figure::Bandwidth,
        value: pole_mhz(resistance, capacitance),
        working: format!(
            "R_L {resistance:.1} Ohm, C_out {:.4} pF of C_L {:.4} pF, {} drains {:.2} fF \
             and R_L poly to substrate {:.2} fF",
            capacitance * 1e12,
            load * 1e12,
            OUTPUT_SWITCHES.join(" and "),
            drains * 1e15,
            poly * 1e15
        ),
        vdd_current: None,
    };
    Ok(vec![gain, supply, bandwidth])
}

/// Each bench value at tt beside its second calculation, from one op run in folder.
pub fn compare(
    values: &Values,
    record: &Record,
    specification: &Specification,
    netlist: &Path,
    simulator: &Simulator,
    folder: &Path,
) -> Result<Vec<BenchComparison>, String> {
    // Bench values first, so that a missing row fails before ngspice runs
    for figure in Figure::ALL {
        values.figure(figure)?;
    }
    estimate(record, specification, netlist, simulator, folder)?
        .iter()
        .map(|estimate| Ok(estimate.against(values.figure(estimate.figure)?)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::Corner;

    fn comparison(figure: Figure, bench: f64, estimate: f64) -> BenchComparison {
        BenchComparison {
            figure,
            bench,
            estimate,
            working: String::new(),
            vdd_current: (figure == Figure::SupplyCurrent).then_some(estimate),
        }
    }

    fn committed() -> Record {
        Record::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing.toml")).unwrap()
    }

    const GOOD: &str = "row,where,value,unit,netlist\n\
                        gain,tt,16.26156,dB,schematic\n\
                        gain,ss_hot,13.9,dB,schematic\n\
                        supply_current,tt,1.964,mA,schematic\n\
                        bandwidth,tt,38.0,MHz,schematic\n\
                        bandwidth,tt sample 3,37.5,MHz,schematic\n";

    #[test]
    fn gain_tolerance_both_ways() {
        for bench in [18.99, 13.01] {
            assert!(comparison(Figure::Gain, bench, 16.0).judge().is_ok(), "{bench}");
        }
        for bench in [19.01, 12.99, 22.03, 9.97, f64::NAN] {
            assert!(comparison(Figure::Gain, bench, 16.0).judge().is_err(), "{bench}");
        }
    }

    #[test]
    fn supply_tolerance_both_ways() {
        for bench in [1.249, 0.751] {
            assert!(comparison(Figure::SupplyCurrent, bench, 1.0).judge().is_ok(), "{bench}");
        }
        for bench in [1.251, 0.749, 2.0, 0.5, f64::NAN] {
            assert!(
                comparison(Figure::SupplyCurrent, bench, 1.0).judge().is_err(),
                "{bench}"
            );
        }
    }

    #[test]
    fn bandwidth_tolerance_both_ways() {
        for bench in [49.9, 30.1] {
            assert!(comparison(Figure::Bandwidth, bench, 40.0).judge().is_ok(), "{bench}");
        }
        for bench in [50.1, 29.9, 80.0, 20.0, f64::NAN] {
            assert!(comparison(Figure::Bandwidth, bench, 40.0).judge().is_err(), "{bench}");
        }
    }

    #[test]
    fn branches_must_meet_the_supply() {
        let mut supply = comparison(Figure::SupplyCurrent, 1.0, 1.0);
        for total in [1.0099, 0.9901] {
            supply.vdd_current = Some(total);
            assert!(supply.judge().is_ok(), "{total}");
        }
        for total in [1.0102, 0.9899, f64::NAN] {
            supply.vdd_current = Some(total);
            let error = supply.judge().unwrap_err();
            assert!(error.contains("missing from the branches"), "{error}");
        }
        supply.vdd_current = None;
        assert!(supply.judge().is_err());
    }

    #[test]
    fn display_gives_both_values_and_the_difference() {
        let text = comparison(Figure::Bandwidth, 38.0, 35.0).to_string();
        assert!(
            text.contains("bench 38.0000 MHz, estimate 35.0000 MHz, +8.57%"),
            "{text}"
        );
        let text = comparison(Figure::Gain, 16.26, 16.56).to_string();
        assert!(
            text.contains("bench 16.2600 dB, estimate 16.5600 dB, -0.300 dB"),
            "{text}"
        );
        let text = comparison(Figure::SupplyCurrent, 1.964, 1.71).to_string();
        assert!(text.contains("+14.85%, op i(vdd) 1.7100 mA"), "{text}");
        let error = comparison(Figure::SupplyCurrent, 2.2, 1.71).judge().unwrap_err();
        assert!(error.contains("against a tolerance of 25.00%"), "{error}");
    }

    #[test]
    fn bandwidth_by_hand() {
        assert!((pole_mhz(1286.0, 3.5e-12) - 35.36).abs() < 0.005);
    }

    #[test]
    fn gain_estimate_of_the_committed_record() {
        let gain = gain_estimate(&committed()).unwrap();
        assert!((gain.value - (17.05773 - 0.4336593)).abs() < 1e-9, "{}", gain.value);
    }

    #[test]
    fn values_read() {
        let values = Values::parse(GOOD).unwrap();
        assert_eq!(values.lines.len(), 5);
        assert_eq!(values.figure(Figure::Gain).unwrap(), 16.26156);
        assert_eq!(values.figure(Figure::SupplyCurrent).unwrap(), 1.964);
        assert_eq!(values.figure(Figure::Bandwidth).unwrap(), 38.0);
        assert_eq!(values.lines[4].place, "tt sample 3");
    }

    #[test]
    fn garbled_values_refused() {
        assert!(Values::parse("").is_err());
        assert!(Values::parse(HEADER).is_err());
        assert!(Values::parse(&GOOD.replace("row,where", "row;where")).is_err());
        let error = Values::parse(&GOOD.replace("1.964,mA", "1.964;mA")).unwrap_err();
        assert!(error.contains("line 4 has 4 fields"), "{error}");
        let error = Values::parse(&GOOD.replace("38.0,MHz", "38.0,MHz,extra")).unwrap_err();
        assert!(error.contains("line 5 has 6 fields"), "{error}");
        let error = Values::parse(&GOOD.replace("\nbandwidth,tt,", "\n\nbandwidth,tt,")).unwrap_err();
        assert!(error.contains("line 5 has 1 field where"), "{error}");
        let error = Values::parse(&GOOD.replace("16.26156", "16.2x")).unwrap_err();
        assert!(error.contains("line 2 holds a value"), "{error}");
    }

    #[test]
    fn truncated_values_refused() {
        let cut = &GOOD[..GOOD.find("1.964").unwrap() + 3];
        let error = Values::parse(cut).unwrap_err();
        assert!(error.contains("line 4 has 3 fields"), "{error}");
    }

    #[test]
    fn missing_tt_line_refused() {
        let values = Values::parse(&GOOD.replace("supply_current,tt,", "supply_current,ss_hot,")).unwrap();
        let error = values.figure(Figure::SupplyCurrent).unwrap_err();
        assert!(error.contains("no tt line for supply_current (conv.idd_ma)"), "{error}");
        let values = Values::parse(&GOOD.replace("gain,tt,16.26156,dB", "gain,tt,16.26156,dBV")).unwrap();
        assert!(values.figure(Figure::Gain).is_err());
    }

    #[test]
    fn values_that_are_not_numbers_refused() {
        for word in ["NaN", "nan", "inf", "-inf", ""] {
            let error = Values::parse(&GOOD.replace("38.0", word)).unwrap_err();
            assert!(
                error.contains("line 5 holds a value that is not a finite number"),
                "{word}: {error}"
            );
        }
    }

    #[test]
    fn repeated_values_refused() {
        let text = format!("{GOOD}gain,tt,16.3,dB,schematic\n");
        let error = Values::parse(&text).unwrap_err();
        assert!(error.contains("line 7 repeats gain at tt from line 2"), "{error}");
    }

    #[test]
    fn missing_values_file_refused() {
        let error = read_values(Path::new("/nonexistent/values.csv")).unwrap_err();
        assert!(error.contains("/nonexistent/values.csv"), "{error}");
    }

    #[test]
    fn deck_runs_at_tt_on_the_bench_drive() {
        let specification = Specification {
            kit: "sky130".into(),
            corners: vec![Corner {
                name: "tt".into(),
                process: "tt".into(),
                vdd: 1.8,
                temp: 27.0,
            }],
        };
        let deck = deck(
            &specification,
            Path::new("/build/mixer.spice"),
            Path::new("/kit/sky130.lib.spice"),
        )
        .unwrap();
        for line in [
            ".lib \"/kit/sky130.lib.spice\" tt",
            ".temp 27",
            ".include \"/build/mixer.spice\"",
            "Vdd VDD 0 1.8",
            "Iref 0 IREF dc 10u",
            "Vlop LOP 0 0",
            "Vrfn RFN 0 0",
            "let id_xm1a = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id]",
            "let capbd_xm5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[capbd]",
            "let poly = @c.xdut.xrlp.xc1.c0[capacitance]",
        ] {
            assert!(
                deck.lines().any(|candidate| candidate == line),
                "no line {line} in\n{deck}"
            );
        }
        assert!(deck.contains(&format!(".option seed={SEED}")));
        assert!(!deck.contains("xrlp_"));
    }
}
