"""Sense amplifier offset by bisection, and the aged skewed and balanced amplifiers compared.

Each amplifier of a column slice gets its own bitline sources, and one ngspice session bisects
V(BL) - V(BLB) of every measured amplifier at once, so one transient serves them all. An amplifier
that a middle step leaves undecided has its trip point within that step, so its search ends there
and it waits out the other amplifiers' steps at a bracket end, where it decides at once.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wursense import cpu, netlist

ROOT = Path(__file__).resolve().parents[1]
CELL_FILES = {
    "column_pair": ROOT / "cells" / "column_pair.spice",
    "column_pair_balanced": ROOT / "cells" / "column_pair_balanced.spice",
}
MACRO_FILE = ROOT / "cells" / "sram16x16.spice"
MACRO = "sram16x16"
BUFFER = "sky130_fd_sc_hd__buf_4"
TIMER = "replica"
COLUMN_PAIRS = ("column_pair", "column_pair_balanced")
SENSE_NETS = ("SAISO", "SAE")

BRACKET_MV = 160.0
RESOLUTION_MV = 0.2
SEPARATION = 0.8
# A run stops a little beyond the separation that decides, because ngspice stops at the crossing
# itself and the six digits of the log would then leave the last amplifier on the line.
STOP_SEPARATION = 0.82
# a run may stop only once SAE is this high, so that its crossings are all in the run
SAE_HIGH = 0.9
AGING_V = 0.030
FINGERS = 2
COLUMNS = (0, 1)
BITLINE_RESISTANCE = "20k"
BITLINE_CAPACITANCE = "20f"

# The bracket is cut into codes as wide as the last interval, so that every midpoint
# is a whole code and the log can be checked exactly.
STEPS = math.ceil(math.log2(2 * BRACKET_MV / RESOLUTION_MV))
HALF_CODES = 2 ** (STEPS - 1)
CODE_V = BRACKET_MV / HALF_CODES / 1000.0
PARK_CODE = HALF_CODES
MARKS = ("decided", "undecided", "parked")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
DECK = "offset.sp"
STEP_LOG = "steps.log"
TIMING_LOG = "timing.log"
DELVTO_LOG = "delvto.log"
NGSPICE_LOG = "ngspice.log"
NGSPICE_TROUBLE = re.compile(r"error|failed|not available|no such|too small|singular|transient op",
                             re.IGNORECASE)


class OffsetError(Exception):
    pass


@dataclass
class Timing:
    """Edges of the replica's precharge and wordline, which start its own SAISO and SAE."""
    precharge_ns: float = 0.2
    wordline_ns: float = 0.4
    edge_ps: float = 50.0
    # Each run stops once every amplifier has resolved, which near the trip point can take nanoseconds at
    # a slow corner; a middle step still unresolved at read_ns ends that amplifier's search there.
    read_ns: float = 30.0
    # 20 ps gave the same code as 10 ps in 10 of 12 samples at tt and ss_cold and 2 codes (0.3 mV)
    # off in the others, the SAE edge within 1 ps, at 40% less CPU (design notes)
    step_ps: float = 20.0


@dataclass
class Shift:
    """A delvto added to every finger of one latch transistor of the amplifier of one column.

    drain and gate name the latch nodes, SAOUT or SAOUTB. fingers, when not zero, is the
    count that must be found.
    """
    tag: str
    polarity: str
    drain: str
    gate: str
    volts: float
    fingers: int = 0
    column: int = 0


def aging_shifts(tag, columns=COLUMNS):
    """A read-1 workload stresses Mdown on SAOUTB and Mup on SAOUT."""
    shifts = []
    for column in columns:
        shifts += [Shift(tag, "n", "SAOUTB", "SAOUT", AGING_V, FINGERS, column),
                   Shift(tag, "p", "SAOUT", "SAOUTB", -AGING_V, FINGERS, column)]
    return shifts


def amplifier_name(tag, column):
    """Amplifier 0 goes by its slice's tag, amplifier 1 by the tag and a 1."""
    return tag if column == 0 else f"{tag}{column}"


class Slice:
    """One column pair of the testbench, instance X<tag>, with the latch nodes of both amplifiers.

    nets and latch are amplifier 0's.
    """

    SHARED = {"PCH_B": "pch_b", "WEN": "wen", "VDDP": "vddp", "VSS": "0", "SAISO": "saiso", "SAE": "sae",
              "D0": "vddp", "D1": "vddp", "DB0": "0", "DB1": "0"}
    OWN = ("BL0", "BLB0", "BL1", "BLB1", "OUT0", "OUTB0", "OUT1", "OUTB1")

    def __init__(self, tag, cell, library):
        self.tag = tag
        self.cell = cell
        self.ports = library[cell].ports
        self.devices = netlist.flatten(library, cell)

        # the latch nodes, found from the output inverters (OUT = not SAOUTB)
        self.amplifiers, self.latches = [], []
        for column in COLUMNS:
            nets = {"SAOUTB": netlist.gate_of_driver(self.devices, f"OUT{column}"),
                    "SAOUT": netlist.gate_of_driver(self.devices, f"OUTB{column}")}
            latch = netlist.fingers(self.devices, "n", nets["SAOUTB"], nets["SAOUT"])
            if not latch:
                raise OffsetError(f"{cell}: no nfet with drain {nets['SAOUTB']} and gate {nets['SAOUT']}")
            self.amplifiers.append(nets)
            self.latches.append(latch[0])
        self.nets, self.latch = self.amplifiers[0], self.latches[0]

    def fingers(self, polarity, drain, gate, column=0):
        nets = self.amplifiers[column]
        return netlist.fingers(self.devices, polarity, nets[drain], nets[gate])

    def delvto(self, device):
        return f"@{device.spice_name('x' + self.tag)}[delvto]"

    def node(self, port):
        if port in self.SHARED:
            return self.SHARED[port]
        if port in self.OWN:
            return f"{self.tag}_{port.lower()}"
        raise OffsetError(f"{self.cell} has a port {port} that the testbench does not drive")


