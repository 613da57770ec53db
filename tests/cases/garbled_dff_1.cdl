* Test input: a schematic whose transistor line has lost its fields.
.SUBCKT garbled_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MP1 p1 D VDD
MN1 Q D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
