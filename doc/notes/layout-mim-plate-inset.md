# Top-plate tongues off the plate of a small MIM unit

The first DRC run of integrator2 found 96 TopMetal1 width errors (TM1.a), two on every unit of the capacitor array, and 65 TopMetal1 space errors (TM1.b) along the ring of dummies.

Cause. The drawing took the top plate's inset from the 12.9 um unit of integrator1, where the kit draws TopMetal1 0.15 um inside the MIM. In the 5.72 um unit of integrator2 the kit draws it 0.34 um inside. Each tongue therefore stood 0.16 um out of its plate's side, and each strap of the ring stopped 0.19 um short of the next plate.

Fix. The script reads the inset from the kit's cell, puts each tongue flush with the plate's side, and overlaps the straps 0.15 um onto each plate. DRC then passed.
