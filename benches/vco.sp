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
* corner, and the top of band 1 for three periods at 531.25 MHz, the band
* search's threshold, which the lock point's band is chosen against. A first reading after 5 ns gives the period, and the two periods
* that end just before the next point are measured. Those are placed again
* from the periods read there, since a ring that is still slowing would run
* them past the point. The dummy divider cells switch every other cycle, and
* their kick makes alternate periods differ by up to 2 % at the slow corner,
* so the frequency is taken over both periods and a point whose two periods
* differ by more than 3 % counts as unsettled. The points that follow a
* falling ramp get 2 to 4 ns more, because at the slow corner vbn, which
* carries the tails' gates, settles for about 7 ns after the ramp at the
* bottom of band 0. When hot, the ring's swing collapses on that ramp and
* grows back for about 25 ns at the bottom of band 0 and 10 ns at the middle
* of band 1, which those points wait out.

.param span = {(vdd - 0.7) / 2}
.param t0  = 2n
.param t1  = {t0 + 16n}
.param t2  = {t1 + 14.5n}
.param t3  = {t2 + 30n}
.param t4  = {t3 + 17.5n}
.param t5  = {t4 + 16n}
.param t6  = {t5 + 12n}
.param t7  = {t6 + 13.2n}
.param t8  = {t7 + 10.8n}
.param t9  = {t8 + 13.6n}
.param t10 = {t9 + 13.7n}
.param t11 = {t10 + 10.2n}
.param t12 = {t11 + 10.7n}
* the schedule as vectors for the control block
.csparam t0 = {t0} t1 = {t1} t2 = {t2} t3 = {t3} t4 = {t4} t5 = {t5} t6 = {t6}
.csparam t7 = {t7} t8 = {t8} t9 = {t9} t10 = {t10} t11 = {t11} t12 = {t12}

* ------------------------------------------------------------------------------
*  Controls
* ------------------------------------------------------------------------------
* pd stays low, because the reference filter
* floats in power-down and would start from an arbitrary voltage. The ring
* starts from a differential kick on stage 0.

