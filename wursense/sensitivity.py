"""Offset sensitivity of the skewed amplifier to each device group's threshold, and the sigma it predicts."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wursense import cpu, draw, netlist, offset

CELL = "column_pair"
TAG = "skew"
SHIFT_MV = 10.0
LOG = "sensitivity.log"

GROUP_NAME = re.compile(r"[a-z]+(?:_[a-z]+)*")
DEVICE_OF = {"mdown": "Mdown", "mup": "Mup", "pass": "pass gate", "tail": "tail", "skew": "skew",
             "inverter": "output inverter"}


class SensitivityError(Exception):
    pass


@dataclass
class Group:
    name: str
    devices: list

    def size(self):
        sizes = set()
        for device in self.devices:
            width = netlist.parse_value(device.params.get("w", ""))
            length = netlist.parse_value(device.params.get("l", ""))
            if width is None or length is None:
                raise SensitivityError(f"{'.'.join(device.path)} has no plain w and l")
            sizes.add((device.polarity, float(f"{width:.6g}"), float(f"{length:.6g}")))
        if len(sizes) != 1:
            raise SensitivityError(f"the fingers of {self.name} differ in size: {sorted(sizes)}")
        return sizes.pop()


@dataclass
class Record:
    """One group's line of the log: size, fingers and the offsets with each sign of the shift, mV."""
    name: str
    polarity: str
    width: float
    length: float
    fingers: int
    plus_mv: float
    minus_mv: float


@dataclass
class Log:
    corner: str
    vdd: float
    shift_mv: float
    baseline_mv: float
    records: list

    def sensitivity(self, record):
        return (record.plus_mv - record.minus_mv) / (2 * self.shift_mv)


# device groups of the column 0 amplifier, by terminals

def find_groups(item):
    devices = item.devices
    saout, saoutb = item.nets["SAOUT"], item.nets["SAOUTB"]

    def pick(polarity, gate, on):
        return [device for device in devices
                if device.polarity == polarity and device.gate == gate and on in device.channel()]

    groups = [Group("mdown_saout", pick("n", saoutb, saout)), Group("mdown_saoutb", pick("n", saout, saoutb)),
              Group("mup_saout", pick("p", saoutb, saout)), Group("mup_saoutb", pick("p", saout, saoutb)),
              Group("pass_saout", pick("p", "SAISO", saout)), Group("pass_saoutb", pick("p", "SAISO", saoutb))]

    tails = {net for group in groups[:2] for device in group.devices for net in device.channel()} - {saout, saoutb}
    if len(tails) != 1:
        raise SensitivityError(f"{item.cell}: the Mdown fingers meet {sorted(tails) or 'no net'}, not one tail")
    tail = tails.pop()
    groups.append(Group("tail", pick("n", "SAE", tail)))

    # skew devices are off pfets, gate tied to a channel end
    for side, net in (("saout", saout), ("saoutb", saoutb)):
        skew = [device for device in devices
                if device.polarity == "p" and device.gate in device.channel() and net in device.channel()]
        if skew:
            groups.append(Group(f"skew_{side}", skew))

    for output, gate in (("out", saoutb), ("outb", saout)):
        port = f"{output.upper()}0"
        for polarity in "np":
            groups.append(Group(f"inverter_{output}_{polarity}", pick(polarity, gate, port)))

    empty = [group.name for group in groups if not group.devices]
    if empty:
        raise SensitivityError(f"{item.cell}: no device found for {', '.join(empty)}")

    # every device on a latch node or the tail must be in exactly one group
    grouped = [id(device) for group in groups for device in group.devices]
    if len(grouped) != len(set(grouped)):
        raise SensitivityError(f"{item.cell}: a device falls in two groups")
    stray = [device for device in devices if id(device) not in grouped and {saout, saoutb, tail} & set(device.nets)]
    if stray:
        raise SensitivityError(f"{item.cell}: {'.'.join(stray[0].path)} is on a latch node and in no group")
    return groups


# bench

