offset: extracted column calibrated by the co-simulated sequencer, flip point found by reads
* typed out by benches/make_offset_reads.py; edit that, not this deck
* Take the column as Magic extracts it, not signoff's netlist. The merged column drops the drain charge
* of the unit strips of the trim legs, and that charge moves the latch's flip point.
.include $ROOT/build/extracted/gc_column.spice
* Take the whole decoder. Its lines on the strobe and on word 0's read alone moved one sample's trimmed
* flip point by 0.6 mV, and the whole decoder costs a tenth more CPU than those lines with their loads.
.include $ROOT/cells/gc_decoder.spice

* Put the column first, because ngspice draws the mismatch of each device in netlist order, so that
* its sample does not change with the bench's other parts.
* column 0, its write word lines held low
xcolumn rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 low low wen pre_n sae_int cal short trim4 trim3 trim2 trim1 trim0 vref
+ q0 vdd 0 gc_column
* every word holding a zero
.ic v(xcolumn.xcell0_sn)=0 v(xcolumn.xcell1_sn)=0 v(xcolumn.xcell2_sn)=0 v(xcolumn.xcell3_sn)=0
+ v(xcolumn.xcell4_sn)=0 v(xcolumn.xcell5_sn)=0 v(xcolumn.xcell6_sn)=0 v(xcolumn.xcell7_sn)=0
+ v(xcolumn.xcell8_sn)=0 v(xcolumn.xcell9_sn)=0 v(xcolumn.xcell10_sn)=0 v(xcolumn.xcell11_sn)=0
+ v(xcolumn.xcell12_sn)=0 v(xcolumn.xcell13_sn)=0 v(xcolumn.xcell14_sn)=0 v(xcolumn.xcell15_sn)=0

* ideal supply
vvdd vdd 0 {vdd}

* reference from a 500 ohm source
vvref vref_source 0 pwl(0.000n {vdd-0.0600})
rvref vref_source vref 500

* sequencer clock, stopped once BUSY is low, and reset, held again for the untrimmed search
vclk clk_source 0 pwl(0.000n 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0 15.000n 0 15.100n {vdd}
+ 20.000n {vdd} 20.100n 0 25.000n 0 25.100n {vdd} 30.000n {vdd} 30.100n 0 35.000n 0 35.100n {vdd}
+ 40.000n {vdd} 40.100n 0 45.000n 0 45.100n {vdd} 50.000n {vdd} 50.100n 0 55.000n 0 55.100n {vdd}
+ 60.000n {vdd} 60.100n 0 65.000n 0 65.100n {vdd} 70.000n {vdd} 70.100n 0 75.000n 0 75.100n {vdd}
+ 80.000n {vdd} 80.100n 0 85.000n 0 85.100n {vdd} 90.000n {vdd} 90.100n 0 95.000n 0 95.100n {vdd}
+ 100.000n {vdd} 100.100n 0 105.000n 0 105.100n {vdd} 110.000n {vdd} 110.100n 0 115.000n 0 115.100n
+ {vdd} 120.000n {vdd} 120.100n 0 125.000n 0 125.100n {vdd} 130.000n {vdd} 130.100n 0 135.000n 0
+ 135.100n {vdd} 140.000n {vdd} 140.100n 0 145.000n 0 145.100n {vdd} 150.000n {vdd} 150.100n 0
+ 155.000n 0 155.100n {vdd} 160.000n {vdd} 160.100n 0)
rclk clk_source clk 100
vrst rst_source 0 pwl(0.000n 0 2.000n 0 2.100n {vdd} 246.500n {vdd} 246.600n 0)
rrst rst_source rst_n 100

