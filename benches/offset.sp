sense latch calibration by successive approximation, then offset in the read configuration of one column

.include cells/gc_column.spice

* mode 0 is a read, mode 1 a calibration strobe
.param mode=0 nudge=0 code4=1 code3=0 code2=0 code1=0 code0=0 dv=0.06
* hold the short 5 ns in calibration rather than a whole cycle, which keeps 200 samples within the
* CI time; the offsets moved by under 0.01 mV against 10 ns at tt
.param strobe_at={2n + 3n*mode}

* Tie every node to ground through 1 Tohm, or the operating point finds no solution at -40 C with
* the storage nodes of the cells floating.
.option rshunt=1e12

* supply
vdd vdd 0 {vdd}

* reference line, with the switches and bit lines of the other 15 columns during the short
vref vref_source 0 {vdd-dv}
rref vref_source vref 500
cref vref 0 40f $ estimated wire of the reference line and the INN ports of the other 15 columns
xothers_gate others_gate short vdd 0 sg13g2_inv_1
xothers vref others_gate others_bitline vdd sg13_lv_pmos w=4.5u l=0.13u $ the 15 other input shorts
cothers others_bitline 0 375f $ estimated bit lines of the other 15 columns

* Word lines low, stepped by at most 0.15 V just after the short opens, well below the threshold of the
* read-select devices at every corner. The step moves the floating bit line by up to about 6 mV through
* their overlap, which finds the offset at the calibration strobe.
vnudge nudge_source 0 pwl(0 0 {strobe_at} 0 {strobe_at+0.02n} {nudge})
rnudge nudge_source wl 100
vlow low_source 0 0
rlow low_source low 100
xcolumn wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ low low low low low low low low low low low low low low low low
+ low low low pre_n sae cal short trim4 trim3 trim2 trim1 trim0 vref q vdd 0 gc_column

* precharge, released at 1 ns in a read and held off through calibration
vpre pre_in 0 pwl(0 {vdd*mode} 0.9n {vdd*mode} 1n {vdd})
xpre1 pre_mid pre_in vdd 0 sg13g2_inv_1
xpre2 pre_n pre_mid vdd 0 sg13g2_inv_4
cpre pre_n 0 40f $ estimated wire and the precharge gates of the other 15 columns

* calibration controls, with the short open 100 ps before the strobe as through the decoder
vcal cal_in 0 {vdd*mode}
xcal cal cal_in vdd 0 sg13g2_buf_4
ccal cal 0 30f $ estimated wire and the CAL inputs of the other 15 latches
vshort short_in 0 pwl(0 {vdd*mode} {strobe_at-0.2n} {vdd*mode} {strobe_at-0.1n} 0)
xshort short short_in vdd 0 sg13g2_buf_4
cshort short 0 30f $ estimated wire and the SHORT inputs of the other 15 latches

* strobe through an inverter chain
vsae sae_in 0 pwl(0 {vdd} {strobe_at-0.1n} {vdd} {strobe_at} 0)
xsae1 sae_mid sae_in vdd 0 sg13g2_inv_2
xsae2 sae_b sae_mid vdd 0 sg13g2_inv_8
xsae3 sae sae_b vdd 0 sg13g2_inv_16
csae sae 0 380f $ estimated wire and the strobe inputs of the other 15 latches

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
save v(q) v(sae) v(xcolumn.rbl) v(vref) v(vdd) v(xcolumn.xlatch.inn_local)

* successive approximation as the sequencer runs it, bit 4 first, with CAL high
let code = 0
let weight = 16
let trial = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let stop = 0
let decision = 0
let half = 0
let final_code = 0
let left = 0
let lo = 0
let hi = 0
let left_lo = 0
let left_hi = 0
let mid = 0
let k = 0
let calibration_offset = 0
let codes = vector(2)
let spans = vector(2)
let rounds = vector(2)
let offsets = vector(2)
let c = 0
alterparam mode = 1
alterparam nudge = 0
alterparam dv = 0.06
while weight > 0.5
  let trial = code + weight
  let bit4 = floor(trial/16)
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  let bit0 = trial - 2*floor(trial/2)
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  tran 5p 6.5n 0 50p
  let half = 0.5*v(vdd)[0]
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let code = trial
  end
  let weight = weight/2
end
let final_code = code

* Offset seen at the calibration strobe, as the input difference just before the strobe at which Q flips,
* less the difference that the calibration itself leaves there. The INN device is taken at its own gate,
* because the other columns' shorts move the reference line for a moment as they open.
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
alterparam nudge = 0
reset
tran 5p 6.5n 0 50p
meas tran strobe_start when v(sae)=0.1 rise=1
let before = strobe_start - 20p
meas tran bitline find v(xcolumn.rbl) at=$&before
meas tran reference find v(xcolumn.xlatch.inn_local) at=$&before
let left = 1000*(bitline - reference)
let lo = -0.15
let hi = 0.15
let k = 0
while k < 9
  let mid = (lo + hi)/2
  alterparam nudge = $&mid
  reset
  tran 5p 6.5n 0 50p
  meas tran strobe_start when v(sae)=0.1 rise=1
  let before = strobe_start - 20p
  meas tran bitline find v(xcolumn.rbl) at=$&before
  meas tran reference find v(xcolumn.xlatch.inn_local) at=$&before
  let difference = 1000*(bitline - reference)
  let half = 0.5*v(vdd)[0]
  let decision = v(q)[length(v(q)) - 1]
  if decision > half
    let lo = mid
    let left_lo = difference
  else
    let hi = mid
    let left_hi = difference
  end
  let k = k + 1
end
let calibration_offset = (left_lo + left_hi)/2 - left

* read offset at the final code and at the mid code, by bisection on VREF
alterparam mode = 0
alterparam nudge = 0
let codes[0] = final_code
let codes[1] = 16
let spans[0] = 0.02
let spans[1] = 0.12
let rounds[0] = 9
let rounds[1] = 12
let c = 0
while c < 2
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
  let lo = -spans[c]
  let hi = spans[c]
  let k = 0
  while k < rounds[c]
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    tran 5p 3.5n 0 50p
    meas tran strobe_start when v(sae)=0.1 rise=1
    let before = strobe_start - 20p
    meas tran bitline find v(xcolumn.rbl) at=$&before
    let half = 0.5*v(vdd)[0]
    let decision = v(q)[length(v(q)) - 1]
    if decision > half
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let offsets[c] = 1000*(bitline - v(vdd)[0] + (lo + hi)/2)
  let c = c + 1
end

* The trimmed offset is judged by its magnitude, the signed value is printed beside it.
let offset_trimmed_signed = offsets[0]
let offset_trimmed = abs(offsets[0])
let offset_untrimmed = offsets[1]
let shift = calibration_offset - offset_trimmed_signed
echo "trim_code = $&final_code"
echo "offset_untrimmed_mv = $&offset_untrimmed"
echo "offset_trimmed_mv = $&offset_trimmed"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed"
echo "cal_read_shift_mv = $&shift"
echo "short_residual_mv = $&left"
.endc

.end
