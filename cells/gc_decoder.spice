* Split a device wider than about 10 um into fingers, because the kit's model gives a single wide
* finger far less current a micron (a 150 um pMOS drew a sixth of its fingered current).
.subckt gc_decoder_inv A Y VDD VSS wn=0.5u wp=1u fingers_n=1 fingers_p=1
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={fingers_p}
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={fingers_n}
.ends

* input A is nearest the output
.subckt gc_decoder_nand2 A B Y VDD VSS wn=1u wp=1u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

* input C is nearest the output
.subckt gc_decoder_nand3 A B C Y VDD VSS wn=1.5u wp=1u
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
xna Y C mid1 VSS sg13_lv_nmos w={wn} l=0.13u
xnb mid1 B mid2 VSS sg13_lv_nmos w={wn} l=0.13u
xnc mid2 A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt gc_decoder_nor2 A B Y VDD VSS wn=0.5u wp=2u
xpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

* input C is nearest the output
.subckt gc_decoder_nor3 A B C Y VDD VSS wn=0.5u wp=3u
xpa mid1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb mid2 B mid1 VDD sg13_lv_pmos w={wp} l=0.13u
xpc Y C mid2 VDD sg13_lv_pmos w={wp} l=0.13u
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnc Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

* Y is not (A1 and A2) and not B
.subckt gc_decoder_aoi21 A1 A2 B Y VDD VSS wn=2u wp=4u
xpa1 mid A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpa2 mid A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u
xna1 Y A1 na VSS sg13_lv_nmos w={wn} l=0.13u
xna2 na A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

* Y is not (A1 and A2) and not (B1 and B2)
.subckt gc_decoder_aoi22 A1 A2 B1 B2 Y VDD VSS wn=2u wp=4u
xpa1 mid A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpa2 mid A2 VDD VDD sg13_lv_pmos w={wp} l=0.13u
xpb1 Y B1 mid VDD sg13_lv_pmos w={wp} l=0.13u
xpb2 Y B2 mid VDD sg13_lv_pmos w={wp} l=0.13u
xna1 Y A1 na VSS sg13_lv_nmos w={wn} l=0.13u
xna2 na A2 VSS VSS sg13_lv_nmos w={wn} l=0.13u
xnb1 Y B1 nb VSS sg13_lv_nmos w={wn} l=0.13u
xnb2 nb B2 VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends

.subckt gc_decoder_row HIGH READ WRITE RWL WWL_IN VDD VSS

* read select
xread_gate READ HIGH read_n VDD VSS gc_decoder_nand2 wn=2u wp=1.5u   $ fanout of about three into the driver
xread_drive read_n RWL VDD VSS gc_decoder_inv wn=2u wp=5u           $ 16 read-select gates and wire, about 55 fF

* write select
xwrite_gate WRITE HIGH write_n VDD VSS gc_decoder_nand2 wn=0.6u wp=0.6u   $ not timing critical
xwrite_drive write_n WWL_IN VDD VSS gc_decoder_inv wn=1u wp=2u           $ one shifter input, about 12 fF
.ends

.subckt gc_decoder A3 A2 A1 A0 RE WE SAE CAL SHORT SAE_CAL PRECHARGE
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ WWL_IN15 WWL_IN14 WWL_IN13 WWL_IN12 WWL_IN11 WWL_IN10 WWL_IN9 WWL_IN8
+ WWL_IN7 WWL_IN6 WWL_IN5 WWL_IN4 WWL_IN3 WWL_IN2 WWL_IN1 WWL_IN0
+ WEN PRE_N SAE_INT VDD VSS

* address buffers
xa3_n A3 address3_n VDD VSS gc_decoder_inv wn=0.5u wp=1u   $ two predecoder inputs
xa2_n A2 address2_n VDD VSS gc_decoder_inv wn=0.5u wp=1u
xa1_n A1 address1_n VDD VSS gc_decoder_inv wn=1u wp=2u     $ four predecoder inputs
xa0_n A0 address0_n VDD VSS gc_decoder_inv wn=1u wp=2u
xa3 address3_n address3 VDD VSS gc_decoder_inv wn=0.5u wp=1u
xa2 address2_n address2 VDD VSS gc_decoder_inv wn=0.5u wp=1u
xa1 address1_n address1 VDD VSS gc_decoder_inv wn=1u wp=2u
xa0 address0_n address0 VDD VSS gc_decoder_inv wn=1u wp=2u

