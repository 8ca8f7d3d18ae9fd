"""Access schedules of the pattern and powerdown benches, shared by the stimulus writer and the measurements."""
from dataclasses import dataclass, field

PERIOD_NS = 10.0
WORDS = 16
BITS = 16
INPUT_DELAY_NS = 1.0
PD_RELEASE_NS = 2.0
RESET_RELEASE_NS = 3.0


@dataclass
class Access:
    edge: int
    write: bool
    address: int
    data: int


@dataclass
class Schedule:
    name: str
    edges: list
    accesses: list
    end_ns: float
    pd_high: list = field(default_factory=list)
    discharge: list = field(default_factory=list)
    idle_inputs: tuple = (0, 0, 0, 0)
    wake_inputs: tuple = None
    current_window: tuple = None
    pd_release_ns: float = None
    # edges of the reads whose sense timing and holding bits are measured, which the bench resolves
    # finely; None is every read
    resolved: tuple = None

    def reads(self):
        return [access for access in self.accesses if not access.write]

    def resolved_reads(self):
        return [access for access in self.reads() if self.resolved is None or access.edge in self.resolved]

    def access_at(self, edge):
        for access in self.accesses:
            if access.edge == edge:
                return access
        return None


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def address_word(word):
    """{~A, A, ~A, A}: every word differs from every other."""
    nibble = word & 0xF
    inverse = ~word & 0xF
    return (inverse << 12) | (nibble << 8) | (inverse << 4) | nibble


def pattern():
    edges = [PERIOD_NS * (index + 1) for index in range(65)]
    accesses = []
    for word in range(WORDS):
        accesses.append(Access(1 + word, True, word, checkerboard(word)))
        accesses.append(Access(17 + word, False, word, checkerboard(word)))
        accesses.append(Access(33 + word, True, word, ~checkerboard(word) & 0xFFFF))
        accesses.append(Access(49 + word, False, word, ~checkerboard(word) & 0xFFFF))
    accesses.sort(key=lambda access: access.edge)
    # Rows 0 and 15 in both polarities, which include the first read of each pattern, the read that
    # holds every bit of Q (49) and the last read, and three reads of 0x5555 after 0xAAAA with another
    # access to follow, the slowest by up to 17 ps at ss_cold. A run with every read resolved showed
    # that these set the sense figures at every locked corner (make resolved); the other reads count
    # wrong bits only.
    return Schedule("pattern", edges, accesses, edges[-1] + PERIOD_NS, resolved=(17, 19, 32, 49, 54, 56, 64))


POWERDOWN_WORD = 5
WAKE_ADDRESS = 9
STOP_NS = 40.0


def powerdown():
    edges = [PERIOD_NS * (index + 1) for index in range(19)]
    edges += [PERIOD_NS * (index + 1) + STOP_NS for index in range(19, 48)]
    data = {word: address_word(word) for word in range(WORDS)}
    accesses = [Access(1 + word, True, word, data[word]) for word in range(WORDS)]
    # one more write on the edge that first samples PD high
    data[POWERDOWN_WORD] = ~data[POWERDOWN_WORD] & 0xFFFF
    accesses.append(Access(17, True, POWERDOWN_WORD, data[POWERDOWN_WORD]))
    order = [POWERDOWN_WORD] + [word for word in range(WORDS) if word != POWERDOWN_WORD]
    # Q must hold its bits through a read of the same word, and through one that shares half of them
    # (0x0F0F, then 0x5A5A)
    order += [order[-1], POWERDOWN_WORD]
    for offset, word in enumerate(order):
        accesses.append(Access(30 + offset, False, word, data[word]))
    release = edges[28] + PD_RELEASE_NS
    return Schedule(
        "powerdown",
        edges,
        accesses,
        edges[47] + PERIOD_NS,
        pd_high=[(edges[16] + INPUT_DELAY_NS, release)],
        # VDDP is discharged while the clock is stopped and then left to settle where leakage holds it
        discharge=[(edges[18] + 6.0, edges[18] + 36.0)],
        # a write of zeros to word 9 held through power-down and wake-up, which must be ignored
        wake_inputs=(1, 1, WAKE_ADDRESS, 0x0000),
        current_window=(edges[23], edges[28]),
        pd_release_ns=release,
        resolved=(46, 47),
    )


SCHEDULES = {"pattern": pattern, "powerdown": powerdown}
