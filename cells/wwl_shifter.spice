.subckt wwl_shifter IN WWL VDD VDDH VSS

* input complement, core supply
* Let inb fall slowly, so that out stays clamped while out_n swings down beside it.
* Put the long device above the switch, so that its channel charge does not kick inb below VSS as IN falls.
xinvp inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u          $ fast rise starts the word-line fall
xinvn inb VDD inb_foot VSS sg13_lv_nmos w=0.15u l=1u    $ slow fall, out held until out_n has fallen
xinvs inb_foot IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ short switch, small kick

* late copy of IN for the out_n pull-down
* Keep the out_n pull-down on after IN falls, until out has fallen, or the falling edges of IN and out
* couple out_n below VSS.
xlate1p in_late_n IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u   $ slow rise, holds against the kick of out_n
xlate1n in_late_n IN VSS VSS sg13_lv_nmos w=1u l=0.13u     $ drives the canceller on out_n
xlate2p in_late in_late_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u   $ fast rise into the 4 um gate
xlate2n in_late VDD late_foot VSS sg13_lv_nmos w=0.15u l=0.5u   $ slow fall
xlate2s late_foot in_late_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ short switch, small kick
xcancel_late in_late IN in_late VSS sg13_lv_nmos w=0.3u l=0.13u   $ lifted by IN as xlate2p turns on and pulls in_late down

* cross-coupled latch
* Keep the pull-downs more than ten times wider than the pull-ups, because at sf_cold they
* see only 1.08 V of gate drive against pMOS with 3.63 V.
xpull_out_n out_n out VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u   $ weak, loses to the pull-down at sf_cold
xpull_out out out_n VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u     $ short, small channel kick into out as out_n falls
xdown_out_n out_n in_late VSS VSS sg13_hv_nmos w=4u l=0.45u  $ minimum length for core-level gate drive
xdown_out out inb VSS VSS sg13_hv_nmos w=4u l=0.45u

* hold without VDD
* Gate the hold from in_late, not from VDD. A gate on VDD loses its drive when VDD rises with VDDH,
* and the latch then came up with WWL high.
xhold out_n in_late VDDH VDDH sg13_hv_pmos w=0.15u l=1u   $ fights the write only, small gate against the kick of in_late
xkeep out out_n VSS VSS sg13_hv_nmos w=0.15u l=0.45u      $ holds out low with VDD at 0, short against the kick of out_n
xkeep_n out_n out VSS VSS sg13_hv_nmos w=1u l=0.45u       $ holds out_n low while out falls

* overshoot
* Couple each latch node from an input edge of the opposite sense that comes just before the
* pull-down's gate edge, so that the two kicks cancel. The pMOS capacitors form their channel
* only while their node is high. Tie the well of the out capacitor to out, so that a fast VDDH
* ramp does not pull out up through it.
xcap_out out IN out out sg13_hv_pmos w=0.5u l=2u            $ IN falls before inb rises
xcap_out_n out_n VDD out_n VDDH sg13_hv_pmos w=0.4u l=4u    $ out_n above VDDH as in_late rises
xcancel_n out_n in_late_n out_n VSS sg13_hv_nmos w=2u l=0.45u   $ in_late_n falls before in_late rises, overlap only

* word-line buffer
* Take WWL from out through two stages so that the latch nodes carry only small gates.
xbufp mid out VDDH VDDH sg13_hv_pmos w=0.4u l=0.4u           $ low threshold, trips early on the slow rise of out
xbufn mid out VSS VSS sg13_hv_nmos w=1.2u l=0.45u            $ against the 9 um of driver gates
xcancel_mid mid inb mid VSS sg13_hv_nmos w=1u l=0.45u        $ lifted by inb before the fall of out pulls mid down
xdrvp WWL mid VDDH VDDH sg13_hv_pmos w=5u l=0.4u             $ holds WWL at VDDH against the kick of mid
xdrvn WWL mid VSS VSS sg13_hv_nmos w=4u l=0.45u              $ holds WWL at VSS as the row's RWL falls

* word-line capacitor
* Put the pMOS in a well of its own on VSS, so that it works in accumulation near VSS as well as high.
* Its capacitance takes the kick of the row's RWL, and holds WWL down while VDDH ramps with VDD at 0,
* where the drain junctions of the wide driver couple WWL up.
xcap_wwl VSS WWL VSS VSS sg13_hv_pmos w=3u l=3u             $ 17 fF near VSS, 43 fF at VDDH
.ends
