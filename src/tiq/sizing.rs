//! Threshold sizing

use std::path::PathBuf;
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Arc, Mutex};

use crate::cell::Cell;
use crate::emit::spice;
use crate::error::{Error, Result};
use crate::prim::mos::{MAX_FINGERS, MIN_FINGER};
use crate::prim::row::Row;
use crate::sim::Ngspice;
use crate::tiq::design::{DesignPoint, COUNT};
use crate::tiq::estimate::SquareLaw;
use crate::tiq::slice::SliceNames;
use crate::units::{fmt_um, Nm, GRID};

/// Simulations of one search before a slice fails.
pub const MAX_STEPS: usize = 8;
pub const HEADER: &str = "k,target_v,wn_um,fingers_n,wp_um,fingers_p,vt_v,residual_mv,step_mv";

/// Finger counts of one slice and the square-law estimate of its pmos.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plan {
    pub wn: Nm,
    pub fingers_n: u32,
    pub fingers_p: u32,
    /// Total pmos width at the estimate, in nanometres.
    pub wp_estimate: f64,
    /// Threshold change per nanometre of total pmos width at the estimate, in volts.
    pub slope: f64,
}

/// Fixes the finger counts for a target from the square-law estimate. The nmos keeps the
/// smaller device's finger width in every slice and takes as many fingers as keep the pmos at or
/// above the area floor; the pmos takes fingers of at most `finger_max` at the estimate and is
/// the device that the search refines.
pub fn plan(design: &DesignPoint, law: &SquareLaw, target: f64) -> Result<Plan> {
    let ratio = law.beta_ratio_for(target)?;
    let widths = ratio * law.kp / law.kn;
    let wn = design.small_w as f64 * widths.max(1.0);
    let wp = wn / widths;
    let vm = |wp: f64| law.vm(law.kn * wn, law.kp * wp);
    let slope = (vm(wp + 1.0) - vm(wp - 1.0)) / 2.0;
    plan_for(design, target, widths, slope * wp)
}

/// Fixes the finger counts for a width ratio Wn/Wp that puts the threshold at the target.
/// `sensitivity` is the threshold change per unit of ln(Wp), which sets the slope at the width
/// chosen.
pub fn plan_for(design: &DesignPoint, target: f64, widths: f64, sensitivity: f64) -> Result<Plan> {
    if !(widths.is_finite() && widths > 0.0 && sensitivity > 0.0) {
        return Err(Error::Design(format!("no width ratio puts the threshold at {target:.6} V")));
    }
    let finger_n = design.nmos_finger();
    let needed = (widths * design.small_w as f64 / finger_n as f64 - 1e-9).ceil();
    let fingers_n = (needed.max(design.small_fingers as f64)) as u32;
    if fingers_n > MAX_FINGERS {
        return Err(Error::Design(format!("a target of {target:.6} V needs {fingers_n} nmos fingers")));
    }
    let wn = fingers_n as Nm * finger_n;
    let wp_estimate = wn as f64 / widths;
    let fingers_p = ((wp_estimate / design.finger_max as f64 - 1e-9).ceil() as u32).max(1);
    if wp_estimate / (fingers_p as f64) < MIN_FINGER as f64 {
        return Err(Error::Design(format!(
            "a target of {target:.6} V needs a pmos of {:.3} um, narrower than one {} um finger",
            wp_estimate / 1000.0,
            fmt_um(MIN_FINGER)
        )));
    }
    Ok(Plan { wn, fingers_n, fingers_p, wp_estimate, slope: sensitivity / wp_estimate })
}

/// One simulated point: a legal width (index in grid steps of finger width) and its threshold.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub index: i64,
    pub vt: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub enum SearchEnd {
    /// Adjacent legal widths on either side of the target.
    Bracket { below: Reading, above: Reading },
    /// Even the widest legal width switches below the target.
    PastWidest { readings: Vec<Reading> },
}

/// Search of one finger count over legal widths, `lowest` to `highest` grid steps of finger.
#[derive(Clone, Copy, Debug)]
pub struct Search {
    pub target: f64,
    pub lowest: i64,
    pub highest: i64,
    pub start: i64,
    /// Threshold change per index, for the first step and wherever the secant fails.
    pub slope: f64,
}

