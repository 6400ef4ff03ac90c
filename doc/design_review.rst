.. ----------------------------------------------------------------------------
.. design_review.rst    findings on the plan and where each is covered
.. ----------------------------------------------------------------------------

==========================
Design review of the plan
==========================

1. Findings on the plan
=======================

One review of the plan took place before any design work. The table below keeps each
finding with its severity, the fix or the reason for none, and the test or run
that covers it. Where nothing covers a finding yet, the table says so and names
the step of the plan's order of work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A VDD track beside the weakly held wire carries a third of its
       capacitance, so a 100 mV supply step moves the wire by 27 to 43 mV.
     - high
     - Both neighbours of the wire are VSS shields in the layout of
       ``swing_link``, and the pi3 model couples its sidewall capacitance to
       the neighbour ports, which every bench ties to vss.
     - ``tests/test_wire.py`` (coupling of the generated pi3 into each
       neighbour against the kit reader), and the psrr step and ripple rows,
       whose bench joins the driver and receiver through the coupled pi3, at
       every corner in ``signoff run``. The pi3's total against the
       extraction of the drawn wire is held by ``make pi3check`` in CI, and
       the drawn link's own psrr rows run in ``signoff run`` (finding 14).
       In the winner's layout the wire's neighbours along the run are the
       two VSS shields, ``layout/swing_link.py`` stops with an error where
       Metal2 lies within 8 um of the run, and the cells' rails run at their
       top and bottom edges, away from the wire pads. ``make drawncheck``
       holds the drawn length between the pins. The psrr rows on the
       extracted winner miss at ss_cold and ss_hot (signed-off link
       document, section 4), and the drawn link's psrr rows are met.
   * - 2
     - The wire corners of the specification reach no element of the
       extracted link, which is extracted once at the typical variant.
     - high
     - The benches join the extracted driver and receiver through
       ``benches/wire_pi3.sp``, whose values follow ``wire_r`` and ``wire_c``.
     - ``tests/test_wire.py`` (the pi3 at each variant against the kit's
       low, typical and high rules). The pi3 at the typical variant is held
       to Magic's extraction of the drawn wire by ``make pi3check`` in CI
       (finding 15). The drawn wire itself is simulated at its typical
       extraction only.
   * - 3
     - A full search at every corner costs about 35 hours on 8 cores.
     - medium
     - Four search corners, a 48-bit pattern and count budgets.
     - Yes. The four search corners are the tool's search set
       (``tests/test_corners.py``), and no ngspice run of the tool has a
       time limit. ``misa-swing size`` judges a candidate on them with the
       48-bit search pattern (``tests/test_evaluate.py`` holds its longest
       runs and the edge after each) and budgets by counts (120 trials and
       8 generations of 24 by default). The short search's report
       ``runs/size_short/report.md`` records trials, simulations and CPU
       time.
   * - 4
     - The 12-run Plackett-Burman screen aliases interactions and has runs
       with no defined delay.
     - medium
     - Fold-over to 24 runs, responses defined in every run, Lenth's
       pseudo standard error.
     - Yes. ``misa-swing screen`` folds pyDOE3's 12-run design over to 24
       runs; ``tests/test_screen.py`` holds the matrix to the printed
       Plackett-Burman generator, checks balance, orthogonality and the
       negated fold, recovers two effects of unequal size and opposite sign
       exactly from a synthetic response with a collapsed run, ranks in both
       orders and on a tie, holds Lenth's PSE and ME to figures worked by
       hand, and fails a run with a missing or garbled response or a wire
       that does not move. The delay response is the prbs bench's
       ``wire_delay_ps``, which ``tests/test_post.py`` holds to a first-order
       RC edge and keeps finite for a 30 mV swing. The mismatch factor is
       none against one seed-1 sample; the same test runs two rows twice with
       one seed and once with another. Runs ``screen_mj`` and ``screen_ddc``:
       the DDC collapses in runs 7, 10 and 24 and the screen goes on; the top
       factor of each response agrees with a direct pair of simulations
       (ratios 0.87 to 0.97). The delay response reads short in a collapsed
       run (Plackett-Burman screen, section 5).
   * - 5
     - MJ has no feasible point under the full constraints, and a
       non-switching candidate would stop the search.
     - high
     - Own objective for the MJ hand sizing, explicit figures for a
       non-switching candidate. A search candidate that ngspice cannot
       solve, in its batch deck and again alone, is an unsolved candidate,
       and the search stops only on the counts of finding 28, an unsolved
       hand point or a failed verify deck. Verify, the screen, the studies
       and sign-off stop on any deck error.
     - In part. ``tests/test_runner.py``: a deck that ngspice rejects, an
       unparsable printed line, a missing figure and a log with an ngspice
       error each stop the step, and a link whose dout never switches is an
       infeasible candidate with 254 bit errors and no edge as its delay.
       ``tests/test_aggregate.py``: a non-switching corner makes the
       candidate infeasible. The MJ hand sizing states its own objective
       (MJ hand sizing document, section 2, and the ``[objective]`` table of
       ``design/mj_hand.toml``), and ``tests/test_mj_hand.py`` runs the hand
       point at tt and holds it to every limit of that objective.
       ``tests/test_evaluate.py``: a candidate whose dout never switches is
       infeasible through the search's evaluation with its figures saying
       so, and a corner whose decks ngspice rejects makes the candidate
       unsolved, with ngspice's message, after each deck ran once more
       alone. The stop of the search is covered under finding 28.
       ``tests/test_search.py``: an empty
       feasible set names the least-violating point of each topology and
       its violated rows. The MJ reproduction uses exactly the hand
       objective (run ``size_mj_reproduction``, MJ hand sizing document,
       section 6); its diode widths miss (``signoff/pending``).
   * - 6
     - The first own driver's held high level falls below its held low level
       at ff and 125 degC.
     - high
     - A DC level study chooses the own driver's level scheme.
     - The own driver's level study (its document, section 3) with its
       three recorded attempts, ``python -m misa_swing.levels`` on
       ``tests/cases/grd_levels/attempt1.sp`` to ``attempt3.sp`` and on
       ``design/grd.toml`` (runs ``grd_levels_attempt1`` to ``3`` and
       ``grd_levels``). ``tests/test_levels.py`` holds the third attempt's
       held level at tt to a load line of the kit's device currents and
       plants swings of 0.34 and 0.66 V, which are reported outside.
   * - 7
     - A held level drifts for microseconds, so an idle figure taken a few
       nanoseconds after an edge reads a wrong state.
     - high
     - The idle rows are taken at the DC operating point, and
       ``hold_errors`` requires dout to equal din there.
     - ``benches/idle.sp`` at every corner in ``signoff run``. For the own
       driver, the level study solves the held levels at the operating point
       and ``python -m misa_swing.rxcheck longhold`` holds each level for
       20 us at ff_hot and ss_cold (run ``grd_long_hold``).
   * - 8
     - The wire's held low level turns on an NMOS gated by it, and no fixed
       receiver threshold fits every corner.
     - medium
     - A receiver threshold referenced to a replica of the driver's
       low-level device.
     - The tracking receiver of ``design/grd.toml``, whose common-gate reset
       device is biased by a copy of the driver's clamp stack (same type and
       body connection), and ``python -m misa_swing.rxcheck thresholds``
       (run ``grd_rx_thresholds``), which sets both input thresholds against
       the held levels at every corner. ``tests/test_rxcheck.py`` holds the
       ramp thresholds at tt to a DC sweep within 10 mV. The level study
       reads the receiver's current apart in both held states, ss_cold and
       fs_hot included. The first link keeps its fixed-threshold receiver.
   * - 9
     - ``signoff run`` on the converter, which has only stretch rows, stops.
     - high
     - The converter is not given to ``signoff run``.
     - Not yet covered: the converter is not built (step 9).
   * - 10
     - A pending row under which nothing fails makes sign-off fail.
     - medium
     - Rows keyed ``swing_link:`` only for items that fail now; unbuilt parts
       under ``todo:`` keys.
     - ``signoff run`` in CI with the printed ``signoff/pending``.
   * - 11
     - The diode fault may not be caught at ss_cold for a ground-referenced
       driver, and the wire had two names.
     - medium
     - The fault's row and corner follow the winner. One net name ``wire``,
       labelled at both ends of the drawn wire.
     - The one net name and both labels: LVS of ``swing_link`` in
       ``signoff run``. The diode fault's patch is built
       (``tests/faults/diode_halved.patch``, the winner's clamp at half
       width). It moves swing_max, the row the winner's swing leaves, from
       0.575 to 0.669 V at tt and from 0.696 to 0.776 V at ss_cold on the
       extracted link, but swing_max already fails without it, so it has no
       ``[[fault]]`` entry yet and stands in ``signoff/pending`` as a listed
       miss with those figures.
   * - 12
     - At minimum width the wire's own RC delay reaches the delay limit.
     - medium
     - The wire width is bounded at 0.4 um or more on Metal3 to Metal5.
     - ``design/search.toml`` bounds the wire width at 0.4 um on Metal3 to
       Metal5 and 1.64 um on TopMetal1; ``tests/test_space.py`` refuses a
       0.3 um bound on Metal3 and loads 0.4 um.

