Hadamard bits, attempt 2: a wider PMOS half
===========================================

A PMOS half of 1.35 um instead of 0.9 um in both transmission gates was
meant to make the PMOS half share the edge alike at every corner.
``make sensitivity`` (schematic, 12u/15u inverter, threshold mismatch
only) raised the correlation with tt at ss_cold from 0.975 to about
0.98, while the rail sigma fell by 17 %. The lower spread costs the main
figure (spread over noise, 10.2 on the landed design against 10) as the
wider gate of the first operating-point attempt did, and about 0.98
still gives one to two expected flips over the row's 48 counted bits.

Result: not taken. With rho between 0.975 and 0.995 one to two flips are
expected over the row's counted bits, and zero expected flips would need
rho above 0.9999.
