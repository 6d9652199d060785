#!/usr/bin/env python3
"""Figures of the Numbat-Tune benches, computed from the tables that the decks write with wrdata.

Run after a deck as `python3 scripts/measure.py BENCH [FOLDER]` (FOLDER defaults to $SIGNOFF_DIR). It prints
"name = number" lines and exits non-zero on a missing, garbled or unusable table.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


TONE_HZ = 200e3
BLOCKER_HZ = 3e6
EDGE_GUARD = 0.1e-6


class BadData(Exception):
    pass


class Partial(BadData):
    """A measurement that failed after some of its figures were found. Those figures are printed and the rest
    are missing, so their rows fail for want of a value."""

    def __init__(self, figures, reason):
        super().__init__(reason)
        self.figures = figures


# Tables

def read_table(path, columns):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale, by name, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    # A deck that appends one sweep after another repeats the header line.
    lines = lines[:1] + [line for line in lines[1:] if lines and line != lines[0]]
    if len(lines) < 3:
        raise BadData(f"{path} holds fewer than two rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadData(f"{path}: a row is not numeric ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise BadData(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(rows)):
        raise BadData(f"{path}: a value is not finite")
    found = {}
    for name in columns:
        if name.lower() not in header:
            raise BadData(f"{path} has no column {name}")
        found[name] = rows[:, header.index(name.lower())]
    return found


def window(time, values, start, stop):
    """Samples of values with start <= time <= stop."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise BadData(f"the window {start:g} to {stop:g} s holds fewer than two samples")
    return time[keep], values[keep]


# Spectra

def tone_amplitude(time, values, frequency, start, stop, points_per_period=64):
    """Peak amplitude of one frequency over a window that holds a whole number of its periods."""
    periods = (stop - start) * frequency
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise BadData(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise BadData("the record does not cover the window")
    count = int(round(periods)) * points_per_period
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return 2 * abs(np.sum(samples * np.exp(-2j * math.pi * frequency * grid))) / count


def harmonic_dbc(time, values, fundamental, order, start, stop):
    """Level of a harmonic against the fundamental, in dBc."""
    resolution = 64 * order
    first = tone_amplitude(time, values, fundamental, start, stop, resolution)
    other = tone_amplitude(time, values, fundamental * order, start, stop, resolution // order)
    if first <= 0:
        raise BadData("the fundamental is absent")
    return 20 * math.log10(max(other, 1e-30) / first)


def sine_fit(time, values, frequency):
    """Least-squares offset + a*sin + b*cos at one frequency. Returns a function of time and the amplitude."""
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), np.sin(phase), np.cos(phase)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)

    def fitted(at):
        angle = 2 * math.pi * frequency * at
        return offset + sine * np.sin(angle) + cosine * np.cos(angle)

    return fitted, math.hypot(sine, cosine)


# Time domain

def settle_time(time, values, start, final, band):
    """Time from start until values stay within band of final. A record that ends outside the band gives its length."""
    if band <= 0:
        raise BadData("the settling band must be positive")
    time, values = window(time, values, start, time[-1])
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1] - start
    # Interpolate the entry into the band between the last sample outside and the next one.
    error_out, error_in = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    share = error_out / (error_out - error_in) if error_out != error_in else 1.0
    return time[last] + share * (time[last + 1] - time[last]) - start


def edges(time, values, threshold, rising=True):
    """Times at which values cross threshold upwards (or downwards)."""
    above = values > threshold
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return [time[i] + (threshold - values[i]) / (values[i + 1] - values[i]) * (time[i + 1] - time[i]) for i in found]


def largest_dip(time, values, start, final):
    """Deepest fall below final after start, as a share of final."""
    if final == 0:
        raise BadData("a dip needs a non-zero final value")
    _, values = window(time, values, start, time[-1])
    return max(0.0, float(np.max((final - values) / final)))


# Divider and loops

def dnl(currents):
    """DNL of each code step in LSB, with the LSB taken from the end points. currents[c] is code c."""
    currents = np.asarray(currents, dtype=float)
    if len(currents) < 3:
        raise BadData("DNL needs three codes or more")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise BadData("the output does not rise from the first code to the last")
    return np.diff(currents) / lsb - 1


