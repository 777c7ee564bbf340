//! Points, rectangles and transforms

use crate::units::{fmt_um, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Builds a rectangle from two corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(centre: Point, width: Nm, height: Nm) -> Self {
        Rect::new(
            centre.x - width / 2,
            centre.y - height / 2,
            centre.x - width / 2 + width,
            centre.y - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, point: Point) -> bool {
        point.x >= self.x0 && point.x <= self.x1 && point.y >= self.y0 && point.y <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// The common part of two overlapping rectangles.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        self.overlaps(other)
            .then(|| Rect::new(self.x0.max(other.x0), self.y0.max(other.y0), self.x1.min(other.x1), self.y1.min(other.y1)))
    }

    /// The corners in micrometres, for messages: "(0.67, 0.82) to (0.93, 7.18) um".
    pub fn um_text(&self) -> String {
        format!("({}, {}) to ({}, {}) um", fmt_um(self.x0), fmt_um(self.y0), fmt_um(self.x1), fmt_um(self.y1))
    }

    /// True when the two rectangles overlap or share an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }
}

/// Bounding box of a set of rectangles.
pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

/// Placement orientations used by rows and columns.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub enum Orient {
    #[default]
    R0,
    /// Mirrored about the x axis (y becomes -y).
    MX,
    /// Mirrored about the y axis (x becomes -x).
    MY,
    R180,
}

/// Orientation applied first, then the offset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub fn translate(x: Nm, y: Nm) -> Self {
        Transform { orient: Orient::R0, offset: Point::new(x, y) }
    }

    pub fn new(orient: Orient, x: Nm, y: Nm) -> Self {
        Transform { orient, offset: Point::new(x, y) }
    }

    pub fn point(&self, p: Point) -> Point {
        let (x, y) = match self.orient {
            Orient::R0 => (p.x, p.y),
            Orient::MX => (p.x, -p.y),
            Orient::MY => (-p.x, p.y),
            Orient::R180 => (-p.x, -p.y),
        };
        Point::new(x + self.offset.x, y + self.offset.y)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The transform that applies `inner` first and then `self`.
    pub fn then(&self, inner: &Transform) -> Transform {
        let orient = match (self.orient, inner.orient) {
            (a, Orient::R0) => a,
            (Orient::R0, b) => b,
            (Orient::MX, Orient::MX) | (Orient::MY, Orient::MY) | (Orient::R180, Orient::R180) => {
                Orient::R0
            }
            (Orient::MX, Orient::MY) | (Orient::MY, Orient::MX) => Orient::R180,
            (Orient::MX, Orient::R180) | (Orient::R180, Orient::MX) => Orient::MY,
            (Orient::MY, Orient::R180) | (Orient::R180, Orient::MY) => Orient::MX,
        };
        Transform { orient, offset: self.point(inner.offset) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn composes_mirrors() {
        let outer = Transform::new(Orient::MX, 100, 8000);
        let inner = Transform::new(Orient::MY, 50, 20);
        let p = Point::new(7, 3);
        assert_eq!(outer.then(&inner).point(p), outer.point(inner.point(p)));
        let r = Rect::new(0, 0, 10, 20);
        assert_eq!(Transform::new(Orient::MX, 0, 100).rect(&r), Rect::new(0, 80, 10, 100));
    }

    #[test]
    fn rect_basics() {
        let r = Rect::new(10, 20, 0, 0);
        assert_eq!((r.x0, r.y0, r.width(), r.height()), (0, 0, 10, 20));
        assert!(r.touches(&Rect::new(10, 0, 20, 5)));
        assert!(!r.overlaps(&Rect::new(10, 0, 20, 5)));
        assert_eq!(bbox([r, Rect::new(-5, 3, 2, 30)].iter()), Some(Rect::new(-5, 0, 10, 30)));
        assert_eq!(r.intersection(&Rect::new(5, 10, 30, 40)), Some(Rect::new(5, 10, 10, 20)));
        assert_eq!(Rect::new(5, 10, 30, 40).intersection(&r), Some(Rect::new(5, 10, 10, 20)));
        assert_eq!(r.intersection(&Rect::new(10, 0, 20, 5)), None);
        assert_eq!(Rect::new(670, 820, 930, 7180).um_text(), "(0.67, 0.82) to (0.93, 7.18) um");
    }
}
