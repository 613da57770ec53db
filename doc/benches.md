# Benches and characterisation rules

The figures of each flip-flop that Liberty cannot carry come from our own benches. signoff runs every bench at each corner on the netlist from `signoff extract` and judges the printed figures against the spec rows. These rules add to the Benches and Characterisation sections of the knitshift architecture, and include the cases from a second review of the plan (cases 1 to 5 in the design review).

| bench | figures | judged by |
|---|---|---|
| retention | CELL_low_ns, CELL_high_ns | locked rows CELL_retention_low and CELL_retention_high |
| toggle | CELL_fmax_ghz | locked row CELL_toggle |
| slope | CELL_clk_slew_ns | locked row CELL_clock_slope |
| slope | CELL_clk_slew_ratio | row CELL_clock_slope_range, added in signoff/knitshift.toml |
| glitch | CELL_excursion_pct | row CELL_glitch, added in signoff/knitshift.toml |

signoff runs each bench as `.venv/bin/python -m knitshift.bench BENCH` once at each corner, a [[bench]] of signoff/knitshift.toml, and the slope bench again at each temperature of its range row (see Clock slope). The command simulates every flip-flop of `$SIGNOFF_NETLIST`, which holds the cells of the bench as `signoff extract` writes them, with the models, temperature and supply of `$SIGNOFF_HEADER`, and the tolerances of signoff's own decks. It runs one ngspice thread a run, as many runs at once as it has cores, and prints `CELL_FIGURE = VALUE` lines once every search has ended. A bench exits non-zero when any of its simulations fails, a value is missing or garbled, or a search fails at its passing end, and it then prints no figure at all. The same command runs outside signoff with `--netlist`, `--header` and `--folder`.

Each search first tries the values in the table below in turn, and then bisects on a log scale, with a fixed number of steps, between the last passing value and the first failing one. The toggle and slope searches try the lower end first and then the upper end. The retention search tries the upper end first with the clock low, and climbs a ladder of short holds with the clock high (see Retention). A cell that fails at the lower end stops the bench. A cell that passes at the upper end prints that end, so a printed upper end means "at least".

| bench | searched between | tried first, in turn | steps | printed at the upper end |
|---|---|---|---|---|
| retention, clock low | 1 ns and 1 us of hold | 1 us, then 1 ns if 1 us fails | 10 | 1000 |
| retention, clock high | 1 ns and 1 us of hold | 1 ns, 3 ns and 1 us, up to the first that fails | 10 | 1000 |
| toggle | 1 GHz and 20 GHz | 1 GHz, then 20 GHz | 8 | 20 |
| slope | 0.02 ns and 10 ns | 0.02 ns, then 10 ns | 8 | 10 |

## Retention

Each run holds one clock level for the time under test, with one stored value. The opposite level precedes it for 50 ns, the time that its own retention row requires the cell to bear, and D makes its worst change within those 50 ns. The bench states a set of change times spread over the 50 ns and keeps the one that gives the shortest retention. A second case changes D to the opposite of the stored value just after the hold starts. Where the level under test does not end at an active edge, the other level follows it for 50 ns before that edge.

Q is checked from the start of the hold until the next active edge, so that damage done during the hold but shown later still counts. The state is lost when Q crosses VDD/2 anywhere in that span. The hold time is found by bisection up to 1 us, with a coarse time step during the hold. A cell that keeps its state for 1 us prints 1000, and the datasheet quotes it as "above 1 us".

The sign-off bench changes D at 0.5, 5, 15, 30, 45 and 49.5 ns after the opposite level starts, and as the second case 0.5 ns after the hold starts. Two more cases replace the 50 ns opposite level with four cycles of a fast clock, whose levels last 0.25 ns (half a period at the 2 GHz of the toggle rows) and 1 ns. The cell holds the opposite value through them, and D changes to the stored value in the high level before the last low level, so that the edge that starts the hold, or the one before it for a clock-low hold, stores a new value. After such levels the paper's circuit at fast loses a stored high Q with the clock low in 4.8 ns and 15 ns, where after a 50 ns level it holds for 150 ns (design review, case B1). Each cell thus has 36 cases at each corner. The clock is a straight source at CLK with 50 ps edges, Q has no load beyond the cell's own, and the time step is at most the greater of 1 ns and a thousandth of the hold.

