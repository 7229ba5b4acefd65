.include gc_bitcell.spice
.include rbl_precharge.spice
.include wbl_driver.spice
.include sa_strongarm.spice

.subckt gc_column RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D WE WEN PRE_N SAE CAL SHORT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF Q VDD VSS

* cells
xcell0 WWL0 WBL RWL0 RBL VSS gc_bitcell
xcell1 WWL1 WBL RWL1 RBL VSS gc_bitcell
xcell2 WWL2 WBL RWL2 RBL VSS gc_bitcell
xcell3 WWL3 WBL RWL3 RBL VSS gc_bitcell
xcell4 WWL4 WBL RWL4 RBL VSS gc_bitcell
xcell5 WWL5 WBL RWL5 RBL VSS gc_bitcell
xcell6 WWL6 WBL RWL6 RBL VSS gc_bitcell
xcell7 WWL7 WBL RWL7 RBL VSS gc_bitcell
xcell8 WWL8 WBL RWL8 RBL VSS gc_bitcell
xcell9 WWL9 WBL RWL9 RBL VSS gc_bitcell
xcell10 WWL10 WBL RWL10 RBL VSS gc_bitcell
xcell11 WWL11 WBL RWL11 RBL VSS gc_bitcell
xcell12 WWL12 WBL RWL12 RBL VSS gc_bitcell
xcell13 WWL13 WBL RWL13 RBL VSS gc_bitcell
xcell14 WWL14 WBL RWL14 RBL VSS gc_bitcell
xcell15 WWL15 WBL RWL15 RBL VSS gc_bitcell

* bit line ends
xprecharge RBL PRE_N VDD VSS rbl_precharge
xdriver D WE WEN WBL VDD VSS wbl_driver
xlatch RBL VREF SAE CAL SHORT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q VDD VSS sa_strongarm

* estimated wire loads until the column is drawn
crbl RBL VSS 14f $ 45 um of Metal2 over the cells and the latch
cwbl WBL VSS 12f $ 40 um of Metal2 beside RBL
cshield RBL WBL 0.3f $ what the VSS shield between the bit lines lets through
csae SAE VSS 2f $ column share of the strobe line
cvref VREF VSS 2f $ column share of the reference line
cpre PRE_N VSS 1f $ column share of the precharge line
cwen WEN VSS 1f $ column share of the write enable line
cwe WE VSS 1f $ column share of the host write enable line
crwl0 RWL0 VSS 1f $ column share of the word line
crwl1 RWL1 VSS 1f $ column share of the word line
crwl2 RWL2 VSS 1f $ column share of the word line
crwl3 RWL3 VSS 1f $ column share of the word line
crwl4 RWL4 VSS 1f $ column share of the word line
crwl5 RWL5 VSS 1f $ column share of the word line
crwl6 RWL6 VSS 1f $ column share of the word line
crwl7 RWL7 VSS 1f $ column share of the word line
crwl8 RWL8 VSS 1f $ column share of the word line
crwl9 RWL9 VSS 1f $ column share of the word line
crwl10 RWL10 VSS 1f $ column share of the word line
crwl11 RWL11 VSS 1f $ column share of the word line
crwl12 RWL12 VSS 1f $ column share of the word line
crwl13 RWL13 VSS 1f $ column share of the word line
crwl14 RWL14 VSS 1f $ column share of the word line
crwl15 RWL15 VSS 1f $ column share of the word line
cwwl0 WWL0 VSS 1f $ column share of the word line
cwwl1 WWL1 VSS 1f $ column share of the word line
cwwl2 WWL2 VSS 1f $ column share of the word line
cwwl3 WWL3 VSS 1f $ column share of the word line
cwwl4 WWL4 VSS 1f $ column share of the word line
cwwl5 WWL5 VSS 1f $ column share of the word line
cwwl6 WWL6 VSS 1f $ column share of the word line
cwwl7 WWL7 VSS 1f $ column share of the word line
cwwl8 WWL8 VSS 1f $ column share of the word line
cwwl9 WWL9 VSS 1f $ column share of the word line
cwwl10 WWL10 VSS 1f $ column share of the word line
cwwl11 WWL11 VSS 1f $ column share of the word line
cwwl12 WWL12 VSS 1f $ column share of the word line
cwwl13 WWL13 VSS 1f $ column share of the word line
cwwl14 WWL14 VSS 1f $ column share of the word line
cwwl15 WWL15 VSS 1f $ column share of the word line

.ends gc_column
