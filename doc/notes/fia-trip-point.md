# Trip point low between the reservoir rails

With a 24 um by 1 um PMOS the FIA gain at -0.3 V differential was 29.9 dB at ff_hot.

Cause. The weak PMOS put the trip point low between the drooped rails, leaving the NMOS only 0.15 V of drain-source voltage at the low output.

Fix. The PMOS is 16 um by 0.5 um against an 8 um by 8 um NMOS, which puts the trip point near the middle of the rails and gives 31.1 dB at ff_hot.
