#!/usr/bin/env python3
"""Runs the shortest bench of each block and the whole filter's main benches once at each crossing of the
specification's ranges, through signoff sim, and writes doc/crossings.md from what signoff printed."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")

# What each crossing of the configuration stands for; the conditions themselves are read from it.
CASES = {
    "slow_hv": "slow and cold at high supply",
    "fast_lv": "fast and hot at low supply",
    "slow_bcs": "slow transistors with fast passives",
    "fast_wcs": "fast transistors with slow passives",
}


def crossings():
    """(name, process, VDD, temperature, passives, case) of each [[corner]] in the configuration."""
    corners = tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])
    if not corners:
        sys.exit(f"crossings.py: {CONFIG} has no [[corner]]")
    found = []
    for corner in corners:
        if corner["name"] not in CASES:
            sys.exit(f"crossings.py: the crossing {corner['name']} has no case text")
        passives = "/".join(dict.fromkeys(corner[kind] for kind in ("res", "cap", "hbt")))
        found.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives,
                      CASES[corner["name"]]))
    return found


CROSSINGS = crossings()

# The figures that the record shows for each bench. Everything else that a bench prints is in its run's log.
FIGURES = {
    "ota": ["gm_us", "gm_over_id", "tail_margin_v", "load_margin_v", "pair_margin_v", "hd3_static_dbc",
            "vn_ota_uvrms"],
    "cmloop": ["pm1_deg_16", "pm1_deg_63", "pm2_deg_16", "pm2_deg_63", "pm_deg"],
    "bias": ["vcm_v", "vbn_v", "idd_on_ua", "idd_off_na", "hold_release_us", "x_settle_us", "vcm_kick_mv",
             "idd_sleep_entry_ua"],
    "divwake": ["vg_settle_us", "itune_settle_us", "itune_ua", "idd_on_ua", "idd_sleep_na"],
    "vgbuf": ["pm_filter_deg", "pm_slew_deg"],
    "codestep": ["itune_dip_pct", "recovery_us"],
    "dnl": ["dnl_lsb", "sat_margin_v", "iref_margin_v"],
    "headroom": ["sat_margin_v"],
    "x_tune": ["code_1mhz", "fc_err_pct"],
    "x_job": ["code_1mhz", "gain_db", "rejection_db"],
    "x_hd3": ["code_1mhz", "hd3_dbc"],
    "x_wake": ["code_1mhz", "t_wake_us", "vg_settle_us", "cm_excursion_mv", "idd_on_ua", "idd_off_na"],
}

ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


def parse(bench, corner, text):
    """The figures and row verdicts that signoff sim printed for one bench at one corner.

    Returns (figures, rows, failures): figures maps a name to its printed value, rows is a list of
    (row, status, detail), and failures holds every summary line that reports an error instead of figures.
    """
    figures, rows, failures = {}, [], []
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            rows.append(match.groups())
            continue
        head, _, rest = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[0] != bench or words[1] != corner or not rest:
            continue
        pairs = [item.split("=", 1) for item in rest.split(", ")]
        if all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
            for name, value in pairs:
                figures.setdefault(name, value)
        else:
            failures.append(rest)
    return figures, rows, failures


def run(bench, corner):
    folder = OUT / corner / bench
    log = OUT / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / log).write_text(text)
    return bench, corner, done.returncode, text


def result(returncode, figures, rows, failures, wanted):
    """One line of the record: 'completed', or what went wrong, and whether rows were missed."""
    missed = [row for row, status, _ in rows if not status.startswith("met")]
    if failures:
        return "failed: " + failures[0][:160]
    # signoff sim exits 1 when a row is missed, which the record lists below; any other exit is a failure.
    if returncode != 0 and not (returncode == 1 and missed):
        return f"failed: signoff sim exited with {returncode}"
    if not figures:
        return "failed: no figure was printed"
    missing = [name for name in wanted if name not in figures]
    words = ["completed"]
    if missing:
        words.append("figures missing: " + ", ".join(missing))
    if missed:
        words.append("rows not met: " + ", ".join(missed))
    return "; ".join(words)


def document(results, commit):
    lines = [
        "# Crossings of the ranges",
        "",
        f"Generated by `scripts/crossings.py` (`make crossings`) from one run at commit {commit}, with mismatch "
        "left out. The divider core is simulated extracted from its layout and the other blocks from their "
        "schematics. Do not edit it by hand.",
        "",
        "The sign-off corners put process, supply, temperature and passives at matched ends of their ranges. "
        "Here each block's shortest bench and the whole filter's `tune`, `job`, `hd3` and `wake` run once at "
        "the crossings below, and `headroom` with them. A run that failed, a figure that is missing and a "
        "row that is not met are written down as such. Each run's log is "
        "`build/crossings/CORNER/BENCH.log` and its folder `build/crossings/CORNER/BENCH`.",
        "",
        "| Crossing | Process | VDD | Temperature | Passives | Case |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {process} | {vdd} | {temp} | {passives} | {case} |"
              for name, process, vdd, temp, passives, case in CROSSINGS]
    for name, *_ in CROSSINGS:
        lines += ["", f"## {name}", "", "| Bench | Result | Figures |", "|---|---|---|"]
        row_lines = []
        for bench in FIGURES:
            returncode, figures, rows, failures = results[(bench, name)]
            shown = ", ".join(f"{key} {figures[key]}" if key in figures else f"{key} missing"
                              for key in FIGURES[bench])
            lines.append(f"| {bench} | {result(returncode, figures, rows, failures, FIGURES[bench])} | {shown} |")
            row_lines += [f"| {bench} | {row} | {status} | {detail} |" for row, status, detail in rows]
        if row_lines:
            lines += ["", "| Bench | Row | Status | Figure |", "|---|---|---|---|"] + row_lines
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at a time, one core each")
    args = parser.parse_args(argv)
    jobs = [(bench, name) for name, *_ in CROSSINGS for bench in FIGURES]
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, corner, returncode, text in pool.map(lambda job: run(*job), jobs):
            figures, rows, failures = parse(bench, corner, text)
            results[(bench, corner)] = (returncode, figures, rows, failures)
            print(f"{corner} {bench}: {result(returncode, figures, rows, failures, FIGURES[bench])}", flush=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    (ROOT / DOC).write_text(document(results, commit))
    print(f"wrote {DOC}")


if __name__ == "__main__":
    main(sys.argv[1:])
