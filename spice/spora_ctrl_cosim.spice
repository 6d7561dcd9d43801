* ==============================================================================
*  spora_ctrl_cosim.spice    spora_ctrl RTL in d_cosim, kit output buffers
* ==============================================================================
* The instance uses model spora_ctrl_rtl, which the deck must define with the
* absolute path of build/rtl/spora_ctrl.vvp, in lower case because ngspice
* lowers sim_args:
*   .model spora_ctrl_rtl d_cosim simulation="ivlng"
*   + sim_args=["/abs/path/build/rtl/spora_ctrl.vvp"] delay=1e-12
* Icarus can run only one d_cosim instance in a simulation.

.subckt spora_ctrl_cosim clk rst_n quiet wide_pulse bw_force bw_wide_set
+ band_force band_set1 band_set0 lock bw_wide pump_en preset level1 level0
+ band1 band0 vdd vss

* ------------------------------------------------------------------------------
*  Inputs
* ------------------------------------------------------------------------------

ain [%vd(clk vss) %vd(rst_n vss) %vd(quiet vss) %vd(wide_pulse vss)
+    %vd(bw_force vss) %vd(bw_wide_set vss) %vd(band_force vss)
+    %vd(band_set1 vss) %vd(band_set0 vss)]
+   [d_clk d_rst_n d_quiet d_wide_pulse d_bw_force d_bw_wide_set d_band_force
+    d_band_set1 d_band_set0] ctrl_in

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12

* ------------------------------------------------------------------------------
*  RTL
* ------------------------------------------------------------------------------

* Bits map in port order, a bus with its MSB first (checked with a counter).
acosim [d_clk d_rst_n d_quiet d_wide_pulse d_bw_force d_bw_wide_set
+       d_band_force d_band_set1 d_band_set0]
+      [d_lock d_bw_wide d_pump_en d_preset d_level1 d_level0 d_band1 d_band0]
+      spora_ctrl_rtl

* ------------------------------------------------------------------------------
*  Outputs
* ------------------------------------------------------------------------------

aout [d_lock d_bw_wide d_pump_en d_preset d_level1 d_level0 d_band1 d_band0]
+    [a_lock a_bw_wide a_pump_en a_preset a_level1 a_level0 a_band1 a_band0]
+    ctrl_out

* 50 ps edges, as from a kit flip-flop
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

xlock    lock    a_lock    vdd vss sg13g2_buf_1
xbw_wide bw_wide a_bw_wide vdd vss sg13g2_buf_1
xpump_en pump_en a_pump_en vdd vss sg13g2_buf_1
xpreset  preset  a_preset  vdd vss sg13g2_buf_1
xlevel1  level1  a_level1  vdd vss sg13g2_buf_1
xlevel0  level0  a_level0  vdd vss sg13g2_buf_1
xband1   band1   a_band1   vdd vss sg13g2_buf_1
xband0   band0   a_band0   vdd vss sg13g2_buf_1

.ends spora_ctrl_cosim
