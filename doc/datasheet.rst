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

The ring has four bands. Each band is a constant tail current, a copy of
vdd / 120 kOhm that an amplifier on the beta multiplier's current holds across
an rppd resistor, filtered near 100 kHz, so that the bands do not move with
temperature. vctrl adds the same current range in every band through one
fixed-gain leg, less that leg's own current at the bottom of the window, so
K_VCO is about the same in every band and the band sets the centre
frequency. The controller picks the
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
     - four-stage differential latch ring with replica-biased loads, for
       eight phases 45 degrees apart. Four bands of constant tail current
       cover the range, because one curve cannot span it in a 0.5 V window,
       and one vctrl leg gives every band about the same gain.
   * - Pump currents
     - main 60 uA narrow, 400 uA wide, sub 30 uA
     - net 20 uA narrow and about 16.6 times that in wide mode at N = 10,
       scaled with N, with a sub pump of 2/27 of the main built from the
       main pump's own mirror units. A smaller sub pump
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
function and its figures at typical from its own bench, from the CI run of
commit 4f42b13 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Function
     - Figures at typical
   * - spora_bias
     - beta multiplier with start-up, pump and oscillator bias
     - 10 uA to each, start-up of the bias reference 0.043 us after a supply
       ramp; the filtered oscillator bias is still settling when the BIAS
       state ends (hand run of the bias bench's deck to 5 us, commit
       3175f75)
   * - spora_vco_bias
     - band legs of 25, 19 and 41 units, each a copy of vdd / 120 kOhm held
       across an rppd by an amplifier whose tail comes from the beta
       multiplier, filtered near 100 kHz (320 kOhm, 5 pF) and switched at
       their drains; one fixed-gain vctrl leg, less its own copy at the
       window bottom; replica bias of the loads with a swing of 0.46 vdd;
       start-up switch and timer; switches that stop the reference and its
       divider in power-down
     - with the ring: 316.4 to 819.7 MHz over four bands, 17.7 % overlap,
       K_VCO 559, 473, 405 and 367 MHz/V in bands 0 to 3, and 533 MHz/V at
       the 500 MHz lock point; L(1 MHz) from the bias chain -104.4 dBc/Hz
       (vco bench, crossing configuration, commit 3175f75)
   * - spora_vco_cell
     - differential latch-type stage, tail copied 1:1 from the bias
     - four in the ring, eight phases
   * - spora_phase_buffer
     - differential to CMOS, input pair of 8 um2 a device, tail from vbn,
       drives the sampler load
     - one per phase, each with its sampler load and a first divider cell
       (ph0 the divider's own)
   * - spora_tspc23
     - TSPC 2/3 prescaler cell
     - three in the chain, N = 8 to 12 exact at 300 MHz and at 1.05 times
       the corner's top frequency at every corner
   * - spora_pfd
     - tri-state PFD with matched up and dn paths: an input inverter pair
       on each input, timed devices 0.18 um long, nor output stages on one
       kill inverter, reset delay from two matched RC ramps
     - reset delay 174.4 ps, pulse-width sigma 3.25 ps over 20 samples
       (4.10 ps at ss, row pulse_match; pfd bench, commit 45868ca)
   * - spora_pwd
     - pulse-width detector: pulses stretched, delayed by matched ramps and
       compared by arbiters
     - quiet at 93.8 ps and wide at 287.5 to 312.5 ps beyond the reset
       delay (pwd bench, commit ccd1ac9)
   * - spora_cp
     - main pump of 27 mirror units (PMOS 8/8, NMOS 4/16) and sub pump of
       2 units a side on the same masters, steering latches
       (make-before-break) behind identical final drivers, upb and dnb made
       inside, wide leg with cascode lines of its own, dump followers,
       scale codes, currents from 0.4 vdd across an rppd of the filter's
       width; drawn (section 9)
     - I_S / I_M 1.005 of its design ratio 2/27, mode-switch kick 8.64 fC
       (extracted pump, CI run of commit c4e53b5); static offset in
       section 7
   * - spora_lpf
     - R, C1, C2, wide bypass, preset levels
     - R 9.99 kOhm narrow and 2.51 kOhm wide, C1 60.0 pF, C2
       1.55 pF

3.1 Phase distribution
----------------------

The eight phases reach the four lanes through one shielded bus, fed at its
centre. The PLL is placed behind the lane row, midway between lanes 2 and 3,
with the phase buffers on its edge nearest the lanes. Each phase leaves its
buffer through a 40 um fan-in in Metal3 and a 120 um riser in Metal4, and
reaches the bus at its own tee. From the tee 360 um of Metal3 runs each way
along the lane row, with taps at the lane centres, 120 um (lanes 2 and 3)
and 360 um (lanes 1 and 4) from the centre line. A 24 um Metal4 stub joins
every tap to its sampler input. The shorter fan-ins and riser tracks are
folded, so every phase has the same length in each layer.

The lane pitch is taken as 240 um, three 80 um pad cells of the kit's IO
library (sg13g2_IOPadAnalog) for each lane. Two pads carry the lane's
differential input and the third is a ground pad that separates it from its
neighbour. A wire-bonded receiver of this kind is pad-limited, so the lanes'
front ends and samplers follow the pad pitch.

Every phase line is 0.5 um wide and has a vss shield 1.0 um away on each
side in its own layer, with a vss plane in Metal1 below the bus and the
riser. The bus and the riser each hold eight lines and nine shields, with
the phases on a 3 um pitch (ph0 at the bottom of the bus and at the left of
the riser), and are 24.5 um wide. The outer shields give the edge tracks the
same neighbours as the inner ones. Since phase k turns into the bus at its
own riser track, its tee lies 3 um further right than that of phase k - 1,
so one branch is up to 10.5 um longer than the other while their sum stays
720 um. The load model takes both branches as 360 um. Each lane's eight
samplers are stepped by the track pitch, so every stub is 24 um long.

The table below gives the floorplan. Positions are in um from the centre of
the bus midway between lanes 2 and 3, with x along the lane row and y
towards the lanes. Outlines are estimates before layout.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - x (um)
     - y (um)
     - Outline (um)
   * - Sampler inputs of lanes 1 to 4
     - -360, -120, 120, 360
     - 13.5 to 34.5
     - lane pitch 240
   * - Phase bus, Metal3
     - -360 to 360
     - -12.25 to 12.25
     - 720 x 24.5
   * - Riser, Metal4
     - -12.25 to 12.25
     - -109.5 to 12.25
     - 24.5 x 122
   * - Fan-in, Metal3
     - -48 to 48
     - -112 to -109.5
     - 96 x 2.5
   * - Phase buffers ph0 to ph7
     - -42 to 42, 12 um pitch
     - -120
     - 96 x 16
   * - Ring, four stages
     - -36 to 36, 24 um pitch
     - -150
     - 96 x 30
   * - Divider (on ph0)
     - -90
     - -150
     - 40 x 30
   * - Oscillator bias (spora_vco_bias)
     - 90
     - -150
     - 60 x 40
   * - Bias (spora_bias)
     - 90
     - -230
     - 60 x 60
   * - PFD, PWD, pumps, filter, controller
     - -150 to 150
     - below -270
     - filter about 200 x 200

The wire figures come from the kit's Magic extraction rules (nominal
variant). Metal3 and Metal4 have 88 mOhm/sq, so a 0.5 um line has
0.176 Ohm/um, and a via3 has 9 Ohm a cut (two cuts are used). Metal3 has
23.122 aF/um2 of area and 37.009 aF/um of fringe capacitance to Metal1 and a
sidewall coupling of 37.679 aF/um over the spacing less 0.045 um. Metal4 has
13.962 aF/um2 and 32.162 aF/um to Metal1 and 49.526 aF/um over the spacing
plus 0.004 um. With shields on both sides this gives 0.1645 fF/um on Metal3
and 0.1700 fF/um on Metal4. The full fringe to the plane is kept although
the shields take part of it, so C is an upper estimate. Each stub adds
0.27 fF where it crosses the bus (67.225 aF/um2 from Metal4 to Metal3).
Coupling to the shields is to vss, so no phase sees another.

