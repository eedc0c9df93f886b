* mostrain hd sky130_fd_sc_hd__dfrtp_1 nominal tt_025
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vreset_b reset_b 0 pwl(0 0 1 0)
cq q 0 1f
.end
