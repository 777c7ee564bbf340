#!/usr/bin/env python3
# Bank linearity over corners

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import bank  # noqa: E402
import generator  # noqa: E402
import squarelaw  # noqa: E402
from bank import Corner  # noqa: E402
from post.linearity import LIMIT_LSB, linearity  # noqa: E402

SKEW = (Corner("sf", 27), Corner("fs", 27), Corner("sf", -40), Corner("sf", 85), Corner("fs", -40), Corner("fs", 85))
SUPPLY = (Corner("ff", 85, 3.0), Corner("ss", -40, 3.0), Corner("sf", 85, 3.0), Corner("fs", -40, 3.0))
HIGH_SUPPLY = (Corner("ff", -40, 3.6), Corner("fs", -40, 3.6), Corner("sf", 85, 3.6))
GROUPS = {"signoff": bank.SIGNOFF, "skew": SKEW, "supply": SUPPLY, "high": HIGH_SUPPLY}
REFERENCE = bank.SIGNOFF[0]
WORKERS = 4


def device_fit(corner, folder, width_um, length_um):
    """Square-law Vt and beta of one nmos and one pmos of the smaller device's size at |Vds| = VDD/2."""
    half = corner.vdd / 2
    deck = "\n".join([
        "* device drive",
        f".lib cornerMOShv.lib {corner.model}",
        f".temp {corner.temperature:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        "vgs gn 0 0",
        "ep gp vdd gn 0 -1",
        f"vdn dn 0 {half:g}",
        f"vdp dp vdd {-half:g}",
        f"XN dn gn 0 0 sg13_hv_nmos w={width_um:.6g}u l={length_um:.6g}u ng=1",
        f"XP dp gp vdd vdd sg13_hv_pmos w={width_um:.6g}u l={length_um:.6g}u ng=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc vgs 0 {corner.vdd:g} 5m",
        "wrdata drive.txt i(vdn) i(vdp)",
        ".endc",
        ".end",
    ]) + "\n"
    sweep, data = bank.run_deck(deck, folder, "drive", 2)
    vtn, beta_n = squarelaw.fit_device(sweep, -data[:, 0])
    vtp, beta_p = squarelaw.fit_device(sweep, data[:, 1])
    return vtn, vtp, beta_n, beta_p


def run_corner(netlist, corner, root, design):
    started = time.monotonic()
    folder = Path(root) / corner.name
    thresholds = bank.measure(netlist, corner, folder)
    comparator = design["comparator"]
    device = device_fit(corner, folder, comparator["small_w_um"], comparator["l_um"])
    elapsed = time.monotonic() - started
    print(f"{corner.name}: done in {elapsed:.0f} s", flush=True)
    return corner, thresholds, device


