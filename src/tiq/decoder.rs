//! Resolution decoder

use std::collections::BTreeMap;

use std::sync::Arc;

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Orient, Point, Rect, Transform};
use crate::prim::mos::{GateSide, Mos, MosGeometry, MosNets};
use crate::prim::row::{Row, RAIL, SIDE};
use crate::tech::sg13g2::{rules::*, Flavour, Layer};
use crate::units::{fmt_um, Nm};

/// Ports in SPICE order: the controls, then a true and a complement line for each group.
pub const PORTS: [&str; 13] = ["en", "r1", "r0", "a", "ab", "b", "bb", "c", "cb", "d", "db", "vdd", "vss"];

/// Control inputs, which run on Metal3 lines at the left of every row.
pub const CONTROLS: [&str; 3] = ["en", "r1", "r0"];

/// True and complement line of each group, A to D.
pub const OUTPUTS: [(&str, &str); 4] = [("a", "ab"), ("b", "bb"), ("c", "cb"), ("d", "db")];

/// Groups of each row from the bottom. A and C share the top row, so that the decoder is no
/// wider than the column's ring above it.
pub const ROWS: [&[usize]; 3] = [&[3], &[1], &[0, 2]];

/// Width of the Metal1 strap that joins the vdd rails at the right end of the decoder.
pub const VDD_JOIN: Nm = 1000;

/// Left edge and width of the first control line; the others follow at the Metal3 pitch.
pub const CONTROL_LEFT: Nm = 300;
pub const CONTROL_WIDTH: Nm = 300;

/// Left edge of control line `index`.
pub fn control_x(index: usize) -> Nm {
    CONTROL_LEFT + index as Nm * (CONTROL_WIDTH + MN_E)
}

/// Gate of the group that slice k belongs to: 0 for A up to 3 for D.
pub fn group_of(k: usize) -> usize {
    if k % 8 == 0 {
        0
    } else if k % 8 == 4 {
        1
    } else if k % 4 == 2 {
        2
    } else {
        3
    }
}

/// Static CMOS decoder in three rows: a gate per group, then a driver for the true line and one
/// for the complement, which the true line drives.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Decoder {
    /// Gate length of every device, equal in both flavours so that their contact columns line up.
    pub l: Nm,
    /// Width of every device in the logic gates, one finger each.
    pub logic_n: Nm,
    pub logic_p: Nm,
    /// Line drivers, in fingers of the given width.
    pub driver_n_fingers: u32,
    pub driver_p_fingers: u32,
    pub driver_finger: Nm,
}

impl Default for Decoder {
    fn default() -> Self {
        Decoder { l: 450, logic_n: 2000, logic_p: 2000, driver_n_fingers: 3, driver_p_fingers: 6, driver_finger: 2000 }
    }
}

/// One input's nmos and pmos, stacked in a column and sharing a gate strip.
#[derive(Clone)]
struct Column {
    gate: String,
    nmos: Mos,
    n_source: String,
    n_drain: String,
    pmos: Mos,
    p_source: String,
    p_drain: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Band {
    Low,
    High,
    Full,
}

/// A vertical strip that a Metal2 track may land on: Metal1 through a Via1, or a Metal3 control
/// line through a Via2.
struct Lane {
    net: String,
    rect: Rect,
    band: Band,
    via: Layer,
}

/// Metal2 track, wide enough to enclose Via1 by its end rule on every side.
const TRACK: Nm = V1_A + 2 * MN_C1;
const TRACK_PITCH: Nm = TRACK + MN_B;

impl Decoder {
    fn mos(&self, flavour: Flavour, w: Nm, fingers: u32) -> Result<Mos> {
        Mos::new(flavour, w, self.l, fingers)
    }

    fn column(&self, gate: &str, nmos: (Mos, &str, &str), pmos: (Mos, &str, &str)) -> Column {
        Column {
            gate: gate.into(),
            nmos: nmos.0,
            n_source: nmos.1.into(),
            n_drain: nmos.2.into(),
            pmos: pmos.0,
            p_source: pmos.1.into(),
            p_drain: pmos.2.into(),
        }
    }

    /// Every column, left to right.
    fn columns(&self) -> Result<Vec<Column>> {
        Ok((0..OUTPUTS.len()).map(|g| self.group_columns(g)).collect::<Result<Vec<_>>>()?.concat())
    }

