//! Column of slices

use std::sync::Arc;

use crate::cell::{Cell, Direction, Port, PortUse, Shape};
use crate::error::{Error, Result};
use crate::geom::{bbox, Orient, Rect, Transform};
use crate::prim::guard_ring::{inner_box, GuardRing, RingKind};
use crate::prim::tap::snap_down;
use crate::tech::sg13g2::{rules::*, Layer};
use crate::units::{fmt_um, Nm};

/// Half height of the Metal4 pin of a line or strap, at the middle of the column.
const PIN_HALF: Nm = 500;
/// Length of an output's Metal2 pin at the right edge.
const OUTPUT_PIN: Nm = 500;

/// A Metal4 line or strap with its net.
type Track = (String, Rect);

/// One row: the slice, its instance name and the column net of each slice port.
#[derive(Clone, Debug)]
pub struct ColumnRow {
    pub name: String,
    pub cell: Arc<Cell>,
    pub nets: Vec<(String, String)>,
}

/// A Metal4 line over the slices that carries one shared bus.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub net: String,
    pub width: Nm,
    /// Extra Metal2 to the right of each via column under a pin, which takes more Via2s, for a
    /// bus whose resistance matters (0 for none).
    pub spread: Nm,
}

/// A Metal4 strap that joins every rail of one supply.
#[derive(Clone, Debug, PartialEq)]
pub struct Strap {
    pub net: String,
    pub x0: Nm,
    pub x1: Nm,
}

/// Slices of one height stacked at the row pitch, odd rows mirrored about x so that
/// neighbours share a rail. Bus ports reach Metal4 lines through Metal3 stubs, each output runs
/// on Metal2 to the right edge, and straps join the rails of each supply.
#[derive(Clone, Debug)]
pub struct Column {
    pub pitch: Nm,
    /// Slice ports that join shared lines.
    pub buses: Vec<String>,
    /// Slice port that is run to the right edge.
    pub output: String,
    /// Slice ports of the bottom and top rail of an unmirrored slice.
    pub rails: [String; 2],
    /// Lines from left to right, the first at `first_line`.
    pub lines: Vec<Line>,
    pub first_line: Nm,
    /// Space between the Metal3 of different buses, at least Mn.e, to hold their coupling down.
    pub bus_space: Nm,
    pub straps: Vec<Strap>,
    /// Distance from the widest slice to the right edge.
    pub margin: Nm,
    pub rows: Vec<ColumnRow>,
}

/// Space between two rectangles along the axis that separates them; negative when they overlap.
pub(crate) fn gap(a: &Rect, b: &Rect) -> Nm {
    (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
}

/// Whether two shapes on one metal layer from Metal2 up break Mn.e: less than Mn.e apart along one
/// axis over a parallel run of more than its run, with at least one of them wider than its width.
/// Shapes that touch or overlap are one polygon and break nothing. The rule knows no nets.
pub fn breaks_mn_e(a: &Rect, b: &Rect) -> bool {
    let run = |a0: Nm, a1: Nm, b0: Nm, b1: Nm| a1.min(b1) - a0.max(b0);
    let (run_x, run_y) = (run(a.x0, a.x1, b.x0, b.x1), run(a.y0, a.y1, b.y0, b.y1));
    let (space, parallel) = match (run_x, run_y) {
        (x, y) if x < 0 && y > 0 => (-x, y),
        (x, y) if y < 0 && x > 0 => (-y, x),
        _ => return false,
    };
    let wide = |r: &Rect| r.width().min(r.height()) > MN_E_W;
    space < MN_E && parallel > MN_E_CR && (wide(a) || wide(b))
}

/// Vias of one size filling an area, centred: at the plain space, or at the array space across
/// x once both counts pass the array limit (V1.b1, Vn.b1).
pub fn via_array(area: &Rect, size: Nm, space: Nm, array_space: Nm) -> Vec<Rect> {
    let count = |length: Nm, pitch: Nm| if length < size { 0 } else { ((length - size) / pitch + 1) as usize };
    let rows = count(area.height(), size + space);
    let mut columns = count(area.width(), size + space);
    let mut x_pitch = size + space;
    if rows > VN_B1_NR && columns > VN_B1_NR {
        x_pitch = size + array_space;
        columns = count(area.width(), x_pitch);
    }
    if rows == 0 || columns == 0 {
        return Vec::new();
    }
    let span = |n: usize, pitch: Nm| (n as Nm - 1) * pitch + size;
    let x0 = area.x0 + snap_down((area.width() - span(columns, x_pitch)) / 2);
    let y0 = area.y0 + snap_down((area.height() - span(rows, size + space)) / 2);
    let mut vias = Vec::with_capacity(rows * columns);
    for row in 0..rows {
        for column in 0..columns {
            let x = x0 + column as Nm * x_pitch;
            let y = y0 + row as Nm * (size + space);
            vias.push(Rect::new(x, y, x + size, y + size));
        }
    }
    vias
}

/// Shapes already drawn, in column coordinates, that new wiring must keep clear of.
#[derive(Default)]
pub(crate) struct Drawn {
    shapes: Vec<Shape>,
}

impl Drawn {
    pub(crate) fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    fn others<'a>(&'a self, layer: Layer, net: &'a str) -> impl Iterator<Item = &'a Rect> + 'a {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer && s.net.as_deref() != Some(net))
            .map(|s| &s.rect)
    }

    /// The first shape of another net closer than `space`.
    pub(crate) fn clash(&self, layer: Layer, rect: &Rect, net: &str, space: Nm) -> Option<&Shape> {
        self.shapes
            .iter()
            .find(|s| s.layer == layer && s.net.as_deref() != Some(net) && gap(&s.rect, rect) < space)
    }

    fn touches_own(&self, layer: Layer, rect: &Rect, net: &str) -> bool {
        self.shapes.iter().any(|s| s.layer == layer && s.net.as_deref() == Some(net) && s.rect.touches(rect))
    }
}

fn ceil_div(value: Nm, step: Nm) -> Nm {
    (value + step - 1).div_euclid(step)
}

