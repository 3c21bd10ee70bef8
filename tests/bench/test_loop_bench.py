"""The loop bench's measurements (benches/loop/loop.py) on synthetic runs whose answers are known."""
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
from test_loop_post import pwl_clock  # noqa: E402

FREF = 25e6
N = 24
T = 1 / (N * FREF)
VDD = 1.8
LAT = 1.4e-9


def drawn(e, start=3, late=None, fine=None, frac=None, lock=True, extra_edge=None, step=10e-12):
    """Columns of a loop run of len(e) reference periods: the ring started at injection `start`, its S4
    falls at e[k] from injection k, N a period; CLKOUT rises 300 ps after each S4 fall (one more in the
    period extra_edge); LATE, the fine word and the fraction held over each period."""
    P = len(e)
    t = np.arange(0, (P + 0.6) / FREF, step)
    ref_r = 1e-9 + np.arange(P) / FREF
    inj = ref_r + LAT
    s4_f, clk_r = [], []
    for k in range(start, P):
        for j in range(N):
            s4_f.append(inj[k] + e[k] + j * T)
            clk_r.append(s4_f[-1] + 300e-12)
        if k == extra_edge:
            clk_r.append(inj[k] + e[k] + (N - 0.5) * T + 300e-12)
    s4_f = np.array(s4_f)
    clk_r = np.array(sorted(clk_r))
    clk_f = clk_r + T / 4
    held = lambda v: np.interp(t, np.repeat(inj, 2)[1:], np.repeat(v, 2)[:-1]) if v is not None else np.zeros_like(t)
    k_of = np.clip(np.searchsorted(inj, t, side="right") - 1, 0, P - 1)
    cols = {
        "time": t,
        "vclkout": pwl_clock(t, clk_r, clk_f, ramp=20e-12),
        "vrefb": pwl_clock(t, ref_r, ref_r + 20e-9),
        "vinjn": pwl_clock(t, inj + 355e-12, inj, start_low=False),
        "vs4": pwl_clock(t, s4_f - T / 2, s4_f, ramp=20e-12),
        "vlockd": np.full_like(t, VDD if lock else 0.0),
        "vfine": np.array(fine, float)[k_of] if fine is not None else np.full_like(t, 100.0),
        "vfrac": np.array(frac, float)[k_of] if frac is not None else np.zeros_like(t),
        "vlate": VDD * np.array(late, float)[k_of] if late is not None else np.zeros_like(t),
        "vsup": np.full_like(t, VDD),
        "ivdda": np.full_like(t, -0.5e-3),
        "ivddd": np.full_like(t, -0.2e-3),
    }
    return cols, inj


class Counts(unittest.TestCase):
    def test_n_each_period(self):
        cols, inj = drawn([-40e-12] * 15)
        clk = loop.crossings(cols["time"], cols["vclkout"], VDD / 2, True)
        self.assertEqual(loop.counts(clk, inj[4:15]), [N] * 10)

    def test_run_ending_half_a_period_after_the_last_injection(self):
        # the widest gap of CLKOUT's phase lies just before each injection: the windows must end there,
        # not after the last injection where the run has ended
        cols, inj = drawn([-40e-12] * 15)
        clk = loop.crossings(cols["time"], cols["vclkout"], VDD / 2, True)
        clk = clk[clk < inj[14] + 0.5 / FREF]
        self.assertEqual(loop.counts(clk, inj[4:15]), [N] * 10)

    def test_one_extra_edge(self):
        cols, inj = drawn([-40e-12] * 15, extra_edge=8)
        clk = loop.crossings(cols["time"], cols["vclkout"], VDD / 2, True)
        c = loop.counts(clk, inj[4:15])
        self.assertEqual(sorted(c), [N] * 9 + [N + 1])


def model_rows(e, lock_from=0, fine=97, extra_cycle_at=None):
    """posring_model --settle's lines for a run whose ring starts at period 1 (period 0 has no edge)."""
    lines = ["# model: settling run at N = 24 from band 11 fine 94, 20.0 us"]
    for k, x in enumerate([float("nan")] + list(e)):
        cycles = N + (1 if k == extra_cycle_at else 0)
        lines.append(f"period {0.52e-6 + k / FREF:.6e} {x:.6e} {int(x > -75e-12)} 11 {fine} "
                     f"{int(k >= lock_from)} {cycles}")
    return "\n".join(lines) + "\n"


