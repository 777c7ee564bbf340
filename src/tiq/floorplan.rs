//! Floorplan of the laid-out bank

use std::sync::Arc;

use crate::cell::{Cell, Shape};
use crate::error::{Error, Result};
use crate::geom::{bbox, Point, Rect, Transform};
use crate::prim::column::{breaks_mn_e, via_array, Drawn};
use crate::tech::sg13g2::{rules::*, Layer};
use crate::tiq::bank;
use crate::tiq::decoder::{self, OUTPUTS};
use crate::units::{fmt_um, Nm};

/// Height of the vin feed on Metal4 at the middle of the column.
pub const VIN_FEED: Nm = 4000;
/// Length of the vin pin at the left edge.
pub const VIN_PIN: Nm = 1000;
/// Height of the Metal5 bar that lifts each rail of the column to its TopMetal1 strap.
pub const LIFT_HEIGHT: Nm = 1500;
/// Length of each supply's TopMetal1 pin at both ends of its strap.
pub const SUPPLY_PIN: Nm = 2000;
/// Inset of a decoder rail's via stack from the rail's edges, which keeps its wide landings
/// Mn.e clear of the rows' Metal2 tracks.
const STACK_INSET: Nm = 150;
/// Height of the Metal5 plate of a decoder rail's stack, which holds one row of TopVia1.
const LIFT_PLATE: Nm = 1200;
/// Spans of the via stacks from the decoder's rails to the TopMetal1 straps, clear of the
/// control lines and of the group lines.
pub const VDD_STACKS: (Nm, Nm) = (2500, 9500);
/// Height of the Metal3 joint from a decoder output to its group line, which holds one Via3.
const JOINT: Nm = 300;
/// Distance of a joint from the rails of its decoder row.
const JOINT_MARGIN: Nm = 1200;
/// Step of the search for a joint along an output strip.
const JOINT_STEP: Nm = 50;
/// Metal2 above and below the Via1 of a joint, which gives the pad the least Metal2 area.
const PAD_EXTRA: Nm = 155;

/// Every port of a child on the parent net of the same name.
fn same_names(cell: &Cell) -> Vec<(&str, &str)> {
    cell.ports.iter().map(|p| (p.name.as_str(), p.name.as_str())).collect()
}

/// Metal4 shape of one net drawn in the column itself, over its whole height.
fn column_track(column: &Cell, net: &str, height: Nm) -> Result<Rect> {
    column
        .shapes
        .iter()
        .find(|s| s.layer == Layer::Metal4 && s.net.as_deref() == Some(net) && s.rect.height() == height)
        .map(|s| s.rect)
        .ok_or_else(|| Error::Design(format!("{}: no Metal4 line or strap of {net}", column.name)))
}

/// Each rail of a supply in the column as the band that its vias may take, with the x extent
/// where Metal1 lies under the whole band: a shared rail where both rows' rails lie, an outer one
/// over its own. The band keeps Vn.c1 inside the rails.
fn rail_bands(shapes: &[Shape], net: &str, bottom: Nm, pitch: Nm) -> Vec<(Rect, (Nm, Nm))> {
    let rails: Vec<Rect> = shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some(net) && s.rect.height() == crate::prim::row::RAIL)
        .filter(|s| (s.rect.y0 - bottom) % pitch == 0 || (s.rect.y1 - bottom) % pitch == 0)
        .map(|s| s.rect)
        .collect();
    let mut edges: Vec<Nm> = rails.iter().map(|r| if (r.y0 - bottom) % pitch == 0 { r.y0 } else { r.y1 }).collect();
    edges.sort_unstable();
    edges.dedup();
    let mut bands = Vec::new();
    for edge in edges {
        let below: Vec<&Rect> = rails.iter().filter(|r| r.y1 == edge).collect();
        let above: Vec<&Rect> = rails.iter().filter(|r| r.y0 == edge).collect();
        let extent = |side: &[&Rect]| side.iter().fold(None, |acc: Option<(Nm, Nm)>, r| match acc {
            None => Some((r.x0, r.x1)),
            Some((a, b)) => Some((a.min(r.x0), b.max(r.x1))),
        });
        let (low, high, reach) = match (extent(&below), extent(&above)) {
            (Some(b), Some(a)) => (edge - crate::prim::row::RAIL, edge + crate::prim::row::RAIL, (a.0.max(b.0), a.1.min(b.1))),
            (Some(b), None) => (edge - crate::prim::row::RAIL, edge, b),
            (None, Some(a)) => (edge, edge + crate::prim::row::RAIL, a),
            (None, None) => continue,
        };
        bands.push((Rect::new(reach.0, low + VN_C1, reach.1, high - VN_C1), reach));
    }
    bands
}

