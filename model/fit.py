"""Parameters of the Numbat-Tune model from the block runs, and the figures that compare it with the transistors."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import BadData, cutoff, read_table  # noqa: E402,F401

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = 64
CURVE_HEADER = "code,w0_hz,fc_hz,fosc_hz"
GM_SHIFT_PCT = 1.0

# An operating point that fails falls back on a transient one, which the AC runs must not use.
_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to (open|find)|undefined parameter|is not a valid|too (few|many) parameters|"
                    r"transient op started|no convergence|singular matrix", re.I)


def is_error(line):
    """A line of an ngspice log that makes the run worthless."""
    return bool(_ERROR.search(line))


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def by_code(table, codes):
    """Rows of a table, one for each code, in the order given. A code missing or repeated is refused."""
    found = {}
    for row, code in enumerate(table["code"]):
        if code != round(code) or round(code) in found:
            raise BadData(f"code {code:g} is not a whole number or appears twice")
        found[int(round(code))] = row
    missing = [code for code in codes if code not in found]
    if missing:
        raise BadData(f"no row for codes {missing}")
    rows = [found[code] for code in codes]
    return {name: np.asarray(values)[rows] for name, values in table.items()}


# Divider

def ratios(path):
    """ITUNE over IREF at every code. Code 0 is taken as 0, because what ITUNE carries there is leakage."""
    table = by_code(read_table(path, ["code", "itune", "iref"]), range(CODES))
    if np.any(table["iref"] <= 0):
        raise BadData(f"{path}: IREF is not positive at every code")
    ratio = table["itune"] / table["iref"]
    if np.any(ratio[1:] <= 0):
        raise BadData(f"{path}: ITUNE is not positive at every code above 0")
    if ratio[0] > 0.1 * ratio[1]:
        raise BadData(f"{path}: code 0 carries {ratio[0]:.3g} of IREF, more than a tenth of code 1")
    ratio[0] = 0.0
    return ratio


def lowest_running(path, vdd):
    """The lowest code at which nt_bias runs in the divider run. Below its ITUNE detector's threshold it holds VCM
    at VDD as in sleep, and it must run at every code above the lowest running one."""
    table = by_code(read_table(path, ["code", "vcm"]), range(CODES))
    running = ~waiting(table["vcm"], vdd)
    if running[0] or running.sum() < CODES // 2 or not np.all(running[np.argmax(running):]):
        raise BadData(f"{path}: nt_bias does not run at exactly the codes from its lowest running one to 63")
    return int(np.argmax(running))


def waiting(vcm, vdd):
    """Where nt_bias waits for ITUNE, from the VCM that it holds at VDD meanwhile."""
    return np.asarray(vcm) >= vdd - 0.15


# Transconductor

def ekv_gm(drain, n, ispec, ut):
    """gm of one transistor at drain current, from the EKV interpolation of gm/ID between weak and strong inversion."""
    drain = np.asarray(drain, dtype=float)
    return drain / (n * ut) * 2 / (1 + np.sqrt(1 + 4 * drain / ispec))


def fit_gm(drain, gm, ut):
    """n and the specific current of the EKV law, by least relative error over the currents given."""
    drain, gm = np.asarray(drain, dtype=float), np.asarray(gm, dtype=float)
    if len(drain) < 3 or np.any(drain <= 0) or np.any(gm <= 0):
        raise BadData("the gm fit needs three or more points of positive current and gm")

    def solve(log_ispec):
        shape = ekv_gm(drain, 1.0, math.exp(log_ispec), ut) / gm
        inverse_n = np.sum(shape) / np.sum(shape * shape)
        return 1 / inverse_n, float(np.sum((inverse_n * shape - 1) ** 2))

    # a coarse scan, then golden section around the best point
    grid = np.linspace(math.log(1e-10), math.log(1e-2), 161)
    errors = [solve(point)[1] for point in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(left)[1] < solve(right)[1]:
            high = right
        else:
            low = left
    log_ispec = (low + high) / 2
    n, _ = solve(log_ispec)
    return n, math.exp(log_ispec)


def fit_proportional(x, y):
    """k of y = k x, by least relative error."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.any(x <= 0) or np.any(y <= 0):
        raise BadData("a proportional fit needs two or more positive points")
    share = x / y
    return float(np.sum(share) / np.sum(share * share))


