"""Short tests of the powercycle measurement (benches/powercycle_measure.py) on synthetic runs built
here: piecewise-linear waveforms with known answers, written as binary raw files as ngspice writes them.
"""
import bisect
import contextlib
import importlib.util
import io
import struct
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("powercycle_measure", ROOT / "benches/powercycle_measure.py")
pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pm)

US, NS = 1e-6, 1e-9
KEY, READS = pm.host_constants()   # the key is kept in the bench host only
PU = [(0x1234 * (k + 7) ^ 0x5A5A) & 0xFFFF for k in range(16)]   # some power-up words


def pwl(points):
    times = [p[0] for p in points]

    def f(t):
        k = bisect.bisect_right(times, t)
        if k == 0:
            return points[0][1]
        if k == len(points):
            return points[-1][1]
        (t0, v0), (t1, v1) = points[k - 1], points[k]
        return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return f


class Run:
    """A synthetic powercycle run: the host's schedule with chosen answers."""

    def __init__(self, vdd=1.2, v_final=None, t_armed=2.5 * US, te=(0.3 * US, 0.6 * US),
                 resid=(0.010, 0.020), key_errors=((3, 0x0010),), comp_errors=((7, 0x0300),),
                 pu_diff=((5, 0x8001),), armed_never=False, t_stop=12 * US, drop_read=False,
                 equal_before=(False, False), unequal_at_restore=(False, False)):
        self.vdd, self.t_stop = vdd, t_stop
        v_final = vdd - 0.0005 if v_final is None else v_final   # 0.5 Ohm, 1 mA
        self.v_final = v_final
        self.cuts = [3.0 * US, 7.5 * US]                            # ramp starts
        down, off, up = 1.0 * US, 1.2 * US, 0.5 * US
        vdd_pts = [(0, 0), (0.5 * US, v_final)]
        for tc in self.cuts:
            vdd_pts += [(tc, v_final), (tc + down, 0), (tc + down + off, 0), (tc + down + off + up, v_final)]
        self.vdd_f = pwl(vdd_pts)
        # ARMED: rises at t_armed (1 ns edge), low through the cut, rises again 1.3 us after restore 1
        arm_pts = [(0, 0)]
        if not armed_never:
            arm_pts += [(t_armed, 0), (t_armed + NS, v_final)]
        arm_pts += [(self.cuts[0], v_final if not armed_never else 0), (self.cuts[0] + 0.5 * US, 0),
                    (7.0 * US, 0), (7.0 * US + NS, v_final), (self.cuts[1], v_final), (self.cuts[1] + 0.5 * US, 0)]
        self.armed_f = pwl(arm_pts)
        self.t_armed = t_armed
        # VSTORE: 2.0 V + 0.1 V per us, so that a wrong sampling time shows
        self.vstore_f = lambda t: 2.0 + 0.1 * t / US
        # ERASE: 10 mV idle; 30 mV at 2.0 us (VDD up: the idle figure); 0.2 V on restore 1's ramp where
        # VDD is about 0.6 V (not idle); 1.25 V while VDD is below 0.9 V in each cut (the peak)
        r1 = self.cuts[0] + down + off
        self.erase_f = lambda t: (0.030 if abs(t - 2.0 * US) < 5 * NS else
                                  0.2 if abs(t - (r1 + 0.25 * US)) < 5 * NS else
                                  1.25 if self.vdd_f(t) < 0.9 and t > 1 * US else 0.010)
        # dmax: 1.0 V while the data stands; in each cut it falls through 50 mV at VDD-at-0 + te
        self.t0 = []
        self.tr = []
        dpts = [(0, 1.0)]
        for n, tc in enumerate(self.cuts):
            t_zero_src = tc + down
            t0 = tc + down * (1 - pm.ZERO / v_final)        # VDD falls through 5 mV
            tr = t_zero_src + off + up * (pm.ZERO / v_final)  # VDD rises through 5 mV
            self.t0.append(t0)
            self.tr.append(tr)
            if equal_before[n]:
                dpts += [(tc - 100 * NS, 0.02), (tr, resid[n]), (tr + 20 * NS, resid[n]), (tr + 200 * NS, 1.0)]
            elif unequal_at_restore[n]:
                dpts += [(tr, 1.0), (tr + 200 * NS, 1.0)]
            else:
                tx = t0 + te[n]
                dpts += [(tx - 10 * NS, 1.0), (tx - 10 * NS + 1e-15, 0.09), (tx + 10 * NS, 0.01),
                         (tr, resid[n]), (tr + 20 * NS, resid[n]), (tr + 200 * NS, 1.0)]
        self.dmax_f = pwl(dpts)
        # reads and writes: (CLK rise, write, word)
        self.accesses = []
        t = t_armed + 20 * NS
        for k in range(16):
            self.accesses.append((t + 4 * NS, True, None)); t += 10 * NS
        for k in range(16):
            self.accesses.append((t + 4 * NS, False, self._err(KEY[k], k, key_errors))); t += 10 * NS
        t = self.cuts[0] + down + off + up + 110 * NS
        for k in range(16):
            self.accesses.append((t + 4 * NS, False, PU[k])); t += 10 * NS
        t = 7.0 * US + 20 * NS
        for k in range(16):
            self.accesses.append((t + 4 * NS, True, None)); t += 10 * NS
        for k in range(16):
            self.accesses.append((t + 4 * NS, False, self._err(KEY[k] ^ 0xFFFF, k, comp_errors))); t += 10 * NS
        t = self.cuts[1] + down + off + up + 110 * NS
        for k in range(16):
            self.accesses.append((t + 4 * NS, False, self._err(PU[k], k, pu_diff))); t += 10 * NS
        if drop_read:
            self.accesses = [a for a in self.accesses if a != self.accesses[40]]

    @staticmethod
    def _err(word, k, errors):
        for kk, mask in errors:
            if kk == k:
                word ^= mask
        return word

    def waves(self, step=0.5 * NS, stop=None):
        stop = self.t_stop if stop is None else stop
        n = int(round(stop / step)) + 1
        t = [k * step for k in range(n)]
        vh = self.vdd
        clk = [0.0] * n
        en = [0.0] * n
        we = [0.0] * n
        q = [[0.0] * n for _ in range(16)]
        word = 0
        reads = sorted((a for a in self.accesses if not a[1]), key=lambda a: a[0])
        for rise, write, value in self.accesses:
            k0 = int(round((rise - 4 * NS) / step))
            kr = int(round(rise / step))
            kf = int(round((rise + 4.9 * NS) / step))
            for k in range(k0, min(n, k0 + int(round(10 * NS / step)))):
                en[k] = vh
                we[k] = vh if write else 0.0
            for k in range(kr, min(n, kf)):
                clk[k] = vh
            if kr - 1 < n:
                clk[kr - 1] = 0.0
        # Q: each read's word from 3 ns after its CLK rise until 3 ns after the next read's
        for i, (rise, _, value) in enumerate(reads):
            end = reads[i + 1][0] + 3 * NS if i + 1 < len(reads) else stop
            for k in range(int(round((rise + 3 * NS) / step)), min(n, int(round(end / step)))):
                for b in range(16):
                    q[b][k] = vh if (value >> b) & 1 else 0.0
        w = {"time": t,
             "v(vdd)": [self.vdd_f(x) for x in t],
             "v(armed)": [self.armed_f(x) for x in t],
             "v(erase)": [self.erase_f(x) for x in t],
             "v(vstore)": [self.vstore_f(x) for x in t],
             "v(clk)": clk, "v(en)": en, "v(we)": we}
        for b in range(16):
            w[f"v(q{b})"] = q[b]
        w["dmax"] = [self.dmax_f(x) for x in t]
        return w

    def write(self, folder, stop=None, truncate=0):
        w = self.waves(stop=stop)
        names = list(w)
        npts = len(w["time"])
        head = ["Title: synthetic powercycle run", "Date: none", "Plotname: Transient Analysis",
                "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
        head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
        body = bytearray()
        cols = [w[name] for name in names]
        for k in range(npts):
            body += struct.pack(f"<{len(names)}d", *(c[k] for c in cols))
        data = ("\n".join(head) + "\nBinary:\n").encode() + bytes(body)
        if truncate:
            data = data[:-truncate]
        (Path(folder) / "powercycle.raw").write_bytes(data)
        (Path(folder) / "powercycle.meta").write_text(
            f"vdd {self.vdd}\nt_stop {self.t_stop}\nt_step 1e-9\npoints {npts}\n")


def run_main(folder):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = pm.main([str(folder)])
    text = out.getvalue()
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, text


class KnownAnswer(unittest.TestCase):
    def run_case(self, run):
        with tempfile.TemporaryDirectory() as d:
            run.write(d)
            return run_main(d)

    def test_every_figure(self):
        run = Run()
        status, f, text = self.run_case(run)
        self.assertEqual(status, 0, text)
        t_vth = 0.5 * US * (1.08 - 0.005) / run.v_final
        self.assertAlmostEqual(f["t_arm_us"], (run.t_armed + 0.5 * NS - t_vth) / US, delta=0.002)
        # VSTORE 2.25 V when ARMED rises at 2.5 us, against 2.00 V x 1.2/1.08
        self.assertAlmostEqual(f["arm_margin_mv"], (2.25 - 2.0 * 1.2 / 1.08) * 1000, delta=0.2)
        self.assertEqual(f["errors"], 1 + 2)
        self.assertEqual(f["diff_bits"], 2)
        self.assertAlmostEqual(f["te1_us"], 0.3, delta=0.002)
        self.assertAlmostEqual(f["te2_us"], 0.6, delta=0.002)
        self.assertAlmostEqual(f["t_erase_us"], 0.6, delta=0.002)
        self.assertAlmostEqual(f["rail_idle_mv"], 30.0, delta=0.01)
        self.assertAlmostEqual(f["rail_peak_v"], 1.25, delta=1e-6)
        # VSTORE at each cut's start: VDD 20 mV down the 1 us ramp
        for n, tc in enumerate(run.cuts, start=1):
            t_start = tc + 1.0 * US * 0.020 / run.v_final
            self.assertAlmostEqual(f[f"vstore_cut{n}_v"], 2.0 + 0.1 * t_start / US, delta=1e-4)
        self.assertAlmostEqual(f["resid1_mv"], 10.0, delta=0.05)
        self.assertAlmostEqual(f["resid2_mv"], 20.0, delta=0.05)

    def test_worse_cut_in_either_order(self):
        for te, worst in (((0.6 * US, 0.3 * US), 0.6), ((0.3 * US, 0.6 * US), 0.6),
                          ((0.15 * US, 0.45 * US), 0.45), ((0.45 * US, 0.15 * US), 0.45)):
            status, f, text = self.run_case(Run(te=te))
            self.assertEqual(status, 0, text)
            self.assertAlmostEqual(f["t_erase_us"], worst, delta=0.002)
            self.assertAlmostEqual(f["te1_us"], te[0] / US, delta=0.002)
            self.assertAlmostEqual(f["te2_us"], te[1] / US, delta=0.002)

    def test_equal_before_is_negative_and_not_the_worst(self):
        status, f, text = self.run_case(Run(equal_before=(True, False)))
        self.assertEqual(status, 0, text)
        # from the cut's start (20 mV down the ramp) to VDD at 5 mV: about -0.98 us
        self.assertAlmostEqual(f["te1_us"], -(1.0 - 0.025 / 1.1995), delta=0.002)
        self.assertAlmostEqual(f["t_erase_us"], 0.6, delta=0.002)

    def test_still_unequal_when_the_supply_returns(self):
        status, f, text = self.run_case(Run(unequal_at_restore=(False, True)))
        self.assertEqual(status, 0, text)
        self.assertGreater(f["t_erase_us"], 1.0)          # fails the 1 us row
        self.assertAlmostEqual(f["te2_us"], 1.2 + 0.010 / 1.1995 * (1.0 + 0.5), delta=0.01)


class MustFail(unittest.TestCase):
    def assert_fails(self, status, f, text, none_at_all=True):
        self.assertNotEqual(status, 0, text)
        if none_at_all:
            self.assertEqual(f, {}, text)

    def test_cut_off_run(self):
        # RV-7: a run that stopped at 6 us of 12 us prints no figure
        with tempfile.TemporaryDirectory() as d:
            Run().write(d, stop=6 * US)
            self.assert_fails(*run_main(d))

    def test_cut_off_after_the_last_read(self):
        # every read is there, but the run stopped 1 us short of its stop time
        with tempfile.TemporaryDirectory() as d:
            Run().write(d, stop=11 * US)
            self.assert_fails(*run_main(d))

    def test_vdd_ending_at_108_behind_the_resistor(self):
        # RV-13: at a 1.08 V corner, VDD behind 0.5 Ohm ends just under 1.08 V; vth is 1.075 V, so the
        # figure is the true one (positive) ...
        with tempfile.TemporaryDirectory() as d:
            run = Run(vdd=1.08, v_final=1.08 - 0.0005)
            run.write(d)
            status, f, text = run_main(d)
            self.assertEqual(status, 0, text)
            t_vth = 0.5 * US * 1.075 / run.v_final
            self.assertAlmostEqual(f["t_arm_us"], (run.t_armed + 0.5 * NS - t_vth) / US, delta=0.002)
            self.assertGreater(f["t_arm_us"], 0)
        # ... and where VDD never reaches vth, or ARMED never rises, there is no arming figure (never
        # a negative one that meets 'at most 10 us'), and the exit is non-zero
        for run in (Run(vdd=1.08, v_final=1.07), Run(vdd=1.08, v_final=1.08 - 0.0005, armed_never=True)):
            with tempfile.TemporaryDirectory() as d:
                run.write(d)
                status, f, text = run_main(d)
                self.assert_fails(status, f, text, none_at_all=False)
                self.assertNotIn("t_arm_us", f)
                self.assertNotIn("arm_margin_mv", f)

    def test_missing_or_garbled_input(self):
        with tempfile.TemporaryDirectory() as d:
            self.assert_fails(*run_main(d))                       # nothing written
            Run().write(d)
            (Path(d) / "powercycle.meta").unlink()
            self.assert_fails(*run_main(d))                       # no meta
        with tempfile.TemporaryDirectory() as d:
            Run().write(d, truncate=8)
            self.assert_fails(*run_main(d))                       # one value short
        with tempfile.TemporaryDirectory() as d:
            Run().write(d)
            raw = Path(d) / "powercycle.raw"
            raw.write_bytes(raw.read_bytes().replace(b"v(erase)", b"v(erasX)"))
            self.assert_fails(*run_main(d))                       # a vector missing
        with tempfile.TemporaryDirectory() as d:
            Run().write(d)
            raw = Path(d) / "powercycle.raw"
            raw.write_bytes(raw.read_bytes().replace(b"Binary:\n", b"Values:\n"))
            self.assert_fails(*run_main(d))                       # not binary
        with tempfile.TemporaryDirectory() as d:
            Run(drop_read=True).write(d)
            self.assert_fails(*run_main(d))                       # 63 reads, the host makes 64


class HostConstants(unittest.TestCase):
    def test_key_and_reads_from_the_host(self):
        key, reads = pm.host_constants()
        self.assertEqual(len(key), 16)
        self.assertEqual(reads, 64)
        # every bit is 1 in some word and 0 in another, so that each column's errors can show
        self.assertEqual(sum(1 << b for b in range(16) if any(w >> b & 1 for w in key)), 0xFFFF)
        self.assertEqual(sum(1 << b for b in range(16) if any(not w >> b & 1 for w in key)), 0xFFFF)
        # the first and last words as the host writes them (KEYS is word 0 first)
        text = pm.HOST.read_text()
        first = int(text.split("KEYS = {")[1].split("16'd")[1].split(",")[0])
        self.assertEqual(key[0], first)

    def test_host_file_without_key_fails(self):
        with tempfile.TemporaryDirectory() as d:
            bad = Path(d) / "host.sv"
            bad.write_text("module x; localparam int READS = 64; endmodule\n")
            with self.assertRaises(pm.MeasureError):
                pm.host_constants(bad)


if __name__ == "__main__":
    unittest.main()
