"""Sense amplifier offset by bisection, and the aged skewed and balanced amplifiers compared."""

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
BUFFER = "sky130_fd_sc_hd__buf_4"

BRACKET_MV = 160.0
RESOLUTION_MV = 0.2
SEPARATION = 0.8
AGING_V = 0.030
FINGERS = 2
BITLINE_RESISTANCE = "20k"
BITLINE_CAPACITANCE = "20f"

# The bracket is cut into codes as wide as the last interval, so that every midpoint
# is a whole code and the log can be checked exactly.
STEPS = math.ceil(math.log2(2 * BRACKET_MV / RESOLUTION_MV))
HALF_CODES = 2 ** (STEPS - 1)
CODE_V = BRACKET_MV / HALF_CODES / 1000.0

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
DECK = "offset.sp"
STEP_LOG = "steps.log"
DELVTO_LOG = "delvto.log"
NGSPICE_LOG = "ngspice.log"
NGSPICE_TROUBLE = re.compile(r"error|failed|not available|no such|too small|singular|transient op",
                             re.IGNORECASE)


class OffsetError(Exception):
    pass


@dataclass
class Timing:
    iso_ns: float = 0.1
    sae_lag_ps: float = 120.0
    edge_ps: float = 50.0
    read_ns: tuple = (2.5, 10.0, 30.0)
    step_ps: float = 10.0


@dataclass
class Shift:
    """A delvto added to every finger of one latch transistor of a column 0 amplifier.

    drain and gate name the latch nodes, SAOUT or SAOUTB. fingers, when not zero, is the
    count that must be found.
    """
    tag: str
    polarity: str
    drain: str
    gate: str
    volts: float
    fingers: int = 0


def aging_shifts(tag):
    """A read-1 workload stresses Mdown on SAOUTB and Mup on SAOUT."""
    return [Shift(tag, "n", "SAOUTB", "SAOUT", AGING_V, FINGERS),
            Shift(tag, "p", "SAOUT", "SAOUTB", -AGING_V, FINGERS)]


class Slice:
    """One column pair of the testbench, instance X<tag>, whose column 0 is measured."""

    SHARED = {"PCH_B": "pch_b", "WEN": "wen", "VDDP": "vddp", "VSS": "0",
              "D0": "vddp", "D1": "vddp", "DB0": "0", "DB1": "0"}
    OWN = ("BL0", "BLB0", "BL1", "BLB1", "SAISO", "SAE", "OUT0", "OUTB0", "OUT1", "OUTB1")

    def __init__(self, tag, cell, library):
        self.tag = tag
        self.cell = cell
        self.ports = library[cell].ports
        self.devices = netlist.flatten(library, cell)

        # the latch nodes, found from the output inverters (OUT = not SAOUTB)
        self.nets = {"SAOUTB": netlist.gate_of_driver(self.devices, "OUT0"),
                     "SAOUT": netlist.gate_of_driver(self.devices, "OUTB0")}
        latch = self.fingers("n", "SAOUTB", "SAOUT")
        if not latch:
            raise OffsetError(f"{cell}: no nfet with drain {self.nets['SAOUTB']} "
                              f"and gate {self.nets['SAOUT']}")
        self.latch = latch[0]

    def fingers(self, polarity, drain, gate):
        return netlist.fingers(self.devices, polarity, self.nets[drain], self.nets[gate])

    def delvto(self, device):
        return f"@{device.spice_name('x' + self.tag)}[delvto]"

    def node(self, port):
        if port in self.SHARED:
            return self.SHARED[port]
        if port in self.OWN:
            return f"{self.tag}_{port.lower()}"
        raise OffsetError(f"{self.cell} has a port {port} that the testbench does not drive")


def read_library(netlist_path, cells):
    """The subcircuits of the netlist, with the column pair files for cells it lacks."""
    library = netlist.read_subcircuits(Path(netlist_path).read_text(), str(netlist_path))
    includes = []
    for cell in cells:
        if cell not in library:
            includes.append(CELL_FILES[cell])
            library.update(netlist.read_subcircuits(CELL_FILES[cell].read_text(), str(CELL_FILES[cell])))
    if BUFFER not in library:
        raise OffsetError(f"{netlist_path} has no {BUFFER}")
    return library, includes


