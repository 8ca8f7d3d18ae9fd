"""Implant enclosure check of the drawn cells: markers on drawn boxes, files it can't read, and the planted tap."""

import contextlib
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import implants  # noqa: E402
from implants import ImplantError  # noqa: E402

DBU = 0.001
CELLS = ("column_pair", "column_pair_balanced")


def region(*boxes):
    return db.Region([db.Box(*(round(value / DBU) for value in box)) for box in boxes])


def found(**layers):
    result = {name: db.Region() for name in implants.LAYERS}
    result.update(layers)
    return result


class MarkerTest(unittest.TestCase):

    def rules(self, layers):
        return [marker[0] for marker in implants.markers(layers, DBU)]

    def test_tap_out_to_the_implant_side(self):
        markers = implants.markers(found(tap=region((0, 0, 2, 0.41)), psdm=region((0, -0.125, 2, 0.535))), DBU)
        self.assertEqual([(rule, x0, x1) for rule, x0, _, x1, _ in markers], [("psd.5b", 0.0, 0.0), ("psd.5b", 2.0, 2.0)])

    def test_enclosure_at_the_rule_and_under_it(self):
        at_rule = found(tap=region((0.125, 0, 1.875, 0.41)), nsdm=region((0, -0.125, 2, 0.535)))
        self.assertEqual(self.rules(at_rule), [])
        under = found(diff=region((0.12, 0, 1.88, 0.42)), psdm=region((0, -0.125, 2, 0.545)))
        self.assertEqual(self.rules(under), ["psd.5a", "psd.5a"])

    def test_butting_edge_is_left_out(self):
        # p diffusion butts an n tap at x = 1, where psdm gives way to nsdm
        layers = found(diff=region((0, 0, 1, 0.42)), tap=region((1, 0, 1.5, 0.42)),
                       psdm=region((-0.125, -0.125, 1, 0.545)), nsdm=region((1, -0.125, 1.625, 0.545)))
        self.assertEqual(self.rules(layers), [])
        # the same implants with the tap moved off: the diffusion's side at x = 1 is no longer a butting edge
        layers["tap"] = region((1.3, 0, 1.5, 0.42))
        self.assertEqual(self.rules(layers), ["psd.5a"])


class FileTest(unittest.TestCase):

    def write(self, folder, tops, with_diffusion=True):
        layout = db.Layout()
        layout.dbu = DBU
        diff = layout.layer(65, 20)
        poly = layout.layer(66, 20)
        for name in tops:
            cell = layout.create_cell(name)
            cell.shapes(diff if with_diffusion else poly).insert(db.Box(0, 0, 1000, 420))
        path = Path(folder) / "case.gds"
        layout.write(str(path))
        return path

    def test_missing_file(self):
        with self.assertRaisesRegex(ImplantError, "nothing.gds"):
            implants.regions(ROOT / "build" / "nothing.gds")

    def test_two_top_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ImplantError, "2 top cells"):
                implants.regions(self.write(folder, ["a", "b"]))

    def test_no_diffusion(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ImplantError, "no diffusion or tap"):
                implants.regions(self.write(folder, ["a"], with_diffusion=False))

    def test_main_fails_on_a_file_it_cant_read(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(implants.main([str(ROOT / "build" / "nothing.gds")]), 1)
        self.assertIn("nothing.gds", errors.getvalue())


class PlantedTest(unittest.TestCase):
    """The layout script drawn in a copy, as it is and with tests/faults/tap_at_side.patch applied."""

    def draw(self, folder, patch=None):
        script = Path(folder) / "layout" / "column_pair.py"
        script.parent.mkdir()
        shutil.copy(ROOT / "layout" / "column_pair.py", script)
        if patch:
            subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=folder, check=True)
        subprocess.run([sys.executable, str(script)], check=True, capture_output=True)
        paths = [str(Path(folder) / "build" / "layout" / f"{cell}.gds") for cell in CELLS]
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            status = implants.main(paths)
        return status, printed.getvalue()

    def test_drawn_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            status, printed = self.draw(folder)
        self.assertEqual(status, 0, printed)
        for cell in CELLS:
            self.assertIn(f"{cell}: 0 implant enclosure markers", printed)

    def test_tap_at_side(self):
        with tempfile.TemporaryDirectory() as folder:
            status, printed = self.draw(folder, ROOT / "tests" / "faults" / "tap_at_side.patch")
        self.assertEqual(status, 1)
        for cell in CELLS:
            self.assertIn(f"{cell}: 4 implant enclosure markers", printed)
            lines = [line for line in printed.splitlines() if line.startswith(f"{cell}: psd.5b")]
            self.assertEqual(len(lines), 4, printed)
            self.assertEqual({line.split(" at (")[1].split(",")[0] for line in lines}, {"0.000", "6.000"})


if __name__ == "__main__":
    unittest.main()
