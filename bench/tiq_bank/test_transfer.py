# Transfer bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import deckrun
from post.linearity import linearity

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SCRIPT = HERE.parent / "post" / "linearity.py"
COUNT = 63
DECKS = ("transfer", "transfer_long")

# Coarse grid of both decks, and the fine step and bound of the short form
WINDOW_START = 0.6
COARSE_STEP = 5e-3
FINE_STEP = 0.5e-3
BOUND = FINE_STEP / 2
POINTS_PER_BRACKET = 11

# An output swings across its threshold within about 5 uV, as steeply as the real bank's
WIDTH = 2e-6

# Enable of each slice's group in the bank's own logic levels
HIGH = "u(v({0}) - v(vdd) / 2)"
GROUPS = {
    "A": HIGH.format("en"),
    "B": f"{HIGH.format('en')} * (1 - (1 - {HIGH.format('r1')}) * (1 - {HIGH.format('r0')}))",
    "C": f"{HIGH.format('en')} * {HIGH.format('r1')}",
    "D": f"{HIGH.format('en')} * {HIGH.format('r1')} * {HIGH.format('r0')}",
}


def group(k):
    return "A" if k % 8 == 0 else "B" if k % 8 == 4 else "C" if k % 4 == 2 else "D"


def step(threshold, swing="v(vdd)", falling=False, shift=""):
    sign = "-" if falling else ""
    return f"{swing} * 0.5 * (1 + tanh({sign}(v(vin) - {threshold}{shift}) / {WIDTH}))"


def pulse(start, stop, swing="v(vdd)"):
    return f"{swing} * 0.5 * (tanh((v(vin) - {start}) / {WIDTH}) - tanh((v(vin) - {stop}) / {WIDTH}))"


def bank_cell(thresholds, swing="v(vdd)", falling=(), shapes=None):
    """tiq_bank with a steep tanh at each threshold; None leaves that output low, the outputs listed
    in falling fall through their threshold instead of rising, and shapes replaces an output's
    expression."""
    shapes = shapes or {}
    outputs = [f"t{k}" for k in range(1, COUNT + 1)]
    lines = [".subckt tiq_bank vin en r1 r0", *(f"+ {' '.join(outputs[i:i + 16])}" for i in range(0, COUNT, 16)),
             "+ vdd vss"]
    for k, threshold in enumerate(thresholds, 1):
        if k in shapes:
            rise = shapes[k]
        else:
            rise = "0" if threshold is None else step(threshold, swing, k in falling)
        lines += [f"bt{k} t{k} vss v = {{{GROUPS[group(k)]} * ({rise})}}", f"rt{k} t{k} vss 1meg"]
    lines.append(".ends")
    return "\n".join(lines)


def on_grid(first=1.01425, lsb=0.014):
    """Thresholds halfway between two fine points, where the short form reads them exactly."""
    return first + lsb * np.arange(COUNT)


def bowed(first=1.0140625, lsb=0.0140625, bow=0.2):
    """Thresholds with a parabolic INL of the given size in LSB at mid-range."""
    k = np.arange(COUNT)
    return first + lsb * (k + bow * (1 - ((k - 31) / 31) ** 2))


def brackets(thresholds):
    return {int((value - WINDOW_START) // COARSE_STEP) for value in thresholds if value is not None}


def run(folder, thresholds, params="", deck="transfer", **cell):
    """Deck figures and problems, then the post script's exit code, figures and message."""
    figures, problems, log = deckrun.run_deck(HERE / f"{deck}.sp", bank_cell(thresholds, **cell), folder, params)
    (folder / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder / "run.log")], capture_output=True, text=True)
    post = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    print(done.stdout + done.stderr)
    return figures, problems, log, done.returncode, post, done.stderr.strip()


def read(figures, outputs=range(1, COUNT + 1)):
    return np.array([figures[f"vt{k}"] for k in outputs])


