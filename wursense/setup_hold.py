"""Setup and hold of the macro's inputs, found by bisection on the whole macro.

One ngspice session a corner loads the macro once, and every step alters the input sources and
simulates the same 40 clock edges again. Each search moves the change of one input, or of all four
address bits at once, against its edge of CLK, and every search of the schedule moves in the same
step, because each has its own cycles and words. Python judges each step from the waveforms and logs
what it saw, so that the whole search can be checked again from the log alone. A last step puts every
puts the address of one read a code inside its setup and every other search at its safe end, and
logs the access time of that read beside that of a read whose inputs changed well ahead of its edge.

    python3 -m wursense.setup_hold                   the command bench (signoff sets $SIGNOFF_*)
    python3 -m wursense.setup_hold table DIR ...     one table from the steps.log in each DIR
"""

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from wursense import cpu
from wursense.measure import MAX_STEP_S, SAMPLE_BEFORE_EDGE_NS
from wursense.schedule import BITS, PERIOD_NS, WORDS
from wursense.stimulus import EDGE_NS
from wursense.waveform import WaveformError, read

ROOT = Path(__file__).resolve().parents[1]
MACRO_FILES = (ROOT / "cells" / "sram16x16.spice", ROOT / "cells" / "array.spice")
FIXTURE = ROOT / "benches" / "fixture.spice"

FIRST_EDGE_NS = 5.0
EDGES = 40
PD_PRELUDE_NS = 0.5
RESET_RELEASE_NS = 1.0
# Each step starts from its initial conditions (uic), the preset cells and 0 V everywhere else, so the
# macro powers up with RST_N low before the first edge. With the hold delays the operating point at
# ff, 1.98 V and -40 C did not converge (true gmin stepping ended with the bench's clock buffer at
# mid-rail), and ngspice's fallback, a transient operating point, drops the .ic presets.
# Inputs take the next edge's levels as CLK falls, where a hold search's input also returns: one
# burst of activity a cycle costs the solver fewer steps than two.
CHANGE_NS = PERIOD_NS / 2
READY_SAMPLE_NS = 2.5
END_AFTER_LAST_EDGE_NS = 2.5
# The solver stepped 50 to 65 ps where the input latches and the sequencer's flops close, and with
# the step held to 10 ps there the searches' ends moved by more than a code (design notes). A source
# of breakpoints alone holds it around every edge that a search moves an input against, and around
# the reference read of the access step. The window starts before the earliest change of a bracket
# (0.96 ns ahead of the edge), so that the change's crossing at the pin is resolved as well.
TICK_NS = 0.01
TICK_WINDOW_NS = (-1.0, 0.8)
# The access step ticks on until Q has settled: the pattern bench's reads take 1.1 to 2.5 ns from
# CLK to Q, and a read whose address is at its setup takes longer.
ACCESS_TICK_END_NS = 4.0
# ngspice refuses an alter of 1000 values or more with a bare note, "alter: too many args", and runs
# the old source on, so the access step's ticks go on two sources of their own and every alter is
# counted.
ALTER_VALUES = 990
HIGH_SHARE = 0.7
LOW_SHARE = 0.3
# an access fails on any other wordline above this
WORDLINE_LIMIT_V = 0.3

RESOLUTION_NS = 0.02
CODES = 64
# Lower end of each bracket, which must fail; CODES codes above it must pass. Without the hold delays
# the make timing run of 11eca80 put the latched inputs' setup at -0.43 to -0.14 ns and their hold at
# 0.20 to 0.52 ns, and PD's at 0.10 to 0.19 ns and 0.02 to 0.03 ns. The delays, 0.25 to 0.71 ns on
# the kit's cell netlists, move the latched inputs' setup later and their hold earlier by as much, and
# their brackets moved with them, the setup's by 0.64 ns and the hold's by 0.32 ns.
LOW_NS = {("A", "setup"): -0.32, ("D", "setup"): -0.32, ("EN", "setup"): -0.32, ("WE", "setup"): -0.32,
          ("A", "hold"): -0.64, ("D", "hold"): -0.64, ("EN", "hold"): -0.64, ("WE", "hold"): -0.64,
          ("PD", "setup"): -0.64, ("PD", "hold"): -0.64}

# Data words, each eight bits from every other and sixteen from its complement. The words that a
# search reads differ from every word that Q can hold before it, whichever searches failed. STRAY,
# which the address setup search writes, is eight bits from each of them, so that a write that strays
# into any other word changes it.
R0, R1, S0, S1, U0, U1, W0, W1 = 0x0F0F, 0xF0F0, 0x00FF, 0xFF00, 0x3333, 0xCCCC, 0x5555, 0xAAAA
STRAY = 0x6996

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
DECK = "setup_hold.sp"
STEP_LOG = "steps.log"
SESSION_LOG = "ngspice.log"
DONE = "@@setup_hold_done"
NGSPICE_TROUBLE = re.compile(r"error|failed|not available|no such|too small|too many|singular|transient op|abort",
                             re.IGNORECASE)

INPUTS = ("A", "D", "EN", "WE", "PD")
SIGNALS = ["EN", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)] + ["PD"]
ACCESS_SEARCH = "a_setup_read"
ACCESS_TICKS = ("VTICKSETUP", "VTICKREFERENCE")
# The first passing code of a setup is a code from failing, and at ss_low_hot the read failed there
# once the other searches sat at their own last codes, so the access step keeps a code of margin.
ACCESS_MARGIN = 1


class SetupHoldError(Exception):
    pass