impl Search {
    /// Runs at most MAX_STEPS simulations and returns how the search ended and the steps taken.
    pub fn run(&self, measure: &mut dyn FnMut(i64) -> Result<f64>) -> Result<(SearchEnd, usize)> {
        self.run_from(Vec::new(), measure)
    }

    /// Runs the search from readings already taken at these finger counts.
    pub fn run_from(&self, known: Vec<Reading>, measure: &mut dyn FnMut(i64) -> Result<f64>) -> Result<(SearchEnd, usize)> {
        let target = self.target;
        let mut readings = known;
        let mut taken = 0;
        let mut read = |index: i64, readings: &mut Vec<Reading>, taken: &mut usize| -> Result<()> {
            *taken += 1;
            let vt = measure(index)?;
            if !vt.is_finite() {
                return Err(Error::Design(format!("step {taken} read a threshold of {vt}")));
            }
            readings.push(Reading { index, vt });
            Ok(())
        };
        if readings.is_empty() {
            read(self.start.clamp(self.lowest, self.highest), &mut readings, &mut taken)?;
        }
        loop {
            // check the readings rise with the width
            let mut sorted = readings.clone();
            sorted.sort_by_key(|r| r.index);
            if let Some(pair) = sorted.windows(2).find(|w| w[1].vt < w[0].vt) {
                return Err(Error::Design(format!(
                    "the threshold falls from {:.6} V to {:.6} V as the pmos finger widens from {} to {} um",
                    pair[0].vt,
                    pair[1].vt,
                    fmt_um(pair[0].index * GRID),
                    fmt_um(pair[1].index * GRID)
                )));
            }
            let below = sorted.iter().filter(|r| r.vt < target).last().copied();
            let above = sorted.iter().find(|r| r.vt >= target).copied();
            match (below, above) {
                (Some(b), Some(a)) if a.index - b.index == 1 => {
                    return Ok((SearchEnd::Bracket { below: b, above: a }, taken));
                }
                (Some(b), None) if b.index == self.highest => {
                    return Ok((SearchEnd::PastWidest { readings }, taken));
                }
                (None, Some(a)) if a.index == self.lowest => {
                    return Err(Error::Design(format!(
                        "the narrowest legal pmos finger ({} um) already switches at {:.6} V, above the target",
                        fmt_um(a.index * GRID),
                        a.vt
                    )));
                }
                _ => {}
            }
            if taken == MAX_STEPS {
                break;
            }

            // take a secant step, or the estimate's slope where the secant does not rise
            let last = readings[readings.len() - 1];
            let mut slope = self.slope;
            if readings.len() >= 2 {
                let previous = readings[readings.len() - 2];
                let secant = (last.vt - previous.vt) / (last.index - previous.index) as f64;
                if secant.is_finite() && secant > 0.0 {
                    slope = secant;
                }
            }
            let raw = last.index as f64 + (target - last.vt) / slope;
            let mut proposal = raw.clamp(self.lowest as f64, self.highest as f64).round() as i64;

            // Probe the neighbour when the step rounds onto an end of the bracket, because the
            // crossing then lies within half a step of that end; bisect when it leaves the bracket.
            match (below, above) {
                (Some(b), Some(a)) => {
                    if proposal == b.index {
                        proposal = b.index + 1;
                    } else if proposal == a.index {
                        proposal = a.index - 1;
                    } else if proposal < b.index || proposal > a.index {
                        proposal = (b.index + a.index).div_euclid(2);
                    }
                }
                (Some(b), None) => proposal = proposal.max(b.index + 1),
                (None, Some(a)) => proposal = proposal.min(a.index - 1),
                (None, None) => unreachable!("every reading lies below or above the target"),
            }
            read(proposal, &mut readings, &mut taken)?;
        }
        Err(Error::Design(format!("no pair of adjacent legal widths brackets the target within {MAX_STEPS} steps")))
    }
}

/// The sizes of one slice and its threshold at tt.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SliceSize {
    pub k: usize,
    pub target: f64,
    pub wn: Nm,
    pub fingers_n: u32,
    pub wp: Nm,
    pub fingers_p: u32,
    /// Threshold of the chosen width.
    pub vt: f64,
    /// Threshold change between the two legal widths that bracket the target.
    pub step: f64,
}

/// Rounds a voltage to the microvolt that the table prints.
pub fn microvolts(volts: f64) -> f64 {
    (volts * 1e6).round() / 1e6
}

impl SliceSize {
    pub fn residual(&self) -> f64 {
        microvolts(self.vt) - microvolts(self.target)
    }

