"""Tests of the mirror deck, and the 1:4 ratio against a lone unit"""

from pathlib import Path

import pytest

import deckrun

HERE = Path(__file__).resolve().parent
VIEWS = HERE.parents[1] / "build" / "views"
CURRENT = 10e-6
MIRRORS = {"mirror_n1x4": "nmos", "mirror_p1x4": "pmos"}


def run_deck(name, cells, folder):
    figures, problems, _ = deckrun.run_deck(HERE / f"{name}.sp", cells, folder)
    return figures, problems


# Deck on ideal cells


def ideal_cells(n_ratio=4.0, n_slope=0.0, p_ratio=4.0, p_slope=0.0):
    # A 100 kOhm diode puts each input 1 V from its rail at 10 uA.
    return "\n".join([
        ".subckt mirror_n1x4 in out vss",
        "rdiode in vss 100k",
        f"bout out vss i = {{{n_ratio} * v(in, vss) / 100k * (1 + {n_slope} * v(out, in))}}",
        ".ends",
        ".subckt mirror_p1x4 in out vdd",
        "rdiode vdd in 100k",
        f"bout vdd out i = {{{p_ratio} * v(vdd, in) / 100k * (1 + {p_slope} * v(in, out))}}",
        ".ends",
    ])


def test_exact_mirrors_read_zero(tmp_path):
    figures, problems = run_deck("mirror", ideal_cells(), tmp_path)
    print(f"exact 1:4: {figures}")
    assert not problems
    assert figures["n_vin_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["p_vin_v"] == pytest.approx(2.3, abs=1e-6)
    for figure in ("n_error_pct", "n_error_1v_pct", "p_error_pct", "p_error_1v_pct"):
        assert figures[figure] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("n_scale, p_scale", [(1.0101, 0.9899), (0.9899, 1.0101)])
def test_ratio_just_past_one_percent(tmp_path, n_scale, p_scale):
    figures, problems = run_deck("mirror", ideal_cells(n_ratio=4 * n_scale, p_ratio=4 * p_scale), tmp_path)
    print(f"ratio scaled {n_scale} and {p_scale}: {figures['n_error_pct']:+.4f} %, {figures['p_error_pct']:+.4f} %")
    assert not problems
    assert figures["n_error_pct"] == pytest.approx((n_scale - 1) * 100, abs=1e-6)
    assert figures["p_error_pct"] == pytest.approx((p_scale - 1) * 100, abs=1e-6)
    assert figures["n_error_1v_pct"] == pytest.approx((n_scale - 1) * 100, abs=1e-6)


@pytest.mark.parametrize("n_slope, p_slope", [(0.0501, -0.0501), (-0.0501, 0.0501)])
def test_output_conductance_just_past_five_percent(tmp_path, n_slope, p_slope):
    # Each output moves 1 V away from its diode, so the error is the slope per volt.
    figures, problems = run_deck("mirror", ideal_cells(n_slope=n_slope, p_slope=p_slope), tmp_path)
    print(f"slopes {n_slope} and {p_slope}: {figures['n_error_1v_pct']:+.4f} %, {figures['p_error_1v_pct']:+.4f} %")
    assert not problems
    assert figures["n_error_1v_pct"] == pytest.approx(n_slope * 100, abs=1e-6)
    assert figures["p_error_1v_pct"] == pytest.approx(p_slope * 100, abs=1e-6)
    assert figures["n_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["p_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_half_mirror_reads_minus_fifty(tmp_path):
    figures, problems = run_deck("mirror", ideal_cells(n_ratio=2.0, p_ratio=2.0), tmp_path)
    print(f"1:2 in place of 1:4: {figures['n_error_pct']:+.4f} %, {figures['p_error_pct']:+.4f} %")
    assert not problems
    assert figures["n_error_pct"] == pytest.approx(-50.0, abs=1e-6)
    assert figures["p_error_pct"] == pytest.approx(-50.0, abs=1e-6)


@pytest.mark.parametrize("kept", ["", "mirror_n1x4", "mirror_p1x4"])
def test_missing_mirror_fails(tmp_path, kept):
    cells = ideal_cells()
    if kept:
        start = cells.index(f".subckt {kept}")
        cells = cells[start:cells.index(".ends", start) + len(".ends")]
    else:
        cells = ""
    _, problems = run_deck("mirror", cells, tmp_path)
    print(f"only {kept or 'no mirror'}: {problems}")
    assert problems


# Ratio against a lone unit at tt


def diode_unit(netlist, name):
    """Model, w, l and ng of the diode unit: the device line of `name` with drain and gate on in."""
    inside = False
    for line in netlist.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", name]:
            inside = True
        elif tokens[:1] == [".ends"]:
            inside = False
        elif inside and len(tokens) >= 8 and tokens[0].upper().startswith("XM") and tokens[1] == tokens[2] == "in":
            sizes = dict(token.split("=", 1) for token in tokens[6:])
            return tokens[5], sizes["w"], sizes["l"], sizes["ng"]
    raise ValueError(f"{name}: no device line with drain and gate on in")


def compare(name, netlist, folder):
    """Mirror currents over the lone unit's current at the diode's voltage: (out / 4 units, in / 1 unit)."""
    pmos = MIRRORS[name] == "pmos"
    rail = "vdd" if pmos else "0"
    feed = f"iin in 0 {CURRENT}" if pmos else f"iin vdd in {CURRENT}"
    mirror = "\n".join([".lib cornerMOShv.lib mos_tt", netlist, "vsupply vdd 0 3.3", feed, f"xdut in out {rail} {name}",
                        "ehold hold 0 in 0 1", "vsense hold out 0" if not pmos else "vsense out hold 0"])
    source = folder / "decks"
    source.mkdir(exist_ok=True)
    (source / "mirror_op.sp").write_text("Mirror at its operating point\n.control\nop\nlet vin_v = v(in)\n"
                                         "let iout_a = i(vsense)\nprint vin_v iout_a\n.endc\n.end\n")
    run = folder / "mirror"
    run.mkdir(exist_ok=True)
    figures, problems, _ = deckrun.run_deck(source / "mirror_op.sp", mirror, run, spiceinit=deckrun.KIT_SPICEINIT)
    if problems or "vin_v" not in figures:
        raise RuntimeError(f"{name}: the mirror did not run: {problems}")

    model, w, l, ng = diode_unit(netlist, name)
    vin = figures["vin_v"]
    unit = "\n".join([".lib cornerMOShv.lib mos_tt", "vsupply vdd 0 3.3", f"vbias bias 0 {vin}",
                      "vsense bias d 0" if not pmos else "vsense d bias 0",
                      f"xunit d bias {rail} {rail} {model} w={w} l={l} ng={ng}"])
    (source / "unit_op.sp").write_text("Lone unit at the diode's voltage\n.control\nop\nlet iunit_a = i(vsense)\n"
                                       "print iunit_a\n.endc\n.end\n")
    run = folder / "unit"
    run.mkdir(exist_ok=True)
    unit_figures, problems, _ = deckrun.run_deck(source / "unit_op.sp", unit, run, spiceinit=deckrun.KIT_SPICEINIT)
    if problems or "iunit_a" not in unit_figures:
        raise RuntimeError(f"{name}: the unit did not run: {problems}")
    iunit = unit_figures["iunit_a"]
    return figures["iout_a"] / (4 * iunit), CURRENT / iunit, vin


def within_one_percent(ratios):
    return all(abs(ratio - 1) <= 0.01 for ratio in ratios)


@pytest.mark.parametrize("name", sorted(MIRRORS))
def test_mirror_gives_four_units(tmp_path, name):
    netlist = (VIEWS / f"{name}.spice").read_text()
    out_ratio, in_ratio, vin = compare(name, netlist, tmp_path)
    print(f"{name}: diode at {vin:.4f} V, out against 4 units {(out_ratio - 1) * 100:+.5f} %, "
          f"in against 1 unit {(in_ratio - 1) * 100:+.5f} %")
    assert within_one_percent((out_ratio, in_ratio))


def half_mirror(netlist):
    # drop two of the four output lines
    lines = netlist.splitlines()
    outputs = [i for i, line in enumerate(lines) if line.startswith("XM") and line.split()[1] == "out"]
    return "\n".join(line for i, line in enumerate(lines) if i not in outputs[:2])


def swapped_ports(netlist, name):
    return netlist.replace(f".subckt {name} in out ", f".subckt {name} out in ")


@pytest.mark.parametrize("fault", ["half", "swapped"])
@pytest.mark.parametrize("name", sorted(MIRRORS))
def test_comparison_catches_wrong_mirrors(tmp_path, name, fault):
    netlist = (VIEWS / f"{name}.spice").read_text()
    wrong = half_mirror(netlist) if fault == "half" else swapped_ports(netlist, name)
    assert wrong != netlist
    out_ratio, in_ratio, _ = compare(name, wrong, tmp_path)
    print(f"{name} {fault}: out / 4 units {out_ratio:.5f}, in / 1 unit {in_ratio:.5f}")
    assert not within_one_percent((out_ratio, in_ratio))


def test_comparison_needs_a_diode_line():
    print("diode line: a netlist with outputs alone, and an empty one")
    with pytest.raises(ValueError):
        diode_unit(".subckt mirror_n1x4 in out vss\nXM1 out in vss vss sg13_hv_nmos w=4u l=4u ng=2\n.ends\n", "mirror_n1x4")
    with pytest.raises(ValueError):
        diode_unit("", "mirror_n1x4")


def test_comparison_fails_without_the_mirror(tmp_path):
    print("comparison on an empty netlist")
    with pytest.raises(RuntimeError):
        compare("mirror_n1x4", "", tmp_path)
