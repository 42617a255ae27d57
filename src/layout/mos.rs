//! One nfet_01v8_lvt with its fingers side by side. Sources and drains are reached from below
//! and gates from above, each through a via on a met1 pad, where a met2 riser takes over.

use anyhow::{ensure, Result};

use super::{Layout, Rect};
use crate::circuit::{MosInstance, MosKind, NetId};
use crate::pdk::rules::*;
use crate::pdk::{Layer, Nm, L_MIN};

// DRAWN DIMENSIONS
pub const SD_WIDTH: Nm = 460; // source or drain region along the channel
const LICON_PITCH: Nm = LICON_SIZE + LICON_SPACE;
const SD_LICON_END: Nm = 120; // diffusion past the end contacts of a column
const COLUMN_HALF: Nm = LICON_SIZE / 2 + LI_LICON_ENCLOSURE;
const PAD_HALF: Nm = VIA_SIZE / 2 + MET_VIA_ENCLOSURE; // met1 pad and met2 riser
const GATE_LICON_MARGIN: Nm = 90; // poly past a gate contact along the channel
const GATE_LICONS_MAX: Nm = 4;
pub const MIN_WIDTH: Nm = 420; // narrowest nfet_01v8_lvt that the kit models

// HEIGHTS BELOW THE DIFFUSION
const POLY_BOTTOM: Nm = -200;
const SD_LI_BOTTOM: Nm = -330;
const SD_MCON_Y0: Nm = -250;
const SD_PAD_TOP: Nm = -20;
pub const SD_VIA_Y: Nm = -565;
const SD_PAD_BOTTOM: Nm = SD_VIA_Y - PAD_HALF;

// HEIGHTS ABOVE THE DIFFUSION
const GATE_LICON_Y0: Nm = 250;
const POLY_TOP: Nm = 520;
const NPC_Y0: Nm = 150;
const GATE_LI_Y0: Nm = 170;
const GATE_LI_Y1: Nm = 810;
const GATE_MCON_Y0: Nm = 560;
const GATE_PAD_Y0: Nm = 500;
pub const GATE_VIA_Y: Nm = 975;
const GATE_PAD_TOP: Nm = GATE_VIA_Y + PAD_HALF;

/// A via centre on a met1 pad where a riser joins the device.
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

/// Length of the diffusion along the channel.
pub fn diffusion_length(l: Nm, fingers: u32) -> Nm {
    fingers as Nm * l + (fingers as Nm + 1) * SD_WIDTH
}

/// Extent of every drawn shape, relative to the diffusion's lower-left corner, without implants.
pub fn outline(l: Nm, w: Nm, fingers: u32) -> Rect {
    Rect::new(0, SD_PAD_BOTTOM, diffusion_length(l, fingers), w + GATE_PAD_TOP)
}

/// Draws the device at its placement. The implants are left to the caller where
/// neighbouring devices share them, because their spacing rules forbid narrow gaps.
pub fn draw(inst: &MosInstance, implants: bool) -> Result<MosGeom> {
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
    if implants {
        let diff = Rect::new(0, 0, length, w);
        layout.add(Layer::Nsdm, diff.grow(SDM_ENCLOSURE), None);
        layout.add(Layer::Lvtn, diff.grow(LVTN_GATE_ENCLOSURE), None);
    }

    // SOURCE AND DRAIN COLUMNS
    let contacts = (w - 2 * SD_LICON_END - LICON_SIZE) / LICON_PITCH + 1;
    let span = (contacts - 1) * LICON_PITCH + LICON_SIZE;
    let first = snap((w - span) / 2);
    for column in 0..=mos.fingers as Nm {
        let x = SD_WIDTH / 2 + column * (SD_WIDTH + l);
        let net = if column % 2 == 0 { inst.source } else { inst.drain };
        for k in 0..contacts {
            let y = first + k * LICON_PITCH;
            layout.add(
                Layer::Licon,
                Rect::new(x - LICON_SIZE / 2, y, x + LICON_SIZE / 2, y + LICON_SIZE),
                None,
            );
        }
        let top = first + span + LI_LICON_ENCLOSURE;
        layout.add(
            Layer::Li,
            Rect::new(x - COLUMN_HALF, SD_LI_BOTTOM, x + COLUMN_HALF, top),
            Some(net),
        );
        layout.add(
            Layer::Mcon,
            Rect::new(x - MCON_SIZE / 2, SD_MCON_Y0, x + MCON_SIZE / 2, SD_MCON_Y0 + MCON_SIZE),
            None,
        );
        layout.add(
            Layer::Met1,
            Rect::new(x - PAD_HALF, SD_PAD_BOTTOM, x + PAD_HALF, SD_PAD_TOP),
            Some(net),
        );
        layout.add(Layer::Via, Rect::centred(x, SD_VIA_Y, VIA_SIZE, VIA_SIZE), None);
        below.push(Access { net, x, y: SD_VIA_Y });
    }

    // GATES
    let gate_contacts = ((l - 2 * GATE_LICON_MARGIN - LICON_SIZE) / LICON_PITCH + 1).min(GATE_LICONS_MAX);
    let gate_span = (gate_contacts - 1) * LICON_PITCH + LICON_SIZE;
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
        layout.add(
            Layer::Li,
            Rect::new(
                contacts.x0 - LI_LICON_ENCLOSURE,
                w + GATE_LI_Y0,
                contacts.x1 + LI_LICON_ENCLOSURE,
                w + GATE_LI_Y1,
            ),
            net,
        );
        layout.add(
            Layer::Mcon,
            Rect::new(
                centre - MCON_SIZE / 2,
                w + GATE_MCON_Y0,
                centre + MCON_SIZE / 2,
                w + GATE_MCON_Y0 + MCON_SIZE,
            ),
            None,
        );
        layout.add(
            Layer::Met1,
            Rect::new(centre - PAD_HALF, w + GATE_PAD_Y0, centre + PAD_HALF, w + GATE_PAD_TOP),
            net,
        );
        layout.add(
            Layer::Via,
            Rect::centred(centre, w + GATE_VIA_Y, VIA_SIZE, VIA_SIZE),
            None,
        );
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
