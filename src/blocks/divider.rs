//! The alpha and beta MOSFET-only current dividers: two NMOS R-2R ladders of unit devices
//! whose bit switches send each branch to sum or dump, in one mirrored row inside a p-tap ring.

use anyhow::{bail, ensure, Context, Result};

use crate::circuit::{Cell, Direction, Mos, MosKind, NetId, Signal};
use crate::geom::{Layout, Rect};
use crate::layout::mos;
use crate::layout::ring::{self, RING_WIDTH};
use crate::layout::route::{Channel, Reach, Wire, LANDING_HALF, RISER_HALF, TRACK_WIDTH};
use crate::pdk::rules::*;
use crate::pdk::{Nm, GRID};
use crate::units::{format_quantity, format_significant};

pub const MAX_BITS: u32 = 6;
pub const IREF_MIN: f64 = 1e-6;
pub const IREF_MAX: f64 = 100e-6;
pub const UNIT_L: Nm = 1100; // 2.42 um2 at 10 uA, the smallest unit that the mismatch row allows (doc/mocd.rst)
pub const UNIT_L_MIN: Nm = 350;
pub const UNIT_L_MAX: Nm = 4000;
// W/L of a unit at 10 uA; W follows IREF at a fixed L, so the drop across the ladder stays the same
const ASPECT_AT_10UA: f64 = 2.0;
pub const MAX_FINGER_WIDTH: Nm = 10_000; // wider units are split, to keep LU.2's 15 um to the ring

// Neighbouring devices share their implants, and their li1 columns and met2 risers stand
// farther apart than their diffusions, so diffusion spacing sets the row.
const ROW_GAP: Nm = DIFFTAP_SPACE;

// The ring's tap faces n-diffusion at the row's ends and met1 pads above and below it.
const RING_CLEAR: Nm = DIFFTAP_SPACE;
const _: () = assert!(RING_CLEAR >= 2 * SDM_ENCLOSURE && RING_CLEAR >= LI_SPACE && RING_CLEAR >= MET1_SPACE);
const TRACK_CLEAR: Nm = MET1_SPACE; // ring met1 to the first track's met1

// Sum and dump leave the channel side by side at the row centre, so that one's riser clears
// the other's landing.
const PORT_OFFSET: Nm = (LANDING_HALF + RISER_HALF + MET2_SPACE) / 2;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DividerPair {
    pub bits: u32,
    pub unit: Mos,
}

/// One ladder as it was added to the cell: its devices in row order, and every net of its
/// own in the order made. Net i of beta is the twin of net i of alpha.
struct Ladder {
    row: Vec<usize>,
    nets: Vec<NetId>,
}

impl DividerPair {
    /// The pair for `bits` bits fed with `iref` amperes, of units of the standard length.
    pub fn new(bits: u32, iref: f64) -> Result<Self> {
        Self::with_unit_length(bits, iref, UNIT_L)
    }

    /// The pair with units `l` nm long, of W/L 2 at 10 uA.
    pub fn with_unit_length(bits: u32, iref: f64, l: Nm) -> Result<Self> {
        Self::check_bits(bits)?;
        Self::check_iref(iref)?;
        Self::check_unit_length(l as f64 * 1e-9)?;
        let drawn = iref / 10e-6 * ASPECT_AT_10UA * l as f64;
        let total = ((drawn / 10.0).round() as Nm * 10).max(mos::MIN_WIDTH);
        let fingers = (total + MAX_FINGER_WIDTH - 1) / MAX_FINGER_WIDTH;
        let width = (total as f64 / fingers as f64 / 10.0).round() as Nm * 10;
        Ok(DividerPair {
            bits,
            unit: Mos {
                kind: MosKind::Nfet,
                w: width,
                l,
                fingers: fingers as u32,
            },
        })
    }

