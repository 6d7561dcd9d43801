Oscillator bench measurements on a source of known frequency
* ==============================================================================
*  vco_bands.sp              ph0 of known frequency at every tuning point
* ==============================================================================
* ph0 is a sine whose phase integrates a table of frequencies that changes at
* the point boundaries of the bench's schedule. A chirp can be added over the
* last 7 ns before one boundary (tb). The bias-chain noise step sees a
* divider of two 1 kOhm resistors from vctrl to vbn, named as a filter
* resistor and a band leg of the oscillator bias.

.param vdd = 1.2

* point schedule, as in the bench
.param t0  = 2n
.param t1  = {t0 + 16n}
.param t2  = {t1 + 14.5n}
.param t3  = {t2 + 30n}
.param t4  = {t3 + 17.5n}
.param t5  = {t4 + 16n}
.param t6  = {t5 + 12n}
.param t7  = {t6 + 13.2n}
.param t8  = {t7 + 10.8n}
.param t9  = {t8 + 13.6n}
.param t10 = {t9 + 13.7n}
.param t11 = {t10 + 10.2n}
.param t12 = {t11 + 10.7n}
.csparam t0 = {t0} t1 = {t1} t2 = {t2} t3 = {t3} t4 = {t4} t5 = {t5} t6 = {t6}
.csparam t7 = {t7} t8 = {t8} t9 = {t9} t10 = {t10} t11 = {t11} t12 = {t12}
.param stop = {t12 + 1.5n}

* frequencies (MHz) of each band at the bottom, middle and top of the window
.param f00 = 350
.param f01 = 400
.param f02 = 460
.param f10 = 420
.param f11 = 480
.param f12 = 545
.param f20 = 500
.param f21 = 570
.param f22 = 650
.param f30 = 590
.param f31 = 670
.param f32 = 770

* chirp (MHz) reached at the boundary tb
.param chirp = 0
.param tb    = t5
.param jump  = 1p

* ------------------------------------------------------------------------------
*  ph0
* ------------------------------------------------------------------------------
* The bench visits bands 0 and 2 from the top of the window and bands 1 and 3
* from the bottom. The table starts at zero, so the phase starts at zero in
* the operating point.

Vfreq   table   0       PWL(0 0  {jump} {f02}
+ {t1} {f02}  {t1 + jump} {f01}  {t2} {f01}  {t2 + jump} {f00}
+ {t3} {f00}  {t3 + jump} {f10}  {t4} {f10}  {t4 + jump} {f11}
+ {t5} {f11}  {t5 + jump} {f12}  {t6} {f12}  {t6 + jump} {f22}
+ {t7} {f22}  {t7 + jump} {f21}  {t8} {f21}  {t8 + jump} {f20}
+ {t9} {f20}  {t9 + jump} {f30}  {t10} {f30}  {t10 + jump} {f31}
+ {t11} {f31}  {t11 + jump} {f32} )
Vchirp  hertz   table   PWL(0 0  {tb - 7n} 0  {tb} {chirp}  {tb + jump} 0)

* phase in cycles: 1 mA per MHz into 1 nF
Gphase  0       phase   hertz   0       1m
Cphase  phase   0       1n
Rphase  phase   0       1T

Vdd     vdd     0       {vdd}
Bph0    ph0     0       V = {vdd} / 2 * (1 - cos(2 * pi * v(phase)))

* ------------------------------------------------------------------------------
*  Noise step
* ------------------------------------------------------------------------------

.subckt segment a b
r1      a       b       1k
.ends

.subckt vco_bias vctrl vbn
xrf     vctrl   vbn     segment
xrl0    vbn     0       segment
.ends

.subckt ring vctrl
xbias   vctrl   vbn     vco_bias
.ends

Vctrl   vctrl   0       DC 0.6 AC 1
Vband1  band1   0       0
Vband0  band0   0       0
xring   vctrl   ring

.tran 5p {stop} 0 22p

.end
