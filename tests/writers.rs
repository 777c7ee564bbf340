// View writers read back

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsTextElem};
use lef21::{LefDecimal, LefGeometry, LefLibrary, LefMacroClass, LefShape};

use ketiq::catalogue;
use ketiq::cell::{Cell, Direction, PortUse};
use ketiq::emit::spice::Form;
use ketiq::emit::{gds, lef, spice};
use ketiq::geom::Rect;
use ketiq::tech::sg13g2::Layer;
use ketiq::units::Nm;

const PIN_LAYERS: [(i16, i16); 4] = [(8, 2), (10, 2), (30, 2), (50, 2)];
const METALS: [&str; 4] = ["Metal1", "Metal2", "Metal3", "Metal4"];
const NSD: (i16, i16) = (7, 0);

fn run_dir(test: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("writers").join(test);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn cases_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/writers")
}

fn build(name: &str) -> Arc<Cell> {
    catalogue::build(name).unwrap_or_else(|e| panic!("{name}: {e}"))
}

/// Runs a check over every catalogue cell and fails with every problem found.
fn over_catalogue(test: &str, check: impl Fn(&Arc<Cell>, &Path) -> Vec<String>) {
    let dir = run_dir(test);
    let names = catalogue::names();
    assert!(!names.is_empty(), "the catalogue names no cell");
    let mut problems = Vec::new();
    for name in &names {
        let cell = build(name);
        let found = check(&cell, &dir);
        eprintln!(
            "{test}: {name}: {}",
            if found.is_empty() { "ok".to_string() } else { format!("{} problems", found.len()) }
        );
        problems.extend(found.into_iter().map(|p| format!("{name}: {p}")));
    }
    assert!(problems.is_empty(), "{test}:\n{}", problems.join("\n"));
}

// GDS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Placement {
    reflected: bool,
    quarter_turns: i64,
    dx: Nm,
    dy: Nm,
}

impl Placement {
    const IDENTITY: Placement = Placement { reflected: false, quarter_turns: 0, dx: 0, dy: 0 };

    fn of(xy: &GdsPoint, strans: &Option<GdsStrans>) -> Result<Placement, String> {
        let (reflected, angle, mag) = match strans {
            None => (false, 0.0, 1.0),
            Some(s) => (s.reflected, s.angle.unwrap_or(0.0), s.mag.unwrap_or(1.0)),
        };
        if mag != 1.0 {
            return Err(format!("a reference is magnified by {mag}"));
        }
        if angle.rem_euclid(90.0) != 0.0 {
            return Err(format!("a reference is turned by {angle} degrees"));
        }
        let quarter_turns = (angle / 90.0).round() as i64;
        Ok(Placement {
            reflected,
            quarter_turns: quarter_turns.rem_euclid(4),
            dx: xy.x as Nm,
            dy: xy.y as Nm,
        })
    }

