use anyhow::{Context, Result};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::circuit::Cell;

/// The cell as a flat GDS library with one structure. Dates are fixed so that a rebuild gives
/// the same bytes.
pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .context("fixed GDS date")?;
    let dates = GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    };
    let mut structure = GdsStruct::new(&cell.name);
    structure.dates = dates.clone();
    let coordinate = |v: i64| i32::try_from(v).context("coordinate beyond the GDS range");
    for shape in &cell.layout.shapes {
        let (layer, datatype) = shape.layer.gds();
        let r = shape.rect;
        let (x0, y0, x1, y1) = (
            coordinate(r.x0)?,
            coordinate(r.y0)?,
            coordinate(r.x1)?,
            coordinate(r.y1)?,
        );
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        }));
    }
    for label in &cell.layout.labels {
        let (layer, texttype) = label
            .layer
            .gds_label()
            .with_context(|| format!("{}: a label on {:?}, which takes none", cell.name, label.layer))?;
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: cell.nets[label.net].clone(),
            layer,
            texttype,
            xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("raisize");
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn bytes(cell: &Cell) -> Result<Vec<u8>> {
    let mut out = Vec::new();
    library(cell)?
        .write(&mut out)
        .map_err(|e| anyhow::anyhow!("{}: GDS writer: {e:?}", cell.name))?;
    Ok(out)
}
