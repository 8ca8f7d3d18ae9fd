"""Model bench: the parameters of wursense.model at one corner, from short runs of the drawn column pairs, a
bitcell and the macro's read path.

    python3 -m wursense.model_bench                    under signoff, at one corner
    python3 -m wursense.model_bench collect RUN FILE   the five corners' parameters into one file
"""

import bisect
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wursense import cpu, model, netlist, offset, sensitivity, waveform

ROOT = Path(__file__).resolve().parents[1]
ARRAY_FILE = ROOT / "cells" / "array.spice"
DRIVER_FILE = ROOT / "cells" / "wordline_driver.spice"
HEADER_FILE = ROOT / "cells" / "header.spice"
SKEWED = "column_pair"
BALANCED = "column_pair_balanced"
UNIT = "column_pair_unit"
BITCELL = "bitcell"
DRIVER = "wordline_driver"
PARAMETERS = "model_parameters.toml"

SHIFT_MV = 30.0
# The tail and the skew devices are left out: a 10 mV shift of either moved the offset by less than one
# code at tt; so are the output inverters, under 0.1% of the variance (design notes).
GROUPS = ("mdown_saout", "mdown_saoutb", "mup_saout", "mup_saoutb", "pass_saout", "pass_saoutb")
DRAW_COPIES = 400
DRAW_SEED = 7
LEVELS = 5
AC_HZ = 1e7
LAG_HZ = 5e8
READ1 = 0.8
CELL_LEVELS = 18

# the read deck: the macro's instances that it simulates, the row read and the column pair on the sense nets
READ_BLOCKS = ("xctl", "xwld", "xrep", "xcp0")
READ_ROW = 0
READ_COLUMNS = (0, 1)
CLOCK_NS = 0.2
EDGE_PS = 50.0
READ_NS = 5.0
READ_STEP_PS = 10.0
WORDLINE_STEP_NS = 0.01
# the wordline table starts where the wordline passes this share of VDD, well below any cell current
WORDLINE_START = 0.05
# the run stops once SAE is past this share of VDD, well after its half-VDD crossing
SAE_STOP = 0.8



class BenchError(Exception):
    pass


