#!/usr/bin/env python3
"""Column pair core of the 16x16 macro, drawn with klayout.db: build/layout/column_pair.gds and column_pair_balanced.gds."""

import sys
from pathlib import Path

import klayout.db as db

# device sizes and counts, as in cells/precharge.spice, write_driver.spice and sense_amp*.spice
PRECHARGE_W = 0.84
PRECHARGE_L = 0.15
EQUALIZER_W = 0.42
EQUALIZER_L = 0.15
WRITE_W = 1.0
WRITE_L = 0.15
PASS_W = 1.0
PASS_L = 0.15
UP_W = 1.2
UP_L = 0.3
UP_FINGERS = 2
DOWN_W = 4.0
DOWN_L = 0.5
DOWN_FINGERS = 2
TAIL_W = 4.0
TAIL_L = 0.15
TAIL_FINGERS = 2
SKEW_COUNT = 3
SKEW_W = 0.42
SKEW_L = 0.15
INVERTER_P_W = 0.84
INVERTER_N_W = 0.42
INVERTER_L = 0.15

# floorplan: the array's wire-load estimate takes 3 um of wordline a bitcell column
COLUMN_PITCH = 3.0
PAIR_WIDTH = 2 * COLUMN_PITCH
BITLINE_X = 0.55
BITLINE_B_X = 2.45

OUT = Path(__file__).resolve().parents[1] / "build" / "layout"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

# sky130 rules that set the pitches below
CONTACT = 0.17
REGION = 0.29
ENDCAP = 0.13
PAD_GAP = 0.235
ROW_GAP = 2 * ENDCAP + 0.21
CENTRE = 0.40
TRUNK = 0.26
BRIDGE_PITCH = 0.4      # two 0.26 um met2 tracks at the 0.14 um spacing
SHIELD_OFFSET = 0.6     # 0.26 um shields at the same spacing outside them
STRAP_PITCH = 0.5
TAP_INSET = 0.2         # every tap stops this far in from the pair's sides: its implant encloses its ends by more
                        # than 0.125 um (psd.5b, nsd.5b), the n taps stay in the well, and abutted pairs leave
                        # 0.4 um between taps, over the 0.27 um diffusion spacing


def nm(value):
    return int(round(value * 200)) * 5


