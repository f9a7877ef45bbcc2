* a made-up gate and two port lists in the kit's pin order

.subckt demo_nand2 Y A B VDD VSS
* resistor-loaded stack, for the parser only
RL Y VDD 100k
MNA Y A stack VSS nch_demo w=2u l=0.5u
MNB stack B VSS VSS nch_demo w=2u l=0.5u
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends
