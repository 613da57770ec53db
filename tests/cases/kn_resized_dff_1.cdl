* kn_resized_dff_1: kn_tspc_dff_1 with MP3 halved to 0.21 um, a re-sizing on which lclayout's own
* placement leaves pin D without a free Metal2 track.

.SUBCKT kn_resized_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* P latch, x = !D while CLK is low
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP2 x CLK p1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN1 x D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* precharged N stage
MP3 y CLK VDD VDD sg13_lv_pmos m=1 w=210.00n l=130.00n ng=1
MN2 y x n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* N latch, qn = !y while CLK is high
MP4 qn y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 qn CLK n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5 n3 y VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MP5 Q qn VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 Q qn VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
