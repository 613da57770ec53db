# CI budget

CI must end within 60 minutes on a 2-core machine, so each step is counted in core-minutes (user plus system time) and in wall time under `taskset -c 0,1`. The architecture's plan gives the budget of each step. This page records what the built parts take.

## Measured share

All figures below come from one set of runs on kn_tspc_dff_1 after the layout and its LEF were final. Each command ran under `/usr/bin/time` and `taskset -c 0,1` in the project's root, one after the other on an otherwise idle 8-core machine.

| step | command | wall time | core-minutes | plan |
|---|---|---|---|---|
| layout and LEF, one cell | `make cells-build BUILD=build/budget` (then named `make cells`) | 4.6 s | 0.08 | 0.6 a cell |
| of which lclayout | the total duration in its log | 3.4 s | 0.06 | 16 to 26 s a flip-flop in trials |
| extraction, one cell | `signoff extract signoff/knitshift.toml kn_tspc_dff_1` | 1.2 s | 0.02 | |
| whole sign-off | `signoff run signoff/knitshift.toml` | 20.6 s | 0.58 | 45 |
| whole CI on a fresh clone | `bash .ci/run` with an empty HOME | 78.4 s | 1.49 | 89 |

The whole CI run includes the set-up with an empty pip cache, `make cells`, `signoff run` and pytest (71 tests at that run). In `signoff run`, DRC and the abutment check took most of the time, each between 15 and 20 s of wall time on the two cores.

## After the repairs of the first review