Vctrl   vctrl 0 DC 0.6 AC 1 PWL(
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

Vband1  band1_src 0 DC 0 PWL(0 0  {t6} 0  {t6 + 50p} {vdd})
Rband1  band1_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Vband0  band0_src 0 DC 0 PWL(0 0  {t3} 0  {t3 + 50p} {vdd}  {t6} {vdd}  {t6 + 50p} 0
+                       {t9} 0  {t9 + 50p} {vdd})
Rband0  band0_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2

Vpd     pd_src 0 0
Rpd     pd_src pd_in 1k
xpd     pd pd_in vdd 0 sg13g2_buf_2
Vbpd    bias_pd_src 0 0
Rbpd    bias_pd_src bias_pd_in 1k
xbpd    bias_pd bias_pd_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Bias, ring, buffers and their loads
* ------------------------------------------------------------------------------
* The pump input that ib_cp feeds is a diode-connected PMOS. Every phase
* drives its sampler load and a first divider cell. ph0 drives the divider's
* own first cell, whose clock input is the same, so each phase here carries
* a cell that divides by two.

xbias   bias_pd ib_cp ib_vco vdd 0  spora_bias
xcpload ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=2u ng=2

xring   vctrl band1 band0 pd ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0  spora_ring

xdiv0   ph0 0 0 dmod0 dout0 vdd 0  spora_tspc23
xdiv1   ph1 0 0 dmod1 dout1 vdd 0  spora_tspc23
xdiv2   ph2 0 0 dmod2 dout2 vdd 0  spora_tspc23
xdiv3   ph3 0 0 dmod3 dout3 vdd 0  spora_tspc23
xdiv4   ph4 0 0 dmod4 dout4 vdd 0  spora_tspc23
xdiv5   ph5 0 0 dmod5 dout5 vdd 0  spora_tspc23
xdiv6   ph6 0 0 dmod6 dout6 vdd 0  spora_tspc23
xdiv7   ph7 0 0 dmod7 dout7 vdd 0  spora_tspc23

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
* The 22 ps step limit keeps 50 steps a cycle up to 900 MHz.

* 1 GOhm from every node to ground, since the operating point at tt is
* marginal and failed with a routed sampler load.
.ic v(xring.a0)={vdd} v(xring.b0)={vdd - 0.5}
.options rshunt=1e9
.tran 5p {t12 + 1.5n} 0 22p

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let freq = vector(12)
let unsettled_points = 0
let overrun_points = 0

* point boundaries, from the schedule's .csparam vectors
let starts = vector(13)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let starts[$k] = t$k
end

* two periods of ph0 after 5 ns (8 ns at a band change, 10 ns at the start)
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
      let from = starts[0] + 10e-9
    end
    let edge_a = 0
    let edge_b = 0
    let edge_c = 1
    meas tran edge_a when v(ph0)=$&half rise=1 td=$&from
    meas tran edge_c when v(ph0)=$&half rise=3 td=$&from
    let late = starts[order + 1] - 1.6 * (edge_c - edge_a)
    if late > from
      let from = late
      meas tran edge_a when v(ph0)=$&half rise=1 td=$&from
      meas tran edge_c when v(ph0)=$&half rise=3 td=$&from
      let late = starts[order + 1] - 1.6 * (edge_c - edge_a)
      if late < from
        let from = late
        meas tran edge_a when v(ph0)=$&half rise=1 td=$&from
      end
    end
    meas tran edge_b when v(ph0)=$&half rise=2 td=$&from
    meas tran edge_c when v(ph0)=$&half rise=3 td=$&from
    let period_1 = edge_b - edge_a
    let period_2 = edge_c - edge_b
    let freq[index] = 2 / (edge_c - edge_a) / 1e6
    let settle_pct = 100 * (period_1 - period_2) / period_2
    echo "settle_b{$band}_r{$rank}_pct = $&settle_pct"
    if abs(period_1 - period_2) > 0.03 * period_2
      let unsettled_points = unsettled_points + 1
    end
    if edge_c > starts[order + 1]
      let overrun_points = overrun_points + 1
      echo "overrun_b{$band}_r{$rank}"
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

* The gain ratio is given only if every band rises with vctrl, since a
* falling band makes it zero or negative.
if k_least > 0
  let kvco_ratio = k_most / k_least
  echo "kvco_ratio = $&kvco_ratio"
else
  echo "a band does not rise with vctrl: kvco_ratio not given"
end

echo "fmin_mhz = $&fmin_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "overlap_pct = $&overlap"
echo "unsettled_points = $&unsettled_points"
echo "overrun_points = $&overrun_points"

* ------------------------------------------------------------------------------
*  Bias-chain noise at the lock point
* ------------------------------------------------------------------------------
* The band is the one the search takes for 500 MHz at N = 10, the lowest
* whose top counts 34 in 32 reference cycles (531.25 MHz). The lock point
* and its gain come from a parabola through the band's three points.
* .noise then runs from a DC operating point of the stopped ring at that
* vctrl, with the output at vbn, which every tail copies. Each source is
* referred to vctrl through the transfer that .noise also gives, and the
* post script turns it into frequency noise through that gain.

let reach = 500 * 34 / 32
let lock_band = -1
foreach band 3 2 1 0
  if freq[$band * 3 + 2] >= reach
    let lock_band = $band
  end
end
let found = 1
if lock_band < 0
  echo "no band reaches 531.25 MHz: lock point not found"
  let lock_band = 3
  let found = 0
end
let f_low  = freq[lock_band * 3]
let f_mid  = freq[lock_band * 3 + 1]
let f_high = freq[lock_band * 3 + 2]
let slope  = (f_high - f_low) / 2
let bend   = (f_high + f_low) / 2 - f_mid
let need   = 500 - f_mid
let root   = sqrt(slope * slope + 4 * bend * need)
let place  = 2 * need / (slope + root)
let lock_vctrl = 0.35 + span * (1 + place)
let kvco_lock = (slope + 2 * bend * place) / span
echo "lock_band = $&lock_band"
echo "lock_vctrl_v = $&lock_vctrl"
echo "kvco_lock_mhz_per_v = $&kvco_lock"
if abs(place) > 1
  echo "500 MHz lies outside the chosen band: lock point not found"
  let found = 0
end
if found = 0
  let kvco_lock = 0
end

let level1 = floor(lock_band / 2) * v(vdd)[0]
let level0 = (lock_band - 2 * floor(lock_band / 2)) * v(vdd)[0]
alter vctrl dc = $&lock_vctrl
alter vband1 dc = $&level1
alter vband0 dc = $&level0
let kvco_hz = kvco_lock * 1e6
set kvco_text = "$&kvco_hz"
noise v(xring.vbn) vctrl dec 5 1k 100meg 1
setplot noise1
let kvco_hz_per_v = 0 * frequency + $kvco_text
write noise.raw
.endc

.end
