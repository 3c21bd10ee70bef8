import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "benches", "lib"))
from waves import WaveError, read_columns  # noqa: E402


class ReadColumns(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_columns_by_name(self):
        path = self.write(" time  vA  vB\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
        w = read_columns(path, ("time", "va", "vb"))
        np.testing.assert_allclose(w["vb"], [2, 4, 6])
        np.testing.assert_allclose(w["va"], [1, 3, 5])

    def test_missing_file(self):
        with self.assertRaises(WaveError):
            read_columns("/nonexistent/wave.txt", ("time",))

    def test_missing_column(self):
        with self.assertRaises(WaveError):
            read_columns(self.write("time va\n0 1\n1 2\n"), ("time", "vb"))

    def test_garbled(self):
        with self.assertRaises(WaveError):
            read_columns(self.write("time va\n0 1\n1 x\n"), ("time", "va"))

    def test_short_and_time_backwards(self):
        with self.assertRaises(WaveError):
            read_columns(self.write("time va\n0 1\n1 2\n"), ("time", "va"), min_rows=3)
        with self.assertRaises(WaveError):
            read_columns(self.write("time va\n0 1\n2 2\n1 3\n"), ("time", "va"))


if __name__ == "__main__":
    unittest.main()
