//! Substrate and well ties

use crate::cell::Cell;
use crate::geom::Rect;
use crate::tech::sg13g2::{rules::*, Layer};
use crate::units::Nm;

/// Contact positions (left edges) spread evenly along a span, at least one.
pub fn contact_row(from: Nm, to: Nm) -> Vec<Nm> {
    let room = to - from - 2 * CNT_C;
    let count = ((room + CNT_B) / (CNT_A + CNT_B)).max(1);
    let span = count * CNT_A + (count - 1) * CNT_B;
    let start = from + snap_down((to - from - span) / 2);
    (0..count).map(|i| start + i * (CNT_A + CNT_B)).collect()
}

/// Rounds down to the drawing grid.
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Draws a tie over `activ` with one row of contacts, kept `margin` further in from the
/// ends, and Metal1 over them; returns the Metal1. The caller draws pSD over a substrate tie
/// (see `substrate_implant`) and the NWell around a well tie.
pub fn draw_tap(cell: &mut Cell, activ: Rect, net: &str, margin: Nm) -> Rect {
    cell.rect(Layer::Activ, activ, Some(net));
    let cy = activ.y0 + snap_down((activ.height() - CNT_A) / 2);
    let xs = contact_row(activ.x0 + margin, activ.x1 - margin);
    for &x in &xs {
        cell.rect(Layer::Cont, Rect::new(x, cy, x + CNT_A, cy + CNT_A), Some(net));
    }
    let metal = Rect::new(
        xs[0] - M1_C1,
        cy - M1_C1,
        xs[xs.len() - 1] + CNT_A + M1_C1,
        cy + CNT_A + M1_C1,
    );
    cell.wire(Layer::Metal1, metal, net);
    metal
}

/// pSD over a free-standing substrate tie: Cnt.g2 beyond its contacts and pSD.c1 beyond it.
pub fn substrate_implant(activ: Rect) -> Rect {
    activ.grow(CNT_G2.max(PSD_C1))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contact_rows_keep_their_enclosure() {
        for length in [300, 455, 640, 1000, 3415] {
            let xs = contact_row(0, length);
            assert!(xs[0] >= CNT_C, "length {length}");
            assert!(xs[xs.len() - 1] + CNT_A <= length - CNT_C, "length {length}");
            for pair in xs.windows(2) {
                assert_eq!(pair[1] - pair[0], CNT_A + CNT_B);
            }
            assert!(xs.iter().all(|x| x % GRID == 0));
        }
        assert_eq!(contact_row(0, 300).len(), 1);
        assert_eq!(contact_row(0, 640).len(), 2);
    }
}