/// Spans of an area's x extent where Metal2 to Metal4 of other nets keep Mn.e clear of it.
fn free_spans(shapes: &[Shape], extra: &[(&str, Rect)], net: &str, area: &Rect) -> Vec<(Nm, Nm)> {
    let mut free = vec![(area.x0, area.x1)];
    let others = shapes
        .iter()
        .filter(|s| matches!(s.layer, Layer::Metal2 | Layer::Metal3 | Layer::Metal4) && s.net.as_deref() != Some(net))
        .map(|s| s.rect)
        .chain(extra.iter().filter(|(n, _)| *n != net).map(|(_, r)| *r));
    for other in others {
        if other.y0 >= area.y1 + MN_E || other.y1 + MN_E <= area.y0 {
            continue;
        }
        free = crate::prim::column::cut(free, other.x0 - MN_E, other.x1 + MN_E);
    }
    free.into_iter().filter(|(a, b)| b - a >= V1_A + 2 * V1_C1).collect()
}

/// A via stack from Metal1 up to TopMetal1 over one area of a rail.
fn lift(cell: &mut Cell, drawn: &mut Drawn, area: &Rect, topmetal: &Rect, net: &str) -> Result<()> {
    let cuts = via_array(&area.grow_xy(-V1_C1, -V1_C1 - STACK_INSET), V1_A, V1_B, V1_B1);
    let landing = bbox(&cuts)
        .ok_or_else(|| Error::Design(format!("the {net} rail at {} holds no via", area.um_text())))?
        .grow(MN_C1);
    for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
        if let Some(other) = drawn.clash(layer, &landing, net, MN_E) {
            return Err(Error::Design(format!(
                "the {net} stack at {} comes closer than Mn.e to {} of {}",
                landing.um_text(),
                layer.lef_name(),
                other.net.as_deref().unwrap_or("no net")
            )));
        }
    }
    for via in &cuts {
        for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
            cell.rect(layer, *via, Some(net));
        }
    }
    for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
        cell.wire(layer, landing, net);
        drawn.add(layer, landing, net);
    }
    let centre = landing.centre().y;
    let bottom = (centre - LIFT_PLATE / 2).max(0);
    let plate = Rect::new(landing.x0, bottom, landing.x1, bottom + LIFT_PLATE);
    cell.wire(Layer::Metal5, plate, net);
    let under = plate.grow(-TV1_C).intersection(&topmetal.grow(-TV1_D));
    let cuts = under.map(|r| via_array(&r, TV1_A, TV1_B, TV1_B)).unwrap_or_default();
    if cuts.is_empty() {
        return Err(Error::Design(format!("the {net} stack at {} holds no TopVia1 under its strap", plate.um_text())));
    }
    for via in cuts {
        cell.rect(Layer::TopVia1, via, Some(net));
    }
    Ok(())
}

