Sense latch
===========

sa_strongarm is the sense amplifier at the foot of each column. It compares the read bit line (RBL, on INP) with the reference VREF (on INN) when SAE rises and holds the result on Q until the next strobe. Q is 1 when V(INP) is below V(INN), which is a stored one. The latch is a StrongARM comparator with an nMOS input pair on a clocked tail. Its offset is trimmed at power-up by five binary-weighted legs beside the INP device, set by the calibration sequencer. All devices are thin-oxide sg13_lv devices.

Design
------

While SAE is low, pMOS devices hold the tail, the input-pair drains (drain_p, drain_n) and the latch nodes (out_p, out_n) at VDD. When SAE rises the tail turns on and the input pair discharges the drains at a rate set by the two inputs. The drains carry about 30 fF each, so that this integration lasts long enough for the input pair, rather than the latch nMOS pair, to set the decision. Once a drain has fallen by a threshold the cross-coupled pair takes over and one latch node falls to VSS. out_p falls when INP is the higher input. Each latch node drives one inverter alone, out_n the set inverter and out_p the clear inverter. A second pair of matched inverters makes set_bar and clear_bar, which drive the pull-ups of Q and q_bar, while set and clear drive the pull-downs. Q thus loads neither latch node. Q falls one gate and rises two gates after the latch resolves, and a weak keeper holds it between strobes. In the access bench at ss_cold in the whole CI run of aacdfcc a one reads in 2.385 ns and a zero in 2.247 ns.

Strobe history. Every strobe starts from the same state, whatever time has passed since the last one and whatever it decided. The tail has its own reset pMOS, since left to itself it recharges only through the input pair in subthreshold, more after a long idle time than in the 10 ns after a strobe, and the input pair would then turn on at a time that follows the history against trim legs whose strobe switches do not follow the tail. Each latch node drives one inverter alone, so the state of Q loads neither of them.

Kickback. When the tail turns on, the channels of the input devices form and draw charge from their gates. On the floating 25 fF bit line this charge alone moved INP by about 100 mV in early versions, against a few millivolts on the low-impedance VREF, an offset well outside the trim range. Two measures keep it small and equal on both sides. A compensating nMOS on each input, with source and drain on SAE, releases about the same channel charge as SAE rises. With the tail reset to VDD the input channels form later in the strobe, so the kick on INP 50 ps after SAE crosses mid-rail at tt turned from +7.8 mV to -6.8 mV, of the same size. The compensators stay at 1.1 um, since 1.4 um gives +15.8 mV there and raises the kick earlier in the edge. The INN device takes its gate from a local node (inn_local) that carries a MOS capacitor of about the bit line's size, so that both inputs float alike during the strobe and VREF sees little of the kick.

Reference node. While SAE is low a pMOS gated by SAE (xtrack) ties inn_local to INN, and it opens as the strobe rises. The node therefore follows VREF up to each strobe, whatever the last read left on it, and the kick of the strobe is still shared by both inputs. The release charge of xtrack moves the flip point. It is the same at a calibration strobe and a read, so the trim takes it out, and the centring leg is sized with it. xtrack is 0.6 um wide, so that the node settles to within 1 mV of VREF in the 5 ns between strobes at fs_hot. A long, narrow pMOS (xisolate) stays in parallel and holds the node while SAE is high.

Trim. Each trim leg is a long nMOS with its gate on VDD, a switch driven by its TRIM bit through a local buffer, and its own strobe switch to VSS. A higher code adds current on the INP side and so makes Q=0 more likely at equal inputs. The legs do not share the tail, because the tail voltage follows the input common mode, which is about 80 mV lower at a calibration strobe (VREF on both inputs) than in the read configuration (the bit line at VDD). On the shared tail the step was 24% larger at the lower common mode, which put 2 to 4 mV of code-dependent error into every trimmed read. With separate strobe switches the step differs by about 6% between the two. An idle leg loads its drain late in the integration, so the INN side carries 15 idle units next to a 16-unit centring leg, and the INP side a dummy of the half-step leg, so that both drains see 31 unit legs and a half-step leg. The centring leg has the weight of bit 4, which together with the release charge of xtrack and the tail starting from VDD puts the read's flip point at code 16 between +1.01 and +2.90 mV at every corner in the trim bench. A latch with no offset calibrates to code 16 at every corner in the access bench, and the trim reaches about as far in both directions.