def run(folder, name, lines):
    """One ngspice run of a deck in its own folder; its echo lines go to name.log, which is returned."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    deck.write_text("\n".join(lines + [".end", ""]))
    offset.run_ngspice(folder, deck, f"{name}.ngspice.log")
    if not log.is_file():
        raise BenchError(f"ngspice wrote no {log}")
    return log.read_text()


def values(text, names):
    """name value pairs of an echo log, each name exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2 or words[0] not in names or words[0] in found:
                raise ValueError
            found[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"line {number} of a log is not understood: {line!r}") from None
        if not math.isfinite(found[words[0]]):
            raise BenchError(f"{words[0]} is not a number: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"a log has no {', '.join(missing)}")
    return found


# cells

class Cells:
    """The column pairs of the netlist, flat as extracted, with their latch nodes found."""

    def __init__(self, netlist_path):
        self.text = Path(netlist_path).read_text()
        self.library = netlist.read_subcircuits(self.text, str(netlist_path))
        for name in (SKEWED, BALANCED, BITCELL):
            if name not in self.library:
                raise BenchError(f"{netlist_path} has no {name}")
        self.slices = {name: offset.Slice("x", name, self.library) for name in (SKEWED, BALANCED)}
        self.view = "extracted" if f"* {SKEWED}, extracted by Magic" in self.text else "schematic"
        for name, item in self.slices.items():
            body = netlist.subcircuit_text(self.text, name)
            if any(re.search(rf"\s{re.escape(net)}(\s|$)", body, re.IGNORECASE) is None
                   for net in item.nets.values()):
                raise BenchError(f"{name} is not flat, so its latch nodes are not nets of its own; the model "
                                 "bench needs the drawn column pairs as extracted")

    def unit_variant(self):
        """The balanced column pair with one skew device of the skewed cell on amplifier 0's SAOUT."""
        skewed = self.slices[SKEWED]
        groups = {group.name: group for group in sensitivity.find_groups(skewed)}
        device = groups["skew_saout"].devices[0]
        saout_side = "d" if device.drain == skewed.nets["SAOUT"] else "s"
        params = dict(device.params)
        area, perimeter = params[f"a{saout_side}"], params[f"p{saout_side}"]
        params.update({"ad": area, "as": area, "pd": perimeter, "ps": perimeter})
        words = " ".join(f"{key}={value}" for key, value in params.items())
        saout = self.slices[BALANCED].nets["SAOUT"]
        body = netlist.subcircuit_text(self.text, BALANCED)
        body = re.sub(rf"^\.subckt\s+{BALANCED}\b", f".subckt {UNIT}", body, count=1, flags=re.IGNORECASE | re.MULTILINE)
        body = re.sub(r"^\.ends.*$", "", body, flags=re.IGNORECASE | re.MULTILINE).rstrip()
        return f"{body}\nXUNIT_SKEW {saout} VDDP VDDP VDDP {device.ref} {words}\n.ends {UNIT}\n"

    def probe(self, name, text=None):
        """A copy of a column pair whose last two ports are amplifier 0's SAOUT and SAOUTB."""
        item = self.slices[BALANCED if name == UNIT else name]
        body = text if text is not None else netlist.subcircuit_text(self.text, name)
        ports = " ".join(item.ports) + f" {item.nets['SAOUT']} {item.nets['SAOUTB']}"
        body = re.sub(rf"^\.subckt\s+{name}\b.*$", f".subckt probe_{name} {ports}", body, count=1,
                      flags=re.IGNORECASE | re.MULTILINE)
        return re.sub(r"^\.ends.*$", f".ends probe_{name}", body, flags=re.IGNORECASE | re.MULTILINE)


def pair_line(name, ports, nodes):
    return f"XP {' '.join(nodes[port] for port in ports)} a b probe_{name}"


def idle_nodes(sensing):
    """Port nets of a column pair held still: SAE and SAISO high to discharge the latch, low to sense."""
    level = "0" if sensing else "vdd"
    return {"BL0": "bl", "BLB0": "blb", "BL1": "bl", "BLB1": "blb", "PCH_B": "vdd", "SAISO": level, "SAE": level,
            "WEN": "0", "D0": "vdd", "DB0": "0", "D1": "vdd", "DB1": "0", "OUT0": "out0", "OUTB0": "outb0",
            "OUT1": "out1", "OUTB1": "outb1", "VDDP": "vdd", "VSS": "0"}


# latch capacitance

@dataclass
class Latch:
    metastable_v: float
    saout_ff: float
    saoutb_ff: float

    @property
    def ratio(self):
        return (self.saout_ff - self.saoutb_ff) / self.saoutb_ff


def average(points):
    """Mean of a function sampled at points (x, y), trapezoids over the x range."""
    points = sorted(points)
    area = sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def latch_capacitance(folder, header, netlist_path, cells, name, vdd, text=None):
    """Capacitance of each latch node while it falls from VDD to the metastable point, SAE and SAISO high.

    The two nodes, joined, settle at the metastable point. Then both are held at each level and one
    gets 1 V of AC, so the imaginary part of its source current over omega is its capacitance.
    """
    ports = cells.slices[BALANCED if name == UNIT else name].ports
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"probe_{name}.spice").write_text(cells.probe(name, text))
    head = [f"* {name} latch capacitance", f".include {header}", f".include {netlist_path}",
            f".include probe_{name}.spice", "VSUPPLY vdd 0 {vdd}", "VBL bl 0 {vdd}", "VBLB blb 0 {vdd}",
            pair_line(name, ports, idle_nodes(False))]
    log = run(folder, f"{name}_metastable", head + ["VJOIN a b 0", "RTIE a 0 1e12", ".control", "op",
                                                    'echo "metastable $&v(a)" > ' + f"{name}_metastable.log",
                                                    ".endc"])
    metastable = values(log, ["metastable"])["metastable"]
    if not 0.1 * vdd < metastable < 0.9 * vdd:
        raise BenchError(f"{name}: the joined latch nodes settle at {metastable} V, not between the rails")

    lines = head + ["VA a 0 dc 0 ac 0", "VB b 0 dc 0 ac 0", ".control", f"echo > {name}_cap.log"]
    names = []
    for index in range(LEVELS):
        level = metastable + (vdd - metastable) * index / (LEVELS - 1)
        for side, other in (("a", "b"), ("b", "a")):
            names.append(f"{side}{index}")
            lines += [f"alter @va[dc] = {level!r}", f"alter @vb[dc] = {level!r}",
                      f"alter @v{side}[acmag] = 1", f"alter @v{other}[acmag] = 0",
                      f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                      f"let farads = abs(imag(i(v{side}))) / (2 * pi * {AC_HZ:g})",
                      f'echo "{side}{index} $&farads" >> {name}_cap.log']
    lines.append(".endc")
    found = values(run(folder, f"{name}_cap", lines), names)
    levels = [metastable + (vdd - metastable) * index / (LEVELS - 1) for index in range(LEVELS)]
    saout = average([(level, found[f"a{index}"]) for index, level in enumerate(levels)])
    saoutb = average([(level, found[f"b{index}"]) for index, level in enumerate(levels)])
    return Latch(metastable, saout * 1e15, saoutb * 1e15)


# noise

