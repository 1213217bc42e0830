# Two layout builds at once broke each other (fixed)

In CI on a clean clone of 26 December 2026 the planted fault fia1_short_nmos reported that its build failed, because KLayout did not draw a substrate tie. Its log showed the kit's PCell library stopping on a missing file in /tmp. The two planted faults of signoff/modulator.toml had built their layouts at the same time, once `make test` gave the modulator's sign-off one job more than the cores.

Cause. The kit's PCell library writes a preprocessed copy of some device modules under a fixed name in the temporary folder, loads it and deletes it. Two KLayout processes at once deleted each other's copy.

Fix. layout/integrator1.py gives each KLayout call its own temporary folder through TMPDIR. Two layout builds run side by side from empty PCell folders then both complete, and the drawing is unchanged, polygon for polygon.
