* kn_nstspc_dff_2: rising-edge NSTSPC D flip-flop with a double-drive output inverter.
* Core after Cheng and Huang, NSTSPC logic, Fig. 6, with a keeper on qn added.

.SUBCKT kn_nstspc_dff_2 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* P latch, x = !D while CLK is low
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 x CLK p1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 x D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* non-full-swing NMOS gate, c to VDD and tc to VDD - Vtn while CLK is low
MPC c CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MQP g CLK VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MQN c g tc VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MQ5 tc x n5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNF n5 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* N latch, qn = !c while CLK is high
MQ6 qn tc VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MQ7 qn CLK n7 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MQ8 n7 c VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* output inverter
MPQ Q qn VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MNQ Q qn VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
* keeper of a low qn, our change to the paper's circuit
MK qn Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
