import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "benches", "stops"))
import stop_waves  # noqa: E402

COLUMNS = ("time", "vclkout", "vsup")


class ReadRun(unittest.TestCase):
    def read(self, folder, end):
        os.environ["SIGNOFF_DIR"] = folder
        err = io.StringIO()
        try:
            with redirect_stderr(err):
                return stop_waves.read_run("refloss", COLUMNS, end), ""
        except SystemExit as stop:
            self.assertEqual(stop.code, 1)
            return None, err.getvalue()

    def write(self, folder, stop):
        t = np.linspace(0, stop, 101)
        data = np.column_stack([t, np.zeros_like(t), np.full_like(t, 1.71)])
        np.savetxt(os.path.join(folder, "refloss.txt"), data, header=" ".join(COLUMNS), comments="")

    def setUp(self):
        self.addCleanup(os.environ.pop, "SIGNOFF_DIR", None)

    def test_half_supply(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, 700e-9)
            (w, half), err = self.read(d, 630e-9)
        self.assertEqual(err, "")
        self.assertAlmostEqual(half, 0.855)
        self.assertEqual(len(w["time"]), 101)

    def test_short_run(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, 600e-9)
            result, err = self.read(d, 630e-9)
        self.assertIsNone(result)
        self.assertEqual(err, "refloss_post: the run ended before 630 ns\n")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as d:
            result, err = self.read(d, 630e-9)
        self.assertIsNone(result)
        self.assertIn("refloss_post:", err)
        self.assertIn("is missing", err)


if __name__ == "__main__":
    unittest.main()
