Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it. Each
finding below has a failing case, a severity, the fix or the reason for none, and the test or run
that covers it. A finding whose test belongs to a part that is not built yet is marked so, and the
part is on the pending list of the sign-off configuration.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One signal both closed the input short and held the precharge off. Opening the short
       before the strobe restored RBL to VDD, so every column calibrated against +60 mV and ended
       at code 0 or 31.
     - high
     - CAL is a mode signal held for the whole calibration. SHORT is a separate pulse, and the
       decoder passes SAE_CAL only once SHORT is low.
     - calibration bench (row calibration), and the sequencer bench, which checks the order of
       CAL, SHORT and SAE_CAL and that SHORT falls on the edge on which SAE_CAL rises (row
       sequencer_bench)
   * - R2
     - The PMOS short leaves part of its channel charge on the floating 25 fF bit line when it
       opens, 3 to 7 mV, which the trim then builds into every read.
     - high
     - A dummy PMOS on INP as wide as the switch, driven in antiphase, with a budget of 0.5 mV. The
       offset bench trims through the real switch sequence.
     - offset bench figures short_residual_mv and calibration_strobe_difference_mv, offset_trimmed
       row
   * - R3
     - The bit line floated for a whole clock cycle between the short opening and the strobe. At
       125 C sixteen leaking cells move it about 3 mV, an error that depends on the stored data.
     - medium
     - The short opens and the strobe fires on the same clock edge, the strobe gated by SHORT low.
     - offset bench; a case with all ones stored at ff_hot is not built yet
   * - R4
     - The write bit line followed D at all times and couples about 2.7 fF into a floating RBL,
       about 100 mV when D changes as RE rises.
     - high
     - WBL is driven to D only while WEN is high and rests low. A VSS line shields RBL from WBL,
       estimated at 0.3 fF of residual coupling until the column is drawn.
     - access bench, D toggling at RE on every read
   * - R5
     - A host read during calibration raised a word line during a calibration strobe, so every
       column kept a code up to 8 steps off.
     - medium
     - The decoder blocks RE, WE and SAE while CAL is high.
     - pattern bench, ten host accesses during calibration, and the sequencer bench, which
       drives random host accesses through the decoder's netlist solved at switch level without
       delays
   * - R6
     - The retention budget held only for the nominal cell. The worst of 256 cells leaks about
       three times more through the write device.
     - high
     - Nominal leakage is budgeted so that the worst of 256 cells meets 20 us (see C5).
     - project row model_worst_of_256 at ff_hot and fs_hot, from 40 mismatch samples of the cell
       with a trimmed offset of 3 mV in every cell's swing, and the planted thin-oxide write
       device
   * - R7
     - The pattern passed with every trim code wrong, because the 60 mV reference offset hides a
       30 mV error.
     - medium
     - Replaced by V4, because the window check could not test calibration.
     - calibration bench (row calibration) and its planted fault
   * - R8
     - Under co-simulation the sequencer draws nothing, yet its flip-flops at 100 MHz take about a
       third of the power limit.
     - medium
     - The sequencer clock is gated off once BUSY falls, and the power bench runs the
       synthesised sequencer on the kit's transistor cells.
     - power bench, and the sequencer bench, which checks that the gated clock and every register
       stay still once BUSY is low
   * - R9
     - The bench budgets fill the CI time before the column's layout checks and the build.
     - medium
     - The CPU time of every bench is measured and kept in the README.
     - README, table of bench times
   * - R10
     - Idle level shifters and word-line drivers hold 3.63 V across thick-oxide devices fitted to
       3.3 V.
     - medium
     - Not changed, because 3.63 V is the 3.3 V module's nominal plus the specification's 10%.
       Thin-oxide devices must stay within 1.5 V.
     - stress bench at ff_hot (row stress_thin_oxide, on the pending list, and stress_thick_oxide,
       reported)

Cases from a second review
--------------------------

