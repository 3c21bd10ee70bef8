import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "benches", "lib"))
import posring_enc as enc  # noqa: E402


class Encoder(unittest.TestCase):
    def setUp(self):
        self.table = enc.load_table()

    def test_table_shape(self):
        self.assertEqual(len(self.table["weights"]), 16)
        self.assertEqual(self.table["fine_bits"], 9)
        for row in self.table["weights"]:
            self.assertEqual(len(row), 9)
            self.assertLessEqual(sum(row), 511)
            self.assertGreaterEqual(min(row), 1)

    def test_bands_leave_c15_to_the_fine_word(self):
        for b in range(enc.BANDS):
            c = enc.ctrl_lines(self.table, b, 0)
            self.assertEqual(sum(c[:16]), b)
            self.assertEqual(c[15], 0)
        c = enc.ctrl_lines(self.table, 15, 0)
        self.assertEqual(c[:15], [1] * 15)

    def test_rank_8_on_c15(self):
        for b in range(enc.BANDS):
            w = self.table["weights"][b]
            c = enc.ctrl_lines(self.table, b, w[8])
            self.assertEqual(c[15], 1)
            self.assertEqual(c[16:], [0] * 8)
            c = enc.ctrl_lines(self.table, b, w[8] - 1)
            self.assertEqual(c[15], 0)

    def test_greedy_sum(self):
        for b in (0, 7, 15):
            w = self.table["weights"][b]
            for F in range(enc.fine_max(self.table, b) + 1):
                lines = enc.fine_lines(self.table, b, F)
                total = sum(x * y for x, y in zip(lines, w))
                self.assertLessEqual(total, F)

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            enc.ctrl_lines(self.table, 16, 0)
        with self.assertRaises(ValueError):
            enc.fine_lines(self.table, 0, 512)

    def test_carries_of_a_rank(self):
        for F in enc.transitions(self.table, 10, 5):
            a = enc.fine_lines(self.table, 10, F)
            b = enc.fine_lines(self.table, 10, F + 1)
            self.assertTrue(any(x and not y for x, y in zip(a[5:], b[5:])))
        self.assertLess(len(enc.transitions(self.table, 10, 5)), len(enc.transitions(self.table, 10)))


if __name__ == "__main__":
    unittest.main()
