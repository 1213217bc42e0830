# Budget finds no FIA2 size once Ccm2 grows

With Ccm2 raised from 100 fF to 400 fF for revision B, `make design` stopped with 'no FIA2 size meets the settling, reservoir and power targets'. The script's hand model asked both FIAs for 9 time constants within the enable phase. Within FIA2's 4.6 uW allocation its best size reached 5.2 time constants, and 9 needed about 6.4 uW (budget script's hand model, 25 December 2026).

Cause. Ccm2 sits on FIA2's output while it integrates, so the load grows from about 0.3 pF to 0.6 pF and the settling count halves. The 9 time constants of the plan belong to FIA1. FIA2's settling error enters the loop after the first integrator, whose gain shapes it out of the band, so it need not meet FIA1's target.

Fix. The budget script asks FIA2 for 5 time constants and FIA1 still for 9. FIA2's circuit was not changed. No bench measures FIA2's settling time on its own. With the larger load the fia_gain bench gave FIA2 33.2 dB of mid-swing gain and a 0.76 V reservoir at its worst corner (run blk_fia_gain, extracted first integrator, schematic integrator2), and the whole-modulator density error stayed at 0.50 and 0.75 % FS at ss_cold and ff_hot (sign-off run of 25 December 2026).
