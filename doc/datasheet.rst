gc_macro datasheet
==================

gc_macro is a 256-bit gain-cell memory of 16 words of 16 bits on IHP SG13G2. It runs from a core
supply VDD of 1.08 to 1.32 V and a word-line supply VDDH of 2.97 to 3.63 V, from -40 to 125 C.
One read or one write is done in each 10 ns cycle. Reads do not destroy the data, and refresh is
left to the host.

Design
------

Each cell has three transistors. A thick-oxide write nMOS (MW, 0.3 um by 1 um) connects the
storage node SN to the write bit line while its write word line is at VDDH, so a full VDD level is
written. SN is the gate of a thin-oxide read nMOS (MR, 0.6 um by 0.13 um) with a MIM capacitor of
about 6 fF. A read-select nMOS (MS) gated by the read word line connects MR to the read bit line
RBL. The gate current of MR, not the off current of MW, is the largest leakage of SN, and the MIM
capacitor is sized against it.

RBL is precharged to VDD by one PMOS. A stored one discharges RBL once its read word line rises,
and a stored zero leaves it high. A StrongARM latch compares RBL with VREF, 60 mV below VDD, and
its output Q is held by an SR stage between strobes. A stored one reads as Q = 1.

The latch offset is cancelled at power-up. While BUSY is high the sequencer holds CAL high, which
keeps the precharge off and blocks host accesses. For each of the five trim bits, from the most
significant, it sets the bit in all columns and shorts each bit line to VREF for one cycle, then
opens the short and strobes on the same clock edge. A column keeps the bit if its latch still reads
Q = 1. The trim devices are five binary-weighted legs beside the INP input device. A fixed centring
leg beside INN has two units more than the mid code, which takes out the drawn latch's own offset
of about two steps, so that the trim reaches about as far in both directions. A half-step leg
beside INN is on only during calibration, so the residual of the search is centred.

Layout
------

The column is drawn by a KLayout script with the kit's devices, and the macro benches simulate it
from its extraction. It is 36.4 um wide and 195.6 um tall. The sixteen cells sit at a pitch of
6.215 um above the precharge, the write driver and the latch. Each cell has its write, read and
read-select devices in one row, with the MIM capacitor above the read devices, and its write and
read word lines cross the column on Metal3. The write device has SN on its drain, so that SN leaves
the device away from the contact of its write word line. WBL, VSS and RBL run vertically on Metal4, so a VSS
line lies between the two bit lines.

The latch is drawn as two mirrored halves about the column's centre line. The INP half carries the
five trim legs, and the INN half the centring, dummy and half-step legs. Every leg is drawn as a
stack of unit strips, each one diffusion from the drain through the leg, its switch and its strobe
switch, so that the load on each node between two devices follows the weight of its bit. The input pair is a
common-centroid row of a dummy, an INP half, the two INN halves, the other INP half and a
dummy. The drain nodes,
the latch nodes and the inputs run on mirrored tracks between VSS shields, and the strobe runs on
the centre line. Every row has a substrate or well tie at both ends, and every port is labelled on
Metal3 or Metal4.

.. image:: gc_column_layout.png

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Sequencer clock, 100 MHz. It may stop once BUSY is low, and the trim codes are kept.
   * - RST_N
     - input
     - Sequencer reset, active low. Calibration starts when it is released.
   * - BUSY
     - output
     - High from reset until the trim codes are set. RE, WE and SAE are ignored while it is high.
   * - A3 to A0
     - input
     - Word address
   * - RE
     - input
     - Read enable. Releases the precharge and raises the read word line of the addressed word.
   * - WE
     - input
     - Write enable. Raises the write word line of the addressed word to VDDH. Its fall closes the
       data latch of every column.
   * - D15 to D0
     - input
     - Write data, latched in each column as WE falls and driven onto the write bit lines only
       while a write is in progress
   * - SAE
     - input
     - Sense strobe
   * - Q15 to Q0
     - output
     - Read data, held from one strobe to the next
   * - VREF
     - analog input
     - Sense reference
   * - VDD, VDDH, VSS
     - supply
     - Core, word-line and ground

