use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

mod common;
use common::{figures, known_miss, within};

const CORNERS: [&str; 5] = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"];
const BAND: f64 = 0.3; // a bench figure against its prediction
const MARGIN_BAND: f64 = 10.0; // degrees

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn spec_folder() -> PathBuf {
    root().join("build/signoff/schmitt/spec")
}

fn predicted(role: &str) -> BTreeMap<String, f64> {
    figures(&root().join(format!("build/amp/amp_{role}.predicted")))
}

/// Splits a line of values.csv, whose fields may be quoted; None for an unclosed quote.
fn fields(line: &str) -> Option<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    for c in line.chars() {
        match c {
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(String::new()),
            _ => fields.last_mut().unwrap().push(c),
        }
    }
    (!quoted).then_some(fields)
}

/// The bench values of the sign-off run, by row and place, from spec/values.csv in `folder`. A
/// row with several values a place (every code, every seed) keeps them all.
fn bench_values(folder: &Path) -> BTreeMap<(String, String), Vec<f64>> {
    let path = folder.join("values.csv");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| {
        panic!(
            "cannot read {}: {e}; `signoff run signoff/schmitt.toml` makes it",
            path.display()
        )
    });
    let mut lines = text.lines();
    assert_eq!(
        lines.next(),
        Some("row,where,value,unit,netlist"),
        "{}: header",
        path.display()
    );
    let mut values = BTreeMap::new();
    for (index, line) in lines.enumerate() {
        let parsed = fields(line).filter(|f| f.len() == 5).and_then(|f| {
            let value = f[2].parse::<f64>().ok().filter(|v| v.is_finite())?;
            Some(((f[0].clone(), f[1].clone()), value))
        });
        let (key, value) = parsed.unwrap_or_else(|| panic!("{}:{}: unparsed line '{line}'", path.display(), index + 2));
        values.entry(key).or_insert_with(Vec::new).push(value);
    }
    values
}

/// The one value of `row` at `place`.
fn bench(values: &BTreeMap<(String, String), Vec<f64>>, row: &str, place: &str) -> f64 {
    match values.get(&(row.to_string(), place.to_string())).map(Vec::as_slice) {
        Some([value]) => *value,
        Some(many) => panic!("{} values of {row} at {place} in values.csv, not one", many.len()),
        None => panic!("no value of {row} at {place} in values.csv"),
    }
}

/// The corners where `judge` of `role`'s bench figure (row ROLE_ROW) and its prediction
/// (CORNER.FIGURE) gives a miss, each with the miss as `judge` words it.
fn corners_outside(role: &str, row: &str, figure: &str, judge: impl Fn(f64, f64) -> Option<String>) -> Vec<String> {
    let (values, predicted) = (bench_values(&spec_folder()), predicted(role));
    CORNERS
        .iter()
        .filter_map(|c| {
            let miss = judge(
                bench(&values, &format!("{role}_{row}"), c),
                predicted[&format!("{c}.{figure}")],
            );
            miss.map(|words| format!("{c} ({words})"))
        })
        .collect()
}

/// The corners where `role`'s bench GBW over the predicted one lies outside the band.
fn gbw_outside(role: &str) -> Vec<String> {
    corners_outside(role, "gbw", "gbw_mhz", |bench, predicted| {
        let ratio = bench / predicted;
        (!within(ratio, BAND)).then(|| format!("{ratio:.2}"))
    })
}

/// The corners where `role`'s bench phase margin lies more than the band from the predicted one.
fn margin_outside(role: &str) -> Vec<String> {
    corners_outside(role, "phase_margin", "phase_margin_deg", |bench, predicted| {
        let difference = bench - predicted;
        (difference.abs() > MARGIN_BAND).then(|| format!("{difference:+.1} deg"))
    })
}

