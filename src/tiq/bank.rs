//! Comparator bank schematic

use std::sync::Arc;

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::Transform;
use crate::tiq::decoder::{self, group_of};
use crate::tiq::design::COUNT;

/// True and complement line of each group, A to D.
pub const LINES: [(&str, &str); 4] = [("a", "ab"), ("b", "bb"), ("c", "cb"), ("d", "db")];

/// Ports in SPICE order: vin en r1 r0 t1 ... t63 vdd vss.
pub fn ports() -> Vec<String> {
    let mut names: Vec<String> = ["vin", "en", "r1", "r0"].map(String::from).to_vec();
    names.extend((1..=COUNT).map(|k| format!("t{k}")));
    names.extend(["vdd", "vss"].map(String::from));
    names
}

/// Direction and use of a bank port: the supplies, the outputs t1 to t63, and the inputs.
pub fn port_kind(port: &str) -> (Direction, PortUse) {
    match port {
        "vdd" => (Direction::Inout, PortUse::Power),
        "vss" => (Direction::Inout, PortUse::Ground),
        p if p.starts_with('t') => (Direction::Output, PortUse::Signal),
        _ => (Direction::Input, PortUse::Signal),
    }
}

/// The bank's net of each port of slice k: vin, its group's lines, its output and the supplies.
pub fn slice_nets(k: usize) -> Vec<(String, String)> {
    let (sel, selb) = LINES[group_of(k)];
    [("vin", "vin"), ("sel", sel), ("selb", selb), ("t", &format!("t{k}")), ("vdd", "vdd"), ("vss", "vss")]
        .iter()
        .map(|(port, net)| (port.to_string(), net.to_string()))
        .collect()
}

/// The bank as a schematic: the decoder and the 63 slices, each slice on its group's lines.
/// `slices` holds slice 1 to 63 in order.
pub fn schematic(name: &str, decoder: Arc<Cell>, slices: &[Arc<Cell>]) -> Result<Cell> {
    if slices.len() != COUNT {
        return Err(Error::Design(format!("{name}: {} slices given, the bank holds {COUNT}", slices.len())));
    }
    let mut cell = Cell::new(name);
    for port in ports() {
        let (direction, usage) = port_kind(&port);
        cell.port(&port, direction, usage);
    }

    // decoder ports keep their own names in the bank
    let decoder_nets: Vec<(&str, &str)> = decoder::PORTS.iter().map(|p| (*p, *p)).collect();
    cell.place("dec", decoder, Transform::default(), &decoder_nets)?;

    for (index, slice) in slices.iter().enumerate() {
        let k = index + 1;
        let nets = slice_nets(k);
        let connections: Vec<(&str, &str)> = nets.iter().map(|(port, net)| (port.as_str(), net.as_str())).collect();
        cell.place(&format!("s{k}"), slice.clone(), Transform::default(), &connections)?;
    }
    Ok(cell)
}
