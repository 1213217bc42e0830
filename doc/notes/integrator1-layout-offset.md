# Drawn first integrator adds a systematic offset (fixed)

The offset bench with the extracted first integrator read 0.53 to 0.75 % FS over its ten mismatch samples at tt, all of the same sign (sign-off run of 25 December 2026). On the schematic with the same comparator load the samples lay between 0.005 and 0.20 % FS. The row's limit is 2 % FS, so it was still met, but most of the offset was systematic. In terms of the input, 0.6 % FS of the 1.2 V full-scale range is about 7 mV. The model's characterisation read the same offset without mismatch, 0.0120 FS (7.2 mV) at tt (run model2).

Cause. The sampling band's Metal2 tracks were ordered only by the rule that each shared column reaches its NMOS net below its PMOS net. That order put TOPP, the positive top plate of Cs1, between p2d_b and p1 over a run of about 30 um, while TOPN lay between the summing nodes. The extraction gave TOPP 4.85 fF to p1 and 2.92 fF to p2d_b, against 0.78 fF and 0.08 fF on TOPN. A clock edge of 1.2 V through 4.8 fF puts about 6 fC on the 1 pF sampling capacitor every cycle on one side only, which is the size of the offset.

Fix. The sampling band now takes a hand-chosen track order that mirrors the two sides about the phases and fences each top plate and summing node with VSS shield tracks, which the band's substrate tap ties to VSS. In the extraction each top plate's coupling to every phase now matches the other side's within 0.2 fF (TOPP and TOPN 0.84 and 0.78 fF to p1, 0.94 and 1.13 fF to p2_b), and every other clock coupling of either top plate is below 0.15 fF. The block's size did not change. The offset bench on the extracted block, with the other blocks still schematics, read ten samples from 0.005 to 0.204 % FS of both signs, a mean magnitude of 0.071 % FS and a signed mean of -0.02 mV (run offset1 of 26 December 2026, before the references were ramped with the supply).
