"""Known-answer tests of scripts/results.py, which writes the results table from a sign-off run's tables."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results  # noqa: E402
from results import BadRun  # noqa: E402

WAKE = "wake-up: enable edge to supply current within 2% and output common mode within 10 mV of final"
GAIN = "whole circuit from enable, at the corner's 1 MHz code: gain of a 200 kHz tone"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def run_folder(folder, table, values):
    spec = Path(folder) / "spec"
    spec.mkdir()
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(values)
    return Path(folder)


class Limits(unittest.TestCase):
    def test_one_and_two_sided(self):
        self.assertEqual(results.limits("at most 2"), (None, 2.0))
        self.assertEqual(results.limits("at least 0.05"), (0.05, None))
        self.assertEqual(results.limits("at least -1, at most 1"), (-1.0, 1.0))

    def test_garbled_limit_fails(self):
        with self.assertRaises(BadRun):
            results.limits("below 2")


class Worst(unittest.TestCase):
    def test_each_side_in_both_orders(self):
        for values in ([1.2, 1.5, 1.1], [1.1, 1.5, 1.2]):
            self.assertEqual(results.worst(values, None, 2.0), 1.5)
            self.assertEqual(results.worst(values, 1.0, None), 1.1)

    def test_two_sided_takes_the_nearest_bound(self):
        for values in ([-0.6, -0.9, 0.2], [0.2, -0.9, -0.6]):
            self.assertEqual(results.worst(values, -1.0, 1.0), -0.9)
        self.assertEqual(results.worst([0.95, -0.5], -1.0, 1.0), 0.95)

    def test_no_values_fails(self):
        with self.assertRaises(BadRun):
            results.worst([], None, 1.0)


class Document(unittest.TestCase):
    def test_corners_samples_and_cases(self):
        table = HEADER + (f"| {WAKE} | at most 2 | 1.5 | us | slow | 1.1 | 1.5 | met on the schematic |\n"
                          f"| {GAIN} | at least -1, at most 1 | -0.9 | dB | fast | -0.9 | -0.5 | met on the schematic |\n")
        values = ("row,where,value,unit,netlist\n"
                  "wake_us,tt,1.2,us,schematic\nwake_us,slow,1.5,us,schematic\nwake_us,slow iref_delay=4e-07,1.3,us,schematic\n"
                  "wake_us,fast,1.1,us,schematic\n"
                  "job_gain_db,tt,-0.5,dB,schematic\njob_gain_db,fast sample 2,-0.9,dB,schematic\n"
                  "job_gain_db,fast sample 1,-0.6,dB,schematic\n")
        with tempfile.TemporaryDirectory() as folder:
            run = run_folder(folder, table, values)
            rows = results.read_rows(run / "spec/table.md")
            found = results.read_values(run / "spec/values.csv")
            about = {WAKE: "wake_us", GAIN: "job_gain_db"}
            view = {"wake_us": "transistors", "job_gain_db": "model"}
            text = results.document(rows, found, about, view, "a run", 1.0157)
        self.assertIn("| `wake_us` | at most 2 | us | 1.2 | 1.5 | 1.1 | transistors | met |", text)
        self.assertIn("| `job_gain_db` | at least -1, at most 1 | dB | -0.5 |  | -0.9 | model | met |", text)
        self.assertIn("K = fc / f_osc = 1.015700 (`K_PPM = 1015700`", text)

    def test_project_rows_are_named(self):
        about = results.names([results.ROOT / "signoff/numbat.limits.toml", results.ROOT / "signoff/numbat.toml"])
        self.assertEqual(about[WAKE], "wake_us")
        self.assertEqual(about[GAIN], "job_gain_db")

    def test_unknown_row_fails(self):
        with self.assertRaises(BadRun):
            results.document([("no such row", "at most 1", "us", "met")], {}, {}, {}, "a run", 1.0)

    def test_row_without_view_fails(self):
        with self.assertRaises(BadRun):
            results.document([(WAKE, "at most 2", "us", "met")], {}, {WAKE: "wake_us"}, {}, "a run", 1.0)

    def test_views_follow_the_bench(self):
        config = [results.ROOT / "signoff/numbat.limits.toml", results.ROOT / "signoff/numbat.toml"]
        view = results.views(config)
        self.assertEqual(view["wake_us"], results.DECK_VIEW)
        self.assertEqual(view["model_fc32_pct"], results.VIEWS["model"])
        self.assertEqual(view["flow_slack_fast_ns"], results.VIEWS["flow"])


class Embed(unittest.TestCase):
    def test_table_replaces_only_the_marked_part(self):
        text = f"# Sheet\n\nbefore\n{results.BEGIN}\nold table\n{results.END}\nafter\n"
        new = results.embed(text, ["| a |", "| b |"], "a run", 0.9876)
        self.assertTrue(new.startswith("# Sheet\n\nbefore\n" + results.BEGIN))
        self.assertIn("From `a run`.\n\n| a |\n| b |\n\n" + results.calibration(0.9876) + "\n\n" + results.END +
                      "\nafter\n", new)
        self.assertNotIn("old table", new)
        self.assertEqual(results.embed(new, ["| a |", "| b |"], "a run", 0.9876), new)

    def test_calibration_is_the_search_logic_own(self):
        k = results.read_k()
        self.assertIn(f"`K_PPM = {round(k * 1e6)}`", results.calibration(k))
        self.assertIn("K = fc / f_osc = 0.987600 ", results.calibration(0.9876))

    def test_missing_or_misordered_markers_fail(self):
        for text in ("no markers", f"{results.BEGIN} only", f"{results.END} {results.BEGIN}",
                     f"{results.BEGIN}{results.BEGIN}{results.END}"):
            with self.assertRaises(BadRun, msg=text):
                results.embed(text, ["| a |"], "a run", 1.0)


class BadInput(unittest.TestCase):
    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BadRun):
                results.read_rows(Path(folder) / "table.md")
            with self.assertRaises(BadRun):
                results.read_values(Path(folder) / "values.csv")

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = run_folder(folder, HEADER + "| only | three | cells |\n", "row,where,value,unit\n")
            with self.assertRaises(BadRun):
                results.read_rows(run / "spec/table.md")

    def test_garbled_values_fail(self):
        for values in ("row,where,value,unit\nwake_us,tt,fast,us\n", "row,where,value,unit\nwake_us,hot,1.0,us\n",
                       "name,value\nwake_us,1.0\n", "row,where,value,unit\n"):
            with tempfile.TemporaryDirectory() as folder:
                run = run_folder(folder, HEADER, values)
                with self.assertRaises(BadRun, msg=values):
                    results.read_values(run / "spec/values.csv")


if __name__ == "__main__":
    unittest.main()
