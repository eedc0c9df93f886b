# Stress cards

Written by `mostrain stress` in the build at commit 56650d9. ngspice read the model of each device size of the cells' nominal netlists at corner tt_025 of each library, with showmod after an operating point, which took 1.6 s.

In BSIM4 a LOD coefficient (ku0, kvsat together with ku0, kvth0, stk2 or steta0) shifts an instance only when it is not zero and the instance has sa and sb above zero (and sd above zero where nf is above one), and a well-proximity coefficient (kvth0we, k2we or ku0we) only when it is not zero, the model's wpemod is 1 and the instance has sc, sca, scb or scc above zero.

The kit models no layout-dependent shift in these cells as extracted. 0 of the 168 instances carry sa, sb, sd, sc, sca, scb or scc on their netlist line, 0 end with sa and sb above zero and 0 with sc above zero, so no term moves any of them. The bins in use hold non-zero ku0, kvsat and kvth0, which would act on an instance given sa and sb. No bin in use switches a well-proximity term on, and no subcircuit passes sc.

| library | device | W (um) | L (um) | instances | bin | given by the netlist | sa and sb above zero | sc above zero | active terms |
|---|---|---:|---:|---:|---|---|---:|---:|---|
| hd | nfet_01v8 | 0.42 | 0.15 | 9 | nshort_model.48 | nothing | 0 | 0 | none |
| hd | nfet_01v8 | 0.64 | 0.15 | 1 | nshort_model.40 | nothing | 0 | 0 | none |
| hd | nfet_01v8 | 0.65 | 0.15 | 28 | nshort_model.40 | nothing | 0 | 0 | none |
| hd | pfet_01v8_hvt | 0.42 | 0.15 | 10 | phighvt_model.48 | nothing | 0 | 0 | none |
| hd | pfet_01v8_hvt | 0.64 | 0.15 | 3 | phighvt_model.40 | nothing | 0 | 0 | none |
| hd | pfet_01v8_hvt | 0.84 | 0.15 | 1 | phighvt_model.40 | nothing | 0 | 0 | none |
| hd | pfet_01v8_hvt | 0.94 | 0.15 | 2 | phighvt_model.40 | nothing | 0 | 0 | none |
| hd | pfet_01v8_hvt | 1 | 0.15 | 26 | phighvt_model.32 | nothing | 0 | 0 | none |
| hd | special_nfet_01v8 | 0.36 | 0.15 | 4 | sky130_fd_pr__special_nfet_01v8__model.1 | nothing | 0 | 0 | none |
| hdll | nfet_01v8 | 0.42 | 0.15 | 9 | nshort_model.48 | nothing | 0 | 0 | none |
| hdll | nfet_01v8 | 0.64 | 0.15 | 1 | nshort_model.40 | nothing | 0 | 0 | none |
| hdll | nfet_01v8 | 0.65 | 0.15 | 28 | nshort_model.40 | nothing | 0 | 0 | none |
| hdll | pfet_01v8_hvt | 0.42 | 0.18 | 10 | phighvt_model.47 | nothing | 0 | 0 | none |
| hdll | pfet_01v8_hvt | 0.64 | 0.18 | 3 | phighvt_model.39 | nothing | 0 | 0 | none |
| hdll | pfet_01v8_hvt | 0.84 | 0.18 | 1 | phighvt_model.39 | nothing | 0 | 0 | none |
| hdll | pfet_01v8_hvt | 0.94 | 0.18 | 2 | phighvt_model.39 | nothing | 0 | 0 | none |
| hdll | pfet_01v8_hvt | 1 | 0.18 | 26 | phighvt_model.31 | nothing | 0 | 0 | none |
| hdll | special_nfet_01v8 | 0.36 | 0.15 | 4 | sky130_fd_pr__special_nfet_01v8__model.1 | nothing | 0 | 0 | none |

The kit's subcircuits pass these instance parameters to the BSIM4 device. A netlist line overrides the default.

| device | instance parameters passed, with their defaults |
|---|---|
| nfet_01v8 | sa 0, sb 0, sd 0 |
| pfet_01v8_hvt | sa 0, sb 0, sd 0 |
| special_nfet_01v8 | sa 0, sb 0, sd 0 |

The parameters of each bin in use as ngspice printed them, lengths in m.

| parameter | nshort_model.40 | nshort_model.48 | phighvt_model.31 | phighvt_model.32 | phighvt_model.39 | phighvt_model.40 | phighvt_model.47 | phighvt_model.48 | sky130_fd_pr__special_nfet_01v8__model.1 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| saref | 1.75e-06 | 1.1e-06 | 1.25e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.04e-06 |
| sbref | 1.74e-06 | 1.1e-06 | 1.24e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.04e-06 |
| wlod | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ku0 | -2.7e-08 | -2.7e-08 | 4.5e-08 | 4.5e-08 | 4.5e-08 | 4.5e-08 | 4.5e-08 | 4.5e-08 | -2.7e-08 |
| kvth0 | 9.8e-09 | 9.8e-09 | 2.65e-08 | 2.65e-08 | 2.65e-08 | 2.65e-08 | 2.65e-08 | 2.65e-08 | 9.8e-09 |
| lku0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wku0 | 0 | 0 | 2.5e-07 | 2.5e-07 | 2.5e-07 | 2.5e-07 | 2.5e-07 | 2.5e-07 | 0 |
| pku0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| llodku0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wlodku0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| kvsat | 0.2 | 0.2 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.2 |
| steta0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| stk2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lodk2 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lodeta0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| web | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wec | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| kvth0we | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| k2we | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ku0we | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| scref | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| wpemod | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lmin | 1.5e-07 | 1.5e-07 | 1.8e-07 | 1.5e-07 | 1.8e-07 | 1.5e-07 | 1.8e-07 | 1.5e-07 | 1.5e-07 |
| lmax | 1.8e-07 | 1.8e-07 | 2.5e-07 | 1.8e-07 | 2.5e-07 | 1.8e-07 | 2.5e-07 | 1.8e-07 | 1.8e-07 |
| wmin | 5.5e-07 | 4.2e-07 | 1e-06 | 1e-06 | 5.5e-07 | 5.5e-07 | 4.2e-07 | 4.2e-07 | 3.6e-07 |
| wmax | 1e-06 | 5.5e-07 | 3e-06 | 3e-06 | 1e-06 | 1e-06 | 5.5e-07 | 5.5e-07 | 3.9e-07 |

The second reading took phighvt_model.32 for pfet_01v8_hvt W 1 L 0.15 by the bounds of the cards in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`. Every parameter above that its card gives, or leaves at BSIM4's default, is within a relative 1e-06 of ngspice's figure.