def main():
    parser = argparse.ArgumentParser(description="Thresholds and linearity of the generated bank at each corner.")
    parser.add_argument("--design", default="data/design_point.toml")
    parser.add_argument("--fit", default="data/hv_fit.toml", help="square-law fit at the design's comparator length")
    parser.add_argument("--sizing", help="sizing table to use instead of running ketiq size")
    parser.add_argument("--out", default="build/skew/corners", help="run folder, one subfolder per corner")
    parser.add_argument("--groups", default="signoff,skew,supply,high")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice processes at a time")
    arguments = parser.parse_args()

    started = time.monotonic()
    unknown = [group for group in arguments.groups.split(",") if group not in GROUPS]
    if unknown:
        parser.error(f"unknown corner groups {unknown}, choose from {sorted(GROUPS)}")
    if not 1 <= arguments.jobs <= WORKERS:
        parser.error(f"--jobs must lie between 1 and {WORKERS}")
    corners = [corner for group in arguments.groups.split(",") for corner in GROUPS[group]]

    # Keep tt in every run because the square-law reading is taken against it
    if REFERENCE not in corners:
        corners.insert(0, REFERENCE)

    # Size the bank and write its slices
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    design = generator.read_design(arguments.design)
    ketiq = generator.snapshot(out)
    if arguments.sizing:
        sizing_path = Path(arguments.sizing)
    else:
        sizing_path = out / "sizing.csv"
        print(f"ketiq size into {sizing_path}", flush=True)
        elapsed = generator.size(arguments.design, arguments.fit, sizing_path, out / "size", arguments.jobs, ketiq)
        print(f"  sized in {elapsed:.0f} s", flush=True)
    sizing = bank.read_sizing(sizing_path)
    netlist = out / "slices.spice"
    generator.slices(arguments.design, sizing_path, netlist, ketiq)
    bank.read_slices(netlist)
    comparator = design["comparator"]
    print(f"{len(sizing.rows)} slices, L_c {comparator['l_um']:g} um, range {design['v_lo']:g} V to {design['v_hi']:g} V, "
          f"{len(corners)} corners on {arguments.jobs} workers", flush=True)

    # Run the corners through the pool, one ngspice thread each
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(netlist, corner, out, design), corners))

    # Tabulate linearity beside the square-law reading of each corner
    reference = next(device for corner, _, device in results if corner == REFERENCE)
    header = ("corner,group,vdd_v,temp_c,vt1_v,vt63_v,lsb_mv,dnl_min,dnl_min_k,dnl_max,dnl_max_k,"
              "inl_min,inl_min_k,inl_max,inl_max_k,inl_worst,inl_worst_k,vtn_v,vtp_v,beta_n_rel,beta_p_rel,"
              "beta_ratio_rel,inl_squarelaw_worst,verdict")
    rows = [header]
    print()
    print(f"{'corner':<16}{'LSB mV':>8}{'DNL min':>9}{'DNL max':>9}{'INL min':>9}{'INL max':>9}{'at k':>6}"
          f"{'bn/bp':>8}{'sq-law':>8}  verdict")
    for corner, thresholds, device in results:
        group = next(name for name, members in GROUPS.items() if corner in members)
        result = linearity(thresholds, count=bank.COUNT)
        dnl_low, dnl_high = result.dnl_min(), result.dnl_max()
        inl_low, inl_high, worst = result.inl_min(), result.inl_max(), result.inl_worst()
        vtn, vtp, beta_n, beta_p = device
        beta_n_rel, beta_p_rel = beta_n / reference[2], beta_p / reference[3]
        predicted = squarelaw.moved_thresholds(
            sizing.targets, (design["vdd"], reference[0], reference[1]), (corner.vdd, vtn, vtp), beta_n_rel / beta_p_rel)
        predicted_worst = linearity(predicted).inl_worst().value
        verdict = "pass" if result.passes(LIMIT_LSB) else "FAIL"
        rows.append(
            f"{corner.name},{group},{corner.vdd:g},{corner.temperature:g},{thresholds[0]:.6f},{thresholds[-1]:.6f},"
            f"{result.lsb * 1e3:.4f},{dnl_low.value:.4f},{dnl_low.index},{dnl_high.value:.4f},{dnl_high.index},"
            f"{inl_low.value:.4f},{inl_low.index},{inl_high.value:.4f},{inl_high.index},{worst.value:.4f},{worst.index},"
            f"{vtn:.4f},{vtp:.4f},{beta_n_rel:.4f},{beta_p_rel:.4f},{beta_n_rel / beta_p_rel:.4f},{predicted_worst:.4f},{verdict}"
        )
        print(f"{corner.label:<16}{result.lsb * 1e3:8.3f}{dnl_low.value:+9.3f}{dnl_high.value:+9.3f}"
              f"{inl_low.value:+9.3f}{inl_high.value:+9.3f}{worst.index:6d}"
              f"{beta_n_rel / beta_p_rel:8.3f}{predicted_worst:+8.3f}  {verdict}")
    summary = out / "summary.csv"
    summary.write_text("\n".join(rows) + "\n")
    print(f"\nwrote {summary} in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bank.SizingError, bank.NetlistError, bank.SimulationError, bank.MeasureError,
            generator.GeneratorError) as error:
        sys.exit(f"corners: {error}")
