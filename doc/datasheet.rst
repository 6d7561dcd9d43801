.. ==============================================================================
..  datasheet.rst            SPORA ring PLL datasheet
.. ==============================================================================

===============================================
SPORA 400 to 600 MHz eight-phase ring PLL
===============================================

1. Design
=========

SPORA is an integer-N charge-pump PLL for the IHP SG13G2 1.2 V process. It
multiplies a 50 MHz reference by N = 8 to 12 and drives eight phases, 45
degrees apart, from 400 to 600 MHz into the samplers of a four-lane receiver.
Every analog device is an sg13_lv transistor, an rppd resistor or a cap_cmim
capacitor, and the logic uses kit standard cells.

The loop is the current-compensated PLL with adaptive bandwidth. A main
charge pump corrects the phase, and a sub charge pump driven by the inverted
PFD pulses adds a smaller opposite current over the rest of each reference
cycle. In lock the source and sink currents of both pumps cancel, and during a
phase error the net gain is I_M - I_S. The sub pump keeps the pump's inner
nodes charged and its switch edges are complementary to the main switch
edges, which flattens the control ripple. The static phase offset that this
leaves is intended, and is reported.

The loop runs wide (4 MHz) while it is out of lock. The pulse-width detector
compares every UP and DN pulse with two replicas of the PFD reset path, one
100 ps longer (quiet) and one 300 ps longer (wide). After 32 quiet reference
cycles the controller asserts lock and selects narrow mode (1 MHz). Four wide
pulses within 16 cycles clear lock and select wide mode again. The
controller changes mode on the falling reference edge, half a cycle away from
the PFD pulses, so that neither the pump current nor the filter resistor
changes while a pulse delivers charge.

The ring has four bands. Each band is a constant tail current from a copy of
the bias reference filtered near 100 kHz, and vctrl adds the same current
range in every band through one fixed-gain leg, so K_VCO is about the same in
every band and the band sets the centre frequency. The controller picks the
band at start-up by counting feedback edges with vctrl preset to the top of
the window, and it scales the pump current with N, so that the loop gain
I_eff R K_VCO / N stays near its design value over N = 8 to 12. The pump
current is a copy of a fraction of vdd across an rppd resistor of the
filter's width, so I_eff R does not move with temperature or the resistor
corner.

1.1 Changes from the 3.3 V original
-----------------------------------

The technique comes from a 0.35 um 3.3 V design (Song, Choi and Ryu, "A Low
Phase Noise Phase Locked Loop with Current Compensating Scheme", Journal of the
Institute of Electronics Engineers of Korea, SD, vol. 43, no. 12, 2006). The
table below lists what changed and why.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Item
     - 3.3 V original
     - SPORA and reason
   * - Supply, process
     - 3.3 V, 0.35 um CMOS
     - 1.2 V SG13G2. The control window shrinks to 0.35 V to vdd - 0.35 V.
   * - Oscillator
     - three-stage latch ring with a voltage-controlled resistor, 810 to
       1400 MHz on one curve
     - four-stage differential latch ring with replica bias, for eight phases
       45 degrees apart. Four bands of switched tail current cover the range,
       because one curve cannot span it in a 0.5 V window.
   * - Pump currents
     - main 60 uA narrow, 400 uA wide, sub 30 uA
     - net 20 uA narrow and about 16.6 times that in wide mode at N = 10,
       scaled with N, with a sub pump of 4/29 of the main. A smaller sub pump
       keeps most of the main pump's gain and keeps its imbalance, which sets
       the static offset, in nanoamperes.
   * - Bandwidth switch
     - pump current only (46 kHz narrow, 380 kHz wide)
     - pump current times 16 and filter resistor divided by 4 (1 MHz and
       4 MHz), so zero, pole and crossover keep their ratios in both modes.
   * - Lock detection
     - pulse-width controller from the PFD dead zone
     - pulse-width detector with two replica thresholds (100 ps and 300 ps
       beyond the reset delay), whose gap keeps a static offset of up to 50 ps
       and the mode-switch kick from toggling the mode.
   * - Reference
     - 20 MHz
     - 50 MHz, N = 8 to 12.

