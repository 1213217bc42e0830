# Reset switches too small

With 2 um reset switches, the first integrator left -52 mV of differential output at the release of RESET at ss_cold.

Cause. The running FIA and the DAC charge packets outdrove the reset switches during RESET.

Fix. integrator1's reset switches are 8 um wide.