A clock-high hold can lose Q in the low level that follows it, so a short high hold may fail where a longer one passes. The paper's circuit at fast fails high holds of 1 ns and 3 ns and passes from 10 ns to 1 us (case B2). The clock-high cases therefore try holds of 1 ns and 3 ns in turn before 1 us, and the bisection runs between the last passing hold and the first failing one. The ladder stops at 3 ns, because each rung is one more run of every clock-high case, and the failing holds of the paper's circuit end there. A clock-low hold ends at the active edge and its floating nodes only drift, so the clock-low cases try 1 us alone and search from 1 ns only when it fails.

CELL_low_ns and CELL_high_ns are each the least result over both stored values and all the cases. The bench is compared once with a hand calculation, the capacitance of the node that fails first over its leakage current taken from a separate operating point (see Second figures below).

Each worker runs its cases in one ngspice process for each cell. The process loads the kit's models once, holds placeholder clock and D sources, and alters them for each run. The cap on the time step stays, because ngspice's own error control does not give the same figures. On the paper's circuit at fast, searched up to 50 ns, the nine cases that lose a stored 1 with the clock low gave holds up to 2% away from those of a 10 ps step without the cap, which is five steps of the search. In one such run the error control let the floating node qn be 1 mV off as it drifted to the switching point of the output inverter, whose gain made that 16 to 19 mV on Q. With the cap each of these cases lies within one step of the 10 ps step. tests/test_nstspc.py repeats this for the case that changes D at the start of the hold, lost after about 37 ns, against a 20 ps step.

## Toggle

The cell divides by two, with Q fed back to D through kn_clkinv_4, or through sg13g2_inv_4 until that cell exists. The clock reaches CLK through a second sg13g2_inv_4, whose source has ramps of a tenth of the period. A clock frequency passes only if Q, sampled at each falling edge of that source, is within 20% of a rail and alternates for 8 cycles after 3 cycles of settling. Counting Q edges is not enough, because a broken divider can give the right number of edges with the wrong sequence. CELL_fmax_ghz is the highest passing frequency, found by bisection. The bench is compared once with CLK to Q plus setup from the typical Liberty.

This bench and the other three support only a rising-edge flip-flop with clock CLK, data D and output Q, and they read each cell's roles from cells/CELL/char.toml (under the folder given with `--root`, by default the checkout). Before any run, a bench refuses by name, and exits non-zero, a cell whose char.toml is missing or gives another edge or other roles, and a cell whose subcircuit has pins other than D, CLK, Q, VDD and VSS. The kit's cells in the netlist are the partners of the benches and are not refused. Without this check, a falling-edge wrapper of kn_tspc_dff_1 ran through the toggle bench as a rising-edge flip-flop, was sampled on the wrong phase and printed a figure with exit 0 (Design review, finding R25).

The runs of a cell share one ngspice process, and the time step is left to ngspice's error control at the tolerances of the decks. The earlier cap of a fiftieth of the period hardly bound, and both gave the same figures for the four central cells at all three corners. With a cap of a five-hundredth of the period, kn_tspc_dff_1 at typ still passes one bisection step below its figure and fails two steps above it (tests/test_bench_figures.py).

## Clock slope

Both clock edges are slowed together, and D changes to the opposite value in the phase after the active edge, at a set of times that includes times within the falling ramp. A transition passes when Q takes the value D had at the active edge and does not take the value from the opposite phase before the next active edge. CELL_clk_slew_ns is the largest passing transition, found by bisection at each corner.

The clock has flat levels of 2 ns between its ramps, and D takes the next value to be stored in the middle of each low level. The stored sequence is 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 0, 1, where the first value only sets the state. After each later active edge D changes at one of six times, in turn: at 10%, 50% and 90% of the flat high level, and at 25%, 50% and 75% of the falling ramp. Each of the six times thus meets both stored values. Q must hold each value from 0.5 ns after its rising ramp until the next rising ramp starts, and through that ramp when the value repeats. The criterion is capture on the right edge, as the clock-slope row states. Close to the limit Q may still move almost to VDD/2 without crossing it, 41% to 49% of VDD for kn_tspc_dff_1 (case B3). max_transition on CLK is therefore half of the figure, the least over the temperature range below, and the glitch bench holds Q within 20% of VDD there.

