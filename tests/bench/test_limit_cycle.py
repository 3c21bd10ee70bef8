import importlib.util
import io
import os
import shutil
import sys
import tempfile
import types
import unittest
from contextlib import redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("limit_cycle", os.path.join(ROOT, "scripts", "limit_cycle.py"))
limit_cycle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(limit_cycle)

# stands for build/model/posring_model --find-code
FAKE_MODEL = """#!{python}
print("code 11 297 1.666668e-09")
"""

# stands for build/model/posring_limit_cycle: band 11 dithers over 2.07 LSB, band 12 is not locked
# when FAKE_UNLOCKED is set
FAKE_LIMIT = """#!{python}
import os, sys
if "--holding" in sys.argv:
    print("holds 11")
    print("holds 12")
    sys.exit(0)
band = sys.argv[sys.argv.index("--band") + 1]
span = "2.07" if band == "11" else "0.94"
locked = "0" if band == "12" and os.environ.get("FAKE_UNLOCKED") else "1"
print(f"# limit cycle: tt_025C_1v80 N = 24, code band {{band}} fine 297, stage tables scaled by 1.00015")
print("# limit cycle: fine word (share of periods): 296:100.0%")
print("# limit cycle: lines in force (words, share of time, free frequency MHz): 294-296:58.4%:599.360 297:41.6%:600.000")
for name, value in (("span_pct", "0.1066"), ("span_lsb", span), ("cycle_periods", "12"), ("e_min_ps", "-86.9"),
                    ("e_max_ps", "-78.7"), ("e_mean_ps", "-82.6"), ("spur_dbc", "-36.12"),
                    ("spur_inband_dbc", "-51.03"), ("jitter_det_ps", "1.466"), ("locked", locked)):
    print(f"{{name}} = {{value}}")
"""


class LimitCycle(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.dir)
        for folder in ("data", "model"):
            os.makedirs(os.path.join(self.dir, folder))
        with open(os.path.join(self.dir, "data", "model_tables_tt_025C_1v80.txt"), "w") as f:
            f.write("# made from model/main.cpp 0000000000000000\ncorner tt_025C_1v80\n")
        for name, text in (("MODEL", FAKE_MODEL), ("LIMIT", FAKE_LIMIT)):
            path = os.path.join(self.dir, "fake_" + name.lower())
            with open(path, "w") as f:
                f.write(text.format(python=sys.executable))
            os.chmod(path, 0o755)
            self.addCleanup(setattr, limit_cycle, name, getattr(limit_cycle, name))
            setattr(limit_cycle, name, path)
        self.addCleanup(setattr, limit_cycle, "ROOT", limit_cycle.ROOT)
        limit_cycle.ROOT = self.dir
        self.addCleanup(os.environ.pop, "FAKE_UNLOCKED", None)

    def fresh(self):
        self.addCleanup(setattr, limit_cycle, "bench_tables", limit_cycle.bench_tables)
        limit_cycle.bench_tables = lambda: types.SimpleNamespace(stale_inputs=lambda *args: [])

    def test_stale_tables_fail(self):
        with self.assertRaisesRegex(limit_cycle.Fail, "was made from another"):
            with redirect_stdout(io.StringIO()):
                limit_cycle.main(["tt_025C_1v80"])

    def test_missing_tables_fail(self):
        self.fresh()
        with self.assertRaisesRegex(limit_cycle.Fail, "is missing"):
            with redirect_stdout(io.StringIO()):
                limit_cycle.main(["ss_125C_1v71"])

    def test_every_band_at_n24_and_wide_cycles_named(self):
        self.fresh()
        with redirect_stdout(io.StringIO()) as out:
            self.assertEqual(limit_cycle.main(["tt_025C_1v80"]), 0)
        text = out.getvalue()
        self.assertIn("## tt_025C_1v80 N = 24 band 11 (the model bench's lock band)", text)
        self.assertIn("## tt_025C_1v80 N = 24 band 12\n", text)
        self.assertIn("## tt_025C_1v80 N = 12 band 11", text)
        self.assertIn("rank weights: tt_025C_1v80 N = 24 band 11 (2.07 LSB); tt_025C_1v80 N = 18", text)
        self.assertNotIn("band 12 (0.94", text)

    def test_unlocked_case_fails(self):
        self.fresh()
        os.environ["FAKE_UNLOCKED"] = "1"
        with self.assertRaisesRegex(limit_cycle.Fail, "not locked over the record: tt_025C_1v80 N = 24"):
            with redirect_stdout(io.StringIO()):
                limit_cycle.main(["tt_025C_1v80"])


if __name__ == "__main__":
    unittest.main()