    pub fn nmos_finger(&self) -> Nm {
        self.wn / self.fingers_n as Nm
    }

    /// The residual must lie within half the local step, else the nearer width was not kept.
    /// Half a microvolt is allowed for the rounding of targets that fall on half a microvolt.
    pub fn check_residual(&self) -> Result<()> {
        let half = microvolts(self.step) / 2.0;
        if !(self.step > 0.0) || self.residual().abs() > half + 0.5e-6 + 1e-9 {
            return Err(Error::Design(format!(
                "slice k = {}: residual {:+.3} mV lies past half its local step of {:.3} mV",
                self.k,
                self.residual() * 1e3,
                self.step * 1e3
            )));
        }
        Ok(())
    }
}

/// Sizes slice k; `measure` simulates the slice of the given comparator sizes at the given step
/// number and returns its threshold. One reading of the chain at the square-law estimate
/// corrects the estimate before the finger counts are fixed, since the estimate errs by up to
/// 13 % of pmos width across the range.
pub fn size_slice(
    k: usize,
    design: &DesignPoint,
    law: &SquareLaw,
    measure: &mut dyn FnMut(Nm, u32, Nm, u32, usize) -> Result<f64>,
) -> Result<(SliceSize, usize)> {
    let target = design.target(k);
    let name = |e: Error| Error::Design(format!("slice k = {k} (target {target:.6} V): {e}"));
    let row = Row::default();
    let lowest = MIN_FINGER.div_euclid(GRID) + (MIN_FINGER % GRID != 0) as i64;
    let highest = row.max_finger() / GRID;

    // read the chain at the estimate
    let first = plan(design, law, target).map_err(name)?;
    let first_index = ((first.wp_estimate / (first.fingers_p as Nm * GRID) as f64).round() as i64).clamp(lowest, highest);
    let first_wp = first.fingers_p as Nm * first_index * GRID;
    let mut steps = 1;
    let first_vt = measure(first.wn, first.fingers_n, first_wp, first.fingers_p, steps).map_err(name)?;
    if !first_vt.is_finite() {
        return Err(name(Error::Design(format!("step 1 read a threshold of {first_vt}"))));
    }

    // fix the finger counts on the width that the reading points at
    let sensitivity = first.slope * first.wp_estimate;
    let corrected = first_wp as f64 * ((target - first_vt) / sensitivity).exp();
    let plan = plan_for(design, target, first.wn as f64 / corrected, sensitivity).map_err(name)?;
    let mut known = Vec::new();
    if (plan.wn, plan.fingers_p) == (first.wn, first.fingers_p) {
        known.push(Reading { index: first_index, vt: first_vt });
    }

    let mut fingers_p = plan.fingers_p;
    let mut start = plan.wp_estimate;
    for raised in [false, true] {
        let per_index = (fingers_p as Nm * GRID) as f64;
        let search = Search {
            target,
            lowest,
            highest,
            start: (start / per_index).round() as i64,
            slope: sensitivity / start * per_index,
        };
        let mut at_index = |index: i64| {
            steps += 1;
            measure(plan.wn, plan.fingers_n, fingers_p as Nm * index * GRID, fingers_p, steps)
        };
        let (end, _) = search.run_from(std::mem::take(&mut known), &mut at_index).map_err(|e| name(e))?;
        match end {
            SearchEnd::Bracket { below, above } => {
                let chosen = if target - below.vt <= above.vt - target { below } else { above };
                let size = SliceSize {
                    k,
                    target,
                    wn: plan.wn,
                    fingers_n: plan.fingers_n,
                    wp: fingers_p as Nm * chosen.index * GRID,
                    fingers_p,
                    vt: chosen.vt,
                    step: above.vt - below.vt,
                };
                size.check_residual()?;
                return Ok((size, steps));
            }
            SearchEnd::PastWidest { readings } if !raised => {
                // restart one finger up, from the width that the last two readings point at
                let mut sorted = readings.clone();
                sorted.sort_by_key(|r| r.index);
                let widest = sorted[sorted.len() - 1];
                let mut needed = widest.index as f64 * per_index * 1.05;
                if let [.., a, b] = sorted.as_slice() {
                    let secant = (b.vt - a.vt) / ((b.index - a.index) as f64 * per_index);
                    if secant > 0.0 {
                        needed = b.index as f64 * per_index + (target - b.vt) / secant;
                    }
                }
                fingers_p += 1;
                start = needed;
            }
            SearchEnd::PastWidest { readings } => {
                let widest = readings.iter().max_by_key(|r| r.index).unwrap();
                return Err(name(Error::Design(format!(
                    "the target lies past the widest pmos of {fingers_p} fingers ({} um switches at {:.6} V)",
                    fmt_um(fingers_p as Nm * widest.index * GRID),
                    widest.vt
                ))));
            }
        }
    }
    unreachable!("the second search returns")
}

