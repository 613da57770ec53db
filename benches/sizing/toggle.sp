* Divide-by-two loop: Q through a kit inverter back to D.
* The source is the inverted clock, so each source fall is a rising edge at CLK.
Vclkb clkb 0 PULSE({vdd} 0 @DELAY@ @RAMP@ @RAMP@ @WIDTH@ @PERIOD@)
Xclock clk clkb vdd vss sg13g2_inv_4
Xdut d clk q vdd vss dut
Xfeedback d q vdd vss sg13g2_inv_1

.tran @STEP@ @STOP@