These cases were found by reading the plan and the specification. Each was then run as the
shortest simulation that shows it, at tt unless the case names another point.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The pattern rows have identical columns, so TRIM slices crossed in gc_macro give each
       column the other's code and still pass the window check.
     - medium
     - The pattern bench gives each latch its own known offset, -22.5 to +22.5 mV in 3 mV steps,
       as a threshold shift of its INP device, and prints every column's final code. The codes
       follow the offsets (10 for column 0 up to 23 for column 15 at tt, on the schematic). The
       check of the codes moved to a calibration bench of its own (V4, V11).
     - calibration bench (row calibration) and the planted fault swapped_trim_slices
   * - C2
     - WBL fell as soon as WE fell, while the selected WWL still had to pass the decoder, shifter
       and driver. The write device was still on and discharged a stored one.
     - high
     - WEN is held by a wired NOR of thick-oxide devices on the word lines themselves, so it
       falls only after the selected WWL. Without the sense, SN ended at -0.12 V at VDD 1.32 V,
       VDDH 2.97 V and -40 C. The static trip of the sense lies above the write device's
       threshold, and only the fast fall of WWL keeps the cell safe (see the row path note).
     - row write_one_hold, at VDD 1.32 V, VDDH 2.97 V and -40 C at each process corner
   * - C3
     - Address setup and hold were undefined. An address that changes with RE opens the old
       word's RWL with the precharge already off and corrupts the bit line.
     - high
     - Setup and hold of A and D are 0.5 ns in the datasheet, against at most 0.02 ns needed at
       the worst corner. The macro benches move A exactly at the setup limit before RE or WE
       and at the hold limit after it falls, in alternate cycles, with opposite data in
       successive words.
     - pattern and access benches
   * - C4
     - Offset and trim were judged with one latch on VREF, but sixteen latches kick the shared
       reference in the macro.
     - medium
     - VREF is specified with a source of at most 500 ohm, which every bench uses. The latch
       takes INN through an RC isolation, so VREF sees little of its kick. The trim range is now
       taken from zero, so a systematic offset counts against the side it uses up. The offset
       and trim benches load VREF with the estimated lines and shorts of the other fifteen
       columns, but not with fifteen strobing latches. That case is still open.
     - trim bench; the sixteen-latch case is on the pending list
   * - C5
     - A nominal cell at the block table's leakage budget holds data for 20 us, but the worst of
       256 cells leaks three times as much.
     - high
     - The largest leakage of SN is the gate current of the thin-oxide read device, which does
       not follow the threshold spread of the write device. The storage node carries a MIM
       capacitor of about 5 fF against it. A row for the predicted worst of 256 cells needs the
       column model.
     - project row model_worst_of_256

Findings from simulation
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The window check failed on every column at tt: a zero read as zero with VREF 12 mV above
       VDD. The read word line lifts a zero's bit line by about 18 mV through the read-select
       device, which the calibration, done with no word line raised, cannot see.
     - medium
     - Not changed. The rise adds to a zero's margin in every read. The window check that it
       defeated was replaced by the calibration bench (V4).
     - pattern bench
   * - S2
     - The precharge PMOS lifted the floating bit line by 19.6 mV as it turned off, which the
       calibration also cannot see.
     - high
     - A half-width dummy PMOS on RBL, driven in antiphase, takes the charge back (-0.3 mV).
     - precharge release step of the offset bench (see V9)
   * - S3
     - At the three corners with VDD at 1.08 V the pattern read 256 of 512 bits right. Every
       read whose address changed at the 0.5 ns setup limit returned the wrong value, and every
       read whose address changed at the hold limit was right. A probe at ss_cold shows that the
       decoder raises only the addressed read word line.
     - high
     - The cause was the write-data hold race of V1, not address setup.
     - rows pattern, read_access and write_one_level
   * - S4
     - At ff_hot the decision-time part of the trim bench saw no change of Q at 100 mV input, and
       the failed measure voided the trim run at that corner.
     - medium
     - See V7.
     - row trim_range
   * - S5
     - On the drawn column the trim is monotonic but not binary, because the inner nodes of the
       trim legs carry wiring capacitance out of proportion to their weights. All sixteen
       columns calibrate to a wrong code, while the trim range at codes 0, 16 and 31 looks right.
     - high
     - The trim, centring and dummy legs are drawn as stacks of unit strips, so that the load on
       each inner node follows its weight, and the unit leg is 2 um long for a step of about
       2.7 mV (see the design failures).
     - row calibration and row offset_trimmed
   * - S6
     - On the drawn column the write word line kicks a stored one 263 mV below VDD at ff_hot.
     - medium
     - The write device has the storage node on its drain, which leaves the device away from the
       word line's gate contact, and the MIM capacitor is 1.95 um square.
     - row write_one_level

