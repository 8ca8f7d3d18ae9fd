"""The corner sweep's table, collated from the files that signoff sim leaves."""

import contextlib
import io
import shutil
import tempfile
import unittest
from pathlib import Path

from wursense import corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "characterise/crossings.toml"
CORNER = "ss_low_hot"


class Sweep(unittest.TestCase):
    def setUp(self):
        self.runs = Path(tempfile.mkdtemp(prefix="corners_"))
        self.addCleanup(shutil.rmtree, self.runs)

    def place(self, bench, case, status=0, corner=CORNER, log=None):
        spec = self.runs / corner / bench / "spec"
        spec.mkdir(parents=True)
        if case:
            shutil.copy(CASES / f"{case}.md", spec / "table.md")
            shutil.copy(CASES / f"{case}.csv", spec / "values.csv")
        if status is not None:
            (self.runs / corner / f"{bench}.status").write_text(f"{status}\n")
        if log:
            shutil.copy(CASES / log, self.runs / corner / f"{bench}.log")

    def run_main(self, *names):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            code = corners.main(["corners", "table", CONFIG, str(self.runs), *(names or [CORNER])])
        return code, output.getvalue()

    def row(self, text):
        return next(line for line in text.splitlines() if line.startswith(f"| {CORNER} |"))

    def test_known_table(self):
        self.place("pattern", "corners_pattern", status=1)
        self.place("powerdown", "corners_powerdown")
        code, text = self.run_main()
        self.assertEqual(code, 0, text)
        cells = [cell.strip() for cell in self.row(text).split("|")[1:-1]]
        self.assertEqual(cells, [CORNER, "0 pass", "2.718 pass", "0 pass", "31.42 pass", "3.01 pass", "0 pass",
                                 "8.66 pass", "0.0125 pass", "0 pass", "401.2", "0.5234", "41.42"])
        self.assertIn("| limit | at most 0 | at most 4 |", text)
        self.assertIn("access_time, ns", text)

    def test_miss(self):
        self.place("pattern", "corners_pattern_miss", status=1)
        self.place("powerdown", "corners_powerdown")
        code, text = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("4.213 miss", self.row(text))
        self.assertIn(f"{CORNER}, access_time: access_time at {CORNER}: missed on the schematic", text)
        self.assertLess(text.index("| limit |"), text.index("1 missed"))

    def test_missing_row(self):
        self.place("pattern", "corners_pattern_no_row", status=1)
        self.place("powerdown", "corners_powerdown")
        code, text = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("| 2.718 pass | absent |", self.row(text))
        self.assertIn("no row output_hold in table.md", text)

    def test_garbled_table(self):
        self.place("pattern", None, status=1)
        shutil.copy(CASES / "corners_pattern_garbled.md", self.runs / CORNER / "pattern" / "spec" / "table.md")
        shutil.copy(CASES / "corners_pattern.csv", self.runs / CORNER / "pattern" / "spec" / "values.csv")
        self.place("powerdown", "corners_powerdown")
        code, text = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("not a row of 8 cells", text)
        self.assertEqual(self.row(text).count("run failed"), 6)

    def test_failed_run(self):
        self.place("pattern", "corners_pattern_failed", status=1, log="corners_pattern_failed.log")
        self.place("powerdown", "corners_powerdown")
        code, text = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("| not measured | not measured |", self.row(text))
        self.assertIn("row access_time, not measured: 1 of 1 runs gave no value", text)

    def test_missing_table_and_status(self):
        self.place("pattern", None, status=1)
        self.place("powerdown", "corners_powerdown", status=None)
        code, text = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("left no", text)
        self.assertIn("did not finish", text)
        self.assertNotIn("pass", self.row(text))

    def test_error_status(self):
        self.place("pattern", "corners_pattern", status=2)
        self.place("powerdown", "corners_powerdown")
        code, text = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("exit status 2", text)

    def test_other_corner(self):
        self.place("pattern", "corners_pattern", corner="ss_high_hot")
        self.place("powerdown", "corners_powerdown", corner="ss_high_hot")
        code, text = self.run_main("ss_high_hot")
        self.assertEqual(code, 1)
        self.assertIn("is from ss_low_hot", text)
        self.assertNotIn("pass", text)


class Access(unittest.TestCase):
    def test_access_time(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "spec").mkdir()
            shutil.copy(CASES / "corners_pattern.csv", Path(folder, "spec", "values.csv"))
            self.assertEqual(corners.access_time(folder, CORNER), (2.71828, "ns"))
            with self.assertRaises(corners.CornersError):
                corners.access_time(folder, "tt")


if __name__ == "__main__":
    unittest.main()