    /// Checks a count of bits given as a number or as its decimal text, so that a count below
    /// zero or too large for any integer type is still reported as written.
    pub fn check_bits(bits: impl std::fmt::Display) -> Result<u32> {
        let text = bits.to_string();
        text.parse::<u32>()
            .ok()
            .filter(|bits| (1..=MAX_BITS).contains(bits))
            .with_context(|| format!("a divider has 1 to {MAX_BITS} bits, not {text}"))
    }

    pub fn check_iref(iref: f64) -> Result<()> {
        let (least, most) = (IREF_MIN, IREF_MAX);
        if (least..=most).contains(&iref) {
            return Ok(());
        }

        // A value just past a limit rounds onto it at 4 digits, so it is shown in full instead.
        let limits = [format_quantity(least, "A"), format_quantity(most, "A")];
        let mut shown = format_quantity(iref, "A");
        if limits.contains(&shown) {
            shown = format_significant(iref, "A", 15);
        }
        bail!("the dividers are drawn for {} to {}, not {shown}", limits[0], limits[1])
    }

    /// Checks a unit length in metres and returns it in nm: within the range and on the grid.
    pub fn check_unit_length(l: f64) -> Result<Nm> {
        // A length read in metres lands a few 1e-13 nm off its whole number of nm.
        let nm = l * 1e9;
        let slack = 1e-6;
        let (least, most) = (UNIT_L_MIN as f64 * 1e-9, UNIT_L_MAX as f64 * 1e-9);
        if !(nm >= UNIT_L_MIN as f64 - slack && nm <= UNIT_L_MAX as f64 + slack) {
            let mut shown = format_quantity(l, "m");
            if shown == format_quantity(least, "m") || shown == format_quantity(most, "m") {
                shown = format_significant(l, "m", 15);
            }
            bail!(
                "the unit devices are {} to {} long, not {shown}",
                format_quantity(least, "m"),
                format_quantity(most, "m")
            );
        }
        let snapped = (nm / GRID as f64).round() as Nm * GRID;
        ensure!(
            (nm - snapped as f64).abs() < slack,
            "a unit length of {} is off the {GRID} nm grid",
            format_significant(l, "m", 15)
        );
        Ok(snapped)
    }

    pub fn name(&self) -> String {
        format!("mocd{}", self.bits)
    }

    pub fn build(&self) -> Result<Cell> {
        let mut cell = Cell::new(
            &self.name(),
            &format!("alpha and beta MOSFET-only current dividers, {} bits", self.bits),
        );

        // PORTS
        cell.port("ain", Direction::InOut, Signal::Analog);
        cell.port("bin", Direction::InOut, Signal::Analog);
        let sum = cell.port("sum", Direction::InOut, Signal::Analog);
        let dump = cell.port("dump", Direction::InOut, Signal::Analog);
        for side in ["a", "b"] {
            cell.port(&format!("en{side}"), Direction::Input, Signal::Digital);
            cell.port(&format!("en{side}_n"), Direction::Input, Signal::Digital);
        }
        for side in ["a", "b"] {
            for suffix in ["", "_n"] {
                for bit in 0..self.bits {
                    cell.port(&format!("{side}{bit}{suffix}"), Direction::Input, Signal::Digital);
                }
            }
        }
        let vdd = cell.port("vdd", Direction::InOut, Signal::Supply);
        let vss = cell.port("vss", Direction::Ground, Signal::Supply);

        // DEVICES
        let rails = Rails { sum, dump, vdd, vss };
        let alpha = self.ladder(&mut cell, "a", rails);
        let beta = self.ladder(&mut cell, "b", rails);
        let dummy = |cell: &mut Cell, name: &str| cell.add_mos(name, self.unit, vss, vss, vss, vss);
        let left = dummy(&mut cell, "XDUMMY_L");
        let middle = dummy(&mut cell, "XDUMMY_M");
        let right = dummy(&mut cell, "XDUMMY_R");

        // ROW
        // Beta is alpha reflected about the row centre: each pair of like devices shares
        // the centroid, and the sum and dump wiring of one half mirrors the other.
        let mut row: Vec<(usize, bool)> = vec![(left, false)];
        row.extend(alpha.row.iter().map(|&d| (d, false)));
        row.push((middle, false));
        row.extend(beta.row.iter().rev().map(|&d| (d, true)));
        row.push((right, true));
        let pitch = mos::diffusion_length(self.unit.l, self.unit.fingers) + ROW_GAP;
        for (slot, &(device, mirrored)) in row.iter().enumerate() {
            let place = &mut cell.devices[device].place;
            place.x = slot as Nm * pitch;
            place.y = 0;
            place.mirrored = mirrored;
        }

        cell.layout = self.draw(&cell, &alpha, &beta, rails)?;
        Ok(cell)
    }

