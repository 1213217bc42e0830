# Step overshoot counted the Cint feedthrough

The first stability bench reported 344 % overshoot for FIA1.

Cause. A step at Cs1's bottom plate couples through Cint to the output before the FIA responds, in the direction opposite to the final change, and the measurement counted that excursion.

Fix. The bench counts only excursions past the final value in the step's own direction, which gives 0.4 % for FIA1 and 4 % for FIA2 at tt.
