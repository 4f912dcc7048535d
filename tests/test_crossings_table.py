"""benches/crossings_table.py: the crossings' collector (make crossings). A known answer from a small
configuration and hand-written run records (signoff's verdict taken as it is; a stopped run's log
figures held to both ends of a window, in both orders); a missing, a garbled and an empty record must
fail."""
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "crossings_table.py"

CONFIG = textwrap.dedent("""\
    kind = "models"
    [[bench]]
    name = "drv"
    deck = "x.sp"
    as_printed = ["lag_ns"]
    [[spec]]
    name = "window"
    figure = "drv.vtrip_v"
    min = 0.95
    max = 1.05
    unit = "V"
    [[spec]]
    name = "level"
    figure = "drv.erase_v"
    min = 1.15
    unit = "V"
    [[spec]]
    name = "drain"
    figure = "drv.i_idle_na"
    max = 20
    unit = "nA"
    [[spec]]
    name = "lag"
    figure = "drv.lag_ns"
    max = 100
    unit = "ns"
    [[spec]]
    name = "spread"
    figure = "drv.erase_v"
    min = 1.1
    samples = 20
    statistic = "3sigma"
    corners = ["tt"]
    reason = "spread at tt"
    [[spec]]
    name = "only_tt"
    figure = "drv.i_idle_na"
    max = 1
    corners = ["tt"]
    reason = "typical only"
    """)


def record(bench, corner, code, output):
    return (f"command = signoff sim c.toml {bench} --corner {corner} --samples 0\nbench = {bench}\n"
            f"corner = {corner}\nexit = {code}\nwall_s = 12\ncpu_s = 11.50 0.20\n---- output\n{output}\n")


def log(root, bench, corner, lines, noise=True):
    path = root / "build" / "crossings" / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    # noise: a measure's own output line, which is a figure with no unit in its name
    path.write_text("Circuit: x\n" + ("foo                 =  1.0e-09\n" if noise else "") + "\n".join(lines) + "\n")
    return path


