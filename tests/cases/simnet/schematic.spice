* pair schematic
.subckt pair in out bias vdd vss
XM1 out in tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM2 tail bias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XM3 out in vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=1
XR1 out bias vss rppd w=0.5e-6 l=10e-6
.ends
