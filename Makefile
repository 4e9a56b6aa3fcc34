# trasink: build, demo and check.
#
#   make            build everything the benches need, from source:
#                   spice/unit_array.spice (typed out by spice/gen_unit_array.py; the
#                   build checks that the committed file is the script's output),
#                   build/gds/unit_array.gds (layout/unit_array.py),
#                   build/seq/sequencer.vvp (the RTL for d_cosim, Icarus) and
#                   build/seq/sequencer_cells.spice (Yosys onto sg13g2_stdcell, on the
#                   kit cells' transistor netlists) and build/trasink_core_split.spice
#                   (benches/gen_core_split.py: the core with a VDD pin for each block)
#   make gmid       rebuild the gm/ID tables and plots under gmid/
#   make layout     build/gds/unit_array.gds (layout/unit_array.py, with the kit's nmos PCell
#                   run in $PYTHON_EXE) and doc/unit_array_layout.png
#   make demo       the function bench at the typical corner: the code-to-current table
#   make test       the measurement code's and layout checks' tests (pytest)
#   make rules      the project's own LU.b and wide-metal spacing checks on the drawn array
#   make check      what CI runs: build, gmid, test, rules, then the whole sign-off of
#                   signoff/trasink.toml and signoff/unit_array.toml
#   make plots      doc/*.png from the last whole sign-off run (build/signoff/trasink)
#   make crossings  the short benches at the crossings of the specification's ranges, once,
#                   outside CI (benches/crossings/crossings.toml); doc/crossings.md records them
#   make period     linearity at fast_hot and at ff, 1.08 V, 85 C, two samples, at the code
#                   period of 2 us and of 4 us, once, outside CI; doc/period.md compares them
#   make model_yield
#                   the real-number model's DNL and INL over 1,000 mismatch samples at each
#                   corner, bit currents from each sample's block deck, outside CI; writes
#                   doc/model_yield.md (MODEL_YIELD_JOBS parallel runs, 6 unless given)
#   make linearity_full
#                   the transistor sweep (bench linearity_sweep) at 10 mismatch samples and the
#                   three corners, outside CI; writes doc/linearity_full.md
#                   (LINEARITY_FULL_JOBS parallel runs, 6 unless given)
#
# Tools: python3 with numpy, gdstk and klayout (matplotlib for the plots, pytest for the
# tests), $PYTHON_EXE with klayout (the kit's PCells), ngspice 45, iverilog 13, yosys, and
# the sign-off command `signoff`.

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists gmid layout rules demo plots crossings period model_yield linearity_full test check clean
all: netlists seq build/gds/unit_array.gds

include rtl/seq.mk

netlists: build/unit_array.check build/pulse_train.check build/trasink_core_split.spice

# the core with each block's VDD on a pin of its own, for the pd bench's shares
build/trasink_core_split.spice: benches/gen_core_split.py spice/trasink_core.spice
	mkdir -p build && $(PYTHON) $^ > $@.tmp && mv $@.tmp $@

# a committed generated file must equal its generator's output
check_generated = mkdir -p build && $(PYTHON) $(1) > build/$(notdir $(2)) && \
    { cmp build/$(notdir $(2)) $(2) || { echo "$(2) is not the output of $(1)"; exit 1; }; }

build/unit_array.check: spice/gen_unit_array.py spice/unit_array.spice
	$(call check_generated,$<,$(word 2,$^))
	touch $@

build/pulse_train.check: benches/gen_pulse_train.py benches/pulse_train.spice
	$(call check_generated,$<,$(word 2,$^))
	touch $@

gmid:
	$(PYTHON) gmid/gmid.py

layout: build/gds/unit_array.gds doc/unit_array_layout.png

build/gds/unit_array.gds: layout/unit_array.py
	$(PYTHON) layout/unit_array.py $@

doc/unit_array_layout.png: layout/plot.py build/gds/unit_array.gds
	$(PYTHON) layout/plot.py build/gds/unit_array.gds $@

# the project's own LU.b and wide-metal spacing checks on the drawn array
rules: build/gds/unit_array.gds
	$(PYTHON) layout/rules/lub.py $<
	$(PYTHON) layout/rules/spacing.py $<

