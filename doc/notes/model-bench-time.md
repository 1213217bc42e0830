# Model bench over 3 minutes under CI load (fixed)

In CI on a clean clone of commit 31a71d9 one model bench took 184 to 211 s a corner against the budget of 3 minutes, with every core busy.

Cause. Besides its -6 dBFS point and its sweep, the bench found the SNDR and dynamic range with each of four error terms removed, over seven sweep levels and four noise seeds each, which made about 230 model runs. The characterisation, 80 s alone, took up to 127 s under load.

Fix. The term-removal sweeps use four levels, and a model without noise runs one seed, since every seed then gives the same record. The judged figures did not change (runs model2 and model3). One bench now takes 120 to 125 s a corner with three side by side (run model3) and 146 to 170 s and 157 to 177 s in the CI runs of commits ba3208d and 096af65.
