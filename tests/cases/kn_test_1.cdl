* Test input of the LEF writer tests, a buffer-like cell with one input and one output.
* Its layout is drawn by the tests in a temporary folder.

.SUBCKT kn_test_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
