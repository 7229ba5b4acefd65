calibration from power-up: every read bit line at VSS as reset is released, a known offset on each latch, codes at each column's own trim inputs
* typed out by benches/make_benches.py from benches/host.py; edit those, not this deck
.include $ROOT/cells/gc_macro.spice
.include $ROOT/benches/cal_sequencer_cosim.spice

* supplies already up, as after slow ramps of VDDH then VDD, through 0.5 ohm with 100 pF of decoupling
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
cvdd vdd 0 100p
vvddh vddh_source 0 {vddh}
rvddh vddh_source vddh 0.5
cvddh vddh 0 100p

* reference from a 500 ohm source
vvref vref_source 0 pwl(0.000n {vdd-0.0600})
rvref vref_source vref 500

* sequencer clock and reset
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9n 10.0n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 2.0n 0 2.1n {vdd})
rrst rst_source rst_n 100

* host pins through 100 ohm
vre re_source 0 pwl(0.000n 0)
rre re_source re 100
vwe we_source 0 pwl(0.000n 0)
rwe we_source we 100
vsae sae_source 0 pwl(0.000n 0)
rsae sae_source sae 100
va0 a0_source 0 pwl(0.000n 0)
ra0 a0_source a0 100
va1 a1_source 0 pwl(0.000n 0)
ra1 a1_source a1 100
va2 a2_source 0 pwl(0.000n 0)
ra2 a2_source a2 100
va3 a3_source 0 pwl(0.000n 0)
ra3 a3_source a3 100
vd0 d0_source 0 pwl(0.000n 0)
rd0 d0_source d0 100
vd1 d1_source 0 pwl(0.000n 0)
rd1 d1_source d1 100
vd2 d2_source 0 pwl(0.000n 0)
rd2 d2_source d2 100
vd3 d3_source 0 pwl(0.000n 0)
rd3 d3_source d3 100
vd4 d4_source 0 pwl(0.000n 0)
rd4 d4_source d4 100
vd5 d5_source 0 pwl(0.000n 0)
rd5 d5_source d5 100
vd6 d6_source 0 pwl(0.000n 0)
rd6 d6_source d6 100
vd7 d7_source 0 pwl(0.000n 0)
rd7 d7_source d7 100
vd8 d8_source 0 pwl(0.000n 0)
rd8 d8_source d8 100
vd9 d9_source 0 pwl(0.000n 0)
rd9 d9_source d9 100
vd10 d10_source 0 pwl(0.000n 0)
rd10 d10_source d10 100
vd11 d11_source 0 pwl(0.000n 0)
rd11 d11_source d11 100
vd12 d12_source 0 pwl(0.000n 0)
rd12 d12_source d12 100
vd13 d13_source 0 pwl(0.000n 0)
rd13 d13_source d13 100
vd14 d14_source 0 pwl(0.000n 0)
rd14 d14_source d14 100
vd15 d15_source 0 pwl(0.000n 0)
rd15 d15_source d15 100

* macro
xdut clk rst_n busy a3 a2 a1 a0 re we sae d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vref vdd vddh 0 gc_macro

* outputs into one gate each, on a supply of their own
vload vdd_load 0 {vdd}
xload0 load0 q0 vdd_load 0 sg13g2_buf_1
xload1 load1 q1 vdd_load 0 sg13g2_buf_1
xload2 load2 q2 vdd_load 0 sg13g2_buf_1
xload3 load3 q3 vdd_load 0 sg13g2_buf_1
xload4 load4 q4 vdd_load 0 sg13g2_buf_1
xload5 load5 q5 vdd_load 0 sg13g2_buf_1
xload6 load6 q6 vdd_load 0 sg13g2_buf_1
xload7 load7 q7 vdd_load 0 sg13g2_buf_1
xload8 load8 q8 vdd_load 0 sg13g2_buf_1
xload9 load9 q9 vdd_load 0 sg13g2_buf_1
xload10 load10 q10 vdd_load 0 sg13g2_buf_1
xload11 load11 q11 vdd_load 0 sg13g2_buf_1
xload12 load12 q12 vdd_load 0 sg13g2_buf_1
xload13 load13 q13 vdd_load 0 sg13g2_buf_1
xload14 load14 q14 vdd_load 0 sg13g2_buf_1
xload15 load15 q15 vdd_load 0 sg13g2_buf_1
xloadbusy loadbusy busy vdd_load 0 sg13g2_buf_1

* Tie every node to ground through 1 Tohm and start from gmin stepping, or the operating point with
* the supplies up finds no solution at ss_cold with the storage nodes floating.
.option rshunt=1e12
.option noopiter