@dataclass
class Amplifier:
    """A measured amplifier, one column of a slice, named as in the step log."""
    item: Slice
    column: int

    @property
    def name(self):
        return amplifier_name(self.item.tag, self.column)

    @property
    def latch(self):
        return self.item.latches[self.column]

    @property
    def out(self):
        return f"{self.item.tag}_out{self.column}"

    @property
    def outb(self):
        return f"{self.item.tag}_outb{self.column}"


def read_library(netlist_path, cells, variants=None):
    """The subcircuits of the netlist, with the column pair files for cells it lacks, the files to include
    and the texts read. variants, when given, is a file to write and the text of subcircuits that the
    netlist lacks, which is written there and included."""
    texts = [Path(netlist_path).read_text()]
    library = netlist.read_subcircuits(texts[0], str(netlist_path))
    includes = []
    if variants:
        path, text = variants
        Path(path).write_text(text)
        includes.append(Path(path))
        texts.append(text)
        library.update(netlist.read_subcircuits(text, str(path)))
    for cell in cells:
        if cell not in library:
            if cell not in CELL_FILES:
                raise OffsetError(f"{netlist_path} has no {cell}")
            includes.append(CELL_FILES[cell])
            texts.append(CELL_FILES[cell].read_text())
            library.update(netlist.read_subcircuits(texts[-1], str(CELL_FILES[cell])))
    for name in (BUFFER, TIMER):
        if name not in library:
            raise OffsetError(f"{netlist_path} has no {name}")
    return library, includes, texts


@dataclass
class Load:
    """What the macro hangs on SAISO and SAE besides the amplifiers under test."""
    devices: list
    capacitors: list


def sense_loads(library, slices, macro_text=None, cell_texts=()):
    """Copies of every gate that SAISO and SAE drive in the macro outside the slices, and their wires.

    The column pairs that the testbench lacks are stood in for by the gates of the first slice,
    and by its own capacitors on SAISO and SAE (an extracted cell's rails and couplings), whose
    other plate goes to ground unless it is SAISO or SAE as well. cell_texts are the netlist
    texts that may define the slice's cell. Other blocks on those nets (output latch, control)
    must be in the library, or the load would be short.
    """
    macro_text = macro_text if macro_text is not None else MACRO_FILE.read_text()
    macro = netlist.read_subcircuits(macro_text, str(MACRO_FILE)).get(MACRO)
    if macro is None:
        raise OffsetError(f"{MACRO_FILE} has no subcircuit {MACRO}")

    devices = []
    pairs = [item for item in macro.instances if item.ref in COLUMN_PAIRS]
    if len(pairs) < len(slices):
        raise OffsetError(f"{MACRO} has {len(pairs)} column pairs and the testbench {len(slices)}")
    stand_in = slices[0]
    missing = len(pairs) - len(slices)
    for _ in range(missing):
        devices += [(device, net) for device in stand_in.devices for net in SENSE_NETS if device.gate == net]
    own = [line for text in cell_texts for line in netlist.capacitors(text, stand_in.cell)
           if {line[1], line[2]} & set(SENSE_NETS)]
    # the copies' capacitors summed on each node pair; one given as an expression stays a line of its own
    stand_in_capacitors, sums = [], {}
    for name, first, second, value in own:
        nodes = tuple(sorted(node if node in SENSE_NETS else "0" for node in (first, second)))
        farads = netlist.parse_value(value)
        if farads is None:
            stand_in_capacitors += [(f"{name}_{copy}", *nodes, value) for copy in range(missing)]
        else:
            sums[nodes] = sums.get(nodes, 0.0) + farads
    for index, (nodes, farads) in enumerate(sums.items()):
        if missing:
            stand_in_capacitors.append((f"STAND_IN{index}", *nodes, f"{missing * farads:.6g}"))

    for item in macro.instances:
        nets = set(item.nodes) & set(SENSE_NETS)
        if not nets or item.ref in COLUMN_PAIRS or item.ref == TIMER:
            continue
        if item.ref not in library:
            raise OffsetError(f"{item.ref}, which {MACRO} hangs on {' and '.join(sorted(nets))}, "
                              "is not in the testbench's netlist")
        ports = dict(zip(library[item.ref].ports, item.nodes))
        devices += [(device, ports[device.gate]) for device in netlist.flatten(library, item.ref)
                    if ports.get(device.gate) in nets]

    capacitors = [line for line in netlist.capacitors(macro_text, MACRO)
                  if {line[1], line[2]} & set(SENSE_NETS)]
    return Load(devices, capacitors + stand_in_capacitors)