    /// Adds one ladder. Node k of the ladder carries bit (bits - 1 - k); the last node also
    /// carries the terminating branch, whose switches follow the enable, so sum takes
    /// (b + 1) / 2^n. Every ladder gate is at VDD, and a disabled ladder sends all of its
    /// branches to dump, because the codes on its bit switches are then low.
    fn ladder(&self, cell: &mut Cell, side: &str, rails: Rails) -> Ladder {
        let Rails { sum, dump, vdd, vss } = rails;
        let upper = side.to_uppercase();
        let input = cell.net(&format!("{side}in"));
        let enable = cell.net(&format!("en{side}"));
        let disable = cell.net(&format!("en{side}_n"));
        let mut nets = vec![input, enable, disable];
        let mut row = Vec::new();
        let mut node = input;
        for k in 0..self.bits {
            let bit = self.bits - 1 - k;
            if k > 0 {
                let next = cell.net(&format!("{side}_n{k}"));
                nets.push(next);
                row.push(cell.add_mos(&format!("X{upper}_S{k}"), self.unit, node, vdd, next, vss));
                node = next;
            }
            let leg = cell.net(&format!("{side}_l{bit}"));
            let on = cell.net(&format!("{side}{bit}"));
            let off = cell.net(&format!("{side}{bit}_n"));
            nets.extend([leg, on, off]);
            row.push(cell.add_mos(&format!("X{upper}_U{bit}"), self.unit, node, vdd, leg, vss));
            row.push(cell.add_mos(&format!("X{upper}_W{bit}S"), self.unit, leg, on, sum, vss));
            row.push(cell.add_mos(&format!("X{upper}_W{bit}D"), self.unit, leg, off, dump, vss));
        }
        let leg = cell.net(&format!("{side}_lt"));
        nets.push(leg);
        row.push(cell.add_mos(&format!("X{upper}_UT"), self.unit, node, vdd, leg, vss));
        row.push(cell.add_mos(&format!("X{upper}_WTS"), self.unit, leg, enable, sum, vss));
        row.push(cell.add_mos(&format!("X{upper}_WTD"), self.unit, leg, disable, dump, vss));
        Ladder { row, nets }
    }

