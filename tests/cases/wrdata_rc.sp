wrdata table for the measurement tests
* ==============================================================================
*  wrdata_rc.sp              RC low-pass and supply load, wrdata
* ==============================================================================

V1    in  0   PULSE(0 1.2 1n 80p 80p 4n 10n)
R1    in  out 1k
C1    out 0   1p
Vdd   vdd 0   1.2
Rload vdd 0   10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 12n 0 100p
wrdata wrdata_rc.txt v(in) v(out) i(v1) i(vdd)
.endc

.end
