# TAVEL

TAVEL is a library of SKY130 standard cells for eFPGA logic elements, with a carry chain that can use approximate adders. The cells are drawn for rows of sky130_fd_sc_hd, so you can place them beside the kit's cells and route them in an OpenROAD block. The library is built by `tavel`, a C++17 program that orders each cell's transistor columns with OR-Tools CP-SAT, assigns its li1 and met1 tracks with z3 and writes Magic .mag layout. Magic then writes the GDS and the LEF, and the command `signoff` judges the result.

Every cell starts from a CDL schematic in `cells/`, which is also the schematic for LVS. The layout is never used to derive a schematic.

## Cell template

| item | value |
|---|---|
| height | 2.72 um |
| site | unithd, 0.46 um, and every cell is a whole number of sites wide |
| rails | met1, 0.48 um wide, VGND centred on y = 0 and VPWR on y = 2.72 um |
| pins | li1, each pin shape on a point of the hd grid (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j) |
| devices | nfet_01v8 and pfet_01v8_hvt, L = 0.15 um |
| nfet width | 0.42 um to 0.65 um on one finger, 0.84 um to 1.30 um on two |
| pfet width | 0.42 um to 1.00 um on one finger, 1.01 um to 2.00 um on two |
| taps | none in the cell |

The specification allows nfets down to 0.36 um, but the kit's models have no nfet_01v8 bin under 0.42 um at L = 0.15 um, and Magic extracts a narrower scnmos as special_nfet_01v8. Every nfet finger is therefore 0.42 um or wider, and `tavel` refuses a width outside the ranges above. Because the cells hold no taps, your rows must use sky130_fd_sc_hd__tapvpwrvgnd_1.

## Cells

| cell | function | inputs | outputs | devices | kit peer |
|---|---|---|---|---|---|
| tavel_ama1_1 | approximate mirror adder AMA1 | A, B, CIN | SUM, COUT | 18 | sky130_fd_sc_hd__fa_1 |
| tavel_cma_1 | exact mirror adder | A, B, CIN | SUM, COUT | 28 | sky130_fd_sc_hd__fa_1 |
| tavel_cfglat_1 | configuration latch, transparent while WE = 1 | D, WE | Q | 12 | sky130_fd_sc_hd__dlxtp_1 |
| tavel_lutmx4_1 | 4:1 LUT stage, X = A[S1 S0] | A0, A1, A2, A3, S0, S1 | X | 26 | sky130_fd_sc_hd__mux4_1 |

Every cell also has VPWR, VGND, VPB and VNB. As `make` generates them, tavel_ama1_1 is 15 sites wide (6.90 um by 2.72 um, 18.77 um2) and tavel_cma_1 is 20 sites wide (9.20 um, 25.02 um2), against 16 sites (20.02 um2) for sky130_fd_sc_hd__fa_1. reports/generator.md gives their placement and routing figures. Both drive their outputs through inverters at the widths of fa_1's output inverters (nfet 0.65 um, pfet 1.00 um), and every cell named _1 takes the same output stage unless its row in the plan says otherwise. Gates sit 0.68 um apart where a shared contact must reach the channel and 0.43 um apart where it carries a supply or a stack node between devices of equal width, if both gates are one net or every device of the two columns is an nfet of at most 0.435 um or a pfet of at most 0.75 um (Design review, rows R28, R78 and R86). A diffusion break is 1.46 um, which leaves a free li1 column between its two contacts, or 1.24 um where the cell's toml drops that column. tavel_cma_1 also takes the 0.43 um pitch where one row shares a signal net and the other a supply or a stack node, and its router must then leave that contact through met1 or a row clear of both poly contacts (rows R113 and R116). tavel_cma_1 is placed as two groups, its carry stage and its sum stage, because CP-SAT proves no order of all its 28 devices within its limit (row R30), and gate columns shared between the groups are given up. The groups are joined with both output inverters at the cell ends (row R81). The other cells of the plan are listed in `signoff/pending` until they are drawn.

