.subckt gc_core VDD VDDH VSS A3 A2 A1 A0 RE WE SAE CAL SHORT SAE_CAL PRECHARGE D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF

* rows
xdecoder A3 A2 A1 A0 RE WE SAE CAL SHORT SAE_CAL PRECHARGE WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL_IN15 WWL_IN14 WWL_IN13 WWL_IN12 WWL_IN11 WWL_IN10 WWL_IN9 WWL_IN8 WWL_IN7 WWL_IN6 WWL_IN5 WWL_IN4 WWL_IN3 WWL_IN2 WWL_IN1 WWL_IN0 WEN PRE_N SAE_INT VDD VSS gc_decoder
xshifter15 WWL_IN15 WWL15 VDD VDDH VSS wwl_shifter
xshifter14 WWL_IN14 WWL14 VDD VDDH VSS wwl_shifter
xshifter13 WWL_IN13 WWL13 VDD VDDH VSS wwl_shifter
xshifter12 WWL_IN12 WWL12 VDD VDDH VSS wwl_shifter
xshifter11 WWL_IN11 WWL11 VDD VDDH VSS wwl_shifter
xshifter10 WWL_IN10 WWL10 VDD VDDH VSS wwl_shifter
xshifter9 WWL_IN9 WWL9 VDD VDDH VSS wwl_shifter
xshifter8 WWL_IN8 WWL8 VDD VDDH VSS wwl_shifter
xshifter7 WWL_IN7 WWL7 VDD VDDH VSS wwl_shifter
xshifter6 WWL_IN6 WWL6 VDD VDDH VSS wwl_shifter
xshifter5 WWL_IN5 WWL5 VDD VDDH VSS wwl_shifter
xshifter4 WWL_IN4 WWL4 VDD VDDH VSS wwl_shifter
xshifter3 WWL_IN3 WWL3 VDD VDDH VSS wwl_shifter
xshifter2 WWL_IN2 WWL2 VDD VDDH VSS wwl_shifter
xshifter1 WWL_IN1 WWL1 VDD VDDH VSS wwl_shifter
xshifter0 WWL_IN0 WWL0 VDD VDDH VSS wwl_shifter

* columns
xcolumn15 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D15 WE WEN PRE_N SAE_INT CAL SHORT TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 VREF Q15 VDD VSS gc_column
xcolumn14 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D14 WE WEN PRE_N SAE_INT CAL SHORT TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 VREF Q14 VDD VSS gc_column
xcolumn13 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D13 WE WEN PRE_N SAE_INT CAL SHORT TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 VREF Q13 VDD VSS gc_column
xcolumn12 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D12 WE WEN PRE_N SAE_INT CAL SHORT TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 VREF Q12 VDD VSS gc_column
xcolumn11 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D11 WE WEN PRE_N SAE_INT CAL SHORT TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 VREF Q11 VDD VSS gc_column
xcolumn10 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D10 WE WEN PRE_N SAE_INT CAL SHORT TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 VREF Q10 VDD VSS gc_column
xcolumn9 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D9 WE WEN PRE_N SAE_INT CAL SHORT TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 VREF Q9 VDD VSS gc_column
xcolumn8 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D8 WE WEN PRE_N SAE_INT CAL SHORT TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 VREF Q8 VDD VSS gc_column
xcolumn7 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D7 WE WEN PRE_N SAE_INT CAL SHORT TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 VREF Q7 VDD VSS gc_column
xcolumn6 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D6 WE WEN PRE_N SAE_INT CAL SHORT TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 VREF Q6 VDD VSS gc_column
xcolumn5 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D5 WE WEN PRE_N SAE_INT CAL SHORT TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 VREF Q5 VDD VSS gc_column
xcolumn4 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D4 WE WEN PRE_N SAE_INT CAL SHORT TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 VREF Q4 VDD VSS gc_column
xcolumn3 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D3 WE WEN PRE_N SAE_INT CAL SHORT TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 VREF Q3 VDD VSS gc_column
xcolumn2 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D2 WE WEN PRE_N SAE_INT CAL SHORT TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 VREF Q2 VDD VSS gc_column
xcolumn1 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D1 WE WEN PRE_N SAE_INT CAL SHORT TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 VREF Q1 VDD VSS gc_column
xcolumn0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 D0 WE WEN PRE_N SAE_INT CAL SHORT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF Q0 VDD VSS gc_column

.ends gc_core
