"""Setup and hold searches: the step log checks, the judgement of each step and the stimulus they move."""

import tempfile
import unittest
from pathlib import Path

from wursense import setup_hold
from wursense.setup_hold import SetupHoldError
from wursense.waveform import read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / f"setup_hold_{name}").read_text()


def search(name):
    return next(item for item in setup_hold.build().searches if item.name == name)


def code_for(item, offset_ns):
    return round((offset_ns - item.low_ns) / setup_hold.RESOLUTION_NS)


def synthetic_log(thresholds, corner="tt", vdd=1.8, skew_ns=0.03):
    """A step log of one search per input and kind, each passing from its threshold code up."""
    schedule = setup_hold.build()
    chosen = {}
    for item in schedule.searches:
        chosen.setdefault((item.input, item.kind), item)
    items = list(chosen.values())
    lines = setup_hold.header_lines(setup_hold.Schedule([], {}, items), corner, vdd)
    bounds = {item.name: [0, setup_hold.CODES] for item in items}
    for index in range(2 + setup_hold.midpoint_steps()):
        for item in items:
            if index == 0:
                code = 0
            elif index == 1:
                code = setup_hold.CODES
            else:
                code = sum(bounds[item.name]) // 2
            passed = code >= thresholds[item.input, item.kind]
            if index >= 2:
                bounds[item.name][1 if passed else 0] = code
            expected = "1111000011110000"
            token = f"q@{item.edge}={expected}/{expected if passed else '0000111100001111'}"
            lines.append(setup_hold.step_line(index, item, code, item.offset_ns(code) + skew_ns, [token]))
    return "\n".join(lines) + "\n"


class KnownLog(unittest.TestCase):
    def test_bisection_ends_at_the_known_codes(self):
        corner, vdd, results = setup_hold.check_log(case("known.log"))
        self.assertEqual((corner, vdd), ("tt", 1.8))
        setup = results["a_setup_read"]
        self.assertEqual(setup.code, 37)
        self.assertAlmostEqual(setup.pin_ns, 0.1267, places=6)
        self.assertAlmostEqual(setup.failing_pin_ns, 0.1067, places=6)
        hold = results["pd_hold_fall"]
        self.assertEqual(hold.code, 10)
        self.assertAlmostEqual(hold.pin_ns, -0.0798, places=6)
        self.assertAlmostEqual(hold.failing_pin_ns, -0.0998, places=6)

    def test_bracket_that_does_not_hold_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "bracket of a_setup_read does not hold"):
            setup_hold.check_log(case("bracket.log"))

    def test_garbled_log_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "line 9"):
            setup_hold.check_log(case("garbled.log"))

    def test_verdict_that_disagrees_with_its_checks_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "the checks give fail, the line says pass"):
            setup_hold.check_log(case("verdict.log"))

    def test_step_off_the_midpoint_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "not the midpoint of 32 and 64"):
            setup_hold.check_log(case("midpoint.log"))

    def test_truncated_log_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "should have 8"):
            setup_hold.check_log(case("short.log"))

    def test_outcome_neither_intended_nor_failing_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "neither the intended nor the failing"):
            setup_hold.check_log(case("unexpected.log"))

    def test_missing_and_empty_logs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            lines, failures = setup_hold.table([folder])
            self.assertEqual(len(failures), 1)
            self.assertIn("failed", lines[2])
        with self.assertRaisesRegex(SetupHoldError, "empty"):
            setup_hold.check_log("")