The legs are drawn as stacks of unit strips. Each strip is one diffusion from the drain through the leg, the switch and the strobe switch, with a contact between every two gates, and a Metal1 column joins the contacts of one bit's strips. Every node between two devices then carries the same load for each unit of weight, about 0.08 fF of wiring, and the step stays binary. The idle units are split into groups of 8, 4, 2 and 1 that mirror bits 3, 2, 1 and 0, and the 16-unit centring leg mirrors bit 4, so the two sides of the leg rows are drawn alike.

The half-step leg beside the INN device is on only while CAL is high. The plain successive approximation leaves the offset seen at the calibration strobe between zero and one step, and the leg moves the decision point by half a step, so that the trimmed offset centres on zero. It is a unit leg followed by a series device 0.36 um long with its gate on VDD, then a unit switch and strobe switch, drawn as one unit strip. A longer leg does not give half the current of a unit, because the channel that forms as it turns on takes charge from drain_n within the integration, which counts for more where the latch regenerates fast. The unit leg with the series device keeps the channel charge of a unit and halves its current.

Input short. While SHORT is high a pMOS connects INP to INN, since an nMOS cannot pass a level near VDD. Two inverters made from SHORT drive it and a dummy pMOS on each side, with both terminals on INP or on INN. The dummies turn on one inverter delay after the switch opens and take back the channel charge that the switch leaves on the floating bit line and on the reference line. The INP dummy is 0.35 um wide, a sixth wider than the switch, so that the bit line sits about 0.5 mV below inn_local at the calibration strobe. The calibration then gives code 16 to latches whose read at code 16 flips down to about half a step below zero. The drivers turn the switch off 0.18 ns and the dummies on 0.25 ns after SHORT falls at ss_cold, with 65 fF on SHORT. The calibration strobe rises 0.3 ns after SHORT falls, so the latch decides on settled inputs. It must not come later, because a floating bit line beside sixteen stored ones moves about 4.5 mV a nanosecond at ff_hot.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INP
     - input
     - Read bit line, precharged to VDD
   * - INN
     - input
     - Reference VREF, about VDD - 60 mV, shared by 16 latches
   * - SAE
     - input
     - Strobe, high to evaluate
   * - CAL
     - input
     - Calibration mode, turns the half-step leg on
   * - SHORT
     - input
     - Shorts INP to INN while high
   * - TRIM4 ... TRIM0
     - input
     - Trim code, 16 is the centre
   * - Q
     - output
     - 1 when V(INP) < V(INN) at the last strobe, held until the next
   * - VDD, VSS
     - supply
     - Core supply

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Reason
   * - Tail
     - 8 / 0.13
     - Input pair only, decision in 0.44 ns at ss_cold
   * - Input pair
     - 4 / 0.13 each
     - 0.52 um2 against mismatch, gate charge small beside the bit line
   * - Drain capacitors
     - 3 / 0.9 each
     - About 30 fF, so that the latch pair's mismatch reaches the input at about one to one
   * - Latch nMOS pair
     - 3 / 0.3 each
     - Large area for the same reason
   * - Latch pMOS pair
     - 3 / 0.13 each
     - Fast regeneration at fs_hot and 1.08 V
   * - Reset pMOS
     - 0.6 / 0.13, four
     - Restore the drains and latch nodes within the idle half cycle
   * - Tail reset pMOS
     - 0.3 / 0.13, two fingers
     - One finger each side of the centre line, tail within 1 mV of VDD 1.7 ns after the strobe falls at ss_cold
   * - Set, clear, set_bar and clear_bar inverters
     - 0.3 and 0.6 / 0.13 each
     - Small load on the latch nodes, all four alike
   * - Q pull-ups and pull-downs
     - 1 and 0.6 / 0.13
     - Drive Q and a buffer input
   * - Trim leg, unit
     - 0.15 / 1.92
     - Step of 2.6 to 3.3 mV on the drawn column, trim range above 38 mV at every corner, weights 1 to 16 built as unit strips
   * - Trim switch, strobe switch, unit
     - 0.15 / 0.13, 0.3 / 0.13
     - Small against the leg
   * - Centring leg, idle units
     - 16 and 15 units
     - Equal drain loads, flip point of the read at code 16
   * - Half-step leg
     - Unit leg, series device 0.15 / 0.36, unit switch and strobe switch
     - Half a step at every corner, on while CAL is high
   * - Compensators
     - 1.1 / 0.25 each
     - About half the input gate area, least kick at tt
   * - Isolation pMOS
     - 0.15 / 1
     - Slow against the strobe
   * - Reference tie pMOS
     - 0.6 / 0.13
     - Settles inn_local to within 1 mV of VREF in the 5 ns between strobes at fs_hot
   * - Local capacitor on inn_local
     - 3.5 / 0.9
     - About 35 fF, the bit line with its latch load
   * - Input short, dummies on INP and INN
     - 0.3 / 0.13, 0.35 / 0.13 and 0.15 / 0.13
     - Settles the bit line to VREF in the 10 ns cycle, the bit line about 0.5 mV below inn_local at the calibration strobe
   * - Short drivers, nMOS and pMOS
     - 0.6 and 2, then 1 and 1 / 0.13
     - Switch off and dummies on within 0.3 ns of SHORT at ss_cold

