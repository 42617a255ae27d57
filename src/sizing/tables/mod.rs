use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Result};

use crate::limits::Corner;
use crate::pdk::{NFET_LVT, PFET_LVT};

mod format;
mod mismatch;
mod sweep;

pub use format::{
    load, load_mismatch, parse_mismatch, parse_table, GENERATOR, MAKE_COMMAND, MISMATCH_COLUMNS, TABLE_COLUMNS,
};
pub use mismatch::{a_vt, spread, Mismatch, MismatchRow, MISMATCH_SIZES, PAIRS, SEED};
pub use sweep::{
    check_nominal, difference, make, summary, sweep_rows, Check, Options, Report, CHECK_COLUMNS, CHECK_GM_ID, CHECK_L,
    CHECK_TOLERANCE,
};

// GRID
pub const LENGTHS: [f64; 6] = [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]; // um
pub const WIDTH: f64 = 5.0; // um, ID/W is flat within 1% from here up
pub const VGS_STEP: f64 = 0.01; // V
pub const VDS_LOW: f64 = 0.1; // V
const VDS_MATCH: f64 = 1e-3; // V
const GRID_MATCH: f64 = 1e-6; // V or um
const LENGTH_MATCH: f64 = 1e-9; // relative

// DEVICES
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nfet,
    Pfet,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::Nfet, Device::Pfet];

    pub fn model(self) -> &'static str {
        match self {
            Device::Nfet => NFET_LVT,
            Device::Pfet => PFET_LVT,
        }
    }

    /// Model name without the library prefix, as the table files are named.
    pub fn name(self) -> &'static str {
        self.model().trim_start_matches("sky130_fd_pr__")
    }

    pub fn from_name(text: &str) -> Option<Device> {
        Device::ALL.into_iter().find(|d| d.name() == text)
    }

    /// Sign of the gate and drain voltages with source and bulk at 0.
    fn polarity(self) -> f64 {
        match self {
            Device::Nfet => 1.0,
            Device::Pfet => -1.0,
        }
    }

    fn parameter(self, name: &str) -> String {
        format!("@m.xm1.m{}[{name}]", self.model())
    }
}

// TABLE
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Row {
    pub l: f64,      // um
    pub vds: f64,    // V
    pub vgs: f64,    // V
    pub id_w: f64,   // A/um
    pub gm_id: f64,  // 1/V
    pub gds_id: f64, // 1/V
    pub ft: f64,     // Hz
    pub vt: f64,     // V
    pub cgg_w: f64,  // F/um
}

/// One device at one corner. The rows run over `lengths`, then over [`vds_values`], then over
/// VGS from 0 to VDD in 10 mV steps.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub corner: Corner,
    pub device: Device,
    pub width: f64, // um
    pub lengths: Vec<f64>,
    pub rows: Vec<Row>,
}

/// A lookup result: the bias and the figures at the asked gm/ID.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub ft: f64,
    pub vt: f64,
    pub cgg_w: f64,
}

/// VGS points from 0 to `vdd` in 10 mV steps.
pub fn vgs_points(vdd: f64) -> Result<usize> {
    let steps = (vdd / VGS_STEP).round();
    ensure!(
        vdd.is_finite() && vdd > 0.0 && (steps * VGS_STEP - vdd).abs() < GRID_MATCH,
        "VDD {vdd} V is not a whole number of {} mV steps",
        VGS_STEP * 1e3
    );
    Ok(steps as usize + 1)
}

/// The two tabulated |VDS|: 0.1 V and VDD/2.
pub fn vds_values(corner: &Corner) -> [f64; 2] {
    [VDS_LOW, corner.vdd / 2.0]
}

pub fn table_path(folder: &Path, corner: &str, device: Device) -> PathBuf {
    folder.join(corner).join(format!("{}.csv", device.name()))
}

pub fn mismatch_path(folder: &Path, corner: &str) -> PathBuf {
    folder.join(corner).join("mismatch.csv")
}

impl Table {
    /// The rows of one length and one |VDS|, by index.
    pub fn sweep(&self, length: usize, vds: usize) -> &[Row] {
        let points = self.rows.len() / (2 * self.lengths.len());
        let start = (length * 2 + vds) * points;
        &self.rows[start..start + points]
    }

