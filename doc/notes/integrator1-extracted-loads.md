# Extracted loads above the schematic's estimates

Magic's capacitance extraction of the first drawn integrator1 puts far more wiring capacitance on the sensitive nets than the schematic's estimated wire loads.

| Net | Estimate in the schematic (fF) | Extracted total (fF) | Largest parts (fF) |
|---|---|---|---|
| SUMP | 5 | 163 | 44 to VSS, 40 to OUTP |
| OUTP | 70 | 224 | 76 to VSS, 45 to OUTN, 40 to SUMP |
| BOTP | 17 | 112 | 32 to TOPP, 18 to VSS, 16 to BOTN, 13 to TOPN |
| RT | 46 | 95 | |

Cause. The unit array's rows of opposite sides lie 0.6 um apart on Metal5, the summing-node plates sit over their output plates, and the Metal3 trunks beside the array run in parallel at a 0.6 um pitch for up to 170 um.

Status. Open. fia_gain_mid still holds on the extracted block (36.3 dB at tt, 32.9 dB at ss_cold, 34.4 dB at ff_hot, against 36.6 dB on the schematic at tt). The sampling capacitor's cross-coupling to the other side changes the first integrator's coefficient by about 1 to 3 %, which the whole-modulator runs on the extracted block must confirm.
