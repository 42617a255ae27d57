use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};

use super::format::{load, load_mismatch};
use super::mismatch::{mismatch_deck, mismatch_rows, SEED};
use super::{
    decimal, mismatch_path, table_path, vgs_points, CornerTables, Device, Mismatch, Row, Table, LENGTHS, VDS_LOW,
    VGS_STEP, WIDTH,
};
use crate::limits::{self, Corner, Process};
use crate::ngspice::{self, Job, Kit, Measures};

// CHECK
pub const CHECK_L: f64 = 1.0; // um
pub const CHECK_GM_ID: f64 = 15.0; // 1/V
pub const CHECK_TOLERANCE: f64 = 0.01;
pub const CHECK_COLUMNS: &str = "corner,device,l [um],vds [V],vgs [V],gm/id table [1/V],gm/id op [1/V],\
                                 gm/id difference [%],id/w table [A/um],id/w op [A/um],id/w difference [%]";

// CHECK
/// gm/ID and ID/W of a lookup against an ngspice op of the device at the VGS found.
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub corner: String,
    pub device: Device,
    pub l: f64,
    pub vds: f64,
    pub vgs: f64,
    pub gm_id_table: f64,
    pub gm_id_op: f64,
    pub id_w_table: f64,
    pub id_w_op: f64,
}

/// Signed difference of the op value from the table value, relative to the table value.
pub fn difference(table: f64, op: f64) -> f64 {
    (op - table) / table.abs()
}

