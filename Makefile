# ----------------------------------------------------------------------------
# Makefile  builds, simulates and tests the outphasing PA
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

CONFIG   = signoff/outphaser.toml
LEAVES   = driver pa_core comp_bank bias_replica env_detector
NETLISTS = $(LEAVES:%=build/netlist/%.spice)

XSCHEM   = xschem -n -s -q -x --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc \
           --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists typical test pytest signoff

DRIVES   = build/drives/peak.inc build/drives/function.inc build/drives/null.inc

all: typical

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ----------------------------------------------------------------------------
# Decoder for d_cosim
# ----------------------------------------------------------------------------

build/decoder.vvp: rtl/decoder_cosim.sv rtl/decoder.sv rtl/decoder_table.svh
	@mkdir -p build
	iverilog -g2012 -I rtl -o $@ rtl/decoder_cosim.sv rtl/decoder.sv

# ----------------------------------------------------------------------------
# Decoder bench, reset test and flow
# ----------------------------------------------------------------------------

.PHONY: decoder-bench decoder-flow

# each compiles its own copy of the RTL under build/
decoder-bench:
	python3 benches/decoder_sim.py bench
	python3 benches/decoder_sim.py reset

# stock ORFS flow on ihp-sg13g2, about two minutes on three cores
decoder-flow:
	python3 flow/decoder_flow.py

# ----------------------------------------------------------------------------
# Bench drives
# ----------------------------------------------------------------------------

build/drives/%.inc: benches/drives.py model/encoding.py
	python3 benches/drives.py $* $@

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Whole IP at the typical corner, every figure and row verdict printed. A
# missed row does not stop the job; a bench whose run printed no figures
# (a simulation that could not run) fails it at the end.
TYPICAL  = peak function

typical: netlists build/decoder.vvp $(DRIVES) layout
	@mkdir -p build
	@status=0; for bench in $(TYPICAL); do \
	  signoff sim $(CONFIG) $$bench --corner tt | tee build/typical_$$bench.log; \
	  grep -Eq "^$$bench tt: [a-z_0-9]+=" build/typical_$$bench.log || { echo "$$bench: no figures at tt"; status=1; }; \
	done; exit $$status

pytest:
	python3 -m pytest -q tests

# every check of every configuration, then the open items
signoff: netlists build/decoder.vvp $(DRIVES)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: netlists build/decoder.vvp $(DRIVES) pytest signoff

# ----------------------------------------------------------------------------
# Layout of pa_core
# ----------------------------------------------------------------------------

MAGIC      = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

layout: build/layout/pa_core.gds build/extracted/pa_core_merged.spice

# signoff/pa_core.toml judges the drawn core and its merged netlist
signoff: layout

build/layout/pa_core.gds: layout/pa_core.tcl build/netlist/pa_core.spice
	@mkdir -p build/layout
	$(MAGIC) layout/pa_core.tcl build/netlist/pa_core.spice $@ < /dev/null

# signoff writes Magic's per-finger netlist, which is merged into units
build/extracted/pa_core_merged.spice: build/layout/pa_core.gds build/netlist/pa_core.spice layout/merge_fingers.py
	signoff extract -D merged_netlist= signoff/pa_core.toml pa_core
	python3 layout/merge_fingers.py build/extracted/pa_core.spice $@

layout-picture: build/layout/pa_core.gds
	$(PYTHON_EXE) layout/pa_core_picture.py $< doc/pa_core_layout.png

# ----------------------------------------------------------------------------
# Runs outside CI
# ----------------------------------------------------------------------------

JOBS    ?= 4
CROSSED  = ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,ss_hot_drain_high,ff_cold_drain_low,sf_hot_low,fs_cold_high

.PHONY: crossed

# every block's shortest bench and the short whole-IP benches at the crossed
# corners of runs/crossed_corners.toml; the rows' verdicts are printed and
# left in build/runs/crossed*/spec/table.md. The core-alone run goes ahead
# when a whole-IP row misses, and the target fails if either run failed.
crossed: netlists build/decoder.vvp $(DRIVES) layout
	status=0; \
	signoff sim runs/crossed.toml stability swing_stability startup swing_startup \
	  bank detector tuning peak null function --samples 0 --corner $(CROSSED) \
	  -j $(JOBS) --out build/runs/crossed || status=1; \
	signoff sim runs/crossed_core.toml core_null --corner $(CROSSED) \
	  -j $(JOBS) --out build/runs/crossed_core || status=1; \
	exit $$status

# design review runs on the whole IP with the extracted core, each in its
# own folder under build/runs
REVIEW   = runs/review.toml

.PHONY: review-runs

review-runs: netlists build/decoder.vvp layout
	@mkdir -p build/runs
	signoff sim $(REVIEW) long_peak --corner ss_hot --out build/runs/long_peak
	signoff sim $(REVIEW) branch_alone --corner tt --out build/runs/branch_alone
	signoff sim $(REVIEW) branch_alone_swapped --corner tt --out build/runs/branch_alone_swapped
	signoff sim $(REVIEW) branch_stress --corner ff_cold --out build/runs/branch_stress
	signoff sim $(REVIEW) null_pair --corner tt --out build/runs/null_pair

.PHONY: drain-spectra

# the drains' spectra that the detector's mismatch bench drives it with:
# the test-pin bench's skew+ case on the nominal whole IP at four corners,
# collected into benches/drain_spectra.json (commit it with the run's name)
# at the corners of the test_pin_separation_mismatch row
SPECTRA_RUN ?= sign-off run of the working tree
SPECTRA_CORNERS = tt,ss_cold,ss_hot,ff_cold
drain-spectra: netlists build/decoder.vvp $(DRIVES) layout
	signoff sim runs/drain_spectra.toml testpin_spectra --samples 0 \
	  --corner $(SPECTRA_CORNERS) -j $(JOBS) --out build/runs/drain_spectra
	python3 benches/drain_spectra.py build/runs/drain_spectra/spec/testpin_spectra \
	  benches/drain_spectra.json "$(SPECTRA_RUN)" $(SPECTRA_CORNERS)

.PHONY: testpin-mismatch

# the test-pin bench's skew+ case on the whole IP with mismatch in every
# device, eight samples at ss_hot (about 600 s of CPU a sample)
testpin-mismatch: netlists build/decoder.vvp $(DRIVES) layout
	signoff sim runs/testpin_mismatch.toml testpin_skew --samples 8 -j $(JOBS) \
	  --out build/runs/testpin_mismatch

.PHONY: driver-mismatch

# branch delay and gain mismatch of the drivers, 30 samples at three corners,
# with all 16 units on and with the inner ring's 7 (unit word 6)
driver-mismatch: netlists layout
	signoff run -j $(JOBS) runs/driver_mismatch.toml

# ----------------------------------------------------------------------------
# Datasheet figures
# ----------------------------------------------------------------------------

RUN      ?= build/signoff/outphaser
PLOTS    ?=
RUN_NAME ?=

.PHONY: plots

# the PNGs of doc/datasheet.rst from a run folder, for example
# make plots RUN=/path/build/signoff/outphaser PLOTS="null testpin" RUN_NAME="CI run of commit X"
plots:
	python3 doc/plots.py $(RUN) $(if $(PLOTS),--only $(PLOTS)) $(if $(RUN_NAME),--run-name "$(RUN_NAME)")
