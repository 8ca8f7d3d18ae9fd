"""Mismatch draw by device size: names, the log and values read back, the configuration, and one ngspice run."""

import os
import tempfile
import unittest
from pathlib import Path

from wursense import draw
from wursense.draw import DrawError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = [("n", 2.0, 0.3), ("p", 1.0, 0.15)]
KIT_INCLUDES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "corners/tt.spice",
]


class NameTest(unittest.TestCase):

    def test_figures(self):
        self.assertEqual(draw.figure("n", 2.0, 0.3), "draw_n_w2_l0p3_mv")
        self.assertEqual(draw.figure("p", 0.42, 0.15), "draw_p_w0p42_l0p15_mv")
        self.assertEqual(draw.delvto_name("n", 2.0, 0.3), "@m.xn_w2_l0p3.msky130_fd_pr__nfet_01v8[delvto]")

    def test_pelgrom_and_kit_expression(self):
        self.assertAlmostEqual(draw.pelgrom_mv("n", 2.0, 0.3), 4.3326, places=4)
        self.assertAlmostEqual(draw.pelgrom_mv("p", 1.2, 0.3), 9.76, places=4)
        # the nfet's w and l factors come to 1.432 at 2 um by 0.3 um; the pfet has none
        self.assertAlmostEqual(draw.expected_mv("n", 2.0, 0.3), 6.2035, places=4)
        self.assertAlmostEqual(draw.expected_mv("p", 1.2, 0.3), 9.76, places=4)

    def test_cell_sizes(self):
        sizes = draw.cell_sizes([CASES / "sensitivity_column_pair.spice"])
        self.assertEqual(sizes, {("p", 0.84, 0.15), ("p", 0.42, 0.15), ("n", 1.0, 0.15), ("p", 1.0, 0.15),
                                 ("p", 1.2, 0.3), ("n", 2.0, 0.3), ("n", 4.0, 0.15), ("n", 0.42, 0.15)})

    def test_configuration_is_current(self):
        # rows for every size that the bench prints, so run `python3 -m wursense.draw config` after a resize
        self.assertEqual((ROOT / "characterise" / "draw.toml").read_text(), draw.config())


class LogTest(unittest.TestCase):

    def read(self, name):
        return draw.read_draws((CASES / name).read_text(), SIZES)

    def test_log(self):
        self.assertEqual(self.read("draw_good.log"), {("n", 2.0, 0.3): -4.25e-3, ("p", 1.0, 0.15): 1.2e-2})

    def test_garbled_number(self):
        with self.assertRaisesRegex(DrawError, "line 2 is not understood"):
            self.read("draw_garbled.log")

    def test_missing_size(self):
        with self.assertRaisesRegex(DrawError, "no value of @m.xp_w1_l0p15"):
            self.read("draw_short.log")

    def test_empty(self):
        with self.assertRaisesRegex(DrawError, "title line"):
            draw.read_draws("", SIZES)


class ValuesTest(unittest.TestCase):

    def read(self, name):
        return draw.read_values((CASES / name).read_text())

    def test_values(self):
        values = self.read("draw_values.csv")
        self.assertEqual(values["draw_n_w2_l0p3"], (6.0, 40))

    def test_garbled(self):
        with self.assertRaisesRegex(DrawError, "cannot be read"):
            self.read("draw_values_garbled.csv")

    def test_not_a_sigma(self):
        with self.assertRaisesRegex(DrawError, "not a sigma"):
            self.read("draw_values_mean.csv")

    def test_empty(self):
        with self.assertRaisesRegex(DrawError, "no row"):
            draw.read_values("row,where,value,unit,netlist\n")

    def test_table_needs_every_size(self):
        with self.assertRaisesRegex(DrawError, "have no row"):
            draw.table(self.read("draw_values.csv"))


class SimulationTest(unittest.TestCase):

    def environment(self, folder, mismatch):
        root = os.environ.get("PDK_ROOT")
        if not root or not Path(root, "sky130A").is_dir():
            raise AssertionError("PDK_ROOT does not hold sky130A, so the simulation cannot run")
        combined = Path(root) / "sky130A" / "libs.tech" / "combined"
        header = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                  ".param process_mc_factor=1", ".param mismatch_factor=1"]
        header += [f".include {combined / name}" for name in KIT_INCLUDES]
        header += [".option seed=1", ".temp 27", ".param vdd=1.8"]
        (Path(folder) / "header.spice").write_text("\n".join(header) + "\n")
        return {"SIGNOFF_HEADER": str(Path(folder) / "header.spice"), "SIGNOFF_DIR": str(Path(folder) / "run")}

    def test_nominal_and_drawn(self):
        with tempfile.TemporaryDirectory(prefix="wursense_draw_") as folder:
            nominal = draw.measure(self.environment(folder, mismatch=False))
            drawn = draw.measure(self.environment(folder, mismatch=True))
        names = [draw.figure(*size) for size in draw.all_sizes()]
        self.assertEqual(list(nominal), names)
        self.assertEqual(list(drawn), names)
        self.assertTrue(all(value == 0 for value in nominal.values()), nominal)
        self.assertTrue(all(value != 0 for value in drawn.values()), drawn)
        self.assertEqual(len(set(drawn.values())), len(names))


if __name__ == "__main__":
    unittest.main()
