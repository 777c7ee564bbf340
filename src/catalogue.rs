//! Cells built by `ketiq gen`

use std::path::Path;
use std::sync::Arc;

use crate::cell::{Cell, Direction, PortUse};
use crate::error::{Error, Result};
use crate::geom::{Rect, Transform};
use crate::prim::row::{Row, HEIGHT};
use crate::prim::{column, guard_ring, Column, ColumnRow, GuardRing, Line, Mirror, Mos, RingKind, Strap, Switch, SwitchPair};
use crate::tech::sg13g2::{rules::{MN_E, VN_A, VN_B}, Flavour, Layer};
use crate::tiq::{bank, floorplan};
use crate::tiq::decoder::Decoder;
use crate::tiq::design::{self, DesignPoint};
use crate::tiq::sizing::{microvolts, parse_table, SliceSize};
use crate::tiq::slice::{SliceDesign, SliceNames};

/// The committed sizing table, relative to the repository root.
pub const SIZING_PATH: &str = "data/tiq_sizing.csv";

/// Slices that the catalogue builds and signs off: both ends of the range and its middle.
pub const SLICES: [usize; 3] = [1, 32, 63];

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

/// Multi-finger switch sizes: a transmission gate of 2 um fingers against a 1 um nmos.
pub const FINGERED_PAIRS: [(&str, u32); 2] = [("sw_gate_pair_f2", 2), ("sw_gate_pair_f3", 3)];

fn fingered_pair(fingers: u32) -> Result<SwitchPair> {
    let w = 2000 * fingers as i64;
    SwitchPair::new(
        Switch::Gate {
            nmos: Mos::new(Flavour::HvNmos, w, 450, fingers)?,
            pmos: Mos::new(Flavour::HvPmos, w, 450, fingers)?,
        },
        Switch::Single(Mos::new(Flavour::HvNmos, 1000, 450, 1)?),
    )
}

/// A p-tap ring on vss around the lone 2 um by 1 um nmos, whose body it ties.
pub const RING_DEMO: &str = "ring_p_demo";
const DEMO_RING_WIDTH: i64 = 500;

fn ring_demo(name: &str) -> Result<Cell> {
    let device = mos(Flavour::HvNmos, 2000, 1000, 1)?;
    let device = Arc::new(device.cell(&device.default_name())?);
    let mut cell = Cell::new(name);
    cell.port("d", Direction::Inout, PortUse::Signal);
    cell.port("g", Direction::Input, PortUse::Signal);
    cell.port("s", Direction::Inout, PortUse::Signal);
    cell.port("vss", Direction::Inout, PortUse::Ground);
    let connections = [("d", "d"), ("g", "g"), ("s", "s"), ("b", "vss")];
    cell.place("device", device.clone(), Transform::default(), &connections)?;

    // ring the device
    let ring = GuardRing::around(RingKind::PTap, cell.bbox(), DEMO_RING_WIDTH)?;
    let geometry = ring.draw(&mut cell, "vss")?;

    // join the body tie to the ring's bottom side
    let pin = |port: &str| {
        device.pins.iter().find(|p| p.port == port).map(|p| p.rect).ok_or_else(|| {
            Error::Design(format!("{} has no pin {port}", device.name))
        })
    };
    let tie = pin("b")?;
    let bottom = geometry.metal[0];
    cell.wire(Layer::Metal1, Rect::new(tie.x0, bottom.y0, tie.x1, tie.y1), "vss");

    // label every port
    for port in ["d", "g", "s"] {
        cell.pin(port, Layer::Metal1, pin(port)?);
    }
    cell.pin("vss", Layer::Metal1, bottom);
    cell.normalise();
    Ok(cell)
}

/// 1:4 mirrors for 10 uA. Units 4 um long hold the ratio within 1.5 % with the output 1 V off
/// the diode's voltage at every corner. The pmos unit is twice as wide, so its gate drive stays
/// near the nmos one.
pub const MIRRORS: [(&str, Flavour, i64); 2] = [("mirror_n1x4", Flavour::HvNmos, 4000), ("mirror_p1x4", Flavour::HvPmos, 8000)];

fn mirror(flavour: Flavour, w: i64) -> Result<Mirror> {
    Mirror::new(flavour, w, 4000, 2, 1, 4)
}

/// The column of every slice of the sizing table.
pub const COLUMN: &str = "tiq_column";

