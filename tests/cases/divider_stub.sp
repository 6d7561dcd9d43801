Divider bench measurements on a counting stub
* ==============================================================================
*  divider_stub.sp           ideal divide by N behind the bench's drive
* ==============================================================================
* The ring run sees r0 at top and a sine of swing about common on xring.a1.
* In the divider runs the bench's drive, normalised to twice that swing,
* clocks one counter for each N near every trough. Each counter opens a
* window of one drive cycle in count, and fb follows the drive through the
* window of the N that p2 to p0 select, so every fb edge lies on a rising
* zero crossing of the drive. The counter for N = dead never opens, and a
* stopped ring gives no r0 edges.

.param vdd     = 1.2
.param ring    = 1
.param top     = 820e6
.param swing   = 0.25
.param common  = 0.75
.param count8  = 8
.param count9  = 9
.param count10 = 10
.param count11 = 11
.param count12 = 12
.param dead    = 0
.param stopped = 0

Vdd     vdd     0       {vdd}

* ring at the top of band 3, left out of the divider runs
.if (ring == 1)
Vr0     r0      0       PULSE(0 {stopped ? 0 : vdd} 0.2n 40p 40p {0.5 / top - 40p} {1 / top})
Va1     xring.a1 0      SIN({common} {swing} {top})
.endif

* ------------------------------------------------------------------------------
*  Sources
* ------------------------------------------------------------------------------

* drive and divider inputs, as in the bench
Vinp    sp      0       SIN(0.6 0 1e9 0 0 -90)
Vinn    sn      0       SIN(0.6 0 1e9 0 0 90)
Vp2     p2      0       0
Vp1     p1      0       0
Vp0     p0      0       0

* ------------------------------------------------------------------------------
*  Divider
* ------------------------------------------------------------------------------
* XSPICE parts default to 1 ns of delay, so each is given 1 ps.

* a counter clock near each trough of the drive
Bnorm   norm    0       V = (v(sp) - v(sn)) / (2 * {swing})
Btrough trough  0       V = -v(norm)
Atrough [trough] [tick] near_trough
.model near_trough adc_bridge(in_low=0.8 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)

* one counter for each N, each high for one drive cycle in its count
A8      tick    win8    counter8
A9      tick    win9    counter9
A10     tick    win10   counter10
A11     tick    win11   counter11
A12     tick    win12   counter12
.model counter8  d_fdiv(div_factor={count8}  high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.model counter9  d_fdiv(div_factor={count9}  high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.model counter10 d_fdiv(div_factor={count10} high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.model counter11 d_fdiv(div_factor={count11} high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.model counter12 d_fdiv(div_factor={count12} high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
Awindow [win8 win9 win10 win11 win12] [open8 open9 open10 open11 open12] window
.model window dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* fb follows the drive through the open window of the N that p2 to p0 select
Bcount  count   0       V = 8 + 4 * (v(p2) > {vdd / 2}) + 2 * (v(p1) > {vdd / 2}) + (v(p0) > {vdd / 2})
Bopen   open    0       V = v(count) == {dead} ? 0 : v(count) == 8 ? v(open8) : v(count) == 9 ? v(open9)
+                           : v(count) == 10 ? v(open10) : v(count) == 11 ? v(open11) : v(open12)
Bfb     fb      0       V = {vdd} * (1 + v(norm)) / 2 * v(open)

.end
