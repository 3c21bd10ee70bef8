"""The relock bench's reading of its nap run (benches/relock/relock.py) on a synthetic run."""
import math
import os
import re
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "relock"))
import relock  # noqa: E402
from test_loop_post import VDD, pwl_clock  # noqa: E402

T_REF = 40e-9
T = T_REF / 24


class NapRun:
    """Injections 1.4 ns after each reference edge. The ring runs from injection 7 to 20 with e = -80 ps,
    LOCK is high from 1 to 802 ns, RUN falls at 781.75 ns and rises at 1101.75 ns, and STANDBY falls at
    889.74 ns. Injection 28 restarts the ring, which meets injection 29 at e = -497 ps and slides 40 ps a
    period late. LOCK rises 5 ns before injection 35, the thirteenth period after STANDBY fell."""
    E_RUN, E_RESTART, SLIDE, WAKE = -80e-12, -497e-12, 40e-12, 889.74e-9

    def __init__(self, lock_at=35, end=40):
        t = np.arange(0, 1 / 25e6 * end + 30e-9, 20e-12)
        inj = 1e-9 + 1.4e-9 + np.arange(end + 2) * T_REF
        s4 = [inj[k] + self.E_RUN + j * T for k in range(7, 20) for j in range(24)]
        e = {k: self.E_RESTART + (k - 29) * self.SLIDE for k in range(29, end + 2)}
        s4 += [inj[29] + e[29] - j * T for j in range(23, 0, -1)]
        for k in range(29, end + 1):
            s4 += [inj[k] + e[k] + j * (inj[k + 1] + e[k + 1] - inj[k] - e[k]) / 24 for j in range(24)]
        s4 = np.array(sorted(s4))
        lock_on = [1e-9, inj[lock_at] - 5e-9] if lock_at is not None else [1e-9]
        self.inj = inj
        self.cols = {
            "time": t,
            "vclkout": pwl_clock(t, s4 + 300e-12, s4 + 300e-12 + T / 2),
            "vrefb": pwl_clock(t, inj - 1.4e-9, inj + 18e-9),
            "vinjn": pwl_clock(t, inj + 355e-12, inj, start_low=False),
            "vs4": pwl_clock(t, s4 - T / 2, s4),
            "vlockd": pwl_clock(t, lock_on, [802e-9]),
            "vfine": np.full_like(t, 296.0),
            "vfrac": np.zeros_like(t),
            "vlate": np.zeros_like(t),
            "vsup": np.full_like(t, VDD),
            "ivdda": np.full_like(t, -1e-3),
            "ivddd": np.full_like(t, -1e-3),
            "vstandby": pwl_clock(t, [649.58e-9], [self.WAKE]),
            "vrun": pwl_clock(t, [262e-9, 1101.75e-9], [781.75e-9]),
        }

    def write(self, folder, drop=None):
        names = [n for n in relock.COLS if n != drop]
        data = np.column_stack([self.cols[n] for n in names])
        np.savetxt(os.path.join(folder, "nap.txt"), data, fmt="%.12e", header=" ".join(names), comments="")


COARSE = (810e-9, 1098e-9)


class NapFigures(unittest.TestCase):
    def test_known_run(self):
        run = NapRun()
        f = relock.nap_figures(run.cols, COARSE)
        self.assertEqual(f["locked_before_nap"], 1)
        self.assertAlmostEqual(f["restart_e_ps"], NapRun.E_RESTART * 1e12, delta=1.0)
        self.assertEqual(f["relock_periods"], math.ceil((run.inj[35] - NapRun.WAKE) / T_REF))
        self.assertEqual(f["count_errors"], 0)
        second = re.search(r"period\s+(\d+) .* e\s+(\S+) ps", f["lines"][1])
        self.assertEqual(int(second.group(1)), 8)
        self.assertAlmostEqual(float(second.group(2)), (NapRun.E_RESTART + NapRun.SLIDE) * 1e12, delta=1.0)

    def test_no_lock_within_the_bound(self):
        with self.assertRaises(relock.lb.Fail) as err:
            relock.nap_figures(NapRun(lock_at=None).cols, COARSE)
        self.assertIn("before the bound", str(err.exception))

    def test_ring_in_a_coarse_stretch(self):
        with self.assertRaises(relock.lb.Fail) as err:
            relock.nap_figures(NapRun().cols, (700e-9, 1098e-9))
        self.assertIn("coarse", str(err.exception))

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as d:
            NapRun().write(d, drop="vstandby")
            with self.assertRaises(relock.lb.Fail) as err:
                relock.lb.waves(d, "nap", relock.COLS)
        self.assertIn("no column vstandby", str(err.exception))


if __name__ == "__main__":
    unittest.main()