# testbench

def ports_line(name, library, cell, nodes):
    missing = [port for port in library[cell].ports if port not in nodes]
    if missing:
        raise OffsetError(f"{cell} has a port {missing[0]} that the testbench does not drive")
    return f"{name} {' '.join(nodes[port] for port in library[cell].ports)} {cell}"


def buffer_line(name, library, source, output):
    nodes = {"A": source, "VGND": "0", "VNB": "0", "VPB": "vddp", "VPWR": "vddp", "X": output}
    return ports_line(name, library, BUFFER, nodes)


def load_lines(load):
    """Each load is the gate of a copy of the device, its channel on the rail of its well. Equal copies
    on one net are one instance with a multiplier, which saves the solver most of their nodes."""
    lines = []
    copies = {}
    for device, net in load.devices:
        params = {key: value for key, value in device.params.items() if key.lower() != "m"}
        count = float(next((value for key, value in device.params.items() if key.lower() == "m"), 1))
        key = (device.ref, device.polarity, net.lower(), tuple(params.items()))
        copies[key] = copies.get(key, 0) + count
    for index, ((ref, polarity, net, params), count) in enumerate(copies.items()):
        rail = "0" if polarity == "n" else "vddp"
        words = " ".join(f"{key}={value}" for key, value in params)
        lines.append(f"XLOAD{index} {rail} {net} {rail} {rail} {ref} {words} m={count:g}")
    for name, first, second, value in load.capacitors:
        nodes = ["0" if node in netlist.GROUND_NETS or node == "VSS" else node.lower() for node in (first, second)]
        lines.append(f"CLOAD_{name} {nodes[0]} {nodes[1]} {value}")
    return lines


def deck_circuit(slices, library, header, netlist_path, includes, timing, load):
    lines = [f"* sense amplifier offset, {' and '.join(item.cell for item in slices)}",
             f".include {header}", f".include {netlist_path}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "VSUPPLY vddp 0 {vdd}",
              buffer_line("XPCH", library, "vddp", "pch_b"),
              buffer_line("XWEN", library, "0", "wen")]

    # The amplifiers get SAISO and SAE from a copy of the macro's replica column, whose RBL
    # discharges once its wordline rises, so their edges are the macro's own.
    start = timing.precharge_ns
    rise = timing.wordline_ns
    lines += ["", "* replica column and sense timing, loaded as in the macro",
              f"VRPCH rpch_in 0 pwl(0 0 {start:g}n 0 {start + timing.edge_ps / 1000:g}n {{vdd}})",
              buffer_line("XRPCH", library, "rpch_in", "rpch_b"),
              f"VRWL rwl_in 0 pwl(0 0 {rise:g}n 0 {rise + timing.edge_ps / 1000:g}n {{vdd}})",
              buffer_line("XRWL", library, "rwl_in", "rwl"),
              ports_line("XREP", library, TIMER, {"RWL": "rwl", "PCH_B": "rpch_b", "WISO": "0",
                                                   "SAISO": "saiso", "SAE": "sae", "VDD": "vddp",
                                                   "VDDP": "vddp", "VSS": "0"})]
    lines += load_lines(load)

    for item in slices:
        tag = item.tag
        lines += ["", f"* {item.cell}"]
        for column in COLUMNS:
            for side in ("bl", "blb"):
                node = f"{tag}_{side}{column}"
                lines += [f"V{tag}{side.upper()}{column} {node}_source 0 dc {{vdd}}",
                          f"R{node} {node}_source {node} {BITLINE_RESISTANCE}",
                          f"C{node} {node} 0 {BITLINE_CAPACITANCE}"]
        lines.append(f"X{tag} {' '.join(item.node(port) for port in item.ports)} {item.cell}")
    return lines


def control_delvto(twins, targets):
    """Copy the draw onto the twins, then add each shift, printing every value before and after."""
    lines = []
    if twins:
        lines += ["", "* one mismatch draw for both cells", f"echo draw > {DELVTO_LOG}"]
        for reference, other, source, target in twins:
            lines += [f"print {reference.delvto(source)} >> {DELVTO_LOG}",
                      f"print {other.delvto(target)} >> {DELVTO_LOG}"]
        for reference, other, source, target in twins:
            lines += [f"let draw = {reference.delvto(source)}", f"alter {other.delvto(target)} = draw"]
        lines.append(f"echo copied >> {DELVTO_LOG}")
        lines += [f"print {other.delvto(target)} >> {DELVTO_LOG}" for _, other, _, target in twins]
    if targets:
        lines += ["", "* delvto shifts", f"echo unshifted {'>>' if twins else '>'} {DELVTO_LOG}"]
        lines += [f"print {item.delvto(device)} >> {DELVTO_LOG}" for item, device, _ in targets]
        for item, device, volts in targets:
            lines += [f"let shifted = {item.delvto(device)} + ({volts!r})",
                      f"alter {item.delvto(device)} = shifted"]
        lines.append(f"echo shifted >> {DELVTO_LOG}")
        lines += [f"print {item.delvto(device)} >> {DELVTO_LOG}" for item, device, _ in targets]
    return lines