Verification
------------

The trim bench drives the extracted gc_column in the read configuration. VREF is held at VDD - 60 mV through 500 ohm, with the wire and the other fifteen latches modelled on it. RBL is precharged through the column's own precharge, released, and moved down through 2 fF towards VREF, and Q is strobed through an inverter chain with no word line raised. The offset is the difference between RBL and the VREF pin, taken as the strobe driver starts to switch, at which Q flips. A search finds it to 0.5 mV and judges each strobe 4.6 ns after it starts, within the clock cycle after which the sequencer takes Q. The noise bench holds the latch at the operating point of the first part of the strobe and integrates the input-referred density from .noise from 10 kHz to 1/(2T), where T is the integration time from a transient in the same deck.

The offset bench strobes the latch as the macro does. It takes the column's unit strips one by one, as the layout draws them, because merged into devices of ng fingers they carry less drain charge in the kit's model and the trim follows that charge. The strobe comes through the decoder's own strobe gate and taper into the strobe inputs and wiring of sixteen latches, and the other fifteen columns load PRE_N, CAL, SHORT and VREF as in the column benches. The bench first runs the calibration as the sequencer does, five strobes with CAL high and SAE_CAL rising as SHORT falls, and then finds the offset at the final code, and at code 16 with CAL low for the untrimmed offset. Each read releases the precharge, holds RBL at the VREF source plus the input through an ideal switch from 0.3 ns to 1.0 ns, and raises the host's SAE at 1.2 ns. The offset is the difference between RBL and the VREF pin 20 ps before SAE_INT reaches 0.1 V at which Q flips, found to 0.2 mV after trim and to 1 mV before. Each strobe is a transient of its own from an operating point, which holds because the latch decides alike whatever strobe came before.

The offset_sequence bench checks that. It calibrates the column as extracted, with the whole decoder, by the co-simulated sequencer from reset, and then reads a word of zeros at 100 MHz with the host's timing and the bit line held as above, all in one transient. After each read a successive approximation moves the input by half its last step, up after Q = 1 and down after Q = 0, from 12.8 mV either side to a bracket of 0.1 mV. A run takes 5 to 10 minutes with other runs beside it, so CI runs it on 2 samples at tt and at ss_cold (row offset_in_sequence).

The offset_core bench takes the sixteen latches of the core together, as gc_macro wires them: the sixteen columns as extracted with every strip a device, the decoder and the sixteen shifters from their schematics, the co-simulated sequencer in its wrapper of kit buffers, VREF through 500 ohm, and each Q into one kit buffer. The sequencer calibrates all sixteen latches from reset. Word 0 is then written with zeros and read at 100 MHz, and each bit line is held at the VREF source plus a search node of its own, which the same successive approximation moves by that latch's Q. One sample thus gives sixteen trimmed offsets, and the bench's figure is the largest. The three runs of one draw took 36 minutes at once with nothing else beside them (`signoff sim` on commit c755368), so CI runs it on 3 samples at ss_cold (row offset_in_core). It also writes each latch's code and, at each calibration strobe, the bit line against inn_local 0.15 ns before the strobe crosses half VDD, to latches.txt in its run folder.

The offset bench also reports the short residual, the bit line against the VREF pin after a calibration cycle at the final code with the strobe held off. It is taken 1.5 ns after the short opens, once the pin has recovered from the kick of the sixteen reference-side dummies. At the time of the calibration strobe the pin is still up to 14 mV below the bit line at ss_cold, while the bit line and inn_local are within about 1 mV of each other.

Runs outside CI check the rest, with the deck of the trim bench. ``make transfer`` finds the flip point at each of the 32 codes and then, to 0.05 mV, at code 16 with the half-step leg off and on. The decomposition deck (``offset_decks.py --variant decomposition``) splits one sample's trimmed offset into its calibration and its read. For a calibration flip point it moves the bit line between the opening of the short and the strobe, and takes the bit line against inn_local as the strobe starts. The recovery deck (``offset_decks.py --variant recovery``) strobes twice, 10 ns apart with SAE high for half the period, the first time on a bit line pulled 200 mV down as a one pulls it, and gives inn_local against the VREF pin as the strobe driver starts to switch.

