//! LEF writer (lef21)

use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

use lef21::{
    LefDecimal, LefDbuPerMicron, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary,
    LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
    LefSymmetry, LefUnits,
};

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{bbox, Rect};
use crate::tech::sg13g2::Layer;
use crate::units::Nm;

fn micron(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micron(r.x0), micron(r.y0)),
        LefPoint::new(micron(r.x1), micron(r.y1)),
    ))
}

fn layers(shapes: &[(Layer, Rect)]) -> Vec<LefLayerGeometries> {
    let mut by_layer: BTreeMap<Layer, Vec<LefGeometry>> = BTreeMap::new();
    for (layer, r) in shapes {
        by_layer.entry(*layer).or_default().push(rect(r));
    }
    by_layer
        .into_iter()
        .map(|(layer, geometries)| LefLayerGeometries {
            layer_name: layer.lef_name().to_string(),
            geometries,
            ..Default::default()
        })
        .collect()
}

/// The part of an area outside some holes, as rectangles in bands of equal height, each band
/// joined to the one below where their spans agree.
pub fn cut_out(area: &Rect, holes: &[Rect]) -> Vec<Rect> {
    let holes: Vec<Rect> = holes.iter().filter_map(|h| h.intersection(area)).collect();
    let mut edges: Vec<Nm> = holes.iter().flat_map(|h| [h.y0, h.y1]).chain([area.y0, area.y1]).collect();
    edges.sort_unstable();
    edges.dedup();
    let mut out: Vec<Rect> = Vec::new();
    let mut below: Vec<usize> = Vec::new();
    for band in edges.windows(2) {
        let (y0, y1) = (band[0], band[1]);
        let mut spans: Vec<(Nm, Nm)> = holes.iter().filter(|h| h.y0 <= y0 && h.y1 >= y1).map(|h| (h.x0, h.x1)).collect();
        spans.sort_unstable();
        let mut pieces = Vec::new();
        let mut x = area.x0;
        for (a, b) in spans {
            if a > x {
                pieces.push((x, a));
            }
            x = x.max(b);
        }
        if x < area.x1 {
            pieces.push((x, area.x1));
        }
        let mut here = Vec::new();
        for (a, b) in pieces {
            match below.iter().find(|&&i| out[i].x0 == a && out[i].x1 == b && out[i].y1 == y0) {
                Some(&i) => {
                    out[i].y1 = y1;
                    here.push(i);
                }
                None => {
                    out.push(Rect::new(a, y0, b, y1));
                    here.push(out.len() - 1);
                }
            }
        }
        below = here;
    }
    out
}

/// Metals from the lowest up.
const METALS: [Layer; 6] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1];

/// True when a pin on `pin` must stay open on `layer`: its own layer and the metals just below
/// and above it, so that a via can reach the pin from either side.
fn neighbours(pin: Layer, layer: Layer) -> bool {
    let level = |l: Layer| METALS.iter().position(|m| *m == l);
    matches!((level(pin), level(layer)), (Some(a), Some(b)) if a.abs_diff(b) <= 1)
}

/// The cell's abstract: its size, every port's labelled metal as the pin, and on each metal layer
/// an obstruction over the extent of that layer's metal less the pins on it and, where that layer
/// is bare over them, the pins on the metals next to it. This keeps the view of a whole bank small
/// and leaves a pin open to a via wherever nothing else lies there.
pub fn abstract_view(cell: &Cell) -> LefMacro {
    let size = cell.bbox();
    let flat = cell.flat_shapes();
    let mut pins = Vec::new();
    for port in &cell.ports {
        let shapes: Vec<(Layer, Rect)> =
            cell.pins.iter().filter(|p| p.port == port.name && p.layer.is_metal()).map(|p| (p.layer, p.rect)).collect();
        let mut pin = LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers: layers(&shapes) }],
            ..Default::default()
        };
        pin.direction = Some(match port.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        });
        pin.use_ = Some(match port.usage {
            PortUse::Signal => LefPinUse::Signal,
            PortUse::Power => LefPinUse::Power,
            PortUse::Ground => LefPinUse::Ground,
        });
        pins.push(pin);
    }
    let mut obstruction: Vec<(Layer, Rect)> = Vec::new();
    for layer in Layer::ALL.into_iter().filter(|l| l.is_metal()) {
        if let Some(extent) = bbox(flat.iter().filter(|s| s.layer == layer).map(|s| &s.rect)) {
            // open a pin on the metals next to it only where they hold no metal over it
            let holes: Vec<Rect> = cell
                .pins
                .iter()
                .filter(|p| p.layer == layer || (neighbours(p.layer, layer) && !flat.iter().any(|s| s.layer == layer && s.rect.overlaps(&p.rect))))
                .map(|p| p.rect)
                .collect();
            obstruction.extend(cut_out(&extent, &holes).into_iter().map(|r| (layer, r)));
        }
    }
    let mut lef = LefMacro::new(cell.name.clone());
    lef.class = Some(LefMacroClass::Block { tp: None });
    lef.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(micron(0), micron(0))),
        orient: Default::default(),
    });
    lef.origin = Some(LefPoint::new(micron(-size.x0), micron(-size.y0)));
    lef.size = Some((micron(size.width()), micron(size.height())));
    lef.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef.pins = pins;
    lef.obs = layers(&obstruction);
    lef
}