The bench also prints CELL_clk_slew_ratio, the figure over the max_transition on CLK of the committed Liberty of the corner (liberty/CELL__CORNER.lib). signoff/knitshift.toml adds a row CELL_clock_slope_range that holds this ratio at 2 or more at -40, 25 and 125 C, each with the process and supply of the corner, so that every clock that a Liberty allows stays below half of the largest working transition over the whole temperature range. In all 27 combinations of the three corners' processes, supplies and temperatures the figure never rose with the temperature, and each cell's least figure came at ff, 1.32 V and 125 C, 0.45 to 0.55 times its figure at fast (`signoff sim signoff/knitshift.toml slope --corner CORNER --at temp=-40,25,125 --at vdd=1.08,1.2,1.32` with the cells and slope bench of commit a1df6eb). On the falling clock edge the P latch opens once CLK falls below VDD less the PMOS threshold, while the clocked foot conducts until CLK falls below the NMOS threshold, and the lower thresholds at 125 C widen that overlap.

The transition is measured from 20% to 80% of VDD, so the straight source ramp from rail to rail lasts the figure divided by 0.6. The kit's Liberty files at our three corners use the same thresholds with a slew derate of 1 (sg13g2_stdcell Liberty, library header), so the figure, Liberty slews and max_transition all compare directly. A test measures that transition on CLK in the bench's own run at its figure (see Second figures).

The runs of a cell share one ngspice process, and the time step is left to ngspice's error control. The earlier cap, the greater of 20 ps and a two-hundredth of the ramp, gave the same figures for ten of the twelve cells and corners, and one bisection step more for kn_tspc_dff_2 at slow and at fast. At the three points compared close to the limit, both put the peak of Q up to 6 mV away from where a 2 ps step puts it, the cap below and the error control above, while one bisection step moves it by 40 to 60 mV. The error control therefore errs on the strict side. tests/test_bench_figures.py requires that, for kn_tspc_dff_1 at typ at its clock-slope figure, a 5 ps step changes the least margin of Q from VDD/2 by less than one bisection step does.

## Glitch

The glitch bench runs at every corner. Q drives one sg13g2_inv_1 input and nothing else, the least load that a Q drives in use, because a light load shows a large excursion. An unloaded Q shows more (case B5). D is held at the stored value, so every active edge stores the same value again. The clock runs for a fixed number of cycles, for both stored values, once at the rate of the toggle row with sharp edges, and with flat phases of 1 ns once at the transition of the clock-slope row and once at the cell's max_transition on CLK at that corner. The excursion grows steeply with the transition, so the largest transition that the Liberty allows is run as well (case B4). A 0.5 ns transition from 20% to 80% is an 833 ps ramp from rail to rail, which does not fit in the 250 ps phases of a 2 GHz clock, so the two runs cannot share one rate.

CELL_excursion_pct is the largest distance of Q from the rail of its stored value, on either side of that rail, as a percentage of VDD, over the last four of six clock cycles. A Q that goes beyond its rail counts as much as one that moves towards the other rail. The bench on commit 127f8c1 took only the side towards the other rail, and on the netlist and header of signoff's last glitch run at typ it printed 1.27% for kn_tspc_dff_1, where the same run with both sides prints 2.03%, because Q stored low dips to -24.3 mV (Design review, finding R22). A Q that never leaves its rail gives a figure of 0, which the bench prints. No locked row holds this limit, so signoff/knitshift.toml adds a row CELL_glitch with a maximum of 20. The last two stages of each flip-flop are sized to meet it. The bench reads the rate and the transition from the cell's rows CELL_toggle and CELL_clock_slope of the locked limits and max_transition from cells/CELL/char.toml as knitshift.char does, and the sharp edges come through sg13g2_inv_4 as in the toggle bench.

The runs of a cell share one ngspice process for the sharp edges and another for the slow ones, and the time step stays at most 10 ps. The excursion is the peak of Q over the time points, and without the cap ngspice's own steps found it up to 0.25 mV lower (kn_tspc_dff_2 at slow). A 1 ps step finds it up to 0.6 mV higher than 10 ps does, or 0.05% of VDD, in the two runs compared.

