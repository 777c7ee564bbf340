//! Guard ring

use crate::cell::{Cell, Shape};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::prim::tap::{contact_row, snap_down};
use crate::tech::sg13g2::{rules::*, Layer};
use crate::units::{fmt_um, Nm};

/// Narrowest ring: one contact and its Activ enclosure.
pub const MIN_WIDTH: Nm = CNT_A + 2 * CNT_C;
/// Widest ring. Up to this width its Metal1 stays clear of M1.f, which applies to lines wider
/// than 10 um, and its Activ stays within LU.d and LU.d1 of the middle contacts.
pub const MAX_WIDTH: Nm = 10_000;
/// Most contact rows across a side, because five rows along five columns or more form an array
/// that needs Cnt.b1.
pub const MAX_ROWS: usize = 4;
/// Space between the contacts of two sides that meet at a corner. The deck joins contacts
/// closer than Cnt.b1 into one array, and two joined sides could be read as an array of more
/// than four rows and columns, so the gap is one grid step over Cnt.b1.
pub const CORNER_GAP: Nm = CNT_B1 + GRID;
/// pSD beyond the Activ of a p-tap ring (pSD.c1, and Cnt.g2 past the contacts).
pub const IMPLANT: Nm = if PSD_C1 > CNT_G2 - CNT_C { PSD_C1 } else { CNT_G2 - CNT_C };
/// NWell beyond the Activ of an n-tap ring (NW.e).
pub const WELL: Nm = NW_E;
/// Shortest side of the inner box: one contact between the corner gaps.
pub const MIN_INNER: Nm = 2 * (CORNER_GAP - CNT_C) + CNT_A;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ Activ under pSD in the substrate, for vss.
    PTap,
    /// n+ Activ in an NWell band, for vdd. It has no implant, because no primitive draws nSD.
    NTap,
}

impl RingKind {
    pub fn name(self) -> &'static str {
        match self {
            RingKind::PTap => "p-tap",
            RingKind::NTap => "n-tap",
        }
    }
}

/// Space from the ring's Activ to a shape of each layer that may lie at the edge of the
/// contents, with the rule that sets it.
const PTAP_CLEARANCES: &[(Layer, &str, Nm)] = &[
    (Layer::Activ, "Act.b", ACT_B),
    (Layer::NWell, "NW.f", NW_F),
    (Layer::PSD, "pSD.b", PSD_B + IMPLANT),
    (Layer::ThickGateOx, "TGO.b", TGO_B),
    (Layer::GatPoly, "pSD.j", PSD_J + IMPLANT),
    (Layer::Cont, "Cnt.e", CNT_E),
    (Layer::Metal1, "M1.e", M1_E),
];

const NTAP_CLEARANCES: &[(Layer, &str, Nm)] = &[
    (Layer::Activ, "NW.d1, NW.f1", WELL + if NW_D1 > NW_F1 { NW_D1 } else { NW_F1 }),
    (Layer::NWell, "NW.b1", WELL + NW_B1),
    (Layer::PSD, "pSD.d1", PSD_D1),
    (Layer::ThickGateOx, "TGO.b", TGO_B),
    (Layer::GatPoly, "Gat.d", GAT_D),
    (Layer::Cont, "Cnt.e", CNT_E),
    (Layer::Metal1, "M1.e", M1_E),
];

/// The clearances of a ring kind. A gate inside ThickGateOx lies at least TGO.c inside the
/// contents, so pSD.j1 never sets the p-tap's space.
pub fn clearances(kind: RingKind) -> &'static [(Layer, &'static str, Nm)] {
    match kind {
        RingKind::PTap => PTAP_CLEARANCES,
        RingKind::NTap => NTAP_CLEARANCES,
    }
}

/// The greatest space of a list, with its rule; the first one wins a tie.
pub fn widest(list: &[(Layer, &'static str, Nm)]) -> (Nm, &'static str) {
    list.iter().fold((0, "none"), |best, &(_, rule, space)| if space > best.0 { (space, rule) } else { best })
}

/// Least inner box of a ring around `shapes`: every shape of a layer that the ring keeps a space
/// to stays that space from the ring's Activ, on each side.
pub fn inner_box(shapes: &[Shape], kind: RingKind) -> Result<Rect> {
    let mut inner: Option<Rect> = None;
    for &(layer, _, space) in clearances(kind) {
        for shape in shapes.iter().filter(|s| s.layer == layer) {
            let needed = shape.rect.grow(space);
            inner = Some(inner.map_or(needed, |r| r.union(&needed)));
        }
    }
    let inner = inner.ok_or_else(|| Error::Design("the ring encloses nothing".into()))?;
    let up = |v: Nm| -snap_down(-v);
    Ok(Rect::new(snap_down(inner.x0), snap_down(inner.y0), up(inner.x1), up(inner.y1)))
}

/// A closed ring of tie Activ around `inner`, with contacts and Metal1 all round. It has no
/// parameter for an opening, so a ring always closes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: RingKind,
    /// Clear area inside the ring's Activ.
    pub inner: Rect,
    /// Width of the ring's Activ.
    pub width: Nm,
}

/// Sides of the drawn ring: bottom, right, top, left. Bottom and top run through the corners.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RingGeometry {
    pub activ: [Rect; 4],
    pub metal: [Rect; 4],
}

/// Bottom, right, top and left of the band between two boxes.
fn band(inner: Rect, outer: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
    ]
}