def input_noise_mv(folder, header, netlist_path, cells, vdd):
    """Estimate: the skewed amplifier's differential noise in its sensing state, referred to BL - BLB.

    The pass gates are on and the latch off, so the noise on the two nodes is what the latch holds at
    isolation; it is integrated over the band and divided by the gain from BL at low frequency.
    """
    ports = cells.slices[SKEWED].ports
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"probe_{SKEWED}.spice").write_text(cells.probe(SKEWED))
    lines = [f"* {SKEWED} input noise in its sensing state", f".include {header}", f".include {netlist_path}",
             f".include probe_{SKEWED}.spice", "VSUPPLY vdd 0 {vdd}",
             "VBL bl_source 0 dc {vdd} ac 1", f"RBL bl_source bl {offset.BITLINE_RESISTANCE}",
             f"CBL bl 0 {offset.BITLINE_CAPACITANCE}", "VBLB blb_source 0 dc {vdd}",
             f"RBLB blb_source blb {offset.BITLINE_RESISTANCE}", f"CBLB blb 0 {offset.BITLINE_CAPACITANCE}",
             pair_line(SKEWED, ports, idle_nodes(True)), ".control",
             "ac lin 1 1k 1k", "let gain = abs(v(a) - v(b))",
             'echo "gain $&gain" > noise.log',
             "noise v(a, b) vbl dec 20 1k 100g", "setplot noise2",
             'echo "output $&onoise_total" >> noise.log', ".endc"]
    found = values(run(folder, "noise", lines), ["gain", "output"])
    if not 0.5 < found["gain"] < 1.5:
        raise BenchError(f"the gain from BL to the latch in the sensing state is {found['gain']}, not about 1")
    return 1000 * found["output"] / found["gain"]


# bitcell, bitline and pass gate

def cell_current_table(folder, header, netlist_path, vdd):
    """Read current of a bitcell holding 0 on BL's side, both bitlines at VDD, at wordline levels from 0
    to VDD, in uA."""
    levels = [vdd * index / CELL_LEVELS for index in range(CELL_LEVELS + 1)]
    lines = ["* bitcell read current against its wordline", f".include {header}", f".include {netlist_path}",
             "VSUPPLY vdd 0 {vdd}", "VBL bl 0 {vdd}", "VBLB blb 0 {vdd}", "VWL wl 0 0",
             f"XCELL bl blb wl vdd 0 {BITCELL}", ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
             ".control", "echo > cell.log"]
    for index, level in enumerate(levels):
        lines += [f"alter vwl dc = {level!r}", "op", "let current = -i(vbl)",
                  f'echo "current{index} $&current" >> cell.log']
    lines.append(".endc")
    found = values(run(folder, "cell", lines), [f"current{index}" for index in range(len(levels))])
    return levels, [1e6 * found[f"current{index}"] for index in range(len(levels))]


def pass_threshold_v(folder, header, cells, vdd):
    """|Vth| of amplifier 0's SAOUT pass gate, source and well at VDD and gate at 0, as it starts to isolate."""
    groups = {group.name: group for group in sensitivity.find_groups(cells.slices[SKEWED])}
    device = groups["pass_saout"].devices[0]
    words = " ".join(f"{key}={value}" for key, value in device.params.items())
    lines = ["* pass gate threshold", f".include {header}", "VSUPPLY vdd 0 {vdd}", "VLOW low 0 {vdd-0.1}",
             f"XPASS low 0 vdd vdd {device.ref} {words}", ".control", "op",
             f"let vth = abs(@m.xpass.m{device.ref}[vth])", 'echo "vth $&vth" > pass.log', ".endc"]
    return values(run(folder, "pass", lines), ["vth"])["vth"]


