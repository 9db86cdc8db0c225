# lysdelta build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)
CELLS := integrator1 integrator2 comparator refcomparator replica clockgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/lysdelta_cal.sv

.PHONY: all deps schematics netlists rtl layout extract snapshot test signoff check modulator crossings spectrum datasheet plots clean

all: netlists rtl layout

schematics:
	for script in integrators replica comparator refcomparator clockgen; do $(PYTHON) -B xschem/generators/$$script.py || exit 1; done

netlists: $(NETLISTS)

# Run xschem with its own undo store, because runs that start together can exit without a netlist otherwise.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: build/gds/integrator1.gds

# Magic keeps reading its console after a script error, so a run that leaves no GDS fails here.
build/gds/integrator1.gds: layout/integrator1.tcl build/xschem/integrator1.spice
	@mkdir -p build/gds
	rm -f $@
	NETLIST=build/xschem/integrator1.spice GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null
	test -s $@

extract: build/extracted/integrator1.spice

build/extracted/integrator1.spice: build/gds/integrator1.gds build/xschem/integrator1.spice
	rm -f $@
	signoff extract signoff/integrator1.toml integrator1
	test -s $@

snapshot: build/gds/integrator1.gds
	$(KLAYOUT_PYTHON) -B layout/snapshot.py $< doc/integrator1.png

rtl: build/rtl/lysdelta_cal.vvp build/rtl/lysdelta_model.vvp

build/rtl/lysdelta_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

build/rtl/lysdelta_model.vvp: rtl/lysdelta_model.sv $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s lysdelta_model -o $@ $^

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: all extract
	$(PYTHON) -m pytest tests

signoff: all
	signoff run signoff/integrator1.toml
	signoff run signoff/lysdelta.toml

# Run both configurations at once, so that integrator1's three runs share the cores with the whole
# circuit's instead of running first; print integrator1's log after the whole circuit's, then the
# open items, whatever the verdicts, and keep the first failing exit code.
check: deps all extract
	$(PYTHON) -m pytest tests
	@mkdir -p build/check
	status=0; \
	signoff run signoff/integrator1.toml > build/check/integrator1.log 2>&1 & block=$$!; \
	signoff run signoff/lysdelta.toml || status=$$?; \
	wait $$block || { code=$$?; [ $$status -ne 0 ] || status=$$code; }; \
	echo "signoff run signoff/integrator1.toml:"; cat build/check/integrator1.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# Succeed when the bench printed its own figures, because signoff sim also exits non-zero when a row
# is missed at tt, and the rows are judged by signoff run.
modulator: deps all
	@mkdir -p build
	signoff sim signoff/lysdelta.toml modulator --corner tt 2>&1 | tee build/modulator.log; \
	grep -E '^modulator tt: ' build/modulator.log | grep -E 'quarter_error_pct=[-0-9.e]+' | \
		grep -E 'power_uw=[-0-9.e]+' | grep -qE 'ready_us=[-0-9.e]+'

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: deps all
	$(PYTHON) -B benches/checks/crossings.py

# Run the whole modulator at fast with a -6 dBFS tone of 3 periods in 4096 cycles, and the model
# bench at fast for the model's parameters, then print both spectra, outside CI. The transistor run
# takes about 3 hours on one thread; SPECTRUM_CYCLES=2048 SPECTRUM_PERIODS=2 halves it. Read the
# waveform whatever signoff sim's exit code, because the deck prints no figure of its own and the
# model bench's sndr row is unmet, and the script fails on a missing or short waveform or parameter file.
SPECTRUM_CYCLES ?= 4096
SPECTRUM_PERIODS ?= 3
# The sinc3 filter needs 46 cycles before the record, and the modulator bench's window can open sooner.
SPECTRUM_START ?= 50
spectrum: deps all
	@mkdir -p build
	signoff sim signoff/lysdelta.toml model --corner fast --out build/signoff/model-fast || \
		echo "signoff sim exited with $$?; reading the model's parameters"
	signoff sim benches/checks/spectrum.toml spectrum --corner fast \
		--at record_cycles=$(SPECTRUM_CYCLES) --at tone_periods=$(SPECTRUM_PERIODS) || \
		echo "signoff sim exited with $$?; reading the waveform"
	$(PYTHON) -B benches/checks/spectrum.py --cycles $(SPECTRUM_CYCLES) --periods $(SPECTRUM_PERIODS) --start $(SPECTRUM_START) \
		--model build/signoff/model-fast/spec/model/fast/model.par \
		build/signoff/spectrum.sim.spectrum/spec/spectrum/fast_record_cycles_$(SPECTRUM_CYCLES).0_tone_periods_$(SPECTRUM_PERIODS).0/spectrum.dat

# Write the datasheet's figure tables and plots from finished runs of signoff run and make
# spectrum, for example make datasheet plots RUN="CI run of commit abc1234".
datasheet: deps
	@test -n "$(RUN)" || { echo "name the run that made the reports: make datasheet RUN=..."; exit 1; }
	$(PYTHON) -B -m lysdelta.datasheet --run "$(RUN)"

plots: deps
	@test -n "$(RUN)" || { echo "name the run that made the figures: make plots RUN=..."; exit 1; }
	$(PYTHON) -B -m lysdelta.plots --run "$(RUN)"

clean:
	rm -rf build
