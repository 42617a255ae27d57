//! Channel routing: horizontal met1 tracks beside a row of devices, met2 risers from each
//! device via to its net's track, and a via where they meet.

use crate::geom::{Label, Layout, NetId, Rect};
use crate::pdk::rules::*;
use crate::pdk::{Layer, Nm};

pub const TRACK_WIDTH: Nm = VIA_SIZE + 2 * MET_VIA_ENCLOSURE;
pub const TRACK_PITCH: Nm = TRACK_WIDTH + MET1_SPACE;
pub const RISER_HALF: Nm = VIA_SIZE / 2 + MET_VIA_ENCLOSURE;
const VIA_PITCH: Nm = VIA_SIZE + VIA_SPACE;
pub const LANDING_HALF: Nm = VIA_PITCH / 2 + RISER_HALF; // met2 where a riser meets its track
const TRACK_END: Nm = LANDING_HALF; // track past its outermost riser
const TRACK_GAP: Nm = MET1_SPACE; // between two wires that share a track
const LABEL_INSET: Nm = 300;

/// How far a wire's track runs.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reach {
    /// From its first via to its last.
    Span,
    /// On to the channel's left end, where its pin is.
    Left,
    Right,
    Both,
}

/// One net in a channel. A wire with `fixed_y` lands on a shape drawn elsewhere (a ring side)
/// and gets no track of its own. A pin wire with `port_x` leaves its track there on met2 for
/// the channel's outer edge, where its pin is, and its track spans only what it joins.
#[derive(Clone, Debug)]
pub struct Wire {
    pub net: NetId,
    pub points: Vec<(Nm, Nm)>,
    pub reach: Reach,
    pub pin: bool,
    pub fixed_y: Option<Nm>,
    pub track: Option<usize>,
    pub port_x: Option<Nm>,
}

impl Wire {
    pub fn new(net: NetId, reach: Reach, pin: bool) -> Self {
        Wire {
            net,
            points: Vec::new(),
            reach,
            pin,
            fixed_y: None,
            track: None,
            port_x: None,
        }
    }
}

/// Tracks run from `left` to `right`. Track 0 lies at `first`, and each further one a pitch
/// farther from the devices: downwards when `down`.
#[derive(Clone, Copy, Debug)]
pub struct Channel {
    pub first: Nm,
    pub down: bool,
    pub left: Nm,
    pub right: Nm,
}

impl Channel {
    pub fn track_y(&self, track: usize) -> Nm {
        let offset = track as Nm * TRACK_PITCH;
        if self.down {
            self.first - offset
        } else {
            self.first + offset
        }
    }

    fn extent(&self, wire: &Wire) -> (Nm, Nm) {
        let xs = || wire.points.iter().map(|p| p.0).chain(wire.port_x);
        let low = xs().min().unwrap_or(self.left) - TRACK_END;
        let high = xs().max().unwrap_or(self.right) + TRACK_END;
        match (wire.port_x, wire.reach) {
            (Some(_), _) | (None, Reach::Span) => (low, high),
            (None, Reach::Left) => (self.left, high),
            (None, Reach::Right) => (low, self.right),
            (None, Reach::Both) => (self.left, self.right),
        }
    }

    /// Left-edge track assignment for the wires that have none yet. Wires already on a track
    /// keep it and block it.
    pub fn assign(&self, wires: &mut [Wire]) {
        let mut used: Vec<Vec<(Nm, Nm)>> = Vec::new();
        let block = |used: &mut Vec<Vec<(Nm, Nm)>>, track: usize, span: (Nm, Nm)| {
            if used.len() <= track {
                used.resize(track + 1, Vec::new());
            }
            used[track].push(span);
        };
        for wire in wires.iter() {
            if let (Some(track), None) = (wire.track, wire.fixed_y) {
                block(&mut used, track, self.extent(wire));
            }
        }

        let mut order: Vec<usize> = (0..wires.len())
            .filter(|&i| wires[i].track.is_none() && wires[i].fixed_y.is_none())
            .collect();
        order.sort_by_key(|&i| self.extent(&wires[i]).0);
        for i in order {
            let span = self.extent(&wires[i]);
            let free = |spans: &Vec<(Nm, Nm)>| {
                spans
                    .iter()
                    .all(|&(a, b)| span.1 + TRACK_GAP <= a || b + TRACK_GAP <= span.0)
            };
            let track = used.iter().position(free).unwrap_or(used.len());
            block(&mut used, track, span);
            wires[i].track = Some(track);
        }
    }