def bitline(folder, header, netlist_path, cells, vdd):
    """BL0 with its 16 cells, wires and column pair, the wordlines low: its capacitance with the pass gates
    off, the latch node's that the pass gate adds when on, the time constant with which amplifier 0's
    SAOUT then follows BL, from the transfer at LAG_HZ, and how much of that SAOUTB and BLB follow through
    the coupling of the two sides."""
    if not ARRAY_FILE.is_file():
        raise BenchError(f"no {ARRAY_FILE}")
    array = netlist.read_subcircuits(ARRAY_FILE.read_text(), str(ARRAY_FILE))["array"]
    nodes = {port: "vdd" if port.startswith("BL") or port == "VDD" else "0" for port in array.ports}
    nodes.update({"BL0": "bl", "BLB0": "blb", "BL1": "bl1", "BLB1": "blb1"})
    pair = idle_nodes(True) | {"BL1": "bl1", "BLB1": "blb1", "SAISO": "saiso"}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"probe_{SKEWED}.spice").write_text(cells.probe(SKEWED))
    farads = f"abs(imag(i(vbl))) / (2 * pi * {AC_HZ:g})"
    lines = ["* bitline capacitance", f".include {header}", f".include {netlist_path}", f".include {ARRAY_FILE}",
             f".include probe_{SKEWED}.spice", "VSUPPLY vdd 0 {vdd}", "VBL bl 0 dc {vdd} ac 1",
             "VBL1 bl1 0 {vdd}", "VBLB1 blb1 0 {vdd}", "VSAISO saiso 0 0",
             "* BLB floats in a read, so a source there would hold down the share of the fall that its side follows",
             "* (9% against 21% at tt). The latch nodes float once the pass gates are off. 1 Gohm holds each at",
             "* VDD for the operating point.",
             "RHOLDBLB blb vdd 1e9", "RHOLDA a vdd 1e9", "RHOLDB b vdd 1e9",
             f"XARRAY {' '.join(nodes[port] for port in array.ports)} array",
             pair_line(SKEWED, cells.slices[SKEWED].ports, pair),
             ".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let farads = {farads}",
             'echo "sensing $&farads" > bitline.log',
             f"ac lin 1 {LAG_HZ:g} {LAG_HZ:g}", "let transfer = abs(v(a))", 'echo "transfer $&transfer" >> bitline.log',
             "let pulled = abs(v(b)) / abs(v(a))", 'echo "pulled $&pulled" >> bitline.log',
             f"alter vsaiso dc = {vdd!r}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let farads = {farads}",
             'echo "isolated $&farads" >> bitline.log', ".endc"]
    found = values(run(folder, "bitline", lines), ["sensing", "transfer", "pulled", "isolated"])
    if not 0.05 < found["transfer"] < 1:
        raise BenchError(f"SAOUT follows BL with a transfer of {found['transfer']} at {LAG_HZ:g} Hz, "
                         "so its time constant cannot be read from it")
    if not found["isolated"] < found["sensing"]:
        raise BenchError(f"the bitline has {found['isolated']} F with the pass gates off and "
                         f"{found['sensing']} F with them on")
    if not 0 <= found["pulled"] < 0.5:
        raise BenchError(f"SAOUTB follows SAOUT by {found['pulled']} at {LAG_HZ:g} Hz")
    tau = math.sqrt(1 / found["transfer"] ** 2 - 1) / (2 * math.pi * LAG_HZ)
    return 1e15 * found["isolated"], 1e15 * (found["sensing"] - found["isolated"]), 1e9 * tau, found["pulled"]


# read timing

@dataclass
class Read:
    """The read deck's figures in ns from the row's wordline crossing half VDD: the wordline table, SAISO's
    and SAE's crossings, and the smallest split of the column pair's own read, in mV, amplifier by amplifier."""
    wordline_ns: list
    wordline_v: list
    crossings: dict
    column_split_mv: list


def without_instances(text, names):
    """A netlist text less some instances, with their continuation lines."""
    kept, dropping = [], False
    for line in text.splitlines():
        if not line.startswith("+"):
            words = line.split()
            dropping = bool(words) and words[0].lower() in names
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def read_nets():
    """The macro's nets as the read deck ties them: one supply, the inputs of a read of word 0, the row's
    select high and the others low; every other net keeps its name."""
    tied = {"VDD": "vddp", "VDDP": "vddp", "VSS": "0", "EN": "vddp", "WE": "0", f"SEL{READ_ROW}": "vddp"}
    tied |= {f"A{bit}": "0" for bit in range(4)} | {f"D{bit}": "0" for bit in range(16)}
    tied |= {f"SEL{row}": "0" for row in range(16) if row != READ_ROW}
    return lambda net: tied.get(net, "0" if net in netlist.GROUND_NETS else net.lower())


def checkerboard(row, column):
    """The bit that a cell of the read deck holds on its BL side, as the pattern bench's checkerboard."""
    return (row + column) % 2


# Internal nodes of the kit's delay gate, each True where it follows the input and False where it is
# inverted. With its inputs tied to the rails the read deck's operating point did not converge at sf_hot
# from ngspice's own first guess (dynamic gmin stepping failed) until these were given.
DELAY_GATE = "sky130_fd_sc_hd__dlygate4sd3_1"
DELAY_GATE_NODES = {"a_49_47#": False, "a_285_47#": True, "a_391_47#": False, "X": True}


def hold_delay_levels(library, control, net, vdd):
    """.nodeset entries for every delay gate of the control block, from the net its input is tied to."""
    ports = dict(zip(library[control.ref].ports, control.nodes))
    entries = []
    for item in library[control.ref].instances:
        if item.ref != DELAY_GATE:
            continue
        terminals = dict(zip(library[DELAY_GATE].ports, item.nodes))
        tied = net(ports.get(terminals["A"], terminals["A"]))
        if tied not in ("0", "vddp"):
            raise BenchError(f"the delay gate {item.name} of {control.ref} is not tied to a rail in the read deck")
        high = tied == "vddp"
        for node, follows in DELAY_GATE_NODES.items():
            name = f"{control.name}.{terminals[node]}" if node == "X" else f"{control.name}.{item.name}.{node}"
            entries.append(f"v({name.lower()})={vdd if high == follows else 0.0!r}")
    if not entries:
        raise BenchError(f"{control.ref} has no {DELAY_GATE}")
    return entries


