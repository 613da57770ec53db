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

These are schematic figures from the sizing benches in benches/sizing, run on the CDL above with the kit's ngspice models. The sign-off figures come from signoff's spec rows after extraction, in a later issue.

| figure | limit | typ (tt, 1.20 V, 25 C) | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) | least |
|---|---|---|---|---|---|
| toggle, highest clock | at least 2 GHz | 6.11 GHz | 3.77 GHz | 9.42 GHz | 3.77 GHz, slow |
| retention, clock low | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| retention, clock high | at least 50 ns | above 1 us | above 1 us | above 1 us | above 1 us at every corner |
| glitch, largest Q excursion | at most 20% of VDD | 1.56% | 1.46% | 1.61% | 1.61%, fast |
| clock slope, 20% to 80% | at least 0.5 ns | 2.95 ns | 5.83 ns | 1.26 ns | 1.26 ns, fast |
| clock slope, full ramp | | 4.92 ns | 9.71 ns | 2.09 ns | 2.09 ns, fast |

Each row was made by `.venv/bin/python benches/sizing/run.py --bench BENCH` with BENCH toggle, retention, glitch or slope, which runs all three corners. The methods are as follows.

- Toggle: a divide-by-two loop with Q through sg13g2_inv_1 back to D and the clock through sg13g2_inv_4. A clock passes only if Q, sampled just before each of 16 rising edges, alternates and is within 20% of a rail. The highest clock is found by bisection on a log scale from 0.5 to 20 GHz in 10 steps.
- Retention: for each clock level and each stored value, the opposite level is held for 50 ns with D changed to the opposite value 0.5 ns after it starts, and then the level under test is held with D changed again 0.5 ns after it starts. Q must stay on the right side of VDD/2 until the next rising edge and be right 0.5 ns after it. The hold is found by bisection on a log scale from 1 ns to 1 us in 10 steps.
- Glitch: Q stored at 0 with D = 0 and at 1 with D = 1, 2 fF on Q, the clock running with 1 ns phases, once through sg13g2_inv_4 and once as a straight ramp of 0.5 ns (20% to 80%) at CLK. The figure is the largest excursion of Q from its rail after the first two cycles.
- Clock slope: a straight clock ramp at CLK, both edges equal. D takes the value to be stored in the middle of each low phase and the opposite value in the middle of each high phase, for the stored sequence 0, 1, 1, 0, 0, 1, 0. Q must hold each stored value from 0.5 ns after its rising edge until the next rising edge, and through it when the value repeats. The limit is found by bisection on a log scale from 0.02 to 10 ns in 10 steps.

The retention benches stop at 1 us. Run further with `--limit-ns 10000000`, the same bench gives the least clock-low hold as 9.37 us and the least clock-high hold as 3.70 us, both at slow (typ 97.8 us and 26.9 us, fast 150 us and 39.9 us). The clock-high figure comes from the case with Q = 1 and D changed to 0, in which x floats low. With D held instead (`--bench retention-plain`), the clock-high hold is above 10 ms at every corner.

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

The kit has no flip-flop without reset, so sg13g2_dfrbpq_1, a static flip-flop with reset, is the nearest kit cell. Our area and wiring capacitance are the figures of `signoff run signoff/knitshift.toml` (lvs and pex) on the layout of this issue. The antenna areas are those of lef/kn_tspc_dff_1.lef, measured on the GDS by knitshift.views, and the kit's are those of its LEF. Delay, power and leakage against the kit's need the Liberty of the characterisation work and are open in signoff/pending.

## Multiple fingers and multipliers

A schematic device may carry `ng` and `m`, as the kit's own schematics do. Its `w` is the total width of its `ng` fingers, and `m` repeats the whole device. The layout flow draws each finger as a device of width w/ng, and each of the `m` copies in full, so that lclayout can share diffusion between fingers where the nets allow. A finger width off the 5 nm grid, or an `m` or `ng` that is not a whole number of at least 1, stops the build with a message that names the device. Every device of kn_tspc_dff_1 has one finger and no multiplier.
