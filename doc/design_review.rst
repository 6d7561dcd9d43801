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

1.1 Review of the first cut and of the plan's changes
------------------------------------------------------

The first loop was read as at a design review, with short runs of single
blocks (findings 11 to 21), and one reviewer with no part in them then read
the plan's changes after the first cut (findings 22 to 26). The table keeps
the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The band legs mirrored the vctrl current, so K_VCO grew 1 : 2.2 with
       band (314 to 505 MHz/V at typical, up to 576 at ff). At ff and N = 8
       the loop gain was 2.6 times nominal and the wide margin 30 deg.
     - high
     - Constant band legs from a filtered reference, one fixed-gain vctrl
       leg, and pump currents scaled with N by the controller (cp_scale).
     - Model bench at every corner: margin_narrow and margin_wide, worst over
       N = 8 to 12 at the band that the search picks, and the loop-gain
       ratio's range. The margins are met; the range is not, at ss and ff
       (pending row loop_gain_range).
   * - 12
     - Bias-chain noise put the ring's L(1 MHz) near -82 dBc/Hz against
       -103 dBc/Hz, mostly from the beta multiplier and a mirror that
       multiplied 16 times into the tails.
     - high
     - Reference filtered near 100 kHz, no mirror up into the tails, mirror
       devices at twice the minimum length or more.
     - Row jitter at every corner, and the ring's L(1 MHz) by source that the
       vco bench prints. Not met: the replica bias on vbp now dominates (see
       signoff/pending).
   * - 13
     - Phase-buffer delay sigma 9 ps at ss and 125 C against 1.5 ps, from a
       small input pair, a minimum-size second stage and a tail tied to vdd.
     - high
     - Larger input pair and second stage, tail biased from a copy of vbn.
     - Row phase_spacing (ring bench, 20 samples, every corner). Not met
       (see signoff/pending).
   * - 14
     - The idle wide leg's current moved the dump node 2 to 3 mV per uA of
       imbalance, which gave +67 and -112 ps of offset at ss.
     - high
     - Dump node held within 1 mV of vctrl at every corner and sample.
     - Row pump_offset at every corner, 20 samples. Not met at tt and ss
       (see signoff/pending).
   * - 15
     - The pump bench read each vctrl point 19 to 39 ns after its own step,
       while the dump node settled in about 100 ns.
     - high
     - Each point from its own operating point, at the setting with the
       least net current.
     - Pump bench, and the unit test of its measurement on a record with a
       known settled answer and on a record that has not settled.
   * - 16
     - Unequal switch charge at the top of the window (13.5 against 15.1 fC a
       pulse at ss), and a reset delay of 310 ps at typical and 436 ps at ss.
     - medium
     - Make-before-break steering, less capacitance on the switched nodes,
       reset delay 150 to 200 ps.
     - Row pump_offset, and the project row reset_delay on the pfd bench at
       every corner.
   * - 17
     - The settling run could call a drifting loop locked (0.78 ps a cycle
       passed with a 39.6 ps mean).
     - high
     - Lock also needs the slope of the last 50 errors under 0.05 ps a
       cycle, vctrl still and inside the window, and the run's full stop
       time.
     - Loop bench (rows lock_typical, lock_corners) and the unit tests of the
       lock judgement on drifting, unsettled and cut-short records.
   * - 18
     - The settling run started 680 to 870 ps off instead of the stated
       300 ps, because the phase ran before the first judged edge.
     - medium
     - The phase is released by a flip-flop at the first reference edge after
       the pumps start.
     - Loop bench figures start_phase_error_ps and
       start_frequency_error_pct, and the model comparison from the same
       state.
   * - 19
     - The divider in the settling run had no delay, and the oscillator fit
       went through three points with no residual.
     - medium
     - Divider delay from a divider run at the corner, oscillator fit from
       at least four points with a residual bound of 0.5 %.
     - Loop bench figures divider_delay_ps and fit_residual_pct (the bench
       fails above the bound).
   * - 20
     - CI took 61 minutes on 8 cores, about 450 CPU-minutes.
     - medium
     - Pump points from operating points, shorter oscillator fits, a CPU
       budget for each bench and corner.
     - Section 3, and the time that .ci/run prints. Not met in full: see the
       pending row ci_time.
   * - 21
     - pll.py had no tests, the divider bench ran only to 750 MHz from a kit
       buffer, the cycles bench's convergence test passed an overshoot, and
       the schematics were written by a program.
     - low
     - Known-answer tests of pll.py, the divider clocked by a phase buffer
       with its load at 1.05 times each corner's top, convergence by a stated
       factor without a change of sign, schematics as the sources.
     - tests/test_pll.py and tests/test_timing.py, rows divider_count and
       divider_ratio, and make test, which netlists every schematic.
   * - 22
     - A bias reference filtered at 3 kHz needs about 245 us to start.
     - high
     - Filter corner near 100 kHz, a start-up switch across the filter's
       resistor, a capacitor that holds its charge through power-down, band
       legs switched at their drains.
     - Row startup with the filtered reference, and the model bench's cold
       start (row cold_lock).
   * - 23
     - At 250 MHz/V the bands overlapped by 3.7 %, and I_cp R moved by 0.77
       to 1.36 times over temperature and the resistor corners.
     - high
     - K_VCO near 330 MHz/V from the overlap at ss, and a pump current that
       tracks K_VCO through a reference of the filter's own rppd.
     - Row band_overlap and the project row band_overlap_search at every
       corner, and the model bench's margins and loop-gain range.
   * - 24
     - A 33-of-32 count chose a band 0.5 % above the target in 16 % of
       searches, which could not follow a 1 % step.
     - high
     - A band reaches at 34 counts, band 0 is too fast at 33, and the
       oscillator rows are tightened to 387 MHz, 638 MHz and 9.5 % overlap.
     - Logic bench cases at 0.5, 1.5 and 3 % margin with random start phase,
       each followed by a 1 % step, and the project rows range_low_search,
       range_high_search and band_overlap_search.
   * - 25
     - A 0.6 % sub-pump sigma gave a 40 % chance that the worst of 60 samples
       passed 50 ps.
     - medium
     - Imbalance sigma at most 0.4 %, the sub pump scaled with the main, the
       bench at the setting with the least net current (N = 8).
     - Row pump_offset, 20 samples at every corner.
   * - 26
     - The loop and cycles benches alone took 231 CPU-minutes over three
       corners.
     - medium
     - Budgets of 25 and 30 CPU-minutes a corner for the loop and cycles
       benches, searches seeded from a fit.
     - Section 3. Not met in full: see the pending row ci_time.