def read_deck(header, netlist_path, vdd):
    """The macro's read of one word from its clock, as the macro wires it: the control block, the wordline
    driver, the read row's 16 cells and the two columns of column pair 0, the replica column, and the
    loads of the other column pairs and the output latch on SAISO and SAE."""
    macro_text = offset.MACRO_FILE.read_text()
    macro = netlist.read_subcircuits(macro_text, str(offset.MACRO_FILE))[offset.MACRO]
    array_text = ARRAY_FILE.read_text()
    array = netlist.read_subcircuits(array_text, str(ARRAY_FILE))["array"]
    header_cell = netlist.read_subcircuits(HEADER_FILE.read_text(), str(HEADER_FILE))["header"]
    library, includes, texts = offset.read_library(netlist_path, [SKEWED])
    if DRIVER not in library:
        includes.append(DRIVER_FILE)
        library |= netlist.read_subcircuits(DRIVER_FILE.read_text(), str(DRIVER_FILE))
    instances = {item.name: item for item in macro.instances}
    missing = [name for name in READ_BLOCKS if name not in instances]
    if missing:
        raise BenchError(f"{offset.MACRO} has no {', '.join(missing)}")
    for name in READ_BLOCKS:
        if instances[name].ref not in library:
            raise BenchError(f"the netlist has no {instances[name].ref}, which {offset.MACRO} instantiates as {name}")
    net = read_nets()
    pair = instances["xcp0"]
    bitlines = {port: pair.nodes[library[pair.ref].ports.index(port)] for port in ("BL0", "BLB0", "BL1", "BLB1")}
    wordline, replica = f"WL{READ_ROW}", instances["xrep"].nodes[library["replica"].ports.index("RWL")]

    lines = ["* a read of row 0 from the clock, for the model", f".include {header}", f".include {netlist_path}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "VSUPPLY vddp 0 {vdd}",
              f"VCLK clk_in 0 pwl(0 0 {CLOCK_NS:g}n 0 {CLOCK_NS + EDGE_PS / 1000:g}n {{vdd}})",
              offset.buffer_line("XCLK", library, "clk_in", net("CLKP"))]
    lines += ["", "* the macro's own blocks"]
    for name in READ_BLOCKS:
        item = instances[name]
        lines.append(f"{name.upper()} {' '.join(net(node) for node in item.nodes)} {item.ref}")

    # the read row and the two columns of the column pair, each cell as the array places it
    # The row's other 14 cells load the wordline with their bitlines on the supply, since their columns are
    # left out. Two real columns against none moved the wordline's edge by 0.4 ps at tt. On their wire
    # capacitors alone those bitlines fell to ground, which loaded the wordline as no real bitline does, and
    # at sf_hot they sent the operating point to gmin stepping, which left their cells metastable.
    lines += ["", "* array: the read row and column pair 0's columns"]
    held = []
    for item in array.instances:
        bitline, wordline_net = item.nodes[0], item.nodes[2]
        if wordline_net != wordline and bitline not in bitlines.values():
            continue
        place = re.fullmatch(r"xc(\d+)_(\d+)", item.name)
        if place is None:
            raise BenchError(f"{ARRAY_FILE}: {item.name} is not named xcROW_COLUMN")
        bit = checkerboard(int(place.group(1)), int(place.group(2)))
        nodes = [net(node) if node not in item.nodes[:2] or bitline in bitlines.values() else "vddp"
                 for node in item.nodes]
        lines.append(f"{item.name.upper()} {' '.join(nodes)} {item.ref}")
        held.append(f"v({item.name}.q)={bit * vdd!r} v({item.name}.qb)={(1 - bit) * vdd!r}")
    for name, first, second, value in netlist.capacitors(array_text, "array"):
        if first == wordline or first in bitlines.values():
            lines.append(f"{name} {net(first)} {net(second)} {value}")
    lines.append(f".nodeset {' '.join(held)}")

    lines += ["", "* the control's hold delays at the levels of their tied inputs"]
    lines.append(f".nodeset {' '.join(hold_delay_levels(library, instances['xctl'], net, vdd))}")

    # the header's clamps on the two wordlines, off while the periphery is on
    lines += ["", "* wordline clamps of the header, off"]
    ports = dict(zip(header_cell.ports, instances["xhdr"].nodes))
    for index, device in enumerate(netlist.flatten({"header": header_cell}, "header")):
        if not {ports.get(terminal) for terminal in device.channel()} & {wordline, replica}:
            continue
        if device.polarity != "n":
            raise BenchError(f"the header's {'.'.join(device.path)} on a wordline is not an nfet clamp")
        nodes = [net(ports[terminal]) if ports.get(terminal) in (wordline, replica) else "0"
                 for terminal in device.nets]
        words = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"XCLAMP{index} {' '.join(nodes)} {device.ref} {words}")

    # wire loads of the macro on the deck's nets, and the gates and wires that SAISO and SAE see elsewhere
    lines += ["", "* loads"]
    deck_nets = {word for line in lines if line[:1].upper() == "X" for word in line.split()[1:]}
    for name, first, second, value in netlist.capacitors(macro_text, offset.MACRO):
        if first not in offset.SENSE_NETS and net(first) in deck_nets:
            lines.append(f"{name} {net(first)} {net(second)} {value}")
    # the control's own gates on SAE are in the deck, so only its copies come out
    item = offset.Slice("cp0", SKEWED, library)
    load = offset.sense_loads(library, [item], without_instances(macro_text, {"xctl"}), texts)
    lines += offset.load_lines(load)
    return lines, item, bitlines


