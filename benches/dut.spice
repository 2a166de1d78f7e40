* t&h and its next stage behind the testbench's source impedances, at the trim code picked at 27 C

rinp vinp_source vinp 100
rinn vinn_source vinn 100
rclk clk_source clk 50

.include trim_code.spice

xdut vinp vinn voutp voutn clk vcm trim[3] trim[2] trim[1] trim[0] ibias_test p1 p1b p2 p2b p2a p2ab vdd vss comtrah
xnext voutp voutn vcm p1 p1b p2 p2b p2a p2ab vdd vss next_stage
