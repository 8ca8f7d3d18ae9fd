#!/usr/bin/env python3
"""Prints the CPU minutes of each bench of a signoff run, from the cpu_seconds.txt its runs leave.

    python3 scripts/cpu_report.py [build/signoff/sram16x16]
"""
import sys
from pathlib import Path


def runs(spec):
    """(bench, run folder) for every run under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run


def tally(spec, label, table):
    for bench, run in runs(spec):
        entry = table.setdefault(f"{bench}{label}", [0, 0.0, 0])
        entry[0] += 1
        record = run / "cpu_seconds.txt"
        if record.is_file():
            entry[1] += float(record.read_text())
        else:
            entry[2] += 1


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff/sram16x16")
    if not (top / "spec").is_dir():
        sys.stderr.write(f"cpu_report: no spec folder under {top}\n")
        return 1
    table = {}
    tally(top / "spec", "", table)
    for fault in sorted((top / "faults").glob("*/run/spec")):
        tally(fault, f" (fault {fault.parent.parent.name})", table)
    print("| Bench | Runs | CPU minutes | Runs without a record |")
    print("|---|---|---|---|")
    total = 0.0
    for name, (count, seconds, missing) in table.items():
        total += seconds
        print(f"| {name} | {count} | {seconds / 60:.1f} | {missing} |")
    print(f"| all | {sum(entry[0] for entry in table.values())} | {total / 60:.1f} | "
          f"{sum(entry[2] for entry in table.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
