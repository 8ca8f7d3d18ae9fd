"""Figures of the pattern and powerdown benches, from the waveforms their decks write.

    python3 -m wursense.measure pattern [WAVEFORMS]
    python3 -m wursense.measure pattern_resolved [WAVEFORMS]    every read resolved, and what CI's reads miss

WAVEFORMS defaults to waveforms.dat in $SIGNOFF_DIR, as benches/fixture.spice writes it.
"""
import os
import sys

from .schedule import BITS, PERIOD_NS, SCHEDULES
from .waveform import Waveforms, WaveformError, read

NS = 1e-9
COLUMNS = 16
# Q is judged just before the next edge
SAMPLE_BEFORE_EDGE_NS = 0.5
# the tail starts to conduct near Vtn, so the latch split is taken as SAE passes a fifth of VDD
SAE_START_SHARE = 0.2
# SAE's edge runs from a tenth to half of VDD; the pass gates count as off once SAISO passes 0.8 VDD
SAE_EDGE_SHARE = 0.1
SAISO_OFF_SHARE = 0.8
# Between breakpoints ngspice can cross a whole sense window in two or three steps, and a figure read
# there is an interpolation. Every solver step from a read's first measured crossing to its last must
# be this short, or the read is refused.
MAX_STEP_S = 15e-12


class MeasureError(Exception):
    pass


def probe(name):
    """The ngspice vector that benches/fixture.spice writes for a trace of the measurements."""
    inner = {"sae", "saiso", "vddp"}
    if name == "isup":
        return "i(vsup)"
    if name in inner or name.startswith(("bl", "blb")):
        return f"v(xdut.{name})"
    for prefix in ("saoutb", "saout"):
        if name.startswith(prefix):
            column = int(name[len(prefix):])
            return f"v(xdut.xcp{column // 2}.xsa{column % 2}_{prefix})"
    return f"v({name})"


TRACES = (
    ["clk", "pd", "ready", "vdd", "isup", "sae", "saiso", "vddp"]
    + [f"{kind}{index}" for index in range(16) for kind in ("q", "bl", "blb")]
    + [f"{kind}{column}" for column in range(COLUMNS) for kind in ("saout", "saoutb")]
)


def by_trace(wave):
    """The written vectors under the names that the measurements use; isup is the current into the macro."""
    columns = {}
    for name in TRACES:
        values = wave.trace(probe(name))
        columns[name] = [-value for value in values] if name == "isup" else values
    return Waveforms(wave.time, columns)


def _bits(wave, time, vdd):
    word = 0
    for bit in range(BITS):
        if wave.value(f"q{bit}", time) > vdd / 2:
            word |= 1 << bit
    return word


def _errors(word, expected):
    return bin((word ^ expected) & 0xFFFF).count("1")


def _clock_edge(wave, schedule, index, vdd):
    nominal = schedule.edges[index] * NS
    moment = wave.crossing("clk", vdd / 2, True, nominal - NS, nominal + NS)
    if moment is None:
        raise MeasureError(f"no rising CLK near edge {index}")
    return moment


def _sample_time(schedule, index):
    if index + 1 < len(schedule.edges):
        return (schedule.edges[index + 1] - SAMPLE_BEFORE_EDGE_NS) * NS
    return (schedule.edges[index] + PERIOD_NS - SAMPLE_BEFORE_EDGE_NS) * NS


def _resolved(wave, edge, crossings, start, stop):
    """Refuses a read whose solver steps between start and stop, or across any of its crossings, exceed MAX_STEP_S."""
    for what, moment in crossings.items():
        span = wave.span(moment)
        if span > MAX_STEP_S:
            raise MeasureError(f"the read at edge {edge} is not resolved: a {1e12 * span:.0f} ps solver step "
                               f"across {what} at {moment / NS:.4f} ns")
    span, moment = wave.longest_step(start, stop)
    if span > MAX_STEP_S:
        raise MeasureError(f"the read at edge {edge} is not resolved: a {1e12 * span:.0f} ps solver step "
                           f"at {moment / NS:.4f} ns inside its sense window")


def read_errors(wave, schedule, vdd, reads):
    """Bits read wrong in each read, from Q just before the next edge."""
    return [_errors(_bits(wave, _sample_time(schedule, access.edge), vdd), access.data) for access in reads]


