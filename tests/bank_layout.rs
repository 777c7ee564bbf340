// The laid-out bank

use std::sync::Arc;

use ketiq::catalogue::{self, Catalogue, COLUMN_RING};
use ketiq::cell::{Cell, Direction, PortUse};
use ketiq::geom::Rect;
use ketiq::prim::column::breaks_mn_e;
use ketiq::tech::sg13g2::rules::MN_E;
use ketiq::tech::sg13g2::Layer;
use ketiq::tiq::bank;
use ketiq::tiq::floorplan::bank_layout;
use ketiq::units::{fmt_um, Nm};

const PITCH: Nm = 8000;

fn bank() -> Arc<Cell> {
    Catalogue::committed().and_then(|c| c.bank_layout()).unwrap_or_else(|e| panic!("tiq_bank: {e}"))
}

fn pins(cell: &Cell, port: &str) -> Vec<(Layer, Rect)> {
    cell.pins.iter().filter(|p| p.port == port).map(|p| (p.layer, p.rect)).collect()
}

#[test]
fn every_port_is_labelled_at_its_edge() {
    let bank = bank();
    let frame = bank.bbox();
    eprintln!("bank_layout: {} um by {} um", fmt_um(frame.width()), fmt_um(frame.height()));
    assert_eq!(bank.port_names(), bank::ports());
    assert!(frame.area() <= 20_000_000_000, "the bank takes {} um2", frame.area() / 1_000_000);

    // outputs at the right edge, one slice pitch apart
    let mut previous = None;
    for k in 1..=63 {
        let found = pins(&bank, &format!("t{k}"));
        assert_eq!(found.len(), 1, "t{k}");
        let (layer, rect) = found[0];
        assert_eq!((layer, rect.x1), (Layer::Metal2, frame.x1), "t{k}");
        if let Some(y) = previous {
            assert_eq!(rect.centre().y - y, PITCH, "t{k}");
        }
        previous = Some(rect.centre().y);
    }

    // vin at the left edge, at the middle of the column
    let vin = pins(&bank, "vin");
    assert_eq!(vin.len(), 1);
    assert_eq!((vin[0].0, vin[0].1.x0), (Layer::Metal4, frame.x0));
    let ring = catalogue::build(COLUMN_RING).unwrap();
    let middle = frame.y1 - ring.bbox().height() / 2;
    eprintln!("bank_layout: vin centred at {} um, the ring's middle at {} um", fmt_um(vin[0].1.centre().y), fmt_um(middle));
    assert!((vin[0].1.centre().y - middle).abs() <= PITCH, "vin enters off the middle");

    // supplies on TopMetal1 at both ends
    for net in ["vdd", "vss"] {
        let top: Vec<Rect> = pins(&bank, net).into_iter().filter(|(l, _)| *l == Layer::TopMetal1).map(|(_, r)| r).collect();
        assert!(top.iter().any(|r| r.y0 == frame.y0), "{net} has no TopMetal1 pin at the bottom edge");
        assert!(top.iter().any(|r| r.y1 == frame.y1), "{net} has no TopMetal1 pin at the top edge");
    }

    // controls reach the bottom edge
    for net in ["en", "r1", "r0"] {
        assert!(pins(&bank, net).iter().any(|(l, r)| *l == Layer::Metal3 && r.y0 == frame.y0), "{net}");
    }
}

#[test]
fn a_decoder_wider_than_the_ring_is_refused() {
    let ring = catalogue::build(COLUMN_RING).unwrap();
    let width = ring.bbox().width();
    for extra in [5, 0] {
        let mut decoder = Cell::new("wide_decoder");
        for port in bank::ports().iter().filter(|p| !p.starts_with('t') && *p != "vin") {
            decoder.port(port, Direction::Input, PortUse::Signal);
        }
        decoder.wire(Layer::Metal1, Rect::new(0, 0, width + extra, 600), "vss");
        // a decoder of the ring's width passes the width check and fails on its missing rails
        let error = bank_layout("tiq_bank", ring.clone(), Arc::new(decoder)).unwrap_err().to_string();
        eprintln!("bank_layout: decoder {extra} nm past the ring: {error}");
        assert_eq!(error.contains("wider than the ring"), extra > 0, "{error}");
    }
}

/// The space between two rectangles over their parallel run, as a rectangle.
fn space_between(a: &Rect, b: &Rect) -> Rect {
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    Rect::new(x0.min(x1), y0.min(y1), x0.max(x1), y0.max(y1))
}

#[test]
fn no_two_metal_shapes_break_mn_e() {
    // every drawn rectangle from Metal2 to Metal5 against every other on its layer, whatever
    // their nets, leaving out a space that a third rectangle fills
    let flat = bank().flat_shapes();
    let mut problems = Vec::new();
    for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5] {
        let mut rects: Vec<Rect> = flat.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
        rects.sort_by_key(|r| r.x0);
        let mut judged = 0;
        for (i, a) in rects.iter().enumerate() {
            for b in &rects[i + 1..] {
                if b.x0 >= a.x1 + MN_E {
                    break;
                }
                judged += 1;
                if !breaks_mn_e(a, b) {
                    continue;
                }
                let space = space_between(a, b);
                let filled = rects.iter().any(|r| r.x0 <= space.x0 && r.x1 >= space.x1 && r.y0 <= space.y0 && r.y1 >= space.y1);
                if !filled {
                    problems.push(format!("{}: {} and {}", layer.lef_name(), a.um_text(), b.um_text()));
                }
            }
        }
        eprintln!("bank_layout: {} rectangles on {}, {judged} pairs judged", rects.len(), layer.lef_name());
    }
    eprintln!("bank_layout: {} pairs break Mn.e", problems.len());
    assert!(problems.is_empty(), "{} pairs break Mn.e, the first {:?}", problems.len(), problems.iter().take(5).collect::<Vec<_>>());
}
