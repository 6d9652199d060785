#!/usr/bin/env python3
"""Datasheet curves from a sign-off run folder and the model's tuning curves.

    python3 scripts/plots.py RUN_FOLDER      e.g. build/signoff/numbat

RUN_FOLDER is the out folder of `signoff run signoff/numbat.toml`. The tuning curves are the model's tables in
tests/cases/curves. The plots go to doc/.
"""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches/search"))
import measure  # noqa: E402
import run as search  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CURVES = ROOT / "tests/cases/curves"
CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (("m40", "-40 C"), ("27", "27 C"), ("85", "85 C"))
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def find(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        sys.exit(f"plots.py: {path} is missing")
    return path


def small(rows=1, height=3.4):
    return plt.subplots(rows, 1, figsize=(5, height), dpi=110, sharex=True)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


# cutoff against code, from the model
def tuning():
    figure, axis = small()
    styles = {"m40": ":", "27": "-", "85": "--"}
    for corner in CORNERS:
        for suffix, label in TEMPERATURES:
            try:
                _, cutoffs, _ = search.read_curve(CURVES / f"{corner}_{suffix}.csv")
            except search.BadTable as error:
                sys.exit(f"plots.py: {error}")
            codes, cutoffs = np.arange(len(cutoffs)), np.array(cutoffs)
            # codes whose bias stays asleep read 0
            keep = cutoffs > 0
            axis.plot(codes[keep], cutoffs[keep] / 1e6, styles[suffix], color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, {label}")
    axis.axhspan(0.97, 1.03, color="grey", alpha=0.2, linewidth=0)
    axis.set_xlabel("code")
    axis.set_ylabel("-3 dB cutoff (MHz)")
    axis.set_title("Cutoff against code, Verilog-A model")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=3)
    save(figure, "tuning.png")


def wake(run):
    data = measure.read_table(find(run, "wake", "tt", "wake.txt"), ["time", "idd", "vod", "en", "hold", "vocm"])
    keep = (data["time"] > 19.5e-6) & (data["time"] < 26e-6)
    time = (data["time"][keep] - 20e-6) * 1e6
    figure, axes = small(4, 5.6)
    axes[0].plot(time, data["en"][keep], label="EN")
    axes[0].plot(time, data["hold"][keep], label="HOLD")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    axes[1].plot(time, data["idd"][keep] * 1e6)
    axes[1].set_ylabel("IDD (uA)")
    axes[2].plot(time, data["vocm"][keep])
    axes[2].set_ylabel("output CM (V)")
    axes[3].plot(time, data["vod"][keep] * 1e3)
    axes[3].set_ylabel("OUTP - OUTN (mV)")
    axes[3].set_xlabel("time from EN (us)")
    axes[0].set_title("Wake-up after power-up, tt, extracted divider core")
    save(figure, "wake.png")


# tune mode: the first start with EN, the exit and the second start, and a few settled periods with OSC
def osc(run):
    data = measure.read_table(find(run, "osc", "tt", "osc.txt"), ["time", "idd", "vod", "vocm", "tune", "hold", "osc"])
    time, supply = data["time"], float(np.max(data["tune"]))
    running = (data["tune"] > supply / 2) & (data["hold"] < supply / 2)
    starts = time[1:][running[1:] & ~running[:-1]]
    if len(starts) == 0:
        sys.exit("plots.py: the osc record holds no tune stretch")
    figure, axes = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110)
    axes[0].plot(time * 1e6, data["vod"] * 1e3, linewidth=0.5)
    axes[0].plot(time * 1e6, np.where(running, 35.0, np.nan), color="tab:orange", linewidth=2,
                 label="TUNE and not HOLD")
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("OUTP - OUTN (mV)")
    axes[0].set_ylim(-40, 45)
    axes[0].legend(fontsize=7, loc="lower left", ncol=2)
    axes[0].set_title("Tune mode at the 1 MHz code, tt")
    # four periods near the end of the first stretch
    stops = time[1:][~running[1:] & running[:-1]]
    end = stops[0] if len(stops) else time[-1]
    keep = (time > end - 4.2e-6) & (time < end - 0.2e-6)
    axes[1].plot((time[keep] - time[keep][0]) * 1e6, data["vod"][keep] * 1e3, label="OUTP - OUTN (mV)")
    axes[1].plot((time[keep] - time[keep][0]) * 1e6, data["osc"][keep] / supply * 20 - 10, label="OSC (scaled)")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("mV")
    axes[1].set_ylim(-30, 35)
    axes[1].legend(fontsize=7, loc="upper right", ncol=2)
    axes[1].grid(True, linewidth=0.3)
    save(figure, "osc.png")


