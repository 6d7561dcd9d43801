* ==============================================================================
*  spora_sampler_load.spice  one phase's sampler load, four lanes
* ==============================================================================
* Kit cells come from the kit's standard-cell netlist. The wire estimate is
* 600 um of Metal3 (0.5 um wide) across the four lanes, 120 fF and 104 Ohm.

.subckt spora_sampler_load in vdd vss

* wire, four RC sections
rw1  in    lane1  26
xcw1 lane1 vss    cparasitic c=30f
rw2  lane1 lane2  26
xcw2 lane2 vss    cparasitic c=30f
rw3  lane2 lane3  26
xcw3 lane3 vss    cparasitic c=30f
rw4  lane3 lane4  26
xcw4 lane4 vss    cparasitic c=30f

* sampler inputs
xs1  q1 lane1 vdd vss sg13g2_inv_4
xs2  q2 lane2 vdd vss sg13g2_inv_4
xs3  q3 lane3 vdd vss sg13g2_inv_4
xs4  q4 lane4 vdd vss sg13g2_inv_4

.ends spora_sampler_load
