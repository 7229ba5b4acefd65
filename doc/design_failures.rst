Design failures
===============

Each note gives what failed, its cause and the fix.

Gate current of the read device
-------------------------------

A first cell with a read nMOS of 1 um by 0.13 um lost its stored one far too fast. The gate
tunnelling current of the thin-oxide read device is about 190 pA at 1.2 V, ff and 125 C (a DC
probe of the device alone), several times the whole leakage budget of the storage node. It scales
with gate area, as the read current scales with width, so the ratio cannot be improved by sizing.
The read device was narrowed to 0.6 um, the least that gives 10 uA at SN 0.7 V and ss_cold, and a
MIM capacitor of about 5 fF was added to the storage node.

Precharge release kick
----------------------

The first pattern run at tt read all 512 bits right but failed the window check on every column:
a zero read as zero with VREF 12 mV above VDD, where it must read as one. The precharge PMOS (1 um
by 0.13 um) left its channel and overlap charge on the floating bit line as it turned off, and
lifted RBL by 19.6 mV at tt. Calibration runs with the precharge off, so the trim could not take
that step out. The precharge is now 0.5 um wide, and a half-width PMOS dummy on RBL, driven in
antiphase through an inverter, takes the charge back. Over the 40 samples of the offset bench,
taken against the VREF pin, the released bit line sits -0.95 to +1.13 mV from VDD at tt, -1.34 to
-0.22 mV at ff_hot, +3.6 to +5.2 mV at ss_cold, +5.9 to +7.1 mV at sf_cold and +3.2 to +5.0 mV at
fs_hot. At 1.08 V the dummy returns more charge than the precharge leaves. An earlier figure of
-0.3 mV came from one nominal deck.

Unpowered buffers in the co-simulation wrapper
----------------------------------------------

In the first macro runs the calibration never started and BUSY stayed low. The kit buffers
between the bridges and the analog nets sat near 0.3 V, because their VDD was a new, floating node
named {vdd}. The sequencer subcircuit has 104 ports, and ngspice turns a node of an instance line
beyond the 99th into a parameter expression when its name is that of a parameter, here vdd. A
reduced deck with 101 ports shows the same, and one with 100 does not. VDD and VSS now come first
in the port list of the sequencer, in the wrapper and in the synthesised netlist alike.

Ivlng and wide or early signals
-------------------------------

The co-simulation hung on the 80-bit TRIM port, because the Icarus interface of ngspice carries
each Verilog port in one 32-bit word. The Icarus top module now passes TRIM as sixteen 5-bit ports
in the same bit order. The same interface sets every input to 0 before any process waits, so a
reset that is low from time 0 makes no edge and the outputs stayed unknown until the first clock.
The Icarus top holds the reset high for the first picosecond.

Macro simulation time
---------------------

The pattern bench did not finish in 30 minutes of CPU time. A profile of its first 60 ns showed
that 89% of the time is spent loading the roughly 3,000 PSP devices, and that Sparse took five
times longer than KLU. The macro benches now select KLU. XSPICE devices also make ngspice lower
trtol from 7 to 1, which shortens every time step of the whole circuit.

Word-line fall of the level shifter
-----------------------------------

The first shifter drove WWL from its latch node through one inverter, so WWL took 1.0 to 1.35 ns
to fall, because the weak latch pull-up had to charge the large driver gate. WWL is now taken
from the other latch node through a small buffer, which brought the fall to 0.48 to 1.04 ns.

Word lines raised by VDDH without VDD
-------------------------------------

With VDDH up and VDD at 0, the word lines rose to VDDH. Both pull-downs of the shifter's latch are
driven from the VDD domain, so with VDD at 0 nothing held either latch node low, and the latch came
up with WWL high. In the power-up bench at tt, with VDDH ramped over 1 us before VDD, the word lines
stood at 3.31 V until VDD reached 0.76 V, and every cell was open to its write bit line for that
time. A loss of VDD with VDDH present would do the same. The shifter now holds its latch with WWL
low from the VDDH side, through a pMOS from VDDH to out_n gated by the late copy of IN and a keeper
on out. With that shifter the highest word line while VDD is below 90% of its value was 0.040 V at tt
and 0.028 V at ff_hot, no word line rises above 0.06 V with either supply first or both together over 1 us or 10
ns, and none rises above 2 uV through a loss of VDD with VDDH held.

A first hold pMOS gated by IN, 4 um long, coupled its channel from IN into out_n and lifted out_n to
3.96 V at ff_hot in a bench of one shifter. With its gate on VDD instead, it kept the word lines low
with VDDH first over 1 us, but lost its drive when both supplies rose together, and WWL reached 2.20
V at tt and 1.75 V at ff_hot. With VDDH over 10 ns, WWL followed VDDH to 3.64 V at ff_hot, with the
hold gated by VDD or by in_late, as long as the well of the capacitor on out sat at VDDH and coupled
out up with it. The hold is now gated by in_late, which stays near VSS while VDD is low, with a gate
of 0.15 by 1 um, and that well is tied to out. A hold pMOS 8 um long, whose capacitance kept out_n
below 3.72 V, was too weak to win the race at power-up, and WWL followed VDDH to 3.63 V at ff_hot.

Latch nodes of the shifter beyond the rails
-------------------------------------------

The stress run at ff_hot took the shifter's thick-oxide devices to 4.12 V. Each latch node was moved
the wrong way at the start of every switch while only a weak device held it. As IN rose, the
gate-drain capacitance of the 4 um pull-down lifted out_n to 3.84 V. As IN fell, the same pull-down
and the fall of out took out_n to -0.47 V, and the rise of inb lifted out to 3.75 V. The figure was
the 4.12 V between out at 3.75 V and out_n at -0.37 V. In a bench of one shifter, slowing the edges
of inb alone moved the nodes by less than 0.1 V. Each node was then held through its edges by
slower inputs, keepers and capacitors on the nodes, and the stress run at ff_hot gave 3.72 V, within
0.1 V of VDDH. WE to WWL at sf_cold grew from 0.92 to 1.34 ns.

Shifter nodes kicked past the rails
-----------------------------------

With the node capacitors, the stress run at ff_hot still gave 3.72 V, on the cross-coupled pMOS
whose gate is out: as in_late turned the out_n pull-down on at the start of a write, its gate-drain
capacitance lifted out_n to 3.72 V while out sat at VSS. The same run found out at 3.70 V as inb
rose, out at -0.055 V as out_n fell, inb at -0.085 V and in_late at -0.062 V below the gates of the
out pull-down and the hold, mid at -0.043 V, and WWL at 3.674 V as its fall began and at -0.066 V as
the row's RWL fell. Each was a fast edge against a weak or long device. The kicks on out and out_n
are now cancelled by earlier edges of the opposite sense, the long devices of inb and in_late sit
above short switches, the pull-ups and the keeper on out are shorter, and WWL has a wider driver and
a capacitor, as Row path describes under Level shifter. The stress run at ff_hot gives 3.656 V, at
WWL as RWL falls.

