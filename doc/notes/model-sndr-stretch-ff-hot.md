# SNDR and dynamic-range stretch targets missed at ff_hot (open)

The model reads 78.3 dB at -6 dBFS and 1 kHz at ff_hot, against the stretch target of 80 dB, and 81.7 dB at tt and ss_cold (run model3, on the extracted first integrator). The binding limit of 74 dB is met at every corner.

Cause. With both gain tables made ideal the model reads 80.6 dB at ff_hot, and with the noise removed 79.9 dB, so the gain is the larger term (run model3). At ff_hot FIA1's gain falls from 36.5 dB at mid-swing to 24.5 dB at -0.42 V and 21.1 dB at +0.46 V, because its reservoir droops furthest there, and a gain that moves with the output folds shaped quantization noise into the band.

Fix. None yet, and no attempt has been made. A larger Cres1 would lift the gain at the edges, and the layout has about 2,800 um² left within the first integrator's budget.

Update. With every block drawn and extracted, the model reads 79.0 dB at ff_hot, 81.2 dB at tt and 80.5 dB at ss_cold, and 81.0 dB at ff_hot with ideal gain tables (CI run of 26 December 2026). The dynamic-range stretch target of 86 dB is now missed at ff_hot too, with 83.8 dB against 87.8 dB at tt and 86.9 dB at ss_cold. The same run reads 88.1 dB at ff_hot with ideal gain tables and 86.3 dB without the offsets, which now include the drawn comparator's trip points of about -1 mV, known to within 0.8 mV (see the note on the comparator ramp). FIA1's gain at ff_hot falls from 36.5 dB at mid-swing to 23.1 and 23.0 dB at the edges of the walk. Still no attempt has been made.
