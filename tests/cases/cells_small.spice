* three kit-like cells in the kit's own pin order

.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends
