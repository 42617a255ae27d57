use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/study").join(name)
}

fn figures(log: &Path, count: &str) -> Output {
    Command::new(root().join("benches/study/figures"))
        .args([log.to_str().unwrap(), "tt", count])
        .output()
        .unwrap()
}

fn refused(log: &Path, count: &str, reason: &str) {
    let out = figures(log, count);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "{} was accepted", log.display());
    assert!(out.stdout.is_empty(), "{} printed figures", log.display());
    assert!(stderr.contains(reason), "{}: {stderr}", log.display());
}

#[test]
fn a_good_log_gives_every_figure_with_its_corner() {
    let out = figures(&case("good.txt"), "3");
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert_eq!(
        String::from_utf8_lossy(&out.stdout),
        "tt stack.vbias_mv 191.858\ntt reference.plain_error_lsb -0.574015\n\
         tt reference.matched_error_lsb -7.25449E-07\n"
    );
}

#[test]
fn a_missing_or_extra_figure_fails() {
    refused(&case("good.txt"), "4", "has 3 figures, not 4");
    refused(&case("good.txt"), "2", "has 3 figures, not 2");
    refused(&case("warning.txt"), "2", "checkvalid");
}

#[test]
fn an_ngspice_error_fails_even_with_every_figure() {
    refused(&case("error.txt"), "3", "RHS");
}

#[test]
fn an_unparsed_value_fails() {
    refused(&case("garbled.txt"), "3", "unparsed value: stack.vbias_mv = 1.2.3");
    refused(&case("nan.txt"), "3", "unparsed value: stack.vbias_mv = nan");
    refused(&case("empty.txt"), "3", "unparsed value");
}

#[test]
fn a_missing_log_fails() {
    refused(&case("no_such.txt"), "3", "cannot read");
}

#[test]
fn a_figure_name_with_digits_is_counted() {
    let out = figures(&case("digits.txt"), "3");
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert_eq!(
        String::from_utf8_lossy(&out.stdout),
        "tt probe.r3_kohm 4.97\ntt probe.p2_mhz 97.2\ntt a1.gbw_mhz 5.35616\n"
    );
}

#[test]
fn an_error_in_the_middle_of_a_line_fails() {
    refused(&case("error_mid.txt"), "3", "syntax error: unexpected");
}

#[test]
fn a_timestep_too_small_fails() {
    refused(&case("timestep.txt"), "3", "Timestep too small");
}

#[test]
fn a_singular_matrix_fails() {
    refused(&case("singular.txt"), "3", "singular matrix");
}
