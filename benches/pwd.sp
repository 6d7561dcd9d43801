SPORA PWD bench: quiet and wide thresholds against phase error at 50 MHz
* ==============================================================================
*  pwd.sp                    PWD thresholds and check points
* ==============================================================================

.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_pwd.spice

* kit models and cells for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

.options num_threads=1 trtol=2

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
*  PFD, PWD and their loads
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

* The PFD latches hold either state with ref and fb low, which the operating
* point cannot decide at the slow corner when cold. Start them cleared.
.nodeset v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(xpfd.rstb)={vdd}

* controller inputs
xq      quiet_in quiet vdd vss sg13g2_inv_1
xw      wide_in  wide  vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
*  Run
* ------------------------------------------------------------------------------

* One transient, one phase error per reference cycle (positive: ref leads).
* Cycle 0 clears the power-up state. Seven check cycles follow, then three
* bisection steps for each threshold and sign, inside the brackets that the
* checks set (50 to 150 ps and 150 to 350 ps). A threshold is printed as the
* middle of its last bracket, so it is good to 6 ps (quiet) and 12 ps (wide).
* quiet and wide are read as the controller reads them, just before the
* falling edge of the reference, and also 2 ns after its rising edge (late
* counts the check cycles where they differ). A bisection step can land within
* a few ps of a threshold, where the samplers resolve late, so those steps are
* not counted. A source is only ever moved later, because ngspice keeps a
* PULSE source's pending breakpoint after alter and misses an edge that moved
* earlier.
.control
compose checks values 0 50 (-50) 150 (-150) 350 (-350)
compose sign   values 1 (-1) 1 (-1)
compose low    values 50 50 150 150
compose high   values 150 150 350 350
let steps  = 3
let cycles = 7 + 4 * steps
let quiet_at = vector(7) * 0
let wide_at  = vector(7) * 0
let late   = 0
let td_ref = 1e-9
let td_fb  = 1e-9

let tstop = (cycles + 2) * 21e-9
stop when time > 16e-9
tran 5p $&tstop 0 1n
let vs = v(vdd)[0]
let vh = vs / 2

let stage = 0
let n = 0
let k = 0
while stage lt 5

  * error for this cycle
  if stage eq 0
    let e = checks[n]
  else
    let s = stage - 1
    let e = sign[s] * (low[s] + high[s]) / 2
  end
  if e * 1e-12 gt td_fb - td_ref
    let td_fb = td_ref + e * 1e-12
    alter @vfb[pulse]  = [ 0 $&vs $&td_fb 60p 60p 9.94n 20n ]
  else
    let td_ref = td_fb - e * 1e-12
    alter @vref[pulse] = [ 0 $&vs $&td_ref 60p 60p 9.94n 20n ]
    alter @vclk[pulse] = [ 0 $&vs $&td_ref 60p 60p 9.94n 20n ]
  end

  * run the cycle and read the outputs
  let t0 = td_ref + (k + 1) * 20e-9 - 1e-9
  let tp = t0 + 16e-9
  delete all
  stop when time > $&tp
  resume
  meas tran clk_rise when v(clk)=$&vh rise=1 td=$&t0
  meas tran clk_fall when v(clk)=$&vh fall=1 td=$&t0
  let ta = clk_rise + 2e-9
  let tb = clk_fall - 50e-12
  meas tran quiet_early find v(quiet) at=$&ta
  meas tran quiet_edge  find v(quiet) at=$&tb
  meas tran wide_early  find v(wide)  at=$&ta
  meas tran wide_edge   find v(wide)  at=$&tb
  let q = quiet_edge gt vh
  let w = wide_edge gt vh
  if stage eq 0
    if ((quiet_early gt vh) ne q) or ((wide_early gt vh) ne w)
      let late = late + 1
    end
  end
  echo "cycle $&k: phase $&e ps, quiet $&q, wide $&w"

  * next step
  if stage eq 0
    let quiet_at[n] = q
    let wide_at[n] = w
    let n = n + 1
    if n eq 7
      let stage = 1
      let n = 0
    end
  else
    if s lt 2
      let below = q
    else
      let below = 1 - w
    end
    if below
      let low[s] = (low[s] + high[s]) / 2
    else
      let high[s] = (low[s] + high[s]) / 2
    end
    let n = n + 1
    if n eq steps
      let stage = stage + 1
      let n = 0
    end
  end
  let k = k + 1
end

* figures, ref leading first, then fb leading
* Each kind is given only if the check cycles at both ends of its bracket
* hold it inside for both signs, because the bisection cannot leave the
* bracket, and a wide threshold beyond 350 ps would read 337.5 ps.
let quiet_inside = quiet_at[1] and quiet_at[2] and not quiet_at[3] and not quiet_at[4]
let wide_inside = wide_at[5] and wide_at[6] and not wide_at[3] and not wide_at[4]
if quiet_inside
  let quiet_threshold_ps = (low[0] + high[0]) / 2
  print quiet_threshold_ps
  let quiet_threshold_ps = (low[1] + high[1]) / 2
  print quiet_threshold_ps
else
  echo "quiet threshold outside 50 to 150 ps: quiet_threshold_ps not given"
end
if wide_inside
  let wide_threshold_ps = (low[2] + high[2]) / 2
  print wide_threshold_ps
  let wide_threshold_ps = (low[3] + high[3]) / 2
  print wide_threshold_ps
else
  echo "wide threshold outside 150 to 350 ps: wide_threshold_ps not given"
end
let quiet_0ps = quiet_at[0]
let wide_0ps = wide_at[0]
print quiet_0ps wide_0ps
let quiet_50ps = quiet_at[1]
let wide_50ps = wide_at[1]
print quiet_50ps wide_50ps
let quiet_50ps = quiet_at[2]
let wide_50ps = wide_at[2]
print quiet_50ps wide_50ps
let quiet_150ps = quiet_at[3]
print quiet_150ps
let quiet_150ps = quiet_at[4]
print quiet_150ps
let wide_350ps = wide_at[5]
print wide_350ps
let wide_350ps = wide_at[6]
print wide_350ps
let late_cycles = late
print late_cycles
.endc

.end
