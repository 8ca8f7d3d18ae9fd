"""The kit's threshold mismatch draw of one nfet_01v8 and pfet_01v8 of each size, read back as delvto."""

import csv
import io
import os
import re
import sys
from pathlib import Path

from wursense import cpu, netlist, offset

ROOT = Path(__file__).resolve().parents[1]
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# Pelgrom coefficients of the kit's threshold mismatch, mV um
PELGROM_MV_UM = {"n": 3.356, "p": 5.856}

# sizes under study for the sense amplifier's retune, um
CANDIDATES = ([("n", width, length) for length in (0.15, 0.3, 0.5) for width in (1, 2, 3, 4)]
              + [("p", width, length) for length in (0.15, 0.3) for width in (0.42, 0.84, 1, 1.2, 2, 2.4)])

DECK = "draw.sp"
DRAW_LOG = "draw.log"

# diffusion of a single finger with end contacts, as in the cells
DIFFUSION_UM = 0.29


class DrawError(Exception):
    pass


def number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def figure(polarity, width, length):
    return f"draw_{polarity}_w{number(width)}_l{number(length)}_mv"


def pelgrom_mv(polarity, width, length):
    return PELGROM_MV_UM[polarity] / (width * length) ** 0.5


def expected_mv(polarity, width, length):
    """The sigma that the kit's model text gives.

    The nfet_01v8 scales its whole threshold shift, mismatch included, by factors of w and l,
    which is why its draw is larger than the Pelgrom figure. The pfet_01v8 adds its mismatch
    after its factors.
    """
    if polarity == "p":
        return pelgrom_mv(polarity, width, length)
    scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return pelgrom_mv(polarity, width, length) * scale


def cell_sizes(paths):
    """Every (polarity, w, l) of nfet_01v8 and pfet_01v8 in the files, in um."""
    sizes = set()
    for path in paths:
        for cell in netlist.read_subcircuits(Path(path).read_text(), str(path)).values():
            for instance in cell.instances:
                polarity = next((key for key, model in MODELS.items() if instance.ref == model), None)
                if polarity is None:
                    continue
                width = netlist.parse_value(instance.params.get("w", ""))
                length = netlist.parse_value(instance.params.get("l", ""))
                if width is None or length is None:
                    raise DrawError(f"{path}: {instance.name} has no plain w and l")
                sizes.add((polarity, float(f"{width:.6g}"), float(f"{length:.6g}")))
    return sizes


def all_sizes():
    sizes = cell_sizes(sorted((ROOT / "cells").glob("*.spice"))) | set(CANDIDATES)
    return sorted(sizes)


def instance_name(polarity, width, length):
    return f"x{polarity}_w{number(width)}_l{number(length)}"


def delvto_name(polarity, width, length):
    return f"@m.{instance_name(polarity, width, length)}.m{MODELS[polarity]}[delvto]"


