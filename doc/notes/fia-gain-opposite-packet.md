# fia_gain reads low after a packet of opposite sign (open)

The model's characterisation walks the first integrator with packets of one direction and reads FIA1's mid-swing gain at ss_cold as 37.6 dB, where the fia_gain bench reads 33.9 dB on the same extracted netlist (model bench run model1 and the sign-off run of 25 December 2026). Packets that follow one of the opposite sign read about 33 dB at ss_cold in the walk as well.

Cause. The fia_gain bench takes its mid-swing gain from a packet that follows one of the opposite sign. The part of each packet still unsettled at the end of p2 then adds to the virtual-ground step instead of cancelling between the two samples, so slow settling reads as low gain. At ss_cold FIA1 settles only about 8 time constants (see the note on FIA settling at ss_cold), which is where the two readings part.

Fix. None in the fia_gain bench, because its reading errs low and the row is met with it. The model's walk takes each gain from a packet that follows one of the same direction and size, and carries the settling separately as settle1 and settle2.
