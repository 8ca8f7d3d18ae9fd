"""Known answers of the offset, split and read-failure model, its bench's read figures, and bad inputs."""

import math
import subprocess
import sys
import unittest
from pathlib import Path

from wursense import model, model_bench, waveform
from wursense.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_parameters.toml"


def corner():
    return model.read_parameters(PARAMETERS)["tt"]


class BuiltInTest(unittest.TestCase):

    def test_no_skew_no_offset(self):
        self.assertEqual(model.built_in_mv(0.0, 1.6), 0.0)

    def test_known_value_and_sign(self):
        # -(1.6 / 2) 0.02 / 1.02 V
        self.assertAlmostEqual(model.built_in_mv(0.02, 1.6), -15.686, places=3)

    def test_doubling_a_small_skew_doubles_the_offset(self):
        ratio = model.built_in_mv(0.002, 1.6) / model.built_in_mv(0.001, 1.6)
        self.assertAlmostEqual(ratio, 2.0, delta=0.005)

    def test_negative_skew_fails(self):
        with self.assertRaisesRegex(ModelError, "below 0"):
            model.built_in_mv(-0.01, 1.6)


class AgingTest(unittest.TestCase):

    def test_duty_law(self):
        self.assertEqual(model.aging_shift_mv(1.0), 30.0)
        self.assertEqual(model.aging_shift_mv(0.0), 0.0)
        self.assertAlmostEqual(model.aging_shift_mv(0.5), 30 * 0.5 ** (1 / 6), places=9)
        self.assertAlmostEqual(model.aging_shift_mv(0.5), 26.727, places=3)

    def test_read1_only_ages_one_pair(self):
        # Mdown on SAOUTB +30 mV at sensitivity 1, Mup on SAOUT -30 mV at -0.1
        self.assertAlmostEqual(model.aged_shift_mv(corner(), 1.0), 33.0, places=9)

    def test_read0_only_ages_the_other_pair(self):
        self.assertAlmostEqual(model.aged_shift_mv(corner(), 0.0), -33.0, places=9)

    def test_read1_heavy_workload_ages_both_pairs(self):
        # 1.1 (30 * 0.8^(1/6) - 30 * 0.2^(1/6)): the small exponent leaves only 6.6 mV at r = 0.8
        self.assertAlmostEqual(model.aged_shift_mv(corner(), 0.8), 1.1 * (28.90477 - 22.94173), places=4)

    def test_even_workload_ages_both_pairs_alike(self):
        self.assertAlmostEqual(model.aged_shift_mv(corner(), 0.5), 0.0, places=9)

    def test_duty_outside_range_fails(self):
        with self.assertRaisesRegex(ModelError, "outside 0 to 1"):
            model.aging_shift_mv(1.2)


class SpreadTest(unittest.TestCase):

    def test_fingers_draw_alone(self):
        # 2 (1 * 3)^2 / 2 + 2 (0.1 * 10)^2 / 2 = 10 mV^2
        self.assertAlmostEqual(model.sigma_mv(corner()), math.sqrt(10), places=9)

    def test_noise_in_quadrature(self):
        self.assertAlmostEqual(model.total_sigma_mv(corner()), math.sqrt(10.25), places=9)


def full_wordline(item):
    """The corner with its wordline at VDD from 0 ns and a cell current of 100 uA at any wordline level."""
    item.wordline_ns, item.wordline_v = [0.0, 1.0], [1.8, 1.8]
    item.cell_gate_v, item.cell_current_ua = [0.0, 1.8], [100.0, 100.0]
    return item