* predecode A3 A2, blocked by CAL
* CAL blocks the word lines here, off the enable path, so RE and WE see one gate less.
xhigh0 CAL address3 address2 high0 VDD VSS gc_decoder_nor3 wn=1u wp=6u       $ eight row gates and the wire, about 35 fF
xhigh1 CAL address3 address2_n high1 VDD VSS gc_decoder_nor3 wn=1u wp=6u
xhigh2 CAL address3_n address2 high2 VDD VSS gc_decoder_nor3 wn=1u wp=6u
xhigh3 CAL address3_n address2_n high3 VDD VSS gc_decoder_nor3 wn=1u wp=6u

* predecode A1 A0 with RE
xread0_n address1_n address0_n RE read0_n VDD VSS gc_decoder_nand3 wn=1.5u wp=1u   $ RE last, nearest the output
xread1_n address1_n address0 RE read1_n VDD VSS gc_decoder_nand3 wn=1.5u wp=1u
xread2_n address1 address0_n RE read2_n VDD VSS gc_decoder_nand3 wn=1.5u wp=1u
xread3_n address1 address0 RE read3_n VDD VSS gc_decoder_nand3 wn=1.5u wp=1u
xread0 read0_n read0 VDD VSS gc_decoder_inv wn=1.5u wp=3u   $ four row gates and the wire, about 25 fF
xread1 read1_n read1 VDD VSS gc_decoder_inv wn=1.5u wp=3u
xread2 read2_n read2 VDD VSS gc_decoder_inv wn=1.5u wp=3u
xread3 read3_n read3 VDD VSS gc_decoder_inv wn=1.5u wp=3u

* predecode A1 A0 with WE
xwrite0_n address1_n address0_n WE write0_n VDD VSS gc_decoder_nand3 wn=1u wp=0.7u   $ the shifter dominates the write path
xwrite1_n address1_n address0 WE write1_n VDD VSS gc_decoder_nand3 wn=1u wp=0.7u
xwrite2_n address1 address0_n WE write2_n VDD VSS gc_decoder_nand3 wn=1u wp=0.7u
xwrite3_n address1 address0 WE write3_n VDD VSS gc_decoder_nand3 wn=1u wp=0.7u
xwrite0 write0_n write0 VDD VSS gc_decoder_inv wn=0.7u wp=1.4u   $ four small row gates and the wire
xwrite1 write1_n write1 VDD VSS gc_decoder_inv wn=0.7u wp=1.4u
xwrite2 write2_n write2 VDD VSS gc_decoder_inv wn=0.7u wp=1.4u
xwrite3 write3_n write3 VDD VSS gc_decoder_inv wn=0.7u wp=1.4u

* predecode wire, estimated: one line along 16 rows
chigh0 high0 VSS 10f
chigh1 high1 VSS 10f
chigh2 high2 VSS 10f
chigh3 high3 VSS 10f
cread0 read0 VSS 10f
cread1 read1 VSS 10f
cread2 read2 VSS 10f
cread3 read3 VSS 10f
cwrite0 write0 VSS 10f
cwrite1 write1 VSS 10f
cwrite2 write2 VSS 10f
cwrite3 write3 VSS 10f

* rows
xrow0 high0 read0 write0 RWL0 WWL_IN0 VDD VSS gc_decoder_row
xrow1 high0 read1 write1 RWL1 WWL_IN1 VDD VSS gc_decoder_row
xrow2 high0 read2 write2 RWL2 WWL_IN2 VDD VSS gc_decoder_row
xrow3 high0 read3 write3 RWL3 WWL_IN3 VDD VSS gc_decoder_row
xrow4 high1 read0 write0 RWL4 WWL_IN4 VDD VSS gc_decoder_row
xrow5 high1 read1 write1 RWL5 WWL_IN5 VDD VSS gc_decoder_row
xrow6 high1 read2 write2 RWL6 WWL_IN6 VDD VSS gc_decoder_row
xrow7 high1 read3 write3 RWL7 WWL_IN7 VDD VSS gc_decoder_row
xrow8 high2 read0 write0 RWL8 WWL_IN8 VDD VSS gc_decoder_row
xrow9 high2 read1 write1 RWL9 WWL_IN9 VDD VSS gc_decoder_row
xrow10 high2 read2 write2 RWL10 WWL_IN10 VDD VSS gc_decoder_row
xrow11 high2 read3 write3 RWL11 WWL_IN11 VDD VSS gc_decoder_row
xrow12 high3 read0 write0 RWL12 WWL_IN12 VDD VSS gc_decoder_row
xrow13 high3 read1 write1 RWL13 WWL_IN13 VDD VSS gc_decoder_row
xrow14 high3 read2 write2 RWL14 WWL_IN14 VDD VSS gc_decoder_row
xrow15 high3 read3 write3 RWL15 WWL_IN15 VDD VSS gc_decoder_row

