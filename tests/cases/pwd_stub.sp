PWD bench measurements on a detector stub of known thresholds
* ==============================================================================
*  pwd_stub.sp               PFD and PWD replaced by ideal thresholds
* ==============================================================================
* The phase error is the area between the reference and feedback sources over
* vdd, integrated on 1 pF over the first 8 ns of every 20 ns cycle, which
* hold the rising edges of the whole run, so node lead holds it in ps until
* it is cleared 16 ns into the cycle. quiet is high while the error lies
* inside (-quiet_lag, quiet_lead) and wide while it lies outside (-wide_lag,
* wide_lead), all in ps (lead: reference first). With late above zero both
* outputs reach the bench that much later, through ideal delay lines.

.param vdd        = 1.2
.param quiet_lead = 93
.param quiet_lag  = 120
.param wide_lead  = 290
.param wide_lag   = 330
.param late       = 0

* ------------------------------------------------------------------------------
*  Clocks, as in the bench
* ------------------------------------------------------------------------------

Vdd     vdd       0     {vdd}
Vref    ref_src   0     PULSE(0 {vdd} 1n 60p 60p 9.94n 20n)
Vfb     fb_src    0     PULSE(0 {vdd} 1n 60p 60p 9.94n 20n)
Vclk    clk       0     PULSE(0 {vdd} 1n 60p 60p 9.94n 20n)

* ------------------------------------------------------------------------------
*  Detector
* ------------------------------------------------------------------------------

Vrising rising    0     PULSE(0 1 0 1p 1p 8n 20n)
Vclear  clear     0     PULSE(0 1 16n 1p 1p 3n 20n)
Blead   0         lead  I = v(rising) * (v(ref_src) - v(fb_src)) / {vdd} - v(clear) * v(lead) / 100
Clead   lead      0     1p
Rlead   lead      0     1T

Bquiet  quiet_now 0     V = v(lead) < {quiet_lead} && v(lead) > {-quiet_lag} ? {vdd} : 0
Bwide   wide_now  0     V = v(lead) > {wide_lead} || v(lead) < {-wide_lag} ? {vdd} : 0

.if (late > 0)
Tquiet  quiet_now 0     quiet_far 0  z0=50 td={late}
Rquiet  quiet_far 0     50
Twide   wide_now  0     wide_far  0  z0=50 td={late}
Rwide   wide_far  0     50
Equiet  quiet     0     quiet_far 0  1
Ewide   wide      0     wide_far  0  1
.else
Equiet  quiet     0     quiet_now 0  1
Ewide   wide      0     wide_now  0  1
.endif

.options num_threads=1

.end
