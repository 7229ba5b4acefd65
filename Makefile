STDCELL      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY      = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE   = $(STDCELL)/spice/sg13g2_stdcell.spice
CELL_VERILOG = $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

IVERILOG = iverilog
YOSYS    = yosys
PYTHON   = python3
SIGNOFF  = signoff
VENV     = build/venv

RTL_DIR   = build/rtl
SYNTH_DIR = build/synth

SEQUENCER_RTL   = rtl/cal_sequencer.sv
COSIM_TOP       = benches/cal_sequencer_cosim.sv
SEQUENCER_PORTS = CLK RST_N Q CAL SHORT SAE_CAL PRECHARGE TRIM BUSY

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all rtl synth layout layout-picture benches flow drift transfer energy plots crossings clean
.DELETE_ON_ERROR:

all: rtl synth layout

# rtl
rtl: $(RTL_DIR)/cal_sequencer.vvp

# Keep the compiler's messages in a log, because the kit's cell models raise a
# 'sorry' for every ifnone timing arc.
$(RTL_DIR)/cal_sequencer.vvp: $(SEQUENCER_RTL) $(COSIM_TOP) | $(RTL_DIR)
	$(IVERILOG) -g2012 -s cal_sequencer_cosim -o $@ $(SEQUENCER_RTL) $(COSIM_TOP) $(CELL_VERILOG) 2> $(RTL_DIR)/iverilog.log \
		|| { cat $(RTL_DIR)/iverilog.log; exit 1; }

# synthesis
synth: $(SYNTH_DIR)/cal_sequencer.spice

# abc hangs when TMPDIR is a long path.
$(SYNTH_DIR)/cal_sequencer.json: $(SEQUENCER_RTL) synth/cal_sequencer.tcl | $(SYNTH_DIR)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUTPUT=$(SYNTH_DIR)/cal_sequencer \
		$(YOSYS) -q -l $(SYNTH_DIR)/yosys.log -c synth/cal_sequencer.tcl

$(SYNTH_DIR)/cal_sequencer.spice: $(SYNTH_DIR)/cal_sequencer.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --ports "$(SEQUENCER_PORTS)" $< $(CELL_SPICE) $@

$(RTL_DIR) $(SYNTH_DIR):
	mkdir -p $@

# sequencer through the stock OpenROAD flow, and its routed netlist for the benches
# signoff's flow bench runs the flow again in a folder of its own.
FLOW_DIR     = build/flow
FLOW_RESULTS = $(FLOW_DIR)/results/ihp-sg13g2/cal_sequencer/base
FLOW_FILES   = flow/run_flow.py flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl flow/figures.tcl

flow: $(SYNTH_DIR)/cal_sequencer_routed.spice

$(FLOW_RESULTS)/6_final.v: $(SEQUENCER_RTL) $(FLOW_FILES)
	$(PYTHON) flow/run_flow.py

$(SYNTH_DIR)/cal_sequencer_routed.json: $(FLOW_RESULTS)/6_final.v flow/routed_netlist.tcl | $(SYNTH_DIR)
	LIBERTY=$(LIBERTY) NETLIST=$< OUTPUT=$@ $(YOSYS) -q -l $(SYNTH_DIR)/routed.log -c flow/routed_netlist.tcl

$(SYNTH_DIR)/cal_sequencer_routed.spice: $(SYNTH_DIR)/cal_sequencer_routed.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --ports "$(SEQUENCER_PORTS)" $< $(CELL_SPICE) $@

# benches
DECKS = benches/pattern.sp benches/calibration.sp
COLUMN_DECKS = benches/access.sp benches/retention.sp benches/power.sp benches/power_sequencer.sp benches/energy.sp \
               benches/standby_ones.sp benches/standby_zeros.sp benches/standby_parts.sp

LATCH_DECKS = benches/offset.sp benches/offset_sixteen.sp benches/trim.sp

benches: $(DECKS) $(COLUMN_DECKS) $(LATCH_DECKS) benches/offset_reads.sp benches/offset_core.sp benches/cal_sequencer_cosim.spice

$(LATCH_DECKS) &: benches/offset_decks.py
	$(PYTHON) benches/offset_decks.py

$(DECKS) &: benches/make_benches.py benches/host.py
	$(PYTHON) benches/make_benches.py

$(COLUMN_DECKS) &: benches/make_column_benches.py benches/host.py
	$(PYTHON) benches/make_column_benches.py

benches/offset_reads.sp: benches/make_offset_reads.py benches/make_column_benches.py benches/host.py
	$(PYTHON) benches/make_offset_reads.py

benches/offset_core.sp: benches/make_offset_core.py benches/make_offset_reads.py benches/make_column_benches.py benches/host.py
	$(PYTHON) benches/make_offset_core.py

