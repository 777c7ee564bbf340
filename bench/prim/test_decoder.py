"""Truth table of the resolution decoder on its schematic"""

import itertools
from pathlib import Path

import deckrun

VIEWS = Path(__file__).resolve().parents[2] / "build" / "views"
LINES = ("a", "b", "c", "d")


def groups(en, r1, r0):
    # Group enables of the plan: A = en, B = en (r1 + r0), C = en r1, D = en r1 r0
    return {"a": en, "b": en and (r1 or r0), "c": en and r1, "d": en and r1 and r0}


def test_every_input_setting_enables_the_plans_groups(tmp_path):
    settings = list(itertools.product((0, 1), repeat=3))
    lines = [".lib cornerMOShv.lib mos_tt", (VIEWS / "tiq_decoder.spice").read_text(), "vsupply vdd 0 3.3"]
    for index, (en, r1, r0) in enumerate(settings):
        outputs = " ".join(f"{line}{suffix}_{index}" for line in LINES for suffix in ("", "b"))
        lines += [f"ven{index} en_{index} 0 {3.3 * en}", f"vr1{index} r1_{index} 0 {3.3 * r1}",
                  f"vr0{index} r0_{index} 0 {3.3 * r0}",
                  f"xdec{index} en_{index} r1_{index} r0_{index} {outputs} vdd 0 tiq_decoder"]
    names = [f"{line}{suffix}_{index}" for index in range(len(settings)) for line in LINES for suffix in ("", "b")]
    lines += [".control", "op"] + [f"let out_{name} = v({name})" for name in names]
    lines += ["print " + " ".join(f"out_{name}" for name in names), ".endc"]
    deck = tmp_path / "decoder_table.sp"
    deck.write_text("Decoder truth table\n" + "\n".join(lines) + "\n.end\n")

    figures, problems, _ = deckrun.run_deck(deck, "", tmp_path, spiceinit=deckrun.KIT_SPICEINIT)
    assert not problems
    for index, (en, r1, r0) in enumerate(settings):
        expected = groups(en, r1, r0)
        for line in LINES:
            true, complement = figures[f"out_{line}_{index}"], figures[f"out_{line}b_{index}"]
            print(f"en {en} r1 {r1} r0 {r0}: {line} {true:.3f} V, {line}b {complement:.3f} V")
            if expected[line]:
                assert true > 0.9 * 3.3 and complement < 0.1 * 3.3
            else:
                assert true < 0.1 * 3.3 and complement > 0.9 * 3.3