/// Width of the vin line, which holds the bus under 10 ohm from the middle of the column to
/// either end at the kit's highest Metal4 and via resistance.
pub const VIN_LINE: i64 = 4200;
/// Width of a group line.
pub const GROUP_LINE: i64 = 300;
/// Left edge of the vin line, just right of the selector.
pub const FIRST_LINE: i64 = 6000;
/// Space between the Metal3 stubs of different buses.
pub const BUS_SPACE: i64 = 500;
/// Width of each supply strap.
pub const STRAP: i64 = 1000;
/// Distance from the widest slice to the outputs' ends.
pub const COLUMN_MARGIN: i64 = 500;

/// The bank, whose schematic and layout are written by `ketiq gen` beside the catalogue.
pub const BANK: &str = "tiq_bank";

/// The column inside a p-tap guard ring to vss.
pub const COLUMN_RING: &str = "tiq_column_ring";
/// Width of the ring's Activ: one row of contacts, since the ring meets every vss rail by metal.
pub const RING_WIDTH: i64 = guard_ring::MIN_WIDTH;

/// A design point with its sizing table.
#[derive(Clone, Debug)]
pub struct Catalogue {
    pub design: DesignPoint,
    pub sizing: Vec<SliceSize>,
}

impl Catalogue {
    /// Reads the committed files from the working folder, which must be the repository root.
    pub fn committed() -> Result<Catalogue> {
        Catalogue::from_files(Path::new(design::COMMITTED_PATH), Path::new(SIZING_PATH))
    }

    pub fn from_files(design: &Path, sizing: &Path) -> Result<Catalogue> {
        let design = DesignPoint::read(design)?;
        let text = std::fs::read_to_string(sizing).map_err(|e| Error::Io(format!("{}: {e}", sizing.display())))?;
        let sizing = parse_table(&text, &design).map_err(|e| e.within_file(&sizing.display().to_string()))?;
        Ok(Catalogue { design, sizing })
    }

    /// Names of every cell in the catalogue, in build order.
    pub fn names(&self) -> Vec<String> {
        names()
    }

    pub fn size(&self, k: usize) -> Result<&SliceSize> {
        self.sizing
            .iter()
            .find(|s| s.k == k)
            .ok_or_else(|| Error::Design(format!("the sizing table holds no slice k = {k}")))
    }

    fn slice_design(&self, k: usize) -> Result<SliceDesign> {
        let size = self.size(k)?;
        self.design.slice(size.wn, size.fingers_n, size.wp, size.fingers_p)
    }

    pub fn slice(&self, k: usize) -> Result<Cell> {
        self.slice_design(k)?.cell(&SliceNames::for_slice(k), &Row::default())
    }

    pub fn build(&self, name: &str) -> Result<Arc<Cell>> {
        let row = Row::default();
        for device in lone_devices()? {
            if device.default_name() == name {
                return Ok(Arc::new(device.cell(name)?));
            }
        }
        if let Some((_, flavour, w)) = MIRRORS.iter().find(|(mirror, _, _)| *mirror == name) {
            return Ok(Arc::new(mirror(*flavour, *w)?.cell(name)?));
        }
        let fingered = FINGERED_PAIRS.iter().find(|(pair, _)| *pair == name);
        let numbered = |prefix: &str| name.strip_prefix(prefix).and_then(|k| k.parse::<usize>().ok()).filter(|k| k.to_string() == name[prefix.len()..]);
        let cell = match name {
            "tiq_booster" => self.design.booster.cell(name, &row)?,
            "tiq_selector" => self.design.selector.cell(name, &row)?,
            "sw_gate_pair" => gate_pair()?.cell(name, &row)?,
            _ if fingered.is_some() => fingered_pair(fingered.unwrap().1)?.cell(name, &row)?,
            "tiq_decoder" => Decoder::default().cell(name, &row)?,
            RING_DEMO => ring_demo(name)?,
            _ if numbered("tiq_slice").is_some() => self.slice(numbered("tiq_slice").unwrap())?,
            _ if numbered("tiq_comp").is_some() => self.slice_design(numbered("tiq_comp").unwrap())?.comparator.cell(name, &row)?,
            COLUMN => self.column()?.cell(name)?,
            COLUMN_RING => column::ringed(name, self.build(COLUMN)?, RingKind::PTap, RING_WIDTH, "vss")?,
            _ => return Err(Error::Design(format!("no cell named {name} in the catalogue (ketiq list names them)"))),
        };
        Ok(Arc::new(cell))
    }

