# Drawn top larger than planned (open)

The drawn top measures 354.5 by 202.9 um, 71,936 um², against the plan's figure of about 55,000 um². The six leaves take 42,170 um² of it (integrator1 27,220, integrator2 10,457, clock generator 1,982, VCM divider 1,857, comparator 440 and SR latch 217).

Cause. The first integrator labels its ports on the Metal2 tracks of its transistor bands, up to 45 um inside its right edge, between 6 and 68 um from its bottom, so the top takes each of them out on Metal4, and nothing that uses Metal4 can stand in their way. The second integrator labels its ports in the middle of its top edge, so the bus of Metal3 lines cannot run under it and sits between the two integrators, about 36 um wide. The supply ring, two 3 um rings with their gap and margin, adds 21 um to each dimension. A first placement with the VCM divider below the first integrator measured 94,548 um², and one with the clock generator, comparator and divider in a column beside the first integrator 80,791 um². The present placement stands the clock generator, comparator and divider on the channel above the second integrator, which also cut the phases' wiring between the blocks from 495 to 325 fF.

Fix. Open. Taking the first integrator's ports to its right edge, and the second integrator's to its left edge, would let the bus and the small leaves share one column, which brings the box near the plan's figure. Both are changes to drawn and signed-off leaves, so they wait for a revision of their own.
