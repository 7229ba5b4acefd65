row path timing and address setup and hold

.param tsu=0.5n th=0.5n edge=100p
* cycle c has its enable high from 3n+10n*c to 8n+10n*c
.param ts0={3n-tsu} ts1={13n-tsu} ts2={23n-tsu} ts3={33n-tsu}
.param th0={8n+th} th1={18n+th} th2={28n+th} th3={38n+th}

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* address, park 0, access 15, park 6, access 9, park 12, access 3, park 10, access 5, park 0
va3 a3_host 0 pwl(0 0 {ts0} 0 {ts0+edge} {vdd} {th0} {vdd} {th0+edge} 0 {ts1} 0 {ts1+edge} {vdd}
+ {th1} {vdd} {th1+edge} {vdd} {ts2} {vdd} {ts2+edge} 0 {th2} 0 {th2+edge} {vdd} {ts3} {vdd} {ts3+edge} 0)
va2 a2_host 0 pwl(0 0 {ts0} 0 {ts0+edge} {vdd} {th0} {vdd} {th0+edge} {vdd} {ts1} {vdd} {ts1+edge} 0
+ {th1} 0 {th1+edge} {vdd} {ts2} {vdd} {ts2+edge} 0 {th2} 0 {th2+edge} 0 {ts3} 0 {ts3+edge} {vdd} {th3} {vdd} {th3+edge} 0)
va1 a1_host 0 pwl(0 0 {ts0} 0 {ts0+edge} {vdd} {th0} {vdd} {th0+edge} {vdd} {ts1} {vdd} {ts1+edge} 0
+ {th1} 0 {th1+edge} 0 {ts2} 0 {ts2+edge} {vdd} {th2} {vdd} {th2+edge} {vdd} {ts3} {vdd} {ts3+edge} 0)
va0 a0_host 0 pwl(0 0 {ts0} 0 {ts0+edge} {vdd} {th0} {vdd} {th0+edge} 0 {ts1} 0 {ts1+edge} {vdd}
+ {th1} {vdd} {th1+edge} 0 {ts2} 0 {ts2+edge} {vdd} {th2} {vdd} {th2+edge} 0 {ts3} 0 {ts3+edge} {vdd} {th3} {vdd} {th3+edge} 0)

* reads in cycles 0 and 2, writes in 1 and 3, all three blocked by CAL in cycle 4
vre re_host 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 23n 0 23.1n {vdd} 28n {vdd} 28.1n 0
+ 43n 0 43.1n {vdd} 48n {vdd} 48.1n 0)
vsae sae_host 0 pwl(0 0 4.2n 0 4.3n {vdd} 8n {vdd} 8.1n 0 24.2n 0 24.3n {vdd} 28n {vdd} 28.1n 0
+ 44.2n 0 44.3n {vdd} 48n {vdd} 48.1n 0)
vwe we_host 0 pwl(0 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0 33n 0 33.1n {vdd} 38n {vdd} 38.1n 0
+ 43n 0 43.1n {vdd} 48n {vdd} 48.1n 0)

* calibration: CAL over cycle 4, then one short and one strobe
vcal cal_host 0 pwl(0 0 41n 0 41.1n {vdd} 58n {vdd} 58.1n 0)
vshort short_host 0 pwl(0 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0)
vsae_cal sae_cal_host 0 pwl(0 0 52n 0 52.1n {vdd} 54n {vdd} 54.1n 0)
vprecharge precharge_host 0 0

* host source impedance
ra3 a3_host a3 100
ra2 a2_host a2 100
ra1 a1_host a1 100
ra0 a0_host a0 100
rre re_host re 100
rwe we_host we 100
rsae sae_host sae 100
rcal cal_host cal 100
rshort short_host short 100
rsae_cal sae_cal_host sae_cal 100
rprecharge precharge_host precharge 100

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

* read word lines: 16 read-select gates w=1u l=0.13u each, lumped by width, and 16 fF of estimated wire
xrload15 vss rwl15 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload14 vss rwl14 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload13 vss rwl13 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload12 vss rwl12 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload11 vss rwl11 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload10 vss rwl10 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload9 vss rwl9 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload8 vss rwl8 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload7 vss rwl7 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload6 vss rwl6 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload5 vss rwl5 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload4 vss rwl4 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload3 vss rwl3 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload2 vss rwl2 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload1 vss rwl1 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xrload0 vss rwl0 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
crwire15 rwl15 vss 16f
crwire14 rwl14 vss 16f
crwire13 rwl13 vss 16f
crwire12 rwl12 vss 16f
crwire11 rwl11 vss 16f
crwire10 rwl10 vss 16f
crwire9 rwl9 vss 16f
crwire8 rwl8 vss 16f
crwire7 rwl7 vss 16f
crwire6 rwl6 vss 16f
crwire5 rwl5 vss 16f
crwire4 rwl4 vss 16f
crwire3 rwl3 vss 16f
crwire2 rwl2 vss 16f
crwire1 rwl1 vss 16f
crwire0 rwl0 vss 16f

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

