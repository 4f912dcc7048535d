"""The whole-circuit decks build the macro from filek_core and the top-up logic's bridges themselves
(benches/macro_pins.sp); those bridge lines must stay the same as filek_top's. The bench host's timer
lines in the same file must give the loop times that the host counts on."""
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bridge_lines(text):
    keep = [line.strip() for line in text.splitlines()
            if re.match(r"\s*(aread|adrive|\.model\s+topup_(in|out))\b", line)]
    return keep


class SameBridges(unittest.TestCase):
    def test_logic_bridges_as_filek_top(self):
        top = bridge_lines((ROOT / "cells/filek_top.spice").read_text())
        pins = bridge_lines((ROOT / "benches/macro_pins.sp").read_text())
        self.assertEqual(len(top), 4)
        self.assertEqual(pins, top)


class TimerLines(unittest.TestCase):
    def test_lines_give_the_hosts_loop_times(self):
        host = (ROOT / "benches/powercycle_host.sv").read_text()
        names = dict(re.findall(r"\b(L_\w+) = (\d+)", host.split("function automatic real line_ns")[0]))
        body = host.split("function automatic real line_ns")[1].split("endfunction")[0]
        loop = {int(names[name]): float(ns) for name, ns in re.findall(r"(L_\w+): return ([0-9.]+);", body)}
        default = float(re.search(r"default: return ([0-9.]+);", body)[1])
        pins = (ROOT / "benches/macro_pins.sp").read_text()
        lines = re.findall(r"(?m)^atl(\d+) req(\d+)_d ack(\d+)_d tl(\d+)$", pins)
        models = dict(re.findall(r"(?m)^\.model tl(\d+) d_buffer rise_delay=([0-9.]+)n fall_delay=\2n$", pins))
        self.assertEqual(len(lines), 10)
        self.assertEqual(len(models), 10)
        for k in range(10):
            self.assertEqual(lines[k], (str(k),) * 4)
            want = loop.get(k, default)
            # the host's loop: d_cosim's 1 ns output delay, then the line
            self.assertAlmostEqual(1.0 + float(models[str(k)]), want, places=6, msg=f"line {k}")

    def test_every_cosim_input_posts_a_breakpoint(self):
        pins = (ROOT / "benches/macro_pins.sp").read_text().replace("\n+", " ")
        cosim_in = re.search(r"(?m)^abench \[([^\]]*)\]", pins)[1].split()
        bkpt_in = re.search(r"(?m)^abkpt \[([^\]]*)\]", pins)[1].split()
        self.assertEqual(sorted(cosim_in), sorted(bkpt_in))
        self.assertIn("bkpt_dac dac_bridge", pins)

if __name__ == "__main__":
    unittest.main()
