"""Tests of scripts/flow_figures.py on written excerpts of the flow's logs."""

import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import BadReport  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


class KnownAnswer(unittest.TestCase):
    def test_counts_add_over_checks_and_corners(self):
        # 2 DRC markers, 1 antenna net, 1 slew at slow and 3 fanouts at fast
        self.assertEqual(flow_figures.figures(CASES / "known")["violations"], 7)

    def test_hold_worse_than_setup(self):
        self.assertAlmostEqual(flow_figures.figures(CASES / "known")["slack_slow_ns"], 0.2762, places=6)

    def test_setup_worse_than_hold(self):
        self.assertAlmostEqual(flow_figures.figures(CASES / "known")["slack_fast_ns"], -0.3125, places=6)

    def test_setup_worse_than_hold_at_slow(self):
        self.assertAlmostEqual(flow_figures.figures(CASES / "swapped")["slack_slow_ns"], 0.04, places=6)

    def test_hold_worse_than_setup_at_fast(self):
        values = flow_figures.figures(CASES / "swapped")
        self.assertAlmostEqual(values["slack_fast_ns"], -0.08, places=6)
        self.assertEqual(values["violations"], 0)

    def test_printed_figures(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = flow_figures.main(["flow_figures.py", str(CASES / "known")])
        self.assertEqual(status, 0)
        self.assertEqual(
            output.getvalue().splitlines(),
            ["violations = 7", "slack_slow_ns = 0.2762", "slack_fast_ns = -0.3125"],
        )


class BrokenReports(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for name in ("route_checks.log", "sta_slow.log", "sta_fast.log"):
            shutil.copy(CASES / "known" / name, self.folder / name)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_unbounded_slack_fails(self):
        with self.assertRaises(BadReport):
            flow_figures.figures(CASES / "garbled")

    def test_garbled_exits_nonzero(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            self.assertNotEqual(flow_figures.main(["flow_figures.py", str(CASES / "garbled")]), 0)

    def test_missing_corner_log_fails(self):
        (self.folder / "sta_fast.log").unlink()
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)

    def test_missing_route_log_fails(self):
        (self.folder / "route_checks.log").unlink()
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)

    def test_cut_off_log_fails(self):
        path = self.folder / "sta_slow.log"
        path.write_text("corner slow\nworst slack max 8.7254\nworst slack mi")
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)

    def test_missing_antenna_line_fails(self):
        self.edit("route_checks.log", "[INFO ANT-0002] Found 1 net violations.\n", "")
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)

    def test_text_for_a_count_fails(self):
        self.edit("sta_fast.log", "max fanout violations 3", "max fanout violations three")
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)

    def test_repeated_line_fails(self):
        self.edit("sta_slow.log", "worst slack min 0.2762\n", "worst slack min 0.2762\nworst slack min 0.5\n")
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)

    def test_wrong_corner_fails(self):
        self.edit("sta_slow.log", "corner slow", "corner fast")
        with self.assertRaises(BadReport):
            flow_figures.figures(self.folder)


if __name__ == "__main__":
    unittest.main()
