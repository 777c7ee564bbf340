// The committed TIQ column

use std::sync::Arc;

use ketiq::catalogue::{self, COLUMN};
use ketiq::cell::Cell;
use ketiq::geom::{Orient, Rect};
use ketiq::tech::sg13g2::Layer;
use ketiq::tiq::bank::LINES;
use ketiq::tiq::decoder::group_of;
use ketiq::units::Nm;

const PITCH: Nm = 8000;
const SLICES: usize = 63;

/// Metal2 to Metal4 sheet resistance and Via1 to Via3 resistance of the kit's process
/// specification (RSMET4, RVIA1 to RVIA3), target and highest.
const SHEET_OHM: [(&str, f64, f64); 2] = [("target", 0.088, 9.0), ("highest", 0.103, 20.0)];

fn column() -> Arc<Cell> {
    catalogue::build(COLUMN).unwrap_or_else(|e| panic!("{COLUMN}: {e}"))
}

fn shapes(cell: &Cell, layer: Layer, net: &str) -> Vec<Rect> {
    cell.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
}

fn within(rects: &[Rect], bottom: Nm, top: Nm) -> Vec<Rect> {
    rects.iter().copied().filter(|r| r.y0 >= bottom && r.y1 <= top).collect()
}

#[test]
fn rows_ports_and_lines() {
    let cell = column();
    let mut expected: Vec<String> = ["vin", "a", "ab", "b", "bb", "c", "cb", "d", "db"].map(String::from).to_vec();
    expected.extend((1..=SLICES).map(|k| format!("t{k}")));
    expected.extend(["vdd", "vss"].map(String::from));
    assert_eq!(cell.port_names(), expected);
    eprintln!("column: {} ports in order", expected.len());

    assert_eq!(cell.instances.len(), SLICES);
    for (index, instance) in cell.instances.iter().enumerate() {
        let k = index + 1;
        assert_eq!(instance.name, format!("s{k}"));
        assert_eq!(instance.cell.name, format!("tiq_slice{k}"));
        let orient = if index % 2 == 0 { Orient::R0 } else { Orient::MX };
        assert_eq!(instance.transform.orient, orient, "s{k}");
        let (sel, selb) = LINES[group_of(k)];
        let t = format!("t{k}");
        assert_eq!(instance.nets, ["vin", sel, selb, t.as_str(), "vdd", "vss"], "s{k}");
    }
    eprintln!("column: {SLICES} slices alternate R0 and MX, each on its group's lines");

    // outputs at the right edge at the slice pitch
    let frame = cell.bbox();
    assert_eq!((frame.x0, frame.y0, frame.y1), (0, 0, SLICES as Nm * PITCH));
    for k in 1..=SLICES {
        let pin = cell.pins.iter().find(|p| p.port == format!("t{k}")).unwrap();
        assert_eq!(pin.layer, Layer::Metal2);
        assert_eq!(pin.rect.x1, frame.x1, "t{k}");
        assert_eq!(pin.rect.centre().y, (k as Nm - 1) * PITCH + PITCH / 2, "t{k}");
    }
    eprintln!("column: outputs on Metal2 at x = {} nm, one per row", frame.x1);
}

/// The vin bus from its pin at the middle of the column to the farther run of one row's stub, in
/// ohms: the Metal4 line, the Metal3 runs in parallel, and Via1 to Via3 each in parallel.
fn vin_bus(cell: &Cell, row: usize, sheet: f64, via: f64) -> f64 {
    vin_parts(cell, row, sheet, via).iter().map(|(_, ohm)| ohm).sum()
}

fn vin_parts(cell: &Cell, row: usize, sheet: f64, via: f64) -> Vec<(String, f64)> {
    let line = shapes(cell, Layer::Metal4, "vin")[0];
    let pin = cell.pins.iter().find(|p| p.port == "vin").unwrap().rect;
    let (bottom, top) = ((row as Nm - 1) * PITCH, row as Nm * PITCH);
    let runs: Vec<Rect> = within(&shapes(cell, Layer::Metal3, "vin"), bottom, top);
    let count = |layer: Layer| within(&shapes(cell, layer, "vin"), bottom, top).len() as f64;
    assert!(!runs.is_empty(), "row {row} has no vin stub");

    let reach = runs.iter().map(|r| (r.centre().y - pin.centre().y).abs()).max().unwrap() as f64;
    let run_siemens: f64 = runs.iter().map(|r| r.height() as f64 / (sheet * (line.x0 - r.x0) as f64)).sum();
    let mut parts = vec![
        (format!("Metal4 {:.1} um by {:.1} um", reach / 1000.0, line.width() as f64 / 1000.0), sheet * reach / line.width() as f64),
        (format!("{} Metal3 runs", runs.len()), 1.0 / run_siemens),
    ];
    for layer in [Layer::Via3, Layer::Via2, Layer::Via1] {
        let n = count(layer);
        parts.push((format!("{n} {}", layer.lef_name()), via / n));
    }
    parts
}

#[test]
fn vin_bus_stays_under_ten_ohm() {
    let cell = column();
    for (name, sheet, via) in SHEET_OHM {
        let parts: Vec<String> = vin_parts(&cell, 1, sheet, via).iter().map(|(what, ohm)| format!("{what} {ohm:.2}")).collect();
        eprintln!("column: vin bus to slice 1 at the {name} resistances: {}", parts.join(", "));
        let worst = [1, SLICES].map(|row| vin_bus(&cell, row, sheet, via));
        eprintln!("column: vin bus at the {name} resistances: {:.2} ohm to slice 1, {:.2} ohm to slice 63", worst[0], worst[1]);
        assert!(worst.iter().all(|r| *r <= 10.0), "{name}: {worst:?}");
    }
}

