* ==============================================================================
*  spora_ring.spice          four-stage latch ring with replica bias
* ==============================================================================

.subckt spora_ring vctrl band1 band0 pd ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* ------------------------------------------------------------------------------
*  Replica bias and band legs
* ------------------------------------------------------------------------------
xbias  vctrl band1 band0 pd ibias vbp vbn vdd vss  spora_vco_bias

* ------------------------------------------------------------------------------
*  Ring, crossed at the last stage
* ------------------------------------------------------------------------------
xs0    a0 b0 a1 b1 vbp vbn vdd vss  spora_vco_cell
xs1    a1 b1 a2 b2 vbp vbn vdd vss  spora_vco_cell
xs2    a2 b2 a3 b3 vbp vbn vdd vss  spora_vco_cell
xs3    a3 b3 b0 a0 vbp vbn vdd vss  spora_vco_cell

* ------------------------------------------------------------------------------
*  Phase buffers
* ------------------------------------------------------------------------------
xb0    a1 b1 ph0 vbn vdd vss  spora_phase_buffer
xb1    a2 b2 ph1 vbn vdd vss  spora_phase_buffer
xb2    a3 b3 ph2 vbn vdd vss  spora_phase_buffer
xb3    b0 a0 ph3 vbn vdd vss  spora_phase_buffer
xb4    b1 a1 ph4 vbn vdd vss  spora_phase_buffer
xb5    b2 a2 ph5 vbn vdd vss  spora_phase_buffer
xb6    b3 a3 ph6 vbn vdd vss  spora_phase_buffer
xb7    a0 b0 ph7 vbn vdd vss  spora_phase_buffer

* ------------------------------------------------------------------------------
*  Estimated wire loads
* ------------------------------------------------------------------------------
* Stage to stage 40 um of Metal2 (8 fF), two buffer taps of 30 um each (12 fF).
* The return pair is 50 um long and b0 jumps a0 on Metal3 at the crossing.
* That 1 fF of imbalance also gives a simulated ring its first kick.
xwa0   a0 vss  cparasitic c=10f
xwb0   b0 vss  cparasitic c=11f
xwa1   a1 vss  cparasitic c=8f
xwb1   b1 vss  cparasitic c=8f
xwa2   a2 vss  cparasitic c=8f
xwb2   b2 vss  cparasitic c=8f
xwa3   a3 vss  cparasitic c=8f
xwb3   b3 vss  cparasitic c=8f
xta0   a0 vss  cparasitic c=12f
xtb0   b0 vss  cparasitic c=12f
xta1   a1 vss  cparasitic c=12f
xtb1   b1 vss  cparasitic c=12f
xta2   a2 vss  cparasitic c=12f
xtb2   b2 vss  cparasitic c=12f
xta3   a3 vss  cparasitic c=12f
xtb3   b3 vss  cparasitic c=12f

.ends spora_ring