## Second figures

Five tests in tests/test_bench_figures.py compare the benches with figures found another way, each at one point, tightly enough that a factor of 2 or a swapped edge fails. tests/test_leakage.py compares every leakage state that signoff's arcs check cannot judge with a longer hold of the same state.

| bench | point | second figure | agreement |
|---|---|---|---|
| retention | kn_tspc_dff_1 at slow, clock low, Q = 1 stored, D low during the hold, searched up to 100 us | qn floats low and leaks up to the switching point of the output inverter. The hold is the sum over 20 equal voltage steps up to that point of C dV / I, with the current into qn from operating points with qn held by a source, and its capacitance from a small-signal analysis at 100 MHz at the same points. Both come from the extracted netlist | within a factor of 1.25 |
| toggle | kn_tspc_dff_1 at typ | 1 / (CLK to Q + inverter delay + setup), the longer of the two loops (Q rising with D falling, and Q falling with D rising), from our typical Liberty and the kit's typical Liberty of sg13g2_inv_4 | within a factor of 1.25 |
| slope | kn_tspc_dff_1 at typ, at the figure of the bench's search | the 20% to 80% transition of CLK at each of the 13 rising and 13 falling edges, measured by ngspice in the bench's own run at its figure | within 1% |
| slope ratio | kn_nstspc_dff_1 at ff, 1.32 V and 125 C | the figure over max_transition read from the CLK pin group of the fast Liberty's text, and a second schedule of 44 edges whose D changes at 11 times, 10%, 30%, 50% and 90% of the flat high level and seven times from 10% to 90% of the falling ramp, each meeting both stored values twice | the ratio within 1e-9, and the second schedule capturing every edge at max_transition and at the figure over 1.25 and losing one at the figure times 1.25 |
| glitch | kn_tspc_dff_1 at typ, each of the six runs of the bench | the same circuit and waves again at a 1 ps maximum step. The test takes the stored rail from Q at the start of the bench's window and the largest distance of Q from it, on either side, from Q's waveform at every point. In the slow runs it also measures the clock's 20% to 80% transition at every edge | within 0.1% of VDD for each run and for the figure, and each transition within 1% of the clock-slope row or max_transition |
| leakage | every state of every cell and corner whose operating point keeps Q but draws more than the held state | the same state held 20 ns instead of 2 ns, its mean power over the last 5 ns (tests/test_leakage.py, on the figures of `make lib`) | within a factor of 1.5 |

The clock source is straight between its corners, which are breakpoints of the run, so its measured transition differs from the figure by rounding only. 1% therefore catches a ramp of the wrong length and an edge left sharp. A 1 ps step finds the peak of Q up to 0.6 mV, or 0.05% of VDD, above the glitch bench's 10 ps cap (see Glitch), and the glitch test allows twice that. Its figure is about 2% of VDD, so a factor of 2 is 1% of VDD away, and the one-sided figure of finding R22 0.76%.

The capacitance is taken at each step, because close to the switching point the output inverter's gain multiplies the capacitance between its gate and drain several times over.

## Characterisation

`python -m knitshift.char --cell CELL --corner CORNER` characterises one flip-flop at one corner on build/extracted/CELL.spice, the netlist of `signoff extract`, with the kit's MOS models of the corner and the tolerances of signoff's own decks (Gear integration, reltol 1e-3, trtol 0.15, chgtol 1e-16, abstol 1.2 nA), with gmin lowered to 1e-15 S. Each table runs in one ngspice process in pipe mode, which keeps the models loaded while the characteriser sends it one transient after another, and every transient writes its waveforms with wrdata. The figures are read from those files, so that a capture that fails inside a search is a measured outcome and not a failed measure. A run whose file is missing, short, garbled or ends early stops the characterisation, and so does any ngspice error line or the end of the process. The cell's settings are in cells/CELL/char.toml.

