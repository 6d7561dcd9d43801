v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 spora_tspc23.sch          TSPC 2/3 prescaler cell
==============================================================} -120 -1560 0 0 0.4 0.4 {font=monospace}
T {--------------------------------------------------------------
 state flop, divides by 2 or 3
--------------------------------------------------------------} 200 -1320 0 0 0.3 0.3 {font=monospace}
T {--------------------------------------------------------------
 mod flop, passes the modulus back
--------------------------------------------------------------} 200 -60 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -100 -1040 0 0 {name=p1 lab=clk}
N -100 -1040 -40 -1040 {lab=clk}
C {lab_pin.sym} -40 -1040 2 0 {name=l1 sig_type=std_logic lab=clk}
C {ipin.sym} -100 -1000 0 0 {name=p2 lab=p}
N -100 -1000 -40 -1000 {lab=p}
C {lab_pin.sym} -40 -1000 2 0 {name=l2 sig_type=std_logic lab=p}
C {ipin.sym} -100 -960 0 0 {name=p3 lab=mod_in}
N -100 -960 -40 -960 {lab=mod_in}
C {lab_pin.sym} -40 -960 2 0 {name=l3 sig_type=std_logic lab=mod_in}
C {opin.sym} -100 -920 0 0 {name=p4 lab=mod_out}
N -100 -920 -40 -920 {lab=mod_out}
C {lab_pin.sym} -40 -920 2 0 {name=l4 sig_type=std_logic lab=mod_out}
C {opin.sym} -100 -880 0 0 {name=p5 lab=out}
N -100 -880 -40 -880 {lab=out}
C {lab_pin.sym} -40 -880 2 0 {name=l5 sig_type=std_logic lab=out}
C {iopin.sym} -100 -840 0 0 {name=p6 lab=vdd}
N -100 -840 -40 -840 {lab=vdd}
C {lab_pin.sym} -40 -840 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {iopin.sym} -100 -800 0 0 {name=p7 lab=vss}
N -100 -800 -40 -800 {lab=vss}
C {lab_pin.sym} -40 -800 2 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1100 0 0 {name=M1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -1100 0 0 {name=l8 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -1130 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -1070 2 0 {name=l10 sig_type=std_logic lab=state_p1}
C {lab_pin.sym} 320 -1100 2 0 {name=l11 sig_type=std_logic lab=vdd}
T {0.6/0.13 clock PMOS, stage 1 rises within half a 750 MHz cycle at ss} 380 -1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -970 0 0 {name=M2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -970 0 0 {name=l12 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 320 -1000 2 0 {name=l13 sig_type=std_logic lab=state_p1}
C {lab_pin.sym} 320 -940 2 0 {name=l14 sig_type=std_logic lab=state_s1}
C {lab_pin.sym} 320 -970 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {0.6/0.13 toggle path, matches M1} 380 -982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -840 0 0 {name=M3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -840 0 0 {name=l16 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 320 -870 2 0 {name=l17 sig_type=std_logic lab=state_p1}
C {lab_pin.sym} 320 -810 2 0 {name=l18 sig_type=std_logic lab=state_p2}
C {lab_pin.sym} 320 -840 2 0 {name=l19 sig_type=std_logic lab=vdd}
T {0.6/0.13 swallow path, matches M1} 380 -852 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -710 0 0 {name=M4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -710 0 0 {name=l20 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 320 -740 2 0 {name=l21 sig_type=std_logic lab=state_p2}
C {lab_pin.sym} 320 -680 2 0 {name=l22 sig_type=std_logic lab=state_s1}
C {lab_pin.sym} 320 -710 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {0.6/0.13 swallow path, matches M1} 380 -722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -580 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -580 0 0 {name=l24 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 320 -610 2 0 {name=l25 sig_type=std_logic lab=state_s1}
C {lab_pin.sym} 320 -550 2 0 {name=l26 sig_type=std_logic lab=state_n1}
C {lab_pin.sym} 320 -580 2 0 {name=l27 sig_type=std_logic lab=vss}
T {0.5/0.13 three-high stack, falls within half a cycle at ss} 380 -592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -450 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -450 0 0 {name=l28 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 320 -480 2 0 {name=l29 sig_type=std_logic lab=state_n1}
C {lab_pin.sym} 320 -420 2 0 {name=l30 sig_type=std_logic lab=state_n2}
C {lab_pin.sym} 320 -450 2 0 {name=l31 sig_type=std_logic lab=vss}
T {0.5/0.13 as M5} 380 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -320 0 0 {name=l32 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 320 -350 2 0 {name=l33 sig_type=std_logic lab=state_n1}
C {lab_pin.sym} 320 -290 2 0 {name=l34 sig_type=std_logic lab=state_n2}
C {lab_pin.sym} 320 -320 2 0 {name=l35 sig_type=std_logic lab=vss}
T {0.5/0.13 as M5} 380 -332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -190 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -190 0 0 {name=l36 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 320 -220 2 0 {name=l37 sig_type=std_logic lab=state_n2}
C {lab_pin.sym} 320 -160 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -190 2 0 {name=l39 sig_type=std_logic lab=vss}
T {0.5/0.13 as M5, stage 1 cannot fall once stage 2 has evaluated} 380 -202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1100 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -1100 0 0 {name=l40 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -1130 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -1070 2 0 {name=l42 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 920 -1100 2 0 {name=l43 sig_type=std_logic lab=vdd}
T {0.5/0.13 precharge within half a 750 MHz cycle at ss} 980 -1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -970 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -970 0 0 {name=l44 sig_type=std_logic lab=state_s1}
C {lab_pin.sym} 920 -1000 2 0 {name=l45 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 920 -940 2 0 {name=l46 sig_type=std_logic lab=state_t2}
C {lab_pin.sym} 920 -970 2 0 {name=l47 sig_type=std_logic lab=vss}
T {0.5/0.13 evaluate, sets clock-to-out} 980 -982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -840 0 0 {name=M11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -840 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -870 2 0 {name=l49 sig_type=std_logic lab=state_t2}
C {lab_pin.sym} 920 -810 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -840 2 0 {name=l51 sig_type=std_logic lab=vss}
T {0.5/0.13 as M10} 980 -852 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -710 0 0 {name=M12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 -710 0 0 {name=l52 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 920 -740 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -680 2 0 {name=l54 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 920 -710 2 0 {name=l55 sig_type=std_logic lab=vdd}
T {0.6/0.13 stage 3 rise, overrides M18} 980 -722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -580 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -580 0 0 {name=l56 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 920 -610 2 0 {name=l57 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 920 -550 2 0 {name=l58 sig_type=std_logic lab=state_t3}
C {lab_pin.sym} 920 -580 2 0 {name=l59 sig_type=std_logic lab=vss}
T {0.5/0.13 stage 3 fall, overrides M17} 980 -592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 -450 0 0 {name=l60 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -480 2 0 {name=l61 sig_type=std_logic lab=state_t3}
C {lab_pin.sym} 920 -420 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -450 2 0 {name=l63 sig_type=std_logic lab=vss}
T {0.5/0.13 as M13} 980 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1100 0 0 {name=M15
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -1100 0 0 {name=l64 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 1520 -1130 2 0 {name=l65 sig_type=std_logic lab=state_s1}
C {lab_pin.sym} 1520 -1070 2 0 {name=l66 sig_type=std_logic lab=state_t2}
C {lab_pin.sym} 1520 -1100 2 0 {name=l67 sig_type=std_logic lab=vss}
T {0.15/0.5 weak keeper, holds stage 1 low against PMOS leakage at 125 C} 1580 -1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -970 0 0 {name=M16
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -970 0 0 {name=l68 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1520 -1000 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -940 2 0 {name=l70 sig_type=std_logic lab=state_s2}
C {lab_pin.sym} 1520 -970 2 0 {name=l71 sig_type=std_logic lab=vdd}
T {0.15/0.5 weak keeper, holds stage 2 high while the clock is high} 1580 -982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -840 0 0 {name=M17
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -840 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -870 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -810 2 0 {name=l74 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1520 -840 2 0 {name=l75 sig_type=std_logic lab=vdd}
T {0.15/0.5 weak feedback, holds state_b while the clock is low} 1580 -852 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -710 0 0 {name=M18
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -710 0 0 {name=l76 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -740 2 0 {name=l77 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1520 -680 2 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -710 2 0 {name=l79 sig_type=std_logic lab=vss}
T {0.15/0.5 as M17} 1580 -722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -580 0 0 {name=M19
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -580 0 0 {name=l80 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1520 -610 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -550 2 0 {name=l82 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -580 2 0 {name=l83 sig_type=std_logic lab=vdd}
T {1.2/0.13 drives the next cell's clock and wire} 1580 -592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=M20
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -450 0 0 {name=l84 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 1520 -480 2 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 -420 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -450 2 0 {name=l87 sig_type=std_logic lab=vss}
T {0.6/0.13 as M19} 1580 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1100 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -1100 0 0 {name=l88 sig_type=std_logic lab=p}
C {lab_pin.sym} 2120 -1130 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -1070 2 0 {name=l90 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 2120 -1100 2 0 {name=l91 sig_type=std_logic lab=vdd}
T {0.3/0.13 static control, minimum size} 2180 -1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -970 0 0 {name=M22
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -970 0 0 {name=l92 sig_type=std_logic lab=p}
C {lab_pin.sym} 2120 -1000 2 0 {name=l93 sig_type=std_logic lab=p_b}
C {lab_pin.sym} 2120 -940 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -970 2 0 {name=l95 sig_type=std_logic lab=vss}
T {0.15/0.13 as M21} 2180 -982 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 100 0 0 {name=l96 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 70 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 2 0 {name=l98 sig_type=std_logic lab=mod_p1}
C {lab_pin.sym} 320 100 2 0 {name=l99 sig_type=std_logic lab=vdd}
T {0.6/0.13 as M1} 380 88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 230 0 0 {name=M24
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 230 0 0 {name=l100 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 320 200 2 0 {name=l101 sig_type=std_logic lab=mod_p1}
C {lab_pin.sym} 320 260 2 0 {name=l102 sig_type=std_logic lab=mod_s1}
C {lab_pin.sym} 320 230 2 0 {name=l103 sig_type=std_logic lab=vdd}
T {0.6/0.13 as M1} 380 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=M25
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 360 0 0 {name=l104 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 330 2 0 {name=l105 sig_type=std_logic lab=mod_p1}
C {lab_pin.sym} 320 390 2 0 {name=l106 sig_type=std_logic lab=mod_s1}
C {lab_pin.sym} 320 360 2 0 {name=l107 sig_type=std_logic lab=vdd}
T {0.6/0.13 as M1} 380 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 490 0 0 {name=M26
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 490 0 0 {name=l108 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 460 2 0 {name=l109 sig_type=std_logic lab=mod_s1}
C {lab_pin.sym} 320 520 2 0 {name=l110 sig_type=std_logic lab=mod_n1}
C {lab_pin.sym} 320 490 2 0 {name=l111 sig_type=std_logic lab=vss}
T {0.5/0.13 as M5} 380 478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 620 0 0 {name=l112 sig_type=std_logic lab=mod_in}
C {lab_pin.sym} 320 590 2 0 {name=l113 sig_type=std_logic lab=mod_n1}
C {lab_pin.sym} 320 650 2 0 {name=l114 sig_type=std_logic lab=mod_n2}
C {lab_pin.sym} 320 620 2 0 {name=l115 sig_type=std_logic lab=vss}
T {0.5/0.13 as M5} 380 608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M28
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 750 0 0 {name=l116 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 320 720 2 0 {name=l117 sig_type=std_logic lab=mod_n2}
C {lab_pin.sym} 320 780 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 750 2 0 {name=l119 sig_type=std_logic lab=vss}
T {0.5/0.13 as M8} 380 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M29
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 100 0 0 {name=l120 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 70 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 2 0 {name=l122 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 920 100 2 0 {name=l123 sig_type=std_logic lab=vdd}
T {0.5/0.13 as M9} 980 88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 230 0 0 {name=M30
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 230 0 0 {name=l124 sig_type=std_logic lab=mod_s1}
C {lab_pin.sym} 920 200 2 0 {name=l125 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 920 260 2 0 {name=l126 sig_type=std_logic lab=mod_t2}
C {lab_pin.sym} 920 230 2 0 {name=l127 sig_type=std_logic lab=vss}
T {0.5/0.13 as M10} 980 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=M31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 360 0 0 {name=l128 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 330 2 0 {name=l129 sig_type=std_logic lab=mod_t2}
C {lab_pin.sym} 920 390 2 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 360 2 0 {name=l131 sig_type=std_logic lab=vss}
T {0.5/0.13 as M10} 980 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 490 0 0 {name=M32
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 490 0 0 {name=l132 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 920 460 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 520 2 0 {name=l134 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 920 490 2 0 {name=l135 sig_type=std_logic lab=vdd}
T {0.6/0.13 as M12} 980 478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 620 0 0 {name=l136 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 920 590 2 0 {name=l137 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 920 650 2 0 {name=l138 sig_type=std_logic lab=mod_t3}
C {lab_pin.sym} 920 620 2 0 {name=l139 sig_type=std_logic lab=vss}
T {0.5/0.13 as M13} 980 608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 750 0 0 {name=l140 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 720 2 0 {name=l141 sig_type=std_logic lab=mod_t3}
C {lab_pin.sym} 920 780 2 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 750 2 0 {name=l143 sig_type=std_logic lab=vss}
T {0.5/0.13 as M13} 980 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M35
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 100 0 0 {name=l144 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 1520 70 2 0 {name=l145 sig_type=std_logic lab=mod_s1}
C {lab_pin.sym} 1520 130 2 0 {name=l146 sig_type=std_logic lab=mod_t2}
C {lab_pin.sym} 1520 100 2 0 {name=l147 sig_type=std_logic lab=vss}
T {0.15/0.5 as M15} 1580 88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 230 0 0 {name=M36
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 230 0 0 {name=l148 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 1520 200 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 260 2 0 {name=l150 sig_type=std_logic lab=mod_s2}
C {lab_pin.sym} 1520 230 2 0 {name=l151 sig_type=std_logic lab=vdd}
T {0.15/0.5 as M16} 1580 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=M37
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 360 0 0 {name=l152 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 1520 330 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 390 2 0 {name=l154 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 1520 360 2 0 {name=l155 sig_type=std_logic lab=vdd}
T {0.15/0.5 as M17} 1580 348 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 490 0 0 {name=M38
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 0 {name=l156 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 1520 460 2 0 {name=l157 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 1520 520 2 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 490 2 0 {name=l159 sig_type=std_logic lab=vss}
T {0.15/0.5 as M17} 1580 478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 620 0 0 {name=M39
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 620 0 0 {name=l160 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 1520 590 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 650 2 0 {name=l162 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 1520 620 2 0 {name=l163 sig_type=std_logic lab=vdd}
T {0.8/0.13 drives the previous cell or the fb buffer} 1580 608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M40
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 750 0 0 {name=l164 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 1520 720 2 0 {name=l165 sig_type=std_logic lab=mod_out}
C {lab_pin.sym} 1520 780 2 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 750 2 0 {name=l167 sig_type=std_logic lab=vss}
T {0.4/0.13 as M39} 1580 738 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -710 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 -740 2 0 {name=l168 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2100 -680 2 0 {name=l169 sig_type=std_logic lab=vss}
T {1 fF clock wire across eight gates} 2160 -722 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -450 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 -480 2 0 {name=l170 sig_type=std_logic lab=state_b}
C {lab_pin.sym} 2100 -420 2 0 {name=l171 sig_type=std_logic lab=vss}
T {0.5 fF local wire} 2160 -462 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 230 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 200 2 0 {name=l172 sig_type=std_logic lab=mod_b}
C {lab_pin.sym} 2100 260 2 0 {name=l173 sig_type=std_logic lab=vss}
T {0.5 fF local wire} 2160 218 0 0 0.2 0.2 {}
