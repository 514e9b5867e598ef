# DUBLA build and benches
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD := build

# Python packages in a virtual environment of the project's own, first on PATH for the benches
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV)/bin):$(PATH)
CELLS := lna_core cap_bank bias detector comparator
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

LAYOUTS := lna_core cap_bank bias detector comparator
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl layout model venv test check calibrate signoff ramp20 iip3 sp-check balun detector crossings plots pictures cputime flow model-records clean

all: venv netlist rtl layout model

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder when several start at once
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o $(BUILD)/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# the comparator's StrongARM is a schematic of its own, netlisted into comparator.spice
$(BUILD)/xschem/comparator.spice: xschem/strongarm.sch xschem/strongarm.sym

rtl: $(BUILD)/rtl/tune_fsm.vvp $(BUILD)/rtl/search_levels.vvp $(BUILD)/rtl/first_step.vvp

# Verilog-A model of the RF path, compiled for ngspice's OSDI
model: $(BUILD)/model/dubla_lna.osdi

$(BUILD)/model/dubla_lna.osdi: model/dubla_lna.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

# drawn blocks: each script places the kit's devices, wires them and writes .mag and GDS here,
# then Magic extracts the capacitance and the parallel fingers are folded for the IP's benches
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds) $(LAYOUTS:%=$(BUILD)/layout/%.pex.spice)

# Magic exits 0 when a script stops on a Tcl error, so an old GDS must not survive to pass the test
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	    || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { tail -n 20 $(BUILD)/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }

$(BUILD)/layout/%.pex.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice layout/extract.tcl layout/merge_fingers.py
	@rm -rf $(BUILD)/layout/pex_$* && mkdir -p $(BUILD)/layout/pex_$*
	cd $(BUILD)/layout/pex_$* && CELL=$* GDS=$(abspath $<) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/extract.tcl) < /dev/null > extract.log 2>&1 || { tail -n 20 extract.log; exit 1; }
	python3 layout/merge_fingers.py $* $(BUILD)/layout/pex_$*/$*.spice $(BUILD)/xschem/$*.spice $@

$(BUILD)/rtl/tune_fsm.vvp: rtl/tune_fsm.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# the search logic against a file of detector levels, for the model bench
$(BUILD)/rtl/search_levels.vvp: benches/search_levels.sv benches/hold_path.sv rtl/tune_fsm.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s search_levels -o $@ $^

# the search logic from power-up to its first decision, for the first-comparison bench
$(BUILD)/rtl/first_step.vvp: benches/first_step.sv rtl/tune_fsm.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s first_step -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

# whole circuit calibrating itself at tt, lscale 0.9, 1.0 and 1.1
calibrate: all
	signoff sim signoff/dubla.toml calibration --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LARGE_CONFIGS := signoff/dubla.toml signoff/dubla_se.toml
SMALL_CONFIGS := $(filter-out $(LARGE_CONFIGS),$(CONFIGS))
TIMED = /usr/bin/time -f "$$config: %U s user, %S s system, %e s wall"