impl Check {
    pub fn figures(&self) -> [(&'static str, f64, f64); 2] {
        [
            ("gm/ID", self.gm_id_table, self.gm_id_op),
            ("ID/W", self.id_w_table, self.id_w_op),
        ]
    }

    /// Refuses a figure whose op value is more than 1% from the table value.
    pub fn verdict(&self) -> Result<()> {
        for (figure, table, op) in self.figures() {
            let offset = difference(table, op);
            ensure!(
                offset.abs() <= CHECK_TOLERANCE,
                "check of {} {}: {figure} is {table:.6e} from the table and {op:.6e} from the op, {:+.3}% apart \
                 ({}% allowed)",
                self.corner,
                self.device.name(),
                offset * 100.0,
                CHECK_TOLERANCE * 100.0
            );
        }
        Ok(())
    }

    fn csv(&self) -> String {
        format!(
            "{},{},{},{},{:.6},{:.6e},{:.6e},{:.4},{:.6e},{:.6e},{:.4}",
            self.corner,
            self.device.name(),
            decimal(self.l),
            decimal(self.vds),
            self.vgs,
            self.gm_id_table,
            self.gm_id_op,
            difference(self.gm_id_table, self.gm_id_op) * 100.0,
            self.id_w_table,
            self.id_w_op,
            difference(self.id_w_table, self.id_w_op) * 100.0
        )
    }
}

// DECKS
fn sweep_deck(kit: &Kit, corner: &Corner, device: Device, l: f64) -> String {
    let sign = device.polarity();
    let parameters = ["gm", "gds", "cgg", "vth", "id"];
    let saved: Vec<String> = parameters.iter().map(|p| device.parameter(p)).collect();
    let stop = sign * corner.vdd;
    let step = sign * VGS_STEP;

    let mut deck = format!(
        "* raisize tables: {} {} L={} um\n",
        corner.name,
        device.name(),
        decimal(l)
    );
    deck += &kit.header(corner, None);
    deck += "Vd d 0 0\nVg g 0 0\n";
    deck += &test_device(device, l);
    deck += ".control\n";
    writeln!(deck, "save {} v(g)", saved.join(" ")).unwrap();
    for (prefix, vds) in [("half", corner.vdd / 2.0), ("low", VDS_LOW)] {
        writeln!(deck, "alter vd dc = {}", sign * vds).unwrap();
        writeln!(deck, "dc vg 0 {stop} {step}").unwrap();
        deck += "let vgs = v(g)\n";
        for (parameter, vector) in parameters.iter().zip(&saved) {
            writeln!(deck, "let p_{parameter} = {vector}").unwrap();
        }
        deck += "let n = length(vgs)\nlet k = 0\nwhile k < n\n";
        for name in ["vgs"].iter().chain(&parameters) {
            let vector = if *name == "vgs" {
                "vgs".to_string()
            } else {
                format!("p_{name}")
            };
            writeln!(deck, "let v = {vector}[k]\necho \"{prefix}.{name} = $&v\"").unwrap();
        }
        deck += "let k = k + 1\nend\n";
    }
    deck += ".endc\n.end\n";
    deck
}

/// The one device that the sweeps and the check simulate, drain on d and gate on g.
fn test_device(device: Device, l: f64) -> String {
    format!(
        "xm1 d g 0 0 {} w={} l={} nf=1\n",
        device.model(),
        decimal(WIDTH),
        decimal(l)
    )
}

fn op_deck(kit: &Kit, corner: &Corner, device: Device, l: f64, vgs: f64, vds: f64) -> String {
    let sign = device.polarity();
    let mut deck = format!("* raisize tables: check {} {}\n", corner.name, device.name());
    deck += &kit.header(corner, None);
    writeln!(deck, "Vd d 0 {}", sign * vds).unwrap();
    writeln!(deck, "Vg g 0 {:.6}", sign * vgs).unwrap();
    deck += &test_device(device, l);
    deck += ".control\n";
    writeln!(deck, "save {} {}", device.parameter("gm"), device.parameter("id")).unwrap();
    deck += "op\n";
    writeln!(deck, "let v = {}\necho \"check.gm = $&v\"", device.parameter("gm")).unwrap();
    writeln!(deck, "let v = {}\necho \"check.id = $&v\"", device.parameter("id")).unwrap();
    deck += ".endc\n.end\n";
    deck
}

// RESULTS OF THE RUNS
/// The rows of one length from a sweep's log: the `low.*` lines at |VDS| = 0.1 V, then the
/// `half.*` lines at VDD/2.
pub fn sweep_rows(measures: &Measures, corner: &Corner, l: f64) -> Result<Vec<Row>> {
    let place = measures.folder().display();
    let points = vgs_points(corner.vdd)?;
    let mut rows = Vec::new();
    for (prefix, vds) in [("low", VDS_LOW), ("half", corner.vdd / 2.0)] {
        let read = |name: &str| measures.values(&format!("{prefix}.{name}"), points);
        let (vgs, gm, gds, cgg, vth, id) = (
            read("vgs")?,
            read("gm")?,
            read("gds")?,
            read("cgg")?,
            read("vth")?,
            read("id")?,
        );
        for k in 0..points {
            let grid = k as f64 * VGS_STEP;
            ensure!(
                (vgs[k].abs() - grid).abs() <= 1e-5,
                "{place}: {prefix}.vgs point {k} is {} V, off the grid value {} V",
                vgs[k],
                decimal(grid)
            );
            let current = id[k].abs();
            ensure!(current > 0.0, "{place}: {prefix}.id is 0 at VGS = {} V", decimal(grid));
            ensure!(
                cgg[k] > 0.0,
                "{place}: {prefix}.cgg is {} at VGS = {} V",
                cgg[k],
                decimal(grid)
            );
            rows.push(Row {
                l,
                vds,
                vgs: grid,
                id_w: current / WIDTH,
                gm_id: gm[k] / current,
                gds_id: gds[k] / current,
                ft: gm[k] / (2.0 * PI * cgg[k]),
                vt: vth[k].abs(),
                cgg_w: cgg[k] / WIDTH,
            });
        }
    }
    Ok(rows)
}

// STAGED FILES
/// Files written under temporary names and renamed together by `commit`. Dropped uncommitted,
/// it removes its temporary files and the folders it made.
#[derive(Default)]
struct Staging {
    files: Vec<(PathBuf, PathBuf)>,
    folders: Vec<PathBuf>,
    committed: bool,
}

impl Staging {
    fn stage(&mut self, target: &Path, text: &str) -> Result<PathBuf> {
        let folder = target.parent().unwrap_or(Path::new("."));
        let mut missing: Vec<&Path> = folder
            .ancestors()
            .take_while(|f| !f.as_os_str().is_empty() && !f.exists())
            .collect();
        missing.reverse();
        for path in missing {
            fs::create_dir(path).with_context(|| format!("cannot create the folder {}", path.display()))?;
            self.folders.push(path.to_path_buf());
        }
        let name = target.file_name().unwrap_or_default().to_string_lossy();
        let temporary = folder.join(format!(".{name}.{}.tmp", std::process::id()));
        fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
        self.files.push((temporary.clone(), target.to_path_buf()));
        Ok(temporary)
    }

