# Benches and characterisation rules

The figures of each flip-flop that Liberty cannot carry come from our own benches. signoff runs every bench at each corner on the netlist from `signoff extract` and judges the printed figures against the spec rows. These rules add to the Benches and Characterisation sections of the knitshift architecture, and include the cases from a second review of the plan (cases 1 to 5 in the design review).

| bench | figures | judged by |
|---|---|---|
| retention | CELL_low_ns, CELL_high_ns | locked rows CELL_retention_low and CELL_retention_high |
| toggle | CELL_fmax_ghz | locked row CELL_toggle |
| slope | CELL_clk_slew_ns | locked row CELL_clock_slope |
| glitch | CELL_excursion_pct | row CELL_glitch, added in signoff/knitshift.toml |

signoff runs each bench as `.venv/bin/python -m knitshift.bench BENCH` once at each corner, a [[bench]] of signoff/knitshift.toml. The command simulates every flip-flop of `$SIGNOFF_NETLIST`, which holds the cells of the bench as `signoff extract` writes them, with the models, temperature and supply of `$SIGNOFF_HEADER`, and the tolerances of signoff's own decks. It runs one ngspice thread a run, as many runs at once as it has cores, and prints `CELL_FIGURE = VALUE` lines once every search has ended. A bench exits non-zero when any of its simulations fails, a value is missing or garbled, or a search fails at its passing end, and it then prints no figure at all. The same command runs outside signoff with `--netlist`, `--header` and `--folder`.

Each search is a bisection on a log scale with a fixed number of steps, and its upper end is tried first, except for the clock-high holds below. A cell that passes at the upper end prints that end, so a printed upper end means "at least".

| bench | searched between | steps | printed at the upper end |
|---|---|---|---|
| retention | 1 ns and 1 us of hold | 10 | 1000 |
| toggle | 1 GHz and 20 GHz | 8 | 20 |
| slope | 0.02 ns and 10 ns | 8 | 10 |

## Retention

Each run holds one clock level for the time under test, with one stored value. The opposite level precedes it for 50 ns, the time that its own retention row requires the cell to bear, and D makes its worst change within those 50 ns. The bench states a set of change times spread over the 50 ns and keeps the one that gives the shortest retention. A second case changes D to the opposite of the stored value just after the hold starts. Where the level under test does not end at an active edge, the other level follows it for 50 ns before that edge.

Q is checked from the start of the hold until the next active edge, so that damage done during the hold but shown later still counts. The state is lost when Q crosses VDD/2 anywhere in that span. The hold time is found by bisection up to 1 us, with a coarse time step during the hold. A cell that keeps its state for 1 us prints 1000, and the datasheet quotes it as "above 1 us".

The sign-off bench changes D at 0.5, 5, 15, 30, 45 and 49.5 ns after the opposite level starts, and as the second case 0.5 ns after the hold starts. Two more cases replace the 50 ns opposite level with four cycles of a fast clock, whose levels last 0.25 ns (half a period at the 2 GHz of the toggle rows) and 1 ns. The cell holds the opposite value through them, and D changes to the stored value in the high level before the last low level, so that the edge that starts the hold, or the one before it for a clock-low hold, stores a new value. After such levels the paper's circuit at fast loses a stored high Q with the clock low in 4.8 ns and 15 ns, where after a 50 ns level it holds for 150 ns (design review, case B1). Each cell thus has 36 cases at each corner. The clock is a straight source at CLK with 50 ps edges, Q has no load beyond the cell's own, and the time step is at most the greater of 1 ns and a thousandth of the hold.

A clock-high hold can lose Q in the low level that follows it, so a short high hold may fail where a longer one passes. The paper's circuit at fast fails high holds of 1 ns and 3 ns and passes from 10 ns to 1 us (case B2). The clock-high cases therefore try holds of 1 ns and 3 ns in turn before 1 us, and the bisection runs between the last passing hold and the first failing one. The ladder stops at 3 ns, because each rung is one more run of every clock-high case, and the failing holds of the paper's circuit end there. A clock-low hold ends at the active edge and its floating nodes only drift, so the clock-low cases try 1 us alone and search from 1 ns only when it fails.

CELL_low_ns and CELL_high_ns are each the least result over both stored values and all the cases. The bench is compared once with a hand calculation, the capacitance of the node that fails first over its leakage current taken from a separate operating point (see Second figures below).

## Toggle

The cell divides by two, with Q fed back to D through kn_clkinv_4, or through sg13g2_inv_4 until that cell exists. The clock reaches CLK through a second sg13g2_inv_4, whose source has ramps of a tenth of the period. A clock frequency passes only if Q, sampled at each falling edge of that source, is within 20% of a rail and alternates for 8 cycles after 3 cycles of settling. Counting Q edges is not enough, because a broken divider can give the right number of edges with the wrong sequence. CELL_fmax_ghz is the highest passing frequency, found by bisection. The bench is compared once with CLK to Q plus setup from the typical Liberty.

## Clock slope

