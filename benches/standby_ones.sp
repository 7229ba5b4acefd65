standby: idle gc_core, every word holding ones
* typed out by benches/make_column_benches.py; edit that, not this deck
.include $ROOT/cells/gc_core.spice

* supplies through 0.5 ohm with 100 pF of decoupling
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
cvdd vdd 0 100p
vvddh vddh_source 0 {vddh}
rvddh vddh_source vddh 0.5
cvddh vddh 0 100p

* reference from a 500 ohm source
vvref vref_source 0 pwl(0.000n {vdd-0.0600})
rvref vref_source vref 500

* host pins low through 100 ohm
va3 a3_source 0 0
va2 a2_source 0 0
va1 a1_source 0 0
va0 a0_source 0 0
vre re_source 0 0
vwe we_source 0 0
vsae sae_source 0 0
vd0 d0_source 0 0
vd1 d1_source 0 0
vd2 d2_source 0 0
vd3 d3_source 0 0
vd4 d4_source 0 0
vd5 d5_source 0 0
vd6 d6_source 0 0
vd7 d7_source 0 0
vd8 d8_source 0 0
vd9 d9_source 0 0
vd10 d10_source 0 0
vd11 d11_source 0 0
vd12 d12_source 0 0
vd13 d13_source 0 0
vd14 d14_source 0 0
vd15 d15_source 0 0
ra3 a3_source a3 100
ra2 a2_source a2 100
ra1 a1_source a1 100
ra0 a0_source a0 100
rre re_source re 100
rwe we_source we 100
rsae sae_source sae 100
rd0 d0_source d0 100
rd1 d1_source d1 100
rd2 d2_source d2 100
rd3 d3_source d3 100
rd4 d4_source d4 100
rd5 d5_source d5 100
rd6 d6_source d6 100
rd7 d7_source d7 100
rd8 d8_source d8 100
rd9 d9_source d9 100
rd10 d10_source d10 100
rd11 d11_source d11 100
rd12 d12_source d12 100
rd13 d13_source d13 100
rd14 d14_source d14 100
rd15 d15_source d15 100

* Hold the calibration outputs from kit buffers on a supply of their own, because the
* sequencer's own run counts the power of its output drivers.
vhold vdd_hold 0 {vdd}
xcal_buffer cal 0 vdd_hold 0 sg13g2_buf_4
xshort_buffer short 0 vdd_hold 0 sg13g2_buf_4
xsae_cal_buffer sae_cal 0 vdd_hold 0 sg13g2_buf_1
xprecharge_buffer precharge 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer0 trim0 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer1 trim1 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer2 trim2 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer3 trim3 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer4 trim4 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer5 trim5 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer6 trim6 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer7 trim7 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer8 trim8 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer9 trim9 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer10 trim10 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer11 trim11 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer12 trim12 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer13 trim13 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer14 trim14 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer15 trim15 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer16 trim16 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer17 trim17 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer18 trim18 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer19 trim19 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer20 trim20 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer21 trim21 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer22 trim22 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer23 trim23 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer24 trim24 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer25 trim25 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer26 trim26 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer27 trim27 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer28 trim28 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer29 trim29 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer30 trim30 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer31 trim31 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer32 trim32 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer33 trim33 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer34 trim34 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer35 trim35 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer36 trim36 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer37 trim37 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer38 trim38 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer39 trim39 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer40 trim40 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer41 trim41 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer42 trim42 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer43 trim43 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer44 trim44 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer45 trim45 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer46 trim46 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer47 trim47 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer48 trim48 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer49 trim49 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer50 trim50 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer51 trim51 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer52 trim52 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer53 trim53 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer54 trim54 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer55 trim55 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer56 trim56 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer57 trim57 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer58 trim58 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer59 trim59 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer60 trim60 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer61 trim61 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer62 trim62 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer63 trim63 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer64 trim64 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer65 trim65 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer66 trim66 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer67 trim67 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer68 trim68 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer69 trim69 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer70 trim70 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer71 trim71 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer72 trim72 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer73 trim73 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer74 trim74 vdd_hold vdd_hold 0 sg13g2_buf_1
xtrim_buffer75 trim75 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer76 trim76 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer77 trim77 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer78 trim78 0 vdd_hold 0 sg13g2_buf_1
xtrim_buffer79 trim79 vdd_hold vdd_hold 0 sg13g2_buf_1

* core
xcore vdd vddh 0 a3 a2 a1 a0 re we sae cal short sae_cal precharge d15 d14 d13 d12 d11 d10 d9 d8 d7
+ d6 d5 d4 d3 d2 d1 d0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 trim79 trim78 trim77
+ trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63
+ trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49
+ trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35
+ trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21
+ trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref gc_core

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

* stored data
.ic v(xcore.xcolumn0.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn0.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn1.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn2.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn3.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn4.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn5.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn6.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn7.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn8.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn9.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn10.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn11.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn12.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn13.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn14.xcell15.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell0.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell1.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell2.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell3.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell4.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell5.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell6.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell7.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell8.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell9.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell10.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell11.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell12.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell13.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell14.sn)={vdd-0.1}
.ic v(xcore.xcolumn15.xcell15.sn)={vdd-0.1}

.control
set num_threads=1
option klu noinit
save i(vvdd) i(vvddh) i(vvref)
tran 0.1n 60n 0 1n
let missing = 0
let current_vdd_ones_ua = -i(vvdd)
let average_vdd_ones_ua = -1
meas tran average_vdd_ones_ua avg current_vdd_ones_ua from=40n to=60n
let missing = missing + (average_vdd_ones_ua lt -0.5)
let vdd_ones_ua = average_vdd_ones_ua*1e+06
let current_vddh_ones_ua = -i(vvddh)
let average_vddh_ones_ua = -1
meas tran average_vddh_ones_ua avg current_vddh_ones_ua from=40n to=60n
let missing = missing + (average_vddh_ones_ua lt -0.5)
let vddh_ones_ua = average_vddh_ones_ua*1e+06
let current_vref_ones_ua = abs(i(vvref))
let average_vref_ones_ua = -1
meas tran average_vref_ones_ua avg current_vref_ones_ua from=40n to=60n
let missing = missing + (average_vref_ones_ua lt -0.5)
let vref_ones_ua = average_vref_ones_ua*1e+06
if missing eq 0
  echo "vdd_ones_ua = $&vdd_ones_ua"
  echo "vddh_ones_ua = $&vddh_ones_ua"
  echo "vref_ones_ua = $&vref_ones_ua"
else
  echo "$&missing measures failed, so no figure"
end
.endc
.end