class SettlingRun(unittest.TestCase):
    def test_settled(self):
        e = [-450e-12] + [-300e-12 + 10e-12 * k for k in range(10)] + [-80e-12, -70e-12] * 16
        rows = loop.model_periods(model_rows(e))
        locked, settle_us, e_mean, band, word, comment = loop.settle_figures(rows)
        self.assertEqual(locked, 1, comment)
        self.assertEqual((band, word), (11, 97))
        self.assertAlmostEqual(e_mean * 1e12, -75.0, delta=0.01)
        # settled from the first period of the -80/-70 alternation: 11 periods after the start
        self.assertAlmostEqual(settle_us, 11 / FREF * 1e6, delta=1e-6)

    def test_still_moving(self):
        e = [-450e-12] + [-300e-12 + 8e-12 * k for k in range(32)]
        self.assertEqual(loop.settle_figures(loop.model_periods(model_rows(e)))[0], 0)

    def test_lock_low_at_the_end(self):
        e = [-450e-12] + [-75e-12] * 32
        self.assertEqual(loop.settle_figures(loop.model_periods(model_rows(e, lock_from=30)))[0], 0)

    def test_count_wrong(self):
        e = [-450e-12] + [-75e-12] * 32
        self.assertEqual(loop.settle_figures(loop.model_periods(model_rows(e, extra_cycle_at=30)))[0], 0)

    def test_too_short(self):
        with self.assertRaises(loop.Fail):
            loop.settle_figures(loop.model_periods(model_rows([-75e-12] * 12)))

    def test_garbled_line(self):
        text = model_rows([-75e-12] * 30).replace("period 5.6", "period x5.6", 1)
        with self.assertRaises(loop.Fail):
            loop.model_periods(text)

    def test_no_periods(self):
        with self.assertRaises(loop.Fail):
            loop.model_periods("# model: settling run\n")


# the decks' ring starts at injection 7 (282 ns), after the time step has tightened
START = 8
HELD = [0.0] * START


class StartRun(unittest.TestCase):
    def test_start(self):
        e = HELD + [-520e-12, -500e-12, -480e-12]
        cols, inj = drawn(e, start=START)
        k0, t_next, e0 = loop.start_of(cols)
        # S4's first fall is e[8] after injection 8, which is before it: the ring started at injection 7
        self.assertEqual(k0, START - 1)
        self.assertAlmostEqual(t_next, inj[START], delta=2e-12)
        self.assertAlmostEqual(e0 * 1e12, -520.0, delta=0.5)

    def test_node_settling_before_the_start(self):
        e = HELD + [-520e-12, -500e-12, -480e-12]
        cols, inj = drawn(e, start=START)
        # S4 falls once at 2 ns, settling from the operating point, before the first injection
        t = cols["time"]
        cols["vs4"] = np.where(t < 2e-9, VDD / 2 + 0.1, cols["vs4"])
        k0, t_next, e0 = loop.start_of(cols)
        self.assertEqual(k0, START - 1)
        self.assertAlmostEqual(e0 * 1e12, -520.0, delta=0.5)

    def test_ring_never_starts(self):
        cols, inj = drawn(HELD + [0.0] * 3, start=START + 3)
        with self.assertRaises(loop.Fail):
            loop.start_of(cols)

    def test_ring_runs_in_the_coarse_steps(self):
        # started at injection 2 (81 ns), where the decks step coarsely
        cols, inj = drawn([0.0, 0.0, 0.0, -520e-12, -500e-12, -480e-12], start=3)
        with self.assertRaisesRegex(loop.Fail, "coarse"):
            loop.start_of(cols)

    def test_start_injection_before_the_fine_steps(self):
        # the ring's first fall comes after TFINE_NS, but the injection that started it came before
        e = HELD + [-520e-12, -500e-12, -480e-12]
        cols, inj = drawn(e, start=START)
        t = cols["time"]
        early = inj[START - 1] - 10e-9
        cols["vinjn"] = np.where((t > early) & (t < early + 355e-12), 0.0, cols["vinjn"])
        cols["vinjn"] = np.where((t > inj[START - 1]) & (t < inj[START - 1] + 355e-12), VDD, cols["vinjn"])
        with self.assertRaisesRegex(loop.Fail, "before the time step tightens"):
            loop.start_of(cols)


