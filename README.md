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
        ^  CAL, SHORT, SAE_CAL                                     sa_strongarm    |
  CLK, RST_N --> cal_sequencer --CAL, SHORT, TRIM[16][5]---------> (5-bit trim)     |
        BUSY <----------------------- Q[15:0] <--------------------+---------------+
                                          D[15:0], VREF ---------->
```

## Results

Every figure below comes from the schematic, with estimated wire loads, in one whole run of `bash .ci/run` on a clean clone of commit 9153641 (`signoff run signoff/gaincell.toml`, 75 minutes on 8 cores). Later commits changed only documents, the pending list and the time limit of the retention bench. None comes from an extracted layout or from the model, which do not exist yet. The worst value over the corners of each row is given, with its corner.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_typ, bits right after calibration | at least 512 | 512 | tt | met |
| pattern | at least 512 | 512 at tt and ff_hot, 256 at sf_cold and fs_hot, not measured at ss_cold | ss_cold | pending |
| window, wrong window reads (project row) | 0 | 16 of 32, not measured at ss_cold | every corner | pending |
| read_access | at most 3.5 ns | 1.66 ns at tt, 1.54 ns at ff_hot, not measured at the 1.08 V corners | ss_cold | pending |
| retention | at least 20 us | not measured, the bench does not finish within its time limit | ff_hot, fs_hot | pending |
| offset_trimmed, 40 samples | at most 3 mV | 8.3 mV | tt | pending |
| offset_untrimmed, sigma of 40 samples | reported | 9.2 to 14.0 mV | ff_hot | reported |
| trim_range | at least 30 mV | 31.2 mV, ff_hot not measured | ss_cold | pending |
| power | at most 1.0 mW | 0.492 mW | tt | met |
| input_noise, estimate from .noise | reported | 344 to 706 uV | ff_hot | reported |
| write_one_hold, SN 20 ns after a write (project row) | at least 1.07 V | 1.206 V | ff_hot at VDD 1.32 V, VDDH 2.97 V, -40 C | met |

signoff/pending says why each open row is open. The model, the sequencer bench and reset test, the flow, the drawn column and the planted faults are not built yet, and their rows fail as missing.

## Tools

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus Verilog (ivlng), Icarus Verilog, Yosys with read_slang, Magic and Netgen, Python 3 with the klayout module and GNU Make, with the IHP SG13G2 kit under $PDK_ROOT. Sign-off is made by `signoff`, the workplace's sign-off command, which the project needs but does not contain. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make pattern` | Builds the sequencer for co-simulation, the synthesised netlist, the column's layout and its extraction, then runs the pattern bench at the typical corner. |
| `make test` | Builds the same and runs the tests of the project's own scripts, among them the rule check of the drawn column. |
| `make signoff` | Runs the whole sign-off configuration of the macro, every bench at every corner. |
| `make drift` | Trims the latch at -40 C and reads it at 125 C with the code held, and the reverse, over 40 samples at the tt, ss and ff processes. It is a recorded run outside CI. |
| `make crossings` | Runs the shortest bench of each block at the corners that the specified ranges allow beyond the five of the sign-off. It runs outside CI. |
| `make layout-picture` | Redraws doc/gc_column_layout.png from the layout script. |
| `bash .ci/run` | What CI runs: installs the packages, runs the tests, runs `signoff run` on each configuration and prints the pending list. |

Both `make pattern` and `make test` do the whole set-up on a fresh machine. The tests install pytest into build/venv.

## Files

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a file: gc_bitcell, rbl_precharge, wbl_driver, sa_strongarm, gc_column, gc_decoder, wwl_shifter, gc_core, gc_macro |
| layout/ | gc_column.py, the KLayout script that draws the column, column_rules.py, the project's check of LU.b and the wide-metal rules, and merge_fingers.py, which merges the parallel fingers of the extracted column |
| rtl/ | cal_sequencer.sv, the calibration sequencer |
| synth/ | Yosys script and the netlist writer that gives the sequencer as a SPICE netlist of kit cells |
| benches/ | ngspice decks, the programs that type out the generated decks, the runners of the command benches and the co-simulation wrapper of the sequencer |
| signoff/ | gaincell.toml for the macro and column.toml for the drawn column, their locked limits and the pending list |
| tests/ | Tests of the bench generators, measurements and rule check, with the planted faults in tests/faults/ |
| doc/ | Datasheet, design notes, design review, notes on design failures and a picture of the layout |

## Bench CPU time

The CPU time of each bench on one thread at tt, from `signoff sim BENCH --corner tt` with the cells and decks of this tree (the offset, trim, noise and write_hold benches through signoff/gaincell.toml, the offset bench with `--samples 0`, and the macro benches through a scratch configuration that lists the same cells and decks), against the budget of the plan. The access bench was timed before the precharge got its release dummy, the others with the cells as committed.

| Bench | CPU time at tt | Budget | Runs in CI |
|---|---|---|---|
| pattern | 14 min 23 s | 15 min | 5 corners |
| access | 7 min 14 s | 3 min | 5 corners |
| retention | not finished after 54 min (stopped at 60 min) | 10 min | 2 corners (ff_hot, fs_hot), stopped at 40 min |
| offset | 37 s a sample | 15 s a sample | 5 corners, 40 samples each |
| trim | 45 s | 1 min | 5 corners |
| power | 29 min 42 s | 5 min | tt |
| noise | 3 s | 10 s | 5 corners |
| write_hold | 1 s | not in the plan | 5 corners |

The macro benches are dominated by the evaluation of about 3,000 PSP devices, which took 89% of the time in a profile of the first 60 ns of the pattern bench. The pattern bench fits its budget with KLU, default reltol and trtol. The power bench runs the macro with the synthesised sequencer, 4,184 more transistors, and needs reltol 1e-4 to avoid a time step too small, so it takes twice the pattern bench. Every macro bench also simulates the whole calibration, about 205 ns of dense activity, before its own cycles. No change has been found yet that keeps the synthesised sequencer on transistors and brings the power bench within its budget. Its row binds at tt only, so it runs once in CI. The offset bench holds the calibration short for 5 ns rather than a whole cycle and limits the time step to 50 ps, which took it from 107 s to 37 s a sample. Its searches still run 31 short transients, each with its own operating point.
