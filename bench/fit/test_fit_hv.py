"""Tests of the hv fit"""

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit_hv  # noqa: E402
from fit_hv import FitError, fit_square_law, parse_sweep  # noqa: E402


def square_law(vgs, vt, beta):
    return beta / 2 * np.clip(vgs - vt, 0, None) ** 2


def write_sweep(path, rows, header="v-sweep id"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


# Fit


def test_synthetic_curve_is_recovered():
    vgs = np.arange(0, 3.3001, 0.01)
    vt, beta, worst = fit_square_law(vgs, square_law(vgs, 0.64, 1.16e-3), 1.1, 1.8)
    print(f"vt {vt:.6f} V, beta {beta:.6e} A/V^2")
    assert vt == pytest.approx(0.64, abs=1e-9)
    assert beta == pytest.approx(1.16e-3, rel=1e-9)
    assert worst < 1e-9


def test_fit_reads_only_its_range():
    # Bend the curve outside the range, so a fit over the whole sweep would miss
    vgs = np.arange(0, 3.3001, 0.01)
    current = square_law(vgs, 0.57, 2.5e-4) * np.where((vgs < 1.5) | (vgs > 2.2), 0.5, 1)
    vt, beta, _ = fit_square_law(vgs, current, 1.5, 2.2)
    assert (vt, beta) == (pytest.approx(0.57, abs=1e-9), pytest.approx(2.5e-4, rel=1e-9))


def test_fit_takes_the_least_point_count():
    vgs = 1.1 + 0.1 * np.arange(fit_hv.MIN_POINTS)
    vt, _, _ = fit_square_law(vgs, square_law(vgs, 0.6, 1e-3), 1.1, 1.8)
    assert vt == pytest.approx(0.6, abs=1e-9)


def test_fit_with_one_point_too_few_fails():
    vgs = 1.1 + 0.1 * np.arange(fit_hv.MIN_POINTS - 1)
    with pytest.raises(FitError, match="at least"):
        fit_square_law(vgs, square_law(vgs, 0.6, 1e-3), 1.1, 1.8)


def test_fit_with_no_point_in_range_fails():
    vgs = np.arange(0, 1.0, 0.01)
    with pytest.raises(FitError, match="0 points"):
        fit_square_law(vgs, square_law(vgs, 0.6, 1e-3), 1.1, 1.8)


@pytest.mark.parametrize("bad", [0.0, -1e-4, np.nan])
def test_fit_refuses_a_current_that_is_not_positive(bad):
    vgs = np.arange(1.1, 1.8001, 0.01)
    current = square_law(vgs, 0.6, 1e-3)
    current[5] = bad
    with pytest.raises(FitError, match="not positive"):
        fit_square_law(vgs, current, 1.1, 1.8)


def test_fit_refuses_a_falling_curve():
    vgs = np.arange(1.1, 1.8001, 0.01)
    with pytest.raises(FitError):
        fit_square_law(vgs, square_law(vgs, 0.6, 1e-3)[::-1], 1.1, 1.8)


# Sweep file


def test_sweep_file_is_read(tmp_path):
    vgs = np.arange(0, 3.3001, 0.01)
    path = write_sweep(tmp_path / "sweep.txt", zip(vgs, square_law(vgs, 0.6, 1e-3)))
    read_vgs, read_current = parse_sweep(path)
    assert np.allclose(read_vgs, vgs) and read_current[-1] == pytest.approx(square_law(3.3, 0.6, 1e-3))


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(FitError, match="wrote no"):
        parse_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no sweep"),
    ("v-sweep id\n", "no sweep"),
    ("v-sweep id\n0.0 1e-9\n0.1 abc\n", "unreadable"),
    ("v-sweep id\n0.0 1e-9\n0.1 2e-9 3e-9\n", "unreadable|two numbers"),
    ("v-sweep id\n0.0 1e-9\n0.1 nan\n", "not finite"),
    ("v-sweep id\n0.1 1e-9\n0.0 2e-9\n", "does not rise"),
    ("index v-sweep id\n0.0 1e-9\n0.1 2e-9\n", "header"),
    ("v-sweep ix\n0.0 1e-9\n0.1 2e-9\n", "header"),
])
def test_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        parse_sweep(path)


# ngspice runs


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    init = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path


def fake_ngspice(folder, script):
    path = folder / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FitError, match="PDK_ROOT"):
        fit_hv.run_sweep("nmos", 10, tmp_path / "run")