#[test]
fn bus_figure_grows_with_distance_and_falls_with_vias() {
    let cell = column();
    let (sheet, via) = (SHEET_OHM[1].1, SHEET_OHM[1].2);
    let middle = vin_bus(&cell, 32, sheet, via);
    let far = vin_bus(&cell, 1, sheet, via);
    eprintln!("column: vin bus {middle:.2} ohm to slice 32, {far:.2} ohm to slice 1");
    assert!(middle < far);
    assert!(vin_bus(&cell, 1, sheet, 2.0 * via) > far);
}

#[test]
#[should_panic(expected = "has no vin stub")]
fn bus_figure_refuses_a_row_past_the_column() {
    vin_bus(&column(), SLICES + 1, SHEET_OHM[0].1, SHEET_OHM[0].2);
}

#[test]
fn every_rail_meets_its_strap() {
    let cell = column();
    for (net, first) in [("vss", 0), ("vdd", 1)] {
        let strap = shapes(&cell, Layer::Metal4, net)[0];
        let mut stacks = 0;
        for edge in (first..=SLICES).step_by(2).map(|i| i as Nm * PITCH) {
            let under = |layer: Layer| {
                shapes(&cell, layer, net)
                    .iter()
                    .filter(|v| v.x0 >= strap.x0 && v.x1 <= strap.x1 && v.y0 >= edge - 600 && v.y1 <= edge + 600)
                    .count()
            };
            let counts = [Layer::Via1, Layer::Via2, Layer::Via3].map(under);
            assert!(counts.iter().all(|n| *n > 0), "{net} rail at y = {edge} nm: vias {counts:?}");
            stacks += 1;
        }
        eprintln!("column: {stacks} {net} rails, each with a via stack to its strap");
        assert_eq!(stacks, 32);
    }
}

#[test]
fn ring_around_the_column() {
    let ringed = catalogue::build(catalogue::COLUMN_RING).unwrap();
    let inner = column();
    assert_eq!(ringed.port_names(), inner.port_names());
    let [instance] = ringed.instances.as_slice() else { panic!("{} instances", ringed.instances.len()) };
    assert_eq!(instance.cell.name, COLUMN);
    let frame = ringed.bbox();
    eprintln!(
        "column: {} is {:.2} um by {:.2} um, {:.0} um2",
        ringed.name,
        frame.width() as f64 / 1000.0,
        frame.height() as f64 / 1000.0,
        frame.area() as f64 / 1e6
    );

    // a Metal1 bridge from every vss rail to the ring's left side
    let left = instance.transform.offset.x;
    let bridges = shapes(&ringed, Layer::Metal1, "vss").into_iter().filter(|r| r.x1 == left && r.x0 < left).count();
    eprintln!("column: {bridges} bridges on the left side");
    assert_eq!(bridges, 63);

    // outputs and labels in the top cell
    for k in 1..=SLICES {
        let pin = ringed.pins.iter().find(|p| p.port == format!("t{k}")).unwrap();
        assert_eq!(pin.rect.x1, frame.x1, "t{k}");
    }
    // one pin per port, and vss once more on the ring's bottom side
    assert_eq!(ringed.pins.len(), ringed.ports.len() + 1);
    let below = ringed.instances[0].transform.offset.y;
    let ring_pins = ringed.pins.iter().filter(|p| p.port == "vss" && p.layer == Layer::Metal1 && p.rect.y1 < below).count();
    assert_eq!(ring_pins, 1);

    // the ring clears the column's whole box, outputs included
    let inside = ringed.instances[0].transform.rect(&inner.bbox());
    let ring_metal = shapes(&ringed, Layer::Metal1, "vss").into_iter().filter(|r| r.y1 < below).max_by_key(|r| r.width()).unwrap();
    eprintln!("column: column box ends at x = {} um, the ring's bottom side at {} um", inside.x1, ring_metal.x1);
    assert!(inside.x1 < ring_metal.x1 && inside.y0 > ring_metal.y1);
}

#[test]
fn ring_keeps_no_more_space_than_its_rules_need() {
    use ketiq::prim::guard_ring::{GuardRing, RingKind};
    use ketiq::prim::guard_ring::inner_box;
    let flat = column().flat_shapes();
    let inner = inner_box(&flat, RingKind::PTap).unwrap();
    let ring = |inner: Rect| GuardRing::new(RingKind::PTap, inner, catalogue::RING_WIDTH).unwrap();
    assert!(ring(inner).check(&flat, "vss").is_ok());
    let frame = column().bbox();
    eprintln!(
        "column: ring clearances left {} bottom {} right {} top {} nm past the column's slices",
        frame.x0 - inner.x0,
        frame.y0 - inner.y0,
        inner.x1 - (frame.x1 - catalogue::COLUMN_MARGIN),
        inner.y1 - frame.y1
    );
    for (side, step) in [("left", [5, 0, 0, 0]), ("bottom", [0, 5, 0, 0]), ("right", [0, 0, -5, 0]), ("top", [0, 0, 0, -5])] {
        let closer = Rect::new(inner.x0 + step[0], inner.y0 + step[1], inner.x1 + step[2], inner.y1 + step[3]);
        let error = ring(closer).check(&flat, "vss").unwrap_err().to_string();
        eprintln!("column: ring 5 nm closer on the {side}: {error}");
        assert!(error.contains("breaks rule"), "{side}: {error}");
    }
}
