# fia_gain bench reached its operating point by the transient fallback

The sign-off run noted that the fia_gain bench's operating point converged only by ngspice's transient fallback.

Cause. The bench started with both supplies at full value, where the floating reservoirs and the switched nodes have no single DC solution.

Fix. The bench ramps both supplies from 0 V over 10 ns, so the operating point is solved with the reservoirs empty. The figures moved by up to 1.9 dB (fia_gain_mid at ff_hot from 36.5 to 34.6 dB, schematic, signoff sim on 25 December 2026) and still meet their rows.
