Design notes
============

These notes keep the measured operating points of the first cut and every
design failure met on the way, with its cause and fix. Figures are from the
schematic (kit models, estimated wire loads) unless a note says otherwise.

Chain operating point
---------------------

The chain sets the three rows that pull against each other: the spread of
the race over mismatch (at least 3 ps, typical corner), the estimated timing
noise of one evaluation (at most 0.3 ps, every corner) and the supply power
(at most 60 uW at 10 MHz, typical corner). The operating point was looked
for before any other block was tuned, with one script that measures, for
one stage geometry, three things together:

* the noise estimate of one rail at ss_hot: the stage biased at the point
  where its output crosses vdda/2, driven by a noiseless 500 ohm source and
  loaded by the next stage, .noise at the output from 1 MHz to 20 GHz,
  divided by the rising and falling slews of the same rail in a transient
  of a five-stage chain at ss_hot;
* the mismatch of one rail per stage at tt, from the difference of the two
  rails' four-stage delays over 16 fixed seeds (so about 18 % sampling
  error);
* the chain power at tt, from the supply charge of one rising and one
  falling edge through four stages, scaled to 16 stages at 10 MHz.

The chain figures below scale those to 32 rail contributions (16 rising
and 16 falling edges), so the chain noise leaves out the launch, calmux
and arbiter terms and the ratio is a per-chain upper bound.

The exploration script lives outside the repository. The noise bench,
spread bench and power bench of the project replace its figures once the
whole macro runs.

Timing-noise attempts
~~~~~~~~~~~~~~~~~~~~~

Three operating points were tried for the timing-noise row: the gate
width (attempt 1), node capacitance and drive (attempt 2), and a small
gate before a strong inverter (attempt 3). Each has its own record in
doc/attempts (timing_noise_1.rst to timing_noise_3.rst), which the locked
row names. None met the noise, spread and power rows together. The
inverter's gain at its switching point (about 17 at ss_hot) multiplies
the gate's thermal noise, so the estimate falls only as the square root
of power at a fixed stage geometry, while the ratio of spread to noise is
set by the geometry. The row is out of reach and stays printed as unmet
with its best figure.

Stage sized for the ratio of spread to noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the timing noise out of reach, the stage is sized for the ratio of
spread to noise instead. The ratio grows about as the square root of the
inverter's input capacitance over the gate width, because the small gate
sets the delay and its mismatch, while its noise, amplified by the
inverter, changes little. The gates stay at 0.9 um and only the inverter
changes. Each line is a whole-macro run on the schematic: the spread bench
at tt over 40 seeds, the noise bench at ss_hot and the power bench at tt
(``signoff sim signoff/elkarb.toml BENCH``), with the switching point of
the inverter from a DC sweep at tt.

==========  =========  ======  ===========  =====  =======
Inverter    Switching  Spread  Noise        Ratio  Power
NMOS/PMOS   point      (tt)    (ss_hot)            (tt)
==========  =========  ======  ===========  =====  =======
6u/12u (a)  0.607 V    16.4    1.78 ps      9.19   38.5 uW
9u/12u      0.587 V    18.2    1.76 ps      10.4   43.7 uW
12u/12u     0.572 V    20.3    1.78 ps      11.4   48.2 uW
10u/15u     0.594 V    21.3    1.89 ps      11.3   49.9 uW
12u/15u     0.583 V    22.7    1.89 ps      12.0   53.6 uW
12u/18u     0.592 V    25.3    2.00 ps      12.6   59.4 uW
12u/24u     0.607 V    30.6    2.23 ps      13.7   71.0 uW
==========  =========  ======  ===========  =====  =======

(a) the first cut. Spreads are sigmas in ps.

The chosen inverter is NMOS 12 um in four fingers and PMOS 15 um in five,
all fingers 3 um wide. It gives a ratio of 12.0 with the power 6.4 uW
under the specification's 60 uW, and its switching point sits 17 mV below
mid-supply. The two wider PMOS reach higher ratios but break the power
row. The timing noise itself stays near 1.9 ps at ss_hot.

Chain race across corners
-------------------------

A Hadamard bit at another corner must follow the typical bit wherever the
typical race exceeds 1.2 ps, yet the chain race of one sample does not
scale alike between corners. ``make sensitivity`` runs
benches/sensitivity.tcl, which moves the threshold of each device that
carries rail A's edge through a stage (c low) by 5 mV, at each corner
without mismatch, and scales the delay shift to one sigma of that device
(the kit's Avt over the root of its gate area). A stage sees a rising
input in odd positions and a falling one in even positions, so the
correlation of the chain race between a corner and tt follows from these
eight weights. Threshold mismatch only, schematic, 12u/15u inverter:

=========  =====  ======  =====  =====  =====  =====
Corner     Input  Delay   MSAN   MSAP   MIAN   MIAP
=========  =====  ======  =====  =====  =====  =====
tt         rise   186 ps  2.56   1.26   0.77   -0.19
tt         fall   197 ps  2.55   0.62   -0.20  0.21
ss_cold    rise   325 ps  3.67   3.40   1.33   -0.13
ss_cold    fall   326 ps  5.34   1.17   -0.15  0.40
ss_hot     rise   280 ps  3.82   2.49   1.26   -0.21
ss_hot     fall   299 ps  4.51   1.03   -0.20  0.38
ff_hot     rise   124 ps  1.85   0.64   0.58   -0.18
ff_hot     fall   139 ps  1.59   0.44   -0.26  0.14
=========  =====  ======  =====  =====  =====  =====

Weights are ps of delay for one sigma of threshold. The device that
changes weight is the PMOS half of the pass gate on a rising input. At tt
it carries half the weight of the NMOS half, at ss_cold almost all of it
(0.93), and at ff_hot a third. At 1.08 V and -40 C the NMOS half has
little overdrive left when its output nears the inverter's threshold, so
the PMOS half passes the upper part of the edge. The race correlates with
tt by 0.975 at ss_cold, 0.995 at ss_hot and 0.993 at ff_hot. With a race
spread of 22.7 ps, a Gaussian estimate from these correlations gives
about 1.4 flips expected over the row's 48 bits (two seeds, eight
challenges, three corners) with the typical race above 1.2 ps, so the
row passes or fails by its two seeds.

Two changes of the stage were measured with the same script. A lower
switching point (inverter 12u/12u, then 12u/9u) makes it worse (0.972
and 0.967 at ss_cold), and a PMOS half of 1.35 um instead of 0.9 um
raises the ss_cold correlation only to about 0.98 while the rail sigma
falls by 17%, which costs the main figure as the wider gate did before.
A stage whose mismatch scales alike would need pass devices of one
polarity, which the crossed transmission gates of the specification do
not allow. The stage is therefore not changed for this finding, and the
hadamard row stands with whatever its two seeds give. The three attempts
on this row (a lower switching point, a wider PMOS half, and the split
select lines with a longer PMOS half) have their records in doc/attempts
(hadamard_bits_1.rst to hadamard_bits_3.rst), which the locked row names.

Split select lines
------------------

The first stage shared one c line (from the logic through 1 kOhm) and one
cb line (from a 0.3/0.6 um inverter) between both rails' gates. A passing
edge kicked them, so the race at the output of a stage depended on the
race at its input, and the model could not add stage differences. Each
rail's gates now take their select pair from a local two-inverter buffer
fed from c. The four gates that touch ia (rail A's straight gate and
rail B's crossed gate) use c_a and cb_a, the four that touch ib use c_b
and cb_b, and each buffer is drawn on its own rail's side of the axis.

The race-sweep bench (``signoff sim signoff/elkarb.toml sweep``) runs
four stages in series without mismatch, launches rail B up to 40 ps
before and after rail A at both levels of c and on both edges, and prints
the worst change g of the stage's output race against its input race
(a crossing stage turns the race). The first rows held that raw change at
0.2 ps (tt) and 0.3 ps (ss_cold). The table below gives the raw g of
those runs. The rows that replaced them are in The drawn stage.

==========================  ==========  ==========  ==========  ==========
Stage                       tt, sch.    ss_cold,    tt, extr.   ss_cold,
                                        sch.                    extr.
==========================  ==========  ==========  ==========  ==========
Shared lines (first cut)    3.5 (a)     5.7 (a)     3.12        not run
Split, buffers N1/P2        0.163       0.271       4.25        5.10
Split, buffers N1.5/P3      0.105       0.175       4.12        5.07
==========================  ==========  ==========  ==========  ==========

Figures are the worst g in ps. (a) from the sweep that found the fault,
outside the project's bench. The buffers are N1.5/P3, because N1/P2 left
only 0.03 ps of the budget at ss_cold on the schematic, and extraction
adds 0.3 to 0.7 fF from each select line to the other rail.

The split meets the budget on the schematic and misses it by about 20
times once extracted. The earlier version of these notes called the cause
a compression. It is a race gain above 1 that depends on c (design
review, R14). Each rail input couples to both y nodes, through its wiring
and through the off gate's own metal over source and drain (ia to ya
0.92 fF, ia to yb 0.72 fF, ib to ya 0.74 fF, ib to yb 0.92 fF). A rail's
fast input edge pushes the other rail's slow y node. When that other rail
leads, its y node is already moving and is pushed along. When it lags,
the kick arrives before its y node moves and decays through the on gate.
The leader gains, so the race grows, and because the couplings differ
between the c levels, so does the gain.

