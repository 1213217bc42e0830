# Common-mode budget missed 30 mV with the script's own FIA sizes (fixed)

The budget script's common-mode table gave the first integrator an equilibrium 30.4 mV from VCM at ff_hot and 1.32 V, just outside the 30 mV target in the Common mode section of FIA Delta-Sigma Modulator Architecture. The next worst cases were sf at 1.32 V (26.9 mV) and tt at 1.32 V (23.4 mV).

Cause. The table used the FIAs that the script sizes for itself (FIA1 NMOS 1.5/2 um and PMOS 16.25/1 um, FIA2 NMOS 0.5/2 um and PMOS 3/0.35 um), not the design's, because the device tables stopped at L = 2 um and the design's NMOS are 8 um (FIA1) and 6 um (FIA2) long. Its plate model also counted the inverter sources on the reservoir plates, with one 4 um recharge switch and a 10 fF wire on each plate. In the design the inverters sit on rails behind the enable switches, each plate carries a recharge and an enable switch (8 um PMOS or 4 um NMOS in integrator1), and the wire load on each plate is 46 fF, MIM bottom plate included.

Fix. The device tables now reach 6 and 8 um, and the script reads both FIAs, their reservoirs, their switches and their plate wire loads from the netlists. The rails return to the same voltage every cycle and only the plates are recharged from the supplies, so the inverter sources carry no net charge from the outputs and are no longer counted. With the design's sizes the largest equilibrium was 21.0 mV, the first integrator's at ff_hot and 1.32 V. Once integrator1 was drawn, its schematic lost the estimated wire loads, and the script takes its plate loads from the extraction instead (51 fF on the top plate and 48 fF on the bottom one, against 46 fF estimated). The largest equilibrium is then 23.6 mV, at the same case, and every case lies within 30 mV.

| Sizes and plate model | int1 at ff_hot, 1.32 V | int2 at ff_hot, 1.32 V | Largest |
|---|---|---|---|
| Script's own sizes | 30.4 mV | 17.6 mV | 30.4 mV |
| Design sizes | 21.0 mV | 14.1 mV | 21.0 mV |
| Design sizes with the inverter sources counted on the plates | 26.1 mV | 15.0 mV | 26.1 mV |
| Design sizes, extracted plate loads of the drawn integrator1 | 23.6 mV | 14.1 mV | 23.6 mV |

The last row comes from a one-off run of the script's functions with the inverter sources added back, as a check on how much the choice matters. Every figure here comes from the script's hand droop model with the comparator's strobe charge from its own transient, not from a whole-modulator run.
