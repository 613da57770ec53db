# knitshift datasheet

## kn_tspc_dff_1

kn_tspc_dff_1 is a rising-edge D flip-flop built from the conventional true single-phase-clock core of Cheng and Huang, NSTSPC logic, Fig. 5, and an output inverter. A P latch makes node x equal to not D while CLK is low. A precharged N stage pulls node y high while CLK is low and lets x discharge it when CLK rises. An N latch driven by y gives the inverted output qn, which the output inverter turns into Q. The cell is dynamic: qn floats while CLK is low, and x and y float while CLK is high, so each clock level may last only as long as the retention figures below allow.

### Pins

| pin | direction | function |
|---|---|---|
| D | input | data, taken at the rising edge of CLK |
| CLK | input | clock, rising edge active |
| Q | output | stored data |
| VDD, VSS | supply | rails shared with sg13g2_stdcell |

### Sizing

All devices are sg13_lv_nmos or sg13_lv_pmos, one finger, L = 0.13 um. Three widths are used.

| device | stage | width | reason |
|---|---|---|---|
| MP1, MP2 | P latch, series PMOS | 0.42 um | not on a limiting path, the toggle rate at slow stays above 3 GHz |
| MN1 | P latch NMOS | 0.42 um | not on a limiting path |
| MP3 | precharge of y | 0.42 um | a weak precharge lets the N latch turn off before y rises on a slow falling clock edge, which sets the clock-slope limit |
| MN2, MN3 | evaluation of y | 0.74 um | y must fall before qn loses charge through MN4 and MN5 at the rising edge, and the toggle rate depends on this path |
| MP4 | N latch PMOS | 1.12 um | restores qn quickly once y falls; its leakage into a floating low qn sets the clock-low retention, which stays far above 1 us |
| MN4, MN5 | N latch NMOS | 0.42 um | narrow, so that qn loses little charge while y discharges (pulse on Q with a repeated stored value) |
| MP5, MN6 | output inverter | 1.12 um, 0.74 um | drive equal to sg13g2_inv_1 |

The widths were chosen by comparing nine trial width sets with the toggle, slope and glitch benches at all three corners. The trial runs are not kept.

### Schematic figures

These are schematic figures from the sizing benches in benches/sizing, run on the CDL above with the kit's ngspice models at a relative tolerance of 1e-4. The sign-off figures on the extracted netlist follow them. The schematic tables of all four cells were made by the commands given with each table on the code of commit 9ecb3f6, and so were the retention figures beyond 1 us below, with `--limit-ns 10000000` and `--bench retention-plain`. The sizing retention bench runs the seven D changes of the Retention section of the Benches and characterisation rules, but not the two fast-clock cases of the sign-off bench. The width trials quoted as reasons were run with earlier versions of the benches, at ngspice's default tolerance and, for retention, with one D change time.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | least |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 6.11 GHz | 3.77 GHz | 9.42 GHz | 3.77 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 2.58% | 2.38% | 2.89% | 2.89%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 2.94 ns | 5.83 ns | 1.25 ns | 1.25 ns, fast |
| clock slope, full ramp | | 4.89 ns | 9.71 ns | 2.08 ns | 2.08 ns, fast |

Each row was made by `.venv/bin/python benches/sizing/run.py --bench BENCH` with BENCH toggle, retention, glitch or slope, which runs all three corners. The methods are as follows.

- Toggle: a divide-by-two loop with Q through sg13g2_inv_1 back to D and the clock through sg13g2_inv_4. A clock passes only if Q, sampled just before each of 16 rising edges, alternates and is within 20% of a rail. The highest clock is found by bisection on a log scale from 0.5 to 20 GHz in 10 steps.
- Retention: for each clock level and each stored value, the cases of the Retention section of the Benches and characterisation rules, with D changed at one of six times in the 50 ns opposite level or just after the hold starts, and 50 ns of clock low after a clock-high hold. Q must keep the stored value until the next rising edge and take the value D had at that edge within 0.5 ns. Each case is found by bisection on a log scale from 1 ns to 1 us in 10 steps, and the figure is the least over the cases.
- Glitch: Q stored at 0 with D = 0 and at 1 with D = 1, 2 fF on Q, the clock running with 1 ns phases, once through sg13g2_inv_4 and once as a straight ramp of 0.5 ns (20% to 80%) at CLK. The figure is the largest distance of Q from its stored rail, on either side of it, after the first two cycles.
- Clock slope: a straight clock ramp at CLK, both edges equal. D takes the value to be stored in the middle of each low phase and the opposite value in the middle of each high phase, for the stored sequence 0, 1, 1, 0, 0, 1, 0. Q must hold each stored value from 0.5 ns after its rising edge until the next rising edge, and through it when the value repeats. The limit is found by bisection on a log scale from 0.02 to 10 ns in 10 steps.

The retention benches stop at 1 us. Run further with `--limit-ns 10000000`, the same bench gives the least clock-low hold as 9.37 us and the least clock-high hold as 3.70 us, both at slow (typ 96.2 us and 26.9 us, fast 145 us and 39.9 us). The clock-high figure comes from the case with Q = 1 and D changed to 0, in which x floats low. With D held instead (`--bench retention-plain`), the clock-high hold is above 10 ms at every corner.

### Sign-off figures

