* pair, extracted by Magic
.subckt pair in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.5u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.25p pd=2u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 tail bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=4u l=2u pre_layout=0
X3 out in vdd vdd sg13_lv_pmos ad=0.6p pd=4u as=0.6p ps=4u w=3u l=0.5u pre_layout=0
X4 out bias vss rppd l=10u w=0.5u
Cw0 in out 0.4f
Cw1 in out 0.3f
Cw2 out tail 2.5f
Cw3 in vss 1.2f
Cw4 bias vdd 6e-16
Cw5 vss out 3f
Rfloat0 net_1_2_3 0 1e15
.ends pair
