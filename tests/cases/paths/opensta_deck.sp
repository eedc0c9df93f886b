* Path from _27_/Q v to _18_/D ^
.include "stubs.sp"
.include "opensta_1_1.subckt"
.tran 1e-13 3.1e-08

.print tran v(clk) v(_27_/CLK) v(_27_/Q) v(_00_/A) v(_00_/Y) v(_04_/A1_N) v(_04_/Y) v(_05_/A) v(_05_/Y) v(drive0/A) v(drive0/Z) v(_18_/D)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+9.167e-10 0.000e+00
+1.083e-09 1.800e+00
+5.917e-09 1.800e+00
+6.083e-09 0.000e+00
+1.092e-08 0.000e+00
+1.108e-08 1.800e+00
+1.592e-08 1.800e+00
+1.608e-08 0.000e+00
+2.092e-08 0.000e+00
+2.108e-08 1.800e+00
+2.592e-08 1.800e+00
+2.608e-08 0.000e+00
+3.100e-08 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk _27_/CLK stage1
xstage2 _27_/CLK _27_/Q _00_/A stage2
xstage3 _00_/A _00_/Y _04_/A1_N stage3
xstage4 _04_/A1_N _04_/Y _05_/A stage4
xstage5 _05_/A _05_/Y drive0/A stage5
xstage6 drive0/A drive0/Z _18_/D stage6

***************
* Stage subckts
***************

.subckt stage1 clk _27_/CLK
* Net clk
* Net has no parasitics.
R10 clk _27_/CLK 1.000e-04
.ends

.subckt stage2 _27_/CLK _27_/Q _00_/A
* Gate _27_ CLK -> Q
x_27_ _27_/VGND _27_/VPWR _27_/VPB _27_/VNB _27_/CLK _27_/D _27_/RESET_B _27_/Q sky130_fd_sc_hd__dfrtp_1
v1 _27_/VGND 0 0.000
v2 _27_/VPWR 0 1.800
v3 _27_/VPB 0 1.800
v4 _27_/VNB 0 0.000
v5 _27_/D 0 0.000
v6 _27_/RESET_B 0 0.000

* Load pins
x_11_ _11_/VPB _11_/VNB _11_/VGND _11_/VPWR _11_/A0 _11_/Y _11_/A1 _11_/S sky130_fd_sc_hd__mux2i_1
v7 _11_/VPB 0 1.800
v8 _11_/VNB 0 0.000
v9 _11_/VGND 0 0.000
v10 _11_/VPWR 0 1.800
v11 _11_/A0 0 0.000
v12 _11_/S 0 0.000

x_13_ _13_/VPB _13_/VNB _13_/VGND _13_/VPWR _13_/A0 _13_/Y _13_/A1 _13_/S sky130_fd_sc_hd__mux2i_1
v13 _13_/VPB 0 1.800
v14 _13_/VNB 0 0.000
v15 _13_/VGND 0 0.000
v16 _13_/VPWR 0 1.800
v17 _13_/A1 0 0.000
v18 _13_/S 0 0.000

* Net ra[0]
* Net has no parasitics.
R1 _27_/Q _00_/A 1.000e-04
R2 _27_/Q _11_/A1 1.000e-04
R3 _27_/Q _13_/A0 1.000e-04
.ends

.subckt stage3 _00_/A _00_/Y _04_/A1_N
* Gate _00_ A -> Y
x_00_ _00_/VGND _00_/VPWR _00_/B _00_/Y _00_/A _00_/VPB _00_/VNB sky130_fd_sc_hd__xnor2_1
v1 _00_/VGND 0 0.000
v2 _00_/VPWR 0 1.800
v3 _00_/B 0 0.000
v4 _00_/VPB 0 1.800
v5 _00_/VNB 0 0.000

* Load pins
x_09_ _09_/VGND _09_/VPWR _09_/B _09_/Y _09_/A _09_/VPB _09_/VNB sky130_fd_sc_hd__xnor2_1
v6 _09_/VGND 0 0.000
v7 _09_/VPWR 0 1.800
v8 _09_/B 0 0.000
v9 _09_/VPB 0 1.800
v10 _09_/VNB 0 0.000

* Net equal[0]
* Net has no parasitics.
R1 _00_/Y _04_/A1_N 1.000e-04
R2 _00_/Y _09_/A 1.000e-04
.ends

.subckt stage4 _04_/A1_N _04_/Y _05_/A
* Gate _04_ A1_N -> Y
x_04_ _04_/VPB _04_/VNB _04_/VGND _04_/VPWR _04_/Y _04_/A2_N _04_/A1_N _04_/B2 _04_/B1 sky130_fd_sc_hd__a2bb2oi_1
v1 _04_/VPB 0 1.800
v2 _04_/VNB 0 0.000
v3 _04_/VGND 0 0.000
v4 _04_/VPWR 0 1.800
v5 _04_/A2_N 0 0.000
v6 _04_/B2 0 0.000
v7 _04_/B1 0 0.000

* Load pins
* Net term
* Net has no parasitics.
R1 _04_/Y _05_/A 1.000e-04
.ends

.subckt stage5 _05_/A _05_/Y drive0/A
* Gate _05_ A -> Y
x_05_ _05_/VNB _05_/VPB _05_/VGND _05_/VPWR _05_/Y _05_/A sky130_fd_sc_hd__inv_8
v1 _05_/VNB 0 0.000
v2 _05_/VPB 0 1.800
v3 _05_/VGND 0 0.000
v4 _05_/VPWR 0 1.800

* Load pins
x_07_ _07_/VGND _07_/VPWR _07_/B _07_/Y _07_/A _07_/VPB _07_/VNB sky130_fd_sc_hd__xnor2_1
v5 _07_/VGND 0 0.000
v6 _07_/VPWR 0 1.800
v7 _07_/B 0 0.000
v8 _07_/VPB 0 1.800
v9 _07_/VNB 0 0.000

x_08_ _08_/VGND _08_/VPWR _08_/B _08_/Y _08_/A _08_/VPB _08_/VNB sky130_fd_sc_hd__xnor2_1
v10 _08_/VGND 0 0.000
v11 _08_/VPWR 0 1.800
v12 _08_/A 0 0.000
v13 _08_/VPB 0 1.800
v14 _08_/VNB 0 0.000

* Net wide
* Net has no parasitics.
R1 _05_/Y _07_/A 1.000e-04
R2 _05_/Y _08_/B 1.000e-04
R9 _05_/Y drive0/A 1.000e-04
.ends

.subckt stage6 drive0/A drive0/Z _18_/D
* Gate drive0 A -> Z
xdrive0 drive0/VGND drive0/VPWR drive0/VPB drive0/VNB drive0/TE drive0/Z drive0/A sky130_fd_sc_hd__einvp_2
v1 drive0/VGND 0 0.000
v2 drive0/VPWR 0 1.800
v3 drive0/VPB 0 1.800
v4 drive0/VNB 0 0.000
v5 drive0/TE 0 0.000

* Load pins
* Net bus
* Net has no parasitics.
R1 drive0/Z _18_/D 1.000e-04
.ends

.end
