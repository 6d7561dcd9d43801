.. ==============================================================================
..  failures.rst             design failures, their causes and fixes
.. ==============================================================================

===================
SPORA failure notes
===================

Each note gives what failed, why, and what fixed it. Notes are grouped by
block, in the order the blocks were built.

1. Bias and oscillator
======================

1.1 Bias netlist with PMOS drain and source swapped
   The kit's PMOS symbol has its drain at the bottom pin, unlike the NMOS. The
   first bias schematic connected the PMOS devices upside down. The pins were
   connected again by the symbol's own pin names.

1.2 Ring read as not oscillating
   The frequency window demanded more edges than 12 ns could hold below
   1.6 GHz. The windows now follow the expected period.

1.3 Band top fell as the current rose
   Loads of 12 um ran in saturation at low current, and loads of 8 um pinned
   vbp at the replica amplifier's floor at the slow corner, which cut the
   swing to 0.25 V. The loads were settled at 10 um with a 2.5 um replica
   load.

1.4 Slow restart after power down
   Pulling the reference mirror low in power down left 0.2 pF of gate to be
   charged by 10 uA, which delayed the restart by about 15 ns. That switch was
   removed.

1.5 Band change settled slowly
   The replica amplifier slewed at 8 mV/ns (10 uA into 1.2 pF), so a band
   change took more than 10 ns to settle. Its tail was raised to 40 uA.

1.6 First point after a band change read low
   In the vco bench the first point after a band change read low at the slow
   corner (610 MHz against 619 MHz). That point now settles for 8 ns, and a
   point counter flags any window that runs into the next point.

1.7 Converter headroom at the top of the window
   At the slow corner the vctrl-to-current converter lost headroom at the top
   of the window. The band-leg fingers were widened to 3 um.

1.8 Ring halved in frequency by the larger buffer pairs
   With buffer input pairs of 8 um2 a device (16/0.5) the ring ran at
   296 MHz in place of 559 MHz (typical, band 1, mid-window, hand deck),
   because each ring node carries two of these gates. The stage devices,
   the tail diode, the vctrl leg and the replica were scaled by 2.5, so the
   buffers load the ring in the same proportion as before.

1.9 Buffer output stuck at high frequency
   At 660 MHz (typical) the buffer output stayed high. The 4/0.26 mirror
   diode needed 0.74 V at the buffer current, which left x below the tail
   node plus a saturation voltage, so the input pair ran in triode and y
   swung only 0.43 to 0.53 V. A 12/0.26 mirror cured it at typical, but at
   ss, 1.14 V and the top of band 3 (726 MHz) y still stopped at 0.88 V. The
   mirror is now 24/0.26.

1.10 Buffer output stuck at the bottom of the window
   At the window bottom the ring's swing falls to 0.2 V a side and its
   common mode rises, which lifts the buffer's tail node and the low level
   of y to 0.58 V. The first inverter, with its reset device at 2.5/0.4, no
   longer tripped, and ph0 stayed low. At ff and -40 C the low level of y
   reached 0.65 V. The reset device is now 1.2/0.8 and the pull-up MPA
   12/0.2, which keeps the trip point above the low level of y.

1.11 Band 0 too fast at the fast corner
   With the scaled ring, band 0 started at 441 MHz at ff, 1.26 V and -40 C
   against 351 MHz at ss, so range_low_search (387 MHz) failed there. The
   swing was set by the reference current through RREF, and that product
   follows 1/(mu R), so the ring's frequency for a given current varied by
   1.4 times between the corners. The replica now takes its swing from an
   rppd divider on vdd (RREF and RRB), which holds the swing at 0.42 vdd,
   and the base leg was cut from 31 to 24 units.

1.12 Points below mid-window still moving at the slow corner
   At ss the points reached by a falling vctrl ramp near the window bottom
   moved by up to 10 % between their two periods. The vctrl mirror (MPV,
   MLV, 240/1) had a gate time constant near 5 ns at 95 uA. It is now
   160/0.65, and the drift that remained is note 1.13.

1.13 Bottom of band 0 unsettled at the slow corner
   With the points read as late as possible, the bottom of band 0 at ss
   still differed by 6.8 % between its two periods. A hand run showed the
   frequency falling for about 7 ns after the ramp while vbn, which drives
   the tail gates (about 5.5 pF), settled at the low current there. The
   bench holds that point for 19 ns.

1.14 Phase spacing far above its limit with mismatch (unmet)
   The ring bench gave 21.8 ps of worst spacing error in one of two samples
   at typical, against 10 ps, while the nominal run gave 2.5 ps. With
   mismatch left only in the ring stages the same seed gave 18.7 ps, and
   with mismatch only in the buffers 19.3 ps, so both parts are about twice
   over. The kit also varies the length of every device by 2 nm (sigma),
   which is 1.5 % of a 0.13 um device, but drawing the buffer's driver
   stages at 0.26 um made the same seed worse (32.4 ps), so the cause is
   not found yet. Over 20 samples the worst errors are 34.6 ps (typical),
   37.7 ps (ss) and 30.1 ps (ff, 19 samples), and the row stays open.

1.15 Short tail diode fault aimed at the wrong row
   The planted fault with MND at 0.13 um was first written to fail
   range_high, on the expectation of a slower ring. At typical the ring ran
   from 599 to 878 MHz instead, which points to a higher vbn from the short
   diode, so that the 1 um tails carry more than it does. The fault now
   names range_low.

1.16 Ring bench without an operating point at the fast corner
   At ff, 1.26 V and -40 C six of 20 mismatch samples stopped in the
   operating point ("timestep too small"), with stage 0 forced to a full
   0.5 V split. A 0.3 V split still left five samples without one. More
   gmin and source steps did not help, and 1 GOhm from every node to ground
   (rshunt) did, so the ring bench sets it.

1.17 Replica bias noise on vbp (jitter unmet)
   The model bench gave 58.2 ps of jitter at typical against 12 ps, 54.3 ps
   of it from the bias chain. The replica loop moves vbp by the gate-referred
   noise of the replica's load MRP and, scaled by gm, of its tail MRT, and
   every ring load takes vbp, so that noise is common to all stages. A
   .noise run of the bias chain at the bench's lock point gave 50.7 ps from
   MRP (mostly flicker noise of its 2.9 um2 gate) and 17.8 ps from MRT. The
   ring's frequency follows vbp at about -6.6 GHz/V and its tuning runs
   mainly through vbp, so a filter on vbp would put a pole near the
   crossover and was not used. A longer load was not used either, because
   at 1.04 um it needs 30 to 56 mV more gate drive than the ring's 0.26 um
   loads, varying with current and corner, which would move the ring's
   frequency by several percent. The replica is now twice a ring stage with
   its former lengths and finger widths (MRT 240/1, MR1 and MR3 60/0.13, MRP
   90/0.26), which leaves vbp and the tuning curves unchanged. The jitter is
   now 29.2, 35.5 and 22.7 ps at tt, ss and ff, with 20.3, 24.6 and 16.5 ps
   from the bias chain and 18.8, 22.7 and 13.7 ps from the ring itself, so
   the row stays open. The replica draws about 1.2 mA more at 500 MHz.

1.18 Ring bench edges placed by the time step
   With ngspice's default truncation tolerance the ring bench placed the
   phase edges up to 2 ps away from a run with a 10 ps step limit, so the
   nominal spacing error read 2.5 ps at typical where it is 1.0 ps. The
   bench now sets trtol to 1, which agrees with the 10 ps run within 0.2 ps
   at no extra CPU time. It also no longer drops a sample that mismatch
   moves far from 600 MHz. A first run of 6 ns measures the sample's period,
   vctrl is moved by the frequency error over the corner's band 2 slope,
   and the spacing is read in a second run from its own operating point. A
   vctrl step inside one run was tried first, but at ss the bias still moved
   the period by 1 % three nanoseconds after the step. A record that the
   trim leaves more than 1.5 % from 600 MHz, whose two periods differ by
   more than 1 %, or that runs past its end gives no figure.

1.19 Cause of the phase spacing error
   At 600 MHz each ring node swings only 0.26 V (0.92 to 1.19 V at typical)
   in nearly a sine, so the differential slope at a crossing is 2 pi f A,
   about 1 mV/ps. An offset of 1 mV at a stage or buffer input therefore
   moves an edge by about 1 ps. A limit of 10 ps on the worst of 160
   spacings (20 samples of 8) needs a spacing sigma near 2.9 ps, or about
   2 ps for each edge. The table below gives, for each group of devices,
   the spacing variance that the kit's mismatch causes. It comes from hand
   runs at typical on nominal devices, with one device at a time shifted by
   5 mV of threshold or 2 nm of length and scaled to the kit's sigma
   (3.9 mV um for NMOS and 2.2 mV um for PMOS over the square root of the
   gate area, 2 nm of length for every device).

   ============================  ===========  ================
   Devices                       Size         Variance (ps2)
   ============================  ===========  ================
   Ring pair, threshold          30/0.13      25.7
   Ring latch, threshold         30/0.13      24.9
   Ring pair, length             30/0.13      17.8
   Ring latch, length            30/0.13      20.7
   Ring load, length             45/0.26      15.1
   Ring load and tail, other                  4.8
   Buffer pair, threshold        16/0.5       12.1
   Buffer tail, threshold        24/1         12.2
   Buffer mirror                 24/0.26      7.4
   Buffer first inverter (MPA)   12/0.2       10.3
   Buffer, other devices                      4.2
   Sum                                        155 (12.5 ps)
   ============================  ===========  ================

   The sum agrees with the 20-sample run, whose spacings have a sigma of
   8.9 to 13.7 ps. Three facts set most of it. The kit draws the 2 nm
   length spread once for each device, whatever its width or finger count,
   so at 0.13 um it moves the current of the ring's pair and latch by 1.5 %
   and widening them does not help. The phase buffer decides about 590 ps
   after its input crossing, where y is near its low level and falls at
   only 0.6 mV/ps, so its delay follows its own tail current and the first
   inverter's threshold. The threshold terms fall only with gate area,
   which loads the ring nodes and raises the ring current needed for
   600 MHz. Two thirds of the gate area on a ring node is already buffer
   input, and the ring ran 11 % slower with buffer pairs of 12/0.5 than of
   8/0.5. Sizing within the power limit (14 mW, 10.9 mW now) cannot bring
   the variance from 155 ps2 to the 8.4 ps2 that the limit needs. A larger
   swing at 600 MHz, a buffer that decides at its input crossing, or a trim
   of the phases is needed.

