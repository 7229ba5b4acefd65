.include gc_core.spice

.subckt gc_macro CLK RST_N BUSY A3 A2 A1 A0 RE WE SAE D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VREF VDD VDDH VSS

* calibration
* supplies first, because ngspice renames a node called like a parameter beyond the 99th node
xsequencer VDD VSS CLK RST_N Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 CAL SHORT SAE_CAL PRECHARGE TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BUSY cal_sequencer

* array, rows and sense
xcore VDD VDDH VSS A3 A2 A1 A0 RE WE SAE CAL SHORT SAE_CAL PRECHARGE D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 TRIM74 TRIM73 TRIM72 TRIM71 TRIM70 TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF gc_core

.ends gc_macro