def rows(log):
    return [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", log)]


# Short form


def test_bank_on_the_fine_grid_reads_exactly(tmp_path):
    # VT_k = 1.01425 V + 14 mV (k - 1), each halfway between two fine points, with VT_32 moved
    # up 2 mV and VT_10 down 1 mV. LSB = 14 mV, so INL_32 = DNL_31 = +2/14 = +0.142857,
    # DNL_32 = -0.142857, INL_10 = DNL_9 = -1/14 = -0.071429 and DNL_10 = +0.071429.
    thresholds = on_grid()
    thresholds[31] += 2e-3
    thresholds[9] -= 1e-3
    figures, problems, log, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert np.max(np.abs(read(figures) - thresholds)) < 1e-6

    assert post["lsb_mv"] == pytest.approx(14.0, abs=1e-6)
    assert (post["dnl6_max_lsb"], post["dnl6_max_code"]) == (pytest.approx(2 / 14, abs=1e-4), 31)
    assert (post["dnl6_min_lsb"], post["dnl6_min_code"]) == (pytest.approx(-2 / 14, abs=1e-4), 32)
    assert (post["inl6_max_lsb"], post["inl6_max_code"]) == (pytest.approx(2 / 14, abs=1e-4), 32)
    assert (post["inl6_min_lsb"], post["inl6_min_code"]) == (pytest.approx(-1 / 14, abs=1e-4), 10)
    assert (post["missing_codes"], post["no_missing_codes"]) == (0, 1)
    assert post["vt_bound_mv"] == pytest.approx(0.25, abs=1e-6)
    assert post["vt_bound_lsb"] == pytest.approx(0.25 / 14, abs=1e-6)


def test_steep_bank_reads_within_the_bound(tmp_path):
    thresholds = bowed()
    figures, problems, log, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    error = read(figures) - thresholds
    print(f"largest reading error {np.max(np.abs(error)) * 1e6:.1f} uV at k = {np.argmax(np.abs(error)) + 1}")
    assert np.max(np.abs(error)) <= BOUND + WIDTH
    assert figures["fine_step_mv"] == pytest.approx(FINE_STEP * 1e3)

    # The coarse grid over the window, then a lead point and 11 points in each bracket that holds a crossing
    assert rows(log) == [361, 1 + POINTS_PER_BRACKET * len(brackets(thresholds))]

    expected = linearity(read(figures))
    for name, extreme in (("dnl6_max", expected.dnl_max()), ("dnl6_min", expected.dnl_min()),
                          ("inl6_max", expected.inl_max()), ("inl6_min", expected.inl_min())):
        assert (post[f"{name}_lsb"], post[f"{name}_code"]) == (pytest.approx(extreme.value, abs=1e-5), extreme.index)
    assert post["inl6_max_lsb"] == pytest.approx(0.2, abs=2 * BOUND / 0.0140625)


def test_crossing_in_the_first_interval_of_the_list_is_read(tmp_path):
    # VT_1 = 1.01025 V lies between the first two points of its bracket (1.0100 V and 1.0105 V),
    # the first interval of the list sweep but for its lead point
    thresholds = on_grid()
    thresholds[0] = 1.01025
    figures, problems, log, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert figures["vt1"] == pytest.approx(1.01025, abs=1e-6)


def test_two_outputs_in_one_bracket_are_both_read(tmp_path):
    # VT_20 = 1.28025 V and VT_21 = 1.28225 V share the bracket from 1.280 V to 1.285 V
    thresholds = on_grid()
    thresholds[20] = thresholds[19] + 2e-3
    figures, problems, log, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert np.max(np.abs(read(figures) - thresholds)) < 1e-6
    assert len(brackets(thresholds)) == 62 and rows(log) == [361, 1 + 62 * POINTS_PER_BRACKET]
    assert post["dnl6_min_lsb"] == pytest.approx(2 / 14 - 1, abs=1e-4) and post["dnl6_min_code"] == 20


def test_window_follows_a_shifted_bank(tmp_path):
    thresholds = on_grid(first=1.18125)
    thresholds[31] -= 3e-3
    figures, problems, _, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert figures["vt63"] == pytest.approx(thresholds[-1], abs=1e-6)
    assert post["inl6_min_lsb"] == pytest.approx(-3 / 14, abs=1e-4) and post["inl6_min_code"] == 32


@pytest.mark.parametrize("supply, shift", [("3.3", 2e-3), ("3.0", 0)])
def test_threshold_follows_the_supply(tmp_path, supply, shift):
    # Each output steps to 1.6 V at its threshold and on to 3.3 V 2 mV above it, so it crosses
    # VDD/2 at the second step at 3.3 V and at the first at 3.0 V. The middle level moves the
    # interpolated reading off the middle of its fine step, but within the bound.
    thresholds = on_grid()
    shapes = {k: f"1.6 * 0.5 * (1 + tanh((v(vin) - {value}) / {WIDTH})) + {step(value, '1.7', shift=' - 2m')}"
              for k, value in enumerate(thresholds, 1)}
    figures, problems, _, code, _, _ = run(tmp_path, list(thresholds), f".param vdd={supply}", shapes=shapes)
    assert not problems and code == 0
    assert np.max(np.abs(read(figures) - thresholds - shift)) <= BOUND + WIDTH


def test_swapped_pair(tmp_path):
    thresholds = on_grid()
    thresholds[[29, 30]] = thresholds[[30, 29]]
    figures, problems, _, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert figures["vt30"] > figures["vt31"]
    assert post["dnl6_min_lsb"] == pytest.approx(-2, abs=1e-4) and post["dnl6_min_code"] == 30
    assert (post["missing_codes"], post["no_missing_codes"]) == (1, 0)


def test_crossing_outside_its_bracket_fails(tmp_path):
    # t40 also rises for 0.4 mV around 1.2825 V, inside t20's bracket and between two coarse
    # points, so the list sweep sees t40 rise first outside its own bracket
    thresholds = on_grid()
    shapes = {40: f"{step(thresholds[39])} + {pulse(1.2823, 1.2827)}"}
    _, problems, log, code, post, message = run(tmp_path, list(thresholds), shapes=shapes)
    assert not problems and "bracket error: t40 crosses outside its bracket" in log
    assert code == 1 and post == {} and "bracket error: t40" in message


# Cases that both decks share


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("stuck", ["low", "high"])
def test_output_that_never_crosses(tmp_path, deck, stuck):
    thresholds = list(on_grid())
    thresholds[16] = None if stuck == "low" else 0.3
    figures, problems, log, code, post, message = run(tmp_path, thresholds, deck=deck)
    assert not problems and "vt17 never crosses between 0.6 V and 2.4 V" in log and "vt17" not in figures
    assert code == 0 and "t17 never crosses" in message
    assert (post["missing_codes"], post["no_missing_codes"]) == (1, 0)
    assert not any(name.startswith(("dnl6", "inl6")) for name in post)


@pytest.mark.parametrize("deck", DECKS)
def test_falling_output_is_a_missing_code(tmp_path, deck):
    # An output of the wrong polarity crosses VDD/2 once, but never rising, so it reads as a
    # missing code rather than a threshold
    figures, problems, log, code, post, message = run(tmp_path, list(on_grid()), deck=deck, falling=(32,))
    assert not problems and "vt32 never crosses" in log and "vt32" not in figures
    assert code == 0 and (post["missing_codes"], post["no_missing_codes"]) == (1, 0)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("end", [1, 63])
def test_falling_end_is_a_window_error(tmp_path, deck, end):
    _, problems, log, code, post, _ = run(tmp_path, list(on_grid()), deck=deck, falling=(end,))
    assert not problems and f"window error: t{end} does not cross between 0.6 V and 2.4 V" in log
    assert code == 1 and post == {}


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("end, threshold", [(1, 0.58), (63, 2.45), (63, None)])
def test_end_outside_the_coarse_sweep_is_a_window_error(tmp_path, deck, end, threshold):
    thresholds = list(on_grid())
    thresholds[end - 1] = threshold
    figures, problems, log, code, post, message = run(tmp_path, thresholds, deck=deck)
    assert not problems and f"window error: t{end} does not cross between 0.6 V and 2.4 V" in log
    assert not any(name.startswith("vt") for name in figures)
    assert code == 1 and post == {} and f"window error: t{end}" in message


@pytest.mark.parametrize("deck", DECKS)
def test_last_end_below_the_first_is_a_window_error(tmp_path, deck):
    thresholds = list(on_grid())
    thresholds[62] = 0.9
    _, problems, log, code, post, message = run(tmp_path, thresholds, deck=deck)
    assert not problems and "window error: t63 crosses below t1" in log
    assert code == 1 and post == {} and "window error" in message


# Long form


def test_bisection_lands_within_a_microvolt(tmp_path):
    # Off-grid thresholds, known to the bank, must come back within 1 uV each
    thresholds = bowed()
    figures, problems, log, code, post, _ = run(tmp_path, list(thresholds), deck="transfer_long")
    assert not problems and code == 0
    error = read(figures) - thresholds
    print(f"largest bisection error {np.max(np.abs(error)) * 1e9:.0f} nV at k = {np.argmax(np.abs(error)) + 1}")
    assert np.max(np.abs(error)) < 1e-6

    # 13 halvings of the 5 mV bracket leave 0.61 uV, and the bound is half of it
    assert figures["fine_step_mv"] == pytest.approx(5 / 2 ** 13, rel=0.03)
    assert post["vt_bound_mv"] == pytest.approx(5 / 2 ** 14, abs=2e-5)

    # The coarse grid, both bracket ends and 13 halvings, each over the 63 outputs
    assert rows(log) == [361] + [COUNT] * 15
    expected = linearity(thresholds)
    assert post["inl6_max_lsb"] == pytest.approx(expected.inl_max().value, abs=1e-4)
    assert post["inl6_max_code"] == expected.inl_max().index


def test_bisection_of_three_outputs(tmp_path):
    thresholds = bowed()
    figures, problems, log, _, _, _ = run(tmp_path, list(thresholds), ".param stride=31", deck="transfer_long")
    assert not problems
    assert sorted(name for name in figures if re.fullmatch(r"vt\d+", name)) == ["vt1", "vt32", "vt63"]
    assert np.max(np.abs(read(figures, (1, 32, 63)) - thresholds[[0, 31, 62]])) < 1e-6
    assert rows(log) == [361] + [3] * 15


@pytest.mark.parametrize("stride", [5, 0])
def test_stride_that_does_not_divide_62_fails(tmp_path, stride):
    figures, problems, log, code, post, _ = run(tmp_path, list(on_grid()), f".param stride={stride}",
                                                deck="transfer_long")
    # With no analysis run, ngspice itself ends the batch with an error
    assert f"stride error: a stride of {stride} does not divide 62" in log and "exit 1" in problems
    assert rows(log) == [] and not any(name.startswith("vt") for name in figures)
    assert code == 1 and post == {}


def test_crossing_that_does_not_hold_up_fails(tmp_path):
    # t32 switches with 12 mV of hysteresis, and VT_31 and VT_32 are swapped, so the list sweep
    # reaches t32's lower end from t31's, above it, and finds t32 still high there
    thresholds = on_grid()
    thresholds[[30, 31]] = thresholds[[31, 30]]
    shapes = {32: step(thresholds[31], shift=" + 12m * (v(t32) / 3.3 - 0.5)")}
    _, problems, log, code, post, message = run(tmp_path, list(thresholds), deck="transfer_long", shapes=shapes)
    assert not problems and "bracket error: t32 is not below VDD/2 at the lower end of its bracket" in log
    assert code == 1 and post == {} and "bracket error: t32" in message


# Short form against the long form on the bank's schematic at tt


def test_short_form_against_bisection(tmp_path):
    netlist = ROOT / "build" / "views" / "tiq_bank.spice"
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    cells = "\n".join([".lib cornerMOShv.lib mos_tt", ".options klu", netlist.read_text()])
    readings = {}
    for deck, params in (("transfer", ""), ("transfer_long", ".param stride=31")):
        folder = tmp_path / deck
        folder.mkdir()
        figures, problems, _ = deckrun.run_deck(HERE / f"{deck}.sp", cells, folder, params, spiceinit)
        assert not problems
        readings[deck] = figures

    # The short form's bound, widened by the long form's own
    bound = (readings["transfer"]["fine_step_mv"] + readings["transfer_long"]["fine_step_mv"]) / 2e3
    for k in (1, 32, 63):
        short, long = readings["transfer"][f"vt{k}"], readings["transfer_long"][f"vt{k}"]
        print(f"VT_{k}: short form {short:.7f} V, bisection {long:.7f} V, "
              f"difference {(short - long) * 1e3:+.4f} mV against {bound * 1e3:.4f} mV")
    for k in (1, 32, 63):
        assert abs(readings["transfer"][f"vt{k}"] - readings["transfer_long"][f"vt{k}"]) <= bound