class Bench:

    def __init__(self, env):
        self.testbench = offset.Testbench([(TAG, CELL)], env)
        self.folder, self.vdd = self.testbench.folder, self.testbench.vdd
        self.corner = env.get("SIGNOFF_CORNER", "")
        self.item = self.testbench.plan.slices[0]

    def offset_mv(self, run, devices=(), volts=0.0):
        """The offset with volts added to the delvto of every device, measured in its own folder."""
        targets = [(self.item, device, volts) for device in devices]
        offsets, _ = self.testbench.run(self.folder / run, targets)
        return offsets[TAG]


def measure(env):
    bench = Bench(env)
    groups = find_groups(bench.item)
    baseline = bench.offset_mv("baseline")
    records = []
    for group in groups:
        polarity, width, length = group.size()
        plus = bench.offset_mv(f"{group.name}_plus", group.devices, SHIFT_MV / 1000)
        minus = bench.offset_mv(f"{group.name}_minus", group.devices, -SHIFT_MV / 1000)
        records.append(Record(group.name, polarity, width, length, len(group.devices), plus, minus))
    log = Log(bench.corner, bench.vdd, SHIFT_MV, baseline, records)
    (bench.folder / LOG).write_text(format_log(log))
    return log


def format_log(log):
    lines = [f"corner {log.corner} vdd {log.vdd:g} shift_mv {log.shift_mv:g}", f"baseline {log.baseline_mv:.6f}"]
    lines += [f"group {record.name} {record.polarity} {record.width:g} {record.length:g} {record.fingers} "
              f"{record.plus_mv:.6f} {record.minus_mv:.6f}" for record in log.records]
    return "\n".join(lines + ["end", ""])


def parse_log(text):
    lines = text.splitlines()
    if not lines:
        raise SensitivityError(f"{LOG} is empty")

    def fail(number, line):
        raise SensitivityError(f"{LOG} line {number} is not understood: {line!r}")

    words = lines[0].split()
    if len(words) != 6 or words[0::2] != ["corner", "vdd", "shift_mv"]:
        fail(1, lines[0])
    try:
        vdd, shift_mv = float(words[3]), float(words[5])
    except ValueError:
        fail(1, lines[0])
    if not shift_mv > 0:
        raise SensitivityError(f"{LOG} gives a shift of {shift_mv} mV")

    baseline, records, ended = None, [], False
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if ended:
            fail(number, line)
        if words == ["end"]:
            ended = True
        elif len(words) == 2 and words[0] == "baseline" and baseline is None:
            try:
                baseline = float(words[1])
            except ValueError:
                fail(number, line)
        elif len(words) == 8 and words[0] == "group" and GROUP_NAME.fullmatch(words[1]) and words[2] in "np":
            try:
                record = Record(words[1], words[2], float(words[3]), float(words[4]), int(words[5]),
                                float(words[6]), float(words[7]))
            except ValueError:
                fail(number, line)
            if record.fingers < 1 or not all(map(math.isfinite, (record.plus_mv, record.minus_mv))):
                fail(number, line)
            if any(other.name == record.name for other in records):
                raise SensitivityError(f"{LOG} line {number}: group {record.name} appears twice")
            records.append(record)
        else:
            fail(number, line)
    if not ended:
        raise SensitivityError(f"{LOG} ends before its end line")
    if baseline is None or not records:
        raise SensitivityError(f"{LOG} has no baseline or no group")
    return Log(lines[0].split()[1], vdd, shift_mv, baseline, records)


# combination with the kit's draw

@dataclass
class Share:
    record: Record
    sensitivity: float
    finger_sigma_mv: float
    variance: float


def measured_sigma(draws):
    """Finger sigma by size from the draw bench's values."""
    def sigma(polarity, width, length):
        name = draw.row(polarity, width, length)
        if name not in draws:
            raise SensitivityError(f"the draw values have no row {name}")
        return draws[name][0]
    return sigma


def shares(log, finger_sigma, sizes=None):
    """Each group's offset variance in mV squared, fingers drawn independently.

    A common shift of every finger moves the offset by the group's sensitivity, so one finger
    alone moves it by that over the finger count. sizes maps a group name to another
    (width, length) to predict a resized group at its present sensitivity.
    """
    result = []
    for record in log.records:
        width, length = (sizes or {}).get(record.name, (record.width, record.length))
        sigma = finger_sigma(record.polarity, width, length)
        sensitivity = log.sensitivity(record)
        result.append(Share(record, sensitivity, sigma, sensitivity ** 2 * sigma ** 2 / record.fingers))
    return result