2. Findings on the first change
===============================

The plan was changed after the first link, and one more review worked cases
through the change on the kit's Magic rules. The table below keeps each of its
findings with the fix in the plan and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Between about 1.6 and 8 um of spacing the extractor's shielded total
       lies below the isolated wire's (111 fF against 138 fF for 2 mm of
       Metal3 at 4 um), so a pi3 that copies it is no bound.
     - high
     - The pi3's total is never less than the isolated wire's at the same
       variant, the shortfall going to the ground share.
     - ``tests/test_wire.py``: the pi3 total at 4 um and 8.1 um against the
       wire alone at every variant, and the 26.3 fF shortfall added to ground
       at 4 um. The shielded fringe itself is checked against a hand value in
       ``tests/test_kit.py`` and against Magic on 198 straight wires in
       ``tests/test_fringe_table.py``.
   * - 14
     - A supply strap drawn across the wire is seen by no pi3 bench.
     - medium
     - The psrr benches also run on the extracted ``swing_link``, and the
       extracted ``wire`` to ``vdd`` capacitance is reported.
     - Rows ``drawn_psrr_step`` and ``drawn_psrr_ripple`` in
       ``signoff run``, and ``drawn_c_vdd_ff`` printed by ``make pi3check``
       in CI. The supply straps were also moved onto the wire's metal
       beyond the shields, and the layout script refuses any lower metal
       within 8 um of the run.
   * - 15
     - A two-sided 10 % test passes a pi3 lighter than the drawn wire.
     - medium
     - The pi3 must hold at least the drawn wire's R and C and at most 10 %
       more.
     - ``make pi3check`` in CI, on the extraction of every commit.
       ``tests/test_pi3check.py`` plants models at 0.95 and 1.12 of the
       drawn C and at half its R, which fail, and one at 1.05, which passes.
   * - 16
     - A delay comparison against the extraction passes a pi3 of any section
       count, and a drawn-link bench may read the wire at the driver's end.
     - low
     - The pi3's step delay is held to a 50-section ladder within 3 %, and
       the drawn-link bench reads the receiver's end and names that node.
     - ``make pi3check`` (ladder ratio, and the receiver's input node of the
       extraction against the node the drawn decks read).
       ``tests/test_pi3check.py`` rejects a pi1 of the same totals and holds
       the ladder to 0.3787 RC.