Operation
---------

A read cycle starts when RE rises. The host raises SAE 1.2 ns after RE and lowers RE and SAE
together 5 ns after RE. Q is valid 0.6 ns after SAE and stays until the next strobe.

A write cycle starts when WE rises. WE stays high for 5 ns. The write bit lines follow D while WE
is high. As WE falls, a latch in each column's write driver keeps the last value of D, so that D
may change at its hold while the selected write word line is still falling. The write bit lines
return low only once that word line has fallen, which the decoder senses on the word lines
themselves. The latch closes on WE itself, one gate after the pin, and not on the sensed enable,
which stays high until the word line has fallen.

.. list-table:: Host timing
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Unit
   * - Cycle time
     - 10
     - ns
   * - RE, WE and SAE high time
     - 5
     - ns
   * - SAE after RE
     - 1.2
     - ns
   * - Setup of A and D before RE or WE rises
     - 0.5
     - ns
   * - Hold of A and D after RE or WE falls
     - 0.5
     - ns
   * - Calibration, from the release of RST_N to the fall of BUSY
     - 250 (at most)
     - ns

VREF is one pin for all sixteen latches. It must be VDD - 60 mV with a source resistance of at
most 500 ohm, the value used by every bench. The write-enable sense draws 13 to 33 uA from VDD
while a write word line is high, and nothing otherwise.

Results
-------

The results of every row are kept in the table of results of the README. The figures below come
from the same whole CI run of commit e425951, on the extracted column in the macro. BUSY falls 163 ns after RST_N is
released at every corner (busy_fall_ns is 205 ns counted from time zero, and RST_N rises at
42 ns).

.. list-table:: Results on the drawn column
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Corner
   * - Read access, RWL at 50% to valid Q
     - 2.52 ns at most
     - ss_cold
   * - Retention of a stored one at 125 C
     - 894 us at least
     - ff_hot
   * - Average power, alternating reads and writes at 100 MHz
     - 0.898 mW
     - tt
   * - Latch offset after trim, worst of 40 samples
     - 2.96 mV
     - fs_hot
   * - Trim range, smaller of the two directions
     - 31.5 mV
     - fs_hot
   * - Stored one 20 ns after a write, below VDD
     - 125 mV at most
     - ff_hot
   * - Column area
     - 7119 um2
     -

In the trim bench of the same run the step is 2.63 mV at tt, 2.65 mV at ss_cold, 2.84 mV at
sf_cold, 2.24 mV at ff_hot and 2.16 mV at fs_hot, and the offset at code 16 lies between -0.10 and
+2.48 mV. At the four crossings of the specified ranges that ``make crossings`` runs outside CI (ff and 125 C
at 1.08 V, ss and -40 C at 1.32 V and VDDH 3.63 V, and the fast and slow corners against the
opposite passives), on the same layout, a stored one ends 85 to 113 mV below VDD
after a write with D changing at its hold, the trim range is 30.7 mV at least (ff at 125 C and
1.08 V), and the read access is 2.52 ns at most (ss, -40 C, fast passives).

The trimmed offset moves with temperature once the code is held. In the drift bench of ``make
drift``, run outside CI on the same layout with 40 samples at each of the tt, ss and
ff processes (the bench's command with six runs at once), a latch trimmed at -40 C and read at
125 C moves by -14.7 to +7.5 mV, and one trimmed at 125 C and read at -40 C by -9.8 to +24.7 mV,
the largest changes at ff in both directions. The temperature change after calibration within
which the trimmed offset stays within 3 mV has a median of 131 C at ff and 165 C at tt and ss for
a latch trimmed cold, and of 68 C at ff, 136 C at tt and 155 C at ss for one trimmed hot. Its least
value over the samples is 0 C at ff for a latch trimmed cold and 11.5 C at ff for one trimmed hot,
so a host that needs the trimmed offset within 3 mV over the whole range calibrates again after a
large change of temperature.