1.20 Phase spacing attempts 2 and 3 (unmet)
   Both attempts keep the gate area on a ring node about the same, so that
   the tuning curves and the bias stay as they are, and move part of it from
   the buffer inputs to longer ring pairs. The first attempt is note 1.14.
   The table below gives the worst spacing error of 20 samples from the
   ring bench with the trim of note 1.18.

   ==========================================  ========  ========  ========
   Design                                      tt (ps)   ss (ps)   ff (ps)
   ==========================================  ========  ========  ========
   Ring pair and latch 30/0.13, buffer 16/0.5  33.6      38.8      32.3
   Ring 30/0.26, buffer pair 8/0.5             26.5      56.2      25.0
   Ring 30/0.18, buffer pair 14/0.5            27.2      35.5      26.3
   ==========================================  ========  ========  ========

   The 8/0.5 buffer pair lowered the ring's share as expected, but at ss its
   delay became more sensitive to its input offset (1.9 ps/mV against
   1.4 ps/mV), so ss got worse. The last design runs about 2 % slower,
   which moved K_VCO at the 500 MHz lock point from 546, 385 and 705 MHz/V
   to 532, 339 and 703 MHz/V at tt, ss and ff (vco bench), and it left the
   middle point of band 1 at ss unsettled in the vco bench (its two periods
   3.18 % apart against 3 %, and 1.71 % on the first design). The ring
   stage and the buffer are therefore back at the first design's sizes.
   Neither attempt moves the figure near 10 ps, as the analysis of note
   1.19 predicts for sizing alone.

1.21 Replica amplifier ran against the power-down pull-down
   In power-down the oscillator bias drew 165, 111 and 244 uA at tt, ss and
   ff (power-down bench, one supply per block). MD3 pulls vbp to ground, and
   the replica's load then holds rep at vdd, so MO1 is fully on. Its current
   found a path through MO2 in reverse, from the tail node to vbp, and MO3
   and MO4 mirrored it into MD3 (vbp 0.125 V, oa 0.35 V at tt). The tail
   itself was off. A PMOS switch (MRS) now opens the top of the swing
   divider in power-down, so vref falls to ground, MO2 stays off, and the
   divider's own 10 uA stops as well. RREF is 0.4 um shorter to make up the
   switch's 200 Ohm, which keeps vref within 0.04 % of its old value at the
   three corners. The vco and bias rows stayed within 0.3 % of their
   earlier figures at the three corners. After a release of pd the bias
   settled within 0.6 ns of its old time at every corner (0.131, 0.226 and
   0.102 us at tt, ss and ff, hand runs of the bias bench with pd stepped).

1.22 Oscillator bench without an operating point at typical
   With the sampler load routed from the floorplan (branch phase-dist,
   commit 6517843), the vco bench stopped
   in its operating point at tt ("timestep too small", every node NaN) and
   gave no figure for any of its rows. ss and ff still ran. The bench's
   operating point was already marginal, since on the earlier load both
   gmin stepping methods failed at tt and only source stepping converged.
   With the new load it converged or failed on no more than the order of
   the load's lines, at tt and at ss. 1 GOhm from every node to ground
   (rshunt), which the ring bench already sets (note 1.16), made gmin
   stepping converge at once, so the vco bench takes the same option. It
   moves the band edges by at most 0.15 %.

1.23 Cycles bench at typical with the routed sampler load
   With the routed load the cycles bench at tt gave ok = 0. The late run,
   started at -19.3 ps, gave +0.136 fC in its first cycle, where the
   generic load gave -0.142 fC from -20.0 ps (signoff sim of commit 8b6fad0
   with the routed load, CI run of commit bace33b). The routed load puts
   less capacitance next to the buffer, so the divider's clock edge and the
   feedback edge move by a few ps, and the pump's static offset already
   puts the first cycle's zero crossing near -20 ps at the lock point. The
   generic load stays in the benches until the pump's offset leaves the
   bench a margin (pending items phase_distribution and cp_in_loop).

1.24 Oscillator too fast on hot dies
   At tt 1.2 V 125 C band 0 began at 460.2 MHz, and at ff 1.26 V 125 C at
   523.3 and 567.9 MHz with typical and bcs passives, against 400 MHz; the
   search bench, the controller's cold start on those corners' own tuning
   curves, ended in cal_fail for 2, 3 and 3 of N = 8 to 12 (signoff sim of
   commit 94efc2e at the crossing corners). Every band's tail was a copy of
   the beta multiplier's output, which rises by about 41 % from 27 to
   125 C, and the vctrl leg's current at the window bottom moved with its
   threshold. The locked corners pair ss with 125 C and ff with -40 C, where
   the two cancel, so no run had seen it. The legs now copy vdd / 120 kOhm,
   which an amplifier holds across an rppd as the pump's reference does,
   and a copy of the vctrl leg with its gate at the window bottom takes that
   leg's offset back from vbn. Band 0 now begins at 274.5 to 363.6 MHz at
   the 27 corners of the datasheet's section 8 (signoff sim of commit
   3175f75).