These figures come from the sign-off benches of the Benches and characterisation rules, which signoff runs on the netlist of `signoff extract` at each corner. The sign-off, retention and temperature tables of all four cells were printed by `python -m knitshift.datasheet --values build/signoff/knitshift/spec/values.csv` after the whole `signoff run` of CI on a fresh clone of commit a27b3a1, and are copied here unchanged. A figure at the upper end of a search is given as above that end. The retention table gives, for each clock level, the longest hold at the hottest corner and the least over all corners with the corner that gave it. The sign-off toggle bench feeds Q back through sg13g2_inv_4 and the sizing bench through sg13g2_inv_1, so the two toggle figures do not compare directly. The temperature table gives the clock-slope figure over the Liberty's max_transition on CLK at -40, 25 and 125 C, each with the process and supply of the corner, which the row CELL_clock_slope_range holds at 2 or more.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | worst |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 4.85 GHz | 2.97 GHz | 7.48 GHz | 2.97 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 2.03% | 1.80% | 2.32% | 2.32%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 2.97 ns | 6.01 ns | 1.24 ns | 1.24 ns, fast |

### Retention

| clock | hottest, slow (ss, 1.08 V, 125 C) | least |
|---|---|---|
| clock low | above 1 us | above 1 us at every corner |
| clock high | above 1 us | above 1 us at every corner |

### Clock slope over temperature

| corner | limit | max_transition on CLK | -40 C | 25 C | 125 C | least |
|---|---|---|---|---|---|---|
| typ (tt, 1.20 V) | at least 2 | 0.79 ns | 5.96 | 3.76 | 2.00 | 2.00, 125 C |
| slow (ss, 1.08 V) | at least 2 | 2.5074 ns | above 3.98 | above 3.98 | 2.40 | 2.40, 125 C |
| fast (ff, 1.32 V) | at least 2 | 0.3375 ns | 3.67 | 2.88 | 2.00 | 2.00, 125 C |

### Layout

The layout is generated by lclayout 0.0.18 with tech/sg13g2_lclayout.py and passed through the template post-pass of knitshift.layout (`make cells`). Property 1 of the GDS top cell names the tool. Gates sit on a 0.96 um column. Metal2 may be used inside a cell, runs vertically only and is covered by OBS, and the whole vertical Metal2 track over each signal pin stays free across the cell, with each pin in a column of its own. kn_tspc_dff_1 routes without Metal2.

| figure | kn_tspc_dff_1 | sg13g2_dfrbpq_1 |
|---|---|---|
| width | 7.68 um (16 sites) | 12.96 um (27 sites) |
| area | 29.03 um2 | 48.99 um2 |
| transistors | 11 | 32 |
| wiring capacitance | 4.49 fF | |
| gate area on D (ANTENNAGATEAREA) | 0.1092 um2 | 0.1092 um2 |
| gate area on CLK (ANTENNAGATEAREA) | 0.26 um2 | 0.2418 um2 |
| diffusion area on Q (ANTENNADIFFAREA) | 1.0509 um2 | 0.6324 um2 |

The kit has no flip-flop without reset, so sg13g2_dfrbpq_1, a static flip-flop with reset, is the nearest kit cell. Our area and wiring capacitance are the figures of `signoff run signoff/knitshift.toml` (lvs and pex) on commit 9ecb3f6. The antenna areas are those of lef/kn_tspc_dff_1.lef, measured on the GDS by knitshift.views, and the kit's are those of its LEF. Delay, power and leakage against the kit's are in the section on characterisation against the kit's flip-flop.

## kn_tspc_dff_2

kn_tspc_dff_2 is kn_tspc_dff_1 with double output drive. Its core, pins, device names and methods are those of kn_tspc_dff_1.

### Sizing

The output inverter has the drive of sg13g2_inv_2 and the output stage of sg13g2_dfrbpq_2, two fingers of 1.12 um PMOS and 0.74 um NMOS. The inverter doubles the load on qn, so qn falls later through MN4 and MN5, and these two were widened.

| device | kn_tspc_dff_1 | kn_tspc_dff_2 | reason |
|---|---|---|---|
| MP5, MN6 | 1.12 um, 0.74 um | 2.24 um, 1.48 um, two fingers each | drive equal to sg13g2_inv_2 |
| MN4, MN5 | 0.42 um | 0.60 um | at 0.42 um the toggle rate at slow fell to 3.44 GHz, and at 0.84 um the glitch rose to 4.67% of VDD and the clock slope fell to 0.93 ns at fast |
| MP4 | 1.12 um | 1.12 um | the toggle rate already exceeds that of kn_tspc_dff_1, and a wider MP4 would need two fingers and load y more |
| other devices | | unchanged | |

Three width sets were compared with the toggle, glitch and slope benches at all corners.

| set | toggle, typ / slow / fast | glitch, typ / slow / fast | clock slope, typ / slow / fast |
|---|---|---|---|
| 1, the _2 inverter only | 5.67 / 3.44 / 8.58 GHz | 0.78 / 0.96 / 0.79% | 3.72 / 7.38 / 1.50 ns |
| 2, MN4 and MN5 at 0.84 um | 6.69 / 4.13 / 10.38 GHz | 3.94 / 3.15 / 4.67% | 1.91 / 3.29 / 0.93 ns |
| 3, MN4 and MN5 at 0.60 um (the cell) | 6.67 / 4.01 / 10.42 GHz | 1.32 / 1.26 / 1.48% | 2.97 / 5.55 / 1.34 ns |

