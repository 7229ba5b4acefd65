# argent-gaincell

argent-gaincell is a 256-bit gain-cell eDRAM macro for automotive microcontrollers on IHP SG13G2. It stores 16 words of 16 bits in three-transistor cells, holds data for 20 us at 125 C between refreshes and reads in 3.5 ns. Each cell stores its bit on the gate of a 1.2 V read nMOS through a 3.3 V write nMOS, so a full VDD level is written and the off current of the write device is low. Every column has one StrongARM sense latch whose offset is trimmed at power-up by a successive-approximation sequencer in SystemVerilog, so the latch can fire on a bit-line swing of about 100 mV.

## Block diagram

```
   A[3:0] RE WE SAE            RWL[15:0] (VDD)
  +-----------------+--------------------------------+-------------------------------+
  | gc_decoder      |  WWL_IN[15:0]   +-------------+ |  WWL[15:0] (VDDH)             |
  | predecoders,    |---------------->| wwl_shifter |-+----------->  16 x gc_column  |
  | RWL drivers,    |<------ WWL sense (WEN hold) ---+              16 gc_bitcell    |
  | access gating   |--PRE_N, WEN, SAE_INT------------------------>  rbl_precharge   |
  +-----------------+                                              wbl_driver      |
        ^  CAL, SHORT, SAE_CAL, PRECHARGE                          sa_strongarm    |
  CLK, RST_N --> cal_sequencer --CAL, SHORT, TRIM[16][5]---------> (5-bit trim)     |
        BUSY <----------------------- Q[15:0] <--------------------+---------------+
                                          D[15:0], VREF ---------->
```

## Results

Every figure below comes from one whole run of `bash .ci/run` on a clean clone of commit d57800e, with an empty HOME, on 8 cores with at most six sign-off runs at once, unless the row names another run. That run ended in SIGNOFF OPEN for the macro, with power, model_retention, stress_thin_oxide and the planted fault precharge_off_in_reset failing, all on the pending list, and in SIGNOFF PASS for the drawn column. gc_column is simulated from the extraction of its drawn layout, with the parallel fingers that Magic extracts one by one merged into one device each (layout/merge_fingers.py). The decoder and the shifters are simulated from their schematics. The column benches and the stress bench carry the other fifteen columns as lumped loads, each row's RWL coupled to its WWL. The worst value over the corners of each row is given, with its corner. The margin is the distance to the specification's limit, and to the plan's tighter goal where the plan sets one.

