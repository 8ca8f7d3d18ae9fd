#!/usr/bin/env python3
"""Generator of doc/datasheet.md and of its plots doc/img/datasheet_offset.png, datasheet_skew.png,
datasheet_read.png, datasheet_wake.png and datasheet_corners.png, from the runs that signoff and make leave.

    python3 scripts/datasheet.py [--macro DIR] [--core DIR] [--corners DIR] [--timing DIR]... [--parameters FILE]
"""

import argparse
import csv
import functools
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wursense import corners as sweep, liberty, model, schedule, setup_hold  # noqa: E402
from wursense.measure import probe  # noqa: E402
from wursense.waveform import WaveformError, read as read_waveforms  # noqa: E402

COMMAND = "make datasheet"
MACRO_CONFIG = "signoff/sram16x16.toml"
CORE_CONFIG = "signoff/core.toml"
CROSSINGS_CONFIG = "characterise/crossings.toml"
TIMING_CONFIG = "characterise/timing.toml"
DEFAULT_MACRO = ROOT / "build" / "signoff" / "sram16x16"
DEFAULT_CORE = ROOT / "build" / "signoff" / "core"
DEFAULT_CORNERS = ROOT / "build" / "make" / "corners"
DEFAULT_TIMING = ROOT / "build" / "make" / "timing"
DEFAULT_PARAMETERS = ROOT / "characterise" / "model_parameters.toml"
DOCUMENT = ROOT / "doc" / "datasheet.md"
IMAGES = ROOT / "doc" / "img"
CORE_PICTURES = ("column_pair.png", "column_pair_balanced.png")

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
LOG_LINE = re.compile(r"(\w+) = (\S+)")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
SAMPLES_WHERE = re.compile(r"(mean|sigma|sigma/mean|3sigma) of (\d+) samples")
EXTRACTED_MARK = re.compile(r"^\* (\S+), extracted by Magic$", re.MULTILINE)

# benches whose figures are no transistor simulation
OTHER_VIEWS = {"model": "model", "sequencer": "RTL", "seqflow": "stock flow", "area": "floorplan estimate"}
READ_CORNERS = ("tt", "ss_cold")
WAKE_CORNER = "tt"
OFFSET_CORNER = "tt"
RECORD_POINTS = ((0, "balanced_ratio", "balanced_offset_mv"), (1, "unit_ratio", "unit_offset_mv"))
SKEW_DEVICES = 3
# Conditions that the figures hold under, stated where a reader looks for them (the Access table, Input timing,
# Power-down and wake-up, Characterised figures and the offset plot).
PD_SETUP_NOTE = (f"The setup of PD only decides which edge samples it. The wake-up also needs the "
                 f"{schedule.PD_RELEASE_NS:g} ns rule under Power-down and wake-up.")
OFFSET_CONDITION = ("each decision starts from the amplifier's idle state, as the first read after a pause, on a "
                    "fixed VDDP. In back-to-back reads the tail starts lower and the amplifier trips less negative, "
                    "and these means and the aged figures are not for them.")
PIXELS = (600, 400)
PALETTE = 128
DPI = 100


class DatasheetError(Exception):
    pass


# runs

@dataclass
class Run:
    """A run folder and the words that name it in the document."""
    folder: Path
    label: str
    verdict: str = ""
    figures: dict = field(default_factory=dict)


def git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def name_run(folder, stamp, what="run"):
    """The commit of the work tree that holds the folder, unless the tree has moved on since the run,
    whose time is the stamp's (a file, or seconds)."""
    seconds = stamp if isinstance(stamp, (int, float)) else stamp.stat().st_mtime
    when = datetime.fromtimestamp(seconds, timezone.utc)
    commit = git(folder, "describe", "--always", "--dirty")
    committed = git(folder, "log", "-1", "--format=%ct")
    if commit and committed.isdigit() and int(committed) <= seconds:
        return f"the {what} of commit {commit} on {when:%Y-%m-%d}"
    return f"the {what} in {shown(folder)} of {when:%Y-%m-%d}"


def signoff_run(folder, what, config):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no {what} run folder {folder} (signoff run {config} or make test leaves it)")
    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{folder} holds no report.json, so the {what} run did not finish")
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{report} is not readable: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures", {}), dict):
        raise DatasheetError(f"{report} is not signoff's report")
    return Run(folder, name_run(folder, report), data.get("verdict", ""), data.get("figures", {}))


# configuration

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float = None
    high: float = None
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def signoff_limits(self):
        """The Limit cell of signoff's table.md."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high))
                         if bar is not None) or "no limit"

    def limit_text(self):
        return limit_text(self)

    def meets(self, value):
        return meets(self, value)


@dataclass
class Goal:
    name: str
    value: str
    low: float = None
    high: float = None
    stretch: bool = False

    def limit_text(self):
        return limit_text(self)

    def meets(self, value):
        return meets(self, value)


def limit_text(item):
    if item.low is not None and item.high is not None:
        text = f"{item.low:g} to {item.high:g}"
    elif item.high is not None:
        text = f"at most {item.high:g}"
    elif item.low is not None:
        text = f"at least {item.low:g}"
    else:
        return "none"
    return text + " (stretch)" * item.stretch


def meets(item, value):
    return (item.low is None or value >= item.low) and (item.high is None or value <= item.high)


@dataclass
class Config:
    path: Path
    corners: dict
    rows: dict
    benches: dict
    goals: dict = field(default_factory=dict)


def read_config(root, relative):
    """Corners, rows, benches and goals of a configuration, each included file's ahead of its own."""
    config = Config(Path(root, relative), {}, {}, {}, {})
    seen = set()

    def load(path):
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from None
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(Path(root, name))
        for entry in settings.get("corner", []):
            config.corners[entry["name"]] = entry
        for entry in settings.get("bench", []):
            config.benches[entry["name"]] = entry
        for entry in settings.get("spec", []):
            if entry["name"] in config.rows:
                raise DatasheetError(f"{path}: row {entry['name']} is named twice")
            config.rows[entry["name"]] = Row(entry["name"], entry.get("figure", ""), entry.get("about") or entry["name"],
                                             entry.get("unit", ""), entry.get("min"), entry.get("max"),
                                             tuple(entry.get("corners", ())), bool(entry.get("stretch")))
        for entry in settings.get("goal", []):
            config.goals[entry["figure"]] = Goal(entry["figure"], entry.get("value", ""), entry.get("min"), entry.get("max"))

    load(config.path)
    return config