### Schematic figures

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | least |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 6.67 GHz | 4.01 GHz | 10.46 GHz | 4.01 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 2.11% | 2.01% | 2.30% | 2.30%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 2.97 ns | 5.55 ns | 1.33 ns | 1.33 ns, fast |
| clock slope, full ramp | | 4.95 ns | 9.25 ns | 2.22 ns | 2.22 ns, fast |

The rows were made by `.venv/bin/python benches/sizing/run.py --bench BENCH --cdl cells/kn_tspc_dff_2/kn_tspc_dff_2.cdl` on the code of commit 9ecb3f6. Run further with `--limit-ns 10000000` at each corner, the retention bench gives the least clock-low hold as 15.7 us and the least clock-high hold as 3.88 us, both at slow (typ 150 us and 28.2 us, fast 73.7 us and 41.8 us).

### Sign-off figures

The figures and the retention quote come from the same run as those of kn_tspc_dff_1.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | worst |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 5.65 GHz | 3.38 GHz | 8.82 GHz | 3.38 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 1.70% | 1.57% | 1.91% | 1.91%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 2.83 ns | 5.45 ns | 1.24 ns | 1.24 ns, fast |

### Retention

| clock | hottest, slow (ss, 1.08 V, 125 C) | least |
|---|---|---|
| clock low | above 1 us | above 1 us at every corner |
| clock high | above 1 us | above 1 us at every corner |

### Clock slope over temperature

| corner | limit | max_transition on CLK | -40 C | 25 C | 125 C | least |
|---|---|---|---|---|---|---|
| typ (tt, 1.20 V) | at least 2 | 0.7525 ns | 6.11 | 3.76 | 2.00 | 2.00, 125 C |
| slow (ss, 1.08 V) | at least 2 | 2.5074 ns | above 3.98 | above 3.98 | 2.17 | 2.17, 125 C |
| fast (ff, 1.32 V) | at least 2 | 0.3215 ns | 3.86 | 2.95 | 2.00 | 2.00, 125 C |

### Layout

lclayout's own placement routes D on Metal2 over the pin's own track, so the post-pass finds no access point for D. cells/kn_tspc_dff_2/place.json puts P1 and N1, the two gates of D, in the last column, so that one straight poly line joins them, and the cell routes without Metal2. An earlier placement put them between the clock gates of P2 and P3, so that the clock's poly crossed their column and D went around it on Metal1 and poly beside x and y. That route carried 1.54 fF of wiring on D, where the new one carries 0.35 fF (`signoff extract` of both layouts at typ, sum of the wiring capacitors on D), at the same width. The sign-off slope bench gives the new layout a clock-slope figure of 2.83 ns at typ, 5.45 ns at slow and 1.24 ns at fast, against 2.97, 5.58 and 1.30 ns for the earlier one, and cells/kn_tspc_dff_2/char.toml follows it. The capacitance of pin D at typ fell from 2.85 fF to 1.46 fF in Liberty, and the sign-off toggle figure at typ rose from 4.69 to 5.65 GHz.

| figure | kn_tspc_dff_2 | sg13g2_dfrbpq_2 |
|---|---|---|
| width | 8.64 um (18 sites) | 13.44 um (28 sites) |
| area | 32.66 um2 | 50.80 um2 |
| devices | 11, two of them with two fingers | 32 |
| wiring capacitance | 3.96 fF | |
| gate area on D | 0.1092 um2 | 0.1092 um2 |
| gate area on CLK | 0.2834 um2 | 0.2418 um2 |
| diffusion area on Q | 1.5438 um2 | 0.7161 um2 |

## kn_nstspc_dff_1

kn_nstspc_dff_1 is a rising-edge D flip-flop built from the non-full-swing TSPC (NSTSPC) core of Cheng and Huang, NSTSPC logic, Fig. 6, an output inverter and one keeper, which is our change to the paper's circuit. The first stage is the P latch of kn_tspc_dff_1, so x equals not D while CLK is low. While CLK is low, MPC precharges c to VDD, MQP holds g at VDD, and MQN passes c to tc, which so precharges only to about VDD minus Vtn. When CLK rises, g is bootstrapped above VDD through MQP's gate overlap. If x is high, MQ5 and the clocked foot MNF discharge tc and, through MQN, c, so MQ6 pulls qn high. If x is low, c stays high and MQ7 and MQ8 pull qn low. The output inverter turns qn into Q. Net and device names follow the paper (c, tc, g, QN, QP, Q5 to Q8).

### Pins

The pins are those of kn_tspc_dff_1: D, CLK (rising edge active), Q, VDD and VSS.

### Our change to the paper's circuit

On sg13_lv the paper's circuit cannot hold a stored high Q while CLK is low. tc precharges to only about 0.2 V below VDD, so MQ6 conducts a little and charges the floating low qn. When D falls in the clock-low phase, x rises and MQ5 joins tc to n5, which the foot discharged in the previous high phase. tc then falls further, MQ6 turns on and qn is lost within a few nanoseconds. We therefore add MK, an NMOS from qn to VSS with its gate on Q. It holds a low qn while Q is high, and MQ6 overpowers it when qn must rise. tc still precharges to VDD minus Vtn, and g is still bootstrapped. The cell has 14 transistors against the paper's 13.

