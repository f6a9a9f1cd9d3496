# Ganlet build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := .venv
# post scripts and command benches find the venv's python3 first
RUN := PATH=$(abspath $(VENV))/bin:$$PATH PYTHONPATH=python

CELLS := memory_cell bias_generator clock_generator trim_dac filter_reset adaptor_parallel adaptor_parallel_matched adaptor_series
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells venv coefficients rtl test signoff check step plots datasheet-plots layout layout-plot drift offset-budget crossed settle-proof clean

all: cells

cells: $(NETLISTS)

# netlist one xschem leaf cell
# xschem can exit 0 without writing a netlist, so the file is checked too
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@test -s $@ && grep -q '^\*\*\.subckt $* ' $@ || { cat build/cells/$*.log; rm -f $@; exit 1; }

# Python packages in a project venv
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

coefficients: venv
	$(RUN) python3 -m ganlet.coefficients

# trim register synthesised onto the kit's cells, and its d_cosim image for ngspice
CELL_MODELS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
RTL_NETLIST := build/rtl/trim_register_synth.v
RTL_GATES := build/rtl/trim_register_gates.v
COSIM_LIBRARY := build/rtl/trim_register_cosim.so

rtl: $(COSIM_LIBRARY)

$(RTL_NETLIST): rtl/trim_register.sv flow/synth.tcl
	@mkdir -p build/rtl
	RTL=$< NETLIST=$@ yosys -q -l build/rtl/synth.log -c flow/synth.tcl >/dev/null || { tail -20 build/rtl/synth.log; rm -f $@; exit 1; }
	@grep -q '^module trim_register(' $@ || { echo "rtl: no trim_register in $@"; rm -f $@; exit 1; }

# the synthesised netlist with each kit cell as its Liberty function
$(RTL_GATES): $(RTL_NETLIST) flow/gates.tcl
	NETLIST=$< GATES=$@ yosys -q -l build/rtl/gates.log -c flow/gates.tcl >/dev/null || { tail -20 build/rtl/gates.log; rm -f $@; exit 1; }
	@grep -q '^module trim_register(' $@ || { echo "rtl: no trim_register in $@"; rm -f $@; exit 1; }

# Verilator model for ngspice's d_cosim
# Icarus can't serve here, because its library starts once a process and the benches reset their
# circuits after an operating point.
$(COSIM_LIBRARY): spice/trim_register_cosim.v $(RTL_GATES)
	@rm -rf build/rtl/cosim && mkdir -p build/rtl/cosim
	cd build/rtl/cosim && ngspice vlnggen -- -Wno-fatal -Wno-lint -Wno-style \
	  $(abspath spice/trim_register_cosim.v) $(abspath $(RTL_GATES)) >vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s build/rtl/cosim/trim_register_cosim.so || { tail -20 build/rtl/cosim/vlnggen.log; exit 1; }
	cp build/rtl/cosim/trim_register_cosim.so $@

test: cells venv rtl
	$(RUN) python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: cells venv layout rtl
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff: $$config"; $(RUN) signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# typical step response of the whole macro, with the deck's progress shown as it runs; signoff
# judges the rows, and this target fails only when the run printed no figures
STEP_LOG := build/signoff/ganlet.sim.step/spec/step/typical/command.log
step: cells venv layout
	@rm -rf build/signoff/ganlet.sim.step && mkdir -p build
	@$(RUN) signoff sim signoff/ganlet.toml step --corner typical >build/step.log 2>&1 & pid=$$!; \
	  tail --pid=$$pid -F -n +1 $(STEP_LOG) 2>/dev/null | grep --line-buffered '^step:'; \
	  wait $$pid; cat build/step.log; grep -q 'f3db_khz=' build/step.log || { echo "step: no figures, see $(STEP_LOG)"; exit 1; }

