"""Offset mean, sigma and spec = |mean| + 6.1 sigma from the values.csv files that `signoff sim` leaves."""
import argparse
import csv
import math
import re
import sys

from wursense.corners import CornersError, spec_rows

# two-sided 1e-9 point of a normal distribution
SPEC_SIGMAS = 6.1
CONFIDENCE = 0.90

CONFIG = "signoff/sram16x16.toml"
AMPLIFIERS = {
    "offset.offset_mv": "skewed",
    "balanced.offset_mv": "balanced",
    "aged.skewed_mv": "aged skewed",
    "aged.balanced_mv": "aged balanced",
}
MC_AMPLIFIERS = ("skewed", "balanced")
AGED_AMPLIFIERS = ("aged skewed", "aged balanced")

# A --corner run evaluates every row of the bench at that corner, so a row named after one
# corner may hold another's figure. We take the amplifier from the row's figure, and the corner
# and statistic from signoff's own where column, never from the row's name.
WHERE = re.compile(r"(?P<corner>[\w.+-]+), (?P<statistic>mean|sigma) of (?P<samples>\d+) samples")


class ReportError(Exception):
    pass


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
    """{(amplifier, corner): {statistic: (value, samples)}} of one values.csv; figures maps row to figure."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ReportError(f"{path} has no columns row, where and value")
            for number, line in enumerate(reader, 2):
                if line["row"] not in figures:
                    raise ReportError(f"{path}, line {number}: the configuration has no row {line['row']!r}")
                amplifier = AMPLIFIERS.get(figures[line["row"]])
                if amplifier is None:
                    continue
                where = WHERE.fullmatch(line["where"] or "")
                if where is None:
                    raise ReportError(f"{path}, line {number}: {line['where']!r} names no corner, mean or sigma")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path}, line {number}: {line['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise ReportError(f"{path}, line {number}: {value} is not finite")
                statistics = found.setdefault((amplifier, where["corner"]), {})
                figure = (value, int(where["samples"]))
                if statistics.setdefault(where["statistic"], figure) != figure:
                    raise ReportError(f"{path}: two rows give different {where['statistic']}s of the "
                                      f"{amplifier} amplifier at {where['corner']}")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not found:
        raise ReportError(f"{path} holds no offset statistic")
    return found


def gather(paths, config=CONFIG):
    """{(amplifier, corner): (mean, sigma, samples)} over several values.csv files."""
    try:
        figures = {name: figure for name, (_, figure) in spec_rows(config).items()}
    except CornersError as error:
        raise ReportError(str(error)) from None
    gathered, source = {}, {}
    for path in paths:
        for key, statistics in read_values(path, figures).items():
            if key in gathered:
                raise ReportError(f"{source[key]} and {path} both give the {key[0]} amplifier at {key[1]}")
            if set(statistics) != {"mean", "sigma"}:
                raise ReportError(f"{path} lacks the {({'mean', 'sigma'} - set(statistics)).pop()} "
                                  f"of the {key[0]} amplifier at {key[1]}")
            (mean, samples), (sigma, others) = statistics["mean"], statistics["sigma"]
            if samples != others:
                raise ReportError(f"{path}: the mean and sigma of the {key[0]} amplifier at {key[1]} "
                                  f"have {samples} and {others} samples")
            gathered[key] = (mean, sigma, samples)
            source[key] = path
    return gathered


def mc_table(gathered, corners):
    wanted = [(amplifier, corner) for amplifier in MC_AMPLIFIERS for corner in corners]
    if missing := [key for key in wanted if key not in gathered]:
        raise ReportError("no figures of " + ", ".join(f"the {amplifier} amplifier at {corner}"
                                                      for amplifier, corner in missing))
    if extra := sorted(set(gathered) - set(wanted)):
        raise ReportError("figures not asked for: " + ", ".join(f"{amplifier} at {corner}" for amplifier, corner in extra))
    lines = [f"| Amplifier | Corner | Samples | Mean, mV | Sigma, mV | Sigma, {100 * CONFIDENCE:.0f}% interval, mV "
             f"| Spec, mV |", "|---" * 7 + "|"]
    for amplifier, corner in wanted:
        mean, sigma, samples = gathered[amplifier, corner]
        low, high = sigma_interval(sigma, samples)
        lines.append(f"| {amplifier} | {corner} | {samples} | {mean:.2f} | {sigma:.2f} | {low:.2f} to {high:.2f} "
                     f"| {spec(mean, sigma):.1f} |")
    return lines


def aged_lines(gathered):
    corners = {corner for _, corner in gathered}
    if len(corners) != 1 or {amplifier for amplifier, _ in gathered} != set(AGED_AMPLIFIERS):
        raise ReportError("an aged report needs both aged amplifiers at one corner")
    corner = corners.pop()
    lines, specs = [], []
    for amplifier in AGED_AMPLIFIERS:
        mean, sigma, samples = gathered[amplifier, corner]
        specs.append(spec(mean, sigma))
        lines.append(f"{amplifier} at {corner}, {samples} samples: mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
                     f"spec {specs[-1]:.2f} mV")
    lines.append(f"aged improvement: {100 * (1 - specs[0] / specs[1]):.1f} %")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wursense.offset_report")
    modes = parser.add_subparsers(dest="mode", required=True)
    parser.add_argument("--config", default=CONFIG, help="the configuration that the runs used")
    mc = modes.add_parser("mc", help="skewed and balanced amplifiers at each corner, one table")
    mc.add_argument("--corners", required=True, help="the corners, in the order of the table")
    mc.add_argument("values", nargs="+", help="values.csv files of offset and balanced runs")
    aged = modes.add_parser("aged", help="both aged amplifiers and the improvement")
    aged.add_argument("values", help="values.csv of an aged run")
    args = parser.parse_args(argv[1:])
    try:
        if args.mode == "mc":
            lines = mc_table(gather(args.values, args.config), args.corners.replace(",", " ").split())
            lines.append(f"\nSpec is abs(mean) + {SPEC_SIGMAS} sigma. The sigma interval is two-sided, "
                         "from chi-square on samples - 1 degrees of freedom.")
        else:
            lines = aged_lines(gather([args.values], args.config))
    except ReportError as error:
        print(f"offset_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
