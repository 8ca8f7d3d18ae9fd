"""Aging of the skewed and balanced amplifiers: twins, fingers and delvto read back."""

import tempfile
import unittest
from pathlib import Path

from wursense import netlist, offset
from wursense.offset import OffsetError

from test_offset import CASES, ROOT, bench_environment

CELL_FILES = ["precharge", "write_driver", "sense_amp", "sense_amp_balanced", "column_pair_balanced"]


def library(*extra):
    paths = [ROOT / "cells" / f"{name}.spice" for name in CELL_FILES] + list(extra)
    return netlist.read_files(paths)


class NetlistTest(unittest.TestCase):

    def test_values(self):
        self.assertAlmostEqual(netlist.parse_value("650000u"), 0.65)
        self.assertAlmostEqual(netlist.parse_value("1e+06u"), 1.0)
        self.assertAlmostEqual(netlist.parse_value("20k"), 20e3)
        self.assertAlmostEqual(netlist.parse_value("1meg"), 1e6)
        self.assertIsNone(netlist.parse_value("{w*2}"))

    def test_twins_of_a_flat_column_pair(self):
        cells = library(CASES / "column_pair_flat.spice")
        bench = offset.plan(cells, offset.AGED, offset.aging_shifts("skew") + offset.aging_shifts("bal"),
                            copy_draw=True)
        skewed, balanced = bench.slices
        self.assertEqual(len(bench.twins), len(balanced.devices))
        self.assertEqual(len(skewed.devices) - len(bench.twins), 6)
        for _, _, source, target in bench.twins:
            self.assertEqual((source.ref, source.gate, source.channel(), source.bulk),
                             (target.ref, target.gate, target.channel(), target.bulk))

        # every aged finger of the flat slice, both amplifiers, found by its nets whichever way drain and
        # source lie: Mdown on SAOUTB and Mup on SAOUT, two fingers each
        flat_targets = [device for item, device, _ in bench.targets if item is skewed]
        self.assertEqual(len(flat_targets), 8)
        for column in "01":
            saout, saoutb = f"XSA{column}_SAOUT", f"XSA{column}_SAOUTB"
            own = [device for device in flat_targets if {saout, saoutb} & set(device.channel())]
            self.assertEqual(sorted((device.polarity, device.gate) for device in own),
                             [("n", saout), ("n", saout), ("p", saoutb), ("p", saoutb)], column)
            self.assertTrue(all(saoutb in device.channel() for device in own if device.polarity == "n"))
            self.assertTrue(all(saout in device.channel() for device in own if device.polarity == "p"))
        self.assertTrue(any(device.drain not in ("XSA0_SAOUT", "XSA0_SAOUTB", "XSA1_SAOUT", "XSA1_SAOUTB")
                            for device in flat_targets))
        self.assertEqual(skewed.nets, {"SAOUT": "XSA0_SAOUT", "SAOUTB": "XSA0_SAOUTB"})
        self.assertEqual(skewed.amplifiers[1], {"SAOUT": "XSA1_SAOUT", "SAOUTB": "XSA1_SAOUTB"})
        self.assertEqual(skewed.delvto(skewed.latch).split(".")[1:3], ["xskew", skewed.latch.path[0]])
        self.assertIn("XSA1_SAOUTB", skewed.latches[1].channel())

    def test_resized_device_has_no_twin(self):
        cells = library(ROOT / "cells" / "column_pair.spice")
        device = cells["sense_amp_balanced"].instances[6]
        device.params["w"] = "2.1"
        with self.assertRaisesRegex(OffsetError, "has no twin"):
            offset.plan(cells, offset.AGED, copy_draw=True)

    def test_finger_count(self):
        cells = library(ROOT / "cells" / "column_pair.spice")
        for column in (0, 1):
            shifts = [offset.Shift("skew", "n", "SAOUTB", "SAOUT", offset.AGING_V, fingers=3, column=column)]
            with self.subTest(column=column):
                with self.assertRaisesRegex(OffsetError, f"XSA{column}.SAOUTB.*3 were expected"):
                    offset.plan(cells, offset.SKEWED, shifts)


class AgingRunTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="wursense_aging_")
        cls.env = bench_environment(cls.folder.name, seed=3, mismatch=True)
        cls.figures = offset.measure_aged(cls.env)
        cls.log = offset.read_log(Path(cls.env["SIGNOFF_DIR"]) / offset.DELVTO_LOG)
        cls.sections = offset.parse_delvto_log(cls.log)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_draw_is_random(self):
        draws = set(self.sections["draw"].values())
        self.assertGreater(len(draws), len(self.sections["draw"]) // 2)

    def test_twins_equal_before_aging(self):
        copied = self.sections["copied"]
        self.assertTrue(any(self.sections["draw"][name] != value for name, value in copied.items()))
        for name, value in copied.items():
            self.assertEqual(value, self.sections["draw"][name.replace("xbal", "xskew")], name)

        unaged = self.sections["unshifted"]
        balanced = [name for name in unaged if ".xbal." in name]
        self.assertEqual(len(balanced), 8)
        for name in balanced:
            self.assertEqual(unaged[name], unaged[name.replace("xbal", "xskew")], name)

    def test_fingers_aged_by_30_mv(self):
        unaged, aged = self.sections["unshifted"], self.sections["shifted"]
        self.assertEqual(set(unaged), set(aged))
        self.assertEqual(len(aged), 16)
        for cell in ("xskew", "xbal"):
            for amplifier in ("xsa0", "xsa1"):
                nfets = [name for name in aged if f".{cell}.{amplifier}.xmdnb" in name]
                pfets = [name for name in aged if f".{cell}.{amplifier}.xmup" in name and "xmupb" not in name]
                self.assertEqual((len(nfets), len(pfets)), (2, 2), (cell, amplifier))
                for name in nfets:
                    self.assertAlmostEqual(aged[name] - unaged[name], 0.030, delta=1e-9)
                for name in pfets:
                    self.assertAlmostEqual(aged[name] - unaged[name], -0.030, delta=1e-9)

    def test_checker_catches_a_short_shift(self):
        cells, _, _ = offset.read_library(self.env["SIGNOFF_NETLIST"], [cell for _, cell in offset.AGED])
        bench = offset.plan(cells, offset.AGED, offset.aging_shifts("skew") + offset.aging_shifts("bal"),
                            copy_draw=True)
        offset.check_delvto(self.log, bench.twins, bench.targets)

        # the last print of a finger is its aged value; make it 1 mV short
        for amplifier in ("xsa0", "xsa1"):
            name = next(name for name in self.sections["shifted"] if f".xbal.{amplifier}." in name)
            start = self.log.rindex(name)
            end = self.log.find("\n", start)
            end = len(self.log) if end < 0 else end
            short = self.log[:start] + f"{name} = {self.sections['shifted'][name] - 0.001!r}" + self.log[end:]
            with self.subTest(amplifier=amplifier), self.assertRaisesRegex(OffsetError, "not by"):
                offset.check_delvto(short, bench.twins, bench.targets)

    def test_offsets(self):
        # one draw for both cells, so each amplifier differs from its twin by the built-in skew alone
        self.assertEqual(set(self.figures), {"skewed_mv", "balanced_mv", "skewed1_mv", "balanced1_mv",
                                             "sae_edge_ps", "saiso_lag_ps", "isolation_lead_ps", "undecided"})
        self.assertAlmostEqual(self.figures["balanced_mv"] - self.figures["skewed_mv"], 28.0, delta=8.0)
        self.assertAlmostEqual(self.figures["balanced1_mv"] - self.figures["skewed1_mv"], 28.0, delta=8.0)
        self.assertEqual(self.figures["undecided"], 0)

    def test_latch_delvto_of_every_amplifier(self):
        cells, _, _ = offset.read_library(self.env["SIGNOFF_NETLIST"], [cell for _, cell in offset.AGED])
        bench = offset.plan(cells, offset.AGED, offset.aging_shifts("skew") + offset.aging_shifts("bal"),
                            copy_draw=True)
        expected = offset.check_delvto(self.log, bench.twins, bench.targets)
        self.assertEqual(set(expected), {"skew", "skew1", "bal", "bal1"})
        for name, value in expected.items():
            self.assertIn(value, self.sections["shifted"].values(), name)


if __name__ == "__main__":
    unittest.main()