/// Contact rows across a side, at most MAX_ROWS of them, centred.
fn rows(from: Nm, to: Nm) -> Vec<Nm> {
    let all = contact_row(from, to);
    if all.len() <= MAX_ROWS {
        return all;
    }
    let count = MAX_ROWS as Nm;
    let span = count * CNT_A + (count - 1) * CNT_B;
    let start = from + snap_down((to - from - span) / 2);
    (0..count).map(|i| start + i * (CNT_A + CNT_B)).collect()
}

/// Squared distance between two rectangles, 0 when they touch or overlap, and the length of
/// their parallel run (0 when they only face each other across a corner).
fn gap(a: &Rect, b: &Rect) -> (i128, Nm) {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    let run = match (dx > 0, dy > 0) {
        (true, false) => a.y1.min(b.y1) - a.y0.max(b.y0),
        (false, true) => a.x1.min(b.x1) - a.x0.max(b.x0),
        _ => 0,
    };
    ((dx as i128).pow(2) + (dy as i128).pow(2), run)
}

fn inside(rect: &Rect, outer: &Rect) -> bool {
    rect.x0 >= outer.x0 && rect.y0 >= outer.y0 && rect.x1 <= outer.x1 && rect.y1 <= outer.y1
}

/// A shape that the ring is held against.
struct Near<'a> {
    what: &'a str,
    net: Option<&'a str>,
    rect: Rect,
}

impl<'a> Near<'a> {
    fn of(shape: &'a Shape, what: &'a str) -> Near<'a> {
        Near { what, net: shape.net.as_deref(), rect: shape.rect }
    }
}

impl GuardRing {
    pub fn new(kind: RingKind, inner: Rect, width: Nm) -> Result<GuardRing> {
        let ring = GuardRing { kind, inner, width };
        ring.validate()?;
        Ok(ring)
    }

    /// The smallest ring whose Activ keeps every rule to anything that may lie up to the edge
    /// of `contents` (Activ, NWell, pSD, ThickGateOx, GatPoly, and Cont and Metal1 as well).
    pub fn around(kind: RingKind, contents: Rect, width: Nm) -> Result<GuardRing> {
        let (space, _) = widest(clearances(kind));
        GuardRing::new(kind, contents.grow(space), width)
    }

    pub fn validate(&self) -> Result<()> {
        let kind = self.kind.name();
        if self.width % GRID != 0 {
            return Err(Error::rule("width", "grid", format!("{} nm is off the {GRID} nm grid", self.width)));
        }
        let corners = [self.inner.x0, self.inner.y0, self.inner.x1, self.inner.y1];
        if let Some(off) = corners.iter().find(|v| *v % GRID != 0) {
            return Err(Error::rule("inner", "grid", format!("a corner at {off} nm is off the {GRID} nm grid")));
        }
        if self.width < MIN_WIDTH {
            return Err(Error::rule(
                "width",
                "Cnt.a, Cnt.c",
                format!(
                    "a {} um ring cannot hold a contact row, which needs {} um",
                    fmt_um(self.width),
                    fmt_um(MIN_WIDTH)
                ),
            ));
        }
        if self.width > MAX_WIDTH {
            return Err(Error::rule(
                "width",
                "library range",
                format!("{} um is beyond the {} um ring that the library draws", fmt_um(self.width), fmt_um(MAX_WIDTH)),
            ));
        }
        let short = self.inner.width().min(self.inner.height());
        if short < MIN_INNER {
            return Err(Error::rule(
                "inner",
                "Cnt.a, Cnt.b1",
                format!(
                    "a {} um side leaves no room for a contact between the corner arrays, which needs {} um",
                    fmt_um(short),
                    fmt_um(MIN_INNER)
                ),
            ));
        }
        match self.kind {
            RingKind::PTap => {
                let hole = self.inner.grow(-IMPLANT);
                if hole.area() < PSD_L {
                    return Err(Error::rule(
                        "inner",
                        "pSD.l",
                        format!(
                            "the {kind} ring's pSD encloses {:.4} um2, below {} um2",
                            hole.area() as f64 / 1e6,
                            PSD_L as f64 / 1e6
                        ),
                    ));
                }
            }
            RingKind::NTap => {
                if short - 2 * WELL < NW_B {
                    return Err(Error::rule(
                        "inner",
                        "NW.b",
                        format!(
                            "the {kind} ring's NWell leaves a {} um notch inside, below {} um",
                            fmt_um(short - 2 * WELL),
                            fmt_um(NW_B)
                        ),
                    ));
                }
            }
        }
        Ok(())
    }

    pub fn outer(&self) -> Rect {
        self.inner.grow(self.width)
    }

    /// Everything the ring draws, its implant or well included.
    pub fn extent(&self) -> Rect {
        self.outer().grow(self.beyond())
    }

    fn beyond(&self) -> Nm {
        match self.kind {
            RingKind::PTap => IMPLANT,
            RingKind::NTap => WELL,
        }
    }

    /// The ring's Activ sides, grown by `by` on both edges.
    fn sides(&self, by: Nm) -> [Rect; 4] {
        band(self.inner.grow(-by), self.outer().grow(by))
    }

    pub fn geometry(&self) -> RingGeometry {
        let activ = self.sides(0);
        RingGeometry { activ, metal: activ }
    }