class Judgement(unittest.TestCase):
    def test_words_and_bits(self):
        self.assertEqual(setup_hold.token_verdict("q@20=0011001100110011/0011001100110011"), "pass")
        self.assertEqual(setup_hold.token_verdict("q@20=0011001100110011/0011001100110111"), "fail")
        self.assertEqual(setup_hold.token_verdict("q@20=0011001100110011/00110011001100x1"), "fail")
        self.assertEqual(setup_hold.token_verdict("q@9.4=1/1"), "pass")
        self.assertEqual(setup_hold.token_verdict("q@9.4=1/0"), "fail")

    def test_q_must_hold_a_resolved_word(self):
        self.assertEqual(setup_hold.token_verdict("same@3=0000111100001111/0000111100001111"), "pass")
        self.assertEqual(setup_hold.token_verdict("same@3=0000111100001111/0000000011111111"), "fail")
        self.assertEqual(setup_hold.token_verdict("same@3=00001111000011x1/00001111000011x1"), "fail")

    def test_ready_intended_failing_or_neither(self):
        self.assertEqual(setup_hold.token_verdict("ready@21=01|11/01"), "pass")
        self.assertEqual(setup_hold.token_verdict("ready@21=01|11/11"), "fail")
        self.assertEqual(setup_hold.token_verdict("ready@21=01|11/00"), "error")
        self.assertEqual(setup_hold.token_verdict("ready@20=0|1/1"), "fail")
        self.assertEqual(setup_hold.verdict(["ready@21=01|11/01", "q@9.4=1/0"]), "fail")
        self.assertEqual(setup_hold.verdict(["ready@21=01|11/00", "q@9.4=1/0"]), "error")

    def test_malformed_checks_raise(self):
        for token in ("q@20=0011/0011", "ready@21=01|01/01", "ready@21=01|1/01", "q@20=0011001100110011",
                      "bus@20=0/0", "q@9.4=x/x"):
            with self.assertRaises(SetupHoldError, msg=token):
                setup_hold.token_verdict(token)


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.wave = read(CASES / "setup_hold_wave.dat")

    def test_setup_at_the_pins(self):
        # CLK crosses 0.9 V at 25.15 ns and EN falls through it at 24.00 ns
        item = search("en_setup_idle")
        self.assertAlmostEqual(setup_hold.pin_offset_ns(item, self.wave, 1.8, code_for(item, 1.0)), 1.15, places=6)

    def test_hold_at_the_pins(self):
        # EN rises through 0.9 V at 25.40 ns, after CLK
        item = search("en_hold_idle")
        item.edge = 2
        self.assertAlmostEqual(setup_hold.pin_offset_ns(item, self.wave, 1.8, code_for(item, 0.25)), 0.25, places=6)

    def test_edge_of_the_wrong_direction_is_not_taken(self):
        item = search("en_setup_access")
        item.edge = 2
        with self.assertRaisesRegex(SetupHoldError, "does not change"):
            setup_hold.pin_offset_ns(item, self.wave, 1.8, code_for(item, 1.0))

    def test_q_and_ready_samples(self):
        # Q holds 0x3333 at 34.5 ns except bit 6, which is at mid-rail
        self.assertEqual(setup_hold.q_text(self.wave, 2, 1.8), "001100110x110011")
        self.assertEqual(setup_hold.ready_text(self.wave, 2, 2, 1.8), "10")


class Stimulus(unittest.TestCase):
    def test_setup_and_hold_changes_sit_at_their_offsets(self):
        schedule = setup_hold.build()
        codes = {item.name: 20 for item in schedule.searches}
        setup, hold = search("we_setup_write"), search("we_hold_write")
        changes = setup_hold.transitions(schedule, "WE", codes)
        moved_up = setup_hold.edge_ns(setup.edge) - setup.offset_ns(20)
        moved_down = setup_hold.edge_ns(hold.edge) + hold.offset_ns(20)
        self.assertIn((moved_up, 1), changes)
        self.assertIn((moved_down, 0), changes)
        before = [level for time, level in changes if time < moved_up]
        self.assertEqual(before[-1], 0)

    def test_ticks_cover_every_tested_edge_only(self):
        schedule = setup_hold.build()
        words = setup_hold.tick_line(schedule).split()
        self.assertEqual(words[:4], ["VTICK", "tick", "0", "pwl(0n"])
        times = [float(word.rstrip("n")) for word in words[5::2]]
        tested = sorted({item.edge for item in schedule.searches})
        self.assertEqual(len(times), 111 * len(tested))
        self.assertAlmostEqual(times[0], setup_hold.edge_ns(tested[0]) - 0.3)
        self.assertAlmostEqual(times[110], setup_hold.edge_ns(tested[0]) + 0.8)
        self.assertAlmostEqual(times[1] - times[0], 0.01)
        self.assertNotIn(1, tested)
        self.assertFalse(any(abs(time - setup_hold.edge_ns(1)) < 1 for time in times))

    def test_changes_inside_a_ramp_are_refused(self):
        with self.assertRaisesRegex(SetupHoldError, "inside the ramp"):
            setup_hold.pwl([(0.0, 0), (1.0, 1), (1.1, 0)], 1.8, "EN")

    def test_fixture_drivers_and_loads_only(self):
        lines = setup_hold.fixture_lines()
        self.assertEqual(len(lines), 27 + 32)
        self.assertTrue(all(line.split()[0][:2] in ("XB", "XQ", "CQ") for line in lines))

    def test_fixture_without_a_driver_fails(self):
        original = setup_hold.FIXTURE
        try:
            setup_hold.FIXTURE = CASES / "setup_hold_fixture_no_pd.spice"
            with self.assertRaisesRegex(SetupHoldError, "does not drive every input pin"):
                setup_hold.fixture_lines()
        finally:
            setup_hold.FIXTURE = original


