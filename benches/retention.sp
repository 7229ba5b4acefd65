retention: one column with its row path, a stored one held with its write bit line low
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
vre re_source 0 pwl(0.000n 0 4215.000n 0 4215.100n {vdd} 4220.000n {vdd} 4220.100n 0 6215.000n 0
+ 6215.100n {vdd} 6220.000n {vdd} 6220.100n 0 9215.000n 0 9215.100n {vdd} 9220.000n {vdd} 9220.100n
+ 0 13715.000n 0 13715.100n {vdd} 13720.000n {vdd} 13720.100n 0 20465.000n 0 20465.100n {vdd}
+ 20470.000n {vdd} 20470.100n 0 30590.000n 0 30590.100n {vdd} 30595.000n {vdd} 30595.100n 0
+ 45777.500n 0 45777.600n {vdd} 45782.500n {vdd} 45782.600n 0 68558.750n 0 68558.850n {vdd}
+ 68563.750n {vdd} 68563.850n 0 102730.625n 0 102730.725n {vdd} 102735.625n {vdd} 102735.725n 0
+ 153988.438n 0 153988.538n {vdd} 153993.438n {vdd} 153993.538n 0 230875.156n 0 230875.256n {vdd}
+ 230880.156n {vdd} 230880.256n 0 346205.234n 0 346205.334n {vdd} 346210.234n {vdd} 346210.334n 0
+ 519200.352n 0 519200.452n {vdd} 519205.352n {vdd} 519205.452n 0 778693.027n 0 778693.127n {vdd}
+ 778698.027n {vdd} 778698.127n 0 1167932.041n 0 1167932.141n {vdd} 1167937.041n {vdd} 1167937.141n
+ 0)
rre re_source re 100
vwe we_source 0 pwl(0.000n 0 210.000n 0 210.100n {vdd} 215.000n {vdd} 215.100n 0)
rwe we_source we 100
vsae sae_source 0 pwl(0.000n 0 4216.200n 0 4216.300n {vdd} 4220.000n {vdd} 4220.100n 0 6216.200n 0
+ 6216.300n {vdd} 6220.000n {vdd} 6220.100n 0 9216.200n 0 9216.300n {vdd} 9220.000n {vdd} 9220.100n
+ 0 13716.200n 0 13716.300n {vdd} 13720.000n {vdd} 13720.100n 0 20466.200n 0 20466.300n {vdd}
+ 20470.000n {vdd} 20470.100n 0 30591.200n 0 30591.300n {vdd} 30595.000n {vdd} 30595.100n 0
+ 45778.700n 0 45778.800n {vdd} 45782.500n {vdd} 45782.600n 0 68559.950n 0 68560.050n {vdd}
+ 68563.750n {vdd} 68563.850n 0 102731.825n 0 102731.925n {vdd} 102735.625n {vdd} 102735.725n 0
+ 153989.638n 0 153989.738n {vdd} 153993.438n {vdd} 153993.538n 0 230876.356n 0 230876.456n {vdd}
+ 230880.156n {vdd} 230880.256n 0 346206.434n 0 346206.534n {vdd} 346210.234n {vdd} 346210.334n 0
+ 519201.552n 0 519201.652n {vdd} 519205.352n {vdd} 519205.452n 0 778694.227n 0 778694.327n {vdd}
+ 778698.027n {vdd} 778698.127n 0 1167933.241n 0 1167933.341n {vdd} 1167937.041n {vdd} 1167937.141n
+ 0)
rsae sae_source sae 100
va0 a0_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd})
ra0 a0_source a0 100
va1 a1_source 0 pwl(0.000n 0)
ra1 a1_source a1 100
va2 a2_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd})
ra2 a2_source a2 100
va3 a3_source 0 pwl(0.000n 0)
ra3 a3_source a3 100
vd d_source 0 pwl(0.000n 0 209.500n 0 209.600n {vdd})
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

