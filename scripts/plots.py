#!/usr/bin/env python3
"""Datasheet curves from the tables that the benches leave in a sign-off run folder.

    python3 scripts/plots.py RUN_FOLDER SWEEP_FOLDER    e.g. build/signoff/numbat build/signoff/blocks.sim.sweep

RUN_FOLDER is the out folder of `signoff run`, SWEEP_FOLDER that of `make sweep`; the plots go to doc/.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def find(run, bench, corner, name):
    hits = sorted(Path(run).glob(f"**/spec/{bench}/{corner}/{name}"))
    if not hits:
        sys.exit(f"plots.py: no {bench}/{corner}/{name} under {run}")
    return hits[0]


def tuning(run):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    # the fastest and slowest cutoffs against typical
    for folder, label in (("fast_temp_-40.0", "fast, -40 C"), ("tt_temp_27.0", "tt, 27 C"), ("slow_temp_85.0", "slow, 85 C")):
        data = measure.read_table(find(run, "sweep", folder, "tune.txt"), ["frequency", "code", "gdb"])
        codes, cutoffs, lacking = [], [], []
        for code in range(1, 64):
            rows = data["code"].astype(int) == code
            try:
                cutoffs.append(measure.cutoff(data["frequency"][rows], data["gdb"][rows]) / 1e6)
                codes.append(code)
            except measure.BadData:
                lacking.append(code)
        if lacking:
            print(f"plots.py: {label}: no -3 dB point in the sweep at codes {lacking}, left out of the curve")
        axis.plot(codes, cutoffs, label=label)
    axis.axhline(1.0, color="grey", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("-3 dB cutoff (MHz)")
    axis.set_title("Cutoff against code, extracted divider core")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "tuning.png")


def wake(run):
    data = measure.read_table(find(run, "wake", "tt", "wake.txt"), ["time", "idd", "vod", "en", "hold", "vocm"])
    keep = (data["time"] > 19.5e-6) & (data["time"] < 26e-6)
    time = (data["time"][keep] - 20e-6) * 1e6
    figure, axes = plt.subplots(4, 1, figsize=(5, 5.6), dpi=110, sharex=True)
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
    figure.tight_layout()
    figure.savefig(DOC / "wake.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    tuning(sys.argv[2])
    wake(sys.argv[1])