    /// GDS order: reflect about x, then rotate, then move.
    fn point(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let y = if self.reflected { -y } else { y };
        let (x, y) = match self.quarter_turns {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    fn rect(&self, r: &Rect) -> Rect {
        let (xa, ya) = self.point(r.x0, r.y0);
        let (xb, yb) = self.point(r.x1, r.y1);
        Rect::new(xa, ya, xb, yb)
    }

    fn then(&self, inner: &Placement) -> Placement {
        let (dx, dy) = self.point(inner.dx, inner.dy);
        let turns = if self.reflected { -inner.quarter_turns } else { inner.quarter_turns };
        Placement {
            reflected: self.reflected != inner.reflected,
            quarter_turns: (self.quarter_turns + turns).rem_euclid(4),
            dx,
            dy,
        }
    }
}

/// A boundary's rectangle; anything but a closed axis-parallel rectangle is refused.
fn boundary_rect(b: &GdsBoundary) -> Result<Rect, String> {
    let points: Vec<(Nm, Nm)> = b.xy.iter().map(|p| (p.x as Nm, p.y as Nm)).collect();
    let closed = points.len() == 5 && points[0] == points[4];
    let xs: Vec<Nm> = points.iter().map(|p| p.0).collect();
    let ys: Vec<Nm> = points.iter().map(|p| p.1).collect();
    let rect = Rect::new(
        *xs.iter().min().unwrap_or(&0),
        *ys.iter().min().unwrap_or(&0),
        *xs.iter().max().unwrap_or(&0),
        *ys.iter().max().unwrap_or(&0),
    );
    let on_edge =
        points.iter().all(|&(x, y)| (x == rect.x0 || x == rect.x1) && (y == rect.y0 || y == rect.y1));
    if !closed || !on_edge || rect.width() == 0 || rect.height() == 0 {
        return Err(format!("boundary on {}/{} is not a rectangle: {points:?}", b.layer, b.datatype));
    }
    Ok(rect)
}

/// Boundaries of a struct and everything under it, in the struct's coordinates.
fn flatten(
    lib: &GdsLibrary,
    name: &str,
    at: Placement,
    depth: usize,
    out: &mut Vec<((i16, i16), Rect)>,
    problems: &mut Vec<String>,
) {
    if depth > 16 {
        problems.push(format!("references nest deeper than 16 below {name}"));
        return;
    }
    let Some(structure) = lib.structs.iter().find(|s| s.name == name) else {
        problems.push(format!("struct {name} is referenced but not defined"));
        return;
    };
    for elem in &structure.elems {
        match elem {
            GdsElement::GdsBoundary(b) => match boundary_rect(b) {
                Ok(r) => out.push(((b.layer, b.datatype), at.rect(&r))),
                Err(e) => problems.push(format!("{name}: {e}")),
            },
            GdsElement::GdsStructRef(r) => match Placement::of(&r.xy, &r.strans) {
                Ok(inner) => flatten(lib, &r.name, at.then(&inner), depth + 1, out, problems),
                Err(e) => problems.push(format!("{name}: {e}")),
            },
            GdsElement::GdsTextElem(_) => {}
            other => problems.push(format!("{name}: unexpected element {other:?}")),
        }
    }
}

fn texts<'a>(lib: &'a GdsLibrary, name: &str) -> Vec<&'a GdsTextElem> {
    lib.structs
        .iter()
        .filter(|s| s.name == name)
        .flat_map(|s| &s.elems)
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some(t),
            _ => None,
        })
        .collect()
}

fn own_boundaries(lib: &GdsLibrary, name: &str) -> Vec<((i16, i16), Rect)> {
    lib.structs
        .iter()
        .filter(|s| s.name == name)
        .flat_map(|s| &s.elems)
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) => boundary_rect(b).ok().map(|r| ((b.layer, b.datatype), r)),
            _ => None,
        })
        .collect()
}

fn check_gds(top: &Arc<Cell>, lib: &GdsLibrary) -> Vec<String> {
    let mut problems = Vec::new();

    // check the database unit
    let db_unit = lib.units.db_unit();
    if (db_unit - 1e-9).abs() > 1e-18 {
        problems.push(format!("database unit is {db_unit} m, not 1 nm"));
    }

    // find the top, every child and nothing else
    let cells = top.hierarchy();
    for cell in &cells {
        let count = lib.structs.iter().filter(|s| s.name == cell.name).count();
        if count != 1 {
            problems.push(format!("{count} structs named {}", cell.name));
        }
    }
    for structure in &lib.structs {
        if !cells.iter().any(|c| c.name == structure.name) {
            problems.push(format!("struct {} is no cell of the hierarchy", structure.name));
        }
    }

    // check the layer of every boundary
    for structure in &lib.structs {
        for elem in &structure.elems {
            if let GdsElement::GdsBoundary(b) = elem {
                let layer = (b.layer, b.datatype);
                if layer == NSD {
                    problems.push(format!("{}: a shape on nSD (7/0)", structure.name));
                } else if Layer::from_gds(layer.0, layer.1).is_none() && !PIN_LAYERS.contains(&layer) {
                    problems.push(format!(
                        "{}: a shape on {}/{}, which is no layer of Layer::ALL",
                        structure.name, layer.0, layer.1
                    ));
                }
            }
        }
    }

    // find each port's label over its pin and its metal
    for cell in &cells {
        let mut flat = Vec::new();
        flatten(lib, &cell.name, Placement::IDENTITY, 0, &mut flat, &mut problems);
        let own = own_boundaries(lib, &cell.name);
        let labels = texts(lib, &cell.name);
        for port in &cell.ports {
            let Some(pin) = cell.pins.iter().find(|p| p.port == port.name) else {
                problems.push(format!("{}: port {} has no pin in the cell", cell.name, port.name));
                continue;
            };
            let (Some(text_layer), Some(pin_layer)) = (pin.layer.text_gds(), pin.layer.pin_gds()) else {
                problems.push(format!(
                    "{}: port {} is pinned on {:?}, which has no label layer",
                    cell.name, port.name, pin.layer
                ));
                continue;
            };
            let found: Vec<&&GdsTextElem> = labels
                .iter()
                .filter(|t| t.string == port.name && (t.layer, t.texttype) == text_layer)
                .collect();
            let Some(label) = found.first() else {
                problems.push(format!(
                    "{}: no text {} on {}/{}",
                    cell.name, port.name, text_layer.0, text_layer.1
                ));
                continue;
            };
            let (x, y) = (label.xy.x as Nm, label.xy.y as Nm);
            let inside = |r: &Rect| x >= r.x0 && x <= r.x1 && y >= r.y0 && y <= r.y1;
            if !own.iter().any(|(l, r)| *l == pin_layer && inside(r)) {
                problems.push(format!(
                    "{}: text {} lies on no pin shape of {}/{}",
                    cell.name, port.name, pin_layer.0, pin_layer.1
                ));
            }
            if !flat.iter().any(|(l, r)| *l == pin.layer.gds() && inside(r)) {
                problems.push(format!(
                    "{}: text {} lies on no {}",
                    cell.name,
                    port.name,
                    pin.layer.lef_name()
                ));
            }
        }
    }

    // compare the bounding box
    let mut flat = Vec::new();
    flatten(lib, &top.name, Placement::IDENTITY, 0, &mut flat, &mut problems);
    let read = flat.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b));
    if read != Some(top.bbox()) {
        problems.push(format!("bounding box read back is {read:?}, the cell's is {:?}", top.bbox()));
    }
    problems
}

