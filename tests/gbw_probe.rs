use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

mod common;
use common::{known_miss, within};

const CORNERS: [&str; 3] = ["tt", "ss_hot", "fs_cold"];
const BAND: f64 = 0.3; // the probe against the prediction

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn probe(corner: &str, copy: &str) -> BTreeMap<String, f64> {
    probe_in(&root().join("build/study/gbw_probe"), corner, copy)
}

/// The figures of one copy in `make study-gbw`, from the figures.txt of its run under `runs`.
fn probe_in(runs: &Path, corner: &str, copy: &str) -> BTreeMap<String, f64> {
    let path: PathBuf = runs.join(corner).join(copy).join("figures.txt");
    let text = fs::read_to_string(&path)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}; `make study-gbw-runs` makes it", path.display()));
    let label = format!("{corner}/{copy}");
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split(' ').collect();
        let value = match fields[..] {
            [run, name, value] if run == label => value.parse::<f64>().ok().map(|v| (name, v)),
            _ => None,
        };
        let (name, value) = value.unwrap_or_else(|| panic!("{}: unparsed line '{line}'", path.display()));
        found.insert(name.to_string(), value);
    }
    for name in [
        "probe.gbw_mhz",
        "probe.predicted_mhz",
        "probe.ratio",
        "probe.crossover_mhz",
        "probe.phase_margin_deg",
        "probe.check_miss_pct",
    ] {
        assert!(found.contains_key(name), "{}: no {name}", path.display());
    }
    found
}

/// The runs of `copy` whose ratio to the prediction lies inside the band (`inside`) or outside it.
fn runs_where(copy: &str, inside: bool) -> Vec<String> {
    CORNERS
        .iter()
        .map(|corner| (corner, probe(corner, copy)["probe.ratio"]))
        .filter(|(_, ratio)| within(*ratio, BAND) == inside)
        .map(|(corner, ratio)| format!("{corner} ({ratio:.3})"))
        .collect()
}

#[test]
fn the_band_holds_its_edges() {
    for ratio in [0.701, 1.0, 1.299] {
        assert!(within(ratio, BAND), "{ratio}");
    }
    for ratio in [0.699, 1.301, 0.5, 2.0, f64::NAN, f64::INFINITY] {
        assert!(!within(ratio, BAND), "{ratio}");
    }
}

#[test]
fn the_probe_agrees_with_its_check_loop() {
    for corner in CORNERS {
        for copy in ["design", "doubled", "halved"] {
            let miss = probe(corner, copy)["probe.check_miss_pct"];
            assert!(
                miss.abs() <= 1.0,
                "{corner}/{copy}: the check loop is {miss}% off its hand value"
            );
        }
    }
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn the_design_lands_within_30_percent_of_the_prediction() {
    known_miss(
        &runs_where("design", false),
        "the design lands outside 30% of the prediction at",
    );
}

#[test]
fn a_doubled_capacitor_lands_outside_30_percent() {
    let inside = runs_where("doubled", true);
    assert!(
        inside.is_empty(),
        "a doubled Miller capacitor goes unseen at {inside:?}"
    );
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a_halved_capacitor_lands_outside_30_percent() {
    known_miss(
        &runs_where("halved", true),
        "a halved Miller capacitor lands inside 30% at",
    );
}

/// A run folder under the temporary folder holding `text` as the figures of tt/design.
fn case_runs(name: &str, text: &str) -> PathBuf {
    let runs = std::env::temp_dir().join(format!("raisize-gbw-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&runs);
    fs::create_dir_all(runs.join("tt/design")).unwrap();
    fs::write(runs.join("tt/design/figures.txt"), text).unwrap();
    runs
}

#[test]
#[should_panic(expected = "unparsed line 'ss_hot/design probe.ratio 0.82'")]
fn a_figure_of_another_run_is_refused() {
    probe_in(
        &case_runs("mislabelled", "ss_hot/design probe.ratio 0.82\n"),
        "tt",
        "design",
    );
}

#[test]
#[should_panic(expected = "unparsed line 'tt/design probe.gbw_mhz 12.2.3'")]
fn a_garbled_figure_is_refused() {
    probe_in(
        &case_runs("garbled", "tt/design probe.gbw_mhz 12.2.3\n"),
        "tt",
        "design",
    );
}

#[test]
#[should_panic(expected = "no probe.check_miss_pct")]
fn a_missing_figure_is_refused() {
    let text = [
        "probe.gbw_mhz 14.8",
        "probe.predicted_mhz 18.1",
        "probe.ratio 0.82",
        "probe.crossover_mhz 16.2",
        "probe.phase_margin_deg 64.0",
    ]
    .map(|figure| format!("tt/design {figure}\n"))
    .concat();
    probe_in(&case_runs("short", &text), "tt", "design");
}

#[test]
#[should_panic(expected = "cannot read")]
fn a_missing_run_is_refused() {
    probe_in(&case_runs("absent", ""), "ss_hot", "design");
}
