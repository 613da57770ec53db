* Flip-flop with its clock through a kit inverter, D from a source, Q lightly loaded.
* The source is the inverted clock.
Vclkb clkb 0 PWL(
@CLKB_PWL@
+ )
Xclock clk clkb vdd vss sg13g2_inv_4
Vd d 0 PWL(
@D_PWL@
+ )
Xdut d clk q vdd vss dut
Cload q 0 @LOAD@

.tran @STEP@ @STOP@ 0 @MAXSTEP@
