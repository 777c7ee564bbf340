//! Cells built by `ketiq gen`

use std::sync::Arc;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::prim::row::Row;
use crate::prim::{Mos, Switch, SwitchPair};
use crate::tech::sg13g2::Flavour;
use crate::tiq::slice::{mid_slice, SliceNames};

fn mos(flavour: Flavour, w: i64, l: i64, fingers: u32) -> Result<Mos> {
    Ok(Mos::new(flavour, w, l, fingers)?.with_tie())
}

fn lone_devices() -> Result<Vec<Mos>> {
    Ok(vec![
        mos(Flavour::HvNmos, 2000, 1000, 1)?,
        mos(Flavour::HvNmos, 4400, 450, 2)?,
        mos(Flavour::HvPmos, 3000, 1000, 1)?,
        mos(Flavour::HvPmos, 6000, 400, 3)?,
    ])
}

/// Two transmission gates of different sizes on one common node.
fn gate_pair() -> Result<SwitchPair> {
    SwitchPair::new(
        Switch::Gate {
            nmos: Mos::new(Flavour::HvNmos, 1500, 450, 1)?,
            pmos: Mos::new(Flavour::HvPmos, 2000, 450, 1)?,
        },
        Switch::Gate {
            nmos: Mos::new(Flavour::HvNmos, 800, 600, 1)?,
            pmos: Mos::new(Flavour::HvPmos, 1200, 600, 1)?,
        },
    )
}

/// Names of every cell in the catalogue, in build order.
pub fn names() -> Vec<String> {
    let mut names: Vec<String> = lone_devices()
        .expect("catalogue sizes are legal")
        .iter()
        .map(Mos::default_name)
        .collect();
    let slice = SliceNames::default();
    names.extend([slice.booster, slice.comparator, slice.selector, "sw_gate_pair".into(), slice.slice]);
    names
}

pub fn build(name: &str) -> Result<Arc<Cell>> {
    let row = Row::default();
    let design = mid_slice();
    let slice = SliceNames::default();
    for device in lone_devices()? {
        if device.default_name() == name {
            return Ok(Arc::new(device.cell(name)?));
        }
    }
    let cell = match name {
        n if n == slice.booster => design.booster.cell(n, &row)?,
        n if n == slice.comparator => design.comparator.cell(n, &row)?,
        n if n == slice.selector => design.selector.cell(n, &row)?,
        "sw_gate_pair" => gate_pair()?.cell(name, &row)?,
        n if n == slice.slice => design.cell(&slice, &row)?,
        _ => return Err(Error::Design(format!("no cell named {name} in the catalogue (ketiq list names them)"))),
    };
    Ok(Arc::new(cell))
}
