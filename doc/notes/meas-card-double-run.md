# A .meas card doubled every run

Every transient bench ran its analysis twice.

Cause. In batch mode, ngspice runs the netlist's analysis again after the control block when the deck holds a .meas card.

Fix. Every measurement is made with meas inside the control block.