Both clock edges are slowed together, and D changes to the opposite value in the phase after the active edge, at a set of times that includes times within the falling ramp. A transition passes when Q takes the value D had at the active edge and does not take the value from the opposite phase before the next active edge. CELL_clk_slew_ns is the largest passing transition, found by bisection at each corner.

The clock has flat levels of 2 ns between its ramps, and D takes the next value to be stored in the middle of each low level. The stored sequence is 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, where the first value only sets the state. After each later active edge D changes at one of six times, in turn: at 10%, 50% and 90% of the flat high level, and at 25%, 50% and 75% of the falling ramp. Each of the six times thus meets both stored values. Q must hold each value from 0.5 ns after its rising ramp until the next rising ramp starts, and through that ramp when the value repeats. The criterion is capture on the right edge, as the clock-slope row states. Close to the limit Q may still move almost to VDD/2 without crossing it, 41% to 49% of VDD for kn_tspc_dff_1 (case B3). max_transition on CLK is therefore half of the figure, and the glitch bench holds Q within 20% of VDD there.

The transition is measured from 20% to 80% of VDD, so the straight source ramp from rail to rail lasts the figure divided by 0.6. The kit's Liberty files at our three corners use the same thresholds with a slew derate of 1 (sg13g2_stdcell Liberty, library header), so the figure, Liberty slews and max_transition all compare directly.

## Glitch

The glitch bench runs at every corner. Q drives one sg13g2_inv_1 input and nothing else, the least load that a Q drives in use, because a light load shows a large excursion. An unloaded Q shows more (case B5). D is held at the stored value, so every active edge stores the same value again. The clock runs for a fixed number of cycles, for both stored values, once at the rate of the toggle row with sharp edges, and with flat phases of 1 ns once at the transition of the clock-slope row and once at the cell's max_transition on CLK at that corner. The excursion grows steeply with the transition, so the largest transition that the Liberty allows is run as well (case B4). A 0.5 ns transition from 20% to 80% is an 833 ps ramp from rail to rail, which does not fit in the 250 ps phases of a 2 GHz clock, so the two runs cannot share one rate.

CELL_excursion_pct is the largest distance of Q from the rail of its stored value, as a percentage of VDD, over the last four of six clock cycles. No locked row holds this limit, so signoff/knitshift.toml adds a row CELL_glitch with a maximum of 20. The last two stages of each flip-flop are sized to meet it. The bench reads the rate and the transition from the cell's rows CELL_toggle and CELL_clock_slope of the locked limits and max_transition from cells/CELL/char.toml as knitshift.char does, and the sharp edges come through sg13g2_inv_4 as in the toggle bench.

## Second figures

Two tests in tests/test_bench_figures.py compare the benches with figures found another way, each at one point and within a factor of 1.25 either way, so that a factor of 2 or a swapped edge fails.

| bench | point | second figure |
|---|---|---|
| retention | kn_tspc_dff_1 at slow, clock low, Q = 1 stored, D low during the hold, searched up to 100 us | qn floats low and leaks up to the switching point of the output inverter. The hold is the sum over 20 equal voltage steps up to that point of C dV / I, with the current into qn from operating points with qn held by a source, and its capacitance from a small-signal analysis at 100 MHz at the same points. Both come from the extracted netlist |
| toggle | kn_tspc_dff_1 at typ | 1 / (CLK to Q + inverter delay + setup), the longer of the two loops (Q rising with D falling, and Q falling with D rising), from our typical Liberty and the kit's typical Liberty of sg13g2_inv_4 |

The capacitance is taken at each step, because close to the switching point the output inverter's gain multiplies the capacitance between its gate and drain several times over.

## Characterisation

`python -m knitshift.char --cell CELL --corner CORNER` characterises one flip-flop at one corner on build/extracted/CELL.spice, the netlist of `signoff extract`, with the kit's MOS models of the corner and the tolerances of signoff's own decks (Gear integration, reltol 1e-3, trtol 0.15, chgtol 1e-16, abstol 1.2 nA), with gmin lowered to 1e-15 S. Each table is one ngspice deck with one transient a point, and every transient writes its waveforms with wrdata. The figures are read from those files, so that a capture that fails inside a search is a measured outcome and not a failed measure. A point whose file is missing, short, garbled or ends early stops the run, and so does any ngspice error. The cell's settings are in cells/CELL/char.toml.

| Liberty group | table | method |
|---|---|---|
| CLK to Q delay and transition | 6 clock slews x 6 loads | Q is stored low, D rises 2 ns before the measured edge and falls 1 ns after the clock falls, so one transient gives both Q edges |
| Q internal power | as the delay | energy from VDD over the clock edge that moves Q, less the static power of the new state over the same time and less C x VDD squared on a rising Q |
| CLK internal power, `when` "!D&!Q" and "D&Q" | 6 clock slews | the clock toggles with D held, so Q equals D, and the fifth rising and fourth falling edges are measured |
| D internal power, `when` "!CLK" and "CLK" | 6 D slews | D toggles with the clock held, after an edge has stored the first D |
| pin capacitance | one figure a pin | charge from the pin's source over each edge divided by VDD, the mean over both levels of the other input and every slew |
| setup and hold, D rising and falling | 3 x 3 | the search below |
| minimum pulse width, high and low | 3 clock slews | the search below for each stored value, with a long pulse as the reference, and the greater of the two |
| leakage, eight states | one figure a state | the operating point seeded from the node voltages 2 ns after the last clock edge, as in signoff's own leakage deck |

