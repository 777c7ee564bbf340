# Transfer bench tests on a behavioural bank

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import deckrun
from post.linearity import linearity

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "post" / "linearity.py"
COUNT = 63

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


def bank_cell(thresholds, width=0.002, swing="v(vdd)", falling=()):
    """tiq_bank with a steep logistic at each threshold; None leaves that output low, and the
    outputs listed in falling fall through their threshold instead of rising."""
    outputs = [f"t{k}" for k in range(1, COUNT + 1)]
    lines = [".subckt tiq_bank vin en r1 r0", *(f"+ {' '.join(outputs[i:i + 16])}" for i in range(0, COUNT, 16)),
             "+ vdd vss"]
    for k, threshold in enumerate(thresholds, 1):
        sign = "" if k in falling else "-"
        rise = "0" if threshold is None else f"{swing} / (1 + exp({sign}(v(vin) - {threshold}) / {width}))"
        lines += [f"bt{k} t{k} vss v = {{{GROUPS[group(k)]} * {rise}}}", f"rt{k} t{k} vss 1meg"]
    lines.append(".ends")
    return "\n".join(lines)


def bowed(first=1.0140625, lsb=0.0140625, bow=0.2):
    """Thresholds with a parabolic INL of the given size in LSB at mid-range."""
    k = np.arange(COUNT)
    return first + lsb * (k + bow * (1 - ((k - 31) / 31) ** 2))


def run(folder, thresholds, params="", **cell):
    """Deck figures and problems, then the post script's exit code, figures and message."""
    figures, problems, log = deckrun.run_deck(HERE / "transfer.sp", bank_cell(thresholds, **cell), folder, params)
    (folder / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder / "run.log")], capture_output=True, text=True)
    post = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    print(done.stdout + done.stderr)
    return figures, problems, log, done.returncode, post, done.stderr.strip()


def fine_rows(log):
    return int(re.findall(r"No\. of Data Rows : (\d+)", log)[-1])


def test_clean_bank(tmp_path):
    thresholds = bowed()
    figures, problems, log, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    read = np.array([figures[f"vt{k}"] for k in range(1, COUNT + 1)])
    assert np.max(np.abs(read - thresholds)) < 20e-6

    # Fine grid of 0.5 mV from 4 LSB below VT_1 to 4 LSB above VT_63, placed by the coarse sweep
    lsb = (figures["coarse63"] - figures["coarse1"]) / 62
    assert fine_rows(log) == pytest.approx((figures["coarse63"] - figures["coarse1"] + 8 * lsb) / 0.5e-3 + 1, abs=1)

    expected = linearity(thresholds)
    assert post["lsb_mv"] == pytest.approx(expected.lsb * 1e3, abs=1e-3)
    assert post["inl6_max_lsb"] == pytest.approx(0.2, abs=0.005) and post["inl6_max_code"] == 32
    assert post["dnl6_max_lsb"] == pytest.approx(expected.dnl_max().value, abs=0.005)
    assert post["dnl6_min_lsb"] == pytest.approx(expected.dnl_min().value, abs=0.005)
    assert post["inl6_min_lsb"] == pytest.approx(0, abs=0.005)
    assert (post["missing_codes"], post["no_missing_codes"]) == (0, 1)


def test_window_follows_a_shifted_bank(tmp_path):
    thresholds = bowed(first=1.18, bow=-0.3)
    figures, problems, _, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert figures["vt63"] == pytest.approx(thresholds[-1], abs=20e-6)
    assert post["inl6_min_lsb"] == pytest.approx(-0.3, abs=0.005) and post["inl6_min_code"] == 32


def test_threshold_follows_the_supply(tmp_path):
    # The outputs swing 3.3 V while VDD/2 drops to 1.5 V, so each crossing moves by w ln(3.3 / 1.5 - 1)
    width = 0.005
    thresholds = bowed(bow=0)
    figures, problems, _, code, _, _ = run(tmp_path, list(thresholds), ".param vdd=3.0", width=width, swing="3.3")
    assert not problems and code == 0
    assert figures["vt32"] == pytest.approx(thresholds[31] - width * math.log(1.2), abs=20e-6)


def test_swapped_pair(tmp_path):
    thresholds = bowed(bow=0)
    thresholds[[29, 30]] = thresholds[[30, 29]]
    figures, problems, _, code, post, _ = run(tmp_path, list(thresholds))
    assert not problems and code == 0
    assert figures["vt30"] > figures["vt31"]
    assert post["dnl6_min_lsb"] == pytest.approx(-2, abs=0.01) and post["dnl6_min_code"] == 30
    assert (post["missing_codes"], post["no_missing_codes"]) == (1, 0)


@pytest.mark.parametrize("stuck", ["low", "high"])
def test_output_that_never_crosses(tmp_path, stuck):
    thresholds = list(bowed(bow=0))
    thresholds[16] = None if stuck == "low" else 0.3
    figures, problems, log, code, post, message = run(tmp_path, thresholds)
    assert not problems and "vt17 never crosses" in log and "vt17" not in figures
    assert code == 0 and "t17 never crosses" in message
    assert (post["missing_codes"], post["no_missing_codes"]) == (1, 0)
    assert not any(name.startswith(("dnl6", "inl6")) for name in post)


def test_falling_output_is_a_missing_code(tmp_path):
    # An output of the wrong polarity crosses VDD/2 once, but never rising, so it reads as a
    # missing code rather than a threshold
    figures, problems, log, code, post, message = run(tmp_path, list(bowed(bow=0)), falling=(32,))
    assert not problems and "vt32 never crosses" in log and "vt32" not in figures
    assert code == 0 and (post["missing_codes"], post["no_missing_codes"]) == (1, 0)


@pytest.mark.parametrize("end", [1, 63])
def test_falling_end_is_a_window_error(tmp_path, end):
    _, problems, log, code, post, _ = run(tmp_path, list(bowed(bow=0)), falling=(end,))
    assert not problems and f"window error: t{end} does not cross between 0.6 V and 2.4 V" in log
    assert code == 1 and post == {}


@pytest.mark.parametrize("end, threshold", [(1, 0.58), (63, 2.45), (63, None)])
def test_end_outside_the_coarse_sweep_is_a_window_error(tmp_path, end, threshold):
    thresholds = list(bowed(bow=0))
    thresholds[end - 1] = threshold
    figures, problems, log, code, post, message = run(tmp_path, thresholds)
    assert not problems and f"window error: t{end} does not cross between 0.6 V and 2.4 V" in log
    assert not any(name.startswith("vt") for name in figures)
    assert code == 1 and post == {} and f"window error: t{end}" in message


def test_last_end_below_the_first_is_a_window_error(tmp_path):
    thresholds = list(bowed(bow=0))
    thresholds[62] = 0.9
    _, problems, log, code, post, message = run(tmp_path, thresholds)
    assert not problems and "window error: t63 crosses below t1" in log
    assert code == 1 and post == {} and "window error" in message
