.subckt sa_strongarm INP INN SAE CAL SHORT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q VDD VSS

* clocked tail and input pair
xtail tail SAE VSS VSS sg13_lv_nmos w=8u l=0.13u $ input pair only, fast enough for 0.44 ns at ss_cold
xinp drain_p INP tail VSS sg13_lv_nmos w=4u l=0.13u $ 0.52 um2 against mismatch, gate charge kept small for the 25 fF bit line
xinn drain_n inn_local tail VSS sg13_lv_nmos w=4u l=0.13u $ matched to the INP device

* integration capacitance
xcap_p VSS drain_p VSS VSS sg13_lv_nmos w=3u l=0.9u $ about 30 fF lengthens integration so the latch pair counts less
xcap_n VSS drain_n VSS VSS sg13_lv_nmos w=3u l=0.9u $ matched to drain_p

* trim legs beside the INP device, weights 1 2 4 8 16
* Each leg has its own strobe switch to VSS rather than sharing the tail. Its current then does not follow
* the input common mode, which differs by 80 mV between a calibration strobe and a read. The legs are
* drawn as unit strips, so that the load on each inner node follows its weight.
xleg0 drain_p VDD leg0 VSS sg13_lv_nmos w=0.15u l=1.92u $ unit, minimum width, long for a step of 2.3 to 3 mV with the drawn inner nodes
xbit0 leg0 trim_gate0 foot0 VSS sg13_lv_nmos w=0.15u l=0.13u $ below the leg, so an idle leg still loads drain_p
xfoot0 foot0 SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ own strobe switch, twice the unit width
xleg1 drain_p VDD leg1 VSS sg13_lv_nmos w=0.3u l=1.92u ng=2 $ two unit fingers
xbit1 leg1 trim_gate1 foot1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two unit fingers
xfoot1 foot1 SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ two unit fingers
xleg2 drain_p VDD leg2 VSS sg13_lv_nmos w=0.6u l=1.92u ng=4 $ four unit fingers
xbit2 leg2 trim_gate2 foot2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 $ four unit fingers
xfoot2 foot2 SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 $ four unit fingers
xleg3 drain_p VDD leg3 VSS sg13_lv_nmos w=1.2u l=1.92u ng=8 $ eight unit fingers
xbit3 leg3 trim_gate3 foot3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 $ eight unit fingers
xfoot3 foot3 SAE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 $ eight unit fingers
xleg4 drain_p VDD leg4 VSS sg13_lv_nmos w=2.4u l=1.92u ng=16 $ sixteen unit fingers
xbit4 leg4 trim_gate4 foot4 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 $ sixteen unit fingers
xfoot4 foot4 SAE VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16 $ sixteen unit fingers
xleg_half_dummy drain_p VDD leg_half_dummy VSS sg13_lv_nmos w=0.15u l=1.92u $ balances the idle half-step leg
xseries_half_dummy leg_half_dummy VDD series_half_dummy VSS sg13_lv_nmos w=0.15u l=0.36u $ as the half-step series device
xbit_half_dummy series_half_dummy VSS foot_half_dummy VSS sg13_lv_nmos w=0.15u l=0.13u $ never on
xfoot_half_dummy foot_half_dummy SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as the half-step strobe switch