The routes are modelled in ``spice/spora_sampler_load.spice`` as ten pi
sections (two for the feed and two for every tap segment) and four stubs,
using the kit's Rparasitic and cparasitic elements. The table below gives
each route. The sampler input is the gate of an sg13g2_inv_4, 11.2 fF in the
kit's typical Liberty file, and the previous generic estimate was 600 um of
Metal3 with 120 fF and 104 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 12 14 24 10 14 14 12

   * - Phase
     - Length (um)
     - Layers
     - Width (um)
     - R to lanes 2, 3 (Ohm)
     - R to lanes 1, 4 (Ohm)
     - Wire C (fF)
   * - ph0
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph1
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph2
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph3
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph4
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph5
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph6
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4
   * - ph7
     - 976
     - Metal3 760, Metal4 216
     - 0.5
     - 67.0
     - 109.2
     - 153.4

With the four sampler inputs each buffer drives 198.3 fF, against 164.9 fF
with the generic estimate. In a hand run at typical with a kit buffer
(sg13g2_buf_8) driving one route, the near samplers crossed vdd/2 8.9 ps
after the route's input and the far ones 10.4 ps after it.

Every bench that drives the phases uses this load. With it the worst
spacing error of 20 samples is 42.53, 46.01 and 41.65 ps at tt, ss and ff,
the same as with the earlier generic load within 0.1 ps, and the power in
narrow-mode lock at tt is 13.20 mW (CI run of commit c4e53b5). With this
load the cycles bench gives ok = 1 at tt and ss and misses only its start
test at ff (failure note 2.5).

4. Loop parameters
==================