/// Removes the open interval (from, to) from a set of closed intervals.
pub(crate) fn cut(free: Vec<(Nm, Nm)>, from: Nm, to: Nm) -> Vec<(Nm, Nm)> {
    let mut out = Vec::new();
    for (a, b) in free {
        if to <= a || from >= b {
            out.push((a, b));
            continue;
        }
        if from >= a {
            out.push((a, from));
        }
        if to <= b {
            out.push((to, b));
        }
    }
    out
}

impl Column {
    /// Right edge of the last line.
    pub fn lines_end(&self) -> Nm {
        let widths: Nm = self.lines.iter().map(|l| l.width).sum();
        self.first_line + widths + (self.lines.len().max(1) as Nm - 1) * MN_E
    }

    fn height(&self) -> Nm {
        self.rows.len() as Nm * self.pitch
    }

    /// Row i is unmirrored when i is even, and mirrored about x one pitch higher when odd.
    fn transform(&self, index: usize) -> Transform {
        if index.is_multiple_of(2) {
            Transform::new(Orient::R0, 0, index as Nm * self.pitch)
        } else {
            Transform::new(Orient::MX, 0, (index as Nm + 1) * self.pitch)
        }
    }

    fn pin(row: &ColumnRow, port: &str) -> Result<Rect> {
        let pin = row.cell.pins.iter().find(|p| p.port == port).ok_or_else(|| {
            Error::Design(format!("slice {} has no pin {port}", row.cell.name))
        })?;
        if pin.layer != Layer::Metal1 {
            return Err(Error::Design(format!(
                "slice {}: pin {port} is on {}, and the column lands on Metal1 pins",
                row.cell.name,
                pin.layer.lef_name()
            )));
        }
        Ok(pin.rect)
    }

