"""Tests of modes.py on written sweeps"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent / "modes.py"
VDD = 3.3
LSB = 0.014
GRID = [0.6 + 0.005 * index for index in range(361)]
THRESHOLDS = {k: 1.0 + k * LSB for k in range(1, 64)}


def active(k, bits):
    return k % 2 ** (6 - bits) == 0


def ramp(vin, threshold):
    # Linear through VDD/2 over 20 mV, so the interpolated crossing is exact
    return VDD * min(max((vin - threshold) / 0.02 + 0.5, 0.0), 1.0)


def write_sweeps(folder, shifts=None, parked=None, silent=()):
    """Write modes3.txt to modes6.txt as modes.sp does; shifts in LSB and parked levels in V by (bits, k)."""
    shifts, parked = shifts or {}, parked or {}
    header = ["v-sweep", "v(vdd)"] + [f"v(t{k})" for k in range(1, 64)]
    for bits in (6, 5, 4, 3):
        lines = [" ".join(f"{name:<17}" for name in header)]
        for vin in GRID:
            row = [vin, VDD]
            for k in range(1, 64):
                if (bits, k) in silent:
                    row.append(0.0)
                elif active(k, bits):
                    row.append(ramp(vin, THRESHOLDS[k] + shifts.get((bits, k), 0.0) * LSB))
                else:
                    row.append(parked.get((bits, k), 0.0))
            lines.append(" ".join(f"{value: .8e}" for value in row))
        (folder / f"modes{bits}.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(done.stdout, done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


# Distances


def test_equal_thresholds_read_zero(tmp_path):
    write_sweeps(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(0, abs=1e-5)
    assert figures["parked_max_v"] == 0


@pytest.mark.parametrize("shift", [1.01, -1.01, 0.99])
def test_distance_near_one_lsb(tmp_path, shift):
    write_sweeps(tmp_path, shifts={(4, 12): shift})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(abs(shift), abs=1e-5)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (4, 12)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_distance_in_either_order(tmp_path, first, second):
    write_sweeps(tmp_path, shifts={(5, 2): first, (3, 40): -second})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(0.6, abs=1e-5)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == ((5, 2) if first > second else (3, 40))


def test_six_bit_shift_moves_every_mode(tmp_path):
    # A 6-bit threshold is the reference, so moving it shows in every mode where the slice is active
    write_sweeps(tmp_path, shifts={(6, 32): 0.7})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(0.7, abs=1e-5)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (5, 32)


# Parked outputs


@pytest.mark.parametrize("level", [0.331, 0.329])
def test_parked_output_near_a_tenth_of_vdd(tmp_path, level):
    write_sweeps(tmp_path, parked={(3, 5): level})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["parked_max_v"] == pytest.approx(level, abs=1e-8)
    assert (figures["parked_max_bits"], figures["parked_max_k"]) == (3, 5)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_highest_parked_output_in_either_order(tmp_path, first, second):
    write_sweeps(tmp_path, parked={(5, 1): first, (3, 63): second})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["parked_max_v"] == pytest.approx(0.2, abs=1e-8)
    assert (figures["parked_max_bits"], figures["parked_max_k"]) == ((5, 1) if first > second else (3, 63))


# Outputs that never cross


@pytest.mark.parametrize("bits, k", [(4, 20), (6, 1), (6, 63)])
def test_active_output_that_never_crosses_fails(tmp_path, bits, k):
    write_sweeps(tmp_path, silent=[(bits, k)])
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (bits, k)
    assert f"{bits}-bit mode: t{k} never rises" in done.stdout


def test_active_output_high_from_the_start_fails(tmp_path):
    write_sweeps(tmp_path, shifts={(3, 24): -60})
    done, figures = run(tmp_path)
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (3, 24)


def test_reversed_end_thresholds_fail(tmp_path):
    write_sweeps(tmp_path, shifts={(6, 63): -70})
    done, _ = run(tmp_path)
    assert done.returncode == 1
    assert "VT63" in done.stderr


# Missing and garbled input


def test_missing_file_fails(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "modes3.txt").unlink()
    done, figures = run(tmp_path)
    assert done.returncode == 1
    assert not figures
    assert len(done.stderr.strip().splitlines()) == 1 and "modes3.txt" in done.stderr


def test_missing_folder_setting_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr


def garble_word(text):
    return text.replace("e+00", "e+0x", 1)


def garble_short_row(text):
    lines = text.splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    return "\n".join(lines)


def garble_header(text):
    return text.replace("v(t17)", "v(t71)", 1)


def garble_order(text):
    lines = text.splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    return "\n".join(lines)


def garble_number(text):
    lines = text.splitlines()
    words = lines[7].split()
    words[9] = "nan"
    lines[7] = " ".join(words)
    return "\n".join(lines)


def garble_empty(text):
    return ""


def garble_header_alone(text):
    return text.splitlines()[0] + "\n"


@pytest.mark.parametrize("garble", [garble_word, garble_short_row, garble_header, garble_order, garble_number,
                                    garble_empty, garble_header_alone])
def test_garbled_file_fails(tmp_path, garble):
    write_sweeps(tmp_path)
    path = tmp_path / "modes4.txt"
    path.write_text(garble(path.read_text()))
    done, figures = run(tmp_path)
    assert done.returncode == 1
    assert not figures
    assert len(done.stderr.strip().splitlines()) == 1 and "modes4.txt" in done.stderr