fn write_and_load(cell: &Arc<Cell>, path: &Path) -> Result<GdsLibrary, String> {
    gds::write(cell, path).map_err(|e| format!("cannot write: {e}"))?;
    GdsLibrary::load(path).map_err(|e| format!("cannot read back {}: {e:?}", path.display()))
}

#[test]
fn gds_reads_back_for_every_cell() {
    over_catalogue("gds_reads_back", |cell, dir| {
        match write_and_load(cell, &dir.join(format!("{}.gds", cell.name))) {
            Ok(lib) => check_gds(cell, &lib),
            Err(e) => vec![e],
        }
    });
}

#[test]
fn gds_is_the_same_when_written_twice() {
    over_catalogue("gds_twice", |cell, dir| {
        let first = dir.join(format!("{}.first.gds", cell.name));
        let second = dir.join(format!("{}.second.gds", cell.name));
        let again = build(&cell.name);
        if let Err(e) = gds::write(cell, &first).and_then(|_| gds::write(&again, &second)) {
            return vec![e.to_string()];
        }
        let (a, b) = (std::fs::read(&first).unwrap(), std::fs::read(&second).unwrap());
        if a != b {
            return vec![format!("{} and {} differ", first.display(), second.display())];
        }
        Vec::new()
    });
}

#[test]
fn gds_check_catches_faults() {
    let cell = build(&catalogue::names()[1]);
    let good = write_and_load(&cell, &run_dir("gds_faults").join("good.gds")).unwrap();
    assert!(check_gds(&cell, &good).is_empty(), "{:?}", check_gds(&cell, &good));
    let top =
        |lib: &mut GdsLibrary| lib.structs.iter_mut().find(|s| s.name == cell.name).unwrap().elems.clone();

    // add a shape on nSD
    let mut lib = good.clone();
    let mut elems = top(&mut lib);
    elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: 7,
        datatype: 0,
        xy: GdsPoint::vec(&[(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)]),
        ..Default::default()
    }));
    lib.structs.iter_mut().find(|s| s.name == cell.name).unwrap().elems = elems;
    let problems = check_gds(&cell, &lib);
    eprintln!("gds_faults: nSD shape gives {problems:?}");
    assert!(problems.iter().any(|p| p.contains("nSD")));

    // drop the first port's label
    let mut lib = good.clone();
    let port = cell.ports[0].name.clone();
    let mut elems = top(&mut lib);
    elems.retain(|e| !matches!(e, GdsElement::GdsTextElem(t) if t.string == port));
    lib.structs.iter_mut().find(|s| s.name == cell.name).unwrap().elems = elems;
    let problems = check_gds(&cell, &lib);
    eprintln!("gds_faults: missing label gives {problems:?}");
    assert!(problems.iter().any(|p| p.contains(&format!("no text {port}"))));

    // add a shape beyond the cell on an unknown layer
    let mut lib = good.clone();
    let mut elems = top(&mut lib);
    elems.push(GdsElement::GdsBoundary(GdsBoundary {
        layer: 63,
        datatype: 0,
        xy: GdsPoint::vec(&[(-500, -500), (0, -500), (0, 0), (-500, 0), (-500, -500)]),
        ..Default::default()
    }));
    lib.structs.iter_mut().find(|s| s.name == cell.name).unwrap().elems = elems;
    let problems = check_gds(&cell, &lib);
    eprintln!("gds_faults: stray shape gives {problems:?}");
    assert!(problems.iter().any(|p| p.contains("63/0")));
    assert!(problems.iter().any(|p| p.contains("bounding box")));

    // coarsen the database unit
    let mut lib = good.clone();
    lib.units = gds21::GdsUnits::new(1e-3, 1e-8);
    assert!(check_gds(&cell, &lib).iter().any(|p| p.contains("database unit")));
}

