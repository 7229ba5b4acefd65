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

The latch offset is cancelled at power-up by a successive-approximation search on all columns at
once, described under Calibration. The trim devices are five binary-weighted legs beside the INP
input device. A fixed centring leg of 14 units beside INN, together with the release charge of the
device that ties the latch's reference node to VREF between strobes, puts the flip point at the
mid code, so that the trim reaches about as far in both directions. A half-step leg beside INN is
on only during calibration, so the residual of the search is centred.

Layout
------

The column is drawn by a KLayout script with the kit's devices, and the macro benches simulate it
from its extraction. It is 36.4 um wide and 196.5 um tall. The sixteen cells sit at a pitch of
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
together 5 ns after RE. Q is valid within the read access time given under Electrical
characteristics, taken from the read word line at 50%, which rises within 0.5 ns of RE, and Q
stays until the next strobe.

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

RE and WE high together in one cycle make a write of D to the addressed word, and the other words
keep their data. Q of that cycle is not defined. The access bench writes a zero over a one this
way and reads both that word and the word below it afterwards at every corner (row
read_with_write).

Refresh is the host's. It reads each word and writes the data read back within the refresh
interval given under Retention and refresh.

VREF is one pin for all sixteen latches. It must be VDD - 60 mV with a source resistance of at
most 500 ohm, the value used by every bench. The write-enable sense draws 13 to 33 uA from VDD
while a write word line is high, and nothing otherwise.

Calibration
-----------

Calibration starts when RST_N is released and ends when BUSY falls. While BUSY is high the
sequencer holds CAL high, which blocks host accesses. The sequencer also requests the precharge
(its output PRECHARGE) through reset and until its reset synchroniser releases, at least one clock
period after RST_N rises, and the decoder follows that request alone while CAL is high. Bit lines
left near VSS by a slow supply ramp are therefore at VDD before the first short. The sequencer
first shorts each bit line to VREF for one cycle and strobes at the mid code, and drops that
decision. The first strobe after reset decides higher than one that follows another, so this
warm-up strobe leaves every bit to a strobe of the second kind. Then, for each of the five trim
bits, from the most significant, the sequencer sets the bit in all columns and shorts each bit
line to VREF for one cycle. It then lowers SHORT and raises SAE_CAL on the same clock edge, and
the decoder fires the strobe one inverter after SHORT is low, once the latch's own drivers have
turned the short off and its dummies on. A column keeps the bit if its latch still reads Q = 1.
The edge that ends a strobe also sets the next bit and closes the short again, so each strobe
takes two cycles, and BUSY falls on the 15th rising clock edge after RST_N is released. The clock
is then gated off inside the sequencer. The codes are kept while CLK is stopped, and a new reset
starts a new calibration from the mid code.

The calibration bench starts from the state that slow supply ramps leave: supplies up, every read
bit line at VSS and reset released at once. In its run at tt in the whole CI run of e6308f5, BUSY
falls 143 ns after RST_N is released, against the 250 ns of the host timing.

The trimmed offset is measured with the strobes of the macro. The offset bench takes the column's
unit strips one by one, as drawn, and strobes through the decoder's own strobe gate and taper into
the strobe load of sixteen latches. It calibrates as the sequencer does, five strobes with CAL high
and SAE_CAL rising as SHORT falls, and then reads at the final code with the host's timing, the bit
line held at the VREF source plus the input through an ideal switch from 0.3 ns after RE until
0.2 ns before SAE. The offset is the bit line less the VREF pin at which Q changes, found to 0.2 mV
after trim and to 1 mV before.
Each strobe is a transient of its own from an operating point. The offset_sequence bench calibrates
the same column from reset with the co-simulated sequencer and the whole decoder and then reads at
100 MHz, all in one transient, so that the first strobe follows none and every later one follows
another by 10 to 20 ns. It checks in CI that the offset bench gives the macro's figure. The
offset_core bench calibrates and reads the sixteen latches of the core together in the same way, each
bit line held at a searched offset of its own, and gives the largest of their trimmed offsets. At
ss_cold its three samples gave at most 2.15 mV in the whole CI run of e6308f5, and a second draw
with seed 2, whose latches at code 15 reached 3.45 mV before the warm-up strobe, gave at most
1.85 mV on commit 1dea306.

