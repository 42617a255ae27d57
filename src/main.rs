use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{anyhow, bail, ensure, Context, Result};
use clap::{Parser, Subcommand};

use raisize::blocks::amp::{Amp, Role, Targets};
use raisize::blocks::composite::{Composite, MAIN_AREA};
use raisize::blocks::divider::{DividerPair, UNIT_L};
use raisize::limits::{self, DEFAULT_LIMITS};
use raisize::predict::epsilon::{self, Divider};
use raisize::sizing::tables;
use raisize::units::parse_quantity;
use raisize::write::write_views;

#[derive(Parser)]
#[command(
    name = "raisize",
    version,
    about = "Sized and laid-out SKY130 cells from a specification"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the cells of the programmable current Schmitt trigger as SPICE, GDS and LEF
    Schmitt {
        /// Reference current, such as 10u or 10uA
        #[arg(long, default_value = "10u", allow_hyphen_values = true)]
        iref: String,
        /// Bits of each current divider
        #[arg(long, default_value = "3", allow_hyphen_values = true)]
        bits: String,
        /// Length of the dividers' unit device, such as 1.2u; W/L is 2 at 10 uA
        #[arg(long, allow_hyphen_values = true)]
        unit_length: Option<String>,
        /// Build folder; the views go to OUT/schmitt/
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Size A1 or A3 by gm/ID from the device tables and write its schematic and predicted figures
    Amp {
        /// Which amplifier: a1 (holds X through M3) or a3 (holds D)
        #[arg(long, allow_hyphen_values = true)]
        role: String,
        /// Least unity-gain frequency at every corner, such as 20MHz
        #[arg(long, allow_hyphen_values = true)]
        gbw: String,
        /// Load capacitance at the output, such as 300f
        #[arg(long, allow_hyphen_values = true)]
        cl: String,
        /// Least phase margin at every corner, in degrees
        #[arg(long, allow_hyphen_values = true)]
        pm: String,
        /// Area of each device of A1's main input pair, such as 15um2 (a1 only; 15 um2 by default)
        #[arg(long, allow_hyphen_values = true)]
        main_area: Option<String>,
        /// Folder of the device tables that `raisize tables` writes
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        /// Limits file whose corners are sized for
        #[arg(long, default_value = DEFAULT_LIMITS)]
        limits: PathBuf,
        /// Build folder; the files go to OUT/amp/
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Run a study of the hand model and print its predictions beside what it measures
    Predict {
        /// Which study; only epsilon is built
        #[arg(long, allow_hyphen_values = true)]
        study: String,
        /// An extracted divider netlist as LABEL=PATH, such as 8um2=build/study/epsilon/units/8um2/mocd3.spice
        #[arg(long = "divider", allow_hyphen_values = true, required = true)]
        dividers: Vec<String>,
        /// Folder of amp_a1.spice and amp_a1.predicted
        #[arg(long, default_value = "build/amp")]
        amp: PathBuf,
        /// Folder of the study decks
        #[arg(long, default_value = "benches/study")]
        benches: PathBuf,
        /// Limits file whose corners are studied
        #[arg(long, default_value = DEFAULT_LIMITS)]
        limits: PathBuf,
        /// Build folder; the results go to OUT/study/epsilon/ and the runs to OUT/runs/predict/
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Most ngspice runs at once; by default one a core
        #[arg(long, allow_hyphen_values = true)]
        jobs: Option<String>,
    },
    /// Sweep both LVT devices at every corner of the limits file and write gm/ID tables
    Tables {
        /// Device library; only lvt is available
        #[arg(long, allow_hyphen_values = true)]
        lib: String,
        /// Nominal supply, which must be the vdd of the tt corner, such as 1.2 or 1.2V
        #[arg(long, allow_hyphen_values = true)]
        vdd: String,
        /// Limits file whose corners are tabulated
        #[arg(long, default_value = DEFAULT_LIMITS)]
        limits: PathBuf,
        /// Build folder; the tables go to OUT/tables/ and the runs to OUT/runs/tables/
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Most ngspice runs at once; by default one a core
        #[arg(long, allow_hyphen_values = true)]
        jobs: Option<String>,
    },
}

fn schmitt(iref_text: &str, bits_text: &str, length_text: Option<&str>, out: &Path) -> Result<()> {
    let iref = parse_quantity(iref_text, "A")
        .and_then(|iref| DividerPair::check_iref(iref).map(|_| iref))
        .with_context(|| format!("--iref {iref_text}"))?;
    let bits = plain_whole_number(bits_text)
        .and_then(DividerPair::check_bits)
        .with_context(|| format!("--bits {bits_text}"))?;
    let length = match length_text {
        None => UNIT_L,
        Some(text) => parse_quantity(text, "m")
            .and_then(DividerPair::check_unit_length)
            .with_context(|| format!("--unit-length {text}"))?,
    };
    let pair = DividerPair::with_unit_length(bits, iref, length)?;
    let cells = vec![pair.build()?];

    let folder = out.join("schmitt");
    let written = write_views(&cells, &folder)?;
    for cell in &cells {
        let area = cell
            .layout
            .bbox()
            .map_or(0.0, |b| (b.width() * b.height()) as f64 * 1e-6);
        eprintln!(
            "{}: {} devices, {:.1} um2, unit W/L {}/{} um in {} finger{}",
            cell.name,
            cell.devices.len(),
            area,
            raisize::write::microns(pair.unit.total_width()),
            raisize::write::microns(pair.unit.l),
            pair.unit.fingers,
            if pair.unit.fingers == 1 { "" } else { "s" }
        );
    }
    for path in written {
        println!("{}", path.display());
    }
    Ok(())
}

/// The text of a whole number written as digits alone, with a minus sign if below zero and no
/// leading zero, and of any size.
fn plain_whole_number(text: &str) -> Result<&str> {
    let digits = text.strip_prefix('-').unwrap_or(text);
    ensure!(
        !digits.is_empty() && digits.bytes().all(|b| b.is_ascii_digit()) && (digits == "0" || !digits.starts_with('0')),
        "'{text}' is not a whole number written plainly (digits only, no plus sign, no leading zero)"
    );
    Ok(text)
}

fn tables(lib: &str, vdd_text: &str, limits: &Path, out: &Path, jobs_text: Option<&str>) -> Result<()> {
    if lib != "lvt" {
        bail!("--lib {lib}: only lvt is available");
    }
    let vdd = parse_quantity(vdd_text, "V")
        .and_then(|vdd| {
            ensure!(vdd > 0.0, "the supply must be positive");
            Ok(vdd)
        })
        .with_context(|| format!("--vdd {vdd_text}"))?;
    let jobs = job_count(jobs_text)?;

    let options = tables::Options {
        vdd,
        limits: limits.to_path_buf(),
        out: out.to_path_buf(),
        jobs,
    };
    let report = tables::make(&options)?;
    print!("{}", tables::summary(&report)?);
    eprintln!(
        "tables: {} files written under {}",
        report.written.len(),
        out.join("tables").display()
    );
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn amp(
    role_text: &str,
    gbw_text: &str,
    load_text: &str,
    pm_text: &str,
    main_area_text: Option<&str>,
    tables_folder: &Path,
    limits_path: &Path,
    out: &Path,
) -> Result<()> {
    let role = Role::parse(role_text).with_context(|| format!("--role {role_text}"))?;
    let gbw = parse_quantity(gbw_text, "Hz").with_context(|| format!("--gbw {gbw_text}"))?;
    let load = parse_quantity(load_text, "F").with_context(|| format!("--cl {load_text}"))?;
    let pm = parse_quantity(pm_text, "deg").with_context(|| format!("--pm {pm_text}"))?;
    let targets = Targets { gbw, load, pm };
    targets.check()?;
    let main_area = match (role, main_area_text) {
        (Role::A1, None) => MAIN_AREA,
        (Role::A1, Some(text)) => parse_quantity(text, "um2")
            .and_then(|area| Composite::check_main_area(area).map(|_| area))
            .with_context(|| format!("--main-area {text}"))?,
        (Role::A3, Some(text)) => bail!("--main-area {text}: only A1 has a main pair"),
        (Role::A3, None) => 0.0,
    };

    let corners = limits::read_corners(limits_path)?;
    let tables = tables::load_all(tables_folder, &corners)?;
    let mut command = format!("raisize amp --role {role_text} --gbw {gbw_text} --cl {load_text} --pm {pm_text}");
    if let Some(text) = main_area_text {
        command += &format!(" --main-area {text}");
    }
    let folder = out.join("amp");

    let (cell, predicted, summary) = match role {
        Role::A1 => {
            let sized = Composite::size(targets, main_area, &tables)?;
            let cell = sized.build();
            let predicted = sized.figures_text(&command, &cell);
            (cell, predicted, sized.summary())
        }
        Role::A3 => {
            let sized = Amp::size(role, targets, &tables)?;
            let cell = sized.build();
            let predicted = sized.figures_text(&command, &cell);
            (cell, predicted, sized.summary())
        }
    };
    let files = [
        (format!("{}.spice", cell.name), raisize::write::spice::netlist(&cell)),
        (format!("{}.predicted", cell.name), predicted),
    ];
    let written = raisize::write::write_files(&folder, &files)?;
    eprintln!(
        "{}: {} devices, {summary}",
        cell.name,
        cell.devices.len() + cell.caps.len() + cell.resistors.len()
    );
    for path in written {
        println!("{}", path.display());
    }
    Ok(())
}

#[allow(clippy::too_many_arguments)]
fn predict(
    study: &str,
    divider_texts: &[String],
    amp: &Path,
    benches: &Path,
    limits: &Path,
    out: &Path,
    jobs_text: Option<&str>,
) -> Result<()> {
    ensure!(study == "epsilon", "--study {study}: only the epsilon study is built");
    let mut dividers: Vec<Divider> = Vec::new();
    for text in divider_texts {
        let (label, path) = text
            .split_once('=')
            .filter(|(label, path)| !path.is_empty() && is_label(label))
            .ok_or_else(|| anyhow!("--divider {text}: not LABEL=PATH with a label of letters, digits and _"))?;
        ensure!(
            dividers.iter().all(|d| d.label != label),
            "--divider {text}: the label {label} is given twice"
        );
        dividers.push(Divider {
            label: label.to_string(),
            netlist: std::fs::canonicalize(path).with_context(|| format!("--divider {text}: no file {path}"))?,
        });
    }
    let jobs = job_count(jobs_text)?;
    let options = epsilon::Options {
        limits: limits.to_path_buf(),
        amp: std::fs::canonicalize(amp).with_context(|| format!("--amp {}: no such folder", amp.display()))?,
        benches: std::fs::canonicalize(benches)
            .with_context(|| format!("--benches {}: no such folder", benches.display()))?,
        dividers,
        out: out.to_path_buf(),
        jobs,
    };
    let report = epsilon::run(&options)?;
    print!("{}", report.text);
    for path in &report.written {
        eprintln!("predict: wrote {}", path.display());
    }
    Ok(())
}

fn is_label(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn job_count(text: Option<&str>) -> Result<Option<usize>> {
    match text {
        None => Ok(None),
        Some(text) => {
            Ok(Some(text.trim().parse::<usize>().ok().filter(|&n| n > 0).ok_or_else(
                || anyhow!("--jobs {text}: not a whole number of runs above 0"),
            )?))
        }
    }
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Schmitt {
            iref,
            bits,
            unit_length,
            out,
        } => schmitt(iref, bits, unit_length.as_deref(), out),
        Command::Amp {
            role,
            gbw,
            cl,
            pm,
            main_area,
            tables,
            limits,
            out,
        } => amp(&role, &gbw, &cl, &pm, main_area.as_deref(), &tables, &limits, &out),
        Command::Predict {
            study,
            dividers,
            amp,
            benches,
            limits,
            out,
            jobs,
        } => predict(study, dividers, amp, benches, limits, out, jobs.as_deref()),
        Command::Tables {
            lib,
            vdd,
            limits,
            out,
            jobs,
        } => tables(lib, vdd, limits, out, jobs.as_deref()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("raisize: error: {error:#}");
            ExitCode::FAILURE
        }
    }
}
