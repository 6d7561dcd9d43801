SPORA mode switch kick, charge reaching the filter when wide falls at lock
* ==============================================================================
*  mode_kick.sp              filter charge from the switch to narrow mode
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_pfd.spice
.include ../build/netlist/spora_pwd.spice
.include ../build/netlist/spora_cp.spice
.include ../build/netlist/spora_lpf.spice
.include ../spice/spora_core.spice

* kit models and cells for hand runs (signoff supplies its own)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2

.options num_threads=1 trtol=1

.param period = 20n
.param edge   = 60p
.param start  = 5n
.param switch = {start + 1.5 * period}
.param middle = {vdd / 2}

* ------------------------------------------------------------------------------
*  Supply and controls
* ------------------------------------------------------------------------------
* Pumps on, preset off, scale code 0. wide falls at the second falling edge of
* the reference, where the controller's flop changes it.

Vdd     vdd       0     {vdd}
Vpd     pd        0     0
Ven     en        0     {vdd}
Vpre    preset    0     0
Vl1     level1    0     0
Vl0     level0    0     0
Vs1     scale1    0     0
Vs0     scale0    0     0
Vwide   swide     0     PWL(0 {vdd} {switch} {vdd} {switch + edge} 0)
Rwide   swide     wide_in  1k
xbwide  wide      wide_in  vdd 0  sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Reference and feedback in phase
* ------------------------------------------------------------------------------

Vref    sref      0     PULSE(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
Vfb     sfb       0     PULSE(0 {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
Rref    sref      ref_in   1k
Rfb     sfb       fb_in    1k
xbref   ref       ref_in   vdd 0  sg13g2_buf_2
xbfb    fb        fb_in    vdd 0  sg13g2_buf_2

* ------------------------------------------------------------------------------
*  Pump path and its loads
* ------------------------------------------------------------------------------
* The filter starts charged to mid-window, a lock-like vctrl. The oscillator's
* vctrl input and its bias input are stood in for by 50 fF and a PMOS diode.

xpath   ref fb pd en wide preset level1 level0 scale1 scale0 up dn quiet wpulse vctrl ib_vco vdd 0
+       spora_pump_path
xvin    vctrl     0     cparasitic c=50f
xvbias  ib_vco ib_vco vdd vdd  sg13_lv_pmos w=8u l=2u ng=2

.ic v(vctrl)={middle} v(xpath.xlpf.r1)={middle} v(xpath.xlpf.rb1)={middle} v(xpath.xlpf.rb2)={middle}
+ v(xpath.xlpf.vc1)={middle} v(xpath.xpfd.q_up)=0 v(xpath.xpfd.q_dn)=0

* A copy of the filter in narrow mode, held at mid-window, gives C1 and C2
* from its admittance: C2 at 1 GHz, where C1 is a short, and C1 + C2 at 10 kHz.
Vcal    cal       0     dc {middle} ac 1
xcal    0 0 0 0 cal vdd 0  spora_lpf

* ------------------------------------------------------------------------------
*  Runs
* ------------------------------------------------------------------------------
* The reference run stays in narrow mode from its own operating point, so the
* difference of the two runs holds the kick of the switch and not the two
* modes' different charge at zero phase error. It repeats every reference
* period, so it runs two periods past the switch time and benches/mode_kick.py
* scales them to the 200 ns window. The script reads mode_switch.txt,
* mode_narrow.txt and mode_filter.txt.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

tran 20p 237n 0 400p
wrdata mode_switch.txt v(wide) v(vctrl) v(xpath.xlpf.vc1) v.xpath.vprobe#branch

alter @vwide[pwl] = [ 0 0 1e-6 0 ]
tran 20p 77n 0 400p
wrdata mode_narrow.txt v(wide) v(vctrl) v(xpath.xlpf.vc1) v.xpath.vprobe#branch

ac lin 1 1G 1G
let c2 = imag(-i(Vcal)) / (2 * pi * 1e9)
set shunt = "$&c2"
echo "c2 = $shunt" > mode_filter.txt
ac lin 1 10k 10k
let c1 = imag(-i(Vcal)) / (2 * pi * 1e4) - $shunt
echo "c1 = $&c1" >> mode_filter.txt
.endc

.end