1.25 Ring without gain at the band 0 bottom when hot
   With the legs on the new reference, the first sizing left the ring at
   the bottom of band 0 with too little swing to switch at ff 125 C, and
   the phase buffers then stuck at ff 1.14 V 125 C (hand runs of the vco
   bench's deck, not kept). Loads set by the replica to one current conduct
   more the wider they are, so at 45 um the stage's gain fell below one at
   the lowest tail current. The loads are now 36/0.26 and the replica's
   swing 0.46 vdd, with the replica load MRP at 72/0.26.

1.26 Power-down current through the amplifier's pull-up
   A pull-up on the amplifier's output, meant to open MB0 in power-down,
   drew 83 uA at tt through the idle amplifier (power-down bench, one run
   during the mend). The pull-up is gone; an NMOS switch in MB0's drain
   (MSB) opens it instead, and the power-down current is 22.18 uA at tt.

1.27 Operating point lost with a start-up sense taken from the amplifier
   Comparing the start-up sense against a current derived from the
   amplifier's output lost the operating point of the vco bench. The
   comparator keeps the beta multiplier's current as its reference, at 0.6
   of it (MSN 1.2/2), because that current runs 0.7 to 1.4 times the leg
   reference over the corners and the kick must end at every corner. The
   kick therefore ends at 40 to 85 % of the final leg current, and the rest
   settles through the 100 kHz filter (note 1.30).

1.28 Cycles bench's shrink test at typical after the mend (unmet)
   After the mend the cycles bench at tt gave ok = 0: the two runs'
   difference went from 39.78 to 16.51 ps in ten cycles against 13.26 ps
   (signoff sim of commit b7589a5). The ring's response to a 10 mV step of
   vctrl is the same as before within 3 % (505 against 492 MHz/V, settled
   in 5 ns; hand runs of both rings). The earlier design passed with 40.06
   to 12.93 ps (signoff sim of commit 14ec470) after a vctrl search that
   landed 47.8 ppm slow, which the search's 50 ppm bound allows and which
   drifts both runs by about 1 ps a cycle; the new ring's search landed
   9.6 ppm from 600 MHz. A copy of the bench on commit 3175f75 with vctrl
   61 uV lower, so that the new ring too runs about 48 ppm slow, gave 39.69
   to 13.54 ps. The shrink test reads the search's landing as much as the
   loop, and the late run sits near the pump's lock point of -18 ps, where
   its charge is near zero. The row stays unmet at tt (signoff/pending,
   cycles_typical).

1.29 Band 0 curve at ss -40 C beyond a quadratic (crossing, no figure)
   At ss -40 C the vctrl leg is in weak inversion at the bottom of the
   window, so band 0's curve bends twice and the quadratic that the model
   takes misses a point by 1.47 to 1.56 % against its 1 % bound; the search
   bench then gives no figure at those crossings (signoff sim of commit
   3175f75). The vco bench's own rows hold there. A wider vctrl leg
   (100/0.26 with RV 18 um) met the bound at 1.14 V but gave a singular
   matrix at 1.26 V, and was not taken.

1.30 Start-up figure from an unsettled record
   The bias bench gave start-up figures of 0.107, 0.202 and 0.074 us at
   tt, ss and ff from a record of 450 ns, taking the mean over its last
   30 ns as the final tail current, while the legs settle through the
   100 kHz filter for microseconds, and its drift test (1 % over 60 ns) could
   not see a settling that slow. The same deck run to 5 us at tt on the
   mended bias puts the ring's tail 16.3 % below its final value 0.107 us
   after the ramp, 8.9 % below 1 us after it, and within 5 % only 1.98 us
   after it, while the beta multiplier is within 5 % after 0.043 us (hand
   run of the bias bench's deck to 5 us, commit 3175f75, read from its
   waveform). The bench now carries the change between two windows 200 ns
   apart over the longer filter's 3.1 us and gives no figure while that
   exceeds 1 %, and the startup row is unmet (signoff/pending).

1.31 Cycles bench without an operating point at typical
   On commit 3175f75 the cycles bench at tt stopped in its start run: the
   operating point at the searched vctrl of 0.7105 V was found only by
   source stepping, after a singular matrix at an internal node of an
   extracted rppd segment of the pump, which the benches' run code treats
   as a failed run (signoff sim of commit 3175f75; the fault of note 9.15,
   met here for the first time by this bench). A copy of the same run with
   vctrl 61 uV lower had converged. The PLL core's deck now sets 1 TOhm
   from every node to ground, as the pump's own decks do, and dynamic gmin
   stepping then converges at once (hand run of the failed start deck).

1.32 Top of band 1 read across the next point
   The known-answer case of the oscillator bench, moved to the longer
   points of commit 3175f75, read a band 1 top of 530 MHz as 533.7 MHz with
   one point overrun, and chose band 1 for the lock point where band 2 was
   right. The point had 10.5 ns, so after the 5 ns wait three periods at
   531.25 MHz, the band search's threshold, could run into the next point,
   depending on the phase at its start. The point now has 12 ns (make
   test).

2. Divider
==========

2.1 First cell stuck
   A stage-2 keeper shared its tail with the stage-1 keeper and gave the
   precharged node a path to ground. That keeper was removed, and a foot
   device on stage 1 was added.

2.2 Irregular start-up periods
   Started from the operating point, the chain gave 4 to 18 cycles of wrong
   periods, and .nodeset had no effect. The benches now start the chain by
   initial condition in a state where every cell clock is low, three clock
   cycles before fb rises.

2.3 A failed measure reused the previous case's edge
   In the divider bench's loop a failed measure kept the previous case's
   edge. The edges are cleared before each measure, so a miscount shows as a
   large error.

2.4 Ratio error from the time step
   The 300 MHz runs read the ratio 0.0014 off N at ss and ff with every count
   right. A hand run at ss (N = 10) with a 2 ps step put every feedback period
   after the first within 0.01 ps of ten input periods, so the divider was
   right. The bench's step of period / 50 (67 ps) was as long as the fb edge
   (60 ps from 20 to 80 %), which moved single periods by up to 10.6 ps.
   Judged period by period, the fast runs at ff were off by up to 4.8 ps as
   well. Every run now sets trtol to 0.5, so the step follows the edges and a
   period reads within about 0.5 ps. The bench leaves out the first feedback
   period and judges the next two each on its own, so a drifting or
   unsettled record fails.

2.5 Feedback edge moved by the PFD's state
   On the pump without its balance loop and the matched PFD, the cycles
   bench at tt failed its start test: the two runs' first errors lay
   44.41 ps apart against 40 ps within 10 % (signoff sim of commit
   12cc931). Read from the runs' edges, the feedback edge at the PFD input
   came 3.6 ps later when the reference edge had arrived first, because the
   divider's sg13g2_buf_1 drove the PFD's input pair and the switching
   latch behind it pulled on the slow edge. The feedback buffer is now an
   sg13g2_buf_2, as on the reference side and in the pump transfer run, and
   the runs start 40.06 ps apart (cycles at tt on commit f0cae88, ok = 1,
   12.1 CPU minutes).

3. PFD and pulse-width detector
===============================

3.1 Reset delay above its aim
   The kit flip-flop takes about 250 ps from reset to output, so the UP and
   DN pulses were 290 to 310 ps wide at typical and 436 ps at the slow corner.
   A gate delay spreads by about 1.4 to 0.7 over the corners, which cannot fit
   150 to 200 ps. The pulse now ends on a reset ramp of rppd and gate oxide
   and starts on a replica of the same ramp with a short resistor, so the gate
   delays cancel. The width is 178, 180 and 165 ps at tt, ss and ff.

3.2a Flip-flop mismatch made up to dn skew
   In a 20-sample mismatch run the kit flip-flops gave 7 ps sigma between the
   up and dn rising edges, enough for 8 ps of pump offset sigma on its own.
   Custom edge latches with 0.26 um set devices replaced them.

3.2b PFD gain above 1 near lock
   The reset nand loads each latch output with a capacitance that depends on
   the other input, so a 20 ps phase error gave 25 ps of net pulse width. Each
   latch output now drives the reset ramp and its replica through separate
   buffers, which brings the net width to 20.7 ps at typical.

3.2 Skew between complementary outputs
   Q_N leads Q by one inverter, and a pass-gate splitter left about 50 ps of
   skew. Separate first stages, cross-coupled pairs and stronger output
   drivers brought it to 2 to 6 ps.

3.3 Unequal signs of error
   A plain two-input NAND in the reset path made the two signs of error differ
   by 12 ps. The reset gate now has mirrored NMOS stacks.

3.4 Edges placed late by the simulator
   With ngspice's default truncation tolerance and large steps, edges came
   out 20 to 30 ps late. The PFD and PWD benches set trtol to 1 and 2, checked
   against a 5 ps step.

3.5 Replica thresholds spread over corners
   Delays built from gates and MIM capacitors spread by 25 to 40 % over
   corners. The replica delays now use an NMOS gate capacitor, whose oxide
   corner runs opposite to the rppd resistor.

3.6 Late wide flag at the slow corner
   With flip-flop samplers the wide flag settled 1.9 ns after the reference
   edge at the slow corner. Latches that follow the pulse replaced them.

3.7 Detector replica no longer matched the PFD
   The detector replicated the flip-flop reset of the first PFD, which the new
   reset ramp replaced. The lagging pulse now serves as the replica: each
   rising edge is stretched to the falling edge of ref, delayed by a ramp, and
   an arbiter decides which edge came first. With flip-flop samplers in place
   of the arbiters, their setup time moved the wide threshold from 220 to
   310 ps over the corners.

3.8 Short lagging pulse lost at the slow corner
   At ss a lagging pulse of 150 ps did not set the stretch latch, and the wide
   threshold fell to 113 ps. The latch's set devices are now 4 um wide.

3.9 Pulse widths unmatched at the slow corner
   The pump bench at ss spread its offset mostly through the PFD (note
   4.21). Twenty mismatch samples of the pfd bench at ss gave a sigma of
   the net pulse width of 10.1 ps (commit 08f3f83), because the up and dn
   paths used output stages of different size and the lagging input saw
   one gate more. Fix: each input drives an inverter pair of equal size,
   the timed devices are 0.18 um long, and up and dn come from equal nor
   stages on one shared kill inverter. The sigma at ss is now 4.10 ps
   (stretch row pulse_match, commit 45868ca).

3.10 Latch left set by the operating point
   The pfd bench's operating point could leave one of the edge latches
   set, so its first pulse was a full period wide and the measurement
   read it as skew. The bench now clears the latches by an initial
   condition on their outputs and judges only pulses after a full reset.

3.11 Mismatch draw moved by the order of devices
   Renaming and reordering devices in the PFD, with no change of size,
   moved pulse_match at ss from 4.00 to 4.10 ps, because the kit draws
   each device's mismatch in netlist order from the fixed seed. Every
   mismatch figure therefore names the commit that made it.

3.12 Reset delay at ss and -40 C (crossing corner, unmet)
   reset_delay is met at the three sign-off corners (174.4, 196.2 and
   154.9 ps, commit 45868ca) but reads 210.5 ps at ss, 1.14 V and -40 C.
   Its spread over the crossing corners needs 1.36 between its ends
   against the 1.33 of the 150 to 200 ps window (design review finding
   82). Three attempts: reset ramps of 3.6 um (ff then below 150 ps), the
   reset path's devices matched to the output stages (203.5 ps), and ramps
   of 3.45 um (210.5 ps). The miss stays in pending item crossing_misses.

4. Charge pump and filter
=========================

4.1 Sink reference out of saturation when hot
   The wide-swing NMOS reference could not keep its cascode saturated at
   125 C. A follower level shift and a boosted cascode fixed it.

4.2 Threshold jump in wide PMOS fingers
   PMOS fingers wider than 15 um show a step of about 0.1 V in threshold in
   the kit model. Every finger is now 10 um or less.

4.3 Leakage from vctrl when hot
   With the switch ahead of the cascode, vctrl leaked at 125 C and recovered
   slowly after each pulse. The switch is back after the cascode.

4.4 Dump buffer oscillated
   The unity buffer that holds the dump node at vctrl had 8 degrees of margin.
   Short mirrors and 0.86 pF give at least 50 degrees at every corner.

4.5 Idle wide leg leaked into the dump node
   The idle wide-leg cascode leaked 3.7 uA at the slow corner. Idle wide nodes
   are now parked at the rails.

4.6 Cascode bias deadlock
   The cascode bias could start in a dead state. It is now fed from an
   uncascoded copy.

4.7 Ringing sub-sink reference
   The sub-sink reference loop rang for about 5 us. A zero resistor and a MOS
   capacitor damp it.

4.8 Charge integration biased by the bench
   Trap ringing on a stiff vctrl source biased the integrated charge by up to
   1 fC. The pump bench holds vctrl through 1 kOhm and a copy of C2.

4.9 Static offset above 50 ps with mismatch
   With spora_pfd driving the pump, the offset reaches 111 ps at typical and
   129 ps at the slow corner in the mismatch run. The pump converts edge skew
   between up and upb (and dn and dnb) into offset at 1 to 1.5 ps per ps, and
   the PFD's skews and pulse-width mismatch are several ps. The redesign in
   notes 4.10 to 4.15 replaced this pump.

4.10 Pump bench read its points before they had settled
   Each vctrl point was read 19 to 39 ns after the bench's own 125 mV step,
   while the dump node follows vctrl with a time constant near 100 ns. Every
   point now starts from its own operating point. The charge of each cycle is
   read from an ideal hold capacitor and from the current that the hold
   resistor returns. After two cycles that leave the operating point, two
   in-phase cycles must agree within 2 ps, and a cycle with the feedback edge
   200 ps late gives the net pump current.

4.11 Cycle charge depended on the time step
   With ngspice's default truncation tolerance the charge of identical cycles
   moved by up to 0.1 fC (about 8 ps) between step limits of 20 and 100 ps.
   The pump bench sets trtol to 1, which brings repeated cycles within about
   0.01 fC.

4.12 Sub-pump imbalance sigma above 0.4 %
   With 256 um2 sub mirrors and replicas the static sub imbalance of the
   20-sample run at typical spread from -20 to +17 nA (sigma 10.5 nA of
   2.45 uA at scale code 0, 0.43 %), and one sample reached 48 ps. The
   mirrors and their replicas now take 784 um2 each, which gives a sigma of
   about 5.5 nA (0.22 %).

4.13 Steering switches near threshold at the window ends
   The 2/0.13 main switches run near threshold at the ends of the window (the
   PMOS at the bottom, the NMOS at the top), where their drop follows their
   threshold. Threshold mismatch between the vctrl and dump switches then
   moves pma or nma between the two states, by an estimated 0.3 fC a pulse,
   and in the mismatch run at typical the offset of one sample changed by up
   to 27 ps across the window. The main switches are now 8/0.13.

4.14 Sub-pump balance loop moved with the bench's vctrl
   Held through 100 kOhm, vctrl drifted by 0.7 mV over 15 cycles. The balance
   loop followed it with a lag, moved vnsub by 0.3 mV and the offset by
   25 ps. The hold is now 10 kOhm and 2 pF, which stands for the filter with
   C1 held, as in lock.

4.15 Complementary switch partners failed at the slow corner
   A partner switch of the other type beside every steering switch kept one
   of each pair well on at both window ends and cut the offset spread at
   typical. At ss, 1.14 V and 125 C their injection left about 3 fC a cycle
   in vctrl at the top of the window (-300 ps) and cut the net current to
   9.5 uA. The partners were removed.

4.16 Wider main switches made the slow corner worse
   With 8/0.13 main switches the offset at ss stays within 50 ps at the
   bottom of the window but reaches 80 to 100 ps at the middle and top in
   the mismatch run, while the nominal run gives 13 and -15 ps there. Main
   switches of 16/0.13 and a six-finger sink cascode, meant to cut the drop
   and the capacitance on pma and nma, raised the worst of the first 12
   samples to about 260 ps. The error grows with switch size at the slow
   corner, so it comes from the switches' own charge rather than from their
   drop, and the 8/0.13 switches were kept. The pump_offset row is unmet at
   ss.

4.17 Loop gain too high with the resized ring
   The ring was resized for the phase buffers' larger input pairs, and its
   K_VCO at the 500 MHz lock point rose to 547 MHz/V at typical, 413 at ss
   and 710 at ff, against the 330 MHz/V that the pump was sized for. The
   model bench at typical gave a wide-mode loop gain of 1.50 to 1.86 times
   its design value and a wide margin of 44.6 deg. The pump's reference
   resistor was lengthened from 303 to 466 um, which sets every pump current
   to 0.65 of its former value, for a K_VCO of about 510 MHz/V in the middle
   of the corner spread.

4.18 Sub-pump balance loop made the narrow loop unstable
   In the CI run of commit a6341d8 no corner locked, and the narrow step run
   at typical rang with growing amplitude (200, -162, 845 and -2022 ps at
   cycles 0, 22, 32 and 48). With vctrl ramped by 10 mV over 200 ns and the
   PFD inputs in phase, the pump alone delivered up to 37 fC a cycle while
   the replica node rsub swung by 450 mV. Both rsub (the cascoded replica
   output) and vnsub (30 pF of sink gates) integrate, so the balance loop had
   almost no margin, and every move of vctrl set it ringing near 1 MHz, where
   it drove the sub pump against vctrl. A 300 kOhm rppd from rsub to vctrlf
   and tails cut to a quarter leave one dominant pole at vnsub. The same ramp
   then leaves only the charge of the dump nodes that lag vctrl through
   RISO (about 0.4 fC per mV, which damps), and the narrow step at typical
   settles from 200 ps with about 20 ps of undershoot. The resistor sets the
   balance error to the amplifier's offset over 300 kOhm, about 1 nA per
   0.3 mV.

4.19 Mode switch moved the pump off balance (unmet)
   With the balance loop repaired, the settling runs at tt and ff (commit
   cdba0f6) lock in wide mode and then toggle between the modes. In a run
   at tt with wide mode dropped at lock, the pump pulls about 0.3 uA from
   vctrl for over 200 ns after the switch, which moves the phase past the
   wide threshold. The wide leg's cascodes (675/0.5 and 375/1) have their
   gates on the vcp and vcn lines, which they kick by -110 and +100 mV when
   the leg turns off. Tying the balance resistor to the dump node
   instead of vctrlf changed nothing. A copy with the wide leg on cascode
   lines of its own held vcp and vcn within 3 mV, but the pull stayed. The
   master lines vpm and vnm step by +6.5 and -7 mV at the switch, and the
   sub pump, which is on vctrl for the whole cycle, stays out of balance
   until its slow balance loop catches up. The wide leg's master copies
   (MWF on vpm, MWPF on vnm) are cut at their drains in narrow mode and
   dump their channel charge on those lines. In a further run with both
   copies steered to the supplies instead, vpm and vnm moved under 1 mV and
   the pull fell from about 5.5 to 1.4 fC a cycle, then 0.5 fC. That pump
   stands on branch pump-steer (commit 0c7e085), where the settling run at
   tt locks (slope 0.011 ps a cycle, static offset 16.2 ps). The other
   corners and the pump-dependent benches were not run on it.

4.20 Sub-pump balance error above the offset budget (unmet)
   On the pump of note 4.19 (commit 32600c7) the 20-sample pump run at
   typical gave a worst offset of 98.0 ps with 3 samples unsettled, and a
   static sub imbalance sigma of 8.4 nA. Hand runs found two causes. The
   balance amplifier's offset (about 1.8 mV sigma, mostly from its 2/2 and
   4/2 mirrors) appears over the 300 kOhm balance resistor as imbalance,
   and it reaches vctrl twice, once through the sub pump and once as the
   replica's own current through the resistor. The 28/28 sub sinks run in
   weak inversion (gm/I of 15), so their threshold mismatch moves about
   0.2 % of the current each. A sub sink mirrored from a master of its own
   at 14/56 (gm/I of 9), with the balance loop trimming only a 4/80 sink
   beside it and a 1 MOhm resistor, gave 81.6 ps with 2 samples unsettled
   (commit 8783d7f). With the amplifier's mirrors enlarged to 8/4 and 4/4
   and the resistor moved from vctrlf to the dump, the pump runs gave
   43.6, 120.3 and 42.7 ps at tt, ss and ff with every sample settled, and
   a sub imbalance sigma of 3.3 nA at tt (commits 9e576bd and 5ebdd72).
   That pump lost lock in the loop bench at tt. At the first switch to
   narrow mode vctrl stepped by about 2 mV, the error ran to -410 ps and
   the loop fell back to wide mode. With the balance loop returned to its
   former speed (300 kOhm and 5 pF) and a full-size sub master, the loop
   stayed in narrow mode after the switch but was still settling at the
   end of the run, at 0.91 ps a cycle with 47.8 ps of static offset
   (commit e4c8512). The cause of the step at the switch was not found,
   and the pump was returned to that of commit 32600c7, which locks.

