Model detector readback on a PFD and PWD stub of known timing
* ==============================================================================
*  detector_stub.sp          ideal PFD and PWD for the model's detector deck
* ==============================================================================
* The detector deck's sources drive these in place of the kit buffers, the
* PFD, the PWD and the pump. up and dn rise with their inputs and fall reset
* after the later of the two, dn skew later still, through ideal delay
* lines. The phase error is the area between the reference and feedback
* sources over vdd, integrated on 1 pF over the first 8 ns of every 20 ns
* cycle and cleared 16 ns into it, so node lead holds it in ps. quiet is
* high while the error lies below quiet_error and wpulse while it lies above
* wide_error, both in ps.

.param vdd         = 1.2
.param reset       = 180p
.param skew        = 0
.param quiet_error = 93
.param wide_error  = 290
.param stuck       = 0

* ------------------------------------------------------------------------------
*  PFD
* ------------------------------------------------------------------------------

* The delay lines get small rel and abs so that they set breakpoints at the
* delayed edges. With the defaults the widths read 8 ps long.
Eclk    clk       0     clksrc  0  1
Bboth   both      0     V = min(v(refsrc), v(fbsrc))
Tup     both      0     up_far  0  z0=50 td={reset} rel=1e-3 abs=1e-3
Rup     up_far    0     50
Tdn     both      0     dn_far  0  z0=50 td={reset + skew} rel=1e-3 abs=1e-3
Rdn     dn_far    0     50
Bup     up        0     V = min(v(refsrc), {vdd} - v(up_far))
Bdn     dn        0     V = min(v(fbsrc), {vdd} - v(dn_far))

* ------------------------------------------------------------------------------
*  PWD
* ------------------------------------------------------------------------------

Vrising rising    0     PULSE(0 1 0 1p 1p 8n 20n)
Vclear  clear     0     PULSE(0 1 16n 1p 1p 3n 20n)
Blead   0         lead  I = v(rising) * (v(refsrc) - v(fbsrc)) / {vdd} - v(clear) * v(lead) / 100
Clead   lead      0     1p
Rlead   lead      0     1T

Bquiet  quiet     0     V = v(lead) < {quiet_error} && {stuck} == 0 ? {vdd} : 0
Bwide   wpulse    0     V = v(lead) > {wide_error} ? {vdd} : 0

.end