benches/cal_sequencer_cosim.spice: benches/make_cosim_wrapper.py
	$(PYTHON) benches/make_cosim_wrapper.py

# layout
GDS_DIR      = build/gds
NETLIST_DIR  = build/netlists
COLUMN_CELLS = cells/gc_column.spice cells/gc_bitcell.spice cells/rbl_precharge.spice cells/wbl_driver.spice cells/sa_strongarm.spice

layout: $(GDS_DIR)/gc_column.gds $(NETLIST_DIR)/gc_column.spice $(NETLIST_DIR)/gc_column_strips.spice

# Give the kit's pycells a temporary folder of their own. They write and remove a file of a fixed
# name there, and two layouts built at once (the planted faults) removed each other's.
$(GDS_DIR)/gc_column.gds: layout/gc_column.py $(COLUMN_CELLS) | $(GDS_DIR)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(PYTHON) layout/gc_column.py $@; status=$$?; rm -rf $$scratch; exit $$status

# Merge the fingers that Magic extracts one by one, which halves the devices that the macro
# benches evaluate.
$(NETLIST_DIR)/gc_column.spice: $(GDS_DIR)/gc_column.gds $(COLUMN_CELLS) layout/merge_fingers.py | $(NETLIST_DIR)
	$(SIGNOFF) extract signoff/column.toml gc_column
	$(PYTHON) layout/merge_fingers.py build/extracted/gc_column.spice $@

# The same extraction with every strip a device of its own, under a name of its own, for the offset
# bench, whose trim follows the drain charge that merging drops.
$(NETLIST_DIR)/gc_column_strips.spice: $(NETLIST_DIR)/gc_column.spice
	sed -e 's/^\.subckt gc_column /.subckt gc_column_strips /' -e 's/^\.ends gc_column$$/.ends gc_column_strips/' \
		build/extracted/gc_column.spice > $@
	grep -q '^\.subckt gc_column_strips ' $@ && grep -q '^\.ends gc_column_strips$$' $@

$(GDS_DIR) $(NETLIST_DIR):
	mkdir -p $@

# picture for the documents, redrawn by hand after a layout change
layout-picture: $(GDS_DIR)/gc_column.gds
	$(PYTHON) layout/gc_column.py $< --png doc/gc_column_layout.png

# tests
# cocotb is pinned because its runner and trigger interfaces moved between major versions.
$(VENV)/bin/pytest $(VENV)/bin/cocotb-config &:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest cocotb==2.1.0

test: all $(VENV)/bin/pytest $(VENV)/bin/cocotb-config
	$(VENV)/bin/pytest -q tests

# main job: the pattern bench at the typical corner
pattern: all
	$(SIGNOFF) sim signoff/gaincell.toml pattern --corner tt

signoff: all
	$(SIGNOFF) run signoff/gaincell.toml

# latch trimmed at -40 C and read at 125 C with the code held, and the reverse, outside CI
DRIFT_DIR = build/drift
drift: all
	$(PYTHON) benches/offset_decks.py --drift $(DRIFT_DIR)
	$(SIGNOFF) sim $(DRIFT_DIR)/drift.toml drift --corner tt,ss_cold,ff_hot --samples 40 -j 2 --out $(DRIFT_DIR)/run

# offset at every trim code, outside CI, for the datasheet's plot
TRANSFER_DIR = build/transfer
transfer: all
	$(PYTHON) benches/offset_decks.py --transfer $(TRANSFER_DIR)
	$(SIGNOFF) sim $(TRANSFER_DIR)/transfer.toml transfer --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 \
		--out $(TRANSFER_DIR)/run

# energy of a read and of a write by block at tt, outside CI
ENERGY_DIR = build/energy
energy: all
	$(SIGNOFF) sim benches/energy.toml energy --corner tt -j 1 --out $(ENERGY_DIR)

# datasheet plots from a whole run and the transfer run
PLOT_RUN = build/signoff/gaincell
plots: $(VENV)/bin/pytest
	$(VENV)/bin/pip install --quiet --no-cache-dir matplotlib
	$(VENV)/bin/python doc/plots.py $(PLOT_RUN) --transfer $(TRANSFER_DIR)/run

# the shortest benches at the crossings of the specified ranges, outside CI
CROSSINGS = ff_hot_low ss_cold_high ff_hot_slow_passives ss_cold_fast_passives
crossings: all
	status=0; for corner in $(CROSSINGS); do for bench in write_hold trim access; do \
		$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner -j 1 || status=1; done; done; exit $$status

clean:
	rm -rf $(RTL_DIR) $(SYNTH_DIR) $(GDS_DIR) $(NETLIST_DIR) $(FLOW_DIR)
