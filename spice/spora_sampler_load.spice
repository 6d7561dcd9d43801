* ==============================================================================
*  spora_sampler_load.spice  one phase's route and samplers, four lanes
* ==============================================================================
* Every phase has the same route, so one subcircuit serves all eight. The
* route is a centre-fed tee in a shielded bus. Its 160 um feed (40 um Metal3
* fan-in, 120 um Metal4 riser) reaches the tee between lanes 2 and 3, and 360 um
* of Metal3 runs each way with taps at 120 um (lanes 2, 3) and 360 um (lanes
* 1, 4). Every tap is a 24 um Metal4 stub. Lines are 0.5 um wide with vss
* shields 1.0 um away in the same layer and a vss plane in Metal1 below.
*
* Figures from the kit's Magic extraction tech (ihp-sg13g2-extract.tech,
* nominal variant), with sidewall coupling taken as value / (space + offset):
*   Metal3, Metal4 sheet       88 mOhm/sq
*   via3                        9 Ohm a cut, two cuts a via
*   Metal3 to Metal1       23.122 aF/um2 area, 37.009 aF/um fringe
*   Metal3 sidewall        37.679 aF/um, offset -0.045 um
*   Metal4 to Metal1       13.962 aF/um2 area, 32.162 aF/um fringe
*   Metal4 sidewall        49.526 aF/um, offset  0.004 um
*   Metal4 over Metal3     67.225 aF/um2 (stub crossing the bus)
* This gives 0.176 Ohm/um on both layers, 0.1645 fF/um on Metal3 and
* 0.1700 fF/um on Metal4. Full fringe to the plane is kept beside the
* shields, so C is an upper estimate. The route holds 153.4 fF, and 109 Ohm
* lies between the buffer and the far samplers.

.subckt spora_sampler_load in vdd vss

* ------------------------------------------------------------------------------
*  Feed to the tee
* ------------------------------------------------------------------------------
* fan-in and riser, two pi sections of 80 um, each with one via3
xrf1  in     feed   Rparasitic r=18.58
xrf2  feed   tee    Rparasitic r=18.58
xcf0  in     vss    cparasitic c=6.69f
xcf1  feed   vss    cparasitic c=13.49f
xct   tee    vss    cparasitic c=16.67f

* ------------------------------------------------------------------------------
*  Left branch, lanes 2 and 1
* ------------------------------------------------------------------------------
* tee to lane 2, two sections of 60 um
xrl1  tee    left1  Rparasitic r=10.56
xrl2  left1  tap2   Rparasitic r=10.56
xcl1  left1  vss    cparasitic c=9.87f
xcl2  tap2   vss    cparasitic c=14.81f

* lane 2 to lane 1, two sections of 120 um
xrl3  tap2   left3  Rparasitic r=21.12
xrl4  left3  tap1   Rparasitic r=21.12
xcl3  left3  vss    cparasitic c=19.74f
xcl4  tap1   vss    cparasitic c=9.87f

* ------------------------------------------------------------------------------
*  Right branch, lanes 3 and 4
* ------------------------------------------------------------------------------
xrr1  tee    right1 Rparasitic r=10.56
xrr2  right1 tap3   Rparasitic r=10.56
xcr1  right1 vss    cparasitic c=9.87f
xcr2  tap3   vss    cparasitic c=14.81f

xrr3  tap3   right3 Rparasitic r=21.12
xrr4  right3 tap4   Rparasitic r=21.12
xcr3  right3 vss    cparasitic c=19.74f
xcr4  tap4   vss    cparasitic c=9.87f

* ------------------------------------------------------------------------------
*  Tap stubs and sampler inputs
* ------------------------------------------------------------------------------
* 24 um of Metal4 and one via3 each
xrs1  tap1   lane1  Rparasitic r=8.7
xrs2  tap2   lane2  Rparasitic r=8.7
xrs3  tap3   lane3  Rparasitic r=8.7
xrs4  tap4   lane4  Rparasitic r=8.7
xcs1  lane1  vss    cparasitic c=2.0f
xcs2  lane2  vss    cparasitic c=2.0f
xcs3  lane3  vss    cparasitic c=2.0f
xcs4  lane4  vss    cparasitic c=2.0f

xs1   q1 lane1 vdd vss sg13g2_inv_4
xs2   q2 lane2 vdd vss sg13g2_inv_4
xs3   q3 lane3 vdd vss sg13g2_inv_4
xs4   q4 lane4 vdd vss sg13g2_inv_4

.ends spora_sampler_load