4.21 Offset spread at the slow corner comes from the PFD (unmet)
   With the balance repair of note 4.20 the 20-sample pump run at ss
   (commit 5ebdd72) still reached 120.3 ps, with 9 samples above 50 ps,
   while the sub imbalance sigma was 2.4 nA (about 5 ps of offset). Hand
   runs of the pump deck at ss, with the kit's mismatch switched off
   device by device (mm_ok=0), placed the spread. With mismatch left only in the bench's
   two kit buffers on ref and fb, eight seeds gave an offset sigma of
   about 12 ps at mid-supply. With the PFD's mismatch added it was about
   26 ps over six seeds, close to the full run's 27 ps. Mismatch in the
   main switches, in their drive or in the main mirrors moved the result
   by a few ps over four seeds. The row at ss therefore waits on the
   PFD's edge and pulse-width matching as well as on the sub pump, and
   the bench's buffers take a share of its spread.

4.22 Balance loop rang with the narrow loop at ff
   The settling run at ff rang after the switch to narrow mode (note
   5.23), and the balance loop's replica node swung 14 mV with it. The
   balance loop's crossover sat too close to its second pole at the
   replica node (300 kOhm and about 0.4 pF), so it had little phase margin
   at ff, where the narrow loop's gain is highest. Fix: a 10 pF MIM
   capacitor (CSUBM) beside MCSUB on the integrating node vnsub lowers the
   crossover. A larger MOS capacitor (40/45) damped the ringing as well in
   a hand run but needed source stepping for the cycles bench's operating
   point, which the bench refuses, so the MIM capacitor was taken. The
   balance loop now needs 5.3, 5.0 and 4.5 us at tt, ss and ff to come
   within 1 % of balance from discharged sink gates, against 3.2, 3.1 and
   7.5 us before (balance_start deck), which at tt and ss is longer than
   the bias wait and the band search, during which the pumps are off. With
   the compensation the loop locks at tt and ff, and at ss the first
   switch to narrow mode now loses lock (pending row lock_corners).

4.23 Offset spread at the window's ends with small main switches
   With the balance loop removed and 2/0.13 main switches, the 20-sample
   pump run at tt gave an offset sigma of 12.7 ps in the middle of the
   window and 18.9 and 25.6 ps at its ends (worst 68.4 ps, commit
   d63e3ab). Near the rails the switches run close to threshold, and
   their threshold mismatch moves the cascode nodes pma and nma between
   the idle and the pulse state. Fix: main switches 8/0.13 in two fingers
   (commit d3d58bd), which gave 54.9, 46.8 and 60.6 ps at tt, ss and ff
   (commit 030ff1d).

4.24 Samples unsettled after one in-phase cycle
   With the 8/0.13 switches 2 of 20 samples at tt moved 2.5 ps between
   the in-phase cycles when the bench ran only one cycle to leave its
   operating point. The bench keeps two settling cycles before the two in
   phase, five cycles a point in all.

4.25 Nominal offset rising at the top of the window
   With 1/1 sink cascode units the offset without mismatch rose to about
   13 ps at the top of the window at every corner, since the short
   cascodes left the sink's output resistance low near vdd. Sink cascodes
   of 2/2 units at the mirrors' current density hold it within about 6 ps
   over the window at tt, ss and ff (commit c9810c8). The p master and
   its n feed went to 20 units in the same change, which halves the
   master path's share of the sub source's mismatch.

4.26 Pump offset above 50 ps at ss and ff (unmet)
   On the extracted pump with the drive of note 10.13 the worst of 20
   samples is 44.2 ps at tt, 57.2 ps at ss (19 samples with a figure) and
   51.5 ps at ff (CI run of commit c4e53b5). The spread at the
   window's ends comes from the main switches' threshold mismatch (design
   review finding 78), and the sub pump's imbalance sigma, 0.53 to 0.84 %
   by hand from the kit's A_VT and A_beta, stays above the 0.4 % aim.
   Three recorded attempts on this design: 2/0.13 main switches (68.4 ps
   at tt, commit d63e3ab), 8/0.13 main switches (54.9, 46.8 and 60.6 ps,
   commit 030ff1d), and 2/2 sink cascodes with 20-unit masters (51.7,
   58.9 and 57.9 ps with the PFD before note 3.9, commit c9810c8). The
   next attempt is transmission-gate main switches.