| Row | Limit | Figure | Corner | Margin | Status |
|---|---|---|---|---|---|
| function_typ, bits right after calibration | at least 512 | 512 | tt | none needed | met |
| pattern | at least 512 | 512 at every corner, also in the whole CI run of e6308f5 | all five | none needed | met, 33 to 38 minutes a corner in that run (pending, ci_time) |
| read_access | at most 3.5 ns | 2.385 ns | ss_cold | 1.12 ns, and 0.12 ns inside the stretch goal of 2.5 ns | met, stretch met at every corner |
| retention | at least 20 us | 894 us (at least 1168 us at fs_hot, where every read was right) | ff_hot | 874 us | met |
| offset_trimmed, 40 samples | at most 3 mV | 2.58 mV on one column in the whole CI run of e6308f5 (1.48 to 2.19 mV at the other corners), and 2.15 mV in the whole core at ss_cold (offset_core bench, row offset_in_core) | sf_cold | 0.42 mV, and 0.38 mV over the plan's 2.2 mV (pending, offset_trimmed_margin) | met |
| trim_range, smaller direction | at least 30 mV | 38.6 mV | fs_hot | 8.6 mV, and 5.6 mV inside the goal of 33 mV | met |
| power, with 0xAAAA and 0x5555 written and read back by turns so that every Q changes at each read, one sg13g2_buf_1 input on each Q | at most 1.0 mW | 1.094 mW, 1.092 mW of it the core and 1.6 uW the idle sequencer (`signoff sim signoff/gaincell.toml power --corner tt` on commit 7dc1fc9) | tt | 0.094 mW over the limit | missed (pending) |
| model_retention, model against transistors | at most 15% | 14.0% (11.4% at ss_cold, 6.9% at sf_cold, 1.5% at ff_hot and 1.3% at fs_hot), `signoff sim signoff/gaincell.toml model` at each corner on commit 292b998 | tt | 1.0% | met |
| sequencer_bench, failed checks | 0 | 0 of 9 | once | none needed | met |
| sequencer_reset, outputs unknown after reset | 0 | 0 | once | none needed | met |
| flow_violations | 0 | 0 | slow and fast | none needed | met |
| flow_setup_slack, 5% derate | at least 0 ns | 3.16 ns | slow | 3.16 ns | met |
| flow_hold_slack, 5% derate | at least 0 ns | 0.13 ns | fast | 0.13 ns | met |
| input_noise, estimate from .noise | reported | 331 to 622 uV | ff_hot | | reported |
| column_area | reported | 7188 um2 (36.4 by 197.5 um) | layout | | reported |
| calibration and calibration_power_up, columns misplaced from every RBL at VSS (project rows) | 0 | 0 at every corner run | tt, ss_cold, ff_hot | none needed | met |
| power_up_bitline_error and power_up_reference_error at the first short (project rows) | reported (plan: 0.2 mV) | 0.056 mV and 0.030 mV, inside the plan's 0.2 mV | ss_cold and ff_hot | | reported |
| wordline_powerup, highest WWL while VDD is below 90% (project row) | at most 0.3 V | 0.051 V (0.049 V at ff_hot) | tt | 0.25 V | met |
| reference_after_one, reference node at a zero read after a one (project row) | at most 1 mV | 0.46 mV (0.23 mV at ff_hot, and 0.67 mV at ss_cold, where the row is not judged) | fs_hot | 0.54 mV | met |
| zero_after_one_margin, input difference of that zero read (project row) | reported | 51.0 mV | ff_hot (54.9 mV at fs_hot) | | reported |
| read_with_write, wrong reads after RE with WE (project row) | 0 | 0 at every corner | all five | none needed | met |
| model_worst_of_256, predicted worst of 256 cells (project row) | at least 20 us | 613 us (896 us at fs_hot) | ff_hot | 593 us | met |
| model_refresh_interval, refresh for a bit-error rate of 1e-9 (project row) | reported | 388 us | ff_hot | | reported |
| write_one_hold and write_one_level (project rows) | at least 1.07 V, at most 250 mV | 1.233 V and 124 mV | ff_hot | 0.16 V and 126 mV | met |
| standby current a bit, ones and zeros, with the sequencer and the VREF pin (project rows) | reported | 90.8 nA with ones and 84.7 nA with zeros (0.67 and 0.65 nA at tt) | ff_hot | | reported |
| standby_sram_bit, the kit's 6T SRAM bit cell in the same bench (project row) | reported | 7.03 nA, so the idle macro draws 12.9 times the SRAM bit | ff_hot | | reported |
| offset_in_sequence, trimmed offset after the sequencer's calibration in one transient, 2 samples (project row) | at most 3 mV | 1.45 mV in the whole CI run of 149227b (1.05 mV at ss_cold), and 2.15 mV at both samples at ss_cold with seed 1 (`signoff sim` on commit 1dea306) | tt | 1.55 mV | met |
| offset_in_core, largest trimmed offset of the sixteen latches of the core, 3 samples (project row) | at most 3 mV | 2.15 mV in the whole CI run of e6308f5, with the sixteen offsets of each sample 0.18 to 0.49 mV below zero on average | ss_cold | 0.85 mV | met |
| stress_thin_oxide (project row) | at most 1.5 V | 3.12 V | ff_hot | | pending |
| stress_thick_oxide (project row) | at most 3.73 V | 3.70 V | ff_hot | 0.03 V | met |

The offset bench strobes each sample's latch as the macro does: the column's unit strips one by one, the decoder's own strobe gate and taper into the strobe load of sixteen latches, a calibration of five strobes with SAE_CAL rising as SHORT falls, and reads whose bit line is held at the VREF source plus the input until 0.2 ns before SAE. Each strobe is a transient of its own from an operating point, so the bench has no use for the sequencer's warm-up strobe. The offset_sequence bench calibrates the same column with the whole decoder and the co-simulated sequencer from reset and then reads at 100 MHz, all in one transient, and its row offset_in_sequence holds the offset bench to the macro's sequence of strobes.

The offset_core bench takes the sixteen latches of the core together, as gc_macro wires them, with every column as extracted, the decoder and the shifters. The co-simulated sequencer calibrates them from reset on the shared VREF pin, and each latch's bit line is then held at a searched offset of its own in reads at 100 MHz. Its row offset_in_core takes the largest of the sixteen trimmed offsets of each sample, over three samples at ss_cold.

