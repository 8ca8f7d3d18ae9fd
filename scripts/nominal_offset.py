#!/usr/bin/env python3
"""The built-in offset of an offset bench's sample, simulated again with the mismatch switched off.

    python3 scripts/nominal_offset.py SAMPLE_DIR OUT_DIR [--drop NET ...]

SAMPLE_DIR is one folder that `signoff sim ... offset|balanced --samples N` left (its offset.sp,
header.spice and cells.spice). OUT_DIR gets a copy with MC_MM_SWITCH=0 in the header, and, with
--drop, without the column pair's capacitors that join a latch node of amplifier 0 to any of the
nets named, so that the share of each coupling in a drawn offset can be read off. It prints the
offset in mV of each amplifier that the deck measures and the sense timing of that one run.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wursense import offset  # noqa: E402

LATCH = {"xsa0_saout", "xsa0_saoutb"}


def drop_capacitors(text, cell, nets):
    """The netlist without the capacitors of cell between a latch node of amplifier 0 and one of nets."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and line.startswith("C") and len(words) >= 4:
            nodes = set(words[1:3])
            if nodes & LATCH and nodes & nets:
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample")
    parser.add_argument("out")
    parser.add_argument("--drop", nargs="*", default=[])
    args = parser.parse_args(argv)

    sample, out = Path(args.sample), Path(args.out)
    deck = (sample / offset.DECK).read_text()
    match = re.search(r"^\* sense amplifier offset, (\S+)$", deck, re.MULTILINE)
    if not match or match.group(1) not in offset.COLUMN_PAIRS:
        print(f"{sample / offset.DECK} is not a one-cell offset deck", file=sys.stderr)
        return 1
    cell = match.group(1)
    measured = re.search(r"^\* measured (.+)$", deck, re.MULTILINE)
    if not measured:
        print(f"{sample / offset.DECK} names no measured amplifiers; it comes from an older bench, so run "
              "the bench again", file=sys.stderr)
        return 1
    header = (sample / "header.spice").read_text()
    if "MC_MM_SWITCH=1" not in header:
        print(f"{sample / 'header.spice'} does not switch the mismatch on", file=sys.stderr)
        return 1
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not vdd:
        print(f"{sample / 'header.spice'} has no vdd", file=sys.stderr)
        return 1

    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(sample, out)
    (out / "header.spice").write_text(header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    cells = (out / "cells.spice").read_text()
    (out / "cells.spice").write_text(drop_capacitors(cells, cell, set(args.drop)) if args.drop else cells)
    for name in ("header.spice", "cells.spice"):
        deck = re.sub(rf"^\.include \S+/{re.escape(name)}$", f".include {(out / name).resolve()}", deck,
                      flags=re.MULTILINE)
    (out / offset.DECK).write_text(deck)

    try:
        offset.run_ngspice(out, out / offset.DECK)
        searches = offset.read_steps(offset.read_log(out / offset.STEP_LOG), measured.group(1).split(),
                                      float(vdd.group(1)))
        edges = offset.check_timing(offset.read_log(out / offset.TIMING_LOG), offset.Timing().read_ns)
    except offset.OffsetError as error:
        print(f"nominal_offset: {error}", file=sys.stderr)
        return 1
    offsets = []
    for name, found in searches.items():
        note = f", undecided at step {found.undecided_step}" if found.undecided_step is not None else ""
        offsets.append(f"{name} {found.offset_mv:.3f} mV{note}")
    print(f"{cell} without mismatch: offset {', '.join(offsets)}; "
          + ", ".join(f"{name} {value:.1f}" for name, value in edges.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
