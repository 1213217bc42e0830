# Power over the limit once every block was drawn (fixed)

The first whole-modulator run with every block extracted and the wiring of the first drawn top read 40.5 uW at tt against the specification's 40 uW, up from 27.1 uW with only the first integrator drawn (run mdc_tt of 26 December 2026 with the references settled late, whose power over cycles 50 to 449 was not affected by that).

Cause. Capacitance that no schematic carried. A 90-cycle copy of the deck at tt read 40.7 uW with the wiring between the blocks and 34.9 uW without it, and 35.4 uW with only the phases' share of it removed, so the phases' wiring between the blocks cost 5.2 uW. The first top gave the eight phases 495 fF of it, most in long bus lines and in Metal4 runs beside each other, complementary phases among them. The drawn clock generator carried 412 fF on its own internal nets, which raised its bench power from 12.2 to 15.7 uW, and the drawn comparator and second integrator added about 1 uW more.

Fix. The top now stands the clock generator on the channel above the second integrator with its ports facing down beside the second integrator's, keeps complementary lines apart, and runs the phases on the channel's tracks nearest the second integrator, which cut the phases' wiring between the blocks to 325 fF. The clock generator was redrawn in four short rows with its sources straight to their taps, which cut its internal wiring to 159 fF and its bench power to 13.6 uW at tt (see the note on its extracted wiring). The whole modulator now reads 36.5 uW at tt on the extracted blocks (run mdc3) and 36.6 uW on the flat extraction of the drawn top (run flat_tt).
