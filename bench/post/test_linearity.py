# Linearity tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from post.linearity import LinearityError, linearity, main

SCRIPT = Path(__file__).resolve().parent / "linearity.py"
EXTREMES = ("dnl6_max", "dnl6_min", "inl6_max", "inl6_min")


def ideal(count=63, first=1.0, lsb=0.010):
    return first + lsb * np.arange(count)


def log_text(thresholds, never=(), step="5.0000000000e-01"):
    lines = ["No. of Data Rows : 361", f"{'coarse1':<20}=  {thresholds[0]:.6e}", "No. of Data Rows : 693"]
    for k, value in enumerate(thresholds, 1):
        if k in never:
            lines.append(f"vt{k} never crosses between 0.6 V and 2.4 V")
        else:
            lines.append(f"{f'vt{k}':<20}=  {value:.6e}")
    lines.append(f"fine_step_mv = {step}")
    return "\n".join(lines) + "\n"


def post(folder, text):
    """Exit code, figures, stdout and stderr of the post script on one run.log."""
    path = folder / "run.log"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout, done.stderr


def check_failure(folder, text, reason):
    code, _, out, err = post(folder, text)
    print(err.strip())
    assert code == 1 and out == ""
    assert len(err.strip().splitlines()) == 1 and reason in err


# Endpoint fit


def test_hand_worked_vector():
    result = linearity([1.000, 1.012, 1.019, 1.030, 1.040])
    assert result.lsb == pytest.approx(0.010)
    assert result.dnl == pytest.approx([0.2, -0.3, 0.1, 0.0])
    assert result.inl == pytest.approx([0.0, 0.2, -0.1, 0.0, 0.0])
    assert (result.dnl_min().value, result.dnl_min().index) == (pytest.approx(-0.3), 2)
    assert (result.dnl_max().value, result.dnl_max().index) == (pytest.approx(0.2), 1)
    assert (result.inl_min().value, result.inl_min().index) == (pytest.approx(-0.1), 3)
    assert (result.inl_max().value, result.inl_max().index) == (pytest.approx(0.2), 2)


def test_ideal_bank_is_flat():
    result = linearity(ideal(), count=63)
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9
    assert result.passes()


def test_swapped_pair_reads_below_minus_one():
    thresholds = ideal()
    thresholds[[9, 10]] = thresholds[[10, 9]]
    result = linearity(thresholds, count=63)
    assert result.dnl[9] == pytest.approx(-2.0)
    assert result.dnl_min().index == 10
    assert result.dnl_min().value < -1
    assert not result.passes()


def test_inl_at_limit_passes_and_just_past_fails():
    at_limit = ideal(lsb=1.0)
    at_limit[31] += 0.5
    assert linearity(at_limit).passes()

    past = ideal(lsb=1.0)
    past[31] -= 0.501
    result = linearity(past)
    assert result.inl_min().value == pytest.approx(-0.501)
    assert result.inl_min().index == 32
    assert not result.passes()


def test_dnl_at_limit_passes_and_just_past_fails():
    assert linearity([0.0, 1.25, 1.75, 3.0, 4.0]).passes()

    result = linearity([0.0, 1.25, 1.7495, 3.0, 4.0])
    assert result.dnl_min().value == pytest.approx(-0.5005)
    assert np.max(np.abs(result.inl)) < 0.5
    assert not result.passes()


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_extremes_in_both_orders(order):
    inl = [0.0, 0.3, -0.2, 0.1, 0.0] if order == "low_first" else [0.0, 0.1, -0.2, 0.3, 0.0]
    thresholds = np.arange(5, dtype=float) + np.array(inl)
    result = linearity(thresholds)
    assert result.inl_max().index == (2 if order == "low_first" else 4)
    assert result.inl_min().index == 3
    assert result.inl_max().value == pytest.approx(0.3)


@pytest.mark.parametrize("inl, index", [([0.0, -0.4, 0.3, 0.0], 2), ([0.0, 0.3, -0.4, 0.0], 3)])
def test_worst_magnitude_in_both_orders(inl, index):
    result = linearity(np.arange(4, dtype=float) + np.array(inl))
    assert result.inl_worst().index == index
    assert result.inl_worst().value == pytest.approx(-0.4)


