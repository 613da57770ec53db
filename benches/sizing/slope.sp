* Flip-flop with a straight clock ramp applied at CLK, D from a source, Q lightly loaded.
Vclk clk 0 PWL(
@CLK_PWL@
+ )
Vd d 0 PWL(
@D_PWL@
+ )
Xdut d clk q vdd vss dut
Cload q 0 @LOAD@

.tran @STEP@ @STOP@ 0 @MAXSTEP@