def read_traces(bitlines, latches):
    traces = [f"wl{READ_ROW}", "saiso", "sae"] + [node.lower() for node in bitlines.values()]
    return traces + [f"xcp0.{node}" for pair in latches for node in pair]


def read_timing(folder, header, netlist_path, vdd):
    """The wordline's rise, SAISO's and SAE's crossings and the column pair's own split in the read deck."""
    lines, item, bitlines = read_deck(header, netlist_path, vdd)
    latches = []
    for column in READ_COLUMNS:
        latches.append((netlist.gate_of_driver(item.devices, f"OUTB{column}").lower(),
                        netlist.gate_of_driver(item.devices, f"OUT{column}").lower()))
    traces = read_traces(bitlines, latches)
    lines += ["", ".control", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(traces)}", f"stop when v(sae) > {SAE_STOP * vdd!r}",
              f"tran {READ_STEP_PS / 2:g}p {READ_NS:g}n 0 {READ_STEP_PS:g}p",
              f"wrdata read.dat {' '.join(f'v({trace})' for trace in traces)}", 'echo "written 1" > read.log',
              ".endc"]
    values(run(folder, "read", lines), ["written"])
    try:
        wave = waveform.read(folder / "read.dat")
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return read_figures(wave, vdd, bitlines, latches)


def read_figures(wave, vdd, bitlines, latches):
    """The read deck's figures from its waveforms. bitlines names the column pair's bitline nets by port,
    latches its (SAOUT, SAOUTB) nets amplifier by amplifier. Every crossing must lie on a solver step of
    at most READ_STEP_PS."""
    wordline = f"wl{READ_ROW}"
    missing = [trace for trace in read_traces(bitlines, latches) if f"v({trace})" not in wave]
    if missing:
        raise BenchError(f"the read deck's waveforms have no {', '.join(missing)}")

    def crossing(trace, share, after=0.0):
        moment = wave.crossing(f"v({trace})", share * vdd, True, after, wave.time[-1])
        if moment is None:
            raise BenchError(f"{trace} does not rise through {share:g} VDD in the read deck")
        index = max(bisect.bisect_left(wave.time, moment), 1)
        step = wave.time[index] - wave.time[index - 1]
        if step > 1.001 * READ_STEP_PS * 1e-12:
            raise BenchError(f"{trace} crosses {share:g} VDD on a step of {step * 1e12:.1f} ps")
        return moment

    start = crossing(wordline, WORDLINE_START, CLOCK_NS * 1e-9)
    half = crossing(wordline, 0.5, start)
    crossings = {"saiso_50": crossing("saiso", 0.5, start), "saiso_80": crossing("saiso", 0.8, start),
                 "sae_20": crossing("sae", 0.2, start), "sae_50": crossing("sae", 0.5, start)}
    if not (half < crossings["saiso_50"] < crossings["saiso_80"] and half < crossings["sae_20"] < crossings["sae_50"]):
        raise BenchError(f"SAISO and SAE cross before the wordline or out of order: {crossings}, wordline {half}")
    # ticks of WORDLINE_STEP_NS from the one at or before the start to the one at or after SAE's half VDD
    first = math.floor((start - half) * 1e9 / WORDLINE_STEP_NS + 1e-6)
    last = math.ceil((crossings["sae_50"] - half) * 1e9 / WORDLINE_STEP_NS - 1e-6)
    times = [index * WORDLINE_STEP_NS for index in range(first, last + 1)]
    if half + times[-1] * 1e-9 > wave.time[-1]:
        raise BenchError("the read deck stopped before the wordline table's end")
    levels = [wave.value(f"v({wordline})", half + time * 1e-9) for time in times]

    # the column pair's split as the pattern bench takes it, each amplifier signed by its data
    splits = []
    for column, (saout, saoutb) in zip(READ_COLUMNS, latches):
        sign = 1.0 if checkerboard(READ_ROW, column) else -1.0
        bitline = sign * (wave.value(f"v({bitlines[f'BL{column}'].lower()})", crossings["sae_50"])
                          - wave.value(f"v({bitlines[f'BLB{column}'].lower()})", crossings["sae_50"]))
        latch = sign * (wave.value(f"v(xcp0.{saout})", crossings["sae_20"])
                        - wave.value(f"v(xcp0.{saoutb})", crossings["sae_20"]))
        splits.append(1000 * min(bitline, latch))
    return Read(times, levels, {name: (moment - half) * 1e9 for name, moment in crossings.items()}, splits)


# mismatch draw

