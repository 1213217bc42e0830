# Clock delays stretched by the drawn wiring

The first extraction of the drawn clock generator, with the resistors bent to the same 196 um and 147 um of effective length as the straight ones of the schematic, more than doubled the gap and the delay of the clock_generator bench.

| Corner | Schematic, bent resistors, no wire loads | First extraction |
|---|---|---|
| tt | tn 3.82 ns, td 0.91 ns, 12.2 uW | tn 9.07 ns, td 2.53 ns, 16.1 uW |
| ss_cold | tn 5.77 ns, td 1.36 ns, 10.6 uW | tn 14.12 ns, td 3.98 ns, 13.8 uW |

Cause. The wiring of the RC nodes outweighs their MIM capacitors. The extraction put 28 fF on gap1 beside its 15 fF capacitor, and 20 fF on late1 beside its 4 fF capacitor, against 1 fF each in the schematic's estimates. Most of it is coupling between neighbouring Metal3 trunks at 0.6 um pitch, which run about 30 um from the resistors up to the bands, and between the tracks above the resistor heads. gap1 couples 7.2 fF to nor1, the other end of its own resistor, and late1 4.8 fF to sharp1. The bands' tall channels also put 12 to 19 fF on each inverter node of the delay chains, where the schematic estimated 2 fF, and that wiring raised the supply power by about 4 uW.

Fix. The resistors are sized on the extraction. Each gap resistor is now 50 um of effective length (b=5, l=7.545u) and each delay resistor 33 um (b=3, l=7.54u), which also shortens the resistor block from 20 um to 8 um. On the extraction the bench then gives tn of 4.26, 6.99 and 2.97 ns and td of 1.05, 1.64 and 0.73 ns at tt, ss_cold and ff_hot, so tn stays at least td + 1 ns at every corner. The schematic alone now runs fast (tn 1.01 ns and td 0.20 ns at ff_hot, under td + 1 ns), so every deck that holds the clock generator must simulate its extraction.

Status. The timing is fixed. The power stays open. The bench reads 15.7 uW at tt on the extraction against 12.2 uW on the schematic, above the 13 uW that the budget gives the clock generator and the switch drive together. A drawing with shorter, shielded RC nodes and lower channels would recover part of it. Every figure here comes from the clock_generator deck (run through signoff sim) on 26 December 2026, on the schematic and on build/extracted/clock_generator.spice.

## Redraw for less wiring

The sizing above left the power over budget, so the block was redrawn. Each phase now has two short rows of devices instead of one long band. A source on a supply goes straight down or up to its own tap, so the channels carry signal nets only, on four or five hand-chosen tracks at 0.9 um pitch. The resistors stand in a column left of the rows with their heads level with the gap between the two middle rows, so each RC node runs from its head on one isolated riser to its track, and its MIM capacitor sits on that riser.

On the extraction the internal nets carry 159 fF of wiring instead of 412 fF, the gap and delay nodes carry 6 fF or less each, and nor1 and nor2 about 8 fF (build/work_clock2/net_caps_3.txt). The delay sections then ran fast (td 0.64 ns at tt in build/work_clock2/sim1_tt), so each delay resistor was lengthened to four 12 um stripes and each delay MIM enlarged to 2.8 um. The gap sections kept their sizes. The bench then gives tn of 3.01, 4.91 and 2.09 ns and td of 0.98, 1.53 and 0.69 ns at tt, ss_cold and ff_hot, with 13.57, 11.83 and 15.69 uW (build/work_clock2/sim3_tt, sim3_ss_cold and sim3_ff_hot). The power at tt is still about 0.6 uW over the 13 uW that you should aim for.
