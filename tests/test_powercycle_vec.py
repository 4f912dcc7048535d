"""Short tests of the powercycle stimulus generator (benches/powercycle_vec.py)."""
import importlib.util
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("powercycle_vec", ROOT / "benches/powercycle_vec.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

DECK = """title
.param t_up=0.5u t_rst=0.75u t_pre=0.85u
.param t_kw=11u t_kr=11.8u t_pd=12.6u
.param t_cut1=13.2u t_ramp=1u t_off=2u
.param t_pu1=17u t_cw=23u t_cr=23.8u
.param t_cut2=24.7u t_pu2=28.5u
.control
compose key values 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 40000
.endc
"""


def rows(text):
    """{time: {name: bit}} of a written stimulus."""
    out = {}
    for line in text.split("\n"):
        if line and not line.startswith("*"):
            time, *states = line.split()
            out[float(time)] = {name: int(state[0]) for name, state in zip(gen.NAMES, states)}
    return out


class Generator(unittest.TestCase):
    def setUp(self):
        self.times, self.key = gen.read_deck(DECK)
        self.table = rows(gen.build(self.times, self.key))

    def state(self, time):
        """The inputs in force at a time (the last row at or before it)."""
        return self.table[max(t for t in self.table if t <= time + 1e-15)]

    def test_schedule_read_in_seconds(self):
        self.assertAlmostEqual(self.times["t_kw"], 11e-6)
        self.assertAlmostEqual(self.times["t_rst"], 0.75e-6)
        self.assertEqual(self.key[15], 40000)

    def test_key_write_cycle(self):
        # Word 15 is written in cycle 15 of the key burst: 11 us + 750 ns; CLK rises 10 ns later.
        t0 = 11e-6 + 15 * 50e-9
        before, at = self.state(t0 + 5e-9), self.state(t0 + 20e-9)
        self.assertEqual((before["CLK"], at["CLK"]), (0, 1))       # rises after the set-up time, not before
        self.assertEqual(self.state(t0 + 40e-9)["CLK"], 0)         # falls at +35 ns
        self.assertEqual(sum(at[f"A{i}"] << i for i in range(4)), 15)
        self.assertEqual(sum(at[f"D{i}"] << i for i in range(16)), 40000)
        self.assertEqual((at["EN"], at["WE"]), (1, 1))

    def test_read_and_complement(self):
        t0 = 23.8e-6 + 3 * 50e-9                                    # read of word 3
        at = self.state(t0 + 20e-9)
        self.assertEqual((at["EN"], at["WE"]), (1, 0))
        t0 = 23e-6 + 2 * 50e-9                                      # complement of word 2 (key 3)
        at = self.state(t0 + 20e-9)
        self.assertEqual(sum(at[f"D{i}"] << i for i in range(16)), 3 ^ 0xFFFF)

    def test_reset_and_cuts(self):
        self.assertEqual(self.state(0.7e-6)["RST_N"], 0)
        self.assertEqual(self.state(0.8e-6)["RST_N"], 1)
        # first cut: reset falls when VDD reaches 0 (13.2 + 1 us), second at the start of the ramp
        self.assertEqual(self.state(14.1e-6)["RST_N"], 1)
        self.assertEqual(self.state(14.3e-6)["RST_N"], 0)
        self.assertEqual(self.state(24.8e-6)["RST_N"], 0)
        self.assertEqual(self.state(13.3e-6)["EN"], 0)

    def test_pd_writes_are_clocked_with_pd_high(self):
        t0 = 12.6e-6 + 50e-9
        at = self.state(t0 + 20e-9)
        self.assertEqual((at["PD"], at["EN"], at["WE"], at["CLK"]), (1, 1, 1, 1))
        self.assertEqual(self.state(12.6e-6 + 5 * 50e-9 + 1e-9)["PD"], 0)

    def test_rows_are_in_strictly_increasing_time(self):
        text = gen.build(self.times, self.key)
        times = [float(line.split()[0]) for line in text.split("\n") if line and not line.startswith("*")]
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))

    def test_supply_ramps(self):
        text = gen.supply(self.times)
        points = [(float(t), float(v)) for t, v in re.findall(r"^\+ (\S+) \{vdd\*(\S+)\}", text, re.M)]
        table = dict(points)
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertAlmostEqual(table[0.25e-6], 0.5)                # halfway up the 0.5 us power-up ramp
        self.assertEqual(table[13.2e-6], 1.0)                       # full until the first cut starts
        self.assertAlmostEqual(table[13.7e-6], 0.5)                 # halfway down its 1 us ramp
        self.assertEqual(table[14.2e-6], 0.0)                       # VDD at 0 after the ramp
        self.assertEqual(points[-1][1], 1.0)                        # restored at the end
        steps = [b[0] - a[0] for a, b in zip(points, points[1:])]
        self.assertTrue(all(step > 0 for step in steps))            # strictly increasing times
        self.assertAlmostEqual(min(steps), 2e-9, delta=1e-12)       # 2 ns vertices on the ramps
        levels = [v for _, v in points]
        self.assertTrue(all(0.0 <= v <= 1.0 for v in levels))

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(SystemExit):
            gen.read_deck(DECK.replace("t_pu2=28.5u", ""))
        with self.assertRaises(SystemExit):
            gen.read_deck(DECK.replace("15 40000", "15"))             # 15 words
        with self.assertRaises(SystemExit):
            gen.read_deck(DECK.replace("40000", "70000"))             # not 16 bits
        with self.assertRaises(SystemExit):
            gen.read_deck(DECK.replace("compose key", "let key"))


if __name__ == "__main__":
    unittest.main()
