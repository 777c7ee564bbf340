//! Interdigitated current mirror

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Point, Rect};
use crate::prim::mos::{Mos, BAR, BAR_GAP, END, INNER, MAX_FINGERS, MIN_FINGER, STRIP};
use crate::prim::tap::{contact_row, draw_tap, substrate_implant};
use crate::tech::sg13g2::{rules::*, Flavour, Layer};
use crate::units::Nm;

/// Dummy gates at each end that the library draws at most.
pub const MAX_DUMMIES: u32 = 4;

/// Metal2 bus of the output, wide enough to enclose Via1 by its end rule on every side.
const OUT_BUS: Nm = V1_A + 2 * MN_C1;

/// Which device a unit belongs to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Diode,
    Output,
}

/// A mirror of `diode_units : output_units` equal units in one Activ, with `dummies` dummy
/// gates at each end. Ports: in (diode drain and every gate), out, and the rail (vss for an
/// nmos mirror, vdd for a pmos one), which also takes the sources, the body and the dummies.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mirror {
    /// One unit: flavour, total width over its fingers, length and fingers.
    pub unit: Mos,
    pub diode_units: u32,
    pub output_units: u32,
    pub dummies: u32,
}

impl Mirror {
    pub fn new(flavour: Flavour, w: Nm, l: Nm, fingers: u32, diode_units: u32, output_units: u32) -> Result<Mirror> {
        let unit = Mos::new(flavour, w, l, fingers).map_err(|e| e.within("unit"))?;
        let mirror = Mirror { unit, diode_units, output_units, dummies: 1 };
        mirror.validate()?;
        Ok(mirror)
    }

    pub fn with_dummies(mut self, dummies: u32) -> Result<Mirror> {
        self.dummies = dummies;
        self.validate()?;
        Ok(self)
    }

    pub fn flavour(&self) -> Flavour {
        self.unit.flavour
    }