    /// VGS and the other figures at (`l`, `gm_id`, `vds`), on the branch above the peak of gm/ID.
    /// Between tabulated lengths the figures are interpolated in log L.
    pub fn lookup(&self, l: f64, gm_id: f64, vds: f64) -> Result<Point> {
        let query = format!(
            "lookup at L = {l} um, gm/ID = {gm_id} /V, |VDS| = {vds} V in the {} {} table",
            self.corner.name,
            self.device.name()
        );
        let vds_index = self.vds_index(vds, &query)?;
        ensure!(gm_id.is_finite(), "{query}: gm/ID is not a number");

        let shortest = self.lengths[0];
        let longest = self.lengths[self.lengths.len() - 1];
        ensure!(l.is_finite(), "{query}: L is not a number");
        ensure!(
            l >= shortest * (1.0 - LENGTH_MATCH),
            "{query}: L is below the shortest tabulated length, {} um",
            decimal(shortest)
        );
        ensure!(
            l <= longest * (1.0 + LENGTH_MATCH),
            "{query}: L is above the longest tabulated length, {} um",
            decimal(longest)
        );

        let point = if let Some(index) = self.length_index(l) {
            self.at_length(index, vds_index, gm_id, &query)?
        } else {
            let upper = self.lengths.iter().position(|&t| t > l).unwrap();
            let below = self.at_length(upper - 1, vds_index, gm_id, &query)?;
            let above = self.at_length(upper, vds_index, gm_id, &query)?;
            let t = (l / self.lengths[upper - 1]).ln() / (self.lengths[upper] / self.lengths[upper - 1]).ln();
            blend(&below, &above, t)
        };
        finite(point, &query)
    }

    /// The figures of a device of tabulated length `l` that carries `id_w` amperes per um at
    /// |VDS| = `vds`, interpolated in log ID/W between the VGS steps that bracket it.
    pub fn at_density(&self, l: f64, id_w: f64, vds: f64) -> Result<Point> {
        self.density_lookup(l, id_w, vds, false)
    }

    /// As [`Table::at_density`], but a density below the one at VGS = 0 takes that row's figures:
    /// the device is then in weak inversion, where gm/ID and Cgg/W hardly move.
    pub fn at_density_or_weak(&self, l: f64, id_w: f64, vds: f64) -> Result<Point> {
        self.density_lookup(l, id_w, vds, true)
    }

    fn density_lookup(&self, l: f64, id_w: f64, vds: f64, weak_below: bool) -> Result<Point> {
        let query = format!(
            "{} uA/um at L = {l} um, |VDS| = {vds} V in the {} {} table",
            id_w * 1e6,
            self.corner.name,
            self.device.name()
        );
        ensure!(
            id_w.is_finite() && id_w > 0.0,
            "{query}: the density must be a positive number"
        );
        let vds_index = self.vds_index(vds, &query)?;
        let length = self
            .length_index(l)
            .ok_or_else(|| anyhow!("{query}: L is not a tabulated length"))?;
        let rows = self.sweep(length, vds_index);
        let last = &rows[rows.len() - 1];
        ensure!(
            id_w <= last.id_w,
            "{query}: above {:.4} uA/um, the density at VGS = VDD",
            last.id_w * 1e6
        );
        ensure!(
            weak_below || id_w >= rows[0].id_w,
            "{query}: below the density at VGS = 0"
        );
        let above = rows.iter().position(|r| r.id_w >= id_w).unwrap();
        let point = if above == 0 {
            point_of(&rows[0])
        } else {
            let (a, b) = (&rows[above - 1], &rows[above]);
            let t = (id_w / a.id_w).ln() / (b.id_w / a.id_w).ln();
            blend(&point_of(a), &point_of(b), t)
        };
        finite(point, &query)
    }

    fn vds_index(&self, vds: f64, query: &str) -> Result<usize> {
        let tabulated = vds_values(&self.corner);
        let Some(index) = tabulated.iter().position(|v| (v - vds).abs() <= VDS_MATCH) else {
            bail!(
                "{query}: |VDS| is not tabulated (the table has {} V and {} V)",
                decimal(tabulated[0]),
                decimal(tabulated[1])
            );
        };
        Ok(index)
    }

    fn length_index(&self, l: f64) -> Option<usize> {
        self.lengths.iter().position(|&t| (t - l).abs() <= LENGTH_MATCH * t)
    }

