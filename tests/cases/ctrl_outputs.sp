Co-simulation bench measurements on controller outputs of known timing
* ==============================================================================
*  ctrl_outputs.sp           controller outputs as sources
* ==============================================================================
* Each output moves at a time of its own, 50 ps edges, and the codes hold
* from the start. code_a and code_b give the register and output bits.

.param vdd    = 1.2
.param lock   = 1
.param code_a = 1
.param code_b = 0
.param edge   = 50p

Vdd     vdd      0  {vdd}

* ------------------------------------------------------------------------------
*  Sequence
* ------------------------------------------------------------------------------

Vpd      pd       0  PWL(0 {vdd}  300n {vdd}  {300n + edge} 0)
Vpreset  preset   0  PWL(0 0  200n 0  {200n + edge} {vdd}  1300n {vdd}  {1300n + edge} 0)
Vpump    pump_en  0  PWL(0 0  2255n 0  {2255n + edge} {vdd})
Vlock    lock     0  PWL(0 0  2895n 0  {2895n + edge} {lock * vdd}  3135n {lock * vdd}  {3135n + edge} 0)
Vbw      bw_wide  0  PWL(0 {vdd}  2915n {vdd}  {2915n + edge} 0  3140n 0  {3140n + edge} {vdd})

* ------------------------------------------------------------------------------
*  Codes
* ------------------------------------------------------------------------------
* code_a sets level 2, band 1, N code 6, scale 1, status 0x2d and no
* calibration failure; code_b sets level 1, band 2, N code 3, scale 2,
* status 0xb4 and a calibration failure.

Vlevel1   level1   0  {code_a * vdd}
Vlevel0   level0   0  {code_b * vdd}
Vband1    band1    0  {code_b * vdd}
Vband0    band0    0  {code_a * vdd}
Vdiv2     div2     0  {code_a * vdd}
Vdiv1     div1     0  {vdd}
Vdiv0     div0     0  {code_b * vdd}
Vscale1   scale1   0  {code_b * vdd}
Vscale0   scale0   0  {code_a * vdd}
Vcal      cal_fail 0  {code_b * vdd}
Vrdata7   rdata7   0  {code_b * vdd}
Vrdata6   rdata6   0  0
Vrdata5   rdata5   0  {vdd}
Vrdata4   rdata4   0  {code_b * vdd}
Vrdata3   rdata3   0  {code_a * vdd}
Vrdata2   rdata2   0  {vdd}
Vrdata1   rdata1   0  0
Vrdata0   rdata0   0  {code_a * vdd}

.tran 20p 3.5u 0 400p

.end
