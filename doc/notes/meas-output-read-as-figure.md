# Sample lines read as a figure

The first run of the gain deck of the drawn first integrator at tt reported a figure named sample, with values from 0.43 to 0.78, beside gain_mid_db.

Cause. The deck samples each node with meas inside a loop, and ngspice prints every meas result as "sample = value", which has the form of a printed figure.

Fix. Each meas in the loop writes its result line to /dev/null, and the deck prints only the gains. A failed meas is still reported on the error stream, and the deck then stops with exit code 1 before any gain is printed. The gain was 36.6 dB at tt before and after (schematic, signoff sim on 25 December 2026).