The loop is designed at the typical corner for 500 MHz (N = 10). The table
compares the plan with the loop as built, from the model bench's block
measurements in the CI run of commit 4f42b13.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Plan
     - Built, typical
   * - K_VCO at the lock point for 500 MHz
     - 330 MHz/V
     - 554 MHz/V (413 at ss, 711 at ff)
   * - I_eff narrow at scale code 2 (N = 10)
     - 20 uA for 330 MHz/V
     - 13.5 uA, set for about 510 MHz/V
   * - wide to narrow current
     - 16
     - 16.7
   * - R narrow and wide
     - 10 and 2.5 kOhm
     - 9.99 and 2.51 kOhm
   * - C1, C2
     - 60 pF, 1.5 pF
     - 60.0 pF, 1.55 pF
   * - PFD reset delay
     - 150 to 200 ps
     - 179.2 ps
   * - loop gain I_eff R K_VCO / N, narrow, against its design value, N = 8 to 12
     - 0.75 to 1.5
     - 0.95 to 1.18 (0.65 to 0.87 at ss, 1.29 to 1.58 at ff)
   * - the same in wide mode
     - 0.75 to 1.5
     - 0.99 to 1.23 (0.69 to 0.92 at ss, 1.33 to 1.64 at ff)

The ring's gain changes by 1.7 times from ss to ff while I_eff R holds within
a few percent, so the loop gain leaves the planned range at ss and at ff. The
phase margins stay above 45 deg at every corner (section 8).

5. Controller
=============

The controller (``rtl/spora_ctrl.sv``) is synthesisable SystemVerilog clocked
by the reference. Every flop in the reference domain switches on the falling
edge, half a cycle away from the PFD pulses, so that neither the pump current
nor the filter resistor changes while a pulse delivers charge. The feedback
counter of the band search is the only logic in the feedback domain.

5.1 Sequence
------------

After a reset or a write of the control register with enable set, the
controller runs the states below. A write of ndiv or enable restarts it from
BIAS, and so does a loss of lock that lasts 200 reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - State
     - Action
   * - OFF
     - pd asserted, pumps and preset off, the filter floating
   * - BIAS
     - pd released, 50 reference cycles (1 us) for the bias and the ring
   * - SEARCH
     - vctrl preset to the top of the window, successive approximation over
       the bands with one confirming count. A band reaches when it counts 34
       or more feedback edges in a window of 32 reference cycles. Band 0 is
       too fast when it counts 33 or more with vctrl at the bottom. The
       window enable crosses into the feedback domain, so both ends of the
       window see the same latency
   * - PRESET
     - vctrl preset to the middle of the window in the chosen band, 50 cycles
   * - TRACK
     - pumps enabled on a falling reference edge. A latch in the pump path
       passes the enable only while up and dn are both low, so the pumps
       never start inside a PFD pulse. Wide
       mode until 32 consecutive quiet cycles, then lock and narrow mode. Four
       wide pulses within 16 cycles clear lock and return to wide mode
   * - FAIL
     - cal_fail set, pumps off, preset held, until the next write of the
       control register

With band_force set, the search is skipped and the forced band is used. With
bw_force set, bw_wide follows the force register instead of lock. lol_sticky
is set by every loss of lock in TRACK and cleared by any write to the status
address.

The search sets cal_fail only from the window edges: when band 3 does not
reach, or band 0 is too fast. ndiv below 8 runs the divider at N = 8. ndiv of
13 to 15 runs the divider at N, above the specified range. The search ends in
cal_fail where the ring does not reach N x 50 MHz, and can lock where it does
(at the fast corner).

5.2 Ports
---------

The controller has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - reference clock
   * - rst_n
     - in
     - asynchronous reset, released through two flops
   * - fb
     - in
     - feedback clock, counted by the band search
   * - quiet, wide_pulse
     - in
     - pulse-width detector flags, valid from the reference's rising edge
   * - reg_write, reg_addr[1:0], reg_wdata[7:0]
     - in
     - register write port, reference domain
   * - reg_rdata[7:0]
     - out
     - register read data, combinational from reg_addr
   * - pd
     - out
     - bias and oscillator power-down
   * - pump_en
     - out
     - pump enable
   * - bw_wide
     - out
     - wide bandwidth
   * - preset, level[1:0]
     - out
     - filter preset and its level (0 bottom, 1 middle, 2 top)
   * - band[1:0]
     - out
     - oscillator band
   * - div_code[2:0]
     - out
     - divider code, N - 8
   * - cp_scale[1:0]
     - out
     - pump current code: 0 at N = 8, 1 at N = 9, 2 at N = 10 and 11, 3 at
       N = 12
   * - lock, cal_fail
     - out
     - status

5.3 Registers
-------------

The register block has three 8-bit registers. Bits not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 64

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - control
     - read, write
     - [4:1] ndiv (N), [0] enable
   * - 1
     - force
     - read, write
     - [4] bw_wide, [3] bw_force, [2:1] band, [0] band_force
   * - 2
     - status
     - read, write clears lol_sticky
     - [7:5] state (0 OFF, 1 BIAS, 2 SEARCH, 3 PRESET, 4 TRACK, 5 FAIL),
       [4:3] band, [2] lol_sticky, [1] cal_fail, [0] lock