def resolved_line(amplifiers, vdd):
    """A probe node that reads how far apart the outputs of the least resolved amplifier are, once SAE is
    high, so that each run can stop as soon as every measured amplifier has decided. It loads nothing."""
    terms = [f"abs(v({amplifier.out}) - v({amplifier.outb}))" for amplifier in amplifiers]
    spread = terms[0]
    for term in terms[1:]:
        spread = f"min({spread}, {term})"
    return f"BRESOLVED resolved 0 V=u(v(sae) - {SAE_HIGH * vdd!r}) * {spread}"


def control_simulate(amplifiers, timing):
    lines = [f"tran {timing.step_ps:g}p {timing.read_ns:g}n", "let last = length(time) - 1",
             "let read = time[last] * 1e9", "set settled = 1"]
    for amplifier in amplifiers:
        name = amplifier.name
        lines += [f"let {name}_out = v({amplifier.out})[last]", f"let {name}_outb = v({amplifier.outb})[last]",
                  f"set {name}_mark = decided",
                  f"if abs({name}_out - {name}_outb) <= {SEPARATION!r} * @vsupply[dc]",
                  "set settled = 0", f"set {name}_mark = undecided", "end",
                  f"if ${name}_parked = 1", f"set {name}_mark = parked", "end"]
    return lines


def control_step(slices, amplifiers, timing):
    """One input per amplifier from its code, simulated, then logged on one line per amplifier. A column
    that is not measured gets the input of amplifier 0 of its slice."""
    lines = []
    for amplifier in amplifiers:
        name = amplifier.name
        lines += [f"let {name}_vin = ${name}_code * {CODE_V!r}",
                  f"let {name}_high = @vsupply[dc] - (abs({name}_vin) - {name}_vin) / 2",
                  f"let {name}_low = @vsupply[dc] - (abs({name}_vin) + {name}_vin) / 2"]
    measured = {(amplifier.item.tag, amplifier.column): amplifier.name for amplifier in amplifiers}
    for item in slices:
        for column in COLUMNS:
            name = measured.get((item.tag, column), measured[item.tag, 0])
            lines += [f"alter @v{item.tag}bl{column}[dc] = {name}_high",
                      f"alter @v{item.tag}blb{column}[dc] = {name}_low"]
    lines += control_simulate(amplifiers, timing)

    # let vectors belong to the plot of the last tran, so the input is computed again
    for amplifier in amplifiers:
        name = amplifier.name
        lines += [f"let {name}_vin = ${name}_code * {CODE_V!r}",
                  f"let {name}_delvto = {amplifier.item.delvto(amplifier.latch)}",
                  f'echo "step {name} $step ${name}_code $&{name}_vin $&read $&{name}_out $&{name}_outb '
                  f'$&{name}_delvto ${name}_mark" >> {STEP_LOG}']
    lines += ["let next = $step + 1", 'set step = "$&next"']
    return lines


def control_bracket_end(slices, amplifiers, timing, code, wrong):
    """One end of the bracket. An unresolved or wrong reading there stops the search."""
    lines = [f"set {amplifier.name}_code = {code}" for amplifier in amplifiers]
    lines += control_step(slices, amplifiers, timing)
    lines += ["if $settled = 0", "set bracket = 0", "end"]
    for amplifier in amplifiers:
        lines += [f"if {amplifier.name}_out {wrong} {amplifier.name}_outb", "set bracket = 0", "end"]
    return lines


# crossings of the sense timing, as shares of the supply; the replica's wordline starts the read
TIMING_POINTS = (("sae", 0.1), ("sae", 0.2), ("sae", 0.5), ("saiso", 0.5), ("saiso", 0.8), ("rwl", 0.5))


def control_timing():
    """SAISO and SAE crossings of the last simulation, logged once."""
    lines = []
    names = []
    for net, share in TIMING_POINTS:
        name = f"{net}_{round(share * 100)}"
        names.append(name)
        lines += [f"let level = {share!r} * @vsupply[dc]",
                  f"meas tran {name} when v({net})=$&level rise=1"]
    lines.append(f'echo "timing {" ".join("$&" + name for name in names)}" > {TIMING_LOG}')
    return lines


