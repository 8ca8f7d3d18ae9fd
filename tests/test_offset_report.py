"""Offset report: chi-square quantiles, the sigma interval, and the tables from known values.csv files."""

import contextlib
import io
import unittest
from pathlib import Path

from wursense import offset_report
from wursense.offset_report import ReportError, chi_square_quantile, gather, mc_table, sigma_interval

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_cold"]
KNOWN = [CASES / name for name in ("offset_skewed_tt.csv", "offset_balanced_tt.csv",
                                   "offset_skewed_ss_cold.csv", "offset_balanced_ss_cold.csv")]


def run_main(*arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        code = offset_report.main(["offset_report", *map(str, arguments)])
    return code, output.getvalue()


class ChiSquare(unittest.TestCase):
    def test_table_values(self):
        for probability, degrees, expected in [(0.05, 39, 25.695), (0.95, 39, 54.572), (0.05, 1, 0.003932),
                                               (0.95, 1, 3.841), (0.025, 10, 3.247), (0.975, 10, 20.483),
                                               (0.05, 199, 167.361), (0.95, 199, 232.912)]:
            with self.subTest(probability=probability, degrees=degrees):
                self.assertAlmostEqual(chi_square_quantile(probability, degrees), expected, delta=5e-4 * expected)

    def test_interval(self):
        low, high = sigma_interval(5.6, 40)
        self.assertAlmostEqual(low, 5.6 * (39 / 54.572) ** 0.5, places=3)
        self.assertAlmostEqual(high, 5.6 * (39 / 25.695) ** 0.5, places=3)
        narrow = sigma_interval(5.6, 200)
        self.assertTrue(low < narrow[0] < 5.6 < narrow[1] < high)

    def test_out_of_range(self):
        for probability, degrees in [(0, 39), (1, 39), (0.5, 0)]:
            with self.assertRaises(ValueError):
                chi_square_quantile(probability, degrees)


class Report(unittest.TestCase):
    def test_known_values(self):
        lines = mc_table(gather(KNOWN), CORNERS)
        self.assertEqual(lines[2:], [
            "| skewed | tt | 200 | -27.26 | 5.60 | 5.18 to 6.11 | 61.4 |",
            "| skewed | ss_cold | 200 | -20.57 | 5.22 | 4.82 to 5.69 | 52.4 |",
            "| balanced | tt | 200 | 0.30 | 5.68 | 5.25 to 6.19 | 35.0 |",
            "| balanced | ss_cold | 200 | -1.25 | 5.30 | 4.90 to 5.78 | 33.6 |",
        ])

    def test_either_order(self):
        forward = run_main("mc", "--corners", "tt ss_cold", *KNOWN)
        backward = run_main("mc", "--corners", "tt ss_cold", *reversed(KNOWN))
        self.assertEqual(forward[0], 0, forward[1])
        self.assertEqual(forward, backward)

    def test_corner_from_where(self):
        gathered = gather([CASES / "offset_mixed.csv"])
        self.assertEqual(set(gathered), {("skewed", "tt"), ("skewed", "ss_cold")})
        self.assertEqual(gathered["skewed", "ss_cold"], (-20.5702, 5.21987, 200))

    def test_missing_corner(self):
        code, text = run_main("mc", "--corners", "tt ss_cold ff_hot", *KNOWN)
        self.assertEqual(code, 1)
        self.assertIn("no figures of the skewed amplifier at ff_hot, the balanced amplifier at ff_hot", text)

    def test_missing_file(self):
        code, text = run_main("mc", "--corners", "tt", KNOWN[0], CASES / "offset_no_such_file.csv")
        self.assertEqual(code, 1)
        self.assertIn("cannot read", text)

    def test_garbled_file(self):
        code, text = run_main("mc", "--corners", "tt", CASES / "offset_garbled.csv", KNOWN[1])
        self.assertEqual(code, 1)
        self.assertIn("'about 5.6' is not a number", text)

    def test_not_offset_values(self):
        with self.assertRaises(ReportError):
            gather([CASES / "corners_pattern.csv"])

    def test_twice(self):
        with self.assertRaisesRegex(ReportError, "both give the skewed amplifier at tt"):
            gather([KNOWN[0], KNOWN[0]])

    def test_aged(self):
        code, text = run_main("aged", CASES / "offset_aged.csv")
        self.assertEqual(code, 0, text)
        self.assertIn("aged skewed at tt, 40 samples: mean 2.70 mV, sigma 5.65 mV, spec 37.17 mV", text)
        self.assertIn("aged improvement: 42.9 %", text)


if __name__ == "__main__":
    unittest.main()
