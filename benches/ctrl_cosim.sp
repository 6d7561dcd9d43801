SPORA spora_ctrl co-simulation bench
* ==============================================================================
*  ctrl_cosim.sp             spora_ctrl RTL co-simulated with kit buffers
* ==============================================================================

.include ../spice/spora_ctrl_cosim.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt

.model spora_ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/spora_ctrl.vvp"] delay=1e-12

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
*  Stimulus
* ------------------------------------------------------------------------------

* Cycle n rises at 5 + 20 n ns and falls at 15 + 20 n ns. The PWD levels
* change 2 ns after the rising edge. The schedule by cycle:
*   0 to 4      rst_n low, released at 100 ns
*   77          not quiet, so the quiet count restarts
*   120 to 122  three wide pulses
*   140 to 156  four wide pulses over 17 cycles
*   180 to 195  four wide pulses over 16 cycles
*   240         bw_force and bw_wide_set asserted

Vclk  clk_src 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Rclk  clk_src clk_in 1k
xclk  clk clk_in vdd 0 sg13g2_buf_2

Vrst  rst_src 0 PWL(0 0  100n 0  100.05n {vdd})
Rrst  rst_src rst_in 1k
xrst  rst_n rst_in vdd 0 sg13g2_buf_2

Vquiet quiet_src 0 PWL(
+ 0 {vdd}
+ 1547n {vdd}  1547.05n 0  1567n 0  1567.05n {vdd}
+ 2407n {vdd}  2407.05n 0  2467n 0  2467.05n {vdd}
+ 2807n {vdd}  2807.05n 0  2827n 0  2827.05n {vdd}
+ 2907n {vdd}  2907.05n 0  2927n 0  2927.05n {vdd}
+ 3007n {vdd}  3007.05n 0  3027n 0  3027.05n {vdd}
+ 3127n {vdd}  3127.05n 0  3147n 0  3147.05n {vdd}
+ 3607n {vdd}  3607.05n 0  3627n 0  3627.05n {vdd}
+ 3707n {vdd}  3707.05n 0  3727n 0  3727.05n {vdd}
+ 3807n {vdd}  3807.05n 0  3827n 0  3827.05n {vdd}
+ 3907n {vdd}  3907.05n 0  3927n 0  3927.05n {vdd} )
Rquiet quiet_src quiet_in 1k
xquiet quiet quiet_in vdd 0 sg13g2_buf_2

Vwide wide_src 0 PWL(
+ 0 0
+ 2407n 0  2407.05n {vdd}  2467n {vdd}  2467.05n 0
+ 2807n 0  2807.05n {vdd}  2827n {vdd}  2827.05n 0
+ 2907n 0  2907.05n {vdd}  2927n {vdd}  2927.05n 0
+ 3007n 0  3007.05n {vdd}  3027n {vdd}  3027.05n 0
+ 3127n 0  3127.05n {vdd}  3147n {vdd}  3147.05n 0
+ 3607n 0  3607.05n {vdd}  3627n {vdd}  3627.05n 0
+ 3707n 0  3707.05n {vdd}  3727n {vdd}  3727.05n 0
+ 3807n 0  3807.05n {vdd}  3827n {vdd}  3827.05n 0
+ 3907n 0  3907.05n {vdd}  3927n {vdd}  3927.05n 0 )
Rwide wide_src wide_in 1k
xwide wide_pulse wide_in vdd 0 sg13g2_buf_2

Vforce force_src 0 PWL(0 0  4807n 0  4807.05n {vdd})
Rforce force_src force_in 1k
xforce bw_force force_in vdd 0 sg13g2_buf_2
xset   bw_wide_set force_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Controller and loads
* ------------------------------------------------------------------------------

* band_set = 2 and level = 1 tell the two bits of each bus apart
xctrl clk rst_n quiet wide_pulse bw_force bw_wide_set 0 vdd 0
+ lock bw_wide pump_en preset level1 level0 band1 band0 vdd 0 spora_ctrl_cosim

xload1 lock_b    lock    vdd 0 sg13g2_inv_1
xload2 bw_wide_b bw_wide vdd 0 sg13g2_inv_1
xload3 pump_en_b pump_en vdd 0 sg13g2_inv_1
xload4 preset_b  preset  vdd 0 sg13g2_inv_1
xload5 level1_b  level1  vdd 0 sg13g2_inv_1
xload6 level0_b  level0  vdd 0 sg13g2_inv_1
xload7 band1_b   band1   vdd 0 sg13g2_inv_1
xload8 band0_b   band0   vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------

.tran 20p 4.9u 0 400p

.meas tran preset_end  when v(preset)='vdd/2'  fall=1 td=200n
.meas tran pump_start  when v(pump_en)='vdd/2' rise=1 td=200n
.meas tran lock_time   when v(lock)='vdd/2'    rise=1 td=200n
.meas tran narrow_time when v(bw_wide)='vdd/2' fall=1 td=200n
.meas tran loss_time   when v(lock)='vdd/2'    fall=1 td=200n
.meas tran wide_time   when v(bw_wide)='vdd/2' rise=1 td=200n
.meas tran relock_time when v(lock)='vdd/2'    rise=2 td=200n
.meas tran force_time  when v(bw_wide)='vdd/2' rise=2 td=200n
.meas tran lock_delay  trig v(clk) val='vdd/2' fall=110 targ v(lock) val='vdd/2' rise=1
.meas tran level1_v    find v(level1) at=4.8u
.meas tran level0_v    find v(level0) at=4.8u
.meas tran band1_v     find v(band1)  at=4.8u
.meas tran band0_v     find v(band0)  at=4.8u

.meas tran preset_end_ns   param='preset_end * 1e9'
.meas tran pump_start_ns   param='pump_start * 1e9'
.meas tran lock_time_ns    param='lock_time * 1e9'
.meas tran narrow_time_ns  param='narrow_time * 1e9'
.meas tran loss_time_ns    param='loss_time * 1e9'
.meas tran wide_time_ns    param='wide_time * 1e9'
.meas tran relock_time_ns  param='relock_time * 1e9'
.meas tran force_wide_ns   param='force_time * 1e9'
.meas tran lock_delay_ps   param='lock_delay * 1e12'
.meas tran level_code      param='2 * (level1_v > vdd/2) + (level0_v > vdd/2)'
.meas tran band_code       param='2 * (band1_v > vdd/2) + (band0_v > vdd/2)'

.end