# what CI runs: tests, every configuration, then the open items. The drawn blocks' small
# configurations run beside the two whole-IP ones, each in its own folder, and print after them.
check: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p $(BUILD)/check
	@failed=""; \
	for config in $(SMALL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { $(TIMED) signoff run $$config; echo $$? > $(BUILD)/check/$$name.status; } \
	        > $(BUILD)/check/$$name.log 2>&1 & \
	done; \
	for config in $(LARGE_CONFIGS); do \
	    $(TIMED) signoff run $$config || failed="$$failed $$config"; \
	done; \
	wait; \
	for config in $(SMALL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat $(BUILD)/check/$$name.log; \
	    [ "$$(cat $(BUILD)/check/$$name.status 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "not signed off:$$failed"; exit 1; fi

signoff: check

# slow supply ramp: the host releases rst_n at the end of a 20 us ramp
# the calibration with a 20 us supply ramp at tt and the two extreme corners, lscale 1.0; one
# record a corner in doc/records/ramp20_CORNER.txt, failures too
RAMP20_CORNERS := tt ss_cold ff_cold
ramp20: all
	@mkdir -p doc/records
	for corner in $(RAMP20_CORNERS); do \
	    { signoff sim signoff/dubla.toml calibration_ramp20 --corner $$corner \
	        --out $(BUILD)/ramp20/$$corner 2>&1; echo "exit status $$?"; } > doc/records/ramp20_$$corner.txt & \
	done; wait
	@tail -n 4 $(RAMP20_CORNERS:%=doc/records/ramp20_%.txt)

# two tones on the extracted core at tt (a stretch row); record in doc/records/iip3_tt.txt
iip3: all
	@mkdir -p doc/records
	@{ echo "make iip3: signoff sim signoff/dubla.toml iip3 --corner tt"; \
	    signoff sim signoff/dubla.toml iip3 --corner tt --out build/iip3 2>&1; \
	    echo "exit status $$?"; } > doc/records/iip3_tt.txt
	@cat doc/records/iip3_tt.txt

# the rf benches' S11 at 1.9 GHz against ngspice's own S-parameter analysis of the same path, with
# 50 ohm ports on the outputs and with the mixer load alone, at tt and the worst corner of each
# variant; each pair must agree within 0.1 dB. Record in doc/records/sp_check.txt
SP_CHECK_RUNS := dubla:tt,ss_cold dubla_se:tt,ff_cold
sp-check: all
	@mkdir -p doc/records
	for run in $(SP_CHECK_RUNS); do \
	    signoff sim signoff/$${run%%:*}.toml rf sp_check --corner $${run#*:} -j 2 \
	        --out $(BUILD)/sp-check/$${run%%:*} || exit 1; \
	done
	$(PYTHON) benches/sp_check_record.py $(BUILD)/sp-check $(SP_CHECK_RUNS) > doc/records/sp_check.txt; \
	    status=$$?; cat doc/records/sp_check.txt; exit $$status

# the variant's balun path at 1.9 GHz at every corner, nominal and with the coupling to the whole
# secondary at 0.75 and 1.2 pF between the windings; its curves at tt for the datasheet.
# Record in doc/records/balun.txt
balun: all
	@mkdir -p doc/records
	@rm -rf $(BUILD)/balun
	signoff sim signoff/dubla_se.toml balun --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out $(BUILD)/balun \
	    > $(BUILD)/balun.log 2>&1; status=$$?; \
	    { echo "Generated by make balun: signoff sim signoff/dubla_se.toml balun at every corner, the core, bank,"; \
	      echo "bias and detector from their extracted layouts. Suffixes: _kpri070, coupling to the whole"; \
	      echo "secondary 0.75 (kpri 0.70); _cwind1p2, 1.2 pF between the windings. Worst of the 16 codes;"; \
	      echo "s11_use_db with the mixer load alone on the outputs."; \
	      echo; grep -v '^Not a sign-off' $(BUILD)/balun.log; } > doc/records/balun.txt; \
	    cat doc/records/balun.txt; exit $$status
	$(PYTHON) -m dubla.plots match-se $(BUILD)/balun/spec/balun/tt doc/s11_nf_se_tt.png \
	    --title "Single-ended variant at tt: S11 and noise figure (.noise, no induced gate noise) at every code"

# detector slope and the tie window it implies, at every corner (no row reads this bench)
detector: all
	@mkdir -p doc/records
	signoff sim signoff/dubla.toml detector --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/detector 2>&1 \
	    | grep -v '^Not a sign-off' | tee doc/records/detector.txt

# each block's shortest bench at the crossings of the ranges, then one whole calibration at the
# crossing nearest an end of the tuning range; failures are recorded too
CROSSINGS := ss_cold,x_ss_cold_low,x_ff_hot_low,x_ff_cold_high
CROSSING_CALIBRATION := x_ff_hot_low
crossings: all
	@mkdir -p doc/records
	@{ echo "make crossings: signoff sim benches/crossings.toml at $(CROSSINGS)"; \
	    signoff sim benches/crossings.toml startup rf detector comparator --corner $(CROSSINGS) -j 6 \
	        --out build/crossings/blocks 2>&1; \
	    echo "exit status $$?"; \
	    echo; echo "calibration at $(CROSSING_CALIBRATION)"; \
	    signoff sim benches/crossings.toml calibration --corner $(CROSSING_CALIBRATION) -j 3 \
	        --out build/crossings/calibration 2>&1; \
	    echo "exit status $$?"; } > doc/records/crossings.txt
	@cat doc/records/crossings.txt

# CPU time of one run of each deck bench at tt, on one thread
cputime: all
	@mkdir -p doc/records
	@for bench in rf startup iip3 detector; do \
	    /usr/bin/time -f "$$bench, one run at tt: %U s user, %S s system" \
	        signoff sim signoff/dubla.toml $$bench --corner tt -j 1 > /dev/null; \
	done 2>&1 | tee doc/records/cputime.txt
	@/usr/bin/time -f "model, the plain run at tt: %U s user, %S s system" \
	    signoff sim signoff/dubla.toml model --corner tt --samples 0 -j 1 2>&1 > /dev/null | tee -a doc/records/cputime.txt
	@for bench in logic flow; do \
	    /usr/bin/time -f "$$bench, its one run: %U s user, %S s system" \
	        signoff sim signoff/dubla.toml $$bench -j 1 > /dev/null; \
	done 2>&1 | tee -a doc/records/cputime.txt
	@/usr/bin/time -f "comparator, 30 samples at tt: %U s user, %S s system" \
	    signoff sim signoff/dubla.toml comparator --corner tt -j 1 2>&1 > /dev/null | tee -a doc/records/cputime.txt
	@/usr/bin/time -f "calibration, lscale 0.9, 1.0 and 1.1 at tt: %U s user, %S s system" \
	    signoff sim signoff/dubla.toml calibration --corner tt -j 1 2>&1 > /dev/null | tee -a doc/records/cputime.txt

# datasheet plots from the last whole signoff run (make check)
RUN := build/signoff/dubla/spec
RUN_NAME ?= $(RUN)
plots:
	$(PYTHON) -m dubla.plots calibration $(RUN)/calibration/tt_lscale_0.9/transient.dat \
	    doc/calibration_tt.png --title "Calibration at tt, lscale 0.9, core, bank, bias and detector extracted"
	$(PYTHON) -m dubla.plots modes $(RUN)/modes/tt/transient.dat doc/modes_tt.png \
	    --title "Modes at tt, lscale 1.0: override to 0, sleep, wake and re-track, override to 15 and recal"
	$(PYTHON) -m dubla.plots gain $(RUN)/rf/tt doc/gain_codes_tt.png \
	    --title "Gain from source EMF at every code, tt, lscale 1.0, core, bank, bias and detector extracted"
	$(PYTHON) -m dubla.plots match $(RUN)/rf/tt doc/s11_nf_tt.png \
	    --title "S11 and noise figure (.noise, no induced gate noise) at every code, tt, core, bank, bias, detector extracted"
	$(PYTHON) -m dubla.plots tuning $(RUN)/model doc/tuning_model.png \
	    --title "Gain at 1.9 GHz against code: Verilog-A model and extracted transistors, plain corners"

# long records on the Verilog-A model, from the parameters fitted in the last whole signoff run
model-records: model
	@mkdir -p doc/records
	$(PYTHON) -m dubla.records $(RUN)/model doc/records --work $(BUILD)/records --name "$(RUN_NAME)"
	@head -n 25 doc/records/model_tuning.txt

# pictures of the drawn blocks from the built GDS, with the klayout Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
pictures: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/lna_core.gds doc/lna_core_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/cap_bank.gds doc/cap_bank_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/bias.gds doc/bias_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/detector.gds doc/detector_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/comparator.gds doc/comparator_layout.png

# tune_fsm through the stock OpenROAD flow into build/flow/work, with its slack and violations
flow:
	python3 benches/flow.py

clean:
	rm -rf $(BUILD)