    pub fn rail(&self) -> &'static str {
        if self.flavour().is_pmos() {
            "vdd"
        } else {
            "vss"
        }
    }

    pub fn validate(&self) -> Result<()> {
        self.unit.validate().map_err(|e| e.within("unit"))?;
        for (name, count) in [("diode_units", self.diode_units), ("output_units", self.output_units)] {
            if count == 0 {
                return Err(Error::rule(
                    name,
                    "whole ratio",
                    "a mirror needs at least one diode unit and one output unit",
                ));
            }
        }
        if !(1..=MAX_DUMMIES).contains(&self.dummies) {
            return Err(Error::rule(
                "dummies",
                "dummy gates",
                format!("each end carries 1 to {MAX_DUMMIES} dummy gates, not {}", self.dummies),
            ));
        }
        if self.gates() > MAX_FINGERS as u64 {
            return Err(Error::rule(
                "ratio",
                "library range",
                format!("{} gates in one Activ is beyond the {MAX_FINGERS} that the library draws", self.gates()),
            ));
        }

        // An odd unit ends in a drain column, so it shares that column with a unit of its own
        // device and the pair stands in the order as one block.
        let (diode, output) = if self.unit.fingers % 2 == 1 {
            if self.diode_units % 2 == 1 || self.output_units % 2 == 1 {
                return Err(Error::rule(
                    "unit.fingers",
                    "shared drain",
                    format!(
                        "a unit of {} fingers ends in a drain column, which only a unit of its own device can \
                         share, so both unit counts of {}:{} must be even; use an even finger count",
                        self.unit.fingers, self.diode_units, self.output_units
                    ),
                ));
            }
            (self.diode_units / 2, self.output_units / 2)
        } else {
            (self.diode_units, self.output_units)
        };
        if diode % 2 == 1 && output % 2 == 1 {
            return Err(Error::rule(
                "ratio",
                "symmetric order",
                format!(
                    "{}:{} gives an odd count of blocks on both sides, so no order reads the same from both \
                     ends; double both counts",
                    self.diode_units, self.output_units
                ),
            ));
        }
        Ok(())
    }

    fn gates(&self) -> u64 {
        let units = self.diode_units as u64 + self.output_units as u64;
        2 * self.dummies as u64 + units * self.unit.fingers as u64
    }

    /// Units left to right: a palindrome with the diode units gathered at the centre.
    pub fn order(&self) -> Vec<Role> {
        let block = if self.unit.fingers % 2 == 1 { 2 } else { 1 };
        let (diode, output) = (self.diode_units / block, self.output_units / block);
        let half = (diode + output) / 2;
        let half_diode = diode / 2;
        let mut left: Vec<Role> = (0..half)
            .map(|i| if i >= half - half_diode { Role::Diode } else { Role::Output })
            .collect();
        let mut blocks = left.clone();
        if (diode + output) % 2 == 1 {
            blocks.push(if diode % 2 == 1 { Role::Diode } else { Role::Output });
        }
        left.reverse();
        blocks.extend(left);
        blocks.into_iter().flat_map(|role| std::iter::repeat_n(role, block as usize)).collect()
    }

    /// Order as letters, D for a diode unit and O for an output unit (O O D O O).
    pub fn order_text(&self) -> String {
        let letters: Vec<&str> = self.order().iter().map(|r| if *r == Role::Diode { "D" } else { "O" }).collect();
        letters.join(" ")
    }

    /// Draws the mirror as a cell of its own, with its tie below the Activ.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        self.validate()?;
        let rail = self.rail();
        let mut cell = Cell::new(name);
        cell.port("in", Direction::Inout, PortUse::Signal);
        cell.port("out", Direction::Inout, PortUse::Signal);
        let usage = if self.flavour().is_pmos() { PortUse::Power } else { PortUse::Ground };
        cell.port(rail, Direction::Inout, usage);

        let order = self.order();
        let fingers = self.unit.fingers as usize;
        let dummies = self.dummies as usize;
        let gates = self.gates() as usize;
        let l = self.unit.l;
        let finger_width = self.unit.finger_width();
        let activ = Rect::new(0, 0, 2 * END + gates as Nm * l + (gates as Nm - 1) * INNER, finger_width);
        cell.rect(Layer::Activ, activ, None);

        // name each gate's unit and each column's net
        let unit_of = |gate: usize| (gate >= dummies && gate < gates - dummies).then(|| (gate - dummies) / fingers);
        let column_net = |column: usize| -> &str {
            if column <= dummies || column >= gates - dummies || (column - dummies).is_multiple_of(2) {
                return rail;
            }
            match order[(column - dummies - 1) / fingers] {
                Role::Diode => "in",
                Role::Output => "out",
            }
        };
        let gate_x: Vec<Nm> = (0..gates as Nm).map(|i| activ.x0 + END + i * (l + INNER)).collect();
        let column_x: Vec<Nm> = std::iter::once(activ.x0 + CNT_C).chain(gate_x.iter().map(|&x| x + l + CNT_F)).collect();

        // place the gate bar above the Activ and the dummy contacts below it
        let first_unit = gate_x[dummies];
        let last_unit = gate_x[gates - dummies - 1] + l;
        let bar = Rect::new(first_unit, activ.y1 + BAR_GAP, last_unit, activ.y1 + BAR_GAP + BAR);
        cell.rect(Layer::GatPoly, bar, Some("in"));
        let dummy_pad_y0 = activ.y0 - BAR_GAP - BAR;
        let rail_bus = Rect::new(
            column_x[0] - M1_C1,
            dummy_pad_y0 + CNT_D - M1_C1,
            column_x[gates] + CNT_A + M1_C1,
            dummy_pad_y0 + CNT_D + CNT_A + M1_C1,
        );

        // draw the gates and record each unit's device line at its first gate
        for (gate, &x) in gate_x.iter().enumerate() {
            match unit_of(gate) {
                Some(unit) => {
                    cell.rect(Layer::GatPoly, Rect::new(x, activ.y0 - GAT_C, x + l, bar.y1), Some("in"));
                    if (gate - dummies).is_multiple_of(fingers) {
                        let drain = if order[unit] == Role::Diode { "in" } else { "out" };
                        cell.device(self.flavour(), [drain, "in", rail, rail], self.unit.w, l, self.unit.fingers);
                    }
                }
                None => {
                    cell.rect(Layer::GatPoly, Rect::new(x, dummy_pad_y0, x + l, activ.y1 + GAT_C), Some(rail));
                    let contact_x = x + (l - CNT_A) / 2 / GRID * GRID;
                    let contact_y = dummy_pad_y0 + CNT_D;
                    cell.rect(Layer::Cont, Rect::new(contact_x, contact_y, contact_x + CNT_A, contact_y + CNT_A), Some(rail));
                    cell.device(self.flavour(), [rail, rail, rail, rail], finger_width, l, 1);
                }
            }
        }

        // contact each column and strap it with Metal1
        let rows = contact_row(activ.y0, activ.y1);
        let out_top = bar.y1 + OUT_BUS;
        let in_bus = Rect::new(rail_bus.x0, out_top + M1_B, rail_bus.x1, out_top + M1_B + STRIP);
        let out_bus_y = (out_top - OUT_BUS, out_top);
        let mut out_columns = Vec::new();
        for (column, &x) in column_x.iter().enumerate() {
            let net = column_net(column);
            for &y in &rows {
                cell.rect(Layer::Cont, Rect::new(x, y, x + CNT_A, y + CNT_A), Some(net));
            }
            let low = rows[0] - M1_C1;
            let high = rows[rows.len() - 1] + CNT_A + M1_C1;
            let (x0, x1) = (x - M1_C1, x + CNT_A + M1_C1);
            match net {
                "in" => {
                    // join the diode drain to the gate bar and the in bus
                    let contact_y = bar.y0 + CNT_D;
                    cell.rect(Layer::Cont, Rect::new(x, contact_y, x + CNT_A, contact_y + CNT_A), Some("in"));
                    cell.wire(Layer::Metal1, Rect::new(x0, low, x1, in_bus.y1), "in");
                }
                "out" => {
                    cell.wire(Layer::Metal1, Rect::new(x0, low, x1, out_top), "out");
                    let centre = Point::new(x + CNT_A / 2, out_top - OUT_BUS / 2);
                    cell.rect(Layer::Via1, Rect::centred(centre, V1_A, V1_A), Some("out"));
                    out_columns.push(centre.x);
                }
                _ => cell.wire(Layer::Metal1, Rect::new(x0, rail_bus.y0, x1, high), rail),
            }
        }
        let out_bus = Rect::new(
            out_columns[0] - OUT_BUS / 2,
            out_bus_y.0,
            out_columns[out_columns.len() - 1] + OUT_BUS / 2,
            out_bus_y.1,
        );
        cell.wire(Layer::Metal2, out_bus, "out");
        cell.wire(Layer::Metal1, in_bus, "in");

        // cover the devices with oxide and implant
        cell.rect(Layer::ThickGateOx, activ.grow(TGO_C), None);
        if self.flavour().is_pmos() {
            cell.rect(Layer::PSD, activ.grow(PSD_I1), None);
        }

        // tie the body below and join it to the rail bus
        let tie_top = activ.y0 - TGO_C - TGO_B;
        let tie = Rect::new(activ.x0, tie_top - MIN_FINGER, activ.x1, tie_top);
        let tie_metal = draw_tap(&mut cell, tie, rail, 0);
        if self.flavour().is_pmos() {
            cell.rect(Layer::NWell, activ.grow(NW_C1).union(&tie.grow(NW_E)), Some(rail));
        } else {
            cell.rect(Layer::PSD, substrate_implant(tie), None);
        }
        let rail_metal = rail_bus.union(&tie_metal);
        cell.wire(Layer::Metal1, rail_metal, rail);

        cell.pin("in", Layer::Metal1, in_bus);
        cell.pin("out", Layer::Metal2, out_bus);
        cell.pin(rail, Layer::Metal1, tie_metal);
        cell.normalise();
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rule_of(result: Result<Mirror>) -> (String, String) {
        match result {
            Err(Error::Rule { param, rule, .. }) => (param, rule),
            other => panic!("expected a rule error, got {other:?}"),
        }
    }

    fn order(fingers: u32, diode: u32, output: u32) -> String {
        let mirror = Mirror::new(Flavour::HvNmos, 2000 * fingers as Nm, 1000, fingers, diode, output).unwrap();
        let text = mirror.order_text();
        println!("order {diode}:{output}, {fingers} fingers: {text}");
        text
    }

    #[test]
    fn orders_read_the_same_from_both_ends() {
        assert_eq!(order(2, 1, 4), "O O D O O");
        assert_eq!(order(2, 4, 1), "D D O D D");
        assert_eq!(order(2, 1, 2), "O D O");
        assert_eq!(order(2, 2, 4), "O O D D O O");
        assert_eq!(order(2, 2, 3), "O D O D O");
        assert_eq!(order(1, 2, 4), "O O D D O O");
        assert_eq!(order(3, 4, 2), "D D O O D D");
        assert_eq!(order(1, 2, 8), "O O O O D D O O O O");
    }

    #[test]
    fn refuses_what_cannot_be_drawn() {
        let n = Flavour::HvNmos;
        let cases: [(&str, Result<Mirror>, (&str, &str)); 9] = [
            ("zero diode units", Mirror::new(n, 4000, 4000, 2, 0, 4), ("diode_units", "whole ratio")),
            ("zero output units", Mirror::new(n, 4000, 4000, 2, 1, 0), ("output_units", "whole ratio")),
            ("odd-finger unit in 1:4", Mirror::new(n, 3000, 4000, 1, 1, 4), ("unit.fingers", "shared drain")),
            ("odd-finger unit in 2:3", Mirror::new(n, 9000, 4000, 3, 2, 3), ("unit.fingers", "shared drain")),
            ("1:1 has no symmetric order", Mirror::new(n, 4000, 4000, 2, 1, 1), ("ratio", "symmetric order")),
            ("odd pairs of odd units", Mirror::new(n, 3000, 4000, 1, 2, 2), ("ratio", "symmetric order")),
            ("short nmos unit", Mirror::new(n, 4000, 445, 2, 1, 4), ("unit.l", "Gat.a3")),
            ("narrow finger", Mirror::new(n, 590, 4000, 2, 1, 4), ("unit.w", "Cnt.a, Cnt.c")),
            ("201 gates", Mirror::new(n, 2000, 1000, 1, 1, 198), ("ratio", "library range")),
        ];
        for (case, result, (param, rule)) in cases {
            println!("refuses {case}");
            assert_eq!(rule_of(result), (param.to_string(), rule.to_string()), "{case}");
        }
        assert!(Mirror::new(n, 4000, 1000, 2, 1, 98).is_ok());
        assert!(Mirror::new(n, 600, 4000, 2, 1, 4).is_ok());
        assert!(Mirror::new(n, 3000, 4000, 1, 2, 4).is_ok());
        let mirror = Mirror::new(n, 4000, 4000, 2, 1, 4).unwrap();
        assert_eq!(rule_of(mirror.with_dummies(0)), ("dummies".into(), "dummy gates".into()));
        assert_eq!(rule_of(mirror.with_dummies(MAX_DUMMIES + 1)), ("dummies".into(), "dummy gates".into()));
        assert!(mirror.with_dummies(MAX_DUMMIES).is_ok());
    }

    #[test]
    fn lvs_form_leaves_out_the_dummies_alone() {
        use crate::emit::spice::{subcircuit, tied_off, Form};
        let mut cell = Mirror::new(Flavour::HvNmos, 4000, 4000, 2, 1, 4).unwrap().cell("mirror").unwrap();
        cell.device(Flavour::HvNmos, ["out", "vss", "vss", "vss"], 2000, 4000, 1);
        let tied: Vec<bool> = cell.devices.iter().map(tied_off).collect();
        println!("tied off: {tied:?}");
        assert_eq!(tied, [true, false, false, false, false, false, true, false]);
        let count = |form| subcircuit(&cell, form).lines().filter(|l| l.contains("sg13_hv_nmos")).count();
        assert_eq!((count(Form::Simulation), count(Form::Lvs)), (8, 6));
    }

    #[test]
    fn device_lines_follow_the_drawn_units() {
        for (flavour, rail) in [(Flavour::HvNmos, "vss"), (Flavour::HvPmos, "vdd")] {
            let mirror = Mirror::new(flavour, 4000, 4000, 2, 1, 4).unwrap().with_dummies(2).unwrap();
            let cell = mirror.cell("mirror").unwrap();
            println!("devices of the {rail} mirror: {}", cell.devices.len());
            assert_eq!(cell.port_names(), ["in", "out", rail]);
            let drains: Vec<&str> = cell.devices.iter().map(|d| d.drain.as_str()).collect();
            assert_eq!(drains, [rail, rail, "out", "out", "in", "out", "out", rail, rail]);
            for device in &cell.devices {
                assert_eq!((device.body.as_str(), device.source.as_str()), (rail, rail));
                let dummy = device.drain == rail;
                assert_eq!(device.gate, if dummy { rail } else { "in" });
                assert_eq!((device.w, device.fingers), if dummy { (2000, 1) } else { (4000, 2) });
            }
            let gates = cell.shapes.iter().filter(|s| s.layer == Layer::GatPoly && s.rect.height() > 2000).count();
            assert_eq!(gates, 2 * 2 + 5 * 2);
        }
    }
}
