Row path
========

The row path turns a host address and the enables RE and WE into one read word line (RWL) at VDD or one write word line (WWL) at VDDH. It also makes the column controls PRE_N, WEN and SAE_INT. It consists of gc_decoder, which runs from VDD only, and one wwl_shifter per row.

Decoder
-------

A3 and A2 are predecoded by four NOR3 gates, whose third input is CAL, so that every word line is held low during calibration. A1 and A0 are predecoded twice by NAND3 gates and inverters, once with RE and once with WE. RE and WE drive the NAND3 input nearest the output directly, so that the enable path has four stages from pin to word line. Each row has a NAND2 and an inverter driver for RWL, and a NAND2 and an inverter for WWL_IN, its shifter's input.

PRE_N is RE while CAL is low, and the inverse of the sequencer's PRECHARGE request while CAL is high, taken through an AOI21 and an inverter. It has two stages against four on RWL, so the precharge is released before the word line opens. The request holds the precharge on through calibration's reset and one clock after it, so bit lines left near VSS by a slow power-up are at VDD before the first short, and a host RE in that time does not release it.

SAE_INT is an AOI22 and a taper of three inverters sized for the strobe wiring and gates of the 16 latches, about 1.9 pF in the extraction. The last stage is 40 um and 80 um wide in fingers of at most 5 um, because the kit's model gives a wide single finger much less current. One product is SAE with CAL low, the other is SAE_CAL with SHORT low. SHORT passes one inverter, so the calibration strobe starts as soon as the taper allows once SHORT is low, by which time the latch's own drivers have turned its short off and its dummies on.

The address buffers' inner nets are address0 to address3 and their complements. ngspice reads names without regard to case, so inner nets named a0 to a3 would be the address ports themselves.

WEN is the gated WE (WE with CAL low) or any WWL still high. Every WWL drives the gate of a thick-oxide nMOS (w=0.5u l=0.45u) on a common node, which a thin-oxide pMOS (w=0.3u l=0.5u) pulls up to VDD. A NAND2 of that node and the inverted gated WE drives WEN through two inverters. WEN therefore rises with WE and falls only after the selected WWL has fallen. A core-supply delay was not used, because it is shortest at VDD 1.32 V, where the shifter's fall is slowest at VDDH 2.97 V. Only thick-oxide gates see the word lines.

A DC sweep of one WWL puts the static trip of the sense between 1.00 and 1.15 V over the five corners, above the 0.5 to 0.7 V threshold of the cell's write device. The cell is kept safe by the dynamic behaviour instead. The shifter's driver takes WWL from 1.1 V to 0.3 V in about 0.1 ns, while the pull-up needs about 0.5 ns or more to lift the sense node to the NAND2's threshold. In every run WEN fell at least 0.50 ns after WWL passed 0.5 V, with WWL then below 0.5 mV. A word line that stalled between 0.7 and 1.1 V would not be caught. The pull-up draws 11 to 33 uA from VDD while any WWL is high, and nothing otherwise.

Level shifter
-------------

The shifter is a cross-coupled pair of thick-oxide pMOS (out and out_n) with thick-oxide nMOS pull-downs. IN drives the pull-down of out_n through two thin-oxide inverters (in_late), and a thin-oxide inverter at VDD (inb) drives the pull-down of out. The pull-downs are 4 um wide against pull-ups of 0.3 um, because at sf_cold they see 1.08 V of gate drive against pMOS with 3.63 V. WWL is taken from out, which follows IN, through two thick-oxide inverters, so that the latch nodes carry only small gates. The first inverter has a wide nMOS and a narrow pMOS, so that it trips early on the slow rise of out. Thin-oxide devices see at most VDD, and thick-oxide devices at most VDDH.

A thick-oxide pMOS from VDDH to out_n, gated by in_late, and a thick-oxide nMOS keeper on out, gated by out_n, hold the latch with WWL low whenever IN is not driven high. With VDD at 0 no device of the VDD domain can pull a latch node down. The hold pMOS then has all of VDDH as gate drive, pulls out_n up faster than the cross-coupled pMOS pulls out up while VDDH ramps, and the keeper holds out at VSS. While VDD is low the decoder's outputs sit between the rails, about 0.2 V at most, and in_late follows them at a lower level, so the hold keeps most of its drive when both supplies ramp together. The hold pMOS fights the out_n pull-down while IN is high, which costs 16.3 uA from VDDH at sf_cold for the length of a write. Once VDD is up and IN is low, out_n sits at VDDH and no current flows. Its gate is small, 0.15 by 1 um, because in_late's fast rise couples through it into out_n.