# DNL of the extracted core over the mismatch samples
def dnl(run):
    folders = sorted((Path(run) / "spec/dnl").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not folders:
        sys.exit(f"plots.py: no mismatch samples of dnl under {run}")
    figure, axis = small()
    for folder in folders:
        data = measure.read_table(folder / "dnl.txt", ["code", "itune"])
        axis.plot(range(1, 64), measure.dnl(data["itune"]), color="tab:blue", linewidth=0.5, alpha=0.6)
    axis.axhline(0.5, color="grey", linewidth=0.6)
    axis.axhline(-0.5, color="grey", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"DNL of ITUNE, extracted core, {len(folders)} samples at tt")
    axis.grid(True, linewidth=0.3)
    save(figure, "dnl.png")


# harmonics of the 200 kHz tone at each corner
def hd3(run):
    figure, axis = small()
    orders = np.arange(2, 8)
    for shift, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        data = measure.read_table(find(run, "hd3", corner, "hd3.txt"), ["time", "vod"])
        levels = [measure.harmonic_dbc(data["time"], data["vod"], measure.TONE_HZ, order, 5e-6, 15e-6)
                  for order in orders]
        # Even harmonics cancel to simulator noise, so the bars start at a floor of -120 dBc.
        levels = np.maximum(levels, -120)
        axis.bar(orders + shift, levels + 120, bottom=-120, width=0.2, color=COLOURS[corner], label=corner)
    axis.axhline(-40, color="grey", linewidth=0.6)
    axis.set_ylim(-120, -20)
    axis.set_xlabel("harmonic of 200 kHz")
    axis.set_ylabel("level (dBc)")
    axis.set_title("Harmonics of a 50 mVpp differential tone")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "hd3.png")


def noise(run):
    data = measure.read_table(find(run, "noise", "tt", "noise.txt"), ["frequency", "inoise_spectrum"])
    figure, axis = small()
    axis.loglog(data["frequency"], data["inoise_spectrum"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise density, tt, code 33")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "noise.png")


# both common-mode loops at code 32
def cmloop(run):
    figure, axes = small(2, 4.4)
    for corner in CORNERS:
        for loop, style in ((1, "-"), (2, "--")):
            data = measure.read_table(find(run, "cmstab", corner, f"cm{loop}_32.txt"), ["frequency", "tre", "tim"])
            gain = data["tre"] + 1j * data["tim"]
            axes[0].semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner],
                             linewidth=1, label=f"{corner}, {'X1' if loop == 1 else 'output'}")
            axes[1].semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(gain))), style, color=COLOURS[corner],
                             linewidth=1)
    axes[0].axhline(0, color="grey", linewidth=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].axhline(-180, color="grey", linewidth=0.6)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("Common-mode loop gain at code 32")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, "cmloop.png")


# the model's response against the transistors'
def model(run):
    path = find(run, "model", "tt", "model_vs_transistors.csv")
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"plots.py: {path} holds no rows")
    figure, axis = small()
    for code, colour in ((16, "tab:blue"), (32, "tab:green"), (63, "tab:red")):
        picked = [row for row in rows if int(float(row["code"])) == code]
        if not picked:
            sys.exit(f"plots.py: {path} has no rows at code {code}")
        frequency = np.array([float(row["frequency_hz"]) for row in picked])
        axis.semilogx(frequency, [float(row["transistors_db"]) for row in picked], color=colour, linewidth=1.5,
                      label=f"code {code}, transistors")
        axis.semilogx(frequency, [float(row["model_db"]) for row in picked], ":", color="black", linewidth=1)
    axis.plot([], [], ":", color="black", label="model")
    axis.set_ylim(-30, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Model against transistors, tt")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "model.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    tuning()
    wake(sys.argv[1])
    osc(sys.argv[1])
    dnl(sys.argv[1])
    hd3(sys.argv[1])
    noise(sys.argv[1])
    cmloop(sys.argv[1])
    model(sys.argv[1])