The trim and offset tables come from the whole CI run of aacdfcc. The decomposition and recovery tables below were measured on the latch before the tail reset and the output inverters were added, and have not been repeated on this design.

.. list-table:: Trim bench, offset at codes 0, 16 and 31
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 16 (mV)
     - Code 31 (mV)
     - Step (mV)
     - Trim range (mV)
     - Decision at 100 mV (ns)
   * - tt
     - 51.32
     - +1.85
     - -45.81
     - 3.13
     - 45.81
     - 0.31
   * - ss_cold
     - 49.46
     - +1.01
     - -47.14
     - 3.12
     - 47.14
     - 0.48
   * - ff_hot
     - 47.04
     - +2.90
     - -40.01
     - 2.81
     - 40.01
     - 0.26
   * - sf_cold
     - 53.31
     - +2.14
     - -48.47
     - 3.28
     - 48.47
     - 0.40
   * - fs_hot
     - 42.06
     - +1.12
     - -38.61
     - 2.60
     - 38.61
     - 0.40

At the crossing ff_hot_low (ff, 125 C, VDD 1.08 V) the trim bench gave a trim range of 34.08 mV on the latch before the tail reset, and was not run again.

.. list-table:: Offset bench, 40 mismatch samples
   :header-rows: 1

   * - Corner
     - Trimmed offset, least to greatest (mV)
     - Mean (mV)
     - Untrimmed offset, one sigma (mV)
     - Short residual (mV)
     - Codes found
   * - tt
     - -1.44 to +2.09
     - -0.18
     - 8.01
     - -0.67 to -0.37
     - 11 to 21
   * - ss_cold
     - -0.99 to +2.01
     - +0.34
     - 7.28
     - -0.48 to -0.25
     - 11 to 21
   * - ff_hot
     - -1.47 to +1.58
     - +0.09
     - 10.58
     - -1.28 to -0.94
     - 10 to 24
   * - sf_cold
     - -1.72 to +1.59
     - -0.03
     - 7.38
     - -0.66 to -0.39
     - 11 to 21
   * - fs_hot
     - -0.22 to +2.67
     - +0.91
     - 8.22
     - -0.70 to -0.47
     - 9 to 22

.. list-table:: Transfer run, nominal devices
   :header-rows: 1

   * - Corner
     - Mean step (mV)
     - Largest step error (steps)
     - Step 15 to 16, error (steps)
     - Half-step leg (steps)
   * - tt
     - 3.14
     - +0.16, 27 to 28
     - -0.08
     - 0.56
   * - ss_cold
     - 3.12
     - -0.18, 15 to 16
     - -0.18
     - 0.65
   * - ff_hot
     - 2.80
     - +0.31, 27 to 28
     - +0.05
     - 0.41
   * - sf_cold
     - 3.28
     - -0.12, 15 to 16
     - -0.12
     - 0.64
   * - fs_hot
     - 2.60
     - +0.22, 29 to 30
     - -0.03
     - 0.53

The transfer table comes from the commands of ``make transfer``, run with one job on commit aacdfcc. Each step is against the mean step, from flip points found to 0.5 mV, so a step error below about 0.2 step is within the resolution. The half-step leg is the move of the flip point at code 16 as CAL rises, against the mean step.

.. list-table:: Decomposition of sample 1 at fs_hot
   :header-rows: 1

   * - Quantity
     - mV
   * - Input at the calibration strobe, bit line less inn_local
     - -0.49
   * - Calibration flip point at code 18
     - +1.27
   * - Calibration flip point at code 19
     - -1.13
   * - Read flip point at code 18, CAL high
     - +1.74
   * - Read flip point at code 18, the trimmed offset
     - +0.48

The search kept code 18 because the input at its strobe lay below the flip point at that code, and rejected code 19 because it lay above the next one. The read's flip point lies -0.80 mV from the calibration's at the same code. The half-step leg, off in the read, gives -1.26 mV of that, and the rest, +0.47 mV, is the difference between a calibration strobe and a read that the trim does not take out.

.. list-table:: Recovery deck, inn_local less the VREF pin as the strobe driver starts to switch
   :header-rows: 1

   * - Corner
     - First strobe, a one (mV)
     - Second strobe, 10 ns later (mV)
   * - ff_hot
     - -0.71
     - +0.16
   * - fs_hot
     - -1.01
     - +0.83

The second strobe gives the memory of the read before. At the first the bit line has fallen by 200 mV 0.2 ns before.