The review's sweep of the extracted stage at tt gave g from -2.13 to
+3.28 ps over input races of -44 to +44 ps with c low and a rising input,
and from +4.06 to -3.97 ps with c high. One line per edge direction over
both c levels has a gain of 1.081 on a rising input and 1.013 on a
falling one, with 0.95 ps left over. Sixteen extracted stages in series
without mismatch carry a 20 ps launch offset to 36.6 and 41.2 ps, where
sixteen schematic stages end at 19.3 ps. The review's netlist edits of
the extracted stage in the sweep deck gave:

==========================================  ========  ========  ==========
Couplings of ia and ib to ya and yb         gain,     gain,     residual
                                            rising    falling
==========================================  ========  ========  ==========
As drawn (0.92, 0.72, 0.74, 0.92 fF)        1.081     1.013     0.95 ps
All four at 0.92 fF                         1.088     1.014     0.56 ps
All four at 0.25 fF                         1.030     0.999     0.44 ps
All four removed                            1.008     0.993     0.40 ps
==========================================  ========  ========  ==========

A gain that is the same at both c levels is carried by the model, because
its least-squares fit folds each edge direction's gain into the stage
terms. The gates' own source-drain coupling (0.112 fF a gate, extracted
from the device cell alone) gives such a gain, 0.76 ps of raw g at tt
and 0.89 ps at ss_cold, so the earlier conclusion that no floorplan can
meet the rows with these gates was wrong: those rows measured a gain that
the model carries. A generator option with half the source and drain
contacts gave 0.33 and 0.36 ps of raw g in a netlist edit and was not
drawn. While the input couplings are as drawn they hide everything else.
Removing the select lines' couplings to the other rail then moves g by
less than 0.01 ps, yet those couplings set what is left once the input
couplings are gone (see The drawn stage).

A second floorplan of the stage was drawn on a branch and not merged. It
runs ya and yb on metal1 between the gate pads under vssa plates on
metal2 and metal3, takes the own input on metal4 and the other input and
the crossers on metal5, with a vssa wire between the crossers. It passed
DRC, LVS and the stage delay row (288.4 ps at ss_cold) and cut the
couplings to 0.24 fF (ia to ya), 0.25 fF (ib to ya) and 0.48 fF (ia to
ib), close to the gates' own 0.224 fF. The sweep gave 0.99 ps at tt and
1.17 ps at ss_cold, still over both rows, and the chain spread over 40
seeds fell to 14.7 ps (spread bench, that branch's extracted stage with
the half-size launch driver), so the main figure would have fallen further.

The gain also moves the spread. Over 40 seeds at tt the chain spread
is 20.4 ps on the schematic (``signoff sim signoff/elkarb.toml spread
--samples 40 --schematic``) and 17.8 ps with the extracted stage and core,
against 22.7 and 20.0 ps for the shared lines, whose kick had widened the
race on rising inputs. The noise at ss_hot is 1.93 ps (noise bench,
extracted), so the ratio of spread to noise falls to 9.3, below the
specification's 10. A floorplan that shields the y nodes from the rail
wires and a gate with a smaller source-drain coupling are the levers
left. Neither was drawn.

The drawn stage
---------------

The stage was redrawn so that what drawing adds to it is a race gain that
is the same at both c levels, which the model's fit carries. Each half now
holds the four gates that its own input feeds: rail A's straight gate
(ia to ya) and crossed gate (ia to yb), with rail A's select buffer beside
them. The select lines c_a and cb_a then never leave rail A's half, and
the y nodes cross the axis instead. ia enters from above on metal4 into
the middle of its gates, with the crossed gate on the left and the
straight gate on the right, and ya and yb leave at the two outer columns
through metal1 stubs and metal2 risers, so that ia sees its two y nodes
as mirror images. Grounded metal2 and metal3 lines shield the risers from
the input and from the select lines, and grounded metal3 lies under the
input's run.

The y nodes are twisted on the axis. Each rises on the right riser in its
own half and on the left riser in the other half, and both jog toward the
middle on metal3 and beyond it on metal4, ya above the axis and yb below
it. A twin crossing cannot be an exact mirror, because ya keeps metal2
down the left riser through the axis and yb passes over it on metal5, so
ya's turn carries a matching stack up to metal5. That stack brings the two
y nodes' ground capacitance within 0.001 fF of each other. The vdda strap
runs between the buffer and the inverter, where it also shields c_a from
oa. The inputs and outputs are on metal4, 10.5 um from the axis, and the
stage is 19.2 um wide.

Couplings
~~~~~~~~~

``make couplings`` prints the coupling table of the extracted stage from
the netlist that the stage's sign-off leaves (run ``signoff run
signoff/elkarb_stage.toml`` first). These are the signal pairs above
0.05 fF of the final drawing, each beside its twin:

==============  ========  ==============  ========
Pair            fF        Twin            fF
==============  ========  ==============  ========
ia, ya          0.247     ib, yb          0.247
ia, yb          0.247     ib, ya          0.247
cb_a, ia        0.244     cb_b, ib        0.244
c_a, ia         0.194     c_b, ib         0.194
c_a, ya         0.133     c_b, yb         0.132
cb_a, ya        0.103     cb_b, yb        0.103
oa, ya          0.866     ob, yb          0.866
c_a, cb_a       2.133     c_b, cb_b       2.133
c, cb_a         1.073     c, cb_b         1.073
c, ya           0.355     c, yb           0.346
c, c_a          0.093     c, c_b          0.093
ya, yb          0.594     (self)
==============  ========  ==============  ========

Every coupling of a select line to the other rail's moving nets is
0.027 fF or less (c_a to yb 0.027, cb_a to yb 0.024, to ib and ob 0.000).
Before the redraw the input couplings were 0.920 and 0.718 fF (ia to ya
and yb), 0.923 and 0.743 fF (ib), and c_a coupled to ib by 0.735 fF. The
gates' own metal over source and drain gives about 0.22 fF of each input
coupling, so the wiring adds about 0.03 fF. The only twin pair that
differs, c to ya and c to yb, couples a static line. The ya to yb coupling
rose from 0.009 to 0.594 fF, because the twisted y nodes run side by side
on the axis. Each y node carries 7.85 fF in all, against 5.39 fF before,
most of it from the shields.

Sweep rows
~~~~~~~~~~

The sweep bench launches rail B up to 2.5 times the corner's chain spread
before and after rail A (45 ps at tt, 85 ps at the slow corners, 30 ps at
ff_hot), at both c levels and on both edges, through four extracted stages
without mismatch. It reads each point as the output race against the
received race (turned where the stage crosses), fits one straight line per
edge direction over both c levels, and prints the gain at each c level,
their split, the worst residual from the common line and g(0) for each c
level and edge, with the raw g of every point. The rows are
stage_gain_split (0.005, every corner), stage_nonlinearity (0.2 ps at
tt), stage_nonlinearity_cold (0.3 ps at ss_cold) and stage_offset
(0.05 ps at tt).

The drawing went through these steps (``signoff sim
signoff/elkarb.toml sweep --corner X`` on each commit; split, residual in
ps, worst g(0) in ps):

====================================  ======================  ======================  ======================  ======================
Drawing                               tt                      ss_cold                 ss_hot                  ff_hot
====================================  ======================  ======================  ======================  ======================
Before the redraw                     0.0302, 1.235, 0.676    0.0286, 2.207, 0.966    0.0285, 2.170, 0.988    0.0273, 0.646, 0.395
Gates grouped by input, y twisted     0.0042, 0.137, 0.173    not run                 not run                 not run
Balance stack on ya's turn            0.0042, 0.136, 0.014    0.0059, 0.405, 0.028    0.0045, 0.326, 0.024    0.0027, 0.049, 0.009
Buffer beside the gates               0.0024, 0.069, 0.016    0.0030, 0.209, 0.032    0.0025, 0.167, 0.028    0.0019, 0.040, 0.010
vdda strap between c_a and oa         0.00042, 0.073, 0.0013  0.00078, 0.209, 0.0027  0.00051, 0.188, 0.0024  0.00034, 0.025, 0.0008
====================================  ======================  ======================  ======================  ======================

The final gains are 1.035 on a rising input and 0.997 on a falling one at
tt, and 1.036 and 0.999 at ss_cold. Netlist edits of the extracted stage
in the sweep deck at ss_cold (a scratch run of the sweep's Tcl on the
drawing before the strap moved, split and residual in ps) show what is
left:

==========================================  ========  ========
Couplings removed                           split     residual
==========================================  ========  ========
None                                        0.00302   0.214
ya to yb                                    0.00312   0.184
Select lines to every y and o node          0.00053   0.211
ia and ib to the y nodes                    0.00335   0.161
ya to yb and the select lines               0.00057   0.138
All three groups                            0.00007   0.024
==========================================  ========  ========

The residual comes from the gates' own input-to-y coupling and the ya to
yb coupling, which are equal for both c levels, and the split from the
select lines. With c high, ya and oa carry rail B's race, so a select
line's coupling to its own rail's y and o nodes also splits the gain: in
one intermediate drawing c_a to oa at 0.088 fF alone gave a split of 0.003
on a falling input at ss_cold, which is why the vdda strap now lies
between them. The budget of 0.05 fF on the other rail's nets does not
cover those couplings, and the twin equality of the table holds them
instead.

What the redraw costs
~~~~~~~~~~~~~~~~~~~~~

The larger y capacitance makes the stage slower: the rail delay of the
stage's sign-off is 160.2, 294.5 and 102.8 ps at tt, ss_cold and ff_hot,
against 139.4, 262.9 and 89.0 ps before, and the stage_delay row allows
300 ps. The first grouped drawing gave 304.6 ps at ss_cold before the
riser loop was widened. The power bench at tt gave 59.36 uW in a scratch
copy of the final drawing, against 57.81 uW before, so 0.64 uW of the
specification's 60 uW is left. The sign-off figures of the final tree are
in the README.

