use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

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

fn fails_naming(args: &[&str], value: &str, folder: &Path) {
    let out = raisize(args);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "{args:?} succeeded");
    assert!(
        stderr.contains(value),
        "{args:?}: the error does not name {value}: {stderr}"
    );
    assert!(files(&folder.join("schmitt")).is_empty(), "{args:?} left files behind");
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
    fails_naming(&["schmitt", "--bits", "0", "--out", out], "--bits 0", &folder);
    fails_naming(&["schmitt", "--bits", "three", "--out", out], "--bits three", &folder);
    fails_naming(&["schmitt", "--bits", "7", "--out", out], "--bits 7", &folder);
    fails_naming(&["schmitt", "--iref", "-1u", "--out", out], "--iref -1u", &folder);
    fails_naming(&["schmitt", "--iref", "10q", "--out", out], "--iref 10q", &folder);
    fails_naming(&["schmitt", "--iref", "10uF", "--out", out], "--iref 10uF", &folder);
    fails_naming(&["schmitt", "--iref", "101u", "--out", out], "--iref 101u", &folder);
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

#[test]
fn a_failed_write_leaves_no_temporary_or_partial_file() {
    let folder = scratch("partial");
    let views = folder.join("schmitt");

    // A folder where the GDS should go makes its rename fail after the netlist was staged.
    fs::create_dir_all(views.join("mocd3.gds").join("occupied")).unwrap();
    let out = raisize(&["schmitt", "--out", folder.to_str().unwrap()]);
    assert!(!out.status.success());
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(stderr.contains("mocd3.gds"), "{stderr}");
    for name in files(&views) {
        assert!(!name.ends_with(".tmp"), "temporary file {name} left behind");
        if name != "mocd3.gds" {
            let text = fs::read_to_string(views.join(&name)).unwrap();
            assert!(
                text.ends_with(".ends mocd3\n") || text.ends_with("END LIBRARY \n"),
                "{name} is partial"
            );
        }
    }
    fs::remove_dir_all(&folder).unwrap();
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
