# Ganlet build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
VENV := .venv
# post scripts and command benches find the venv's python3 first
RUN := PATH=$(abspath $(VENV))/bin:$$PATH PYTHONPATH=python

CELLS := memory_cell bias_generator clock_generator trim_dac adaptor_parallel adaptor_series
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells venv coefficients test signoff check step plots settle-proof clean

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

test: cells venv
	$(RUN) python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: cells venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff: $$config"; $(RUN) signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# typical step response of the whole macro
step: cells venv
	$(RUN) signoff sim signoff/ganlet.toml step --corner typical

# offset extrapolated from the fit window against cycles 92 to 99 of full-length runs, every corner, outside CI
# signoff judges the offset row on its own, and the table decides this target
settle-proof: cells venv
	$(RUN) signoff sim signoff/ganlet.toml offset --corner typical,slow_cold,slow_hot,fast_cold --samples 2 --at cycles=100 \
	  -j 2 --out build/settle-proof; $(RUN) python3 benches/offset_post.py --proof build/settle-proof/spec/offset

# step-response plot of the last typical step run
plots: venv
	$(RUN) python3 -m ganlet.plots build/signoff/ganlet.sim.step/spec/step/typical/run.log doc/plots/step_typical.png

clean:
	rm -rf build