class SplitTest(unittest.TestCase):

    def test_bitline_follows_the_wordline_ramp(self):
        # The wordline passes 0.6 V at -1/30 ns and VDD at 0.1 ns, so the current rises at 750 uA/ns and
        # the 50 fF bitline falls by 7.5 (t + 1/30)^2 V: 133.33 mV at 0.1 ns, then 2 V/ns.
        item = corner()
        item.latch_ff = 0.0
        self.assertAlmostEqual(model.bitline_split_mv(item, 0.05), 7500 * (0.05 + 1 / 30) ** 2, delta=0.01)
        self.assertAlmostEqual(model.bitline_split_mv(item, 0.4), 400 / 3 + 600, delta=0.01)

    def test_full_wordline_from_the_start_is_a_straight_ramp(self):
        # 100 uA into 50 fF is 2 V/ns from 0 ns
        item = full_wordline(corner())
        item.latch_ff = 0.0
        self.assertAlmostEqual(model.bitline_split_mv(item, 0.4), 800.0, places=6)

    def test_bitline_stops_at_ground(self):
        item = corner()
        item.latch_ff = 0.0
        self.assertEqual(model.bitline_split_mv(item, 2.0), 1800.0)

    def test_latch_lags_its_bitline_by_its_time_constant(self):
        # a light node, SAISO never rising and no threshold: k (t - tau (1 - exp(-t / tau))) at
        # k = 2 V/ns, tau = 0.1 ns, t = 0.1 ns is 73.6 mV, tau growing a few per cent as the node falls
        item = full_wordline(corner())
        item.latch_ff, item.pass_vth = 0.001, 0.0
        item.isolation_start_ns, item.isolation_end_ns = 10.0, 11.0
        fall = 1000 * (item.vdd - model.develop(item, 0.1)[1])
        self.assertAlmostEqual(fall, 2000 * (0.1 - 0.1 * (1 - math.exp(-1))), delta=4.0)

    def test_saturated_pass_gate(self):
        # A cell current of 1 A grounds the bitline in the first step, so the pass gate saturates:
        # dV/dt = -(V - Vth)^2 / (2 tau Vov0), 1/(V - Vth) = 1/1.1 + t/0.22, 366.7 mV at 0.1 ns; the
        # linear law gives 765 mV
        item = full_wordline(corner())
        item.cell_current_ua = [1e6, 1e6]
        item.isolation_start_ns, item.isolation_end_ns = 10.0, 11.0
        bitline, node = model.develop(item, 0.1)
        self.assertEqual(bitline, 0.0)
        self.assertAlmostEqual(1000 * (item.vdd - node), 1800 - 1000 * (0.7 + 1 / (1 / 1.1 + 0.1 / 0.22)), delta=3.0)

    def test_pass_gate_law(self):
        self.assertAlmostEqual(model.pass_flow(1.0, 0.5), 0.375)
        self.assertEqual(model.pass_flow(1.0, 1.0), 0.5)
        self.assertEqual(model.pass_flow(1.0, 3.0), 0.5)
        self.assertEqual(model.pass_flow(1.0, 0.0), 0.0)
        self.assertEqual(model.pass_flow(-0.2, 1.0), 0.0)

    def test_pass_gate_off_leaves_the_node(self):
        item = corner()
        item.pass_vth = 2.0
        self.assertEqual(model.latch_split_mv(item), 0.0)
        self.assertAlmostEqual(model.bitline_split_mv(item, 0.4), 400 / 3 + 600, delta=0.01)

    def test_high_node_takes_its_share(self):
        item = corner()
        low = 1000 * (item.vdd - model.develop(item, item.latch_sample_ns)[1])
        self.assertAlmostEqual(model.latch_split_mv(item), 0.9 * low, places=9)

    def test_earlier_isolation_leaves_less_split(self):
        early, late = corner(), corner()
        early.isolation_start_ns, early.isolation_end_ns = 0.1, 0.2
        self.assertLess(model.latch_split_mv(early), model.latch_split_mv(late))
        self.assertEqual(model.split_mv(late), min(model.latch_split_mv(late), model.bitline_split_mv(late, 0.4)))

    def test_tables_interpolate_and_hold_their_ends(self):
        item = corner()
        self.assertAlmostEqual(model.wordline_v(item, 0.0), 0.9)
        self.assertEqual(model.wordline_v(item, -1.0), 0.0)
        self.assertEqual(model.wordline_v(item, 1.0), 1.8)
        self.assertAlmostEqual(model.cell_current_ua(item, 1.2), 50.0)
        self.assertEqual(model.cell_current_ua(item, 0.3), 0.0)


