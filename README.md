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

Every figure below comes from one whole run of `bash .ci/run` on a clean clone of commit aced840, with an empty HOME, 51 minutes on 8 cores with at most four sign-off runs at once and 187 CPU minutes in all. gc_column is simulated from the extraction of its drawn layout, with the parallel fingers that Magic extracts one by one merged into one device each (layout/merge_fingers.py), and its wire loads come from that extraction. The decoder and the shifters are simulated from their schematics. The column model takes its parameters from block simulations of gc_bitcell's schematic with the wiring of the extraction. Later commits changed only documents. The worst value over the corners of each row is given, with its corner.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_typ, bits right after calibration | at least 512 | 512 | tt | met |
| pattern | at least 512 | 512 at every corner | all five | met |
| read_access | at most 3.5 ns | 2.52 ns | ss_cold | met |
| retention | at least 20 us | 894 us (at least 1168 us at fs_hot, where every read was right) | ff_hot | met |
| offset_trimmed, 40 samples | at most 3 mV | 2.96 mV | fs_hot | met |
| trim_range | at least 30 mV | 31.5 mV | fs_hot | met |
| power | at most 1.0 mW | 0.898 mW | tt | met |
| model_retention, model against transistors | at most 15% | 10.2% | tt | met |
| sequencer_bench, failed checks | 0 | 0 of 8 | once | met |
| sequencer_reset, outputs unknown after reset | 0 | 0 | once | met |
| flow_violations | 0 | 0 | slow and fast | met |
| flow_setup_slack, 5% derate | at least 0 ns | 2.98 ns | slow | met |
| flow_hold_slack, 5% derate | at least 0 ns | 0.14 ns | fast | met |
| input_noise, estimate from .noise | reported | 331 to 624 uV | ff_hot | reported |
| column_area | reported | 7119 um2 (36.4 by 195.6 um) | layout | reported |
| model_worst_of_256, predicted worst of 256 cells (project row) | at least 20 us | 627 us | ff_hot | met |
| model_refresh_interval, longest refresh for a bit-error rate of 1e-9 (project row) | reported | 395 us | ff_hot | reported |
| write_one_hold, SN 20 ns after a write (project row) | at least 1.07 V | 1.232 V | ff_hot at VDD 1.32 V, VDDH 2.97 V, -40 C | met |
| write_one_level, SN below VDD after a write with D changing at its hold (project row) | at most 250 mV | 125 mV | ff_hot | met |
| calibration, columns misplaced (project row) | 0 | 0 | tt | met |
| standby current a bit, ones and zeros, both supplies (project rows) | reported | 41.5 nA and 35.4 nA | ff_hot | reported |
| stress_thin_oxide (project row) | at most 1.5 V | 3.32 V | ff_hot | pending |
| stress_thick_oxide (project row) | reported | 4.12 V | ff_hot | reported |

signoff/column.toml, the configuration of the drawn column, ends in SIGNOFF PASS: zero DRC errors, an LVS match, the planted fault with no substrate tie caught, and trim_range on the unmerged extraction at least 32.3 mV at every corner (fs_hot). signoff/gaincell.toml ends in SIGNOFF OPEN. Its four planted faults are caught: the trim legs beside INN, the crossed TRIM slices of columns 3 and 12, the write device drawn as a thin-oxide device (worst of 256 cells 0.29 us at ff_hot), and a sequencer that clears the wrong trim bit. signoff/pending says why each open row is open. The thin-oxide stress figure is the node between an idle trim leg and its open switch, which the quasi-static model of the 2 um leg lifts to 3.32 V as drain_p is reset.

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

The time of each run in the same whole CI run, from the files of its run folder (deck written to last log written). Each run is one ngspice process on one thread, and four ran at once on 8 cores, so the times are close to CPU time. The whole run, with the build, the tests, both configurations and the planted faults, took 187 CPU minutes by the shell's count, against the limit of 200, and no run took more than 17 minutes. The planted faults took 3 s (wrong sequencer bit), 256 s (crossed slices), 531 s (trim legs beside INN, with the layout rebuilt) and 118 s (thin-oxide write device, with the layout rebuilt), each with its clean run.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | Runs in CI |
|---|---|---|---|---|---|---|
| access | 113 s | 116 s | 106 s | 119 s | 102 s | 5 |
| calibration | 132 s |  |  |  |  | 1, and 1 for its fault |
| flow | 71 s |  |  |  |  | 1 |
| model | 198 s | 238 s | 173 s | 208 s | 181 s | 5 |
| model_array | 24 s | 25 s | 22 s | 24 s | 23 s | 5, and 2 for its fault |
| noise | 2 s | 2 s | 2 s | 2 s | 2 s | 5 |
| offset, 40 samples | 523 s | 555 s | 519 s | 549 s | 519 s | 200 |
| pattern | 931 s | 989 s | 896 s | 967 s | 844 s | 5 |
| power | 664 s |  |  |  |  | 1 |
| retention |  |  | 310 s |  | 105 s | 2 |
| sequencer | 1 s |  |  |  |  | 1, and 1 for its fault |
| sequencer_reset | 0 s |  |  |  |  | 1 |
| standby | 58 s |  | 75 s |  |  | 2 |
| stress |  |  | 29 s |  |  | 1 |
| trim | 15 s | 14 s | 17 s | 19 s | 16 s | 5, and 5 for its fault |
| write_hold, two supply points | 11 s | 12 s | 12 s | 13 s | 11 s | 10 |
| trim, column.toml | 27 s | 29 s | 36 s | 38 s | 32 s | 5 |

The macro benches are dominated by the evaluation of about 3,000 PSP devices. Magic extracts each finger as a device of its own, which doubled the time of a macro run, so the benches take the extraction with its parallel fingers merged. The pattern bench is the longest single run, 989 s at ss_cold against its limit of 20 minutes. With eight runs at once the pattern runs took about a third longer and two passed 20 minutes, so CI runs at most four at once. The power bench runs the synthesised sequencer on transistors for its idle power, which needs reltol 1e-4 to avoid a time step too small. The model bench runs the transistor retention of the column at each corner, which costs 9 to 14 times the model's own block simulations.