The repairs added layout, LEF and `make cells` tests, and the whole CI was measured again with `/usr/bin/time -v taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME.

| step | wall time | core-minutes |
|---|---|---|
| whole CI on a fresh clone | 140.0 s | 2.83 |
| of which pytest (170 tests) | 63.8 s | |
| of which DRC and abutment in `signoff run` | 19 s and 21 s | |

pytest runs `make cells` twice on copies of the project, once clean and once with tests/faults/metal1_area_fix_skipped.patch, to show that the target fails when the kit's DRC fails (R16). These are the only DRC and LVS runs in CI outside the whole `signoff run`, and they take about 35 s of the pytest time. Besides these, pytest runs lclayout three times, on kn_fingers_1, for the repeatability check in another folder and for the antenna hand sum of kn_tspc_dff_1, about 5 s each.

## Not measured yet

Characterisation, the benches, the faults, the block and the upset study do not exist yet. Each issue that adds one of them measures its share in the same way and adds a row here.

## After the other three central cells

kn_tspc_dff_2, kn_nstspc_dff_1 and kn_nstspc_dff_2 were added, with the fault tc_cut and the retention tests of the NSTSPC cell and the paper's circuit. The figures come from a fresh clone with an empty HOME under `taskset -c 0,1`, the first row from `/usr/bin/time -f` around `bash .ci/run`, and the next two from the same command around each step, run again in that clone afterwards.

| step | wall time | core-minutes |
|---|---|---|
| whole CI on a fresh clone | 277.4 s | 6.44 |
| `make cells-build`, four cells | 48.4 s | 0.81 |
| `signoff run signoff/knitshift.toml` | 61.9 s | 1.78 |
| of which the fault tc_cut | 35 s | |
| pytest (245 tests), within the whole CI | 119.9 s | |

The whole CI row is the run on the last commit of this change that touched code or configuration. The two step rows come from the run before it, after which the sizing benches were set to a tighter ngspice tolerance and full time resolution, which made the retention tests of the NSTSPC cells and the fault slower.

lclayout took 7 s on kn_tspc_dff_1, 9 s on kn_tspc_dff_2, 9 s on kn_nstspc_dff_1 and 13 s on kn_nstspc_dff_2, read from the first and last time stamps of each cell's lclayout.log in the CI run. tests/test_nstspc.py runs the sizing retention bench at fast on two netlists, and the fault tc_cut runs it once more on a clean copy and once on the planted one.

## Characterisation of the four central cells

`make lib` runs `python -m knitshift.char` once for each cell and corner. Each of these runs was measured alone under `/usr/bin/time` and `taskset -c 0,1`, in a copy of the project with the layouts of this change, one after the other with the other six cores of the 8-core machine busy with other runs. Extraction by `signoff extract` is inside the first corner of each cell, and the Verilog model, which `make lib` writes in well under a second, is not.

| cell | corner | wall time | core-minutes |
|---|---|---|---|
| kn_tspc_dff_1 | typ | 105 s | 3.47 |
| kn_tspc_dff_1 | slow | 128 s | 4.22 |
| kn_tspc_dff_1 | fast | 98 s | 3.19 |
| kn_tspc_dff_2 | typ | 134 s | 4.29 |
| kn_tspc_dff_2 | slow | 141 s | 4.52 |
| kn_tspc_dff_2 | fast | 107 s | 3.54 |
| kn_nstspc_dff_1 | typ | 138 s | 4.47 |
| kn_nstspc_dff_1 | slow | 153 s | 5.08 |
| kn_nstspc_dff_1 | fast | 126 s | 4.15 |
| kn_nstspc_dff_2 | typ | 168 s | 5.45 |
| kn_nstspc_dff_2 | slow | 151 s | 4.96 |
| kn_nstspc_dff_2 | fast | 138 s | 4.51 |
| all twelve | | 26.5 min | 51.9 |

This is about four core-minutes a flip-flop and corner, four times the architecture's estimate of one. The constraint searches take most of it: four setup and hold tables of nine points and four pulse-width tables of three, each point searched for up to six runs of two to four copies of the cell with the 50 ns following level. The four cells at three corners already take twice the architecture's line of 25 core-minutes for ten cells. CI still ends within 60 minutes on two cores (the row below), but kn_tspc_dffn_1 and the two slices would add about 40 core-minutes more at this rate, so a cheaper search is needed before they are characterised. The measurement was made before the last change to knitshift.char, which reads the static power after each edge instead of before it and changes no simulation.

The whole CI was measured on a fresh clone of commit 9a18218 with an empty HOME, by `/usr/bin/time` around `taskset -c 2,3 bash .ci/run` with two other cores of the machine busy.

| step | wall time | core-minutes |
|---|---|---|
| whole CI on a fresh clone | 1612 s | 50.0 |
| of which pytest (423 tests) | 104 s | |
| of which the arcs check in `signoff run` | 56 s | |
| of which the faults in `signoff run` | 59 s | |

The commit after it added one test and changed only documents and signoff/pending.

## Sign-off benches of the four central cells

signoff runs the four benches of knitshift.bench once at each corner inside `signoff run`. Each bench was measured alone at each corner with `/usr/bin/time` around `taskset -c 0,1 signoff sim signoff/knitshift.toml BENCH --corner CORNER`, one after the other, with two other cores of the 8-core machine busy with an earlier CI run. Each figure includes signoff's extraction of the cells that the bench names, a few seconds.

| bench | typ | slow | fast | all three corners |
|---|---|---|---|---|
| retention | 127 s, 4.10 | 139 s, 4.50 | 141 s, 4.58 | 407 s, 13.18 |
| toggle | 85 s, 2.73 | 87 s, 2.78 | 97 s, 3.12 | 269 s, 8.63 |
| slope | 93 s, 2.76 | 51 s, 1.49 | 95 s, 2.71 | 239 s, 6.96 |
| glitch | 41 s, 1.24 | 42 s, 1.21 | 42 s, 1.21 | 125 s, 3.66 |
| all four | 345 s, 10.82 | 319 s, 9.98 | 376 s, 11.62 | 1040 s, 32.42 |

Each cell gives the wall time and the core-minutes. The toggle and glitch rows were measured before their runs were shortened from 15 to 11 clock cycles and from 10 to 6, which should save about a quarter and two fifths of them. The figures of both benches at every corner stayed as the datasheet gives them, by runs of `python -m knitshift.bench` on the netlists and headers that `signoff sim` had written. The retention bench runs 36 cases a cell, and its clock-high cases try holds of 1 ns, 3 ns and 1 us (the Benches and characterisation rules), so it costs about three times its first version, which tried 1 us alone in 28 cases. With holds of 1, 3, 10 and 30 ns it took 6.6 core-minutes at typ, and with 1, 3 and 10 ns 6.0, in runs of the same kind before the run-in cases took their final form. A version that simulated all the D cases of a hold as copies of the cell in one deck took 1.49 core-minutes for kn_tspc_dff_1 alone at typ with holds of 1, 3 and 10 ns, where separate runs with one more hold had taken 1.45, so it was not kept. Besides the benches, pytest runs the sign-off retention bench on the paper's circuit at fast, up to 50 ns, and the two comparisons of tests/test_bench_figures.py.

The whole CI was measured on a fresh clone of commit 3f68baf with an empty HOME, by `/usr/bin/time` around `taskset -c 2,3 bash .ci/run` with the rest of the machine idle.

| step | wall time | core-minutes |
|---|---|---|
| whole CI on a fresh clone | 3228 s | 101.7 |
| of which set-up and `make cells-build` | 112 s | |
| of which `make lib` | 2006 s | |
| of which `signoff run` | about 900 s | |
| of which pytest (603 tests) | 211 s | |

The step rows are read from the times at which each step wrote its files. CI ends 6 minutes inside its hour. `make lib` took a quarter longer than the twelve runs measured alone above and is nearly two thirds of the whole, so the cheaper search of project:char:budget is needed before more cells are characterised in CI.

## Characterisation and benches in one ngspice process each

Each characterisation table and each bench worker now runs in one ngspice process, the time step comes from ngspice's error control except where doc/benches.md gives a forced step, and each constraint is searched from its finished neighbours until a pass and a failure lie within 0.5 ps. Every figure below comes from a fresh clone with an empty HOME, each step under `/usr/bin/time` and `taskset` on two cores of the 8-core machine, while two other runs used two further cores each.

The characterisation rows were run on commit 6342070 under `taskset -c 2,3`, one `python -m knitshift.char --cell CELL --corner CORNER --out build/liberty` after another, after `make cells-build`. Extraction by `signoff extract` is inside the first corner of each cell. Beside each figure stands the code before this change (commit 74e8021), run the same way at the same time on cores 4 and 5.

| cell | corner | wall time | core-minutes | before this change |
|---|---|---|---|---|
| kn_tspc_dff_1 | typ | 34 s | 1.08 | 1.97 |
| kn_tspc_dff_1 | slow | 40 s | 1.31 | 2.23 |
| kn_tspc_dff_1 | fast | 33 s | 1.08 | 1.75 |
| kn_tspc_dff_2 | typ | 43 s | 1.38 | 2.18 |
| kn_tspc_dff_2 | slow | 48 s | 1.60 | 2.57 |
| kn_tspc_dff_2 | fast | 34 s | 1.12 | 1.98 |
| kn_nstspc_dff_1 | typ | 50 s | 1.62 | 2.60 |
| kn_nstspc_dff_1 | slow | 51 s | 1.70 | 2.89 |
| kn_nstspc_dff_1 | fast | 41 s | 1.34 | 2.31 |
| kn_nstspc_dff_2 | typ | 50 s | 1.63 | 3.01 |
| kn_nstspc_dff_2 | slow | 58 s | 1.93 | 3.42 |
| kn_nstspc_dff_2 | fast | 52 s | 1.73 | 2.65 |
| all twelve | | 8.9 min | 17.5 | 29.5 |

The bench rows were run on commit 1fcb9d2 under `taskset -c 2,3` as `signoff sim signoff/knitshift.toml BENCH --corner CORNER`, which extracts the cells it needs first. The benches' code is the same in 6342070 but for how a failed ngspice process is ended. Each cell gives the wall time and the core-minutes.

| bench | typ | slow | fast | all three corners |
|---|---|---|---|---|
| retention | 38 s, 1.21 | 35 s, 1.13 | 38 s, 1.24 | 111 s, 3.58 |
| toggle | 26 s, 0.78 | 24 s, 0.73 | 23 s, 0.72 | 74 s, 2.23 |
| slope | 22 s, 0.66 | 13 s, 0.38 | 25 s, 0.73 | 60 s, 1.76 |
| glitch | 11 s, 0.29 | 11 s, 0.30 | 10 s, 0.26 | 31 s, 0.85 |
| all four | 97 s, 2.94 | 83 s, 2.54 | 96 s, 2.94 | 276 s, 8.43 |

| step | commit | wall time | core-minutes |
|---|---|---|---|
| whole CI on a fresh clone, `bash .ci/run` under `taskset -c 0,1` | 6342070 | 1207 s | 37.3 |
| of which set-up and `make cells-build` | 6342070 | 52 s | |
| of which `make lib` | 6342070 | 531 s | |
| of which `signoff run` | 6342070 | 298 s | |
| of which pytest (679 tests) | 6342070 | 326 s | |
| `signoff run signoff/knitshift.toml` alone, under `taskset -c 2,3` | 6342070 | 301 s | 9.83 |
| pytest alone (679 tests), under `taskset -c 2,3` | 6342070 | 324 s | 9.29 |
| whole CI on a fresh clone of the first commit of this change | 1fcb9d2 | 1381 s | 42.4 |

The step rows of the whole CI are read from the times at which each step wrote its files. pytest includes tests/test_time_step.py, which runs four tables of kn_tspc_dff_1 again at a 1 ps step and took 6.7 core-minutes alone in a run on eight cores.

This change was to bring the characterisation of the four cells at three corners to at most 15 core-minutes, the four benches over three corners to at most 20, and the whole CI to at most 35 minutes of wall time on two cores. The benches and the CI meet theirs. The characterisation takes 17.5 core-minutes, 2.5 over its figure, and stays listed as project:char:budget. The code before this change took 29.5 core-minutes for the same twelve characterisations run the same way, so the new one is 1.7 times cheaper, not the three and a half times that the 51.9 core-minutes of the earlier measurement asked for. That measurement was made with six other cores busy, and here the code before this change took 1.97 core-minutes for kn_tspc_dff_1 at typ, where it took 3.47 then. The forced steps of the reference runs and of the hold searches, and the stopping bracket of 0.5 ps in place of 2 ps or 5%, cost much of what error control, the shared preset and the seeded searches saved.

## Repairs from the review of the central cells

This change takes leakage from the held state where the operating point leaves it, adds second figures to the slope and glitch benches, reads Liberty with liberty-parser, gives kn_tspc_dff_2 a new placement and adds a placement search. All figures below come from a fresh clone of commit 9ecb3f6 with an empty HOME.

The characterisation rows were run under `taskset -c 2,3`, one `python -m knitshift.char --cell CELL --corner CORNER --out build/liberty` after another, after the whole CI had built the cells, while pytest ran on four other cores. Each operating point of the leakage states now runs in a deck of its own, which takes about 0.1 s, and each state is held a second time for 20 ns.

| cell | corner | wall time | core-minutes |
|---|---|---|---|
| kn_tspc_dff_1 | typ | 33 s | 1.08 |
| kn_tspc_dff_1 | slow | 45 s | 1.50 |
| kn_tspc_dff_1 | fast | 36 s | 1.18 |
| kn_tspc_dff_2 | typ | 45 s | 1.49 |
| kn_tspc_dff_2 | slow | 51 s | 1.67 |
| kn_tspc_dff_2 | fast | 38 s | 1.24 |
| kn_nstspc_dff_1 | typ | 54 s | 1.76 |
| kn_nstspc_dff_1 | slow | 56 s | 1.86 |
| kn_nstspc_dff_1 | fast | 44 s | 1.44 |
| kn_nstspc_dff_2 | typ | 58 s | 1.91 |
| kn_nstspc_dff_2 | slow | 66 s | 2.16 |
| kn_nstspc_dff_2 | fast | 57 s | 1.88 |
| all twelve | | 9.7 min | 19.2 |

That is 1.7 core-minutes more than the 17.5 of commit 6342070. The leakage runs account for at most a few seconds a cell and corner, and the rest lies within the spread of runs on a shared machine, which was not measured apart.

| step | wall time | core-minutes |
|---|---|---|
| whole CI, `bash .ci/run` under `taskset -c 0,1` | 1468 s | 44.3 |
| of which set-up and `make cells-build` | 55 s | |
| of which `make lib` | 602 s | |
| of which `signoff run` | 377 s | |
| of which pytest (973 tests, 10 expected failures) | 430 s | |

The step rows are read from the times at which each step wrote its files. `signoff run` grew by the fault metal1_area_fix_skipped, a rebuild of kn_tspc_dff_1 with one DRC run. In pytest, the test of the re-sized cell builds it through `make cells` with the kit's DRC and LVS (42 s on four cores), the glitch test at a 1 ps step takes 24 s and the slope test 10 s, while the two `make cells` tests that ran the kit's DRC are gone. liberty-parser reads the kit's typical Liberty in about 0.7 s where our reader took 0.35 s. CI ends within 25 minutes on two cores.

## The demonstration block

This change adds `make block`, signoff's routed check and the cocotb loop test. The figures come from a fresh clone of commit c4afb3e with an empty HOME. The whole CI row is `/usr/bin/time -v` around `taskset -c 0,1 bash .ci/run`, and its step rows are read from the times at which each step wrote its files. The other rows were run afterwards in the same clone, each alone under `/usr/bin/time` and `taskset -c 0,1`, with the machine's other cores idle.

| step | command | wall time | core-minutes | plan |
|---|---|---|---|---|
| place and route the block, with its picture | `make block` | 70 s | 1.39 | 6 |
| routed check | `signoff run signoff/knitshift.toml --only routed` | 12.9 s | 0.33 | |
| cocotb tests on the RTL | `pytest tests/test_block.py -k test_rtl` | 2.0 s | 0.03 | |
| cocotb tests on the routed netlist | `pytest tests/test_block.py -k test_routed` | 2.1 s | 0.04 | |
| whole CI | `bash .ci/run` | 1537 s | 45.7 | |
| of which set-up, `make cells-build` and `make lib` | | 630 s | | |
| of which `make block` | | 59 s | | |
| of which `signoff run` | | 374 s | | |
| of which pytest (1162 tests, 10 expected failures) | | 470 s | | |

The block has 105 cells besides its 125 fill cells, against the plan's 150, and `make block` took 1.39 core-minutes of the plan's 6. The cocotb rows include the start of pytest and the compilation by Icarus, and each simulation runs three cocotb tests over about 3.4 us of simulated time. pytest also runs tests/test_block_flow.py, whose synthesis without our Liberty and OpenROAD runs on the placed block take a few seconds. CI ends within 26 minutes on two cores.

## Clock slope over temperature

This change runs the slope bench at -40, 25 and 125 C with each corner's process and supply, for the rows CELL_clock_slope_range, besides its run at each corner for the locked rows. signoff makes one run for every corner and every combination, so the run at each corner's own temperature is made twice, and the slope bench now makes 12 runs where it made 3. The characterisation is as dear as before, because only the slews of its tables moved.

The first two rows were run on commit 020118f, each alone under `/usr/bin/time` and `taskset -c 0,1`, while other cores of the machine ran probes and tests. The first ran a copy of signoff/knitshift.toml without the new rows.

| step | command | wall time | core-minutes |
|---|---|---|---|
| slope bench, 3 runs | `signoff sim CONFIG slope` | 107 s | 3.29 |
| slope bench, 12 runs | `signoff sim signoff/knitshift.toml slope` | 292 s | 9.46 |

The whole CI was run twice at the same time on fresh clones with an empty HOME, each as `/usr/bin/time -v` around `bash .ci/run`, the commit before this change (a1df6eb) under `taskset -c 2,3` and this change (a27b3a1) under `taskset -c 0,1`. The step rows are read from the times at which each step wrote its files.

| step | a1df6eb | a27b3a1 |
|---|---|---|
| whole CI, wall time | 2634 s | 2862 s |
| whole CI, core-minutes | 78.2 | 85.1 |
| of which set-up and `make cells-build` | 100 s | 94 s |
| of which `make lib` | 1106 s | 1061 s |
| of which `make block` | 105 s | 105 s |
| of which `signoff run` | 605 s | 856 s |
| of which pytest | 712 s (1163 tests) | 739 s (1207 tests) |

The change adds 4 minutes of wall time and 7 core-minutes, most of them in the slope runs of `signoff run`. In pytest, the test at ff, 1.32 V and 125 C takes about 23 s. The CI of a1df6eb took 2634 s here, against 1537 s for commit c4afb3e in the runs of the block above, which differs from it by one test and the block's GDS folder, so the machine ran about 1.7 times slower than then. CI now ends within 48 minutes on two cores, 12 minutes inside its hour.

## Constraint tables between slew points and after two histories of D

This change gives the setup tables 4 x 4 points and the hold tables 4 x 6 where all had 3 x 3, and searches each hold point after two histories of D (Setup, hold and pulse width in the Benches and characterisation rules). tests/test_time_step.py runs its setup and hold tables at the 1 ps step in their new sizes, and two new test files search 14 points.

The rows below were run at the same time, each on fresh copies of the project under `/usr/bin/time` and `taskset` on two cores of its own, while a whole CI ran on two further cores of the 8-core machine. The old code is that of commit 2a3e8c4, with 3 x 3 tables and one history of D.

| step | old code | this change |
|---|---|---|
| `python -m knitshift.char --cell kn_tspc_dff_1 --corner slow` | 108 s, 3.47 core-minutes | 176 s, 5.76 core-minutes |
| `pytest tests/test_time_step.py` | 485 s, 15.3 core-minutes | 769 s, 24.0 core-minutes |

The hold tables take most of the characterisation. In kn_tspc_dff_1 at slow their searches ran for 83 s and 79 s of the 310 s that all tables took one after another, and the check of each hold point after the late history for 14 s and 18 s. A first version of that check ran twelve copies from time zero at a time, and took about half as long as its table. Each hold point for a falling D needs about six runs, because a late loss of Q, which gives the search no push-out to aim by, decides it. In a trial of 5 x 5 tables on the same cell and corner the characterisation took 227 s.

A first version of the time-step test ran each table in one job, so its 24-point hold table kept one core busy for 1070 s while the other was idle. It now runs jobs of two clock slews each.

The whole CI was run on a fresh clone of commit d22da57 with an empty HOME, as `/usr/bin/time -v` around `taskset -c 2,3 bash .ci/run`, with the rest of the machine idle. The step rows are read from the times at which each step wrote its files. The second column is the run of commit 722194c, the last before this change, in the same setting.

| step | 722194c | d22da57 |
|---|---|---|
| whole CI, wall time | 2594 s | 4409 s |
| whole CI, core-minutes | 77.3 | 135.9 |
| of which set-up and `make cells-build` | | 102 s |
| of which `make lib` | | 1945 s |
| of which `make block` | | 119 s |
| of which `signoff run` | | 1084 s |
| of which pytest | | 1156 s (1240 tests, 10 expected failures) |

The step times of 722194c were not recorded. In the runs of a27b3a1 above, `make lib` took 1061 s and pytest 739 s, so this change adds about 15 minutes to `make lib` and 7 minutes to pytest, 5 of them in the time-step test. CI now takes 73 minutes on two cores of this machine, 13 minutes over its hour, and stays listed as project:char:budget. The CI runner took 1315 s for 722194c, about half of the 2594 s here.

## Q read after the clock's falling edge

This change lets the clock of every setup and hold copy fall after the 50 ns level and stay low for 5 ns, so that Q is also read where the next rising edge samples it (Setup, hold and pulse width in the Benches and characterisation rules). Each run of those searches lasts that much longer.

The rows below were run at the same time on fresh copies of the project, each under `/usr/bin/time` and `taskset` on two cores of its own, while a whole CI ran on two further cores of the 8-core machine. The old code is that of commit a0bd873, and the new one that of commit 044cb5a. Each characterisation wrote the committed Liberty of its code unchanged.

| step | old code | this change |
|---|---|---|
| `python -m knitshift.char --cell kn_tspc_dff_1 --corner slow` | 131 s, 4.30 core-minutes | 144 s, 4.75 core-minutes |
| `python -m knitshift.char --cell kn_tspc_dff_1 --corner typ` | 88 s, 2.91 core-minutes | 106 s, 3.51 core-minutes |
| `pytest tests/test_time_step.py` | 587 s, 18.8 core-minutes | 610 s, 20.1 core-minutes |

The characterisation costs 10% more at slow and 21% more at typ, and the time-step test 7% more. The old code took 176 s for the same characterisation at slow in the runs of the section above, so the machine ran faster here than then.

## Ten D slews for setup for a rising D

This change gives the table of setup for a rising D ten D slews where it had four, so that it holds 40 points where it held 16 (Setup, hold and pulse width in the Benches and characterisation rules). tests/test_time_step.py runs that table in its new size at the 1 ps step, and tests/test_constraint_interpolation.py searches two more points.

The rows below were run at the same time on fresh copies of the project, each under `/usr/bin/time` and `taskset` on two cores of its own, while a whole CI ran on two further cores of the 8-core machine and, during the characterisations, a search of the new tables' points on two more. The old code is that of commit 74cc57a, and the new one that of commit eac10dc. Each characterisation wrote the committed Liberty of its code unchanged.

| step | old code | this change |
|---|---|---|
| `python -m knitshift.char --cell kn_tspc_dff_1 --corner slow` | 105 s, 3.50 core-minutes | 115 s, 3.80 core-minutes |
| `python -m knitshift.char --cell kn_tspc_dff_1 --corner typ` | 70 s, 2.30 core-minutes | 74 s, 2.45 core-minutes |
| `pytest tests/test_time_step.py` | 458 s, 15.0 core-minutes | 668 s, 21.7 core-minutes |

The table of setup for a rising D took 128 runs at slow where it took 60, and 122 at typ where it took 50, so the characterisation costs 9% more at slow and 7% more at typ. The time-step test costs 44% more, because it runs every point of that table twice at the 1 ps step, from time zero.

The whole CI was run on a fresh clone of commit eac10dc with an empty HOME, as `/usr/bin/time -v` around `taskset -c 0,1 bash .ci/run`, while the rows above ran for its first 15 minutes. The step rows are read from the times at which each step wrote its files.

| step | wall time | core-minutes |
|---|---|---|
| whole CI on a fresh clone | 3079 s | 94.5 |
| of which set-up and `make cells-build` | 85 s | |
| of which `make lib` | 1414 s | |
| of which `make block` | 73 s | |
| of which `signoff run` | 583 s | |
| of which pytest (1253 tests, 10 expected failures) | 921 s | |

Two more whole CI runs were made in the same way with the rest of the machine idle, on fresh clones of commits 2db7a9d and 9e3b447, which changed only documents and signoff/pending. They took 3317 s (101.7 core-minutes, pytest 1105 s) and 3720 s (114.5 core-minutes, pytest 1218 s). In the last, steps that this change does not touch also ran slower, such as signoff's abutment check (242 s against 74 s), so the machine's speed varied between the runs. CI took 51 to 62 minutes on two cores of this machine, up to 2 minutes over its hour.
