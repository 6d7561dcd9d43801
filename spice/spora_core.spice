* ==============================================================================
*  spora_core.spice          PLL analog core, pump path and clock
* ==============================================================================
* Levels above the leaf cells. Decks include the leaf netlists first.

* ------------------------------------------------------------------------------
*  Pump path: bias, PFD, PWD, pumps and filter
* ------------------------------------------------------------------------------
* vprobe is a 0 V ammeter in the pump output, so benches can read the pump
* charge. It carries no other function.
*
* The pumps start only while the PFD is idle. en passes through a latch that
* is open only while up and dn are both low, so a pulse already running when
* en rises is skipped whole instead of delivering its tail. en low clears the
* latch at once, because the preset takes the filter over at that edge.

.subckt spora_pump_path ref fb pd en wide preset level1 level0 scale1 scale0
+ up dn quiet wpulse vctrl ib_vco vdd vss

xbias  pd ib_cp ib_vco vdd vss                          spora_bias
xpfd   ref fb up dn vdd vss                             spora_pfd
xpwd   up dn ref quiet wpulse vdd vss                   spora_pwd

* pump enable, retimed to the idle PFD
xidle  idle up dn vdd vss                               sg13g2_nor2_1
xen    en_pump vdd idle en vdd vss                      sg13g2_dlhrq_1

xcp    up dn wide en_pump scale1 scale0 ib_cp icp vdd vss  spora_cp
vprobe icp vctrl 0
xlpf   wide preset level1 level0 vctrl vdd vss          spora_lpf

.ends spora_pump_path

* ------------------------------------------------------------------------------
*  Core: pump path and clock
* ------------------------------------------------------------------------------

.subckt spora_core ref pd en wide preset level1 level0 scale1 scale0 band1 band0 p2 p1 p0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb up dn quiet wpulse vctrl vdd vss

xpath  ref fb pd en wide preset level1 level0 scale1 scale0 up dn quiet wpulse vctrl ib_vco vdd vss
+      spora_pump_path
xclock vctrl band1 band0 pd ib_vco p2 p1 p0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd vss
+      spora_clock

.ends spora_core
