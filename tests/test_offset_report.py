"""Offset report: chi-square quantiles, the sigma interval, and the tables from known values.csv files."""

import contextlib
import io
import unittest
from pathlib import Path

from wursense import offset_report
from wursense.offset_report import Figures, ReportError, chi_square_quantile, gather, mc_table, sigma_interval

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_cold"]
# amplifier 0 alone, as the locked rows give it
AMPLIFIER_0 = [CASES / name for name in ("offset_skewed_tt.csv", "offset_balanced_tt.csv",
                                         "offset_skewed_ss_cold.csv", "offset_balanced_ss_cold.csv")]
# the same figures of amplifier 0, with amplifier 1 and the undecided shares from the rows of offset_rows.toml
KNOWN = [CASES / name for name in ("offset_mc_skewed_tt.csv", "offset_mc_balanced_tt.csv",
                                   "offset_mc_skewed_ss_cold.csv", "offset_mc_balanced_ss_cold.csv")]
ROWS = CASES / "offset_rows.toml"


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
        lines = mc_table(gather(KNOWN, ROWS, undecided=True), CORNERS)
        self.assertEqual(lines[2:], [
            "| skewed | 0 | tt | 200 | -27.26 | 5.60 | 5.18 to 6.11 | 61.4 | 0 |",
            "| skewed | 0 | ss_cold | 200 | -20.57 | 5.22 | 4.82 to 5.69 | 52.4 | 2 |",
            "| skewed | 1 | tt | 200 | -26.83 | 5.42 | 5.01 to 5.91 | 59.9 | 1 |",
            "| skewed | 1 | ss_cold | 200 | -21.03 | 5.34 | 4.94 to 5.83 | 53.6 | 0 |",
            "| balanced | 0 | tt | 200 | 0.30 | 5.68 | 5.25 to 6.19 | 35.0 | 0 |",
            "| balanced | 0 | ss_cold | 200 | -1.25 | 5.30 | 4.90 to 5.78 | 33.6 | 1 |",
            "| balanced | 1 | tt | 200 | -0.41 | 5.52 | 5.11 to 6.02 | 34.1 | 0 |",
            "| balanced | 1 | ss_cold | 200 | 0.65 | 5.13 | 4.74 to 5.59 | 31.9 | 3 |",
        ])

    def test_either_order(self):
        forward = run_main("--config", ROWS, "mc", "--corners", "tt ss_cold", *KNOWN)
        backward = run_main("--config", ROWS, "mc", "--corners", "tt ss_cold", *reversed(KNOWN))
        self.assertEqual(forward[0], 0, forward[1])
        self.assertEqual(forward, backward)

    def test_corner_from_where(self):
        gathered = gather([CASES / "offset_mixed.csv"])
        self.assertEqual(set(gathered), {(("skewed", 0), "tt"), (("skewed", 0), "ss_cold")})
        self.assertEqual(gathered[("skewed", 0), "ss_cold"], Figures(-20.5702, 5.21987, 200))

    def test_missing_corner(self):
        code, text = run_main("--config", ROWS, "mc", "--corners", "tt ss_cold ff_hot", *KNOWN)
        self.assertEqual(code, 1)
        self.assertIn("no figures of the skewed amplifier 0 at ff_hot, the skewed amplifier 1 at ff_hot, "
                      "the balanced amplifier 0 at ff_hot, the balanced amplifier 1 at ff_hot", text)

    def test_amplifier_0_alone(self):
        code, text = run_main("mc", "--corners", "tt ss_cold", *AMPLIFIER_0)
        self.assertEqual(code, 1)
        self.assertIn("lacks the undecided count of the skewed amplifier 0 at tt", text)
        with self.assertRaisesRegex(ReportError, "no figures of the skewed amplifier 1 at tt, the skewed amplifier 1 "
                                                 "at ss_cold"):
            mc_table(gather(AMPLIFIER_0), CORNERS)

    def test_undecided_rows_missing(self):
        code, text = run_main("--config", ROWS, "mc", "--corners", "tt ss_cold", *KNOWN[:3],
                              CASES / "offset_mc_no_undecided.csv")
        self.assertEqual(code, 1)
        self.assertIn("lacks the undecided count of the balanced amplifier 0 at ss_cold", text)

    def test_undecided_share_of_no_whole_count(self):
        with self.assertRaisesRegex(ReportError, "0.0137 is no whole count of 200 samples"):
            gather([CASES / "offset_mc_undecided_garbled.csv"], ROWS, undecided=True)

    def test_undecided_share_of_other_samples(self):
        with self.assertRaisesRegex(ReportError, "balanced amplifier 1 at ss_cold have 40 and 200 samples"):
            gather([CASES / "offset_mc_undecided_samples.csv"], ROWS, undecided=True)

    def test_missing_file(self):
        code, text = run_main("--config", ROWS, "mc", "--corners", "tt", KNOWN[0], CASES / "offset_no_such_file.csv")
        self.assertEqual(code, 1)
        self.assertIn("cannot read", text)

    def test_garbled_file(self):
        code, text = run_main("mc", "--corners", "tt", CASES / "offset_garbled.csv", AMPLIFIER_0[1])
        self.assertEqual(code, 1)
        self.assertIn("'about 5.6' is not a number", text)

    def test_not_offset_values(self):
        with self.assertRaises(ReportError):
            gather([CASES / "corners_pattern.csv"])

    def test_twice(self):
        with self.assertRaisesRegex(ReportError, "both give the skewed amplifier 0 at tt"):
            gather([AMPLIFIER_0[0], AMPLIFIER_0[0]])

    def test_aged(self):
        code, text = run_main("--config", ROWS, "aged", CASES / "offset_aged_amplifiers.csv")
        self.assertEqual(code, 0, text)
        self.assertIn("aged skewed amplifier 0 at tt, 40 samples: mean 2.70 mV, sigma 5.65 mV, spec 37.17 mV", text)
        self.assertIn("aged balanced amplifier 1 at tt, 40 samples: mean 31.21 mV, sigma 5.66 mV, spec 65.74 mV",
                      text)
        self.assertIn("aged improvement, amplifier 0: 42.9 %", text)
        self.assertIn("aged improvement, amplifier 1: 42.3 %", text)

    def test_aged_amplifier_0_alone(self):
        code, text = run_main("aged", CASES / "offset_aged.csv")
        self.assertEqual(code, 1)
        self.assertIn("needs both amplifiers of both aged cells", text)


if __name__ == "__main__":
    unittest.main()