def finger_sigma_mv(folder, header, sizes):
    """Threshold sigma of one finger of each size, from DRAW_COPIES instances that each draw their own."""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text()
    if "MC_MM_SWITCH=0" not in text:
        raise BenchError(f"{header} does not set MC_MM_SWITCH=0, so the draw cannot be switched on")
    (folder / "draw_header.spice").write_text(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
                                              + f".option seed={DRAW_SEED}\n")
    lines = ["* threshold mismatch draw", ".include draw_header.spice", "VSUPPLY vdd 0 {vdd}"]
    names = {}
    for index, (polarity, ref, width, length) in enumerate(sizes):
        rail = "0" if polarity == "n" else "vdd"
        for copy in range(DRAW_COPIES):
            instance = f"xd{index}_{copy}"
            names.setdefault(index, []).append(f"@m.{instance}.m{ref}[delvto]")
            lines.append(f"{instance} {rail} {rail} {rail} {rail} {ref} w={width} l={length}")
    lines += [".control", "set numdgt=12", "op", "echo > draw.log"]
    for index, items in names.items():
        lines += [f'echo "d{index}_{copy} $&{item}" >> draw.log' for copy, item in enumerate(items)]
    lines.append(".endc")
    found = values(run(folder, "draw", lines), [f"d{index}_{copy}" for index in names for copy in range(DRAW_COPIES)])
    sigmas = []
    for index in names:
        draws = [found[f"d{index}_{copy}"] for copy in range(DRAW_COPIES)]
        mean = sum(draws) / len(draws)
        sigmas.append(1000 * math.sqrt(sum((value - mean) ** 2 for value in draws) / (len(draws) - 1)))
    if len(set(sigmas)) != len(sigmas) or min(sigmas) <= 0:
        raise BenchError(f"the draw gave sigmas {sigmas}, so the copies did not each draw their own")
    return sigmas


# bench

def measure(env):
    header, netlist_path, folder, vdd = offset.environment(env)
    if "MC_MM_SWITCH=0" not in header.read_text():
        raise BenchError("the model bench runs without mismatch, and the header switches it on")
    corner = env.get("SIGNOFF_CORNER", "")
    cells = Cells(netlist_path)
    unit_text = cells.unit_variant()

    # offsets: the skewed cell, each group shifted, the balanced cell and the one-device skew
    skewed = offset.Testbench([("skew", SKEWED)], env)
    item = skewed.plan.slices[0]
    baseline, _ = skewed.run(folder / "baseline")
    groups = {group.name: group for group in sensitivity.find_groups(item)}
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise BenchError(f"{SKEWED} has no device group {', '.join(missing)}")
    sensitivities = {}
    for name in GROUPS:
        targets = [(item, device, SHIFT_MV / 1000) for device in groups[name].devices]
        shifted, _ = skewed.run(folder / name, targets)
        sensitivities[name] = (shifted["skew"] - baseline["skew"]) / SHIFT_MV
    balanced, _ = offset.Testbench([("bal", BALANCED)], env).run(folder / "balanced")
    unit, _ = offset.Testbench([("unit", UNIT)], env, variants=("unit.spice", unit_text)).run(folder / "unit")

    # capacitances, noise, the bitcell, the read and the draw
    latch = latch_capacitance(folder / "latch", header, netlist_path, cells, SKEWED, vdd)
    latch_balanced = latch_capacitance(folder / "latch", header, netlist_path, cells, BALANCED, vdd)
    latch_unit = latch_capacitance(folder / "latch", header, netlist_path, cells, UNIT, vdd, unit_text)
    noise = input_noise_mv(folder / "noise", header, netlist_path, cells, vdd)
    levels, currents = cell_current_table(folder / "cell", header, netlist_path, vdd)
    read = read_timing(folder / "read", header, netlist_path, vdd)
    bitline_ff, latch_ff, latch_tau, pulled = bitline(folder / "cell", header, netlist_path, cells, vdd)
    pass_vth = pass_threshold_v(folder / "cell", header, cells, vdd)
    size_of = {}
    for name in GROUPS:
        polarity, width, length = groups[name].size()
        size_of[name] = (polarity, groups[name].devices[0].ref, width, length)
    sizes = sorted(set(size_of.values()))
    drawn = dict(zip(sizes, finger_sigma_mv(folder / "draw", header, sizes)))
    sigmas = {name: drawn[size_of[name]] for name in GROUPS}

    # Veff from the one-device skew against the balanced cell, both drawn
    unit_ratio = latch_unit.ratio / (1 + latch_unit.ratio) - latch_balanced.ratio / (1 + latch_balanced.ratio)
    if unit_ratio <= 0:
        raise BenchError(f"one skew device gave SAOUT no more capacitance than SAOUTB ({unit_ratio})")
    veff = -2 * (unit["unit"] - balanced["bal"]) / 1000 / unit_ratio

    crossing = read.crossings
    saiso_span = (crossing["saiso_80"] - crossing["saiso_50"]) / 0.3
    parameters = {
        "vdd": vdd, "veff": veff, "skew_ratio": latch.ratio, "noise_mv": noise,
        "wordline_ns": read.wordline_ns, "wordline_v": read.wordline_v, "cell_gate_v": levels,
        # a cell that does not discharge its bitline gives no split, whatever the sign of its leakage
        "cell_current_ua": [max(current, 0.0) for current in currents],
        "bitline_ff": bitline_ff, "latch_ff": latch_ff, "latch_tau_ns": latch_tau,
        "high_node_pull": pulled, "develop_ns": crossing["sae_50"],
        "isolation_start_ns": crossing["saiso_50"] - 0.5 * saiso_span,
        "isolation_end_ns": crossing["saiso_50"] + 0.5 * saiso_span,
        "latch_sample_ns": crossing["sae_20"], "pass_vth": pass_vth,
        "sensitivity": sensitivities, "fingers": {name: len(groups[name].devices) for name in GROUPS},
        "finger_sigma_mv": sigmas,
    }
    record = {
        "column_pairs": cells.view, "transistor_offset_mv": baseline["skew"],
        "cell_current_measured_ua": currents[-1], "balanced_offset_mv": balanced["bal"],
        "unit_offset_mv": unit["unit"], "metastable_v": latch.metastable_v, "saout_ff": latch.saout_ff,
        "saoutb_ff": latch.saoutb_ff, "balanced_ratio": latch_balanced.ratio, "unit_ratio": latch_unit.ratio,
        "column_split_mv": read.column_split_mv[0], "column_split1_mv": read.column_split_mv[1],
    }
    figures = corner_figures(model.read_corner(corner or "corner", parameters, "the model bench"))
    (folder / PARAMETERS).write_text(format_corner(corner, parameters, record))
    return figures | {"transistor_offset_mv": baseline["skew"]}


