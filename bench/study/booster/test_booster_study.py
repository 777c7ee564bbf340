# Booster study tests

import math
from pathlib import Path

import numpy as np
import pytest

import booster_study
import generator
from booster_study import Probe, ReadingError, Summary, Variant

ROOT = Path(__file__).resolve().parents[3]


def ramp(slope=-100.0, centre=1.45, output=1.5, step=10e-6, half=3.5e-3):
    gate = np.arange(centre - half, centre + half + step / 2, step)
    return gate, output + slope * (gate - centre)


def summary(name="b3_n0p5", count=3, wn=0.5, inl=-0.30, dnl=0.10, t_valid=14.0, current=5.0):
    variant = Variant(count, wn, 0.45, 0.7 if wn == 0.5 else 1.48, 0.4)
    assert variant.name == name
    return Summary(variant, inl, "ff_cold", dnl, "ff_cold", 0.01, "ss_hot", t_valid, current)


# Variants


def test_variants_differ_from_the_point_in_the_booster_alone():
    base = generator.read_design(ROOT / "data" / "design_point.toml")
    designs = {variant.name: booster_study.variant_design(base, variant) for variant in booster_study.VARIANTS}
    print(sorted(designs))
    assert sorted(designs) == ["b3_n0p5", "b3_n1", "b5_n0p5", "b5_n1"]
    for design in designs.values():
        assert (design["v_lo"], design["v_hi"]) == (1.0, 1.9)
        assert design["comparator"]["l_um"] == 1.5
        assert design["comparator"]["small_w_um"] * design["comparator"]["l_um"] == pytest.approx(4.5)
    assert designs["b5_n1"]["booster"] == {"count": 5, "wn_um": 1.0, "ln_um": 0.45, "wp_um": 1.48, "lp_um": 0.4}
    assert designs["b3_n0p5"]["booster"] == {"count": 3, "wn_um": 0.5, "ln_um": 0.45, "wp_um": 0.7, "lp_um": 0.4}


def test_gate_area_counts_every_booster():
    # 3 x (0.5 x 0.45 + 0.7 x 0.4) = 3 x 0.505
    assert Variant(3, 0.5, 0.45, 0.7, 0.4).gate_area_um2 == pytest.approx(1.515)
    assert Variant(5, 1.0, 0.45, 1.48, 0.4).gate_area_um2 == pytest.approx(5 * (0.45 + 0.592))


# Gain


def test_gain_of_a_straight_line_by_hand():
    gate, output = ramp(slope=-124.0)
    assert booster_study.gain(gate, output, 1.45) == pytest.approx(-124.0, rel=1e-9)


def test_gain_reads_the_local_slope_of_a_curve():
    # output = 2 - 50 (g - 1.45) - 4000 (g - 1.45)^2 has slope -50 - 8000 (g - 1.45), -58.04 at 1.451005 V,
    # midway between samples so that the window is symmetric
    gate = np.arange(1.445, 1.455, 10e-6)
    output = 2 - 50 * (gate - 1.45) - 4000 * (gate - 1.45) ** 2
    assert booster_study.gain(gate, output, 1.451005) == pytest.approx(-58.04, abs=1e-6)


def test_gain_just_inside_and_past_the_window_points():
    gate, output = ramp(step=50e-6)
    # 100 uV either side of a point midway between samples 50 uV apart holds 4 of them
    assert booster_study.gain(gate, output, 1.450025, min_points=4) == pytest.approx(-100.0)
    with pytest.raises(ReadingError, match="4 samples .* need 5"):
        booster_study.gain(gate, output, 1.450025, min_points=5)


def test_gain_outside_the_sweep_fails():
    gate, output = ramp()
    with pytest.raises(ReadingError, match="outside"):
        booster_study.gain(gate, output, gate[-1] + 1e-6)


