PFD bench measurement: known pulses, up narrower and up lower
* ==============================================================================
*  pfd_pulses_swapped.sp     known pulses with the order of pfd_pulses.sp swapped
* ==============================================================================
* Expected: reset_delay_ps 160, swing_pct 90, net_zero_ps -15,
* net_plus20_ps 18, net_minus20_ps -21. A 1.08 V pulse with 18 ps ramps
* crosses 0.6 V 10 ps into its rise and 8 ps into its fall.

Vdd     vdd   0    1.2
Vref    ref   0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Vfb     fb    0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Vclk    clk   0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Rref    ref   0    1k
Rfb     fb    0    1k
Rclk    clk   0    1k

* crossings (ns): up 11.610 11.770 at 1.08 V, 31.600 31.790, 51.640 51.810
Vup     up    0    PWL(0 0 11.600n 0 11.618n 1.08 11.762n 1.08 11.780n 0
+                      31.590n 0 31.610n 1.2 31.780n 1.2 31.800n 0
+                      51.630n 0 51.650n 1.2 51.800n 1.2 51.820n 0)

* crossings (ns): dn 11.600 11.775, 31.618 31.790, 51.620 51.811
Vdn     dn    0    PWL(0 0 11.590n 0 11.610n 1.2 11.765n 1.2 11.785n 0
+                      31.608n 0 31.628n 1.2 31.780n 1.2 31.800n 0
+                      51.610n 0 51.630n 1.2 51.801n 1.2 51.821n 0)
Rup     up    0    1k
Rdn     dn    0    1k

.end
