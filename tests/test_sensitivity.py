"""Offset sensitivity: the device groups, the log, and the share of each group in the offset variance."""

import contextlib
import io
import math
import tomllib
import unittest
from dataclasses import replace
from pathlib import Path

from wursense import draw, netlist, offset, sensitivity
from wursense.draw import DrawError
from wursense.sensitivity import SensitivityError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read_case(name):
    return sensitivity.parse_log((CASES / name).read_text())


def draws():
    return sensitivity.measured_sigma(draw.read_values((CASES / "draw_values.csv").read_text()))


def run_main(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = sensitivity.main(argv)
    return code, out.getvalue(), err.getvalue()


class GroupTest(unittest.TestCase):

    def groups(self, *files):
        library = {}
        for name in files:
            library.update(netlist.read_subcircuits((CASES / name).read_text(), name))
        return sensitivity.find_groups(offset.Slice("skew", "column_pair", library))

    def test_groups_of_column_0(self):
        groups = {group.name: group for group in self.groups("sensitivity_column_pair.spice")}
        fingers = {name: len(group.devices) for name, group in groups.items()}
        self.assertEqual(fingers, {
            "mdown_saout": 2, "mdown_saoutb": 2, "mup_saout": 2, "mup_saoutb": 2,
            "pass_saout": 1, "pass_saoutb": 1, "tail": 1, "skew_saout": 3,
            "inverter_out_n": 1, "inverter_out_p": 1, "inverter_outb_n": 1, "inverter_outb_p": 1})
        for group in groups.values():
            self.assertTrue(all(device.path[0] == "xsa0" for device in group.devices), group.name)
        self.assertEqual(groups["mdown_saout"].size(), ("n", 2.0, 0.3))
        self.assertEqual(groups["inverter_out_p"].size(), ("p", 0.84, 0.15))

    def test_device_in_no_group(self):
        with self.assertRaisesRegex(SensitivityError, "xmkeep is on a latch node and in no group"):
            self.groups("sensitivity_column_pair_stray.spice")


class ConfigurationTest(unittest.TestCase):

    def test_cells_of_the_offset_bench(self):
        def cells(path, bench):
            with open(ROOT / path, "rb") as handle:
                return next(item["cell"] for item in tomllib.load(handle)["bench"] if item["name"] == bench)
        self.assertEqual(cells("characterise/sensitivity.toml", "sensitivity"),
                         cells("signoff/sram16x16.toml", "offset"))


class LogTest(unittest.TestCase):

    def test_round_trip(self):
        log = read_case("sensitivity_known.log")
        self.assertEqual(sensitivity.parse_log(sensitivity.format_log(log)), log)

    def test_garbled_number(self):
        with self.assertRaisesRegex(SensitivityError, "line 3 is not understood"):
            read_case("sensitivity_garbled.log")

    def test_truncated(self):
        with self.assertRaisesRegex(SensitivityError, "ends before its end line"):
            read_case("sensitivity_truncated.log")

    def test_empty(self):
        with self.assertRaisesRegex(SensitivityError, "empty"):
            sensitivity.parse_log("")

    def test_missing_log_fails_the_report(self):
        code, out, err = run_main(["report", str(CASES / "sensitivity_missing.log"), str(CASES / "draw_values.csv")])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("sensitivity_missing.log", err)

    def test_garbled_draw_values_fail_the_report(self):
        code, out, err = run_main(["report", str(CASES / "sensitivity_known.log"),
                                   str(CASES / "draw_values_garbled.csv")])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("cannot be read", err)


class ShareTest(unittest.TestCase):

    def test_known_answer(self):
        # Mdown: sensitivity 1, two fingers of 6 mV, 18 mV2 a side. Pass gate: 0.05 of 20 mV, 1 mV2.
        log = read_case("sensitivity_known.log")
        items = {item.record.name: item for item in sensitivity.shares(log, draws())}
        self.assertAlmostEqual(items["mdown_saout"].sensitivity, -1.0)
        self.assertAlmostEqual(items["mdown_saoutb"].sensitivity, 1.0)
        self.assertAlmostEqual(items["pass_saout"].sensitivity, -0.05)
        self.assertAlmostEqual(items["mdown_saout"].variance, 18.0)
        self.assertAlmostEqual(items["pass_saout"].variance, 1.0)
        self.assertAlmostEqual(sensitivity.predicted_sigma(items.values()), math.sqrt(37.0))

    def test_report_figures(self):
        code, out, err = run_main(["report", str(CASES / "sensitivity_known.log"), str(CASES / "draw_values.csv"),
                                   "--offset-sigma", "5.0"])
        self.assertEqual(code, 0, err)
        self.assertIn("predicted sigma 6.08 mV", out)
        self.assertIn("predicted over measured 1.217", out)
        self.assertIn("largest share: Mdown (mdown_saout, mdown_saoutb), 97.3 %", out)
        self.assertIn("| 4/0.5 | 2.80 | 2.97 |", out)

    def test_missing_draw_row(self):
        log = read_case("sensitivity_known.log")
        log.records[2] = replace(log.records[2], width=2.0)
        with self.assertRaisesRegex(SensitivityError, "no row draw_p_w2_l0p15"):
            sensitivity.shares(log, draws())

    def test_largest_in_both_orders(self):
        for name, largest in (("sensitivity_known.log", "mdown"), ("sensitivity_pass_largest.log", "pass")):
            log = read_case(name)
            for records in (log.records, log.records[::-1]):
                items = sensitivity.shares(replace(log, records=records), draws())
                self.assertEqual(sensitivity.largest_device(items), largest, name)

    def test_tie_for_largest(self):
        log = read_case("sensitivity_known.log")
        tied = replace(log, records=[record for record in log.records if record.name.startswith("mdown")])
        tied.records[0] = replace(tied.records[0], name="pass_saout")
        with self.assertRaisesRegex(SensitivityError, "same largest share"):
            sensitivity.largest_device(sensitivity.shares(tied, lambda *size: 6.0))


if __name__ == "__main__":
    unittest.main()
