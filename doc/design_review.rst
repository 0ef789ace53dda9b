Design review
=============

This table holds the findings raised against the TAVEL plan. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run
that covers it. R1 to R21 came from the review held before design work began.
R22 to R25 came from a second reading of the plan, and each was held by reasoning
alone because none of the parts it concerns exists yet, so nothing was simulated
for them. R26 to R30 were found while the first cells were drawn. Their
figures that no CI run prints come from runs of the generator's placer and
router on tavel_ama1_1 and tavel_cma_1 through a scratch driver program, made
while the template was set. That driver is not kept in the repository.

R31 to R35 came from a review of the change to candidate routes and z3
selection, made by a reviewer given only the specification and the plan. R36
to R38 were found while that change was built, and R39 onwards came from a
second such review of the selection over the union of the candidates. R44 to
R48 came from a review of per-cell lowering step counts, which were never
built, because R44 replaced them with cost targets. R49 to R54 came from a
review of the cost targets, and R55 was found while they were built. R56
to R60 were found while the characteriser and the tavel_le4 slice were
built. R61 and R65 restate, in this project's terms, two findings of the
review of the plan's characterisation cost and leakage design (the plan's
own R62 to R64 and R66 belong to later steps and join this table with them).
R67 to R74 came from a review of the changed characterisation design by a
reviewer given only the specification and the plan's Characterisation
section with the change written in, who ran ngspice probes of its own on
the kit's fa_1 netlist and two resized copies of it. R75 and R76 were found
while the change was built, by scratch runs of candidate methods against the
1 ps reference on tavel_cma_1 at tt. Those runs are not kept, and the
figures of the chosen method are in reports/characterisation.md. R66
restates the plan's own finding on routing across the sizing range. R78 to
R83 were found while that change was built, and R84 to R92 came from a
review of the change by a reviewer given only the specification and the
plan with the change written into its Generator section. The plan's R77
belongs to a later cost step and joins this table with it. R93 to R98 were
found while tavel_cfglat_1 was drawn and characterised, and R99 to R107 came
from a review by a reviewer given only the specification and the plan with
the latch and its characterisation written into its Characterisation
section, who ran ngspice probes on a netlist of its own written from the
plan's schematic. R108 to R110 were found while tavel_lutmx4_1 was drawn,
characterised and put into the slice. R111 restates the plan's R62 on the
generate stage's budget. R112 to R114 were found while the density change
was built, from scratch runs of ``tavel gen`` that are not kept, and R115 to
R121 came from a review of the change by a reviewer given only the
specification and the plan with the change written into its Generator
section. R122 and R124 were found when the slice was routed and signed off
with the new views, and R123 while the placement's cost was measured.
R125 came from an issue filed against the README, and R126 from the CI run
that failed on d5d6272.

