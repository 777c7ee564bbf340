# Mismatch study tests

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch_study as study  # noqa: E402
from mismatch_study import StudyError  # noqa: E402

KIT = {("nmos", "delvto_mm"): 0.007, ("nmos", "factuo_mm"): 0.005, ("nmos", "dw_mm"): 3e-9, ("nmos", "dl_mm"): 3e-9,
       ("pmos", "delvto_mm"): 0.0045, ("pmos", "factuo_mm"): 0.004, ("pmos", "dw_mm"): 3e-9, ("pmos", "dl_mm"): 3e-9}


def ideal(count=63, first=1.10, lsb=0.0109):
    return first + lsb * np.arange(count)


def log_text(thresholds, never=()):
    lines = ["No. of Data Rows : 361"]
    for k, value in enumerate(thresholds, 1):
        if k in never:
            lines.append(f"vt{k} never crosses between 1.000000 V and 1.900000 V")
        else:
            lines.append(f"{f'vt{k}':<20}=  {value:.6e}")
    return "\n".join(lines) + "\n"


POST = "lsb_mv = 10.900000\nmissing_codes = 0\nno_missing_codes = 1\n"


def sample_folder(folder, seed=3, thresholds=None, post=POST, deck_seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt\n.option seed={deck_seed or seed} \n.temp 27\n")
    (folder / "run.log").write_text(log_text(ideal() if thresholds is None else thresholds))
    (folder / "post.log").write_text(post)
    return folder


# Share free of missing codes


def test_fraction_at_the_row_passes_and_one_sample_fewer_fails():
    at_row = [1] * 36 + [0] * 4
    below = [1] * 35 + [0] * 5
    assert study.fraction_free(at_row) == pytest.approx(0.9)
    assert study.fraction_free(at_row) >= study.FRACTION_MIN
    assert study.fraction_free(below) < study.FRACTION_MIN


@pytest.mark.parametrize("flags", [[], [1, 2], [1, -1], [1, True], ["1", 0], [1, None], [1, 0.5]])
def test_fraction_refuses_flags_other_than_zero_or_one(flags):
    with pytest.raises(StudyError):
        study.fraction_free(flags)


def test_missing_code_at_minus_point_nine_and_not_just_above():
    thresholds = ideal(lsb=1.0)
    # Narrow code 10 to 0.1 LSB and widen code 11 by the same, which keeps the endpoint fit
    thresholds[10:] -= 0.9
    thresholds[11:] += 0.9
    assert study.missing_codes(thresholds) == 1
    thresholds = ideal(lsb=1.0)
    thresholds[10:] -= 0.899
    thresholds[11:] += 0.899
    assert study.missing_codes(thresholds) == 0


def test_output_that_never_crosses_is_a_missing_code():
    thresholds = ideal()
    thresholds[20] = np.nan
    assert study.missing_codes(thresholds) == 1


# Spread of the thresholds


def test_sigma_of_two_samples_hand_worked():
    low, high = ideal(), ideal()
    high[4] += 0.002
    sigma = study.sigma_by_code([low, high])
    assert sigma[4] == pytest.approx(0.002 / math.sqrt(2))
    assert np.all(np.delete(sigma, 4) < 1e-12)


def test_rms_hand_worked_and_refuses_gaps():
    assert study.rms([3.0, 4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(StudyError):
        study.rms([1.0, np.nan])
    with pytest.raises(StudyError):
        study.rms([])


@pytest.mark.parametrize("values", [[ideal()], [ideal(), ideal()[:-1]], [[1.0, "x"], [1.0, 2.0]], ideal()])
def test_sigma_refuses_short_ragged_or_garbled_input(values):
    with pytest.raises(StudyError):
        study.sigma_by_code(values)


def test_sigma_refuses_a_threshold_that_never_crossed():
    other = ideal()
    other[7] = np.nan
    with pytest.raises(StudyError, match="k = 8"):
        study.sigma_by_code([ideal(), other])


def test_extremes_in_both_orders():
    assert study.extremes([1.0, 3.0, 2.0]) == ((1.0, 1), (3.0, 2))
    assert study.extremes([3.0, 1.0, 2.0]) == ((1.0, 2), (3.0, 1))
    assert study.extremes([2.0, 2.0]) == ((2.0, 1), (2.0, 1))
    with pytest.raises(StudyError):
        study.extremes([1.0, np.nan])
    with pytest.raises(StudyError):
        study.extremes([])


# Worst DNL over the samples


def shifted(k, amount, lsb=0.0109):
    """Ideal thresholds with VT_k moved by amount LSB."""
    thresholds = ideal(lsb=lsb)
    thresholds[k - 1] += amount * lsb
    return thresholds


def test_worst_dnl_names_its_seed_and_code_in_both_orders():
    first, second = shifted(10, -0.3), shifted(40, -0.6)
    dnl = study.dnl_matrix([first, second])
    (low, low_seed, low_code), (high, high_seed, high_code) = study.worst_dnl(dnl, [5, 9])
    assert (low, low_seed, low_code) == (pytest.approx(-0.6), 9, 39)
    assert (high, high_seed, high_code) == (pytest.approx(0.6), 9, 40)
    dnl = study.dnl_matrix([second, first])
    (low, low_seed, low_code), (high, high_seed, high_code) = study.worst_dnl(dnl, [9, 5])
    assert (low, low_seed, low_code) == (pytest.approx(-0.6), 9, 39)
    assert (high, high_seed, high_code) == (pytest.approx(0.6), 9, 40)


def test_worst_dnl_refuses_a_seed_list_of_another_length():
    dnl = study.dnl_matrix([shifted(3, 0.1), shifted(4, 0.1)])
    with pytest.raises(StudyError):
        study.worst_dnl(dnl, [1])


def test_dnl_spread_and_room_hand_worked():
    # Move VT_2 to VT_62 by +-0.1 LSB in turn, the ends held, and the opposite in the other sample
    lsb = 0.0109
    pattern = np.zeros(63)
    pattern[1:62] = 0.1 * lsb * (-1.0) ** np.arange(1, 62)
    sigma, rms = study.dnl_spread(study.dnl_matrix([ideal(lsb=lsb) + pattern, ideal(lsb=lsb) - pattern]))
    assert sigma[1:61] == pytest.approx(np.full(60, 0.4 / math.sqrt(2)))
    assert (sigma[0], sigma[61]) == (pytest.approx(0.2 / math.sqrt(2)), pytest.approx(0.2 / math.sqrt(2)))
    assert rms == pytest.approx(math.sqrt((60 * 0.08 + 2 * 0.02) / 62))
    assert study.room(0.25) == pytest.approx(3.6)


def test_dnl_spread_refuses_a_code_that_never_moves():
    with pytest.raises(StudyError, match="mismatch"):
        study.dnl_spread(study.dnl_matrix([shifted(10, 0.2), shifted(10, 0.2)]))


@pytest.mark.parametrize("sigma", [0.0, -0.1, float("nan"), float("inf")])
def test_room_refuses_a_sigma_that_is_not_positive(sigma):
    with pytest.raises(StudyError):
        study.room(sigma)


# Rule


def test_required_room_for_the_designed_share_and_for_the_row():
    assert study.required_room() == pytest.approx(3.595, abs=0.001)
    assert study.required_room(0.9) == pytest.approx(2.929, abs=0.001)
    with pytest.raises(StudyError):
        study.required_room(1.0)


def test_pass_chance_hand_worked():
    assert study.pass_chance(1.0) == pytest.approx(1.0)
    assert study.pass_chance(0.0) == pytest.approx(0.0)
    # Two samples at 0.5: both free is the only pass
    assert study.pass_chance(0.5, samples=2, fraction=0.9) == pytest.approx(0.25)
    assert study.pass_chance(0.5, samples=2, fraction=0.5) == pytest.approx(0.75)


def test_predicted_share_hand_worked():
    assert study.predicted_fraction([-0.9], [0.1]) == pytest.approx(0.5)
    assert study.predicted_fraction([-0.9, -0.9], [0.1, 0.3]) == pytest.approx(0.25)
    with pytest.raises(StudyError):
        study.predicted_fraction([0.0, 0.0], [0.1])
    with pytest.raises(StudyError):
        study.predicted_fraction([0.0], [0.0])


def result(area, fraction, room):
    return {"area_um2": area, "fraction": fraction, "room": room}


def test_pick_takes_the_smallest_kept_area_in_either_order():
    results = [result(2.25, 0.85, 3.0), result(3.0, 0.95, 3.7), result(4.5, 1.0, 4.5)]
    assert study.pick(results, 3.6)["area_um2"] == 3.0
    assert study.pick(list(reversed(results)), 3.6)["area_um2"] == 3.0


def test_pick_at_each_limit_and_just_past_it():
    assert study.pick([result(3.0, 0.9, 3.6)], 3.6) is not None
    assert study.pick([result(3.0, 0.875, 3.6)], 3.6) is None
    assert study.pick([result(3.0, 0.9, 3.599)], 3.6) is None
    assert study.pick([], 3.6) is None


# Pelgrom estimate


def test_pelgrom_symmetric_inverter_hand_worked():
    sigma, dvtn, dvtp = study.pelgrom([1.5], [1.0], [1.0], 1.0, 3.0, 0.5, 0.5, KIT)
    assert dvtn[0] == pytest.approx(0.5)
    assert dvtp[0] == pytest.approx(-0.5)
    assert sigma[0] == pytest.approx(math.hypot(0.5 * 0.007, 0.5 * 0.0045))


def test_pelgrom_falls_as_the_root_of_the_area():
    small, _, _ = study.pelgrom([1.2, 1.8], [1.0, 2.0], [2.0, 1.0], 1.5, 3.3, 0.64, 0.59, KIT)
    large, _, _ = study.pelgrom([1.2, 1.8], [4.0, 8.0], [8.0, 4.0], 1.5, 3.3, 0.64, 0.59, KIT)
    assert large == pytest.approx(small / 2)


def test_pelgrom_sensitivities_follow_the_switching_point():
    _, low_n, low_p = study.pelgrom([1.1], [1.0], [1.0], 1.5, 3.3, 0.64, 0.59, KIT)
    _, high_n, high_p = study.pelgrom([1.8], [1.0], [1.0], 1.5, 3.3, 0.64, 0.59, KIT)
    assert low_n[0] > high_n[0]
    assert abs(low_p[0]) < abs(high_p[0])
    assert low_n[0] - low_p[0] == pytest.approx(1.0)


def test_pelgrom_beta_terms_hand_worked():
    plain, _, _ = study.pelgrom([1.5], [1.0], [1.0], 1.0, 3.0, 0.5, 0.5, KIT)
    full, _, _ = study.pelgrom([1.5], [1.0], [1.0], 1.0, 3.0, 0.5, 0.5, KIT, beta=True)
    ln_beta = 0.005 ** 2 + 2 * 0.003 ** 2 + 0.004 ** 2 + 2 * 0.003 ** 2
    assert full[0] == pytest.approx(math.sqrt(plain[0] ** 2 + 0.25 ** 2 * ln_beta))


@pytest.mark.parametrize("vm, wn", [([0.4], [1.0]), ([2.6], [1.0]), ([1.5], [0.0]), ([1.5], [-1.0])])
def test_pelgrom_refuses_points_off_the_model(vm, wn):
    with pytest.raises(StudyError):
        study.pelgrom(vm, wn, [1.0], 1.0, 3.0, 0.5, 0.5, KIT)


def library(folder, text):
    path = folder / "mismatch.lib"
    path.write_text(text)
    return path


LIBRARY = "".join(f".param sg13g2_hv_{flavour}_{key} = {KIT[(flavour, key)]:g}\n" for flavour, key in KIT)


def test_kit_mismatch_reads_every_parameter(tmp_path):
    assert study.kit_mismatch(library(tmp_path, "* mismatch\n" + LIBRARY)) == KIT


def test_kit_mismatch_refuses_a_missing_or_garbled_parameter(tmp_path):
    with pytest.raises(StudyError, match="pmos_dl_mm"):
        study.kit_mismatch(library(tmp_path, LIBRARY.replace("pmos_dl_mm", "pmos_xx")))
    with pytest.raises(StudyError, match="unparsed"):
        study.kit_mismatch(library(tmp_path, LIBRARY.replace("= 0.007", "= 7m")))
    with pytest.raises(StudyError, match="no mismatch library"):
        study.kit_mismatch(tmp_path / "absent.lib")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set, so the kit's file cannot be read")
def test_kit_mismatch_of_the_installed_kit():
    kit = study.kit_mismatch(Path(os.environ["PDK_ROOT"]) / study.MISMATCH_LIB)
    assert kit[("nmos", "delvto_mm")] == pytest.approx(0.007)
    assert kit[("pmos", "delvto_mm")] == pytest.approx(0.0045)


def test_booster_bound_is_the_larger_device_sigma():
    booster = {"wn_um": 0.5, "ln_um": 0.45, "wp_um": 0.7, "lp_um": 0.4}
    assert study.booster_bound(KIT, booster) == pytest.approx(0.007 / math.sqrt(0.225))


def test_gain_read_where_the_output_passes_the_level():
    sweep = np.linspace(-0.05, 0.05, 1001)
    output = np.clip(1.65 - 80 * sweep, 0, 3.3)
    assert study.gain_at(sweep, output, 1.45) == pytest.approx(80)
    with pytest.raises(Exception):
        study.gain_at(sweep, np.full_like(sweep, 3.3), 1.45)


# Sample folders


def test_read_figures_skips_the_scripts_note():
    figures = study.read_figures("linearity: no DNL or INL figures: t5 never crosses\n" + POST,
                                 ("lsb_mv", "no_missing_codes"))
    assert figures == {"lsb_mv": 10.9, "missing_codes": 0.0, "no_missing_codes": 1.0}


@pytest.mark.parametrize("text, reason", [
    (POST + "Traceback (most recent call last):\n", "unparsed line"),
    (POST + "lsb_mv = 11.0\n", "twice"),
    (POST.replace("10.900000", "ten"), "unparsed value"),
    (POST.replace("10.900000", "nan"), "not finite"),
    (POST.replace("no_missing_codes = 1\n", ""), "no no_missing_codes"),
    ("", "no lsb_mv"),
])
def test_read_figures_refuses_garbled_or_short_output(text, reason):
    with pytest.raises(StudyError, match=reason):
        study.read_figures(text, ("lsb_mv", "missing_codes", "no_missing_codes"))


def test_read_sample(tmp_path):
    sample = study.read_sample(sample_folder(tmp_path / "tt_sample_3"), 3)
    assert sample.seed == 3
    assert sample.thresholds == pytest.approx(ideal())
    assert sample.figures["no_missing_codes"] == 1


def test_read_sample_refuses_another_seed(tmp_path):
    with pytest.raises(StudyError, match="seed"):
        study.read_sample(sample_folder(tmp_path / "tt_sample_3", deck_seed=4), 3)


@pytest.mark.parametrize("absent", ["run.sp", "run.log", "post.log"])
def test_read_sample_refuses_a_missing_file(tmp_path, absent):
    folder = sample_folder(tmp_path / "tt_sample_3")
    (folder / absent).unlink()
    with pytest.raises(StudyError, match=absent):
        study.read_sample(folder, 3)


def test_read_sample_refuses_a_window_error_and_a_short_log(tmp_path):
    folder = sample_folder(tmp_path / "window")
    (folder / "run.log").write_text("window error: t1 does not cross between 0.6 V and 2.4 V\n")
    with pytest.raises(StudyError, match="window error"):
        study.read_sample(folder, 3)
    (folder / "run.log").write_text(log_text(ideal()[:40]))
    with pytest.raises(StudyError, match="vt41 missing"):
        study.read_sample(folder, 3)


# Candidates


def test_candidate_names_and_small_devices():
    names = [candidate.name for candidate in study.CANDIDATES]
    assert names == ["r110_180_a2p25", "r110_180_a3", "r110_180_a4p5", "r110_180_a6p75", "r110_180_a9",
                     "r100_190_a4p5"]
    base = {"vdd": 3.3, "v_lo": 1.0, "v_hi": 1.9,
            "comparator": {"l_um": 1.5, "small_w_um": 3.0, "small_fingers": 2, "finger_max_um": 1.85},
            "booster": {"count": 3, "wn_um": 0.5, "ln_um": 0.45, "wp_um": 0.7, "lp_um": 0.4},
            "selector": {"s1_wn_um": 2.0, "s1_wp_um": 2.0, "s1_fingers": 1, "s1_l_um": 0.45, "s2_w_um": 1.0,
                         "s2_l_um": 0.45}}
    design = study.candidate_design(base, study.CANDIDATES[0])
    assert (design["v_lo"], design["v_hi"]) == (1.10, 1.80)
    assert (design["comparator"]["small_w_um"], design["comparator"]["small_fingers"]) == (1.5, 1)
    assert base["v_lo"] == 1.0


def test_unknown_candidate_is_refused():
    with pytest.raises(SystemExit) as stop:
        study.main(["--only", "no_such_candidate"])
    assert stop.value.code == 2


# Supply runs


def supply_run(folder, v_lo=1.1, v_hi=1.8, log="i6_ma = 3.7751e+00\ni6_peak_ma = 5.1\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt\n.include cells.spice\n.param v_lo={v_lo:.6f} v_hi={v_hi:.6f}\n")
    (folder / "run.log").write_text(log)
    return folder


def test_read_current(tmp_path):
    assert study.read_current(supply_run(tmp_path), 1.1, 1.8) == pytest.approx(3.7751)


def test_read_current_refuses_the_committed_range_on_a_candidate(tmp_path):
    with pytest.raises(StudyError, match="swept"):
        study.read_current(supply_run(tmp_path, 1.0, 1.9), 1.1, 1.8)


@pytest.mark.parametrize("log, reason", [
    ("", "0 times"),
    ("i6_ma = 3.7\ni6_ma = 3.8\n", "2 times"),
    ("i6_ma = lots\n", "unparsed"),
    ("i6_ma = -3.7\n", "positive"),
])
def test_read_current_refuses_garbled_logs(tmp_path, log, reason):
    with pytest.raises(StudyError, match=reason):
        study.read_current(supply_run(tmp_path, log=log), 1.1, 1.8)


def test_read_current_refuses_a_missing_run(tmp_path):
    with pytest.raises(StudyError):
        study.read_current(tmp_path / "absent", 1.1, 1.8)


# Plot


def test_plot_refuses_a_missing_or_short_summary(tmp_path):
    import plot_mismatch

    folder = tmp_path / "run"
    folder.mkdir()
    png = tmp_path / "plot.png"
    assert plot_mismatch.main(["--out", str(folder), "--png", str(png)]) == 1
    (folder / "summary.csv").write_text("candidate,area_um2\nr110_180_a3,3\n")
    assert plot_mismatch.main(["--out", str(folder), "--png", str(png)]) == 1
    assert not png.exists()


def test_plot_refuses_a_garbled_sigma_table(tmp_path):
    import plot_mismatch

    folder = tmp_path / "run"
    (folder / "r110_180_a3").mkdir(parents=True)
    (folder / "summary.csv").write_text("candidate,area_um2,v_lo,v_hi,lsb_mv\nr110_180_a3,3,1.1,1.8,10.9\n")
    rows = ["k,sigma_mv,hand_vt_mv,hand_all_mv,dnl_sigma_lsb"] + [f"{k},2.0,1.9,2.1,0.3" for k in range(1, 63)]
    rows.append("63,two,1.9,2.1,")
    (folder / "r110_180_a3" / "sigma.csv").write_text("\n".join(rows) + "\n")
    assert plot_mismatch.main(["--out", str(folder), "--png", str(tmp_path / "plot.png")]) == 1