def read_results(wave, schedule, vdd, reads):
    """Per read: errors, the slowest toggling bit's access time, the smallest signed split and the largest
    excursion of a holding bit of Q, each from a sense window whose every solver step is resolved."""
    results = []
    for access in reads:
        clock = _clock_edge(wave, schedule, access.edge, vdd)
        sample = _sample_time(schedule, access.edge)
        before = _bits(wave, clock, vdd)
        after = _bits(wave, sample, vdd)

        crossings = {}
        for name, share in (("SAISO", 0.5), ("SAISO", SAISO_OFF_SHARE), ("SAE", SAE_EDGE_SHARE),
                            ("SAE", SAE_START_SHARE), ("SAE", 0.5)):
            moment = wave.crossing(name.lower(), share * vdd, True, clock, sample)
            if moment is None:
                raise MeasureError(f"SAE or SAISO did not rise in the read at edge {access.edge}")
            crossings[f"{name} at {share:g} VDD"] = moment
        sae = crossings["SAE at 0.5 VDD"]
        start = crossings[f"SAE at {SAE_START_SHARE:g} VDD"]

        access_ns = 0.0
        holding = []
        for bit in range(BITS):
            want = (access.data >> bit) & 1
            if ((before >> bit) & 1) == want:
                holding.append(bit)
                continue
            moment = wave.crossing(f"q{bit}", vdd / 2, bool(want), clock, sample)
            if moment is not None:
                crossings[f"Q{bit}'s crossing"] = moment
            # a bit that has not switched by the sampling point is slower than the whole window
            delay = (moment if moment is not None else sample) - clock
            access_ns = max(access_ns, delay / NS)

        split = None
        for column in range(COLUMNS):
            sign = 1.0 if (access.data >> column) & 1 else -1.0
            bitline = sign * (wave.value(f"bl{column}", sae) - wave.value(f"blb{column}", sae))
            latch = sign * (wave.value(f"saout{column}", start) - wave.value(f"saoutb{column}", start))
            smallest = min(bitline, latch)
            split = smallest if split is None else min(split, smallest)

        excursion = 0.0
        for bit in holding:
            rail = vdd if (access.data >> bit) & 1 else 0.0
            excursion = max(excursion, wave.deviation(f"q{bit}", rail, clock, sample))

        results.append(
            {
                "edge": access.edge,
                "errors": _errors(after, access.data),
                "access_ns": access_ns,
                "split_v": split,
                "isolation_lead_s": start - crossings[f"SAISO at {SAISO_OFF_SHARE:g} VDD"],
                "sae_edge_s": sae - crossings[f"SAE at {SAE_EDGE_SHARE:g} VDD"],
                "saiso_lag_s": sae - crossings["SAISO at 0.5 VDD"],
                "excursion_v": excursion,
                "crossings": crossings,
                "toggled": len(holding) < BITS,
            }
        )

    # A read that toggles no bit is held resolved from its first crossing to as long after SAE as the
    # toggling reads take to their last Q crossing (the median), since its holding bits could move until then.
    lags = sorted(max(r["crossings"].values()) - r["crossings"]["SAE at 0.5 VDD"] for r in results if r["toggled"])
    if not lags:
        raise MeasureError("no read toggles a bit of Q, so no sense window is known")
    lag = lags[len(lags) // 2]
    for result in results:
        moments = result["crossings"]
        stop = max(moments.values()) if result["toggled"] else moments["SAE at 0.5 VDD"] + lag
        _resolved(wave, result["edge"], moments, min(moments.values()), stop)
    return results


def hold_errors(wave, schedule, vdd):
    """Bits of Q that change during writes, against the last word read."""
    last = None
    count = 0
    for access in schedule.accesses:
        if not access.write:
            last = access.data
        elif last is not None:
            count += _errors(_bits(wave, _sample_time(schedule, access.edge), vdd), last)
    return count


def check_clock(wave, schedule, vdd):
    """Every edge of the schedule must be on the CLK pin, or the figures describe another run."""
    for index in range(len(schedule.edges)):
        _clock_edge(wave, schedule, index, vdd)


def read_power_mw(wave, schedule, vdd):
    """The macro's supply power averaged over every read cycle, resolved or not."""
    windows = [(schedule.edges[access.edge] * NS, (schedule.edges[access.edge] + PERIOD_NS) * NS)
               for access in schedule.reads()]
    return 1e3 * vdd * sum(wave.average("isup", start, stop) for start, stop in windows) / len(windows)


def sense_figures(reads, vdd):
    """Figures of the resolved reads."""
    return {
        "tck_dout_ns": max(r["access_ns"] for r in reads),
        "split_mv": 1e3 * min(r["split_v"] for r in reads),
        "isolation_lead_ps": 1e12 * min(r["isolation_lead_s"] for r in reads),
        "sae_edge_ps": 1e12 * sum(r["sae_edge_s"] for r in reads) / len(reads),
        "saiso_lag_ps": 1e12 * sum(r["saiso_lag_s"] for r in reads) / len(reads),
        "q_excursion_pct": 100 * max(r["excursion_v"] for r in reads) / vdd,
    }


def pattern_figures(wave, schedule, vdd):
    """Errors from every read, sense figures from the reads that the bench resolves."""
    check_clock(wave, schedule, vdd)
    errors = read_errors(wave, schedule, vdd, schedule.reads())
    reads = read_results(wave, schedule, vdd, schedule.resolved_reads())
    figures = {"errors": sum(errors), "hold_errors": hold_errors(wave, schedule, vdd)}
    figures.update(sense_figures(reads, vdd))
    figures["read_power_mw"] = read_power_mw(wave, schedule, vdd)
    return figures


def every_read_figures(wave, schedule, vdd, ci_reads):
    """A run with every read resolved: its sense figures over all reads, and how far the reads that CI
    resolves (ci_reads, by edge) fall short of them. Zero gaps mean that CI's reads set the figures."""
    check_clock(wave, schedule, vdd)
    reads = read_results(wave, schedule, vdd, schedule.reads())
    chosen = [r for r in reads if r["edge"] in ci_reads]
    if len(chosen) != len(ci_reads):
        raise MeasureError(f"the reads {sorted(ci_reads)} are not all reads of the schedule")
    figures = {"errors": sum(r["errors"] for r in reads)}
    figures.update(sense_figures(reads, vdd))
    ci = sense_figures(chosen, vdd)
    figures["split_gap_mv"] = ci["split_mv"] - figures["split_mv"]
    figures["access_gap_ps"] = 1e3 * (figures["tck_dout_ns"] - ci["tck_dout_ns"])
    figures["q_excursion_gap_pct"] = figures["q_excursion_pct"] - ci["q_excursion_pct"]
    return figures, reads


def read_table(reads):
    """One line a read: edge, bits wrong, access time, split and holding-bit excursion."""
    lines = ["edge,errors,access_ns,split_mv,excursion_mv"]
    lines += [f"{r['edge']},{r['errors']},{r['access_ns']:.4f},{1e3 * r['split_v']:.2f},{1e3 * r['excursion_v']:.2f}"
              for r in reads]
    return "\n".join(lines) + "\n"


def powerdown_figures(wave, schedule, vdd):
    check_clock(wave, schedule, vdd)
    errors = read_errors(wave, schedule, vdd, schedule.reads())
    resolved = read_results(wave, schedule, vdd, schedule.resolved_reads())
    start, stop = schedule.current_window
    current = wave.average("isup", start * NS, stop * NS)

    release = schedule.pd_release_ns * NS
    pd_fall = wave.crossing("pd", vdd / 2, False, release - NS, release + NS)
    if pd_fall is None:
        raise MeasureError("PD did not fall at its release")
    first_read_edge = schedule.reads()[0].edge
    ready = wave.crossing("ready", vdd / 2, True, pd_fall, schedule.edges[first_read_edge] * NS)
    if ready is None:
        raise MeasureError("READY did not rise before the first read")
    supply = wave.value("vdd", ready)
    # a bitline at or above the supply pin is no distance below it
    droop = max(
        [0.0] + [supply - wave.value(f"{line}{column}", ready) for column in range(COLUMNS) for line in ("bl", "blb")]
    )
    return {
        "pd_current_ua": 1e6 * current,
        "errors": sum(errors),
        "first_read_errors": errors[0],
        "ready_ns": (ready - pd_fall) / NS,
        "droop_mv": 1e3 * droop,
        "vddp_release_mv": 1e3 * wave.value("vddp", release),
        "q_excursion_pct": 100 * max(r["excursion_v"] for r in resolved) / vdd,
    }


FIGURES = {"pattern": pattern_figures, "powerdown": powerdown_figures}
# the same benches with every read on the bounded step, outside CI
EVERY_READ = {"pattern_resolved": "pattern", "powerdown_resolved": "powerdown"}
READ_TABLE = "reads.csv"


def figures_of(bench, wave, vdd, folder):
    if bench in FIGURES:
        return FIGURES[bench](wave, SCHEDULES[bench](), vdd)
    schedule = SCHEDULES[EVERY_READ[bench]]()
    ci_reads = {access.edge for access in schedule.resolved_reads()}
    schedule.resolved = None
    figures, reads = every_read_figures(wave, schedule, vdd, ci_reads)
    with open(os.path.join(folder, READ_TABLE), "w") as handle:
        handle.write(read_table(reads))
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in set(FIGURES) | set(EVERY_READ):
        sys.stderr.write("usage: python3 -m wursense.measure {pattern|powerdown|pattern_resolved|powerdown_resolved} "
                         "[WAVEFORMS]\n")
        return 2
    bench = argv[1]
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waveforms.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.stderr.write("SIGNOFF_VDD is not set to a number\n")
        return 2
    try:
        figures = figures_of(bench, by_trace(read(path)), vdd, os.path.dirname(os.path.abspath(path)))
    except (WaveformError, MeasureError) as error:
        sys.stderr.write(f"{bench}: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
