# Transistor bars shorted across columns

The first drawn integrator1 failed LVS with nearly every port shorted to the others (INP to INN, VREFP to VCM, D and the clocks), and DRC found Metal2 width and notch errors where two transistor columns met.

Cause. Each transistor's source, drain and gate bars on Metal2 ran the whole width of its column, so the bars of neighbouring columns touched and joined every net of a band.

Fix. The bars stop 0.15 um inside their column, which leaves 0.3 um of Metal2 space between columns. DRC and LVS then passed.