3. Cases from the second review
===============================

Three more cases were raised by reading the plan. Each was run on the first
link as the shortest simulation that would show it. The table below gives the
outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Change
     - Covered by
   * - 1
     - No bench sends a single bit after a long hold, so the first bit after
       an idle bus could be lost while every row passes.
     - A new bench starts two links from the DC operating point, din held
       high and held low, and sends one bit of the other level and 32 bits
       of PRBS7.
     - Rows ``hold_first_errors`` and ``hold_first_delay`` of the project's
       configuration, at every corner. The case held in part: the first link
       keeps the first bit wherever its PRBS run works, but the first edge
       after a hold is its slowest edge (746 ps against 635 ps at tt).
   * - 2
     - No binding row covers mismatch.
     - Bit errors and held bits are checked over fixed-seed mismatch samples
       at ss_cold, ff_hot, sf_cold and fs_hot. The rule of 3 sigma of margin
       between the receiver threshold and each wire level belongs to the
       search, which is not built yet.
     - Rows ``bit_errors_mismatch`` and ``hold_errors_mismatch`` of the
       project's configuration. The samples split at sf_cold (two of six
       lose no bits, four lose 128), so the receiver threshold lies within
       mismatch of the wire's levels there, a spread that the mean-model
       rows alone do not show. The search rule stands in
       ``signoff/pending``.
   * - 3
     - Delay and energy are defined with no load on dout and no stated input
       buffer.
     - Every bench drives din from a two-inverter buffer of kit devices on
       its own supply (1/2 um, then 2/4 um) and loads dout with 20 fF. The
       buffer's energy is not counted in the link's energy.
     - The decks under ``benches/``. The datasheet entry for the load and
       din's capacitance is not built yet and stands in ``signoff/pending``.

