access: far column, worst data background, D toggling at RE
* typed out by benches/make_benches.py from benches/host.py; edit those, not this deck
.include $ROOT/cells/gc_macro.spice
.include $ROOT/benches/cal_sequencer_cosim.spice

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

* sequencer clock and reset
vclk clk_source 0 pulse(0 {vdd} 5.0n 0.1n 0.1n 4.9n 10.0n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 42.0n 0 42.1n {vdd})
rrst rst_source rst_n 100

* host pins through 100 ohm
vre re_source 0 pwl(0.000n 0 460.000n 0 460.100n {vdd} 465.000n {vdd} 465.100n 0 470.000n 0 470.100n
+ {vdd} 475.000n {vdd} 475.100n 0 640.000n 0 640.100n {vdd} 645.000n {vdd} 645.100n 0 650.000n 0
+ 650.100n {vdd} 655.000n {vdd} 655.100n 0)
rre re_source re 100
vwe we_source 0 pwl(0.000n 0 300.000n 0 300.100n {vdd} 305.000n {vdd} 305.100n 0 310.000n 0 310.100n
+ {vdd} 315.000n {vdd} 315.100n 0 320.000n 0 320.100n {vdd} 325.000n {vdd} 325.100n 0 330.000n 0
+ 330.100n {vdd} 335.000n {vdd} 335.100n 0 340.000n 0 340.100n {vdd} 345.000n {vdd} 345.100n 0
+ 350.000n 0 350.100n {vdd} 355.000n {vdd} 355.100n 0 360.000n 0 360.100n {vdd} 365.000n {vdd}
+ 365.100n 0 370.000n 0 370.100n {vdd} 375.000n {vdd} 375.100n 0 380.000n 0 380.100n {vdd} 385.000n
+ {vdd} 385.100n 0 390.000n 0 390.100n {vdd} 395.000n {vdd} 395.100n 0 400.000n 0 400.100n {vdd}
+ 405.000n {vdd} 405.100n 0 410.000n 0 410.100n {vdd} 415.000n {vdd} 415.100n 0 420.000n 0 420.100n
+ {vdd} 425.000n {vdd} 425.100n 0 430.000n 0 430.100n {vdd} 435.000n {vdd} 435.100n 0 440.000n 0
+ 440.100n {vdd} 445.000n {vdd} 445.100n 0 450.000n 0 450.100n {vdd} 455.000n {vdd} 455.100n 0
+ 480.000n 0 480.100n {vdd} 485.000n {vdd} 485.100n 0 490.000n 0 490.100n {vdd} 495.000n {vdd}
+ 495.100n 0 500.000n 0 500.100n {vdd} 505.000n {vdd} 505.100n 0 510.000n 0 510.100n {vdd} 515.000n
+ {vdd} 515.100n 0 520.000n 0 520.100n {vdd} 525.000n {vdd} 525.100n 0 530.000n 0 530.100n {vdd}
+ 535.000n {vdd} 535.100n 0 540.000n 0 540.100n {vdd} 545.000n {vdd} 545.100n 0 550.000n 0 550.100n
+ {vdd} 555.000n {vdd} 555.100n 0 560.000n 0 560.100n {vdd} 565.000n {vdd} 565.100n 0 570.000n 0
+ 570.100n {vdd} 575.000n {vdd} 575.100n 0 580.000n 0 580.100n {vdd} 585.000n {vdd} 585.100n 0
+ 590.000n 0 590.100n {vdd} 595.000n {vdd} 595.100n 0 600.000n 0 600.100n {vdd} 605.000n {vdd}
+ 605.100n 0 610.000n 0 610.100n {vdd} 615.000n {vdd} 615.100n 0 620.000n 0 620.100n {vdd} 625.000n
+ {vdd} 625.100n 0 630.000n 0 630.100n {vdd} 635.000n {vdd} 635.100n 0)
rwe we_source we 100
vsae sae_source 0 pwl(0.000n 0 461.200n 0 461.300n {vdd} 465.000n {vdd} 465.100n 0 471.200n 0
+ 471.300n {vdd} 475.000n {vdd} 475.100n 0 641.200n 0 641.300n {vdd} 645.000n {vdd} 645.100n 0
+ 651.200n 0 651.300n {vdd} 655.000n {vdd} 655.100n 0)
rsae sae_source sae 100
va0 a0_source 0 pwl(0.000n 0 305.500n 0 305.600n {vdd} 319.500n {vdd} 319.600n 0 325.500n 0 325.600n
+ {vdd} 339.500n {vdd} 339.600n 0 345.500n 0 345.600n {vdd} 359.500n {vdd} 359.600n 0 365.500n 0
+ 365.600n {vdd} 379.500n {vdd} 379.600n 0 385.500n 0 385.600n {vdd} 399.500n {vdd} 399.600n 0
+ 405.500n 0 405.600n {vdd} 419.500n {vdd} 419.600n 0 425.500n 0 425.600n {vdd} 439.500n {vdd}
+ 439.600n 0 445.500n 0 445.600n {vdd} 459.500n {vdd} 459.600n 0 465.500n 0 465.600n {vdd} 479.500n
+ {vdd} 479.600n 0 485.500n 0 485.600n {vdd} 499.500n {vdd} 499.600n 0 505.500n 0 505.600n {vdd}
+ 519.500n {vdd} 519.600n 0 525.500n 0 525.600n {vdd} 539.500n {vdd} 539.600n 0 545.500n 0 545.600n
+ {vdd} 559.500n {vdd} 559.600n 0 565.500n 0 565.600n {vdd} 579.500n {vdd} 579.600n 0 585.500n 0
+ 585.600n {vdd} 599.500n {vdd} 599.600n 0 605.500n 0 605.600n {vdd} 619.500n {vdd} 619.600n 0
+ 625.500n 0 625.600n {vdd} 639.500n {vdd} 639.600n 0 645.500n 0 645.600n {vdd})
ra0 a0_source a0 100
va1 a1_source 0 pwl(0.000n 0 319.500n 0 319.600n {vdd} 339.500n {vdd} 339.600n 0 359.500n 0 359.600n
+ {vdd} 379.500n {vdd} 379.600n 0 399.500n 0 399.600n {vdd} 419.500n {vdd} 419.600n 0 439.500n 0
+ 439.600n {vdd} 479.500n {vdd} 479.600n 0 499.500n 0 499.600n {vdd} 519.500n {vdd} 519.600n 0
+ 539.500n 0 539.600n {vdd} 559.500n {vdd} 559.600n 0 579.500n 0 579.600n {vdd} 599.500n {vdd}
+ 599.600n 0 619.500n 0 619.600n {vdd})
ra1 a1_source a1 100
va2 a2_source 0 pwl(0.000n 0 339.500n 0 339.600n {vdd} 379.500n {vdd} 379.600n 0 419.500n 0 419.600n
+ {vdd} 479.500n {vdd} 479.600n 0 519.500n 0 519.600n {vdd} 559.500n {vdd} 559.600n 0 599.500n 0
+ 599.600n {vdd})
ra2 a2_source a2 100
va3 a3_source 0 pwl(0.000n 0 379.500n 0 379.600n {vdd} 459.500n {vdd} 459.600n 0 559.500n 0 559.600n
+ {vdd} 639.500n {vdd} 639.600n 0)
ra3 a3_source a3 100
vd0 d0_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd0 d0_source d0 100
vd1 d1_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd1 d1_source d1 100
vd2 d2_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd2 d2_source d2 100
vd3 d3_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd3 d3_source d3 100
vd4 d4_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd4 d4_source d4 100
vd5 d5_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd5 d5_source d5 100
vd6 d6_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd6 d6_source d6 100
vd7 d7_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd7 d7_source d7 100
vd8 d8_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd8 d8_source d8 100
vd9 d9_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0 460.100n
+ {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0 559.500n 0
+ 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd9 d9_source d9 100
vd10 d10_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0
+ 460.100n {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0
+ 559.500n 0 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd10 d10_source d10 100
vd11 d11_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0
+ 460.100n {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0
+ 559.500n 0 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd11 d11_source d11 100
vd12 d12_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0
+ 460.100n {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0
+ 559.500n 0 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd12 d12_source d12 100
vd13 d13_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0
+ 460.100n {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0
+ 559.500n 0 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd13 d13_source d13 100
vd14 d14_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0
+ 460.100n {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0
+ 559.500n 0 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
rd14 d14_source d14 100
vd15 d15_source 0 pwl(0.000n 0 365.500n 0 365.600n {vdd} 379.500n {vdd} 379.600n 0 460.000n 0
+ 460.100n {vdd} 470.000n {vdd} 470.100n 0 479.500n 0 479.600n {vdd} 545.500n {vdd} 545.600n 0
+ 559.500n 0 559.600n {vdd} 640.000n {vdd} 640.100n 0 650.000n 0 650.100n {vdd})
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

.control
set num_threads=1
* KLU runs the macro about five times faster than Sparse. Default reltol and trtol
* halve the time again, with reads judged against 12 mV or more of margin.
option klu reltol=1e-3
set xtrtol=7
save v(vdd) v(busy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcore.rwl7)
tran 20p 660.0n 0 0.5n
let half = vecmax(v(vdd))/2
let one_right = 0
let pattern_right = 0
let zero_right = 0
meas tran busy_fall when v(busy)=$&half fall=1
let busy_fall_ns = busy_fall*1e9
echo "busy_fall_ns = $&busy_fall_ns"
meas tran sample0 find v(q0) at=469.000n
let pattern_right = pattern_right + (sample0 lt half)
meas tran sample1 find v(q1) at=469.000n
let pattern_right = pattern_right + (sample1 lt half)
meas tran sample2 find v(q2) at=469.000n
let pattern_right = pattern_right + (sample2 lt half)
meas tran sample3 find v(q3) at=469.000n
let pattern_right = pattern_right + (sample3 lt half)
meas tran sample4 find v(q4) at=469.000n
let pattern_right = pattern_right + (sample4 lt half)
meas tran sample5 find v(q5) at=469.000n
let pattern_right = pattern_right + (sample5 lt half)
meas tran sample6 find v(q6) at=469.000n
let pattern_right = pattern_right + (sample6 lt half)
meas tran sample7 find v(q7) at=469.000n
let pattern_right = pattern_right + (sample7 lt half)
meas tran sample8 find v(q8) at=469.000n
let pattern_right = pattern_right + (sample8 lt half)
meas tran sample9 find v(q9) at=469.000n
let pattern_right = pattern_right + (sample9 lt half)
meas tran sample10 find v(q10) at=469.000n
let pattern_right = pattern_right + (sample10 lt half)
meas tran sample11 find v(q11) at=469.000n
let pattern_right = pattern_right + (sample11 lt half)
meas tran sample12 find v(q12) at=469.000n
let pattern_right = pattern_right + (sample12 lt half)
meas tran sample13 find v(q13) at=469.000n
let pattern_right = pattern_right + (sample13 lt half)
meas tran sample14 find v(q14) at=469.000n
let pattern_right = pattern_right + (sample14 lt half)
meas tran sample15 find v(q15) at=469.000n
let pattern_right = pattern_right + (sample15 lt half)
meas tran sample16 find v(q0) at=479.000n
let one_right = one_right + (sample16 gt half)
meas tran sample17 find v(q1) at=479.000n
let one_right = one_right + (sample17 gt half)
meas tran sample18 find v(q2) at=479.000n
let one_right = one_right + (sample18 gt half)
meas tran sample19 find v(q3) at=479.000n
let one_right = one_right + (sample19 gt half)
meas tran sample20 find v(q4) at=479.000n
let one_right = one_right + (sample20 gt half)
meas tran sample21 find v(q5) at=479.000n
let one_right = one_right + (sample21 gt half)
meas tran sample22 find v(q6) at=479.000n
let one_right = one_right + (sample22 gt half)
meas tran sample23 find v(q7) at=479.000n
let one_right = one_right + (sample23 gt half)
meas tran sample24 find v(q8) at=479.000n
let one_right = one_right + (sample24 gt half)
meas tran sample25 find v(q9) at=479.000n
let one_right = one_right + (sample25 gt half)
meas tran sample26 find v(q10) at=479.000n
let one_right = one_right + (sample26 gt half)
meas tran sample27 find v(q11) at=479.000n
let one_right = one_right + (sample27 gt half)
meas tran sample28 find v(q12) at=479.000n
let one_right = one_right + (sample28 gt half)
meas tran sample29 find v(q13) at=479.000n
let one_right = one_right + (sample29 gt half)
meas tran sample30 find v(q14) at=479.000n
let one_right = one_right + (sample30 gt half)
meas tran sample31 find v(q15) at=479.000n
let one_right = one_right + (sample31 gt half)
meas tran sample32 find v(q0) at=649.000n
let pattern_right = pattern_right + (sample32 gt half)
meas tran sample33 find v(q1) at=649.000n
let pattern_right = pattern_right + (sample33 gt half)
meas tran sample34 find v(q2) at=649.000n
let pattern_right = pattern_right + (sample34 gt half)
meas tran sample35 find v(q3) at=649.000n
let pattern_right = pattern_right + (sample35 gt half)
meas tran sample36 find v(q4) at=649.000n
let pattern_right = pattern_right + (sample36 gt half)
meas tran sample37 find v(q5) at=649.000n
let pattern_right = pattern_right + (sample37 gt half)
meas tran sample38 find v(q6) at=649.000n
let pattern_right = pattern_right + (sample38 gt half)
meas tran sample39 find v(q7) at=649.000n
let pattern_right = pattern_right + (sample39 gt half)
meas tran sample40 find v(q8) at=649.000n
let pattern_right = pattern_right + (sample40 gt half)
meas tran sample41 find v(q9) at=649.000n
let pattern_right = pattern_right + (sample41 gt half)
meas tran sample42 find v(q10) at=649.000n
let pattern_right = pattern_right + (sample42 gt half)
meas tran sample43 find v(q11) at=649.000n
let pattern_right = pattern_right + (sample43 gt half)
meas tran sample44 find v(q12) at=649.000n
let pattern_right = pattern_right + (sample44 gt half)
meas tran sample45 find v(q13) at=649.000n
let pattern_right = pattern_right + (sample45 gt half)
meas tran sample46 find v(q14) at=649.000n
let pattern_right = pattern_right + (sample46 gt half)
meas tran sample47 find v(q15) at=649.000n
let pattern_right = pattern_right + (sample47 gt half)
meas tran sample48 find v(q0) at=659.000n
let zero_right = zero_right + (sample48 lt half)
meas tran sample49 find v(q1) at=659.000n
let zero_right = zero_right + (sample49 lt half)
meas tran sample50 find v(q2) at=659.000n
let zero_right = zero_right + (sample50 lt half)
meas tran sample51 find v(q3) at=659.000n
let zero_right = zero_right + (sample51 lt half)
meas tran sample52 find v(q4) at=659.000n
let zero_right = zero_right + (sample52 lt half)
meas tran sample53 find v(q5) at=659.000n
let zero_right = zero_right + (sample53 lt half)
meas tran sample54 find v(q6) at=659.000n
let zero_right = zero_right + (sample54 lt half)
meas tran sample55 find v(q7) at=659.000n
let zero_right = zero_right + (sample55 lt half)
meas tran sample56 find v(q8) at=659.000n
let zero_right = zero_right + (sample56 lt half)
meas tran sample57 find v(q9) at=659.000n
let zero_right = zero_right + (sample57 lt half)
meas tran sample58 find v(q10) at=659.000n
let zero_right = zero_right + (sample58 lt half)
meas tran sample59 find v(q11) at=659.000n
let zero_right = zero_right + (sample59 lt half)
meas tran sample60 find v(q12) at=659.000n
let zero_right = zero_right + (sample60 lt half)
meas tran sample61 find v(q13) at=659.000n
let zero_right = zero_right + (sample61 lt half)
meas tran sample62 find v(q14) at=659.000n
let zero_right = zero_right + (sample62 lt half)
meas tran sample63 find v(q15) at=659.000n
let zero_right = zero_right + (sample63 lt half)
meas tran one_start when v(xdut.xcore.rwl7)=$&half rise=1
meas tran one_end when v(q0)=$&half rise=1 from=$&one_start
meas tran zero_start when v(xdut.xcore.rwl7)=$&half rise=2
meas tran zero_end when v(q0)=$&half fall=1 from=$&zero_start
let access_one_ns = (one_end - one_start)*1e9
let access_zero_ns = (zero_end - zero_start)*1e9
let t_access_ns = access_one_ns
if access_zero_ns gt access_one_ns
  let t_access_ns = access_zero_ns
end
echo "access_one_ns = $&access_one_ns"
echo "access_zero_ns = $&access_zero_ns"
echo "t_access_ns = $&t_access_ns"
let read_errors = 64 - pattern_right - one_right - zero_right
echo "read_errors = $&read_errors"
.endc
.end