6. Real-number model and jitter budget
======================================

The loop is modelled in SystemVerilog with real numbers
(``model/spora_pll_model.sv``) and runs in Icarus Verilog around the
controller RTL. It holds the PFD with its reset delay, the main, sub and wide
pumps with their static offset and scale codes, the filter with both series
resistances, C1, C2 and the preset, the four band curves of the oscillator
(a quadratic in vctrl each), the divider with its delay and the two PWD
thresholds. The filter is integrated in closed form between events, so a cold
start at N = 12 takes about 0.3 s of CPU. The model stops on a missing,
unknown or unparsed parameter and checks each parameter's range, the order of
the thresholds and of the pump currents, and that each band rises with vctrl
and lies above the one below.

The model bench (``benches/model.py``) measures every block at its corner on
transistors through the same netlists as sign-off: the pump currents of every
leg and scale code over vctrl, the static offset, R in both modes, C1, C2, the
preset resistance, the PFD reset delay, the PWD thresholds, each band's curve
from four vctrl points and the divider delay. It writes the model's parameter
file and runs the model at N = 8, 10 and 12: a cold start with the band
search, and a 1 % reference step from lock, settled when the phase is within
20 ps of its final value. cold_lock_us and relock_us are the worst of the
three. The phase margins come from the loop gain at the lock point in the
band that the search picks, for every N from 8 to 12, with the sampling delay
of half a reference period. pm_narrow_deg and pm_wide_deg are the worst, and
the bench prints the range of the loop gain against its design value.

The jitter figure is an estimate, because ngspice has no periodic noise
analysis. The ring's impulse sensitivity comes from small charge kicks at
every node of one stage in one transient, and its noise from .noise at the
cycle's bias points. The bias chain's noise comes from .noise of the bias
cells with the ring's sensitivity to vbn and vbp, measured by small current
injections. The pumps' and the resistor's noise come from .noise of the pump
and the filter, and the reference buffer's from a .noise run of its path. Each source
is shaped by the loop's transfer at the fitted parameters and integrated from
10 kHz to 25 MHz at 500 MHz in narrow mode. The bench prints the figure by
source.

Each band curve is a quadratic through its four vctrl points. A cubic through
the same points was compared with it on the ring runs of the model bench at
typical (commit f8f293f) and at ss (a run on a development branch whose ring
and bias cells are those of f8f293f). The two curves lie at most 0.63 % apart, K_VCO at the lock points
for N = 8 to 12 differs by -4.9 to +2.4 %, and the phase margins move by at
most 0.64 deg, against more than 12 deg of margin over the limit. The
quadratic therefore stays. It reads K_VCO 3 to 5 % low at N = 9 to 12, and
the loop-gain figures carry that bias.

7. Results
==========