class FailureTest(unittest.TestCase):

    def test_known_tails(self):
        # Q(5) = 2.8665157e-7, Q(8) = 6.2209606e-16; beyond 8 sigma the tail is Q(8), a bound
        self.assertAlmostEqual(model.tail(5.0) / 2.8665157187919e-7, 1.0, places=9)
        self.assertAlmostEqual(model.tail(8.0) / 6.220960574271819e-16, 1.0, places=9)
        self.assertEqual(model.tail(10.0), model.tail(8.0))
        self.assertEqual(model.tail(300.0), model.tail(8.0))

    def test_failure_of_each_data_value(self):
        # mean +10 mV, sigma 10 mV, split 60 mV: a 1 fails at 5 sigma, a 0 at 7 sigma
        ones = model.failure(60.0, 10.0, 10.0, 1.0)
        zeros = model.failure(60.0, 10.0, 10.0, 0.0)
        self.assertAlmostEqual(ones.column, model.tail(5.0), places=20)
        self.assertAlmostEqual(zeros.column, model.tail(7.0), places=20)
        self.assertAlmostEqual(ones.margin_sigma, 5.0)
        self.assertAlmostEqual(zeros.margin_sigma, 7.0)

    def test_smallest_margin_in_either_order(self):
        for mean, margin in ((10.0, 5.0), (-10.0, 5.0), (20.0, 4.0), (-20.0, 4.0)):
            with self.subTest(mean=mean):
                self.assertAlmostEqual(model.failure(60.0, mean, 10.0, 0.5).margin_sigma, margin)

    def test_weighted_by_the_workload(self):
        mixed = model.failure(60.0, 0.0, 10.0, 0.25)
        self.assertAlmostEqual(mixed.column, model.tail(6.0), places=20)
        # 1 - (1 - p)^16 = 16 p (1 - 7.5 p) for a small p
        self.assertAlmostEqual(mixed.macro / mixed.column, 16.0 * (1 - 7.5 * model.tail(6.0)), places=12)

    def test_macro_of_a_likely_failure(self):
        coin = model.failure(0.0, 0.0, 10.0, 1.0)
        self.assertAlmostEqual(coin.column, 0.5)
        self.assertAlmostEqual(coin.macro, 1 - 0.5 ** 16)

    def test_inside_eight_sigma_a_number(self):
        near = model.failure(79.0, 0.0, 10.0, 1.0)
        self.assertFalse(near.bounded)
        self.assertEqual(near.words(), f"{model.tail(7.9):.2g} a read and column, "
                                       f"{16 * model.tail(7.9):.2g} a read of the macro (margin 7.9 sigma)")
        self.assertNotIn("below", near.words())

    def test_beyond_eight_sigma_a_bound(self):
        far = model.failure(81.0, 0.0, 10.0, 1.0)
        self.assertTrue(far.bounded)
        self.assertEqual(far.column, model.tail(8.0))
        self.assertEqual(far.words(), "below 6.2e-16 a read and column, below 1e-14 a read of the macro "
                                      "(margin 8.1 sigma; the Gaussian tail is not taken beyond 8 sigma)")

    def test_far_margin_prints_no_tiny_number(self):
        far = model.failure(900.0, -20.0, 3.0, 0.8)
        self.assertAlmostEqual(far.margin_sigma, 880 / 3)
        self.assertTrue(far.words().startswith("below 6.2e-16 a read and column"))
        self.assertIn("margin 293.3 sigma", far.words())

    def test_other_value_beyond_the_limit_counts_at_the_limit(self):
        # a 1 at 5 sigma, a 0 at 30 sigma taken at Q(8)
        mixed = model.failure(160.0, 110.0, 10.0, 0.8)
        self.assertFalse(mixed.bounded)
        self.assertAlmostEqual(mixed.column, 0.8 * model.tail(5.0) + 0.2 * model.tail(8.0), places=22)

    def test_bad_inputs_fail(self):
        with self.assertRaisesRegex(ModelError, "outside 0 to 1"):
            model.failure(60.0, 0.0, 10.0, 1.5)
        with self.assertRaisesRegex(ModelError, "not above 0"):
            model.failure(60.0, 0.0, 0.0, 0.5)


