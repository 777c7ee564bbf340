//! Comparator slice

use std::sync::Arc;

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect, Transform};
use crate::prim::row::Row;
use crate::prim::{Inverter, Switch, SwitchPair};
use crate::tech::sg13g2::{rules::*, Flavour, Layer};
use crate::units::Nm;

/// One slice: the mode selector, the comparator inverter and an odd chain of boosters.
#[derive(Clone, Debug, PartialEq)]
pub struct SliceDesign {
    pub selector: SwitchPair,
    pub comparator: Inverter,
    pub booster: Inverter,
    pub boosters: usize,
}

/// Names of the cells a slice is built from.
#[derive(Clone, Debug, PartialEq)]
pub struct SliceNames {
    pub slice: String,
    pub selector: String,
    pub comparator: String,
    pub booster: String,
}

impl SliceNames {
    /// Names of slice k; the selector and booster are one cell in every slice.
    pub fn for_slice(k: usize) -> SliceNames {
        SliceNames {
            slice: format!("tiq_slice{k}"),
            selector: "tiq_selector".into(),
            comparator: format!("tiq_comp{k}"),
            booster: "tiq_booster".into(),
        }
    }
}

/// Finds a child's pin, in the parent's coordinates.
fn child_pin(cell: &Cell, transform: &Transform, port: &str) -> Result<Rect> {
    cell.pins
        .iter()
        .find(|p| p.port == port)
        .map(|p| transform.rect(&p.rect))
        .ok_or_else(|| Error::Design(format!("{} has no pin {port}", cell.name)))
}

impl SliceDesign {
    pub fn validate(&self, row: &Row) -> Result<()> {
        if self.boosters.is_multiple_of(2) {
            return Err(Error::rule(
                "boosters",
                "odd chain",
                "the booster count must be odd so that t rises with vin",
            ));
        }
        match (self.selector.a, self.selector.b) {
            (Switch::Gate { .. }, Switch::Single(s2)) if s2.flavour == Flavour::HvNmos => {}
            _ => {
                return Err(Error::rule(
                    "selector",
                    "mode selector",
                    "S1 must be a transmission gate and S2 a single nmos",
                ))
            }
        }
        self.selector.validate(row).map_err(|e| e.within("selector"))?;
        self.comparator.validate(row).map_err(|e| e.within("comparator"))?;
        self.booster.validate(row).map_err(|e| e.within("booster"))?;
        Ok(())
    }

    /// Builds the slice, with ports vin sel selb t vdd vss.
    pub fn cell(&self, names: &SliceNames, row: &Row) -> Result<Cell> {
        self.validate(row)?;
        let selector = Arc::new(self.selector.cell(&names.selector, row)?);
        let comparator = Arc::new(self.comparator.cell(&names.comparator, row)?);
        let booster = Arc::new(self.booster.cell(&names.booster, row)?);

        let mut cell = Cell::new(&names.slice);
        cell.port("vin", Direction::Input, PortUse::Signal);
        cell.port("sel", Direction::Input, PortUse::Signal);
        cell.port("selb", Direction::Input, PortUse::Signal);
        cell.port("t", Direction::Output, PortUse::Signal);
        cell.port("vdd", Direction::Inout, PortUse::Power);
        cell.port("vss", Direction::Inout, PortUse::Ground);

        // cells abut left to right
        let mut x = 0;
        let at = |x: Nm| Transform::translate(x, 0);
        let selector_at = at(x);
        let selector_nets = [
            ("in_a", "vin"),
            ("in_b", "vss"),
            ("common", "g"),
            ("on_a", "sel"),
            ("off_a", "selb"),
            ("on_b", "selb"),
            ("vdd", "vdd"),
            ("vss", "vss"),
        ];
        cell.place("sel", selector.clone(), selector_at, &selector_nets)?;
        x += selector.bbox().width();
        let comparator_at = at(x);
        let comparator_nets = [("in", "g"), ("out", "a"), ("vdd", "vdd"), ("vss", "vss")];
        cell.place("comp", comparator.clone(), comparator_at, &comparator_nets)?;
        x += comparator.bbox().width();
        let mut stages = vec![(comparator.clone(), comparator_at)];
        let mut previous = "a".to_string();
        for i in 1..=self.boosters {
            let next = if i == self.boosters { "t".to_string() } else { format!("b{i}") };
            let transform = at(x);
            let booster_nets = [("in", previous.as_str()), ("out", next.as_str()), ("vdd", "vdd"), ("vss", "vss")];
            cell.place(&format!("boost{i}"), booster.clone(), transform, &booster_nets)?;
            stages.push((booster.clone(), transform));
            x += booster.bbox().width();
            previous = next;
        }
        let width = x;

        // selector common to the comparator input, each output to the next input
        let mut driver = child_pin(&selector, &selector_at, "common")?;
        let mut net = "g".to_string();
        for (index, (stage, transform)) in stages.iter().enumerate() {
            let input = child_pin(stage, transform, "in")?;
            cell.wire(Layer::Metal1, Rect::new(driver.x1 - 10, driver.y0, input.x0 + 10, driver.y1), &net);
            driver = child_pin(stage, transform, "out")?;
            net = if index + 1 == stages.len() {
                "t".into()
            } else if index == 0 {
                "a".into()
            } else {
                format!("b{index}")
            };
        }

        // S2's input down to the vss rail
        let s2_input = child_pin(&selector, &selector_at, "in_b")?;
        cell.wire(Layer::Metal1, Rect::new(s2_input.x0, 0, s2_input.x1, s2_input.y0 + 10), "vss");

        // selb on Metal2 from S1's pmos gate to S2's gate
        let off_a = child_pin(&selector, &selector_at, "off_a")?;
        let on_b = child_pin(&selector, &selector_at, "on_b")?;
        let via = |c: Point| Rect::centred(c, V1_A, V1_A);
        let landing = V1_A + 2 * V1_C1;
        let (p, q) = (off_a.centre(), on_b.centre());
        cell.rect(Layer::Via1, via(p), Some("selb"));
        cell.rect(Layer::Via1, via(q), Some("selb"));
        cell.wire(Layer::Metal2, Rect::centred(p, landing, landing), "selb");
        cell.wire(Layer::Metal2, Rect::centred(q, landing, landing), "selb");
        cell.wire(Layer::Metal2, Rect::new(q.x - landing / 2, q.y, q.x + landing / 2, p.y + landing / 2), "selb");
        cell.wire(Layer::Metal2, Rect::new(p.x, p.y - landing / 2, q.x + landing / 2, p.y + landing / 2), "selb");

        // ports on metal in this cell
        cell.pin("vin", Layer::Metal1, child_pin(&selector, &selector_at, "in_a")?);
        cell.pin("sel", Layer::Metal1, child_pin(&selector, &selector_at, "on_a")?);
        cell.pin("selb", Layer::Metal1, off_a);
        let (last, last_at) = stages.last().unwrap();
        cell.pin("t", Layer::Metal1, child_pin(last, last_at, "out")?);
        row.pin_rails(&mut cell, width);
        Ok(cell)
    }
}
