SPORA oscillator tuning curves
* ==============================================================================
*  vco.sp                    ring tuning curves over four bands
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
*  Point schedule
* ------------------------------------------------------------------------------
* One transient visits three vctrl points (bottom, middle and top of the
* window) in each band. Bands 0 and 2 descend the window and bands 1 and 3
* climb it, so a band change never moves vctrl as well. The run starts at
* the top of band 0, where the ring starts fastest. vctrl moves between
* points in a 3 ns ramp, because a step sets the ring's amplitude ringing
* for 10 ns and a ramp settles within 2 ns of its end. A band change is a
* step and gets 8 ns. Each point then has room for three periods at the slow
* corner, and two of them are measured. The dummy dividers switch every
* other cycle, and their kick makes alternate periods differ by up to 2 %
* at the slow corner, so the frequency is taken over both periods and a
* point whose two periods differ by more than 3 % counts as unsettled.

.param span = {(vdd - 0.7) / 2}
.param t0  = 2n
.param t1  = {t0 + 20n}
.param t2  = {t1 + 12.5n}
.param t3  = {t2 + 15n}
.param t4  = {t3 + 15.2n}
.param t5  = {t4 + 11.2n}
.param t6  = {t5 + 10.5n}
.param t7  = {t6 + 13.2n}
.param t8  = {t7 + 10.8n}
.param t9  = {t8 + 11.6n}
.param t10 = {t9 + 13.7n}
.param t11 = {t10 + 10.2n}
.param t12 = {t11 + 10.7n}

* ------------------------------------------------------------------------------
*  Controls
* ------------------------------------------------------------------------------
* N = 10 (p2 p1 p0 = 0 1 0). pd stays low, because the reference filter
* floats in power-down and would start from an arbitrary voltage. The ring
* starts from a differential kick on stage 0.

Vctrl   vctrl 0 PWL(
+ 0             {0.35 + 2 * span}
+ {t1}          {0.35 + 2 * span}
+ {t1 + 3n}     {0.35 + span}
+ {t2}          {0.35 + span}
+ {t2 + 3n}     0.35
+ {t4}          0.35
+ {t4 + 3n}     {0.35 + span}
+ {t5}          {0.35 + span}
+ {t5 + 3n}     {0.35 + 2 * span}
+ {t7}          {0.35 + 2 * span}
+ {t7 + 3n}     {0.35 + span}
+ {t8}          {0.35 + span}
+ {t8 + 3n}     0.35
+ {t10}         0.35
+ {t10 + 3n}    {0.35 + span}
+ {t11}         {0.35 + span}
+ {t11 + 3n}    {0.35 + 2 * span}
+ {t12}         {0.35 + 2 * span} )

Vband1  band1_src 0 PWL(0 0  {t6} 0  {t6 + 50p} {vdd})
Rband1  band1_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Vband0  band0_src 0 PWL(0 0  {t3} 0  {t3 + 50p} {vdd}  {t6} {vdd}  {t6 + 50p} 0
+                       {t9} 0  {t9 + 50p} {vdd})
Rband0  band0_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2

Vpd     pd_src 0 0
Rpd     pd_src pd_in 1k
xpd     pd pd_in vdd 0 sg13g2_buf_2
Vbpd    bias_pd_src 0 0
Rbpd    bias_pd_src bias_pd_in 1k
xbpd    bias_pd bias_pd_in vdd 0 sg13g2_buf_2

Vp2     p2_src 0 0
Rp2     p2_src p2_in 1k
xp2     p2 p2_in vdd 0 sg13g2_buf_2
Vp1     p1_src 0 {vdd}
Rp1     p1_src p1_in 1k
xp1     p1 p1_in vdd 0 sg13g2_buf_2
Vp0     p0_src 0 0
Rp0     p0_src p0_in 1k
xp0     p0 p0_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Bias, clock and sampler loads
* ------------------------------------------------------------------------------
* The pump input that ib_cp feeds is a diode-connected PMOS.