The first calibration strobe after reset decides higher than a strobe that follows another, and before the sequencer began with a warm-up strobe it alone set bit 4, so that the whole core at ss_cold trimmed two latches of a second draw of three samples to 3.25 and 3.45 mV, both at code 15 (design notes, Trimmed offset of the whole core). With the warm-up strobe and the INP dummy of 0.35 um, that draw gives 1.85, 1.45 and 1.65 mV and a draw with seed 1 gives 1.75, 2.15 and 1.65 mV (`signoff sim signoff/gaincell.toml offset_core --corner ss_cold --samples 3 --seed 2`, and `--seed 1`, on commit 1dea306). The three samples that CI runs gave 2.05, 2.15 and 1.75 mV in the whole CI run of e6308f5.

The offset bench and the offset_sequence bench were run on the same four samples at tt on commit 7f8b78a (`signoff sim signoff/gaincell.toml offset --corner tt --samples 8` and `signoff sim signoff/gaincell.toml offset_sequence --corner tt --samples 4`). They found the same code in all four, trimmed offsets within 0.47 mV and untrimmed offsets within 0.44 mV of each other.

The power row fails. The latches and the strobe driver take most of a read, and with a checkerboard by word every Q and every write bit line also changes at each cycle (signoff/pending, power).

Rows met by less than a tenth of their limit, which are not called done:
- read_access_stretch, 2.385 ns against 2.5 ns at ss_cold: Q now rises two gates after the latch resolves, through the inverters that keep Q's state off the latch nodes.
- CI time: CI ran commit 7a8a30f in 7186 s, 14 s inside its 120 minutes, and commit bc10e41, with the power bench's core deck on the column as extracted, in 6552 s. The budget is not met (Bench CPU time). The three offset_core runs of up to 45 minutes start after the specification's runs and end the sign-off (signoff/pending, ci_time).
- model_retention, 14.0% against 15% at tt: at tt the model's retention lies furthest from the transistors' of the five corners.
- stress_thick_oxide, 3.70 V against 3.73 V at ff_hot: a word line falls to about -0.08 V as the row's RWL falls in sixteen columns, under a driver held at VDDH (signoff/pending, thick_oxide_margin).

signoff/column.toml, the configuration of the drawn column, ended in SIGNOFF PASS in that run: zero DRC errors, an LVS match, the planted fault with no substrate tie caught, and the trim range on the unmerged extraction met at every corner. The column is 7187.5 um2.

With 0xAAAA and 0x5555 written and read back by turns and one sg13g2_buf_1 input on each Q, a read takes 17.1 pJ and a write 4.6 pJ at tt (`make energy` on commit 95ee0d4), 1.09 mW at 100 MHz against the plan's goal of 0.6 mW. The datasheet breaks both down by block. signoff/pending says why each open row is open.

## Tools

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus Verilog (ivlng), Icarus Verilog, Yosys with read_slang, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), Python 3 with the klayout module and GNU Make, with the IHP SG13G2 kit under $PDK_ROOT. The standby bench reads the kit's SRAM bit cell from the kit's own netlist there at run time. The tests install pytest and cocotb 2.1.0 into build/venv, and `make plots` adds matplotlib there. Sign-off is made by `signoff`, the workplace's sign-off command, which the project needs but does not contain. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make pattern` | Builds the sequencer for co-simulation, the synthesised netlist, the column's layout and its extraction, then runs the pattern bench at the typical corner. |
| `make test` | Builds the same and runs the tests of the project's own scripts, among them the rule check of the drawn column. |
| `make signoff` | Runs the whole sign-off configuration of the macro, every bench at every corner. |
| `make drift` | Trims the latch at -40 C and reads it at 125 C with the code held, and the reverse, over 40 samples at the tt, ss and ff processes. It is a recorded run outside CI. |
| `make crossings` | Runs the shortest bench of each block at the corners that the specified ranges allow beyond the five of the sign-off. It runs outside CI. |
| `make transfer` | Finds the flip point of the latch at each of the 32 trim codes at the five corners, on the extracted column with nominal devices. It is a recorded run outside CI, for the datasheet's plot of the trim transfer. |
| `make energy` | Gives the energy of a read and of a write at tt for the decoder, the shifters and the columns, each on a supply of its own. It is a recorded run outside CI, for the datasheet. |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into build/flow and writes its routed netlist as SPICE. The sign-off's flow bench runs the same script in its own folder. |
| `make plots` | Redraws the datasheet's plots from a whole sign-off run in build/signoff/gaincell and the run of `make transfer` (doc/plots.py). |
| `make layout-picture` | Redraws doc/gc_column_layout.png from the layout script. |
| `bash .ci/run` | What CI runs: installs the packages, runs the tests, runs `signoff run` on each configuration and prints the pending list. |