#[test]
fn placement_composes_like_gds() {
    let mx = Placement { reflected: true, quarter_turns: 0, dx: 10, dy: 20 };
    let both = mx.then(&mx);
    assert!(!both.reflected);
    for (x, y) in [(3, 7), (-5, 11)] {
        assert_eq!(both.point(x, y), mx.point(mx.point(x, y).0, mx.point(x, y).1));
    }
    let turn = Placement { reflected: false, quarter_turns: 1, dx: 0, dy: 0 };
    assert_eq!(turn.point(1, 0), (0, 1));
    let my = Placement::of(
        &GdsPoint::new(0, 0),
        &Some(GdsStrans { reflected: true, abs_mag: false, abs_angle: false, mag: None, angle: Some(180.0) }),
    )
    .unwrap();
    assert_eq!(my.point(4, 9), (-4, 9));
    assert!(Placement::of(
        &GdsPoint::new(0, 0),
        &Some(GdsStrans { reflected: false, abs_mag: false, abs_angle: false, mag: None, angle: Some(45.0) })
    )
    .is_err());
}

#[test]
fn gds_refuses_coordinates_beyond_32_bits() {
    let mut cell = Cell::new("wide");
    cell.port("a", Direction::Inout, PortUse::Signal);
    let far = Rect::new(0, 0, 3_000_000_000, 1000);
    cell.wire(Layer::Metal1, far, "a");
    cell.pin("a", Layer::Metal1, Rect::new(0, 0, 1000, 1000));
    let cell = Arc::new(cell);
    let path = run_dir("gds_wide").join("wide.gds");
    eprintln!("gds_wide: writing a 3 m shape");
    match write_and_load(&cell, &path) {
        Err(e) => eprintln!("gds_wide: refused: {e}"),
        Ok(lib) => {
            let problems = check_gds(&cell, &lib);
            assert!(problems.is_empty(), "the writer accepted the cell and wrote: {problems:?}");
        }
    }
}

// LEF

fn nm(value: &LefDecimal) -> Result<Nm, String> {
    let scaled = *value * LefDecimal::new(1000, 0);
    if !scaled.fract().is_zero() {
        return Err(format!("{value} um is no whole number of nanometres"));
    }
    scaled.trunc().to_string().parse().map_err(|_| format!("{value} um does not fit a length"))
}

fn lef_rects(layers: &[lef21::LefLayerGeometries], problems: &mut Vec<String>) -> Vec<(String, Rect)> {
    let mut out = Vec::new();
    for layer in layers {
        for geometry in &layer.geometries {
            match geometry {
                LefGeometry::Shape(LefShape::Rect(a, b)) => match (nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)) {
                    (Ok(x0), Ok(y0), Ok(x1), Ok(y1)) => {
                        out.push((layer.layer_name.clone(), Rect::new(x0, y0, x1, y1)))
                    }
                    _ => problems.push(format!("a rect on {} is off the 1 nm grid", layer.layer_name)),
                },
                other => problems.push(format!("unexpected geometry on {}: {other:?}", layer.layer_name)),
            }
        }
    }
    out
}