    fn at_length(&self, length: usize, vds: usize, gm_id: f64, query: &str) -> Result<Point> {
        let rows = self.sweep(length, vds);
        let l = decimal(self.lengths[length]);
        let peak = (0..rows.len()).fold(0, |best, k| if rows[k].gm_id > rows[best].gm_id { k } else { best });
        let last = &rows[rows.len() - 1];
        ensure!(
            gm_id <= rows[peak].gm_id,
            "{query}: gm/ID is above the peak of {:.4} /V at VGS = {} V for L = {l} um",
            rows[peak].gm_id,
            decimal(rows[peak].vgs)
        );
        ensure!(
            gm_id >= last.gm_id,
            "{query}: gm/ID is below {:.4} /V, its value at VGS = VDD = {} V for L = {l} um",
            last.gm_id,
            decimal(last.vgs)
        );

        // The last point is at or below the target, so the branch reaches it.
        let reached = (peak..rows.len()).find(|&k| rows[k].gm_id <= gm_id).unwrap();
        let mut point = if reached == peak {
            point_of(&rows[peak])
        } else {
            let (a, b) = (&rows[reached - 1], &rows[reached]);
            blend(&point_of(a), &point_of(b), (a.gm_id - gm_id) / (a.gm_id - b.gm_id))
        };
        point.gm_id = gm_id;
        Ok(point)
    }
}

/// Refuses a lookup result with a figure that is not a number, which a degenerate table can
/// give between two rows.
fn finite(point: Point, query: &str) -> Result<Point> {
    let figures = [
        ("VGS", point.vgs),
        ("ID/W", point.id_w),
        ("gm/ID", point.gm_id),
        ("gds/ID", point.gds_id),
        ("fT", point.ft),
        ("VT", point.vt),
        ("Cgg/W", point.cgg_w),
    ];
    for (name, value) in figures {
        ensure!(
            value.is_finite(),
            "{query}: the table gives {name} = {value}, not a number"
        );
    }
    Ok(point)
}

fn point_of(row: &Row) -> Point {
    Point {
        vgs: row.vgs,
        id_w: row.id_w,
        gm_id: row.gm_id,
        gds_id: row.gds_id,
        ft: row.ft,
        vt: row.vt,
        cgg_w: row.cgg_w,
    }
}

fn blend(a: &Point, b: &Point, t: f64) -> Point {
    let mix = |x: f64, y: f64| x + (y - x) * t;
    Point {
        vgs: mix(a.vgs, b.vgs),
        id_w: mix(a.id_w, b.id_w),
        gm_id: mix(a.gm_id, b.gm_id),
        gds_id: mix(a.gds_id, b.gds_id),
        ft: mix(a.ft, b.ft),
        vt: mix(a.vt, b.vt),
        cgg_w: mix(a.cgg_w, b.cgg_w),
    }
}

/// A number with at most six decimals and no trailing zeros.
fn decimal(value: f64) -> String {
    crate::units::trimmed(value, 6)
}

// ALL CORNERS
#[derive(Clone, Debug)]
pub struct CornerTables {
    pub corner: Corner,
    pub nfet: Table,
    pub pfet: Table,
    pub mismatch: Mismatch,
}

impl CornerTables {
    pub fn table(&self, device: Device) -> &Table {
        match device {
            Device::Nfet => &self.nfet,
            Device::Pfet => &self.pfet,
        }
    }
}

/// The tables of every corner in `corners` from `folder` (build/tables).
pub fn load_all(folder: &Path, corners: &[Corner]) -> Result<Vec<CornerTables>> {
    if !folder.is_dir() {
        bail!("no tables at {}; `{MAKE_COMMAND}` makes them", folder.display());
    }
    corners
        .iter()
        .map(|corner| {
            let corner_folder = folder.join(&corner.name);
            if !corner_folder.is_dir() {
                bail!(
                    "no tables for the corner {} at {}; `{MAKE_COMMAND}` makes them",
                    corner.name,
                    corner_folder.display()
                );
            }
            Ok(CornerTables {
                corner: corner.clone(),
                nfet: load(&table_path(folder, &corner.name, Device::Nfet), corner, Device::Nfet)?,
                pfet: load(&table_path(folder, &corner.name, Device::Pfet), corner, Device::Pfet)?,
                mismatch: load_mismatch(&mismatch_path(folder, &corner.name), corner)?,
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn decimals_drop_trailing_zeros() {
        assert_eq!(decimal(0.35), "0.35");
        assert_eq!(decimal(7.0 * 0.01), "0.07");
        assert_eq!(decimal(-40.0), "-40");
        assert_eq!(decimal(100.0), "100");
        assert_eq!(decimal(1.32 / 2.0), "0.66");
        assert_eq!(decimal(-0.0), "0");
    }

    #[test]
    fn the_vgs_grid_must_end_at_vdd() {
        assert_eq!(vgs_points(1.2).unwrap(), 121);
        assert_eq!(vgs_points(1.08).unwrap(), 109);
        assert_eq!(vgs_points(1.32).unwrap(), 133);
        assert!(vgs_points(1.205).is_err());
    }
}
