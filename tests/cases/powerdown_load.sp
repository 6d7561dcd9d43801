Power-down bench measurements on a load of known current
* ==============================================================================
*  powerdown_load.sp         core supply with a steady and a pulsed load
* ==============================================================================
* The core draws load, which can creep up by a share over the record, and
* 100 uA pulses 2 ns wide (2.01 ns of charge with their edges) every 20 ns,
* 10.05 uA on average.

.param vdd   = 1.2
.param load  = 20u
.param creep = 0
.param stop  = 505n

Vcore   vdd       0     {vdd}
Iload   vdd       0     PWL(0 {load}  105n {load}  505n {load * (1 + creep)})
Ipulse  vdd       0     PULSE(0 100u 5n 10p 10p 2n 20n)

.tran 0.5n {stop} 0 0.5n

.end
