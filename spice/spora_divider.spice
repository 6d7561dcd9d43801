* ==============================================================================
*  spora_divider.spice       three-cell TSPC feedback divider
* ==============================================================================
* N = 8 + 4 p2 + 2 p1 + p0. fb is taken from the first cell's mod_out, which is
* retimed by clk, and not from the last cell's out, to keep the ripple delay of
* the chain out of the feedback edge.

.subckt spora_divider clk p2 p1 p0 fb vdd vss

* prescaler chain
xcell0   clk   p0  mod1  mod0  out0  vdd vss  spora_tspc23
xcell1   out0  p1  mod2  mod1  out1  vdd vss  spora_tspc23
xcell2   out1  p2  vdd   mod2  out2  vdd vss  spora_tspc23

* feedback buffer
xbuffer  fb    mod0  vdd vss  sg13g2_buf_2

* wire estimates between cells
xwire0   out0  vss  cparasitic c=2f
xwire1   out1  vss  cparasitic c=2f
xwire2   mod1  vss  cparasitic c=2f
xwire3   mod2  vss  cparasitic c=2f
xwire4   mod0  vss  cparasitic c=1f

.ends spora_divider
