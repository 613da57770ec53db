* A falling-edge flip-flop: kn_tspc_dff_1 behind a kit inverter on its clock
.subckt kn_wrapped_dffn_1 D CLK Q VDD VSS
Xclock clkb CLK VDD VSS sg13g2_inv_1
Xflop D clkb Q VDD VSS kn_tspc_dff_1
.ends kn_wrapped_dffn_1