Power with a challenge stream
-----------------------------

Each changed challenge bit now charges the select buffers of its stage,
72.5 fC per c cycle (0, 1, 0) at N1.5/P3 and 60.0 fC at N1/P2 (extracted
stage, one stage on its own supply in a scratch run). The power bench
therefore runs a burst of seven queries on the controller's schedule:
each challenge is loaded on the edge that samples the query before it,
every word differs from the one before in exactly 8 bits, and c starts
and ends parked at 0x0000. It averages the supply over the five middle
evaluations and prints the changed bits beside p_uw. The controller
parks c only when no query is pending, so a burst toggles only the bits
that differ (testbench case query_burst_toggles).

Three changes pay for the buffers:

* The launch driver's calibration branch is a NAND with cal. In chain
  mode lc rests low, so neither the branch, the 30 fF lc wire nor the
  calmux's lc switches move at a query. With the shared-line stage this
  read 57.5 uW against 59.8 uW with c held still.
* The launch driver's rail branches are half the size of a chain stage
  (6u/3u output, 2u/1u first inverter, 4u/2u trunk). la and lb only drive
  the gates of stage 1. The calibration branch keeps the full size,
  because lc feeds both calmux rails over the length of the chain.
* The bench integrates at reltol 1e-4. At the macro benches' reltol of
  1e-3 the trapezoidal supply current read 61.2 uW where gear at 1e-4
  read 58.7 uW and trapezoidal at 1e-4 58.8 uW (scratch copies of the
  same deck, tt).

With the split stage the burst reads 57.8 uW at tt (``signoff sim
signoff/elkarb.toml power --corner tt``, extracted stage and core). A
scratch run with one supply per block gave, at the former launch sizes
and reltol 1e-3, 4.1 uW for the launch driver, 39.3 uW for stages 1 to 12
(3.3 uW a stage), 17.7 uW for the core and 0.1 uW for the output buffer.

First-cut figures of the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the whole macro on the schematic, the project's benches give (runs of
``signoff sim signoff/elkarb.toml BENCH --corner CORNER``):

==================================  =========  ================================
Figure                              Corner     Value
==================================  =========  ================================
Chain spread, 40 seeds              tt         16.4 ps (spread bench)
Chain delay, launch to xa           tt         1.96 ns (spread bench)
Timing noise, whole evaluation      tt         0.90 ps (noise bench)
Timing noise, whole evaluation      ss_hot     1.78 ps (noise bench)
Stage term, falling output          ss_hot     362 fs per rail (noise bench)
Stage term, rising output           ss_hot     246 fs per rail (noise bench)
Launch branch, two inverters        ss_hot     82 and 43 fs per rail
Calibration mux, two inverters      ss_hot     152 and 53 fs per rail
Arbiter, sensing half               ss_hot     3.9 fs
Supply power at 10 MHz              tt         38.5 uW (power bench)
==================================  =========  ================================

The ratio of the spread at tt to the noise at ss_hot is 9.2. The odd stages,
whose outputs fall in the race, carry the largest terms, because the output
falls through the NMOS of the inverter while its input rises through the
PMOS half of the transmission gate. A wider inverter NMOS is the next lever
for the ratio, and it has not been tried.

Calibration mux and trim
------------------------

Calibration sees the rails only through the calmux's calibration path, in
which both rails are driven from the launch's node lc. Any difference
between the rails that appears only in chain mode passes into the bit
untrimmed. The calmux bench measures it directly: one launch in chain mode
and one in calibration mode, both at trim code 0, and prints the chain-mode
difference gained between xa/xb and ra/rb minus the calibration-mode
difference at ra/rb. The project's row calmux_path in signoff/elkarb.toml
allows 1 ps in every one of 10 seeds at every corner.

Attempts
~~~~~~~~

Each line is a ``signoff sim signoff/elkarb.toml calmux`` run over 10 seeds
(worst sample, and the sigma of the signed figure where it was printed).
The extracted lines of try 2 come from the CI run of ``signoff run
signoff/elkarb.toml`` on the final layout.

=====  ==========================================  ==========  =========  =================================
Try    Calmux                                      Source      Corner     path (worst, signed sigma)
=====  ==========================================  ==========  =========  =================================
1      first cut: 2u gates, one select inverter    schematic   ss_cold    6.76 ps, 2.39 ps
       1u/0.5u, first inverter 1u P / 4u N
2      8u/8u gates, two select inverters 4u P /    schematic   ss_cold    3.47 ps, 1.58 ps
       2u N, first inverter 6u P / 4u N
2      same, with the resized trim                 extracted   tt         1.72 ps
2      same                                        extracted   ss_cold    5.14 ps
2      same                                        extracted   ss_hot     3.90 ps
2      same                                        extracted   ff_hot     0.52 ps
3      two tri-state inverters per rail, input     schematic   ss_cold    3.57 ps, 1.93 ps
       and enable NMOS 16u, PMOS 4u, then the
       rail driver
3      same                                        schematic   tt         2.08 ps, 1.14 ps
3      same                                        schematic   ss_hot     3.42 ps, 1.78 ps
3      same                                        schematic   ff_hot     1.27 ps, 0.91 ps
=====  ==========================================  ==========  =========  =================================

The first cut had two faults, both seen in transients at ss_cold. In
calibration mode the racing edge coupled into calb, which a 0.5 um NMOS
held, and slowed the top of the mux node against chain mode. Two equal
select inverters now hold the gates that are on in either mode, and the
mux node's 20 to 80 % times agree between the modes within a few percent.
The first inverter also switched well below vdda/2, so its delay followed
the input slope, which differs between stage 16 and lc. Try 2 centres it.

Try 2 halves the worst figure on the schematic but still misses, and the
extracted core does worse at the slow corners. Runs with mismatch on only
some devices name the two terms that remain. At 1.08 V and -40 C both
devices of a pass gate are near threshold while the edge crosses
mid-supply, so even an 8 um gate takes 25 to 30 ps and its mismatch, which
differs between the chain gate and the calibration gate of a rail, is the
largest term. The second term, up to 1.4 ps, follows the difference in slope
between xa and xb from stage 16, which no calibration path driven from lc
can show. Try 2 also spends the power row: 59.81 uW at tt on the
extracted core against the specification's 60 uW.

Try 3 keeps the edge off any channel at mid-supply. Each rail has two
tri-state inverters joined at the mux node, one fed by the chain output and
one by lc, with the enable devices at the supplies, and the rail driver
follows the mux node directly. It does no better. At ss_cold the chain
output rises in about 80 ps (20 to 80 %) and the input NMOS conducts well
only once the edge is far past mid-supply, so the mux delay follows the
input slope, and each mode now has its own input devices, whose mismatch
adds. Its figure correlates with the chain race (r about -0.68 at ss_cold
and tt), and about 1.4 ps of sigma remains at ss_cold without that part.
It draws 55.6 uW at tt on the schematic against 54.7 uW for try 2, so
drawn it would land near the power row. It was not drawn, and try 2 is
the calmux of the layout.

The row calmux_path stays open with try 2's figures. Within the power row,
the calibration path cannot copy the slope of stage 16's own output,
because lc comes from a separate driver. A fix would calibrate through the
chain itself, for example by launching both rails of stage 16 from one
node, which changes the plan's calibration scheme.

Trim step at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step was sized to at most 0.75 ps at ss_cold and ss_hot, half the
specification's 1.5 ps of residual, while the range (seven steps each way)
must still cover 1.3 times the offset before trim at ff_hot. These are
skews at the 50 % crossings of ra and rb. One step moves the arbiter's
decision further than its skew, so these figures do not bound the
residual. The unit cap is already at the kit's minimum, so the switches
set the step. Each unit now has its own switch finger, and the finger
narrows from bit 0 to bit 2 (0.55, 0.4 and 0.34 um).

On the schematic, narrow switches lowered the ratio of the step between
ss_hot and ff_hot from 2.5 to about 2.1, because a weak switch couples its
cap less at the slow corners. On the extracted core the ratio stayed at
2.8 for every width tried, the old design included. Each unit's switch-side
node there carries 1.4 to 2.2 fF of wiring, which likely swamps the
switch's effect. With equal fingers, bit 2 weighed 4.8 to 6 times bit 0 on
the layout, because a larger group's wiring loads each unit less. The
narrower fingers of bits 1 and 2 restore binary weights.

Trim bench, largest step and range of rail A (``signoff sim
signoff/elkarb.toml trim``), with the calmux of try 1:

==========================  ===========  ===========  ===========  ===========
Design                      ss_hot       ss_cold      tt           ff_hot
==========================  ===========  ===========  ===========  ===========
First cut, extracted        1.08 / 5.26  --           --           0.39 / 1.89
Final, schematic            1.06 / 6.49  0.99 / 5.93  0.62 / 4.06  0.41 / 2.74
Final, extracted            0.72 / 4.64  0.67 / 4.33  0.41 / 2.70  0.25 / 1.68
==========================  ===========  ===========  ===========  ===========

Figures are in ps. The schematic overstates the step by about 45%, because
it has none of the switch-side node capacitance, so the trim was sized on
the extracted core, which every macro bench simulates. Every run is
monotonic, and the 14 steps at ss_hot lie between 0.56 and 0.72 ps. At
1.68 ps the range at ff_hot covers offsets up to 1.29 ps with the 1.3
margin.

