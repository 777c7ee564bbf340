//! Cells: ports, devices, instances and shapes tagged with nets

use std::collections::BTreeMap;
use std::sync::Arc;

use crate::error::{Error, Result};
use crate::geom::{bbox, Point, Rect, Transform};
use crate::tech::sg13g2::{Flavour, Layer};
use crate::units::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: PortUse,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// Net of the shape; None for implants and wells that carry no net of their own.
    pub net: Option<String>,
}

/// A port's label and pin shape, drawn in the cell that owns the port.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub port: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub flavour: Flavour,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// Total width over all fingers.
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: Arc<Cell>,
    pub transform: Transform,
    /// Parent nets, in the order of the child's ports.
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn port(&mut self, name: &str, direction: Direction, usage: PortUse) {
        self.ports.push(Port { name: name.to_string(), direction, usage });
    }

    pub fn port_names(&self) -> Vec<&str> {
        self.ports.iter().map(|p| p.name.as_str()).collect()
    }

    pub fn has_port(&self, name: &str) -> bool {
        self.ports.iter().any(|p| p.name == name)
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    /// Draws a net's metal.
    pub fn wire(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.rect(layer, rect, Some(net));
    }

    /// Marks a port on metal: a pin shape and a label in this cell, over metal of the net.
    pub fn pin(&mut self, port: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { port: port.to_string(), layer, rect });
    }

    pub fn device(
        &mut self,
        flavour: Flavour,
        terminals: [&str; 4],
        w: Nm,
        l: Nm,
        fingers: u32,
    ) -> String {
        let name = format!("M{}", self.devices.len() + 1);
        let [drain, gate, source, body] = terminals.map(str::to_string);
        self.devices.push(Device { name: name.clone(), flavour, drain, gate, source, body, w, l, fingers });
        name
    }

    /// Places a child cell. Each connection ties a child port to a parent net, in any order,
    /// and every port of the child is connected exactly once.
    pub fn place(
        &mut self,
        name: &str,
        cell: Arc<Cell>,
        transform: Transform,
        connections: &[(&str, &str)],
    ) -> Result<()> {
        let fault = |text: String| Error::Design(format!("{}: instance {name} of {}: {text}", self.name, cell.name));

        // sort the nets into the child's port order
        let mut slots: Vec<Option<&str>> = vec![None; cell.ports.len()];
        for &(port, net) in connections {
            let index = cell
                .ports
                .iter()
                .position(|p| p.name == port)
                .ok_or_else(|| fault(format!("no port '{port}'")))?;
            if slots[index].replace(net).is_some() {
                return Err(fault(format!("port '{port}' is connected twice")));
            }
        }

        // refuse a port left open
        let nets = cell
            .ports
            .iter()
            .zip(slots)
            .map(|(port, net)| {
                net.map(str::to_string)
                    .ok_or_else(|| fault(format!("port '{}' is not connected", port.name)))
            })
            .collect::<Result<Vec<String>>>()?;

        self.instances.push(Instance { name: name.to_string(), cell, transform, nets });
        Ok(())
    }

    /// Every shape of the cell and its children, in this cell's coordinates. A child's inner
    /// net is named `instance/net`; a child's port net takes the parent's net.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut out = self.shapes.clone();
        for inst in &self.instances {
            let map: BTreeMap<&str, &str> = inst
                .cell
                .ports
                .iter()
                .zip(&inst.nets)
                .map(|(p, n)| (p.name.as_str(), n.as_str()))
                .collect();
            for shape in inst.cell.flat_shapes() {
                let net = shape.net.map(|n| match map.get(n.as_str()) {
                    Some(parent) => parent.to_string(),
                    None => format!("{}/{}", inst.name, n),
                });
                out.push(Shape { layer: shape.layer, rect: inst.transform.rect(&shape.rect), net });
            }
        }
        out
    }

    pub fn bbox(&self) -> Rect {
        let shapes = self.flat_shapes();
        bbox(shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    /// Moves everything so that the bounding box starts at the origin.
    pub fn normalise(&mut self) {
        let b = self.bbox();
        let (dx, dy) = (-b.x0, -b.y0);
        if dx == 0 && dy == 0 {
            return;
        }
        for s in &mut self.shapes {
            s.rect = s.rect.translate(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.translate(dx, dy);
        }
        for inst in &mut self.instances {
            inst.transform.offset = Point::new(inst.transform.offset.x + dx, inst.transform.offset.y + dy);
        }
    }

    /// Children first, each cell once.
    pub fn hierarchy(self: &Arc<Self>) -> Vec<Arc<Cell>> {
        let mut out: Vec<Arc<Cell>> = Vec::new();
        fn walk(cell: &Arc<Cell>, out: &mut Vec<Arc<Cell>>) {
            for inst in &cell.instances {
                walk(&inst.cell, out);
            }
            if !out.iter().any(|c| c.name == cell.name) {
                out.push(cell.clone());
            }
        }
        walk(self, &mut out);
        out
    }

    /// Checks the cell before it is written: every port has a pin on metal of its own net,
    /// pins lie on metal, and two different cells never share a name.
    pub fn check(self: &Arc<Self>) -> Result<()> {
        let cells = self.hierarchy();
        for cell in &cells {
            check_name(&cell.name)?;
        }

        // every placement of a name must be the same cell, or one view would silently swap it
        let mut seen: Vec<(&str, String)> = Vec::new();
        let mut stack: Vec<&Cell> = vec![self.as_ref()];
        while let Some(cell) = stack.pop() {
            let print = format!("{cell:?}");
            match seen.iter().find(|(name, _)| *name == cell.name) {
                Some((_, first)) if *first != print => {
                    return Err(Error::Design(format!("two different cells are named {}", cell.name)));
                }
                Some(_) => {}
                None => seen.push((&cell.name, print)),
            }
            stack.extend(cell.instances.iter().map(|i| i.cell.as_ref()));
        }
        for cell in &cells {
            let flat = cell.flat_shapes();
            for port in &cell.ports {
                let pins: Vec<&Pin> = cell.pins.iter().filter(|p| p.port == port.name).collect();
                if pins.is_empty() {
                    return Err(Error::Design(format!("{}: port {} has no pin", cell.name, port.name)));
                }
                for pin in pins {
                    let covered = flat.iter().any(|s| {
                        s.layer == pin.layer
                            && s.net.as_deref() == Some(port.name.as_str())
                            && s.rect.contains(pin.rect.centre())
                    });
                    if !covered {
                        return Err(Error::Design(format!(
                            "{}: pin {} does not lie on {} of its own net",
                            cell.name,
                            port.name,
                            pin.layer.lef_name()
                        )));
                    }
                }
            }
            for pin in &cell.pins {
                if !cell.has_port(&pin.port) {
                    return Err(Error::Design(format!("{}: pin {} names no port", cell.name, pin.port)));
                }
            }
        }
        Ok(())
    }
}

/// Cell names go into SPICE, GDS, LEF and file names, so they keep to letters, digits and
/// underscores, starting with a letter.
pub fn check_name(name: &str) -> Result<()> {
    let mut chars = name.chars();
    let good = chars.next().is_some_and(|c| c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
        && name.len() <= 64;
    if good {
        Ok(())
    } else {
        Err(Error::rule(
            "name",
            "cell name",
            format!("'{name}' must start with a letter and hold only letters, digits and underscores, 64 at most"),
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter(name: &str, width: Nm) -> Arc<Cell> {
        use crate::prim::{row::Row, Inverter, Mos};
        let nmos = Mos::new(Flavour::HvNmos, 1000, 450, 1).unwrap();
        let pmos = Mos::new(Flavour::HvPmos, width, 400, 1).unwrap();
        Arc::new(Inverter::new(nmos, pmos).unwrap().cell(name, &Row::default()).unwrap())
    }

    fn pair(first: Arc<Cell>, second: Arc<Cell>) -> Arc<Cell> {
        let mut parent = Cell::new("pair");
        parent.port("vdd", Direction::Inout, PortUse::Power);
        let shift = first.bbox().width();
        let one = [("in", "x"), ("out", "y"), ("vdd", "vdd"), ("vss", "vss")];
        let two = [("in", "y"), ("out", "z"), ("vdd", "vdd"), ("vss", "vss")];
        parent.place("one", first, Transform::default(), &one).unwrap();
        parent.place("two", second, Transform::translate(shift, 0), &two).unwrap();
        parent.pin("vdd", Layer::Metal1, Rect::new(0, 7500, 100, 8000));
        Arc::new(parent)
    }

    #[test]
    fn two_different_cells_of_one_name_are_refused() {
        let same = pair(inverter("inv", 2000), inverter("inv", 2000));
        assert!(same.check().is_ok());
        let clash = pair(inverter("inv", 2000), inverter("inv", 1600));
        let error = clash.check().unwrap_err().to_string();
        assert!(error.contains("two different cells are named inv"), "{error}");
        let other_order = pair(inverter("inv", 1600), inverter("inv", 2000));
        assert!(other_order.check().is_err());
        assert!(crate::emit::gds::library(&clash).is_err());
        assert!(crate::emit::gds::library(&same).is_ok());
    }

    #[test]
    fn names_keep_to_safe_characters() {
        for good in ["tiq_slice", "a", "hvn_w4p4_l0p45_f2", "X1"] {
            assert!(check_name(good).is_ok(), "{good}");
        }
        for bad in ["", "my dev", "../escape", "inv.v2", "1cell", "_x", "a-b", &"a".repeat(65)] {
            assert!(check_name(bad).is_err(), "{bad}");
        }
    }
}