def ramp(start_ns, stop_ns, low=0.0, high=1.0):
    return lambda time_ns: low + (high - low) * min(max((time_ns - start_ns) / (stop_ns - start_ns), 0.0), 1.0)


def read_wave(latch0=0.7, latch1=0.75, bitline0=0.2, step_ps=5.0, drop=None, sae=1.0):
    """Waveforms of a read at VDD = 1 V: the wordline crosses 5% at 0.51 ns and half VDD at 0.6 ns, SAISO
    half and 0.8 VDD at 0.85 and 0.88 ns, SAE 0.2 and half VDD at 0.94 and 1.0 ns. Column 0 reads 0, so
    BL0 and SAOUT fall to the levels given; column 1 reads 1, so BLB1 and SAOUTB fall."""
    traces = {"v(wl0)": ramp(0.5, 0.7), "v(saiso)": ramp(0.8, 0.9), "v(sae)": ramp(0.9, 1.1, 0.0, sae),
              "v(bl0)": ramp(0.6, 1.0, 1.0, bitline0), "v(blb0)": ramp(0.0, 1.0, 1.0, 1.0),
              "v(bl1)": ramp(0.0, 1.0, 1.0, 1.0), "v(blb1)": ramp(0.6, 1.0, 1.0, 0.1),
              "v(xcp0.a0)": ramp(0.6, 0.94, 1.0, latch0), "v(xcp0.b0)": ramp(0.0, 1.0, 1.0, 1.0),
              "v(xcp0.a1)": ramp(0.0, 1.0, 1.0, 1.0), "v(xcp0.b1)": ramp(0.6, 0.94, 1.0, latch1)}
    time = [index * step_ps * 1e-12 for index in range(int(2000 / step_ps) + 1)]
    columns = {name: [trace(moment * 1e9) for moment in time] for name, trace in traces.items() if name != drop}
    return waveform.Waveforms(time, columns)


BITLINES = {"BL0": "BL0", "BLB0": "BLB0", "BL1": "BL1", "BLB1": "BLB1"}
LATCHES = [("a0", "b0"), ("a1", "b1")]