1.2 Review of the circuit choices for the changes
-------------------------------------------------

One reviewer with no part in the design read the specification, the plan
and the team's design notes for the plan's changes after the first cut, with
hand calculations and no simulation. Its findings are numbered 27 to 38.
Where the notes described the design wrongly, the finding is answered from
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A phase-buffer input pair of 2 um2 a device gives a buffer sigma near
       3 ps and a worst spacing near 12.6 ps of 160, against 10 ps.
     - high
     - Input pair 16/0.5 (8 um2), mirror and tail resized, tail biased from
       vbn. The second stage's small device is 0.96 um2, just under the
       plan's 1 um2.
     - Row phase_spacing. It is not met (see signoff/pending): the worst
       spacing error is over three times the limit at every corner, and its
       cause is not found.
   * - 28
     - NMOS drain switches of the band legs could run out of gate drive at
       ss, 1.14 V and -40 C, so the band steps would shrink.
     - high
     - The drain switches were widened to 20/0.13 with the new band legs.
     - The vco bench at the crossing corner ss, 1.14 V, -40 C (datasheet,
       crossing corners).
   * - 29
     - A vctrl leg that is nearly off at the window bottom makes K_VCO vary
       with the lock point, by 0.3 to 0.4 times at the lowest lock points.
     - high
     - The vctrl leg has its own degeneration and mirror (160/0.65). K_VCO
       still varies with band and lock point (see the pending row
       kvco_spread).
     - Project row kvco_ratio on the vco bench, the K_VCO that the vco bench
       prints at the search's lock point, and the model bench's loop-gain
       range and margins at every corner.
   * - 30
     - The swing reference came from an unfiltered 10 uA copy, whose noise
       moves the frequency one for one.
     - high
     - The swing now comes from a resistor divider on vdd (0.46 vdd), which
       holds no transistor noise.
     - Row jitter, whose bias-chain term takes the ring's sensitivity to
       both vbn and vbp. The ring's L(1 MHz) by source that the vco bench
       prints covers the sources at vbn only.
   * - 31
     - The 320 kOhm filter resistor's own noise could use up the bias-chain
       noise allotment.
     - medium
     - None: the vco bench gives the filter's share of L(1 MHz) as
       -117.9 dBc/Hz at typical, well under the bias chain's -104.4 dBc/Hz
       (vco bench, commit 3175f75).
     - The ring's L(1 MHz) by source on the vco bench at every corner.
   * - 32
     - Power-down might leave the base leg and the tails on, and the start-up
       short might end with about 1 % of band current still to settle.
     - medium
     - A power-down switch stops the tails. The start-up short ends on a
       current comparator inside the start-up window. It does not settle
       the legs: the filtered oscillator bias is still settling when the
       BIAS state ends, and settles to within 5 % only after the 1 us limit
       (row startup, unmet). The bias bench gives no figure while the tail
       current still drifts over the filter's time constant.
     - Rows startup (bias bench) and powerdown_current (powerdown bench,
       the core's supply current with pd asserted and the reference
       running: 22.18, 31.69 and 24.29 uA at tt, ss and ff, signoff sim of
       commit 3175f75).
   * - 33
     - The band search counts 0.2 us after the preset moves, while vctrl
       still settles through the filter (29.5 mV off at 0.2 us in narrow mode
       with a 1 kOhm preset source, by hand calculation), and the notes
       described a linear search of up to five counts.
     - medium
     - None in the circuit. The search runs in wide mode, and the controller
       already searches by successive approximation with one confirming
       count. The model carries the preset resistance measured at each
       corner, so the settling during the count is part of every model and
       logic-bench search.
     - Logic bench cases at 0.5, 1.5 and 3 % margin, which check that the
       chosen band reaches 3 % above the target, and the model bench's cold
       start at every corner (row cold_lock).
   * - 34
     - The notes said that one wide pulse returns the loop to wide mode, so
       the threshold gap would have no hysteresis behind it.
     - medium
     - None needed: the controller clears lock only after four wide pulses
       within 16 cycles, as the plan says; the notes were wrong.
     - Logic bench case lock_counter_32, which now checks that three wide
       pulses keep lock and the fourth clears it.
   * - 35
     - The offset budget leaves no room for systematic sub-pump imbalance:
       at 0.99 ps/nA each 1 % of sub-pump imbalance adds about 32 ps.
     - medium
     - The sub pump is scaled with the main and its mirrors sized for 0.4 %
       sigma. The pump bench measures the whole offset, systematic and
       random, at the vctrl points of the window.
     - Row pump_offset, 20 samples at every corner. A 60-sample run and the
       split into systematic and random parts were not made.
   * - 36
     - The loop gain is centred 6 to 11 % above the plan's nominal, and the
       scale codes were stated against a value that code 2 itself changes.
     - low
     - The model bench prints the loop-gain ratio for every N and mode at
       each corner against the design value, and the datasheet gives the
       scale codes as pump currents.
     - Model bench figures model_gain_ratio_narrow_min and _max (and wide),
       and rows margin_narrow and margin_wide.
   * - 37
     - The notes put the phase buffer's strong driver device on the falling
       edge and gave no dummy divider loads on the phases other than ph0.
     - low
     - None needed: the 32/0.13 device drives the timed rising edge, and
       spora_clock gives ph1 to ph7 a dummy first divider cell each.
     - The ring bench, whose every phase drives its sampler load and a first
       divider cell.
   * - 38
     - ndiv outside 8 to 12 was not defined.
     - low
     - ndiv below 8 runs the divider at 8; 13 to 15 run it at N, above the
       specified range. The search ends in cal_fail where the ring does not
       reach N x 50 MHz, and can lock where it does (at the fast corner).
       The datasheet says so.
     - Logic bench cases ratio_3_runs_at_8 and ratio_15.
   * - 39
     - Found by the CI run of commit a6341d8, not by the review: no corner
       locked, and the narrow step run at typical rang with growing
       amplitude. The sub-pump balance loop had two integrating nodes (the
       replica output and the sink gates), rang near 1 MHz whenever vctrl
       moved, and drove the sub pump against vctrl inside the PLL's band.
     - high
     - 300 kOhm from the replica node to vctrlf and tails at a quarter, so the
       balance loop has one dominant pole (failure note 4.18).
     - Loop bench step and settling runs at every corner (rows lock_typical,
       lock_corners, model_narrow, model_wide). No bench drives the pump
       alone with a moving vctrl.
   * - 40
     - Found by the loop bench at commit cdba0f6, not by the review: at tt and
       ff the loop toggles between the modes. When the wide leg turns off,
       the shared cascode lines move by about 100 mV and the master lines
       vpm and vnm by about 7 mV, and for over 200 ns the pump pulls about
       0.3 uA from vctrl. Separate cascode lines for the wide leg, tried on
       a copy, did not remove the pull.
     - high
     - The wide master copies are steered to the supplies instead of cut
       (failure note 4.19). The loop no longer toggles between the modes.
     - Loop bench settling runs at every corner (rows lock_typical,
       lock_corners).
   * - 41
     - Found by the loop bench, not by the review: with the steered copies
       the settling run at ff rings after the switch to narrow mode and the
       one at tt wanders by a few ps, because the sub-pump balance loop has
       little phase margin at its replica node and rings with the narrow
       loop.
     - high
     - 10 pF on the balance loop's integrating node (failure note 4.22).
       The loop now locks at tt and ff. At ss the first switch to narrow
       mode loses lock, and the balance loop takes about 5 us to settle
       from power-up (pending rows lock_corners and balance_startup).
     - Loop bench settling runs at every corner, and the balance_start
       deck.


