# kadsense: build, benches and tests

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/kadsense.toml
CONFIGS := signoff/core.toml signoff/kadsense.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
VVP := build/rtl/kadsense_ctrl_cosim.vvp
RTL := rtl/kadsense_ctrl_cosim.sv rtl/kadsense_ctrl.sv

.PHONY: all rtl venv test pytest signoff null plot pending clean sweep crossings mismatch-null core-gds core-png

all: rtl core-gds

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s kadsense_ctrl_cosim -o $@ $(RTL)

# The drawn core, built and never committed
core-gds:
	$(KLAYOUT) -r scripts/draw_core.py

core-png: core-gds
	$(KLAYOUT) -r scripts/plot_layout.py

venv: $(VENV)/ok

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# The test command: unit tests, then every check of the channel
test: pytest signoff

pytest: venv
	$(VPY) -m pytest -q tests

signoff: rtl core-gds
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Main job: the whole channel nulls +2 fF at typical, with a plot of the search
null: rtl venv core-gds
	@echo "null: the whole channel nulls +2 fF at tt with the core extracted (about 10 minutes of CPU)"
	signoff sim $(CONFIG) null_pos --corner tt
	$(VPY) scripts/plot_search.py build/signoff/kadsense.sim.null_pos/spec/null_pos/tt doc/null_pos_tt.png

# Records outside CI; each writes its table into doc/
sweep: rtl venv
	@echo "sweep: input pair width against capacitance noise, 11 widths at tt (about a minute)"
	$(VPY) scripts/sweep.py

crossings: rtl venv
	@echo "crossings: the blocks' short benches at five crossings (a few minutes)"
	$(VPY) scripts/crossings.py

mismatch-null: rtl venv
	@echo "mismatch-null: null_pos and null_neg, 8 mismatch samples at tt and ss_cold"
	@echo "  (32 whole-channel runs of about 10 minutes of CPU each: about 45 minutes on 8 cores)"
	$(VPY) scripts/mismatch_null.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