The plot below gives the input offset of the latch before and after trim for the 40 mismatch
samples of the offset bench at each corner in the whole CI run of aacdfcc, with the 3 mV of the
specification shaded.

.. image:: offset_trim.png

The trim transfer is the flip point of the latch, the difference of RBL and VREF at which Q
changes, against the trim code. It comes from the commands of ``make transfer`` with one job on
commit aacdfcc, a run outside CI on the extracted column with nominal devices, searched to 0.5 mV at
each of the 32 codes. It is monotonic at every corner, with a mean step of 3.14 mV at tt, 3.12 mV at
ss_cold, 2.80 mV at ff_hot, 3.28 mV at sf_cold and 2.60 mV at fs_hot. The step from code 15 to 16
departs from the mean by at most 18% of a step, and the largest departure of any step is 31% of a
step, at ff_hot between codes 27 and 28, where the search's 0.5 mV is a sixth of a step. At code 16
the latch flips at +1.01 to +2.90 mV over the corners, and the half-step leg moves the flip point by
0.56 step at tt, 0.65 at ss_cold, 0.41 at ff_hot, 0.64 at sf_cold and 0.53 at fs_hot.

.. image:: trim_transfer.png

The trimmed offset moves with temperature once the code is held. In the drift bench of ``make
drift``, run outside CI on the layout of ef66734 with 40 samples at each of the tt, ss and ff
processes (the bench's command with six runs at once), a latch trimmed at -40 C and read at 125 C
moves by -14.7 to +7.5 mV, and one trimmed at 125 C and read at -40 C by -9.8 to +24.7 mV, the
largest changes at ff in both directions. The temperature change after calibration within which
the trimmed offset stays within 3 mV has a median of 131 C at ff and 165 C at tt and ss for a
latch trimmed cold, and of 68 C at ff, 136 C at tt and 155 C at ss for one trimmed hot. Its least
value over the samples is 0 C at ff for a latch trimmed cold and 11.5 C at ff for one trimmed
hot, so a host that needs the trimmed offset within 3 mV over the whole range calibrates again
after a large change of temperature.

Retention and refresh
---------------------

A stored one decays as its storage node leaks. Above about 0.8 V the gate tunnelling current of
the read device is the larger part, and it changes little with temperature. Below that, the
subthreshold current of the write device towards a low write bit line takes over, and it grows
steeply with temperature. A one reads right as long as its storage node stays above the lowest
level at which the read current pulls the bit line below VREF, less the trimmed offset, by the
time the latch decides. Retention is the time from the end of a write to that point.

The column model in model/ gives retention as the integral of C_SN(V) / I_leak(V) from that
lowest level to the level a write leaves. Its parameters come from block simulations of one cell
at each corner: the leakage of the write device and the gate current of the read device against
the storage-node voltage, C_SN, the written level, the capacitance of the bit line, and the read
charge up to the latch's decision with the storage node released. The same bench then runs the
extracted column on transistors, writes a one and reads it at growing holds, and compares the
last right read with the model. No figure of the model sets the holds of the reads. A calibrated
pass reads at holds four times apart from 4 us to 65.5 ms. Passes that hold its trim code then
split the bracket around the first wrong read with eight reads each, until a right and a wrong
read lie at most 2% apart. The storage node of each held pass at its last right read must lie
at a level that the calibrated pass reaches within 2% of that hold. Where every read of the
first pass is right, the transistor figure is a lower bound and no error is given. The worst of
256 cells comes from 40 mismatch samples of the cell, each with 3 mV of trimmed offset against
it, taken as log-normal.

.. list-table:: Retention, whole CI run of aced840
   :header-rows: 1
   :widths: 16 18 18 14 18 16

   * - Corner
     - Model
     - Transistors
     - Error
     - Worst of 256, model
     - CPU ratio
   * - tt
     - 17900 us
     - 19935 us
     - 10.2%
     - 14816 us
     - 11.1
   * - ss_cold
     - 37246 us
     - 39481 us
     - 5.7%
     - 30780 us
     - 13.8
   * - ff_hot
     - 931 us
     - 894 us
     - 4.1%
     - 627 us
     - 11.0
   * - sf_cold
     - 22837 us
     - 24207 us
     - 5.7%
     - 18823 us
     - 10.8
   * - fs_hot
     - 1406 us
     - 1350 us
     - 4.1%
     - 934 us
     - 9.0

The table's transistor figures come from the earlier search, whose reads lay 2.5% apart around the
model's figure. The gmin and abstol of the transistor run are 1e-17 S and 1e-16 A. It takes the
series resistor of each storage capacitor as 1 kOhm instead of the kit's 55 mOhm, 10 ps with the
storage node's capacitance, because through 55 mOhm double precision resolves the current into the
storage node only to about 2 fA, against tens of fA of leakage at the cold corners. With the present
search a tenfold rise of gmin and abstol moves the level of the last right read by at most 0.006% of
its droop at the five corners (``signoff sim signoff/gaincell.toml model`` at each corner on commit
292b998). ngspice's gmin does not reach the kit's MOS devices, so that check tests abstol more than
gmin. At -40 C the kit's write device shows a floor of about 1 fS of its own, which both the model
and the transistors hold.

.. image:: sn_decay.png

The bit-error rate against the refresh interval is the share of cells whose retention is shorter
than the interval, from the log-normal fit of the 40 samples.

.. image:: bit_errors.png

The specification's refresh interval is 20 us at 125 C. The longest refresh interval for a
bit-error rate of 1e-9 is 389 us at ff_hot and 564 us at fs_hot, and 11.0 ms at tt, 21.8 ms at
ss_cold and 14.1 ms at sf_cold, in the whole CI run of ff8af93, from which both plots are drawn. These figures are the model's, and the rate assumes that the 40
samples' spread holds out to the tail.

Standby current
---------------

The standby current is the current of the idle macro, with RBL precharged, every word line low,
the calibration outputs held as the sequencer leaves them and the clock stopped. The core is
taken from a transient of the whole core from DC supplies, averaged from 40 to 60 ns, with every
word holding ones and then zeros. The stored levels are set on each storage node at the start, so
no write cycle runs before the window. The VREF pin's current is taken in the same run. The
sequencer's synthesised netlist runs in a deck of its own, held in reset with its clock stopped,
because a calibration on transistors to reach its idle state would cost about eight minutes of
CPU a corner. The kit's 6T SRAM bit cell, read from the kit's netlist at run time, runs in the same
deck with its bit lines at VDD and its word line low, one cell holding a one and one a zero. A
stored one in the macro draws the off current of its read-select device from the precharged bit
line, and a stored zero does not.

.. list-table:: Standby current, whole CI run of ff8af93, extracted column
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part
     - Ones, ff_hot
     - Zeros, ff_hot
     - Ones, tt
     - Zeros, tt
   * - Core, VDD
     - 12.23 uA
     - 10.67 uA
     - 93.1 nA
     - 87.4 nA
   * - Core, VDDH
     - 33.4 nA
     - 33.4 nA
     - 0.03 nA
     - 0.03 nA
   * - VREF pin
     - 213 nA
     - 213 nA
     - 19.6 nA
     - 19.6 nA
   * - Sequencer, held in reset
     - 10.52 uA
     - 10.52 uA
     - 58.7 nA
     - 58.7 nA
   * - Per bit, all of the above
     - 89.8 nA
     - 83.8 nA
     - 0.67 nA
     - 0.65 nA
   * - Kit's 6T SRAM bit cell
     - 7.03 nA
     - 7.03 nA
     - 0.021 nA
     - 0.021 nA

The idle macro draws 12.8 times the SRAM bit cell at ff_hot with ones stored, and 33 times at tt.

In a transient of the schematic latch alone at ff_hot, idle at code 16, the latch draws 363 nA.
The trim gate buffers take 97 nA, the tail 88 nA and the legs' strobe switches 74 nA, the last two
through the drain nodes, which the reset devices hold at VDD. The gates of the drain capacitors
take 31 nA and the output stage and the short's drivers most of the rest.

The idle macro leaks far more than the kit's SRAM bit cell when hot, and most of it is the
periphery and the sequencer, not the cells. Longer trim gate buffers drew 42 nA against 97 nA a
latch at ff_hot, but moved the worst trimmed offset at ff_hot over its limit (design notes, Trim
gate buffers of longer channel). The sleep mode that cuts the periphery off is not built yet.

Energy
------

The energy of a read and of a write by block comes from ``make energy``, a run outside CI at tt of
the power bench's alternating reads and writes, with 0xAAAA and 0x5555 written and read back by
turns and one sg13g2_buf_1 input on each Q, and with the decoder, the shifters and the columns each
on a supply of its own. The strobe driver is part of the decoder, and the latches, precharges and
write drivers are part of the columns.

.. list-table:: Energy a cycle, ``make energy`` on commit 95ee0d4 at tt, column as extracted, 0xAAAA and 0x5555 by turns, one sg13g2_buf_1 input on each Q
   :header-rows: 1
   :widths: 40 20 20

   * - Block and supply
     - Read
     - Write
   * - Decoder and strobe driver, VDD
     - 4.72 pJ
     - 0.44 pJ
   * - Shifters, VDD
     - 0.00 pJ
     - 0.04 pJ
   * - Shifters, VDDH
     - 0.00 pJ
     - 3.14 pJ
   * - Columns, VDD
     - 12.41 pJ
     - 1.02 pJ
   * - VREF pin
     - 0.00 pJ
     - 0.00 pJ
   * - Total
     - 17.14 pJ
     - 4.65 pJ

Alternating reads and writes at 100 MHz therefore take 1.09 mW in this run.

The latches take most of a read. Each strobe discharges both drain nodes of every latch, and each
drain node carries the channels of its trim, centring and dummy legs, 32 units of 1.92 um. In a
transient of the schematic latch alone at tt, at code 16 and with ideal sources, one strobe draws
386 fC from VDD. The reset devices return 291 fC to the two drain nodes, of which the channels of
the legs take 251 fC and the drain capacitors 65 fC, and 92 fC to the latch nodes. The strobe
gives the latch 69 fC, of which the legs' strobe switches take 34 fC, the tail 20 fC and the
compensators 9 fC. The extraction adds 70 fF of strobe wiring, 36 fF on each drain node and 27 fF
on each latch node of every column. A write spends most of its energy on the word line's swing
to VDDH. The shifter's word-line capacitor and wider driver, which hold WWL against the coupling of
the row's RWL in all sixteen columns, add 0.73 pJ to it.

Electrical characteristics
--------------------------

Every figure below comes from the whole CI run of commit aacdfcc unless the row says otherwise,
and is the worst over the corners that the row is judged at. The macro benches simulate gc_column from
the extraction of its drawn layout, with its parallel fingers merged, the offset benches with its unit
strips one by one, and the decoder and the shifters from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 12 28

   * - Parameter
     - Limit
     - Figure
     - Corner
     - Source
   * - Bits right after calibration, checkerboard and inverse at 100 MHz
     - 512
     - 512
     - all five
     - extracted column in the macro, co-simulated sequencer
   * - Read access, RWL at 50% to valid Q
     - 3.5 ns at most
     - 2.385 ns
     - ss_cold
     - extracted column with the row path
   * - Retention of a stored one, judged by a read
     - 20 us at least
     - 894 us
     - ff_hot
     - extracted column with the row path
   * - Retention of the worst of 256 cells
     - 20 us at least
     - 613 us
     - ff_hot
     - column model, 40 mismatch samples
   * - Model against transistors, retention error
     - 15% at most
     - 14.0% in the whole CI run of 149227b
     - tt
     - column model and extracted column
   * - Latch offset after trim, worst of 40 samples
     - 3 mV at most
     - 2.58 mV in the whole CI run of e6308f5
     - sf_cold
     - extracted column, mismatch
   * - Latch offset after trim, largest of the sixteen latches of the core
     - 3 mV at most
     - 2.15 mV in the whole CI run of e6308f5, and 1.85 mV in a second draw of three samples (``signoff sim`` with ``--seed 2`` on commit 1dea306)
     - ss_cold
     - sixteen extracted columns in the core, mismatch, calibrated by the sequencer
   * - Latch offset before trim, one sigma of 40 samples
     - reported
     - 10.56 mV in the whole CI run of e6308f5
     - ff_hot
     - extracted column, mismatch
   * - Trim range, smaller of the two directions
     - 30 mV at least
     - 38.6 mV
     - fs_hot
     - extracted column
   * - Columns whose code is off the line through planted offsets
     - 0
     - 0
     - tt
     - extracted column in the macro
   * - Average power, alternating reads and writes at 100 MHz, 0xAAAA and 0x5555 written and
       read back by turns, one sg13g2_buf_1 input on each Q
     - 1.0 mW at most
     - 1.094 mW (pending)
     - tt
     - extracted column in the core, synthesised sequencer on transistors
   * - Stored one 20 ns after a write, VDD 1.32 V, VDDH 2.97 V, -40 C
     - 1.07 V at least
     - 1.233 V
     - ff process
     - extracted column with the row path
   * - Stored one below VDD after a write with D changing at its hold
     - 250 mV at most
     - 124 mV
     - ff_hot
     - extracted column with the row path
   * - Largest voltage on a thin-oxide device
     - 1.5 V at most
     - 3.12 V (pending)
     - ff_hot
     - extracted column with the row path and the other columns' loads
   * - Largest voltage on a thick-oxide device
     - 3.73 V at most (project)
     - 3.70 V
     - ff_hot
     - extracted column with the row path and the other columns' loads
   * - Latch input noise, estimate from .noise
     - reported
     - 622 uV
     - ff_hot
     - extracted column
   * - Standby current a bit, ones, both supplies, VREF pin and sequencer
     - reported
     - 90.8 nA (0.67 nA at tt)
     - ff_hot
     - extracted column in the core, synthesised sequencer on transistors
   * - Sequencer bench, failed checks
     - 0
     - 0 of 9
     - once
     - RTL under cocotb
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - once
     - RTL in Icarus
   * - Sequencer flow, violations
     - 0
     - 0
     - slow and fast
     - stock OpenROAD flow
   * - Sequencer flow, worst setup and hold slack
     - 0 ns at least
     - 3.16 ns and 0.13 ns
     - slow and fast
     - stock OpenROAD flow

The read below is the slowest of the access bench, at ss_cold. RWL is the addressed read word
line, the strobe is SAE_INT as the decoder passes it to the latch, and Q is the column's output.

.. image:: read_slowest.png

The plot is from the access bench of the same run. In a read of a zero after a one, Q rises about
0.15 V above VDD at the strobe before it falls, which no bench has judged yet.

In the trim bench of the whole CI run of aacdfcc the step is 3.13 mV at tt, 3.12 mV at ss_cold,
3.28 mV at sf_cold, 2.81 mV at ff_hot and 2.60 mV at fs_hot, and the offset at code 16 lies between
+1.01 and +2.90 mV. At the four crossings of the specified
ranges that ``make crossings`` runs outside CI (ff and 125 C at 1.08 V, ss and -40 C at 1.32 V
and VDDH 3.63 V, and the fast and slow corners against the opposite passives), on the layout of
ef66734, a stored one ends 85 to 113 mV below VDD after a write with D changing at its hold, the
trim range is 30.7 mV at least (ff at 125 C and 1.08 V), and the read access is 2.52 ns at most
(ss, -40 C, fast passives). On the redrawn latch the trim range at ff and 125 C at 1.08 V is
34.1 mV, in a run of the trim bench alone on the latch's branch before it was merged, and the
other crossings were not run again.

Sequencer logic
---------------

The sequencer bench runs the RTL in Icarus under cocotb, with each column's latch answered by
model/latch.py at a planted offset, sixteen offsets from -50 to +50 mV of which two lie beyond
the trim range, and host accesses driven through the decoder's netlist solved at switch level.
It checks the order of CAL, SHORT and SAE_CAL, that SHORT falls on the edge on which SAE_CAL
rises, each final code against the ideal code for its offset at steps of 2.2, 2.63 and 2.8 mV,
saturation beyond the range, the fall of BUSY, that the gated clock and every register stay
still after BUSY falls, that no word line, write enable or strobe rises while BUSY is high, and
a reset in mid-calibration, and that PRECHARGE is high through reset and for at least a clock
period after it and low before the first SHORT. The decoder is solved without delays, so races between host pins and
the fall of CAL are left to the pattern bench on transistors. A reset test in Icarus alone
samples every output after each reset and clock edge through two calibrations.

The sequencer also goes through the kit's stock OpenROAD flow (flow/), at a 10 ns clock with the
slow and fast library corners and a 5% derate on cells and nets. It routes with no DRC, antenna, slew, capacitance or fanout
violation, with a worst setup slack of 3.16 ns at the slow corner and a worst hold slack of 0.13
ns at the fast corner, in the whole CI run of ff8af93. The power bench keeps the synthesised netlist, for the reason on
the pending list (power_bench_cpu).

Area
----

The drawn column is 36.4 um wide and 196.5 um tall, 7151 um2. The sequencer's routed block of the flow is 164 um by 164 um. The
decoder and the sixteen shifters are not drawn yet.