def read_table(path):
    """[(row text, limit, worst)] of a spec/table.md."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or sweep._cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not begin with signoff's table header")
    found = []
    for number, line in enumerate(lines[2:], 3):
        cells = sweep._cells(line) if line.startswith("|") else []
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        found.append((cells[0], cells[1], cells[2]))
    return found


def run_config(run, relative):
    """The configuration that the run was judged against: its own work tree's, or else the project's.

    The rows and limits of signoff's table.md must be exactly the configuration's, so a limit in the
    datasheet is always the one that the run was held to.
    """
    table = read_table(run.folder / "spec" / "table.md")
    wanted = Counter((text, limit) for text, limit, _ in table)
    roots = [parent for parent in run.folder.resolve().parents if (parent / relative).is_file()][:1] + [ROOT]
    tried = []
    for root in dict.fromkeys(roots):
        config = read_config(root, relative)
        if Counter((row.about, row.signoff_limits()) for row in config.rows.values()) == wanted:
            return config, table
        tried.append(str(Path(root, relative)))
    raise DatasheetError(f"the rows and limits of {run.folder / 'spec' / 'table.md'} are not those of "
                         f"{' or '.join(tried)}, so the run was made with another configuration")


# values

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split(",")[0].strip()

    @property
    def samples(self):
        match = SAMPLES_WHERE.search(self.where)
        return (match.group(1), int(match.group(2))) if match else None


def read_values(path):
    """{row: [Value]} of a spec/values.csv, in its order."""
    found = {}
    try:
        for number, line, value in sweep.value_lines(path):
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: {line[2]!r} is not a finite number")
            if line[4] not in ("schematic", "configured", "layout"):
                raise DatasheetError(f"{path}, line {number}: unknown netlist {line[4]!r}")
            found.setdefault(line[0], []).append(Value(line[0], line[1], value, line[3], line[4]))
    except sweep.CornersError as error:
        raise DatasheetError(str(error)) from None
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path} is not a readable CSV file: {error}") from None
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


@functools.cache
def extracted_cells(folder):
    """Cells that a run folder's cells.spice holds as Magic's extraction."""
    path = Path(folder) / "cells.spice"
    try:
        return set(EXTRACTED_MARK.findall(path.read_text(errors="replace")))
    except OSError:
        raise DatasheetError(f"no {path}, so the view of its figures is unknown") from None


def bench_folder(run, bench, corner):
    spec = run.folder / "spec" / bench
    folders = sorted(path for path in spec.glob(f"{corner}*")
                     if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_sample_")))
    if not folders:
        raise DatasheetError(f"no run folder of bench {bench} at {corner} under {spec}")
    return folders[0]


def view(run, config, value):
    """model, extracted or schematic, or what else made a figure.

    signoff's netlist column says schematic wherever a bench holds any cell without a layout, so
    a macro bench whose column pairs were extracted is told apart by its own cells.spice.
    """
    row = config.rows[value.row]
    if row.bench in OTHER_VIEWS:
        return OTHER_VIEWS[row.bench]
    if row.bench not in config.benches:
        return "layout"
    if value.netlist in ("layout", "configured"):
        return "extracted"
    return "extracted" if extracted_cells(bench_folder(run, row.bench, value.corner)) else "schematic"


@dataclass
class Line:
    """One line of a rows table: a row, or rows that differ only in their corner (name_CORNER)."""
    name: str
    about: str
    unit: str
    limit: str
    views: list = field(default_factory=list)
    cells: dict = field(default_factory=dict)
    statistic: str = ""
    members: list = field(default_factory=list)


def ungroup(lines):
    """A name_CORNER line of one member goes back to that member's own name and words."""
    for line in lines:
        if len(line.members) == 1:
            line.name, line.about = line.members[0]
    return lines


def corner_lines(run, config, values):
    """The lines of the corner table, the figures with no corner, and the rows whose bench is not built.

    A row whose bench the configuration does not have yet is not built; any other row must have a
    value at every corner that it states.
    """
    names = list(config.corners)
    for name in values:
        if name not in config.rows:
            raise DatasheetError(f"row {name} of {run.folder}/spec/values.csv is not in {config.path}")
    not_built = [name for name, row in config.rows.items() if name not in values and row.bench not in config.benches]
    abouts = {config.rows[name].about for name in not_built}
    for text, _, worst in read_table(run.folder / "spec" / "table.md"):
        if not worst and text not in abouts:
            raise DatasheetError(f"row {text!r} has no figure in {run.folder}/spec/table.md; the run did not measure it")

    lines, others = {}, []
    for name, row in config.rows.items():
        found = values.get(name, [])
        if not found and name not in not_built:
            raise DatasheetError(f"row {name} has no value in {run.folder}/spec/values.csv")
        if found and all(value.corner not in names for value in found):
            for value in found:
                others.append((row, value, view(run, config, value)))
            continue
        wanted = row.corners or tuple(names)
        at = {}
        for value in found:
            if value.corner not in wanted:
                raise DatasheetError(f"row {name} has a value at {value.where!r}, where the configuration states none")
            if value.corner in at:
                raise DatasheetError(f"row {name} has more than one value at {value.corner}")
            at[value.corner] = value
        missing = [corner for corner in wanted if corner not in at]
        if found and missing:
            raise DatasheetError(f"row {name} has no value at {', '.join(missing)} in {run.folder}/spec/values.csv")

        key, about = name, row.about
        if len(wanted) == 1 and name.endswith(f"_{wanted[0]}"):
            key = name[:-len(wanted[0])] + "CORNER"
            about = row.about.replace(f", {wanted[0]}", "")
        line = lines.get(key)
        if line and (line.about != about or line.limit != row.limit_text() or line.unit != row.unit
                     or set(line.cells) & set(wanted)):
            key, about, line = name, row.about, None
        if line is None:
            line = lines[key] = Line(key, about, row.unit, row.limit_text())
        line.members.append((name, row.about))
        if not found:
            line.cells.update(dict.fromkeys(wanted, "not built"))
            line.views.append(OTHER_VIEWS.get(row.bench, "not built"))
        for corner, value in at.items():
            text = f"{value.value:.4g}"
            line.cells[corner] = text if row.meets(value.value) else f"{text} (missed)"
            line.views.append(view(run, config, value))
            if value.samples:
                line.statistic = f"{value.samples[0]} of {value.samples[1]} samples"
    return ungroup(list(lines.values())), others, not_built


def rows_table(lines, corners):
    out = ["| Row | About | Unit | Limit | View | " + " | ".join(corners) + " |",
           "|---" * (5 + len(corners)) + "|"]
    for line in lines:
        about = line.about + (f" ({line.statistic})" if line.statistic else "")
        views = ", ".join(dict.fromkeys(line.views))
        cells = [line.cells.get(corner, "n/a") for corner in corners]
        out.append(f"| {line.name} | {about} | {line.unit or '-'} | {line.limit} | {views} | " + " | ".join(cells) + " |")
    return out