The attempts below were not kept. Unless a figure names the stress run or a sign-off bench, it
comes from a bench of one shifter at ff_hot that replays IN and RWL0 of the stress run, with WWL
loaded by the column's 6 fF to VSS, 1.7 fF to RWL, one write gate and one sense gate. That bench
gave 3.727 V for the shifter with node capacitors, 0.005 V above the stress run, and IN to WWL at
50% took 1013 ps in the same bench at sf_cold.

- The pMOS capacitor on out_n gated by in_late_n instead of VDD held out_n at 3.647 V, but the fall
  of out_n through its channel took in_late_n to -0.158 V, 3.79 V from the capacitor's gate to its
  well, and the load on in_late_n made IN to WWL 1194 ps.
- A fast pull-up of in_late 0.6 um wide instead of 1.5 um left out_n at 3.701 V, with IN to WWL
  1116 ps.
- A driver of a 7 um pMOS and a 5 um nMOS with no capacitor on WWL gave 3.655 V in the stress run and 1.345 ns from
  WE to WWL at sf_cold in the row-timing bench. While VDDH ramped with VDD at 0, the drain junctions
  of the driver coupled WWL up to 0.098 V at tt and 0.089 V at ff_hot in the power-up bench, and to
  0.171 V at tt with 10 ns ramps.
- A capacitor on WWL made as an nMOS with its gate on VDD, beside a driver of 5 and 3 um, gave 3.660 V
  in the stress run, and with VDD ramped first its channel coupled WWL up to 0.18 V at tt while
  VDDH was still at 0.
- A keeper nMOS from WWL to VSS gated by out_n made IN to WWL 1157 ps against 1019 ps without it, and
  left the power-up figure as it was.

The stress bench had one column on the row path and none of the other fifteen, so a row's RWL
coupled 1.7 fF into WWL against the WWL load of one column. In the macro every column adds its own
1.7 fF. In a run of the pattern deck at ff_hot on the new shifter, the first 340 ns, the word lines
of the rows read fell to -0.080 V as their RWL fell, against -0.026 V in the stress bench. The
stress bench and the access and retention decks now carry the other fifteen columns' loads, with
each row's coupling between its RWL and WWL. There the new shifter gives 3.704 V at ff_hot, and
the old one 3.765 V, over the row's 3.73 V. The word-line capacitor and the wider driver add
0.73 pJ to a write at tt (gc_macro datasheet, Energy).

Read word line at ss_cold
-------------------------

RWL came 0.498 ns after RE at ss_cold against its 0.5 ns budget. The enable went through a NAND2
for CAL and then a NOR3 with three stacked PMOS. CAL was moved into the A3 A2 predecoder and RE
drives a NAND3 directly, which gives 0.333 ns.

Write-enable hold
-----------------

With WEN following WE, the write bit line fell while the word line was still high and erased a
stored one (SN at -0.12 V at VDD 1.32 V, VDDH 2.97 V and -40 C). WEN is now held by a sense of the
word lines themselves. A first sense pull-up of 0.3 um by 1 um let WEN fall 1.5 ns after WWL, and
a length of 0.5 um gave 0.84 ns at tt.

Twice-run transients
--------------------

A deck with a .tran card and a run command in its control section ran the transient twice in batch
mode. The benches start their analyses from the control section only.

Write-data hold race
--------------------

The pattern read 256 of 512 bits right at sf_cold, fs_hot and ss_cold, every even word wrong. WBL
followed D for as long as WEN was high, and WEN is held until the selected write word line has
fallen, about 1.2 ns after WE at the 1.08 V corners. D may change 0.5 ns after WE falls, so the
word just written took the next word's data, which looked like an address-setup fault. The write
driver now latches D as WE falls and drives WBL from the latch until WEN falls. The latch closes on
pin WE, which gc_column takes as a port of its own, because a latch clocked by WEN would stay open
until the word line had fallen. The row write_one_level holds the stored one after a write whose
data changes at its hold limit, at every corner.

Inverted keeper of the data latch
---------------------------------

The stress report showed the latched data node of the write driver at 1.68 V at ff_hot, 0.36 V
above VDD. The feedback devices of the latch were gated on while WE was high, when the pass gate
drives the node, and off while WE was low, so the latch held its value only on its capacitance and
the pass gate's kick as it closed lifted the node above VDD. The feedback is now on only while WE
is low, and is wide enough to hold the node against the kick. The stress run at ff_hot then kept
every device of the latch within 1.45 V.

Time step too small at ss_cold
------------------------------

The pattern run at ss_cold stopped with a time step too small at 962 ns, during a window read in
which all sixteen latches regenerated together from about -6 mV of input. The window check was no
test of calibration (see the design review) and was replaced by a calibration bench of its own,
so no read is left to resolve from a few millivolts in all columns at once. The whole pattern
bench now finishes at ss_cold with the deck's solver settings (KLU, reltol 1e-3).

Half-step leg
-------------

The half-step leg beside INN, on only during calibration, centres the residual of the search. Made
of two unit legs in series it moved the calibration flip point by 0.09 mV at tt against the
1.5 mV wanted, because the node between the two long devices starts a threshold below VDD and the
lower device discharged it too slowly for the upper one to conduct within the integration. A
single leg of twice the unit length moved the flip point the wrong way (-0.76 mV at tt), because
the channel that forms as it turns on takes more charge from drain_n than its current removes in
the window. The leg is now a unit leg through a short series device, which gives 0.62 to 0.66 of
a step at tt, ss_cold, ff_hot and fs_hot and 0.81 at sf_cold.

Offset taken inside the strobe edge
-----------------------------------

At the read's operating point the trimmed offset first centred at +2.5 mV at ss_cold. The bench
read the bit line 20 ps before SAE reached 0.1 V, but at 1.08 V SAE has started to rise by then
and, through the compensator, had already lifted the floating bit line by 2.3 mV against the VREF
pin. The input is now taken as the strobe driver starts to switch, and the centre of the 40
samples lies between -0.15 and +0.49 mV at every corner.

Short residual
--------------

Against the VREF pin, 20 ps before the calibration strobe, the bit line reads 2.5 to 13.7 mV above
the reference, because the sixteen input shorts open together and the 500 ohm line has not yet
recovered. The latch sees the reference through its isolating PMOS, so its own input at that
instant is 0.45 mV at tt. The earlier figure of 1.12 to 1.75 mV was taken on the inner INN node and
was mostly not the short. A half-width dummy on the reference side of each short now takes back
the switch's charge. With the line settled, the short leaves +0.28 to +0.88 mV at tt, +0.13 to
+0.59 mV at ss_cold, +0.08 to +0.86 mV at ff_hot, +0.19 to +0.71 mV at sf_cold and -0.02 to
+0.50 mV at fs_hot, over 40 samples each.

Strobe transients of the offset bench
-------------------------------------

Transients of 1.1 and 1.35 ns after the strobe left Q between the rails at ss_cold. They are now
1.8 and 2.0 ns.

Retention followed the time step
--------------------------------

