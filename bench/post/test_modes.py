"""Tests of modes.py on written sweeps"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent / "modes.py"
VDD = 3.3
LSB = 0.014
STEP = 0.005
GRID = [0.9 + STEP * index for index in range(221)]
# Keep every threshold at least 0.7 mV from a grid point
OFFSET = 0.0017
# Width over which a written output rises, as steep as the bank's own outputs
RISE = 7e-6


def active(k, bits):
    return k % 2 ** (6 - bits) == 0


def thresholds(lsb=LSB, offset=OFFSET):
    return {k: 1.0 + offset + k * lsb for k in range(1, 64)}


def ramp(vin, threshold):
    return VDD * min(max((vin - threshold) / RISE + 0.5, 0.0), 1.0)


def bracket(threshold):
    index = math.floor((threshold - GRID[0]) / STEP)
    assert min(abs(threshold - GRID[index]), abs(threshold - GRID[index + 1])) > 3 * RISE
    return index


def write_sweeps(folder, shifts=None, parked=None, silent=(), lsb=LSB, offset=OFFSET):
    """Write modes6.txt to modes3.txt as modes.sp does; shifts in LSB and parked levels in V by (bits, k)."""
    shifts, parked = shifts or {}, parked or {}
    levels = thresholds(lsb, offset)
    six = {k: levels[k] + shifts.get((6, k), 0.0) * lsb for k in levels}
    header = ["v-sweep", "v(vdd)"] + [f"v(t{k})" for k in range(1, 64)]
    for bits in (6, 5, 4, 3):
        # Lower modes run from two grid points below the lowest active 6-bit bracket to three above the highest
        if bits == 6:
            span = GRID
        else:
            found = [bracket(six[k]) for k in levels if active(k, bits)]
            span = GRID[max(min(found) - 2, 0):min(max(found) + 3, len(GRID) - 1) + 1]
        lines = [" ".join(f"{name:<17}" for name in header)]
        for vin in span:
            row = [vin, VDD]
            for k in range(1, 64):
                if (bits, k) in silent:
                    row.append(0.0)
                elif active(k, bits):
                    row.append(ramp(vin, six[k] if bits == 6 else levels[k] + shifts.get((bits, k), 0.0) * lsb))
                else:
                    row.append(parked.get((bits, k), 0.0))
            lines.append(" ".join(f"{value: .10e}" for value in row))
        (folder / f"modes{bits}.txt").write_text("\n".join(lines) + "\n")
    return six


def expected(six, lower):
    """The figure for one lower-mode threshold of slice k: (k, threshold)."""
    k, threshold = lower
    middle = {j: GRID[bracket(six[j])] + STEP / 2 for j in (1, 63)}
    return (abs(bracket(threshold) - bracket(six[k])) + 1) * STEP / ((middle[63] - middle[1]) / 62)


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


def test_equal_thresholds_read_one_grid_step(tmp_path):
    six = write_sweeps(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(expected(six, (2, six[2])), abs=1e-5)
    assert figures["vt_error_lsb"] == pytest.approx(STEP / LSB, rel=0.01)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (5, 2)
    assert figures["parked_max_v"] == 0


@pytest.mark.parametrize("offset", [0.0003, 0.0017, 0.0031, 0.0044])
@pytest.mark.parametrize("shift", [1.01, -1.01])
def test_distance_just_past_one_lsb_fails_at_any_grid_phase(tmp_path, shift, offset):
    six = write_sweeps(tmp_path, shifts={(4, 12): shift}, offset=offset)
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(expected(six, (12, six[12] + shift * LSB)), abs=1e-5)
    assert figures["vt_error_lsb"] > 1
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (4, 12)


@pytest.mark.parametrize("lsb", [0.01485, 0.01515])
def test_two_grid_steps_apart_near_one_lsb(tmp_path, lsb):
    # Two grid steps between the brackets read three steps, just past 1 LSB at 14.85 mV and just inside at 15.15 mV
    # At these LSBs the thresholds fall on a 0.05 mV lattice, which this offset keeps 25 uV clear of the grid
    six = write_sweeps(tmp_path, shifts={(3, 24): 2 * STEP / lsb}, lsb=lsb, offset=0.001725)
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert bracket(six[24] + 2 * STEP) == bracket(six[24]) + 2
    assert figures["vt_error_lsb"] == pytest.approx(expected(six, (24, six[24] + 2 * STEP)), abs=1e-5)
    assert (figures["vt_error_lsb"] > 1) == (lsb < 0.015)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (3, 24)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_worst_distance_in_either_order(tmp_path, first, second):
    six = write_sweeps(tmp_path, shifts={(5, 2): first, (3, 40): -second})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    readings = {(5, 2): expected(six, (2, six[2] + first * LSB)), (3, 40): expected(six, (40, six[40] - second * LSB))}
    assert readings[5, 2] != readings[3, 40]
    worst = max(readings, key=readings.get)
    assert figures["vt_error_lsb"] == pytest.approx(readings[worst], abs=1e-5)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == worst


def test_six_bit_shift_moves_every_mode(tmp_path):
    # A 6-bit threshold is the reference, so moving it shows in every mode where the slice is active
    six = write_sweeps(tmp_path, shifts={(6, 32): 1.5})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == pytest.approx(expected(six, (32, six[32] - 1.5 * LSB)), abs=1e-5)
    assert figures["vt_error_lsb"] > 1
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
    assert ("window error" in done.stdout) == (bits == 6)


@pytest.mark.parametrize("shift", [-2.5, 2.5])
def test_lower_mode_crossing_outside_its_span_fails(tmp_path, shift):
    # t8 is the lowest and t56 the highest active output in 3-bit mode, so a move past two grid
    # steps takes the crossing out of the span: high from its start, or never high
    k = 8 if shift < 0 else 56
    write_sweeps(tmp_path, shifts={(3, k): shift})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (3, k)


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


def shift_rows(text, change):
    lines = text.splitlines()
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        words[0] = f"{change(number, float(words[0])):.10e}"
        lines[number] = " ".join(words)
    return "\n".join(lines)


def garble_off_grid(text):
    return shift_rows(text, lambda number, vin: vin + 0.4 * STEP)


def garble_finer_step(text):
    return shift_rows(text, lambda number, vin: vin - (number - 1) * STEP / 2)


def garble_uneven_step(text):
    return shift_rows(text, lambda number, vin: vin + (0.2 * STEP if number == 6 else 0))


def garble_past_the_grid(text):
    return shift_rows(text, lambda number, vin: vin + 2.0)


@pytest.mark.parametrize("garble", [garble_word, garble_short_row, garble_header, garble_order, garble_number,
                                    garble_empty, garble_header_alone, garble_off_grid, garble_finer_step,
                                    garble_uneven_step, garble_past_the_grid])
@pytest.mark.parametrize("name", ["modes4.txt", "modes6.txt"])
def test_garbled_file_fails(tmp_path, garble, name):
    write_sweeps(tmp_path)
    path = tmp_path / name
    path.write_text(garble(path.read_text()))
    done, figures = run(tmp_path)
    assert done.returncode == 1
    assert not figures
    # A 6-bit grid that moves leaves the lower sweeps off it, so those are named
    assert len(done.stderr.strip().splitlines()) == 1 and (name in done.stderr or name == "modes6.txt")