Every node of the shifter that a thick-oxide gate or drain sees is held within 0.03 V of the rails through every edge. A fast gate edge of a pull-down moves its drain the wrong way before the device conducts, and a weak device that holds the node cannot take that charge away in time.

- inb falls slowly, so that the out pull-down holds out while out_n swings down beside it. The slow device is a long nMOS with its gate on VDD, above a short switch on IN, so that its channel charge does not kick inb below VSS as IN falls. The slow fall of in_late is made the same way.
- The out_n pull-down takes a copy of IN that rises fast and falls slowly, so that it holds out_n until out has fallen. A thin-oxide nMOS capacitor from IN to in_late cancels the kick that the fast pull-up gives in_late as it turns on.
- A second keeper holds out_n low while out falls.
- Each latch node takes a kick of the opposite sense just before the gate edge of its pull-down. IN falls just before inb rises and couples into out through a thick-oxide pMOS, whose channel forms only while out is high. in_late_n falls just before in_late rises and couples into out_n through the overlap of a 2 um thick-oxide nMOS, whose channel cannot form while out_n is high. The two kicks cancel. The well of the capacitor on out is tied to out and not to VDDH, so that a fast VDDH ramp does not pull out up through the well's junction. out_n also carries a thick-oxide pMOS with its gate on VDD, whose channel forms only while out_n is high.
- The cross-coupled pMOS and the keeper on out are 0.45 um long, because the channel charge that they take or give up as out_n falls kicks out below VSS.
- inb rises just before out falls and couples into mid through a thick-oxide nMOS, against the channel charge of the buffer that kicks mid below VSS.
- The WWL driver is wide, so that it holds WWL at VDDH against the kick of mid as the fall starts, and at VSS against the row's RWL, whose wiring couples 1.7 fF into WWL in each column. A thick-oxide pMOS from WWL to VSS, in a well of its own on VSS, adds 17 fF near VSS and 43 fF at VDDH. It takes the kick of RWL, and holds WWL down while VDDH ramps with VDD at 0, when the drain junctions of the wide driver couple WWL up.

Supply order
------------

Neither supply order writes a cell. With VDDH up first, each shifter holds its WWL low as described above. With VDD up first, IN is low and inb holds out at VSS before VDDH rises. With both ramping together, the hold keeps most of its drive, since in_late stays near VSS. When VDD falls with VDDH held, the latches keep their state, since nothing drives IN high. A stored word therefore survives VDDH before VDD, VDD before VDDH, both together, and a loss of VDD with VDDH held, for as long as the retention time allows. The trim codes of the sequencer are held at VDD and do not survive a loss of VDD, so the macro is calibrated again from reset before the next read. A loss of VDDH with VDD held was not simulated.

Ports
-----

.. list-table:: gc_decoder
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A3 A2 A1 A0
     - input
     - Word address
   * - RE, WE, SAE
     - input
     - Read enable, write enable, sense strobe. Blocked while CAL is high.
   * - CAL, SHORT, SAE_CAL
     - input
     - Calibration mode, input short, calibration strobe, from the sequencer
   * - WWL15 ... WWL0
     - input
     - The write word lines, sensed for WEN. Up to VDDH.
   * - RWL15 ... RWL0
     - output
     - Read word lines at VDD
   * - WWL_IN15 ... WWL_IN0
     - output
     - Row select and gated WE, one shifter input each
   * - WEN
     - output
     - Write-bit-line enable, high from WE until the word line has fallen
   * - PRE_N
     - output
     - High while RE or CAL is high (precharge off)
   * - SAE_INT
     - output
     - SAE, or SAE_CAL once SHORT is low
   * - VDD, VSS
     - supply
     - Core supply and ground

.. list-table:: wwl_shifter
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IN
     - input
     - Row select at VDD
   * - WWL
     - output
     - Write word line at VDDH
   * - VDD, VDDH, VSS
     - supply
     - Core supply, word-line supply and ground

Sizes
-----

