.. ==============================================================================
..  design_review.rst        findings of the plan review and their cover
.. ==============================================================================

=====================
SPORA design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case.
The table gives the case, its severity, the fix now in the design and the test
or run that covers it. A cover that does not exist yet is named as such and its
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band search compared each band at vctrl = vdd/2. A target between
       the top of band k and the middle of band k+1 was not reached in the band
       chosen, and with a 10 to 15 % slow ring band 3 read slow at its middle
       for N = 12, so cal_fail was set although band 3 reached 638 MHz. A
       two-flop synchronizer on the feedback flag alone biased the count by 3
       to 7 %.
     - high
     - The search holds vctrl at the top of the window and takes the lowest
       band that counts 33 or more feedback edges in 32 reference cycles. The
       window enable crosses into the feedback domain, so both ends see the
       same latency. cal_fail comes only from the window edges.
     - Logic bench cases with band curves 15 % slow and fast at N = 8, 10 and
       12, with bands 0.5, 1.5 and 3 % above the target, and with a
       calibration that cannot succeed (row logic_bench). The rule is now 34
       counts (finding 24).
   * - 2
     - In narrow mode a 20 ps error is corrected by about 2.5 ps a cycle, while
       an oscillator 0.05 % off drifts 10 ps a cycle. A swapped pump and a
       correct one gave the same sign after ten cycles.
     - high
     - vctrl comes from a search of the transistor ring to within 50 ppm,
       narrow mode is held, two runs start 20 ps early and late from the same
       state, the sign is judged from the first cycle's net pump charge and from
       the difference of the two runs, and the spur is read from their mean and
       voided above 50 ps of standing error.
     - cycles bench at every corner (rows cycles_typical, cycles_corners), and
       one recorded run on a copy with the main pump's inputs swapped
       (section 2).
   * - 3
     - With 4 um2 sub-pump mirrors the offset sigma put a third of parts past a
       100 ps lock window, so they toggled between modes every 0.5 us.
     - high
     - Two PWD thresholds (reset delay plus 100 ps for lock, plus 300 ps for
       loss of lock), sub-pump mirrors sized for 0.6 % imbalance sigma. The
       mode switch itself must not push the error past the wide threshold,
       so the filter's bypass switch is balanced and no pump bias node
       switches with the mode.
     - pump bench, 20 mismatch samples at every corner (row pump_offset), the
       pwd bench for the thresholds, the loop bench, which switches to
       narrow mode at every corner (rows lock_typical and lock_corners), and
       the logic bench cases with a static offset of +50 and -50 ps held for
       10 us in narrow mode (row logic_bench).
   * - 4
     - The phase-spacing budget was not a worst of 160 spacings. With a 2 ps
       buffer sigma 19 % of seed sets failed at one corner.
     - medium
     - Buffer sigma at most 1.5 ps and stage sigma at most 1 ps, budgeted at
       ss and 125 C.
     - Ring bench, 20 mismatch samples at every corner (row phase_spacing).
   * - 5
     - The jitter budget closed only at typical. At half the nominal loop gain
       the row failed.
     - medium
     - Ring noise targets of -103 dBc/Hz (typical) and -100 dBc/Hz (worst
       corner), loop gain kept within 0.75 to 1.5 times nominal, budget made at
       each corner with its own gain.
     - Model bench at every corner with its own fitted loop (rows jitter,
       margin_narrow, margin_wide, and the loop-gain ratio's range that it
       prints).
   * - 6
     - One loop bench per corner ran 21 to 43 minutes, and the CI run 46 to 93
       minutes on 8 cores.
     - medium
     - Separate vco, bias, pump, loop and cycles benches with their own
       minutes, the two transistor runs side by side, faults aimed at short
       benches.
     - CI prints its run time. The minutes of each bench at typical are in
       section 3.
   * - 7
     - Locked at N = 8 in band 0, a write of N = 12 or a 1 % step at a band top
       left vctrl at a rail with lock and cal_fail both low for ever.
     - medium
     - A write of ndiv or enable, or a loss of lock lasting 200 reference
       cycles, restarts the sequence from the preset.
     - Logic bench cases ratio_8_to_12, ratio_12_to_8 and
       reference_leaves_band (row logic_bench).
   * - 8
     - The static offset at 1.25 % imbalance and 200 ps reset delay is 42.5 ps,
       and the 0.44 V window at the slow corner cuts the overlap of bands 0
       and 1.
     - low
     - Offset budget of 50 ps with mismatch. Bands sized for overlap at the
       slow corner.
     - Rows pump_offset and band_overlap at every corner.
   * - 9
     - At N = 12 with band 3 reaching 603 MHz, the band search counts 32 in
       most attempts and sets cal_fail, and at N = 8 a band 0 bottom of
       395 MHz does the same, although both range rows pass.
     - medium
     - The oscillator is held to at most 387 MHz at the bottom and at least
       619 MHz at the top of the window at every corner, so the counts keep
       their margin.
     - Rows range_low_search and range_high_search on the vco bench, now at
       387 and 638 MHz for the 34-count rule (finding 24), and the model
       bench's cold start at N = 8, 10 and 12 (row cold_lock).
   * - 10
     - The spur row could pass with the schematic pump, since no bench took in
       the extracted layout.
     - medium
     - The cycles bench prints spur_dbc only with the extracted pump. With the
       schematic pump it prints spur_schematic_dbc, and the spur row fails.
     - Row spur, which stays pending until the pump is drawn.