def test_gain_of_a_rising_output_fails():
    gate, output = ramp(slope=+3.0)
    with pytest.raises(ReadingError, match="does not invert"):
        booster_study.gain(gate, output, 1.45)


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_gain_of_garbled_samples_fails(damage):
    gate, output = ramp()
    if damage == "nan":
        output[350] = float("nan")
    else:
        output = output[:-1]
    with pytest.raises(ReadingError):
        booster_study.gain(gate, output, 1.45)


# Levels and shifts


def test_level_of_a_steady_node():
    assert booster_study.level([1.4521, 1.4521, 1.4521], "VM") == pytest.approx(1.4521)


def test_level_just_past_its_wander_fails():
    assert booster_study.level([1.0, 1.0 + 0.9e-6], "VM") == pytest.approx(1.0 + 0.45e-6)
    with pytest.raises(ReadingError, match="moves"):
        booster_study.level([1.0, 1.0 + 1.1e-6], "VM")


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 1.0]]])
def test_level_of_missing_or_garbled_samples_fails(values):
    with pytest.raises(ReadingError):
        booster_study.level(values, "VM")


def test_shift_estimate_by_hand():
    # (1.452 - 1.017) / -127.5 = -3.4118 mV
    assert booster_study.shift_estimate(1.452, 1.017, -127.5) == pytest.approx(-0.435 / 127.5)
    # a comparator above the booster's VM moves its chain threshold up
    assert booster_study.shift_estimate(1.452, 1.883, -91.0) == pytest.approx(0.431 / 91.0)


@pytest.mark.parametrize("arguments, match", [((1.45, 1.0, 0.0), "negative"), ((1.45, 1.0, 12.0), "negative"),
                                              ((1.45, float("nan"), -100.0), "finite"), ((1.45, None, -100.0), "finite")])
def test_shift_estimate_of_bad_input_fails(arguments, match):
    with pytest.raises(ReadingError, match=match):
        booster_study.shift_estimate(*arguments)


def test_probe_compares_estimate_with_simulation():
    probe = Probe(k=1, vt=1.01385, vm=1.017357, gain=-127.46, output_at_vt=1.4487, vm_booster=1.452085)
    assert probe.simulated == pytest.approx(-3.507e-3)
    assert probe.estimate == pytest.approx((1.452085 - 1.017357) / -127.46)


# Bow


def test_bow_by_hand():
    # the line through -1 mV and +3 mV passes +1 mV at k = 32, so +1.7 mV leaves 0.7 mV, or 0.05 LSB of 14 mV
    assert booster_study.bow({1: -1e-3, 32: 1.7e-3, 63: 3e-3}, 14e-3) == pytest.approx(0.05)


def test_bow_of_a_straight_shift_is_zero():
    assert booster_study.bow({1: 2e-3, 32: 2.5e-3, 63: 3e-3}, 14e-3) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shifts, lsb", [({1: 0.0, 32: 0.0}, 14e-3), ({1: 0.0, 32: 0.0, 62: 0.0}, 14e-3),
                                         ({1: 0.0, 32: float("nan"), 63: 0.0}, 14e-3),
                                         ({1: 0.0, 32: 0.0, 63: 0.0}, 0.0), ({1: 0.0, 32: 0.0, 63: 0.0}, -14e-3)])
def test_bow_of_missing_or_garbled_input_fails(shifts, lsb):
    with pytest.raises(ReadingError):
        booster_study.bow(shifts, lsb)


# INL bow against tt


def straight(lsb=14e-3, v_lo=1.0):
    return [v_lo + k * lsb for k in range(63)]


def test_inl_bow_by_hand():
    # k = 32 raised by 2.8 mV on an LSB of 14 mV reads +0.2 LSB, and an offset of the same LSBs at tt cancels
    bowed = straight()
    bowed[31] += 2.8e-3
    assert booster_study.inl_bow(bowed, straight()) == (pytest.approx(0.2), 32)
    reference = straight()
    reference[9] += 1.4e-3
    corner = [value * 1.1 for value in straight()]
    corner[9] += 1.1 * 1.4e-3
    assert booster_study.inl_bow(corner, reference)[0] == pytest.approx(0.0, abs=1e-9)