    /// Columns of one group: its gate, then its two line drivers.
    fn group_columns(&self, group: usize) -> Result<Vec<Column>> {
        let n = self.mos(Flavour::HvNmos, self.logic_n, 1)?;
        let p = self.mos(Flavour::HvPmos, self.logic_p, 1)?;
        let drive_n = self.mos(Flavour::HvNmos, self.driver_finger * self.driver_n_fingers as Nm, self.driver_n_fingers)?;
        let drive_p = self.mos(Flavour::HvPmos, self.driver_finger * self.driver_p_fingers as Nm, self.driver_p_fingers)?;
        let inverter = |input: &str, output: &str, n: Mos, p: Mos| self.column(input, (n, "vss", output), (p, "vdd", output));
        let drivers = |gate: &str, line: &str, complement: &str| {
            vec![inverter(gate, line, drive_n, drive_p), inverter(line, complement, drive_n, drive_p)]
        };

        let mut columns = Vec::new();
        match group {
            // A: en through an inverter
            0 => {
                columns.push(inverter("en", "ga", n, p));
                columns.extend(drivers("ga", "a", "ab"));
            }
            // B: en·(r1 + r0), en in series with r1 and r0 in parallel
            1 => {
                columns.push(self.column("en", (n, "nb", "gb"), (p, "vdd", "gb")));
                columns.push(self.column("r1", (n, "vss", "nb"), (p, "vdd", "pb")));
                columns.push(self.column("r0", (n, "vss", "nb"), (p, "pb", "gb")));
                columns.extend(drivers("gb", "b", "bb"));
            }
            // C: en·r1
            2 => {
                columns.push(self.column("en", (n, "nc", "gc"), (p, "vdd", "gc")));
                columns.push(self.column("r1", (n, "vss", "nc"), (p, "vdd", "gc")));
                columns.extend(drivers("gc", "c", "cb"));
            }
            // D: en·r1·r0
            3 => {
                columns.push(self.column("en", (n, "nd1", "gd"), (p, "vdd", "gd")));
                columns.push(self.column("r1", (n, "nd2", "nd1"), (p, "vdd", "gd")));
                columns.push(self.column("r0", (n, "vss", "nd2"), (p, "vdd", "gd")));
                columns.extend(drivers("gd", "d", "db"));
            }
            _ => return Err(Error::Design(format!("the decoder has no group {group}"))),
        }
        Ok(columns)
    }

    pub fn validate(&self, row: &Row) -> Result<()> {
        for column in self.columns()? {
            row.check_finger("nmos.w", column.nmos.finger_width())?;
            row.check_finger("pmos.w", column.pmos.finger_width())?;
        }
        Ok(())
    }

