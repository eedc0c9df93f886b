# Time step of the constraint runs of dfrtp_1

Written by `python -m mostrain.sequential_study` at commit e4edc5a with local changes for hd tt_025, nominal. Generated; do not edit.

Every constraint table's corner entries (pulse widths at both ends of their axis, each side state) were bisected under each setting, 704 runs a setting. The reference runs at a largest step of 1 ps with reltol 1e-06. A setting is fit when every answer lies within the bisection's last interval, 0.244 ps, of the reference's.

| setting | largest step (ps) | reltol | largest distance (ps) | where | beyond the interval | fit | seconds a run |
|---|---:|---:|---:|---|---:|---|---:|
| step 100 ps | 100 | 1e-05 | 0.244 | setup_rising/D/fall/0/2/0 | 0 of 44 | yes | 0.182 |
| step 20 ps | 20 | 1e-05 | 0.244 | setup_rising/D/fall/0/2/0 | 0 of 44 | yes | 0.194 |
| step 20 ps, reltol 1e-4 | 20 | 0.0001 | 0.244 | setup_rising/D/fall/0/2/0 | 0 of 44 | yes | 0.202 |
| step 50 ps, reltol 1e-4 | 50 | 0.0001 | 0.732 | min_pulse_width/RESET_B/fall/2/0/1 | 1 of 44 | no | 0.183 |

The reference took 1.025 s a run. Runs shared the machine, so the seconds compare settings only roughly.

| entry | reference | step 100 ps | step 20 ps | step 20 ps, reltol 1e-4 | step 50 ps, reltol 1e-4 |
|---|---:|---:|---:|---:|---:|
| setup_rising/D/rise/0/0/0 | 76.172 | 76.172 | 76.172 | 76.172 | 76.172 |
| setup_rising/D/rise/0/2/0 | 267.090 | 267.090 | 267.090 | 267.090 | 267.090 |
| setup_rising/D/rise/2/0/0 | -4.150 | -4.150 | -4.150 | -4.150 | -3.906 |
| setup_rising/D/rise/2/2/0 | 152.588 | 152.588 | 152.588 | 152.588 | 152.344 |
| hold_rising/D/rise/0/0/0 | -45.654 | -45.654 | -45.654 | -45.654 | -45.654 |
| hold_rising/D/rise/0/0/1 | -37.598 | -37.598 | -37.598 | -37.598 | -37.598 |
| hold_rising/D/rise/0/2/0 | -213.379 | -213.379 | -213.379 | -213.379 | -213.379 |
| hold_rising/D/rise/0/2/1 | -189.453 | -189.453 | -189.453 | -189.453 | -189.453 |
| hold_rising/D/rise/2/0/0 | 20.996 | 20.996 | 20.996 | 20.996 | 20.996 |
| hold_rising/D/rise/2/0/1 | 24.658 | 24.658 | 24.658 | 24.658 | 24.658 |
| hold_rising/D/rise/2/2/0 | -125.000 | -125.000 | -125.000 | -125.000 | -125.000 |
| hold_rising/D/rise/2/2/1 | -114.502 | -114.746 | -114.746 | -114.746 | -114.746 |
| setup_rising/D/fall/0/0/0 | 95.947 | 96.191 | 96.191 | 96.191 | 96.191 |
| setup_rising/D/fall/0/2/0 | 643.555 | 643.311 | 643.311 | 643.311 | 643.311 |
| setup_rising/D/fall/2/0/0 | -73.975 | -73.730 | -73.730 | -73.730 | -73.730 |
| setup_rising/D/fall/2/2/0 | 452.148 | 452.148 | 452.393 | 452.393 | 452.148 |
| hold_rising/D/fall/0/0/0 | -80.078 | -80.078 | -80.078 | -80.078 | -80.078 |
| hold_rising/D/fall/0/0/1 | -32.715 | -32.715 | -32.715 | -32.715 | -32.715 |
| hold_rising/D/fall/0/2/0 | -616.699 | -616.455 | -616.455 | -616.455 | -616.455 |
| hold_rising/D/fall/0/2/1 | -488.281 | -488.037 | -488.281 | -488.281 | -488.037 |
| hold_rising/D/fall/2/0/0 | 85.693 | 85.449 | 85.449 | 85.449 | 85.449 |
| hold_rising/D/fall/2/0/1 | 130.371 | 130.127 | 130.127 | 130.127 | 130.127 |
| hold_rising/D/fall/2/2/0 | -433.350 | -433.594 | -433.594 | -433.594 | -433.594 |
| hold_rising/D/fall/2/2/1 | -354.980 | -355.225 | -355.225 | -355.225 | -355.225 |
| recovery_rising/RESET_B/rise/0/0/0 | -201.660 | -201.660 | -201.660 | -201.660 | -201.660 |
| recovery_rising/RESET_B/rise/0/2/0 | 263.916 | 263.916 | 263.916 | 263.916 | 263.916 |
| recovery_rising/RESET_B/rise/2/0/0 | -445.557 | -445.313 | -445.313 | -445.313 | -445.313 |
| recovery_rising/RESET_B/rise/2/2/0 | -84.229 | -83.984 | -83.984 | -83.984 | -83.984 |
| removal_rising/RESET_B/rise/0/0/0 | 276.855 | 276.855 | 276.855 | 276.855 | 276.855 |
| removal_rising/RESET_B/rise/0/2/0 | 698.730 | 698.975 | 698.975 | 698.975 | 698.975 |
| removal_rising/RESET_B/rise/2/0/0 | 499.268 | 499.268 | 499.268 | 499.268 | 499.268 |
| removal_rising/RESET_B/rise/2/2/0 | 899.170 | 898.926 | 898.926 | 898.926 | 898.926 |
| min_pulse_width/CLK/rise/0/0/0 | 157.959 | 157.959 | 157.959 | 157.959 | 157.959 |
| min_pulse_width/CLK/rise/0/0/1 | 128.662 | 128.662 | 128.662 | 128.662 | 128.662 |
| min_pulse_width/CLK/rise/2/0/0 | 437.988 | 437.744 | 437.744 | 437.744 | 437.744 |
| min_pulse_width/CLK/rise/2/0/1 | 387.695 | 387.451 | 387.451 | 387.451 | 387.451 |
| min_pulse_width/CLK/fall/0/0/0 | 197.266 | 197.266 | 197.266 | 197.266 | 197.266 |
| min_pulse_width/CLK/fall/0/0/1 | 238.770 | 238.770 | 238.770 | 238.770 | 238.770 |
| min_pulse_width/CLK/fall/2/0/0 | 901.367 | 901.123 | 901.123 | 901.123 | 901.123 |
| min_pulse_width/CLK/fall/2/0/1 | 928.223 | 927.979 | 927.979 | 927.979 | 927.979 |
| min_pulse_width/RESET_B/fall/0/0/0 | 181.152 | 181.152 | 181.152 | 181.152 | 181.152 |
| min_pulse_width/RESET_B/fall/0/0/1 | 307.373 | 307.373 | 307.373 | 307.129 | 307.129 |
| min_pulse_width/RESET_B/fall/2/0/0 | 1042.725 | 1042.480 | 1042.725 | 1042.725 | 1042.480 |
| min_pulse_width/RESET_B/fall/2/0/1 | 1117.920 | 1117.676 | 1117.920 | 1117.676 | 1117.188 |
