use std::f64::consts::PI;

use mirror_sizer::sizing::miller::{
    check_rule, fitted_poles, held_node_c, smallest_refused, NodeCheck, CHECK_TOLERANCE, MOST_UNITS,
};
use mirror_sizer::sizing::model::{check_poles, least_damped, FIRST_TONE, LEAST_DAMPING};
use mirror_sizer::sizing::network::Complex;
use mirror_sizer::sizing::record::{Corner, Record};

mod common;
use common::{made, made_record, BARE_SIZING, SIZING};

/// The smallest count of C_N units that the pole rule refuses with the simulated K, in
/// make's record with C_N and in the bare one.
const REFUSED_UNITS: u32 = 2;
const PLANTED_FACTOR: u32 = 40;

fn corner<'a>(record: &'a Record, name: &str) -> &'a Corner {
    record.corners.iter().find(|corner| corner.name == name).unwrap()
}

// K BY HAND

/// K of the differential half circuit of A and C, driven by g_m of M1 into A and of M1a
/// into C per volt at RFP. M4a's gate-drain capacitance reaches -A, so it counts twice to
/// ground and once negative across. The mirror returns g_m3a v(C) into A.
fn hand_gain(corner: &Corner, miller: f64) -> Complex {
    let w = 2.0 * PI * FIRST_TONE;
    let cgd = corner.m4a_cgd;
    let node_a = &corner.loop_balanced;
    let node_c = &corner.loop_node_c;
    let y_a = Complex::new(node_a.conductance, w * (node_a.capacitance + cgd + miller));
    let y_c = Complex::new(node_c.conductance, w * (node_c.capacitance + cgd + miller));
    let across = Complex::new(0.0, w * (miller - cgd));
    let mirror = Complex::real(corner.m3a_gm);
    let (into_a, into_c) = (Complex::real(-corner.main_gm), Complex::real(-corner.auxiliary_gm));

    // y_a v_a - (across + mirror) v_c = into_a and y_c v_c - across v_a = into_c
    let v_c = (into_c * y_a + across * into_a) / (y_c * y_a - across * (across + mirror));
    let v_a = (into_a + (across + mirror) * v_c) / y_a;
    v_a / v_c
}

fn close(found: Complex, expected: Complex, share: f64) -> bool {
    (found - expected).abs() <= share * expected.abs()
}

/// The hand estimate leaves out the drives' gate-drain terms, about 1% of K at tt.
#[test]
fn simulated_gain_against_a_hand_estimate() {
    let record = made_record(SIZING);
    let tt = corner(&record, "tt");
    let simulated = tt.simulated_gain();
    let hand = hand_gain(tt, record.miller.capacitance());
    assert!(close(hand, simulated, 0.03), "{hand} by hand against {simulated}");

    // A factor of 2, the other sign or v(C) / v(A) lies well outside it
    for wrong in [hand.scale(2.0), hand.scale(0.5), -hand, Complex::real(1.0) / hand] {
        assert!(!close(wrong, simulated, 0.03), "{wrong} against {simulated}");
    }
    assert_eq!(record.miller.simulated_gain(), simulated);
}

// POLE RULE

fn refused(corners: &[Corner], miller: f64) -> bool {
    check_rule(corners, miller).unwrap().is_some()
}

/// C_N at which the rule starts to refuse, between the two counts.
fn boundary(corners: &[Corner], inside: f64, past: f64) -> f64 {
    let refused = |miller: f64| refused(corners, miller);
    assert!(!refused(inside) && refused(past));
    let (mut low, mut high) = (inside, past);
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if refused(middle) {
            high = middle;
        } else {
            low = middle;
        }
    }
    high
}

