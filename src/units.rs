//! Nanometre units

/// Lengths are integer nanometres.
pub type Nm = i64;

/// Drawing grid of the kit (rule grid).
pub const GRID: Nm = 5;

/// Converts micrometres to nanometres, rounded to the nearest nanometre.
pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

pub fn on_grid(value: Nm) -> bool {
    value % GRID == 0
}

/// Formats a length in micrometres without trailing zeros (2200 gives "2.2").
pub fn fmt_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn formats_micrometres() {
        assert_eq!(fmt_um(2200), "2.2");
        assert_eq!(fmt_um(1000), "1");
        assert_eq!(fmt_um(450), "0.45");
        assert_eq!(fmt_um(5), "0.005");
        assert_eq!(fmt_um(-1250), "-1.25");
        assert_eq!(um(0.45), 450);
        assert!(on_grid(455) && !on_grid(452));
    }
}