Macro at ss_cold over six seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the calmux of try 2 and the resized trim were drawn, the macro bench
ran once at ss_cold over six seeds, more than the two that the function
row takes there (``signoff sim signoff/elkarb.toml macro --corner ss_cold
--samples 6``, extracted stage and core). Every calibration finished in 27
clocks, no evaluation was undecided and no bit went against a chain race
wider than 3 ps. The residual on the calibration path was 0.48 to
0.66 ps and the offset before trim -0.93 to +2.70 ps. The two seeds that decided against races of 3.6
and 5.5 ps with the first cut now pass.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at four
crossings of the specification's ranges, on the extracted stage and core,
and writes build/crossings/results.rst. The chain and the calmux benches
take two mismatch seeds, the others none. The table below is from one run
of ``JOBS=3 make crossings`` on the final calmux (try 2) and trim.

=========================  ==========================  ==========================  ==========================  ==========================
Bench, figure              ss, 1.08 V, -40 C           ff, 1.08 V, 85 C            ss, -40 C, bcs passives     ff, 1.32 V, 85 C, wcs
                                                                                                               passives
=========================  ==========================  ==========================  ==========================  ==========================
stage, rail delay          262.5 ps                    135.3 ps                    262.1 ps                    89.2 ps
spread, race of seeds 1-2  -64.8, -61.1 ps             -48.5, -39.2 ps             -65.0, -61.1 ps             -31.8, -24.4 ps
calmux, path of seeds 1-2  0.12, 5.15 ps (missed)      0.68, 1.51 ps (missed)      0.11, 5.15 ps (missed)      0.43, 0.52 ps
trim, largest step, range  0.61 ps, 3.99 ps            0.38 ps, 2.51 ps            0.56 ps, 3.61 ps            0.32 ps, 2.05 ps
arbiter, wrong, settling   0, 0.59 ns                  0, 0.19 ns                  0, 0.59 ns                  0, 0.12 ns
=========================  ==========================  ==========================  ==========================  ==========================

Every block works at every crossing. The calmux misses its row at three
crossings, as it does at the corners of the specification (see
Calibration mux and trim), and stays on the pending list. The crossing
script also marks the spread bench failed at the two slow crossings,
because signoff judges the chain_spread row on the sigma of the two seeds
it was given (2.62 and 2.74 ps against 3 ps). Two seeds give no spread
figure, and the row is the specification's at tt over 40 seeds. Both seeds
happen to race in the same direction, as they do at tt, where
``signoff sim signoff/elkarb.toml macro --corner tt --samples 2`` gave
-35.0 and -24.2 ps for the same challenge (0xAAAA) before the calmux was
resized. The chain works at every crossing. The trim steps stay below 0.75 ps and the trim is
monotonic everywhere.

Real-number model
-----------------

model/elkarb_model.sv is the macro's real-number model. It gives the chain
race at xa and xb as

.. code-block:: text

   D = s_0 d0 + sum over k of s_k delta_k(c_k)

where delta_k(c) is stage k's difference for its challenge bit (stage 1
takes c0), d0 is the launch difference t(lb) - t(la), and s_k is -1 to the
power of the crossing stages after stage k. The same race follows from the
recursion D_k = (c_k ? -D_(k-1) : D_(k-1)) + delta_k(c_k) with D_0 = d0, so
delta_k(0) = D_k - D_(k-1) and delta_k(1) = D_k + D_(k-1), where D_k is
t_B - t_A at stage k's outputs. The bit is high when
D + d_cal + trim(t) exceeds the offset, in which d_cal is the calmux's
chain-mode minus calibration-mode difference at code 0.

The model bench (``signoff sim signoff/elkarb.toml model``) takes every
parameter from the extracted macro at the corner and sample that signoff
gives it. It parses the macro once for each sample and runs one short
transient for each case from that ngspice session, altering the sources
between them, so that all of them draw the same mismatch:

* ten training challenges, probing every stage's outputs and its gate
  outputs (ya, yb), the launch driver's rail inverter inputs and ra/rb:
  0x1111, 0xEEEE, 0x4444 and 0xBBBB, which put every adjacent pair of bits
  in all four states, and the pseudo-random words 0x6289, 0x0F66, 0xD43C,
  0xB9D3, 0x3B76 and 0x961B
* the 16 challenges of the macro bench, probing xa/xb, none of which is
  among the training challenges (the bench stops if one were)
* calibration mode at codes 0, +7 and -7, probing ra/rb (d_cal and the
  trim step of each rail as a seventh of its range)

Each stage term is fitted by least squares over the training runs on its
own bit, the next stage's bit (the load of its gates), and the previous
bit times its own (the slope that the previous gates give), together with
a gain on the race that the stage receives, shared by the odd stages, the
even stages and stage 16. The neighbour parts and the gains are folded
into the deltas, so the model keeps its form and gains one term, d_tail,
for stage 16's inverter when the inputs are the cut. The bench prints the
neighbour-bit error of every stage for both cuts, the largest change of
its term when a neighbour's bit flips, and takes the cut with the smaller
root sum of squares. On the schematic with the split stage that was the
stage outputs in every run, at 2.7 to 7.0 ps against 7.7 to 26 ps at the
gate outputs. d0 is read at the launch driver's rail inverter inputs,
where the first term starts, the race ends at xa and xb, and d_cal is the
training runs' mean of the race at ra/rb less the race at xa/xb, less the
calibration-mode skew at code 0, so it covers the calmux alone. A model
test loads xa alone and checks that every model race moves by exactly
that amount.