def control_bisection(slices, amplifiers, timing):
    lines = ["", "* bracket ends", "set step = 0", "set bracket = 1"]
    lines += [f"set {amplifier.name}_parked = 0" for amplifier in amplifiers]
    lines += control_bracket_end(slices, amplifiers, timing, -HALF_CODES, ">")
    lines += ["if $bracket = 1"] + control_timing() + ["end"]
    lines += control_bracket_end(slices, amplifiers, timing, HALF_CODES, "<")

    # An amplifier that a middle step leaves undecided has found its trip point there. It is parked at
    # a bracket end, where it decides at once, so it holds up none of the later runs.
    lines += ["", "* bisection", "if $bracket = 1"]
    for amplifier in amplifiers:
        lines += [f"set {amplifier.name}_low = {-HALF_CODES}", f"set {amplifier.name}_high = {HALF_CODES}"]
    lines.append(f"repeat {STEPS}")
    for amplifier in amplifiers:
        name = amplifier.name
        lines += [f"if ${name}_parked = 1", f"set {name}_code = {PARK_CODE}", "else",
                  f"let {name}_mid = (${name}_low + ${name}_high) / 2", f'set {name}_code = "$&{name}_mid"', "end"]
    lines += control_step(slices, amplifiers, timing)
    for amplifier in amplifiers:
        name = amplifier.name
        lines += [f"if ${name}_parked = 0",
                  f"if abs({name}_out - {name}_outb) <= {SEPARATION!r} * @vsupply[dc]", f"set {name}_parked = 1",
                  "else",
                  f"if {name}_out > {name}_outb", f'set {name}_high = "${name}_code"', "else",
                  f'set {name}_low = "${name}_code"', "end",
                  "end", "end"]
    lines += ["end", "end"]
    return lines


def write_deck(path, circuit, slices, amplifiers, twins, targets, timing, vdd):
    outputs = " ".join(f"{amplifier.out} {amplifier.outb}" for amplifier in amplifiers)
    lines = circuit + [f"* measured {' '.join(amplifier.name for amplifier in amplifiers)}",
                       "", "* run stopper", resolved_line(amplifiers, vdd),
                       "", ".control", "set numdgt=12", f"save sae saiso rwl resolved {outputs}",
                       f"stop when v(resolved) > {STOP_SEPARATION * vdd!r}",
                       "let supply = @vsupply[dc]", f'echo "supply $&supply" > {STEP_LOG}']
    lines += control_delvto(twins, targets)
    lines += control_bisection(slices, amplifiers, timing)
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


# log checks

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"ngspice wrote no {path}")
    return path.read_text(errors="replace")


