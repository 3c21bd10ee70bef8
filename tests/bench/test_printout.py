import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "benches", "lib"))
import printout  # noqa: E402


class Show(unittest.TestCase):
    def lines(self, *args):
        out = io.StringIO()
        with redirect_stdout(out):
            printout.show(*args)
        return out.getvalue().splitlines()

    def test_order_and_format(self):
        values = {"power_mw": 1.56789, "locked": 1, "e_min_ps": -101.46}
        self.assertEqual(self.lines(values, "locked", "power_mw:.3f", "e_min_ps:.1f"),
                         ["locked = 1", "power_mw = 1.568", "e_min_ps = -101.5"])

    def test_values_order_by_default(self):
        self.assertEqual(self.lines({"failures": 3, "cases": 96}), ["failures = 3", "cases = 96"])


class Run(unittest.TestCase):
    def exit(self, main, errors=ValueError):
        err = io.StringIO()
        with redirect_stderr(err), self.assertRaises(SystemExit) as stop:
            printout.run(main, "some bench", errors)
        return stop.exception.code, err.getvalue()

    def test_code(self):
        self.assertEqual(self.exit(lambda: 0), (0, ""))
        self.assertEqual(self.exit(lambda: 2), (2, ""))

    def test_listed_error(self):
        def main():
            raise ValueError("no table")
        self.assertEqual(self.exit(main), (1, "some bench: no table\n"))

    def test_other_error_passes(self):
        def main():
            raise KeyError("x")
        with self.assertRaises(KeyError):
            self.exit(main)


if __name__ == "__main__":
    unittest.main()
