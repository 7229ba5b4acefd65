access: one column with its row path, worst data background, D toggling at RE
* typed out by benches/make_column_benches.py from benches/host.py; edit those, not this deck
.include $ROOT/cells/gc_column.spice
.include $ROOT/cells/gc_decoder.spice
.include $ROOT/cells/wwl_shifter.spice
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

* sequencer clock, stopped once BUSY is low, and reset
vclk clk_source 0 pwl(0.000n 0 5.000n 0 5.100n {vdd} 10.000n {vdd} 10.100n 0 15.000n 0 15.100n {vdd}
+ 20.000n {vdd} 20.100n 0 25.000n 0 25.100n {vdd} 30.000n {vdd} 30.100n 0 35.000n 0 35.100n {vdd}
+ 40.000n {vdd} 40.100n 0 45.000n 0 45.100n {vdd} 50.000n {vdd} 50.100n 0 55.000n 0 55.100n {vdd}
+ 60.000n {vdd} 60.100n 0 65.000n 0 65.100n {vdd} 70.000n {vdd} 70.100n 0 75.000n 0 75.100n {vdd}
+ 80.000n {vdd} 80.100n 0 85.000n 0 85.100n {vdd} 90.000n {vdd} 90.100n 0 95.000n 0 95.100n {vdd}
+ 100.000n {vdd} 100.100n 0 105.000n 0 105.100n {vdd} 110.000n {vdd} 110.100n 0 115.000n 0 115.100n
+ {vdd} 120.000n {vdd} 120.100n 0 125.000n 0 125.100n {vdd} 130.000n {vdd} 130.100n 0 135.000n 0
+ 135.100n {vdd} 140.000n {vdd} 140.100n 0 145.000n 0 145.100n {vdd} 150.000n {vdd} 150.100n 0
+ 155.000n 0 155.100n {vdd} 160.000n {vdd} 160.100n 0 165.000n 0 165.100n {vdd} 170.000n {vdd}
+ 170.100n 0 175.000n 0 175.100n {vdd} 180.000n {vdd} 180.100n 0 185.000n 0 185.100n {vdd} 190.000n
+ {vdd} 190.100n 0 195.000n 0 195.100n {vdd} 200.000n {vdd} 200.100n 0)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 42.0n 0 42.1n {vdd})
rrst rst_source rst_n 100