* centring, dummy and half-step legs beside the INN device
xleg_centre drain_n VDD leg_centre VSS sg13_lv_nmos w=2.4u l=1.92u ng=16 $ as bit 4, so that a latch with no offset takes code 15 or 16 with the tail reset
xbit_centre leg_centre centre_gate foot_centre VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 $ driven like a trim switch
xfoot_centre foot_centre SAE VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16 $ as the trim strobe switches
* The idle units are drawn as the trim legs of bits 3, 2, 1 and 0 are, so that each side carries 31 unit
* stacks and a half-step stack.
xleg_dummy3 drain_n VDD leg_dummy3 VSS sg13_lv_nmos w=1.2u l=1.92u ng=8 $ mirrors bit 3
xbit_dummy3 leg_dummy3 VSS foot_dummy3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 $ never on
xfoot_dummy3 foot_dummy3 SAE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 $ as bit 3
xleg_dummy2 drain_n VDD leg_dummy2 VSS sg13_lv_nmos w=0.6u l=1.92u ng=4 $ mirrors bit 2
xbit_dummy2 leg_dummy2 VSS foot_dummy2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 $ never on
xfoot_dummy2 foot_dummy2 SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 $ as bit 2
xleg_dummy1 drain_n VDD leg_dummy1 VSS sg13_lv_nmos w=0.3u l=1.92u ng=2 $ mirrors bit 1
xbit_dummy1 leg_dummy1 VSS foot_dummy1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ never on
xfoot_dummy1 foot_dummy1 SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ as bit 1
xleg_dummy0 drain_n VDD leg_dummy0 VSS sg13_lv_nmos w=0.15u l=1.92u $ mirrors bit 0
xbit_dummy0 leg_dummy0 VSS foot_dummy0 VSS sg13_lv_nmos w=0.15u l=0.13u $ never on
xfoot_dummy0 foot_dummy0 SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as bit 0
xleg_half drain_n VDD leg_half VSS sg13_lv_nmos w=0.15u l=1.92u $ unit leg, so that its channel takes the charge of a unit as it turns on
xseries_half leg_half VDD series_half VSS sg13_lv_nmos w=0.15u l=0.36u $ series device that halves the unit's current
xbit_half series_half half_gate foot_half VSS sg13_lv_nmos w=0.15u l=0.13u $ unit switch, on only while CAL is high
xfoot_half foot_half SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ unit strobe switch

* trim switch drivers
* Drive each switch gate from a local inverter, so that the charge which the switch channel takes at the strobe
* comes back equally fast on both sides. The centring gate has the same driver, tied high.
xtrim_in0n trim_bar0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_in0p trim_bar0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xtrim_out0n trim_gate0 trim_bar0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_out0p trim_gate0 trim_bar0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds the switch gate while its channel forms
xtrim_in1n trim_bar1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_in1p trim_bar1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xtrim_out1n trim_gate1 trim_bar1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_out1p trim_gate1 trim_bar1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as bit 0
xtrim_in2n trim_bar2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_in2p trim_bar2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xtrim_out2n trim_gate2 trim_bar2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_out2p trim_gate2 trim_bar2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as bit 0
xtrim_in3n trim_bar3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_in3p trim_bar3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xtrim_out3n trim_gate3 trim_bar3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_out3p trim_gate3 trim_bar3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as bit 0
xtrim_in4n trim_bar4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_in4p trim_bar4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xtrim_out4n trim_gate4 trim_bar4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xtrim_out4p trim_gate4 trim_bar4 VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as the centring driver
xcentre_n centre_gate VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeps the driver load of bit 4
xcentre_p centre_gate VSS VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as the bit 4 driver
xhalf_in_n cal_bar CAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xhalf_in_p cal_bar CAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xhalf_out_n half_gate cal_bar VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xhalf_out_p half_gate cal_bar VDD VDD sg13_lv_pmos w=1u l=0.13u $ as bit 0

* kickback
* The INN device sees VREF through a resistive PMOS and a local capacitor as large as the bit line, so both
* inputs float alike during the strobe and VREF sees little of the kick. The compensators give back, as SAE rises,
* about the channel charge that the input devices take. Between strobes a PMOS gated by SAE ties the local node
* to INN, so that it does not keep the kick of the last read. Its release charge is the same at a calibration
* strobe and a read, and the trim takes it out.
xisolate INN VSS inn_local VDD sg13_lv_pmos w=0.15u l=1u $ long and narrow, slow against the strobe, settled long before the next one
xtrack INN SAE inn_local VDD sg13_lv_pmos w=0.6u l=0.13u $ ties inn_local to INN until the strobe, wide enough to settle it within 1 mV 5 ns after a one at fs_hot
xlocal_cap VSS inn_local VSS VSS sg13_lv_nmos w=3.5u l=0.9u $ about 35 fF, matches the bit line with the INP load
xcomp_p SAE INP SAE VSS sg13_lv_nmos w=1.1u l=0.25u $ half the input gate area, set for least kick at tt
xcomp_n SAE inn_local SAE VSS sg13_lv_nmos w=1.1u l=0.25u $ matched to xcomp_p

