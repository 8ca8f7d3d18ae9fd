"""Offset mean, sigma and spec = |mean| + 6.1 sigma from the values.csv files that `signoff sim` leaves."""
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass

from wursense.corners import CornersError, spec_rows

# two-sided 1e-9 point of a normal distribution
SPEC_SIGMAS = 6.1
CONFIDENCE = 0.90

CONFIG = "signoff/sram16x16.toml"

# An amplifier is its cell and column. The undecided figures are 1 in a sample whose search for that
# amplifier ended at an undecided step, so their mean over the samples gives the count.
AMPLIFIERS = {
    "offset.offset_mv": (("skewed", 0), "offset"),
    "offset.offset1_mv": (("skewed", 1), "offset"),
    "offset.undecided0": (("skewed", 0), "undecided"),
    "offset.undecided1": (("skewed", 1), "undecided"),
    "balanced.offset_mv": (("balanced", 0), "offset"),
    "balanced.offset1_mv": (("balanced", 1), "offset"),
    "balanced.undecided0": (("balanced", 0), "undecided"),
    "balanced.undecided1": (("balanced", 1), "undecided"),
    "aged.skewed_mv": (("aged skewed", 0), "offset"),
    "aged.skewed1_mv": (("aged skewed", 1), "offset"),
    "aged.balanced_mv": (("aged balanced", 0), "offset"),
    "aged.balanced1_mv": (("aged balanced", 1), "offset"),
}
MC_AMPLIFIERS = (("skewed", 0), ("skewed", 1), ("balanced", 0), ("balanced", 1))
AGED_CELLS = ("aged skewed", "aged balanced")

# A --corner run evaluates every row of the bench at that corner, so a row named after one
# corner may hold another's figure. We take the amplifier from the row's figure, and the corner
# and statistic from signoff's own where column, never from the row's name.
WHERE = re.compile(r"(?P<corner>[\w.+-]+), (?P<statistic>mean|sigma) of (?P<samples>\d+) samples")


class ReportError(Exception):
    pass


@dataclass
class Figures:
    mean: float
    sigma: float
    samples: int
    undecided: int | None = None


def label(amplifier):
    cell, column = amplifier
    return f"{cell} amplifier {column}"


def spec(mean, sigma):
    return abs(mean) + SPEC_SIGMAS * sigma


# chi-square quantiles