The keeper has costs, found in the review of the change (design review, cases N1 to N12) by schematic runs that are not kept in the repository. It slows a rising qn, so CLK to Q of a captured 0 at slow grows from 149 ps to 227 ps with a 50 ps clock edge, and the hold time at fast from 27.3 ps to 46.4 ps. As in the paper's circuit, g is bootstrapped by only 0.02 to 0.05 V when the clock edge takes 0.5 ns, so MQ6 is never fully off while CLK is high, and the cell draws 0.18 to 0.94 uA with CLK high and Q high.

The table compares the paper's circuit with three changes, each sized like the cell. Retention is the least over both stored values and all D change cases, searched up to 1 us.

| circuit | transistors | retention low, typ / slow / fast | retention high, typ / slow / fast | toggle at slow | glitch, worst corner | clock slope at fast |
|---|---|---|---|---|---|---|
| paper's circuit (study/kn_nstspc_dff_1_paper.cdl) | 13 | 7.62 / 9.39 / 2.71 ns | below 1 ns at every corner | 3.49 GHz | 2.84%, typ | fails at 0.02 ns |
| keeper MK, 0.30 um (the cell) | 14 | above 1 us at every corner | above 1 us at every corner | 3.12 GHz | 2.94%, typ | 2.04 ns |
| foot next to tc (study/kn_nstspc_dff_1_foot.cdl) | 13 | 18.56 / 20.67 / 6.31 ns | below 1 ns at every corner | fails at 0.5 GHz | 21.63%, fast | fails at 0.02 ns |
| MQ6 at 0.26 um length (study/kn_nstspc_dff_1_long.cdl) | 13 | 17.23 / 10.53 / 8.20 ns | below 1 ns at every corner | 2.97 GHz | 5.83%, fast | fails at 0.02 ns |

Every figure was made by `.venv/bin/python benches/sizing/run.py --bench BENCH --cdl CDL` with BENCH retention, toggle, glitch or slope, on the CDL of each row and the code of commit 9ecb3f6. A search that fails at its passing end prints no figure and is given as failing there. The clock-high holds of the three rejected circuits are reported below 1 ns because the stored high Q is lost in the 50 ns clock-low level that follows every clock-high hold, not in the hold itself. The slope bench changes D in the clock-low phase, so it fails on the same loss at any clock edge. Moving the foot next to tc keeps x from reaching tc while CLK is low, but at the rising edge tc shares its charge with the discharged n5 and, through MQN, pulls c down, so the cell stores wrong values. A longer MQ6 leaks less, but it does not stop the charge sharing.

The keeper was tried 0.15 um wide at lengths from 0.13 um to 1 um, and 0.30 um and 0.42 um wide at 0.13 um, each with retention above 1 us on both levels at fast. At 0.13 um long, the toggle rate at slow was 3.24 GHz at 0.15 um, 3.12 GHz at 0.30 um and 2.95 GHz at 0.42 um. The trial netlists are not kept. lclayout draws every gate 0.13 um long, and at 0.15 um it places the diffusion contact below the channel, where it breaks the kit's Act.b and pSD.d rules next to the VSS tie. 0.30 um is the narrowest width whose contacts fit inside its diffusion, so it was chosen.

### Sizing

All devices are sg13_lv_nmos or sg13_lv_pmos, one finger, L = 0.13 um. The first widths were taken from the matching stages of kn_tspc_dff_1 and kept where two trials showed no better choice.

| device | stage | width | reason |
|---|---|---|---|
| MP1, MP2, MN1 | P latch | 0.42 um | as in kn_tspc_dff_1 |
| MPC, MQP | precharge of c, hold of g | 0.42 um | as MP3 of kn_tspc_dff_1 |
| MQN, MQ5, MNF | evaluation of tc and c | 0.74 um | at 0.96 um the toggle rate at slow fell to 3.05 GHz, because c and tc carry more capacitance |
| MQ6 | pull-up of qn | 1.12 um | as MP4 of kn_tspc_dff_1 |
| MQ7, MQ8 | pull-down of qn | 0.42 um | at 0.74 um the toggle rate at slow rose to 3.44 GHz, but the glitch grew from 1.59% to 7.66% of VDD at fast |
| MK | keeper of a low qn | 0.30 um | see above |
| MPQ, MNQ | output inverter | 1.12 um, 0.74 um | drive equal to sg13g2_inv_1 |

### Schematic figures

These are schematic figures from the sizing benches in benches/sizing, made by `.venv/bin/python benches/sizing/run.py --bench BENCH --cdl cells/kn_nstspc_dff_1/kn_nstspc_dff_1.cdl` on the code of commit 9ecb3f6. The methods are those of kn_tspc_dff_1.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | least |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 5.12 GHz | 3.12 GHz | 7.98 GHz | 3.12 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 2.94% | 2.82% | 2.71% | 2.94%, typ |
| clock slope, 20% to 80% | at least 0.5 ns | 5.29 ns | above 10 ns | 2.04 ns | 2.04 ns, fast |

