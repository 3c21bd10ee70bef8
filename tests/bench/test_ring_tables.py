import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ring_table  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")


class TuningTables(unittest.TestCase):
    """The committed tuning tables and their fits record the tree's inputs (make ring-tables)."""

    def test_fresh(self):
        recorded = ring_table.bench_tables().recorded
        for corner in CORNERS:
            for name in (f"ring_{corner}.csv", f"ring_fit_{corner}.csv"):
                path = os.path.join(ROOT, "data", name)
                with self.subTest(table=name):
                    self.assertTrue(os.path.exists(path), f"data/{name} is missing (make ring-tables)")
                    then = recorded(path)
                    now = ring_table.made_from(corner, then.get("arguments", ""))
                    stale = sorted(k for k in set(now) | set(then) if now.get(k) != then.get(k))
                    self.assertEqual(stale, [], f"data/{name} is stale in {', '.join(stale)} (make ring-tables)")

    def test_an_edit_makes_a_table_stale(self):
        now = ring_table.made_from("tt_025C_1v80", "step 32 no-full extracted")
        other = ring_table.made_from("ss_125C_1v71", "step 32 no-full extracted")
        self.assertNotEqual(now, other)
        self.assertIn("layout/posring_dco.py", now)
        self.assertNotEqual(now["layout/posring_dco.py"], "missing")


if __name__ == "__main__":
    unittest.main()
