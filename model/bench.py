#!/usr/bin/env python3
"""Command of the model bench: block runs at the corner, the fit, and the model against numbat's transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
from fit import BadData  # noqa: E402

CHECKED = (16, 32, 63)
# The whole filter's operating point at slow and -40 C fell back on the transient method, and that failed too, at
# codes 5 to 12, so the node runs start at code 16.
NODE_CODES = (16, 24, 40, 60)
OSC_CODE = 32
GAIN_CODE = 32
BLOCKER_HZ = 3e6
OSDI = ROOT / "build/model/numbat.osdi"

# While nt_bias waits for ITUNE it holds its nodes on leakage alone, and fresh operating points there fell back on
# the transient method (code 1 at slow). Each code of the divider run is a step marked in the log with its code.
# The transconductor run, where fresh operating points failed even at running codes (6 and 7 at slow), sweeps the
# running codes in DC from 63 down, each point starting from the last.
STEP_MARK = "block step at code "
FALLBACK = re.compile(r"transient op started", re.I)
GMIN_START = re.compile(r"starting dynamic gmin stepping", re.I)
GMIN_DONE = re.compile(r"dynamic gmin stepping completed", re.I)
GMIN_FAILED = re.compile(r"gmin stepping failed", re.I)
SINGULAR = re.compile(r"singular matrix", re.I)
# gm and go from DC steps either side of zero, which agree with a 1 kHz AC run within 1e-5
STEP = 1e-3

SWEEP = "ac dec 100 10k 10meg"
# The node capacitances do not move with frequency, so three points are enough.
NODE_SWEEP = "ac dec 1 100k 10meg"
# nt_osc's amplitude control integrates up to a rail at DC, where there is no swing, so the tune-mode node runs hold
# its regulation node at VBN, its preset, which sets the cross-coupled pair near its critical current.
REGULATION_NODE = "xdut.xosc.vc"

# tune-mode transient: TUNE rises at 0.2 us, the swing settles within about 7 us (slow, 85 C), then the periods
# are counted
TUNE_START = 0.2e-6
OSC_SETTLE = 8e-6
OSC_PERIODS = 8


class Setup:
    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_IREF")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BadData(f"{', '.join(missing)} not set; the model bench runs under signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.iref = float(os.environ["SIGNOFF_IREF"])
        # make curves passes --at osc_check=0, because the curves need only the model
        check = os.environ.get("SIGNOFF_OSC_CHECK", "1")
        if check not in ("0", "1", "0.0", "1.0"):
            raise BadData(f"osc_check is {check!r}, not 0 or 1")
        self.osc_check = float(check) == 1
        self.stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        for path in (self.header, self.netlist, self.stdcells):
            if not path.is_file():
                raise BadData(f"{path} is missing")

    def transistors(self, *parents):
        # ngspice keeps the first definition of a subcircuit, so the parents come after the listed cells.
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {self.stdcells}"]
        return "\n".join(lines + [f".include {ROOT / 'spice' / parent}" for parent in parents])

    def numbat(self):
        """numbat on transistors in the filter's fixture."""
        return "\n".join([self.transistors("numbat.sp"), f".include {ROOT / 'benches/harness.inc'}",
                          "xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat"])

    def model(self, card):
        """The model with its card in the filter's fixture."""
        return "\n".join([f".include {self.header}", f".include {self.stdcells}",
                          f".include {ROOT / 'benches/harness.inc'}",
                          "nmodel vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat_fit", card])


def bits(code, prefix):
    return "\n".join(f"  alter {prefix}{bit} gain = {(code >> bit) & 1}" for bit in range(5, -1, -1))