/// Keeps one nmos finger width between neighbouring slices of a table.
pub fn check_neighbours(rows: &[SliceSize]) -> Result<()> {
    for pair in rows.windows(2) {
        let (a, b) = (&pair[0], &pair[1]);
        if b.k == a.k + 1 && a.nmos_finger() != b.nmos_finger() {
            return Err(Error::rule(
                format!("slice{}.wn", b.k),
                "finger rule",
                format!(
                    "neighbouring slices {} and {} have nmos fingers of {} um and {} um",
                    a.k,
                    b.k,
                    fmt_um(a.nmos_finger()),
                    fmt_um(b.nmos_finger())
                ),
            ));
        }
    }
    Ok(())
}

/// Checks a whole table against its design point.
pub fn check_table(rows: &[SliceSize], design: &DesignPoint) -> Result<()> {
    for pair in rows.windows(2) {
        if pair[1].k <= pair[0].k {
            return Err(Error::Design(format!("slice {} follows slice {}", pair[1].k, pair[0].k)));
        }
    }
    for row in rows {
        if row.k == 0 || row.k > COUNT {
            return Err(Error::Design(format!("slice k = {} lies outside 1 to {COUNT}", row.k)));
        }
        if (microvolts(row.target) - microvolts(design.target(row.k))).abs() > 1e-9 {
            return Err(Error::Design(format!(
                "slice k = {}: target {:.6} V, but the design point gives {:.6} V",
                row.k,
                row.target,
                design.target(row.k)
            )));
        }
        if row.wn % row.fingers_n as Nm != 0 || row.nmos_finger() != design.nmos_finger() {
            return Err(Error::rule(
                format!("slice{}.wn", row.k),
                "finger rule",
                format!(
                    "{} um in {} fingers, where every nmos finger is {} um",
                    fmt_um(row.wn),
                    row.fingers_n,
                    fmt_um(design.nmos_finger())
                ),
            ));
        }
        design.slice(row.wn, row.fingers_n, row.wp, row.fingers_p).map_err(|e| e.within(&format!("slice{}", row.k)))?;
        row.check_residual()?;
    }
    check_neighbours(rows)
}

fn um3(nm: Nm) -> String {
    format!("{}.{:03}", nm / 1000, nm % 1000)
}

/// The table as committed: comment lines, the header, then one row per slice.
pub fn table_text(rows: &[SliceSize], comments: &[String]) -> String {
    let mut out = String::new();
    for line in comments {
        out.push_str(&format!("# {line}\n"));
    }
    out.push_str(HEADER);
    out.push('\n');
    for r in rows {
        out.push_str(&format!(
            "{},{:.6},{},{},{},{},{:.6},{:+.3},{:.3}\n",
            r.k,
            microvolts(r.target),
            um3(r.wn),
            r.fingers_n,
            um3(r.wp),
            r.fingers_p,
            microvolts(r.vt),
            r.residual() * 1e3,
            r.step * 1e3
        ));
    }
    out
}