At ff_hot the retention figure was 620 us with a 26 us largest time step and 551 us with 155 us,
and the trim code moved with it. The default charge tolerance of ngspice, 1e-14 C, is larger than
the whole charge of the storage node, about 5e-15 C, so only the largest step controlled the decay
of SN. The retention deck now sets breakpoints every 0.5 ns through calibration and then 5% of the
hold apart, and a pass at ten times gmin and abstol must give the same answer.

A failed read counted as right
------------------------------

A failed measure keeps the value it had before, and one column deck reused a measure name in a
loop while its last read fell 1 ns past the run, so a read that was never made counted as right.
Each read now has a measure of its own that starts at -1, and the figure is withheld when any
measure fails. The pattern deck does the same.

Synthesised sequencer at reltol 1e-3
------------------------------------

The power bench's run of the synthesised sequencer stopped with a time step too small on VDD or
CLK between 66 and 146 ns at tt at reltol 1e-3, 3e-4 and 2e-4, with gear or trapezoidal
integration, with 1e-17 F on every node and with an ideal supply. The cause is not found. The run
finishes at reltol 1e-4, which costs 531 s of CPU.

Drawn latch balance
-------------------

The first layout of the latch put 4.9 fF more on drain_n than on drain_p, and the offset moved by
-33 mV. On the schematic 4.9 fF on drain_n moves it by -19 mV, 1 fF from SAE to drain_p by +8 mV,
and 1.2 fF more on out_n by -22 mV. The right half of the latch is now drawn mirrored, not
translated, with drain and latch-node tracks of one length between VSS shields, so out_p and out_n
carry 26.75 and 26.95 fF. The RBL track had run between the tail and drain_p tracks, 4.6 fF to the
tail against 2.5 fF on inn_local. The inputs are now shielded and of equal length, 1.8 fF each. The
trunk of the short's dummy ran beside the RBL trunk and coupled 1.6 fF, a 20 mV kick as SHORT
opened. Three trunk slots beside the input trunks are now kept clear, which leaves 0.45 fF, equal
to the switch's own. The shields raise drain_p and drain_n to 44 fF each.

Word-line tracks of the cell
----------------------------

The WWL and RWL tracks of a cell were adjacent (5.3 fF), and a later order raised the coupling of
RWL to SN to 1.1 fF. The tracks of a cell row now run upwards SN, VSS, WWL, MID, RWL, which gives
1.7 fF from WWL to RWL and leaves SN with 3.7 fF of wire.

Trim of the drawn latch not binary
----------------------------------

The drawn column calibrated to plateaus at codes 15 and 19, all of them odd, while the schematic
placed every column. The wires that join each trim leg to its switch and strobe foot run through
Metal4 trunks across up to six rows, so each inner node carries 4 to 14 fF whatever the weight of
its bit, about 16 times more per unit of weight on bit 0 than on bit 4. The delay of an enabled
leg, whose node must discharge before its current reaches drain_p, and the charge that an idle
leg gives back both follow that capacitance. Measured by a scratch bisection of the read's flip
point at every code on the extracted column at tt, the bit weights are 1.6, 4.5, 13.7, 31.8 and
67.2 mV against 3.4, 7.0, 14.7, 29.3 and 57.8 mV on the schematic. Grounding every coupling
capacitor left the plateaus, and removing the capacitance of the leg and foot nodes removed them.
A new order of the leg rows moved the capacitance between bits and left the codes as they were.

The trim, centring and dummy legs are now drawn as stacks of unit strips. Each strip is one
diffusion from the drain through the leg, the switch and the strobe switch, with a contact between
every two gates, and a Metal1 column joins the contacts of one bit's strips. The wiring on an inner
node is then 0.11 fF for one unit and 1.4 fF for sixteen, about 0.08 fF a unit. With the inner nodes
this light the step rose to 5.1 mV at tt, so the unit leg is now 2 um long instead of 1.2 um, which
gives 2.67 mV at tt and at ss_cold in the trim bench. The idle units beside the centring leg are
split like the trim bits, and the half-step dummy has its own strobe switch, so that the INN half
carries the same unit strips as the INP half. In a calibration run at tt the codes lie on a line
with a step of 3.0 mV and no column is misplaced.

Offset of the drawn latch at the mid code
-----------------------------------------

With the trim redrawn, the offset at code 16 was -5.5 mV at tt and -6.8 mV at ff_hot, about two
steps, and the trim range in the direction of code 0 was 27.6 mV at ff_hot and 29.7 mV at fs_hot
against 30 mV. A centring leg of 14 units moved the offset at code 16 to -10.4 mV at tt, so the
leg now has 18 units, two over the mid code, and the idle units beside it are 13, without the
group that mirrored bit 1. In the trim bench the offset at code 16 is then -0.1 to +2.5 mV over
the five corners, and the smaller of the two directions is 31.5 mV at fs_hot.

Centring trunk beside the drain trunk
-------------------------------------

After the trim was redrawn, drain_n carried 1.8 fF more than drain_p. The Metal4 trunk of the
centring switch's gate ran in the slot beside the drain_n trunk for two rows, 2.0 fF, where the
mirrored slot beside drain_p held no trunk of those rows. The slots on either side of the two drain
trunks are now kept free of other nets over the drains' rows, which leaves the two drains 0.57 fF
apart.

Decisions read before the latch resolved
----------------------------------------

The trim and offset searches judged Q 1.35 ns after the strobe. At ss_cold, within about 0.5 mV of
the flip point, the latch takes up to 3 ns to resolve, and before that Q sits near mid-rail while
both halves fall together. The search at code 0 then saw no resolved one, and its decisions taken
from the half-way Q moved the flip point by 2.4 mV. The searches now judge each strobe 4.6 ns after
it starts, within the clock cycle after which the sequencer takes Q, which costs about a tenth more
time a strobe.

Offset search out of strobes
----------------------------

On the redrawn column every one of the 40 trimmed searches at tt ended 0.32 mV wide against its
resolution of 0.2 mV. The first strobe of a search is aimed by a model of how far the drop
capacitor moves the bit line, which assumed 5% where the drawn bit line gives about 2.7%, so it
landed 28 mV from the flip point and the search spent five of its twelve strobes walking back. The
model now starts from 2.7%, and the second strobe is aimed with the model as the first strobe
corrects it.

Stored one kicked by the drawn word line
----------------------------------------

On the drawn column a stored one ended 184 to 263 mV below VDD 20 ns after its write, and 263 mV at
ff_hot was over the 250 mV of the row write_one_level. The layout script draws each device's source
beside its gate contact, and the write device had SN on its source. SN's Metal2 stub therefore rose
0.47 um from the stub of WWL for 2.9 um, and the extraction put 0.40 fF between SN and its own word
line, which falls by VDDH as the write ends. The write device now has SN on its drain, which leaves
from the top of the device, and WBL on the source beside the gate contact. SN couples 0.034 fF to
WWL and 0.16 fF to WBL, against 0.22 fF before. The MIM capacitor grew from 1.8 to 1.95 um square to
make up for the 0.65 fF of wiring that SN lost, so SN carries 10.1 fF at tt against 9.9 fF before.

Charge left on the idle legs' nodes
-----------------------------------