* host pins through 100 ohm
vre re_source 0 pwl(0.000n 0 220.000n 0 220.100n {vdd} 225.000n {vdd} 225.100n 0 230.000n 0 230.100n
+ {vdd} 235.000n {vdd} 235.100n 0 400.000n 0 400.100n {vdd} 405.000n {vdd} 405.100n 0 410.000n 0
+ 410.100n {vdd} 415.000n {vdd} 415.100n 0 420.000n 0 420.100n {vdd} 425.000n {vdd} 425.100n 0
+ 430.000n 0 430.100n {vdd} 435.000n {vdd} 435.100n 0 440.000n 0 440.100n {vdd} 445.000n {vdd}
+ 445.100n 0)
rre re_source re 100
vwe we_source 0 pwl(0.000n 0 210.000n 0 210.100n {vdd} 215.000n {vdd} 215.100n 0 240.000n 0 240.100n
+ {vdd} 245.000n {vdd} 245.100n 0 250.000n 0 250.100n {vdd} 255.000n {vdd} 255.100n 0 260.000n 0
+ 260.100n {vdd} 265.000n {vdd} 265.100n 0 270.000n 0 270.100n {vdd} 275.000n {vdd} 275.100n 0
+ 280.000n 0 280.100n {vdd} 285.000n {vdd} 285.100n 0 290.000n 0 290.100n {vdd} 295.000n {vdd}
+ 295.100n 0 300.000n 0 300.100n {vdd} 305.000n {vdd} 305.100n 0 310.000n 0 310.100n {vdd} 315.000n
+ {vdd} 315.100n 0 320.000n 0 320.100n {vdd} 325.000n {vdd} 325.100n 0 330.000n 0 330.100n {vdd}
+ 335.000n {vdd} 335.100n 0 340.000n 0 340.100n {vdd} 345.000n {vdd} 345.100n 0 350.000n 0 350.100n
+ {vdd} 355.000n {vdd} 355.100n 0 360.000n 0 360.100n {vdd} 365.000n {vdd} 365.100n 0 370.000n 0
+ 370.100n {vdd} 375.000n {vdd} 375.100n 0 380.000n 0 380.100n {vdd} 385.000n {vdd} 385.100n 0
+ 390.000n 0 390.100n {vdd} 395.000n {vdd} 395.100n 0 420.000n 0 420.100n {vdd} 425.000n {vdd}
+ 425.100n 0)
rwe we_source we 100
vsae sae_source 0 pwl(0.000n 0 221.200n 0 221.300n {vdd} 225.000n {vdd} 225.100n 0 231.200n 0
+ 231.300n {vdd} 235.000n {vdd} 235.100n 0 401.200n 0 401.300n {vdd} 405.000n {vdd} 405.100n 0
+ 411.200n 0 411.300n {vdd} 415.000n {vdd} 415.100n 0 421.200n 0 421.300n {vdd} 425.000n {vdd}
+ 425.100n 0 431.200n 0 431.300n {vdd} 435.000n {vdd} 435.100n 0 441.200n 0 441.300n {vdd} 445.000n
+ {vdd} 445.100n 0)
rsae sae_source sae 100
va0 a0_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd} 215.500n {vdd} 215.600n 0 229.500n 0 229.600n
+ {vdd} 235.500n {vdd} 235.600n 0 249.500n 0 249.600n {vdd} 255.500n {vdd} 255.600n 0 269.500n 0
+ 269.600n {vdd} 275.500n {vdd} 275.600n 0 289.500n 0 289.600n {vdd} 295.500n {vdd} 295.600n 0
+ 309.500n 0 309.600n {vdd} 315.500n {vdd} 315.600n 0 329.500n 0 329.600n {vdd} 335.500n {vdd}
+ 335.600n 0 349.500n 0 349.600n {vdd} 355.500n {vdd} 355.600n 0 369.500n 0 369.600n {vdd} 375.500n
+ {vdd} 375.600n 0 389.500n 0 389.600n {vdd} 395.500n {vdd} 395.600n 0 409.500n 0 409.600n {vdd}
+ 415.500n {vdd} 415.600n 0 435.500n 0 435.600n {vdd})
ra0 a0_source a0 100
va1 a1_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd} 235.500n {vdd} 235.600n 0 255.500n 0 255.600n
+ {vdd} 275.500n {vdd} 275.600n 0 295.500n 0 295.600n {vdd} 315.500n {vdd} 315.600n 0 335.500n 0
+ 335.600n {vdd} 355.500n {vdd} 355.600n 0 375.500n 0 375.600n {vdd} 435.500n {vdd} 435.600n 0)
ra1 a1_source a1 100
va2 a2_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd} 235.500n {vdd} 235.600n 0 275.500n 0 275.600n
+ {vdd} 315.500n {vdd} 315.600n 0 355.500n 0 355.600n {vdd})
ra2 a2_source a2 100
va3 a3_source 0 pwl(0.000n 0 315.500n 0 315.600n {vdd} 395.500n {vdd} 395.600n 0)
ra3 a3_source a3 100
vd d_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd} 220.000n {vdd} 220.100n 0 230.000n 0 230.100n
+ {vdd} 309.500n {vdd} 309.600n 0 315.500n 0 315.600n {vdd} 400.000n {vdd} 400.100n 0 410.000n 0
+ 410.100n {vdd} 415.500n {vdd} 415.600n 0)
rd d_source d 100

* sequencer, the other fifteen latch outputs held low
xq_tie q_tied 0 vdd 0 sg13g2_buf_1
xsequencer vdd 0 clk rst_n q_tied q_tied q_tied q_tied q_tied q_tied q_tied q_tied q_tied q_tied
+ q_tied q_tied q_tied q_tied q_tied q0 cal short sae_cal precharge trim79 trim78 trim77 trim76
+ trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62
+ trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48
+ trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34
+ trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20
+ trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6
+ trim5 trim4 trim3 trim2 trim1 trim0 busy cal_sequencer

