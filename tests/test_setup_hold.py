"""Setup and hold searches: the step log checks, the judgement of each step and the stimulus they move."""

import re
import tempfile
import unittest
from pathlib import Path

from wursense import setup_hold, waveform
from wursense.setup_hold import SetupHoldError
from wursense.waveform import WaveformError, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / f"setup_hold_{name}").read_text()


def search(name):
    return next(item for item in setup_hold.build().searches if item.name == name)


def code_for(item, offset_ns):
    return round((offset_ns - item.low_ns) / setup_hold.RESOLUTION_NS)


def level_at(changes, time):
    return [level for moment, level in changes if moment <= time][-1]


def address_at(levels):
    return sum(levels[f"A{bit}"] << bit for bit in range(4))


def synthetic_log(thresholds, corner="tt", vdd=1.8, skew_ns=0.03):
    """A step log of one search per input and kind, each passing from its threshold code up, and the
    access line."""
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
            found = [f"q@{item.edge}={expected}/{expected if passed else '0000111100001111'}"]
            if item.input == "A":
                found.append(f"wl@{item.edge}.0=0.300/1:0.010")
            lines.append(setup_hold.step_line(index, item, code, item.offset_ns(code) + skew_ns, found))
    code = min(setup_hold.CODES, bounds[setup_hold.ACCESS_SEARCH][1] + setup_hold.ACCESS_MARGIN)
    lines.append(setup_hold.access_line(setup_hold.ACCESS_SEARCH, code, 1.8, 1.5))
    return "\n".join(lines) + "\n"


class KnownLog(unittest.TestCase):
    def test_bisection_ends_at_the_known_codes(self):
        corner, vdd, results, access = setup_hold.check_log(case("known.log"))
        self.assertEqual((corner, vdd), ("tt", 1.8))
        setup = results["a_setup_read"]
        self.assertEqual(setup.code, 37)
        self.assertAlmostEqual(setup.pin_ns, 0.1267, places=6)
        self.assertAlmostEqual(setup.failing_pin_ns, 0.1067, places=6)
        hold = results["pd_hold_fall"]
        self.assertEqual(hold.code, 10)
        self.assertAlmostEqual(hold.pin_ns, -0.0798, places=6)
        self.assertAlmostEqual(hold.failing_pin_ns, -0.0998, places=6)
        self.assertEqual((access.name, access.code), ("a_setup_read", 38))
        self.assertAlmostEqual(access.at_setup_ns, 1.8123, places=6)
        self.assertAlmostEqual(access.reference_ns, 1.5021, places=6)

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


class Wordlines(unittest.TestCase):
    def test_wordline_above_its_limit_fails_a_step_whose_word_is_right(self):
        # code 34 reads the right word with wordline 0 at 0.318 V, so the search ends on 35
        _, _, results, access = setup_hold.check_log(case("wordline.log"))
        setup = results["a_setup_read"]
        self.assertEqual(setup.code, 35)
        self.assertAlmostEqual(setup.pin_ns, 0.4112, places=6)
        self.assertAlmostEqual(setup.failing_pin_ns, 0.3912, places=6)
        self.assertEqual(results["pd_hold_fall"].code, 10)
        self.assertEqual(access.code, 36)

    def test_garbled_wordline_check_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "not a wordline check"):
            setup_hold.check_log(case("wordline_garbled.log"))

    def test_address_search_that_drops_its_wordline_check_fails(self):
        text = case("wordline.log").replace(" wl@18.2=0.300/0:0.041", "")
        with self.assertRaisesRegex(SetupHoldError, "line 12: the checks of a_setup_read differ"):
            setup_hold.check_log(text)
        text = re.sub(r" wl@18\.2=\S+", "", case("wordline.log"))
        with self.assertRaisesRegex(SetupHoldError, "a_setup_read does not check the wordlines once"):
            setup_hold.check_log(text)