fn check_lef(cell: &Cell, lib: &LefLibrary) -> Vec<String> {
    let mut problems = Vec::new();
    let [view] = lib.macros.as_slice() else {
        return vec![format!("{} macros, expected one", lib.macros.len())];
    };
    if view.name != cell.name {
        problems.push(format!("macro is named {}", view.name));
    }
    if !matches!(view.class, Some(LefMacroClass::Block { .. })) {
        problems.push(format!("class is {:?}, not BLOCK", view.class));
    }

    // read the size and origin
    let bbox = cell.bbox();
    let size = match &view.size {
        Some((w, h)) => match (nm(w), nm(h)) {
            (Ok(w), Ok(h)) => (w, h),
            _ => return vec![format!("SIZE {w} BY {h} is off the 1 nm grid")],
        },
        None => return vec!["no SIZE".to_string()],
    };
    if size != (bbox.width(), bbox.height()) {
        problems
            .push(format!("SIZE is {size:?} nm, the bounding box {:?} nm", (bbox.width(), bbox.height())));
    }
    let origin = match &view.origin {
        Some(p) => (nm(&p.x).unwrap_or(Nm::MIN), nm(&p.y).unwrap_or(Nm::MIN)),
        None => (0, 0),
    };
    let within = |r: &Rect| {
        let r = r.translate(origin.0, origin.1);
        r.x0 >= 0 && r.y0 >= 0 && r.x1 <= size.0 && r.y1 <= size.1
    };

    // check pins in port order, on metal, within the size
    let pin_names: Vec<&str> = view.pins.iter().map(|p| p.name.as_str()).collect();
    if pin_names != cell.port_names() {
        problems.push(format!("pins are {pin_names:?}, ports {:?}", cell.port_names()));
    }
    let mut pin_rects = Vec::new();
    for pin in &view.pins {
        let layers: Vec<_> = pin.ports.iter().flat_map(|p| p.layers.clone()).collect();
        let rects = lef_rects(&layers, &mut problems);
        if !rects.iter().any(|(l, _)| METALS.contains(&l.as_str())) {
            problems.push(format!("pin {} has no rect on Metal1 to Metal4", pin.name));
        }
        for (layer, r) in &rects {
            if !METALS.contains(&layer.as_str()) {
                problems.push(format!("pin {} has a rect on {layer}", pin.name));
            }
            if !within(r) {
                problems.push(format!("pin {} rect {r:?} on {layer} lies outside the SIZE", pin.name));
            }
        }
        pin_rects.extend(rects);
    }

    // keep obstruction apart from the pins
    for (layer, r) in lef_rects(&view.obs, &mut problems) {
        if pin_rects.iter().any(|(l, p)| *l == layer && *p == r) {
            problems.push(format!("OBS rect {r:?} on {layer} equals a pin rect"));
        }
        if !within(&r) {
            problems.push(format!("OBS rect {r:?} on {layer} lies outside the SIZE"));
        }
    }
    problems
}

#[test]
fn lef_reads_back_for_every_cell() {
    over_catalogue("lef_reads_back", |cell, dir| {
        let path = dir.join(format!("{}.lef", cell.name));
        if let Err(e) = lef::write(cell, &path) {
            return vec![format!("cannot write: {e}")];
        }
        match LefLibrary::open(&path) {
            Ok(lib) => check_lef(cell, &lib),
            Err(e) => vec![format!("cannot read back {}: {e:?}", path.display())],
        }
    });
}

#[test]
fn lef_check_catches_faults() {
    let cell = build(&catalogue::names()[0]);
    let good = lef::library(&cell).unwrap();
    assert!(check_lef(&cell, &good).is_empty(), "{:?}", check_lef(&cell, &good));
    let rect = |x0: i64, y0: i64, x1: i64, y1: i64| {
        let point = |x: i64, y: i64| lef21::LefPoint::new(LefDecimal::new(x, 3), LefDecimal::new(y, 3));
        LefGeometry::Shape(LefShape::Rect(point(x0, y0), point(x1, y1)))
    };

    // swap two pins
    let mut lib = good.clone();
    lib.macros[0].pins.swap(0, 1);
    assert!(check_lef(&cell, &lib).iter().any(|p| p.contains("pins are")));

    // push a pin rect past the size
    let mut lib = good.clone();
    let bbox = cell.bbox();
    lib.macros[0].pins[0].ports[0].layers[0].geometries.push(rect(0, 0, bbox.x1 + 5, 200));
    let problems = check_lef(&cell, &lib);
    eprintln!("lef_faults: pin beyond the size gives {problems:?}");
    assert!(problems.iter().any(|p| p.contains("outside the SIZE")));

    // lay obstruction over a pin
    let mut lib = good.clone();
    let pin_geometry = lib.macros[0].pins[1].ports[0].layers[0].geometries[0].clone();
    lib.macros[0].obs = vec![lef21::LefLayerGeometries {
        layer_name: "Metal1".into(),
        geometries: vec![pin_geometry],
        ..Default::default()
    }];
    assert!(check_lef(&cell, &lib).iter().any(|p| p.contains("equals a pin rect")));

    // move a pin to poly and shorten the size
    let mut lib = good.clone();
    lib.macros[0].pins[2].ports[0].layers[0].layer_name = "GatPoly".into();
    lib.macros[0].size = Some((LefDecimal::new(bbox.width() - 5, 3), LefDecimal::new(bbox.height(), 3)));
    let problems = check_lef(&cell, &lib);
    eprintln!("lef_faults: poly pin and short size give {problems:?}");
    assert!(problems.iter().any(|p| p.contains("no rect on Metal1")));
    assert!(problems.iter().any(|p| p.contains("SIZE is")));

    // the MACRO line carries no semicolon, which lef21 0.2 would write
    let text = lef::text(&cell).unwrap();
    assert!(text.lines().any(|l| l == format!("MACRO {}", cell.name)), "{text}");

    // read half a nanometre
    assert!(nm(&LefDecimal::new(12345, 4)).is_err());
    assert_eq!(nm(&LefDecimal::new(2550, 3)), Ok(2550));
}