4.27 Larger mirror units slowed the mirror lines
   Mirror units at four times the area (16/16 PMOS, 8/32 NMOS) were tried
   on a development branch to take the sub pump's imbalance under 0.4 %.
   Read by hand, the gate lines of 31 units a side then settle with a
   time constant of 1.44 to 1.88 us, to 1 % in 8.4 to 9.8 us against 3.1 us
   with the present units, which delays the first lock, and ff at -40 C
   still misses 0.4 % (design review finding 79). The units stay at 8/8
   and 4/16, and the branch was not merged.

5. Loop benches
===============

5.1 Operating point of the whole core did not converge
   With every block on transistors, gmin stepping failed and source stepping
   failed at some bands. The dummy divider inputs were the cause: their TSPC
   latches have no defined state. The benches now start the ring with one
   step of a travelling edge, the divider three cycles before fb rises, each
   dummy's two latches set, and the PFD idle.

5.2 Pump enable dumped charge
   Turning the pumps on in the middle of the transistor runs moved vctrl
   enough to shift the feedback edge by 80 ps before the first judged cycle.
   The runs now enable the pumps from the start with the PFD idle, and the
   first reference edge arrives with the first feedback edge.

5.3 Settling run stopped with a too small time step
   With a 1 ns step limit the settling run failed with "timestep too small" at
   the reference buffer. The limit is 0.2 ns.

5.4 Mode switch threw the loop out of lock
   At ss, 1.14 V and 125 C the settling run locked at 1.51 us, and the switch
   to narrow mode lifted vctrl by 10 mV. The phase error swung to 380 ps, the
   detector saw wide pulses and the loop toggled between modes for the rest
   of the run (locked = 0). The filter's bypass switch had a PMOS twice the
   width of its NMOS, so the charge released when it opened did not cancel.
   Both are now 25 um, which cuts the kick to 2.6 mV in a run of the pump
   and filter alone at the slow corner. The wide resistance rises from 2.57
   to 2.69 kOhm at typical.

   With that kick gone the loop failed at typical too, which showed a second
   cause that the first kick had partly hidden. Turning the wide leg off
   switched its cascode gates to the rails and parked its inner nodes. In a
   run of the pump alone the shared mirror and cascode bias took over 500 ns
   to recover, and vctrl drifted down by about 2 mV in 100 ns, and the narrow loop lost lock
   at 340 ps of error. The wide leg now stays biased in both modes and sends
   its current to the dump node between pulses and in narrow mode, so no
   bias node changes with the mode. In runs of pump and filter alone the
   kick going narrow now peaks at +2.9 mV at typical and +2.5 mV at the slow
   corner and is gone within 50 ns, the kick going wide is under 0.5 mV, and
   no drift follows either. Power in lock rose from 4.37 to 4.83 mW
   at typical, and the pump bench's worst offset rose from 168 to 256 ps at
   the slow corner. That pump was replaced later (notes 4.10 to 4.16).

5.5 Settling run did not start from the stated phase error
   The phase integrator was released when the pumps were enabled, about
   10 ns before the first judged reference edge, and ran meanwhile at the
   preset's frequency, 5 % off at typical, so the first judged error was 680
   to 870 ps instead of 300 ps. A kit flip-flop clocked by the reference now
   releases the integrator at the first reference edge after the pumps are
   enabled. The phase stands still before that, and the reference and
   feedback path delays come from a short run at the corner, so the cycle
   before release reads the stated error.

5.6 Phase integrator limited by the relative tolerance
   With the whole start phase on the integrator node (0.24 cycles), reltol
   allowed 5 ps of phase error per Newton solve and the time error scattered
   by +-30 ps in lock. The node now starts at zero and holds only the phase
   gained since release, and the integrator runs in picofarads, so its
   charge stays below chgtol and never sets the time step.

5.7 Any XSPICE instance doubles the time points
   A pump-path run with one adc_bridge on a static node took 190 time points
   a cycle against 80 without it, at a 1 ns step limit, and neither trtol
   nor itl4 changed the count (reltol did). The controller runs through
   d_cosim, so the settling run carries this cost. The step runs for the
   model comparison force band and mode and skip the preset, so no logic
   acts in them, and they hold the controller's outputs as sources.

5.8 Settling run failed with a too small time step at 0.5 and 1 ns
   With the new controller a 1 ns limit failed at 288 ns (node pd) and a
   0.5 ns limit failed at 328 ns at typical. The limit stays at 0.2 ns.

5.9 Pumps enabled in mid-run disturbed a step run
   A step run that enabled the pumps 30 ns after the start drifted to
   -1.2 ns of error within 30 cycles, because the pump's bias needs hundreds
   of ns to settle after an enable (see 5.4). The step runs enable the pumps
   from the start and release the phase at the first reference edge.

5.10 Powered-down ring doubled the divider runs
   The divider bench measures the ring at the top of band 3 first. Kept in
   the circuit with pd high, the ring still doubled the time of every
   divider run (19 s against 8 s at typical). A netlist parameter now leaves
   it out after its own run, at the cost of one reload.

5.11 Time error read at the PFD inputs scattered by 7 ps
   At typical the settling run's last 50 errors, read at the outputs of the
   kit buffers that drive the PFD, scattered by up to 6.8 ps about their
   trend (locked = 0), while the integrated phase moved by 1.4 ps. The
   buffers' edges are faster than the run's time step. The errors are now
   read at the reference source and the divider's wave, each moved by its
   buffer path from a short run at 50 ps steps.

5.12 Glitches in the wide step run
   At 0.2 ns steps the wide step run showed one-cycle jumps of 3 mV in vctrl
   and up to 40 ps in the time error, and the model comparison read 23 %.
   The pump current in wide mode is 16 times larger, so a small error in a
   pulse width moves C2 visibly. The wide run takes 0.05 ns steps, which
   leaves a smooth response.

5.13 Settling run at ss still drifting after 190 cycles
   At ss, 1.14 V and 125 C the loop locked at 1.34 us, but over the last 50
   of 190 cycles the time error still fell 0.1 ps a cycle with vctrl still
   (locked = 0). The narrow-mode offset settles from 41 to 27.5 ps over
   about 2.5 us at that corner. With 260 cycles the last 50 move 0.004 ps a
   cycle and the run is judged locked.

5.14 Cycles runs did not start 20 ps early and late
   A start run at a quarter of the step placed the first feedback edge 19 ps
   away from where the two runs at the full step placed it, so they started
   at +35 and -8 ps. The ring's phase at that edge depends on the step. The
   start run takes the runs' own step again, which leaves them at about +18
   and -26 ps at typical.

5.15 Tuning fits failed on the new oscillator
   With the new oscillator bias the ring's curve is straight over the lower
   part of the window and bends over in its top quarter, and its bias
   settles for about 7 ns after a start at the slow corner. The loop bench's
   quadratic through four points of the whole window missed a point by
   0.51 % at typical (bound 0.5 %), and the cycles bench's seed missed the
   target by 2900 ppm, so three search runs ended 57 ppm away (bound
   50 ppm). The loop bench now fits four points over the lower three
   quarters of the window after 8 ns of settling, and fails when the lock
   point lies outside them. The cycles bench seeds from four points after
   8 ns.

5.16 Settling run past its time-out with the resized ring
   The resized oscillator bias, which the settling run simulates on
   transistors, raised the run's cost from about 36 to over 70 CPU-minutes,
   and in the CI run of commit 4f42b13 the typical run stopped without a
   record at about the bench's 90-minute time-out. The run is now 200 reference cycles. The loop locked
   after about 72 cycles at typical before the ring was resized (commit
   9784bba), so the last 50 cycles still follow lock there; the slow
   corner's narrow tail of note 5.13 is not covered, and that corner fails
   for other reasons now (see signoff/pending).

5.17 Cycles bench's vctrl search stopped 57 ppm away
   At typical (commit cdba0f6) the three search runs read +1081, -68.5 and
   +57.2 ppm. A step of 0.080 mV, worth +68 ppm on the seed curve, moved the
   reading by +126 ppm, so a reading over 20 ns of ring scatters by about
   40 ppm, close to the 50 ppm bound. Each search run now reads 40 ns after
   its 8 ns of settling, and a fourth run is allowed.

5.18 Short tail diode fault caught only as an error
   In the CI run of commit 728f8e9 the fault moved band 0's bottom to
   598 MHz, but the vco bench's noise post stopped on the zero gain that the
   deck writes when 500 MHz lies outside every band. A failed post voids
   every figure of the run, so range_low had no value instead of failing.
   The post now says that there is no lock point and prints no noise
   estimate (no row reads it), and the band rows are judged.

5.19 Broken filter bypass caught only as an error
   With the lpf_bypass_cut fault the filter deck of the model bench stopped
   on a singular matrix at tt and ff (an rppd's inner node left without a
   DC path), so margin_wide had no value there, although ss gave 18.1 deg.
   The deck now puts 1 TOhm from every node to ground, which changes no
   printed filter value by more than 1 in 10^5 on the clean design.

5.20 Broken filter bypass stopped the model bench at ff
   With the 1 TOhm shunts in place, the CI run of commit 3092228 measured
   the faulty filter at every corner, but at ff the model's cold start with
   the faulty wide resistance never settled, and the stopped model run made
   the whole bench exit, so margin_wide again had no value there. A stopped
   model run now leaves only cold_lock_us and relock_us unprinted (those
   rows then fail), and the margins use the bands of the fitted curves'
   search rule. On the faulty copy at ff margin_wide reads -9.3 deg; the
   clean design at ff still gives 0.238 us, 6.61 us, 65.5 and 47.0 deg.

