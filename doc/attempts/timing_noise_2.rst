Timing noise, attempt 2: node capacitance and drive
===================================================

The stage was scaled up as a whole: a 3u/6u inverter with 1.2 um gates.
The same operating-point script of the first cut (schematic) gave 82 ps
per stage, a rail sigma of 1.3 ps at tt, a chain noise of 1.5 ps at
ss_hot and 19.4 uW of chain power at tt, a ratio of spread to noise of
4.8.

Scaling every width of a stage by k keeps the ratio and lowers the noise
as the square root of k, at k times the power. The inverter's gain at its
switching point (about 17 at ss_hot) multiplies the gate's thermal noise,
so the estimate falls only as the square root of power at a fixed stage
geometry. Spending the whole chain budget (about 45 uW) on this geometry
gives about 1.0 ps of chain noise, and 0.3 ps would need about 35 times
the 60 uW of the specification's power row.

Result: 1.5 ps at ss_hot for 19.4 uW, missed by 5 times.