    /// The rows stacked, alternate rows mirrored to share a rail, with the control lines run
    /// over all of them on Metal3. Every port is labelled again in this cell.
    pub fn cell(&self, name: &str, row: &Row) -> Result<Cell> {
        self.validate(row)?;
        let mut cell = Cell::new(name);
        for port in PORTS {
            let (direction, usage) = port_kind(port);
            cell.port(port, direction, usage);
        }

        // place the rows, the lowest mirrored so that the top row ends on vss
        let height = ROWS.len() as Nm * row.height;
        let mut widths = Vec::new();
        for (index, groups) in ROWS.iter().enumerate() {
            let sub = Arc::new(self.row_cell(&format!("{name}_row{}", index + 1), groups, row)?);
            let transform = if index % 2 == 0 {
                Transform::new(Orient::MX, 0, (index as Nm + 1) * row.height)
            } else {
                Transform::new(Orient::R0, 0, index as Nm * row.height)
            };
            let connections: Vec<(&str, &str)> = sub.ports.iter().map(|p| (p.name.as_str(), p.name.as_str())).collect();
            cell.place(&format!("row{}", index + 1), sub.clone(), transform, &connections)?;
            for pin in sub.pins.iter().filter(|p| p.layer == Layer::Metal1 && !matches!(p.port.as_str(), "vdd" | "vss")) {
                let rect = transform.rect(&pin.rect);
                cell.wire(Layer::Metal1, rect, &pin.port);
                cell.pin(&pin.port, Layer::Metal1, rect);
            }
            widths.push(sub.bbox().x1);
        }

        // run the control lines over every row
        for (index, control) in CONTROLS.iter().enumerate() {
            let x = control_x(index);
            let line = Rect::new(x, 0, x + CONTROL_WIDTH, height);
            cell.wire(Layer::Metal3, line, control);
            cell.pin(control, Layer::Metal3, line);
        }

        // join the vdd rails by a Metal1 strap at the right end, beyond the narrower rows below
        let widest = widths[widths.len() - 1];
        let narrow = widths[..widths.len() - 1].iter().copied().max().unwrap_or(0);
        if ROWS.len() != 3 || narrow + M1_B + VDD_JOIN > widest {
            return Err(Error::Design(format!("{name}: no room for the vdd strap right of the lower rows")));
        }
        let strap = Rect::new(widest - VDD_JOIN, 0, widest, 2 * row.height + RAIL);
        cell.wire(Layer::Metal1, strap, "vdd");
        cell.wire(Layer::Metal1, Rect::new(widths[0], 0, widest, RAIL), "vdd");

        // label every rail; vss meets through the substrate and in the level above
        for edge in 0..=ROWS.len() {
            let y = edge as Nm * row.height;
            let width = if edge == 0 { widest } else { widths[edge.min(ROWS.len() - 1)].max(widths[edge - 1]) };
            let rail = Rect::new(0, (y - RAIL).max(0), width, (y + RAIL).min(height));
            let net = if edge % 2 == 0 { "vdd" } else { "vss" };
            cell.wire(Layer::Metal1, rail, net);
            cell.pin(net, Layer::Metal1, rail);
        }
        Ok(cell)
    }

