SPORA spora_ctrl co-simulation bench
* ==============================================================================
*  ctrl_cosim.sp             spora_ctrl RTL co-simulated with kit buffers
* ==============================================================================

.include ../spice/spora_ctrl_cosim.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt

.model spora_ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/spora_ctrl.vvp"] delay=1e-12

.options num_threads=1

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
*  Stimulus
* ------------------------------------------------------------------------------

* Cycle n rises at 5 + 20 n ns and falls at 15 + 20 n ns, where the controller
* samples. Inputs change 2 ns after a rising edge. The schedule by cycle:
*   0 to 4      rst_n low, released at 100 ns
*   10          write 0x05 to register 1 (band 2 forced)
*   12          write 0x15 to register 0 (N = 10, enable), sampled at 255 ns
*   62          bias wait ends, preset at the middle level
*   112         pumps enabled at 2255 ns
*   144         32nd quiet cycle, lock at 2895 ns
*   150 to 156  four wide pulses in seven cycles, lock cleared at 3135 ns
*   160 on      register 2 (status) read
* fb stays low because the band is forced.

Vclk  clk_src 0 PULSE(0 {vdd} 5n 50p 50p 9.95n 20n)
Rclk  clk_src clk_in 1k
xclk  clk clk_in vdd 0 sg13g2_buf_2

Vrst  rst_src 0 PWL(0 0  100n 0  100.05n {vdd})
Rrst  rst_src rst_in 1k
xrst  rst_n rst_in vdd 0 sg13g2_buf_2

Vquiet quiet_src 0 PWL(0 {vdd}  3007n {vdd}  3007.05n 0  3147n 0  3147.05n {vdd})
Rquiet quiet_src quiet_in 1k
xquiet quiet quiet_in vdd 0 sg13g2_buf_2

Vwide wide_src 0 PWL(
+ 0 0
+ 3007n 0  3007.05n {vdd}  3027n {vdd}  3027.05n 0
+ 3047n 0  3047.05n {vdd}  3067n {vdd}  3067.05n 0
+ 3087n 0  3087.05n {vdd}  3107n {vdd}  3107.05n 0
+ 3127n 0  3127.05n {vdd}  3147n {vdd}  3147.05n 0 )
Rwide wide_src wide_in 1k
xwide wide_pulse wide_in vdd 0 sg13g2_buf_2

Vwrite write_src 0 PWL(0 0  207n 0  207.05n {vdd}  227n {vdd}  227.05n 0
+                            247n 0  247.05n {vdd}  267n {vdd}  267.05n 0)
Rwrite write_src write_in 1k
xwrite reg_write write_in vdd 0 sg13g2_buf_2

Vaddr1 addr1_src 0 PWL(0 0  3207n 0  3207.05n {vdd})
Raddr1 addr1_src addr1_in 1k
xaddr1 reg_addr1 addr1_in vdd 0 sg13g2_buf_2

Vaddr0 addr0_src 0 PWL(0 0  207n 0  207.05n {vdd}  227n {vdd}  227.05n 0)
Raddr0 addr0_src addr0_in 1k
xaddr0 reg_addr0 addr0_in vdd 0 sg13g2_buf_2

* wdata2 and wdata0 are set in both writes, wdata4 in the second only
Vdata20 data20_src 0 PWL(0 0  207n 0  207.05n {vdd}  267n {vdd}  267.05n 0)
Rdata20 data20_src data20_in 1k
xdata2  reg_wdata2 data20_in vdd 0 sg13g2_buf_2
xdata0  reg_wdata0 data20_in vdd 0 sg13g2_buf_2

Vdata4 data4_src 0 PWL(0 0  247n 0  247.05n {vdd}  267n {vdd}  267.05n 0)
Rdata4 data4_src data4_in 1k
xdata4 reg_wdata4 data4_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Controller and loads
* ------------------------------------------------------------------------------

xctrl clk rst_n 0 quiet wide_pulse reg_write reg_addr1 reg_addr0
+ 0 0 0 reg_wdata4 0 reg_wdata2 0 reg_wdata0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ pd pump_en bw_wide preset level1 level0 band1 band0 div2 div1 div0 scale1 scale0
+ lock cal_fail vdd 0 spora_ctrl_cosim

