use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::GdsLibrary;
use lef21::LefLibrary;

use raisize::blocks::divider::DividerPair;

mod common;
use common::tree;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("raisize-cli-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn raisize(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_raisize")).args(args).output().unwrap()
}

fn files(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(folder)
        .map(|entries| {
            entries
                .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
                .collect()
        })
        .unwrap_or_default();
    names.sort();
    names
}

fn schmitt(iref: &str, bits: &str, folder: &Path) -> Output {
    raisize(&[
        "schmitt",
        "--iref",
        iref,
        "--bits",
        bits,
        "--out",
        folder.to_str().unwrap(),
    ])
}

fn written(iref: &str, bits: &str, folder: &Path) {
    let out = schmitt(iref, bits, folder);
    assert!(
        out.status.success(),
        "--iref {iref} --bits {bits}: {}",
        String::from_utf8_lossy(&out.stderr)
    );
}

/// Runs a refused command and checks that its error holds every one of `words` and that
/// nothing under `folder` changed.
fn refused(args: &[&str], words: &[&str], folder: &Path) -> String {
    let before = tree(folder);
    let out = raisize(args);
    let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
    assert!(!out.status.success(), "{args:?} succeeded");
    for word in words {
        assert!(
            stderr.contains(word),
            "{args:?}: the error does not hold '{word}': {stderr}"
        );
    }
    assert!(tree(folder) == before, "{args:?} changed {}", folder.display());
    stderr
}

fn fails_naming(args: &[&str], value: &str, folder: &Path) {
    refused(args, &[value], folder);
    assert!(files(&folder.join("schmitt")).is_empty(), "{args:?} left files behind");
}

fn iref_refused(value: &str, words: &[&str], folder: &Path) -> String {
    let option = format!("--iref {value}");
    let mut all = vec![option.as_str()];
    all.extend_from_slice(words);
    refused(
        &["schmitt", "--iref", value, "--out", folder.to_str().unwrap()],
        &all,
        folder,
    )
}

fn bits_refused(value: &str, words: &[&str], folder: &Path) -> String {
    let option = format!("--bits {value}");
    let mut all = vec![option.as_str()];
    all.extend_from_slice(words);
    refused(
        &["schmitt", "--bits", value, "--out", folder.to_str().unwrap()],
        &all,
        folder,
    )
}

/// Reads back the three views of mocdN and checks them against the cell of `bits` bits and
/// `iref` amperes.
fn check_views(folder: &Path, bits: u32, iref: f64) {
    let cell = DividerPair::new(bits, iref).unwrap().build().unwrap();
    let name = format!("mocd{bits}");
    let views = folder.join("schmitt");
    assert_eq!(
        files(&views),
        [format!("{name}.gds"), format!("{name}.lef"), format!("{name}.spice")]
    );
    let expected: Vec<&str> = cell.ports.iter().map(|p| cell.nets[p.net].as_str()).collect();

    // SPICE
    let netlist = fs::read_to_string(views.join(format!("{name}.spice"))).unwrap();
    let subckt: Vec<&str> = netlist
        .lines()
        .find_map(|l| l.strip_prefix(".subckt "))
        .unwrap_or_else(|| panic!("{name}.spice has no .subckt line"))
        .split_whitespace()
        .collect();
    assert_eq!(subckt[0], name);
    let ports = &subckt[1..];
    assert_eq!(ports, expected);
    for side in ["a", "b"] {
        for bit in 0..bits {
            assert!(
                ports.contains(&format!("{side}{bit}").as_str()),
                "{side}{bit} is missing"
            );
            assert!(
                ports.contains(&format!("{side}{bit}_n").as_str()),
                "{side}{bit}_n is missing"
            );
        }
        assert!(
            !ports.contains(&format!("{side}{bits}").as_str()),
            "{side}{bits} is extra"
        );
    }
    let devices = netlist.lines().filter(|l| l.starts_with('X')).count();
    assert_eq!(devices, cell.devices.len());
    assert!(netlist.ends_with(&format!(".ends {name}\n")));

    // GDS
    let library = GdsLibrary::from_bytes(fs::read(views.join(format!("{name}.gds"))).unwrap()).unwrap();
    assert_eq!(library.structs.len(), 1);
    assert_eq!(library.structs[0].name, name);

    // LEF
    let abstract_view = LefLibrary::open(views.join(format!("{name}.lef"))).unwrap();
    assert_eq!(abstract_view.macros.len(), 1);
    let lef_macro = &abstract_view.macros[0];
    assert_eq!(lef_macro.name, name);
    let mut pins: Vec<&str> = lef_macro.pins.iter().map(|p| p.name.as_str()).collect();
    let mut expected = expected;
    pins.sort();
    expected.sort();
    assert_eq!(pins, expected);
}

