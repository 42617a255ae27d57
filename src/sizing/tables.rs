use std::f64::consts::{PI, SQRT_2};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};

use crate::limits::{self, Corner, Process};
use crate::ngspice::{self, Job, Kit, Measures};
use crate::pdk::{NFET_LVT, PFET_LVT};

// GRID
pub const LENGTHS: [f64; 6] = [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]; // um
pub const WIDTH: f64 = 5.0; // um, ID/W is flat within 1% from here up
pub const VGS_STEP: f64 = 0.01; // V
pub const VDS_LOW: f64 = 0.1; // V
const VDS_MATCH: f64 = 1e-3; // V
const GRID_MATCH: f64 = 1e-6; // V or um
const LENGTH_MATCH: f64 = 1e-9; // relative

// MISMATCH
pub const SEED: u32 = 1;
pub const PAIRS: usize = 200;
pub const MISMATCH_SIZES: [(f64, f64); 2] = [(1.0, 1.0), (4.0, 4.0)]; // W and L in um
const CURRENT_PER_SQUARE: f64 = 1e-6; // A

// CHECK
pub const CHECK_L: f64 = 1.0; // um
pub const CHECK_GM_ID: f64 = 15.0; // 1/V
pub const CHECK_TOLERANCE: f64 = 0.01;

// FILE LAYOUT
pub const GENERATOR: &str = "raisize tables";
pub const MAKE_COMMAND: &str = "raisize tables --lib lvt --vdd 1.2";
pub const TABLE_COLUMNS: &str =
    "l [um],vds [V],vgs [V],id/w [A/um],gm/id [1/V],gds/id [1/V],ft [Hz],vt [V],cgg/w [F/um]";
pub const MISMATCH_COLUMNS: &str =
    "device,w [um],l [um],pairs,sigma dvt [mV],a_vt [mV um],sigma dvgs [mV],a_vgs [mV um]";
pub const CHECK_COLUMNS: &str = "corner,device,l [um],vds [V],vgs [V],gm/id table [1/V],gm/id op [1/V],\
                                 gm/id difference [%],id/w table [A/um],id/w op [A/um],id/w difference [%]";
const TABLE_KEYS: [&str; 14] = [
    "generator",
    "device",
    "corner",
    "process",
    "vdd [V]",
    "temp [C]",
    "res",
    "cap",
    "w [um]",
    "nf",
    "lengths [um]",
    "vds [V]",
    "vgs [V]",
    "magnitudes",
];
const MISMATCH_KEYS: [&str; 10] = [
    "generator",
    "corner",
    "process",
    "vdd [V]",
    "temp [C]",
    "res",
    "cap",
    "seed",
    "bias",
    "a_vt",
];
const MAGNITUDES: &str =
    "vgs, vds, id and vt are magnitudes, the pfet being swept with source and bulk at 0 and gate and drain negative";