tests/test_nstspc.py runs the retention bench at fast, searched up to 50 ns, on the cell and on the paper's circuit. The cell must hold 50 ns on both levels, and the paper's circuit must lose its state within 50 ns on at least one level, as the architecture predicts. The fault tc_cut of signoff/knitshift.toml cuts tc from MQN in a copy of the cell and expects signoff's logic check to fail on the rebuilt cell. In CI on 127f8c1 it did, with Q at 0 V where the model gives 1 in 11 of 23 steps at typ.

### Sign-off figures

The figures and the retention quote come from the same run as those of kn_tspc_dff_1.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | worst |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 4.37 GHz | 2.67 GHz | 6.82 GHz | 2.67 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 1.96% | 1.73% | 2.10% | 2.10%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 6.31 ns | above 10 ns | 2.39 ns | 2.39 ns, fast |

### Retention

| clock | hottest, slow (ss, 1.08 V, 125 C) | least |
|---|---|---|
| clock low | above 1 us | above 1 us at every corner |
| clock high | above 1 us | above 1 us at every corner |

### Clock slope over temperature

| corner | limit | max_transition on CLK | -40 C | 25 C | 125 C | least |
|---|---|---|---|---|---|---|
| typ (tt, 1.20 V) | at least 2 | 1.485 ns | above 6.73 | 4.25 | 2.00 | 2.00, 125 C |
| slow (ss, 1.08 V) | at least 2 | 2.5074 ns | above 3.98 | above 3.98 | above 3.98 | above 3.98 at every temperature |
| fast (ff, 1.32 V) | at least 2 | 0.5355 ns | 4.46 | 3.17 | 2.00 | 2.00, 125 C |

### Layout

The layout is generated by lclayout 0.0.18 and the template post-pass, like that of kn_tspc_dff_1. It uses Metal2 inside the cell.

| figure | kn_nstspc_dff_1 | kn_tspc_dff_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| width | 11.52 um (24 sites) | 7.68 um (16 sites) | 12.96 um (27 sites) |
| area | 43.55 um2 | 29.03 um2 | 48.99 um2 |
| transistors | 14 | 11 | 32 |
| wiring capacitance | 5.81 fF | 4.49 fF | |
| gate area on D | 0.1092 um2 | 0.1092 um2 | 0.1092 um2 |
| gate area on CLK | 0.3146 um2 | 0.26 um2 | 0.2418 um2 |
| diffusion area on Q | 1.0509 um2 | 1.0509 um2 | 0.6324 um2 |

The area and wiring capacitance are the figures of `signoff run signoff/knitshift.toml` on commit 9ecb3f6, and the antenna areas those of lef/kn_nstspc_dff_1.lef.

## kn_nstspc_dff_2

kn_nstspc_dff_2 is kn_nstspc_dff_1, keeper included, with double output drive. Its core, pins, device names and methods are those of kn_nstspc_dff_1.

### Sizing

| device | kn_nstspc_dff_1 | kn_nstspc_dff_2 | reason |
|---|---|---|---|
| MPQ, MNQ | 1.12 um, 0.74 um | 2.24 um, 1.48 um, two fingers each | drive equal to sg13g2_inv_2 |
| MQ7, MQ8 | 0.42 um | 0.60 um | with the _2 inverter alone the toggle rate at slow fell from 3.12 to 3.01 GHz, and at 0.60 um it is 3.35 GHz with the glitch at 1.60% of VDD at fast, as for kn_tspc_dff_2's MN4 and MN5 |
| other devices | | unchanged | |

### Schematic figures

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | least |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 5.27 GHz | 3.35 GHz | 8.16 GHz | 3.35 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 2.44% | 2.34% | 2.38% | 2.44%, typ |
| clock slope, 20% to 80% | at least 0.5 ns | 5.45 ns | above 10 ns | 2.12 ns | 2.12 ns, fast |

The rows were made by `.venv/bin/python benches/sizing/run.py --bench BENCH --cdl cells/kn_nstspc_dff_2/kn_nstspc_dff_2.cdl` on the code of commit 9ecb3f6.

### Sign-off figures

The figures and the retention quote come from the same run as those of kn_tspc_dff_1.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | worst |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 4.63 GHz | 2.93 GHz | 7.23 GHz | 2.93 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 1.82% | 1.66% | 1.92% | 1.92%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 6.46 ns | above 10 ns | 2.45 ns | 2.45 ns, fast |

### Retention

| clock | hottest, slow (ss, 1.08 V, 125 C) | least |
|---|---|---|
| clock low | above 1 us | above 1 us at every corner |
| clock high | above 1 us | above 1 us at every corner |

### Clock slope over temperature

| corner | limit | max_transition on CLK | -40 C | 25 C | 125 C | least |
|---|---|---|---|---|---|---|
| typ (tt, 1.20 V) | at least 2 | 1.5215 ns | above 6.57 | 4.25 | 2.00 | 2.00, 125 C |
| slow (ss, 1.08 V) | at least 2 | 2.5074 ns | above 3.98 | above 3.98 | above 3.98 | above 3.98 at every temperature |
| fast (ff, 1.32 V) | at least 2 | 0.562 ns | 4.35 | 3.17 | 2.00 | 2.00, 125 C |

### Layout

lclayout's own placement leaves pin Q with no free Metal2 track. cells/kn_nstspc_dff_2/place.json keeps the placement that lclayout chose for kn_nstspc_dff_1 and puts the two fingers of each output device in columns 9 and 10, so the cell is as wide as kn_nstspc_dff_1.

