* An inverter netlist in SPICE, which is not Liberty.
.subckt case_inv A Y VPWR VGND
m1 Y A VPWR VPWR pmos w=1u l=0.15u
m2 Y A VGND VGND nmos w=0.65u l=0.15u
.ends