class ReadFiguresTest(unittest.TestCase):

    def test_crossings_from_the_wordline(self):
        read = model_bench.read_figures(read_wave(), 1.0, BITLINES, LATCHES)
        for name, time_ns in (("saiso_50", 0.25), ("saiso_80", 0.28), ("sae_20", 0.34), ("sae_50", 0.4)):
            self.assertAlmostEqual(read.crossings[name], time_ns, places=9)

    def test_wordline_table(self):
        read = model_bench.read_figures(read_wave(), 1.0, BITLINES, LATCHES)
        # from the 10 ps tick at or before the 5% crossing (-0.09 ns) to the one at or after SAE's half (0.4 ns)
        self.assertAlmostEqual(read.wordline_ns[0], -0.09, places=9)
        self.assertAlmostEqual(read.wordline_ns[-1], 0.4, places=9)
        self.assertAlmostEqual(read.wordline_ns[1] - read.wordline_ns[0], 0.01, places=12)
        levels = dict(zip((round(time, 3) for time in read.wordline_ns), read.wordline_v))
        self.assertAlmostEqual(levels[0.0], 0.5, places=9)
        self.assertAlmostEqual(levels[-0.05], 0.25, places=9)
        self.assertAlmostEqual(levels[0.1], 1.0, places=9)

    def test_splits_signed_by_data_in_either_order(self):
        # SAOUT at 0.7 V for a 0 and SAOUTB at 0.75 V for a 1 when SAE passes 0.2 VDD, then the other way
        read = model_bench.read_figures(read_wave(0.7, 0.75), 1.0, BITLINES, LATCHES)
        self.assertAlmostEqual(read.column_split_mv[0], 300.0, places=6)
        self.assertAlmostEqual(read.column_split_mv[1], 250.0, places=6)
        read = model_bench.read_figures(read_wave(0.75, 0.7), 1.0, BITLINES, LATCHES)
        self.assertAlmostEqual(read.column_split_mv[0], 250.0, places=6)
        self.assertAlmostEqual(read.column_split_mv[1], 300.0, places=6)

    def test_bitline_split_when_smaller(self):
        # BL0 falls from 1 V at 0.6 ns to 0.9 V at 1.0 ns: 100 mV at SAE's half, below the latch's 300 mV
        read = model_bench.read_figures(read_wave(bitline0=0.9), 1.0, BITLINES, LATCHES)
        self.assertAlmostEqual(read.column_split_mv[0], 100.0, places=6)

    def test_wrong_side_reads_negative(self):
        swapped = [("b0", "a0"), ("a1", "b1")]
        read = model_bench.read_figures(read_wave(), 1.0, BITLINES, swapped)
        self.assertAlmostEqual(read.column_split_mv[0], -300.0, places=6)

    def test_missing_trace_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "no xcp0.b1"):
            model_bench.read_figures(read_wave(drop="v(xcp0.b1)"), 1.0, BITLINES, LATCHES)

    def test_coarse_step_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "on a step of 20.0 ps"):
            model_bench.read_figures(read_wave(step_ps=20.0), 1.0, BITLINES, LATCHES)

    def test_sae_that_never_rises_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "sae does not rise through 0.2 VDD"):
            model_bench.read_figures(read_wave(sae=0.15), 1.0, BITLINES, LATCHES)


class HoldDelayNodesetTest(unittest.TestCase):
    """The read deck's first guess for the control's delay gates, from the rail each input is tied to."""

    GATE = (".subckt sky130_fd_sc_hd__dlygate4sd3_1 A VGND VNB VPB VPWR X\n"
            "X0 a_391_47# a_285_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=500000u\n.ends\n")

    def library(self, control_text):
        from wursense import netlist
        return netlist.read_subcircuits(control_text + self.GATE)

    def control(self, library):
        from wursense.netlist import Instance
        ports = library["control"].ports
        return Instance("xctl", list(ports), "control", {})

    def test_levels_follow_each_tied_input(self):
        library = self.library((ROOT / "cells" / "control.spice").read_text())
        entries = model_bench.hold_delay_levels(library, self.control(library), model_bench.read_nets(), 1.8)
        self.assertEqual(len(entries), 22 * 4)
        self.assertIn("v(xctl.xhen.a_49_47#)=0.0", entries)
        self.assertIn("v(xctl.xhen.a_285_47#)=1.8", entries)
        self.assertIn("v(xctl.enh)=1.8", entries)
        self.assertIn("v(xctl.xha3.a_391_47#)=1.8", entries)
        self.assertIn("v(xctl.d15h)=0.0", entries)

    def test_input_off_the_rails_fails(self):
        library = self.library((ROOT / "cells" / "control.spice").read_text())
        with self.assertRaisesRegex(model_bench.BenchError, "not tied to a rail"):
            model_bench.hold_delay_levels(library, self.control(library), lambda net: net.lower(), 1.8)

    def test_control_without_delay_gates_fails(self):
        library = self.library(".subckt control A0 VDDP VSS\nXB A0 VSS VSS VDDP VDDP Y sky130_fd_sc_hd__buf_2\n.ends\n")
        with self.assertRaisesRegex(model_bench.BenchError, "has no sky130_fd_sc_hd__dlygate4sd3_1"):
            model_bench.hold_delay_levels(library, self.control(library), model_bench.read_nets(), 1.8)