class ReadBack(unittest.TestCase):
    def test_changed_word_fails_that_search_alone(self):
        # at code 34 every wordline stays low but word 6 reads back one bit changed
        _, _, results, _ = setup_hold.check_log(case("readback.log"))
        write = results["a_setup_write"]
        self.assertEqual(write.code, 35)
        self.assertAlmostEqual(write.pin_ns, 0.4088, places=6)
        self.assertAlmostEqual(write.failing_pin_ns, 0.3888, places=6)
        self.assertEqual(results["a_hold_read"].code, 10)
        self.assertEqual(results["a_setup_read"].code, 37)

    def test_read_back_without_every_word_fails(self):
        text = re.sub(r" word@38\.15=\S+", "", case("readback.log"))
        with self.assertRaisesRegex(SetupHoldError, "a_setup_write does not read back every word once"):
            setup_hold.check_log(text)


class AccessLine(unittest.TestCase):
    def test_missing_access_line_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "no access line"):
            setup_hold.check_log(case("access_missing.log"))

    def test_garbled_access_line_fails(self):
        with self.assertRaisesRegex(SetupHoldError, "line 20 is not understood"):
            setup_hold.check_log(case("access_garbled.log"))

    def test_access_line_off_the_passing_code_fails(self):
        # the access step keeps a code of margin, so the passing code itself is off
        with self.assertRaisesRegex(SetupHoldError, "a_setup_read at code 35, and its search ended on code 35, "
                                                    "so it should be 36"):
            setup_hold.check_log(case("access_code.log"))

    def test_access_line_of_another_search_or_before_a_step_fails(self):
        text = case("wordline.log").replace("access a_setup_read", "access pd_hold_fall")
        with self.assertRaisesRegex(SetupHoldError, "line 20 is not the access line"):
            setup_hold.check_log(text)
        lines = case("wordline.log").splitlines()
        with self.assertRaisesRegex(SetupHoldError, "line 20 follows the access line"):
            setup_hold.check_log("\n".join(lines[:18] + lines[19:] + lines[18:19]))
        text = case("wordline.log").replace("reference_ns 1.4907", "reference_ns -1.4907")
        with self.assertRaisesRegex(SetupHoldError, "not a positive number"):
            setup_hold.check_log(text)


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

    def test_wordlines_up_to_the_limit_pass(self):
        self.assertEqual(setup_hold.token_verdict("wl@18.2=0.300/13:0.300"), "pass")
        self.assertEqual(setup_hold.token_verdict("wl@18.2=0.300/13:-0.002"), "pass")
        self.assertEqual(setup_hold.token_verdict("wl@18.2=0.300/13:0.301"), "fail")
        self.assertEqual(setup_hold.verdict(["q@18=0000000011111111/0000000011111111", "wl@18.2=0.300/0:1.794"]),
                         "fail")

    def test_read_back_against_what_the_word_held(self):
        self.assertEqual(setup_hold.token_verdict("word@29.6=0000111100001111/0000111100001111"), "pass")
        self.assertEqual(setup_hold.token_verdict("word@29.6=0000111100001111/0000111100001101"), "fail")
        self.assertEqual(setup_hold.token_verdict("word@29.6=0000111100001111/00001111000011x1"), "fail")
        self.assertEqual(setup_hold.token_verdict("word@33.10=11001100110x1100/1100110011001100"), "error")

    def test_malformed_checks_raise(self):
        for token in ("q@20=0011/0011", "ready@21=01|01/01", "ready@21=01|1/01", "q@20=0011001100110011",
                      "bus@20=0/0", "q@9.4=x/x",
                      "wl@18.2=0.300/2:0.010", "wl@18.2=0.250/13:0.010", "wl@18.2=0.300/13:0.0x0",
                      "wl@18.16=0.300/13:0.010", "wl@18.2=0.300/16:0.010", "wl@18.2=0.300/0.010", "wl@18=0.300/1:0.010",
                      "word@29.6=000011110000111/000011110000111", "word@29.16=0000111100001111/0000111100001111",
                      "word@29=0000111100001111/0000111100001111"):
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


