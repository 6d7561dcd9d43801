SPORA feedback divider count from a phase buffer, N = 8 to 12
* ==============================================================================
*  divider.sp                feedback divider ratio, N = 8 to 12
* ==============================================================================

.include ../build/netlist/spora_bias.spice
.include ../build/netlist/spora_vco_bias.spice
.include ../build/netlist/spora_vco_cell.spice
.include ../build/netlist/spora_phase_buffer.spice
.include ../build/netlist/spora_tspc23.spice
.include ../spice/spora_ring.spice
.include ../spice/spora_divider.spice
.include ../spice/spora_sampler_load.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param margin = 0.35

Vdd        vdd     0       {vdd}

* ------------------------------------------------------------------------------
*  Ring at the top of band 3
* ------------------------------------------------------------------------------
* It sets the corner's highest frequency and the drive's swing. It is left out
* of the divider runs (ring = 0), where it would double their time. Its phase
* buffers drive nothing, since their load does not reach the ring.

.param ring = 1
.if (ring == 1)
Vtop       vtop    0       {vdd - margin}
xbias      0 ib_cp ib_vco vdd 0  spora_bias
xcpload    ib_cp ib_cp vdd vdd  sg13_lv_pmos w=8u l=2u ng=2
xring      vtop vdd vdd 0 ib_vco r0 r1 r2 r3 r4 r5 r6 r7 vdd 0  spora_ring
.ic v(xring.a0)={0.70 * vdd} v(xring.b0)={0.99 * vdd} v(xring.a1)={0.70 * vdd} v(xring.b1)={0.99 * vdd}
.ic v(xring.a2)={0.70 * vdd} v(xring.b2)={0.99 * vdd} v(xring.a3)={0.99 * vdd} v(xring.b3)={0.70 * vdd}
.endif

* ------------------------------------------------------------------------------
*  Phase buffer, its sampler load and the divider
* ------------------------------------------------------------------------------
* The buffer takes a differential sine with the ring's own swing and common
* mode through 1 kOhm. The sources are silent during the ring run.

Vinp       sp      0       SIN(0.6 0 1e9 0 0 -90)
Vinn       sn      0       SIN(0.6 0 1e9 0 0 90)
Rinp       sp      inp     1k
Rinn       sn      inn     1k
xphase     inp inn clk bvbn vdd 0  spora_phase_buffer

* The buffer's tail mirrors vbn, here from an oscillator bias of its own at
* the top of band 3, since the ring is left out of the divider runs.
Vbtop      bvtop   0       {vdd - margin}
xbbias     0 bib_cp bib_vco vdd 0  spora_bias
xbcpload   bib_cp bib_cp vdd vdd  sg13_lv_pmos w=8u l=2u ng=2
xbvcobias  bvtop vdd vdd 0 bib_vco bvbp bvbn vdd 0  spora_vco_bias
xload      clk vdd 0  spora_sampler_load

Vp2        p2      0       0
Vp1        p1      0       0
Vp0        p0      0       0
xdut       clk p2 p1 p0 fb vdd 0  spora_divider

* PFD flop clock pin and its wire
xfb_wire   fb      0       cparasitic c=5f
xpfd       pfd_q pfd_qn fb pfd_q vdd vdd 0  sg13g2_dfrbp_1

* The chain starts in the state that it passes through three clk cycles before
* fb rises, the same for every N, where every cell clock is low.
.ic v(xdut.xcell0.state_b)={vdd} v(xdut.xcell0.mod_b)={vdd}
.ic v(xdut.xcell1.state_b)={vdd} v(xdut.xcell1.mod_b)={vdd}
.ic v(xdut.xcell2.state_b)=0     v(xdut.xcell2.mod_b)={vdd}

.control
set num_threads=1

