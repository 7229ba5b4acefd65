Sense latch
===========

sa_strongarm is the sense amplifier at the foot of each column. It compares the read bit line (RBL, on INP) with the reference VREF (on INN) when SAE rises and holds the result on Q until the next strobe. Q is 1 when V(INP) is below V(INN), which is a stored one. The latch is a StrongARM comparator with an nMOS input pair on a clocked tail. Its offset is trimmed at power-up by five binary-weighted legs beside the INP device, set by the calibration sequencer. All devices are thin-oxide sg13_lv devices.

Design
------

While SAE is low, four pMOS hold the input-pair drains (drain_p, drain_n) and the latch nodes (out_p, out_n) at VDD. When SAE rises the tail turns on and the input pair discharges the drains at a rate set by the two inputs. The drains carry about 30 fF each, so that this integration lasts long enough for the input pair, rather than the latch nMOS pair, to set the decision. Once a drain has fallen by a threshold the cross-coupled pair takes over and one latch node falls to VSS. out_p falls when INP is the higher input. Each latch node drives an inverter and a pull-up of equal size, so the two carry the same load whatever Q holds. Q is driven one gate after the latch resolves and a weak keeper holds it between strobes.

Kickback. When the tail turns on, the channels of the input devices form and draw charge from their gates. On the floating 25 fF bit line this charge alone moved INP by about 100 mV in early versions, against a few millivolts on the low-impedance VREF, an offset well outside the trim range. Two measures keep it small and equal on both sides. A compensating nMOS on each input, with source and drain on SAE, releases about the same channel charge as SAE rises. The INN device takes its gate from a local node (inn_local) that follows VREF through a long, narrow pMOS and carries a MOS capacitor of about the bit line's size, so that both inputs float alike during the strobe and VREF sees little of the kick. The local node settles in well under the 10 ns cycle.

Trim. Each trim leg is a long nMOS with its gate on VDD, a switch driven by its TRIM bit through a local buffer, and its own strobe switch to VSS. A higher code adds current on the INP side and so makes Q=0 more likely at equal inputs. The legs do not share the tail, because the tail voltage follows the input common mode, which is about 80 mV lower at a calibration strobe (VREF on both inputs) than in the read configuration (the bit line at VDD). On the shared tail the step was 24% larger at the lower common mode, which put 2 to 4 mV of code-dependent error into every trimmed read. With separate strobe switches the step differs by about 6% between the two. An idle leg loads its drain late in the integration, so the INN side carries 13 idle units next to an 18-unit centring leg, and the INP side a dummy of the half-step leg, so that both drains see 31 unit legs and a half-step leg. The centring leg is two units over the mid code because the drawn latch has an offset of about two steps of its own, so that the trim range is about equal in both directions.

The legs are drawn as stacks of unit strips. Each strip is one diffusion from the drain through the leg, the switch and the strobe switch, with a contact between every two gates, and a Metal1 column joins the contacts of one bit's strips. Every node between two devices then carries the same load for each unit of weight, about 0.08 fF of wiring, and the step stays binary. The idle units are split into groups of 8, 4 and 1 that mirror bits 3, 2 and 0, and the 18-unit centring leg stands where bit 4 stands on the INP side.

The half-step leg beside the INN device is on only while CAL is high. It is a single leg 1.75 um long with a unit switch and strobe switch, drawn as a unit strip, so that it loads drain_n as the other legs do. The plain successive approximation leaves the offset seen at the calibration strobe between zero and one step. The calibration strobe also sees the latch differently from a read, because of the lower common mode and the charge left by the short, and the leg is sized so that the trimmed offset in the read centres on zero.

Input short. While SHORT is high a pMOS connects INP to INN, since an nMOS cannot pass a level near VDD. Two inverters made from SHORT drive it and a half-width dummy pMOS with both terminals on INP. The dummy turns on one inverter delay after the switch opens and takes back the channel charge that the switch leaves on the floating bit line.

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
   * - Trim leg, unit
     - 0.15 / 2
     - Step of about 2.7 mV on the drawn column, weights 1 to 16 built as unit strips
   * - Trim switch, strobe switch, unit
     - 0.15 / 0.13, 0.3 / 0.13
     - Small against the leg
   * - Centring leg, idle units
     - 18 and 13 units
     - Equal drain loads, trim range about equal both ways
   * - Half-step leg
     - 0.15 / 1.75, unit switch and strobe switch
     - Centres the trimmed offset, on while CAL is high
   * - Compensators
     - 1.1 / 0.25 each
     - About half the input gate area, least kick at tt
   * - Isolation pMOS
     - 0.15 / 1
     - Slow against the strobe
   * - Local capacitor on inn_local
     - 3.5 / 0.9
     - About 35 fF, the bit line with its latch load
   * - Input short, dummy
     - 0.3 / 0.13, 0.15 / 0.13
     - Settles the bit line to VREF in the 10 ns cycle, dummy at half width