Thin-oxide devices have l=0.13u. Widths are given as nMOS/pMOS.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Size
     - Load
   * - A1, A0 buffers
     - thin inverters
     - 1u/2u
     - four predecoder inputs
   * - A3, A2 buffers
     - thin inverters
     - 0.5u/1u
     - two predecoder inputs
   * - A3 A2 predecoder
     - thin NOR3
     - 1u/6u
     - eight row gates and 10 fF of wire
   * - A1 A0 read predecoder
     - thin NAND3, inverter
     - 1.5u/1u, 1.5u/3u
     - four row gates and 10 fF of wire
   * - A1 A0 write predecoder
     - thin NAND3, inverter
     - 1u/0.7u, 0.7u/1.4u
     - four row gates and 10 fF of wire
   * - RWL gate and driver
     - thin NAND2, inverter
     - 2u/1.5u, 2u/5u
     - about 55 fF
   * - WWL_IN gate and driver
     - thin NAND2, inverter
     - 0.6u/0.6u, 1u/2u
     - one shifter input, about 12 fF
   * - PRE_N
     - thin AOI21, inverter
     - 2u/4u, 3u/6u
     - about 80 fF
   * - SAE_INT
     - thin AOI22, three inverters
     - 2u/4u, 4u/8u, 12u/24u, 40u/80u
     - about 1.9 pF
   * - WWL sense
     - 16 thick nMOS, thin pMOS
     - w=0.5u l=0.45u, w=0.3u l=0.5u
     - 10 fF of wire
   * - WEN
     - thin NAND2, two inverters
     - 1u/1u, 1u/2u, 3u/6u
     - about 80 fF
   * - shifter input inverter (inb)
     - thin, nMOS as a switch below a device gated by VDD
     - 0.15u and 0.15u l=1u/1u
     - one pull-down
   * - shifter late copy of IN
     - two thin inverters, the second nMOS as for inb
     - 1u/0.3u, 0.15u and 0.15u l=0.5u/1.5u
     - one pull-down
   * - shifter latch
     - thick nMOS, thick pMOS
     - w=4u l=0.45u, w=0.3u l=0.45u
     - buffer gate
   * - shifter hold
     - thick pMOS, gate on in_late
     - w=0.15u l=1u
     - out_n
   * - shifter keepers
     - thick nMOS
     - w=0.15u l=0.45u on out, w=1u l=0.45u on out_n
     - latch nodes
   * - shifter node capacitors
     - thick pMOS, gate on IN and on VDD
     - w=0.5u l=2u on out, w=0.4u l=4u on out_n
     - latch nodes
   * - shifter cancelling capacitors
     - thin nMOS from IN to in_late, thick nMOS from in_late_n to out_n and from inb to mid
     - w=0.3u, w=2u l=0.45u, w=1u l=0.45u
     - in_late, out_n, mid
   * - shifter buffer
     - thick inverter
     - 1.2u/0.4u, l=0.45u/0.4u
     - driver gate
   * - WWL driver
     - thick inverter
     - 4u/5u, l=0.45u/0.4u
     - about 50 fF
   * - WWL capacitor
     - thick pMOS, well on VSS
     - w=3u l=3u
     - WWL

Address timing
--------------

A cycle starts with RE or WE. The address must be stable from the setup time before the enable rises until the hold time after it falls.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Datasheet value
     - Needed, worst corner
   * - Setup of A3 to A0 before RE or WE rises
     - 0.5 ns
     - 0.19 ns (ss_cold)
   * - Hold of A3 to A0 after RE or WE falls
     - 0.5 ns
     - -0.13 ns (ff, 1.32 V, 2.97 V, -40 C)

The needed value is the smallest for which no unselected RWL or WWL rises above a tenth of its supply, found by bisection to 16 ps over four address changes (0 to 15, 6 to 9, 12 to 3 and 10 to 5 for setup, 15 to 6, 9 to 12, 3 to 10 and 5 to 0 for hold), two of them in reads and two in writes.

Results
-------

All figures are from the schematics with estimated wire loads. The rows of PRE_N and SAE_INT were taken with the earlier NOR2 and single strobe inverter and were not run again after the AOI21 and the taper, whose timing the access bench covers with the extracted loads. The testbenches load each RWL with 16 read-select gates (w=1u l=0.13u) and 16 fF, each WWL with 16 write gates (w=0.3u l=1u) and 16 fF, SAE_INT with 16 latch tails (w=4u l=0.13u) and 30 fF, PRE_N with 16 precharge gates (w=2u l=0.13u) and 16 fF, and WEN with 16 write-driver inputs and 16 fF, lumped by width. Host inputs have 100 ohm and 100 ps edges. The column "fast cold" is process ff at VDD 1.32 V, VDDH 2.97 V and -40 C.