1.3 Review of the charge pump's layout
--------------------------------------

One reviewer with no part in the layout read the layout script, the
schematic, the track list, signoff's extraction and the reduced simulation
netlist of commit a3d1330, measured the layout in KLayout and ran 24 hand
decks of the pump bench on variants of the extracted netlist (nominal
devices, one thread each). It ran no signoff bench, no DRC or LVS, no
cycles or loop bench, and no wide-mode or mismatch run. Its findings are
numbered 42 to 53. The offsets are those of the pump bench at the low,
middle and high vctrl points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The switch gate lines gmv, gmd, hmv, hmd, nv and nd2 each run about
       100 um through two channels and a trunk and carry 20 to 30 fF of
       wiring, the up lines more than the down lines. At tt the drawn pump
       gives 67.3, 42.6 and -18.9 ps. Without the up lines' wiring it gives
       39.9, 15.5 and -45.1 ps, and without all six 33.4, 31.4 and -6.4 ps.
       The effect depends on the corner: with half of that wiring the worst
       offset is 51.1, 42.5 and 38.0 ps at tt, ss and ff, and with none
       33.4, 60.4 and 21.8 ps.
     - high
     - None in the circuit yet. Three layout attempts shortened the lines from
       50 to 73 fF to 20 to 30 fF (failure notes 10.5 and 10.6), and the
       drawn pump still gives 67.8, 48.6 and 52.4 ps. Final down-path
       inverters at 8/0.13 met the row (45.0, 39.7 and 33.8 ps) but made
       the cycles bench fail at tt on the schematic, so they are not in the
       head (failure note 10.9). The switch quads and
       their drivers are to be drawn as one compact cell with equal up and
       down lines, and the drivers sized against those loads at every
       corner. Until then the loop benches keep the pump's schematic
       (pending items pump_offset_drawn and cp_in_loop).
     - Row pump_offset_drawn at every corner (spora_cp configuration), and
       the cycles and loop benches at tt on the extracted pump.
   * - 43
     - The pump's schematic carries no estimated wire loads, so its 43.5,
       53.0 and 29.3 ps at tt, ss and ff did not predict the drawn pump.
     - high
     - None yet. The schematic's wire loads were removed when the layout
       passed LVS, because LVS refuses them and the extraction replaces
       them in every bench. Loads at the drawn values on the gate lines and
       pump nodes would make the schematic a useful predictor while the
       layout is reworked.
     - Not covered.
   * - 44
     - The extraction is capacitance only. With Magic's wire resistance kept
       on pma, nma, psa, nsa, pmn, nmn, vctrl and dump, tt gives 69.7, 50.2
       and -3.7 ps against 67.3, 42.5 and -19.0 ps. The two switch quads are
       144 um apart, so vctrl runs 173 um in its channel, with 32 to 38 Ohm
       from the switches to the label and 57 to 65 Ohm on dump.
     - medium
     - None yet. The quads are to be placed side by side. The kit's notes
       for this machine give capacitance-only extraction, and a reduced RC
       netlist costs about 40 % more CPU.
     - Not covered (pending item cp_layout_rework).
   * - 45
     - pma, pmn, nma and nmn get 1 um tracks and 2 um trunks for tens of uA,
       and MPMC sits 160 um from its switches, so pma, nma, psa and nsa
       carry 58 to 93 fF of wiring. Without it tt gives 63.0, 36.4 and
       -24.1 ps.
     - medium
     - None yet. Each cascode is to sit beside its switches with shared
       source diffusion and minimum-width narrow-mode lines.
     - Not covered (pending item cp_layout_rework).
   * - 46
     - In wide mode the logic couples into the cascode bias lines: wide to
       vcp 15.6 fF and gwd to vcp 10.7 fF on adjacent tracks, against 240 fF
       on vcp, about 50 mV at each gwd edge by a divider estimate. gmvb and
       gmdb run 173 and 203 um from 1 um and 0.5 um inverters. The pump
       bench runs narrow mode only. Estimate from the extraction, not
       simulated.
     - medium
     - None yet. vcp and vcn are to be flanked by supply tracks and kept
       out of the logic channels, and MW3 and MW4 placed beside MW1 and MW2.
     - Not covered (pending item cp_layout_rework).
   * - 47
     - The wide mirrors sit far from their masters: MNW is 323 um from MWN0
       at a ratio of 37.5 at L = 1 um, with no common centroid. A wide-mode
       offset becomes a phase step at the switch to narrow mode.
     - medium
     - None yet. Each master is to sit inside its array in common centroid.
     - Not covered; no wide-mode or mismatch run of the drawn pump was made.
   * - 48
     - Trunks are packed at 0.5 um whatever their nets. The dump trunk runs
       400 um beside the nd2 trunk (2.07 fF), and grounding that coupling
       raised tt to 71.9 ps, so the figure depends on an accidental
       coupling. The vctrl trunk sits beside bal_os (8.9 fF).
     - medium
     - None yet. Sensitive trunks are to be shielded or spaced 2 um from
       switching trunks.
     - Not covered (pending item cp_layout_rework).
   * - 49
     - The block is 426.9 by 635.1 um (0.271 mm2), about five times the
       0.056 mm2 of its device cells. The MIM capacitors take their own
       87 um row, the rows end between 114 and 287 um of a 427 um width, and
       each of 243 MOS cells has its own ring.
     - medium
     - None yet. The MIM capacitors are to go over the mirrors and
       resistors, the rows folded to one width, and one ring drawn for
       each matched array.
     - Figure spora_cp.area_um2 of the spora_cp configuration.
   * - 50
     - Every chunk of a matched array is a separate device with its own
       ring, so the share of edge fingers differs between mirror halves (4
       of 4 for MPS against 2 of 4 for MPSR), each PMOS chunk sits in its
       own n-well, and the vr divider that sets every pump current is drawn
       as 12 then 8 consecutive segments with no interleaving.
     - low
     - None yet. One shared-diffusion array for each matched group with
       dummies at both ends, and interleaved resistor segments.
     - Not covered; the extraction carries no stress or well-proximity
       parameters.
   * - 51
     - One Metal4 trunk each for vdd and vss serves drivers and mirrors, the
       outer p+ ring is tied to vss at one place, and no n-well ring
       separates the logic rows from the bias core.
     - low
     - None yet. Separate driver rails, ring ties at every channel and an
       n-well ring.
     - Not covered.
   * - 52
     - The layout has 101 unconnected pieces of geometry of 5.6 to 8.4 fF
       each in the resistor rows, which only signoff's 1e15 Ohm ties keep
       from making the matrix singular. The wells of the PMOS switches are
       tied to pma, psa and psra, but pma has only 8.3 fF to vss, so their
       junction capacitance is probably missing from the netlist.
     - low
     - None yet.
     - Not covered.
   * - 53
     - With lighter gate lines at ss the pump bench's own settling check
       fails (2.05 to 2.27 ps between the in-phase cycles against about
       2 ps allowed).
     - low
     - None yet; noted for the next layout.
     - Pump bench settling check.

