use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use raisize::predict::epsilon::agrees;

mod common;
use common::known_miss;

const CHOSEN: &str = "2_42um2"; // the divider of the chosen unit, as `make study-epsilon` labels it

fn study() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build/study/epsilon")
}

/// The rows of a CSV file of `make study-epsilon`, each a map from column to text. The header
/// must start with `first` and every row must have as many fields.
fn rows(path: &Path, first: &[&str]) -> Vec<BTreeMap<String, String>> {
    let text = fs::read_to_string(path)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}; `make study-epsilon` makes it", path.display()));
    let mut lines = text.lines();
    let header: Vec<&str> = lines.next().unwrap_or("").split(',').collect();
    assert!(
        header.len() >= first.len() && header[..first.len()] == *first,
        "{}: the header does not start with {}",
        path.display(),
        first.join(",")
    );
    let found: Vec<BTreeMap<String, String>> = lines
        .enumerate()
        .map(|(index, line)| {
            let fields: Vec<&str> = line.split(',').collect();
            assert_eq!(
                fields.len(),
                header.len(),
                "{}:{}: unparsed line '{line}'",
                path.display(),
                index + 2
            );
            header
                .iter()
                .map(|h| h.to_string())
                .zip(fields.iter().map(|f| f.to_string()))
                .collect()
        })
        .collect();
    assert!(!found.is_empty(), "{}: no rows", path.display());
    found
}

fn number(row: &BTreeMap<String, String>, column: &str) -> f64 {
    let text = &row[column];
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .unwrap_or_else(|| panic!("{column} = '{text}' is not a number in {row:?}"))
}

/// A measured opening error, or None where the study refused the edge.
fn measured(row: &BTreeMap<String, String>, column: &str) -> Option<f64> {
    match row[column].as_str() {
        "refused" => None,
        _ => Some(number(row, column)),
    }
}

fn results() -> Vec<BTreeMap<String, String>> {
    rows(
        &study().join("results.csv"),
        &[
            "loop",
            "divider",
            "corner",
            "frequency_hz",
            "rising_pct",
            "falling_pct",
            "eq10_probe_pct",
        ],
    )
}

fn loops() -> Vec<BTreeMap<String, String>> {
    rows(
        &study().join("loops.csv"),
        &["loop", "divider", "corner", "model_gbw_mhz", "probe_gbw_mhz"],
    )
}

fn place(row: &BTreeMap<String, String>) -> String {
    format!(
        "{} {} {} {} Hz",
        row["loop"], row["divider"], row["corner"], row["frequency_hz"]
    )
}

/// Every edge of `kind` on `divider` that was refused, or measured off equation (10).
fn misses(kind: &str, divider: &str) -> Vec<String> {
    let chosen: Vec<BTreeMap<String, String>> = results()
        .into_iter()
        .filter(|r| r["loop"] == kind && r["divider"] == divider)
        .collect();
    assert!(!chosen.is_empty(), "results.csv has no {kind} on {divider}");
    let mut found = Vec::new();
    for row in &chosen {
        let predicted = number(row, "eq10_probe_pct");
        for edge in ["rising_pct", "falling_pct"] {
            match measured(row, edge) {
                None => found.push(format!("{} {edge} refused", place(row))),
                Some(value) if !agrees(value, predicted) => {
                    found.push(format!("{} {edge} {value:.3} against {predicted:.3}", place(row)))
                }
                Some(_) => {}
            }
        }
    }
    found
}

#[test]
fn the_study_covers_every_loop_divider_and_corner() {
    let mut cases: Vec<(String, String, String)> = loops()
        .iter()
        .map(|r| (r["loop"].clone(), r["divider"].clone(), r["corner"].clone()))
        .collect();
    cases.sort();
    let mut expected = Vec::new();
    for divider in ["8um2", CHOSEN] {
        for corner in ["fs_cold", "ss_hot", "tt"] {
            expected.push(("a1".to_string(), divider.to_string(), corner.to_string()));
        }
        for corner in ["ss_hot", "tt"] {
            expected.push(("integrator".to_string(), divider.to_string(), corner.to_string()));
        }
    }
    expected.sort();
    assert_eq!(cases, expected);
    assert_eq!(results().len(), 8 * expected.len());
}

