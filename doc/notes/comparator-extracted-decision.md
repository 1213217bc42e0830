# Drawn comparator and SR latch decide about five times slower

The comparator bench on the extracted comparator and SR latch still decides every level right and resets every latch node, but the decision takes about five times as long as on the schematic, and the pair draws about 2.7 times the power.

| Corner | Decision, schematic (ns) | Decision, extracted (ns) | Margin to p2 + 5 ns, schematic (ns) | Margin, extracted (ns) | Power, schematic (uW) | Power, extracted (uW) |
|---|---|---|---|---|---|---|
| tt | 0.666 | 3.163 | 8.303 | 5.817 | 0.427 | 1.193 |
| ss_cold | 1.479 | 7.428 | 9.492 | 3.550 | 0.345 | 0.929 |
| ff_hot | 0.412 | 2.031 | 7.644 | 6.026 | 0.555 | 1.476 |

Cause. The schematic estimated 1 fF on each inner node and 2 fF on each output. The extraction puts 18.3 and 18.2 fF on decide_p and decide_n, 9.9 and 10.0 fF on the input-pair drains, 8.4 fF on each buffer node, 11.2 and 10.6 fF on OUTP and OUTN, and 15.7 fF on each state node of the SR latch. In the transistor band every inverter joins an NMOS at the bottom to a PMOS at the top through Metal3 risers about 10 um long, 0.3 um from the next riser, and the cross-coupled latch spans the input quad, so each decide track runs about 18 um. At ss_cold a probe of the same deck showed the losing decide node crossing mid-supply 2.1 to 2.4 ns after the fall of p1 in cycles 3 to 7, and the buffer switching 2.5 to 3.0 ns later, because the trip-low buffer waits for that node to fall through the latch NMOS, an input half and the tail into 18 fF. A scratch variant with both buffer inverters and both output inverters doubled moved the ss_cold decision only from 7.43 to 7.33 ns, so the buffers' drive is not the limit.

Status. Open. With those committed blocks nothing in the bench fails, and the smallest margin is 3.55 ns at ss_cold. A layout that puts the latch pair next to each other and shortens the decide tracks, or a stronger pull-down path in the latch, would win back time, and the lead should choose between them.

The ss_cold hysteresis of the extracted pair reads 0.38 mV against 0.024 mV on the schematic. Every level of that run was decided right, and the figure is the magnitude of the last level, because the input of cycles 13 to 15 stayed between -0.18 and -0.38 mV instead of falling toward 0.05 mV. That is the drift that comparator-bench-dac-drift.md describes.

The table's figures come from the comparator bench of 26 December 2026, with the clock generator, VCM divider and second integrator as committed in 624471d, since their schematics changed in the work tree during these runs. With the drawn clock generator and VCM divider of commit 45d8967 extracted, and the second integrator's schematic as it stood before commit ef98888, the decision reads 3.104, 8.150 and 1.999 ns at tt, ss_cold and ff_hot on the extracted pair, against 0.562, 1.237 and 0.366 ns on the schematic, with margins of 6.154, 3.806 and 5.981 ns. Those runs also fail the reset check at ss_cold, which comparator-reset-check-edge.md explains.