* host pins through 100 ohm
vre re_source 0 pwl(0.000n 0 155.000n 0 155.100n {vdd} 160.000n {vdd} 160.100n 0 165.000n 0 165.100n
+ {vdd} 170.000n {vdd} 170.100n 0 175.000n 0 175.100n {vdd} 180.000n {vdd} 180.100n 0 185.000n 0
+ 185.100n {vdd} 190.000n {vdd} 190.100n 0 195.000n 0 195.100n {vdd} 200.000n {vdd} 200.100n 0
+ 205.000n 0 205.100n {vdd} 210.000n {vdd} 210.100n 0 215.000n 0 215.100n {vdd} 220.000n {vdd}
+ 220.100n 0 225.000n 0 225.100n {vdd} 230.000n {vdd} 230.100n 0 235.000n 0 235.100n {vdd} 240.000n
+ {vdd} 240.100n 0 255.000n 0 255.100n {vdd} 260.000n {vdd} 260.100n 0 265.000n 0 265.100n {vdd}
+ 270.000n {vdd} 270.100n 0 275.000n 0 275.100n {vdd} 280.000n {vdd} 280.100n 0 285.000n 0 285.100n
+ {vdd} 290.000n {vdd} 290.100n 0 295.000n 0 295.100n {vdd} 300.000n {vdd} 300.100n 0 305.000n 0
+ 305.100n {vdd} 310.000n {vdd} 310.100n 0 315.000n 0 315.100n {vdd} 320.000n {vdd} 320.100n 0
+ 325.000n 0 325.100n {vdd} 330.000n {vdd} 330.100n 0 335.000n 0 335.100n {vdd} 340.000n {vdd}
+ 340.100n 0)
rre re_source re 100
vsae sae_source 0 pwl(0.000n 0 156.200n 0 156.300n {vdd} 160.000n {vdd} 160.100n 0 166.200n 0
+ 166.300n {vdd} 170.000n {vdd} 170.100n 0 176.200n 0 176.300n {vdd} 180.000n {vdd} 180.100n 0
+ 186.200n 0 186.300n {vdd} 190.000n {vdd} 190.100n 0 196.200n 0 196.300n {vdd} 200.000n {vdd}
+ 200.100n 0 206.200n 0 206.300n {vdd} 210.000n {vdd} 210.100n 0 216.200n 0 216.300n {vdd} 220.000n
+ {vdd} 220.100n 0 226.200n 0 226.300n {vdd} 230.000n {vdd} 230.100n 0 236.200n 0 236.300n {vdd}
+ 240.000n {vdd} 240.100n 0 256.200n 0 256.300n {vdd} 260.000n {vdd} 260.100n 0 266.200n 0 266.300n
+ {vdd} 270.000n {vdd} 270.100n 0 276.200n 0 276.300n {vdd} 280.000n {vdd} 280.100n 0 286.200n 0
+ 286.300n {vdd} 290.000n {vdd} 290.100n 0 296.200n 0 296.300n {vdd} 300.000n {vdd} 300.100n 0
+ 306.200n 0 306.300n {vdd} 310.000n {vdd} 310.100n 0 316.200n 0 316.300n {vdd} 320.000n {vdd}
+ 320.100n 0 326.200n 0 326.300n {vdd} 330.000n {vdd} 330.100n 0 336.200n 0 336.300n {vdd} 340.000n
+ {vdd} 340.100n 0)
rsae sae_source sae 100
* address of word 0, data and WE held low
vlow low 0 0

* sequencer, its wrapper typed out for one column
xsequencer vdd 0 clk rst_n q0 cal short sae_cal precharge trim4 trim3 trim2 trim1 trim0 busy
+ cal_sequencer_column

* row path, write word lines held low
xdecoder low low low low re low sae cal short sae_cal precharge 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 wwl_in15
+ wwl_in14 wwl_in13 wwl_in12 wwl_in11 wwl_in10 wwl_in9 wwl_in8 wwl_in7 wwl_in6 wwl_in5 wwl_in4
+ wwl_in3 wwl_in2 wwl_in1 wwl_in0 wen pre_n sae_int vdd 0 gc_decoder

