use std::fs;
use std::path::{Path, PathBuf};

use raisize::limits::{parse_corners, read_corners, Corner, Skew};
use raisize::ngspice::{self, Job, Measures};
use raisize::sizing::tables::{
    check_nominal, load, load_all, load_mismatch, mismatch_path, sweep_rows, table_path, vds_values, vgs_points,
    Device, Mismatch, MismatchRow, Row, Table, LENGTHS, MAKE_COMMAND, MISMATCH_SIZES, VDS_LOW, VGS_STEP, WIDTH,
};

const LIMITS: &str = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\n\
                      [[corner]]\nname = \"ss_hot\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 125\n\
                      res = \"high\"\ncap = \"high\"\n";

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("raisize-tables-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn corners() -> Vec<Corner> {
    parse_corners(LIMITS, "test limits").unwrap()
}

fn tt() -> Corner {
    corners().remove(0)
}

// ANALYTIC DEVICE
// An EKV-like device whose threshold, current scale and capacitance are linear in log L, so that
// an interpolation in log L is exact apart from the VGS grid.
const UT: f64 = 0.02585;
const SLOPE: f64 = 1.3;

fn threshold(l: f64, vds: f64) -> f64 {
    0.45 + 0.02 * l.ln() - 0.02 * vds
}

fn current_scale(l: f64) -> f64 {
    2e-6 * (1.0 - 0.1 * l.ln())
}

fn softplus(x: f64) -> f64 {
    x.exp().ln_1p()
}

fn logistic(x: f64) -> f64 {
    1.0 / (1.0 + (-x).exp())
}

fn overdrive(vgs: f64, l: f64, vds: f64) -> f64 {
    (vgs - threshold(l, vds)) / (2.0 * SLOPE * UT)
}

fn id_w(vgs: f64, l: f64, vds: f64) -> f64 {
    current_scale(l) * softplus(overdrive(vgs, l, vds)).powi(2) * (1.0 - (-vds / UT).exp())
}

fn gm_id_at(x: f64) -> f64 {
    logistic(x) / (SLOPE * UT * softplus(x))
}

fn cgg_w(l: f64) -> f64 {
    1e-15 * (1.0 + 0.5 * l.ln())
}

/// VGS at which the analytic gm/ID equals `target`, by bisection on the overdrive.
fn analytic_vgs(target: f64, l: f64, vds: f64) -> f64 {
    let (mut low, mut high) = (-30.0, 60.0);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if gm_id_at(middle) > target {
            low = middle;
        } else {
            high = middle;
        }
    }
    threshold(l, vds) + 2.0 * SLOPE * UT * 0.5 * (low + high)
}

fn synthetic(corner: &Corner, device: Device) -> Table {
    let points = vgs_points(corner.vdd).unwrap();
    let mut rows = Vec::new();
    for l in LENGTHS {
        for vds in vds_values(corner) {
            for k in 0..points {
                let vgs = k as f64 * VGS_STEP;
                let gm_id = gm_id_at(overdrive(vgs, l, vds));
                rows.push(Row {
                    l,
                    vds,
                    vgs,
                    id_w: id_w(vgs, l, vds),
                    gm_id,
                    gds_id: 0.05 + 0.01 * l.ln(),
                    ft: gm_id * id_w(vgs, l, vds) / (2.0 * std::f64::consts::PI * cgg_w(l)),
                    vt: threshold(l, vds),
                    cgg_w: cgg_w(l),
                });
            }
        }
    }
    Table {
        corner: corner.clone(),
        device,
        width: WIDTH,
        lengths: LENGTHS.to_vec(),
        rows,
    }
}

fn mismatch(corner: &Corner, small: f64, large: f64) -> Mismatch {
    let mut rows = Vec::new();
    for device in Device::ALL {
        for (&(w, l), a_vt) in MISMATCH_SIZES.iter().zip([small, large]) {
            rows.push(MismatchRow {
                device,
                w,
                l,
                pairs: 200,
                sigma_dvt: a_vt * std::f64::consts::SQRT_2 / (w * l).sqrt(),
                a_vt,
                sigma_dvgs: 0.9 * a_vt * std::f64::consts::SQRT_2 / (w * l).sqrt(),
                a_vgs: 0.9 * a_vt,
            });
        }
    }
    Mismatch {
        corner: corner.clone(),
        rows,
    }
}

/// Writes both tables and the mismatch of every corner under `folder`, as `raisize tables` does.
fn write_tables(folder: &Path, corners: &[Corner]) {
    for corner in corners {
        fs::create_dir_all(folder.join(&corner.name)).unwrap();
        for device in Device::ALL {
            fs::write(
                table_path(folder, &corner.name, device),
                synthetic(corner, device).text(),
            )
            .unwrap();
        }
        fs::write(mismatch_path(folder, &corner.name), mismatch(corner, 5.5, 5.0).text()).unwrap();
    }
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = scratch(name);
    let path = folder.join("nfet_01v8_lvt.csv");
    fs::write(&path, text).unwrap();
    path
}