const BIAS: &str = "diode-connected pairs at 1 uA per square, bulk at source";
const A_VT: &str = "sigma dvt / sqrt(2) * sqrt(w l) for one device, dvt from the vth of each device of a pair; \
                    a_vgs likewise from the |VGS| difference at the bias";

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

    pub fn text(&self) -> String {
        let mut text = preamble(
            &table_header(&self.corner, self.device, self.width, &self.lengths),
            TABLE_COLUMNS,
        );
        for row in &self.rows {
            writeln!(
                text,
                "{},{},{},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}",
                decimal(row.l),
                decimal(row.vds),
                decimal(row.vgs),
                row.id_w,
                row.gm_id,
                row.gds_id,
                row.ft,
                row.vt,
                row.cgg_w
            )
            .unwrap();
        }
        text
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
        ensure!(id_w >= rows[0].id_w, "{query}: below the density at VGS = 0");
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

fn corner_header(corner: &Corner) -> Vec<(&'static str, String)> {
    vec![
        ("corner", corner.name.clone()),
        ("process", corner.process.name().to_string()),
        ("vdd [V]", decimal(corner.vdd)),
        ("temp [C]", decimal(corner.temp)),
        ("res", corner.res.name().to_string()),
        ("cap", corner.cap.name().to_string()),
    ]
}

fn table_header(corner: &Corner, device: Device, width: f64, lengths: &[f64]) -> Vec<(&'static str, String)> {
    let vds = vds_values(corner);
    let mut header = vec![
        ("generator", GENERATOR.to_string()),
        ("device", device.model().to_string()),
    ];
    header.extend(corner_header(corner));
    header.extend([
        ("w [um]", decimal(width)),
        ("nf", "1".to_string()),
        (
            "lengths [um]",
            lengths.iter().map(|&l| decimal(l)).collect::<Vec<_>>().join(" "),
        ),
        ("vds [V]", format!("{} {}", decimal(vds[0]), decimal(vds[1]))),
        (
            "vgs [V]",
            format!("0 to {} in steps of {}", decimal(corner.vdd), decimal(VGS_STEP)),
        ),
        ("magnitudes", MAGNITUDES.to_string()),
    ]);
    header
}

/// A number with at most six decimals and no trailing zeros.
fn decimal(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

// READING
struct Layout<'a> {
    header: Vec<(usize, &'a str)>, // line number and value, one for each key
    rows: Vec<(usize, Vec<&'a str>)>,
    last_line: usize,
}

/// Splits a table file into its header values, checked against `keys`, and its rows of fields.
/// Header lines `# key: value`, then the column line, as `read_layout` expects them.
fn preamble(header: &[(&str, String)], columns: &str) -> String {
    let mut text = String::new();
    for (key, value) in header {
        writeln!(text, "# {key}: {value}").unwrap();
    }
    text + columns + "\n"
}

fn read_layout<'a>(path: &Path, text: &'a str, keys: &[&str], columns: &str) -> Result<Layout<'a>> {
    let place = path.display();
    let lines: Vec<&str> = text.lines().collect();
    ensure!(!lines.is_empty(), "{place}: the file is empty");
    ensure!(
        text.ends_with('\n'),
        "{place}:{}: the last line has no line end, so the file was cut short",
        lines.len()
    );

    let mut header = Vec::new();
    for (index, key) in keys.iter().enumerate() {
        let prefix = format!("# {key}: ");
        let Some(line) = lines.get(index) else {
            bail!(
                "{place}:{}: the file ends before the header line '# {key}: ...'",
                index + 1
            );
        };
        let Some(value) = line.strip_prefix(&prefix) else {
            bail!(
                "{place}:{}: expected the header line '# {key}: ...', found '{line}'",
                index + 1
            );
        };
        header.push((index + 1, value));
    }
    match lines.get(keys.len()) {
        Some(line) if *line == columns => {}
        Some(line) => bail!(
            "{place}:{}: expected the column line '{columns}', found '{line}'",
            keys.len() + 1
        ),
        None => bail!("{place}:{}: the file ends before the column line", keys.len() + 1),
    }

    let width = columns.split(',').count();
    let mut rows = Vec::new();
    for (index, line) in lines.iter().enumerate().skip(keys.len() + 1) {
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(
            fields.len() == width,
            "{place}:{}: {} fields, expected {width}",
            index + 1,
            fields.len()
        );
        rows.push((index + 1, fields));
    }
    Ok(Layout {
        header,
        rows,
        last_line: lines.len(),
    })
}

fn number(path: &Path, line: usize, column: &str, text: &str) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{}:{line}: {column} '{text}' is not a finite number", path.display()),
    }
}

fn check_header_line(path: &Path, line: usize, key: &str, found: &str, corner: &Corner, expected: &str) -> Result<()> {
    match key {
        "generator" if found != expected => bail!(
            "{}:{line}: the file was not written by {GENERATOR} (generator '{found}')",
            path.display()
        ),
        "corner" if found != expected => bail!(
            "{}:{line}: the table is for the corner {found}, not {}",
            path.display(),
            corner.name
        ),
        _ if found != expected => bail!(
            "{}:{line}: {key} is '{found}', but the corner {} of the limits file gives '{expected}'",
            path.display(),
            corner.name
        ),
        _ => Ok(()),
    }
}

/// The table of `device` at `corner` in the file at `path`, refused unless it is whole and made for them.
pub fn load(path: &Path, corner: &Corner, device: Device) -> Result<Table> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read the table {}", path.display()))?;
    parse_table(path, &text, corner, device)
}

