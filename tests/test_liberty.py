"""The flop's clock-to-Q read from a Liberty case with a known smallest delay."""

import unittest
from pathlib import Path

from wursense import liberty
from wursense.liberty import LibertyError

CASE = Path(__file__).resolve().parent / "cases" / "liberty_flop.lib"


class ClockToQ(unittest.TestCase):
    def setUp(self):
        self.text = CASE.read_text()

    def test_smallest_delay_of_the_clock_arc(self):
        # the arc from D (0.01 ns) and the transition table (0.017 ns) are not delays from CLK
        self.assertAlmostEqual(liberty.clock_to_q(self.text), 0.2652426)

    def test_the_named_cell_only(self):
        self.assertAlmostEqual(liberty.clock_to_q(self.text, cell="sky130_fd_sc_hd__dfxtp_2"), 0.1)

    def test_missing_cell_and_arc(self):
        with self.assertRaisesRegex(LibertyError, "no cell sky130_fd_sc_hd__dfxtp_4"):
            liberty.clock_to_q(self.text, cell="sky130_fd_sc_hd__dfxtp_4")
        with self.assertRaisesRegex(LibertyError, "no delay from GATE to Q"):
            liberty.clock_to_q(self.text, clock="GATE")

    def test_corner_without_a_library_and_no_kit(self):
        with self.assertRaisesRegex(LibertyError, "no Liberty .* for corner fs_cold"):
            liberty.library_path("fs_cold", {"PDK_ROOT": "/nokit"})
        with self.assertRaisesRegex(LibertyError, "PDK_ROOT is not set"):
            liberty.library_path("tt", {})
        with self.assertRaisesRegex(LibertyError, "cannot read /nokit/"):
            liberty.flop_clock_to_q("tt", {"PDK_ROOT": "/nokit"})


if __name__ == "__main__":
    unittest.main()
