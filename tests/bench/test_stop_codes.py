"""The stop decks' control lines against the committed presets and encoder table: the reference-loss deck
runs one line pattern below each corner's preset, from codes_n24.sp's C0 to C15 and its own C16 to C23."""
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import loop  # noqa: E402
import posring_enc  # noqa: E402

SUPPLIES = {"ss": 1.71, "ff": 1.89, "tt": 1.8}
TERNARY = r"\{{vdd < 1\.75 \? (\d) : \(vdd > 1\.85 \? (\d) : (\d)\)\}}"


def levels(path, prefix):
    """{line: {corner: level}} from a deck's .param PREFIX<i> ternaries."""
    with open(os.path.join(ROOT, path)) as f:
        text = f.read()
    out = {}
    for m in re.finditer(rf"^\.param {prefix}(\d+) = " + TERNARY.format(), text, re.M):
        out[int(m.group(1))] = dict(zip(("ss", "ff", "tt"), (int(x) for x in m.groups()[1:])))
    return out


def lower_pattern(table, band, word):
    """The line pattern of the nearest lower fine word whose pattern differs from the word's own."""
    own = posring_enc.ctrl_lines(table, band, word)
    for w in range(word - 1, -1, -1):
        lines = posring_enc.ctrl_lines(table, band, w)
        if lines != own:
            return lines
    raise ValueError(f"band {band}: no pattern below word {word}")


class RefLoss(unittest.TestCase):
    def test_one_pattern_below_the_preset(self):
        table = posring_enc.load_table()
        upper = levels("benches/codes_n24.sp", "cl")
        fine = levels("benches/stops/refloss.sp", "fl")
        self.assertEqual(sorted(fine), list(range(16, 24)))
        for corner, vdd in SUPPLIES.items():
            p = loop.read_presets(vdd)
            want = lower_pattern(table, p["pband"], p["pfine"])
            got = [upper[i][corner] for i in range(16)] + [fine[i][corner] for i in range(16, 24)]
            self.assertEqual(got, list(want), corner)


if __name__ == "__main__":
    unittest.main()
