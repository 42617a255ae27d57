//! Writers of the cell views. File formats stay inside this module.

pub mod gds;
pub mod lef;
pub mod spice;

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result};

use crate::circuit::Cell;

/// Writes the schematic, layout and abstract of each cell into `folder`. Every file goes to a
/// temporary name first and is renamed only once all of them are written, so that a failure
/// leaves no partial view behind.
pub fn write_views(cells: &[Cell], folder: &Path) -> Result<Vec<PathBuf>> {
    fs::create_dir_all(folder).with_context(|| format!("cannot create the folder {}", folder.display()))?;
    let mut staged: Vec<(PathBuf, PathBuf)> = Vec::new();
    let result = (|| -> Result<()> {
        for cell in cells {
            let views: [(&str, Vec<u8>); 3] = [
                ("spice", spice::netlist(cell).into_bytes()),
                ("gds", gds::bytes(cell)?),
                ("lef", lef::text(cell)?.into_bytes()),
            ];
            for (extension, bytes) in views {
                let target = folder.join(format!("{}.{extension}", cell.name));
                let temporary = folder.join(format!(".{}.{extension}.{}.tmp", cell.name, std::process::id()));
                fs::write(&temporary, bytes).with_context(|| format!("cannot write {}", temporary.display()))?;
                staged.push((temporary, target));
            }
        }
        for (temporary, target) in &staged {
            fs::rename(temporary, target).with_context(|| format!("cannot write {}", target.display()))?;
        }
        Ok(())
    })();
    if result.is_err() {
        for (temporary, _) in &staged {
            let _ = fs::remove_file(temporary);
        }
    }
    result?;
    Ok(staged.into_iter().map(|(_, target)| target).collect())
}

/// A length in nm as micrometres, without trailing zeros.
pub fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}
