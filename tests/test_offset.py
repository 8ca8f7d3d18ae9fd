"""Offset bisection: the step log checks and short ngspice runs at tt."""

import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from wursense import netlist, offset
from wursense.offset import OffsetError, Shift

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEAF_CELLS = ["precharge", "write_driver", "sense_amp", "sense_amp_balanced", "replica", "output_latch", "control"]
# the kit cells of the control block, which hangs one gate on SAE
CONTROL_KIT_CELLS = ["and2b_1", "and3_1", "and3b_1", "buf_2", "buf_8", "clkbuf_4", "clkbuf_8", "dlxbn_1", "dlxtn_1",
                     "dlygate4sd3_1"]
KIT_INCLUDES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value or not Path(value, "sky130A").is_dir():
        raise AssertionError("PDK_ROOT does not hold sky130A, so the simulations cannot run")
    return Path(value)


def bench_environment(folder, seed=1, mismatch=False, extra=(), buffer=True):
    """The files and variables that signoff gives a command at tt, written into folder."""
    folder = Path(folder)
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    header = [f"* tt, seed {seed}", f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header += [f".include {combined / name}" for name in KIT_INCLUDES]
    header += [f".option seed={seed}", ".temp 27", ".param vdd=1.8"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    cells = [(ROOT / "cells" / f"{name}.spice").read_text() for name in LEAF_CELLS]
    library = (pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    kit = [f"sky130_fd_sc_hd__{name}" for name in CONTROL_KIT_CELLS] + ([offset.BUFFER] if buffer else [])
    cells += [netlist.subcircuit_text(library, name) for name in kit]
    cells += [Path(path).read_text() for path in extra]
    (folder / "cells.spice").write_text("\n".join(cells))

    (folder / "run").mkdir()
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": str(seed)}


def run_command(mode, env):
    return subprocess.run([sys.executable, "-m", "wursense.offset", mode], cwd=ROOT,
                          env={**os.environ, **env}, capture_output=True, text=True)


class StepLogTest(unittest.TestCase):

    def check(self, name, tags=("skew",), vdd=1.8, latch_delvto=None):
        return offset.check_steps((CASES / name).read_text(), list(tags), vdd, latch_delvto)

    def test_skewed_log(self):
        # codes -151 and -150 close the bracket, 0.15625 mV each
        self.assertAlmostEqual(self.check("steps_skewed.log")["skew"], -23.515625)

    def test_aged_log_with_two_amplifiers(self):
        offsets = self.check("steps_aged.log", tags=("skew", "bal"))
        self.assertAlmostEqual(offsets["skew"], 6.484375)
        self.assertAlmostEqual(offsets["bal"], 34.453125)

    def test_missing_log(self):
        with self.assertRaisesRegex(OffsetError, "wrote no"):
            offset.read_log(CASES / "steps_missing.log")

    def test_empty_log(self):
        with self.assertRaisesRegex(OffsetError, "empty"):
            offset.check_steps("", ["skew"], 1.8)

    def test_truncated_line(self):
        with self.assertRaisesRegex(OffsetError, "line 14 is not understood"):
            self.check("steps_truncated.log")

    def test_garbled_number(self):
        with self.assertRaisesRegex(OffsetError, "line 5 is not understood"):
            self.check("steps_garbled.log")

    def test_short_log(self):
        with self.assertRaisesRegex(OffsetError, "11 steps of skew"):
            self.check("steps_short.log")

    def test_step_off_the_midpoint(self):
        with self.assertRaisesRegex(OffsetError, "not the midpoint"):
            self.check("steps_not_midpoint.log")

    def test_mismatch_draw_changed(self):
        with self.assertRaisesRegex(OffsetError, "changed during the bisection"):
            self.check("steps_delvto_drift.log")

    def test_unresolved_step(self):
        # the last step is logged as decided, and its outputs are 0.1 V apart
        with self.assertRaisesRegex(OffsetError, "did not resolve by 30 ns"):
            self.check("steps_unresolved.log")

    def test_undecided_middle_step(self):
        # skew1 is undecided at step 7, code -160, and parked at the top of the bracket from step 8;
        # skew goes on to codes -151 and -150
        searches = offset.read_steps((CASES / "steps_undecided.log").read_text(), ["skew", "skew1"], 1.8)
        self.assertEqual(searches["skew1"], offset.Search(-25.0, 7, 30.0))
        self.assertAlmostEqual(searches["skew"].offset_mv, -23.515625)
        self.assertIsNone(searches["skew"].undecided_step)

    def test_undecided_in_either_amplifier(self):
        text = (CASES / "steps_undecided.log").read_text()
        swapped = text.replace("step skew1 ", "step other ").replace("step skew ", "step skew1 ").replace(
            "step other ", "step skew ")
        offsets = offset.check_steps(swapped, ["skew", "skew1"], 1.8)
        self.assertAlmostEqual(offsets["skew"], -25.0)
        self.assertAlmostEqual(offsets["skew1"], -23.515625)

    def test_undecided_bracket_end(self):
        with self.assertRaisesRegex(OffsetError, r"skew1 did not resolve by 30 ns at 160.0000 mV.*bracket end"):
            self.check("steps_undecided_bracket.log", tags=("skew", "skew1"))

    def test_undecided_search_that_goes_on(self):
        with self.assertRaisesRegex(OffsetError, "line 19: skew1 is not parked"):
            self.check("steps_undecided_not_parked.log", tags=("skew", "skew1"))

    def test_parked_at_the_low_end(self):
        with self.assertRaisesRegex(OffsetError, "line 19: skew1 is not parked at code 1024"):
            self.check("steps_parked_low.log", tags=("skew", "skew1"))

    def test_parked_before_any_undecided_step(self):
        with self.assertRaisesRegex(OffsetError, "line 17: skew1 is parked with no undecided step"):
            self.check("steps_parked_early.log", tags=("skew", "skew1"))

    def test_undecided_mark_on_resolved_outputs(self):
        with self.assertRaisesRegex(OffsetError, "line 17: skew1 is marked undecided"):
            self.check("steps_undecided_resolved.log", tags=("skew", "skew1"))

    def test_parked_step_unresolved(self):
        with self.assertRaisesRegex(OffsetError, "skew1 did not resolve by 30 ns at 160.0000 mV.*parked"):
            self.check("steps_parked_unresolved.log", tags=("skew", "skew1"))

    def test_line_without_mark(self):
        with self.assertRaisesRegex(OffsetError, "line 2 is not understood"):
            self.check("steps_unmarked.log")

    def test_amplifier_missing_from_the_log(self):
        with self.assertRaisesRegex(OffsetError, "after 0 steps of skew1"):
            self.check("steps_skewed.log", tags=("skew", "skew1"))

    def test_bracket_not_crossed(self):
        with self.assertRaisesRegex(OffsetError, "outside the bracket"):
            self.check("steps_outside_bracket.log")

    def test_supply_of_another_corner(self):
        with self.assertRaisesRegex(OffsetError, "supply"):
            self.check("steps_skewed.log", vdd=1.62)

    def test_latch_delvto_not_as_set(self):
        with self.assertRaisesRegex(OffsetError, "not the value that was set"):
            self.check("steps_skewed.log", latch_delvto={"skew": 0.03})


class TimingLogTest(unittest.TestCase):

    def check(self, name):
        return offset.check_timing((CASES / name).read_text(), 3.5)

    def test_known_crossings(self):
        # SAE at 750.5, 766.5 and 822.9 ps; SAISO at 699.8 and 714.1 ps
        edges = self.check("timing.log")
        self.assertAlmostEqual(edges["sae_edge_ps"], 72.433, places=3)
        self.assertAlmostEqual(edges["saiso_lag_ps"], 123.194, places=3)
        self.assertAlmostEqual(edges["isolation_lead_ps"], 52.371, places=3)

    def test_crossings_out_of_order(self):
        with self.assertRaisesRegex(OffsetError, "out of order"):
            self.check("timing_reversed.log")

    def test_short_and_garbled_logs(self):
        for name in ("timing_short.log", "timing_garbled.log"):
            with self.subTest(name=name), self.assertRaisesRegex(OffsetError, "timing.log"):
                self.check(name)

    def test_missing_log(self):
        with self.assertRaisesRegex(OffsetError, "wrote no"):
            offset.read_log(CASES / "timing_missing.log")

    def test_crossing_after_the_run(self):
        with self.assertRaisesRegex(OffsetError, "outside the run"):
            offset.check_timing((CASES / "timing.log").read_text(), 0.8)


class DeckTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.library = netlist.read_files([ROOT / "cells" / f"{name}.spice" for name in
                                          ("column_pair", "precharge", "write_driver", "sense_amp")])

    def test_run_stopper_waits_for_every_amplifier(self):
        bench = offset.plan(self.library, offset.SKEWED, columns=offset.COLUMNS)
        line = offset.resolved_line(bench.amplifiers, 1.8)
        self.assertIn("min(abs(v(skew_out0) - v(skew_outb0)), abs(v(skew_out1) - v(skew_outb1)))", line)

    def test_run_stops_beyond_the_deciding_separation(self):
        # a run stopped at 0.8 VDD itself logged 1.61651 and 0.320511 V at 1.62 V (fs_cold, make mc),
        # which the six printed digits leave on the line
        bench = offset.plan(self.library, offset.SKEWED, columns=offset.COLUMNS)
        with tempfile.TemporaryDirectory(prefix="wursense_deck_") as folder:
            path = Path(folder) / "offset.sp"
            offset.write_deck(path, [], bench.slices, bench.amplifiers, [], [], offset.Timing(), 1.62)
            stops = re.findall(r"^stop when v\(resolved\) > (\S+)$", path.read_text(), re.MULTILINE)
        self.assertEqual(len(stops), 1)
        self.assertGreater(float(stops[0]), offset.SEPARATION * 1.62 + 0.01)
        self.assertLess(float(stops[0]), 1.62)

    def test_each_column_has_its_own_sources(self):
        bench = offset.plan(self.library, offset.SKEWED, columns=offset.COLUMNS)
        lines = offset.control_step(bench.slices, bench.amplifiers, offset.Timing())
        self.assertIn("alter @vskewbl0[dc] = skew_high", lines)
        self.assertIn("alter @vskewbl1[dc] = skew1_high", lines)
        self.assertIn("alter @vskewblb1[dc] = skew1_low", lines)

        # a column that is not measured follows column 0
        bench = offset.plan(self.library, offset.SKEWED)
        lines = offset.control_step(bench.slices, bench.amplifiers, offset.Timing())
        self.assertIn("alter @vskewbl1[dc] = skew_high", lines)
        self.assertIn("alter @vskewblb1[dc] = skew_low", lines)

    def test_columns_without_amplifier_0(self):
        with self.assertRaisesRegex(OffsetError, "must include 0"):
            offset.plan(self.library, offset.SKEWED, columns=(1,))


class SenseLoadTest(unittest.TestCase):
    """The gates that SAISO and SAE drive in the macro beyond the slices of a testbench."""

    @classmethod
    def setUpClass(cls):
        texts = [(ROOT / "cells" / f"{name}.spice").read_text() for name in LEAF_CELLS + ["column_pair", "column_pair_balanced"]]
        kit = (pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
        texts += [netlist.subcircuit_text(kit, f"sky130_fd_sc_hd__{name}") for name in CONTROL_KIT_CELLS]
        cls.library = netlist.read_subcircuits("\n".join(texts))

    def loads(self, cells):
        return offset.sense_loads(self.library, offset.plan(self.library, cells).slices)

    def test_one_slice_stands_for_seven_column_pairs(self):
        # per column pair two tails on SAE and four pass gates on SAISO, then the output latch's
        # two gates and the control block's one input on SAE
        load = self.loads(offset.SKEWED)
        nets = [net for _, net in load.devices]
        self.assertEqual(nets.count("SAE"), 7 * 2 + 2 + 2)
        self.assertEqual(nets.count("SAISO"), 7 * 4)
        self.assertEqual(sorted(name for name, *_ in load.capacitors), ["CSAE", "CSAISO"])

    def test_equal_copies_are_one_instance(self):
        # seven column pairs' tails and pass gates become one instance each with m = 7 per finger kind
        lines = offset.load_lines(self.loads(offset.SKEWED))
        gates = [line for line in lines if line.startswith("XLOAD")]
        total = sum(float(line.rsplit("m=", 1)[1]) for line in gates)
        self.assertEqual(total, 7 * 2 + 2 + 2 + 7 * 4)
        self.assertLess(len(gates), 10)
        self.assertTrue(any(" saiso " in line and line.endswith("m=28") for line in gates))

    def test_two_slices_leave_six(self):
        nets = [net for _, net in self.loads(offset.AGED).devices]
        self.assertEqual(nets.count("SAISO"), 6 * 4)

    def test_stand_in_capacitors_from_the_slice_cell(self):
        # an extracted cell's rail and couplings on SAE and SAISO stand in for the 7 missing pairs, summed
        # on each node pair, a coupling to one of its own nets going to ground, one between SAE and SAISO kept
        cell = (ROOT / "tests" / "cases" / "column_pair_extracted_caps.spice").read_text()
        load = offset.sense_loads(self.library, offset.plan(self.library, offset.SKEWED).slices, cell_texts=[cell])
        copies = {line[1:3]: float(line[3]) for line in load.capacitors if line[0].startswith("STAND_IN")}
        self.assertEqual(set(copies), {("0", "SAE"), ("0", "SAISO"), ("SAE", "SAISO")})
        self.assertAlmostEqual(copies[("0", "SAE")], 7 * 1.2e-16)
        self.assertAlmostEqual(copies[("0", "SAISO")], 7 * 3.5e-16)
        self.assertAlmostEqual(copies[("SAE", "SAISO")], 7 * 2e-17)

    def test_block_missing_from_the_netlist(self):
        library = {name: cell for name, cell in self.library.items() if name != "output_latch"}
        with self.assertRaisesRegex(OffsetError, "output_latch"):
            offset.sense_loads(library, offset.plan(library, offset.SKEWED).slices)


class SimulationTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="wursense_offset_")
        self.addCleanup(self.folder.cleanup)

    def environment(self, name, **options):
        path = Path(self.folder.name) / name
        path.mkdir()
        return bench_environment(path, **options)

    def test_one_sided_delvto_flips_sign(self):
        # Mdown gates see the input 1:1, so +20 mV of threshold on SAOUT needs -20 mV in, on SAOUTB +20 mV;
        # amplifier 1 of dn is left alone, and its own sources keep it near the balanced cell's 0 mV
        env = self.environment("flip")
        offsets, _ = offset.measure([("dn", "column_pair_balanced"), ("dnb", "column_pair_balanced")], env,
                                    shifts=[Shift("dn", "n", "SAOUT", "SAOUTB", 0.020, offset.FINGERS),
                                            Shift("dnb", "n", "SAOUTB", "SAOUT", 0.020, offset.FINGERS),
                                            Shift("dnb", "n", "SAOUT", "SAOUTB", 0.020, offset.FINGERS, 1)],
                                    columns=offset.COLUMNS)
        self.assertEqual(set(offsets), {"dn", "dn1", "dnb", "dnb1"})
        self.assertLess(offsets["dn"], 0)
        self.assertGreater(offsets["dnb"], 0)
        self.assertLess(offsets["dnb1"], 0)
        for name in ("dn", "dnb", "dnb1"):
            self.assertAlmostEqual(abs(offsets[name]), 20.0, delta=5.0, msg=name)
        self.assertLess(abs(offsets["dn1"]), 2.0)

    def test_undecided_step_ends_the_search(self):
        # With a read of 1.7 ns the steps near each trip point are cut short, where the full reads take
        # about 2 ns; the bracket ends decide by 1 ns. The run stopper waits for both amplifiers, so a full
        # run leaves neither undecided.
        full = offset.Testbench(offset.SKEWED, self.environment("full", mismatch=True), columns=offset.COLUMNS)
        complete, _ = full.search()
        self.assertEqual([found.undecided_step for found in complete.values()], [None, None])

        env = self.environment("short", mismatch=True)
        short = offset.Testbench(offset.SKEWED, env, timing=offset.Timing(read_ns=1.7), columns=offset.COLUMNS)
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            cut, _ = short.search()
        undecided = [name for name, found in cut.items() if found.undecided_step is not None]
        self.assertTrue(undecided)
        self.assertEqual(offset.undecided(cut), len(undecided))
        for name, found in cut.items():
            if name in undecided:
                self.assertIn(f"{name} was still undecided after 1.7 ns at step {found.undecided_step}",
                              errors.getvalue())
                self.assertAlmostEqual(found.offset_mv, complete[name].offset_mv, delta=1.0, msg=name)
            else:
                self.assertEqual(found.offset_mv, complete[name].offset_mv, msg=name)

        # every later step of an undecided amplifier is parked at the top of the bracket
        lines = (Path(env["SIGNOFF_DIR"]) / offset.STEP_LOG).read_text().splitlines()[1:]
        for name in undecided:
            steps = [line.split() for line in lines if line.split()[1] == name]
            after = steps[cut[name].undecided_step + 1:]
            self.assertTrue(all(words[3] == str(offset.HALF_CODES) and words[9] == "parked" for words in after))

    def test_sae_held_low(self):
        # the replica's wordline rises long after the last read, so SAE never turns the tail on
        env = self.environment("sae")
        with self.assertRaisesRegex(OffsetError, "did not resolve.*bracket end"):
            offset.measure(offset.SKEWED, env, timing=offset.Timing(wordline_ns=1e6), columns=offset.COLUMNS)

    def test_offset_outside_bracket(self):
        env = self.environment("bracket")
        with self.assertRaisesRegex(OffsetError, "outside the bracket"):
            offset.measure([("bal", "column_pair_balanced")], env,
                           shifts=[Shift("bal", "n", "SAOUT", "SAOUTB", 0.250)])

    def test_flat_column_pair_as_extracted(self):
        flat = self.environment("flat", extra=[CASES / "column_pair_flat.spice"])
        result = run_command("skewed", flat)
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict((word.strip() for word in line.split("=")) for line in result.stdout.splitlines())
        self.assertEqual(sorted(printed), ["isolation_lead_ps", "offset1_mv", "offset_mv", "sae_edge_ps",
                                           "saiso_lag_ps", "undecided", "undecided0", "undecided1"])

        deck = (Path(flat["SIGNOFF_DIR"]) / offset.DECK).read_text()
        self.assertNotIn(str(offset.CELL_FILES["column_pair"]), deck)

        hierarchical = offset.measure_skewed(self.environment("hierarchical"))
        for name in ("offset_mv", "offset1_mv"):
            self.assertAlmostEqual(float(printed[name]), hierarchical[name], delta=0.5, msg=name)
        self.assertEqual(float(printed["undecided"]), 0)

    def test_command_fails_without_buffer(self):
        env = self.environment("nobuffer", buffer=False)
        result = run_command("skewed", env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(offset.BUFFER, result.stderr)


if __name__ == "__main__":
    unittest.main()