.. list-table:: benches/row_timing.sp
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - sf_cold
     - fast cold
     - Limit
   * - rwl_rise_ns, RE to RWL at 50%
     - 0.218
     - 0.333
     - 0.270
     - 0.154
     - 0.5
   * - rwl_fall_ns
     - 0.276
     - 0.419
     - 0.335
     - 0.190
     -
   * - pre_n_rise_ns, RE to PRE_N
     - 0.143
     - 0.207
     - 0.177
     - 0.105
     -
   * - pre_n_fall_ns
     - 0.132
     - 0.192
     - 0.155
     - 0.092
     -
   * - sae_rise_ns, SAE to SAE_INT
     - 0.170
     - 0.247
     - 0.214
     - 0.125
     -
   * - sae_fall_ns
     - 0.193
     - 0.287
     - 0.225
     - 0.133
     -
   * - wwl_rise_ns, WE to WWL at 50%
     - 1.144
     - 1.472
     - 1.366
     - 0.890
     - 1.5 at sf_cold
   * - wwl_fall_ns, WE falling to WWL at 50%
     - 1.080
     - 1.541
     - 1.433
     - 0.757
     -
   * - wen_rise_ns, WE to WEN
     - 0.229
     - 0.350
     - 0.286
     - 0.160
     -
   * - wen_hold_ns, WWL below 0.5 V to WEN at 50%
     - 0.820
     - 1.206
     - 0.971
     - 0.509
     - above 0
   * - wwl_at_wen_fall_mv
     - 0.23
     - 0.06
     - 0.03
     - 0.49
     -
   * - sae_cal_ns, SAE_CAL and SHORT to SAE_INT
     - 0.305
     - 0.470
     - 0.370
     - 0.207
     -
   * - sense_static_ua, VDD while a WWL is high
     - 18.6
     - 10.8
     - 16.9
     - 32.6
     -
   * - vddh_static_na, VDDH while a WWL is high or idle, the larger
     - 6786
     - 5854
     - 16306
     - 5505
     -
   * - setup_needed_ns
     - 0.125
     - 0.188
     - 0.172
     - 0.094
     - 0.5
   * - hold_needed_ns
     - -0.172
     - -0.250
     - -0.203
     - -0.125
     - 0.5
   * - glitch_at_datasheet_pct
     - 0.055
     - 0.051
     - 0.050
     - 0.059
     - 10
   * - line_during_cal_v
     - 0.0007
     - 0.0005
     - 0.0005
     - 0.0008
     -

The rows of WWL, WEN hold, the sense current, setup, hold and glitch were taken again with the present shifter. The other rows were not.

While a WWL is high, the shifter's hold pMOS draws the VDDH current above against the pull-down. With every WWL low, averaged from 21 to 21.9 ns of the bench, VDDH draws 2.5 nA at tt, 1.6 nA at sf_cold and 42 nA at ss_cold.

With CAL high, RE, WE and SAE pulses leave WEN and SAE_INT below 1 mV and PRE_N at VDD. The bench also prints setup_margin_ns and hold_margin_ns, the datasheet value less the needed one.

.. list-table:: benches/write_hold.sp, a one written to word 0 of the drawn column
   :header-rows: 1

   * - Figure
     - tt
     - fast cold
   * - sn_written_v, before WE falls
     - 1.200
     - 1.320
   * - sn_after_write_v, 20 ns after WE falls
     - 1.102
     - 1.242
   * - sn_loss_mv
     - 97.7
     - 78.3
   * - wen_hold_ns
     - 0.787
     - 0.555

Almost all of the loss is the coupling of MW's gate as WWL falls. WBL falls 0.6 ns after WWL has reached 0 V and moves SN by 0.1 mV. With the sense inputs tied low, so that WEN falls with WE, the same bench at fast cold ends with SN at -0.12 V.

.. list-table:: benches/wordline_powerup.sp, the highest of the sixteen WWLs in V
   :header-rows: 1

   * - Supply program
     - Judged while
     - tt
     - ff_hot
     - Limit
   * - VDDH over 1 us, then VDD over 1 us (wwl_max_v)
     - VDD below 90% of its value
     - 0.051
     - 0.049
     - 0.3
   * - the same with the previous shifter
     - VDD below 90% of its value
     - 3.31
     - 3.64
     -
   * - VDD first, then VDDH (wwl_either_low_max_v)
     - either supply below 90% of its value
     - 0.046
     - 0.026
     -
   * - both together over 1 us (wwl_either_low_max_v)
     - either supply below 90% of its value
     - 0.055
     - 0.056
     -
   * - VDDH first, then VDD, over 10 ns each (wwl_either_low_max_v)
     - either supply below 90% of its value
     - 0.095
     - 0.101
     -
   * - VDD first, then VDDH, over 10 ns each (wwl_either_low_max_v)
     - either supply below 90% of its value
     - 0.064
     - 0.049
     -
   * - both together over 10 ns (wwl_either_low_max_v)
     - either supply below 90% of its value
     - 0.109
     - 0.119
     -
   * - VDDH first, then VDD falling to 0 over 1 us and back with VDDH held (wwl_after_ramps_max_v)
     - from the first point with both supplies up
     - 1.7e-7
     - 5.2e-7
     -

