* Three fingers of a 1.0 um NMOS, which is no whole number of 5 nm a finger.
.SUBCKT off_grid_fingers_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=130n ng=3
MP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=130n
.ENDS
