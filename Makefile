PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/coral_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := core_ac tia_dummy dcoc_int_dc dcoc_int_loop dcoc_sink_dc la_fwd la_dcoc_dc la_dcoc_loop la_dcoc_startup
LOCKED_CORNERS := tt ss_hot ff_cold ss_cold
CORNER ?= tt

VENV := build/venv
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/layout/coral_core.gds
export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim check signoff pending test venv gmid prbs blocks layout plot plots crossings offset-300 logic flow sensitivity trim trim-spread transients extract clean

all: sim

# ENVIRONMENT
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# GM/ID TABLES
gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: tools/gmid/gmid.py | venv
	python tools/gmid/gmid.py --out build/gmid

# STIMULUS
prbs: venv
	python -m coralrx.prbs --out tests/cases/prbs7.inc

# MAIN JOB
sim: venv layout extract
	@for bench in ac noise eye; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# BLOCK BENCHES
blocks: venv
	@for bench in $(BLOCKS); do \
		$(SIGNOFF) sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || exit 1; \
	done

# LAYOUT
layout: $(GDS)

$(GDS): layout/coral_core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/coral_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }
	@grep -A20 '^Magic DRC errors' build/layout/magic.log

# EXTRACTION WITH WIRE RESISTANCE
# Magic writes the full resistor network. Nodes that lie within the tolerance of each other
# along a wire are then merged, and nodes that hold no terminal are removed exactly. Each
# merged group drops at most 0.05 Ohm (0.12 mV at the 2.4 mA of the TIA tail), and via
# arrays and metal fragments collapse. vss is merged whole, because its tap rings hold
# thousands of contacts that no smaller tolerance removes and they made the eye bench run
# ten times as long. The vss bars lose their 2 Ohm with them.
EXTRACT_TOLERANCE := 0.05
EXTRACT_VSS_TOLERANCE := 1e6
EXTRACTED := build/extract/coral_core.spice

extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/extract_rc.tcl coralrx/extract.py cells/coral_core.spice cells/tia.spice cells/eq.spice | venv
	mkdir -p build/extract
	rm -f $@ build/extract/coral_core_c.spice build/extract/coral_core_r.spice
	cd build/extract && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract_rc.tcl < /dev/null > magic.log 2>&1
	@test -s build/extract/coral_core_r.spice || { tail -20 build/extract/magic.log; echo "no netlist written"; exit 1; }
	python -m coralrx.extract --capacitance build/extract/coral_core_c.spice --resistance build/extract/coral_core_r.spice \
		--schematic cells/coral_core.spice --cell coral_core \
		--tolerance $(EXTRACT_TOLERANCE) --ground-tolerance $(EXTRACT_VSS_TOLERANCE) --out $@

plot: doc/coral_core_layout.png

doc/coral_core_layout.png: $(GDS) layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $(GDS) --out $@

# DATASHEET PLOTS
# Outside CI. The offset histogram reads the runs of make offset-300.
ALL_CORNERS := tt,ss_hot,ff_cold,ss_cold

plots: venv layout extract plot
	python -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	$(SIGNOFF) sim $(CONFIG) ac noise --corner $(ALL_CORNERS) --at iavg=0 -j 4 --out build/plots/small_signal > build/plots.log
	$(SIGNOFF) sim $(CONFIG) eye --corner $(ALL_CORNERS) -j 4 --out build/plots/eye >> build/plots.log
	$(SIGNOFF) sim signoff/coral_la.toml ac --corner $(ALL_CORNERS) --at iavg=0 -j 4 --out build/plots/receiver_ac >> build/plots.log
	$(SIGNOFF) sim signoff/coral_la.toml eye --corner $(ALL_CORNERS) --at iavg=1e-5 --at ipp=2e-5 -j 4 --out build/plots/receiver_eye >> build/plots.log
	python -m coralrx.plots --small-signal build/plots/small_signal --eye build/plots/eye --offset build/crossings/offset_300/spec/offset \
		--receiver-ac build/plots/receiver_ac --receiver-eye build/plots/receiver_eye --out doc

# TRIM REGISTER
logic:
	bash benches/logic/run.sh

flow:
	bash flow/run.sh

# CROSSINGS AND LONG RUNS
# Outside CI. crossings runs the crossing configuration through signoff run, with the core
# extracted as in the chain's configuration (CORE=schematic for every block as schematic).
# The core's headroom rows probe devices that its extraction renumbers, so core_ac runs first
# on the schematic. offset-300 takes the offset bench's rows at tt to 300 samples. Both fail on
# a missed row or a void figure and table their runs in build/crossings.
CROSSINGS := benches/crossings/crossings.toml
CORE ?= chain
JOBS ?= 2

