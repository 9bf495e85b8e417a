Timing noise, attempt 1: transmission-gate size
===============================================

The gate width of both transmission gates was swept with a 1u/2u
restoring inverter and one cap_cmim of 1.15 um square as the load. Each
line comes from the operating-point script of the first cut, on the
schematic: the noise of one rail at ss_hot (.noise at the switching point
from 1 MHz to 20 GHz over the slew of a five-stage chain), the rail
mismatch at tt over 16 seeds, and the chain power at tt scaled to 16
stages at 10 MHz. The chain noise counts 32 rail contributions.

============  ========  ============  ===========  ==========  =====
Gate width    Delay     Rail sigma    Chain noise  Chain       Ratio
              (tt)      (tt)          (ss_hot)     power (tt)
============  ========  ============  ===========  ==========  =====
0.3 um        99 ps     2.8 ps        3.5 ps       7.6 uW      4.6
0.6 um        81 ps     1.8 ps        2.4 ps       8.7 uW      4.2
1.2 um        79 ps     1.8 ps        2.0 ps       10.8 uW     5.0
============  ========  ============  ===========  ==========  =====

A wider gate lowers the noise, but the chain noise stays at 2.0 ps or
more against the specification's 0.3 ps, and the ratio of spread to
noise stays between 4.2 and 5.0. The inverter's gain at its switching
point (about 17 at ss_hot) multiplies the gate's thermal noise, so the
factor gamma A0 (1 + gm R) measured 50 to 130, not the 8 that the plan
had assumed.

Result: missed by 6.7 times or more at ss_hot.
