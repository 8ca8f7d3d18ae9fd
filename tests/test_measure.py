"""Bench figures from synthetic waveforms laid on the access schedules, and the stimulus written from them."""

import bisect
import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from wursense import measure, stimulus
from wursense.measure import MeasureError, pattern_figures, powerdown_figures
from wursense.schedule import address_word, pattern, powerdown
from wursense.waveform import WaveformError, Waveforms, read

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
VDD = 1.8
PERIOD_NS = 10.0
BITS = 16
COLUMNS = 16

# synthetic read, in ns after the CLK crossing
CLOCK_LAG_NS = 0.3
ACCESS_NS = 1.5
SAISO_NS = 0.8
SAE_NS = 1.0
SAE_FIFTH_NS = 0.94
# a SAISO step passes 0.8 VDD 30 ps after its midpoint; SAE rises from a tenth to half of VDD in 80 ps
SAISO_HIGH_AFTER_NS = 0.03
SAE_EDGE_NS = 0.08
ISOLATION_LEAD_NS = SAE_FIFTH_NS - SAISO_NS - SAISO_HIGH_AFTER_NS
BITLINE_SPLIT = 0.3
LATCH_SPLIT = 0.45

# synthetic supply current, A
READ_CURRENT = 0.3e-3
OTHER_CURRENT = 0.9e-3
PD_CURRENT = 2e-6

# synthetic power-down and wake-up
PD_LAG_NS = 0.4
READY_NS = 8.4
SUPPLY_AT_READY = 1.79
BITLINE_DROOP = 0.004
VDDP_AT_RELEASE = 0.1

NAMES = (
    ["clk", "pd", "ready", "vdd", "isup", "sae", "saiso", "vddp"]
    + [f"{kind}{index}" for index in range(16) for kind in ("q", "bl", "blb")]
    + [f"{kind}{column}" for column in range(COLUMNS) for kind in ("saout", "saoutb")]
)
BITLINES = [f"{line}{column}" for column in range(COLUMNS) for line in ("bl", "blb")]


def vector(name):
    """The ngspice vector under which the fixture writes a trace."""
    if name == "isup":
        return "i(vsup)"
    if name in ("sae", "saiso", "vddp") or name.startswith("bl"):
        return f"v(xdut.{name})"
    match = re.fullmatch(r"(saoutb?)(\d+)", name)
    if match:
        column = int(match.group(2))
        return f"v(xdut.xcp{column // 2}.xsa{column % 2}_{match.group(1)})"
    return f"v({name})"


class Trace:
    """Piecewise-linear trace built forwards in time, in ns."""

    def __init__(self, value):
        self.points = [(0.0, value)]

    def ramp(self, start, stop, value):
        """Holds the present value until start, then moves linearly to value at stop."""
        start, stop = round(start, 6), round(stop, 6)
        last_time, last_value = self.points[-1]
        if start < last_time or stop <= start:
            raise ValueError(f"a ramp from {start} to {stop} ns does not follow {last_time} ns")
        if start > last_time:
            self.points.append((start, last_value))
        self.points.append((stop, value))

    def step(self, middle, value):
        self.ramp(middle - 0.05, middle + 0.05, value)

    def sample(self, grid):
        times = [time for time, _ in self.points]
        values = []
        for time in grid:
            index = bisect.bisect_right(times, time)
            if index == len(times):
                values.append(self.points[-1][1])
                continue
            (before, low), (after, high) = self.points[index - 1], self.points[index]
            values.append(low + (high - low) * (time - before) / (after - before))
        return values


