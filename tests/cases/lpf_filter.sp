Loop filter bench measurements on a filter of known values
* ==============================================================================
*  lpf_filter.sp             series R and C1 with shunt C2, ideal presets
* ==============================================================================
* The AC filter is rn in series with c1, shunted by c2, and wide mode puts rw
* in parallel with rn. The preset filter gives the level that its inputs
* select. The settling filter follows its preset target through rup or rdown
* into c1 + c2, so a step settles to 1 % of the level in ln(0.5 / 0.0035)
* time constants going down and ln(0.5 / 0.0085) going up.

.param vdd    = 1.2
.param rn     = 10k
.param rw     = 3.5k
.param c1     = 60p
.param c2     = 4p
.param bottom = 0.35
.param middle = 0.6
.param top    = 0.85
.param level3 = 0.62
.param rup    = 2k
.param rdown  = 2k
.param edge   = 80p

Vdd        vdd     0       {vdd}

* ------------------------------------------------------------------------------
*  Controls, as in the bench
* ------------------------------------------------------------------------------

Vwa        swa     0       0
Vpb        spb     0       {vdd}
Vl1b       sl1b    0       0
Vl0b       sl0b    0       0
Vl1c       sl1c    0       PWL(0 {vdd} 0.2u {vdd} {0.2u + edge} 0 2.2u 0 {2.2u + edge} {vdd})

* ------------------------------------------------------------------------------
*  Filters
* ------------------------------------------------------------------------------

Vac        va      0       dc {vdd / 2} ac 1
Rn         va      mid     {rn}
Cone       mid     0       {c1}
Ctwo       va      0       {c2}
Bwide      va      mid     I = v(swa) > {vdd / 2} ? v(va, mid) / {rw} : 0

Bvb        vb      0       V = v(sl1b) > {vdd / 2} ? (v(sl0b) > {vdd / 2} ? {level3} : {top})
+                                                : (v(sl0b) > {vdd / 2} ? {middle} : {bottom})

Btarget    target  0       V = {bottom} + ({top} - {bottom}) * v(sl1c) / {vdd}
Bpreset    0       vc      I = (v(target) - v(vc)) / (v(target) > v(vc) ? {rup} : {rdown})
Cpreset    vc      0       {c1 + c2}

.end
