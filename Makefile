# ----------------------------------------------------------------------------
# Makefile    belay-rail build, simulation and test targets
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
CONFIG      := signoff/belay_rail.toml
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES      := ecm_buffer abl_mirror pass_array fb_ladder trim_comparator
NETLISTS    := $(LEAVES:%=build/xschem/%.spice)
PYTHON      ?= python3
SIM         := signoff sim $(CONFIG)
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE        := ecm_buffer abl_mirror
PYTHON_EXE  ?= /opt/eda/bin/python3
VLNGGEN     := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: all netlist sar synth cosim typ corners stab trim seed sense blocks core gds layout model rules test clean
.PHONY: crossings stress trim32

all: netlist sar

# ----------------------------------------------------------------------------
# Netlists and logic
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

sar: build/sar/trim_sar.vvp build/sar/trim_sar_cosim.so

build/sar/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $<

# vlnggen names the library after its first .v argument, so the wrapper goes
# in as a .v copy (Verilator reads it as SystemVerilog). It exits 0 when
# Verilator or the compiler fails, so only a fresh library counts. Every
# optimisation level is set to -O1 and the flags of the environment are
# dropped, because gcc 12 miscompiles under -march=native on some hosts.
build/sar/trim_sar_cosim.so: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	@mkdir -p build/sar
	@rm -rf $@ build/sar/trim_sar_cosim.v build/sar/trim_sar_cosim_obj_dir
	cp rtl/trim_sar_cosim.sv build/sar/trim_sar_cosim.v
	cd build/sar && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	    ngspice -b $(VLNGGEN) -- --build-jobs 1 --top-module trim_sar_cosim \
	    -MAKEFLAGS OPT_FAST=-O1 -MAKEFLAGS OPT_SLOW=-O1 -MAKEFLAGS OPT_GLOBAL=-O1 \
	    trim_sar_cosim.v $(CURDIR)/rtl/trim_sar.sv >vlnggen.log 2>&1
	@test -s $@ || { cat build/sar/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

synth:
	yosys -q -p 'read_slang rtl/trim_sar.sv; synth -top trim_sar; select -assert-none t:$$_DLATCH*'

# The deck loads the library from the folder it runs in
cosim: build/sar/trim_sar_cosim.so
	cd build/sar && timeout 600 ngspice -b $(CURDIR)/tests/sar_cosim.sp

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

typ: netlist gds
	$(SIM) loadstep --corner typ

corners: netlist gds
	$(SIM) loadstep --corner typ,slow,fast

stab: netlist gds
	$(SIM) stab --corner typ,slow,fast

# One draw of mismatch, seeded; signoff takes two samples at the least
trim: seed netlist gds sar
	$(SIM) trim --corner typ --samples 2 --seed $(SEED)

seed:
	@[[ "$(SEED)" =~ ^[0-9]+$$ ]] || { echo "make trim needs SEED=N with N a whole number, for example make trim SEED=3"; exit 2; }

sense: netlist gds
	$(SIM) sense --corner typ

blocks: netlist gds
	$(SIM) blk_fb_ladder blk_trim_comparator --corner typ

core: netlist gds
	signoff sim signoff/belay_core.toml core --corner typ

gds: $(CORE:%=build/layout/%.gds)

layout: netlist gds $(CORE:%=doc/img/%.png)
	signoff run signoff/belay_core.toml --only drc,lvs,pex

# Magic stops a script at an error and still exits 0, so only a fresh GDS counts
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no layout for $*; see build/layout/$*.log"; exit 1; }

doc/img/%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

model: netlist gds
	$(SIM) model --corner typ

# LU.b and wide-metal spacing by the project's own scripts, top cell named as the file
rules:
	@status=0; python=$${PYTHON_EXE:-/opt/eda/bin/python3}; \
	for gds in build/layout/ecm_buffer.gds build/layout/abl_mirror.gds; do \
	    if [[ ! -f $$gds ]]; then echo "make rules: $$gds is missing"; status=1; continue; fi; \
	    for rule in lu_b wide_metal; do \
	        echo "$$rule $$gds"; \
	        $$python rules/$$rule.py $$gds $$(basename $$gds .gds) || status=1; \
	    done; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Verification runs outside CI
# ----------------------------------------------------------------------------

CROSSINGS   := benches/crossings/crossings.toml
STRESS      := benches/stress/stress.toml
CORNERS_X   := ss_cold ff_hot sf_typ fs_typ
JOBS        ?= 3

# signoff takes a bench without a row across corners of unequal VIN only if
# its deck uses {vdd}, which the comparator bench, on VDDL alone, does not.
# Each crossing therefore runs by itself. The table is printed even when a
# run fails, since a run without a value is a miss.
crossings: netlist gds
	@set -o pipefail; mkdir -p build; rm -f build/crossings.log; sim=0; \
	for corner in $(CORNERS_X); do \
	    signoff sim $(CROSSINGS) core blk_fb_ladder blk_trim_comparator quiescent loadstep \
	        --corner $$corner -j $(JOBS) --out build/crossings/$$corner 2>&1 \
	        | tee -a build/crossings.log || sim=1; \
	done; \
	$(PYTHON) measure/crossings_table.py build/crossings.log | tee build/crossings.txt; table=$$?; \
	exit $$(( sim || table ))

# The fast corner is the stress corner of the design review. The slow cold
# corner at 3.6 V is added because the clamped local rail is highest there.
stress: netlist gds
	@set -o pipefail; mkdir -p build; \
	signoff sim $(STRESS) stress --corner fast,ss_cold -j 2 --out build/stress 2>&1 \
	    | tee build/stress.log; sim=$$?; \
	$(PYTHON) measure/stress_table.py build/stress | tee build/stress.txt; table=$$?; \
	exit $$(( sim || table ))

# A sample without a value fails the target after the distribution is printed
trim32: netlist sar gds
	@set -o pipefail; mkdir -p build; \
	$(SIM) trim --corner typ --samples 32 --seed 1 -j $(JOBS) --out build/trim32 2>&1 \
	    | tee build/trim32.log; sim=$$?; \
	$(PYTHON) measure/trim_stats.py build/trim32 | tee build/trim32.txt; stats=$$?; \
	exit $$(( sim || stats ))

# ----------------------------------------------------------------------------
# Trim logic: bench around the model, reset test and the OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: logic flow

logic:
	$(SIM) logic --corner typ

flow:
	$(SIM) flow --corner typ

# ----------------------------------------------------------------------------
# Datasheet runs and plots
# ----------------------------------------------------------------------------

PLOTS       := benches/plots/plots.toml
VENV        := build/venv
PLOT        := $(VENV)/bin/python doc/plots.py
PLOT_RUNS   := build/plots
STEP_RUN    ?= $(PLOT_RUNS)/step
PSRR_RUN    ?= $(PLOT_RUNS)/psrr
IDLE_RUN    ?= $(PLOT_RUNS)/quiescent
STAB_RUN    ?= $(PLOT_RUNS)/stab
TRIM_RUN    ?= build/trim32

.PHONY: plots plot-runs range

# matplotlib is not on the project's machines, so it goes into a venv under
# build/, without the pip cache, which an empty HOME would not hold
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q matplotlib
	@touch $@

# Draws from the folders of make plot-runs and make trim32, or from the
# folders named by STEP_RUN, PSRR_RUN, IDLE_RUN, STAB_RUN and TRIM_RUN
plots: $(VENV)/.installed
	@for run in $(STEP_RUN) $(PSRR_RUN) $(IDLE_RUN) $(STAB_RUN) $(TRIM_RUN); do \
	    test -d $$run || { echo "make plots: $$run is missing, see make plot-runs and make trim32"; exit 1; }; \
	done
	$(PLOT) step $(STEP_RUN) doc/img/load_step.png
	$(PLOT) psrr $(PSRR_RUN) doc/img/psrr.png
	$(PLOT) loops $(STAB_RUN) doc/img/loop_gain.png
	$(PLOT) trim $(TRIM_RUN) doc/img/trim_error.png
	@set -o pipefail; $(PLOT) fom $(STEP_RUN) $(IDLE_RUN) | tee build/fom.txt

plot-runs: netlist gds
	@mkdir -p $(PLOT_RUNS)
	signoff sim $(PLOTS) step_wave --corner typ --at vsel=0,1 --at esr=0.02,0.2 -j 2 --out $(PLOT_RUNS)/step
	signoff sim $(PLOTS) psrr_sweep --corner typ --at iload=10u,20m --at esr=0.02,0.2 -j 2 --out $(PLOT_RUNS)/psrr
	signoff sim $(PLOTS) quiescent --corner typ -j 2 --out $(PLOT_RUNS)/quiescent
	signoff sim $(CONFIG) stab --corner typ,slow --samples 0 --at iload=10u,20m --at esr=0.02,0.2 \
	    --at vsel=0 -j 2 --out $(PLOT_RUNS)/stab

# A downward change at 10 uA runs about 30 ms of simulated time
range: netlist gds $(VENV)/.installed
	@set -o pipefail; mkdir -p build; \
	signoff sim $(PLOTS) range --corner typ --at vsel=0,1 --at iload=10u,1m,20m -j 2 --out build/range 2>&1 \
	    | tee build/range.log; sim=$$?; \
	$(PLOT) ranges build/range | tee build/range.txt; table=$$?; \
	exit $$(( sim || table ))

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
