SPORA sub-pump balance loop start from discharged sink gates, narrow mode, PFD idle
* ==============================================================================
*  balance_start.sp          sub-pump balance start with vnsub at 0 V
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_cp.spice
.include ../build/netlist/spora_lpf.spice

* kit models and cells for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

.options num_threads=1

* ------------------------------------------------------------------------------
*  Supply, bias and pump controls
* ------------------------------------------------------------------------------
* Scale code 2 (N = 10), the design point of the lock.

Vdd     vdd       0     {vdd}
Vpd     pd        0     0
Ven     en        0     {vdd}
Vwide   wide      0     0
Vs1     scale1    0     {vdd}
Vs0     scale0    0     0
Vpre    preset    0     0
Vl1     level1    0     0
Vl0     level0    0     0
xbias   pd ib_cp ib_vco vdd 0  spora_bias

* ------------------------------------------------------------------------------
*  Idle PFD
* ------------------------------------------------------------------------------

Rref    0         ref_in   1k
Rfb     0         fb_in    1k
xbref   ref       ref_in   vdd 0  sg13g2_buf_2
xbfb    fb        fb_in    vdd 0  sg13g2_buf_2
xpfd    ref fb up dn vdd 0  spora_pfd
.nodeset v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(xpfd.rstb)={vdd}

* ------------------------------------------------------------------------------
*  Pump into the loop filter
* ------------------------------------------------------------------------------
* Vsense reads the pump's net current into the filter. The operating point is
* solved with vnsub held at 0 V and the filter at mid-supply, the lock point,
* and both are released at the start of the transient.

xcp     up dn wide en scale1 scale0 ib_cp vpump vdd 0  spora_cp
Vsense  vpump     vctrl 0
xlpf    wide preset level1 level0 vctrl vdd 0  spora_lpf
xload   vctrl     0     cparasitic c=50f
.ic v(xcp.vnsub)=0 v(vctrl)={vdd / 2}

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------
* Balance is reached at the last time that the net current is above 1 % of
* the sub-pump current, and the charge is what the pump gave the filter until
* then.

.control
set num_threads=1
save all @n.xcp.xmps.nsg13_lv_pmos[ids]
tran 5n 60u 0 20n
let sub_current = abs(@n.xcp.xmps.nsg13_lv_pmos[ids][0])
let net_current = i(Vsense)
let outside = abs(net_current) gt 0.01 * sub_current
meas tran balance_time when outside=0.5 fall=last
set stop = "$&balance_time"
meas tran balance_charge integ net_current from=0 to=$stop
meas tran vctrl_end find v(vctrl) at=60u
meas tran end_current find net_current at=60u

let sub_current_ua     = sub_current * 1e6
meas tran peak_current max net_current from=0 to=60u
let peak_current_na    = peak_current * 1e9
let balance_time_us    = balance_time * 1e6
let balance_charge_pc  = balance_charge * 1e12
let vctrl_move_mv      = (vctrl_end - v(vctrl)[0]) * 1e3
let end_current_na     = end_current * 1e9
print sub_current_ua peak_current_na balance_time_us balance_charge_pc vctrl_move_mv end_current_na
.endc

.end