The reviewer found the reduced simulation netlist adequate: with every
resistance shorted, its RC control netlist gave 67.29 ps against 67.33 ps on
the reduced netlist at tt.

The pump was drawn again for the circuit without its balance loop (commits
3f8093c to 414ea5d, with the drive of commit 161e8d6). Read against the
findings above, from the layout script, signoff's extraction and the pump
bench at three corners, it stands as follows. Finding 45 is mostly closed:
each cascode sits in the row next to its switches, and pma, nma, psa and
nsa carry 31, 27, 12 and 17 fF in all, with no shared diffusion with the
switches. Finding 46 is closed in the layout, where the largest coupling
from a switching net to a sensitive one is 1.5 fF (t1b to vcpw), and the
wide mode is simulated only by the mode_kick deck. Finding 47 is closed for
the masters, which sit inside their common-centroid arrays; no mismatch run
of the drawn pump was made. Finding 48 is closed by the script's rule of
2 um between sensitive and switching trunks. Finding 50 is closed: one
shared-diffusion array with dummies, one ring and one n-well for each
matched group, and interleaved divider resistors. Finding 53 is closed at
nominal devices, where every point settles. Finding 44 is open in part: the
switch quads sit side by side and vctrl runs 17 um in each channel there,
but its trunk still runs about 200 um to the isolation resistor and the
port, and the extraction is capacitance only. Finding 49 is open: the block
is 2.26 times its device and MIM cells against 2. Finding 51 is open in
part: the vss tracks tie to the ring at both ends of every channel, with no
separate driver rails and no n-well ring. Finding 52 was not checked on
this layout. The open parts stand in pending item cp_layout_rework.