def simulate(setup, name, deck):
    """Run one ngspice deck in $SIGNOFF_DIR. An error in its log fails the bench, except an operating point that
    fell back on the transient method inside a step marked with its code. Returns {code: lines} of those."""
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    log = setup.folder / f"{name}.log"
    # ngspice's notes go to stderr and echo to stdout, so stdout is line-buffered to keep the marks in order.
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=setup.folder, stdout=out,
                              stderr=subprocess.STDOUT)
    bad, fallbacks = read_log(log.read_text(errors="replace"))
    if done.returncode or bad:
        raise BadData(f"ngspice failed on {name}.sp with exit code {done.returncode}: {'; '.join(bad[:3])}; see {log}")
    return fallbacks


def read_log(text):
    """The error lines of an ngspice log, and {code: lines} of the marked steps whose operating point fell back on
    the transient method. A singular matrix met on the way through a gmin stepping that then completes belongs to
    one of its intermediate solutions, not to the operating point, and is dropped."""
    bad, fallbacks, code, stepping = [], {}, None, None
    for line in text.splitlines():
        if line.startswith(STEP_MARK):
            code = int(line[len(STEP_MARK):])
        elif GMIN_START.search(line):
            stepping = []
        elif GMIN_DONE.search(line) and stepping is not None:
            stepping = None
        elif stepping is not None and SINGULAR.search(line):
            stepping.append(line.strip())
        elif code is not None and FALLBACK.search(line):
            fallbacks.setdefault(code, []).append(line.strip())
        elif fit.is_error(line):
            bad.append(line.strip())
        if stepping is not None and GMIN_FAILED.search(line):
            bad += stepping
            stepping = None
    return bad + (stepping or []), fallbacks


def check_fallbacks(name, fallbacks, lowest):
    """A transient-method operating point is taken only at codes where nt_bias waits, because the fit reads
    nothing there but the waiting itself."""
    wrong = sorted(code for code in fallbacks if code >= lowest)
    if wrong:
        raise BadData(f"{name}: the operating point fell back on the transient method at codes {wrong}, "
                      f"where nt_bias runs")


def check_running(name, fallbacks, responses, least_db=-3.0):
    """A transient-method operating point of the whole filter is taken where the filter then runs, with a gain of
    at least -3 dB at the lowest frequency, because the fallback can leave the filter asleep."""
    asleep = sorted(code for code in fallbacks if not responses[code][1][0] >= least_db)
    if asleep:
        raise BadData(f"{name}: the operating point fell back on the transient method and left the filter asleep at "
                      f"codes {asleep}")


def check_nodes_running(name, fallbacks, folder, least_share=0.1):
    """A transient-method operating point in a node run is taken where the filter then runs: the transconductance
    from X1 to OUT at that code must be at least a tenth of the smallest at the other codes, because a filter left
    asleep has its nodes held and none."""
    if not fallbacks:
        return
    matrices = fit.node_matrices(folder / f"{name}_x.txt", folder / f"{name}_y.txt", NODE_CODES)
    transfer = {code: abs(matrices[code][1][1, 0]) for code in NODE_CODES}
    others = [transfer[code] for code in NODE_CODES if code not in fallbacks]
    for code in fallbacks:
        if not others or not transfer[code] >= least_share * min(others):
            raise BadData(f"{name}: the operating point fell back on the transient method at code {code} and the "
                          "filter does not run there")


# Block runs

def itune_deck(setup):
    steps = "\n".join(f"""
  echo "{STEP_MARK}{code}"
{bits(code, "ed")}
  op
  let code = {code}
  let itune = i(vsense)
  let iref = i(viref)
  let vcm = v(vcm)
  wrdata itune.txt code itune iref vcm
  set appendwrite
  unset wr_vecnames""" for code in reversed(range(fit.CODES)))
    drivers = "\n".join(f"ed{bit} b{bit}in 0 vbench 0 0\nxd{bit} d{bit} b{bit}in vbench 0 sg13g2_buf_1"
                        for bit in range(5, -1, -1))
    return f"""nt_itune divider ratios at DC, loaded by nt_bias
{setup.transistors("nt_itune.sp")}

vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
* EN straight from a source, because this run is DC only. Kit gates on EN idle with one device at zero VDS, and
* the operating points at the codes where the bias waits stalled on them (buffer at tt and -40 C, inverter at tt).
ven en 0 {{vdd}}

* the radio's reference, straight from a source in this DC run
viref vbench rsource 0
iradio rsource iref {{iref}}

* code through kit buffers
{drivers}

xdut vdd 0 iref d5 d4 d3 d2 d1 d0 en itune nt_itune
vsense itune load 0
xbias vdd 0 en load vbn vbc vcm hold nt_bias

.control
set wr_vecnames
set wr_singlescale
{steps}
.endc
.end
"""


