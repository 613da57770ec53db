# Demonstration block kn_link_blk

kn_link_blk proves the four central cells in a placed and routed design beside the kit's cells. A PRBS7 generator drives a 4:1 serialiser whose output SER_OUT carries one bit in each phase of CLK. A receiver samples SER_IN on both edges of CLK, gathers four bits a word and checks them against the PRBS7 recurrence. SER_OUT and SER_IN are separate ports, so that the testbench closes the loop and can flip a bit on the way. The RTL is block/kn_link_blk.v, and every register in it is one of our flip-flops instantiated by name, except the error flag and the start counter, which Yosys maps to the kit's sg13g2_dfrbpq_1.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | half-rate clock, so the serial rate is twice its frequency |
| RST_DIV | input | divider reset, active high, released first |
| RST | input | logic reset, active high, held at least eight CLKW cycles after RST_DIV falls |
| SER_IN | input | serial data back from the loop |
| SER_OUT | output | serial data, one bit in each phase of CLK |
| ERR | output | sticky error flag, cleared by RST |

## Operation

The divider, a kn_tspc_dff_2 on CLK, makes the word clock CLKW at half the CLK frequency. Its next state is NOR(Q, RST_DIV), so CLKW runs while RST is held (design review R26). The NOR takes Q from divider_shadow, a kn_tspc_dff_1 with the same clock and D, because OpenROAD's clock tree synthesis crashed with signal 11 when the CLKW net fed back into the NOR. RST_DIV sets both to 0, and they then hold the same value.

The generator keeps the last seven bits of the sequence x^7 + x^6 + 1 in lfsr_0 to lfsr_6 (kn_tspc_dff_1, lfsr_0 the newest) and advances four bits at each CLKW edge. RST forces the four new bits to one, so the register holds 1111111 when RST falls. Each word leaves in the order lfsr[3], lfsr[2], lfsr[1], lfsr[0].

Each 2:1 stage of the serialiser takes both inputs at its clock's rising edge, delays the second by half a cycle in a flip-flop on the inverted clock, and selects with a kit sg13g2_mux2_1 whose select is the clock itself. The first input is shown while the clock is low and the second while it is high, so each input of the multiplexer is steady while it is selected. Two stages at CLKW (ser_even_* and ser_odd_*, kn_nstspc_dff_1) make two streams at the bit rate of CLK, and one stage at CLK (ser_out_*, kn_nstspc_dff_2) makes SER_OUT.

rx_rise takes SER_IN at the rising edge of CLK and rx_fall at the falling edge, and rx_fall_retimed moves the falling sample to the rising edge. Four flip-flops on the inverted clock (rx_recent_*, rx_earlier_*) hold the last two pairs from one falling edge to the next, so that CLKW, whose edges follow the rising edges of CLK, takes them in the middle of their stable time into rx_word_0 to rx_word_3. The checker keeps the seven bits before the word in chk_history_0 to chk_history_6 and tests each new bit against bit n-6 XOR bit n-7. That test needs no word alignment. A history of seven zeros, which PRBS7 never holds, also sets ERR (R29).

| registers | cell | clock | count |
|---|---|---|---|
| divider | kn_tspc_dff_2 | CLK | 1 |
| divider_shadow | kn_tspc_dff_1 | CLK | 1 |
| lfsr_0 to lfsr_6 | kn_tspc_dff_1 | CLKW | 7 |
| ser_even_first, _second, ser_odd_first, _second | kn_nstspc_dff_1 | CLKW | 4 |
| ser_even_hold, ser_odd_hold | kn_nstspc_dff_1 | CLKW inverted | 2 |
| ser_out_first, ser_out_second | kn_nstspc_dff_2 | CLK | 2 |
| ser_out_hold | kn_nstspc_dff_2 | CLK inverted | 1 |
| rx_rise, rx_fall_retimed | kn_tspc_dff_1 | CLK | 2 |
| rx_fall | kn_tspc_dff_1 | CLK inverted | 1 |
| rx_recent_0, _1, rx_earlier_0, _1 | kn_nstspc_dff_1 | CLK inverted | 4 |
| rx_word_0 to rx_word_3 | kn_nstspc_dff_1 | CLKW | 4 |
| chk_history_0 to chk_history_6 | kn_tspc_dff_1 | CLKW | 7 |
| error flag, start counter | sg13g2_dfrbpq_1 (Yosys) | CLKW, reset by RST | 4 |

