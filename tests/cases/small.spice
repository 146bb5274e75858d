.subckt small clk d rst_n y q vdd vss
x_1_ n_0 d vdd vss sg13g2_inv_1
x_2_ n_1 n_0 vdd vdd vss sg13g2_nand2_1
x_3_ q _3__q_n_open clk n_1 rst_n vdd vss sg13g2_dfrbp_1
x_4_ y q vss vdd vss sg13g2_nand2_1
.ends small