#[test]
fn the_integrator_on_the_chosen_divider_agrees_with_equation_10() {
    let found = misses("integrator", CHOSEN);
    assert!(found.is_empty(), "off equation (10) by more than 25%: {found:?}");
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a1_of_the_day_switches_once_an_edge_in_its_loop() {
    known_miss(&misses("a1", CHOSEN), "A1 of the day in its loop on the chosen divider");
}

#[test]
fn the_probe_reads_the_integrators_gbw() {
    for row in loops().iter().filter(|r| r["loop"] == "integrator") {
        let (model, probe) = (number(row, "model_gbw_mhz"), number(row, "probe_gbw_mhz"));
        assert!(
            (probe / model - 1.0).abs() < 0.03,
            "{} {} {}: the probe reads {probe} MHz of an integrator of {model} MHz",
            row["loop"],
            row["divider"],
            row["corner"]
        );
    }
}

#[test]
fn the_bench_capacitor_reads_100_ff_at_x() {
    for row in loops().iter().filter(|r| r["loop"] == "a1") {
        for column in ["cx_bench_ff_1mhz", "cx_bench_ff_30mhz"] {
            let value = number(row, column);
            assert!((value - 100.0).abs() < 0.5, "{column} = {value} in {row:?}");
        }
    }
}

#[test]
fn the_chosen_divider_puts_less_on_x_than_the_old() {
    for corner in ["tt", "ss_hot", "fs_cold"] {
        let divider = |label: &str| {
            let row = loops()
                .into_iter()
                .find(|r| r["loop"] == "a1" && r["divider"] == label && r["corner"] == corner)
                .unwrap();
            number(&row, "cx_divider_ff_1mhz")
        };
        let (old, chosen) = (divider("8um2"), divider(CHOSEN));
        // 13 conducting devices of 8 um2 and of 2.42 um2: the ratio is about 3.3.
        assert!(
            chosen < 0.4 * old && chosen > 0.25 * old,
            "{corner}: {chosen} fF against {old} fF"
        );
    }
}

// REFUSALS
fn case_file(name: &str, text: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("raisize-epsilon-{}-{name}.csv", std::process::id()));
    fs::write(&path, text).unwrap();
    path
}

#[test]
#[should_panic(expected = "the header does not start with loop,divider")]
fn a_csv_of_another_kind_is_refused() {
    rows(&case_file("header", "corner,value\ntt,1\n"), &["loop", "divider"]);
}

#[test]
#[should_panic(expected = "unparsed line 'a1,8um2'")]
fn a_short_row_is_refused() {
    rows(
        &case_file("short", "loop,divider,corner\na1,8um2\n"),
        &["loop", "divider"],
    );
}

#[test]
#[should_panic(expected = "no rows")]
fn an_empty_study_is_refused() {
    rows(&case_file("empty", "loop,divider,corner\n"), &["loop", "divider"]);
}

#[test]
#[should_panic(expected = "is not a number")]
fn a_garbled_figure_is_refused() {
    let found = rows(&case_file("garbled", "loop,rising_pct\na1,1.2.3\n"), &["loop"]);
    measured(&found[0], "rising_pct");
}

#[test]
#[should_panic(expected = "cannot read")]
fn a_missing_study_is_refused() {
    rows(Path::new("build/study/epsilon/absent.csv"), &["loop"]);
}

#[test]
fn the_plots_are_written_as_well_formed_svg() {
    for name in ["a1_8um2", "a1_2_42um2", "integrator_8um2", "integrator_2_42um2"] {
        let path = study().join(format!("epsilon_{name}.svg"));
        let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
        assert!(
            text.contains("Written by raisize predict") && text.trim_end().ends_with("</svg>"),
            "{name}"
        );
        // XML forbids two hyphens inside a comment.
        for comment in text.split("<!--").skip(1) {
            let body = comment.split("-->").next().unwrap();
            assert!(!body.contains("--"), "{name}: a comment holds '--': {body}");
        }
    }
}