fn load_error(name: &str, text: &str) -> String {
    let path = written(name, text);
    let error = format!("{:#}", load(&path, &tt(), Device::Nfet).unwrap_err());
    assert!(
        error.contains(path.to_str().unwrap()),
        "the error does not name the file: {error}"
    );
    fs::remove_dir_all(path.parent().unwrap()).unwrap();
    error
}

fn line_of(text: &str, start: &str) -> usize {
    text.lines().position(|line| line.starts_with(start)).unwrap() + 1
}

// WRITER AND LOADER
#[test]
fn a_written_table_loads_back() {
    let table = synthetic(&tt(), Device::Pfet);
    let path = written("round_trip", &table.text());
    let loaded = load(&path, &tt(), Device::Pfet).unwrap();
    assert_eq!(loaded.lengths, LENGTHS);
    assert_eq!(loaded.rows.len(), table.rows.len());
    for (a, b) in loaded.rows.iter().zip(&table.rows) {
        assert!((a.gm_id - b.gm_id).abs() <= 1e-6 * b.gm_id && (a.id_w - b.id_w).abs() <= 1e-6 * b.id_w);
        assert_eq!((a.l, a.vds), (b.l, b.vds));
    }
    fs::remove_dir_all(path.parent().unwrap()).unwrap();
}

#[test]
fn the_header_names_the_generator_corner_and_columns() {
    let text = synthetic(&corners()[1], Device::Pfet).text();
    for line in [
        "# generator: raisize tables",
        "# device: sky130_fd_pr__pfet_01v8_lvt",
        "# corner: ss_hot",
        "# process: ss",
        "# vdd [V]: 1.08",
        "# temp [C]: 125",
        "# res: high",
        "# cap: high",
        "# w [um]: 5",
        "# lengths [um]: 0.35 0.5 1 2 4 8",
        "# vds [V]: 0.1 0.54",
        "l [um],vds [V],vgs [V],id/w [A/um],gm/id [1/V],gds/id [1/V],ft [Hz],vt [V],cgg/w [F/um]",
    ] {
        assert!(text.lines().any(|l| l == line), "no line '{line}'");
    }
    assert!(text.contains("# magnitudes: "));
}

#[test]
fn a_garbled_value_is_refused_with_its_line() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let target = line_of(&text, "1,0.6,0.5,");
    let garbled: Vec<String> = text
        .lines()
        .enumerate()
        .map(|(i, line)| {
            if i + 1 == target {
                let mut fields: Vec<&str> = line.split(',').collect();
                fields[4] = "1.2.3";
                fields.join(",")
            } else {
                line.to_string()
            }
        })
        .collect();
    let error = load_error("garbled", &(garbled.join("\n") + "\n"));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("1.2.3"),
        "{error}"
    );
}

#[test]
fn a_value_that_is_not_finite_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let target = line_of(&text, "2,0.1,0.3,");
    let line = text.lines().nth(target - 1).unwrap();
    let mut fields: Vec<&str> = line.split(',').collect();
    fields[3] = "nan";
    let error = load_error("nan", &text.replace(line, &fields.join(",")));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("nan"),
        "{error}"
    );
}

#[test]
fn a_row_with_a_missing_field_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let target = line_of(&text, "4,0.6,0.7,");
    let line = text.lines().nth(target - 1).unwrap();
    let short = line.rsplit_once(',').unwrap().0;
    let error = load_error("missing_field", &text.replace(line, short));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("8 fields, expected 9"),
        "{error}"
    );
}

#[test]
fn a_table_cut_at_a_line_end_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let lines: Vec<&str> = text.lines().collect();
    let cut = lines[..lines.len() - 40].join("\n") + "\n";
    let error = load_error("cut_at_line", &cut);
    assert!(
        error.contains("the grid ends after") && error.contains(&format!(":{}:", lines.len() - 40)),
        "{error}"
    );

    let header_only = lines[..15].join("\n") + "\n";
    assert!(load_error("header_only", &header_only).contains("the grid ends after 0 of"));
}

#[test]
fn a_table_cut_inside_a_line_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let error = load_error("cut_mid_line", &text[..text.len() - 3]);
    assert!(error.contains("cut short"), "{error}");
    let error = load_error("cut_mid_row", &text[..text.len() / 2]);
    assert!(error.contains("cut short"), "{error}");
}

#[test]
fn a_missing_or_wrong_header_line_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let error = load_error("no_header", &text.replace("# nf: 1\n", ""));
    assert!(error.contains(":10:") && error.contains("# nf: ..."), "{error}");
    let error = load_error("wrong_columns", &text.replace("gm/id [1/V]", "gm/id [S/A]"));
    assert!(error.contains(":15:") && error.contains("column line"), "{error}");
    let error = load_error("wrong_generator", &text.replace("raisize tables", "a spreadsheet"));
    assert!(
        error.contains(":1:") && error.contains("not written by raisize tables"),
        "{error}"
    );
}

