# tavel_le4 slice

tavel_le4 is the 4-bit slice of README.md, placed and routed by OpenROAD-flow-scripts on sky130hd. The figures below come from one run of `make slice` (one worker) at commit a4b49b6 on this project's development machine, with OpenROAD 26Q2, Yosys 0.69 and OpenSTA 3.1.0. Each table names the file or command that gave it.

## Area

From build/slice/logs/sky130hd/tavel_le4/base/6_report.json, written by the flow's finish stage. Utilisation counts taps but not fillers.

| item | value |
|---|---|
| die | 52.700 um by 52.700 um, 2777.29 um2 |
| core | 2454.85 um2 in 18 unithd rows |
| cell area without fillers | 933.40 um2, of which 300.29 um2 are the 20 tavel_cfglat_1 and 145.14 um2 the 4 tavel_lutmx4_1 |
| utilisation | 38.0 % (CORE_UTILIZATION 35 %) |

## Cells

The COMPONENTS of build/slice/results/sky130hd/tavel_le4/base/6_final.def. Every kit cell name carries the prefix sky130_fd_sc_hd__.

| group | cells | count |
|---|---|---|
| ours | tavel_cfglat_1 20, tavel_lutmx4_1 4, tavel_cma_1 4, tavel_ama1_1 4 | 32 |
| kit stand-ins | mux2_1 3, mux2_4 5 | 8 |
| configuration decoder | nor2_1 15, nor3_1 4, nor3_2 1, nand2_1 1, nand2b_1 2, nand4b_1 1, nand4bb_1 3, or4b_4 1 | 28 |
| timing repair | buf_4 | 1 |
| taps | tapvpwrvgnd_1 | 30 |
| fillers | fill_1 34, fill_2 47, fill_4 34, fill_8 119 | 234 |
| total | | 333 |

The resizer replaced five mux2_1 selects with mux2_4 and added one buf_4 while it repaired timing (Design review, row R60). It has no larger drive of tavel_lutmx4_1 to choose. Detailed routing ended with no violations (DRT-0199 in 5_2_route.log), and signoff's routed check passed DRC and LVS on 6_final.gds in the run that followed.

## Flow time

As `make slice` printed it, with one worker, while other jobs shared the machine. A run on 6 workers at commit c0a3ea0 took 116 s and gave a byte-identical 6_final.odb and 6_final.def.

| stage | synth | floorplan | place | cts | route | finish | total |
|---|---|---|---|---|---|---|---|
| wall time (s) | 12 | 15 | 19 | 13 | 102 | 21 | 182 |

## Carry delay

`sta -no_init -exit slice/carry_delay.tcl` reads the kit's and our tt Liberty, 6_final.v and 6_final.spef, drives CIN with a 50 ps slew, loads COUT with 5 fF, and holds the Q pin of every select latch (bit*i*_cfg4) by case analysis. A and the LUT inputs are left free, so OpenSTA takes the slowest side state, and the path is checked to pass every bit's carry select.

| select | adders in every bit | CIN to COUT (ns) | COUT rising (ns) | COUT falling (ns) |
|---|---|---|---|---|
| 0 | tavel_cma_1 | 2.880 | 1.352 | 2.880 |
| 1 | tavel_ama1_1 | 2.991 | 1.424 | 2.991 |

Both cases run through the same carry selects, so the 0.111 ns between them comes from the adders and their placement. tavel_ama1_1 is now the slower of the two here, where it was 0.143 ns faster in the run at 61b8844 with the earlier layouts. The run at 3580874, before the LEFs carried the mcon cuts, gave the same carry delays.

## Timing against the virtual clock

slice/tavel_le4.sdc sets a 5 ns virtual clock with 1 ns of input and 1 ns of output delay on the data ports. From build/slice/reports/sky130hd/tavel_le4/base/6_finish.rpt:

| check | worst slack (ns) | total negative slack (ns) | worst path |
|---|---|---|---|
| setup | -0.60 | -1.18 | X0[0] through bit 0's LUT stage (S0 to X), tavel_ama1_1's B to COUT and the carry chain to SUM[3] |
| hold | 2.28 | 0 | A[1] to SUM[1] |

The setup miss stays in signoff/pending as slice:timing:vclk.
