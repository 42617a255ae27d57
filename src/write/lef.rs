use std::collections::BTreeMap;

use anyhow::{anyhow, Context, Result};
use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::circuit::{Cell, Direction, Signal};
use crate::geom::Rect;
use crate::pdk::Layer;

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn geometry(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layers(shapes: BTreeMap<Layer, Vec<Rect>>) -> Vec<LefLayerGeometries> {
    shapes
        .into_iter()
        .filter_map(|(layer, rects)| {
            Some(LefLayerGeometries {
                layer_name: layer.lef_name()?.to_string(),
                geometries: rects.iter().map(geometry).collect(),
                vias: Vec::new(),
                except_pg_net: None,
                spacing: None,
                width: None,
            })
        })
        .collect()
}

/// The abstract: a block whose pins are the shapes marked as pins, with every other
/// routing-layer shape under an obstruction.
pub fn library(cell: &Cell) -> Result<LefLibrary> {
    let bbox = cell
        .layout
        .bbox()
        .with_context(|| format!("{} has no layout", cell.name))?;
    let mut lef_macro = LefMacro::new(&cell.name);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(decimal(-bbox.x0), decimal(-bbox.y0)));
    lef_macro.size = Some((decimal(bbox.width()), decimal(bbox.height())));

    for port in &cell.ports {
        let mut shapes: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for shape in cell.layout.shapes.iter().filter(|s| s.pin && s.net == Some(port.net)) {
            shapes.entry(shape.layer).or_default().push(shape.rect);
        }
        let name = &cell.nets[port.net];
        if shapes.is_empty() {
            return Err(anyhow!("{}: port {name} has no pin shape", cell.name));
        }
        let mut pin = LefPin {
            name: name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: layers(shapes),
            }],
            ..Default::default()
        };
        pin.direction = Some(match port.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::InOut | Direction::Ground => LefPinDirection::Inout,
        });
        pin.use_ = Some(match (port.direction, port.signal) {
            (Direction::Ground, _) => LefPinUse::Ground,
            (_, Signal::Supply) => LefPinUse::Power,
            (_, Signal::Analog) => LefPinUse::Analog,
            (_, Signal::Digital) => LefPinUse::Signal,
        });
        lef_macro.pins.push(pin);
    }

    let mut obstructions: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for shape in cell
        .layout
        .shapes
        .iter()
        .filter(|s| !s.pin && s.layer.lef_name().is_some())
    {
        obstructions.entry(shape.layer).or_default().push(shape.rect);
    }
    lef_macro.obs = layers(obstructions);

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).map_err(|e| anyhow!("{e:?}"))?),
        ..Default::default()
    });
    library.macros.push(lef_macro);
    Ok(library)
}

pub fn text(cell: &Cell) -> Result<String> {
    let text = library(cell)?
        .to_string()
        .map_err(|e| anyhow!("{}: LEF writer: {e:?}", cell.name))?;

    // lef21 0.2 ends the MACRO line with a semicolon, which the LEF syntax has not there and
    // which lef21's own reader refuses, so the line is written again without it.
    let wrong = format!("MACRO {} ; \n", cell.name);
    anyhow::ensure!(
        text.contains(&wrong),
        "{}: the LEF writer's MACRO line has changed",
        cell.name
    );
    Ok(text.replacen(&wrong, &format!("MACRO {}\n", cell.name), 1))
}
