"""layout/rules.py on small GDS files with known distances and spaces."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x0, y0, x1, y1):
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def lines(cell, layer, width, space, run, x=0.0, y=0.0):
    """Two horizontal lines of `width`, one above the other at `space`, overlapping over `run`."""
    rect(cell, layer, x, y, x + run, y + width)
    rect(cell, layer, x, y + width + space, x + run, y + 2 * width + space)


class Layouts(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, draw, name="case.gds"):
        library = gdstk.Library()
        cell = library.new_cell("case")
        draw(cell)
        path = Path(self.folder.name) / name
        library.write_gds(str(path))
        return path

    def run_script(self, path):
        return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)], capture_output=True,
                              text=True)

    def figures(self, draw):
        _, layers = rules.read(self.write(draw))
        return layers


class Clean(Layouts):
    def draw(self, cell):
        # N+ Activ 6 um from the tie at its far end, and a well that holds P+ and is no substrate
        rect(cell, ACTIV, 0, 0, 4, 2)
        tie(cell, -3, 0, -2, 2)
        rect(cell, NWELL, 10, 0, 14, 4)
        rect(cell, ACTIV, 11, 1, 13, 3)
        rect(cell, PSD, 10.8, 0.8, 13.2, 3.2)
        rect(cell, ACTIV, 13.4, 3.4, 13.8, 3.8)
        # two wide pairs in both orders: 0.25 then 0.23
        lines(cell, METAL1, 0.5, 0.25, 5, y=10)
        lines(cell, METAL1, 0.5, 0.23, 5, y=20)
        lines(cell, METAL1, 0.5, 0.23, 5, x=10, y=30)
        lines(cell, METAL1, 0.5, 0.25, 5, x=10, y=40)
        lines(cell, METAL2, 0.5, 0.30, 3, y=10)
        lines(cell, TOPMETAL2, 6, 5.5, 60, y=60)

    def test_passes_with_known_margins(self):
        result = self.run_script(self.write(self.draw))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("at most 6.000 um from a substrate tie", result.stdout)
        self.assertIn("M1.e: least Metal1 space 0.230 um", result.stdout)
        self.assertIn("M2.e: least Metal2 space 0.300 um", result.stdout)
        self.assertIn("TM2.bR: least TopMetal2 space 5.500 um", result.stdout)
        self.assertIn("0 violations", result.stdout)

    def test_distance_to_the_tie(self):
        self.assertAlmostEqual(rules.latch_up(self.figures(self.draw)), 6.0, delta=0.002)

    def test_diagonal_distance(self):
        def draw(cell):
            rect(cell, ACTIV, 3, 4, 3.5, 4.5)
            tie(cell, -1, -1, 0, 0)
        self.assertAlmostEqual(rules.latch_up(self.figures(draw)), (3.5 ** 2 + 4.5 ** 2) ** 0.5, delta=0.002)

    def test_narrow_or_short_lines_are_not_held_to_the_wide_space(self):
        def draw(cell):
            lines(cell, METAL1, 0.3, 0.19, 5)
            lines(cell, METAL1, 0.5, 0.19, 0.9, y=10)
            lines(cell, METAL3, 0.39, 0.22, 5)
        layers = self.figures(draw)
        self.assertIsNone(rules.spacing(layers, "Metal1", 0.3, 1.0, 0.22))
        self.assertIsNone(rules.spacing(layers, "Metal3", 0.39, 1.0, 0.24))


class Violations(Layouts):
    def assert_fails(self, draw, text):
        result = self.run_script(self.write(draw))
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(text, result.stdout)
        self.assertIn("VIOLATED", result.stdout)

    def test_latch_up(self):
        def draw(cell):
            rect(cell, ACTIV, 0, 0, 30, 1)
            tie(cell, -3, 0, -2, 1)
        self.assert_fails(draw, "at most 32.000 um from a substrate tie")

    def test_no_tie_at_all(self):
        self.assert_fails(lambda cell: rect(cell, ACTIV, 0, 0, 2, 1), "at most inf um")

    def test_metal1_wide(self):
        self.assert_fails(lambda cell: lines(cell, METAL1, 0.5, 0.2, 2), "M1.e: least Metal1 space 0.200 um")

    def test_metal1_very_wide(self):
        def draw(cell):
            rect(cell, METAL1, 0, 0, 12, 12)
            rect(cell, METAL1, 0, 12.4, 12, 12.6)
        self.assert_fails(draw, "M1.f: least Metal1 space 0.400 um")

    def test_metal3_wide(self):
        self.assert_fails(lambda cell: lines(cell, METAL3, 0.4, 0.23, 2), "M3.e: least Metal3 space 0.230 um")

    def test_notch_of_one_line(self):
        def draw(cell):
            cell.add(gdstk.Polygon([(0, 0), (3, 0), (3, 1.2), (0, 1.2), (0, 0.7), (2.5, 0.7), (2.5, 0.5), (0, 0.5)],
                                   layer=8))
        self.assert_fails(draw, "M1.e: least Metal1 space 0.200 um")

    def test_topmetal2(self):
        self.assert_fails(lambda cell: lines(cell, TOPMETAL2, 6, 4, 60), "TM2.bR: least TopMetal2 space 4.000 um")


class BadInput(Layouts):
    def test_missing_file(self):
        result = self.run_script(Path(self.folder.name) / "absent.gds")
        self.assertEqual(result.returncode, 2)
        self.assertIn("does not exist", result.stderr)

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"not a stream file\n" * 40)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("not a readable GDS", result.stderr)

    def test_truncated_file(self):
        path = self.write(lambda cell: lines(cell, METAL1, 0.5, 0.3, 2))
        path.write_bytes(path.read_bytes()[:-20])
        self.assertEqual(self.run_script(path).returncode, 2)

    def test_empty_cell(self):
        self.assertEqual(self.run_script(self.write(lambda cell: None)).returncode, 2)

    def test_slanted_edge_is_refused(self):
        def draw(cell):
            cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=8))
            tie(cell, -2, 0, -1, 1)
        result = self.run_script(self.write(draw))
        self.assertEqual(result.returncode, 2)
        self.assertIn("not Manhattan", result.stderr)


if __name__ == "__main__":
    unittest.main()
