#!/usr/bin/env python3
# Bank linearity over corners

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import chain
import squarelaw
from linearity import LIMIT_LSB, linearity

SIGNOFF = [
    chain.Corner("tt_27", "mos_tt", 27),
    chain.Corner("ss_m40", "mos_ss", -40),
    chain.Corner("ss_85", "mos_ss", 85),
    chain.Corner("ff_m40", "mos_ff", -40),
    chain.Corner("ff_85", "mos_ff", 85),
]
SKEW = [
    chain.Corner("sf_27", "mos_sf", 27),
    chain.Corner("fs_27", "mos_fs", 27),
    chain.Corner("sf_m40", "mos_sf", -40),
    chain.Corner("sf_85", "mos_sf", 85),
    chain.Corner("fs_m40", "mos_fs", -40),
    chain.Corner("fs_85", "mos_fs", 85),
]
SUPPLY = [
    chain.Corner("ff_85_3v0", "mos_ff", 85, 3.0),
    chain.Corner("ss_m40_3v0", "mos_ss", -40, 3.0),
    chain.Corner("sf_85_3v0", "mos_sf", 85, 3.0),
    chain.Corner("fs_m40_3v0", "mos_fs", -40, 3.0),
]
HIGH_SUPPLY = [
    chain.Corner("ff_m40_3v6", "mos_ff", -40, 3.6),
    chain.Corner("fs_m40_3v6", "mos_fs", -40, 3.6),
    chain.Corner("sf_85_3v6", "mos_sf", 85, 3.6),
]
GROUPS = {"signoff": SIGNOFF, "skew": SKEW, "supply": SUPPLY, "high": HIGH_SUPPLY}
WORKERS = 2


def device_fit(corner, folder, length_um):
    """Square-law Vt and beta of one nmos and one pmos of the floor area at |Vds| = VDD/2."""
    half = corner.vdd / 2
    width_um = chain.SMALL_AREA_UM2 / length_um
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
    sweep, data = chain.run_deck(deck, folder, "drive", 2)
    vtn, beta_n = squarelaw.fit_device(sweep, -data[:, 0])
    vtp, beta_p = squarelaw.fit_device(sweep, data[:, 1])
    return vtn, vtp, beta_n, beta_p


def run_corner(corner, bank, root, stages):
    started = time.time()
    folder = Path(root) / corner.name
    thresholds = chain.chain_thresholds(corner, bank.sizes, bank.booster_wp, folder, "chains", bank.length_um, stages)
    device = device_fit(corner, folder, bank.length_um)
    rows = ["k,vt_v"] + [f"{k},{vt:.7f}" for k, vt in enumerate(thresholds, start=1)]
    (folder / "vt.csv").write_text("\n".join(rows) + "\n")
    elapsed = time.time() - started
    print(f"{corner.name}: done in {elapsed:.0f} s", flush=True)
    return corner, thresholds, device, elapsed


def main():
    parser = argparse.ArgumentParser(description="Thresholds and linearity of the sized bank at each corner.")
    parser.add_argument("--sizes", default="build/skew/size/sizes.csv")
    parser.add_argument("--out", default="build/skew/corners", help="run folder, one subfolder per corner")
    parser.add_argument("--groups", default="signoff,skew,supply,high")
    parser.add_argument("--stages", type=int, default=chain.BOOSTER_STAGES,
                        help="booster stages after the comparator, 0 reads the comparator output")
    arguments = parser.parse_args()

    started = time.time()
    bank = chain.read_sizes(arguments.sizes)
    unknown = [group for group in arguments.groups.split(",") if group not in GROUPS]
    if unknown:
        parser.error(f"unknown corner groups {unknown}, choose from {sorted(GROUPS)}")
    corners = [corner for group in arguments.groups.split(",") for corner in GROUPS[group]]

    # Keep tt in every run because the square-law reading is taken against it
    if SIGNOFF[0] not in corners:
        corners.insert(0, SIGNOFF[0])
    print(f"{len(bank.sizes)} comparators, L {bank.length_um:g} um, booster wp {bank.booster_wp} um, "
          f"{arguments.stages} booster stages, {len(corners)} corners on {WORKERS} workers", flush=True)

    # Run corners two at a time, one ngspice thread each
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, bank, arguments.out, arguments.stages), corners))

    # Tabulate linearity beside the square-law reading of each corner
    reference = next(device for corner, _, device, _ in results if corner.name == "tt_27")
    header = ("corner,group,vdd_v,temp_c,vt1_v,vt63_v,lsb_mv,dnl_min,dnl_min_k,dnl_max,dnl_max_k,"
              "inl_min,inl_min_k,inl_max,inl_max_k,inl_worst,inl_worst_k,vtn_v,vtp_v,beta_n_rel,beta_p_rel,"
              "beta_ratio_rel,inl_squarelaw_worst,verdict")
    rows = [header]
    print()
    print(f"{'corner':<16}{'LSB mV':>8}{'DNL min':>9}{'DNL max':>9}{'INL min':>9}{'INL max':>9}{'at k':>6}"
          f"{'bn/bp':>8}{'sq-law':>8}  verdict")
    for corner, thresholds, device, _ in results:
        group = next(name for name, members in GROUPS.items() if corner in members)
        result = linearity(thresholds, count=chain.COUNT)
        dnl_low, dnl_high = result.dnl_min(), result.dnl_max()
        inl_low, inl_high, worst = result.inl_min(), result.inl_max(), result.inl_worst()
        vtn, vtp, beta_n, beta_p = device
        beta_n_rel, beta_p_rel = beta_n / reference[2], beta_p / reference[3]
        predicted = squarelaw.moved_thresholds(
            bank.targets, (chain.VDD, reference[0], reference[1]), (corner.vdd, vtn, vtp), beta_n_rel / beta_p_rel)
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
    summary = Path(arguments.out) / "summary.csv"
    summary.write_text("\n".join(rows) + "\n")
    print(f"\nwrote {summary} in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