#[test]
fn writes_the_divider_views() {
    let folder = scratch("good");
    let out = raisize(&[
        "schmitt",
        "--iref",
        "10u",
        "--bits",
        "3",
        "--out",
        folder.to_str().unwrap(),
    ]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert_eq!(
        files(&folder.join("schmitt")),
        ["mocd3.gds", "mocd3.lef", "mocd3.spice"]
    );
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert_eq!(stdout.lines().count(), 3, "{stdout}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn bad_values_are_refused_by_name() {
    let folder = scratch("bad");
    let out = folder.to_str().unwrap();
    fails_naming(&["schmitt", "--bits", "three", "--out", out], "--bits three", &folder);
    fails_naming(&["schmitt", "--iref", "-1u", "--out", out], "--iref -1u", &folder);
    fails_naming(&["schmitt", "--iref", "10q", "--out", out], "--iref 10q", &folder);
    fails_naming(&["schmitt", "--iref", "10uF", "--out", out], "--iref 10uF", &folder);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn an_unwritable_folder_is_refused_by_name() {
    let folder = scratch("unwritable");
    let blocker = folder.join("plain_file");
    fs::write(&blocker, "not a folder").unwrap();
    let out = raisize(&["schmitt", "--out", blocker.to_str().unwrap()]);
    assert!(!out.status.success());
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(stderr.contains(blocker.to_str().unwrap()), "{stderr}");
    fs::remove_dir_all(&folder).unwrap();
}

// REPLACING THE FOLDER
#[test]
fn a_folder_in_place_of_a_view_is_refused_and_nothing_changes() {
    let folder = scratch("view_folder");
    let views = folder.join("schmitt");
    written("10u", "3", &folder);
    fs::remove_file(views.join("mocd3.gds")).unwrap();
    fs::create_dir_all(views.join("mocd3.gds").join("occupied")).unwrap();
    fs::write(
        views.join("mocd3.gds").join("occupied").join("layout.gds"),
        "a designer's",
    )
    .unwrap();

    refused(
        &["schmitt", "--iref", "50u", "--out", folder.to_str().unwrap()],
        &["mocd3.gds", "is not a view"],
        &folder,
    );
    assert_eq!(files(&folder), ["schmitt"], "a staging folder was left behind");
    assert!(views.join("mocd3.gds").join("occupied").join("layout.gds").is_file());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_file_of_another_kind_is_refused_by_name() {
    let folder = scratch("notes");
    let views = folder.join("schmitt");
    written("10u", "3", &folder);
    fs::write(views.join("notes.txt"), "sized for the slow corner\n").unwrap();
    refused(
        &["schmitt", "--iref", "50u", "--out", folder.to_str().unwrap()],
        &["notes.txt"],
        &folder,
    );
    assert_eq!(files(&folder), ["schmitt"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_file_in_place_of_the_folder_is_refused() {
    let folder = scratch("folder_file");
    fs::write(folder.join("schmitt"), "not a folder").unwrap();
    refused(
        &["schmitt", "--out", folder.to_str().unwrap()],
        &["schmitt", "not a folder"],
        &folder,
    );
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_new_bit_count_leaves_only_its_own_views() {
    let folder = scratch("rebits");
    written("10u", "3", &folder);
    written("10u", "4", &folder);
    assert_eq!(files(&folder), ["schmitt"]);
    check_views(&folder, 4, 10e-6);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_new_current_replaces_the_views() {
    let folder = scratch("recurrent");
    let views = folder.join("schmitt");
    written("10u", "3", &folder);
    let earlier = fs::read(views.join("mocd3.spice")).unwrap();
    written("50u", "3", &folder);
    assert_ne!(
        fs::read(views.join("mocd3.spice")).unwrap(),
        earlier,
        "the netlist was not rewritten"
    );
    assert_eq!(files(&folder), ["schmitt"]);
    check_views(&folder, 3, 50e-6);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_refused_value_leaves_the_earlier_views() {
    let folder = scratch("kept");
    written("10u", "3", &folder);
    let before = tree(&folder);
    assert_eq!(before.len(), 4);
    iref_refused("0.5u", &["1 uA to 100 uA"], &folder);
    bits_refused("7", &["1 to 6 bits"], &folder);
    bits_refused("03", &["plainly"], &folder);
    assert_eq!(tree(&folder), before);
    fs::remove_dir_all(&folder).unwrap();
}

// LIMITS
#[test]
fn currents_just_past_the_limits_are_refused() {
    let folder = scratch("iref_past");
    iref_refused(
        "0.99u",
        &["the dividers are drawn for 1 uA to 100 uA, not 990 nA"],
        &folder,
    );
    iref_refused(
        "100.01u",
        &["the dividers are drawn for 1 uA to 100 uA, not 100.01 uA"],
        &folder,
    );
    iref_refused("100.01uA", &["not 100.01 uA"], &folder);
    iref_refused("0.9999999u", &["not 999.9999 nA"], &folder);
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn bit_counts_just_past_the_limits_are_refused() {
    let folder = scratch("bits_past");
    bits_refused("0", &["a divider has 1 to 6 bits, not 0"], &folder);
    bits_refused("7", &["a divider has 1 to 6 bits, not 7"], &folder);
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_edge_currents_are_written() {
    for (text, iref) in [("1u", 1e-6), ("100u", 100e-6)] {
        let folder = scratch(&format!("iref_edge_{text}"));
        written(text, "3", &folder);
        check_views(&folder, 3, iref);
        fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn the_edge_bit_counts_are_written() {
    for bits in [1, 6] {
        let folder = scratch(&format!("bits_edge_{bits}"));
        written("10u", &bits.to_string(), &folder);
        check_views(&folder, bits, 10e-6);
        fs::remove_dir_all(&folder).unwrap();
    }
}

// GARBLED VALUES
#[test]
fn garbled_currents_are_refused_by_name() {
    let folder = scratch("iref_garbled");
    iref_refused("1e400", &["'1e400' is out of range"], &folder);
    iref_refused("NaN", &["'NaN' is not a number"], &folder);
    iref_refused("inf", &["'inf' is not a number"], &folder);
    iref_refused("-inf", &["'-inf' is not a number"], &folder);
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn garbled_bit_counts_are_refused_by_name() {
    let folder = scratch("bits_garbled");
    for value in ["+3", "03", "3.5", "NaN", "inf", "", " 3", "-", "-03"] {
        bits_refused(
            value,
            &[&format!("'{value}' is not a whole number written plainly")],
            &folder,
        );
    }
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn whole_bit_counts_of_any_size_get_the_range() {
    let folder = scratch("bits_size");
    for value in ["-1", "99999999999", "4294967299", "123456789012345678901234567890"] {
        bits_refused(value, &[&format!("a divider has 1 to 6 bits, not {value}")], &folder);
    }
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn messages_print_no_rounding_noise() {
    let folder = scratch("noise");
    for (value, shown) in [
        ("0.1u", "100 nA"),
        ("0.3u", "300 nA"),
        ("101u", "101 uA"),
        ("1.1m", "1.1 mA"),
    ] {
        let stderr = iref_refused(value, &[&format!("not {shown}")], &folder);
        assert!(!stderr.contains("9999") && !stderr.contains("0000"), "{stderr}");
    }
    fs::remove_dir_all(&folder).unwrap();
}

// UNIT LENGTH
fn length_refused(value: &str, words: &[&str], folder: &Path) {
    let option = format!("--unit-length {value}");
    let mut all = vec![option.as_str()];
    all.extend_from_slice(words);
    refused(
        &["schmitt", "--unit-length", value, "--out", folder.to_str().unwrap()],
        &all,
        folder,
    );
}

#[test]
fn unit_lengths_just_past_the_limits_are_refused() {
    let folder = scratch("length_past");
    length_refused(
        "0.345u",
        &["the unit devices are 350 nm to 4 um long, not 345 nm"],
        &folder,
    );
    length_refused("4.005u", &["not 4.005 um"], &folder);
    length_refused("0.3499999u", &["not 349.9999 nm"], &folder);
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn garbled_or_off_grid_unit_lengths_are_refused() {
    let folder = scratch("length_garbled");
    length_refused("1.1", &["not 1.1 m"], &folder);
    length_refused("1.1uF", &["unknown suffix"], &folder);
    length_refused("long", &["'long' is not a number"], &folder);
    length_refused("1.102u", &["off the 5 nm grid"], &folder);
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_edge_unit_lengths_are_written_at_w_over_l_2() {
    for (text, l, w) in [("0.35u", "0.35", "0.7"), ("4um", "4", "8"), ("1.1u", "1.1", "2.2")] {
        let folder = scratch(&format!("length_edge_{l}"));
        let out = raisize(&["schmitt", "--unit-length", text, "--out", folder.to_str().unwrap()]);
        assert!(out.status.success(), "{text}: {}", String::from_utf8_lossy(&out.stderr));
        let netlist = fs::read_to_string(folder.join("schmitt/mocd3.spice")).unwrap();
        let units = netlist.lines().filter(|line| line.starts_with('X')).count();
        let sized = netlist
            .lines()
            .filter(|line| line.contains(&format!(" w={w} l={l} ")))
            .count();
        assert_eq!(sized, units, "{text}: not every device is {w}/{l} um:\n{netlist}");
        fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn the_default_unit_is_the_chosen_length() {
    let folder = scratch("length_default");
    written("10u", "3", &folder);
    let netlist = fs::read_to_string(folder.join("schmitt/mocd3.spice")).unwrap();
    assert!(
        netlist
            .lines()
            .filter(|l| l.starts_with('X'))
            .all(|l| l.contains(" w=2.2 l=1.1 ")),
        "{netlist}"
    );
    fs::remove_dir_all(&folder).unwrap();
}

// PREDICT
fn predict_refused(name: &str, args: &[&str], words: &[&str]) {
    let folder = scratch(name);
    let mut all = vec!["predict", "--out", folder.to_str().unwrap()];
    all.extend_from_slice(args);
    refused(&all, words, &folder);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn predict_refuses_an_unbuilt_study_and_bad_dividers() {
    let netlist = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/two_nfets.spice");
    let good = format!("old={netlist}");
    predict_refused(
        "predict_1",
        &["--study", "offset", "--divider", &good],
        &["--study offset", "only the epsilon study"],
    );
    predict_refused(
        "predict_2",
        &["--study", "epsilon", "--divider", netlist],
        &["not LABEL=PATH"],
    );
    predict_refused(
        "predict_3",
        &["--study", "epsilon", "--divider", "a b=x.spice"],
        &["not LABEL=PATH"],
    );
    predict_refused(
        "predict_4",
        &["--study", "epsilon", "--divider", "old="],
        &["not LABEL=PATH"],
    );
    predict_refused(
        "predict_5",
        &["--study", "epsilon", "--divider", "old=tests/cases/absent.spice"],
        &["no file tests/cases/absent.spice"],
    );
    predict_refused(
        "predict_6",
        &["--study", "epsilon", "--divider", &good, "--divider", &good],
        &["the label old is given twice"],
    );
    predict_refused(
        "predict_7",
        &["--study", "epsilon", "--divider", &good, "--jobs", "0"],
        &["--jobs 0"],
    );
    predict_refused("predict_8", &["--study", "epsilon"], &["--divider"]);
}

#[test]
fn predict_refuses_a_missing_amplifier() {
    let netlist = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/two_nfets.spice");
    let empty = scratch("predict_amp");
    predict_refused(
        "predict_9",
        &[
            "--study",
            "epsilon",
            "--divider",
            &format!("old={netlist}"),
            "--amp",
            empty.to_str().unwrap(),
        ],
        &["amp_a1.predicted", "raisize amp --role a1"],
    );
    fs::remove_dir_all(&empty).unwrap();
}

// TABLES
fn tables_refused(args: &[&str], value: &str, name: &str) {
    let folder = scratch(name);
    let limits = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/schmitt.limits.toml");
    let mut full = vec!["tables", "--limits", limits, "--out", folder.to_str().unwrap()];
    full.extend_from_slice(args);
    let out = raisize(&full);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "{args:?} succeeded");
    assert!(
        stderr.contains(value),
        "{args:?}: the error does not name {value}: {stderr}"
    );
    assert!(files(&folder).is_empty(), "{args:?} left {:?} behind", files(&folder));
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn tables_refuse_another_library() {
    tables_refused(&["--lib", "hvt", "--vdd", "1.2"], "--lib hvt", "lib_hvt");
}

#[test]
fn tables_refuse_a_supply_off_the_tt_corner() {
    tables_refused(&["--lib", "lvt", "--vdd", "1.5"], "--vdd 1.5", "vdd_off");
    let folder = scratch("vdd_numbers");
    let limits = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/schmitt.limits.toml");
    let out = raisize(&[
        "tables",
        "--lib",
        "lvt",
        "--vdd",
        "1.5V",
        "--limits",
        limits,
        "--out",
        folder.to_str().unwrap(),
    ]);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(stderr.contains("1.2 V") && stderr.contains("1.5 V"), "{stderr}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn tables_refuse_a_garbled_supply() {
    tables_refused(&["--lib", "lvt", "--vdd", "1.2q"], "--vdd 1.2q", "vdd_garbled");
    tables_refused(&["--lib", "lvt", "--vdd", "-1.2"], "--vdd -1.2", "vdd_negative");
}

#[test]
fn tables_refuse_a_bad_job_count() {
    tables_refused(
        &["--lib", "lvt", "--vdd", "1.2", "--jobs", "0"],
        "--jobs 0",
        "jobs_zero",
    );
}

#[test]
fn tables_refuse_a_missing_limits_file() {
    let folder = scratch("no_limits");
    let limits = folder.join("absent.limits.toml");
    let out = raisize(&[
        "tables",
        "--lib",
        "lvt",
        "--vdd",
        "1.2",
        "--limits",
        limits.to_str().unwrap(),
        "--out",
        folder.to_str().unwrap(),
    ]);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(
        !out.status.success() && stderr.contains(limits.to_str().unwrap()),
        "{stderr}"
    );
    assert!(files(&folder).is_empty());
    fs::remove_dir_all(&folder).unwrap();
}