* Vectors made before the first run belong to no run's plot and so keep
* their values through the later runs.
let supply = 0
let half = 0
let common = 0
let swing = 0
let fast = 0
let ratio_error = 0
let count_error = 0
let period = 0
let step = 0
let stop = 0
let level2 = 0
let level1 = 0
let level0 = 0
let index = 0
let crossing = 0
let edge = 0
let edges = vector(3)
let cycles = vector(2)
let ratio = 0
let worst = 0
let counted = 0

* ------------------------------------------------------------------------------
*  Highest frequency and ring swing
* ------------------------------------------------------------------------------
* Four periods after 6 ns of settling. 20 ps steps keep 50 a cycle up to 1 GHz.

tran 20p 14n 0 20p
let supply = v(vdd)[0]
let half = 0.5 * supply
let ring_t1 = 0
let ring_t5 = 0
meas tran ring_t1 when v(r0)=$&half rise=1 from=6n
meas tran ring_t5 when v(r0)=$&half rise=5 from=6n
meas tran ring_high max v(xring.a1) from=6n
meas tran ring_low min v(xring.a1) from=6n
let fast = 1.05 * 4 / (ring_t5 - ring_t1)
let common = (ring_high + ring_low) / 2
let swing = (ring_high - ring_low) / 2
let ring_mhz = fast / 1.05e6
echo "ring_top_mhz = $&ring_mhz"
echo "drive_swing_v = $&swing"
echo "drive_common_v = $&common"
alterparam ring = 0
reset

* ------------------------------------------------------------------------------
*  Ratio at each N, at 1.05 times the highest frequency and at 300 MHz
* ------------------------------------------------------------------------------
* The first feedback period, which holds the initial state and the start of
* the drive, is left out. The next two are judged each on its own, in
* count and in ratio, so a drifting or unsettled record shows as its worst
* period. The edges are cleared before each measure, so a missing edge
* (a record cut short or a miscount) shows as a large error.

* The limit allows 3.3 ps on one 300 MHz period. With a step of period / 50
* alone, single periods read up to 10.6 ps off at 300 MHz (ss) and 4.8 ps
* at 880 MHz (ff), against 0.3 ps with a 2 ps step. trtol = 0.5 makes the
* step follow the fb edge and holds a period to about 0.5 ps.
option trtol=0.5

set suffix = _fast
foreach frequency $&fast 300e6
  alter @vinp[sin] = [ $&common $&swing $frequency 0 0 -90 ]
  alter @vinn[sin] = [ $&common $&swing $frequency 0 0 90 ]
  foreach n 8 9 10 11 12
    let level2 = floor(($n - 8) / 4) * supply
    let level1 = floor(($n - 8 - 4 * floor(($n - 8) / 4)) / 2) * supply
    let level0 = ($n - 8 - 2 * floor(($n - 8) / 2)) * supply
    alter vp2 dc = $&level2
    alter vp1 dc = $&level1
    alter vp0 dc = $&level0

    let period = 1 / $frequency
    let step = period / 50
    let stop = (3 * $n + 5) * period
    tran $&step $&stop 0 $&step

    let index = 0
    while index < 3
      let crossing = index + 2
      let edge = 0
      meas tran edge when v(fb)=$&half rise=$&crossing
      let edges[index] = edge
      let index = index + 1
    end

    let cycles[0] = (edges[1] - edges[0]) / period
    let cycles[1] = (edges[2] - edges[1]) / period
    let ratio = (edges[2] - edges[0]) / (2 * period)
    let worst = vecmax(abs(cycles - $n))
    echo "ratio_n$n$suffix = $&ratio"
    echo "worst_period_n$n$suffix = $&worst"

    if worst > ratio_error
      let ratio_error = worst
    end
    let counted = vecmax(abs(floor(cycles + 0.5) - $n))
    if counted > count_error
      let count_error = counted
    end
  end
  set suffix = _slow
end

echo "ratio_error = $&ratio_error"
echo "max_count_error = $&count_error"
.endc

.end
