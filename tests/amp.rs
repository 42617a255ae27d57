use std::collections::{BTreeMap, BTreeSet};
use std::f64::consts::SQRT_2;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use raisize::blocks::amp::{compensation, pair_area, Targets};
use raisize::blocks::composite::Composite;
use raisize::circuit::{MosKind, Resistor, ResistorKind};
use raisize::pdk;
use raisize::sizing::tables::{self as device_tables, Device};

mod common;
use common::{figures, known_miss, tree};

const CORNERS: [&str; 5] = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"];
const MIM_FARADS_PER_UM2: f64 = 2e-15;

// role, GBW, load, phase margin
const GOOD: [&str; 4] = ["a1", "6MHz", "300f", "60"];
const MAKE_A1: [&str; 4] = ["a1", "16MHz", "600f", "60"];

// TABLE FILES AND COLUMNS
const PFET: &str = "pfet_01v8_lvt.csv";
const MISMATCH: &str = "mismatch.csv";
const GM_ID: usize = 4;
const CGG_W: usize = 8;
const A_VT: usize = 5; // mismatch table

const AUX_BUDGET_MV: f64 = 0.45; // Vos1 of the offset budget, with the loads

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn real_tables() -> PathBuf {
    let folder = root().join("build/tables");
    assert!(
        folder.is_dir(),
        "no device tables at {}; run `make tables` first",
        folder.display()
    );
    folder
}

