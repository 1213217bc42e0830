# FIA2 loses gain on the extracted second integrator

The fia_gain bench on the extracted integrator2 reads FIA2's gain 2.7 to 3.7 dB below the schematic at tt, while FIA1's gain with integrator2 as its load barely moves.

| Figure at tt | Schematic with estimated loads | Unit schematic, no wire loads | Extracted integrator2 |
|---|---|---|---|
| FIA1 gain mid-swing (dB) | 36.45 | 36.52 | 36.36 |
| FIA1 gain at the edge (dB) | 36.74 | 36.75 | 36.71 |
| FIA2 gain mid-swing (dB) | 36.02 | 36.21 | 33.51 |
| FIA2 gain at the edge (dB) | 34.90 | 35.18 | 31.49 |
| FIA2 reservoir at the end of p1 (V) | 0.832 | 0.831 | 0.837 |
| FIA2 power (uW) | 4.72 | 4.75 | 4.90 |

The loss grows at ss_cold, where FIA2 falls below the 30 dB design aim.

| Figure | ss_cold, unit schematic | ss_cold, extracted | ff_hot, unit schematic | ff_hot, extracted |
|---|---|---|---|---|
| FIA1 gain mid-swing (dB) | 33.97 | 33.35 | 34.53 | 34.45 |
| FIA1 gain at the edge (dB) | 37.71 | 37.64 | 33.31 | 33.21 |
| FIA2 gain mid-swing (dB) | 33.87 | 28.85 | 35.56 | 33.91 |
| FIA2 gain at the edge (dB) | 32.29 | 26.15 | 32.61 | 31.73 |

Cause. The drawing loads FIA2 more than the estimates did. Each summing node carries 36 fF to the supplies, VCM and the clocks against 3 fF in the estimate, each output 31 fF against 21 fF, and each Ccm2 node 48 fF against 3 fF. The stability bench with the extracted loads puts FIA2's unity-gain frequency at 15.7 MHz with a full reservoir and 4.1 MHz drooped, against 22.9 and 5.9 MHz with the estimates. FIA2 settles in only about five time constants, so the slower loop leaves a residue on the summing nodes at the end of p1, which the charge-transfer bench reads as lost gain.

A first drawing coupled each summing node to its output by 45 fF, 9 % of Cint2. A single array unit extracted alone gives 0.67 fF from its top plate to its bottom plate, so the ten units explain only 7 fF of it, and the rest came from the wiring. Moving the two nets' trunks apart and spreading their tracks under the array brought it to 33 fF, but FIA2's gain did not change, which points at the loads to ground rather than the coupling. The drawing also couples OUTP to SUMN by 10.2 fF and OUTN to SUMP by 5.8 fF, an asymmetry of the amplifier band.

Status. Open. FIA2's gain has no limit of its own, and it misses the 30 dB design aim only at ss_cold. The whole-modulator runs on the extracted integrator2 must confirm the density and settling rows. Shortening the Ccm2 and summing-node wiring, or giving FIA2 a little more current, are the next steps. The figures come from `signoff sim` runs of fia_gain at tt, ss_cold and ff_hot and of stability at tt on 26 December 2026, on a scratch copy of signoff/modulator.toml with integrator2's layout key, and the estimated-load column from the same benches before the change. With the extracted loads the phase margin is 98.4 degrees against 100.3, and the noise 13.63 uV rms against 13.64.