pub fn parse_table(path: &Path, text: &str, corner: &Corner, device: Device) -> Result<Table> {
    let place = path.display();
    let layout = read_layout(path, text, &TABLE_KEYS, TABLE_COLUMNS)?;

    // HEADER
    let expected = table_header(corner, device, WIDTH, &LENGTHS);
    let mut width = 0.0;
    let mut lengths = Vec::new();
    for ((key, wanted), &(line, found)) in expected.iter().zip(&layout.header) {
        match *key {
            "device" if found != wanted => bail!("{place}:{line}: the table is for {found}, not {wanted}"),
            "w [um]" => {
                width = number(path, line, key, found)?;
                ensure!(width > 0.0, "{place}:{line}: the width {found} um is not positive");
            }
            "lengths [um]" => {
                for item in found.split(' ') {
                    lengths.push(number(path, line, key, item)?);
                }
                ensure!(
                    lengths[0] > 0.0 && lengths.windows(2).all(|pair| pair[0] < pair[1]),
                    "{place}:{line}: the lengths must be positive and rising"
                );
            }
            _ => check_header_line(path, line, key, found, corner, wanted)?,
        }
    }

    // GRID
    let points = vgs_points(corner.vdd).with_context(|| format!("{place}: corner {}", corner.name))?;
    let vds = vds_values(corner);
    let total = lengths.len() * vds.len() * points;
    let mut rows = Vec::with_capacity(total);
    for (index, (line, fields)) in layout.rows.iter().enumerate() {
        ensure!(
            index < total,
            "{place}:{line}: more rows than the grid of {} lengths, 2 VDS and {points} VGS",
            lengths.len()
        );
        let values = TABLE_COLUMNS
            .split(',')
            .zip(fields)
            .map(|(column, field)| number(path, *line, column, field))
            .collect::<Result<Vec<f64>>>()?;
        let want_l = lengths[index / (2 * points)];
        let want_vds = vds[(index / points) % 2];
        let want_vgs = (index % points) as f64 * VGS_STEP;
        ensure!(
            (values[0] - want_l).abs() <= GRID_MATCH
                && (values[1] - want_vds).abs() <= GRID_MATCH
                && (values[2] - want_vgs).abs() <= GRID_MATCH,
            "{place}:{line}: expected the grid point l {} um, vds {} V, vgs {} V, found {}, {}, {}",
            decimal(want_l),
            decimal(want_vds),
            decimal(want_vgs),
            fields[0],
            fields[1],
            fields[2]
        );
        ensure!(
            values[3] > 0.0 && values[8] > 0.0,
            "{place}:{line}: id/w {} and cgg/w {} must both be positive, and one is not positive",
            fields[3],
            fields[8]
        );
        rows.push(Row {
            l: values[0],
            vds: values[1],
            vgs: values[2],
            id_w: values[3],
            gm_id: values[4],
            gds_id: values[5],
            ft: values[6],
            vt: values[7],
            cgg_w: values[8],
        });
    }
    ensure!(
        rows.len() == total,
        "{place}:{}: the grid ends after {} of {total} rows ({} lengths by 2 VDS by {points} VGS)",
        layout.last_line,
        rows.len(),
        lengths.len()
    );

    Ok(Table {
        corner: corner.clone(),
        device,
        width,
        lengths,
        rows,
    })
}

// MISMATCH
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MismatchRow {
    pub device: Device,
    pub w: f64, // um
    pub l: f64, // um
    pub pairs: usize,
    pub sigma_dvt: f64,  // mV
    pub a_vt: f64,       // mV um
    pub sigma_dvgs: f64, // mV
    pub a_vgs: f64,      // mV um
}

/// Threshold spread of both devices at one corner, one row a device and size in the order of
/// [`Device::ALL`] and [`MISMATCH_SIZES`].
#[derive(Clone, Debug, PartialEq)]
pub struct Mismatch {
    pub corner: Corner,
    pub rows: Vec<MismatchRow>,
}

/// Spread of one device per square root of area from the spread of a difference across pairs
/// of W by L um.
pub fn a_vt(sigma_difference: f64, w: f64, l: f64) -> f64 {
    sigma_difference / SQRT_2 * (w * l).sqrt()
}

