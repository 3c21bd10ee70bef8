"""The standby bench's post script (benches/standby_post.py) on a synthetic run."""
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from test_loop_post import COSIM_FAILED, VDD, pwl_clock, run_post  # noqa: E402

T_REF = 40e-9
T = T_REF / 24


class StandbyRun:
    """The deck's sequence with round numbers: injections 1.4 ns after each reference edge (1 ns + 40 ns k),
    RUN high from 262 ns, low at 421.75 ns and back at 781.75 ns, INJ_EN low from 501.75 to 781.75 ns. The
    ring runs from injection 7 with e = -80 ps and stops at injection 11; injection 20 restarts it, and it
    meets injection 21 at e = -470 ps, then runs with e = -300 ps. One high pulse of 0.40 T follows
    injection 21. The supplies draw 1 mA outside the power window and 3 uA inside it."""
    E_RUN, E_RESTART, E_AFTER, DELAY, WP = -80e-12, -470e-12, -300e-12, 300e-12, 355e-12
    NARROW = 0.40

    def __init__(self, stray=False, stop=11, narrow_at=5):
        t = np.arange(0, 885e-9, 20e-12)
        inj = 1e-9 + 1.4e-9 + np.arange(23) * T_REF
        pulses = [k for k in range(7, 23) if k <= 12 or k >= 20]
        s4, rise, fall = [], [], []
        for k in range(7, stop):
            for j in range(24):
                s4.append(inj[k] + self.E_RUN + j * T)
        for j in range(23, -1, -1):
            s4.append(inj[21] + self.E_RESTART - j * T)
        for k in range(21, 22):
            for j in range(1, 24):
                s4.append(inj[k] + self.E_RESTART + j * T)
        s4 += [inj[22] + self.E_AFTER + j * T for j in range(int((885e-9 - inj[22]) / T) - 1)]
        s4 = np.array(sorted(s4))
        rise = s4 + self.DELAY
        fall = rise + T / 2
        self.narrow = int(np.nonzero(rise > inj[21])[0][narrow_at])
        fall[self.narrow] = rise[self.narrow] + self.NARROW * T
        if stray:
            rise = np.append(rise, 600e-9)
            fall = np.append(fall, 600e-9 + T / 2)
        inside = (t >= 530e-9) & (t <= 650e-9)
        self.cols = {
            "time": t,
            "vclkout": pwl_clock(t, rise, fall),
            "vinjn": pwl_clock(t, inj[pulses] + self.WP, inj[pulses], start_low=False),
            "vs4": pwl_clock(t, s4 - T / 2, s4),
            "vs5": pwl_clock(t, rise - 100e-12, fall - 100e-12),
            "vrun": pwl_clock(t, [262e-9, 781.75e-9], [421.75e-9]),
            "vinj": pwl_clock(t, [262e-9, 781.75e-9], [501.75e-9]),
            "vlockd": np.zeros_like(t),
            "ivdda": np.where(inside, -2e-6, -0.6e-3),
            "ivddd": np.where(inside, -1e-6, -0.4e-3),
            "vsup": np.full_like(t, VDD),
        }

    def write(self, folder, drop=None, garble=False):
        names = [n for n in self.cols if n != drop]
        data = np.column_stack([self.cols[n] for n in names])
        path = os.path.join(folder, "standby.txt")
        np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
        if garble:
            with open(path) as f:
                lines = f.readlines()
            lines[20000] = "5.0e-7 nan? 3\n"
            with open(path, "w") as f:
                f.writelines(lines)


class StandbyPostScript(unittest.TestCase):
    def test_known_run(self):
        with tempfile.TemporaryDirectory() as d:
            StandbyRun().write(d)
            rc, figs, out = run_post("standby_post.py", d)
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(figs["power_uw"], 3e-6 * VDD * 1e6, delta=0.01)
        self.assertEqual(figs["standby_toggles"], 0)
        self.assertAlmostEqual(figs["min_pulse_t"], StandbyRun.NARROW, delta=0.002)
        self.assertAlmostEqual(figs["restart_e_ps"], StandbyRun.E_RESTART * 1e12, delta=1.0)
        self.assertIn("0.500 T over the entry", out)

    def test_edge_in_standby(self):
        with tempfile.TemporaryDirectory() as d:
            StandbyRun(stray=True).write(d)
            rc, figs, out = run_post("standby_post.py", d)
        self.assertEqual(rc, 0, out)
        self.assertEqual(figs["standby_toggles"], 2)

    def test_ring_runs_in_a_coarse_stretch(self):
        with tempfile.TemporaryDirectory() as d:
            StandbyRun(stop=12).write(d)
            rc, figs, out = run_post("standby_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("coarsely", out)
        self.assertEqual(figs, {})

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            StandbyRun().write(d, drop="vinj")
            rc, figs, out = run_post("standby_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("no column vinj", out)
        self.assertEqual(figs, {})

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as d:
            StandbyRun().write(d, garble=True)
            rc, figs, out = run_post("standby_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertEqual(figs, {})

    def test_no_waveforms(self):
        with tempfile.TemporaryDirectory() as d:
            rc, figs, out = run_post("standby_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("missing", out)
        self.assertEqual(figs, {})

    def test_logic_library_missing(self):
        with tempfile.TemporaryDirectory() as d:
            StandbyRun().write(d)
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write(COSIM_FAILED)
            rc, figs, out = run_post("standby_post.py", d)
        self.assertNotEqual(rc, 0)
        self.assertIn("did not load", out)
        self.assertEqual(figs, {})


if __name__ == "__main__":
    unittest.main()