    /// The slices of the sizing table in one column, each on its group's lines. The lines start
    /// right of the selectors and the straps follow them.
    pub fn column(&self) -> Result<Column> {
        let rows = (1..=crate::tiq::design::COUNT)
            .map(|k| Ok(ColumnRow { name: format!("s{k}"), cell: Arc::new(self.slice(k)?), nets: bank::slice_nets(k) }))
            .collect::<Result<Vec<_>>>()?;
        let mut lines = vec![Line { net: "vin".into(), width: VIN_LINE, spread: VN_A + VN_B }];
        for (sel, selb) in bank::LINES {
            lines.push(Line { net: sel.into(), width: GROUP_LINE, spread: 0 });
            lines.push(Line { net: selb.into(), width: GROUP_LINE, spread: 0 });
        }
        let mut column = Column {
            pitch: HEIGHT,
            buses: ["vin", "sel", "selb"].map(String::from).to_vec(),
            output: "t".into(),
            rails: ["vss".into(), "vdd".into()],
            lines,
            first_line: FIRST_LINE,
            bus_space: BUS_SPACE,
            straps: Vec::new(),
            margin: COLUMN_MARGIN,
            rows,
        };
        let vdd = column.lines_end() + MN_E;
        let vss = vdd + STRAP + MN_E;
        column.straps = vec![
            Strap { net: "vdd".into(), x0: vdd, x1: vdd + STRAP },
            Strap { net: "vss".into(), x0: vss, x1: vss + STRAP },
        ];
        Ok(column)
    }

    /// The whole bank as a schematic, from every row of the sizing table. It has no layout
    /// yet, so it is written as a netlist only.
    pub fn bank(&self) -> Result<Arc<Cell>> {
        let decoder = self.build("tiq_decoder")?;
        let slices = (1..=crate::tiq::design::COUNT).map(|k| self.slice(k).map(Arc::new)).collect::<Result<Vec<_>>>()?;
        Ok(Arc::new(bank::schematic("tiq_bank", decoder, &slices)?))
    }

    /// The whole bank laid out: the column in its ring, the decoder below, and the straps.
    pub fn bank_layout(&self) -> Result<Arc<Cell>> {
        let layout = floorplan::bank_layout(BANK, self.build(COLUMN_RING)?, self.build("tiq_decoder")?)?;
        Ok(Arc::new(layout))
    }

    /// The range that the bank's testbenches read.
    pub fn range_include(&self) -> String {
        format!(
            "* Range of the design point: generated by ketiq gen from data/design_point.toml; do not edit\n\
             .param v_lo={:.6} v_hi={:.6}\n",
            self.design.v_lo, self.design.v_hi
        )
    }

    /// The include that the slice threshold testbench reads: the target and the sized
    /// threshold of every signed-off slice.
    pub fn targets_include(&self) -> Result<String> {
        let mut out = String::from(
            "* Targets and sized thresholds of the signed-off slices: generated by ketiq gen from\n\
             * data/design_point.toml and data/tiq_sizing.csv; do not edit\n",
        );
        for k in SLICES {
            let size = self.size(k)?;
            out.push_str(&format!(".param target{k}={:.6} sized{k}={:.6}\n", microvolts(size.target), microvolts(size.vt)));
        }
        Ok(out)
    }
}

/// Names of every cell in the catalogue, in build order. They do not depend on the design point
/// or the sizing table.
pub fn names() -> Vec<String> {
    let mut names: Vec<String> = lone_devices().expect("catalogue sizes are legal").iter().map(Mos::default_name).collect();
    names.extend(["tiq_booster", "tiq_selector", "sw_gate_pair"].map(String::from));
    names.extend(FINGERED_PAIRS.iter().map(|(name, _)| name.to_string()));
    names.extend(MIRRORS.iter().map(|(name, _, _)| name.to_string()));
    names.push("tiq_decoder".into());
    names.extend(SLICES.iter().map(|k| SliceNames::for_slice(*k).slice));
    names.push(RING_DEMO.into());
    names.extend([COLUMN, COLUMN_RING].map(String::from));
    names
}

/// Builds a cell of the committed catalogue.
pub fn build(name: &str) -> Result<Arc<Cell>> {
    Catalogue::committed()?.build(name)
}