The bench then runs the model in Icarus. The agreement figure err_ratio
is the worst over the 16 challenges of the model's race against the
transistors', over the larger of 0.5 ps and 15% of the transistor race.
The other figures come from 1,000 generated instances over 1,000 random
challenges, with fixed seeds. Each instance draws every term (d0, each
delta_k(c), the last inverter's term and d_cal) from its own Gaussian. The
mean is the term of the netlist without mismatch, which the bench measures
in a short second ngspice session at its own corner (0x0000 and 0xFFFF
probing every stage, and calibration mode at code 0), scaled by the
sample's fitted gains. This is the offset that every chip shares. The
stage sigmas come from the sample's own stages with the nominal terms and
their group mean removed, per c level and input edge. A single sample
cannot give the sigma of d0, the last inverter's term or d_cal, so those
come from model/elkarb_model_sigmas.txt, a table over mismatch samples 1
to 6 at each corner that ``make model-sigmas SAMPLES=6`` writes from the
model bench (d0 before the gains, so that each run scales it by its own).
Before, each instance kept the sample's d0 and d_cal and drew its stage
terms around the sample's own mean, so the bit-aliasing showed that
sample's mismatch: the worst challenge was 7.9 to 29.2 points from 50 % in
the CI run of the split stage, where an unbiased macro gives about 5
points over 1,000 instances. The model test checks the generator with
zero means (worst aliasing within 7 points and mean within 1 point of
50 %) and with a known shared offset (the aliasing that the normal
distribution gives). Its arbiter is taken as
calibrated, with the offset left after trim drawn uniform within half a
measured trim step either side. The bit error rate adds Gaussian noise of
0.1 times the model's chain spread to every evaluation, and the drift
figure multiplies every delta_k by (1 + 0.05 g) with g standard normal.
``make model-records NOISE_PS=... SPREAD_PS=...`` runs the bench at every
corner and sweeps the noise on the model, and writes
doc/model_records.rst.

Three fits were tried on a scratch copy of the split stage (schematic,
buffers N1/P2, two samples at each corner):

==========================================  ==============================
Fit                                         err_ratio
==========================================  ==============================
Mean of each stage's pieces over training   2.16 and 6.46 (tt)
Neighbour bits, no race gain                1.08 to 1.30
Neighbour bits and race gains (kept)        0.12 to 0.50, every corner
==========================================  ==============================

The first bench, with every bit low and every bit high, gave 2.87 and 9.37
on the same stage at tt. On the extracted split-line stage as first drawn
the fit did less well, because that stage's race gain differed between the
c levels and bent with the race: the model bench at tt gave 0.62 and 3.15
(extracted split stage and core). On the redrawn stage (see The drawn
stage) the row is met at every corner. The model bench runs of ``make
model-sigmas SAMPLES=6`` on the redrawn stage gave, for samples 1 to 6:

=========  ==================================================
Corner     err_ratio, samples 1 to 6
=========  ==================================================
tt         0.31, 0.18, 0.35, 0.17, 0.22, 0.21
ss_cold    0.23, 0.87, 1.21, 0.35, 0.32, 0.48
ss_hot     0.41, 0.27, 0.75, 0.15, 0.19, 0.47
ff_hot     0.34, 0.24, 0.37, 0.20, 0.11, 0.15
=========  ==================================================

The row reads samples 1 and 2. Sample 3 at ss_cold misses it (1.21), so
the row's margin at the slow cold corner is thin. The worst aliasing of
those runs is 4.4 to 6.5 points from 50 %, and 4.4 to 5.2 points in the
model records of samples 1 and 2 (``make model-records NOISE_PS=1.96
SPREAD_PS=18.92`` on the CI tree), close to the 5 points that an unbiased
macro gives over 1,000 instances, so the redrawn stage's nominal offset
adds no visible aliasing. The figures of the sign-off run
are in the README. Each sample takes about 3.5 minutes of one core at tt
on the extracted macro (see Simulation time).

The planted fault tests/faults/stage_cross_gate_wide.patch draws rail A's
crossed gate 1.8 um wide instead of 0.9 um in the schematic and the layout
alike, so LVS matches. On the scratch schematic it gave err_ratio 1.14 and
2.21 at tt and 1.04 and 4.54 at ss_cold, and a uniformity of 66 %, so the
row catches it where the clean design meets the row. On the first drawn
split stage the clean design missed the row too, so the fault could not
be told apart. The fault was redrawn with the stage (rail A's crossed
gate now lies in rail B's half, the NMOS growing toward the axis). On the
redrawn stage it gives err_ratio 1.66 and 1.93 at tt on the extracted
macro, and 0.74 and 1.05 at tt and 1.29 and 1.96 at ss_cold on the
schematic (``signoff sim signoff/elkarb.toml model`` on a patched copy,
with ``--schematic`` for the latter), with a uniformity of 61 to 62 %.
The clean design meets the row at every corner, so the fault is caught
and has left the pending list.

Controller against the model
----------------------------

The controller is checked in Icarus against the real-number model by the
self-checking testbench (``make logic`` or the logic bench of
signoff/elkarb.toml). In the ``signoff sim`` run of the logic bench at tt, the
testbench ran 8003 checks over 24 cases without a failure, and the model
counted no protocol violation. Every calibration took 27 clocks from reset
release. The reset test found no unknown output on the RTL or on the netlist
that Yosys maps onto sg13g2_stdcell (2596 um2 of cells at the typical
Liberty). The same testbench also passes on that netlist with the kit's cell
models, in a run made by hand that no bench repeats.

Two behaviours of the model matter when you write a case:

- An offset exactly on a code leaves that evaluation undecided, and the
  search reads the low resp as a win for rail B. On the rail A side the
  search then stops one code short, with a residual of exactly one step,
  and cal_undecided is raised.
- An asynchronous reset asserted while a launch edge is still in the chain
  drops launch and moves cal, t and c in the same instant, which the model
  counts as a violation. The testbench asserts reset at least 10 ns after a
  falling clock edge, when no edge is racing. A reset during a race discards
  that evaluation, so this is not treated as a fault of the controller.

``make cal-records`` repeats the calibration over 1,000 offsets at each
corner's trim step and writes the calibration records (model, no timing
noise).

Simulation time
---------------

CI must finish within 35 minutes on 8 cores and 200 CPU minutes, because CI
has 120 minutes and a later machine may have 2 cores. Every run of a bench is
one ngspice thread, so its CPU time is the span of its run folder's file
times. ``make times`` prints that span for every bench and run of the last
sign-off, the planted faults and the other configurations included. On
the machine of the records below, eight copies of one short deck started
together on the eight cores took 12.6 to 13.8 s of CPU each, against
14.6 s for one alone. On the present machine sharing costs more (see Time
on the present machine).

Where a controller run spends its time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice spends about 90 % of a macro run evaluating the 854 PSP devices of
the macro, about 5 ms for each Newton iteration, at three iterations a time
point, so the time follows the number of time points. The table counts them
by phase in the macro deck of tt seed 2 before the cuts and of tt seed 1
after them (each deck run alone with ``.option acct`` and its time vector
written to a raw file).

==========================================  =============  =============
Phase (points a window)                     Before         After
==========================================  =============  =============
Chain races, 16 windows                     12,496 (781)   8,924 (558)
Calibration races, 12 windows               5,393 (449)    1,840 (153)
Trim walk races                             6,698 (15 x    458 (3 x 153)
                                            447)
Chain edge after a calibration-mode window  2,275          1,300
Launch falling                              5,201          3,648
en rising and falling                       2,899          1,999
Reset and rest                              1,341          1,007
Accepted time points                        36,303         19,176
Rejected time points                        3,542          2,701
Analysis time                               643 s          304 s
==========================================  =============  =============

A breakpoint grid is what makes a race window dear. After each breakpoint
ngspice takes a first-order step of a tenth of the grid and then doubles
its step, so a grid costs about four time points a step. The launch's
falling edge is integrated at its own step of 20 to 40 ps. With trtol 20 a
whole run took no less time, and with reltol 2e-3 it took 7 % less but
moved chain races by up to 0.32 ps, so neither was taken. A largest step
of 25 ns at rest, instead of 5 ns, makes the controller's Icarus image see
time run backwards and stop the run.

What was cut
~~~~~~~~~~~~

``macro``, ``hadamard``
   Calibration-mode races (calibration and walk) are integrated on a 20 ps
   grid from the launch until the arbiter has settled, 0.65 ns at tt and
   ff_hot and 1.15 ns at the slow corners, instead of a 10 ps grid from
   0.2 ns before the launch for 1 or 1.5 ns. Chain races are integrated on
   a 25 ps grid from the launch until the arbiter inputs have crossed,
   3.1 ns at tt, 2.2 ns at ff_hot and 4.8 ns at the slow corners, instead
   of a 20 ps grid from 0.2 ns before the launch for 3.5 or 5 ns. The
   walk takes three codes around the code that calibration chose, and
   code 0 where it fits, from a lookup table on the controller's own trim
   lines and the slot number, instead of all 15, and only the two seeds
   that the residual rows read walk. The controller's status outputs stay
   digital, and a run ends at its last sample. The chain outputs'
   crossings are checked to lie inside their window.
``model``
   The 29 cases of a sample run in one ngspice session, with the sources
   altered between transients, and each transient stops once the rails of
   its last probe have risen. One operating point, found by gmin stepping,
   gives the node voltages from which every case's operating point
   converges in four iterations instead of about 250. Chain-mode cases
   launch at 0.6 ns instead of 1 ns. The model report reads its partial
   sums in place, which gives the same report in two thirds of the time.
``calmux``, ``trim``, ``noise``, ``arbiter``, ``spread``, ``sweep``, ``power``
   Each transient stops after its last crossing. The trim codes run from
   one session. The calmux grid is 7.5 ps instead of 5 ps, trim takes a
   4 ps largest step, arbiter and sweep 3 ps instead of 2 ps, and power
   2 ns instead of 0.5 ns. An arbiter race first runs to a short stop, and
   only an undecided race is run again over the whole window. The noise
   bench's bias sweeps are narrower.

A planted fault reruns its row at every corner. The logic fault reruns
the logic bench, which takes about a second, and the core's two faults are
caught by LVS of the core. The wide crossed gate moves only the model's
figures, so it stays on the model bench, where the cuts above bring its
eight reruns from 55 to 19 CPU minutes. It is still not caught, because
model_agreement misses without it too.

Each step size was taken as the largest that leaves the bench's figures
within 1 % (0.05 ps for a time difference) of the figures before the cuts,
at tt and ss_cold, on seed 1 where the bench is sampled. Steps that broke
it were not taken: a 25 or 40 ps calibration grid (0.12 ps at tt, 0.10 ps
at ss_cold), a 12 ps largest step in the model bench (err_ratio 5 %, a
gate-output race 0.54 ps), a 10 ps calmux grid (0.051 ps), a 6 ps trim
step (0.057 ps), a 4 ps arbiter step (settling 0.95 %), a 12 ps spread
step (0.056 ps) and 6 ps in the noise slews (a slew 1.6 %).

Chain races of a controller run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A chain race of a controller run cannot be held within 0.05 ps of an
earlier run by any change to that run, because the chain carries the
integration of one evaluation into the next. Leaving the controller's
status outputs digital, which removes breakpoints but no grid point of any
race window, moved chain races at tt by up to 0.23 ps, and the first
queries after calibration move when only the calibration windows change.
The chain-race grid was therefore compared with a converged reference: one
chain race of the macro, launched alone, integrated with a 0.5 ps largest
step at reltol 1e-4 (short decks of the extracted macro, tt seed 2 and
ss_cold seed 1). The table gives each grid's error in ps.

=========  ==========  ==========  =====  =====  =====  =====  =====
Corner     Challenge   Reference   10 ps  20 ps  25 ps  30 ps  40 ps
=========  ==========  ==========  =====  =====  =====  =====  =====
tt         0xAAAA      3.888       +0.11  +0.08  -0.01  -0.18  +0.30
tt         0x1234      -30.839     -0.10  +0.08  -0.07  +0.34  -0.09
tt         0xF0F0      -29.788            +0.14  +0.08  -0.17  +0.77
tt         0x5555      -52.568            +0.18  +0.01         +0.57
ss_cold    0xAAAA      45.211             -0.10  -0.14  -0.07  +0.17
ss_cold    0x5555      90.052             -0.18  -0.25  -0.21  -0.04
ss_cold    0xF0F0      15.025             +0.01  -0.13  -0.41  +0.14
=========  ==========  ==========  =====  =====  =====  =====  =====

The error of a breakpoint grid does not fall steadily with the step, so
the 25 ps grid was taken because it stays as close to the reference as the
20 ps grid, within 0.25 ps, with a fifth fewer points. A transient with a
10 ps largest step and no grid, as the model bench takes, lands within
0.003 ps of the reference on 0xAAAA at tt with half the points of the
20 ps grid, but ngspice has no largest step that applies inside windows
alone. Every row figure of the macro and Hadamard benches kept its value
or stayed within tolerance, while the chain races that they print moved by
up to 0.51 ps (see Row figures before and after).

Time records
~~~~~~~~~~~~

Before the cuts, a whole ``make check`` of the tree as it landed, in a
clean clone on 5 of the 8 cores, took 97.3 minutes and 379.3 CPU minutes.
After them, the CI run of this tree (``bash .ci/run`` on a clean clone with
an empty HOME, on 8 cores) took 26.3 minutes and 173.6 CPU minutes. Both
records come from ``make times`` on those runs' build/signoff folders, in
CPU seconds summed over the runs, with the longest run in parentheses.

======================================  ===========  ===========
Bench                                   Before       After
======================================  ===========  ===========
macro, 12 runs                          8344 (841)   3574 (373)
hadamard, 8 runs                        4525 (691)   2642 (415)
model, 8 runs                           2990 (435)   1226 (189)
model under stage_cross_gate_wide, 8    3318 (578)   1132 (176)
calmux, 40 runs                         899 (31)     416 (13)
trim, 4 runs                            801 (206)    250 (68)
noise, 4 runs                           678 (179)    205 (55)
arbiter, 4 runs                         616 (166)    260 (80)
arbiter of elkarb_core, 3 runs          562 (198)    190 (84)
spread, 40 runs                         411 (12)     328 (9)
sweep, 2 runs                           114 (68)     71 (43)
power, flow, idle, logic, stage         154          127
All runs                                23,412       10,421
======================================  ===========  ===========

Each run in seconds, by corner and then by seed, before the cuts:

.. code-block:: text

   macro      ff_hot 561 573; ss_cold 838 841; ss_hot 794 771; tt 657 659 663 665 653 669
   hadamard   ff_hot 567 626; ss_cold 691 686; ss_hot 649 661; tt 339 306
   model      ff_hot 332 310; ss_cold 435 420; ss_hot 408 408; tt 348 329
   model, fault stage_cross_gate_wide
              ff_hot 578 562; ss_cold 384 386; ss_hot 415 396; tt 282 315
   calmux     ff_hot 18 16 17 18 19 17 17 17 16 18; ss_cold 29 31 29 27 29 26 25 27 26 31;
              ss_hot 24 26 26 28 26 26 24 24 24 23; tt 18 18 16 21 21 18 21 21 22 19
   trim       ff_hot 206; ss_cold 200; ss_hot 202; tt 193
   noise      ff_hot 166; ss_cold 169; ss_hot 179; tt 164
   arbiter    ff_hot 140; ss_cold 157; ss_hot 153; tt 166
   arbiter, elkarb_core
              ff_hot 180; ss_cold 198; tt 184
   spread     tt 10 10 9 10 12 9 10 10 11 9 10 11 11 10 11 11 11 11 9 11
                 9 10 9 10 10 10 9 11 10 10 9 12 11 9 11 10 12 11 11 11
   sweep      ss_cold 68; tt 46
   power 68, flow 66, idle 10, logic 0, logic_reset 1, stage 5 2 2

and after them:

.. code-block:: text

   macro      ff_hot 240 241; ss_cold 369 373; ss_hot 360 355; tt 288 285 266 270 262 265
   hadamard   ff_hot 330 331; ss_cold 415 415; ss_hot 395 402; tt 177 177
   model      ff_hot 106 107; ss_cold 189 189; ss_hot 176 179; tt 140 140
   model, fault stage_cross_gate_wide
              ff_hot 99 103; ss_cold 176 173; ss_hot 166 164; tt 126 125
   calmux     ff_hot 9 9 9 8 8 8 8 8 8 8; ss_cold 13 12 12 12 12 12 12 12 12 12;
              ss_hot 12 11 12 12 11 12 12 13 13 13; tt 9 9 9 9 9 9 9 10 9 9
   trim       ff_hot 63; ss_cold 68; ss_hot 67; tt 52
   noise      ff_hot 47; ss_cold 55; ss_hot 55; tt 48
   arbiter    ff_hot 50; ss_cold 80; ss_hot 78; tt 52
   arbiter, elkarb_core
              ff_hot 52; ss_cold 84; tt 54
   spread     tt 8 8 8 8 9 8 7 8 9 7 8 9 8 9 8 8 9 8 8 8
                 9 8 8 9 8 8 8 8 8 8 8 7 9 9 8 9 9 8 8 8
   sweep      ss_cold 43; tt 28
   power 51, flow 57, idle 8, logic 1, logic_reset 0, stage 3 3 4

The macro runs at tt seeds 3 to 6 walk no trim code, which is why they are
shorter than seeds 1 and 2.

Time on the present machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The machine that CI now runs on is slower than the one on which the
records above were made. The same macro deck (tt seed 1, extracted stage
and core) took 304 s of analysis alone on the earlier machine, and 538 s
here with four runs sharing the eight cores, for the tree before the
stage's redraw and for the redrawn one alike (538 and 540 s), so the
redraw did not slow the benches. Sharing costs more here: in the first CI
run of the redrawn stage, with eight runs at once, the same deck took
769 s. That run, with the race-window fault of Design failures, took
71.8 minutes and 419 CPU minutes, partly beside other simulations.

Two changes followed, and neither moves a figure:

* The drawn dummies are replaced by stand-ins in every bench that takes
  the macro's netlist through its corner procedure. A dummy has its drain,
  gate, source and bulk on one net, so it carries no current and couples
  nothing, yet the extracted macro holds 152 of them among 854 MOS
  instances (8 of 42 in each stage, 56 of 328 in the core). The stand-in
  is a resistor from the net to itself that draws 24 random numbers, as
  the kit's device does under its mismatch libraries (four for each of
  the six device lines of its subcircuit, inactive .if branches included),
  so every other device keeps its mismatch draw. The spread bench at tt
  seed 1 gives 23.7567 ps with the stand-ins and with the dummies, and
  the macro deck at tt took 452 and 485 s against 548 and 550 s (seeds 1
  and 2, four runs sharing the machine). tests/active.test.tcl checks the
  replacement and the draw that follows it.