def ota_deck(setup, itunes):
    table = ", ".join(f"{code}, {current:.6e}" for code, current in sorted(itunes.items()))
    sweep = f"dc vcode {fit.CODES - 1} {min(itunes)} -1"
    steps = "".join(f"""
alter vd dc = {sign * STEP / 2:g}
alter vdp dc = {sign * STEP / 4:g}
alter vdn dc = {-sign * STEP / 4:g}
{sweep}
let gdiff = i(vop) - i(von)
let odiff = i(vdp) - i(vdn)""" for sign in (1, -1))
    return f"""nt_ota gm and output conductance over the tail currents of the running codes
{setup.transistors()}

vdd vdd 0 {{vdd}}
vcode codein 0 0
bitune vdd itunein i = pwl(v(codein), {table})
vitune itunein itune 0
xbias vdd 0 vdd itune vbn vbc vcm hold nt_bias

* gm, outputs held at their common mode through ammeters
vd vd 0 dc 0
eip inp vcm vd 0 0.5
ein inn vcm vd 0 -0.5
xgm vdd tail inp inn gp gn vbn fbg nt_ota
vtail tail 0 0
vop gp ocm 0
von gn ocm 0
xcmg vdd 0 gp gn vcm fbg vbc nt_cmfb
xcgp gp 0 cap_cmim w=63.1u l=63.1u
xcgn gn 0 cap_cmim w=63.1u l=63.1u

* output conductance, inputs at VCM and outputs driven
xgo vdd 0 vcm vcm dp dn vbn fbo nt_ota
vdp dp dcm dc 0
vdn dn dcm dc 0
xcmo vdd 0 dp dn vcm fbo vbc nt_cmfb
xcdp dp 0 cap_cmim w=63.1u l=63.1u
xcdn dn 0 cap_cmim w=63.1u l=63.1u

.control
set wr_vecnames
set wr_singlescale
{sweep}
let tail = i(vtail)
let vcmout = v(vcm)
let itune = i(vitune){steps}
let gm = (dc2.gdiff - gdiff) / {STEP:g}
let go = -(dc2.odiff - odiff) / {STEP:g}
let code = v(codein)
let tail = dc1.tail
let vcmout = dc1.vcmout
let itune = dc1.itune
wrdata ota.txt code itune tail gm go vcmout
.endc
.end
"""


def transistors_deck(setup):
    steps = "".join(f"""
  echo "{STEP_MARK}{code}"
{bits(code, "eb")}
  {SWEEP}
  let gdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let code = 0 * gdb + {code}
  wrdata transistors.txt code gdb
  set appendwrite
  unset wr_vecnames
  setplot const""" for code in CHECKED)
    return f"""numbat on transistors: response at the checked codes
{setup.numbat()}

vvdd vdd 0 {{vdd}}
ven enin 0 {{vdd}}
venir irenin 0 {{vdd}}

.control
set wr_vecnames
set wr_singlescale
{steps}
.endc
.end
"""


