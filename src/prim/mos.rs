//! Single thick-oxide MOS

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect};
use crate::prim::tap::{contact_row, draw_tap, substrate_implant};
use crate::tech::sg13g2::{rules::*, Flavour, Layer};
use crate::units::{fmt_um, Nm};

/// Activ beyond the outer gates: contact, its enclosure and its space to the gate.
pub const END: Nm = CNT_C + CNT_A + CNT_F;
/// Diffusion between two gates of one device.
pub const INNER: Nm = 2 * CNT_F + CNT_A;
/// Narrowest finger that holds a contact.
pub const MIN_FINGER: Nm = CNT_A + 2 * CNT_C;
/// Metal1 strip over a contact column.
pub const STRIP: Nm = CNT_A + 2 * M1_C1;
/// Poly bar that joins the fingers, and its distance from Activ.
pub const BAR_GAP: Nm = GAT_C;
pub const BAR: Nm = CNT_A + 2 * CNT_D;
/// Gate contact pad, left of the Activ.
pub const PAD_RIGHT: Nm = CNT_C - M1_C1 - M1_B;
pub const PAD_WIDTH: Nm = STRIP;
/// Extra Metal1 under the gate contact, so the pad alone meets M1.d.
pub const PAD_EXTRA: Nm = 100;
/// Longest gate and widest finger the library draws, and most fingers.
pub const MAX_SIZE: Nm = 100_000;
pub const MAX_FINGERS: u32 = 200;
/// How far the gate pad and poly bar reach left of the Activ.
pub const LEFT_REACH: Nm = -(PAD_RIGHT - M1_C1 - CNT_A - CNT_D);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub flavour: Flavour,
    /// Total width over all fingers.
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub body_tie: bool,
}

/// Side of the Activ that holds the poly bar and the gate pad.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateSide {
    Top,
    Bottom,
}

#[derive(Clone, Copy, Debug)]
pub struct MosNets<'a> {
    pub drain: &'a str,
    pub gate: &'a str,
    pub source: &'a str,
    pub body: &'a str,
}

/// Where a drawn device's parts lie, for the cell that routes it.
#[derive(Clone, Debug)]
pub struct MosGeometry {
    pub activ: Rect,
    /// Metal1 over each contact column, left to right; even columns are sources.
    pub strips: Vec<Rect>,
    pub gate_pad: Rect,
    pub poly_bar: Rect,
}

impl MosGeometry {
    pub fn sources(&self) -> impl Iterator<Item = &Rect> {
        self.strips.iter().step_by(2)
    }

    pub fn drains(&self) -> impl Iterator<Item = &Rect> {
        self.strips.iter().skip(1).step_by(2)
    }
}

impl Mos {
    pub fn new(flavour: Flavour, w: Nm, l: Nm, fingers: u32) -> Result<Mos> {
        let mos = Mos { flavour, w, l, fingers, body_tie: false };
        mos.validate()?;
        Ok(mos)
    }

    pub fn with_tie(mut self) -> Mos {
        self.body_tie = true;
        self
    }

    pub fn finger_width(&self) -> Nm {
        self.w / self.fingers.max(1) as Nm
    }