@pytest.mark.parametrize("steps, index", [([1.0, 0.6, 1.3, 1.1], 2), ([1.0, 1.3, 0.6, 1.1], 3)])
def test_worst_dnl_in_both_orders(steps, index):
    result = linearity(np.concatenate([[0.0], np.cumsum(steps)]))
    assert result.dnl_worst().index == index
    assert result.dnl_worst().value == pytest.approx(0.6 / 1.0 - 1.0)


@pytest.mark.parametrize(
    "thresholds",
    [
        None,
        [],
        [1.1, 1.2],
        ["1.1", "x", "1.3"],
        [1.1, float("nan"), 1.3],
        [[1.1, 1.2, 1.3]],
        [1.3, 1.2, 1.1],
        [1.1, 1.2, 1.1],
    ],
    ids=["none", "empty", "short", "text", "nan", "matrix", "descending", "flat_ends"],
)
def test_garbled_input_fails(thresholds):
    with pytest.raises(LinearityError):
        linearity(thresholds)


def test_missing_slice_fails():
    with pytest.raises(LinearityError):
        linearity(ideal()[:-1], count=63)


# Post script on the transfer bench's log


def test_hand_worked_log(tmp_path):
    # VT_k = 1.000 V + 10 mV (k - 1), with VT_10 moved up 4 mV to 1.094 V and VT_40 down 3 mV to 1.387 V.
    # LSB = (1.620 - 1.000) / 62 = 10 mV.
    # DNL_9 = (1.094 - 1.080) / 0.010 - 1 = +0.4, DNL_10 = (1.100 - 1.094) / 0.010 - 1 = -0.4,
    # DNL_39 = (1.387 - 1.380) / 0.010 - 1 = -0.3, DNL_40 = (1.400 - 1.387) / 0.010 - 1 = +0.3.
    # INL_10 = (1.094 - 1.000) / 0.010 - 9 = +0.4, INL_40 = (1.387 - 1.000) / 0.010 - 39 = -0.3.
    thresholds = ideal()
    thresholds[9] = 1.094
    thresholds[39] = 1.387
    code, figures, _, err = post(tmp_path, log_text(thresholds))
    assert code == 0 and err == ""
    assert figures["lsb_mv"] == pytest.approx(10.0, abs=1e-6)
    assert (figures["dnl6_max_lsb"], figures["dnl6_max_code"]) == (pytest.approx(0.4, abs=1e-6), 9)
    assert (figures["dnl6_min_lsb"], figures["dnl6_min_code"]) == (pytest.approx(-0.4, abs=1e-6), 10)
    assert (figures["inl6_max_lsb"], figures["inl6_max_code"]) == (pytest.approx(0.4, abs=1e-6), 10)
    assert (figures["inl6_min_lsb"], figures["inl6_min_code"]) == (pytest.approx(-0.3, abs=1e-6), 40)
    assert (figures["missing_codes"], figures["no_missing_codes"]) == (0, 1)

    # A 0.5 mV step bounds each reading to 0.25 mV, or 0.025 LSB of 10 mV
    assert figures["vt_bound_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["vt_bound_lsb"] == pytest.approx(0.025, abs=1e-6)


def test_flat_log_prints_zeros(tmp_path):
    code, figures, out, _ = post(tmp_path, log_text(ideal()))
    assert code == 0 and "-0.000000" not in out
    assert all(figures[f"{name}_lsb"] == 0 for name in EXTREMES)
    assert figures["no_missing_codes"] == 1


def test_swapped_pair_is_a_missing_code(tmp_path):
    thresholds = ideal()
    thresholds[[9, 10]] = thresholds[[10, 9]]
    code, figures, _, _ = post(tmp_path, log_text(thresholds))
    assert code == 0
    assert figures["dnl6_min_lsb"] == pytest.approx(-2.0, abs=1e-6) and figures["dnl6_min_code"] == 10
    assert (figures["missing_codes"], figures["no_missing_codes"]) == (1, 0)


@pytest.mark.parametrize("shift, missing", [(-0.901, 1), (-0.899, 0)])
def test_missing_code_just_past_minus_point_nine(tmp_path, shift, missing):
    # Moving VT_20 by the shift in LSB gives DNL_19 equal to the shift
    thresholds = ideal()
    thresholds[19] += shift * 0.010
    code, figures, _, _ = post(tmp_path, log_text(thresholds))
    assert code == 0 and figures["dnl6_min_lsb"] == pytest.approx(shift, abs=1e-6)
    assert (figures["missing_codes"], figures["no_missing_codes"]) == (missing, 1 - missing)


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_extremes_just_past_the_limits(tmp_path, sign):
    # VT_20 moved by 0.501 LSB puts INL_20 and DNL_19 at 0.501 of its sign and DNL_20 at the other
    thresholds = ideal()
    thresholds[19] += sign * 0.501 * 0.010
    code, figures, _, _ = post(tmp_path, log_text(thresholds))
    assert code == 0
    inl = "inl6_max" if sign > 0 else "inl6_min"
    rising, falling = ("dnl6_max", "dnl6_min") if sign > 0 else ("dnl6_min", "dnl6_max")
    assert (figures[f"{inl}_lsb"], figures[f"{inl}_code"]) == (pytest.approx(sign * 0.501, abs=1e-6), 20)
    assert (figures[f"{rising}_lsb"], figures[f"{rising}_code"]) == (pytest.approx(sign * 0.501, abs=1e-6), 19)
    assert (figures[f"{falling}_lsb"], figures[f"{falling}_code"]) == (pytest.approx(-sign * 0.501, abs=1e-6), 20)


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("larger, smaller", [(10, 40), (40, 10)])
def test_worst_of_unequal_bumps_in_both_orders(tmp_path, sign, larger, smaller):
    thresholds = ideal()
    thresholds[larger - 1] += sign * 0.3 * 0.010
    thresholds[smaller - 1] += sign * 0.2 * 0.010
    code, figures, _, _ = post(tmp_path, log_text(thresholds))
    assert code == 0
    inl = "inl6_max" if sign > 0 else "inl6_min"
    rising, falling = ("dnl6_max", "dnl6_min") if sign > 0 else ("dnl6_min", "dnl6_max")
    assert (figures[f"{inl}_lsb"], figures[f"{inl}_code"]) == (pytest.approx(sign * 0.3, abs=1e-6), larger)
    assert (figures[f"{rising}_lsb"], figures[f"{rising}_code"]) == (pytest.approx(sign * 0.3, abs=1e-6), larger - 1)
    assert (figures[f"{falling}_lsb"], figures[f"{falling}_code"]) == (pytest.approx(-sign * 0.3, abs=1e-6), larger)


@pytest.mark.parametrize("narrow, missing", [(False, 1), (True, 2)])
def test_output_that_never_crosses_is_a_missing_code(tmp_path, narrow, missing):
    thresholds = ideal()
    if narrow:
        thresholds[39] -= 0.95 * 0.010
    code, figures, _, err = post(tmp_path, log_text(thresholds, never={17}))
    print(err.strip())
    assert code == 0 and "t17 never crosses" in err
    assert (figures["missing_codes"], figures["no_missing_codes"]) == (missing, 0)
    assert figures["lsb_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["vt_bound_mv"] == pytest.approx(0.25, abs=1e-6)
    assert not any(name.startswith(("dnl6", "inl6")) for name in figures)


@pytest.mark.parametrize("end", [1, 63])
def test_end_output_that_never_crosses_fails(tmp_path, end):
    check_failure(tmp_path, log_text(ideal(), never={end}), f"window error: t{end} never crosses")


def test_window_error_fails(tmp_path):
    text = "coarse1             =  1.000000e+00\nwindow error: t63 does not cross between 0.6 V and 2.4 V\n"
    check_failure(tmp_path, text, "window error: t63 does not cross")


def without(text, line):
    return "\n".join(item for item in text.splitlines() if not item.startswith(line)) + "\n"


GOOD = log_text(ideal())
REVERSED = log_text(ideal()[::-1])


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "vt1 missing"),
        (without(GOOD, "vt30 "), "vt30 missing"),
        (GOOD + "vt30                =  1.290000e+00\n", "vt30 printed twice"),
        (GOOD + "vt30 never crosses between 0.96 V and 1.66 V\n", "vt30 printed twice"),
        (GOOD.replace("vt30                =  1.290000e+00", "vt30                =  1.29x"), "vt30"),
        (GOOD.replace("vt30                =  1.290000e+00", "vt30                =  nan"), "vt30"),
        (GOOD.replace("vt30                =  1.290000e+00", "vt30                =  1.29 V"), "vt30"),
        (GOOD.replace("vt30                =  1.290000e+00", "vt30                ="), "vt30"),
        (GOOD.replace("vt30 ", "vt030 "), "vt030"),
        (GOOD + "vt64                =  1.640000e+00\n", "vt64"),
        (REVERSED, "does not lie above VT_1"),
    ],
    ids=["empty", "missing", "twice", "twice_never", "garbled", "nan", "unit", "no_value", "leading_zero",
         "extra", "reversed"],
)
def test_unreadable_log_fails(tmp_path, text, reason):
    check_failure(tmp_path, text, reason)


