# kadsense: build, benches and tests

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/kadsense.toml
CONFIGS := signoff/core.toml signoff/kadsense.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
VVP := build/rtl/kadsense_ctrl_cosim.vvp
RTL := rtl/kadsense_ctrl_cosim.sv rtl/kadsense_ctrl.sv

.PHONY: all rtl venv test pytest signoff null plot pending clean sweep crossings noise-groups mismatch-null core-gds core-png transfer spectrum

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
	@echo "null: bench null_pos at tt, the whole channel with the core extracted and the logic"
	@echo "  under d_cosim, searching out +2 fF (one run, about 7 minutes); signoff prints the"
	@echo "  residual and the code when it ends"
	signoff sim $(CONFIG) null_pos --corner tt --out build/null
	$(VPY) scripts/plot_search.py build/null/spec/null_pos/tt doc/null_pos_tt.png
	@echo "null: the figures above are residual_ff and code; the search's plot is doc/null_pos_tt.png"

# Records outside CI; each writes its table into doc/. JOBS is the number of
# simulations at once (two by default, on a machine shared with others).
JOBS ?= 2

sweep: rtl venv
	@echo "sweep: bench sweep on the schematic at tt, ss_cold and ff_hot, the input pair's width"
	@echo "  from 10 to 60 um in 5 um steps, 80 and 120 um and the design's, against the noise and"
	@echo "  the capacitance-referred noise (39 runs, about 3 minutes at JOBS=2)"
	$(VPY) scripts/sweep.py -j $(JOBS)
	@echo "sweep: table in doc/input_sweep.rst, plot in doc/input_sweep.png"

crossings: rtl venv core-gds
	@echo "crossings: each block's shortest bench and the noise bench, core extracted, at ss 1.08 V"
	@echo "  85 C, ff 1.08 V 85 C, ff 1.32 V -20 C and tt with the passives at wcs and bcs, then"
	@echo "  bench ac's gain at tt at 1.08, 1.2 and 1.32 V (about 5 minutes at JOBS=2)"
	$(VPY) scripts/crossings.py -j $(JOBS)
	@echo "crossings: the rows and verdicts of each crossing and the gain table are in doc/crossings.rst"

noise-groups: rtl venv
	@echo "noise-groups: bench noise_groups at tt on the schematic core, the channel's .noise by"
	@echo "  device group at 1 kHz, 10 kHz, 100 kHz and 1 MHz (one run, about 10 seconds)"
	$(VPY) scripts/noise_groups.py
	@echo "noise-groups: table in doc/noise_groups.rst"

mismatch-null: rtl venv
	@echo "mismatch-null: null_pos and null_neg, 8 mismatch samples at tt and ss_cold"
	@echo "  (32 whole-channel runs of about 7 minutes of CPU each: about 45 minutes on 8 cores)"
	$(VPY) scripts/mismatch_null.py
	@echo "mismatch-null: each sample's residual and code are in doc/mismatch_null.rst"

# Records of the real-number model, with the committed parameters
transfer: venv
	@echo "transfer: the search around the real-number model at 289 imbalances from -2.6 to"
	@echo "  +2.6 fF, five a 0.09 fF LSB, noise off (about 3 seconds a point, a few minutes on 8 cores)"
	$(VPY) scripts/model_records.py transfer
	@echo "transfer: table in doc/transfer.rst, plot in doc/transfer.png"

spectrum: venv
	@echo "spectrum: a 20 ms noise record of the real-number model at code 32 with its three"
	@echo "  noise sources (one Icarus run, about 3 minutes)"
	$(VPY) scripts/model_records.py spectrum
	@echo "spectrum: table in doc/noise_spectrum.rst, plot in doc/noise_spectrum.png"

pending:
	@cat signoff/pending

clean:
	rm -rf build
