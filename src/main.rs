use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{anyhow, Context, Result};
use clap::{Parser, Subcommand};

use raisize::blocks::divider::DividerPair;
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
        /// Build folder; the views go to OUT/schmitt/
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
}

fn schmitt(iref_text: &str, bits_text: &str, out: &Path) -> Result<()> {
    let iref = parse_quantity(iref_text, "A")
        .and_then(|iref| DividerPair::check_iref(iref).map(|_| iref))
        .with_context(|| format!("--iref {iref_text}"))?;
    let bits = bits_text
        .trim()
        .parse::<u32>()
        .map_err(|_| anyhow!("not a whole number of bits"))
        .and_then(|bits| DividerPair::check_bits(bits).map(|_| bits))
        .with_context(|| format!("--bits {bits_text}"))?;
    let pair = DividerPair::new(bits, iref)?;
    let cells = vec![pair.build()?];

    let folder = out.join("schmitt");
    let written = write_views(&cells, &folder)?;
    for cell in &cells {
        let area = cell
            .layout
            .bbox()
            .map_or(0.0, |b| (b.width() * b.height()) as f64 * 1e-6);
        eprintln!(
            "{}: {} devices, {:.1} um2, unit W/L {}/{} um",
            cell.name,
            cell.devices.len(),
            area,
            raisize::write::microns(pair.unit.w),
            raisize::write::microns(pair.unit.l)
        );
    }
    for path in written {
        println!("{}", path.display());
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Schmitt { iref, bits, out } => schmitt(iref, bits, out),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("raisize: error: {error:#}");
            ExitCode::FAILURE
        }
    }
}