5.21 Settling run's cost set by the controller's bridges
   ngspice lowers trtol to 1 in any deck with an XSPICE device, so the
   settling run, with the controller in d_cosim, takes about 296 time points
   a reference cycle in lock against 170 for a step run at the same 0.2 ns
   limit. At typical (commit 32600c7) it took 16.3 of the bench's 23.5
   CPU-minutes. Its figures depend on that tolerance. Run again with trtol 7
   (set xtrtol=7) it took 9.5 CPU-minutes, but the slope of the last 50
   errors moved from +0.011 to -0.039 ps a cycle and the static offset from
   16.2 to 19.6 ps. With trtol 3 and a 0.4 ns limit the loop was judged not
   locked (6.9 ps of scatter about the trend). With trtol 1 and a 0.4 ns
   limit the run took 15.6 CPU-minutes, 5 % less, and the offset read
   20.2 ps. The run keeps trtol 1 and the 0.2 ns limit.

5.22 Step runs resolved at the default trtol
   The step runs have no XSPICE device and run at ngspice's default trtol
   of 7. At typical the narrow step run as the bench makes it (0.2 ns limit)
   misses the same run at trtol 1 and 0.025 ns by up to 11.7 ps, which is
   5.9 % of the step, and the wide step run (0.05 ns) misses by 4.6 ps. At
   trtol 1 the runs at 0.05 and 0.025 ns agree within 0.9 ps (narrow) and
   1.1 ps (wide), while trtol 1 at 0.2 ns still misses by 7.3 and 8.4 ps
   and trtol 2 at 0.2 ns by 13.1 ps (narrow). At ss and ff the bench's runs
   miss the runs at trtol 1 and 0.05 ns by up to 19 to 22 ps, except the
   wide run at ff (4.4 ps). Compared with the model traces of the same bench
   runs, the model errors read as follows (bench run, then the run at
   trtol 1 and 0.05 ns).

   ======  ==================  ==================
   Corner  Narrow              Wide
   ======  ==================  ==================
   tt      15.46 / 13.67 %     8.65 / 8.50 %
   ss      27.16 / 19.19 %     24.24 / 20.52 %
   ff      19.46 / 15.54 %     20.55 / 21.37 %
   ======  ==================  ==================

   The runs at trtol 1 and 0.05 ns cost 278 to 310 s (narrow) and 146 to
   164 s (wide) against 125 to 144 s and 105 to 116 s, about 3.3 to 3.6
   CPU-minutes more a corner. Fix: both step runs now take 0.05 ns steps at
   trtol 1, because the model rows judge differences of a few percent of
   the step and a bench error of 4 to 11 % of it would decide them.

5.23 Settling run at ff still ringing at its end (unmet)
   At ff, 1.26 V and -40 C (commit 7089d2c, the steered pump of note 4.19)
   the loop switched to narrow mode and asserted lock at 1.04 us, but the
   time error then rang with a period of about 17 reference cycles and
   decayed slowly, from about 200 ps peak to peak after the switch to about
   70 ps in the last 50 cycles, with vctrl moving 1.1 mV (locked = 0, slope
   0.51 ps a cycle, scatter 50 ps). The narrow step run at the same corner,
   which starts from an operating point with the mode held, settles from
   200 to 20 ps without ringing. The same settling run by hand at a 0.1 ns
   limit rang in the same way (largest difference 4.8 ps, slope 0.50 ps a
   cycle, scatter 50.9 ps), so the time step does not cause it.

   A hand run of the wide step deck at ff with the mode switched to narrow
   at 615 ns (2 us, 6.9 CPU-minutes) rang in the same way, 16 to 20
   reference cycles a period and 40 ps peak to peak, with no sign of
   decay over 1.4 us. The sub-pump balance loop swings with it: its replica
   node rsub moves about 14 mV peak to peak against 0.7 mV on vctrl, and
   the sink gate vnsub 1.3 mV. The switch kicks rsub by 4 mV, so the
   balance loop takes part in the ringing, and the narrow loop and the
   balance loop together are too lightly damped at ff. An AC run of the
   idle pump at vctrl showed no admittance of its own (under 0.01 nS up to
   10 MHz), so the coupling goes through the pulses, not the idle state.
   The same hand run on the pump of a development branch with a 1 MOhm
   balance resistor and a trimmed sink did not ring in 1.4 us but drifted
   0.7 ps a cycle, and its loop bench at ff lost lock after each switch to
   narrow mode. The cause is open, and the balance loop is where the next
   attempt goes.

5.24 Correction judged about zero error
   The cycles bench judged the sign of each run's first-cycle charge about
   zero error, while the loop's lock point sits several ps away. At ss,
   with a standing error of -20.5 ps, the run started 20 ps late began at
   the lock point and its first charge took a random sign, so ok = 0 on a
   correct pump. The bench now judges the two runs together: the
   difference of their first-cycle charges must reduce the difference of
   their errors and be at least half of I_eff times it, their mean (the
   static charge) and the mean drift over ten cycles must stay within
   I_eff times 50 ps, and the zero-charge point between them is printed as
   the transistor lock point, which must lie within 50 ps
   (python/spora/correction.py).

6. Control logic
================

6.1 False unknowns in the reset test
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every
   bit is known, which gave 976 false failures. The test now reduces the
   outputs with XOR and compares the result with ``1'bx``.

6.2 Supply fixed at one corner in the co-simulation bench
   The deck set its own ``.param vdd``. It came after the corner's and would
   have held 1.2 V at every corner. The line was removed.

6.3 A 15-cycle window passed the loss-of-lock test
   The case meant to clear lock spanned only 15 cycles, so a detector with a
   15-cycle window passed. The case now spans exactly 16 cycles.

6.4 Bit order of d_cosim vectors
   A counter showed that with Icarus 13 the bits land in declared port order,
   each bus with its MSB first. The wrapper maps them in that order.

   The check was repeated with a three-bit counter, a one-bit flag and a
   two-bit input echoed to the outputs, for the wrapper with the register
   port. The order is unchanged for inputs and outputs.

6.5 String case in the model testbench
   A ``case`` statement on a string stopped vvp with an operand width error
   before the first case ran. The testbench compares the case name with
   ``if`` and ``else`` instead.

6.6 Reference step stayed in its band
   In the logic bench a 12 % reference step did not leave band 1, because the
   model let the pumps drive vctrl to 0.1 V from the rail, where band 1 still
   reaches 635 MHz. The cascoded pumps lose their current well before that.
   The model now stops the pumps 0.25 V from each rail (0.1 V outside the
   control window), and the case steps the reference by 20 %.

6.7 Unknown output counted at the first reset
   The reset test counted one unknown output in the time step where rst_n
   fell, because the monitor was armed before the flops had taken their reset
   values. The monitor is armed 1 ns after rst_n falls.

6.8 Slow routing in the stock flow
   The first flow run took 8.4 CPU-minutes, 2.6 of them in pin access,
   because the platform's tracks miss the cells' grid. The flow script gives
   Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y and a global
   routing layer adjustment of 0.3. The run now takes about 3.5 CPU-minutes.

6.9 Clock root above the fanout limit
   With 100 um between clock buffers the tree's root drove 16 leaf buffers,
   against the Liberty fanout limit of 8. At 50 um the tree has one more
   level, and no clock buffer drives more than 7 loads.

6.10 Fanout count crashed OpenROAD
   ``sta::max_fanout_violation_count`` stopped the check session with a
   segmentation fault once two corners were defined. The script writes
   ``report_check_types -violators`` to a file and counts the violated lines.

6.11 Pumps started inside a PFD pulse
   The sequencer raises pump_en on the falling reference edge. While the
   preset holds vctrl the loop is open, so the PFD's pulses there are often
   longer than half a period, and a pump enabled in such a pulse delivered
   its tail. In the logic bench, 18 of the 27 edges that enable the pumps
   come while a pulse is running. The pump path now passes en through a kit
   latch (sg13g2_dlhrq_1) that is open only while up and dn are both low,
   and en low clears it. The model does the same. The logic bench flags any
   pump start inside a pulse, and its case enable_in_pulse places an UP
   pulse of 15 ns across the enable edge. In hand runs of the pump path with
   fb 15 ns late, the latch output rose 0.33, 0.46 and 0.24 ns after up fell
   at tt, ss and ff, and the enabling cycle delivered no charge.

6.12 Enable case placed its pulse one cycle late
   The case waited for the last preset cycle by testing the state right at
   the falling edge, before the flops had taken their new values, so it saw
   the enabling edge itself. The test now waits 1 ns after each edge.

6.13 Preset held on in power-down
   The controller kept the preset asserted in OFF, so the filter's level
   divider drew 134, 114 and 157 uA at tt, ss and ff while the PLL was
   powered down. The preset is now released in OFF and after reset. The
   filter floats there, and the preset charges it again during the bias
   wait, which comes before the first search window. In hand runs of the
   filter charged from 0 V to the top level, vctrl was 1.7, 6.8 and 0.3 mV
   short of it after 1 us at tt, ss and ff, and 0.1, 1.1 and 0.03 mV short
   after 1.2 us, when the first search window opens. The logic bench now
   checks that the preset is on exactly while pd and pump_en are both low.
   Its reset check and the controller testbench's reset and disable checks
   now expect the preset off.

6.14 Band force during the search flagged a false calibration failure
   A write of band_force while the band search ran let the search go on
   against a forced band, and the search ended in cal_fail (logic bench
   case search_force_band, failures on all four parameter files). The
   controller now leaves the search for PRESET with the window closed when
   band_force is written.

6.15 Loss of lock lost in the cycle of a status write
   When lock fell in the same cycle as a write that cleared lol_sticky,
   the clear won and the loss was not reported. Setting now wins over
   clearing (commit 5d4b9a1).

7. Measurement code
===================

7.1 Spur read low over few reference periods
   Fitting the ramp of the time error first and the sinusoid after it let
   the sinusoid leak into the ramp, reading up to 1.5 dB low over two
   reference periods. Offset, ramp and sinusoid are now fitted together.

