* typed out by benches/make_cosim_wrapper.py; edit that, not this file
.subckt cal_sequencer VDD VSS CLK RST_N Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ CAL SHORT SAE_CAL PRECHARGE TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 TRIM74 TRIM73 TRIM72 TRIM71
+ TRIM70 TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58
+ TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48 TRIM47 TRIM46 TRIM45
+ TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32
+ TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19
+ TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BUSY

* input buffers
xclk_buffer clk_buffered CLK VDD VSS sg13g2_buf_1  $ one bridge input
xrst_n_buffer rst_n_buffered RST_N VDD VSS sg13g2_buf_1  $ one bridge input
xq15_buffer q15_buffered Q15 VDD VSS sg13g2_buf_1  $ one bridge input
xq14_buffer q14_buffered Q14 VDD VSS sg13g2_buf_1  $ one bridge input
xq13_buffer q13_buffered Q13 VDD VSS sg13g2_buf_1  $ one bridge input
xq12_buffer q12_buffered Q12 VDD VSS sg13g2_buf_1  $ one bridge input
xq11_buffer q11_buffered Q11 VDD VSS sg13g2_buf_1  $ one bridge input
xq10_buffer q10_buffered Q10 VDD VSS sg13g2_buf_1  $ one bridge input
xq9_buffer q9_buffered Q9 VDD VSS sg13g2_buf_1  $ one bridge input
xq8_buffer q8_buffered Q8 VDD VSS sg13g2_buf_1  $ one bridge input
xq7_buffer q7_buffered Q7 VDD VSS sg13g2_buf_1  $ one bridge input
xq6_buffer q6_buffered Q6 VDD VSS sg13g2_buf_1  $ one bridge input
xq5_buffer q5_buffered Q5 VDD VSS sg13g2_buf_1  $ one bridge input
xq4_buffer q4_buffered Q4 VDD VSS sg13g2_buf_1  $ one bridge input
xq3_buffer q3_buffered Q3 VDD VSS sg13g2_buf_1  $ one bridge input
xq2_buffer q2_buffered Q2 VDD VSS sg13g2_buf_1  $ one bridge input
xq1_buffer q1_buffered Q1 VDD VSS sg13g2_buf_1  $ one bridge input
xq0_buffer q0_buffered Q0 VDD VSS sg13g2_buf_1  $ one bridge input

