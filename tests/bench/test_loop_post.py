"""The loop run's post script (benches/loop_post.py) on signals whose answers are known in closed form."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402

FREF = 25e6
N = 24
T = 1 / (N * FREF)
VDD = 1.8
COSIM_FAILED = ("Instance: acos   Message: d_cosim failed to load simulation binary "
                "/nowhere/build/cosim/posring_cosim.so.\n")


def pwl_clock(t, rises, falls, ramp=30e-12, start_low=True):
    """A rail-to-rail waveform on the grid t with linear ramps centred on the given edge times."""
    pts_t, pts_v = [t[0]], [0.0 if start_low else VDD]
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    for x, up in edges:
        pts_t += [x - ramp / 2, x + ramp / 2]
        pts_v += [0.0, VDD] if up else [VDD, 0.0]
    pts_t.append(t[-1])
    pts_v.append(pts_v[-1])
    return np.interp(t, pts_t, pts_v)


class LoopRun:
    """A synthetic locked loop run of 30 reference periods. The ring starts at injection 3 with
    e_3 = -450 ps, then e_k = E0 + A sin(2 pi k / 8), the fine word toggling with that 8-period cycle.
    CLKOUT's rising edges follow S4's falls by a fixed delay; its falling edges sit on an ideal grid,
    so the rising edges alone carry the error."""
    E0, A, DELAY = 40e-12, 100e-12, 300e-12
    PERIODS, LAT, WP, START = 30, 1.4e-9, 355e-12, 3
    IVDDA, IVDDD = -0.5e-3, -0.2e-3

    def __init__(self):
        step = 10e-12
        self.t = np.arange(0, self.PERIODS / FREF, step)
        t = self.t
        ref_r = 1e-9 + np.arange(self.PERIODS) / FREF
        inj = ref_r + self.LAT
        self.e = np.array([self.E0 + self.A * math.sin(2 * math.pi * k / 8) for k in range(self.PERIODS)])
        self.e[self.START] = -450e-12
        s4_f, clk_r, clk_f = [], [], []
        for k in range(self.START, self.PERIODS):
            for j in range(N):
                s4_f.append(inj[k] + self.e[k] + j * T)
                clk_r.append(s4_f[-1] + self.DELAY)
                clk_f.append(inj[k] + self.E0 + self.DELAY + (j + 0.5) * T)
        s4_f = np.array(s4_f)
        cols = {
            "time": t,
            "vclkout": pwl_clock(t, clk_r, clk_f),
            "vrefb": pwl_clock(t, ref_r, ref_r + 20e-9),
            "vinjn": pwl_clock(t, inj + self.WP, inj, start_low=False),
            "vs4": pwl_clock(t, s4_f - T / 2, s4_f),
            "vlockd": np.full_like(t, VDD),
            "vfine": 121.0 + (np.floor((t - inj[0]) * FREF + 0.5) % 8 < 4),
            "ivdda": np.full_like(t, self.IVDDA),
            "ivddd": np.full_like(t, self.IVDDD),
            "vsup": np.full_like(t, VDD),
        }
        self.cols = cols

    def write(self, folder, drop=None):
        names = [n for n in loop_post.COLUMNS if n != drop]
        data = np.column_stack([self.cols[n] for n in names])
        np.savetxt(os.path.join(folder, "loop.txt"), data, fmt="%.9e", header=" ".join(names), comments="")


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], env=env,
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ")
            figs[k] = float(v)
    return r.returncode, figs, r.stdout + r.stderr


class LimitCycle(unittest.TestCase):
    def test_eight_period_cycle(self):
        e = [10 * math.sin(2 * math.pi * k / 8) for k in range(20)]
        fine = [121 + (k % 8 < 4) for k in range(20)]
        self.assertEqual(loop_post.limit_cycle(e, fine), 8)

    def test_shortest_period_wins(self):
        e = [(-30, 50)[k % 2] for k in range(20)]
        self.assertEqual(loop_post.limit_cycle(e, [7] * 20), 2)

    def test_still_loop(self):
        self.assertEqual(loop_post.limit_cycle([5.0] * 20, [9] * 20), 1)

    def test_fine_word_must_repeat(self):
        e = [0.0] * 20
        fine = [100 + k for k in range(20)]
        self.assertIsNone(loop_post.limit_cycle(e, fine))

    def test_drift_is_no_cycle(self):
        e = [-117 + 2.0 * k for k in range(20)]
        self.assertIsNone(loop_post.limit_cycle(e, [83] * 20))


class Spectrum(unittest.TestCase):
    """A 600 MHz clock whose phase moves by tau(t) = A sin(2 pi fref/8 t) + B sin(2 pi fref t): each tone
    puts lines at f0 +- fm of J1(beta) / J0(beta) against the carrier, beta = 2 pi f0 x amplitude."""
    A, B = 10e-12, 5e-12

    @staticmethod
    def ratio_db(amplitude):
        beta = 2 * math.pi * N * FREF * amplitude
        j0 = 1 - beta ** 2 / 4 + beta ** 4 / 64
        j1 = beta / 2 - beta ** 3 / 16
        return 20 * math.log10(j1 / j0)

    def figures(self, periods):
        t = np.arange(0, 20 / FREF, 2.5e-12)
        tau = self.A * np.sin(2 * np.pi * FREF / 8 * t) + self.B * np.sin(2 * np.pi * FREF * t)
        v = np.tanh(4 * np.sin(2 * np.pi * N * FREF * (t - tau)))
        f, mag = loop_post.spectrum(t, v, 2 / FREF, (2 + periods) / FREF)
        return loop_post.spur_figures(f, mag, N * FREF)

    def test_whole_cycles(self):
        spur, inband = self.figures(16)
        self.assertAlmostEqual(spur, self.ratio_db(self.B), delta=0.3)
        self.assertAlmostEqual(inband, self.ratio_db(self.A), delta=0.3)

    def test_window_too_short(self):
        t = np.arange(0, 2 / FREF, 5e-12)
        f, mag = loop_post.spectrum(t, np.sin(2 * np.pi * N * FREF * t), 0, 1 / FREF / 8)
        with self.assertRaises(loop_post.PostError):
            loop_post.spur_figures(f, mag, N * FREF)


class TimeIntervalError(unittest.TestCase):
    def test_in_band_tone(self):
        a, b = 7e-12, 20e-12
        i = np.arange(-2, 16 * N + 2)
        edges = 3e-9 + i * T + a * np.sin(2 * np.pi * FREF / 8 * i * T) + b * np.sin(2 * np.pi * FREF * i * T)
        rms = loop_post.tie_rms(edges, 3e-9 - T / 3, 3e-9 - T / 3 + 16 / FREF, T)
        self.assertAlmostEqual(rms, a / math.sqrt(2), delta=0.01 * a)

    def test_offset_and_edge_on_boundary(self):
        i = np.arange(-2, 8 * N + 2)
        edges = 1e-9 + i * T
        rms = loop_post.tie_rms(edges, 1e-9, 1e-9 + 8 / FREF, T)
        self.assertLess(rms, 1e-15)


class LoopPostScript(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.run_data = LoopRun()

    def test_known_run(self):
        with tempfile.TemporaryDirectory() as d:
            self.run_data.write(d)
            rc, figs, out = run_post("loop_post.py", d)
        self.assertEqual(rc, 0, out)
        r = self.run_data
        self.assertEqual(figs["locked"], 1)
        self.assertEqual(figs["count_error"], 0)
        self.assertAlmostEqual(figs["start_error_ps"], 450.0, delta=0.2)
        self.assertAlmostEqual(figs["e_min_ps"], (r.E0 - r.A) * 1e12, delta=0.2)
        self.assertAlmostEqual(figs["e_max_ps"], (r.E0 + r.A) * 1e12, delta=0.2)
        self.assertAlmostEqual(figs["power_mw"], -(r.IVDDA + r.IVDDD) * VDD * 1e3, delta=1e-3)
        # the error is e_k held for a reference period: its 3.125 MHz tone seen through that hold
        hold = math.sin(math.pi / 8) / (N * math.sin(math.pi / (8 * N)))
        self.assertAlmostEqual(figs["tie_rms_ps"], r.A * 1e12 * hold / math.sqrt(2), delta=0.5)
        self.assertIn("limit cycle of 8 periods: spectrum over 2 of them", out)
        self.assertGreater(figs["spur_inband_dbc"], figs["spur_dbc"])

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as d:
            rc, figs, out = run_post("loop_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("missing", out)
        self.assertEqual(figs, {})

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            self.run_data.write(d, drop="vs4")
            rc, figs, out = run_post("loop_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("no column vs4", out)

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as d:
            self.run_data.write(d)
            path = os.path.join(d, "loop.txt")
            with open(path) as f:
                lines = f.readlines()
            lines[5000] = lines[5000].replace("e", "x", 3)
            with open(path, "w") as f:
                f.writelines(lines)
            rc, figs, out = run_post("loop_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("does not parse", out)
        self.assertEqual(figs, {})

    def test_cut_short(self):
        with tempfile.TemporaryDirectory() as d:
            self.run_data.write(d)
            path = os.path.join(d, "loop.txt")
            with open(path) as f:
                lines = f.readlines()
            with open(path, "w") as f:
                f.writelines(lines[:len(lines) // 2])
            rc, figs, out = run_post("loop_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})

    def test_logic_library_missing(self):
        with tempfile.TemporaryDirectory() as d:
            self.run_data.write(d)
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write("Circuit: posring loop\n" + COSIM_FAILED + "No. of Data Rows : 192000\n")
            rc, figs, out = run_post("loop_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("the logic library /nowhere/build/cosim/posring_cosim.so did not load", out)
        self.assertEqual(figs, {})


if __name__ == "__main__":
    unittest.main()