def goal_lines(run, config, not_built):
    """Lines of the goals at a corner (name_CORNER), and the goals with no corner, from report.json."""
    names = list(config.corners)
    built = {}
    for name, goal in config.goals.items():
        uses = re.findall(r"spec\.(\w+)", goal.value) + [other for other in config.goals if re.search(rf"\b{other}\b", goal.value)]
        built[name] = not any(use in not_built or built.get(use) is False for use in uses)

    lines, others = {}, []
    for name, goal in config.goals.items():
        value = run.figures.get(name)
        if value is None and built[name]:
            raise DatasheetError(f"goal {name} has no figure in {run.folder}/report.json")
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise DatasheetError(f"goal {name} in {run.folder}/report.json is not a number: {value!r}")
        text = "not built" if value is None else f"{value:.4g}" + ("" if goal.meets(value) else " (missed)")
        corner = next((corner for corner in names if f"_{corner}_" in f"{name}_"), None)
        if corner is None:
            others.append((name, goal.value, goal.limit_text(), text))
            continue
        key = f"{name}_".replace(f"_{corner}_", "_CORNER_", 1)[:-1]
        about = re.sub(rf"_{corner}(?=_|\b)", "_CORNER", goal.value)
        line = lines.get(key)
        if line and (line.about != about or line.limit != goal.limit_text() or corner in line.cells):
            key, about, line = name, goal.value, None
        if line is None:
            line = lines[key] = Line(key, about, "", goal.limit_text())
        line.members.append((name, goal.value))
        line.cells[corner] = text
    return ungroup(list(lines.values())), others


def goals_table(lines, others, corners):
    out = ["| Goal | Definition | Limit | " + " | ".join(corners) + " |", "|---" * (3 + len(corners)) + "|"]
    for line in lines:
        out.append(f"| {line.name} | {line.about} | {line.limit} | " + " | ".join(line.cells.get(corner, "n/a") for corner in corners) + " |")
    if others:
        out += ["", "| Goal | Definition | Limit | Value |", "|---" * 4 + "|"]
        out += [f"| {name} | {value} | {limit} | {text} |" for name, value, limit, text in others]
    return out


def others_table(others):
    out = ["| Row | About | Where | Value | Unit | Limit | View |", "|---" * 7 + "|"]
    for row, value, seen in others:
        text = f"{value.value:.5g}" + ("" if row.meets(value.value) else " (missed)")
        out.append(f"| {row.name} | {row.about} | {value.where} | {text} | {row.unit or '-'} | {row.limit_text()} | {seen} |")
    return out


def single(values, name, corner):
    found = [value for value in values.get(name, []) if value.corner == corner]
    if len(found) != 1:
        raise DatasheetError(f"values.csv holds {len(found)} values of {name} at {corner}, not one")
    return found[0]


# sample logs

def finite(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_log(path):
    """{name: number} of a command.log of 'name = number' lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LOG_LINE.fullmatch(line.strip())
        value = finite(match.group(2)) if match else None
        if value is None:
            raise DatasheetError(f"{path}, line {number}: not a 'name = number' line: {line!r}")
        found[match.group(1)] = value
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


def sample_values(run, bench, corner, figure):
    """The figure of every sample folder of a bench at a corner, in sample order."""
    spec = run.folder / "spec" / bench
    folders = {}
    for path in spec.glob(f"{corner}_sample_*"):
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if match and match.group(1) == corner and path.is_dir():
            folders[int(match.group(2))] = path
    if not folders:
        raise DatasheetError(f"no sample folder of bench {bench} at {corner} under {spec}")
    found = []
    for index in sorted(folders):
        log = read_log(folders[index] / "command.log")
        if figure not in log:
            raise DatasheetError(f"{folders[index] / 'command.log'} has no {figure}")
        found.append(log[figure])
    return found


def checked_samples(run, values, bench, corner, figure, row):
    """Samples whose count and mean agree with the run's own row, so that no stale folder slips in."""
    found = sample_values(run, bench, corner, figure)
    value = single(values, row, corner)
    if value.samples is None or value.samples[0] != "mean":
        raise DatasheetError(f"row {row} of values.csv is not a mean of samples ({value.where!r})")
    if value.samples[1] != len(found):
        raise DatasheetError(f"{run.folder}/spec/{bench} holds {len(found)} samples at {corner} "
                             f"where row {row} counts {value.samples[1]}")
    if abs(mean(found) - value.value) > 1e-3:
        raise DatasheetError(f"the samples of {bench} at {corner} average {mean(found):.4f}, and row {row} says {value.value:.4f}")
    return found, value


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    middle = mean(values)
    return math.sqrt(sum((value - middle) ** 2 for value in values) / (len(values) - 1))


# waveforms

def waveforms(run, bench, corner, names):
    path = run.folder / "spec" / bench / corner / "waveforms.dat"
    try:
        wave = read_waveforms(path)
        traces = {name: wave.trace(probe(name)) for name in names}
    except WaveformError as error:
        raise DatasheetError(f"{bench} at {corner}: {error}") from None
    return path, wave, traces


def read_window(run, corner, vdd):
    """Time in ns after CLK of the first read of the pattern bench, and its traces."""
    pattern = schedule.pattern()
    edge = pattern.reads()[0].edge
    names = ["clk", "sae", "saiso", "bl0", "blb0", "saout0", "saoutb0"]
    path, wave, traces = waveforms(run, "pattern", corner, names)
    nominal = pattern.edges[edge] * 1e-9
    clock = wave.crossing(probe("clk"), vdd / 2, True, nominal - 1e-9, nominal + 1e-9)
    if clock is None:
        raise DatasheetError(f"{path}: no rising CLK at the read at {pattern.edges[edge]:g} ns")
    chosen = [index for index, time in enumerate(wave.time) if -0.3e-9 <= time - clock <= 3.2e-9]
    if len(chosen) < 10:
        raise DatasheetError(f"{path}: too few points around the read at {pattern.edges[edge]:g} ns")
    time = [(wave.time[index] - clock) * 1e9 for index in chosen]
    data = pattern.access_at(edge).data
    return time, {name: [traces[name][index] for index in chosen] for name in names}, data & 1


def wake_window(run, corner):
    """Time in ns and the traces of the powerdown bench from before PD falls to the first read."""
    powerdown = schedule.powerdown()
    names = ["clk", "pd", "vddp", "ready", "bl0", "blb0"]
    path, wave, traces = waveforms(run, "powerdown", corner, names)
    first_read = min(access.edge for access in powerdown.reads())
    start, stop = powerdown.pd_release_ns - 6.0, powerdown.edges[first_read] + 2.0
    chosen = [index for index, time in enumerate(wave.time) if start <= time * 1e9 <= stop]
    if len(chosen) < 10:
        raise DatasheetError(f"{path}: too few points from {start:g} to {stop:g} ns")
    return [wave.time[index] * 1e9 for index in chosen], {name: [traces[name][index] for index in chosen] for name in names}


# model parameters

@dataclass
class SkewPoints:
    """The model's mean offset against skew ratio at one corner, and the transistors' n = 0, 1, 3."""
    corner: str
    veff: float
    points: list


def number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is missing or not a number")
    return float(value)


def read_skew_points(path):
    """[SkewPoints] of a parameter file, and the words that name where it came from.

    Only the keys that the plot needs are read, so that the model may grow its own keys freely.
    """
    path = Path(path)
    try:
        text = path.read_text()
        corners = tomllib.loads(text).get("corner")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not a readable parameter file: {error}") from None
    if not isinstance(corners, dict) or not corners:
        raise DatasheetError(f"{path} has no [corner.NAME] tables")
    found = []
    for name, table in corners.items():
        record = table.get("record") if isinstance(table, dict) else None
        if not isinstance(record, dict):
            raise DatasheetError(f"{path}: corner {name} has no [corner.{name}.record] table")
        where = f"{path}, corner {name}"
        points = [(count, number(record, ratio, f"{where}.record"), number(record, offset, f"{where}.record"))
                  for count, ratio, offset in RECORD_POINTS]
        fingers = table.get("fingers", {})
        skew = int(number(fingers, "skew_saout", f"{where}.fingers")) if "skew_saout" in fingers else SKEW_DEVICES
        points.append((skew, number(table, "skew_ratio", where), number(record, "transistor_offset_mv", f"{where}.record")))
        found.append(SkewPoints(name, number(table, "veff", where), points))
    # make model-parameters names itself and the commit in the file's head, and runs the extracted column pairs
    made = re.search(r"^# Generated by make model-parameters\b", text, re.MULTILINE)
    commit = re.search(r"^#.*\bat commit ([^\s,]+)", text, re.MULTILINE)
    when = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    if made and commit:
        label = (f"the model bench at commit {commit.group(1)}, which `make model-parameters` ran on the extracted "
                 f"column pairs and recorded in {shown(path)}")
    else:
        label = f"{shown(path)} of {when:%Y-%m-%d}, which does not record the netlist that its bench ran"
    return found, label


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed; python3 -m pip install -r requirements.txt") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def figure(columns=1):
    plt = pyplot()
    return plt, *plt.subplots(1, columns, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI), dpi=DPI)


