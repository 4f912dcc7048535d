"""Short tests of the model bench's own parsing and fits (benches/model.py): signals with a known answer,
tight enough to catch a factor of 2, a swapped edge or a sign; unequal values in both orders where it
picks one; missing and garbled input, which must fail."""
import math
import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def pump_sequence(v1, vp, a, f_first, n=12):
    """VSTORE at PH1 rises 1..n: the first cycle closes f_first of the gap, each later one 1 - a."""
    v = [v1, v1 + f_first * (vp - v1)]
    while len(v) < n:
        v.append(vp - a * (vp - v[-1]))
    return {i + 1: x for i, x in enumerate(v)}


class ParseFigures(unittest.TestCase):
    def test_drv_log(self):
        figs = model.parse_figures((CASES / "model_drv_tt.log").read_text())
        self.assertAlmostEqual(figs["vtrip_v"], 0.964246, places=6)
        self.assertAlmostEqual(figs["t_rise_ns"], 67.6463, places=4)
        self.assertAlmostEqual(figs["t_half_ns"], 37.8817, places=4)
        self.assertAlmostEqual(figs["erase_pre_mv"], -3.35926e-6, places=10)
        # an echo of a measure that failed prints no value: not a figure, never a zero
        self.assertNotIn("vstore_min_v", figs)

    def test_garbled(self):
        figs = model.parse_figures("a = 1.5\nb = nan\nc = 2.0e\n = 3\nd=4\ne = 5 V\n")
        self.assertEqual(figs, {"a": 1.5, "d": 4.0})
        with self.assertRaises(model.BenchError):
            model.need(figs, "b", "deck")

    def test_empty(self):
        self.assertEqual(model.parse_figures(""), {})


class FitPump(unittest.TestCase):
    def test_known(self):
        a, vp, f1 = model.fit_pump(pump_sequence(2.111, 2.386, 0.83, 0.59))
        self.assertAlmostEqual(a, 0.83, places=9)
        self.assertAlmostEqual(vp, 2.386, places=9)
        self.assertAlmostEqual(f1, 0.59, places=9)

    def test_slow_pump(self):
        # a slower pump (ss_cold-like): factor 0.91, level 2.15 V
        a, vp, f1 = model.fit_pump(pump_sequence(1.9, 2.15, 0.91, 0.3))
        self.assertAlmostEqual(a, 0.91, places=9)
        self.assertAlmostEqual(vp, 2.15, places=9)
        self.assertAlmostEqual(f1, 0.3, places=9)

    def test_order_of_keys(self):
        seq = pump_sequence(2.0, 2.4, 0.8, 0.5)
        rev = dict(reversed(list(seq.items())))
        self.assertEqual(model.fit_pump(seq), model.fit_pump(rev))

    def test_bad(self):
        with self.assertRaises(model.BenchError):
            model.fit_pump({1: 2.0, 2: 2.1, 3: 2.2})              # too few cycles
        seq = pump_sequence(2.0, 2.4, 0.8, 0.5)
        del seq[5]
        with self.assertRaises(model.BenchError):
            model.fit_pump(seq)                                   # a cycle missing
        with self.assertRaises(model.BenchError):
            model.fit_pump({n: 2.0 for n in range(1, 13)})        # no movement
        falling = {n: 2.4 - 0.01 * n for n in range(1, 13)}
        with self.assertRaises(model.BenchError):
            model.fit_pump(falling)                               # no approach to a level above


class EraseRise(unittest.TestCase):
    def test_known(self):
        d, tau = 25.0, 18.6
        t50, t90 = d + tau * math.log(2.0), d + tau * math.log(10.0)
        d2, tau2 = model.erase_rise(t50, t90)
        self.assertAlmostEqual(d2, d, places=9)
        self.assertAlmostEqual(tau2, tau, places=9)

    def test_swapped(self):
        with self.assertRaises(model.BenchError):
            model.erase_rise(67.6, 37.9)

    def test_no_delay(self):
        tau = 30.0
        d, tau2 = model.erase_rise(tau * math.log(2.0), tau * math.log(10.0))
        self.assertAlmostEqual(d, 0.0, places=9)
        self.assertAlmostEqual(tau2, tau, places=9)


