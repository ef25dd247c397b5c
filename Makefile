CONFIG  := signoff/venbia.toml
CORNER  ?= typ
TEMP    ?=
# TEMP names the temporary folder of iverilog and other tools, so the corner
# temperature given on the command line must stay out of their environment.
unexport TEMP
SEEDS   ?= 200
JOBS    ?= $(shell nproc)
VDD     ?= 1.08
VENV    := build/venv
PYTHON  ?= $(VENV)/bin/python
WORK    := build/work
GDS     := build/layout/ladder.gds
PYTHON_EXE ?= python3

RTL     := rtl/venbia_trim.sv
VVP     := build/rtl/venbia_trim.vvp

.PHONY: all venv size rtl logic sim mc-shifter linearity-full layout picture trim test pending clean

all: rtl

# PYTHON PACKAGES
venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest gdstk numpy matplotlib

# SIZING
size: venv
	$(PYTHON) tools/size.py --tables build/size --out spice/sizes.spice

# TRIM LOGIC
rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

build/logic/search.vvp: $(RTL) rtl/tb/venbia_trim_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/logic/reset.vvp: $(RTL) rtl/tb/venbia_trim_reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Both benches must print their figure; a bench that stops early prints none and fails here.
logic: build/logic/search.vvp build/logic/reset.vvp
	@vvp -n build/logic/search.vvp > build/logic/search.log
	@vvp -n build/logic/reset.vvp > build/logic/reset.log
	@grep -E '^(searches|failures) = [0-9]+$$' build/logic/search.log
	@grep -E '^unknown_outputs = [0-9]+$$' build/logic/reset.log
	@test $$(grep -cE '^failures = [0-9]+$$' build/logic/search.log) = 1
	@test $$(grep -cE '^unknown_outputs = [0-9]+$$' build/logic/reset.log) = 1

# LOGIC FLOW
.PHONY: flow
flow:
	bash flow/run.sh

# CHANNEL AND BLOCK RUNS
sim: rtl $(GDS)
	signoff sim $(CONFIG) channel --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --out $(WORK)/sim -j 1

mc-shifter: $(GDS)
	signoff sim $(CONFIG) shifters --corner slow --samples $(SEEDS) --at vdd=$(VDD) --at vddh=3.0,3.6 --out $(WORK)/mc-shifter-$(VDD) -j $(JOBS)

# LINEARITY, ALL 256 CODES
# Outside CI: every code from its own operating point, and the carry bench, on the
# same two mismatch samples.
linearity-full: $(GDS)
	signoff sim $(CONFIG) linearity linearity_full --corner $(CORNER) --samples 2 --out $(WORK)/linearity-full-$(CORNER) -j 2
	@grep -H . $(WORK)/linearity-full-$(CORNER)/spec/linearity*/*/post.log

# LAYOUT
# gdstk runs in the project's Python, the kit's PCells and the picture in KLayout's.
layout: venv
	$(PYTHON) tools/ladder_layout.py --out $(GDS)
	signoff extract signoff/ladder.toml ladder

# The benches simulate the extracted ladder, so they need its drawing.
$(GDS): | venv
	$(PYTHON) tools/ladder_layout.py --out $(GDS)

picture: layout
	$(PYTHON_EXE) tools/ladder_layout.py --out $(GDS) --picture doc/ladder_layout.png

# MODEL
# Fits the Verilog-A model at one corner and compares it with the macro at 32 codes.
.PHONY: model
model: $(GDS)
	signoff sim $(CONFIG) model model_transfer --corner $(CORNER) --out $(WORK)/model-$(CORNER) -j 2

# PRODUCTION TRIM
# The file is checked before anything runs. Each channel's model is fitted to
# its own mismatch sample of the macro (channel N is sample N), and the search
# then runs in Icarus against that model.
CHANNELS   ?= 16
TRIM_CASES ?= tests/cases/trim_channels.toml

trim: rtl $(GDS) venv
	$(PYTHON) tools/trim.py --cases $(TRIM_CASES) --channels $(CHANNELS) check > /dev/null
	signoff sim $(CONFIG) trim_fit --corner typ --samples $(CHANNELS) --out $(WORK)/trim-fit -j $(JOBS)
	$(PYTHON) tools/trim.py --cases $(TRIM_CASES) --channels $(CHANNELS) run --fits $(WORK)/trim-fit/spec/trim_fit --out $(WORK)/trim --jobs $(JOBS)

# CI
test: venv rtl layout
	$(PYTHON) -m pytest -q tests
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/ladder.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# DATASHEET PLOTS
# Runs its own simulations under build/plots and writes doc/plots/*.png.
# The full set includes the 400 shifter runs, about 70 CPU-minutes.
.PHONY: plots
PLOTS_JOBS ?= 3

plots: venv rtl $(GDS)
	@$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || $(VENV)/bin/pip install -q --disable-pip-version-check matplotlib numpy
	$(PYTHON) tools/plots.py -j $(PLOTS_JOBS)
