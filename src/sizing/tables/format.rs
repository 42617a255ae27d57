use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::mismatch::{MISMATCH_SIZES, SEED};
use super::{
    decimal, vds_values, vgs_points, Device, Mismatch, MismatchRow, Row, Table, GRID_MATCH, LENGTHS, VGS_STEP, WIDTH,
};
use crate::limits::Corner;

// FILE LAYOUT
pub const GENERATOR: &str = "raisize tables";
pub const MAKE_COMMAND: &str = "raisize tables --lib lvt --vdd 1.2";
pub const TABLE_COLUMNS: &str =
    "l [um],vds [V],vgs [V],id/w [A/um],gm/id [1/V],gds/id [1/V],ft [Hz],vt [V],cgg/w [F/um]";
pub const MISMATCH_COLUMNS: &str =
    "device,w [um],l [um],pairs,sigma dvt [mV],a_vt [mV um],sigma dvgs [mV],a_vgs [mV um]";
const MAGNITUDES: &str =
    "vgs, vds, id and vt are magnitudes, the pfet being swept with source and bulk at 0 and gate and drain negative";
const BIAS: &str = "diode-connected pairs at 1 uA per square, bulk at source";
const A_VT: &str = "sigma dvt / sqrt(2) * sqrt(w l) for one device, dvt from the vth of each device of a pair; \
                    a_vgs likewise from the |VGS| difference at the bias";

impl Table {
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
}

impl Mismatch {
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

// READING
struct Layout<'a> {
    header: Vec<(usize, &'a str)>, // line number and value, one for each key
    rows: Vec<(usize, Vec<&'a str>)>,
    last_line: usize,
}

/// Header lines `# key: value`, then the column line, as `read_layout` expects them.
fn preamble(header: &[(&str, String)], columns: &str) -> String {
    let mut text = String::new();
    for (key, value) in header {
        writeln!(text, "# {key}: {value}").unwrap();
    }
    text + columns + "\n"
}

fn keys<'a>(header: &[(&'a str, String)]) -> Vec<&'a str> {
    header.iter().map(|(key, _)| *key).collect()
}

/// Splits a table file into its header values, checked against `keys`, and its rows of fields.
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

    // HEADER
    let expected = table_header(corner, device, WIDTH, &LENGTHS);
    let layout = read_layout(path, text, &keys(&expected), TABLE_COLUMNS)?;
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
            "{place}:{line}: id/w {} or cgg/w {} is not positive",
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

pub fn load_mismatch(path: &Path, corner: &Corner) -> Result<Mismatch> {
    let text =
        fs::read_to_string(path).with_context(|| format!("cannot read the mismatch table {}", path.display()))?;
    parse_mismatch(path, &text, corner)
}

pub fn parse_mismatch(path: &Path, text: &str, corner: &Corner) -> Result<Mismatch> {
    let place = path.display();
    let expected = mismatch_header(corner);
    let layout = read_layout(path, text, &keys(&expected), MISMATCH_COLUMNS)?;
    for ((key, wanted), &(line, found)) in expected.iter().zip(&layout.header) {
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