// SPICE

#[derive(Debug)]
struct DeviceLine {
    name: String,
    terminals: Vec<String>,
    model: String,
    w: Nm,
    l: Nm,
    ng: u32,
}

#[derive(Debug, Default)]
struct Subckt {
    ports: Vec<String>,
    devices: Vec<DeviceLine>,
    calls: Vec<(Vec<String>, String)>,
}

/// Reads a micrometre value as the writer prints it (`4.4u`).
fn micrometres(text: &str) -> Option<Nm> {
    let number = text.strip_suffix('u')?;
    let (whole, fraction) = number.split_once('.').unwrap_or((number, ""));
    if whole.is_empty()
        || fraction.len() > 3
        || !(whole.chars().chain(fraction.chars()).all(|c| c.is_ascii_digit()))
    {
        return None;
    }
    let fraction: Nm = format!("{fraction:0<3}").parse().ok()?;
    Some(whole.parse::<Nm>().ok()? * 1000 + fraction)
}

/// Reads a hierarchical netlist; every line that does not fit is a problem.
fn parse_netlist(text: &str, form: Form) -> Result<BTreeMap<String, Subckt>, Vec<String>> {
    let mut problems = Vec::new();
    let mut subckts: BTreeMap<String, Subckt> = BTreeMap::new();
    let mut open: Option<(String, Subckt)> = None;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let tokens: Vec<&str> = line.split_whitespace().collect();
        if tokens.iter().any(|t| t.to_ascii_lowercase().starts_with("m=")) {
            problems.push(format!("line {number} carries m=: {line}"));
        }
        let keyword = tokens[0].to_ascii_lowercase();
        if keyword == ".subckt" {
            if let Some((name, _)) = &open {
                problems.push(format!("line {number}: .subckt inside {name}"));
            }
            if tokens.len() < 2 {
                problems.push(format!("line {number}: .subckt without a name"));
                continue;
            }
            let ports = tokens[2..].iter().map(|t| t.to_string()).collect();
            open = Some((tokens[1].to_string(), Subckt { ports, ..Default::default() }));
            continue;
        }
        if keyword == ".ends" {
            match open.take() {
                Some((name, body)) => {
                    if tokens.get(1).is_some_and(|t| *t != name) {
                        problems.push(format!("line {number}: .ends {} closes {name}", tokens[1]));
                    }
                    if subckts.insert(name.clone(), body).is_some() {
                        problems.push(format!("line {number}: {name} is defined twice"));
                    }
                }
                None => problems.push(format!("line {number}: .ends outside a subcircuit")),
            }
            continue;
        }
        let Some((_, body)) = open.as_mut() else {
            problems.push(format!("line {number} lies outside a subcircuit: {line}"));
            continue;
        };
        let params: BTreeMap<&str, &str> = tokens.iter().filter_map(|t| t.split_once('=')).collect();
        if params.is_empty() {
            if !tokens[0].starts_with('X') || tokens.len() < 2 {
                problems.push(format!("line {number} is neither a device nor a call: {line}"));
                continue;
            }
            let nets = tokens[1..tokens.len() - 1].iter().map(|t| t.to_string()).collect();
            body.calls.push((nets, tokens[tokens.len() - 1].to_string()));
            continue;
        }
        let prefix = match form {
            Form::Simulation => "X",
            Form::Lvs => "M",
        };
        if !tokens[0].starts_with(prefix) {
            problems.push(format!(
                "line {number}: a device line of the {form:?} form starts with {prefix}: {line}"
            ));
        }
        let positional: Vec<&str> = tokens.iter().copied().filter(|t| !t.contains('=')).collect();
        if positional.len() != 6 {
            problems.push(format!("line {number}: a device needs four terminals and a model: {line}"));
            continue;
        }
        let size = |key: &str| params.get(key).and_then(|v| micrometres(v));
        let ng = params.get("ng").and_then(|v| v.parse::<u32>().ok());
        match (size("w"), size("l"), ng) {
            (Some(w), Some(l), Some(ng)) => body.devices.push(DeviceLine {
                name: positional[0].trim_start_matches('X').to_string(),
                terminals: positional[1..5].iter().map(|t| t.to_string()).collect(),
                model: positional[5].to_string(),
                w,
                l,
                ng,
            }),
            _ => problems.push(format!("line {number}: w, l or ng is missing or garbled: {line}")),
        }
    }
    if let Some((name, _)) = open {
        problems.push(format!("{name} is never closed by .ends"));
    }

    // check every call against its definition
    for (name, body) in &subckts {
        for (nets, callee) in &body.calls {
            match subckts.get(callee) {
                None => problems.push(format!("{name} calls {callee}, which is not defined")),
                Some(c) if c.ports.len() != nets.len() => problems.push(format!(
                    "{name} calls {callee} with {} nets for {} ports",
                    nets.len(),
                    c.ports.len()
                )),
                Some(_) => {}
            }
        }
    }
    if problems.is_empty() {
        Ok(subckts)
    } else {
        Err(problems)
    }
}