    fn commit(mut self) -> Result<Vec<PathBuf>> {
        for (temporary, target) in &self.files {
            fs::rename(temporary, target).with_context(|| format!("cannot write {}", target.display()))?;
        }
        self.committed = true;
        Ok(self.files.iter().map(|(_, target)| target.clone()).collect())
    }
}

impl Drop for Staging {
    fn drop(&mut self) {
        if self.committed {
            return;
        }
        for (temporary, _) in &self.files {
            let _ = fs::remove_file(temporary);
        }
        for folder in self.folders.iter().rev() {
            let _ = fs::remove_dir(folder);
        }
    }
}

// COMMAND
pub struct Options {
    pub vdd: f64,
    pub limits: PathBuf,
    pub out: PathBuf,
    pub jobs: Option<usize>,
}

pub struct Report {
    pub corners: Vec<CornerTables>,
    pub checks: Vec<Check>,
    pub written: Vec<PathBuf>,
}

/// Refuses a nominal supply other than the vdd of the tt corners of the limits file.
pub fn check_nominal(corners: &[Corner], vdd: f64, origin: &Path) -> Result<()> {
    let nominal: Vec<&Corner> = corners.iter().filter(|c| c.process == Process::Tt).collect();
    ensure!(!nominal.is_empty(), "{} has no corner of process tt", origin.display());
    for corner in nominal {
        ensure!(
            (corner.vdd - vdd).abs() <= 1e-9,
            "the tt corner {} of {} is at {} V, not {} V",
            corner.name,
            origin.display(),
            corner.vdd,
            vdd
        );
    }
    Ok(())
}

/// Sweeps, tabulates and checks both devices at every corner of the limits file. The files go
/// to OUT/tables only once every run and every check has passed.
pub fn make(options: &Options) -> Result<Report> {
    let corners = limits::read_corners(&options.limits)?;
    check_nominal(&corners, options.vdd, &options.limits).with_context(|| format!("--vdd {}", options.vdd))?;
    for corner in &corners {
        vgs_points(corner.vdd).with_context(|| format!("{}: corner {}", options.limits.display(), corner.name))?;
    }
    let kit = Kit::locate()?;
    let runs = options.out.join("runs").join("tables");
    let folder = options.out.join("tables");

    // SWEEPS AND MISMATCH
    // The mismatch runs take longest, so they go first to keep the pool busy to the end.
    let mut jobs = Vec::new();
    for corner in &corners {
        for device in Device::ALL {
            jobs.push(Job {
                label: format!("{} {} mismatch", corner.name, device.name()),
                folder: runs.join(&corner.name).join(format!("mismatch_{}", device.name())),
                deck: mismatch_deck(&kit, corner, device),
            });
        }
    }
    for corner in &corners {
        for device in Device::ALL {
            for l in LENGTHS {
                jobs.push(Job {
                    label: format!("{} {} L={} um", corner.name, device.name(), decimal(l)),
                    folder: runs
                        .join(&corner.name)
                        .join(format!("{}_l{}", device.name(), decimal(l))),
                    deck: sweep_deck(&kit, corner, device, l),
                });
            }
        }
    }
    let measures = ngspice::run_all("tables", &jobs, options.jobs)?;
    let (mismatch_measures, sweep_measures) = measures.split_at(corners.len() * Device::ALL.len());

    // TABLES
    let mut staging = Staging::default();
    let mut tables = Vec::new();
    let mut sweeps = sweep_measures.iter();
    let mut mismatches = mismatch_measures.iter();
    for corner in &corners {
        let mut device_tables = Vec::new();
        for device in Device::ALL {
            let mut rows = Vec::new();
            for l in LENGTHS {
                rows.extend(sweep_rows(sweeps.next().unwrap(), corner, l)?);
            }
            let table = Table {
                corner: corner.clone(),
                device,
                width: WIDTH,
                lengths: LENGTHS.to_vec(),
                rows,
            };
            let staged = staging.stage(&table_path(&folder, &corner.name, device), &table.text())?;
            device_tables.push(load(&staged, corner, device)?);
        }

        let mut rows = Vec::new();
        for device in Device::ALL {
            rows.extend(mismatch_rows(mismatches.next().unwrap(), corner, device)?);
        }
        let mismatch = Mismatch {
            corner: corner.clone(),
            rows,
        };
        let staged = staging.stage(&mismatch_path(&folder, &corner.name), &mismatch.text())?;
        let mismatch = load_mismatch(&staged, corner)?;

        let corner_folder = folder.join(&corner.name);
        staging.stage(&corner_folder.join("corner.spice"), &kit.header(corner, None))?;
        staging.stage(
            &corner_folder.join("corner_mismatch.spice"),
            &kit.header(corner, Some(SEED)),
        )?;
        staging.stage(&corner_folder.join("mismatch.spice"), &mismatch.parameters()?)?;

        let pfet = device_tables.pop().unwrap();
        let nfet = device_tables.pop().unwrap();
        tables.push(CornerTables {
            corner: corner.clone(),
            nfet,
            pfet,
            mismatch,
        });
    }

    // SECOND SIMULATION
    let mut lookups = Vec::new();
    let mut check_jobs = Vec::new();
    for set in &tables {
        for device in Device::ALL {
            let vds = set.corner.vdd / 2.0;
            let point = set.table(device).lookup(CHECK_L, CHECK_GM_ID, vds)?;
            check_jobs.push(Job {
                label: format!("check {} {}", set.corner.name, device.name()),
                folder: runs.join(&set.corner.name).join(format!("check_{}", device.name())),
                deck: op_deck(&kit, &set.corner, device, CHECK_L, point.vgs, vds),
            });
            lookups.push((set.corner.name.clone(), device, vds, point));
        }
    }
    let op_measures = ngspice::run_all("tables", &check_jobs, options.jobs)?;
    let mut checks = Vec::new();
    for ((corner, device, vds, point), measures) in lookups.into_iter().zip(&op_measures) {
        let gm = measures.value("check.gm")?;
        let id = measures.value("check.id")?.abs();
        ensure!(id > 0.0, "{}: check.id is 0", measures.folder().display());
        checks.push(Check {
            corner,
            device,
            l: CHECK_L,
            vds,
            vgs: point.vgs,
            gm_id_table: point.gm_id,
            gm_id_op: gm / id,
            id_w_table: point.id_w,
            id_w_op: id / WIDTH,
        });
    }
    let failures: Vec<String> = checks
        .iter()
        .filter_map(|check| check.verdict().err().map(|e| e.to_string()))
        .collect();
    ensure!(
        failures.is_empty(),
        "{} of {} checks failed, so no table was written:\n  {}",
        failures.len(),
        checks.len(),
        failures.join("\n  ")
    );
    let mut text = format!("{CHECK_COLUMNS}\n");
    for check in &checks {
        text += &check.csv();
        text += "\n";
    }
    staging.stage(&folder.join("check.csv"), &text)?;

    let written = staging.commit()?;
    Ok(Report {
        corners: tables,
        checks,
        written,
    })
}

/// Lines for a designer: bias at gm/ID = 15 and 10 for L = 1 um, A_VT, and the second simulation.
pub fn summary(report: &Report) -> Result<String> {
    let mut text = format!("at L = {} um and |VDS| = VDD/2\n", decimal(CHECK_L));
    writeln!(
        text,
        "{:<8} {:<14} {:>13} {:>18} {:>13} {:>18} {:>12}",
        "corner",
        "device",
        "vgs at 15 [V]",
        "id/w at 15 [uA/um]",
        "vgs at 10 [V]",
        "id/w at 10 [uA/um]",
        "a_vt [mV um]"
    )
    .unwrap();
    for set in &report.corners {
        for device in Device::ALL {
            let vds = set.corner.vdd / 2.0;
            let table = set.table(device);
            let (strong, weak) = (table.lookup(CHECK_L, 10.0, vds)?, table.lookup(CHECK_L, 15.0, vds)?);
            writeln!(
                text,
                "{:<8} {:<14} {:>13.3} {:>18.3} {:>13.3} {:>18.3} {:>12.2}",
                set.corner.name,
                device.name(),
                weak.vgs,
                weak.id_w * 1e6,
                strong.vgs,
                strong.id_w * 1e6,
                set.mismatch.a_vt(device)?
            )
            .unwrap();
        }
    }

    writeln!(
        text,
        "\nsecond simulation: lookup at gm/ID = {CHECK_GM_ID}, L = {} um, |VDS| = VDD/2 against an op",
        decimal(CHECK_L)
    )
    .unwrap();
    for check in &report.checks {
        writeln!(
            text,
            "{:<8} {:<14} vgs {:.4} V  gm/id {:.3} / {:.3} ({:+.3}%)  id/w {:.4} / {:.4} uA/um ({:+.3}%)",
            check.corner,
            check.device.name(),
            check.vgs,
            check.gm_id_table,
            check.gm_id_op,
            difference(check.gm_id_table, check.gm_id_op) * 100.0,
            check.id_w_table * 1e6,
            check.id_w_op * 1e6,
            difference(check.id_w_table, check.id_w_op) * 100.0
        )
        .unwrap();
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(gm_id_op: f64, id_w_op: f64) -> Check {
        Check {
            corner: "tt".to_string(),
            device: Device::Nfet,
            l: 1.0,
            vds: 0.6,
            vgs: 0.45,
            gm_id_table: 15.0,
            gm_id_op,
            id_w_table: 2e-6,
            id_w_op,
        }
    }

    #[test]
    fn gm_id_within_one_percent_passes() {
        assert!(check(15.0 * 1.0099, 2e-6).verdict().is_ok());
        assert!(check(15.0 * 0.9901, 2e-6).verdict().is_ok());
    }

    #[test]
    fn gm_id_past_one_percent_fails_naming_the_figure() {
        for op in [15.0 * 1.0101, 15.0 * 0.9899] {
            let error = check(op, 2e-6).verdict().unwrap_err().to_string();
            assert!(error.contains("gm/ID") && error.contains("tt nfet_01v8_lvt"), "{error}");
            assert!(
                error.contains("1.500000e1") && error.contains(&format!("{op:.6e}")),
                "{error}"
            );
        }
    }

    #[test]
    fn id_w_within_one_percent_passes() {
        assert!(check(15.0, 2e-6 * 1.0099).verdict().is_ok());
        assert!(check(15.0, 2e-6 * 0.9901).verdict().is_ok());
    }

    #[test]
    fn id_w_past_one_percent_fails_naming_the_figure() {
        for op in [2e-6 * 1.0101, 2e-6 * 0.9899] {
            let error = check(15.0, op).verdict().unwrap_err().to_string();
            assert!(error.contains("ID/W") && !error.contains("gm/ID"), "{error}");
        }
    }

    #[test]
    fn the_difference_has_the_sign_of_op_minus_table() {
        assert!(difference(1.0, 1.005) > 0.0);
        assert!(difference(1.005, 1.0) < 0.0);
        assert!((difference(2.0, 2.02) - 0.01).abs() < 1e-12);
        assert!((difference(2.02, 2.0) + 0.02 / 2.02).abs() < 1e-12);
    }
}
