SPORA charge pump static offset over the control window, narrow mode
* ==============================================================================
*  pump.sp                   pump static offset, dump error and sub ratio
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_cp.spice

* kit models and cells for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

* Edges are resolved by trtol rather than by the step limit. The default
* trtol leaves errors near 0.1 fC a cycle, about 8 ps of offset.
.options num_threads=1 trtol=1

.param period = 20n
.param edge   = 60p
.param start  = 2n
.param error  = 200p

* ------------------------------------------------------------------------------
*  Supply, bias and pump controls
* ------------------------------------------------------------------------------
* Scale code 0 (N = 8) carries the least net current, so the largest offset.

Vdd     vdd       0     {vdd}
Vpd     pd        0     0
Ven     en        0     {vdd}
Vwide   wide      0     0
Vs1     scale1    0     0
Vs0     scale0    0     0
xbias   pd ib_cp ib_vco vdd 0  spora_bias

* ------------------------------------------------------------------------------
*  Reference and feedback
* ------------------------------------------------------------------------------
* Five cycles: the first two leave the operating point, the next two run in
* phase and are compared for settling, and in the last the feedback edge comes
* 200 ps late, which gives the net pump current. The dump follower takes about
* two cycles to settle from the operating point to the pulses' charge.

.param r0 = {start}
.param r1 = {start + period}
.param r2 = {start + 2 * period}
.param r3 = {start + 3 * period}
.param r4 = {start + 4 * period}
.param h  = {period / 2}
Vref    sref      0     PWL(0 0 {r0} 0 {r0 + edge} {vdd} {r0 + h} {vdd} {r0 + h + edge} 0
+                           {r1} 0 {r1 + edge} {vdd} {r1 + h} {vdd} {r1 + h + edge} 0
+                           {r2} 0 {r2 + edge} {vdd} {r2 + h} {vdd} {r2 + h + edge} 0
+                           {r3} 0 {r3 + edge} {vdd} {r3 + h} {vdd} {r3 + h + edge} 0
+                           {r4} 0 {r4 + edge} {vdd} {r4 + h} {vdd} {r4 + h + edge} 0)
Vfb     sfb       0     PWL(0 0 {r0} 0 {r0 + edge} {vdd} {r0 + h} {vdd} {r0 + h + edge} 0
+                           {r1} 0 {r1 + edge} {vdd} {r1 + h} {vdd} {r1 + h + edge} 0
+                           {r2} 0 {r2 + edge} {vdd} {r2 + h} {vdd} {r2 + h + edge} 0
+                           {r3} 0 {r3 + edge} {vdd} {r3 + h} {vdd} {r3 + h + edge} 0
+                           {r4 + error} 0 {r4 + error + edge} {vdd} {r4 + h} {vdd} {r4 + h + edge} 0)
Rref    sref      ref_in   1k
Rfb     sfb       fb_in    1k
xbref   ref       ref_in   vdd 0  sg13g2_buf_2
xbfb    fb        fb_in    vdd 0  sg13g2_buf_2
xpfd    ref fb up dn vdd 0  spora_pfd
.nodeset v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(xpfd.rstb)={vdd}

* PWD input gates on up and dn
xpwdpu  0 up vdd vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xpwdnu  0 up 0   0    sg13_lv_nmos w=4u l=0.13u ng=1
xpwdpd  0 dn vdd vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xpwdnd  0 dn 0   0    sg13_lv_nmos w=4u l=0.13u ng=1
xwup    up        0     cparasitic c=5f
xwdn    dn        0     cparasitic c=5f

* Rail runs only: Rforce ties up and dn to Vforce and overrides the PFD's
* output stage, so the pump can be held with both pulses high. The transient
* runs see 1 TOhm here.
Vforce  force     0     0
Rfup    force     up    1e12
Rfdn    force     dn    1e12

* ------------------------------------------------------------------------------
*  Pump under test and vctrl hold
* ------------------------------------------------------------------------------
* Rhold and Chold stand for the filter's R and C2 with C1 held at the point,
* so vctrl stays where the operating point put it, as in lock. Chold is an
* ideal 2 pF, so the charge read from its voltage is exact.

xcp     up dn wide en scale1 scale0 ib_cp vctrl vdd 0  spora_cp
Vhold   vset      0     0.6
Rhold   vset      vctrl 10k
Chold   vctrl     0     2p

* ------------------------------------------------------------------------------
*  Runs
* ------------------------------------------------------------------------------
* Each vctrl point starts from its own operating point. The records go to
* pump_point<k>.txt and the rail currents to pump_rails.txt, for
* benches/pump_offset.py.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* sub-pump ratio: vctrl held at each rail, idle and with up = dn = 1
let supply = @vdd[dc]
set vsupply = "$&supply"
alter Rhold = 1
alter Vhold dc = 0
op
let current = i(Vhold)
echo "source_sub = $&current" > pump_rails.txt
alter Rfup = 1
alter Rfdn = 1
alter Vforce dc = $vsupply
op
let current = i(Vhold)
echo "source_main = $&current" >> pump_rails.txt
alter Vhold dc = $vsupply
op
let current = i(Vhold)
echo "sink_main = $&current" >> pump_rails.txt
alter Vforce dc = 0
alter Rfup = 1e12
alter Rfdn = 1e12
op
let current = i(Vhold)
echo "sink_sub = $&current" >> pump_rails.txt
alter Rhold = 10e3

* offset over the window
alter Vhold dc = 0.35
tran 10p 102n 0 400p
wrdata pump_point0.txt v(vctrl) v(xcp.dump) v(xcp.wdump) i(Vhold)
let middle = $vsupply / 2
let top = $vsupply - 0.35
set vmiddle = "$&middle"
set vtop = "$&top"

alter Vhold dc = $vmiddle
tran 10p 102n 0 400p
wrdata pump_point1.txt v(vctrl) v(xcp.dump) v(xcp.wdump) i(Vhold)

alter Vhold dc = $vtop
tran 10p 102n 0 400p
wrdata pump_point2.txt v(vctrl) v(xcp.dump) v(xcp.wdump) i(Vhold)
.endc

.end