class Synthetic:
    """A bench run on its schedule, with every fault that a test can set."""

    def __init__(self, schedule):
        self.schedule = schedule
        self.delays = {}
        self.wrong = set()
        self.stuck = set()
        self.hold = set()
        self.bitline = {}
        self.latch = {}
        self.saiso = {}
        self.silent_sae = set()
        self.missing_clock = set()
        self.read_current = READ_CURRENT
        self.other_current = OTHER_CURRENT
        self.pd_current = PD_CURRENT
        self.ready_ns = READY_NS
        self.droop = {}
        self.glitch = {}
        # reads left with only their ramp corners, and single solver steps placed across a time of a read
        self.coarse = set()
        self.steps = {}

    def clock(self, index):
        return self.schedule.edges[index] + CLOCK_LAG_NS

    def traces(self):
        traces = {name: Trace(0.0) for name in NAMES}
        for name in ["vdd", "vddp"] + BITLINES + [name for name in NAMES if name.startswith("saout")]:
            traces[name] = Trace(VDD)
        traces["isup"] = Trace(self.other_current)

        for index, edge in enumerate(self.schedule.edges):
            if index not in self.missing_clock:
                traces["clk"].step(edge + CLOCK_LAG_NS, VDD)
                traces["clk"].step(edge + CLOCK_LAG_NS + 5.0, 0.0)

        if self.schedule.pd_high:
            self.power_down(traces)
        else:
            self.active(traces)
        self.accesses(traces)
        return traces

    def active(self, traces):
        traces["ready"].step(3.5, VDD)

        # read cycles at one level, every other cycle at another, changing outside the read cycles
        reading = False
        for index, edge in enumerate(self.schedule.edges):
            access = self.schedule.access_at(index)
            now = access is not None and not access.write
            if now and not reading:
                traces["isup"].ramp(edge - 0.1, edge, self.read_current)
            elif reading and not now:
                traces["isup"].ramp(edge, edge + 0.1, self.other_current)
            reading = now

    def power_down(self, traces):
        edges = self.schedule.edges
        start, release = self.schedule.pd_high[0]
        traces["pd"].step(start + PD_LAG_NS, VDD)
        traces["pd"].step(release + PD_LAG_NS, 0.0)

        traces["ready"].step(3.5, VDD)
        pd_edge = min(edge for edge in edges if edge > start)
        traces["ready"].step(pd_edge + CLOCK_LAG_NS + 0.5, 0.0)
        if self.ready_ns is not None:
            traces["ready"].step(release + PD_LAG_NS + self.ready_ns, VDD)

        # supply sag and bitline recharge, flat from 2 to 13 ns after the release
        traces["vdd"].ramp(release + 2.0, release + 3.0, SUPPLY_AT_READY)
        traces["vdd"].ramp(release + 13.0, release + 14.0, VDD)
        for name in BITLINES:
            traces[name].ramp(200.0, 210.0, VDD / 2)
            traces[name].ramp(release + 2.0, release + 3.0, SUPPLY_AT_READY - self.droop.get(name, BITLINE_DROOP))
            traces[name].ramp(release + 13.0, release + 14.0, VDD)

        traces["vddp"].ramp(196.0, 226.0, 0.12)
        traces["vddp"].ramp(226.0, release, VDDP_AT_RELEASE)
        traces["vddp"].ramp(release + 0.3, release + 4.7, VDD)

        # active, clock stopped, clock running in power-down, then the window, then wake-up
        low, high = self.schedule.current_window
        traces["isup"].ramp(edges[18], edges[18] + 0.1, 50e-6)
        traces["isup"].ramp(edges[19] - 0.1, edges[19], 20e-6)
        traces["isup"].ramp(low - 0.1, low, self.pd_current)
        traces["isup"].ramp(high, high + 0.1, self.other_current)

    def accesses(self, traces):
        edges = self.schedule.edges
        word = 0
        for access in sorted(self.schedule.accesses, key=lambda access: access.edge):
            clock = self.clock(access.edge)
            if access.write:
                for bit in range(BITS):
                    if (access.edge, bit) in self.hold:
                        held = (word >> bit) & 1
                        traces[f"q{bit}"].step(clock + 2.0, VDD * (1 - held))
                        traces[f"q{bit}"].step(edges[access.edge + 1] - 0.4, VDD * held)
                continue

            for bit in range(BITS):
                old = (word >> bit) & 1
                new = ((access.data >> bit) & 1) ^ int((access.edge, bit) in self.wrong)
                if (access.edge, bit) in self.stuck:
                    new = old
                if new != old:
                    traces[f"q{bit}"].step(clock + self.delays.get((access.edge, bit), ACCESS_NS), VDD * new)
                elif (access.edge, bit) in self.glitch:
                    # a holding bit pulled toward the other rail and back, deepest at 1.3 ns
                    depth = self.glitch[access.edge, bit]
                    traces[f"q{bit}"].ramp(clock + 1.25, clock + 1.3, VDD * old + (-depth if old else depth))
                    traces[f"q{bit}"].ramp(clock + 1.3, clock + 1.35, VDD * old)
                word = (word & ~(1 << bit)) | (new << bit)

            traces["saiso"].step(clock + self.saiso.get(access.edge, SAISO_NS), VDD)
            traces["saiso"].step(clock + 4.6, 0.0)
            if access.edge not in self.silent_sae:
                # SAE crosses a fifth of VDD at SAE_FIFTH_NS and half at SAE_NS
                traces["sae"].ramp(clock + SAE_NS - 0.1, clock + SAE_NS + 0.1, VDD)
                traces["sae"].ramp(clock + 4.5, clock + 4.7, 0.0)

            for column in range(COLUMNS):
                one = (access.data >> column) & 1
                split = self.bitline.get((access.edge, column), BITLINE_SPLIT)
                falling = traces[("blb" if bool(one) == (split >= 0) else "bl") + str(column)]
                falling.ramp(clock + 0.5, clock + 1.5, VDD - abs(split) / (SAE_NS - 0.5))
                falling.ramp(clock + 4.5, clock + 4.7, VDD)

                split = self.latch.get((access.edge, column), LATCH_SPLIT)
                falling = traces[("saoutb" if bool(one) == (split >= 0) else "saout") + str(column)]
                falling.ramp(clock + 0.7, clock + 1.3, VDD - 0.6 * abs(split) / (SAE_FIFTH_NS - 0.7))
                falling.ramp(clock + 4.5, clock + 4.7, VDD)

    def sense_grid(self, access):
        """10 ps steps from SAISO's rise to 0.2 ns after the read's last Q step, as the bench's step bound gives."""
        clock = self.clock(access.edge)
        last = max([ACCESS_NS] + [delay for (edge, _), delay in self.delays.items() if edge == access.edge])
        start, stop = round(clock + SAISO_NS - 0.3, 6), round(clock + last + 0.25, 6)
        grid = {round(start + 0.01 * index, 6) for index in range(round((stop - start) / 0.01) + 1)}
        for (edge, moment), span in self.steps.items():
            if edge == access.edge:
                low, high = round(clock + moment - span / 2, 6), round(clock + moment + span / 2, 6)
                grid = {time for time in grid if not low < time < high} | {low, high}
        return grid

    def columns(self):
        traces = self.traces()
        grid = {0.0, float(self.schedule.end_ns)}
        for trace in traces.values():
            grid.update(time for time, _ in trace.points)
        for access in self.schedule.reads():
            if access.edge not in self.coarse:
                grid.update(self.sense_grid(access))
        grid = sorted(grid)
        return grid, {name: trace.sample(grid) for name, trace in traces.items()}

    def waves(self):
        grid, columns = self.columns()
        return Waveforms([time * NS for time in grid], columns)

    def figures(self):
        figures = powerdown_figures if self.schedule.pd_high else pattern_figures
        return figures(self.waves(), self.schedule, VDD)

    def write(self, path, drop=()):
        """Writes the run as wrdata does with wr_singlescale and wr_vecnames."""
        grid, columns = self.columns()
        names = [name for name in NAMES if vector(name) not in drop]
        rows = [" " + " ".join(f"{name:<17}" for name in ["time"] + [vector(name) for name in names])]
        for index, time in enumerate(grid):
            values = [time * NS] + [-columns[name][index] if name == "isup" else columns[name][index] for name in names]
            rows.append(" " + " ".join(f"{value: .10e}" for value in values))
        Path(path).write_text("\n".join(rows) + "\n")


def first_read(schedule):
    return schedule.reads()[0].edge


def last_read(schedule):
    return schedule.reads()[-1].edge


def toggling_bit(schedule, edge, last):
    """The lowest or highest bit of Q that a read at edge must toggle."""
    reads = schedule.reads()
    position = [access.edge for access in reads].index(edge)
    before = reads[position - 1].data if position else 0
    toggling = [bit for bit in range(BITS) if ((before ^ reads[position].data) >> bit) & 1]
    return toggling[-1] if last else toggling[0]


