//! GDS writer (gds21)

use std::path::Path;
use std::sync::Arc;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{Orient, Rect};

fn fixed_dates() -> GdsDateTimes {
    // Fixed stamps keep a rebuilt file equal to the last one.
    let stamp = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: stamp, accessed: stamp }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            GdsPoint::new(x0, y0),
            GdsPoint::new(x1, y0),
            GdsPoint::new(x1, y1),
            GdsPoint::new(x0, y1),
            GdsPoint::new(x0, y0),
        ],
        ..Default::default()
    })
}

fn strans(orient: Orient) -> Option<GdsStrans> {
    let make = |reflected: bool, angle: Option<f64>| GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle,
    };
    match orient {
        Orient::R0 => None,
        Orient::MX => Some(make(true, None)),
        Orient::MY => Some(make(true, Some(180.0))),
        Orient::R180 => Some(make(false, Some(180.0))),
    }
}

fn structure(cell: &Cell) -> GdsStruct {
    let mut elems = Vec::new();
    for shape in &cell.shapes {
        elems.push(boundary(shape.layer.gds(), &shape.rect));
    }
    for pin in &cell.pins {
        if let (Some(pin_layer), Some(text_layer)) = (pin.layer.pin_gds(), pin.layer.text_gds()) {
            elems.push(boundary(pin_layer, &pin.rect));
            let centre = pin.rect.centre();
            elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.port.clone(),
                layer: text_layer.0,
                texttype: text_layer.1,
                xy: GdsPoint::new(centre.x as i32, centre.y as i32),
                ..Default::default()
            }));
        }
    }
    for inst in &cell.instances {
        let mut reference = GdsStructRef {
            name: inst.cell.name.clone(),
            xy: GdsPoint::new(inst.transform.offset.x as i32, inst.transform.offset.y as i32),
            ..Default::default()
        };
        reference.strans = strans(inst.transform.orient);
        elems.push(GdsElement::GdsStructRef(reference));
    }
    GdsStruct { name: cell.name.clone(), dates: fixed_dates(), elems }
}

/// GDS holds 32-bit coordinates.
fn check_range(top: &Arc<Cell>) -> Result<()> {
    for cell in top.hierarchy() {
        let b = cell.bbox();
        let offsets = cell.instances.iter().flat_map(|i| [i.transform.offset.x, i.transform.offset.y]);
        let fits = |v: i64| i32::try_from(v).is_ok();
        if ![b.x0, b.y0, b.x1, b.y1].into_iter().chain(offsets).all(fits) {
            return Err(Error::Design(format!(
                "{}: coordinates beyond the 32-bit range of GDS (bounding box {:?} nm)",
                cell.name, b
            )));
        }
    }
    Ok(())
}

/// One library holding the cell and every cell under it; 1 nm database unit. The cell is
/// checked first, because the hierarchy keeps one cell of each name and would otherwise drop
/// a different cell of the same name without a word.
pub fn library(top: &Arc<Cell>) -> Result<GdsLibrary> {
    top.check()?;
    check_range(top)?;
    let mut lib = GdsLibrary::new(top.name.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = top.hierarchy().iter().map(|c| structure(c)).collect();
    Ok(lib)
}

pub fn write(top: &Arc<Cell>, path: &Path) -> Result<()> {
    library(top)?
        .save(path)
        .map_err(|e| Error::Io(format!("cannot write {}: {e:?}", path.display())))
}
