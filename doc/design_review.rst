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
     - macro bench (cal_residual); residual procedure tests; controller
       testbench around the model (calibration at both signs, both
       saturated ends and between codes) and its planted search fault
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

Review of the first cut
-----------------------

The first cut was reviewed on its netlists, logs and waveforms: a whole
sign-off run on a clean clone, the noise bench at ss_hot with every
device's contribution, the macro at tt, and decks of the macro at ss_cold
and ff_hot. The findings below were repaired on the schematic before the
core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Spread over noise 9.19 (16.4 ps over 1.78 ps at ss_hot), below the
       specification's 10. The timing noise row is out of reach.
     - serious
     - The inverter behind the small gate was widened to NMOS 12 um and
       PMOS 15 um, which raises the ratio to 12.0 at 53.6 uW on the
       schematic (design notes, Attempt 4). With the extracted stage and
       core the ratio is 10.2 (20.0 ps over 1.96 ps) at 59.8 uW.
     - spread, noise and power benches; the goal spread_to_noise
   * - R2
     - The calibration mux's chain path differs between the rails by up
       to 9 ps from its calibration path at ss_cold, so 2 of 6 seeds
       decide against races of 3.6 and 5.5 ps.
     - serious
     - Partly mended. Two equal select inverters, 8 um mode gates and a
       centred first inverter halve the worst difference, and the macro at
       ss_cold passes all six seeds with the extracted core. The row
       calmux_path stays open at 5.14 ps (extracted, ss_cold) after three
       recorded attempts (design notes, Calibration mux and trim).
     - calmux bench and its row calmux_path (10 seeds, every corner);
       macro bench at ss_cold over 6 seeds, recorded in the design notes
   * - R3
     - Residual of two trim steps, 1.88 ps at ss_cold seed 2, because the
       controller run and the trim walk decided differently 0.24 ps from
       the switching point.
     - serious
     - The trim walk now runs in the controller's own deck, after the
       queries, on the same time grid. Each cap unit has its own switch
       finger, narrowing from bit 0 to bit 2, which gives an extracted
       step of 0.72 ps at ss_hot and 0.67 ps at ss_cold, and a range of
       1.68 ps at ff_hot (design notes, Trim step at the slow corners).
     - trim and macro benches
   * - R4
     - Challenge 0x0F0F of seed 1 races +3.0 ps at tt and -0.3 ps at
       ff_hot.
     - serious
     - Not mended. The PMOS half of the pass gate changes weight between
       corners, and no stage within the ratio and power budgets scales
       alike (design notes, Chain race across corners).
     - hadamard bench; ``make sensitivity``
   * - R5
     - The challenge bits hold the last challenge through idle, so the
       gate bias of the chain at rest follows the challenges.
     - moderate
     - The controller parks c at 0x0000 once a query has been sampled and
       no other is pending, and holds it there through calibration.
     - controller cosimulation test (parked word during calibration,
       between and after queries); controller testbench around the model

Review of the landed specification
----------------------------------

The landed macro was read as a whole sign-off run on a clean clone, the
attempt records and the sign-off logs, and a race sweep through stages in
series on the schematic found why the model disagreed. The plan was
changed to split select lines and read again. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R6
     - Shared c and cb lines are kicked by a passing edge, so the output
       race of a stage differs from its input race by 3.5 ps at a 40 ps
       race at tt and 5.7 ps at ss_cold.
     - serious
     - Split select lines, one two-inverter buffer per rail (N1.5/P3):
       0.105 and 0.175 ps on the schematic. Extracted, the stage still
       gives 4.12 and 5.07 ps, from wiring and the off gates' own
       source-drain capacitance between rail inputs and gate outputs. The
       rows are open (design notes, Split select lines).
     - sweep bench, rows stage_additivity and stage_additivity_cold
   * - R7
     - The power bench held c still, so it could not see the buffers'
       charge per changed bit.
     - serious
     - A burst of queries with 8 changed bits each, the challenge loaded as
       the controller does. The launch driver's calibration branch rests
       in chain mode and its rail branches are half size. The bench reads
       at reltol 1e-4.
     - power bench (changed bits beside p_uw); testbench case
       query_burst_toggles
   * - R8
     - Each stage term depends on a neighbour's bit, errors up to 3 ps
       where adjacent bits differ.
     - serious
     - The model bench prints the neighbour-bit error of both cuts, takes
       the smaller, and fits each term by least squares over ten training
       challenges that are not compared.
     - model bench and its tests
   * - R9
     - The model's race ended before the stage-16 inverters while the
       benches probe xa and xb.
     - moderate
     - The race ends at xa and xb (d_tail at the input cut), d0 is read
       where the first term starts and d_cal covers the calmux alone.
     - model test with xa loaded alone
   * - R10
     - Hadamard bits flip across corners.
     - serious
     - Third attempt (split lines, a longer PMOS half at equal W/L): no
       gain in correlation. The row stands unmet with three records.
     - hadamard bench; ``make sensitivity``; doc/attempts
   * - R11
     - The pending row kit_wide_space was said to have no marker where the
       kit's deck gives one.
     - moderate
     - Rerun flat and deep on the project's cases. The deck marks
       m1_wide_0p21 but not m1_both_wide_0p21 (two 0.31 um lines 0.21 um
       apart over 1.2 um), so the row stays with that case named.
     - the project's rule tests; signoff/pending
   * - R12
     - CI took 60.7 minutes and about 440 CPU minutes.
     - moderate
     - The calmux bench runs on the core alone, benches save only what
       they measure, and fine grids end where the races are decided. Still
       over the CPU budget (see the README).
     - CI time in the closing note
   * - R13
     - A merge marker broke the design notes' headings, and the timing
       noise attempts lived only in prose.
     - minor
     - Marker removed; one record file per attempt in doc/attempts.
     - signoff reads the records of the locked rows

