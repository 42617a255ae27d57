//! One nfet_01v8_lvt with its fingers side by side. Sources and drains are reached from below
//! and gates from above, each through a met1 pad with two vias, where a met2 riser takes over.

use anyhow::{ensure, Result};

use crate::circuit::{Mos, MosInstance, MosKind};
use crate::geom::{Layout, NetId, Rect};
use crate::pdk::rules::*;
use crate::pdk::{Layer, Nm, L_MIN};

// DRAWN DIMENSIONS
pub const SD_WIDTH: Nm = 460; // source or drain region along the channel
pub const MIN_WIDTH: Nm = 420; // narrowest nfet_01v8_lvt that the kit models
const LICON_PITCH: Nm = LICON_SIZE + LICON_SPACE;
const MCON_PITCH: Nm = MCON_SIZE + MCON_SPACE;
const VIA_PITCH: Nm = VIA_SIZE + VIA_SPACE;
const SD_LICON_END: Nm = 120; // diffusion past the end contacts of a column
const COLUMN_HALF: Nm = LICON_SIZE / 2 + LI_LICON_ENCLOSURE;
const PAD_HALF: Nm = VIA_SIZE / 2 + MET_VIA_ENCLOSURE; // met1 pad and met2 riser
const GATE_LICON_MARGIN: Nm = 90; // poly past a gate contact along the channel
const GATE_LICONS_MAX: Nm = 4;

// HEIGHTS BELOW THE DIFFUSION
const POLY_BOTTOM: Nm = -200;
const SD_LI_BOTTOM: Nm = -330;
const SD_MCON_Y0: Nm = -250;
pub const SD_VIA_Y: Nm = -565;
const SD_PAD_BOTTOM: Nm = SD_VIA_Y - VIA_PITCH - PAD_HALF;

// HEIGHTS ABOVE THE DIFFUSION
const GATE_LICON_Y0: Nm = 250;
const POLY_TOP: Nm = 520;
const NPC_Y0: Nm = 150;
const GATE_LI_Y0: Nm = 170;
const GATE_MCON_Y0: Nm = 560;
const GATE_PAD_Y0: Nm = 500;
pub const GATE_VIA_Y: Nm = 975;

/// A via centre on a met1 pad where a riser joins the device. The pad's second via lies
/// one via pitch farther from the device, under the riser.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Access {
    pub net: NetId,
    pub x: Nm,
    pub y: Nm,
}

pub struct MosGeom {
    pub layout: Layout,
    pub below: Vec<Access>,
    pub above: Vec<Access>,
}

/// Drain and source diffusion in nm2 and their perimeters in nm, as Magic extracts them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Terminals {
    pub drain_area: i64,
    pub source_area: i64,
    pub drain_perimeter: i64,
    pub source_perimeter: i64,
}

/// Length of the diffusion along the channel.
pub fn diffusion_length(l: Nm, fingers: u32) -> Nm {
    fingers as Nm * l + (fingers as Nm + 1) * SD_WIDTH
}

/// Source or drain region `column` of the diffusion, counted from the left; even columns are
/// sources.
pub fn sd_column(l: Nm, w: Nm, column: Nm) -> Rect {
    let x0 = column * (SD_WIDTH + l);
    Rect::new(x0, 0, x0 + SD_WIDTH, w)
}

/// Each column's perimeter is counted whole, because Magic extracts the columns of a finger
/// row as separate regions.
pub fn terminals(mos: &Mos) -> Terminals {
    let mut sums = [(0, 0); 2];
    for column in 0..=mos.fingers as Nm {
        let region = sd_column(mos.l, mos.w, column);
        let sum = &mut sums[(column % 2) as usize];
        sum.0 += region.width() * region.height();
        sum.1 += 2 * (region.width() + region.height());
    }
    Terminals {
        source_area: sums[0].0,
        source_perimeter: sums[0].1,
        drain_area: sums[1].0,
        drain_perimeter: sums[1].1,
    }
}

/// N+ implant and threshold adjust over a row's diffusion. Neighbouring devices share them,
/// because their spacing rules forbid narrow gaps.
pub fn implants(diffusion: Rect) -> Layout {
    let mut layout = Layout::default();
    layout.add(Layer::Nsdm, diffusion.grow(SDM_ENCLOSURE), None);
    layout.add(Layer::Lvtn, diffusion.grow(LVTN_GATE_ENCLOSURE), None);
    layout
}

