// Tie distance of every catalogue cell (LU.a, LU.b)

use ketiq::catalogue;
use ketiq::geom::{Point, Rect};
use ketiq::tech::sg13g2::{rules, Layer};

fn distance(p: Point, r: &Rect) -> f64 {
    let dx = (r.x0 - p.x).max(0).max(p.x - r.x1) as f64;
    let dy = (r.y0 - p.y).max(0).max(p.y - r.y1) as f64;
    dx.hypot(dy)
}

/// Farthest corner of `device` from `tie`; the distance to a rectangle is convex, so no
/// point of the device lies farther than its farthest corner.
fn reach(device: &Rect, tie: &Rect) -> f64 {
    [(device.x0, device.y0), (device.x1, device.y0), (device.x0, device.y1), (device.x1, device.y1)]
        .iter()
        .map(|&(x, y)| distance(Point::new(x, y), tie))
        .fold(0.0, f64::max)
}

fn inside(r: &Rect, outer: &Rect) -> bool {
    r.x0 >= outer.x0 && r.x1 <= outer.x1 && r.y0 >= outer.y0 && r.y1 <= outer.y1
}

/// Worst reach from a device's Activ to the nearest tie of its own well, over the cell.
fn worst_reach(name: &str) -> f64 {
    let cell = catalogue::build(name).unwrap();
    let shapes = cell.flat_shapes();
    let wells: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::NWell).map(|s| s.rect).collect();
    let in_well = |r: &Rect| wells.iter().any(|w| inside(r, w));
    let activ: Vec<&ketiq::cell::Shape> = shapes.iter().filter(|s| s.layer == Layer::Activ).collect();
    let devices: Vec<Rect> = activ.iter().filter(|s| s.net.is_none()).map(|s| s.rect).collect();
    let ties: Vec<Rect> = activ.iter().filter(|s| s.net.is_some()).map(|s| s.rect).collect();
    assert!(!devices.is_empty(), "{name}: no device Activ");
    let mut worst: f64 = 0.0;
    for device in &devices {
        let own: Vec<&Rect> = ties.iter().filter(|t| in_well(t) == in_well(device)).collect();
        assert!(!own.is_empty(), "{name}: a device at {device:?} has no tie of its own well");
        let best = own.iter().map(|t| reach(device, t)).fold(f64::INFINITY, f64::min);
        worst = worst.max(best);
    }
    worst
}

#[test]
fn every_device_is_near_a_tie_of_its_own_well() {
    let limit = rules::LU_A.min(rules::LU_B) as f64;
    for name in catalogue::names() {
        let worst = worst_reach(&name);
        eprintln!("latch-up: {name}: farthest device corner {:.2} um from its tie", worst / 1000.0);
        assert!(worst <= limit, "{name}: {worst} nm from a tie, over LU.a/LU.b");
    }
}

#[test]
fn reach_measures_the_farthest_corner() {
    let tie = Rect::new(0, 0, 1000, 300);
    // A device right above the tie: its top corners are 2 um up and 0 or 1 um across.
    let device = Rect::new(0, 1300, 2000, 2300);
    let far = reach(&device, &tie);
    assert!((far - (1000f64.hypot(2000.0))).abs() < 1e-9, "{far}");
    // Moving the device away grows the reach, in both directions.
    assert!(reach(&device.translate(0, 500), &tie) > far);
    assert!(reach(&device.translate(-3000, 0), &tie) > far);
    assert_eq!(reach(&Rect::new(100, 100, 200, 200), &tie), 0.0);
}
