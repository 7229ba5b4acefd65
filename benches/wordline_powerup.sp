write word lines while the supplies ramp

* supply program
* vdd_first=1 swaps the two ramps and 0.5 starts them together. brownout=1 takes VDD to 0 and back
* once both are up.
.param ramp=1u start=0.1u vdd_first=0 brownout=0
.param vddh_start={start+vdd_first*ramp} vdd_start={start+(1-vdd_first)*ramp}
.param drop_start={start+2*ramp+0.5u}

vvddh vddh 0 pwl(0 0 {vddh_start} 0 {vddh_start+ramp} {vddh})
vvdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start+ramp} {vdd} {drop_start} {vdd}
+ {drop_start+ramp} {vdd*(1-brownout)} {drop_start+2*ramp} {vdd})
vss vss 0 0

* host pins held low from the VDD domain through 100 ohm
ra3 a3 vss 100
ra2 a2 vss 100
ra1 a1 vss 100
ra0 a0 vss 100
rre re vss 100
rwe we vss 100
rsae sae vss 100
rcal cal vss 100
rshort short vss 100
rsae_cal sae_cal vss 100
rprecharge precharge vss 100

xdecoder a3 a2 a1 a0 re we sae cal short sae_cal precharge
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0
+ wen pre_n sae_int vdd vss gc_decoder

xshift15 in15 wwl15 vdd vddh vss wwl_shifter
xshift14 in14 wwl14 vdd vddh vss wwl_shifter
xshift13 in13 wwl13 vdd vddh vss wwl_shifter
xshift12 in12 wwl12 vdd vddh vss wwl_shifter
xshift11 in11 wwl11 vdd vddh vss wwl_shifter
xshift10 in10 wwl10 vdd vddh vss wwl_shifter
xshift9 in9 wwl9 vdd vddh vss wwl_shifter
xshift8 in8 wwl8 vdd vddh vss wwl_shifter
xshift7 in7 wwl7 vdd vddh vss wwl_shifter
xshift6 in6 wwl6 vdd vddh vss wwl_shifter
xshift5 in5 wwl5 vdd vddh vss wwl_shifter
xshift4 in4 wwl4 vdd vddh vss wwl_shifter
xshift3 in3 wwl3 vdd vddh vss wwl_shifter
xshift2 in2 wwl2 vdd vddh vss wwl_shifter
xshift1 in1 wwl1 vdd vddh vss wwl_shifter
xshift0 in0 wwl0 vdd vddh vss wwl_shifter

* write word lines: 16 write gates w=0.3u l=1u each, lumped by width, and 16 fF of estimated wire
xwload15 vss wwl15 vss vss sg13_hv_nmos w=4.8u l=1u
xwload14 vss wwl14 vss vss sg13_hv_nmos w=4.8u l=1u
xwload13 vss wwl13 vss vss sg13_hv_nmos w=4.8u l=1u
xwload12 vss wwl12 vss vss sg13_hv_nmos w=4.8u l=1u
xwload11 vss wwl11 vss vss sg13_hv_nmos w=4.8u l=1u
xwload10 vss wwl10 vss vss sg13_hv_nmos w=4.8u l=1u
xwload9 vss wwl9 vss vss sg13_hv_nmos w=4.8u l=1u
xwload8 vss wwl8 vss vss sg13_hv_nmos w=4.8u l=1u
xwload7 vss wwl7 vss vss sg13_hv_nmos w=4.8u l=1u
xwload6 vss wwl6 vss vss sg13_hv_nmos w=4.8u l=1u
xwload5 vss wwl5 vss vss sg13_hv_nmos w=4.8u l=1u
xwload4 vss wwl4 vss vss sg13_hv_nmos w=4.8u l=1u
xwload3 vss wwl3 vss vss sg13_hv_nmos w=4.8u l=1u
xwload2 vss wwl2 vss vss sg13_hv_nmos w=4.8u l=1u
xwload1 vss wwl1 vss vss sg13_hv_nmos w=4.8u l=1u
xwload0 vss wwl0 vss vss sg13_hv_nmos w=4.8u l=1u
cwwire15 wwl15 vss 16f
cwwire14 wwl14 vss 16f
cwwire13 wwl13 vss 16f
cwwire12 wwl12 vss 16f
cwwire11 wwl11 vss 16f
cwwire10 wwl10 vss 16f
cwwire9 wwl9 vss 16f
cwwire8 wwl8 vss 16f
cwwire7 wwl7 vss 16f
cwwire6 wwl6 vss 16f
cwwire5 wwl5 vss 16f
cwwire4 wwl4 vss 16f
cwwire3 wwl3 vss 16f
cwwire2 wwl2 vss 16f
cwwire1 wwl1 vss 16f
cwwire0 wwl0 vss 16f

.control
set num_threads=1
* Cap the step at 5 ns, or the solver strides over the ramps in 100 ns steps.
tran 1n 5.1u 0 5n

* highest of the sixteen lines at each point
let top = v(wwl0)
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let higher = v(wwl$r) gt top
  let top = top + higher*(v(wwl$r) - top)
end

* judged while VDD is below 90% of its final value
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let vddh_final = v(vddh)[length(v(vddh)) - 1]
let window = v(vdd) lt 0.9*vdd_final
let judged = window*top - (1 - window)*10
let wwl_max = vecmax(judged)
let at_peak = judged ge wwl_max
let peak_time = vecmax(at_peak*time)
let wwl_max_time_us = peak_time*1e6
meas tran vdd_at_peak find v(vdd) at=$&peak_time
meas tran vddh_at_peak find v(vddh) at=$&peak_time

* the same while either supply is low, and once both are first up (the brown-out, if any)
let either = (window + (v(vddh) lt 0.9*vddh_final)) gt 0
let wwl_either_max = vecmax(either*top - (1 - either)*10)
let both = (v(vdd) ge 0.9*vdd_final)*(v(vddh) ge 0.9*vddh_final)
let both_up = vecmin(both*time + (1 - both))
let late = time ge both_up
let wwl_late_max = vecmax(late*top - (1 - late)*10)
echo "wwl_max_v = $&wwl_max"
echo "wwl_max_time_us = $&wwl_max_time_us"
echo "vdd_at_wwl_max_v = $&vdd_at_peak"
echo "vddh_at_wwl_max_v = $&vddh_at_peak"
echo "wwl_either_low_max_v = $&wwl_either_max"
echo "wwl_after_ramps_max_v = $&wwl_late_max"
.endc
.end