* sequencer RTL in Icarus
ainput [ clk_buffered rst_n_buffered q15_buffered q14_buffered q13_buffered q12_buffered
+ q11_buffered q10_buffered q9_buffered q8_buffered q7_buffered q6_buffered q5_buffered
+ q4_buffered q3_buffered q2_buffered q1_buffered q0_buffered ] [ clk_digital_in
+ rst_n_digital_in q15_digital_in q14_digital_in q13_digital_in q12_digital_in q11_digital_in
+ q10_digital_in q9_digital_in q8_digital_in q7_digital_in q6_digital_in q5_digital_in
+ q4_digital_in q3_digital_in q2_digital_in q1_digital_in q0_digital_in ] input_bridge
asequencer [ clk_digital_in rst_n_digital_in q15_digital_in q14_digital_in q13_digital_in
+ q12_digital_in q11_digital_in q10_digital_in q9_digital_in q8_digital_in q7_digital_in
+ q6_digital_in q5_digital_in q4_digital_in q3_digital_in q2_digital_in q1_digital_in
+ q0_digital_in ] [ cal_digital short_digital sae_cal_digital precharge_digital trim79_digital
+ trim78_digital trim77_digital trim76_digital trim75_digital trim74_digital trim73_digital
+ trim72_digital trim71_digital trim70_digital trim69_digital trim68_digital trim67_digital
+ trim66_digital trim65_digital trim64_digital trim63_digital trim62_digital trim61_digital
+ trim60_digital trim59_digital trim58_digital trim57_digital trim56_digital trim55_digital
+ trim54_digital trim53_digital trim52_digital trim51_digital trim50_digital trim49_digital
+ trim48_digital trim47_digital trim46_digital trim45_digital trim44_digital trim43_digital
+ trim42_digital trim41_digital trim40_digital trim39_digital trim38_digital trim37_digital
+ trim36_digital trim35_digital trim34_digital trim33_digital trim32_digital trim31_digital
+ trim30_digital trim29_digital trim28_digital trim27_digital trim26_digital trim25_digital
+ trim24_digital trim23_digital trim22_digital trim21_digital trim20_digital trim19_digital
+ trim18_digital trim17_digital trim16_digital trim15_digital trim14_digital trim13_digital
+ trim12_digital trim11_digital trim10_digital trim9_digital trim8_digital trim7_digital
+ trim6_digital trim5_digital trim4_digital trim3_digital trim2_digital trim1_digital
+ trim0_digital busy_digital ] sequencer
aoutput [ cal_digital short_digital sae_cal_digital precharge_digital trim79_digital
+ trim78_digital trim77_digital trim76_digital trim75_digital trim74_digital trim73_digital
+ trim72_digital trim71_digital trim70_digital trim69_digital trim68_digital trim67_digital
+ trim66_digital trim65_digital trim64_digital trim63_digital trim62_digital trim61_digital
+ trim60_digital trim59_digital trim58_digital trim57_digital trim56_digital trim55_digital
+ trim54_digital trim53_digital trim52_digital trim51_digital trim50_digital trim49_digital
+ trim48_digital trim47_digital trim46_digital trim45_digital trim44_digital trim43_digital
+ trim42_digital trim41_digital trim40_digital trim39_digital trim38_digital trim37_digital
+ trim36_digital trim35_digital trim34_digital trim33_digital trim32_digital trim31_digital
+ trim30_digital trim29_digital trim28_digital trim27_digital trim26_digital trim25_digital
+ trim24_digital trim23_digital trim22_digital trim21_digital trim20_digital trim19_digital
+ trim18_digital trim17_digital trim16_digital trim15_digital trim14_digital trim13_digital
+ trim12_digital trim11_digital trim10_digital trim9_digital trim8_digital trim7_digital
+ trim6_digital trim5_digital trim4_digital trim3_digital trim2_digital trim1_digital
+ trim0_digital busy_digital ] [ cal_bridge short_bridge sae_cal_bridge precharge_bridge
+ trim79_bridge trim78_bridge trim77_bridge trim76_bridge trim75_bridge trim74_bridge
+ trim73_bridge trim72_bridge trim71_bridge trim70_bridge trim69_bridge trim68_bridge
+ trim67_bridge trim66_bridge trim65_bridge trim64_bridge trim63_bridge trim62_bridge
+ trim61_bridge trim60_bridge trim59_bridge trim58_bridge trim57_bridge trim56_bridge
+ trim55_bridge trim54_bridge trim53_bridge trim52_bridge trim51_bridge trim50_bridge
+ trim49_bridge trim48_bridge trim47_bridge trim46_bridge trim45_bridge trim44_bridge
+ trim43_bridge trim42_bridge trim41_bridge trim40_bridge trim39_bridge trim38_bridge
+ trim37_bridge trim36_bridge trim35_bridge trim34_bridge trim33_bridge trim32_bridge
+ trim31_bridge trim30_bridge trim29_bridge trim28_bridge trim27_bridge trim26_bridge
+ trim25_bridge trim24_bridge trim23_bridge trim22_bridge trim21_bridge trim20_bridge
+ trim19_bridge trim18_bridge trim17_bridge trim16_bridge trim15_bridge trim14_bridge
+ trim13_bridge trim12_bridge trim11_bridge trim10_bridge trim9_bridge trim8_bridge trim7_bridge
+ trim6_bridge trim5_bridge trim4_bridge trim3_bridge trim2_bridge trim1_bridge trim0_bridge
+ busy_bridge ] output_bridge

