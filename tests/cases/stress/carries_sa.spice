* an inverter whose pull-up carries sa and sb, as a layout-aware extraction would give them
.subckt stress_inverter VGND VPWR A Y
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.3 sb=0.5
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
.ends