/// Neither case starts ngspice. The loops come from each record's values, fitted to its
/// simulated K.
#[test]
fn pole_rule_just_past_and_just_inside_the_refused_count() {
    for path in [SIZING, BARE_SIZING] {
        let record = made_record(path);
        let miller = &record.miller;
        let unit = miller.unit;
        assert_eq!(miller.refused_units, REFUSED_UNITS, "{path}: {miller:?}");
        let (units, worst) = smallest_refused(&record.corners, unit).unwrap();
        assert_eq!(units, miller.refused_units, "{path}");
        assert_eq!(worst.corner, miller.refused.corner, "{path}");
        assert_eq!(worst.state, miller.refused.state, "{path}");
        assert_eq!(worst.mode, miller.refused.mode, "{path}");
        for (found, recorded) in [
            (worst.damping, miller.refused.damping),
            (worst.real_hz, miller.refused.real_hz),
        ] {
            assert!(
                (found - recorded).abs() <= 1e-5 * recorded.abs(),
                "{path}: {worst:?} against {:?}",
                miller.refused
            );
        }
        assert!(worst.damping < LEAST_DAMPING, "{worst:?}");

        let (error, _) = check_rule(&record.corners, units as f64 * unit).unwrap().unwrap();
        assert!(error.contains(&miller.refused.corner), "{path}: {error}");
        assert!(!refused(&record.corners, (units - 1) as f64 * unit), "{path}");

        // Between the two counts, where C_P2 + C_N (1 - K) crosses zero at the refusing corner
        let edge = boundary(&record.corners, (units - 1) as f64 * unit, units as f64 * unit);
        assert!(!refused(&record.corners, 0.999 * edge), "{path}");
        assert!(refused(&record.corners, 1.001 * edge), "{path}");
        let tightest = record
            .corners
            .iter()
            .map(|corner| held_node_c(corner, edge).0)
            .fold(f64::INFINITY, f64::min);
        assert!(
            tightest.abs() <= 1e-3 * record.corners[0].node_c_capacitance,
            "{tightest}"
        );
    }
}

/// tests/faults/miller_units.patch has the netlister write forty times the sized count,
/// and the stability bench fails that copy, so the rule must refuse it too.
#[test]
fn planted_fault_count_refused() {
    let record = made_record(SIZING);
    let planted = record.miller.units * PLANTED_FACTOR;
    let patch = std::fs::read_to_string(common::root().join("tests/faults/miller_units.patch")).unwrap();
    assert!(
        patch.contains(&format!("record.miller.units * {PLANTED_FACTOR}")),
        "the patch no longer plants {PLANTED_FACTOR} times the count"
    );
    assert!(
        refused(&record.corners, planted as f64 * record.miller.unit),
        "{planted} units"
    );
}

/// The fitted four-node loop alone refuses no count that the search tries, so node C
/// held at K sets the refused count.
#[test]
fn four_node_loop_alone_refuses_no_count() {
    let record = made_record(SIZING);
    for units in 1..=MOST_UNITS {
        let found = fitted_poles(&record.corners, units as f64 * record.miller.unit).unwrap();
        assert!(check_poles(&found).is_ok(), "{units} units: {:?}", least_damped(&found));
    }
}

/// The drawn count passes the rule with the simulated K, and the record's stability rows
/// are that rule's.
#[test]
fn drawn_count_inside_the_rule() {
    for path in [SIZING, BARE_SIZING] {
        let record = made_record(path);
        assert!(!refused(&record.corners, record.miller.capacitance()), "{path}");
        let found = fitted_poles(&record.corners, record.miller.capacitance()).unwrap();
        assert!(check_poles(&found).is_ok(), "{path}");
        let worst = least_damped(&found).unwrap().damping();
        let least = record
            .stability
            .iter()
            .map(|row| row.damping)
            .fold(f64::INFINITY, f64::min);
        assert!((worst - least).abs() <= 1e-5, "{path}: {worst} against {least}");
    }
}

// C_C CHECK

#[test]
fn node_c_against_c_n_times_one_less_k() {
    let record = made_record(SIZING);
    let miller = &record.miller;
    assert!(!miller.removed);
    let check = miller.check;
    assert_eq!(check.units, miller.units);
    assert!(check.judge().is_ok(), "{check:?}");

    // K above 1 makes C_N take capacitance away from node C.
    assert!(check.gain.re > 1.0 && check.miller() < 0.0, "{check:?}");

    // Twice C_N, or 1 - K of the other sign, fails the same check
    let doubled = NodeCheck {
        expected: 2.0 * check.miller() + check.without_miller,
        ..check
    };
    assert!(doubled.judge().is_err());
    let flipped = NodeCheck {
        expected: -check.miller() + check.without_miller,
        ..check
    };
    assert!(flipped.judge().is_err());
    assert!(CHECK_TOLERANCE < 0.5);
}