/// Reads a table and checks it against its design point.
pub fn parse_table(text: &str, design: &DesignPoint) -> Result<Vec<SliceSize>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim_start().starts_with('#') && !l.trim().is_empty());
    match lines.next() {
        Some((_, header)) if header.trim() == HEADER => {}
        Some((n, header)) => return Err(Error::Design(format!("line {}: header '{header}', expected '{HEADER}'", n + 1))),
        None => return Err(Error::Design("no header and no rows".into())),
    }
    let mut rows = Vec::new();
    for (n, line) in lines {
        let bad = |what: &str| Error::Design(format!("line {}: {what} in '{line}'", n + 1));
        let fields: Vec<&str> = line.trim().split(',').collect();
        if fields.len() != 9 {
            return Err(bad(&format!("{} fields, expected 9", fields.len())));
        }
        let number = |i: usize| -> Result<f64> {
            fields[i].parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| bad(&format!("field {} is no number", i + 1)))
        };
        let count = |i: usize| -> Result<u32> { fields[i].parse::<u32>().map_err(|_| bad(&format!("field {} is no count", i + 1))) };
        let width = |i: usize| -> Result<Nm> {
            let nm = number(i)? * 1000.0;
            if (nm - nm.round()).abs() > 1e-6 || nm <= 0.0 {
                return Err(bad(&format!("field {} is no width in whole nanometres", i + 1)));
            }
            Ok(nm.round() as Nm)
        };
        let row = SliceSize {
            k: count(0)? as usize,
            target: number(1)?,
            wn: width(2)?,
            fingers_n: count(3)?,
            wp: width(4)?,
            fingers_p: count(5)?,
            vt: number(6)?,
            step: number(8)? / 1e3,
        };
        if row.fingers_n == 0 || row.fingers_p == 0 {
            return Err(bad("a device without fingers"));
        }
        if (row.residual() * 1e3 - number(7)?).abs() > 0.0005 {
            return Err(bad("the residual is not vt_v minus target_v"));
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(Error::Design("the table holds no slice".into()));
    }
    check_table(&rows, design)?;
    Ok(rows)
}

/// Deck that reads the threshold of a slice at tt: a coarse sweep finds the crossing of t
/// through VDD/2, and a sweep in 10 uV steps around it reads the crossing.
pub fn threshold_deck(cell: &Arc<Cell>, vdd: f64, title: &str) -> String {
    let half = vdd / 2.0;
    format!(
        "* {title}\n\
         .lib cornerMOShv.lib mos_tt\n\
         .temp 27\n\
         {netlist}\n\
         vsupply vdd 0 {vdd}\n\
         vin vin 0 0\n\
         vsel sel 0 {vdd}\n\
         vselb selb 0 0\n\
         xdut vin sel selb t vdd 0 {name}\n\
         .control\n\
         set num_threads=1\n\
         dc vin 0.6 2.4 5m\n\
         meas dc coarse_v when v(t)={half} rise=1\n\
         let fine_start = coarse_v - 5m\n\
         let fine_stop = coarse_v + 5m\n\
         dc vin $&fine_start $&fine_stop 10u\n\
         meas dc fine_v when v(t)={half} rise=1\n\
         let vt_v = fine_v\n\
         print vt_v\n\
         .endc\n\
         .end\n",
        netlist = spice::netlist(cell),
        name = cell.name,
    )
}

/// Sizes slices with ngspice, each step in its own folder under `runs`.
pub struct Sizer<'a> {
    pub design: &'a DesignPoint,
    pub law: SquareLaw,
    pub ngspice: Ngspice,
    pub runs: PathBuf,
}