# testbench

def buffer_line(name, library, source, output):
    nodes = {"A": source, "VGND": "0", "VNB": "0", "VPB": "vddp", "VPWR": "vddp", "X": output}
    ports = library[BUFFER].ports
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise OffsetError(f"{BUFFER} has a port {missing[0]} that the testbench does not drive")
    return f"{name} {' '.join(nodes[port] for port in ports)} {BUFFER}"


def deck_circuit(slices, library, header, netlist_path, includes, timing):
    lines = [f"* sense amplifier offset, {' and '.join(item.cell for item in slices)}",
             f".include {header}", f".include {netlist_path}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "VSUPPLY vddp 0 {vdd}",
              buffer_line("XPCH", library, "vddp", "pch_b"),
              buffer_line("XWEN", library, "0", "wen")]

    for item in slices:
        tag = item.tag
        lines += ["", f"* {item.cell}",
                  f"V{tag}BL {tag}_blsrc 0 dc {{vdd}}",
                  f"V{tag}BLB {tag}_blbsrc 0 dc {{vdd}}"]
        for column in "01":
            for side in ("bl", "blb"):
                node = f"{tag}_{side}{column}"
                lines += [f"R{node} {tag}_{side}src {node} {BITLINE_RESISTANCE}",
                          f"C{node} {node} 0 {BITLINE_CAPACITANCE}"]
        for signal, delay_ns in (("saiso", timing.iso_ns), ("sae", timing.iso_ns + timing.sae_lag_ps / 1000)):
            lines += [f"V{tag}{signal} {tag}_{signal}_in 0 pulse(0 {{vdd}} {delay_ns:g}n "
                      f"{timing.edge_ps:g}p {timing.edge_ps:g}p 1u 2u)",
                      buffer_line(f"X{tag}{signal}", library, f"{tag}_{signal}_in", f"{tag}_{signal}")]
        lines.append(f"X{tag} {' '.join(item.node(port) for port in item.ports)} {item.cell}")
    return lines


def control_delvto(twins, targets):
    """Copy the draw onto the twins, then add each shift, printing every value before and after."""
    lines = []
    if twins:
        lines += ["", "* one mismatch draw for both amplifiers", f"echo draw > {DELVTO_LOG}"]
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


def control_simulate(slices, timing, read_ns):
    lines = [f"tran {timing.step_ps:g}p {read_ns + 0.05:g}n", f"set read = {read_ns:g}", "set settled = 1"]
    for item in slices:
        tag = item.tag
        lines += [f"meas tran {tag}_out find v({tag}_out0) at={read_ns:g}n",
                  f"meas tran {tag}_outb find v({tag}_outb0) at={read_ns:g}n",
                  f"if abs({tag}_out - {tag}_outb) < {SEPARATION!r} * @vsupply[dc]", "set settled = 0", "end"]
    return lines


def control_step(slices, timing):
    """One input per slice from its code, simulated, then logged on one line per slice."""
    lines = []
    for item in slices:
        tag = item.tag
        lines += [f"let {tag}_vin = ${tag}_code * {CODE_V!r}",
                  f"let {tag}_high = @vsupply[dc] - (abs({tag}_vin) - {tag}_vin) / 2",
                  f"let {tag}_low = @vsupply[dc] - (abs({tag}_vin) + {tag}_vin) / 2",
                  f"alter @v{tag}bl[dc] = {tag}_high",
                  f"alter @v{tag}blb[dc] = {tag}_low"]

    # Near its trip point the latch can hang for nanoseconds at a slow corner, so an
    # unresolved step is simulated again to a later read with the same time step.
    first, *later = timing.read_ns
    lines += control_simulate(slices, timing, first)
    for read_ns in later:
        lines += ["if $settled = 0"] + control_simulate(slices, timing, read_ns)
    lines += ["end"] * len(later)

    # let vectors belong to the plot of the last tran, so the input is computed again
    for item in slices:
        tag = item.tag
        lines += [f"let {tag}_vin = ${tag}_code * {CODE_V!r}",
                  f"let {tag}_delvto = {item.delvto(item.latch)}",
                  f'echo "step {tag} $step ${tag}_code $&{tag}_vin $read $&{tag}_out $&{tag}_outb '
                  f'$&{tag}_delvto" >> {STEP_LOG}']
    lines += ["let next = $step + 1", 'set step = "$&next"']
    return lines