def predicted_sigma(items):
    return math.sqrt(sum(item.variance for item in items))


def device_of(name):
    return name.split("_")[0]


def largest_device(items):
    """The device whose groups, both sides together, hold the largest variance."""
    totals = {}
    for item in items:
        name = device_of(item.record.name)
        totals[name] = totals.get(name, 0.0) + item.variance
    top = max(totals.values())
    leaders = [name for name, value in totals.items() if value == top]
    if len(leaders) > 1:
        raise SensitivityError(f"{' and '.join(leaders)} hold the same largest share")
    return leaders[0]


def report(log, draws, offset_sigma=None):
    measured = measured_sigma(draws)
    items = shares(log, measured)
    sigma = predicted_sigma(items)
    expected = predicted_sigma(shares(log, draw.expected_mv))
    total = sum(item.variance for item in items)
    lines = [f"corner {log.corner}: offset {log.baseline_mv:.2f} mV with no shift, shifts of "
             f"+-{log.shift_mv:g} mV", "",
             "| Group | Size, um | Fingers | Offset +, mV | Offset -, mV | Sensitivity | Finger sigma, mV "
             "| Sigma, mV | Share |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in items:
        record = item.record
        lines.append(f"| {record.name} | {record.polarity} {record.width:g}/{record.length:g} | {record.fingers} "
                     f"| {record.plus_mv:.3f} | {record.minus_mv:.3f} | {item.sensitivity:+.4f} "
                     f"| {item.finger_sigma_mv:.2f} | {math.sqrt(item.variance):.2f} "
                     f"| {100 * item.variance / total:.1f} % |")
    resolution = offset.CODE_V * 1000 / (2 * log.shift_mv)
    lines += ["", f"predicted sigma {sigma:.2f} mV, or {expected:.2f} mV from the kit's expression; "
              f"sensitivities resolve to {resolution:.4f}"]
    if offset_sigma:
        lines.append(f"offset bench sigma {offset_sigma:.2f} mV, predicted over measured {sigma / offset_sigma:.3f}")

    # the largest device resized to each candidate of its polarity, sensitivities held
    device = largest_device(items)
    resized = [item.record for item in items if device_of(item.record.name) == device]
    share = sum(item.variance for item in items if item.record in resized) / total
    lines += ["", f"largest share: {DEVICE_OF.get(device, device)} ({', '.join(r.name for r in resized)}), "
              f"{100 * share:.1f} % of the variance", "",
              f"| {DEVICE_OF.get(device, device)} finger, um | Finger sigma, mV | Predicted sigma, mV "
              "| Kit expression, mV | Predicted from it, mV |",
              "|---|---|---|---|---|"]
    for polarity, width, length in sorted(draw.CANDIDATES):
        if polarity != resized[0].polarity:
            continue
        moved = {record.name: (width, length) for record in resized}
        lines.append(f"| {width:g}/{length:g} | {measured(polarity, width, length):.2f} "
                     f"| {predicted_sigma(shares(log, measured, moved)):.2f} "
                     f"| {draw.expected_mv(polarity, width, length):.2f} "
                     f"| {predicted_sigma(shares(log, draw.expected_mv, moved)):.2f} |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        try:
            log = measure(os.environ)
        except (SensitivityError, offset.OffsetError, netlist.NetlistError, OSError) as error:
            print(f"wursense.sensitivity: {error}", file=sys.stderr)
            return 1
        print(f"offset_mv = {log.baseline_mv:.4f}")
        for record in log.records:
            print(f"sensitivity_{record.name} = {log.sensitivity(record):.5f}")
        cpu.record()
        return 0

    parser = argparse.ArgumentParser(prog="python3 -m wursense.sensitivity")
    parser.add_argument("mode", choices=["report"])
    parser.add_argument("log", type=Path)
    parser.add_argument("values", type=Path, help="values.csv of the draw bench")
    parser.add_argument("--offset-sigma", type=float, help="sigma of the offset bench at the same corner, mV")
    args = parser.parse_args(argv)
    try:
        print(report(parse_log(args.log.read_text()), draw.read_values(args.values.read_text()),
                     args.offset_sigma))
    except (SensitivityError, draw.DrawError, OSError) as error:
        print(f"wursense.sensitivity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
