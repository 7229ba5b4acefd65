power: gc_core at 100 MHz, alternating reads and writes of a checkerboard by word
* typed out by benches/make_column_benches.py from benches/host.py; edit those, not this deck
.include $ROOT/build/extracted/gc_column.spice
.include $ROOT/cells/gc_decoder.spice
.include $ROOT/cells/wwl_shifter.spice
.include $ROOT/cells/gc_core.spice

* supplies ramp up together through a 0.5 ohm source with 100 pF of decoupling
vvdd vdd_source 0 pwl(0 0 1.0n 0 11.0n {vdd})
rvdd vdd_source vdd 0.5
cvdd vdd 0 100p
vvddh vddh_source 0 pwl(0 0 1.0n 0 11.0n {vddh})
rvddh vddh_source vddh 0.5
cvddh vddh 0 100p

* reference from a 500 ohm source
vvref vref_source 0 pwl(0.000n {vdd-0.0600})
rvref vref_source vref 500

* host pins through 100 ohm
vre re_source 0 pwl(0.000n 0 40.000n 0 40.100n {vdd} 45.000n {vdd} 45.100n 0 60.000n 0 60.100n {vdd}
+ 65.000n {vdd} 65.100n 0 80.000n 0 80.100n {vdd} 85.000n {vdd} 85.100n 0 100.000n 0 100.100n {vdd}
+ 105.000n {vdd} 105.100n 0 120.000n 0 120.100n {vdd} 125.000n {vdd} 125.100n 0 140.000n 0 140.100n
+ {vdd} 145.000n {vdd} 145.100n 0 160.000n 0 160.100n {vdd} 165.000n {vdd} 165.100n 0 180.000n 0
+ 180.100n {vdd} 185.000n {vdd} 185.100n 0 200.000n 0 200.100n {vdd} 205.000n {vdd} 205.100n 0
+ 220.000n 0 220.100n {vdd} 225.000n {vdd} 225.100n 0)
rre re_source re 100
vwe we_source 0 pwl(0.000n 0 30.000n 0 30.100n {vdd} 35.000n {vdd} 35.100n 0 50.000n 0 50.100n {vdd}
+ 55.000n {vdd} 55.100n 0 70.000n 0 70.100n {vdd} 75.000n {vdd} 75.100n 0 90.000n 0 90.100n {vdd}
+ 95.000n {vdd} 95.100n 0 110.000n 0 110.100n {vdd} 115.000n {vdd} 115.100n 0 130.000n 0 130.100n
+ {vdd} 135.000n {vdd} 135.100n 0 150.000n 0 150.100n {vdd} 155.000n {vdd} 155.100n 0 170.000n 0
+ 170.100n {vdd} 175.000n {vdd} 175.100n 0 190.000n 0 190.100n {vdd} 195.000n {vdd} 195.100n 0
+ 210.000n 0 210.100n {vdd} 215.000n {vdd} 215.100n 0)
rwe we_source we 100
vsae sae_source 0 pwl(0.000n 0 41.200n 0 41.300n {vdd} 45.000n {vdd} 45.100n 0 61.200n 0 61.300n
+ {vdd} 65.000n {vdd} 65.100n 0 81.200n 0 81.300n {vdd} 85.000n {vdd} 85.100n 0 101.200n 0 101.300n
+ {vdd} 105.000n {vdd} 105.100n 0 121.200n 0 121.300n {vdd} 125.000n {vdd} 125.100n 0 141.200n 0
+ 141.300n {vdd} 145.000n {vdd} 145.100n 0 161.200n 0 161.300n {vdd} 165.000n {vdd} 165.100n 0
+ 181.200n 0 181.300n {vdd} 185.000n {vdd} 185.100n 0 201.200n 0 201.300n {vdd} 205.000n {vdd}
+ 205.100n 0 221.200n 0 221.300n {vdd} 225.000n {vdd} 225.100n 0)
rsae sae_source sae 100
va0 a0_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0 169.600n
+ {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
ra0 a0_source a0 100
va1 a1_source 0 pwl(0.000n 0 69.500n 0 69.600n {vdd} 109.500n {vdd} 109.600n 0 149.500n 0 149.600n
+ {vdd} 189.500n {vdd} 189.600n 0)
ra1 a1_source a1 100
va2 a2_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 129.500n {vdd} 129.600n 0 149.500n 0 149.600n {vdd} 169.500n {vdd} 169.600n 0 209.500n 0 209.600n
+ {vdd})
ra2 a2_source a2 100
va3 a3_source 0 pwl(0.000n 0 69.500n 0 69.600n {vdd} 109.500n {vdd} 109.600n 0 129.500n 0 129.600n
+ {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd})
ra3 a3_source a3 100
vd0 d0_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0 169.600n
+ {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd0 d0_source d0 100
vd1 d1_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n {vdd}
+ 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0 149.600n
+ {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd1 d1_source d1 100
vd2 d2_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0 169.600n
+ {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd2 d2_source d2 100
vd3 d3_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n {vdd}
+ 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0 149.600n
+ {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd3 d3_source d3 100
vd4 d4_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0 169.600n
+ {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd4 d4_source d4 100
vd5 d5_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n {vdd}
+ 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0 149.600n
+ {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd5 d5_source d5 100
vd6 d6_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0 169.600n
+ {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd6 d6_source d6 100
vd7 d7_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n {vdd}
+ 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0 149.600n
+ {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd7 d7_source d7 100
vd8 d8_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n {vdd}
+ 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0 169.600n
+ {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd8 d8_source d8 100
vd9 d9_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n {vdd}
+ 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0 149.600n
+ {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd9 d9_source d9 100
vd10 d10_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n
+ {vdd} 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0
+ 169.600n {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd10 d10_source d10 100
vd11 d11_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n
+ {vdd} 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0
+ 149.600n {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd11 d11_source d11 100
vd12 d12_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n
+ {vdd} 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0
+ 169.600n {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd12 d12_source d12 100
vd13 d13_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n
+ {vdd} 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0
+ 149.600n {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
rd13 d13_source d13 100
vd14 d14_source 0 pwl(0.000n 0 49.500n 0 49.600n {vdd} 69.500n {vdd} 69.600n 0 89.500n 0 89.600n
+ {vdd} 109.500n {vdd} 109.600n 0 129.500n 0 129.600n {vdd} 149.500n {vdd} 149.600n 0 169.500n 0
+ 169.600n {vdd} 189.500n {vdd} 189.600n 0 209.500n 0 209.600n {vdd})
rd14 d14_source d14 100
vd15 d15_source 0 pwl(0.000n 0 29.500n 0 29.600n {vdd} 49.500n {vdd} 49.600n 0 69.500n 0 69.600n
+ {vdd} 89.500n {vdd} 89.600n 0 109.500n 0 109.600n {vdd} 129.500n {vdd} 129.600n 0 149.500n 0
+ 149.600n {vdd} 169.500n {vdd} 169.600n 0 189.500n 0 189.600n {vdd} 209.500n {vdd} 209.600n 0)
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

.control
set num_threads=1
option klu reltol=1e-3 noinit
set xtrtol=7
save v(vdd) v(vddh) i(vvdd) i(vvddh) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 230.0n 0 0.5n
let half = vecmax(v(vdd))/2
let supply_power = -v(vdd)*i(vvdd) - v(vddh)*i(vvddh)
let missing = 0
let power_average = -1
meas tran power_average avg supply_power from=29.0n to=229.0n
let missing = missing + (power_average lt -0.5)
let core_power_mw = power_average*1e3
let right = 0
let sample0 = -1
meas tran sample0 find v(q0) at=49.000n
let missing = missing + (sample0 lt -0.5)
let right = right + (sample0 lt half)
let sample1 = -1
meas tran sample1 find v(q1) at=49.000n
let missing = missing + (sample1 lt -0.5)
let right = right + (sample1 gt half)
let sample2 = -1
meas tran sample2 find v(q2) at=49.000n
let missing = missing + (sample2 lt -0.5)
let right = right + (sample2 lt half)
let sample3 = -1
meas tran sample3 find v(q3) at=49.000n
let missing = missing + (sample3 lt -0.5)
let right = right + (sample3 gt half)
let sample4 = -1
meas tran sample4 find v(q4) at=49.000n
let missing = missing + (sample4 lt -0.5)
let right = right + (sample4 lt half)
let sample5 = -1
meas tran sample5 find v(q5) at=49.000n
let missing = missing + (sample5 lt -0.5)
let right = right + (sample5 gt half)
let sample6 = -1
meas tran sample6 find v(q6) at=49.000n
let missing = missing + (sample6 lt -0.5)
let right = right + (sample6 lt half)
let sample7 = -1
meas tran sample7 find v(q7) at=49.000n
let missing = missing + (sample7 lt -0.5)
let right = right + (sample7 gt half)
let sample8 = -1
meas tran sample8 find v(q8) at=49.000n
let missing = missing + (sample8 lt -0.5)
let right = right + (sample8 lt half)
let sample9 = -1
meas tran sample9 find v(q9) at=49.000n
let missing = missing + (sample9 lt -0.5)
let right = right + (sample9 gt half)
let sample10 = -1
meas tran sample10 find v(q10) at=49.000n
let missing = missing + (sample10 lt -0.5)
let right = right + (sample10 lt half)
let sample11 = -1
meas tran sample11 find v(q11) at=49.000n
let missing = missing + (sample11 lt -0.5)
let right = right + (sample11 gt half)
let sample12 = -1
meas tran sample12 find v(q12) at=49.000n
let missing = missing + (sample12 lt -0.5)
let right = right + (sample12 lt half)
let sample13 = -1
meas tran sample13 find v(q13) at=49.000n
let missing = missing + (sample13 lt -0.5)
let right = right + (sample13 gt half)
let sample14 = -1
meas tran sample14 find v(q14) at=49.000n
let missing = missing + (sample14 lt -0.5)
let right = right + (sample14 lt half)
let sample15 = -1
meas tran sample15 find v(q15) at=49.000n
let missing = missing + (sample15 lt -0.5)
let right = right + (sample15 gt half)
let sample16 = -1
meas tran sample16 find v(q0) at=69.000n
let missing = missing + (sample16 lt -0.5)
let right = right + (sample16 gt half)
let sample17 = -1
meas tran sample17 find v(q1) at=69.000n
let missing = missing + (sample17 lt -0.5)
let right = right + (sample17 lt half)
let sample18 = -1
meas tran sample18 find v(q2) at=69.000n
let missing = missing + (sample18 lt -0.5)
let right = right + (sample18 gt half)
let sample19 = -1
meas tran sample19 find v(q3) at=69.000n
let missing = missing + (sample19 lt -0.5)
let right = right + (sample19 lt half)
let sample20 = -1
meas tran sample20 find v(q4) at=69.000n
let missing = missing + (sample20 lt -0.5)
let right = right + (sample20 gt half)
let sample21 = -1
meas tran sample21 find v(q5) at=69.000n
let missing = missing + (sample21 lt -0.5)
let right = right + (sample21 lt half)
let sample22 = -1
meas tran sample22 find v(q6) at=69.000n
let missing = missing + (sample22 lt -0.5)
let right = right + (sample22 gt half)
let sample23 = -1
meas tran sample23 find v(q7) at=69.000n
let missing = missing + (sample23 lt -0.5)
let right = right + (sample23 lt half)
let sample24 = -1
meas tran sample24 find v(q8) at=69.000n
let missing = missing + (sample24 lt -0.5)
let right = right + (sample24 gt half)
let sample25 = -1
meas tran sample25 find v(q9) at=69.000n
let missing = missing + (sample25 lt -0.5)
let right = right + (sample25 lt half)
let sample26 = -1
meas tran sample26 find v(q10) at=69.000n
let missing = missing + (sample26 lt -0.5)
let right = right + (sample26 gt half)
let sample27 = -1
meas tran sample27 find v(q11) at=69.000n
let missing = missing + (sample27 lt -0.5)
let right = right + (sample27 lt half)
let sample28 = -1
meas tran sample28 find v(q12) at=69.000n
let missing = missing + (sample28 lt -0.5)
let right = right + (sample28 gt half)
let sample29 = -1
meas tran sample29 find v(q13) at=69.000n
let missing = missing + (sample29 lt -0.5)
let right = right + (sample29 lt half)
let sample30 = -1
meas tran sample30 find v(q14) at=69.000n
let missing = missing + (sample30 lt -0.5)
let right = right + (sample30 gt half)
let sample31 = -1
meas tran sample31 find v(q15) at=69.000n
let missing = missing + (sample31 lt -0.5)
let right = right + (sample31 lt half)
let sample32 = -1
meas tran sample32 find v(q0) at=89.000n
let missing = missing + (sample32 lt -0.5)
let right = right + (sample32 lt half)
let sample33 = -1
meas tran sample33 find v(q1) at=89.000n
let missing = missing + (sample33 lt -0.5)
let right = right + (sample33 gt half)
let sample34 = -1
meas tran sample34 find v(q2) at=89.000n
let missing = missing + (sample34 lt -0.5)
let right = right + (sample34 lt half)
let sample35 = -1
meas tran sample35 find v(q3) at=89.000n
let missing = missing + (sample35 lt -0.5)
let right = right + (sample35 gt half)
let sample36 = -1
meas tran sample36 find v(q4) at=89.000n
let missing = missing + (sample36 lt -0.5)
let right = right + (sample36 lt half)
let sample37 = -1
meas tran sample37 find v(q5) at=89.000n
let missing = missing + (sample37 lt -0.5)
let right = right + (sample37 gt half)
let sample38 = -1
meas tran sample38 find v(q6) at=89.000n
let missing = missing + (sample38 lt -0.5)
let right = right + (sample38 lt half)
let sample39 = -1
meas tran sample39 find v(q7) at=89.000n
let missing = missing + (sample39 lt -0.5)
let right = right + (sample39 gt half)
let sample40 = -1
meas tran sample40 find v(q8) at=89.000n
let missing = missing + (sample40 lt -0.5)
let right = right + (sample40 lt half)
let sample41 = -1
meas tran sample41 find v(q9) at=89.000n
let missing = missing + (sample41 lt -0.5)
let right = right + (sample41 gt half)
let sample42 = -1
meas tran sample42 find v(q10) at=89.000n
let missing = missing + (sample42 lt -0.5)
let right = right + (sample42 lt half)
let sample43 = -1
meas tran sample43 find v(q11) at=89.000n
let missing = missing + (sample43 lt -0.5)
let right = right + (sample43 gt half)
let sample44 = -1
meas tran sample44 find v(q12) at=89.000n
let missing = missing + (sample44 lt -0.5)
let right = right + (sample44 lt half)
let sample45 = -1
meas tran sample45 find v(q13) at=89.000n
let missing = missing + (sample45 lt -0.5)
let right = right + (sample45 gt half)
let sample46 = -1
meas tran sample46 find v(q14) at=89.000n
let missing = missing + (sample46 lt -0.5)
let right = right + (sample46 lt half)
let sample47 = -1
meas tran sample47 find v(q15) at=89.000n
let missing = missing + (sample47 lt -0.5)
let right = right + (sample47 gt half)
let sample48 = -1
meas tran sample48 find v(q0) at=109.000n
let missing = missing + (sample48 lt -0.5)
let right = right + (sample48 gt half)
let sample49 = -1
meas tran sample49 find v(q1) at=109.000n
let missing = missing + (sample49 lt -0.5)
let right = right + (sample49 lt half)
let sample50 = -1
meas tran sample50 find v(q2) at=109.000n
let missing = missing + (sample50 lt -0.5)
let right = right + (sample50 gt half)
let sample51 = -1
meas tran sample51 find v(q3) at=109.000n
let missing = missing + (sample51 lt -0.5)
let right = right + (sample51 lt half)
let sample52 = -1
meas tran sample52 find v(q4) at=109.000n
let missing = missing + (sample52 lt -0.5)
let right = right + (sample52 gt half)
let sample53 = -1
meas tran sample53 find v(q5) at=109.000n
let missing = missing + (sample53 lt -0.5)
let right = right + (sample53 lt half)
let sample54 = -1
meas tran sample54 find v(q6) at=109.000n
let missing = missing + (sample54 lt -0.5)
let right = right + (sample54 gt half)
let sample55 = -1
meas tran sample55 find v(q7) at=109.000n
let missing = missing + (sample55 lt -0.5)
let right = right + (sample55 lt half)
let sample56 = -1
meas tran sample56 find v(q8) at=109.000n
let missing = missing + (sample56 lt -0.5)
let right = right + (sample56 gt half)
let sample57 = -1
meas tran sample57 find v(q9) at=109.000n
let missing = missing + (sample57 lt -0.5)
let right = right + (sample57 lt half)
let sample58 = -1
meas tran sample58 find v(q10) at=109.000n
let missing = missing + (sample58 lt -0.5)
let right = right + (sample58 gt half)
let sample59 = -1
meas tran sample59 find v(q11) at=109.000n
let missing = missing + (sample59 lt -0.5)
let right = right + (sample59 lt half)
let sample60 = -1
meas tran sample60 find v(q12) at=109.000n
let missing = missing + (sample60 lt -0.5)
let right = right + (sample60 gt half)
let sample61 = -1
meas tran sample61 find v(q13) at=109.000n
let missing = missing + (sample61 lt -0.5)
let right = right + (sample61 lt half)
let sample62 = -1
meas tran sample62 find v(q14) at=109.000n
let missing = missing + (sample62 lt -0.5)
let right = right + (sample62 gt half)
let sample63 = -1
meas tran sample63 find v(q15) at=109.000n
let missing = missing + (sample63 lt -0.5)
let right = right + (sample63 lt half)
let sample64 = -1
meas tran sample64 find v(q0) at=129.000n
let missing = missing + (sample64 lt -0.5)
let right = right + (sample64 lt half)
let sample65 = -1
meas tran sample65 find v(q1) at=129.000n
let missing = missing + (sample65 lt -0.5)
let right = right + (sample65 gt half)
let sample66 = -1
meas tran sample66 find v(q2) at=129.000n
let missing = missing + (sample66 lt -0.5)
let right = right + (sample66 lt half)
let sample67 = -1
meas tran sample67 find v(q3) at=129.000n
let missing = missing + (sample67 lt -0.5)
let right = right + (sample67 gt half)
let sample68 = -1
meas tran sample68 find v(q4) at=129.000n
let missing = missing + (sample68 lt -0.5)
let right = right + (sample68 lt half)
let sample69 = -1
meas tran sample69 find v(q5) at=129.000n
let missing = missing + (sample69 lt -0.5)
let right = right + (sample69 gt half)
let sample70 = -1
meas tran sample70 find v(q6) at=129.000n
let missing = missing + (sample70 lt -0.5)
let right = right + (sample70 lt half)
let sample71 = -1
meas tran sample71 find v(q7) at=129.000n
let missing = missing + (sample71 lt -0.5)
let right = right + (sample71 gt half)
let sample72 = -1
meas tran sample72 find v(q8) at=129.000n
let missing = missing + (sample72 lt -0.5)
let right = right + (sample72 lt half)
let sample73 = -1
meas tran sample73 find v(q9) at=129.000n
let missing = missing + (sample73 lt -0.5)
let right = right + (sample73 gt half)
let sample74 = -1
meas tran sample74 find v(q10) at=129.000n
let missing = missing + (sample74 lt -0.5)
let right = right + (sample74 lt half)
let sample75 = -1
meas tran sample75 find v(q11) at=129.000n
let missing = missing + (sample75 lt -0.5)
let right = right + (sample75 gt half)
let sample76 = -1
meas tran sample76 find v(q12) at=129.000n
let missing = missing + (sample76 lt -0.5)
let right = right + (sample76 lt half)
let sample77 = -1
meas tran sample77 find v(q13) at=129.000n
let missing = missing + (sample77 lt -0.5)
let right = right + (sample77 gt half)
let sample78 = -1
meas tran sample78 find v(q14) at=129.000n
let missing = missing + (sample78 lt -0.5)
let right = right + (sample78 lt half)
let sample79 = -1
meas tran sample79 find v(q15) at=129.000n
let missing = missing + (sample79 lt -0.5)
let right = right + (sample79 gt half)
let sample80 = -1
meas tran sample80 find v(q0) at=149.000n
let missing = missing + (sample80 lt -0.5)
let right = right + (sample80 gt half)
let sample81 = -1
meas tran sample81 find v(q1) at=149.000n
let missing = missing + (sample81 lt -0.5)
let right = right + (sample81 lt half)
let sample82 = -1
meas tran sample82 find v(q2) at=149.000n
let missing = missing + (sample82 lt -0.5)
let right = right + (sample82 gt half)
let sample83 = -1
meas tran sample83 find v(q3) at=149.000n
let missing = missing + (sample83 lt -0.5)
let right = right + (sample83 lt half)
let sample84 = -1
meas tran sample84 find v(q4) at=149.000n
let missing = missing + (sample84 lt -0.5)
let right = right + (sample84 gt half)
let sample85 = -1
meas tran sample85 find v(q5) at=149.000n
let missing = missing + (sample85 lt -0.5)
let right = right + (sample85 lt half)
let sample86 = -1
meas tran sample86 find v(q6) at=149.000n
let missing = missing + (sample86 lt -0.5)
let right = right + (sample86 gt half)
let sample87 = -1
meas tran sample87 find v(q7) at=149.000n
let missing = missing + (sample87 lt -0.5)
let right = right + (sample87 lt half)
let sample88 = -1
meas tran sample88 find v(q8) at=149.000n
let missing = missing + (sample88 lt -0.5)
let right = right + (sample88 gt half)
let sample89 = -1
meas tran sample89 find v(q9) at=149.000n
let missing = missing + (sample89 lt -0.5)
let right = right + (sample89 lt half)
let sample90 = -1
meas tran sample90 find v(q10) at=149.000n
let missing = missing + (sample90 lt -0.5)
let right = right + (sample90 gt half)
let sample91 = -1
meas tran sample91 find v(q11) at=149.000n
let missing = missing + (sample91 lt -0.5)
let right = right + (sample91 lt half)
let sample92 = -1
meas tran sample92 find v(q12) at=149.000n
let missing = missing + (sample92 lt -0.5)
let right = right + (sample92 gt half)
let sample93 = -1
meas tran sample93 find v(q13) at=149.000n
let missing = missing + (sample93 lt -0.5)
let right = right + (sample93 lt half)
let sample94 = -1
meas tran sample94 find v(q14) at=149.000n
let missing = missing + (sample94 lt -0.5)
let right = right + (sample94 gt half)
let sample95 = -1
meas tran sample95 find v(q15) at=149.000n
let missing = missing + (sample95 lt -0.5)
let right = right + (sample95 lt half)
let sample96 = -1
meas tran sample96 find v(q0) at=169.000n
let missing = missing + (sample96 lt -0.5)
let right = right + (sample96 lt half)
let sample97 = -1
meas tran sample97 find v(q1) at=169.000n
let missing = missing + (sample97 lt -0.5)
let right = right + (sample97 gt half)
let sample98 = -1
meas tran sample98 find v(q2) at=169.000n
let missing = missing + (sample98 lt -0.5)
let right = right + (sample98 lt half)
let sample99 = -1
meas tran sample99 find v(q3) at=169.000n
let missing = missing + (sample99 lt -0.5)
let right = right + (sample99 gt half)
let sample100 = -1
meas tran sample100 find v(q4) at=169.000n
let missing = missing + (sample100 lt -0.5)
let right = right + (sample100 lt half)
let sample101 = -1
meas tran sample101 find v(q5) at=169.000n
let missing = missing + (sample101 lt -0.5)
let right = right + (sample101 gt half)
let sample102 = -1
meas tran sample102 find v(q6) at=169.000n
let missing = missing + (sample102 lt -0.5)
let right = right + (sample102 lt half)
let sample103 = -1
meas tran sample103 find v(q7) at=169.000n
let missing = missing + (sample103 lt -0.5)
let right = right + (sample103 gt half)
let sample104 = -1
meas tran sample104 find v(q8) at=169.000n
let missing = missing + (sample104 lt -0.5)
let right = right + (sample104 lt half)
let sample105 = -1
meas tran sample105 find v(q9) at=169.000n
let missing = missing + (sample105 lt -0.5)
let right = right + (sample105 gt half)
let sample106 = -1
meas tran sample106 find v(q10) at=169.000n
let missing = missing + (sample106 lt -0.5)
let right = right + (sample106 lt half)
let sample107 = -1
meas tran sample107 find v(q11) at=169.000n
let missing = missing + (sample107 lt -0.5)
let right = right + (sample107 gt half)
let sample108 = -1
meas tran sample108 find v(q12) at=169.000n
let missing = missing + (sample108 lt -0.5)
let right = right + (sample108 lt half)
let sample109 = -1
meas tran sample109 find v(q13) at=169.000n
let missing = missing + (sample109 lt -0.5)
let right = right + (sample109 gt half)
let sample110 = -1
meas tran sample110 find v(q14) at=169.000n
let missing = missing + (sample110 lt -0.5)
let right = right + (sample110 lt half)
let sample111 = -1
meas tran sample111 find v(q15) at=169.000n
let missing = missing + (sample111 lt -0.5)
let right = right + (sample111 gt half)
let sample112 = -1
meas tran sample112 find v(q0) at=189.000n
let missing = missing + (sample112 lt -0.5)
let right = right + (sample112 gt half)
let sample113 = -1
meas tran sample113 find v(q1) at=189.000n
let missing = missing + (sample113 lt -0.5)
let right = right + (sample113 lt half)
let sample114 = -1
meas tran sample114 find v(q2) at=189.000n
let missing = missing + (sample114 lt -0.5)
let right = right + (sample114 gt half)
let sample115 = -1
meas tran sample115 find v(q3) at=189.000n
let missing = missing + (sample115 lt -0.5)
let right = right + (sample115 lt half)
let sample116 = -1
meas tran sample116 find v(q4) at=189.000n
let missing = missing + (sample116 lt -0.5)
let right = right + (sample116 gt half)
let sample117 = -1
meas tran sample117 find v(q5) at=189.000n
let missing = missing + (sample117 lt -0.5)
let right = right + (sample117 lt half)
let sample118 = -1
meas tran sample118 find v(q6) at=189.000n
let missing = missing + (sample118 lt -0.5)
let right = right + (sample118 gt half)
let sample119 = -1
meas tran sample119 find v(q7) at=189.000n
let missing = missing + (sample119 lt -0.5)
let right = right + (sample119 lt half)
let sample120 = -1
meas tran sample120 find v(q8) at=189.000n
let missing = missing + (sample120 lt -0.5)
let right = right + (sample120 gt half)
let sample121 = -1
meas tran sample121 find v(q9) at=189.000n
let missing = missing + (sample121 lt -0.5)
let right = right + (sample121 lt half)
let sample122 = -1
meas tran sample122 find v(q10) at=189.000n
let missing = missing + (sample122 lt -0.5)
let right = right + (sample122 gt half)
let sample123 = -1
meas tran sample123 find v(q11) at=189.000n
let missing = missing + (sample123 lt -0.5)
let right = right + (sample123 lt half)
let sample124 = -1
meas tran sample124 find v(q12) at=189.000n
let missing = missing + (sample124 lt -0.5)
let right = right + (sample124 gt half)
let sample125 = -1
meas tran sample125 find v(q13) at=189.000n
let missing = missing + (sample125 lt -0.5)
let right = right + (sample125 lt half)
let sample126 = -1
meas tran sample126 find v(q14) at=189.000n
let missing = missing + (sample126 lt -0.5)
let right = right + (sample126 gt half)
let sample127 = -1
meas tran sample127 find v(q15) at=189.000n
let missing = missing + (sample127 lt -0.5)
let right = right + (sample127 lt half)
let sample128 = -1
meas tran sample128 find v(q0) at=209.000n
let missing = missing + (sample128 lt -0.5)
let right = right + (sample128 lt half)
let sample129 = -1
meas tran sample129 find v(q1) at=209.000n
let missing = missing + (sample129 lt -0.5)
let right = right + (sample129 gt half)
let sample130 = -1
meas tran sample130 find v(q2) at=209.000n
let missing = missing + (sample130 lt -0.5)
let right = right + (sample130 lt half)
let sample131 = -1
meas tran sample131 find v(q3) at=209.000n
let missing = missing + (sample131 lt -0.5)
let right = right + (sample131 gt half)
let sample132 = -1
meas tran sample132 find v(q4) at=209.000n
let missing = missing + (sample132 lt -0.5)
let right = right + (sample132 lt half)
let sample133 = -1
meas tran sample133 find v(q5) at=209.000n
let missing = missing + (sample133 lt -0.5)
let right = right + (sample133 gt half)
let sample134 = -1
meas tran sample134 find v(q6) at=209.000n
let missing = missing + (sample134 lt -0.5)
let right = right + (sample134 lt half)
let sample135 = -1
meas tran sample135 find v(q7) at=209.000n
let missing = missing + (sample135 lt -0.5)
let right = right + (sample135 gt half)
let sample136 = -1
meas tran sample136 find v(q8) at=209.000n
let missing = missing + (sample136 lt -0.5)
let right = right + (sample136 lt half)
let sample137 = -1
meas tran sample137 find v(q9) at=209.000n
let missing = missing + (sample137 lt -0.5)
let right = right + (sample137 gt half)
let sample138 = -1
meas tran sample138 find v(q10) at=209.000n
let missing = missing + (sample138 lt -0.5)
let right = right + (sample138 lt half)
let sample139 = -1
meas tran sample139 find v(q11) at=209.000n
let missing = missing + (sample139 lt -0.5)
let right = right + (sample139 gt half)
let sample140 = -1
meas tran sample140 find v(q12) at=209.000n
let missing = missing + (sample140 lt -0.5)
let right = right + (sample140 lt half)
let sample141 = -1
meas tran sample141 find v(q13) at=209.000n
let missing = missing + (sample141 lt -0.5)
let right = right + (sample141 gt half)
let sample142 = -1
meas tran sample142 find v(q14) at=209.000n
let missing = missing + (sample142 lt -0.5)
let right = right + (sample142 lt half)
let sample143 = -1
meas tran sample143 find v(q15) at=209.000n
let missing = missing + (sample143 lt -0.5)
let right = right + (sample143 gt half)
let sample144 = -1
meas tran sample144 find v(q0) at=229.000n
let missing = missing + (sample144 lt -0.5)
let right = right + (sample144 gt half)
let sample145 = -1
meas tran sample145 find v(q1) at=229.000n
let missing = missing + (sample145 lt -0.5)
let right = right + (sample145 lt half)
let sample146 = -1
meas tran sample146 find v(q2) at=229.000n
let missing = missing + (sample146 lt -0.5)
let right = right + (sample146 gt half)
let sample147 = -1
meas tran sample147 find v(q3) at=229.000n
let missing = missing + (sample147 lt -0.5)
let right = right + (sample147 lt half)
let sample148 = -1
meas tran sample148 find v(q4) at=229.000n
let missing = missing + (sample148 lt -0.5)
let right = right + (sample148 gt half)
let sample149 = -1
meas tran sample149 find v(q5) at=229.000n
let missing = missing + (sample149 lt -0.5)
let right = right + (sample149 lt half)
let sample150 = -1
meas tran sample150 find v(q6) at=229.000n
let missing = missing + (sample150 lt -0.5)
let right = right + (sample150 gt half)
let sample151 = -1
meas tran sample151 find v(q7) at=229.000n
let missing = missing + (sample151 lt -0.5)
let right = right + (sample151 lt half)
let sample152 = -1
meas tran sample152 find v(q8) at=229.000n
let missing = missing + (sample152 lt -0.5)
let right = right + (sample152 gt half)
let sample153 = -1
meas tran sample153 find v(q9) at=229.000n
let missing = missing + (sample153 lt -0.5)
let right = right + (sample153 lt half)
let sample154 = -1
meas tran sample154 find v(q10) at=229.000n
let missing = missing + (sample154 lt -0.5)
let right = right + (sample154 gt half)
let sample155 = -1
meas tran sample155 find v(q11) at=229.000n
let missing = missing + (sample155 lt -0.5)
let right = right + (sample155 lt half)
let sample156 = -1
meas tran sample156 find v(q12) at=229.000n
let missing = missing + (sample156 lt -0.5)
let right = right + (sample156 gt half)
let sample157 = -1
meas tran sample157 find v(q13) at=229.000n
let missing = missing + (sample157 lt -0.5)
let right = right + (sample157 lt half)
let sample158 = -1
meas tran sample158 find v(q14) at=229.000n
let missing = missing + (sample158 lt -0.5)
let right = right + (sample158 gt half)
let sample159 = -1
meas tran sample159 find v(q15) at=229.000n
let missing = missing + (sample159 lt -0.5)
let right = right + (sample159 lt half)
let read_errors = 160 - right
if missing eq 0
  echo "core_power_mw = $&core_power_mw"
  echo "read_errors = $&read_errors"
else
  echo "$&missing measures failed, so no figure"
end
.endc
.end