xbias   bias_pd ib_cp ib_vco vdd 0  spora_bias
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
*  Tuning curves
* ------------------------------------------------------------------------------
* The 18 ps step limit keeps 50 steps a cycle up to 1.1 GHz.

.ic v(xclock.xring.a0)={vdd} v(xclock.xring.b0)={vdd - 0.5}
.tran 5p {t12 + 1.5n} 0 18p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let freq = vector(12)
let unsettled_points = 0
let overrun_points = 0

* point boundaries, as in the schedule above
let starts = vector(13)
let starts[0]  = 2e-9
let starts[1]  = starts[0] + 20e-9
let starts[2]  = starts[1] + 12.5e-9
let starts[3]  = starts[2] + 15e-9
let starts[4]  = starts[3] + 15.2e-9
let starts[5]  = starts[4] + 11.2e-9
let starts[6]  = starts[5] + 10.5e-9
let starts[7]  = starts[6] + 13.2e-9
let starts[8]  = starts[7] + 10.8e-9
let starts[9]  = starts[8] + 11.6e-9
let starts[10] = starts[9] + 13.7e-9
let starts[11] = starts[10] + 10.2e-9
let starts[12] = starts[11] + 10.7e-9

* two periods of ph0 after 5 ns (8 ns at a band change, 14 ns at the start)
foreach band 0 1 2 3
  foreach rank 0 1 2
    let order = $band * 3 + $rank
    let even  = 1 - ($band - 2 * floor($band / 2))
    let step  = $rank + even * (2 - 2 * $rank)
    let index = $band * 3 + step
    let from  = starts[order] + 5e-9
    if $rank = 0
      let from = from + 3e-9
    end
    if order = 0
      let from = starts[0] + 14e-9
    end
    let edge_a = 0
    let edge_b = 0
    let edge_c = 1
    meas tran edge_a when v(ph0)=$&half rise=1 td=$&from
    meas tran edge_b when v(ph0)=$&half rise=2 td=$&from
    meas tran edge_c when v(ph0)=$&half rise=3 td=$&from
    let period_1 = edge_b - edge_a
    let period_2 = edge_c - edge_b
    let freq[index] = 2 / (edge_c - edge_a) / 1e6
    if abs(period_1 - period_2) > 0.03 * period_2
      let unsettled_points = unsettled_points + 1
    end
    if edge_c > starts[order + 1]
      let overrun_points = overrun_points + 1
    end
  end
end

* tuning curves
foreach band 0 1 2 3
  foreach step 0 1 2
    let value = freq[$band * 3 + $step]
    echo f_b{$band}_v{$step} = $&value
  end
end

* oscillator gain per band, over the window and over each half of it
let span = (v(vdd)[0] - 0.7) / 2
let k_most = 0
let k_least = 1e9
foreach band 0 1 2 3
  let k_mid  = (freq[$band * 3 + 2] - freq[$band * 3]) / (2 * span)
  echo kvco_b{$band}_mhz_per_v = $&k_mid
  if k_mid > k_most
    let k_most = k_mid
  end
  if k_mid < k_least
    let k_least = k_mid
  end
  let k_low  = (freq[$band * 3 + 1] - freq[$band * 3]) / span
  let k_high = (freq[$band * 3 + 2] - freq[$band * 3 + 1]) / span
  echo kvco_b{$band}_low_mhz_per_v = $&k_low
  echo kvco_b{$band}_high_mhz_per_v = $&k_high
end

* range and overlap
let fmin_mhz = freq[0]
let fmax_mhz = freq[11]
let overlap = 1e3
foreach band 0 1 2
  let share = 100 * (freq[$band * 3 + 2] - freq[$band * 3 + 3]) / freq[$band * 3 + 3]
  if share < overlap
    let overlap = share
  end
end
let kvco_ratio = k_most / k_least
echo "kvco_ratio = $&kvco_ratio"
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap"
echo "unsettled_points = $&unsettled_points"
echo "overrun_points = $&overrun_points"
.endc

.end
