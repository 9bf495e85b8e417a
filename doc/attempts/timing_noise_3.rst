Timing noise, attempt 3: a small gate before a strong inverter
==============================================================

A small transmission gate in front of a strong inverter lets the gate's
resistance set most of the delay, so its mismatch shows in the race
while the inverter keeps the output edge steep. Lines from the
operating-point script of the first cut (schematic), delays per stage at
tt:

============  ==========  =====  ==========  ===========  =======  =====
Gate          Inverter    Delay  Rail sigma  Chain noise  Power    Ratio
============  ==========  =====  ==========  ===========  =======  =====
0.3 um        1.5u/3u     116    4.4 ps      3.5 ps       9.9 uW   7.1
0.3 um        3u/6u       175    5.9 ps      4.1 ps       18.8 uW  8.1
0.45 um       3u/6u       135    3.9 ps      2.9 ps       17.8 uW  7.5
0.6 um        3u/6u       113    2.6 ps      2.3 ps       17.8 uW  6.2
0.9 um        6u/12u      132    2.9 ps      2.0 ps       35.3 uW  8.3
============  ==========  =====  ==========  ===========  =======  =====

The best ratio per rail was 8.3. The whole first-cut macro (0.9 um gates,
6u/12u inverter) gave 1.78 ps at ss_hot with a 16.4 ps spread at 38.5 uW
(noise, spread and power benches, schematic). The inverters' own devices
alone give about 0.56 ps of it, so first-order scaling that spends the
whole power row and all spread above 3 ps still leaves about 0.5 ps.

The stage was then sized for the ratio instead (inverter 12u/15u). The
last whole run on the extracted stage and core gives 1.00 ps at tt,
1.65 ps at ss_cold, 1.96 ps at ss_hot and 0.64 ps at ff_hot (noise bench,
the CI run of ``signoff run signoff/elkarb.toml``), with a spread over
noise of 10.2.

Result: out of reach. The row stays printed as unmet with its best
figure, and the stage is sized for the ratio of spread to noise.