Review of the split-line stage as drawn
---------------------------------------

The landed split-line stage was read as netlists, sweeps and a whole CI run
on a clean clone, and the changed plan was then read by hand for faults
that it causes or leaves. R14 to R22 are answered by the redrawn stage and
the model's generated instances (design notes, The drawn stage), R19 by
the cuts of simulation time. R16, R23 and R24 are taken up by the sizing
of the stage for the main figure, which is not done yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The drawn stage had a race gain above 1 that depends on c: gains
       1.081 (rising input) and 1.013 (falling), 0.95 ps left after one
       line per edge, 16 extracted stages carrying a 20 ps launch offset to
       36.6 and 41.2 ps. The design notes called it a compression.
     - serious
     - Each rail input couples equally to ya and yb, 0.247 fF each against
       0.92 and 0.72 fF, with the gates grouped by input, the y nodes
       twisted and the risers shielded. The notes are corrected.
     - sweep bench (gain at each c level and edge); ``make couplings``
   * - R15
     - The raw-g rows measured a gain that the model's fit carries, and
       missed what it cannot.
     - serious
     - The rows are now the gain split between the c levels and the
       residual from one line per edge direction over both levels; raw g
       stays printed and gates nothing.
     - stage_nonlinearity, stage_nonlinearity_cold; model bench
   * - R16
     - The main figure is below the specification's 10.
     - serious
     - Taken up by the sizing of the stage, not done here. The ratio that
       the redrawn stage gives is in the README and on signoff/pending.
     - spread, noise and power benches; goal spread_to_noise
   * - R17
     - Rail B was not the mirror of rail A: g(0) of 0.69 ps (rising input,
       c low, tt) with no mismatch.
     - moderate
     - Both halves drawn by the same code, the only crossing pair (the y
       nodes) twisted with a balancing stack. g(0) is 0.0013 ps at tt.
     - stage_offset
   * - R18
     - The earlier finding on the kit_wide_space row was wrong: the kit's
       M1.e check gives no marker where both lines are wide.
     - moderate
     - The restated 'tool:' row stays, with the project's own measurement
       standing in.
     - the project's rule tests
   * - R19
     - CI took 88.9 minutes beside other simulations and 562 CPU minutes, so
       a machine of 4 cores or fewer would pass CI's 120 minutes.
     - serious
     - Each controller, model and short deck runs only the time its
       figures read, on the largest step that keeps every row figure
       within 1 % or 0.05 ps (design notes, Simulation time). A clean clone
       took 26.3 minutes and 173.6 CPU minutes, with no row, sample or
       corner dropped. On the present, slower machine the CI run of the
       redrawn stage takes 49.1 minutes and 325.0 CPU minutes after the
       dummies' stand-ins, so the budget is missed again (design notes,
       Time on the present machine).
     - ``make times`` and ``make values``; CI time in the closing note
   * - R20
     - Each generated instance kept one sample's d0, last-inverter and
       d_cal terms and its mean stage terms, so the bit-aliasing showed
       that sample's mismatch (worst 7.9 to 29.2 points from 50 %).
     - serious
     - Every term of an instance is drawn from its own distribution: the
       mean from the netlist without mismatch (a short second session of
       the model bench), the stage sigmas from the sample's own stages
       with their mean removed, and the d0, last-inverter and d_cal sigmas
       from a table over six samples (``make model-sigmas``).
     - model test: zero means give the worst aliasing within 7 points and
       the mean within 1 point of 50 %, a shared offset gives Phi
   * - R21
     - The stage rows were looser than the model row needs and skipped
       ss_hot and ff_hot.
     - serious
     - stage_gain_split at every corner (0.005), input races to 2.5 times
       each corner's chain spread, and each rail's select lines shielded
       from the other rail's nets (0.027 fF or less).
     - sweep bench at every corner; ``make couplings``
   * - R22
     - Twin nets that cross the axis had a column each, which made the
       couplings of R17 unequal.
     - serious
     - The select lines no longer cross; the y nodes change columns on the
       axis with jogs on metal3 and metal4. Every twin pair of couplings
       is equal within 0.001 fF but c to ya and yb (0.355 and 0.346 fF, a
       static line).
     - ``make couplings``; stage_offset
   * - R23
     - Threshold weights alone do not predict the spread.
     - serious
     - Taken up by the sizing of the stage, not done here.
     - a sizing bench, to come with that work
   * - R24
     - The budget of 11 is a one-sigma guard and costs power.
     - serious
     - Taken up by the sizing of the stage, not done here. The redrawn
       stage uses 59.4 uW at tt (power bench, scratch copy).
     - power bench; spread bench over more seeds, to come
   * - R25
     - The residual that the chain sees after calibration adds calmux_path
       and fails 1.5 ps at ss_cold and ss_hot.
     - serious
     - Not mended. The documents call cal_residual met on the calibration
       path only.
     - calmux bench (calmux_path)