def test_missing_ngspice_fails(fake_kit):
    with pytest.raises(FitError, match="not found"):
        fit_hv.run_sweep("nmos", 10, fake_kit / "run", ngspice="ngspice-that-is-not-here")


def test_ngspice_crash_fails(fake_kit):
    with pytest.raises(FitError, match="exited with 3"):
        fit_hv.run_sweep("nmos", 10, fake_kit / "run", ngspice=fake_ngspice(fake_kit, "exit 3\n"))


def test_ngspice_error_line_fails(fake_kit):
    script = "printf 'v-sweep id\\n1.1 1e-4\\n' > sweep.txt\necho 'Error: unknown subckt: xdut'\n"
    with pytest.raises(FitError, match="unknown subckt"):
        fit_hv.run_sweep("nmos", 10, fake_kit / "run", ngspice=fake_ngspice(fake_kit, script))


def test_ngspice_without_output_fails(fake_kit):
    with pytest.raises(FitError, match="wrote no"):
        fit_hv.run_sweep("pmos", 10, fake_kit / "run", ngspice=fake_ngspice(fake_kit, "echo done\n"))


def test_stale_output_is_not_read(fake_kit):
    folder = fake_kit / "run"
    folder.mkdir()
    write_sweep(folder / "sweep.txt", [(1.1 + 0.01 * n, 1e-4) for n in range(80)])
    with pytest.raises(FitError, match="wrote no"):
        fit_hv.run_sweep("nmos", 10, folder, ngspice=fake_ngspice(fake_kit, "true\n"))


def test_unknown_flavour_fails():
    with pytest.raises(FitError, match="flavour"):
        fit_hv.sweep_deck("nfet", 10, 1)


# Real device, when the kit is here


def test_real_nmos_sweep(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    fit = fit_hv.fit_device("nmos", 10, tmp_path / "run")
    print(f"nmos W=10u L=1u: vt {fit['vt']:.4f} V, k' {fit['k'] * 1e6:.2f} uA/V^2")
    assert 0.4 < fit["vt"] < 0.9 and 50e-6 < fit["k"] < 250e-6 and fit["worst"] < 0.05


# Gate length option


def fake_fits(calls):
    def fit_device(flavour, width_um, folder, length_um=fit_hv.LENGTH_UM):
        calls.append((flavour, width_um, length_um))
        vt = 0.64 if flavour == "nmos" else 0.57
        return {"vt": vt, "k": 1.2e-4 if flavour == "nmos" else 2.5e-5, "worst": 0.01}
    return fit_device


def test_deck_takes_the_length():
    assert "l=0.5u" in fit_hv.sweep_deck("nmos", 10, 0.5)
    assert "l=2.0u" in fit_hv.sweep_deck("pmos", 10, 2.0)


def test_length_option_reaches_every_sweep_and_the_file(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(fit_hv, "fit_device", fake_fits(calls))
    out = tmp_path / "fit.toml"
    fit_hv.main(["--out", str(out), "--build", str(tmp_path / "runs"), "--length", "1.5"])
    assert {length for _, _, length in calls} == {1.5} and len(calls) == 4
    assert "l_um = 1.5\n" in out.read_text()


def test_length_defaults_to_one_micron(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(fit_hv, "fit_device", fake_fits(calls))
    out = tmp_path / "fit.toml"
    fit_hv.main(["--out", str(out), "--build", str(tmp_path / "runs")])
    assert {length for _, _, length in calls} == {1.0}
    assert "l_um = 1\n" in out.read_text()


@pytest.mark.parametrize("length", ["0", "-1", "1.502", "wide", "nan"])
def test_bad_length_is_refused(tmp_path, length):
    with pytest.raises(SystemExit):
        fit_hv.main(["--out", str(tmp_path / "fit.toml"), "--length", length])
    assert not (tmp_path / "fit.toml").exists()


def test_real_fit_at_half_a_micron(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    out = tmp_path / "fit.toml"
    fits = fit_hv.make_fit(out, tmp_path / "runs", 0.5)
    text = out.read_text()
    assert "l_um = 0.5\n" in text
    long = fit_hv.fit_device("nmos", 10, tmp_path / "long", 2.0)
    short = fits[("nmos", 10.0)]
    print(f"nmos k' {short['k'] * 1e6:.2f} uA/V^2 at 0.5 um, {long['k'] * 1e6:.2f} uA/V^2 at 2 um")
    assert 0.4 < short["vt"] < 0.9 and short["k"] != pytest.approx(long["k"], rel=1e-3)