/// Compares the netlist with the cells, and each device's w and ng with its drawn gates.
fn check_netlist(top: &Arc<Cell>, text: &str, form: Form) -> Vec<String> {
    let subckts = match parse_netlist(text, form) {
        Ok(s) => s,
        Err(problems) => return problems,
    };
    let mut problems = Vec::new();
    let cells = top.hierarchy();
    for cell in &cells {
        let Some(body) = subckts.get(&cell.name) else {
            problems.push(format!("no .subckt {}", cell.name));
            continue;
        };
        if body.ports != cell.port_names() {
            problems.push(format!(
                ".subckt {} lists {:?}, the ports are {:?}",
                cell.name,
                body.ports,
                cell.port_names()
            ));
        }

        // the LVS form leaves out tied-off dummies
        let listed: Vec<usize> = (0..cell.devices.len())
            .filter(|&i| form == Form::Simulation || !spice::tied_off(&cell.devices[i]))
            .collect();
        if body.devices.len() != listed.len() || body.calls.len() != cell.instances.len() {
            problems.push(format!(
                "{}: {} devices and {} calls, the cell has {} and {}",
                cell.name,
                body.devices.len(),
                body.calls.len(),
                listed.len(),
                cell.instances.len()
            ));
            continue;
        }

        // share each drawn Activ's gates among its devices in order (ties carry a net, devices none)
        let activs: Vec<&Rect> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Activ && s.net.is_none())
            .map(|s| &s.rect)
            .collect();
        let mut drawn: Vec<(Nm, Nm)> = Vec::new();
        let mut devices = cell.devices.iter();
        for activ in &activs {
            let gates =
                cell.shapes.iter().filter(|s| s.layer == Layer::GatPoly && s.rect.overlaps(activ)).count()
                    as Nm;
            let mut held = 0;
            while held < gates {
                let Some(device) = devices.next() else { break };
                held += device.fingers as Nm;
                drawn.push((device.fingers as Nm, activ.height()));
            }
            if held != gates {
                problems.push(format!(
                    "{}: an Activ of {gates} drawn gates holds devices of {held} fingers",
                    cell.name
                ));
            }
        }
        if drawn.len() != cell.devices.len() {
            problems.push(format!(
                "{}: {} device Activs for {} devices",
                cell.name,
                activs.len(),
                cell.devices.len()
            ));
            continue;
        }
        for (line, &index) in body.devices.iter().zip(&listed) {
            let device = &cell.devices[index];
            let (gates, finger) = drawn[index];
            let expected = [&device.drain, &device.gate, &device.source, &device.body];
            if line.name != device.name || line.terminals.iter().zip(expected).any(|(a, b)| a != b) {
                problems.push(format!(
                    "{}: line {} {:?} is not device {} {expected:?}",
                    cell.name, line.name, line.terminals, device.name
                ));
            }
            if line.model != device.flavour.model() || line.l != device.l {
                problems.push(format!("{}: {} is {} l={} nm", cell.name, line.name, line.model, line.l));
            }
            if line.ng as Nm != gates {
                problems.push(format!(
                    "{}: {} has ng={} over {gates} drawn gates",
                    cell.name, line.name, line.ng
                ));
            }
            if line.w != gates * finger {
                problems.push(format!(
                    "{}: {} has w={} nm, the drawing {gates} fingers of {finger} nm",
                    cell.name,
                    line.name,
                    line.w
                ));
            }
        }
    }
    problems
}