The table gives every row at the three corners with the run that made each
figure. A commit names a ``signoff sim`` run of one bench at one corner on
that commit, and CI of a commit the run of ``.ci/run`` on a clean clone of
it, as the README explains. Open rows stand in ``signoff/pending`` with their
reasons.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 14 16

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
     - Run
   * - range_low: band 0 bottom (MHz)
     - at most 400
     - 316.4
     - 291.0
     - 332.1
     - met
     - commit 3175f75
   * - range_high: band 3 top (MHz)
     - at least 600
     - 819.7
     - 673.0
     - 960.6
     - met
     - commit 3175f75
   * - band_overlap (%)
     - at least 5
     - 17.70
     - 12.90
     - 21.31
     - met
     - commit 3175f75
   * - range_low_search, project (MHz)
     - at most 387
     - 316.4
     - 291.0
     - 332.1
     - met
     - commit 3175f75
   * - range_high_search, project (MHz)
     - at least 638
     - 819.7
     - 673.0
     - 960.6
     - met
     - commit 3175f75
   * - band_overlap_search, project (%)
     - at least 9.5
     - 17.70
     - 12.90
     - 21.31
     - met
     - commit 3175f75
   * - kvco_ratio, project
     - at most 2
     - 1.523
     - 1.627
     - 1.519
     - met
     - commit 3175f75
   * - vco_settled, vco_record, project
     - at most 0
     - 0, 0
     - 0, 0
     - 0, 0
     - met
     - commit 3175f75
   * - startup (us)
     - at most 1
     - no figure
     - no figure
     - no figure
     - unmet: the filtered oscillator bias settles to within 5 % only after the 1 us limit
     - commit ffb63f1
   * - phase_spacing, worst of 20 samples (ps)
     - at most 10
     - 28.73
     - 30.36
     - 32.96
     - unmet
     - commit b7589a5
   * - divider_count, project
     - at most 0
     - 0
     - 0
     - 0
     - met
     - commit 3175f75
   * - divider_ratio, project
     - at most 0.001
     - 0.00010
     - 0.00017
     - 0.00006
     - met
     - commit 3175f75
   * - reset_delay, project (ps)
     - 150 to 200
     - 174.4
     - 196.2
     - 154.9
     - met
     - CI of c4e53b5
   * - pulse_match, stretch, sigma of 20 samples (ps)
     - none
     -
     - 4.10
     -
     - reported
     - CI of c4e53b5
   * - quiet_threshold, project (ps)
     - 70 to 130
     - 93.75
     - 93.75
     - 93.75
     - met
     - CI of c4e53b5
   * - wide_threshold, project (ps)
     - 240 to 360
     - 287.5
     - 312.5
     - 262.5
     - met
     - CI of c4e53b5
   * - powerdown_current, project (uA)
     - at most 40
     - 22.18
     - 31.69
     - 24.29
     - met
     - commit 3175f75
   * - pump_offset, worst of 20 samples (ps)
     - at most 50
     - 44.2
     - 57.2 (19 of 20 samples)
     - 51.5
     - unmet at ss, ff
     - CI of c4e53b5
   * - pump_offset_drawn, nominal devices (ps)
     - at most 50
     - 19.6
     - 26.6
     - 23.2
     - met
     - CI of c4e53b5
   * - sub_ratio, project
     - 0.85 to 1.15
     - 1.005
     - 1.009
     - 1.007
     - met
     - CI of c4e53b5
   * - mode_kick, project (fC)
     - at most 20
     - 8.64
     - 8.41
     - 9.75
     - met
     - CI of c4e53b5
   * - relock (us)
     - at most 3
     - 0.337
     - 0.475
     - no figure
     - open at ff
     - commit b7589a5
   * - cold_lock (us)
     - at most 12
     - 6.29
     - 6.29
     - no figure
     - open at ff
     - commit b7589a5
   * - margin_narrow (deg)
     - at least 45
     - 66.6
     - 67.2
     - no figure
     - open at ff
     - commit b7589a5
   * - margin_wide (deg)
     - at least 45
     - 31.2
     - 35.7
     - no figure
     - unmet at tt, ss
     - commit b7589a5
   * - jitter, estimate (ps)
     - at most 12
     - 21.6
     - 23.3
     - no figure
     - unmet
     - commit b7589a5
   * - pump_dc_error, project (%)
     - at most 3
     - 0.096
     - 0.188
     - no figure
     - open at ff
     - commit b7589a5
   * - loop_gain_low, loop_gain_high, project
     - 0.75 to 1.5
     - 1.086 to 2.70
     - 0.886 to 2.35
     - no figure
     - unmet at tt, ss
     - commit b7589a5
   * - transfer_linear, project (%)
     - at most 10
     - 10.22
     - 9.49
     - no figure
     - unmet at tt
     - commit b7589a5
   * - transfer_settled, project (points)
     - at most 0
     - 9
     - 8
     - no figure
     - unmet at tt, ss
     - commit b7589a5
   * - lock_typical, lock_corners: settling run locked
     - at least 1
     - 1
     - 1
     - 1
     - met
     - commit b7589a5
   * - static_offset in the settling run, stretch (ps)
     - none
     - -8.6
     - -22.1
     - -24.9
     - reported
     - commit b7589a5
   * - model_narrow (%)
     - at most 20
     - 21.39
     - 29.09
     - no figure
     - unmet at tt, ss
     - commit b7589a5
   * - model_wide (%)
     - at most 20
     - 8.54
     - 4.23
     - no figure
     - open at ff
     - commit b7589a5
   * - transfer_linear_loop, transfer_settled_loop, project
     - at most 10 %, 0
     - 9.91 %, 9
     - 9.55 %, 8
     - no figure
     - unmet at tt, ss
     - commit b7589a5
   * - cycles_typical, cycles_corners
     - at least 1
     - 0
     - 1
     - 1
     - unmet at tt
     - commit b7589a5
   * - power in narrow-mode lock at 600 MHz (mW)
     - at most 14
     - 13.73
     - 13.11
     - 15.05
     - met at tt, the only corner with a limit
     - commit b7589a5
   * - spur (dBc)
     - at most -33
     - -64.26
     - -68.47
     - -68.20
     - met
     - commit b7589a5
   * - logic_bench: failures
     - at most 0
     - 0
     -
     -
     - met
     - CI of c4e53b5
   * - logic_reset: unknown outputs
     - at most 0
     - 0
     -
     -
     - met
     - CI of c4e53b5
   * - flow_routed: violations
     - at most 0
     - 0
     -
     -
     - met
     - CI of c4e53b5
   * - flow_setup, flow_hold: worst slack (ns)
     - at least 0
     - setup 3.054, hold 0.102
     -
     -
     - met
     - CI of c4e53b5

The rows of the vco, bias, ring, divider, powerdown, cycles, model and
loop benches were run on the oscillator bias of commit 3175f75 (failure note
1.24). The rows whose run is CI of c4e53b5 hold the earlier oscillator and
were not rerun.

8. Crossing corners
===================

