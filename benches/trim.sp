sense latch offset at trim codes 0, 16 and 31, read configuration of one column

.include cells/gc_column.spice

.param dv=0 swing=0 code4=1 code3=0 code2=0 code1=0 code0=0

* Tie every node to ground through 1 Tohm, or the operating point finds no solution at -40 C with
* the storage nodes of the cells floating.
.option rshunt=1e12

* supply
vdd vdd 0 {vdd}

* reference line, moved by swing between strobes for the decision time
vref vref_source 0 pwl(0 {vdd-dv} 3.4n {vdd-dv} 3.5n {vdd-dv-swing} 6.4n {vdd-dv-swing} 6.5n {vdd-dv})
rref vref_source vref 500
cref vref 0 40f $ estimated wire of the reference line and the INN ports of the other 15 columns

* word lines, data and write enable held low by their drivers
vlow low_source 0 0
rlow low_source low 100
xcolumn low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ low low low pre_n sae cal short trim4 trim3 trim2 trim1 trim0 vref q vdd 0 gc_column

* precharge, released at 1, 4 and 7 ns
vpre pre_in 0 pwl(0 0 0.9n 0 1n {vdd} 3.2n {vdd} 3.3n 0 3.9n 0 4n {vdd} 6.2n {vdd} 6.3n 0 6.9n 0 7n {vdd})
xpre1 pre_mid pre_in vdd 0 sg13g2_inv_1
xpre2 pre_n pre_mid vdd 0 sg13g2_inv_4
cpre pre_n 0 40f $ estimated wire and the precharge gates of the other 15 columns

* strobes at 2, 5 and 8 ns through an inverter chain
vsae sae_in 0 pwl(0 {vdd} 1.9n {vdd} 2n 0 2.9n 0 3n {vdd} 4.9n {vdd} 5n 0 5.9n 0 6n {vdd} 7.9n {vdd} 8n 0)
xsae1 sae_mid sae_in vdd 0 sg13g2_inv_2
xsae2 sae_b sae_mid vdd 0 sg13g2_inv_8
xsae3 sae sae_b vdd 0 sg13g2_inv_16
csae sae 0 380f $ estimated wire and the strobe inputs of the other 15 latches

* calibration controls idle
vcal cal_in 0 0
xcal cal cal_in vdd 0 sg13g2_buf_4
ccal cal 0 30f $ estimated wire and the CAL inputs of the other 15 latches
vshort short_in 0 0
xshort short short_in vdd 0 sg13g2_buf_4
cshort short 0 30f $ estimated wire and the SHORT inputs of the other 15 latches

* trim code from the sequencer
vt4 trim4_in 0 {code4*vdd}
vt3 trim3_in 0 {code3*vdd}
vt2 trim2_in 0 {code2*vdd}
vt1 trim1_in 0 {code1*vdd}
vt0 trim0_in 0 {code0*vdd}
xt4 trim4 trim4_in vdd 0 sg13g2_buf_1
xt3 trim3 trim3_in vdd 0 sg13g2_buf_1
xt2 trim2 trim2_in vdd 0 sg13g2_buf_1
xt1 trim1 trim1_in vdd 0 sg13g2_buf_1
xt0 trim0 trim0_in vdd 0 sg13g2_buf_1

* output load
xload q_out q vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(q) v(sae) v(xcolumn.rbl) v(vref) v(vdd)

* Each code is a bisection on VREF until Q flips. The offset is V(INP) - V(INN) at the flip, taken just
* before the strobe, so the bit line's own precharge step does not count as latch offset.
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let offsets = vector(3)
let c = 0
while c < 3
  let code = codes[c]
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  let lo = -0.12
  let hi = 0.12
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    tran 5p 3.5n 0 50p
    meas tran strobe_start when v(sae)=0.1 rise=1
    let before = strobe_start - 20p
    meas tran bitline find v(xcolumn.rbl) at=$&before
    let decision = v(q)[length(v(q)) - 1]
    if decision > 0.5*v(vdd)[0]
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let offsets[c] = 1000*(bitline - v(vdd)[0] + (lo + hi)/2)
  let c = c + 1
end

let offset_code0 = offsets[0]
let offset_code16 = offsets[1]
let offset_code31 = offsets[2]
let step = (offset_code0 - offset_code31)/31
* Take the range from zero, not from the mid code, so that the systematic offset, kickback of the
* shared reference included, counts against the side it uses up.
let range_up = offset_code0
let range_down = -offset_code31
let trim_range = range_up
if range_down < range_up
  let trim_range = range_down
end
echo "offset_code0_mv = $&offset_code0"
echo "offset_code16_mv = $&offset_code16"
echo "offset_code31_mv = $&offset_code31"
echo "step_mv = $&step"
echo "trim_range_mv = $&trim_range"

* Decision time at 100 mV, mid code: the first strobe sets Q, the second clears it and the third sets it again.
alterparam code4 = 1
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
let first = -0.1 - (bitline - v(vdd)[0])
alterparam dv = $&first
alterparam swing = 0.2
reset
tran 5p 9.5n 0 50p
let half = v(vdd)[0]/2
meas tran strobe_clear when v(sae)=$&half rise=2
meas tran cleared when v(q)=$&half fall=1 td=4n
meas tran strobe_set when v(sae)=$&half rise=3
meas tran set when v(q)=$&half rise=1 td=7n
let decision = cleared - strobe_clear
if set - strobe_set > decision
  let decision = set - strobe_set
end
let decision_ns = 1e9*decision
echo "decision_ns = $&decision_ns"
.endc

.end
