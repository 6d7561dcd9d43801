Ring bench measurements on eight phases of a drifting ring
* ==============================================================================
*  ring_drifting.sp          eight even phases, frequency rising
* ==============================================================================
* The phases are sines of one phase that integrates a frequency rising at a
* constant rate. It passes freq at 7.2 ns, in the middle of the spacing
* record, and drift is the rise over one period there as a share.

.param vdd   = 1.2
.param freq  = 600e6
.param drift = 0.015
.param stop  = 10.7n
.param slope  = {drift * freq}

Vdd     vdd     0       {vdd}
Vctrl   vctrl   0       0.6

* phase in cycles: 1 mA per MHz into 1 nF, from zero at the operating point
Vfreq   hertz   0       PWL(0 0  1p {(freq + slope * freq * (1p - 7.2n)) / 1e6}
+                               {stop} {(freq + slope * freq * (stop - 7.2n)) / 1e6})
Gphase  0       phase   hertz   0       1m
Cphase  phase   0       1n
Rphase  phase   0       1T

Bph0    ph0     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 0 / 8)))
Bph1    ph1     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 1 / 8)))
Bph2    ph2     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 2 / 8)))
Bph3    ph3     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 3 / 8)))
Bph4    ph4     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 4 / 8)))
Bph5    ph5     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 5 / 8)))
Bph6    ph6     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 6 / 8)))
Bph7    ph7     0       V = {vdd} / 2 * (1 - cos(2 * pi * (v(phase) - 7 / 8)))

.tran 5p {stop} 0 33p

.end