def phase_margin(frequency, real, imaginary):
    """Phase margin in degrees and the crossover in Hz of a loop gain T, positive at low frequency."""
    gain = np.asarray(real) + 1j * np.asarray(imaginary)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise BadData(f"the loop gain starts at {phase[0]:.0f} deg, so the feedback is positive")
    if magnitude[0] <= 1:
        raise BadData("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise BadData("the loop gain never falls below one in the sweep")
    i = below[0]
    share = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    crossover = math.exp(math.log(frequency[i - 1]) + share * (math.log(frequency[i]) - math.log(frequency[i - 1])))
    return 180 + phase[i - 1] + share * (phase[i] - phase[i - 1]), crossover


def cutoff(frequency, gain_db):
    """The -3 dB frequency against the gain at the lowest frequency, interpolated in log frequency."""
    drop = np.asarray(gain_db) - gain_db[0]
    below = np.nonzero(drop < -3)[0]
    if not len(below) or below[0] == 0:
        raise BadData("the response never falls 3 dB in the sweep")
    i = below[0]
    share = (drop[i - 1] + 3) / (drop[i - 1] - drop[i])
    return math.exp(math.log(frequency[i - 1]) + share * (math.log(frequency[i]) - math.log(frequency[i - 1])))


def phase_crossing(frequency, real, imaginary, degrees=-90.0):
    """Frequency at which the phase has turned by degrees from its value at DC (0 or 180), in log frequency."""
    phase = np.unwrap(np.angle(np.asarray(real) + 1j * np.asarray(imaginary)))
    turn = np.degrees(phase - math.pi * round(phase[0] / math.pi))
    if abs(turn[0]) > 30:
        raise BadData(f"the phase starts {turn[0]:.1f} deg away from DC")
    past = np.nonzero(turn < degrees if degrees < 0 else turn > degrees)[0]
    if not len(past) or past[0] == 0:
        raise BadData(f"the phase never turns {degrees:g} deg in the sweep")
    i = past[0]
    share = (turn[i - 1] - degrees) / (turn[i - 1] - turn[i])
    return math.exp(math.log(frequency[i - 1]) + share * (math.log(frequency[i]) - math.log(frequency[i - 1])))


def worst(values, pick):
    """The worst of a set of figures: pick is min or max. Refuses an empty set or a value that is not finite."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise BadData(f"no worst of {values}")
    return pick(values)


def recovery(time, data, start, end):
    """Settling times from start of the supply current (2%), the output common mode (10 mV) and the output
    tone (5% of its amplitude), against their values over the last two tone periods before end; and the
    supply current there."""
    tail = end - 2 / TONE_HZ
    if tail < start + 2e-6:
        raise BadData("a stretch is too short for two tone periods after 2 us")
    stretch = lambda name: window(time, data[name], start, end)
    idd_final = float(np.mean(window(time, data["idd"], tail, end)[1]))
    cm_final = float(np.mean(window(time, data["vocm"], tail, end)[1]))
    fitted, amplitude = sine_fit(*window(time, data["vod"], tail, end), TONE_HZ)
    if amplitude < 1e-3:
        raise BadData("the output carries no tone at the end of a stretch")
    t_idd = settle_time(*stretch("idd"), start, idd_final, 0.02 * abs(idd_final))
    t_cm = settle_time(*stretch("vocm"), start, cm_final, 0.010)
    t_vod, vod = stretch("vod")
    t_out = settle_time(t_vod, vod - fitted(t_vod), start, 0.0, 0.05 * amplitude)
    return t_idd, t_cm, t_out, idd_final


# Benches

def wake(folder):
    data = read_table(folder / "wake.txt", ["time", "idd", "vocm", "vod", "en", "vg", "hold", "vxcm"])
    time, supply = data["time"], float(np.max(data["en"]))
    rises = edges(time, data["en"], supply / 2, rising=True)
    falls = edges(time, data["en"], supply / 2, rising=False)
    if len(rises) < 2 or len(falls) < len(rises):
        raise BadData(f"wake.txt holds {len(rises)} enable edges, and each needs a fall after it")
    frequency = TONE_HZ
    figures = {"t_wake_us": [], "t_idd_us": [], "t_cm_us": [], "t_out_us": [], "vg_settle_us": [],
               "hold_release_us": [], "cm_excursion_mv": []}
    for rise in rises:
        fall = min(edge for edge in falls if edge > rise)
        # Final values come from the last two tone periods before EN falls. The sleep entry's own edge is not
        # part of the wake-up, so each stretch stops just short of it.
        end = fall - EDGE_GUARD
        tail = end - 2 / frequency
        t_idd, t_cm, t_out, _ = recovery(time, data, rise, end)
        stretch = lambda name: window(time, data[name], rise, end)
        vg_final = float(np.mean(window(time, data["vg"], tail, end)[1]))
        t_vg = settle_time(*stretch("vg"), rise, vg_final, 0.01 * abs(vg_final))
        releases = [edge for edge in edges(time, data["hold"], supply / 2, rising=False) if rise < edge < fall]
        if not releases:
            raise BadData("HOLD is never released in an enabled stretch")
        xcm_final = float(np.mean(window(time, data["vxcm"], tail, end)[1]))
        _, xcm = window(time, data["vxcm"], releases[0], end)
        figures["t_idd_us"].append(t_idd * 1e6)
        figures["t_cm_us"].append(t_cm * 1e6)
        figures["t_out_us"].append(t_out * 1e6)
        figures["t_wake_us"].append(max(t_idd, t_cm, t_out) * 1e6)
        figures["vg_settle_us"].append(t_vg * 1e6)
        figures["hold_release_us"].append((releases[0] - rise) * 1e6)
        figures["cm_excursion_mv"].append(float(np.max(np.abs(xcm - xcm_final))) * 1e3)
    results = {name: worst(values, max) for name, values in figures.items()}
    # Supply currents: enabled at the end of the first stretch, asleep over the last 10 us of the record.
    first_fall = min(edge for edge in falls if edge > rises[0])
    first_end = first_fall - EDGE_GUARD
    results["idd_on_ua"] = float(np.mean(window(time, data["idd"], first_end - 2 / frequency, first_end)[1])) * 1e6
    if time[-1] - falls[-1] < 15e-6:
        raise BadData("the record ends less than 15 us after the last sleep entry")
    results["idd_off_na"] = float(np.mean(window(time, data["idd"], time[-1] - 10e-6, time[-1])[1])) * 1e9
    return results


def noiref(folder):
    """Supply current while EN is high and IREF absent, and the wake-up once IREF arrives."""
    data = read_table(folder / "noiref.txt", ["time", "idd", "vocm", "vod", "en", "iren"])
    time, supply = data["time"], float(np.max(data["en"]))
    enables = edges(time, data["en"], supply / 2, rising=True)
    arrivals = edges(time, data["iren"], supply / 2, rising=True)
    if len(enables) != 1 or len(arrivals) != 1:
        raise BadData(f"noiref.txt holds {len(enables)} EN and {len(arrivals)} IREF rises, not one of each")
    enable, arrival = enables[0], arrivals[0]
    # EN's own edge has settled 5 us before IREF arrives.
    if arrival - enable < 5.1e-6:
        raise BadData("IREF arrives less than 5.1 us after EN, too soon to see the waiting current")
    if edges(time, data["en"], supply / 2, rising=False):
        raise BadData("EN falls in noiref.txt, so the record has no settled end")
    waiting = float(np.mean(window(time, data["idd"], arrival - 5e-6, arrival - EDGE_GUARD)[1]))
    t_idd, t_cm, t_out, idd_final = recovery(time, data, arrival, time[-1])
    return {"idd_noiref_ua": waiting * 1e6, "t_recover_us": max(t_idd, t_cm, t_out) * 1e6,
            "t_idd_us": t_idd * 1e6, "t_cm_us": t_cm * 1e6, "t_out_us": t_out * 1e6, "idd_on_ua": idd_final * 1e6}


def job(folder):
    data = read_table(folder / "job.txt", ["time", "vid", "vod"])
    # EN rises at 1 us; two tone periods from 5 us leave the wake-up out.
    start, stop = 5e-6, 15e-6
    gains = {}
    for name, frequency in (("tone", TONE_HZ), ("blocker", BLOCKER_HZ)):
        into = tone_amplitude(data["time"], data["vid"], frequency, start, stop)
        out = tone_amplitude(data["time"], data["vod"], frequency, start, stop)
        if into <= 0:
            raise BadData(f"the input carries no {name}")
        gains[name] = 20 * math.log10(max(out, 1e-30) / into)
    return {"gain_db": gains["tone"], "rejection_db": gains["tone"] - gains["blocker"]}


def hd3(folder):
    data = read_table(folder / "hd3.txt", ["time", "vod"])
    return {"hd3_dbc": harmonic_dbc(data["time"], data["vod"], TONE_HZ, 3, 5e-6, 15e-6)}


def dnl_bench(folder):
    data = read_table(folder / "dnl.txt", ["code", "itune", "sat_margin", "iref_margin"])
    codes = data["code"].astype(int)
    if list(codes) != list(range(64)):
        raise BadData("dnl.txt must hold codes 0 to 63 in order")
    steps = dnl(data["itune"])
    if "SIGNOFF_IREF" not in os.environ:
        raise BadData("SIGNOFF_IREF is not set, so the divider's gain has no reference")
    return {"dnl_lsb": float(np.max(np.abs(steps))), "sat_margin_v": worst(data["sat_margin"], min),
            "iref_margin_v": worst(data["iref_margin"], min),
            "gain_k": float(data["itune"][63] / (63 / 64 * float(os.environ["SIGNOFF_IREF"])))}


def cmstab(folder):
    results = {}
    for loop in (1, 2):
        margins, crossovers = [], []
        for code in (16, 32, 63):
            data = read_table(folder / f"cm{loop}_{code}.txt", ["frequency", "tre", "tim"])
            margin, crossover = phase_margin(data["frequency"], data["tre"], data["tim"])
            margins.append(margin)
            crossovers.append(crossover)
        results[f"pm{loop}_deg"] = worst(margins, min)
        results[f"fc{loop}_mhz"] = worst(crossovers, min) / 1e6
    return results


def vgbuf(folder):
    results = {}
    for state in ("filter", "slew"):
        data = read_table(folder / f"vgbuf_{state}.txt", ["frequency", "tre", "tim"])
        margin, crossover = phase_margin(data["frequency"], data["tre"], data["tim"])
        results[f"pm_{state}_deg"] = margin
        results[f"fc_{state}_mhz"] = crossover / 1e6
    return results


def tune(folder):
    data = read_table(folder / "tune.txt", ["frequency", "code", "gdb"])
    corners = {}
    for code in sorted(set(data["code"].astype(int))):
        rows = data["code"].astype(int) == code
        try:
            corners[code] = cutoff(data["frequency"][rows], data["gdb"][rows])
        except BadData:
            continue
    if len(corners) < 2:
        raise BadData("fewer than two codes have a cutoff in the sweep")
    best = min(corners, key=lambda code: abs(corners[code] - 1e6))
    codes = sorted(corners)
    if any(corners[b] <= corners[a] for a, b in zip(codes, codes[1:])):
        print("note: the cutoff does not rise with every code")
    return {"code_1mhz": best, "fc_err_pct": abs(corners[best] - 1e6) / 1e4, "fc_best_mhz": corners[best] / 1e6}


# ratio bench: 105 is the 1 MHz code at the 0.5 pF load, 104 and 106 the same code at 0.4 and 0.6 pF
RATIO_CODES = (105, 104, 106, 16, 32, 63)


def natural_ratio(frequency, real, imaginary):
    """Cutoff, -90 deg frequency, DC gain, and the cutoff over the natural frequency of a low-pass biquad.

    Output conductance moves the -90 deg point above w0 by exactly the factor by which it lowers the DC gain
    below gm1/gm2, so f90 * sqrt(DC gain) is w0 when gm1 equals gm2.
    """
    gain = np.hypot(real, imaginary)
    fc = cutoff(frequency, 20 * np.log10(gain))
    f90 = phase_crossing(frequency, real, imaginary)
    return fc, f90, gain[0], fc / (f90 * math.sqrt(gain[0]))


def ratio(folder):
    data = read_table(folder / "ratio.txt", ["frequency", "code", "hr", "hi"])
    labels = np.rint(data["code"]).astype(int)
    found = {}
    for label in RATIO_CODES:
        rows = labels == label
        if rows.sum() < 10:
            raise BadData(f"ratio.txt holds no response for code {label}")
        found[label] = natural_ratio(data["frequency"][rows], data["hr"][rows], data["hi"][rows])
    fc, f90, gain, natural = found[105]
    results = {"fc_mhz": fc / 1e6, "f90_mhz": f90 / 1e6, "dc_gain_db": 20 * math.log10(gain), "ratio": fc / f90}
    for code in (16, 32, 63):
        results[f"ratio{code}"] = found[code][0] / found[code][1]
    results["ratio_w0"] = natural
    for code in (16, 32, 63):
        results[f"ratio_w0_{code}"] = found[code][3]
    low, high = found[104][0] / found[104][1], found[106][0] / found[106][1]
    results["load_pct_per_100ff"] = (high - low) / 2 / (fc / f90) * 100
    return results


def largest_overshoot(time, values, start, final):
    """Highest rise above final after start, as a ratio to final (1 when it never rises above)."""
    if final == 0:
        raise BadData("an overshoot needs a non-zero final value")
    _, values = window(time, values, start, time[-1])
    return max(1.0, float(np.max(values / final)))


# code steps of the codestep bench: 31 to 32 at 2 us, 32 to 31 at 6 us, each settled for 0.5 us before the next
CODE_STEPS = ((2e-6, 6e-6), (6e-6, 10e-6))


def codestep(folder):
    data = read_table(folder / "codestep.txt", ["time", "itune"])
    time, itune = data["time"], data["itune"]
    if time[-1] < CODE_STEPS[-1][1] - 1e-9:
        raise BadData(f"codestep.txt ends at {time[-1]:g} s, before the last step has settled")
    dips, overshoots, recoveries = [], [], []
    for step, stop in CODE_STEPS:
        final = float(np.mean(window(time, itune, stop - 0.5e-6, stop)[1]))
        span_time, span = window(time, itune, step, stop)
        dips.append(largest_dip(span_time, span, step, final) * 100)
        overshoots.append(largest_overshoot(span_time, span, step, final))
        recoveries.append(settle_time(span_time, span, step, final, 0.01 * abs(final)) * 1e6)
    return {"itune_dip_pct": worst(dips, max), "dip_up_pct": dips[0], "dip_down_pct": dips[1],
            "overshoot": worst(overshoots, max), "recovery_us": worst(recoveries, max)}


# Tune mode

ROOT = Path(__file__).resolve().parent.parent
SEARCH_RTL = ROOT / "rtl" / "nt_search.sv"

# A tune stretch settles against the mean swing of its last whole periods. The start ends within 10% of
# that swing, and the count begins once the swing stays within 3%, because the frequency still moves with it.
FINAL_PERIODS = 3
START_BAND = 0.10
COUNT_BAND = 0.03
MIN_COUNT = 4
# filter-mode values after TUNE falls are taken over this span before TUNE rises again
EXIT_FINAL = 0.4e-6


def read_k(path=None):
    """The design's calibration K = fc / f_osc from the search logic's line `localparam int K_PPM = N;`."""
    path = Path(path or SEARCH_RTL)
    if not path.is_file():
        raise BadData(f"{path} is missing")
    text = path.read_text()
    found = re.findall(r"^\s*localparam\s+int\s+K_PPM\s*=\s*(\d[\d_]*)\s*;", text, re.M)
    if len(found) != 1 or len(re.findall(r"\bK_PPM\s*=", text)) != 1:
        raise BadData(f"{path} must hold exactly one line `localparam int K_PPM = N;`")
    k = int(found[0].replace("_", "")) / 1e6
    if not 0.5 < k < 2:
        raise BadData(f"K = {k} from {path} is not a plausible calibration")
    return k


def cycles(time, values):
    """Each whole period between rising zero crossings: (start, end, peak-to-peak)."""
    starts = edges(time, values, 0.0, rising=True)
    periods = []
    for start, end in zip(starts, starts[1:]):
        inside = (time >= start) & (time <= end)
        if inside.sum() < 2:
            raise BadData("a period holds fewer than two samples")
        periods.append((start, end, float(np.ptp(values[inside]))))
    return periods


def envelope_settle(periods, start, final, band):
    """Time from start until every later period's swing stays within band of final. The period that
    enters the band for good is counted from its beginning."""
    later = [period for period in periods if period[0] >= start]
    if not later:
        raise BadData("no whole period follows the start")
    outside = [i for i, (_, _, swing) in enumerate(later) if abs(swing - final) > band]
    if not outside:
        return later[0][0] - start
    if outside[-1] == len(later) - 1:
        raise BadData("the swing is still outside its band in the last period")
    return later[outside[-1] + 1][0] - start


def edge_frequency(times):
    """Frequency from interpolated rising edges: whole periods over the time they span."""
    if len(times) < 3:
        raise BadData(f"{len(times)} edges are too few to count periods")
    return (len(times) - 1) / (times[-1] - times[0])


def time_average(time, values, start, stop):
    """Mean of values over start to stop, weighted by time (the simulator's steps are uneven)."""
    span_time, span = window(time, values, start, stop)
    grid = np.concatenate(([start], span_time, [stop]))
    levels = np.interp(grid, time, values)
    return float(np.trapezoid(levels, grid) / (stop - start))


def phase_fall(frequency, phase_deg, level):
    """First frequency at which the phase falls through level, interpolated in log frequency."""
    phase_deg = np.asarray(phase_deg)
    below = np.nonzero(phase_deg < level)[0]
    if not len(below) or below[0] == 0:
        raise BadData(f"the phase never falls through {level} deg in the sweep")
    i = below[0]
    share = (phase_deg[i - 1] - level) / (phase_deg[i - 1] - phase_deg[i])
    return math.exp(math.log(frequency[i - 1]) + share * (math.log(frequency[i]) - math.log(frequency[i - 1])))


def tune_stretches(time, tune, hold, supply):
    """Each stretch in which TUNE is high and HOLD low, as (start, stop); a stretch that lasts to the end of the
    record stops at its last sample."""
    running = (tune > supply / 2) & (hold < supply / 2)
    tune_rises, tune_falls = edges(time, tune, supply / 2, True), edges(time, tune, supply / 2, False)
    hold_rises, hold_falls = edges(time, hold, supply / 2, True), edges(time, hold, supply / 2, False)
    stretches = []
    start = time[0] if running[0] else None
    for i in np.nonzero(running[:-1] != running[1:])[0]:
        if running[i + 1]:
            start = max([edge for edge in tune_rises + hold_falls if edge <= time[i + 1]], default=time[i + 1])
        else:
            stretches.append((start, min([edge for edge in tune_falls + hold_rises if edge >= time[i]],
                                         default=time[i])))
            start = None
    if start is not None:
        stretches.append((start, time[-1]))
    return stretches


def count_stretch(time, data, start, stop, supply):
    """One tune stretch: the time from its start until the swing stays within 10% of its final value, the
    frequency over the whole OSC periods once it stays within 3%, and the mean swing of the periods counted."""
    periods = [period for period in cycles(time, data["vod"]) if start <= period[0] and period[1] <= stop]
    if len(periods) < FINAL_PERIODS:
        raise BadData(f"only {len(periods)} whole periods of the oscillation between {start:g} and {stop:g} s")
    final = float(np.mean([swing for _, _, swing in periods[-FINAL_PERIODS:]]))
    settle = envelope_settle(periods, start, final, START_BAND * final)
    count_from, count_to = start + envelope_settle(periods, start, final, COUNT_BAND * final), stop - EDGE_GUARD
    osc_edges = [edge for edge in edges(time, data["osc"], supply / 2, rising=True) if count_from <= edge <= count_to]
    if len(osc_edges) < MIN_COUNT + 1:
        raise BadData(f"only {max(len(osc_edges) - 1, 0)} whole OSC periods after the swing settles")
    counted = [swing for begin, end, swing in periods if osc_edges[0] <= end and begin <= osc_edges[-1]]
    return settle, edge_frequency(osc_edges), float(np.mean(counted)), osc_edges


def first_start_bound(time, data, start, stop):
    """The start of a stretch whose count failed: its settling time if the swing settled, else the whole stretch,
    which the start exceeds."""
    periods = [period for period in cycles(time, data["vod"]) if start <= period[0] and period[1] <= stop]
    if len(periods) < FINAL_PERIODS:
        return stop - start
    final = float(np.mean([swing for _, _, swing in periods[-FINAL_PERIODS:]]))
    try:
        return envelope_settle(periods, start, final, START_BAND * final)
    except BadData:
        return stop - start


def calibration(response, f_osc):
    """Cutoff from the AC run, and K = fc / f_osc against the design's K."""
    fc = cutoff(response["frequency"], response["gdb"])
    k = read_k()
    return {"f_osc_mhz": f_osc / 1e6, "fc_mhz": fc / 1e6, "k_measured": fc / f_osc,
            "osc_cal_err_pct": 100 * abs(k * f_osc - fc) / fc}


def osc(folder):
    data = read_table(folder / "osc.txt", ["time", "idd", "vod", "vocm", "tune", "hold", "osc"])
    response = read_table(folder / "osc_ac.txt", ["frequency", "gdb", "gph"])
    time, supply = data["time"], float(np.max(data["tune"]))
    stretches = tune_stretches(time, data["tune"], data["hold"], supply)
    if len(stretches) != 2 or stretches[1][1] < time[-1]:
        raise BadData(f"osc.txt holds {len(stretches)} tune stretches, not one that TUNE ends and one that lasts "
                      "to the end of the record")
    (first, tune_off), (again, end) = stretches

    try:
        settle, f_osc, amplitude, osc_edges = count_stretch(time, data, first, tune_off, supply)
    except BadData as error:
        raise Partial({"osc_start_us": first_start_bound(time, data, first, tune_off) * 1e6},
                      f"the first tune stretch: {error}") from None
    idd_tune = time_average(time, data["idd"], osc_edges[0], osc_edges[-1])

    # TUNE falling back to filtering: supply current, output common mode and the decay of the oscillation
    if again - tune_off < EXIT_FINAL + 2e-6:
        raise BadData(f"TUNE is low for only {(again - tune_off) * 1e6:.2f} us")
    final_from, final_to = again - EXIT_FINAL, again - EDGE_GUARD
    idd_filter = time_average(time, data["idd"], final_from, final_to)
    cm_final = time_average(time, data["vocm"], final_from, final_to)
    stretch = lambda name: window(time, data[name], tune_off, final_to)
    t_idd = settle_time(*stretch("idd"), tune_off, idd_filter, 0.02 * abs(idd_filter))
    t_cm = settle_time(*stretch("vocm"), tune_off, cm_final, 0.010)
    t_vod = settle_time(*stretch("vod"), tune_off, 0.0, 0.05 * amplitude / 2)

    # the second start, with HOLD already low, against the swing of the first stretch
    periods = [period for period in cycles(time, data["vod"]) if again <= period[0]]
    settle_again = envelope_settle(periods, again, amplitude, START_BAND * amplitude)

    # The biquad's phase passes -90 deg at its natural frequency, where the gain over DC is Q.
    # only a whole turn or a sign is taken off the phase, never its low-frequency lag
    w0 = phase_fall(response["frequency"], response["gph"] - 180 * round(response["gph"][0] / 180), -90)
    q = 10 ** ((np.interp(math.log(w0), np.log(response["frequency"]), response["gdb"]) - response["gdb"][0]) / 20)

    figures = calibration(response, f_osc)
    figures.update({
        "osc_start_us": max(settle, settle_again) * 1e6, "start_first_us": settle * 1e6,
        "start_again_us": settle_again * 1e6, "osc_amp_mvpp": amplitude * 1e3, "idd_tune_ua": idd_tune * 1e6,
        "idd_tune_parts_ua": (idd_tune - idd_filter) * 1e6, "tune_exit_us": max(t_idd, t_cm, t_vod) * 1e6,
        "exit_idd_us": t_idd * 1e6, "exit_cm_us": t_cm * 1e6, "exit_vod_us": t_vod * 1e6,
        "periods_counted": len(osc_edges) - 1, "f_w0_mhz": w0 / 1e6, "q_filter": q,
        "fc_w0": figures["fc_mhz"] * 1e6 / w0, "osc_w0": f_osc / w0})
    return figures


def osc_mc(folder):
    """The osc bench's first start and count alone, for mismatch samples."""
    data = read_table(folder / "osc_mc.txt", ["time", "vod", "tune", "hold", "osc"])
    response = read_table(folder / "osc_mc_ac.txt", ["frequency", "gdb"])
    time, supply = data["time"], float(np.max(data["tune"]))
    stretches = tune_stretches(time, data["tune"], data["hold"], supply)
    if len(stretches) != 1 or stretches[0][1] < time[-1]:
        raise BadData(f"osc_mc.txt holds {len(stretches)} tune stretches, not one that lasts to the end of the record")
    start, end = stretches[0]
    settle, f_osc, amplitude, _ = count_stretch(time, data, start, end, supply)
    figures = calibration(response, f_osc)
    figures.update({"osc_amp_mvpp": amplitude * 1e3, "osc_start_us": settle * 1e6})
    return figures


BENCHES = {"wake": wake, "noiref": noiref, "job": job, "hd3": hd3, "dnl": dnl_bench, "cmstab": cmstab, "tune": tune,
           "codestep": codestep, "vgbuf": vgbuf, "ratio": ratio, "osc": osc,
           "osc_mc": osc_mc}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except Partial as error:
        for name, value in error.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"measure.py {argv[1]}: {error}; only {', '.join(error.figures)} measured", file=sys.stderr)
        return
    except BadData as error:
        sys.exit(f"measure.py {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
