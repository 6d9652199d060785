"""Known-answer tests of the model's fit (model/fit.py) and of the compiled model itself."""

import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import fit  # noqa: E402
from fit import BadData  # noqa: E402

UT = fit.thermal_voltage(27)
NODE_CODES = (6, 20, 40, 60)
IREF = 5e-6

# a made-up set of parameters in the range that the block runs give
TRUE = {"n": 1.25, "ispec": 0.9e-6, "go_ratio": 0.032, "go_ratio_slope": -0.001, "go_ratio_curve": 0.0012,
        "mirror": 1.33, "mirror_slope": -0.03, "c1": 6.1e-12, "c1_gate": 0.85e-12, "c2": 2.1e-12, "c2_gate": 1.3e-12,
        "cdg": 0.28e-12, "c1_tune": 0.03e-12, "c2_tune": 0.12e-12}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ladder(gain=1.01):
    return np.array([gain * code / 64 for code in range(64)])


def tail_of(itune, p=TRUE):
    return p["mirror"] * itune * (itune / 1e-6) ** p["mirror_slope"]


def law(drain, p=TRUE):
    """gm, go, C1, C2 and Cdg of the made-up parameters at one device's current."""
    charge = fit.inversion_charge(drain, p["ispec"])
    gm = fit.ekv_gm(drain, p["n"], p["ispec"], UT)
    return (gm,
            fit.go_law(gm, drain / p["ispec"], p["go_ratio"], p["go_ratio_slope"], p["go_ratio_curve"]),
            p["c1"] + p["c1_gate"] * fit.gate_share(charge),
            p["c2"] + p["c2_gate"] * fit.gate_share(charge),
            p["cdg"] * fit.drain_share(charge))


def half_admittance(frequency, gm, go, c1, c2, cdg):
    """The biquad's node admittances in the half circuit, as the transistors show them."""
    s = 2j * math.pi * np.asarray(frequency)
    matrix = np.empty((len(s), 2, 2), dtype=complex)
    matrix[:, 0, 0] = s * c1 + 2 * go
    matrix[:, 0, 1] = gm - s * cdg
    matrix[:, 1, 0] = -(gm - s * cdg)
    matrix[:, 1, 1] = s * c2 + gm + 2 * go
    return matrix


def write_block_runs(folder, ratio=None, waiting=(), gm_scale=1.0, tune_gm_scale=1.0):
    """itune.txt, ota.txt and the node runs in filter and tune mode as the bench writes them, from the made-up
    parameters. The transconductor run holds the codes from the lowest running one up."""
    ratio = ladder() if ratio is None else ratio
    codes = np.arange(64)
    asleep = np.isin(codes, (0,) + tuple(waiting))
    write_table(Path(folder) / "itune.txt", {"code": codes, "itune": ratio * IREF, "iref": np.full(64, IREF),
                                             "vcm": np.where(asleep, 1.2, 0.7)})
    codes = codes[np.argmin(asleep):]
    itune = ratio[codes] * IREF
    tail = tail_of(itune)
    gm, go, *_ = law(tail / 2)
    vcm = np.where(np.isin(codes, waiting), 1.2, 0.7)
    write_table(Path(folder) / "ota.txt", {"v-sweep": codes, "code": codes, "itune": itune, "tail": tail,
                                           "gm": gm * gm_scale, "go": go, "vcmout": vcm})
    frequency = np.array([1e5, 1e6, 1e7])
    for name, added, scale in (("nodes", (0, 0), 1.0), ("tune", (TRUE["c1_tune"], TRUE["c2_tune"]), tune_gm_scale)):
        tables = {"x": [], "y": []}
        for code in NODE_CODES:
            gm, go, c1, c2, cdg = law(tail_of(ratio[code] * IREF) / 2)
            impedance = np.linalg.inv(half_admittance(frequency, gm * scale, go, c1 + added[0], c2 + added[1], cdg))
            for column, node in enumerate(("x", "y")):
                # differential voltages are twice the half circuit's
                tables[node].append([frequency, np.full(3, code), 2 * impedance[:, 0, column].real,
                                     2 * impedance[:, 0, column].imag, 2 * impedance[:, 1, column].real,
                                     2 * impedance[:, 1, column].imag])
        for node, parts in tables.items():
            joined = np.hstack([np.vstack(part) for part in parts])
            write_table(Path(folder) / f"{name}_{node}.txt",
                        dict(zip(["frequency", "code", "xr", "xi", "yr", "yi"], joined)))


