Design review
=============

The plan was reviewed once before any circuit was drawn, by hand
calculation from the kit's files and with no circuit simulation. Every
finding below was shown with a failing case. The table keeps the case, its
severity, what was changed in the plan and the bench or run that now
covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Noise budgeted at tt grows by 1.7 to 1.9 times at ss_hot (lower slew,
       higher kT, cap_cmim at wcs), so 36 rails and the arbiter total 0.38
       to 0.43 ps against 0.3 ps.
     - serious
     - Every noise budget is set at ss_hot. The first cut measured far more
       noise than either budget (see the design notes), so the timing noise
       row is open on signoff/pending with its best figure.
     - noise bench at every corner, printing every contribution
   * - 2
     - Holding a 4 ps spread while cutting noise by 1.7 times with node
       capacitance and drive alone costs about three times the chain power,
       76 to 88 uW against 60 uW.
     - serious
     - The operating point was measured first (stage noise at ss_hot,
       mismatch at tt, chain power at tt) and the levers were tried in the
       plan's order, each attempt recorded. The best point meets spread and
       power and misses noise.
     - design notes, chain operating point; spread, noise and power benches
   * - 3
     - The trim LSB grows past 1.5 ps at the slow corners, so the residual
       of one step fails there.
     - serious
     - LSB sized from the driver's measured delay per fF at ss_cold and
       ss_hot, range checked at ff_hot.
     - trim bench at every corner (LSB, range, monotonicity)
   * - 4
     - A residual taken as the trim step passes a wrong calibration (an
       inverted sign bit or a saturated search prints one LSB).
     - serious
     - A second run of the same sample walks the trim codes and prints the
       skew from the chosen code to the far side of its nearest decision
       flip. No flip in range prints no value.
     - macro bench (cal_residual); residual procedure tests
   * - 5
     - Bits judged against the race after the trim follow a controller that
       loads the wrong rail.
     - serious
     - Bits are judged against the chain race at xa and xb, with a 3 ps
       threshold.
     - macro bench (function, function_typical); count procedure tests
   * - 6
     - Opposite sign conventions in two benches give a 6 ps disagreement
       for a 3 ps race.
     - moderate
     - One convention, D = t_B - t_A, positive when rail A is first and resp
       is high, in one probe procedure used by every bench.
     - race probe test with a known race in both orders
   * - 7
     - 0.7 ps per stage difference over 16 stages gives 2.97 ps, below 3 ps.
     - moderate
     - 0.7 ps per rail, so 1.0 ps per stage difference.
     - spread bench; rail mismatch in the design notes
   * - 8
     - The first-order noise left out the transmission gate and used the
       peak current for the slew.
     - moderate
     - The noise bench measures the whole stage between a driving stage and
       a load, counting only the stage's own devices, and divides by the
       slew of the same node in a transient of the whole macro.
     - noise bench (stage terms)
   * - 9
     - .noise of a bistable latch reads low, because its operating point is
       latched or metastable.
     - moderate
     - The arbiter term is taken on the sensing half (rail B held low, so its
       NAND holds the cross-coupled input high), and the bench fails where
       the point has latched.
     - noise bench (arbiter term)
   * - 10
     - A sampled row that prints only a count (flips = 0 for both seeds) is
       refused by signoff, because the samples print identical values.
     - moderate
     - The macro and Hadamard benches print every race in ps beside their
       counts.
     - macro and hadamard benches
   * - 11
     - A 1.14 um square MIM unit is 1.2996 um square, below the MIM.f area
       rule.
     - moderate
     - Every cap_cmim is at least 1.15 um square (1.3225 um square).
     - trim and stage schematics; DRC once the core is drawn
