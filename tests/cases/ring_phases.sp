Ring bench measurements on eight pulse phases
* ==============================================================================
*  ring_phases.sp            eight phases of known spacing
* ==============================================================================
* Every phase is a pulse of the same period, delayed by its eighth of the
* period. The rising edge of phase moved comes shift later and that of phase
* second other later, while their falling edges stay, so that a measure of
* the wrong edge reads no error. Phase dead stays low.

.param vdd    = 1.2
.param freq   = 594e6
.param start  = 0.3n
.param moved  = 3
.param shift  = 7p
.param second = -1
.param other  = 0
.param dead   = -1
.param stop   = 10.7n
.param edge   = 50p

.func delay(k) {start + k / (8 * freq) + (k == moved ? shift : 0) + (k == second ? other : 0)}
.func level(k) {k == dead ? 0 : vdd}
.func width(k) {0.5 / freq - edge - (k == moved ? shift : 0) - (k == second ? other : 0)}

Vdd     vdd     0       {vdd}
Vctrl   vctrl   0       0.6

Vph0    ph0     0       PULSE(0 {level(0)} {delay(0)} {edge} {edge} {width(0)} {1 / freq})
Vph1    ph1     0       PULSE(0 {level(1)} {delay(1)} {edge} {edge} {width(1)} {1 / freq})
Vph2    ph2     0       PULSE(0 {level(2)} {delay(2)} {edge} {edge} {width(2)} {1 / freq})
Vph3    ph3     0       PULSE(0 {level(3)} {delay(3)} {edge} {edge} {width(3)} {1 / freq})
Vph4    ph4     0       PULSE(0 {level(4)} {delay(4)} {edge} {edge} {width(4)} {1 / freq})
Vph5    ph5     0       PULSE(0 {level(5)} {delay(5)} {edge} {edge} {width(5)} {1 / freq})
Vph6    ph6     0       PULSE(0 {level(6)} {delay(6)} {edge} {edge} {width(6)} {1 / freq})
Vph7    ph7     0       PULSE(0 {level(7)} {delay(7)} {edge} {edge} {width(7)} {1 / freq})

.tran 5p {stop} 0 33p

.end
