# Open gate on the 0.15 um PMOS

The first DRC of the drawn comparator found two GatPoly areas under 0.09 um2 (Gat.e) and two GatPoly spaces under 0.18 um (Gat.b), both at the buffers' 0.15 um PMOS. LVS found decide_p and decide_n each one PMOS gate short, and two extra nets with one PMOS gate each. The same run found four Via1 spaces under 0.22 um (V1.b) on the new Metal2 rails.

Cause. The kit's PCell draws a transistor narrower than 0.3 um with 0.3 um contact heads, and its gate ends only 0.105 um above them. The gate contact pad starts 0.12 um above the Activ, as in draw_mos, so a 0.015 um gap was left between the gate and its pad. The rails' vias fell 0.11 um from the via that each tap's stack already has.

Fix. The layout now carries each gate up at its own width from the Activ to the pad, and skips the rail vias within 0.45 um of a tap stack. DRC and LVS then passed, with 24 devices and 7 ports matched.

The extraction gives the 0.15 um PMOS junction areas (as, ad) of 0.1005 um2 and perimeters (ps, pd) of 1.34 um, which the contact heads set. The schematic now carries those values in place of 0.051 um2 and 0.98 um.

Status. Fixed. The figures come from the scratch DRC and LVS runs of the comparator on 26 December 2026.