class Laws(unittest.TestCase):
    def test_thermal_voltage_in_celsius(self):
        self.assertAlmostEqual(fit.thermal_voltage(27), 0.025865, delta=2e-6)
        self.assertAlmostEqual(fit.thermal_voltage(-40) / fit.thermal_voltage(85), 233.15 / 358.15, places=9)

    def test_ekv_limits(self):
        # weak inversion: gm/ID = 1/(n UT); strong inversion: gm = sqrt(ID Ispec)/(n UT)
        self.assertAlmostEqual(fit.ekv_gm(1e-12, 1.3, 1e-6, UT) / 1e-12, 1 / (1.3 * UT), delta=1e-3)
        strong = fit.ekv_gm(1e-2, 1.3, 1e-6, UT) / (math.sqrt(1e-2 * 1e-6) / (1.3 * UT))
        self.assertAlmostEqual(strong, 1, delta=0.01)

    def test_gate_share_limits(self):
        self.assertAlmostEqual(fit.gate_share(1e-9), 0, places=8)
        self.assertAlmostEqual(fit.gate_share(1e9), 2 / 3, places=6)

    def test_gm_law_recovered(self):
        drain = np.geomspace(50e-9, 4e-6, 40)
        n, ispec = fit.fit_gm(drain, fit.ekv_gm(drain, 1.25, 0.9e-6, UT), UT)
        self.assertAlmostEqual(n, 1.25, delta=1e-5)
        self.assertAlmostEqual(ispec / 0.9e-6, 1, delta=1e-4)

    def test_gm_law_sees_a_doubled_current(self):
        # the tail current given where the device's is due moves both parameters by 2
        drain = np.geomspace(50e-9, 4e-6, 40)
        n, ispec = fit.fit_gm(2 * drain, fit.ekv_gm(drain, 1.25, 0.9e-6, UT), UT)
        self.assertAlmostEqual(n, 2.5, delta=1e-4)
        self.assertAlmostEqual(ispec / 1.8e-6, 1, delta=1e-4)

    def test_gm_fit_refuses_bad_points(self):
        with self.assertRaises(BadData):
            fit.fit_gm(np.array([1e-7, 2e-7, -3e-7]), np.array([1e-6, 2e-6, 3e-6]), UT)
        with self.assertRaises(BadData):
            fit.fit_gm(np.array([1e-7, 2e-7]), np.array([1e-6, 2e-6]), UT)

    def test_go_law_recovered(self):
        ic = np.geomspace(0.15, 3.7, 40)
        ratio = 0.032 - 0.001 * ic + 0.0012 * ic * ic
        found = fit.fit_go_ratio(ic, ratio)
        np.testing.assert_allclose(found, (0.032, -0.001, 0.0012), rtol=1e-6, atol=1e-10)
        np.testing.assert_allclose(fit.go_law(2e-5, ic, *found), 2e-5 * ratio, rtol=1e-9)
        with self.assertRaises(BadData):
            fit.fit_go_ratio(ic[:2], ratio[:2])

    def test_power_and_linear_fits(self):
        x = np.geomspace(0.1, 10, 9)
        a, b = fit.fit_power(x, 3 * x ** -0.2)
        self.assertAlmostEqual(a, 3, places=9)
        self.assertAlmostEqual(b, -0.2, places=9)
        a, b = fit.fit_linear(x, 2 + 0.5 * x)
        self.assertAlmostEqual(a, 2, places=9)
        self.assertAlmostEqual(b, 0.5, places=9)
        self.assertAlmostEqual(fit.fit_proportional(x, 1.3 * x), 1.3, places=12)


