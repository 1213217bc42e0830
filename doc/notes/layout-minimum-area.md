# Minimum metal area in the transistor bands

The first DRC run of integrator1 found 18 Metal1 areas under 0.09 um2 (M1.d) and 4 Metal2 areas under 0.144 um2 (M2.d).

Cause. A single-finger gate's Metal1 bar was only as long as its 0.3 um poly pad, 0.078 um2. A net whose NMOS and PMOS terminals share one column got a Metal2 track only 0.4 um long.

Fix. Every gate's Metal1 bar is at least 0.4 um long, and a net that meets a track at one point only gets a 0.4 um square pad there instead of a track.