pub fn library(cell: &Arc<Cell>) -> Result<LefLibrary> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.units = Some(LefUnits {
        database_microns: Some(
            LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).map_err(|e| Error::Design(format!("{e:?}")))?,
        ),
        ..Default::default()
    });
    lib.macros = vec![abstract_view(cell)];
    Ok(lib)
}

/// The LEF text of a cell.
pub fn text(cell: &Arc<Cell>) -> Result<String> {
    let raw = library(cell)?
        .to_string()
        .map_err(|e| Error::Io(format!("cannot write LEF of {}: {e:?}", cell.name)))?;
    let mut out = format!("# {}: generated by ketiq gen from its description; do not edit\n", cell.name);
    for line in raw.lines() {
        // lef21 0.2 ends the MACRO line with a semicolon, which LEF does not allow.
        match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => out.push_str(&format!("MACRO {}", name.trim())),
            None => out.push_str(line.trim_end()),
        }
        out.push('\n');
    }
    Ok(out)
}

pub fn write(cell: &Arc<Cell>, path: &Path) -> Result<()> {
    std::fs::write(path, text(cell)?).map_err(|e| Error::Io(format!("cannot write {}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn area_of(rects: &[Rect]) -> i128 {
        rects.iter().map(Rect::area).sum()
    }

    fn disjoint(rects: &[Rect]) -> bool {
        rects.iter().enumerate().all(|(i, a)| rects[i + 1..].iter().all(|b| !a.overlaps(b)))
    }

    #[test]
    fn cut_out_leaves_the_holes_open() {
        let area = Rect::new(0, 0, 100, 100);
        assert_eq!(cut_out(&area, &[]), [area]);

        // one hole in the middle leaves four pieces around it
        let hole = Rect::new(40, 40, 60, 60);
        let pieces = cut_out(&area, &[hole]);
        eprintln!("lef: a middle hole leaves {pieces:?}");
        assert_eq!(pieces.len(), 4);
        assert!(disjoint(&pieces) && pieces.iter().all(|p| !p.overlaps(&hole)));
        assert_eq!(area_of(&pieces), area.area() - hole.area());

        // holes at an edge, overlapping each other and reaching outside the area
        let holes = [Rect::new(90, 10, 120, 20), Rect::new(80, 15, 95, 30), Rect::new(-10, 95, 10, 110)];
        let pieces = cut_out(&area, &holes);
        let covered: i128 = 10 * 10 + 15 * 15 - 5 * 5 + 10 * 5;
        eprintln!("lef: edge holes leave {} pieces", pieces.len());
        assert!(disjoint(&pieces) && pieces.iter().all(|p| holes.iter().all(|h| !p.overlaps(h))));
        assert_eq!(area_of(&pieces), area.area() - covered);

        // a hole over the whole area leaves nothing
        assert!(cut_out(&area, &[Rect::new(-5, -5, 105, 105)]).is_empty());
    }

    #[test]
    fn pins_stay_open_on_the_metals_next_to_them() {
        assert!(neighbours(Layer::Metal3, Layer::Metal3));
        assert!(neighbours(Layer::Metal3, Layer::Metal4) && neighbours(Layer::Metal3, Layer::Metal2));
        assert!(!neighbours(Layer::Metal3, Layer::Metal5) && !neighbours(Layer::Metal3, Layer::Metal1));
        assert!(neighbours(Layer::TopMetal1, Layer::Metal5) && !neighbours(Layer::TopMetal1, Layer::Metal4));
        assert!(!neighbours(Layer::Via1, Layer::Metal1));
    }
}