class CellThreshold(unittest.TestCase):
    def assertPair(self, got, want):
        self.assertAlmostEqual(got[0], want[0], places=9)
        self.assertAlmostEqual(got[1], want[1], places=9)

    def test_known(self):
        teq = {1.2: 0.0, 1.1: 0.1, 1.0: 0.3, 0.9: 4.0, 0.8: 999.0, 0.7: 999.0}
        self.assertPair(model.cell_threshold(teq), (0.85, 4.0))
        self.assertPair(model.cell_threshold(dict(reversed(list(teq.items())))), (0.85, 4.0))

    def test_gap(self):
        # a level that holds above one that equalises: the threshold stays above the gap
        teq = {1.2: 0.0, 1.1: 999.0, 1.0: 0.2, 0.9: 999.0}
        self.assertPair(model.cell_threshold(teq), (1.15, 0.0))

    def test_too_slow(self):
        teq = {1.2: 0.0, 1.1: 60.0, 1.0: 0.2}
        self.assertPair(model.cell_threshold(teq), (1.15, 0.0))

    def test_all_equalise(self):
        self.assertPair(model.cell_threshold({1.2: 0.0, 1.0: 1.0}), (1.0, 1.0))

    def test_none(self):
        with self.assertRaises(model.BenchError):
            model.cell_threshold({1.2: 999.0, 1.0: 999.0})


def deck_figures(vdd=1.2):
    return {
        "drv": {"vtrip_v": 0.965, "erase_v": 1.166, "t_half_ns": 37.9, "t_rise_ns": 67.6, "erase_pre_mv": 0.0},
        "cell": {"teq_1.20": 0.0, "teq_1.10": 0.0, "teq_1.00": 0.0, "teq_0.90": 0.005, "teq_0.80": 999.0,
                 "teq_0.70": 999.0, "teq_0.60": 999.0, "teq_0.50": 999.0},
        "cmp": {"v_armed_v": 2.2252, "v_sag_v": 2.0946},
        "pump": dict({f"vcyc_{n}": v for n, v in pump_sequence(2.111, 2.386, 0.83, 0.59).items()},
                     freq_mhz=14.47, t_osc_start_ns=0.15, c_store_pf=40.0, v_start_v=2.111, v_end_v=2.377,
                     q_burst_pc=34.27),
        "leak": {"i_vdd_ua": 1.237, "i_vstore_na": 35.2},
    }


class Params(unittest.TestCase):
    def test_known(self):
        p = model.params_from(deck_figures(), 1.2)
        self.assertAlmostEqual(p["R_STORE_MOHM"], 2.4 / 35.2e-9 / 1e6, places=6)
        self.assertAlmostEqual(p["V_ARMED_K"], 2.2252 / 1.2, places=9)
        self.assertAlmostEqual(p["V_SAG_K"], 2.0946 / 1.2, places=9)
        self.assertAlmostEqual(p["V_PUMP_K"], 2.386 / 1.2, places=9)
        self.assertAlmostEqual(p["Q_SW_PC"], (34.27 - 2 * 40.0 * (2.377 - 2.111)) / (14.47 * 1.5), places=9)
        self.assertAlmostEqual(p["V_EQ_K"], 0.85 / 0.95, places=9)
        self.assertAlmostEqual(p["I_LEAK_VDD_UA"], 1.237, places=9)
        self.assertGreater(p["V_ARMED_K"], p["V_SAG_K"])

    def test_missing(self):
        figs = deck_figures()
        del figs["drv"]["vtrip_v"]
        with self.assertRaises(model.BenchError):
            model.params_from(figs, 1.2)
        figs = deck_figures()
        figs["leak"]["i_vstore_na"] = -3.0
        with self.assertRaises(model.BenchError):
            model.params_from(figs, 1.2)


class Main(unittest.TestCase):
    def test_no_environment(self):
        saved = {k: os.environ.pop(k) for k in list(os.environ) if k.startswith("SIGNOFF_")}
        try:
            self.assertNotEqual(model.main(), 0)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
