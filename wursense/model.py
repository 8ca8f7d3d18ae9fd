"""Offset, bitline split and read failure of the skewed sense amplifier, from parameters that the model bench measures.

    python -m wursense.model spec --skew 0.1 --read1 0.8 [--corner tt] [--parameters FILE]
"""

import argparse
import bisect
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "characterise" / "model_parameters.toml"

COLUMNS = 16
SPEC_SIGMAS = 6.1
AGING_MV = 30.0
# BTI power law in stress time, the stress time scaled by the duty (reaction-diffusion exponent)
DUTY_EXPONENT = 1.0 / 6.0

# the pair that a read of 1 stresses and the opposite pair
READ1_GROUPS = ("mup_saout", "mdown_saoutb")
READ0_GROUPS = ("mup_saoutb", "mdown_saout")

CORNER_KEYS = {
    "vdd": "V", "veff": "V", "skew_ratio": "", "sensitivity": {}, "fingers": {}, "finger_sigma_mv": {},
    "noise_mv": "mV", "bitline_ff": "fF", "develop_ns": "ns",
    "isolation_start_ns": "ns", "isolation_end_ns": "ns", "latch_sample_ns": "ns", "pass_vth": "V",
    "latch_tau_ns": "ns", "latch_ff": "fF", "high_node_pull": "",
}
# tables of (x, y) pairs, x rising: the wordline against time from its half-VDD crossing, and the cell's
# read current against the wordline
TABLES = (("wordline_ns", "wordline_v"), ("cell_gate_v", "cell_current_ua"))

# The Gaussian tail is taken to hold up to this margin; beyond it a failure rate is a bound, never a number.
TAIL_LIMIT_SIGMA = 8.0


class ModelError(Exception):
    pass


@dataclass
class Corner:
    """What the model bench measured at one corner."""
    name: str
    vdd: float
    veff: float
    skew_ratio: float
    sensitivity: dict
    fingers: dict
    finger_sigma_mv: dict
    noise_mv: float
    wordline_ns: list
    wordline_v: list
    cell_gate_v: list
    cell_current_ua: list
    bitline_ff: float
    develop_ns: float
    isolation_start_ns: float
    isolation_end_ns: float
    latch_sample_ns: float
    pass_vth: float
    latch_tau_ns: float
    latch_ff: float
    high_node_pull: float


# offset

def built_in_mv(skew, veff):
    """Mean offset of a latch whose SAOUT carries skew = n Cd / CL more than SAOUTB.

    Equation (3) of "Mitigation of Sense Amplifier Degradation Using Skewed Design", Section III.B,
    with the discharge depth VDD / 2 replaced by the latch's measured Veff / 2. SAOUT discharges
    slower, so BL must start lower for a tie and the offset is negative.
    """
    if skew < 0:
        raise ModelError(f"a skew ratio below 0 ({skew}) is not a skew on SAOUT")
    return -1000.0 * (veff / 2) * skew / (1 + skew)


def aging_shift_mv(duty, full_mv=AGING_MV, exponent=DUTY_EXPONENT):
    """Threshold shift of a device stressed for a share duty of the time, against full_mv at duty 1."""
    if not 0 <= duty <= 1:
        raise ModelError(f"a stress duty of {duty} is outside 0 to 1")
    return full_mv * duty ** exponent


def aged_shift_mv(corner, read1, full_mv=AGING_MV):
    """Offset moved by aging under a read-1 fraction: nfets gain threshold (PBTI), pfets lose it (NBTI)."""
    shift = 0.0
    for groups, duty in ((READ1_GROUPS, read1), (READ0_GROUPS, 1 - read1)):
        for group in groups:
            sign = -1.0 if group.startswith("mup") else 1.0
            shift += corner.sensitivity[group] * sign * aging_shift_mv(duty, full_mv)
    return shift


def sigma_mv(corner):
    """Mismatch spread: every finger draws alone, and a group's sensitivity is to all of its fingers at once."""
    variance = 0.0
    for group, sensitivity in corner.sensitivity.items():
        variance += (sensitivity * corner.finger_sigma_mv[group]) ** 2 / corner.fingers[group]
    return math.sqrt(variance)