| figure | kn_nstspc_dff_2 | sg13g2_dfrbpq_2 |
|---|---|---|
| width | 11.52 um (24 sites) | 13.44 um (28 sites) |
| area | 43.55 um2 | 50.80 um2 |
| devices | 14, two of them with two fingers | 32 |
| wiring capacitance | 5.75 fF | |
| gate area on D | 0.1092 um2 | 0.1092 um2 |
| gate area on CLK | 0.338 um2 | 0.2418 um2 |
| diffusion area on Q | 1.5438 um2 | 0.7161 um2 |

The areas and wiring capacitances of both double-drive cells are the figures of `signoff run signoff/knitshift.toml` on commit 9ecb3f6, and the antenna areas those of their LEF files.

## Liberty and Verilog views

Each central cell has a Liberty library at every corner, liberty/CELL__typ.lib, liberty/CELL__slow.lib and liberty/CELL__fast.lib, and a Verilog model, verilog/CELL.v. `make lib` makes them under build/ with `python -m knitshift.char` on the netlist of `signoff extract`, and `make views` copies them for a commit. The Characterisation rules give the method. The units, thresholds and input ramp are the kit's, so the cells mix with sg13g2_stdcell in one timing run.

The table of setup for a rising D has ten D slews and four clock slews, that of setup for a falling D four of each, and the hold tables four D slews and six clock slews. Each hold is the greater of two histories of D before the edge, one that took the captured value early in the previous clock-high level, as a D from another flip-flop does, and one that took it in the clock-low level. Between the slew points the tables do not everywhere re-simulate within 5% or 2 ps. All but one of the middles that miss read the constraint longer than it re-simulates, and signoff/pending lists them (project:char:constraint_interpolation).

| corner | max_transition on CLK and D, kn_tspc_dff_1 / _2 / kn_nstspc_dff_1 / _2 | max_capacitance on Q, _1 / _2 cells |
|---|---|---|
| typ | 0.79 / 0.7525 / 1.485 / 1.5215 ns | 150 / 300 fF |
| slow | 2.5074 ns for all four | 150 / 300 fF |
| fast | 0.3375 / 0.3215 / 0.5355 / 0.562 ns | 150 / 300 fF |

max_transition is half of the least clock-slope figure of the sign-off slope bench on the extracted netlist at -40, 25 and 125 C with the process and supply of that corner, and at most 2.5074 ns, the kit's largest slew. Every least figure came at 125 C, so the fast Liberty's limit holds a clock at ff, 1.32 V and 125 C, and the typical Liberty's at tt, 1.2 V and 125 C. The figures are kept, rounded down, in cells/CELL/char.toml, and the rows CELL_clock_slope_range of signoff/knitshift.toml hold the Liberty to them (each cell's table Clock slope over temperature). The delay, power and constraint tables stop at max_transition, and the delay tables at max_capacitance.

Two choices follow finding R9 of the architecture's design review. The clock's internal power is given separately for D low and D high, each with Q equal to D, with `when` "!D&!Q" and "D&Q", because a TSPC flip-flop discharges and precharges its node y on every clock cycle only while D is low. Each of the eight leakage states is defined by CLK, D and the stored Q. Its figure is that of signoff's own leakage deck, the operating point seeded from the node voltages 2 ns after the last clock edge, where that operating point keeps Q and draws no more than the held state. Otherwise it is the held state's mean power in the transient over the 0.5 ns that end at that time (finding R23 of the design review). In kn_tspc_dff_1 at typ, the state CLK&D&Q reads 217 pW in Liberty, because the cell holds floating node y at 1.17 V and draws that much, while the operating point lets y settle at 0.70 V, turns on the pull-up of qn against the N latch and draws 7.30 uW (build/char/kn_tspc_dff_1__typ.json of `make lib` on commit 9ecb3f6). The Leakage section of the Benches and characterisation rules gives the method and the second figure of each such state, and build/char/CELL__CORNER.json gives both powers of every state with the nodes that the operating point moved.

The Verilog model is written from the typical Liberty by `python -m knitshift.views verilog`. Its register starts at X, as the cell does at power-up, and takes D on the rising edge of CLK. Its specify block gives CLK to Q and the setup, hold and pulse-width checks from the typical tables at an input slew of 0.05 ns and a load of 5 fF. Icarus Verilog ignores the timing checks.

## Characterisation against the kit's flip-flop

This section compares the Liberty of the four central flip-flops with that of sg13g2_dfrbpq_1, the nearest flip-flop of the kit, at each corner. Every figure is read at one input slew and one load, both points of the kit's own delay and power tables and stated below with the tables, and both slews of a setup or hold constraint equal that input slew. Our figures come from the Liberty committed in liberty/ with commit eac10dc, which `make lib` makes again unchanged in CI (signoff's rebuilt check), and the kit's from its sg13g2_stdcell Liberty of the same corner, read in place. The tables below were printed from those files by `python -m knitshift.compare --liberty-dir build/liberty` and are copied here unchanged. The tool interpolates each table between its points and clamps only where the slew or load lies outside a table, which it then notes below that table. No table of this run needed it.

