SPORA bias and ring start-up
* ==============================================================================
*  bias.sp                   bias and ring start-up after a supply ramp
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

.param ramp = 100n
.param tend = 220n

* ------------------------------------------------------------------------------
*  Supply ramp and controls
* ------------------------------------------------------------------------------
* Every control follows the supply. Band 1, vctrl at mid-window, N = 10
* (p2 p1 p0 = 0 1 0), pd low.

Vdd     vdd 0 PWL(0 0  {ramp} {vdd})
Vctrl   vctrl 0 PWL(0 0  {ramp} {vdd / 2})

Vhigh   high_src 0 PWL(0 0  {ramp} {vdd})
Rband1  vss_src band1_in 1k
xband1  band1 band1_in vdd 0 sg13g2_buf_2
Rband0  high_src band0_in 1k
xband0  band0 band0_in vdd 0 sg13g2_buf_2
Rpd     vss_src pd_in 1k
xpd     pd pd_in vdd 0 sg13g2_buf_2
Rp2     vss_src p2_in 1k
xp2     p2 p2_in vdd 0 sg13g2_buf_2
Rp1     high_src p1_in 1k
xp1     p1 p1_in vdd 0 sg13g2_buf_2
Rp0     vss_src p0_in 1k
xp0     p0 p0_in vdd 0 sg13g2_buf_2
Vlow    vss_src 0 0

* ------------------------------------------------------------------------------
*  Bias, clock and sampler loads
* ------------------------------------------------------------------------------
* vprobe reads the oscillator bias current and carries no other function.

xbias   pd ib_cp ib_vco_probe vdd 0  spora_bias
xcpload ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
vprobe  ib_vco ib_vco_probe 0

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
*  Start-up time
* ------------------------------------------------------------------------------
* Final values are taken over the last 20 ns. The bias is settled after the
* last sample more than 5 % from its final current, and the ring once its
* differential swing at stage 0 first reaches 80 % of the final peak.

.tran 10p {tend} 0 20p

.control
set num_threads=1
run
let t_end   = time[length(time) - 1]
let t_final = t_end - 20e-9
let supply  = 0.999 * v(vdd)[length(time) - 1]
meas tran t_ramp when v(vdd)=$&supply rise=1

meas tran bias_final_a avg i(vprobe) from=$&t_final to=$&t_end
let offset = abs(i(vprobe) - bias_final_a) gt 0.05 * abs(bias_final_a)
let t_bias = vecmax(time * offset)

let swing = v(xclock.xring.a1) - v(xclock.xring.b1)
meas tran swing_final_v max swing from=$&t_final to=$&t_end
let level = 0.8 * swing_final_v
meas tran t_ring when swing=$&level rise=1

let t_ready = t_bias
if t_ring > t_ready
  let t_ready = t_ring
end
let startup_us = (t_ready - t_ramp) * 1e6
let bias_settle_us = (t_bias - t_ramp) * 1e6
echo "bias_settle_us = $&bias_settle_us"
echo "startup_us = $&startup_us"
.endc

.end