#[test]
fn netlists_hold_for_every_cell() {
    over_catalogue("netlists", |cell, dir| {
        let mut problems = Vec::new();
        for (form, extension) in [(Form::Simulation, "spice"), (Form::Lvs, "cdl")] {
            let text = spice::netlist_as(cell, form);
            std::fs::write(dir.join(format!("{}.{extension}", cell.name)), &text).unwrap();
            problems.extend(check_netlist(cell, &text, form).into_iter().map(|p| format!("{form:?}: {p}")));
        }
        if spice::netlist(cell) != spice::netlist_as(cell, Form::Simulation) {
            problems.push("netlist() is not the simulation form".to_string());
        }
        problems
    });
}

#[test]
fn netlist_check_shares_one_activ_among_the_mirror_units() {
    let cell = build("mirror_n1x4");
    let cdl = spice::netlist_as(&cell, Form::Lvs);
    assert!(check_netlist(&cell, &cdl, Form::Lvs).is_empty());

    // a dummy written into the LVS form
    let with_dummy = cdl.replacen("M2 ", "M1 vss vss vss vss sg13_hv_nmos w=2u l=4u ng=1\nM2 ", 1);
    let problems = check_netlist(&cell, &with_dummy, Form::Lvs);
    eprintln!("mirror_netlist: dummy in the LVS form: {problems:?}");
    assert!(problems.iter().any(|p| p.contains("6 devices and 0 calls, the cell has 5")), "{problems:?}");

    // a unit drawn but not recorded
    let mut short = (*cell).clone();
    short.devices.remove(3);
    let short = Arc::new(short);
    let problems = check_netlist(&short, &spice::netlist(&short), Form::Simulation);
    eprintln!("mirror_netlist: unit missing: {problems:?}");
    assert!(problems.iter().any(|p| p.contains("holds devices of 10 fingers")), "{problems:?}");
}

#[test]
fn netlist_check_catches_faults() {
    // Each case is a hand-edited netlist of hvn_w4p4_l0p45_f2 and the fault it must show.
    let cases = [
        ("good.spice", Form::Simulation, ""),
        ("good.cdl", Form::Lvs, ""),
        ("m_factor.spice", Form::Simulation, "m="),
        ("finger_width.spice", Form::Simulation, "w=2200 nm"),
        ("one_finger.spice", Form::Simulation, "ng=1"),
        ("port_order.spice", Form::Simulation, "lists"),
        ("lvs_line.spice", Form::Simulation, "starts with X"),
        ("simulation_line.cdl", Form::Lvs, "starts with M"),
        ("undefined_call.spice", Form::Simulation, "not defined"),
        ("garbled_width.spice", Form::Simulation, "garbled"),
        ("unclosed.spice", Form::Simulation, "never closed"),
    ];
    let cell = build("hvn_w4p4_l0p45_f2");
    for (file, form, fault) in cases {
        let path = cases_dir().join(file);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let problems = check_netlist(&cell, &text, form);
        eprintln!("netlist_faults: {file}: {problems:?}");
        if fault.is_empty() {
            assert!(problems.is_empty(), "{file}: {problems:?}");
        } else {
            assert!(
                problems.iter().any(|p| p.contains(fault)),
                "{file} should show '{fault}', got {problems:?}"
            );
        }
    }
    assert_eq!(micrometres("4.4u"), Some(4400));
    assert_eq!(micrometres("0.005u"), Some(5));
    for garbled in ["4.4", "4.4005u", "u", ".5u", "-1u", "4,4u"] {
        assert_eq!(micrometres(garbled), None, "{garbled}");
    }
}
