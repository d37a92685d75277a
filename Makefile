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

.PHONY: driver-mismatch

# branch delay and gain mismatch of the drivers, 30 samples at three corners
driver-mismatch: netlists layout
	signoff run $(if $(JOBS),-j $(JOBS)) runs/driver_mismatch.toml
