* Library name: sg13g2_stdcell
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
XN0 net1 A1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net1 CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI net1 VDD VDD sg13_lv_pmos w=660.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
