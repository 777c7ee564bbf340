//! Pair of switches on a common node

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect};
use crate::prim::mos::{GateSide, Mos, MosGeometry, MosNets};
use crate::prim::row::{Row, RAIL, SIDE};
use crate::tech::sg13g2::{rules::{M1_B, M1_E}, Flavour, Layer};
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

    /// Fingers of each device; both halves of a gate have the same count.
    pub fn fingers(&self) -> u32 {
        self.devices()[0].fingers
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
                if nmos.fingers != pmos.fingers {
                    return Err(Error::rule(
                        format!("{label}.fingers"),
                        "shared columns",
                        format!(
                            "both halves of a transmission gate share their contact columns, so the nmos's {} fingers \
                             and the pmos's {} must be equal",
                            nmos.fingers, pmos.fingers
                        ),
                    ));
                }
            }
            for mos in switch.devices() {
                let part = format!("{label}.{}", if mos.flavour.is_pmos() { "pmos" } else { "nmos" });
                mos.validate().map_err(|e| e.within(&part))?;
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
            // side A starts with an input column and side B ends with one, so the commons face
            let input_first = side.label == "a" || side.switch.fingers().is_multiple_of(2);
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

            // columns alternate input and common
            let columns = drawn[0].1.strips.len();
            let first_input = if input_first { 0 } else { 1 };
            let inputs: Vec<usize> = (first_input..columns).step_by(2).collect();
            let common_columns: Vec<usize> = (1 - first_input..columns).step_by(2).collect();
            let outer = if side.label == "a" { 0 } else { columns - 1 };
            let track = row.track(0, 0);
            let input_pin = match drawn.as_slice() {
                [(_, n), (_, p)] => {
                    let join = |col: usize| Rect::new(n.strips[col].x0, n.strips[col].y0, n.strips[col].x1, p.strips[col].y1);
                    for &col in &common_columns {
                        let common = join(col);
                        cell.wire(Layer::Metal1, common, "common");
                        commons.push(common);
                    }
                    if inputs.len() == 1 {
                        let input = join(outer);
                        cell.wire(Layer::Metal1, input, side.input);
                        input
                    } else {
                        // Join the inner inputs by buses below the nmos and above the pmos, and the
                        // buses by the outer column, because the common track crosses the inner ones.
                        let low = input_bus(row, n, &inputs, false);
                        let high = input_bus(row, p, &inputs, true);
                        let riser = Rect::new(n.strips[outer].x0, low.y0, n.strips[outer].x1, high.y1);
                        cell.wire(Layer::Metal1, riser, side.input);
                        for &col in inputs.iter().filter(|&&col| col != outer) {
                            cell.wire(Layer::Metal1, reach(n.strips[col], low), side.input);
                            cell.wire(Layer::Metal1, reach(p.strips[col], high), side.input);
                        }
                        cell.wire(Layer::Metal1, low, side.input);
                        cell.wire(Layer::Metal1, high, side.input);
                        riser
                    }
                }
                [(flavour, g)] => {
                    for &col in &common_columns {
                        let c = g.strips[col];
                        let common = if flavour.is_pmos() {
                            Rect::new(c.x0, track.y0, c.x1, c.y1)
                        } else {
                            Rect::new(c.x0, c.y0, c.x1, track.y1)
                        };
                        cell.wire(Layer::Metal1, common, "common");
                        commons.push(common);
                    }
                    let bus = input_bus(row, g, &inputs, flavour.is_pmos());
                    for &col in &inputs {
                        cell.wire(Layer::Metal1, reach(g.strips[col], bus), side.input);
                    }
                    if inputs.len() == 1 {
                        reach(g.strips[inputs[0]], bus)
                    } else {
                        cell.wire(Layer::Metal1, bus, side.input);
                        bus
                    }
                }
                _ => unreachable!("a switch has one or two devices"),
            };
            cell.pin(side.input, Layer::Metal1, input_pin);
        }

        // common track over every common column of both sides
        let x0 = commons.iter().map(|r| r.x0).min().unwrap();
        let x1 = commons.iter().map(|r| r.x1).max().unwrap();
        let track = row.track(x0, x1);
        cell.wire(Layer::Metal1, track, "common");
        cell.pin("common", Layer::Metal1, track);
        row.pin_rails(&mut cell, width);
        Ok(cell)
    }
}

/// Metal1 bus that joins a device's input columns between its Activ and its rail. A bus over
/// more than one column runs along the wide rail for over 1 um, so it keeps M1.e from it.
fn input_bus(row: &Row, geo: &MosGeometry, inputs: &[usize], pmos: bool) -> Rect {
    let x0 = geo.strips[inputs[0]].x0;
    let x1 = geo.strips[inputs[inputs.len() - 1]].x1;
    let rail_gap = if inputs.len() > 1 { M1_E } else { M1_B };
    if pmos {
        let top = geo.strips.iter().map(|s| s.y1).max().unwrap();
        Rect::new(x0, top + M1_B, x1, row.height - RAIL - rail_gap)
    } else {
        let bottom = geo.strips.iter().map(|s| s.y0).min().unwrap();
        Rect::new(x0, RAIL + rail_gap, x1, bottom - M1_B)
    }
}

/// A column strip stretched to cover a bus above or below it.
fn reach(strip: Rect, bus: Rect) -> Rect {
    Rect::new(strip.x0, strip.y0.min(bus.y0), strip.x1, strip.y1.max(bus.y1))
}