/// The bank laid out: the column in its ring with the decoder below, the group lines run down to
/// the decoder's outputs, vin fed at the middle of the column, and both supplies on TopMetal1
/// straps over the whole bank, labelled at both ends. `ring` holds the column as its instance
/// `column`.
pub fn bank_layout(name: &str, ring: Arc<Cell>, decoder: Arc<Cell>) -> Result<Cell> {
    let frame = ring.bbox();
    let below = decoder.bbox();
    if (frame.x0, frame.y0, below.x0, below.y0) != (0, 0, 0, 0) {
        return Err(Error::Design(format!("{name}: the ring and the decoder must start at their origins")));
    }
    if below.x1 > frame.x1 {
        return Err(Error::Design(format!(
            "{name}: the decoder is {} um wide, wider than the ring's {} um",
            fmt_um(below.x1),
            fmt_um(frame.x1)
        )));
    }
    let (width, ring_y) = (frame.x1, below.y1);
    let height = ring_y + frame.y1;

    let mut cell = Cell::new(name);
    for port in bank::ports() {
        let (direction, usage) = bank::port_kind(&port);
        cell.port(&port, direction, usage);
    }
    let ring_at = Transform::translate(0, ring_y);
    cell.place("ring", ring.clone(), ring_at, &same_names(&ring))?;
    cell.place("dec", decoder.clone(), Transform::default(), &same_names(&decoder))?;

    // find the column's lines and straps in bank coordinates
    let placed = ring
        .instances
        .iter()
        .find(|i| i.name == "column")
        .ok_or_else(|| Error::Design(format!("{}: no instance named column", ring.name)))?;
    let column = placed.cell.clone();
    let column_at = ring_at.then(&placed.transform);
    let column_height = column.bbox().height();
    let track = |net: &str| column_track(&column, net, column_height).map(|r| column_at.rect(&r));
    let (vdd_strap, vss_strap) = (track("vdd")?, track("vss")?);

    // shapes that new wiring must keep clear of: the decoder's, which the lines run over
    let mut drawn = Drawn::default();
    for shape in decoder.flat_shapes() {
        if let (Layer::Metal2 | Layer::Metal3 | Layer::Metal4, Some(net)) = (shape.layer, shape.net.as_deref()) {
            drawn.add(shape.layer, shape.rect, net);
        }
    }

    // join the decoder's top vss rail to the ring's bottom side
    let ring_vss = ring
        .pins
        .iter()
        .find(|p| p.port == "vss" && p.layer == Layer::Metal1)
        .map(|p| ring_at.rect(&p.rect))
        .ok_or_else(|| Error::Design(format!("{}: no vss pin on Metal1", ring.name)))?;
    let top_rail = decoder
        .pins
        .iter()
        .filter(|p| p.port == "vss" && p.layer == Layer::Metal1)
        .map(|p| p.rect)
        .max_by_key(|r| r.y1)
        .ok_or_else(|| Error::Design(format!("{}: no vss rail", decoder.name)))?;
    let bridge = Rect::new(top_rail.x0.max(ring_vss.x0), top_rail.y0, top_rail.x1.min(ring_vss.x1), ring_vss.y1);
    cell.wire(Layer::Metal1, bridge, "vss");
    cell.wire(Layer::Metal1, ring_vss, "vss");

    // run each group line down to its decoder output and join them by a Metal3 joint
    for (line_net, complement) in OUTPUTS {
        for net in [line_net, complement] {
            let line = track(net)?;
            let strip = decoder
                .pins
                .iter()
                .find(|p| p.port == net && p.layer == Layer::Metal1)
                .map(|p| p.rect)
                .ok_or_else(|| Error::Design(format!("{}: no Metal1 pin of {net}", decoder.name)))?;
            joint(&mut cell, &mut drawn, net, &strip, &line)?;
        }
    }

    // lift the decoder's rails to the straps, vss beyond the narrow rows
    let (vdd_tm, vss_tm) = topmetal(width, height, &vdd_strap, &vss_strap)?;
    let vss_stacks = (vss_tm.x0 + 2 * TV1_D, below.x1 - decoder::VDD_JOIN - M1_E);
    for pin in decoder.pins.iter().filter(|p| p.layer == Layer::Metal1 && matches!(p.port.as_str(), "vdd" | "vss")) {
        let rail = pin.rect;
        let (x0, x1) = if pin.port == "vdd" { VDD_STACKS } else { vss_stacks };
        let topmetal = if pin.port == "vdd" { vdd_tm } else { vss_tm };
        if rail.x1 < x1 {
            let extension = Rect::new(rail.x1, rail.y0, x1, rail.y1);
            if drawn_metal1_clash(&decoder, &extension, &pin.port) {
                return Err(Error::Design(format!("{name}: the {} rail at {} cannot be extended", pin.port, rail.um_text())));
            }
            cell.wire(Layer::Metal1, extension, &pin.port);
        }
        lift(&mut cell, &mut drawn, &Rect::new(x0, rail.y0, x1, rail.y1), &topmetal, &pin.port)?;
    }

    // lift every rail of the column to TopMetal1: via stacks along the rail's free length under
    // its own strap, and a Metal5 bar over them and the Metal4 strap with TopVia1 all along
    let placed_shapes: Vec<Shape> = column
        .flat_shapes()
        .into_iter()
        .map(|s| Shape { layer: s.layer, rect: column_at.rect(&s.rect), net: s.net })
        .collect();
    let vin = track("vin")?;
    let middle = vin.centre().y;
    let vin_feed = Rect::new(0, middle - VIN_FEED / 2, vin.x1, middle + VIN_FEED / 2);
    let bottom = column_at.point(Point::new(0, 0)).y;
    for (net, strap, tm) in [("vdd", vdd_strap, vdd_tm), ("vss", vss_strap, vss_tm)] {
        let bands = rail_bands(&placed_shapes, net, bottom, crate::prim::row::HEIGHT);
        if bands.is_empty() {
            return Err(Error::Design(format!("{name}: the column has no {net} rail")));
        }
        for (band, reach) in bands {
            let usable = Rect::new(reach.0.max(tm.x0 + TV1_D + TV1_C), band.y0, reach.1.min(tm.x1 - TV1_D - TV1_C), band.y1);
            let mut extent = (strap.x0, strap.x1);
            if usable.width() > 0 {
                for span in free_spans(&placed_shapes, &[("vin", vin_feed)], net, &usable) {
                    let landing = Rect::new(span.0, usable.y0, span.1, usable.y1);
                    let cuts = via_array(&landing.grow(-V1_C1), V1_A, V1_B, V1_B1);
                    if cuts.is_empty() {
                        continue;
                    }
                    // Mn.e knows no nets, so each piece keeps it from every shape of the column
                    let pieces = [
                        (Layer::Metal2, landing),
                        (Layer::Metal3, landing),
                        (Layer::Metal4, beside_strap(landing, &strap)),
                    ];
                    for (layer, piece) in pieces {
                        let near = placed_shapes.iter().find(|s| s.layer == layer && breaks_mn_e(&s.rect, &piece));
                        if let Some(other) = near {
                            return Err(Error::Design(format!(
                                "{name}: the {net} landing at {} breaks Mn.e beside {} of {} on {}",
                                piece.um_text(),
                                other.rect.um_text(),
                                other.net.as_deref().unwrap_or("no net"),
                                layer.lef_name()
                            )));
                        }
                    }
                    for via in &cuts {
                        for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
                            cell.rect(layer, *via, Some(net));
                        }
                    }
                    for (layer, piece) in pieces {
                        cell.wire(layer, piece, net);
                    }
                    extent = (extent.0.min(landing.x0), extent.1.max(landing.x1));
                }
            }
            let y = band.centre().y;
            let bar = Rect::new(extent.0, y - LIFT_HEIGHT / 2, extent.1, y + LIFT_HEIGHT / 2);
            cell.wire(Layer::Metal5, bar, net);
            let landing = bar.intersection(&strap).ok_or_else(|| {
                Error::Design(format!("{name}: the {net} bar at {} misses its Metal4 strap", bar.um_text()))
            })?;
            for via in via_array(&landing.grow(-VN_C1), VN_A, VN_B, VN_B1) {
                cell.rect(Layer::Via4, via, Some(net));
            }
            let cuts = bar
                .grow(-TV1_C)
                .intersection(&tm.grow(-TV1_D))
                .map(|r| via_array(&r, TV1_A, TV1_B, TV1_B))
                .unwrap_or_default();
            if cuts.is_empty() {
                return Err(Error::Design(format!("{name}: the {net} bar at {} holds no TopVia1 under its strap", bar.um_text())));
            }
            for via in cuts {
                cell.rect(Layer::TopVia1, via, Some(net));
            }
        }
    }

    // straps and their pins at both ends
    for (net, tm) in [("vdd", vdd_tm), ("vss", vss_tm)] {
        cell.wire(Layer::TopMetal1, tm, net);
        cell.pin(net, Layer::TopMetal1, Rect::new(tm.x0, 0, tm.x1, SUPPLY_PIN));
        cell.pin(net, Layer::TopMetal1, Rect::new(tm.x0, height - SUPPLY_PIN, tm.x1, height));
    }

    // label the ring's Metal1 too, for the guard-ring check, after the straps' pins, because the
    // extraction feeds each supply at its first label
    cell.pin("vss", Layer::Metal1, ring_vss);

    // feed vin at the middle of the column from the left edge
    cell.wire(Layer::Metal4, vin_feed, "vin");
    cell.pin("vin", Layer::Metal4, Rect::new(0, vin_feed.y0, VIN_PIN, vin_feed.y1));

    // label the controls at the decoder and the outputs at the right edge
    for pin in &decoder.pins {
        if decoder::CONTROLS.contains(&pin.port.as_str()) {
            cell.wire(pin.layer, pin.rect, &pin.port);
            cell.pin(&pin.port, pin.layer, pin.rect);
        }
    }
    for pin in &ring.pins {
        if pin.layer == Layer::Metal2 && pin.port.starts_with('t') {
            let rect = ring_at.rect(&pin.rect);
            cell.wire(Layer::Metal2, rect, &pin.port);
            cell.pin(&pin.port, Layer::Metal2, rect);
        }
    }
    Ok(cell)
}

