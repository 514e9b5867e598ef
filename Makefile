# DUBLA build and benches
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BUILD := build
CELLS := lna_core cap_bank bias detector comparator
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all netlist rtl test check calibrate signoff ramp20 iip3 detector plots cputime clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder when several start at once
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

rtl: $(BUILD)/rtl/tune_fsm.vvp

$(BUILD)/rtl/tune_fsm.vvp: rtl/tune_fsm.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

# whole circuit calibrating itself at tt, lscale 0.9, 1.0 and 1.1
calibrate: all
	signoff sim signoff/dubla.toml calibration --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# what CI runs: tests, every configuration, then the open items
check: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	    /usr/bin/time -f "$$config: %U s user, %S s system, %e s wall" signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: check

# slow supply ramp: the host releases rst_n at the end of a 20 us ramp
ramp20: all
	@mkdir -p doc/records
	signoff sim signoff/dubla.toml calibration_ramp20 --corner tt > doc/records/ramp20_tt.txt 2>&1; \
	    echo "exit status $$?" >> doc/records/ramp20_tt.txt
	@tail -n 20 doc/records/ramp20_tt.txt

iip3: all
	signoff sim signoff/dubla.toml iip3 --corner tt

# detector slope and the tie window it implies, at every corner (no row reads this bench)
detector: all
	@mkdir -p doc/records
	@for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim signoff/dubla.toml detector --corner $$corner 2>&1 | grep -v '^Not a sign-off'; \
	done | tee doc/records/detector.txt

# CPU time of one run of each deck bench at tt, on one thread
cputime: all
	@mkdir -p doc/records
	@for bench in rf startup iip3 detector; do \
	    /usr/bin/time -f "$$bench, one run at tt: %U s user, %S s system" \
	        signoff sim signoff/dubla.toml $$bench --corner tt -j 1 > /dev/null; \
	done 2>&1 | tee doc/records/cputime.txt
	@/usr/bin/time -f "comparator, 30 samples at tt: %U s user, %S s system" \
	    signoff sim signoff/dubla.toml comparator --corner tt -j 1 2>&1 > /dev/null | tee -a doc/records/cputime.txt

# datasheet plots from the last whole signoff run (make check)
RUN := build/signoff/dubla/spec
plots:
	$(PYTHON) -m dubla.plots calibration $(RUN)/calibration/tt_lscale_0.9/transient.dat \
	    doc/calibration_tt.png --title "Calibration at tt, lscale 0.9, schematic"
	$(PYTHON) -m dubla.plots gain $(RUN)/rf/tt doc/gain_codes_tt.png \
	    --title "Gain from source EMF at every code, tt, lscale 1.0, schematic"

clean:
	rm -rf $(BUILD)