The clock slews take 1.6%, 6%, 16%, 40%, 70% and 100% of max_transition, and the constraint slews 1.6%, 16% and 100% of it. The point at 70% splits the widest gap, where a straight line between 40% and 100% missed CLK to Q by 5% in the review of the plan. max_transition on CLK is half of the cell's clock-slope figure at that corner, and at most the kit's largest slew of 2.5074 ns. The clock-slope figures are those of the sign-off slope bench on the extracted netlist, rounded down and kept in cells/CELL/char.toml, because characterisation runs before `signoff run` in CI. The loads are given per cell, 1 fF to 150 fF for the _1 cells and 1 fF to 300 fF for the _2 cells, and max_capacitance is the largest. All edges are straight ramps from rail to rail that last the 20% to 80% slew divided by 0.6.

The clock's own power is given only for the states in which Q keeps its value, so that an edge that moves Q is counted once, in the power of Q. The static power that each energy is taken beyond is read over the last 0.5 ns of the edge's window, after the cell has settled in its new state, because the NSTSPC cells draw microamperes with CLK low and Q high and much less after the next edge.

Where the operating point loses the stored value, because a floating node settles elsewhere, the leakage of that state is the transient's mean supply power over the 0.5 ns before the operating point would be taken. Where the operating point keeps the value, a floating node that it moves to the middle of the supply shows as crossover current, as it does in signoff's deck.

### Setup, hold and pulse width

Each setup and hold point is simulated with the clock level that follows the active edge held for 50 ns, with a coarse time step once the edge has settled. A point passes only if Q is right at the end of those 50 ns and CLK to Q is at most 10% over the reference, whose D changed long before the edge or long after it. A capture that leaves a dynamic node part-way and loses the value during the following level therefore counts as a failure, and the constraint moves out accordingly. Minimum pulse width is judged the same way, with Q read after the level that follows the pulse, because a keeper can undo a capture from a short pulse once the pulse has ended. The load is the table's least.

The offset of D from the clock, both at 50%, is searched for each point. Every run of the search is one deck holding all the points of a table that are still open, and a point takes at most six runs. The first run holds the reference and three offsets around zero (100 ps for a pulse width). While only passes or only failures are known, each run steps out by one, four and twelve times the first spacing. Once both are known, each run tries the secant estimate on 1 / (push-out - 1), aimed at 9.5%, with a close offset each side of it and the middle of the bracket, or the quarters of the bracket when the secant has too few points or the last run fell on one side. A point is found when a passing offset has at least 8% push-out, or when the passing and the failing offsets lie within 2 ps or 5% of each other, and the least passing offset is written. A point still open after six runs stops the characterisation. The time step is at most 10 ps from the first edge of a run to 0.8 ns after the last, by breakpoints that the run checks in its waves.

The brackets span plus and minus 500 ps and half of each ramp besides, because slow ramps move the failure point by up to half their length. At 1.47 ns of both slews, kn_tspc_dff_1 at typ still fails setup for a falling D at +500 ps. Pulse widths are searched from 0 to 500 ps and one whole clock ramp, because a pulse shorter than its ramps is a triangle that does not reach the rail. A point outside its bracket stops the characterisation.

The clock pins' max_transition uses the same 20% to 80% definition as CELL_clk_slew_ns and stays below it with margin. The delay and slew tables stop at max_transition.

## Retention in the datasheet

The datasheet quotes, for each clock level separately, the retention at the hottest corner run and the least retention over all corners run, and names the corner that gave the least. It reads the figures from signoff's spec/values.csv. The hottest corner is not always the worst. In a trial quoted in the Design review of the architecture, finding R3, a stored low output of an NSTSPC flip-flop was lost sooner at ff, -40 C than at 125 C.

## Schematic sizing benches

The benches in benches/sizing size the transistors on the hand-written schematic before layout. They are not the sign-off benches above, and they depart from them in three places.

| bench | sign-off rule above | sizing bench |
|---|---|---|
| toggle | Q is fed back through kn_clkinv_4, or sg13g2_inv_4 until it exists | Q is fed back through sg13g2_inv_1 |
| glitch | the clock runs at the rate of the toggle row, and Q drives one sg13g2_inv_1 input | the clock runs at 500 MHz, and Q drives 2 fF |
| slope | D changes at a set of times that includes times within the falling ramp | D changes once, in the middle of the flat high phase, which gave a limit 1.7% higher at fast on kn_nstspc_dff_1 in the review of its keeper |

Their figures therefore guide the sizing and are quoted as schematic figures only.

The sizing retention bench follows the retention rule above and reports the figure of every case beside the least. In the clock-low cases that change D within the opposite level, D returns to the stored value 0.5 ns after the hold starts, so that over all cases the hold sees D at both values. In the clock-high cases the storing edge ends the opposite level, so the change within that level is the one to the value that is then stored.
