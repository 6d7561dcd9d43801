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
.include ../spice/spora_sampler_load.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

Vdd     vdd 0 {vdd}

* ------------------------------------------------------------------------------
*  Controls
* ------------------------------------------------------------------------------
* The ring runs 600 MHz in the band that the band search takes for N = 12
* at the corner (the supply names the corner): band 1 at tt, band 3 at ss
* and band 0 at ff, each inside the control window. A short first run at
* the vctrl that gives 600 MHz on the corner's nominal devices (cycles bench
* of commit 3175f75) measures the sample's frequency, and the second run
* starts from vctrl moved by that error over the band's slope there. A step
* inside one run settled too slowly at ss, where the bias still moved the
* period by 1 % three nanoseconds later.

.param vset  = {vdd < 1.17 ? 0.609 : (vdd > 1.23 ? 0.731 : 0.687)}
.param vb1   = {vdd < 1.17 ? vdd : 0}
.param vb0   = {vdd > 1.23 ? 0 : vdd}
Vctrl   vctrl 0 {vset}

Vband1  band1_src 0 {vb1}
Rband1  band1_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Vband0  band0_src 0 {vb0}
Rband0  band0_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2

Vpd     pd_src 0 0
Rpd     pd_src pd_in 1k
xpd     pd pd_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Bias, ring, buffers and their loads
* ------------------------------------------------------------------------------
* Every phase drives its sampler load and a first divider cell. ph0 drives
* the divider's own first cell, whose clock input is the same, so each phase
* here carries a cell that divides by two.

xbias   pd ib_cp ib_vco vdd 0  spora_bias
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
*  Spacing
* ------------------------------------------------------------------------------
* The ring starts from a kick on stage 0 and reaches its swing within 4 ns.
* The kick is 0.3 V and not a full swing, and every node has 1 GOhm to
* ground, because with mismatch at ff the operating point failed to
* converge in a quarter of the samples without them. The shunts draw about
* 1 nA a node.
* The default truncation tolerance placed edges up to 2 ps apart from a run
* with a 10 ps step, which is a fifth of the limit, so trtol is 1. The 33 ps
* step limit keeps 50 steps a cycle at 600 MHz.

.ic v(xring.a0)={vdd - 0.1} v(xring.b0)={vdd - 0.4}
.options rshunt=1e9 trtol=1
.tran 5p 10.7n 0 33p

.control
set num_threads=1

* frequency at the starting vctrl, over one period of ph0 or ph4,
* whichever rises first after 3 ns
tran 5p 6n 0 33p
let target = 600e6
let half = v(vdd)[0] / 2
let first = 0
let second = 0
let lead = 0
meas tran first when v(ph0)=$&half rise=1 td=3e-9
meas tran lead when v(ph4)=$&half rise=1 td=3e-9
let after = 0.5 / target
if lead < first
  let after = lead + 0.5 / target
  meas tran second when v(ph4)=$&half rise=1 td=$&after
  let first = lead
else
  let after = first + 0.5 / target
  meas tran second when v(ph0)=$&half rise=1 td=$&after
end
let freq_start_mhz = 1 / (second - first) / 1e6
echo "freq_start_mhz = $&freq_start_mhz"

* the band's slope near 600 MHz on nominal devices, by corner (vco bench
* of commit 3175f75)
let slope = 450e6
if v(vdd)[0] < 1.17
  let slope = 280e6
end
if v(vdd)[0] > 1.23
  let slope = 570e6
end
let vtrim = v(vctrl)[0] + (target - 1 / (second - first)) / slope
echo "vctrl_trim = $&vtrim"
alter vctrl dc = $&vtrim
run

* spacing run at the trimmed vctrl
let target = 600e6
let half = v(vdd)[0] / 2
let from = 5.5e-9
let settled = 1
let t_end = time[length(time) - 1]

* rising edges of every phase over two periods of ph0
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
    let spacing_ps = spacing * 1e12
    echo "spacing_c{$cycle}_p{$phase}_ps = $&spacing_ps"
    if error > worst
      let worst = error
    end
    if spacing <= 0
      let settled = 0
    end
  end
end

* The dummy divider cells load alternate cycles differently, which moves
* the period by about 0.3 %. A record whose periods differ by more than 1 %,
* that runs past its end, or that the trim left more than 1.5 % from
* 600 MHz gives no figure.
let period_1 = times[8] - times[0]
let period_2 = times[16] - times[8]
let drift_pct = 100 * (period_1 - period_2) / period_2
if abs(drift_pct) > 1
  let settled = 0
end
if times[16] >= t_end
  let settled = 0
end
let freq_mhz = 2 / (times[16] - times[0]) / 1e6
if abs(freq_mhz - 600) > 9
  let settled = 0
end
let spacing_error_ps = worst * 1e12
echo "freq_mhz = $&freq_mhz"
echo "drift_pct = $&drift_pct"
echo "settled = $&settled"
if settled > 0
  echo "spacing_error_ps = $&spacing_error_ps"
else
  echo "unsettled record: spacing_error_ps not given"
end
.endc

.end
