"""Offset mean, sigma and spec = |mean| + 6.1 sigma from the values.csv that `signoff sim` leaves.

    python3 -m wursense.offset_report VALUES.csv {offset|balanced|aged} CORNER
"""
import csv
import sys

# two-sided 1e-9 point of a normal distribution
SPEC_SIGMAS = 6.1

ROWS = {
    "offset": [("skewed", "offset_mean_{corner}", "offset_sigma_{corner}")],
    "balanced": [("balanced", "balanced_mean_{corner}", "balanced_sigma_{corner}")],
    "aged": [
        ("aged skewed", "aged_skew_mean", "aged_skew_sigma"),
        ("aged balanced", "aged_balanced_mean", "aged_balanced_sigma"),
    ],
}


def spec(mean, sigma):
    return abs(mean) + SPEC_SIGMAS * sigma


def main(argv):
    if len(argv) != 4 or argv[2] not in ROWS:
        sys.stderr.write("usage: python3 -m wursense.offset_report VALUES.csv {offset|balanced|aged} CORNER\n")
        return 2
    path, kind, corner = argv[1:]
    try:
        with open(path, newline="") as handle:
            values = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
    except (OSError, KeyError, ValueError) as error:
        sys.stderr.write(f"offset_report: cannot read {path}: {error}\n")
        return 1
    specs = []
    for label, mean_row, sigma_row in ROWS[kind]:
        try:
            mean = values[mean_row.format(corner=corner)]
            sigma = values[sigma_row.format(corner=corner)]
        except KeyError as error:
            sys.stderr.write(f"offset_report: {path} has no row {error}\n")
            return 1
        specs.append(spec(mean, sigma))
        print(f"{label} at {corner}: mean {mean:.2f} mV, sigma {sigma:.2f} mV, spec {specs[-1]:.2f} mV")
    if kind == "aged":
        print(f"aged improvement: {100 * (1 - specs[0] / specs[1]):.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
