* ==============================================================================
*  spora_clock.spice         ring, phase buffers and divider with dummies
* ==============================================================================
* N = 8 + 4 p2 + 2 p1 + p0. The divider taps ph0; every other phase carries a
* dummy divider input (a first 2/3 cell dividing by two), so all eight phase
* loads match.

.subckt spora_clock vctrl band1 band0 pd ibias p2 p1 p0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd vss

* ring and phase buffers
xring vctrl band1 band0 pd ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss spora_ring

* feedback divider
xdiv  ph0 p2 p1 p0 fb vdd vss spora_divider

* dummy divider inputs
xdum1 ph1 vss vss dmod1 dout1 vdd vss spora_tspc23
xdum2 ph2 vss vss dmod2 dout2 vdd vss spora_tspc23
xdum3 ph3 vss vss dmod3 dout3 vdd vss spora_tspc23
xdum4 ph4 vss vss dmod4 dout4 vdd vss spora_tspc23
xdum5 ph5 vss vss dmod5 dout5 vdd vss spora_tspc23
xdum6 ph6 vss vss dmod6 dout6 vdd vss spora_tspc23
xdum7 ph7 vss vss dmod7 dout7 vdd vss spora_tspc23

.ends spora_clock
