import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "ring"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bank  # noqa: E402
import gen_enc_table  # noqa: E402
import history  # noqa: E402
import ring  # noqa: E402
import unit_steps  # noqa: E402

enc = ring.enc
T0, UNIT, C = 2e-9, 1e-12, 0.03 / 2e-9
WEIGHTS = [5.3, 10.4, 20.9, 41.2, 83.0, 165.7]


def periods(weights=WEIGHTS, c=C, pats=None):
    """A band's periods from a known model: the savings in units of a 1 ps unit."""
    lam = [w * UNIT for w in weights]

    def period(mask, u):
        s = sum(x for i, x in enumerate(lam) if (mask >> i) & 1) + UNIT * u
        return T0 - s + c * s * s
    return {n: period(m, u) for n, m, u in (pats or bank.patterns())}


class Model(unittest.TestCase):
    def test_known_weights_and_compression(self):
        m = bank.BandModel(periods(), bank.patterns())
        self.assertAlmostEqual(m.c * T0, 0.03, places=9)
        for got, want in zip(m.weights(), WEIGHTS):
            self.assertAlmostEqual(got, want, places=6)
        self.assertAlmostEqual(m.lam_u, UNIT, delta=1e-18)

    def test_the_lsb_patterns_alone_give_the_same(self):
        pats = bank.patterns(groups=False, middle=False, again=False)
        m = bank.BandModel(periods(pats=pats), pats)
        for got, want in zip(m.weights(), WEIGHTS):
            self.assertAlmostEqual(got, want, places=4)

    def test_a_missing_rank_fails(self):
        p = periods()
        del p["r5"]
        with self.assertRaises(ValueError):
            bank.BandModel(p, bank.patterns())

    def test_a_failed_period_fails(self):
        p = periods()
        p["u36"] = None
        with self.assertRaises(ValueError):
            bank.BandModel(p, bank.patterns())

    def test_a_bank_that_slows_the_ring_fails(self):
        p = periods()
        p["u36"], p["u18"] = p["base"] + 36 * UNIT, p["base"] + 18 * UNIT
        with self.assertRaises(ValueError):
            bank.BandModel(p, bank.patterns())

    def test_neighbour_steps_of_binary_weights(self):
        m = bank.BandModel(periods(weights=[5, 10, 20, 40, 80, 160], c=0), bank.patterns())
        steps = m.neighbour_steps()
        self.assertEqual(len(steps), 63)
        for got in steps:
            self.assertAlmostEqual(got, 5.0, places=6)

    def test_drift_in_units(self):
        m = bank.BandModel(periods(c=0), bank.patterns())
        # 0.2% of the 2 ns period over 1 ps units at the slow end
        self.assertAlmostEqual(m.drift_units(), 4.0, places=6)


class Conditions(unittest.TestCase):
    def test_known_answer(self):
        steps = [5.0] * 62 + [-11.0]
        c = bank.conditions([5, 10, 20, 40, 80, 160], steps, 4.0)
        self.assertEqual(c["room"], [31, 31, 31, 31, 31, 31])
        self.assertTrue(c["a"])
        self.assertEqual(c["guard"], 9.0)
        self.assertEqual(c["largest_step"], -11.0)
        self.assertEqual(c["step_at"], 62)
        self.assertEqual(c["need"], 2 * 9.0 + 11.0 + 4)
        self.assertTrue(c["b"])

    def test_the_largest_step_in_either_order(self):
        a = bank.conditions([5, 10, 20, 40, 80, 160], [3.0, 12.0], 4.0)
        b = bank.conditions([5, 10, 20, 40, 80, 160], [12.0, 3.0], 4.0)
        self.assertEqual(a["largest_step"], 12.0)
        self.assertEqual(b["largest_step"], 12.0)
        self.assertEqual((a["step_at"], b["step_at"]), (1, 0))

    def test_a_heavy_rank_breaks_a(self):
        c = bank.conditions([5, 10, 20, 40, 80, 200], [5.0], 4.0)
        self.assertEqual(c["rank_least_room"], 8)
        self.assertEqual(c["least_room"], 36 + 155 - 200)
        self.assertFalse(c["a"])

    def test_a_wide_step_breaks_b(self):
        c = bank.conditions([5, 10, 20, 40, 80, 160], [5.0, 14.5], 4.0)
        self.assertFalse(c["b"])
        c = bank.conditions([5, 10, 20, 40, 80, 160], [5.0, -14.5], 4.0)
        self.assertFalse(c["b"])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            bank.conditions([5, 10, 20], [5.0], 4.0)
        with self.assertRaises(ValueError):
            bank.conditions([5, 10, 20, 40, 80, 160], [], 4.0)


