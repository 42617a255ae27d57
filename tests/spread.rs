use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/spread").join(name)
}

fn spread(values: &Path, corner: &str, samples: &str) -> Output {
    Command::new(root().join("benches/study/mismatch_spread"))
        .args([values.to_str().unwrap(), corner, samples])
        .output()
        .unwrap()
}

fn figures(values: &Path, corner: &str, samples: &str) -> HashMap<String, String> {
    let out = spread(values, corner, samples);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    String::from_utf8_lossy(&out.stdout)
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").expect(line);
            (name.to_string(), value.to_string())
        })
        .collect()
}

fn number(figures: &HashMap<String, String>, name: &str) -> f64 {
    figures[name].parse().unwrap()
}

fn place(figures: &HashMap<String, String>, name: &str) -> String {
    format!(
        "{} {}",
        figures[&format!("{name}_side")],
        figures[&format!("{name}_code")]
    )
}

fn refused(values: &Path, corner: &str, samples: &str, reason: &str) {
    let out = spread(values, corner, samples);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "{} was accepted", values.display());
    assert!(out.stdout.is_empty(), "{} printed figures", values.display());
    assert!(stderr.contains(reason), "{}: {stderr}", values.display());
}

#[test]
fn mean_and_sigma_of_a_place_follow_the_samples() {
    // Alpha code 2 holds 0.010, 0.020 and 0.036 in the three samples.
    let found = figures(&case("good.csv"), "tt", "3");
    let mean: f64 = (0.010 + 0.020 + 0.036) / 3.0;
    let squares = [0.010, 0.020, 0.036].iter().map(|v| (v - mean).powi(2)).sum::<f64>();
    let sigma = (squares / 2.0).sqrt();
    assert!((number(&found, "alpha_2_mean") - 0.022).abs() < 1e-9);
    assert!((number(&found, "alpha_2_sigma") - sigma).abs() < 1e-7);
    assert!((sigma - 0.0131149).abs() < 1e-7);
    assert_eq!(found["corner"], "tt");
    assert_eq!(found["samples"], "3");
    assert_eq!(found.len(), 2 + 32 + 10);
}

#[test]
fn worst_places_are_named() {
    let found = figures(&case("good.csv"), "tt", "3");
    assert!((number(&found, "worst_spread") - 0.07).abs() < 1e-9);
    assert_eq!(place(&found, "worst_spread"), "beta 3");
    assert!((number(&found, "largest_sigma") - 0.02).abs() < 1e-9);
    assert_eq!(place(&found, "largest_sigma"), "alpha 5");
    assert_eq!(found["worst_value"], "-0.06");
    assert_eq!(place(&found, "worst_value"), "alpha 6");
    assert_eq!(found["worst_value_sample"], "2");
}

#[test]
fn worst_spread_is_found_first_and_last() {
    let first = figures(&case("worst_first.csv"), "tt", "3");
    assert_eq!(place(&first, "worst_spread"), "alpha 0");
    assert!((number(&first, "worst_spread") - 0.07).abs() < 1e-9);

    let last = figures(&case("worst_last.csv"), "tt", "3");
    assert_eq!(place(&last, "worst_spread"), "beta 7");
    assert!((number(&last, "worst_spread") - 0.07).abs() < 1e-9);
}

#[test]
fn other_corners_are_left_out() {
    // good.csv also holds one ss_hot sample of 0.5 LSB everywhere.
    let found = figures(&case("good.csv"), "tt", "3");
    assert!(number(&found, "worst_spread") < 0.5);
    refused(&case("good.csv"), "ss_hot", "3", "has 1 samples at ss_hot, not 3");
}

#[test]
fn a_wrong_sample_count_fails() {
    refused(&case("good.csv"), "tt", "4", "has 3 samples at tt, not 4");
    refused(&case("good.csv"), "tt", "2", "has 3 samples at tt, not 2");
    refused(&case("good.csv"), "tt", "1", "2 samples or more");
}

#[test]
fn a_sample_of_15_or_17_values_fails() {
    refused(&case("short.csv"), "tt", "3", "has 15 values in tt sample 2, not 16");
    refused(&case("long.csv"), "tt", "3", "has 17 values in tt sample 2, not 16");
}

#[test]
fn a_garbled_number_fails() {
    refused(&case("garbled.csv"), "tt", "3", "unparsed value: 0.01.2");
}

#[test]
fn a_missing_or_empty_file_fails() {
    refused(&case("no_such.csv"), "tt", "3", "cannot read");
    refused(&case("empty.csv"), "tt", "3", "is empty");
}

#[test]
fn a_corner_without_rows_fails() {
    refused(
        &case("good.csv"),
        "ff_cold",
        "3",
        "no divider_error_mismatch rows at ff_cold",
    );
}
