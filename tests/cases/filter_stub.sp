Model filter readback on a filter of known values
* ==============================================================================
*  filter_stub.sp            ideal filter for the model's filter deck
* ==============================================================================
* The filter deck's sources drive these in place of the kit buffers and
* spora_lpf. The AC filter is rn in series with c1, shunted by c2, and wide
* mode puts rw in parallel with rn. The preset filter gives the level that
* its inputs select, and the step filter follows its target through rup or
* rdown into c1 + c2.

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

Rn         va      mid     {rn}
Cone       mid     0       {c1}
Ctwo       va      0       {c2}
Bwide      va      mid     I = v(wsrc) > {vdd / 2} ? v(va, mid) / {rw} : 0

Bvb        vb      0       V = v(l1src) > {vdd / 2} ? (v(l0src) > {vdd / 2} ? {level3} : {top})
+                                                 : (v(l0src) > {vdd / 2} ? {middle} : {bottom})

Btarget    target  0       V = {bottom} + ({top} - {bottom}) * v(l1csrc) / {vdd}
Bpreset    0       vc      I = (v(target) - v(vc)) / (v(target) > v(vc) ? {rup} : {rdown})
Cpreset    vc      0       {c1 + c2}

.end