class WaveformReaderTest(unittest.TestCase):

    HEADER = " time              V(CLK)            i(vsup)"
    ROWS = [
        " 0.0000000000e+00  0.0000000000e+00 -1.0000000000e-03",
        " 1.0000000000e-09  1.8000000000e+00 -2.0000000000e-03",
        " 2.0000000000e-09  1.8000000000e+00 -4.0000000000e-03",
    ]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="wursense_measure_")
        self.addCleanup(self.folder.cleanup)

    def file(self, lines):
        path = Path(self.folder.name) / "waveforms.dat"
        path.write_text("".join(line + "\n" for line in lines))
        return path

    def test_reads_a_wrdata_file(self):
        wave = read(self.file([self.HEADER] + self.ROWS))
        self.assertEqual(wave.time, [0.0, 1e-9, 2e-9])
        self.assertEqual(wave.trace("v(clk)"), [0.0, 1.8, 1.8])
        self.assertEqual(wave.trace("I(VSUP)"), [-1e-3, -2e-3, -4e-3])

    def test_interpolation_crossing_and_average(self):
        wave = Waveforms([0.0, 1e-9, 3e-9, 4e-9], {"x": [0.0, 2.0, 2.0, 0.0]})
        self.assertAlmostEqual(wave.value("x", 0.25e-9), 0.5)
        self.assertAlmostEqual(wave.value("x", 3.75e-9), 0.5)
        self.assertAlmostEqual(wave.crossing("x", 0.5, True, 0.0, 4e-9) / NS, 0.25)
        self.assertAlmostEqual(wave.crossing("x", 0.5, False, 0.0, 4e-9) / NS, 3.75)
        self.assertAlmostEqual(wave.crossing("x", 1.5, False, 2e-9, 4e-9) / NS, 3.25)
        self.assertIsNone(wave.crossing("x", 0.5, True, 0.5e-9, 4e-9))
        self.assertIsNone(wave.crossing("x", 0.5, False, 0.0, 3.5e-9))
        self.assertAlmostEqual(wave.average("x", 0.0, 4e-9), 1.5)
        self.assertAlmostEqual(wave.average("x", 0.5e-9, 1e-9), 1.5)
        self.assertAlmostEqual(wave.average("x", 1e-9, 3e-9), 2.0)

    def test_outside_the_run_fails(self):
        wave = Waveforms([0.0, 1e-9], {"x": [0.0, 1.0]})
        with self.assertRaises(WaveformError):
            wave.value("x", 2e-9)
        with self.assertRaises(WaveformError):
            wave.average("x", 0.5e-9, 2e-9)

    def test_average_across_a_step_at_a_repeated_time(self):
        # the reader takes a repeated time stamp, so a step stored as two rows must integrate as a step
        wave = read(self.file([" time              v(x)",
                               " 0.0000000000e+00  0.0000000000e+00",
                               " 1.0000000000e-09  0.0000000000e+00",
                               " 1.0000000000e-09  1.0000000000e+00",
                               " 2.0000000000e-09  1.0000000000e+00"]))
        self.assertAlmostEqual(wave.average("v(x)", 0.0, 2e-9), 0.5)

    def test_missing_file_fails(self):
        with self.assertRaises(WaveformError):
            read(Path(self.folder.name) / "nothing.dat")

    def test_empty_and_one_line_files_fail(self):
        for lines in ([], [self.HEADER], [self.ROWS[0]]):
            with self.subTest(lines=lines), self.assertRaises(WaveformError):
                read(self.file(lines))

    def test_garbled_lines_fail(self):
        cases = {
            "not a number": " 1.0000000000e-09  1.8000000000e+00 -2.0000000000e-O3",
            "missing field": " 1.0000000000e-09  1.8000000000e+00",
            "extra field": " 1.0000000000e-09  1.8000000000e+00 -2.0000000000e-03  0.0000000000e+00",
            "blank": "",
            "nan": " 1.0000000000e-09  nan -2.0000000000e-03",
            "infinite": " 1.0000000000e-09  1.8000000000e+00 -inf",
            "time backwards": " -1.0000000000e-09  1.8000000000e+00 -2.0000000000e-03",
        }
        for name, line in cases.items():
            with self.subTest(name), self.assertRaises(WaveformError):
                read(self.file([self.HEADER, self.ROWS[0], line, self.ROWS[2]]))

    def test_header_without_time_or_with_a_repeated_name_fails(self):
        for header in (" v(clk)  i(vsup)  v(q0)", " time  v(clk)  v(clk)", self.ROWS[0]):
            with self.subTest(header=header), self.assertRaises(WaveformError):
                read(self.file([header] + self.ROWS))

    def test_missing_trace_fails(self):
        wave = read(self.file([self.HEADER] + self.ROWS))
        with self.assertRaises(WaveformError):
            wave.trace("v(q0)")
        with self.assertRaises(WaveformError):
            measure.by_trace(wave)


class FixtureVectorTest(unittest.TestCase):

    def written_vectors(self):
        text = (ROOT / "benches" / "fixture.spice").read_text()
        vectors = set()
        loop = None
        for line in text.splitlines():
            line = line.strip()
            words = line.split()
            if words[:1] == ["foreach"]:
                loop = words[2:]
            elif words[:1] == ["end"]:
                loop = None
            elif line.startswith("set traces = ("):
                for name in line.split("(", 1)[1].rsplit(")", 1)[0].split():
                    if name == "$traces":
                        continue
                    if loop:
                        vectors.update(name.replace("$n", index) for index in loop)
                    else:
                        vectors.add(name)
        self.assertIn("wrdata waveforms.dat $traces", text)
        self.assertIn("set wr_singlescale", text)
        self.assertIn("set wr_vecnames", text)
        return vectors

    def test_every_trace_is_written_under_its_probe_name(self):
        written = self.written_vectors()
        self.assertEqual(sorted(measure.TRACES), sorted(NAMES))
        for name in NAMES:
            with self.subTest(name):
                self.assertEqual(measure.probe(name), vector(name))
                self.assertIn(vector(name), written)


class FiguresCase(unittest.TestCase):
    """A synthetic run of one schedule, and the same run with some of its attributes changed."""

    schedule_of = None

    @classmethod
    def setUpClass(cls):
        cls.schedule = cls.schedule_of()
        cls.clean = Synthetic(cls.schedule).figures()

    def run_with(self, **faults):
        synthetic = Synthetic(self.schedule)
        for name, value in faults.items():
            setattr(synthetic, name, value)
        return synthetic.figures()