| figure | read from |
|---|---|
| CLK to Q | cell_rise and cell_fall of the rising_edge arc of Q |
| setup, hold | rise_constraint and fall_constraint of setup_rising and hold_rising on D |
| CLK capacitance | capacitance of pin CLK |
| clock energy per cycle | rise_power plus fall_power of the CLK internal_power whose `when` holds D with Q equal to D, "!D&!Q" and "D&Q" in ours, "(!D * RESET_B * !Q)" and "(D * RESET_B * Q)" in the kit's |
| leakage | cell_leakage_power, and the least and greatest leakage_power state |

sg13g2_dfrbpq_1 is not an equal comparison. It has an asynchronous reset and a static master-slave latch pair, so its delay, capacitance and leakage carry the devices of the reset, and its latches keep their state at any clock level, which ours do only for the retention times given above. Each ratio is ours over the kit's, so a negative ratio means that the two constraints have opposite signs. Our clock energy with D = 1 is near zero because no precharged node of ours is discharged in that state, and the clock's gate charge comes from the clock's driver, not from VDD. The rise_power of that state is negative and its fall_power positive and nearly equal, so over a cycle the supply gives about as much as it takes back.

Our leakage figures follow the Leakage section of the Benches and characterisation rules. A state whose DC operating point keeps Q and draws no crossover current takes the operating point's figure, as signoff's own leakage deck does. The other states take the power that the cell draws 2 ns after the edge in a transient, which in many states still includes the current of floating nodes settling after the edge and falls further over a longer hold. cell_leakage_power is the mean of the eight states in our Liberty.

Made by `python -m knitshift.compare --liberty-dir build/liberty` from kn_tspc_dff_1__typ.lib, kn_tspc_dff_2__typ.lib, kn_nstspc_dff_1__typ.lib, kn_nstspc_dff_2__typ.lib, kn_tspc_dff_1__slow.lib, kn_tspc_dff_2__slow.lib, kn_nstspc_dff_1__slow.lib, kn_nstspc_dff_2__slow.lib, kn_tspc_dff_1__fast.lib, kn_tspc_dff_2__fast.lib, kn_nstspc_dff_1__fast.lib, kn_nstspc_dff_2__fast.lib in build/liberty and sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_fast_1p32V_m40C.lib in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib.

Every figure is read at an input slew of 0.0966 ns and a load of 0.0234 pF. Each of ours is followed by its ratio to sg13g2_dfrbpq_1's in brackets.

### typ, 1.2 V, 25 C

| figure | unit | sg13g2_dfrbpq_1 | kn_tspc_dff_1 | kn_tspc_dff_2 | kn_nstspc_dff_1 | kn_nstspc_dff_2 |
|---|---|---|---|---|---|---|
| CLK to Q, Q rising | ps | 259.6 | 180.9 (0.697) | 147.1 (0.566) | 181.8 (0.700) | 145.4 (0.560) |
| CLK to Q, Q falling | ps | 246.8 | 181.2 (0.734) | 156.3 (0.633) | 218.4 (0.885) | 204.5 (0.829) |
| setup, D rising | ps | 126.1 | 8.753 (0.0694) | 8.377 (0.0664) | 30.46 (0.242) | 20.23 (0.160) |
| setup, D falling | ps | 120.7 | 151.0 (1.25) | 141.0 (1.17) | 145.2 (1.20) | 145.7 (1.21) |
| hold, D rising | ps | -71.56 | 57.75 (-0.807) | 52.18 (-0.729) | 66.32 (-0.927) | 76.63 (-1.07) |
| hold, D falling | ps | -42.82 | -90.46 (2.11) | -84.24 (1.97) | -83.58 (1.95) | -84.08 (1.96) |
| CLK capacitance | fF | 2.770 | 3.719 (1.34) | 3.452 (1.25) | 4.119 (1.49) | 4.313 (1.56) |
| clock energy per cycle, D = 0 | fJ | 20.81 | 10.85 (0.521) | 10.89 (0.523) | 11.15 (0.536) | 13.64 (0.656) |
| clock energy per cycle, D = 1 | fJ | 31.43 | 0.003373 (0.000107) | -0.003312 (-0.000105) | -0.002358 (-0.0000750) | -0.003901 (-0.000124) |
| leakage, cell_leakage_power | pW | 510.5 | 6573 (12.9) | 11080 (21.7) | 2546 (4.99) | 3162 (6.19) |
| leakage, least state | pW | 443.2 | 169.1 (0.382) | 252.4 (0.569) | 154.2 (0.348) | 120.5 (0.272) |
| leakage, greatest state | pW | 593.7 | 32170 (54.2) | 31940 (53.8) | 13230 (22.3) | 17950 (30.2) |
| least leakage state | | CLK&!D&!RESET_B&!Q | CLK&!D&!Q | CLK&!D&!Q | !CLK&!D&!Q | CLK&D&Q |
| greatest leakage state | | !CLK&D&RESET_B&!Q | !CLK&!D&Q | !CLK&!D&Q | CLK&D&!Q | CLK&D&!Q |

### slow, 1.08 V, 125 C

