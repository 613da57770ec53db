* Inverter with a two-finger NMOS (ng=2) and a doubled PMOS (m=2), for the layout flow's device copy.
.SUBCKT kn_fingers_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=1.12u l=130.00n ng=1
.ENDS