# the function bench at the typical corner; prints the code-to-current table
demo: all
	signoff sim signoff/trasink.toml function --corner typical --out build/demo
	@echo
	@echo "code   I(IOUT) uA   ideal uA   error LSB"
	@grep -h '^table ' build/demo/spec/function/typical/run.log | \
	    awk '{printf "%4d   %10.3f   %8.3f   %9.3f\n", $$2, $$3, $$4, $$5}'

plots:
	$(PYTHON) doc/plots.py build/signoff/trasink

CROSSINGS = ss_1v08_85c,ff_1v08_85c,ff_1v32_m20c,slow_cold_bcs,fast_hot_wcs
# The bias bench reads named unit devices, which the extraction renumbers, so it runs on
# the schematic in a folder of its own.
crossings: all
	-signoff sim benches/crossings/crossings.toml settling loop psrr wakeup pd \
	    --corner $(CROSSINGS) --out build/crossings
	signoff sim benches/crossings/crossings.toml bias --schematic \
	    --corner $(CROSSINGS) --out build/crossings_bias

# signoff sim puts tc after the deck's own .param line, and the last definition holds
period: all
	signoff sim benches/crossings/crossings.toml linearity_sweep --corner fast_hot,ff_1v08_85c \
	    --samples 2 --at tc=2u,4u --out build/period
	$(PYTHON) doc/period.py build/period > build/period/table.md

MODEL_YIELD_JOBS ?= 6
MODEL_YIELD_SAMPLES ?= 1000
MODEL_YIELD_CORNERS = typical,slow_cold,fast_hot
MODEL_YIELD_DIR = build/model_yield

# A failed run is a failed sample in the record, so the runs' exit codes do not stop make.
model_yield: all
	mkdir -p $(MODEL_YIELD_DIR)
	-signoff sim signoff/trasink.toml model --corner $(MODEL_YIELD_CORNERS) --samples 0 \
	    -j $(MODEL_YIELD_JOBS) --out $(MODEL_YIELD_DIR)/nominal
	iverilog -g2012 -o $(MODEL_YIELD_DIR)/model_transfer.vvp model/trasink_model.sv \
	    model/load_table.sv model/tb_transfer.sv
	-MODEL_YIELD_DIR=$(MODEL_YIELD_DIR) signoff sim benches/model_yield/model_yield.toml \
	    model_sample --corner $(MODEL_YIELD_CORNERS) --samples $(MODEL_YIELD_SAMPLES) \
	    -j $(MODEL_YIELD_JOBS) --out $(MODEL_YIELD_DIR)/samples
	$(PYTHON) benches/model_yield/model_yield.py report $(MODEL_YIELD_DIR) \
	    $(MODEL_YIELD_SAMPLES) > $(MODEL_YIELD_DIR)/model_yield.md
	cp $(MODEL_YIELD_DIR)/model_yield.md doc/model_yield.md

LINEARITY_FULL_JOBS ?= 6
LINEARITY_FULL_SAMPLES = 10
LINEARITY_FULL_CORNERS = typical,slow_cold,fast_hot
LINEARITY_FULL_DIR = build/linearity_full
LINEARITY_FULL_SIM = signoff sim signoff/trasink.toml linearity_sweep \
    --corner $(LINEARITY_FULL_CORNERS) --samples $(LINEARITY_FULL_SAMPLES) \
    -j $(LINEARITY_FULL_JOBS) --out $(LINEARITY_FULL_DIR)

# A failed run is listed as failed in the record, so the runs' exit code does not stop make.
linearity_full: all
	-$(LINEARITY_FULL_SIM)
	$(PYTHON) doc/linearity_full.py $(LINEARITY_FULL_DIR) --corners $(LINEARITY_FULL_CORNERS) \
	    --samples $(LINEARITY_FULL_SAMPLES) --command "$(strip $(LINEARITY_FULL_SIM))"

test:
	PYTHONPATH=tools $(PYTHON) -m pytest -q tests

check: all gmid test rules
	signoff run signoff/trasink.toml
	signoff run signoff/unit_array.toml

clean: seq_clean
	rm -rf build