class Pen:
    """Draws rectangles in um, moved by an offset and, when asked, mirrored about an axis as well."""

    def __init__(self, cell, dx=0.0, dy=0.0, axis=None):
        self.cell, self.dx, self.dy, self.axis = cell, dx, dy, axis
        self.layers = {name: cell.layout().layer(*number) for name, number in LAYERS.items()}

    def moved(self, dx=0.0, dy=0.0, axis=None):
        return Pen(self.cell, self.dx + dx, self.dy + dy, axis)

    def box(self, layer, x0, y0, x1, y1, mirror=False):
        spans = [(x0, x1)]
        if mirror:
            spans.append((2 * self.axis - x1, 2 * self.axis - x0))
        for left, right in spans:
            shape = db.Box(nm(left + self.dx), nm(y0 + self.dy), nm(right + self.dx), nm(y1 + self.dy))
            self.cell.shapes(self.layers[layer]).insert(shape)

    def text(self, layer, name, x, y):
        index = self.cell.layout().layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(nm(x + self.dx), nm(y + self.dy))))

    # contacts

    def contacts(self, xc, y0, y1, mirror=False):
        """A column of diffusion contacts with its li, centred at xc between y0 and y1."""
        count = int((y1 - y0 - 0.12 - CONTACT) / 0.34 + 1e-9) + 1
        span = CONTACT + (count - 1) * 0.34
        start = y0 + nm((y1 - y0 - span) / 2) / 1000
        for index in range(count):
            bottom = start + index * 0.34
            self.box("licon", xc - 0.085, bottom, xc + 0.085, bottom + CONTACT, mirror)
        self.box("li", xc - 0.085, start - 0.08, xc + 0.085, start + span + 0.08, mirror)

    def row_contacts(self, x0, x1, yc, mirror=False):
        """A row of contacts along a tap strip, with its li."""
        count = int((x1 - x0 - 0.24 - CONTACT) / 0.34 + 1e-9) + 1
        span = CONTACT + (count - 1) * 0.34
        start = x0 + nm((x1 - x0 - span) / 2) / 1000
        for index in range(count):
            left = start + index * 0.34
            self.box("licon", left, yc - 0.085, left + CONTACT, yc + 0.085, mirror)
        self.box("li", start - 0.08, yc - 0.085, start + span + 0.08, yc + 0.085, mirror)

    def pad(self, xc, yc, width=0.27, mirror=False, across=False):
        """A poly contact: poly, licon, npc and li, centred at (xc, yc). Its li runs across the gate when asked,
        to keep clear of the diffusion contacts beside it."""
        half = max(width, 0.27) / 2
        self.box("poly", xc - half, yc - 0.165, xc + half, yc + 0.165, mirror)
        self.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085, mirror)
        self.box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185, mirror)
        if across:
            self.box("li", xc - 0.165, yc - 0.085, xc + 0.165, yc + 0.085, mirror)
        else:
            self.box("li", xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165, mirror)

    def mcon(self, xc, yc, mirror=False, pad=False):
        self.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085, mirror)
        if pad:
            self.box("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16, mirror)

    def via(self, xc, yc, mirror=False):
        """via1 with met1 and met2 pads that also cover an mcon below it."""
        self.box("via", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075, mirror)
        self.box("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16, mirror)
        self.box("met2", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16, mirror)

    def via2(self, xc, yc, mirror=False):
        self.box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1, mirror)
        self.box("met2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185, mirror)
        self.box("met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25, mirror)

    def via3(self, xc, yc, mirror=False):
        self.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1, mirror)
        self.box("met3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25, mirror)
        self.box("met4", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25, mirror)

    def stack(self, xc, yc, top, mirror=False):
        """From li up to met2, met3 or met4 at one point."""
        self.mcon(xc, yc, mirror)
        self.via(xc, yc, mirror)
        if top in ("met3", "met4"):
            self.via2(xc, yc, mirror)
        if top == "met4":
            self.via3(xc, yc, mirror)

    # devices

    def strip(self, x0, y0, width, parts, mirror=False):
        """A horizontal diffusion strip. parts alternate regions and gates, as ("s", length, contacted) and
        ("g", length); gates get poly with endcaps. Returns the left edge of every part."""
        edges, x = [], x0
        for kind, length, *rest in parts:
            edges.append(x)
            if kind == "g":
                self.box("poly", x, y0 - ENDCAP, x + length, y0 + width + ENDCAP, mirror)
            elif rest and rest[0]:
                self.contacts(x + length / 2, y0, y0 + width, mirror)
            x += length
        self.box("diff", x0, y0, x, y0 + width, mirror)
        return edges


def source(contacted=True, length=REGION):
    return ("s", length, contacted)


def gate(length):
    return ("g", length)


class Amplifier:
    """One sense amplifier across the whole pair width, mirrored about its centre line (SAOUT left, SAOUTB right)."""

    def __init__(self, skew, reserved):
        self.skew, self.reserved = skew, reserved
        self.axis = PAIR_WIDTH / 2
        self.edge_line = 0.23
        self.outer_trunk = 1.315
        self.inner_trunk = 2.1
        # left edge of the matched rows, set by the longer gate with the minimum shared source between the gates
        self.longest = max(DOWN_L, UP_L)
        self.left = self.axis - CENTRE / 2 - self.longest - REGION
        self.levels()

    def levels(self):
        """y of every row, from the bottom band up."""
        y = {}
        y["tap_bottom"] = 0.15
        y["tail_pad"] = y["tap_bottom"] + 0.41 + 0.4
        y["tail"] = y["tail_pad"] + 0.085 + PAD_GAP
        tail_top = y["tail"] + TAIL_W / TAIL_FINGERS
        y["down2_pad"] = tail_top + ENDCAP + 0.21 + 0.165
        y["down2"] = y["down2_pad"] + 0.085 + PAD_GAP
        y["down1"] = y["down2"] + DOWN_W + ROW_GAP
        down1_top = y["down1"] + DOWN_W
        y["well_pad"] = down1_top + PAD_GAP + 0.085
        y["well"] = down1_top + 0.355
        y["up1"] = y["well_pad"] + 0.085 + PAD_GAP
        y["up2"] = y["up1"] + UP_W + ROW_GAP
        up2_top = y["up2"] + UP_W
        y["up2_pad"] = up2_top + PAD_GAP + 0.085
        y["skew"] = y["up2_pad"] + 0.085 + PAD_GAP
        skew_height = 3 * REGION + 2 * SKEW_L if self.reserved else 0
        y["pass_pad"] = y["skew"] + skew_height + PAD_GAP + 0.085
        y["pass"] = y["pass_pad"] + 0.085 + PAD_GAP
        y["tap_top"] = y["pass"] + PASS_W + 0.4
        y["top"] = y["tap_top"] + 0.41 + 0.27
        self.y = y
        self.height = y["top"]

    def draw(self, pen):
        pen = pen.moved(axis=PAIR_WIDTH / 2)
        self.bands(pen)
        self.latch(pen)
        self.tail(pen)
        self.outer(pen)
        if self.skew:
            self.skew_devices(pen)

    def bands(self, pen):
        y, width = self.y, PAIR_WIDTH

        # VSS band
        bottom = y["tap_bottom"]
        pen.box("tap", TAP_INSET, bottom, width - TAP_INSET, bottom + 0.41)
        pen.box("psdm", 0, bottom - 0.125, width, bottom + 0.535)
        pen.row_contacts(TAP_INSET, width - TAP_INSET, bottom + 0.205)
        pen.box("met1", 0, bottom + 0.04, width, bottom + 0.37)
        for x in range(8):
            pen.mcon(0.375 + x * 0.75, bottom + 0.205)

        # VDDP band, kept inside the well at the sides
        top = y["tap_top"]
        pen.box("tap", TAP_INSET, top, width - TAP_INSET, top + 0.41)
        pen.box("nsdm", 0, top - 0.125, width, top + 0.535)
        pen.row_contacts(TAP_INSET, width - TAP_INSET, top + 0.205)
        pen.box("met1", 0, top + 0.04, width, top + 0.37)
        for x in range(8):
            pen.mcon(0.375 + x * 0.75, top + 0.205)

        # wells and implants
        pen.box("nwell", 0, y["well"], width, top + 0.59)
        pen.box("psdm", 0, y["well"] + 0.06, width, top - 0.125)
        pen.box("nsdm", 0, bottom + 0.535, width, y["well"] - 0.06)

        # edge lines: VDDP over the well, VSS below it
        pen.box("met1", 0, y["well"] + 0.1, self.edge_line, top + 0.2, mirror=True)
        pen.box("met1", 0, bottom + 0.2, self.edge_line, y["well"] - 0.1, mirror=True)

    def quad_row(self, pen, y0, width, length):
        """One row of a cross-quad: drain, gate, shared source, gate, drain. Every row starts at the same left
        edge, so the drains and the inner gate edges line up whatever the row's gate length; the shared source
        takes up the difference. Returns the x of the left drain contact and of the left gate."""
        left = self.left
        centre = 2 * (self.axis - left - REGION - length)
        pen.strip(left, y0, width, [source(), gate(length), source(length=centre), gate(length), source()])
        return left + REGION / 2, left + REGION + length / 2

    def latch(self, pen):
        y, axis = self.y, self.axis
        outer, inner = self.outer_trunk, self.inner_trunk

        rows = {}
        for name, width, length in (("down2", DOWN_W, DOWN_L), ("down1", DOWN_W, DOWN_L),
                                    ("up1", UP_W, UP_L), ("up2", UP_W, UP_L)):
            rows[name] = self.quad_row(pen, y[name], width, length)

        # shared sources: TAIL below the well, VDDP above it, on one li column at the centre line, strapped on
        # met1 because li alone is about 17 squares from the tail to the far Mdown row
        for low, high in ((y["tail"] + 0.3, y["down1"] + DOWN_W - 0.3), (y["up1"] + 0.3, y["tap_top"] + 0.2)):
            pen.box("li", axis - 0.085, low, axis + 0.085, high)
            pen.box("met1", axis - 0.13, low, axis + 0.13, high)
            inner_low, inner_high = low + 0.145, high - 0.145
            count = int((inner_high - inner_low) / STRAP_PITCH) + 1
            start = nm((inner_low + inner_high - (count - 1) * STRAP_PITCH) / 2) / 1000
            for index in range(count):
                pen.mcon(axis, start + index * STRAP_PITCH)

        # gates: down1 and up1 share one poly through the well gap, down2 and up2 have their own pads; every pad
        # sits where the longest gate has its centre, so the shared pad of down1 and up1 is a single contact
        pad_x = self.left + REGION + self.longest / 2
        pad_width = self.longest
        for name, pad, width, length in (("down1", "well_pad", DOWN_W, DOWN_L), ("up1", "well_pad", UP_W, UP_L),
                                         ("down2", "down2_pad", DOWN_W, DOWN_L), ("up2", "up2_pad", UP_W, UP_L)):
            gate_x = rows[name][1]
            low, high = sorted((y[pad], y[name] if y[pad] < y[name] else y[name] + width))
            pen.box("poly", gate_x - length / 2, low, gate_x + length / 2, high, mirror=True)
        for pad in ("well_pad", "down2_pad", "up2_pad"):
            pen.pad(pad_x, y[pad], pad_width, mirror=True)

        # dummies: one poly line a side beside every matched row, as long as that row's gates, tied to VSS at the
        # bottom band; the Mdown part runs up to the well gap and the Mup part on from there
        right = rows["down1"][0] - REGION / 2 - 0.075
        top = y["up2"] + UP_W + ENDCAP
        pen.box("poly", right - DOWN_L, y["tail_pad"], right, y["well_pad"], mirror=True)
        pen.box("poly", right - UP_L, y["well_pad"], right, top, mirror=True)
        dummy_x = right - DOWN_L / 2
        pen.pad(dummy_x, y["tail_pad"], DOWN_L, mirror=True)
        pen.box("li", dummy_x - 0.085, y["tap_bottom"] + 0.2, dummy_x + 0.085, y["tail_pad"], mirror=True)

        # stubs to the trunks: SAOUT left on the inner trunk, SAOUTB left on the outer one
        def stub(x_from, yc, trunk):
            pen.box("li", trunk - 0.085, yc - 0.085, x_from, yc + 0.085, mirror=True)
            pen.mcon(trunk, yc, mirror=True)

        drain = rows["down1"][0] + 0.085
        stub(drain, y["down1"] + DOWN_W / 2, inner)
        stub(drain, y["up1"] + UP_W / 2, inner)
        stub(drain, y["down2"] + DOWN_W / 2, outer)
        stub(drain, y["up2"] + UP_W / 2, outer)
        gate_x = pad_x
        stub(gate_x, y["down2_pad"], inner)
        stub(gate_x, y["up2_pad"], inner)
        stub(gate_x, y["well_pad"], outer)

        # trunks
        top = y["pass"] + PASS_W / 2 + 0.16
        pen.box("met1", inner - TRUNK / 2, y["down2_pad"] - 0.16, inner + TRUNK / 2, top, mirror=True)
        pen.box("met1", outer - TRUNK / 2, y["down2"] + DOWN_W / 2 - 0.16, outer + TRUNK / 2,
                y["up2"] + UP_W / 2 + 0.16, mirror=True)

        # bridges between the halves on met2, each from an inner trunk to the outer one across. They can't be mirror
        # images of each other, so they cross in the gap between the two Mdown rows, a track each side of its centre,
        # where each sees the same row (TAIL in the middle) at the same distance. In the well gap the upper one was
        # nearer VDDP and SAISO and the lower one TAIL, and the balanced amplifier had -1.7 mV of its own (notes).
        gap = (y["down2"] + DOWN_W + y["down1"]) / 2
        saout, saoutb = gap + BRIDGE_PITCH / 2, gap - BRIDGE_PITCH / 2
        pen.box("met2", inner - 0.16, saout - 0.13, PAIR_WIDTH - outer + 0.16, saout + 0.13)
        pen.box("met2", outer - 0.16, saoutb - 0.13, PAIR_WIDTH - inner + 0.16, saoutb + 0.13)

        # VSS shields on met2 above and below the bridges, tied to the VSS edge lines at both ends: without them the
        # extraction couples the lower bridge 0.016 fF more to the SAE rail than the upper one, +0.9 mV of offset
        for yc in (gap - SHIELD_OFFSET, gap + SHIELD_OFFSET):
            pen.box("met2", 0, yc - 0.13, PAIR_WIDTH, yc + 0.13)
            pen.box("met1", 0, yc - 0.16, 0.32, yc + 0.16, mirror=True)
            pen.box("via", 0.16 - 0.075, yc - 0.075, 0.16 + 0.075, yc + 0.075, mirror=True)

        def cut(x, yc):
            pen.box("via", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)

        cut(inner, saout)
        cut(PAIR_WIDTH - outer, saout)
        cut(outer, saoutb)
        cut(PAIR_WIDTH - inner, saoutb)

    def tail(self, pen):
        y, axis = self.y, self.axis
        width = TAIL_W / TAIL_FINGERS
        left = axis - REGION / 2 - TAIL_L - REGION
        pen.strip(left, y["tail"], width, [source(), gate(TAIL_L), source(), gate(TAIL_L), source()])

        # SAE: both gates down to one pad at the centre, then up to the met2 rail
        pen.box("poly", left + REGION, y["tail_pad"] - 0.165, left + REGION + TAIL_L, y["tail"], mirror=True)
        pen.box("poly", left + REGION, y["tail_pad"] - 0.165, PAIR_WIDTH - left - REGION, y["tail_pad"] + 0.165)
        pen.pad(axis, y["tail_pad"], across=True)
        pen.stack(axis, y["tail_pad"], "met2")
        pen.box("met2", 0, y["tail_pad"] - 0.16, PAIR_WIDTH, y["tail_pad"] + 0.16)
        self.sae = y["tail_pad"]

        # VSS sources down to the band
        contact = left + REGION / 2
        pen.box("li", contact - 0.085, y["tap_bottom"] + 0.2, contact + 0.085, y["tail"] + 0.3, mirror=True)

    def outer(self, pen):
        """Pass gates at the top, output inverters beside the well gap."""
        y, inner = self.y, self.inner_trunk

        # pass gate: BL, SAISO, SAOUT
        edges = pen.strip(BITLINE_X - REGION / 2, y["pass"], PASS_W, [source(), gate(PASS_L), source()], mirror=True)
        middle = y["pass"] + PASS_W / 2
        pen.stack(BITLINE_X, middle, "met2", mirror=True)
        pen.box("li", edges[2] + REGION / 2 - 0.085, middle - 0.085, inner + 0.085, middle + 0.085, mirror=True)
        pen.mcon(inner, middle, mirror=True)
        gate_x = edges[1] + PASS_L / 2
        pen.box("poly", gate_x - PASS_L / 2, y["pass_pad"], gate_x + PASS_L / 2, y["pass"], mirror=True)
        pen.pad(gate_x, y["pass_pad"], mirror=True, across=True)
        pen.stack(gate_x, y["pass_pad"], "met2", mirror=True)
        pen.box("met2", 0, y["pass_pad"] - 0.16, PAIR_WIDTH, y["pass_pad"] + 0.16)
        self.saiso = y["pass_pad"]
        self.bitline_top = middle

        # inverter: VDDP and VSS on the outer side, the output on the inner side
        x0 = 0.3
        parts = [source(), gate(INVERTER_L), source()]
        p_bottom = y["up1"]
        n_top = y["down1"] + DOWN_W
        pen.strip(x0, p_bottom, INVERTER_P_W, parts, mirror=True)
        pen.strip(x0, n_top - INVERTER_N_W, INVERTER_N_W, parts, mirror=True)
        gate_x = x0 + REGION + INVERTER_L / 2
        pad_y = p_bottom + INVERTER_P_W + PAD_GAP + 0.085
        pen.box("poly", gate_x - INVERTER_L / 2, n_top - INVERTER_N_W, gate_x + INVERTER_L / 2, pad_y, mirror=True)
        pen.pad(gate_x, pad_y, mirror=True)
        # the stub runs on into the up1 drain contact, which is SAOUT as well
        drain = self.left + REGION / 2 + 0.085
        pen.box("li", gate_x, pad_y - 0.085, drain, pad_y + 0.085, mirror=True)
        pen.mcon(inner, pad_y, mirror=True)

        supply_x = x0 + REGION / 2
        for yc in (p_bottom + INVERTER_P_W / 2, n_top - INVERTER_N_W / 2):
            pen.box("li", 0.03, yc - 0.085, supply_x, yc + 0.085, mirror=True)
            pen.mcon(0.115, yc, mirror=True)
        output_x = x0 + REGION + INVERTER_L + REGION / 2
        pen.box("li", output_x - 0.085, n_top - INVERTER_N_W / 2, output_x + 0.085, p_bottom + INVERTER_P_W / 2, mirror=True)
        pen.mcon(output_x, y["well_pad"], mirror=True, pad=True)
        self.output = (output_x, y["well_pad"])

    def skew_devices(self, pen):
        """Off pfets on SAOUT, in strips of two that share a VDDP source; each drain is its own."""
        y, inner = self.y, self.inner_trunk
        x0, pitch = 0.65, SKEW_W + 0.27
        bottom = y["skew"]
        gate1 = bottom + REGION
        gate2 = gate1 + SKEW_L + REGION
        middle = gate1 + SKEW_L + REGION / 2
        strips = (self.skew + 1) // 2
        for index in range(strips):
            left = x0 + index * pitch
            pair = 2 * index + 1 < self.skew
            top = gate2 + SKEW_L + REGION if pair else gate2
            pen.box("diff", left, bottom, left + SKEW_W, top)
            xc = left + SKEW_W / 2
            for yc in (bottom + REGION / 2, middle) + ((gate2 + SKEW_L + REGION / 2,) if pair else ()):
                pen.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        last = x0 + (strips - 1) * pitch + SKEW_W
        full = x0 + (self.skew // 2 - 1) * pitch + SKEW_W if self.skew > 1 else None

        # gates: two poly lines joined at the left into one pad on VDDP
        pad_x = x0 - PAD_GAP - 0.085
        pen.box("poly", pad_x - 0.135, gate1, last + ENDCAP, gate1 + SKEW_L)
        if full:
            pen.box("poly", pad_x - 0.135, gate2, full + ENDCAP, gate2 + SKEW_L)
            pen.box("poly", pad_x - 0.135, gate1, pad_x + 0.135, gate2 + SKEW_L)
        pen.pad(pad_x, middle)

        # VDDP row to the edge line, SAOUT rows to the inner trunk
        pen.box("li", 0.03, middle - 0.085, last - SKEW_W / 2 + 0.165, middle + 0.085)
        pen.mcon(0.115, middle)
        rows = [bottom + REGION / 2] + ([gate2 + SKEW_L + REGION / 2] if full else [])
        for yc in rows:
            pen.box("li", x0 + SKEW_W / 2 - 0.165, yc - 0.085, max(last - SKEW_W / 2 + 0.165, inner + 0.085), yc + 0.085)
            pen.mcon(inner, yc)


class Column:
    """Precharge, equalizer and write driver of one bitline pair, COLUMN_PITCH wide."""

    def __init__(self):
        self.write_height = 2.8
        self.tap = 2.25
        self.precharge_height = 3.3
        self.height = self.write_height + self.precharge_height

    def draw(self, pen, index):
        self.write_driver(pen.moved(0, 0), index)
        self.precharge(pen.moved(0, self.write_height), index)

    @staticmethod
    def tap_span(index):
        """x of a column's tap strip, set in from the pair's side only: the two columns' strips meet in the middle."""
        return TAP_INSET * (1 - index), COLUMN_PITCH - TAP_INSET * index

    def write_driver(self, pen, index):
        y_pad, bottom = 0.3, 0.575
        middle = bottom + WRITE_W / 2
        parts = [source(), gate(WRITE_L), source(False, 0.21), gate(WRITE_L),
                 source(length=BITLINE_B_X - BITLINE_X - 2 * REGION / 2 - 4 * WRITE_L - 2 * 0.21),
                 gate(WRITE_L), source(False, 0.21), gate(WRITE_L), source()]
        edges = pen.strip(BITLINE_X - REGION / 2, bottom, WRITE_W, parts)
        for x in (BITLINE_X, BITLINE_B_X):
            pen.stack(x, middle, "met2")

        # WEN: both enable gates down to one pad
        enable = (edges[3], edges[5])
        pen.box("poly", enable[0], y_pad - 0.165, enable[1] + WRITE_L, y_pad + 0.165)
        for x in enable:
            pen.box("poly", x, y_pad, x + WRITE_L, bottom)
        centre = (enable[0] + enable[1] + WRITE_L) / 2
        pen.box("licon", centre - 0.085, y_pad - 0.085, centre + 0.085, y_pad + 0.085)
        pen.box("npc", centre - 0.185, y_pad - 0.185, centre + 0.185, y_pad + 0.185)
        pen.box("li", centre - 0.165, y_pad - 0.085, centre + 0.165, y_pad + 0.085)
        pen.mcon(centre, y_pad)
        pen.box("met1", 0, y_pad - 0.16, COLUMN_PITCH, y_pad + 0.16)

        # data gates up to their pins, set off outward to clear the enable gates
        pad_y = bottom + WRITE_W + PAD_GAP + 0.085
        for edge, shift, name in ((edges[1], -0.06, f"DB{index}"), (edges[7], 0.06, f"D{index}")):
            xc = edge + WRITE_L / 2 + shift
            pen.box("poly", edge, bottom + WRITE_W, edge + WRITE_L, pad_y)
            pen.pad(xc, pad_y, across=True)
            pen.mcon(xc, pad_y, pad=True)
            pen.text("met1", name, xc, pad_y)

        # VSS source up to the band
        tap = self.tap
        left, right = self.tap_span(index)
        pen.box("li", centre - 0.085, bottom + 0.3, centre + 0.085, tap + 0.2)
        pen.box("tap", left, tap, right, tap + 0.41)
        pen.box("psdm", 0, tap - 0.125, COLUMN_PITCH, tap + 0.535)
        pen.box("nsdm", 0, bottom - 0.125, COLUMN_PITCH, tap - 0.125)
        pen.row_contacts(left, right, tap + 0.205)
        pen.box("li", 0, tap + 0.12, COLUMN_PITCH, tap + 0.29)
        pen.box("met1", 0, tap + 0.04, COLUMN_PITCH, tap + 0.37)
        for x in range(4):
            pen.mcon(0.375 + x * 0.75, tap + 0.205)

    def precharge(self, pen, index):
        y_pad, equal, row, tap = 0.45, 0.775, 1.465, 2.655
        pen.strip(BITLINE_X - REGION / 2, row, PRECHARGE_W, [source(), gate(PRECHARGE_L), source()])
        pen.strip(BITLINE_B_X - REGION / 2 - PRECHARGE_L - REGION, row, PRECHARGE_W, [source(), gate(PRECHARGE_L), source()])
        middle = COLUMN_PITCH / 2
        left = middle - EQUALIZER_L / 2 - REGION
        pen.strip(left, equal, EQUALIZER_W, [source(), gate(EQUALIZER_L), source()])

        # PCH_B: every gate down to one poly bar
        first = BITLINE_X + REGION / 2
        last = BITLINE_B_X - REGION / 2 - PRECHARGE_L
        pen.box("poly", first, y_pad - 0.165, last + PRECHARGE_L, y_pad + 0.165)
        for x, top in ((first, row), (last, row), (middle - EQUALIZER_L / 2, equal)):
            pen.box("poly", x, y_pad, x + PRECHARGE_L, top)
        pen.box("licon", middle - 0.085, y_pad - 0.085, middle + 0.085, y_pad + 0.085)
        pen.box("npc", middle - 0.185, y_pad - 0.185, middle + 0.185, y_pad + 0.185)
        pen.box("li", middle - 0.165, y_pad - 0.085, middle + 0.165, y_pad + 0.085)
        pen.mcon(middle, y_pad)
        pen.box("met1", 0, y_pad - 0.16, COLUMN_PITCH, y_pad + 0.16)

        # bitlines: the equalizer's ends to the precharge contacts, then up to met2
        eq_middle = equal + EQUALIZER_W / 2
        row_middle = row + PRECHARGE_W / 2
        for x, end in ((BITLINE_X, left + REGION / 2), (BITLINE_B_X, left + 2 * REGION + EQUALIZER_L - REGION / 2)):
            pen.box("li", min(x, end) - 0.085, eq_middle - 0.085, max(x, end) + 0.085, eq_middle + 0.085)
            pen.box("li", x - 0.085, eq_middle - 0.085, x + 0.085, row_middle)
            pen.stack(x, row_middle, "met2")

        # VDDP sources up to the band
        for x in (BITLINE_X + REGION / 2 + PRECHARGE_L + REGION / 2, BITLINE_B_X - REGION / 2 - PRECHARGE_L - REGION / 2):
            pen.box("li", x - 0.085, row + 0.3, x + 0.085, tap + 0.2)
        left, right = self.tap_span(index)
        pen.box("tap", left, tap, right, tap + 0.41)
        pen.box("nsdm", 0, tap - 0.125, COLUMN_PITCH, tap + 0.535)
        pen.box("psdm", 0, equal - 0.125, COLUMN_PITCH, tap - 0.125)
        pen.box("nwell", 0, 0.4, COLUMN_PITCH, tap + 0.59)
        pen.row_contacts(left, right, tap + 0.205)
        pen.box("li", left, tap + 0.12, right, tap + 0.29)
        pen.box("met1", 0, tap + 0.04, COLUMN_PITCH, tap + 0.37)
        for x in range(4):
            pen.mcon(0.375 + x * 0.75, tap + 0.205)
        self.vddp = tap + 0.205
        self.pch = y_pad


# vertical budget between the blocks
JUNCTION = 1.6
TRANSITION = 2.0
VDDP_STRAP = 1.2
SAISO_X = 0.3


def draw(name, skew):
    if (UP_FINGERS, DOWN_FINGERS, TAIL_FINGERS) != (2, 2, 2):
        raise SystemExit("the cross-quads and the tail are drawn for two fingers a side")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    pen = Pen(cell)
    amplifier, column = Amplifier(skew, SKEW_COUNT), Column()
    height = amplifier.height
    below = 0.0
    above = height + JUNCTION
    columns = above + height + TRANSITION
    top = columns + column.height

    for y in (below, above):
        amplifier.draw(pen.moved(0, y))
    for index in (0, 1):
        column.draw(pen.moved(index * COLUMN_PITCH, columns), index)

    # supply straps on met4, VDDP left and VSS right; each lies over one latch node's outer trunk, but both are
    # AC ground, so the two nodes' totals still agree to 0.005 fF
    vss_strap = PAIR_WIDTH - VDDP_STRAP
    for x in (VDDP_STRAP, vss_strap):
        pen.box("met4", x - 0.2, 0, x + 0.2, top)
    vddp_rails = [y + amplifier.y["tap_top"] + 0.205 for y in (below, above)] + [columns + column.write_height + column.vddp]
    vss_rails = [y + amplifier.y["tap_bottom"] + 0.205 for y in (below, above)] + [columns + column.tap + 0.205]
    for x, rails in ((VDDP_STRAP, vddp_rails), (vss_strap, vss_rails)):
        for y in rails:
            pen.via(x, y)
            pen.via2(x, y)
            pen.via3(x, y)

    # SAISO and SAE of the two amplifiers joined on met4 at the edges, SAISO on BLB's side: on BL's side it ran
    # over BL1's turn and coupled BL1 to SAISO three times as much as BLB1 (design notes)
    for x, level in ((PAIR_WIDTH - SAISO_X, amplifier.saiso), (SAISO_X, amplifier.sae)):
        for y in (below, above):
            pen.via2(x, y + level)
            pen.via3(x, y + level)
        pen.box("met4", x - 0.15, below + level - 0.25, x + 0.15, above + level + 0.25)

    # bitlines: both of column 0 straight down to amplifier 0's pass gates, BLB0 jogging across
    axis = PAIR_WIDTH / 2
    upper = above + amplifier.bitline_top
    lower = below + amplifier.bitline_top
    jog = [columns - 0.5 - 0.85 * step for step in range(3)]
    pen.box("met2", BITLINE_X - 0.07, upper, BITLINE_X + 0.07, top)
    pen.box("met2", BITLINE_B_X - 0.07, jog[2] - 0.1, BITLINE_B_X + 0.07, top)
    pen.box("met2", BITLINE_B_X - 0.07, jog[2] - 0.1, PAIR_WIDTH - BITLINE_X + 0.07, jog[2] + 0.1)
    pen.box("met2", PAIR_WIDTH - BITLINE_X - 0.07, upper, PAIR_WIDTH - BITLINE_X + 0.07, jog[2] + 0.1)

    # column 1 passes amplifier 0 on its centre line, BL1 on met3 under BLB1 on met4
    bl1, blb1 = BITLINE_X + COLUMN_PITCH, BITLINE_B_X + COLUMN_PITCH
    pen.box("met2", blb1 - 0.07, jog[0], blb1 + 0.07, top)
    pen.via2(blb1, jog[0])
    pen.box("met3", axis - 0.25, jog[0] - 0.25, blb1 + 0.25, jog[0] + 0.25)
    pen.via3(axis, jog[0])
    pen.box("met2", bl1 - 0.07, jog[1], bl1 + 0.07, top)
    pen.via2(bl1, jog[1])
    pen.box("met3", axis - 0.15, jog[1] - 0.25, bl1 + 0.25, jog[1] + 0.25)

    # and leaves it again in the junction, BL1 to the left and BLB1 to the right
    turn = [above - 0.5, above - 1.3]
    pen.box("met3", axis - 0.15, turn[0] - 0.15, axis + 0.15, jog[1])
    pen.box("met3", BITLINE_X - 0.25, turn[0] - 0.25, axis + 0.15, turn[0] + 0.25)
    pen.via2(BITLINE_X, turn[0])
    pen.box("met2", BITLINE_X - 0.07, lower, BITLINE_X + 0.07, turn[0])
    pen.box("met4", axis - 0.15, turn[1], axis + 0.15, jog[0])
    pen.via3(axis, turn[1])
    pen.box("met3", axis - 0.25, turn[1] - 0.25, PAIR_WIDTH - BITLINE_X + 0.25, turn[1] + 0.25)
    pen.via2(PAIR_WIDTH - BITLINE_X, turn[1])
    pen.box("met2", PAIR_WIDTH - BITLINE_X - 0.07, lower, PAIR_WIDTH - BITLINE_X + 0.07, turn[1])

    # ports
    for x, port in ((BITLINE_X, "BL0"), (BITLINE_B_X, "BLB0"), (bl1, "BL1"), (blb1, "BLB1")):
        pen.text("met2", port, x, top - 0.1)
    pen.text("met1", "PCH_B", 1.5, columns + column.write_height + column.pch)
    pen.text("met1", "WEN", 1.5, columns + 0.3)
    pen.text("met1", "VDDP", 0.3, columns + column.write_height + column.vddp)
    pen.text("met1", "VSS", 0.3, columns + column.tap + 0.205)
    pen.text("met2", "SAISO", 2.0, above + amplifier.saiso)
    pen.text("met2", "SAE", 2.0, above + amplifier.sae)
    x, y = amplifier.output
    for level, suffix in ((above, "0"), (below, "1")):
        pen.text("met1", "OUTB" + suffix, x, level + y)
        pen.text("met1", "OUT" + suffix, PAIR_WIDTH - x, level + y)

    pen.box("boundary", 0, 0, PAIR_WIDTH, top)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.gds"
    layout.write(str(path))
    return path, PAIR_WIDTH * top


def main():
    for name, skew in (("column_pair", SKEW_COUNT), ("column_pair_balanced", 0)):
        path, area = draw(name, skew)
        print(f"{path}: {PAIR_WIDTH:g} um wide, {area / PAIR_WIDTH:.3f} um high, {area:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