* read word lines: 15 read-select gates and the extracted wiring of 15 columns
xrwl_load15 0 rwl15 0 0 sg13_lv_nmos w=15u l=0.13u
crwl15_wire rwl15 0 47.6f
xrwl_load14 0 rwl14 0 0 sg13_lv_nmos w=15u l=0.13u
crwl14_wire rwl14 0 47.6f
xrwl_load13 0 rwl13 0 0 sg13_lv_nmos w=15u l=0.13u
crwl13_wire rwl13 0 47.6f
xrwl_load12 0 rwl12 0 0 sg13_lv_nmos w=15u l=0.13u
crwl12_wire rwl12 0 47.6f
xrwl_load11 0 rwl11 0 0 sg13_lv_nmos w=15u l=0.13u
crwl11_wire rwl11 0 47.6f
xrwl_load10 0 rwl10 0 0 sg13_lv_nmos w=15u l=0.13u
crwl10_wire rwl10 0 47.6f
xrwl_load9 0 rwl9 0 0 sg13_lv_nmos w=15u l=0.13u
crwl9_wire rwl9 0 47.6f
xrwl_load8 0 rwl8 0 0 sg13_lv_nmos w=15u l=0.13u
crwl8_wire rwl8 0 47.6f
xrwl_load7 0 rwl7 0 0 sg13_lv_nmos w=15u l=0.13u
crwl7_wire rwl7 0 47.6f
xrwl_load6 0 rwl6 0 0 sg13_lv_nmos w=15u l=0.13u
crwl6_wire rwl6 0 47.6f
xrwl_load5 0 rwl5 0 0 sg13_lv_nmos w=15u l=0.13u
crwl5_wire rwl5 0 47.6f
xrwl_load4 0 rwl4 0 0 sg13_lv_nmos w=15u l=0.13u
crwl4_wire rwl4 0 47.6f
xrwl_load3 0 rwl3 0 0 sg13_lv_nmos w=15u l=0.13u
crwl3_wire rwl3 0 47.6f
xrwl_load2 0 rwl2 0 0 sg13_lv_nmos w=15u l=0.13u
crwl2_wire rwl2 0 47.6f
xrwl_load1 0 rwl1 0 0 sg13_lv_nmos w=15u l=0.13u
crwl1_wire rwl1 0 47.6f
xrwl_load0 0 rwl0 0 0 sg13_lv_nmos w=15u l=0.13u
crwl0_wire rwl0 0 47.6f
* each row's RWL against its WWL in 15 columns
crow_coupling15 rwl15 0 25.9f
crow_coupling14 rwl14 0 25.9f
crow_coupling13 rwl13 0 25.9f
crow_coupling12 rwl12 0 25.9f
crow_coupling11 rwl11 0 25.9f
crow_coupling10 rwl10 0 25.9f
crow_coupling9 rwl9 0 25.9f
crow_coupling8 rwl8 0 25.9f
crow_coupling7 rwl7 0 25.9f
crow_coupling6 rwl6 0 25.9f
crow_coupling5 rwl5 0 25.9f
crow_coupling4 rwl4 0 25.9f
crow_coupling3 rwl3 0 25.9f
crow_coupling2 rwl2 0 25.9f
crow_coupling1 rwl1 0 25.9f
crow_coupling0 rwl0 0 25.9f
* PRE_N: release inverters of 15 precharges; their precharge devices are below
xpre_load_p vdd pre_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xpre_load_n 0 pre_n 0 0 sg13_lv_nmos w=2.25u l=0.13u
cpre_n_wire pre_n 0 64.5f
* SAE_INT: 15 latch tails, strobe feet and resets, the compensators, and the extracted wiring
xsae_load_n 0 sae_int 0 0 sg13_lv_nmos w=408u l=0.13u
xsae_load_p vdd sae_int vdd vdd sg13_lv_pmos w=49.5u l=0.13u
xsae_load_comp sae_int vdd sae_int 0 sg13_lv_nmos w=33u l=0.25u
csae_int_wire sae_int 0 1129.5f
* CAL: half-step drivers of 15 latches
xcal_load_n 0 cal 0 0 sg13_lv_nmos w=2.25u l=0.13u
xcal_load_p vdd cal vdd vdd sg13_lv_pmos w=4.5u l=0.13u
ccal_wire cal 0 51.0f
* SHORT: short drivers of 15 latches
xshort_bar_n short_bar_others short 0 0 sg13_lv_nmos w=9u l=0.13u
xshort_bar_p short_bar_others short vdd vdd sg13_lv_pmos w=30u l=0.13u
xshort_dummy_n short_dummy_others short_bar_others 0 0 sg13_lv_nmos w=15u l=0.13u
xshort_dummy_p short_dummy_others short_bar_others vdd vdd sg13_lv_pmos w=15u l=0.13u
cshort_wire short 0 130.5f
* The other 15 bit lines (25 fF each) hang on VREF through their short switches during calibration,
* so the reference settles and kicks as in the macro. Their precharges hold them between strobes.
xrbl_short rbl_others short_bar_others vref vdd sg13_lv_pmos w=4.5u l=0.13u
xrbl_dummy rbl_others short_dummy_others rbl_others vdd sg13_lv_pmos w=3u l=0.13u
xvref_dummy vref short_dummy_others vref vdd sg13_lv_pmos w=2.25u l=0.13u
xrbl_precharge rbl_others pre_n vdd vdd sg13_lv_pmos w=7.5u l=0.13u
crbl_others rbl_others 0 375f
* VREF: 15 isolation and tracking devices into the local capacitors, INN gates and compensators
xvref_isolate vref 0 vref_others vdd sg13_lv_pmos w=2.25u l=1u
xvref_track vref sae_int vref_others vdd sg13_lv_pmos w=9u l=0.13u
xvref_local 0 vref_others 0 0 sg13_lv_nmos w=52.5u l=0.9u
xvref_input 0 vref_others 0 0 sg13_lv_nmos w=60u l=0.13u
xvref_comp 0 vref_others 0 0 sg13_lv_nmos w=16.5u l=0.25u
cvref_wire vref 0 159.0f