The time step is set by ngspice's error control at those tolerances, and the corners of each source are its only breakpoints, with two exceptions below. The maximum step is 0.1 ns in the delay, power and leakage runs, and 5 ns in the setup and pulse-width searches, where it only keeps the following level sampled. tests/test_time_step.py runs one table of each kind of kn_tspc_dff_1 at typ again at a 1 ps maximum step everywhere, from time zero. Every delay and transition must agree within 0.5 ps or 1%, and each setup, hold and pulse-width figure must lie within as much of the failure point at that step.

Two kinds of run keep a forced step, because error control alone missed that test. The short runs that give a search its reference delay take a 10 ps maximum step. Without it the reference of kn_tspc_dff_1's setup table at typ and a 1.485 ns clock slew was 0.34 ps short of a run at a 1 ps step, because no D change near the edge put breakpoints there, and that moved the setup figure by about 0.7 ps. The hold searches put a breakpoint every 20 ps from 0.2 ns before the D change to 1 ns after it, and take a 0.5 ns maximum step in the following level. Near its limit, a hold point leaves Q part-way at the end of the following level, so that half a picosecond of offset moves Q by about 0.4 V. At kn_tspc_dff_1's hold for a falling D at typ, 23.8 ps D slew and 1.485 ns clock slew, the limit moved 0.97 ps with error control alone and a 5 ns maximum step, 0.44 ps with a 0.5 ns maximum step, and 0.02 ps with the breakpoints and the 0.5 ns step, all against a 1 ps step. Breakpoints every 10 ps moved it by 0.04 ps from those every 20 ps, at 40% more time points.

| Liberty group | table | method |
|---|---|---|
| CLK to Q delay and transition | 6 clock slews x 6 loads | Q is stored low, D rises 2 ns before the measured edge and falls 1 ns after the clock falls, so one transient gives both Q edges |
| Q internal power | as the delay | energy from VDD over the clock edge that moves Q, less the static power of the new state over the same time and less C x VDD squared on a rising Q |
| CLK internal power, `when` "!D&!Q" and "D&Q" | 6 clock slews | the clock toggles with D held, so Q equals D, and the fifth rising and fourth falling edges are measured |
| D internal power, `when` "!CLK" and "CLK" | 6 D slews | D toggles with the clock held, after an edge has stored the first D |
| pin capacitance | one figure a pin | charge from the pin's source over each edge divided by VDD, the mean over both levels of the other input and every slew |
| setup, D rising | 10 D slews x 4 clock slews | the search below |
| setup, D falling | 4 D slews x 4 clock slews | the search below |
| hold, D rising and falling | 4 D slews x 6 clock slews | the search below, after both histories of D |
| minimum pulse width, high and low | 3 clock slews | the search below for each stored value, with a long pulse as the reference, and the greater of the two |
| leakage, eight states | one figure a state | the operating point seeded from the node voltages 2 ns after the last clock edge, as in signoff's own leakage deck, or the held state's transient where that operating point is not the held state (below) |

The clock slews take 1.6%, 6%, 16%, 40%, 70% and 100% of max_transition. The point at 70% splits the widest gap, where a straight line between 40% and 100% missed CLK to Q by 5% in the review of the plan. The table of setup for a rising D takes D slews of 1.6%, 3%, 5%, 8%, 16%, 25%, 40%, 55%, 75% and 100% of it, and the other setup and hold tables 1.6%, 12%, 45% and 100%. Their clock slews are 1.6%, 20%, 55% and 100% for setup and the six clock slews of the delay tables for hold, and the pulse-width tables take 1.6%, 16% and 100% (see Setup, hold and pulse width). max_transition on CLK is half of the cell's least clock-slope figure at -40, 25 and 125 C with the process and supply of that corner, and at most the kit's largest slew of 2.5074 ns. Each least figure is that of the sign-off slope bench on the extracted netlist at 125 C, rounded down and kept in cells/CELL/char.toml, because characterisation runs before `signoff run` in CI. The row CELL_clock_slope_range then holds the Liberty to it (see Clock slope). The loads are given per cell, 1 fF to 150 fF for the _1 cells and 1 fF to 300 fF for the _2 cells, and max_capacitance is the largest. All edges are straight ramps from rail to rail that last the 20% to 80% slew divided by 0.6.