def inversion_charge(drain, ispec):
    """Normalised source charge qs of a saturated pair device at its inversion coefficient."""
    return (np.sqrt(1 + 4 * np.asarray(drain, dtype=float) / ispec) - 1) / 2


def gate_share(charge):
    """Cgs of a saturated device over Cox W L, from weak inversion (0) to strong inversion (2/3)."""
    return charge * (2 * charge + 3) / (3 * (charge + 1) ** 2)


def drain_share(charge):
    """The pairs' drain-gate transcapacitance over its strong-inversion value, a shape that the node runs follow."""
    return charge / (1 + charge)


def fit_power(x, y):
    """a and b of y = a x^b, by least squares in logs."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.any(x <= 0) or np.any(y <= 0):
        raise BadData("a power-law fit needs two or more positive points")
    slope, offset = np.polyfit(np.log(x), np.log(y), 1)
    return math.exp(offset), slope


def fit_go_ratio(ic, ratio):
    """a, b and c of go/gm = a + b ic + c ic^2 over the inversion coefficients ic, by least relative error."""
    ic, ratio = np.asarray(ic, dtype=float), np.asarray(ratio, dtype=float)
    if len(ic) < 3 or np.any(ic <= 0) or np.any(ratio <= 0):
        raise BadData("the go fit needs three or more points of positive current and go")
    design = np.column_stack([np.ones_like(ic), ic, ic * ic]) / ratio[:, None]
    solution, *_ = np.linalg.lstsq(design, np.ones_like(ic), rcond=None)
    return tuple(float(value) for value in solution)


def go_law(gm, ic, a, b, c):
    return np.asarray(gm) * (a + b * np.asarray(ic) + c * np.asarray(ic) ** 2)


def fit_linear(shape, y):
    """a and b of y = a + b shape, by least squares."""
    shape, y = np.asarray(shape, dtype=float), np.asarray(y, dtype=float)
    if len(shape) < 2 or np.ptp(shape) <= 0:
        raise BadData("a linear fit needs two or more points of different shape")
    slope, offset = np.polyfit(shape, y, 1)
    return offset, slope


# Node capacitances

def node_admittances(frequency, from_x, from_y):
    """Half-circuit admittance matrix of the nodes X1 and OUT at each frequency.

    from_x and from_y are the complex differential voltages (at X1, at OUT) for a unit differential test current
    into X1 and into OUT. A node at half the differential voltage takes the whole test current."""
    impedance = np.empty((len(frequency), 2, 2), dtype=complex)
    impedance[:, 0, 0], impedance[:, 1, 0] = np.asarray(from_x[0]) / 2, np.asarray(from_x[1]) / 2
    impedance[:, 0, 1], impedance[:, 1, 1] = np.asarray(from_y[0]) / 2, np.asarray(from_y[1]) / 2
    return np.linalg.inv(impedance)


def node_matrices(path_x, path_y, codes):
    """{code: (omega, admittance matrix)} of the node runs, at the sweep's middle frequency."""
    columns = ["frequency", "code", "xr", "xi", "yr", "yi"]
    table_x, table_y = read_table(path_x, columns), read_table(path_y, columns)
    result = {}
    for code in codes:
        pick_x, pick_y = table_x["code"] == code, table_y["code"] == code
        if pick_x.sum() < 1 or pick_x.sum() != pick_y.sum():
            raise BadData(f"the node runs at code {code} are missing or of unequal length")
        frequency = table_x["frequency"][pick_x]
        if not np.allclose(frequency, table_y["frequency"][pick_y]):
            raise BadData(f"the node runs at code {code} are on different frequencies")
        from_x = (table_x["xr"][pick_x] + 1j * table_x["xi"][pick_x], table_x["yr"][pick_x] + 1j * table_x["yi"][pick_x])
        from_y = (table_y["xr"][pick_y] + 1j * table_y["xi"][pick_y], table_y["yr"][pick_y] + 1j * table_y["yi"][pick_y])
        middle = len(frequency) // 2
        result[code] = (2 * math.pi * frequency[middle], node_admittances(frequency, from_x, from_y)[middle])
    return result


