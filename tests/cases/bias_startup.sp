Bias bench measurements on sources of known start-up
* ==============================================================================
*  bias_startup.sp           supply ramp, bias currents and ring swing
* ==============================================================================
* The tail and reference currents jump to their final values at tail_at and
* ref_at, and the start-up window closes at window_at. The tail current can
* creep up by a share over the last 90 ns, carry a 50 MHz ripple of a
* share from tail_at on, or start a share (settle) below its final value
* and approach it with the time constant tau, as the filtered legs do. The ring's stage 0 swings as a 500 MHz square whose
* amplitude steps from zero to amplitude at ring_at. A dead ring holds a
* difference of 5 mV instead, fixed (dead = 1) or following the supply
* (dead = 2).

.param vdd       = 1.2
.param ramp      = 100n
.param tend      = 450n
.param tail      = 100u
.param reference = 20u
.param tail_at   = 195n
.param ref_at    = 180n
.param window_at = 160n
.param ring_at   = 201.5n
.param amplitude = 0.2
.param creep     = 0
.param ripple    = 0
.param settle    = 0
.param tau       = 1u
.param dead      = 0
.param jump      = 1p

Vdd     vdd     0       PWL(0 0  {ramp} {vdd})

* ------------------------------------------------------------------------------
*  Bias currents and window
* ------------------------------------------------------------------------------

Itail   0       tail    PWL(0 0  {tail_at} 0  {tail_at + jump} {tail})
Icreep  0       tail    PWL(0 0  {tend - 90n} 0  {tend} {tail * creep})
Iripple 0       tail    SIN(0 {tail * ripple} 50meg {tail_at})
Bsettle 0       tail    I = -{tail * settle} * exp(-(time - {tail_at}) / {tau}) * u(time - {tail_at})
vtail   tail    0       0
Iref    0       ref     PWL(0 0  {ref_at} 0  {ref_at + jump} {reference})
vprobe  ref     0       0

Vwindow xring.xbias.su 0 PWL(0 0  {ramp} {vdd}  {window_at} {vdd}  {window_at + jump} 0)

* ------------------------------------------------------------------------------
*  Ring stage 0
* ------------------------------------------------------------------------------

Vsquare square  0       PULSE(-1 1 0 10p 10p 0.99n 2n)
Vlevel  level   0       PWL(0 0  {ring_at} 0  {ring_at + jump} {amplitude})
.if (dead == 1)
Ba1     xring.a1 0      V = 0.6 + 2.5m
Bb1     xring.b1 0      V = 0.6 - 2.5m
.elseif (dead == 2)
Ba1     xring.a1 0      V = (0.5 + 2.5m / {vdd}) * v(vdd)
Bb1     xring.b1 0      V = (0.5 - 2.5m / {vdd}) * v(vdd)
.else
Ba1     xring.a1 0      V = 0.6 + v(level) * v(square)
Bb1     xring.b1 0      V = 0.6 - v(level) * v(square)
.endif

.tran 20p {tend} 0 60p

.end