1.4 Review of the blocks after the corners
------------------------------------------

With eight rows still open after the corners, four reviews read the pump, the
ring with its bias and buffers, the model with the controller, and the
verification, and ran one pump bench and one hand ring deck at tt. Their
findings are numbered 54 to 67. Findings 60 to 62 concern the ring, its bias
and the phase buffers, whose rebuild is later work, so their rows stay in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - pump_offset was 94.8 ps worst of 20 at tt, with 8 samples above
       50 ps and no figure at ss and ff. The balance amplifier's 2/2 mirror
       gave about 1.8 mV of offset sigma, which reached vctrl through the sub
       pump and the replica's 312 kOhm, about 25 ps of offset sigma. With the
       balance loop disabled the sub pump was 571 nA off, because its mirrors
       were built at other ratios than the main pump's.
     - high
     - The balance loop is removed. The sub pump is built from the main
       pump's own unit devices on the same masters (27 units main, 2 units a
       sub side), with cascodes at the same current density.
     - Row pump_offset at three corners (schematic) with its stretch rows of
       means and sigmas, and row pump_offset_drawn (spora_cp configuration).
   * - 55
     - The tt means ran 17, -9.5 and -28.7 ps from the bottom to the top of
       the window, and 68 to -19 ps on the drawn pump. The gate lines were
       driven by unequal inverters, two 8/0.13 PMOS in series on gmv and gmd
       and 4/0.13 and 5/0.13 on hmv and hmd.
     - high
     - The four gate lines take identical final inverters sized for about
       45 fF (25 fF of estimated wire each), the latches drive only
       pre-drivers, and upb and dnb are made inside the pump.
     - Stretch rows pump_offset_mean_low, _mid and _high, and row
       pump_offset_drawn.
   * - 56
     - At ss the PFD's mismatch and the two kit buffers before it gave about
       26 ps of offset sigma, so even a perfect pump left the worst of 20
       near 59 ps.
     - medium
     - Matched up and dn paths with equal output stages (failure note 3.9):
       an input inverter pair, timed devices 0.18 um long, nor outputs on
       one kill inverter.
     - Stretch row pulse_match (pfd bench, 20 samples at ss) and row
       pump_offset at ss.
   * - 57
     - At ss the lock point was -20.5 ps, so the run started 20 ps late
       began at the lock point and its first charge took a random sign. The
       same flip made the drawn pump and the routed sampler load fail
       cycles_typical at tt.
     - high
     - The correction is judged on the difference of the two runs, with the
       static charge, the drift over ten cycles and the interpolated lock
       point bounded (failure note 5.24).
     - Rows cycles_typical and cycles_corners, and the judgement's
       known-answer tests in ``tests/test_correction.py`` (records of a wrong
       sign and a dead pump).
   * - 58
     - At ss the first switch to narrow mode stepped vctrl by about 1 mV
       (68 fC), and the error ran to -393 ps against a wide threshold of
       315 ps, so lock fell. The wide cascodes shared the 2 uA lines of the
       main and sub cascodes.
     - high
     - The wide leg's cascodes have bias lines of their own (vcpw, vcnw).
       Project row mode_kick holds the charge that reaches the filter within
       200 ns of the switch under 20 fC.
     - Rows mode_kick and lock_corners, and the logic bench's first-lock
       cases with a 20 fC kick at each corner's fitted parameters.
   * - 59
     - model_narrow was 13.8, 22.6 and 15.5 % and model_wide 8.7, 21.2 and
       21.7 % at tt, ss and ff, because the model's pumps ran on DC current.
     - high
     - The model bench measures the charge per cycle against the phase error
       from a transient run of the pump path, and the model takes the
       small-signal gain and a table of larger errors from it.
     - Rows model_narrow and model_wide at three corners.
   * - 60
     - phase_spacing was 42.6, 46.1 and 41.6 ps against 10 ps. At 600 MHz
       the ring's latch cancels most of its load, the nodes swing 0.26 V
       with a crossing slope of about 1 mV/ps, and the phase buffers decide
       620 ps after their input crossing.
     - high
     - None yet. The ring stage, its bias and the phase buffers are to be
       rebuilt.
     - Row phase_spacing, unmet and pending.
   * - 61
     - The jitter estimate's reference term divides each kit buffer's output
       noise at a DC trip point by its output edge rate, which counts the
       buffer's small-signal gain, about 40 dB too much at tt.
     - medium
     - None yet. To be estimated from input-referred noise over the input
       edge rate, band-limited.
     - Row jitter, unmet and pending.
   * - 62
     - The ring's own devices give 18.8 ps and the bias chain 20.3 ps of
       jitter at tt, about 12 dB above the bound for this ring's power.
     - high
     - None yet. The ring rebuild of finding 60.
     - Row jitter, unmet and pending.
   * - 63
     - The datasheet counted the swapped-pump patch as a fifth planted fault
       on a pump that it had not run on, and it had no fault entry.
     - medium
     - The count and its text are corrected. The loop benches now simulate
       the extracted pump, which a patch of the schematic does not reach,
       so the swapped-pump patch gets no fault entry. It stays in
       ``tests/faults/`` for the hand run of section 2 on the schematic.
     - Section 2's run of the cycles bench on the patched schematic of the
       present pump.
   * - 64
     - The logic bench closed the controller's loops around one typical
       parameter file without a mode-switch kick, so the loss of lock at ss
       could not happen in it.
     - medium
     - The bench runs on the typical file and the three corners' fitted
       files, with a kick of 20 fC of either sign at the fall of wide, and
       with cases for a register write during the search, enable dropped
       while locked, lol_sticky cleared in lock, a short loss that relocks
       and no mode change after the first lock. Two controller faults that
       these cases found are mended (failure notes 6.14 and 6.15).
     - Row logic_bench.
   * - 65
     - loop_gain_range read 0.65 to 1.64 from DC currents, while the
       transient pump gains differ from DC by up to 48 %.
     - low
     - The loop gain is judged with the small-signal gain of the transfer
       run.
     - Project rows loop_gain_low and loop_gain_high on the model bench.
   * - 66
     - About sixteen rows took their figure from .control code in the
       benches, and the model's filter and detector readback came from
       Python, all without a test of the arithmetic.
     - medium
     - Known-answer decks with the circuit replaced by sources for every
       bench measurement, and tests of the readback on synthetic records.
       They found six measurement faults (failure note 7.2).
     - ``tests/test_bench_measures.py``, ``tests/test_block_readback.py`` and
       ``tests/test_pfd_measure.py``, run by ``make test``.
   * - 67
     - The README's results table started after 26 lines of run notes.
     - low
     - The table follows the block diagram and the notes follow it.
     - The README.

