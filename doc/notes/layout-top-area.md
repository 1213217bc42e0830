# Drawn top larger than planned (open)

The drawn top measures 398.2 by 202.9 um, 80,791 um², against the plan's figure of about 55,000 um². The six leaves take 42,070 um² of it (integrator1 27,220, integrator2 10,457, clock generator 1,878, VCM divider 1,857, comparator 440 and SR latch 216).

Cause. The first integrator labels its ports on the Metal2 tracks of its transistor bands, up to 45 um inside its right edge, between 6 and 68 um from its bottom. The top takes each of them out on Metal4 across the column beside it, so that column cannot hold a leaf that uses Metal4 below 69 um, which keeps the clock generator above that height and leaves most of the column empty. The second integrator labels its ports in the middle of its top edge, so the bus of Metal3 lines cannot run under it and sits between the two integrators, 36 um wide. The supply ring, two 3 um rings with their gap and margin, adds 21 um to each dimension. A first placement with the VCM divider below the first integrator measured 94,548 um².

Fix. Open. Taking the first integrator's ports to its right edge, and the second integrator's to its left edge, would let the bus and the small leaves share one column, which brings the box near the plan's figure. Both are changes to drawn and signed-off leaves, so they wait for a revision of their own.