    fn net<'a>(row: &'a ColumnRow, port: &str) -> Result<&'a str> {
        row.nets
            .iter()
            .find(|(p, _)| p == port)
            .map(|(_, n)| n.as_str())
            .ok_or_else(|| Error::Design(format!("row {}: port {port} of {} joins no net", row.name, row.cell.name)))
    }

    /// Refuses slices whose height, origin, bus pins or rails differ from the first row's.
    pub fn check_rows(&self) -> Result<()> {
        let first = self.rows.first().ok_or_else(|| Error::Design("the column holds no slice".into()))?;
        if self.pitch <= 0 || self.pitch % GRID != 0 {
            return Err(Error::rule("pitch", "grid", format!("{} um is no positive multiple of the grid", fmt_um(self.pitch))));
        }
        for row in &self.rows {
            let frame = row.cell.bbox();
            if frame.height() != self.pitch {
                return Err(Error::Design(format!(
                    "slice {} is {} um high, and the column's pitch is {} um",
                    row.cell.name,
                    fmt_um(frame.height()),
                    fmt_um(self.pitch)
                )));
            }
            if (frame.x0, frame.y0) != (0, 0) {
                return Err(Error::Design(format!(
                    "slice {} starts at ({}, {}) um, not at its origin",
                    row.cell.name,
                    fmt_um(frame.x0),
                    fmt_um(frame.y0)
                )));
            }
        }
        let fixed: Vec<&String> = self.buses.iter().chain([&self.output]).chain(&self.rails).collect();
        for port in &fixed {
            Self::pin(first, port)?;
        }
        for row in &self.rows[1..] {
            for port in &self.buses {
                let (own, theirs) = (Self::pin(row, port)?, Self::pin(first, port)?);
                if own != theirs {
                    return Err(Error::Design(format!(
                        "slice {} differs from {}: its pin {port} lies at {}, against {}",
                        row.cell.name,
                        first.cell.name,
                        own.um_text(),
                        theirs.um_text()
                    )));
                }
            }
            for port in &self.rails {
                let (own, theirs) = (Self::pin(row, port)?, Self::pin(first, port)?);
                if (own.x0, own.y0, own.y1) != (theirs.x0, theirs.y0, theirs.y1) {
                    return Err(Error::Design(format!(
                        "slice {} differs from {}: its rail {port} lies at {}, against {}",
                        row.cell.name,
                        first.cell.name,
                        own.um_text(),
                        theirs.um_text()
                    )));
                }
            }
            Self::pin(row, &self.output)?;
        }
        Ok(())
    }

    /// Column ports: the lines, the outputs in row order, then the straps.
    fn ports(&self) -> Result<Vec<Port>> {
        let kind = |net: &str| -> Result<(Direction, PortUse)> {
            for row in &self.rows {
                for (port, joined) in &row.nets {
                    if joined == net {
                        let slice_port = row.cell.ports.iter().find(|p| &p.name == port).ok_or_else(|| {
                            Error::Design(format!("row {}: {} has no port {port}", row.name, row.cell.name))
                        })?;
                        return Ok((slice_port.direction, slice_port.usage));
                    }
                }
            }
            Err(Error::Design(format!("net {net} joins no slice")))
        };
        let mut names: Vec<String> = self.lines.iter().map(|l| l.net.clone()).collect();
        for row in &self.rows {
            let output = Self::net(row, &self.output)?.to_string();
            if names.contains(&output) {
                return Err(Error::Design(format!("row {}: output net {output} is taken twice", row.name)));
            }
            names.push(output);
        }
        names.extend(self.straps.iter().map(|s| s.net.clone()));
        names
            .iter()
            .map(|name| {
                let (direction, usage) = kind(name)?;
                Ok(Port { name: name.clone(), direction, usage })
            })
            .collect()
    }

    /// Checks that every slice port joins a line, an output or a strap of the right kind.
    fn check_nets(&self) -> Result<()> {
        for row in &self.rows {
            for port in &row.cell.ports {
                let net = Self::net(row, &port.name)?;
                let fits = if self.buses.contains(&port.name) {
                    self.lines.iter().any(|l| l.net == net)
                } else if port.name == self.output {
                    true
                } else if self.rails.contains(&port.name) {
                    self.straps.iter().any(|s| s.net == net)
                } else {
                    return Err(Error::Design(format!(
                        "row {}: port {} of {} is neither a bus, the output nor a rail",
                        row.name, port.name, row.cell.name
                    )));
                };
                if !fits {
                    let what = if self.buses.contains(&port.name) { "line" } else { "strap" };
                    return Err(Error::Design(format!(
                        "row {}: port {} joins net {net}, which has no {what}",
                        row.name, port.name
                    )));
                }
            }
        }
        for line in &self.lines {
            let used = self.rows.iter().any(|r| self.buses.iter().any(|b| r.nets.iter().any(|(p, n)| p == b && *n == line.net)));
            if !used {
                return Err(Error::Design(format!("line {} joins no bus port", line.net)));
            }
        }
        Ok(())
    }

    /// Lines and straps on Metal4, checked against the slices they run over.
    fn metal4(&self) -> Result<(Vec<Track>, Vec<Track>)> {
        let height = self.height();
        let narrowest = self.rows.iter().map(|r| r.cell.bbox().x1).min().unwrap_or(0);
        let mut lines = Vec::new();
        let mut x = self.first_line;
        for line in &self.lines {
            if line.width < MN_A || line.width % GRID != 0 {
                return Err(Error::rule(
                    format!("line {}", line.net),
                    "Mn.a",
                    format!("a {} um line is narrower than {} um or off the grid", fmt_um(line.width), fmt_um(MN_A)),
                ));
            }
            let rect = Rect::new(x, 0, x + line.width, height);
            if rect.x1 > narrowest {
                return Err(Error::Design(format!(
                    "line {} ends at x = {} um, past the narrowest slice, which ends at {} um",
                    line.net,
                    fmt_um(rect.x1),
                    fmt_um(narrowest)
                )));
            }
            lines.push((line.net.clone(), rect));
            x = rect.x1 + MN_E;
        }
        let rails = self
            .rows
            .iter()
            .map(|r| self.rails.iter().map(|p| Self::pin(r, p)).collect::<Result<Vec<_>>>())
            .collect::<Result<Vec<_>>>()?;
        let mut straps = Vec::new();
        for strap in &self.straps {
            let rect = Rect::new(strap.x0, 0, strap.x1, height);
            if strap.x1 - strap.x0 < MN_A {
                return Err(Error::rule(format!("strap {}", strap.net), "Mn.a", "the strap is narrower than a Metal4 line"));
            }
            if let Some(rail) = rails.iter().flatten().find(|r| r.x0 > strap.x0 || r.x1 < strap.x1) {
                return Err(Error::Design(format!(
                    "strap {} spans x = {} to {} um, beyond a rail at {}",
                    strap.net,
                    fmt_um(strap.x0),
                    fmt_um(strap.x1),
                    rail.um_text()
                )));
            }
            for (net, other) in lines.iter().chain(&straps) {
                if gap(other, &rect) < MN_E {
                    return Err(Error::Design(format!(
                        "strap {} lies closer than Mn.e ({} um) to {net}",
                        strap.net,
                        fmt_um(MN_E)
                    )));
                }
            }
            straps.push((strap.net.clone(), rect));
        }
        Ok((lines, straps))
    }

    /// Builds the column: slices, via stacks, lines, straps and outputs.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        self.check_rows()?;
        self.check_nets()?;
        let ports = self.ports()?;
        let (lines, straps) = self.metal4()?;
        let height = self.height();
        let right = self.rows.iter().map(|r| r.cell.bbox().x1).max().unwrap_or(0) + self.margin;

        let mut cell = Cell::new(name);
        cell.ports = ports;
        let mut drawn = Drawn::default();

        // place the slices and collect their upper wiring
        for (index, row) in self.rows.iter().enumerate() {
            let transform = self.transform(index);
            let connections: Vec<(&str, &str)> = row.nets.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
            cell.place(&row.name, row.cell.clone(), transform, &connections)?;
            for shape in row.cell.flat_shapes() {
                if !matches!(shape.layer, Layer::Via1 | Layer::Metal2 | Layer::Via2 | Layer::Metal3) {
                    continue;
                }
                let net = match shape.net {
                    Some(n) => row.nets.iter().find(|(p, _)| *p == n).map(|(_, c)| c.clone()).unwrap_or(format!("{}/{n}", row.name)),
                    None => continue,
                };
                drawn.add(shape.layer, transform.rect(&shape.rect), &net);
            }
        }
        for (net, rect) in lines.iter().chain(&straps) {
            cell.wire(Layer::Metal4, *rect, net);
            drawn.add(Layer::Metal4, *rect, net);
        }

        // stack vias from every rail to its strap
        let mut boundaries: Vec<(Nm, String, Rect)> = Vec::new();
        for (index, row) in self.rows.iter().enumerate() {
            let transform = self.transform(index);
            for port in &self.rails {
                let rail = transform.rect(&Self::pin(row, port)?);
                let net = Self::net(row, port)?.to_string();
                let (bottom, top) = (index as Nm * self.pitch, (index as Nm + 1) * self.pitch);
                let edge = match (rail.y0 == bottom, rail.y1 == top) {
                    (true, false) => bottom,
                    (false, true) => top,
                    _ => {
                        return Err(Error::Design(format!(
                            "slice {}: rail {port} at {} lies on neither edge alone",
                            row.cell.name,
                            rail.um_text()
                        )))
                    }
                };
                match boundaries.iter_mut().find(|(y, _, _)| *y == edge) {
                    Some((_, other, _)) if *other != net => {
                        return Err(Error::Design(format!(
                            "rails of {other} and {net} meet at y = {} um",
                            fmt_um(edge)
                        )))
                    }
                    Some((_, _, merged)) => *merged = merged.union(&rail),
                    None => boundaries.push((edge, net, rail)),
                }
            }
        }
        for (_, net, rail) in &boundaries {
            let Some((_, strap)) = straps.iter().find(|(n, _)| n == net) else { continue };
            let area = Rect::new(strap.x0, rail.y0, strap.x1, rail.y1).grow(-V1_C1);
            let vias = via_array(&area, V1_A, V1_B, V1_B1);
            let landing = bbox(&vias)
                .ok_or_else(|| Error::Design(format!("the rail at {} holds no via to strap {net}", rail.um_text())))?
                .grow(MN_C1);
            if landing.area() < MN_D {
                return Err(Error::rule(
                    format!("strap {net}"),
                    "Mn.d",
                    format!("the via stack at {} lands on less than the least Metal2 area; widen the strap", rail.um_text()),
                ));
            }
            for layer in [Layer::Metal2, Layer::Metal3] {
                if let Some(other) = drawn.clash(layer, &landing, net, MN_E) {
                    return Err(Error::Design(format!(
                        "the via stack of {net} at {} comes closer than Mn.e to {} of {}",
                        landing.um_text(),
                        layer.lef_name(),
                        other.net.as_deref().unwrap_or("no net")
                    )));
                }
            }
            for via in &vias {
                for layer in [Layer::Via1, Layer::Via2, Layer::Via3] {
                    cell.rect(layer, *via, Some(net));
                    drawn.add(layer, *via, net);
                }
            }
            for layer in [Layer::Metal2, Layer::Metal3] {
                cell.wire(layer, landing, net);
                drawn.add(layer, landing, net);
            }
        }

        // stub every bus pin to its line, shortest pins first
        let mut order: Vec<&String> = self.buses.iter().collect();
        let length = |port: &str| Self::pin(&self.rows[0], port).map(|r| r.height().max(r.width())).unwrap_or(0);
        order.sort_by_key(|p| length(p));
        for (index, row) in self.rows.iter().enumerate() {
            let transform = self.transform(index);
            for port in &order {
                let net = Self::net(row, port)?;
                let (position, line) = self
                    .lines
                    .iter()
                    .position(|l| l.net == net)
                    .map(|i| (i, &self.lines[i]))
                    .ok_or_else(|| Error::Design(format!("net {net} has no line")))?;
                let pin = transform.rect(&Self::pin(row, port)?);
                let target = lines[position].1;
                self.stub(&mut cell, &mut drawn, row, port, net, &pin, line, &target)?;
            }
        }

        // run every output to the right edge on Metal2
        for (index, row) in self.rows.iter().enumerate() {
            let transform = self.transform(index);
            let pin = transform.rect(&Self::pin(row, &self.output)?);
            let net = Self::net(row, &self.output)?;
            let (short, long) = (pin.width().min(pin.height()), pin.width().max(pin.height()));
            if short < V1_A + 2 * V1_C || long < V1_A + 2 * V1_C1 {
                return Err(Error::Design(format!(
                    "slice {}: output pin at {} is too small for a Via1",
                    row.cell.name,
                    pin.um_text()
                )));
            }
            let x = pin.x0 + snap_down((pin.width() - V1_A) / 2);
            let y = pin.y0 + snap_down((pin.height() - V1_A) / 2);
            let via = Rect::new(x, y, x + V1_A, y + V1_A);
            let wire = Rect::new(via.x0 - MN_C1, via.y0 - MN_C, right, via.y1 + MN_C);
            if wire.width() < OUTPUT_PIN {
                return Err(Error::rule("margin", "output pin", "the output wire is shorter than its pin; widen the margin"));
            }
            if let Some(other) = drawn.clash(Layer::Metal2, &wire, net, MN_E) {
                return Err(Error::Design(format!(
                    "slice {}: output {net} on Metal2 at {} comes closer than Mn.e to {}",
                    row.cell.name,
                    wire.um_text(),
                    other.net.as_deref().unwrap_or("no net")
                )));
            }
            cell.rect(Layer::Via1, via, Some(net));
            cell.wire(Layer::Metal2, wire, net);
            drawn.add(Layer::Metal2, wire, net);
            cell.pin(net, Layer::Metal2, Rect::new(right - OUTPUT_PIN, wire.y0, right, wire.y1));
        }

        // label lines and straps at mid-height
        let middle = height / 2;
        for (net, rect) in lines.iter().chain(&straps) {
            cell.pin(net, Layer::Metal4, Rect::new(rect.x0, middle - PIN_HALF, rect.x1, middle + PIN_HALF));
        }
        Ok(cell)
    }

    /// Stacks Via1 to Via3 from a bus pin to its line: vias along the pin wherever their Metal2
    /// and Metal3 keep clear of other nets, grouped in runs, each run joined to the line by a
    /// Metal3 band.
    #[allow(clippy::too_many_arguments)]
    fn stub(
        &self,
        cell: &mut Cell,
        drawn: &mut Drawn,
        row: &ColumnRow,
        port: &str,
        net: &str,
        pin: &Rect,
        line: &Line,
        target: &Rect,
    ) -> Result<()> {
        let refuse = |why: String| Error::Design(format!("slice {} (row {}): pin {port}: {why}", row.cell.name, row.name));
        if pin.width() < V1_A + 2 * V1_C {
            return Err(refuse(format!("{} is too narrow for a Via1", pin.um_text())));
        }
        let upright = pin.height() >= pin.width();
        let x = pin.x0 + snap_down((pin.width() - V1_A) / 2);
        let (vx0, vx1) = (x, x + V1_A);

        // find the free spans of the via's lower edge along the pin
        let pitch = V1_A + V1_B;
        let (low, high) = if upright {
            (pin.y0 + V1_C1, pin.y1 - V1_C1 - V1_A)
        } else {
            let y = pin.y0 + snap_down((pin.height() - V1_A) / 2);
            (y, y)
        };
        if high < low {
            return Err(refuse(format!("{} is too short for a Via1", pin.um_text())));
        }
        let mut free = vec![(low, high)];
        let metal2 = (vx0 - MN_C, vx1 + MN_C);
        let metal3 = (vx0 - VN_C1, target.x1);
        let keep_off = |free: Vec<(Nm, Nm)>, layer: Layer, band: (Nm, Nm), space: Nm, reach: Nm| {
            let mut free = free;
            for other in drawn.others(layer, net) {
                if other.x0 - band.1 >= space || band.0 - other.x1 >= space {
                    continue;
                }
                free = cut(free, other.y0 - space - V1_A - reach, other.y1 + space + reach);
            }
            free
        };
        free = keep_off(free, Layer::Metal2, metal2, MN_E, MN_C1);
        free = keep_off(free, Layer::Metal3, metal3, self.bus_space.max(MN_E), VN_C1);
        free = keep_off(free, Layer::Via1, (vx0, vx1), V1_B, 0);
        free = keep_off(free, Layer::Via2, (vx0, vx1), VN_B, 0);

        let mut joined = false;
        for (a, b) in free {
            let count = ((b - a) / pitch + 1) as usize;
            let start = a + snap_down(((b - a) - (count as Nm - 1) * pitch) / 2);
            let vias: Vec<Rect> = (0..count)
                .map(|i| {
                    let y = start + i as Nm * pitch;
                    Rect::new(vx0, y, vx1, y + V1_A)
                })
                .collect();
            let first = vias[0];
            let last = vias[vias.len() - 1];
            let run = Rect::new(metal2.0, first.y0 - MN_C1, metal2.1, last.y1 + MN_C1);
            let mut plate = run;

            // widen a low-resistance run to the right where Metal2 is free
            if line.spread > 0 {
                plate.x1 += line.spread;
                if drawn.clash(Layer::Metal2, &plate, net, MN_E).is_some() {
                    plate = run;
                }
            }

            // grow a lone landing to the minimum area, or drop it
            if plate.area() < MN_D && !drawn.touches_own(Layer::Metal2, &plate, net) {
                let needed = ceil_div(MN_D as Nm, plate.width());
                let grow = ceil_div(ceil_div(needed - plate.height(), 2), GRID) * GRID;
                plate = plate.grow_xy(0, grow);
                if drawn.clash(Layer::Metal2, &plate, net, MN_E).is_some() {
                    continue;
                }
            }

            let band = Rect::new(run.x0, run.y0, target.x1, run.y1);
            let joints = band.intersection(target).map(|r| via_array(&r.grow(-VN_C1), VN_A, VN_B, VN_B1)).unwrap_or_default();
            if joints.is_empty() {
                continue;
            }
            let lifts = if plate.width() > run.width() {
                plate.intersection(&band).map(|r| via_array(&r.grow_xy(-VN_C, -VN_C1), VN_A, VN_B, VN_B1)).unwrap_or_default()
            } else {
                vias.clone()
            };
            for via in &vias {
                cell.rect(Layer::Via1, *via, Some(net));
                drawn.add(Layer::Via1, *via, net);
            }
            for via in &lifts {
                cell.rect(Layer::Via2, *via, Some(net));
                drawn.add(Layer::Via2, *via, net);
            }
            for via in &joints {
                cell.rect(Layer::Via3, *via, Some(net));
            }
            cell.wire(Layer::Metal2, plate, net);
            drawn.add(Layer::Metal2, plate, net);
            cell.wire(Layer::Metal3, band, net);
            drawn.add(Layer::Metal3, band, net);
            joined = true;
        }
        if !joined {
            return Err(refuse("no room for a via stack clear of the other nets".into()));
        }
        Ok(())
    }
}

