# Clock delays twice their target

The first clock generator gave td of 2.2 ns and tn of 5.7 ns at tt, against about 1 ns and 2 ns.

Cause. The rppd resistors carry their own capacitance to the substrate, which is as large as the small cap_cmim sections that were meant to set the delay.

Fix. The delayed path is tapped ahead of the phase drivers, the delay sections use 75 kOhm with 4 fF, and the gap capacitor was cut from 22 fF to 15 fF.
