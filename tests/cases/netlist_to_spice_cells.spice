* pin orders of three kit cells, as in sg13g2_stdcell.spice
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.SUBCKT sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
