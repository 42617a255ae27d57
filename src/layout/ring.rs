//! A closed p-tap guard ring, with li1 and met1 over its whole length.

use crate::geom::{Label, Layout, NetId, Rect};
use crate::pdk::rules::*;
use crate::pdk::{Layer, Nm};

pub const RING_WIDTH: Nm = 600;
const CONTACT_PITCH: Nm = 680; // licons and mcons alternate, half a pitch apart
const CORNER_CLEAR: Nm = 300;

/// The ring around `inner`, whose met1 is the pin of `net`.
pub fn draw(inner: Rect, net: NetId) -> Layout {
    let mut layout = Layout::default();
    let outer = inner.grow(RING_WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for (index, side) in sides.iter().enumerate() {
        layout.add(Layer::Tap, *side, None);
        layout.add(Layer::Psdm, side.grow(SDM_ENCLOSURE), None);
        layout.add(Layer::Li, *side, Some(net));
        layout.add_pin(Layer::Met1, *side, net);

        // Contacts run along the middle of each side, clear of the corners, which the
        // horizontal sides own.
        let horizontal = index < 2;
        let (start, end) = if horizontal {
            (side.x0 + CORNER_CLEAR, side.x1 - CORNER_CLEAR)
        } else {
            (side.y0 + CORNER_CLEAR, side.y1 - CORNER_CLEAR)
        };
        let middle = if horizontal {
            (side.y0 + side.y1) / 2
        } else {
            (side.x0 + side.x1) / 2
        };
        let mut at = start;
        let mut licon = true;
        while at + LICON_SIZE.max(MCON_SIZE) <= end {
            let (layer, size) = if licon {
                (Layer::Licon, LICON_SIZE)
            } else {
                (Layer::Mcon, MCON_SIZE)
            };
            let along = at + size / 2;
            let rect = if horizontal {
                Rect::centred(along, middle, size, size)
            } else {
                Rect::centred(middle, along, size, size)
            };
            layout.add(layer, rect, None);
            at += CONTACT_PITCH / 2;
            licon = !licon;
        }
    }
    layout.labels.push(Label {
        layer: Layer::Met1,
        x: outer.x0 + RING_WIDTH / 2,
        y: outer.y0 + RING_WIDTH / 2,
        net,
    });
    layout
}