Both `make pattern` and `make test` do the whole set-up on a fresh machine. The tests install pytest and cocotb into build/venv.

## Files

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a file: gc_bitcell, rbl_precharge, wbl_driver, sa_strongarm, gc_column, gc_decoder, wwl_shifter, gc_core, gc_macro |
| layout/ | gc_column.py, the KLayout script that draws the column, column_rules.py, the project's check of LU.b and the wide-metal rules, and merge_fingers.py, which merges the parallel fingers of the extracted column |
| rtl/ | cal_sequencer.sv, the calibration sequencer |
| flow/ | The configuration, constraints and run script of the sequencer's stock OpenROAD flow |
| model/ | The Python model of one column (column.py, parameters.py) and of the trimmed latch that answers the sequencer bench (latch.py) |
| synth/ | Yosys script and the netlist writer that gives the sequencer as a SPICE netlist of kit cells |
| benches/ | ngspice decks, the programs that type out the generated decks, the runners of the command benches, the co-simulation wrapper of the sequencer, the model bench and its block decks, and the sequencer's cocotb bench (benches/sequencer/) and reset test |
| signoff/ | gaincell.toml for the macro and column.toml for the drawn column, their locked limits and the pending list |
| tests/ | Tests of the bench generators, measurements and rule check, with the planted faults in tests/faults/ |
| doc/ | Datasheet with its plots and the script that draws them (plots.py), design notes, design review and notes on design failures |

## Bench CPU time

The time of each run in the whole CI run of 551d25d outside CI, from its run folder (first file written to last file written), with nine sign-off runs at once on 8 cores and nothing else running. Each run is one ngspice process on one thread, except the power bench, which runs its core deck and its sequencer deck at once. The whole of `bash .ci/run` took 63 minutes, and the macro's sign-off 61 minutes by the clock, 57 of them in its specification rows and 4 in its planted faults, and about 435 CPU minutes by the run folders, against the budget of 200 CPU minutes, 40 minutes on 8 cores and 20 minutes a run (signoff/pending, ci_time). Every bench took 38 to 55% of its time in the whole CI run of 2096be9 outside CI, which had the same benches but for the model bench's storage capacitors and took 127 minutes. The machines of the two runs were not compared. CI ran commit 7a8a30f in 7186 s and commit bc10e41 in 6552 s, and their run folders are not at hand.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | Runs in CI |
|---|---|---|---|---|---|---|
| pattern | 1371 s | 1395 s | 1366 s | 1372 s | 1220 s | 5 |
| offset, 40 samples | 1402 s | 1570 s | 1458 s | 1468 s | 1488 s | 200, at most 57 s each |
| offset_core, 3 samples | | 4378 s | | | | 3, at most 1475 s each |
| offset_sequence, 2 samples | 362 s | 389 s | | | | 4, at most 196 s each |
| model | 378 s | 446 s | 352 s | 392 s | 340 s | 5 |
| access | 213 s | 238 s | 217 s | 223 s | 206 s | 5 |
| power, two decks at once | 643 s, the core deck 557 s of it | | | | | 1 |
| retention | | | 554 s | | 194 s | 2 |
| calibration | 190 s | 227 s | 197 s | | | 3, and 1 for each of its two faults |
| standby | 117 s | | 138 s | | | 2 |
| flow | 141 s | | | | | 1 |
| stress | | | 74 s | | | 1 |
| model_array | 36 s | 43 s | 43 s | 35 s | 34 s | 5 |
| trim | 37 s | 37 s | 25 s | 43 s | 19 s | 5, and the trim_beside_inn fault with its layout |
| write_hold, two supply points | 27 to 30 s at each corner | | | | | 10 |
| wordline_powerup | 13 s | | 14 s | | | 2 |
| noise | 3 s | 4 s | 4 s | 3 s | 3 s | 5 |
| sequencer, sequencer_reset | 2 s and 1 s | | | | | 2 |

The offset bench is the largest item, about 123 CPU minutes for its 200 runs in this run, and the offset_core and pattern benches the longest runs. Device evaluation takes almost all of it, for the 3379 devices of the macro with merged fingers and the unmerged strips of the sixteen columns in offset_core and in the power bench's core deck (design notes, Pattern bench past its time limit with the repaired blocks, and Sign-off past the time of CI).
