"""The datasheet generator's tables, logs and checks, on small cases with known answers."""

import contextlib
import importlib.util
import io
import shutil
import struct
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from test_setup_hold import synthetic_log

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CONFIG = "tests/cases/datasheet_config.toml"
EXTRACTED = "* The cells of bench pattern\n* column_pair, extracted by Magic\n.subckt column_pair BL0\n.ends\n"
SCHEMATIC = "* The cells of bench offset\n* column_pair\n.subckt column_pair BL0\n.ends\n"


def place_run(folder, values="datasheet_values.csv"):
    """A signoff run folder with the rows case, a pattern bench on the extraction and an offset bench on the schematic."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "OPEN"}\n')
    shutil.copy(CASES / "datasheet_table.md", spec / "table.md")
    shutil.copy(CASES / values, spec / "values.csv")
    for corner in ("tt", "ss_cold"):
        (spec / "pattern" / corner).mkdir(parents=True)
        (spec / "pattern" / corner / "cells.spice").write_text(EXTRACTED)
    for index, offset in ((1, -18.5156), (2, -21.5844)):
        sample = spec / "offset" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "cells.spice").write_text(SCHEMATIC)
        (sample / "command.log").write_text(f"offset_mv = {offset}\nsae_edge_ps = 97.9\n")
    return datasheet.Run(folder, "the test run")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="datasheet_"))
        self.addCleanup(shutil.rmtree, self.folder)


class RowsTable(Folder):
    def setUp(self):
        super().setUp()
        self.run = place_run(self.folder / "run")
        self.config = datasheet.read_config(ROOT, CONFIG)
        self.values = datasheet.read_values(self.run.folder / "spec" / "values.csv")

    def table(self):
        lines, others, _ = datasheet.corner_lines(self.run, self.config, self.values)
        self.assertEqual(others, [])
        rows = datasheet.rows_table(lines, ["tt", "ss_cold"])
        return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in row.split("|")[1:-1]] for row in rows[2:])}

    def test_known_table(self):
        table = self.table()
        self.assertEqual(list(table), ["access_time", "split_CORNER", "read_power", "offset_mean_tt", "model_mean_tt"])
        self.assertEqual(table["access_time"], ["clock to data out", "ns", "at most 4", "extracted", "1.573", "4.2 (missed)"])
        self.assertEqual(table["split_CORNER"], ["smallest bitline split at SAE", "mV", "at least 0", "extracted", "198.9", "69.85"])
        self.assertEqual(table["read_power"][-2:], ["0.836", "n/a"])

    def test_limit_and_view_of_a_mean_of_samples(self):
        self.assertEqual(self.table()["offset_mean_tt"],
                         ["skewed offset mean, tt; negative, against the aged shift (mean of 2 samples)", "mV", "-80 to 0",
                          "schematic", "-20.05", "n/a"])

    def test_row_with_no_limit(self):
        self.assertEqual(self.table()["model_mean_tt"], ["model's skewed offset mean, tt", "mV", "none", "model", "-19.34", "n/a"])

    def test_configuration_matches_the_table(self):
        config, _ = datasheet.run_config(self.run, CONFIG)
        self.assertEqual(list(config.rows), list(self.config.rows))

    def test_configuration_with_another_limit_is_refused(self):
        table = self.run.folder / "spec" / "table.md"
        table.write_text(table.read_text().replace("| at most 1.2 |", "| at most 1.5 |"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "another configuration"):
            datasheet.run_config(self.run, CONFIG)

    def test_missing_value_at_a_corner(self):
        path = self.run.folder / "spec" / "values.csv"
        path.write_text(path.read_text().replace("access_time,ss_cold,4.2,ns,schematic\n", ""))
        with self.assertRaisesRegex(datasheet.DatasheetError, "row access_time has no value at ss_cold"):
            datasheet.corner_lines(self.run, self.config, datasheet.read_values(path))

    def test_row_of_a_bench_not_built(self):
        spec = self.run.folder / "spec"
        (spec / "values.csv").write_text((spec / "values.csv").read_text().replace("model_mean_tt,tt,-19.345,mV,schematic\n", ""))
        (spec / "table.md").write_text((spec / "table.md").read_text().replace(
            "| no limit | -19.345 | mV | tt | -19.345 | -19.345 | measured on the schematic (stretch) |", "| no limit |  | mV |  |  |  | not measured (stretch) |"))
        self.values = datasheet.read_values(spec / "values.csv")
        with self.assertRaisesRegex(datasheet.DatasheetError, "has no figure in .*table.md; the run did not measure it"):
            self.table()
        del self.config.benches["model"]
        self.assertEqual(self.table()["model_mean_tt"][-2:], ["not built", "n/a"])

    def test_samples_agree_with_their_row(self):
        found, _ = datasheet.checked_samples(self.run, self.values, "offset", "tt", "offset_mv", "offset_mean_tt")
        self.assertEqual(found, [-18.5156, -21.5844])
        shutil.rmtree(self.run.folder / "spec" / "offset" / "tt_sample_2")
        with self.assertRaisesRegex(datasheet.DatasheetError, "holds 1 samples at tt where row offset_mean_tt counts 2"):
            datasheet.checked_samples(self.run, self.values, "offset", "tt", "offset_mv", "offset_mean_tt")


class Logs(unittest.TestCase):
    def test_sample_log(self):
        found = datasheet.read_log(CASES / "datasheet_sample.log")
        self.assertEqual(found["offset_mv"], -18.5156)
        self.assertEqual(len(found), 4)

    def test_unparsed_line(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "line 2: not a 'name = number' line"):
            datasheet.read_log(CASES / "datasheet_sample_garbled.log")

    def test_garbled_values(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, r"line 5: '69\.8\.5' is not a number"):
            datasheet.read_values(CASES / "datasheet_values_garbled.csv")


class SkewRatio(Folder):
    def test_points_and_plot(self):
        curves, label = datasheet.read_skew_points(CASES / "datasheet_model_parameters.toml")
        self.assertTrue(label.endswith("which does not record the netlist that its bench ran"), label)
        self.assertEqual([curve.corner for curve in curves], ["tt", "ss_cold"])
        self.assertEqual(curves[0].points, [(0, 0.0, 0.2), (1, 0.006, -4.5), (3, 0.02, -20.0)])
        image = datasheet.skew_plot(curves)
        self.assertEqual(image[:8], b"\x89PNG\r\n\x1a\n")
        self.assertEqual(struct.unpack(">II", image[16:24]), datasheet.PIXELS)
        self.assertLess(len(image), 60000)

    def test_file_of_make_model_parameters(self):
        # the head that python3 -m wursense.model_bench collect writes
        path = self.folder / "model_parameters.toml"
        path.write_text("# Generated by make model-parameters (python3 -m wursense.model_bench collect) from one run of the\n"
                        "# model bench at commit 1234abc, corners tt, ss_cold. Do not edit; run it again.\n\n"
                        + (CASES / "datasheet_model_parameters.toml").read_text())
        _, label = datasheet.read_skew_points(path)
        self.assertTrue(label.startswith("the model bench at commit 1234abc, which `make model-parameters` ran on the "
                                         "extracted column pairs"), label)

    def test_file_without_records(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, r"corner tt has no \[corner\.tt\.record\] table"):
            datasheet.read_skew_points(CASES / "model_parameters.toml")


class Crossings(Folder):
    def place(self, corner, access, current, status=0):
        for bench, row, value, unit in (("pattern", "access_time", access, "ns"), ("powerdown", "powerdown_current", current, "uA")):
            spec = self.folder / corner / bench / "spec"
            spec.mkdir(parents=True)
            (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n")
            (spec / "values.csv").write_text(f"row,where,value,unit,netlist\n{row},{corner},{value},{unit},schematic\n")
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "cells.spice").write_text(EXTRACTED)
            (self.folder / corner / f"{bench}.status").write_text(f"{status}\n")

    def test_crossings_in_the_order_of_their_configuration(self):
        self.place("ff_low_cold", 1.555, 1.189)
        self.place("ss_cold", 2.509, 1.226)
        self.place("ss_low_hot", 2.372, 1.758)
        points, label, seen = datasheet.crossing_points(self.folder, ["tt", "ss_cold"])
        self.assertEqual(points, [("ss_low_hot", 2.372, 1.758), ("ff_low_cold", 1.555, 1.189)])
        self.assertIn("make corners run", label)
        self.assertEqual(seen, "extracted")
        image = datasheet.corners_plot([("tt", False, 1.5, 1.5)] + [(name, True, access, current) for name, access, current in points],
                                       (4.0, 30.0))
        self.assertEqual(struct.unpack(">II", image[16:24]), datasheet.PIXELS)

    def test_failed_corner(self):
        self.place("ss_low_hot", 2.372, 1.758, status=3)
        with self.assertRaisesRegex(datasheet.DatasheetError, "ss_low_hot: signoff sim ended with exit status 3"):
            datasheet.crossing_points(self.folder, ["tt"])


class InputTiming(Folder):
    THRESHOLDS = {("A", "setup"): 40, ("A", "hold"): 30, ("D", "setup"): 12, ("D", "hold"): 33,
                  ("EN", "setup"): 21, ("EN", "hold"): 31, ("WE", "setup"): 25, ("WE", "hold"): 35,
                  ("PD", "setup"): 18, ("PD", "hold"): 29}
    FLOPS = {"ss_cold": 0.54, "tt": 0.27, "ff_hot": 0.17}
    SIMULATED = {"ss_cold": 0.41, "tt": 0.2, "ff_hot": 0.12, "fs_cold": 0.11}

    def place(self, corner, thresholds, cpu=True, flop=True, run=None):
        root = run or self.folder
        folder = root / corner / "spec" / "timing" / corner
        folder.mkdir(parents=True)
        (folder / "steps.log").write_text(synthetic_log(thresholds, corner))
        if cpu:
            (folder / "cpu_seconds.txt").write_text("600.0\n")
        if flop:
            log = root / "flop" / corner / "spec" / "flop" / corner
            log.mkdir(parents=True)
            (log / "run.log").write_text(f"Circuit: * clock-to-Q\nclock_to_q_rise_ns = 0.3\n"
                                         f"clock_to_q_ns = {self.SIMULATED[corner]}\n")

    def flop(self, corner):
        return self.FLOPS[corner], f"{corner}.lib"

    def test_table_worst_and_margins_in_corner_order(self):
        slow = {**self.THRESHOLDS, ("WE", "hold"): 50}
        self.place("tt", self.THRESHOLDS)
        self.place("ss_cold", slow)
        self.place("fs_cold", self.THRESHOLDS)
        self.place("ff_hot", self.THRESHOLDS)
        with mock.patch.object(datasheet.liberty, "flop_clock_to_q", self.flop):
            timing = datasheet.timing_run(self.folder, ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(timing.lines[0], "| Input | tt | ss_cold | ff_hot | fs_cold |")
        self.assertFalse(any("CPU minutes" in line for line in timing.lines))
        low = datasheet.setup_hold.LOW_NS
        hold = low["WE", "hold"] + 50 * 0.02 + 0.03
        value, name, corner = timing.worst("hold")
        self.assertAlmostEqual(value, hold, places=6)
        self.assertEqual((name, corner), ("WE", "ss_cold"))
        tt_hold = low["WE", "hold"] + 35 * 0.02 + 0.03
        margins = datasheet.margin_lines(timing)
        self.assertIn(f"| tt | {tt_hold:.3f} | 0.200 | {0.2 - tt_hold:.3f} | 0.270 (tt.lib) |", margins)
        self.assertIn(f"| ss_cold | {hold:.3f} | 0.410 | {0.41 - hold:.3f} | 0.540 (ss_cold.lib) |", margins)
        self.assertIn(f"| fs_cold | {tt_hold:.3f} | 0.110 | {0.11 - tt_hold:.3f} | no Liberty taken |", margins)

    def test_corners_from_two_runs_are_named_with_their_runs(self):
        first, second = self.folder / "first", self.folder / "second"
        self.place("tt", self.THRESHOLDS, run=first)
        self.place("ss_cold", self.THRESHOLDS, run=first)
        self.place("ff_hot", {**self.THRESHOLDS, ("A", "hold"): 44}, run=second)
        with mock.patch.object(datasheet.liberty, "flop_clock_to_q", self.flop):
            timing = datasheet.timing_run([first, second], ["tt", "ss_cold", "ff_hot"])
        self.assertEqual(timing.lines[0], "| Input | tt | ss_cold | ff_hot |")
        self.assertRegex(timing.label, r"^the make timing run in .*first.* \(tt, ss_cold\) and "
                                       r"the make timing run in .*second.* \(ff_hot\)$")
        self.assertEqual(timing.worst("hold")[1:], ("A", "ff_hot"))
        self.assertIn("| ff_hot |", "\n".join(datasheet.margin_lines(timing)))

    def test_a_corner_in_two_runs_fails(self):
        first, second = self.folder / "first", self.folder / "second"
        self.place("tt", self.THRESHOLDS, run=first)
        self.place("tt", self.THRESHOLDS, run=second)
        with self.assertRaisesRegex(datasheet.DatasheetError, "tt is in both"):
            datasheet.timing_run([first, second], ["tt"])

    def test_a_corner_without_its_flop_run_fails(self):
        self.place("tt", self.THRESHOLDS, flop=False)
        with mock.patch.object(datasheet.liberty, "flop_clock_to_q", self.flop), \
                self.assertRaisesRegex(datasheet.DatasheetError, "tt: cannot read the flop bench's"):
            datasheet.timing_run(self.folder, ["tt"])

    def test_a_corner_without_its_cpu_record_fails(self):
        self.place("tt", self.THRESHOLDS, cpu=False)
        with self.assertRaisesRegex(datasheet.DatasheetError, "timing run: .*cpu_seconds.txt"):
            datasheet.timing_run(self.folder, ["tt"])

    def test_empty_folder_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "holds no CORNER/spec/timing/CORNER/steps.log"):
            datasheet.timing_run(self.folder, ["tt"])


class CommandLine(Folder):
    def run_main(self, *arguments):
        output = io.StringIO()
        out = self.folder / "out"
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            code = datasheet.main(["datasheet.py", *arguments, "--out", str(out / "datasheet.md"),
                                   "--images", str(out / "img")])
        return code, output.getvalue(), out

    def test_missing_run_folder(self):
        code, text, out = self.run_main("--macro", str(self.folder / "nothing"), "--core", str(self.folder / "nothing"))
        self.assertEqual(code, 1)
        self.assertIn(f"no MACRO run folder {self.folder / 'nothing'} (signoff run signoff/sram16x16.toml or make test "
                      "leaves it); nothing written", text)
        self.assertFalse(out.exists())

    def test_garbled_values(self):
        place_run(self.folder / "macro", values="datasheet_values_garbled.csv")
        place_run(self.folder / "core")
        code, text, out = self.run_main("--macro", str(self.folder / "macro"), "--core", str(self.folder / "core"))
        self.assertEqual(code, 1)
        self.assertIn("values.csv, line 5: '69.8.5' is not a number; nothing written", text)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