With the trim drawn as unit strips, the stress run at ff_hot took a thin-oxide device to 3.32 V
against 1.5 V. The device is the open switch of an idle trim leg, and the node is the one between
it and the leg, which carries about 0.2 fF a unit. As the reset raises drain_p, the quasi-static
charge model of the 2 um leg puts the channel's share of charge on that node at once, and nothing
takes it off while the switch is open. In a run outside CI with each long leg split into five
series segments the figure is 1.481 V. A leg switched at its own gate has no such node, but its
channel then loads drain_p only when it is on, and the trim step at tt turned to -0.83 mV a code.
A capacitance of 1 fF or 3 fF a unit on the node gave 1.69 V and 1.53 V, with the step at tt down
to 2.01 mV and 1.13 mV. None was kept, and the row stays open.


Read energy over the plan's goal
--------------------------------

Alternating reads and writes at 100 MHz take 0.94 mW at tt against the plan's 0.6 mW, 15.03 pJ a
read and 3.84 pJ a write. A transient of the schematic latch alone at tt showed where a strobe's
charge goes (gc_macro datasheet, Energy). The channels of the 62 unit legs take 251 of the 386 fC
that a latch draws from VDD at each strobe, because both drain nodes fall to VSS at every strobe
and an idle leg's channel forms as they fall. The legs' strobe switches take 34 of the 69 fC that
each latch draws from the strobe. None of the attempts below was kept, and the goal is missed.

Strobe switches of unit width
-----------------------------

The legs' strobe switches were narrowed from 0.3 to 0.15 um, in a latch that also had the longer
trim gate buffers of the next note, which took 16 fC from each latch's share of the strobe. The
read fell to 14.79 pJ, 4.06 pJ of it in the decoder against 4.26 pJ, 0.93 mW with the writes, and
the trim step moved by at most 4% at the five corners. The offset bench then gave a worst trimmed
offset of 2.94 mV at ff_hot and 1.99 mV at ss_cold over 40 samples, against 2.59 and 1.64 mV, with
the untrimmed offset spread to a sigma of 14.5 and 11.3 mV from 9.8 and 7.4 mV. With the switches
at 0.3 um again the untrimmed sigma at ff_hot was 9.7 mV. Why switches of minimum width in series
with 1.92 um legs spread the offset this much was not found.

Trim gate buffers of longer channel
-----------------------------------

The trim gate buffers, static after calibration, were given longer pMOS devices, 0.15 by 0.3 um in
the first inverter and 2 by 0.26 um in the second, with the nMOS devices left at the minimum
length, where the kit's nMOS leaks least at 125 C. In a transient of the schematic latch alone at
ff_hot, idle at code 16, the buffers then drew 42 nA against 97 nA. With the strobe switches of
unit width as well, the standby bench at ff_hot gave 87.8 and 81.7 nA a bit with ones and zeros,
against 90.6 and 84.5 nA. With the switches at 0.3 um the offset bench at ff_hot gave a worst
trimmed offset of 3.14 mV over 40 samples, over the limit of 3 mV, and the trimmed offsets centred
at +0.64 mV against +0.50 mV. Any change to the drawn latch gives every sample new mismatch, so the
worst of 40 samples, 2.59 mV on the old design, moves by a few tenths of a millivolt with any small
change. The buffers were not kept.

Capacitive trim
---------------

Two trims by capacitance were tried in place of the legs. Each unit was an nMOS with its gate on a
drain node and its source and drain on a trim gate, so that it loads the drain while that gate is
low. With the units on drain_p alone, 0.15 by 1.8 um, the trim bench at tt gave +34.50, +6.03 and
-48.23 mV at codes 0, 16 and 31, a step of 1.78 mV below code 16 and 3.62 mV above it, because each
unit's share of the load of drain_p grows as the code lightens it. With each bit's units moved from
drain_p to drain_n, so that the sum of the two loads stays the same, units of 0.15 by 0.6 um and
3.5 centring units gave a step of 2.79 mV at tt, 3.70 mV at ff_hot, 2.04 mV at ss_cold and 2.17 mV
at sf_cold, and a trim range of 31.1 mV at ss_cold and 32.7 mV at sf_cold. A capacitive imbalance
reaches the input through the overdrive of the input pair, which is far larger at ff_hot than at
ss_cold, where the current of the long legs follows the input pair's and keeps the step between 2.3
and 3.0 mV. The steered trim drew 184 fC from VDD and 35 fC from the strobe at a strobe of the
schematic latch at tt, against 386 and 69 fC with the legs. It was not kept, for the range at the
cold corners and the step of 3.7 mV at ff_hot, whose half-step residual alone is 1.85 mV.

Legs cut off as the latch resolves
----------------------------------

The legs were joined to their drain node through a pMOS with its gate on VSS, which cuts them off
once the drain falls below its threshold, and their strobe switches were driven from SAE through a
transmission gate that a NAND of the two drain nodes turned off. In a transient of the schematic
latch at tt a strobe then drew 256 fC from VDD and 51 fC from the strobe, against 381 and 53 fC
without the cut, and the legs' common node stopped near 0.55 V. On the drawn column the trim step
fell to -0.03 mV at tt and -0.49 mV at ff_hot. The strobe reached the switches through 47 fF of
wiring behind the transmission gate, and the pMOS cut the legs' current as the integration ended,
when they count most. A local strobe for the tail, the compensators and the legs' strobe switches,
made from SAE and both latch nodes, was to stop the drains' fall once a latch node had fallen. Both
drains were at 0.08 V before the first latch node passed half the supply, and a strobe drew 471 fC
in all against 434 fC without it. Neither was kept.

Smaller drain capacitors
------------------------

On the latch with strobe switches of unit width, drain capacitors of 3 by 0.45 um instead of 3 by
0.9 um save 31 fC at each strobe of the schematic latch at tt, about 0.6 pJ a read. The trim bench
gave a step of 2.67 mV and a trim range of 40.9 mV at tt, and 2.33 mV and 35.9 mV at ff_hot, steps
3 and 4% smaller than with the full capacitors. The trimmed offset at ff_hot was at most 1.46 mV
over 8 samples. A step 4% smaller at fs_hot, where the range is smallest, would leave about 33.8 mV
there against the plan's 33 mV, so the capacitors stay at 3 by 0.9 um.

Clock root fanout in the flow
-----------------------------

The first run of the sequencer through the stock flow, with a buffer distance of 100 um for the
clock tree, built a tree of a root and its leaves only. The root buffer drove sixteen leaf
buffers against the library's fanout limit of 8, and the run reported one fanout violation. At
50 um the tree gains a level, with 21 buffers and a depth of 3, and the violation is gone.

Net names of the routed netlist
-------------------------------

The routed netlist of the flow was first turned into SPICE by hiding the flow's internal names,
as for the synthesised netlist. synth/spice_netlist.py then names hidden nets netN, which are
also the names that the flow gives its buffered nets, and 22 unrelated nets were shorted. The
script flow/routed_netlist.tcl now renames those nets to public wireN names before the
conversion.

Read current with the storage node held
---------------------------------------