def capacitances(matrices):
    """{code: (C1, C2, Cdg)} from the node admittances: the nodes' whole capacitance each side and the pairs'
    drain-gate transcapacitance."""
    result = {}
    for code, (omega, admittance) in matrices.items():
        c1, c2 = admittance[0, 0].imag / omega, admittance[1, 1].imag / omega
        # gm2 gives Y12 = gm - jw Cdg and gm3 gives Y21 = -(gm - jw Cdg)
        cdg = (-admittance[0, 1].imag + admittance[1, 0].imag) / (2 * omega)
        if not (c1 > 0 and c2 > 0 and admittance[0, 1].real > 0 and admittance[1, 0].real < 0):
            raise BadData(f"the node admittances at code {code} are not those of the biquad")
        result[code] = (c1, c2, cdg)
    return result


def gm_shift_pct(filter_mode, tune_mode):
    """Largest move of gm2 or gm3 (the real parts of Y12 and Y21) from filter to tune mode, in %."""
    moves = [abs(tune_mode[code][1][i, j].real / filter_mode[code][1][i, j].real - 1)
             for code in filter_mode for i, j in ((0, 1), (1, 0))]
    return 100 * max(moves)


# Model card

def worst_pct(fitted, measured):
    fitted, measured = np.asarray(fitted, dtype=float), np.asarray(measured, dtype=float)
    return float(np.max(np.abs(fitted / measured - 1))) * 100


def fit_all(folder, ratio, celsius, vdd, node_codes):
    """The model's parameters from the block runs' tables in folder, and the worst misfit of each law in %. The
    transconductor run holds the running codes alone."""
    folder = Path(folder)
    ut = thermal_voltage(celsius)
    lowest = lowest_running(folder / "itune.txt", vdd)
    ota = read_table(folder / "ota.txt", ["code", "itune", "tail", "gm", "go", "vcmout"])
    if len(ota["code"]) != CODES - lowest:
        raise BadData(f"the transconductor run does not hold exactly the running codes {lowest} to {CODES - 1}")
    ota = by_code(ota, range(lowest, CODES))
    if np.any(waiting(ota["vcmout"], vdd)):
        raise BadData("nt_bias waits in the transconductor run at a code where it runs in the divider run")
    # halfway in log between the highest waiting code and the lowest running one
    itune_min = ota["itune"][0] * math.sqrt(ratio[lowest - 1] / ratio[lowest])

    mirror, mirror_slope = fit_power(ota["itune"] / 1e-6, ota["tail"] / ota["itune"])
    drain = ota["tail"] / 2
    n, ispec = fit_gm(drain, ota["gm"], ut)
    go_ratio = fit_go_ratio(drain / ispec, ota["go"] / ota["gm"])

    filter_mode = node_matrices(folder / "nodes_x.txt", folder / "nodes_y.txt", node_codes)
    nodes = capacitances(filter_mode)
    codes = list(ota["code"].astype(int))
    if any(code not in codes for code in node_codes):
        raise BadData("a node run's code has no running transconductor in the block run")
    charge = inversion_charge([drain[codes.index(code)] for code in node_codes], ispec)
    c1, c1_gate = fit_linear(gate_share(charge), [nodes[code][0] for code in node_codes])
    c2, c2_gate = fit_linear(gate_share(charge), [nodes[code][1] for code in node_codes])
    cdg = fit_proportional(drain_share(charge), [nodes[code][2] for code in node_codes])

    # What the tune-mode parts add to the nodes. The difference means something only if gm2 and gm3 kept their
    # filter-mode operating point, which the amplitude control's wind-up at DC would otherwise spoil.
    tune_mode = node_matrices(folder / "tune_x.txt", folder / "tune_y.txt", node_codes)
    shift = gm_shift_pct(filter_mode, tune_mode)
    if shift > GM_SHIFT_PCT:
        raise BadData(f"gm2 or gm3 moves by {shift:.3g}% in the tune-mode node runs, so they are not at the "
                      f"filter's operating point")
    tuned = capacitances(tune_mode)
    c1_tune = float(np.mean([tuned[code][0] - nodes[code][0] for code in node_codes]))
    c2_tune = float(np.mean([tuned[code][1] - nodes[code][1] for code in node_codes]))

    misfit = {
        "tail_fit_pct": worst_pct(mirror * ota["itune"] * (ota["itune"] / 1e-6) ** mirror_slope, ota["tail"]),
        "gm_fit_pct": worst_pct(ekv_gm(drain, n, ispec, ut), ota["gm"]),
        "go_fit_pct": worst_pct(go_law(ekv_gm(drain, n, ispec, ut), drain / ispec, *go_ratio), ota["go"]),
        "c_fit_pct": max(worst_pct(c1 + c1_gate * gate_share(charge), [nodes[code][0] for code in node_codes]),
                         worst_pct(c2 + c2_gate * gate_share(charge), [nodes[code][1] for code in node_codes])),
        "cdg_fit_pct": worst_pct(cdg * drain_share(charge), [nodes[code][2] for code in node_codes]),
        "codes_off": float(lowest - 1),
        "tune_gm_shift_pct": shift,
    }

    parameters = {"n": n, "ispec": ispec, "go_ratio": go_ratio[0], "go_ratio_slope": go_ratio[1],
                  "go_ratio_curve": go_ratio[2], "mirror": mirror, "mirror_slope": mirror_slope,
                  "itune_min": itune_min, "c1": c1, "c1_gate": c1_gate, "c2": c2, "c2_gate": c2_gate, "cdg": cdg,
                  "c1_tune": c1_tune, "c2_tune": c2_tune, "vcm": float(np.median(ota["vcmout"]))}
    parameters.update({f"ratio{code}": float(value) for code, value in enumerate(ratio)})
    return parameters, misfit


