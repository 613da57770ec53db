# Benches and characterisation rules

The figures of each flip-flop that Liberty cannot carry come from our own benches. signoff runs every bench at each corner on the netlist from `signoff extract` and judges the printed figures against the spec rows. These rules add to the Benches and Characterisation sections of the knitshift architecture, and include the cases from a second review of the plan (cases 1 to 5 in the design review).

| bench | figures | judged by |
|---|---|---|
| retention | CELL_low_ns, CELL_high_ns | locked rows CELL_retention_low and CELL_retention_high |
| toggle | CELL_fmax_ghz | locked row CELL_toggle |
| slope | CELL_clk_slew_ns | locked row CELL_clock_slope |
| glitch | CELL_excursion_pct | row CELL_glitch, added in signoff/knitshift.toml |

A bench exits non-zero when any of its simulations fails, and never prints a filler value.

## Retention

Each run holds one clock level for the time under test, with one stored value. The opposite level precedes it for 50 ns, the time that its own retention row requires the cell to bear, and D makes its worst change within those 50 ns. The bench states a set of change times spread over the 50 ns and keeps the one that gives the shortest retention. A second case changes D to the opposite of the stored value just after the hold starts. Where the level under test does not end at an active edge, the other level follows it for 50 ns before that edge.

Q is checked from the start of the hold until the next active edge, so that damage done during the hold but shown later still counts. The state is lost when Q crosses VDD/2 anywhere in that span. The hold time is found by bisection up to 1 us, with a coarse time step during the hold. A cell that keeps its state for 1 us prints 1000, and the datasheet quotes it as "above 1 us".

CELL_low_ns and CELL_high_ns are each the least result over both stored values and both D cases. The bench is compared once with a hand calculation, the capacitance of the node that fails first over its leakage current taken from a separate operating point.

## Toggle

The cell divides by two, with Q fed back to D through kn_clkinv_4, or through sg13g2_inv_4 until that cell exists. A clock frequency passes only if Q sampled just before each active edge alternates for a fixed number of cycles, stated once in the bench. Counting Q edges is not enough, because a broken divider can give the right number of edges with the wrong sequence. CELL_fmax_ghz is the highest passing frequency, found by bisection. The bench is compared once with CLK to Q plus setup from the typical Liberty.

## Clock slope

Both clock edges are slowed together, and D changes to the opposite value in the phase after the active edge, at a set of times that includes times within the falling ramp. A transition passes when Q takes the value D had at the active edge and does not take the value from the opposite phase before the next active edge. CELL_clk_slew_ns is the largest passing transition, found by bisection at each corner.

The transition is measured from 20% to 80% of VDD, so the straight source ramp from rail to rail lasts the figure divided by 0.6. The kit's Liberty files at our three corners use the same thresholds with a slew derate of 1 (sg13g2_stdcell Liberty, library header), so the figure, Liberty slews and max_transition all compare directly.

## Glitch

The glitch bench runs at every corner. Q drives one sg13g2_inv_1 input and nothing else, because a light load shows the largest excursion. D is held at the stored value, so every active edge stores the same value again. The clock runs for a fixed number of cycles, for both stored values, once at the rate of the toggle row with sharp edges and once at the transition of the clock-slope row with flat phases of 1 ns. A 0.5 ns transition from 20% to 80% is an 833 ps ramp from rail to rail, which does not fit in the 250 ps phases of a 2 GHz clock, so the two runs cannot share one rate.

CELL_excursion_pct is the largest distance of Q from the rail of its stored value, as a percentage of VDD. No locked row holds this limit, so signoff/knitshift.toml adds a row CELL_glitch with a maximum of 20 when the bench is added. The last two stages of each flip-flop are sized to meet it.

## Characterisation constraints

Each setup and hold point is simulated with the clock level that follows the active edge held for 50 ns, with a coarse time step once the edge has settled. A point passes only if Q is right at the end of those 50 ns. A capture that leaves a dynamic node part-way and loses the value during the following level therefore counts as a failure, and the constraint moves out accordingly. Minimum pulse width is judged the same way, with Q read after the level that follows the pulse, because a keeper can undo a capture from a short pulse once the pulse has ended.

The clock pins' max_transition uses the same 20% to 80% definition as CELL_clk_slew_ns and stays below it with margin. The delay and slew tables stop at max_transition.

## Retention in the datasheet

The datasheet quotes, for each clock level separately, the least retention over all corners run, and names the corner that gave it. It reads the figures from signoff's spec/values.csv. The hottest corner is not always the worst. In a trial quoted in the Design review of the architecture, finding R3, a stored low output of an NSTSPC flip-flop was lost sooner at ff, -40 C than at 125 C.

## Schematic sizing benches

The benches in benches/sizing size the transistors on the hand-written schematic before layout. They are not the sign-off benches above, and they depart from them in three places.

| bench | sign-off rule above | sizing bench |
|---|---|---|
| toggle | Q is fed back through kn_clkinv_4, or sg13g2_inv_4 until it exists | Q is fed back through sg13g2_inv_1 |
| glitch | the clock runs at the rate of the toggle row, and Q drives one sg13g2_inv_1 input | the clock runs at 500 MHz, and Q drives 2 fF |
| slope | D changes at a set of times that includes times within the falling ramp | D changes once, in the middle of the flat high phase, which gave a limit 1.7% higher at fast on kn_nstspc_dff_1 in the review of its keeper |

Their figures therefore guide the sizing and are quoted as schematic figures only.

The sizing retention bench follows the retention rule above and reports the figure of every case beside the least. In the clock-low cases that change D within the opposite level, D returns to the stored value 0.5 ns after the hold starts, so that over all cases the hold sees D at both values. In the clock-high cases the storing edge ends the opposite level, so the change within that level is the one to the value that is then stored.