def png(plt, chart, laid_out=False):
    """The chart as a PNG of a palette, which keeps a waveform plot well under 60 kB."""
    from PIL import Image
    if not laid_out:
        chart.tight_layout()
    drawn = io.BytesIO()
    chart.savefig(drawn, format="png", dpi=DPI)
    plt.close(chart)
    image = Image.open(drawn).convert("RGB").quantize(colors=PALETTE)
    small = io.BytesIO()
    image.save(small, format="png", optimize=True)
    return small.getvalue()


def offset_plot(zero, aged):
    """Histograms of {amplifier: offsets} at time zero and aged."""
    plt, chart, axes = figure(2)
    everything = [value for group in (zero, aged) for values in group.values() for value in values]
    low, high = math.floor(min(everything)) - 1, math.ceil(max(everything)) + 1
    bins = [low + step for step in range(0, high - low + 1)]
    for side, (title, group) in zip(axes, (("time zero", zero), ("aged by 30 mV", aged))):
        for (name, values), colour in zip(group.items(), ("tab:blue", "tab:orange")):
            side.hist(values, bins=bins, color=colour, alpha=0.7, label=f"{name} ({len(values)})")
        side.set_title(title)
        side.set_xlabel("offset, mV")
        side.legend()
    axes[0].set_ylabel("samples")
    return png(plt, chart)


def skew_plot(curves):
    plt, chart, side = figure()
    largest = max(ratio for curve in curves for _, ratio, _ in curve.points)
    grid = [largest * 1.3 * step / 100 for step in range(101)]
    for curve, colour in zip(curves, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        side.plot(grid, [model.built_in_mv(ratio, curve.veff) for ratio in grid], color=colour, lw=1,
                  label=f"{curve.corner}, model")
        side.plot([ratio for _, ratio, _ in curve.points], [offset for _, _, offset in curve.points], "o",
                  color=colour, ms=4)
    for count, ratio, offset in curves[0].points:
        side.annotate(f"n = {count}", (ratio, offset), textcoords="offset points", xytext=(4, 4))
    side.set_xlabel("skew ratio")
    side.set_ylabel("mean offset, mV")
    side.legend(title="lines: model, points: transistors")
    return png(plt, chart)


def read_plot(reads):
    """Bitlines, latch nodes and SAE of a read at each corner of {corner: (time, traces, bit)}."""
    plt, chart, axes = figure(len(reads))
    for side, (corner, (time, traces, bit)) in zip(axes, reads.items()):
        for name, style in (("bl0", "tab:blue"), ("blb0", "tab:cyan"), ("saout0", "tab:red"),
                            ("saoutb0", "tab:orange"), ("sae", "black"), ("saiso", "grey")):
            side.plot(time, traces[name], color=style, lw=1, label=name.upper())
        side.set_title(f"{corner}, column 0 reads {bit}")
        side.set_xlabel("time after CLK, ns")
    axes[0].set_ylabel("V")
    chart.legend(*axes[0].get_legend_handles_labels(), loc="upper center", ncol=6, frameon=False)
    chart.tight_layout(rect=(0, 0, 1, 0.93))
    return png(plt, chart, laid_out=True)


def wake_plot(time, traces):
    plt, chart, side = figure()
    side.plot(time, traces["clk"], color="lightgrey", lw=1, label="CLK")
    for name, style in (("pd", "black"), ("vddp", "tab:green"), ("ready", "tab:red"),
                        ("bl0", "tab:blue"), ("blb0", "tab:cyan")):
        side.plot(time, traces[name], color=style, lw=1.2, label=name.upper())
    side.set_xlabel("time in the powerdown bench, ns")
    side.set_ylabel("V")
    side.legend(loc="center left")
    return png(plt, chart)


def corners_plot(points, limits):
    """Access time and power-down current at each corner of [(corner, crossing, access, current)]."""
    plt, chart, axes = figure(2)
    positions = range(len(points))
    for side, index, title, limit in ((axes[0], 2, "access time, ns", limits[0]),
                                      (axes[1], 3, "power-down current, uA", limits[1])):
        for crossing, marker, colour, label in ((False, "o", "tab:blue", "corner"), (True, "^", "tab:orange", "crossing")):
            chosen = [(position, point[index]) for position, point in zip(positions, points) if point[1] == crossing]
            if chosen:
                side.plot(*zip(*chosen), marker, color=colour, label=label)
        side.axhline(limit, color="tab:red", lw=1, ls="--", label=f"limit {limit:g}")
        side.set_title(title)
        side.set_xticks(list(positions), [point[0] for point in points], rotation=60, ha="right")
        side.set_ylim(0, limit * 1.15)
        side.legend(loc="upper left")
    return png(plt, chart)


# crossings

def crossing_points(folder, locked):
    """(corner, access time, power-down current) of every corner of a make corners run beyond the locked ones."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no corners run folder {folder}")
    order = list(read_config(ROOT, CROSSINGS_CONFIG).corners)
    found = sorted((path.name for path in folder.iterdir() if (path / "pattern").is_dir() or (path / "pattern.status").is_file()),
                   key=lambda name: (order.index(name) if name in order else len(order), name))
    if not found:
        raise DatasheetError(f"{folder} holds no CORNER/pattern run of make corners")
    points, views = [], set()
    for corner in found:
        if corner in locked:
            continue
        figures = []
        for bench, row in (("pattern", "access_time"), ("powerdown", "powerdown_current")):
            run = sweep.Run.load(folder, corner, bench)
            if run.failure:
                raise DatasheetError(f"corners run, {corner}: {run.failure}")
            here = [value for where, value, _ in run.values.get(row, []) if where.split(",")[0] == corner]
            if len(here) != 1:
                raise DatasheetError(f"corners run, {corner}: {run.folder}/spec/values.csv holds {len(here)} values of {row}")
            figures.append(here[0])
            cells = extracted_cells(run.folder / "spec" / bench / corner)
            views.add("extracted" if cells else "schematic")
        points.append((corner, *figures))
    if not points:
        raise DatasheetError(f"{folder} holds no corner beyond {', '.join(locked)}")
    stamp = max(path.stat().st_mtime for path in folder.rglob("values.csv"))
    return points, name_run(folder, stamp, "make corners run"), ", ".join(sorted(views))


CLOCK_TO_Q = re.compile(r"^clock_to_q_ns = (\S+)$", re.MULTILINE)


def simulated_clock_to_q(folder, corner):
    """The flop bench's clock-to-Q at a corner of a make timing run, in ns."""
    path = Path(folder) / "flop" / corner / "spec" / "flop" / corner / "run.log"
    try:
        found = CLOCK_TO_Q.findall(path.read_text())
    except OSError as error:
        raise DatasheetError(f"timing run, {corner}: cannot read the flop bench's {path}: {error.strerror}") from None
    value = finite(found[0]) if len(found) == 1 else None
    if value is None or value <= 0:
        raise DatasheetError(f"timing run, {corner}: {path} holds no single positive clock_to_q_ns")
    return value


@dataclass
class Timing:
    """The setup and hold table of a make timing run, and each corner's largest hold beside the
    clock-to-Q of the kit's flop, simulated on the same cell netlists and from its Liberty."""
    label: str
    lines: list
    columns: list

    def worst(self, kind):
        """The largest setup or hold of any input, its input and its corner."""
        return max((figures[f"{name.lower()}_{kind}_ns"], name, corner)
                   for corner, figures, _, _ in self.columns for name in setup_hold.INPUTS)


def timing_run(folders, locked):
    """The table of one or more make timing runs, each corner from exactly one of them. Runs of
    several commits are named with the corners that each gave."""
    folders = [Path(folder) for folder in (folders if isinstance(folders, (list, tuple)) else [folders])]
    found, owner = [], {}
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"no timing run folder {folder}")
        logs = [log.parent for log in folder.glob(f"*/spec/timing/*/{setup_hold.STEP_LOG}")]
        if not logs:
            raise DatasheetError(f"{folder} holds no CORNER/spec/timing/CORNER/{setup_hold.STEP_LOG} of make timing")
        for path in logs:
            if path.name in owner:
                raise DatasheetError(f"timing run: {path.name} is in both {owner[path.name]} and {folder}")
            owner[path.name] = folder
        found += logs
    found.sort(key=lambda path: (locked.index(path.name) if path.name in locked else len(locked), path.name))
    runs, failures = setup_hold.corner_runs(found)
    if failures:
        raise DatasheetError("timing run: " + "; ".join(failures))
    columns = []
    for corner, figures in runs:
        try:
            printed = liberty.flop_clock_to_q(corner) if corner in liberty.CORNER_LIBERTY else None
        except liberty.LibertyError as error:
            raise DatasheetError(f"timing run, {corner}: {error}") from None
        columns.append((corner, figures, simulated_clock_to_q(owner[corner], corner), printed))
    lines = setup_hold.table_lines(runs, cpu=False)
    labels = []
    for folder in folders:
        mine = [path for path in found if owner[path.name] == folder]
        stamp = max((path / setup_hold.STEP_LOG).stat().st_mtime for path in mine)
        label = name_run(folder, stamp, "make timing run")
        labels.append(label if len(folders) == 1 else f"{label} ({', '.join(path.name for path in mine)})")
    return Timing(" and ".join(labels), lines, columns)