* row path
xdecoder a3 a2 a1 a0 re we sae cal short sae_cal precharge wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9
+ wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7
+ rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 wwl_in15 wwl_in14 wwl_in13 wwl_in12 wwl_in11 wwl_in10 wwl_in9
+ wwl_in8 wwl_in7 wwl_in6 wwl_in5 wwl_in4 wwl_in3 wwl_in2 wwl_in1 wwl_in0 wen pre_n sae_int vdd 0
+ gc_decoder
xshifter15 wwl_in15 wwl15 vdd vddh 0 wwl_shifter
xshifter14 wwl_in14 wwl14 vdd vddh 0 wwl_shifter
xshifter13 wwl_in13 wwl13 vdd vddh 0 wwl_shifter
xshifter12 wwl_in12 wwl12 vdd vddh 0 wwl_shifter
xshifter11 wwl_in11 wwl11 vdd vddh 0 wwl_shifter
xshifter10 wwl_in10 wwl10 vdd vddh 0 wwl_shifter
xshifter9 wwl_in9 wwl9 vdd vddh 0 wwl_shifter
xshifter8 wwl_in8 wwl8 vdd vddh 0 wwl_shifter
xshifter7 wwl_in7 wwl7 vdd vddh 0 wwl_shifter
xshifter6 wwl_in6 wwl6 vdd vddh 0 wwl_shifter
xshifter5 wwl_in5 wwl5 vdd vddh 0 wwl_shifter
xshifter4 wwl_in4 wwl4 vdd vddh 0 wwl_shifter
xshifter3 wwl_in3 wwl3 vdd vddh 0 wwl_shifter
xshifter2 wwl_in2 wwl2 vdd vddh 0 wwl_shifter
xshifter1 wwl_in1 wwl1 vdd vddh 0 wwl_shifter
xshifter0 wwl_in0 wwl0 vdd vddh 0 wwl_shifter

* column 0
xcolumn rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 wwl15
+ wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 d we wen pre_n
+ sae_int cal short trim4 trim3 trim2 trim1 trim0 vref q0 vdd 0 gc_column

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
* write word lines: 15 write gates w=0.3u l=1u and the extracted wiring of 15 columns
xwwl_load15 0 wwl15 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl15_wire wwl15 0 103.0f
xwwl_load14 0 wwl14 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl14_wire wwl14 0 103.0f
xwwl_load13 0 wwl13 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl13_wire wwl13 0 103.0f
xwwl_load12 0 wwl12 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl12_wire wwl12 0 103.0f
xwwl_load11 0 wwl11 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl11_wire wwl11 0 103.0f
xwwl_load10 0 wwl10 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl10_wire wwl10 0 103.0f
xwwl_load9 0 wwl9 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl9_wire wwl9 0 103.0f
xwwl_load8 0 wwl8 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl8_wire wwl8 0 103.0f
xwwl_load7 0 wwl7 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl7_wire wwl7 0 103.0f
xwwl_load6 0 wwl6 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl6_wire wwl6 0 103.0f
xwwl_load5 0 wwl5 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl5_wire wwl5 0 103.0f
xwwl_load4 0 wwl4 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl4_wire wwl4 0 103.0f
xwwl_load3 0 wwl3 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl3_wire wwl3 0 103.0f
xwwl_load2 0 wwl2 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl2_wire wwl2 0 103.0f
xwwl_load1 0 wwl1 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl1_wire wwl1 0 103.0f
xwwl_load0 0 wwl0 0 0 sg13_hv_nmos w=4.5u l=1u
cwwl0_wire wwl0 0 103.0f
* each row's RWL against its WWL in 15 columns
crow_coupling15 rwl15 wwl15 25.9f
crow_coupling14 rwl14 wwl14 25.9f
crow_coupling13 rwl13 wwl13 25.9f
crow_coupling12 rwl12 wwl12 25.9f
crow_coupling11 rwl11 wwl11 25.9f
crow_coupling10 rwl10 wwl10 25.9f
crow_coupling9 rwl9 wwl9 25.9f
crow_coupling8 rwl8 wwl8 25.9f
crow_coupling7 rwl7 wwl7 25.9f
crow_coupling6 rwl6 wwl6 25.9f
crow_coupling5 rwl5 wwl5 25.9f
crow_coupling4 rwl4 wwl4 25.9f
crow_coupling3 rwl3 wwl3 25.9f
crow_coupling2 rwl2 wwl2 25.9f
crow_coupling1 rwl1 wwl1 25.9f
crow_coupling0 rwl0 wwl0 25.9f
* WE: latch pass gates, inverter and keeper of 15 write drivers
xwe_load_n 0 we 0 0 sg13_lv_nmos w=12u l=0.13u
xwe_load_p vdd we vdd vdd sg13_lv_pmos w=18u l=0.13u
cwe_wire we 0 103.5f
* WEN: data gates of 15 write drivers
xwen_load_n 0 wen 0 0 sg13_lv_nmos w=10.5u l=0.13u
xwen_load_p vdd wen vdd vdd sg13_lv_pmos w=7.5u l=0.13u
cwen_wire wen 0 72.0f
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