    pub fn validate(&self) -> Result<()> {
        if self.fingers == 0 {
            return Err(Error::rule("fingers", "fingers >= 1", "a device needs at least one finger"));
        }
        for (name, value) in [("w", self.w), ("l", self.l)] {
            if value <= 0 {
                return Err(Error::rule(name, "positive size", format!("{value} nm is not a size")));
            }
            if value % GRID != 0 {
                return Err(Error::rule(
                    name,
                    "grid",
                    format!("{value} nm is off the {GRID} nm grid"),
                ));
            }
        }
        if self.l > MAX_SIZE || self.finger_width() > MAX_SIZE {
            let (name, value) = if self.l > MAX_SIZE { ("l", self.l) } else { ("w", self.finger_width()) };
            return Err(Error::rule(
                name,
                "library range",
                format!(
                    "{} um is beyond the {} um that the library draws for a gate or a finger",
                    fmt_um(value),
                    fmt_um(MAX_SIZE)
                ),
            ));
        }
        if self.fingers > MAX_FINGERS {
            return Err(Error::rule(
                "fingers",
                "library range",
                format!("{} fingers is beyond the {MAX_FINGERS} that the library draws", self.fingers),
            ));
        }
        let (lmin, rule) = self.flavour.min_length();
        if self.l < lmin {
            return Err(Error::rule(
                "l",
                rule,
                format!(
                    "{} um is below the {} um gate length of {}",
                    fmt_um(self.l),
                    fmt_um(lmin),
                    self.flavour.model()
                ),
            ));
        }
        if self.w < ACT_A {
            return Err(Error::rule(
                "w",
                "Act.a",
                format!("{} um is below the {} um Activ width", fmt_um(self.w), fmt_um(ACT_A)),
            ));
        }
        let per_finger = self.fingers as Nm * GRID;
        if self.w % per_finger != 0 {
            return Err(Error::rule(
                "w",
                "grid",
                format!(
                    "{} um over {} fingers puts each finger off the {GRID} nm grid",
                    fmt_um(self.w),
                    self.fingers
                ),
            ));
        }
        if self.finger_width() < MIN_FINGER {
            return Err(Error::rule(
                "w",
                "Cnt.a, Cnt.c",
                format!(
                    "each finger is {} um wide, below the {} um that holds a contact",
                    fmt_um(self.finger_width()),
                    fmt_um(MIN_FINGER)
                ),
            ));
        }
        Ok(())
    }

    /// Length of the Activ along the gates' row.
    pub fn activ_length(&self) -> Nm {
        let n = self.fingers as Nm;
        2 * END + n * self.l + (n - 1) * INNER
    }

    /// Draws the device with the lower left corner of its Activ at `at`, records its netlist
    /// line, and returns where its parts lie. Wells and implants are drawn around the device
    /// so that it extracts on its own; the body tie is left to the caller.
    pub fn draw(&self, cell: &mut Cell, at: Point, side: GateSide, nets: MosNets) -> MosGeometry {
        let wf = self.finger_width();
        let activ = Rect::new(at.x, at.y, at.x + self.activ_length(), at.y + wf);
        cell.rect(Layer::Activ, activ, None);

        // gates and the bar that joins them
        let gate_x: Vec<Nm> =
            (0..self.fingers as Nm).map(|i| activ.x0 + END + i * (self.l + INNER)).collect();
        let poly_bar = match side {
            GateSide::Top => Rect::new(
                activ.x0 - LEFT_REACH,
                activ.y1 + BAR_GAP,
                gate_x[gate_x.len() - 1] + self.l,
                activ.y1 + BAR_GAP + BAR,
            ),
            GateSide::Bottom => Rect::new(
                activ.x0 - LEFT_REACH,
                activ.y0 - BAR_GAP - BAR,
                gate_x[gate_x.len() - 1] + self.l,
                activ.y0 - BAR_GAP,
            ),
        };
        for &x in &gate_x {
            let (y0, y1) = match side {
                GateSide::Top => (activ.y0 - GAT_C, poly_bar.y1),
                GateSide::Bottom => (poly_bar.y0, activ.y1 + GAT_C),
            };
            cell.rect(Layer::GatPoly, Rect::new(x, y0, x + self.l, y1), Some(nets.gate));
        }
        cell.rect(Layer::GatPoly, poly_bar, Some(nets.gate));

        // gate contact and pad
        let contact_x = poly_bar.x0 + CNT_D;
        let contact_y = poly_bar.y0 + CNT_D;
        let contact = Rect::new(contact_x, contact_y, contact_x + CNT_A, contact_y + CNT_A);
        cell.rect(Layer::Cont, contact, Some(nets.gate));
        let gate_pad = match side {
            GateSide::Top => Rect::new(
                contact.x0 - M1_C1,
                contact.y0 - M1_C1 - PAD_EXTRA,
                contact.x1 + M1_C1,
                contact.y1 + M1_C1,
            ),
            GateSide::Bottom => Rect::new(
                contact.x0 - M1_C1,
                contact.y0 - M1_C1,
                contact.x1 + M1_C1,
                contact.y1 + M1_C1 + PAD_EXTRA,
            ),
        };
        cell.wire(Layer::Metal1, gate_pad, nets.gate);

        // source and drain columns
        let column_x: Vec<Nm> = std::iter::once(activ.x0 + CNT_C)
            .chain(gate_x.iter().map(|&x| x + self.l + CNT_F))
            .collect();
        let rows = contact_row(activ.y0, activ.y1);
        let mut strips = Vec::new();
        for (i, &x) in column_x.iter().enumerate() {
            let net = if i % 2 == 0 { nets.source } else { nets.drain };
            for &y in &rows {
                cell.rect(Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), Some(net));
            }
            let strip = Rect::new(
                x - M1_C1,
                rows[0] - M1_C1,
                x + CNT_A + M1_C1,
                rows[rows.len() - 1] + CNT_A + M1_C1,
            );
            cell.wire(Layer::Metal1, strip, net);
            strips.push(strip);
        }

