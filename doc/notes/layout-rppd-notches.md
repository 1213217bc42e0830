# Notches in the kit's bent rppd

The first DRC run of the drawn clock generator found pSD.b and EXTB.b errors at the heads of every bent rppd, where pSD and EXTBlock leave gaps of 0.02 to 0.04 um.

Cause. With an odd number of bends and a poly space of 0.4 um, the kit's PCell fills the notch between the first stripe's head and the bend beside it, but not the notch beside the last stripe's head. Its EXTBlock over the heads leaves both notches open.

Fix. resistor_cell in layout/clock_generator.py fills every pSD and EXTBlock gap under 0.31 um beside the heads. It also replaces the contact bar of each head by the square contact that the PCell draws without a bar (bar 0) and covers the body with EXTBlock. DRC then passed on both the clock generator and the common-mode divider.
