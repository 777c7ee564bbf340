//! Cells built by `ketiq gen`

use std::path::Path;
use std::sync::Arc;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::prim::row::Row;
use crate::prim::{Mos, Switch, SwitchPair};
use crate::tech::sg13g2::Flavour;
use crate::tiq::bank;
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
        let fingered = FINGERED_PAIRS.iter().find(|(pair, _)| *pair == name);
        let numbered = |prefix: &str| name.strip_prefix(prefix).and_then(|k| k.parse::<usize>().ok()).filter(|k| k.to_string() == name[prefix.len()..]);
        let cell = match name {
            "tiq_booster" => self.design.booster.cell(name, &row)?,
            "tiq_selector" => self.design.selector.cell(name, &row)?,
            "sw_gate_pair" => gate_pair()?.cell(name, &row)?,
            _ if fingered.is_some() => fingered_pair(fingered.unwrap().1)?.cell(name, &row)?,
            "tiq_decoder" => Decoder::default().cell(name, &row)?,
            _ if numbered("tiq_slice").is_some() => self.slice(numbered("tiq_slice").unwrap())?,
            _ if numbered("tiq_comp").is_some() => self.slice_design(numbered("tiq_comp").unwrap())?.comparator.cell(name, &row)?,
            _ => return Err(Error::Design(format!("no cell named {name} in the catalogue (ketiq list names them)"))),
        };
        Ok(Arc::new(cell))
    }

    /// The whole bank as a schematic, from every row of the sizing table. It has no layout
    /// yet, so it is written as a netlist only.
    pub fn bank(&self) -> Result<Arc<Cell>> {
        let decoder = self.build("tiq_decoder")?;
        let slices = (1..=crate::tiq::design::COUNT).map(|k| self.slice(k).map(Arc::new)).collect::<Result<Vec<_>>>()?;
        Ok(Arc::new(bank::schematic("tiq_bank", decoder, &slices)?))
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
    names.push("tiq_decoder".into());
    names.extend(SLICES.iter().map(|k| SliceNames::for_slice(*k).slice));
    names
}

/// Builds a cell of the committed catalogue.
pub fn build(name: &str) -> Result<Arc<Cell>> {
    Catalogue::committed()?.build(name)
}
