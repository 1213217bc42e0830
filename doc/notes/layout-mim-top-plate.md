# MIM top plates left open or too narrow

Three faults of the small and split MIM capacitors were met while the clock generator and the common-mode divider were drawn.

LVS found the top plate of every capacitor of the clock generator alone on its own net. The island that takes the top plate down to Metal5 had been drawn with Vmim (129/0), the via from TopMetal1 to the MIM plate that the kit's PCell draws, instead of TopVia1 (125/0). The island now uses TopVia1, as integrator1 does.

DRC found TopMetal1 under its 1.64 um width (TM1.a) on the 1.6 um delay capacitors, because the kit's PCell gives that MIM only 1.26 um of TopMetal1. The tongue that takes the top plate out now runs across the whole plate, 1.64 um wide.

DRC found TopMetal1 gaps under 1.64 um (TM1.b) between the three decoupling units of the common-mode divider, which lie 1.2 um apart, beside the 4 um straps that joined them. The straps now join the units over their whole height.
