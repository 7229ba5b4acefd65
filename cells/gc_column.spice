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

.ends gc_column