    /// Every contact of the ring.
    pub fn contacts(&self) -> Vec<Rect> {
        let (inner, outer) = (self.inner, self.outer());
        let square = |x: Nm, y: Nm| Rect::new(x, y, x + CNT_A, y + CNT_A);
        let mut out = Vec::new();

        // fill bottom and top through the corners
        let along = contact_row(outer.x0, outer.x1);
        for (y0, y1) in [(outer.y0, inner.y0), (inner.y1, outer.y1)] {
            for y in rows(y0, y1) {
                out.extend(along.iter().map(|&x| square(x, y)));
            }
        }

        // fill left and right, CORNER_GAP clear of them
        let along = contact_row(inner.y0 + CORNER_GAP - 2 * CNT_C, inner.y1 - CORNER_GAP + 2 * CNT_C);
        for (x0, x1) in [(outer.x0, inner.x0), (inner.x1, outer.x1)] {
            for x in rows(x0, x1) {
                out.extend(along.iter().map(|&y| square(x, y)));
            }
        }
        out
    }

    /// Checks the ring against shapes that lie around it, in the cell's coordinates. The
    /// first spacing below its rule is refused, naming the rule.
    pub fn check(&self, shapes: &[Shape], net: &str) -> Result<()> {
        self.validate()?;
        if net.trim().is_empty() {
            return Err(Error::rule("net", "net name", "the ring needs the name of the net it ties"));
        }
        let activ = self.sides(0);
        let of = |layer: Layer| shapes.iter().filter(move |s| s.layer == layer);
        let covered = |rect: &Rect, layer: Layer| of(layer).any(|s| inside(rect, &s.rect));
        let thick = |rect: &Rect| of(Layer::ThickGateOx).any(|s| s.rect.overlaps(rect));

        // keep every Activ apart
        for shape in of(Layer::Activ) {
            self.keep(&Near::of(shape, "Activ"), &activ, "Activ", ACT_B, "Act.b")?;
        }

        // keep wells and implants apart
        match self.kind {
            RingKind::PTap => {
                // pSD reaches only IMPLANT past the Activ, so Act.b also keeps pSD.d and Cnt.g1
                for shape in of(Layer::NWell) {
                    self.keep(&Near::of(shape, "NWell"), &activ, "Activ", NW_F, "NW.f")?;
                }
                let implant = self.sides(IMPLANT);
                for shape in of(Layer::PSD) {
                    self.keep(&Near::of(shape, "pSD"), &implant, "pSD", PSD_B, "pSD.b")?;
                }
            }
            RingKind::NTap => {
                let well = self.sides(WELL);
                for shape in of(Layer::Activ) {
                    if of(Layer::NWell).any(|s| inside(&shape.rect, &s.rect)) {
                        continue;
                    }
                    let (space, rule, what) = match (covered(&shape.rect, Layer::PSD), thick(&shape.rect)) {
                        (false, false) => (NW_D, "NW.d", "n+ Activ"),
                        (false, true) => (NW_D1, "NW.d1", "n+ Activ"),
                        (true, false) => (NW_F, "NW.f", "p+ Activ"),
                        (true, true) => (NW_F1, "NW.f1", "p+ Activ"),
                    };
                    self.keep(&Near::of(shape, what), &well, "NWell", space, rule)?;
                }
                for shape in of(Layer::NWell) {
                    let near = Near::of(shape, "NWell");
                    if shape.net.as_deref() == Some(net) {
                        self.keep_or_join(&near, &well, "NWell", NW_B, "NW.b")?;
                    } else {
                        self.keep(&near, &well, "NWell", NW_B1, "NW.b1")?;
                    }
                }
                for shape in of(Layer::PSD) {
                    self.keep(&Near::of(shape, "pSD"), &activ, "Activ", PSD_D1, "pSD.d1")?;
                }
            }
        }

        // keep oxide and poly apart
        for shape in of(Layer::ThickGateOx) {
            self.keep(&Near::of(shape, "ThickGateOx"), &activ, "Activ", TGO_B, "TGO.b")?;
        }
        for shape in of(Layer::GatPoly) {
            self.keep(&Near::of(shape, "GatPoly"), &activ, "Activ", GAT_D, "Gat.d")?;
        }
        if self.kind == RingKind::PTap {
            let implant = self.sides(IMPLANT);
            for poly in of(Layer::GatPoly) {
                for diffusion in of(Layer::Activ) {
                    let Some(gate) = poly.rect.intersection(&diffusion.rect) else { continue };
                    if covered(&gate, Layer::PSD) {
                        continue;
                    }
                    let (space, rule) = if thick(&gate) { (PSD_J1, "pSD.j1") } else { (PSD_J, "pSD.j") };
                    let near = Near { what: "nmos gate", net: poly.net.as_deref(), rect: gate };
                    self.keep(&near, &implant, "pSD", space, rule)?;
                }
            }
        }
        for shape in of(Layer::Cont) {
            if !of(Layer::Activ).any(|s| inside(&shape.rect, &s.rect)) {
                self.keep(&Near::of(shape, "Cont on GatPoly"), &activ, "Activ", CNT_E, "Cnt.e")?;
            }
        }

        // keep Metal1 apart, or joined on the ring's own net
        for shape in of(Layer::Metal1) {
            let near = Near::of(shape, "Metal1");
            for side in &activ {
                let (distance, run) = gap(side, &shape.rect);
                if distance == 0 && near.net == Some(net) {
                    continue;
                }
                // Other metal may be part of a wider polygon, so any parallel run over 1 um takes M1.e.
                let (space, rule) = if run > 1000 { (M1_E, "M1.e") } else { (M1_B, "M1.b") };
                if distance < (space as i128).pow(2) {
                    return Err(self.refuse(&near, "Metal1", space, rule, distance));
                }
            }
        }
        Ok(())
    }

