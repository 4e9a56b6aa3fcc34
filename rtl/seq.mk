# rtl/seq.mk: the wake-up sequencer. Included by the top Makefile, or run on
# its own from the project root:  make -f rtl/seq.mk seq
#
#   seq          build/seq/sequencer.vvp (RTL for d_cosim, Icarus) and
#                build/seq/sequencer_cells.spice (synthesised netlist on the
#                kit cells' transistor netlists, .subckt sequencer_cells)
#   seq_vvp      the .vvp only           seq_cells   the netlist only
#   seq_try      signoff sim of benches/seq_try.sp: RTL (d_cosim) and cells
#                side by side, typical corner, in build/seq/try (about 1 min)
#   seq_pd       signoff sim of benches/seq_pd.sp: power-down current of the
#                cells with the clock running, fast_hot, in build/seq/pd (1.2 min)
#   seqflow      the kit's OpenROAD flow to a routed layout in build/seqflow,
#                timed at the slow and the fast corner (about 1 CPU-minute)
#   seqbench     the self-checking Icarus bench of the RTL with the macro's model,
#                and the reset test, in build/seq/bench (a few seconds)
#   seq_clean    removes build/seq
#
# Tools: iverilog/vvp 13, yosys (read_slang built in), python3, ngspice 45,
# OpenROAD and its flow scripts at $FLOW_HOME (seqflow).

SEQ_MK    := $(lastword $(MAKEFILE_LIST))
SEQ_ROOT  := $(abspath $(dir $(SEQ_MK))/..)
SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

PDK_ROOT  ?= /opt/pdk
SEQ_PDK   ?= $(PDK_ROOT)/ihp-sg13g2
SEQ_SC    := $(SEQ_PDK)/libs.ref/sg13g2_stdcell
SEQ_LIB   ?= $(SEQ_SC)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS_SPICE := $(SEQ_SC)/spice/sg13g2_stdcell.spice
SEQ_CELLS_V     := $(SEQ_SC)/verilog/sg13g2_stdcell.v
SEQ_UDP_V       := $(SEQ_SC)/verilog/sg13g2_udp.v

SEQ_RTL   := $(SEQ_ROOT)/rtl/sequencer.sv
SEQ_SCR   := $(SEQ_ROOT)/scripts/seq
SEQ_BUILD := $(SEQ_ROOT)/build/seq
SEQ_PORTS := clk pd en_bias boost en_loop rel_clamp park rdy VDD VSS

.PHONY: seq seq_vvp seq_cells seq_try seq_pd seqflow seqbench seq_clean

seq: seq_vvp seq_cells
seq_vvp: $(SEQ_BUILD)/sequencer.vvp
seq_cells: $(SEQ_BUILD)/sequencer_cells.spice

$(SEQ_BUILD):
	mkdir -p $@

# RTL for d_cosim. The kit's cell models come in as library files (-l), so
# only the instantiated sg13g2_lgcp_1 is elaborated and "sequencer" is the
# one top module that d_cosim looks for. The kit file's own "sorry: ifnone"
# and implicit-wire notes are left in the log; the rest is shown.
$(SEQ_BUILD)/sequencer.vvp: $(SEQ_RTL) | $(SEQ_BUILD)
	iverilog -g2012 -Wall -s sequencer -o $@ $(SEQ_RTL) \
	    -l $(SEQ_CELLS_V) -l $(SEQ_UDP_V) 2> $(SEQ_BUILD)/iverilog.log \
	    || { cat $(SEQ_BUILD)/iverilog.log; rm -f $@; exit 1; }
	@grep -v -e '$(SEQ_SC)/verilog/' $(SEQ_BUILD)/iverilog.log || true

# Synthesis (Yosys, typical Liberty), then the SPICE netlist with each
# instance's pins in the order of its cell's .subckt line.
$(SEQ_BUILD)/sequencer_syn.json: $(SEQ_RTL) $(SEQ_SCR)/synth.tcl | $(SEQ_BUILD)
	rm -f $@
	TMPDIR=/tmp SEQ_LIB=$(SEQ_LIB) SEQ_RTL=$(SEQ_RTL) SEQ_OUT=$(SEQ_BUILD) \
	    yosys -q -l $(SEQ_BUILD)/yosys.log -c $(SEQ_SCR)/synth.tcl
	@sed -n '/cells$$/,/Chip area/p' $(SEQ_BUILD)/sequencer_stat.txt

$(SEQ_BUILD)/sequencer_cells.spice: $(SEQ_BUILD)/sequencer_syn.json \
                                    $(SEQ_SCR)/yosys2spice.py
	python3 $(SEQ_SCR)/yosys2spice.py $< $(SEQ_CELLS_SPICE) sequencer \
	    sequencer_cells "$(SEQ_PORTS)" $@

seq_try: seq
	cd $(SEQ_ROOT) && signoff sim signoff/trasink.toml seq_try --corner typical \
	    --out $(SEQ_BUILD)/try

seq_pd: seq_cells
	cd $(SEQ_ROOT) && signoff sim signoff/trasink.toml seq_pd --corner fast_hot \
	    --out $(SEQ_BUILD)/pd

seqflow:
	cd $(SEQ_ROOT) && scripts/seqflow/run.sh build/seqflow

seqbench:
	$(SEQ_ROOT)/rtl/tb/seqbench.sh $(SEQ_BUILD)/bench

seq_clean:
	rm -rf $(SEQ_BUILD)

# Included: leave the top Makefile's default goal alone. On its own: "seq".
ifneq ($(SEQ_SAVED_GOAL),)
.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
else ifeq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := seq
else
.DEFAULT_GOAL :=
endif
