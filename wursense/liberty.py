"""Clock-to-output delay of a kit flop, read from the kit's Liberty tables."""

import os
import re
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
FLOP = "sky130_fd_sc_hd__dfxtp_1"

# the kit's Liberty closest to each corner of the macro
CORNER_LIBERTY = {"ss_cold": "ss_n40C_1v60", "tt": "tt_025C_1v80", "ff_hot": "ff_100C_1v95",
                  "ff_high_cold": "ff_n40C_1v95", "ss_low_hot": "ss_100C_1v60"}

NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


class LibertyError(Exception):
    pass


def library_path(corner, environ=os.environ):
    if corner not in CORNER_LIBERTY:
        raise LibertyError(f"no Liberty of {LIBRARY} is taken for corner {corner}")
    root = environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    kit = environ.get("PDK", "sky130A")
    return Path(root) / kit / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{CORNER_LIBERTY[corner]}.lib"


def group(text, head, start=0):
    """The body of the brace group that opens with head at or after start."""
    found = text.find(head, start)
    if found < 0:
        return None, -1
    opening = text.index("{", found)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index], index
    raise LibertyError(f"the group {head} is not closed")


def clock_to_q(text, cell=FLOP, pin="Q", clock="CLK"):
    """Smallest cell_rise or cell_fall of the pin's arc from the clock, over the whole table, in ns:
    the earliest that the flop's output can move after its clock."""
    body, _ = group(text, f'cell ("{cell}")')
    if body is None:
        raise LibertyError(f"no cell {cell}")
    pin_body, _ = group(body, f'pin ("{pin}")')
    if pin_body is None:
        raise LibertyError(f"{cell} has no pin {pin}")
    delays, start = [], 0
    while True:
        timing, end = group(pin_body, "timing ()", start)
        if timing is None:
            break
        start = end
        if not re.search(rf'related_pin\s*:\s*"{clock}"', timing):
            continue
        for kind in ("cell_rise", "cell_fall"):
            table, _ = group(timing, kind)
            if table is None:
                continue
            values = re.search(r"values\s*\((.*?)\)\s*;", table, re.S)
            if not values:
                raise LibertyError(f"{cell} {pin} {kind} has no values")
            delays += [float(number) for number in NUMBER.findall(values.group(1))]
    if not delays:
        raise LibertyError(f"{cell} has no delay from {clock} to {pin}")
    return min(delays)


def flop_clock_to_q(corner, environ=os.environ):
    path = library_path(corner, environ)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    return clock_to_q(text), path.name