/// The Metal4 of a rail's landing, drawn on to its strap where it would stand closer than Mn.e to
/// it over their common height: Mn.e holds between shapes of one net too.
fn beside_strap(landing: Rect, strap: &Rect) -> Rect {
    let mut joined = landing;
    if landing.y0 < strap.y1 && landing.y1 > strap.y0 {
        if landing.x0 > strap.x1 && landing.x0 - strap.x1 < MN_E {
            joined.x0 = strap.x1;
        }
        if strap.x0 > landing.x1 && strap.x0 - landing.x1 < MN_E {
            joined.x1 = strap.x0;
        }
    }
    joined
}

/// A Metal1 shape of another net in the decoder that touches or comes closer than M1.b.
fn drawn_metal1_clash(decoder: &Cell, rect: &Rect, net: &str) -> bool {
    decoder.flat_shapes().iter().any(|s| {
        s.layer == Layer::Metal1 && s.net.as_deref() != Some(net) && crate::prim::column::gap(&s.rect, rect) < M1_B
    })
}

/// The two TopMetal1 straps, split midway between the Metal4 straps.
fn topmetal(width: Nm, height: Nm, vdd: &Rect, vss: &Rect) -> Result<(Rect, Rect)> {
    let split = (vdd.x1 + vss.x0) / 2 / GRID * GRID;
    let vdd_tm = Rect::new(0, 0, split - TM1_B / 2, height);
    let vss_tm = Rect::new(split - TM1_B / 2 + TM1_B, 0, width, height);
    if vdd_tm.width() < TM1_A || vss_tm.width() < TM1_A {
        return Err(Error::rule("supply straps", "TM1.a", "a TopMetal1 strap is narrower than the rule"));
    }
    Ok((vdd_tm, vss_tm))
}