def total_sigma_mv(corner):
    """Spread with the input noise estimate added in quadrature."""
    return math.hypot(sigma_mv(corner), corner.noise_mv)


# bitline split

STEP_NS = 0.001


def interpolate(xs, ys, x):
    """Linear interpolation in a table whose xs rise, held at its first and last values outside it."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x)
    share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + share * (ys[index] - ys[index - 1])


def wordline_v(corner, time_ns):
    """The read wordline a time after it crosses half VDD."""
    return interpolate(corner.wordline_ns, corner.wordline_v, time_ns)


def cell_current_ua(corner, wordline):
    """The bitcell's read current with its wordline at a level, bitlines at VDD."""
    return interpolate(corner.cell_gate_v, corner.cell_current_ua, wordline)


def saiso_v(corner, time_ns):
    """SAISO as a ramp from 0 to VDD between its start and end."""
    share = (time_ns - corner.isolation_start_ns) / (corner.isolation_end_ns - corner.isolation_start_ns)
    return corner.vdd * min(max(share, 0.0), 1.0)


def pass_flow(overdrive, drop):
    """Square-law channel current of the pmos pass gate, in units of its k: triode while the drop across it
    is below its overdrive, saturated beyond."""
    if overdrive <= 0:
        return 0.0
    if drop >= overdrive:
        return overdrive * overdrive / 2
    return overdrive * drop - drop * drop / 2


def develop(corner, until_ns):
    """Bitline and low latch node a time after the wordline crosses half VDD, in V.

    The cell current I follows the wordline and discharges the bitline C_BL, which also discharges the
    latch node C_n through the pass gate. The pass gate's source is the higher of the two, its gate SAISO,
    and its k is found from tau0, the time constant measured with SAISO low and both sides at VDD:
        C_BL dV_BL/dt = -I(V_WL(t)) - C_n dV_n/dt
        dV_n/dt = -f(Vov, V_n - V_BL) / (tau0 Vov0),   f(Vov, Vsd) = Vov Vsd - Vsd^2/2, or Vov^2/2 beyond Vov
    """
    vdd = corner.vdd
    bitline_f, node_f = corner.bitline_ff * 1e-15, corner.latch_ff * 1e-15
    full = vdd - corner.pass_vth
    bitline = node = vdd
    time_ns = corner.wordline_ns[0]
    while time_ns < until_ns:
        step = min(STEP_NS, until_ns - time_ns)
        # the current at the step's middle, so that a wordline ramp is integrated exactly
        current = cell_current_ua(corner, wordline_v(corner, time_ns + step / 2)) * 1e-6 * 1e-9  # C/ns
        overdrive = max(node, bitline) - saiso_v(corner, time_ns) - corner.pass_vth
        flow = math.copysign(pass_flow(overdrive, abs(node - bitline)), node - bitline)
        node_slope = -flow / (corner.latch_tau_ns * full)
        bitline_slope = -(current + node_f * node_slope) / bitline_f
        node += node_slope * step
        bitline = max(bitline + bitline_slope * step, 0.0)
        time_ns += step
    return bitline, node


def bitline_split_mv(corner, time_ns):
    """Bitline split a time after the wordline crosses half VDD."""
    return 1000 * (corner.vdd - develop(corner, time_ns)[0])


def latch_split_mv(corner):
    """The latch nodes' split when SAE starts: the low node's fall, less the share of it that the high node
    follows through their coupling."""
    return 1000 * (corner.vdd - develop(corner, corner.latch_sample_ns)[1]) * (1 - corner.high_node_pull)


def split_mv(corner):
    """The split that the amplifier decides on: the smaller of the bitline split at SAE and the latch's."""
    return min(bitline_split_mv(corner, corner.develop_ns), latch_split_mv(corner))


# read failure

def tail(margin):
    """The normal upper tail Q(margin), taken at TAIL_LIMIT_SIGMA beyond it, where it is only a bound."""
    return 0.5 * math.erfc(min(margin, TAIL_LIMIT_SIGMA) / math.sqrt(2))