def lower_gamma(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(a * math.log(x) - x - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        n = 0
        while abs(term) > 1e-16 * abs(total):
            n += 1
            term *= x / (a + n)
            total += term
        return total * scale

    # continued fraction for the upper function, modified Lentz
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for n in range(1, 10000):
        an = -n * (n - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        fraction *= step
        if abs(step - 1) < 1e-16:
            break
    return 1.0 - scale * fraction


def chi_square_quantile(probability, degrees):
    """x with P(chi-square with this many degrees of freedom <= x) = probability, by bisection."""
    if not 0 < probability < 1 or degrees < 1:
        raise ValueError("the probability must lie between 0 and 1, and the degrees of freedom be 1 or more")
    low, high = 0.0, float(degrees)
    while lower_gamma(degrees / 2, high / 2) < probability:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma(degrees / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
        if high - low < 1e-12 * high:
            break
    return (low + high) / 2


def sigma_interval(sigma, samples, confidence=CONFIDENCE):
    """Two-sided confidence interval of sigma from a sample sigma, on samples - 1 degrees of freedom."""
    degrees = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(degrees / chi_square_quantile(1 - tail, degrees)),
            sigma * math.sqrt(degrees / chi_square_quantile(tail, degrees)))


# values.csv

def read_values(path, figures):
    """{(amplifier, corner): {statistic: (value, samples)}} of one values.csv; figures maps row to figure.

    The statistics are mean and sigma of the offset, and undecided, the mean of the undecided figure.
    """
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ReportError(f"{path} has no columns row, where and value")
            for number, line in enumerate(reader, 2):
                if line["row"] not in figures:
                    raise ReportError(f"{path}, line {number}: the configuration has no row {line['row']!r}")
                if figures[line["row"]] not in AMPLIFIERS:
                    continue
                amplifier, kind = AMPLIFIERS[figures[line["row"]]]
                where = WHERE.fullmatch(line["where"] or "")
                if where is None:
                    raise ReportError(f"{path}, line {number}: {line['where']!r} names no corner, mean or sigma")
                statistic = where["statistic"]
                if kind == "undecided":
                    if statistic != "mean":
                        raise ReportError(f"{path}, line {number}: the undecided count comes from a mean, "
                                          f"not a {statistic}")
                    statistic = "undecided"
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path}, line {number}: {line['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise ReportError(f"{path}, line {number}: {value} is not finite")
                statistics = found.setdefault((amplifier, where["corner"]), {})
                figure = (value, int(where["samples"]))
                if statistics.setdefault(statistic, figure) != figure:
                    raise ReportError(f"{path}: two rows give different {statistic} figures of the "
                                      f"{label(amplifier)} at {where['corner']}")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not found:
        raise ReportError(f"{path} holds no offset statistic")
    return found


def undecided_count(share, samples, where):
    count = share * samples
    if abs(count - round(count)) > 0.01 or not 0 <= round(count) <= samples:
        raise ReportError(f"{where}: an undecided share of {share} is no whole count of {samples} samples")
    return round(count)


def gather(paths, config=CONFIG, undecided=False):
    """{(amplifier, corner): Figures} over several values.csv files; with undecided, the count of undecided
    searches is required too."""
    try:
        figures = {name: figure for name, (_, figure) in spec_rows(config).items()}
    except CornersError as error:
        raise ReportError(str(error)) from None
    needed = {"mean", "sigma"} | ({"undecided"} if undecided else set())
    gathered, source = {}, {}
    for path in paths:
        for key, statistics in read_values(path, figures).items():
            amplifier, corner = key
            if key in gathered:
                raise ReportError(f"{source[key]} and {path} both give the {label(amplifier)} at {corner}")
            if missing := sorted(needed - set(statistics)):
                names = " and ".join("undecided count" if name == "undecided" else name for name in missing)
                raise ReportError(f"{path} lacks the {names} of the {label(amplifier)} at {corner}")
            samples = {statistics[name][1] for name in statistics}
            if len(samples) != 1:
                raise ReportError(f"{path}: the figures of the {label(amplifier)} at {corner} have "
                                  f"{' and '.join(str(count) for count in sorted(samples))} samples")
            (mean, count), (sigma, _) = statistics["mean"], statistics["sigma"]
            found = Figures(mean, sigma, count)
            if "undecided" in statistics:
                found.undecided = undecided_count(statistics["undecided"][0], count,
                                                  f"{path}, the {label(amplifier)} at {corner}")
            gathered[key] = found
            source[key] = path
    return gathered


def mc_table(gathered, corners):
    wanted = [(amplifier, corner) for amplifier in MC_AMPLIFIERS for corner in corners]
    if missing := [key for key in wanted if key not in gathered]:
        raise ReportError("no figures of " + ", ".join(f"the {label(amplifier)} at {corner}"
                                                      for amplifier, corner in missing))
    if extra := sorted(set(gathered) - set(wanted)):
        raise ReportError("figures not asked for: " + ", ".join(f"{label(amplifier)} at {corner}"
                                                               for amplifier, corner in extra))
    if missing := [key for key in wanted if gathered[key].undecided is None]:
        raise ReportError("no undecided count of " + ", ".join(f"the {label(amplifier)} at {corner}"
                                                              for amplifier, corner in missing))
    lines = [f"| Cell | Amplifier | Corner | Samples | Mean, mV | Sigma, mV | Sigma, {100 * CONFIDENCE:.0f}% "
             "interval, mV | Spec, mV | Undecided |", "|---" * 9 + "|"]
    for (cell, column), corner in wanted:
        found = gathered[(cell, column), corner]
        low, high = sigma_interval(found.sigma, found.samples)
        lines.append(f"| {cell} | {column} | {corner} | {found.samples} | {found.mean:.2f} | {found.sigma:.2f} "
                     f"| {low:.2f} to {high:.2f} | {spec(found.mean, found.sigma):.1f} | {found.undecided} |")
    return lines


def aged_lines(gathered):
    corners = {corner for _, corner in gathered}
    wanted = {(cell, column) for cell in AGED_CELLS for column in (0, 1)}
    if len(corners) != 1 or {amplifier for amplifier, _ in gathered} != wanted:
        raise ReportError("an aged report needs both amplifiers of both aged cells at one corner")
    corner = corners.pop()
    lines, specs = [], {}
    for column in (0, 1):
        for cell in AGED_CELLS:
            found = gathered[(cell, column), corner]
            specs[cell, column] = spec(found.mean, found.sigma)
            lines.append(f"{label((cell, column))} at {corner}, {found.samples} samples: mean {found.mean:.2f} mV, "
                         f"sigma {found.sigma:.2f} mV, spec {specs[cell, column]:.2f} mV")
    for column in (0, 1):
        improvement = 1 - specs[AGED_CELLS[0], column] / specs[AGED_CELLS[1], column]
        lines.append(f"aged improvement, amplifier {column}: {100 * improvement:.1f} %")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wursense.offset_report")
    modes = parser.add_subparsers(dest="mode", required=True)
    parser.add_argument("--config", default=CONFIG, help="the configuration that the runs used")
    mc = modes.add_parser("mc", help="both amplifiers of the skewed and balanced cells at each corner, one table")
    mc.add_argument("--corners", required=True, help="the corners, in the order of the table")
    mc.add_argument("values", nargs="+", help="values.csv files of offset and balanced runs")
    aged = modes.add_parser("aged", help="both amplifiers of both aged cells and the improvements")
    aged.add_argument("values", help="values.csv of an aged run")
    args = parser.parse_args(argv[1:])
    try:
        if args.mode == "mc":
            lines = mc_table(gather(args.values, args.config, undecided=True), args.corners.replace(",", " ").split())
            lines.append(f"\nSpec is abs(mean) + {SPEC_SIGMAS} sigma. The sigma interval is two-sided, "
                         "from chi-square on samples - 1 degrees of freedom. Undecided counts the samples "
                         "whose search for that amplifier ended at a step that did not decide, at that step's input.")
        else:
            lines = aged_lines(gather([args.values], args.config))
    except ReportError as error:
        print(f"offset_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