* The macro benches' race window at the slow corners grew from 5 to
  5.5 ns (Design failures, Chain race outside the window at ss_cold).

Two further changes were tried and not kept. KLU gave the same races as
the default solver in about 7 % less time, but stopped one calmux run on a
singular matrix (Design failures). A sine on a spare capacitor, started
with the window and cancelled by a second sine a whole number of periods
later, bounds the step without a breakpoint at every grid point. Against a
0.5 ps reference, a lone chain race at 14 GHz took 316 points for the
whole 4.3 ns deck at tt, against 525 on the 25 ps grid, within 0.15 ps at
tt and ss_cold (four seeds each, where the grid came within 0.13 ps). In a
whole controller run it took more time instead: 20,360 accepted and 8,711
rejected points against 19,297 and 2,794 on the grid, because every
breakpoint of the controller's edges restarts the integration at first
order under a fast sine, which truncation control then rejects.

The first CI run after these changes (``bash .ci/run`` on a clean clone
with an empty HOME, 8 cores, nothing else running) took 49.1 minutes and
325.0 CPU minutes, against the 35 minutes and 200 CPU minutes that CI must
keep. The cuts of this section are therefore not finished on this
machine. In CPU seconds summed over the runs, with the longest run in
parentheses:

======================================  ===========
Bench                                   This run
======================================  ===========
macro, 12 runs                          6629 (730)
hadamard, 8 runs                        4627 (727)
model, 8 runs                           2513 (402)
model under stage_cross_gate_wide, 8    2115 (336)
calmux, 40 runs                         762 (30)
arbiter, 4 runs                         584 (214)
trim, 4 runs                            568 (154)
spread, 40 runs                         519 (17)
noise, 4 runs                           382 (116)
arbiter of elkarb_core, 3 runs          357 (158)
sweep, 4 runs                           183 (54)
power, flow, idle, logic, stage         226
All runs                                19,466
======================================  ===========

The macro's sign-off spent 2150 s on its rows and 543 s on its planted
faults, most of them the model bench's eight reruns under the wide
crossed gate, which is caught now that the clean design meets
model_agreement.

Two later CI runs of the same circuits and benches, on trees that changed
only documents, took 35.8 and 38.0 minutes and 230.2 and 248.2 CPU minutes
under the same conditions: 4586 s (497) and 5502 s (595) for the macro
bench, 3290 s (518) and 3391 s (562) for the Hadamard bench, and 13,788 s
and 14,879 s for all runs. Every row figure and plot of the datasheet came
out the same, so the difference is the machine's, and every run misses
CI's budget.

Row figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make values BEFORE=...`` sets the row figures of the sign-off before the
cuts beside those of the CI run above, one line for every row, corner and
seed. Of its 128 lines, 51 are unchanged and 77 moved within 1 % or
0.05 ps, and none moved further. The table gives the largest move of each
row that moved.

======================  =======  ==============  ===================
Row                     Values   Largest move    From, to
======================  =======  ==============  ===================
calmux_path             40       0.037 ps        0.195, 0.231 ps
power                   1        0.039 uW        57.848, 57.809 uW
cal_residual            8        0.020 ps        0.613, 0.633 ps
cal_offset_before       8        0.010 ps        -0.307, -0.317 ps
trim_lsb                4        0.009 ps        0.678, 0.687 ps
stage_additivity_cold   1        0.004 ps        5.070, 5.075 ps
arbiter_settle          4        0.002 ns        0.539, 0.537 ns
stage_additivity        1        0.002 ps        4.125, 4.123 ps
model_agreement         8        0.0003          2.0683, 2.0680
model_uniformity        8        0.0001 %        50.0095, 50.0094 %
======================  =======  ==============  ===================

chain_spread, timing_noise, arbiter_decides, cal_clocks, function,
function_typical, hadamard_bits, idle_current and the logic and flow rows
print the same figures. Beside the rows, the chain races that the macro
and Hadamard benches print moved by up to 0.51 ps (macro, tt seed 5) for
the reason given above, and the Hadamard bits and the codes that
calibration chose did not change.

