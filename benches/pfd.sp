SPORA PFD bench: reset delay, pulse match and correction sign at 50 MHz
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

* trtol 1.5 keeps every width within 0.5 ps of a run at 5 ps steps at tt, ss
* and ff, and keeps the pulse match of the mismatch run to within 0.1 ps.
.options num_threads=1 trtol=1.5

* ------------------------------------------------------------------------------
*  Supplies and clocks
* ------------------------------------------------------------------------------

Vdd     vdd       0     {vdd}
Vss     vss       0     0
Vctrl   vctrl     0     0.6

* 50 MHz, 60 ps edges, 1 kOhm into sg13g2_buf_2. The PWD gets its own
* reference buffer, so ref and fb carry equal loads at the PFD. The clocks
* start high, so the first falling edge clears the PWD before the first
* rising edge is measured.
Vref    ref_src   0     PULSE({vdd} 0 1n 60p 60p 9.94n 20n)
Vfb     fb_src    0     PULSE({vdd} 0 1n 60p 60p 9.94n 20n)
Vclk    clk_src   0     PULSE({vdd} 0 1n 60p 60p 9.94n 20n)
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

* The latches hold either state while ref and fb are steady. With a nodeset
* some mismatch samples at ss started with q_up set, so the operating point
* holds both cleared.
.ic v(xpfd.q_up)=0 v(xpfd.q_dn)=0

* controller inputs
xq      quiet_in quiet vdd vss sg13g2_inv_1
xw      wide_in  wide  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
*  Run
* ------------------------------------------------------------------------------

* Three rising edges at 0, +20 and -20 ps of phase error (positive: ref
* leads), 20 ns apart. A source is only ever moved later, because ngspice
* keeps a PULSE source's pending breakpoint after alter and misses an edge
* that moved earlier. Each cycle stops 1.5 ns after its edges, before the
* next falling edge, so the alter moves both edges of the next cycle.
.control
compose phase values 0 20 (-20)
let td_ref   = 1e-9
let td_fb    = 1e-9
let width_up = vector(3) * 0
let width_dn = vector(3) * 0
let peak     = vector(3) * 0
let bad      = 0

let k = 0
while k lt 3

  * phase error of this cycle
  let e = phase[k] * 1e-12
  if k gt 0
    if e gt td_fb - td_ref
      let td_fb = td_ref + e
      alter @vfb[pulse]  = [ $&vs 0 $&td_fb 60p 60p 9.94n 20n ]
    else
      let td_ref = td_fb - e
      alter @vref[pulse] = [ $&vs 0 $&td_ref 60p 60p 9.94n 20n ]
      alter @vclk[pulse] = [ $&vs 0 $&td_ref 60p 60p 9.94n 20n ]
    end
  end

  * run from 1 ns before the rising edges to 1.5 ns after them
  let t0 = td_ref + 9e-9 + k * 20e-9
  let tp = t0 + 2.5e-9
  if k eq 0
    stop when time > $&tp
    tran 5p 60e-9 0 2n
    let vs = v(vdd)[0]
    let vh = vs / 2
  else
    delete all
    stop when time > $&tp
    resume
  end

  * edges of this cycle, each preset so that a failed measure shows
  let ur = 0
  let uf = 0
  let dr = 0
  let df = 0
  let up_peak = 0
  let dn_peak = 0
  meas tran ur  when v(up)=$&vh  rise=1 td=$&t0
  meas tran uf  when v(up)=$&vh  fall=1 td=$&t0
  meas tran dr  when v(dn)=$&vh  rise=1 td=$&t0
  meas tran df  when v(dn)=$&vh  fall=1 td=$&t0
  meas tran up_peak max v(up) from=$&t0 to=$&tp
  meas tran dn_peak max v(dn) from=$&t0 to=$&tp

  * both pulses must rise and then fall inside the cycle
  if (ur gt t0) and (uf gt ur) and (dr gt t0) and (df gt dr)
    let width_up[k] = (uf - ur) * 1e12
    let width_dn[k] = (df - dr) * 1e12
  else
    echo "pfd: cycle $&k has no full up and dn pulse"
    let bad = bad + 1
  end
  let low = up_peak
  if dn_peak lt low
    let low = dn_peak
  end
  let peak[k] = 100 * low / vs
  let k = k + 1
end

* figures: widths at vdd/2, swing the lower UP or DN peak of the 0 ps cycle
if bad eq 0
  let reset_delay_ps = width_up[0]
  let swing_pct      = peak[0]
  let net_zero_ps    = width_up[0] - width_dn[0]
  let net_plus20_ps  = width_up[1] - width_dn[1]
  let net_minus20_ps = width_up[2] - width_dn[2]
  print reset_delay_ps swing_pct
  print net_zero_ps net_plus20_ps net_minus20_ps
else
  echo "pfd: no figures, $&bad cycles failed"
end
.endc

.end
