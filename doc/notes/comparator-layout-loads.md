# Unequal loads on the drawn comparator's drains

The first extraction of the drawn comparator gave drain_p 9.46 fF and drain_n 8.66 fF. It also coupled INN 2.42 fF to tail against 0.54 fF on INP, and coupled CLK 1.21 fF to drain_p against 0.66 fF to drain_n. The decide nodes were already close, with 16.71 and 16.80 fF.

Cause. The first track order put tail directly above INN and drain_p and drain_n three rows apart. Most of a drain's risers come from the NMOS row only, so their lengths followed the row. The drain reset switches sat over the input quad, where both outer halves are INP devices, so the reset of drain_n ran beside a riser of drain_p. In the quad each INP half's drain faced the source of an INN half on tail.

Fix. The rows now run INP, INN, a VSS shield, tail, CLK, VSS, decide_p, drain_p, drain_n, decide_n and VDD, so tail and CLK lie between two VSS rows and the drains lie side by side. The drain resets sit over the dummies, whose gates are tied to their source risers, and each input half's drain faces a drain of the other input. Each riser of drain_p, decide_p or buffer_p runs as far as the mirrored riser of its partner net, because the reset switch of decide_p reached three rows further down than that of decide_n and gave decide_p 1.31 fF to CLK against 0.94 fF. In the final extraction the drains carry 9.93 and 9.96 fF, the decide nodes 18.28 and 18.20 fF, INP and INN 0.54 and 0.57 fF to tail, and the decide nodes 1.30 and 1.28 fF to CLK.

One imbalance is left on purpose. INN carries 5.26 fF to VSS and INP 1.98 fF, since only INN lies beside a shield. That load is static and adds no kick at the strobe.

Status. Fixed. The figures come from `signoff extract` of the layouts as the script drew them in turn on 26 December 2026.