* read bit lines at VSS as reset is released
.ic v(xdut.xcore.xcolumn0.rbl)=0
.ic v(xdut.xcore.xcolumn1.rbl)=0
.ic v(xdut.xcore.xcolumn2.rbl)=0
.ic v(xdut.xcore.xcolumn3.rbl)=0
.ic v(xdut.xcore.xcolumn4.rbl)=0
.ic v(xdut.xcore.xcolumn5.rbl)=0
.ic v(xdut.xcore.xcolumn6.rbl)=0
.ic v(xdut.xcore.xcolumn7.rbl)=0
.ic v(xdut.xcore.xcolumn8.rbl)=0
.ic v(xdut.xcore.xcolumn9.rbl)=0
.ic v(xdut.xcore.xcolumn10.rbl)=0
.ic v(xdut.xcore.xcolumn11.rbl)=0
.ic v(xdut.xcore.xcolumn12.rbl)=0
.ic v(xdut.xcore.xcolumn13.rbl)=0
.ic v(xdut.xcore.xcolumn14.rbl)=0
.ic v(xdut.xcore.xcolumn15.rbl)=0

.control
set num_threads=1
* KLU runs the macro about five times faster than Sparse. Default reltol and trtol
* halve the time again, with reads judged against 12 mV or more of margin.
option klu reltol=1e-3
set xtrtol=7
save v(vdd) v(busy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.short) v(vref) v(xdut.xcore.xcolumn0.rbl) v(xdut.xcore.xcolumn0.xlatch.inn_local) v(xdut.xcore.xcolumn1.rbl) v(xdut.xcore.xcolumn1.xlatch.inn_local) v(xdut.xcore.xcolumn2.rbl) v(xdut.xcore.xcolumn2.xlatch.inn_local) v(xdut.xcore.xcolumn3.rbl) v(xdut.xcore.xcolumn3.xlatch.inn_local) v(xdut.xcore.xcolumn4.rbl) v(xdut.xcore.xcolumn4.xlatch.inn_local) v(xdut.xcore.xcolumn5.rbl) v(xdut.xcore.xcolumn5.xlatch.inn_local) v(xdut.xcore.xcolumn6.rbl) v(xdut.xcore.xcolumn6.xlatch.inn_local) v(xdut.xcore.xcolumn7.rbl) v(xdut.xcore.xcolumn7.xlatch.inn_local) v(xdut.xcore.xcolumn8.rbl) v(xdut.xcore.xcolumn8.xlatch.inn_local) v(xdut.xcore.xcolumn9.rbl) v(xdut.xcore.xcolumn9.xlatch.inn_local) v(xdut.xcore.xcolumn10.rbl) v(xdut.xcore.xcolumn10.xlatch.inn_local) v(xdut.xcore.xcolumn11.rbl) v(xdut.xcore.xcolumn11.xlatch.inn_local) v(xdut.xcore.xcolumn12.rbl) v(xdut.xcore.xcolumn12.xlatch.inn_local) v(xdut.xcore.xcolumn13.rbl) v(xdut.xcore.xcolumn13.xlatch.inn_local) v(xdut.xcore.xcolumn14.rbl) v(xdut.xcore.xcolumn14.xlatch.inn_local) v(xdut.xcore.xcolumn15.rbl) v(xdut.xcore.xcolumn15.xlatch.inn_local)
* known offset on each latch
alter @n.xdut.xcore.xcolumn0.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0225
alter @n.xdut.xcore.xcolumn1.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0195
alter @n.xdut.xcore.xcolumn2.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0165
alter @n.xdut.xcore.xcolumn3.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0135
alter @n.xdut.xcore.xcolumn4.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0105
alter @n.xdut.xcore.xcolumn5.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0075
alter @n.xdut.xcore.xcolumn6.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0045
alter @n.xdut.xcore.xcolumn7.xlatch.xinp.nsg13_lv_nmos[delvto] = -0.0015
alter @n.xdut.xcore.xcolumn8.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0015
alter @n.xdut.xcore.xcolumn9.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0045
alter @n.xdut.xcore.xcolumn10.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0075
alter @n.xdut.xcore.xcolumn11.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0105
alter @n.xdut.xcore.xcolumn12.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0135
alter @n.xdut.xcore.xcolumn13.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0165
alter @n.xdut.xcore.xcolumn14.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0195
alter @n.xdut.xcore.xcolumn15.xlatch.xinp.nsg13_lv_nmos[delvto] = 0.0225
save v(xdut.xcore.xcolumn0.xlatch.trim_gate0) v(xdut.xcore.xcolumn0.xlatch.trim_gate1) v(xdut.xcore.xcolumn0.xlatch.trim_gate2) v(xdut.xcore.xcolumn0.xlatch.trim_gate3) v(xdut.xcore.xcolumn0.xlatch.trim_gate4) v(xdut.xcore.xcolumn1.xlatch.trim_gate0) v(xdut.xcore.xcolumn1.xlatch.trim_gate1) v(xdut.xcore.xcolumn1.xlatch.trim_gate2) v(xdut.xcore.xcolumn1.xlatch.trim_gate3) v(xdut.xcore.xcolumn1.xlatch.trim_gate4) v(xdut.xcore.xcolumn2.xlatch.trim_gate0) v(xdut.xcore.xcolumn2.xlatch.trim_gate1) v(xdut.xcore.xcolumn2.xlatch.trim_gate2) v(xdut.xcore.xcolumn2.xlatch.trim_gate3) v(xdut.xcore.xcolumn2.xlatch.trim_gate4) v(xdut.xcore.xcolumn3.xlatch.trim_gate0) v(xdut.xcore.xcolumn3.xlatch.trim_gate1) v(xdut.xcore.xcolumn3.xlatch.trim_gate2) v(xdut.xcore.xcolumn3.xlatch.trim_gate3) v(xdut.xcore.xcolumn3.xlatch.trim_gate4) v(xdut.xcore.xcolumn4.xlatch.trim_gate0) v(xdut.xcore.xcolumn4.xlatch.trim_gate1) v(xdut.xcore.xcolumn4.xlatch.trim_gate2) v(xdut.xcore.xcolumn4.xlatch.trim_gate3) v(xdut.xcore.xcolumn4.xlatch.trim_gate4) v(xdut.xcore.xcolumn5.xlatch.trim_gate0) v(xdut.xcore.xcolumn5.xlatch.trim_gate1) v(xdut.xcore.xcolumn5.xlatch.trim_gate2) v(xdut.xcore.xcolumn5.xlatch.trim_gate3) v(xdut.xcore.xcolumn5.xlatch.trim_gate4) v(xdut.xcore.xcolumn6.xlatch.trim_gate0) v(xdut.xcore.xcolumn6.xlatch.trim_gate1) v(xdut.xcore.xcolumn6.xlatch.trim_gate2) v(xdut.xcore.xcolumn6.xlatch.trim_gate3) v(xdut.xcore.xcolumn6.xlatch.trim_gate4) v(xdut.xcore.xcolumn7.xlatch.trim_gate0) v(xdut.xcore.xcolumn7.xlatch.trim_gate1) v(xdut.xcore.xcolumn7.xlatch.trim_gate2) v(xdut.xcore.xcolumn7.xlatch.trim_gate3) v(xdut.xcore.xcolumn7.xlatch.trim_gate4) v(xdut.xcore.xcolumn8.xlatch.trim_gate0) v(xdut.xcore.xcolumn8.xlatch.trim_gate1) v(xdut.xcore.xcolumn8.xlatch.trim_gate2) v(xdut.xcore.xcolumn8.xlatch.trim_gate3) v(xdut.xcore.xcolumn8.xlatch.trim_gate4) v(xdut.xcore.xcolumn9.xlatch.trim_gate0) v(xdut.xcore.xcolumn9.xlatch.trim_gate1) v(xdut.xcore.xcolumn9.xlatch.trim_gate2) v(xdut.xcore.xcolumn9.xlatch.trim_gate3) v(xdut.xcore.xcolumn9.xlatch.trim_gate4) v(xdut.xcore.xcolumn10.xlatch.trim_gate0) v(xdut.xcore.xcolumn10.xlatch.trim_gate1) v(xdut.xcore.xcolumn10.xlatch.trim_gate2) v(xdut.xcore.xcolumn10.xlatch.trim_gate3) v(xdut.xcore.xcolumn10.xlatch.trim_gate4) v(xdut.xcore.xcolumn11.xlatch.trim_gate0) v(xdut.xcore.xcolumn11.xlatch.trim_gate1) v(xdut.xcore.xcolumn11.xlatch.trim_gate2) v(xdut.xcore.xcolumn11.xlatch.trim_gate3) v(xdut.xcore.xcolumn11.xlatch.trim_gate4) v(xdut.xcore.xcolumn12.xlatch.trim_gate0) v(xdut.xcore.xcolumn12.xlatch.trim_gate1) v(xdut.xcore.xcolumn12.xlatch.trim_gate2) v(xdut.xcore.xcolumn12.xlatch.trim_gate3) v(xdut.xcore.xcolumn12.xlatch.trim_gate4) v(xdut.xcore.xcolumn13.xlatch.trim_gate0) v(xdut.xcore.xcolumn13.xlatch.trim_gate1) v(xdut.xcore.xcolumn13.xlatch.trim_gate2) v(xdut.xcore.xcolumn13.xlatch.trim_gate3) v(xdut.xcore.xcolumn13.xlatch.trim_gate4) v(xdut.xcore.xcolumn14.xlatch.trim_gate0) v(xdut.xcore.xcolumn14.xlatch.trim_gate1) v(xdut.xcore.xcolumn14.xlatch.trim_gate2) v(xdut.xcore.xcolumn14.xlatch.trim_gate3) v(xdut.xcore.xcolumn14.xlatch.trim_gate4) v(xdut.xcore.xcolumn15.xlatch.trim_gate0) v(xdut.xcore.xcolumn15.xlatch.trim_gate1) v(xdut.xcore.xcolumn15.xlatch.trim_gate2) v(xdut.xcore.xcolumn15.xlatch.trim_gate3) v(xdut.xcore.xcolumn15.xlatch.trim_gate4)
tran 20p 170.0n 0 0.5n
let half = vecmax(v(vdd))/2
let trim_code_0 = 1*(v(xdut.xcore.xcolumn0.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn0.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn0.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn0.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn0.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_0 = $&trim_code_0"
let trim_code_1 = 1*(v(xdut.xcore.xcolumn1.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn1.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn1.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn1.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn1.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_1 = $&trim_code_1"
let trim_code_2 = 1*(v(xdut.xcore.xcolumn2.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn2.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn2.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn2.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn2.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_2 = $&trim_code_2"
let trim_code_3 = 1*(v(xdut.xcore.xcolumn3.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn3.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn3.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn3.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn3.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_3 = $&trim_code_3"
let trim_code_4 = 1*(v(xdut.xcore.xcolumn4.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn4.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn4.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn4.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn4.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_4 = $&trim_code_4"
let trim_code_5 = 1*(v(xdut.xcore.xcolumn5.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn5.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn5.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn5.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn5.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_5 = $&trim_code_5"
let trim_code_6 = 1*(v(xdut.xcore.xcolumn6.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn6.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn6.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn6.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn6.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_6 = $&trim_code_6"
let trim_code_7 = 1*(v(xdut.xcore.xcolumn7.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn7.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn7.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn7.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn7.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_7 = $&trim_code_7"
let trim_code_8 = 1*(v(xdut.xcore.xcolumn8.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn8.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn8.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn8.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn8.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_8 = $&trim_code_8"
let trim_code_9 = 1*(v(xdut.xcore.xcolumn9.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn9.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn9.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn9.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn9.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_9 = $&trim_code_9"
let trim_code_10 = 1*(v(xdut.xcore.xcolumn10.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn10.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn10.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn10.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn10.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_10 = $&trim_code_10"
let trim_code_11 = 1*(v(xdut.xcore.xcolumn11.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn11.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn11.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn11.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn11.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_11 = $&trim_code_11"
let trim_code_12 = 1*(v(xdut.xcore.xcolumn12.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn12.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn12.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn12.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn12.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_12 = $&trim_code_12"
let trim_code_13 = 1*(v(xdut.xcore.xcolumn13.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn13.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn13.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn13.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn13.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_13 = $&trim_code_13"
let trim_code_14 = 1*(v(xdut.xcore.xcolumn14.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn14.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn14.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn14.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn14.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_14 = $&trim_code_14"
let trim_code_15 = 1*(v(xdut.xcore.xcolumn15.xlatch.trim_gate0)[length(time)-1] gt half) + 2*(v(xdut.xcore.xcolumn15.xlatch.trim_gate1)[length(time)-1] gt half) + 4*(v(xdut.xcore.xcolumn15.xlatch.trim_gate2)[length(time)-1] gt half) + 8*(v(xdut.xcore.xcolumn15.xlatch.trim_gate3)[length(time)-1] gt half) + 16*(v(xdut.xcore.xcolumn15.xlatch.trim_gate4)[length(time)-1] gt half)
echo "trim_code_15 = $&trim_code_15"
meas tran busy_fall when v(busy)=$&half fall=1
let busy_fall_ns = busy_fall*1e9
echo "busy_fall_ns = $&busy_fall_ns"
let missing = 0
let high_supply = vecmax(v(vdd))*0.9
meas tran first_open when v(xdut.short)=$&high_supply fall=1
let before_open = first_open - 100p
meas tran pin find v(vref) at=$&before_open
let bitline_error = 0
let reference_error = 0
meas tran bitline0 find v(xdut.xcore.xcolumn0.rbl) at=$&before_open
meas tran reference0 find v(xdut.xcore.xcolumn0.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline0 - pin))
let reference_error = max(reference_error, abs(reference0 - pin))
meas tran bitline1 find v(xdut.xcore.xcolumn1.rbl) at=$&before_open
meas tran reference1 find v(xdut.xcore.xcolumn1.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline1 - pin))
let reference_error = max(reference_error, abs(reference1 - pin))
meas tran bitline2 find v(xdut.xcore.xcolumn2.rbl) at=$&before_open
meas tran reference2 find v(xdut.xcore.xcolumn2.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline2 - pin))
let reference_error = max(reference_error, abs(reference2 - pin))
meas tran bitline3 find v(xdut.xcore.xcolumn3.rbl) at=$&before_open
meas tran reference3 find v(xdut.xcore.xcolumn3.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline3 - pin))
let reference_error = max(reference_error, abs(reference3 - pin))
meas tran bitline4 find v(xdut.xcore.xcolumn4.rbl) at=$&before_open
meas tran reference4 find v(xdut.xcore.xcolumn4.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline4 - pin))
let reference_error = max(reference_error, abs(reference4 - pin))
meas tran bitline5 find v(xdut.xcore.xcolumn5.rbl) at=$&before_open
meas tran reference5 find v(xdut.xcore.xcolumn5.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline5 - pin))
let reference_error = max(reference_error, abs(reference5 - pin))
meas tran bitline6 find v(xdut.xcore.xcolumn6.rbl) at=$&before_open
meas tran reference6 find v(xdut.xcore.xcolumn6.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline6 - pin))
let reference_error = max(reference_error, abs(reference6 - pin))
meas tran bitline7 find v(xdut.xcore.xcolumn7.rbl) at=$&before_open
meas tran reference7 find v(xdut.xcore.xcolumn7.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline7 - pin))
let reference_error = max(reference_error, abs(reference7 - pin))
meas tran bitline8 find v(xdut.xcore.xcolumn8.rbl) at=$&before_open
meas tran reference8 find v(xdut.xcore.xcolumn8.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline8 - pin))
let reference_error = max(reference_error, abs(reference8 - pin))
meas tran bitline9 find v(xdut.xcore.xcolumn9.rbl) at=$&before_open
meas tran reference9 find v(xdut.xcore.xcolumn9.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline9 - pin))
let reference_error = max(reference_error, abs(reference9 - pin))
meas tran bitline10 find v(xdut.xcore.xcolumn10.rbl) at=$&before_open
meas tran reference10 find v(xdut.xcore.xcolumn10.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline10 - pin))
let reference_error = max(reference_error, abs(reference10 - pin))
meas tran bitline11 find v(xdut.xcore.xcolumn11.rbl) at=$&before_open
meas tran reference11 find v(xdut.xcore.xcolumn11.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline11 - pin))
let reference_error = max(reference_error, abs(reference11 - pin))
meas tran bitline12 find v(xdut.xcore.xcolumn12.rbl) at=$&before_open
meas tran reference12 find v(xdut.xcore.xcolumn12.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline12 - pin))
let reference_error = max(reference_error, abs(reference12 - pin))
meas tran bitline13 find v(xdut.xcore.xcolumn13.rbl) at=$&before_open
meas tran reference13 find v(xdut.xcore.xcolumn13.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline13 - pin))
let reference_error = max(reference_error, abs(reference13 - pin))
meas tran bitline14 find v(xdut.xcore.xcolumn14.rbl) at=$&before_open
meas tran reference14 find v(xdut.xcore.xcolumn14.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline14 - pin))
let reference_error = max(reference_error, abs(reference14 - pin))
meas tran bitline15 find v(xdut.xcore.xcolumn15.rbl) at=$&before_open
meas tran reference15 find v(xdut.xcore.xcolumn15.xlatch.inn_local) at=$&before_open
let bitline_error = max(bitline_error, abs(bitline15 - pin))
let reference_error = max(reference_error, abs(reference15 - pin))
let first_open_ns = first_open*1e9
let bitline_error_mv = bitline_error*1e3
let reference_error_mv = reference_error*1e3
echo "first_open_ns = $&first_open_ns"
echo "bitline_error_mv = $&bitline_error_mv"
echo "reference_error_mv = $&reference_error_mv"
.endc
.end
