//! Row frame shared by the inverter and switch cells
//!
//! A row cell holds its nmos in the lower half and its pmos in the upper half, with vss on
//! Metal1 along the bottom edge over a substrate tie and vdd along the top edge over a well
//! tie. Wells, pSD and ThickGateOx run as bands over the full width, so cells abut and
//! mirror without spacing faults, and every device sits within a few micrometres of its tie.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::prim::mos::{BAR, BAR_GAP, PAD_EXTRA, STRIP};
use crate::prim::tap::draw_tap;
use crate::tech::sg13g2::{rules::*, Layer};
use crate::units::{fmt_um, Nm};

/// Row height of the comparator slice.
pub const HEIGHT: Nm = 8000;
/// Metal1 rail along each edge.
pub const RAIL: Nm = 600;
/// Tie Activ: 300 nm high, kept NW.e inside every cell edge so the well tie is enclosed
/// in a cell of its own. Abutting cells leave twice this between their ties (Act.b).
pub const TIE_INSET: Nm = NW_E;
pub const TIE_HEIGHT: Nm = 300;
/// Margin between a device's Activ and the cell's left and right edges.
pub const SIDE: Nm = 650;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Row {
    pub height: Nm,
}

impl Default for Row {
    fn default() -> Self {
        Row { height: HEIGHT }
    }
}

impl Row {
    pub fn mid(&self) -> Nm {
        self.height / 2
    }

    fn ptie(&self) -> (Nm, Nm) {
        (TIE_INSET, TIE_INSET + TIE_HEIGHT)
    }

    fn ntie(&self) -> (Nm, Nm) {
        (self.height - TIE_INSET - TIE_HEIGHT, self.height - TIE_INSET)
    }

    /// ThickGateOx band, TGO.b clear of both ties.
    pub fn oxide(&self) -> (Nm, Nm) {
        (self.ptie().1 + TGO_B, self.ntie().0 - TGO_B)
    }

    /// Lowest nmos Activ edge and highest pmos Activ edge (TGO.c inside the oxide band).
    pub fn nmos_bottom(&self) -> Nm {
        self.oxide().0 + TGO_C
    }

    pub fn pmos_top(&self) -> Nm {
        self.oxide().1 - TGO_C
    }

    /// Middle Metal1 track that joins drains and common nodes.
    pub fn track(&self, x0: Nm, x1: Nm) -> Rect {
        Rect::new(x0, self.mid() - STRIP / 2, x1, self.mid() + STRIP / 2)
    }

    /// Highest nmos Activ edge: the gate pad above it stays M1.b clear of the track, and
    /// the Activ stays NW.d1 clear of the well.
    pub fn nmos_top_limit(&self) -> Nm {
        let pad_reach = BAR_GAP + CNT_D + CNT_A + M1_C1 + M1_B;
        let by_track = self.mid() - STRIP / 2 - pad_reach;
        by_track.min(self.mid() - NW_D1)
    }

    pub fn pmos_bottom_limit(&self) -> Nm {
        self.height - self.nmos_top_limit()
    }

    pub fn max_finger(&self) -> Nm {
        self.nmos_top_limit() - self.nmos_bottom()
    }

    /// Checks that a finger fits the row.
    pub fn check_finger(&self, param: &str, finger: Nm) -> Result<()> {
        if finger > self.max_finger() {
            return Err(Error::rule(
                param,
                "row height",
                format!(
                    "a {} um finger does not fit the {} um row, which holds {} um; use more fingers",
                    fmt_um(finger),
                    fmt_um(self.height),
                    fmt_um(self.max_finger())
                ),
            ));
        }
        Ok(())
    }

    /// Draws rails, ties, the well and the bands over a cell of the given width.
    pub fn draw_frame(&self, cell: &mut Cell, width: Nm) {
        let h = self.height;
        let (p0, p1) = self.ptie();
        let (n0, n1) = self.ntie();
        let (t0, t1) = (TIE_INSET, width - TIE_INSET);
        draw_tap(cell, Rect::new(t0, p0, t1, p1), "vss", 0);
        draw_tap(cell, Rect::new(t0, n0, t1, n1), "vdd", 0);
        cell.wire(Layer::Metal1, Rect::new(0, 0, width, RAIL), "vss");
        cell.wire(Layer::Metal1, Rect::new(0, h - RAIL, width, h), "vdd");
        cell.rect(Layer::PSD, Rect::new(0, 0, width, p1 + CNT_G2), None);
        cell.rect(Layer::NWell, Rect::new(0, self.mid(), width, h), Some("vdd"));
        let psd_bottom = self.pmos_bottom_limit() - PSD_I1;
        cell.rect(Layer::PSD, Rect::new(0, psd_bottom, width, self.pmos_top() + PSD_I1), None);
        let (o0, o1) = self.oxide();
        cell.rect(Layer::ThickGateOx, Rect::new(0, o0, width, o1), None);
    }

    pub fn pin_rails(&self, cell: &mut Cell, width: Nm) {
        cell.pin("vss", Layer::Metal1, Rect::new(0, 0, width, RAIL));
        cell.pin("vdd", Layer::Metal1, Rect::new(0, self.height - RAIL, width, self.height));
    }
}

/// Reach of a gate pad beyond its Activ, for spacing checks in tests.
pub const PAD_REACH: Nm = BAR_GAP + BAR + PAD_EXTRA;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn frame_of_the_slice_row() {
        let row = Row::default();
        assert_eq!(row.oxide(), (810, 7190));
        assert_eq!(row.nmos_bottom(), 1150);
        assert_eq!(row.pmos_top(), 6850);
        assert_eq!(row.nmos_top_limit(), 3230);
        assert_eq!(row.max_finger(), 2080);
        assert!(row.check_finger("w", 2080).is_ok());
        assert!(row.check_finger("w", 2085).is_err());
    }
}