/// Draws the device at its placement, without implants.
pub fn draw(inst: &MosInstance) -> Result<MosGeom> {
    let mos = inst.mos;
    ensure!(
        mos.kind == MosKind::Nfet,
        "{}: only nfet_01v8_lvt has a layout generator",
        inst.name
    );
    ensure!(mos.fingers >= 1, "{}: a device needs at least one finger", inst.name);
    ensure!(mos.l >= L_MIN, "{}: L of {} nm is below {} nm", inst.name, mos.l, L_MIN);
    ensure!(
        mos.w >= MIN_WIDTH,
        "{}: W of {} nm is below {} nm",
        inst.name,
        mos.w,
        MIN_WIDTH
    );
    ensure!(
        mos.w % 10 == 0 && mos.l % 10 == 0,
        "{}: W and L must be whole multiples of 10 nm",
        inst.name
    );

    let (w, l) = (mos.w, mos.l);
    let length = diffusion_length(l, mos.fingers);
    let mut layout = Layout::default();
    let mut below = Vec::new();
    let mut above = Vec::new();
    layout.add(Layer::Diff, Rect::new(0, 0, length, w), None);

    // SOURCE AND DRAIN COLUMNS
    // A met1 strap runs over each column's li1, with mcons along it, so that the column's
    // current does not run the length of the li1.
    let contacts = (w - 2 * SD_LICON_END - LICON_SIZE) / LICON_PITCH + 1;
    let span = (contacts - 1) * LICON_PITCH + LICON_SIZE;
    let first = snap((w - span) / 2);
    let top = first + span + LI_LICON_ENCLOSURE;
    for column in 0..=mos.fingers as Nm {
        let region = sd_column(l, w, column);
        let x = (region.x0 + region.x1) / 2;
        let net = if column % 2 == 0 { inst.source } else { inst.drain };
        for k in 0..contacts {
            let y = first + k * LICON_PITCH;
            layout.add(
                Layer::Licon,
                Rect::new(x - LICON_SIZE / 2, y, x + LICON_SIZE / 2, y + LICON_SIZE),
                None,
            );
        }
        layout.add(
            Layer::Li,
            Rect::new(x - COLUMN_HALF, SD_LI_BOTTOM, x + COLUMN_HALF, top),
            Some(net),
        );
        let mut y = SD_MCON_Y0;
        while y + MCON_SIZE + MET1_MCON_ENCLOSURE <= top {
            layout.add(
                Layer::Mcon,
                Rect::new(x - MCON_SIZE / 2, y, x + MCON_SIZE / 2, y + MCON_SIZE),
                None,
            );
            y += MCON_PITCH;
        }
        layout.add(
            Layer::Met1,
            Rect::new(x - PAD_HALF, SD_PAD_BOTTOM, x + PAD_HALF, top),
            Some(net),
        );
        for via in [SD_VIA_Y, SD_VIA_Y - VIA_PITCH] {
            layout.add(Layer::Via, Rect::centred(x, via, VIA_SIZE, VIA_SIZE), None);
        }
        below.push(Access { net, x, y: SD_VIA_Y });
    }

    // GATES
    let gate_contacts = ((l - 2 * GATE_LICON_MARGIN - LICON_SIZE) / LICON_PITCH + 1).min(GATE_LICONS_MAX);
    let gate_span = (gate_contacts - 1) * LICON_PITCH + LICON_SIZE;
    let gate_mcons = [GATE_MCON_Y0, GATE_MCON_Y0 + MCON_PITCH];
    let gate_vias = [GATE_VIA_Y, GATE_VIA_Y + VIA_PITCH];
    for finger in 0..mos.fingers as Nm {
        let x0 = SD_WIDTH + finger * (SD_WIDTH + l);
        let centre = x0 + l / 2;
        let net = Some(inst.gate);
        layout.add(Layer::Poly, Rect::new(x0, POLY_BOTTOM, x0 + l, w + POLY_TOP), net);

        let left = snap(centre - gate_span / 2);
        for k in 0..gate_contacts {
            let x = left + k * LICON_PITCH;
            layout.add(
                Layer::Licon,
                Rect::new(x, w + GATE_LICON_Y0, x + LICON_SIZE, w + GATE_LICON_Y0 + LICON_SIZE),
                None,
            );
        }
        let contacts = Rect::new(
            left,
            w + GATE_LICON_Y0,
            left + gate_span,
            w + GATE_LICON_Y0 + LICON_SIZE,
        );
        layout.add(
            Layer::Npc,
            Rect::new(
                contacts.x0 - NPC_LICON_ENCLOSURE,
                w + NPC_Y0,
                contacts.x1 + NPC_LICON_ENCLOSURE,
                w + POLY_TOP,
            ),
            None,
        );
        let li_top = w + gate_mcons[1] + MCON_SIZE;
        layout.add(
            Layer::Li,
            Rect::new(
                contacts.x0 - LI_LICON_ENCLOSURE,
                w + GATE_LI_Y0,
                contacts.x1 + LI_LICON_ENCLOSURE,
                li_top,
            ),
            net,
        );
        for y in gate_mcons {
            layout.add(
                Layer::Mcon,
                Rect::new(centre - MCON_SIZE / 2, w + y, centre + MCON_SIZE / 2, w + y + MCON_SIZE),
                None,
            );
        }
        layout.add(
            Layer::Met1,
            Rect::new(
                centre - PAD_HALF,
                w + GATE_PAD_Y0,
                centre + PAD_HALF,
                w + gate_vias[1] + PAD_HALF,
            ),
            net,
        );
        for y in gate_vias {
            layout.add(Layer::Via, Rect::centred(centre, w + y, VIA_SIZE, VIA_SIZE), None);
        }
        above.push(Access {
            net: inst.gate,
            x: centre,
            y: w + GATE_VIA_Y,
        });
    }

    // PLACEMENT
    let axis = length / 2;
    let place = inst.place;
    let put = |x: Nm| if place.mirrored { 2 * axis - x } else { x } + place.x;
    for shape in &mut layout.shapes {
        if place.mirrored {
            shape.rect = shape.rect.mirrored(axis);
        }
        shape.rect = shape.rect.shifted(place.x, place.y);
    }
    for access in below.iter_mut().chain(above.iter_mut()) {
        access.x = put(access.x);
        access.y += place.y;
    }
    Ok(MosGeom { layout, below, above })
}

