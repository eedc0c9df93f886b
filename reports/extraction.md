# Extraction

The extract step turns each cell of the kit GDS into the netlist that the later steps hook and characterise, and into a table of its devices with their gate positions. The join step then gives each finger that the measure step found in the layout its extracted device. This report describes both steps, compares the extracted devices with the kit's own netlists, and compares the C-only extraction with an RC extraction of inv_8.

## Design

Magic 8.3 reads the kit GDS with the kit's start-up file for sky130A and extracts one cell per job. Each job runs in its own folder, `build/extracted/LIB/work/CELL/`, which is emptied first, so parallel jobs share nothing and no output of an earlier run can pass for a new one.

| setting | value | reason |
|---|---|---|
| parasitics | capacitance with coupling, no resistance | the characterised netlist is C-only (see "RC against C-only") |
| hierarchy | flat (`ext2spice hierarchy off`) | one subcircuit per cell |
| device merging | none (`ext2spice merge none`) | one device per finger, so that fingers can be joined to devices |
| capacitor threshold | `ext2spice cthresh 0` | every capacitor is kept |
| ports | every label is made a port (`port makeall`) | the hdll GDS places the labels of a2bb2oi_1 (A2_N, Y) and xnor2_1 (Y) beside their pin shapes, and Magic would otherwise leave those pins out of the port list |
| device positions | `ext2sim` | gives each device's gate position in the same order as `ext2spice` |

Magic places each device at the lower-left corner of its gate. On all twelve cells that point coincides with the lower-left corner of the gate box that the measure step reports, so the join takes the gate box as closed and widens it by the tolerance below.

## Outputs

| file | content |
|---|---|
| `build/extracted/LIB/CELL.spice` | one `.subckt` with Magic's port list, the devices as `X` lines calling the kit's `sky130_fd_pr__*` subcircuits, and the capacitors; node names are Magic's |
| `build/extracted/LIB/CELL.devices.csv` | per device in `ext2spice` order: device, type, model, w_um, l_um, gate, drain, source, bulk, x_um, y_um |
| `build/joined/LIB/CELL.csv` | per finger: finger, device, type, w_um, l_um, gate, drain, source, bulk |

CELL is the kit's full name, such as `sky130_fd_sc_hd__inv_8`. Every output is written whole or not at all, so a failed run leaves the earlier result in place.

## Checks

Lengths agree when they differ by at most 1 nm. A cell stops with a one-line message when any of the following holds.

| step | stops when |
|---|---|
| extract | the GDS is missing or lacks the cell; Magic stops, runs out of time or leaves an output unwritten; a netlist line is not understood; a device has a model other than `nfet_01v8`, `special_nfet_01v8` or `pfet_01v8_hvt`; Magic found more devices than it wrote; the ports are not the cell's pins and the four supplies; `ext2sim` and `ext2spice` disagree on a device's type, W, L or gate net |
| join | an input is missing or garbled; a finger holds no device or several; a device lies in no finger or in several; a finger and its device differ in type, W or L |

## Extracted devices against the kit's netlists

The flow tests compare each of the twelve cells with the kit's own netlist (hd: the libs.ref SPICE netlist; hdll: the CDL, with its multipliers counted out). Every cell agrees in device count, in type, and in W and L per type. The hdll PMOS devices have L = 0.18 um in the layout and in the CDL alike.

The pin set of each cell agrees with the kit's netlist, but Magic orders the ports in its own way (hd inv_8: `VNB VPB VGND VPWR Y A`, against `A VGND VNB VPB VPWR Y` in the kit's netlist). Instances must therefore connect by port name.

One model name differs. In hdll dfrtp_1 the CDL gives four devices of W = 0.36 um, L = 0.15 um as `nfet_01v8`, where Magic extracts `special_nfet_01v8` from the layout. The hd netlist of the same cell names these devices `special_nfet_01v8` as Magic does. The tests state this difference and fail on any other.

## RC against C-only

The study extracts inv_8 a second time with Magic's resistor network (`extresist`) and times both netlists in one ngspice run per library. It was made by

    python3 -m mostrain.extraction_study

on 2026-12-19 at 21:17 UTC with Magic 8.3.629 and ngspice 45, on the kit's device models at process tt, 1.8 V and 25 C. It is run by hand and not in CI. Its netlists, decks and logs stay under `build/extraction_study/` and no waveform is written.