class TableWeights(unittest.TestCase):
    def test_rounded_weights_with_even_steps(self):
        m = bank.BandModel(periods(), bank.patterns())
        w = gen_enc_table.choose_weights(m)
        self.assertEqual(w, [5, 10, 21, 41, 83, 165])
        steps = [x for _, _, x in m.word_steps(w)]
        self.assertGreater(min(steps), 0)
        self.assertLess(max(steps), 1.5)

    def test_a_step_against_the_word_costs_more_than_a_wide_one(self):
        m = bank.BandModel(periods(weights=[5, 10, 20, 40, 80, 160], c=0), bank.patterns())
        wide = gen_enc_table.cost(m, [5, 10, 20, 40, 80, 158])       # a carry of three units
        against = gen_enc_table.cost(m, [5, 10, 20, 40, 80, 161])    # a carry of none
        backwards = gen_enc_table.cost(m, [5, 10, 20, 40, 80, 162])  # a carry of minus one
        self.assertAlmostEqual(wide[0], 2.0, places=4)
        self.assertAlmostEqual(against[0], 1.0, places=4)
        self.assertAlmostEqual(backwards[0], 51.0, places=4)
        self.assertGreater(backwards, wide)

    def test_redundancy(self):
        self.assertTrue(gen_enc_table.within_bank([5, 10, 20, 40, 80, 160]))
        self.assertTrue(gen_enc_table.within_bank([32, 64, 20, 40, 80, 160]))
        self.assertFalse(gen_enc_table.within_bank([33, 10, 20, 40, 80, 160]))
        self.assertFalse(gen_enc_table.within_bank([5, 10, 20, 40, 80, 188]))

    def test_no_weights_when_the_ring_breaks_the_redundancy(self):
        m = bank.BandModel(periods(weights=[5, 10, 20, 40, 80, 200], c=0), bank.patterns())
        self.assertIsNone(gen_enc_table.choose_weights(m))


class TableRun(unittest.TestCase):
    """gen_enc_table --measured on saved periods (--from-data), writing nothing (--dry)."""

    def run_on(self, weights):
        with tempfile.TemporaryDirectory() as work:
            data = os.path.join(work, "periods.json")
            p = periods(weights=weights)
            with open(data, "w") as f:
                json.dump({f"{b}:{n}": v for b in range(enc.BANDS) for n, v in p.items()}, f)
            return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_enc_table.py"), "--measured",
                                   "tt_025C_1v80", "--from-data", data, "--dry", "--work", work],
                                  capture_output=True, text=True)

    def test_known_weights(self):
        r = self.run_on(WEIGHTS)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stdout.count("weights [5, 10, 21, 41, 83, 165]"), enc.BANDS)

    def test_a_rank_the_bank_cannot_cover_fails_the_run(self):
        r = self.run_on([5.3, 10.4, 20.9, 41.2, 83.0, 200.0])
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("rank 8 leaves", r.stdout)
        self.assertIn("no table written", r.stderr)

    def test_garbled_data_fails(self):
        with tempfile.TemporaryDirectory() as work:
            data = os.path.join(work, "periods.json")
            with open(data, "w") as f:
                f.write("{not json")
            r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_enc_table.py"), "--measured",
                                "tt_025C_1v80", "--from-data", data, "--dry"], capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)


