"""The whole-circuit decks build the macro from filek_core and the top-up logic's bridges themselves
(benches/macro_pins.sp); those bridge lines must stay the same as filek_top's."""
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


if __name__ == "__main__":
    unittest.main()
