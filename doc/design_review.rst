Design review
=============

Before any work, three reviewers who had no part in the plan worked failing cases against it, one in ordinary operation, one at limits, errors and mode changes, and one against the budgets. Most cases were shown with small ngspice or lclayout trials on schematic-level or trial netlists, not on the project's cells. Each finding below changed the architecture, and no requirement was eased.

Findings R16 to R19 came later, from a review of the first landing that built it as a new user would and routed kn_tspc_dff_1 in an OpenROAD block with the kit's cells. R20 came from the review of the central cells, with a profile of the characteriser, and R21 to R25 from a later review of the central cells that ran them as a user would and read the code and tests. R26 to R30 came from one fresh reviewer of the block plan, with an Icarus trial on our generated models and a Python model of the checker.

The last column names the test or run that covers each fix. Where the part that carries it is not built yet, the column says so and gives the row of signoff/pending that stands for it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. Committed views written in place
     - A schematic change leaves lef/ and liberty/ stale. Because CI's generators rewrote those folders in the checkout, the rebuilt check compared each file with itself or found no build/ copy, and the stale views landed.
     - serious
     - Generators write only under build/. ``make views`` copies into the committed folders, and CI never runs it. A failed characterisation removes its output and exits non-zero.
     - The ``[[rebuilt]]`` entries for lef/, liberty/ and verilog/ in signoff/knitshift.toml, tests/test_generators.py, which checks that the generators do not write lef/, and tests/test_char.py, where a failed characterisation removes its Liberty and figures.
   * - R2. The block could not start
     - Generated Verilog models start at X, so a divider without reset never ticks. In silicon the LFSR can power up all zero and lock, and the checker's flag sets on its first bits.
     - serious
     - A reset input drives the divider, fills the LFSR with ones, masks the checker's first 7 bits and clears the flag.
     - Not built yet. The block's cocotb test, which starts with reset, will carry it (project:block:cocotb).
   * - R3. Retention measured in one phase with D held
     - A trial NSTSPC flip-flop kept a stored high output for 155 ns with D held but lost it in 21 to 40 ns when D changed near the falling clock edge. A trial TSPC lost its state 5 to 10 times sooner with the clock held high than held low.
     - serious
     - Both clock levels are held, for both stored values, with D changed in the other phase and just after the hold starts. Each level has a spec row, and NSTSPC sizing is done at all corners, ff first.
     - The schematic retention bench in benches/sizing holds both levels with the D changes of doc/benches.md, and tests/test_nstspc.py runs it at fast on the unchanged NSTSPC study netlist, which loses its state, and on kn_nstspc_dff_1, which holds. The sign-off retention bench on the extracted netlist is not built yet (project:bench:retention).
   * - R4. Upset results depended on unstated strike and judging times
     - The critical charge of node x on a trial TSPC fell from above 200 fC to 3.7 fC as the strike moved from 0.5 ns to 50 ps before the edge. Node y upset when judged at the end of the phase but not after the next edge.
     - serious
     - Strikes at stated times, densest in the last 200 ps. An upset is a wrong Q just before or after the next active edge. Log-scale bisection of at least 12 steps.
     - Not built yet. knitshift.seu and its tests will carry it (project:seu:module).
   * - R5. Upset report could not name its nodes
     - The kit GDS of sg13g2_dfrbpq_1 labels only the pins, so extraction named the inner nets $1 to $n while the charges used the schematic's names.
     - serious
     - Spacing is measured through KLayout's LVS against the cell's CDL, whose cross-reference names each layout net.
     - Not built yet. The sg13g2_dfrbpq_1 reference run of knitshift.seu will carry it (project:seu:dfrbpq_1_reference).
   * - R6. Slow clock edges captured on the wrong edge
     - At ff with a 1.6 ns clock fall, a trial TSPC flip-flop took a D change from the high phase at the falling edge. No check drove D in that phase under a slow clock.
     - serious
     - A clock-slope bench and spec row for every clocked cell. Liberty's max_transition stays below it and the block's clock nets keep the same limit.
     - max_transition on CLK is half of the schematic slope figure, and the delay tables stop there (liberty/*.lib, tests/test_char.py on the limit). The sign-off slope bench (project:bench:slope), the rows CELL_clock_slope and the block flow (project:block:build) are not built yet, and project:char:clock_slew_definition stands for the limit's source.
   * - R7. Template assumed gates on the site pitch
     - The contacted gate pitch is 0.51 um, so lclayout at a 0.48 um column failed, and on Metal1 and poly alone it could not route the TSPC flip-flop. Only six Metal1 tracks clear the rails.
     - serious
     - The template derives the 0.51 um pitch from the kit's rule values and states the six tracks. lclayout's column is a multiple of its routing pitch, widths round to whole sites, and Metal2 is allowed under OBS.
     - tests/test_template.py on the template reader, and the kit DRC of kn_tspc_dff_1 in ``signoff run``.
   * - R8. CI budget did not fit and counted work twice
     - The plan's columns already summed to 55 minutes on 8 cores, and 5 x 5 constraint tables with 12-step bisections needed 86 to 345 core-minutes. DRC, LVS and benches ran twice.
     - serious
     - A core-minute budget for 2 cores, 3 x 3 constraint tables by a secant search of at most 6 runs, a build-only ``make cells-build`` in CI (R16), and the datasheet reads signoff's values.
     - doc/budget.md, with the measured share of each issue.
   * - R9. Energy and leakage depend on state and time
     - On a trial TSPC the clock energy was 10.4 fJ a cycle with D = 0 and 0.004 fJ with D = 1, and leakage moved from 0.24 nA to 31 nA between 10 ns after the edge and the operating point.
     - serious
     - Clock power is given per D state with ``when``. Each leakage state is measured by the method and at the time of signoff's own deck.
     - knitshift.char gives clock power per D state and eight leakage states by the operating point seeded 2 ns after the last edge, and signoff's arcs check compares energy and leakage at every corner in ``signoff run``.
   * - R10. lclayout crashes with klayout 0.30 and misreads device types
     - lclayout 0.0.18 crashed in fill_all_notches with klayout 0.30.12, and it read sg13_lv_nmos as a PMOS from its first letter.
     - minor
     - The package pins klayout below 0.30, and lclayout gets a build/ copy of the CDL with the models renamed nmos and pmos.
     - The pin in pyproject.toml, and tests/test_layout.py on the renamed netlist copy.
   * - R11. Negative setup and hold
     - A trial TSPC had constraints of both signs, from +25 ps to -81 ps, so a bracket from 0 could not find them and 30% short of 0 is 0.
     - minor
     - Brackets of plus and minus 500 ps, and tests with both signs.
     - tests/test_char.py searches limits on both sides of zero and just past each end of the bracket. The brackets also grow by half of each ramp (the Characterisation rules), and signoff's arcs check simulates each table point at its value and 30% short of it.
   * - R12. Counting Q edges passed a broken divider
     - At the slow corner and 4 GHz, a divider gave 2.03 clocks a Q rise while Q sampled read 0111 0111.
     - minor
     - The toggle bench passes only if Q sampled before each edge alternates for a fixed number of cycles.
     - The schematic toggle bench in benches/sizing applies the rule, and tests/test_sizing.py feeds it sampled sequences, including the 0111 0111 of this case. The sign-off toggle bench on the extracted netlist is not built yet (project:bench:toggle).
   * - R13. A failed measure left a filler value
     - Inside a one-deck sweep a failed measure printed a filler, and ngspice still exited 0.
     - minor
     - Each point prints its index and value, and the parser fails on a missing point, a failed measure or an error line.
     - tests/test_spice.py covers the one parser of the benches and the characteriser, which fails on a missing, repeated, failed or unreadable measure and on an error line. knitshift.char writes each point to a file of its own and fails on a point that is missing, short, garbled or ends early (tests/test_char.py).
   * - R14. The router could swap flip-flop kinds
     - With MATCH_CELL_FOOTPRINT, OpenROAD saw the four flip-flops as one class and could put an NSTSPC flop where a TSPC one was meant.
     - minor
     - Every knitshift instance in the block is dont_touch.
     - Not built yet. The block flow of ``make block`` will carry it (project:block:build).
   * - R15. Bench bounds unstated
     - The retention, toggle and slope searches had no stated upper bound, so a cell that never fails had no defined result.
     - minor
     - Retention is searched up to 1 us with a coarse step and reported as "above 1 us" beyond it, as critical charge is "above 200 fC".
     - The schematic retention bench in benches/sizing searches up to 1 us by default and reports a case that holds past its limit as above it, and tests/test_sizing.py covers the bisection beyond its range. The sign-off retention bench is not built yet (project:bench:retention).
   * - R16. ``make cells`` did not check what it built
     - ``make cells CELLS="kn_tspc_dff_1"`` built the GDS and LEF and stopped, so a cell with a DRC error left it green.
     - serious
     - ``make cells`` builds and then runs the kit's DRC and LVS on each named cell through ``signoff run signoff/cell.toml --only drc,lvs -D cell=CELL`` on the same build folder, failing when either fails. signoff/cell.toml shares the views of signoff/knitshift.toml and names one cell, because ``--only`` selects checks and not cells, so a user who builds one cell is not failed by the others. CI calls the build-only ``make cells-build``, so DRC and LVS run once, inside the whole sign-off.
     - tests/test_layout.py runs ``make cells`` on a copy of the project (DRC and LVS pass) and on a copy with tests/faults/metal1_area_fix_skipped.patch applied (DRC fails on M1.d and ``make cells`` exits non-zero).
   * - R17. Inner Metal2 sat on the track over a pin
     - In the routed block the cell's Metal2 at x 5.615 to 5.905, y 2.375 to 2.665 lay straight above the CLK pin (x 5.585 to 5.935, y 1.55 to 1.81). The router shorted a clock wire to it on its first pass and left 0.175 um to it on a flipped instance, where M2.b asks 0.21 um.
     - serious
     - lclayout routes Metal2 vertically only, as the kit's tech LEF does. The post-pass takes a pin's access point only where the whole vertical Metal2 track over it is free across the cell, and gives each pin a column of its own. The rebuilt kn_tspc_dff_1 has no Metal2.
     - tests/test_post_pass.py, with the Metal2 shape of this case, a shape just inside and just outside a track, and two pins stacked in one column, and the kit DRC and LEF check of kn_tspc_dff_1 in ``signoff run``.
   * - R18. The LEF gave no antenna figures
     - The kit's LEF gives ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs and ours gave none, so OpenROAD's antenna check treated a long wire into D or CLK as harmless.
     - serious
     - The LEF writer measures the gate area on each input net and the diffusion area on each output net on the GDS and writes both as the kit does.
     - tests/test_views.py, with a synthetic cell of hand-summed areas, a net that reaches no gate or no diffusion, and kn_tspc_dff_1 against a hand sum of W x L from its CDL.
   * - R19. The characterisation command wrote where its user does not look
     - ``python -m knitshift.char --cell kn_nstspc_dff_1 --corner typ`` was expected to write liberty/kn_nstspc_dff_1__typ.lib, but the plan sent every generator to build/.
     - minor
     - The command as typed writes liberty/. The Makefile and CI pass ``--out build/liberty``, so the rebuilt check still compares the committed file with a fresh one.
     - tests/test_char.py::test_ci_path_run_leaves_liberty_untouched, and the ``[[rebuilt]]`` entry for liberty/ in ``signoff run``.
   * - R20. Characterisation did not fit the CI budget
     - Four flip-flops at three corners took 51.9 core-minutes under ``taskset -c 0,1``, and CI on two cores ended 6 minutes inside its hour before the block and six more cells. 87% of the characteriser's ngspice time was in the constraint searches, where breakpoints every 10 ps cut the step after each one, and each point took 10 to 12 copies of the cell over its runs. The setup for a rising D of kn_tspc_dff_1 and kn_tspc_dff_2 at slow, both slews 40.1 ps, was 46.68 ps in both, the first step of the search, because a pass with 8.25% push-out counted as found, while the figures are now 6.9 ps and 2.1 ps.
     - serious
     - The time step comes from ngspice's error control at signoff's tolerances, and only the short reference runs keep a 10 ps step. Each table runs in one ngspice process, the part of each run that stores the opposite value runs once a table, the reference captures are shared by the points of a clock slew, and each point starts from its finished neighbours. A point is found only when a pass and a failure lie within 0.5 ps.
     - tests/test_time_step.py, which runs one table of each kind of kn_tspc_dff_1 at typ again at a 1 ps step; tests/test_char.py, whose search tests include the two runs of the slow setup case, seeds on the wrong side and outside the bracket, and the 0.5 ps bracket just met and just missed; the per-run times in doc/budget.md.
   * - R21. Two bench figures had no second figure
     - Halving the slope bench's ramp-to-slew factor doubled every clock-slope figure, and with it the clock max_transition in Liberty, and every test still passed. The glitch figure had no comparison either.
     - serious
     - The clock-slope figure is compared with the 20% to 80% transition of the clock measured in the bench's own run at that figure, and the glitch figure with the same runs at a 1 ps step, read from the waves.
     - tests/test_bench_figures.py, the slope test (every edge within 1% of the figure) and the glitch test (each run within 0.1% of VDD). Both fail with the factor halved in a copy of knitshift.bench, and the glitch test fails with the one-sided distance.
   * - R22. The glitch figure looked at one side of the rail
     - kn_tspc_dff_1 at typ with Q stored low dipped to -24.3 mV (2.03% of VDD) and rose to +15.2 mV, and the bench printed 1.27%, while the spec row names the largest distance from the stored rail. A Q that never moved would have failed the bench.
     - serious
     - The distance is taken on both sides of the stored rail in the sign-off and sizing benches, and 0 is a figure of the glitch bench.
     - tests/test_bench.py, the rail-distance cases on both sides in both orders, at zero and with garbled values, and the glitch rows of ``signoff run``.
   * - R23. Liberty leakage followed a DC operating point that the cell does not reach while clocked
     - kn_tspc_dff_1 at typ, state CLK&D&Q: the operating point lets floating node y settle at 0.70 V and reads 7.30 uW, while the held state draws 217 pW in a transient. That one state made cell_leakage_power 0.92 uW, 1800 times the kit flip-flop's.
     - serious
     - A state whose operating point loses Q or draws more than the held state takes the held state's transient figure. Where signoff's arcs check then disagrees, the item stays open with a 'tool:' row of signoff/pending, and the same state held ten times as long must give a figure within a factor of 1.5. An empty or garbled node file fails the characterisation.
     - tests/test_leakage.py, with the node files, the choice of method, the factor just met and just missed, and every crossover state of ``make lib`` against its longer hold. Seven states that miss the factor are listed in signoff/pending (project:char:leakage_hold).
   * - R24. Liberty was read by a parser of our own
     - knitshift/liberty.py (442 lines) read every Liberty file, while liberty-parser was pinned in pyproject.toml and unused.
     - minor
     - knitshift.compare and the Verilog writer read Liberty with liberty-parser, through the small layer knitshift.liberty_files that names the file and group in each message, and our reader is removed. liberty-parser reads every Liberty file of the project and the kit, and the Verilog models and comparison tables came out byte for byte the same.
     - tests/test_verilog.py and tests/test_compare.py. Three cases that liberty-parser accepts or misreads are listed in signoff/pending (project:liberty).
   * - R25. The characteriser, the benches, the datasheet and the Verilog writer knew only a rising-edge D, CLK, Q flip-flop
     - The toggle bench ran a wrapper of kn_tspc_dff_1 with an inverter on its clock as if it were rising-edge, sampled the wrong phase and printed 4.52 GHz with exit 0 in our run of the old code (4.58 GHz in the review's).
     - serious
     - Not fixed in full. knitshift.char and the four benches, which read char.toml through knitshift.char, refuse by name a cell whose char.toml gives another edge or other pins, or that has none. The pin roles and function in char.toml come with the next cells.
     - tests/test_bench.py with tests/cases/kn_wrapped_dffn_1.spice, tests/test_char.py, and project:char:pin_roles, which stands for the rest.
   * - R26. The divider's reset stopped the word clock, so the generator never filled
     - With D = NOR(Q, RST), CLKW made one edge in 40 CLK cycles of reset, and the generator read xxxxxxx at the release and 40 cycles later, so SER_OUT stayed X. In silicon a power-up of all zeros would have locked it.
     - serious
     - The divider has its own reset RST_DIV, released first, and RST is held at least eight CLKW cycles after it. The divider's feedback comes from divider_shadow, a copy on the same clock, because clock tree synthesis crashed on the CLKW net feeding its own source (doc/block.md).
     - The cocotb test on the RTL and the routed netlist (tests/test_block.py), checks 1 (CLKW rose 10 times in 20 CLK cycles of RST) and 2 (1111111 at each release).
   * - R27. The serial loop was timed by nothing, and the receiver sampled where SER_OUT changes
     - At fast the multiplexer's select-to-output delay is 57 to 103 ps against a hold of 23 to 51 ps for our sampler, and the falling sampler's clock passes a kit inverter, so its margin is about -14 to +60 ps at zero skew. Clock tree synthesis puts the select ahead of the flip-flops, and Icarus at zero delay receives the right bit by event order.
     - serious
     - Not fixed in full. block/constraint.sdc gives SER_OUT an output delay and SER_IN an input delay at both edges of CLK with a loop delay of a quarter period, both referred to the clock at our own flip-flops, and the cocotb loop applies the same delay. The block meets setup and hold at slow and fast with them at a 3.6 ns period. The simulation with the flow's SDF and the rate search come with the block's timing issue.
     - ``make block`` in CI (reports/6_finish.rpt, no setup or hold violation), check 9 of the cocotb test, the arrivals at the final select in doc/block.md, and project:block:sdf and project:block:sta_rate, which stand for the rest.
   * - R28. The checker's start window was shorter than the latency from the generator to the checker
     - The ones that fill the generator during reset break the recurrence, and with a latency of 8 bits or more the Python model set ERR at the first checked bit. A test that looks at ERR only during reset would pass.
     - serious
     - The latency was counted through the RTL edge by edge (doc/block.md), five CLKW cycles or 20 bits, and the start counter arms the checker after as many CLKW edges. The test requires ERR low after every release.
     - The cocotb test, checks 5 and 7, on both netlists. A scratch copy with a window of four words set ERR 19 bits after the release.
   * - R29. An all-zero stream passed the checker
     - SER_IN held low satisfies 0 = 0 XOR 0 for ever, so a dead link reads as free of errors.
     - serious
     - A history of seven zeros also sets ERR.
     - The cocotb test, check 8 (ERR rose 23 bits after the release with SER_IN held low), on both netlists.
   * - R30. The flow read none of our Liberty and repaired at one corner
     - On the ihp-sg13g2 platform LIB_FILES is the kit's typical Liberty plus ADDITIONAL_TYP_LIBS only, so synthesis cannot resolve our cells from ADDITIONAL_LIBS, and adding our Verilog models instead lets Yosys build kit flip-flops in their place. Hold repair at typ leaves fast hold violations that no period can fix.
     - serious
     - block/config.mk passes our Liberty through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS with CORNERS = "slow fast", and no model of ours is a flow source.
     - tests/test_block_flow.py (synthesis without our Liberty fails on a kn cell), ``make block`` in CI, and signoff's routed check, which finds every row cell in the routed block.

Cases from a second review of the plan
--------------------------------------

A second review of the plan added five cases. Their rules are in the Benches and characterisation rules, and the last column gives the pending row that stands for each until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1\. Retention starts from a quiet state
     - A hold that starts right after a clean store with D quiet can pass a cell whose nodes have already drifted during a long preceding level with D moving. A loss that shows only after the hold ends is missed if Q is read only during the hold.
     - serious
     - The level under test follows the opposite level held for 50 ns with the worst D change in it, and Q is checked until the next active edge.
     - Sizing run on kn_tspc_dff_1 at slow (``benches/sizing/run.py --bench retention`` and ``--bench retention-plain``, both with ``--limit-ns 10000000``). The retention bench now follows the rule of doc/benches.md, with six D change times in the 50 ns opposite level, a change just after the hold starts, and 50 ns of clock low after a clock-high hold. The plain bench holds D and has 2 ns phases around the hold. The clock-high hold is 3.70 us with the first and above 10 ms with the second, both far above 50 ns on this cell. On the paper's NSTSPC circuit the same bench finds a loss within 10 ns (doc/datasheet.md, kn_nstspc_dff_1), which tests/test_nstspc.py checks at fast. The sign-off bench on the extracted netlist is project:bench:retention:opposite_level.
   * - 2\. Output glitch while the stored value repeats
     - When every active edge stores the same value again, the dynamic stages can pull the output node part-way before it recovers, and Q shows a pulse that no other bench judges. A light load shows it most.
     - serious
     - A glitch bench at every corner, lightly loaded, limits Q's excursion to 20% of VDD, and the last two stages are sized to meet it.
     - Sizing run on kn_tspc_dff_1 (``benches/sizing/run.py --bench glitch``): the largest excursion is 1.61% of VDD, at fast with Q = 0. The hand-written first widths gave 2.34%. The sign-off bench is project:bench:glitch.
   * - 3\. Clock slew definition
     - If the slope figure were the full source ramp while Liberty's max_transition is a 20% to 80% slew, STA would accept clock edges 1/0.6 times slower than the bench proved.
     - serious
     - CELL_clk_slew_ns is the 20% to 80% transition, the source ramp is the figure divided by 0.6, and max_transition uses the same definition.
     - Sizing run on kn_tspc_dff_1 (``benches/sizing/run.py --bench slope``): the least limit is 1.26 ns from 20% to 80%, a 2.09 ns full ramp, at fast. The sizing bench already uses the 20% to 80% definition. Characterisation is project:char:clock_slew_definition.
   * - 4\. Setup and hold judged too soon after the edge
     - A late D can leave a dynamic node part-way at the edge. Q is right just after the edge but goes wrong during the following level, so a constraint judged in a short window is too small.
     - serious
     - Each setup and hold point is judged with the following clock level held for 50 ns, with a coarse step after the edge, and Q must be right at its end.
     - Sizing run on kn_tspc_dff_1 at typ (``benches/sizing/run.py --bench late-data``): with D falling 58.5 ps before the rising edge, Q is right 0.5 ns after the edge but lost after 50 ns of clock high. D falling 48.9 ps before the edge is still lost, and from 38.4 ps before the edge Q holds. The case holds on this cell. Characterisation is project:char:constraint_following_level.
   * - 5\. Retention quoted at the hottest corner
     - The stored-low NSTSPC output of finding R3 was lost sooner at ff, -40 C than at 125 C, so a quote from the hottest corner would overstate retention.
     - minor
     - The datasheet quotes the least retention over all corners run, for each clock level, and names the corner that gave it.
     - Sizing run on kn_tspc_dff_1 (``benches/sizing/run.py --bench retention --limit-ns 10000000``): the least hold is at slow for both levels (9.37 us low, 3.70 us high), and fast gives the longest. The case does not show on this cell, and the rule stands for the NSTSPC cells. The datasheet quote is project:datasheet:retention_quote.

Review of the NSTSPC retention change
-------------------------------------

Before kn_nstspc_dff_1 was laid out, a reviewer who had no part in the plan was given the requirements and the plan with its keeper MK (0.30/0.13 um NMOS from qn to VSS, gate on Q) and worked failing cases against it by schematic simulation. The reviewer's scripts and decks were run in build/review and are not kept in the repository. Besides the locked corners the reviewer ran ff at 125 C and ss at -40 C, which are named where they are quoted. No case made the cell fail a locked spec row at typ, slow or fast.

.. list-table::
   :header-rows: 1
   :widths: 18 34 8 24 16

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - N1\. Keeper against MQ6 with tc pulled down
     - D falling at any time from 1 ns before to 45 ns after the falling clock edge pulls tc down, and a low qn would be lost below a tc of 0.27 V (slow) to 0.48 V (ff, 125 C). The lowest tc reached was 0.57 to 0.75 V, so the least margin is 0.16 V, at ff, 125 C with a 0.5 ns falling edge.
     - none
     - None needed. The margin holds at every corner run.
     - The sizing retention bench at every corner (datasheet, kn_nstspc_dff_1), and tests/test_nstspc.py at fast.
   * - N2\. The clock-low hold ends later rather than sooner
     - The clock-low state is an operating point of the circuit for both stored values and both D values at all five corners run, so the low-level hold has no end. The least clock-high hold is 4.72 us at slow and 108 ns at ff, 125 C, where x leaks through MP2.
     - none
     - None needed at the locked corners. The ff, 125 C figure is outside them.
     - The sizing retention bench at every corner.
   * - N3\. Stored high qn, which the keeper does not help
     - Held at the operating point at every corner, with qn at least 1.048 V.
     - none
     - None needed.
     - The sizing retention bench at every corner.
   * - N4\. The keeper slows a rising qn
     - CLK to Q of a captured 0 at slow rises from 149 ps in the paper's circuit to 227 ps with a 50 ps clock edge, and from 241 to 483 ps with a 2 ns edge. With Q fed back through sg13g2_inv_4 the toggle rate at slow is 2.74 GHz, against 3.05 GHz for the paper's circuit. Setup is unchanged.
     - minor
     - None in the circuit, because the toggle row still has 37% margin. The datasheet states the cost.
     - The sign-off toggle bench on the extracted netlist (project:bench:toggle) and the characterisation (project:char) will measure both.
   * - N5\. Longer hold time
     - D must stay low 46.4 ps after the edge at fast with the keeper, against 27.3 ps without, and two cells in a shift register tolerate 25.3 ps of clock skew at fast instead of 40.4 ps.
     - minor
     - Hold is characterised with the following clock level held for 50 ns, and the block flow repairs hold.
     - project:char:constraint_following_level and project:block:sta_rate.
   * - N6\. A short clock-high pulse is undone
     - At slow a high pulse shorter than 145 ps captures 0 over 1 and the keeper pulls qn back after the pulse ends, so Q keeps the old value. The 250 ps high level of a 2 GHz clock clears it.
     - minor
     - doc/benches.md now requires minimum pulse width to be judged after the level that follows the pulse.
     - project:char, which writes min_pulse_width.
   * - N7\. Glitch with a repeated stored value
     - At most 1.80% of VDD at fast from the glitch bench, and 2.07% at ff, 125 C. The glitch rule asked for a 2 GHz clock and a 0.5 ns transition together, which cannot hold, because the ramp does not fit in a 250 ps phase.
     - minor
     - The glitch rule in doc/benches.md now runs the two clocks separately, the slow one with 1 ns flat phases.
     - project:bench:glitch.
   * - N8\. The bootstrap of g is small with a slow edge
     - With a 50 ps clock edge g rises 0.12 to 0.16 V above VDD, but with the 0.5 ns edge of the slope row only 0.02 to 0.05 V. tc stays 0.30 to 0.37 V below VDD while CLK is high, so MQ6 is never fully off, as in the paper's circuit, and the cell draws 0.18 to 0.94 uA with CLK high and Q high.
     - minor
     - The datasheet states it. The leakage of that state is measured by the method and at the time of signoff's own deck (R9).
     - The leakage items of the arcs check in ``signoff run``.
   * - N9\. D changing during the falling clock ramp
     - A D change within the falling ramp lowers the slope limit at fast from 2.039 to 2.005 ns. At ff, 125 C the limit is 0.899 ns.
     - minor
     - The sign-off slope rule in doc/benches.md now includes D change times within the falling ramp, and the sizing bench's single change time is listed as a departure.
     - project:bench:slope.
   * - N10\. Charge strikes in the clock-low level
     - With Q low stored, the keeper holds a disturbance on qn until the next edge, so the critical charge on qn is 3.1 to 4.0 fC where the paper's circuit recovers. With Q high the keeper helps, and the least over both states rises from 0.73 to 3.05 fC at slow.
     - minor
     - The upset study strikes early in each level as well as in the last 200 ps.
     - project:seu:module.
   * - N11\. Node tc cut from MQN
     - The toggle bench fails already at 0.5 GHz on a copy with the cut.
     - none
     - None needed. The fault tc_cut plants it and the retention test of the cell catches it.
     - The fault tc_cut in signoff/knitshift.toml.
   * - N12\. Other keepers
     - Two keepers in series lose their margin at ff, 125 C, where their trip point meets the lowest tc of N1. A keeper whose source is on n7, so that MQ8 turns it off, gives 171 ps CLK to Q at slow but a clock slope of only 1.46 ns at fast and 0.68 ns at ff, 125 C.
     - none
     - Not adopted. The n7 keeper may be compared in the NSTSPC study.
     - project:study:nstspc.
   * - W1\. Times written with seven digits
     - The sizing benches wrote times with seven significant digits, so at a 1 ms hold the last clock ramp and the end check fell on one time and the search failed at its own limit.
     - minor
     - Times are written with 13 digits, and every figure in the datasheet was made again.
     - tests/test_sizing.py, test_ramp_after_a_10_ms_hold_keeps_its_width.

Review of the characterisation plan
-----------------------------------

Before the characterisation landed, a reviewer who had no part in it was given the requirements of the characterisation issue and the method as written in the Characterisation rules, and worked failing cases against it. The reviewer ran small ngspice decks on the extracted netlists in build/review-char, which are not kept in the repository, and read the first Liberty files and their run folders. Cases C1, C3, C4, C5 and C8 were shown by such runs, the others by reasoning on the project's own outputs.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1\. Leakage at the operating point
     - kn_tspc_dff_1 at typ gives 7.30 uW for CLK&D&Q at the operating point, where a transient reads 123 pW 3 ns after the edge and 124 pW at 99 ns. Node y floats at 0.70 V in the operating point, so the pull-up of qn fights the N latch.
     - serious
     - Changed with R23. Liberty first kept the method of signoff's own leakage deck, as R9 requires. Since R23 such a state takes the held state's transient figure, and the arcs items that then disagree are listed with a 'tool:' row.
     - tests/test_leakage.py, and the leakage items of the arcs check in ``signoff run``.
   * - C2\. Two methods among the leakage states
     - At typ the operating point loses the stored value in four of the eight states of kn_tspc_dff_1, whose Liberty figures then come from the transient.
     - minor
     - None. signoff compares no state that its operating point loses and says so in a note, and in those states the transient is the only figure of the stored state.
     - The note of the arcs check in ``signoff run``.
   * - C3\. Push-out read at the 10 ps step
     - In the run that the reviewer read, setup for a rising D of kn_tspc_dff_1 at typ, both slews 23.5 ps, was 0.976 ps. A deck at a 2 ps step gives 11.25% push-out there, over the 10% of the rule.
     - minor
     - Fixed with R20. The search ends only when a pass and a failure lie within 0.5 ps, and each figure lies within 0.5 ps or 1% of the failure point at a 1 ps step.
     - tests/test_time_step.py.
   * - C4\. Disturbance 30% short
     - The low pulse width of kn_tspc_dff_1 at typ is written as 100 ps. At 70 ps Q is still right after the following level, with 227% push-out, so a check that judged only Q could not pass any value.
     - none
     - None needed. signoff judges a disturbance by push-out as well, and passes the pulse and constraint items at every corner.
     - The pulse, setup and hold items of the arcs check in ``signoff run``.
   * - C5\. Push-out that is not monotonic in the offset
     - Hold for a falling D of kn_tspc_dff_2 at slow, both slews 40.1 ps, has 1.4% push-out at -60 ps, 11.1% at +10 to +20 ps and 6.8% at +50 ps, because the D edge couples into the still switching output. The first search stopped on it.
     - serious
     - The constraint is the least offset above which every run passed, and a pass below a failure no longer counts. The bump counts as a hold failure, because the rule judges push-out.
     - tests/test_char.py, test_search_takes_no_pass_below_a_fail and test_search_with_a_pass_island_finds_the_limit_above_it.
   * - C6\. Clock energy with D = 1
     - With D = 1 the clock's rise and fall energies of kn_tspc_dff_1 at typ are -1.42 and +1.43 fJ, so their sum is 0.006 fJ and changes sign over the slews.
     - minor
     - None. Each edge's figure is measured, and the cycle's energy is small because no node switches. The arcs check passes the clock energy at every corner.
     - The energy items of the arcs check in ``signoff run``.
   * - C7\. Characterisation over its budget line
     - Deck times in the run folders summed to about 60 core-minutes for the four cells at three corners, where the architecture's line is 25 core-minutes for ten cells.
     - serious
     - Not fixed in full. With R20 the four cells at three corners take 17.5 core-minutes on two cores, where the code before took 29.5 in the same runs, and CI on two cores ends within 35 minutes. That is still over the architecture's 1.25 core-minutes a flip-flop and corner.
     - doc/budget.md, the CI run of the change that added R20, and project:char:budget, which stands for the overrun.
   * - C8\. The widest slew gap
     - CLK to Q of kn_tspc_dff_1 at typ, 1 fF, is 259.1 ps at a 1.029 ns clock slew, where a straight line between 0.588 and 1.47 ns gives 243.1 ps (-6.2%).
     - minor
     - A clock slew at 70% of max_transition, so the delay tables are 6 x 6.
     - The delay items of the arcs check in ``signoff run``.
   * - C9\. Run folders left from an earlier run
     - A search that ended after five runs left the sixth run's folder of an earlier characterisation beside it.
     - minor
     - Each characterisation empties build/char/CELL__CORNER first, and the figures file records every run of each search.
     - knitshift.char, characterise().

Findings of the first sign-off of the Liberty
---------------------------------------------

The first whole ``signoff run`` on the Liberty of all four central cells failed four items of the arcs check. Each changed knitshift.char as stated, and the Liberty was made again.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1\. Pulse width of one stored value only
     - The high pulse width of kn_nstspc_dff_2 was searched storing a 1 only. signoff found that the cell still fails at 123.8 ps at slow (clock slew 40.1 ps, table 117.5 ps) and at 48.37 ps at fast (17 ps, table 45.79 ps) when the pulse stores a 0 over a stored 1.
     - serious
     - Both pulse widths are searched for each stored value, and Liberty takes the greater.
     - tests/test_char.py, test_widest_pulse_takes_the_greater_in_either_order, and the pulse items of the arcs check in ``signoff run``.
   * - S2\. Energy of an edge that moves Q
     - Q's internal power was the edge's energy less the clock's own energy for the same D, while the clock's power carried ``when`` "!D" and "D" only. For kn_nstspc_dff_1 at fast, signoff measured 26.71 fJ for a rise and a fall of Q and Liberty gave 8.009 fJ, and 14.28 against 36.18 fJ for kn_nstspc_dff_2.
     - serious
     - The clock's power is given for the states in which Q keeps its value, ``when`` "!D&!Q" and "D&Q", and Q's power is the whole energy of the edge that moves it, so that no edge is counted twice and none is left out. The static power that each energy is taken beyond is read after the edge, because before it the NSTSPC cells still drew microamperes with CLK low and Q high. All twelve energies of Q then agree with signoff's within 3%, 27.41 against 26.71 fJ for kn_nstspc_dff_1 at fast.
     - tests/test_char.py, test_liberty_text_reads_back_with_its_tables_in_place, and the energy items of the arcs check in ``signoff run``.

Review of the sign-off benches
------------------------------

Before the sign-off benches landed, a reviewer who had no part in them was given the Benches section of the architecture, findings R3, R6, R12 and R15, the bench rules as written in the Benches and characterisation rules, and knitshift.bench, and worked failing cases against them. The reviewer ran ngspice on the extracted netlists that ``signoff sim`` had written and on the paper's circuit, in a folder outside the repository that is not kept. Every case below was shown by such runs except B6, which was read from the files. No case made a central cell fail a spec row.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1\. Clock-low hold after short clock levels
     - The paper's circuit at fast, storing Q = 1 with D then held, loses Q after the clock stops low in 150 ns when the levels before were 50 ns long, in 15.6 ns after 1 ns levels and in 4.8 ns after 0.25 ns levels. The bench tried only the 50 ns level, so a low row would pass it. The central cells held 300 ns after 0.25 ns and 1 ns levels at every corner.
     - major
     - Two cases of each level and stored value follow four cycles of 0.25 ns and 1 ns levels, whose last storing edge takes a new value, as in the reviewer's runs. The bench then finds 4.8 ns and 15.2 ns for that case of the paper's circuit at fast, against the reviewer's 4.8 ns and 15.6 ns.
     - tests/test_bench.py, test_run_in_schedule and test_retention_cases_cover_both_run_in_levels_for_every_level_and_value, and the retention rows in ``signoff run``.
   * - B2\. A search that passes at its upper end
     - On the paper's circuit at fast, the clock-high cases with D changed 0.5 to 45 ns into the low level fail at 1 ns and 3 ns holds and pass from 10 ns to 1 us, because Q is lost in the 50 ns low level that follows a short high hold. The search tried 1 us first and reported those cases as above 1 us. The circuit still failed the bench through two other cases.
     - major
     - Clock-high cases climb holds of 1 ns and 3 ns before 1 us and search below the first failure. Clock-low cases keep the upper end first, because their failures grow with the hold. More rungs were not added, because each costs a run of every clock-high case.
     - tests/test_bench.py, test_short_high_hold_that_fails_between_passing_holds, test_short_high_hold_lost_at_the_first_rung and test_low_hold_tries_the_limit_alone.
   * - B3\. Slope passes with Q close to VDD/2
     - Close to the slope figure, Q of kn_tspc_dff_1 moves to 41% to 43.5% of VDD at fast (1.2 ns), 49.3% at typ (3.0 ns) and 45.3% at slow (6 ns) when D changes in the high level, and the slope bench passes it, because it judges capture only.
     - minor
     - None in the slope bench, whose row states capture on the right edge. max_transition is half of the figure, where the excursion is 1.4% at fast, and the glitch bench now runs at max_transition (B4). The Benches and characterisation rules state it.
     - The glitch rows in ``signoff run``.
   * - B4\. Glitch at one slow transition only
     - The glitch bench ran its slow edges at the clock-slope row's 0.5 ns. kn_tspc_dff_1 at fast, Q = 0, gives 1.08% at 0.5 ns, 4.0% at 1.0 ns, 26.5% at 1.5 ns and loses Q at 2.5 ns, so a max_transition above the row was not covered. At the Liberty's max_transition all cells stayed within 1.61%.
     - minor
     - The slow edges also run at each cell's max_transition on CLK at the corner, read as knitshift.char reads it.
     - tests/test_bench.py, test_glitch_cell_is_the_greatest_case and test_glitch_max_transition_is_that_of_the_liberty, and the glitch rows in ``signoff run``.
   * - B5\. The light load is not the lightest
     - With sharp edges at 2 GHz and Q = 0, an unloaded Q moves 1.80% for kn_tspc_dff_1 and 1.41% for kn_nstspc_dff_1, against 1.47% and 1.18% with one sg13g2_inv_1 input.
     - minor
     - None. The rule and the issue name one sg13g2_inv_1 input, the least load that a Q drives in use, and the wording of the rules now says so.
     - The glitch section of the Benches and characterisation rules.
   * - B6\. max_transition above half of the slope figure
     - kn_tspc_dff_1 at fast had a max_transition of 0.625 ns from the schematic slope figure, above half of the sign-off figure of 1.2397 ns.
     - minor
     - Already mended in this change. cells/CELL/char.toml takes the sign-off figures, and the five libraries whose max_transition moved were characterised again (0.6195 ns for this one).
     - tests/test_bench.py, test_glitch_max_transition_is_that_of_the_liberty, and the rebuilt and arcs checks in ``signoff run``.

Findings while the benches were built
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1\. The fault tc_cut and the retention row
     - With tc cut from MQN, kn_nstspc_dff_1 loses its state within the first 1 ns of the retention search at every corner, so the bench stops without figures. signoff counts a row whose bench fails as not measured, and so did not count the fault as caught by kn_nstspc_dff_1_retention_low.
     - minor
     - The fault is caught by logic, which the issue allows. The bench keeps failing without figures below its first point, as the issue requires, rather than print a figure it did not measure.
     - The fault tc_cut in ``signoff run``, caught by logic on kn_nstspc_dff_1 at typ.
   * - F2\. The changed schematic of tc_cut does not lay out
     - lclayout's own placement of the schematic with tc cut did not finish routing in seven minutes, and placements with the cut net beside another diffusion merged the two, so lclayout's own LVS failed.
     - minor
     - The fault's patch carries a placement with MQN between two empty columns. It is part of the planted fault only.
     - tests/faults/tc_cut.patch and the fault tc_cut in ``signoff run``.
   * - F3\. Inverter pins joined by position
     - The clock inverter of the toggle and glitch decks was written with its pins in the kit's order, while every other instance was joined by pin name, so an inverter with pins A Y would have driven the clock source.
     - minor
     - Every instance is joined by pin name.
     - tests/test_bench.py, test_clock_and_feedback_inverters_are_joined_by_pin_name.

Findings on the block as built
------------------------------

Before the block landed, one fresh reviewer was given the Block section of the architecture, findings R14 and R26 to R30 and the block as built, with its three departures from the letter of the plan (the divider's copy, the release of dont_touch for the clock tree and the loop constraints). The reviewer ran the flow, OpenSTA and Icarus on a copy of the project, among them an SDF simulation of the routed block that the project does not yet run.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1\. SER_IN's window came from a path that cannot move SER_OUT
     - The SDC gave SER_IN 0.0 to 0.6 ns after the clock at ser_out_first/CLK, from the path through ser_out_hold, whose change reaches the multiplexer while the other input is selected. SER_OUT moves only with the select, 0.06 to 0.16 ns after that clock, so STA stopped at a period of 3.4 ns where the loop itself works down to about 1.3 ns.
     - serious
     - Not fixed in full. The window is now the select path's, 0.0 to 0.2 ns, read from the routed block and rounded outward. A check of the window on each build, and timing of the loop on the routed block, come with the rate search.
     - ``make block`` in CI (no setup or hold violation at 3.6 ns), doc/block.md, and project:block:loop_window.
   * - B2\. The start window fails a perfect link with a loop of one CLK period or more
     - At a 3.6 ns period ERR rose 20 to 23 bits after each release with a loop delay of 3.6 ns or more, and stayed low up to 3.5 ns, at every release phase. The window tolerates one position of the received bits, not none, as doc/block.md first said.
     - serious
     - The window stays equal to the latency at the stated loop delay, as R28 asks, and doc/block.md states the largest loop delay it covers and how to size it for a longer loop.
     - The cocotb tests loop_delay_below_one_period (7/8 of the period, ERR low) and loop_delay_past_one_period (9/8, ERR set), on the RTL and the routed netlist.
   * - B3\. A release of RST near a rising edge of CLK sets ERR
     - In the SDF simulation at slow, a release from about 30 ps before to 70 ps after a rising edge of CLK let the generator's fill and the start counter's reset take RST at different CLKW edges, and ERR rose 19 to 20 bits later. The SDC gave RST one input delay of 0.2 periods, at which STA sees no failure.
     - minor
     - RST must change a quarter period after a rising edge of CLK. The SDC states that delay, which is where the test releases it, and doc/block.md says why.
     - project:block:sdf, which asks for the SDF run with RST at both ends of its window.
   * - B4\. SER_OUT's output delay is easier than the loop
     - It leaves out the samplers' setup (0.175 ns) and hold (0.070 ns) and refers the falling-edge check to rx_rise/CLK, whose clock arrives 0.049 ns before rx_fall's at slow, so its select-path slack of 0.755 ns stands against a real margin of 0.580 ns. The stricter SER_IN check hid this.
     - minor
     - Left for the rate search, which times the loop as one check.
     - project:block:loop_window.
   * - B5\. The early select was said to cost no margin
     - doc/block.md said each multiplexer input changes half a cycle after it is deselected. It changes 0.14 to 0.40 ns after, and that margin is what keeps SER_OUT free of glitches. No check holds it.
     - minor
     - The text is corrected and gives the margins of this build.
     - doc/block.md and project:block:select_margin.
   * - B6\. The routed simulation checks connections, not timing
     - The kit's models have no delays and the flow writes no SDF. Icarus 13 reads OpenSTA's write_sdf after four edits, and then the loop works at 3.6 ns at both corners with SER_OUT changing 0.43 to 0.49 ns (slow) and 0.18 to 0.20 ns (fast) after CLK, as STA gives.
     - minor
     - The SDF run comes with the block's timing issue.
     - project:block:sdf.
   * - B7\. The flow hooks had no tests
     - Nothing tested that post_cts.tcl stops on a changed or removed cell or that dont_touch.tcl stops on a netlist without our cells.
     - minor
     - Tests added. The check of a missing supply after global_connect has no test, because global_connect joins every VDD and VSS pin first, and we built no cell that it misses.
     - tests/test_block_flow.py, on the placed block of ``make block``.
   * - B8\. SER_IN cannot be buffered
     - The flow logs RSZ-0085, because both loads of SER_IN are dont_touch, so the port drives the two samplers directly.
     - minor
     - None needed for the loop, whose input delay includes the port's load. doc/block.md says so.
     - The flow's log of global placement.

The reviewer found sound the dont_touch marks at every stage (all 36 instances, with their cells equal to the RTL's), the divider and its copy (a disagreement heals at the next CLK edge without a runt pulse), the timing of the select paths as data despite set_sense, and the margins of the loop at 3.6 ns, which are larger than every slack the SDC gives.

Findings on the clock slope over temperature
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1\. max_transition from one temperature
     - At ff, 1.32 V, 125 C, clocks at the fast max_transition lost stored values in kn_nstspc_dff_1, _2 and kn_tspc_dff_2.
     - serious
     - Half the least figure from -40 to 125 C.
     - Rows CELL_clock_slope_range.

Findings on the constraint tables
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1\. Setup and hold between slew points
     - Hold for a rising D of kn_tspc_dff_1 at slow with a 1.454 ns clock read 239.1 ps and re-simulated at 275.3 ps.
     - serious
     - 4 x 4 tables. Misses remain, listed.
     - tests/test_constraint_interpolation.py
   * - C2\. Hold after a D taken early
     - kn_tspc_dff_2 at fast keeps Q from -43.8 ps, not -53.3 ps, after D changed in the previous high level.
     - serious
     - The greater hold of both histories.
     - tests/test_hold_history.py
   * - C3\. Capture lost on the falling edge
     - kn_tspc_dff_1 at slow, 2.5074 ns clock, keeps a 1 through the falling edge from -154.2 ps, not -165.9 ps.
     - serious
     - Q is read after the falling edge too.
     - tests/test_hold_history.py
   * - C4\. Setup for a rising D between D slews
     - kn_tspc_dff_1 at slow, 0.583 ns D slew, 40.1 ps clock: Liberty 104.5 ps, re-simulated 114.1 ps.
     - serious
     - Ten D slews in that table.
     - tests/test_constraint_interpolation.py