def margin_lines(timing):
    out = ["| Corner | Largest hold, ns | Flop clock-to-Q, ns | Margin, ns | Liberty clock-to-Q, ns |",
           "|---" * 5 + "|"]
    for corner, figures, flop, printed in timing.columns:
        hold = figures["hold_largest_ns"]
        library = f"{printed[0]:.3f} ({printed[1]})" if printed else "no Liberty taken"
        out.append(f"| {corner} | {hold:.3f} | {flop:.3f} | {flop - hold:.3f} | {library} |")
    return out


# document

def corner_table(config):
    out = ["| Corner | Process | Supply | Temperature | Passives |", "|---" * 5 + "|"]
    for name, entry in config.corners.items():
        res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
        passives = f"{res} res and cap" if res == cap != "typical" else "typical" if res == cap else f"{res} res, {cap} cap"
        out.append(f"| {name} | {entry['process']} | {entry['vdd']:.2f} V | {entry['temp']} C | {passives} |")
    return out


PORTS = [
    ("CLK", "input", "Clock. A rising edge starts the access that EN, WE, A and D set up, and the sequencer samples PD on it."),
    ("EN", "input", "Access enable, latched at the rising edge of CLK."),
    ("WE", "input", "Write enable. With WE high the access writes D into word A, with WE low it reads word A onto Q."),
    ("A[3:0]", "input", "Word address (A0 to A3)."),
    ("D[15:0]", "input", "Write data (D0 to D15)."),
    ("Q[15:0]", "output", "Read data (Q0 to Q15), on VDD. It holds the last word read through writes and idle cycles."),
    ("PD", "input", "Power-down request, sampled at the rising edge of CLK."),
    ("WAKE[1:0]", "input", "Wake-up delay code (WAKE0, WAKE1), in clock periods, as the section on power-down gives it."),
    ("RST_N", "input", "Asynchronous reset of the sequencer, active low."),
    ("READY", "output", "High while the macro accepts accesses."),
    ("VDD", "supply", "Supply, 1.62 to 1.98 V. The array, the output latches and the sequencer are always on it."),
    ("VSS", "supply", "Ground."),
]