* time step marks
vstep step_mark 0 pwl(0.000n 0 0.500n 0.001 1.000n 0 1.500n 0.001 2.000n 0 2.500n 0.001 3.000n 0
+ 3.500n 0.001 4.000n 0 4.500n 0.001 5.000n 0 5.500n 0.001 6.000n 0 6.500n 0.001 7.000n 0 7.500n
+ 0.001 8.000n 0 8.500n 0.001 9.000n 0 9.500n 0.001 10.000n 0 10.500n 0.001 11.000n 0 11.500n 0.001
+ 12.000n 0 12.500n 0.001 13.000n 0 13.500n 0.001 14.000n 0 14.500n 0.001 15.000n 0 15.500n 0.001
+ 16.000n 0 16.500n 0.001 17.000n 0 17.500n 0.001 18.000n 0 18.500n 0.001 19.000n 0 19.500n 0.001
+ 20.000n 0 20.500n 0.001 21.000n 0 21.500n 0.001 22.000n 0 22.500n 0.001 23.000n 0 23.500n 0.001
+ 24.000n 0 24.500n 0.001 25.000n 0 25.500n 0.001 26.000n 0 26.500n 0.001 27.000n 0 27.500n 0.001
+ 28.000n 0 28.500n 0.001 29.000n 0 29.500n 0.001 30.000n 0 30.500n 0.001 31.000n 0 31.500n 0.001
+ 32.000n 0 32.500n 0.001 33.000n 0 33.500n 0.001 34.000n 0 34.500n 0.001 35.000n 0 35.500n 0.001
+ 36.000n 0 36.500n 0.001 37.000n 0 37.500n 0.001 38.000n 0 38.500n 0.001 39.000n 0 39.500n 0.001
+ 40.000n 0 40.500n 0.001 41.000n 0 41.500n 0.001 42.000n 0 42.500n 0.001 43.000n 0 43.500n 0.001
+ 44.000n 0 44.500n 0.001 45.000n 0 45.500n 0.001 46.000n 0 46.500n 0.001 47.000n 0 47.500n 0.001
+ 48.000n 0 48.500n 0.001 49.000n 0 49.500n 0.001 50.000n 0 50.500n 0.001 51.000n 0 51.500n 0.001
+ 52.000n 0 52.500n 0.001 53.000n 0 53.500n 0.001 54.000n 0 54.500n 0.001 55.000n 0 55.500n 0.001
+ 56.000n 0 56.500n 0.001 57.000n 0 57.500n 0.001 58.000n 0 58.500n 0.001 59.000n 0 59.500n 0.001
+ 60.000n 0 60.500n 0.001 61.000n 0 61.500n 0.001 62.000n 0 62.500n 0.001 63.000n 0 63.500n 0.001
+ 64.000n 0 64.500n 0.001 65.000n 0 65.500n 0.001 66.000n 0 66.500n 0.001 67.000n 0 67.500n 0.001
+ 68.000n 0 68.500n 0.001 69.000n 0 69.500n 0.001 70.000n 0 70.500n 0.001 71.000n 0 71.500n 0.001
+ 72.000n 0 72.500n 0.001 73.000n 0 73.500n 0.001 74.000n 0 74.500n 0.001 75.000n 0 75.500n 0.001
+ 76.000n 0 76.500n 0.001 77.000n 0 77.500n 0.001 78.000n 0 78.500n 0.001 79.000n 0 79.500n 0.001
+ 80.000n 0 80.500n 0.001 81.000n 0 81.500n 0.001 82.000n 0 82.500n 0.001 83.000n 0 83.500n 0.001
+ 84.000n 0 84.500n 0.001 85.000n 0 85.500n 0.001 86.000n 0 86.500n 0.001 87.000n 0 87.500n 0.001
+ 88.000n 0 88.500n 0.001 89.000n 0 89.500n 0.001 90.000n 0 90.500n 0.001 91.000n 0 91.500n 0.001
+ 92.000n 0 92.500n 0.001 93.000n 0 93.500n 0.001 94.000n 0 94.500n 0.001 95.000n 0 95.500n 0.001
+ 96.000n 0 96.500n 0.001 97.000n 0 97.500n 0.001 98.000n 0 98.500n 0.001 99.000n 0 99.500n 0.001
+ 100.000n 0 100.500n 0.001 101.000n 0 101.500n 0.001 102.000n 0 102.500n 0.001 103.000n 0 103.500n
+ 0.001 104.000n 0 104.500n 0.001 105.000n 0 105.500n 0.001 106.000n 0 106.500n 0.001 107.000n 0
+ 107.500n 0.001 108.000n 0 108.500n 0.001 109.000n 0 109.500n 0.001 110.000n 0 110.500n 0.001
+ 111.000n 0 111.500n 0.001 112.000n 0 112.500n 0.001 113.000n 0 113.500n 0.001 114.000n 0 114.500n
+ 0.001 115.000n 0 115.500n 0.001 116.000n 0 116.500n 0.001 117.000n 0 117.500n 0.001 118.000n 0
+ 118.500n 0.001 119.000n 0 119.500n 0.001 120.000n 0 120.500n 0.001 121.000n 0 121.500n 0.001
+ 122.000n 0 122.500n 0.001 123.000n 0 123.500n 0.001 124.000n 0 124.500n 0.001 125.000n 0 125.500n
+ 0.001 126.000n 0 126.500n 0.001 127.000n 0 127.500n 0.001 128.000n 0 128.500n 0.001 129.000n 0
+ 129.500n 0.001 130.000n 0 130.500n 0.001 131.000n 0 131.500n 0.001 132.000n 0 132.500n 0.001
+ 133.000n 0 133.500n 0.001 134.000n 0 134.500n 0.001 135.000n 0 135.500n 0.001 136.000n 0 136.500n
+ 0.001 137.000n 0 137.500n 0.001 138.000n 0 138.500n 0.001 139.000n 0 139.500n 0.001 140.000n 0
+ 140.500n 0.001 141.000n 0 141.500n 0.001 142.000n 0 142.500n 0.001 143.000n 0 143.500n 0.001
+ 144.000n 0 144.500n 0.001 145.000n 0 145.500n 0.001 146.000n 0 146.500n 0.001 147.000n 0 147.500n
+ 0.001 148.000n 0 148.500n 0.001 149.000n 0 149.500n 0.001 150.000n 0 150.500n 0.001 151.000n 0
+ 151.500n 0.001 152.000n 0 152.500n 0.001 153.000n 0 153.500n 0.001 154.000n 0 154.500n 0.001
+ 155.000n 0 155.500n 0.001 156.000n 0 156.500n 0.001 157.000n 0 157.500n 0.001 158.000n 0 158.500n
+ 0.001 159.000n 0 159.500n 0.001 160.000n 0 160.500n 0.001 161.000n 0 161.500n 0.001 162.000n 0
+ 162.500n 0.001 163.000n 0 163.500n 0.001 164.000n 0 164.500n 0.001 165.000n 0 165.500n 0.001
+ 166.000n 0 166.500n 0.001 167.000n 0 167.500n 0.001 168.000n 0 168.500n 0.001 169.000n 0 169.500n
+ 0.001 170.000n 0 170.500n 0.001 171.000n 0 171.500n 0.001 172.000n 0 172.500n 0.001 173.000n 0
+ 173.500n 0.001 174.000n 0 174.500n 0.001 175.000n 0 175.500n 0.001 176.000n 0 176.500n 0.001
+ 177.000n 0 177.500n 0.001 178.000n 0 178.500n 0.001 179.000n 0 179.500n 0.001 180.000n 0 180.500n
+ 0.001 181.000n 0 181.500n 0.001 182.000n 0 182.500n 0.001 183.000n 0 183.500n 0.001 184.000n 0
+ 184.500n 0.001 185.000n 0 185.500n 0.001 186.000n 0 186.500n 0.001 187.000n 0 187.500n 0.001
+ 188.000n 0 188.500n 0.001 189.000n 0 189.500n 0.001 190.000n 0 190.500n 0.001 191.000n 0 191.500n
+ 0.001 192.000n 0 192.500n 0.001 193.000n 0 193.500n 0.001 194.000n 0 194.500n 0.001 195.000n 0
+ 195.500n 0.001 196.000n 0 196.500n 0.001 197.000n 0 197.500n 0.001 198.000n 0 198.500n 0.001
+ 199.000n 0 199.500n 0.001 200.000n 0 200.500n 0.001 201.000n 0 201.500n 0.001 202.000n 0 202.500n
+ 0.001 203.000n 0 203.500n 0.001 204.000n 0 204.500n 0.001 205.000n 0 205.500n 0.001 206.000n 0
+ 206.500n 0.001 207.000n 0 207.500n 0.001 208.000n 0 208.500n 0.001 209.000n 0 209.500n 0.001
+ 210.000n 0 210.500n 0.001 211.000n 0 211.500n 0.001 212.000n 0 212.500n 0.001 213.000n 0 213.500n
+ 0.001 214.000n 0 214.500n 0.001 215.000n 0 415.000n 0.001 615.000n 0 815.000n 0.001 1015.000n 0
+ 1215.000n 0.001 1415.000n 0 1615.000n 0.001 1815.000n 0 2015.000n 0.001 2215.000n 0 2415.000n
+ 0.001 2615.000n 0 2815.000n 0.001 3015.000n 0 3215.000n 0.001 3415.000n 0 3615.000n 0.001
+ 3815.000n 0 4015.000n 0.001 4215.000n 0 4415.000n 0.001 4625.000n 0 4845.500n 0.001 5077.025n 0
+ 5320.126n 0.001 5575.383n 0 5843.402n 0.001 6124.822n 0 6420.313n 0.001 6730.579n 0 7056.357n
+ 0.001 7398.425n 0 7757.597n 0.001 8134.726n 0 8530.713n 0.001 8946.498n 0 9383.073n 0.001
+ 9841.477n 0 10322.801n 0.001 10828.191n 0 11358.850n 0.001 11916.043n 0 12501.095n 0.001
+ 13115.400n 0 13760.420n 0.001 14437.691n 0 15148.825n 0.001 15895.517n 0 16679.542n 0.001
+ 17502.770n 0 18367.158n 0.001 19274.766n 0 20227.754n 0.001 21228.392n 0 22279.061n 0.001
+ 23382.265n 0 24540.628n 0.001 25756.909n 0 27034.005n 0.001 28374.955n 0 29782.953n 0.001
+ 31261.350n 0 32813.668n 0.001 34443.601n 0 36155.031n 0.001 37952.033n 0 39838.884n 0.001
+ 41820.079n 0 43900.333n 0.001 46084.599n 0 48378.079n 0.001 50786.233n 0 53314.795n 0.001
+ 55969.784n 0 58757.524n 0.001 61684.650n 0 64758.132n 0.001 67985.289n 0 71373.803n 0.001
+ 74931.744n 0 78667.581n 0.001 82590.210n 0 86708.970n 0.001 91033.669n 0 95574.602n 0.001
+ 100342.582n 0 105348.961n 0.001 110605.660n 0 116125.193n 0.001 121920.702n 0 128005.987n 0.001
+ 134395.537n 0 141104.563n 0.001 148149.042n 0 155545.744n 0.001 163312.281n 0 171467.145n 0.001
+ 180029.752n 0 189020.490n 0.001 198460.764n 0 208373.052n 0.001 218780.955n 0 229709.253n 0.001
+ 241183.966n 0 253232.414n 0.001 265883.284n 0 279166.699n 0.001 293114.284n 0 307759.248n 0.001
+ 323136.460n 0 339282.533n 0.001 356235.910n 0 374036.955n 0.001 392728.053n 0 412353.706n 0.001
+ 432960.641n 0 454597.923n 0.001 477317.069n 0 501172.173n 0.001 526220.031n 0 552520.283n 0.001
+ 580135.547n 0 609131.574n 0.001 639577.403n 0 671545.523n 0.001 705112.050n 0 740356.902n 0.001
+ 777363.997n 0 816221.447n 0.001 857021.769n 0 899862.108n 0.001 944844.463n 0 992075.936n 0.001
+ 1041668.983n 0 1093741.682n 0.001 1148418.016n 0 1167942.041n 0.001)
rstep step_mark 0 1meg