1.5 Review of the plan's redesign
---------------------------------

Two reviewers with no part in the redesign read the plan's section on the
pump, ring and model changes against the specification and the pending
figures, by hand calculation. Their findings are numbered 68 to 77. Findings
68, 70, 71 and 73 to 75 concern the ring, its bias, the buffers and the
jitter estimate, which are rebuilt after the pump, so their rows stay in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 68
     - The jitter budget's 7.6 ps ring and 7.4 ps bias terms were tt
       figures. Both grow 1.21 times at ss, so the total reached 13.9 ps
       against 12.
     - high
     - None yet. The budget is to be held at ss (ring 6, bias 6, pump 3,
       filter 3, reference and PFD 1 ps), which needs ring and bias near
       5 ps each at tt.
     - Row jitter, unmet and pending.
   * - 69
     - A least-squares line through errors up to 200 ps turned the pumps'
       one-sided excess at ss into a gain 34 % above the small-signal gain,
       and absorbed a dead sub pump (+8 %) or a sub pump driven from up and
       dn (+16 %).
     - high
     - The small-signal gain is the line through 0 and +-20 ps about the
       lock point, with a residual bound. The charge at larger errors is a
       table. A DC point with up high and dn low must read I_M - I_S within
       3 %, and the loop gain is judged on the small-signal gain.
     - Project rows transfer_linear, pump_dc_error, loop_gain_low and
       loop_gain_high of the model bench, and ``tests/test_transfer.py``
       with a dead sub pump in the net current.
   * - 70
     - A 32-cycle count at N = 12 and ss gives a slope of 7.7 counts, so
       one count either way sets the pump current 0.79 to 1.35 times its
       aim.
     - medium
     - None yet. The slope is to be counted on a prescaler tap of about
       90 counts and scaled by N, with the ring rebuild.
     - Not covered (pending item loop_gain_range).
   * - 71
     - The split of the 12.85 mW added to 12.65 mW, and with the routed
       load the redesign came to about 14.1 mW against 14.
     - medium
     - The benches drive the routed sampler load of datasheet section
       3.1. The power split by block comes with the ring rebuild.
     - Row power at tt with the routed load. The split by block is not
       covered yet.
   * - 72
     - With the main sink dead the two runs' charges still differed by
       0.18 fC against 0.20 fC, while the static charge of +1.87 fC a cycle
       cancelled in the difference.
     - high
     - The mean of the two first-cycle charges and the mean drift over the
       ten cycles must each stay within I_eff times 50 ps.
     - ``tests/test_correction.py`` with a record of a dead main sink, and
       rows cycles_typical and cycles_corners.
   * - 73
     - With the latch at a third of the stage current only the pair's
       0.77 mA slews a node of 0.44 to 0.5 pF, 1.5 to 1.7 mV/ps, short of
       the 2.2 mV/ps that the spacing budget needs.
     - high
     - None yet. The latch is to take a fifth of the stage current.
     - Row phase_spacing, unmet and pending.
   * - 74
     - Eight final inverters on 0.2 pF, preamplifiers at 0.3 mA and
       class-A converters come to 3.9 to 4.7 mW, over the buffers' 3.5 mW.
     - high
     - None yet. Preamplifiers near 0.2 mA and converters at 40 uA or less.
     - Row power, and pending item phase_distribution.
   * - 75
     - Input-referred noise integrated up to 20 GHz again inflates the
       reference and PFD terms.
     - medium
     - None yet. The noise is to be band-limited to the edge's bandwidth.
     - Row jitter, unmet and pending.
   * - 76
     - A 30 ps dead zone would pass a least-squares line as 0.80 of the
       nominal gain with zero offset.
     - high
     - The small-signal gain within 20 ps of the lock point with a residual
       bound, and the transfer table for the larger errors. The slope tap
       for the pump code comes with the ring rebuild.
     - ``tests/test_transfer.py`` (a record with a step at 50 ps and one
       with a 30 ps dead zone), rows transfer_linear, model_narrow and
       model_wide.
   * - 77
     - With the whole sub pump dead the offset fell to about 0.5 ps and the
       cycles bench still passed, and with only the sub source dead the lock
       point moved by about 1.5 ns while the difference tests passed.
     - medium
     - The pump bench holds I_S / I_M to its design ratio within 15 %, a
       planted fault holds the sub pump's switches off, and the cycles bench
       bounds the interpolated lock point to 50 ps.
     - Project row sub_ratio, the fault sub_pump_off, and
       ``tests/test_correction.py`` with a record of a dead sub source.

