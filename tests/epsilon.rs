use std::f64::consts::PI;
use std::path::Path;

use raisize::model::{opening_error as equation_10, opening_error_of_delay};
use raisize::predict::epsilon::{agrees, predicted_gbw, sine_errors, Point};
use raisize::predict::wave::{opening_error, ramp_trips, Edge, Wave};

const IREF: f64 = 10e-6;
const VDD: f64 = 1.2;

fn case(name: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/epsilon")
        .join(name)
}

/// Two periods of -1.2 IREF cos(2 pi f t) in steps of a thousandth of a period, with q switching
/// `rising_late` after the input passes +IREF and `falling_late` after it passes -IREF, and
/// again at each moment in `extra`.
fn sine_wave(frequency: f64, rising_late: f64, falling_late: f64, extra: &[f64]) -> String {
    let period = 1.0 / frequency;
    let w = 2.0 * PI * frequency;
    let trip = (1.0 / 1.2_f64).acos(); // the input passes +IREF at pi - trip and -IREF at 2 pi - trip
    let mut flips: Vec<f64> = Vec::new();
    for k in 0..2 {
        let start = k as f64 * period;
        flips.push(start + (PI - trip) / w + rising_late);
        flips.push(start + (2.0 * PI - trip) / w + falling_late);
    }
    flips.extend_from_slice(extra);
    flips.sort_by(f64::total_cmp);

    // A point a picosecond either side of each flip puts the crossing on it.
    let steps = 2000;
    let mut times: Vec<f64> = (0..=steps)
        .map(|step| 2.0 * period * step as f64 / steps as f64)
        .collect();
    for &flip in flips.iter().filter(|&&t| t > 0.0 && t < 2.0 * period) {
        times.extend([flip - 1e-12, flip + 1e-12]);
    }
    times.sort_by(f64::total_cmp);
    times.dedup();

    let mut text = String::from("time v(q) i(vsense) v(x) v(y) v(vbias)\n");
    for time in times {
        let count = flips.iter().filter(|&&t| t <= time).count();
        let q = if count % 2 == 1 { VDD } else { 0.0 };
        let input = -1.2 * IREF * (w * time).cos();
        text += &format!("{time:e} {q} {input:e} 0.2 0.25 0.2\n");
    }
    text
}

fn wave(text: &str) -> Wave {
    Wave::parse(text, "case").unwrap()
}

// MEASURES
#[test]
fn a_switch_planted_2_ns_late_gives_equation_9() {
    let delay = 2e-9;
    let sine = wave(&sine_wave(1e6, delay, delay, &[]));
    let (rising, falling) = sine_errors(&sine, 1e6, VDD / 2.0, (IREF, -IREF));
    let expected = 100.0 * opening_error_of_delay(1e6, delay, 1.2, 1.0).unwrap();
    for measured in [rising.unwrap(), falling.unwrap()] {
        assert!(
            (measured / expected - 1.0).abs() < 0.02,
            "{measured} % against {expected} %"
        );
    }
}

#[test]
fn an_early_switch_is_negative_on_both_edges() {
    let sine = wave(&sine_wave(1e6, -3e-9, -3e-9, &[]));
    let (rising, falling) = sine_errors(&sine, 1e6, VDD / 2.0, (IREF, -IREF));
    assert!(rising.unwrap() < -1.0 && falling.unwrap() < -1.0);
}

#[test]
fn a_late_edge_and_an_early_edge_keep_their_own_signs() {
    let sine = wave(&sine_wave(1e6, 5e-9, -5e-9, &[]));
    let (rising, falling) = sine_errors(&sine, 1e6, VDD / 2.0, (IREF, -IREF));
    assert!(rising.unwrap() > 1.0);
    assert!(falling.unwrap() < -1.0);
}

#[test]
fn the_edges_swapped_give_the_opposite_sign() {
    let late_rising = opening_error(Edge::Rising, 10.2e-6, 10e-6, IREF);
    let late_falling = opening_error(Edge::Falling, -10.2e-6, -10e-6, IREF);
    assert!((late_rising - 0.02).abs() < 1e-12 && (late_falling - 0.02).abs() < 1e-12);
    assert!((opening_error(Edge::Falling, 10.2e-6, 10e-6, IREF) + 0.02).abs() < 1e-12);
    assert!((opening_error(Edge::Rising, -10.2e-6, -10e-6, IREF) + 0.02).abs() < 1e-12);
}

#[test]
fn the_ramp_trips_are_read_at_their_crossings() {
    let mut text = String::from("time v(q) i(vsense)\n");
    for (time, q, input) in [
        (0.0, 0.0, -12.0),
        (1.0, 0.0, 9.0),
        (2.0, 1.2, 11.0),
        (3.0, 1.2, -9.0),
        (4.0, 0.0, -11.0),
    ] {
        text += &format!("{time} {q} {:e}\n", input * 1e-6);
    }
    let (up, down) = ramp_trips(&wave(&text), "v(q)", "i(vsense)", 0.6).unwrap();
    assert!(
        (up - 10e-6).abs() < 1e-12 && (down + 10e-6).abs() < 1e-12,
        "{up} {down}"
    );
}

// REFUSALS
#[test]
fn no_switching_in_a_half_period_is_refused() {
    // Only the falling flips fall inside the run, so q rises at the first and falls at the second.
    let sine = wave(&sine_wave(1e6, 10e-6, 0.0, &[]));
    let (rising, falling) = sine_errors(&sine, 1e6, VDD / 2.0, (IREF, -IREF));
    assert!(rising.unwrap_err().contains("no switching"));
    assert!(falling.is_ok());
}

