// Structure of the comparator slice

use std::sync::Arc;

use ketiq::catalogue;
use ketiq::cell::Cell;
use ketiq::emit::{gds, spice};
use ketiq::tech::sg13g2::{Flavour, Layer};

#[test]
fn s2_drain_is_its_own_diffusion() {
    // S2's drain joins g only through metal, so cutting that metal opens it (R6).
    let selector = catalogue::build("tiq_selector").unwrap();
    let shapes = selector.flat_shapes();
    let devices: Vec<_> = shapes.iter().filter(|s| s.layer == Layer::Activ && s.net.is_none()).collect();
    eprintln!("selector: {} device Activ regions", devices.len());
    assert_eq!(devices.len(), selector.devices.len());
    for (i, a) in devices.iter().enumerate() {
        for b in &devices[i + 1..] {
            assert!(!a.rect.touches(&b.rect), "Activ {:?} touches {:?}", a.rect, b.rect);
        }
    }
    let s2 = selector.devices.iter().find(|d| d.gate == "on_b").unwrap();
    assert_eq!((s2.flavour, s2.source.as_str(), s2.drain.as_str()), (Flavour::HvNmos, "common", "in_b"));
}

#[test]
fn slice_ports_and_chain() {
    let slice = catalogue::build("tiq_slice32").unwrap();
    assert_eq!(slice.port_names(), ["vin", "sel", "selb", "t", "vdd", "vss"]);
    let chain: Vec<(&str, Vec<&str>)> =
        slice.instances.iter().map(|i| (i.cell.name.as_str(), i.nets.iter().map(String::as_str).collect())).collect();
    eprintln!("slice: {chain:?}");
    // An odd booster count keeps t rising with vin.
    let boosters = chain.iter().filter(|(name, _)| *name == "tiq_booster").count();
    assert_eq!(boosters % 2, 1);
    assert_eq!(chain[0].1, ["vin", "vss", "g", "sel", "selb", "selb", "vdd", "vss"]);
    assert_eq!(chain[1].1, ["g", "a", "vdd", "vss"]);
    assert_eq!(chain.last().unwrap().1[1], "t");
    for pair in chain[1..].windows(2) {
        assert_eq!(pair[0].1[1], pair[1].1[0], "each stage drives the next");
    }
}

#[test]
fn slice_rails_run_the_full_width() {
    let slice = catalogue::build("tiq_slice32").unwrap();
    let width = slice.bbox().width();
    for rail in ["vdd", "vss"] {
        let pin = slice.pins.iter().find(|p| p.port == rail).unwrap();
        assert_eq!((pin.layer, pin.rect.x0, pin.rect.x1), (Layer::Metal1, 0, width), "{rail}");
    }
}

fn gds_bytes(cell: &Arc<Cell>) -> Vec<u8> {
    let mut bytes = Vec::new();
    gds::library(cell).unwrap().write(&mut bytes).unwrap();
    bytes
}

#[test]
fn slice_connections_in_any_order_give_the_same_views() {
    let slice = catalogue::build("tiq_slice32").unwrap();

    // place every instance again with its connections reversed
    let mut shuffled = Cell { instances: Vec::new(), ..(*slice).clone() };
    for instance in &slice.instances {
        let ports = instance.cell.port_names();
        let mut connections: Vec<(&str, &str)> =
            ports.iter().copied().zip(instance.nets.iter().map(String::as_str)).collect();
        connections.reverse();
        shuffled.place(&instance.name, instance.cell.clone(), instance.transform, &connections).unwrap();
    }
    let shuffled = Arc::new(shuffled);
    eprintln!("slice: {} instances placed in reversed port order", shuffled.instances.len());

    // compare the views
    assert_eq!(spice::netlist(&shuffled), spice::netlist(&slice));
    let (normal, reordered) = (gds_bytes(&slice), gds_bytes(&shuffled));
    assert!(!normal.is_empty());
    assert!(normal == reordered, "GDS differs after reordering the connections");
}