    /// One row of whole groups, with a Metal3 piece of each control line that its gates use.
    pub fn row_cell(&self, name: &str, groups: &[usize], row: &Row) -> Result<Cell> {
        let columns: Vec<Column> = groups.iter().map(|g| self.group_columns(*g)).collect::<Result<Vec<_>>>()?.concat();
        let used: Vec<(usize, &str)> =
            CONTROLS.iter().copied().enumerate().filter(|(_, c)| columns.iter().any(|col| col.gate == *c)).collect();
        let mut cell = Cell::new(name);
        let outputs: Vec<&str> = groups.iter().flat_map(|g| [OUTPUTS[*g].0, OUTPUTS[*g].1]).collect();
        for port in used.iter().map(|(_, c)| *c).chain(outputs.iter().copied()).chain(["vdd", "vss"]) {
            let (direction, usage) = port_kind(port);
            cell.port(port, direction, usage);
        }

        // place the columns and collect the strips that tracks may land on; the control lines
        // run over the first column, on Metal3
        let width: Nm = columns.iter().map(column_width).sum::<Nm>();
        row.draw_frame(&mut cell, width);
        let mut lanes = Vec::new();
        let mut x = 0;
        for column in &columns {
            lanes.extend(draw_column(&mut cell, column, x, row));
            x += column_width(column);
        }
        for (index, control) in &used {
            let left = control_x(*index);
            let rect = Rect::new(left, 0, left + CONTROL_WIDTH, row.height);
            cell.wire(Layer::Metal3, rect, control);
            cell.pin(control, Layer::Metal3, rect);
            lanes.push(Lane { net: control.to_string(), rect, band: Band::Full, via: Layer::Via2 });
        }

        // route every net on Metal2 tracks over the strips
        route(&mut cell, &lanes, row)?;

        // outputs on the first strip through the middle of their net
        for port in &outputs {
            let lane = lanes
                .iter()
                .find(|l| l.net == *port && l.band == Band::Full)
                .ok_or_else(|| Error::Design(format!("{name}: port {port} has no strip through the middle")))?;
            cell.pin(port, Layer::Metal1, lane.rect);
        }
        row.pin_rails(&mut cell, width);
        Ok(cell)
    }
}

fn port_kind(port: &str) -> (Direction, PortUse) {
    match port {
        "vdd" => (Direction::Inout, PortUse::Power),
        "vss" => (Direction::Inout, PortUse::Ground),
        "en" | "r1" | "r0" => (Direction::Input, PortUse::Signal),
        _ => (Direction::Output, PortUse::Signal),
    }
}

fn column_width(column: &Column) -> Nm {
    SIDE + column.nmos.activ_length().max(column.pmos.activ_length()) + SIDE
}

/// Draws one column and returns its strips. Supply strips run to their rail; a strip that
/// both devices share runs through the middle; the others fill their half of the row.
fn draw_column(cell: &mut Cell, column: &Column, x: Nm, row: &Row) -> Vec<Lane> {
    let n: MosGeometry = column.nmos.draw(
        cell,
        Point::new(x + SIDE, row.nmos_bottom()),
        GateSide::Top,
        MosNets { drain: &column.n_drain, gate: &column.gate, source: &column.n_source, body: "vss" },
    );
    let p: MosGeometry = column.pmos.draw(
        cell,
        Point::new(x + SIDE, row.pmos_top() - column.pmos.finger_width()),
        GateSide::Bottom,
        MosNets { drain: &column.p_drain, gate: &column.gate, source: &column.p_source, body: "vdd" },
    );
    let net_of = |index: usize, source: &str, drain: &str| if index % 2 == 0 { source.to_string() } else { drain.to_string() };
    let (low, high) = (RAIL + M1_B, row.height - RAIL - M1_B);
    let (middle_low, middle_high) = (row.mid() - M1_B / 2, row.mid() + M1_B / 2);
    let mut lanes = Vec::new();

    // gate strip over both pads
    let gate = Rect::new(n.gate_pad.x0, low, n.gate_pad.x1, high);
    cell.wire(Layer::Metal1, gate, &column.gate);
    lanes.push(Lane { net: column.gate.clone(), rect: gate, band: Band::Full, via: Layer::Via1 });

    let mut shared = Vec::new();
    for (index, strip) in n.strips.iter().enumerate() {
        let net = net_of(index, &column.n_source, &column.n_drain);
        let above = p.strips.get(index).filter(|s| s.x0 == strip.x0);
        let rect = if net == "vss" {
            Rect::new(strip.x0, 0, strip.x1, strip.y1)
        } else if above.is_some() && net_of(index, &column.p_source, &column.p_drain) == net {
            shared.push(index);
            Rect::new(strip.x0, low, strip.x1, high)
        } else {
            Rect::new(strip.x0, low, strip.x1, middle_low)
        };
        cell.wire(Layer::Metal1, rect, &net);
        if net != "vss" {
            let band = if shared.last() == Some(&index) { Band::Full } else { Band::Low };
            lanes.push(Lane { net, rect, band, via: Layer::Via1 });
        }
    }
    for (index, strip) in p.strips.iter().enumerate() {
        if shared.contains(&index) {
            continue;
        }
        let net = net_of(index, &column.p_source, &column.p_drain);
        let rect = if net == "vdd" {
            Rect::new(strip.x0, strip.y0, strip.x1, row.height)
        } else {
            Rect::new(strip.x0, middle_high, strip.x1, high)
        };
        cell.wire(Layer::Metal1, rect, &net);
        if net != "vdd" {
            lanes.push(Lane { net, rect, band: Band::High, via: Layer::Via1 });
        }
    }
    lanes
}

/// A horizontal run that joins some strips of one net.
struct Run<'a> {
    net: &'a str,
    bands: Vec<Band>,
    lanes: Vec<&'a Lane>,
    x0: Nm,
    x1: Nm,
}