* Q and BUSY into one gate each, on a supply of their own
vload vdd_load 0 {vdd}
xload_q q_load q0 vdd_load 0 sg13g2_buf_1
xload_busy busy_load busy vdd_load 0 sg13g2_buf_1

* Hold the bit line with an ideal switch at the VREF source plus the search node, from 0.3 ns after RE
* until 0.2 ns before SAE, and let it float from then on.
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e13

* trimmed search: the node steps up after a one and down after a zero, by half the last step
ctrimmed_search trimmed_search 0 1p
rtrimmed_search trimmed_search 0 1e15 $ for the operating point only
vtrimmed_rate trimmed_rate 0 pwl(0 0 171.000n 0 171.100n 0.00336842 172.900n 0.00336842 173.000n 0
+ 181.000n 0 181.100n 0.00168421 182.900n 0.00168421 183.000n 0 191.000n 0 191.100n 0.000842105
+ 192.900n 0.000842105 193.000n 0 201.000n 0 201.100n 0.000421053 202.900n 0.000421053 203.000n 0
+ 211.000n 0 211.100n 0.000210526 212.900n 0.000210526 213.000n 0 221.000n 0 221.100n 0.000105263
+ 222.900n 0.000105263 223.000n 0 231.000n 0 231.100n 5.26316e-05 232.900n 5.26316e-05 233.000n 0
+ 241.000n 0 241.100n 2.63158e-05 242.900n 2.63158e-05 243.000n 0)
btrimmed_step 0 trimmed_search i=0.001*v(trimmed_rate)*(v(q0) > {vdd/2} ? 1 : -1)
btrimmed_level trimmed_level 0 v=v(vref_source) + v(trimmed_search)
vtrimmed_gate trimmed_gate 0 pwl(0 0 165.290n 0 165.300n 1 165.990n 1 166.000n 0 175.290n 0 175.300n
+ 1 175.990n 1 176.000n 0 185.290n 0 185.300n 1 185.990n 1 186.000n 0 195.290n 0 195.300n 1 195.990n
+ 1 196.000n 0 205.290n 0 205.300n 1 205.990n 1 206.000n 0 215.290n 0 215.300n 1 215.990n 1 216.000n
+ 0 225.290n 0 225.300n 1 225.990n 1 226.000n 0 235.290n 0 235.300n 1 235.990n 1 236.000n 0)
strimmed xcolumn.rbl trimmed_level trimmed_gate 0 hold_switch