def edge_ns(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


def end_ns():
    return edge_ns(EDGES - 1) + END_AFTER_LAST_EDGE_NS


def bits_text(word):
    return format(word & 0xFFFF, "016b")


# schedule

@dataclass
class Check:
    """What one step must show at an edge. Q is sampled before the next edge and holds a given word,
    one bit of it, or the word of the edge before. READY is sampled shortly after one or two edges.
    wl holds every wordline but the address's below WORDLINE_LIMIT_V through the cycle, and word reads
    an address back, against a given word or against Q after the read at a reference edge."""
    kind: str
    edge: int
    word: int = 0
    bit: int = None
    intended: str = ""
    failing: str = ""
    address: int = None
    reference: int = None

    def label(self):
        if self.kind in ("wl", "word"):
            return f"{self.kind}@{self.edge}.{self.address}"
        suffix = f".{self.bit}" if self.bit is not None else ""
        return f"{self.kind}@{self.edge}{suffix}"


@dataclass
class Search:
    """The change of one or more pins moved against one edge; moves gives each pin's other level, the
    one it holds before a setup's change or takes at a hold's. A larger offset is the safer side."""
    name: str
    input: str
    kind: str
    edge: int
    moves: dict
    checks: list

    @property
    def low_ns(self):
        return LOW_NS[self.input, self.kind]

    def offset_ns(self, code):
        return round(self.low_ns + code * RESOLUTION_NS, 6)


@dataclass
class Schedule:
    levels: list
    presets: dict
    searches: list
    ready_edges: tuple = ()
    reference_edge: int = None


def access(enable=0, write=0, address=None, data=None, power_down=0):
    """Pin levels for one edge; an address or data of None keeps the pins where they are."""
    levels = {"EN": enable, "WE": write, "PD": power_down}
    levels.update({f"A{bit}": None if address is None else (address >> bit) & 1 for bit in range(4)})
    levels.update({f"D{bit}": None if data is None else (data >> bit) & 1 for bit in range(BITS)})
    return levels


def address_pins(address):
    return {f"A{bit}": (address >> bit) & 1 for bit in range(4)}


def build():
    """The 40 edges, the words preset in the array and the searches that move inputs against them.

    Q is cleared by the reset and by the short power-down, and the searches that must see Q hold
    follow the reset. The address setup searches come from the complement of their address, so that
    with the hold delays the decoder can pass through any other word; the hold searches flip A0 back.
    Every address search fails on another wordline above WORDLINE_LIMIT_V. The address setup write
    comes after every other search's read, and all 16 words are read back after it, each against its
    preset or against its last read where another search may have written it.
    """
    presets = {}
    levels = [access() for _ in range(EDGES)]
    searches = []

    def read(edge, address, data=None):
        levels[edge] = access(1, 0, address, data)

    def write(edge, address, data):
        levels[edge] = access(1, 1, address, data)

    def word(edge, value):
        return Check("q", edge, value)

    def wordlines(edge, address):
        return Check("wl", edge, address=address)

    # PD released against the wake edge after reset
    searches.append(Search("pd_setup_fall", "PD", "setup", 0, {"PD": 1},
                           [Check("ready", 0, intended="11", failing="01")]))

    # enable at edges without an access, then write enable at writes
    presets.update({6: R0, 7: S0, 10: U0, 11: W0})
    levels[2] = access(0, 0, 6)
    searches.append(Search("en_setup_idle", "EN", "setup", 2, {"EN": 1}, [Check("same", 2)]))
    levels[3] = access(0, 0, 7)
    searches.append(Search("en_hold_idle", "EN", "hold", 3, {"EN": 1}, [Check("same", 3)]))
    write(4, 10, U1)
    searches.append(Search("we_setup_write", "WE", "setup", 4, {"WE": 0}, [Check("same", 4), word(6, U1)]))
    write(5, 11, W1)
    searches.append(Search("we_hold_write", "WE", "hold", 5, {"WE": 0}, [Check("same", 5), word(7, W1)]))
    read(6, 10)
    read(7, 11)

    # each data bit its own search, setup on bits 0 and 1 of each nibble and hold on bits 2 and 3
    presets[12] = R0
    write(8, 12, R1)
    read(9, 12)
    for bit in range(BITS):
        kind = "setup" if bit % 4 < 2 else "hold"
        searches.append(Search(f"d{bit}_{kind}", "D", kind, 8, {f"D{bit}": 1 - ((R1 >> bit) & 1)},
                               [Check("q", 9, R1, bit=bit)]))

    # enable at reads, then write enable at reads
    presets.update({13: S1, 14: U0, 15: W0})
    read(10, 13)
    searches.append(Search("en_setup_access", "EN", "setup", 10, {"EN": 0}, [word(10, S1)]))
    read(11, 7)
    searches.append(Search("en_hold_access", "EN", "hold", 11, {"EN": 0}, [word(11, S0)]))
    read(12, 14, U1)
    searches.append(Search("we_setup_read", "WE", "setup", 12, {"WE": 1}, [word(12, U0), word(14, U0)]))
    read(13, 15, W1)
    searches.append(Search("we_hold_read", "WE", "hold", 13, {"WE": 1}, [word(13, W0), word(15, W0)]))
    read(14, 14)
    read(15, 15)

    # address at a write, read back from the word that A0 returns to, from which the setup read comes
    write(16, 12, U1)
    read(17, 13)
    searches.append(Search("a_hold_write", "A", "hold", 16, {"A0": 1}, [word(17, S1), wordlines(16, 12)]))
    presets[2] = S0
    read(18, 2)
    searches.append(Search(ACCESS_SEARCH, "A", "setup", 18, address_pins(13), [word(18, S0), wordlines(18, 2)]))

    # address at a read, on the edges that PD moves against around a short power-down
    presets.update({4: R0, 5: R1})
    read(19, 4)
    searches.append(Search("a_hold_read", "A", "hold", 19, {"A0": 1}, [word(19, R0), wordlines(19, 4)]))
    for edge in (19, 20, EDGES - 1):
        levels[edge]["PD"] = 1
    searches.append(Search("pd_setup_rise", "PD", "setup", 19, {"PD": 0},
                           [Check("ready", 19, intended="0", failing="1")]))
    searches.append(Search("pd_hold_fall", "PD", "hold", 20, {"PD": 0},
                           [Check("ready", 20, intended="01", failing="11")]))

    # address at the first write after the wake-up, from its complement, then every word read back; the
    # read of 2 after 13 repeats the setup read's word and Q with its inputs well ahead, the access
    # step's reference
    presets.update({0: S1, 1: U0, 3: W1, 8: R1, 9: W0})
    write(22, 12, STRAY)
    last_read = {10: 6, 11: 7, 13: 17, 14: 14, 15: 15}
    checks = [wordlines(22, 12)]
    order = (12, 0, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11, 13, 2, 14, 15)
    for edge, address in enumerate(order, 23):
        read(edge, address)
        if address == 12:
            checks.append(Check("word", edge, STRAY, address=address))
        elif address in last_read:
            checks.append(Check("word", edge, address=address, reference=last_read[address]))
        else:
            checks.append(Check("word", edge, presets[address], address=address))
    searches.append(Search("a_setup_write", "A", "setup", 22, address_pins(3), checks))

    # READY dropped by PD after the last read-back
    searches.append(Search("pd_hold_rise", "PD", "hold", EDGES - 2, {"PD": 1},
                           [Check("ready", EDGES - 2, intended="10", failing="00")]))

    # READY high from the wake-up to the power-down, and from the second wake-up to the last read-back
    return Schedule(levels, presets, searches, ready_edges=tuple(range(1, 19)) + tuple(range(22, EDGES - 2)),
                    reference_edge=23 + order.index(2))


def transitions(schedule, signal, codes):
    """(time ns, level) changes of one pin, with the searches that move it at their codes.

    A pin takes the level of each edge as CLK falls before it, or keeps its level where the edge
    does not care. A setup search puts its other level there and the edge's own at its offset before
    the edge; a hold search puts its other level at its offset after the edge.
    """
    moves = {}
    for search in schedule.searches:
        if signal in search.moves:
            if search.edge in moves:
                raise SetupHoldError(f"{moves[search.edge].name} and {search.name} both move {signal} at edge "
                                     f"{search.edge}")
            moves[search.edge] = search
    changes = [(0.0, 0)]
    for edge in range(EDGES):
        start = PD_PRELUDE_NS if edge == 0 else edge_ns(edge - 1) + CHANGE_NS
        level = schedule.levels[edge][signal]
        if level is None:
            level = changes[-1][1]
        search = moves.get(edge)
        if search and search.moves[signal] == level:
            raise SetupHoldError(f"{search.name} does not move {signal}: its other level is the edge's own")
        offset = search.offset_ns(codes[search.name]) if search else None
        if search and search.kind == "setup":
            changes += [(start, search.moves[signal]), (edge_ns(edge) - offset, level)]
        else:
            changes.append((start, level))
        if search and search.kind == "hold":
            changes.append((edge_ns(edge) + offset, search.moves[signal]))
    if any(later[0] < earlier[0] for earlier, later in zip(changes, changes[1:])):
        raise SetupHoldError(f"the changes of {signal} are out of order: {changes}")
    return changes


def pwl(changes, vdd, name):
    """PWL points with a ramp of EDGE_NS at each change; the changes must leave room for their ramps."""
    points = [(0.0, changes[0][1])]
    level = changes[0][1]
    last = 0.0
    for time, value in changes[1:]:
        if value == level:
            continue
        if time < last - 1e-9:
            raise SetupHoldError(f"{name} changes at {time:g} ns, inside the ramp of its change at {last:g} ns")
        points += [(time, level), (time + EDGE_NS, value)]
        level, last = value, time + EDGE_NS
    return " ".join(f"{time:.6g}n {vdd * value:.6g}" for time, value in points)


def source_lines(schedule, codes, vdd):
    lines = []
    for signal in SIGNALS:
        lines.append(f"V{signal} {signal.lower()}_s 0 pwl({pwl(transitions(schedule, signal, codes), vdd, signal)})")
    clock = [(0.0, 0)]
    for edge in range(EDGES):
        clock += [(edge_ns(edge), 1), (edge_ns(edge) + PERIOD_NS / 2, 0)]
    lines.append(f"VCLK clk_s 0 pwl({pwl(clock, vdd, 'CLK')})")
    lines.append(f"VRST_N rst_n_s 0 pwl({pwl([(0.0, 0), (RESET_RELEASE_NS, 1)], vdd, 'RST_N')})")
    return lines


def alter_line(source, points):
    if len(points.split()) > ALTER_VALUES:
        raise SetupHoldError(f"the alter of {source} holds {len(points.split())} values, over the "
                             f"{ALTER_VALUES} that ngspice takes")
    return f"alter @{source.lower()}[pwl] = [ {points} ]"


def alter_lines(schedule, codes, vdd):
    moved = {signal for search in schedule.searches for signal in search.moves}
    return [alter_line(f"V{signal}", pwl(transitions(schedule, signal, codes), vdd, signal))
            for signal in SIGNALS if signal in moved]


# deck

PINS = ["CLK", "RST_N", "WAKE0", "WAKE1"] + SIGNALS
DRIVER = re.compile(r"XB(\w+)$", re.IGNORECASE)
LOAD = re.compile(r"(?:XQL|CQ)(\d+)$", re.IGNORECASE)


def fixture_lines():
    """The fixture's kit buffer on every input pin and its load on every Q, and nothing else of it:
    its probes and its bench-only step bound are for the pattern and powerdown measurements."""
    lines, drivers, loads = [], set(), []
    kept = False
    for line in FIXTURE.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if kept:
                lines.append(line)
            continue
        driver, load = DRIVER.match(words[0]), LOAD.match(words[0])
        kept = bool(driver or load)
        if driver:
            drivers.add(driver.group(1).upper())
        if load:
            loads.append(words[0].upper())
        if kept:
            lines.append(line)
    expected = [f"{kind}{bit}" for bit in range(BITS) for kind in ("XQL", "CQ")]
    if drivers != set(PINS) or sorted(loads) != sorted(expected):
        raise SetupHoldError(f"{FIXTURE} does not drive every input pin and load every Q once")
    return lines


def preset_lines(schedule, vdd):
    """Initial conditions on both nodes of every preset cell; .nodeset let the operating point lose them."""
    lines = [".ic"]
    for word, data in sorted(schedule.presets.items()):
        for column in range(BITS):
            level = (data >> column) & 1
            lines.append(f"+ v(xdut.xarr.xc{word}_{column}.q)={vdd * level:g} "
                         f"v(xdut.xarr.xc{word}_{column}.qb)={vdd * (1 - level):g}")
    return lines


def ticked_edges(schedule):
    return sorted({search.edge for search in schedule.searches} | {schedule.reference_edge})


def tick_line(schedule):
    low, high = TICK_WINDOW_NS
    count = round((high - low) / TICK_NS)
    times = [round(edge_ns(edge) + low + step * TICK_NS, 6)
             for edge in ticked_edges(schedule) for step in range(count + 1)]
    return "VTICK tick 0 pwl(0n 0 " + " ".join(f"{time:g}n 0" for time in times) + ")"


def access_edges(schedule):
    return next(search.edge for search in schedule.searches if search.name == ACCESS_SEARCH), schedule.reference_edge


def access_tick_lines(schedule):
    """Alters that carry the ticks of the two measured reads on from TICK_WINDOW_NS to ACCESS_TICK_END_NS."""
    count = round((ACCESS_TICK_END_NS - TICK_WINDOW_NS[1]) / TICK_NS)
    lines = []
    for source, edge in zip(ACCESS_TICKS, access_edges(schedule)):
        times = [round(edge_ns(edge) + TICK_WINDOW_NS[1] + step * TICK_NS, 6) for step in range(1, count + 1)]
        lines.append(alter_line(source, "0n 0 " + " ".join(f"{time:g}n 0" for time in times)))
    return lines


def deck_text(schedule, codes, header, netlist, vdd):
    lines = ["* setup and hold of the macro's inputs", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in MACRO_FILES]
    lines += ["", "VSUP vsup 0 {vdd}", "RSUP vsup vdd 0.5", "VDRV vdrv 0 {vdd}", ""]
    lines += source_lines(schedule, codes, vdd)
    lines.append(tick_line(schedule))
    lines += [f"{source} {source.lower()} 0 pwl(0n 0 1n 0)" for source in ACCESS_TICKS]
    lines += ["", "XDUT clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15",
              "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd wake0 wake1 rst_n ready vdd 0 sram16x16"]
    lines += fixture_lines()
    lines += ["", "* words the searches read, preset in the array"] + preset_lines(schedule, vdd)
    lines += ["", ".option klu bypass=1", ".end", ""]
    return "\n".join(lines)


TRACES = (["clk", "ready"] + [f"q{bit}" for bit in range(BITS)] + [signal.lower() for signal in SIGNALS]
          + [f"xdut.wl{word}" for word in range(WORDS)])


def step_commands(schedule, codes, vdd, index, extra=()):
    return alter_lines(schedule, codes, vdd) + list(extra) + [
        f"tran 0.2n {end_ns():g}n 0 1n uic",
        f"wrdata step{index}.dat {' '.join(f'v({trace})' for trace in TRACES)}",
        "destroy all",
    ]


# session

class Session:
    """An ngspice process that holds the deck and takes commands on its standard input."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.log = open(self.folder / SESSION_LOG, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        try:
            self.command(["set wr_singlescale", "set wr_vecnames",
                          "save " + " ".join(f"v({trace})" for trace in TRACES)])
        except BaseException:
            self.kill()
            raise

    def command(self, lines):
        """Sends the lines and waits for their output; a line of trouble in it fails."""
        try:
            for line in lines + [f"echo {DONE}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SetupHoldError(f"ngspice ended early, see {self.folder / SESSION_LOG}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SetupHoldError(f"ngspice ended early, see {self.folder / SESSION_LOG}")
            if line.strip() == DONE:
                break
            output.append(line)
            self.log.write(line)
        self.log.flush()
        trouble = [line.strip() for line in output if NGSPICE_TROUBLE.search(line)]
        if trouble:
            raise SetupHoldError(f"ngspice reported {trouble[0]!r}, see {self.folder / SESSION_LOG}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            if self.process.wait() != 0:
                self.log.close()
                raise SetupHoldError(f"ngspice exited with {self.process.returncode}, "
                                     f"see {self.folder / SESSION_LOG}")
        self.log.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


# observations

def level(value, vdd):
    if value > HIGH_SHARE * vdd:
        return "1"
    if value < LOW_SHARE * vdd:
        return "0"
    return "x"


def q_sample_ns(edge):
    return edge_ns(edge) + PERIOD_NS - SAMPLE_BEFORE_EDGE_NS


def q_text(wave, edge, vdd):
    time = q_sample_ns(edge) * 1e-9
    return "".join(level(wave.value(f"v(q{bit})", time), vdd) for bit in reversed(range(BITS)))


def ready_text(wave, edge, count, vdd):
    """READY shortly after each of count edges from this one."""
    return "".join(level(wave.value("v(ready)", (edge_ns(index) + READY_SAMPLE_NS) * 1e-9), vdd)
                   for index in range(edge, edge + count))


def peak(wave, name, start, stop):
    """Largest value of a trace over [start, stop] s, on its own samples and both ends."""
    values = wave.trace(name)
    largest = max(wave.value(name, start), wave.value(name, stop))
    for index in range(bisect.bisect_right(wave.time, start), len(wave.time)):
        if wave.time[index] >= stop:
            break
        largest = max(largest, values[index])
    return largest


def wordline_token(check, wave):
    """The highest wordline but the address's from its edge to the next, as LIMIT/WORD:PEAK in volts."""
    start, stop = edge_ns(check.edge) * 1e-9, min(edge_ns(check.edge + 1), end_ns()) * 1e-9
    peaks = {word: peak(wave, f"v(xdut.wl{word})", start, stop) for word in range(WORDS) if word != check.address}
    highest = max(peaks, key=peaks.get)
    return f"{check.label()}={WORDLINE_LIMIT_V:.3f}/{highest}:{peaks[highest]:.3f}"


def tokens(search, wave, vdd):
    """The search's checks as NAME=EXPECTED/SEEN, with INTENDED|FAILING for READY."""
    found = []
    for check in search.checks:
        if check.kind == "q":
            seen = q_text(wave, check.edge, vdd)
            expected = bits_text(check.word)
            if check.bit is not None:
                seen, expected = seen[15 - check.bit], expected[15 - check.bit]
            found.append(f"{check.label()}={expected}/{seen}")
        elif check.kind == "same":
            found.append(f"{check.label()}={q_text(wave, check.edge - 1, vdd)}/{q_text(wave, check.edge, vdd)}")
        elif check.kind == "ready":
            seen = ready_text(wave, check.edge, len(check.intended), vdd)
            found.append(f"{check.label()}={check.intended}|{check.failing}/{seen}")
        elif check.kind == "wl":
            found.append(wordline_token(check, wave))
        elif check.kind == "word":
            expected = bits_text(check.word) if check.reference is None else q_text(wave, check.reference, vdd)
            found.append(f"{check.label()}={expected}/{q_text(wave, check.edge, vdd)}")
        else:
            raise SetupHoldError(f"{search.name} has a check of unknown kind {check.kind}")
    return found


def pin_offset_ns(search, wave, vdd, code):
    """The change of the search's pins against CLK at the pins, all at half VDD, larger on the safe side;
    of several pins the latest to change before a setup's edge, and the first to change after a hold's."""
    edge = edge_ns(search.edge)
    clock = wave.crossing("v(clk)", vdd / 2, True, (edge - 1) * 1e-9, (edge + 1) * 1e-9)
    if clock is None:
        raise SetupHoldError(f"{search.name}: no rising CLK at the pin near {edge:g} ns")
    offset = search.offset_ns(code)
    change = edge - offset if search.kind == "setup" else edge + offset
    offsets = []
    for signal, other in search.moves.items():
        rising = other == (0 if search.kind == "setup" else 1)
        moment = wave.crossing(f"v({signal.lower()})", vdd / 2, rising, (change - 0.5) * 1e-9, (change + 1.0) * 1e-9)
        if moment is None:
            raise SetupHoldError(f"{search.name}: {signal} does not change at its pin near {change:g} ns")
        offsets.append((clock - moment if search.kind == "setup" else moment - clock) * 1e9)
    return min(offsets)


def read_access_ns(wave, edge, vdd):
    """CLK rising at the pin to the last bit of Q that toggles in the read, both at half VDD. The solver
    step across each of these crossings must be no longer than MAX_STEP_S."""
    nominal = edge_ns(edge)
    clock = wave.crossing("v(clk)", vdd / 2, True, (nominal - 1) * 1e-9, (nominal + 1) * 1e-9)
    if clock is None:
        raise SetupHoldError(f"no rising CLK at the pin near {nominal:g} ns")
    sample = q_sample_ns(edge) * 1e-9
    before = [level(wave.value(f"v(q{bit})", clock), vdd) for bit in range(BITS)]
    after = [level(wave.value(f"v(q{bit})", sample), vdd) for bit in range(BITS)]
    if "x" in before + after:
        raise SetupHoldError(f"Q is between its rails at the edge or before the next one, read at edge {edge}")
    crossings = {"CLK": clock}
    for bit in range(BITS):
        if before[bit] == after[bit]:
            continue
        moment = wave.crossing(f"v(q{bit})", vdd / 2, after[bit] == "1", clock, sample)
        if moment is None:
            raise SetupHoldError(f"Q{bit} changes without crossing half VDD in the read at edge {edge}")
        crossings[f"Q{bit}"] = moment
    if len(crossings) == 1:
        raise SetupHoldError(f"no bit of Q toggles in the read at edge {edge}")
    for what, moment in crossings.items():
        span = wave.span(moment)
        if span > MAX_STEP_S:
            raise SetupHoldError(f"the read at edge {edge} is not resolved: a {1e12 * span:.0f} ps solver step "
                                 f"across {what} at {moment * 1e9:.4f} ns")
    return (max(crossings.values()) - clock) * 1e9


def ready_sane(schedule, wave, vdd):
    low = [edge for edge in schedule.ready_edges
           if level(wave.value("v(ready)", (edge_ns(edge) + READY_SAMPLE_NS) * 1e-9), vdd) != "1"]
    if low:
        raise SetupHoldError(f"READY is not high after edge {low[0]}, where every search needs it")


# verdicts

CHECK = re.compile(r"(q|same|ready)@(\d+)(?:\.(\d+))?=([01x|]+)/([01x]+)")
WORDLINES = re.compile(r"wl@(\d+)\.(\d+)=(\d+\.\d+)/(\d+):(-?\d+\.\d+)")
READ_BACK = re.compile(r"word@(\d+)\.(\d+)=([01x]{16})/([01x]{16})")


def wordline_verdict(token):
    match = WORDLINES.fullmatch(token)
    if not match:
        raise SetupHoldError(f"not a wordline check: {token!r}")
    address, highest, limit, peak_v = int(match.group(2)), int(match.group(4)), float(match.group(3)), \
        float(match.group(5))
    if address >= WORDS or highest >= WORDS or highest == address or abs(limit - WORDLINE_LIMIT_V) > 1e-9:
        raise SetupHoldError(f"not a wordline check: {token!r}")
    return "fail" if peak_v > limit else "pass"


def read_back_verdict(token):
    """A word read back against what it held before; a reference read between the rails can't be judged."""
    match = READ_BACK.fullmatch(token)
    if not match or int(match.group(2)) >= WORDS:
        raise SetupHoldError(f"not a read-back check: {token!r}")
    expected, seen = match.group(3), match.group(4)
    if "x" in expected:
        return "error"
    return "pass" if seen == expected else "fail"


def token_verdict(token):
    """pass, fail or error for one NAME=EXPECTED/SEEN token."""
    if token.startswith("wl@"):
        return wordline_verdict(token)
    if token.startswith("word@"):
        return read_back_verdict(token)
    match = CHECK.fullmatch(token)
    if not match:
        raise SetupHoldError(f"not a check: {token!r}")
    kind, expected, seen = match.group(1), match.group(4), match.group(5)
    if kind == "ready":
        intended, _, failing = expected.partition("|")
        if not intended or intended == failing or len({len(intended), len(failing), len(seen)}) != 1 \
                or "x" in intended + failing:
            raise SetupHoldError(f"not a READY check: {token!r}")
        if seen == intended:
            return "pass"
        if seen == failing:
            return "fail"
        return "error"
    width = 1 if match.group(3) is not None else BITS
    if "|" in expected or len(expected) != width or len(seen) != width or (kind == "q" and "x" in expected):
        raise SetupHoldError(f"not a check of {width} bits: {token!r}")
    if kind == "same" and "x" in expected:
        return "fail"
    return "pass" if seen == expected else "fail"


def verdict(found):
    verdicts = [token_verdict(token) for token in found]
    if "error" in verdicts:
        return "error"
    return "fail" if "fail" in verdicts else "pass"


# step log

def header_lines(schedule, corner, vdd):
    lines = [f"timing {corner} vdd {vdd:g} resolution_ns {RESOLUTION_NS:g} codes {CODES}"]
    lines += [f"search {search.name} {search.input} {search.kind} edge {search.edge} low_ns {search.low_ns:g}"
              for search in schedule.searches]
    return lines


def step_line(index, search, code, pin_ns, found):
    return (f"step {index} {search.name} {code} {search.offset_ns(code):.4f} {pin_ns:.4f} "
            f"{verdict(found)} {' '.join(found)}")


def access_line(name, code, at_setup_ns, reference_ns):
    return f"access {name} {code} at_setup_ns {at_setup_ns:.4f} reference_ns {reference_ns:.4f}"


@dataclass
class Declared:
    name: str
    input: str
    kind: str
    low_ns: float
    steps: list = field(default_factory=list)
    labels: list = None


@dataclass
class Result:
    search: Declared
    code: int
    pin_ns: float
    failing_pin_ns: float


@dataclass
class Access:
    """CLK to Q of the read whose address is at its setup, and of the reference read, in the same step."""
    name: str
    code: int
    at_setup_ns: float
    reference_ns: float


def midpoint_steps():
    steps, span = 0, CODES
    while span > 1:
        span = (span + 1) // 2
        steps += 1
    return steps


def parse_header(line):
    words = line.split()
    if len(words) != 8 or words[0] != "timing" or words[2] != "vdd" or words[4] != "resolution_ns" \
            or words[6] != "codes":
        raise SetupHoldError(f"{STEP_LOG} line 1 is not the run's header: {line!r}")
    try:
        corner, vdd, resolution, codes = words[1], float(words[3]), float(words[5]), int(words[7])
    except ValueError:
        raise SetupHoldError(f"{STEP_LOG} line 1 is not understood: {line!r}") from None
    if abs(resolution - RESOLUTION_NS) > 1e-9 or codes != CODES:
        raise SetupHoldError(f"{STEP_LOG} was written for {codes} codes of {resolution:g} ns")
    return corner, vdd


def parse_search(line, number, declared):
    words = line.split()
    if len(words) != 8 or words[4] != "edge" or words[6] != "low_ns" or words[2] not in INPUTS \
            or words[3] not in ("setup", "hold") or words[1] in declared:
        raise SetupHoldError(f"{STEP_LOG} line {number} is not a search: {line!r}")
    try:
        return Declared(words[1], words[2], words[3], float(words[7]))
    except ValueError:
        raise SetupHoldError(f"{STEP_LOG} line {number} is not understood: {line!r}") from None


def check_labels(search, found, number):
    """Every step of a search carries the checks of its first; an address search checks the wordlines,
    and a read-back covers every word once."""
    labels = [token.partition("=")[0] for token in found]
    if search.labels is not None:
        if labels != search.labels:
            raise SetupHoldError(f"{STEP_LOG} line {number}: the checks of {search.name} differ from its first step's")
        return
    if len(set(labels)) != len(labels):
        raise SetupHoldError(f"{STEP_LOG} line {number}: {search.name} repeats a check")
    if search.input == "A" and sum(label.startswith("wl@") for label in labels) != 1:
        raise SetupHoldError(f"{STEP_LOG} line {number}: {search.name} does not check the wordlines once")
    words = [label.rpartition(".")[2] for label in labels if label.startswith("word@")]
    if words and sorted(words, key=int) != [str(word) for word in range(WORDS)]:
        raise SetupHoldError(f"{STEP_LOG} line {number}: {search.name} does not read back every word once")
    search.labels = labels


def parse_step(line, number, declared):
    """Adds one step to its search after checking its code, offset, checks and verdict."""
    words = line.split()
    if len(words) < 8 or words[0] != "step" or words[2] not in declared:
        raise SetupHoldError(f"{STEP_LOG} line {number} is not a step: {line!r}")
    try:
        index, code, source_ns, pin_ns = int(words[1]), int(words[3]), float(words[4]), float(words[5])
    except ValueError:
        raise SetupHoldError(f"{STEP_LOG} line {number} is not understood: {line!r}") from None
    search = declared[words[2]]
    if index != len(search.steps):
        raise SetupHoldError(f"{STEP_LOG} line {number}: step {index} of {search.name} is out of order")
    if not 0 <= code <= CODES or abs(source_ns - (search.low_ns + code * RESOLUTION_NS)) > 1e-4:
        raise SetupHoldError(f"{STEP_LOG} line {number}: {source_ns} ns is not code {code} of {search.name}")
    check_labels(search, words[7:], number)
    found = verdict(words[7:])
    if found != words[6]:
        raise SetupHoldError(f"{STEP_LOG} line {number}: the checks give {found}, the line says {words[6]}")
    if found == "error":
        raise SetupHoldError(f"{search.name} at {source_ns:g} ns saw neither the intended nor the "
                             f"failing outcome: {' '.join(words[7:])}")
    search.steps.append((code, found == "pass", pin_ns))


def parse_access(line, number, declared):
    words = line.split()
    if len(words) != 7 or words[0] != "access" or words[3] != "at_setup_ns" or words[5] != "reference_ns" \
            or words[1] != ACCESS_SEARCH or words[1] not in declared:
        raise SetupHoldError(f"{STEP_LOG} line {number} is not the access line: {line!r}")
    try:
        found = Access(words[1], int(words[2]), float(words[4]), float(words[6]))
    except ValueError:
        raise SetupHoldError(f"{STEP_LOG} line {number} is not understood: {line!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in (found.at_setup_ns, found.reference_ns)):
        raise SetupHoldError(f"{STEP_LOG} line {number}: an access time is not a positive number: {line!r}")
    return found


def bisect_search(search):
    """The search's result after checking its bracket ends and that every step took the midpoint."""
    record = search.steps
    if len(record) < 2:
        raise SetupHoldError(f"{STEP_LOG} ends after {len(record)} steps of {search.name}")
    if record[0][:2] != (0, False) or record[1][:2] != (CODES, True):
        raise SetupHoldError(
            f"the bracket of {search.name} does not hold: it must fail at {search.low_ns:g} ns and pass at "
            f"{search.low_ns + CODES * RESOLUTION_NS:g} ns, and it {'passed' if record[0][1] else 'failed'} "
            f"and {'passed' if record[1][1] else 'failed'}")
    if len(record) != 2 + midpoint_steps():
        raise SetupHoldError(f"{STEP_LOG} has {len(record)} steps of {search.name} and should have "
                             f"{2 + midpoint_steps()}")
    low, high = (0, record[0][2]), (CODES, record[1][2])
    for code, passed, pin_ns in record[2:]:
        if code != (low[0] + high[0]) // 2:
            raise SetupHoldError(f"{search.name} stepped to code {code}, not the midpoint of {low[0]} and {high[0]}")
        if passed:
            high = (code, pin_ns)
        else:
            low = (code, pin_ns)
    if high[0] - low[0] != 1:
        raise SetupHoldError(f"{search.name} ended {high[0] - low[0]} codes wide")
    return Result(search, high[0], high[1], low[1])


def check_log(text):
    """Corner, supply, the result of every search and the access line, from a step log whose every line
    is checked."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SetupHoldError(f"{STEP_LOG} is empty")
    corner, vdd = parse_header(lines[0])
    declared = {}
    number = 2
    while number <= len(lines) and lines[number - 1].startswith("search "):
        search = parse_search(lines[number - 1], number, declared)
        declared[search.name] = search
        number += 1
    if not declared:
        raise SetupHoldError(f"{STEP_LOG} declares no search")
    found = None
    for number, line in enumerate(lines[number - 1:], number):
        if found is not None:
            raise SetupHoldError(f"{STEP_LOG} line {number} follows the access line: {line!r}")
        if line.startswith("access "):
            found = parse_access(line, number, declared)
        else:
            parse_step(line, number, declared)
    results = {name: bisect_search(search) for name, search in declared.items()}
    if found is None:
        raise SetupHoldError(f"{STEP_LOG} has no access line")
    expected = min(CODES, results[found.name].code + ACCESS_MARGIN)
    if found.code != expected:
        raise SetupHoldError(f"the access line has {found.name} at code {found.code}, and its search ended on "
                             f"code {results[found.name].code}, so it should be {expected}")
    return corner, vdd, results, found


def figures(results, access_found):
    """Each search's offset at its pins, the worst of each input and kind, the largest hold and the
    access times of the last step."""
    found = {f"{name}_ns": result.pin_ns for name, result in results.items()
             if result.search.input != "D"}
    for name in INPUTS:
        for kind in ("setup", "hold"):
            values = [result.pin_ns for result in results.values()
                      if result.search.input == name and result.search.kind == kind]
            if not values:
                raise SetupHoldError(f"no {kind} search of {name} in the log")
            found[f"{name.lower()}_{kind}_ns"] = max(values)
    found["hold_largest_ns"] = max(found[f"{name.lower()}_hold_ns"] for name in INPUTS)
    found["access_at_setup_ns"] = access_found.at_setup_ns
    found["access_reference_ns"] = access_found.reference_ns
    found["access_difference_ns"] = access_found.at_setup_ns - access_found.reference_ns
    return found


# run

def environment(env):
    try:
        return (Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(),
                Path(env["SIGNOFF_DIR"]).resolve(), float(env["SIGNOFF_VDD"]), env["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise SetupHoldError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise SetupHoldError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None


def simulate(session, schedule, codes, vdd, index, folder, extra=()):
    session.command(step_commands(schedule, codes, vdd, index, extra))
    try:
        return read(folder / f"step{index}.dat")
    except WaveformError as error:
        raise SetupHoldError(str(error)) from None


def judge(schedule, wave, codes, vdd, index):
    """One log line per search, after the run's own check of READY."""
    if wave.time[-1] < end_ns() * 1e-9 * (1 - 1e-6):
        raise SetupHoldError(f"step {index} ended at {wave.time[-1]:g} s, before {end_ns():g} ns")
    ready_sane(schedule, wave, vdd)
    lines = []
    for search in schedule.searches:
        found = tokens(search, wave, vdd)
        line = step_line(index, search, codes[search.name], pin_offset_ns(search, wave, vdd, codes[search.name]),
                         found)
        lines.append(line)
    return lines


def access_codes(names, passing):
    """The address of the measured read ACCESS_MARGIN codes inside its setup, every other search at its safe end."""
    codes = {name: CODES for name in names}
    codes[ACCESS_SEARCH] = min(CODES, passing + ACCESS_MARGIN)
    return codes


def access_step(session, schedule, codes, vdd, index, folder):
    """The access line from one more step at access_codes, the measured reads on the short step to
    their last bit of Q."""
    wave = simulate(session, schedule, codes, vdd, index, folder, access_tick_lines(schedule))
    failed = [line.split()[2] for line in judge(schedule, wave, codes, vdd, index) if line.split()[6] != "pass"]
    if failed:
        raise SetupHoldError(f"step {index}, the access step: {', '.join(failed)} did not pass")
    at_setup, reference = (read_access_ns(wave, edge, vdd) for edge in access_edges(schedule))
    return access_line(ACCESS_SEARCH, codes[ACCESS_SEARCH], at_setup, reference)


def search_all(env):
    header, netlist, folder, vdd, corner = environment(env)
    schedule = build()
    names = [search.name for search in schedule.searches]
    log_path = folder / STEP_LOG
    log_path.unlink(missing_ok=True)
    (folder / DECK).write_text(deck_text(schedule, {name: 0 for name in names}, header, netlist, vdd))
    bounds = {name: [0, CODES] for name in names}
    with open(log_path, "w") as log:
        log.write("\n".join(header_lines(schedule, corner, vdd)) + "\n")
        session = Session(folder, folder / DECK)
        try:
            for index in range(2 + midpoint_steps()):
                ends = (0, CODES)
                step = {name: ends[index] if index < 2 else sum(bounds[name]) // 2 for name in names}
                wave = simulate(session, schedule, step, vdd, index, folder)
                lines = judge(schedule, wave, step, vdd, index)
                log.write("\n".join(lines) + "\n")
                log.flush()
                outcomes = {name: line.split()[6] for name, line in zip(names, lines)}
                undecided = [name for name in names if outcomes[name] == "error"]
                if undecided:
                    raise SetupHoldError(f"step {index}: {', '.join(undecided)} saw neither the intended nor "
                                         f"the failing outcome, see {log_path}")
                if index < 2:
                    wrong = [name for name in names if outcomes[name] != ("fail", "pass")[index]]
                    if wrong:
                        raise SetupHoldError(f"the brackets of {', '.join(wrong)} do not hold at their "
                                             f"{('lower', 'upper')[index]} ends, see {log_path}")
                else:
                    for name in names:
                        bounds[name][outcomes[name] == "pass"] = step[name]
                (folder / f"step{index}.dat").unlink()
            index = 2 + midpoint_steps()
            codes = access_codes(names, bounds[ACCESS_SEARCH][1])
            log.write(access_step(session, schedule, codes, vdd, index, folder) + "\n")
            (folder / f"step{index}.dat").unlink()
            session.close()
        except BaseException:
            session.kill()
            raise
    return check_log(log_path.read_text())


# table

ROWS = ([(f"{name.lower()}_{kind}_ns", f"{name} {kind}, ns") for name in INPUTS for kind in ("setup", "hold")]
        + [("hold_largest_ns", "largest hold, ns"),
           ("access_at_setup_ns", "read access, address at its setup, ns"),
           ("access_reference_ns", "read access, inputs well ahead, ns")])


def corner_run(folder):
    """The corner of one run folder and its figures, with the run's CPU minutes."""
    folder = Path(folder)
    corner, _, results, access_found = check_log((folder / STEP_LOG).read_text())
    found = figures(results, access_found)
    found["cpu_minutes"] = float((folder / "cpu_seconds.txt").read_text()) / 60
    return corner, found


def corner_runs(folders):
    """(corner, figures) of each run folder, figures None where it failed, and the failures."""
    columns, failures = [], []
    for folder in folders:
        folder = Path(folder)
        try:
            columns.append(corner_run(folder))
        except (SetupHoldError, OSError, ValueError) as error:
            failures.append(f"{folder}: {error}")
            columns.append((folder.name, None))
    return columns, failures


def table_lines(columns, cpu=True):
    """A markdown table of the inputs' setup and hold and the access times at each corner, and the CPU minutes."""
    lines = ["| Input | " + " | ".join(corner for corner, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    rows = ROWS + ([("cpu_minutes", "CPU minutes")] if cpu else [])
    for key, label in rows:
        cells = ["failed" if found is None else f"{found[key]:.3f}" for _, found in columns]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def table(folders):
    """The table of the run folders, and the runs that failed."""
    columns, failures = corner_runs(folders)
    return table_lines(columns), failures


def main(argv):
    if argv[:1] == ["table"]:
        parser = argparse.ArgumentParser(prog="python3 -m wursense.setup_hold table")
        parser.add_argument("folders", nargs="+", help="run folders that hold a steps.log")
        args = parser.parse_args(argv[1:])
        lines, failures = table(args.folders)
        print("\n".join(lines))
        if failures:
            print("\n" + "\n".join(failures))
            return 1
        return 0
    if argv:
        print("usage: python3 -m wursense.setup_hold [table FOLDER...]", file=sys.stderr)
        return 2
    try:
        _, _, results, access_found = search_all(os.environ)
        found = figures(results, access_found)
    except (SetupHoldError, OSError) as error:
        print(f"wursense.setup_hold: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    cpu.record()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