A row whose part is built later names the step of the order of work (TAVEL
architecture, Order of work) that covers it. Until then the part keeps its
``brief:`` row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A change moves pin A of tavel_cma_1 and the committed LEF is not renewed.
       Magic and the characteriser wrote straight into ``lef/`` and ``lib/``, so
       ``[[rebuilt]]`` compared each file with itself and passed.
     - high
     - Every view is built into ``build/`` and signoff reads it there.
       ``[[rebuilt]]`` pairs ``lef/``, ``lib/`` and ``verilog/`` with
       ``build/``, and only ``make views`` copies into the committed folders. CI
       never runs it.
     - ``[[rebuilt]]`` on ``lef/``, ``lib/`` and ``verilog/`` in every signoff
       run. No run with an altered committed view was made, because it would
       test signoff's own check.
   * - R2
     - The ama1_cin_a patch rewired the CDL, which is both the generator's input
       and the LVS schematic. Layout and schematic changed together and netgen
       still matched them.
     - high
     - The patch changes only the generator's gate binding for the layout. The
       CDL and the Verilog stay clean.
     - Step 9: ``[[fault]]`` entries that fail lvs and logic, and a reading of
       report.json that shows logic failing on the truth table rather than on a
       missing extraction.
   * - R3
     - The sizing_sign command was written with its sense inverted. On a clean
       copy the loop lowers D, so the command failed there and passed on the
       patched copy.
     - high
     - The command passes when the final D is at or below the start and fails
       when it is worse.
     - Step 8: the sizing_sign ``[[fault]]`` entry in every CI run.
   * - R4
     - An nfet group that grows from 0.65 um to 0.70 um is drawn as two 0.35 um
       fingers. No model bin covers that width and Magic extracts it as
       special_nfet_01v8, so simulation and LVS both fail.
     - high
     - An nfet uses one finger from 0.42 um to 0.65 um and two from 0.84 um up.
       The step from 0.65 um to 0.84 um is taken whole, and the generator
       refuses any other width with the device and its width.
     - Step 1: ``tests/unit/cdl_test.cpp``, the CDL reader's finger-range cases
       at 0.36, 0.65, 0.66 and 0.84 um.
   * - R5
     - Sizing changes the tt Liberty, while fixed specify delays in the Verilog
       stay as they were and still lie inside the table range that signoff
       checks.
     - high
     - The specify block of ``build/verilog`` is written from
       ``build/lib/tavel_tt.lib`` at one stated grid point, and the committed
       ``verilog/`` is held by ``[[rebuilt]]``.
     - tests/unit/specify_test.cpp, "every specify delay is its table entry"
       and "the delay check fails on a changed entry and a garbled library",
       and ``[[rebuilt]]`` on ``verilog/``.
   * - R6
     - The netlist draws the first Monte Carlo sample while it is parsed, before
       ``setseed`` runs, so sample 1 differed between identical runs.
     - high
     - The session runs ``setseed``, then ``reset``, then the sample loop.
     - Step 7: a test that two runs give equal figures and that the first 64
       samples of mc1000 equal the 64 of CI.
   * - R7
     - ``MC_MM_SWITCH=1`` placed before the tt section is reset to 0 by it, and
       the samples come out identical with no error. The kit's ``mc`` section
       also leaves out corners/tt.spice, which leaves the special_nfet_01v8 of
       dlxtp_1 undefined.
     - high
     - The full tt section is loaded first, with the switches and parameter
       files after it. A session with Monte Carlo on fails with fewer than 2
       distinct values.
     - Step 7: a case with the switch before the library that must fail, and a
       case for each mode on one of our cells and on dlxtp_1 that must show
       sigma above 0.
   * - R8
     - With J = D/D0 (E/E0)^0.5 (A/A0)^0.5 from an all-floor start, every move
       widens. A flipped loop can then accept a point with E = 1.3 E0 and
       D = 0.9 D0, which ends faster than the start.
     - high
     - The loop minimises D within energy and area budgets, with energy and
       area as tie-breakers, and the fault's run starts from an interior point
       in ``tests/cases/size``.
     - Step 8: the sizing_sign ``[[fault]]`` entry, and a listed miss if a
       patched run still ends no worse.
   * - R9
     - ``max_number_of_conflicts`` bounds each internal CP-SAT solve and not the
       run, so no case just past the limit can be defined.
     - high
     - One worker and a deterministic-time limit, which counts work and gives
       the same result on any machine. Any status but OPTIMAL fails the run.
     - Step 1: ``tests/unit/place_test.cpp``, a placement case just past the
       deterministic-time limit that must fail.
   * - R10
     - A minimisation stopped by the rlimit returned unknown together with a
       model of cost 36 against an optimum of 32, and the reason text varied.
     - high
     - Unknown fails the run, its model is never read, and no code depends on
       the reason text.
     - Step 1: ``tests/unit/router_test.cpp``, a routing case just past the
       rlimit that must fail.
   * - R11
     - One 7x7 sweep of one fa_1 arc took 54.4 s at a 1 ps step and 10.8 s at
       5 ps. Release 3 would need about 158 minutes on 2 cores at 1 ps, past the
       CI limit before anything else runs.
     - high
     - One session per cell and corner with ``alterparam``, ``reset`` and
       ``destroy all``, both edges in each transient, a 5 ps maximum step, side
       states screened at three points and a transient limit by count.
     - The stage's wall time and transient count, printed by ``tavel char``
       in every CI run. ``tavel stepcheck tavel_cma_1`` (A to COUT at tt,
       slew 0.1225 ns, load 8.85 fF, see the closing runs of step 3) gave
       cell_rise 311.65 ps, cell_fall 549.88 ps, rise_transition 211.48 ps and
       fall_transition 143.49 ps at a 5 ps maximum step, and 311.63, 549.93,
       211.45 and 143.43 ps at 1 ps, 0.06 ps apart at most. The sources and
       loads are changed with ``alter`` rather than ``alterparam`` and
       ``reset``, which parsed the models again at every point. In a probe
       deck of ten tavel_cma_1 transients at tt (not kept), alterparam with
       reset took 8.67 s and alter 5.72 s.
   * - R12
     - The sizing fault ran 40 evaluations of 35 s to 100 s each on a clean and
       a patched copy, which is 47 to 133 minutes of CI.
     - high
     - The fault's run has its own budget of 6 evaluations, evaluations are
       cached by width vector, and energy is taken from the Monte Carlo session.
     - Step 8: the stage's printed wall time against 6 minutes.
   * - R13
     - Every ``tran`` stays in memory at about 14.5 MB per sample at 1 ps. One
       1000-sample session needs about 14.6 GB, and two exceed 24 GiB.
     - high
     - ``destroy all`` after each sample, figures streamed to a file, and a job
       count capped by measured peak memory.
     - Step 7: a benchmark that prints peak memory at 8 and at 64 samples.
   * - R14
     - Steps 1, 3 and 6 each held far more than one issue's work: the whole
       generator with the 28-device CMA, the whole characteriser, and four
       cells at 40 evaluations each.
     - high
     - The order of work has 14 steps. tavel_ama1_1 is alone in step 1 and
       tavel_cma_1 follows in step 2, the characteriser is split by cell kind,
       and sizing takes one cell per issue.
     - Step 1: the order of work filed as issues, one step each. No test.
   * - R15
     - Six adders and fa_1 at four supplies and 1000 samples come to about
       28,000 samples, which is 2 to 8 core-hours.
     - high
     - The study is a step of its own, run outside CI in chunks with a fixed
       seed per chunk, and its report names the run.
     - Step 13: ``reports/study/adders.md`` and its run line.
   * - R16
     - 1.6, 1.4 and 1.2 V are 89%, 78% and 67% of 1.8 V, not the 94%, 87.5% and
       81% of the thesis.
     - medium
     - Supplies of 1.80, 1.69, 1.58 and 1.46 V, with 1.20 V added as a
       near-threshold point.
     - Step 13: the header of the study's table.
   * - R17
     - signoff's spec sampling uses mismatch only, while the sizing and
       datasheet figures use mismatch and process. The two could disagree on
       which cell misses its peer.
     - medium
     - A figure and its bound always come from the same engine, sample count
       and mode.
     - Step 7: the misses list, which names both for each row.
   * - R18
     - The capacitance of tavel_sbpass_1's Z must be measured with the driver
       off, and signoff does not compare an output's value.
     - medium
     - Z is measured with EN = 0, and an own test holds the Liberty value to
       the measurement.
     - Step 11: that test.
   * - R19
     - In a 1.2 V run of fa_1 the SUM measure failed in some samples and the
       loop kept the previous value. ngspice still exits 0 after a failed
       ``meas``.
     - medium
     - The reader requires every expected measure and fails on a missing or
       non-finite value.
     - tests/unit/ngspice_test.cpp, "ngspice fails a measure that never
       triggers" and "ngspice fails a measure printed as nan, inf or twice".
   * - R20
     - A 64-sample fa_1 session took 39 s of user time in 24 s of wall time,
       because ngspice used a second thread.
     - medium
     - ``set num_threads=1`` and ``OMP_NUM_THREADS=1`` in every run, so the job
       count matches the cores.
     - The runner sets OMP_NUM_THREADS=1 and every deck sets
       ``num_threads=1``. ``tavel char`` prints its wall time and ngspice's
       user time in every CI run.
   * - R21
     - A test inverter with scnmos and scpmoshvt devices and no drawn implants
       failed drc on nsdm.1 and psdm.1 and abutment on hvtp.2, nsdm.1 and
       psdm.1. The implants that Magic grows from the devices stop short of the
       cell edge.
     - high
     - The emitter writes nsdm, psdm, hvtp and npc as mask hints at the
       template's heights.
     - Step 1: signoff drc and abutment on tavel_ama1_1 in every CI run.
   * - R22
     - tavel_ama3_1 drives its SUM inverter from the COUT pin. Characterised
       with 5 fF on COUT and routed with 50 fF there, SUM is about 160 ps late.
       The SUM table has no COUT-load axis, so neither OpenSTA nor a
       re-simulation of the table points sees it.
     - high
     - SUM gets its own inverter on carry bar, followed by the SUM output
       inverter, so COUT drives nothing inside the cell (12 devices).
     - Step 10, when tavel_ama3_1 is drawn. Until then the row
       ``brief:case:ama3_sum_isolated``.
   * - R23
     - If the process switch or its parameter files have no effect while
       mismatch works, the samples still differ and every mode still shows
       sigma above 0. With 3 ps of mismatch sigma and 8 ps of process sigma,
       mean + 3 sigma would be reported 16 ps low.
     - high
     - A process-only session that must show sigma above 0, and a check that
       the combined variance equals the sum of the process-only and
       mismatch-only variances within sampling error.
     - Step 7, when the Monte Carlo session is built. Until then the row
       ``brief:case:mc_process_only``.
   * - R24
     - The bench drives ideal ramps, loads COUT with a fixed 5 fF and counts
       only VPWR charge. Widening the CIN devices of tavel_ama1_1 from
       0.42/0.42 um to 0.65/1.00 um adds about 2.4 fF, or about 8 ps per bit in
       a chain, which the bench never sees. The loop can then accept a move
       that slows the carry chain, and the comparison with kit peers has the
       same bias.
     - medium
     - Inputs are driven through a fixed kit inverter, COUT carries the cell's
       own CIN load, energy includes the charge delivered through the input
       pins, and kit peers use the same bench.
     - Steps 7 and 8, when the bench and the sizing loop are built. Until then
       the row ``brief:case:bench_input_load``.
   * - R25
     - The data pins of tavel_lutmx4_1 reach pass-gate diffusion directly. With
       A0 = 0 and A1 = 1, a rising S0 charges about 4 fF through the driving
       latch's output pfet, which adds up to 17 ps at tt. The S0 to X table has
       no term for that driver.
     - medium
     - An inverter on each data input and a single inverting output stage
       (about 26 devices). tavel_cymx2_1 isolates its data inputs in the same
       way.
     - Steps 6 and 11, when the two cells are drawn. Until then the row
       ``brief:case:lut_inputs_buffered``.
   * - R26
     - An NPC band across the full cell width whose y extent only partly
       overlaps a kit cell's band fails npc.1 where the two cells abut. Most kit
       cells draw theirs at y = 0.975 um to 1.345 um over their whole width.
     - high
     - The emitter keeps the kit's band at both cell ends and widens it only
       inside the cell.
     - abutment in every signoff run.
   * - R27
     - met1 rows were laid at a 280 nm pitch from y = 0.595 um, off the li1
       rows. Each via's li1 square then fell between two li1 rows and blocked
       both, and its 230 nm pad left 95 nm to the next met1 row where m1.2 needs
       140 nm. tavel_ama1_1 had no routing with met1 allowed, and z3 proved it
       unsat in about 2 s with four such rows.
     - high
     - met1 rows sit on the li1 rows of the hd grid (y = 0.17 + 0.34 j), so a
       via's li1 square is an li1 node and its pad (240 nm across the rows)
       leaves 150 nm to the next row.
     - The generation of tavel_ama1_1 in every CI run, which needs met1.
   * - R28
     - At a 0.43 um gate pitch the li1 of a diffusion contact between two gates
       runs 45 nm from the li1 of either gate's poly contact, where li.3 needs
       170 nm. tavel_ama1_1 had no routing at 0.43 um and 0.52 um pitch, with
       met1 allowed.
     - medium
     - The pitch between shared contacts is 0.68 um, which leaves exactly li.3
       between a contact column and a poly contact, and a diffusion break is
       1.46 um. Where both rows share a supply or a stack node (two diffusion
       terminals, no gate, no port), no li1 column rises from the contact, so
       that boundary keeps 0.43 um. The placer counts both pitches in its site
       objective.
     - The generation of tavel_ama1_1 in every CI run. The worked
       placement tests in tests/unit/place_test.cpp use these pitches, and
       "narrow boundaries share only quiet nets" holds the 0.43 um rule.
   * - R29
     - In the generator runs made while the router was written, the first
       routing z3 found for tavel_ama1_1 carried met1 cost 128, and a linear
       search for less met1 gained one unit per 60e6 rlimit, so the least met1
       could not be proven within 2e9. The plan asks for the least met1 and
       then the least wire.
     - medium
     - The router lowers each cost by a fixed sweep of neighbourhoods (one
       net at a time, then windows across the cell) under a check budget
       counted in rlimit, and then asks z3 for a cheaper routing of the whole
       cell. An unsat answer proves the cost least. Otherwise the result says
       that it is unproven and the cell keeps a ``route:`` row in
       ``signoff/pending``.
     - Superseded by R31 to R36. The sweeps and the check budget went with
       the first router, and the selection now proves both costs least over
       the union of each net's candidates.
   * - R30
     - CP-SAT found no placement of the 28 units of tavel_cma_1 within 60
       deterministic-time units, and within 900 it found one but could not
       prove it optimal. Any status but OPTIMAL fails generation.
     - high
     - A cell may list placement groups. Each group is placed and proven on
       its own, and the groups are joined in the order and facing with the
       least objective. tavel_cma_1 places its carry stage and its sum stage
       apart (12 and 16 units) in 0.89 deterministic-time units. Gate columns
       shared between groups are given up, so the joined placement can miss
       the optimum of the whole cell.
     - tests/unit/place_test.cpp, "grouped placement joins its groups in the
       best order and facing". tavel_cma_1 is generated in step 2.
   * - R31
     - A candidate router cannot prove that no routing exists, so an
       exhausted round count looks like unsat. A fall-back to one more site or
       to met1 on that answer would make a cell's width depend on the count,
       and a pfet step from 0.98 um to 0.99 um that moves the NPC band could
       then change the width of a sizing evaluation.
     - high
     - Each cell's toml states its one attempt (``extra_sites``,
       ``allow_met1``), every count is required, and reaching the round count
       fails the run like the rlimit, naming the cell, the attempt and the
       count. There is no fall-back. The pending row
       ``brief:test:route_widening`` is removed, because no widening is left
       to test.
     - tests/unit/generate_test.cpp, "the carry stage in li1 alone fails at its
       round count", and tests/unit/router_test.cpp, "a run just past the round
       count fails". The config cases in tests/cases/config refuse a missing
       or out-of-range count.
   * - R32
     - Two columns gated by A at a 0.43 um boundary. The cheapest tree joins
       an on-gate contact in each column, whose poly pads are 160 nm apart
       where poly.2 needs 210 nm, and a net with no legal candidate never got
       a new one.
     - high
     - The maze search never adds an object that breaks a rule against the
       tree or against the path that leads to it, a tree that fails the rule
       check makes its objects dearer, and the negotiation reroutes every net
       whose route clashes until all routes fit.
     - tests/unit/generate_test.cpp, "two same-gate columns at the narrow pitch
       route", on tests/cases/route/route_fingers.
   * - R33
     - The first LEF of tavel_ama1_1, written with ``lef write -hide``, had one
       met1 obstruction from (0.755, 0.520) to (6.145, 2.200) um over pins A,
       B and CIN, so the block router could not drop its li1 to met1 via on
       them.
     - high
     - The LEF is written without ``-hide``. Each pin point carries the met1
       pad of the kit's L1M1_PR via (0.29 by 0.23 um), and in-cell met1 keeps
       m1.2 (0.14 um) from the pad of every chosen pin point.
     - tests/unit/router_test.cpp, the cases where met1 must keep off a pin
       point on its only row. A one-time reading of lef/tavel_ama1_1.lef made
       in this work found, for every signal pin, grid points on the pin whose
       pad lies 0.155 um or more from every met1 obstruction. Step 4: the
       routed check of tavel_le4.
   * - R34
     - After the ama1_cin_a patch CIN keeps its port but no gate, and the
       builder offered wires and pin points only near a net's terminals, so
       CIN had nothing to route and no layout was written.
     - high
     - A net with a pin and no terminal in the cell is offered wires and pin
       points across the whole cell, and its domain is not pruned by
       reachability.
     - tests/unit/router_test.cpp, "a pinned net with no terminal routes".
       Step 9: the fault's report.json.
   * - R35
     - The quality bounds had no figure for tavel_cma_1 and gated nothing.
     - medium
     - tavel_ama1_1 may have at most 15 sites and met1 cost 91, tavel_cma_1 at
       most 20 sites and met1 cost 123. A cell past either bound keeps a row in
       ``signoff/pending``.
     - reports/generator.md, written by ``make bench``, and the pending list.
   * - R36
     - With z3 choosing one whole route per net, tavel_ama1_1 never routed once
       the pin pads were rules. Over 200 negotiation rounds 4 to 10 nets kept
       clashing, and a pool of about 3,000 routes held no legal combination.
       A pad blocks met1 over several tracks while its pin point costs nothing
       to move, and a whole route cannot swap a pin stub without the rest.
     - high
     - The negotiation runs without the pads and ends when no route clashes.
       The selection then solves the first router's exact model (a Boolean
       per object and net with the connectivity propagator) over each net's
       union of candidate objects with every rule, the pads included. In the
       run of ``make bench`` at commit 51a29e0 the union of
       tavel_ama1_1 held 430 of its 1243 objects, and z3 proved met1 60 and
       wire 180 least over it in 10 calls. The lowering to the least was
       later replaced by cost targets (R44). When the
       selection is unsat, the pads press on the negotiation as a soft cost
       that doubles each time, and every net is rerouted once more.
     - The generation of both adders in every CI run, and reports/generator.md.
   * - R37
     - The maze search counted every fixed object of the net as present from
       the start. On a straight li1 run whose last segment ends 45 nm from the
       far contact, the step was refused as an unbridged notch although the
       next step bridges it, and the net found no tree.
     - high
     - A notch against a fixed object that no path has reached yet is left to
       the rule check of the whole tree. An exclusive pair against any fixed
       object of the net is still refused at once.
     - tests/unit/router_test.cpp, "a straight li run reaches its far
       terminal" and "two nets route in li alone".
   * - R38
     - A pin point costs nothing to route, so in the negotiation a net never
       moved its pin off the only met1 row that another net needed, and that
       net alternated between two li1 crossings.
     - medium
     - The pads are left out of the negotiation, and the selection chooses
       every pin point together with the routes. In the negotiation a pin
       point is priced like a via pair.
     - tests/unit/router_test.cpp, the pin point cases on the three-row and
       five-row grids.
   * - R39
     - After an unsat selection the pads press harder and every net is
       rerouted. If no pin point can ever clear the met1 (six nets each
       crossing one column on the six met1 rows, with a pinned net's only li1
       in that column), the loop has no stated end, and a doubling pad weight
       passes the largest 64-bit integer after 63 selections.
     - high
     - One round count covers the whole attempt, and every unsat selection
       uses at least two rounds, so the count ends the loop and names the cell
       and the count. The pad weight and the present factor stop at 1e9, and
       an object's negotiated cost at 2^40. A net that finds no candidate
       clashes until the count runs out.
     - tests/unit/router_test.cpp, "a run just past the round count fails", whose
       three-row pin grid needs two unsat selections and 17 rounds and fails
       at 16, and "a pin pad that no route can clear ends at the round count",
       where the only pin point sits on the only met1 crossing.
   * - R40
     - Two inputs jog to one column, and both chosen pin points sit on
       adjacent rows. Their L1M1_PR pads are 0.11 um apart against m1.2, so
       the block router cannot drop both vias. A pin point on row y = 0.17 um
       or 2.55 um puts its pad over a rail.
     - high
     - Already in the builder when the case was raised: a pin pad keeps m1.2
       from every other pin pad, which also keeps the mcons apart, and pin
       points lie only on rows y = 0.51 um to 2.21 um.
     - tests/unit/router_test.cpp, "two pins in one column keep their pads
       apart".
   * - R41
     - The plan's words make a shared object cost half its base in the first
       round, cheaper than a free one, which would pull routes together.
     - medium
     - The router's price of an object is its base plus history, times one
       plus the present factor per other route that uses or touches it, as in
       PathFinder, so a shared object always costs more than a free one of the
       same base. The plan's Routing section is to be worded so.
     - Read in src/route/router.cpp. No test yet holds the first round to the
       free detour (``brief:test:route_present_cost``).
   * - R42
     - The routing bounds do not fit the CI stage budgets. The generate stage
       allows 48 core-seconds a cell, but the tavel_cma_1 bound is 60 s, and
       rlimit does not count the propagator's callbacks, so no limit bounds
       the seconds. Lowering a cost one step per call needs as many calls as
       the cost falls.
     - medium
     - Not fixed. Each call of the lowering has the rlimit, and the number of
       calls is bounded by the cost it starts from. Bisection was tried on
       tavel_cma_1 and was slower, because its unsat answers well below the
       least cost are hard to prove. The benchmark prints the seconds of each
       part, and CI prints each stage's wall time. A counted limit on the
       propagator's work is not built.
     - reports/generator.md and the CI stage times. The cma bound is open in
       ``signoff/pending`` while its figures miss it.
   * - R43
     - Two routings of equal met1 and wire are both least, so the model that
       z3 returns picks the layout, and another z3 release can pick the other
       one and count rlimit differently. CI installs libz3-dev from Debian,
       so the committed LEF would fail ``[[rebuilt]]`` with no change to the
       cell.
     - medium
     - The router states the z3 release its layouts are made with (4.13.3)
       and refuses any other linked release with an error naming both.
     - tests/unit/router_test.cpp, "a z3 release other than the stated one is
       refused", and the byte-identical rebuild test.
   * - R44
     - A count of lowering steps stops met1 of tavel_cma_1 at 119 and marks it
       unproven, and CI passes. That is an undecided search counted as a pass,
       while placement fails on any status but OPTIMAL.
     - high
     - No step counts. Each cell's toml states a met1 and a wire target, and
       z3 is asked once for a routing within each target where the first
       routing is above it. Every call is decided: sat is taken, and unsat
       fails the run with the cost, the target and the first routing's cost.
       Neither cost is claimed least.
     - tests/unit/router_test.cpp, "a cost target at the least is met and one
       below it fails", with the costs in both orders and a start within both
       targets that makes no call.
   * - R45
     - Where a step count is hit depends on the cost the negotiated routing
       starts from, so a width change in the sizing loop moves the slow calls
       and the met1 cost left behind.
     - high
     - Superseded by R44. The hardness of one call at a target does not
       depend on the start. R49 covers the sizing loop.
     - As R44.
   * - R46
     - The patched cell of ama1_cin_a keeps the clean toml, but its union of
       candidates differs, so a selection call can end unknown or unsat and
       no layout is written. report.json would then fail lvs and logic on a
       missing extraction.
     - medium
     - Not fixed yet. The fault is built in step 9, and its check must
       require that the patched cell was generated and extracted before it
       reads lvs and logic.
     - Step 9, with ``brief:fault:ama1_cin_a`` in ``signoff/pending``.
   * - R47
     - No count bounds the seconds of a z3 call, because the rlimit does not
       count the propagator's callbacks. One slow call per adder can push the
       generate stage past its budget, and CI's own time-out would name no
       cell.
     - medium
     - Not fixed, as R42. A count of the propagator's callbacks that stops z3
       as unknown is not built. The targets make each adder's selection a
       few calls (tavel_cma_1: 2 calls, 39 s in the run of ``make bench`` at
       a169087 in reports/generator.md), and CI prints each stage's wall time.
     - reports/generator.md and the CI stage times.
   * - R48
     - The negotiation prices are floating point. A compiler that fuses
       multiply-adds on another host can break a tie the other way and change
       the routing, so the committed LEF fails ``[[rebuilt]]``.
     - medium
     - The build passes ``-ffp-contract=off``. The z3 release stays pinned by
       R43.
     - The byte-identical second generation of every cell in CI
       (``make again``).
   * - R49
     - tavel_ama1_1's targets are its least costs at the committed widths. A
       sizing step that turns an nfet into two fingers adds objects, and if
       the least met1 becomes 61 the target call is unsat and the whole
       sizing run fails, also in the sizing_sign fault's clean run.
     - high
     - Not built until step 8. Sizing evaluations must take the first legal
       routing after pruning, with no target calls, and report its costs.
       The targets apply to the committed widths only, and the sizing fault
       must end on its D comparison.
     - Step 8, with ``brief:sizing`` in ``signoff/pending``.
   * - R50
     - A target near the least makes the one call slow. In runs of a scratch
       build made before the via landing rule of R55 (not kept), met1 within
       123, 119 and 115 took 28 s, 85 s and 113 s on tavel_cma_1, against the
       60 s bound.
     - medium
     - tavel_cma_1's targets are set at met1 123, the plan's bound, and wire
       290. In the run of ``make bench`` at a169087 it needed the first choice
       and one call for met1, 39.3 s in all, and tavel_ama1_1 (60 and 180)
       needed three calls. A tighter target needs a new benchmark run.
     - reports/generator.md.
   * - R51
     - A met1 target above a cell's quality bound (92 for tavel_ama1_1, 124
       for tavel_cma_1) lets a routing above the bound through with no call.
     - low
     - Not enforced in code, because the bounds are the plan's figures for
       two cells and not a generator setting. reports/generator.md gives each
       cost beside its target, and a cell past its bound keeps a ``route:``
       row in ``signoff/pending``.
     - reports/generator.md, read at each change of a target.
   * - R52
     - The met1 call can raise wire above its target, and a wire check that
       read the first routing would let it through.
     - low
     - Both costs are counted again from each model, and the wire target is
       checked on the routing that the met1 call returned.
     - tests/unit/router_test.cpp, "a cost target at the least is met and one
       below it fails": the met1 call from met1 1 and wire 1 returns wire 5,
       and the wire target of 4 then fails.
   * - R53
     - The cost targets need the tests of a limit: a missing or garbled
       target, and the edges of its range.
     - medium
     - The config reader requires both keys, each 0 to 100000.
     - tests/cases/config: missing_met1_target, missing_wire_target,
       negative_met1_target, many_met1_target, negative_wire_target,
       many_wire_target, edge_values and low_edge_values.
   * - R54
     - The CI stage budgets add up to 58 of 60 minutes with no stage for the
       install, and every cell is now generated twice.
     - medium
     - The second generation is a stage of its own and runs the cells in
       parallel. The budgets are measured again as stages are built, and
       CI prints each stage's seconds. No budget is changed yet.
     - The CI stage times in the closing note of each step.
   * - R55
     - A routing within its targets may carry objects that its net does not
       need. The first tavel_cma_1 layout made with targets bridged a 75 nm
       gap between two met1 segments with the met1 pad of an mcon at (6.565,
       0.51) um, whose li1 then stood alone at 0.0289 um2, and signoff's drc
       and abutment failed on li.6. Least wire had ruled such choices out
       before.
     - high
     - A plain via must touch li1 and met1 of its own net, in the rule check
       of a route and as a z3 clause, so neither pad stands alone below li.6
       or m1.6. After the selection every object whose net passes the rule
       check without it, and without whatever it alone joined to the net, is
       dropped in object order until none goes.
     - tests/unit/router_test.cpp, "objects that no net needs are dropped and
       needed ones kept" (an li1 stub, a via with a met1 stub, a met1 loop
       over two vias, and a via on li1 alone refused), and signoff's drc of
       both adders in CI.
   * - R56
     - The first Liberty declared its templates with two-point indices while
       every table carried seven of its own. OpenSTA and signoff accepted it,
       but Yosys's ABC stopped in the slice's synthesis with an assertion in
       ``Scl_LibertyScanTable``.
     - high
     - The writer declares one template for each table size it writes
       (``delay_template_7x7``), with as many index points as the tables.
     - tests/unit/liberty_writer_test.cpp, "a written library reads back with
       its figures", and the synthesis of tavel_le4 in every CI run.
   * - R57
     - An output edge whose window is too short leaves the output short of its
       rail, and a delay or an energy would be read from a run that never
       settled. The first windows were too short for SUM of tavel_cma_1 at ss,
       which ended at 1.40 V of 1.60 V.
     - high
     - Each edge gets the ramp plus 0.3 ns plus three times the kit peer's
       largest delay plus transition at that grid point, and a run fails
       when the output ends more than 10 % from its rail. In a development
       run of ``tavel char`` with a ratio print that was not kept, tavel_cma_1
       screened at up to 1.95 times fa_1's delay plus transition.
     - Every characterisation run; the check is in ``Session::outcome`` of
       src/char/characterise.cpp.
   * - R58
     - The characterisation of the two adders took 2065 s on 2 cores in CI
       at commit 8045ef6,
       against 15 minutes for ten cells in the plan's budget, because each
       simulated nanosecond costs 200 steps at the 5 ps maximum step and
       tavel_cma_1 at ss needs 939 transients. With the sessions taken in list
       order, that one session ran last.
     - medium
     - The longest sessions (most transients, then lowest supply) start
       first, which brought the stage to 1464 s in CI at commit 8930f22. The
       budget itself is not met, and the row ``ci:characterise:budget`` stays
       in ``signoff/pending``.
     - The CI stage times.
   * - R59
     - With the flow's port buffering, the inputs of tavel_le4 were buffered by
       sky130_fd_sc_hd__clkdlybuf4s50_1, 0.48 ns on CIN alone, which would
       hide the carry chain's delay.
     - medium
     - ``DONT_BUFFER_PORTS = 1`` in slice/config.mk.
     - reports/slice.md, the cell count of the routed block.
   * - R60
     - The resizer upsized the kit's mux2_1 stand-ins to mux2_4 and one
       mux4_1 to mux4_2 to meet the slice's 5 ns virtual clock, so the carry
       delays of reports/slice.md run through mux2_4 selects. Holding the
       sizes with ``set_dont_touch`` made OpenROAD skip those instances in
       global_connect (ODB-0383), and DONT_USE_CELLS does not reach the
       floorplan stage's timing repair.
     - low
     - Not fixed. The stand-ins go when the project's own cells replace them,
       and the report names the sizes that the delays run through.
     - reports/slice.md.
   * - R61
     - Pruning side states cannot by itself cut the characterisation of the
       two adders by five. At 01e219c every arc keeps at least one state, so a
       perfect screen saves about 1.6 times, and the latch's setup, hold and
       pulse-width searches add to every later cell. The eight states of each
       data input of tavel_lutmx4_1 differ only behind off transmission gates,
       so a screen with no tie margin keeps a different one at each point.
     - high
     - Each transient was made cheaper as well as fewer: a maximum step that
       follows the kit peer's output transition, truncation error tolerances
       tight enough that ngspice's own step control sets the accuracy
       (R75, R76), windows scaled by the arc's own speed, a tie margin of
       0.25 ps in the screen, and jobs of at most 80 transients started
       longest first. One transient for every output that it switches is not
       used, because loading the unmeasured output moves figures of
       tavel_cma_1 past the bound. The stage's target of 360 core-seconds is
       not met, and ``ci:characterise:budget`` stays open with its figure.
     - reports/characterisation.md (``make charref``) and the core-seconds
       that ``tavel char`` prints in the CI stage.
   * - R65
     - ngspice's default gmin of 1e-12 S across every source and drain
       junction draws 1.8 pA, or 3.24 pW, per junction at 1.8 V. The Liberty
       of 01e219c gave tavel_ama1_1 a leakage of 31.3 pW at tt, most of it
       gmin current, and the default abstol of 1 pA is a quarter of that
       cell's mean leakage current.
     - medium
     - signoff/tavel.toml sets ``[spice] options = "gmin=1e-15 abstol=1e-15"``,
       which signoff uses in every simulation, and ``tavel char`` reads the
       same words into every deck and refuses a file without gmin or abstol.
       At 1e-15 the gmin share of tavel_ama1_1's least-leaking state is
       0.3 % against an operating point at 1e-19 (probe of this step).
     - ``make leakcheck`` in CI: each cell's least leakage at tt against an
       operating point at gmin 1e-18 in a deck written apart, within 10 %
       (tavel_ama1_1 0.77 %, tavel_cma_1 0.55 % in the run of this step);
       unit test of the ``[spice]`` reader; tests/sim/leakage_check_test.sh.
   * - R67
     - Loading the kit's whole tt section of sky130.lib.spice took 9.5 s of
       user time per process, so 48 jobs would spend 480 core-seconds on
       model loads alone.
     - high
     - No change was needed. The characteriser's decks include only the
       continuous parameter and model files, the corner's own file, its
       specialized cells and the R and C files, and such a deck loaded and
       solved one operating point in 0.53 s of user time (probe of this
       step). Only the leakage check loads the whole section, once a cell.
     - The core-seconds of reports/characterisation.md include every model
       load.
   * - R68
     - A copy of fa_1 with 0.42 um output inverters, slower than its peer,
       ended COUT 6.9 % short of the rail at tt (1.5 ns, 0.157 pF) inside a
       window taken from the peer, which passed the 10 % settling check, and
       its cell_fall came out 2.6 % low because the falling edge started
       short. tavel_cma_1 showed the same: with windows of 0.1 ns plus twice
       the peer's delay plus transition, CIN to COUT cell_fall at (0.01 ns,
       0.157 pF) was 1.203 ns against 1.296 ns in the reference.
     - high
     - Every arc is screened at five points with long windows (0.3 ns plus
       three times the peer's delay plus transition), and the swept windows
       are scaled by the arc's own delay plus transition over the peer's at
       those points. An output must end each edge within 2 % of the supply
       from its rail, not 10 %, or the run fails.
     - reports/characterisation.md (cell_fall of the CI method); unit test
       ``an output must end each edge within 2 % of its rail``.
   * - R69
     - An nfet_01v8 of 0.36 um, which the specification allows, has no model
       bin at L = 0.15 um, so ngspice stops with "could not find a valid
       modelname".
     - high
     - Already in place before this review: the template's least nfet finger
       is 0.42 um and the CDL reader refuses a narrower one.
     - The CDL reader's test (nfet at 0.36 um refused).
   * - R70
     - A copy of fa_1 with 3.0 um and 1.95 um output inverters, faster than
       its peer, got a 71.7 ps step from the peer's 717 ps fall transition
       and a fall_transition 2.6 % high at (0.01 ns, 0.157 pF).
     - medium
     - The swept step is also scaled by the arc's own least transition over
       the peer's at the screen points where that is below 1, and a screened
       point is taken again in the sweep when the sweep's step would be
       finer or its window longer.
     - One scratch probe, not kept: the kit's fa_1 as ``signoff extract``
       writes it, with its output inverters widened to 1.95 um and 3.0 um,
       was characterised at tt by the 1 ps reference and by the CI method of
       926c1c7 through a copy of tavel_cma_1's views. The sweep ran 854 of
       the 882 points again at the arcs' finer steps, and the largest use of
       the bounds was 0.06 (cell_rise), 0.31 (cell_fall), 0.48
       (rise_transition), 0.37 (fall_transition), 0.76 (energy) and 0.04
       (capacitance). Both adders are slower than fa_1, so no run in the
       repository covers it, and ``char:test:faster_than_peer`` stays open.
   * - R71
     - The internal energy of the rising edge is about 10 fJ beside a CV2 of
       507 fJ at 0.157 pF, so an output that stops 3.2 mV short of the rail
       moved fa_1's figure by 6 %. Only VPWR was integrated, while VPB
       carried 0.5 to 1.0 fJ an edge.
     - medium
     - Energy is integrated from VPWR and VPB, and the rising edge subtracts
       the charge that the load took, measured through a zero-volt source,
       instead of CV2, so a slow tail drops out of both. Each table entry is
       the largest over the swept states.
     - reports/characterisation.md (energy of every run).
   * - R72
     - The latch's GATE to Q arc has one Q edge for a GATE rise and fall,
       and its setup, hold and pulse-width tables (3 by 3, no load index)
       give the step and window rules no peer figure. A bisection cannot be
       counted before it runs unless its steps are fixed.
     - medium
     - Step 5: each search has a stated bracket and a fixed count of steps,
       counted in the transient limits before any run, and takes its step
       and window from the cell's own D to Q arc.
     - The tests of step 5 (a search just past its step count fails); the
       row ``brief:liberty`` until then.
   * - R73
     - Side states were ranked on delay alone, so a state that ties in delay
       but has a larger transition could be dropped. A change of gmin alone
       moved a delay at ss (5 ns, 0.5 fF) by 1.45 ps, which is above the
       tie margin of 0.25 ps.
     - low
     - The screen ranks each state on its two delays and two transitions.
       The margin stays at 0.25 ps because it bounds how far a table entry
       at a screen point may fall below the slowest state. Noise above it
       only keeps more states, which costs transients and never accuracy
       (56 of 58 states were kept in the run of this step).
     - Unit test ``side states are kept by the tie margin`` (a state that
       ties in delay and has the larger transition, in both orders).
   * - R74
     - gmin and abstol of 1e-15 in every transient could slow it or stop it
       converging.
     - low
     - No change. abstol 1e-15 raised Newton iterations by 4.5 %, and a node
       between two off transmission gates converged at gmin 1e-15 (the
       reviewer's probes).
     - ``make leakcheck`` in CI; the isolated-node state of tavel_lutmx4_1
       joins it in step 6.
   * - R75
     - With the maximum step a tenth of the peer's transition and ngspice's
       default tolerances, the rising internal energy of tavel_cma_1's A to
       COUT at (0.01 ns, 0.157 pF) moved from 10.37 fJ at 1 ps to 11.06 fJ
       at 100 ps, 0.13 % of the supply charge but 6.7 % of the internal
       energy. In ``make charref`` the energy of that method used its 2 %
       bound 4.2 times over.
     - high
     - The CI method adds ``chgtol=1e-17 trtol=1 reltol=1e-4``. In the same
       spot probe, ``chgtol=1e-17 trtol=1`` gave 10.369 fJ at a 100 ps
       maximum step.
     - reports/characterisation.md (energy of the CI method).
   * - R76
     - With ngspice's step control setting the accuracy, transitions at the
       largest input slew were the figures to fail. In runs of tavel_cma_1 at
       tt against the reference, the largest rise or fall transition
       difference used its bound 15.9 times with chgtol=1e-18 alone, 2.6
       times with chgtol=1e-17 and trtol=1, 1.96 times with chgtol=1e-17 and
       reltol=1e-4, and 0.42 times with all three, at 251 core-seconds; a
       maximum step of half the transition gave 0.51 times at 311
       core-seconds.
     - medium
     - The CI method takes all three tolerances and a maximum step equal to
       the peer's least output transition (5 ps to 100 ps).
     - reports/characterisation.md.
   * - R66
     - The generator laid out cells only at their least widths. With the
       output inverters of tavel_ama1_1 or tavel_cma_1 at the kit's _1 widths
       (nfet 0.65 um, pfet 1.00 um) no attempt routed at 01e219c. In that
       column the channel is 0.60 um, and a poly licon fits only with its
       centre at y = 1.160 to 1.165 um (licon.14 and licon.9), where the
       builder had no contact row.
     - high
     - Every poly contact position gets one more row, halfway through the
       gap that licon.14 and licon.9 leave between the diffusion within
       reach. R78 to R83 are the other parts of the change. Both adders now
       carry the kit's output widths.
     - ``route_wide_and`` in the generator's tests (it fails at the builder
       of 68f53c3 and routes now), every signoff check of both adders, and
       reports/widths.md.
   * - R78
     - Two units of unequal width sharing a supply at the 0.43 um pitch leave
       the taller diffusion only 0.205 um past its gate (0.28 um between the
       gates less poly.4 to the narrower one), against poly.7's 0.25 um, so
       either poly.7 or poly.4 breaks.
       Widening tavel_cma_1's inverters placed each of them at this pitch
       beside a 0.42 um carry or sum device.
     - high
     - The narrow pitch is taken only between units of equal width in both
       rows, in CP-SAT and in the evaluation that the brute-force placer
       uses. tavel_cma_1 grows from 20 to 21 sites.
     - "narrow boundaries share only quiet nets" (the wider unit on either
       side), and tests/cases/place/pairing_wide.cdl in "CP-SAT matches brute
       force on the placement cases".
   * - R79
     - Where a wide and a narrow device shared diffusion, the taller part ran
       to poly.4 of the narrower gate. The narrower gate's own contact then
       saw the wide diffusion and had only the one row at 1.160 um, the row
       its wide neighbour also needed (found by reading the builder). In
       scratch builds of tavel_cma_1 the nets B and cb clashed in all 600
       rounds, but there B's column stood 0.43 um from the COUT inverter,
       which this fix does not reach, and that pair was parted by R78.
     - high
     - The taller part ends poly.7 (0.25 um) past its own gate, and the rest
       of the shared diffusion keeps the narrower width.
     - DRC and LVS of both adders in signoff. No run measured this fix apart
       from R78.
   * - R80
     - tavel_ama1_1's two output inverters share their supplies at the
       narrow pitch with equal widths, so both gates need the one row at
       1.160 um, and their poly pads would be 0.16 um apart against poly.2's
       0.21 um. One gate must then be contacted beside itself, where the
       output's li1 strap runs, and in a scratch build of this change the
       15-site cell did not route in 200 rounds.
     - medium
     - The narrow pitch is no longer taken between such gates (R86), so the
       placement itself gives 16 sites, as wide as sky130_fd_sc_hd__fa_1,
       and the cell routes with no added site.
     - "narrow boundaries share only quiet nets". The width stays in
       ``signoff/pending`` (widths:tavel_ama1_1:sites).
   * - R81
     - The group join of tavel_cma_1 placed both output inverters side by
       side in the middle, so A, B and CIN had to cross two columns with no
       free li1 channel row.
     - medium
     - After sites, the join takes the order and facing with the fewest nets
       passing over a column that holds an nfet over 0.435 um or a pfet over
       0.75 um (the limits of R86), before density and span.
     - "the join puts wide output inverters at the cell ends" on
       tavel_cma_1's groups listed in both orders. A scratch build without
       the count placed both inverters in the middle and failed it.
   * - R82
     - A 1.00 um pfet took three licon rows, so its li1 reached down to
       1.455 um and the NPC band, which must stay licon.4 from a diffusion
       licon, fell to 1.445 um over the whole cell. That closed the li1
       channel rows at 1.53 and 1.87 um beside the contact and the poly
       contact rows at 1.415 and 1.660 um everywhere.
     - medium
     - A pfet contact takes at most the rows at 2.300 and 1.960 um. The
       widest pfets carry one licon fewer. Magic's extraction has no
       diffusion resistance, so no figure of the library shows what that
       costs.
     - Every signoff check of both adders.
   * - R83
     - The negotiation leaves the pin pads out, so in a scratch build of this
       change its routing of tavel_ama1_1 at the kit's widths broke a pad
       rule, and z3's first selection from nothing took 77 s (4.06e7 rlimit).
     - low
     - The negotiated routing is given to z3 as initial values. The same
       selection then took 37 s (2.22e7 rlimit).
     - "a start routing that breaks a rule only hints z3".
   * - R84
     - The psdm band starts at y = 1.355 um across the cell, and a poly
       licon above a centre of 1.160 um lies within 0.11 um of it or inside
       it, which the reviewer read as a breach of licon.9.
     - low
     - No change. The kit's own sky130_fd_sc_hd__fa_1 draws its psdm from
       1.355 um over the whole cell and its poly licons at y = 1.63 to
       1.80 um, inside that band (read from the kit's GDS with KLayout), and
       Magic's deck holds poly licons 0.235 um from pdiff (licon.9 with
       psdm.5a), which the builder keeps.
     - DRC of both adders in signoff.
   * - R85
     - The NPC band ran from 0.76 um to the lowest pfet licon less 0.09 um
       over the whole cell. At the kit's output widths it covered 0.125 um
       of each 0.65 um nfet gate and 0.30 um of each 1.00 um pfet gate,
       against npc.4 (0.09 um from any gate). Neither DRC deck that signoff
       runs checks npc.4, and the kit's cells keep it.
     - high
     - Over each gate that reaches into the band, the band is narrowed to
       0.09 um from the gate's diffusion, and notches less than npc.2
       (0.27 um) apart are merged. A poly contact is offered only where the
       band encloses it by 0.10 um.
     - "the NPC band keeps npc.4 from every gate and encloses every poly
       contact" at three width sets. A KLayout probe of the GDS of both
       adders built at 079c465 found no NPC within 0.09 um of a gate.
   * - R86
     - At the 0.43 um pitch two on-gate poly pads need rows at least
       0.466 um apart (poly.2). An equal-width pair wider than nfet 0.435 um
       or pfet 0.505 um has no such pair of rows, so it routes only through
       a beside-gate contact. tavel_ama1_1's output inverters at 15 sites are
       this case (R80), and the reviewer names the latch's keeper and WE_N
       inverters at 0.50 um as the next.
     - high
     - Gates of different nets take the 0.43 um pitch only when every unit
       of both columns is an nfet of at most 0.435 um or a pfet of at most
       0.75 um, so that rows 0.945 and 1.415 um serve both. CP-SAT and the
       brute-force placer hold this. Placing tavel_ama1_1 then took 20.8
       deterministic-time units against 8.3 (``make bench`` at 084a3ef and
       at 1dd817f).
     - "narrow boundaries share only quiet nets" (each unit just within and
       just past its limit), and "CP-SAT matches brute force" on every
       placement case.
   * - R87
     - A contact at 1.160 um blocks the li1 channel rows at 0.85 and
       1.19 um beside it, and a two-row pfet contact the row at 1.87 um, so
       only the row at 1.53 um passes a column at the kit's widths.
     - medium
     - No change. Both adders allow met1, which takes the nets that cannot
       pass in li1.
     - reports/widths.md (the corners with every group at its largest width
       that do not route are listed in ``signoff/pending``).
   * - R88
     - The join counts a column as wide when it holds a device wider than
       the cell's narrowest of its row, so a sizing step of 0.01 um can
       change the order, and at uniform widths the count is zero.
     - medium
     - The join counts columns against the fixed limits of R86 (nfet
       0.435 um, pfet 0.75 um), so the order changes only where a group
       crosses a limit and the contact rows change with it.
     - "the join puts wide output inverters at the cell ends".
   * - R89
     - The corners of ``make widths`` are the one-finger range only, so a
       two-finger group (tavel_cma_2's output stage) would get corners
       outside its range, and points inside the range where the 0.43 um
       pitch opens are never generated.
     - medium
     - None yet. Two-finger corners come with tavel_cma_2 in step 11.
       Interior points are left to the sizing loop, which fails on them.
     - Step 11, row ``brief:cell:tavel_cma_2``.
   * - R90
     - With the toml's cost targets in force, a corner whose first routing
       costs more met1 than the committed target would make a target call
       and could fail, though a legal routing exists.
     - medium
     - ``make widths`` keeps each corner's first legal routing, as a sizing
       evaluation does (R49).
     - "a corner keeps its first legal routing whatever the cost targets".
   * - R91
     - Several rule names in the builder differ from the rule manual's:
       the 0.09 um from NPC to a diffusion licon is licon.13 there (the
       KLayout deck names it licon.4), and the 0.43 um ban follows from
       poly.4 once poly.7 is met.
     - low
     - The builder keeps the names of the KLayout deck that signoff runs,
       and R78 names both poly.7 and poly.4.
     - None needed.
   * - R92
     - z3's initial values first appear in z3 4.13.3, and nothing printed
       shows what they save.
     - low
     - tavel refuses any z3 but 4.13.3 at run time (the version the
       layouts depend on). R83 gives the one scratch measurement.
     - The version check that every generation makes.
   * - R93
     - tavel_cfglat_1 cannot be 12 sites wide like dlxtp_1 in this template.
       Each row's diffusion has four nets of odd degree (D, WE_N, the forward
       inverter's output and Q), so each row needs at least two chains, and
       no order of columns that carry one gate net in both rows puts both
       rows' breaks at one boundary, so two diffusion breaks are the least
       (the reason as corrected by R107).
     - medium
     - None in step 5. CP-SAT proves 13 sites optimal for the committed
       netlist and for three keeper orders tried while the cell was drawn
       (13, 14 and 13 sites, scratch runs of ``tavel gen`` that are not
       kept). In the density step the two breaks take 1.24 um each
       (``break_column = false``, R113), and the cell is 12 sites wide.
     - The placement line of ``make cells`` (12 units in 6 columns, 12
       sites) and reports/generator.md.
   * - R94
     - The leakage of a latch that holds cannot come from a plain operating
       point, which settles in either state or between them, nor from the
       end of a transient. At 20 ns after the write the supply current was
       2.6e4 pW against 7.1 pW at an operating point (signoff's arcs check on
       the first characterisation of the latch, a run that is not kept),
       because subthreshold currents settle the inner nodes over
       milliseconds.
     - high
     - A short transient writes the level and reads every node at 3 ns. An
       operating point with those voltages as nodesets, in a deck of its
       own, gives the state's leakage.
     - signoff's arcs check on all three leakage states it picks, and
       ``make leakcheck`` on the least state (D&!WE&Q at tt, 0.49 %).
   * - R95
     - A bisection's storing end lay 0.2 ps from the edge that a deck written
       apart from the characteriser finds (setup at tt, both transitions
       0.01 ns: stores at 33.91 ps and misses at 33.75 ps in scratch runs of
       scripts/setup_check.sh, 33.76 ps from the bisection before the guard,
       in a run that is not kept). Such a value can fail a re-simulation by
       another tool.
     - medium
     - Every constraint is the storing end plus a guard of 2 ps, within the
       30 % that signoff allows short of it for every entry above 7 ps.
     - ``make setupcheck`` at tt and ss in CI, and signoff's arcs check.
   * - R96
     - With failure to store as the only criterion, setup and hold at one
       point cancel to within the tolerance and the guard (setup 35.8 ps and
       hold -30.8 ps at tt, both transitions 0.01 ns, ``make lib`` at
       ea11eca), so the tables give the
       latch's sampling window and no delay margin. The kit's Liberty states a
       violation_delay_degrade_pct of 10 (dlxtp_1: 194.9 ps and -183.5 ps).
     - medium
     - The README states the criterion. A delay-degradation criterion would
       need a second search per entry. The configuration latches are written
       while the slice is idle, so their setup never meets a data path.
     - README, Characterisation section.
   * - R97
     - A WE pulse shorter than its own full ramp never reaches the rail, so
       at 0.5 ns and 1.5 ns transitions the shortest full-swing pulse already
       writes and the table holds the ramp plus 2 ps, as the kit's 0.833 ns
       and 2.5 ns do.
     - low
     - The bisection starts from the full-swing pulse and takes it where it
       writes.
     - signoff's arcs check on the pulse width.
   * - R98
     - The leakage check of ``make leakcheck`` sets a held state's Q by a
       nodeset on the output, which cannot choose what the latch stores,
       because the output inverter does not feed the storage node. Only
       states with Q equal to D can be checked.
     - low
     - The check refuses an operating point whose output misses the state's
       level, so it fails rather than check the wrong state. The least state
       at tt is D&!WE&Q, which it checks.
     - tests/sim/leakage_check_test.sh, the case !D&!WE&Q that fails.
   * - R99
     - signoff re-simulates a constraint at its value plus 5 % of its size
       and must see the latch disturbed at its value less 30 % of its size.
       Where an entry is under about 10 ps in size, that 30 % is inside the
       bisection's tolerance and guard (3 ps), so the latch may still work
       there and the check cannot pass.
     - medium
     - None in step 5. signoff picks one point of each table, and at the
       points it picked every entry was over 140 ps. Entries under 10 ps
       are bisected and guarded like the others.
     - signoff's arcs check, at the points it picks.
   * - R100
     - Where the shortest full-swing WE pulse already writes (at 0.5 ns and
       1.5 ns transitions at tt, 2.5 ns and 5 ns at ss), the table gives the
       ramp, but a runt pulse 30 % shorter, peaking near 1.5 V, still writes
       in the reviewer's probe. The entry is pessimistic, and a check 30 %
       short of it would find the latch working.
     - medium
     - None in step 5. The kit's dlxtp_1 tables follow the same convention
       (0.833 ns and 2.5 ns). A bisection over runt pulses needs a pulse
       shape that signoff shares.
     - Row ``char:tavel_cfglat_1:pulse_ramp_limited``.
   * - R101
     - The reviewer measured what R96 states: at the setup found by failure
       to store, D to Q is 40 % slower than with D early (108.6 ps against
       77.5 ps at tt on its own netlist), so a tool that lets a latch borrow
       time would meet a slower output than the tables give.
     - medium
     - As R96. The configuration latches are written while the slice is
       idle, and their outputs are false paths in its constraints.
     - README, Characterisation section.
   * - R102
     - With a slow WE edge, D rising just after WE falls still passes the
       transmission gate's pfet until WE_N rises, so the hold for D rising is
       positive (up to 0.15 ns at tt with a 1.5 ns edge, ``make lib`` at
       ea11eca). The Verilog took
       entry [1][1] of the table, a negative hold, so a gate-level simulation
       would never flag the late edge.
     - medium
     - Each ``$setuphold`` and ``$width`` now takes the largest entry of its
       table, and the README tells you to keep CFG_D steady past WE's fall.
       An enable buffer that makes both phases, as dlxtp_1 has, would add two
       devices and is left to the density and sizing steps.
     - "a latch's Verilog names each Liberty entry it carries".
   * - R103
     - No input pin carries internal_power. A WE pulse with D equal to Q
       costs energy (4.2 fJ at tt in the reviewer's probe) that no table
       holds, and WE's falling edge lies outside every measured window.
     - medium
     - None in step 5.
     - Row ``char:input_power``.
   * - R104
     - If an operating point falls back to gmin or source stepping, the
       nodesets of a holding state are lost and the latch can settle in the
       other state, so the leakage of the wrong state would be written
       without an error (forced with ``noopiter`` in the reviewer's probe).
     - high
     - The operating point also reads Q, and the run fails unless Q is
       within 10 % of the supply from the stored level.
     - signoff's arcs check on three leakage states, and every
       characterisation run.
   * - R105
     - D's capacitance was taken with every other input low, where the
       latch holds and D sees only the closed gate's diffusion (0.27 fF
       against 2.49 fF with the latch open, on the reviewer's netlist).
     - medium
     - A latch's data pin is measured with the latch open, 6.10 fF at tt
       against 1.40 fF (``make lib`` at ea11eca).
     - signoff's arcs check on D's capacitance at tt and ss.
   * - R106
     - The setup and hold bisections repeat one experiment, so half of the
       42 bisections of each corner gave nothing new, and the latch alone
       took about 440 ngspice core-seconds at both corners.
     - medium
     - One bisection per point and edge gives the setup from its storing end
       and the hold from its failing end, which must have kept the old
       level. The remaining cost stays in row ``ci:characterise:budget``.
     - The core-seconds that the CI stage prints.
   * - R107
     - The first reason given for the 13 sites, that the gate orders of WE
       and WE_N cannot line up, is wrong: with the keeper's devices swapped
       the gate and the keeper do share three columns, and the breaks come
       from the four odd-degree nets of each row.
     - low
     - R93 and the README give the corrected reason.
     - R93.
   * - R108
     - tavel_lutmx4_1 cannot be 21 sites wide like mux4_1 in this template.
       A data net such as a0n has its transmission gate's nfet in an s0n
       column and its pfet in an S0 column, so its inverter can share it in
       one row at most, and only where a select inverter shares the supply
       in the other. Counting these and the ends of s0n, s1n, X, m0, m1 and
       the supply gives at least twelve forced diffusion ends per row, so
       at least five breaks (28 sites at best). A copy of the placement
       model run with three CP-SAT workers proved 29 sites optimal in 135
       deterministic-time units (a scratch run that is not kept). As one
       group on one worker CP-SAT proved no placement within 300 units
       (10 min 52 s, a scratch run of ``tavel gen`` that is not kept).
     - medium
     - Four placement groups (A0 and A1 with their first-level gates; A2,
       the S0 inverter and the other first-level gates; the A3 and S1
       inverters; the second level with the output) give the optimal 29
       sites, each group proved OPTIMAL in under 0.04 deterministic-time
       units, and the cell generates in about 4 s. Split gates belong to the
       density repair (step 16).
     - Row ``widths:tavel_lutmx4_1:sites``, and the placement line of
       ``make cells``.
   * - R109
     - The eight side states of each data input differ only behind
       transmission gates that are off, but at the screen's 0.25 ps tie
       margin two or three of them are kept, not one (``make lib`` at
       61b8844: 20 of 64 states kept at tt, 22 at ss).
     - low
     - None in step 6. A wider margin changes every cell's tables and
       waits for the cost step that remakes the projection (plan, R77).
     - Row ``char:tavel_lutmx4_1:side_states``; signoff's arcs check holds
       each entry to the slowest state at the points it picks.
   * - R110
     - With tavel_lutmx4_1 in the slice, the resizer has no larger drive of
       the LUT stage to choose, where it had upsized a mux4_1 stand-in to
       mux4_2, and the setup miss against the 5 ns virtual clock grows from
       0.53 ns to 0.62 ns (``make slice`` at ea11eca and at 61b8844).
     - medium
     - None in step 6. The miss stays in row ``slice:timing:vclk``; the
       LUT stage's sizing is the sizing loop's (step 8).
     - reports/slice.md.
   * - R111
     - CI generates every cell twice, the second time to hold the layout
       byte-identical, and the generate stages have 480 core-seconds on 2
       cores. At ten cells that is 20 generations, about 24 core-seconds each
       with Magic's GDS and LEF step. tavel_ama1_1's one-cell proof alone took
       16.1 deterministic-time units, about 48 s on this host, and each toml
       allowed 60 units, about three minutes.
     - high
     - Every cell's placement limit is 20 units. ``make bench`` at 3580874
       measured 14.42 units in 16.64 s for tavel_ama1_1 (1.15 s a unit), so
       20 units is about 23 s and falls within the share; the other proofs
       need 0.61, 0.48 and 0.03 units. ``make bench`` now generates every
       cell, runs Magic's GDS and LEF step after each, and prints the
       library's total for two generations and one Magic step against 480
       core-seconds: 158.3 for the four cells.
     - reports/generator.md, the CI stage times, and the test that fails
       ``mux2.cdl`` at nine tenths of its deterministic time.
   * - R112
     - The plan offers two ways to cheapen a proof: excluding the mirror of
       each placement, and solving sites, density and span in turn, each
       fixed at its optimum with the last solution as a hint. On tavel_ama1_1
       with the breaks of the previous template, one weighted objective took
       24.2 units without the mirror cut and 13.4 with it. Levels in turn took
       4.8, 7.1 and 6.8 units (18.7) without core search, and with core search
       the span level stopped FEASIBLE at the limit of 60 units.
     - medium
     - The mirror cut is kept: the first unit is held left of the first unit
       of another gate net, which two such units can never share. The levels
       were not kept, and the one weighted objective stays.
     - Brute-force equality under every pitch choice on every case of
       tests/cases/place, and its check that the cut holds.
   * - R113
     - Denser pitches that the placer could count but the router could not
       follow. tavel_lutmx4_1 with breaks of 1.24 um placed in 27 sites and
       did not route in 600 rounds (A3, S0, S1, a3n, s0n and m1 clashed).
       tavel_ama1_1 with the narrow pitch over a signal row placed in 14 sites;
       with 16 candidates a net and 800 rounds the negotiation cleared after
       562 rounds and z3 then stopped at its rlimit of 100000000. The narrow
       pitch over any shared net in both rows (13, 19 and 28 sites for the
       adders and the LUT stage) and a 0.555 um pitch with the contact at
       licon.11 from one gate (14, 19, 12 and 26 sites) routed no cell.
     - high
     - The two choices that routed are kept per cell in its toml
       (``break_column`` and ``narrow_signal``), with no automatic fall-back.
       tavel_cma_1 stays at 20 sites against 16, tavel_ama1_1 at 15 against
       12, and tavel_lutmx4_1 at 29 against 21.
     - Rows ``density:tavel_cma_1:sites``, ``density:tavel_ama1_1:sites`` and
       ``widths:tavel_lutmx4_1:sites``.
   * - R114
     - With the mirror excluded, CP-SAT returns the mirror of the earlier
       placement of the route_carry test case, and its negotiated routing no
       longer passes the whole rule check, so z3 selects once where the test
       expected no call.
     - low
     - The test now expects exactly one selection call. The path without a
       call is held by the router test that keeps a start within both
       targets.
     - ``the carry stage routes with met1 in its one attempt`` and the router
       tests.
   * - R115
     - The free li1 column of a 1.46 um break seems to fall off the hd grid:
       with contacts at 960 and 1740 nm the column's centre must lie between
       1300 and 1400 nm, and the grid's columns are at 1150 and 1610 nm.
     - high
     - None needed as built: the builder adds the midpoint of every break
       (1350 nm here) to its routing x positions, 220 nm from both contacts'
       li1. Pins stay on the hd grid. No own test routes a third net through
       that column; tavel_lutmx4_1's failure to route with 1.24 um breaks
       (R113) is the only run that shows the column is used.
     - ``make cells`` for tavel_lutmx4_1.
   * - R116
     - A narrow signal contact lies 45 nm from both poly contacts, which at
       the narrow pitch already need rows of their own (poly.2 between the
       pads), so with met1 switched off its net may have no way out, while the
       placer still counts 0.43 um.
     - high
     - The toml reader refuses ``narrow_signal = true`` without
       ``allow_met1 = true``. The kit's _1 output widths never take the
       narrow pitch, because it stays limited to nfets up to 0.435 um and
       pfets up to 0.75 um.
     - The refusal case ``signal_without_met1.toml``, and ``make widths`` for
       tavel_cma_1.
   * - R117
     - The mirror cut is wrong in a model that is not mirror-closed, such as
       a group whose order or end is fixed, and there it can make a join
       infeasible or cost a break.
     - medium
     - None needed as built: each group is placed on its own with no side
       constraint, and the join tries both facings of every group, so a cut
       inside a group removes no join. No cell pins an end.
     - The join tests in both listing orders (pairing.cdl, signal.cdl and
       tavel_cma_1's groups).
   * - R118
     - Every toml allowed 60 deterministic-time units, about 88 s on the CI
       host at the plan's rate of 1.46 s a unit, against a share of about
       24 s a generation.
     - medium
     - As R111.
     - As R111.
   * - R119
     - The bench seemed to leave out extraction, which the plan counts in the
       generate stage.
     - medium
     - None needed: in this CI the generate stages run ``tavel gen`` twice
       and Magic's GDS and LEF step once a cell, and extraction runs in the
       characterise and signoff stages, so the bench counts exactly the
       generate stages' steps.
     - reports/generator.md beside the CI stage times.
   * - R120
     - CP-SAT and brute force read the same pitch rules, so their equality
       cannot catch a wrong rule (a break of 1240 nm where the toml asks for
       the free column, or a signal row admitted with unequal widths).
     - medium
     - Cases whose expected sites are written into the test from the pitch
       sums in its comments: break.cdl (8 sites with the free
       column, 7 without), signal.cdl (5 without the narrow signal, 4 with)
       and signal_both.cdl (5 either way), and the content width at both
       break pitches. The builder takes the cell width from the same content
       width, and the generate tests hold the layout's sites to the
       placement's.
     - The place tests on those cases.
   * - R121
     - The widths before the change were given as 15 and 20 sites in one
       place and 16 and 21 in another.
     - low
     - Both are right for their runs: 15 and 20 at a169087 before the kit's
       output widths, 16 and 21 at 084a3ef after them. Figures now name the
       run that made them.
     - reports/generator.md and reports/widths.md.
   * - R122
     - tavel_cfglat_1 at 12 sites with 8 candidates a net: OpenROAD's pin
       access found no access point for D (DRT-0073) on two of the twenty
       latches of the tavel_le4 slice (``make slice`` at ac517a7), and in a
       scratch probe that runs ``pin_access`` on the cell at 17 offsets to
       the met1 tracks in both row orientations (not kept). The routing ran
       met1 across D's li1 column at y = 0.44 to 0.58, 1.12 to 1.26 and 1.80
       to 1.94 um, and the generator keeps met1 clear only of the L1M1_PR pad
       at the chosen pin point. The same probe failed A2 of tavel_lutmx4_1 in
       two routings of its placement without the LP relaxation (R123): met1
       on the next track above the pin, 0.155 um from the pad, was enough, and
       the probe passed once that one run was removed from the LEF.
     - high
     - Each cell's toml takes an attempt whose routing the probe accepts:
       12 candidates a net for tavel_cfglat_1, and the first choice of
       tavel_lutmx4_1's placement. A pad that also covers M1M2_PR in either
       orientation (0.32 um square) was tried and left tavel_ama1_1,
       tavel_cfglat_1 and tavel_lutmx4_1 without a routing, so the keep-out
       is not widened in this step and another routing can fail the same
       way.
     - ``make slice`` in CI, whose router meets every cell in both row
       orientations, and row ``route:pin_access``.
   * - R123
     - tavel_ama1_1's one-cell proof took 16.1 deterministic-time units and
       55.9 s (``make bench`` at ac517a7), where a generation has a share of
       about 24 s. Scratch runs of CP-SAT parameters on its placement, made
       side by side with other jobs and not kept, gave: without the LP
       relaxation (``linearization_level`` 0) 14.4 units and about 11 s, and
       16.6 s on one core in ``make bench`` at 3580874; with core-based search
       off as well 8.2 units and 7 s; higher linearization did not
       finish within 60 units, and the lower-bound tree search within 60
       units and 470 s ended UNKNOWN.
     - medium
     - The placer runs without the LP relaxation and keeps core-based
       search. With both off, the repeated-placement test failed in 2 of 10,
       7 of 10 and 8 of 12 runs made side by side, because the reported
       deterministic time differed in its last bits, which a byte-identical
       rebuild cannot accept. Without the LP relaxation alone it passed 32
       of 32 such runs. The cost falls on tavel_ama1_1's sizing corners:
       with any carry or sum group at its largest width the proof ended
       FEASIBLE within 20 units and within 60 (``make widths`` at 3580874 and
       a scratch run of ``tavel widths`` at 60 units), where at 5650e8b,
       before the density step, those corners routed within 60 units.
     - ``two runs give the same placement``, the second generation in CI,
       reports/generator.md, and the ``widths:tavel_ama1_1`` rows.
   * - R124
     - Magic's ``lef write`` leaves cut layers out of the LEF, so the block
       router cannot see an in-cell mcon. In ``make slice`` at 3580874 it
       dropped an L1M1 via on CIN of bit3_ama1 (tavel_ama1_1, row FS) 0.02 um
       from the cell's own mcon on CIN, and signoff's routed check failed on
       mcon.2 (Magic) and ct.2 (KLayout) at (20.73, 44.71) and (20.92, 44.71).
       The generator's keep-out holds in-cell cuts only to the chosen pin
       point, while the router may take any point of the pin's li1.
     - high
     - scripts/magic/gds_lef.tcl adds every mcon cut of the layout to the
       LEF's obstructions after ``lef write``, and fails when the layout is
       missing or has no cut, or the LEF has no end of its macro. Magic
       exits 0 after a script error, so the script turns each error into an
       exit of 1 itself. The pin-access probe of R122 still found an access
       point for every pin of the four cells.
     - tests/sim/gds_lef_test.sh, signoff's routed check in CI, and its lef
       check on the new LEFs.
   * - R125
     - The README quoted tavel_cfglat_1's D hold and capacitance from an
       older layout, omitting late D to Q near setup.
     - medium
     - Restated from the committed Liberty; margin named.
     - ``make views`` at 3580874; no test checks the README.
   * - R126
     - CI at d5d6272 wrote tavel_lutmx4_1's ss leakage in state
       A0&A1&A2&A3&S0&S1 as 5.12e9 nW, where signoff's arcs check gives
       51.75 pW. ngspice writes its output in 4096-byte blocks and each
       operating point's model warnings (Eta0 negative, at ss only) at once;
       with both in one log a warning cut ``q63_leak = 3.234401e-11`` after
       ``3.2``, and the reader took the 3.2 as a whole number. The output's
       length changes from run to run with ngspice's progress lines during
       transients (21021 to 21085 bytes in six scratch runs of one ss
       leakage deck, not kept), so the
       cut moves, and the local CI run of the same commit read the value
       whole. scripts/leakage_check.sh and scripts/setup_check.sh read
       their figures from one such file as well.
     - high
     - Standard output and standard error go to two files, NAME.log and
       NAME.err; figures are read from the first alone and error lines from
       both. A printed value must be a number from end to end. Both scripts
       do the same, and the leakage check now also fails on an error line
       and on a level of Q that is not a number.
     - ``ngspice's warnings never reach a measure`` and the cut word in
       ``ngspice fails a measure printed as nan, inf or twice``; a case with
       a split figure in tests/sim/leakage_check_test.sh and
       tests/sim/setup_check_test.sh. Each fails on the code of d5d6272.
       The leakage test's case of a level of Q printed as 1.8x, which awk
       read as 1.8, fails on the code of 56ae23f.
