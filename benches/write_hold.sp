write of a one and the storage level after the word line falls


* supplies
* Tie every node to ground through 1 Tohm, or the operating point finds no solution at -40 C with
* the storage nodes of the drawn column floating.
.option rshunt=1e12

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* host: word 0, data one, one write from 2n to 7n, data falling at the 0.5 ns hold limit
va3 a3_host 0 0
va2 a2_host 0 0
va1 a1_host 0 0
va0 a0_host 0 0
vre re_host 0 0
vsae sae_host 0 0
vcal cal_host 0 0
vshort short_host 0 0
vsae_cal sae_cal_host 0 0
vprecharge precharge_host 0 0
vwe we_host 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
vd d_host 0 pwl(0 0 0.5n 0 0.6n {vdd} 7.5n {vdd} 7.6n 0)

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
rd d_host d 100

* the unused word lines are held low, the sense sees only WWL0
xdecoder a3 a2 a1 a0 re we sae cal short sae_cal precharge
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0
+ wen pre_n sae_int vdd vss gc_decoder
xshift0 in0 wwl0 vdd vddh vss wwl_shifter

* the cell under test, word 0 of one column, trim at the mid code
xcolumn rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wwl0
+ d we wen pre_n sae_int cal short vdd vss vss vss vss vref q vdd vss gc_column
vvref vref_source 0 {vdd-0.06}
rvref vref_source vref 500

* the other 15 columns, gates lumped by width, wire from the drawn column
* word line 0: 15 write gates w=0.3u l=1u, 8.6 fF of wire each
xwwl_load vss wwl0 vss vss sg13_hv_nmos w=4.5u l=1u
cwwl_wire wwl0 vss 129f
* read word line 0: 15 read-select gates w=1u l=0.13u, 5 fF of wire each
xrwl_load vss rwl0 vss vss sg13_lv_nmos w=15u l=0.13u ng=2
crwl_wire rwl0 vss 75f
* WEN: 15 write-driver inputs (0.7u n, 0.5u p each), 4 fF of wire each
xwen_load_n vss wen vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2
xwen_load_p vdd wen vdd vdd sg13_lv_pmos w=7.5u l=0.13u
cwen_wire wen vss 60f
* PRE_N: 15 precharge devices, 4.2 fF of wire each
xpre_load vdd pre_n vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
cpre_wire pre_n vss 63f
* SAE_INT: 15 latch tails w=8u l=0.13u, 61 fF of wire each
xsae_load vss sae_int vss vss sg13_lv_nmos w=120u l=0.13u ng=16
csae_wire sae_int vss 912f
.control
set num_threads=1
tran 20p 28n
meas tran sn_written find v(xcolumn.xcell0.sn) at=6.95n
meas tran sn_after find v(xcolumn.xcell0.sn) at=27.05n
let vhalf = v(vdd)[0]/2
meas tran t_wen_hold trig v(wwl0) val=0.5 fall=1 targ v(wen) val=$&vhalf fall=1
let wen_hold_ns = t_wen_hold*1e9
let sn_after_write_v = sn_after
let sn_loss_mv = (sn_written - sn_after)*1e3
let sn_below_vdd_mv = (v(vdd)[0] - sn_after)*1e3
echo "sn_written_v = $&sn_written"
echo "sn_after_write_v = $&sn_after_write_v"
echo "sn_loss_mv = $&sn_loss_mv"
echo "sn_below_vdd_mv = $&sn_below_vdd_mv"
echo "wen_hold_ns = $&wen_hold_ns"
.endc
.end
