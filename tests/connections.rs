// Named connections of an instance

use ketiq::catalogue;
use ketiq::cell::Cell;
use ketiq::geom::Transform;
use ketiq::Error;

const SELECTOR: [(&str, &str); 8] = [
    ("in_a", "vin"),
    ("in_b", "vss"),
    ("common", "g"),
    ("on_a", "sel"),
    ("off_a", "selb"),
    ("on_b", "selb"),
    ("vdd", "vdd"),
    ("vss", "vss"),
];

/// Places the committed selector as `sel` in a fresh parent and returns the error text.
fn refused(connections: &[(&str, &str)]) -> String {
    let selector = catalogue::build("tiq_selector").unwrap();
    let mut parent = Cell::new("tiq_slice32");
    let error = parent.place("sel", selector, Transform::default(), connections).unwrap_err();
    assert!(parent.instances.is_empty(), "a refused instance was placed");
    match error {
        Error::Design(text) => {
            eprintln!("refused: {text}");
            text
        }
        other => panic!("expected a design error, got {other}"),
    }
}

#[test]
fn any_order_stores_nets_in_port_order() {
    let booster = catalogue::build("tiq_booster").unwrap();
    let mut parent = Cell::new("chain");
    let connections = [("vss", "vss"), ("out", "b1"), ("vdd", "vdd"), ("in", "a")];
    parent.place("boost1", booster, Transform::default(), &connections).unwrap();
    assert_eq!(parent.instances[0].nets, ["a", "b1", "vdd", "vss"]);
}

#[test]
fn misspelled_port_is_refused() {
    let mut connections = SELECTOR;
    connections[3].0 = "on_c";
    assert_eq!(refused(&connections), "tiq_slice32: instance sel of tiq_selector: no port 'on_c'");
}

#[test]
fn missing_port_is_refused() {
    assert_eq!(refused(&SELECTOR[..6]), "tiq_slice32: instance sel of tiq_selector: port 'vdd' is not connected");
}

#[test]
fn doubled_port_is_refused() {
    let mut connections = SELECTOR.to_vec();
    connections.push(("common", "vin"));
    assert_eq!(refused(&connections), "tiq_slice32: instance sel of tiq_selector: port 'common' is connected twice");
}