def test_inl_bow_picks_the_larger_of_unequal_bows_in_either_order():
    corner = straight()
    corner[19] -= 1.4e-3
    corner[39] += 2.1e-3
    assert booster_study.inl_bow(corner, straight()) == (pytest.approx(0.15), 40)
    corner = straight()
    corner[19] -= 2.1e-3
    corner[39] += 1.4e-3
    assert booster_study.inl_bow(corner, straight()) == (pytest.approx(-0.15), 20)


@pytest.mark.parametrize("damage", ["short", "nan", "reversed"])
def test_inl_bow_of_missing_or_garbled_thresholds_fails(damage):
    corner = straight()
    if damage == "short":
        corner = corner[:-1]
    elif damage == "nan":
        corner[5] = float("nan")
    else:
        corner = corner[::-1]
    with pytest.raises(ReadingError, match="INL bow"):
        booster_study.inl_bow(corner, straight())


# Worst picks


def test_worst_takes_the_greatest_magnitude_in_either_order():
    assert booster_study.worst({"tt": 0.1, "ff_cold": -0.3}) == ("ff_cold", -0.3)
    assert booster_study.worst({"ff_cold": -0.3, "tt": 0.1}) == ("ff_cold", -0.3)
    assert booster_study.worst({"max": 0.31, "min": -0.30}) == ("max", 0.31)
    assert booster_study.worst({"min": -0.30, "max": 0.31}) == ("max", 0.31)


def test_worst_takes_the_first_on_a_tie():
    assert booster_study.worst({"ss_hot": 0.2, "ff_cold": -0.2}) == ("ss_hot", 0.2)


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": "0.1"}, {"tt": None}])
def test_worst_of_missing_or_garbled_values_fails(values):
    with pytest.raises(ReadingError):
        booster_study.worst(values)


# Figures of the benches


def test_require_of_a_transfer_run_wants_every_threshold():
    figures = {name: 1.0 + 0.014 * k for k, name in enumerate(booster_study.THRESHOLDS)}
    assert len(booster_study.require(figures, booster_study.THRESHOLDS, "transfer")) == 63
    del figures["vt40"]
    with pytest.raises(ReadingError, match="no figure vt40"):
        booster_study.require(figures, booster_study.THRESHOLDS, "transfer")


def test_require_returns_the_named_figures():
    figures = {"t_valid_ns": 14.1, "t_fs_up_ns": 14.1, "t_fs_down_ns": 9.0, "t_up2_ns": 3.0}
    assert booster_study.require(figures, booster_study.STEP_FIGURES, "step") == {
        "t_fs_up_ns": 14.1, "t_fs_down_ns": 9.0, "t_valid_ns": 14.1}


@pytest.mark.parametrize("figures, match", [({"t_fs_up_ns": 1.0, "t_fs_down_ns": 1.0}, "no figure t_valid_ns"),
                                            ({}, "no figure"),
                                            ({"t_fs_up_ns": 1.0, "t_fs_down_ns": float("nan"), "t_valid_ns": 1.0},
                                             "not a finite")])
def test_require_of_missing_or_garbled_figures_fails(figures, match):
    with pytest.raises(ReadingError, match=match):
        booster_study.require(figures, booster_study.STEP_FIGURES, "step at ss_hot")


# Probe data


def probe_data(vdd=3.3, step=10e-6):
    """Three slices with a threshold 1 mV above each centre, gain -100 about VM = centre + 4 mV."""
    sweep = np.arange(-3.5e-3, 3.5e-3 + step / 2, step)
    centres = [1.0, 1.45, 1.9]
    columns = []
    for centre in centres:
        gate = centre + sweep
        columns += [np.where(sweep > 1e-3, vdd, 0.0) + (sweep - 1e-3) * 1e-3, gate,
                    1.452 - 100 * (gate - centre - 1e-3), np.full(sweep.size, centre + 4e-3)]
    columns.append(np.full(sweep.size, 1.452))
    return sweep, np.column_stack(columns), centres