def model_card(name, parameters):
    words = [f"{key}={value:.9g}" for key, value in parameters.items()]
    lines = [f".model {name} numbat"] + ["+ " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
    return "\n".join(lines)


def figures(parameters):
    """The fitted parameters in the units of the datasheet."""
    return {"n": parameters["n"], "ispec_ua": parameters["ispec"] * 1e6, "go_ratio": parameters["go_ratio"],
            "mirror": parameters["mirror"], "c1_pf": parameters["c1"] * 1e12, "c1_gate_pf": parameters["c1_gate"] * 1e12,
            "c2_pf": parameters["c2"] * 1e12, "c2_gate_pf": parameters["c2_gate"] * 1e12,
            "cdg_pf": parameters["cdg"] * 1e12, "c1_tune_pf": parameters["c1_tune"] * 1e12,
            "c2_tune_pf": parameters["c2_tune"] * 1e12, "ratio63": parameters["ratio63"]}


# Responses

def error_pct(model, transistors):
    if not transistors > 0 or not math.isfinite(model):
        raise BadData(f"no error of a cutoff of {model:g} Hz against {transistors:g} Hz")
    return 100 * abs(model - transistors) / transistors


def gain_at(frequency, gain_db, at):
    """Gain of a response at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1] or np.any(np.diff(frequency) <= 0):
        raise BadData(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), gain_db))


def responses(path, codes):
    """{code: (frequency, gain in dB)} from an AC table that holds one sweep a code."""
    table = read_table(path, ["frequency", "code", "gdb"])
    result = {}
    for code in codes:
        pick = table["code"] == code
        if pick.sum() < 10:
            raise BadData(f"{path} holds no response at code {code}")
        result[code] = (table["frequency"][pick], table["gdb"][pick])
    return result


def curve(path):
    """(code, w0_hz, fc_hz, fosc_hz) at every code of the model's table. A code at which the filter is off (code 0,
    or nt_bias waiting for ITUNE) has 0 for all three, as its gain lies far below 0 dB."""
    table = read_table(path, ["frequency", "code", "gdb", "w0_hz", "fosc_hz"])
    rows = []
    for code in range(CODES):
        pick = table["code"] == code
        if pick.sum() < 10:
            raise BadData(f"{path} holds no response at code {code}")
        frequency, gain = table["frequency"][pick], table["gdb"][pick]
        w0, fosc = table["w0_hz"][pick][0], table["fosc_hz"][pick][0]
        if code == 0 or gain[0] < -20:
            rows.append((code, 0.0, 0.0, 0.0))
        elif not (w0 > 0 and fosc > 0):
            raise BadData(f"{path}: the model runs at code {code} but gives w0 {w0:g} Hz and f_osc {fosc:g} Hz")
        else:
            rows.append((code, float(w0), cutoff(frequency, gain), float(fosc)))
    if rows[-1][2] == 0:
        raise BadData(f"{path}: the model is off at code 63")
    return rows


def write_curve(path, rows, heading=None):
    lines = ([heading] if heading else []) + [CURVE_HEADER]
    lines += [f"{code},{w0:.6g},{fc:.6g},{fosc:.6g}" for code, w0, fc, fosc in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_comparison(path, model, transistors):
    lines = ["code,frequency_hz,model_db,transistors_db"]
    for code in transistors:
        frequency, model_db = model[code]
        other, transistors_db = transistors[code]
        if len(frequency) != len(other) or not np.allclose(frequency, other):
            raise BadData(f"the model's and the transistors' sweeps differ at code {code}")
        lines += [f"{code},{f:.6g},{a:.6g},{b:.6g}" for f, a, b in zip(frequency, model_db, transistors_db)]
    Path(path).write_text("\n".join(lines) + "\n")


# Oscillation

def rising_crossings(time, values, hysteresis):
    """Times at which values rise through zero, each after a fall below -hysteresis and on to above it."""
    crossings, armed, pending = [], False, None
    for i in range(1, len(values)):
        if values[i] < -hysteresis:
            armed, pending = True, None
        elif armed and values[i - 1] < 0 <= values[i]:
            share = -values[i - 1] / (values[i] - values[i - 1])
            pending = time[i - 1] + share * (time[i] - time[i - 1])
        if pending is not None and values[i] > hysteresis:
            crossings.append(pending)
            armed, pending = False, None
    return np.array(crossings)


def oscillation(time, values, least_vpp=10e-3, least_periods=10, band=0.1):
    """Frequency, swing (peak to peak) and number of whole periods of a settled oscillation.

    The periods are counted between rising zero crossings from the first cycle after which every cycle's swing
    lies within band of the median swing of the last quarter of the cycles."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise BadData("the record is too short or its time does not rise")
    end = values[time >= time[-1] - (time[-1] - time[0]) / 5]
    if not np.ptp(end) >= least_vpp:
        raise BadData(f"no oscillation: {np.ptp(end) * 1e3:.3g} mVpp over the last fifth of the record, "
                      f"less than {least_vpp * 1e3:g} mVpp")
    crossings = rising_crossings(time, values, np.ptp(end) / 4)
    if len(crossings) < 5:
        raise BadData(f"only {len(crossings)} rising zero crossings")
    swings = np.array([np.ptp(values[(time >= start) & (time <= stop)])
                       for start, stop in zip(crossings[:-1], crossings[1:])])
    final = float(np.median(swings[-max(len(swings) // 4, 1):]))
    outside = np.nonzero(np.abs(swings / final - 1) > band)[0]
    first = outside[-1] + 1 if len(outside) else 0
    periods = len(crossings) - 1 - first
    if periods < least_periods:
        raise BadData(f"{periods} whole periods after the swing settled, fewer than {least_periods}")
    settled = np.diff(crossings[first:])
    if np.ptp(settled) > 0.05 * np.median(settled):
        raise BadData(f"the settled periods spread from {settled.min():.4g} to {settled.max():.4g} s")
    return periods / (crossings[-1] - crossings[first]), final, periods
