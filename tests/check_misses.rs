use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/misses").join(name)
}

/// A list of known misses holding `keys`, under the temporary folder.
fn list(name: &str, keys: &[&str]) -> PathBuf {
    let path = std::env::temp_dir().join(format!("raisize-misses-{}-{name}.txt", std::process::id()));
    let text: String = keys.iter().map(|k| format!("{k}    the reason\n")).collect();
    fs::write(&path, format!("# KEY    REASON\n\n{text}")).unwrap();
    path
}

fn check(log: &Path, list: &Path) -> Output {
    Command::new(root().join("tests/check_misses"))
        .args([log, list])
        .output()
        .unwrap()
}

fn failed(log: &Path, list: &Path) -> String {
    let out = check(log, list);
    assert!(
        !out.status.success(),
        "{} against {} passed",
        log.display(),
        list.display()
    );
    String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr)
}

const HALVED: &str = "a_halved_capacitor_lands_outside_30_percent";
const A3_GBW: &str = "a3_gbw_lands_within_30_percent_of_its_bench";
const A3_MARGIN: &str = "a3_phase_margin_lands_within_10_degrees_of_its_bench";
const NOW_MET: &str = "a_probe_that_now_meets_its_band";

#[test]
fn listed_cases_that_still_miss_pass_with_their_messages() {
    let out = check(&case("good.txt"), &case("list.txt"));
    let stdout = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{stdout}{}", String::from_utf8_lossy(&out.stderr));
    assert_eq!(
        stdout,
        format!(
            "{HALVED}: still missed; a halved Miller capacitor lands inside 30% at: ss_hot (1.193), fs_cold (1.295)\n\
             {A3_GBW}: still missed; A3's bench GBW over the prediction lies outside 30% at: tt (2.07), ss_hot (1.98)\n"
        )
    );
}

#[test]
fn a_listed_case_that_passes_fails_the_check() {
    let text = failed(
        &case("mixed.txt"),
        &list("now_met", &[HALVED, A3_GBW, A3_MARGIN, NOW_MET]),
    );
    assert!(text.contains(&format!("{NOW_MET}: passes now")), "{text}");
}

#[test]
fn a_case_that_fails_without_its_message_fails_the_check() {
    let text = failed(
        &case("mixed.txt"),
        &list("no_message", &[HALVED, A3_GBW, A3_MARGIN, NOW_MET]),
    );
    assert!(
        text.contains(&format!("{A3_MARGIN}: failed without its known-miss message")),
        "{text}"
    );
    assert!(text.contains(&format!("{HALVED}: still missed")), "{text}");
}

#[test]
fn an_ignored_case_off_the_list_fails_the_check() {
    let text = failed(&case("mixed.txt"), &case("list.txt"));
    assert!(
        text.contains(&format!("{A3_MARGIN}: ignored but not on the list")),
        "{text}"
    );
    assert!(
        text.contains(&format!("{NOW_MET}: ignored but not on the list")),
        "{text}"
    );
}

#[test]
fn a_listed_case_that_did_not_run_fails_the_check() {
    let text = failed(
        &case("good.txt"),
        &list("absent", &[HALVED, A3_GBW, "a_case_that_was_renamed"]),
    );
    assert!(text.contains("a_case_that_was_renamed: did not run"), "{text}");
}

#[test]
fn a_case_listed_twice_fails_the_check() {
    let text = failed(&case("good.txt"), &list("twice", &[HALVED, A3_GBW, HALVED]));
    assert!(text.contains(&format!("{HALVED}: listed twice")), "{text}");
}

#[test]
fn a_run_that_did_not_build_fails_the_check() {
    let text = failed(&case("unbuilt.txt"), &case("list.txt"));
    assert!(text.contains("holds no test result"), "{text}");
}

#[test]
fn a_missing_log_or_list_fails_the_check() {
    let text = failed(&case("no_such.txt"), &case("list.txt"));
    assert!(text.contains("cannot read") && text.contains("no_such.txt"), "{text}");
    let text = failed(&case("good.txt"), &case("no_list.txt"));
    assert!(text.contains("cannot read") && text.contains("no_list.txt"), "{text}");
}