class BlockLogs(unittest.TestCase):
    def test_fallbacks_are_kept_to_their_step(self):
        text = "\n".join(["Note: Starting dynamic gmin stepping", f"{bench.STEP_MARK}0", "Note: Transient op started",
                          "Note: Transient op finished successfully", f"{bench.STEP_MARK}1",
                          f"{bench.STEP_MARK}2", "Note: Transient op started"])
        bad, fallbacks = bench.read_log(text)
        self.assertEqual(bad, [])
        self.assertEqual(sorted(fallbacks), [0, 2])

    def test_fallback_outside_a_step_or_other_errors_fail(self):
        bad, fallbacks = bench.read_log("Note: Transient op started\n")
        self.assertEqual((len(bad), fallbacks), (1, {}))
        bad, _ = bench.read_log(f"{bench.STEP_MARK}3\nError: Transient op failed, timestep too small\n")
        self.assertEqual(len(bad), 1)

    def test_singular_matrix_only_inside_a_completed_gmin_stepping(self):
        passing = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node x.t4b", "",
                   "Note: Dynamic gmin stepping completed"]
        self.assertEqual(bench.read_log("\n".join(passing)), ([], {}))
        for lines in (passing[:3],
                      passing[:3] + ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping"],
                      ["Warning: singular matrix:  check node x.t4b"]):
            bad, _ = bench.read_log("\n".join(lines))
            self.assertEqual(bad, ["Warning: singular matrix:  check node x.t4b"], lines)

    def test_fallback_of_the_whole_filter_only_where_it_runs(self):
        frequency = np.logspace(3, 7, 11)
        responses = {16: (frequency, np.full(11, -0.6)), 63: (frequency, np.full(11, -158.0))}
        bench.check_running("transistors", {16: []}, responses)
        bench.check_running("transistors", {}, responses)
        with self.assertRaises(bench.BadData):
            bench.check_running("transistors", {16: [], 63: []}, responses)

    def test_node_run_fallback_only_where_the_filter_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, gm in (("running", 1.0), ("asleep", 0.0)):
                for node in ("x", "y"):
                    rows = ["frequency code xr xi yr yi"]
                    for code in bench.NODE_CODES:
                        scale = gm if code == bench.NODE_CODES[0] else 1.0
                        for frequency in (1e5, 1e6, 1e7):
                            # X1 and OUT of an integrator pair: from X1, OUT follows by -gm/(jwC)
                            rows.append(f"{frequency} {code} 1e3 0 {1e3 * scale} 0" if node == "x"
                                        else f"{frequency} {code} 0 0 1e3 0")
                    Path(folder, f"{name}_{node}.txt").write_text("\n".join(rows) + "\n")
            first = bench.NODE_CODES[0]
            bench.check_nodes_running("running", {first: []}, Path(folder))
            bench.check_nodes_running("asleep", {}, Path(folder))
            with self.assertRaises(bench.BadData):
                bench.check_nodes_running("asleep", {first: []}, Path(folder))

    def test_fallback_only_where_the_bias_waits(self):
        bench.check_fallbacks("itune", {0: [], 2: []}, 3)
        for fallbacks in ({3: []}, {1: [], 40: []}):
            with self.subTest(fallbacks=fallbacks), self.assertRaises(BadData):
                bench.check_fallbacks("itune", fallbacks, 3)


class NodeAdmittances(unittest.TestCase):
    def tables(self, folder, swap=False):
        write_block_runs(folder)
        if swap:
            x, y = Path(folder) / "nodes_x.txt", Path(folder) / "nodes_y.txt"
            text = x.read_text()
            x.write_text(y.read_text())
            y.write_text(text)

    def capacitances(self, folder, name):
        return fit.capacitances(fit.node_matrices(Path(folder) / f"{name}_x.txt", Path(folder) / f"{name}_y.txt",
                                                  NODE_CODES))

    def test_capacitances_recovered(self):
        with tempfile.TemporaryDirectory() as folder:
            self.tables(folder)
            found = self.capacitances(folder, "nodes")
        for code in NODE_CODES:
            _, _, c1, c2, cdg = law(tail_of(ladder()[code] * IREF) / 2)
            self.assertAlmostEqual(found[code][0] / c1, 1, delta=1e-9)
            self.assertAlmostEqual(found[code][1] / c2, 1, delta=1e-9)
            self.assertAlmostEqual(found[code][2] / cdg, 1, delta=1e-6)

    def test_half_circuit_takes_half_the_voltage(self):
        frequency = np.array([1e6])
        impedance = np.linalg.inv(half_admittance(frequency, 20e-6, 0.5e-6, 6e-12, 3e-12, 0.1e-12))
        admittance = fit.node_admittances(frequency, (2 * impedance[:, 0, 0], 2 * impedance[:, 1, 0]),
                                          (2 * impedance[:, 0, 1], 2 * impedance[:, 1, 1]))
        self.assertAlmostEqual(admittance[0, 0, 0].imag / (2 * math.pi * 1e6), 6e-12, delta=1e-20)
        self.assertAlmostEqual(admittance[0, 1, 1].real, 20e-6 + 1e-6, delta=1e-15)

    def test_swapped_test_currents_are_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            self.tables(folder, swap=True)
            with self.assertRaises(BadData):
                self.capacitances(folder, "nodes")

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.tables(folder)
            with self.assertRaises(BadData):
                fit.node_matrices(Path(folder) / "nodes_x.txt", Path(folder) / "nodes_y.txt", NODE_CODES + (33,))

    def test_tune_mode_adds_its_own_capacitance(self):
        with tempfile.TemporaryDirectory() as folder:
            self.tables(folder)
            filter_mode = self.capacitances(folder, "nodes")
            tune_mode = self.capacitances(folder, "tune")
        for code in NODE_CODES:
            self.assertAlmostEqual((tune_mode[code][0] - filter_mode[code][0]) / TRUE["c1_tune"], 1, delta=1e-6)
            self.assertAlmostEqual((tune_mode[code][1] - filter_mode[code][1]) / TRUE["c2_tune"], 1, delta=1e-6)