impl Sizer<'_> {
    pub fn run_folder(&self, k: usize, step: usize) -> PathBuf {
        self.runs.join(format!("k{k:02}")).join(format!("step{step}"))
    }

    pub fn measure(&self, k: usize, wn: Nm, fingers_n: u32, wp: Nm, fingers_p: u32, step: usize) -> Result<f64> {
        let slice = self.design.slice(wn, fingers_n, wp, fingers_p)?;
        let cell = Arc::new(slice.cell(&SliceNames::for_slice(k), &Row::default())?);
        let title = format!("{} sizing step {step}: nmos {} um in {fingers_n}, pmos {} um in {fingers_p}", cell.name, fmt_um(wn), fmt_um(wp));
        let deck = threshold_deck(&cell, self.design.vdd, &title);
        let folder = self.run_folder(k, step);
        let figures = self.ngspice.run(&folder, &deck, &["vt_v"], &format!("step {step}"))?;
        Ok(figures["vt_v"])
    }

    pub fn size(&self, k: usize) -> Result<(SliceSize, usize)> {
        size_slice(k, self.design, &self.law, &mut |wn, fingers_n, wp, fingers_p, step| {
            self.measure(k, wn, fingers_n, wp, fingers_p, step)
        })
    }

    /// Sizes the listed slices on `jobs` threads, one ngspice process each, and reports each
    /// slice as it finishes. The first failure stops the rest.
    pub fn size_all(&self, ks: &[usize], jobs: usize, progress: &(dyn Fn(&SliceSize, usize) + Sync)) -> Result<Vec<SliceSize>> {
        let queue = Mutex::new(ks.iter().rev().copied().collect::<Vec<_>>());
        let results = Mutex::new(Vec::new());
        let stop = AtomicBool::new(false);
        std::thread::scope(|scope| {
            for _ in 0..jobs.max(1) {
                scope.spawn(|| loop {
                    if stop.load(Ordering::SeqCst) {
                        break;
                    }
                    let Some(k) = queue.lock().unwrap().pop() else { break };
                    let result = self.size(k);
                    match &result {
                        Ok((size, steps)) => progress(size, *steps),
                        Err(_) => stop.store(true, Ordering::SeqCst),
                    }
                    results.lock().unwrap().push((k, result));
                });
            }
        });
        let mut results = results.into_inner().unwrap();
        results.sort_by_key(|(k, _)| *k);
        let rows = results.into_iter().map(|(_, r)| r.map(|(size, _)| size)).collect::<Result<Vec<_>>>()?;
        check_table(&rows, self.design)?;
        Ok(rows)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn design() -> DesignPoint {
        DesignPoint::committed().unwrap()
    }

    fn law() -> SquareLaw {
        SquareLaw::kit(3.3).unwrap()
    }

    /// A synthetic slice whose threshold rises linearly with the total pmos width.
    fn linear(target_width_nm: f64, slope_v_per_nm: f64, target: f64) -> impl FnMut(Nm, u32, Nm, u32, usize) -> Result<f64> {
        move |_, _, wp, _, _| Ok(target + (wp as f64 - target_width_nm) * slope_v_per_nm)
    }

    #[test]
    fn plans_fingers_by_the_rule() {
        let (design, law) = (design(), law());
        for k in 1..=COUNT {
            let plan = plan(&design, &law, design.target(k)).unwrap();
            assert_eq!(plan.wn % design.nmos_finger(), 0, "k = {k}");
            assert!(plan.fingers_n >= design.small_fingers);
            assert!(plan.wp_estimate >= design.small_w as f64 - 1e-6, "k = {k}: pmos under the floor");
            assert!(plan.wp_estimate / plan.fingers_p as f64 <= design.finger_max as f64 + 1e-6);
            assert!(plan.slope > 0.0);
        }
        // mid-range: the smaller device as the nmos, and room for the estimate's error in the pmos fingers
        // (design review W5)
        let mid = plan(&design, &law, design.target(32)).unwrap();
        assert_eq!((mid.wn, mid.fingers_n), (design.small_w, design.small_fingers));
        assert!(mid.fingers_p as f64 * Row::default().max_finger() as f64 >= mid.wp_estimate * 1.1);
        eprintln!("sizing: k = 32 plan {mid:?}");
    }

    #[test]
    fn converges_on_a_synthetic_slope() {
        // 0.23 mV per nm with an off-grid target: the nearer legal width, within half a step
        let (design, law) = (design(), law());
        let k = 32;
        let target = design.target(k);
        let plan = plan(&design, &law, target).unwrap();
        let exact = plan.wp_estimate + 173.3;
        let slope = 0.23e-3;
        let (size, steps) = size_slice(k, &design, &law, &mut linear(exact, slope, target)).unwrap();
        let local = slope * (GRID * size.fingers_p as Nm) as f64;
        eprintln!("sizing: synthetic slope converged in {steps} steps, residual {:+.4} mV", size.residual() * 1e3);
        assert!(steps <= MAX_STEPS);
        assert!(size.residual().abs() <= local / 2.0 + 1e-6);
        assert!((size.step - local).abs() < 1e-9);
        let nearest = ((exact / (GRID * size.fingers_p as Nm) as f64).round() as Nm) * GRID * size.fingers_p as Nm;
        assert_eq!(size.wp, nearest);
    }

    /// A synthetic slice whose threshold rises with the logarithm of the total pmos width, less
    /// steeply than the square law, so that the first reading corrects the estimate too little.
    fn logarithmic(target: f64, width: f64, sensitivity: f64) -> impl FnMut(Nm, u32, Nm, u32, usize) -> Result<f64> {
        move |_, _, wp, _, _| Ok(target + sensitivity * (wp as f64 / width).ln())
    }

    #[test]
    fn raises_the_finger_count_once() {
        let (design, law) = (design(), law());
        let k = 40;
        let target = design.target(k);
        let plan = plan(&design, &law, target).unwrap();
        let sensitivity = plan.slope * plan.wp_estimate;
        let widest = (plan.fingers_p as Nm * Row::default().max_finger()) as f64;

        // past nf x 2.08 um after the first reading: one more finger, then the bracket
        let mut seen = Vec::new();
        let mut measure = |wn, fn_, wp, fp, step| {
            seen.push(fp);
            logarithmic(target, widest + 400.0, sensitivity / 6.0)(wn, fn_, wp, fp, step)
        };
        let (size, steps) = size_slice(k, &design, &law, &mut measure).unwrap();
        eprintln!("sizing: raised from {} to {} pmos fingers in {steps} steps", plan.fingers_p, size.fingers_p);
        assert_eq!(size.fingers_p, plan.fingers_p + 1);
        assert!(seen.iter().filter(|f| **f == plan.fingers_p).count() >= 2, "{seen:?}");
        assert!(size.residual().abs() <= size.step / 2.0 + 1e-9);
        assert!(steps <= 1 + 2 * MAX_STEPS);

        // past the widest device of the raised count: fails, naming the slice
        let mut count = 0;
        let mut measure = |wn, fn_, wp, fp, step| {
            count += 1;
            logarithmic(target, 3.0 * widest, sensitivity / 100.0)(wn, fn_, wp, fp, step)
        };
        let error = size_slice(k, &design, &law, &mut measure).unwrap_err().to_string();
        eprintln!("sizing: {error} after {count} steps");
        assert!(error.contains("slice k = 40") && error.contains("past the widest pmos"), "{error}");
        assert!(count <= 1 + 2 * MAX_STEPS);
    }

    #[test]
    fn fails_after_eight_steps_without_a_bracket() {
        // a threshold that steps by 100 mV just above the narrowest finger, flat on either side,
        // leaves the secant no slope, so the search walks down from the estimate and runs out
        let (design, law) = (design(), law());
        let target = design.target(20);
        let fingers = plan(&design, &law, target).unwrap().fingers_p as Nm;
        let edge = fingers * (MIN_FINGER + 2 * GRID);
        let mut count = 0;
        let mut measure = |_: Nm, _: u32, wp: Nm, _: u32, _: usize| {
            count += 1;
            Ok(if wp >= edge { target + 0.05 } else { target - 0.05 })
        };
        let error = size_slice(20, &design, &law, &mut measure).unwrap_err().to_string();
        eprintln!("sizing: {error}");
        assert!(error.contains("slice k = 20") && error.contains("within 8 steps"), "{error}");
        assert!(count > MAX_STEPS && count <= 1 + MAX_STEPS, "{count} simulations");
    }

    #[test]
    fn a_secant_onto_a_bracket_end_probes_its_neighbour() {
        // the secant lands within half a step of the bracket's near end, which it rounds onto;
        // bisecting the whole bracket from its stale far end would run out of steps
        let points = [(323.0, -23.0e-3), (360.9, 0.0), (365.0, 2.34e-3), (416.0, 31.4e-3)];
        let curve = |i: i64| {
            let x = i as f64;
            let pair = points.windows(2).find(|w| x <= w[1].0).unwrap_or(&points[2..4]);
            let (a, b) = (pair[0], pair[1]);
            a.1 + (x - a.0) * (b.1 - a.1) / (b.0 - a.0)
        };
        let search = Search { target: 0.0, lowest: 60, highest: 416, start: 323, slope: 0.548e-3 };
        let mut tried = Vec::new();
        let (end, steps) = search
            .run(&mut |i| {
                tried.push(i);
                Ok(curve(i))
            })
            .unwrap();
        eprintln!("sizing: bracket end trap tried {tried:?}");
        assert_eq!(&tried[..3], [323, 365, 361]);
        let SearchEnd::Bracket { below, above } = end else { panic!("{end:?}") };
        assert_eq!((below.index, above.index), (360, 361));
        assert_eq!(steps, 4);
    }

    #[test]
    fn a_target_on_a_half_microvolt_keeps_the_nearer_width() {
        // odd slices have targets on half a microvolt; at a tie either width is the nearer one, and
        // the printed residual of the lower one is half a microvolt past half the printed step
        let design = design();
        let target = design.target(41);
        assert!(((target * 1e6).fract() - 0.5).abs() < 1e-6, "slice 41's target lies on half a microvolt");
        for vt in [microvolts(target - 0.3855e-3), microvolts(target + 0.3855e-3)] {
            let size = SliceSize { k: 41, target, wn: 3000, fingers_n: 2, wp: 11655, fingers_p: 7, vt, step: 0.771e-3 };
            eprintln!("sizing: tie at {vt:.6} V, residual {:+.3} mV", size.residual() * 1e3);
            size.check_residual().unwrap();
        }
    }

    #[test]
    fn refuses_a_threshold_that_falls() {
        let (design, law) = (design(), law());
        let target = design.target(10);
        let mut measure = |_: Nm, _: u32, wp: Nm, _: u32, _: usize| Ok(target - (wp as f64 - 5000.0) * 1e-4);
        let error = size_slice(10, &design, &law, &mut measure).unwrap_err().to_string();
        assert!(error.contains("slice k = 10") && error.contains("falls"), "{error}");
    }

    #[test]
    fn a_failed_simulation_names_the_slice() {
        let (design, law) = (design(), law());
        let mut measure = |_: Nm, _: u32, _: Nm, _: u32, step: usize| -> Result<f64> {
            Err(Error::Design(format!("ngspice exited with 1 at step {step}")))
        };
        let error = size_slice(7, &design, &law, &mut measure).unwrap_err().to_string();
        assert!(error.contains("slice k = 7") && error.contains("exited with 1"), "{error}");
    }

    fn row(k: usize, fingers_n: u32, wn: Nm, residual_mv: f64, step_mv: f64) -> SliceSize {
        let target = design().target(k);
        SliceSize { k, target, wn, fingers_n, wp: 6000, fingers_p: 4, vt: microvolts(target) + residual_mv * 1e-3, step: step_mv * 1e-3 }
    }

    #[test]
    fn refuses_a_residual_past_half_a_step() {
        assert!(row(5, 3, 4500, 0.300, 0.600).check_residual().is_ok());
        assert!(row(5, 3, 4500, -0.300, 0.600).check_residual().is_ok());
        let error = row(5, 3, 4500, 0.301, 0.600).check_residual().unwrap_err().to_string();
        assert!(error.contains("past half its local step"), "{error}");
        assert!(row(5, 3, 4500, -0.301, 0.600).check_residual().is_err());
        assert!(row(5, 3, 4500, 0.0, 0.0).check_residual().is_err());
    }

    #[test]
    fn neighbours_keep_one_nmos_finger() {
        let same = [row(4, 3, 4500, 0.0, 0.5), row(5, 4, 6000, 0.0, 0.5)];
        assert!(check_neighbours(&same).is_ok());
        for pair in [[row(4, 3, 4500, 0.0, 0.5), row(5, 3, 4800, 0.0, 0.5)], [row(4, 3, 4800, 0.0, 0.5), row(5, 3, 4500, 0.0, 0.5)]] {
            let error = check_neighbours(&pair).unwrap_err().to_string();
            assert!(error.contains("finger rule") && error.contains("neighbouring slices 4 and 5"), "{error}");
        }
        // slices that are not neighbours are not compared
        assert!(check_neighbours(&[row(4, 3, 4500, 0.0, 0.5), row(6, 3, 4800, 0.0, 0.5)]).is_ok());
    }

    #[test]
    fn table_reads_back_and_refuses_garbled_rows() {
        let design = design();
        let rows = vec![row(1, 6, 12000, 0.1, 0.5), row(2, 6, 12000, -0.2, 0.6)];
        let text = table_text(&rows, &["test table".into()]);
        let back = parse_table(&text, &design).unwrap();
        assert_eq!(back.len(), 2);
        assert_eq!(table_text(&back, &["test table".into()]), text);
        let garbled = [
            (text.replace(HEADER, "k,target_v"), "header"),
            (text.replace(",6,", ",x,"), "no count"),
            (text.replace("12.000", "12.0001"), "whole nanometres"),
            (text.replace("+0.100", "+0.200"), "residual"),
            (text.lines().take(2).collect::<Vec<_>>().join("\n"), "no slice"),
            (text.replace(&format!("1,{:.6}", microvolts(design.target(1))), "1,1.300000"), "target"),
            (format!("{text}{}", text.lines().nth(2).unwrap()), "follows"),
            (text.replace(",0.500", ",0.500,7"), "fields"),
            (String::new(), "no header"),
        ];
        for (bad, expected) in garbled {
            let error = parse_table(&bad, &design).unwrap_err().to_string();
            assert!(error.contains(expected), "expected '{expected}' in: {error}");
        }
    }
}
