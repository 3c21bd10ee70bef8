import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "scripts"))
from ring_pushing import pushing_pct_per_v  # noqa: E402


class Pushing(unittest.TestCase):
    def test_known_slope(self):
        # 600 MHz moving 6 MHz over 40 mV: 1% in 0.04 V is 25 %/V
        self.assertAlmostEqual(pushing_pct_per_v(597e6, 603e6, 600e6, 0.02), 25.0, places=9)

    def test_sign_follows_the_supply(self):
        self.assertLess(pushing_pct_per_v(603e6, 597e6, 600e6, 0.02), 0)

    def test_step_is_half_the_span(self):
        self.assertAlmostEqual(pushing_pct_per_v(597e6, 603e6, 600e6, 0.04), 12.5, places=9)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            pushing_pct_per_v(0, 603e6, 600e6, 0.02)
        with self.assertRaises(ValueError):
            pushing_pct_per_v(597e6, 603e6, 600e6, 0)


if __name__ == "__main__":
    unittest.main()