4. Findings on the second change
================================

The plan was changed after the baselines and three probes of receivers and
of the own driver. One reviewer worked cases through the change with short
ngspice runs. The table below keeps each finding with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With din held low a boost gate charged only by a pulse floats and
       parks where the boost fights the pull-down.
     - high
     - Every internal node of the driver is driven in both held states, the
       boost gate held at vss by the pre-driver for a whole low bit.
     - The ``grd`` template holds the boost gate with an NMOS gated by
       din_b. The level study prints every internal node in both held
       states at all seven corners (run ``grd_levels``, sections 8 and 9),
       the boost gate within 0.06 mV of vss with din held low.
   * - 18
     - A receiver gate held by a replica bias mirrors it, and a coupled gate
       caps the edge-to-static current ratio.
     - high
     - Every device whose DC gate lies within about 0.2 V of its threshold
       counts in the idle budget, and the receiver study works out each
       scheme's on-to-off ratio before it is built.
     - The idle bench supplies driver and receiver from their own sources
       and prints every internal node with din held high and low. The
       receiver study works out the on and off currents of each wire-side
       device at ff_hot and fs_hot (``tests/cases/receiver_study``, receiver
       study section 3) before the armed receiver, and the level study reads
       the receiver's current apart (run ``grd_kick_levels``).
   * - 19
     - A coupled path carries no DC, so the first edge after a long hold, or
       after one opposite bit between long holds, is lost.
     - high
     - The held state is set by a DC path from the wire at both levels, and
       the first edge after a long hold must be as fast as one inside a run.
     - In part. ``python -m misa_swing.rxcheck longhold`` runs each held
       level for 20 us, then one edge, and the single opposite bit between
       long holds, at ff_hot and ss_cold (run ``grd_long_hold``). The level
       study started from ``.nodeset`` guesses of the wrong latch state and
       of both latch nodes at vdd / 2 (``--start wrong`` and ``--start mid``,
       runs ``grd_levels_wrong`` and ``grd_levels_mid``) loses no held bit.
       The hold bench holds the pulse cases (held high, one 0, then 1, and
       held low, one 1, then 0) to the delay limit
       (``tests/test_post.py``), and the armed receiver's first edges are
       within it at the sign-off corners (run ``rxstudy_link_armed``). The
       armed receiver's wrong and mid-rail starts lose no held bit (runs
       ``grd_kick_levels_wrong`` and ``grd_kick_levels_mid``).
   * - 20
     - The plan costed a candidate at a third of its measured CPU time.
     - medium
     - The budget is restated from measured CPU per bench.
     - Each size run evaluates a timed batch of eight candidates first and
       reports the CPU per candidate of each bench and the expected CPU of
       the search (``runs/size_short/report.md``, section 1).
   * - 21
     - A resumed search miscounts trials and restarts its samplers.
     - medium
     - The trial count is a total and every resume point is recorded.
     - ``tests/test_search.py``: a search on a synthetic objective stopped
       after 5 of 12 trials and resumed ends with 12 finished trials, its
       stale trial marked failed and asked again with its own parameters;
       NSGA-II stopped inside generation 2 restarts after generation 1. The
       report lists every resume point.

