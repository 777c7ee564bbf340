//! Sized inverter

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect};
use crate::prim::mos::{GateSide, Mos, MosNets};
use crate::prim::row::{Row, SIDE};
use crate::tech::sg13g2::{Flavour, Layer};

/// An inverter in a row cell: input on a Metal1 strip at the left, output on the middle track.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Inverter {
    pub nmos: Mos,
    pub pmos: Mos,
}

impl Inverter {
    pub fn new(nmos: Mos, pmos: Mos) -> Result<Inverter> {
        let inverter = Inverter { nmos, pmos };
        inverter.validate(&Row::default())?;
        Ok(inverter)
    }

    pub fn validate(&self, row: &Row) -> Result<()> {
        if self.nmos.flavour != Flavour::HvNmos {
            return Err(Error::rule("nmos.flavour", "inverter", "the pull-down must be sg13_hv_nmos"));
        }
        if self.pmos.flavour != Flavour::HvPmos {
            return Err(Error::rule("pmos.flavour", "inverter", "the pull-up must be sg13_hv_pmos"));
        }
        self.nmos.validate().map_err(|e| e.within("nmos"))?;
        self.pmos.validate().map_err(|e| e.within("pmos"))?;
        row.check_finger("nmos.w", self.nmos.finger_width())?;
        row.check_finger("pmos.w", self.pmos.finger_width())?;
        Ok(())
    }

    pub fn cell(&self, name: &str, row: &Row) -> Result<Cell> {
        self.validate(row)?;
        let mut cell = Cell::new(name);
        cell.port("in", Direction::Input, PortUse::Signal);
        cell.port("out", Direction::Output, PortUse::Signal);
        cell.port("vdd", Direction::Inout, PortUse::Power);
        cell.port("vss", Direction::Inout, PortUse::Ground);

        let width = SIDE + self.nmos.activ_length().max(self.pmos.activ_length()) + SIDE;
        row.draw_frame(&mut cell, width);

        // devices
        let n = self.nmos.draw(
            &mut cell,
            Point::new(SIDE, row.nmos_bottom()),
            GateSide::Top,
            MosNets { drain: "out", gate: "in", source: "vss", body: "vss" },
        );
        let p = self.pmos.draw(
            &mut cell,
            Point::new(SIDE, row.pmos_top() - self.pmos.finger_width()),
            GateSide::Bottom,
            MosNets { drain: "out", gate: "in", source: "vdd", body: "vdd" },
        );

        // sources to the rails, drains to the track
        let track_top = row.track(0, 0).y1;
        let track_bottom = row.track(0, 0).y0;
        for s in n.sources() {
            cell.wire(Layer::Metal1, Rect::new(s.x0, 0, s.x1, s.y1), "vss");
        }
        for s in p.sources() {
            cell.wire(Layer::Metal1, Rect::new(s.x0, s.y0, s.x1, row.height), "vdd");
        }
        for d in n.drains() {
            cell.wire(Layer::Metal1, Rect::new(d.x0, d.y0, d.x1, track_top), "out");
        }
        for d in p.drains() {
            cell.wire(Layer::Metal1, Rect::new(d.x0, track_bottom, d.x1, d.y1), "out");
        }
        let drains: Vec<&Rect> = n.drains().chain(p.drains()).collect();
        let x0 = drains.iter().map(|r| r.x0).min().unwrap();
        let x1 = drains.iter().map(|r| r.x1).max().unwrap();
        let track = row.track(x0, x1);
        cell.wire(Layer::Metal1, track, "out");

        // gate strip joining both pads
        let gate = Rect::new(n.gate_pad.x0, n.gate_pad.y0, n.gate_pad.x1, p.gate_pad.y1);
        cell.wire(Layer::Metal1, gate, "in");

        cell.pin("in", Layer::Metal1, gate);
        cell.pin("out", Layer::Metal1, track);
        row.pin_rails(&mut cell, width);
        Ok(cell)
    }
}
