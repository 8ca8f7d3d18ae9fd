"""Figures of the pattern and powerdown benches, from the waveforms their decks write.

    python3 -m wursense.measure pattern [WAVEFORMS]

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


def read_results(wave, schedule, vdd, reads):
    """Per read: errors, the slowest toggling bit's access time, and the smallest signed split."""
    results = []
    for access in reads:
        clock = _clock_edge(wave, schedule, access.edge, vdd)
        sample = _sample_time(schedule, access.edge)
        before = _bits(wave, clock, vdd)
        after = _bits(wave, sample, vdd)

        access_ns = 0.0
        for bit in range(BITS):
            want = (access.data >> bit) & 1
            if ((before >> bit) & 1) == want:
                continue
            moment = wave.crossing(f"q{bit}", vdd / 2, bool(want), clock, sample)
            # a bit that has not switched by the sampling point is slower than the whole window
            delay = (moment if moment is not None else sample) - clock
            access_ns = max(access_ns, delay / NS)

        sae = wave.crossing("sae", vdd / 2, True, clock, sample)
        start = wave.crossing("sae", SAE_START_SHARE * vdd, True, clock, sample)
        edge = wave.crossing("sae", SAE_EDGE_SHARE * vdd, True, clock, sample)
        isolation = wave.crossing("saiso", vdd / 2, True, clock, sample)
        isolated = wave.crossing("saiso", SAISO_OFF_SHARE * vdd, True, clock, sample)
        if None in (sae, start, edge, isolation, isolated):
            raise MeasureError(f"SAE or SAISO did not rise in the read at edge {access.edge}")
        split = None
        for column in range(COLUMNS):
            sign = 1.0 if (access.data >> column) & 1 else -1.0
            bitline = sign * (wave.value(f"bl{column}", sae) - wave.value(f"blb{column}", sae))
            latch = sign * (wave.value(f"saout{column}", start) - wave.value(f"saoutb{column}", start))
            smallest = min(bitline, latch)
            split = smallest if split is None else min(split, smallest)
        results.append(
            {
                "edge": access.edge,
                "errors": _errors(after, access.data),
                "access_ns": access_ns,
                "split_v": split,
                "isolation_lead_s": start - isolated,
                "sae_edge_s": sae - edge,
                "saiso_lag_s": sae - isolation,
            }
        )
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


def pattern_figures(wave, schedule, vdd):
    check_clock(wave, schedule, vdd)
    reads = read_results(wave, schedule, vdd, schedule.reads())
    # sense timing from the reads that the stimulus resolves finely
    timed = [r for r in reads if r["edge"] in schedule.timed]
    if not timed:
        raise MeasureError("the schedule has no timed read")
    windows = [(schedule.edges[r["edge"]] * NS, (schedule.edges[r["edge"]] + PERIOD_NS) * NS) for r in reads]
    current = sum(wave.average("isup", start, stop) for start, stop in windows) / len(windows)
    return {
        "errors": sum(r["errors"] for r in reads),
        "hold_errors": hold_errors(wave, schedule, vdd),
        "tck_dout_ns": max(r["access_ns"] for r in reads),
        "split_mv": 1e3 * min(r["split_v"] for r in reads),
        "isolation_lead_ps": 1e12 * min(r["isolation_lead_s"] for r in timed),
        "sae_edge_ps": 1e12 * sum(r["sae_edge_s"] for r in timed) / len(timed),
        "saiso_lag_ps": 1e12 * sum(r["saiso_lag_s"] for r in timed) / len(timed),
        "read_power_mw": 1e3 * vdd * current,
    }


def powerdown_figures(wave, schedule, vdd):
    check_clock(wave, schedule, vdd)
    reads = read_results(wave, schedule, vdd, schedule.reads())
    start, stop = schedule.current_window
    current = wave.average("isup", start * NS, stop * NS)

    release = schedule.pd_release_ns * NS
    pd_fall = wave.crossing("pd", vdd / 2, False, release - NS, release + NS)
    if pd_fall is None:
        raise MeasureError("PD did not fall at its release")
    first_read_edge = reads[0]["edge"]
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
        "errors": sum(r["errors"] for r in reads),
        "first_read_errors": reads[0]["errors"],
        "ready_ns": (ready - pd_fall) / NS,
        "droop_mv": 1e3 * droop,
        "vddp_release_mv": 1e3 * wave.value("vddp", release),
    }


FIGURES = {"pattern": pattern_figures, "powerdown": powerdown_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        sys.stderr.write("usage: python3 -m wursense.measure {pattern|powerdown} [WAVEFORMS]\n")
        return 2
    bench = argv[1]
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waveforms.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.stderr.write("SIGNOFF_VDD is not set to a number\n")
        return 2
    try:
        figures = FIGURES[bench](by_trace(read(path)), SCHEDULES[bench](), vdd)
    except (WaveformError, MeasureError) as error:
        sys.stderr.write(f"{bench}: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