class PatternFiguresTest(FiguresCase):

    schedule_of = staticmethod(pattern)

    def window_ns(self, edge):
        return self.schedule.edges[edge] + PERIOD_NS - 0.5 - (self.schedule.edges[edge] + CLOCK_LAG_NS)

    def test_clean_run(self):
        self.assertEqual(self.clean["errors"], 0)
        self.assertEqual(self.clean["hold_errors"], 0)
        self.assertAlmostEqual(self.clean["tck_dout_ns"], ACCESS_NS, places=4)
        self.assertAlmostEqual(self.clean["split_mv"], 1e3 * BITLINE_SPLIT, places=2)
        self.assertAlmostEqual(self.clean["isolation_lead_ps"], 1e3 * ISOLATION_LEAD_NS, places=2)
        self.assertAlmostEqual(self.clean["sae_edge_ps"], 1e3 * SAE_EDGE_NS, places=2)
        self.assertAlmostEqual(self.clean["saiso_lag_ps"], 1e3 * (SAE_NS - SAISO_NS), places=2)
        self.assertAlmostEqual(self.clean["read_power_mw"], 1e3 * VDD * READ_CURRENT, places=5)

    def test_one_wrong_bit_counts_one(self):
        first, last = first_read(self.schedule), last_read(self.schedule)
        data = {access.edge: access.data for access in self.schedule.reads()}
        zero = [bit for bit in range(BITS) if not (data[first] >> bit) & 1][0]
        one = [bit for bit in range(BITS) if (data[last] >> bit) & 1][-1]
        for fault in [(first, zero), (last, one)]:
            with self.subTest(fault=fault):
                figures = self.run_with(wrong={fault})
                self.assertEqual(figures["errors"], 1)
                self.assertEqual(figures["hold_errors"], 0)
        self.assertEqual(self.run_with(wrong={(first, zero), (last, one)})["errors"], 2)

    def test_change_of_q_during_a_write_after_a_read(self):
        writes = [access.edge for access in self.schedule.accesses if access.write and access.edge > first_read(self.schedule)]
        for fault in [(writes[0], 0), (writes[-1], 15)]:
            with self.subTest(fault=fault):
                figures = self.run_with(hold={fault})
                self.assertEqual(figures["hold_errors"], 1)
                self.assertEqual(figures["errors"], 0)
        self.assertEqual(self.run_with(hold={(writes[0], 3), (writes[1], 3)})["hold_errors"], 2)
        # before the first read there is no word to hold
        self.assertEqual(self.run_with(hold={(1, 3)})["hold_errors"], 0)

    def test_access_time_is_the_slowest_bit(self):
        first, last = first_read(self.schedule), last_read(self.schedule)
        for edge, bit in [(first, toggling_bit(self.schedule, first, False)), (last, toggling_bit(self.schedule, last, True))]:
            with self.subTest(edge=edge, bit=bit):
                self.assertAlmostEqual(self.run_with(delays={(edge, bit): 2.0 * ACCESS_NS})["tck_dout_ns"],
                                       2.0 * ACCESS_NS, places=4)

    def test_bit_that_never_switches_is_slower_than_the_window(self):
        # another bit of the same read switches 0.1 ns before the window closes
        first, last = first_read(self.schedule), last_read(self.schedule)
        for edge, stuck, late in [(first, toggling_bit(self.schedule, first, False), toggling_bit(self.schedule, first, True)),
                                  (last, toggling_bit(self.schedule, last, True), toggling_bit(self.schedule, last, False))]:
            with self.subTest(edge=edge, bit=stuck):
                window = self.window_ns(edge)
                figures = self.run_with(stuck={(edge, stuck)}, delays={(edge, late): window - 0.1})
                self.assertGreaterEqual(figures["tck_dout_ns"], window - 1e-6)
                self.assertEqual(figures["errors"], 1)

    def test_split_is_the_smaller_of_bitline_and_latch(self):
        edge = 32
        self.assertAlmostEqual(self.run_with(latch={(edge, 7): 0.2})["split_mv"], 200.0, places=2)
        self.assertAlmostEqual(self.run_with(bitline={(edge, 7): 0.2})["split_mv"], 200.0, places=2)

    def test_smallest_split_in_the_first_and_last_column(self):
        first, last = first_read(self.schedule), last_read(self.schedule)
        for kind in ("bitline", "latch"):
            for edge, column in [(first, 0), (last, COLUMNS - 1)]:
                with self.subTest(kind=kind, edge=edge, column=column):
                    figures = self.run_with(**{kind: {(edge, column): 0.12, (edge, 5): 0.2}})
                    self.assertAlmostEqual(figures["split_mv"], 120.0, places=2)

    def test_wrong_signed_split_is_negative(self):
        edge = first_read(self.schedule)
        data = self.schedule.access_at(edge).data
        for kind in ("bitline", "latch"):
            for column in (0, 1):
                with self.subTest(kind=kind, data_bit=(data >> column) & 1):
                    figures = self.run_with(**{kind: {(edge, column): -0.25}})
                    self.assertAlmostEqual(figures["split_mv"], -250.0, places=2)

    def test_isolation_lead_is_the_smallest_over_the_reads(self):
        # SAE at 0.2 VDD after SAISO at 0.8 VDD
        first, last = first_read(self.schedule), last_read(self.schedule)
        for edge, other in ((first, last), (last, first)):
            with self.subTest(edge=edge):
                lead = self.run_with(saiso={edge: SAE_NS - 0.1, other: SAE_NS - 0.15})["isolation_lead_ps"]
                self.assertAlmostEqual(lead, 1e3 * (SAE_FIFTH_NS - (SAE_NS - 0.1) - SAISO_HIGH_AFTER_NS), places=2)
        lead = self.run_with(saiso={last: SAE_NS + 0.02})["isolation_lead_ps"]
        self.assertAlmostEqual(lead, 1e3 * (SAE_FIFTH_NS - (SAE_NS + 0.02) - SAISO_HIGH_AFTER_NS), places=2)
        self.assertLess(lead, 0)

    def test_saiso_lag_is_the_mean_over_the_resolved_reads(self):
        reads = len(self.schedule.resolved_reads())
        for edge in (first_read(self.schedule), last_read(self.schedule)):
            with self.subTest(edge=edge):
                lag = self.run_with(saiso={edge: SAISO_NS - 0.2})["saiso_lag_ps"]
                self.assertAlmostEqual(lag, 1e3 * (SAE_NS - SAISO_NS + 0.2 / reads), places=2)

    def test_excursion_of_a_holding_bit(self):
        # edge 49 reads the word that edge 32 left on Q, so every bit holds; edge 17 holds the zeros
        self.assertEqual(self.clean["q_excursion_pct"], 0.0)
        self.assertEqual(self.schedule.access_at(49).data, self.schedule.access_at(32).data)
        for glitch in ({(49, 0): 0.2, (49, 15): 0.05}, {(49, 0): 0.05, (17, 15): 0.2}):
            with self.subTest(glitch=glitch):
                self.assertAlmostEqual(self.run_with(glitch=glitch)["q_excursion_pct"], 100 * 0.2 / VDD, places=4)

    def test_read_stepped_coarsely_is_refused(self):
        # the same piecewise-linear read, whose figures interpolate exactly, left with its ramp corners only
        for edge in (first_read(self.schedule), last_read(self.schedule)):
            with self.subTest(edge=edge), self.assertRaisesRegex(MeasureError, f"edge {edge} is not resolved"):
                self.run_with(coarse={edge})

    def test_one_long_step_across_a_measured_crossing_is_refused(self):
        edge = 32
        late = toggling_bit(self.schedule, edge, True)
        crossings = {"SAE at 0.2 VDD": SAE_FIFTH_NS, "SAE at 0.5 VDD": SAE_NS, "SAISO at 0.5 VDD": SAISO_NS,
                     f"Q{late}'s crossing": 1.7}
        for what, moment in crossings.items():
            with self.subTest(what):
                delays = {(edge, late): 1.7}
                with self.assertRaisesRegex(MeasureError, f"16 ps solver step across {what}"):
                    self.run_with(delays=delays, steps={(edge, moment): 0.016})
                figures = self.run_with(delays=delays, steps={(edge, moment): 0.014})
                self.assertAlmostEqual(figures["tck_dout_ns"], 1.7, places=4)
                self.assertAlmostEqual(figures["split_mv"], 1e3 * BITLINE_SPLIT, places=2)

    def test_long_step_between_crossings_is_refused(self):
        edge = last_read(self.schedule)
        with self.assertRaisesRegex(MeasureError, "inside its sense window"):
            self.run_with(steps={(edge, 1.2): 0.05})
        # the same step after the read's last Q crossing is outside its window
        self.assertEqual(self.run_with(steps={(edge, 1.7): 0.05})["errors"], 0)

    def test_read_power_counts_the_read_cycles_only(self):
        self.assertAlmostEqual(self.run_with(read_current=2.0 * READ_CURRENT)["read_power_mw"],
                               2e3 * VDD * READ_CURRENT, places=5)
        self.assertAlmostEqual(self.run_with(other_current=3.0 * OTHER_CURRENT)["read_power_mw"],
                               1e3 * VDD * READ_CURRENT, places=5)

    def test_missing_clock_edge_at_a_read_fails(self):
        for edge in (first_read(self.schedule), 20, last_read(self.schedule)):
            with self.subTest(edge=edge), self.assertRaises(MeasureError):
                self.run_with(missing_clock={edge})

    def test_resolved_reads(self):
        # rows 0 and 15 in both polarities, edge 49 holding every bit of Q, and 0x5555 read after 0xAAAA
        self.assertEqual(self.schedule.resolved, (17, 19, 32, 49, 54, 56, 64))
        self.assertEqual([(self.schedule.access_at(edge).address, self.schedule.access_at(edge).data)
                          for edge in self.schedule.resolved],
                         [(0, 0x5555), (2, 0x5555), (15, 0xAAAA), (0, 0xAAAA), (5, 0x5555), (7, 0x5555), (15, 0x5555)])
        for edge in (19, 54, 56):
            self.assertEqual(self.schedule.access_at(edge - 1).data, 0xAAAA)

    def test_unresolved_reads_count_errors_only(self):
        # a coarse read with a small split and a slow bit is not judged, its wrong bit is
        edge = 20
        slow = toggling_bit(self.schedule, edge, True)
        figures = self.run_with(coarse={edge}, bitline={(edge, 3): 0.05}, delays={(edge, slow): 3.0 * ACCESS_NS})
        self.assertAlmostEqual(figures["split_mv"], 1e3 * BITLINE_SPLIT, places=2)
        self.assertAlmostEqual(figures["tck_dout_ns"], ACCESS_NS, places=4)
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(self.run_with(coarse={edge}, wrong={(edge, slow)})["errors"], 1)

    def test_missing_clock_edge_at_a_write_fails(self):
        for edge in (1, 33):
            with self.subTest(edge=edge), self.assertRaises(MeasureError):
                self.run_with(missing_clock={edge})

    def test_sae_that_never_rises_fails(self):
        for edge in (first_read(self.schedule), last_read(self.schedule)):
            with self.subTest(edge=edge), self.assertRaises(MeasureError):
                self.run_with(silent_sae={edge})

    def test_missing_trace_fails(self):
        wave = Synthetic(self.schedule).waves()
        del wave.columns["saoutb15"]
        with self.assertRaises(WaveformError):
            pattern_figures(wave, self.schedule, VDD)