Each block's shortest bench was run once, with nominal devices, at the four
crossings of supply, temperature and passives that the corners above leave
out (``make crossings``). The bias, oscillator, search and divider benches
are from commit 3175f75 (``signoff sim`` of each bench at each corner), the
PFD, PWD, filter and pump benches from commit 0ccd18c, before the oscillator
bias of failure note 1.24, which they do not hold. The table gives the
figures. A figure outside a row's limit is marked with an asterisk, and
every such case is listed in ``signoff/pending`` (crossing_misses).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss 1.14 V -40 C
     - ff 1.14 V 125 C
     - ss 1.14 V 125 C, bcs
     - ff 1.26 V -40 C, wcs
   * - bias start-up (us)
     - no figure *
     - no figure *
     - no figure *
     - no figure *
   * - band 0 bottom, band 3 top (MHz)
     - 274.5, 742.7
     - 361.4, 795.0
     - 321.1, 739.7
     - 293.6, 854.7
   * - band overlap (%)
     - 15.3
     - 10.8
     - 11.2
     - 23.7
   * - search, cold start at N = 8 to 12
     - no figure *
     - all lock
     - all lock
     - no figure *
   * - PFD reset delay (ps)
     - 211.0 *
     - 156.0
     - 119.8 *
     - 204.9 *
   * - PWD quiet and wide thresholds (ps)
     - 93.8, 337.5
     - 81.3, 262.5
     - 56.3 *, 237.5 *
     - 118.8, 337.5
   * - R narrow and wide (kOhm)
     - 10.87, 3.67
     - 9.17, 2.23
     - 9.17, 2.43
     - 10.87, 2.63
   * - pump static offset (ps), I_eff at code 0 (uA)
     - 21.9, 7.85
     - 13.7, 10.28
     - 0.9, 17.30
     - 22.1, 8.26
   * - divider count error, ratio error
     - 0, 0.00034
     - 0, 0.00021
     - 0, 0.00022
     - 0, 0.00007

The bias bench gives no start-up figure at any corner, because its record
ends while the filtered oscillator bias still settles; at tt it reaches 5 %
only 1.98 us after the ramp, after the 1 us limit (row startup). At ss and -40 C the search bench gives no figure: the vctrl leg is
in weak inversion at the bottom of the window there, band 0's curve bends
twice, and the quadratic that the model takes misses a point by more than
its 1 % bound (failure note 1.29); the oscillator's own rows hold there,
with the search's reach margins (band 0 bottom at most 387 MHz, band 3 top
at least 638 MHz, overlap at least 9.5 %). At ff 1.26 V -40 C with wcs
passives band 0 is steep at the bottom of the window, and its quadratic
falls below zero before vctrl reaches 0 V, which the model refuses, so the
search bench gives no figure there either. The PFD's reset delay follows the
rppd and cap_cmim corners of its RC ramps, and the PWD's thresholds move
with it. The table's PFD figures are those of the PFD before its matched
paths. The matched PFD gives 210.5, 159.3, 165.0 and 183.8 ps at the four
crossing corners in the table's order (pfd bench, nominal devices, commit
45868ca), so only ss at -40 C misses, by a spread that no recentring of the
150 to 200 ps window can hold (failure note 3.12). The PWD was not rerun
with the new PFD.

The oscillator's two benches also ran at every other crossing of process,
supply end, temperature end and passives, and at the locked corners (vco and
search benches, nominal devices, commit 3175f75). Each corner is named by
process, supply, temperature and passives; the locked corners carry
typical passives at tt and wcs at ss and bcs at ff, whose crossings are not
run twice. Every tuning point settled at every corner (vco_settled and
vco_record 0). "All lock" means that the controller, on the corner's own
tuning curves and filter, locked from a cold start at each of N = 8 to 12.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 14 12 12

   * - Corner
     - band 0 bottom (MHz)
     - band 3 top (MHz)
     - overlap (%)
     - kvco_ratio
     - search
   * - tt 1.20 V 27 C, typical
     - 316.4
     - 819.7
     - 17.7
     - 1.52
     - all lock
   * - ss 1.14 V 125 C, wcs
     - 291.0
     - 673.0
     - 12.9
     - 1.63
     - all lock
   * - ff 1.26 V -40 C, bcs
     - 332.1
     - 960.6
     - 21.3
     - 1.52
     - all lock
   * - tt 1.20 V 125 C, typical
     - 325.9
     - 762.4
     - 14.2
     - 1.59
     - all lock
   * - ff 1.26 V 125 C, typical
     - 346.3
     - 833.4
     - 15.0
     - 1.55
     - all lock
   * - tt 1.14 V 125 C, bcs
     - 340.4
     - 763.2
     - 11.1
     - 1.66
     - all lock
   * - tt 1.14 V 125 C, wcs
     - 310.0
     - 691.2
     - 12.8
     - 1.59
     - all lock
   * - tt 1.14 V -40 C, bcs
     - 318.9
     - 848.2
     - 15.1
     - 1.54
     - all lock
   * - tt 1.14 V -40 C, wcs
     - 284.5
     - 757.1
     - 17.1
     - 1.51
     - all lock
   * - tt 1.26 V 125 C, bcs
     - 344.5
     - 840.4
     - 15.5
     - 1.61
     - all lock
   * - tt 1.26 V 125 C, wcs
     - 311.4
     - 760.2
     - 17.2
     - 1.55
     - all lock
   * - tt 1.26 V -40 C, bcs
     - 331.2
     - 944.4
     - 20.4
     - 1.52
     - all lock
   * - tt 1.26 V -40 C, wcs
     - 293.8
     - 841.4
     - 22.8
     - 1.50
     - all lock
   * - ss 1.14 V -40 C, bcs
     - 309.0
     - 830.0
     - 13.4
     - 1.58
     - no figure *
   * - ss 1.26 V 125 C, bcs
     - 330.8
     - 821.4
     - 15.6
     - 1.65
     - all lock
   * - ss 1.26 V 125 C, wcs
     - 298.1
     - 743.4
     - 17.6
     - 1.58
     - all lock
   * - ss 1.26 V -40 C, bcs
     - 333.0
     - 939.4
     - 18.8
     - 1.55
     - no figure *
   * - ss 1.26 V -40 C, wcs
     - 295.3
     - 838.5
     - 21.1
     - 1.53
     - no figure *
   * - ff 1.14 V 125 C, wcs
     - 331.0
     - 723.2
     - 11.9
     - 1.52
     - all lock
   * - ff 1.14 V -40 C, bcs
     - 331.2
     - 873.2
     - 16.1
     - 1.52
     - all lock
   * - ff 1.14 V -40 C, wcs
     - 294.8
     - 778.0
     - 18.1
     - 1.49
     - all lock
   * - ff 1.26 V 125 C, bcs
     - 363.6
     - 877.1
     - 14.4
     - 1.58
     - all lock
   * - ff 1.26 V 125 C, wcs
     - 330.5
     - 794.7
     - 15.5
     - 1.54
     - all lock