class InLockRun(unittest.TestCase):
    def run_b(self, late, pos_sign=1, sense=1):
        P = START + 2 + loop.B_PERIODS
        late = [0] * (START + 2) + late
        e = HELD + [-520e-12] + [(-60e-12 if late[k] else -90e-12) if sense > 0 else
                                 (-90e-12 if late[k] else -60e-12) for k in range(START + 1, P)]
        # the logic takes the decision held over period k at clk_ref's edge k + 1
        pos = [100.0]
        for k in range(1, P):
            pos.append(pos[-1] + pos_sign * (1 if late[k - 1] else -1) / 32)
        fine = np.floor(np.array(pos))
        frac = np.round((np.array(pos) - fine) * 128)
        cols, inj = drawn(e, start=START, late=late, fine=fine, frac=frac)
        return loop.inlock_figures(cols, START + 2, VDD)

    def test_right_sign(self):
        out, comment, c = self.run_b([1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1])
        self.assertEqual(c, [N] * 10)
        self.assertEqual(out["count_error"], 0)
        self.assertEqual(out["sign_errors"], 0, comment)
        self.assertEqual(out["corrections"], 10)
        self.assertAlmostEqual(out["power_mw"], 0.7e-3 * VDD * 1e3, delta=1e-3)

    def test_wrong_sign(self):
        out, comment, _ = self.run_b([1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1], pos_sign=-1)
        self.assertEqual(out["sign_errors"], 10, comment)

    def test_detector_reversed(self):
        out, comment, _ = self.run_b([1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1], sense=-1)
        self.assertEqual(out["sign_errors"], 1, comment)


class Reference(unittest.TestCase):
    def test_moved_edges(self):
        line = loop.ref_source(VDD, 100e-9, -430e-12, 200e-9)
        nums = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
        times = nums[0::2][1::4]
        self.assertAlmostEqual(times[2], 81e-9, delta=1e-15)
        self.assertAlmostEqual(times[3], 121e-9 - 430e-12, delta=1e-15)
        self.assertAlmostEqual(times[4] - times[3], 40e-9, delta=1e-15)

    def test_presets(self):
        self.assertEqual(loop.read_presets(1.8), {"pband": 13, "pfine": 190})
        self.assertEqual(loop.read_presets(1.71), {"pband": 15, "pfine": 310})
        self.assertEqual(loop.read_presets(1.89), {"pband": 11, "pfine": 181})

    def test_presets_cold(self):
        self.assertEqual(loop.read_presets(1.71, "ss", -40.0), {"pband": 15, "pfine": 272})
        self.assertEqual(loop.read_presets(1.71, "ss", 125.0), loop.read_presets(1.71))

    def test_given_preset(self):
        saved = {k: os.environ.get(k) for k in ("LOOP_PRESET", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")}
        try:
            os.environ.update(LOOP_PRESET="14:203", SIGNOFF_PROCESS="ss", SIGNOFF_TEMP="-40")
            self.assertEqual(loop.corner_presets(1.71), {"pband": 14, "pfine": 203})
            os.environ["LOOP_PRESET"] = "14,203"
            with self.assertRaises(loop.Fail):
                loop.corner_presets(1.71)
            del os.environ["LOOP_PRESET"]
            self.assertEqual(loop.corner_presets(1.71), loop.read_presets(1.71, "ss", -40.0))
        finally:
            for k, v in saved.items():
                if v is None:
                    os.environ.pop(k, None)
                else:
                    os.environ[k] = v


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(loop.Fail):
                loop.waves(d, "settle", loop.B_COLS)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "settle.txt"), "w") as f:
                f.write("time vclkout\n1 2\nthree four\n")
            with self.assertRaises(loop.Fail):
                loop.waves(d, "settle", loop.B_COLS)


if __name__ == "__main__":
    unittest.main()