class PowerdownFiguresTest(FiguresCase):

    schedule_of = staticmethod(powerdown)

    def test_clean_run(self):
        self.assertAlmostEqual(self.clean["pd_current_ua"], 1e6 * PD_CURRENT, places=4)
        self.assertAlmostEqual(self.clean["ready_ns"], READY_NS, places=4)
        self.assertAlmostEqual(self.clean["droop_mv"], 1e3 * BITLINE_DROOP, places=3)
        self.assertEqual(self.clean["first_read_errors"], 0)
        self.assertEqual(self.clean["errors"], 0)
        self.assertAlmostEqual(self.clean["vddp_release_mv"], 1e3 * VDDP_AT_RELEASE, places=3)

    def test_current_over_the_window_only(self):
        self.assertAlmostEqual(self.run_with(pd_current=2.0 * PD_CURRENT)["pd_current_ua"], 2e6 * PD_CURRENT, places=4)
        self.assertAlmostEqual(self.run_with(other_current=3.0 * OTHER_CURRENT)["pd_current_ua"], 1e6 * PD_CURRENT, places=4)

    def test_ready_from_pd_falling(self):
        self.assertAlmostEqual(self.run_with(ready_ns=READY_NS / 2)["ready_ns"], READY_NS / 2, places=4)

    def test_droop_is_the_lowest_bitline_below_the_supply(self):
        for name in (BITLINES[0], BITLINES[-1]):
            with self.subTest(name):
                droop = self.run_with(droop={name: 0.015, "bl7": 0.009})["droop_mv"]
                self.assertAlmostEqual(droop, 15.0, places=3)

    def test_no_droop_when_every_bitline_is_at_or_above_the_supply(self):
        for level in (0.0, -0.01):
            with self.subTest(level=level):
                droop = self.run_with(droop={name: level for name in BITLINES})["droop_mv"]
                self.assertEqual(droop, 0.0)

    def test_read_errors(self):
        first, last = first_read(self.schedule), last_read(self.schedule)
        figures = self.run_with(wrong={(first, 2)})
        self.assertEqual((figures["first_read_errors"], figures["errors"]), (1, 1))
        figures = self.run_with(wrong={(last, 9), (last, 12)})
        self.assertEqual((figures["first_read_errors"], figures["errors"]), (0, 2))

    def test_ready_that_never_rises_fails(self):
        with self.assertRaises(MeasureError):
            self.run_with(ready_ns=None)

    def test_ready_after_the_first_read_fails(self):
        edges = self.schedule.edges
        late = edges[first_read(self.schedule)] + 0.2 - (self.schedule.pd_release_ns + PD_LAG_NS)
        with self.assertRaises(MeasureError):
            self.run_with(ready_ns=late)

    def test_missing_clock_edge_at_a_read_fails(self):
        with self.assertRaises(MeasureError):
            self.run_with(missing_clock={first_read(self.schedule)})

    def test_missing_clock_edge_in_the_current_window_fails(self):
        low, high = self.schedule.current_window
        inside = [index for index, edge in enumerate(self.schedule.edges) if low < edge < high]
        with self.assertRaises(MeasureError):
            self.run_with(missing_clock={inside[0]})

    def test_sae_that_never_rises_fails(self):
        with self.assertRaises(MeasureError):
            self.run_with(silent_sae={last_read(self.schedule)})

    def test_clean_run_has_no_excursion(self):
        self.assertEqual(self.clean["q_excursion_pct"], 0.0)

    def holding(self, edge, value):
        """The lowest and highest bits of Q that hold value through the read at edge."""
        reads = self.schedule.reads()
        position = [access.edge for access in reads].index(edge)
        before = reads[position - 1].data if position else 0
        bits = [bit for bit in range(BITS)
                if not ((before ^ reads[position].data) >> bit) & 1 and (before >> bit) & 1 == value]
        return bits[0], bits[-1]

    def test_excursion_is_the_largest_of_a_holding_bit(self):
        # word 15 read twice, then word 5 with half its bits in common, and the first read after READY
        repeat, half = last_read(self.schedule) - 1, last_read(self.schedule)
        self.assertEqual(self.schedule.access_at(repeat).data, self.schedule.access_at(repeat - 1).data)
        self.assertEqual(bin(self.schedule.access_at(half).data ^ self.schedule.access_at(repeat).data).count("1"), 8)
        self.assertEqual(self.schedule.resolved, (repeat, half))
        for edge, values in ((repeat, (0, 1)), (half, (0, 1))):
            for value in values:
                low, high = self.holding(edge, value)
                with self.subTest(edge=edge, value=value):
                    figures = self.run_with(glitch={(edge, low): 0.09, (edge, high): 0.27})
                    self.assertAlmostEqual(figures["q_excursion_pct"], 100 * 0.27 / VDD, places=4)
                    figures = self.run_with(glitch={(edge, low): 0.27, (edge, high): 0.09})
                    self.assertAlmostEqual(figures["q_excursion_pct"], 100 * 0.27 / VDD, places=4)
                    self.assertEqual(figures["errors"], 0)

    def test_reads_before_the_last_two_count_errors_only(self):
        # a glitch or a coarse step in the first read after READY is not judged, a wrong bit is
        first = first_read(self.schedule)
        low, _ = self.holding(first, 0)
        figures = self.run_with(glitch={(first, low): 0.5}, coarse={first})
        self.assertEqual(figures["q_excursion_pct"], 0.0)
        self.assertEqual(self.run_with(coarse={first}, wrong={(first, low)})["first_read_errors"], 1)

    def test_read_of_the_same_word_is_held_resolved_after_sae(self):
        repeat = last_read(self.schedule) - 1
        with self.assertRaisesRegex(MeasureError, f"edge {repeat} is not resolved"):
            self.run_with(coarse={repeat})
        with self.assertRaisesRegex(MeasureError, "inside its sense window"):
            self.run_with(steps={(repeat, 1.4): 0.05})


