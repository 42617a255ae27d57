use std::collections::HashMap;

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};

use raisize::blocks::divider::DividerPair;
use raisize::circuit::{Cell, Direction, Mos, MosKind, Signal};
use raisize::pdk::Layer;
use raisize::write::{gds, lef, spice};

fn pair() -> Cell {
    DividerPair::new(3, 10e-6).unwrap().build().unwrap()
}

// SPICE
#[test]
fn spice_matches_case() {
    let mut cell = Cell::new("two_nfets", "a small case for the SPICE writer");
    let input = cell.port("in", Direction::Input, Signal::Analog);
    let out = cell.port("out", Direction::Output, Signal::Analog);
    let vss = cell.port("vss", Direction::Ground, Signal::Supply);
    let middle = cell.net("mid");
    let single = Mos {
        kind: MosKind::Nfet,
        w: 1000,
        l: 350,
        fingers: 1,
    };
    let double = Mos {
        kind: MosKind::Nfet,
        w: 420,
        l: 2000,
        fingers: 2,
    };
    cell.add_mos("XTOP", single, out, input, middle, vss);
    cell.add_mos("XBOTTOM", double, middle, input, vss, vss);
    let expected = std::fs::read_to_string("tests/cases/two_nfets.spice").unwrap();
    assert_eq!(spice::netlist(&cell), expected);
}

#[test]
fn spice_has_no_multiplier() {
    let text = spice::netlist(&pair());
    assert_eq!(text.lines().filter(|l| l.starts_with('X')).count(), 31);
    assert!(!text.to_lowercase().contains(" m="));
}

// GDS
#[test]
fn gds_reads_back_with_shapes_and_labels() {
    let cell = pair();
    let library = GdsLibrary::from_bytes(gds::bytes(&cell).unwrap()).unwrap();
    assert_eq!(library.structs.len(), 1);
    let structure = &library.structs[0];
    assert_eq!(structure.name, "mocd3");

    let mut boundaries = Vec::new();
    let mut texts = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => boundaries.push(b),
            GdsElement::GdsTextElem(t) => texts.push(t),
            other => panic!("unexpected element {other:?}"),
        }
    }
    assert_eq!(boundaries.len(), cell.layout.shapes.len());
    for layer in [
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
    ] {
        let (number, datatype) = layer.gds();
        assert!(
            boundaries.iter().any(|b| b.layer == number && b.datatype == datatype),
            "nothing on {layer:?}"
        );
    }

    // Every port has one label, over a pin shape of its own net on the label's layer. Sum and
    // dump leave at the row centre on met2, the other ports on met1.
    assert_eq!(texts.len(), cell.ports.len());
    for port in &cell.ports {
        let name = &cell.nets[port.net];
        let text = texts
            .iter()
            .find(|t| &t.string == name)
            .unwrap_or_else(|| panic!("no label {name}"));
        let layer = if name == "sum" || name == "dump" {
            Layer::Met2
        } else {
            Layer::Met1
        };
        assert_eq!(Some((text.layer, text.texttype)), layer.gds_label(), "{name}");
        let (x, y) = (text.xy.x as i64, text.xy.y as i64);
        assert!(cell
            .layout
            .shapes
            .iter()
            .any(|s| s.pin && s.layer == layer && s.net == Some(port.net) && s.rect.contains(x, y)));
    }

    // The two met2 ports stand either side of the row centre, at equal distances.
    let bbox = cell.layout.bbox().unwrap();
    let centre = (bbox.x0 + bbox.x1) / 2;
    let x_of = |name: &str| texts.iter().find(|t| t.string == name).unwrap().xy.x as i64;
    assert_eq!(centre - x_of("sum"), x_of("dump") - centre);
    assert!((x_of("dump") - x_of("sum")).abs() < 1_000);
}

#[test]
fn gds_is_repeatable() {
    assert_eq!(gds::bytes(&pair()).unwrap(), gds::bytes(&pair()).unwrap());

    // Two builds in the same second agree whatever the clock says, so the dates are read back.
    let library = GdsLibrary::from_bytes(gds::bytes(&pair()).unwrap()).unwrap();
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .unwrap()
        .and_hms_opt(0, 0, 0)
        .unwrap();
    for dates in [&library.dates, &library.structs[0].dates] {
        assert_eq!((dates.modified, dates.accessed), (epoch, epoch));
    }
}

// LEF
#[test]
fn lef_has_one_pin_per_port() {
    let cell = pair();
    let path = std::env::temp_dir().join(format!("raisize-test-{}.lef", std::process::id()));
    std::fs::write(&path, lef::text(&cell).unwrap()).unwrap();
    let library = LefLibrary::open(&path).unwrap();
    std::fs::remove_file(&path).unwrap();

    assert_eq!(library.macros.len(), 1);
    let lef_macro = &library.macros[0];
    let mut count: HashMap<&str, usize> = HashMap::new();
    for pin in &lef_macro.pins {
        *count.entry(pin.name.as_str()).or_default() += 1;
        let rects = pin
            .ports
            .iter()
            .flat_map(|p| &p.layers)
            .filter(|l| l.layer_name == "met1" || l.layer_name == "met2")
            .flat_map(|l| &l.geometries)
            .filter(|g| matches!(g, LefGeometry::Shape(LefShape::Rect(..))))
            .count();
        assert!(rects >= 1, "pin {} has no metal rectangle", pin.name);
    }
    assert_eq!(count.len(), cell.ports.len());
    for port in &cell.ports {
        assert_eq!(
            count.get(cell.nets[port.net].as_str()),
            Some(&1),
            "{}",
            cell.nets[port.net]
        );
    }
}
