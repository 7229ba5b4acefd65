energy: gc_core at 100 MHz, alternating reads and writes of a checkerboard by word, each block on a supply of its own
* typed out by benches/make_column_benches.py from cells/gc_core.spice; edit those, not this deck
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
* core, each block on a supply of its own through a 0 V source
vvdd_decoder vdd vdd_decoder 0
vvdd_shifters vdd vdd_shifters 0
vvdd_columns vdd vdd_columns 0
xcore vdd vddh 0 a3 a2 a1 a0 re we sae cal short sae_cal precharge d15 d14 d13 d12 d11 d10 d9 d8 d7
+ d6 d5 d4 d3 d2 d1 d0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 trim79 trim78 trim77
+ trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63
+ trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49
+ trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35
+ trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21
+ trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vref vdd_decoder vdd_shifters vdd_columns
+ gc_core_by_block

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

.subckt gc_core_by_block VDD VDDH VSS A3 A2 A1 A0 RE WE SAE CAL SHORT SAE_CAL PRECHARGE D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VDD_DECODER VDD_SHIFTERS VDD_COLUMNS

* rows
xdecoder A3 A2 A1 A0 RE WE SAE CAL SHORT SAE_CAL PRECHARGE WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL_IN15 WWL_IN14 WWL_IN13 WWL_IN12 WWL_IN11 WWL_IN10 WWL_IN9 WWL_IN8 WWL_IN7 WWL_IN6 WWL_IN5 WWL_IN4 WWL_IN3 WWL_IN2 WWL_IN1 WWL_IN0 WEN PRE_N SAE_INT VDD_DECODER VSS gc_decoder
xshifter15 WWL_IN15 WWL15 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter14 WWL_IN14 WWL14 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter13 WWL_IN13 WWL13 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter12 WWL_IN12 WWL12 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter11 WWL_IN11 WWL11 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter10 WWL_IN10 WWL10 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter9 WWL_IN9 WWL9 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter8 WWL_IN8 WWL8 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter7 WWL_IN7 WWL7 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter6 WWL_IN6 WWL6 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter5 WWL_IN5 WWL5 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter4 WWL_IN4 WWL4 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter3 WWL_IN3 WWL3 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter2 WWL_IN2 WWL2 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter1 WWL_IN1 WWL1 VDD_SHIFTERS VDDH VSS wwl_shifter
xshifter0 WWL_IN0 WWL0 VDD_SHIFTERS VDDH VSS wwl_shifter

* columns
xcolumn15 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D15 WE WEN PRE_N SAE_INT CAL SHORT TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 VREF Q15 VDD_COLUMNS VSS gc_column
xcolumn14 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D14 WE WEN PRE_N SAE_INT CAL SHORT TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 VREF Q14 VDD_COLUMNS VSS gc_column
xcolumn13 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D13 WE WEN PRE_N SAE_INT CAL SHORT TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 VREF Q13 VDD_COLUMNS VSS gc_column
xcolumn12 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D12 WE WEN PRE_N SAE_INT CAL SHORT TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 VREF Q12 VDD_COLUMNS VSS gc_column
xcolumn11 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D11 WE WEN PRE_N SAE_INT CAL SHORT TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 VREF Q11 VDD_COLUMNS VSS gc_column
xcolumn10 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D10 WE WEN PRE_N SAE_INT CAL SHORT TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 VREF Q10 VDD_COLUMNS VSS gc_column
xcolumn9 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D9 WE WEN PRE_N SAE_INT CAL SHORT TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 VREF Q9 VDD_COLUMNS VSS gc_column
xcolumn8 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D8 WE WEN PRE_N SAE_INT CAL SHORT TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 VREF Q8 VDD_COLUMNS VSS gc_column
xcolumn7 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D7 WE WEN PRE_N SAE_INT CAL SHORT TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 VREF Q7 VDD_COLUMNS VSS gc_column
xcolumn6 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D6 WE WEN PRE_N SAE_INT CAL SHORT TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 VREF Q6 VDD_COLUMNS VSS gc_column
xcolumn5 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D5 WE WEN PRE_N SAE_INT CAL SHORT TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 VREF Q5 VDD_COLUMNS VSS gc_column
xcolumn4 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D4 WE WEN PRE_N SAE_INT CAL SHORT TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 VREF Q4 VDD_COLUMNS VSS gc_column
xcolumn3 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D3 WE WEN PRE_N SAE_INT CAL SHORT TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 VREF Q3 VDD_COLUMNS VSS gc_column
xcolumn2 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D2 WE WEN PRE_N SAE_INT CAL SHORT TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 VREF Q2 VDD_COLUMNS VSS gc_column
xcolumn1 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D1 WE WEN PRE_N SAE_INT CAL SHORT TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 VREF Q1 VDD_COLUMNS VSS gc_column
xcolumn0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D0 WE WEN PRE_N SAE_INT CAL SHORT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF Q0 VDD_COLUMNS VSS gc_column