#[test]
fn a_table_of_another_device_is_refused() {
    let text = synthetic(&tt(), Device::Pfet).text();
    let error = load_error("wrong_device", &text);
    assert!(
        error.contains(":2:") && error.contains("sky130_fd_pr__pfet_01v8_lvt"),
        "{error}"
    );
}

#[test]
fn a_table_of_another_corner_is_refused() {
    let text = synthetic(&corners()[1], Device::Nfet).text();
    let error = load_error("wrong_corner", &text);
    assert!(
        error.contains(":3:") && error.contains("ss_hot") && error.contains("not tt"),
        "{error}"
    );

    // Same name, but the limits file has moved its supply since the table was made.
    let mut moved = tt();
    moved.vdd = 1.1;
    let text = synthetic(&moved, Device::Nfet).text();
    let error = load_error("moved_corner", &text);
    assert!(
        error.contains(":5:") && error.contains("1.1") && error.contains("1.2"),
        "{error}"
    );
}

#[test]
fn a_row_off_the_grid_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let target = line_of(&text, "0.5,0.1,0.2,");
    let error = load_error("off_grid", &text.replacen("0.5,0.1,0.2,", "0.5,0.1,0.25,", 1));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("vgs 0.2 V"),
        "{error}"
    );
}

// ALL CORNERS
#[test]
fn every_corner_loads_from_a_folder() {
    let folder = scratch("all");
    write_tables(&folder, &corners());
    let sets = load_all(&folder, &corners()).unwrap();
    assert_eq!(sets.len(), 2);
    assert_eq!(sets[1].corner.name, "ss_hot");
    assert_eq!(sets[1].table(Device::Pfet).device, Device::Pfet);
    assert_eq!(sets[0].mismatch.a_vt(Device::Nfet).unwrap(), 5.5);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_missing_corner_is_refused_by_name() {
    let folder = scratch("missing_corner");
    write_tables(&folder, &corners()[..1]);
    let error = format!("{:#}", load_all(&folder, &corners()).unwrap_err());
    assert!(
        error.contains("corner ss_hot") && error.contains(MAKE_COMMAND),
        "{error}"
    );
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_missing_file_is_refused_by_name() {
    let folder = scratch("missing_file");
    write_tables(&folder, &corners());
    let path = table_path(&folder, "ss_hot", Device::Pfet);
    fs::remove_file(&path).unwrap();
    let error = format!("{:#}", load_all(&folder, &corners()).unwrap_err());
    assert!(error.contains(path.to_str().unwrap()), "{error}");

    let path = mismatch_path(&folder, "tt");
    fs::remove_file(&path).unwrap();
    let error = format!("{:#}", load_all(&folder, &corners()).unwrap_err());
    assert!(error.contains(path.to_str().unwrap()), "{error}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_missing_table_folder_names_the_command_that_makes_it() {
    let folder = scratch("no_tables").join("tables");
    let error = format!("{:#}", load_all(&folder, &corners()).unwrap_err());
    assert!(
        error.contains("raisize tables --lib lvt --vdd 1.2") && error.contains(folder.to_str().unwrap()),
        "{error}"
    );
    fs::remove_dir_all(folder.parent().unwrap()).unwrap();
}

// LOOKUP
#[test]
fn an_interpolated_lookup_matches_the_analytic_device() {
    let table = synthetic(&tt(), Device::Nfet);
    for (l, gm_id, vds) in [(1.5, 15.0, 0.6), (0.7, 10.0, 0.1), (3.0, 20.0, 0.6), (1.0, 15.0, 0.6)] {
        let point = table.lookup(l, gm_id, vds).unwrap();
        let vgs = analytic_vgs(gm_id, l, vds);
        assert!((point.vgs - vgs).abs() < 1e-3, "L {l}: vgs {} against {vgs}", point.vgs);
        let current = id_w(vgs, l, vds);
        assert!(
            (point.id_w - current).abs() < 0.01 * current,
            "L {l}: id/w {} against {current}",
            point.id_w
        );
        assert!((point.vt - threshold(l, vds)).abs() < 1e-9);
        assert!((point.cgg_w - cgg_w(l)).abs() < 1e-6 * cgg_w(l));
        assert_eq!(point.gm_id, gm_id);
    }
}

#[test]
fn a_lookup_at_the_table_limits_is_answered() {
    let table = synthetic(&tt(), Device::Nfet);
    assert!(table.lookup(0.35, 15.0, 0.6).is_ok());
    assert!(table.lookup(8.0, 15.0, 0.6).is_ok());
    assert!(table.lookup(1.0, 15.0, 0.6005).is_ok());
    let sweep = table.sweep(2, 1);
    let peak = sweep.iter().map(|r| r.gm_id).fold(0.0, f64::max);
    let last = sweep[sweep.len() - 1].gm_id;
    assert!((table.lookup(1.0, peak, 0.6).unwrap().vgs - 0.0).abs() < 1e-12);
    assert!((table.lookup(1.0, last, 0.6).unwrap().vgs - 1.2).abs() < 1e-12);
}

fn lookup_error(l: f64, gm_id: f64, vds: f64) -> String {
    format!(
        "{:#}",
        synthetic(&tt(), Device::Nfet).lookup(l, gm_id, vds).unwrap_err()
    )
}

#[test]
fn a_length_outside_the_table_is_refused() {
    let error = lookup_error(0.349, 15.0, 0.6);
    assert!(
        error.contains("L = 0.349 um") && error.contains("shortest") && error.contains("0.35 um"),
        "{error}"
    );
    let error = lookup_error(8.01, 15.0, 0.6);
    assert!(
        error.contains("L = 8.01 um") && error.contains("longest") && error.contains("8 um"),
        "{error}"
    );
}

#[test]
fn a_gm_id_above_the_peak_is_refused() {
    let table = synthetic(&tt(), Device::Nfet);
    let sweep = table.sweep(2, 1);
    let peak = sweep.iter().map(|r| r.gm_id).fold(0.0, f64::max);
    let error = lookup_error(1.0, peak * 1.001, 0.6);
    assert!(
        error.contains("above the peak") && error.contains(&format!("{peak:.4}")),
        "{error}"
    );

    // Between two lengths the peak of either one bounds the query.
    let shorter = table.sweep(0, 1).iter().map(|r| r.gm_id).fold(0.0, f64::max);
    let longer = table.sweep(1, 1).iter().map(|r| r.gm_id).fold(0.0, f64::max);
    let error = lookup_error(0.4, shorter.min(longer) * 1.0001, 0.6);
    assert!(
        error.contains("above the peak") && error.contains("L = 0.4 um"),
        "{error}"
    );
}

#[test]
fn a_gm_id_below_the_value_at_vdd_is_refused() {
    let table = synthetic(&tt(), Device::Nfet);
    let sweep = table.sweep(2, 0);
    let last = sweep[sweep.len() - 1].gm_id;
    let error = lookup_error(1.0, last * 0.999, 0.1);
    assert!(
        error.contains("below") && error.contains(&format!("{last:.4}")) && error.contains("VGS = VDD = 1.2 V"),
        "{error}"
    );
}

#[test]
fn an_untabulated_vds_is_refused() {
    let error = lookup_error(1.0, 15.0, 0.3);
    assert!(
        error.contains("|VDS| = 0.3 V") && error.contains("0.1 V and 0.6 V"),
        "{error}"
    );
    assert!(lookup_error(1.0, 15.0, 0.602).contains("not tabulated"));
}

// MISMATCH
#[test]
fn the_mismatch_coefficient_is_the_larger_of_the_sizes() {
    assert_eq!(mismatch(&tt(), 6.0, 5.0).a_vt(Device::Nfet).unwrap(), 6.0);
    assert_eq!(mismatch(&tt(), 5.0, 6.0).a_vt(Device::Nfet).unwrap(), 6.0);
    assert_eq!(mismatch(&tt(), 9.0, 11.0).a_vt(Device::Pfet).unwrap(), 11.0);
}

#[test]
fn a_mismatch_table_loads_back_and_refuses_a_cut() {
    let folder = scratch("mismatch");
    let path = folder.join("mismatch.csv");
    let text = mismatch(&tt(), 6.0, 5.0).text();
    fs::write(&path, &text).unwrap();
    let loaded = load_mismatch(&path, &tt()).unwrap();
    assert_eq!(loaded.rows.len(), 4);
    assert_eq!(loaded.a_vt(Device::Pfet).unwrap(), 6.0);

    let lines: Vec<&str> = text.lines().collect();
    fs::write(&path, lines[..lines.len() - 1].join("\n") + "\n").unwrap();
    let error = format!("{:#}", load_mismatch(&path, &tt()).unwrap_err());
    assert!(
        error.contains("3 of 4 rows") && error.contains(path.to_str().unwrap()),
        "{error}"
    );

    fs::write(&path, &text).unwrap();
    let error = format!("{:#}", load_mismatch(&path, &corners()[1]).unwrap_err());
    assert!(error.contains("not ss_hot"), "{error}");
    fs::remove_dir_all(&folder).unwrap();
}

// LIMITS
fn limits_error(text: &str) -> String {
    format!("{:#}", parse_corners(text, "case.limits.toml").unwrap_err())
}

const GOOD_CORNER: &str = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n";

#[test]
fn the_limits_reader_ignores_specs_and_reads_skews() {
    let text = format!("kind = \"analog\"\nkit = \"sky130\"\n{LIMITS}[[spec]]\nname = \"area\"\nmax = 20000\n");
    let corners = parse_corners(&text, "case").unwrap();
    assert_eq!(corners.len(), 2);
    assert_eq!((corners[0].res, corners[1].cap), (Skew::Nominal, Skew::High));
}

#[test]
fn limits_without_corners_are_refused() {
    let error = limits_error("kind = \"analog\"\n[[spec]]\nname = \"area\"\n");
    assert!(
        error.contains("case.limits.toml") && error.contains("no [[corner]]"),
        "{error}"
    );
    assert!(limits_error("corner = []\n").contains("no [[corner]]"));
}

#[test]
fn a_corner_with_a_missing_field_is_refused() {
    for field in ["name", "process", "vdd", "temp"] {
        let text: String = GOOD_CORNER
            .lines()
            .filter(|line| !line.starts_with(&format!("{field} =")))
            .map(|line| format!("{line}\n"))
            .collect();
        let error = limits_error(&format!("{GOOD_CORNER}\n{text}"));
        assert!(
            error.contains("corner 2") && error.contains(&format!("no {field}")),
            "{error}"
        );
    }
}

#[test]
fn an_unknown_process_is_refused() {
    let error = limits_error(&GOOD_CORNER.replace("process = \"tt\"", "process = \"tx\""));
    assert!(
        error.contains("corner 1 (tt)") && error.contains("unknown process 'tx'"),
        "{error}"
    );
}

#[test]
fn a_res_or_cap_other_than_high_or_low_is_refused() {
    let error = limits_error(&format!("{GOOD_CORNER}res = \"nominal\"\n"));
    assert!(
        error.contains("corner 1 (tt)") && error.contains("res is \"nominal\""),
        "{error}"
    );
    let error = limits_error(&format!("{GOOD_CORNER}cap = 1\n"));
    assert!(error.contains("cap is 1"), "{error}");
}

#[test]
fn a_bad_supply_is_refused() {
    for vdd in ["nan", "inf", "-1.2", "0"] {
        let error = limits_error(&GOOD_CORNER.replace("vdd = 1.2", &format!("vdd = {vdd}")));
        assert!(
            error.contains("corner 1 (tt)") && error.contains("vdd"),
            "{vdd}: {error}"
        );
    }
    let error = limits_error(&GOOD_CORNER.replace("vdd = 1.2", "vdd = \"1.2\""));
    assert!(error.contains("vdd is not a number"), "{error}");
}

#[test]
fn duplicate_corner_names_are_refused() {
    let error = limits_error(&format!("{GOOD_CORNER}\n{}", GOOD_CORNER.replace("27", "125")));
    assert!(
        error.contains("corner 2 (tt)") && error.contains("earlier corner"),
        "{error}"
    );
}

#[test]
fn an_unknown_corner_field_is_refused() {
    let error = limits_error(&format!("{GOOD_CORNER}rez = \"high\"\n"));
    assert!(error.contains("unknown field rez"), "{error}");
}

#[test]
fn a_limits_file_is_named_in_its_errors() {
    let folder = scratch("limits");
    let path = folder.join("case.limits.toml");
    fs::write(&path, GOOD_CORNER.replace("process = \"tt\"", "process = \"xx\"")).unwrap();
    let error = format!("{:#}", read_corners(&path).unwrap_err());
    assert!(
        error.contains(path.to_str().unwrap()) && error.contains("xx"),
        "{error}"
    );
    let error = format!("{:#}", read_corners(&folder.join("absent.toml")).unwrap_err());
    assert!(error.contains("absent.toml"), "{error}");
    fs::remove_dir_all(&folder).unwrap();
}

// NGSPICE
// These two need ngspice on the path, and fail without it.
fn divider_deck(extra: &str) -> String {
    format!(
        "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet v = v(b)\n\
         echo \"mid.v = $&v\"\n{extra}.endc\n.end\n"
    )
}

#[test]
fn a_run_keeps_its_deck_start_up_file_and_log() {
    let folder = scratch("run").join("divider");
    let job = Job {
        label: "divider".to_string(),
        folder: folder.clone(),
        deck: divider_deck(""),
    };
    let measures = ngspice::run(&job).unwrap();
    assert_eq!(measures.value("mid.v").unwrap(), 0.5);
    assert_eq!(
        fs::read_to_string(folder.join(".spiceinit")).unwrap(),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    );
    assert!(folder.join("deck.sp").is_file() && folder.join("ngspice.log").is_file());
    fs::remove_dir_all(folder.parent().unwrap()).unwrap();
}

#[test]
fn a_run_whose_log_reports_an_error_fails() {
    let folder = scratch("run_error");
    let jobs: Vec<Job> = ["good", "bad"]
        .iter()
        .map(|name| Job {
            label: name.to_string(),
            folder: folder.join(name),
            deck: divider_deck(if *name == "bad" { "let w = v(nothere)\n" } else { "" }),
        })
        .collect();
    let error = format!("{:#}", ngspice::run_all("test", &jobs, Some(1)).unwrap_err());
    assert!(
        error.contains("1 of 2 runs failed") && error.contains(folder.join("bad").to_str().unwrap()),
        "{error}"
    );
    assert!(error.contains("ngspice.log line"), "{error}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn mismatch_parameters_carry_the_larger_size() {
    let text = mismatch(&tt(), 9.0, 11.0).parameters().unwrap();
    assert!(text.contains(".csparam a_vt_nfet = 11.0000\n"), "{text}");
    assert!(text.contains(".csparam a_vt_pfet = 11.0000\n"), "{text}");
    let text = mismatch(&tt(), 12.0, 10.0).parameters().unwrap();
    assert!(text.contains(".csparam a_vt_pfet = 12.0000\n"), "{text}");
}

// READ-BACK OF EVERY COLUMN
#[test]
fn a_known_row_reads_back_column_by_column() {
    let mut table = synthetic(&tt(), Device::Nfet);
    let index = table
        .rows
        .iter()
        .position(|r| r.l == 2.0 && r.vds == 0.6 && (r.vgs - 0.4).abs() < 1e-9)
        .unwrap();
    let known = Row {
        id_w: 1.234567e-6,
        gm_id: 2.345678e1,
        gds_id: 3.456789e-2,
        ft: 4.567891e9,
        vt: 5.678912e-1,
        cgg_w: 6.789123e-15,
        ..table.rows[index]
    };
    table.rows[index] = known;
    let path = written("known_row", &table.text());
    let loaded = load(&path, &tt(), Device::Nfet).unwrap();
    assert_eq!(loaded.rows[index], known);
    fs::remove_dir_all(path.parent().unwrap()).unwrap();
}

#[test]
fn columns_in_another_order_are_refused_by_the_column_line() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let swapped = text.replace("gds/id [1/V],ft [Hz]", "ft [Hz],gds/id [1/V]");
    assert_ne!(swapped, text);
    let error = load_error("swapped_columns", &swapped);
    assert!(error.contains(":15:") && error.contains("column line"), "{error}");
}

// GRID
#[test]
fn a_vds_off_the_grid_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let target = line_of(&text, "1,0.1,0.3,");
    let error = load_error("vds_off_grid", &text.replacen("1,0.1,0.3,", "1,0.11,0.3,", 1));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("vds 0.1 V") && error.contains("0.11"),
        "{error}"
    );
    let target = line_of(&text, "4,0.6,0.7,");
    let error = load_error("vds_swapped", &text.replacen("4,0.6,0.7,", "4,0.1,0.7,", 1));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("vds 0.6 V"),
        "{error}"
    );
}