The first column model took the read current from a DC sweep with the storage node forced, and
its retention came out 9% short of the transistors at ff_hot (823 against 905 us). A read lifts
the floating node by about 30 mV through the gate of the read device, so a forced node reads too
little current. The model bench now takes the read charge from a transient with the node
released and the decoder's word-line edge replayed, less the charge of a stored zero.

Lift of a zero taken after the strobe
-------------------------------------

The model took the lift of a zero's bit line at the 50% point of the strobe, which included the
kickback of the latch itself, 35 mV at ss_cold of which about 23 mV is kickback that calibration
removes from both inputs. The readable level came out 30 mV high and retention more than 16%
short at ss_cold. The lift is now taken as the strobe starts, at 10% of SAE_INT.

Bit-line charge counted to the strobe
-------------------------------------

The bit line keeps falling while the latch integrates, 0.3 to 0.7 ns at ss_cold. With the charge
counted only up to the strobe, the model gave 34.8 ms at ss_cold against about 40 ms on
transistors. The charge is now counted to halfway through the integration time, which gives
38.4 ms.

Transistor reads placed by the model
------------------------------------

The model bench first read the stored one on transistors at 0.87 to 1.17 times the model's
retention, 2.5% apart, then at 1.5 and 2.5 times. A true retention between 1.17 and 1.5 times the
model's had no read, so any error from 17% to 50% printed 14.5% and passed the limit of 15%. The
transistor retention now comes from a search that no model figure places. A calibrated pass
reads at holds four times apart from 4 us to 65.5 ms. Passes that hold its trim code then split
the bracket around the first wrong read with eight reads each, until a right and a wrong read lie
at most 2% apart. It finds 19917 us at tt and 893 us at ff_hot, where the reads around the model
found 19935 and 894 us. To keep the bench's CPU time, the held passes write the one 35 ns after
the supplies are up with the sequencer clock stopped, and every pass marks its time steps at 10%
of the time since the write instead of 5%.

Operating points of the cold mismatch sweep
-------------------------------------------

The sweep of 40 cells at -40 C found no operating point at some levels with abstol at 1e-18 or
1e-17 A, and the stepped fallback left -0.54 pA on every gate current. At sf_cold, swept upward,
it converged falsely at 0.6 V, with the node between the read devices at 0.8 V and the gate
current reversed. The sweep now runs downward at an abstol of 1e-16 A, with 1 Tohm from that node
to ground, and the bench fails any sweep whose log shows the fallback.

Storage capacitance through an open switch
------------------------------------------

The cell deck of the model measured C_SN by AC through the switch that releases the node in the
read transient. That switch is open in AC, and C_SN read 3e-36 F. The capacitance is now taken on
a second copy of the cell wired straight to the node.

Thin-oxide write device in the layout
-------------------------------------

The layout script could not place a thin-oxide write device of the same size, because the
narrower device moved the read-select device and the RBL trunk no longer stood over its drain.
The planted fault of the thin-oxide write device therefore keeps the footprint of the thick-oxide
device for it.

Pattern bench past its time limit
---------------------------------

In a whole CI run with eight sign-off runs at once on eight cores, the pattern bench at ss_cold
and sf_cold did not finish within its 20 minutes, and the runs that finished took 1063 to
1146 s. A run of the same bench with three at once took 970 s at ss_cold, and a larger maximum
time step (2 or 5 ns for 0.5 ns) made no difference. The pattern at reltol 2e-3 was an eighth
faster on the first 400 ns, but in the next whole run it stopped with a time step too small at
ss_cold and sf_cold. CI now runs at most four sign-off runs at once, and the pattern keeps
reltol 1e-3.

Precharge off during reset
--------------------------

The decoder kept the precharge off whenever CAL was high, and the sequencer holds CAL high in
reset. After slow supply ramps the read bit lines therefore sat near VSS when calibration began.
The first short charged all sixteen through the 500 ohm VREF pin while each latch's reference node
lagged behind the pin, the first strobe saw about +25 mV, and columns rejected their most
significant bit. Every bench had hidden it, because VDD rose in 10 ns with VREF already up. The
sequencer now has a PRECHARGE output, high through reset and until its reset synchroniser
releases, at least one clock period after RST_N rises and one period before the first SHORT.
While CAL is high the decoder follows that request alone. The power-up calibration bench starts
with the supplies up and every read bit line at VSS by an initial condition, and releases reset
at once. The planted fault precharge_off_in_reset puts the old decoder back.

Net names that differ only in case
----------------------------------

ngspice reads net names without regard to case. The decoder named the outputs of its second
address inverters a0 to a3, which are the nets of its own ports A0 to A3, so every address input
was driven by a two-inverter keeper that fought the host's 100 ohm source. The switch-level model
of the sequencer bench read names with case and did not show it. It came to light when a new net
named precharge inside the decoder shorted the output of the precharge gate to the PRECHARGE port
and every calibration lost its first decision. The inner nets are now address0 to address3 and
precharge_on, and the switch-level model reads names as ngspice does, so a clash of this kind
fails its tests.

Wide devices drawn as one finger
--------------------------------

A strobe driver sized for the extracted load took 0.8 ns to rise at ss_cold in a deck of its own.
The kit's model gives a single finger much less current per micron once it is wider than about
10 um: at ss_cold a 150 um pMOS drew 3.1 mA as one finger and 18.5 mA as fifteen. The decoder's
inverter now takes a number of fingers for each device, and the strobe driver keeps every finger
at 5 um or less.

Strobe driver sized for an estimated load
-----------------------------------------

