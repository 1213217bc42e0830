# Transistors below the model on a sine at ff_hot (open)

A -6 dBFS sine at 6.25 kHz on the extracted blocks at ff_hot, wired as the top wires them and driven as in the whole-modulator DC deck, read 79.0 dB SNDR. The model with the ff_hot parameters and its noise off read 79.3 to 84.2 dB on the same input and record over twelve sampling phases of the sine, 81.5 dB averaged. The transistors read below the model at every phase, and their excess noise lies in the upper half of the band, -82.6 dBc against the model's -85.0 dBc from 10 to 20 kHz. At tt a -3 dBFS, 8.75 kHz sine read 82.6 dB on the extracted blocks, inside the model's 81.0 to 86.3 dB. Each record was 4300 cycles, and the spectrum was taken over 4096 cycles from cycle 180 with a Hann window. These runs were made by an earlier session outside the project's benches and were not repeated in this one.

Cause. Not found. The benches compare the model with the transistors only on DC density, and no bench runs a sine on the transistors, so none could show it.

Fix. None to the circuit or the model yet. The datasheet and the README now say that SNDR, peak SNDR and dynamic range are the model's figures and upper estimates of the circuit's.
