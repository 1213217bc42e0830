# Operating point at full supply

gmin stepping failed and source stepping barely converged in the comparator and clock benches with the supply at its full value, once failing at ss_cold.

Cause. The SR latch and the cross-coupled NOR pair have several solutions at full supply.

Fix. Every bench ramps VDD from 0 V, so the operating point is solved with the supply off and the latches settle in the transient.