    /// Number of tracks that the wires take.
    pub fn tracks(&self, wires: &[Wire]) -> usize {
        wires
            .iter()
            .filter(|w| w.fixed_y.is_none())
            .filter_map(|w| w.track)
            .map(|t| t + 1)
            .max()
            .unwrap_or(0)
    }

    pub fn draw(&self, wires: &[Wire]) -> Layout {
        let mut layout = Layout::default();
        let tracks = self.tracks(wires).max(1);
        let edge = self.track_y(tracks - 1) + if self.down { -TRACK_WIDTH / 2 } else { TRACK_WIDTH / 2 };
        for wire in wires {
            let y = match (wire.fixed_y, wire.track) {
                (Some(y), _) => y,
                (None, Some(track)) => self.track_y(track),
                (None, None) => panic!("wire of net {} has no track", wire.net),
            };
            let track_pin = wire.pin && wire.port_x.is_none();
            if wire.fixed_y.is_none() {
                let (x0, x1) = self.extent(wire);
                let rect = Rect::new(x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2);
                if track_pin {
                    layout.add_pin(Layer::Met1, rect, wire.net);
                    let x = match wire.reach {
                        Reach::Right => x1 - LABEL_INSET,
                        _ => x0 + LABEL_INSET,
                    };
                    layout.labels.push(Label {
                        layer: Layer::Met1,
                        x,
                        y,
                        net: wire.net,
                    });
                } else {
                    layout.add(Layer::Met1, rect, Some(wire.net));
                }
            }
            for &(x, from) in &wire.points {
                layout.add(Layer::Met2, riser(x, from, y), Some(wire.net));
                layout.extend(landing(x, y, wire.net));
            }
            if let (Some(x), true) = (wire.port_x, wire.pin) {
                let (near, far) = if self.down {
                    (y + RISER_HALF, edge)
                } else {
                    (y - RISER_HALF, edge)
                };
                layout.add_pin(
                    Layer::Met2,
                    Rect::new(x - RISER_HALF, near, x + RISER_HALF, far),
                    wire.net,
                );
                layout.extend(landing(x, y, wire.net));
                let inset = if self.down { LABEL_INSET } else { -LABEL_INSET };
                layout.labels.push(Label {
                    layer: Layer::Met2,
                    x,
                    y: edge + inset,
                    net: wire.net,
                });
            }
        }
        layout
    }
}

/// A met2 riser from a device via at `from` to the track at `y`.
fn riser(x: Nm, from: Nm, y: Nm) -> Rect {
    Rect::new(
        x - RISER_HALF,
        from.min(y) - RISER_HALF,
        x + RISER_HALF,
        from.max(y) + RISER_HALF,
    )
}

/// Two vias side by side on the track, under a met2 landing.
fn landing(x: Nm, y: Nm, net: NetId) -> Layout {
    let mut layout = Layout::default();
    layout.add(
        Layer::Met2,
        Rect::new(x - LANDING_HALF, y - RISER_HALF, x + LANDING_HALF, y + RISER_HALF),
        Some(net),
    );
    for dx in [-VIA_PITCH / 2, VIA_PITCH / 2] {
        layout.add(Layer::Via, Rect::centred(x + dx, y, VIA_SIZE, VIA_SIZE), None);
    }
    layout
}

#[cfg(test)]
mod tests {
    use super::*;

    fn channel() -> Channel {
        Channel {
            first: 0,
            down: true,
            left: 0,
            right: 100_000,
        }
    }

    fn wire(net: NetId, xs: &[Nm], reach: Reach) -> Wire {
        let mut wire = Wire::new(net, reach, false);
        wire.points = xs.iter().map(|&x| (x, 5_000)).collect();
        wire
    }

    #[test]
    fn wires_apart_share_a_track_and_overlapping_ones_do_not() {
        let mut wires = vec![
            wire(0, &[1_000, 10_000], Reach::Span),
            wire(1, &[20_000, 30_000], Reach::Span),
            wire(2, &[5_000, 25_000], Reach::Span),
        ];
        channel().assign(&mut wires);
        assert_eq!(wires[0].track, wires[1].track);
        assert_ne!(wires[0].track, wires[2].track);
        assert_eq!(channel().tracks(&wires), 2);

        // The same wires in the other order take as many tracks.
        wires.reverse();
        for w in &mut wires {
            w.track = None;
        }
        channel().assign(&mut wires);
        assert_eq!(channel().tracks(&wires), 2);
    }

