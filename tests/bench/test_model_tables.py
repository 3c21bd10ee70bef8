import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import model  # noqa: E402

NETLIST = """* The cells of bench model
.subckt posring_refbuf REF REFB VDDA VSS
XMN1a r1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.ends posring_refbuf
"""

# stands for model/characterise: counts its runs, and with FAKE_CRASH stops before tables.txt
FAKE = """import os, sys, time
work = os.environ["SIGNOFF_DIR"]
with open(os.environ["FAKE_COUNT"], "a") as f:
    f.write("run\\n")
time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
with open(os.path.join(work, "tables_stages.txt"), "w") as f:
    f.write("corner tt_025C_1v80\\n")
if os.environ.get("FAKE_CRASH"):
    sys.exit(1)
with open(os.path.join(work, "tables.txt"), "w") as f:
    f.write("corner tt_025C_1v80\\nperiod 1.666e-09\\n")
print("# characterise: 1 ngspice runs")
"""


class Folder(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.dir)
        self.header = self.write("header.spice", "* tt_025C_1v80\n.temp 25\n.param vdd=1.8\n")
        self.netlist = self.write("cells.spice", NETLIST)
        self.fake = self.write("characterise", FAKE)
        self.count = os.path.join(self.dir, "count")
        self.env = {"SIGNOFF_HEADER": self.header, "SIGNOFF_NETLIST": self.netlist,
                    "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "FAKE_COUNT": self.count}
        saved = {k: os.environ.get(k) for k in list(self.env) + ["SIGNOFF_DIR", "FAKE_CRASH"]}
        self.addCleanup(self.restore, saved)
        os.environ.update(self.env)
        for name, value in (("CHARACTERISE", self.fake), ("TABLES", os.path.join(self.dir, "tables"))):
            self.addCleanup(setattr, model, name, getattr(model, name))
            setattr(model, name, value)

    def restore(self, saved):
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def key(self, netlist=None, corner="tt_025C_1v80", vdd="1.8", args=()):
        return model.tables_key(self.header, netlist or self.netlist, corner, vdd, list(args))

    def bench_run(self, name):
        work = os.path.join(self.dir, name)
        os.makedirs(work)
        os.environ["SIGNOFF_DIR"] = work
        out, line = model.characterised(work, [])
        return work, line

    def runs(self):
        with open(self.count) as f:
            return len(f.read().split())


class Key(Folder):
    def test_netlist_change(self):
        other = self.write("other.spice", NETLIST.replace("w=2.52", "w=2.64"))
        self.assertNotEqual(self.key(), self.key(other))

    def test_title_comment_alone(self):
        agree = self.write("agree.spice", NETLIST.replace("bench model", "bench agree"))
        self.assertEqual(self.key(), self.key(agree))

    def test_corner_supply_and_arguments(self):
        keys = {self.key(), self.key(corner="ss_125C_1v71"), self.key(vdd="1.71"), self.key(args=["--every-band"])}
        self.assertEqual(len(keys), 4)


class Shared(Folder):
    def test_second_run_takes_the_tables(self):
        first, line = self.bench_run("model")
        self.assertIn("characterised here", line)
        second, line = self.bench_run("agree")
        self.assertIn("tables taken from", line)
        self.assertIn(first, line)
        self.assertEqual(self.runs(), 1)
        with open(os.path.join(second, "tables.txt")) as f:
            self.assertIn("period 1.666e-09", f.read())

    def test_entry_without_tables_never_taken(self):
        self.bench_run("model")
        entry = os.path.join(model.TABLES, self.key())
        os.remove(os.path.join(entry, "tables.txt"))
        _, line = self.bench_run("agree")
        self.assertIn("characterised here", line)
        self.assertEqual(self.runs(), 2)

    def test_damaged_entry_never_taken(self):
        self.bench_run("model")
        with open(os.path.join(model.TABLES, self.key(), "tables.txt"), "a") as f:
            f.write("period 0\n")
        work, line = self.bench_run("agree")
        self.assertIn("characterised here", line)
        with open(os.path.join(work, "tables.txt")) as f:
            self.assertNotIn("period 0\n", f.read())

    def test_crash_half_way_leaves_no_entry(self):
        os.environ["FAKE_CRASH"] = "1"
        with self.assertRaises(model.Fail):
            self.bench_run("model")
        self.assertFalse(os.path.exists(os.path.join(model.TABLES, self.key())))
        del os.environ["FAKE_CRASH"]
        _, line = self.bench_run("agree")
        self.assertIn("characterised here", line)
        self.assertEqual(self.runs(), 2)

    def test_half_written_entry_never_taken(self):
        self.bench_run("model")
        entry = os.path.join(model.TABLES, self.key())
        os.rename(entry, entry + ".part_crashed")
        _, line = self.bench_run("agree")
        self.assertIn("characterised here", line)
        self.assertFalse(os.path.exists(entry + ".part_crashed"))

    def test_two_benches_at_once(self):
        code = ("import os, sys; sys.path.insert(0, sys.argv[1]); import model; "
                "model.CHARACTERISE, model.TABLES = sys.argv[2], sys.argv[3]; "
                "print(model.characterised(os.environ['SIGNOFF_DIR'], [])[1])")
        procs = []
        for name in ("model", "agree"):
            work = os.path.join(self.dir, name)
            os.makedirs(work)
            env = dict(os.environ, SIGNOFF_DIR=work, FAKE_SLEEP="1")
            procs.append(subprocess.Popen([sys.executable, "-c", code, os.path.join(ROOT, "benches", "model"),
                                           self.fake, model.TABLES], env=env, stdout=subprocess.PIPE, text=True))
        lines = [p.communicate()[0] for p in procs]
        self.assertEqual([p.returncode for p in procs], [0, 0])
        self.assertEqual(sorted("taken" in x for x in lines), [False, True], lines)
        self.assertEqual(self.runs(), 1)


if __name__ == "__main__":
    unittest.main()