Review of the first macro on transistors
----------------------------------------

The first whole macro on the schematic was reviewed by reading its netlists, benches, sign-off
configuration and pending list, and by scratch simulations outside the project. Each row gives the
fix made and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - D changed at its 0.5 ns hold while the selected write word line still needed about 1.2 ns
       to fall, so the word just written took the next word's data (256 of 512 bits right at
       sf_cold, fs_hot and ss_cold).
     - high
     - Each write driver latches D as WE falls and drives WBL from the latch until WEN falls.
       The hold of A and D stays 0.5 ns.
     - pattern bench at every corner, with D changing at its hold, and row write_one_level
   * - V2
     - The pattern run at ss_cold stopped with a time step too small at 962 ns, while all
       sixteen latches resolved a window read from a few millivolts.
     - medium
     - The window reads were removed with the window check (V4). The whole pattern bench
       finishes at every corner with its own solver settings.
     - pattern bench at ss_cold
   * - V3
     - The offset bench held RBL at VDD and swept VREF, so its figure held each sample's change
       of offset with common mode. The half-step leg was half a step only at nominal tt.
     - high
     - The offset is taken with VREF at VDD - 60 mV and the bit line moved down to it, against
       the VREF pin as the strobe driver starts to switch. The half-step leg is one unit strip with
       a leg 1.75 um long, sized on the drawn column so that the trimmed offset centres on zero.
       The five binary-weighted trim legs stay.
     - row offset_trimmed, 40 samples at five corners, and tests of the offset measurement
   * - V4
     - The window check read a zero with VREF 12 mV above VDD, but the rising read word line
       lifts a zero's bit line 16 to 18 mV above VDD, so it failed whatever the trim.
     - high
     - A calibration bench of its own plants a known offset on each latch and holds the final
       codes, read at each latch's own trim switches, to the planted offsets in order and in
       size.
     - row calibration and the planted fault swapped_trim_slices
   * - V5
     - The retention bench ran the whole macro with the 100 MHz clock through holds of hundreds
       of microseconds and did not finish.
     - high
     - One column with its real row path, calibrated by the co-simulated sequencer, with the
       clock stopped after BUSY falls, reads at growing holds, coarse then fine, and a check at
       ten times gmin and abstol.
     - row retention at ff_hot and fs_hot
   * - V6
     - The sign-off took about 340 CPU minutes.
     - high
     - Read access and retention run on one column with its row path. Power runs gc_core with a
       fixed trim code and the synthesised sequencer's idle power from a run of its own. The
       macro benches simulate the extracted column with its parallel fingers merged.
     - CPU table of the README, from the whole run
   * - V7
     - The trim bench's decision-time measure found no change of Q at ff_hot and voided the run.
     - medium
     - The decision time is taken where the latch nodes part by VDD/2, which every resolved
       strobe reaches, so the measure cannot fail on a correct run.
     - row trim_range at every corner
   * - V8
     - The offset and trim benches strobed one latch on an ideal VREF.
     - medium
     - The benches draw fifteen times the column's own reference current from the shared 500 ohm
       source. In one nominal run at tt this gave an untrimmed flip point of 1.34 mV and code 17,
       and fifteen real latches on the line (offset_sixteen.sp) gave 1.90 mV and code 16.
     - offset and trim benches
   * - V9
     - The short residual was taken against the latch's inner INN node, and the precharge
       release step of the design notes was wrong.
     - low
     - Both are taken against the VREF pin and the bit line, and the notes give the figures of
       that run.
     - offset bench figures
   * - V10
     - Each planted fault reruns its row at every corner, which the budget did not count.
     - high
     - Each fault aims at the shortest row that sees it. The swapped slices fail the
       calibration row, which runs at tt alone.
     - CPU table of the README, from the whole run
   * - V11
     - Planted offsets 3 mV apart are about one trim step, so crossed neighbours pass, and
       ordinary reads never come near VREF.
     - medium
     - The planted fault swaps the slices of columns 3 and 12, 27 mV apart.
     - row calibration and its planted fault
   * - V12
     - The code is set once at power-up, but every bench trimmed and read at one temperature.
     - medium
     - A recorded run outside CI trims at -40 C and reads at 125 C with the code held, and the
       reverse, over 40 samples at the tt, ss and ff processes. The datasheet gives the largest
       temperature change after calibration for which 3 mV holds.
     - `make drift`, a recorded run outside CI, and the datasheet
   * - V13
     - The data latch of the write driver had a WE input that no port list carried.
     - medium
     - gc_column has a WE port, and pin WE reaches every column. The latch closes one gate after
       WE.
     - rows write_one_hold and write_one_level