class Steps(unittest.TestCase):
    def setUp(self):
        self.table = {"weights": [[5, 10, 20, 40, 80, 160]] * enc.BANDS}

    def test_largest_in_either_order_and_by_size(self):
        self.assertEqual(ring.largest([(0.1, "a"), (0.3, "b")])[1], "b")
        self.assertEqual(ring.largest([(0.3, "b"), (0.1, "a")])[1], "b")
        self.assertEqual(ring.largest([(0.2, "a"), (-0.3, "b")])[1], "b")
        with self.assertRaises(ValueError):
            ring.largest([])

    def test_step_sign(self):
        self.assertAlmostEqual(ring.step_pct(599e6, 600e6), 100 / 600, places=9)
        self.assertLess(ring.step_pct(600e6, 599e6), 0)

    def test_carry_ranks(self):
        self.assertEqual(ring.carry_rank(self.table, 3, 159), 8)
        self.assertEqual(ring.carry_rank(self.table, 3, 79), 7)
        self.assertEqual(ring.carry_rank(self.table, 3, 4), 3)
        self.assertIsNone(ring.carry_rank(self.table, 3, 5))
        self.assertEqual(ring.heavy_carries(self.table, 3, 8), [159])
        self.assertEqual(ring.heavy_carries(self.table, 3, 7), [79, 159, 239])

    def test_plan(self):
        plan = ring.plan_steps(self.table, [4, 5], 7)
        self.assertEqual(sorted(plan), [4, 5])
        top = plan[5][0]
        self.assertEqual(top[:2], ("unit", "fine 350 -> 351"))
        self.assertEqual(top[2:], ((63, 35), (63, 36)))
        carries = [s for s in plan[5] if s[0] == "carry"]
        self.assertEqual([s[2] for s in carries], [(15, 4), (31, 4), (47, 4)])
        self.assertEqual([s[3] for s in carries], [(16, 0), (32, 0), (48, 0)])
        self.assertEqual(len(plan[4]), 4)

    def test_the_whole_bank_is_the_top_words(self):
        steps = ring.plan_bank(self.table, 5)
        self.assertEqual(len(steps), enc.UNITS)
        self.assertEqual(steps[0][2:], ((63, 0), (63, 1)))
        self.assertEqual(steps[-1][2:], ((63, 35), (63, 36)))
        for k, (_, _, p0, p1) in enumerate(steps):
            self.assertEqual(ring.pattern_of(self.table, 5, 315 + k), p0)
            self.assertEqual(ring.pattern_of(self.table, 5, 316 + k), p1)

    def test_read_steps(self):
        plan = {4: [("unit", "u", (0, 0), (0, 1)), ("carry", "c", (15, 4), (16, 0))]}
        f = {(4, 0, 0): 300e6, (4, 0, 1): 300.15e6, (4, 15, 4): 310e6, (4, 16, 0): 309e6}
        got = ring.read_steps(plan, f)
        self.assertAlmostEqual(got[0][0], 0.15e6 / 300.15e6 * 100, places=9)
        self.assertLess(got[1][0], 0)
        with self.assertRaises(KeyError):
            ring.read_steps(plan, {(4, 0, 0): 300e6})