The clock's own power is given only for the states in which Q keeps its value, so that an edge that moves Q is counted once, in the power of Q. The static power that each energy is taken beyond is read over the last 0.5 ns of the edge's window, after the cell has settled in its new state, because the NSTSPC cells draw microamperes with CLK low and Q high and much less after the next edge.

### Leakage

Each of the eight states (clock level, D and stored value) is reached by a transient with the load of the delay tables. The clock's last edge comes at 1 ns for a clock-high state and at 3 ns for a clock-low one, D changes to its level 0.5 ns after that edge where it differs from the stored value, and the node voltages 2 ns after the edge seed the operating point, as in signoff's own leakage deck. The operating point's power from the supply, the clock and D is the figure of a state when the operating point keeps Q and draws no more than the held state. The held state's power is the transient's mean power from the same three sources over the 0.5 ns that end 2 ns after the edge.

A dynamic flip-flop does not hold every state at DC. Where the operating point loses Q, or lets a floating node settle where both stacks of a gate conduct, the Liberty figure is the held state's transient power instead. At typ, kn_tspc_dff_1 with CLK, D and Q high holds node y at 1.17 V in the transient and draws 217 pW, while the operating point puts y at 0.70 V and draws 7.30 uW. At fast, the TSPC cells do the same with the clock low on node qn, which the falling clock edge leaves above VDD. The figures file records, for each state, both powers, the nodes that the operating point moved by more than a tenth of VDD and the method.

Each state that takes the transient is held again ten times as long, and its mean power over the last 5 ns of the 20 ns is a second figure. Where the operating point kept Q, that second figure must lie within a factor of 1.5 of the Liberty figure, because signoff's arcs check compares those states with its own operating point and this comparison stands in for it (tests/test_leakage.py). The states that the operating point loses are not compared by signoff, and their second figure is recorded only. In many states the supply current still falls after 2 ns, roughly as the inverse of the time, while floating nodes settle from the edge, so those figures lie above what a long hold draws.

### Setup, hold and pulse width

Each setup and hold point is simulated with the clock level that follows the active edge held for 50 ns, with a coarse time step once the edge has settled. The clock then falls at the table's clock slew and stays low for 5 ns, until the next rising edge would sample Q. A point passes only if Q is right at the end of both levels and CLK to Q is at most 10% over the reference, whose D changed long before the edge or long after it. A capture that leaves a dynamic node part-way and loses the value during the following level, or on the falling edge that ends it, therefore counts as a failure, and the constraint moves out accordingly. The falling edge matters at slow clock edges. In kn_tspc_dff_1 at slow, a D that falls just before the edge leaves x part-way, so y droops through the level and MP4 lifts qn part-way against MN4. A slow falling edge turns MN4 off before MP3 has restored y, so MP4 charges qn further and Q falls, although it was right at the end of the level. Minimum pulse width is judged the same way, with Q read after the level that follows the pulse, because a keeper can undo a capture from a short pulse once the pulse has ended. The load is the table's least.

Every copy first stores the opposite value at a clock edge at 1 ns, and the clock falls at 3 ns, both edges of 50 ps. In a setup copy D holds the opposite value from time zero, because the edge at 1 ns must store it, and takes the new value at the offset before the measured edge. A hold copy first takes the value that the measured edge captures, and when it does so matters. A D from another flip-flop takes each value early in the clock-high level, so x falls before the clock does, and the node between the NMOS gated by x and the clocked foot of the second stage (n2 of kn_tspc_dff_2) stays discharged through the clock-low level. Where D takes the value in the clock-low level instead, x is still high when the clock falls, and the precharge of y charges that node through the NMOS. A D that falls just after the edge leaves x part-way in both cases, but only the discharged node lets y fall far enough to lose Q within the following level.

Each hold point is therefore searched with D taking the captured value 0.6 ns after the ramp of the edge at 1 ns. It is then tried with D taking that value 0.3 ns into the clock-low level, at the hold found and 0.5 ps above it, in one run of two copies from that history's own preset. A point that passes at neither is searched again in that history, and the greater hold is written. tests/test_hold_history.py searches the hold for a falling D of kn_tspc_dff_2 at fast and of kn_tspc_dff_1 at slow after the early history, with every clock edge at the table's slew and 3 ns levels before the measured edge, and holds the Liberty to it. signoff's arcs check takes D in the clock-low level and reads Q about 3 ns after the edge, so at one grid point of kn_nstspc_dff_2 at slow it finds the cell working more than 30% short of the Liberty's hold. That item is listed with a 'tool:' reason, and the same test file stands in for it.

