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
SEQUENCER_PORTS = CLK RST_N Q CAL SHORT SAE_CAL TRIM BUSY

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

.PHONY: all rtl synth clean
.DELETE_ON_ERROR:

all: rtl synth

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

# benches
DECKS = benches/pattern.sp benches/calibration.sp

benches: $(DECKS) benches/cal_sequencer_cosim.spice

$(DECKS) &: benches/make_benches.py benches/host.py
	$(PYTHON) benches/make_benches.py

benches/cal_sequencer_cosim.spice: benches/make_cosim_wrapper.py
	$(PYTHON) benches/make_cosim_wrapper.py

# tests
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest

test: all $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# main job: the pattern bench at the typical corner
pattern: all
	$(SIGNOFF) sim signoff/gaincell.toml pattern --corner tt

signoff: all
	$(SIGNOFF) run signoff/gaincell.toml

clean:
	rm -rf $(RTL_DIR) $(SYNTH_DIR)
