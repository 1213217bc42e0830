# FIA gain limited by the NMOS

The first FIA, with a 4 um by 4 um NMOS, gave 35.7 dB at mid-swing against the 36 dB design target.

Cause. The NMOS early voltage stays between 1 and 2.3 V at every length in this kit, so the NMOS sets the inverter's output resistance.

Fix. The NMOS is 8 um long and the PMOS 0.5 um, which gives 37.5 dB at mid-swing at tt.
