//! Design point of the bank

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::prim::mos::MIN_FINGER;
use crate::prim::row::Row;
use crate::prim::{Inverter, Mos, Switch, SwitchPair};
use crate::tech::sg13g2::Flavour;
use crate::tiq::slice::SliceDesign;
use crate::units::{fmt_um, Nm, GRID};

/// The committed design point, relative to the repository root.
pub const COMMITTED_PATH: &str = "data/design_point.toml";

/// Comparators in the bank; the targets split the range into COUNT + 1 steps.
pub const COUNT: usize = 63;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Raw {
    vdd: f64,
    v_lo: f64,
    v_hi: f64,
    comparator: RawComparator,
    booster: RawBooster,
    selector: RawSelector,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawComparator {
    l_um: f64,
    small_w_um: f64,
    small_fingers: u32,
    finger_max_um: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawBooster {
    count: usize,
    wn_um: f64,
    ln_um: f64,
    wp_um: f64,
    lp_um: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSelector {
    s1_wn_um: f64,
    s1_wp_um: f64,
    s1_fingers: u32,
    s1_l_um: f64,
    s2_w_um: f64,
    s2_l_um: f64,
}

/// Range, comparator length, area floor, booster and switches that every slice shares.
#[derive(Clone, Debug, PartialEq)]
pub struct DesignPoint {
    pub vdd: f64,
    pub v_lo: f64,
    pub v_hi: f64,
    pub l_c: Nm,
    /// The smaller device of each comparator, which also sets the nmos finger width.
    pub small_w: Nm,
    pub small_fingers: u32,
    /// Widest finger at the square-law estimate.
    pub finger_max: Nm,
    pub booster: Inverter,
    pub boosters: usize,
    pub selector: SwitchPair,
}

/// Converts a length in micrometres to nanometres on the grid.
fn length(key: &str, um: f64) -> Result<Nm> {
    if !um.is_finite() || um <= 0.0 || um > 1000.0 {
        return Err(Error::rule(key, "library range", format!("{um} um is not a length from 0 to 1000 um")));
    }
    let nm = um * 1000.0;
    if (nm - nm.round()).abs() > 1e-6 || nm.round() as Nm % GRID != 0 {
        return Err(Error::rule(key, "grid", format!("{um} um is off the {GRID} nm grid")));
    }
    Ok(nm.round() as Nm)
}

fn device(key: &str, flavour: Flavour, w: Nm, l: Nm, fingers: u32) -> Result<Mos> {
    Mos::new(flavour, w, l, fingers).map_err(|e| e.within(key))
}

impl DesignPoint {
    /// Reads the committed design point from the working folder, which must be the repository root.
    pub fn committed() -> Result<DesignPoint> {
        DesignPoint::read(std::path::Path::new(COMMITTED_PATH))
    }

    pub fn read(path: &std::path::Path) -> Result<DesignPoint> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
        DesignPoint::parse(&text).map_err(|e| e.within_file(&path.display().to_string()))
    }

    pub fn parse(text: &str) -> Result<DesignPoint> {
        let raw: Raw = toml::from_str(text).map_err(|e| {
            // A key missing from a table spans the table's header. One missing from the top level
            // spans nothing and is given no line.
            let line = e
                .span()
                .filter(|span| !(span.start == 0 && (span.end == 0 || span.end >= text.len())))
                .map(|span| 1 + text[..span.start.min(text.len())].matches('\n').count());
            let at = line.map(|n| format!("line {n}: ")).unwrap_or_default();
            Error::Design(format!("{at}{}", e.message().trim()))
        })?;
        for (key, volts) in [("vdd", raw.vdd), ("v_lo", raw.v_lo), ("v_hi", raw.v_hi)] {
            if !volts.is_finite() || volts <= 0.0 {
                return Err(Error::rule(key, "range", format!("{volts} V is not a positive voltage")));
            }
        }
        if raw.v_hi <= raw.v_lo {
            return Err(Error::rule(
                "v_hi",
                "range",
                format!("v_hi ({} V) must lie above v_lo ({} V)", raw.v_hi, raw.v_lo),
            ));
        }
        if raw.v_hi >= raw.vdd {
            return Err(Error::rule("v_hi", "range", format!("v_hi ({} V) must lie below vdd ({} V)", raw.v_hi, raw.vdd)));
        }

        // comparator
        let c = &raw.comparator;
        let l_c = length("comparator.l_um", c.l_um)?;
        let small_w = length("comparator.small_w_um", c.small_w_um)?;
        let finger_max = length("comparator.finger_max_um", c.finger_max_um)?;
        if c.small_fingers == 0 {
            return Err(Error::rule("comparator.small_fingers", "fingers >= 1", "the smaller device needs a finger"));
        }
        let row = Row::default();
        if small_w % (c.small_fingers as Nm * GRID) != 0 {
            return Err(Error::rule(
                "comparator.small_w_um",
                "grid",
                format!("{} um in {} fingers puts the fingers off the {GRID} nm grid", fmt_um(small_w), c.small_fingers),
            ));
        }
        for flavour in [Flavour::HvNmos, Flavour::HvPmos] {
            let small = device("comparator.small", flavour, small_w, l_c, c.small_fingers)?;
            row.check_finger("comparator.small_w_um", small.finger_width())?;
        }
        if finger_max < MIN_FINGER || finger_max > row.max_finger() {
            return Err(Error::rule(
                "comparator.finger_max_um",
                "row height",
                format!(
                    "{} um lies outside the finger widths that the row holds, {} um to {} um",
                    fmt_um(finger_max),
                    fmt_um(MIN_FINGER),
                    fmt_um(row.max_finger())
                ),
            ));
        }

        // booster
        let b = &raw.booster;
        if b.count % 2 == 0 {
            return Err(Error::rule("booster.count", "odd chain", "the booster count must be odd so that t rises with vin"));
        }
        let nmos = device("booster.nmos", Flavour::HvNmos, length("booster.wn_um", b.wn_um)?, length("booster.ln_um", b.ln_um)?, 1)?;
        let pmos = device("booster.pmos", Flavour::HvPmos, length("booster.wp_um", b.wp_um)?, length("booster.lp_um", b.lp_um)?, 1)?;
        let booster = Inverter::new(nmos, pmos).map_err(|e| e.within("booster"))?;

        // selector
        let s = &raw.selector;
        let s1_l = length("selector.s1_l_um", s.s1_l_um)?;
        if s.s1_fingers == 0 {
            return Err(Error::rule("selector.s1_fingers", "fingers >= 1", "each S1 device needs a finger"));
        }
        let s1 = Switch::Gate {
            nmos: device("selector.s1_nmos", Flavour::HvNmos, length("selector.s1_wn_um", s.s1_wn_um)?, s1_l, s.s1_fingers)?,
            pmos: device("selector.s1_pmos", Flavour::HvPmos, length("selector.s1_wp_um", s.s1_wp_um)?, s1_l, s.s1_fingers)?,
        };
        let s2 = Switch::Single(device(
            "selector.s2",
            Flavour::HvNmos,
            length("selector.s2_w_um", s.s2_w_um)?,
            length("selector.s2_l_um", s.s2_l_um)?,
            1,
        )?);
        let selector = SwitchPair::new(s1, s2).map_err(|e| e.within("selector"))?;

        Ok(DesignPoint {
            vdd: raw.vdd,
            v_lo: raw.v_lo,
            v_hi: raw.v_hi,
            l_c,
            small_w,
            small_fingers: c.small_fingers,
            finger_max,
            booster,
            boosters: b.count,
            selector,
        })
    }

    /// Target threshold of slice k, from 1 to COUNT.
    pub fn target(&self, k: usize) -> f64 {
        self.v_lo + k as f64 * (self.v_hi - self.v_lo) / (COUNT + 1) as f64
    }

    pub fn lsb(&self) -> f64 {
        (self.v_hi - self.v_lo) / (COUNT + 1) as f64
    }

    /// Finger width of every comparator nmos.
    pub fn nmos_finger(&self) -> Nm {
        self.small_w / self.small_fingers as Nm
    }

    /// The slice of these comparator sizes.
    pub fn slice(&self, wn: Nm, fingers_n: u32, wp: Nm, fingers_p: u32) -> Result<SliceDesign> {
        let nmos = device("comparator.nmos", Flavour::HvNmos, wn, self.l_c, fingers_n)?;
        let pmos = device("comparator.pmos", Flavour::HvPmos, wp, self.l_c, fingers_p)?;
        let slice = SliceDesign {
            selector: self.selector,
            comparator: Inverter { nmos, pmos },
            booster: self.booster,
            boosters: self.boosters,
        };
        slice.validate(&Row::default())?;
        Ok(slice)
    }

    /// One line that names every value, for the headers of generated files.
    pub fn summary(&self) -> String {
        let (s1n, s1p, s2) = match (self.selector.a, self.selector.b) {
            (Switch::Gate { nmos, pmos }, Switch::Single(s2)) => (nmos, pmos, s2),
            _ => unreachable!("a design point's selector is a gate and an nmos"),
        };
        format!(
            "vdd {} V, v_lo {} V, v_hi {} V, L_c {} um, smaller device {} um in {} fingers, finger at most {} um at the \
             estimate, {} boosters of {}/{} um and {}/{} um, S1 {}/{} um{} at {} um, S2 {}/{} um",
            self.vdd,
            self.v_lo,
            self.v_hi,
            fmt_um(self.l_c),
            fmt_um(self.small_w),
            self.small_fingers,
            fmt_um(self.finger_max),
            self.boosters,
            fmt_um(self.booster.nmos.w),
            fmt_um(self.booster.nmos.l),
            fmt_um(self.booster.pmos.w),
            fmt_um(self.booster.pmos.l),
            fmt_um(s1n.w),
            fmt_um(s1p.w),
            if s1n.fingers > 1 { format!(" in {} fingers", s1n.fingers) } else { String::new() },
            fmt_um(s1n.l),
            fmt_um(s2.w),
            fmt_um(s2.l),
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const COMMITTED: &str = include_str!("../../data/design_point.toml");

    #[test]
    fn reads_the_committed_point() {
        let point = DesignPoint::committed().unwrap();
        assert_eq!((point.l_c, point.small_w, point.small_fingers, point.nmos_finger()), (1250, 2000, 1, 2000));
        assert!((point.target(32) - (point.v_lo + point.v_hi) / 2.0).abs() < 1e-12);
        assert!((point.target(1) - point.v_lo - point.lsb()).abs() < 1e-12);
        assert_eq!(point.boosters, 3);
    }

    #[test]
    fn s1_widths_are_totals_over_its_fingers() {
        let text = edited("s1_wn_um = 6.0\ns1_wp_um = 6.0\ns1_fingers = 3", "s1_wn_um = 4.0\ns1_wp_um = 3.6\ns1_fingers = 2");
        let point = DesignPoint::parse(&text).unwrap();
        let Switch::Gate { nmos, pmos } = point.selector.a else { panic!("S1 is not a transmission gate") };
        assert_eq!((nmos.w, nmos.fingers, nmos.finger_width()), (4000, 2, 2000));
        assert_eq!((pmos.w, pmos.fingers, pmos.finger_width()), (3600, 2, 1800));
        assert!(point.summary().contains("S1 4/3.6 um in 2 fingers at 0.45 um"), "{}", point.summary());
        assert!(DesignPoint::committed().unwrap().summary().contains("S1 6/6 um in 3 fingers at 0.45 um"));
    }

    fn edited(from: &str, to: &str) -> String {
        assert!(COMMITTED.contains(from), "{from}");
        COMMITTED.replacen(from, to, 1)
    }

    #[test]
    fn refuses_bad_points() {
        let cases = [
            (edited("v_hi = 1.90", "v_hi = 1.00"), "must lie above v_lo"),
            (edited("v_hi = 1.90", "v_hi = 0.95"), "must lie above v_lo"),
            (edited("v_hi = 1.90", "v_hi = 3.5"), "below vdd"),
            (edited("v_hi = 1.90\n", ""), "missing field `v_hi`"),
            (edited("l_um = 1.25\n", ""), "missing field `l_um`"),
            (edited("l_um = 1.25", "l_um = 1.0\nlength = 2"), "unknown field `length`"),
            (edited("l_um = 1.25", "l_um = 1.252"), "grid"),
            (edited("l_um = 1.25", "l_um = 0.3"), "Gat.a3"),
            (edited("l_um = 1.25", "l_um = inf"), "library range"),
            (edited("small_w_um = 2.0", "small_w_um = 2.2"), "row height"),
            (edited("small_fingers = 1", "small_fingers = 0"), "fingers >= 1"),
            (edited("small_w_um = 2.0", "small_w_um = 2.002"), "off the 5 nm grid"),
            (edited("finger_max_um = 1.85", "finger_max_um = 2.1"), "row height"),
            (edited("count = 3", "count = 4"), "odd chain"),
            (edited("s1_l_um = 0.45", "s1_l_um = 0.4"), "selector"),
            (edited("s1_fingers = 3\n", ""), "missing field `s1_fingers`"),
            (edited("s1_fingers = 3", "s1_fingers = 0"), "selector.s1_fingers breaks rule fingers >= 1"),
            (edited("s1_fingers = 3", "s1_fingers = 1.5"), "invalid type"),
            (edited("s1_fingers = 3", "s1_fingers = -1"), "invalid value"),
            (edited("s1_fingers = 3", "s1_fingers = 7"), "selector.s1_nmos.w breaks rule grid"),
            (edited("s1_fingers = 3", "s1_fingers = 24"), "selector.s1_nmos.w breaks rule Cnt.a, Cnt.c"),
            (edited("s1_wn_um = 6.0", "s1_wn_um = 6.3"), "selector.a.nmos.w breaks rule row height"),
            (edited("v_lo = 1.00", "v_lo = \"low\""), "invalid type"),
            ("v_lo = [".to_string(), ""),
        ];
        for (text, expected) in cases {
            let error = DesignPoint::parse(&text).unwrap_err().to_string();
            assert!(error.contains(expected), "expected '{expected}' in: {error}");
        }
    }

    /// Line number of the first line of `text` that starts with `start`.
    fn line_of(text: &str, start: &str) -> usize {
        1 + text.lines().position(|line| line.starts_with(start)).unwrap_or_else(|| panic!("no line {start}"))
    }

    #[test]
    fn parse_errors_name_the_line_at_fault() {
        // a key missing from a table names its header, not the blank line above it
        let missing = edited("l_um = 1.25\n", "");
        let header = line_of(&missing, "[comparator]");
        assert!(missing.lines().nth(header - 2).unwrap().trim().is_empty(), "no blank line above [comparator]");
        let cases = [
            (missing, format!("line {header}: missing field `l_um`")),
            (edited("s2_l_um = 0.45\n", ""), format!("line {}: missing field `s2_l_um`", line_of(COMMITTED, "[selector]"))),
            (edited("s1_fingers = 3", "s1_fingers = 1.5"), format!("line {}: invalid type", line_of(COMMITTED, "s1_fingers"))),
            (edited("v_hi = 1.90", "v_hi = high"), format!("line {}: ", line_of(COMMITTED, "v_hi"))),
            (edited("l_um = 1.25", "l_um = 1.25\nlength = 2"), format!("line {}: unknown field `length`", line_of(COMMITTED, "l_um") + 1)),
            ("vdd = 3.3\nv_lo = [\n".to_string(), "line 2: ".to_string()),
        ];
        for (text, expected) in cases {
            let error = DesignPoint::parse(&text).unwrap_err().to_string();
            assert!(error.starts_with(&expected), "expected '{expected}' to begin: {error}");
        }

        // a key missing from the top level has no line of its own
        let error = DesignPoint::parse(&edited("v_hi = 1.90\n", "")).unwrap_err().to_string();
        assert_eq!(error, "missing field `v_hi`");
    }
}