* precharge release
* While CAL is high the precharge follows the sequencer's request alone, which holds it on through
* reset and one clock after, so bit lines left low by a slow power-up are at VDD before the first short.
xcal_hold cal_n PRECHARGE cal_hold VDD VSS gc_decoder_nor2 wn=0.5u wp=2u          $ off the RE path
xprecharge_n RE cal_n cal_hold precharge_on VDD VSS gc_decoder_aoi21 wn=2u wp=4u   $ two stages, so PRE_N leads RWL
xprecharge precharge_on PRE_N VDD VSS gc_decoder_inv wn=3u wp=6u        $ 16 precharge gates and wire, about 80 fF

* sense strobe
* Fire the calibration strobe once SHORT is low, one inverter after it, so that the bit line floats
* for as little time as the latch's own short drivers allow. The strobe driver's taper of four
* stages is already longer than the switch and its dummies take to turn over.
xcal_n CAL cal_n VDD VSS gc_decoder_inv wn=0.5u wp=1u
xshort_n SHORT short_n VDD VSS gc_decoder_inv wn=0.5u wp=1u   $ one aoi input
xstrobe SAE cal_n SAE_CAL short_n strobe_n VDD VSS gc_decoder_aoi22 wn=2u wp=4u   $ fanout of two into the taper
xstrobe1 strobe_n strobe VDD VSS gc_decoder_inv wn=4u wp=8u fingers_p=2   $ fanout of three
xstrobe2 strobe strobe_late_n VDD VSS gc_decoder_inv wn=12u wp=24u fingers_n=3 fingers_p=6   $ fanout of three
xstrobe_drive strobe_late_n SAE_INT VDD VSS gc_decoder_inv wn=40u wp=80u fingers_n=8 fingers_p=16   $ 16 latch tails and their wiring, about 1.9 pF, rise 0.23 ns at ss_cold

* write-enable hold
* Keep WEN high until the written word line is low, sensed on the word lines
* themselves. A delay in the core domain would be shortest at 1.32 V while the
* shifter's fall is slowest at 2.97 V.
xsense15 sense_n WWL15 VSS VSS sg13_hv_nmos w=0.5u l=0.45u   $ outpulls the load while WWL is above about 1.1 V
xsense14 sense_n WWL14 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense13 sense_n WWL13 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense12 sense_n WWL12 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense11 sense_n WWL11 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense10 sense_n WWL10 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense9 sense_n WWL9 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense8 sense_n WWL8 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense7 sense_n WWL7 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense6 sense_n WWL6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense5 sense_n WWL5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense4 sense_n WWL4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense3 sense_n WWL3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense2 sense_n WWL2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense1 sense_n WWL1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense0 sense_n WWL0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsense_load sense_n VSS VDD VDD sg13_lv_pmos w=0.3u l=0.5u   $ about 20 uA, sets the sense recovery near 1 ns
* sense wire, estimated: one line along 16 rows
csense sense_n VSS 10f
xwrite_enable WE cal_n write_enable_n VDD VSS gc_decoder_nand2 wn=0.5u wp=0.5u   $ one gate input
xwrite_hold sense_n write_enable_n wen_early VDD VSS gc_decoder_nand2 wn=1u wp=1u   $ sense last, nearest the output
xwen1 wen_early wen_n VDD VSS gc_decoder_inv wn=1u wp=2u   $ taper into the driver
xwen2 wen_n WEN VDD VSS gc_decoder_inv wn=3u wp=6u         $ 16 write-driver inputs and wire, about 80 fF
.ends