xload1  pd_b       pd       vdd 0 sg13g2_inv_1
xload2  pump_en_b  pump_en  vdd 0 sg13g2_inv_1
xload3  bw_wide_b  bw_wide  vdd 0 sg13g2_inv_1
xload4  preset_b   preset   vdd 0 sg13g2_inv_1
xload5  level1_b   level1   vdd 0 sg13g2_inv_1
xload6  level0_b   level0   vdd 0 sg13g2_inv_1
xload7  band1_b    band1    vdd 0 sg13g2_inv_1
xload8  band0_b    band0    vdd 0 sg13g2_inv_1
xload9  div2_b     div2     vdd 0 sg13g2_inv_1
xload10 div1_b     div1     vdd 0 sg13g2_inv_1
xload11 div0_b     div0     vdd 0 sg13g2_inv_1
xload12 scale1_b   scale1   vdd 0 sg13g2_inv_1
xload13 scale0_b   scale0   vdd 0 sg13g2_inv_1
xload14 lock_b     lock     vdd 0 sg13g2_inv_1
xload15 cal_fail_b cal_fail vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
*  Run and figures
* ------------------------------------------------------------------------------

.tran 20p 3.5u 0 400p

.meas tran power_up    when v(pd)='vdd/2'      fall=1 td=150n
.meas tran preset_end  when v(preset)='vdd/2'  fall=1 td=150n
.meas tran pump_start  when v(pump_en)='vdd/2' rise=1 td=150n
.meas tran lock_time   when v(lock)='vdd/2'    rise=1 td=150n
.meas tran narrow_time when v(bw_wide)='vdd/2' fall=1 td=150n
.meas tran loss_time   when v(lock)='vdd/2'    fall=1 td=150n
.meas tran wide_time   when v(bw_wide)='vdd/2' rise=1 td=2500n
.meas tran level1_v    find v(level1)   at=3.4u
.meas tran level0_v    find v(level0)   at=3.4u
.meas tran band1_v     find v(band1)    at=3.4u
.meas tran band0_v     find v(band0)    at=3.4u
.meas tran div2_v      find v(div2)     at=3.4u
.meas tran div1_v      find v(div1)     at=3.4u
.meas tran div0_v      find v(div0)     at=3.4u
.meas tran scale1_v    find v(scale1)   at=3.4u
.meas tran scale0_v    find v(scale0)   at=3.4u
.meas tran cal_fail_v  find v(cal_fail) at=3.4u
.meas tran rdata7_v    find v(rdata7)   at=3.4u
.meas tran rdata6_v    find v(rdata6)   at=3.4u
.meas tran rdata5_v    find v(rdata5)   at=3.4u
.meas tran rdata4_v    find v(rdata4)   at=3.4u
.meas tran rdata3_v    find v(rdata3)   at=3.4u
.meas tran rdata2_v    find v(rdata2)   at=3.4u
.meas tran rdata1_v    find v(rdata1)   at=3.4u
.meas tran rdata0_v    find v(rdata0)   at=3.4u

.meas tran power_up_ns    param='power_up * 1e9'
.meas tran preset_end_ns  param='preset_end * 1e9'
.meas tran pump_start_ns  param='pump_start * 1e9'
.meas tran lock_time_ns   param='lock_time * 1e9'
.meas tran narrow_time_ns param='narrow_time * 1e9'
.meas tran loss_time_ns   param='loss_time * 1e9'
.meas tran wide_time_ns   param='wide_time * 1e9'
.meas tran level_code     param='2 * (level1_v > vdd/2) + (level0_v > vdd/2)'
.meas tran band_code      param='2 * (band1_v > vdd/2) + (band0_v > vdd/2)'
.meas tran div_code       param='4 * (div2_v > vdd/2) + 2 * (div1_v > vdd/2) + (div0_v > vdd/2)'
.meas tran scale_code     param='2 * (scale1_v > vdd/2) + (scale0_v > vdd/2)'
.meas tran cal_fail_code  param='cal_fail_v > vdd/2'
.meas tran status_code    param='128 * (rdata7_v > vdd/2) + 64 * (rdata6_v > vdd/2) + 32 * (rdata5_v > vdd/2)
+                               + 16 * (rdata4_v > vdd/2) + 8 * (rdata3_v > vdd/2) + 4 * (rdata2_v > vdd/2)
+                               + 2 * (rdata1_v > vdd/2) + (rdata0_v > vdd/2)'

.end