7.2 Bench measurements wrong at their edge cases
   The known-answer decks, with each circuit replaced by sources, found
   six faults in the measurements written in the benches' control code.
   The PWD bench read a wide threshold beyond its bracket as 337.5 ps, the
   bias bench judged start-up on a stopped ring and on a bias that never
   settled, the filter bench read its preset settling from one step, the
   power-down bench averaged a record too short for its window, and the
   oscillator bench printed a noise gain with no lock point and a
   kvco_ratio of -0 for bands that fall with vctrl. Each bench now
   withholds its figure in those cases. Reruns at tt gave every printed
   figure unchanged.

8. Planted faults
=================

8.1 Swapped-pump patch no longer applied
   Regenerating the pump's schematic moved its objects, and the patch with
   the main pump's inputs swapped failed on every hunk. The patch now edits
   the device table and the schematic written from it, and a unit test
   applies every patch in tests/faults to a copy of the files it touches.

9. Model bench and jitter budget
================================

9.1 Ring frequency read from an unsettled start
   Started from its operating point, the loaded ring's period alternates by
   up to 1 % from cycle to cycle for several cycles, so a window of three
   periods after three cycles was refused as unsettled. Each point now skips
   two cycles and reads four, and the settling check compares the window's
   two halves of two cycles each.

9.2 Pump charge a cycle lost in the step size
   A transient of PFD and pump without phase error gave -0.11, -0.66, -0.13
   and -0.25 fC in four cycles at a 100 ps step limit, and -0.104 fC in every
   cycle at 25 ps, which costs 41 s of CPU. The static offset for the model
   now comes from the DC imbalances of the main and sub pumps and the reset
   delay, and the bench says so.

9.3 Wide pump leg read at a fifth of its current
   The DC states first held dn and dnb both low. The wide leg decodes its
   sink gate from dnb, so its sink stayed on and took most of the wide
   source's current (78 uA against 415 uA). Every wide state now keeps up and
   upb, and dn and dnb, complementary, and the opposite sub leg that this
   turns on is taken off.

9.4 PWD thresholds moved with the load on the PFD
   With the pump's four switch gates as the only load the thresholds read
   101 and 285 ps of phase error at typical, and with the whole pump 56 and
   225 ps. The threshold run now drives the whole pump.

9.5 Kick fit spoiled by the ring's start
   The crossings of the first four cycles moved by up to 1 ps against the
   settled ring, and the fit of the kicks missed by 0.18 ps rms. The fit now
   starts just before the first kick, after five cycles, and misses by
   0.05 ps rms. At ff, 1.26 V and -40 C the ring rang for longer and the fit
   missed by 0.22 ps rms, so the kicks now start after eight cycles.

9.6 Kick phases read from crossings that had not seen every kick
   A kick's phase was taken from the last measured crossing before it, which
   can precede the kick before. The ISF of a node with a second harmonic came
   back 2 % wrong in the unit test. Phases now come from the fitted crossing
   times less the delays of the kicks before.

9.7 Buffer trip point did not converge into the PFD
   With a kit buffer at its trip point driving the PFD, the operating point
   failed ("too many iterations"), because the flip-flops have no operating
   point with the clock half way. At the trip point each buffer now drives a
   kit inverter, and the edge rate is read from a transient into the PFD.

9.8 Singular matrix in the pump sweep at the slow corner
   At ss, 1.14 V and 125 C one state change of the DC sweep left the node
   between RZ and MCX in the pump without a DC path for a Newton step, and
   ngspice reported a singular matrix. The pump decks set rshunt to 1 TOhm,
   which moves the currents by a few pA.

9.9 PWD threshold refused at the slow corner
   At ss the quiet threshold lies 25 to 50 ps of phase error above the reset
   pulse. The bisection ended in the bracket's lowest bin and was read as
   outside the bracket, and the wider bracket ended the same way. A bracket
   that starts at zero error is now checked by the cycle without error, and
   the bisection takes four steps (11 and 15 ps of resolution). The first
   cycle after the operating point still shows the PWD's power-up state
   (quiet low, wide high), so the check reads the second.

9.10 Band curves of the new oscillator missed the model's bounds
   The block runs read the ring after two lead cycles, and at the slow
   corner the period still moved 0.52 % across the next four, because the
   new bias settles for about 7 ns. A quadratic through the four points of a
   band also missed by 0.4 to 0.55 %, since the curve bends over near the top
   of the window. The runs now take six lead cycles, and the fit's bound is
   1 %. The model's band curve stays a quadratic, so its frequency can be up
   to about 0.55 % off the ring's near the top of the window.

9.11 Small-signal line bent within 20 ps at the slow corner
   With a residual bound on the line through 0 and +-20 ps, the pump's
   charge at ss bent within 20 ps and the bench refused the fit, which
   voided every model row at that corner. The fit no longer refuses a
   residual. The project rows transfer_linear and transfer_linear_loop
   judge it, so a bend or a dead zone near lock fails one row and leaves
   the others their figures (commit 1d36f9b).

9.12 Corners' parameter files under the former pump names
   The logic bench reads a parameter file for each corner, written by the
   model bench. After the model took the transfer run's gains and tables,
   the files still held the DC pump currents, and ``make logic`` stopped on
   the first of them. They were written again from the model bench on the
   extracted pump at tt and ss (commit 865bce7). At ff the model bench
   stops on the extracted pump (note 9.14), so that corner's file comes
   from the same bench on the pump's schematic.

9.13 Planted 50 ps offsets settled off their value
   With the new parameter files the logic bench's cases that hold a static
   offset of +-50 ps in narrow mode settled at -47.2 ps at tt and at 64.3
   and -57.5 ps at ss, against 2 ps allowed (9 failed checks). The model
   balanced the steady imbalance current against the small-signal line
   alone, while beyond 20 ps the pump's charge follows its excess table.
   The imbalance now cancels the charge of the whole transfer curve at the
   mode's offset, and the bench gives 0 failures in 200 cases. Offsets
   within 20 ps, where the table adds nothing, are unchanged.

9.14 Extracted pump's transfer gain twice its DC current
   On the extracted pump the model bench gives a narrow small-signal gain
   of 23.2 uA at ss, 2.02 times the DC net current, and the loop gain
   reaches 2.06 at tt and 3.51 at ss against 1.5 (signoff sim of commit
   865bce7). The schematic gives 0.72 to 1.00 at ss. At ff the wide
   transfer run places the lock point at 37.4 ps, more than 20 ps outside
   its small-signal points (-27.2 to 13.1 ps), and the bench stops, so no
   model row has a figure at ff. The drivers' wiring sets the switches'
   turn-off time (note 10.12). A likely cause, not yet separated by a run,
   is that a short pulse leaves the slow gate lines short of their full
   swing, so the charge rises faster than the pulse width near lock. The
   stronger drive of note 10.13 brings the gain to 1.47 times DC at ss. The transfer runs also
   leave 8 to 11 points unsettled at every corner on the schematic and on
   the extracted pump, with vctrl drifting about 2.5 mV over the run at ss
   (rows transfer_settled and transfer_settled_loop).

9.15 Operating point of the extracted pump found only by source stepping
   On the pump with the stronger drive (commit 161e8d6) the model bench's
   narrow transfer run and the loop bench's wide step run at tt reached
   their operating point only by source stepping, after a singular matrix
   at an internal node of one segment of an extracted rppd (x753 and x342
   of the reduced netlist). The benches' run code treats a singular matrix
   as a failed run, so neither bench gave a figure at tt (CI run of commit
   c4e53b5), while both ran at tt on the layout before the drive change
   (commit 865bce7). It is not mended yet. Initial conditions on the
   resistor chains, so that the operating point converges directly, are
   the first candidate, and the 1 TOhm shunt that the pump's own decks and
   now the cycles bench take (note 1.31) the second. On the rebuilt
   oscillator bias the model and loop benches at tt no longer meet it: the
   model bench gives its figures and the loop locks at tt with a static
   offset of -8.6 ps (signoff sim of commit b7589a5), which shows how much
   the fault depends on where vctrl starts.

10. Charge pump layout
======================

10.1 Device cells drawn twice into one
   The kit's generator names a cell by a short hash of its parameters, and two
   different sizes of the pump shared a name, so the second device was drawn
   over the first and extracted as thick-oxide devices and varactors. The
   layout script now names each cell after its sizes and calls the kit's draw
   procedures itself.

10.2 Gate stubs shorted to the next row
   A net with tracks in both halves of one channel (vdd, gated and tied)
   returned the upper track for the lower stubs, so those stubs ran into the
   next row's source and drain stubs. Each half of a channel now keeps its own
   tracks.

10.3 Snake resistors read back shorted
   Magic extracts its own snake rppd from GDS as a resistor with both ends on
   one node. Every long resistor is now drawn as straight segments in series,
   joined in Metal2 at alternate ends, which netgen merges back into one.

10.4 DRC of the generated devices
   The guard rings that the generator draws sit too close to the gates for the
   kit's deck (pSD.i, pSD.j), adjacent 0.13 um gate contacts of one device
   touched (M1.b), and the gate via of a 0.5 um finger came within 0.2 um of
   its drain pads (M2.b). The rings are set 0.9 um from the device, short
   multi-finger gates are joined by the generator's poly bar, and narrow
   fingers get their gate via above the contact. The bars that join the
   capacitor units were moved clear of the plates (TM1.b, MIM.e, M5.f).

10.5 Extracted pump gave no net current
   With every trunk at the right edge of the block, the switch gate lines
   (gmv, gmd, hmv, hmd) carried 290 to 460 fF of wiring, and their drivers
   could not switch the main pump within a reset pulse. A late feedback edge
   gave -0.03 uA of net current. The trunks now sit at the median of their
   stubs, tracks that do not overlap share a line, and the switches lie next
   to their drivers, which brings those lines to 50 to 73 fF.