@dataclass
class Failure:
    """Chance of a wrong read, per read and column and per read of the macro, and the smallest margin.
    Where the margin passes TAIL_LIMIT_SIGMA the two chances are bounds (bounded)."""
    margin_sigma: float
    column: float
    macro: float

    @property
    def bounded(self):
        return self.margin_sigma > TAIL_LIMIT_SIGMA

    def words(self):
        column, macro = f"{self.column:.2g} a read and column", f"{self.macro:.2g} a read of the macro"
        if self.bounded:
            return (f"below {column}, below {macro} (margin {self.margin_sigma:.1f} sigma; the Gaussian tail "
                    f"is not taken beyond {TAIL_LIMIT_SIGMA:g} sigma)")
        return f"{column}, {macro} (margin {self.margin_sigma:.1f} sigma)"


def failure(split, mean, sigma, read1):
    """Chance a read goes wrong, per column and for the 16 columns of the macro.

    A 1 is read wrong when the offset is above +split, a 0 when it is below -split. A data value whose
    margin passes TAIL_LIMIT_SIGMA counts at the limit's tail, so a figure never rests on the tail beyond
    it; that adds at most Q(8), 6.2e-16, to a figure whose smallest margin is inside it.
    """
    if not 0 <= read1 <= 1:
        raise ModelError(f"a read-1 fraction of {read1} is outside 0 to 1")
    if not sigma > 0:
        raise ModelError(f"an offset sigma of {sigma} mV is not above 0")
    margins = [(weight, margin) for weight, margin in ((read1, (split - mean) / sigma),
                                                      (1 - read1, (split + mean) / sigma)) if weight > 0]
    column = sum(weight * tail(margin) for weight, margin in margins)
    # 1 - (1 - p)^16 without losing a small p
    macro = -math.expm1(COLUMNS * math.log1p(-column)) if column < 1 else 1.0
    return Failure(min(margin for _, margin in margins), column, macro)


@dataclass
class Spec:
    """Offset at time zero and aged under the workload, the split at SAE and the chance of a wrong read."""
    corner: str
    sigma_mv: float
    split_mv: float
    mean_mv: dict
    spec_mv: dict
    failure: dict


def spec(corner, skew, read1):
    """Offset spec at time zero and aged under read1, the split at SAE and the read failure rate of each."""
    if not 0 <= read1 <= 1:
        raise ModelError(f"a read-1 fraction of {read1} is outside 0 to 1")
    built_in = built_in_mv(skew, corner.veff)
    means = {"time zero": built_in, "aged": built_in + aged_shift_mv(corner, read1)}
    sigma = total_sigma_mv(corner)
    split = split_mv(corner)
    return Spec(corner.name, sigma, split, means,
                {age: abs(mean) + SPEC_SIGMAS * sigma for age, mean in means.items()},
                {age: failure(split, mean, sigma, read1) for age, mean in means.items()})


# parameters

def number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is missing or not a number")
    return float(value)


def read_table(table, keys, where):
    """Two lists of equal length, of at least two numbers each, the first rising."""
    lists = []
    for key in keys:
        values = table.get(key)
        if not isinstance(values, list) or len(values) < 2:
            raise ModelError(f"{where}: {key} is missing or not a list of two numbers or more")
        lists.append([number({"value": value}, "value", f"{where}, {key}") for value in values])
    xs, ys = lists
    if len(xs) != len(ys):
        raise ModelError(f"{where}: {keys[0]} has {len(xs)} values and {keys[1]} {len(ys)}")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise ModelError(f"{where}: {keys[0]} does not rise")
    return dict(zip(keys, lists))