## Latency and start window

The ones that fill the generator during RST break the recurrence, so the checker must ignore every word that holds one of them (R28). We counted the latency through the RTL, edge by edge, for a word made at a CLKW edge at time 0, with T the CLK period. The second column is when the word's four bits pass each point.

| point | time of the word's bits |
|---|---|
| lfsr_0 to lfsr_6 | 0 |
| first serialiser stage | taken at 2 T, the second input delayed to 3 T |
| even and odd streams | bits 0 and 1 from 3 T to 4 T, bits 2 and 3 from 4 T to 5 T |
| SER_OUT | bit 0 from 4.5 T, bit 1 from 5 T, bit 2 from 5.5 T, bit 3 from 6 T to 6.5 T |
| SER_IN | the same a quarter period later |
| rx_rise and rx_fall | bit 0 at 5 T, bit 1 at 5.5 T, bit 2 at 6 T, bit 3 at 6.5 T |
| rx_word_0 to rx_word_3 | bit 0 at 6 T, bits 1 to 3 at 8 T, with bit 0 of the next word |
| error flag | judges bit 0 at 8 T and bits 1 to 3 at 10 T |

The latency from the generator to the error flag is therefore 10 T, five CLKW cycles or 20 bits. After RST falls, the first CLKW edge makes the first word of the sequence. The words that the flag judges at the first four CLKW edges after it still hold ones of the fill, and the word judged at the fifth holds only bits of the sequence, with seven ones of the fill before it, which are a valid PRBS7 history. The start counter (sg13g2_dfrbpq_1, cleared by RST) therefore arms the checker after START_WORDS = 5 CLKW edges, equal to the latency. In the cocotb test a scratch copy of the RTL with START_WORDS = 4 set ERR 19 bits after RST fell, and 5 kept it low.

The count holds for the stated loop delay of a quarter period, and the window still covers a loop delay of up to just under one CLK period, because such a loop moves the received bits by one position and the word judged at the fifth edge then holds ones of the fill only in its history. A loop of one CLK period or more moves them by two positions and sets ERR after every release of RST. The cocotb test runs the loop at 7/8 and 9/8 of the period, which must keep ERR low and set it. A loop through pads or a longer cable needs a larger START_WORDS, two CLK periods more for each word.

RST must change a quarter period after a rising edge of CLK, as the SDC states and the test does, because the generator's fill takes RST through D while the start counter takes it through its asynchronous reset. In the review's simulation of the routed block with an SDF, a release within about 70 ps of a rising edge of CLK let the two take it at different CLKW edges, and ERR rose about 20 bits after the release.

## Build

`make block` runs OpenROAD-flow-scripts with its ihp-sg13g2 platform on block/config.mk and block/constraint.sdc, writing under build/block only, and then draws the routed layout with KLayout into build/block/kn_link_blk.png (block/picture.py). Every run starts afresh, because the flow does not follow changes of our LEF, Liberty or GDS. The design's own inputs are as follows.

| item | value |
|---|---|
| our Liberty | liberty/kn_*__typ.lib, __slow.lib and __fast.lib through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, with CORNERS = "slow fast" (R30) |
| our LEF and GDS | lef/kn_*.lef through ADDITIONAL_LEFS, build/gds/kn_*.gds through ADDITIONAL_GDS |
| tracks | Metal1 to Metal5 at x pitch 0.48 um and y pitch 0.42 um, offset 0 (block/tracks.tcl) |
| floorplan | CORE_UTILIZATION 70, PLACE_DENSITY 0.80, fill cells sg13g2_fill_1 and _2 only, metal fill on |
| power grid | the platform's ring and layers with TopMetal straps 20 um apart (block/pdn.tcl), because the platform's 75.6 um pitch needs a core of about 100 um |
| seed | OR_SEED 1 |