// GBW
#[test]
fn a1_gbw_lands_within_30_percent_of_its_bench() {
    let outside = gbw_outside("a1");
    assert!(outside.is_empty(), "A1's bench GBW over the prediction: {outside:?}");
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a3_gbw_lands_within_30_percent_of_its_bench() {
    known_miss(
        &gbw_outside("a3"),
        "A3's bench GBW over the prediction lies outside 30% at",
    );
}

// PHASE MARGIN
#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a1_phase_margin_lands_within_10_degrees_of_its_bench() {
    known_miss(
        &margin_outside("a1"),
        "A1's bench margin less the prediction lies outside 10 degrees at",
    );
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a3_phase_margin_lands_within_10_degrees_of_its_bench() {
    known_miss(
        &margin_outside("a3"),
        "A3's bench margin less the prediction lies outside 10 degrees at",
    );
}

// OFFSET AND INPUT CAPACITANCE
#[test]
fn the_offset_sigma_lands_within_30_percent_of_40_seeds() {
    let values = bench_values(&spec_folder());
    for role in ["a1", "a3"] {
        let seeds = bench(&values, &format!("{role}_offset"), "tt, sigma of 40 samples");
        let ratio = seeds / predicted(role)["tt.offset_sigma_mv"];
        assert!(
            within(ratio, BAND),
            "{role}: 40 seeds give {ratio:.3} of the predicted sigma"
        );
    }
}

#[test]
fn a1_input_capacitance_lands_within_30_percent_of_its_bench() {
    let predicted = predicted("a1");
    for corner in CORNERS {
        let measured = logged("a1", corner, "input_cgg_ff");
        let ratio = measured / predicted[&format!("{corner}.input_cap_ff")];
        assert!(
            within(ratio, BAND),
            "{corner}: the bench's Cgg is {ratio:.3} of the prediction"
        );
    }
}

// THE VALUES FILE
fn values_case(name: &str, text: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("raisize-values-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("values.csv"), text).unwrap();
    folder
}

const HEADER: &str = "row,where,value,unit,netlist\n";

#[test]
fn the_values_file_reads_quoted_places() {
    let text =
        format!("{HEADER}a1_gbw,tt,5.35616,MHz,schematic\na1_offset,\"tt, sigma of 40 samples\",0.642,mV,schematic\n");
    let values = bench_values(&values_case("good", &text));
    assert_eq!(bench(&values, "a1_gbw", "tt"), 5.35616);
    assert_eq!(bench(&values, "a1_offset", "tt, sigma of 40 samples"), 0.642);
}

#[test]
#[should_panic(expected = ":2: unparsed line")]
fn a_garbled_value_is_refused() {
    bench_values(&values_case(
        "garbled",
        &format!("{HEADER}a1_gbw,tt,5.3.5,MHz,schematic\n"),
    ));
}

#[test]
#[should_panic(expected = ":3: unparsed line")]
fn a_short_or_open_quoted_line_is_refused() {
    let text = format!("{HEADER}a1_gbw,tt,5.35,MHz,schematic\na1_offset,\"tt, sigma,0.64,mV,schematic\n");
    bench_values(&values_case("open_quote", &text));
}

#[test]
#[should_panic(expected = ": header")]
fn a_values_file_of_another_form_is_refused() {
    bench_values(&values_case("header", "row,value\na1_gbw,5.35\n"));
}

#[test]
#[should_panic(expected = "no value of a1_gbw at ss_hot")]
fn a_missing_corner_is_refused() {
    let values = bench_values(&values_case(
        "corner",
        &format!("{HEADER}a1_gbw,tt,5.35616,MHz,schematic\n"),
    ));
    bench(&values, "a1_gbw", "ss_hot");
}

#[test]
#[should_panic(expected = "2 values of a1_gbw at tt in values.csv, not one")]
fn a_row_with_two_values_at_a_place_is_refused() {
    let text = format!("{HEADER}a1_gbw,tt,5.35616,MHz,schematic\na1_gbw,tt,5.1,MHz,layout\n");
    bench(&bench_values(&values_case("twice", &text)), "a1_gbw", "tt");
}

// LOOP MARGIN AGAINST THREE POLES
const CX_EXPLICIT: f64 = 386.5e-15; // F, the loop bench's capacitor at X
const THREE_POLE_BAND: f64 = 10.0; // degrees

/// Phase margin of wu / s with poles at `p2` and at 1 / (2 pi `r3` `cx`), all in Hz, ohms and
/// farads, and the crossover where the gain is one, found by bisection.
fn three_pole_margin(gbw: f64, p2: f64, r3: f64, cx: f64) -> (f64, f64) {
    let feedback = 1.0 / (2.0 * std::f64::consts::PI * r3 * cx);
    let gain = |f: f64| gbw / f / (1.0 + (f / p2).powi(2)).sqrt() / (1.0 + (f / feedback).powi(2)).sqrt();
    let (mut low, mut high) = (gbw * 1e-3, gbw);
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if gain(middle) > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let crossover = (low * high).sqrt();
    let margin = 90.0 - (crossover / p2).atan().to_degrees() - (crossover / feedback).atan().to_degrees();
    (crossover, margin)
}

/// The one value of `name` in the run log of `bench` at `corner` of the sign-off run.
fn logged(bench: &str, corner: &str, name: &str) -> f64 {
    let path = spec_folder().join(bench).join(corner).join("run.log");
    let log = fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let prefix = format!("{name} = ");
    let lines: Vec<&str> = log.lines().filter_map(|l| l.strip_prefix(prefix.as_str())).collect();
    let [text] = lines[..] else {
        panic!("{}: {} lines of {name}", path.display(), lines.len())
    };
    text.trim()
        .parse()
        .unwrap_or_else(|_| panic!("{}: {name} = '{text}'", path.display()))
}

#[test]
fn the_three_pole_margin_gives_the_plans_table() {
    // ss_hot and tt at 450 fF, and ss_hot with the 8 um2 ladder
    for (gbw, p2, r3, cx, margin) in [
        (29e6, 75e6, 6.0e3, 450e-15, 48.2),
        (36e6, 97e6, 5.0e3, 450e-15, 48.2),
        (29e6, 75e6, 6.0e3, 1030e-15, 34.3),
    ] {
        let (_, computed) = three_pole_margin(gbw, p2, r3, cx);
        assert!((computed - margin).abs() < 0.15, "{computed:.2} against {margin}");
    }
}

#[test]
fn a_doubled_capacitor_at_x_leaves_the_three_pole_band() {
    let (_, design) = three_pole_margin(12.6e6, 75.6e6, 4.962e3, 416e-15);
    let (_, doubled) = three_pole_margin(12.6e6, 75.6e6, 4.962e3, 832e-15);
    assert!(
        design - doubled > 2.0 * THREE_POLE_BAND / 3.0,
        "{design:.1} and {doubled:.1}"
    );
}

#[test]
fn the_loop_margin_lands_within_10_degrees_of_three_poles_at_tt() {
    let gbw = logged("a1_loop", "tt", "loop_gbw_mhz") * 1e6;
    let r3 = logged("a1_loop", "tt", "r3_kohm") * 1e3;
    let measured = logged("a1_loop", "tt", "loop_phase_margin_deg");
    let cx = CX_EXPLICIT + logged("a1", "tt", "input_cgg_ff") * 1e-15;
    let p2 = predicted("a1")["tt.p2_mhz"] * 1e6;
    let (crossover, margin) = three_pole_margin(gbw, p2, r3, cx);
    assert!(
        (measured - margin).abs() <= THREE_POLE_BAND,
        "the loop keeps {measured:.1} degrees at tt, three poles give {margin:.1} (crossover {:.2} MHz)",
        crossover * 1e-6
    );
}

#[test]
#[should_panic(expected = "cannot read")]
fn a_missing_run_log_is_refused() {
    logged("no_such_bench", "tt", "loop_gbw_mhz");
}

#[test]
#[should_panic(expected = "0 lines of no_such_figure")]
fn a_missing_figure_in_a_run_log_is_refused() {
    logged("a1_loop", "tt", "no_such_figure");
}
