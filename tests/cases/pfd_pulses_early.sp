PFD bench measurement: up already high before the first edge
* ==============================================================================
*  pfd_pulses_early.sp       pfd_pulses.sp with the first up pulse from 9.6 ns
* ==============================================================================
* A latch left set by the operating point looks like this. The bench must
* print no figures, because cycle 0 has no up rising edge after its start.

Vdd     vdd   0    1.2
Vref    ref   0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Vfb     fb    0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Vclk    clk   0    PULSE(1.2 0 1n 60p 60p 9.94n 20n)
Rref    ref   0    1k
Rfb     fb    0    1k
Rclk    clk   0    1k

Vup     up    0    PWL(0 0 9.590n 0 9.610n 1.2 11.770n 1.2 11.790n 0
+                      31.580n 0 31.600n 1.2 31.790n 1.2 31.810n 0
+                      51.640n 0 51.660n 1.2 51.810n 1.2 51.830n 0)
Vdn     dn    0    PWL(0 0 11.600n 0 11.618n 1.08 11.772n 1.08 11.790n 0
+                      31.602n 0 31.622n 1.2 31.790n 1.2 31.810n 0
+                      51.620n 0 51.640n 1.2 51.815n 1.2 51.835n 0)
Rup     up    0    1k
Rdn     dn    0    1k

.end