Design failures
---------------

Noise of a multi-inverter block summed at its output
   The first noise bench summed the launch branch's and the calibration
   mux's devices at the block output, which gave 407 and 579 fs per rail at
   tt. The first inverter's noise was then amplified by the full gain of the
   second at the bias point, which the real edge never sees. Each inverter
   outside the chain is now its own term at its own output and slew, as the
   stages are: 50 and 23 fs (launch) and 88 and 32 fs (calmux) at tt.

Bias point of four inverters in series
   The switching point of the launch driver needs the input level to about
   1e-10 V, and ngspice hands a measured value on with six digits only, so
   a single source left la at 0.5 mV. Three sources in series now hold the
   coarse, fine and finest parts of the level.

Race times printed with six digits
   Late in a 3 us controller run, absolute crossing times printed as
   1.67715e-06 resolve only 10 ps, and every race read zero. The race is now
   one trig/targ measure of t_B - t_A, which keeps its precision.

Timestep error in the race
   With gear integration and a 20 ps maximum step, the race of one sample
   came out 16.85 ps against 19.35 ps with a 2 ps step. Trapezoidal
   integration with breakpoints every 10 ps inside each race window gives
   19.22 ps, and the quiet parts of a long run take large steps. A whole
   controller run at tt fell from about 12 to about 5 minutes.

Trim range at ff_hot
   The first trim's range at ff_hot was 2.80 ps against the plan's 3.5 ps,
   because the ratio of the step between ss_hot and ff_hot is set by the
   driver and the cap corners. The resized trim gives 1.68 ps there, which
   still covers the offsets before trim seen at ff_hot (up to 1.04 ps, two
   seeds). See Trim step at the slow corners.

Residual of two steps at ss_cold
   In ss_cold seed 2 the controller kept code -1, while the trim walk of the
   same sample put the flip between codes -2 and -3. The probed skew at code
   -2 was -0.24 ps, within about 0.2 ps of the arbiter's switching point, so
   the controller run and the walk, which then ran in different decks on
   different time grids, decided it differently. The residual spanned two
   steps of 0.95 ps, 1.88 ps against 1.5 ps. The walk now runs in the
   controller's own deck after the queries, on the same grid, and the step
   is at most 0.72 ps at the slow corners, so two steps of skew at ra and rb
   stay under 1.5 ps.
   Seed 2 at ss_cold now gives 0.66 ps.

Chain race changing sign across corners
   In ff_hot seed 1 challenge 0x0F0F races +3.0 ps at tt and -0.3 ps at
   ff_hot, both at the chain outputs, so its bit flips although the typical
   race is wider than 1.2 ps. The stage mismatch does not scale alike at the
   two corners, because the PMOS half of each pass gate changes weight (see
   Chain race across corners). Not fixed.

Chain slower and spread lower once extracted
   With the extracted stage and core the chain takes 2.39 ns at tt instead
   of 1.98 ns, the spread over 40 seeds falls from 22.7 to 20.4 ps and the
   noise at ss_hot rises from 1.89 to 1.95 ps, so the ratio falls from 12.0
   to 10.5 (spread, noise and power benches, extracted core, before the
   calmux and trim were resized). About half of the delay comes from
   Magic's extraction of each finger as its own device. In the kit's model
   four 3 um devices carry about a third more gate capacitance than one
   12 um device of four fingers, which the schematic uses (an RC test of
   both at tt). The rest is wiring, about 6 fF on each stage output.
   Coupling between the rails is not the cause: removing it from the
   extracted stage lowers the spread further, to 17.6 ps. The extracted
   figures stand, and the ratio still meets the specification's 10. The
   extracted devices also make a controller run about 2.5 times longer,
   which is why chain races are integrated on a coarser grid than
   calibration races (see Simulation time).

Calibration mux chain path at ss_cold
   A run of the macro bench at ss_cold over six seeds (more than the two
   that the function row takes there) gave two seeds with bits against
   chain races of 3.6 and 5.5 ps. In seed 6 the calmux carries the rising
   edge from xa to ra in 123 ps and from xb to rb in 132 ps, so rail A gains
   about 9 ps that calibration does not see, because calibration drives both
   rails from lc through the other pair of gates. The skewed first inverter
   of the calmux, whose threshold sits well below vdda/2, makes its delay
   depend on the slope of its input, which differs between stage 16 and the
   launch branch. The two seeds that the specification names at ss_cold
   passed. The calmux of try 2 (see Calibration mux and trim) passes all
   six seeds, although its own row, calmux_path, stays open.

Cap units of the trim without a Vmim
   The first core layout failed MIM.h (TopVia1 must be over MIM) on all 14
   trim units of 1.15 um. The kit's generator insets the MIM contact by
   0.2 um, and Magic places a Vmim cut only where the contact leaves 0.36 um
   on every side, so a unit under about 1.55 um got no cut. The trim units
   are now generated with ``cap_surround 0``, which gives one cut 0.365 um
   inside the MIM edge. The kit's generator also raises every cap_cmim to its
   own minimum of 2 um unless ``wmin`` and ``lmin`` are given, so the script
   gives it a minimum of 1.15 um, against 1.14 um in MIM.a.

Gate contacts of narrow devices
   KLayout's M1.b flagged the challenge inverter halves (0.15 and 0.3 um)
   and the first rows of the other blocks. On a device this narrow the
   generator's source and drain metal1 ends 0.16 um from the gate contact,
   and a gate pad or a via pad made taller than the contact's own metal1
   closed that gap. Gate pads now keep the contact's 0.16 um height, and the
   via of a source or drain sits on the end of its column away from the gate.

Notches beside via pads
   A via pad wider than the wire it sat on left a notch that M1.b and M3.b
   count as spacing. Wires that carry vias are now as wide as the pads
   (0.3 um), and the stacked vias of the core use pads of 0.3 by 0.5 um,
   which also meet the minimum metal area.

Risers of the two rows on one layer
   In the first calmux the gate risers of an NMOS and a PMOS at the same x
   met on metal2 whatever order their tracks took. The layout script stops
   on such a meeting. NMOS terminals now rise on metal2 and PMOS terminals
   come down on metal4, and every track lies below the PMOS gate contacts.

Labels on subcell shapes
   ``signoff extract`` refused the first core: "the port xa13 has no label
   on a drawn shape of the top cell", and the same for c12 to c15, whose
   metal lies in the stage instances. A small piece of the label's metal is
   now drawn in the top cell under every port and probe label. The first
   calmux probe labels also sat off their tracks and left floating metal,
   so they are now placed on a riser of their net.

Arbiter bench judged on the schematic
   The first run of signoff/elkarb_core.toml failed core_decides with
   "elkarb_outbuf has no layout yet; met on the schematic", because the
   bench listed the output buffer among its cells. The buffer only loads
   the latch, so the configuration now includes its netlist as a plain
   subcircuit and the bench holds the core alone.

Rail nodes loaded unequally by the trim
   On the first extracted core, ra carried 25.18 fF of wiring and rb
   22.81 fF, and the arbiter switched at +1.26 ps (tt), +3.19 ps (ss_cold)
   and +0.58 ps (ff_hot) of input skew, against -0.005 ps for the schematic
   core at tt (``signoff sim signoff/elkarb_core.toml arbiter --schematic``).
   The track next to the rail node carried t3 on both halves, and t3 runs
   the whole length of the trim under rail A but only reaches the select
   inverter under rail B. Each rail's own select line now takes that track,
   which gives 25.18 and 25.13 fF and a switching point of +0.26 ps at tt,
   +0.66 ps at ss_cold and +0.07 ps at ff_hot.

Stage differences that depend on the race
   The model bench gave err_ratio 6.89 at tt sample 1 (extracted): 0xAAAA
   races -38.2 ps on the transistors and -29.2 ps in the model. Taking
   each stage's difference from runs with mixed challenges shows the
   cause. Where the race that a stage receives is within a few ps, its
   difference matches the runs with every bit low or high to about 0.7 ps.
   Where it receives 13 to 40 ps, its difference moves by 2 to 4 ps, with
   odd stages (rising input) widening the race and even stages narrowing
   it, and the runs with every bit low or high never reach such races. The
   likely path is the stage's own c and cb lines, which both rails' gates
   share: a racing edge kicks them, and the other rail's gate sees the kick
   only when the two edges pass close together. Variants of the same
   extracted netlist, edited in a scratch copy and not committed, at tt
   sample 1 (errors of 0x8421 and 0xAAAA, model minus transistors):
   unchanged +4.96 and +9.04 ps, with 2 ps integration steps +4.58 ps for
   0x8421, without the 1.3 fF between the input rails +5.66 and +7.89 ps,
   c driven without the 1 kOhm source resistance +0.91 and +28.33 ps, a
   challenge inverter ten times wider -0.42 and +0.12 ps, the same with
   ideal c -9.42 and +19.50 ps, and with 30 fF on every c line -2.50 and
   +7.36 ps. The wide challenge inverter agrees only with the bench's
   1 kOhm drive, and the variants with stiffer c lines do worse, so the
   path is not settled and no variant was taken as a fix. Not fixed. A
   stage whose
   gate lines are held stiffly enough that neither rail's edge moves them,
   for example by a local driver and a cap on c and cb, is the lever, and
   it changes the drawn stage. Reading stages 1 to 15 at their inverter
   inputs (ya, yb) rather than at their outputs, so that the next stage's
   gate choice stays out of each difference, did worse: err_ratio 8.81 and
   16.09 at tt over samples 1 and 2 (``signoff sim signoff/elkarb.toml
   model --corner tt``, extracted), so the bench reads the outputs.
   The cause is now known and mended in part: a race sweep on the
   schematic put it on the shared c and cb lines, which are split per rail
   (see Split select lines). The drawn stage then had a race gain that
   depends on c, from the wiring between rail inputs and gate outputs
   and between each rail's select lines and the other rail (see The drawn
   stage).