class AddressPins(unittest.TestCase):
    def setUp(self):
        self.wave = read(CASES / "setup_hold_wordlines.dat")

    def test_several_pins_set_up_from_the_last_to_change(self):
        # from 5 to 10: A0 and A2 fall through 0.9 V at 24.70 ns, A1 rises at 24.70 ns and A3 at 24.85 ns,
        # and CLK crosses at 25.10 ns
        item = setup_hold.Search("a_test", "A", "setup", 2, setup_hold.address_pins(5), [])
        self.assertAlmostEqual(setup_hold.pin_offset_ns(item, self.wave, 1.8, code_for(item, 0.3)), 0.25, places=6)

    def test_a_pin_that_does_not_move_fails(self):
        item = setup_hold.Search("a_test", "A", "setup", 2, setup_hold.address_pins(1), [])
        with self.assertRaisesRegex(SetupHoldError, "A2 does not change"):
            setup_hold.pin_offset_ns(item, self.wave, 1.8, code_for(item, 0.3))

    def test_highest_other_wordline_in_the_cycle(self):
        # wordline 6 is selected; 9 peaks at 0.42 V and 14 at 0.2 V, and 3 is high only before 25 ns
        # and after 35 ns, outside the cycle of edge 2
        check = setup_hold.Check("wl", 2, address=6)
        self.assertEqual(setup_hold.wordline_token(check, self.wave), "wl@2.6=0.300/9:0.420")
        self.assertEqual(setup_hold.token_verdict(setup_hold.wordline_token(check, self.wave)), "fail")
        check = setup_hold.Check("wl", 2, address=9)
        self.assertEqual(setup_hold.wordline_token(check, self.wave), "wl@2.9=0.300/6:1.800")

    def test_missing_wordline_trace_fails(self):
        columns = dict(self.wave.columns)
        del columns["v(xdut.wl11)"]
        with self.assertRaisesRegex(WaveformError, "no trace named v\\(xdut.wl11\\)"):
            setup_hold.wordline_token(setup_hold.Check("wl", 2, address=6), waveform.Waveforms(self.wave.time, columns))