2. Ports
========

The analog core (spice/spora_core.spice) has the ports below. The controller
drives the mode and preset ports, and the phases drive the receiver.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 50 MHz reference, CMOS
   * - pd
     - in
     - power down of the bias and the ring
   * - en
     - in
     - pump enable (0: every pump current off)
   * - wide
     - in
     - bandwidth mode (1: wide)
   * - preset, level1, level0
     - in
     - preset switch and window level (0 bottom, 1 middle, 2 top, 3 middle)
   * - scale1, scale0
     - in
     - pump current code (0 at N = 8, 1 at N = 9, 2 at N = 10 and 11, 3 at
       N = 12)
   * - band1, band0
     - in
     - oscillator band
   * - p2, p1, p0
     - in
     - divider code, N = 8 + 4 p2 + 2 p1 + p0
   * - ph0 to ph7
     - out
     - phases, ph[k] 45k degrees
   * - fb
     - out
     - divided clock at the PFD
   * - up, dn
     - out
     - PFD pulses (for test)
   * - quiet, wpulse
     - out
     - pulse-width detector flags to the controller
   * - vctrl
     - analog
     - control voltage
   * - vdd, vss
     - supply
     - 1.2 V +-5 %

3. Blocks
=========

Every leaf cell is an xschem schematic with the reason for each size beside
the device. The levels above them are SPICE. The table gives each cell's
function and its first-cut figures from its own bench.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Function
     - First-cut figures at typical
   * - spora_bias
     - beta multiplier with start-up, pump and oscillator bias
     - 9.83 uA, start-up 0.044 us after a 100 ns supply ramp (0.065 us at
       ss)
   * - spora_vco_bias
     - replica bias, vctrl to tail current, four band legs
     - with the ring: 323.9 to 766.4 MHz over four bands, K_VCO 314, 372,
       416 and 505 MHz/V in bands 0 to 3, 26.2 % overlap
   * - spora_vco_cell
     - differential latch-type stage
     - four in the ring, eight phases
   * - spora_phase_buffer
     - differential to CMOS, drives the sampler load
     - one per phase, identical loads on all eight
   * - spora_tspc23
     - TSPC 2/3 prescaler cell
     - three in the chain, N = 8 to 12 exact at 300 and 750 MHz at every
       corner
   * - spora_pfd
     - tri-state PFD with matched complementary outputs
     - reset delay 309.6 ps, skew 2.15 ps (up, upb) and 4.71 ps (dn, dnb)
   * - spora_pwd
     - pulse-width detector, two replica thresholds
     - quiet at 106.3 ps and wide at 312.5 ps beyond the reset delay
   * - spora_cp
     - main and sub pumps, wide leg, dump buffer
     - main 30.0 uA, sub 4.0 uA, narrow effective 25.9 uA, wide leg
       387 uA (means of 20 mismatch samples)
   * - spora_lpf
     - R, C1, C2, wide bypass, preset levels
     - R 9.94 kOhm narrow and 2.69 kOhm wide, C1 60.0 pF, C2 1.55 pF,
       preset levels 0.351, 0.602 and 0.853 V

The oscillator, bias, divider and pump figures come from the CI run of
commit 71e68b3 on 2026-12-20. The PFD and PWD figures come from ``signoff
sim`` runs of their benches at typical on commit e0ee773, and the filter
figures from a ``signoff sim`` run of the lpf bench on the present filter
schematic, both on 2026-12-20. The circuits of the PFD and PWD have not
changed since.

4. Loop parameters
==================