Each point drives A with a straight ramp whose 20 % to 80 % time is the input slew. Delays run from A to Y at 50 % of the supply, and output slews are the 20 % to 80 % times of Y. Each run has a single thread (`set num_threads=1` and `set ngbehavior=hsa` in the run folder's `.spiceinit`) and a maximum time step of 1 ps.

Magic's RC netlist holds about twice the capacitance of the C-only one, because `extresist` keeps every coupling capacitor and also spreads each net's whole capacitance, coupling included, over the pieces of the net as capacitors to the substrate. The study therefore times a third netlist as well. It has Magic's resistor network, and each net's capacitors to the substrate are scaled so that every net holds its C-only capacitance. Its difference from C-only is the effect of the resistance alone.

| library | output edge | input slew (ns) | load (pF) | figure | C-only (ps) | RC (ps) | RC against C-only | RC with C-only capacitance (ps) | against C-only |
|---|---|---|---|---|---|---|---|---|---|
| hd | rise | 0.01 | 0.0005 | delay | 18.38 | 22.91 | +24.6 % | 19.87 | +8.1 % |
| hd | rise | 0.01 | 0.0005 | slew | 11.76 | 16.86 | +43.3 % | 13.36 | +13.6 % |
| hd | rise | 0.12 | 0.023 | delay | 89.65 | 98.15 | +9.5 % | 95.42 | +6.4 % |
| hd | rise | 0.12 | 0.023 | slew | 51.98 | 60.10 | +15.6 % | 57.57 | +10.8 % |
| hd | rise | 1.5 | 0.29 | delay | 940.15 | 989.91 | +5.3 % | 986.73 | +5.0 % |
| hd | rise | 1.5 | 0.29 | slew | 586.31 | 635.42 | +8.4 % | 633.19 | +8.0 % |
| hd | fall | 0.01 | 0.0005 | delay | 10.95 | 13.27 | +21.2 % | 11.99 | +9.5 % |
| hd | fall | 0.01 | 0.0005 | slew | 4.71 | 6.75 | +43.2 % | 5.33 | +13.2 % |
| hd | fall | 0.12 | 0.023 | delay | 48.60 | 55.51 | +14.2 % | 53.46 | +10.0 % |
| hd | fall | 0.12 | 0.023 | slew | 35.77 | 40.75 | +13.9 % | 39.45 | +10.3 % |
| hd | fall | 1.5 | 0.29 | delay | 468.60 | 513.24 | +9.5 % | 510.82 | +9.0 % |
| hd | fall | 1.5 | 0.29 | slew | 427.71 | 462.01 | +8.0 % | 460.56 | +7.7 % |
| hdll | rise | 0.01 | 0.0005 | delay | 21.00 | 25.94 | +23.5 % | 22.36 | +6.5 % |
| hdll | rise | 0.01 | 0.0005 | slew | 13.30 | 19.18 | +44.3 % | 15.16 | +14.1 % |
| hdll | rise | 0.12 | 0.023 | delay | 98.69 | 107.27 | +8.7 % | 104.44 | +5.8 % |
| hdll | rise | 0.12 | 0.023 | slew | 52.06 | 61.91 | +18.9 % | 58.82 | +13.0 % |
| hdll | rise | 1.5 | 0.29 | delay | 1036.15 | 1087.06 | +4.9 % | 1083.65 | +4.6 % |
| hdll | rise | 1.5 | 0.29 | slew | 578.11 | 633.96 | +9.7 % | 631.34 | +9.2 % |
| hdll | fall | 0.01 | 0.0005 | delay | 11.46 | 14.01 | +22.2 % | 12.62 | +10.1 % |
| hdll | fall | 0.01 | 0.0005 | slew | 4.91 | 7.04 | +43.5 % | 5.52 | +12.4 % |
| hdll | fall | 0.12 | 0.023 | delay | 49.44 | 56.66 | +14.6 % | 54.51 | +10.2 % |
| hdll | fall | 0.12 | 0.023 | slew | 35.53 | 40.72 | +14.6 % | 39.35 | +10.8 % |
| hdll | fall | 1.5 | 0.29 | delay | 468.83 | 514.86 | +9.8 % | 512.28 | +9.3 % |
| hdll | fall | 1.5 | 0.29 | slew | 428.04 | 463.39 | +8.3 % | 461.85 | +7.9 % |

The capacitance of each net, coupling and substrate together, from the same run:

| library | net | C-only (fF) | RC (fF) | RC with C-only capacitance (fF) |
|---|---|---|---|---|
| hd | A | 1.872 | 3.239 | 1.872 |
| hd | VGND | 1.302 | 2.102 | 1.302 |
| hd | VNB | 2.433 | 8.375 | 2.433 |
| hd | VPB | 1.288 | 1.705 | 1.288 |
| hd | VPWR | 1.567 | 2.706 | 1.567 |
| hd | Y | 2.346 | 4.565 | 2.346 |
| hdll | A | 2.068 | 3.575 | 2.068 |
| hdll | VGND | 1.395 | 2.241 | 1.395 |
| hdll | VNB | 2.659 | 9.033 | 2.659 |
| hdll | VPB | 1.428 | 1.897 | 1.428 |
| hdll | VPWR | 1.660 | 2.860 | 1.660 |
| hdll | Y | 2.483 | 4.835 | 2.483 |

With the capacitance held at its C-only value, the resistance slows inv_8 by 5 % to 10 % in delay and 8 % to 14 % in slew at every point, and the two libraries behave alike. Magic's RC netlist as written adds up to 25 % in delay and 44 % in slew at the fastest point, most of it from the doubled capacitance.

Part of the resistance may be counted twice. Magic's network includes the diffusion and its contacts up to the gate edge, and the kit's device subcircuits already add a diffusion resistance of their own (`nrd` and `nrs` default to 0.14/w squares). The study does not separate the two.

The characterised netlists are C-only. The sign-off simulates the very netlist that was characterised, so the choice opens no gap between the tables and the sign-off, but the tables are faster than an RC extraction would make them, by up to the amounts above.

## Run time

`python3 -m mostrain -j 2 extract` extracted the twelve cells in 18.7 s on 2026-12-19 (eight-core machine, two jobs). A job takes about 3 s, most of it for reading the whole library GDS. The join of all twelve cells takes under a second.
