//! Writers of the cell views. File formats stay inside this module.

pub mod gds;
pub mod lef;
pub mod spice;

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};

use crate::circuit::Cell;

const VIEW_ENDINGS: [&str; 3] = [".spice", ".gds", ".lef"];

/// Makes `folder` hold the schematic, layout and abstract of each cell and nothing else, and
/// returns their paths. Every view is made in memory first, then written into a new folder
/// beside `folder` named after it and the process id; a folder of that name left by an earlier
/// run is removed first, and the new one is removed again if a write fails.
/// The new folder then takes the place of `folder`: the earlier one is moved aside, moved back
/// if the new one cannot be renamed into place, and removed once it is. Nothing is written if a
/// view cannot be made, or if `folder` holds anything but regular files ending .spice, .gds or
/// .lef, so that no file of anyone else is deleted.
pub fn write_views(cells: &[Cell], folder: &Path) -> Result<Vec<PathBuf>> {
    let mut views: Vec<(String, Vec<u8>)> = Vec::new();
    for cell in cells {
        ensure!(
            cell.resistors.is_empty(),
            "{} holds resistors, which raisize does not draw yet",
            cell.name
        );
        views.push((format!("{}.spice", cell.name), spice::netlist(cell).into_bytes()));
        views.push((format!("{}.gds", cell.name), gds::bytes(cell)?));
        views.push((format!("{}.lef", cell.name), lef::text(cell)?.into_bytes()));
    }

    let earlier = check_earlier_views(folder)?;
    let parent = match folder.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let name = folder
        .file_name()
        .with_context(|| format!("{} does not name a folder", folder.display()))?
        .to_string_lossy()
        .into_owned();
    fs::create_dir_all(&parent).with_context(|| format!("cannot create the folder {}", parent.display()))?;

    // STAGING
    let staging = parent.join(format!(".{name}.{}.new", std::process::id()));
    let aside = parent.join(format!(".{name}.{}.old", std::process::id()));
    let _ = fs::remove_dir_all(&staging);
    let staged = (|| -> Result<()> {
        fs::create_dir(&staging).with_context(|| format!("cannot create the folder {}", staging.display()))?;
        for (file, bytes) in &views {
            let path = staging.join(file);
            fs::write(&path, bytes).with_context(|| format!("cannot write {}", path.display()))?;
        }
        Ok(())
    })();
    if let Err(error) = staged {
        let _ = fs::remove_dir_all(&staging);
        return Err(error);
    }

    // SWAP
    if earlier {
        if let Err(error) = fs::rename(folder, &aside) {
            let _ = fs::remove_dir_all(&staging);
            return Err(error).with_context(|| format!("cannot move {} aside", folder.display()));
        }
    }
    if let Err(error) = fs::rename(&staging, folder) {
        let _ = fs::remove_dir_all(&staging);
        if earlier && fs::rename(&aside, folder).is_err() {
            return Err(error).with_context(|| {
                format!(
                    "cannot write {}, and the earlier views are left in {}",
                    folder.display(),
                    aside.display()
                )
            });
        }
        return Err(error).with_context(|| format!("cannot write {}", folder.display()));
    }
    if earlier {
        fs::remove_dir_all(&aside).with_context(|| {
            format!(
                "the views are in {}, but the earlier ones are left in {}",
                folder.display(),
                aside.display()
            )
        })?;
    }

    Ok(views.iter().map(|(file, _)| folder.join(file)).collect())
}

/// Whether `folder` exists, after making sure that it holds only files that `write_views` writes.
fn check_earlier_views(folder: &Path) -> Result<bool> {
    match fs::symlink_metadata(folder) {
        Ok(metadata) if metadata.is_dir() => {}
        Ok(_) => bail!("{} is in the way of the views: it is not a folder", folder.display()),
        Err(error) if error.kind() == ErrorKind::NotFound => return Ok(false),
        Err(error) => return Err(error).with_context(|| format!("cannot read {}", folder.display())),
    }
    let entries = fs::read_dir(folder).with_context(|| format!("cannot read {}", folder.display()))?;
    for entry in entries {
        let entry = entry.with_context(|| format!("cannot read {}", folder.display()))?;
        let path = entry.path();
        let regular = entry
            .file_type()
            .with_context(|| format!("cannot read {}", path.display()))?
            .is_file();
        let name = entry.file_name().to_string_lossy().into_owned();
        let view = VIEW_ENDINGS.iter().any(|ending| name.ends_with(ending));
        ensure!(
            regular && view,
            "{} is not a view that raisize writes; move it out of {} first, as the folder is replaced whole",
            path.display(),
            folder.display()
        );
    }
    Ok(true)
}

/// A length in nm as micrometres, without trailing zeros.
pub fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Writes each (name, text) into `folder`. Every file is written under a temporary name first
/// and renamed into place once all are, and nothing is written if a file of those names is in
/// the way and is not a regular file. A rename that fails after the first leaves the earlier
/// files replaced and removes the rest of the temporary ones.
pub fn write_files(folder: &Path, files: &[(String, String)]) -> Result<Vec<PathBuf>> {
    fs::create_dir_all(folder).with_context(|| format!("cannot create the folder {}", folder.display()))?;
    let staged: Vec<(PathBuf, PathBuf)> = files
        .iter()
        .map(|(name, _)| {
            (
                folder.join(format!(".{name}.{}.new", std::process::id())),
                folder.join(name),
            )
        })
        .collect();
    for (_, path) in &staged {
        if let Ok(found) = fs::symlink_metadata(path) {
            ensure!(
                found.is_file(),
                "{} is in the way and is not a regular file, so nothing was written",
                path.display()
            );
        }
    }
    let written = (|| -> Result<()> {
        for ((temporary, _), (_, text)) in staged.iter().zip(files) {
            fs::write(temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
        }
        Ok(())
    })();
    if let Err(error) = written {
        for (temporary, _) in &staged {
            let _ = fs::remove_file(temporary);
        }
        return Err(error);
    }
    for (index, (temporary, path)) in staged.iter().enumerate() {
        if let Err(error) = fs::rename(temporary, path) {
            for (left, _) in &staged[index..] {
                let _ = fs::remove_file(left);
            }
            return Err(error).with_context(|| format!("cannot move {} into place", path.display()));
        }
    }
    Ok(staged.into_iter().map(|(_, path)| path).collect())
}
