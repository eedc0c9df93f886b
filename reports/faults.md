# Planted faults

Each planted fault of the hooked configurations was caught in `make signoff` on the main job of commit e99e0af, and those of `signoff/ci_hdll_hooked.toml` in the CI run of the same commit. `signoff` keeps only the line that a caught fault's command printed for its `says`, so the figures below come from runs of each patch on a copy of a build of that commit, the main job for hd and for F3 and the CI sample for F1 and F2 in hdll, with the fault's own build and check commands (`make audit-rebuild` and `make audit`, `make labelled-rebuild` and `make labelled`). Every fault's build ran the hook alone at tt_025 on the nominal index values and windows, at the entries that its check reads, with K at its committed value.

| fault | check | library | hook | arc | figure under the fault |
|---|---|---|---|---|---|
| F1, derate inverted | derate audit | hd | mulu0, delvto, idmult | inv_8 A to Y rise | -2.55, -2.53, -2.52 % against +2.57 % within 0.64 % |
| F1, derate inverted | derate audit | hdll | mulu0, delvto, idmult | inv_8 A to Y rise | -2.39, -2.35, -2.39 % against +2.45 % within 0.61 % |
| F2, derate on NMOS | derate audit | hd | mulu0, delvto, idmult | inv_8 A to Y fall | +2.22, +2.23, +2.16 % against at most 0.5 % or 0.5 ps |
| F2, derate on NMOS | derate audit | hdll | mulu0, delvto, idmult | inv_8 A to Y fall | +2.20, +2.22, +2.14 % against at most 0.5 % or 0.5 ps |
| F3, LOD from the far gate edge | labelled-arc check | hdll | mulu0, delvto, idmult | xnor2_1 A to Y positive_unate rise | +1.161, +1.165, +1.158 % at 10 ps into 44.6 fF against 0.4 % |
| F3, LOD from the far gate edge | labelled-arc check | hdll | mulu0, delvto, idmult | xnor2_1 B to Y positive_unate rise | +1.080, +1.091, +1.073 % at 10 ps into 44.6 fF against 0.4 % |

Clean, the labelled-arc check differed from the hooked table by at most 0.076 % on either arc under any hook (reports/hooks.md). Both the clean pass and the fault's fail therefore keep at least 0.32 % from the bound of 0.4 %. Under F3 the measurement takes hdll xnor2_1 F10 as SA 2.88 and SB 0.55 um against the labelled 2.70 and 0.37 um, and its derate moves from 0.9657 to 0.9786, so every hook's table moves and the fault is caught under all three. The distance comparison of the same check fails too, on every finger of the cell. Under F2 the rise arc of inv_8 fails as well, since no PMOS finger is derated, d is 1 and the band of the rise closes.