* untrimmed search: the node steps up after a one and down after a zero, by half the last step
cuntrimmed_search untrimmed_search 0 1p
runtrimmed_search untrimmed_search 0 1e15 $ for the operating point only
vuntrimmed_rate untrimmed_rate 0 pwl(0 0 271.000n 0 271.100n 0.0134737 272.900n 0.0134737 273.000n 0
+ 281.000n 0 281.100n 0.00673684 282.900n 0.00673684 283.000n 0 291.000n 0 291.100n 0.00336842
+ 292.900n 0.00336842 293.000n 0 301.000n 0 301.100n 0.00168421 302.900n 0.00168421 303.000n 0
+ 311.000n 0 311.100n 0.000842105 312.900n 0.000842105 313.000n 0 321.000n 0 321.100n 0.000421053
+ 322.900n 0.000421053 323.000n 0 331.000n 0 331.100n 0.000210526 332.900n 0.000210526 333.000n 0
+ 341.000n 0 341.100n 0.000105263 342.900n 0.000105263 343.000n 0)
buntrimmed_step 0 untrimmed_search i=0.001*v(untrimmed_rate)*(v(q0) > {vdd/2} ? 1 : -1)
buntrimmed_level untrimmed_level 0 v=v(vref_source) + v(untrimmed_search)
vuntrimmed_gate untrimmed_gate 0 pwl(0 0 265.290n 0 265.300n 1 265.990n 1 266.000n 0 275.290n 0
+ 275.300n 1 275.990n 1 276.000n 0 285.290n 0 285.300n 1 285.990n 1 286.000n 0 295.290n 0 295.300n 1
+ 295.990n 1 296.000n 0 305.290n 0 305.300n 1 305.990n 1 306.000n 0 315.290n 0 315.300n 1 315.990n 1
+ 316.000n 0 325.290n 0 325.300n 1 325.990n 1 326.000n 0 335.290n 0 335.300n 1 335.990n 1 336.000n
+ 0)
suntrimmed xcolumn.rbl untrimmed_level untrimmed_gate 0 hold_switch

* The untrimmed search runs in the same transient, so that it judges the same mismatch sample. A second
* transient would not run the co-simulated sequencer again, which runs once a process.
* Reset held again gives the mid code, and two ideal switches pull CAL and PRECHARGE low against
* their kit buffers, which reset sets high, so that the latch reads with CAL low as after calibration.
voverride override 0 pwl(0 0 245.490n 0 245.500n 1)
soverride_cal cal 0 override 0 hold_switch
soverride_precharge precharge 0 override 0 hold_switch

.subckt cal_sequencer_column VDD VSS CLK RST_N Q0 CAL SHORT SAE_CAL PRECHARGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BUSY

* input buffers
xclk_buffer clk_buffered CLK VDD VSS sg13g2_buf_1  $ one bridge input
xrst_n_buffer rst_n_buffered RST_N VDD VSS sg13g2_buf_1  $ one bridge input
xq0_buffer q0_buffered Q0 VDD VSS sg13g2_buf_1  $ one bridge input

* sequencer RTL in Icarus
ainput [ clk_buffered rst_n_buffered q0_buffered VSS ] [ clk_digital_in rst_n_digital_in
+ q0_digital_in q_low_digital ] input_bridge
asequencer [ clk_digital_in rst_n_digital_in q_low_digital q_low_digital q_low_digital q_low_digital
+ q_low_digital q_low_digital q_low_digital q_low_digital q_low_digital q_low_digital q_low_digital
+ q_low_digital q_low_digital q_low_digital q_low_digital q0_digital_in ] [ cal_digital
+ short_digital sae_cal_digital precharge_digital trim79_digital trim78_digital trim77_digital
+ trim76_digital trim75_digital trim74_digital trim73_digital trim72_digital trim71_digital
+ trim70_digital trim69_digital trim68_digital trim67_digital trim66_digital trim65_digital
+ trim64_digital trim63_digital trim62_digital trim61_digital trim60_digital trim59_digital
+ trim58_digital trim57_digital trim56_digital trim55_digital trim54_digital trim53_digital
+ trim52_digital trim51_digital trim50_digital trim49_digital trim48_digital trim47_digital
+ trim46_digital trim45_digital trim44_digital trim43_digital trim42_digital trim41_digital
+ trim40_digital trim39_digital trim38_digital trim37_digital trim36_digital trim35_digital
+ trim34_digital trim33_digital trim32_digital trim31_digital trim30_digital trim29_digital
+ trim28_digital trim27_digital trim26_digital trim25_digital trim24_digital trim23_digital
+ trim22_digital trim21_digital trim20_digital trim19_digital trim18_digital trim17_digital
+ trim16_digital trim15_digital trim14_digital trim13_digital trim12_digital trim11_digital
+ trim10_digital trim9_digital trim8_digital trim7_digital trim6_digital trim5_digital trim4_digital
+ trim3_digital trim2_digital trim1_digital trim0_digital busy_digital ] sequencer
aoutput [ cal_digital short_digital sae_cal_digital precharge_digital trim4_digital trim3_digital
+ trim2_digital trim1_digital trim0_digital busy_digital ] [ cal_bridge short_bridge sae_cal_bridge
+ precharge_bridge trim4_bridge trim3_bridge trim2_bridge trim1_bridge trim0_bridge busy_bridge ]
+ output_bridge