Verification
------------

The trim and offset benches drive gc_column in the read configuration: RBL is precharged through the column's own precharge, released, and strobed with no word line raised while VREF is swept. The offset is V(INP) - V(INN) at which Q flips, taken just before the strobe, so that any step of the bit line as the precharge releases is not counted as latch offset. VREF comes from a source through 500 ohm with the wire and the other 15 latches estimated, SAE from a chain of kit inverters, the controls from kit buffers, and Q drives one sg13g2_buf_1. The offset bench runs the calibration as the sequencer does, five strobes with CAL high, each after a 10 ns short, and then finds the offset in the read configuration at the final code. The offset seen at the calibration strobe is found by stepping the word lines by at most 0.15 V just after the short opens, which moves the floating bit line through the read-select overlap. The noise bench holds the latch at the operating point of the first part of the strobe and integrates the input-referred density from .noise from 10 kHz to 1/(2T), where T is the integration time from a transient in the same deck.

Every figure below is from the schematic, one thread, with the scratch configuration of the latch. The commands are ``signoff sim -j 1 build/scratch/latch.toml BENCH --corner CORNER``, with ``--samples 0`` for the nominal offset runs.

.. list-table:: Trim bench (trim), mid code and the ends
   :header-rows: 1

   * - Corner
     - Offset at 0 (mV)
     - Offset at 16 (mV)
     - Offset at 31 (mV)
     - Step (mV)
     - Trim range (mV)
     - Decision at 100 mV (ns)
     - CPU (s)
   * - tt
     - 48.86
     - 1.74
     - -41.09
     - 2.90
     - 42.83
     - 0.32
     - 77
   * - ss_cold
     - 48.98
     - 5.44
     - -31.48
     - 2.60
     - 36.91
     - 0.48
     - 73

.. list-table:: Offset bench (offset), nominal devices
   :header-rows: 1

   * - Corner
     - Final code
     - Offset at 16 (mV)
     - Offset after trim (mV)
     - Calibration-to-read shift (mV)
     - Short residual (mV)
     - CPU (s)
   * - tt
     - 17
     - 1.75
     - -0.74
     - 2.63
     - -0.01
     - 105
   * - ss_cold
     - 18
     - 5.45
     - 0.44
     - 0.72
     - 0.44
     - 107
   * - ff_hot
     - 16
     - -2.15
     - -2.16
     - 2.61
     - 1.11
     - 109
   * - fs_hot
     - 17
     - 3.92
     - 1.86
     - -0.08
     - 0.87
     - 109

.. list-table:: Offset bench at tt, three mismatch samples (``--samples 3``, 339 s of CPU in all)
   :header-rows: 1

   * - Sample
     - Final code
     - Offset at 16 (mV)
     - Offset after trim (mV)
     - Calibration-to-read shift (mV)
   * - 1
     - 15
     - -5.79
     - -1.64
     - 2.87
   * - 2
     - 12
     - -14.29
     - -2.52
     - 3.77
   * - 3
     - 18
     - -0.03
     - -3.89
     - 4.87

The noise bench gives an input-referred noise of 460 uV rms at tt over 10 kHz to 6.6 GHz, for an integration time of 75.5 ps, in 2.8 s of CPU. It is an estimate from .noise about one operating point and includes the thermal noise that the isolation pMOS puts on inn_local.

The third mismatch sample misses the specification's 3 mV limit on the trimmed offset. The calibration-to-read shift is larger and varies more with mismatch (2.9 to 4.9 mV in three samples, 2.6 mV nominal) than the half step that it is meant to balance, so the trimmed offset sits on the negative side. Reducing this shift, which comes from the 60 mV difference in input common mode between a calibration strobe and the read configuration, is the next step of the design. An earlier version was run with 40 samples at tt (offset at 16 with a sigma of 9.4 mV, trimmed offsets from -1.1 to 4.4 mV); the present version has only the three samples above.

Open points
-----------

The charge left by the input short, measured just before the calibration strobe, is within 0.5 mV at tt and ss_cold but 1.1 mV at ff_hot and 0.9 mV at fs_hot, outside the 0.5 mV budget of the design review. It is part of the calibration-to-read shift in the table, which is what the trimmed offset carries.

The trim bench was run with the present circuit at tt and ss_cold only. Runs of an earlier version at ff_hot, fs_hot and sf_cold gave steps of 2.36 to 2.97 mV and ranges of at least 35 mV, and are not repeated here.

The strobe input presents about 50 fF per latch (tail, strobe switches, compensators and reset gates), about 0.8 pF for 16 latches with the wire, three times the load that SAE_INT was sized for.

The offset bench takes about 110 s of CPU for one sample, against 15 s in the verification budget of the architecture.

The offset bench drives gc_column with the strobe, short and calibration controls from kit cells, not yet through gc_decoder.
