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
     - main 29 uA narrow, 404 uA wide, sub 4 uA. A smaller sub pump keeps
       most of the main pump's gain and keeps its imbalance, which sets the
       static offset, in nanoamperes.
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

BLOCK_TABLE

4. Loop parameters
==================

The loop is designed at the typical corner for 500 MHz (N = 10). The table
compares the plan with the first cut as built.

LOOP_TABLE

5. Results
==========

RESULTS_SECTION

6. Verification
===============

VERIFICATION_SECTION