9. Charge-pump layout
=====================

The charge pump (spora_cp) is the one block that is drawn. A Magic script
(``layout/spora_cp.tcl``, run by ``make layout``) reads every device's type,
size and nets from the schematic's netlist and holds only the placement and
the wiring scheme. The mirror devices of one polarity (main and sub sources
with their master, main and sub sinks with theirs, and each wide leg with
its master) form one array each, spread over strips in common centroid with
two units to a drain column and a dummy at each strip end. Every array has
one guard ring and, for PMOS, one n-well. The main and sub switch quads sit
side by side at the output, the NMOS halves in one row and the PMOS halves
in the next with the final drivers between them, so vctrl runs about 17 um
in each channel there. Sensitive trunks (vctrl, dump, mirror gates and
cascode lines) are kept 2 um from switching trunks. The two dump-follower
capacitors are placed over the source array, and the resistor row holds
only the divider and the filter resistors, with their segments interleaved.
A p+ ring tied to vss surrounds the block, and the ports are labelled on
Metal3 in the top cell. A KLayout step (``layout/extblock.py``) adds the
EXTBlock layer over the rppd bodies, which Magic leaves out of its GDS.

The layout is signed off in ``signoff/spora_cp.toml`` (kind analog): zero
DRC errors in the kit's deck, an LVS match against the schematic, and the
pump bench on the extracted pump at the three corners for the row
pump_offset_drawn. The planted fault that leaves out the sub pump's vias to
vctrl fails LVS. The figure below shows the layout.

.. figure:: img/pump_layout.png

   Layout of spora_cp (``make layout-plot`` from the GDS of commit 1b075be,
   whose layout c4e53b5 shares).

The table below gives the block's figures from the layout script's report
(``make layout``) and from signoff's extraction in the CI run of commit
c4e53b5.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - outline
     - 223.3 by 379.0 um
   * - area (spora_cp.area_um2)
     - 84,669 um2
   * - MOS and rppd device cells, summed bounding boxes
     - 26,010 um2
   * - MIM cells, over the arrays
     - 11,495 um2
   * - area over device and MIM cells
     - 2.26
   * - wiring capacitance (spora_cp.wiring_fF)
     - 7,449 fF

The block is 2.26 times its device cells, against the aim of 2. The rest is
mostly the driver and switch rows and their channels, about 110 um of height
for about 5,000 um2 of devices, which the placement rules do not compact
further.

Since the loop benches take the drawn pump, ``signoff/spora.toml`` lists
spora_cp with its layout, and every bench that holds the pump simulates the
reduced extraction (``make simnet``): parallel fingers merged into one kit
device and couplings under 0.1 fF moved to ground on both nets, which ran
within 1.2 ps of signoff's full extraction on an earlier layout (failure
note 10.7).

The table below gives the pump bench on the extracted pump (nominal
devices, scale code 0, ``signoff sim signoff/spora_cp.toml pump``) with the
drive of commit 414ea5d and with the doubled drive of commit 161e8d6 that
the design now has (failure notes 10.12 and 10.13). The schematic's nominal
offset stays within about 6 ps over the window.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - offset at the low, middle and high vctrl points, commit 414ea5d (ps)
     - -31.7, -47.4, -31.2
     - -33.2, -40.9, -23.6
     - -29.2, -45.4, -21.5
   * - offset at the low, middle and high vctrl points, commit 161e8d6 (ps)
     - -18.0, -19.6, -17.3
     - -26.6, -23.3, -13.7
     - -20.8, -23.2, -9.0
   * - pump_offset_drawn, worst, commit 161e8d6 (ps)
     - 19.6
     - 26.6
     - 23.2
   * - sub_ratio
     - 1.0053
     - 1.0088
     - 1.0067
   * - net current, commit 161e8d6 (uA)
     - 8.35
     - 8.11
     - 9.27