Review of the signed-off macro
------------------------------

The macro with every binding row met and the column drawn was reviewed by reading its netlists,
benches, configuration, pending list and datasheet, and by scratch simulations outside the
project. The revised plan for the repairs, the sleep mode and the dense layout was then read once
more. Its rows P1, P2 and P5 are here, and P3 and P4 belong to the sleep mode. Rows of parts that
are not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V14
     - The calibration strobe rose on the clock edge that opened the short, while minimum drivers
       inside the latch were still turning the short off. The error and a half-step leg of 1.1 to
       1.4 steps cancelled only on average, and one sample at fs_hot reached 2.96 mV.
     - high
     - The latch drives its short and dummies from larger inverters, the decoder fires the strobe
       one inverter after SHORT falls, and the half-step leg is resized.
     - offset_trimmed at five corners with 40 samples, and the decomposition of one sample in the
       latch notes
   * - V15
     - The short residual at ss_cold was taken while the VREF pin was still recovering from the
       kick of sixteen reference-side dummies.
     - low
     - The residual is taken once the pin has recovered.
     - offset bench figure short_residual_mv
   * - V16
     - The access bench loaded SAE_INT with 30 fF for the other columns, against about 100 fF a
       column of wiring and gates in the extraction, and the whole macro read a zero at ss_cold
       in 3.20 ns.
     - high
     - The access bench takes the wiring and gates of every shared line from the extraction, and
       SAE_INT is driven by a taper of four stages with fingers of at most 5 um.
     - read_access and read_access_stretch at five corners, and a test that holds the typed loads
       to the extraction
   * - V17
     - Code 16 was never chosen, because the step across the most significant transition was 0.6
       to 0.7 step off the mean.
     - high
     - See the latch notes for the cause and the redrawn legs.
     - ``make transfer``, a recorded run outside CI
   * - V18
     - A latch with no offset landed on code 18 at tt and 19 at fs_hot, leaving 4 codes upward.
     - medium
     - The centring leg is resized so that a latch with no offset lands on code 15 or 16.
     - trim_range at five corners, and the codes of the calibration bench
   * - V19
     - After a read of a one at 100 MHz the reference node of the latch sat 14 to 16 mV above
       VREF at the next strobe.
     - medium
     - The reference node is tied to INN while SAE is low and released as the strobe rises.
     - rows reference_after_one and zero_after_one_margin of the access bench at ff_hot and
       fs_hot
   * - V20
     - After slow supply ramps the bit lines started calibration near VSS, the first short
       charged them through the VREF pin, and 16 columns were misplaced.
     - high
     - The sequencer requests the precharge through reset and one clock period after it, and the
       decoder follows that request while CAL is high.
     - calibration and calibration_power_up at tt, ss_cold and ff_hot from every bit line at VSS,
       and the precharge check of the sequencer bench. The planted fault precharge_off_in_reset is
       no longer caught once the reference node is tied until the strobe, and is a listed miss
   * - V21
     - With VDDH up and VDD absent every WWL rose to VDDH.
     - high
     - Each shifter holds its WWL low from the VDDH side unless its input is driven high, and its
       latch nodes stay within 0.1 V of the rails.
     - wordline_powerup at tt and ff_hot, and stress_thick_oxide at ff_hot
   * - V22
     - The model bench placed its transistor reads around the model's answer, so an error from
       17% to 50% printed 14.5%.
     - medium
     - The transistor retention comes from a search of its own, to 2%.
     - model_retention at five corners, and tests of the search with a model off by 0.5 and 3
       times
   * - V23
     - The standby figure left out the sequencer and the VREF pin.
     - high
     - The standby bench includes the sequencer's netlist and the pin, and simulates the kit's
       SRAM bit cell in the same bench. The switched supply belongs to the sleep mode, which is not
       built yet.
     - standby_ones, standby_zeros and standby_sram_bit at tt and ff_hot
   * - V24
     - No breakdown of the read and write energy existed, and RE with WE was undefined.
     - medium
     - ``make energy`` gives the energy of each block for a read and a write, in the datasheet.
       RE with WE is a write, and a bench holds it.
     - ``make energy``, a recorded run outside CI, and row read_with_write
   * - V25
     - The node between an idle trim leg and its open switch floats and reaches 3.32 V at ff_hot.
     - medium
     - Open, on the pending list.
     - stress_thin_oxide at ff_hot
   * - V26
     - Strobes run one a transient hid a latch whose first strobe decided 4 mV apart, trimmed to
       5.4 mV in the macro.
     - high
     - Tail reset, buffered Q pull-ups, benches strobing as the macro.
     - offset_trimmed, offset_in_sequence
   * - V27
     - No bench took the trimmed offset of sixteen latches calibrated together on the shared VREF pin.
     - high
     - The offset_core bench calibrates the core from reset and searches each latch by reads.
     - offset_in_core at ss_cold
   * - V28
     - The first calibration strobe decided higher than later ones, leaving latches at code 15
       up to 3.45 mV off in the core.
     - high
     - A warm-up strobe whose decision is dropped, and an INP dummy of 0.35 um.
     - offset_in_core at ss_cold
   * - V29
     - The model bench's check at ten times gmin read the bracket wrong at the cold corners,
       because the kit capacitor's 55 mOhm resistor made the storage node's decay follow the time
       step.
     - medium
     - The transistor passes set that resistor to 1 kOhm.
     - model_retention at ss_cold and sf_cold
   * - P1
     - The decoder kept the precharge off whenever CAL was high, and CAL is high in reset.
     - high
     - As V20.
     - as V20
   * - P2
     - A float of 2 ns before the calibration strobe moves a bit line 8.8 mV when sixteen ones
       leak into it at ff_hot.
     - high
     - The strobe fires one inverter after SHORT falls. The case of a calibration with the data
       in place belongs to the sleep mode, which is not built yet.
     - offset_trimmed, and the data-kept sleep bench when it is built
   * - P5
     - The CI budget left out the new benches.
     - medium
     - The README's table of CPU time from the whole run is the budget.
     - README, Bench CPU time
   * - P6
     - The power deck never changed a Q or the write data, and took the merged column.
     - medium
     - A checkerboard by word on the column as extracted gives 1.094 mW. Open, on the pending list.
     - power at tt
