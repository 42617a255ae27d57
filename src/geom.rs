use crate::pdk::{Layer, Nm};

pub type NetId = usize;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A square or rectangle of the given size centred on (x, y).
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x + width - width / 2,
            y + height - height / 2,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn shifted(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Reflected about the vertical line x = axis.
    pub fn mirrored(&self, axis: Nm) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// True where the two share area or touch.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, x: Nm, y: Nm) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<NetId>,
    /// Part of the net's pin in the abstract.
    pub pin: bool,
}

/// A port label; its text is the net's name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
    pub net: NetId,
}

#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<NetId>) {
        self.shapes.push(Shape {
            layer,
            rect,
            net,
            pin: false,
        });
    }

    pub fn add_pin(&mut self, layer: Layer, rect: Rect, net: NetId) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net),
            pin: true,
        });
    }

    pub fn extend(&mut self, other: Layout) {
        self.shapes.extend(other.shapes);
        self.labels.extend(other.labels);
    }

    pub fn bbox(&self) -> Option<Rect> {
        let mut rects = self.shapes.iter().map(|s| s.rect);
        let first = rects.next()?;
        Some(rects.fold(first, |acc, r| acc.union(&r)))
    }

    pub fn shift(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shifted(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
    }

    /// Moves the layout so that its bounding box starts at the origin.
    pub fn to_origin(&mut self) {
        if let Some(b) = self.bbox() {
            self.shift(-b.x0, -b.y0);
        }
    }
}
