#!/usr/bin/env python3
"""Implant enclosure of the drawn cells: the kit's rules psd.5a, psd.5b, nsd.5a and nsd.5b, which the KLayout
deck that signoff runs (sky130A_mr.drc) does not hold. Each implant must enclose the diffusion (5a) and the tap
(5b) under it by 0.125 um, except along an edge where diffusion butts tap.

    implants.py GDS [GDS ...]   prints every marker and exits 1 if there is one, or if a file can't be read
"""

import sys
from pathlib import Path

import klayout.db as db

import column_pair

ENCLOSURE_NM = 125
LAYERS = {name: column_pair.LAYERS[name] for name in ("diff", "tap", "psdm", "nsdm")}
RULES = (("psd.5a", "psdm", "diff"), ("psd.5b", "psdm", "tap"), ("nsd.5a", "nsdm", "diff"), ("nsd.5b", "nsdm", "tap"))


class ImplantError(Exception):
    pass


def regions(path):
    """The four layers of the file's one top cell, flattened and merged, in database units. Each region is
    copied out of the layout, which ends with this function."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    if found["diff"].is_empty() and found["tap"].is_empty():
        raise ImplantError(f"{path}: no diffusion or tap drawn")
    return top.name, layout.dbu, found


def markers(found, dbu):
    """(rule, x0, y0, x1, y1) in um for each inner edge that lies closer than 0.125 um to its implant's edge.
    An inner edge that lies on the other diffusion layer's edge is a butting edge, which the rules leave out."""
    butting = found["diff"].edges() & found["tap"].edges()
    result = []
    for rule, implant, inner in RULES:
        pairs = found[implant].enclosing_check(found[inner], ENCLOSURE_NM, False, db.Metrics.Euclidian)
        for pair in pairs.each():
            edge = db.Edges(pair.second)
            if (edge - butting).is_empty():
                continue
            box = pair.bbox()
            result.append((rule, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(result)


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            name, dbu, found = regions(Path(path))
        except ImplantError as error:
            print(f"implants: {error}", file=sys.stderr)
            status = 1
            continue
        found_markers = markers(found, dbu)
        for rule, x0, y0, x1, y1 in found_markers:
            print(f"{name}: {rule}: implant encloses by less than 0.125 um at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        print(f"{name}: {len(found_markers)} implant enclosure markers (psd.5a, psd.5b, nsd.5a, nsd.5b)")
        status = status or (1 if found_markers else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
