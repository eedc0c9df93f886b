# Planted faults

Each planted fault of the hooked configurations was caught in `make signoff` on the main job of commit 34b4b0d. The table gives the line that the fault's command printed for the arc that its `says` names, read from the command logs under build/signoff/. Every fault's build ran the hook alone on the nominal index values without the centre and edge checks, with K at its committed value.

| fault | check | library | hook | arc | figure under the fault |
|---|---|---|---|---|---|
| F1, derate inverted | derate audit | hd | mulu0, delvto, idmult | inv_8 A to Y rise | -2.55, -2.53, -2.52 % against +2.57 % within 0.64 % |
| F1, derate inverted | derate audit | hdll | mulu0, delvto, idmult | inv_8 A to Y rise | -2.39, -2.35, -2.39 % against +2.45 % within 0.61 % |
| F2, derate on NMOS | derate audit | hd | mulu0, delvto, idmult | inv_8 A to Y fall | +2.26, +2.28, +2.21 % against at most 0.5 % or 0.5 ps |
| F2, derate on NMOS | derate audit | hdll | mulu0, delvto, idmult | inv_8 A to Y fall | +2.23, +2.23, +2.16 % against at most 0.5 % or 0.5 ps |
| F3, LOD from the far gate edge | labelled-arc check | hdll | mulu0, delvto, idmult | xnor2_1 A to Y positive_unate rise | +1.154, +1.159, +1.152 % at 10 ps into 44.6 fF against 1 % |
| F3, LOD from the far gate edge | labelled-arc check | hdll | mulu0, delvto, idmult | xnor2_1 B to Y positive_unate rise | +1.146, +1.146, +1.142 % at 10 ps into 44.6 fF against 1 % |

Clean, the labelled-arc check differed from the hooked table by at most 0.076 % on either arc under any hook (reports/hooks.md). Under F3 the measurement takes hdll xnor2_1 F10 as SA 2.88 and SB 0.55 um against the labelled 2.70 and 0.37 um, and its derate moves from 0.9657 to 0.9786, so every hook's table moves and the fault is caught under all three. The distance comparison of the same check fails too, on every finger of the cell. Under F2 the rise arc of inv_8 fails as well, since no PMOS finger is derated, d is 1 and the band of the rise closes.
