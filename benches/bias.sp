SPORA bias and ring start-up
* ==============================================================================
*  bias.sp                   bias and ring start-up after a supply ramp
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_vco_bias.spice
.include ../build/netlist/spora_vco_cell.spice
.include ../build/netlist/spora_phase_buffer.spice
.include ../spice/spora_ring.spice
.include ../spice/spora_sampler_load.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param ramp = 100n
.param tend = 450n

* ------------------------------------------------------------------------------
*  Supply ramp and controls
* ------------------------------------------------------------------------------
* Every control follows the supply. Band 0 at the window bottom, where the
* tails carry the least current and the ring starts slowest, pd low.

Vdd     vdd 0 PWL(0 0  {ramp} {vdd})
Vctrl   vctrl 0 PWL(0 0  {ramp} 0.35)

Vlow    vss_src 0 0
Rband1  vss_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Rband0  vss_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2
Rpd     vss_src pd_in 1k
xpd     pd pd_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Bias, ring, buffers and sampler loads
* ------------------------------------------------------------------------------
* The divider and its dummy inputs are left out. They load the phases, not
* the bias, and they would set the cost of this long run. vprobe reads the
* oscillator bias current and carries no other function.

xbias   pd ib_cp ib_vco_probe vdd 0  spora_bias
xcpload ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
vprobe  ib_vco ib_vco_probe 0

xring   vctrl band1 band0 pd ib_vco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0  spora_ring

xload0  ph0 vdd 0  spora_sampler_load
xload1  ph1 vdd 0  spora_sampler_load
xload2  ph2 vdd 0  spora_sampler_load
xload3  ph3 vdd 0  spora_sampler_load
xload4  ph4 vdd 0  spora_sampler_load
xload5  ph5 vdd 0  spora_sampler_load
xload6  ph6 vdd 0  spora_sampler_load
xload7  ph7 vdd 0  spora_sampler_load

* tail current sense: a fifth stage tail held at the ring's tail voltage
xtail   tail_probe xring.vbn 0 0 sg13_lv_nmos w=120u l=1u ng=30
vtail   tail_drain tail_probe 0
etail   tail_drain 0 xring.xs0.tail 0 1

* ------------------------------------------------------------------------------
*  Start-up time
* ------------------------------------------------------------------------------
* Final values are the mean over the last 30 ns. The bias is settled after
* the last sample more than 5 % from its final current, read on a copy of a
* ring tail, since the filtered legs settle after the reference does. The
* ring counts once its differential swing at stage 0 reaches 80 % of the
* final peak. The record is void if the start-up window, the bias or the
* ring is still starting 80 ns before the end, or if the ring's swing over
* the last 30 ns does not reach below minus half its peak. It is void too
* while the tail current still drifts: the change between the 30 ns ending
* 200 ns before the end and the last 30 ns, carried over tau_legs, must
* stay within 1 % of the final current. tau_legs is the longer of the two
* filters behind the tails, RVB with CVB (about 620 kOhm and 5 pF; RF with
* CF is 320 kOhm and 5 pF), so a record that ends while the tails still
* settle through their filters gives no figure. The 60 ps step limit keeps
* 40 steps a cycle at the band 0 bottom, which is enough to see the swing.

.tran 20p {tend} 0 60p

.control
set num_threads=1
run
let settled = 1
let t_end   = time[length(time) - 1]
let t_final = t_end - 30e-9
let t_early = t_end - 230e-9
let t_early_end = t_end - 200e-9
let tau_legs = 3.1e-6
let carried = tau_legs / 200e-9
let supply  = 0.999 * v(vdd)[length(time) - 1]
meas tran t_ramp when v(vdd)=$&supply rise=1

meas tran bias_final_a avg i(vtail) from=$&t_final to=$&t_end
meas tran bias_early_a avg i(vtail) from=$&t_early to=$&t_early_end
if carried * abs(bias_final_a - bias_early_a) > 0.01 * abs(bias_final_a)
  let settled = 0
end
let offset = abs(i(vtail) - bias_final_a) gt 0.05 * abs(bias_final_a)
let t_bias = vecmax(time * offset)

meas tran ref_final_a avg i(vprobe) from=$&t_final to=$&t_end
let ref_offset = abs(i(vprobe) - ref_final_a) gt 0.05 * abs(ref_final_a)
let t_ref = vecmax(time * ref_offset)
if t_ref > t_bias
  let t_bias = t_ref
end

let half = 0.5 * v(vdd)[length(time) - 1]
let window_open = v(xring.xbias.su) gt half
let t_window = vecmax(time * window_open)
if t_window > t_end - 80e-9
  let settled = 0
end

* A stopped ring holds a DC difference that the 80 % level would also
* cross, hence the trough. A crossing that is not found leaves t_ring at -1.
let swing = v(xring.a1) - v(xring.b1)
meas tran swing_final_v max swing from=$&t_final to=$&t_end
meas tran swing_trough_v min swing from=$&t_final to=$&t_end
if swing_trough_v > -0.5 * swing_final_v
  let settled = 0
end
let level = 0.8 * swing_final_v
let t_ring = -1
meas tran t_ring when swing=$&level rise=1
if t_ring < 0
  let settled = 0
end

let t_ready = t_bias
if t_ring > t_ready
  let t_ready = t_ring
end
if t_ready > t_end - 80e-9
  let settled = 0
end
let startup_us = (t_ready - t_ramp) * 1e6
let bias_settle_us = (t_bias - t_ramp) * 1e6
let ring_start_us = (t_ring - t_ramp) * 1e6
let window_us = (t_window - t_ramp) * 1e6
let tail_ua = abs(bias_final_a) * 1e6
echo "tail_ua = $&tail_ua"
echo "window_us = $&window_us"
echo "bias_settle_us = $&bias_settle_us"
echo "ring_start_us = $&ring_start_us"
echo "settled = $&settled"
if settled > 0
  echo "startup_us = $&startup_us"
else
  echo "unsettled record: startup_us not given"
end
.endc

.end