# Bound of the reading


@pytest.mark.parametrize("step, bound", [("5.0000000000e-01", 0.25), ("0.1", 0.05), ("6.1000000096e-04", 0.000305)],
                         ids=["short", "finer", "bisection"])
def test_bound_is_half_the_step(tmp_path, step, bound):
    code, figures, _, err = post(tmp_path, log_text(ideal(), step=step))
    assert code == 0 and err == ""
    assert figures["vt_bound_mv"] == pytest.approx(bound, abs=1e-6)
    assert figures["vt_bound_lsb"] == pytest.approx(bound / 10, abs=1e-6)


@pytest.mark.parametrize("step", ["0.5", "0.499"])
def test_step_at_its_limit_passes(tmp_path, step):
    code, figures, _, _ = post(tmp_path, log_text(ideal(), step=step))
    assert code == 0 and figures["vt_bound_mv"] == pytest.approx(float(step) / 2, abs=1e-6)


@pytest.mark.parametrize(
    "text, reason",
    [
        (without(GOOD, "fine_step_mv"), "no fine_step_mv line"),
        (GOOD + "fine_step_mv = 5.0000000000e-01\n", "fine_step_mv printed twice"),
        (log_text(ideal(), step="0.5x"), "unreadable fine step line"),
        (log_text(ideal(), step="0.5 mV"), "unreadable fine step line"),
        (log_text(ideal(), step=""), "unreadable fine step line"),
        (log_text(ideal(), step="nan"), "unreadable fine step line"),
        (log_text(ideal(), step="0.501"), "fine step of 0.501 mV"),
        (log_text(ideal(), step="0"), "fine step of 0 mV"),
        (log_text(ideal(), step="-0.5"), "fine step of -0.5 mV"),
    ],
    ids=["missing", "twice", "garbled", "unit", "no_value", "nan", "past_limit", "zero", "negative"],
)
def test_unreadable_step_fails(tmp_path, text, reason):
    check_failure(tmp_path, text, reason)


# Crossings that the deck could not bracket


def test_bracket_error_fails_naming_its_output(tmp_path):
    text = GOOD + "bracket error: t17 crosses outside its bracket 1.155 V to 1.16 V\n"
    check_failure(tmp_path, text, "bracket error: t17 crosses outside its bracket")


def test_every_bracket_error_is_named(tmp_path):
    text = (GOOD + "bracket error: t40 is not below VDD/2 at the lower end of its bracket, 1.39 V\n"
            + "bracket error: t9 does not rise through VDD/2 in its bracket 1.075 V to 1.08 V\n")
    check_failure(tmp_path, text, "(2 outputs: t40, t9)")


def test_bracket_error_comes_before_a_missing_threshold(tmp_path):
    text = without(GOOD, "vt17 ") + "bracket error: t17 does not rise through VDD/2 in its bracket\n"
    check_failure(tmp_path, text, "bracket error: t17")


def test_missing_run_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.log")], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and "cannot read" in done.stderr


def test_script_reads_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode == 0 and "no_missing_codes = 1" in done.stdout

    environment.pop("SIGNOFF_DIR")
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr


def test_main_takes_one_log_at_most(tmp_path):
    assert main([str(tmp_path / "a.log"), str(tmp_path / "b.log")]) == 1