/// Joins the strips of every signal net with Metal2 tracks: one in the lower half for its
/// nmos strips, one in the upper half for its pmos strips, joined through a strip that runs
/// through the middle (a gate or a shared drain).
fn route(cell: &mut Cell, lanes: &[Lane], row: &Row) -> Result<()> {
    let mut by_net: BTreeMap<&str, Vec<&Lane>> = BTreeMap::new();
    for lane in lanes {
        by_net.entry(&lane.net).or_default().push(lane);
    }
    let mut runs = Vec::new();
    for (net, lanes) in &by_net {
        let of = |band: Band| lanes.iter().copied().filter(|l| l.band == band).collect::<Vec<_>>();
        let (low, high, full) = (of(Band::Low), of(Band::High), of(Band::Full));
        if !low.is_empty() && !high.is_empty() && full.is_empty() {
            return Err(Error::Design(format!(
                "{}: net {net} has strips in both halves of the row and none through the middle",
                cell.name
            )));
        }
        let mut wanted = Vec::new();
        if !low.is_empty() {
            wanted.push((vec![Band::Low], [low, full.clone()].concat()));
        }
        if !high.is_empty() {
            wanted.push((vec![Band::High], [high, full.clone()].concat()));
        }
        if wanted.is_empty() {
            wanted.push((vec![Band::Low, Band::High], full));
        }
        for (bands, lanes) in wanted {
            if lanes.len() < 2 {
                continue;
            }
            let mut x0 = lanes.iter().map(|l| l.rect.centre().x).min().unwrap() - TRACK / 2;
            let mut x1 = lanes.iter().map(|l| l.rect.centre().x).max().unwrap() + TRACK / 2;

            // lengthen a short run to the least Metal2 area
            let least = (MN_D as Nm + TRACK - 1) / TRACK;
            if x1 - x0 < least {
                let grow = ((least - (x1 - x0) + 2 * GRID - 1) / (2 * GRID)) * GRID;
                x0 -= grow;
                x1 += grow;
            }
            runs.push(Run { net, bands, lanes, x0, x1 });
        }
    }

    // fill tracks from the left, the longest nets first where they start together
    runs.sort_by_key(|r| (r.x0, -(r.x1 - r.x0)));
    let first = RAIL + M1_B + V1_A / 2 + V1_C1;
    let last = row.mid() - M1_B / 2 - V1_A / 2 - V1_C1;
    let count = ((last - first) / TRACK_PITCH + 1) as usize;
    let mut used: BTreeMap<(u8, usize), Vec<(Nm, Nm)>> = BTreeMap::new();
    for run in &runs {
        let mut placed = None;
        'search: for band in &run.bands {
            for track in 0..count {
                let key = (if *band == Band::Low { 0 } else { 1 }, track);
                let taken = used.entry(key).or_default();
                if taken.iter().all(|(a, b)| run.x0 >= b + MN_B || run.x1 + MN_B <= *a) {
                    taken.push((run.x0, run.x1));
                    placed = Some((*band, track));
                    break 'search;
                }
            }
        }
        let (band, track) = placed.ok_or_else(|| {
            Error::Design(format!(
                "{}: no free Metal2 track for net {} from {} um to {} um",
                cell.name,
                run.net,
                fmt_um(run.x0),
                fmt_um(run.x1)
            ))
        })?;
        let low_y = first + track as Nm * TRACK_PITCH;
        let y = if band == Band::Low { low_y } else { row.height - low_y };
        cell.wire(Layer::Metal2, Rect::new(run.x0, y - TRACK / 2, run.x1, y + TRACK / 2), run.net);
        for lane in &run.lanes {
            let centre = Point::new(lane.rect.centre().x, y);
            cell.rect(lane.via, Rect::centred(centre, V1_A, V1_A), Some(run.net));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Group enables of the plan: A = en, B = en·(r1 + r0), C = en·r1 and D = en·r1·r0.
    fn groups(en: bool, r1: bool, r0: bool) -> [bool; 4] {
        [en, en && (r1 || r0), en && r1, en && r1 && r0]
    }

    #[test]
    fn groups_follow_the_plan() {
        let mut seen = Vec::new();
        for code in 0..8 {
            let (en, r1, r0) = (code & 4 != 0, code & 2 != 0, code & 1 != 0);
            let g = groups(en, r1, r0);
            if !en {
                assert_eq!(g, [false; 4]);
                continue;
            }
            let bits = 3 + 2 * r1 as usize + r0 as usize;
            let active: Vec<usize> = (1..=63).filter(|k| g[group_of(*k)]).collect();
            let step = 1 << (6 - bits);
            assert_eq!(active, (1..=63).filter(|k| k % step == 0).collect::<Vec<_>>(), "{bits} bits");
            seen.push(active.len());
        }
        assert_eq!(seen, [7, 15, 31, 63]);
    }

    #[test]
    fn every_device_is_one_netlist_line() {
        let cell = Arc::new(Decoder::default().cell("tiq_decoder", &Row::default()).unwrap());
        let devices: usize = cell.instances.iter().map(|i| i.cell.devices.len()).sum();
        assert_eq!(devices, 2 * 17);
        assert_eq!(cell.port_names(), PORTS);
        eprintln!("decoder: {} um by {} um", fmt_um(cell.bbox().width()), fmt_um(cell.bbox().height()));
        assert!(cell.check().is_ok());
    }
}
