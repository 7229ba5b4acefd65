.subckt gc_bitcell WWL WBL RWL RBL VSS

* write, with SN on the drain so that the drawn SN stays clear of the word line's gate contact
xmw SN WWL WBL VSS sg13_hv_nmos w=0.3u l=1u $ long thick-oxide channel for low off current and spread at 125 C

* read
xmr MID SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 10 uA at SN 0.7 V, ss_cold; gate current grows with area
xms RBL RWL MID VSS sg13_lv_nmos w=1u l=0.13u $ wider than MR, loads only RBL and RWL

* storage
xcs SN VSS cap_cmim w=1.95u l=1.95u $ about 6 fF, 10 fF on SN with the drawn wiring, against the gate current of MR

.ends gc_bitcell