def corner_figures(corner):
    """What the bench prints: the model at the drawn skew, at time zero and aged as the aged bench ages."""
    mean = model.built_in_mv(corner.skew_ratio, corner.veff)
    sigma = model.sigma_mv(corner)
    total = model.total_sigma_mv(corner)
    spec = abs(mean) + model.SPEC_SIGMAS * total
    split = model.split_mv(corner)
    failure = model.failure(split, mean, total, READ1)
    return {"offset_mean_mv": mean, "sigma_mv": sigma, "noise_mv": corner.noise_mv, "spec_mv": spec,
            "aged_mean_mv": mean + model.aged_shift_mv(corner, 1.0), "split_mv": split,
            "split_over_spec": split / spec, "margin_sigma": failure.margin_sigma,
            "failure_bound": failure.column, "cell_current_ua": corner.cell_current_ua[-1]}


def format_corner(name, parameters, record):
    lines = [f"[corner.{name}]"]
    for key, value in parameters.items():
        if not isinstance(value, dict):
            lines.append(f"{key} = {value!r}")
    for key, value in parameters.items():
        if isinstance(value, dict):
            lines.append(f"[corner.{name}.{key}]")
            lines += [f"{group} = {number!r}" for group, number in value.items()]
    lines.append(f"[corner.{name}.record]")
    lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}" for key, value in record.items()]
    return "\n".join(lines) + "\n"


def collect(run_folder, path, commit):
    """The corners' parameter tables of one run of the bench, in one file that says where it came from."""
    found = sorted(Path(run_folder).rglob(PARAMETERS))
    if not found:
        raise BenchError(f"no {PARAMETERS} under {run_folder}")
    tables = [item.read_text() for item in found]
    names = [re.match(r"\[corner\.(\S+)\]", table).group(1) for table in tables]
    if len(set(names)) != len(names):
        raise BenchError(f"{run_folder} holds a corner twice: {names}")
    head = [f"# Generated by make model-parameters (python3 -m wursense.model_bench collect) from one run of the",
            f"# model bench at commit {commit}, corners {', '.join(names)}. Do not edit; run it again."]
    text = "\n".join(head) + "\n\n" + "\n".join(tables)
    model.read_parameters_text(text, str(path))
    Path(path).write_text(text)
    return names


def main(argv):
    import os
    if argv[:1] == ["collect"]:
        if len(argv) != 4:
            print("usage: python3 -m wursense.model_bench collect RUN_FOLDER FILE COMMIT", file=sys.stderr)
            return 2
        try:
            names = collect(argv[1], argv[2], argv[3])
        except (BenchError, model.ModelError, OSError) as error:
            print(f"wursense.model_bench: {error}", file=sys.stderr)
            return 1
        print(f"wrote {argv[2]} with corners {', '.join(names)}")
        return 0
    if argv:
        print("usage: python3 -m wursense.model_bench [collect RUN_FOLDER FILE COMMIT]", file=sys.stderr)
        return 2
    try:
        figures = measure(os.environ)
    except (BenchError, model.ModelError, offset.OffsetError, sensitivity.SensitivityError,
            netlist.NetlistError, OSError) as error:
        print(f"wursense.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    cpu.record()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