class CommandTest(unittest.TestCase):

    def command(self, *words, parameters=PARAMETERS):
        return subprocess.run([sys.executable, "-m", "wursense.model", "spec", *words, "--parameters", str(parameters)],
                              cwd=ROOT, capture_output=True, text=True)

    def test_prints_each_figure_with_its_unit(self):
        result = self.command("--skew", "0.02", "--read1", "1")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("corner tt", result.stdout)
        # time zero: 15.69 + 6.1 sqrt(10.25); aged: -15.69 + 33
        self.assertIn(f"offset spec time zero: {15.686 + 6.1 * math.sqrt(10.25):.2f} mV", result.stdout)
        self.assertIn(f"offset spec aged: {17.314 + 6.1 * math.sqrt(10.25):.2f} mV", result.stdout)
        self.assertIn(f"bitline split at SAE: {model.split_mv(corner()):.1f} mV", result.stdout)
        # 140.7 mV of split is 48.8 sigma from the mean at time zero and 38.5 sigma aged
        self.assertIn("read failure rate time zero: below 6.2e-16 a read and column, below 1e-14 a read of the "
                      "macro (margin 48.8 sigma; the Gaussian tail is not taken beyond 8 sigma)", result.stdout)
        self.assertIn("read failure rate aged: below 6.2e-16 a read and column", result.stdout)
        self.assertNotRegex(result.stdout, r"e-\d\d\d")

    def test_prints_a_number_inside_eight_sigma(self):
        # skew 0.2 puts the mean at -133.3 mV, so a 0 fails at (split - 133.3 mV) / sigma
        result = self.command("--skew", "0.2", "--read1", "0")
        self.assertEqual(result.returncode, 0, result.stderr)
        margin = (model.split_mv(corner()) - 800 * 0.2 / 1.2) / math.sqrt(10.25)
        self.assertAlmostEqual(margin, 2.3, delta=0.05)
        self.assertIn(f"read failure rate time zero: {model.tail(margin):.2g} a read and column, "
                      f"{1 - (1 - model.tail(margin)) ** 16:.2g} a read of the macro (margin {margin:.1f} sigma)",
                      result.stdout)

    def test_bad_inputs_print_no_figure(self):
        cases = [(("--skew", "-0.1", "--read1", "0.8"), "--skew"),
                 (("--skew", "0.1", "--read1", "1.5"), "--read1"),
                 (("--skew", "nan", "--read1", "0.8"), "--skew"),
                 (("--skew", "0.1", "--read1", "0.8", "--corner", "nokit_hot"), "unknown corner")]
        for words, message in cases:
            with self.subTest(words=words):
                result = self.command(*words)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)
                self.assertEqual(result.stdout, "")

    def test_missing_garbled_or_short_parameter_file(self):
        for name, message in (("model_parameters_missing.toml", "no parameter file"),
                              ("model_parameters_garbled.toml", "not a readable parameter file"),
                              ("model_parameters_short.toml", "fingers"),
                              ("model_parameters_no_wordline.toml", "wordline_ns is missing"),
                              ("model_parameters_wordline_short.toml", "wordline_ns has 3 values and wordline_v 2"),
                              ("model_parameters_gate_falling.toml", "cell_gate_v does not rise"),
                              ("model_parameters_current_words.toml", "cell_current_ua: value is missing or not a number"),
                              ("model_parameters_late_wordline.toml", "does not span its half-VDD crossing")):
            with self.subTest(name=name):
                result = self.command("--skew", "0.1", "--read1", "0.8", parameters=CASES / name)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)
                self.assertEqual(result.stdout, "")

    def test_committed_parameters_cover_the_five_corners(self):
        corners = model.read_parameters(model.PARAMETERS)
        self.assertEqual(set(corners), {"tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"})


if __name__ == "__main__":
    unittest.main()