class LockCodes(unittest.TestCase):
    def test_band_search(self):
        tops = {0: 200e6, 1: 450e6, 2: 610e6, 3: 700e6}
        self.assertEqual(ring.band_search(tops, 24), 2)
        self.assertEqual(ring.band_search(tops, 12), 1)
        self.assertEqual(ring.band_search({0: 600e6, 1: 599e6}, 24), 0)
        self.assertIsNone(ring.band_search({0: 200e6, 1: 599.9e6}, 24))

    def test_search_step(self):
        self.assertEqual(ring.search_step(0, 8, 400, 590e6, 600e6), 256)
        self.assertEqual(ring.search_step(256, 7, 400, 601e6, 600e6), 256)
        self.assertEqual(ring.search_step(256, 7, 300, 590e6, 600e6), 256)
        self.assertEqual(ring.search_step(256, 0, 400, 600e6, 600e6), 257)

    def test_search_finds_the_largest_word_still_slow(self):
        # a word whose frequency rises 0.3 MHz a word from 560 MHz, with one step against it at 133
        def f(F):
            return 560e6 + 0.3e6 * F - (0.9e6 if F >= 133 else 0)
        F = 0
        for bit in reversed(range(9)):
            F = ring.search_step(F, bit, 400, f(F | (1 << bit)), 600e6)
        self.assertLessEqual(f(F), 600e6)
        self.assertGreater(f(F + 1), 600e6)
        self.assertEqual(F, 136)

    def test_ratio_summary(self):
        steps = [0.05] * 34 + [0.03, 0.07]
        med, lo, hi, one = ring.ratio_summary(steps)
        self.assertAlmostEqual(med, 0.05)
        self.assertEqual(lo[1], 34)
        self.assertEqual(hi[1], 35)
        self.assertAlmostEqual(lo[0], 0.6)
        self.assertAlmostEqual(hi[0], 1.4)
        self.assertTrue(one)
        _, lo, hi, _ = ring.ratio_summary(list(reversed(steps)))
        self.assertEqual((lo[1], hi[1]), (1, 0))

    def test_a_step_of_the_other_sign_is_caught(self):
        steps = [0.05] * 35 + [-0.05]
        _, lo, _, one = ring.ratio_summary(steps)
        self.assertFalse(one)
        self.assertAlmostEqual(lo[0], -1.0)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            ring.ratio_summary([])
        with self.assertRaises(ValueError):
            ring.ratio_summary([0.0, 0.0, 0.0])


class History(unittest.TestCase):
    def test_the_carry_into_rank_8_and_its_lower_words(self):
        table = {"weights": [[5, 10, 20, 40, 80, 160]] * enc.BANDS}
        self.assertEqual(history.words(table), (159, (106, 132)))
        self.assertEqual(ring.carry_rank(table, history.BAND, 159), 8)


class FaultTest(unittest.TestCase):
    def test_a_long_unit_is_off(self):
        steps = [0.05] * 36
        steps[17] = 0.3
        off, med = unit_steps.off_weight(steps)
        self.assertEqual(off, [17])
        self.assertAlmostEqual(med, 0.05)

    def test_an_even_bank_passes(self):
        steps = [0.05 + 0.001 * (k % 3) for k in range(36)]
        self.assertEqual(unit_steps.off_weight(steps)[0], [])

    def test_a_unit_against_the_word_and_a_light_one(self):
        steps = [0.05] * 36
        steps[3], steps[30] = -0.05, 0.02
        self.assertEqual(unit_steps.off_weight(steps)[0], [3, 30])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            unit_steps.off_weight([0.05] * 35)
        with self.assertRaises(ValueError):
            unit_steps.off_weight([-0.05] * 36)


if __name__ == "__main__":
    unittest.main()


class SeamOverlap(unittest.TestCase):
    def test_known_seams(self):
        ends = {13: (404.1e6, 473.8e6), 14: (464.3e6, 542.1e6), 15: (537.4e6, 625.0e6)}
        ov = ring.seam_overlaps(ends)
        self.assertEqual([b for _, b in ov], [13, 14])
        self.assertAlmostEqual(ov[0][0], 100 * 9.5 / 60.2, places=6)
        self.assertAlmostEqual(ov[1][0], 100 * 4.7 / 73.1, places=6)
        self.assertEqual(min(ov)[1], 14)

    def test_gap_reads_negative(self):
        ov = ring.seam_overlaps({4: (250e6, 290e6), 5: (300e6, 340e6)})
        self.assertAlmostEqual(ov[0][0], -20.0, places=6)

    def test_seams_outside_the_range(self):
        ends = {2: (200e6, 230e6), 3: (220e6, 250e6), 12: (610e6, 700e6), 13: (690e6, 780e6)}
        self.assertEqual(ring.seam_overlaps(ends), [])
