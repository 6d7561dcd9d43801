SPORA ring and phase buffer spacing at 600 MHz
* ==============================================================================
*  ring.sp                   phase spacing of the loaded buffers
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_vco_bias.spice
.include ../build/netlist/spora_vco_cell.spice
.include ../build/netlist/spora_phase_buffer.spice
.include ../build/netlist/spora_tspc23.spice
.include ../spice/spora_ring.spice
.include ../spice/spora_divider.spice
.include ../spice/spora_clock.spice
.include ../spice/spora_sampler_load.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

Vdd     vdd 0 {vdd}

* ------------------------------------------------------------------------------
*  Controls
* ------------------------------------------------------------------------------
* N = 12 (p2 p1 p0 = 1 0 0), so the divider on ph0 runs as it does at
* 600 MHz. The control section moves vctrl and the band bits between stops
* of one transient, which keeps the sample's mismatch and saves an
* operating point per step.

Vctrl   vctrl 0 {vdd - 0.35}

Vband1  band1_src 0 0
Rband1  band1_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Vband0  band0_src 0 {vdd}
Rband0  band0_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2

Vpd     pd_src 0 0
Rpd     pd_src pd_in 1k
xpd     pd pd_in vdd 0 sg13g2_buf_2

Vp2     p2_src 0 {vdd}
Rp2     p2_src p2_in 1k
xp2     p2 p2_in vdd 0 sg13g2_buf_2
Vp1     p1_src 0 0
Rp1     p1_src p1_in 1k
xp1     p1 p1_in vdd 0 sg13g2_buf_2
Vp0     p0_src 0 0
Rp0     p0_src p0_in 1k
xp0     p0 p0_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Bias, ring, buffers and their loads
* ------------------------------------------------------------------------------
* ph0 drives the divider and ph1 to ph7 drive dummy divider inputs inside
* spora_clock. Every phase drives its own sampler load.

xbias   pd ib_cp ib_vco vdd 0  spora_bias
xcpload ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=2u ng=2

xclock  vctrl band1 band0 pd ib_vco p2 p1 p0
+       ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd 0  spora_clock

xload0  ph0 vdd 0  spora_sampler_load
xload1  ph1 vdd 0  spora_sampler_load
xload2  ph2 vdd 0  spora_sampler_load
xload3  ph3 vdd 0  spora_sampler_load
xload4  ph4 vdd 0  spora_sampler_load
xload5  ph5 vdd 0  spora_sampler_load
xload6  ph6 vdd 0  spora_sampler_load
xload7  ph7 vdd 0  spora_sampler_load

* ------------------------------------------------------------------------------
*  Band search, vctrl search and spacing
* ------------------------------------------------------------------------------
* The band search takes the lowest band whose frequency at the top of the
* window counts 34 feedback edges in 32 reference cycles at N = 12, that is
* 637.5 MHz. Two probes find it, as the controller's successive
* approximation does. One vctrl step from the band's top by a nominal gain
* then lands within 5 % of 600 MHz. After the step the ring's amplitude
* rings for about 9 ns, and then the spacing is read over two periods
* against their own length. The 33 ps step limit keeps 50 steps a
* cycle at 600 MHz.

.ic v(xclock.xring.a0)={vdd} v(xclock.xring.b0)={vdd - 0.5}
.tran 5p 80n 0 33p

.control
set num_threads=1
let target = 600e6
let reach  = 637.5e6
let settled = 1

* probe 1: band 1 at the top, after the ring's start
stop when time > 11e-9
run
let full = v(vdd)[0]
let top  = full - 0.35
let half = full / 2
let edge_a = 0
let edge_b = 1
meas tran edge_a when v(ph0)=$&half rise=1 td=8e-9
meas tran edge_b when v(ph0)=$&half rise=2 td=8e-9
let f_probe1 = 1 / (edge_b - edge_a)
let now = 11e-9

* probe 2: band 0 if band 1 reaches, band 2 if it does not
if f_probe1 >= reach
  alter vband0 dc = 0
  alter vband1 dc = 0
else
  alter vband0 dc = 0
  alter vband1 dc = $&full
end
let from = now + 4e-9
let stop_at = now + 7e-9
delete all
stop when time > $&stop_at
resume
let edge_a = 0
let edge_b = 1
meas tran edge_a when v(ph0)=$&half rise=1 td=$&from
meas tran edge_b when v(ph0)=$&half rise=2 td=$&from
let f_probe2 = 1 / (edge_b - edge_a)
let now = stop_at

* chosen band and its top frequency; band 3 is never probed, so its top
* is taken as 12 % above that of band 2
if f_probe1 >= reach
  if f_probe2 >= reach
    let band = 0
    let f_top = f_probe2
  else
    let band = 1
    let f_top = f_probe1
  end
else
  if f_probe2 >= reach
    let band = 2
    let f_top = f_probe2
  else
    let band = 3
    let f_top = 1.12 * f_probe2
  end
end
let bit0 = band - 2 * floor(band / 2)
let bit1 = floor(band / 2)
let level0 = bit0 * full
let level1 = bit1 * full
alter vband0 dc = $&level0
alter vband1 dc = $&level1

* vctrl for 600 MHz from the band top and a nominal gain of 450 MHz/V
let v_final = top - (f_top - target) / 450e6
if v_final > top
  let v_final = top
end
if v_final < 0.35
  let v_final = 0.35
end
alter vctrl dc = $&v_final
let from = now + 9e-9
let stop_at = now + 14.3e-9
delete all
stop when time > $&stop_at
resume

* spacing over two periods of ph0
let times = vector(17)
let period_guess = 1 / target
let edge = 0
meas tran edge when v(ph0)=$&half rise=1 td=$&from
let times[0] = edge
let start = edge
foreach cycle 0 1
  foreach phase 1 2 3 4 5 6 7
    let edge = 0
    let after = start + ($phase - 0.5) * period_guess / 8
    meas tran edge when v(ph$phase)=$&half rise=1 td=$&after
    let times[$cycle * 8 + $phase] = edge
  end
  let edge = 0
  let after = start + 0.5 * period_guess
  meas tran edge when v(ph0)=$&half rise=1 td=$&after
  let times[$cycle * 8 + 8] = edge
  let start = edge
end

* each spacing against its own period
let worst = 0
foreach cycle 0 1
  let period = times[$cycle * 8 + 8] - times[$cycle * 8]
  foreach phase 0 1 2 3 4 5 6 7
    let spacing = times[$cycle * 8 + $phase + 1] - times[$cycle * 8 + $phase]
    let error = abs(spacing - period / 8)
    if error > worst
      let worst = error
    end
    if spacing <= 0
      let settled = 0
    end
  end
end

* settled and not cut short: both periods agree within the divider's
* alternation, every edge lies inside the record, and the frequency hit
let period_1 = times[8] - times[0]
let period_2 = times[16] - times[8]
if abs(period_1 - period_2) > 0.01 * period_2
  let settled = 0
end
if times[16] >= stop_at
  let settled = 0
end
let freq_mhz = 2 / (times[16] - times[0]) / 1e6
if abs(freq_mhz - 600) > 30
  let settled = 0
end
let spacing_error_ps = worst * 1e12
echo "band = $&band"
echo "vctrl_v = $&v_final"
echo "freq_mhz = $&freq_mhz"
echo "settled = $&settled"
if settled > 0
  echo "spacing_error_ps = $&spacing_error_ps"
else
  echo "unsettled record: spacing_error_ps not given"
end
.endc

.end