fn snap(v: Nm) -> Nm {
    v.div_euclid(crate::pdk::GRID) * crate::pdk::GRID
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Placement;

    fn device(w: Nm, fingers: u32) -> MosInstance {
        MosInstance {
            name: "XTEST".to_string(),
            mos: Mos {
                kind: MosKind::Nfet,
                w,
                l: 2000,
                fingers,
            },
            drain: 0,
            gate: 1,
            source: 2,
            bulk: 3,
            place: Placement::default(),
        }
    }

    fn inside(outer: &Rect, inner: &Rect) -> bool {
        outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
    }

    fn count(layout: &Layout, layer: Layer, area: &Rect) -> usize {
        layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer && inside(area, &s.rect))
            .count()
    }

    #[test]
    fn terminal_areas_follow_the_drawn_columns() {
        for (w, fingers) in [(420, 1), (4000, 1), (10_000, 3)] {
            let inst = device(w, fingers);
            let geom = draw(&inst).unwrap();
            let diffusion = geom.layout.shapes.iter().find(|s| s.layer == Layer::Diff).unwrap().rect;
            let mut area = [0; 2];
            for column in 0..=fingers as Nm {
                let region = sd_column(2000, w, column);
                assert!(inside(&diffusion, &region));
                assert!(
                    count(&geom.layout, Layer::Licon, &region) >= 1,
                    "column {column} has no licon"
                );
                area[(column % 2) as usize] += region.width() * region.height();
            }
            let terminals = terminals(&inst.mos);
            assert_eq!((terminals.source_area, terminals.drain_area), (area[0], area[1]));
            assert_eq!(area[0] + area[1], (fingers as Nm + 1) * SD_WIDTH * w);
        }
    }

    #[test]
    fn hand_figures_of_one_finger() {
        // One 4/2 um finger: 0.46 um x 4 um of each terminal, 2 x (0.46 + 4) um around it.
        let terminals = terminals(&device(4000, 1).mos);
        assert_eq!(terminals.drain_area, 1_840_000);
        assert_eq!(terminals.source_perimeter, 8_920);
    }

    #[test]
    fn every_terminal_has_two_mcons_and_two_vias() {
        for (w, fingers) in [(420, 1), (4000, 2)] {
            let geom = draw(&device(w, fingers)).unwrap();
            for pad in geom.layout.shapes.iter().filter(|s| s.layer == Layer::Met1) {
                let mcons = count(&geom.layout, Layer::Mcon, &pad.rect);
                let vias = count(&geom.layout, Layer::Via, &pad.rect);
                assert!(
                    mcons >= 2 && vias >= 2,
                    "W {w}: a pad with {mcons} mcons and {vias} vias"
                );
            }
            let pads = geom.layout.shapes.iter().filter(|s| s.layer == Layer::Met1).count();
            assert_eq!(pads, 2 * fingers as usize + 1);
        }
    }
}