tavel_cfglat_1 passes D to its storage node through a transmission gate on WE and an internal WE_N. A forward inverter and a keeper that is clocked off while WE = 1 hold the node, and an output inverter at dlxtp_1's output widths drives Q, so Q never loads the node. It is 12 sites wide (5.52 um, 15.01 um2), as wide as dlxtp_1. Each row's diffusion has four nets that end a chain (D, WE_N, the forward inverter's output and Q), so each row splits into at least two chains, and no order of the template's columns, each of which carries one gate net in both rows, puts both rows' breaks at one column boundary. CP-SAT proves two diffusion breaks optimal (Design review, row R93), and with breaks of 1.24 um they fit in 12 sites.

AMA1 gives the following outputs, with A as the high bit of the input.

| A B CIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| SUM | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 1 |
| COUT | 0 | 0 | 1 | 1 | 0 | 1 | 1 | 1 |

It differs from an exact full adder in SUM at 010 and 100 and in COUT at 010.

tavel_lutmx4_1 gives each data input its own inverter, so a truth bit never sees the tree. Two levels of transmission gates, on S0 and then on S1 with internal complements, pick one inverted bit, and one inverter at mux4_1's output widths restores it and drives X. It is 29 sites wide (13.34 um, 36.28 um2) against 21 for mux4_1. A transmission gate on a0n has s0n on its nfet and S0 on its pfet, so its inverter can share a0n in one row at most, and each row of the cell has at least twelve diffusion ends that no neighbour shares. At least five diffusion breaks follow, and 29 sites is the optimum of the template, which four placement groups reach (Design review, row R108).

## Generator settings

Each cell's toml must set every key under `[generator]`. Every limit is a count rather than a time, so with the same z3 and OR-Tools a run gives the same layout each time.

| key | meaning |
|---|---|
| placement_deterministic_time | CP-SAT work limit; any status but OPTIMAL fails |
| routing_candidates | routes searched for each net before the negotiation (1 to 1000) |
| routing_rounds | negotiation rounds; reaching the count fails (1 to 10000) |
| routing_rlimit | z3 resource limit of each selection call; reaching it fails (up to 4294967295) |
| routing_met1_target | most met1 cost of the routing; a target that no routing over the candidates meets fails (0 to 100000) |
| routing_wire_target | most wire cost, with met1 within its target (0 to 100000) |
| extra_sites | sites added to the placed width (0 to 100) |
| allow_met1 | whether in-cell routes may use met1 |
| break_column | whether a diffusion break keeps a free li1 column between its contacts (1.46 um) or not (1.24 um) |
| narrow_signal | whether the 0.43 um pitch may hold one row's shared signal net; needs allow_met1 |

The last four keys are the cell's one attempt. There is no automatic widening and no met1 fall-back, so a cell whose attempt fails needs a new attempt in its toml. The router works in three parts. A maze search gives each net its first candidate routes. A negotiation then reroutes every net whose route clashes with another's until all routes fit, with the pin pads left out. Finally z3 picks, for every net, a connected set of objects from the union of its candidates with every rule in force. Where that routing costs more met1 than the cell's target, z3 is asked once for a routing within the target, and then the same is done for wire. Neither cost is proven least, because proving it took tens of minutes on tavel_cma_1. The generator prints each round and each z3 call, and the met1 and wire cost of the routing it keeps beside its targets.

The router keeps in-cell met1 at 0.14 um or more from the met1 pad of the kit's L1M1_PR via on each chosen pin point. That does not always leave OpenROAD's pin access a point to use: routings of tavel_cfglat_1 and tavel_lutmx4_1 left a pin without one, so their tomls take routings that the tavel_le4 slice accepts (Design review, row R122, and `signoff/pending`). The LEF carries the true met1 shapes and every mcon cut as obstructions, because Magic's LEF leaves cut layers out and the block router would otherwise drop a via beside an in-cell mcon. CP-SAT places only one of each mirrored pair of placements, because the reversed order with every device flipped has the same objective. `[[placement_group]]` tables split a large cell into groups that are placed apart and then joined in every order and facing, and `[[sizing_group]]` tables name the widths that the sizing loop will set.

Wide devices narrow the channel between the diffusions. Besides four fixed rows, every poly contact position is offered a row halfway through the gap that licon.14 and licon.9 leave between the diffusion within reach, so a gate between an nfet of 0.65 um and a pfet of 1.00 um is contacted at y = 1.16 um. A pfet contact takes at most two licon rows, and where devices of unequal width share diffusion, the wider one's diffusion ends 0.25 um (poly.7) past its gate. `make widths` generates every cell at the corners of its sizing range, each group at 0.42 um and at its largest one-finger width with the others as committed, and all groups at each, and writes reports/widths.md. A corner that does not route is listed in `signoff/pending`.

## Characterisation

`make lib` extracts every cell with `signoff extract` and runs `tavel char`, which writes `build/lib/tavel_tt.lib`, `build/lib/tavel_ss.lib` and `build/verilog/NAME.v`. The corners are those of the locked limits file: tt at 1.8 V and 25 C, and ss at 1.60 V and 100 C with high R and C. Every figure comes from ngspice on the netlist that `signoff extract` writes, with the kit's models of that corner from libs.tech/combined.

| item | value |
|---|---|
| index grids | the kit peer's own index_1 and index_2 for each output, read from the kit's Liberty of the same corner |
| input driver | a straight ramp whose 20 % to 80 % time is the table's slew |
| thresholds | 50 % for delay, 20 % and 80 % for transitions |
| load | the table's load on the measured output, nothing on the others |
| simulator options | `gmin=1e-15 abstol=1e-15` from `[spice]` in signoff/tavel.toml, which signoff uses too, and `chgtol=1e-17 trtol=1 reltol=1e-4` |
| maximum time step | the kit peer's least output transition at the point, or the cell's own where the screen found it faster, held between 5 ps and 100 ps |
| window of each edge | the ramp, then 0.1 ns plus twice the kit peer's delay plus transition at the point, scaled up by the arc's own delay plus transition over the kit's at the screen points |
| side states | every state of every arc is screened at the four corners and the middle of the grid; a state is swept over the other points only when it exceeds every kept state by more than 0.25 ps in a delay or a transition at some screen point; each table entry is the largest over the swept states, and at the five screen points over every screened state too |
| pin capacitance | charge drawn through the pin's source over one rising and one falling edge, divided by VDD, with the other inputs low |
| leakage | VDD times the current drawn from VPWR and VPB at an operating point, for each input state, and for a latch that holds, for each stored level |
| internal energy | VDD times the charge drawn from VPWR and VPB over each output edge, less on the rising edge the charge that the load took |

`tavel char` prints how many side states each arc keeps. The eight states of each data input of tavel_lutmx4_1 differ only behind transmission gates that are off, yet two or three of them stay more than 0.25 ps apart, so the screen keeps 20 of the cell's 64 states at tt and 22 at ss (`make lib` at 61b8844, Design review, row R109).

Each transient catches both edges of an arc, the input rising and then falling. An output must end each edge within 2 % of the supply from its rail, because the next edge starts from there, and a measure that is missing or not finite fails the run. Screened windows are the ramp plus 0.3 ns plus three times the kit peer's delay plus transition, long enough for a cell slower than its peer, and a screened point is used in the table unless the sweep would take it with a finer step or a longer window. On the two adders every screened point of a kept state is taken again, because each arc is slower than its kit peer and so gets a longer window (the sweep of tavel_cma_1 at tt reruns all 90 of them, 9 % of its transients in the run of 95fe58e).

The leakage and capacitance of a cell at a corner form one job, and the screen and the sweep of each cell and corner are cut into as few jobs of at most `CHAR_JOB_TRANSIENTS` transients (80) as will hold them. Each job is one ngspice process that loads the models once and sets each point with `alter`. The longest jobs start first. A deck with more transients than the limit fails and names the cell, the corner and the count, and the transients of one cell at one corner are limited by `CHAR_TRANSIENTS` (2000), counted before any run. `tavel char` prints the transients, jobs, kept side states, wall time, the ngspice core-seconds (user and system time of every process) and its longest job.

`tavel char` reads each cell's function from the primitives of `cells/NAME/NAME.v`. A primitive without `reg` gives an output's truth table. A level-sensitive primitive with `reg` gives a latch, and the reader finds its enable pin, the enable's active level and its data pin from the table, or refuses the file with its line.

A latch gets a latch group (`enable : "WE"`, `data_in : "D"`), the D to Q arc while it is open, the WE to Q arc of its opening edge (`rising_edge`, `non_unate`), setup_falling and hold_falling of D against WE, and min_pulse_width of WE high. Each WE to Q transient closes the latch on a low D, raises D, opens it (Q rises), closes it, lowers D and opens it again (Q falls). Setup, hold and pulse width are found on the kit peer's constraint grid by bisection on the latch's failure to store, each in a loop of the ngspice deck itself. One bisection gives both the setup and the hold of a point, because a setup trial with D moving x before the close is the hold trial with D moving -x after it.

| item | value |
|---|---|
| setup | least time from D's 50 % crossing to WE's falling 50 % crossing at which Q ends at D's new level |
| hold | least time from WE's falling 50 % crossing to D's 50 % crossing at which Q keeps its old level, from the same bisection's failing end, where Q must have kept the old level |
| pulse width | least WE pulse between 50 % crossings that writes a new level, the longer over writing 1 and writing 0; a pulse shorter than its ramp cannot reach the rail, so the shortest full-swing pulse bounds it |
| interval | setup and hold from -(r + 1 ns) to r + 1 ns, r the mean of both full ramps; pulse width from the ramp to the ramp + 2 ns |
| tolerance | 1 ps, and the value is the storing end plus a guard of 2 ps |
| steps | at most 16; a bisection that needs more fails before any run and names the cell, the corner, the constraint and the count |
| stored | Q within 10 % of the supply from the level, 3 ns after the last edge, with the least load of the grid on Q |

Each step is one transient, counted in `CHAR_TRANSIENTS` and `CHAR_JOB_TRANSIENTS` as if every bisection took its full count. With failure to store as the only criterion, the setup and the hold at one point nearly cancel (the latch's sampling window is the tolerance and the guard wide), where the kit's Liberty states a violation_delay_degrade_pct of 10 for its setup and hold, which leaves a margin. Because the setup is the storing boundary, D that changes close to it is stored but reaches Q later than the D to Q table gives, so a path that borrows time through the latch needs a margin of its own. A latch's leakage states name Q. In a holding state a short transient writes the level, every node is read once the edges have settled, and an operating point with those voltages as nodesets in a deck of its own gives the leakage, because a transient would take milliseconds to settle its subthreshold currents. The run fails if Q at that operating point is not within 10 % of the supply from the stored level. Leakage counts the power of every source, so an input held high adds what it drives into diffusion, as D does through the transmission gate. D's capacitance is taken with the latch open, where D drives the storage node through the transmission gate: 5.78 fF at tt in lib/tavel_tt.lib from `make views` at 3580874, and much less while the latch holds (Design review, row R105). That is nearly three times dlxtp_1's D (2.04 fF in reports/cfglat.md), which an inverter buffers.

`make leakcheck` holds the least leakage of each cell in `build/lib/tavel_tt.lib` to an operating point at a gmin and abstol of 1e-18, in a deck that scripts/leakage_check.sh writes apart from `tavel char`, with the kit's whole tt section. The two must agree within 10 %. CI runs it after `make lib`.

`make charref` characterises tavel_cma_1 at tt with every side state at a 1 ps maximum step and longer windows, then with the method of 01e219c and each means of the CI method added in turn, and the whole library as CI does. It writes reports/characterisation.md with the largest difference of every table kind from that reference, the gain of each means and a projection for ten cells. It runs outside CI, and it took 18.4 minutes on 8 cores at 33842a0.

Each `build/verilog/NAME.v` is the functional model of `cells/NAME/NAME.v` with a specify block. Each path delay is the largest cell_rise or cell_fall entry of that pin pair in `build/lib/tavel_tt.lib` at index_1[2] and index_2[2] (0.0531 ns and 3.4 fF on the fa_1, dlxtp_1 and mux4_1 grids). A latch's opening edge is an edge path (`(posedge WE => (Q +: D))`). Its setup and hold become a `$setuphold` for each edge of D and its pulse width a `$width`, each with the largest entry of its table, so that a gate-level simulation flags every edge that some point of the tables would. A comment above each line names the table and the entry.

`make setupcheck` holds the setup of tavel_cfglat_1 at the first point of its tables (both transitions 0.01 ns) at tt and ss to a deck that scripts/setup_check.sh writes apart from `tavel char`: at the Liberty value the latch must store D's new level, and 30 % short of it it must keep the old one. CI runs it after `make leakcheck`.

`make cfglat` characterises tavel_cfglat_1 and the kit's sky130_fd_sc_hd__dlxtp_1, both extracted by `signoff extract`, in the same runs, and writes reports/cfglat.md. `make lutmx4` does the same for tavel_lutmx4_1 and sky130_fd_sc_hd__mux4_1 and writes reports/lutmx4.md. Each kit cell's function is read from `peers/NAME/NAME.v`, with its pins in the order of ours, and each report sets the kit's own tables of the peer beside tavel's.

`tavel stepcheck NAME` runs one transient of the cell's first arc at grid point (3, 3) with a 5 ps and a 1 ps maximum step and prints both sets of figures.

## The tavel_le4 slice

slice/ holds tavel_le4, a 4-bit slice of an eFPGA logic element that proves the cells route in a real block. For each bit a LUT stage makes B from X0 and X1, tavel_cma_1 and tavel_ama1_1 both add A, B and the carry, and a select latch chooses which SUM and COUT go on. The twenty configuration latches are tavel_cfglat_1 and the four LUT stages tavel_lutmx4_1. Keep CFG_D steady until the decoded WE has fallen and its hold has passed: with a slow WE edge the latch's hold for D rising is positive (0.18 ns at tt with a 1.5 ns WE edge and 0.64 ns at ss with a 5 ns WE edge, the table's end, which lies past WE's max_transition of 1.5 ns as the kit's ss tables do, both with a 10 ps D edge, in lib/tavel_tt.lib and lib/tavel_ss.lib from `make views` at 3580874), because its transmission gate's pfet stays on until WE_N rises. The kit's sky130_fd_sc_hd__mux2_1 stands in for the adder selects until tavel_cymx2_1 replaces it.

| port | direction | width | use |
|---|---|---|---|
| A | in | 4 | adder input |
| X0, X1 | in | 4 each | LUT select inputs |
| CIN | in | 1 | carry into bit 0 |
| CFG_D | in | 1 | configuration data |
| CFG_ADDR | in | 5 | configuration latch, 5 i to 5 i + 4 for bit i; 5 i + 4 selects the adder (0 for tavel_cma_1) |
| CFG_WE | in | 1 | configuration write enable, active high |
| SUM | out | 4 | selected sum of each bit |
| COUT | out | 1 | selected carry out of bit 3 |

`make slice` runs OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) on sky130hd with `slice/config.mk`, with the LEF, GDS and tt Liberty of `build/` and the kit's taps, and leaves its work in `build/slice`. It prints each stage's wall time and then the carry delay from CIN to COUT through all four bits with every bit set to each adder (`slice/carry_delay.tcl` in OpenSTA). The flow's own DRC and LVS are not used, because signoff's routed check runs DRC and LVS on the block. reports/slice.md gives the area, the cells and the delays of one run.

