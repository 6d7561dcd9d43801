PFD bench measurement: known pulses, up wider and dn lower
* ==============================================================================
*  pfd_pulses.sp             known up and dn pulses for the pfd bench
* ==============================================================================
* Expected: reset_delay_ps 180, swing_pct 90, net_zero_ps 10,
* net_plus20_ps 22, net_minus20_ps -25. A 1.08 V pulse with 18 ps ramps
* crosses 0.6 V 10 ps into its rise and 8 ps into its fall.

Vdd     vdd   0    1.2
Vref    ref   0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Vfb     fb    0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Vclk    clk   0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Rref    ref   0    1k
Rfb     fb    0    1k
Rclk    clk   0    1k

* crossings (ns): up 11.600 11.780, 31.590 31.800, 51.650 51.820
Vup     up    0    PWL(0 0 11.590n 0 11.610n 1.2 11.770n 1.2 11.790n 0
+                      31.580n 0 31.600n 1.2 31.790n 1.2 31.810n 0
+                      51.640n 0 51.660n 1.2 51.810n 1.2 51.830n 0)

* crossings (ns): dn 11.610 11.780 at 1.08 V, 31.612 31.800, 51.630 51.825
Vdn     dn    0    PWL(0 0 11.600n 0 11.618n 1.08 11.772n 1.08 11.790n 0
+                      31.602n 0 31.622n 1.2 31.790n 1.2 31.810n 0
+                      51.620n 0 51.640n 1.2 51.815n 1.2 51.835n 0)
Rup     up    0    1k
Rdn     dn    0    1k

.end
