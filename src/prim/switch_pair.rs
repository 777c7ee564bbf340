//! Pair of switches on a common node

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect};
use crate::prim::mos::{GateSide, Mos, MosGeometry, MosNets};
use crate::prim::row::{Row, RAIL, SIDE};
use crate::tech::sg13g2::{rules::M1_B, Flavour, Layer};
use crate::units::Nm;

/// One switch: a transmission gate, or a single device.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Switch {
    Gate { nmos: Mos, pmos: Mos },
    Single(Mos),
}

impl Switch {
    fn devices(&self) -> Vec<Mos> {
        match *self {
            Switch::Gate { nmos, pmos } => vec![nmos, pmos],
            Switch::Single(mos) => vec![mos],
        }
    }

    fn activ_length(&self) -> Nm {
        self.devices().iter().map(Mos::activ_length).max().unwrap_or(0)
    }

    fn nmos(&self) -> Option<Mos> {
        self.devices().into_iter().find(|m| m.flavour == Flavour::HvNmos)
    }

    fn pmos(&self) -> Option<Mos> {
        self.devices().into_iter().find(|m| m.flavour == Flavour::HvPmos)
    }
}

/// Side A switches in_a and side B switches in_b onto `common`. A side's nmos closes on its
/// on_ port high, its pmos on its off_ port low.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SwitchPair {
    pub a: Switch,
    pub b: Switch,
}

struct Side {
    label: &'static str,
    input: &'static str,
    switch: Switch,
}

impl SwitchPair {
    pub fn new(a: Switch, b: Switch) -> Result<SwitchPair> {
        let pair = SwitchPair { a, b };
        pair.validate(&Row::default())?;
        Ok(pair)
    }

    pub fn validate(&self, row: &Row) -> Result<()> {
        for (label, switch) in [("a", self.a), ("b", self.b)] {
            if let Switch::Gate { nmos, pmos } = switch {
                if nmos.flavour != Flavour::HvNmos || pmos.flavour != Flavour::HvPmos {
                    return Err(Error::rule(
                        format!("{label}.flavour"),
                        "transmission gate",
                        "a transmission gate is one sg13_hv_nmos and one sg13_hv_pmos",
                    ));
                }
                if nmos.l != pmos.l {
                    return Err(Error::rule(
                        format!("{label}.l"),
                        "shared columns",
                        "both halves of a transmission gate share their contact columns, so their lengths must be equal",
                    ));
                }
            }
            for mos in switch.devices() {
                let part = format!("{label}.{}", if mos.flavour.is_pmos() { "pmos" } else { "nmos" });
                mos.validate().map_err(|e| e.within(&part))?;
                if mos.fingers != 1 {
                    return Err(Error::rule(
                        format!("{part}.fingers"),
                        "one finger",
                        "a switch of the pair is drawn with one finger",
                    ));
                }
                row.check_finger(&format!("{part}.w"), mos.finger_width())?;
            }
        }
        Ok(())
    }

    /// Ports in SPICE order: in_a in_b common, the gate controls that exist, vdd vss.
    pub fn port_names(&self) -> Vec<String> {
        let mut names = vec!["in_a".to_string(), "in_b".to_string(), "common".to_string()];
        for (label, switch) in [("a", self.a), ("b", self.b)] {
            if switch.nmos().is_some() {
                names.push(format!("on_{label}"));
            }
            if switch.pmos().is_some() {
                names.push(format!("off_{label}"));
            }
        }
        names.push("vdd".into());
        names.push("vss".into());
        names
    }

    pub fn cell(&self, name: &str, row: &Row) -> Result<Cell> {
        self.validate(row)?;
        let mut cell = Cell::new(name);
        for port in self.port_names() {
            let (direction, usage) = match port.as_str() {
                "vdd" => (Direction::Inout, PortUse::Power),
                "vss" => (Direction::Inout, PortUse::Ground),
                p if p.starts_with("on_") || p.starts_with("off_") => (Direction::Input, PortUse::Signal),
                _ => (Direction::Inout, PortUse::Signal),
            };
            cell.port(&port, direction, usage);
        }

        let a_x = SIDE;
        let b_x = a_x + self.a.activ_length() + SIDE;
        let width = b_x + self.b.activ_length() + SIDE;
        row.draw_frame(&mut cell, width);

        let sides = [
            Side { label: "a", input: "in_a", switch: self.a },
            Side { label: "b", input: "in_b", switch: self.b },
        ];
        let mut commons = Vec::new();
        for (side, x) in sides.iter().zip([a_x, b_x]) {
            // side A runs input then common, side B common then input, so the commons face
            let input_first = side.label == "a";
            let mut drawn: Vec<(Flavour, MosGeometry)> = Vec::new();
            for mos in side.switch.devices() {
                let on = if mos.flavour.is_pmos() { "off" } else { "on" };
                let gate = format!("{on}_{}", side.label);
                let body = if mos.flavour.is_pmos() { "vdd" } else { "vss" };
                let (source, drain) = if input_first { (side.input, "common") } else { ("common", side.input) };
                let (at, gate_side) = if mos.flavour.is_pmos() {
                    (Point::new(x, row.pmos_top() - mos.finger_width()), GateSide::Bottom)
                } else {
                    (Point::new(x, row.nmos_bottom()), GateSide::Top)
                };
                let geo = mos.draw(&mut cell, at, gate_side, MosNets { drain, gate: &gate, source, body });
                cell.pin(&gate, Layer::Metal1, geo.gate_pad);
                drawn.push((mos.flavour, geo));
            }
            let (input_col, common_col) = if input_first { (0, 1) } else { (1, 0) };
            let track = row.track(0, 0);
            let input_strip = match drawn.as_slice() {
                [(_, n), (_, p)] => {
                    let join = |col: usize| Rect::new(n.strips[col].x0, n.strips[col].y0, n.strips[col].x1, p.strips[col].y1);
                    let common = join(common_col);
                    cell.wire(Layer::Metal1, common, "common");
                    commons.push(common);
                    let input = join(input_col);
                    cell.wire(Layer::Metal1, input, side.input);
                    input
                }
                [(flavour, g)] => {
                    let c = g.strips[common_col];
                    let i = g.strips[input_col];
                    let (common, input) = if flavour.is_pmos() {
                        (Rect::new(c.x0, track.y0, c.x1, c.y1), Rect::new(i.x0, i.y0, i.x1, row.height - RAIL - M1_B))
                    } else {
                        (Rect::new(c.x0, c.y0, c.x1, track.y1), Rect::new(i.x0, RAIL + M1_B, i.x1, i.y1))
                    };
                    cell.wire(Layer::Metal1, common, "common");
                    cell.wire(Layer::Metal1, input, side.input);
                    commons.push(common);
                    input
                }
                _ => unreachable!("a switch has one or two devices"),
            };
            cell.pin(side.input, Layer::Metal1, input_strip);
        }

        let track = row.track(commons[0].x0, commons[1].x1);
        cell.wire(Layer::Metal1, track, "common");
        cell.pin("common", Layer::Metal1, track);
        row.pin_rails(&mut cell, width);
        Ok(cell)
    }
}