The loop is designed at the typical corner for 500 MHz (N = 10). The table
compares the plan with the first cut as built.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Plan
     - First cut
   * - I_M, I_S and effective, narrow
     - 29, 4 and 25 uA
     - 30.0, 4.0 and 25.9 uA
   * - wide leg
     - 375 uA
     - 387 uA
   * - R narrow and wide
     - 10 and 2.5 kOhm
     - 9.94 and 2.69 kOhm
   * - C1, C2
     - 60 pF, 1.5 pF
     - 60.0 pF, 1.55 pF
   * - K_VCO at the lock point for 500 MHz
     - 250 MHz/V
     - 354 MHz/V (tt), 325 (ss), 374 (ff)
   * - PFD reset delay
     - 150 to 200 ps
     - 310 ps

K_VCO is 40 % above the plan at typical, so the loop gain is at the top of
the 0.75 to 1.5 range that the plan allows. The crossover and phase margin
of the first cut are not computed yet; they come with the real-number model.

5. Results
==========

The table gives the rows of the specification that ran, from the CI run of
commit 71e68b3 on 2026-12-20 at the three corners, all on schematics.

.. list-table::
   :header-rows: 1
   :widths: 36 14 10 10 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
   * - band 0 bottom (MHz)
     - at most 400
     - 323.9
     - 278.9
     - 356.1
     - met
   * - band 3 top (MHz)
     - at least 600
     - 766.4
     - 650.2
     - 909.3
     - met
   * - band overlap (%)
     - at least 5
     - 26.2
     - 12.5
     - 33.6
     - met
   * - bias start-up (us)
     - at most 1
     - 0.044
     - 0.065
     - 0.025
     - met
   * - settling run locked
     - at least 1
     - 1
     - 1
     - 1
     - met
   * - lock time after the pumps start (us)
     - none
     - 1.46
     - 1.40
     - 1.42
     - reported
   * - static offset in the settling run (ps)
     - none
     - 12.4
     - 29.4
     - 6.7
     - reported
   * - ten cycles on transistors, count and sign
     - at least 1
     - 1
     - 0
     - 1
     - unmet at ss
   * - power at 600 MHz in narrow-mode lock (mW)
     - at most 14
     - 4.83
     -
     -
     - met
   * - pump offset, worst of 20 samples (ps)
     - at most 50
     - 134.5
     - 256.4
     - 107.0
     - unmet
   * - reference spur, schematic pump (dBc)
     - at most -33
     - -74.6
     - -68.1
     - -80.6
     - not signed, the pump is not drawn

At the slow corner the pump's static imbalance gives 1.1 fC a cycle, more
than a 20 ps start error draws, so the early run's first charge has the sign
of the lock point. Both runs converge there, and the charge difference of the
two runs has the right sign. The relock, cold lock, margin, jitter, model
agreement, phase spacing, logic and flow rows are not measured, because their
benches are not built.

6. Verification
===============

Sign-off is the machine's ``signoff`` command, run on ``signoff/spora.toml``
(kind models) by CI at the typical, slow and fast corners. Each leaf cell is
simulated from its schematic netlist, since nothing is drawn yet. The benches
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it runs
   * - vco
     - the ring loaded by its buffers, sampler loads and divider input, four
       bands at five points of the control window
   * - bias
     - start-up of the beta multiplier and the ring from a 100 ns supply ramp
   * - pump
     - PFD and pumps with vctrl held through 1 kOhm and a copy of C2, 20
       mismatch samples at every corner
   * - lpf, pfd, pwd, divider, ctrl_cosim
     - each block alone with its next stage as load
   * - loop
     - settling run: PFD, PWD, pumps, filter and bias on transistors, the
       controller RTL in Icarus through d_cosim, and the oscillator and
       divider as a phase integrator fitted to the transistor ring at that
       corner; it starts from the preset with a 300 ps phase error in wide
       mode and must switch to narrow mode and hold lock
   * - cycles
     - every block on transistors, vctrl from a search of the ring to within
       50 ppm of 600 MHz, narrow mode held, two runs of ten reference
       cycles started 20 ps early and 20 ps late

The settling run and the ten cycles replace a full closed loop on
transistors, which would take over 30 minutes a corner. The real-number
model, the jitter budget, the ring bench, the logic bench and the logic's
OpenROAD flow are not built yet, and their rows stand in ``signoff/pending``
with every other open item.
