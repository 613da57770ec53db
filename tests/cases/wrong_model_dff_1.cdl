* Test input: a transistor with a model that is not the kit's low-voltage device.
.SUBCKT wrong_model_dff_1 D Q VDD VSS
*.PININFO D:I Q:O VDD:B VSS:B
MN1 Q D VSS VSS sg13_hv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
