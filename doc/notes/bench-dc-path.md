# Bench DC path across Cint

With 1 TOhm across each Cint, the operating point of the noise bench at 85 C put the virtual ground at 0.65 V and the output at 0.16 V.

Cause. About 0.2 nA of switch and junction leakage at 85 C flows through the DC path, which drops 0.2 V across 1 TOhm.

Fix. The stability and noise benches put 10 MOhm across each Cint with its noise switched off (noisy=0). The output then sits within 2 mV of the virtual ground, and the pole at 3 kHz lies far below the crossover near 10 MHz.