def write_deck(path, header, sizes):
    lines = ["* threshold mismatch draw by device size", f".include {header}", "",
             "VSUPPLY vdd 0 {vdd}"]
    for polarity, width, length in sizes:
        rail = "0" if polarity == "n" else "vdd"
        area = width * DIFFUSION_UM
        perimeter = 2 * (width + DIFFUSION_UM)
        lines.append(f"{instance_name(polarity, width, length)} {rail} {rail} {rail} {rail} {MODELS[polarity]} "
                     f"w={width:g} l={length:g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    # ngspice in batch mode fails a deck that runs no analysis
    lines += ["", ".control", "set numdgt=12", "op", f"echo draw > {DRAW_LOG}"]
    lines += [f"print {delvto_name(*size)} >> {DRAW_LOG}" for size in sizes]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def read_draws(text, sizes):
    """delvto in V by size, from a log that must hold every size once and nothing else."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "draw":
        raise DrawError(f"{DRAW_LOG} does not begin with its title line")
    wanted = {delvto_name(*size).lower(): size for size in sizes}
    draws = {}
    for index, line in enumerate(lines[1:], 2):
        match = re.fullmatch(r"(@\S+\[delvto\])\s*=\s*(\S+)", line, re.IGNORECASE)
        size = wanted.get(match.group(1).lower()) if match else None
        if size is None or size in draws:
            raise DrawError(f"{DRAW_LOG} line {index} is not understood: {line!r}")
        try:
            draws[size] = float(match.group(2))
        except ValueError:
            raise DrawError(f"{DRAW_LOG} line {index} is not understood: {line!r}") from None
    missing = [size for size in sizes if size not in draws]
    if missing:
        raise DrawError(f"{DRAW_LOG} has no value of {delvto_name(*missing[0])}")
    return draws


def row(polarity, width, length):
    return figure(polarity, width, length).removesuffix("_mv")


def read_values(text):
    """Sigma in mV and sample count by row, from the values.csv that `signoff sim` leaves."""
    values = {}
    try:
        for line in csv.DictReader(io.StringIO(text)):
            match = re.fullmatch(r"\S+, sigma of (\d+) samples", line["where"] or "")
            if not match or line["unit"] != "mV":
                raise DrawError(f"row {line['row']} is not a sigma in mV: {line['where']!r}")
            values[line["row"]] = (float(line["value"]), int(match.group(1)))
    except (KeyError, TypeError, ValueError, csv.Error) as error:
        raise DrawError(f"the draw values cannot be read: {error}") from None
    if not values:
        raise DrawError("the draw values hold no row")
    return values


def table(values):
    lines = ["| Size, um | Samples | Sigma, mV | Pelgrom, mV | Sigma / Pelgrom | Kit expression, mV "
             "| Sigma / expression |", "|---|---|---|---|---|---|---|"]
    for size in all_sizes():
        if row(*size) not in values:
            raise DrawError(f"the draw values have no row {row(*size)}")
        sigma, samples = values[row(*size)]
        pelgrom, expected = pelgrom_mv(*size), expected_mv(*size)
        lines.append(f"| {size[0]} {size[1]:g}/{size[2]:g} | {samples} | {sigma:.2f} | {pelgrom:.2f} "
                     f"| {sigma / pelgrom:.2f} | {expected:.2f} | {sigma / expected:.2f} |")
    return "\n".join(lines)


CONFIG_HEAD = """\
# Generated by python3 -m wursense.draw config, to be run again after any change of device size in cells/
kind = "models"
kit = "sky130"

# sigma of delvto over the samples, one row for each size that the bench prints
spec = [
"""

CONFIG_TAIL = """\
]

[models]
no_liberty = "a characterisation of the kit's mismatch draw; it models no cell"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[bench]]
name = "draw"
command = "python3 -m wursense.draw"
"""


def config(samples=40):
    rows = [f'  {{ name = "{row(*size)}", figure = "draw.{figure(*size)}", unit = "mV", samples = {samples}, '
            f'statistic = "sigma", stretch = true }},' for size in all_sizes()]
    return CONFIG_HEAD + "\n".join(rows) + "\n" + CONFIG_TAIL


def measure(env):
    try:
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        folder = Path(env["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise DrawError(f"{missing.args[0]} is not set") from None
    sizes = all_sizes()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DRAW_LOG).unlink(missing_ok=True)
    write_deck(folder / DECK, header, sizes)
    offset.run_ngspice(folder, folder / DECK)
    draws = read_draws(offset.read_log(folder / DRAW_LOG), sizes)
    return {figure(*size): draws[size] * 1000 for size in sizes}


def main(argv):
    try:
        if argv == ["config"]:
            print(config(), end="")
        elif len(argv) == 2 and argv[0] == "table":
            print(table(read_values(Path(argv[1]).read_text())))
        elif not argv:
            for name, value in measure(os.environ).items():
                print(f"{name} = {value:.4f}")
            cpu.record()
        else:
            print("usage: python3 -m wursense.draw [config | table VALUES.csv]", file=sys.stderr)
            return 2
    except (DrawError, offset.OffsetError, netlist.NetlistError, OSError) as error:
        print(f"wursense.draw: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