2. Cycles bench on a copy with the main pump's inputs swapped
=============================================================

Finding 2 asks that the cycles bench tell a pump that corrects the wrong way
from one that corrects the right way. The planted patch
``tests/faults/swap_main_pump.patch`` swaps the gate labels of the main pump's
switches in a copy of ``spora_cp``, so that an up pulse sinks charge and a dn
pulse sources it, and leaves the sub pump as it is. The cycles bench was run on
that copy at the typical corner:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (cycles bench, typical corner, schematic)
     - correct pump
     - main pump's inputs swapped
   * - time error of the first cycle, early run / late run (ps)
     - 20.31 / -19.80
     - 20.24 / -19.87
   * - time error of the last cycle, early run / late run (ps)
     - 4.11 / 5.43
     - 155.75 / -184.14
   * - net pump charge of the first cycle, early run / late run (fC)
     - 0.309 / -0.867
     - -0.664 / 0.866
   * - feedback edges per reference cycle, both runs
     - 12
     - 12
   * - cycles.ok
     - 1
     - 0

The first column comes from the CI run of commit 71e68b3 on 2026-12-20. The
second comes from ``signoff sim signoff/spora.toml cycles --corner
tt_1p20V_27C`` on a clean clone of commit 9d94268 with the patch applied
before the build, on the same day. The circuits are the same in both
commits. With the inputs swapped the first cycle's charge has the wrong sign
in both runs and the two runs move apart, by 340 ps after ten cycles, so the
bench judges the sign wrong and prints ok = 0. An earlier pair of runs on
commit e0ee773, before the pump's wide leg and the filter's bypass switch
changed, gave the same verdicts (ok = 1 and ok = 0). CI does not run the
patch; this record is the run that finding 2 asks for, and the patch stays in
``tests/faults/`` to repeat it.

3. Bench run times at the typical corner
========================================

Each bench sets its own minutes in ``signoff/spora.toml``. The table gives the
wall time of each bench at the typical corner, read from ``signoff sim`` runs
of one bench at one corner on this machine (8 cores, one ngspice thread a run).

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 52

   * - Bench
     - Minutes set
     - Wall time at typical
     - Runs
   * - bias
     - 8
     - 4.3 min
     - supply ramp and start-up
   * - lpf
     - 3
     - 0.1 min
     - preset levels and resistances
   * - divider
     - 6
     - 2.8 min
     - N = 8 to 12 at 300 and 750 MHz
   * - pfd
     - 3
     - 0.4 min
     - outputs, reset delay, skews
   * - pwd
     - 4
     - 1.5 min
     - quiet and wide thresholds
   * - ctrl_cosim
     - 3
     - 0.8 min
     - controller in Icarus through d_cosim
   * - vco
     - 15
     - 7.7 min
     - four bands across the window
   * - pump
     - 8
     - 29.6 min
     - 20 mismatch samples of about 1.5 min, one after another
   * - loop
     - 90
     - 42 min
     - 8.5 min of oscillator fit, then the settling run
   * - cycles
     - 75
     - 35 min
     - vctrl search, then the early and late runs side by side

The times come from ``signoff sim`` runs of commit e0ee773 on 2026-12-20,
each bench alone with one core given (``-j 1``, two for cycles). Other runs
shared the machine at the time, with 7 to 11 ngspice processes on 8 cores, so
the figures are upper bounds for an idle machine. The minutes in the
configuration apply to each ngspice run, so a mismatch sample of the pump
bench has 8 minutes. The loop and cycles benches at three corners set the CI
time, which is over an hour against the aim of 30 minutes and is listed as
open.