* output buffers
xcal_buffer CAL cal_bridge VDD VSS sg13g2_buf_4  $ 16 latches
xshort_buffer SHORT short_bridge VDD VSS sg13g2_buf_4  $ 16 latches
xsae_cal_buffer SAE_CAL sae_cal_bridge VDD VSS sg13g2_buf_1  $ one decoder gate
xprecharge_buffer PRECHARGE precharge_bridge VDD VSS sg13g2_buf_1  $ one decoder gate
xtrim79_buffer TRIM79 trim79_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim78_buffer TRIM78 trim78_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim77_buffer TRIM77 trim77_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim76_buffer TRIM76 trim76_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim75_buffer TRIM75 trim75_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim74_buffer TRIM74 trim74_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim73_buffer TRIM73 trim73_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim72_buffer TRIM72 trim72_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim71_buffer TRIM71 trim71_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim70_buffer TRIM70 trim70_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim69_buffer TRIM69 trim69_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim68_buffer TRIM68 trim68_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim67_buffer TRIM67 trim67_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim66_buffer TRIM66 trim66_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim65_buffer TRIM65 trim65_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim64_buffer TRIM64 trim64_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim63_buffer TRIM63 trim63_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim62_buffer TRIM62 trim62_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim61_buffer TRIM61 trim61_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim60_buffer TRIM60 trim60_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim59_buffer TRIM59 trim59_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim58_buffer TRIM58 trim58_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim57_buffer TRIM57 trim57_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim56_buffer TRIM56 trim56_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim55_buffer TRIM55 trim55_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim54_buffer TRIM54 trim54_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim53_buffer TRIM53 trim53_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim52_buffer TRIM52 trim52_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim51_buffer TRIM51 trim51_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim50_buffer TRIM50 trim50_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim49_buffer TRIM49 trim49_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim48_buffer TRIM48 trim48_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim47_buffer TRIM47 trim47_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim46_buffer TRIM46 trim46_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim45_buffer TRIM45 trim45_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim44_buffer TRIM44 trim44_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim43_buffer TRIM43 trim43_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim42_buffer TRIM42 trim42_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim41_buffer TRIM41 trim41_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim40_buffer TRIM40 trim40_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim39_buffer TRIM39 trim39_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim38_buffer TRIM38 trim38_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim37_buffer TRIM37 trim37_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim36_buffer TRIM36 trim36_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim35_buffer TRIM35 trim35_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim34_buffer TRIM34 trim34_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim33_buffer TRIM33 trim33_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim32_buffer TRIM32 trim32_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim31_buffer TRIM31 trim31_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim30_buffer TRIM30 trim30_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim29_buffer TRIM29 trim29_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim28_buffer TRIM28 trim28_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim27_buffer TRIM27 trim27_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim26_buffer TRIM26 trim26_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim25_buffer TRIM25 trim25_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim24_buffer TRIM24 trim24_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim23_buffer TRIM23 trim23_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim22_buffer TRIM22 trim22_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim21_buffer TRIM21 trim21_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim20_buffer TRIM20 trim20_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim19_buffer TRIM19 trim19_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim18_buffer TRIM18 trim18_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim17_buffer TRIM17 trim17_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim16_buffer TRIM16 trim16_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim15_buffer TRIM15 trim15_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim14_buffer TRIM14 trim14_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim13_buffer TRIM13 trim13_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim12_buffer TRIM12 trim12_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim11_buffer TRIM11 trim11_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim10_buffer TRIM10 trim10_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim9_buffer TRIM9 trim9_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim8_buffer TRIM8 trim8_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim7_buffer TRIM7 trim7_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim6_buffer TRIM6 trim6_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim5_buffer TRIM5 trim5_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim4_buffer TRIM4 trim4_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim3_buffer TRIM3 trim3_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim2_buffer TRIM2 trim2_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim1_buffer TRIM1 trim1_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xtrim0_buffer TRIM0 trim0_bridge VDD VSS sg13g2_buf_1  $ trim gates of one column
xbusy_buffer BUSY busy_bridge VDD VSS sg13g2_buf_1  $ macro pin

.ends cal_sequencer

* bridges
* Set every delay and edge, because XSPICE defaults to 1 ns. The DAC levels are
* referred to node 0, so VSS must be the bench's ground. The ADC has one threshold
* because an unknown level would reach the flip-flops as a clock edge.
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* Name the compiled RTL from $ROOT. signoff replaces it in included files too, and
* links the file into the run folder because ngspice lowers the case of sim_args.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sequencer.vvp"]
+ delay=100p