.control
set num_threads=1
* Relax reltol to 1e-3, because it halves the run and moves the access time by under 1%.
* The column form finishes at ss_cold with it.
option klu reltol=1e-3
set xtrtol=7
save v(vdd) v(q0) v(busy) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(rwl7) v(sae_int) v(xcolumn.rbl) v(vref) v(xcolumn.xlatch.inn_local)
tran 20p 450.0n 0 0.5n
let half = vecmax(v(vdd))/2
meas tran busy_fall when v(busy)=$&half fall=1 to=200.0n
let busy_fall_ns = busy_fall*1e9
echo "busy_fall_ns = $&busy_fall_ns"
let trim_code = 1*(v(trim0)[length(time)-1] gt half) + 2*(v(trim1)[length(time)-1] gt half) + 4*(v(trim2)[length(time)-1] gt half) + 8*(v(trim3)[length(time)-1] gt half) + 16*(v(trim4)[length(time)-1] gt half)
echo "trim_code = $&trim_code"
* traces of the reads for the datasheet's plot
wrdata access_traces.txt v(rwl7) v(sae_int) v(xcolumn.rbl) v(vref) v(q0)
let right = 0
let missing = 0
let both_right = 0
let sample0 = -1
meas tran sample0 find v(q0) at=229.000n
let missing = missing + (sample0 lt -0.5)
let right = right + (sample0 lt half)
let sample1 = -1
meas tran sample1 find v(q0) at=239.000n
let missing = missing + (sample1 lt -0.5)
let right = right + (sample1 gt half)
let sample2 = -1
meas tran sample2 find v(q0) at=409.000n
let missing = missing + (sample2 lt -0.5)
let right = right + (sample2 gt half)
let sample3 = -1
meas tran sample3 find v(q0) at=419.000n
let missing = missing + (sample3 lt -0.5)
let right = right + (sample3 lt half)
let sample4 = -1
meas tran sample4 find v(q0) at=439.000n
let missing = missing + (sample4 lt -0.5)
let both_right = both_right + (sample4 lt half)
let sample5 = -1
meas tran sample5 find v(q0) at=449.000n
let missing = missing + (sample5 lt -0.5)
let both_right = both_right + (sample5 gt half)
meas tran one_start when v(rwl7)=$&half rise=1
meas tran one_end when v(q0)=$&half rise=1 from=$&one_start
meas tran zero_start when v(rwl7)=$&half rise=2
meas tran zero_end when v(q0)=$&half fall=1 from=$&zero_start
* A zero read right after a read of a one: the input difference at the latch, and the reference
* node against the VREF pin, 50 ps before the strobe starts to kick both inputs.
let tenth = vecmax(v(vdd))/10
let zero_strobe = -1
meas tran zero_strobe when v(sae_int)=$&tenth rise=1 from=$&zero_start
let missing = missing + (zero_strobe lt -0.5)
let before_zero_strobe = zero_strobe - 50p
let zero_bitline = -1
meas tran zero_bitline find v(xcolumn.rbl) at=$&before_zero_strobe
let missing = missing + (zero_bitline lt -0.5)
let zero_reference = -1
meas tran zero_reference find v(xcolumn.xlatch.inn_local) at=$&before_zero_strobe
let missing = missing + (zero_reference lt -0.5)
let zero_pin = -1
meas tran zero_pin find v(vref) at=$&before_zero_strobe
let missing = missing + (zero_pin lt -0.5)
let zero_margin_mv = (zero_bitline - zero_reference)*1e3
let reference_after_one_mv = abs(zero_reference - zero_pin)*1e3
echo "zero_margin_mv = $&zero_margin_mv"
echo "reference_after_one_mv = $&reference_after_one_mv"
let access_one_ns = (one_end - one_start)*1e9
let access_zero_ns = (zero_end - zero_start)*1e9
let t_access_ns = access_one_ns
if access_zero_ns gt access_one_ns
  let t_access_ns = access_zero_ns
end
echo "access_one_ns = $&access_one_ns"
echo "access_zero_ns = $&access_zero_ns"
let read_errors = 4 - right
echo "read_errors = $&read_errors"
let read_with_write_errors = 2 - both_right
if missing eq 0
  echo "read_with_write_errors = $&read_with_write_errors"
end
if (read_errors eq 0) and (missing eq 0)
  echo "t_access_ns = $&t_access_ns"
else
  echo "access: $&read_errors reads wrong and $&missing not measured, so no access time"
end
.endc
.end
