"""benches/results_table.py: the README's and the datasheet's results table from signoff's own table.
A known answer from a small configuration (tests/cases/results_table: rows of its own, a row from an
included limits file, a bar inside a row's text, a window, a row with no about text, a row with no
figure); a row the configuration does not name, a limit it
cannot read, a short line and a foreign header must fail with no table printed."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "results_table.py"
CASES = ROOT / "tests" / "cases" / "results_table"


def run(*pairs):
    return subprocess.run([sys.executable, str(SCRIPT), "--run", "a test run", *pairs],
                          cwd=ROOT, capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    def test_rows_margins_and_status(self):
        r = run(f"{CASES / 'config.toml'}={CASES / 'table.md'}")
        self.assertEqual(r.returncode, 0, r.stderr)
        lines = r.stdout.splitlines()
        self.assertIn("from a test run", lines[0])
        self.assertIn("| config: rail | at most 50 | 1275.9 | mV | tt sample 2 | -1226 | missed on the schematic |", lines)
        self.assertIn("| config: level | at least 1.15 | 1.153 | V | ss_cold | +0.003 | met on the schematic |", lines)
        # a window: the margin to the nearer bound; a row with no about text is named by its name;
        # a row with no figure keeps signoff's status and has no margin
        self.assertIn("| config: trip | at least 0.95, at most 1.05 | 1.031 | V | ff_hot | +0.019 | missed on the schematic |", lines)
        self.assertIn("| config: logic_bench | at most 0 | 0 |  | tt | +0 | met |", lines)
        self.assertIn("| config: ceiling | at most 1.32 |  | V |  |  | not measured |", lines)


class MustFail(unittest.TestCase):
    def bad(self, text):
        with tempfile.TemporaryDirectory() as d:
            table = Path(d) / "table.md"
            table.write_text(text)
            r = run(f"{CASES / 'config.toml'}={table}")
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")
        self.assertIn("results_table:", r.stderr)

    def good_lines(self):
        return (CASES / "table.md").read_text().splitlines()

    def test_row_not_in_the_configuration(self):
        lines = self.good_lines()
        lines[3] = lines[3].replace("Erase level while erasing", "Erase level, another text")
        self.bad("\n".join(lines) + "\n")

    def test_limit_it_cannot_read(self):
        lines = self.good_lines()
        lines[3] = lines[3].replace("at least 1.15", "about 1.15")
        self.bad("\n".join(lines) + "\n")

    def test_short_line(self):
        lines = self.good_lines()
        lines[3] = "| Erase level while erasing | at least 1.15 | 1.153 |"
        self.bad("\n".join(lines) + "\n")

    def test_foreign_header(self):
        lines = self.good_lines()
        lines[0] = "| Row | Limit | Worst |"
        self.bad("\n".join(lines) + "\n")

    def test_empty_table(self):
        self.bad("\n".join(self.good_lines()[:2]) + "\n")


if __name__ == "__main__":
    unittest.main()
