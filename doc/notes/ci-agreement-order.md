# CI near 30 minutes with the agreement bench (fixed)

The first CI on a clean clone with the model and agreement benches took 29.0 minutes on 8 cores (commit 07c442d), against the aim of 30.

Cause. signoff starts the benches in the order of the rows, so the agreement benches start after the ten offset samples, about 6.5 minutes in. With as many jobs as cores the third agreement bench waited another 2.2 minutes for a slot, and each bench spent its first 80 s characterising before its 15-minute transistor run began.

Fix. `make test` runs the modulator's sign-off with one job more than the cores, and the agreement bench characterises in a second ngspice process beside its transistor run. CI then took 25.8 minutes (commit ba3208d) and 26.5 minutes (commit 096af65).
