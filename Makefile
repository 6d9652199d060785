# Numbat-Tune
CONFIG ?= signoff/numbat.toml
BENCH ?= job
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlists packages kit layout bench block job sweep crossings ktable test signoff results plots gmid flow clean

all: test layout model signoff

# What make cannot install stops a target with a line that names it.
need = command -v $(1) >/dev/null || { echo "make: $(1) is not installed, and make cannot install it ($(2))"; exit 1; }

# The scripts import NumPy and gdstk. pip installs them for $(PYTHON) where they are missing, because the
# benches' scripts run under python3, which is $(PYTHON) unless it is set otherwise.
PACKAGES = numpy gdstk
packages:
	@for package in $(PACKAGES); do \
	  $(PYTHON) -c "import $$package" 2>/dev/null && continue; \
	  echo "make: installing $$package for $(PYTHON)"; \
	  $(PYTHON) -m pip install --quiet $$package || \
	    { echo "make: $$package is missing and pip could not install it for $(PYTHON); install it and run make again"; exit 1; }; \
	done

# the IHP SG13G2 kit and the sign-off command, which every bench needs
kit:
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" || \
	  { echo "make: the IHP SG13G2 kit is not under PDK_ROOT ($${PDK_ROOT:-/opt/pdk}), and make cannot install it"; exit 1; }
	@$(call need,ngspice,the circuit simulator)
	@$(call need,signoff,the sign-off command of the design machines)

# The netlists are the hand-written subcircuits; this checks that every cell that numbat uses has its file.
netlists:
	@for cell in nt_ota nt_cmfb nt_div nt_bitdrv nt_vgbuf nt_itune nt_bias nt_hold nt_gatecap nt_osc numbat; do \
	  test -s spice/$$cell.sp || { echo "spice/$$cell.sp is missing"; exit 1; }; \
	  grep -qi "^\.subckt $$cell " spice/$$cell.sp || { echo "spice/$$cell.sp has no subcircuit $$cell"; exit 1; }; \
	done; echo "netlists: 11 cells"

# the drawn divider core (build/layout/nt_div.gds, doc/nt_div_layout.png), then our own LU.b and wide-metal checks
layout: packages
	$(PYTHON) layout/nt_div.py
	$(PYTHON) layout/rules.py build/layout/nt_div.gds nt_div

# one bench at one corner, e.g. make bench BENCH=wake CORNER=slow
bench: netlists kit layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# one block bench at one corner, e.g. make block BENCH=cmloop CORNER=fast
block: netlists kit layout
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# the main job: the whole filter at typical, printing its code, cutoff, gain and rejection
job: netlists kit layout
	signoff sim $(CONFIG) tune --corner tt
	signoff sim $(CONFIG) job --corner tt

# the cutoff at all 64 codes at every corner and temperature, for the datasheet (outside CI)
sweep: netlists kit layout
	signoff sim benches/blocks/blocks.toml sweep --at temp=-40,27,85

# each block's shortest bench and the whole filter's main benches at the crossings of the ranges, outside CI,
# on two cores; writes doc/crossings.md
crossings: netlists kit layout
	$(PYTHON) scripts/crossings.py -j 2

# the tune mode's calibration K = fc/f_osc at codes 16, 32 and 63 at every corner and at -40, 27 and 85 C, and over
# 10 mismatch samples at tt, in doc/k_table.md (outside CI, about 50 minutes on two cores)
ktable: netlists kit layout
	$(PYTHON) scripts/k_table.py --run

# The model's test compiles it with OpenVAF and runs it in ngspice.
test: netlists packages
	@$(call need,openvaf,the Verilog-A compiler that the model's test uses)
	@$(call need,ngspice,the circuit simulator that the model's test uses)
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlists kit
	@$(call need,iverilog,Icarus Verilog for the start-up search testbench)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# the Verilog-A model, compiled by OpenVAF for the model bench
.PHONY: model curves
model:
	@$(call need,openvaf,the Verilog-A compiler)
	mkdir -p build/model
	openvaf model/numbat.va -o build/model/numbat.osdi

# the model's tuning curves and cards at every corner and temperature, for the start-up search bench (outside CI,
# about 10 CPU-minutes, JOBS at a time); the drawn core comes first, because every bench simulates it extracted
JOBS ?= 2
curves: netlists kit layout model
	$(PYTHON) tests/cases/curves/generate.py -j $(JOBS)

# doc/results.md from the last sign-off run of the filter
results:
	$(PYTHON) scripts/results.py build/signoff/numbat "signoff run signoff/numbat.toml"

# the datasheet's plots in doc/ from the last sign-off run of the filter and the model's curves (needs matplotlib)
plots:
	$(PYTHON) scripts/plots.py build/signoff/numbat

# gm/ID tables of the kit's devices (doc/gmid_table.csv, doc/gmid.png)
gmid:
	$(PYTHON) scripts/gmid_sweep.py

# the search logic through the OpenROAD flow in build/flow, and its routed picture doc/nt_search_routed.png
flow:
	bash flow/run.sh
	$(PYTHON) -c 'from PIL import Image; picture = Image.open("build/flow/reports/ihp-sg13g2/nt_search/base/final_all.webp.png").convert("RGB"); picture.thumbnail((520, 520)); picture.quantize(64).save("doc/nt_search_routed.png", optimize=True)'

clean:
	rm -rf build/signoff