.control
set num_threads=1
* Keep gmin and abstol far below the storage node's leakage, a few pA at the lowest level read.
option klu reltol=1e-3 gmin=1e-15 abstol=1e-14 noinit
set xtrtol=7
save v(vdd) v(q0) v(busy) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xcolumn.xcell5.sn)
tran 20p 1167942.041n 0 23358.841n
let half = vecmax(v(vdd))/2
meas tran busy_fall when v(busy)=$&half fall=1 to=200.0n
let busy_fall_ns = busy_fall*1e9
echo "busy_fall_ns = $&busy_fall_ns"
let trim_code = 1*(v(trim0)[length(time)-1] gt half) + 2*(v(trim1)[length(time)-1] gt half) + 4*(v(trim2)[length(time)-1] gt half) + 8*(v(trim3)[length(time)-1] gt half) + 16*(v(trim4)[length(time)-1] gt half)
echo "trim_code = $&trim_code"
let last_good_us = 0
let right_reads = 0
let failed = 0
let missing = 0
let read0 = -1
meas tran read0 find v(q0) at=4224.000n
let missing = missing + (read0 lt -0.5)
if read0 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 4
  let right_reads = right_reads + 1
end
let read1 = -1
meas tran read1 find v(q0) at=6224.000n
let missing = missing + (read1 lt -0.5)
if read1 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 6
  let right_reads = right_reads + 1
