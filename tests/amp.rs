use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use raisize::blocks::amp::{compensation, pair_area};

mod common;
use common::{figures, tree};

const CORNERS: [&str; 5] = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"];
const MIM_FARADS_PER_UM2: f64 = 2e-15;

// role, GBW, load, phase margin
const GOOD: [&str; 4] = ["a1", "6MHz", "300f", "60"];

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

fn amp(values: [&str; 4], tables: &Path, limits: &Path, out: &Path) -> Output {
    let [role, gbw, load, pm] = values;
    let paths = [tables, limits, out].map(|p| p.to_str().unwrap().to_string());
    Command::new(env!("CARGO_BIN_EXE_raisize"))
        .current_dir(root())
        .args(["amp", "--role", role, "--gbw", gbw, "--cl", load, "--pm", pm])
        .args(["--tables", &paths[0], "--limits", &paths[1], "--out", &paths[2]])
        .output()
        .unwrap()
}

/// Runs a sizing that must succeed on the real tables; gives its stderr.
fn sized(values: [&str; 4], out: &Path) -> String {
    let run = amp(values, &real_tables(), &default_limits(), out);
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(run.status.success(), "{values:?}: {stderr}");
    let cell = format!("amp_{}", values[0]);
    let expected = [".spice", ".predicted"].map(|kind| out.join("amp").join(format!("{cell}{kind}")));
    let listed: Vec<PathBuf> = String::from_utf8_lossy(&run.stdout)
        .lines()
        .map(PathBuf::from)
        .collect();
    assert_eq!(listed, expected, "{values:?}");
    assert!(expected.iter().all(|p| p.is_file()), "{values:?}");
    stderr
}

/// Runs a sizing that must be refused with every one of `words`, leaving `out` as it was.
fn refused_on(values: [&str; 4], tables: &Path, limits: &Path, words: &[&str], out: &Path) -> String {
    let before = tree(out);
    let run = amp(values, tables, limits, out);
    let stderr = String::from_utf8_lossy(&run.stderr).into_owned();
    assert!(!run.status.success(), "{values:?} succeeded");
    assert!(stderr.starts_with("raisize: error: "), "{values:?}: {stderr}");
    for word in words {
        assert!(
            stderr.contains(word),
            "{values:?}: the error does not hold '{word}': {stderr}"
        );
    }
    assert!(tree(out) == before, "{values:?} changed {}", out.display());
    stderr
}

fn refused(values: [&str; 4], words: &[&str], out: &Path) -> String {
    refused_on(values, &real_tables(), &default_limits(), words, out)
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
        ("high", ["a1", "100MHz", "10f", "80"]),
        ("high_a3", ["a3", "100MHz", "10f", "70"]),
    ] {
        let out = scratch(&format!("edge_{name}"));
        sized(values, &out);
        fs::remove_dir_all(&out).unwrap();
    }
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
        ["a1", "6MHz", "10p", "80"],
        ["a1", "100MHz", "10p", "30"],
        ["a3", "1MHz", "10p", "30"],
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
        let path = to.join(corner).join("pfet_01v8_lvt.csv");
        let mut text = String::new();
        for line in fs::read_to_string(&path).unwrap().lines() {
            let mut fields: Vec<String> = line.split(',').map(String::from).collect();
            if let Some(gm_id) = fields.get(4).and_then(|f| f.parse::<f64>().ok()) {
                fields[4] = format!("{:e}", gm_id * factor);
            }
            text += &fields.join(",");
            text += "\n";
        }
        fs::write(&path, text).unwrap();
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
    refused(["a1", "6MHz", "10p", "80"], &["cannot be met at"], &out);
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
// Each role gets designs whose least margin falls at different corners.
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
    for (role, corners) in named {
        let first = &corners[0];
        assert!(
            corners.iter().any(|c| c != first),
            "{role}: every design is least at {first}"
        );
    }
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
        let mut area = 0.0;
        for line in netlist.lines().filter(|l| l.starts_with('X') && !l.starts_with("XCC")) {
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
    for (name, gbw, load) in [("fast", "60MHz", "300f"), ("loaded", "6MHz", "1p")] {
        let out = scratch(&format!("worst_{name}"));
        sized(["a1", gbw, load, "30"], &out);
        let predicted = figures(&out.join("amp/amp_a1.predicted"));
        let (corner, margin) = CORNERS
            .iter()
            .map(|c| (*c, predicted[&format!("{c}.phase_margin_deg")]))
            .min_by(|a, b| a.1.total_cmp(&b.1))
            .unwrap();
        let asked = format!("{:.1}", (margin + 0.5).clamp(30.0, 80.0));
        let message = refused(["a1", gbw, load, &asked], &["phase margin", corner], &out);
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

fn typical_mismatch() -> raisize::sizing::tables::Mismatch {
    let corners = raisize::limits::read_corners(&default_limits()).unwrap();
    let typical = corners.iter().find(|c| c.name == "tt").unwrap();
    raisize::sizing::tables::load_mismatch(&raisize::sizing::tables::mismatch_path(&real_tables(), "tt"), typical)
        .unwrap()
}

#[test]
fn the_input_pair_is_the_smallest_that_meets_the_offset_row() {
    let a_p = typical_mismatch()
        .a_vt_large(raisize::sizing::tables::Device::Pfet)
        .unwrap();
    for role in ["a1", "a3"] {
        let out = scratch(&format!("offset_{role}"));
        sized(with(0, role), &out);
        let predicted = figures(&out.join(format!("amp/amp_{role}.predicted")));
        let limit = row_max(&format!("{role}_offset"));
        let sigma = predicted["tt.offset_sigma_mv"];
        assert!(
            sigma <= limit,
            "{role}: {sigma} mV predicted against the row's {limit} mV"
        );

        // the pair alone by hand, and the loads as the rest of the variance
        let (area, fingers) = (predicted["input_area_um2"], predicted["input_fingers"]);
        let pair = 2f64.sqrt() * a_p / area.sqrt();
        assert!(
            pair < sigma,
            "{role}: the pair alone gives {pair} mV, the total {sigma} mV"
        );
        let loads = sigma.powi(2) - pair.powi(2);
        let fewer = 2f64.sqrt() * a_p / (area * (fingers - 1.0) / fingers).sqrt();
        assert!(
            (fewer.powi(2) + loads).sqrt() > limit,
            "{role}: {} fingers would still meet {limit} mV",
            fingers - 1.0
        );
        fs::remove_dir_all(&out).unwrap();
    }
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
    let corners = raisize::limits::read_corners(&default_limits()).unwrap();
    let typical = corners.iter().find(|c| c.name == "tt").unwrap();
    let table = typical_pfet();
    // half the tail: 16 units of 0.5 uA for A1 and 8 for A3
    for (role, current) in [("a1", 4e-6), ("a3", 2e-6)] {
        let out = scratch(&format!("input_cap_{role}"));
        sized(with(0, role), &out);
        let predicted = figures(&out.join(format!("amp/amp_{role}.predicted")));
        let width = predicted["input_fingers"] * 10.0;
        let point = table.at_density(1.0, current / width, typical.vdd / 2.0).unwrap();
        let expected = point.cgg_w * width * 1e15;
        let written = predicted["tt.input_cap_ff"];
        assert!(
            (written - expected).abs() <= 1e-3 * expected,
            "{role}: {written} fF written, {expected} fF from the table"
        );

        // gate capacitance per um2 of a device near threshold: below the 8 fF of strong inversion
        let per_area = written / predicted["input_area_um2"];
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