    /// Checks the ring against the shapes the cell already holds, children included, and
    /// draws it on `net`.
    pub fn draw(&self, cell: &mut Cell, net: &str) -> Result<RingGeometry> {
        self.check(&cell.flat_shapes(), net)?;
        let geometry = self.geometry();
        for side in geometry.activ {
            cell.rect(Layer::Activ, side, Some(net));
        }
        for contact in self.contacts() {
            cell.rect(Layer::Cont, contact, Some(net));
        }
        for side in geometry.metal {
            cell.wire(Layer::Metal1, side, net);
        }
        match self.kind {
            RingKind::PTap => {
                for side in self.sides(IMPLANT) {
                    cell.rect(Layer::PSD, side, None);
                }
            }
            RingKind::NTap => {
                for side in self.sides(WELL) {
                    cell.rect(Layer::NWell, side, Some(net));
                }
            }
        }
        Ok(geometry)
    }

    /// Refuses a shape closer than `space` to any of `sides`.
    fn keep(&self, near: &Near, sides: &[Rect; 4], part: &str, space: Nm, rule: &str) -> Result<()> {
        let closest = sides.iter().map(|side| gap(side, &near.rect).0).min().unwrap();
        if closest < (space as i128).pow(2) {
            return Err(self.refuse(near, part, space, rule, closest));
        }
        Ok(())
    }

    /// Like `keep`, but a shape that touches a side joins it there.
    fn keep_or_join(&self, near: &Near, sides: &[Rect; 4], part: &str, space: Nm, rule: &str) -> Result<()> {
        for side in sides {
            let (distance, _) = gap(side, &near.rect);
            if distance > 0 && distance < (space as i128).pow(2) {
                return Err(self.refuse(near, part, space, rule, distance));
            }
        }
        Ok(())
    }