class AccessTime(unittest.TestCase):
    def setUp(self):
        self.wave = read(CASES / "setup_hold_access.dat")

    def without(self, *times_ns):
        keep = [index for index, time in enumerate(self.wave.time)
                if not any(abs(time - moment * 1e-9) < 1e-15 for moment in times_ns)]
        return waveform.Waveforms([self.wave.time[index] for index in keep],
                         {name: [values[index] for index in keep] for name, values in self.wave.columns.items()})

    def test_clock_to_the_last_toggling_bit(self):
        # CLK crosses 0.9 V at 25.10 ns; Q4 to Q10 toggle at 26.41 ns and Q11 at 26.61 ns
        self.assertAlmostEqual(setup_hold.read_access_ns(self.wave, 2, 1.8), 1.51, places=6)

    def test_long_solver_step_across_a_crossing_is_refused(self):
        with self.assertRaisesRegex(SetupHoldError, "not resolved: a 200 ps solver step across Q11"):
            setup_hold.read_access_ns(self.without(26.60, 26.61), 2, 1.8)
        with self.assertRaisesRegex(SetupHoldError, "not resolved: a 200 ps solver step across CLK"):
            setup_hold.read_access_ns(self.without(25.09, 25.10, 25.11), 2, 1.8)

    def test_unresolved_or_quiet_q_fails(self):
        columns = dict(self.wave.columns)
        columns["v(q11)"] = columns["v(q11)"][:-2] + [0.9, 0.9]
        with self.assertRaisesRegex(SetupHoldError, "between its rails"):
            setup_hold.read_access_ns(waveform.Waveforms(self.wave.time, columns), 2, 1.8)
        quiet = {name: [values[0]] * len(values) if name != "v(clk)" else values
                 for name, values in self.wave.columns.items()}
        with self.assertRaisesRegex(SetupHoldError, "no bit of Q toggles"):
            setup_hold.read_access_ns(waveform.Waveforms(self.wave.time, quiet), 2, 1.8)
        with self.assertRaisesRegex(SetupHoldError, "no rising CLK"):
            setup_hold.read_access_ns(self.wave, 5, 1.8)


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

    def test_address_setups_move_every_bit_from_the_complement(self):
        schedule = setup_hold.build()
        codes = {item.name: 20 for item in schedule.searches}
        for name, source, target in (("a_setup_read", 13, 2), ("a_setup_write", 3, 12)):
            item = search(name)
            self.assertEqual(source ^ target, 0xF)
            self.assertEqual(address_at(schedule.levels[item.edge]), target)
            start = setup_hold.edge_ns(item.edge - 1) + setup_hold.CHANGE_NS
            moment = setup_hold.edge_ns(item.edge) - item.offset_ns(20)
            rising = []
            for bit in range(4):
                changes = setup_hold.transitions(schedule, f"A{bit}", codes)
                self.assertEqual(level_at(changes, start), (source >> bit) & 1, f"{name} A{bit}")
                self.assertEqual(level_at(changes, moment - 1e-6), (source >> bit) & 1, f"{name} A{bit}")
                self.assertEqual(level_at(changes, moment), (target >> bit) & 1, f"{name} A{bit}")
                self.assertEqual(level_at(changes, setup_hold.edge_ns(item.edge) + setup_hold.CHANGE_NS - 1e-6),
                                 (target >> bit) & 1, f"{name} A{bit}")
                rising.append((target >> bit) & 1)
            self.assertIn(0, rising)
            self.assertIn(1, rising)

    def test_address_changes_sit_in_pwl_order(self):
        schedule = setup_hold.build()
        for code in (0, 37, setup_hold.CODES):
            codes = {item.name: code for item in schedule.searches}
            for bit in range(4):
                changes = setup_hold.transitions(schedule, f"A{bit}", codes)
                self.assertEqual(changes, sorted(changes, key=lambda change: change[0]))
                times = [float(word.rstrip("n")) for word in setup_hold.pwl(changes, 1.8, f"A{bit}").split()[::2]]
                self.assertEqual(times, sorted(times))

    def test_address_holds_return_a0_after_the_edge(self):
        schedule = setup_hold.build()
        codes = {item.name: 30 for item in schedule.searches}
        changes = setup_hold.transitions(schedule, "A0", codes)
        for name in ("a_hold_write", "a_hold_read"):
            item = search(name)
            moment = setup_hold.edge_ns(item.edge) + item.offset_ns(30)
            self.assertEqual(level_at(changes, moment - 1e-6), 0)
            self.assertEqual(level_at(changes, moment), 1)

    def test_every_address_search_checks_the_wordlines_of_its_access(self):
        schedule = setup_hold.build()
        for item in schedule.searches:
            wordlines = [check for check in item.checks if check.kind == "wl"]
            if item.input != "A":
                self.assertEqual(wordlines, [])
                continue
            self.assertEqual(len(wordlines), 1, item.name)
            self.assertEqual((wordlines[0].edge, wordlines[0].address),
                             (item.edge, address_at(schedule.levels[item.edge])))

    def test_read_back_of_every_word_after_the_last_other_read(self):
        schedule = setup_hold.build()
        write = search("a_setup_write")
        reads = [check for check in write.checks if check.kind == "word"]
        self.assertEqual(sorted(check.address for check in reads), list(range(16)))
        self.assertEqual([check.edge for check in reads], list(range(write.edge + 1, write.edge + 17)))
        for check in reads:
            levels = schedule.levels[check.edge]
            self.assertEqual((levels["EN"], levels["WE"], address_at(levels)), (1, 0, check.address))
        for item in schedule.searches:
            if item is not write:
                self.assertTrue(all(check.edge < write.edge for check in item.checks if check.kind in ("q", "same")),
                                item.name)

        # what another search may have written is read back against its last read before the write
        written = set()
        for item in schedule.searches:
            levels = schedule.levels[item.edge]
            if item is not write and (levels["WE"] == 1 or "WE" in item.moves):
                written.add(address_at(levels))
                if "A0" in item.moves:
                    written.add(address_at(levels) ^ 1)
        self.assertEqual(written, {10, 11, 12, 13, 14, 15})
        for check in reads:
            levels = schedule.levels[check.reference] if check.reference is not None else None
            if check.address == 12:
                self.assertEqual((check.word, check.reference), (setup_hold.STRAY, None))
            elif check.address in written:
                self.assertLess(check.reference, write.edge)
                self.assertEqual((levels["EN"], levels["WE"], address_at(levels)), (1, 0, check.address))
                later = [edge for edge in range(check.reference + 1, write.edge)
                         if schedule.levels[edge]["EN"] and address_at(schedule.levels[edge]) == check.address]
                self.assertEqual(later, [], check.address)
            else:
                self.assertEqual((check.word, check.reference), (schedule.presets[check.address], None))

    def test_a_stray_write_changes_every_word(self):
        schedule = setup_hold.build()
        self.assertEqual(sorted(schedule.presets), list(range(16)))
        data = [setup_hold.R0, setup_hold.R1, setup_hold.S0, setup_hold.S1, setup_hold.U0, setup_hold.U1,
                setup_hold.W0, setup_hold.W1, 0x0000, 0xFFFF]
        for value in data:
            self.assertEqual(bin(value ^ setup_hold.STRAY).count("1"), 8)
        self.assertTrue(all(value in data for value in schedule.presets.values()))

    def test_reference_read_repeats_the_setup_read(self):
        schedule = setup_hold.build()
        item = search(setup_hold.ACCESS_SEARCH)
        for edge in (item.edge, schedule.reference_edge):
            self.assertEqual(address_at(schedule.levels[edge]), 2)
            self.assertEqual(address_at(schedule.levels[edge - 1]), 13)
            self.assertEqual((schedule.levels[edge - 1]["EN"], schedule.levels[edge - 1]["WE"]), (1, 0))
        self.assertFalse(any(item.edge == schedule.reference_edge for item in schedule.searches))

    def test_access_step_keeps_a_code_of_margin_and_the_others_safe(self):
        names = [item.name for item in setup_hold.build().searches]
        codes = setup_hold.access_codes(names, 14)
        self.assertEqual(codes[setup_hold.ACCESS_SEARCH], 15)
        self.assertEqual({code for name, code in codes.items() if name != setup_hold.ACCESS_SEARCH}, {setup_hold.CODES})
        self.assertEqual(setup_hold.access_codes(names, setup_hold.CODES)[setup_hold.ACCESS_SEARCH], setup_hold.CODES)

    def test_presets_give_both_nodes_and_the_run_starts_from_them(self):
        schedule = setup_hold.build()
        lines = setup_hold.preset_lines(schedule, 1.8)
        self.assertEqual(lines[0], ".ic")
        self.assertEqual(len(lines), 1 + 16 * len(schedule.presets))
        word, data = sorted(schedule.presets.items())[0]
        self.assertEqual(lines[1], f"+ v(xdut.xarr.xc{word}_0.q)={1.8 * (data & 1):g} "
                                   f"v(xdut.xarr.xc{word}_0.qb)={1.8 * (1 - (data & 1)):g}")
        codes = {item.name: 0 for item in schedule.searches}
        tran = [line for line in setup_hold.step_commands(schedule, codes, 1.8, 0) if line.startswith("tran ")]
        self.assertEqual(len(tran), 1)
        self.assertTrue(tran[0].endswith(" uic"))

    def test_ticks_cover_every_tested_edge_and_the_reference_read_only(self):
        schedule = setup_hold.build()
        words = setup_hold.tick_line(schedule).split()
        self.assertEqual(words[:4], ["VTICK", "tick", "0", "pwl(0n"])
        times = [float(word.rstrip("n")) for word in words[5::2]]
        tested = sorted({item.edge for item in schedule.searches})
        ticked = setup_hold.ticked_edges(schedule)
        self.assertEqual(ticked, sorted(tested + [schedule.reference_edge]))
        self.assertEqual(len(times), 181 * len(ticked))
        self.assertAlmostEqual(times[0], setup_hold.edge_ns(ticked[0]) - 1.0)
        self.assertAlmostEqual(times[180], setup_hold.edge_ns(ticked[0]) + 0.8)
        self.assertAlmostEqual(times[1] - times[0], 0.01)
        self.assertNotIn(1, ticked)
        self.assertFalse(any(abs(time - setup_hold.edge_ns(1)) < 1 for time in times))

    def test_access_step_ticks_on_to_the_last_bit_of_q(self):
        schedule = setup_hold.build()
        lines = setup_hold.access_tick_lines(schedule)
        edges = (search(setup_hold.ACCESS_SEARCH).edge, schedule.reference_edge)
        for line, source, edge in zip(lines, setup_hold.ACCESS_TICKS, edges):
            words = line.split()
            self.assertEqual(words[:6], ["alter", f"@{source.lower()}[pwl]", "=", "[", "0n", "0"])
            times = [float(word.rstrip("n")) for word in words[6:-1:2]]
            self.assertAlmostEqual(times[0], setup_hold.edge_ns(edge) + 0.81)
            self.assertAlmostEqual(times[-1], setup_hold.edge_ns(edge) + setup_hold.ACCESS_TICK_END_NS)
            self.assertTrue(all(abs(later - earlier - 0.01) < 1e-6 for earlier, later in zip(times, times[1:])))
            self.assertLessEqual(len(words) - 5, setup_hold.ALTER_VALUES)
        deck = setup_hold.deck_text(schedule, {item.name: 0 for item in schedule.searches}, "h", "n", 1.8)
        for source in setup_hold.ACCESS_TICKS:
            self.assertIn(f"{source} {source.lower()} 0 pwl(0n 0 1n 0)", deck.splitlines())

    def test_alter_too_long_for_ngspice_is_refused(self):
        points = " ".join(f"{time}n 0" for time in range(500))
        with self.assertRaisesRegex(SetupHoldError, "1000 values, over the 990"):
            setup_hold.alter_line("VTICKSETUP", points)

    def test_changes_inside_a_ramp_are_refused(self):
        with self.assertRaisesRegex(SetupHoldError, "inside the ramp"):
            setup_hold.pwl([(0.0, 0), (1.0, 1), (1.1, 0)], 1.8, "EN")

    def test_search_that_does_not_move_its_pin_is_refused(self):
        schedule = setup_hold.build()
        item = search("a_setup_write")
        schedule.searches = [item]
        item.moves = setup_hold.address_pins(13)
        with self.assertRaisesRegex(SetupHoldError, "a_setup_write does not move A2"):
            setup_hold.transitions(schedule, "A2", {item.name: 0})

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

    def test_each_input_the_largest_hold_and_the_access_times(self):
        _, _, results, access = setup_hold.check_log(synthetic_log(self.THRESHOLDS))
        found = setup_hold.figures(results, access)
        for name, kind in self.THRESHOLDS:
            self.assertAlmostEqual(found[f"{name.lower()}_{kind}_ns"], self.expected(name, kind), places=6)
        largest = max(self.expected(name, "hold") for name in setup_hold.INPUTS)
        self.assertAlmostEqual(found["hold_largest_ns"], largest, places=6)
        self.assertEqual(access.code, 41)
        self.assertAlmostEqual(found["access_at_setup_ns"], 1.8, places=6)
        self.assertAlmostEqual(found["access_reference_ns"], 1.5, places=6)
        self.assertAlmostEqual(found["access_difference_ns"], 0.3, places=6)

    def test_worst_is_the_largest_in_either_order(self):
        _, _, results, access = setup_hold.check_log(synthetic_log(self.THRESHOLDS))
        first, second = search("a_setup_read"), search("a_setup_write")
        for values in ((0.1, 0.3), (0.3, 0.1)):
            picked = dict(results)
            for item, value in zip((first, second), values):
                picked[item.name] = setup_hold.Result(setup_hold.Declared(item.name, "A", "setup", 0.0), 1, value, 0)
            self.assertAlmostEqual(setup_hold.figures(picked, access)["a_setup_ns"], 0.3)

    def test_log_without_an_input_fails(self):
        _, _, results, access = setup_hold.check_log(case("known.log"))
        with self.assertRaisesRegex(SetupHoldError, "no hold search of A"):
            setup_hold.figures(results, access)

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
        self.assertIn("| read access, address at its setup, ns | 1.800 | 1.800 | failed |", lines)
        self.assertIn("| read access, inputs well ahead, ns | 1.500 | 1.500 | failed |", lines)
        self.assertIn("| CPU minutes | 25.000 | 16.000 | failed |", lines)
        self.assertEqual(len(failures), 1)
        self.assertIn("cpu_seconds.txt", failures[0])


if __name__ == "__main__":
    unittest.main()