No Verilog model of ours is a flow source, so a missing Liberty fails synthesis. The flow's `make lvs` is not used.

### dont_touch

block/dont_touch.tcl (PRE_FLOORPLAN_TCL) marks every knitshift instance dont_touch, so that the resizer neither swaps an NSTSPC flip-flop for a TSPC one nor resizes ours (R14). It connects the supplies first, because global_connect skips dont_touch instances. Clock tree synthesis must reconnect the clock pins of our flip-flops, which a dont_touch instance refuses (ODB-0370). block/cts_release.tcl (PRE_CTS_TCL) therefore releases them for the tree alone, and block/post_cts.tcl (POST_CTS_TCL) stops the build if any of them changed its cell, marks them again and then runs the timing repair that the flow would have run inside the tree step (SKIP_CTS_REPAIR_TIMING = 1). While they are released, only the clock tree step runs (repair_clock_inverters, clock_tree_synthesis with its buffering of clock nets, and detailed placement), and none of it swaps or resizes a flip-flop.

### Constraints

| constraint | value |
|---|---|
| CLK | period 3.6 ns, so 556 Mb/s on SER_OUT |
| CLKW | generated clock on divider/Q, divide by 2 |
| clock ends | set_sense -stop_propagation on the S pins of the three multiplexers, so the streams are timed as data |
| SER_OUT | output delay at both edges of CLK equal to the loop delay, a quarter period, referred to the clock at rx_rise/CLK (R27) |
| SER_IN | input delay at both edges of CLK of SER_OUT's time after the clock at ser_out_first/CLK (0.2 ns latest, 0.0 ns earliest) plus the loop delay, referred to ser_out_first/CLK |
| RST_DIV, RST | input delay of a quarter period |
| ERR | output delay of 0.2 periods |

The loop ends at our own samplers, so both loop constraints refer to the clock where it reaches the block's own flip-flops, and each corner takes its own clock tree. SER_OUT moves only when the final multiplexer's select moves, because each of its inputs is steady while it is selected, so SER_IN's window is that of the select path. On the routed block of the run below, OpenSTA gives SER_OUT 0.02 ns (fast, earliest) to 0.14 ns (slow, latest) after the clock at ser_out_first/CLK, which the SDC rounds outward. STA also times the paths from the last stage's flip-flops through the multiplexer's data inputs, which cannot move SER_OUT, so its loop checks are stricter than the loop. The SDC's output delay leaves out the samplers' setup and hold and refers both edges to rx_rise/CLK. These checks stand until the block's timing issue times the loop on the routed block itself (project:block:loop_window). The period is one at which the block routes and meets timing at both corners, and the highest serial rate is measured in that issue (project:block:sta_rate).

SER_IN drives both samplers directly. The resizer does not buffer an input port whose loads are dont_touch (RSZ-0085), so the port buffering that the flow gives other inputs is missing here.

## Results

The figures below come from `make block` on a fresh clone of commit c4afb3e with an empty HOME, run under `taskset -c 0,1` after its CI run. The counts were read from build/block/results/ihp-sg13g2/kn_link_blk/base/6_final.odb, and the rest from the flow's logs, reports/6_finish.rpt and `signoff run signoff/knitshift.toml --only routed -v`.