5. Findings on the overshoot link
=================================

The plan was changed again after two more probes, and one reviewer reran the
probe's decks with one change each. The table below keeps each finding with
what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With 20 fF on dout the probed link misses the delay row at five
       corners.
     - high
     - Every study run loads dout with 20 fF, and the output stage is
       tapered.
     - Every bench and study deck of the tool loads dout with 20 fF. The
       armed receiver drives dout from the latch through armed drivers and
       meets the delay row at the seven sign-off corners (run
       ``rxstudy_link_armed``), not yet verified (``signoff/pending``).
   * - 23
     - The probed latch receiver holds wrong DC states because its
       common-gate reset conducts backwards into a low node.
     - high
     - The receiver's topology fixes the held state at DC.
     - In part. In the tracking receiver each latch node is pulled down by
       its own wire-side device and held up only by a weak PMOS, and the
       restore devices are off in both held states. The level study finds
       no held bit lost at any corner and supply (run ``grd_levels``), also
       from a wrong and a mid-rail start (runs ``grd_levels_wrong`` and
       ``grd_levels_mid``). The vdd ramp with din held high and low
       (``python -m misa_swing.rxcheck powerup``, runs ``grd_powerup`` and
       ``grd_kick_powerup``) ends with no held bit lost and within 1 uA at
       the seven corners.
   * - 24
     - The reset device's width, length and bias trade the fall at ss_hot
       against the long-hold leakage.
     - medium
     - Both figures are reported side by side from one sweep.
     - ``python -m misa_swing.rxstudy sweep`` and its tests
       (``tests/test_rxstudy.py``). The sweep of the armed receiver's reset
       width and bias reports the fall at ss_hot beside the held-high
       current at ff_hot and fs_hot (run ``reset_sweep_armed``, receiver
       study section 8).
   * - 25
     - On the overshooting driver a halved timed clamp raises the one-level
       by only 52 mV, and swing_max passes by 0.3 mV.
     - medium
     - The fault names the row the winner's swing moves out of, and no catch
       with a margin of a few mV is relied on.
     - The diode fault on the winner (finding 11): the halved clamp raises
       the one-level, swing_max 0.669 V at tt, 0.715 V at sf_cold and
       0.776 V at ss_cold against 0.575, 0.626 and 0.696 V, with no bit
       error. It is not caught in CI, because the clean extracted link
       already misses swing_max at ss_cold and ss_hot; it is a listed miss
       in ``signoff/pending``, and the design was not changed to catch it.

6. Findings on the search and sign-off of the chosen link
=========================================================