class Collect(unittest.TestCase):
    def run_in(self, root, names):
        return subprocess.run([sys.executable, str(SCRIPT), "--config", "c.toml", *names], cwd=root,
                              capture_output=True, text=True)

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.root = Path(self.tmp.name)
        (self.root / "c.toml").write_text(CONFIG)
        (self.root / "build" / "crossings").mkdir(parents=True)

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, name, text):
        (self.root / "build" / "crossings" / name).write_text(text)
        return f"build/crossings/{name}"

    def test_known_answer(self):
        # a run that ran: signoff's own verdicts are taken; values from the log
        log(self.root, "drv", "hot_lv", ["vtrip_v = 1.031", "erase_v = 1.20", "i_idle_na = 33.7",
                                         "lag_ns = -3.5", "t_rise_ns = 80"])
        ran = self.write("drv_hot_lv.sim", record("drv", "hot_lv", 0, (
            "drv hot_lv: vtrip_v=1.031, erase_v=1.2, i_idle_na=33.7, lag_ns=-3.5, t_rise_ns=80\n"
            "row window, met on the schematic: 1.031 V (0.95 to 1.05) at hot_lv\n"
            "row level, met on the schematic: 1.2 V (at least 1.15) at hot_lv\n"
            "row drain, missed on the schematic: 33.7 nA (at most 20) at hot_lv\n"
            "row lag, met on the schematic: -3.5 ns (at most 100) at hot_lv\n"
            "Not a sign-off.")))
        # a run that stopped: signoff voids it; the log's figures are held to the rows here, a window
        # missed below (0.861 < 0.95) and above (1.094 > 1.05) in the two runs, a lone min missed
        log(self.root, "drv", "cold_hv", ["vtrip_v = 0.861", "erase_v = 1.149", "i_idle_na = 8.9",
                                          "lag_ns = -2.0"])
        stop = self.write("drv_cold_hv.sim", record("drv", "cold_hv", 1, (
            "drv cold_hv: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.4e-05 and 5 more; "
            "see build/crossings/drv_cold_hv/spec/drv/cold_hv/run.log\n"
            "row window, not measured: 1 of 1 runs gave no value: at cold_hv, the measure x found "
            "nothing; see build/crossings/drv_cold_hv/spec/drv/cold_hv/run.log\nNot a sign-off.")))
        log(self.root, "drv", "hot_rc", ["vtrip_v = 1.094", "erase_v = 1.151", "i_idle_na = 20.0",
                                         "lag_ns = -2.0"])
        stop2 = self.write("drv_hot_rc.sim", record("drv", "hot_rc", 1, (
            "drv hot_rc: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2e-05; "
            "see build/crossings/drv_hot_rc/spec/drv/hot_rc/run.log")))
        res = self.run_in(self.root, [ran, stop, stop2])
        self.assertEqual(res.returncode, 0, res.stderr)
        out = res.stdout
        self.assertIn("| drv | hot_lv | i_idle_na | 33.7 | drain | <= 20 nA | missed (signoff) |", out)
        self.assertIn("| drv | hot_lv | vtrip_v | 1.031 | window | 0.95 to 1.05 V | met (signoff) |", out)
        self.assertIn("| drv | cold_hv | vtrip_v | 0.861 | window | 0.95 to 1.05 V | missed (log: signoff voided the run) |", out)
        self.assertIn("| drv | hot_rc | vtrip_v | 1.094 | window | 0.95 to 1.05 V | missed (log: signoff voided the run) |", out)
        self.assertIn("| drv | cold_hv | erase_v | 1.149 | level | >= 1.15 V | missed (log", out)
        self.assertIn("| drv | hot_rc | erase_v | 1.151 | level | >= 1.15 V | met (log", out)
        # a lone max met at its bar, and a negative figure that the bench lists in as_printed
        self.assertIn("| drv | hot_rc | i_idle_na | 20 | drain | <= 20 nA | met (log", out)
        self.assertIn("| drv | cold_hv | lag_ns | -2 | lag | <= 100 ns | met (log", out)
        # the statistic row is compared nominally and says so; the tt-only row is not applied
        self.assertIn("| drv | hot_lv | erase_v | 1.2 | spread | >= 1.1 | met nominally", out)
        self.assertNotIn("only_tt", out)
        # figures with no row, by their unit
        self.assertIn("t_rise_ns=80", out)
        self.assertNotIn("foo", out)
        # run times and states
        self.assertIn("| drv | hot_lv | ran | 0 | 12 | 11.50 0.20 | - |", out)
        self.assertIn("| drv | cold_hv | stopped | 1 | 12 |", out)
        self.assertIn("rows missed or with no figure at a crossing: 4", out)

    def test_negative_against_lone_max_fails(self):
        # a lone max met only by being negative is a miss unless the bench lists the figure as printed
        log(self.root, "drv", "c1", ["i_idle_na = -5"])
        r = self.write("drv_c1.sim", record("drv", "c1", 1, "drv c1: ngspice: stop; see build/crossings/drv_c1/spec/drv/c1/run.log"))
        res = self.run_in(self.root, [r])
        self.assertIn("| drv | c1 | i_idle_na | -5 | drain | <= 20 nA | missed (log", res.stdout)
        # the rows whose figure the run did not print are listed, not dropped
        self.assertIn("| drv | c1 | vtrip_v | - | window | 0.95 to 1.05 V | no figure", res.stdout)
        self.assertNotIn("only_tt", res.stdout)

    def test_missing_record_fails(self):
        res = self.run_in(self.root, ["build/crossings/drv_nowhere.sim"])
        self.assertEqual(res.returncode, 1)
        self.assertIn("could not run", res.stdout)

    def test_garbled_record_fails(self):
        r = self.write("drv_bad.sim", "exit = 0\nsome text that is not a record\n")
        res = self.run_in(self.root, [r])
        self.assertEqual(res.returncode, 1)
        self.assertIn("not a run record", res.stdout)

    def test_run_with_no_figure_fails(self):
        # signoff could not start the simulator: no figure line, no log
        r = self.write("drv_c2.sim", record("drv", "c2", 2, "SIGNOFF ERROR: no corner 'c2'"))
        res = self.run_in(self.root, [r])
        self.assertEqual(res.returncode, 1)
        self.assertIn("printed no figure", res.stdout)
        # a stopped run whose log holds no figure could not run either
        log(self.root, "drv", "c3", ["Error: no such model"], noise=False)
        r = self.write("drv_c3.sim", record("drv", "c3", 1, "drv c3: ngspice: error; see build/crossings/drv_c3/spec/drv/c3/run.log"))
        res = self.run_in(self.root, [r])
        self.assertEqual(res.returncode, 1)


if __name__ == "__main__":
    unittest.main()
