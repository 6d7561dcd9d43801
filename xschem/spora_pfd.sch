v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_pfd.sch             tri-state PFD, complementary matched outputs
==============================================================================} -40 -400 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=fb}
C {opin.sym} 0 -240 0 0 {name=p3 lab=up}
C {opin.sym} 0 -210 0 0 {name=p4 lab=upb}
C {opin.sym} 0 -180 0 0 {name=p5 lab=dn}
C {opin.sym} 0 -150 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -90 0 0 {name=p8 lab=vss}
T {----------------------------------------
 Flip-flops and reset
----------------------------------------} 300 -330 0 0 0.25 0.25 {font=monospace}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -180 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 -200 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 310 -180 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 310 -160 0 0 {name=l3 lab=reset_b}
C {lab_pin.sym} 490 -200 2 0 {name=l4 lab=q_up}
C {lab_pin.sym} 490 -180 2 0 {name=l5 lab=qb_up}
T {Kit flip-flop, D high. Its own reset path gives the reset delay} 320 -130 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 20 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 0 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 310 20 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 310 40 0 0 {name=l8 lab=reset_b}
C {lab_pin.sym} 490 0 2 0 {name=l9 lab=q_dn}
C {lab_pin.sym} 490 20 2 0 {name=l10 lab=qb_dn}
T {Same cell as x1, so UP and DN see one reset path} 320 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 2 0 {name=l11 lab=reset_b}
C {lab_pin.sym} 780 -180 0 0 {name=l12 lab=q_up}
C {lab_pin.sym} 820 -210 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -180 2 0 {name=l14 lab=vdd}
T {W/L 1.12/0.13: nand2_1 pull-up} 740 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -180 0 0 {name=M2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 2 0 {name=l15 lab=reset_b}
C {lab_pin.sym} 980 -180 0 0 {name=l16 lab=q_dn}
C {lab_pin.sym} 1020 -210 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 -180 2 0 {name=l18 lab=vdd}
T {W/L 1.12/0.13: as M1} 940 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=reset_b}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=q_up}
C {lab_pin.sym} 820 30 2 0 {name=l21 lab=reset_s1}
C {lab_pin.sym} 820 0 2 0 {name=l22 lab=vss}
T {W/L 0.74/0.13: stack 1 top} 740 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 2 0 {name=l23 lab=reset_s1}
C {lab_pin.sym} 780 150 0 0 {name=l24 lab=q_dn}
C {lab_pin.sym} 820 180 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 150 2 0 {name=l26 lab=vss}
T {W/L 0.74/0.13: stack 1 bottom} 740 200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l27 lab=reset_b}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=q_dn}
C {lab_pin.sym} 1020 30 2 0 {name=l29 lab=reset_s2}
C {lab_pin.sym} 1020 0 2 0 {name=l30 lab=vss}
T {W/L 0.74/0.13: stack 2 top} 940 50 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M6 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 2 0 {name=l31 lab=reset_s2}
C {lab_pin.sym} 980 150 0 0 {name=l32 lab=q_up}
C {lab_pin.sym} 1020 180 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 1020 150 2 0 {name=l34 lab=vss}
T {W/L 0.74/0.13: stack 2 bottom} 940 200 0 0 0.16 0.16 {}
T {No delay cell is added to the reset path. The kit flip-flop needs about 250 ps
from RESET_B to Q at tt, so the pulses already exceed 200 ps without one.} 300 300 0 0 0.16 0.16 {}
T {The two NMOS stacks take the inputs in opposite order, so the
last-arriving input sees the same path for either sign of error.} 760 240 0 0 0.16 0.16 {}
T {----------------------------------------
 UP output splitter
----------------------------------------} 200 350 0 0 0.25 0.25 {font=monospace}
T {Q_N leads Q by one inverter. Each output is built from its own first stage, and the
cross-coupled pairs on the inner nodes and on the outputs pull the edges together.} 1200 360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 2 0 {name=l35 lab=up_inner}
C {lab_pin.sym} 280 500 0 0 {name=l36 lab=qb_up}
C {lab_pin.sym} 320 470 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 320 500 2 0 {name=l38 lab=vdd}
T {W/L 1.6/0.13: first stage, fast into the pair} 240 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 2 0 {name=l39 lab=up_inner}
C {lab_pin.sym} 280 650 0 0 {name=l40 lab=qb_up}
C {lab_pin.sym} 320 680 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 650 2 0 {name=l42 lab=vss}
T {W/L 1/0.13: as above} 240 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=M9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 530 2 0 {name=l43 lab=upb_inner}
C {lab_pin.sym} 500 500 0 0 {name=l44 lab=q_up}
C {lab_pin.sym} 540 470 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 540 500 2 0 {name=l46 lab=vdd}
T {W/L 1.6/0.13: same as from Q_N} 460 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 650 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 620 2 0 {name=l47 lab=upb_inner}
C {lab_pin.sym} 500 650 0 0 {name=l48 lab=q_up}
C {lab_pin.sym} 540 680 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 540 650 2 0 {name=l50 lab=vss}
T {W/L 1/0.13: as above} 460 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 500 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 530 2 0 {name=l51 lab=up_inner}
C {lab_pin.sym} 720 500 0 0 {name=l52 lab=upb_inner}
C {lab_pin.sym} 760 470 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 760 500 2 0 {name=l54 lab=vdd}
T {W/L 1.5/0.13: pulls the late inner node} 680 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 650 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 620 2 0 {name=l55 lab=up_inner}
C {lab_pin.sym} 720 650 0 0 {name=l56 lab=upb_inner}
C {lab_pin.sym} 760 680 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 760 650 2 0 {name=l58 lab=vss}
T {W/L 1/0.13: as above} 680 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 500 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 530 2 0 {name=l59 lab=upb_inner}
C {lab_pin.sym} 940 500 0 0 {name=l60 lab=up_inner}
C {lab_pin.sym} 980 470 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 500 2 0 {name=l62 lab=vdd}
T {W/L 1.5/0.13: mirror of the pair} 900 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 650 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 620 2 0 {name=l63 lab=upb_inner}
C {lab_pin.sym} 940 650 0 0 {name=l64 lab=up_inner}
C {lab_pin.sym} 980 680 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 980 650 2 0 {name=l66 lab=vss}
T {W/L 1/0.13: as above} 900 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 500 0 0 {name=M15 l=0.13u w=3.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 530 2 0 {name=l67 lab=up}
C {lab_pin.sym} 1160 500 0 0 {name=l68 lab=upb_inner}
C {lab_pin.sym} 1200 470 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1200 500 2 0 {name=l70 lab=vdd}
T {W/L 3.15/0.13: up also drives the PWD, 1.8x stronger} 1120 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 650 0 0 {name=M16 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 620 2 0 {name=l71 lab=up}
C {lab_pin.sym} 1160 650 0 0 {name=l72 lab=upb_inner}
C {lab_pin.sym} 1200 680 2 0 {name=l73 lab=vss}
C {lab_pin.sym} 1200 650 2 0 {name=l74 lab=vss}
T {W/L 1.8/0.13: as above} 1120 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=M17 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 2 0 {name=l75 lab=upb}
C {lab_pin.sym} 1380 500 0 0 {name=l76 lab=up_inner}
C {lab_pin.sym} 1420 470 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1420 500 2 0 {name=l78 lab=vdd}
T {W/L 1.75/0.13: 10 fF pump gate} 1340 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 2 0 {name=l79 lab=upb}
C {lab_pin.sym} 1380 650 0 0 {name=l80 lab=up_inner}
C {lab_pin.sym} 1420 680 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 1420 650 2 0 {name=l82 lab=vss}
T {W/L 1/0.13: edges match M17} 1340 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 500 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 530 2 0 {name=l83 lab=up}
C {lab_pin.sym} 1600 500 0 0 {name=l84 lab=upb}
C {lab_pin.sym} 1640 470 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1640 500 2 0 {name=l86 lab=vdd}
T {W/L 0.8/0.13: aligns the output edges} 1560 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 650 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 620 2 0 {name=l87 lab=up}
C {lab_pin.sym} 1600 650 0 0 {name=l88 lab=upb}
C {lab_pin.sym} 1640 680 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 1640 650 2 0 {name=l90 lab=vss}
T {W/L 0.5/0.13: as above} 1560 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 500 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 530 2 0 {name=l91 lab=upb}
C {lab_pin.sym} 1820 500 0 0 {name=l92 lab=up}
C {lab_pin.sym} 1860 470 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1860 500 2 0 {name=l94 lab=vdd}
T {W/L 0.8/0.13: mirror of the pair} 1780 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 650 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 620 2 0 {name=l95 lab=upb}
C {lab_pin.sym} 1820 650 0 0 {name=l96 lab=up}
C {lab_pin.sym} 1860 680 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 1860 650 2 0 {name=l98 lab=vss}
T {W/L 0.5/0.13: as above} 1780 700 0 0 0.16 0.16 {}
T {----------------------------------------
 DN output splitter
----------------------------------------} 200 750 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M23 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 2 0 {name=l99 lab=dn_inner}
C {lab_pin.sym} 280 900 0 0 {name=l100 lab=qb_dn}
C {lab_pin.sym} 320 870 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 320 900 2 0 {name=l102 lab=vdd}
T {W/L 1.6/0.13: first stage, fast into the pair} 240 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 2 0 {name=l103 lab=dn_inner}
C {lab_pin.sym} 280 1050 0 0 {name=l104 lab=qb_dn}
C {lab_pin.sym} 320 1080 2 0 {name=l105 lab=vss}
C {lab_pin.sym} 320 1050 2 0 {name=l106 lab=vss}
T {W/L 1/0.13: as above} 240 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=M25 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 2 0 {name=l107 lab=dnb_inner}
C {lab_pin.sym} 500 900 0 0 {name=l108 lab=q_dn}
C {lab_pin.sym} 540 870 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 540 900 2 0 {name=l110 lab=vdd}
T {W/L 1.6/0.13: same as from Q_N} 460 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1050 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1020 2 0 {name=l111 lab=dnb_inner}
C {lab_pin.sym} 500 1050 0 0 {name=l112 lab=q_dn}
C {lab_pin.sym} 540 1080 2 0 {name=l113 lab=vss}
C {lab_pin.sym} 540 1050 2 0 {name=l114 lab=vss}
T {W/L 1/0.13: as above} 460 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 900 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 930 2 0 {name=l115 lab=dn_inner}
C {lab_pin.sym} 720 900 0 0 {name=l116 lab=dnb_inner}
C {lab_pin.sym} 760 870 2 0 {name=l117 lab=vdd}
C {lab_pin.sym} 760 900 2 0 {name=l118 lab=vdd}
T {W/L 1.5/0.13: pulls the late inner node} 680 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1050 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1020 2 0 {name=l119 lab=dn_inner}
C {lab_pin.sym} 720 1050 0 0 {name=l120 lab=dnb_inner}
C {lab_pin.sym} 760 1080 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 760 1050 2 0 {name=l122 lab=vss}
T {W/L 1/0.13: as above} 680 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 2 0 {name=l123 lab=dnb_inner}
C {lab_pin.sym} 940 900 0 0 {name=l124 lab=dn_inner}
C {lab_pin.sym} 980 870 2 0 {name=l125 lab=vdd}
C {lab_pin.sym} 980 900 2 0 {name=l126 lab=vdd}
T {W/L 1.5/0.13: mirror of the pair} 900 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1050 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1020 2 0 {name=l127 lab=dnb_inner}
C {lab_pin.sym} 940 1050 0 0 {name=l128 lab=dn_inner}
C {lab_pin.sym} 980 1080 2 0 {name=l129 lab=vss}
C {lab_pin.sym} 980 1050 2 0 {name=l130 lab=vss}
T {W/L 1/0.13: as above} 900 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 900 0 0 {name=M31 l=0.13u w=3.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 930 2 0 {name=l131 lab=dn}
C {lab_pin.sym} 1160 900 0 0 {name=l132 lab=dnb_inner}
C {lab_pin.sym} 1200 870 2 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1200 900 2 0 {name=l134 lab=vdd}
T {W/L 3.15/0.13: dn also drives the PWD, 1.8x stronger} 1120 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1050 0 0 {name=M32 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1020 2 0 {name=l135 lab=dn}
C {lab_pin.sym} 1160 1050 0 0 {name=l136 lab=dnb_inner}
C {lab_pin.sym} 1200 1080 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 1200 1050 2 0 {name=l138 lab=vss}
T {W/L 1.8/0.13: as above} 1120 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M33 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 2 0 {name=l139 lab=dnb}
C {lab_pin.sym} 1380 900 0 0 {name=l140 lab=dn_inner}
C {lab_pin.sym} 1420 870 2 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1420 900 2 0 {name=l142 lab=vdd}
T {W/L 1.75/0.13: 10 fF pump gate} 1340 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 2 0 {name=l143 lab=dnb}
C {lab_pin.sym} 1380 1050 0 0 {name=l144 lab=dn_inner}
C {lab_pin.sym} 1420 1080 2 0 {name=l145 lab=vss}
C {lab_pin.sym} 1420 1050 2 0 {name=l146 lab=vss}
T {W/L 1/0.13: edges match M33} 1340 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 900 0 0 {name=M35 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 930 2 0 {name=l147 lab=dn}
C {lab_pin.sym} 1600 900 0 0 {name=l148 lab=dnb}
C {lab_pin.sym} 1640 870 2 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1640 900 2 0 {name=l150 lab=vdd}
T {W/L 0.8/0.13: aligns the output edges} 1560 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1050 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1020 2 0 {name=l151 lab=dn}
C {lab_pin.sym} 1600 1050 0 0 {name=l152 lab=dnb}
C {lab_pin.sym} 1640 1080 2 0 {name=l153 lab=vss}
C {lab_pin.sym} 1640 1050 2 0 {name=l154 lab=vss}
T {W/L 0.5/0.13: as above} 1560 1100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 900 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 930 2 0 {name=l155 lab=dnb}
C {lab_pin.sym} 1820 900 0 0 {name=l156 lab=dn}
C {lab_pin.sym} 1860 870 2 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1860 900 2 0 {name=l158 lab=vdd}
T {W/L 0.8/0.13: mirror of the pair} 1780 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1050 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1020 2 0 {name=l159 lab=dnb}
C {lab_pin.sym} 1820 1050 0 0 {name=l160 lab=dn}
C {lab_pin.sym} 1860 1080 2 0 {name=l161 lab=vss}
C {lab_pin.sym} 1860 1050 2 0 {name=l162 lab=vss}
T {W/L 0.5/0.13: as above} 1780 1100 0 0 0.16 0.16 {}
T {----------------------------------------
 Estimated wire loads
----------------------------------------} 1300 -330 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/cap_cpara.sym} 1400 -180 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -210 0 0 {name=l163 lab=up}
C {lab_pin.sym} 1400 -150 0 0 {name=l164 lab=vss}
T {2 fF: about 20 um of wire} 1360 -120 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1560 -180 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 -210 0 0 {name=l165 lab=upb}
C {lab_pin.sym} 1560 -150 0 0 {name=l166 lab=vss}
T {2 fF: about 20 um of wire} 1520 -120 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -180 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 0 {name=l167 lab=dn}
C {lab_pin.sym} 1720 -150 0 0 {name=l168 lab=vss}
T {2 fF: about 20 um of wire} 1680 -120 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1880 -180 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 -210 0 0 {name=l169 lab=dnb}
C {lab_pin.sym} 1880 -150 0 0 {name=l170 lab=vss}
T {2 fF: about 20 um of wire} 1840 -120 0 0 0.16 0.16 {}