end
let read2 = -1
meas tran read2 find v(q0) at=9224.000n
let missing = missing + (read2 lt -0.5)
if read2 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 9
  let right_reads = right_reads + 1
end
let read3 = -1
meas tran read3 find v(q0) at=13724.000n
let missing = missing + (read3 lt -0.5)
if read3 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 13.5
  let right_reads = right_reads + 1
end
let read4 = -1
meas tran read4 find v(q0) at=20474.000n
let missing = missing + (read4 lt -0.5)
if read4 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 20.25
  let right_reads = right_reads + 1
end
let read5 = -1
meas tran read5 find v(q0) at=30599.000n
let missing = missing + (read5 lt -0.5)
if read5 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 30.375
  let right_reads = right_reads + 1
end
let read6 = -1
meas tran read6 find v(q0) at=45786.500n
let missing = missing + (read6 lt -0.5)
if read6 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 45.5625
  let right_reads = right_reads + 1
end
let read7 = -1
meas tran read7 find v(q0) at=68567.750n
let missing = missing + (read7 lt -0.5)
if read7 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 68.3438
  let right_reads = right_reads + 1
end
let read8 = -1
meas tran read8 find v(q0) at=102739.625n
let missing = missing + (read8 lt -0.5)
if read8 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 102.516
  let right_reads = right_reads + 1
