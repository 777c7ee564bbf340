//! Resolution decoder

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect};
use crate::prim::mos::{GateSide, Mos, MosGeometry, MosNets};
use crate::prim::row::{Row, RAIL, SIDE};
use crate::tech::sg13g2::{rules::*, Flavour, Layer};
use crate::units::{fmt_um, Nm};

/// Ports in SPICE order: the controls, then a true and a complement line for each group.
pub const PORTS: [&str; 13] = ["en", "r1", "r0", "a", "ab", "b", "bb", "c", "cb", "d", "db", "vdd", "vss"];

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

/// Static CMOS decoder in one row: a gate per group, then a driver for the true line and one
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

/// A vertical Metal1 strip that a Metal2 track may land on.
struct Lane {
    net: String,
    rect: Rect,
    band: Band,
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
        let n = self.mos(Flavour::HvNmos, self.logic_n, 1)?;
        let p = self.mos(Flavour::HvPmos, self.logic_p, 1)?;
        let drive_n = self.mos(Flavour::HvNmos, self.driver_finger * self.driver_n_fingers as Nm, self.driver_n_fingers)?;
        let drive_p = self.mos(Flavour::HvPmos, self.driver_finger * self.driver_p_fingers as Nm, self.driver_p_fingers)?;
        let inverter = |input: &str, output: &str, n: Mos, p: Mos| self.column(input, (n, "vss", output), (p, "vdd", output));
        let drivers = |gate: &str, line: &str, complement: &str| {
            vec![inverter(gate, line, drive_n, drive_p), inverter(line, complement, drive_n, drive_p)]
        };

        // A: en through an inverter
        let mut columns = vec![inverter("en", "ga", n, p)];
        columns.extend(drivers("ga", "a", "ab"));

        // B: en·(r1 + r0), en in series with r1 and r0 in parallel
        columns.push(self.column("en", (n, "nb", "gb"), (p, "vdd", "gb")));
        columns.push(self.column("r1", (n, "vss", "nb"), (p, "vdd", "pb")));
        columns.push(self.column("r0", (n, "vss", "nb"), (p, "pb", "gb")));
        columns.extend(drivers("gb", "b", "bb"));

        // C: en·r1
        columns.push(self.column("en", (n, "nc", "gc"), (p, "vdd", "gc")));
        columns.push(self.column("r1", (n, "vss", "nc"), (p, "vdd", "gc")));
        columns.extend(drivers("gc", "c", "cb"));

        // D: en·r1·r0
        columns.push(self.column("en", (n, "nd1", "gd"), (p, "vdd", "gd")));
        columns.push(self.column("r1", (n, "nd2", "nd1"), (p, "vdd", "gd")));
        columns.push(self.column("r0", (n, "vss", "nd2"), (p, "vdd", "gd")));
        columns.extend(drivers("gd", "d", "db"));
        Ok(columns)
    }

    pub fn validate(&self, row: &Row) -> Result<()> {
        for column in self.columns()? {
            row.check_finger("nmos.w", column.nmos.finger_width())?;
            row.check_finger("pmos.w", column.pmos.finger_width())?;
        }
        Ok(())
    }

    pub fn cell(&self, name: &str, row: &Row) -> Result<Cell> {
        self.validate(row)?;
        let mut cell = Cell::new(name);
        for port in PORTS {
            let (direction, usage) = match port {
                "vdd" => (Direction::Inout, PortUse::Power),
                "vss" => (Direction::Inout, PortUse::Ground),
                "en" | "r1" | "r0" => (Direction::Input, PortUse::Signal),
                _ => (Direction::Output, PortUse::Signal),
            };
            cell.port(port, direction, usage);
        }

        // place the columns and collect the strips that tracks may land on
        let columns = self.columns()?;
        let width: Nm = columns.iter().map(|c| column_width(c)).sum();
        row.draw_frame(&mut cell, width);
        let mut lanes = Vec::new();
        let mut x = 0;
        for column in &columns {
            lanes.extend(draw_column(&mut cell, column, x, row));
            x += column_width(column);
        }

        // route every net on Metal2 tracks over the strips
        route(&mut cell, &lanes, row)?;

        // ports on the first strip through the middle of their net
        for port in PORTS.iter().filter(|p| !matches!(**p, "vdd" | "vss")) {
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
    lanes.push(Lane { net: column.gate.clone(), rect: gate, band: Band::Full });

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
            lanes.push(Lane { net, rect, band });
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
            lanes.push(Lane { net, rect, band: Band::High });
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
            let x0 = lanes.iter().map(|l| l.rect.centre().x).min().unwrap() - TRACK / 2;
            let x1 = lanes.iter().map(|l| l.rect.centre().x).max().unwrap() + TRACK / 2;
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
            cell.rect(Layer::Via1, Rect::centred(centre, V1_A, V1_A), Some(run.net));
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
        let cell = Decoder::default().cell("tiq_decoder", &Row::default()).unwrap();
        assert_eq!(cell.devices.len(), 2 * 17);
        assert_eq!(cell.port_names(), PORTS);
    }
}
