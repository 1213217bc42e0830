# Extracted loads above the schematic's estimates

Magic's capacitance extraction of the drawn integrator1 puts far more wiring capacitance on the sensitive nets than the schematic's estimated wire loads.

| Net | Estimate in the schematic (fF) | Extracted total (fF) | Largest parts (fF) |
|---|---|---|---|
| SUMP | 5 | 140 | 48 to OUTP, 39 to VSS, 18 to SUMN |
| SUMN | 5 | 148 | 46 to OUTN, 44 to VSS, 18 to SUMP |
| OUTP | 70 | 187 | 66 to VSS, 48 to SUMP, 28 to OUTN |
| OUTN | 70 | 193 | 75 to VSS, 46 to SUMN, 28 to OUTP |
| BOTP | 17 | 86 | 22 to VSS, 17 to TOPP, 13 to BOTN |
| RT | 46 | 72 | 42 to VSS, 16 to RB |

Cause. Most of the summing nodes' load comes from how Magic counts a MIM unit. Extracted alone, one 12.9 um unit gets 1.8 fF from its top plate to the substrate and 0.9 fF from its top plate to its own bottom plate, besides the cap_cmim device, although its Metal5 bottom plate lies under the whole top plate. Twenty units of Cint1 thus put about 36 fF on each summing node to VSS and about 19 fF in parallel with Cint1. The rest comes from the layout itself. Neighbouring rows of the unit array lie 0.6 um apart on Metal5, and the Metal3 trunks beside the array run in parallel for up to 170 um.

Two changes of the drawing reduced the loads. The trunks of the two sides now lie apart, with the supplies and clocks between them, which brought OUTP to OUTN from 45 to 28 fF. The Metal4 tracks under the sampling rows are now spread at 1.2 um with VSS between the sides, which brought BOTP to TOPP from 32 to 17 fF and BOTP to TOPN from 13 to under 5 fF.

Status. Open. fia_gain_mid holds on the extracted block, but the larger loads cost about 2 dB at ss_cold.

| Corner | Schematic with estimated loads (dB) | Extracted block (dB) |
|---|---|---|
| tt | 36.6 | 36.6 |
| ss_cold | 35.8 | 33.9 |
| ff_hot | 34.5 | 34.5 |

The remaining cross-coupling of the sampling capacitors changes the first integrator's coefficient by about 1 to 2 %, which the whole-modulator runs on the extracted block must confirm. The gain figures come from the fia_gain deck on the extracted block as it stood on 25 December 2026.
