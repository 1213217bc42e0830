# Transistor bars shorted on short fingers

The first build of the clock generator stopped in the shared draw_mos on XSHARP2AN, a 0.15 um NMOS, and most of its other transistors would have been drawn with their source and drain bars overlapping.

Cause. draw_mos puts the source bar at a quarter and the drain bar at three quarters of the finger's height. Two 0.26 um bars keep the 0.21 um Metal2 space only on fingers of at least 0.94 um, and the clock generator has fingers of 0.15 to 0.6 um. The kit draws a 0.15 um finger as a dogbone, whose contact strips are shorter than its Activ, so draw_mos also found no strips there.

Fix. draw_short_mos in layout/clock_generator.py draws every finger under 0.94 um as if it were 1 um tall. It raises the drain strip on Metal1 and the gate on GatPoly to bars at the usual heights, and it lengthens each source strip to 0.46 um for the 0.09 um2 Metal1 area (M1.d). It replaces draw_mos for draw_band while the clock generator is drawn. DRC and LVS then passed with all 52 transistors.