def parse_delvto_log(text):
    sections, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and not words[0].startswith("@"):
            current = sections.setdefault(words[0], {})
            continue
        match = re.fullmatch(r"(@\S+\[delvto\])\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if current is None or not match:
            raise OffsetError(f"{DELVTO_LOG} line {number} is not understood: {line!r}")
        try:
            current[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise OffsetError(f"{DELVTO_LOG} line {number} is not understood: {line!r}") from None
    return sections


def logged(sections, section, name):
    try:
        return sections[section][name.lower()]
    except KeyError:
        raise OffsetError(f"{DELVTO_LOG} has no {section} value of {name}") from None


def check_delvto(text, twins, targets):
    """The latch delvto that each amplifier must show during the bisection, by amplifier name."""
    sections = parse_delvto_log(text)

    # twins equal after the copy
    twin_of = {}
    for reference, other, source, target in twins:
        drawn = logged(sections, "draw", reference.delvto(source))
        logged(sections, "draw", other.delvto(target))
        copied = logged(sections, "copied", other.delvto(target))
        if copied != drawn:
            raise OffsetError(f"{other.delvto(target)} reads {copied!r} after it was set to {drawn!r}")
        twin_of[other.delvto(target)] = reference.delvto(source)

    # every shifted finger moved by exactly its shift
    shifted = set()
    for item, device, volts in targets:
        name = item.delvto(device)
        before = logged(sections, "unshifted", name)
        after = logged(sections, "shifted", name)
        if abs(after - before - volts) > 1e-9:
            raise OffsetError(f"{name} went from {before!r} to {after!r}, not by {volts!r}")
        shifted.add(name)

    # twins still equal just before the shift
    for name in shifted & twin_of.keys():
        if twin_of[name] not in shifted:
            raise OffsetError(f"{name} is shifted and its twin {twin_of[name]} is not")
        before = logged(sections, "unshifted", name)
        twin_before = logged(sections, "unshifted", twin_of[name])
        if before != twin_before:
            raise OffsetError(f"{name} is {before!r} before the shift and its twin "
                              f"{twin_of[name]} is {twin_before!r}")

    expected = {}
    items = {item.tag: item for item, _, _ in targets} | {pair[1].tag: pair[1] for pair in twins}
    for tag, item in items.items():
        for column, latch in enumerate(item.latches):
            name = item.delvto(latch).lower()
            for section in ("shifted", "copied"):
                if name in sections.get(section, {}):
                    expected[amplifier_name(tag, column)] = sections[section][name]
                    break
    return expected


def close(value, reference):
    """Equal to the six digits that ngspice echoes."""
    return abs(value - reference) <= 1e-5 * max(abs(reference), 1e-3)


@dataclass
class Search:
    """The end of one amplifier's bisection. undecided_step is the middle step that did not decide,
    whose input is then the offset, or None."""
    offset_mv: float
    undecided_step: int | None = None
    read_ns: float = 0.0


@dataclass
class Step:
    """One line of the step log; number is the line's."""
    number: int
    index: int
    code: int
    vin: float
    read_ns: float
    out: float
    outb: float
    delvto: float
    mark: str

    def reads_one(self):
        return self.out > self.outb

    def unresolved(self):
        return (f"did not resolve by {self.read_ns:g} ns at {self.vin * 1000:.4f} mV: "
                f"OUT {self.out:.4g} V, OUTB {self.outb:.4g} V")


def parse_steps(text, names, vdd):
    """The steps of each amplifier, by name, from a step log whose every line is understood."""
    lines = text.splitlines()
    if not lines:
        raise OffsetError(f"{STEP_LOG} is empty")
    match = re.fullmatch(r"supply (\S+)", lines[0].strip())
    try:
        supply = float(match.group(1)) if match else None
    except ValueError:
        supply = None
    if supply is None:
        raise OffsetError(f"{STEP_LOG} line 1 is not the supply: {lines[0]!r}")
    if not close(supply, vdd):
        raise OffsetError(f"the testbench supply is {supply} V and the corner's is {vdd} V")

    steps = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 10 or words[0] != "step" or words[1] not in steps or words[9] not in MARKS:
            raise OffsetError(f"{STEP_LOG} line {number} is not understood: {line!r}")
        try:
            index, code = int(words[2]), int(words[3])
            vin, read_ns, out, outb, delvto = (float(word) for word in words[4:9])
        except ValueError:
            raise OffsetError(f"{STEP_LOG} line {number} is not understood: {line!r}") from None
        name, mark = words[1], words[9]
        step = Step(number, index, code, vin, read_ns, out, outb, delvto, mark)
        if index != len(steps[name]):
            raise OffsetError(f"{STEP_LOG} line {number}: step {index} of {name} is out of order")
        if not close(vin, code * CODE_V):
            raise OffsetError(f"{STEP_LOG} line {number}: input {vin} V is not code {code}")

        # the mark must agree with the outputs, and a parked amplifier must still decide at once
        resolved = abs(out - outb) > SEPARATION * vdd
        if mark == "undecided" and resolved:
            raise OffsetError(f"{STEP_LOG} line {number}: {name} is marked undecided and its outputs are "
                              f"{out:.4g} and {outb:.4g} V")
        if mark != "undecided" and not resolved:
            raise OffsetError(f"{name} {step.unresolved()}" + (", parked" if mark == "parked" else ""))
        steps[name].append(step)
    return steps


def check_bracket(name, record):
    """Both bracket ends decided, 0 at the bottom and 1 at the top."""
    if len(record) < 2:
        raise OffsetError(f"{STEP_LOG} ends after {len(record)} steps of {name}")
    for step, code, reading in ((record[0], -HALF_CODES, False), (record[1], HALF_CODES, True)):
        if step.code != code:
            raise OffsetError(f"{STEP_LOG} line {step.number}: {name} starts at code {step.code}, not {code}")
        if step.mark != "decided":
            raise OffsetError(f"{name} {step.unresolved()}, a bracket end")
        if step.reads_one() != reading:
            raise OffsetError(f"{name} does not read 0 at -{BRACKET_MV:g} mV and 1 at +{BRACKET_MV:g} mV, "
                              "so its offset is outside the bracket")


def check_search(name, record):
    """The offset of one amplifier from the midpoints after its bracket ends, where an undecided step ends
    the search at its own input and every later step is parked."""
    if len(record) != 2 + STEPS:
        raise OffsetError(f"{STEP_LOG} has {len(record)} steps of {name} and should have {2 + STEPS}")

    low, high = -HALF_CODES, HALF_CODES
    undecided = None
    for step in record[2:]:
        if undecided is not None:
            if step.mark != "parked" or step.code != PARK_CODE or not step.reads_one():
                raise OffsetError(f"{STEP_LOG} line {step.number}: {name} is not parked at code {PARK_CODE} "
                                  f"reading 1 after its undecided step {undecided.index}")
            continue
        if step.mark == "parked":
            raise OffsetError(f"{STEP_LOG} line {step.number}: {name} is parked with no undecided step before")
        if 2 * step.code != low + high:
            raise OffsetError(f"{name} stepped to code {step.code}, not the midpoint of {low} and {high}")
        if step.mark == "undecided":
            undecided = step
        elif step.reads_one():
            high = step.code
        else:
            low = step.code

    if undecided is not None:
        return Search(undecided.code * CODE_V * 1000, undecided.index, undecided.read_ns)
    width_mv = (high - low) * CODE_V * 1000
    if width_mv > RESOLUTION_MV:
        raise OffsetError(f"{name} ended {width_mv:.4f} mV wide")
    return Search((low + high) / 2 * CODE_V * 1000)


def read_steps(text, names, vdd, latch_delvto=None):
    """Each amplifier's search by name, from a step log whose every line is verified."""
    steps = parse_steps(text, names, vdd)
    for name, record in steps.items():
        check_bracket(name, record)
    searches = {}
    for name, record in steps.items():
        searches[name] = check_search(name, record)
        draws = {step.delvto for step in record}
        if len(draws) != 1:
            raise OffsetError(f"the latch delvto of {name} changed during the bisection: {sorted(draws)}")
        if latch_delvto and name in latch_delvto and not close(draws.pop(), latch_delvto[name]):
            raise OffsetError(f"the latch delvto of {name} is not the value that was set, "
                              f"{latch_delvto[name]!r}")
    return searches


def check_steps(text, names, vdd, latch_delvto=None):
    """Offsets in mV by amplifier name, from a step log whose every line is verified."""
    return {name: search.offset_mv for name, search in read_steps(text, names, vdd, latch_delvto).items()}


def read_crossings(text, read_ns):
    """The crossings of the timing log in seconds, by name (sae_10, sae_20, sae_50, saiso_50, saiso_80, rwl_50)."""
    lines = text.splitlines()
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 1 + len(TIMING_POINTS) or words[0] != "timing":
        raise OffsetError(f"{TIMING_LOG} is not one line of {len(TIMING_POINTS)} crossings: {text!r}")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise OffsetError(f"{TIMING_LOG} is not understood: {text!r}") from None
    names = [f"{net}_{round(share * 100)}" for net, share in TIMING_POINTS]
    crossing = dict(zip(names, values))
    end = read_ns * 1e-9
    if not (0 < crossing["rwl_50"] < crossing["sae_10"] < crossing["sae_20"] < crossing["sae_50"] < end
            and crossing["rwl_50"] < crossing["saiso_50"] < crossing["saiso_80"] < end):
        raise OffsetError(f"SAISO and SAE crossings out of order or outside the run: {text!r}")
    return crossing


def check_timing(text, read_ns):
    """SAE's 10 to 50% edge, SAISO to SAE at their midpoints, and SAE at 0.2 VDD after SAISO at 0.8 VDD, in ps."""
    crossing = read_crossings(text, read_ns)
    return {"sae_edge_ps": (crossing["sae_50"] - crossing["sae_10"]) * 1e12,
            "saiso_lag_ps": (crossing["sae_50"] - crossing["saiso_50"]) * 1e12,
            "isolation_lead_ps": (crossing["sae_20"] - crossing["saiso_80"]) * 1e12}


# run

def environment(env):
    try:
        return (Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(),
                Path(env["SIGNOFF_DIR"]).resolve(), float(env["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise OffsetError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise OffsetError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None


def run_ngspice(folder, deck, log_name=NGSPICE_LOG):
    """One batch run of a deck in its folder, whose output goes to log_name; a non-zero exit or a line of
    trouble in that output fails."""
    for name in (STEP_LOG, TIMING_LOG, DELVTO_LOG, log_name):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode}, see {folder / log_name}")
    trouble = [line.strip() for line in read_log(folder / log_name).splitlines()
               if NGSPICE_TROUBLE.search(line)]
    if trouble:
        raise OffsetError(f"ngspice reported {trouble[0]!r}, see {folder / log_name}")


@dataclass
class Plan:
    slices: list
    twins: list
    targets: list
    amplifiers: list


def plan(library, cells, shifts=(), copy_draw=False, columns=(0,)):
    """The slices, twin pairs, shifted fingers and measured amplifiers of a testbench.

    cells lists (tag, column pair cell). With copy_draw the second cell takes the mismatch
    draw of the first, device by device. columns are the amplifiers measured in every slice;
    a column left out takes the input of column 0.
    """
    if 0 not in columns or not set(columns) <= set(COLUMNS):
        raise OffsetError(f"columns {columns} must include 0 and lie in {COLUMNS}")
    slices = [Slice(tag, cell, library) for tag, cell in cells]
    by_tag = {item.tag: item for item in slices}
    amplifiers = [Amplifier(item, column) for item in slices for column in sorted(set(columns))]
    names = [amplifier.name for amplifier in amplifiers]
    if len(set(names)) != len(names) or len(by_tag) != len(slices):
        raise OffsetError(f"the tags {[tag for tag, _ in cells]} give two amplifiers one name")

    # twins by terminals, where only the skew devices (off pfets) may stay alone
    twins = []
    if copy_draw:
        reference, other = slices
        pairs, reference_only, other_only = netlist.match_twins(reference.devices, other.devices)
        if other_only:
            raise OffsetError(f"{other.cell}: {'.'.join(other_only[0].path)} has no twin in {reference.cell}")
        stray = [device for device in reference_only
                 if not (device.polarity == "p" and device.gate in device.channel())]
        if stray:
            raise OffsetError(f"{reference.cell}: {'.'.join(stray[0].path)} has no twin in {other.cell}")
        twins = [(reference, other, source, target) for source, target in pairs]

    targets = []
    for shift in shifts:
        item = by_tag[shift.tag]
        found = item.fingers(shift.polarity, shift.drain, shift.gate, shift.column)
        nets = item.amplifiers[shift.column]
        if not found or (shift.fingers and len(found) != shift.fingers):
            raise OffsetError(f"{item.cell}: {len(found)} fingers of the {shift.polarity}fet with drain "
                              f"{nets[shift.drain]} and gate {nets[shift.gate]}"
                              + (f", and {shift.fingers} were expected" if shift.fingers else ""))
        targets += [(item, device, shift.volts) for device in found]
    return Plan(slices, twins, targets, amplifiers)


class Testbench:
    """The slices, loads and netlist of one testbench, which a search may simulate many times."""

    def __init__(self, cells, env, shifts=(), copy_draw=False, timing=None, variants=None, columns=(0,)):
        """variants, when given, is a file name and the text of cells that the netlist lacks (written there)."""
        self.timing = timing or Timing()
        self.header, self.netlist, self.folder, self.vdd = environment(env)
        if variants:
            variants = (self.folder / variants[0], variants[1])
        self.library, self.includes, texts = read_library(self.netlist, [cell for _, cell in cells], variants)
        self.plan = plan(self.library, cells, shifts, copy_draw, columns)
        self.load = sense_loads(self.library, self.plan.slices, cell_texts=texts)

    def search(self, folder=None, targets=()):
        """Each measured amplifier's search by name and the sense timing, with targets shifted on top
        of the plan's. An amplifier whose search ended undecided is named on stderr."""
        folder = Path(folder or self.folder)
        bench = self.plan
        targets = bench.targets + list(targets)
        folder.mkdir(parents=True, exist_ok=True)
        circuit = deck_circuit(bench.slices, self.library, self.header, self.netlist, self.includes,
                               self.timing, self.load)
        write_deck(folder / DECK, circuit, bench.slices, bench.amplifiers, bench.twins, targets, self.timing,
                   self.vdd)
        run_ngspice(folder, folder / DECK)

        latch_delvto = None
        if bench.twins or targets:
            latch_delvto = check_delvto(read_log(folder / DELVTO_LOG), bench.twins, targets)
        searches = read_steps(read_log(folder / STEP_LOG), [amplifier.name for amplifier in bench.amplifiers],
                              self.vdd, latch_delvto)
        edges = check_timing(read_log(folder / TIMING_LOG), self.timing.read_ns)
        for name, found in searches.items():
            if found.undecided_step is not None:
                print(f"wursense.offset: {name} was still undecided after {found.read_ns:g} ns at step "
                      f"{found.undecided_step}, {found.offset_mv:.4f} mV, which ends its search there "
                      f"({folder / STEP_LOG})", file=sys.stderr)
        return searches, edges

    def run(self, folder=None, targets=()):
        """Offsets in mV by amplifier name and the sense timing, with targets shifted on top of the plan's."""
        searches, edges = self.search(folder, targets)
        return {name: found.offset_mv for name, found in searches.items()}, edges


def measure(cells, env, shifts=(), copy_draw=False, timing=None, columns=(0,)):
    """Offsets in mV of the measured amplifiers of each column pair, by name, and the sense timing."""
    return Testbench(cells, env, shifts, copy_draw, timing, columns=columns).run()


SKEWED = [("skew", "column_pair")]
BALANCED = [("bal", "column_pair_balanced")]
AGED = [("skew", "column_pair"), ("bal", "column_pair_balanced")]


def undecided(searches):
    return sum(found.undecided_step is not None for found in searches.values())


def measure_pair(cells, env):
    """Both amplifiers of one cell: offset_mv and offset1_mv, the timing, and the undecided searches, all
    and amplifier by amplifier (1 where the search ended undecided)."""
    searches, edges = Testbench(cells, env, columns=COLUMNS).search()
    tag = cells[0][0]
    zero, one = searches[amplifier_name(tag, 0)], searches[amplifier_name(tag, 1)]
    return {"offset_mv": zero.offset_mv, "offset1_mv": one.offset_mv, **edges, "undecided": undecided(searches),
            "undecided0": int(zero.undecided_step is not None), "undecided1": int(one.undecided_step is not None)}


def measure_skewed(env):
    return measure_pair(SKEWED, env)


def measure_balanced(env):
    return measure_pair(BALANCED, env)


def measure_aged(env):
    shifts = aging_shifts("skew") + aging_shifts("bal")
    searches, edges = Testbench(AGED, env, shifts, copy_draw=True, columns=COLUMNS).search()
    return {"skewed_mv": searches["skew"].offset_mv, "balanced_mv": searches["bal"].offset_mv,
            "skewed1_mv": searches["skew1"].offset_mv, "balanced1_mv": searches["bal1"].offset_mv,
            **edges, "undecided": undecided(searches)}


def main(argv):
    modes = {"skewed": measure_skewed, "balanced": measure_balanced, "aged": measure_aged}
    if len(argv) != 1 or argv[0] not in modes:
        print("usage: python3 -m wursense.offset skewed|balanced|aged", file=sys.stderr)
        return 2
    try:
        figures = modes[argv[0]](os.environ)
    except (OffsetError, netlist.NetlistError, OSError) as error:
        print(f"wursense.offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    cpu.record()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
