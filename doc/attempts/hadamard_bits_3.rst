Hadamard bits, attempt 3: split select lines and a longer PMOS half
===================================================================

The shared c and cb lines of the first stage added a term to the race
that grew with the race itself and differed between corners (about
0.05 r at tt and 0.14 r at ss_cold), so they also decorrelated the
corners. This attempt measured the stage with split select lines (one
N1.5/P3 buffer per rail), and then, on that stage, a PMOS half of
1.8 um by 0.26 um instead of 0.9 um by 0.13 um. At equal W/L the longer
PMOS half conducts alike, while its mismatch weight falls with the root
of its area.

``make sensitivity`` (benches/sensitivity.tcl on a given stage netlist,
schematic, threshold mismatch only) gave the correlation of the chain
race with tt:

===================================  =======  =======  =======  ==========
Stage                                ss_cold  ss_hot   ff_hot   rail sigma
                                                                tt
===================================  =======  =======  =======  ==========
Shared lines (landed)                0.9752   0.9949   0.9933   2.807 ps
Shared lines, longer PMOS half       0.9706   0.9939   0.9931   2.812 ps
Split lines                          0.9771   0.9951   0.9920   2.726 ps
Split lines, longer PMOS half        0.9774   0.9955   0.9918   2.668 ps
===================================  =======  =======  =======  ==========

The longer PMOS half halves the weight of the PMOS device but moves the
edge's weight onto the NMOS half, whose share changes with overdrive just
as much, so the correlation does not rise. It was not taken.

The hadamard bench on the split stage, extracted stage and core,
``signoff sim signoff/elkarb.toml hadamard --corner ss_cold``: 1 flip in
sample 1 and 0 in sample 2. The figures of every corner come from the
sign-off run that the README reports.

Result: the row stays unmet. With correlations of 0.977 to 0.995 one to
two flips are expected over the row's counted bits, and zero expected
flips would need a correlation above 0.9999.