#[test]
fn bare_record_says_c_n_is_removed() {
    let record = made_record(BARE_SIZING);
    let miller = &record.miller;
    assert_eq!(miller.units, 0);
    assert!(miller.removed, "{miller:?}");
    assert_eq!(miller.check.units, 1, "{miller:?}");
    assert!(miller.check.judge().is_ok(), "{miller:?}");
    let text = std::fs::read_to_string(made(BARE_SIZING)).unwrap();
    assert!(text.contains("cn_removed = true"));

    // With C_N removed, K of the tile is not the one-unit copy's, which node C is held at.
    assert!(miller.simulated_gain() != miller.check.gain, "{miller:?}");
    for corner in &record.corners {
        assert!(corner.held_gain() != corner.simulated_gain(), "{corner:?}");
    }
    assert_eq!(corner(&record, "tt").held_gain(), miller.check.gain);
    for corner in &made_record(SIZING).corners {
        assert_eq!(corner.held_gain(), corner.simulated_gain(), "{corner:?}");
    }
    let said = text.replacen("cn_removed = true", "cn_removed = false", 1);
    assert!(Record::parse(&said).unwrap_err().contains("cn_removed"));
}

// RECORD KEYS

const MILLER_KEYS: [&str; 15] = [
    "cn_removed",
    "k_simulated_re",
    "k_simulated_im",
    "cc_check_units",
    "cc_check_k_re",
    "cc_check_k_im",
    "cc_seen_f",
    "cc_expected_f",
    "cc_without_cn_f",
    "cn_units_refused",
    "refused_corner",
    "refused_lo",
    "refused_mode",
    "refused_damping",
    "refused_pole_re_hz",
];

const CORNER_KEYS: [&str; 16] = [
    "k_held_re",
    "k_held_im",
    "g_a_s",
    "c_a_f",
    "g_a_steered_s",
    "c_a_steered_f",
    "g_c_s",
    "c_c_f",
    "cgd_m4a_f",
    "gm_m3a_s",
    "g_a_fit_s",
    "c_a_fit_f",
    "gm_m1_s",
    "gm_m1a_s",
    "c_c_held_f",
    "pole_c_held_hz",
];

/// The text with the first line that sets `key` replaced by `line`.
fn replaced(text: &str, key: &str, line: &str) -> String {
    let from = format!("\n{key} = ");
    let start = text.find(&from).unwrap_or_else(|| panic!("no {key}")) + 1;
    let end = start + text[start..].find('\n').unwrap();
    format!("{}{line}{}", &text[..start], &text[end..])
}

#[test]
fn record_missing_or_garbling_a_key_refused() {
    for path in [SIZING, BARE_SIZING] {
        let text = std::fs::read_to_string(made(path)).unwrap();
        assert!(Record::parse(&text).is_ok());
        for key in MILLER_KEYS.iter().chain(&CORNER_KEYS).chain(&["refused_pole_im_hz"]) {
            let missing = replaced(&text, key, "");
            let error = Record::parse(&missing).unwrap_err();
            assert!(error.contains(key), "{path} without {key}: {error}");
            let garbled = replaced(&text, key, &format!("{key} = [1, 2]"));
            let error = Record::parse(&garbled).unwrap_err();
            assert!(error.contains(key), "{path} with {key} garbled: {error}");
        }

        // The per-corner K, which [miller] also holds at tt
        let corners = text.find("[[corner]]").unwrap();
        for key in ["k_simulated_re", "k_simulated_im"] {
            let missing = format!("{}{}", &text[..corners], replaced(&text[corners..], key, ""));
            let error = Record::parse(&missing).unwrap_err();
            assert!(error.contains("corner tt") && error.contains(key), "{error}");
        }

        // A C_C check out of its tolerance, and a refused count no larger than the drawn one
        let record = Record::parse(&text).unwrap();
        let seen = record.miller.check.expected - 2.0 * record.miller.check.miller();
        let garbled = replaced(&text, "cc_seen_f", &format!("cc_seen_f = {seen:e}"));
        assert!(Record::parse(&garbled).unwrap_err().contains("C_C check"));
        let garbled = replaced(
            &text,
            "cn_units_refused",
            &format!("cn_units_refused = {}", record.miller.units.max(1)),
        );
        if record.miller.units > 0 {
            assert!(Record::parse(&garbled).unwrap_err().contains("cn_units_refused"));
        }
    }
}