Power read high with trapezoidal integration
   The power bench with the challenge stream read 61.2 uW at tt on the
   split stage at the macro benches' reltol of 1e-3. Gear at 1e-4 read
   58.7 uW and trapezoidal at 1e-4 58.8 uW on the same deck. The power
   bench now sets reltol 1e-4 for its own deck, which costs about 25 s.

Chain race outside the window at ss_cold
   The first CI run of the redrawn stage stopped the macro and Hadamard
   benches at ss_cold seed 1 with the chain outputs crossing 4.71 and
   4.72 ns after the launch, where the race window allowed 4.7 ns. The
   larger y-node capacitance of the redrawn stage slows the chain by about
   12 %. The latest crossings of that run were 4.76 ns at ss_cold, 4.46 ns
   at ss_hot, 2.79 ns at tt and 1.91 ns at ff_hot, so the window at the
   slow corners grew from 5 to 5.5 ns, and the test of the window now
   holds these crossings.

Singular matrix with the KLU solver
   The macro decks were first solved with KLU, which gave the same races
   as the default sparse solver in about 7 % less time (spread deck, tt
   seed 1, three runs each). In the CI run, the calmux bench at ff_hot
   seed 2 then stopped on a singular-matrix warning at xcore.xs15_ya in
   the first operating-point iteration, before gmin stepping found the
   point. The same deck with the default solver gives no warning. The
   decks went back to the default solver rather than let a bench pass
   such a warning.

Bit count of an expression in Icarus
   The testbench case that counts the challenge bits a burst toggles first
   failed with too few toggles. Icarus 13 returns 17 for $countones of the
   expression 16'hCF0C ^ 16'h0000, while $countones of the word itself
   gives 8. The testbench now counts differing bits in a loop.

Calibration mux bench on the whole macro
   The calmux bench ran 40 transients of the whole macro (10 seeds at four
   corners), about 110 minutes of one core. It now runs the extracted core
   alone, fed at xa13 and xb13 by the launch driver and stages 11 and 12,
   with lc from the launch driver, and integrated its races on a 5 ps
   grid, about 17 minutes in all. The grid is now 7.5 ps (see Simulation
   time). With no mismatch at tt it agrees with
   the whole-macro bench within 0.005 ps (-0.0020 against -0.0062 ps). Its
   mismatch draws differ from the macro's, so the per-seed figures differ
   from earlier runs.

Operating point with every challenge bit high at ss_cold
   The first model bench stopped at ss_cold with "Transient op failed,
   timestep too small" in the run with every bit high, although the same
   deck with every bit low solved. Every model deck now finds its
   operating point with all lines low and sets c, cal and t 0.2 ns in.

One transient for every launch of the model bench
   The first model bench ran its 19 launches in one transient, changing c
   while the rails rested and integrating each race on a 5 ps grid. It had
   not ended after more than 9 minutes at tt and was stopped. One short
   transient per launch, with a 10 ps largest step, takes about 2.3
   minutes at tt and 3 minutes at ss_cold, and the 0xAAAA race of seed 1 at tt
   (-38.218 ps) equals the spread bench's, so the decks share the
   mismatch draw. Those transients now run from one ngspice session for
   each sample, which gives the same figures (see Simulation time).

Model parameters left unset in Icarus
   The model's parameter loader matched names with a case statement on a
   string. Icarus 13 reports an operand width error there and sets none of
   the scalar parameters (d0, d_cal, lsb_a and the others), while the
   delta arrays load. The loader now compares names with ==.

Layout
------

One Magic script, layout/elkarb.tcl, draws elkarb_stage and then
elkarb_core from the kit's device generators. You build both with
``make layout``, which writes build/gds/elkarb_stage.gds and
build/gds/elkarb_core.gds, and ``make layout-plot`` draws
doc/core_layout.png from the core's GDS. The script places and wires by
coordinates and has no router. It stops on two wires of different nets that
would come too close on a riser layer or a track.

Floorplan
~~~~~~~~~

Every cell is 25.4 um tall with vssa on the racing axis and vdda on both
outer edges. Rail A lies above the axis and rail B below it. Each half holds
an NMOS row next to the axis and a PMOS row in the well under vdda, and the
tracks between the rows carry the signals along the axis.

The stage is 19.2 um wide. From the left it holds each rail's four
transmission gates with its select buffer beside them, the restoring
inverter and the load capacitor (see The drawn stage). The inputs enter
and the outputs leave on metal4, 10.5 um from the axis, so stages abut.
The core places stages 13 to 16 from the left, then the calmux, the trim
and the arbiter, with a metal4 drop from stage 16's outputs to the calmux
inputs 3 um from the axis.

.. image:: core_layout.png
   :alt: elkarb_core, stages 13 to 16 on the left, then calmux, trim and arbiter

========================  ==============================================
Cell                      Contents along the axis
========================  ==============================================
elkarb_stage (x4)         challenge inverter, gates, inverter, load
elkarb_calmux             two select inverters, gates from xa or lc,
                          first and second inverter
elkarb_trim               t3 inverter, three groups of NAND, inverter and
                          one switch finger for each of the 1, 2 and 4
                          cap units over them
elkarb_arbiter            gate, hold NMOS, latch, en inverter
========================  ==============================================

In the calmux, trim and arbiter every NMOS terminal rises on metal2 to a
metal3 track of its net, and every PMOS terminal comes down on metal4. The
procedures ``calmux``, ``trim`` and ``arbiter`` keep their device sizes in
variables at their top, so that you can redraw a resized block by changing
them.

Symmetry
~~~~~~~~

Each half is drawn by the same code with y mirrored, and each device of
rail B is the generator's cell of rail A placed flipped, so the two rails
hold the same devices and wires. The challenge, cal, lc, en and trim lines
are vertical and cross the axis at right angles. A net shared by the two
halves, such as cal or t3b, joins its two tracks with one metal4 line.
Shared inverters (the stage's challenge inverter, the cal, en and t3
inverters) are split into two equal halves, one under each rail, which the
extraction merges back into the schematic's device.

Two pairs of wires cannot be mirror images, because each wire of the pair
goes to the other half: the stage's y nodes (ya to rail B's crossed gate,
yb to rail A's) and the arbiter's q and qb crossers. The stage's pair is
twisted on the axis, with its jogs on metal3 and metal4 and a balancing
metal5 stack on ya's turn, so every coupling of ya equals that of yb
(see The drawn stage). The arbiter's wires have the same length and layer
and lie 0.8 um apart along the axis.

Ties and dummies
~~~~~~~~~~~~~~~~

A ptap strip runs under vssa on the axis and an ntap strip 1 um wide under
each vdda rail, the whole length of every cell. ``layout/rules.py`` gives
3.9 um or less from any NMOS diffusion to a substrate tie in both cells
(LU.b allows 20 um) and no wide-line spacing violation. The stage inverter
has a 3 um dummy at each end of both rows, and every row of the calmux,
trim and arbiter starts and ends with a dummy. Dummies have gate, source and
drain on their rail, so LVS drops them.

Results
~~~~~~~

These figures come from the extracted layouts, in the runs
``signoff run signoff/elkarb_stage.toml`` and
``signoff run signoff/elkarb_core.toml`` of the last CI run, with the
redrawn stage (see The drawn stage), the calmux of try 2 and the resized
trim. Wiring is the total coupling and ground capacitance that Magic
extracts (parasitics = "c").

==============================  =============  ==============
Figure                          elkarb_stage   elkarb_core
==============================  =============  ==============
DRC (kit's KLayout deck)        0 errors       0 errors
LVS                             matched        matched
Area                            501.2 um2      4242.3 um2
Wiring capacitance              57.0 fF        552.5 fF
==============================  =============  ==============

==================================  =======  =======  =======  ========
Figure                              tt       ss_cold  ff_hot   Limit
==================================  =======  =======  =======  ========
stage_delay, rail delay (ps)        160.2    294.5    102.8    300
Rail B minus rail A, stage (ps)     -0.001   -0.002   -0.000
core_decides, wrong decisions       0        0        0        0
Arbiter switching point (ps)        +0.41    +0.72    +0.21
Arbiter settling (ns)               0.19     0.55     0.12
==================================  =======  =======  =======  ========

The stage row allows 300 ps because sixteen stages must fit the 5 ns race
window that the macro benches give the slow corners. The arbiter figures
are printed by the arbiter bench of the core's run. Its switching point is
the skew at the core inputs at which the decision flips, and the schematic
core switches at -0.005 ps at tt.

The layout fault tests/faults/crosser_via_sign.patch puts the stack that
joins ya's jog to rail B's riser on the wrong side of the axis. LVS of the
stage and of the core catches it.

The circuit fault tests/faults/arbiter_gate_swapped.patch swaps en and enb
on rail A's gate in the arbiter schematic. It used to be caught by the
arbiter_decides row of the macro's configuration, but the macro now
simulates the arbiter from the drawn core, where the schematic slip does
not reach, so the row stayed met under the patch (a run of ``signoff run
signoff/elkarb.toml --only faults``). The fault now belongs to the core's
configuration, whose LVS catches it.
