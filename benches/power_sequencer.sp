power: synthesised sequencer on kit cells, idle after calibration with CLK at 100 MHz
* typed out by benches/make_column_benches.py; edit that, not this deck
.include $ROOT/build/synth/cal_sequencer.spice

* Take VDD straight from its source. Through 0.5 ohm and 100 pF this deck stopped with a time step
* too small at node vdd 94 ns after reset, and the idle average needs no supply filter.
vvdd vdd 0 pwl(0 0 1.0n 0 11.0n {vdd})

* clock through 100 ohm, running throughout, and reset
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9n 10.0n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 42.0n 0 42.1n {vdd})
rrst rst_source rst_n 100

* latch outputs from kit buffers on a supply of their own, alternate columns high
vside vdd_side 0 {vdd}
xq_buffer0 q0 0 vdd_side 0 sg13g2_buf_1
xq_buffer1 q1 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer2 q2 0 vdd_side 0 sg13g2_buf_1
xq_buffer3 q3 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer4 q4 0 vdd_side 0 sg13g2_buf_1
xq_buffer5 q5 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer6 q6 0 vdd_side 0 sg13g2_buf_1
xq_buffer7 q7 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer8 q8 0 vdd_side 0 sg13g2_buf_1
xq_buffer9 q9 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer10 q10 0 vdd_side 0 sg13g2_buf_1
xq_buffer11 q11 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer12 q12 0 vdd_side 0 sg13g2_buf_1
xq_buffer13 q13 vdd_side vdd_side 0 sg13g2_buf_1
xq_buffer14 q14 0 vdd_side 0 sg13g2_buf_1
xq_buffer15 q15 vdd_side vdd_side 0 sg13g2_buf_1

* sequencer
xsequencer vdd 0 clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cal short sae_cal
+ precharge trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68
+ trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54
+ trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40
+ trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26
+ trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 busy cal_sequencer

* calibration outputs into the gate of a decoder input each, on the side supply
xcal_load cal_load cal vdd_side 0 sg13g2_buf_1
xshort_load short_load short vdd_side 0 sg13g2_buf_1
xsae_cal_load sae_cal_load sae_cal vdd_side 0 sg13g2_buf_1
xprecharge_load precharge_load precharge vdd_side 0 sg13g2_buf_1
xbusy_load busy_load busy vdd_side 0 sg13g2_buf_1

.control
set num_threads=1
* Keep reltol at 1e-4, because the synthesised netlist stops with a time step too small at 1e-3,
* 3e-4 and 2e-4.
option klu reltol=1e-4 noinit
set xtrtol=7
save v(vdd) i(vvdd) v(busy)
tran 20p 300.0n 0 0.5n
let half = vecmax(v(vdd))/2
meas tran busy_fall when v(busy)=$&half fall=1 to=200.0n
let busy_fall_ns = busy_fall*1e9
echo "busy_fall_ns = $&busy_fall_ns"
let supply_power = -v(vdd)*i(vvdd)
let missing = 0
let idle_average = -1
meas tran idle_average avg supply_power from=200.0n to=300.0n
let missing = missing + (idle_average lt -0.5)
let sequencer_idle_mw = idle_average*1e3
if missing eq 0
  echo "sequencer_idle_mw = $&sequencer_idle_mw"
else
  echo "$&missing measures failed, so no figure"
end
.endc
.end