/// A synthetic table over `lengths`, rows and header alike, as a writer that skipped the
/// order check would give it.
fn table_over(lengths: &[f64]) -> Table {
    let full = synthetic(&tt(), Device::Nfet);
    let points = full.rows.len() / (2 * LENGTHS.len());
    let mut rows = Vec::new();
    for &l in lengths {
        let source = LENGTHS.iter().position(|&t| t == l).unwrap();
        for vds in 0..2 {
            rows.extend_from_slice(full.sweep(source, vds));
        }
    }
    assert_eq!(rows.len(), lengths.len() * 2 * points);
    Table {
        lengths: lengths.to_vec(),
        rows,
        ..full
    }
}

#[test]
fn header_lengths_that_fall_or_repeat_are_refused() {
    for (name, lengths) in [
        ("falling", [0.35, 1.0, 0.5, 2.0, 4.0, 8.0]),
        ("repeated", [0.35, 0.5, 0.5, 2.0, 4.0, 8.0]),
    ] {
        let error = load_error(name, &table_over(&lengths).text());
        assert!(
            error.contains(":11:") && error.contains("positive and rising"),
            "{name}: {error}"
        );
    }
    let path = written("rising", &table_over(&[0.35, 1.0, 8.0]).text());
    assert_eq!(load(&path, &tt(), Device::Nfet).unwrap().lengths, [0.35, 1.0, 8.0]);
    fs::remove_dir_all(path.parent().unwrap()).unwrap();
}

