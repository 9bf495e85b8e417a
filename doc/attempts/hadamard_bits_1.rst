Hadamard bits, attempt 1: a lower switching point
=================================================

A Hadamard bit at another corner follows the typical bit with
probability 1 - arccos(rho)/pi, where rho is the correlation of the chain
race between the corners. ``make sensitivity`` (benches/sensitivity.tcl)
moves the threshold of each device that carries rail A's edge through a
stage by 5 mV at each corner without mismatch, scales the shift to one
sigma of that device, and gives the correlation with tt. On the
schematic with the 12u/15u inverter the race correlates with tt by 0.975
at ss_cold, 0.995 at ss_hot and 0.993 at ff_hot. The device that changes
weight is the PMOS half of the pass gate on a rising input: half the
NMOS half's weight at tt, almost all of it at ss_cold.

This attempt lowered the inverter's switching point, so that the NMOS
half keeps more overdrive when its output crosses the threshold: an
inverter of 12u/12u, then 12u/9u. The same script gave a correlation
with tt at ss_cold of 0.972 and 0.967, worse than 0.975.

Result: worse, not taken. The CI run of the landed design gave 1 flip
at ss_cold seed 2 and 1 at ff_hot seed 1 (hadamard bench, extracted
core).