The access bench loaded SAE_INT with 30 fF for the other fifteen columns. The extraction gives
66 fF of wiring and 27 um of gates a column, and in the whole macro a zero read at ss_cold took
3.20 ns from RWL at 50% to Q, against the 2.52 ns of the bench. The access bench now takes the
wiring and the gates of each line that the columns share from the extraction (a test holds the
typed values to the build's extraction within 5%), and SAE_INT is driven by a taper of four
stages, one inverter after SHORT in calibration.

Calibration strobe on a closing short
-------------------------------------

The calibration strobe rose 0.1 ns after SHORT fell, and minimum inverters inside the latch drove
the short switch and its dummies. At ss_cold and fs_hot the switch was still closing as the latch
decided, which moved the calibration by about -1.2 to -2.4 mV. The half-step leg of 1.75 um had been
sized against that error and measured 1.1 to 1.4 steps instead of half a step. The two cancelled only
on average, and one sample at fs_hot was trimmed to 2.96 mV, 3 mV from its best code. The drivers now
turn the switch off 0.18 ns and the dummies on 0.25 ns after SHORT falls at ss_cold, and the benches
strobe 0.3 ns after the short opens, as SAE_INT does in the macro. With the switch settled, the INP
dummy of half the switch width left the bit line 0.5 mV above inn_local at the strobe at ss_cold and
fs_hot, and the trimmed offset of 8 samples at fs_hot lay between -0.2 and +2.0 mV. The INP dummy was
then made 0.2 um wide, and is 0.3 um wide since the tail reset (Strobe memory of the latch).

Half-step leg over corners
--------------------------

With the short settled, a half-step leg of twice the unit length (3.84 um) moved the read's flip
point at code 16 by -0.15 step at tt, the wrong way. One of 2.65 um gave 0.49 step at tt but 0.20 at
ff_hot and 0.61 at sf_cold, because the charge that its longer channel takes from drain_n as it turns
on counts for more where the latch regenerates fast. The leg is now a unit leg followed by a series
device with its gate on VDD, which keeps the channel charge of a unit and lowers its current. A series
device of 0.5 um gave 0.46 step at tt and 0.28 at ff_hot, 0.2 um gave 0.71 and 0.68, and 0.36 um,
the size kept, gives the figures of the latch notes.

Centring of the drawn latch
---------------------------

A latch with no offset calibrated to code 18 at tt and 19 at fs_hot, so only 4 codes remained
upwards at fs_hot and the trim range there was 31.5 mV. The 18-unit centring leg had been sized with
the half-step leg and the short error of the first design. With a 16-unit centring leg that mirrors
bit 4 and the new reference tie, the offset at code 16 was +2.5 mV at tt, because the release charge
of the tie lifts inn_local by about two steps at the strobe. A pMOS dummy of the tie on INP took out
more than that charge and moved the offset at code 16 to -5.2 to -8.1 mV. A centring leg of 16 units
made 2.04 um long, against units of 1.85 um, moved it to -3.9 to -12.4 mV, a spread of three steps
over the corners, because a longer leg follows temperature and process differently from the units.
A centring leg of 15 units of the unit length put the offset at code 16 at -1.0 to +0.6 mV. The
unit leg is 1.92 um long instead of 2 um, because at the old step of 2.16 mV at fs_hot even a flip
point exactly at the middle of the range gave at most 33.5 mV of range. Widening the tie from 0.15 to
0.6 um for the reference node moved the offset at code 16 by +2.8 mV at tt, and a half-width pMOS
dummy of the tie on INP by a further -9.2 mV. The tie has no dummy, and the centring leg was given 14
units with 17 idle units beside it, until the tail reset (Strobe memory of the latch).

Short residual taken during the pin's recovery
----------------------------------------------

The offset bench read the short residual, the bit line against the VREF pin with the strobe held
off, 0.6 ns after the short opened. At ss_cold it gave +5.2 to +12.6 mV over 40 samples, but that
was the pin itself, still recovering from the kick of the sixteen reference-side dummies, while the
bit line and inn_local stayed within 0.5 mV of each other. By 1.5 ns after the short opens the pin
has recovered to within 0.3 mV, and the residual is now taken then.

Code 16 lost in the macro's calibration
---------------------------------------

In three macro runs no column calibrated to code 16. Code 15 covered about 5 mV of offset and code
16 about 1 to 2 mV at tt and ss_cold. A bias of about 2 mV on the first strobe of the search alone
gives that, since only that strobe decides between the two codes. The read's transfer of that
design had no step more than 25% of a step from the mean, so bit 4 weighed sixteen units in the
read, and the drawn inner nodes, the centring leg and the strobe feet do not explain it. The first strobe
is the one after power-up or sleep, when the bit lines and the latch's reference node start far from
VREF and the reference node recovered through the isolation pMOS in about 7 ns. The tie of the
reference node to INN while SAE is low now brings the node to VREF before every strobe. In the
transfer run of the new latch the step from code 15 to 16 is within 0.14 step of the mean at every
corner.

In a calibration run at tt of the new latch from the power-up state, the columns planted at -1.5 and
+1.5 mV still took codes 15 and 17. The transfer run of commit 6115b26 accounts for it. There the
read flips at -0.11 mV at code 16 and at -2.56 mV at code 17, and the half-step leg moves the
calibration's flip point by +1.55 mV at code 16. Code 16 therefore takes the offsets between about
-1.0 and +1.4 mV at tt, a window of 2.45 mV, which is narrower than the 3 mV between the two planted
offsets and holds neither of them, so the calibration is right to skip it. In a run of the pattern
bench alone at ff_hot on commit 1b3782e the column planted at -1.5 mV took code 16. This explanation
was incomplete. The first strobe of the calibration decided apart from every later one, which the
offset bench of that time could not see (Strobe memory of the latch).

Reference node after a read of a one
------------------------------------

The latch's reference node inn_local followed VREF only through the isolation pMOS, with a time
constant of about 7 ns. At 100 MHz a read that followed a read of a one found it 14 to 16 mV above
VREF, which took 15 mV from a zero's margin at ff_hot, and at 125 C the gate current of the local
capacitor held it 1.2 mV below VREF. Calibration, with its strobes 30 ns apart, never saw it. A pMOS
gated by SAE now ties the node to INN while SAE is low. At 0.15 um wide it left the node 2.9 mV above
the pin at fs_hot at a strobe 10 ns after a one, and at 0.6 um 0.8 mV.

Trimmed offset at ff_hot
------------------------

With the half-step leg at 0.38 step at ff_hot, the low end of its corner spread, the trimmed offset
of 40 samples at ff_hot centres at +0.50 mV and reaches +2.59 mV, against the aim of 2.2 mV and the
limit of 3 mV. At ss_cold and fs_hot it stays within 1.64 and 1.20 mV. A shorter series device
raises the leg at ff_hot, but at 0.2 um it gave 0.71 step at tt, and the cold corners already sit at
0.61 and 0.62 step. It has not been resolved.

Pattern bench past its time limit with the repaired blocks
----------------------------------------------------------

With the strobe taper, the redrawn latch and the new shifter, the pattern bench ran past its 20
minutes in a whole CI run with four sign-off runs at once. The sequencer now decides a bit in two
cycles instead of three, which takes 40 ns off every calibration. Looser solver tolerances were
tried on the pattern bench alone. With abstol and vntol a hundredfold and chgtol tenfold looser
than the defaults, the runs at tt, sf_cold and fs_hot took 755 to 821 s and read all 512 bits,
but ss_cold stopped with a time step too small at 57 ns and ff_hot still passed 20 minutes. With
chgtol fivefold looser ss_cold read all 512 bits in 878 s, but ff_hot stopped with a time step too
small at 116 ns. The pattern bench keeps the default tolerances and is allowed 30 minutes, and the
pending list records it.

The hot corners are not slower. In runs of the deck alone at the default tolerances on commit
1b3782e, with rusage at the end, the whole 780 ns took 1371 s at tt and 1368 s at ff_hot, and the
runs of the bench at ss_cold and ff_hot read all 512 bits in 23.5 and 22.5 minutes with other runs
beside them. The earlier figures compared tt at the looser tolerances with ff_hot at the default
ones. Each run takes about 41,700 Newton iterations over 10,400 time points, 104 to 130 points a
cycle, most of them at the host's edges, the strobe and the precharge. Device evaluation takes
1193 of the 1350 s, 28.5 ms an iteration for the 3379 devices of the macro (2720 in the columns,
355 in the decoder and 304 in the shifters), about 8.4 us a device. Two more settings were tried
on the first 300 ns at tt. Trapezoidal integration took 24% fewer iterations, but it moved the trim
code by one in 7 of the 16 columns against gear at the same tolerances, so it was not kept. An
option trtol of 14 gave the same 13,401 iterations as the default, vntol of 10 uV took 1% fewer,
and vntol of 10 uV with abstol of 10 pA 2% fewer, with the same codes. The iterations follow reltol
on the large nodes, and the devices are all the macro's own, so the bench keeps its settings. The
runs at sf_cold and fs_hot took 25.4 and 23.5 minutes with other runs beside them, close to the 30
minutes allowed, and the bench is now allowed 40.

Sequencer power deck stopped at its supply
------------------------------------------

The power bench's deck of the synthesised sequencer stopped with a time step too small at node
vdd at 136 ns at tt, 94 ns after reset, in the whole CI run of 0176668 and again on commit
1b3782e, so the power row had no figure. Its VDD came through 0.5 ohm with 100 pF of decoupling,
as in the macro decks. Trapezoidal integration stopped the same way at 146 ns. A reltol of 5e-5
finished, with 1.50 uW of idle power, and so did VDD taken straight from its source at reltol
1e-4, with 1.61 uW in 620 s of CPU against 728 s. The deck now takes VDD straight from its
source, which an average over whole clock cycles does not need filtered.

Strobe memory of the latch
--------------------------

In the macro no column calibrated to code 16, and the latches that took code 15 read with trimmed
offsets of 3.9 mV at tt and above 5.4 mV at ss_cold. The offset bench of that time ran every strobe
as a transient of its own from a new operating point, through an inverter chain into 380 fF, on the
merged column, so it never met a strobe that followed another. On the schematic latch at tt, at
code 16 with CAL high, the flip point was +4.47 mV on a strobe from the operating point, and +1.09
and -0.65 mV on one 10 ns after a strobe that had decided high or low. The tail recharged only
through the input pair in subthreshold, to 0.98 V after a long idle time but to 0.81 V 10 ns after
a strobe, so on a first strobe the input pair turned on later against trim legs whose strobe
switches do not follow the tail. The Q pull-ups took their gates from out_n and out_p, so the last
decision loaded one latch node more than the other. A pMOS reset on every leg and foot node left the
first strobe at +5.63 mV and was not kept. The tail now has a reset pMOS of its own, the Q pull-ups
take their gates from a second pair of inverters, and the centring leg has the 16 units of bit 4.
On the extracted column the first, after-high and after-low flip points then agreed within 0.31 mV
at tt and ss_cold.

The tail reset was first drawn at the centre of the row of the input short. That moved the bit
line's wire coupling to the short's drivers from 0.57 to 0.43 fF on short_bar and from 0.58 to
0.67 fF on short_dummy, and the bit line stood 3.0 mV below inn_local at the calibration strobe
in the sequence bench at tt with nominal devices. Over 8 samples at tt that bench then gave trimmed
offsets of -2.35 to -5.35 mV, all on the side of that error. An INP dummy of 0.15 um moved the
error by 0.65 mV only. The tail reset now stands at the two ends of the row, where the bit line
stood 1.0 to 1.3 mV above inn_local. An INP dummy of 0.25 um left +0.40 to +0.52 mV, and the INP
dummy is now 0.3 um wide, as wide as the switch, which left -0.06 to -0.21 mV over 4 samples at tt in a run of the offset bench alone on the design of
commit 69650c4. In the whole CI run of aacdfcc the trimmed offset over 40 samples reached 2.67 mV at
fs_hot and at most 2.09 mV at the other corners.

The offset bench now strobes as the macro does: the column's strips one by one, the decoder's own
strobe gate and taper into the strobe load of sixteen latches, SAE_CAL rising as SHORT falls, and a
read whose bit line is held at the VREF source plus the input until 0.2 ns before SAE. The
offset_sequence bench calibrates with the co-simulated sequencer from reset and reads at 100 MHz
in one transient. On the 8 samples at tt of commit e821e69 both found the same code in 7, untrimmed
offsets within 0.5 mV of each other, and trimmed offsets within 1.03 mV.

Trimmed offset of the whole core
--------------------------------

With the sixteen latches of the core calibrated together by the co-simulated sequencer (offset_core
bench, ss_cold), a second draw of three samples trimmed two latches beyond the limit, to 3.25 and
3.45 mV, both at code 15. The three samples that CI runs stay within 2.25 mV, and seeds 4 to 6
within 2.65 mV. Over the second draw the trimmed offsets sit 0.50 mV above zero on average, against
0.34 mV over the 40 samples of the one-column offset bench at ss_cold. On the samples that CI runs,
a common ramp of 0.6 mV steps on all sixteen bit lines in place of the searches, host pins driven
through kit buffers with the clock running, and initial conditions in place of the write of word 0
each moved the offsets by at most 0.2 mV. An ideal gate that held the tie of inn_local off from the
fall of SHORT to the end of the strobe while CAL is high left the largest offset of each sample, its
latch and its code as they were.

Runs of the second draw on commit 41f7d88 with the sequencer's final code raised or lowered by one
after the calibration gave each latch's flip points at its own code and at both neighbours. Every
latch above 2 mV had a neighbouring code closer to zero, at -0.85 to -1.45 mV. The 83 steps that a
later strobe decides lie between 2.7 and 4.4 mV, 3.32 mV on average, while the step from code 15 to
16 lies between 1.1 and 4.7 mV over 13 latches. With the INP dummy of the short 0.35 um wide, the
bit line stood 0.55 mV lower at every calibration strobe. Six latches whose code a later strobe had
set then moved up by one code, which puts the threshold of those strobes 0.6 to 1.75 mV below zero
in terms of the read's flip point, while the five latches at code 15 above 2 mV stayed. The first
strobe alone, which decides bit 4, sets the boundary between codes 15 and 16, and for these five its
threshold lay above bounds of -0.9 to -0.3 mV. The first calibration strobe thus decides higher than
the later ones, which widens code 15 upwards and narrows code 16. The one-column offset bench runs
each strobe from an operating point of its own, so its first strobe is like every other.

A warm-up strobe, a sixth short and strobe before the one of bit 4 whose decision the sequencer
discards, was run on the same draw with the circuit unchanged. It moved six of the eleven latches at
code 15 to code 16, among them the one at 3.45 mV, now at -1.05 mV, and the mean offset fell to 0.14
mV. On the samples that CI runs it gave at most 2.15, 1.75 and 2.15 mV. One latch kept 3.25 mV at
code 15, where its step to code 16 is 4.7 mV and code 16 gives -1.45 mV, so it needs a threshold
below -1.45 mV, where the mean offset of 0.14 mV and the mean step put the average threshold at
about -1.5 mV after the warm-up strobe. With the warm-up strobe and an INP dummy of 0.35 um, the
largest offset of the second sample fell from 3.25 to 1.45 mV, with that latch at code 16 and -1.45
mV, and its mean offset was -0.46 mV. The wider dummy alone, over 10 samples of the one-column
offset bench at each corner, gave trimmed offsets of -2.02 to +0.93 mV at tt, -0.99 to +1.10 mV at
ss_cold, -1.44 to +0.40 mV at ff_hot, -2.00 to +0.82 mV at sf_cold and -0.93 to +1.76 mV at fs_hot,
against -1.44 to +2.09, -0.99 to +2.01, -1.47 to +1.58, -1.72 to +1.59 and -0.22 to +2.67 mV over
its 40 samples in the whole CI run of aacdfcc. Whether the first strobe's bias comes from the
history of the latch's inner nodes or from the first short of bit lines that the precharge left at
VDD was not separated. These runs were made outside CI with scratch changes to the sequencer and the
bench's timing.

The sequencer now starts each calibration with the warm-up strobe, and the INP dummy is 0.35 um wide.
BUSY falls two cycles later, and every macro bench starts its host cycles 20 ns later. The offset_core
bench at ss_cold then gave at most 1.85, 1.45 and 1.65 mV on the second draw (seed 2) and 1.75, 2.15
and 1.65 mV on a draw with seed 1, with the 96 trimmed offsets between -2.15 and +1.65 mV and the mean
of each sample between -0.65 and -0.25 mV. The offset_sequence bench gave -2.15 mV at both samples of
seed 1 at ss_cold, one at code 15 and one at 17, and 0.55 and 0.95 mV at tt. These runs were made with
`signoff sim` outside CI on the committed design.

Sign-off past the time of CI
----------------------------

CI stopped the sign-off of 41f7d88 at its 120 minutes, and the same commit took 134 minutes on 8
cores with six runs at once outside CI. The runs started in the order of the rows, the
specification's first, and the three runs of the offset_core bench, about 33 minutes each, started
90 minutes in, when little else was left, and ended the sign-off with most cores idle. The offset bench
also strobed the first point of each search twice. Its second guess comes from the model of the bit
line's move as the first strobe corrects it, and with the bit line held there is no move to correct,
so 2 of the 16 strobes of a run repeated others. The rows of offset_core now come first of the
project's, a held search steps on from its first strobe, which leaves every figure of a run as it was
(two samples at tt on the offset bench), and CI runs eight runs at once. Eight copies of the pattern
deck's first 100 ns at once took 183 to 226 s each, against 179 s alone, and eight offset runs at once
took no longer than two.

The whole CI run of e6308f5, made outside CI with up to six more runs beside it for about 75 minutes,
still spent 140 minutes in the macro's sign-off. The runs of the specification's last rows, model
and power, held their slots for 14 to 16 minutes, so the last of the three offset_core runs started
14 minutes after the first, and each offset_core run took about 40 CPU minutes with the warm-up
strobe. The retention run at ff_hot and the offset_sequence, power, model and standby runs passed
their time-outs, which had been set for six runs at once. CI now runs one run more than the cores, so
that the offset_core runs find slots while the model and power runs end, and the time-outs are about
twice the longest runs. The offset_sequence and offset_core benches read once before each search
instead of twice and start their host cycles 10 ns after BUSY falls, and the offset bench finds the
untrimmed offset to 1 mV. CI ran commit 069a69e, with these changes, in 6573 s, 5901 s of it in
the macro's sign-off, inside its 120 minutes but not inside the budget.

Power with changing outputs
---------------------------

The power deck wrote and read 0x5555 at every address, so no Q changed between reads and the write
data never changed, and it took the merged column, whose merged fingers carry less drain charge. With
0xAAAA and 0x5555 written and read back by turns on the column as extracted, the power bench gives
1.094 mW at tt against 1.0 mW (``signoff sim signoff/gaincell.toml power --corner tt`` on commit
7dc1fc9), where the old deck gave 1.034 mW. A read takes 17.1 pJ, 12.4 pJ of it in the columns, and a
write 4.7 pJ (``make energy`` on commit 07cebd5). The attempts below were run outside CI on the cells and layout
of commit 07cebd5 with the changed devices edited into the extraction, not drawn: the trim, offset and
stress benches by ``signoff sim`` (the offset bench with ``--samples 40 --seed 0``), and the power
deck alone in ngspice at tt. None was kept.

- Centring leg at half length, eight strips of 0.15 by 0.96 um with eight switches and strobe
  switches in place of sixteen of 1.92 um. The core drew 1.046 mW. The trim bench put the flip point
  at code 16 at +22.9 mV at ss_cold and +77.3 mV at ff_hot, against +1.0 and +3.0 mV, because the
  shorter strips do not carry the current of the long units at every corner, and the trim range at
  tt fell below zero.
- Latch without its integration capacitors on drain_p and drain_n. The core drew 1.032 mW. The trim
  range was 40.2 mV or more at every corner and the offset bench gave a worst trimmed offset of 2.08
  mV at sf_cold and 1.81 mV at ff_hot over 40 samples.
- The same with every strobe switch of the legs at the unit width of 0.15 um. The core drew 1.013
  mW, 1.015 mW with the idle sequencer. The trim range was 40.2 mV or more at every corner, the worst
  trimmed offset 1.99 mV at ff_hot over 40 samples, and stress_thin_oxide 3.28 V at ff_hot against
  3.12 V. The row stays missed by 0.3 pJ a pair of cycles, and the redrawn latch was not run through
  the other rows, so it was not drawn.
- The same with the read word line ended once the strobe has fired, by a NAND pair in the decoder
  that remembers the strobe until RE falls. The core drew 1.018 mW, more than without it, and a bit
  line holding a one still fell to VSS. Whether the word line fell before the bit line had
  discharged was not looked at.

Model check at the cold corners
-------------------------------

In the whole CI run of aacdfcc the model bench gave no retention error at ss_cold and sf_cold,
because its pass at ten times gmin and abstol read both reads of the bracket wrong. The tolerances
were not the cause. On that commit at ss_cold, the same two-read pass at the bench's own gmin and
abstol also read both wrong, while the fine pass whose last right read it repeated had read it
right. Before either pass had read, the check pass's storage node stood 0.9 mV lower at 36.5 ms,
about half the fall across the bracket, and the two passes differed only in their time steps.

One cell alone in ngspice at ss_cold reached 0.6062 to 0.6091 V at 36.5 ms with largest steps from 5
to 744 us, in no order. The kit's MIM capacitor has a series resistor of 55 mOhm. The tens of fA
that leave the storage node drop about 2e-15 V across it, and the rounding of a node at 0.6 V is
about 1e-16 V, so each step's current into the capacitor was wrong by a few percent. With that
resistor at 1 kOhm the cell gave the same level within 0.02 mV for largest steps of 5 to 200 us. The
same capacitor was in the column before the tail reset, so whether a check pass read otherwise
depended on where the read threshold lay within the bracket.

The transistor passes of the model bench now set the resistor of each storage capacitor to 1 kOhm,
10 ps with the storage node's 10 fF. With ``signoff sim signoff/gaincell.toml model`` at each corner
on commit 292b998 the check moves the last right read by at most 0.006% of its droop, against 0.22%
at ss_cold before. The same change on commit aacdfcc gives 11.3% at ss_cold and 10.4% at sf_cold
with the check passing. The retention bench keeps the kit's value. It runs at ff_hot and fs_hot,
where the model bench gives 2.8 to 4.4 pA of leakage at the readable level.