# fit windows against 100-cycle records of their own benches, outside CI
# The records are held out from CI by their mismatch seeds. signoff numbers a row's samples 1, 2, ...
# without --seed, and CI gives none and runs at most 30 samples, so --seed 1 (samples 10001 and 10002)
# and --seed 2 (20001 and 20002) draw parts that no CI run simulates. The offset records run at the four
# corners, and the trim bench's records at the three processes at -40, 27 and 85 C, as the trim bench
# reads them. A failed run, a miss in the table or a failed offset row fails the target.
PROOF := build/settle-proof
settle-proof: cells venv layout rtl
	@rm -rf $(PROOF) && mkdir -p $(PROOF); started=$$(date +%s); status=0; \
	$(RUN) signoff sim tests/cases/settle_proof.toml offset --corner typical,slow_cold,slow_hot,fast_cold --samples 2 --seed 1 \
	  --at cycles=100 -j $(JOBS) --out $(PROOF)/offset || status=1; \
	$(RUN) signoff sim tests/cases/settle_proof.toml settle_trim --corner typical,slow_cold,fast_cold --samples 2 --seed 2 \
	  --at temp=-40,27,85 -j $(JOBS) --out $(PROOF)/trim || status=1; \
	$(RUN) python3 -m ganlet.settle_proof --offset $(PROOF)/offset/spec/offset 8 --trim $(PROOF)/trim/spec/settle_trim 18 || status=1; \
	times >$(PROOF)/times; \
	echo "settle-proof: $$(( $$(date +%s) - started )) s of wall time, $$(awk 'NR == 2 { total = 0; for (i = 1; i <= 2; i++) \
	  { split($$i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }' $(PROOF)/times) CPU-s"; \
	exit $$status

# step-response plot of the last typical step run
plots: venv
	$(RUN) python3 -m ganlet.plots build/signoff/ganlet.sim.step/spec/step/typical/step_macro.log doc/plots/step_typical.png

# datasheet plots in doc/plots, generated from the last full sign-off run (a plot without inputs is skipped)
datasheet-plots: venv
	$(RUN) python3 -m ganlet.datasheet_plots build/signoff/ganlet/spec doc/plots

# offset budget by term, from the kit's mismatch coefficients
offset-budget: venv
	$(RUN) python3 -m ganlet.offset_budget
	$(RUN) python3 -m ganlet.offset_budget --silicon

# untrimmed offset and its drift over 30 mismatch samples at 27 C and both ends (not in CI)
DRIFT_SAMPLES ?= 30
JOBS ?= $(shell nproc)
drift: cells venv
	$(RUN) signoff sim signoff/ganlet.toml offset --corner typical --samples $(DRIFT_SAMPLES) --at temp=-40,27,85 -j $(JOBS) --out build/drift
	$(RUN) python3 -m ganlet.drift build/drift/spec/offset --fewest $(DRIFT_SAMPLES)

# each block's shortest bench at the crossings of the specification's ranges (not in CI)
CROSSED := slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow
crossed: cells venv layout
	@status=0; for bench in delay loops copies adaptors hold clock; do \
	  $(RUN) signoff sim tests/cases/crossed_corners.toml $$bench --corner $(CROSSED) --samples 0 --out build/crossed/$$bench || status=1; \
	done; \
	$(RUN) signoff sim tests/cases/crossed_corners.toml dac --corner $(CROSSED) --samples 2 --out build/crossed/dac || status=1; \
	exit $$status

# drawn adaptor P0: Magic cells, GDS and a merged extraction in build/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_GDS := build/layout/adaptor_parallel.gds
LAYOUT_MERGED := build/layout/adaptor_parallel_merged.spice

layout: $(LAYOUT_GDS) $(LAYOUT_MERGED)

$(LAYOUT_GDS): layout/adaptor_parallel.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/adaptor_parallel.tcl >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	@grep 'adaptor_parallel:' build/layout/magic.log

# capacitance extraction with each copy's units merged into one device of N fingers
$(LAYOUT_MERGED): $(LAYOUT_GDS) layout/extract_merged.tcl layout/merge_fingers.awk
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract_merged.tcl >extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	@grep -q '^\.subckt adaptor_parallel ' build/layout/adaptor_parallel_magic.spice || { tail -20 build/layout/extract.log; exit 1; }
	LC_ALL=C awk -f layout/merge_fingers.awk build/layout/adaptor_parallel_magic.spice >$@.tmp && mv $@.tmp $@

# picture of the drawn adaptor for the documentation
KLAYOUT_TECH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

layout-plot: doc/plots/adaptor_layout.png

doc/plots/adaptor_layout.png: $(LAYOUT_GDS) layout/plot_layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot_layout.py \
	  -rd gds=$(LAYOUT_GDS) -rd lyp=$(KLAYOUT_TECH)/tech/sg13g2.lyp -rd png=$@

clean:
	rm -rf build