With the first drive the extraction moved the offset by about -45 ps at
every point, through the wiring of the switch drivers (failure note 10.12).
With every driver net's extracted capacitance removed, a hand deck at tt
gave -3.4 ps. The up latch's turn-off chain carries more wiring and
coupling than the down latch's, so the main up switch stayed on about
50 ps longer. The doubled drive halves the offset, and about 20 ps of it
still comes from the wiring. The same wiring raises the pump's charge near
lock above its DC current, 1.47 times in narrow mode and 2.53 times in wide
mode at ss, which takes margin_wide and loop_gain_high out of their limits,
and at ff it moves the wide lock point to about 39 ps, where the model bench
stops (failure note 9.14). The two latches placed as mirror images in rows
of equal height are the next step.

10. Verification
================

Sign-off is the machine's ``signoff`` command, run by CI at the typical,
slow and fast corners on ``signoff/spora.toml`` (kind models) and on
``signoff/spora_cp.toml`` (kind analog, the drawn pump). In the first, every
leaf cell is simulated from its schematic netlist except the pump, which is
simulated from its reduced extraction (section 9). The benches are listed
below. Their CPU minutes at each corner are in the design review.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - What it runs
   * - vco
     - the ring loaded by its buffers, sampler loads and divider cells, four
       bands at points across the control window, the lock point that the
       band search picks for 500 MHz, and the ring's L(1 MHz) by source from
       .noise of the bias chain
   * - bias
     - start-up of the bias and the filtered oscillator bias from a supply
       ramp over 450 ns, with no figure while the tail current still drifts
       over the filters' time constant
   * - ring
     - the ring with its bias and the eight buffers with their sampler loads
       and divider cells at 600 MHz, in the band that the band search takes
       for N = 12, 20 mismatch samples at every corner,
       each spacing judged against the sample's own period
   * - pump
     - PFD and pumps at scale code 0 with vctrl held through 10 kOhm and 2 pF,
       three vctrl points each from its own operating point, 20 mismatch
       samples at every corner, and in ``signoff/spora_cp.toml`` the same with
       nominal devices on the extracted pump
   * - lpf, pfd, pwd, divider, ctrl_cosim
     - each block alone with its next stage as load; the divider clocked by a
       phase buffer at 1.05 times the corner's top frequency and at 300 MHz
   * - model
     - block measurements on transistors, the real-number model fitted to
       them and run in Icarus Verilog, and the jitter budget
   * - loop
     - settling run: PFD, PWD, pumps, filter and bias on transistors, the
       controller RTL in Icarus through d_cosim, and the oscillator and
       divider as a phase integrator fitted to the transistor ring at that
       corner; it starts 300 ps off on a reference edge in wide mode and
       must switch to narrow mode and hold lock. Beside it, two runs started
       in lock with the mode forced take a 200 ps phase step, and the model
       runs the same steps from the same states
   * - cycles
     - every block on transistors, vctrl from a search of the ring to within
       50 ppm of 600 MHz, narrow mode held, two runs of ten reference
       cycles started 20 ps early and 20 ps late
   * - logic
     - the controller closed around the real-number model in Icarus
       Verilog, 26 self-checking cases and a reset test
   * - flow
     - the kit's OpenROAD flow on the controller at its slow and fast
       corners with a 5 % derate

The settling run and the ten cycles replace a full closed loop on
transistors, which would take hours a corner. Five planted faults, each a
patch applied to a copy of the project, check that the benches can fail: the
wide-mode bypass of the filter cut (margin_wide), the lock counter accepting
31 quiet cycles (logic_bench), the oscillator's tail diode drawn at minimum
length (range_low), the sub pump's switches held off (sub_ratio), and the
via between the sub pump and vctrl left out of the layout (LVS of
spora_cp). A sixth patch swaps the main pump's inputs and is not run by CI.
On the present pump it stops the cycles bench at its DC sweep (design
review, section 2).


11. Plots
=========

The plots below are drawn by the scripts in ``doc/plots/`` from the run that
each caption names.

.. figure:: img/tuning_curves.png

   Tuning curves of the four bands at tt, ss and ff (vco bench, commit
   3175f75).

.. figure:: img/lock_transient.png

   Time error, vctrl and mode of the settling run at typical (loop bench,
   commit 62bd57f, with the first-cut ring and pump).

.. figure:: img/phase_noise.png

   Phase noise at 500 MHz in narrow mode by source at typical (model bench,
   CI run of commit 4f42b13). It is an estimate from .noise and the ISF.
