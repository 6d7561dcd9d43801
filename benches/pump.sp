SPORA charge pump static offset and currents over the control window
* ==============================================================================
*  pump.sp                   pump static offset and currents, narrow mode
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_cp.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param period = 20n
.param edge   = 60p
.param tseg   = {2 * period}
.param vstep  = {(vdd - 0.7) / 4}

* ------------------------------------------------------------------------------
*  Supply and bias
* ------------------------------------------------------------------------------

Vdd        vdd     0       {vdd}
Vpd        pd      0       0
Ven        en      0       {vdd}
Vwide      wide    0       0
xbias      pd ib_cp ib_vco vdd 0  spora_bias

* ------------------------------------------------------------------------------
*  Reference and feedback in phase, PFD and its loads
* ------------------------------------------------------------------------------

Vref       sref    0       PULSE(0 {vdd} 10n {edge} {edge} {period/2 - edge} {period})
Vfb        sfb     0       PULSE(0 {vdd} 10n {edge} {edge} {period/2 - edge} {period})
Rref       sref    ref_in  1k
Rfb        sfb     fb_in   1k
xbref      ref     ref_in  vdd 0  sg13g2_buf_2
xbfb       fb      fb_in   vdd 0  sg13g2_buf_2
xpfd       ref fb up upb dn dnb vdd 0  spora_pfd
.nodeset   v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}

* pulse-width detector inputs on up and dn
xpwd_up    up      0       cparasitic c=5f
xpwd_dn    dn      0       cparasitic c=5f

* ------------------------------------------------------------------------------
*  Pump under test, vctrl held by the bench
* ------------------------------------------------------------------------------
* The source holds vctrl through 1 kOhm and a copy of the filter's C2, so that
* trap does not ring on a stiff node and bias the integrated charge. It steps
* through five points, two cycles each.

xcp        up upb dn dnb wide en vdd 0 ib_cp vctrl vdd 0  spora_cp
Vctl       vhold   0       PWL(0 0.35 {tseg} 0.35
+                              {tseg + 1n} {0.35 + vstep} {2 * tseg} {0.35 + vstep}
+                              {2 * tseg + 1n} {0.35 + 2 * vstep} {3 * tseg} {0.35 + 2 * vstep}
+                              {3 * tseg + 1n} {0.35 + 3 * vstep} {4 * tseg} {0.35 + 3 * vstep}
+                              {4 * tseg + 1n} {0.35 + 4 * vstep})
Rctl       vhold   vctrl   1k
xcctl      vctrl   0       cap_cmim w=31.6e-6 l=31.6e-6

* ------------------------------------------------------------------------------
*  Second pump for the DC currents, biased from ib_vco
* ------------------------------------------------------------------------------
* Its switch inputs are static, so each source and sink can be isolated.

Vsu        su      0       0
Vsub       sub     0       0
Vsd        sd      0       0
Vsdb       sdb     0       0
Vsw        sw      0       0
xcpd       su sub sd sdb sw en vdd 0 ib_vco vdc vdd 0  spora_cp
Vdc        vdc     0       0.6

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------
* DC states of the second pump (1 = vdd):
*   up upb dn dnb wide   current into vctrl
*   1  0   0  0   0      main source
*   0  1   0  0   0      sub source
*   1  1   1  0   0      main sink (negative)
*   1  1   0  1   0      sub sink (negative)
*   1  0   0  1   1      main and wide source, less sub sink (mid-window only)
*   0  1   1  0   1      sub source, less main and wide sink (mid-window only)
* The effective narrow current at each point is half of main source plus main
* sink less sub source and sub sink, read on the second pump. Its own mismatch
* and ib_vco scale that current by a few percent against the first pump. The
* static offset at each point is the charge of the second cycle there, over
* that current.

.control
op
let supply = v(vdd)
let top = supply - 0.35
let spacing = (top - 0.35) / 4
let mid = supply / 2
set vs = "$&supply"
set vhi = "$&top"
set vstep = "$&spacing"
set vmid = "$&mid"

* DC currents of the second pump
alter Vsu dc = $vs
dc Vdc 0.35 $vhi $vstep
let isrc_main = i(Vdc)
alter Vsu dc = 0
alter Vsub dc = $vs
dc Vdc 0.35 $vhi $vstep
let isrc_sub = i(Vdc)
alter Vsu dc = $vs
alter Vsd dc = $vs
dc Vdc 0.35 $vhi $vstep
let isnk_main = -i(Vdc)
alter Vsd dc = 0
alter Vsdb dc = $vs
dc Vdc 0.35 $vhi $vstep
let isnk_sub = -i(Vdc)
alter Vsub dc = 0
alter Vsw dc = $vs
alter Vdc dc = $vmid
op
let iup_wide = i(Vdc)
set iupw = "$&iup_wide"
alter Vsu dc = 0
alter Vsub dc = $vs
alter Vsd dc = $vs
alter Vsdb dc = 0
op
let idn_wide = -i(Vdc)
set idnw = "$&idn_wide"

* offset run: five vctrl points, two cycles each
tran 10p 200n 0 25p
let tseg = 2 * 20e-9

let qcycle = vector(5)
let offset = vector(5)
let ieff = vector(5)
let k = 0
while k < 5
  let t1 = k * tseg + 20e-9
  let t2 = t1 + 20e-9
  meas tran qsum integ i(Vctl) from=$&t1 to=$&t2
  let qcycle[k] = qsum
  let ieff[k] = (dc1.isrc_main[k] + dc3.isnk_main[k] - dc2.isrc_sub[k] - dc4.isnk_sub[k]) / 2
  let offset[k] = qcycle[k] / ieff[k]
  let k = k + 1
end

let static_offset_ps = vecmax(abs(offset)) * 1e12
let i_main_ua = (dc1.isrc_main[2] + dc3.isnk_main[2]) / 2 * 1e6
let i_sub_ua = (dc2.isrc_sub[2] + dc4.isnk_sub[2]) / 2 * 1e6
let i_wide_ua = ($iupw - dc1.isrc_main[2] + dc4.isnk_sub[2] + $idnw - dc3.isnk_main[2] + dc2.isrc_sub[2]) / 2 * 1e6
let i_eff_ua = ieff[2] * 1e6
let offset_low_ps = offset[0] * 1e12
let offset_mid_ps = offset[2] * 1e12
let offset_high_ps = offset[4] * 1e12
let spread = vector(4)
let spread[0] = (vecmax(dc1.isrc_main) - vecmin(dc1.isrc_main)) / dc1.isrc_main[2]
let spread[1] = (vecmax(dc2.isrc_sub) - vecmin(dc2.isrc_sub)) / dc2.isrc_sub[2]
let spread[2] = (vecmax(dc3.isnk_main) - vecmin(dc3.isnk_main)) / dc3.isnk_main[2]
let spread[3] = (vecmax(dc4.isnk_sub) - vecmin(dc4.isnk_sub)) / dc4.isnk_sub[2]
let current_spread_pct = vecmax(spread) * 100
echo "static_offset_ps = $&static_offset_ps"
echo "offset_low_ps = $&offset_low_ps"
echo "offset_mid_ps = $&offset_mid_ps"
echo "offset_high_ps = $&offset_high_ps"
echo "i_main_ua = $&i_main_ua"
echo "i_sub_ua = $&i_sub_ua"
echo "i_wide_ua = $&i_wide_ua"
echo "i_eff_ua = $&i_eff_ua"
echo "current_spread_pct = $&current_spread_pct"
.endc

.end
