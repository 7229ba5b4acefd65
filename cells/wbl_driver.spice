.subckt wbl_driver D WE WEN WBL VDD VSS

* data latch
* Close the latch on WE itself, not on WEN. WEN stays high until the word line has fallen, about
* 1.2 ns after WE at the 1.08 V corners, while D may change 0.5 ns after WE falls.
xwe_bar_n we_bar WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ local, so the latch closes one gate after WE
xwe_bar_p we_bar WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ local, so the latch closes one gate after WE
xpass_n held WE D VSS sg13_lv_nmos w=0.5u l=0.13u $ passes a zero, with the pMOS a full level
xpass_p held we_bar D VDD sg13_lv_pmos w=0.5u l=0.13u $ passes a one
xstore_n held_bar held VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ forward inverter of the latch
xstore_p held_bar held VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ forward inverter of the latch
xkeep_p1 keep_p WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ feedback, on only while WE is low
xkeep_p2 held held_bar keep_p VDD sg13_lv_pmos w=0.6u l=0.13u $ holds a one against the pass gate's kick
xkeep_n2 held held_bar keep_n VSS sg13_lv_nmos w=0.3u l=0.13u $ holds a zero against the pass gate's kick
xkeep_n1 keep_n we_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ feedback, on only while WE is low

* data gate
xpd NODE held VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pull-up of the nand
xpe NODE WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pull-up of the nand
xnd NODE held STACK VSS sg13_lv_nmos w=0.7u l=0.13u $ stacked pair matches one pull-up
xne STACK WEN VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ stacked pair matches one pull-up

* driver
xpo WBL NODE VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ charges 16 drains and the wire within 1 ns
xno WBL NODE VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ holds WBL low between writes

.ends wbl_driver
