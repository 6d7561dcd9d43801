SPORA supply current in power-down
* ==============================================================================
*  powerdown.sp              core supply current with pd asserted
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_vco_bias.spice
.include ../build/netlist/spora_vco_cell.spice
.include ../build/netlist/spora_phase_buffer.spice
.include ../build/netlist/spora_tspc23.spice
.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_pwd.spice
.include ../build/netlist/spora_cp.spice
.include ../build/netlist/spora_lpf.spice
.include ../spice/spora_sampler_load.spice
.include ../spice/spora_ring.spice
.include ../spice/spora_divider.spice
.include ../spice/spora_clock.spice
.include ../spice/spora_core.spice

* kit models and cells for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

.options num_threads=1
* KLU: 1.7 times as fast here as ngspice's default solver.
* Its operating point needs 1 TOhm from every node (about 1 pA a node at
* most) and gmin stepping from the start (failure note 11.1).
.options klu rshunt=1e12 noopiter

* ------------------------------------------------------------------------------
*  Supplies and reference
* ------------------------------------------------------------------------------
* Only Vcore feeds the core. The reference buffer and the sampler loads have
* supplies of their own, so that their current is not counted.

Vcore   vdd       0     {vdd}
Vaux    aux       0     {vdd}
Vrx     vrx       0     {vdd}

* The reference keeps running in power-down, as it comes from outside.
Vref    ref_src   0     PULSE(0 {vdd} 5n 60p 60p 9.94n 20n)
Rref    ref_src   ref_in  1k
xref    ref       ref_in  aux 0  sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Core in the controller's power-down state
* ------------------------------------------------------------------------------
* pd high, pumps and preset off, middle level, wide mode, band 1, N = 8 with
* pump scale code 0, as the controller holds them after reset. The filter
* floats with the preset off.

xcore   ref vdd 0 vdd 0 0 vdd 0 0 0 vdd 0 0 0
+       ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb up dn quiet wpulse vctrl vdd 0  spora_core

xload0  ph0 vrx 0  spora_sampler_load
xload1  ph1 vrx 0  spora_sampler_load
xload2  ph2 vrx 0  spora_sampler_load
xload3  ph3 vrx 0  spora_sampler_load
xload4  ph4 vrx 0  spora_sampler_load
xload5  ph5 vrx 0  spora_sampler_load
xload6  ph6 vrx 0  spora_sampler_load
xload7  ph7 vrx 0  spora_sampler_load

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------
* The run starts from the operating point with pd high and the PFD idle. The
* first reference edge leaves up high for good, since fb stands still. The
* current is the mean over the last 10 reference cycles and is given only if
* it lies within 1 % of the mean over the 10 cycles before them and the
* record reaches 505 ns, because an average stops at the end of a shorter
* record without an error.

.ic v(xcore.xpath.xpfd.q_up)=0 v(xcore.xpath.xpfd.q_dn)=0
.tran 0.5n 505n 0 0.5n

.control
set num_threads=1
run
meas tran early_a avg i(vcore) from=105n to=305n
meas tran late_a  avg i(vcore) from=305n to=505n
let current_ua = -late_a * 1e6
let drift_pct  = 100 * abs(late_a - early_a) / abs(late_a)
let unsettled  = 0
if drift_pct > 1
  let unsettled = 1
end
if time[length(time) - 1] < 505e-9
  let unsettled = 1
end
echo "drift_pct = $&drift_pct"
echo "unsettled = $&unsettled"
if unsettled = 0
  echo "current_ua = $&current_ua"
else
  echo "unsettled record: current_ua not given"
end
.endc

.end
