# Drawn first integrator adds a systematic offset (open)

The offset bench with the extracted first integrator read 0.53 to 0.75 % FS over its ten mismatch samples at tt, all of the same sign (sign-off run of 25 December 2026). On the schematic with the same comparator load the samples lay between 0.005 and 0.20 % FS (run offset1). The row's limit is 2 % FS, so it is still met, but most of the offset is now systematic. In terms of the input, 0.6 % FS of the 1.2 V full-scale range is about 7 mV. The model's characterisation reads the same offset without mismatch, 0.0120 FS (7.2 mV) at tt, 0.0109 FS at ss_cold and 0.0139 FS at ff_hot (run model2), and with it the model's density at +FS/4 equals the transistors' at tt (run agree_tt).

Cause. Not proven. The extraction is not symmetric between the two sides. Cs1's positive top plate couples 4.8 fF to p1 and 2.9 fF to p2d_b, which the negative top plate does not see, and the summing nodes carry 39 and 44 fF to VSS. A clock edge of 1.2 V through 4.8 fF puts about 6 fC on a 1 pF sampling capacitor, which is of the order of the offset seen.

Fix. None yet. The next layout revision routes the clock lines to both top plates alike, or shields the top plates from them, and the offset bench shows the result.
