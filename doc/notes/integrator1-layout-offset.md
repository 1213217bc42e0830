# Drawn first integrator adds a systematic offset (open)

The offset bench with the extracted first integrator read 0.53 to 0.75 % FS over its ten mismatch samples at tt, all of the same sign (sign-off run of 25 December 2026). On the schematic with the same comparator load the samples lay between 0.005 and 0.20 % FS (run offset1). The row's limit is 2 % FS, so it is still met, but most of the offset is now systematic, about 3.6 mV at the input.

Cause. Not proven. The extraction is not symmetric between the two sides. Cs1's positive top plate couples 4.8 fF to p1 and 2.9 fF to p2d_b, which the negative top plate does not see, and the summing nodes carry 39 and 44 fF to VSS. A clock edge of 1.2 V through 4.8 fF puts about 6 fC on a 1 pF sampling capacitor, which is of the order of the offset seen.

Fix. None yet. The next layout revision routes the clock lines to both top plates alike, or shields the top plates from them, and the offset bench shows the result.