| cell | count |
|---|---|
| kn_tspc_dff_1 | 18 |
| kn_tspc_dff_2 | 1 |
| kn_nstspc_dff_1 | 14 |
| kn_nstspc_dff_2 | 3 |
| sg13g2_dfrbpq_1 | 4 |
| sg13g2_mux2_1 | 5 |
| clock inverters (sg13g2_inv_1, the copies that repair_clock_inverters makes of the RTL's three) | 8 |
| other kit logic (inverters, nand, nor, and-or-invert, xor, xnor) | 29 |
| clock tree buffers (sg13g2_buf_2) | 15 |
| clock tree dummy loads (sg13g2_buf_1, _2) | 4 |
| port buffers (sg13g2_buf_1) | 4 |
| hold delay cells | 0 |
| fill cells (sg13g2_fill_1, _2) | 125 |
| all instances | 230 |

| result | value |
|---|---|
| core | 51.36 um x 49.14 um in a die of 87.0 um x 87.0 um |
| cell area and utilisation | 2117 um^2, 84% |
| detailed routing | 0 violations after the fourth pass (19, 5, 2, 0), 1798 um of wire on Metal2 to Metal4, 539 vias, 0 antenna violations |
| setup | worst slack 0.29 ns over slow and fast, no violation |
| hold | no violation, and the repair after the clock tree found none to mend |
| clock slew and load | no max_transition, max_capacitance or fanout violation |
| signoff's routed check | every row cell used as now drawn, DRC clean in the kit's KLayout deck, LVS 933 devices matched |

The CLK tree reaches the final multiplexer's select before the flip-flops of the last stage. The arrivals below come from OpenSTA's report_arrival on the routed block with the flow's parasitics.

| pin | slow, rising CLK | slow, falling CLK | fast, rising CLK | fast, falling CLK |
|---|---|---|---|---|
| ser_out_mux/S | 0.183 ns | 0.193 ns | 0.082 ns | 0.086 ns |
| ser_out_first/CLK, ser_out_second/CLK | 0.374 ns | | 0.163 ns | |
| ser_out_hold/CLK | | 0.464 ns | | 0.196 ns |

The early select keeps SER_OUT free of glitches. Each input of the final multiplexer changes after the select has moved away from it, A0 (ser_out_first) 0.36 ns later at slow and 0.15 ns at fast, A1 (ser_out_hold) 0.41 ns and 0.17 ns, read with report_arrival on the same build. No timing check holds these margins, because the clocks end at the select and OpenSTA infers no gating check on a multiplexer (project:block:select_margin).

## Loop test

block/test_kn_link_blk.py is a cocotb test on Icarus Verilog with our generated Verilog models and the kit's models, read in place. tests/test_block.py runs it with cocotb's runner on the RTL and on the routed netlist build/block/results/ihp-sg13g2/kn_link_blk/base/6_final.v, with Icarus's -gspecify, so our cells carry the path delays of their models while the kit's models have none. knitshift.lfsr predicts every bit. The CLK period is read from block/constraint.sdc, and SER_IN follows SER_OUT a quarter period later. The checks of the test `link` run in this order, followed by the two tests of the loop delay, and each passed on both netlists in the CI run of commit c4afb3e.

| check | result on the RTL and the routed netlist |
|---|---|
| CLKW toggles while RST is held | 10 rising edges in 20 CLK cycles |
| the generator holds 1111111 when RST falls | yes, at each of the three releases |
| latency from the release of RST to the first bit after the fill, found once | 12 bits |
| SER_OUT equals the model | 282 bits after each of the first two releases |
| ERR stays low after a release | low for at least 282 bits after the latency, after both releases with a working loop |
| one flipped bit sets ERR, which stays set | ERR rose 6 bits after the flipped bit and stayed high for 254 bits |
| RST clears ERR, which then stays low | cleared during RST and low for at least 282 bits after release |
| SER_IN held low sets ERR | ERR rose 23 bits after RST fell, the first word clock edge after the start window |
| a loop delay of 7/8 of the period keeps ERR low | low for at least 338 bits after the release |
| a loop delay of 9/8 of the period sets ERR | ERR rose 23 bits after the release |

The routed netlist has no delays of the kit's cells or the wires, because the flow writes no SDF. The loop's timing is therefore checked by STA and not by this simulation (project:block:sdf). A test of the bench itself (check 9 in the module) compares every change of SER_IN with the change of SER_OUT a quarter period earlier.
