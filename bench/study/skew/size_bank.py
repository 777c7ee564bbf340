#!/usr/bin/env python3
# Size the bank at tt

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

import chain

BOOSTER_TARGET = 1.45
TOLERANCE_V = 10e-6
SECANT_STEPS = 8
GUESS_CENTRE_V = 1.304
GUESS_SLOPE_V = 0.255


def size_booster(corner, folder):
    candidates = [chain.snap(1.30 + i * chain.GRID_UM) for i in range(81)]
    thresholds = chain.booster_thresholds(corner, candidates, folder)
    best = int(np.argmin(np.abs(thresholds - BOOSTER_TARGET)))
    return candidates[best], float(thresholds[best])


def larger_width(size):
    return max(size.wn, size.wp)


def with_larger_width(size, width):
    if size.wp >= size.wn:
        return chain.Size(wn=size.wn, wp=width)
    return chain.Size(wn=width, wp=size.wp)


def main():
    parser = argparse.ArgumentParser(description="Size the 63 comparators at tt 27 C on lone chains.")
    parser.add_argument("--out", default="build/skew/size", help="run folder")
    parser.add_argument("--v-lo", type=float, default=chain.V_LO)
    parser.add_argument("--v-hi", type=float, default=chain.V_HI)
    parser.add_argument("--length", type=float, default=chain.COMPARATOR_L_UM, help="comparator L in um")
    arguments = parser.parse_args()

    started = time.time()
    folder = Path(arguments.out)
    corner = chain.Corner("tt", "mos_tt", 27.0)
    goal = chain.targets(arguments.v_lo, arguments.v_hi)
    length = arguments.length

    # Pick the booster pmos width
    booster_wp, booster_vm = size_booster(corner, folder)
    print(f"booster: wn {chain.BOOSTER_WN_UM} um, wp {booster_wp} um, VM {booster_vm:.4f} V at tt", flush=True)

    def measure(log_ratios, stem):
        sizes = [chain.widths_from_ratio(x, length) for x in log_ratios]
        return chain.chain_thresholds(corner, sizes, booster_wp, folder, stem, length) - goal

    # Run secant steps on log(Wp/Wn) for every chain at once
    previous_x = (goal - GUESS_CENTRE_V) / GUESS_SLOPE_V
    previous_error = measure(previous_x, "step0")
    print(f"step 0: worst residual {np.max(np.abs(previous_error)) * 1e3:.3f} mV", flush=True)
    current_x = previous_x - previous_error / GUESS_SLOPE_V
    current_error = None
    for step in range(1, SECANT_STEPS + 1):
        current_error = measure(current_x, f"step{step}")
        worst = np.max(np.abs(current_error))
        print(f"step {step}: worst residual {worst * 1e3:.4f} mV", flush=True)
        if worst < TOLERANCE_V:
            break
        # Fall back to the guessed slope where a chain has not moved
        moved = np.abs(current_x - previous_x) > 1e-12
        slope = np.full_like(current_x, GUESS_SLOPE_V)
        slope[moved] = (current_error - previous_error)[moved] / (current_x - previous_x)[moved]
        slope = np.where(slope > 0.02, slope, GUESS_SLOPE_V)
        next_x = current_x - np.clip(current_error / slope, -0.5, 0.5)
        previous_x, previous_error = current_x, current_error
        current_x = next_x
    else:
        print(f"error: secant did not reach {TOLERANCE_V * 1e6:.0f} uV in {SECANT_STEPS} steps", file=sys.stderr)
        return 1

    # Snap the larger width to the grid both ways and keep the nearer
    exact = [chain.widths_from_ratio(x, length) for x in current_x]
    below = [with_larger_width(s, math.floor(larger_width(s) / chain.GRID_UM) * chain.GRID_UM) for s in exact]
    above = [with_larger_width(s, math.ceil(larger_width(s) / chain.GRID_UM) * chain.GRID_UM) for s in exact]
    below = [chain.Size(chain.snap(s.wn), chain.snap(s.wp)) for s in below]
    above = [chain.Size(chain.snap(s.wn), chain.snap(s.wp)) for s in above]
    vt_below = chain.chain_thresholds(corner, below, booster_wp, folder, "grid_below", length)
    vt_above = chain.chain_thresholds(corner, above, booster_wp, folder, "grid_above", length)
    pick_above = np.abs(vt_above - goal) < np.abs(vt_below - goal)
    sizes = [a if up else b for a, b, up in zip(above, below, pick_above)]
    thresholds = np.where(pick_above, vt_above, vt_below)
    unbracketed = [int(k) + 1 for k in np.flatnonzero(np.sign(vt_above - goal) == np.sign(vt_below - goal))]
    if unbracketed:
        print(f"note: grid neighbours do not bracket the target at k = {unbracketed}", flush=True)

    # Write the table
    path = folder / "sizes.csv"
    rows = ["k,target_v,l_um,wn_um,wp_um,vt_tt_v,residual_mv"]
    for k, (size, target, vt) in enumerate(zip(sizes, goal, thresholds), start=1):
        rows.append(f"{k},{target:.6f},{length:g},{size.wn:.3f},{size.wp:.3f},{vt:.6f},{(vt - target) * 1e3:.4f}")
    rows.append(f"booster,,{chain.BOOSTER_LN_UM:g}/{chain.BOOSTER_LP_UM:g},{chain.BOOSTER_WN_UM:.3f},{booster_wp:.3f},{booster_vm:.6f},")
    path.write_text("\n".join(rows) + "\n")

    residual = (thresholds - goal) * 1e3
    print(f"sized {len(sizes)} comparators: residual {residual.min():+.3f} to {residual.max():+.3f} mV", flush=True)
    print(f"wrote {path} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
