# kadsense: build, benches and tests

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/kadsense.toml
VVP := build/rtl/kadsense_ctrl_cosim.vvp
RTL := rtl/kadsense_ctrl_cosim.sv rtl/kadsense_ctrl.sv

.PHONY: all rtl venv test pytest signoff null plot pending clean

all: rtl

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s kadsense_ctrl_cosim -o $@ $(RTL)

venv: $(VENV)/ok

$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# The test command: unit tests, then every check of the channel
test: pytest signoff

pytest: venv
	$(VPY) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# Main job: the whole channel nulls +2 fF at typical, with a plot of the search
null: rtl venv
	signoff sim $(CONFIG) null_pos --corner tt
	$(VPY) scripts/plot_search.py build/signoff/kadsense.sim.null_pos/spec/null_pos/tt doc/null_pos_tt.png

pending:
	@cat signoff/pending

clean:
	rm -rf build