The bench drives gc_decoder with its host pins held low through 100 ohm and loads each WWL as the row-timing bench does. With VDDH first, the highest WWL comes while VDDH passes 0.48 to 0.77 V with VDD still at 0 (1.14 to 1.28 V with 10 ns ramps), where every device of the shifter is below threshold and the drain junctions of the WWL driver couple the ramp into WWL. The first row is the project's row wordline_powerup. The other programs are the same deck with ``--at vdd_first=1``, ``--at vdd_first=0.5`` (both together), ``--at ramp=10n``, alone and with the other two, and ``--at brownout=1``.

In the stress run at ff_hot of the whole CI run of ff8af93 (a column with its row path and the loads of the other fifteen columns through calibration, writes and reads), the shifter's thick-oxide devices see at most 3.704 V, at WWL as the row's RWL falls. The same bench gave 3.765 V for the shifter with the node capacitors alone, in a run of that bench alone on commit 65542d8 with the old shifter put back. Before the stress bench carried the other columns' loads it gave 3.656 V for this shifter. Its latch nodes stay within 0.02 V of the rails. Its thin-oxide devices see at most 1.420 V, on in_late_n as out_n rises.

Unless a figure names another run, the figures of the present shifter were made by these commands on commit c15d1f4, whose shifter differs from the present one only in its comments, one ngspice thread each. The configuration benches/row_timing.toml includes the locked limits and lists gc_decoder, wwl_shifter, gc_bitcell, wbl_driver and rbl_precharge with their schematics. The CPU times of row_timing and write_hold are those of the previous shifter. The runs of this shifter shared a loaded machine and were not timed.

.. list-table::
   :header-rows: 1

   * - Command
     - CPU time
   * - ``signoff sim benches/row_timing.toml row_timing --corner tt``
     - 198 s
   * - ``signoff sim benches/row_timing.toml row_timing --corner ss_cold``
     - 259 s
   * - ``signoff sim benches/row_timing.toml row_timing --corner sf_cold``
     - 242 s
   * - ``signoff sim benches/row_timing.toml row_timing --corner ff_hot --at vdd=1.32 --at temp=-40 --at vddh=2.97``
     - 228 s
   * - ``signoff sim signoff/gaincell.toml write_hold --corner tt``
     - 10 s
   * - ``signoff sim signoff/gaincell.toml write_hold --corner ff_hot --at vdd=1.32 --at temp=-40 --at vddh=2.97``
     - 9 s
   * - ``signoff sim signoff/gaincell.toml wordline_powerup --corner tt``, also with ``--at vdd_first=1`` or ``--at brownout=1``
     - 18 s
   * - ``signoff sim signoff/gaincell.toml stress --corner ff_hot``
     - 30 s
   * - ``signoff sim signoff/gaincell.toml standby --corner ff_hot``
     - 162 s

Open items
----------

- ff_hot and fs_hot were not run with row_timing, and write_hold was run only at tt, sf_cold and fast cold. WE to WWL at ss_cold is within 0.03 ns of the 1.5 ns limit, which holds at sf_cold.
- The static trip of the WWL sense lies above the write device's threshold, as described under Decoder.
- All wire loads are estimates until the column is drawn.
- The shifter's added thin-oxide inverters leak from VDD. In the standby bench at ff_hot the core draws 43.97 nA a bit holding ones and 37.91 nA holding zeros, against 41.45 and 35.38 nA with the previous shifter. The leakage of the late copy of IN has not been cut. In a deck of one idle shifter at ff_hot, the present shifter draws 31.4 nA from VDD and 2.09 nA from VDDH, against 43.5 and 1.63 nA with the shifter before it, and the standby bench was not run again.
- The power-up bench loads each WWL with lumped write gates and no cells, so storage nodes during the ramps were not simulated. The power-up programs were run at tt and ff_hot only.
- The stress bench carries the other fifteen columns as lumped loads, each row's RWL coupled to its WWL through 26 fF. In a run of the pattern deck at ff_hot, the first 340 ns, the word lines of the rows read fell to -0.080 V as their RWL fell.
- The WWL capacitor needs an n-well of its own on VSS, apart from the wells on VDDH, when the shifter is drawn.