/// Joins a decoder output strip to its group line: a Via1 and Via2 on the strip, a Metal3 joint
/// across to the line, a Via3 there, and the line run down to the joint. The joint lies inside
/// the strip's row, at the first height from the strip's middle that keeps clear of other nets.
fn joint(cell: &mut Cell, drawn: &mut Drawn, net: &str, strip: &Rect, line: &Rect) -> Result<()> {
    let x = strip.x0 + (strip.width() - V1_A) / 2 / GRID * GRID;
    let row = crate::prim::row::HEIGHT;
    let row_index = strip.centre().y / row;
    let (low, high) = (row_index * row + JOINT_MARGIN, (row_index + 1) * row - JOINT_MARGIN);
    let middle = strip.centre().y;
    let mut candidates = Vec::new();
    let mut step = 0;
    while middle - step >= low || middle + step <= high {
        for y in [middle + step, middle - step] {
            if y >= low && y <= high && !candidates.contains(&y) {
                candidates.push(y);
            }
        }
        step += JOINT_STEP;
    }
    for y in candidates {
        let via = Rect::new(x, y - V1_A / 2, x + V1_A, y - V1_A / 2 + V1_A);
        if via.y0 < strip.y0 + V1_C1 || via.y1 > strip.y1 - V1_C1 {
            continue;
        }
        let pad = Rect::new(via.x0 - MN_C1, via.y0 - PAD_EXTRA, via.x1 + MN_C1, via.y1 + PAD_EXTRA);
        let band = Rect::new((via.x0 - MN_C1).min(line.x0), y - JOINT / 2, (via.x1 + MN_C1).max(line.x1), y + JOINT / 2);
        if drawn.clash(Layer::Metal2, &pad, net, MN_E).is_some() || drawn.clash(Layer::Metal3, &band, net, MN_E).is_some() {
            continue;
        }
        let joint = Rect::centred(Point::new(line.centre().x, y), VN_A, VN_A);
        let run = Rect::new(line.x0, joint.y0 - VN_C1, line.x1, line.y0);
        if drawn.clash(Layer::Metal4, &run, net, MN_E).is_some() {
            continue;
        }
        cell.rect(Layer::Via1, via, Some(net));
        cell.rect(Layer::Via2, via, Some(net));
        cell.wire(Layer::Metal2, pad, net);
        cell.wire(Layer::Metal3, band, net);
        cell.rect(Layer::Via3, joint, Some(net));
        cell.wire(Layer::Metal4, run, net);
        drawn.add(Layer::Metal2, pad, net);
        drawn.add(Layer::Metal3, band, net);
        drawn.add(Layer::Metal4, run, net);
        return Ok(());
    }
    Err(Error::Design(format!("output {net} of the decoder at {} has no room for a joint to its line", strip.um_text())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_landing_closer_than_mn_e_joins_its_strap() {
        let strap = Rect::new(16670, 0, 17670, 500000);
        for (space, joined) in [(MN_E - 20, true), (MN_E, false)] {
            // on the right of the strap and on its left
            let right = Rect::new(strap.x1 + space, 40120, strap.x1 + space + 4060, 41220);
            let drawn = beside_strap(right, &strap);
            assert_eq!(drawn.x0 == strap.x1, joined, "right, space {space}");
            assert_eq!((drawn.x1, drawn.y0, drawn.y1), (right.x1, right.y0, right.y1));
            assert!(!breaks_mn_e(&strap, &drawn), "right, space {space}");
            let left = Rect::new(strap.x0 - space - 4060, 40120, strap.x0 - space, 41220);
            let drawn = beside_strap(left, &strap);
            assert_eq!(drawn.x1 == strap.x0, joined, "left, space {space}");
            assert_eq!((drawn.x0, drawn.y0, drawn.y1), (left.x0, left.y0, left.y1));
            assert!(!breaks_mn_e(&strap, &drawn), "left, space {space}");
        }
        // a landing beyond the strap's ends is left as it is
        let past = Rect::new(strap.x1 + MN_E - 20, strap.y1 + 100, strap.x1 + 4000, strap.y1 + 1200);
        assert_eq!(beside_strap(past, &strap), past);
    }
}