    fn draw(&self, cell: &Cell, alpha: &Ladder, beta: &Ladder, rails: Rails) -> Result<Layout> {
        let mut layout = Layout::default();
        let mut below = Vec::new();
        let mut above = Vec::new();
        let mut devices: Option<Rect> = None;
        for device in &cell.devices {
            let geom = mos::draw(device)?;
            let extent = geom
                .layout
                .bbox()
                .with_context(|| format!("{}: {} draws nothing", cell.name, device.name))?;
            devices = Some(devices.map_or(extent, |d| d.union(&extent)));
            below.extend(geom.below);
            above.extend(geom.above);
            layout.extend(geom.layout);
        }
        let devices = devices.with_context(|| format!("{} has no devices", cell.name))?;

        // SHARED IMPLANTS
        let tallest = cell.devices.iter().map(|d| d.mos.w).max().unwrap_or(self.unit.w);
        layout.extend(mos::implants(Rect::new(devices.x0, 0, devices.x1, tallest)));

        // GUARD RING
        let inner = devices.grow(RING_CLEAR);
        layout.extend(ring::draw(inner, rails.vss));
        let outer = inner.grow(RING_WIDTH);
        let ring_bottom = inner.y0 - RING_WIDTH / 2;
        let ring_top = inner.y1 + RING_WIDTH / 2;
        let clear = TRACK_CLEAR + TRACK_WIDTH / 2;

        // CHANNELS
        // Sources and drains are routed below the row, gates above. The alpha half is packed
        // first, and each beta net then takes its alpha twin's track.
        let below_channel = Channel {
            first: outer.y0 - clear,
            down: true,
            left: outer.x0,
            right: outer.x1,
        };
        let above_channel = Channel {
            first: outer.y1 + clear,
            down: false,
            left: outer.x0,
            right: outer.x1,
        };
        let centre = ((devices.x0 + devices.x1) / 2).div_euclid(GRID) * GRID;
        let mut wires_below = self.wires(cell, &below, alpha, beta, rails.vss, ring_bottom);
        let mut wires_above = self.wires(cell, &above, alpha, beta, rails.vss, ring_top);
        for wire in &mut wires_below {
            if wire.net == rails.sum {
                wire.port_x = Some(centre - PORT_OFFSET);
            } else if wire.net == rails.dump {
                wire.port_x = Some(centre + PORT_OFFSET);
            }
        }
        for (channel, wires) in [(&below_channel, &mut wires_below), (&above_channel, &mut wires_above)] {
            let split = wires
                .iter()
                .position(|w| beta.nets.contains(&w.net))
                .unwrap_or(wires.len());
            let (first, rest) = wires.split_at_mut(split);
            channel.assign(first);
            for wire in rest.iter_mut() {
                let twin = beta
                    .nets
                    .iter()
                    .position(|&n| n == wire.net)
                    .and_then(|i| alpha.nets.get(i));
                wire.track = first.iter().find(|w| Some(&w.net) == twin).and_then(|w| w.track);
                ensure!(
                    wire.track.is_some(),
                    "{}: beta net {} has no alpha twin in its channel",
                    cell.name,
                    cell.nets[wire.net]
                );
            }
            layout.extend(channel.draw(wires));
        }
        layout.to_origin();
        Ok(layout)
    }

    /// Every net that reaches the channel, with its risers: shared nets first, then alpha's,
    /// then beta's. Ports run to the cell edge on their own ladder's side, and sum and dump
    /// leave at the row centre, so that both ladders see the same bus resistance.
    fn wires(
        &self,
        cell: &Cell,
        access: &[mos::Access],
        alpha: &Ladder,
        beta: &Ladder,
        vss: NetId,
        ring_y: Nm,
    ) -> Vec<Wire> {
        let side = |net: NetId| {
            if alpha.nets.contains(&net) {
                1
            } else if beta.nets.contains(&net) {
                2
            } else {
                0
            }
        };
        let mut nets: Vec<NetId> = Vec::new();
        for a in access {
            if !nets.contains(&a.net) {
                nets.push(a.net);
            }
        }
        nets.sort_by_key(|&net| side(net));

        nets.into_iter()
            .map(|net| {
                let port = cell.is_port(net);
                let reach = match (port, side(net)) {
                    (false, _) => Reach::Span,
                    (true, 1) => Reach::Left,
                    (true, 2) => Reach::Right,
                    (true, _) => Reach::Both,
                };
                let mut wire = Wire::new(net, reach, port);
                wire.points = access.iter().filter(|a| a.net == net).map(|a| (a.x, a.y)).collect();
                if net == vss {
                    wire.fixed_y = Some(ring_y);
                }
                wire
            })
            .collect()
    }
}

#[derive(Clone, Copy)]
struct Rails {
    sum: NetId,
    dump: NetId,
    vdd: NetId,
    vss: NetId,
}