crossings: venv layout extract
	@status=0; \
	$(SIGNOFF) sim $(CROSSINGS) core_ac -D core=schematic -j $(JOBS) --out build/crossings/core_ac || status=1; \
	python -m coralrx.crossings crossings build/crossings/core_ac --out build/crossings/core_ac.rst \
		--command "signoff sim $(CROSSINGS) core_ac -D core=schematic -j $(JOBS)" || status=1; \
	$(SIGNOFF) run $(CROSSINGS) -D core=$(CORE) -j $(JOBS) --out build/crossings/run || status=1; \
	python -m coralrx.crossings crossings build/crossings/run --out build/crossings/table.rst \
		--command "signoff run $(CROSSINGS) -D core=$(CORE) -j $(JOBS)" || status=1; \
	$(SIGNOFF) sim benches/crossings/la_blocks.toml la_fwd la_dcoc_dc --samples 0 -j $(JOBS) --out build/crossings/la_blocks || status=1; \
	exit $$status

offset-300: venv layout extract
	@status=0; \
	$(SIGNOFF) sim $(CROSSINGS) offset -D core=$(CORE) --corner tt --samples 300 -j $(JOBS) --out build/crossings/offset_300 || status=1; \
	python -m coralrx.crossings offset build/crossings/offset_300 --out build/crossings/offset_300.rst \
		--command "signoff sim $(CROSSINGS) offset -D core=$(CORE) --corner tt --samples 300 -j $(JOBS)" || status=1; \
	exit $$status

# Outside CI. The model bench at each locked corner, then the model's sensitivity from its
# parameters, written to build/sensitivity/table.rst, and the same for the receiver with the
# post-amplifier, written to build/la_sensitivity/table.rst.
sensitivity: venv layout extract
	@for corner in $(LOCKED_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/sensitivity/$$corner || exit 1; \
	done
	python -m model.sensitivity --runs build/sensitivity --corners $(LOCKED_CORNERS)
	@for corner in $(LOCKED_CORNERS); do \
		$(SIGNOFF) sim signoff/coral_la.toml model --corner $$corner --out build/la_sensitivity/$$corner || exit 1; \
	done
	python -m model.la_sensitivity --runs build/la_sensitivity --corners $(LOCKED_CORNERS)

# TRIM SEARCH
# Outside CI. Searches the 16 codes at each locked corner and rewrites benches/include/trim.sp
# with the code of each process.
trim: venv layout extract
	@for corner in $(LOCKED_CORNERS); do \
		rm -rf build/trim/$$corner; \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --out build/trim/$$corner; \
	done
	python -m coralrx.trim write

# Outside CI. The same search with the photodiode and its dummy at each capacitance of
# TRIM_CPD_PF, each tabled in $(TRIM_OUT)/trim_cpd_<C>p/codes.rst. benches/include/trim.sp is
# left alone. TRIM_SIM_FLAGS=--schematic simulates the schematic core. The committed code need
# not meet the bounds at another capacitance, so a missed trim_committed_code row stops nothing
# here. The table step fails on a missing or void run.
TRIM_CPD_PF := 0.21 0.39
TRIM_SIM_FLAGS ?=
TRIM_OUT ?= build

trim-spread: venv layout extract
	@for cpd in $(TRIM_CPD_PF); do \
		for corner in $(LOCKED_CORNERS); do \
			rm -rf $(TRIM_OUT)/trim_cpd_$${cpd}p/$$corner; \
			CORALRX_TRIM_CPD_PF=$$cpd $(SIGNOFF) sim $(CONFIG) trim --corner $$corner $(TRIM_SIM_FLAGS) \
				--out $(TRIM_OUT)/trim_cpd_$${cpd}p/$$corner || true; \
		done; \
	done
	@status=0; for cpd in $(TRIM_CPD_PF); do \
		python -m coralrx.trim table --runs $(TRIM_OUT)/trim_cpd_$${cpd}p || status=1; \
		echo; \
	done; exit $$status

# DATASHEET TRANSIENTS
# Outside CI. Start-up and overload recovery at each locked corner, tabled in build/transients.
transients: venv layout extract
	SIGNOFF=$(SIGNOFF) python -m coralrx.datasheet

# SIGN-OFF AND TESTS
check: pending signoff test

pending:
	@echo "Pending rows and parts (signoff/pending):"
	@test -f signoff/pending
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "(none)"

signoff: venv layout extract
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || exit 1; \
		echo "time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

test: venv
	python -m pytest -q tests

clean:
	rm -rf build