def nodes_deck(setup, name, tune):
    # The harness's load is left out, so that C2 is numbat's own and the model deck adds the load once.
    steps = []
    for code in NODE_CODES:
        for node, other in (("x", "y"), ("y", "x")):
            steps.append(f"""
  echo "{STEP_MARK}{code}"
{bits(code, "eb")}
  alter iinj{node} acmag = 1
  alter iinj{other} acmag = 0
  {NODE_SWEEP}
  let xr = real(v(xdut.x1p) - v(xdut.x1n))
  let xi = imag(v(xdut.x1p) - v(xdut.x1n))
  let yr = real(v(outp) - v(outn))
  let yi = imag(v(outp) - v(outn))
  let code = 0 * xr + {code}
  wrdata {name}_{node}.txt code xr xi yr yi
  setplot const""")
        steps.append("""
  set appendwrite
  unset wr_vecnames""")
    return f"""numbat on transistors: node admittances without the load, {"tune" if tune else "filter"} mode
{setup.numbat()}
.param cload=0 acsig=0 tune={int(tune)}

vvdd vdd 0 {{vdd}}
ven enin 0 {{vdd}}
venir irenin 0 {{vdd}}

* differential test currents into X1 and the outputs
iinjx xdut.x1n xdut.x1p dc 0 ac 0
iinjy outn outp dc 0 ac 0
{f"ehold {REGULATION_NODE} 0 xdut.vbn 0 1" if tune else ""}

.control
set wr_vecnames
set wr_singlescale
{"".join(steps)}
.endc
.end
"""


def model_deck(setup, card):
    steps = "\n".join(f"""
{bits(code, "eb")}
  op
  let w0 = @nmodel[w0_hz]
  let fosc = @nmodel[fosc_hz]
  set w0 = "$&w0"
  set fosc = "$&fosc"
  {SWEEP}
  let gdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let code = 0 * gdb + {code}
  let w0_hz = 0 * gdb + $w0
  let fosc_hz = 0 * gdb + $fosc
  wrdata model.txt code gdb w0_hz fosc_hz
  set appendwrite
  unset wr_vecnames
  setplot const""" for code in range(fit.CODES))
    return f"""numbat model in the filter's fixture, at all 64 codes
{setup.model(card)}

vvdd vdd 0 {{vdd}}
ven enin 0 {{vdd}}
venir irenin 0 {{vdd}}

.control
pre_osdi {OSDI}
set wr_vecnames
set wr_singlescale
{steps}
.endc
.end
"""


def oscillation_deck(title, circuit, table, frequency, osdi=None):
    # The run starts awake, because the operating point with EN low fails at slow. HOLD is low from the start, so
    # TUNE rising is what starts the oscillation. The tone is off, as it must be while the search counts.
    load = f"pre_osdi {osdi}\n" if osdi else ""
    stop = TUNE_START + OSC_SETTLE + OSC_PERIODS / frequency
    return f"""{title}
{circuit}
.param tune=0 tune_start={TUNE_START:g} tune_stop=1 amp=0

vvdd vdd 0 {{vdd}}
ven enin 0 {{vdd}}
venir irenin 0 {{vdd}}

.control
{load}set wr_vecnames
set wr_singlescale
save outp outn osc
{bits(OSC_CODE, "eb")}
  tran 5n {stop:.4g} 0 10n
  let vd = v(outp) - v(outn)
  let osc = v(osc)
  wrdata {table} vd osc
.endc
.end
"""


def oscillation(setup, name, deck):
    """Frequency and swing of OUTP - OUTN in tune mode, once settled."""
    simulate(setup, name, deck)
    table = fit.read_table(setup.folder / f"{name}.txt", ["time", "vd", "osc"])
    try:
        frequency, swing, _ = fit.oscillation(table["time"], table["vd"], least_periods=OSC_PERIODS)
    except BadData as error:
        raise BadData(f"{name}: {error}") from None
    return frequency, swing


