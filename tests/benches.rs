use mirror_sizer::spice::Simulator;

mod common;
use common::{root, scratch};

/// The transient line of the two-tone bench, so the synthetic record has its grid.
fn bench_tran() -> String {
    let deck = std::fs::read_to_string(root().join("benches/twotone.sp")).unwrap();
    deck.lines()
        .find(|line| line.starts_with("tran "))
        .expect("the two-tone bench has a tran line")
        .to_string()
}

/// A synthetic record of 2 and 6 MHz at 40 mV with 4 MHz at 4 uV on OUTP, read
/// through the benches' own DFT with the given transient line and tones.
fn synthetic(tran: &str, tones: &str) -> String {
    format!(
        "synthetic record
vfirst OUTP first 0 sin(0 40m 2meg)
vsecond first im2 0 sin(0 40m 6meg)
vim2 im2 0 0 sin(0 4u 4meg)
vnegative OUTN 0 0
vdd VDD 0 1
rload VDD 0 1k
.control
save v(outp) v(outn) i(vdd)
{tran}
linearize v(outp) v(outn) i(vdd)
compose tones values {tones}
.endc
.include {}
.control
let first = tone(output, window, 2e6)
let im2 = tone(output, window, 4e6)
let second = tone(output, window, 6e6)
print first im2 second
.endc
.end
",
        root().join("benches/tones.inc").display()
    )
}

fn printed(log: &str, name: &str) -> f64 {
    log.lines()
        .find_map(|line| line.trim().strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("no {name} in {log}"))
        .trim()
        .parse()
        .unwrap()
}

fn decibels(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

// DFT METHOD

// The DFT lives in the benches' ngspice control script, so ngspice runs it on a synthetic record
#[test]
fn synthetic_record_reads_each_tone() {
    let folder = scratch("dft");
    let run = Simulator::default()
        .run(&folder, &synthetic(&bench_tran(), "2e6 4e6 6e6"), &[])
        .unwrap();
    let first = printed(&run.log, "first");
    let second = printed(&run.log, "second");
    let im2 = printed(&run.log, "im2");
    for (name, read, amplitude) in [("2 MHz", first, 40e-3), ("6 MHz", second, 40e-3), ("4 MHz", im2, 4e-6)] {
        let error = decibels(read / amplitude);
        assert!(error.abs() < 0.1, "{name}: {read:e} V, {error:+.3} dB");
    }
    let ratio = decibels((first + second) / 2.0 / im2) - 80.0;
    assert!(ratio.abs() < 0.5, "IM2 ratio {ratio:+.3} dB from 80 dB");
}

// The record-length check is in the benches' ngspice control script, so ngspice runs it
#[test]
fn record_one_sample_long_or_short_fails() {
    let tran = bench_tran();
    let fields: Vec<&str> = tran.split_whitespace().collect();
    assert_eq!(fields[2], "600n", "the record ends at 600 ns: {tran}");
    for (name, stop) in [("long", "600.026041666667n"), ("short", "599.973958333333n")] {
        let folder = scratch(&format!("dft-{name}"));
        let mut changed = fields.clone();
        changed[2] = stop;
        let error = Simulator::default()
            .run(&folder, &synthetic(&changed.join(" "), "2e6 4e6 6e6"), &[])
            .unwrap_err();
        assert!(error.0.contains("19201 were expected"), "{name}: {error}");
    }
}

// The grid check is in the benches' ngspice control script, so ngspice runs it
#[test]
fn tone_off_the_grid_fails() {
    let folder = scratch("dft-off-grid");
    let error = Simulator::default()
        .run(&folder, &synthetic(&bench_tran(), "2e6 3e6 6e6"), &[])
        .unwrap_err();
    assert!(error.0.contains("off the 2 MHz grid"), "{error}");
}

// The missing-tones failure comes from the benches' ngspice control script, so ngspice runs it
#[test]
fn tones_missing_fails() {
    let folder = scratch("dft-no-tones");
    let deck = synthetic(&bench_tran(), "2e6").replace("compose tones values 2e6\n", "");
    let error = Simulator::default().run(&folder, &deck, &[]).unwrap_err();
    assert!(error.0.to_lowercase().contains("error"), "{error}");
}