#[test]
fn an_extra_row_is_refused_with_its_line() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let last = text.lines().last().unwrap();
    let lines = text.lines().count();
    let error = load_error("extra_row", &format!("{text}{last}\n"));
    assert!(
        error.contains(&format!(":{}:", lines + 1)) && error.contains("more rows than the grid"),
        "{error}"
    );
}

#[test]
fn a_row_with_a_field_too_many_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    let target = line_of(&text, "0.35,0.6,0.9,");
    let line = text.lines().nth(target - 1).unwrap();
    let error = load_error("extra_field", &text.replace(line, &format!("{line},1e-15")));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("10 fields, expected 9"),
        "{error}"
    );
}

#[test]
fn a_density_or_capacitance_that_is_not_positive_is_refused() {
    let text = synthetic(&tt(), Device::Nfet).text();
    for (name, column) in [("zero_density", 3), ("negative_cgg", 8)] {
        let target = line_of(&text, "2,0.6,0.5,");
        let line = text.lines().nth(target - 1).unwrap();
        let mut fields: Vec<&str> = line.split(',').collect();
        fields[column] = if column == 3 { "0" } else { "-1e-15" };
        let error = load_error(name, &text.replace(line, &fields.join(",")));
        assert!(
            error.contains(&format!(":{target}:")) && error.contains("not positive"),
            "{name}: {error}"
        );
    }
}

