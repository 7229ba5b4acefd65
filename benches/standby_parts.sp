standby: the sequencer's netlist and the kit's SRAM bit cell
* typed out by benches/make_column_benches.py; edit that, not this deck
.include $ROOT/build/synth/cal_sequencer.spice
* sram_bit_cell.spice is the kit's SRAM bit cell, which benches/standby.py writes into the run
+ folder
.include sram_bit_cell.spice

* The sequencer held in reset with its clock stopped low: the state next to its idle one that a
* short transient reaches without a calibration. Its outputs carry the decoder inputs that they
* drive in the macro.
vsequencer vdd 0 {vdd}
vclock clk 0 0
vreset rst_n 0 0
xq0 q0 0 vdd 0 sg13g2_buf_1
xq1 q1 0 vdd 0 sg13g2_buf_1
xq2 q2 0 vdd 0 sg13g2_buf_1
xq3 q3 0 vdd 0 sg13g2_buf_1
xq4 q4 0 vdd 0 sg13g2_buf_1
xq5 q5 0 vdd 0 sg13g2_buf_1
xq6 q6 0 vdd 0 sg13g2_buf_1
xq7 q7 0 vdd 0 sg13g2_buf_1
xq8 q8 0 vdd 0 sg13g2_buf_1
xq9 q9 0 vdd 0 sg13g2_buf_1
xq10 q10 0 vdd 0 sg13g2_buf_1
xq11 q11 0 vdd 0 sg13g2_buf_1
xq12 q12 0 vdd 0 sg13g2_buf_1
xq13 q13 0 vdd 0 sg13g2_buf_1
xq14 q14 0 vdd 0 sg13g2_buf_1
xq15 q15 0 vdd 0 sg13g2_buf_1
xsequencer vdd 0 clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cal short sae_cal
+ precharge trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68
+ trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54
+ trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40
+ trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26
+ trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 busy cal_sequencer
xload_cal load_cal cal vdd 0 sg13g2_buf_1
xload_short load_short short vdd 0 sg13g2_buf_1
xload_sae_cal load_sae_cal sae_cal vdd 0 sg13g2_buf_1
xload_precharge load_precharge precharge vdd 0 sg13g2_buf_1
xload_busy load_busy busy vdd 0 sg13g2_buf_1

* the kit's SRAM bit cell, one holding a one and one a zero, bit lines at VDD and word line low,
* on a supply of its own
vsram vdd_sram 0 {vdd}
xsram_one vdd_sram vdd_sram vdd_sram vdd_sram 0 vdd_sram 0 0 vdd_sram 0
+ RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
xsram_zero vdd_sram vdd_sram vdd_sram vdd_sram 0 vdd_sram 0 0 vdd_sram 0
+ RM_IHPSG13_64x64_c2_1P_BITKIT_CELL
.ic v(xsram_one.nt)={vdd} v(xsram_one.nc)=0 v(xsram_zero.nt)=0 v(xsram_zero.nc)={vdd}

.control
set num_threads=1
option klu noinit
save i(vsequencer) i(vsram)
tran 0.1n 60n 0 1n
let missing = 0
let current_sequencer_ua = -i(vsequencer)
let average_sequencer_ua = -1
meas tran average_sequencer_ua avg current_sequencer_ua from=40n to=60n
let missing = missing + (average_sequencer_ua lt -0.5)
let sequencer_ua = average_sequencer_ua*1e+06
let current_sram_cell_na = -i(vsram)/2
let average_sram_cell_na = -1
meas tran average_sram_cell_na avg current_sram_cell_na from=40n to=60n
let missing = missing + (average_sram_cell_na lt -0.5)
let sram_cell_na = average_sram_cell_na*1e+09
if missing eq 0
  echo "sequencer_ua = $&sequencer_ua"
  echo "sram_cell_na = $&sram_cell_na"
else
  echo "$&missing measures failed, so no figure"
end
.endc
.end
