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
*  Sweep timing
* ------------------------------------------------------------------------------
* One transient visits the 20 points, because an operating point of the
* running ring costs more than a whole point. Bands 0 and 2 climb the window
* and bands 1 and 3 descend it, so a band change never moves vctrl as well.
* Point i holds from t(i) to t(i+1), which is 4 ns of settling and 3
* periods at 90 % of the slow corner's frequency. The first point of a
* band settles for 8 ns, because the swing amplifier slews after a band
* change.

.param start = 18n
.param span  = {(vdd - 0.7) / 4}
.param t0  = {start}
.param t1  = {t0 + 16n}
.param t2  = {t1 + 15n}
.param t3  = {t2 + 14n}
.param t4  = {t3 + 13.5n}
.param t5  = {t4 + 12.5n}
.param t6  = {t5 + 15.5n}
.param t7  = {t6 + 12n}
.param t8  = {t7 + 12.5n}
.param t9  = {t8 + 13.5n}
.param t10 = {t9 + 14n}
.param t11 = {t10 + 16.5n}
.param t12 = {t11 + 12n}
.param t13 = {t12 + 11.5n}
.param t14 = {t13 + 11n}
.param t15 = {t14 + 10.5n}
.param t16 = {t15 + 13.5n}
.param t17 = {t16 + 10n}
.param t18 = {t17 + 10n}
.param t19 = {t18 + 10.5n}
.param t20 = {t19 + 11n}

* Point counter for the measurements, loaded by 1 MOhm only
Vpoint  point 0 PWL(0 0
+ {t1}          0   {t1 + 10p}      1
+ {t2}          1   {t2 + 10p}      2
+ {t3}          2   {t3 + 10p}      3
+ {t4}          3   {t4 + 10p}      4
+ {t5}          4   {t5 + 10p}      5
+ {t6}          5   {t6 + 10p}      6
+ {t7}          6   {t7 + 10p}      7
+ {t8}          7   {t8 + 10p}      8
+ {t9}          8   {t9 + 10p}      9
+ {t10}         9   {t10 + 10p}     10
+ {t11}         10  {t11 + 10p}     11
+ {t12}         11  {t12 + 10p}     12
+ {t13}         12  {t13 + 10p}     13
+ {t14}         13  {t14 + 10p}     14
+ {t15}         14  {t15 + 10p}     15
+ {t16}         15  {t16 + 10p}     16
+ {t17}         16  {t17 + 10p}     17
+ {t18}         17  {t18 + 10p}     18
+ {t19}         18  {t19 + 10p}     19 )
Rpoint  point 0 1meg

* ------------------------------------------------------------------------------
*  Controls
* ------------------------------------------------------------------------------
* N = 10 (p2 p1 p0 = 0 1 0). The ring is held in power-down for the operating
* point and released at 1 ns. Its bias stays on.

Vctrl   vctrl 0 PWL(
+ 0             0.35
+ {t1}          0.35
+ {t1 + 0.1n}   {0.35 + 1 * span}
+ {t2}          {0.35 + 1 * span}
+ {t2 + 0.1n}   {0.35 + 2 * span}
+ {t3}          {0.35 + 2 * span}
+ {t3 + 0.1n}   {0.35 + 3 * span}
+ {t4}          {0.35 + 3 * span}
+ {t4 + 0.1n}   {0.35 + 4 * span}
+ {t5}          {0.35 + 4 * span}
+ {t5 + 0.1n}   {0.35 + 4 * span}
+ {t6}          {0.35 + 4 * span}
+ {t6 + 0.1n}   {0.35 + 3 * span}
+ {t7}          {0.35 + 3 * span}
+ {t7 + 0.1n}   {0.35 + 2 * span}
+ {t8}          {0.35 + 2 * span}
+ {t8 + 0.1n}   {0.35 + 1 * span}
+ {t9}          {0.35 + 1 * span}
+ {t9 + 0.1n}   0.35
+ {t10}         0.35
+ {t10 + 0.1n}  0.35
+ {t11}         0.35
+ {t11 + 0.1n}  {0.35 + 1 * span}
+ {t12}         {0.35 + 1 * span}
+ {t12 + 0.1n}  {0.35 + 2 * span}
+ {t13}         {0.35 + 2 * span}
+ {t13 + 0.1n}  {0.35 + 3 * span}
+ {t14}         {0.35 + 3 * span}
+ {t14 + 0.1n}  {0.35 + 4 * span}
+ {t15}         {0.35 + 4 * span}
+ {t15 + 0.1n}  {0.35 + 4 * span}
+ {t16}         {0.35 + 4 * span}
+ {t16 + 0.1n}  {0.35 + 3 * span}
+ {t17}         {0.35 + 3 * span}
+ {t17 + 0.1n}  {0.35 + 2 * span}
+ {t18}         {0.35 + 2 * span}
+ {t18 + 0.1n}  {0.35 + 1 * span}
+ {t19}         {0.35 + 1 * span}
+ {t19 + 0.1n}  0.35
+ {t20}         0.35 )

Vband1  band1_src 0 PWL(0 0  {t10} 0  {t10 + 50p} {vdd})
Rband1  band1_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Vband0  band0_src 0 PWL(0 0  {t5} 0  {t5 + 50p} {vdd}  {t10} {vdd}  {t10 + 50p} 0
+                       {t15} 0  {t15 + 50p} {vdd})
Rband0  band0_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2

Vpd     pd_src 0 PWL(0 {vdd}  1n {vdd}  1.05n 0)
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
* The 20 ps step limit keeps 50 steps a cycle up to 1 GHz.

.tran 5p {t20} 0 20p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let freq = vector(20)
let overrun_points = 0

* 2 periods of ph0 in each point, after the settling time
foreach band 0 1 2 3
  foreach rank 0 1 2 3 4
    let odd   = $band - 2 * floor($band / 2)
    let step  = $rank + odd * (4 - 2 * $rank)
    let index = $band * 5 + step
    let order = $band * 5 + $rank
    let level = order - 0.5
    if order = 0
      let point_start = 18e-9
    else
      meas tran point_start when v(point)=$&level rise=1
    end
    let from = point_start + 4e-9
    if order = 5 or order = 10 or order = 15
      let from = point_start + 8e-9
    end
    meas tran edge_first when v(ph0)=$&half rise=1 td=$&from
    meas tran edge_last  when v(ph0)=$&half rise=3 td=$&from
    let freq[index] = 2 / (edge_last - edge_first) / 1e6
    if order < 19
      let level = order + 0.5
      meas tran point_end when v(point)=$&level rise=1
      if edge_last > point_end
        let overrun_points = overrun_points + 1
      end
    end
  end
end

* tuning curves
foreach band 0 1 2 3
  foreach step 0 1 2 3 4
    let value = freq[$band * 5 + $step]
    echo f_b{$band}_v{$step} = $&value
  end
end

* oscillator gain at mid-window, from points 1 and 3
let span = (v(vdd)[0] - 0.7) / 4
foreach band 0 1 2 3
  let kvco = (freq[$band * 5 + 3] - freq[$band * 5 + 1]) / (2 * span)
  echo kvco_b{$band}_mhz_per_v = $&kvco
end

* range and overlap
let fmin_mhz = freq[0]
let fmax_mhz = freq[19]
let overlap = 1e3
foreach band 0 1 2
  let share = 100 * (freq[$band * 5 + 4] - freq[$band * 5 + 5]) / freq[$band * 5 + 5]
  if share < overlap
    let overlap = share
  end
end
echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap"
echo "overrun_points = $&overrun_points"
.endc

.end