/// The column inside a closed guard ring tied to one of its supplies, in a new top cell. The ring
/// keeps only the space its rules need on each side and encloses the column's whole box, its Metal1
/// meets every rail of that supply at the column's edges and carries a pin of that supply, the
/// Metal2 outputs at the right edge cross it to the cell's edge, and every port is labelled again
/// on metal of the top cell.
pub fn ringed(name: &str, column: Arc<Cell>, kind: RingKind, width: Nm, net: &str) -> Result<Cell> {
    if !column.has_port(net) {
        return Err(Error::Design(format!("{}: the ring's net {net} is no port of the column", column.name)));
    }
    let flat = column.flat_shapes();

    // enclose the whole column, outputs included, so that the ring check finds it inside
    let inner = inner_box(&flat, kind)?.union(&column.bbox());
    let ring = GuardRing::new(kind, inner, width)?;
    let mut cell = Cell::new(name);
    cell.ports = column.ports.clone();
    let connections: Vec<(&str, &str)> = column.ports.iter().map(|p| (p.name.as_str(), p.name.as_str())).collect();
    cell.place("column", column.clone(), Transform::default(), &connections)?;
    let sides = ring.draw(&mut cell, net)?;
    cell.pin(net, Layer::Metal1, sides.metal[0]);

    // bridge every rail of the ring's net that ends at an edge of the contents
    let contents = bbox(flat.iter().filter(|s| s.layer == Layer::Metal1).map(|s| &s.rect)).unwrap_or(ring.inner);
    let inner = ring.inner;
    let mut bridges = Vec::new();
    for rail in flat.iter().filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some(net)) {
        let r = rail.rect;
        if r.x0 == contents.x0 {
            bridges.push(Rect::new(inner.x0, r.y0, r.x0, r.y1));
        }
        if r.x1 == contents.x1 {
            bridges.push(Rect::new(r.x1, r.y0, inner.x1, r.y1));
        }
        if r.y0 == contents.y0 {
            bridges.push(Rect::new(r.x0, inner.y0, r.x1, r.y0));
        }
        if r.y1 == contents.y1 {
            bridges.push(Rect::new(r.x0, r.y1, r.x1, inner.y1));
        }
    }
    if bridges.is_empty() {
        return Err(Error::Design(format!("{name}: no rail of {net} reaches an edge of the column, so the ring cannot be joined")));
    }
    for bridge in &bridges {
        let clash = flat.iter().find(|s| {
            s.layer == Layer::Metal1 && s.net.as_deref() != Some(net) && gap(&s.rect, bridge) < M1_E
        });
        if let Some(other) = clash {
            return Err(Error::Design(format!(
                "{name}: the Metal1 bridge at {} comes closer than M1.e to {}",
                bridge.um_text(),
                other.net.as_deref().unwrap_or("no net")
            )));
        }
        cell.wire(Layer::Metal1, *bridge, net);
    }

    // carry the outputs across the ring and label every port on top-cell metal
    let frame = column.bbox();
    let edge = ring.extent().x1;
    for pin in &column.pins {
        if pin.layer == Layer::Metal2 && pin.rect.x1 == frame.x1 {
            let wire = Rect::new(pin.rect.x0, pin.rect.y0, edge, pin.rect.y1);
            if let Some(other) = flat.iter().find(|s| {
                s.layer == Layer::Metal2 && s.net.as_deref() != Some(pin.port.as_str()) && gap(&s.rect, &wire) < MN_E
            }) {
                return Err(Error::Design(format!(
                    "{name}: output {} at {} comes closer than Mn.e to {}",
                    pin.port,
                    wire.um_text(),
                    other.net.as_deref().unwrap_or("no net")
                )));
            }
            cell.wire(Layer::Metal2, wire, &pin.port);
            cell.pin(&pin.port, Layer::Metal2, Rect::new(edge - OUTPUT_PIN, pin.rect.y0, edge, pin.rect.y1));
        } else {
            cell.wire(pin.layer, pin.rect, &pin.port);
            cell.pin(&pin.port, pin.layer, pin.rect);
        }
    }
    cell.normalise();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::guard_ring::IMPLANT;

    const HEIGHT: Nm = 8000;

    /// A slice with the pins and rails of the TIQ slice and no devices.
    fn slice(name: &str, width: Nm, height: Nm, vin_x: Nm) -> Arc<Cell> {
        let mut cell = Cell::new(name);
        cell.port("vin", Direction::Input, PortUse::Signal);
        cell.port("sel", Direction::Input, PortUse::Signal);
        cell.port("selb", Direction::Input, PortUse::Signal);
        cell.port("t", Direction::Output, PortUse::Signal);
        cell.port("vdd", Direction::Inout, PortUse::Power);
        cell.port("vss", Direction::Inout, PortUse::Ground);
        let shapes = [
            ("vss", Rect::new(0, 0, width, 600)),
            ("vdd", Rect::new(0, height - 600, width, height)),
            ("vin", Rect::new(vin_x, 820, vin_x + 260, height - 820)),
            ("sel", Rect::new(230, 3250, 490, 3610)),
            ("selb", Rect::new(230, 4390, 490, 4750)),
            ("t", Rect::new(width - 980, 3870, width - 670, 4130)),
        ];
        for (net, rect) in shapes {
            cell.wire(Layer::Metal1, rect, net);
            cell.pin(net, Layer::Metal1, rect);
        }
        Arc::new(cell)
    }

    fn row(k: usize, cell: Arc<Cell>) -> ColumnRow {
        let (sel, selb) = if k.is_multiple_of(2) { ("a", "ab") } else { ("b", "bb") };
        let nets = [("vin", "vin"), ("sel", sel), ("selb", selb), ("t", &format!("t{k}")), ("vdd", "vdd"), ("vss", "vss")];
        ColumnRow { name: format!("s{k}"), cell, nets: nets.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect() }
    }

    fn column(cells: Vec<Arc<Cell>>) -> Column {
        let mut lines = vec![Line { net: "vin".into(), width: 2000, spread: VN_A + VN_B }];
        for net in ["a", "ab", "b", "bb"] {
            lines.push(Line { net: net.into(), width: 300, spread: 0 });
        }
        let mut column = Column {
            pitch: HEIGHT,
            buses: ["vin", "sel", "selb"].map(String::from).to_vec(),
            output: "t".into(),
            rails: ["vss".into(), "vdd".into()],
            lines,
            first_line: 6000,
            bus_space: 500,
            straps: Vec::new(),
            margin: 500,
            rows: cells.into_iter().enumerate().map(|(i, c)| row(i + 1, c)).collect(),
        };
        let x = column.lines_end() + MN_E;
        column.straps = vec![
            Strap { net: "vdd".into(), x0: x, x1: x + 1000 },
            Strap { net: "vss".into(), x0: x + 1000 + MN_E, x1: x + 2000 + MN_E },
        ];
        column
    }

    fn widths(list: &[Nm]) -> Vec<Arc<Cell>> {
        list.iter().enumerate().map(|(i, w)| slice(&format!("slice{i}"), *w, HEIGHT, 670)).collect()
    }

    fn shapes_on(cell: &Cell, layer: Layer, net: &str) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
    }

    #[test]
    fn column_of_four_slices() {
        let built = column(widths(&[18000, 22000, 20000, 19000])).cell("col").unwrap();
        eprintln!("column: four slices, {} shapes in the top cell", built.shapes.len());
        let ports: Vec<&str> = built.port_names();
        assert_eq!(ports, ["vin", "a", "ab", "b", "bb", "t1", "t2", "t3", "t4", "vdd", "vss"]);
        assert!(Arc::new(built.clone()).check().is_ok());

        // alternate rows mirrored, one pitch apart
        let orients: Vec<Orient> = built.instances.iter().map(|i| i.transform.orient).collect();
        assert_eq!(orients, [Orient::R0, Orient::MX, Orient::R0, Orient::MX]);
        assert_eq!(built.instances[1].transform.offset.y, 2 * HEIGHT);

        // every row reaches the vin line and its own group lines
        let line_x = |net: &str| shapes_on(&built, Layer::Metal4, net)[0];
        for k in 1..=4 {
            let (bottom, top) = ((k - 1) as Nm * HEIGHT, k as Nm * HEIGHT);
            let (sel, selb) = if k % 2 == 0 { ("a", "ab") } else { ("b", "bb") };
            for net in ["vin", sel, selb] {
                let line = line_x(net);
                let joints = shapes_on(&built, Layer::Via3, net)
                    .into_iter()
                    .filter(|v| v.y0 > bottom && v.y1 < top && v.x0 >= line.x0 && v.x1 <= line.x1)
                    .count();
                eprintln!("column: row {k}: {joints} Via3 to {net}");
                assert!(joints > 0, "row {k} has no Via3 to {net}");
            }
            for net in ["a", "ab", "b", "bb"].iter().filter(|n| **n != sel && **n != selb) {
                let line = line_x(net);
                let stray = shapes_on(&built, Layer::Via3, net).iter().any(|v| v.y0 > bottom && v.y1 < top && v.x0 >= line.x0);
                assert!(!stray, "row {k} reaches line {net}");
            }
        }

        // outputs end at the right edge, rails meet their own strap
        let right = 22000 + 500;
        for k in 1..=4 {
            let wire = shapes_on(&built, Layer::Metal2, &format!("t{k}"));
            assert_eq!(wire.len(), 1);
            assert_eq!(wire[0].x1, right, "t{k}");
            assert_eq!(wire[0].centre().y, (k as Nm - 1) * HEIGHT + 4000, "t{k}");
        }
        for (net, edges) in [("vss", &[0, 2 * HEIGHT, 4 * HEIGHT][..]), ("vdd", &[HEIGHT, 3 * HEIGHT][..])] {
            let strap = shapes_on(&built, Layer::Metal4, net)[0];
            for &edge in edges {
                let stacked = shapes_on(&built, Layer::Via1, net)
                    .iter()
                    .any(|v| v.x0 >= strap.x0 && v.x1 <= strap.x1 && v.y0 >= edge - 600 && v.y1 <= edge + 600);
                assert!(stacked, "no {net} stack at y = {edge}");
            }
        }
    }

    #[test]
    fn unequal_heights_are_refused_in_both_orders() {
        let good = slice("even", 20000, HEIGHT, 670);
        let tall = slice("tall", 20000, HEIGHT + GRID, 670);
        for cells in [vec![good.clone(), tall.clone()], vec![tall.clone(), good.clone()]] {
            let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
            let error = column(cells.clone()).cell("col").unwrap_err().to_string();
            eprintln!("column: heights {names:?}: {error}");
            assert!(error.contains("slice tall is 8.005 um high"), "{error}");
        }
    }

    #[test]
    fn moved_bus_pins_are_refused_in_both_orders() {
        let good = slice("even", 20000, HEIGHT, 670);
        let moved = slice("moved", 20000, HEIGHT, 670 + GRID);
        for (cells, named, against) in [
            (vec![good.clone(), moved.clone()], "moved", "even"),
            (vec![moved.clone(), good.clone()], "even", "moved"),
        ] {
            let error = column(cells).cell("col").unwrap_err().to_string();
            eprintln!("column: moved vin: {error}");
            assert!(error.contains(&format!("slice {named} differs from {against}: its pin vin")), "{error}");
        }
    }

    #[test]
    fn lines_stay_over_the_narrowest_slice() {
        let mut column = column(widths(&[20000, 21000]));
        column.straps = vec![
            Strap { net: "vdd".into(), x0: 1000, x1: 2000 },
            Strap { net: "vss".into(), x0: 3000, x1: 4000 },
        ];
        column.first_line = 20000 - (column.lines_end() - column.first_line);
        assert_eq!(column.lines_end(), 20000);
        eprintln!("column: lines ending at the narrowest slice: {:?}", column.cell("col").err());
        assert!(column.cell("col").is_ok());
        column.first_line += GRID;
        let error = column.cell("col").unwrap_err().to_string();
        eprintln!("column: lines 5 nm past it: {error}");
        assert!(error.contains("past the narrowest slice"), "{error}");
    }

    #[test]
    fn straps_stay_on_the_rails() {
        let mut column = column(widths(&[20000, 21000]));
        column.straps[1].x1 = 20000;
        column.straps[1].x0 = 19000;
        column.first_line = 4000;
        column.straps[0] = Strap { net: "vdd".into(), x0: 17000, x1: 18000 };
        eprintln!("column: strap ending at the rail's end: {:?}", column.cell("col").err());
        assert!(column.cell("col").is_ok());
        column.straps[1].x1 += GRID;
        let error = column.cell("col").unwrap_err().to_string();
        eprintln!("column: strap 5 nm past it: {error}");
        assert!(error.contains("strap vss") && error.contains("beyond a rail"), "{error}");
    }

    #[test]
    fn missing_or_garbled_rows_are_refused() {
        let cases: Vec<(&str, Column, &str)> = vec![
            ("no slice", column(Vec::new()), "holds no slice"),
            ("bus without a line", {
                let mut c = column(widths(&[20000, 20000]));
                c.lines.retain(|l| l.net != "bb");
                c
            }, "net bb, which has no line"),
            ("output joined twice", {
                let mut c = column(widths(&[20000, 20000]));
                c.rows[1].nets[3].1 = "t1".into();
                c
            }, "output net t1 is taken twice"),
            ("slice without a pin", {
                let mut c = column(widths(&[20000, 20000]));
                let mut bare = (*c.rows[1].cell).clone();
                bare.pins.retain(|p| p.port != "sel");
                c.rows[1].cell = Arc::new(bare);
                c
            }, "has no pin sel"),
            ("strap of one via", {
                let mut c = column(widths(&[20000, 20000]));
                c.straps[1].x1 = c.straps[1].x0 + V1_A + 2 * V1_C1;
                c
            }, "Mn.d"),
            ("pitch off the grid", {
                let mut c = column(widths(&[20000, 20000]));
                c.pitch = HEIGHT + 1;
                c
            }, "grid"),
        ];
        for (case, column, expected) in cases {
            let error = column.cell("col").unwrap_err().to_string();
            eprintln!("column: {case}: {error}");
            assert!(error.contains(expected), "{case}: {error}");
        }
    }

    #[test]
    fn via_arrays_keep_their_spaces() {
        let pitch = VN_A + VN_B;
        let exact = Rect::new(0, 0, 3 * pitch - VN_B, 3 * pitch - VN_B);
        assert_eq!(via_array(&exact, VN_A, VN_B, VN_B1).len(), 9);
        let four = Rect::new(0, 0, 4 * pitch - VN_B, 4 * pitch - VN_B);
        let vias = via_array(&four, VN_A, VN_B, VN_B1);
        eprintln!("column: a four by four area holds {} vias", vias.len());
        assert_eq!(vias.len(), 12);
        assert!(vias.windows(2).filter(|p| p[0].y0 == p[1].y0).all(|p| p[1].x0 - p[0].x1 == VN_B1));
        assert!(via_array(&Rect::new(0, 0, VN_A - GRID, 1000), VN_A, VN_B, VN_B1).is_empty());
        assert_eq!(via_array(&Rect::new(0, 0, VN_A, VN_A), VN_A, VN_B, VN_B1).len(), 1);
    }

    #[test]
    fn cuts_open_intervals() {
        assert_eq!(cut(vec![(0, 100)], 20, 40), [(0, 20), (40, 100)]);
        assert_eq!(cut(vec![(0, 100)], -5, 0), [(0, 100)]);
        assert_eq!(cut(vec![(0, 100)], -5, 1), [(1, 100)]);
        assert_eq!(cut(vec![(0, 100), (200, 300)], 50, 250), [(0, 50), (250, 300)]);
        assert!(cut(vec![(10, 20)], 0, 30).is_empty());
    }

    #[test]
    fn ring_meets_its_rails_and_passes_the_outputs() {
        let built = Arc::new(column(widths(&[18000, 22000, 20000])).cell("col").unwrap());
        let ringed = ringed("col_ring", built.clone(), RingKind::PTap, 500, "vss").unwrap();
        eprintln!("column: ring around three slices, {} um by {} um", fmt_um(ringed.bbox().width()), fmt_um(ringed.bbox().height()));
        assert_eq!(ringed.port_names(), built.port_names());
        assert_eq!(ringed.instances.len(), 1);
        assert!(Arc::new(ringed.clone()).check().is_ok());

        // the slices hold Metal1 alone here, so M1.e sets the space on three sides; on the right
        // the ring clears the outputs' ends
        let frame = ringed.bbox();
        let offset = ringed.instances[0].transform.offset;
        let edge = M1_E + 500 + IMPLANT;
        assert_eq!((offset.x, offset.y), (edge, edge));
        assert_eq!(built.bbox().x1, 22000 + 500);
        assert_eq!(frame.x1, offset.x + 22500 + 500 + IMPLANT);

        // vss rails at y = 0 and 16 um meet the left side, the bottom rail the bottom side too
        let bridges = shapes_on(&ringed, Layer::Metal1, "vss").into_iter().filter(|r| r.x1 == offset.x || r.y1 == offset.y).count();
        eprintln!("column: {bridges} Metal1 bridges from vss rails to the ring");
        assert_eq!(bridges, 4);

        // outputs reach the cell's right edge on Metal2
        for k in 1..=3 {
            let pin = ringed.pins.iter().find(|p| p.port == format!("t{k}")).unwrap();
            assert_eq!((pin.layer, pin.rect.x1), (Layer::Metal2, frame.x1), "t{k}");
        }
    }

    #[test]
    fn ring_needs_a_port_and_a_rail_at_an_edge() {
        let built = Arc::new(column(widths(&[18000, 22000])).cell("col").unwrap());
        let error = ringed("col_ring", built.clone(), RingKind::PTap, 500, "gnd").unwrap_err().to_string();
        eprintln!("column: ring on no port: {error}");
        assert!(error.contains("net gnd is no port"), "{error}");
        let error = ringed("col_ring", built.clone(), RingKind::PTap, 295, "vss").unwrap_err().to_string();
        eprintln!("column: ring too narrow: {error}");
        assert!(error.contains("Cnt.a"), "{error}");
        let error = ringed("col_ring", built, RingKind::PTap, 500, "t1").unwrap_err().to_string();
        eprintln!("column: ring on an output: {error}");
        assert!(error.contains("no rail of t1 reaches an edge"), "{error}");
    }

    #[test]
    fn mn_e_is_judged_at_its_space_width_and_run() {
        // a 1 um strap and a landing 1.1 um high beside it, apart by `space`, in both orders
        let strap = Rect::new(0, 0, 1000, 20000);
        let beside = |space: Nm, height: Nm, width: Nm| Rect::new(1000 + space, 5000, 1000 + space + width, 5000 + height);
        for (space, broken) in [(MN_E - 5, true), (MN_E, false), (0, false), (-100, false)] {
            let landing = beside(space, 1100, 4000);
            assert_eq!(breaks_mn_e(&strap, &landing), broken, "space {space}");
            assert_eq!(breaks_mn_e(&landing, &strap), broken, "space {space}, other order");
        }
        // the parallel run must pass 1 um
        for (run, broken) in [(MN_E_CR, false), (MN_E_CR + 5, true)] {
            let landing = beside(MN_E - 5, run, 4000);
            assert_eq!(breaks_mn_e(&strap, &landing), broken, "run {run}");
            assert_eq!(breaks_mn_e(&landing, &strap), broken, "run {run}, other order");
        }
        // one of the two must be wider than 0.39 um, either one
        let narrow = Rect::new(0, 0, MN_E_W, 20000);
        for (width, broken) in [(MN_E_W, false), (MN_E_W + 5, true)] {
            let other = Rect::new(MN_E_W + MN_B, 0, MN_E_W + MN_B + width, 20000);
            assert_eq!(breaks_mn_e(&narrow, &other), broken, "width {width}");
            assert_eq!(breaks_mn_e(&other, &narrow), broken, "width {width}, other order");
        }
        // apart along y as well, and never across a corner
        let above = Rect::new(5000, 20000 + MN_E - 5, 7000, 22000);
        assert!(breaks_mn_e(&Rect::new(0, 0, 10000, 20000), &above));
        assert!(breaks_mn_e(&above, &Rect::new(0, 0, 10000, 20000)));
        let corner = Rect::new(1000 + MN_B, 20000 + MN_B, 5000, 25000);
        assert!(!breaks_mn_e(&strap, &corner) && !breaks_mn_e(&corner, &strap));
    }

    #[test]
    fn ring_inner_box_keeps_the_listed_spaces() {
        let built = column(widths(&[18000, 22000])).cell("col").unwrap();
        let flat = built.flat_shapes();
        let inner = inner_box(&flat, RingKind::PTap).unwrap();
        let metal = bbox(flat.iter().filter(|s| s.layer == Layer::Metal1).map(|s| &s.rect)).unwrap();
        eprintln!("column: inner box {} around Metal1 at {}", inner.um_text(), metal.um_text());
        assert_eq!(inner, metal.grow(M1_E));
        assert!(GuardRing::new(RingKind::PTap, inner, 500).unwrap().check(&flat, "vss").is_ok());
        assert!(inner_box(&[], RingKind::PTap).is_err());
    }
}
