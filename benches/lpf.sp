SPORA loop filter resistance, capacitance, preset levels and preset settling
* ==============================================================================
*  lpf.sp                    loop filter R, C, preset levels and settling
* ==============================================================================

.include ../build/netlist/spora_lpf.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param edge = 80p

* ------------------------------------------------------------------------------
*  Supply and control drivers
* ------------------------------------------------------------------------------

Vdd        vdd     0       {vdd}

* filter for the AC runs: wide from a static source
Vwa        swa     0       0
Rwa        swa     wa_in   1k
xbwa       wa      wa_in   vdd 0  sg13g2_buf_2

* filter for the preset levels: preset on, level from static sources
Vpb        spb     0       {vdd}
Vl1b       sl1b    0       0
Vl0b       sl0b    0       0
Rpb        spb     pb_in   1k
Rl1b       sl1b    l1b_in  1k
Rl0b       sl0b    l0b_in  1k
xbpb       pb      pb_in   vdd 0  sg13g2_buf_2
xbl1b      l1b     l1b_in  vdd 0  sg13g2_buf_2
xbl0b      l0b     l0b_in  vdd 0  sg13g2_buf_2

* filter for the settling run: level goes top, bottom, top
Vl1c       sl1c    0       PWL(0 {vdd} 0.2u {vdd} {0.2u + edge} 0 2.2u 0 {2.2u + edge} {vdd})
Rl1c       sl1c    l1c_in  1k
xbl1c      l1c     l1c_in  vdd 0  sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Filters and their loads
* ------------------------------------------------------------------------------
* Each vctrl carries 50 fF for the pump output and the oscillator input.

Vac        va      0       dc {vdd / 2} ac 1
xlpfa      wa 0 0 0 va vdd 0  spora_lpf

xlpfb      0 pb l1b l0b vb vdd 0  spora_lpf
xloadb     vb      0       cparasitic c=50f

xlpfc      0 pb l1c 0 vc vdd 0  spora_lpf
xloadc     vc      0       cparasitic c=50f

* ------------------------------------------------------------------------------
*  Measurements
* ------------------------------------------------------------------------------
* The series resistance is the real part of 1 / (Y - jwC2) at 2 MHz, with the
* shunt capacitance C2 taken from the admittance at 1 GHz, where C1 is a short.
* C1 is taken from the admittance at 10 kHz, less C2. Settling is the last time
* that vctrl is more than 1 % away from the tap it is heading for.

.control
op
let supply = v(vdd)
set vs = "$&supply"

ac lin 1 1G 1G
let c2_narrow = imag(-i(Vac)) / (2 * pi * 1e9)
set c2n = "$&c2_narrow"
ac lin 1 2Meg 2Meg
let zs = 1 / (-i(Vac) - j(2 * pi * 2e6 * $c2n))
let r_narrow_kohm = real(zs) / 1e3
set rn = "$&r_narrow_kohm"
ac lin 1 10k 10k
let c1_total = imag(-i(Vac)) / (2 * pi * 1e4)
let c1_pf = (c1_total - $c2n) * 1e12
set c1 = "$&c1_pf"

alter Vwa dc = $vs
ac lin 1 1G 1G
let c2_wide = imag(-i(Vac)) / (2 * pi * 1e9)
set c2w = "$&c2_wide"
ac lin 1 2Meg 2Meg
let zw = 1 / (-i(Vac) - j(2 * pi * 2e6 * $c2w))
let r_wide_kohm = real(zw) / 1e3
set rw = "$&r_wide_kohm"

* preset levels: 0 bottom, 1 middle, 2 top, 3 middle
op
let v_bottom = v(vb)
set vbot = "$&v_bottom"
alter Vl0b dc = $vs
op
let v_middle = v(vb)
set vmid = "$&v_middle"
alter Vl1b dc = $vs
op
let v_level3 = v(vb)
set vlv3 = "$&v_level3"
alter Vl0b dc = 0
op
let v_top = v(vb)
set vtop = "$&v_top"

* settling from top to bottom and back
* A step that does not settle within its 2 us finds no crossing and leaves
* its time at -1, which would otherwise lose to the other step.
tran 1n 4.2u 0 5n
let down = abs(v(vc) - $vbot) / $vbot
let up = abs(v(vc) - $vtop) / $vtop
let t_down = -1
let t_up = -1
meas tran t_down when down=0.01 cross=last from=0.2u to=2.2u
meas tran t_up when up=0.01 cross=last from=2.2u to=4.2u
let settle_down = t_down - 0.2e-6
let settle_up = t_up - 2.2e-6
let settle = vector(2)
let settle[0] = settle_down
let settle[1] = settle_up
let preset_settle_us = vecmax(settle) * 1e6
let preset_settled = (t_down gt 0) and (t_up gt 0)
let c2_pf = $c2n * 1e12

echo "r_narrow_kohm = $rn"
echo "r_wide_kohm = $rw"
echo "c1_pf = $c1"
echo "c2_pf = $&c2_pf"
echo "v_bottom = $vbot"
echo "v_middle = $vmid"
echo "v_top = $vtop"
echo "v_level3 = $vlv3"
if preset_settled
  echo "preset_settle_us = $&preset_settle_us"
else
  echo "preset does not settle within 2 us: preset_settle_us not given"
end
.endc

.end