def test_read_probes_by_hand():
    sweep, data, centres = probe_data()
    probes = booster_study.read_probes(sweep, data, centres, 3.3)
    print(probes)
    assert [probe.k for probe in probes] == [1, 32, 63]
    for probe, centre in zip(probes, centres):
        assert probe.vt == pytest.approx(centre + 1e-3, abs=1e-5)
        assert probe.vm == pytest.approx(centre + 4e-3)
        assert probe.gain == pytest.approx(-100.0)
        assert probe.vm_booster == pytest.approx(1.452)
        assert probe.output_at_vt == pytest.approx(1.452, abs=2e-3)


def test_read_probes_without_a_crossing_fails():
    sweep, data, centres = probe_data()
    data[:, 4] = 0.0
    with pytest.raises(ReadingError, match="k = 32"):
        booster_study.read_probes(sweep, data, centres, 3.3)


def test_read_probes_with_a_missing_vector_fails():
    sweep, data, centres = probe_data()
    with pytest.raises(ReadingError, match="13 vectors"):
        booster_study.read_probes(sweep, data[:, :-1], centres, 3.3)


def test_read_probes_with_a_moving_booster_level_fails():
    sweep, data, centres = probe_data()
    data[:, -1] += np.linspace(0, 1e-3, sweep.size)
    with pytest.raises(ReadingError, match="VM of the booster"):
        booster_study.read_probes(sweep, data, centres, 3.3)


def test_read_probes_with_a_flat_comparator_output_names_its_slice():
    sweep, data, centres = probe_data()
    data[:, 10] = 1.45
    with pytest.raises(ReadingError, match="k = 63: the comparator does not invert"):
        booster_study.read_probes(sweep, data, centres, 3.3)


def test_probe_deck_ties_each_comparator_and_the_booster_on_itself():
    corner = booster_study.PROBE_CORNERS["ss_hot"]
    deck = booster_study.probe_deck("tiq_bank.spice", corner, [0.0, 0.0, 0.0], booster_study.COARSE, "coarse.txt")
    print(deck)
    assert deck.splitlines()[0].startswith("* ")
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 85" in deck
    for k in (1, 32, 63):
        assert f"xself{k} m{k} m{k} vdd 0 tiq_comp{k}" in deck
        assert f"xslice{k} vin{k} sel selb t{k} vdd 0 tiq_slice{k}" in deck
    assert "xselfb mb mb vdd 0 tiq_booster" in deck
    assert "set num_threads=1" in deck


def test_probe_deck_offsets_each_probe_slice_and_ties_its_comparator_beside_it():
    corner = booster_study.PROBE_CORNERS["tt"]
    deck = booster_study.probe_deck("tiq_bank.spice", corner, [1.25e-3, 0.0, -2.5e-3], (-3.5e-3, 3.5e-3, 1e-5),
                                    "fine.txt")
    lines = deck.splitlines()
    print(deck)
    assert lines[0] == "* booster offset probes"
    assert "voffset1 vin1 vin dc 0.001250000" in lines and "voffset63 vin63 vin dc -0.002500000" in lines
    for k in (1, 32, 63):
        slice_line = lines.index(f"xslice{k} vin{k} sel selb t{k} vdd 0 tiq_slice{k}")
        assert lines[slice_line - 1].startswith(f"voffset{k} ")
        assert lines[slice_line + 1] == f"xself{k} m{k} m{k} vdd 0 tiq_comp{k}"
    assert not any(line.startswith("voffset2 ") for line in lines)
    assert f"wrdata fine.txt {' '.join(booster_study.probe_vectors())}" in lines
    assert lines[-1] == ".end"