    #[test]
    fn extent_takes_the_outermost_points_in_either_order() {
        let ascending = wire(0, &[1_000, 9_000, 4_000], Reach::Span);
        let descending = wire(0, &[9_000, 4_000, 1_000], Reach::Span);
        let expected = (1_000 - TRACK_END, 9_000 + TRACK_END);
        assert_eq!(channel().extent(&ascending), expected);
        assert_eq!(channel().extent(&descending), expected);

        // A port beyond the points widens the span on its own side only.
        for xs in [[2_000, 6_000], [6_000, 2_000]] {
            let mut left = wire(0, &xs, Reach::Both);
            left.port_x = Some(500);
            assert_eq!(channel().extent(&left), (500 - TRACK_END, 6_000 + TRACK_END));
            let mut right = wire(0, &xs, Reach::Both);
            right.port_x = Some(8_000);
            assert_eq!(channel().extent(&right), (2_000 - TRACK_END, 8_000 + TRACK_END));
        }
        assert_eq!(
            channel().extent(&wire(0, &[3_000, 1_000], Reach::Left)),
            (0, 3_000 + TRACK_END)
        );
        assert_eq!(
            channel().extent(&wire(0, &[3_000, 1_000], Reach::Right)),
            (1_000 - TRACK_END, 100_000)
        );
    }

    #[test]
    fn a_port_leaves_its_track_for_the_outer_edge() {
        let mut sum = wire(0, &[1_000, 9_000], Reach::Both);
        sum.pin = true;
        sum.port_x = Some(5_000);
        let mut other = wire(1, &[2_000, 8_000], Reach::Span);
        other.track = Some(1);
        sum.track = Some(0);
        let drawn = channel().draw(&[sum, other]);
        let pins: Vec<_> = drawn.shapes.iter().filter(|s| s.pin).collect();
        assert_eq!(pins.len(), 1);
        assert_eq!(pins[0].layer, Layer::Met2);
        let edge = channel().track_y(1) - TRACK_WIDTH / 2;
        assert_eq!(pins[0].rect.y0, edge);
        assert!(pins[0].rect.contains(5_000, channel().track_y(0)));
        assert_eq!(drawn.labels.len(), 1);
        assert!(pins[0].rect.contains(drawn.labels[0].x, drawn.labels[0].y));
        let vias = drawn.shapes.iter().filter(|s| s.layer == Layer::Via).count();
        assert_eq!(vias, 2 * 5);
    }

    #[test]
    fn a_gap_just_under_the_minimum_takes_a_new_track() {
        let end = TRACK_END;
        let mut wires = vec![
            wire(0, &[1_000], Reach::Span),
            wire(1, &[1_000 + 2 * end + TRACK_GAP - 5], Reach::Span),
            wire(2, &[1_000 + 2 * end + TRACK_GAP + 5_000], Reach::Span),
        ];
        channel().assign(&mut wires);
        assert_ne!(wires[0].track, wires[1].track);
        let mut apart = vec![
            wire(0, &[1_000], Reach::Span),
            wire(1, &[1_000 + 2 * end + TRACK_GAP], Reach::Span),
        ];
        channel().assign(&mut apart);
        assert_eq!(apart[0].track, apart[1].track);
    }

    #[test]
    fn assigned_and_fixed_wires_keep_their_places() {
        let mut full = wire(0, &[50_000], Reach::Both);
        full.track = Some(0);
        let mut ring = wire(1, &[40_000], Reach::Span);
        ring.fixed_y = Some(3_000);
        let mut wires = vec![
            full,
            ring,
            wire(2, &[10_000], Reach::Left),
            wire(3, &[90_000], Reach::Right),
        ];
        channel().assign(&mut wires);
        assert_eq!(wires[0].track, Some(0));
        assert_eq!(wires[1].track, None);
        assert_eq!(wires[2].track, Some(1));
        assert_eq!(wires[3].track, Some(1));

        let drawn = channel().draw(&wires);
        let met2 = drawn.shapes.iter().filter(|s| s.layer == Layer::Met2).count();
        let tracks = drawn.shapes.iter().filter(|s| s.layer == Layer::Met1).count();
        assert_eq!((met2, tracks), (2 * 4, 3));
        let y = channel().track_y(1);
        assert_eq!(y, -TRACK_PITCH);
        for x in [40_000 - VIA_PITCH / 2, 40_000 + VIA_PITCH / 2] {
            assert!(drawn
                .shapes
                .iter()
                .any(|s| s.layer == Layer::Via && s.rect.contains(x, 3_000)));
        }
    }
}
