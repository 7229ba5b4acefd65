.subckt wwl_shifter IN WWL VDD VDDH VSS

* input complement, core supply
* Let inb fall slowly, so that out stays clamped while out_n swings down beside it.
xinvp inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u          $ fast rise starts the word-line fall
xinvn inb IN VSS VSS sg13_lv_nmos w=0.15u l=1u          $ slow fall, out held until out_n has fallen

* late copy of IN for the out_n pull-down
* Keep the out_n pull-down on after IN falls, until out has fallen, or the falling edges of IN and out
* couple out_n below VSS.
xlate1p in_late_n IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ slow rise
xlate1n in_late_n IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xlate2p in_late in_late_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u   $ fast rise into the 4 um gate
xlate2n in_late in_late_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u   $ slow fall

* cross-coupled latch
* Keep the pull-downs ten times wider than the pull-ups, because at sf_cold they
* see only 1.08 V of gate drive against pMOS with 3.63 V.
xpull_out_n out_n out VDDH VDDH sg13_hv_pmos w=0.4u l=0.6u    $ weak and long, loses to the pull-down at sf_cold
xpull_out out out_n VDDH VDDH sg13_hv_pmos w=0.4u l=0.6u      $ same, keeps the latch symmetric
xdown_out_n out_n in_late VSS VSS sg13_hv_nmos w=4u l=0.45u  $ minimum length for core-level gate drive
xdown_out out inb VSS VSS sg13_hv_nmos w=4u l=0.45u

* hold without VDD
* Gate the hold from in_late, not from VDD. A gate on VDD loses its drive when VDD rises with VDDH,
* and the latch then came up with WWL high.
xhold out_n in_late VDDH VDDH sg13_hv_pmos w=0.15u l=1u   $ fights the write only, small gate against the kick of in_late
xkeep out out_n VSS VSS sg13_hv_nmos w=0.3u l=1u          $ holds out low with VDD at 0
xkeep_n out_n out VSS VSS sg13_hv_nmos w=1u l=0.45u       $ holds out_n low while out falls

* overshoot
* Add gate capacitance to a static VDD gate, whose channel forms only while the node is high.
* Tie the well of the out capacitor to out, so that a fast VDDH ramp does not pull out up through it.
xcap_out out VDD out out sg13_hv_pmos w=0.5u l=2u          $ out above VDDH as inb rises
xcap_out_n out_n VDD out_n VDDH sg13_hv_pmos w=0.4u l=4u   $ out_n above VDDH as in_late rises

* word-line buffer
* Take WWL from out through two stages so that the latch nodes carry only small gates.
xbufp mid out VDDH VDDH sg13_hv_pmos w=0.4u l=0.4u           $ low threshold, trips early on the slow rise of out
xbufn mid out VSS VSS sg13_hv_nmos w=0.8u l=0.45u
xdrvp WWL mid VDDH VDDH sg13_hv_pmos w=3u l=0.4u             $ 16 write gates and 16 fF of wire
xdrvn WWL mid VSS VSS sg13_hv_nmos w=1.5u l=0.45u
.ends