The plan was changed after the receiver study, and one more review worked
cases through the change. Its findings on the receiver's bias, on candidates
that ngspice cannot solve, on the full-swing reference, on the MJ
reproduction's criterion and on where the winner is written are kept in the
table below with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A series stack of equal devices scales like width, so a 20-device bias
       at the present 35 nA puts vb 0.17 to 0.19 V lower and the delay at
       ss_hot rises to 535 ps, and fed 350 nA it draws 1.138 uA of idle
       current at ff_hot. Ten 0.15/2.6 um devices give vb of 0.40 V at tt
       against 0.661 V.
     - high
     - The stack is cut from 200 to 100 devices of the hold's own size and
       fed twice the current by a source of two parallel fingers per
       segment, so the current density and vb stay those of the 200-device
       stack. The cost at ss_cold came from the sparse matrix filling in
       densely over the long stack (44,456 fill-ins against 886 at tt), not
       from shorter time steps. A bias is taken only if vb is within 5 mV
       of the 200-device stack's at the seven corners, the idle current at
       ff_hot is at most 0.95 uA and the ss_cold prbs deck costs at most
       three times the tt deck.
     - Three recorded attempts (receiver study, section 4): the level study
       on the present stack and on each attempt (runs ``bias_stack200``,
       ``bias_attempt1``, ``grd_kick_levels`` for the kept second attempt,
       ``bias_attempt3``), the CPU of one deck of each (runs
       ``bias_cpu_stack200``, ``bias_cpu_attempt1``, ``bias_cpu_kept``,
       ``bias_cpu_attempt3``) and ``python -m misa_swing.bias compare`` on
       them. The stack was kept. On the extracted winner, one sign-off deck of
       each bench costs at ss_cold what it costs at tt with KLU and the node
       shunts (signed-off link document, section 6). KLU finds no operating
       point in 1 of the 80 idle mismatch samples at ss_cold, so that row
       stands in ``signoff/pending``. ``tests/test_bias.py`` holds the acceptance just inside and
       just outside 5 mV in both senses and both held states, the idle
       check just inside and just outside 0.95 uA, the CPU ratio around 3,
       missing and garbled reports, and the kept bias's vb at tt against
       a hand calculation from the kit's device currents within 20 mV.
   * - 28
     - A candidate that fails in its batch deck and passes alone under
       another fallback (Gear, 10 ps) would become feasible and could be a
       finalist whose 45-corner verify then fails with the search decks'
       settings. One unsolvable draw in the timed batch of 8 is already
       12.5 %, so a bare 10 % stop would end the search before its first
       trial.
     - medium
     - The candidates of a failed batch deck run once more, each in a deck
       of its own with exactly the batch deck's settings, which are those
       of verify and sign-off. A candidate that fails again is unsolved:
       every constraint is an infinite shortfall, it is on no Pareto front
       and never a finalist, and the report keeps ngspice's message and
       counts such candidates. The search stops at more than 4 unsolved
       candidates among the first 40, at more than 10 % of those after the
       40th, at an unsolved hand point and at a failed verify deck.
     - In part. ``tests/test_unsolved.py``:
       ``test_unsolved_candidates_within_the_limits_go_on`` (2 of 8, 4 of
       40, and 4 of the first 40 with 6 of the next 60),
       ``test_five_of_the_first_forty_stop``,
       ``test_eleven_of_a_hundred_stop_by_the_rule_after_forty`` (4 of the
       first 40 and 7 of the next 60),
       ``test_search_of_a_hundred_checks_the_share_after_forty`` (both cases
       through the search), ``test_search_goes_on_past_unsolved_candidates``,
       ``test_search_stops_at_the_fifth_unsolved_of_the_first_forty``,
       ``test_two_unsolved_draws_of_the_timed_batch_go_on``,
       ``test_unsolved_hand_point_stops_the_run``,
       ``test_failing_verify_deck_stops_the_run``,
       ``test_unsolved_point_is_on_no_front`` (given before and after a
       feasible point), ``test_unsolved_point_is_never_a_finalist``,
       ``test_rerun_deck_takes_the_batch_deck_settings``,
       ``test_garbled_or_missing_message_is_unsolved``,
       ``test_garbled_unsolved_point_fails`` and
       ``test_unsolvable_candidate_is_found_alone_by_ngspice``, in which
       ngspice fails on the one candidate whose parameter places a second
       supply in parallel with the first, and
       ``test_unsolved_reference_hand_point_stops_the_run`` for the
       full-swing reference's hand point in the timed batch. The full
       search (run ``size_full``) ran under the rule.
   * - 27
     - The full-swing reference held to every row can never be feasible.
       With a 2/4 um last stage its swing_max is 1.200 V, its step
       coefficient 1.02 and its ripple coefficient 0.97 at tt, so an empty
       feasible set would stop the search.
     - high
     - The reference ``fullswing`` is held to bit_errors, data_rate, delay,
       idle_current and hold_errors with the 5 % margin. Its swing_min,
       swing_max, energy and psrr_step margins are kept as rows it is not
       held to, printed in the report and set to met in the constraint
       vector. It is never the winner, never the leading topology and never
       verified over the 45 corners.
     - ``tests/test_winner.py``: ``test_reference_is_held_to_five_rows``,
       ``test_reference_missing_the_delay_is_violated``,
       ``test_reference_constraints_hold_its_free_rows_met``,
       ``test_reference_is_never_the_winner`` (given before and after a
       grd_kick point of more energy), ``test_reference_alone_gives_no_winner``,
       ``test_reference_never_leads``, ``test_reference_is_never_verified``
       and ``test_reference_point_round_trips``; ``tests/test_size_report.py``
       for the report's rows not held and the energy ratios; the full search,
       run ``size_full``, whose hand point of the reference measured a
       swing_max of 1.200 V and a step coefficient of 1.02.
   * - 29
     - The least diode width within 1 % of the least energy cannot be worked
       by hand, because the hand model's energy is 16 % off and within 2 %
       of the least energy the diode PMOS sits near its search bound, so the
       criterion would pick a bound and not a circuit property.
     - medium
     - The MJ hand sizing states a constraint that binds at the hand point
       and follows from the DC sweep's follower currents, works the diode
       pair out by hand under it, and the reproduction is run again with the
       25 % and 15 % tolerances unchanged.
     - In part. The MJ hand sizing, section 3.8, limits the run drift (the
       distance the followers carry the wire over PRBS7's longest runs),
       worked from the DC sweep's follower currents, and holds the diode
       NMOS, which no limit fixes at tt, at its hand width.
       ``tests/test_reproduction.py``:
       ``test_run_drift_just_inside_and_outside``,
       ``test_run_drift_needs_the_long_run_levels``,
       ``test_objective_without_run_drift_is_refused``,
       ``test_least_energy_in_both_orders``,
       ``test_least_energy_passes_over_a_lower_point_short_of_drift``,
       ``test_diode_nmos_is_held_at_the_hand_width``; ``tests/test_mj_hand.py``:
       ``test_hand_run_drift_against_simulation`` (the hand point at tt,
       run drift within 25 % of the hand figure). The second reproduction,
       run ``size_mj_reproduction2``, missed on the diode PMOS (2.84 um
       against 2.0 um, +42 %); the boost widths and the wire delay landed.
       The row stays pending.
   * - 30
     - The winner written to ``design/sizes.toml`` would give CI a topology
       with no layout script, and the MJ reproduction, being a size run,
       would also write ``design/winner.toml``.
     - low
     - ``misa-swing size`` writes ``runs/NAME/winner.toml``. Only a run over
       every topology of the space with the default objective copies it to
       ``design/winner.toml``, naming the run, commit and point. A run with
       ``--objective`` writes nothing into ``design/``, and the option that
       wrote ``design/sizes.toml`` is gone.
     - ``tests/test_winner.py``: ``test_reproduction_leaves_design_untouched``
       (a whole reproduction run with a synthetic evaluator, every file of
       ``design/`` hashed before and after),
       ``test_subset_run_does_not_write_the_design_winner``,
       ``test_full_run_writes_the_design_winner`` and
       ``test_full_run_is_every_topology_of_the_space``.

7. Finding on the signed-off link
=================================

The finding below came from a run of the extracted link, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A half-restored latch left sb and rb low after a 100 mV step
       (ss_cold), and dout oscillated.
     - high
     - Restore held by the node's own delayed copy; dq held while sb is low.
     - psrr bit and edge rows, ``tests/test_psrr.py``.