#[test]
fn a_switching_the_wrong_way_is_refused() {
    // Only the rising flips fall inside the run, so q falls in the second rising half.
    let sine = wave(&sine_wave(1e6, 0.0, 10e-6, &[]));
    let (rising, falling) = sine_errors(&sine, 1e6, VDD / 2.0, (IREF, -IREF));
    let error = rising.unwrap_err();
    assert!(
        error.contains("a falling switching") && error.contains("rising one was expected"),
        "{error}"
    );
    assert!(falling.unwrap_err().contains("no switching"));
}

#[test]
fn two_switchings_in_a_half_period_are_refused() {
    let base = 1e-6 + (PI - (1.0 / 1.2_f64).acos()) / (2.0 * PI * 1e6);
    let sine = wave(&sine_wave(1e6, 0.0, 0.0, &[base + 20e-9, base + 30e-9]));
    let (rising, falling) = sine_errors(&sine, 1e6, VDD / 2.0, (IREF, -IREF));
    assert!(rising.unwrap_err().contains("3 switchings"));
    assert!(falling.is_ok());
}

#[test]
fn a_ramp_that_switches_twice_is_refused() {
    let mut text = String::from("time v(q) i(vsense)\n");
    for (time, q) in [(0.0, 0.0), (1.0, 1.2), (2.0, 0.0), (3.0, 1.2), (4.0, 0.0)] {
        text += &format!("{time} {q} 1e-6\n");
    }
    let error = ramp_trips(&wave(&text), "v(q)", "i(vsense)", 0.6).unwrap_err();
    assert!(
        format!("{error}").contains("2 times rising and 2 times falling"),
        "{error}"
    );
}

#[test]
fn a_missing_wave_fails() {
    let error = Wave::read(&case("absent.txt")).unwrap_err();
    assert!(format!("{error:#}").contains("absent.txt"), "{error:#}");
}

#[test]
fn garbled_waves_fail_naming_the_line() {
    for (name, words) in [
        ("empty.txt", "no waveform"),
        ("no_time.txt", "names no time column"),
        ("short_row.txt", ":3: 2 values, expected 3"),
        ("not_a_number.txt", ":4: 'x1.2' is not a finite number"),
        ("time_back.txt", "time does not rise"),
        ("one_point.txt", "fewer than two points"),
    ] {
        let error = format!("{:#}", Wave::read(&case(name)).unwrap_err());
        assert!(error.contains(words), "{name}: {error}");
    }
}

#[test]
fn a_missing_column_fails_naming_it() {
    let error = wave("time v(q)\n0 0\n1 1\n").column("i(vsense)").unwrap_err();
    assert!(format!("{error}").contains("no column i(vsense)"), "{error}");
}

// WORST EDGE AND AGREEMENT
#[test]
fn the_worse_edge_is_taken_in_either_order() {
    for (rising, falling) in [(2.5, 1.5), (1.5, 2.5)] {
        let point = Point {
            frequency: 1e6,
            rising: Ok(rising),
            falling: Ok(falling),
            peaks: None,
        };
        assert_eq!(point.worst(), Some(2.5));
    }
    let refused = Point {
        frequency: 1e6,
        rising: Ok(2.0),
        falling: Err("no switching".into()),
        peaks: None,
    };
    assert_eq!(refused.worst(), None);
}

#[test]
fn agreement_ends_just_past_25_percent_either_way() {
    assert!(agrees(2.499, 2.0) && agrees(1.501, 2.0));
    assert!(!agrees(2.501, 2.0) && !agrees(1.499, 2.0));
    assert!(agrees(0.5, 0.9) && !agrees(1.2, 0.8));
}

// EQUATION (10)
#[test]
fn equation_10_at_29_mhz_matches_a_hand_calculation() {
    // 1 MHz / 29 MHz x 1.2 x cos(asin(1 / 1.2)) = 0.03448 x 1.2 x 0.55277
    let expected = 1.0 / 29.0 * 1.2 * 0.552_771_3;
    let value = equation_10(1e6, 29e6, 1.2, 1.0).unwrap();
    assert!((value / expected - 1.0).abs() < 1e-6, "{value} against {expected}");
    let delay = 1.0 / (2.0 * PI * 29e6); // 5.488 ns
    assert!((opening_error_of_delay(1e6, delay, 1.2, 1.0).unwrap() - value).abs() < 1e-12);
}

#[test]
fn equation_10_refuses_a_peak_below_the_trip() {
    assert!(equation_10(1e6, 29e6, 0.9, 1.0).is_err());
    assert!(equation_10(1e6, 0.0, 1.2, 1.0).is_err());
}

// PREDICTED GBW
#[test]
fn the_predicted_gbw_is_read_once_and_positive() {
    let text = "tt.gbw_mhz = 7.033\nss_hot.gbw_mhz = 6.000\n";
    assert_eq!(predicted_gbw(text, "tt").unwrap(), 7.033e6);
    for (text, words) in [
        ("tt.gbw_mhz = 7\n", "has no ss_hot.gbw_mhz"),
        ("ss_hot.gbw_mhz = 6\nss_hot.gbw_mhz = 6\n", "2 times"),
        ("ss_hot.gbw_mhz = six\n", "not a positive number"),
        ("ss_hot.gbw_mhz = -6\n", "not a positive number"),
    ] {
        let error = format!("{}", predicted_gbw(text, "ss_hot").unwrap_err());
        assert!(error.contains(words), "{text}: {error}");
    }
}