class WholeFit(unittest.TestCase):
    def fitted(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder, **options)
            return fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)[0]

    def test_parameters_recovered(self):
        found = self.fitted()
        for name, value in TRUE.items():
            self.assertAlmostEqual(found[name] / value, 1, delta=1e-4, msg=name)
        self.assertEqual(found["itune_min"], 0)
        self.assertEqual([found[f"ratio{code}"] for code in range(64)], list(ladder()))

    def test_doubled_gm_breaks_the_fit(self):
        found = self.fitted(gm_scale=2)
        self.assertAlmostEqual(found["n"], TRUE["n"] / 2, delta=1e-4)

    def test_exact_laws_fit_without_misfit(self):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder, waiting=(1, 2))
            misfit = fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)[1]
        self.assertEqual(misfit.pop("codes_off"), 2)
        for name, value in misfit.items():
            self.assertLess(value, 1e-3, name)

    def test_waiting_codes_are_left_out(self):
        found = self.fitted(waiting=(1, 2))
        self.assertAlmostEqual(found["n"], TRUE["n"], delta=1e-5)
        low, high = ladder()[2] * IREF, ladder()[3] * IREF
        self.assertTrue(low < found["itune_min"] < high)

    def test_bias_that_stops_above_a_running_code_fails(self):
        with self.assertRaises(BadData):
            self.fitted(waiting=(1, 2, 40))

    def test_missing_and_garbled_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder)
            path = Path(folder) / "ota.txt"
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:20] + lines[21:]) + "\n")
            with self.assertRaises(BadData):
                fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)
            path.write_text("\n".join(lines[:20] + [lines[20].replace("e-06", "e-0x", 1)] + lines[21:]) + "\n")
            with self.assertRaises(BadData):
                fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)
            path.unlink()
            with self.assertRaises(BadData):
                fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)

    def test_lowest_running_code(self):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder, waiting=(1, 2))
            self.assertEqual(fit.lowest_running(Path(folder) / "itune.txt", 1.2), 3)
            write_block_runs(folder)
            self.assertEqual(fit.lowest_running(Path(folder) / "itune.txt", 1.2), 1)

    def test_bias_running_at_code_0_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder)
            path = Path(folder) / "itune.txt"
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:1] + [lines[1].replace("1.2000", "0.7000")] + lines[2:]) + "\n")
            with self.assertRaises(BadData):
                fit.lowest_running(path, 1.2)

    def test_transconductor_run_off_the_running_codes_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder, waiting=(1, 2))
            path = Path(folder) / "ota.txt"
            lines = path.read_text().splitlines()
            # a waiting code's row added, then the lowest running code's row taken away
            for changed in (lines[:2] + [lines[1].replace("3.000000000000e+00", "2.000000000000e+00", 2)] + lines[2:],
                            lines[:1] + lines[2:]):
                path.write_text("\n".join(changed) + "\n")
                with self.assertRaises(BadData):
                    fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)

    def test_missing_tune_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_block_runs(folder)
            (Path(folder) / "tune_y.txt").unlink()
            with self.assertRaises(BadData):
                fit.fit_all(folder, ladder(), 27, 1.2, NODE_CODES)

    def test_tune_run_off_the_filter_operating_point_fails(self):
        for scale in (0.7, 1.3):
            with self.subTest(scale=scale), self.assertRaises(BadData):
                self.fitted(tune_gm_scale=scale)
        self.assertAlmostEqual(self.fitted(tune_gm_scale=1.005)["c2_tune"] / TRUE["c2_tune"], 1, delta=0.05)

    def test_card_names_only_parameters_of_the_model(self):
        declared = set(re.findall(r"^parameter real (\w+)", (ROOT / "model/numbat.va").read_text(), re.M))
        card = fit.model_card("numbat_fit", self.fitted())
        named = set(re.findall(r"(\w+)=", card))
        self.assertEqual(len(named), len(TRUE) + 2 + 64)
        self.assertTrue(named <= declared, named - declared)