class EveryReadFiguresTest(unittest.TestCase):
    """A pattern run with every read resolved, against the reads that CI resolves."""

    def setUp(self):
        self.schedule = pattern()
        self.ci_reads = set(self.schedule.resolved)
        self.schedule.resolved = None

    def figures(self, **faults):
        synthetic = Synthetic(self.schedule)
        for name, value in faults.items():
            setattr(synthetic, name, value)
        return measure.every_read_figures(synthetic.waves(), self.schedule, VDD, self.ci_reads)

    def test_clean_run_has_no_gap(self):
        figures, reads = self.figures()
        self.assertEqual(len(reads), 32)
        self.assertAlmostEqual(figures["split_gap_mv"], 0.0, places=6)
        self.assertAlmostEqual(figures["access_gap_ps"], 0.0, places=6)
        self.assertAlmostEqual(figures["split_mv"], 1e3 * BITLINE_SPLIT, places=2)

    def test_worst_read_outside_the_ci_reads(self):
        figures, _ = self.figures(bitline={(20, 3): 0.12}, delays={(21, toggling_bit(self.schedule, 21, False)): 1.56})
        self.assertAlmostEqual(figures["split_mv"], 120.0, places=2)
        self.assertAlmostEqual(figures["split_gap_mv"], 1e3 * BITLINE_SPLIT - 120.0, places=2)
        self.assertAlmostEqual(figures["access_gap_ps"], 60.0, places=2)

    def test_worst_read_inside_the_ci_reads(self):
        figures, _ = self.figures(bitline={(32, 3): 0.12, (20, 5): 0.2},
                                  delays={(64, toggling_bit(self.schedule, 64, True)): 1.6,
                                          (21, toggling_bit(self.schedule, 21, False)): 1.56})
        self.assertAlmostEqual(figures["split_gap_mv"], 0.0, places=6)
        self.assertAlmostEqual(figures["access_gap_ps"], 0.0, places=6)
        self.assertAlmostEqual(figures["tck_dout_ns"], 1.6, places=4)

    def test_every_read_must_be_resolved(self):
        with self.assertRaisesRegex(MeasureError, "edge 20 is not resolved"):
            self.figures(coarse={20})

    def test_ci_read_that_is_no_read_fails(self):
        self.ci_reads = {17, 33}
        with self.assertRaisesRegex(MeasureError, "not all reads"):
            self.figures()

    def test_read_table(self):
        _, reads = self.figures(bitline={(20, 3): 0.12})
        lines = measure.read_table(reads).splitlines()
        self.assertEqual(lines[0], "edge,errors,access_ns,split_mv,excursion_mv")
        self.assertEqual(len(lines), 33)
        self.assertEqual(lines[4], "20,0,1.5000,120.00,0.00")


