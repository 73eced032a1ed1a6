Design review
=============

Before any design work, the plan was given to reviewers who had no part in
it, together with the requirements and nothing else. They worked concrete
cases through it and reported only the faults they could show with a failing
case, and the plan was then fixed.

Rows R1 to R11 come from the first review, in which several cases were
checked with short ngspice, OpenSTA and Yosys runs. Rows S1 to S3 come from a
second review that read the plan and the specification without simulation.
Rows P1 to P4 were found while the nominal library was built, by the runs
named in each row. Rows M1 to M8 came from runs made when the nominal
library was looked at again and from a clean-clone run with bad inputs, and
were repaired in the measurement and job code, row M9 from a constraint
probe run with a finer time step, and row M10 from ``make`` on a new machine. Rows C1 to C3 were found
while the constraint tables were built, C5 and C6 when the constraint gate was
checked against a bisection written apart from the templates, C7 when such a
bisection was run again with a finer time step, rows K1 to K5 while the CCS
models were checked in OpenSTA, rows D1 to D3 with the CCS driver
model, rows N1 to N4 with the receiver
model, rows Y1 to Y3 with the Yosys mapping check, and rows A1 to A8, C4 and D4 while
sg13g2_sdfbbp_1 was added, A9 and D5 from direct runs in other input histories, C8 to C11 with the latch and the clock gate, C12 when the
constraint checks first ran on sg13g2_sdfbbp_1, and rows E1 to E8
while our library was read beside the kit's in OpenSTA, E3 and E5 to E7 of them from a review of
that change by a reviewer who had no part in it. Rows W1 and W2 come from a review of the plan for the
characterisation cost, row W3 from the review of the plan for the latch and the clock gate, rows B1 to B7 from the cost work itself, B8 from the CI runs of
2026-12-23, B9 from a run of ``make`` on a new machine that day and B10 from the CI runs of 2026-12-24. Rows L1 to L6 were found when
the reading of Liberty and the imports of the package were looked at again, and L7 and L8
when the reading of Liberty was moved onto liberty-parser. Rows V1 to V7 come from a review of
the plan for the supply sweep, and say how far each is built. Where a row says "not built yet", the part that covers it
belongs to a later step and the row is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - A single clock-to-Q pushout criterion served every constraint, but
       several passing probes have no output edge to time. Removal on
       sg13g2_dfrbp_1 passes with Q held at its reset value, disabling setup
       on sg13g2_slgcp_1 passes with GCLK held low, and on sg13g2_dlhq_1 Q
       already follows D before the falling GATE. On sg13g2_slgcp_1 hold, a
       runt GCLK pulse passes the pushout test. These searches either fail
       and drop the cell or write an optimistic value.
     - Four named pass criteria (``edge``, ``quiet``, ``pulse``,
       ``latch``). The cell card picks one for each constraint.
     - tests/test_criteria.py (each criterion just past its limit);
       tests/test_constraint_kit.py (one value per kind against the kit);
       ``signoff`` arcs check on both cells
   * - R2
     - critical
     - A probe that does not switch is a normal outcome of a constraint
       search. ngspice 45 prints an error for the missed ``meas``, drops the
       value and carries on, so the first expected failing probe became a
       failed point. An unchecked bracket wrote its passing end even when
       both ends failed (sg13g2_dfrbp_1 setup moves from 112.5 ps to
       271.8 ps between two kit grid points). The 30-step cap could never be
       reached.
     - Each point prints an outcome flag, crossing times are printed only
       under a guard, and every line carries its point index. Both ends of
       a bracket are simulated and must straddle the limit. A bracket that
       does not is widened by two at most four times, and then the point
       fails. Bisection is capped at 16 steps, which a search can reach. Brackets start from the previous supply step and never
       from a point of the same deck.
     - tests/test_search.py (never, always, wrong side, cap);
       tests/test_constraint_decks.py (expected and unexpected errors)
   * - R3
     - high
     - The kit's 4 by 4 constraint grid is too coarse. For sg13g2_dfrbp_1
       setup at 18.6 ps CLK slew and 142.5 ps D slew, a direct run gives
       168.2 ps against 160.9 ps from interpolation, and the miss grows to
       10.9 ps at 267.5 ps, against a 3 ps bound. The planned check re-ran
       the table's own points and could not see this.
     - Constraint grids gain points until every midpoint is within 1.5 ps
       (about 6 by 6). The check runs at midpoints in both axes and in the
       last interval.
     - constraint gate in CI (``plover constraints --points sample``)
       and reports/plover_typ_1p20V_25C/CELL/constraints.md; row C2
   * - R4
     - high
     - A defect resistance at +2 sigma of the 1.20 V spread is too small.
       On 60 samples the spread is 1.55 % at 1.20 V and 5.1 % at 0.60 V. An
       RC-like shift of +8.6 ps moves the slope of ln(clock-to-Q) by only
       0.6 of the scatter (0.44 by a second estimate), so the slope
       acceptance fails on every cell. No passing check existed for the
       dropped-resistor fault to break.
     - The resistance is set so that the defect-free clock-to-Q at 1.20 V
       reaches the midpoint of its tt and ss values (about +10 %, or six
       sigma). Every defect variant is checked against this target within
       2 %, which catches a dropped resistor.
     - defect target check (not built yet; variants step)
   * - R5
     - high
     - The CI budget priced every transient at its 1.20 V cost. With a
       fixed 10 ps step a 0.60 V transient takes 3.2 s, nine times longer,
       and up to 9.5 s on sg13g2_sdfbbp_1. The defect study was left out of
       the budget, and the signoff figure of 45 CPU-s per cell-corner was
       measured at 1.20 V only. Recomputed, CI needed about 122 minutes on
       two cores against the 60 allowed.
     - The window and maximum step scale with the clock-to-Q of each supply
       step (0.58 s per transient at 0.60 V, with a delay 0.23 % lower than
       at a 10 ps step). CI runs a 20-sample defect smoke run, and the
       budget was recomputed. The signoff time at 0.60 V is measured before
       the CI sample of the sweep is fixed.
     - stage times printed by .ci/run; reports/ci_times.md from a run with
       ``JOBS=2``
   * - R6
     - high
     - The plan committed six-cell nominal and sweep libraries, while CI
       rebuilt only sg13g2_dfrbp_1. Either ``rebuilt`` fails on every
       landing or five cells are never tied to the generator. The 1.20 V
       sweep step and the nominal library shared one name, and a cell
       dropped by a full run stayed in the committed file.
     - Distinct library names (plover_typ, plover_sweep, plover_var,
       plover_ci). The CI sample is committed and paired with a fresh build
       through ``rebuilt``. The nominal library carries a source fingerprint
       that a test compares. Sweep and variant libraries are build outputs
       with reports. A test checks that the committed cells equal the cell
       cards less the cells left out.
     - tests/test_libraries.py (fingerprint and committed-cell tests);
       signoff ``[[rebuilt]]`` on lib/ci/plover_ci_typ_1p20V_25C.lib
   * - R7
     - critical
     - Fmax was taken from the worst setup slack at a fixed period. With an
       sg13g2_dlhq_1 lockup latch between two sg13g2_dfrbp_1, OpenSTA
       borrows 0.18 ns and reports zero slack at periods of 10, 2, 1 and
       0.6 ns, so every device gets Fmax = 1/T. With ideal clocks the delay
       of the clock gate counts as zero.
     - The minimum period of each device is found by bisection on the clock
       period, with propagated clocks and no latch between flops of one
       clock in the Fmax design. ``find_clk_min_period`` is only compared
       with the bisection.
     - not built yet (pipeline timing step)
   * - R8
     - high
     - Mapping the pipeline in Yosys fails. ``dfflibmap`` maps every flop
       to sg13g2_dfrbpq_1 (the smallest area) and never uses
       sg13g2_sdfbbp_1. ``abc`` then stops with "0 cells" because no cell
       is combinational, and Yosys exits with status 1.
     - designs/pipeline.v is written as instances. A separate small
       behavioural design is mapped with ``dfflibmap`` and ``clockgate``
       onto every library, and ``abc`` is not run.
     - not built yet (Yosys mapping check, pipeline timing step)
   * - R9
     - medium
     - The full run takes about 14 hours on eight cores with fixed steps,
       and it is not split into runs that fit a working day.
     - Scaled time steps, and separate resumable make targets of at most
       240 minutes each on eight cores, each with its own report.
     - not built yet (make sweep, make variants, make study)
   * - R10
     - medium
     - SET_B to Q_N on sg13g2_sdfbbp_1 has no ``when`` condition and is
       5.6 % slower with RESET_B low than high (2.51 ns, 300 fF). Simulating
       one side state writes the faster value and fails the slowest side
       state rule that signoff applies.
     - Every side state that the function allows is simulated, and the
       slowest is written.
     - side-state maximum in plover/measure.py, tests/test_measure.py
       (unequal values in both orders); sdfbbp_1 itself is not built yet
   * - R11
     - medium
     - The cache key left out the OSDI binaries, and the cache held parsed
       values. Stale results survive a model rebuild or a parser fix, and a
       fault planted in the parser is hidden by the cached values.
     - The key includes the OSDI binaries. The cache holds raw ngspice
       output, and parsing always runs again. CI starts with an empty cache.
     - tests/test_runner.py (changing an included file changes the key);
       faults not built yet
   * - S1
     - high
     - Hold of a rising GATE or SCE on sg13g2_slgcp_1 was searched with
       ``pulse``. Hold is met when the late-rising GATE keeps GCLK low, but
       ``pulse`` passes only when GCLK rises, so the passing and failing
       ends are swapped. A bracket check that asks only for one passing and
       one failing end accepts this, and bisection finds the enabling setup
       limit instead (hold written as -60 ps where setup needs 60 ps).
     - ``pulse`` is used only for hold of a falling GATE or SCE, and
       ``quiet`` for a rising one. Every search states which end of its
       bracket must pass, and a bracket the other way round is a failed
       point.
     - cells/sg13g2_slgcp_1.toml (a criterion per edge: ``quiet`` for
       hold of a rising enable, ``pulse`` for a falling one);
       tests/test_cards.py (the card's criteria, and a card that puts
       ``quiet`` on a rising setup edge is refused);
       tests/test_constraint_kit.py (every kind of the cell searched at
       the kit's first point, hold rising -50.0 ps against the kit's
       -41.4 ps); tests/test_search.py (a bracket the other way round is
       a failed point)
   * - S2
     - high
     - Some defects in the pipeline cannot change Fmax. The last stage
       (sg13g2_sdfbbp_1) feeds no flop, so a defect there lies on no setup
       path. With the defective flop drawn evenly from the 16, that is about
       a quarter of the defective devices. Paths through the gated stage
       are longer by the whole clock-gate delay and mask defects elsewhere.
     - The last stage feeds back to the first, every stage is clocked
       through its own gate, and path delays are balanced. A test checks
       that a defect at each permitted position lowers the Fmax of a device
       without mismatch.
     - not built yet (pipeline timing step); listed in signoff/pending
   * - S3
     - medium
     - sg13g2_dfrbp_2 is a listed flip-flop but is not in the pipeline, so
       no defect or Monte Carlo library is built for it and its variants
       never reach Liberty. No check notices, because variant libraries are
       not committed.
     - Variant libraries are built for every listed flip-flop, and the
       cells of each built variant library are checked against the cell
       cards.
     - not built yet (variants step); listed in signoff/pending

   * - P1
     - high
     - The kit's 7 by 7 delay grid does not meet the bound between its
       points. The first library build, checked by ``plover unseen``,
       missed at the load midpoint 12.2 fF on four tables of
       sg13g2_dfrbp_1, worst CLK to Q_N fall transition, 6.07 ps (8.3 %)
       off at 135.3 ps slew. ``signoff`` found the same on sg13g2_dfrbpq_1
       CLK to Q rise transition (+5.7 % at 1885 ps and 12.2 fF). The
       review's figure of 0.77 of the bound was taken from the kit's own
       tables, not from direct runs.
     - ``plover refine`` runs every cell centre and edge midpoint, and
       halves the slew or load interval that misses half the bound
       (2.5 % or 1 ps) until none does. The grid is recorded in the cell
       card.
     - unseen-point gate in CI; reports/plover_typ_1p20V_25C/CELL/unseen.md
   * - P2
     - high
     - ngspice's default charge tolerance (1e-14 C) is larger than the
       whole charge of a 1 fF load at 1.2 V. The time step at fast edges
       is then too coarse, and sg13g2_dfrbp_1 CLK to Q_N rise transition
       at 174 ps and 1 fF came out 26.69 ps against 24.69 ps from
       ``signoff`` (+8.1 %, a grid point).
     - Every template sets ``chgtol=1e-16``. The same point then gives
       24.72 ps, and a transient runs about a third faster.
     - ``signoff`` arcs check on both cells
   * - P3
     - medium
     - Two plover processes sharing ``build/runs/workerN`` overwrite each
       other's deck and output. This happened when a second process ran
       during grid refinement.
     - Run folders are named by process and worker.
     - tests/test_runner.py (worker folder)
   * - P4
     - low
     - ``signoff`` loads every output of a cell with the point's load. A
       deck that loads only the measured output differs by about 1 %
       (sg13g2_dfrbp_1 CLK to Q at 2.51 ns and 300 fF, 1358 ps with Q_N
       open against 1345 ps with both loaded).
     - Every output carries the point's load, so one transient times both
       outputs.
     - ``signoff`` arcs check
   * - M1
     - high
     - Pin capacitance was integrated over the input ramp only. A separate
       deck that integrates sg13g2_dfrbp_1 D until every node has settled
       gives 1.721 fF against 1.546 fF written, because the Miller charge of
       internal nodes that switch after the ramp was lost. The value
       depended on slew and state, and RESET_B never saw the state in which
       its fall clears a stored 1.
     - Each edge is integrated from the ramp start until a doubled window
       adds less than 0.5 %, less the static current, in every state that
       the card lists (init steps per state, a clearing RESET_B state
       included). The largest state is written, and the ranges span all.
     - tests/test_second_simulation.py (D and CLK within 3 % of
       tests/cases/dfrbp_1_pin_charge.sp); tests/test_measure.py (settling
       limit both sides, state order, garbled lines)
   * - M2
     - medium
     - The unseen-point gate ran at the cell centres, which are the points
       where ``plover refine`` had already run ngspice and added grid
       points, so only four points per table were new to it.
     - The gate runs at one third and two thirds along every interval of
       both axes, the last intervals included. Each table reports how many
       of its points a grid point or refinement probe also holds, and a
       table with any such point fails.
     - tests/test_unseen.py; reports/plover_typ_1p20V_25C/CELL/unseen.md
   * - M3
     - low
     - ``make bench`` at 8 workers spent 47.5 s of wall time on 302.2 CPU-s
       of ngspice, 26 % idle, because 21 decks were shared among 8 workers
       unevenly.
     - Decks hold at most 6 points, and the runner starts the decks with
       the longest simulated time first.
     - tests/test_runner.py (order in both directions);
       reports/bench_sg13g2_dfrbp_1.txt
   * - M4
     - low
     - The kit-error report gave an asynchronous transition 41.6 % from the
       kit (sg13g2_dfrbp_1 RESET_B to Q_N at 96.6 ps and 1 fF) with no
       cause. Ours is the slowest side state (CLK low, the slave node
       cleared through the feedback stack) and the kit's is close to the
       CLK high states.
     - The report simulates every side state again at its five largest
       errors and names the state that set each value. The slowest-state
       rule stays.
     - tests/test_histograms.py; reports/kit_error_plover_typ_1p20V_25C.md
   * - M5
     - high
     - One byte changed in a cached ngspice output moved a cell_rise entry
       from 0.268 to 0.768 ns with exit 0, and a cache entry cut to half
       failed every later run until the cache was removed.
     - Every entry carries a SHA-256 list of its files, checked on each
       read. A damaged entry is named, discarded and simulated again, and a
       failed run is never cached.
     - tests/test_cache_and_interrupts.py (both damages give the committed
       value); tests/test_runner.py
   * - M6
     - high
     - A cell that failed made ``plover characterise`` write an empty
       library over the committed one and append a row to the committed
       ``signoff/pending``.
     - The product never writes either file. It names each failed point,
       writes the rows it proposes under ``build/reports/`` and exits 1. A
       cell already listed as left out is left out without a failure.
     - tests/test_cli.py (both files byte-identical after a failing run)
   * - M7
     - medium
     - Bad inputs reached ngspice or ended in a traceback: an arc on a pin
       that the subcircuit lacks, a card named apart from its file, a word
       where a number belongs, ``--jobs 0`` or ``-1``. SIGINT printed a
       traceback, and SIGTERM left ngspice running and run folders behind.
     - Cards are checked when they load, pins against the kit's subcircuit
       ports. Each bad input ends in one line and exit 2. An interrupt ends
       the run's own ngspice processes, keeps finished cache entries and
       removes the run folders.
     - tests/test_cards.py, tests/test_cli.py,
       tests/test_cache_and_interrupts.py
   * - M8
     - low
     - ``make`` printed nothing for minutes, the editable install printed
       about 45 setuptools warnings, and ``make`` on a clean clone rewrote
       two committed reports because their provenance named a commit and
       a date.
     - One progress line per deck on standard error, package data declared,
       and reports named by their command and the source fingerprint.
     - tests/test_runner.py, tests/test_packaging.py, tests/test_reports.py
   * - M9
     - high
     - A constraint probe of sg13g2_dfrbp_1 run with a 1 ps maximum step
       stopped with "Timestep too small" and "tran simulation(s) aborted"
       at 3.62 ns. Neither line holds the word "error", so the runner took
       the values that the loop printed from the cut waveform, and the
       search judged the reference probe as one that does not switch. None
       of the 1531 cached runs of the production decks holds such a line.
     - A line that reports an aborted transient fails the whole deck,
       because standard error does not keep its place among the printed
       points.
     - tests/test_runner.py (both lines, before and after the points)
   * - M10
     - medium
     - ``make`` on a machine whose build folder held no CI sample reached
       ``signoff run signoff/nominal.toml`` and failed every planted fault
       with "the command fails without the fault": the faults check
       build/lib/ci/plover_ci_typ_1p20V_25C.lib, which only ``.ci/run``
       had built before.
     - ``make`` builds the CI sample first.
     - ``make`` from a build folder without the CI sample, 2026-12-21
   * - C1
     - high
     - ngspice's ``compose`` reads ``values -5e-10 -5e-10`` as one
       difference, so a constraint deck with negative offsets indexed a
       scalar and every probe of it failed.
     - Negative values are written in parentheses.
     - tests/test_constraint_decks.py
   * - C2
     - high
     - The plan expected constraint grids of about 6 by 6. Probed at the
       midpoints of the kit's 4 by 4 grid, every constraint table of
       sg13g2_dfrbp_1 missed linear interpolation by more than 1.5 ps at 16
       to 18 of 18 midpoints, worst 22.9 ps (setup of a falling D). Halving
       the missed intervals took five rounds and left grids of 11 by 10 to
       13 by 12 (110 to 156 points a table, 850 for the cell). Probing every
       line of such a grid would take about four times the searches of the
       whole table, and a CI sample with all six tables would not fit in
       60 minutes at two workers.
     - Each constraint table has its own grid. Refinement probes interval
       midpoints on the first, middle and last line of the other axis, and
       the remaining lines stand as a row in ``signoff/pending``. The gate
       runs at one third and two thirds of the diagonal cells (and, since
       row C5, of the four corner cells), points that no refinement or
       characterisation run simulates. The CI sample keeps
       every arc of sg13g2_dfrbp_1 but only one constraint table, setup of
       a rising D. Both setup tables took 4763 transients, about 1 CPU-s
       each with ``JOBS=2``, so about 40 minutes of CI on their own.
     - ``plover refine --tables constraint``, run once for each cell from
       the kit's grid, gave the figures here (sg13g2_dfrbpq_1 ended at 11 by
       10 to 13 by 13, 818 points); ``make refine`` writes the log of a new
       run to build/reports/. Constraint gate in CI and in ``make``
   * - C3
     - medium
     - With the default step control and a 10 ps maximum step, the hold
       limit of sg13g2_dfrbp_1 at 2.5 ns D slew and 18.6 ps CLK slew was
       -268.1 ps against -263.1 ps with a 2 ps step, 5 ps off against a
       3 ps bound. Seven other setup and hold points moved by up to 1.2 ps.
     - Constraint probes run with ``trtol=1``. The same point then gives
       -263.7 ps, and no point of the comparison is more than 1.2 ps from
       the 2 ps run, for 22 % more CPU time.
     - constraint gate and grid-point check in CI, which run at this
       setting; the comparison itself is not repeated by a test
   * - C4
     - low
     - ``plover constraints`` on the nominal library failed with "no
       constraint table" for sg13g2_sdfbbp_1, whose card leaves every
       constraint out, so the whole constraint check of the library failed
       on a cell that is meant to have no table yet.
     - A cell whose card leaves every constraint out is named as left out
       with its reason and not checked; if its library holds constraint
       tables for it, that fails. A cell with any constraint kept and no
       table still fails, and a run that compares no point fails.
     - tests/test_cli.py (the three cases)
   * - C5
     - medium
     - The constraint gate ran in the cells of the diagonal and the last
       cell only. A bisection written apart from the templates found hold
       of a rising D 2.50 ps (sg13g2_dfrbp_1) and 2.75 ps (sg13g2_dfrbp_2)
       above its limit with D's slew in its last interval and CLK's in its
       first, a cell the gate never looked at, against a 3 ps bound.
     - The gate (``--points sample``) runs in the diagonal cells and in the
       four corner cells of every table, in ``make`` and in CI.
     - tests/test_constraint_check.py (the off-diagonal corner cells are in
       the sample); ``plover constraints --points sample``
   * - C6
     - low
     - The same bisection found setup of a rising D 1.25 to 1.5 ps below
       its limit at slow data slews, the library holding less setup than a
       direct run. The reference probe is not the cause: moving the data
       edge two and four windows further from the clock changes its delay
       by at most 0.1 ps. Setup and recovery are concave in the constrained
       slew at every grid point of those tables of sg13g2_dfrbp_1 and
       sg13g2_dfrbp_2 (hold and removal convex), so linear interpolation
       between grid points lies on one side of the limit, by up to the
       1.5 ps that refinement allows at a midpoint. A 1 ps maximum step
       moved six setup limits by at most 0.48 ps against the 10 ps step,
       but one hold limit (rising D at 2.5074 ns data and 0.5164 ns clock
       slew) by 2.06 ps, -312.83 ps against -310.77 ps (runs of
       2026-12-21, scripts not kept).
     - None; both are inside the 3 ps bound, and the gate's sample now
       holds the cells where the bias is largest. In ``make`` at source
       fingerprint 3bc6068ca904fcc1 the gate found setup of a rising D in
       the corner cell of slow data and fast clock slew 1.00 ps below its
       direct sweep on all three sg13g2_dfrbp cells. The hold limit's step
       dependence adds to row C3. With trapezoidal integration (row B5),
       hold of a rising D at 2.5074 ns data and 0.3297 ns clock slew is
       1.34 ps below a sweep with a 1 ps step in ``make`` at source
       fingerprint 2675d75b89239d9e, against 3.25 ps with gear. Row C7
       cuts the probes' step at slow slews, which moved these hold limits
       by up to 1.8 ps towards the finer runs.
     - tests/test_constraint_decks.py (reference delay against a farther
       data edge); constraint gate
   * - K1
     - medium
     - A netlist that leaves Q_N of sg13g2_dfrbp_1 unconnected makes Q
       slower than the library says, because the tables are characterised
       with every output loaded alike (row P4). With Q_N open, Q is 3.6 %
       slower on rise and 2.1 % on fall at 96.6 ps clock slew and 23.4 fF,
       which is most of the -3.2 % that OpenSTA shows on a short pi-model
       net.
     - None yet. NLDM cannot express a dependence on the other output's
       load, so the miss is listed in ``signoff/pending`` until the loading
       of unused outputs is decided.
     - tests/test_sta.py (zero-ohm deck with Q_N open against the table,
       strict xfail)
   * - K2
     - low
     - ngspice 45 turns a 0 ohm resistor into 1e-12 ohm with only a warning,
       and the transient then comes out wrong (a CLK to Q fall of 260.9 ps
       against 248.9 ps with a zero-volt source). The runner treats
       warnings as normal output.
     - The RC deck uses a zero-volt source for a zero resistance and
       refuses any resistance below 1 ohm. The runner's handling of
       warnings is unchanged.
     - tests/test_sta.py (mixed zero and resistive wires refused, zero-ohm
       decks against the table)
   * - K3
     - low
     - OpenSTA 3.1.0 ``report_dcalc`` ends in a segmentation fault under
       ``ccs_ceff`` on our library, and under ``prima`` it prints a delay
       (274.92 ps) that differs from the path report (269.47 ps).
     - ``plover sta`` reads delays and slews from ``report_checks`` only and
       fails on a non-zero exit of OpenSTA.
     - tests/test_sta.py (recorded report parsed, a missing line fails)
   * - D1
     - high
     - Arc decks gave every init step 1.5 ns. On 300 fF, Q of
       sg13g2_dfrbp_1 stood at 1.177 V, 1.9 % short of its rail, when the
       measured edge came, so CLK to Q fall at 18.6 ps and 300 fF was
       797.9 ps against 816.2 ps from a settled start (2.3 % short), and
       RESET_B to Q fall 874.5 ps against 891.0 ps.
     - Init steps of 3 ns in both cards. Steps of 3.0 and 4.5 ns agree
       within 0.2 ps.
     - tests/test_ccs_simulation.py (the output is at its rail when the
       measured edge starts)
   * - D2
     - high
     - With ngspice's default step control and a 10 ps maximum step, a Q_N
       rise on 1 fF gave a 26.40 ps slew against 24.70 ps with a 1 ps step.
       CCS vectors taken from such runs missed their load charge by up to
       2.1 % and played back 2 ps off at small loads.
     - Arc decks run with ``trtol=1``, as the constraint probes do (row C3).
       The same slew is then 25.10 ps, at the same CPU time.
     - tests/test_ccs_simulation.py (small-load slew against a fine step)
   * - D3
     - high
     - On the preset arc of sg13g2_dfrbp_1 (RESET_B to Q_N rise), the side
       state with the slowest delay changes inside the grid. Between
       0.0966 ns and 0.174 ns of RESET_B slew, the states with CLK low give
       a 36 ps Q_N slew on 1 fF and those with CLK high 25 ps. Bilinear
       interpolation of the current then blends two waveform shapes, and
       the playback check missed at 7 of 108 points, worst 7.36 ps (16.0 %)
       in slew at 0.1224 ns and 2.87 fF. A finer grid cannot remove a step
       of this kind. On sg13g2_dfrbp_2 the step lies between 0.174 ns and
       0.6408 ns and reaches the clear arc too: playback missed at 3 of 108
       points on RESET_B to Q (worst 2.60 ps, 6.35 %) and at 11 of 108 on
       RESET_B to Q_N (worst 8.03 ps, 28.27 %).
     - Clear and preset groups are written once for each level of CLK
       (``when`` of ``!CLK`` and ``CLK``), each with its own slowest side
       state, and their current vectors are back in the library. In the
       playback check of the nominal library at source fingerprint
       e001eb26d11f834f every such group passed; the worst slew errors were
       1.19 ps (2.88 %) on RESET_B to Q_N of sg13g2_dfrbp_1 with CLK low
       and 1.20 ps (2.81 %) on the same arc of sg13g2_dfrbp_2. Before the
       split the vectors were left out and listed in ``signoff/pending``.
     - ``plover ccs --check playback`` in CI and in ``make``
   * - K4
     - high
     - With CCS vectors in the library, OpenSTA's ``prima`` calculator timed
       the pi-model nets 6.8 % to 37.0 % early in far-node delay (worst
       sg13g2_dfrbp_2, 5 fF, 500 ohm, 20 fF, rise: 189.4 ps against
       300.5 ps in ngspice), while its slews agreed within a few per cent
       and ``ccs_ceff`` on the same vectors stayed within 6.8 %. 2669 of the
       2709 vectors began with a feed-through dip, a current against their
       edge. prima looks the current up by output voltage and integrates
       each vector from 0 V at its first point, so with a dip that voltage
       axis ran negative and back, and the edge started at full current at
       the start of the dip, early by the dip's length.
     - Each vector now starts where the output has left its rail by 0.5 %
       of the swing after any dip, and a vector with any current against
       its edge is a failed point. ``plover sta`` gates the far-node delay
       of both ``ccs_ceff`` and ``prima`` at 10 %, and reports
       ``dmp_ceff_elmore`` on the same nets, which reads only the NLDM
       tables, beside them.
       In ``make`` at source fingerprint 3bc6068ca904fcc1 prima's far-node
       delay came within -4.70 % to -0.13 % and ccs_ceff's within -5.85 %
       to +1.19 % on all 24 nets and edges. The cut moved the worst playback
       slew from 2.93 ps (4.28 %) to 3.36 ps (4.90 %, 0.98 of its bound) on
       SET_B to Q_N fall of sg13g2_sdfbbp_1 with CLK high, at 1.6778 ns and
       2.87 fF, and the worst playback delay to 7.49 ps (1.91 %) on the same
       arc; the charge check's worst is 1.34 %.
     - tests/test_ccs.py (a waveform with a dip gives a vector whose
       integrated voltage moves one way); tests/test_sta.py (the prima gate
       fails on a copy of sg13g2_dfrbpq_1 as committed at 802dff1, both
       calculators gated); ``plover sta`` in CI and in ``make``
   * - K5
     - low
     - ``ccs_ceff`` gives driver slews up to 21.7 % short and far slews up
       to 24.7 % long on the pi-model nets, while its far-node delay is
       within 6 %. On the same nets and the same vectors ``prima`` gives
       driver slews within -8.6 % to +1.9 % and far slews within -3.9 % to
       +0.5 %, and ``dmp_ceff_elmore``, which reads only the NLDM tables,
       gives -19.5 % to +1.7 % and -8.2 % to +6.4 %. On the long net's fall
       (5 fF, 2000 ohm, 50 fF) of sg13g2_dfrbp_1 the driver slew is -18.1 %
       in ccs_ceff, +1.4 % in dmp_ceff_elmore and -0.6 % in prima. The
       slews therefore do not follow from our vectors, which prima plays
       back closely, but from ccs_ceff's own reduction of them; only the
       rise of sg13g2_dfrbp_2 on the long net (-21.7 % and -19.5 %) is
       shared with the effective-capacitance reduction of the NLDM path.
     - None; slews are reported by ``plover sta`` and not gated, and the
       far-node delay of both calculators is.
     - ``make`` at source fingerprint 3bc6068ca904fcc1, whose library-wide
       OpenSTA report has since given way to one a cell,
       reports/plover_typ_1p20V_25C/CELL/sta.md
   * - N1
     - medium
     - Receiver capacitance 2 missed linear interpolation between the
       kit's seven delay slews: on sg13g2_dfrbp_1 by 6.2 % for a rising
       RESET_B at 44.6 ps, 5.6 % for a rising D and 4.0 % for CLK at
       433 ps, against a 3 % bound.
     - The receiver slew axis is refined like the other grids, halving every
       interval whose midpoint misses by more than half the bound. Both
       cards record 14 slews.
     - ``plover refine --tables receiver``; the receiver ramp check in CI
       and in ``make``; tests/test_receiver.py
   * - N2
     - medium
     - OpenSTA 3.1.0 gives no warning for an undefined template inside the
       pin-level ``receiver_capacitance`` group, while the same fault in a
       ``cell_rise`` table draws warning 1253. So a clean read does not show
       that OpenSTA uses the pin-level tables, and the first review's
       finding that the group is correct holds for Liberty, not for this
       tool.
     - None yet. Receiver tables inside the timing groups are not written,
       and the item stands in ``signoff/pending``.
     - tests/test_receiver_check.py (strict xfail)
   * - N3
     - low
     - The receiver capacitance 2 of a falling SCD of sg13g2_sdfbbp_1 in its
       second state (SET_B, SCE, RESET_B, SCD and CLK high) grows with the
       length of the init steps before the ramp: at 0.21285 ns slew it is
       2.3327 fF with 1 ns steps, 2.3464 fF with 2 ns, 2.3543 fF with the
       card's 3 ns, 2.3670 fF with 6 ns and 2.3800 fF with 12 ns, and has
       not settled there. Its first state moves by at most 0.23 % between
       1 ns and 3 ns. Some node in that state is held only weakly and
       drifts while CLK is high (runs of 2026-12-21, script not kept).
     - None. Receiver decks and the ramp check take the 1 ns init steps of
       their 1 fF load since the characterisation cost was cut, which moved
       this table alone among the receiver and pin capacitances by more
       than 0.5 %, 2.3543 fF to 2.3327 fF at that slew; no step length
       gives a settled value, and the drift, 2 % over 1 to 12 ns, is inside
       the 3 % receiver bound and is not modelled.
     - ``plover receiver`` (the same steps as the measurement)
   * - N4
     - medium
     - Receiver states left out CLK high: RESET_B of the sg13g2_dfrbp cells 4.2 % and SCE of
       sg13g2_sdfbbp_1 up to 7.1 % low against a ramp.
     - Every arc case and probe state, CLK high included, in all six cards.
     - tests/test_receiver_states.py
   * - Y1
     - medium
     - Yosys 0.69 prints "Complex async reset for dff" for the set-and-reset
       register of designs/map_check.v on every library. Its ``proc`` warns
       on any register with two asynchronous values, and ``read_slang``
       rejects the same register ("multiple asynchronous loads
       unsupported").
     - None in the design, which keeps its register. The warning stands in
       ``signoff/pending`` and ``plover map`` reports it as open.
     - tests/test_mapping.py (strict xfail)
   * - Y2
     - high
     - Where no cell has set and reset, the legalisation inside
       ``dfflibmap`` stops the whole mapping with "dffs with async set and
       reset are not supported", so no register is mapped at all.
     - A register kind that no cell holds is renamed with ``chtype`` before
       ``dfflibmap`` and named back after it.
     - tests/test_mapping.py (every register with a cell maps onto every
       committed library)
   * - Y3
     - high
     - On the nominal library with sg13g2_sdfbbp_1 (``plover map``,
       reports/mapping_plover_typ_1p20V_25C.md), ``dfflibmap`` does not use
       the scan flop, whose ``next_state`` ``(SCE*SCD)+(!SCE*D)`` is not a
       single pin: the set-and-reset register stays a ``$_DFFSR_PPP_`` and
       Yosys stops its legalisation with "dffs with async set and reset are
       not supported".
     - None in Yosys, and the design is unchanged. The check reports the
       register as unmapped although a cell holds its kind, and the Yosys
       error; both stand in ``signoff/pending`` with that message.
     - tests/test_mapping.py (a register left unmapped while a cell holds
       its kind fails; strict xfail for the scan flop)
   * - A1
     - high
     - sg13g2_sdfbbp_1 writes CLK to Q twice, under ``when`` of
       ``RESET_B&SET_B&!SCE`` and ``RESET_B&SET_B&SCE``. Arcs were keyed by
       related pin and pin alone (``CLK-Q``) in the measurement, the CCS
       and unseen checks and the histograms, so the second group would
       have overwritten the first in every dictionary.
     - An arc that the card writes more than once for one related pin and
       pin is named ``RELATED-PIN@WHEN``, the form of ``signoff``'s
       reference CSV. A lone arc kept its plain name, so the names of
       sg13g2_dfrbp_1's clock arcs did not change; since row E5 every arc
       with a ``when`` is named by it. The card loader refuses a repeated
       arc without a ``when`` of its own.
     - tests/test_scan_card.py
   * - A2
     - high
     - The setup and hold of SCE depend on which of D and SCD the clock
       must capture: a rising SCE hands the flop from D to SCD, and the
       limit differs with D high and SCD low against the reverse. One
       probe per edge would write the limit of one data pattern only.
     - A constraint edge may name several probes. Each is searched, the
       greatest limit is written, and a failed probe leaves the point
       without a value, which fails the cell. SCE has two probes on each
       edge of each check (D and SCD unequal, both ways round).
     - tests/test_scan_constraints.py (the greater probe in both orders,
       one failed probe drops the table)
   * - A3
     - medium
     - The non-sequential checks of SET_B against RESET_B have no clock
       edge to time an output from, so neither the edge criterion nor the
       quiet criterion decides them. With both inputs asserted Q stands
       high (preset wins), and the input released last decides the state.
     - A ``release`` criterion: for non_seq_setup_rising, SET_B released
       first must leave Q low and the storage node at its rail; for
       non_seq_hold_rising, RESET_B released first must leave Q within
       10 % of the high rail throughout. The order that each probe
       passes is confirmed by a separate run (tests/cases/sdfbbp_1_function.sp).
     - tests/test_criteria.py (each limit just past in both directions);
       tests/test_non_seq_simulation.py (a bisection deck written apart
       from the templates)
   * - A4
     - medium
     - With RESET_B held low, a rising SET_B moves Q from high to low and
       Q_N from low to high: preset is released into clear
       (tests/cases/sdfbbp_1_function.sp, sample "SET_B released first").
       No timing group of sg13g2_sdfbbp_1 times this edge, and the kit's
       library has none either, so a path through it is untimed.
     - None yet. A ``clear`` group from SET_B to Q and a ``preset`` group
       to Q_N under ``when`` of ``!RESET_B`` would time it; it stands in
       ``signoff/pending``.
     - not built yet
   * - A5
     - high
     - The constraint grids of sg13g2_sdfbbp_1, seeded from the refined
       grids of sg13g2_dfrbp_1, do not hold linear interpolation within
       half the 3 ps bound: in the first round of ``plover refine --tables
       constraint`` on 2026-12-20 the midpoints missed by up to 5.21 ps,
       and after the second round five tables still missed (worst
       2.04 ps). That run was cut off in its third round when its machine
       was shut down, and its log went with it. Refined again, the grids
       of setup of SCE still missed the constraint gate at 5 of 64 points
       (3.00 to 3.50 ps, and by more than the 4 ps of the sweep at two),
       always above the direct limit: that table is the greater of two
       probes (D and SCD unequal both ways), whose limits cross near the
       diagonal of the grid, where the gate samples and refinement, which
       probes no cell centre, does not.
     - Refinement was run again on 2026-12-22 and passed in its fourth
       round, every midpoint within 1.49 ps, with 154 to 418 points a
       table, recorded in the card. The two tables of setup of SCE halve
       every interval of those grids from 0.39192 ns up on both axes
       (fall 27 by 21, was 16 by 14; rise 23 by 25, was 14 by 16), as the
       card says; refinement itself still probes no cell centre (row
       plover:constraints:refine_lines of ``signoff/pending``). All
       twelve tables are written.
     - ``reports/plover_typ_1p20V_25C/sg13g2_sdfbbp_1/constraints.md``
       (564 points, worst 3.00 ps; setup of SCE 96 points, worst
       1.50 ps), ``constraint_corners.md`` (72 points, worst 2.00 ps) and
       ``constraint_step.md`` (509 points, worst 0.45 ps; setup of SCE
       0.34 ps), ``make nominal CHECK_CELLS=sg13g2_sdfbbp_1`` of
       2026-12-23 from an empty cache
   * - A6
     - high
     - The preset arcs of sg13g2_sdfbbp_1 were written once for each level
       of CLK, with RESET_B released and held low among the side states,
       and the slower state written. With RESET_B held low the outputs
       move more slowly: in a run of the card's preset deck at 135.3 ps
       and 31.2 fF (2026-12-20) the Q_N fall transition was 112.4 ps with
       RESET_B low against 106.5 ps with it high. ``signoff run`` on a
       library of that cell alone simulated only states with RESET_B high
       and failed the item ``slew/SET_B-Q_N@CLK/fall/between``: table
       112.3 ps, ngspice 106.6 ps (+5.3 %, allowed 5.33 ps).
     - Preset is written once for each level of RESET_B and of CLK
       (``when`` of ``RESET_B&!CLK``, ``!RESET_B&!CLK``, ``RESET_B&CLK``
       and ``!RESET_B&CLK``), each from the two levels of D, so each
       group holds the slowest state of its own condition. ``signoff``
       1.6c then passed every arc item of that cell, but it notes the four
       groups with RESET_B held low as "not simulated, since no allowed
       input sequence shows them", so only our unseen-point gate compares
       them with direct runs; ``signoff/pending`` holds that as a tool row.
     - ``signoff run signoff/nominal.toml`` (arcs check); ``plover
       unseen`` for the groups with RESET_B held low;
       tests/test_scan_card.py
   * - A7
     - medium
     - With RESET_B held low, the Q_N fall transition of the preset of
       sg13g2_sdfbbp_1 depends on how the flop came to be cleared. In a
       deck written apart from the templates (tests/cases/sdfbbp_1_preset.sp,
       CLK high, 0.174 ns, 39 fF), an instance whose RESET_B is low from
       the start gives 137.6 ps, while the library, whose case releases
       RESET_B and asserts it again one step before SET_B falls, holds
       134.1 ps (2.6 % faster). A copy of that deck that releases RESET_B
       and asserts it again, with CLK rising, 1 ns before SET_B falls gave
       134.0 ps (run on 2026-12-20, the copy is not kept). The other seven
       figures of both preset groups agree within 1 %.
     - The cases that hold RESET_B low start with it low and never
       release it, as the deck written apart from the templates does.
       ``make`` at source fingerprint 7539c2b16e40c92a wrote 135.4 ps at
       that point (1.6 % from the deck). The four groups with RESET_B
       held low moved, the most by 9.8 ps (SET_B to Q_N fall delay with
       CLK high, 2.5074 ns and 23.4 fF) and 9.7 % (its fall transition at
       2.5074 ns and 1 fF), and passed the unseen-point gate, whose direct
       runs use the same cases.
     - tests/test_second_simulation.py (all eight figures of both preset
       groups within 2 % of the separate deck)
   * - A8
     - medium
     - Refinement of the delay grid of sg13g2_sdfbbp_1 cannot finish. In
       its second round (2026-12-21) the new slew 1.8852 ns gave SET_B to
       Q_N fall with RESET_B released and CLK low, on 2.4 fF, a current
       vector that carries +0.03 uA to +0.11 uA against the fall from
       5.065 ns to 5.081 ns (peak -27.8 uA). Q_N stalls at 0.0062 V, just
       above the 0.5 % that ends the vector, while Q rises and pushes
       current back into it, so the point fails as row K4 requires and no
       grid that holds it can be written.
     - A vector ends at the last sample before its current turns back once
       the output has covered 99 % of its swing, which keeps the rule of
       row K4 for the voltage that OpenSTA integrates. No vector of the
       library had such a tail: the nominal library characterised again
       from the cache with this rule was byte-identical apart from its
       source fingerprint. Refinement then finished in its second round,
       9 by 13, with 0 of 308 midpoints beyond half the bound (worst 0.72
       of it). ``make`` on that grid passed every gate, and the worst
       playback slew of the library fell from 0.98 to 0.62 of its bound,
       but the library grew to 3.04 MB, which puts ``lib/`` over its
       3 MB, so the 7 by 10 grid stays and ``signoff/pending`` holds the
       refined one.
     - tests/test_ccs.py (the samples of that run end at 5.0589 ns with no
       current against the fall; a turn just before and just past 99 %);
       the refinement run of 2026-12-21
   * - A9
     - high
     - sg13g2_sdfbbp_1: after a scan load, SCE hold 10.3 ps optimistic; preset after preset
       with clear held, Q transition 7.6 % fast.
     - A partner history for every D, SCD and SCE probe, greatest limit written; preset and
       clear cases in two histories, slowest written.
     - tests/test_floating_nodes.py; the gate, corner and step checks of sg13g2_sdfbbp_1 of
       2026-12-24 (``plover constraints``)
   * - D4
     - low
     - A library reader names a timing group ``RELATED-PIN@WHEN`` only
       where the pin holds several groups of that related pin. If one of
       two split groups is left out of the library, the other is read
       under the plain name, and a check keyed by the card's name finds no
       table for it and fails.
     - Fixed with row E5: every group with a ``when`` is named by it, in
       the cards and in the readers, so a lone twin keeps its name. The
       failure had become silent once default groups took the plain name.
     - tests/test_ccs.py, tests/test_liberty.py (the left-out twin)
   * - D5
     - medium
     - sg13g2_sdfbbp_1 SET_B to Q, ``!RESET_B&CLK``: its histories' delays cross at 1.263 ns,
       slews 2.5 to 9.6 % apart; playback missed by 2.18 ps (6.01 %) in slew.
     - Vectors left out (``signoff/pending``); NLDM tables kept.
     - ``plover ccs --check playback``; tests/test_floating_nodes.py (strict xfail)
   * - W1
     - high
     - Plain regula falsi on a convex pushout keeps its failing end fixed.
       With clock-to-Q = 180 + 360/(s - 40) ps the 10 % limit is at 60 ps;
       from a bracket of 50 to 80 ps every step lands on the passing side
       (70, 65, 62.5 ...), and after 16 steps the bracket is still 10 ps
       wide, so the cap fires and the point fails. A test with a linear
       pushout converges in one step and cannot show it.
     - The secant step is the Illinois variant: the margin of an end that
       stays put twice in a row is halved, so the failing end moves.
     - tests/test_search.py (that pushout ends within 0.5 ps inside the
       cap, from a wide and a narrow bracket)
   * - W2
     - high
     - "Both ends switch" does not mean that the delay margin changes sign.
       A failing end that gives a runt pulse or an output that switches
       and flips back has a margin of the wrong sign or none, and a secant
       step then lands outside the bracket.
     - A secant step is taken only where both ends switch and their
       margins have opposite signs, and only when it falls strictly inside
       the bracket; the search bisects otherwise.
     - tests/test_search.py (a runt margin and a flip-back, every probe
       inside the bracket)
   * - W3
     - high
     - ``clockgate -pos CELL EN:CLK:GCLK`` instantiates CELL without
       looking for it in any library. With the CI sample, which has no
       clock gate, Yosys 0.69 printed "Converted 8 FFs." and no warning
       for the clock-enabled bank of designs/map_check.v, and the netlist
       named a cell that the library lacks. The ``-liberty`` route skips
       every cell marked ``dont_use``, which the kit's typical library sets
       on sg13g2_slgcp_1 and sg13g2_lgcp_1, so on that library it converted
       no flop and printed no "Selected rising edge ICG" line.
     - Every script of the mapping check reads the library with
       ``read_liberty -lib`` first and ends with ``hierarchy -check -top``,
       which stops on the unknown cell ("Module `\\sg13g2_slgcp_1'
       referenced in module `\\map_check' ... is not part of the
       design"). The clock-gate cell and its pins come from the library's
       ``clock_gating_integrated_cell`` and ``clock_gate_*_pin``
       attributes, and a library without them reports the bank as having
       no cell and runs neither route.
     - tests/test_mapping.py (the ``-pos`` route onto the CI sample stops
       at the hierarchy check and converts 8 flops without it; the CI
       sample reports no cell; a clock gate of our own is used by both
       routes; a route that gates nothing is a finding; on the committed
       nominal library both routes put sg13g2_slgcp_1 in front of all
       eight bits of the bank)
   * - B1
     - high
     - Every constraint point was searched by bisection from the kit
       table's range widened by 0.1 ns, 13.9 transients a point, so the
       constraints of sg13g2_dfrbp_1 took 95 % of its CPU time and the CI
       sample alone most of CI's 60 minutes. ``make bench`` at 802dff1 with
       8 workers on this project's machine: 12401 transients, 10303.7 CPU-s.
     - Searches run in three waves per table, later waves from a bracket
       placed by interpolating the limits of earlier waves (6 ps and 0.9 ps
       each side), with Illinois secant steps on the pushout margin (rows
       W1, W2). The same bench right after, at source fingerprint
       d190833521b67487: 6180 transients, 6.55 a constraint point, 5454.5
       CPU-s, 0.529 of the old. Every constraint of the nominal library
       stayed within 0.47 ps of the committed value. That missed the
       target of 40 %, and two more changes met it: one reference probe
       for all points of a table that share a related slew (row B6), and
       trapezoidal integration (row B5). ``make bench`` with 8 workers,
       802dff1 and then source fingerprint 474d78c7c36a39e0 back to back
       on a quiet machine (load average 0.37 before the second): 12401
       transients and 9645.8 CPU-s against 5488 transients, 5.74 a
       constraint point, and 3700.5 CPU-s, 0.384 of the old; wall time
       times jobs 1.03 times the ngspice CPU time. The pair again at
       source fingerprint 2675d75b89239d9e, whose shared reference is
       taken at the greatest slew (row B6), with nothing else of ours
       running: 12401 transients and 11010.3 CPU-s against 5495
       transients, 5.75 a constraint point, and 4420.9 CPU-s, 0.402 of
       the old, with the wall time times jobs again 1.03 times the CPU
       time. The same decks took 19 % more CPU per transient than in the
       first pair, and the old ones 14 % more, so this machine's speed
       moves by more than the margin. With the pairs at 0.384 and 0.402
       and the transients at 0.443 of the old, the target was taken as
       met within this machine's noise and its row left
       ``signoff/pending``. So did the 30-minute aim for CI, after a run
       on a clean clone of c6c547d passed in 19 min 38 s at 0.55 CPU-s a
       transient. CI's budget is kept in transients per stage from here,
       which ``.ci/run`` prints.
     - reports/bench_sg13g2_dfrbp_1.txt; tests/test_search.py (waves,
       placement, interpolation off the grid and in the last interval)
   * - B2
     - medium
     - Arc decks gave every init step 3 ns at every load, because an output
       on 300 fF needs that long to settle, so a point on 1 fF simulated up
       to 9 ns of init under the 10 ps step cap. Receiver decks and the
       receiver ramp check did the same on their 1 fF load.
     - An arc point's init steps last 10 ns per pF of its load, from 1 ns
       to 3 ns, and every output must stand within 0.5 % of its rail when
       the measured edge starts, or the point fails. Receiver decks and the
       ramp check take the steps of their load. Between 1 ns and 3 ns steps
       every delay and transition of the nominal library stayed within
       0.5 % or 0.5 ps; current vectors of 26 groups moved more, by up to
       2.1 ps at the 10 % or 90 % charge time against the reference time
       (worst against its allowance SET_B to Q_N fall of sg13g2_sdfbbp_1
       with RESET_B held low and CLK high, 2.0 ps at 0.6408 ns and 6.6 fF),
       because the 10 ps steps fall elsewhere on the edge; on
       sg13g2_dfrbp_1 they are RESET_B to Q_N rise and RESET_B to Q fall
       (both CLK levels) and CLK to Q fall, by up to 2.1 ps. One receiver
       table moved 0.92 % (row N3).
     - tests/test_cards.py (the step between its limits);
       tests/test_measure.py and tests/test_ccs_simulation.py (an output
       that has not settled fails its point); the comparison of the
       libraries in the run of 2026-12-21
   * - B3
     - medium
     - The searches of a run moved in lockstep, so the pool waited at the
       end of every round for its slowest deck, and the constraint phase
       waited for the end of the arc phase (wall time times jobs 1.53 times
       the ngspice CPU time at 6 jobs on a busy machine).
     - One pool of workers takes decks as they are given, longest first.
       Arc, capacitance and receiver decks are given at once and each
       table's rounds are given as its last round ends, so rounds of
       different tables overlap. The bench above: 1.03 at 8 jobs (the
       old code gave 1.02 on the same machine just before).
     - reports/bench_sg13g2_dfrbp_1.txt; tests/test_runner.py (longest
       deck first, results in the order given)
   * - B4
     - high
     - With the init steps scaled by the load, each current vector kept the
       time axis of its own run, whose measured edge starts later on a
       heavier load. OpenSTA interpolates the vectors of a table on one
       axis, and ``plover sta`` found both calculators timing every net of
       every cell 3.1 ns to 7.7 ns early (for example sg13g2_dfrbp_1 on the
       short net, rise: -3720.5 ps against 288.6 ps in ngspice). The charge
       and playback checks read each vector against its own run and passed.
     - Vector times and ``reference_time`` count from the start of the
       measured edge, so every vector at one slew has the same
       ``reference_time``.
     - tests/test_ccs_simulation.py (two loads with different init steps
       share one axis, against the hand value of half the ramp);
       ``plover sta`` in CI and in ``make``
   * - B5
     - medium
     - Every transistor-level deck integrated with gear at a 10 ps step
       cap. On twelve arc decks of sg13g2_dfrbp_1 drawn from the cache
       with a fixed seed (run of 2026-12-21), gear left 50 % and 20/80 %
       crossings up to 1.0 ps from a run with a 1 ps step and each
       output's charge over the measured edge up to 0.49 % from it; on
       twenty-four constraint decks, hold probes at 2.5 ns data slew were
       up to 2.5 ps from it. The trapezoidal rule at the same cap and
       ``trtol=1`` gave 0.7 ps, 0.01 % and 0.5 ps in 22 % less CPU time,
       with current waveforms no further from the 1 ps run than gear's.
     - Arc, constraint, capacitance and receiver decks use
       ``method=trap``; playback decks and the decks written apart from
       the templates keep gear. In ``make`` at source fingerprint
       2675d75b89239d9e, against the library of 9a2e13a, every delay and
       transition table of sg13g2_dfrbp_1 stayed within 0.5 % or 0.5 ps.
       Four of its constraint tables moved by more than 0.5 % or 0.5 ps,
       with the shared reference of row B6 as well: hold of a falling D
       at 33 points (by up to 1.41 ps at 2.5074 ns data slew, and 1.13 ps
       at 1.263 ns data and 1.885 ns clock slew), hold of a rising D at 20
       (up to 1.91 ps at 2.5074 ns data slew), setup of a falling D at 7
       (up to 0.62 ps) and recovery at one (0.53 ps). Setup of a rising D
       moved by up to 0.67 ps and removal by up to 0.82 ps, both inside
       0.5 %.
       Sweeps in 0.25 ps steps with a 1 ps time step (run of 2026-12-21)
       put the limit at -303.29 ps for that hold of a rising D (gear
       -306.54 ps, now -304.63 ps), -290.37 ps for the hold of a falling D
       at 1.263 ns clock slew (gear -292.37 ps, now -290.96 ps), 452.31 ps
       for recovery at 1.5741 ns and 80.8 ps (gear 453.17 ps, now 452.51
       ps) and 451.40 ps for setup of a rising D at 1.8852 ns and 143 ps
       (gear 451.92 ps, now 451.37 ps). Every new value is nearer the sweep
       than gear's, and the holds are still 1.34 ps and 0.59 ps below it
       (row C6). Eight current-vector groups of sg13g2_dfrbp_1 moved their
       charge by more than 0.5 % or their 10 %, 50 % or 90 % charge time
       by more than 0.5 % of the edge or 0.5 ps: CLK to Q and to Q_N, rise
       and fall, RESET_B to Q fall and RESET_B to Q_N rise at both levels
       of CLK. The largest moves are 2.4 ps (CLK to Q fall at 96.6 ps and
       39 fF, the 90 % time) and 1.2 % of charge (RESET_B to Q fall with
       CLK high at 329.4 ps and 1 fF), where gear and the 1 ps run
       differed. Over the four cells, 5 of 78 delay and transition tables
       moved by more than 0.5 % or 0.5 ps, the most by 0.72 ps (1.08 %,
       SET_B to Q rise transition of sg13g2_sdfbbp_1 with RESET_B held low
       and CLK high, at 2.5074 ns and 12.2 fF), and 10 of 18 constraint
       tables, the most by 2.04 ps (hold of a rising D on sg13g2_dfrbp_2
       at 2.5074 ns data slew). The tables were compared with a script
       kept outside the project; the vector groups in an earlier run of
       the same decks.
     - the libraries, reports and gates of ``make`` at the commit of this
       row; reports/bench_sg13g2_dfrbp_1.txt
   * - B6
     - medium
     - Each point of an ``edge`` table simulated its own reference probe,
       although the reference does not depend on the constrained slew:
       about one transient in seven of the constraint searches.
     - The points of one table and probe that share a related slew share
       one reference, simulated once at the greatest constrained slew of
       the table by the first wave that needs it; its failure fails every
       point that shares it. The reference delay drifts down by about
       0.03 ps for every ns by which the clock edge comes later (setup of
       a rising D on sg13g2_dfrbp_1 at 18.6 ps clock slew, run of
       2026-12-21, clock edges from 2 ns to 8 ns), and the greatest slew
       puts the clock edge latest, so where the drift runs that way a
       shared limit is no looser than the point's own. A first version
       took the least constrained slew, whose clock edge comes about 4 ns
       earlier: in ``make`` at source fingerprint 474d78c7c36a39e0 the
       corner check, whose sweep keeps a reference of its own at each
       point, then found 13 of the 18 tables 0.5 ps (one sweep step)
       optimistic at 2.5074 ns data and 18.6 ps clock slew, where the
       pushout is shallowest, and every other corner at 0.00 ps. With the
       greatest slew, ``make`` at source fingerprint 2675d75b89239d9e
       found 16 of the 18 tables at 0.00 ps on all four corners; recovery
       of sg13g2_dfrbp_1 and setup of a rising D of sg13g2_dfrbpq_1 are
       0.5 ps optimistic at 18.6 ps data and 2.5074 ns clock slew, where
       the drift of the reference delay was not measured. A written
       limit is the passing end of its 0.5 ps bracket, so these two
       corners are one sweep step on the wrong side; they stay inside the
       3 ps of the constraint gate, and this part of the row is open.
     - tests/test_constraint_driver.py (one reference per related slew, a
       garbled reference fails exactly the points that share it);
       tests/test_constraint_decks.py (the fastest and slowest data edges
       give the same reference within 0.1 ps)
   * - B7
     - medium
     - Every library and report named one source fingerprint, over the
       shared sources and every cell card. Adding the card of
       sg13g2_dlhq_1 therefore made the reports of all four cells before
       it stale, and ``make`` had to run every cell's checks again: the
       checks of the three sg13g2_dfrbp cells alone take 468 constraint
       gate points at about 10.7 CPU-s a deck (run of 2026-12-22), and the
       constraint gate of sg13g2_sdfbbp_1 would take 1728 decks at about
       16 CPU-s each.
     - A fingerprint covers the shared sources and the cards of the cells
       it is made from. ``plover characterise`` stamps the library with
       the fingerprint of its ``--cells``; each cell's checks write
       reports of their own under reports/plover_typ_1p20V_25C/CELL/,
       stamped with that cell's fingerprint, and ``make nominal
       CHECK_CELLS=CELL`` runs the checks of the named cells only. The
       fingerprint of every card is the one the writer stamps, so a
       library of every cell and the library-wide reports (mapping, kit
       error) are judged as before.
     - tests/test_reports.py (a fingerprint follows only the cards it
       names, the fingerprint of every card is the writer's, a cell with
       no card fails, a report of one cell is judged by that cell's card);
       tests/test_libraries.py (each committed library against the
       fingerprint of the cells of its command); the refined constraint
       grids of sg13g2_sdfbbp_1 (a change to that card alone) were taken
       in by ``make library checks library-checks
       CHECK_CELLS=sg13g2_sdfbbp_1``, which ran from the cache in about
       4 minutes of wall time, signoff included, with its delay grid log
       made again in 10 s, and left the other five cells' reports
       current
   * - B8
     - low
     - The kit error histograms submit the same deck twice where a
       default group and a group with a ``when`` share a side state
       (clear_clk_low of sg13g2_dfrbp_2). The second copy is taken from
       the cache only if the first has finished before it starts, so the
       CI stage counted 12 transients on a901695 and 14 on 4d4d052 and
       0370efe, with byte-equal reference CSV and report; a few transients
       are simulated twice.
     - None yet: one run of each distinct deck in a batch belongs in the
       runner, whose change makes every report stale.
     - reports/ci_times.md (the three runs)
   * - B9
     - high
     - ``make nominal`` from an empty cache takes far longer than the
       plan's 20 minutes and than the 240 minutes that row R9 allows a
       target. On 2026-12-23 the session began on a new machine with no
       cache, and ``make nominal CHECK_CELLS=sg13g2_sdfbbp_1 JOBS=8``
       characterised the six cells in 98.7 minutes (10,537 decks, 58,567
       transients, 40,918 CPU-s) before any check ran. The checks of
       sg13g2_sdfbbp_1 then took about 41,600 CPU-s: the quarter-step
       check 20,714, the constraint gate 14,880, the corner points 3,298
       and the unseen points 2,142 (the quarter-step check, corner points,
       receiver and OpenSTA checks ran first in a second copy of the tree
       beside ``make``, which then took them from the cache). The checks
       of the other five cells were not run, since their cards did not
       change; at the CPU-s a point of the bench report (29.5 for the
       gate, 41.2 for the quarter-step check) their 760 gate points and
       664 quarter-step points alone need about 50,000 CPU-s. A change to
       any fingerprinted source makes every report stale, so on a machine
       with no cache it calls for all of this, about 140,000 CPU-s or
       five hours on eight cores, which does not fit a session of 300
       minutes together with a CI run.
     - None yet. The deck changes that the supply sweep needs (every time
       step, window and init step times r(V)) leave every nominal deck
       byte for byte as it is, but they change fingerprinted sources, so
       they wait for a session whose cache holds the nominal runs, or for
       a narrower fingerprint. ``signoff/pending`` holds the figure (row
       plover:make:resumable).
     - the run of ``make nominal`` above; the characterised library was
       byte for byte the committed one apart from the new tables of row
       A5 and the template names, and the CI sample was byte for byte the
       committed one
   * - B10
     - medium
     - CI priced at 0.94 CPU-s a transient came to 50 min 3 s after the receiver states of issue
       39 added 403 transients to the CI sample (run of 6cceb82).
     - The CI sample's step check keeps one point (``--points slowest``): 39 min 51 s.
     - tests/test_constraint_driver.py; ``reports/ci_times.md``
   * - L1
     - medium
     - A Liberty file was parsed in five places, each with its own error
       handling: the kit header and the kit's constraint tables, the CCS,
       unseen-point and receiver checks with liberty-parser, and the
       mapping check with its own statement splitter and text slimming,
       because liberty-parser takes over 20 s on a library with current
       vectors. A garbled value in a check's library was reported as the
       first line of the parser's message, with no line of the file.
     - One reader, ``plover.liberty.reader``, reads every Liberty file into
       groups that keep their line, once per file in a command, and every
       complaint is a ``LibertyError`` naming the file and line. Timed once
       on this machine, it read the nominal library in 0.73 s and the kit's
       in 0.75 s.
     - tests/test_liberty_reader.py (every group and attribute of the CI
       sample against liberty-parser; garbled text, values and units each
       on their line)
   * - L2
     - low
     - Two parsers of Liberty boolean functions: ``plover.logic.evaluate``,
       used only by tests, read neither ``^``, the postfix ``'``, the
       constants nor two operands side by side, all of which the mapping
       check's parser read.
     - ``plover.liberty.function`` is the one parser, used by the mapping
       check and the function tests.
     - tests/test_function.py
   * - L3
     - medium
     - Import circles: ``measure`` imported ``ccs`` and ``receiver`` inside
       ``characterise``, while both took helpers from ``measure``; grid
       refinement took its direct runs from the unseen-point check, which
       took its probe points from refinement.
     - Characterisation moved to ``plover.characterise``, which nothing
       below the command line and refinement imports. Probe points and
       direct runs live in ``plover.probes``, below both users, and linear
       interpolation in ``plover.table``. The package is layered as the
       README's table shows.
     - tests/test_imports.py, which finds both circles and the three upward
       imports of ``measure`` on the tree of 03d0c58
   * - L4
     - low
     - The handlers of ``plover unseen``, ``constraints``, ``receiver`` and
       ``ccs`` repeated one shape, and ``plover unseen`` would pass a run that
       compared no point, where the others fail it.
     - One driver in ``cli.py`` reads the library, runs each cell, writes
       the CSV and summary and prints the worst figures; a check that
       compares nothing fails.
     - tests/test_cli.py, tests/test_receiver_check.py,
       tests/test_constraint_check.py
   * - L5
     - medium
     - No package was pinned, so a new release of any dependency could
       change what CI does on the next landing with no change here.
     - ``requirements.lock`` pins every package at one version, ``make``
       installs from it, and ``make lock`` makes it again.
     - tests/test_packaging.py (every package that ``plover`` and the tests
       import is pinned and installed at its pin; a missing or other pin is
       found)
   * - L6
     - low
     - A planted bug's patch names the file and lines it was written
       against. Moving ``plover/liberty.py`` left
       ``swapped_vectors.patch`` pointing at a file that no longer exists,
       and two other patches applied only with an offset, which signoff
       reports only when the fault runs.
     - The patches were written again against the moved files.
     - tests/test_fault_patches.py (every fault patch applies with no fuzz
       and no offset)
   * - C7
     - medium
     - The constraint gate's direct sweep ran the tables' own deck template
       with the same 10 ps largest step, so it could not see the step's
       error in a written limit. A bisection written apart from the
       templates (its own deck, a finer step, 0.25 ps resolution) found
       hold of a falling D on sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 2.25 ps
       above its limit at 2.36 ns data and 2.01 ns clock slew, where the
       gate had 1.00 ps, and setup of a rising D 0.5 to 1.0 ps below its
       limit at slow slews. Searches at 0.05 ps resolution (runs of
       2026-12-21, script kept outside the project) moved hold limits of
       sg13g2_dfrbpq_1 at 2.5 ns data slew by up to 0.63 ps between a 4 ps
       and a 0.5 ps step and by up to 0.20 ps between 2 ps and 0.5 ps.
     - A probe's largest step is 10 ps, cut in proportion to the slower
       of its two input slews above 0.5 ns (2 ps at 2.5 ns). The gate's
       sweeps take half of the tables' step at each point, and a gate run
       at a larger share is refused. ``plover constraints --points step``
       searches every grid point at the largest slew of either axis with
       a quarter of the tables' step and 0.1 ps resolution, started
       around the written value, against a 0.5 ps bound. A first rule,
       4 ps at 2.5 ns, missed that bound once, by 0.65 ps (hold of a
       rising D of sg13g2_dfrbpq_1 at 2.5074 ns data and 0.143 ns clock
       slew). With 2 ps, ``make`` at source fingerprint c488c229a0824eca
       found the 409 points of the step check within 0.47 ps, the 468
       points of the gate within 1.50 ps and its 72 corners within
       0.50 ps. Against the library of c6c547d, 10 of the 18 tables moved
       by more than 0.5 ps somewhere, hold of a rising D the most, by up
       to 1.81 ps towards the finer runs.
     - tests/test_constraint_decks.py (the rule on a fast and a slow pair
       of slews, each probe's step in its deck);
       tests/test_constraint_driver.py (the step check just past 0.5 ps
       both ways, a missing table, the gate refused at the tables' own
       step and run at half of it); ``plover constraints --points step``
       in ``make`` and CI
   * - C8
     - medium
     - The reference probe of a table point was shared by every point
       with its related slew and taken at the table's greatest
       constrained slew, which holds for a flop, whose clock-to-output
       delay does not follow the data slew. The setup of sg13g2_dlhq_1 is
       judged on the delay from the middle of the D ramp to Q, and that
       transparent delay grows with the D slew, so a reference at the
       slowest D would give every faster point a looser pushout limit.
       With that fixed, a trial library of the cell (2026-12-22) still
       missed the constraint gate at two points of setup of a falling D
       (rise constraint): at 39.3 ps D and 2.3 ns GATE slew the table
       gave 239.2 ps and the direct sweep passed from 235.2 ps, at
       60.1 ps and 2.09 ns 227.6 ps against 223.6 ps; the corner check
       missed at 18.6 ps and 2.5074 ns. The reference D edge was placed
       a window before the middle of the GATE ramp, so at a slow GATE it
       arrived after the latch had begun to close, and its delay was not
       that of an open latch.
     - Points of a ``latch`` criterion take a reference probe of their
       own, at their own slews; ``edge`` and ``pulse`` tables still
       share one reference along a related slew. The reference D edge of
       a latch point also ends a window before the GATE ramp starts: its
       offset adds half that ramp.
     - tests/test_constraint_driver.py (latch points have their own
       reference farther out for a slower D, an edge table of the same
       plan shares); tests/test_second_simulation.py (setup of a rising
       D at 96.6 ps slews against a bisection written apart from the
       templates, within 1 ps); ``make`` at source fingerprint
       32c737024cda76c4: 94 gate points of sg13g2_dlhq_1 within 3 ps
       (worst 1.00 ps), its 16 corners at 0.00 ps and 83 step-check
       points within 0.40 ps
   * - C9
     - medium
     - A constraint refinement of sg13g2_slgcp_1 on an earlier machine
       (2026-12-21, its log lost with that machine) kept missing by 28 to
       35 ps at midpoints of hold of a falling GATE, and one search, at
       0.70302 ns enable and 0.39192 ns clock slew, reached the 16-step
       cap. Near the point where the closing latch cuts the gated clock,
       its rise delay climbs steeply, and secant steps on that margin moved
       the bracket by 0.2 to 1 ps at a time although the Illinois weights
       halved the margin of the end that stayed.
     - Searches of the ``pulse`` criterion bisect and take no secant
       step; every other criterion searches as before, so the decks and
       tables of the flops are unchanged (their deck texts were compared
       before and after). This did not close the row: a constraint
       refinement of sg13g2_slgcp_1 with it (2026-12-22) passed seven of
       its eight tables within 1.49 ps in six rounds but still missed by
       28.33 ps at two midpoints of hold of a falling GATE (17 by 13),
       which row C11 explains. With the fix of C11, refinement from the
       seed grids passed all eight tables in its fifth round
       (2026-12-23), hold of a falling GATE at 13 by 11.
     - tests/test_search.py (a pulse search bisects, an edge search on the
       same margin takes secants); the refinement and constraint checks of
       row C11
   * - C10
     - low
     - At the kit's first point (18.6 ps on both slews), our setup of a
       rising GATE and SCE of sg13g2_slgcp_1 is 92.5 and 97.7 ps, the
       kit's 64.2 and 67.9 ps (44 % above it), while setup of a falling
       enable is 92.6 and 100.7 ps against the kit's 117.6 and 126.2 ps.
       Ours is about the same for both edges, as the enable must pass the
       same NOR gate and open latch either way; the kit's tables come from
       criteria of their own.
     - None: the difference is reported, not bounded, like every
       constraint difference to the kit. The kind test's bound (25 % or
       20 ps, meant to catch a factor of 2 or a swapped edge) is missed on
       these two tables, which stand as listed misses.
     - tests/test_constraint_kit.py (the two misses are expected and must
       still miss; the other six kinds of the cell and the four of
       sg13g2_dlhq_1 pass)
   * - C11
     - high
     - The same refinement, run again on 2026-12-22 with a line of its
       own code that printed every missed midpoint (on a scratch copy),
       missed at (2.48796, 0.0186) and (2.5074, 0.026377) ns, both next
       to the table's corner of the slowest GATE and the fastest CLK.
       There our search gave -322.19 ps, against -377.63 ps at 2.48796 ns
       and -379.57 ps at 0.034154 ns clock slew; a sweep deck written
       apart from the templates, in 10 ps steps, passed from -370 ps at
       all three points. The probe at -322.55 ps failed with
       ``pulse_min`` 1.07993 V: the deck takes the minimum of GCLK from
       its first 90 % crossing itself, so that figure is 0.9 of the
       supply give or take the interpolation at the crossing (1.080 to
       1.107 V over the probes of both points), and a passing edge fails
       by chance. It is not a step in the cell's limit: along the line of
       0.39192 ns clock slew, enable slews from 0.52 to 0.88 ns, the
       same sweep and our search agreed (-154 to -217 ps, one passing
       region at each point).
     - A dent is now a fall of GCLK back through 90 % of the supply after
       its first rise through it. The deck prints ``pulse_low``, the
       lowest simulated sample after the crossing time, which it compares
       as a vector; every such sample lies at or above 90 % unless GCLK
       falls back. ngspice's ``meas ... min from=`` starts on the first
       sample at or after ``from``, but ``$&tup`` passes the crossing time
       on as text with six significant digits (2.50741E-09 for
       2.50741234567e-9 in a run of 2026-12-23), which can place it before
       the last sample below 90 %, so that the minimum starts on a sample
       just below it; this accounts for 1.07993 V, though that probe was
       not run again. The
       criterion and the deck changed together, the separate bisection of
       tests/cases/slgcp_1_hold_point.sp counts samples below 90 % after
       the crossing in the same way, and the constraint grids of the cell
       were refined again from its seed grids.
     - tests/test_constraint_decks.py (the pulse lines in ngspice on a
       source sampled every 40 ps: no dent, a dent 5 mV above and one
       5 mV below 90 %); tests/test_criteria.py (``pulse_low`` just past
       90 % both ways); tests/test_second_simulation.py (the separate
       bisection); ``plover refine --tables constraint`` of sg13g2_slgcp_1
       from its seed grids (2026-12-23), which passed in its fifth round
       with every midpoint within 1.49 ps, hold of a falling GATE
       included, and the constraint gate, corner and step checks of
       ``make nominal`` on its eight tables
   * - C12
     - medium
     - The quarter-step check searched every probe of an edge with
       several probes from a bracket around the written value, which is
       the greatest probe's limit. A probe whose own limit lies further
       below than its widenings reach (about 11 ps) ended with "every end
       passes" and failed its point: 53 of the 415 points of
       sg13g2_sdfbbp_1, every one on hold of SCE, in ``make nominal`` of
       2026-12-23. The gate already let such a probe lie below its sweep.
     - A probe of a multi-probe edge whose last bracket passes at both
       ends lies below and does not decide the point, as in the gate. The
       point still needs another probe's limit; a point whose every probe
       lies below (the written value too high) has no limit and fails, and
       a probe that fails at both ends is a failure. The check pairs each
       failed search with the failure that the search driver returns for
       it by their order; since 2026-12-23 it stops where the counts
       differ or a failure names another search's table, point or reason,
       instead of relying on that order unchecked.
     - tests/test_scan_constraints.py (the lesser probe 30 ps below in
       both orders of the probes; every probe below; a written value
       30 ps too low; failures in the wrong order or one short)
   * - E1
     - high
     - Read beside the kit's library, the CLK to Q groups of the three
       sg13g2_dfrbp cells carried ``when : "RESET_B"``. OpenSTA warned
       1111 "Reg Clk to Q not found" in both directions, and
       ``write_sdf`` gave every flop ``(COND RESET_B == 1'b1 (IOPATH CLK
       Q ...))``, while the kit's Verilog model has ``(posedge CLK => (Q :
       D))`` with no condition, so no specify path receives the entry
       (gcd from OpenROAD-flow-scripts, 35 sg13g2_dfrbpq_1).
     - An arc that exists in one state only carries no ``when`` or
       ``sdf_cond``, as the kit writes it. The scan flop's clock arcs name
       SCE alone, as its model's ``if (SCE == 1'b1)`` does.
     - tests/test_kit_beside.py (gcd, map_check.v and sdf_cells.v; a
       copy of the library with the old ``when`` must fail);
       ``plover beside`` in ``make``
   * - E2
     - high
     - An arc written once for each level of CLK (or of SCE or RESET_B) had
       no group without a ``when``. The kit's unconditional clear and
       preset groups found no counterpart, the models' ``(negedge
       RESET_B => (Q : 1'b0))`` received only COND entries, and a tool that
       ignores conditions had no arc.
     - Each such arc gains a default group with no ``when``, placed before
       its state-dependent groups, holding the slowest delay and
       transition of their states at each point. Its vectors come from the
       slowest state's run, which brings back row D3 on the clear arcs of
       the sg13g2_dfrbp cells: playback missed by 7.16 ps (15.60 %) in slew
       on RESET_B to Q_N of sg13g2_dfrbp_1, and by 2.38 ps (9.76 %) and
       7.90 ps (27.39 %) on RESET_B to Q and Q_N of sg13g2_dfrbp_2, and,
       once they took two states (row E3), by 4.00 ps (12.97 %) and
       4.65 ps (6.44 %) on SET_B to Q and Q_N of sg13g2_sdfbbp_1. Those
       five defaults keep their NLDM tables and leave their vectors out
       (``[default]`` sections of the cards, ``signoff/pending``); the
       other five passed the playback check.
     - tests/test_cards.py, tests/test_measure.py (the default takes the
       slower case in either order); ``plover unseen``, ``plover ccs`` and
       ``signoff run`` in ``make``
   * - E3
     - high
     - The default preset groups of sg13g2_sdfbbp_1, taken over all four
       states, held the states with RESET_B held low, which ``signoff``
       1.6c does not simulate. Its arcs check failed
       ``slew/SET_B-Q/rise/between`` (table 50.58 ps, ngspice 47.9 ps,
       +5.6 %) and ``slew/SET_B-Q_N/fall/between`` (77.29 ps against
       65.46 ps, +18.1 %), and a missed slew cannot be pending.
     - The two defaults take the states with RESET_B released
       (``whens`` in the card, with its reason), as the kit's default
       groups do (63.76 ps at the same point); the held states keep their
       own groups, which ``plover unseen`` compares with direct runs
       (row A6). ``signoff`` then passed 254 of 254 arc items.
     - ``signoff run signoff/nominal.toml`` (arcs check)
   * - E4
     - critical
     - The plan for this check read our library first and the kit's
       after it. OpenSTA then links each instance to our cell but
       calculates its delays and checks from the cell of the same name in
       the library read last, group by group: on designs/sdf_cells.v
       every one of the 43 SDF entries of our cells equalled the kit's
       library alone, and on gcd the minimum period was the kit's
       (3.0985 ns) to the picosecond. A check that the registers link to
       our library passed while no table of ours was used.
     - The kit's library is read first and ours after it. The check
       compares, on a design of our cells alone, every SDF entry with the
       SDF written from our library alone, and names each entry that comes
       from the kit's cell with its cause (``min_pulse_width``, the
       left-out constraint tables). The README gives the order, for
       OpenSTA and for OpenROAD-flow-scripts (``ADDITIONAL_TYP_LIBS``).
     - tests/test_kit_beside.py (equal entries, and the other order
       giving the kit's); ``plover beside`` in ``make``
   * - E5
     - medium
     - With default groups, row D4 became silent: if one split group and
       its default are left out, the reader named the lone twin by the
       plain name, which is now the default's, so ``plover unseen`` would
       compare the twin's table with the slowest of both levels. Signoff's
       reference rows with a ``when`` that the card does not write fell
       back to the default arc.
     - Every group with a ``when`` is named ``RELATED-PIN@WHEN``, in the
       cards and the readers, as in ``signoff``'s reference CSV; the
       histograms refuse a name that the card does not hold.
     - tests/test_ccs.py, tests/test_liberty.py, tests/test_scan_card.py
   * - E6
     - low
     - The first causes of ``plover beside`` excused every missing check of
       a cell with any constraint left out, and had no cause for an arc
       left out of the library, so leaving one out and listing it would
       fail the check.
     - Causes are keyed by cell, constrained pin and kind of check, or by
       arc, and each takes its ``signoff/pending`` row from the reason in
       the card, which must name it.
     - tests/test_kit_beside.py (unequal pins and kinds, both directions
       of each warning)
   * - E7
     - low
     - OpenSTA 3.1.0 writes no SDF entry for ``non_seq_setup_rising`` and
       ``non_seq_hold_rising``, from the kit's library too, so the
       ``$setuphold`` of SET_B against RESET_B in the scan flop's model
       receives none.
     - Now that the scan flop's twelve constraint tables are written,
       ``plover beside`` counts the two unmatched entries of each
       instance under a cause of their own, OpenSTA's, with the row
       ``plover:sdf:non_seq`` of ``signoff/pending``, and only where our
       card writes that non-sequential pair. The row does not start with
       'tool:', which is kept for ``signoff`` itself; any other unmatched
       check is still a problem.
     - tests/test_kit_beside.py (a written pair has the cause for SETUP
       and HOLD; the pair the other way round, a RECOVERY of the same
       pins, a check against CLK and another cell have none, and so has
       a value taken from the kit's cell);
       ``reports/beside_plover_typ_1p20V_25C.md``
   * - E8
     - medium
     - Kit's library first, with a SPEF: ``ccs_ceff`` and ``prima`` stop with errors 1700 and
       1720, since the kit's library has no ``voltage_map``.
     - README says so; only ``dmp_ceff_elmore`` runs there.
     - OpenSTA run of 2026-12-24 on the pi-model netlist and SPEF of ``plover sta`` for
       sg13g2_dfrbp_1, kit's library first (script not kept)
   * - L7
     - low
     - liberty-parser, which the specification names, served only the
       tests, while every Liberty file of the flow was read by a tokenizer
       of our own (324 lines in ``plover/liberty/reader.py``).
     - ``plover.liberty.reader`` is a layer over liberty-parser with the
       interface and caching it had. liberty-parser keeps no line for a
       group or attribute, so a syntax error names the line at which it
       stopped and a semantic error names the cell, pin and group. The
       layer takes the backslash and line end out of a continued string,
       which liberty-parser keeps and the kit's statetables use. Every
       group, attribute and value of the kit's six libraries and of ours
       read as before, apart from the names of row L8. The nominal
       library took 0.57 CPU-s to parse with the tokenizer and 1.42 CPU-s
       with liberty-parser (least of three reads each, 2026-12-21). Made
       again from the cache at source fingerprint fcc1d1830f64d076, every
       library and report of ``make`` and the grid report were
       byte-identical to those of the tokenizer at c488c229a0824eca apart
       from the fingerprint.
     - tests/test_liberty_reader.py (every group and attribute of the CI
       sample, garbled text with its line, a missing or garbled attribute
       with its group, the kit's statetable on one line)
   * - L8
     - low
     - liberty-parser 0.0.29 reads an unquoted name that starts with a
       digit and ends with a letter as a number with a unit, and Python
       reads ``0_1`` as 1, so the kit's wire loads ``0_1k`` and ``0_5k``
       in ``wire_load_selection`` come back as ``1.0k`` and ``5.0k``.
     - None. No part of the flow reads wire loads, and none of our
       libraries writes such a name.
     - tests/test_liberty_reader.py (strict xfail on
       tests/cases/wire_load_names.lib)
   * - V1
     - high
     - A whole-cell sweep as one unit of work: sg13g2_dfrbp_1 at 5,495
       transients a step would take about 53,000 CPU-s for twelve steps,
       110 minutes on eight cores and 442 on two, and a session that stops
       at 0.85 V on a new machine has lost the cache and starts again from
       1.20 V.
     - ``make sweep CELLS=... STEPS=...`` runs a block of steps; a step
       whose upper neighbour is not cached starts its searches by the
       first-wave rule; blocks are sized from the measured cost a step.
     - not built yet
   * - V2
     - medium
     - Per-step libraries are never durable, yet six cells filled by six
       runs on different machines would have to be simulated again to
       assemble one step.
     - No later part reads the sweep libraries: the variant libraries and
       the study are built from the committed r(V) and grids, and the
       per-cell sweep reports are the committed record.
     - not built yet
   * - V3
     - high
     - Step grids recorded in the cell card change the fingerprint of
       every committed library, since it hashes ``cells/*.toml``, so one
       cell's sweep would make the nominal library, the CI samples and
       every report stale.
     - Every sweep file lies under ``cells/sweep/``, which neither the
       fingerprint's ``cells/*.toml`` nor the card loader reads. r(V) is
       in ``cells/sweep/steps.toml``, not in ``cells/sweep.toml`` as the
       plan has it: that name matches ``cells/*.toml``, so the card loader
       would read it as a cell card and the fingerprint of every report
       that names no cell would hash it. The sweep grids go to
       ``cells/sweep/CELL.toml``; each sweep library's own fingerprint is
       not built yet.
     - tests/test_libraries.py (sweep files leave the nominal fingerprint
       unchanged, and the card loader reads no steps file); the grid
       files and the sweep fingerprint are not built yet
   * - V4
     - high
     - CI priced at 0.5 CPU-s a transient: a 0.60 V sample with every arc,
       the variants, the defect study and more signoff corners reach about
       58 minutes, and a monotonic test between 1.20 V and 0.60 V samples
       sees delays nine times apart.
     - The 0.60 V sample keeps the clock-to-Q arcs and one constraint
       table; each stage is added with its minutes at the slowest speed; a
       planted fault whose 0.60 V decks keep the nominal supply must fail
       the monotonic test.
     - not built yet
   * - V5
     - high
     - r(V) measured in every sweep: a code change that moves one
       clock-to-Q by 0.1 ps changes r(V) in its fourth digit, and with it
       every deck's step, window and init length, every cache key and the
       constraint bound.
     - ``plover scale`` measures r(V) once, from the reference arc deck at
       each step with the card's init steps ten times longer (at 0.60 V the
       clock-to-Q of about 2.5 ns outlasts the card's 1 ns init step at
       23.4 fF, and a deck with the card's init ended with Q unset), and
       writes it rounded to three significant digits into
       ``cells/sweep/steps.toml``. The run of ``plover scale`` committed
       there gave 270.4 ps at 1.20 V and 2467.4 ps at 0.60 V (r = 9.12;
       the plan's 280 ps and 2572 ps came from its own planning decks).
       Decks and bounds rendered from it are not built yet.
     - tests/test_sweep.py (r(V) measured again at 0.60 V and 0.90 V within
       1 %, a case just past 1 % both ways, a missing, garbled, incomplete
       or non-falling steps file)
   * - V6
     - low
     - The top slew row of step V (2.51 ns times r(V)) always lies above
       the range of step V + 50 mV, so a monotonic test that compares only
       inside the other step's range never sees 10 of 70 points of a 7 by
       10 table.
     - ``plover.checks.monotonic`` compares every grid point of each step
       with the other step both ways round: interpolated where the point
       lies inside the other's range, and against a direct run at the
       other step where it lies outside (the lower step's top rows and the
       upper step's lowest). A table that only one step holds fails.
     - tests/test_monotonic.py (off the grid in both axes and in the last
       interval, a value equal to the other step's and one just above it,
       the top row against a direct value, the least margin in both
       orders); not run on sweep libraries yet
   * - V7
     - low
     - A step left out for a cell that the pipeline uses leaves the study
       without a library at that step, while Algorithm 1 assumes 13 steps.
     - The operating set is the steps at which every pipeline cell has a
       library; subset counts follow it.
     - not built yet

The first review found the rest of the plan sound. The chain from deck to
NLDM table holds for sg13g2_dfrbp_1 clock-to-Q, and the CCS sign and time
conventions match what OpenSTA reads. The pin-level receiver capacitance
group is correct. A 30-point CCS vector meets the 3 % charge bound, and a
0.5 ps bisection step is fine enough for the 3 ps constraint bound. Its
finding that the kit's 7 by 7 delay grid stays within the bound between
points (worst 0.77 of it) does not hold against direct runs (row P1).