/// Sample standard deviation.
pub fn spread(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

fn mismatch_header(corner: &Corner) -> Vec<(&'static str, String)> {
    let mut header = vec![("generator", GENERATOR.to_string())];
    header.extend(corner_header(corner));
    header.extend([
        ("seed", SEED.to_string()),
        ("bias", BIAS.to_string()),
        ("a_vt", A_VT.to_string()),
    ]);
    header
}

impl Mismatch {
    /// The mismatch coefficient of `device` in mV um: the larger A_VT of the sizes measured.
    pub fn a_vt(&self, device: Device) -> Result<f64> {
        self.rows
            .iter()
            .filter(|row| row.device == device)
            .map(|row| row.a_vt)
            .reduce(f64::max)
            .ok_or_else(|| anyhow!("no mismatch of {} at the corner {}", device.name(), self.corner.name))
    }

    /// The mismatch coefficient of `device` in mV um at the largest size measured, for devices
    /// at least that large.
    pub fn a_vt_large(&self, device: Device) -> Result<f64> {
        self.rows
            .iter()
            .filter(|row| row.device == device)
            .max_by(|a, b| (a.w * a.l).total_cmp(&(b.w * b.l)))
            .map(|row| row.a_vt)
            .ok_or_else(|| anyhow!("no mismatch of {} at the corner {}", device.name(), self.corner.name))
    }

    /// The coefficients as deck parameters, a_vt_nfet and a_vt_pfet in mV um, for study decks.
    pub fn parameters(&self) -> Result<String> {
        let mut text = format!(
            "* {GENERATOR}: threshold spread at {}, the larger of the sizes\n",
            self.corner.name
        );
        for device in Device::ALL {
            let short = device.name().split('_').next().unwrap_or_default();
            writeln!(text, ".csparam a_vt_{short} = {:.4}", self.a_vt(device)?).unwrap();
        }
        Ok(text)
    }

    pub fn text(&self) -> String {
        let mut text = preamble(&mismatch_header(&self.corner), MISMATCH_COLUMNS);
        for row in &self.rows {
            writeln!(
                text,
                "{},{},{},{},{:.4},{:.4},{:.4},{:.4}",
                row.device.name(),
                decimal(row.w),
                decimal(row.l),
                row.pairs,
                row.sigma_dvt,
                row.a_vt,
                row.sigma_dvgs,
                row.a_vgs
            )
            .unwrap();
        }
        text
    }
}

pub fn load_mismatch(path: &Path, corner: &Corner) -> Result<Mismatch> {
    let text =
        fs::read_to_string(path).with_context(|| format!("cannot read the mismatch table {}", path.display()))?;
    parse_mismatch(path, &text, corner)
}

pub fn parse_mismatch(path: &Path, text: &str, corner: &Corner) -> Result<Mismatch> {
    let place = path.display();
    let layout = read_layout(path, text, &MISMATCH_KEYS, MISMATCH_COLUMNS)?;
    for ((key, wanted), &(line, found)) in mismatch_header(corner).iter().zip(&layout.header) {
        check_header_line(path, line, key, found, corner, wanted)?;
    }

    let expected: Vec<(Device, (f64, f64))> = Device::ALL
        .into_iter()
        .flat_map(|device| MISMATCH_SIZES.map(|size| (device, size)))
        .collect();
    let mut rows = Vec::new();
    for (index, (line, fields)) in layout.rows.iter().enumerate() {
        let Some(&(device, (w, l))) = expected.get(index) else {
            bail!(
                "{place}:{line}: more rows than the {} devices and sizes",
                expected.len()
            );
        };
        let columns: Vec<&str> = MISMATCH_COLUMNS.split(',').collect();
        let found = (
            Device::from_name(fields[0]),
            number(path, *line, columns[1], fields[1])?,
            number(path, *line, columns[2], fields[2])?,
        );
        ensure!(
            found.0 == Some(device) && (found.1 - w).abs() <= GRID_MATCH && (found.2 - l).abs() <= GRID_MATCH,
            "{place}:{line}: expected {} at W/L = {}/{} um, found {}, {}, {}",
            device.name(),
            decimal(w),
            decimal(l),
            fields[0],
            fields[1],
            fields[2]
        );
        let pairs: usize = fields[3]
            .parse()
            .ok()
            .filter(|&p| p >= 2)
            .ok_or_else(|| anyhow!("{place}:{line}: pairs '{}' is not a count of two or more", fields[3]))?;
        let sigma_dvt = number(path, *line, columns[4], fields[4])?;
        let a_vt = number(path, *line, columns[5], fields[5])?;
        let sigma_dvgs = number(path, *line, columns[6], fields[6])?;
        let a_vgs = number(path, *line, columns[7], fields[7])?;
        ensure!(
            sigma_dvt > 0.0 && a_vt > 0.0 && sigma_dvgs > 0.0 && a_vgs > 0.0,
            "{place}:{line}: the spread must be positive"
        );
        rows.push(MismatchRow {
            device,
            w,
            l,
            pairs,
            sigma_dvt,
            a_vt,
            sigma_dvgs,
            a_vgs,
        });
    }
    ensure!(
        rows.len() == expected.len(),
        "{place}:{}: {} of {} rows",
        layout.last_line,
        rows.len(),
        expected.len()
    );
    Ok(Mismatch {
        corner: corner.clone(),
        rows,
    })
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

fn size_name(index: usize) -> &'static str {
    ["small", "large"][index]
}

fn mismatch_deck(kit: &Kit, corner: &Corner, device: Device) -> String {
    let mut deck = format!("* raisize tables: {} {} mismatch\n", corner.name, device.name());
    deck += &kit.header(corner, Some(SEED));
    for (index, &(w, l)) in MISMATCH_SIZES.iter().enumerate() {
        let size = size_name(index);
        let current = CURRENT_PER_SQUARE * w / l;
        for pair in 1..=PAIRS {
            for side in ["a", "b"] {
                let node = format!("{size}_{side}{pair}");
                match device {
                    Device::Nfet => writeln!(deck, "I{node} 0 {node} {current:e}").unwrap(),
                    Device::Pfet => writeln!(deck, "I{node} {node} 0 {current:e}").unwrap(),
                }
                writeln!(
                    deck,
                    "x{node} {node} {node} 0 0 {} w={} l={} nf=1",
                    device.model(),
                    decimal(w),
                    decimal(l)
                )
                .unwrap();
            }
        }
    }
    deck += ".control\nop\n";
    for index in 0..MISMATCH_SIZES.len() {
        let size = size_name(index);
        writeln!(deck, "let v = v({size}_a1)\necho \"{size}.vgs = $&v\"").unwrap();
        for pair in 1..=PAIRS {
            writeln!(
                deck,
                "let v = v({size}_a{pair}) - v({size}_b{pair})\necho \"{size}.dvgs = $&v\""
            )
            .unwrap();
            writeln!(
                deck,
                "let v = @m.x{size}_a{pair}.m{model}[vth] - @m.x{size}_b{pair}.m{model}[vth]\necho \"{size}.dvt = $&v\"",
                model = device.model()
            )
            .unwrap();
        }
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

fn mismatch_rows(measures: &Measures, corner: &Corner, device: Device) -> Result<Vec<MismatchRow>> {
    let place = measures.folder().display();
    let mut rows = Vec::new();
    for (index, &(w, l)) in MISMATCH_SIZES.iter().enumerate() {
        let size = size_name(index);
        let vgs = measures.value(&format!("{size}.vgs"))?.abs();
        ensure!(
            vgs > 0.0 && vgs < corner.vdd,
            "{place}: |VGS| of the first {size} device is {vgs} V, outside 0 to VDD"
        );
        let millivolts = |name: &str| -> Result<Vec<f64>> {
            Ok(measures
                .values(&format!("{size}.{name}"), PAIRS)?
                .iter()
                .map(|v| v * 1e3)
                .collect())
        };
        let (sigma_dvt, sigma_dvgs) = (spread(&millivolts("dvt")?), spread(&millivolts("dvgs")?));
        ensure!(
            sigma_dvt > 0.0 && sigma_dvgs > 0.0,
            "{place}: the {size} pairs match exactly, so the mismatch models were not active"
        );
        rows.push(MismatchRow {
            device,
            w,
            l,
            pairs: PAIRS,
            sigma_dvt,
            a_vt: a_vt(sigma_dvt, w, l),
            sigma_dvgs,
            a_vgs: a_vt(sigma_dvgs, w, l),
        });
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

    #[test]
    fn spread_is_the_sample_deviation() {
        assert!((spread(&[1.0, -1.0, 1.0, -1.0]) - (4.0f64 / 3.0).sqrt()).abs() < 1e-12);
        assert!((a_vt(10.0, 4.0, 4.0) - 40.0 / SQRT_2).abs() < 1e-12);
    }
}