* 16 latch tails w=4u l=0.13u, lumped, and 30 fF of estimated wire
xsae_load vss sae_int vss vss sg13_lv_nmos w=64u l=0.13u ng=8
csae_wire sae_int vss 30f
* 16 precharge gates w=2u l=0.13u, lumped, and 16 fF of estimated wire
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
cpre_wire pre_n vss 16f
* 16 write-driver inputs of about 1.5 um of gate, split 1:2 n to p, and 16 fF of estimated wire
xwen_load_n vss wen vss vss sg13_lv_nmos w=8u l=0.13u
xwen_load_p vdd wen vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
cwen_wire wen vss 16f

.control
set num_threads=1

* The first run is at the datasheet setup and hold and gives the timing
* figures. Seven more bisect setup and hold together between -0.5 and 1.5 ns,
* since each has its own windows. A line counts as glitched above a tenth of
* its supply. Loop state is kept in variables, because vectors die with their plot.
set setup_datasheet = 0.5e-9
set hold_datasheet = 0.5e-9
set selected = ( 15 9 3 5 )
set reading = ( 1 0 1 0 )
set setup_fail = -0.5e-9
set setup_pass = 1.5e-9
set hold_fail = -0.5e-9
set hold_pass = 1.5e-9
set iteration = 0
repeat 8
  if $iteration = 0
    set setup_now = $setup_datasheet
    set hold_now = $hold_datasheet
  else
    let middle = ($setup_fail + $setup_pass)/2
    set setup_now = "$&middle"
    let middle = ($hold_fail + $hold_pass)/2
    set hold_now = "$&middle"
  end
  alterparam tsu = $setup_now
  alterparam th = $hold_now
  reset
  if $iteration = 0
    tran 20p 62n
  else
    tran 20p 42n
  end
  let vdd_now = v(vdd)[0]
  let vddh_now = v(vddh)[0]

  * unselected word lines around each enable edge
  let worst_setup = 0
  let worst_hold = 0
  foreach c 1 2 3 4
    let rise = 3e-9 + 10e-9*($c - 1)
    let fall = rise + 5e-9
    let row = $selected[$c]
    let read_cycle = $reading[$c]
    let read_setup = (time ge (rise - 2.5e-9)) * (time le (fall - 0.7e-9))
    let read_hold = (time ge (fall - 0.7e-9)) * (time le (fall + 3e-9))
    let write_setup = (time ge (rise - 2.5e-9)) * (time le fall)
    let write_hold = (time ge fall) * (time le (fall + 3.5e-9))
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let own = ($r = row) * read_cycle
      if own = 0
        let peak = vecmax(v(rwl$r) * read_setup)/vdd_now
        if peak > worst_setup
          let worst_setup = peak
        end
        let peak = vecmax(v(rwl$r) * read_hold)/vdd_now
        if peak > worst_hold
          let worst_hold = peak
        end
      end
      let own = ($r = row) * (1 - read_cycle)
      if own = 0
        let peak = vecmax(v(wwl$r) * write_setup)/vddh_now
        if peak > worst_setup
          let worst_setup = peak
        end
        let peak = vecmax(v(wwl$r) * write_hold)/vddh_now
        if peak > worst_hold
          let worst_hold = peak
        end
      end
    end
  end

  if $iteration = 0
    let vhalf = vdd_now/2
    let vhhalf = vddh_now/2

    * read path
    meas tran t_rwl_rise trig v(re) val=$&vhalf rise=1 targ v(rwl15) val=$&vhalf rise=1
    meas tran t_rwl_fall trig v(re) val=$&vhalf fall=1 targ v(rwl15) val=$&vhalf fall=1
    meas tran t_pre_n_rise trig v(re) val=$&vhalf rise=1 targ v(pre_n) val=$&vhalf rise=1
    meas tran t_pre_n_fall trig v(re) val=$&vhalf fall=1 targ v(pre_n) val=$&vhalf fall=1
    meas tran t_sae_rise trig v(sae) val=$&vhalf rise=1 targ v(sae_int) val=$&vhalf rise=1
    meas tran t_sae_fall trig v(sae) val=$&vhalf fall=1 targ v(sae_int) val=$&vhalf fall=1

    * write path
    meas tran t_wwl_rise trig v(we) val=$&vhalf rise=1 targ v(wwl9) val=$&vhhalf rise=1
    meas tran t_wwl_fall trig v(we) val=$&vhalf fall=1 targ v(wwl9) val=$&vhhalf fall=1
    meas tran t_wen_rise trig v(we) val=$&vhalf rise=1 targ v(wen) val=$&vhalf rise=1
    meas tran t_wen_hold1 trig v(wwl9) val=0.5 fall=1 targ v(wen) val=$&vhalf fall=1
    meas tran t_wen_hold2 trig v(wwl5) val=0.5 fall=1 targ v(wen) val=$&vhalf fall=2
    meas tran v_wwl_at_wen1 find v(wwl9) when v(wen)=$&vhalf fall=1
    meas tran v_wwl_at_wen2 find v(wwl5) when v(wen)=$&vhalf fall=2

    * calibration
    meas tran t_sae_cal trig v(sae_cal) val=$&vhalf rise=1 targ v(sae_int) val=$&vhalf rise=3
    meas tran t_short_strobe trig v(short) val=$&vhalf fall=1 targ v(sae_int) val=$&vhalf rise=3
    meas tran v_pre_n_cal min v(pre_n) from=42n to=57n
    meas tran v_sae_int_cal max v(sae_int) from=42n to=51n
    meas tran v_wen_cal max v(wen) from=42n to=51n
    let blocked = (time ge 42e-9) * (time le 51e-9)
    let v_line_cal = 0
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let peak = vecmax(v(rwl$r) * blocked)
      if peak > v_line_cal
        let v_line_cal = peak
      end
      let peak = vecmax(v(wwl$r) * blocked)
      if peak > v_line_cal
        let v_line_cal = peak
      end
    end

    * static currents, WWL9 high and settled, then idle
    meas tran i_write avg i(vdd) from=16n to=17.8n
    meas tran i_idle avg i(vdd) from=21n to=21.9n
    meas tran ih_write avg i(vddh) from=16n to=17.8n
    meas tran ih_idle avg i(vddh) from=21n to=21.9n

    let rwl_rise_ns = t_rwl_rise*1e9
    let rwl_fall_ns = t_rwl_fall*1e9
    let pre_n_rise_ns = t_pre_n_rise*1e9
    let pre_n_fall_ns = t_pre_n_fall*1e9
    let sae_rise_ns = t_sae_rise*1e9
    let sae_fall_ns = t_sae_fall*1e9
    let wwl_rise_ns = t_wwl_rise*1e9
    let wwl_fall_ns = t_wwl_fall*1e9
    let wen_rise_ns = t_wen_rise*1e9
    let wen_hold_ns = min(t_wen_hold1, t_wen_hold2)*1e9
    let wwl_at_wen_fall_mv = max(v_wwl_at_wen1, v_wwl_at_wen2)*1e3
    let sae_cal_ns = t_sae_cal*1e9
    let short_to_strobe_ns = t_short_strobe*1e9
    let sense_static_ua = (i_idle - i_write)*1e6
    let vddh_static_na = max(abs(ih_write), abs(ih_idle))*1e9
    let glitch_datasheet_pct = max(worst_setup, worst_hold)*100
    echo "rwl_rise_ns = $&rwl_rise_ns"
    echo "rwl_fall_ns = $&rwl_fall_ns"
    echo "pre_n_rise_ns = $&pre_n_rise_ns"
    echo "pre_n_fall_ns = $&pre_n_fall_ns"
    echo "sae_rise_ns = $&sae_rise_ns"
    echo "sae_fall_ns = $&sae_fall_ns"
    echo "wwl_rise_ns = $&wwl_rise_ns"
    echo "wwl_fall_ns = $&wwl_fall_ns"
    echo "wen_rise_ns = $&wen_rise_ns"
    echo "wen_hold_ns = $&wen_hold_ns"
    echo "wwl_at_wen_fall_mv = $&wwl_at_wen_fall_mv"
    echo "sae_cal_ns = $&sae_cal_ns"
    echo "short_to_strobe_ns = $&short_to_strobe_ns"
    echo "pre_n_during_cal_v = $&v_pre_n_cal"
    echo "sae_int_during_cal_v = $&v_sae_int_cal"
    echo "wen_during_cal_v = $&v_wen_cal"
    echo "line_during_cal_v = $&v_line_cal"
    echo "sense_static_ua = $&sense_static_ua"
    echo "vddh_static_na = $&vddh_static_na"
    echo "glitch_at_datasheet_pct = $&glitch_datasheet_pct"
  else
    if worst_setup < 0.1
      set setup_pass = $setup_now
    else
      set setup_fail = $setup_now
    end
    if worst_hold < 0.1
      set hold_pass = $hold_now
    else
      set hold_fail = $hold_now
    end
  end
  let next = $iteration + 1
  set iteration = "$&next"
end

let setup_needed_ns = $setup_pass*1e9
let hold_needed_ns = $hold_pass*1e9
let setup_margin_ns = ($setup_datasheet - $setup_pass)*1e9
let hold_margin_ns = ($hold_datasheet - $hold_pass)*1e9
echo "setup_needed_ns = $&setup_needed_ns"
echo "hold_needed_ns = $&hold_needed_ns"
echo "setup_margin_ns = $&setup_margin_ns"
echo "hold_margin_ns = $&hold_margin_ns"
.endc
.end