fn default_limits() -> PathBuf {
    root().join("signoff/schmitt.limits.toml")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("raisize-amp-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// `raisize amp` with `extra` after the targets and folders.
fn run(values: [&str; 4], extra: &[&str], tables: &Path, limits: &Path, out: &Path) -> Output {
    let [role, gbw, load, pm] = values;
    let paths = [tables, limits, out].map(|p| p.to_str().unwrap().to_string());
    Command::new(env!("CARGO_BIN_EXE_raisize"))
        .current_dir(root())
        .args(["amp", "--role", role, "--gbw", gbw, "--cl", load, "--pm", pm])
        .args(["--tables", &paths[0], "--limits", &paths[1], "--out", &paths[2]])
        .args(extra)
        .output()
        .unwrap()
}

fn amp(values: [&str; 4], tables: &Path, limits: &Path, out: &Path) -> Output {
    run(values, &[], tables, limits, out)
}

/// Runs a sizing that must succeed; gives its stderr.
fn sized_with(values: [&str; 4], extra: &[&str], tables: &Path, limits: &Path, out: &Path) -> String {
    let run = run(values, extra, tables, limits, out);
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(run.status.success(), "{values:?} {extra:?}: {stderr}");
    let cell = format!("amp_{}", values[0]);
    let expected = [".spice", ".predicted"].map(|kind| out.join("amp").join(format!("{cell}{kind}")));
    let listed: Vec<PathBuf> = String::from_utf8_lossy(&run.stdout)
        .lines()
        .map(PathBuf::from)
        .collect();
    assert_eq!(listed, expected, "{values:?} {extra:?}");
    assert!(expected.iter().all(|p| p.is_file()), "{values:?} {extra:?}");
    stderr
}

/// Runs a sizing that must succeed on the real tables; gives its stderr.
fn sized(values: [&str; 4], out: &Path) -> String {
    sized_with(values, &[], &real_tables(), &default_limits(), out)
}

/// A1 of GOOD with its main pair of `area`, on the real tables.
fn sized_area(area: &str, out: &Path) -> String {
    sized_with(GOOD, &["--main-area", area], &real_tables(), &default_limits(), out)
}

/// Runs a sizing that must be refused with every one of `words`, leaving `out` as it was.
fn refused_with(values: [&str; 4], extra: &[&str], tables: &Path, limits: &Path, words: &[&str], out: &Path) -> String {
    let before = tree(out);
    let run = run(values, extra, tables, limits, out);
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(!run.status.success(), "{values:?} {extra:?} succeeded");
    assert!(stderr.starts_with("raisize: error: "), "{values:?} {extra:?}: {stderr}");
    for word in words {
        assert!(
            stderr.contains(word),
            "{values:?} {extra:?}: the error does not hold '{word}': {stderr}"
        );
    }
    assert!(tree(out) == before, "{values:?} {extra:?} changed {}", out.display());
    stderr
}

fn refused_on(values: [&str; 4], tables: &Path, limits: &Path, words: &[&str], out: &Path) -> String {
    refused_with(values, &[], tables, limits, words, out)
}

fn refused(values: [&str; 4], words: &[&str], out: &Path) -> String {
    refused_on(values, &real_tables(), &default_limits(), words, out)
}

/// A1 of GOOD with its main pair of `area`, which must be refused.
fn refused_area(area: &str, words: &[&str], out: &Path) -> String {
    refused_with(
        GOOD,
        &["--main-area", area],
        &real_tables(),
        &default_limits(),
        words,
        out,
    )
}

/// GOOD with one value replaced: 0 role, 1 GBW, 2 load, 3 phase margin.
fn with(index: usize, value: &str) -> [&str; 4] {
    let mut values = GOOD;
    values[index] = value;
    values
}

/// The corner and margin of the stderr line `... least phase margin X deg at CORNER`.
fn least_margin(stderr: &str) -> (String, f64) {
    let tail = stderr
        .lines()
        .find_map(|l| l.split_once("least phase margin ").map(|(_, t)| t))
        .unwrap_or_else(|| panic!("no least phase margin line: {stderr}"));
    let (degrees, corner) = tail
        .split_once(" deg at ")
        .unwrap_or_else(|| panic!("'{tail}' names no corner"));
    (corner.trim().to_string(), degrees.parse().unwrap())
}

/// A copy of the real tables, corner folders and all.
fn copy_tables(to: &Path) {
    let from = real_tables();
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(&from).unwrap() {
        let path = entry.unwrap().path();
        let target = to.join(path.file_name().unwrap());
        if path.is_dir() {
            fs::create_dir_all(&target).unwrap();
            for file in fs::read_dir(&path).unwrap() {
                let file = file.unwrap().path();
                fs::copy(&file, target.join(file.file_name().unwrap())).unwrap();
            }
        } else {
            fs::copy(&path, &target).unwrap();
        }
    }
}

/// Scales one column of one table of `corner` in place, leaving its comment and column lines.
fn scale_column(tables: &Path, corner: &str, file: &str, column: usize, factor: f64) {
    let path = tables.join(corner).join(file);
    let mut text = String::new();
    for line in fs::read_to_string(&path).unwrap().lines() {
        let mut fields: Vec<String> = line.split(',').map(String::from).collect();
        let value = fields.get(column).and_then(|f| f.parse::<f64>().ok());
        if let (false, Some(value)) = (line.starts_with('#'), value) {
            fields[column] = format!("{:e}", value * factor);
        }
        text += &fields.join(",");
        text += "\n";
    }
    fs::write(&path, text).unwrap();
}

/// The corner, range and five sigma in mV of a refusal by the nulling check.
fn short_corner(stderr: &str) -> (String, f64, f64) {
    let (_, tail) = stderr
        .split_once("the nulling range of +/-")
        .unwrap_or_else(|| panic!("not the nulling check: {stderr}"));
    let (range, tail) = tail.split_once(" mV at ").unwrap();
    let (corner, tail) = tail
        .split_once(" is below five sigma of the main amplifier's offset (")
        .unwrap();
    let (sigmas, _) = tail.split_once(" mV)").unwrap();
    (corner.to_string(), range.parse().unwrap(), sigmas.parse().unwrap())
}

// LIMITS
#[test]
fn values_just_past_the_limits_are_refused() {
    let out = scratch("past");
    let gbw = "the GBW must be 1 MHz to 100 MHz";
    let load = "the load must be 10 fF to 10 pF";
    let pm = "the phase margin must be 30 to 80 degrees";
    refused(with(1, "0.99MHz"), &[gbw, "not 990 kHz"], &out);
    refused(with(1, "100.01MHz"), &[gbw], &out);
    refused(with(2, "9.99f"), &[load, "not 9.99 fF"], &out);
    refused(with(2, "10.01p"), &[load, "not 10.01 pF"], &out);
    refused(with(3, "29.9"), &[pm, "not 29.9"], &out);
    refused(with(3, "80.1"), &[pm, "not 80.1"], &out);
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn a_refusal_quotes_the_value_past_the_limit() {
    let out = scratch("past_quoted");
    refused(with(1, "100.01MHz"), &["not 100.01 MHz"], &out);
    refused(with(2, "10.001p"), &["not 10.001 pF"], &out);
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn the_limits_themselves_are_sized() {
    for (name, values) in [
        ("low", ["a1", "1MHz", "10p", "30"]),
        ("high_load_and_margin", ["a1", "1MHz", "10f", "80"]),
        ("high_a3", ["a3", "100MHz", "10f", "70"]),
    ] {
        let out = scratch(&format!("edge_{name}"));
        sized(values, &out);
        fs::remove_dir_all(&out).unwrap();
    }
}

// The composite's fold pole sits near 64 MHz at ss_hot, so its margin there falls below 30
// degrees above about 83 MHz.
#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a1_is_sized_at_the_high_limits() {
    let out = scratch("edge_high");
    let run = amp(["a1", "100MHz", "10f", "80"], &real_tables(), &default_limits(), &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    let mut misses = Vec::new();
    if !run.status.success() {
        misses.push(stderr.trim().trim_start_matches("raisize: error: ").to_string());
    }
    fs::remove_dir_all(&out).unwrap();
    known_miss(&misses, "A1 at 100 MHz, 10 fF and 80 degrees is refused");
}

#[test]
fn a1_above_its_reach_is_refused_by_the_margin() {
    let out = scratch("edge_reach");
    let stderr = refused(
        ["a1", "100MHz", "10f", "30"],
        &["the phase margin of 30 degrees cannot be met at ss_hot"],
        &out,
    );
    assert!(!stderr.contains("the GBW must be"), "{stderr}");
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn main_areas_just_past_the_limits_are_refused() {
    let out = scratch("main_area_past");
    let limit = "the main pair's area must be 5 um2 to 100 um2 a device";
    refused_area("4.99um2", &["--main-area 4.99um2", limit, "not 4.99 um2"], &out);
    refused_area("100.01um2", &["--main-area 100.01um2", limit, "not 100.01 um2"], &out);
    refused_area("-5um2", &["--main-area -5um2", limit, "not -5 um2"], &out);
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

// The lower limit passes the limit check and is then refused by the nulling range.
#[test]
fn the_main_area_limits_themselves() {
    let out = scratch("main_area_edge");
    sized_area("100um2", &out);
    let predicted = figures(&out.join("amp/amp_a1.predicted"));
    assert_eq!(predicted["input_fingers"], 40.0);
    assert_eq!(predicted["input_area_um2"], 100.0);

    let kept = tree(&out);
    let stderr = refused_area("5um2", &["the main pair of 5 um2 a device needs more area"], &out);
    assert!(!stderr.contains("must be 5 um2 to 100 um2"), "{stderr}");
    let (corner, _, _) = short_corner(&stderr);
    assert!(
        CORNERS.contains(&corner.as_str()),
        "'{corner}' is not a corner: {stderr}"
    );
    assert_eq!(tree(&out), kept);
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn only_a1_takes_a_main_area() {
    let out = scratch("main_area_a3");
    for area in ["15um2", "5um2", "4.99um2", "abc"] {
        refused_with(
            with(0, "a3"),
            &["--main-area", area],
            &real_tables(),
            &default_limits(),
            &[&format!("--main-area {area}: only A1 has a main pair")],
            &out,
        );
    }
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn the_load_limit_is_taken_in_any_prefix() {
    for (name, load) in [("femto", "10000f"), ("nano", "0.01n"), ("plain", "1e-11")] {
        let out = scratch(&format!("prefix_{name}"));
        sized(["a1", "1MHz", load, "30"], &out);
        fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn both_roles_write_both_files() {
    for role in ["a1", "a3"] {
        let out = scratch(&format!("good_{role}"));
        sized(with(0, role), &out);
        let mut names: Vec<PathBuf> = tree(&out).into_keys().collect();
        names.sort();
        let expected = [
            "amp",
            &format!("amp/amp_{role}.predicted"),
            &format!("amp/amp_{role}.spice"),
        ];
        assert_eq!(names, expected.map(PathBuf::from));
        fs::remove_dir_all(&out).unwrap();
    }
}

// ROLES
#[test]
fn roles_other_than_a1_and_a3_are_refused() {
    let out = scratch("roles");
    refused(
        with(0, "a2"),
        &["--role a2", "the role a2 is not built yet", "a1 and a3"],
        &out,
    );
    refused(with(0, "servo"), &["the role servo is not built yet"], &out);
    refused(with(0, "b1"), &["--role b1", "'b1' is not a role", "a1 and a3"], &out);
    refused(with(0, "A1"), &["'A1' is not a role"], &out);
    refused(with(0, ""), &["'' is not a role"], &out);
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

// GARBLED VALUES
#[test]
fn garbled_values_are_refused_by_name() {
    let out = scratch("garbled");
    refused(with(1, "abc"), &["--gbw abc", "'abc' is not a number"], &out);
    refused(with(1, "20MHzz"), &["--gbw 20MHzz", "unknown suffix 'MHzz'"], &out);
    refused(with(1, "20MF"), &["--gbw 20MF", "unknown suffix"], &out);
    refused(with(2, "1e400"), &["--cl 1e400", "'1e400' is out of range"], &out);
    refused(with(3, "NaN"), &["--pm NaN", "'NaN' is not a number"], &out);
    refused(with(3, "inf"), &["--pm inf", "'inf' is not a number"], &out);
    refused(with(3, "-inf"), &["--pm -inf", "'-inf' is not a number"], &out);
    for index in 1..4 {
        refused(with(index, ""), &["'' is not a number"], &out);
    }
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn garbled_main_areas_are_refused_by_name() {
    let out = scratch("main_area_garbled");
    refused_area("15xm2", &["--main-area 15xm2", "unknown suffix 'xm2'"], &out);
    refused_area("15um", &["--main-area 15um", "unknown suffix 'um'"], &out);
    refused_area("", &["--main-area : '' is not a number"], &out);
    refused_area("nan", &["--main-area nan", "'nan' is not a number"], &out);
    refused_area("inf", &["--main-area inf", "'inf' is not a number"], &out);
    refused_area("1e400", &["--main-area 1e400", "'1e400' is out of range"], &out);

    // no value at all
    let run = run(GOOD, &["--main-area"], &real_tables(), &default_limits(), &out);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "--main-area without a value was sized");
    assert!(stderr.contains("a value is required for '--main-area"), "{stderr}");
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

// TABLES
#[test]
fn an_empty_tables_folder_names_the_command() {
    let work = scratch("no_tables");
    let (tables, out) = (work.join("tables"), work.join("out"));
    fs::create_dir_all(&tables).unwrap();
    fs::create_dir_all(&out).unwrap();
    refused_on(
        GOOD,
        &tables,
        &default_limits(),
        &["no tables for the corner tt", "`raisize tables"],
        &out,
    );
    refused_on(
        GOOD,
        &work.join("absent"),
        &default_limits(),
        &["no tables at", "`raisize tables"],
        &out,
    );
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_missing_corner_is_named() {
    let work = scratch("no_corner");
    let (tables, out) = (work.join("tables"), work.join("out"));
    copy_tables(&tables);
    fs::create_dir_all(&out).unwrap();
    fs::remove_dir_all(tables.join("sf_cold")).unwrap();
    refused_on(
        GOOD,
        &tables,
        &default_limits(),
        &["no tables for the corner sf_cold", "`raisize tables"],
        &out,
    );
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_cut_pfet_table_is_refused() {
    let work = scratch("cut");
    let (tables, out) = (work.join("tables"), work.join("out"));
    copy_tables(&tables);
    fs::create_dir_all(&out).unwrap();
    let path = tables.join("ss_hot/pfet_01v8_lvt.csv");
    let whole = fs::read(&path).unwrap();

    // mid-line
    fs::write(&path, &whole[..whole.len() / 2]).unwrap();
    refused_on(
        GOOD,
        &tables,
        &default_limits(),
        &["ss_hot/pfet_01v8_lvt.csv", "cut short"],
        &out,
    );

    // on a line end
    let lines: Vec<&[u8]> = whole.split_inclusive(|&b| b == b'\n').collect();
    fs::write(&path, lines[..lines.len() / 2].concat()).unwrap();
    refused_on(
        GOOD,
        &tables,
        &default_limits(),
        &["ss_hot/pfet_01v8_lvt.csv", "the grid ends"],
        &out,
    );
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn swapped_pfet_tables_are_refused() {
    let work = scratch("swapped");
    let (tables, out) = (work.join("tables"), work.join("out"));
    copy_tables(&tables);
    fs::create_dir_all(&out).unwrap();
    let [tt, slow] = ["tt", "ss_hot"].map(|c| tables.join(c).join("pfet_01v8_lvt.csv"));
    let held = work.join("held.csv");
    fs::rename(&tt, &held).unwrap();
    fs::rename(&slow, &tt).unwrap();
    fs::rename(&held, &slow).unwrap();
    refused_on(
        GOOD,
        &tables,
        &default_limits(),
        &["tt/pfet_01v8_lvt.csv", "for the corner ss_hot, not tt"],
        &out,
    );
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}

// UNMET TARGETS
#[test]
fn an_unmet_phase_margin_names_the_corner() {
    let out = scratch("unmet_pm");
    for values in [
        ["a3", "6MHz", "10p", "80"],
        ["a3", "1MHz", "10p", "30"],
        ["a1", "100MHz", "10p", "30"],
        ["a1", "16MHz", "600f", "80"],
    ] {
        let stderr = refused(
            values,
            &[&format!("the phase margin of {} degrees cannot be met at ", values[3])],
            &out,
        );
        let (_, tail) = stderr.split_once("cannot be met at ").unwrap();
        let corner = tail.split(':').next().unwrap();
        assert!(
            CORNERS.contains(&corner),
            "{values:?}: '{corner}' is not a corner: {stderr}"
        );
        let (_, given) = tail.split_once("the hand model gives ").unwrap();
        let given: f64 = given.split(' ').next().unwrap().parse().unwrap();
        assert!(given < values[3].parse().unwrap(), "{stderr}");
    }
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();
}

/// A copy of the real tables with the gm/ID of every PMOS row scaled by `factor`.
fn scaled_pfet_tables(to: &Path, factor: f64) {
    copy_tables(to);
    for corner in CORNERS {
        scale_column(to, corner, PFET, GM_ID, factor);
    }
}

// No target inside the limits takes the real tables outside the capacitors of 8 fF to 20 pF.
#[test]
fn an_unmet_gbw_names_the_figure() {
    let work = scratch("unmet_gbw");
    let out = work.join("out");
    fs::create_dir_all(&out).unwrap();
    let (weak, strong) = (work.join("weak"), work.join("strong"));
    scaled_pfet_tables(&weak, 0.05);
    scaled_pfet_tables(&strong, 10.0);
    let small = [
        "the GBW of 100 MHz cannot be met",
        "below the smallest capacitor of 8 fF",
    ];
    refused_on(["a3", "100MHz", "10f", "30"], &weak, &default_limits(), &small, &out);
    let large = ["the GBW of 1 MHz cannot be met", "above the largest capacitor"];
    refused_on(["a1", "1MHz", "10f", "30"], &strong, &default_limits(), &large, &out);
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}

// EARLIER FILES
#[test]
fn a_refused_run_leaves_the_earlier_files() {
    let work = scratch("kept");
    let (tables, out) = (work.join("tables"), work.join("out"));
    sized(GOOD, &out);
    let before = tree(&out);
    refused(with(1, "100.01MHz"), &["the GBW must be"], &out);
    refused(with(3, "abc"), &["--pm abc"], &out);
    refused(["a1", "16MHz", "600f", "80"], &["cannot be met at"], &out);
    refused_area("5um2", &["the nulling range of"], &out);
    refused_area("15xm2", &["--main-area 15xm2"], &out);
    copy_tables(&tables);
    fs::remove_dir_all(tables.join("ff_cold")).unwrap();
    refused_on(
        ["a1", "1MHz", "10p", "30"],
        &tables,
        &default_limits(),
        &["ff_cold"],
        &out,
    );
    assert_eq!(tree(&out), before);
    fs::remove_dir_all(&work).unwrap();
}

#[test]
fn a_failed_write_leaves_the_earlier_netlist() {
    let out = scratch("kept_write");
    sized(GOOD, &out);
    let netlist = out.join("amp/amp_a1.spice");
    let earlier = fs::read(&netlist).unwrap();
    let predicted = out.join("amp/amp_a1.predicted");
    fs::remove_file(&predicted).unwrap();
    fs::create_dir_all(predicted.join("held")).unwrap();
    let run = amp(["a1", "1MHz", "10p", "30"], &real_tables(), &default_limits(), &out);
    assert!(
        !run.status.success(),
        "a folder in place of amp_a1.predicted was written over"
    );
    assert!(fs::read(&netlist).unwrap() == earlier, "amp_a1.spice was replaced");
    let left: Vec<PathBuf> = tree(&out)
        .into_keys()
        .filter(|p| p.to_string_lossy().ends_with(".new"))
        .collect();
    assert!(left.is_empty(), "{left:?} left behind");
    fs::remove_dir_all(&out).unwrap();
}

// WORST CORNERS
// A3 gets designs whose least margin falls at different corners. On the real tables the
// composite's least margin sits at ss_hot for every target, where its fold pole is lowest, so
// its other corners are made worse in altered tables below.
const SPREAD: [[&str; 4]; 5] = [
    ["a1", "6MHz", "300f", "60"],
    ["a1", "1MHz", "10p", "30"],
    ["a1", "1MHz", "300f", "60"],
    ["a3", "6MHz", "300f", "60"],
    ["a3", "100MHz", "10f", "30"],
];

#[test]
fn the_least_margin_corner_is_named() {
    let mut named: BTreeMap<&str, Vec<String>> = BTreeMap::new();
    for (index, values) in SPREAD.into_iter().enumerate() {
        let out = scratch(&format!("least_{index}"));
        let (corner, degrees) = least_margin(&sized(values, &out));
        let figures = figures(&out.join(format!("amp/amp_{}.predicted", values[0])));
        let margins: Vec<f64> = CORNERS
            .iter()
            .map(|c| figures[&format!("{c}.phase_margin_deg")])
            .collect();
        let least = margins.iter().copied().fold(f64::INFINITY, f64::min);
        assert_eq!(
            figures[&format!("{corner}.phase_margin_deg")],
            least,
            "{values:?}: {margins:?}"
        );
        assert_eq!(degrees, least, "{values:?}");
        named.entry(values[0]).or_default().push(corner);
        fs::remove_dir_all(&out).unwrap();
    }
    let folded = &named["a3"];
    assert!(
        folded.iter().any(|c| *c != folded[0]),
        "a3: every design is least at {}",
        folded[0]
    );
}

#[test]
fn every_corner_meets_the_gbw_and_the_slowest_just() {
    for (index, values) in SPREAD.into_iter().enumerate() {
        let out = scratch(&format!("gbw_{index}"));
        sized(values, &out);
        let figures = figures(&out.join(format!("amp/amp_{}.predicted", values[0])));
        let target = values[1].trim_end_matches("MHz").parse::<f64>().unwrap();
        let gbws: Vec<f64> = CORNERS.iter().map(|c| figures[&format!("{c}.gbw_mhz")]).collect();
        let least = gbws.iter().copied().fold(f64::INFINITY, f64::min);
        // the printed 3 decimals, and the capacitor side floored to the grid
        assert!(least >= target - 0.0005, "{values:?}: {gbws:?}");
        assert!(
            least <= target * 1.01,
            "{values:?}: the capacitor is oversized, {gbws:?}"
        );
        fs::remove_dir_all(&out).unwrap();
    }
}

/// The limits file with its corners in the reverse order.
fn reversed_limits(to: &Path) -> PathBuf {
    let mut document: toml::Table = fs::read_to_string(default_limits()).unwrap().parse().unwrap();
    document["corner"].as_array_mut().unwrap().reverse();
    let path = to.join("reversed.limits.toml");
    fs::write(&path, document.to_string()).unwrap();
    path
}

#[test]
fn the_corner_order_changes_nothing() {
    let work = scratch("order");
    let reversed = reversed_limits(&work);
    for (index, values) in SPREAD.into_iter().enumerate() {
        let [forward, backward] = ["forward", "backward"].map(|o| work.join(format!("{o}_{index}")));
        let first = sized(values, &forward);
        let run = amp(values, &real_tables(), &reversed, &backward);
        assert!(
            run.status.success(),
            "{values:?}: {}",
            String::from_utf8_lossy(&run.stderr)
        );
        assert_eq!(
            least_margin(&first),
            least_margin(&String::from_utf8_lossy(&run.stderr))
        );
        let cell = format!("amp/amp_{}", values[0]);
        for kind in ["spice", "predicted"] {
            let [a, b] = [&forward, &backward].map(|f| f.join(format!("{cell}.{kind}")));
            if kind == "spice" {
                assert_eq!(fs::read(a).unwrap(), fs::read(b).unwrap(), "{values:?}");
            } else {
                assert_eq!(figures(&a), figures(&b), "{values:?}");
            }
        }
    }
    fs::remove_dir_all(&work).unwrap();
}

// The mirror pole's lag is partly undone by its zero at twice its frequency, so no factor takes
// more than about 20 degrees off a corner, and tt starts 4 degrees below fs_cold.
#[test]
fn the_composite_names_its_least_margin_in_either_order() {
    let work = scratch("composite_least");
    let reversed = reversed_limits(&work);
    // tt leads the limits file and fs_cold ends it
    for (tt, fs_cold, expected, other) in [(30.0, 10.0, "tt", "fs_cold"), (10.0, 30.0, "fs_cold", "tt")] {
        let tables = work.join(format!("tables_{expected}"));
        copy_tables(&tables);
        scale_column(&tables, "tt", PFET, CGG_W, tt);
        scale_column(&tables, "fs_cold", PFET, CGG_W, fs_cold);
        for (order, limits) in [("forward", default_limits()), ("backward", reversed.clone())] {
            let out = work.join(format!("out_{expected}_{order}"));
            let (corner, degrees) = least_margin(&sized_with(MAKE_A1, &[], &tables, &limits, &out));
            assert_eq!(corner, expected, "{order}");

            // both altered corners below the rest, and apart
            let predicted = figures(&out.join("amp/amp_a1.predicted"));
            let margin = |c: &str| predicted[&format!("{c}.phase_margin_deg")];
            assert_eq!(margin(expected), degrees, "{order}");
            assert!(margin(expected) < margin(other) - 1.0, "{order}: {predicted:?}");
            for untouched in CORNERS.iter().filter(|c| ![expected, other].contains(c)) {
                assert!(margin(other) < margin(untouched), "{order}: {untouched}");
            }

            let asked = format!("{:.1}", degrees + 0.5);
            refused_on(
                ["a1", MAKE_A1[1], MAKE_A1[2], &asked],
                &tables,
                &limits,
                &[&format!(
                    "the phase margin of {asked} degrees cannot be met at {expected}:"
                )],
                &out,
            );
        }
    }
    fs::remove_dir_all(&work).unwrap();
}

/// The real tables at every corner, in the order of the limits file.
fn real_corner_tables() -> Vec<device_tables::CornerTables> {
    let corners = raisize::limits::read_corners(&default_limits()).unwrap();
    device_tables::load_all(&real_tables(), &corners).unwrap()
}

#[test]
fn the_worst_prediction_is_the_least_margin_in_either_order() {
    let targets = Targets {
        gbw: 6e6,
        load: 300e-15,
        pm: 60.0,
    };
    let sized = Composite::size(targets, 15.0, &real_corner_tables()).unwrap();
    let last = sized.predictions.len() - 1;
    for (leading, trailing, expected) in [(50.0, 55.0, 0), (55.0, 50.0, last), (50.0, 50.0, 0)] {
        let mut altered = sized.clone();
        altered.predictions[0].phase_margin = leading;
        altered.predictions[last].phase_margin = trailing;
        assert_eq!(
            altered.worst().corner,
            altered.predictions[expected].corner,
            "{leading} and {trailing} degrees"
        );
    }
}

// A PMOS gm/ID of 0.6 times makes a corner's main pair the slowest, and an NMOS gm/ID of 0.5
// times makes its output pole the lowest.
#[test]
fn the_slowest_corner_sets_the_capacitor_and_the_resistor_in_either_order() {
    let work = scratch("slowest");
    let reversed = reversed_limits(&work);
    let nfet = "nfet_01v8_lvt.csv";
    for corner in ["tt", "fs_cold"] {
        for (file, factor, figure) in [(PFET, 0.6, "gbw_mhz"), (nfet, 0.5, "p2_mhz")] {
            let tables = work.join(format!("tables_{corner}_{figure}"));
            copy_tables(&tables);
            scale_column(&tables, corner, file, GM_ID, factor);
            for (order, limits) in [("forward", default_limits()), ("backward", reversed.clone())] {
                let out = work.join(format!("out_{corner}_{figure}_{order}"));
                sized_with(GOOD, &[], &tables, &limits, &out);
                let predicted = figures(&out.join("amp/amp_a1.predicted"));
                let value = |c: &str, f: &str| predicted[&format!("{c}.{f}")];
                let (least, lowest) = CORNERS
                    .iter()
                    .map(|c| (*c, value(c, figure)))
                    .min_by(|a, b| a.1.total_cmp(&b.1))
                    .unwrap();
                assert_eq!(least, corner, "{figure} {order}: {predicted:?}");
                if figure == "gbw_mhz" {
                    assert!(lowest >= 6.0 - 0.0005 && lowest <= 6.0 * 1.01, "{order}: {lowest} MHz");
                } else {
                    let zero = value(corner, "zero_mhz");
                    assert!(
                        (zero / lowest - 1.0).abs() < 0.01,
                        "{order}: zero {zero} MHz, pole {lowest} MHz"
                    );
                }
            }
        }
    }
    fs::remove_dir_all(&work).unwrap();
}

// PREDICTED FILE
#[test]
fn the_predicted_file_holds_every_corner() {
    for role in ["a1", "a3"] {
        let out = scratch(&format!("figures_{role}"));
        sized(with(0, role), &out);
        let figures = figures(&out.join(format!("amp/amp_{role}.predicted")));
        for corner in CORNERS {
            for figure in ["gbw_mhz", "phase_margin_deg", "offset_sigma_mv", "input_cap_ff"] {
                let name = format!("{corner}.{figure}");
                assert!(
                    figures.get(&name).is_some_and(|v| *v > 0.0),
                    "{role}: {name} is missing"
                );
            }
        }

        // cc against the drawn capacitor
        let netlist = fs::read_to_string(out.join(format!("amp/amp_{role}.spice"))).unwrap();
        let line = netlist
            .lines()
            .find(|l| l.starts_with("XCC "))
            .unwrap_or_else(|| panic!("amp_{role}.spice has no XCC line"));
        let width: f64 = line
            .split_whitespace()
            .find_map(|field| field.strip_prefix("w="))
            .unwrap_or_else(|| panic!("no w= in '{line}'"))
            .parse()
            .unwrap();
        let drawn = MIM_FARADS_PER_UM2 * width * width * 1e15;
        let cc = figures["cc_ff"];
        assert!(
            (cc - drawn).abs() <= 1e-3 * drawn,
            "{role}: cc_ff {cc}, drawn {drawn} fF"
        );
        fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn the_gate_area_is_the_netlist_sum() {
    for role in ["a1", "a3"] {
        let out = scratch(&format!("area_{role}"));
        sized(with(0, role), &out);
        let netlist = fs::read_to_string(out.join(format!("amp/amp_{role}.spice"))).unwrap();
        let predicted = figures(&out.join(format!("amp/amp_{role}.predicted")));
        // transistors only; a MIM capacitor or a resistor has no gate
        let transistors = [MosKind::Nfet.model(), MosKind::Pfet.model()];
        let (gates, others): (Vec<&str>, Vec<&str>) = netlist
            .lines()
            .filter(|l| l.starts_with('X'))
            .partition(|l| l.split_whitespace().nth(5).is_some_and(|m| transistors.contains(&m)));
        let passive = [pdk::MIM, pdk::RES_HIGH, pdk::RES_XHIGH];
        for line in &others {
            assert!(
                line.split_whitespace().any(|f| passive.contains(&f)),
                "{role}: '{line}' is neither a transistor, a MIM capacitor nor a resistor"
            );
        }
        let names: Vec<&str> = others.iter().map(|l| l.split_whitespace().next().unwrap()).collect();
        let expected: &[&str] = if role == "a1" {
            &["XCC", "XCM", "XRZ", "XRF"]
        } else {
            &["XCC"]
        };
        assert_eq!(names, expected, "{role}");

        let mut area = 0.0;
        for line in gates {
            let field = |key: &str| -> f64 {
                line.split_whitespace()
                    .find_map(|f| f.strip_prefix(key))
                    .unwrap_or_else(|| panic!("no {key} in {line}"))
                    .parse()
                    .unwrap()
            };
            area += field("w=") * field("l=");
        }
        let reported = predicted["gate_area_um2"];
        assert!(
            (reported - area).abs() <= 0.1,
            "{role}: {reported} um2 reported, {area} um2 in the netlist"
        );
        fs::remove_dir_all(&out).unwrap();
    }
}

const COMPOSITE_FIGURES: [&str; 10] = [
    "cc_ff",
    "rz_kohm",
    "filter_kohm",
    "input_fingers",
    "input_area_um2",
    "aux_area_um2",
    "aux_load_area_um2",
    "gate_area_um2",
    "quiescent_ua",
    "sink_limit_ua",
];
const COMPOSITE_CORNER_FIGURES: [&str; 11] = [
    "gbw_mhz",
    "phase_margin_deg",
    "p2_mhz",
    "zero_mhz",
    "mirror_pole_mhz",
    "fold_pole_mhz",
    "input_cap_ff",
    "offset_sigma_mv",
    "main_sigma_mv",
    "null_range_mv",
    "aux_crossover_khz",
];

#[test]
fn the_composite_writes_every_figure_once() {
    let out = scratch("figures_composite");
    sized(GOOD, &out);
    // figures() refuses a name written twice
    let predicted = figures(&out.join("amp/amp_a1.predicted"));
    let mut expected: BTreeSet<String> = COMPOSITE_FIGURES.map(String::from).into();
    for corner in CORNERS {
        expected.extend(COMPOSITE_CORNER_FIGURES.map(|f| format!("{corner}.{f}")));
    }
    let written: BTreeSet<String> = predicted.keys().cloned().collect();
    assert_eq!(written, expected);
    for (name, value) in &predicted {
        assert!(*value > 0.0, "{name} = {value}");
    }
    fs::remove_dir_all(&out).unwrap();
}

/// The fields of every device line of a netlist, by device name.
fn netlist_devices(netlist: &str) -> BTreeMap<String, Vec<String>> {
    netlist
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| {
            let fields: Vec<String> = l.split_whitespace().map(String::from).collect();
            (fields[0].clone(), fields)
        })
        .collect()
}

/// The number after `key` in a device line.
fn parameter(fields: &[String], key: &str) -> f64 {
    fields
        .iter()
        .find_map(|f| f.strip_prefix(key))
        .unwrap_or_else(|| panic!("no {key} in {fields:?}"))
        .parse()
        .unwrap()
}

#[test]
fn the_composite_netlist_has_its_ports_and_passives() {
    let out = scratch("netlist_composite");
    sized(GOOD, &out);
    let netlist = fs::read_to_string(out.join("amp/amp_a1.spice")).unwrap();
    let header = netlist.lines().find(|l| l.starts_with(".subckt ")).unwrap();
    assert_eq!(header, ".subckt amp_a1 inp inn xf out ibias vdd vss");
    let devices = netlist_devices(&netlist);
    let device = |name: &str| {
        devices
            .get(name)
            .unwrap_or_else(|| panic!("amp_a1.spice has no {name}"))
    };
    let resistor_width = Resistor::W as f64 / 1e3;

    // Miller capacitor in series with the nulling resistor
    let miller = device("XCC"); // top, bottom, model
    assert_eq!(miller[3], pdk::MIM, "{miller:?}");
    let inner = match (miller[1].as_str(), miller[2].as_str()) {
        ("out", inner) | (inner, "out") => inner,
        _ => panic!("XCC is not on out: {miller:?}"),
    };
    let nulling = device("XRZ"); // a, b, body, model
    assert!(nulling[4].ends_with("res_high_po"), "{nulling:?}");
    assert!(nulling[1..3].iter().any(|n| n == inner), "{nulling:?} {miller:?}");
    let touching = devices.values().filter(|f| f[1..].iter().any(|n| n == inner)).count();
    assert_eq!(touching, 2, "{inner} is on more than XCC and XRZ");
    assert_eq!(parameter(nulling, "w="), resistor_width);

    // aux Miller capacitor
    let aux = device("XCM");
    assert_eq!(aux[3], pdk::MIM, "{aux:?}");

    // filter from X to X_F
    let filter = device("XRF");
    assert!(filter[4].ends_with("res_xhigh_po"), "{filter:?}");
    let mut ends = [filter[1].as_str(), filter[2].as_str()];
    ends.sort();
    assert_eq!(ends, ["inn", "xf"], "{filter:?}");
    assert_eq!(parameter(filter, "w="), resistor_width);

    // clamp from Y to X: drain, gate, source
    let clamp = device("XCLAMP");
    assert_eq!(clamp[1..4], ["out", "out", "inn"], "{clamp:?}");
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn the_resistances_are_those_of_the_drawn_lengths() {
    let designs: [(&str, [&str; 4], &[&str]); 3] = [
        ("good", GOOD, &[]),
        ("make", MAKE_A1, &[]),
        ("small", GOOD, &["--main-area", "8um2"]),
    ];
    let mut nulling = Vec::new();
    for (name, values, extra) in designs {
        let out = scratch(&format!("resistors_{name}"));
        sized_with(values, extra, &real_tables(), &default_limits(), &out);
        let devices = netlist_devices(&fs::read_to_string(out.join("amp/amp_a1.spice")).unwrap());
        let predicted = figures(&out.join("amp/amp_a1.predicted"));
        // figure, kind and the printed step in kohm
        for (device, figure, kind, step) in [
            ("XRZ", "rz_kohm", ResistorKind::High, 0.01),
            ("XRF", "filter_kohm", ResistorKind::ExtraHigh, 0.1),
        ] {
            let fields = &devices[device];
            assert_eq!(fields[4], kind.model(), "{name}");
            let l = (parameter(fields, "l=") * 1e3).round() as pdk::Nm;
            let drawn = Resistor { kind, l }.resistance() * 1e-3;
            let written = predicted[figure];
            assert!(
                (written - drawn).abs() <= step / 2.0 + 1e-9,
                "{name}: {figure} {written}, {drawn} kohm drawn at {l} nm"
            );
        }
        nulling.push(predicted["rz_kohm"]);
        fs::remove_dir_all(&out).unwrap();
    }
    assert!(nulling[0] != nulling[1], "every design has the same nulling resistor");
}

// The nulling resistor puts its zero on the output pole where that pole is lowest.
#[test]
fn the_zero_sits_on_the_lowest_output_pole() {
    for (index, values) in [GOOD, MAKE_A1, ["a1", "1MHz", "10p", "30"]].into_iter().enumerate() {
        let out = scratch(&format!("zero_{index}"));
        sized(values, &out);
        let predicted = figures(&out.join("amp/amp_a1.predicted"));
        let (corner, pole) = CORNERS
            .iter()
            .map(|c| (*c, predicted[&format!("{c}.p2_mhz")]))
            .min_by(|a, b| a.1.total_cmp(&b.1))
            .unwrap();
        let zero = predicted[&format!("{corner}.zero_mhz")];
        assert!(
            (zero / pole - 1.0).abs() < 0.01,
            "{values:?} at {corner}: zero {zero} MHz, output pole {pole} MHz"
        );
        fs::remove_dir_all(&out).unwrap();
    }
}

// DENSITY LOOKUP
fn typical_pfet() -> raisize::sizing::tables::Table {
    let corners = raisize::limits::read_corners(&default_limits()).unwrap();
    let typical = corners.iter().find(|c| c.name == "tt").unwrap();
    let path = raisize::sizing::tables::table_path(&real_tables(), "tt", raisize::sizing::tables::Device::Pfet);
    raisize::sizing::tables::load(&path, typical, raisize::sizing::tables::Device::Pfet).unwrap()
}

#[test]
fn a_tabulated_density_gives_its_own_row() {
    let table = typical_pfet();
    let vds = table.corner.vdd / 2.0;
    let row = table.sweep(2, 1)[50]; // L = 1 um, |VDS| = VDD/2, VGS = 0.5 V
    let point = table.at_density(row.l, row.id_w, vds).unwrap();
    assert!((point.vgs - row.vgs).abs() < 1e-9 && (point.gm_id / row.gm_id - 1.0).abs() < 1e-9);

    // halfway in log ID/W between two steps lands between their VGS
    let next = table.sweep(2, 1)[51];
    let between = table.at_density(row.l, (row.id_w * next.id_w).sqrt(), vds).unwrap();
    assert!(between.vgs > row.vgs && between.vgs < next.vgs, "{between:?}");
}

#[test]
fn a_density_outside_the_sweep_or_garbled_is_refused() {
    let table = typical_pfet();
    let vds = table.corner.vdd / 2.0;
    let rows = table.sweep(2, 1);
    let top = rows[rows.len() - 1].id_w;
    assert!(table.at_density(1.0, top * 0.999, vds).is_ok());
    let above = table.at_density(1.0, top * 1.001, vds).unwrap_err().to_string();
    assert!(above.contains("VGS = VDD"), "{above}");
    assert!(table.at_density(1.0, rows[0].id_w * 0.5, vds).is_err());
    for density in [0.0, -1e-6, f64::NAN, f64::INFINITY] {
        assert!(table.at_density(1.0, density, vds).is_err(), "{density}");
    }
    let length = table.at_density(1.5, 1e-7, vds).unwrap_err().to_string();
    assert!(length.contains("not a tabulated length"), "{length}");
    let drain = table.at_density(1.0, 1e-7, 0.3).unwrap_err().to_string();
    assert!(drain.contains("not tabulated"), "{drain}");
}

#[test]
fn a_density_below_the_sweep_takes_the_weak_inversion_row() {
    let table = typical_pfet();
    let vds = table.corner.vdd / 2.0;
    let first = table.sweep(2, 1)[0];
    for density in [first.id_w * 0.5, first.id_w * 1e-3] {
        let point = table.at_density_or_weak(1.0, density, vds).unwrap();
        assert_eq!(
            (point.gm_id, point.cgg_w, point.vgs),
            (first.gm_id, first.cgg_w, first.vgs)
        );
    }
    let inside = (first.id_w * table.sweep(2, 1)[1].id_w).sqrt();
    assert_eq!(
        table.at_density_or_weak(1.0, inside, vds).unwrap(),
        table.at_density(1.0, inside, vds).unwrap()
    );
    for density in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
        assert!(table.at_density_or_weak(1.0, density, vds).is_err(), "{density}");
    }
    let length = table.at_density_or_weak(1.5, 1e-15, vds).unwrap_err().to_string();
    assert!(length.contains("not a tabulated length"), "{length}");
    let drain = table.at_density_or_weak(1.0, 1e-15, 0.3).unwrap_err().to_string();
    assert!(drain.contains("not tabulated"), "{drain}");
}

#[test]
fn the_large_size_coefficient_is_the_larger_pair() {
    let corners = raisize::limits::read_corners(&default_limits()).unwrap();
    let typical = corners.iter().find(|c| c.name == "tt").unwrap();
    let path = raisize::sizing::tables::mismatch_path(&real_tables(), "tt");
    let mismatch = raisize::sizing::tables::load_mismatch(&path, typical).unwrap();
    for device in raisize::sizing::tables::Device::ALL {
        let largest = mismatch
            .rows
            .iter()
            .filter(|r| r.device == device)
            .max_by(|a, b| (a.w * a.l).total_cmp(&(b.w * b.l)))
            .unwrap();
        assert_eq!(mismatch.a_vt_large(device).unwrap(), largest.a_vt);
        assert!((largest.w, largest.l) == (4.0, 4.0));
    }

    // rows in the other order give the same pick
    let mut reversed = mismatch.clone();
    reversed.rows.reverse();
    for device in raisize::sizing::tables::Device::ALL {
        assert_eq!(
            reversed.a_vt_large(device).unwrap(),
            mismatch.a_vt_large(device).unwrap()
        );
    }
}

#[test]
fn an_unmet_phase_margin_names_the_worst_corner() {
    // the two designs have their least margin at different corners
    let mut named = Vec::new();
    for (name, gbw, load) in [("wide", "6MHz", "300f"), ("loaded", "6MHz", "1p")] {
        let out = scratch(&format!("worst_{name}"));
        sized(["a3", gbw, load, "30"], &out);
        let predicted = figures(&out.join("amp/amp_a3.predicted"));
        let (corner, margin) = CORNERS
            .iter()
            .map(|c| (*c, predicted[&format!("{c}.phase_margin_deg")]))
            .min_by(|a, b| a.1.total_cmp(&b.1))
            .unwrap();
        let asked = format!("{:.1}", (margin + 0.5).clamp(30.0, 80.0));
        let message = refused(["a3", gbw, load, &asked], &["phase margin", corner], &out);
        assert!(message.contains(&format!("at {corner}:")), "{message}");
        named.push(corner);
        fs::remove_dir_all(&out).unwrap();
    }
    assert_ne!(
        named[0], named[1],
        "both designs have their worst corner at {}",
        named[0]
    );
}

// OFFSET SIZING
/// The `max` of a project row in signoff/schmitt.rows.toml.
fn row_max(name: &str) -> f64 {
    let text = fs::read_to_string(root().join("signoff/schmitt.rows.toml")).unwrap();
    let document: toml::Table = text.parse().unwrap();
    document["spec"]
        .as_array()
        .unwrap()
        .iter()
        .find(|row| row["name"].as_str() == Some(name))
        .and_then(|row| row["max"].as_float())
        .unwrap_or_else(|| panic!("no row {name} with a max"))
}

fn typical_mismatch() -> device_tables::Mismatch {
    let corners = raisize::limits::read_corners(&default_limits()).unwrap();
    let typical = corners.iter().find(|c| c.name == "tt").unwrap();
    device_tables::load_mismatch(&device_tables::mismatch_path(&real_tables(), "tt"), typical).unwrap()
}

#[test]
fn the_input_pair_is_the_smallest_that_meets_the_offset_row() {
    let a_p = typical_mismatch().a_vt_large(Device::Pfet).unwrap();
    let out = scratch("offset_a3");
    sized(with(0, "a3"), &out);
    let predicted = figures(&out.join("amp/amp_a3.predicted"));
    let limit = row_max("a3_offset");
    let sigma = predicted["tt.offset_sigma_mv"];
    assert!(sigma <= limit, "{sigma} mV predicted against the row's {limit} mV");

    // the pair alone, and the loads as the rest of the variance
    let (area, fingers) = (predicted["input_area_um2"], predicted["input_fingers"]);
    let pair = 2f64.sqrt() * a_p / area.sqrt();
    assert!(pair < sigma, "the pair alone gives {pair} mV, the total {sigma} mV");
    let loads = sigma.powi(2) - pair.powi(2);
    let fewer = 2f64.sqrt() * a_p / (area * (fingers - 1.0) / fingers).sqrt();
    assert!(
        (fewer.powi(2) + loads).sqrt() > limit,
        "{} fingers would still meet {limit} mV",
        fingers - 1.0
    );
    fs::remove_dir_all(&out).unwrap();
}

// The aux pair and its loads split the offset budget's 0.45 mV so that their area is least,
// and each is then rounded up to whole fingers of 80 um2. The rounding leaves either one a
// finger that it could lose, so the split is checked and not the smallest pair.
#[test]
fn the_aux_pair_and_loads_take_the_split_of_least_area() {
    let out = scratch("offset_a1");
    sized(GOOD, &out);
    let predicted = figures(&out.join("amp/amp_a1.predicted"));
    let sigma = predicted["tt.offset_sigma_mv"];
    let limit = row_max("a1_offset");
    assert!(
        sigma <= AUX_BUDGET_MV && sigma <= limit,
        "{sigma} mV predicted against {AUX_BUDGET_MV} mV and the row's {limit} mV"
    );

    // gm/ID of the loads over the pair's, at half the aux tail's 21 nA in a finger of 10/8 um
    let typical = real_corner_tables()
        .into_iter()
        .find(|c| c.corner.name == "tt")
        .unwrap();
    let vds = typical.corner.vdd / 2.0;
    let gm_id = |device| {
        typical
            .table(device)
            .at_density(8.0, 21e-9 / 2.0 / 10.0, vds)
            .unwrap()
            .gm_id
    };
    let ratio = gm_id(Device::Nfet) / gm_id(Device::Pfet);
    let pair_share = SQRT_2 * typical.mismatch.a_vt_large(Device::Pfet).unwrap();
    let load_share = ratio * SQRT_2 * typical.mismatch.a_vt_large(Device::Nfet).unwrap();

    let finger = 80.0;
    for (figure, share) in [("aux_area_um2", pair_share), ("aux_load_area_um2", load_share)] {
        let least = share * (pair_share + load_share) / AUX_BUDGET_MV.powi(2);
        let drawn = predicted[figure];
        assert!(
            drawn >= least && drawn < least + finger && drawn % finger == 0.0,
            "{figure}: {drawn} um2 drawn for {least} um2"
        );
    }
    let pair = pair_share / predicted["aux_area_um2"].sqrt();
    let loads = load_share / predicted["aux_load_area_um2"].sqrt();
    assert!(pair < sigma, "the pair alone gives {pair} mV, the total {sigma} mV");
    assert!(
        (pair.hypot(loads) - sigma).abs() <= 5e-5 + 1e-9,
        "{} mV from the drawn areas, {sigma} mV written",
        pair.hypot(loads)
    );
    fs::remove_dir_all(&out).unwrap();
}

#[test]
fn the_loads_keep_their_share_up_to_half_the_variance() {
    // 2 (10 mV um)^2 / (1 mV)^2 is 200 um2 for the pair alone
    let alone = pair_area(10.0, 1e-3, 0.0);
    assert!((alone - 200.0).abs() < 1e-9, "{alone}");
    let under = pair_area(10.0, 1e-3, 1e-3 * 0.499f64.sqrt());
    assert!((under - 200.0 / 0.501).abs() < 1e-6, "{under}");
    let over = pair_area(10.0, 1e-3, 1e-3 * 0.501f64.sqrt());
    assert!((over - 200.0).abs() < 1e-9, "{over}");
}

// NULLING RANGE
#[test]
fn a_main_pair_short_of_five_sigma_names_the_corner() {
    let out = scratch("nulling");
    let stderr = refused_area("5um2", &["the main pair of 5 um2 a device needs more area"], &out);
    let (corner, range, sigmas) = short_corner(&stderr);
    assert!(
        CORNERS.contains(&corner.as_str()),
        "'{corner}' is not a corner: {stderr}"
    );
    assert!(range < sigmas, "{stderr}");
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&out).unwrap();

    // three fingers and the default six
    for (area, fingers) in [("8um2", 3.0), ("15um2", 6.0)] {
        let out = scratch(&format!("nulling_{area}"));
        sized_area(area, &out);
        let predicted = figures(&out.join("amp/amp_a1.predicted"));
        assert_eq!(predicted["input_fingers"], fingers, "{area}");
        for corner in CORNERS {
            let range = predicted[&format!("{corner}.null_range_mv")];
            let sigma = predicted[&format!("{corner}.main_sigma_mv")];
            assert!(
                range >= 5.0 * sigma,
                "{area} at {corner}: {range} mV against {sigma} mV"
            );
        }
        fs::remove_dir_all(&out).unwrap();
    }
}

// The mismatch of a corner scaled by 1.6 alone leaves its range short of five sigma, so with
// the other corner at 2.0 both fall short and the check has to pick the shorter one.
#[test]
fn the_nulling_check_names_the_shortest_corner_in_either_order() {
    let work = scratch("nulling_order");
    let reversed = reversed_limits(&work);
    let out = work.join("out");
    fs::create_dir_all(&out).unwrap();
    let short = |name: &str, changes: &[(&str, f64)], limits: &Path| -> String {
        let tables = work.join(name);
        if !tables.is_dir() {
            copy_tables(&tables);
            for (corner, factor) in changes {
                scale_column(&tables, corner, MISMATCH, A_VT, *factor);
            }
        }
        let stderr = refused_on(GOOD, &tables, limits, &["needs more area"], &out);
        let (corner, range, sigmas) = short_corner(&stderr);
        assert!(range < sigmas, "{stderr}");
        corner
    };

    // tt leads the limits file and fs_cold ends it
    for limits in [default_limits(), reversed.clone()] {
        assert_eq!(short("tt_alone", &[("tt", 1.6)], &limits), "tt");
        assert_eq!(short("fs_cold_alone", &[("fs_cold", 1.6)], &limits), "fs_cold");
        assert_eq!(short("tt_short", &[("tt", 2.0), ("fs_cold", 1.6)], &limits), "tt");
        assert_eq!(
            short("fs_cold_short", &[("tt", 1.6), ("fs_cold", 2.0)], &limits),
            "fs_cold"
        );
    }

    // no mismatch table
    let tables = work.join("tt_alone");
    fs::remove_file(tables.join("fs_cold").join(MISMATCH)).unwrap();
    refused_on(GOOD, &tables, &default_limits(), &["fs_cold/mismatch.csv"], &out);
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}

// COMPENSATION
#[test]
fn the_miller_capacitor_stays_between_its_smallest_and_largest_side() {
    let largest = compensation(20.001e-12, 1e6).unwrap();
    assert_eq!((largest.w, largest.l), (100_000, 100_000));
    let error = compensation(20.01e-12, 1e6).unwrap_err().to_string();
    assert!(
        error.contains("20.01 pF") && error.contains("above the largest capacitor of 20 pF"),
        "{error}"
    );
    assert_eq!(compensation(8.01e-15, 100e6).unwrap().w, 2000);
    let error = compensation(7.99e-15, 100e6).unwrap_err().to_string();
    assert!(error.contains("below the smallest capacitor of 8 fF"), "{error}");

    // 1.854 pF at 2 fF/um2 is a side of 30.4467 um, floored to the 5 nm grid
    assert_eq!(compensation(1.854e-12, 6e6).unwrap().w, 30_445);
}

// INPUT CAPACITANCE
#[test]
fn the_input_capacitance_is_written_in_femtofarads() {
    let tables = real_corner_tables();
    // half the tail, a finger's width and the length: 15 units of 0.5 uA on A1's main pair of
    // 5/0.5 um fingers, and 8 units on A3's pair of 10/1 um fingers
    for (role, current, finger, length) in [("a1", 3.75e-6, 5.0, 0.5), ("a3", 2e-6, 10.0, 1.0)] {
        let out = scratch(&format!("input_cap_{role}"));
        sized(with(0, role), &out);
        let predicted = figures(&out.join(format!("amp/amp_{role}.predicted")));
        let width = predicted["input_fingers"] * finger;
        for corner in &tables {
            let name = &corner.corner.name;
            let point = corner
                .pfet
                .at_density(length, current / width, corner.corner.vdd / 2.0)
                .unwrap();
            let expected = point.cgg_w * width * 1e15;
            let written = predicted[&format!("{name}.input_cap_ff")];
            // printed to 0.1 fF
            assert!(
                (written - expected).abs() <= 0.05 + 1e-6 * expected,
                "{role} at {name}: {written} fF written, {expected} fF from the table"
            );
        }

        // gate capacitance per um2 of a device near threshold: below the 8 fF of strong inversion
        let per_area = predicted["tt.input_cap_ff"] / predicted["input_area_um2"];
        assert!(per_area > 1.0 && per_area < 8.5, "{role}: {per_area} fF/um2");
        fs::remove_dir_all(&out).unwrap();
    }
}

// TABLES WITHOUT THE TYPICAL CORNER
#[test]
fn tables_without_a_tt_corner_are_refused() {
    let work = scratch("no_tt");
    let out = work.join("out");
    fs::create_dir_all(&out).unwrap();
    let mut document: toml::Table = fs::read_to_string(default_limits()).unwrap().parse().unwrap();
    document["corner"]
        .as_array_mut()
        .unwrap()
        .retain(|corner| corner["name"].as_str() != Some("tt"));
    let limits = work.join("no_tt.limits.toml");
    fs::write(&limits, document.to_string()).unwrap();
    refused_on(GOOD, &real_tables(), &limits, &["no tt corner"], &out);
    assert!(tree(&out).is_empty());
    fs::remove_dir_all(&work).unwrap();
}