def control_bracket_end(slices, timing, code, wrong):
    """One end of the bracket. An unresolved or wrong reading there stops the search."""
    lines = [f"set {item.tag}_code = {code}" for item in slices]
    lines += control_step(slices, timing)
    lines += ["if $settled = 0", "set bracket = 0", "end"]
    for item in slices:
        lines += [f"if {item.tag}_out {wrong} {item.tag}_outb", "set bracket = 0", "end"]
    return lines


def control_bisection(slices, timing):
    lines = ["", "* bracket ends", "set step = 0", "set bracket = 1"]
    lines += control_bracket_end(slices, timing, -HALF_CODES, ">")
    lines += control_bracket_end(slices, timing, HALF_CODES, "<")

    lines += ["", "* bisection", "if $bracket = 1"]
    for item in slices:
        lines += [f"set {item.tag}_low = {-HALF_CODES}", f"set {item.tag}_high = {HALF_CODES}"]
    lines.append(f"repeat {STEPS}")
    for item in slices:
        tag = item.tag
        lines += [f"let {tag}_mid = (${tag}_low + ${tag}_high) / 2", f'set {tag}_code = "$&{tag}_mid"']
    lines += control_step(slices, timing)
    for item in slices:
        tag = item.tag
        lines += [f"if {tag}_out > {tag}_outb", f'set {tag}_high = "${tag}_code"', "else",
                  f'set {tag}_low = "${tag}_code"', "end"]
    lines += ["end", "end"]
    return lines


def write_deck(path, circuit, slices, twins, targets, timing):
    lines = circuit + ["", ".control", "set numdgt=12",
                       "save " + " ".join(f"{item.tag}_out0 {item.tag}_outb0" for item in slices),
                       "let supply = @vsupply[dc]", f'echo "supply $&supply" > {STEP_LOG}']
    lines += control_delvto(twins, targets)
    lines += control_bisection(slices, timing)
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
    """The latch delvto that each slice must show during the bisection, by tag."""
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
        name = item.delvto(item.latch).lower()
        for section in ("shifted", "copied"):
            if name in sections.get(section, {}):
                expected[tag] = sections[section][name]
                break
    return expected


def close(value, reference):
    """Equal to the six digits that ngspice echoes."""
    return abs(value - reference) <= 1e-5 * max(abs(reference), 1e-3)


def check_steps(text, tags, vdd, latch_delvto=None):
    """Offsets in mV by slice tag, from a step log whose every line is verified."""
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

    steps = {tag: [] for tag in tags}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 9 or words[0] != "step" or words[1] not in steps:
            raise OffsetError(f"{STEP_LOG} line {number} is not understood: {line!r}")
        try:
            index, code = int(words[2]), int(words[3])
            vin, read_ns, out, outb, delvto = (float(word) for word in words[4:])
        except ValueError:
            raise OffsetError(f"{STEP_LOG} line {number} is not understood: {line!r}") from None
        tag = words[1]
        if index != len(steps[tag]):
            raise OffsetError(f"{STEP_LOG} line {number}: step {index} of {tag} is out of order")
        if not close(vin, code * CODE_V):
            raise OffsetError(f"{STEP_LOG} line {number}: input {vin} V is not code {code}")
        if abs(out - outb) <= SEPARATION * vdd:
            raise OffsetError(f"{tag} did not resolve by {read_ns:g} ns at {vin * 1000:.4f} mV: "
                              f"OUT {out:.4g} V, OUTB {outb:.4g} V")
        steps[tag].append((code, out > outb, delvto))

    offsets = {}
    for tag, record in steps.items():
        if len(record) < 2:
            raise OffsetError(f"{STEP_LOG} ends after {len(record)} steps of {tag}")
        if record[0][:2] != (-HALF_CODES, False) or record[1][:2] != (HALF_CODES, True):
            raise OffsetError(f"{tag} does not read 0 at -{BRACKET_MV:g} mV and 1 at +{BRACKET_MV:g} mV, "
                              "so its offset is outside the bracket")
        if len(record) != 2 + STEPS:
            raise OffsetError(f"{STEP_LOG} has {len(record)} steps of {tag} and should have {2 + STEPS}")

        low, high = -HALF_CODES, HALF_CODES
        for code, reads_one, _ in record[2:]:
            if 2 * code != low + high:
                raise OffsetError(f"{tag} stepped to code {code}, not the midpoint of {low} and {high}")
            if reads_one:
                high = code
            else:
                low = code
        width_mv = (high - low) * CODE_V * 1000
        if width_mv > RESOLUTION_MV:
            raise OffsetError(f"{tag} ended {width_mv:.4f} mV wide")

        draws = {delvto for _, _, delvto in record}
        if len(draws) != 1:
            raise OffsetError(f"the latch delvto of {tag} changed during the bisection: {sorted(draws)}")
        if latch_delvto and tag in latch_delvto and not close(draws.pop(), latch_delvto[tag]):
            raise OffsetError(f"the latch delvto of {tag} is not the value that was set, "
                              f"{latch_delvto[tag]!r}")
        offsets[tag] = (low + high) / 2 * CODE_V * 1000
    return offsets