# Rule


def test_rule_takes_the_fastest_when_the_others_are_slower_in_either_order():
    fast = summary("b5_n1", 5, 1.0, t_valid=13.0)
    slow = summary("b3_n0p5", 3, 0.5, t_valid=14.0)
    assert booster_study.pick([fast, slow]) is fast
    assert booster_study.pick([slow, fast]) is fast


def test_rule_takes_fewer_and_smaller_boosters_within_the_step_tolerance():
    fast = summary("b5_n1", 5, 1.0, t_valid=13.95)
    plain = summary("b3_n0p5", 3, 0.5, t_valid=14.04)
    large = summary("b3_n1", 3, 1.0, t_valid=14.0)
    assert booster_study.pick([fast, large, plain]) is plain
    assert booster_study.pick([plain, large, fast]) is plain
    # just past the tolerance the faster one wins
    late = summary("b3_n0p5", 3, 0.5, t_valid=14.06)
    assert booster_study.pick([fast, late]) is fast
    assert booster_study.pick([late, fast]) is fast


@pytest.mark.parametrize("changes", [{"inl": -0.41}, {"inl": 0.41}, {"dnl": -0.41}, {"current": 12.1}])
def test_rule_drops_a_variant_just_past_a_limit(changes):
    bad = summary("b5_n1", 5, 1.0, t_valid=10.0, **changes)
    good = summary("b3_n0p5", 3, 0.5, t_valid=14.0)
    assert booster_study.pick([bad, good]) is good
    assert booster_study.pick([good, bad]) is good


def test_rule_keeps_a_variant_at_its_limits():
    edge = summary("b3_n0p5", 3, 0.5, inl=-0.40, dnl=0.40, current=12.0)
    assert booster_study.pick([edge]) is edge


def test_rule_without_a_kept_variant_picks_none():
    assert booster_study.pick([summary(inl=-0.5)]) is None
    assert booster_study.pick([]) is None


def test_rule_drops_a_variant_without_a_step_time():
    broken = summary(t_valid=float("nan"))
    good = summary("b5_n1", 5, 1.0, t_valid=20.0)
    assert booster_study.pick([broken, good]) is good
    assert math.isnan(broken.t_valid_ns)


# Figure


def write_tables(folder, corners=booster_study.CORNERS):
    probe_lines = [booster_study.PROBE_HEADER]
    transfer_lines = ["variant,corner,inl6_max_lsb,inl6_min_lsb"]
    for corner in corners:
        for k in booster_study.PROBES:
            probe_lines.append(f"b3_n0p5,{corner},{k},1,1,1.45,-100,1.45,0.1,0.1,0,0,14,0.01,0.02")
        transfer_lines.append(f"b3_n0p5,{corner},0.2,-0.3")
    (folder / "probes.csv").write_text("\n".join(probe_lines) + "\n")
    (folder / "transfer.csv").write_text("\n".join(transfer_lines) + "\n")


def test_figure_is_drawn_from_the_tables(tmp_path):
    import plot_booster
    write_tables(tmp_path)
    plot_booster.plot(tmp_path, tmp_path / "booster.png")
    assert (tmp_path / "booster.png").stat().st_size > 0


def test_figure_without_tables_or_with_a_missing_corner_fails(tmp_path):
    import plot_booster
    with pytest.raises(FileNotFoundError):
        plot_booster.plot(tmp_path, tmp_path / "booster.png")
    write_tables(tmp_path, booster_study.CORNERS[:-1])
    with pytest.raises(ValueError, match="ff_hot"):
        plot_booster.plot(tmp_path, tmp_path / "booster.png")
    (tmp_path / "transfer.csv").write_text("variant,corner\nb3_n0p5,tt\n")
    with pytest.raises(ValueError, match="no column"):
        plot_booster.plot(tmp_path, tmp_path / "booster.png")