1.6 Review of the pump and PFD as built
---------------------------------------

One reviewer with no part in the pump or the PFD read the specification,
the plan and the design notes of both blocks, with the schematics of commit
c9810c8 and the mismatch records of the pump bench, and ran hand decks of
the pump at tt. Its findings are numbered 78 to 82. The offsets are the pump
bench's at the bottom, middle and top of the control window.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 78
     - The threshold mismatch of the main switch pairs (8/0.13) steps the
       switch nodes by about 4.4 mV sigma on 50 fF (sink) and 42 fF
       (source), about 11 ps a mV at vctrl. From the switches alone the
       offset sigma at tt is 13.8, 5.0 and 26.3 ps, which sets the spread
       at the window's ends. Larger mirror units do not change it.
     - high
     - None in this work. pump_offset has its three recorded attempts on
       this pump's redesign and stays pending until the rest of the
       specification is built. The next attempt is transmission-gate
       switches (the PMOS on its p line beside an NMOS on the n line, the
       PMOS well on its cascode node), whose two thresholds move the node
       in opposite directions.
     - Row pump_offset and its stretch rows of means and sigmas, 20
       samples at three corners.
   * - 79
     - Mirror units at four times the area (16/16 PMOS, 8/32 NMOS), tried
       on a development branch to take the sub pump's imbalance under
       0.4 %, slow the mirror gate lines to a time constant of 1.44 to
       1.88 us, 1 % at 8.4 to 9.8 us against 3.1 us today, which delays
       the first lock. They still miss 0.4 % at ff.
     - high
     - The units stay at 8/8 and 4/16. The sub pump's imbalance sigma is
       then 0.53, 0.65 and 0.84 % at ss, tt and ff by hand from the kit's
       A_VT and A_beta, against the 0.4 % aim (pending item
       sub_imbalance).
     - Not covered by a run. The development branch was not merged.
   * - 80
     - At K_VCO of 720 MHz/V, N = 8 and 400 MHz, 20 fC at the switch to
       narrow mode gives about 302 ps of peak error, so the 20 fC limit of
       mode_kick does not by itself keep the error under the wide
       threshold. The measured 11.1 fC gives about 167 ps.
     - medium
     - The row stands as specified. The logic bench's first-lock cases
       apply a 20 fC kick of either sign at the fall of wide on each
       corner's fitted parameters and require no mode change after the
       first lock.
     - Row mode_kick at three corners and row logic_bench.
   * - 81
     - The NMOS unit 4/16 lies beyond the kit model's fitted length of
       10 um. A hand deck at tt gave 4.41 uA for 4/16 against 4.09 uA for
       two 4/8 in series at Vgs 0.5 V, 7 % more, and 13 % at 0.35 V.
     - low
     - None. Every NMOS mirror device of the pump is this unit, so the
       ratios hold. The absolute current moves the loop gain, which the
       model bench measures from the transistors.
     - Rows pump_dc_error and loop_gain_low and loop_gain_high on the
       transistor pump.
   * - 82
     - The reset delay's spread over the crossing corners needs a ratio of
       1.36 between its ends, against the 1.33 of a 150 to 200 ps window,
       so no recentring meets it at every crossing corner.
     - low
     - None. reset_delay is met at the three sign-off corners.
     - Row reset_delay, and pending item crossing_misses.
   * - 83
     - Band tails copied the beta multiplier's current, 41 % higher at
       125 C, so hot dies ended N = 8 in cal_fail.
     - high
     - Tails copy vdd / 120 kOhm across an rppd.
     - make crossings: vco and search benches.

The reviewer found sound: the sub pump's imbalance estimate with units of
one size, the phase margins (64 to 67 deg narrow, 50 to 56 deg wide), the
loop-gain spread of 1.74 inside 2.0, a start-up of the mirror lines in
3.1 us, and a reference spur near -49 dBc at 50 ps of static offset.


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