end
let read9 = -1
meas tran read9 find v(q0) at=153997.438n
let missing = missing + (read9 lt -0.5)
if read9 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 153.773
  let right_reads = right_reads + 1
end
let read10 = -1
meas tran read10 find v(q0) at=230884.156n
let missing = missing + (read10 lt -0.5)
if read10 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 230.66
  let right_reads = right_reads + 1
end
let read11 = -1
meas tran read11 find v(q0) at=346214.234n
let missing = missing + (read11 lt -0.5)
if read11 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 345.99
  let right_reads = right_reads + 1
end
let read12 = -1
meas tran read12 find v(q0) at=519209.352n
let missing = missing + (read12 lt -0.5)
if read12 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 518.985
  let right_reads = right_reads + 1
end
let read13 = -1
meas tran read13 find v(q0) at=778702.027n
let missing = missing + (read13 lt -0.5)
if read13 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 778.478
  let right_reads = right_reads + 1
end
let read14 = -1
meas tran read14 find v(q0) at=1167941.041n
let missing = missing + (read14 lt -0.5)
if read14 lt half
  let failed = 1
end
if failed eq 0
  let last_good_us = 1167.72
  let right_reads = right_reads + 1
end
let t_retention_us = last_good_us
if missing eq 0
  echo "t_retention_us = $&t_retention_us"
  echo "right_reads = $&right_reads"
else
  echo "$&missing measures failed, so no figure"
end
meas tran sn_written find v(xcolumn.xcell5.sn) at=235.000n
echo "sn_written_v = $&sn_written"
if last_good_us gt 0
  let sn_time = last_good_us*1e-6 + 2.15e-07
  meas tran sn_last_right find v(xcolumn.xcell5.sn) at=$&sn_time
  echo "sn_last_right_v = $&sn_last_right"
end
.endc
.end