The offset of D from the clock, both at 50%, is searched for each point, one point after another, each in at most six runs. A run is one transient with one to twelve copies of the cell, one offset a copy. Every copy stores the opposite value in the same way before 4.5 ns, so that part runs once a table. Its node voltages at 4.5 ns become the initial conditions of each run, which ngspice holds while it solves the operating point, and the run starts there. In a trial at one setup point of kn_tspc_dff_1 at typ, this halved the time points of a run, and the delays of three offsets agreed with runs from time zero within 0.02 ps. The runs of tests/test_time_step.py start from time zero, so that test covers this step as well. The reference captures are shared by all points of one clock slew, and their delay comes from a short run at the 10 ps step.

The first point of a table starts from zero (100 ps for a pulse width) with a spread of 40 ps and a tenth of half the two ramps (of the whole clock ramp for a pulse width). Every other point starts from its finished neighbour in the same table, never from a committed file, so that a rebuild follows the same path. A point with finished neighbours to the left, above and diagonally above starts from the plane through the three, with a spread of 20 ps. A point with one neighbour starts from its figure, with a spread of 20 ps and a tenth of the change in the ramps between the two points. The first run tries the seed and the seed less and plus the spread. A seed outside the bracket is moved to its nearer end.

While only passes or only failures are known, each run steps on by one, two and three times a step that starts at the spread and doubles each run, or takes three offsets about the point to which the push-out extrapolates where that lies further. Once both are known, the limit is estimated where 1 / (push-out - 1) reaches 10, interpolated between the samples at the bracket's ends, or through the three samples nearest that value where this lands inside the bracket. The next run tries two offsets 0.45 ps apart about the estimate, so that a straddle ends the search, as long as the runs left could still close the bracket if both missed. Otherwise, and where no estimate exists because a late loss of Q rather than the push-out decides the point, the run splits the bracket evenly into as many parts as the runs left need, or into as many as twelve offsets make. Where even that cannot close the bracket in the last run, its twelve offsets surround the estimate 0.45 ps apart. No run tries an offset that an earlier run tried. A point is found when a passing and a failing offset lie within 0.5 ps, and the least passing offset above every failing one is written. A point still open after six runs stops the characterisation.

OpenSTA reads a table between its points by bilinear interpolation, so the points must lie where the constraints bend. They were chosen on a grid of nine slews a side (1.6%, 8.8%, 16%, 28%, 40%, 55%, 70%, 85% and 100% of max_transition) over every setup and hold table of the four cells at three corners, searched as above with D taken in the clock-low level, in a run outside the repository. Hold grows steeply with the clock slew below 20% of max_transition and bends again above 40%, so the hold tables take all six clock slews of the delay tables. Setup for a falling D lies within 5% or 2 ps of straight lines between four points on each axis. Setup for a rising D turns sharply where the ramps of D and the clock begin to overlap. Along the D slews it rises steeply and then flattens, so that straight lines between four D slews read it up to 26 ps short at slow. Its D slews were therefore chosen on a grid of 17 D slews by 10 clock slews of each cell and corner, searched as above on commit 74cc57a in a run outside the repository, as points at which the table with the four clock slews of setup reads no grid point more than 5% or 2 ps short. Nine of the grid's D slews were the fewest that did so, with 0.18 ps to spare, and the ten chosen leave 0.4 ps. At the middles of the new table's gaps and the centres of its cells, no point reads more than 5% or 2 ps short either. Along the clock slews this setup is convex, so straight lines there read it long. tests/test_constraint_interpolation.py holds the middles of the widest gaps of kn_tspc_dff_1 at slow, and setup for a rising D at slow between D slews of kn_tspc_dff_1 and kn_nstspc_dff_2, within 5% or 2 ps of a search at that point. The middles that miss are listed as project:char:constraint_interpolation in signoff/pending.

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