10.6 Drawn pump offset above 50 ps at tt and ff
   The extracted pump gives 68.9, 47.9 and 52.0 ps at tt, ss and ff, where
   the schematic without wire loads gives 43.5, 53.0 and 29.3 ps. Hand runs
   of the bench at tt on earlier extractions gave 28.2 ps with all wiring
   capacitance left out, and 25.0 ps with only the wiring of the switch gate
   lines and the down path's inner nodes (gmv, gmd, hmv, hmd, nv, nd2) left
   out. On the final extraction, half of that wiring gives 49.6 ps. The load
   on these lines probably shifts the switches' on time, because the drivers'
   rise and fall delays differ. Drivers placed above their switches and
   ordered for short lines brought the lines from 50 to 73 fF to 20 to 30 fF,
   and one shared line for nets reached from both sides of a channel did not
   help (75.6 ps at tt). The row stays open. Shorter lines need the drivers
   drawn as compact stacks in shared diffusion, or drivers sized for the
   wiring.

10.7 Extracted pump slowed every bench
   Signoff's extraction of the drawn pump has one device for each finger (763
   against 220 in the schematic) and 2,727 capacitors, most of them couplings
   under 1 fF. One run of the pump bench at tt took 193 CPU seconds on it,
   against 27 on the schematic. make all now also writes
   build/simnet/spora_cp.spice from that extraction, with the fingers of
   each device merged into one instance with m and every coupling under
   0.1 fF moved to ground on both of its nets (329 devices, 1,298
   capacitors). signoff/spora_cp.toml gives it to signoff as the cell's
   extracted netlist. On it the pump bench at tt gives a static offset of
   67.8 ps in 45 CPU seconds, against 68.9 ps on the full netlist. Fingers
   merged into one device of summed width with ng gave 3 % less pump current
   and 64.3 ps, and every coupling under 1 fF grounded gave 61.6 ps, so
   neither is used. A netlist written by Magic's ext2spice alone found no
   operating point, because 101 nodes of unconnected geometry carry only
   capacitors. Signoff ties each of them to ground through 1e15 Ohm, so its
   netlist is the one reduced.

10.8 Loop without lock on the extracted pump
   With the drawn pump's reduced netlist in signoff/spora.toml, the loop
   bench at tt did not lock (slope 0.084 ps a cycle against 0.05, static
   offset 27.5 ps, model_wide 99.4 %) and the cycles bench gave ok = 0
   (standing error -9.4 ps, the late run's first charge +0.07 fC), where the
   schematic pump gives lock and ok = 1 (signoff sim of commit 76c2f11).
   The drawn pump's offset runs from +68 ps to -19 ps over the window
   (note 10.6). The layout key stays out of signoff/spora.toml, which keeps
   simulating the schematic with its estimated wire loads, and the pump's
   LVS netlist leaves those loads out (lvs_ignore).

10.9 Down-path final inverters sized for the drawn wiring
   Hand runs of the pump bench at tt on the extraction of commit 7312528,
   with the wiring of one group of lines removed, separated two terms. The
   wiring on gmv and gmd raised the offset by about 28 ps at every vctrl
   point, and the wiring on nv, nd2, hmv and hmd set about half of its
   spread over the window. Wider drivers moved the offset more than they
   narrowed the spread, because each switch pair crosses at a time set by
   its own path's delay against the other path's. The final inverters of
   the down path shift tt with little effect at ss, so MH3 and MH4 were
   tried at 8/0.13 (from 4/0.13 and 5/0.13). The drawn pump then gives 45.0,
   39.7 and 33.8 ps at tt, ss and ff (reduced netlist, signoff sim of commit
   e671ae4 on branch land7d). On the pump's schematic the same drivers made
   the cycles bench at tt give ok = 0 (late run's first charge +0.019 fC),
   and on the extraction too (standing error -14.0 ps, commit 59f3f8f on
   branch cp-drive). The drivers stay as they were, since cycles_typical is
   met on the schematic, and the change waits for a pump whose offset at the
   lock point leaves that bench a margin.

10.10 Wells too close after the tighter group gaps
   Folding the layout to 223.3 by 381.1 um with group gaps of 1.2 um left
   the n-wells of neighbouring PMOS groups 0.62 um apart, and DRC reported
   ten NW.b errors. The gap is 1.3 um, the wells sit 0.7 um apart, and DRC
   is clean (commit b6339a8).

10.11 Layout picture over its size limit
   The folded block is taller than wide, and a picture 1000 pixels wide
   came to 299 kB, over the 200 kB that the plot script allows, so ``make
   layout-plot`` failed. The script gives the 1000 pixels to the longer
   side (122 kB, commit b6339a8).

10.12 Drawn pump offset from the up and down turn-off chains
   The drawn pump gives a nearly constant offset of -30 to -47 ps over the
   window (47.4, 40.9 and 45.4 ps worst at tt, ss and ff, nominal devices,
   signoff sim of commit 414ea5d), where its schematic stays within about
   6 ps. Hand decks of the pump bench at tt mid-window on the reduced
   netlist placed it in the switch drivers' wiring. With the extracted
   capacitance of every driver net removed the offset is -3.4 ps, against
   -2.9 ps on the schematic, while removing that of pma, nma, psa and nsa
   alone moves it by 21 ps. Ammeters in series with the four vctrl switches
   showed the main up switch passing 0.52 fC more than the main down switch
   in an in-phase cycle, while the sub pumps cancel within 0.015 fC. The
   wiring lengthens the up switch's on-time by about 128 ps and the down
   switch's by about 78 ps, mostly at turn-off, through the slow-rising
   upb inverter, gd1 and the series PMOS on gv1 against dnb and hd1. The up
   latch is flipped and bottom-aligned in a row 15.55 um tall, so its
   stubs climb 7 to 13 um further than those of the down latch in an
   8.55 um row (gv1 to gd1 coupling 7.5 fF against 3.8 fF). Moving MNWC,
   MWN0C and MCR out of that row cut the up latch's loads by about 7 fF but
   left the offset at -47.5 ps, because the two chains still differ in load
   and coupling. The row pump_offset_drawn was met, at tt by 2.6 ps. The
   drive was made stronger (note 10.13). The two latches placed as mirror
   images in rows of equal height would remove the rest.

10.13 Switch drive timed by its own wiring
   With the drive of note 10.12 the model bench at ss on the extracted pump
   gave a narrow small-signal gain of 2.02 times the DC net current,
   loop_gain_high 3.51 and margin_wide 16.3 deg (note 9.14). The latch
   devices, the pre-drivers and the complement inverters were doubled in
   width on both sides, and the final inverters kept. The complement
   inverters keep their 0.26 um length, so upb and dnb still rise slowly
   and stretch the latch pulse. On the extraction the pump bench's offset
   fell to 19.6, 26.6 and 23.2 ps at tt, ss and ff (commit 161e8d6), and at
   ss the model bench gave a gain of 1.47 times DC, loop_gain_high 2.31,
   margin_wide 36.3 deg and transfer_linear 8.93 %, while the jitter
   estimate rose from 22.2 to 26.9 ps. margin_wide and loop_gain_high stay
   unmet. About 20 ps of offset still comes from the wiring. The cycles
   bench at tt stays met (lock point -16.7 ps).


11. Run time
============

11.1 CI past its time limit
   The CI run of commit d5c7405 on this machine took 116 min 17 s of the 120
   allowed, and the landing run of commit d795e9c, which differs from it only
   in documents, did not finish within 7200 s. The loop bench's settling run
   on the extracted pump took 79 minutes of wall time at tt (67,747 time
   points at about 70 ms each on ngspice's default sparse solver), and the
   faults group then reran the model bench at three corners. The loop bench's
   settling and step runs, the PLL core's deck of the cycles bench and the
   power-down bench now run on KLU. A copy of the settling run cut to 0.2 us
   at tt took 106 s of CPU on KLU against 204 s, with vctrl within 6 uV and
   the divider's edges within 1e-19 s of the default solver's run. KLU
   refused an .ic on the filter nodes rb1 and rb2, which join rppd segments
   only, so decks on KLU leave them to the operating point, which puts them
   at the voltage of r1 and vc1. Decks on the default solver still set them:
   in the CI run of commit 8bab3c0 (stopped in its faults group, once this
   was seen), which left them out everywhere, the loop bench's wide transfer
   run at tt on the default solver met a singular matrix and the loop bench
   made no model comparison at tt. On KLU each of these decks met the
   singular matrix of note 1.31 at an internal node of an extracted rppd
   segment, which the benches' run code treats as a failed run, so each now
   sets 1 TOhm from every node, as the PLL core's deck already did. At ff the
   loop bench's narrow step run still met one, at a PSP noise node that the
   shunt does not reach, in the first Newton step of its operating point, so
   these decks go to gmin stepping at once (noopiter), which reaches the same
   operating point without the warning (hand runs of that deck). At that
   point KLU leaves the PWD's pulse latches, which hold either state while up
   and dn are low, set where the default solver leaves them clear; the first
   falling reference edge clears them, 15 ns into the run and before the
   controller leaves reset at 30 ns, and the step runs hold the controls. The
   pump bench on KLU with the shunt gave no figure for mismatch samples 1
   (in-phase cycles 165 ps apart) and 4 (a late feedback edge giving -24.1
   uA) at ss and a figure for sample 11, the reverse of the default solver,
   so the operating point of a few samples depends on the solver's path (row
   pump_offset). The pump transfer runs of the model and loop benches gained
   1.3 times on KLU, but at ff the model bench's wide transfer run, with the
   shunt and noopiter, met a singular matrix at a PSP noise node inside gmin
   stepping (signoff sim of commit d64b5e3). The transfer runs and the pump
   and mode-kick benches, which gained 1.45 and 1.3 times, stay on the
   default solver, as does the ring bench (1.2 times), and no deck with
   .noise uses KLU, which breaks it. On KLU the power-down current moved by
   under 0.01 uA at tt, ss and ff, the settling run's static offset by 0.18,
   0.04 and 0.77 ps, and the cycles bench's figures at tt and ss not at all
   (signoff sim of commits 6fb9131 and d64b5e3, and the spec group of the CI
   run of commit 8bab3c0). At ff the cycles bench's vctrl search read the
   ring 4 ppm apart and stopped at -37 ppm, inside its 50 ppm, where the
   default solver went on to 4.6 ppm; ok stays 1, and the spur reads -60.06
   dBc against -68.20 and the standing error 4.5 ps against -0.1 ps (signoff
   sim of commit d64b5e3).
