* ==============================================================================
*  spora_ctrl_cosim.spice    spora_ctrl RTL in d_cosim, kit output buffers
* ==============================================================================
* The instance uses model spora_ctrl_rtl, which the deck must define with the
* absolute path of a compiled spora_ctrl (.vvp), in lower case because ngspice
* lowers sim_args:
*   .model spora_ctrl_rtl d_cosim simulation="ivlng"
*   + sim_args=["/abs/path/build/rtl/spora_ctrl.vvp"] delay=1e-12
* Icarus can run only one d_cosim instance in a simulation. A bench that does
* not use the register port ties reg_write, reg_addr and reg_wdata to vss.

.subckt spora_ctrl_cosim clk rst_n fb quiet wide_pulse reg_write reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ pd pump_en bw_wide preset level1 level0 band1 band0 div2 div1 div0 scale1 scale0
+ lock cal_fail vdd vss

* ------------------------------------------------------------------------------
*  Inputs
* ------------------------------------------------------------------------------

ain [%vd(clk vss) %vd(rst_n vss) %vd(fb vss) %vd(quiet vss) %vd(wide_pulse vss)
+    %vd(reg_write vss) %vd(reg_addr1 vss) %vd(reg_addr0 vss)
+    %vd(reg_wdata7 vss) %vd(reg_wdata6 vss) %vd(reg_wdata5 vss) %vd(reg_wdata4 vss)
+    %vd(reg_wdata3 vss) %vd(reg_wdata2 vss) %vd(reg_wdata1 vss) %vd(reg_wdata0 vss)]
+   [d_clk d_rst_n d_fb d_quiet d_wide_pulse d_reg_write d_reg_addr1 d_reg_addr0
+    d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0] ctrl_in

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* ------------------------------------------------------------------------------
*  RTL
* ------------------------------------------------------------------------------

* Bits map in port order, a bus with its MSB first (checked with a counter).
acosim [d_clk d_rst_n d_fb d_quiet d_wide_pulse d_reg_write d_reg_addr1 d_reg_addr0
+       d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0]
+      [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+       d_pd d_pump_en d_bw_wide d_preset d_level1 d_level0 d_band1 d_band0
+       d_div2 d_div1 d_div0 d_scale1 d_scale0 d_lock d_cal_fail]
+      spora_ctrl_rtl

* ------------------------------------------------------------------------------
*  Outputs
* ------------------------------------------------------------------------------

aout [d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+     d_pd d_pump_en d_bw_wide d_preset d_level1 d_level0 d_band1 d_band0
+     d_div2 d_div1 d_div0 d_scale1 d_scale0 d_lock d_cal_fail]
+    [a_rdata7 a_rdata6 a_rdata5 a_rdata4 a_rdata3 a_rdata2 a_rdata1 a_rdata0
+     a_pd a_pump_en a_bw_wide a_preset a_level1 a_level0 a_band1 a_band0
+     a_div2 a_div1 a_div0 a_scale1 a_scale0 a_lock a_cal_fail]
+    ctrl_out

* 50 ps edges, as from a kit flip-flop
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

xrdata7   reg_rdata7 a_rdata7  vdd vss sg13g2_buf_1
xrdata6   reg_rdata6 a_rdata6  vdd vss sg13g2_buf_1
xrdata5   reg_rdata5 a_rdata5  vdd vss sg13g2_buf_1
xrdata4   reg_rdata4 a_rdata4  vdd vss sg13g2_buf_1
xrdata3   reg_rdata3 a_rdata3  vdd vss sg13g2_buf_1
xrdata2   reg_rdata2 a_rdata2  vdd vss sg13g2_buf_1
xrdata1   reg_rdata1 a_rdata1  vdd vss sg13g2_buf_1
xrdata0   reg_rdata0 a_rdata0  vdd vss sg13g2_buf_1
xpd       pd         a_pd      vdd vss sg13g2_buf_1
xpump_en  pump_en    a_pump_en vdd vss sg13g2_buf_1
xbw_wide  bw_wide    a_bw_wide vdd vss sg13g2_buf_1
xpreset   preset     a_preset  vdd vss sg13g2_buf_1
xlevel1   level1     a_level1  vdd vss sg13g2_buf_1
xlevel0   level0     a_level0  vdd vss sg13g2_buf_1
xband1    band1      a_band1   vdd vss sg13g2_buf_1
xband0    band0      a_band0   vdd vss sg13g2_buf_1
xdiv2     div2       a_div2    vdd vss sg13g2_buf_1
xdiv1     div1       a_div1    vdd vss sg13g2_buf_1
xdiv0     div0       a_div0    vdd vss sg13g2_buf_1
xscale1   scale1     a_scale1  vdd vss sg13g2_buf_1
xscale0   scale0     a_scale0  vdd vss sg13g2_buf_1
xlock     lock       a_lock    vdd vss sg13g2_buf_1
xcal_fail cal_fail   a_cal_fail vdd vss sg13g2_buf_1

.ends spora_ctrl_cosim