def read_corner(name, table, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: corner {name} is not a table")
    groups = table.get("sensitivity")
    if not isinstance(groups, dict) or not groups:
        raise ModelError(f"{where}: corner {name} has no sensitivity table")
    missing = [group for group in READ1_GROUPS + READ0_GROUPS if group not in groups]
    if missing:
        raise ModelError(f"{where}: corner {name} has no sensitivity of {', '.join(missing)}")
    tables = {}
    for key in ("sensitivity", "fingers", "finger_sigma_mv"):
        part = table.get(key)
        if not isinstance(part, dict) or set(part) != set(groups):
            raise ModelError(f"{where}: corner {name}: {key} does not list the same groups as sensitivity")
        tables[key] = {group: number(part, group, f"{where}, {name}.{key}") for group in groups}
    if any(count < 1 for count in tables["fingers"].values()):
        raise ModelError(f"{where}: corner {name} has a group of no fingers")
    values = {key: number(table, key, f"{where}, corner {name}") for key, unit in CORNER_KEYS.items()
              if not isinstance(unit, dict)}
    for keys in TABLES:
        values |= read_table(table, keys, f"{where}, corner {name}")
    corner = Corner(name=name, **values, **tables)
    if (corner.bitline_ff <= 0 or corner.latch_ff < 0 or not 0 <= corner.high_node_pull < 1 or corner.vdd <= 0
            or corner.latch_tau_ns <= 0 or corner.pass_vth >= corner.vdd
            or corner.isolation_end_ns <= corner.isolation_start_ns):
        raise ModelError(f"{where}: corner {name} has a bitline capacitance, supply, time constant, pass gate "
                         "threshold or SAISO edge out of range")
    if min(corner.cell_current_ua) < 0 or min(corner.cell_gate_v) < 0:
        raise ModelError(f"{where}: corner {name} has a cell current or wordline level below 0")
    if not corner.wordline_ns[0] < 0 < corner.wordline_ns[-1]:
        raise ModelError(f"{where}: corner {name}: the wordline table does not span its half-VDD crossing at 0 ns")
    return corner


def read_parameters_text(text, where):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{where} is not a readable parameter file: {error}") from None
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise ModelError(f"{where} has no [corner.NAME] tables")
    return {name: read_corner(name, table, where) for name, table in corners.items()}


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"no parameter file {path}; make model-parameters writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not a readable parameter file: {error}") from None
    return read_parameters_text(text, str(path))


# command

def print_spec(result, skew, read1):
    print(f"corner {result.corner}, skew ratio {skew:g}, read-1 fraction {read1:g}; aged means "
          f"{AGING_MV:g} mV of threshold shift at a stress duty of 1")
    print(f"offset sigma {result.sigma_mv:.2f} mV, mismatch and the input noise estimate")
    for age in ("time zero", "aged"):
        print(f"offset spec {age}: {result.spec_mv[age]:.2f} mV (mean {result.mean_mv[age]:+.2f} mV + "
              f"{SPEC_SIGMAS:g} sigma)")
    print(f"bitline split at SAE: {result.split_mv:.1f} mV")
    for age in ("time zero", "aged"):
        print(f"read failure rate {age}: {result.failure[age].words()}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m wursense.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("spec", help="offset spec, bitline split and read failure rate")
    command.add_argument("--skew", type=float, required=True, help="skew ratio n Cd / CL, 0 or more")
    command.add_argument("--read1", type=float, required=True, help="share of reads that read a 1, 0 to 1")
    command.add_argument("--corner", default="tt")
    command.add_argument("--parameters", type=Path, default=PARAMETERS)
    args = parser.parse_args(argv)

    try:
        if not math.isfinite(args.skew) or args.skew < 0:
            raise ModelError(f"--skew {args.skew} must be 0 or more")
        if not math.isfinite(args.read1) or not 0 <= args.read1 <= 1:
            raise ModelError(f"--read1 {args.read1} must be from 0 to 1")
        corners = read_parameters(args.parameters)
        if args.corner not in corners:
            raise ModelError(f"unknown corner {args.corner}; {args.parameters} has {', '.join(corners)}")
        result = spec(corners[args.corner], args.skew, args.read1)
    except ModelError as error:
        print(f"wursense.model: {error}", file=sys.stderr)
        return 1
    print_spec(result, args.skew, args.read1)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