class Figures(unittest.TestCase):
    THRESHOLDS = {("A", "setup"): 40, ("A", "hold"): 30, ("D", "setup"): 12, ("D", "hold"): 33,
                  ("EN", "setup"): 21, ("EN", "hold"): 31, ("WE", "setup"): 25, ("WE", "hold"): 35,
                  ("PD", "setup"): 18, ("PD", "hold"): 29}

    def expected(self, name, kind):
        return setup_hold.LOW_NS[name, kind] + self.THRESHOLDS[name, kind] * setup_hold.RESOLUTION_NS + 0.03

    def test_each_input_and_the_largest_hold(self):
        _, _, results = setup_hold.check_log(synthetic_log(self.THRESHOLDS))
        found = setup_hold.figures(results)
        for name, kind in self.THRESHOLDS:
            self.assertAlmostEqual(found[f"{name.lower()}_{kind}_ns"], self.expected(name, kind), places=6)
        largest = max(self.expected(name, "hold") for name in setup_hold.INPUTS)
        self.assertAlmostEqual(found["hold_largest_ns"], largest, places=6)

    def test_worst_is_the_largest_in_either_order(self):
        _, _, results = setup_hold.check_log(synthetic_log(self.THRESHOLDS))
        first, second = search("a_setup_read"), search("a_setup_write")
        for values in ((0.1, 0.3), (0.3, 0.1)):
            picked = dict(results)
            for item, value in zip((first, second), values):
                picked[item.name] = setup_hold.Result(setup_hold.Declared(item.name, "A", "setup", 0.0), 1, value, 0)
            self.assertAlmostEqual(setup_hold.figures(picked)["a_setup_ns"], 0.3)

    def test_log_without_an_input_fails(self):
        _, _, results = setup_hold.check_log(case("known.log"))
        with self.assertRaisesRegex(SetupHoldError, "no hold search of A"):
            setup_hold.figures(results)

    def test_table_of_three_corners_one_without_its_cpu_record(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner, seconds in (("ss_cold", "1500.0"), ("ff_hot", "960.0"), ("tt", "1200.0")):
                Path(folder, corner).mkdir()
                Path(folder, corner, "steps.log").write_text(synthetic_log(self.THRESHOLDS, corner))
                if corner != "tt":
                    Path(folder, corner, "cpu_seconds.txt").write_text(seconds + "\n")
            lines, failures = setup_hold.table([Path(folder, corner) for corner in ("ss_cold", "ff_hot", "tt")])
        self.assertEqual(lines[0], "| Input | ss_cold | ff_hot | tt |")
        hold = max(self.expected(name, "hold") for name in setup_hold.INPUTS)
        self.assertIn(f"| largest hold, ns | {hold:.3f} | {hold:.3f} | failed |", lines)
        self.assertIn("| CPU minutes | 25.000 | 16.000 | failed |", lines)
        self.assertEqual(len(failures), 1)
        self.assertIn("cpu_seconds.txt", failures[0])


if __name__ == "__main__":
    unittest.main()