def run_measure(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "wursense.measure", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


class CommandLineTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="wursense_measure_")
        cls.root = Path(cls.folder.name)
        Synthetic(pattern()).write(cls.root / "pattern.dat")
        Synthetic(pattern()).write(cls.root / "no_sae.dat", drop={"v(xdut.sae)"})
        (cls.root / "run").mkdir()
        Synthetic(powerdown()).write(cls.root / "run" / "waveforms.dat")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_pattern_file(self):
        result = run_measure("pattern", str(self.root / "pattern.dat"), environment={"SIGNOFF_VDD": "1.8"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(figures["hold_errors"], 0)
        self.assertAlmostEqual(figures["tck_dout_ns"], ACCESS_NS, places=4)
        self.assertAlmostEqual(figures["split_mv"], 1e3 * BITLINE_SPLIT, places=2)
        self.assertAlmostEqual(figures["isolation_lead_ps"], 1e3 * ISOLATION_LEAD_NS, places=2)
        self.assertAlmostEqual(figures["sae_edge_ps"], 1e3 * SAE_EDGE_NS, places=2)
        self.assertAlmostEqual(figures["read_power_mw"], 1e3 * VDD * READ_CURRENT, places=5)

    def test_every_read_of_the_pattern(self):
        result = run_measure("pattern_resolved", str(self.root / "pattern.dat"), environment={"SIGNOFF_VDD": "1.8"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        self.assertEqual((figures["errors"], figures["split_gap_mv"], figures["access_gap_ps"]), (0, 0, 0))
        table = (self.root / measure.READ_TABLE).read_text().splitlines()
        self.assertEqual([line.split(",")[0] for line in table[1:]], [str(edge) for edge in range(17, 33)] + [str(edge) for edge in range(49, 65)])

    def test_powerdown_file_in_the_signoff_folder(self):
        environment = {"SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(self.root / "run")}
        result = run_measure("powerdown", environment=environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        self.assertAlmostEqual(figures["pd_current_ua"], 1e6 * PD_CURRENT, places=4)
        self.assertAlmostEqual(figures["ready_ns"], READY_NS, places=4)
        self.assertAlmostEqual(figures["droop_mv"], 1e3 * BITLINE_DROOP, places=3)
        self.assertEqual(figures["first_read_errors"], 0)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["vddp_release_mv"], 1e3 * VDDP_AT_RELEASE, places=3)

    def test_failures_exit_nonzero(self):
        vdd = {"SIGNOFF_VDD": "1.8"}
        (self.root / "nan.dat").write_text(" time  v(clk)\n 0.0  0.0\n 1e-9  nan\n")
        cases = {
            "missing file": (["pattern", str(self.root / "nothing.dat")], vdd),
            "garbled file": (["pattern", str(self.root / "nan.dat")], vdd),
            "missing trace": (["pattern", str(self.root / "no_sae.dat")], vdd),
            "wrong bench for the file": (["powerdown", str(self.root / "pattern.dat")], vdd),
            "no SIGNOFF_VDD": (["pattern", str(self.root / "pattern.dat")], {}),
            "SIGNOFF_VDD not a number": (["pattern", str(self.root / "pattern.dat")], {"SIGNOFF_VDD": "typ"}),
            "unknown bench": (["standby", str(self.root / "pattern.dat")], vdd),
            "no bench": ([], vdd),
        }
        for name, (arguments, environment) in cases.items():
            with self.subTest(name):
                result = run_measure(*arguments, environment=environment)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertNotEqual(result.stderr, "")


def pwl_sources(path):
    """{signal: [(time_ns, 0 or 1), ...]} of a stimulus deck."""
    sources = {}
    lines = Path(path).read_text().splitlines()
    for line in lines[1:]:
        match = re.fullmatch(r"V(\w+) (\w+) 0 pwl\((.*)\)", line)
        if match is None:
            raise AssertionError(f"not a PWL source: {line}")
        signal, node, body = match.groups()
        if node != f"{signal.lower()}_s":
            raise AssertionError(f"V{signal} drives {node}")
        tokens = body.split()
        points = []
        for time, level in zip(tokens[::2], tokens[1::2]):
            if not time.endswith("n") or level not in ("0", "{vdd}"):
                raise AssertionError(f"V{signal}: {time} {level}")
            points.append((float(time[:-1]), int(level == "{vdd}")))
        sources[signal] = points
    return sources


def transitions(points):
    return [(start, stop, high) for (start, low), (stop, high) in zip(points, points[1:]) if low != high]


def level(points, time):
    """The level of a source at a time outside its ramps."""
    index = bisect.bisect_right([point[0] for point in points], time)
    if index < len(points) and points[index][1] != points[index - 1][1]:
        raise AssertionError(f"{time} ns lies inside a ramp")
    return points[index - 1][1]


def inputs(sources, time):
    address = sum(level(sources[f"A{bit}"], time) << bit for bit in range(4))
    data = sum(level(sources[f"D{bit}"], time) << bit for bit in range(BITS))
    return level(sources["EN"], time), level(sources["WE"], time), address, data


INPUTS = ["EN", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]


class StimulusTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.schedules = {"pattern": pattern(), "powerdown": powerdown()}
        cls.sources = {}
        with tempfile.TemporaryDirectory(prefix="wursense_stimulus_") as folder:
            for name, schedule in cls.schedules.items():
                path = Path(folder) / f"{name}_stimulus.spice"
                stimulus.write(schedule, path)
                cls.sources[name] = pwl_sources(path)

    def test_clock_edges_at_the_schedule_times(self):
        for name, schedule in self.schedules.items():
            with self.subTest(name):
                edges = transitions(self.sources[name]["CLK"])
                self.assertEqual([start for start, _, high in edges if high], schedule.edges)
                self.assertEqual([start for start, _, high in edges if not high],
                                 [edge + PERIOD_NS / 2 for edge in schedule.edges])
                for start, stop, _ in edges:
                    self.assertAlmostEqual(stop - start, 0.2)

    def test_inputs_settle_one_ns_after_the_previous_edge(self):
        for name, schedule in self.schedules.items():
            for signal in INPUTS:
                for start, stop, _ in transitions(self.sources[name][signal]):
                    with self.subTest(name=name, signal=signal, time=start):
                        previous = max([0.0] + [edge for edge in schedule.edges if edge < start])
                        self.assertAlmostEqual(start - previous, 1.0)
                        self.assertLessEqual(stop, previous + 1.2 + 1e-9)

    def test_pattern_inputs_at_every_edge(self):
        schedule = self.schedules["pattern"]
        for index, edge in enumerate(schedule.edges):
            access = schedule.access_at(index)
            expected = (1, int(access.write), access.address, access.data) if access else (0, 0, 0, 0)
            with self.subTest(edge=index):
                self.assertEqual(inputs(self.sources["pattern"], edge), expected)

    def test_powerdown_inputs_at_every_edge(self):
        schedule = self.schedules["powerdown"]
        for index, edge in enumerate(schedule.edges):
            access = schedule.access_at(index)
            if access:
                expected = (1, int(access.write), access.address, access.data)
            elif 17 < index < 30:
                # a write of zeros to word 9 from the edge after the PD write to the first read
                expected = (1, 1, 9, 0x0000)
            else:
                expected = (0, 0, 0, 0)
            with self.subTest(edge=index):
                self.assertEqual(inputs(self.sources["powerdown"], edge), expected)

    def test_address_derived_data_in_every_word(self):
        schedule = self.schedules["powerdown"]
        sources = self.sources["powerdown"]
        words = {}
        for word in range(16):
            expected = int(f"{15 - word:x}{word:x}{15 - word:x}{word:x}", 16)
            self.assertEqual(address_word(word), expected)
            enable, write, address, data = inputs(sources, schedule.edges[1 + word])
            self.assertEqual((enable, write, address, data), (1, 1, word, expected))
            words[word] = data
        self.assertEqual(address_word(5), 0xA5A5)
        self.assertEqual(len(set(words.values())), 16)

        # word 5 is written again on the PD edge with its inverse, and every word is read back
        self.assertEqual(inputs(sources, schedule.edges[17]), (1, 1, 5, 0x5A5A))
        words[5] = 0x5A5A
        reads = schedule.reads()
        self.assertEqual(reads[0].address, 5)
        self.assertEqual(sorted(access.address for access in reads[:16]), list(range(16)))
        self.assertEqual([access.address for access in reads[15:]], [15, 15, 5])
        for access in reads:
            self.assertEqual(access.data, words[access.address])

    def test_pd_released_two_ns_after_its_edge(self):
        schedule = self.schedules["powerdown"]
        edges = schedule.edges
        pd = self.sources["powerdown"]["PD"]
        changes = [(round(start, 6), round(stop, 6), high) for start, stop, high in transitions(pd)]
        self.assertEqual(changes, [(edges[16] + 1.0, round(edges[16] + 1.2, 6), 1),
                                   (edges[28] + 2.0, round(edges[28] + 2.2, 6), 0)])
        self.assertEqual(schedule.pd_release_ns, edges[28] + 2.0)
        for index, edge in enumerate(edges):
            with self.subTest(edge=index):
                self.assertEqual(level(pd, edge), int(17 <= index <= 28))
        self.assertEqual(self.sources["pattern"]["PD"], [(0.0, 0)])

    def test_discharge_and_reset(self):
        self.assertEqual(transitions(self.sources["powerdown"]["DIS"]), [(196.0, 196.2, 1), (226.0, 226.2, 0)])
        self.assertNotIn("DIS", self.sources["pattern"])
        for name in self.schedules:
            self.assertEqual(transitions(self.sources[name]["RST_N"]), [(3.0, 3.2, 1)])

    def test_sources_of_each_bench(self):
        for name in self.schedules:
            self.assertEqual(set(self.sources[name]),
                             set(INPUTS) | {"CLK", "PD", "RST_N", "RESOLVE"} | ({"DIS"} if name == "powerdown" else set()))

    def test_resolve_marks_the_measured_reads(self):
        # seven reads of the pattern bench, the last two of the powerdown bench, changing while CLK is low
        edges = [self.schedules["pattern"].edges[index] for index in (17, 19, 32, 49, 54, 56, 64)]
        self.assertEqual(transitions(self.sources["pattern"]["RESOLVE"]),
                         [change for edge in edges for change in ((edge - 3.0, edge - 2.8, 1), (edge + 7.0, edge + 7.2, 0))])
        schedule = self.schedules["powerdown"]
        edges = [schedule.edges[index] for index in schedule.resolved]
        self.assertEqual(transitions(self.sources["powerdown"]["RESOLVE"]),
                         [(edges[0] - 3.0, edges[0] - 2.8, 1), (edges[1] + 7.0, edges[1] + 7.2, 0)])

    def test_command_line(self):
        with tempfile.TemporaryDirectory(prefix="wursense_stimulus_") as folder, \
                contextlib.redirect_stderr(io.StringIO()):
            path = str(Path(folder) / "out.spice")
            self.assertEqual(stimulus.main(["stimulus", "standby", path]), 2)
            self.assertEqual(stimulus.main(["stimulus", "pattern"]), 2)
            self.assertFalse(Path(path).exists())
            self.assertEqual(stimulus.main(["stimulus", "powerdown", path]), 0)
            self.assertEqual(pwl_sources(path), self.sources["powerdown"])


if __name__ == "__main__":
    unittest.main()
