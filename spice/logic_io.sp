.subckt logic_io cmp_clk_l chop_l cal_en_l code4_l code3_l code2_l code1_l code0_l q_l
+ cmp_clk chop cal_en code4 code3 code2 code1 code0 q vdd vss

* The kit standard cells are not included here. The caller supplies sky130_fd_sc_hd, so that
* one copy of the cell library serves every block in a deck.

* LOGIC TO ANALOG
xcmp_clk cmp_clk_l vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xchop chop_l vss vss vdd vdd chop sky130_fd_sc_hd__buf_2
xcal_en cal_en_l vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2
xcode4 code4_l vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode3 code3_l vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 code2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 code1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 code0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* ANALOG TO LOGIC
xq q vss vss vdd vdd q_l sky130_fd_sc_hd__buf_2
.ends logic_io