The pump was redesigned after that record (failure notes 4.13 to 4.19), and the
patch was carried over to the new schematic. The same pair of runs on the new
pump gave the figures below. The correct pump is ``signoff sim`` of the cycles
bench at the typical corner on commit f8f293f, and the swapped copy is the same
command on a clone of commit bb282c5 (the same pump, with the pump enable latch
of failure note 6.11) with the patch applied before the build.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (cycles bench, typical corner, schematic)
     - correct pump
     - main pump's inputs swapped
   * - time error of the first cycle, early run / late run (ps)
     - 19.91 / -19.98
     - 20.29 / -19.62
   * - time error of the last cycle, early run / late run (ps)
     - -4.89 / -11.68
     - 135.19 / -130.42
   * - net pump charge of the first cycle, early run / late run (fC)
     - 0.486 / -0.145
     - -0.722 / 0.720
   * - cycles.ok
     - 1
     - 0

The swapped copy again gives the wrong sign in both runs, and the runs move
265.6 ps apart in ten cycles, so ok = 0.

The pump was redesigned afterwards (findings 14 to 16), and again without
its balance loop (findings 54 and 55). The patch now drives the main pump's
PMOS switches from the n lines' final-inverter inputs and its NMOS switches
from the p lines'. On a clone of commit 12cc931 with the patch applied
before the build, ``signoff sim signoff/typical/spora_typical.toml cycles
--corner tt_1p20V_27C`` stopped before its two runs: the bench's DC sweep of
the pump found the main pump's net source and sink both reversed (-11.60 and
-11.64 uA at code 0 and 0.350 V) and refused to compute I_eff, so the bench
gave no ok (6.6 CPU minutes). The correct pump on the same schematic gave
ok = 1 with the feedback buffer of failure note 2.5 (commit f0cae88, 12.1 CPU
minutes). The patch gets no fault entry, because the loop benches now
simulate the extracted pump, which a patch of the schematic does not reach,
and because a bench that stops with an error is no catch.


3. Bench CPU minutes at each corner
===================================

The table gives the CPU minutes (user and system) of each bench at each
corner, with its budget, from ``signoff sim`` runs of one bench at one corner
on this machine, one ngspice thread a run, measured with ``/usr/bin/time``.
The model bench counts its own runs. Each figure names the commit that it
was measured on, and a corner without a figure is marked as such. Runs made
while the machine carried more ngspice processes than cores read up to
about 1.5 times high.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 40

   * - Bench
     - Budget
     - tt
     - ss
     - ff
     - Runs
   * - vco
     - 3
     - 2.16
     - 1.85
     - 2.32
     - commit 3175f75, beside up to 13 other ngspice processes
   * - search
     - none
     - 1.83
     - 1.71
     - 2.14
     - crossing configuration only, not in CI; commit 3175f75, beside up
       to 13 other ngspice processes
   * - bias
     - 1.5
     - 0.81
     - 0.85
     - 1.21
     - commit ffb63f1, beside up to 13 other ngspice
       processes
   * - ring
     - 7
     - 10.09
     - 8.41
     - 11.39
     - 20 samples with the per-sample trim and the routed sampler
       load in the band of the search, commit b7589a5, three corners at
       once
   * - pump
     - 5
     - about 25
     - about 25
     - about 25
     - 20 samples on the extracted pump, estimated from its nominal runs;
       not measured
   * - pump (spora_cp)
     - 1
     - 1.2
     - 1.2
     - 1.2
     - nominal devices on the extracted pump, commit 161e8d6
   * - mode_kick
     - 1
     - 2.06
     -
     -
     - extracted pump, commit 414ea5d; ss and ff not timed
   * - pfd
     - 1.5
     - 1.8 to 2.3
     - 1.8 to 2.3
     - 1.8 to 2.3
     - 20 samples, commit 45868ca, the range of the three corners
   * - pwd and lpf
     - 1.5
     - 0.57
     -
     -
     - commit 7ac7fd8 and 8e5f2c9 at tt (0.51 and 0.06); ss and ff not
       timed since
   * - divider
     - 2
     - 3.52
     - 3.17
     - 3.86
     - commit 3175f75, beside up to 13 other ngspice
       processes
   * - ctrl_cosim
     - 1
     - 0.52
     - 0.53
     - 0.46
     - commit 204fc3f
   * - model
     - 5
     - 32.2
     - 35.4
     -
     - extracted pump with its transfer runs, CI run of commit 05e3795 as
       the bench counts its own runs, with about twice as many ngspice
       processes as cores; at ff it stops at the wide transfer fit before
       its count
   * - loop
     - 25
     - 68.6
     - 70.0
     - 68.8
     - extracted pump, settling and step runs on KLU, CI run of commit
       05e3795 as the bench counts its own runs, with about twice as many
       ngspice processes as cores
   * - cycles
     - 30
     - 17.1
     - 17.2
     - 19.2
     - extracted pump, the core on KLU, commit 6fb9131 at tt and d64b5e3
       at ss and ff, beside up to 9 other ngspice processes
   * - logic
     - 1
     - 1.4
     -
     -
     - four parameter files, no corner, commit 6e3f3d1
   * - powerdown
     - 1.5
     - 2.11
     - 1.79
     - 1.66
     - on KLU, commit 6fb9131 at tt and d64b5e3 at ss and ff, beside up to
       9 other ngspice processes
   * - flow
     - 5
     - 3.46
     -
     -
     - its own slow and fast corners

The extracted pump slows every bench that holds it, and its transfer runs
take the model and loop benches far over their budgets. CI in all took 627
CPU-minutes and 101 min 32 s on 8 cores in the CI run of commit 05e3795
against the aim of 200 (pending item ci_time). The
loop bench's settling run co-simulates the controller through d_cosim,
which doubles its time points, and needs a step limit of 0.2 ns.