| figure | unit | sg13g2_dfrbpq_1 | kn_tspc_dff_1 | kn_tspc_dff_2 | kn_nstspc_dff_1 | kn_nstspc_dff_2 |
|---|---|---|---|---|---|---|
| CLK to Q, Q rising | ps | 387.9 | 271.0 (0.699) | 216.1 (0.557) | 272.3 (0.702) | 212.3 (0.547) |
| CLK to Q, Q falling | ps | 374.9 | 279.4 (0.745) | 236.0 (0.630) | 327.6 (0.874) | 303.1 (0.809) |
| setup, D rising | ps | 207.0 | 21.40 (0.103) | 21.01 (0.102) | 29.74 (0.144) | 20.89 (0.101) |
| setup, D falling | ps | 187.1 | 208.9 (1.12) | 192.3 (1.03) | 204.7 (1.09) | 205.2 (1.10) |
| hold, D rising | ps | -114.3 | 86.23 (-0.754) | 76.01 (-0.665) | 92.39 (-0.808) | 108.0 (-0.944) |
| hold, D falling | ps | -57.85 | -116.4 (2.01) | -108.7 (1.88) | -112.1 (1.94) | -112.9 (1.95) |
| CLK capacitance | fF | 2.587 | 3.616 (1.40) | 3.340 (1.29) | 3.991 (1.54) | 4.178 (1.62) |
| clock energy per cycle, D = 0 | fJ | 16.72 | 8.939 (0.534) | 8.886 (0.531) | 9.100 (0.544) | 11.15 (0.667) |
| clock energy per cycle, D = 1 | fJ | 29.35 | 0.006185 (0.000211) | -0.0008364 (-0.0000285) | -0.001275 (-0.0000434) | -0.001999 (-0.0000681) |
| leakage, cell_leakage_power | pW | 2384 | 8350 (3.50) | 9531 (4.00) | 4889 (2.05) | 5819 (2.44) |
| leakage, least state | pW | 2038 | 762.8 (0.374) | 1271 (0.623) | 755.1 (0.370) | 808.0 (0.396) |
| leakage, greatest state | pW | 2901 | 39690 (13.7) | 39170 (13.5) | 17080 (5.89) | 23160 (7.99) |
| least leakage state | | CLK&!D&!RESET_B&!Q | CLK&!D&!Q | CLK&!D&!Q | !CLK&!D&!Q | CLK&D&Q |
| greatest leakage state | | !CLK&D&RESET_B&!Q | !CLK&!D&Q | !CLK&!D&Q | CLK&D&!Q | CLK&D&!Q |

### fast, 1.32 V, -40 C

| figure | unit | sg13g2_dfrbpq_1 | kn_tspc_dff_1 | kn_tspc_dff_2 | kn_nstspc_dff_1 | kn_nstspc_dff_2 |
|---|---|---|---|---|---|---|
| CLK to Q, Q rising | ps | 177.5 | 127.0 (0.715) | 106.3 (0.599) | 128.8 (0.726) | 106.6 (0.601) |
| CLK to Q, Q falling | ps | 172.0 | 122.4 (0.712) | 106.0 (0.616) | 146.2 (0.850) | 136.4 (0.793) |
| setup, D rising | ps | 85.79 | 1.200 (0.0140) | 1.928 (0.0225) | 17.33 (0.202) | 12.92 (0.151) |
| setup, D falling | ps | 74.79 | 104.1 (1.39) | 97.64 (1.31) | 103.6 (1.39) | 102.3 (1.37) |
| hold, D rising | ps | -51.19 | 46.06 (-0.900) | 42.51 (-0.830) | 46.91 (-0.916) | 51.01 (-0.996) |
| hold, D falling | ps | -27.77 | -57.20 (2.06) | -52.42 (1.89) | -54.26 (1.95) | -55.00 (1.98) |
| CLK capacitance | fF | 2.993 | 3.833 (1.28) | 3.574 (1.19) | 4.262 (1.42) | 4.463 (1.49) |
| clock energy per cycle, D = 0 | fJ | 25.71 | 13.48 (0.524) | 13.64 (0.531) | 13.91 (0.541) | 16.78 (0.653) |
| clock energy per cycle, D = 1 | fJ | 38.64 | -0.0003438 (-0.00000890) | -0.005059 (-0.000131) | -0.001425 (-0.0000369) | 0.03385 (0.000876) |
| leakage, cell_leakage_power | pW | 1055 | 9263 (8.78) | 9911 (9.39) | 3166 (3.00) | 46980 (44.5) |
| leakage, least state | pW | 915.6 | 350.5 (0.383) | 512.5 (0.560) | 290.9 (0.318) | 485.0 (0.530) |
| leakage, greatest state | pW | 1183 | 27330 (23.1) | 27290 (23.1) | 12180 (10.3) | 204200 (173) |
| least leakage state | | !CLK&D&!RESET_B&!Q | CLK&D&Q | CLK&!D&Q | !CLK&!D&!Q | !CLK&!D&!Q |
| greatest leakage state | | CLK&D&RESET_B&!Q | !CLK&!D&Q | !CLK&!D&Q | CLK&D&!Q | CLK&!D&Q |

## Multiple fingers and multipliers

A schematic device may carry `ng` and `m`, as the kit's own schematics do. Its `w` is the total width of its `ng` fingers, and `m` repeats the whole device. The layout flow draws each finger as a device of width w/ng, and each of the `m` copies in full, so that lclayout can share diffusion between fingers where the nets allow. A finger width off the 5 nm grid, or an `m` or `ng` that is not a whole number of at least 1, stops the build with a message that names the device. The double-drive cells use two fingers in their output inverters.