class Ratios(unittest.TestCase):
    def table(self, folder, itune):
        path = Path(folder) / "itune.txt"
        write_table(path, {"vdd": np.full(64, 1.2), "code": np.arange(64), "itune": itune, "iref": np.full(64, IREF)})
        return path

    def test_ratios_recovered(self):
        with tempfile.TemporaryDirectory() as folder:
            itune = ladder() * IREF
            itune[0] = 1e-11
            ratio = fit.ratios(self.table(folder, itune))
        self.assertEqual(ratio[0], 0)
        self.assertAlmostEqual(ratio[37], 1.01 * 37 / 64, places=12)

    def test_missing_repeated_or_dead_codes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            itune = ladder() * IREF
            path = self.table(folder, itune)
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:30] + [lines[29]] + lines[31:]) + "\n")
            with self.assertRaises(BadData):
                fit.ratios(path)
            itune[9] = 0
            with self.assertRaises(BadData):
                fit.ratios(self.table(folder, itune))
            itune = ladder() * IREF
            itune[0] = itune[1]
            with self.assertRaises(BadData):
                fit.ratios(self.table(folder, itune))


class Responses(unittest.TestCase):
    frequency = np.geomspace(1e4, 1e7, 301)

    def model_table(self, folder, off=(0,), columns=("frequency", "code", "gdb", "w0_hz", "fosc_hz")):
        rows = []
        for code in range(64):
            corner = 2e4 * (code + 1)
            gain = -10 * np.log10(1 + (self.frequency / corner) ** 4) - (60 if code in off else 0)
            rows.append(np.column_stack([self.frequency, np.full(301, code), gain, np.full(301, corner),
                                         np.full(301, 0.97 * corner)]))
        table = np.vstack(rows)
        path = Path(folder) / "model.txt"
        write_table(path, dict(zip(columns, table.T)))
        return path

    def test_curve_of_a_butterworth_table(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = fit.curve(self.model_table(folder, off=(0, 1, 2)))
            fit.write_curve(Path(folder) / "curve.csv", rows)
            lines = (Path(folder) / "curve.csv").read_text().splitlines()
        self.assertEqual(rows[0], (0, 0.0, 0.0, 0.0))
        self.assertEqual(rows[2], (2, 0.0, 0.0, 0.0))
        self.assertEqual(rows[3][1], 8e4)
        self.assertAlmostEqual(rows[3][2] / 8e4, 1, delta=2e-3)
        self.assertAlmostEqual(rows[3][3], 0.97 * 8e4)
        self.assertAlmostEqual(rows[63][2] / 1.28e6, 1, delta=2e-3)
        self.assertEqual(lines[0], "code,w0_hz,fc_hz,fosc_hz")
        self.assertTrue(lines[4].startswith("3,80000,") and lines[4].endswith(",77600"), lines[4])

    def test_curve_without_fosc_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BadData):
            fit.curve(self.model_table(folder, columns=("frequency", "code", "gdb", "w0_hz", "other")))

    def test_curve_off_at_the_top_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BadData):
            fit.curve(self.model_table(folder, off=(0, 63)))

    def test_curve_missing_a_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.model_table(folder)
            lines = path.read_text().splitlines()
            path.write_text("\n".join(line for line in lines if not re.match(r"\S+ 4\.1000", line)) + "\n")
            with self.assertRaises(BadData):
                fit.curve(path)

    def test_gain_at_a_frequency(self):
        gain = -10 * np.log10(1 + (self.frequency / 1e6) ** 4)
        self.assertAlmostEqual(fit.gain_at(self.frequency, gain, 3e6), -10 * math.log10(82), delta=0.01)
        self.assertAlmostEqual(fit.gain_at(self.frequency, gain, 1e6), -10 * math.log10(2), delta=0.01)
        with self.assertRaises(BadData):
            fit.gain_at(self.frequency, gain, 20e6)

    def test_error_is_against_the_transistors(self):
        self.assertAlmostEqual(fit.error_pct(1.03e6, 1e6), 3.0, places=9)
        self.assertAlmostEqual(fit.error_pct(1e6, 1.03e6), 100 * 0.03 / 1.03, places=9)
        with self.assertRaises(BadData):
            fit.error_pct(1e6, 0)

    def test_log_errors(self):
        self.assertTrue(fit.is_error("Error: no such vector fcut"))
        self.assertTrue(fit.is_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertTrue(fit.is_error("Note: Transient op started"))
        self.assertFalse(fit.is_error("Note: Starting dynamic gmin stepping"))
        self.assertFalse(fit.is_error("Warning: vmax exceeded"))


class Oscillation(unittest.TestCase):
    """Period counting on signals with a known answer, sampled on an uneven grid as a transient is."""

    def record(self, frequency=1.234e6, vpp=35e-3, stop=40e-6, envelope=None, noise=0.0, seed=1):
        random = np.random.default_rng(seed)
        time = np.cumsum(np.concatenate([[0], random.uniform(2e-9, 10e-9, int(stop / 6e-9))]))
        time = time[time <= stop]
        envelope = envelope or (lambda t: np.where(t < 1.5e-6, 0, 1 - np.exp(-(t - 1.5e-6) / 1e-6)))
        phase = 2 * math.pi * frequency * time + 0.3
        return time, vpp / 2 * envelope(time) * np.sin(phase) + noise * random.standard_normal(len(time))

    def test_known_frequency_and_swing(self):
        frequency, swing, periods = fit.oscillation(*self.record())
        self.assertAlmostEqual(frequency / 1.234e6, 1, delta=1e-4)
        self.assertAlmostEqual(swing / 35e-3, 1, delta=0.01)
        self.assertGreater(periods, 35)

    def test_slower_oscillation(self):
        frequency, _, _ = fit.oscillation(*self.record(frequency=0.617e6))
        self.assertAlmostEqual(frequency / 0.617e6, 1, delta=1e-4)

    def test_noise_at_the_crossings_is_not_counted(self):
        frequency, _, _ = fit.oscillation(*self.record(noise=1e-3))
        self.assertAlmostEqual(frequency / 1.234e6, 1, delta=1e-3)

    def test_count_starts_once_settled(self):
        # a record that is still growing for most of its length leaves too few settled periods
        with self.assertRaises(BadData):
            fit.oscillation(*self.record(envelope=lambda t: t / 40e-6))

    def test_no_oscillation_fails(self):
        time, _ = self.record()
        with self.assertRaises(BadData):
            fit.oscillation(time, 1e-6 * np.random.default_rng(2).standard_normal(len(time)))
        with self.assertRaises(BadData):
            fit.oscillation(*self.record(envelope=lambda t: np.exp(-t / 3e-6)))

    def test_short_or_garbled_record_fails(self):
        time, values = self.record(stop=6e-6)
        with self.assertRaises(BadData):
            fit.oscillation(time, values)
        time, values = self.record()
        with self.assertRaises(BadData):
            fit.oscillation(time[::-1], values)

    def test_a_frequency_that_moves_fails(self):
        time, values = self.record()
        moved = self.record(frequency=1.5e6)[1]
        later = time > 25e-6
        values[later] = np.interp(time[later], self.record(frequency=1.5e6)[0], moved)
        with self.assertRaises(BadData):
            fit.oscillation(time, values)


class CompiledModel(unittest.TestCase):
    """The compiled model against its equations (AC) and against its own fosc_hz (tune mode)."""

    code = 37
    celsius = 27
    parameters = dict(TRUE, itune_min=0.0, vcm=0.7, **{f"ratio{code}": value for code, value in enumerate(ladder())})

    @classmethod
    def setUpClass(cls):
        for tool in ("openvaf", "ngspice"):
            if shutil.which(tool) is None:
                raise AssertionError(f"{tool} is not installed")
        cls.folder = tempfile.TemporaryDirectory()
        subprocess.run(["openvaf", str(ROOT / "model/numbat.va"), "-o", str(Path(cls.folder.name) / "numbat.osdi")],
                       check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_deck(self, name, circuit, control):
        pins = " ".join(f"d{bit}" for bit in range(5, -1, -1))
        levels = "\n".join(f"vd{bit} d{bit} 0 {1.2 * ((self.code >> bit) & 1)}" for bit in range(5, -1, -1))
        folder = Path(self.folder.name)
        (folder / f"{name}.sp").write_text(f"""model {name}
vdd vdd 0 1.2
{levels}
iin 0 iref dc {IREF}
{circuit}
nmodel vdd 0 en iref {pins} inp inn outp outn vcm tune osc numbat_fit
{fit.model_card("numbat_fit", self.parameters)}
.control
pre_osdi numbat.osdi
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
""")
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout[-2000:])
        return done.stdout, folder

    def printed(self, output, name):
        match = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.M)
        self.assertIsNotNone(match, f"ngspice printed no {name}")
        return float(match.group(1))

    def expected(self, frequency):
        itune = self.parameters[f"ratio{self.code}"] * IREF
        gm, go, c1, c2, cdg = law(tail_of(itune, self.parameters) / 2, self.parameters)
        matrix = half_admittance(frequency, gm, go, c1, c2, cdg)
        drive = np.zeros((len(frequency), 2), dtype=complex)
        drive[:, 0] = gm - 2j * math.pi * frequency * cdg
        return np.abs(np.linalg.solve(matrix, drive[..., None])[:, 1, 0])

    def test_response_follows_the_equations(self):
        frequency = np.geomspace(1e4, 1e7, 31)
        output, folder = self.run_deck("ac", """ven en 0 1.2
vtune tune 0 0
vip inp 0 dc 0.7 ac 0.5
vin inn 0 dc 0.7 ac -0.5""", """op
print v(osc)
ac dec 10 10k 10meg
let gain = mag(v(outp) - v(outn))
wrdata gain.txt gain""")
        table = fit.read_table(folder / "gain.txt", ["frequency", "gain"])
        self.assertLess(abs(self.printed(output, "v(osc)")), 1e-3)
        np.testing.assert_allclose(table["frequency"], frequency, rtol=1e-6)
        np.testing.assert_allclose(table["gain"], self.expected(frequency), rtol=1e-4)

    def test_tune_mode_oscillates_at_fosc(self):
        circuit = """vtune tune 0 1.2
vip inp 0 0.7
vin inn 0 0.7
clp outp 0 0.5p
cln outn 0 0.5p
cosc osc 0 0.1p"""
        output, _ = self.run_deck("op", "ven en 0 1.2\n" + circuit, """op
print @nmodel[w0_hz] @nmodel[fosc_hz]""")
        w0, fosc = self.printed(output, "@nmodel[w0_hz]"), self.printed(output, "@nmodel[fosc_hz]")
        _, folder = self.run_deck("tran", "ven en 0 dc 0 pwl(0 0 0.2u 0 0.201u 1.2)\n" + circuit, """tran 5n 40u 0 10n
let vd = v(outp) - v(outn)
let osc = v(osc) - 0.6
wrdata osc.txt vd osc""")
        table = fit.read_table(folder / "osc.txt", ["time", "vd", "osc"])
        frequency, swing, _ = fit.oscillation(table["time"], table["vd"])
        pin, level, _ = fit.oscillation(table["time"], table["osc"], least_vpp=1.0)
        self.assertLess(fosc, 0.99 * w0)
        self.assertAlmostEqual(frequency / fosc, 1, delta=3e-3)
        self.assertAlmostEqual(pin / frequency, 1, delta=1e-3)
        self.assertAlmostEqual(swing / 35e-3, 1, delta=0.03)
        self.assertGreater(level, 1.15)


if __name__ == "__main__":
    unittest.main()