## Building and testing

On a fresh machine with the tools below, two commands from the repository root set everything up:

```
make          # install the missing Debian packages, build tavel and every library view into build/
make test     # build and run the unit tests (ctest)
```

Both install the missing packages of scripts/packages.txt first, with apt-get, which needs root; without root they print the `apt-get install` line to run and stop. .ci/run installs from the same list. Further targets:

```
make lib       # extract the cells and write the Liberty and Verilog views
make leakcheck # hold each cell's least leakage to a second simulation
make setupcheck # hold the latch's setup to a second simulation
make cfglat    # characterise tavel_cfglat_1 beside dlxtp_1, reports/cfglat.md
make lutmx4    # characterise tavel_lutmx4_1 beside mux4_1, reports/lutmx4.md
make slice     # place and route tavel_le4 with OpenROAD-flow-scripts
make signoff   # judge the library with signoff
make again     # generate every cell a second time and compare the layouts byte for byte
make bench     # generate every cell once with Magic's GDS and LEF step, and write reports/generator.md
make widths    # generate every cell at the corners of its sizing range, reports/widths.md
make charref   # compare the characterisation with a 1 ps reference, reports/characterisation.md
```

`make` writes the layout to `build/mag`, the GDS to `build/gds`, the LEF to `build/lef`, the Liberty to `build/lib` and the Verilog to `build/verilog`. `make signoff` runs `signoff run signoff/tavel.toml` and leaves its report in `build/signoff/tavel`. Only a last line of `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and `SIGNOFF FAIL` or `SIGNOFF ERROR` means that the library is broken.

After a change that alters a cell, run `make views` to copy the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/` and commit them. signoff's rebuilt check fails when a committed view differs from the one just built. CI never copies views.