    fn refuse(&self, near: &Near, part: &str, space: Nm, rule: &str, distance: i128) -> Error {
        let param = if self.inner.contains(near.rect.centre()) { "inner" } else { "width" };
        let net = near.net.map(|n| format!(" of net {n}")).unwrap_or_default();
        let how = if distance == 0 {
            "overlaps or touches".to_string()
        } else {
            let nm = (distance as f64).sqrt();
            let text = if nm.fract() == 0.0 { fmt_um(nm as Nm) } else { format!("{:.3}", nm / 1000.0) };
            format!("lies {text} um from")
        };
        Error::rule(
            param,
            rule,
            format!(
                "{}{net} at {} {how} the {} ring's {part}, which needs {} um",
                near.what,
                near.rect.um_text(),
                self.kind.name(),
                fmt_um(space)
            ),
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const BOX: Rect = Rect { x0: 0, y0: 0, x1: 6000, y1: 6000 };

    fn rule_of<T: std::fmt::Debug>(result: Result<T>) -> (String, String) {
        match result {
            Err(Error::Rule { param, rule, .. }) => (param, rule),
            other => panic!("expected a rule error, got {other:?}"),
        }
    }

    fn shape(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
        Shape { layer, rect, net: net.map(str::to_string) }
    }

    fn net_of(kind: RingKind) -> &'static str {
        match kind {
            RingKind::PTap => "vss",
            RingKind::NTap => "vdd",
        }
    }

    /// A rectangle `gap` inside the inner box's left edge, clear of its other edges.
    fn inside_left(gap: Nm, width: Nm) -> Rect {
        Rect::new(BOX.x0 + gap, 2500, BOX.x0 + gap + width, 3500)
    }

    /// A rectangle `gap` outside the right edge of a ring 0.5 um wide.
    fn outside_right(gap: Nm, width: Nm) -> Rect {
        Rect::new(BOX.x1 + 500 + gap, 2500, BOX.x1 + 500 + gap + width, 3500)
    }

    fn verdict(kind: RingKind, shapes: &[Shape]) -> Result<()> {
        GuardRing::new(kind, BOX, 500).unwrap().check(shapes, net_of(kind))
    }

    /// An nmos gate `gap` inside the inner box, on Activ that runs further in.
    fn gate(gap: Nm, thick_oxide: bool) -> Vec<Shape> {
        let activ = Rect::new(gap, 1000, gap + 1200, 3000);
        let mut shapes =
            vec![shape(Layer::Activ, activ, None), shape(Layer::GatPoly, Rect::new(gap, 800, gap + 450, 3200), Some("g"))];
        if thick_oxide {
            shapes.push(shape(Layer::ThickGateOx, activ, None));
        }
        shapes
    }

    /// A thick-oxide pmos gate under pSD that starts 10 nm outside its Activ.
    fn pmos_gate(gap: Nm) -> Vec<Shape> {
        let mut shapes = gate(gap, true);
        shapes.push(shape(Layer::PSD, Rect::new(gap - 10, 990, gap + 1210, 3010), None));
        shapes
    }

    fn poly_contact(gap: Nm) -> Vec<Shape> {
        vec![
            shape(Layer::GatPoly, Rect::new(gap, 1000, gap + CNT_A + 400, 1300), Some("g")),
            shape(Layer::Cont, Rect::new(gap, 1070, gap + CNT_A, 1230), Some("g")),
        ]
    }

    fn tie(activ: Rect) -> Vec<Shape> {
        vec![shape(Layer::Activ, activ, Some("vss")), shape(Layer::PSD, activ.grow(PSD_C1), None)]
    }

    fn thick(mut shapes: Vec<Shape>) -> Vec<Shape> {
        shapes.push(shape(Layer::ThickGateOx, shapes[0].rect, None));
        shapes
    }

    /// A pmos Activ in an NWell of vdd that overlaps the ring's left side and meets its bottom
    /// and top bands.
    fn pmos_in_well(gap: Nm) -> Vec<Shape> {
        let activ = inside_left(gap, 500);
        vec![
            shape(Layer::Activ, activ, None),
            shape(Layer::PSD, activ.grow(PSD_D1), None),
            shape(Layer::NWell, Rect::new(activ.x0 - NW_C1, BOX.y0 + WELL, activ.x1 + NW_C1, BOX.y1 - WELL), Some("vdd")),
        ]
    }

    #[test]
    fn refuses_bad_parameters() {
        let p = RingKind::PTap;
        let n = RingKind::NTap;
        let square = |x: Nm, y: Nm| Rect::new(0, 0, x, y);
        type Case = (&'static str, Result<GuardRing>, Option<(&'static str, &'static str)>);
        let cases: Vec<Case> = vec![
            ("width 0.295 um", GuardRing::new(p, BOX, 295), Some(("width", "Cnt.a, Cnt.c"))),
            ("width 0.3 um", GuardRing::new(p, BOX, 300), None),
            ("width 10.005 um", GuardRing::new(p, BOX, 10_005), Some(("width", "library range"))),
            ("width 10 um", GuardRing::new(p, BOX, 10_000), None),
            ("width off the grid", GuardRing::new(p, BOX, 502), Some(("width", "grid"))),
            ("inner corner off the grid", GuardRing::new(p, Rect::new(3, 0, 6000, 4000), 500), Some(("inner", "grid"))),
            ("inner side 0.425 um", GuardRing::new(p, square(2000, 425), 500), Some(("inner", "Cnt.a, Cnt.b1"))),
            ("inner side 0.43 um", GuardRing::new(p, square(2000, 430), 500), None),
            ("inner box of no area", GuardRing::new(p, square(2000, 0), 500), Some(("inner", "Cnt.a, Cnt.b1"))),
            ("p-tap inner 0.555 by 0.56 um", GuardRing::new(p, square(555, 560), 500), Some(("inner", "pSD.l"))),
            ("p-tap inner 0.56 by 0.555 um", GuardRing::new(p, square(560, 555), 500), Some(("inner", "pSD.l"))),
            ("p-tap inner 0.56 by 0.56 um", GuardRing::new(p, square(560, 560), 500), None),
            ("n-tap inner 1.095 by 2 um", GuardRing::new(n, square(1095, 2000), 500), Some(("inner", "NW.b"))),
            ("n-tap inner 2 by 1.095 um", GuardRing::new(n, square(2000, 1095), 500), Some(("inner", "NW.b"))),
            ("n-tap inner 1.1 by 1.1 um", GuardRing::new(n, square(1100, 1100), 500), None),
            ("around a box off the grid", GuardRing::around(p, square(3001, 2000), 500), Some(("inner", "grid"))),
            ("around a box on the grid", GuardRing::around(p, square(3000, 2000), 500), None),
        ];
        for (case, result, expected) in cases {
            eprintln!("guard ring: {case}: {result:?}");
            match expected {
                Some((param, rule)) => assert_eq!(rule_of(result), (param.to_string(), rule.to_string()), "{case}"),
                None => assert!(result.is_ok(), "{case}"),
            }
        }

        // refuse a ring built field by field, or drawn on no net
        let mut cell = Cell::new("ring");
        let narrow = GuardRing { kind: p, inner: BOX, width: 295 };
        let result = narrow.draw(&mut cell, "vss");
        eprintln!("guard ring: a ring of 0.295 um built field by field: {result:?}");
        assert_eq!(rule_of(result), ("width".into(), "Cnt.a, Cnt.c".into()));
        let ring = GuardRing::new(p, BOX, 500).unwrap();
        for net in ["", " "] {
            let result = ring.draw(&mut cell, net);
            eprintln!("guard ring: drawn on net '{net}': {result:?}");
            assert_eq!(rule_of(result), ("net".into(), "net name".into()));
        }
        assert!(cell.shapes.is_empty());
    }

    #[test]
    fn ring_refuses_activ_gap_below_act_b() {
        let ring = GuardRing::new(RingKind::PTap, BOX, 500).unwrap();
        let mut cell = Cell::new("ring_gap");
        cell.rect(Layer::Activ, inside_left(100, 1000), None);
        let result = ring.draw(&mut cell, "vss");
        eprintln!("guard ring: enclosed Activ 0.1 um from the ring: {result:?}");
        assert_eq!(rule_of(result), ("inner".into(), "Act.b".into()));
        assert_eq!(cell.shapes.len(), 1, "a refused ring draws nothing");

        let mut cell = Cell::new("ring_gap");
        cell.rect(Layer::Activ, inside_left(ACT_B, 1000), None);
        let result = ring.draw(&mut cell, "vss");
        eprintln!("guard ring: enclosed Activ 0.21 um from the ring: {:?}", result.as_ref().map(|_| "drawn"));
        assert!(result.is_ok());
    }

    #[test]
    fn refuses_a_shape_near_any_side() {
        let ring = GuardRing::new(RingKind::PTap, BOX, 500).unwrap();
        let cases = [
            ("bottom", Rect::new(2000, 100, 3000, 1000), Some("inner")),
            ("right", Rect::new(4900, 1000, 5900, 2000), Some("inner")),
            ("top", Rect::new(2000, 5000, 3000, 5900), Some("inner")),
            ("left", Rect::new(100, 1000, 1100, 2000), Some("inner")),
            ("outer corner, 0.1 um across and up", Rect::new(-1500, -1500, -600, -600), Some("width")),
            ("outer corner, 0.145 um across and 0.15 um up", Rect::new(-1500, -1500, -645, -650), Some("width")),
            ("outer corner, 0.15 um across and 0.15 um up", Rect::new(-1500, -1500, -650, -650), None),
            ("outer corner, 0.15 um across and 0.145 um up", Rect::new(-1500, -1500, -650, -645), Some("width")),
        ];
        for (case, rect, expected) in cases {
            let result = ring.check(&[shape(Layer::Activ, rect, None)], "vss");
            eprintln!("guard ring: Activ near the {case}: {result:?}");
            match expected {
                Some(param) => assert_eq!(rule_of(result), (param.to_string(), "Act.b".to_string()), "{case}"),
                None => assert!(result.is_ok(), "{case}"),
            }
        }
    }

    #[test]
    fn holds_each_spacing_rule() {
        let p = RingKind::PTap;
        let n = RingKind::NTap;
        let oxide = |rect: Rect| shape(Layer::ThickGateOx, rect, None);
        let implant = |rect: Rect| shape(Layer::PSD, rect, None);
        let well = |rect: Rect, net: &str| shape(Layer::NWell, rect, Some(net));
        let activ = |rect: Rect| shape(Layer::Activ, rect, None);
        let metal = |rect: Rect, net: &str| shape(Layer::Metal1, rect, Some(net));
        let cases: Vec<(&str, RingKind, Vec<Shape>, Option<&str>)> = vec![
            ("enclosed NWell 0.235 um", p, vec![well(inside_left(235, 1000), "vdd")], Some("NW.f")),
            ("enclosed NWell 0.24 um", p, vec![well(inside_left(240, 1000), "vdd")], None),
            ("enclosed pSD 0.305 um past the ring's", p, vec![implant(inside_left(IMPLANT + 305, 1000))], Some("pSD.b")),
            ("enclosed pSD 0.31 um past the ring's", p, vec![implant(inside_left(IMPLANT + 310, 1000))], None),
            ("enclosed ThickGateOx 0.265 um", p, vec![oxide(inside_left(265, 1000))], Some("TGO.b")),
            ("enclosed ThickGateOx 0.27 um", p, vec![oxide(inside_left(270, 1000))], None),
            ("GatPoly 0.065 um", p, vec![shape(Layer::GatPoly, inside_left(65, 500), Some("g"))], Some("Gat.d")),
            ("GatPoly 0.07 um", p, vec![shape(Layer::GatPoly, inside_left(70, 500), Some("g"))], None),
            ("nmos gate 0.295 um past the ring's pSD", p, gate(IMPLANT + 295, false), Some("pSD.j")),
            ("nmos gate 0.3 um past the ring's pSD", p, gate(IMPLANT + 300, false), None),
            ("thick nmos gate 0.395 um past the ring's pSD", p, gate(IMPLANT + 395, true), Some("pSD.j1")),
            ("thick nmos gate 0.4 um past the ring's pSD", p, gate(IMPLANT + 400, true), None),
            ("thick pmos gate 0.32 um past the ring's pSD", p, pmos_gate(IMPLANT + 320), None),
            ("Cont on GatPoly 0.135 um", p, poly_contact(135), Some("Cnt.e")),
            ("Cont on GatPoly 0.14 um", p, poly_contact(140), None),
            ("outside substrate tie, well 0.235 um", n, tie(outside_right(WELL + 235, 500)), Some("NW.f")),
            ("outside substrate tie, well 0.24 um", n, tie(outside_right(WELL + 240, 500)), None),
            ("outside pSD 0.025 um", n, vec![implant(outside_right(25, 500))], Some("pSD.d1")),
            ("outside pSD 0.03 um", n, vec![implant(outside_right(30, 500))], None),
            ("enclosed thick substrate tie, well 0.615 um", n, thick(tie(inside_left(WELL + 615, 500))), Some("NW.f1")),
            ("enclosed thick substrate tie, well 0.62 um", n, thick(tie(inside_left(WELL + 620, 500))), None),
            ("enclosed n+ Activ, well 0.305 um", n, vec![activ(inside_left(WELL + 305, 500))], Some("NW.d")),
            ("enclosed n+ Activ, well 0.31 um", n, vec![activ(inside_left(WELL + 310, 500))], None),
            ("enclosed thick n+ Activ, well 0.615 um", n, thick(vec![activ(inside_left(WELL + 615, 500))]), Some("NW.d1")),
            ("enclosed thick n+ Activ, well 0.62 um", n, thick(vec![activ(inside_left(WELL + 620, 500))]), None),
            ("NWell of vdd 0.615 um", n, vec![well(inside_left(WELL + 615, 1000), "vdd")], Some("NW.b")),
            ("NWell of vdd 0.62 um", n, vec![well(inside_left(WELL + 620, 1000), "vdd")], None),
            ("NWell of vdd meeting the ring's", n, vec![well(inside_left(WELL, 1000), "vdd")], None),
            ("NWell of vss 1.795 um", n, vec![well(inside_left(WELL + 1795, 1000), "vss")], Some("NW.b1")),
            ("NWell of vss 1.8 um", n, vec![well(inside_left(WELL + 1800, 1000), "vss")], None),
            ("NWell of vss over the ring's", n, vec![well(inside_left(0, 1000), "vss")], Some("NW.b1")),
            ("pmos Activ 0.21 um, in an NWell of vdd joined to the ring's", n, pmos_in_well(ACT_B), None),
            ("pmos Activ 0.205 um, in an NWell of vdd joined to the ring's", n, pmos_in_well(ACT_B - GRID), Some("Act.b")),
            ("enclosed ThickGateOx 0.265 um", n, vec![oxide(inside_left(265, 1000))], Some("TGO.b")),
            ("enclosed ThickGateOx 0.27 um", n, vec![oxide(inside_left(270, 1000))], None),
            ("short Metal1 0.175 um", p, vec![metal(Rect::new(175, 1000, 475, 1900), "a")], Some("M1.b")),
            ("short Metal1 0.18 um", p, vec![metal(Rect::new(180, 1000, 480, 1900), "a")], None),
            ("long Metal1 0.215 um", n, vec![metal(Rect::new(215, 1000, 475, 2100), "a")], Some("M1.e")),
            ("long Metal1 0.22 um", n, vec![metal(Rect::new(220, 1000, 480, 2100), "a")], None),
            ("Metal1 of another net over the ring", p, vec![metal(Rect::new(-300, 1000, 300, 1300), "a")], Some("M1.b")),
            ("Metal1 of the ring's net over the ring", p, vec![metal(Rect::new(-300, 1000, 300, 1300), "vss")], None),
            ("Metal1 of the ring's net 0.1 um from it", p, vec![metal(Rect::new(100, 1000, 400, 1300), "vss")], Some("M1.b")),
            ("Metal1 of the ring's net on the bottom, 0.1 um beside the left", p, vec![metal(Rect::new(100, -300, 400, 1300), "vss")], Some("M1.e")),
        ];
        let mut misses = Vec::new();
        for (case, kind, shapes, expected) in cases {
            let result = verdict(kind, &shapes);
            eprintln!("guard ring: {} ring, {case}: {result:?}", kind.name());
            let found = match &result {
                Err(Error::Rule { rule, .. }) => Some(rule.as_str()),
                Err(_) => Some("another error"),
                Ok(()) => None,
            };
            if found != expected {
                misses.push(format!("{} ring, {case}: expected {expected:?}, got {result:?}", kind.name()));
            }
        }
        assert!(misses.is_empty(), "\n{}", misses.join("\n"));
    }

    /// The worst shapes of a layer that may fill the contents up to their edge.
    fn worst_at_edge(kind: RingKind, layer: Layer, contents: Rect) -> Vec<Shape> {
        let fill = |layer: Layer| shape(layer, contents, Some("other"));
        match (kind, layer) {
            (RingKind::NTap, Layer::Activ) => vec![fill(Layer::Activ), fill(Layer::ThickGateOx)],
            (RingKind::PTap, Layer::GatPoly) => vec![fill(Layer::GatPoly), fill(Layer::Activ)],
            _ => vec![fill(layer)],
        }
    }

    #[test]
    fn around_is_the_smallest_ring_that_keeps_every_rule() {
        let contents = Rect::new(-2000, 500, 3000, 2500);
        let mut misses = Vec::new();
        for kind in [RingKind::PTap, RingKind::NTap] {
            let ring = GuardRing::around(kind, contents, 500).unwrap();
            let (space, binding) = widest(clearances(kind));
            assert_eq!(ring.inner, contents.grow(space));
            for &(layer, rule, clearance) in clearances(kind) {
                let shapes = worst_at_edge(kind, layer, contents);
                let around = ring.check(&shapes, net_of(kind));
                let closer = GuardRing::new(kind, contents.grow(clearance - GRID), 500).unwrap().check(&shapes, net_of(kind));
                eprintln!(
                    "guard ring: {} ring, {} at the edge: around gives {around:?}, {} um less gives {closer:?}",
                    kind.name(),
                    layer.lef_name(),
                    fmt_um(space - clearance + GRID)
                );
                if around.is_err() {
                    misses.push(format!("{} ring: around refuses {}", kind.name(), layer.lef_name()));
                }
                match closer {
                    Err(Error::Rule { rule: found, .. }) if rule.split(", ").any(|r| r == found) => {}
                    other => misses.push(format!("{} ring, {}: {rule} is not tight, got {other:?}", kind.name(), layer.lef_name())),
                }
            }
            eprintln!("guard ring: {} ring keeps {} um, set by {binding}", kind.name(), fmt_um(space));
        }
        assert!(misses.is_empty(), "\n{}", misses.join("\n"));
        assert_eq!(widest(clearances(RingKind::PTap)), (PSD_B + IMPLANT, "pSD.b"));
        assert_eq!(widest(clearances(RingKind::NTap)), (NW_B1 + WELL, "NW.b1"));
    }

    #[test]
    fn widest_takes_the_greatest_space_in_either_order() {
        let small = (Layer::Activ, "small", 210);
        let large = (Layer::PSD, "large", 340);
        let tie = (Layer::NWell, "tie", 340);
        for (case, list, expected) in [
            ("small first", vec![small, large], (340, "large")),
            ("large first", vec![large, small], (340, "large")),
            ("a tie", vec![large, tie], (340, "large")),
            ("empty", vec![], (0, "none")),
        ] {
            let found = widest(&list);
            eprintln!("guard ring: widest of {case}: {found:?}");
            assert_eq!(found, expected, "{case}");
        }
    }

    #[test]
    fn contacts_keep_their_rules() {
        let cases = [
            ("narrow p-tap", GuardRing::new(RingKind::PTap, BOX, MIN_WIDTH).unwrap()),
            ("p-tap 2 um wide", GuardRing::new(RingKind::PTap, BOX, 2000).unwrap()),
            ("smallest p-tap", GuardRing::new(RingKind::PTap, Rect::new(0, 0, 560, 560), 500).unwrap()),
            ("n-tap 10 um wide", GuardRing::new(RingKind::NTap, Rect::new(-5, 15, 1200, 7000), MAX_WIDTH).unwrap()),
        ];
        for (case, ring) in cases {
            let contacts = ring.contacts();
            let sides = ring.geometry().activ;
            let side_of = |c: &Rect| sides.iter().position(|s| inside(c, &s.grow(-CNT_C)));
            let mut problems = Vec::new();
            for c in &contacts {
                if side_of(c).is_none() {
                    problems.push(format!("{c:?} lies within Cnt.c of no side"));
                }
                if [c.x0, c.y0, c.x1, c.y1].iter().any(|v| v % GRID != 0) || c.width() != CNT_A || c.height() != CNT_A {
                    problems.push(format!("{c:?} is off the grid or not Cnt.a square"));
                }
            }
            for (i, a) in contacts.iter().enumerate() {
                for b in &contacts[i + 1..] {
                    let (distance, _) = gap(a, b);
                    let across = side_of(a).map(|s| s % 2) != side_of(b).map(|s| s % 2);
                    let space = if across { CORNER_GAP } else { CNT_B };
                    if distance < (space as i128).pow(2) {
                        problems.push(format!("{a:?} and {b:?} are closer than {space} nm"));
                    }
                }
            }
            let rows: std::collections::BTreeSet<Nm> =
                contacts.iter().filter(|c| side_of(c) == Some(0)).map(|c| c.y0).collect();
            if rows.len() > MAX_ROWS || rows.is_empty() {
                problems.push(format!("{} rows along the bottom", rows.len()));
            }
            for (index, side) in sides.iter().enumerate() {
                if !contacts.iter().any(|c| inside(c, side)) {
                    problems.push(format!("side {index} holds no contact"));
                }
            }
            eprintln!("guard ring: {case}: {} contacts in {} rows, {} problems", contacts.len(), rows.len(), problems.len());
            assert!(problems.is_empty(), "{case}:\n{}", problems.join("\n"));
        }
    }

    #[test]
    fn draws_a_closed_ring_of_each_kind() {
        for kind in [RingKind::PTap, RingKind::NTap] {
            let ring = GuardRing::new(kind, BOX, 500).unwrap();
            let mut cell = Cell::new("ring");
            let geometry = ring.draw(&mut cell, net_of(kind)).unwrap();
            let (inner, outer) = (ring.inner, ring.outer());

            // tile the band between the boxes
            let area: i128 = geometry.activ.iter().map(Rect::area).sum();
            assert_eq!(area, outer.area() - inner.area());
            for (i, a) in geometry.activ.iter().enumerate() {
                assert!(inside(a, &outer) && !a.overlaps(&inner), "{a:?}");
                assert!(geometry.activ[i + 1..].iter().all(|b| !a.overlaps(b)), "{a:?}");
            }
            assert_eq!(geometry.metal, geometry.activ);

            // count each layer and its net
            let count = |layer: Layer| cell.shapes.iter().filter(|s| s.layer == layer).count();
            let (implants, wells) = (count(Layer::PSD), count(Layer::NWell));
            eprintln!(
                "guard ring: {} ring drawn with {} contacts, {implants} pSD and {wells} NWell shapes, extent {:?}",
                kind.name(),
                count(Layer::Cont),
                cell.bbox()
            );
            assert_eq!(cell.bbox(), ring.extent());
            match kind {
                RingKind::PTap => assert_eq!((implants, wells), (4, 0)),
                RingKind::NTap => assert_eq!((implants, wells), (0, 4)),
            }
            for s in &cell.shapes {
                let tagged = matches!(s.layer, Layer::Activ | Layer::Cont | Layer::Metal1 | Layer::NWell);
                assert_eq!(s.net.as_deref(), tagged.then(|| net_of(kind)), "{s:?}");
            }
            assert_eq!(count(Layer::Cont), ring.contacts().len());
        }
    }

    #[test]
    fn rings_nest_and_never_overlap() {
        let mut cell = Cell::new("rings");
        let inner_ring = GuardRing::new(RingKind::PTap, BOX, 500).unwrap();
        inner_ring.draw(&mut cell, "vss").unwrap();
        let outer_ring = GuardRing::around(RingKind::NTap, cell.bbox(), 500).unwrap();
        let result = outer_ring.draw(&mut cell, "vdd");
        eprintln!("guard ring: n-tap ring around a p-tap ring: {:?}", result.as_ref().map(|_| "drawn"));
        assert!(result.is_ok());
        let again = inner_ring.draw(&mut cell, "vss");
        eprintln!("guard ring: the same p-tap ring drawn twice: {again:?}");
        assert_eq!(rule_of(again).1, "Act.b");
    }
}
