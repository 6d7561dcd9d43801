SPORA PFD bench: reset delay and correction sign at 50 MHz
* ==============================================================================
*  pfd.sp                    PFD pulse width and sign
* ==============================================================================

.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_pwd.spice

* kit models and cells for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

.options num_threads=1 trtol=1

* ------------------------------------------------------------------------------
*  Supplies and clocks
* ------------------------------------------------------------------------------

Vdd     vdd       0     {vdd}
Vss     vss       0     0
Vctrl   vctrl     0     0.6

* 50 MHz, 60 ps edges, 1 kOhm into sg13g2_buf_2. The PWD gets its own
* reference buffer, so ref and fb carry equal loads at the PFD.
Vref    ref_src   0     PULSE(0 {vdd} 1n 60p 60p 9.94n 20n)
Vfb     fb_src    0     PULSE(0 {vdd} 1n 60p 60p 9.94n 20n)
Vclk    clk_src   0     PULSE(0 {vdd} 1n 60p 60p 9.94n 20n)
Rref    ref_src   ref_in   1k
Rfb     fb_src    fb_in    1k
Rclk    clk_src   clk_in   1k
xbref   ref       ref_in   vdd vss sg13g2_buf_2
xbfb    fb        fb_in    vdd vss sg13g2_buf_2
xbclk   clk       clk_in   vdd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
*  PFD and its loads
* ------------------------------------------------------------------------------

xpfd    ref fb up dn vdd vss spora_pfd
xpwd    up dn clk quiet wide vdd vss spora_pwd

* pump inputs: its complement inverter and one nor gate input on each line
* (8/0.13 p, 4/0.13 n each), and 3 fF of route
xld_up   vctrl up   vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xln_up   vctrl up   vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xld_up2  vctrl up   vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xln_up2  vctrl up   vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xld_dn   vctrl dn   vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xln_dn   vctrl dn   vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xld_dn2  vctrl dn   vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xln_dn2  vctrl dn   vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xw_up    up   vss   cparasitic c=3f
xw_dn    dn   vss   cparasitic c=3f

* The latches hold either state with ref and fb low, which the operating point
* cannot decide at the slow corner when cold. Start them cleared.
.nodeset v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(xpfd.rstb)={vdd}

* controller inputs
xq      quiet_in quiet vdd vss sg13g2_inv_1
xw      wide_in  wide  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
*  Run
* ------------------------------------------------------------------------------

* Cycle 0 clears the power-up state. Cycles 1 to 3 run at 0, +20 and -20 ps
* (positive: ref leads). A source is only ever moved later, because ngspice
* keeps a PULSE source's pending breakpoint after alter and misses an edge
* that moved earlier.
.control
compose phase values 0 20 (-20)
let td_ref = 1e-9
let td_fb  = 1e-9
let width_up = vector(3) * 0
let width_dn = vector(3) * 0
let peak     = vector(3) * 0

stop when time > 16e-9
tran 5p 81e-9 0 400p
let vs = v(vdd)[0]
let vh = vs / 2

let k = 0
while k lt 3
  let e = phase[k] * 1e-12
  if e gt td_fb - td_ref
    let td_fb = td_ref + e
    alter @vfb[pulse]  = [ 0 $&vs $&td_fb 60p 60p 9.94n 20n ]
  else
    let td_ref = td_fb - e
    alter @vref[pulse] = [ 0 $&vs $&td_ref 60p 60p 9.94n 20n ]
    alter @vclk[pulse] = [ 0 $&vs $&td_ref 60p 60p 9.94n 20n ]
  end
  let t0 = td_ref + (k + 1) * 20e-9 - 1e-9
  let tp = t0 + 16e-9
  delete all
  stop when time > $&tp
  resume

  * edges of this cycle
  meas tran ur  when v(up)=$&vh  rise=1 td=$&t0
  meas tran uf  when v(up)=$&vh  fall=1 td=$&t0
  meas tran dr  when v(dn)=$&vh  rise=1 td=$&t0
  meas tran df  when v(dn)=$&vh  fall=1 td=$&t0
  let t1 = t0 + 3e-9
  meas tran up_peak max v(up) from=$&t0 to=$&t1
  meas tran dn_peak max v(dn) from=$&t0 to=$&t1

  let width_up[k] = (uf - ur) * 1e12
  let width_dn[k] = (df - dr) * 1e12
  let low = up_peak
  if dn_peak lt low
    let low = dn_peak
  end
  let peak[k] = 100 * low / vs
  let k = k + 1
end

* figures: widths at vdd/2, swing the lower UP or DN peak of the 0 ps cycle
let reset_delay_ps = width_up[0]
let swing_pct      = peak[0]
let net_zero_ps    = width_up[0] - width_dn[0]
let net_plus20_ps  = width_up[1] - width_dn[1]
let net_minus20_ps = width_up[2] - width_dn[2]
print reset_delay_ps swing_pct
print net_zero_ps net_plus20_ps net_minus20_ps
.endc

.end