# run

def environment(env):
    try:
        return (Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(),
                Path(env["SIGNOFF_DIR"]).resolve(), float(env["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise OffsetError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise OffsetError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}") from None


def run_ngspice(folder, deck):
    for name in (STEP_LOG, DELVTO_LOG, NGSPICE_LOG):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / NGSPICE_LOG, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode}, see {folder / NGSPICE_LOG}")
    trouble = [line.strip() for line in read_log(folder / NGSPICE_LOG).splitlines()
               if NGSPICE_TROUBLE.search(line)]
    if trouble:
        raise OffsetError(f"ngspice reported {trouble[0]!r}, see {folder / NGSPICE_LOG}")


@dataclass
class Plan:
    slices: list
    twins: list
    targets: list


def plan(library, cells, shifts=(), copy_draw=False):
    """The slices, twin pairs and shifted fingers of a testbench.

    cells lists (tag, column pair cell). With copy_draw the second cell takes the mismatch
    draw of the first, device by device.
    """
    slices = [Slice(tag, cell, library) for tag, cell in cells]
    by_tag = {item.tag: item for item in slices}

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
        found = item.fingers(shift.polarity, shift.drain, shift.gate)
        if not found or (shift.fingers and len(found) != shift.fingers):
            raise OffsetError(f"{item.cell}: {len(found)} fingers of the {shift.polarity}fet with drain "
                              f"{item.nets[shift.drain]} and gate {item.nets[shift.gate]}"
                              + (f", and {shift.fingers} were expected" if shift.fingers else ""))
        targets += [(item, device, shift.volts) for device in found]
    return Plan(slices, twins, targets)


def measure(cells, env, shifts=(), copy_draw=False, timing=None):
    """Offsets in mV of the column 0 amplifier of each column pair, by tag."""
    timing = timing or Timing()
    header, netlist_path, folder, vdd = environment(env)
    library, includes = read_library(netlist_path, [cell for _, cell in cells])
    bench = plan(library, cells, shifts, copy_draw)

    folder.mkdir(parents=True, exist_ok=True)
    circuit = deck_circuit(bench.slices, library, header, netlist_path, includes, timing)
    write_deck(folder / DECK, circuit, bench.slices, bench.twins, bench.targets, timing)
    run_ngspice(folder, folder / DECK)

    latch_delvto = None
    if bench.twins or bench.targets:
        latch_delvto = check_delvto(read_log(folder / DELVTO_LOG), bench.twins, bench.targets)
    return check_steps(read_log(folder / STEP_LOG), [item.tag for item in bench.slices], vdd, latch_delvto)


SKEWED = [("skew", "column_pair")]
BALANCED = [("bal", "column_pair_balanced")]
AGED = [("skew", "column_pair"), ("bal", "column_pair_balanced")]


def measure_skewed(env):
    return {"offset_mv": measure(SKEWED, env)["skew"]}


def measure_balanced(env):
    return {"offset_mv": measure(BALANCED, env)["bal"]}


def measure_aged(env):
    offsets = measure(AGED, env, shifts=aging_shifts("skew") + aging_shifts("bal"), copy_draw=True)
    return {"skewed_mv": offsets["skew"], "balanced_mv": offsets["bal"]}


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