        // oxide, implant and well
        cell.rect(Layer::ThickGateOx, activ.grow(TGO_C), None);
        if self.flavour.is_pmos() {
            cell.rect(Layer::PSD, activ.grow(PSD_I1), None);
            cell.rect(Layer::NWell, activ.grow(NW_C1), Some(nets.body));
        }

        cell.device(
            self.flavour,
            [nets.drain, nets.gate, nets.source, nets.body],
            self.w,
            self.l,
            self.fingers,
        );
        MosGeometry { activ, strips, gate_pad, poly_bar }
    }

    /// Cell name that states flavour, width, length and fingers (hvn_w4p4_l1_f2).
    pub fn default_name(&self) -> String {
        let kind = if self.flavour.is_pmos() { "hvp" } else { "hvn" };
        let size = |v: Nm| fmt_um(v).replace('.', "p");
        format!("{kind}_w{}_l{}_f{}", size(self.w), size(self.l), self.fingers)
    }

    /// The device as a cell of its own, with ports d g s b: sources joined below the Activ,
    /// drains above the gate bar, the gate pad on the left and the body tie at the bottom.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        self.validate()?;
        if !self.body_tie {
            return Err(Error::rule(
                "body_tie",
                "LU.a, LU.b",
                "a device drawn as a cell of its own needs its body tie",
            ));
        }
        let mut cell = Cell::new(name);
        cell.port("d", Direction::Inout, PortUse::Signal);
        cell.port("g", Direction::Input, PortUse::Signal);
        cell.port("s", Direction::Inout, PortUse::Signal);
        cell.port("b", Direction::Inout, PortUse::Signal);
        let nets = MosNets { drain: "d", gate: "g", source: "s", body: "b" };
        let geo = self.draw(&mut cell, Point::new(0, 0), GateSide::Top, nets);
        let activ = geo.activ;

        // source bus below the Activ, M1.b clear of the drain strips
        let lowest_strip = geo.strips.iter().map(|r| r.y0).min().unwrap();
        let source_bus_y = (lowest_strip - M1_B - STRIP, lowest_strip - M1_B);
        let first = geo.strips[0];
        let last_source = *geo.sources().last().unwrap();
        let source_bus = Rect::new(first.x0, source_bus_y.0, last_source.x1, source_bus_y.1);
        cell.wire(Layer::Metal1, source_bus, "s");
        for strip in geo.sources() {
            cell.wire(Layer::Metal1, Rect::new(strip.x0, source_bus_y.0, strip.x1, strip.y1), "s");
        }

        // drain bus above the gate pad
        let drain_y0 = geo.gate_pad.y1 + M1_B;
        let drain_y1 = drain_y0 + STRIP;
        let drains: Vec<Rect> = geo.drains().copied().collect();
        let drain_bus = Rect::new(drains[0].x0, drain_y0, drains[drains.len() - 1].x1, drain_y1);
        cell.wire(Layer::Metal1, drain_bus, "d");
        for strip in &drains {
            cell.wire(Layer::Metal1, Rect::new(strip.x0, strip.y0, strip.x1, drain_y1), "d");
        }

        // body tie below the source bus
        let tie_height = MIN_FINGER;
        let tie_metal_inset = (tie_height - CNT_A) / 2 - M1_C1;
        let tie_top = (activ.y0 - TGO_C - TGO_B).min(source_bus_y.0 - M1_B + tie_metal_inset);
        let tie = Rect::new(geo.poly_bar.x0, tie_top - tie_height, activ.x1, tie_top);
        let tie_metal = if self.flavour.is_pmos() {
            let metal = draw_tap(&mut cell, tie, "b", 0);
            let well = activ.grow(NW_C1).union(&tie.grow(NW_E));
            cell.rect(Layer::NWell, well, Some("b"));
            metal
        } else {
            cell.rect(Layer::PSD, substrate_implant(tie), None);
            draw_tap(&mut cell, tie, "b", 0)
        };

        cell.pin("d", Layer::Metal1, drain_bus);
        cell.pin("g", Layer::Metal1, geo.gate_pad);
        cell.pin("s", Layer::Metal1, source_bus);
        cell.pin("b", Layer::Metal1, tie_metal);
        cell.normalise();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rule_of(result: Result<Mos>) -> (String, String) {
        match result {
            Err(Error::Rule { param, rule, .. }) => (param, rule),
            other => panic!("expected a rule error, got {other:?}"),
        }
    }

    #[test]
    fn refuses_bad_sizes() {
        let n = Flavour::HvNmos;
        let p = Flavour::HvPmos;
        assert_eq!(rule_of(Mos::new(n, 2000, 445, 1)), ("l".into(), "Gat.a3".into()));
        assert!(Mos::new(n, 2000, 450, 1).is_ok());
        assert_eq!(rule_of(Mos::new(p, 2000, 395, 1)), ("l".into(), "Gat.a4".into()));
        assert!(Mos::new(p, 2000, 400, 1).is_ok());
        assert_eq!(rule_of(Mos::new(n, 2002, 1000, 1)), ("w".into(), "grid".into()));
        assert_eq!(rule_of(Mos::new(n, 2000, 1003, 1)), ("l".into(), "grid".into()));
        assert_eq!(rule_of(Mos::new(n, 2000, 1000, 0)), ("fingers".into(), "fingers >= 1".into()));
        assert_eq!(rule_of(Mos::new(n, 145, 1000, 1)), ("w".into(), "Act.a".into()));
        assert_eq!(rule_of(Mos::new(n, 295, 1000, 1)), ("w".into(), "Cnt.a, Cnt.c".into()));
        assert!(Mos::new(n, 300, 1000, 1).is_ok());
        assert_eq!(rule_of(Mos::new(n, 1180, 1000, 4)), ("w".into(), "Cnt.a, Cnt.c".into()));
        assert_eq!(rule_of(Mos::new(n, 2005, 1000, 2)), ("w".into(), "grid".into()));
        assert!(Mos::new(n, 2000, 100_000, 1).is_ok());
        assert_eq!(rule_of(Mos::new(n, 2000, 100_005, 1)), ("l".into(), "library range".into()));
        assert!(Mos::new(n, 200_000, 1000, 2).is_ok());
        assert_eq!(rule_of(Mos::new(n, 200_010, 1000, 2)), ("w".into(), "library range".into()));
        assert!(Mos::new(n, 60_000, 1000, 200).is_ok());
        assert_eq!(rule_of(Mos::new(n, 60_300, 1000, 201)), ("fingers".into(), "library range".into()));
    }

    #[test]
    fn lone_device_needs_a_tie() {
        let mos = Mos::new(Flavour::HvNmos, 2000, 1000, 1).unwrap();
        assert!(mos.cell("x").is_err());
        assert!(mos.with_tie().cell("x").is_ok());
    }

    #[test]
    fn names_state_the_size() {
        let mos = Mos::new(Flavour::HvPmos, 4400, 450, 2).unwrap();
        assert_eq!(mos.default_name(), "hvp_w4p4_l0p45_f2");
    }
}
