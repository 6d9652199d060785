"""Known-answer tests of the bench measurements in scripts/measure.py."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from measure import BadData  # noqa: E402


def write_table(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


# The -3 dB point of a first-order section lies just below its pole, where the loss is 3.01 dB.
BELOW_POLE = math.sqrt(10 ** 0.3 - 1)


def first_order_db(frequency, corner):
    return -10 * np.log10(1 + (frequency / corner) ** 2)


def biquad(frequency, natural, quality, gain=1.0):
    """Real and imaginary parts of a second-order low-pass with its natural frequency and Q."""
    s = 1j * frequency / natural
    response = gain / (s * s + s / quality + 1)
    return response.real, response.imag


def cutoff_over_natural(quality):
    """-3 dB frequency of a second-order low-pass over its natural frequency (3 dB, not half power)."""
    linear = 1 / quality ** 2 - 2
    return math.sqrt((-linear + math.sqrt(linear ** 2 + 4 * (10 ** 0.3 - 1))) / 2)


class Tables(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BadData):
            measure.read_table(Path(folder) / "none.txt", ["time"])

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("time v\n0 1\n1 x\n2 3\n")
            with self.assertRaises(BadData):
                measure.read_table(path, ["time", "v"])

    def test_short_row_and_missing_column_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("time v\n0 1\n1\n2 3\n")
            with self.assertRaises(BadData):
                measure.read_table(path, ["time", "v"])
            path.write_text("time v\n0 1\n1 2\n2 3\n")
            with self.assertRaises(BadData):
                measure.read_table(path, ["time", "w"])

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("time v\n0 1\n1 nan\n2 3\n")
            with self.assertRaises(BadData):
                measure.read_table(path, ["time", "v"])

    def test_repeated_header_of_appended_sweeps(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("code v\n0 1\n0 2\ncode v\n1 3\n1 4\n")
            table = measure.read_table(path, ["code", "v"])
            self.assertEqual(list(table["v"]), [1, 2, 3, 4])


class Spectra(unittest.TestCase):
    time = np.linspace(0, 20e-6, 20001)

    def test_amplitude_of_a_tone(self):
        values = 0.3 * np.sin(2 * math.pi * 200e3 * self.time + 0.4) + 0.7
        self.assertAlmostEqual(measure.tone_amplitude(self.time, values, 200e3, 5e-6, 15e-6), 0.3, delta=1e-4)

    def test_tone_beside_a_blocker(self):
        values = 0.1 * np.sin(2 * math.pi * 200e3 * self.time) + 0.05 * np.sin(2 * math.pi * 3e6 * self.time)
        self.assertAlmostEqual(measure.tone_amplitude(self.time, values, 3e6, 5e-6, 15e-6), 0.05, delta=1e-4)
        self.assertAlmostEqual(measure.tone_amplitude(self.time, values, 200e3, 5e-6, 15e-6), 0.1, delta=1e-4)

    def test_window_of_broken_periods_fails(self):
        values = np.sin(2 * math.pi * 200e3 * self.time)
        with self.assertRaises(BadData):
            measure.tone_amplitude(self.time, values, 200e3, 5e-6, 14e-6)

    def test_third_harmonic(self):
        phase = 2 * math.pi * 200e3 * self.time
        for share, expected in ((0.01, -40.0), (0.02, -33.98)):
            values = 0.025 * (np.sin(phase) + share * np.sin(3 * phase + 1.0))
            self.assertAlmostEqual(measure.harmonic_dbc(self.time, values, 200e3, 3, 5e-6, 15e-6), expected, delta=0.05)

    def test_second_harmonic_is_not_third(self):
        phase = 2 * math.pi * 200e3 * self.time
        values = np.sin(phase) + 0.1 * np.sin(2 * phase)
        self.assertLess(measure.harmonic_dbc(self.time, values, 200e3, 3, 5e-6, 15e-6), -80)


class TimeDomain(unittest.TestCase):
    time = np.linspace(0, 10e-6, 10001)

    def test_settling_of_an_exponential(self):
        tau = 0.5e-6
        values = np.where(self.time < 1e-6, 0.0, 1 - np.exp(-(self.time - 1e-6) / tau))
        expected = tau * math.log(1 / 0.02)
        self.assertAlmostEqual(measure.settle_time(self.time, values, 1e-6, 1.0, 0.02), expected, delta=5e-9)

    def test_late_excursion_counts(self):
        values = np.ones_like(self.time)
        values[(self.time > 3e-6) & (self.time < 4e-6)] = 1.5
        self.assertAlmostEqual(measure.settle_time(self.time, values, 1e-6, 1.0, 0.02), 3e-6, delta=2e-9)

    def test_never_settling_gives_the_record(self):
        values = np.linspace(0, 1, len(self.time))
        self.assertAlmostEqual(measure.settle_time(self.time, values, 1e-6, 2.0, 0.01), 9e-6, delta=1e-12)

    def test_edges_keep_their_direction(self):
        values = np.where((self.time > 2e-6) & (self.time < 5e-6), 1.2, 0.0)
        rises = measure.edges(self.time, values, 0.6, rising=True)
        falls = measure.edges(self.time, values, 0.6, rising=False)
        self.assertEqual(len(rises), 1)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(rises[0], 2e-6, delta=2e-9)
        self.assertAlmostEqual(falls[0], 5e-6, delta=2e-9)

    def test_dip(self):
        values = np.ones_like(self.time) * 2e-6
        values[(self.time > 3e-6) & (self.time < 3.5e-6)] = 1.8e-6
        self.assertAlmostEqual(measure.largest_dip(self.time, values, 2e-6, 2e-6), 0.1, delta=1e-9)
        self.assertEqual(measure.largest_dip(self.time, values, 4e-6, 2e-6), 0.0)


class Divider(unittest.TestCase):
    def test_ideal_ladder(self):
        self.assertLess(np.max(np.abs(measure.dnl(np.arange(64) * 1e-7))), 1e-9)

    def test_raised_code_signs(self):
        currents = np.arange(64) * 1.0
        currents[32] += 0.5
        steps = measure.dnl(currents)
        self.assertAlmostEqual(steps[31], 0.5, delta=0.02)
        self.assertAlmostEqual(steps[32], -0.5, delta=0.02)

    def test_falling_output_fails(self):
        with self.assertRaises(BadData):
            measure.dnl(np.arange(64)[::-1] * 1.0)


class Loops(unittest.TestCase):
    frequency = np.logspace(3, 9, 601)

    def two_poles(self, gain, first, second, sign=1.0):
        s = 2j * math.pi * self.frequency
        loop = sign * gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        return loop.real, loop.imag

    def test_two_pole_margin(self):
        gain, first, second = 1000.0, 1e4, 20e6
        real, imaginary = self.two_poles(gain, first, second)
        # Crossover and margin of the same loop, solved directly.
        grid = np.logspace(3, 9, 200001)
        magnitude = gain / np.sqrt((1 + (grid / first) ** 2) * (1 + (grid / second) ** 2))
        crossing = grid[np.argmin(np.abs(magnitude - 1))]
        expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
        margin, crossover = measure.phase_margin(self.frequency, real, imaginary)
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertAlmostEqual(crossover / crossing, 1.0, delta=0.01)

    def test_positive_feedback_fails(self):
        real, imaginary = self.two_poles(1000.0, 1e4, 20e6, sign=-1.0)
        with self.assertRaises(BadData):
            measure.phase_margin(self.frequency, real, imaginary)

    def test_no_crossing_fails(self):
        real, imaginary = self.two_poles(1e12, 1e4, 1e12)
        with self.assertRaises(BadData):
            measure.phase_margin(self.frequency, real, imaginary)

    def test_cutoff_of_first_order(self):
        frequency = np.logspace(4, 7, 121)
        self.assertAlmostEqual(measure.cutoff(frequency, first_order_db(frequency, 1e6)) / 1e6, BELOW_POLE, delta=0.001)

    def test_cutoff_of_butterworth(self):
        frequency = np.logspace(4, 7, 121)
        gain = -10 * np.log10(1 + (frequency / 0.5e6) ** 4)
        self.assertAlmostEqual(measure.cutoff(frequency, gain) / 0.5e6, BELOW_POLE ** 0.5, delta=0.001)

    def test_minus_90_at_the_natural_frequency(self):
        frequency = np.logspace(4, 7, 601)
        for gain in (1.0, -1.0):
            real, imaginary = biquad(frequency, 0.9e6, 0.72, gain)
            self.assertAlmostEqual(measure.phase_crossing(frequency, real, imaginary) / 0.9e6, 1.0, delta=2e-4)

    def test_ratio_follows_q(self):
        frequency = np.logspace(4, 7, 3001)
        for quality in (0.68, 1 / math.sqrt(2), 0.76):
            real, imaginary = biquad(frequency, 1e6, quality)
            fc, f90, gain, natural = measure.natural_ratio(frequency, real, imaginary)
            self.assertAlmostEqual(fc / f90, cutoff_over_natural(quality), delta=5e-4)
            self.assertAlmostEqual(natural, cutoff_over_natural(quality), delta=5e-4)
            self.assertAlmostEqual(gain, 1.0, delta=1e-3)

    def test_output_conductance_leaves_the_natural_ratio(self):
        # Tow-Thomas half circuit with lossy integrators: the -90 deg point moves up, the DC gain down.
        frequency = np.logspace(4, 7, 3001)
        gm, c1, c2, go = 28e-6, 6.2e-12, 3.3e-12, 1.6e-6
        s = 2j * math.pi * frequency
        response = gm * gm / ((s * c1 + go) * (s * c2 + gm + go) + gm * gm)
        fine = np.logspace(5, 7, 200001)
        loss = np.abs(gm * gm / ((2j * math.pi * fine * c1 + go) * (2j * math.pi * fine * c2 + gm + go) + gm * gm))
        lossless = gm * gm / (gm * gm + go * (gm + go))
        fc = fine[np.argmin(np.abs(loss - lossless * 10 ** -0.15))]
        natural = gm / math.sqrt(c1 * c2) / (2 * math.pi)
        found = measure.natural_ratio(frequency, response.real, response.imag)
        self.assertAlmostEqual(found[3], fc / natural, delta=1e-3)
        self.assertGreater(found[1] / natural, 1.02)

    def test_phase_that_never_turns_fails(self):
        frequency = np.logspace(4, 7, 301)
        response = 1 / (1 + 1j * frequency / 1e6)
        with self.assertRaises(BadData):
            measure.phase_crossing(frequency, response.real, response.imag)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        for values in ([1.0, 3.0, 2.0], [3.0, 2.0, 1.0]):
            self.assertEqual(measure.worst(values, min), 1.0)
            self.assertEqual(measure.worst(values, max), 3.0)

    def test_empty_or_not_finite_fails(self):
        for values in ([], [1.0, float("nan")], [float("inf")]):
            with self.assertRaises(BadData):
                measure.worst(values, max)


class Benches(unittest.TestCase):
    def test_job(self):
        time = np.linspace(0, 15e-6, 30001)
        tone, blocker = np.sin(2 * math.pi * 200e3 * time), np.sin(2 * math.pi * 3e6 * time)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "job.txt", {"time": time, "vid": 0.025 * tone + 0.025 * blocker,
                                            "vod": 0.025 * 0.9 * tone + 0.025 * 0.1 * blocker})
            figures = measure.job(Path(folder))
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(0.9), delta=0.01)
        self.assertAlmostEqual(figures["rejection_db"], 20 * math.log10(9), delta=0.01)

    def test_tune_picks_the_nearest_code(self):
        frequency = np.logspace(3, 7, 401)
        columns = {"frequency": [], "code": [], "gdb": []}
        for code in range(16, 64):
            columns["frequency"].append(frequency)
            columns["code"].append(np.full_like(frequency, code))
            columns["gdb"].append(first_order_db(frequency, code * 1e6 / 35.2))
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "tune.txt", {key: np.concatenate(value) for key, value in columns.items()})
            figures = measure.tune(Path(folder))
        self.assertEqual(figures["code_1mhz"], 35)
        self.assertAlmostEqual(figures["fc_err_pct"], 100 * abs(1 - 35 / 35.2 * BELOW_POLE), delta=0.02)

    def test_dnl_bench_needs_every_code(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "dnl.txt", {"code": np.arange(63), "itune": np.arange(63) * 1e-7,
                                            "sat_margin": np.full(63, 0.1), "iref_margin": np.full(63, 0.2)})
            with self.assertRaises(BadData):
                measure.dnl_bench(Path(folder))

    @staticmethod
    def ratio_table(qualities):
        frequency = np.logspace(4, 7, 3001)
        columns = {"frequency": [], "code": [], "hr": [], "hi": []}
        for code, quality in qualities.items():
            real, imaginary = biquad(frequency, 1e6, quality)
            columns["frequency"].append(frequency)
            columns["code"].append(np.full_like(frequency, code))
            columns["hr"].append(real)
            columns["hi"].append(imaginary)
        return {key: np.concatenate(value) for key, value in columns.items()}

    def test_ratio_bench(self):
        qualities = {105: 0.72, 104: 0.71, 106: 0.73, 16: 0.70, 32: 0.72, 63: 0.75}
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ratio.txt", self.ratio_table(qualities))
            figures = measure.ratio(Path(folder))
        self.assertAlmostEqual(figures["ratio"], cutoff_over_natural(0.72), delta=5e-4)
        self.assertAlmostEqual(figures["ratio16"], cutoff_over_natural(0.70), delta=5e-4)
        self.assertAlmostEqual(figures["ratio63"], cutoff_over_natural(0.75), delta=5e-4)
        self.assertAlmostEqual(figures["f90_mhz"], 1.0, delta=2e-4)
        step = (cutoff_over_natural(0.73) - cutoff_over_natural(0.71)) / 2 / cutoff_over_natural(0.72) * 100
        self.assertAlmostEqual(figures["load_pct_per_100ff"], step, delta=0.02)
        qualities[104], qualities[106] = qualities[106], qualities[104]
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ratio.txt", self.ratio_table(qualities))
            self.assertAlmostEqual(measure.ratio(Path(folder))["load_pct_per_100ff"], -step, delta=0.02)

    def test_ratio_bench_needs_every_code(self):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "ratio.txt", self.ratio_table({105: 0.72, 104: 0.71, 106: 0.73, 16: 0.7, 32: 0.72}))
            with self.assertRaises(BadData):
                measure.ratio(Path(folder))

    @staticmethod
    def two_steps(up_dip, down_dip, down_overshoot):
        """ITUNE through a 31 to 32 step at 2 us and a 32 to 31 step at 6 us, each with its own dip."""
        time = np.linspace(0, 10e-6, 10001)
        itune = np.full_like(time, 2.4e-6)
        up = (time > 2e-6) & (time <= 6e-6)
        itune[up] = 2.5e-6 * (1 - up_dip * np.exp(-(time[up] - 2e-6) / 0.2e-6))
        down = time > 6e-6
        since = time[down] - 6e-6
        itune[down] = 2.4e-6 * (1 - down_dip * np.exp(-since / 0.1e-6) + down_overshoot * np.exp(-since / 0.4e-6))
        return time, itune

    def test_codestep_worse_step_either_way(self):
        for up_dip, down_dip in ((0.2, 0.05), (0.05, 0.2)):
            time, itune = self.two_steps(up_dip, down_dip, 0.0)
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "codestep.txt", {"time": time, "itune": itune})
                figures = measure.codestep(Path(folder))
            # the first sample after each step lies 1 ns in, a share of a percent up the recovery
            self.assertAlmostEqual(figures["itune_dip_pct"], 20, delta=0.25)
            self.assertAlmostEqual(figures["dip_up_pct"], 100 * up_dip, delta=0.25)
            self.assertAlmostEqual(figures["dip_down_pct"], 100 * down_dip, delta=0.25)
        self.assertAlmostEqual(figures["recovery_us"], 0.2 * math.log(5), delta=0.01)

    def test_codestep_overshoot(self):
        time, itune = self.two_steps(0.1, 0.0, 0.3)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "codestep.txt", {"time": time, "itune": itune})
            figures = measure.codestep(Path(folder))
        self.assertAlmostEqual(figures["overshoot"], 1.3, delta=0.005)
        self.assertAlmostEqual(figures["recovery_us"], 0.4 * math.log(30), delta=0.01)

    def test_codestep_short_record_fails(self):
        time, itune = self.two_steps(0.1, 0.1, 0.0)
        keep = time < 7e-6
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "codestep.txt", {"time": time[keep], "itune": itune[keep]})
            with self.assertRaises(BadData):
                measure.codestep(Path(folder))

    def test_wake(self):
        time = np.linspace(0, 70e-6, 140001)
        enabled = ((time > 20e-6) & (time < 34e-6)) | ((time > 35e-6) & (time < 49e-6))
        en = np.where(enabled, 1.2, 0.0)
        since = np.zeros_like(time)
        for rise in (20e-6, 35e-6):
            since = np.where(time > rise, time - rise, since)
        settle = 1 - np.exp(-since / 0.1e-6)
        idd = np.where(enabled, 40e-6 * settle, 100e-9)
        # a spike as EN falls, which belongs to the sleep entry
        for fall in (34e-6, 49e-6):
            idd[(time > fall - 2e-9) & (time < fall + 5e-9)] = 80e-6
        vocm = np.where(enabled, 0.65 - 0.3 * np.exp(-since / 0.2e-6), 0.4)
        # The tone reaches the output 1 us after each enable, as if HOLD released late.
        reach = np.where(enabled & (since > 1e-6), 1.0, 0.0)
        vod = reach * 0.025 * np.sin(2 * math.pi * 200e3 * time)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "wake.txt", {"time": time, "idd": idd, "vocm": vocm, "vod": vod, "en": en,
                                             "vg": np.where(enabled, 0.8 * settle, 0.0),
                                             "hold": np.where(enabled & (since > 1e-6), 0.0, 1.2),
                                             "vxcm": vocm})
            figures = measure.wake(Path(folder))
        self.assertAlmostEqual(figures["t_idd_us"], 0.1 * math.log(50), delta=0.01)
        self.assertAlmostEqual(figures["t_cm_us"], 0.2 * math.log(30), delta=0.01)
        self.assertAlmostEqual(figures["t_out_us"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["t_wake_us"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["hold_release_us"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["idd_on_ua"], 40, delta=0.01)
        self.assertAlmostEqual(figures["idd_off_na"], 100, delta=0.01)

    @staticmethod
    def late_reference(cm_tau, tone_delay, waiting=3e-6):
        """EN at 20 us, IREF at 30 us, then the current, the common mode and the tone settle."""
        time = np.linspace(0, 45e-6, 90001)
        en = np.where(time > 20e-6, 1.2, 0.0)
        iren = np.where(time > 30e-6, 1.2, 0.0)
        since = np.where(time > 30e-6, time - 30e-6, 0.0)
        idd = np.where(time > 30e-6, 40e-6 * (1 - np.exp(-since / 0.1e-6)), np.where(time > 20e-6, waiting, 1e-7))
        vocm = np.where(time > 30e-6, 0.7 + 0.3 * np.exp(-since / cm_tau), 1.0)
        vod = np.where(since > tone_delay, 0.025 * np.sin(2 * math.pi * 200e3 * time), 0.0)
        return {"time": time, "idd": idd, "vocm": vocm, "vod": vod, "en": en, "iren": iren}

    def test_noiref(self):
        for cm_tau, tone_delay, slowest in ((0.2e-6, 1e-6, 1.0), (0.5e-6, 0.5e-6, 0.5 * math.log(30))):
            with tempfile.TemporaryDirectory() as folder:
                write_table(folder, "noiref.txt", self.late_reference(cm_tau, tone_delay))
                figures = measure.noiref(Path(folder))
            self.assertAlmostEqual(figures["idd_noiref_ua"], 3.0, delta=0.01)
            self.assertAlmostEqual(figures["t_idd_us"], 0.1 * math.log(50), delta=0.01)
            self.assertAlmostEqual(figures["t_cm_us"], cm_tau * 1e6 * math.log(30), delta=0.01)
            self.assertAlmostEqual(figures["t_recover_us"], slowest, delta=0.01)
            self.assertAlmostEqual(figures["idd_on_ua"], 40, delta=0.01)

    def test_noiref_without_a_reference_edge_fails(self):
        columns = self.late_reference(0.2e-6, 1e-6)
        columns["iren"] = np.zeros_like(columns["time"])
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "noiref.txt", columns)
            with self.assertRaises(BadData):
                measure.noiref(Path(folder))
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BadData):
            measure.noiref(Path(folder))

    def test_noiref_with_en_falling_fails(self):
        columns = self.late_reference(0.2e-6, 1e-6)
        columns["en"] = np.where(columns["time"] > 44e-6, 0.0, columns["en"])
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "noiref.txt", columns)
            with self.assertRaises(BadData):
                measure.noiref(Path(folder))


class TuneMode(unittest.TestCase):
    VDD = 1.2
    # TUNE is high from the start, HOLD falls, TUNE falls and rises again, as in the osc bench
    RELEASE, TUNE_OFF, TUNE_AGAIN, END = 1.5e-6, 11.5e-6, 14e-6, 19.5e-6

    @staticmethod
    def uneven_grid(start, stop):
        # steps of 1, 4 and 2 ns in turn, so that a plain mean of the samples is biased
        steps = np.resize([1e-9, 4e-9, 2e-9], int((stop - start) / 2.2e-9))
        return start + np.concatenate(([0.0], np.cumsum(steps)))

    def record(self, frequency=0.98e6, swing=0.036, rise=0.6e-6, rise_again=None, decay=0.3e-6,
               idd_decay=0.2e-6, end=None):
        end = end or self.END
        time = self.uneven_grid(0.0, end)
        time = time[time <= end]
        first = (time >= self.RELEASE) & (time < self.TUNE_OFF)
        again = time >= self.TUNE_AGAIN
        off = (time >= self.TUNE_OFF) & ~again
        envelope = np.zeros_like(time)
        for running, start, constant in ((first, self.RELEASE, rise), (again, self.TUNE_AGAIN, rise_again or rise)):
            envelope = np.where(running, swing / 2 * (1 - 0.5 * np.exp(-(time - start) / constant)), envelope)
        envelope = np.where(off, swing / 2 * np.exp(-(time - self.TUNE_OFF) / decay), envelope)
        start = np.where(time >= self.TUNE_AGAIN, self.TUNE_AGAIN, self.RELEASE)
        vod = envelope * np.sin(2 * math.pi * frequency * (time - start))
        running = first | again
        # twice-frequency ripple on the supply averages out over whole periods only if time-weighted
        idd = np.where(running, 57e-6 + 3e-6 * np.sin(4 * math.pi * frequency * (time - start)), 51.6e-6)
        idd = np.where(off, 51.6e-6 * (1 + 0.1 * np.exp(-(time - self.TUNE_OFF) / idd_decay)), idd)
        vocm = np.where(off, 0.77 + 0.02 * np.exp(-(time - self.TUNE_OFF) / 0.1e-6), 0.77)
        return {"time": time, "idd": idd, "vod": vod, "vocm": vocm,
                "tune": np.where(off, 0.0, self.VDD), "hold": np.where(time < self.RELEASE, self.VDD, 0.0),
                "osc": np.where(running & (vod > 0), self.VDD, 0.0)}

    @staticmethod
    def butterworth(cutoff):
        frequency = np.logspace(4, 7, 121)
        response = 1 / (1 + 1j * math.sqrt(2) * frequency / cutoff - (frequency / cutoff) ** 2)
        return {"frequency": frequency, "gdb": 20 * np.log10(np.abs(response)),
                "gph": np.degrees(np.unwrap(np.angle(response)))}

    def run_bench(self, bench, columns, k_line="localparam int K_PPM = 1000000;\n", response=None):
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, f"{bench}.txt", columns)
            write_table(folder, f"{bench}_ac.txt", response or self.butterworth(1.0e6))
            rtl = Path(folder) / "nt_search.sv"
            rtl.write_text(self.search_rtl(k_line))
            saved = measure.SEARCH_RTL
            measure.SEARCH_RTL = rtl
            try:
                return measure.BENCHES[bench](Path(folder))
            finally:
                measure.SEARCH_RTL = saved

    @staticmethod
    def search_rtl(k_line):
        return ("module nt_search (input logic clk);\n    localparam int PERIODS = 64;\n    " + k_line +
                "    localparam int TARGET = 2048;\nendmodule\n")

    def run_osc(self, columns, k_line="localparam int K_PPM = 1000000;\n"):
        return self.run_bench("osc", columns, k_line)

    def first_stretch(self, **options):
        """The osc_mc record: the first start alone, TUNE high to the end."""
        columns = self.record(end=self.TUNE_OFF - 0.2e-6, **options)
        return {name: columns[name] for name in ("time", "vod", "tune", "hold", "osc")}

    def test_read_k(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nt_search.sv"
            for line, k in (("localparam int K_PPM = 1014600;\n", 1.0146),
                            ("localparam int K_PPM = 987_600;  // at tt\n", 0.9876)):
                path.write_text(self.search_rtl(line))
                self.assertAlmostEqual(measure.read_k(path), k, places=9)

    def test_k_of_the_search_logic(self):
        k = measure.read_k()
        self.assertTrue(0.9 < k < 1.1, k)

    def test_garbled_or_missing_k_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nt_search.sv"
            for line in ("localparam real K = 1.01;\n", "localparam int K_PPM = 10146;\n",
                         "localparam int K_PPM = 1000000\n", "localparam int K_PPM = 1.0146e6;\n",
                         "// localparam int K_PPM = 1000000;\n",
                         "localparam int K_PPM = 1000000;\n    localparam int K_PPM = 1000000;\n"):
                path.write_text(self.search_rtl(line))
                with self.subTest(line=line), self.assertRaises(BadData):
                    measure.read_k(path)
            with self.assertRaises(BadData):
                measure.read_k(Path(folder) / "none.sv")

    def test_edge_frequency(self):
        self.assertAlmostEqual(measure.edge_frequency([1e-6, 2e-6, 3e-6, 5e-6]), 0.75e6)
        with self.assertRaises(BadData):
            measure.edge_frequency([1e-6, 2e-6])

    def test_time_average_of_uneven_samples(self):
        time = self.uneven_grid(0.0, 10e-6)
        values = 1.0 + np.sin(2 * math.pi * 1e6 * time)
        self.assertAlmostEqual(measure.time_average(time, values, 2e-6, 7e-6), 1.0, places=4)
        self.assertGreater(abs(np.mean(values) - 1.0), 1e-3)

    def test_cycles_of_a_sine(self):
        time = np.linspace(0, 5e-6, 50001)
        periods = measure.cycles(time, 0.02 * np.sin(2 * math.pi * 1e6 * (time - 0.25e-6)))
        self.assertEqual(len(periods), 4)
        self.assertAlmostEqual(periods[0][0], 0.25e-6, delta=1e-10)
        self.assertAlmostEqual(periods[0][2], 0.04, places=5)

    def test_envelope_settle(self):
        periods = [(t * 1e-6, (t + 1) * 1e-6, swing) for t, swing in enumerate([10, 50, 30, 38, 42, 40, 41])]
        self.assertAlmostEqual(measure.envelope_settle(periods, 0.0, 40, 4), 3e-6)
        self.assertAlmostEqual(measure.envelope_settle(periods[3:], 2e-6, 40, 4), 1e-6)
        with self.assertRaises(BadData):
            measure.envelope_settle(periods[:3], 0.0, 40, 4)

    def test_tune_stretches(self):
        columns = self.record()
        stretches = measure.tune_stretches(columns["time"], columns["tune"], columns["hold"], self.VDD)
        self.assertEqual(len(stretches), 2)
        # the first starts at HOLD's fall, though TUNE was high long before
        self.assertAlmostEqual(stretches[0][0], self.RELEASE, delta=5e-9)
        self.assertAlmostEqual(stretches[0][1], self.TUNE_OFF, delta=5e-9)
        self.assertAlmostEqual(stretches[1][0], self.TUNE_AGAIN, delta=5e-9)
        self.assertEqual(stretches[1][1], columns["time"][-1])

    def test_osc_known_answers(self):
        figures = self.run_osc(self.record())
        # the square wave's edges fall between uneven samples, and a few us of them give f_osc to about 3e-4
        self.assertAlmostEqual(figures["f_osc_mhz"], 0.98, delta=5e-4)
        self.assertAlmostEqual(figures["fc_mhz"], (10 ** 0.3 - 1) ** 0.25, delta=2e-4)
        self.assertAlmostEqual(figures["k_measured"], figures["fc_mhz"] / 0.98, delta=6e-4)
        self.assertAlmostEqual(figures["osc_cal_err_pct"], 100 * (1 - 0.98 / figures["fc_mhz"]), delta=0.06)
        # the count starts within 3% of the final swing, 0.6 us * ln(50/3) after HOLD falls
        self.assertAlmostEqual(figures["osc_amp_mvpp"], 36.0, delta=0.3)
        self.assertAlmostEqual(figures["idd_tune_ua"], 57.0, delta=0.05)
        self.assertAlmostEqual(figures["idd_tune_parts_ua"], 57.0 - 51.6, delta=0.05)
        # 0.6 us * ln 5 to within 10%, up to the start of the first period wholly inside
        self.assertTrue(0.96 < figures["osc_start_us"] < 1.99, figures["osc_start_us"])
        # the oscillation's decay (0.3 us * ln 20) is the slowest exit criterion
        self.assertTrue(0.6 < figures["tune_exit_us"] < 0.95, figures["tune_exit_us"])
        # a Butterworth section's natural frequency is its cutoff, and its Q is 1/sqrt(2)
        self.assertAlmostEqual(figures["f_w0_mhz"], 1.0, delta=2e-4)
        self.assertAlmostEqual(figures["q_filter"], 1 / math.sqrt(2), delta=1e-3)
        self.assertAlmostEqual(figures["osc_w0"], 0.98, delta=6e-4)

    def test_osc_start_is_the_worse_of_both(self):
        slow_again = self.run_osc(self.record(rise_again=1.2e-6))
        self.assertGreater(slow_again["start_again_us"], slow_again["start_first_us"] + 0.5)
        self.assertEqual(slow_again["osc_start_us"], slow_again["start_again_us"])
        slow_first = self.run_osc(self.record(rise=1.2e-6, rise_again=0.6e-6))
        self.assertGreater(slow_first["start_first_us"], slow_first["start_again_us"] + 0.5)
        self.assertEqual(slow_first["osc_start_us"], slow_first["start_first_us"])
        # 1.2 us * ln 5 to within 10%
        self.assertTrue(1.93 < slow_first["osc_start_us"] < 2.96, slow_first["osc_start_us"])

    def test_phase_crossing(self):
        frequency = np.logspace(4, 7, 121)
        phase = -np.degrees(np.arctan(frequency / 2e5))
        self.assertAlmostEqual(measure.phase_fall(frequency, phase, -45), 2e5, delta=200)
        with self.assertRaises(BadData):
            measure.phase_fall(frequency, phase, -95)

    def test_osc_exit_takes_the_slowest_criterion(self):
        # the final current is taken 2.1 us after TUNE falls, 1.5% off for a decay of 0.5 us
        slow_supply = self.run_osc(self.record(idd_decay=0.5e-6, decay=0.15e-6))
        self.assertAlmostEqual(slow_supply["tune_exit_us"], 0.5 * math.log(5), delta=0.06)
        self.assertGreater(slow_supply["exit_idd_us"], slow_supply["exit_vod_us"])
        slow_decay = self.run_osc(self.record(decay=0.6e-6))
        self.assertGreater(slow_decay["exit_vod_us"], slow_decay["exit_idd_us"])
        self.assertAlmostEqual(slow_decay["tune_exit_us"], slow_decay["exit_vod_us"])

    def test_osc_calibration_error_against_k(self):
        matched = round(1e6 * (10 ** 0.3 - 1) ** 0.25 / 0.98)
        figures = self.run_osc(self.record(), f"localparam int K_PPM = {matched};\n")
        self.assertLess(figures["osc_cal_err_pct"], 0.02)
        high = self.run_osc(self.record(), f"localparam int K_PPM = {matched + 10000};\n")
        self.assertAlmostEqual(high["osc_cal_err_pct"], 100 * 0.01 * 0.98 / high["fc_mhz"], delta=0.02)

    def test_osc_unsettled_swing_fails(self):
        with self.assertRaises(BadData):
            self.run_osc(self.record(rise=6e-6))

    def test_osc_late_first_start_gives_its_bound_alone(self):
        # no oscillation until just before TUNE falls, so the start is at least the whole first stretch
        columns = self.record()
        quiet = columns["time"] < self.TUNE_OFF - 0.4e-6
        columns["vod"] = np.where(quiet, 0.0, columns["vod"])
        columns["osc"] = np.where(quiet, 0.0, columns["osc"])
        with self.assertRaises(measure.Partial) as caught:
            self.run_osc(columns)
        self.assertEqual(list(caught.exception.figures), ["osc_start_us"])
        self.assertAlmostEqual(caught.exception.figures["osc_start_us"], (self.TUNE_OFF - self.RELEASE) * 1e6,
                               delta=0.01)
        # a slow rise settles within 10% after about 5 us, but never within the count's band
        with self.assertRaises(measure.Partial) as caught:
            self.run_osc(self.record(rise=6e-6))
        self.assertTrue(4.5 < caught.exception.figures["osc_start_us"] < 6, caught.exception.figures)
        # a swing that settles but gives no OSC edge: the start is measured, the count is not
        columns = self.record()
        columns["osc"] = np.zeros_like(columns["time"])
        with self.assertRaises(measure.Partial) as caught:
            self.run_osc(columns)
        self.assertLess(caught.exception.figures["osc_start_us"], 2.5)

    def test_osc_without_oscillation_fails(self):
        columns = self.record()
        columns["vod"] = np.zeros_like(columns["time"])
        columns["osc"] = np.zeros_like(columns["time"])
        with self.assertRaises(BadData):
            self.run_osc(columns)

    def test_osc_missing_or_unfinished_record_fails(self):
        # TUNE never rises again
        columns = self.record()
        columns["tune"] = np.where(columns["time"] >= self.TUNE_OFF, 0.0, self.VDD)
        with self.assertRaises(BadData):
            self.run_osc(columns)
        # HOLD never falls
        columns = self.record()
        columns["hold"] = np.full_like(columns["time"], self.VDD)
        with self.assertRaises(BadData):
            self.run_osc(columns)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "osc.txt", self.record())
            with self.assertRaises(BadData):
                measure.osc(Path(folder))

    def test_osc_mc_known_answers(self):
        figures = self.run_bench("osc_mc", self.first_stretch(frequency=1.01e6))
        self.assertAlmostEqual(figures["f_osc_mhz"], 1.01, delta=5e-4)
        self.assertAlmostEqual(figures["k_measured"], figures["fc_mhz"] / 1.01, delta=6e-4)
        self.assertAlmostEqual(figures["osc_amp_mvpp"], 36.0, delta=0.3)
        self.assertTrue(0.96 < figures["osc_start_us"] < 1.99, figures["osc_start_us"])
        # f_osc above fc, so the error has the other sign inside the absolute value
        self.assertAlmostEqual(figures["osc_cal_err_pct"], 100 * (1.01 / figures["fc_mhz"] - 1), delta=0.06)

    def test_osc_mc_needs_one_open_stretch(self):
        # a record that holds the exit too
        columns = self.record()
        with self.assertRaises(BadData):
            self.run_bench("osc_mc", {name: columns[name] for name in ("time", "vod", "tune", "hold", "osc")})
        # an oscillation that stops, so too few OSC periods follow the settling
        columns = self.first_stretch()
        columns["osc"] = np.where(columns["time"] > 4e-6, 0.0, columns["osc"])
        with self.assertRaises(BadData):
            self.run_bench("osc_mc", columns)
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "osc_mc.txt", self.first_stretch())
            with self.assertRaises(BadData):
                measure.osc_mc(Path(folder))


if __name__ == "__main__":
    unittest.main()