* regenerative latch
xlatch_np out_p out_n drain_p VSS sg13_lv_nmos w=3u l=0.3u $ large area, its mismatch reaches the input almost one to one
xlatch_nn out_n out_p drain_n VSS sg13_lv_nmos w=3u l=0.3u $ matched to xlatch_np
xlatch_pp out_p out_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ regeneration, mismatch divided by the integration gain
xlatch_pn out_n out_p VDD VDD sg13_lv_pmos w=3u l=0.13u $ matched to xlatch_pp

* reset
* Reset the tail as well. Left to itself it recharges only through the input pair in subthreshold, and a
* strobe 10 ns after another then starts from a lower tail than one after a long idle time.
xreset_op out_p SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ restores out_p within the idle half cycle
xreset_on out_n SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ matched
xreset_dp drain_p SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ clears the last decision from drain_p
xreset_dn drain_n SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ matched
xreset_tail tail SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=2 $ two minimum fingers, one each side of the centre line, tail within 1 mV of VDD 1.7 ns after the strobe at ss_cold

* output
* Each latch node drives one inverter alone. The Q pull-ups take their gates from a second pair of matched
* inverters, so Q loads neither latch node and the last decision does not weigh on the next.
xset_n set out_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on the latch node
xset_p set out_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small load on the latch node
xclear_n clear out_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matched to the set inverter
xclear_p clear out_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ matched to the set inverter
xset_bar_n set_bar set VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as the set inverter
xset_bar_p set_bar set VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as the set inverter
xclear_bar_n clear_bar clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matched to the set_bar inverter
xclear_bar_p clear_bar clear VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ matched to the set_bar inverter
xq_up Q set_bar VDD VDD sg13_lv_pmos w=1u l=0.13u $ raises Q and a buffer input
xq_down Q clear VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ lowers Q one gate after the latch resolves
xqb_up q_bar clear_bar VDD VDD sg13_lv_pmos w=1u l=0.13u $ matched to xq_up
xqb_down q_bar set VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ matched to xq_down
xkeep_qn q_bar Q VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ weak, overdriven by the pull-ups and pull-downs
xkeep_qp q_bar Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ weak
xkeep_bn Q q_bar VSS VSS sg13_lv_nmos w=0.15u l=0.3u $ weak
xkeep_bp Q q_bar VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ weak

* input short for calibration
* The dummies turn on one inverter delay after the switch opens and take back the channel charge that the
* switch leaves on the floating bit line and on the reference line.
xshort_in_n short_bar SHORT VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ untimed edge, small for the load on the shared SHORT wire
xshort_in_p short_bar SHORT VDD VDD sg13_lv_pmos w=2u l=0.13u $ switch off 0.18 ns after SHORT at ss_cold, against 3 fF of wire coupling to SHORT
xshort_out_n short_dummy short_bar VSS VSS sg13_lv_nmos w=1u l=0.13u $ dummies on 0.25 ns after SHORT at ss_cold
xshort_out_p short_dummy short_bar VDD VDD sg13_lv_pmos w=1u l=0.13u $ rises while SHORT is high, not timed
xshort INP short_bar INN VDD sg13_lv_pmos w=0.3u l=0.13u $ settles 25 fF to VREF in well under the 10 ns cycle
xshort_dummy INP short_dummy INP VDD sg13_lv_pmos w=0.35u l=0.13u $ a sixth wider than the switch, so the bit line sits about 0.5 mV below inn_local at the calibration strobe and code 16 takes offsets down to half a step
xshort_dummy_ref INN short_dummy INN VDD sg13_lv_pmos w=0.15u l=0.13u $ same on the reference line, shared by sixteen latches

.ends sa_strongarm