def main():
    setup = Setup()
    if not OSDI.is_file():
        raise BadData(f"{OSDI} is missing; make model compiles it")
    if OSDI.stat().st_mtime < (ROOT / "model/numbat.va").stat().st_mtime:
        raise BadData(f"{OSDI} is older than model/numbat.va; make model compiles it again")

    # block runs and the fit
    fallbacks = simulate(setup, "itune", itune_deck(setup))
    ratios = fit.ratios(setup.folder / "itune.txt")
    lowest = fit.lowest_running(setup.folder / "itune.txt", setup.vdd)
    check_fallbacks("itune", fallbacks, lowest)
    simulate(setup, "ota", ota_deck(setup, {code: ratios[code] * setup.iref for code in range(lowest, fit.CODES)}))
    running = simulate(setup, "transistors", transistors_deck(setup))
    for name, tune in (("nodes", False), ("tune", True)):
        fallbacks = simulate(setup, name, nodes_deck(setup, name, tune=tune))
        check_nodes_running(name, fallbacks, setup.folder)
    parameters, misfit = fit.fit_all(setup.folder, ratios, setup.temp, setup.vdd, NODE_CODES)

    # the model against the transistors
    card = fit.model_card("numbat_fit", parameters)
    (setup.folder / "numbat.mod").write_text(card + "\n")
    simulate(setup, "model", model_deck(setup, card))
    model = fit.responses(setup.folder / "model.txt", CHECKED)
    transistors = fit.responses(setup.folder / "transistors.txt", CHECKED)
    check_running("transistors", running, transistors)
    curve = fit.curve(setup.folder / "model.txt")
    fit.write_curve(setup.folder / "curve.csv", curve)
    fit.write_comparison(setup.folder / "model_vs_transistors.csv", model, transistors)
    fosc_model = curve[OSC_CODE][3]
    fosc_model_run, swing_model = oscillation(
        setup, "model_osc",
        oscillation_deck("numbat model in tune mode", setup.model(card), "model_osc.txt", fosc_model, OSDI))

    for name, value in {**fit.figures(parameters), **misfit}.items():
        print(f"{name} = {value:.6g}")
    for code in CHECKED:
        fc_model, fc_transistors = fit.cutoff(*model[code]), fit.cutoff(*transistors[code])
        print(f"fc{code}_model_mhz = {fc_model / 1e6:.6g}")
        print(f"fc{code}_transistors_mhz = {fc_transistors / 1e6:.6g}")
        print(f"err{code}_pct = {fit.error_pct(fc_model, fc_transistors):.4g}")
    gain_model = fit.gain_at(*model[GAIN_CODE], BLOCKER_HZ)
    gain_transistors = fit.gain_at(*transistors[GAIN_CODE], BLOCKER_HZ)
    print(f"gain3m_model_db = {gain_model:.4g}")
    print(f"gain3m_transistors_db = {gain_transistors:.4g}")
    print(f"gain3m_err_db = {abs(gain_model - gain_transistors):.4g}")
    print(f"fosc{OSC_CODE}_model_mhz = {fosc_model / 1e6:.6g}")
    print(f"fosc{OSC_CODE}_model_run_mhz = {fosc_model_run / 1e6:.6g}")
    print(f"osc{OSC_CODE}_model_mvpp = {swing_model * 1e3:.4g}")
    sys.stdout.flush()

    # The transistors' tune mode runs last. When it fails, its three figures are missing, so their rows fail,
    # while the figures above still stand.
    if not setup.osc_check:
        return
    try:
        fosc_transistors, swing_transistors = oscillation(
            setup, "transistors_osc",
            oscillation_deck("numbat on transistors in tune mode", setup.numbat(), "transistors_osc.txt",
                             fosc_model))
    except BadData as error:
        print(f"model bench: no figure of the transistors' tune mode: {error}", file=sys.stderr)
        return
    print(f"fosc{OSC_CODE}_transistors_mhz = {fosc_transistors / 1e6:.6g}")
    print(f"osc{OSC_CODE}_transistors_mvpp = {swing_transistors * 1e3:.4g}")
    print(f"osc{OSC_CODE}_err_pct = {fit.error_pct(fosc_model, fosc_transistors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BadData, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