* output buffers, sized as in the macro's wrapper
xcal_buffer CAL cal_bridge VDD VSS sg13g2_buf_4  $ 16 latches
xshort_buffer SHORT short_bridge VDD VSS sg13g2_buf_4  $ 16 latches
xsae_cal_buffer SAE_CAL sae_cal_bridge VDD VSS sg13g2_buf_1  $ one decoder gate
xprecharge_buffer PRECHARGE precharge_bridge VDD VSS sg13g2_buf_1  $ one decoder gate
xtrim4_buffer TRIM4 trim4_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim3_buffer TRIM3 trim3_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim2_buffer TRIM2 trim2_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim1_buffer TRIM1 trim1_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim0_buffer TRIM0 trim0_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xbusy_buffer BUSY busy_bridge VDD VSS sg13g2_buf_1  $ macro pin

.ends cal_sequencer_column

* bridges and RTL as in the macro's wrapper
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"] delay=100p

.control
set num_threads=1
* Keep the header's reltol of 1e-4 and gear, and take trtol back to 7 from the 1 that the co-simulation
* sets. One sample's flip point moved by 0.3 mV with reltol 1e-3 or the trapezoidal rule, and by none
* with trtol at 7.
option klu
set xtrtol=7
save v(vdd) v(q0) v(busy) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vref_source) v(trimmed_search) v(untrimmed_search)
tran 20p 345.0n 0 0.2n
let half = vecmax(v(vdd))/2
let missing = 0
let busy_fall = -1
meas tran busy_fall when v(busy)=$&half fall=1 to=160.0n
let missing = missing + (busy_fall lt -0.5)
let busy_fall_ns = busy_fall*1e9
let code_bit0 = 0
let code_bit1 = 0
let code_bit2 = 0
let code_bit3 = 0
let code_bit4 = 0
let trim_level0 = -1
meas tran trim_level0 find v(trim0) at=245.000n
let missing = missing + (trim_level0 lt -0.5)
let code_bit0 = 1*(trim_level0 gt half)
let trim_level1 = -1
meas tran trim_level1 find v(trim1) at=245.000n
let missing = missing + (trim_level1 lt -0.5)
let code_bit1 = 2*(trim_level1 gt half)
let trim_level2 = -1
meas tran trim_level2 find v(trim2) at=245.000n
let missing = missing + (trim_level2 lt -0.5)
let code_bit2 = 4*(trim_level2 gt half)
let trim_level3 = -1
meas tran trim_level3 find v(trim3) at=245.000n
let missing = missing + (trim_level3 lt -0.5)
let code_bit3 = 8*(trim_level3 gt half)
let trim_level4 = -1
meas tran trim_level4 find v(trim4) at=245.000n
let missing = missing + (trim_level4 lt -0.5)
let code_bit4 = 16*(trim_level4 gt half)
let final_code = code_bit0 + code_bit1 + code_bit2 + code_bit3 + code_bit4
let trimmed_q0 = -1
meas tran trimmed_q0 find v(q0) at=160.900n
let missing = missing + (trimmed_q0 lt -0.5)
let trimmed_node0 = -1
meas tran trimmed_node0 find v(trimmed_search) at=155.950n
let missing = missing + (trimmed_node0 lt -0.5)
let trimmed_mv0 = trimmed_node0*1e3
echo "record trimmed 0 $&trimmed_q0 $&trimmed_mv0"
let trimmed_q1 = -1
meas tran trimmed_q1 find v(q0) at=170.900n
let missing = missing + (trimmed_q1 lt -0.5)
let trimmed_node1 = -1
meas tran trimmed_node1 find v(trimmed_search) at=165.950n
let missing = missing + (trimmed_node1 lt -0.5)
let trimmed_mv1 = trimmed_node1*1e3
echo "record trimmed 1 $&trimmed_q1 $&trimmed_mv1"
let trimmed_q2 = -1
meas tran trimmed_q2 find v(q0) at=180.900n
let missing = missing + (trimmed_q2 lt -0.5)
let trimmed_node2 = -1
meas tran trimmed_node2 find v(trimmed_search) at=175.950n
let missing = missing + (trimmed_node2 lt -0.5)
let trimmed_mv2 = trimmed_node2*1e3
echo "record trimmed 2 $&trimmed_q2 $&trimmed_mv2"
let trimmed_q3 = -1
meas tran trimmed_q3 find v(q0) at=190.900n
let missing = missing + (trimmed_q3 lt -0.5)
let trimmed_node3 = -1
meas tran trimmed_node3 find v(trimmed_search) at=185.950n
let missing = missing + (trimmed_node3 lt -0.5)
let trimmed_mv3 = trimmed_node3*1e3
echo "record trimmed 3 $&trimmed_q3 $&trimmed_mv3"
let trimmed_q4 = -1
meas tran trimmed_q4 find v(q0) at=200.900n
let missing = missing + (trimmed_q4 lt -0.5)
let trimmed_node4 = -1
meas tran trimmed_node4 find v(trimmed_search) at=195.950n
let missing = missing + (trimmed_node4 lt -0.5)
let trimmed_mv4 = trimmed_node4*1e3
echo "record trimmed 4 $&trimmed_q4 $&trimmed_mv4"
let trimmed_q5 = -1
meas tran trimmed_q5 find v(q0) at=210.900n
let missing = missing + (trimmed_q5 lt -0.5)
let trimmed_node5 = -1
meas tran trimmed_node5 find v(trimmed_search) at=205.950n
let missing = missing + (trimmed_node5 lt -0.5)
let trimmed_mv5 = trimmed_node5*1e3
echo "record trimmed 5 $&trimmed_q5 $&trimmed_mv5"
let trimmed_q6 = -1
meas tran trimmed_q6 find v(q0) at=220.900n
let missing = missing + (trimmed_q6 lt -0.5)
let trimmed_node6 = -1
meas tran trimmed_node6 find v(trimmed_search) at=215.950n
let missing = missing + (trimmed_node6 lt -0.5)
let trimmed_mv6 = trimmed_node6*1e3
echo "record trimmed 6 $&trimmed_q6 $&trimmed_mv6"
let trimmed_q7 = -1
meas tran trimmed_q7 find v(q0) at=230.900n
let missing = missing + (trimmed_q7 lt -0.5)
let trimmed_node7 = -1
meas tran trimmed_node7 find v(trimmed_search) at=225.950n
let missing = missing + (trimmed_node7 lt -0.5)
let trimmed_mv7 = trimmed_node7*1e3
echo "record trimmed 7 $&trimmed_q7 $&trimmed_mv7"
let trimmed_q8 = -1
meas tran trimmed_q8 find v(q0) at=240.900n
let missing = missing + (trimmed_q8 lt -0.5)
let trimmed_node8 = -1
meas tran trimmed_node8 find v(trimmed_search) at=235.950n
let missing = missing + (trimmed_node8 lt -0.5)
let trimmed_mv8 = trimmed_node8*1e3
echo "record trimmed 8 $&trimmed_q8 $&trimmed_mv8"
let trimmed_final = -1
meas tran trimmed_final find v(trimmed_search) at=243.500n
let missing = missing + (trimmed_final lt -0.5)
let trimmed_final_mv = trimmed_final*1e3
echo "record trimmed final $&trimmed_final_mv"
let untrimmed_q0 = -1
meas tran untrimmed_q0 find v(q0) at=260.900n
let missing = missing + (untrimmed_q0 lt -0.5)
let untrimmed_node0 = -1
meas tran untrimmed_node0 find v(untrimmed_search) at=255.950n
let missing = missing + (untrimmed_node0 lt -0.5)
let untrimmed_mv0 = untrimmed_node0*1e3
echo "record untrimmed 0 $&untrimmed_q0 $&untrimmed_mv0"
let untrimmed_q1 = -1
meas tran untrimmed_q1 find v(q0) at=270.900n
let missing = missing + (untrimmed_q1 lt -0.5)
let untrimmed_node1 = -1
meas tran untrimmed_node1 find v(untrimmed_search) at=265.950n
let missing = missing + (untrimmed_node1 lt -0.5)
let untrimmed_mv1 = untrimmed_node1*1e3
echo "record untrimmed 1 $&untrimmed_q1 $&untrimmed_mv1"
let untrimmed_q2 = -1
meas tran untrimmed_q2 find v(q0) at=280.900n
let missing = missing + (untrimmed_q2 lt -0.5)
let untrimmed_node2 = -1
meas tran untrimmed_node2 find v(untrimmed_search) at=275.950n
let missing = missing + (untrimmed_node2 lt -0.5)
let untrimmed_mv2 = untrimmed_node2*1e3
echo "record untrimmed 2 $&untrimmed_q2 $&untrimmed_mv2"
let untrimmed_q3 = -1
meas tran untrimmed_q3 find v(q0) at=290.900n
let missing = missing + (untrimmed_q3 lt -0.5)
let untrimmed_node3 = -1
meas tran untrimmed_node3 find v(untrimmed_search) at=285.950n
let missing = missing + (untrimmed_node3 lt -0.5)
let untrimmed_mv3 = untrimmed_node3*1e3
echo "record untrimmed 3 $&untrimmed_q3 $&untrimmed_mv3"
let untrimmed_q4 = -1
meas tran untrimmed_q4 find v(q0) at=300.900n
let missing = missing + (untrimmed_q4 lt -0.5)
let untrimmed_node4 = -1
meas tran untrimmed_node4 find v(untrimmed_search) at=295.950n
let missing = missing + (untrimmed_node4 lt -0.5)
let untrimmed_mv4 = untrimmed_node4*1e3
echo "record untrimmed 4 $&untrimmed_q4 $&untrimmed_mv4"
let untrimmed_q5 = -1
meas tran untrimmed_q5 find v(q0) at=310.900n
let missing = missing + (untrimmed_q5 lt -0.5)
let untrimmed_node5 = -1
meas tran untrimmed_node5 find v(untrimmed_search) at=305.950n
let missing = missing + (untrimmed_node5 lt -0.5)
let untrimmed_mv5 = untrimmed_node5*1e3
echo "record untrimmed 5 $&untrimmed_q5 $&untrimmed_mv5"
let untrimmed_q6 = -1
meas tran untrimmed_q6 find v(q0) at=320.900n
let missing = missing + (untrimmed_q6 lt -0.5)
let untrimmed_node6 = -1
meas tran untrimmed_node6 find v(untrimmed_search) at=315.950n
let missing = missing + (untrimmed_node6 lt -0.5)
let untrimmed_mv6 = untrimmed_node6*1e3
echo "record untrimmed 6 $&untrimmed_q6 $&untrimmed_mv6"
let untrimmed_q7 = -1
meas tran untrimmed_q7 find v(q0) at=330.900n
let missing = missing + (untrimmed_q7 lt -0.5)
let untrimmed_node7 = -1
meas tran untrimmed_node7 find v(untrimmed_search) at=325.950n
let missing = missing + (untrimmed_node7 lt -0.5)
let untrimmed_mv7 = untrimmed_node7*1e3
echo "record untrimmed 7 $&untrimmed_q7 $&untrimmed_mv7"
let untrimmed_q8 = -1
meas tran untrimmed_q8 find v(q0) at=340.900n
let missing = missing + (untrimmed_q8 lt -0.5)
let untrimmed_node8 = -1
meas tran untrimmed_node8 find v(untrimmed_search) at=335.950n
let missing = missing + (untrimmed_node8 lt -0.5)
let untrimmed_mv8 = untrimmed_node8*1e3
echo "record untrimmed 8 $&untrimmed_q8 $&untrimmed_mv8"
let untrimmed_final = -1
meas tran untrimmed_final find v(untrimmed_search) at=343.500n
let missing = missing + (untrimmed_final lt -0.5)
let untrimmed_final_mv = untrimmed_final*1e3
echo "record untrimmed final $&untrimmed_final_mv"
echo "record level $&half"
if missing eq 0
  echo "busy_fall_ns = $&busy_fall_ns"
  echo "final_code = $&final_code"
else
  echo "$&missing measures failed, so no figure"
end
.endc
.end