// LOOKUP AWAY FROM VGS = 0
const LEAK: f64 = 5e-12; // A/um, about the current at VGS = 0, so the peak of gm/ID lies above it

/// The analytic device with a drain leakage floor: gm/ID starts low at VGS = 0, peaks in weak
/// inversion and falls again.
fn leaky(corner: &Corner) -> Table {
    let mut table = synthetic(corner, Device::Nfet);
    for row in &mut table.rows {
        let current = id_w(row.vgs, row.l, row.vds);
        row.gm_id = current * gm_id_at(overdrive(row.vgs, row.l, row.vds)) / (current + LEAK);
        row.id_w = current + LEAK;
    }
    table
}

/// VGS above the peak where the leaky device's gm/ID equals `target`, by bisection.
fn leaky_vgs(target: f64, l: f64, vds: f64, from: f64) -> f64 {
    let gm_id = |vgs: f64| {
        let current = id_w(vgs, l, vds);
        current * gm_id_at(overdrive(vgs, l, vds)) / (current + LEAK)
    };
    let (mut low, mut high) = (from, 1.2);
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if gm_id(middle) > target {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

#[test]
fn a_peak_above_vgs_zero_is_searched_for() {
    let table = leaky(&tt());
    let sweep = table.sweep(2, 1);
    let peak = (0..sweep.len())
        .max_by(|&a, &b| sweep[a].gm_id.total_cmp(&sweep[b].gm_id))
        .unwrap();
    assert!(sweep[peak].vgs > 0.1, "the peak sits at {} V", sweep[peak].vgs);
    let at_zero = sweep[0].gm_id;

    // one target above the value at VGS = 0, and one below it
    for target in [(at_zero + sweep[peak].gm_id) / 2.0, at_zero * 0.8, 10.0] {
        let point = table.lookup(1.0, target, 0.6).unwrap();
        let vgs = leaky_vgs(target, 1.0, 0.6, sweep[peak].vgs);
        assert!(
            point.vgs > sweep[peak].vgs && (point.vgs - vgs).abs() < 2e-3,
            "gm/ID {target}: vgs {} against {vgs}",
            point.vgs
        );
    }
}

#[test]
fn the_lowest_tabulated_density_is_the_floor() {
    let table = synthetic(&tt(), Device::Nfet);
    let rows = table.sweep(2, 1);
    let point = table.at_density(1.0, rows[0].id_w, 0.6).unwrap();
    assert_eq!(point.vgs, 0.0);
    let error = format!("{:#}", table.at_density(1.0, rows[0].id_w * 0.999, 0.6).unwrap_err());
    assert!(error.contains("below the density at VGS = 0"), "{error}");
    let next = table
        .at_density(1.0, (rows[0].id_w * rows[1].id_w).sqrt(), 0.6)
        .unwrap();
    assert!(next.vgs > 0.0 && next.vgs < VGS_STEP, "{next:?}");
}

#[test]
fn a_lookup_that_comes_to_nan_is_refused_with_its_corner() {
    let slow = corners().remove(1);

    // a density between a zero row and the next one
    let mut table = synthetic(&slow, Device::Nfet);
    let first = table.rows.iter().position(|r| r.l == 1.0 && r.vds == VDS_LOW).unwrap();
    table.rows[first].id_w = 0.0;
    let error = format!(
        "{:#}",
        table
            .at_density(1.0, table.rows[first + 1].id_w / 2.0, VDS_LOW)
            .unwrap_err()
    );
    assert!(error.contains("ss_hot") && error.contains("not a number"), "{error}");

    // a capacitance that is not a number, between two lengths
    let mut table = synthetic(&slow, Device::Nfet);
    for row in table.rows.iter_mut().filter(|r| r.l == 2.0) {
        row.cgg_w = f64::NAN;
    }
    let vds = slow.vdd / 2.0;
    let error = format!("{:#}", table.lookup(1.5, 12.0, vds).unwrap_err());
    assert!(error.contains("ss_hot") && error.contains("not a number"), "{error}");
    assert!(table.lookup(0.7, 12.0, vds).is_ok());
}

// SUPPLY
#[test]
fn the_supply_must_be_the_tt_corner_supply() {
    let origin = Path::new("case.limits.toml");
    let corners = corners();
    for vdd in [1.2, 1.2 + 5e-10, 1.2 - 5e-10] {
        assert!(check_nominal(&corners, vdd, origin).is_ok(), "{vdd}");
    }
    for vdd in [1.2 + 2e-9, 1.2 - 2e-9, 1.21, 1.19, 1.249, 1.151, 1.26, 1.14] {
        let error = format!("{:#}", check_nominal(&corners, vdd, origin).unwrap_err());
        assert!(
            error.contains("tt corner tt") && error.contains("case.limits.toml") && error.contains("is at 1.2 V"),
            "{vdd}: {error}"
        );
    }
    let error = format!("{:#}", check_nominal(&corners[1..], 1.2, origin).unwrap_err());
    assert!(error.contains("no corner of process tt"), "{error}");
}

// SWEEP RESULTS
/// A log of one sweep: every figure of the low sweep is 1 plus its index, of the half sweep 1000
/// plus it, and the drain current doubles the figure.
fn sweep_log(corner: &Corner, first: &str, second: &str) -> String {
    let points = vgs_points(corner.vdd).unwrap();
    let mut log = String::from("Note: Compatibility modes selected: hs a\n");
    for (prefix, base) in [(first, 1.0), (second, 1000.0)] {
        for name in ["vgs", "gm", "gds", "cgg", "vth", "id"] {
            for k in 0..points {
                let value = match name {
                    "vgs" => k as f64 * VGS_STEP,
                    "id" => 2.0 * (base + k as f64),
                    _ => base + k as f64,
                };
                log += &format!("{prefix}.{name} = {value:e}\n");
            }
        }
    }
    log
}

#[test]
fn the_sweep_rows_carry_their_own_vds() {
    let corner = tt();
    let points = vgs_points(corner.vdd).unwrap();
    let measures = Measures::parse(
        Path::new("build/runs/tables/tt/nfet_01v8_lvt_l1"),
        &sweep_log(&corner, "low", "half"),
    );
    let rows = sweep_rows(&measures, &corner, 1.0).unwrap();
    assert_eq!(rows.len(), 2 * points);
    for (k, row) in rows.iter().enumerate() {
        let (vds, base) = if k < points { (VDS_LOW, 1.0) } else { (0.6, 1000.0) };
        let figure = base + (k % points) as f64;
        assert_eq!((row.l, row.vds), (1.0, vds), "row {k}");
        assert!((row.vgs - (k % points) as f64 * VGS_STEP).abs() < 1e-12, "row {k}");
        assert_eq!(row.id_w, 2.0 * figure / WIDTH, "row {k}");
        assert_eq!(row.gm_id, 0.5, "row {k}");
        assert_eq!(row.cgg_w, figure / WIDTH, "row {k}");
    }
    assert_eq!(rows[0].vt, 1.0);
    assert_eq!(rows[points].vt, 1000.0);
}

#[test]
fn a_sweep_log_without_its_low_or_half_lines_is_refused() {
    let corner = tt();
    let measures = Measures::parse(Path::new("run"), &sweep_log(&corner, "low", "other"));
    let error = format!("{:#}", sweep_rows(&measures, &corner, 1.0).unwrap_err());
    assert!(error.contains("half.vgs"), "{error}");
    let measures = Measures::parse(Path::new("run"), &sweep_log(&corner, "high", "half"));
    let error = format!("{:#}", sweep_rows(&measures, &corner, 1.0).unwrap_err());
    assert!(error.contains("low.vgs"), "{error}");
}

// MISMATCH FILE
fn mismatch_error(name: &str, text: &str) -> String {
    let folder = scratch(&format!("mismatch_{name}"));
    let path = folder.join("mismatch.csv");
    fs::write(&path, text).unwrap();
    let error = format!("{:#}", load_mismatch(&path, &tt()).unwrap_err());
    assert!(
        error.contains(path.to_str().unwrap()),
        "the error does not name the file: {error}"
    );
    fs::remove_dir_all(&folder).unwrap();
    error
}

/// The mismatch text with field `column` of its first row set to `value`.
fn first_row_with(column: usize, value: &str) -> (String, usize) {
    let text = mismatch(&tt(), 6.0, 5.0).text();
    let target = line_of(&text, "nfet_01v8_lvt,1,1,");
    let line = text.lines().nth(target - 1).unwrap();
    let mut fields: Vec<&str> = line.split(',').collect();
    fields[column] = value;
    (text.replace(line, &fields.join(",")), target)
}

#[test]
fn a_pair_count_below_two_is_refused() {
    for pairs in ["1", "0"] {
        let (text, target) = first_row_with(3, pairs);
        let error = mismatch_error(&format!("pairs_{pairs}"), &text);
        assert!(
            error.contains(&format!(":{target}:")) && error.contains(&format!("pairs '{pairs}'")),
            "{error}"
        );
    }
    let (text, _) = first_row_with(3, "2");
    let folder = scratch("mismatch_pairs_2");
    fs::write(folder.join("mismatch.csv"), text).unwrap();
    assert_eq!(
        load_mismatch(&folder.join("mismatch.csv"), &tt()).unwrap().rows[0].pairs,
        2
    );
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn an_empty_garbled_or_nan_mismatch_file_is_refused() {
    assert!(mismatch_error("empty", "").contains("the file is empty"));

    let text = mismatch(&tt(), 6.0, 5.0).text();
    let target = line_of(&text, "pfet_01v8_lvt,4,4,");
    let line = text.lines().nth(target - 1).unwrap();
    let error = mismatch_error("ten_fields", &text.replace(line, &format!("{line},1,2")));
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("10 fields, expected 8"),
        "{error}"
    );

    let (text, target) = first_row_with(5, "NaN");
    let error = mismatch_error("nan", &text);
    assert!(
        error.contains(&format!(":{target}:")) && error.contains("'NaN' is not a finite number"),
        "{error}"
    );
}