def macro_ports():
    """The pin order of the macro's subcircuit."""
    text = (ROOT / "cells" / "sram16x16.spice").read_text()
    match = re.search(r"^\.subckt sram16x16 (.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("cells/sram16x16.spice has no subcircuit sram16x16")
    return match.group(1).replace("+", " ").split()


def worst(values, row, corners, pick=max):
    found = [(single(values, row, corner).value, corner) for corner in corners]
    return pick(found)


@dataclass
class Inputs:
    macro: Run
    core: Run
    macro_config: Config
    core_config: Config
    values: dict
    core_values: dict
    lines: list
    others: list
    core_lines: list
    core_others: list
    not_built: list
    goals: list
    goal_others: list
    zero: dict
    aged: dict
    offset_views: dict
    reads: dict
    wake: tuple
    corners: list
    corners_label: str
    corners_view: str
    skew: list
    skew_label: str
    parameters: Path
    timing: Timing = None


def gather(macro_folder, core_folder, corners_folder, corners_given, parameters, timing_folder=DEFAULT_TIMING,
           timing_given=False):
    macro = signoff_run(macro_folder, "MACRO", MACRO_CONFIG)
    core = signoff_run(core_folder, "CORE", CORE_CONFIG)
    values = read_values(macro.folder / "spec" / "values.csv")
    core_values = read_values(core.folder / "spec" / "values.csv")
    macro_config, _ = run_config(macro, MACRO_CONFIG)
    core_config, _ = run_config(core, CORE_CONFIG)
    lines, others, not_built = corner_lines(macro, macro_config, values)
    core_lines, core_others, core_not_built = corner_lines(core, core_config, core_values)
    if core_not_built:
        raise DatasheetError(f"the core run has rows whose bench is not built: {', '.join(core_not_built)}")

    # offset samples
    skewed, skewed_mean = checked_samples(macro, values, "offset", OFFSET_CORNER, "offset_mv", f"offset_mean_{OFFSET_CORNER}")
    balanced, balanced_mean = checked_samples(macro, values, "balanced", OFFSET_CORNER, "offset_mv", f"balanced_mean_{OFFSET_CORNER}")
    aged_skewed, aged_mean = checked_samples(macro, values, "aged", OFFSET_CORNER, "skewed_mv", "aged_skew_mean")
    aged_balanced, _ = checked_samples(macro, values, "aged", OFFSET_CORNER, "balanced_mv", "aged_balanced_mean")
    offset_views = {name: view(macro, macro_config, value) for name, value in
                    (("skewed", skewed_mean), ("balanced", balanced_mean), ("aged", aged_mean))}

    # waveforms
    reads = {corner: read_window(macro, corner, float(macro_config.corners[corner]["vdd"])) for corner in READ_CORNERS}
    wake = wake_window(macro, WAKE_CORNER)

    # corners
    locked = list(macro_config.corners)
    points = [(corner, False, single(values, "access_time", corner).value,
               single(values, "powerdown_current", corner).value) for corner in locked]
    corners_label = corners_view = ""
    if corners_given or Path(corners_folder).is_dir():
        crossings, corners_label, corners_view = crossing_points(corners_folder, locked)
        points += [(corner, True, access, current) for corner, access, current in crossings]

    skew, skew_label = [], ""
    if Path(parameters).is_file():
        skew, skew_label = read_skew_points(parameters)
        skew.sort(key=lambda curve: locked.index(curve.corner) if curve.corner in locked else len(locked))
    goals, goal_others = goal_lines(macro, macro_config, not_built)
    timing = None
    if timing_given or Path(timing_folder).is_dir():
        timing = timing_run(timing_folder if timing_given else [timing_folder], locked)
    return Inputs(macro=macro, core=core, macro_config=macro_config, core_config=core_config, values=values,
                  core_values=core_values, lines=lines, others=others, core_lines=core_lines, core_others=core_others,
                  not_built=not_built, goals=goals, goal_others=goal_others,
                  zero={"skewed": skewed, "balanced": balanced}, aged={"skewed": aged_skewed, "balanced": aged_balanced},
                  offset_views=offset_views, reads=reads, wake=wake, corners=points, corners_label=corners_label, corners_view=corners_view,
                  skew=skew, skew_label=skew_label, parameters=Path(parameters), timing=timing)


def images(inputs):
    limits = (inputs.macro_config.rows["access_time"].high, inputs.macro_config.rows["powerdown_current"].high)
    made = {
        "datasheet_offset.png": offset_plot(inputs.zero, inputs.aged),
        "datasheet_read.png": read_plot(inputs.reads),
        "datasheet_wake.png": wake_plot(*inputs.wake),
        "datasheet_corners.png": corners_plot(inputs.corners, limits),
    }
    if inputs.skew:
        made["datasheet_skew.png"] = skew_plot(inputs.skew)
    return made


def document(inputs):
    values, config = inputs.values, inputs.macro_config
    locked = list(config.corners)
    period = schedule.PERIOD_NS
    delay = schedule.INPUT_DELAY_NS
    access, access_corner = worst(values, "access_time", locked)
    typical_access = single(values, "access_time", "tt").value
    wake_ns, wake_corner = worst(values, "wake_time", locked)
    current, current_corner = worst(values, "powerdown_current", locked)
    power = single(values, "read_power", "tt").value
    ports = macro_ports()
    macro_run, core_run = inputs.macro.label, inputs.core.label
    views = ", ".join(dict.fromkeys(inputs.offset_views.values()))

    out = [f"<!-- Generated by {COMMAND} (python3 scripts/datasheet.py) from the runs named below. Do not edit; run it again. -->",
           "",
           "# sram16x16: 16-word by 16-bit SRAM macro for sky130A",
           "",
           f"sram16x16 is a 16-word by 16-bit 6T SRAM hard macro on the sky130A PDK. It runs at "
           f"{1000 / period:g} MHz from one supply of 1.62 to 1.98 V over -40 to 125 C. Every column has a "
           "latch-type sense amplifier that is skewed at design time, so its built-in offset is negative and the "
           "aging of a read-1-heavy workload pulls it toward zero. In power-down a pfet header removes the supply "
           "of the periphery while the array keeps its data on VDD, and an always-on sequencer brings the "
           "periphery back and raises READY.",
           "",
           "## Ports",
           "",
           f"The subcircuit is `sram16x16` in cells/sram16x16.spice, with its {len(ports)} pins in this order: "
           f"{' '.join(ports)}.",
           "",
           "| Port | Direction | Description |",
           "|---|---|---|"]
    out += [f"| {name} | {direction} | {text} |" for name, direction, text in PORTS]
    out += ["",
            "## Access",
            "",
            "An access is set up on EN, WE, A and D and starts at the rising edge of CLK, which closes the input "
            "latches (they are transparent while CLK is low). With EN high and WE high the word D is written into "
            "word A. With EN high and WE low word A is read, and Q carries it once the access time has passed "
            "after the edge. Q then holds that word through writes and idle cycles until the next read. With EN "
            "low nothing happens.",
            "",
            "| Parameter | Value |",
            "|---|---|",
            f"| Clock period | {period:g} ns ({1000 / period:g} MHz) |",
            f"| Access time, CLK to Q | {typical_access:.4g} ns at tt, {access:.4g} ns at {access_corner} (limit "
            f"{config.rows['access_time'].high:g} ns) |",
            f"| Read power at {1000 / period:g} MHz | {power:.4g} mW at tt |"]
    timing = inputs.timing
    if timing:
        setup, setup_input, setup_corner = timing.worst("setup")
        hold, hold_input, hold_corner = timing.worst("hold")
        out += [f"| Setup of EN, WE, A, D and PD before CLK | {setup:.3f} ns at worst ({setup_input}, {setup_corner}) |",
                f"| Hold of EN, WE, A, D and PD after CLK | {hold:.3f} ns at worst ({hold_input}, {hold_corner}) |",
                "",
                "The setup and hold are measured on the whole macro and given per input and corner under Input "
                "timing below. " + PD_SETUP_NOTE]
    else:
        out += [f"| Setup of EN, WE, A, D and PD before CLK | {period - delay:g} ns, as the benches apply it |",
                f"| Hold of EN, WE, A, D and PD after CLK | {delay:g} ns, as the benches apply it |",
                "",
                f"The pattern and powerdown benches change the inputs {delay:g} ns after a rising edge of CLK, so "
                f"they are stable for {period - delay:g} ns before the next one. No make timing run was given, so "
                f"holds shorter than {delay:g} ns and setups shorter than {period - delay:g} ns are not "
                "characterised here, and a design that uses the macro must meet both figures. " + PD_SETUP_NOTE]
    out += [""]
    if timing:
        short = [corner for corner, figures, flop, _ in timing.columns if flop <= figures["hold_largest_ns"]]
        out += ["## Input timing",
                "",
                "Every input but PD passes a delay gate (sky130_fd_sc_hd__dlygate4sd3_1) on its way to its "
                "latch. The latches close a clock gate and a clock buffer after CLK, and the delay keeps an "
                "input that changes right after the edge out of the latch until then.",
                "",
                f"Setup and hold of each input from {timing.label} (`make timing`, the whole macro with its "
                "extracted column pairs). Each search moves the change of one input against one edge of CLK in "
                f"steps of {setup_hold.RESOLUTION_NS * 1000:g} ps, in writes, reads, idle cycles and the power-down "
                "entry and exit, until a word is written or read wrong, an idle cycle changes Q, or READY moves "
                "at the wrong edge. The setup searches of the address move all four bits at once, from the "
                "address's complement, so that the decoder can pass through any other word. Every address "
                f"search also fails where another wordline rises above {setup_hold.WORDLINE_LIMIT_V:g} V, and all "
                "16 words are read back after the address setup write. Setup and hold are taken at the pins at "
                "half VDD. A setup is how long before the edge the new value must arrive, so a negative setup "
                "means that it may still arrive that long after the edge. A hold is how long after the edge the "
                "old value must stay. Each figure is the worst of the input's searches (D has a search of each "
                "bit, eight of setup and eight of hold). The two read access rows come from a last run with "
                "every search at its setup or hold: the read whose address arrives at its setup, against a read "
                "of the same word and the same previous Q whose inputs arrived 5 ns ahead.",
                ""]
        extra = [corner for corner, _, _, _ in timing.columns if corner not in locked]
        if extra:
            corners = read_config(ROOT, TIMING_CONFIG).corners
            unknown = [corner for corner in extra if corner not in corners]
            if unknown:
                raise DatasheetError(f"the timing run's corner {unknown[0]} is not in {TIMING_CONFIG}")
            named = [f"{corner} ({corners[corner]['process']}, {corners[corner]['vdd']:g} V, "
                     f"{corners[corner]['temp']:g} C)" for corner in extra]
            out += [f"Besides the locked corners the run takes {' and '.join(named)}, where the kit's cells are "
                    "fastest against a register's clock-to-Q and where its delay cells are slowest against its "
                    "clock buffers.",
                    ""]
        out += timing.lines
        out += ["",
                PD_SETUP_NOTE,
                "",
                "A register that drives an input from the same clock changes it one clock-to-Q after the edge. "
                "The input's hold is met where that clock-to-Q plus the wire's delay, less any lag of the "
                "macro's CLK behind the register's clock, exceeds the hold. The table sets the largest hold "
                f"against the clock-to-Q of the kit's {liberty.FLOP}, simulated in the same run on the same "
                "cell netlists as the macro's, clocked through the benches' clock buffer and loaded by one "
                "input latch (the flop bench). The kit's cell netlists carry no wiring, so both the hold and "
                "the simulated clock-to-Q are shorter than the Liberty's, and the margin is taken on the "
                "simulated figures alone. The Liberty's smallest clock-to-Q, at the sharpest clock and the "
                "lightest load of its tables, is given beside them.",
                ""]
        out += margin_lines(timing)
        out += [""]
        if short:
            where = ("At every corner of the run" if len(short) == len(timing.columns)
                     else "At " + (short[0] if len(short) == 1 else ", ".join(short[:-1]) + " and " + short[-1]))
            out += [f"{where} the hold is longer than the kit's fastest flop can guarantee, so a "
                    "register wired straight to the macro's inputs breaks it. The integration must add delay "
                    "(hold buffers) on those inputs until the margin is positive with the clock skew of the "
                    "layout.",
                    ""]
        else:
            out += ["The kit's fastest flop leaves a positive margin at every corner of the run, so a register "
                    "on the same clock can drive the inputs directly as long as the clock skew of the layout "
                    "stays inside that margin.", ""]
    out += [
            "## Power-down and wake-up",
            "",
            "PD is sampled at rising edges of CLK. The first edge that samples PD high still performs the access "
            "set up for it and drops READY. The next edge raises the wordline clamps, isolates the periphery and "
            "turns the header off. The array keeps its data on VDD. The isolation clears Q to 0, and Q stays 0 "
            "until the first read after READY. Accesses are ignored while READY is low.",
            "",
            "The header turns on again as soon as PD falls. READY rises at the (WAKE + 1)-th rising edge of CLK "
            "that samples PD low, and the first access is accepted at the edge after that. The same wake-up "
            "follows the release of RST_N.",
            "",
            "| WAKE[1:0] | Edges that sample PD low before READY |",
            "|---|---|"]
    out += [f"| {code} | {code + 1} |" for code in range(4)]
    out += ["",
            f"The powerdown bench runs WAKE = 0 and releases PD {schedule.PD_RELEASE_NS:g} ns after an edge, so "
            f"the periphery has about {period - schedule.PD_RELEASE_NS:g} ns to charge before READY. READY then "
            f"rises {wake_ns:.4g} ns after PD falls at worst ({wake_corner}), with the bitlines within "
            f"{config.rows['wake_bitlines'].high:g} mV of VDD and the first read correct at every corner. With "
            f"WAKE = 0, PD must fall at most {schedule.PD_RELEASE_NS:g} ns after a rising edge of CLK. A later "
            "release fails, because READY can rise at the next edge before the bitlines are precharged. Each step "
            "of WAKE adds one clock period, and the codes 1 to 3 are verified in the RTL testbench of the "
            "sequencer only. The supply "
            f"current in power-down is at most {current:.4g} uA ({current_corner}, limit "
            f"{config.rows['powerdown_current'].high:g} uA).",
            "",
            "## Characterised figures",
            "",
            f"The macro's figures are from {macro_run} (`signoff run {MACRO_CONFIG}`, folder "
            f"{shown(inputs.macro.folder)}), whose verdict was SIGNOFF {inputs.macro.verdict}. The drawn core's are "
            f"from {core_run} (`signoff run {CORE_CONFIG}`), verdict SIGNOFF {inputs.core.verdict}. The corners are:",
            ""]
    out += corner_table(config)
    out += ["",
            "The View column tells what was simulated. Extracted means that the column pairs (precharge, write "
            "drivers and sense amplifiers) are Magic's capacitance-only extraction of their layout, with the "
            "mismatch draw on the extracted devices, while the array, replica, decoder, wordline drivers, control, "
            "header, output latches and sequencer are schematics with estimated wire loads. signoff's own "
            "values.csv calls such rows schematic, because not every cell is drawn, so the generator reads the "
            "netlist that each bench ran. Schematic means that no cell was extracted, and model means a figure "
            "of wursense.model. Rows named NAME_CORNER are one row a corner. A value outside its limit is marked "
            "missed, and n/a marks a corner at which the configuration does not state the row.",
            "",
            "In the offset, balanced and aged rows, " + OFFSET_CONDITION,
            ""]
    out += rows_table(inputs.lines, locked)
    if inputs.others:
        out += ["", "Figures with no corner:", ""] + others_table(inputs.others)
    if inputs.not_built:
        benches = sorted({config.rows[name].bench for name in inputs.not_built})
        out += ["",
                f"The rows of the {' and '.join(benches)} bench read not built, because the configuration that the "
                "run used has no such bench yet."]
    out += ["",
            "signoff computes these goals from the rows above (spec.ROW is a row's value, the others are goals):",
            ""]
    out += goals_table(inputs.goals, inputs.goal_others, locked)
    out += ["",
            f"The drawn core on its own, from {core_run}, with both columns of each column pair read at +60 "
            "and -60 mV:",
            ""]
    out += rows_table(inputs.core_lines, list(inputs.core_config.corners))
    if inputs.core_others:
        out += [""] + others_table(inputs.core_others)

    # plots
    zero_skewed, zero_balanced = inputs.zero["skewed"], inputs.zero["balanced"]
    aged_skewed, aged_balanced = inputs.aged["skewed"], inputs.aged["balanced"]
    out += ["",
            "## Plots",
            "",
            "### Sense amplifier offset",
            "",
            "![offset distributions](img/datasheet_offset.png)",
            "",
            f"Offsets of the skewed and the balanced amplifier at {OFFSET_CORNER}, one per mismatch sample, from "
            f"{macro_run} ({views}). At time zero the skewed amplifier has a mean of "
            f"{mean(zero_skewed):.2f} mV and a sigma of {sigma(zero_skewed):.2f} mV, the balanced "
            f"one {mean(zero_balanced):.2f} mV and {sigma(zero_balanced):.2f} mV. The aged bench gives both "
            "amplifiers the same draw and 30 mV of threshold shift on the pair that a read of 1 stresses. Aged, the "
            f"skewed mean is {mean(aged_skewed):.2f} mV and the balanced one {mean(aged_balanced):.2f} mV, with "
            f"sigmas of {sigma(aged_skewed):.2f} and {sigma(aged_balanced):.2f} mV. " + OFFSET_CONDITION[0].upper()
            + OFFSET_CONDITION[1:],
            "",
            "### Offset against skew ratio",
            ""]
    if inputs.skew:
        counts = [str(count) for count, _, _ in inputs.skew[0].points]
        counts = ", ".join(counts[:-1]) + " and " + counts[-1]
        out += ["![offset against skew ratio](img/datasheet_skew.png)",
                "",
                "The lines are the model's mean offset, wursense.model's built_in_mv(skew, veff) with each corner's "
                f"Veff (model). The points are the transistors' means without mismatch at n = {counts} skew devices, "
                f"at the skew ratios that were measured for them. Both are from {inputs.skew_label}."]
    else:
        out += [f"{shown(inputs.parameters)} does not exist yet (`make model-parameters` writes it), so this "
                "datasheet has no plot of the model's offset against skew ratio."]
    reads = ", ".join(READ_CORNERS)
    out += ["",
            "### Read",
            "",
            "![read waveforms](img/datasheet_read.png)",
            "",
            f"The first read of the pattern bench at {reads}, column 0, from {macro_run} "
            f"({view(inputs.macro, config, single(values, 'function', READ_CORNERS[0]))}). SAISO isolates the "
            "latch nodes from the bitlines before SAE fires, and the latch then resolves the split that it holds.",
            "",
            "### Wake-up",
            "",
            "![wake-up](img/datasheet_wake.png)",
            "",
            f"The end of the power-down in the powerdown bench at {WAKE_CORNER}, from {macro_run} "
            f"({view(inputs.macro, config, single(values, 'wake_time', WAKE_CORNER))}). PD falls, the header "
            "charges VDDP, the precharge brings the bitlines to VDD, and READY rises at the next edge of CLK.",
            "",
            "### Corners",
            "",
            "![access time and power-down current over corners](img/datasheet_corners.png)",
            ""]
    access_view = view(inputs.macro, config, single(values, "access_time", locked[0]))
    if inputs.corners_label:
        out += [f"Access time and supply current in power-down at the {len(locked)} corners of {macro_run} "
                f"({access_view}, circles) and at the crossings of {inputs.corners_label} ({inputs.corners_view}, triangles)."]
    else:
        out += [f"Access time and supply current in power-down at the {len(locked)} corners of {macro_run} "
                f"({access_view}). The crossings of supply, temperature and process are not in this plot, because "
                "no make corners run was given."]
    out += ["",
            "### The drawn core",
            ""]
    out += [f"![{Path(name).stem}](img/{name})" for name in CORE_PICTURES]
    out += ["",
            "The column pair and the balanced column pair as drawn, in the pictures of `make layout-png`. Each holds "
            "two columns of precharge and equalize, write drivers and sense amplifiers at the bitcell column pitch."]
    return "\n".join(out) + "\n"


def write(made, text, path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in made.items():
        (folder / name).write_bytes(data)
    for stale in folder.glob("datasheet_*.png"):
        if stale.name not in made:
            stale.unlink()
    path.write_text(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet.py")
    parser.add_argument("--macro", type=Path, default=DEFAULT_MACRO, help="run folder of signoff run signoff/sram16x16.toml")
    parser.add_argument("--core", type=Path, default=DEFAULT_CORE, help="run folder of signoff run signoff/core.toml")
    parser.add_argument("--corners", type=Path, help=f"run folder of make corners (default {shown(DEFAULT_CORNERS)} if it exists)")
    parser.add_argument("--timing", type=Path, action="append",
                        help=f"run folder of make timing, once for each run whose corners the table takes "
                             f"(default {shown(DEFAULT_TIMING)} if it exists)")
    parser.add_argument("--parameters", type=Path, default=DEFAULT_PARAMETERS, help="the model's parameter file")
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    parser.add_argument("--images", type=Path, default=IMAGES)
    args = parser.parse_args(argv[1:])
    try:
        inputs = gather(args.macro, args.core, args.corners or DEFAULT_CORNERS, args.corners is not None, args.parameters,
                        args.timing or DEFAULT_TIMING, args.timing is not None)
        made = images(inputs)
        text = document(inputs)
    except (DatasheetError, sweep.CornersError, OSError) as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1
    try:
        write(made, text, args.out, args.images)
    except OSError as error:
        print(f"datasheet: cannot write the datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {shown(args.out)} from {inputs.macro.label} and {inputs.core.label}")
    for name in sorted(made):
        print(f"wrote {shown(args.images / name)}")
    if not inputs.skew:
        print(f"no {shown(args.parameters)}: the datasheet has no offset against skew ratio plot")
    if not inputs.timing:
        print("no make timing run: the datasheet gives setup and hold as the benches apply them")
    if not inputs.corners_label:
        print(f"no make corners run: the corners plot holds the {len(inputs.macro_config.corners)} corners of the macro run only")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