.ends gc_core_by_block

.control
set num_threads=1
option klu reltol=1e-3 noinit
set xtrtol=7
save i(vvdd_columns) i(vvdd_decoder) i(vvdd_shifters) i(vvddh) i(vvref) v(vdd) v(vddh) v(vref_source)
tran 20p 230.0n 0 0.5n
let missing = 0
let power_decoder = v(vdd)*i(vvdd_decoder)
let power_shifters = v(vdd)*i(vvdd_shifters)
let power_columns = v(vdd)*i(vvdd_columns)
let power_shifters_vddh = -v(vddh)*i(vvddh)
let power_reference = -v(vref_source)*i(vvref)
let read_decoder = 0
let write_decoder = 0
let read_shifters = 0
let write_shifters = 0
let read_columns = 0
let write_columns = 0
let read_shifters_vddh = 0
let write_shifters_vddh = 0
let read_reference = 0
let write_reference = 0
let energy_decoder_0 = -1
meas tran energy_decoder_0 integ power_decoder from=30.0n to=40.0n
let missing = missing + (energy_decoder_0 lt -0.5)
let write_decoder = write_decoder + energy_decoder_0
let energy_shifters_0 = -1
meas tran energy_shifters_0 integ power_shifters from=30.0n to=40.0n
let missing = missing + (energy_shifters_0 lt -0.5)
let write_shifters = write_shifters + energy_shifters_0
let energy_columns_0 = -1
meas tran energy_columns_0 integ power_columns from=30.0n to=40.0n
let missing = missing + (energy_columns_0 lt -0.5)
let write_columns = write_columns + energy_columns_0
let energy_shifters_vddh_0 = -1
meas tran energy_shifters_vddh_0 integ power_shifters_vddh from=30.0n to=40.0n
let missing = missing + (energy_shifters_vddh_0 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_0
let energy_reference_0 = -1
meas tran energy_reference_0 integ power_reference from=30.0n to=40.0n
let missing = missing + (energy_reference_0 lt -0.5)
let write_reference = write_reference + energy_reference_0
let energy_decoder_1 = -1
meas tran energy_decoder_1 integ power_decoder from=40.0n to=50.0n
let missing = missing + (energy_decoder_1 lt -0.5)
let read_decoder = read_decoder + energy_decoder_1
let energy_shifters_1 = -1
meas tran energy_shifters_1 integ power_shifters from=40.0n to=50.0n
let missing = missing + (energy_shifters_1 lt -0.5)
let read_shifters = read_shifters + energy_shifters_1
let energy_columns_1 = -1
meas tran energy_columns_1 integ power_columns from=40.0n to=50.0n
let missing = missing + (energy_columns_1 lt -0.5)
let read_columns = read_columns + energy_columns_1
let energy_shifters_vddh_1 = -1
meas tran energy_shifters_vddh_1 integ power_shifters_vddh from=40.0n to=50.0n
let missing = missing + (energy_shifters_vddh_1 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_1
let energy_reference_1 = -1
meas tran energy_reference_1 integ power_reference from=40.0n to=50.0n
let missing = missing + (energy_reference_1 lt -0.5)
let read_reference = read_reference + energy_reference_1
let energy_decoder_2 = -1
meas tran energy_decoder_2 integ power_decoder from=50.0n to=60.0n
let missing = missing + (energy_decoder_2 lt -0.5)
let write_decoder = write_decoder + energy_decoder_2
let energy_shifters_2 = -1
meas tran energy_shifters_2 integ power_shifters from=50.0n to=60.0n
let missing = missing + (energy_shifters_2 lt -0.5)
let write_shifters = write_shifters + energy_shifters_2
let energy_columns_2 = -1
meas tran energy_columns_2 integ power_columns from=50.0n to=60.0n
let missing = missing + (energy_columns_2 lt -0.5)
let write_columns = write_columns + energy_columns_2
let energy_shifters_vddh_2 = -1
meas tran energy_shifters_vddh_2 integ power_shifters_vddh from=50.0n to=60.0n
let missing = missing + (energy_shifters_vddh_2 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_2
let energy_reference_2 = -1
meas tran energy_reference_2 integ power_reference from=50.0n to=60.0n
let missing = missing + (energy_reference_2 lt -0.5)
let write_reference = write_reference + energy_reference_2
let energy_decoder_3 = -1
meas tran energy_decoder_3 integ power_decoder from=60.0n to=70.0n
let missing = missing + (energy_decoder_3 lt -0.5)
let read_decoder = read_decoder + energy_decoder_3
let energy_shifters_3 = -1
meas tran energy_shifters_3 integ power_shifters from=60.0n to=70.0n
let missing = missing + (energy_shifters_3 lt -0.5)
let read_shifters = read_shifters + energy_shifters_3
let energy_columns_3 = -1
meas tran energy_columns_3 integ power_columns from=60.0n to=70.0n
let missing = missing + (energy_columns_3 lt -0.5)
let read_columns = read_columns + energy_columns_3
let energy_shifters_vddh_3 = -1
meas tran energy_shifters_vddh_3 integ power_shifters_vddh from=60.0n to=70.0n
let missing = missing + (energy_shifters_vddh_3 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_3
let energy_reference_3 = -1
meas tran energy_reference_3 integ power_reference from=60.0n to=70.0n
let missing = missing + (energy_reference_3 lt -0.5)
let read_reference = read_reference + energy_reference_3
let energy_decoder_4 = -1
meas tran energy_decoder_4 integ power_decoder from=70.0n to=80.0n
let missing = missing + (energy_decoder_4 lt -0.5)
let write_decoder = write_decoder + energy_decoder_4
let energy_shifters_4 = -1
meas tran energy_shifters_4 integ power_shifters from=70.0n to=80.0n
let missing = missing + (energy_shifters_4 lt -0.5)
let write_shifters = write_shifters + energy_shifters_4
let energy_columns_4 = -1
meas tran energy_columns_4 integ power_columns from=70.0n to=80.0n
let missing = missing + (energy_columns_4 lt -0.5)
let write_columns = write_columns + energy_columns_4
let energy_shifters_vddh_4 = -1
meas tran energy_shifters_vddh_4 integ power_shifters_vddh from=70.0n to=80.0n
let missing = missing + (energy_shifters_vddh_4 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_4
let energy_reference_4 = -1
meas tran energy_reference_4 integ power_reference from=70.0n to=80.0n
let missing = missing + (energy_reference_4 lt -0.5)
let write_reference = write_reference + energy_reference_4
let energy_decoder_5 = -1
meas tran energy_decoder_5 integ power_decoder from=80.0n to=90.0n
let missing = missing + (energy_decoder_5 lt -0.5)
let read_decoder = read_decoder + energy_decoder_5
let energy_shifters_5 = -1
meas tran energy_shifters_5 integ power_shifters from=80.0n to=90.0n
let missing = missing + (energy_shifters_5 lt -0.5)
let read_shifters = read_shifters + energy_shifters_5
let energy_columns_5 = -1
meas tran energy_columns_5 integ power_columns from=80.0n to=90.0n
let missing = missing + (energy_columns_5 lt -0.5)
let read_columns = read_columns + energy_columns_5
let energy_shifters_vddh_5 = -1
meas tran energy_shifters_vddh_5 integ power_shifters_vddh from=80.0n to=90.0n
let missing = missing + (energy_shifters_vddh_5 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_5
let energy_reference_5 = -1
meas tran energy_reference_5 integ power_reference from=80.0n to=90.0n
let missing = missing + (energy_reference_5 lt -0.5)
let read_reference = read_reference + energy_reference_5
let energy_decoder_6 = -1
meas tran energy_decoder_6 integ power_decoder from=90.0n to=100.0n
let missing = missing + (energy_decoder_6 lt -0.5)
let write_decoder = write_decoder + energy_decoder_6
let energy_shifters_6 = -1
meas tran energy_shifters_6 integ power_shifters from=90.0n to=100.0n
let missing = missing + (energy_shifters_6 lt -0.5)
let write_shifters = write_shifters + energy_shifters_6
let energy_columns_6 = -1
meas tran energy_columns_6 integ power_columns from=90.0n to=100.0n
let missing = missing + (energy_columns_6 lt -0.5)
let write_columns = write_columns + energy_columns_6
let energy_shifters_vddh_6 = -1
meas tran energy_shifters_vddh_6 integ power_shifters_vddh from=90.0n to=100.0n
let missing = missing + (energy_shifters_vddh_6 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_6
let energy_reference_6 = -1
meas tran energy_reference_6 integ power_reference from=90.0n to=100.0n
let missing = missing + (energy_reference_6 lt -0.5)
let write_reference = write_reference + energy_reference_6
let energy_decoder_7 = -1
meas tran energy_decoder_7 integ power_decoder from=100.0n to=110.0n
let missing = missing + (energy_decoder_7 lt -0.5)
let read_decoder = read_decoder + energy_decoder_7
let energy_shifters_7 = -1
meas tran energy_shifters_7 integ power_shifters from=100.0n to=110.0n
let missing = missing + (energy_shifters_7 lt -0.5)
let read_shifters = read_shifters + energy_shifters_7
let energy_columns_7 = -1
meas tran energy_columns_7 integ power_columns from=100.0n to=110.0n
let missing = missing + (energy_columns_7 lt -0.5)
let read_columns = read_columns + energy_columns_7
let energy_shifters_vddh_7 = -1
meas tran energy_shifters_vddh_7 integ power_shifters_vddh from=100.0n to=110.0n
let missing = missing + (energy_shifters_vddh_7 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_7
let energy_reference_7 = -1
meas tran energy_reference_7 integ power_reference from=100.0n to=110.0n
let missing = missing + (energy_reference_7 lt -0.5)
let read_reference = read_reference + energy_reference_7
let energy_decoder_8 = -1
meas tran energy_decoder_8 integ power_decoder from=110.0n to=120.0n
let missing = missing + (energy_decoder_8 lt -0.5)
let write_decoder = write_decoder + energy_decoder_8
let energy_shifters_8 = -1
meas tran energy_shifters_8 integ power_shifters from=110.0n to=120.0n
let missing = missing + (energy_shifters_8 lt -0.5)
let write_shifters = write_shifters + energy_shifters_8
let energy_columns_8 = -1
meas tran energy_columns_8 integ power_columns from=110.0n to=120.0n
let missing = missing + (energy_columns_8 lt -0.5)
let write_columns = write_columns + energy_columns_8
let energy_shifters_vddh_8 = -1
meas tran energy_shifters_vddh_8 integ power_shifters_vddh from=110.0n to=120.0n
let missing = missing + (energy_shifters_vddh_8 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_8
let energy_reference_8 = -1
meas tran energy_reference_8 integ power_reference from=110.0n to=120.0n
let missing = missing + (energy_reference_8 lt -0.5)
let write_reference = write_reference + energy_reference_8
let energy_decoder_9 = -1
meas tran energy_decoder_9 integ power_decoder from=120.0n to=130.0n
let missing = missing + (energy_decoder_9 lt -0.5)
let read_decoder = read_decoder + energy_decoder_9
let energy_shifters_9 = -1
meas tran energy_shifters_9 integ power_shifters from=120.0n to=130.0n
let missing = missing + (energy_shifters_9 lt -0.5)
let read_shifters = read_shifters + energy_shifters_9
let energy_columns_9 = -1
meas tran energy_columns_9 integ power_columns from=120.0n to=130.0n
let missing = missing + (energy_columns_9 lt -0.5)
let read_columns = read_columns + energy_columns_9
let energy_shifters_vddh_9 = -1
meas tran energy_shifters_vddh_9 integ power_shifters_vddh from=120.0n to=130.0n
let missing = missing + (energy_shifters_vddh_9 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_9
let energy_reference_9 = -1
meas tran energy_reference_9 integ power_reference from=120.0n to=130.0n
let missing = missing + (energy_reference_9 lt -0.5)
let read_reference = read_reference + energy_reference_9
let energy_decoder_10 = -1
meas tran energy_decoder_10 integ power_decoder from=130.0n to=140.0n
let missing = missing + (energy_decoder_10 lt -0.5)
let write_decoder = write_decoder + energy_decoder_10
let energy_shifters_10 = -1
meas tran energy_shifters_10 integ power_shifters from=130.0n to=140.0n
let missing = missing + (energy_shifters_10 lt -0.5)
let write_shifters = write_shifters + energy_shifters_10
let energy_columns_10 = -1
meas tran energy_columns_10 integ power_columns from=130.0n to=140.0n
let missing = missing + (energy_columns_10 lt -0.5)
let write_columns = write_columns + energy_columns_10
let energy_shifters_vddh_10 = -1
meas tran energy_shifters_vddh_10 integ power_shifters_vddh from=130.0n to=140.0n
let missing = missing + (energy_shifters_vddh_10 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_10
let energy_reference_10 = -1
meas tran energy_reference_10 integ power_reference from=130.0n to=140.0n
let missing = missing + (energy_reference_10 lt -0.5)
let write_reference = write_reference + energy_reference_10
let energy_decoder_11 = -1
meas tran energy_decoder_11 integ power_decoder from=140.0n to=150.0n
let missing = missing + (energy_decoder_11 lt -0.5)
let read_decoder = read_decoder + energy_decoder_11
let energy_shifters_11 = -1
meas tran energy_shifters_11 integ power_shifters from=140.0n to=150.0n
let missing = missing + (energy_shifters_11 lt -0.5)
let read_shifters = read_shifters + energy_shifters_11
let energy_columns_11 = -1
meas tran energy_columns_11 integ power_columns from=140.0n to=150.0n
let missing = missing + (energy_columns_11 lt -0.5)
let read_columns = read_columns + energy_columns_11
let energy_shifters_vddh_11 = -1
meas tran energy_shifters_vddh_11 integ power_shifters_vddh from=140.0n to=150.0n
let missing = missing + (energy_shifters_vddh_11 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_11
let energy_reference_11 = -1
meas tran energy_reference_11 integ power_reference from=140.0n to=150.0n
let missing = missing + (energy_reference_11 lt -0.5)
let read_reference = read_reference + energy_reference_11
let energy_decoder_12 = -1
meas tran energy_decoder_12 integ power_decoder from=150.0n to=160.0n
let missing = missing + (energy_decoder_12 lt -0.5)
let write_decoder = write_decoder + energy_decoder_12
let energy_shifters_12 = -1
meas tran energy_shifters_12 integ power_shifters from=150.0n to=160.0n
let missing = missing + (energy_shifters_12 lt -0.5)
let write_shifters = write_shifters + energy_shifters_12
let energy_columns_12 = -1
meas tran energy_columns_12 integ power_columns from=150.0n to=160.0n
let missing = missing + (energy_columns_12 lt -0.5)
let write_columns = write_columns + energy_columns_12
let energy_shifters_vddh_12 = -1
meas tran energy_shifters_vddh_12 integ power_shifters_vddh from=150.0n to=160.0n
let missing = missing + (energy_shifters_vddh_12 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_12
let energy_reference_12 = -1
meas tran energy_reference_12 integ power_reference from=150.0n to=160.0n
let missing = missing + (energy_reference_12 lt -0.5)
let write_reference = write_reference + energy_reference_12
let energy_decoder_13 = -1
meas tran energy_decoder_13 integ power_decoder from=160.0n to=170.0n
let missing = missing + (energy_decoder_13 lt -0.5)
let read_decoder = read_decoder + energy_decoder_13
let energy_shifters_13 = -1
meas tran energy_shifters_13 integ power_shifters from=160.0n to=170.0n
let missing = missing + (energy_shifters_13 lt -0.5)
let read_shifters = read_shifters + energy_shifters_13
let energy_columns_13 = -1
meas tran energy_columns_13 integ power_columns from=160.0n to=170.0n
let missing = missing + (energy_columns_13 lt -0.5)
let read_columns = read_columns + energy_columns_13
let energy_shifters_vddh_13 = -1
meas tran energy_shifters_vddh_13 integ power_shifters_vddh from=160.0n to=170.0n
let missing = missing + (energy_shifters_vddh_13 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_13
let energy_reference_13 = -1
meas tran energy_reference_13 integ power_reference from=160.0n to=170.0n
let missing = missing + (energy_reference_13 lt -0.5)
let read_reference = read_reference + energy_reference_13
let energy_decoder_14 = -1
meas tran energy_decoder_14 integ power_decoder from=170.0n to=180.0n
let missing = missing + (energy_decoder_14 lt -0.5)
let write_decoder = write_decoder + energy_decoder_14
let energy_shifters_14 = -1
meas tran energy_shifters_14 integ power_shifters from=170.0n to=180.0n
let missing = missing + (energy_shifters_14 lt -0.5)
let write_shifters = write_shifters + energy_shifters_14
let energy_columns_14 = -1
meas tran energy_columns_14 integ power_columns from=170.0n to=180.0n
let missing = missing + (energy_columns_14 lt -0.5)
let write_columns = write_columns + energy_columns_14
let energy_shifters_vddh_14 = -1
meas tran energy_shifters_vddh_14 integ power_shifters_vddh from=170.0n to=180.0n
let missing = missing + (energy_shifters_vddh_14 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_14
let energy_reference_14 = -1
meas tran energy_reference_14 integ power_reference from=170.0n to=180.0n
let missing = missing + (energy_reference_14 lt -0.5)
let write_reference = write_reference + energy_reference_14
let energy_decoder_15 = -1
meas tran energy_decoder_15 integ power_decoder from=180.0n to=190.0n
let missing = missing + (energy_decoder_15 lt -0.5)
let read_decoder = read_decoder + energy_decoder_15
let energy_shifters_15 = -1
meas tran energy_shifters_15 integ power_shifters from=180.0n to=190.0n
let missing = missing + (energy_shifters_15 lt -0.5)
let read_shifters = read_shifters + energy_shifters_15
let energy_columns_15 = -1
meas tran energy_columns_15 integ power_columns from=180.0n to=190.0n
let missing = missing + (energy_columns_15 lt -0.5)
let read_columns = read_columns + energy_columns_15
let energy_shifters_vddh_15 = -1
meas tran energy_shifters_vddh_15 integ power_shifters_vddh from=180.0n to=190.0n
let missing = missing + (energy_shifters_vddh_15 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_15
let energy_reference_15 = -1
meas tran energy_reference_15 integ power_reference from=180.0n to=190.0n
let missing = missing + (energy_reference_15 lt -0.5)
let read_reference = read_reference + energy_reference_15
let energy_decoder_16 = -1
meas tran energy_decoder_16 integ power_decoder from=190.0n to=200.0n
let missing = missing + (energy_decoder_16 lt -0.5)
let write_decoder = write_decoder + energy_decoder_16
let energy_shifters_16 = -1
meas tran energy_shifters_16 integ power_shifters from=190.0n to=200.0n
let missing = missing + (energy_shifters_16 lt -0.5)
let write_shifters = write_shifters + energy_shifters_16
let energy_columns_16 = -1
meas tran energy_columns_16 integ power_columns from=190.0n to=200.0n
let missing = missing + (energy_columns_16 lt -0.5)
let write_columns = write_columns + energy_columns_16
let energy_shifters_vddh_16 = -1
meas tran energy_shifters_vddh_16 integ power_shifters_vddh from=190.0n to=200.0n
let missing = missing + (energy_shifters_vddh_16 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_16
let energy_reference_16 = -1
meas tran energy_reference_16 integ power_reference from=190.0n to=200.0n
let missing = missing + (energy_reference_16 lt -0.5)
let write_reference = write_reference + energy_reference_16
let energy_decoder_17 = -1
meas tran energy_decoder_17 integ power_decoder from=200.0n to=210.0n
let missing = missing + (energy_decoder_17 lt -0.5)
let read_decoder = read_decoder + energy_decoder_17
let energy_shifters_17 = -1
meas tran energy_shifters_17 integ power_shifters from=200.0n to=210.0n
let missing = missing + (energy_shifters_17 lt -0.5)
let read_shifters = read_shifters + energy_shifters_17
let energy_columns_17 = -1
meas tran energy_columns_17 integ power_columns from=200.0n to=210.0n
let missing = missing + (energy_columns_17 lt -0.5)
let read_columns = read_columns + energy_columns_17
let energy_shifters_vddh_17 = -1
meas tran energy_shifters_vddh_17 integ power_shifters_vddh from=200.0n to=210.0n
let missing = missing + (energy_shifters_vddh_17 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_17
let energy_reference_17 = -1
meas tran energy_reference_17 integ power_reference from=200.0n to=210.0n
let missing = missing + (energy_reference_17 lt -0.5)
let read_reference = read_reference + energy_reference_17
let energy_decoder_18 = -1
meas tran energy_decoder_18 integ power_decoder from=210.0n to=220.0n
let missing = missing + (energy_decoder_18 lt -0.5)
let write_decoder = write_decoder + energy_decoder_18
let energy_shifters_18 = -1
meas tran energy_shifters_18 integ power_shifters from=210.0n to=220.0n
let missing = missing + (energy_shifters_18 lt -0.5)
let write_shifters = write_shifters + energy_shifters_18
let energy_columns_18 = -1
meas tran energy_columns_18 integ power_columns from=210.0n to=220.0n
let missing = missing + (energy_columns_18 lt -0.5)
let write_columns = write_columns + energy_columns_18
let energy_shifters_vddh_18 = -1
meas tran energy_shifters_vddh_18 integ power_shifters_vddh from=210.0n to=220.0n
let missing = missing + (energy_shifters_vddh_18 lt -0.5)
let write_shifters_vddh = write_shifters_vddh + energy_shifters_vddh_18
let energy_reference_18 = -1
meas tran energy_reference_18 integ power_reference from=210.0n to=220.0n
let missing = missing + (energy_reference_18 lt -0.5)
let write_reference = write_reference + energy_reference_18
let energy_decoder_19 = -1
meas tran energy_decoder_19 integ power_decoder from=220.0n to=230.0n
let missing = missing + (energy_decoder_19 lt -0.5)
let read_decoder = read_decoder + energy_decoder_19
let energy_shifters_19 = -1
meas tran energy_shifters_19 integ power_shifters from=220.0n to=230.0n
let missing = missing + (energy_shifters_19 lt -0.5)
let read_shifters = read_shifters + energy_shifters_19
let energy_columns_19 = -1
meas tran energy_columns_19 integ power_columns from=220.0n to=230.0n
let missing = missing + (energy_columns_19 lt -0.5)
let read_columns = read_columns + energy_columns_19
let energy_shifters_vddh_19 = -1
meas tran energy_shifters_vddh_19 integ power_shifters_vddh from=220.0n to=230.0n
let missing = missing + (energy_shifters_vddh_19 lt -0.5)
let read_shifters_vddh = read_shifters_vddh + energy_shifters_vddh_19
let energy_reference_19 = -1
meas tran energy_reference_19 integ power_reference from=220.0n to=230.0n
let missing = missing + (energy_reference_19 lt -0.5)
let read_reference = read_reference + energy_reference_19
let read_decoder_pj = read_decoder*1e12/10
let read_shifters_pj = read_shifters*1e12/10
let read_columns_pj = read_columns*1e12/10
let read_shifters_vddh_pj = read_shifters_vddh*1e12/10
let read_reference_pj = read_reference*1e12/10
let write_decoder_pj = write_decoder*1e12/10
let write_shifters_pj = write_shifters*1e12/10
let write_columns_pj = write_columns*1e12/10
let write_shifters_vddh_pj = write_shifters_vddh*1e12/10
let write_reference_pj = write_reference*1e12/10
if missing eq 0
  echo "read_decoder_pj = $&read_decoder_pj"
  echo "read_shifters_pj = $&read_shifters_pj"
  echo "read_columns_pj = $&read_columns_pj"
  echo "read_shifters_vddh_pj = $&read_shifters_vddh_pj"
  echo "read_reference_pj = $&read_reference_pj"
  echo "write_decoder_pj = $&write_decoder_pj"
  echo "write_shifters_pj = $&write_shifters_pj"
  echo "write_columns_pj = $&write_columns_pj"
  echo "write_shifters_vddh_pj = $&write_shifters_vddh_pj"
  echo "write_reference_pj = $&write_reference_pj"
else
  echo "$&missing measures failed, so no figure"
end
.endc
.end
