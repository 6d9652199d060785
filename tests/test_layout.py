"""The drawn core's placement, centroids and labels, from layout/nt_div.py without writing files."""

import sys
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import nt_div  # noqa: E402


class Placement(unittest.TestCase):
    def test_every_unit_once(self):
        placed = Counter(name for row in nt_div.PLACEMENT for name in row)
        self.assertEqual(placed.pop("DUMMY"), 1)
        self.assertEqual(set(placed), set(nt_div.UNITS) - {"DUMMY"})
        self.assertEqual(set(placed.values()), {1})
        self.assertEqual(len(placed), 26)

    def test_centroids(self):
        offsets = nt_div.centroids()
        for group in ("MSB branch", "other branches", "rungs", "termination"):
            self.assertAlmostEqual(abs(complex(*offsets[group])), 0.0, places=6, msg=group)
        self.assertAlmostEqual(offsets["replica"][0], nt_div.X_PITCH, places=6)
        self.assertAlmostEqual(offsets["replica"][1], -2 * nt_div.Y_PITCH, places=6)

    def test_a_moved_unit_moves_its_centroid(self):
        placement = [row[:] for row in nt_div.PLACEMENT]
        placement[4][0], placement[3][0] = placement[3][0], placement[4][0]  # XR4 and XR0 change rows
        saved, nt_div.PLACEMENT = nt_div.PLACEMENT, placement
        try:
            self.assertAlmostEqual(nt_div.centroids()["rungs"][1], 0.0, places=6)
            placement[4][1], placement[4][0] = placement[4][0], placement[4][1]  # XB5 off the centre
            self.assertAlmostEqual(nt_div.centroids()["MSB branch"][0], -nt_div.X_PITCH / 3, places=6)
        finally:
            nt_div.PLACEMENT = saved


class Labels(unittest.TestCase):
    def test_ports_and_probed_nets(self):
        _, top = nt_div.build()
        labels = Counter(label.text for label in top.labels)
        ports = ["VDD", "VSS", "IREF", "VG", "ITUNE"] + [f"{kind}{bit}" for kind in "TC" for bit in range(6)]
        probed = ["OUT", "DUMP", "NT"] + [f"A{bit}" for bit in range(5)] + [f"N{bit}" for bit in range(6)]
        for name in ports + probed:
            self.assertEqual(labels[name], 1, name)
        self.assertTrue(all(label.texttype == 25 for label in top.labels))


if __name__ == "__main__":
    unittest.main()