CI runs `.ci/run`, which installs the Debian packages that are missing, runs `make test`, `make cells`, `make again`, `make lib`, `make leakcheck`, `make setupcheck` and `make slice`, runs signoff and prints `signoff/pending` with the wall time of each stage. You can run it locally with `bash .ci/run`.

## Requirements

| what | version | where it comes from |
|---|---|---|
| signoff | 1.6 | installed on the machine |
| Magic | 8.3 | installed on the machine |
| ngspice | 45 | installed on the machine |
| netgen | 1.5 | installed on the machine |
| KLayout | 0.30 | installed on the machine |
| Yosys, OpenROAD and OpenSTA | | installed on the machine |
| OpenROAD-flow-scripts | | `$FLOW_HOME` (default `/opt/orfs/flow`), for `make slice` |
| sky130A PDK | | `$PDK_ROOT/sky130A` (default `/opt/pdk`) |
| OR-Tools | | `/opt/or-tools`, found by CMake |
| cmake, g++, make | | Debian |
| z3 | 4.13.3, checked by `tavel` | Debian (libz3-dev) |
| toml++ | | Debian (libtomlplusplus-dev) |
| Catch2 v3 | | Debian (catch2) |

The build uses `-O2` and never `-march=native`, because gcc 12 miscompiles the code under it on some hosts.

## Repository layout

| path | contents |
|---|---|
| `cells/NAME/` | `NAME.cdl` (schematic), `NAME.v` (functional Verilog) and `NAME.toml` (pins, kit peer, generator limits, sizing and placement groups) |
| `peers/NAME/` | `NAME.v`, the function of a kit peer that `make cfglat` and `make lutmx4` characterise beside our cell |
| `src/` | the `tavel` program |
| `scripts/magic/` | Tcl scripts that make Magic write GDS and LEF |
| `tests/unit/` | unit tests |
| `tests/cases/` | test inputs written by the project |
| `tests/fixtures/` | test inputs taken from elsewhere |
| `signoff/` | the signoff configuration, the locked limits (`tavel.limits.toml`, never edited) and the pending list |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog, copied from `build/` by `make views` |
| `slice/` | the tavel_le4 block: RTL, SDC, flow configuration and the carry-delay script |
| `doc/` | the design review table |
| `reports/` | generated reports, each naming the command and commit that made it |
| `build/` | everything that is built, never committed |
