SPORA feedback divider count at 750 and 300 MHz
* ==============================================================================
*  divider.sp                feedback divider ratio, N = 8 to 12
* ==============================================================================

.include ../build/netlist/spora_tspc23.spice
.include ../spice/spora_divider.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param fclk = 750e6
.param p2   = 0
.param p1   = 0
.param p0   = 0

* ------------------------------------------------------------------------------
*  Supply and clock
* ------------------------------------------------------------------------------

Vdd        vdd     0       {vdd}
Vclk       source  0       PULSE(0 {vdd} 0.2n 80p 80p {0.5/fclk - 80p} {1/fclk})
Rclk       source  clk_in  1k
xdrive1    clk_a   clk_in  vdd 0  sg13g2_buf_4
xdrive2    clk     clk_a   vdd 0  sg13g2_buf_4

* ph0 wire, about 80 ps edges at tt
xclk_wire  clk     0       cparasitic c=40f

* ------------------------------------------------------------------------------
*  Divider and its load
* ------------------------------------------------------------------------------

Vp2        p2      0       {p2 * vdd}
Vp1        p1      0       {p1 * vdd}
Vp0        p0      0       {p0 * vdd}
xdut       clk p2 p1 p0 fb vdd 0  spora_divider

* PFD flop clock pin and its wire
xfb_wire   fb      0       cparasitic c=5f
xpfd       pfd_q pfd_qn fb pfd_q vdd vdd 0  sg13g2_dfrbp_1

* The chain is started by .ic in the state that it passes through three clk
* cycles before fb rises, which is the same for every N. Every cell clock is
* low there, so the state is complete and no start-up cycles are simulated.
.ic v(xdut.xcell0.state_b)={vdd} v(xdut.xcell0.mod_b)={vdd}
.ic v(xdut.xcell1.state_b)={vdd} v(xdut.xcell1.mod_b)={vdd}
.ic v(xdut.xcell2.state_b)=0     v(xdut.xcell2.mod_b)={vdd}

* ------------------------------------------------------------------------------
*  Ratio at each N and clock frequency
* ------------------------------------------------------------------------------
* Each of the three measured periods is rounded and compared with N on its own.

.control
let ratio_error = 0
let count_error = 0

foreach mhz 750 300
  set suffix = _$mhz
  foreach n 8 9 10 11 12
    let code = $n - 8
    let bit2 = floor(code / 4)
    let bit1 = floor((code - 4 * bit2) / 2)
    let bit0 = code - 4 * bit2 - 2 * bit1
    let frequency = $mhz * 1e6
    alterparam fclk = $&frequency
    alterparam p2 = $&bit2
    alterparam p1 = $&bit1
    alterparam p0 = $&bit0
    reset

    let period = 1 / frequency
    let step = period / 50
    let stop = (3 * $n + 5) * period
    tran $&step $&stop 0 $&step

    let half = 0.5 * v(vdd)[0]
    let edge1 = 0
    let edge2 = 0
    let edge3 = 0
    let edge4 = 0
    meas tran edge1 when v(fb)=$&half rise=1
    meas tran edge2 when v(fb)=$&half rise=2
    meas tran edge3 when v(fb)=$&half rise=3
    meas tran edge4 when v(fb)=$&half rise=4

    let cycles = vector(3)
    let cycles[0] = (edge2 - edge1) / period
    let cycles[1] = (edge3 - edge2) / period
    let cycles[2] = (edge4 - edge3) / period
    let ratio = (edge4 - edge1) / (3 * period)
    echo "ratio_n$n$suffix = $&ratio"

    let miss = abs(ratio - $n)
    if miss > ratio_error
      let ratio_error = miss
    end
    let counted = vecmax(abs(floor(cycles + 0.5) - $n))
    if counted > count_error
      let count_error = counted
    end
  end
end

echo "ratio_error = $&ratio_error"
echo "max_count_error = $&count_error"
.endc

.end
