v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_cp.sch              main and sub charge pumps, wide leg
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=upb}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=dn}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=wide}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=en}
C {ipin.sym} -380 -180 0 0 {name=p11 lab=scale[1:0]}
C {ipin.sym} -380 -160 0 0 {name=p7 lab=ibias}
C {opin.sym} -380 -120 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -380 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -380 -40 0 0 {name=p10 lab=vss}
T {------------------------------------------------------------
 reference and cascode bias
------------------------------------------------------------} -160 -280 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -170 0 0 {name=MPR l=8u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -140 2 0 {name=l1 lab=ibias}
C {lab_pin.sym} -140 -170 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -100 -200 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -100 -170 2 0 {name=l4 lab=vdd}
T {W/L 160/8: 20 fingers of 0.5 uA, ib_cp diode} -80 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -170 0 0 {name=MPC1 l=8u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -140 2 0 {name=l5 lab=xm}
C {lab_pin.sym} 160 -170 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 200 -200 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 -170 2 0 {name=l8 lab=vdd}
T {160/8: 10 uA into the M family sink reference} 220 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -170 0 0 {name=MPC3 l=8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -140 2 0 {name=l9 lab=vnc}
C {lab_pin.sym} 460 -170 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 500 -200 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 -170 2 0 {name=l12 lab=vdd}
T {64/8: 4 uA for the vnc stack} 520 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -170 0 0 {name=MNBC l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -200 2 0 {name=l13 lab=vnc}
C {lab_pin.sym} 760 -170 0 0 {name=l14 lab=vnc}
C {lab_pin.sym} 800 -140 2 0 {name=l15 lab=nq}
C {lab_pin.sym} 800 -170 2 0 {name=l16 lab=vss}
T {10/1: same density as the sink cascodes} 820 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1080 -170 0 0 {name=RN w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -200 0 0 {name=l17 lab=nq}
C {lab_pin.sym} 1080 -140 0 0 {name=l18 lab=vss}
T {0.5/86: 44 kOhm, sets the sink drains near 0.18 V} 1120 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -170 0 0 {name=MCN l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -200 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 1360 -170 0 0 {name=l20 lab=vnc}
C {lab_pin.sym} 1400 -140 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 1400 -170 2 0 {name=l22 lab=vss}
T {200 um2 gate: 3 pF decoupling on vnc} 1420 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 20 0 0 {name=MNRMC l=1u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -10 2 0 {name=l23 lab=xm}
C {lab_pin.sym} -140 20 0 0 {name=l24 lab=vnc}
C {lab_pin.sym} -100 50 2 0 {name=l25 lab=nrm}
C {lab_pin.sym} -100 20 2 0 {name=l26 lab=vss}
T {25/1: cascode at 2 uA per finger} -80 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 20 0 0 {name=MNRM l=2u w=13.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -10 2 0 {name=l27 lab=nrm}
C {lab_pin.sym} 160 20 0 0 {name=l28 lab=xm}
C {lab_pin.sym} 200 50 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 200 20 2 0 {name=l30 lab=vss}
T {13.3/2: 10 fingers of 1 uA, M family sink reference} 220 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 20 0 0 {name=MNCP l=2u w=13.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -10 2 0 {name=l31 lab=ncp}
C {lab_pin.sym} 460 20 0 0 {name=l32 lab=xm}
C {lab_pin.sym} 500 50 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 500 20 2 0 {name=l34 lab=vss}
T {13.3/2: copy of MNRM for the source reference} 520 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=MNCPC l=1u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -10 2 0 {name=l35 lab=vbpm}
C {lab_pin.sym} 760 20 0 0 {name=l36 lab=vnc}
C {lab_pin.sym} 800 50 2 0 {name=l37 lab=ncp}
C {lab_pin.sym} 800 20 2 0 {name=l38 lab=vss}
T {25/1: cascode at 2 uA per finger} 820 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 20 0 0 {name=MPRMC l=0.5u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 50 2 0 {name=l39 lab=vbpm}
C {lab_pin.sym} 1060 20 0 0 {name=l40 lab=vpc}
C {lab_pin.sym} 1100 -10 2 0 {name=l41 lab=prm}
C {lab_pin.sym} 1100 20 2 0 {name=l42 lab=vdd}
T {30/0.5: cascode at 2 uA per finger} 1120 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 20 0 0 {name=MPRM l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 50 2 0 {name=l43 lab=prm}
C {lab_pin.sym} 1360 20 0 0 {name=l44 lab=vbpm}
C {lab_pin.sym} 1400 -10 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1400 20 2 0 {name=l46 lab=vdd}
T {40/2: 10 fingers of 1 uA, M family source reference} 1420 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 210 0 0 {name=MNPB l=2u w=5.32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 180 2 0 {name=l47 lab=vpc}
C {lab_pin.sym} -140 210 0 0 {name=l48 lab=xm}
C {lab_pin.sym} -100 240 2 0 {name=l49 lab=vss}
C {lab_pin.sym} -100 210 2 0 {name=l50 lab=vss}
T {5.3/2: 4 uA for the vpc stack} -80 255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 210 0 0 {name=MPPB l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 240 2 0 {name=l51 lab=vpc}
C {lab_pin.sym} 160 210 0 0 {name=l52 lab=vpc}
C {lab_pin.sym} 200 180 2 0 {name=l53 lab=pq}
C {lab_pin.sym} 200 210 2 0 {name=l54 lab=vdd}
T {12/0.5: same density as the source cascodes} 220 255 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 210 0 0 {name=RP w=0.5e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 180 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l56 lab=pq}
T {0.5/86: 44 kOhm, sets the source drains near vdd - 0.18 V} 520 255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 210 0 0 {name=MCP l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 240 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 760 210 0 0 {name=l58 lab=vpc}
C {lab_pin.sym} 800 180 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 800 210 2 0 {name=l60 lab=vdd}
T {200 um2 gate: decoupling on vpc} 820 255 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 sub sink reference
------------------------------------------------------------} -160 440 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 550 0 0 {name=MPN l=8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 580 2 0 {name=l61 lab=pn}
C {lab_pin.sym} -140 550 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} -100 520 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} -100 550 2 0 {name=l64 lab=vdd}
T {64/8: 4 uA, matched to MPS (512 um2, 0.14 % sigma)} -80 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 550 0 0 {name=MPNC l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 580 2 0 {name=l65 lab=xn}
C {lab_pin.sym} 160 550 0 0 {name=l66 lab=vpc}
C {lab_pin.sym} 200 520 2 0 {name=l67 lab=pn}
C {lab_pin.sym} 200 550 2 0 {name=l68 lab=vdd}
T {12/0.5: holds MPN at the drain voltage of MPS} 220 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 550 0 0 {name=MNRC l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 520 2 0 {name=l69 lab=xn}
C {lab_pin.sym} 460 550 0 0 {name=l70 lab=grb}
C {lab_pin.sym} 500 580 2 0 {name=l71 lab=nrs}
C {lab_pin.sym} 500 550 2 0 {name=l72 lab=vss}
T {10/1: regulated cascode, copy of MNSC} 520 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 550 0 0 {name=MNR l=20u w=112u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 520 2 0 {name=l73 lab=nrs}
C {lab_pin.sym} 760 550 0 0 {name=l74 lab=vbns}
C {lab_pin.sym} 800 580 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 800 550 2 0 {name=l76 lab=vss}
T {112/20: matched to MNS (2240 um2, 0.13 % sigma)} 820 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 550 0 0 {name=MNRB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 520 2 0 {name=l77 lab=grb}
C {lab_pin.sym} 1060 550 0 0 {name=l78 lab=nrs}
C {lab_pin.sym} 1100 580 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 1100 550 2 0 {name=l80 lab=vss}
T {4/4: booster, copy of MNSB} 1120 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 550 0 0 {name=MPRB l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 580 2 0 {name=l81 lab=grb}
C {lab_pin.sym} 1360 550 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1400 520 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1400 550 2 0 {name=l84 lab=vdd}
T {16/8: 1 uA booster load} 1420 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 740 0 0 {name=MNF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 710 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} -140 740 0 0 {name=l86 lab=xn}
C {lab_pin.sym} -100 770 2 0 {name=l87 lab=vbns}
C {lab_pin.sym} -100 740 2 0 {name=l88 lab=vss}
T {4/1: follower, lifts xn one Vgs above vbns} -80 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 740 0 0 {name=MNFS l=2u w=7.98u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 710 2 0 {name=l89 lab=vbns}
C {lab_pin.sym} 160 740 0 0 {name=l90 lab=xm}
C {lab_pin.sym} 200 770 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 200 740 2 0 {name=l92 lab=vss}
T {8/2: 6 uA follower bias} 220 785 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 740 0 0 {name=RZ w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 710 0 0 {name=l93 lab=xn}
C {lab_pin.sym} 480 770 0 0 {name=l94 lab=xz}
T {0.5/80: 41 kOhm zero against the vbns pole} 520 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 740 0 0 {name=MCX l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 710 2 0 {name=l95 lab=vss}
C {lab_pin.sym} 760 740 0 0 {name=l96 lab=xz}
C {lab_pin.sym} 800 770 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 800 740 2 0 {name=l98 lab=vss}
T {400 um2 gate: 6 pF loop compensation} 820 785 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 cascode gate enables
------------------------------------------------------------} -160 970 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1080 0 0 {name=MTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1050 2 0 {name=l99 lab=vnc}
C {lab_pin.sym} -140 1080 0 0 {name=l100 lab=en}
C {lab_pin.sym} -100 1110 2 0 {name=l101 lab=vnco}
C {lab_pin.sym} -100 1080 2 0 {name=l102 lab=vss}
T {1/0.13: static pass} -80 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1080 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1110 2 0 {name=l103 lab=vnc}
C {lab_pin.sym} 160 1080 0 0 {name=l104 lab=enb}
C {lab_pin.sym} 200 1050 2 0 {name=l105 lab=vnco}
C {lab_pin.sym} 200 1080 2 0 {name=l106 lab=vdd}
T {1/0.13: static pass} 220 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1080 0 0 {name=MKN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1050 2 0 {name=l107 lab=vnco}
C {lab_pin.sym} 460 1080 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 500 1110 2 0 {name=l109 lab=vss}
C {lab_pin.sym} 500 1080 2 0 {name=l110 lab=vss}
T {1/0.13: sink cascodes off when en = 0} 520 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 2 0 {name=l111 lab=vpc}
C {lab_pin.sym} 760 1080 0 0 {name=l112 lab=en}
C {lab_pin.sym} 800 1110 2 0 {name=l113 lab=vpco}
C {lab_pin.sym} 800 1080 2 0 {name=l114 lab=vss}
T {1/0.13: static pass} 820 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1080 0 0 {name=MTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1110 2 0 {name=l115 lab=vpc}
C {lab_pin.sym} 1060 1080 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 1100 1050 2 0 {name=l117 lab=vpco}
C {lab_pin.sym} 1100 1080 2 0 {name=l118 lab=vdd}
T {1/0.13: static pass} 1120 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1080 0 0 {name=MKP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1110 2 0 {name=l119 lab=vpco}
C {lab_pin.sym} 1360 1080 0 0 {name=l120 lab=en}
C {lab_pin.sym} 1400 1050 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1400 1080 2 0 {name=l122 lab=vdd}
T {1/0.13: source cascodes off when en = 0} 1420 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1270 0 0 {name=MIE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1300 2 0 {name=l123 lab=enb}
C {lab_pin.sym} -140 1270 0 0 {name=l124 lab=en}
C {lab_pin.sym} -100 1240 2 0 {name=l125 lab=vdd}
C {lab_pin.sym} -100 1270 2 0 {name=l126 lab=vdd}
T {minimum inverter, static} -80 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1270 0 0 {name=MIE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1240 2 0 {name=l127 lab=enb}
C {lab_pin.sym} 160 1270 0 0 {name=l128 lab=en}
C {lab_pin.sym} 200 1300 2 0 {name=l129 lab=vss}
C {lab_pin.sym} 200 1270 2 0 {name=l130 lab=vss}
T {minimum inverter, static} 220 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1270 0 0 {name=MIW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1300 2 0 {name=l131 lab=wideb}
C {lab_pin.sym} 460 1270 0 0 {name=l132 lab=wide}
C {lab_pin.sym} 500 1240 2 0 {name=l133 lab=vdd}
C {lab_pin.sym} 500 1270 2 0 {name=l134 lab=vdd}
T {minimum inverter, static} 520 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1270 0 0 {name=MIW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1240 2 0 {name=l135 lab=wideb}
C {lab_pin.sym} 760 1270 0 0 {name=l136 lab=wide}
C {lab_pin.sym} 800 1300 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 800 1270 2 0 {name=l138 lab=vss}
T {minimum inverter, static} 820 1315 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 sub pump, 4 uA
------------------------------------------------------------} -160 1500 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1610 0 0 {name=MPS l=8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1640 2 0 {name=l139 lab=psm}
C {lab_pin.sym} -140 1610 0 0 {name=l140 lab=ibias}
C {lab_pin.sym} -100 1580 2 0 {name=l141 lab=vdd}
C {lab_pin.sym} -100 1610 2 0 {name=l142 lab=vdd}
T {64/8: 4 uA, matched to MPN} -80 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1610 0 0 {name=MPSC l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1640 2 0 {name=l143 lab=psa}
C {lab_pin.sym} 160 1610 0 0 {name=l144 lab=vpco}
C {lab_pin.sym} 200 1580 2 0 {name=l145 lab=psm}
C {lab_pin.sym} 200 1610 2 0 {name=l146 lab=vdd}
T {12/0.5: cascode at 2 uA per finger} 220 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1610 0 0 {name=MPSW l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1640 2 0 {name=l147 lab=vctrl}
C {lab_pin.sym} 460 1610 0 0 {name=l148 lab=up}
C {lab_pin.sym} 500 1580 2 0 {name=l149 lab=psa}
C {lab_pin.sym} 500 1610 2 0 {name=l150 lab=vdd}
T {3/0.13: same as MPMW, edges cancel} 520 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1610 0 0 {name=MPSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1640 2 0 {name=l151 lab=dump}
C {lab_pin.sym} 760 1610 0 0 {name=l152 lab=upb}
C {lab_pin.sym} 800 1580 2 0 {name=l153 lab=psa}
C {lab_pin.sym} 800 1610 2 0 {name=l154 lab=vdd}
T {3/0.13: same as MPSW} 820 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1610 0 0 {name=MNS l=20u w=112u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1580 2 0 {name=l155 lab=nsm}
C {lab_pin.sym} 1060 1610 0 0 {name=l156 lab=vbns}
C {lab_pin.sym} 1100 1640 2 0 {name=l157 lab=vss}
C {lab_pin.sym} 1100 1610 2 0 {name=l158 lab=vss}
T {112/20: 4 uA, matched to MNR} 1120 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1610 0 0 {name=MNSC l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1580 2 0 {name=l159 lab=nsa}
C {lab_pin.sym} 1360 1610 0 0 {name=l160 lab=gsb}
C {lab_pin.sym} 1400 1640 2 0 {name=l161 lab=nsm}
C {lab_pin.sym} 1400 1610 2 0 {name=l162 lab=vss}
T {10/1: regulated cascode} 1420 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1800 0 0 {name=MNSB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 1770 2 0 {name=l163 lab=gsb}
C {lab_pin.sym} -140 1800 0 0 {name=l164 lab=nsm}
C {lab_pin.sym} -100 1830 2 0 {name=l165 lab=vss}
C {lab_pin.sym} -100 1800 2 0 {name=l166 lab=vss}
T {4/4: booster, holds nsm equal to nrs} -80 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1800 0 0 {name=MPSB l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1830 2 0 {name=l167 lab=gsb}
C {lab_pin.sym} 160 1800 0 0 {name=l168 lab=ibias}
C {lab_pin.sym} 200 1770 2 0 {name=l169 lab=vdd}
C {lab_pin.sym} 200 1800 2 0 {name=l170 lab=vdd}
T {16/8: 1 uA booster load} 220 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=MKSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 2 0 {name=l171 lab=gsb}
C {lab_pin.sym} 460 1800 0 0 {name=l172 lab=enb}
C {lab_pin.sym} 500 1830 2 0 {name=l173 lab=vss}
C {lab_pin.sym} 500 1800 2 0 {name=l174 lab=vss}
T {0.5/0.13: cascode off when en = 0} 520 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MKSU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1830 2 0 {name=l175 lab=nsm}
C {lab_pin.sym} 760 1800 0 0 {name=l176 lab=en}
C {lab_pin.sym} 800 1770 2 0 {name=l177 lab=vdd}
C {lab_pin.sym} 800 1800 2 0 {name=l178 lab=vdd}
T {0.5/0.13: lifts nsm when en = 0 to stop hot leakage} 820 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=MNSW l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1770 2 0 {name=l179 lab=vctrl}
C {lab_pin.sym} 1060 1800 0 0 {name=l180 lab=dnb}
C {lab_pin.sym} 1100 1830 2 0 {name=l181 lab=nsa}
C {lab_pin.sym} 1100 1800 2 0 {name=l182 lab=vss}
T {3/0.13: same as MNMW, edges cancel} 1120 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1800 0 0 {name=MNSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1770 2 0 {name=l183 lab=dump}
C {lab_pin.sym} 1360 1800 0 0 {name=l184 lab=dn}
C {lab_pin.sym} 1400 1830 2 0 {name=l185 lab=nsa}
C {lab_pin.sym} 1400 1800 2 0 {name=l186 lab=vss}
T {3/0.13: same as MNSW} 1420 1845 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 main pump, 29 uA
------------------------------------------------------------} -160 2030 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 2140 0 0 {name=MPM l=2u w=116u ng=29 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 2170 2 0 {name=l187 lab=pm}
C {lab_pin.sym} -140 2140 0 0 {name=l188 lab=vbpm}
C {lab_pin.sym} -100 2110 2 0 {name=l189 lab=vdd}
C {lab_pin.sym} -100 2140 2 0 {name=l190 lab=vdd}
T {116/2: 29 fingers of 1 uA} -80 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2140 0 0 {name=MPMC l=0.5u w=90u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2170 2 0 {name=l191 lab=pma}
C {lab_pin.sym} 160 2140 0 0 {name=l192 lab=vpco}
C {lab_pin.sym} 200 2110 2 0 {name=l193 lab=pm}
C {lab_pin.sym} 200 2140 2 0 {name=l194 lab=vdd}
T {90/0.5: cascode at 2 uA per finger} 220 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2140 0 0 {name=MPMW l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2170 2 0 {name=l195 lab=vctrl}
C {lab_pin.sym} 460 2140 0 0 {name=l196 lab=upb}
C {lab_pin.sym} 500 2110 2 0 {name=l197 lab=pma}
C {lab_pin.sym} 500 2140 2 0 {name=l198 lab=vdd}
T {3/0.13: 25 mV drop at 29 uA} 520 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2140 0 0 {name=MPMD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2170 2 0 {name=l199 lab=dump}
C {lab_pin.sym} 760 2140 0 0 {name=l200 lab=up}
C {lab_pin.sym} 800 2110 2 0 {name=l201 lab=pma}
C {lab_pin.sym} 800 2140 2 0 {name=l202 lab=vdd}
T {3/0.13: same as MPMW} 820 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2140 0 0 {name=MNM l=2u w=38.57u ng=29 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2110 2 0 {name=l203 lab=nm}
C {lab_pin.sym} 1060 2140 0 0 {name=l204 lab=xm}
C {lab_pin.sym} 1100 2170 2 0 {name=l205 lab=vss}
C {lab_pin.sym} 1100 2140 2 0 {name=l206 lab=vss}
T {38.6/2: 29 fingers of 1 uA} 1120 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2140 0 0 {name=MNMC l=1u w=75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2110 2 0 {name=l207 lab=nma}
C {lab_pin.sym} 1360 2140 0 0 {name=l208 lab=vnco}
C {lab_pin.sym} 1400 2170 2 0 {name=l209 lab=nm}
C {lab_pin.sym} 1400 2140 2 0 {name=l210 lab=vss}
T {75/1: cascode at 2 uA per finger} 1420 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 2330 0 0 {name=MNMW l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 2300 2 0 {name=l211 lab=vctrl}
C {lab_pin.sym} -140 2330 0 0 {name=l212 lab=dn}
C {lab_pin.sym} -100 2360 2 0 {name=l213 lab=nma}
C {lab_pin.sym} -100 2330 2 0 {name=l214 lab=vss}
T {3/0.13: same as MPMW for equal input load} -80 2375 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2330 0 0 {name=MNMD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 2300 2 0 {name=l215 lab=dump}
C {lab_pin.sym} 160 2330 0 0 {name=l216 lab=dnb}
C {lab_pin.sym} 200 2360 2 0 {name=l217 lab=nma}
C {lab_pin.sym} 200 2330 2 0 {name=l218 lab=vss}
T {3/0.13: same as MNMW} 220 2375 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 wide legs, 375 uA
------------------------------------------------------------} -160 2560 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 2670 0 0 {name=MPW l=2u w=1500u ng=375 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 2700 2 0 {name=l219 lab=pw}
C {lab_pin.sym} -140 2670 0 0 {name=l220 lab=vbpm}
C {lab_pin.sym} -100 2640 2 0 {name=l221 lab=vdd}
C {lab_pin.sym} -100 2670 2 0 {name=l222 lab=vdd}
T {1500/2: 375 fingers of 1 uA} -80 2715 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2670 0 0 {name=MPWC l=0.5u w=1128u ng=188 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 2700 2 0 {name=l223 lab=pwa}
C {lab_pin.sym} 160 2670 0 0 {name=l224 lab=vpco}
C {lab_pin.sym} 200 2640 2 0 {name=l225 lab=pw}
C {lab_pin.sym} 200 2670 2 0 {name=l226 lab=vdd}
T {1128/0.5: cascode at 2 uA per finger; always on, so no bias node switches with the mode} 220 2715 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2670 0 0 {name=MPWW l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2700 2 0 {name=l227 lab=vctrl}
C {lab_pin.sym} 460 2670 0 0 {name=l228 lab=gpw}
C {lab_pin.sym} 500 2640 2 0 {name=l229 lab=pwa}
C {lab_pin.sym} 500 2670 2 0 {name=l230 lab=vdd}
T {16/0.13: 40 mV drop at 375 uA} 520 2715 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2670 0 0 {name=MPWD l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2700 2 0 {name=l231 lab=dump}
C {lab_pin.sym} 760 2670 0 0 {name=l232 lab=gpd}
C {lab_pin.sym} 800 2640 2 0 {name=l233 lab=pwa}
C {lab_pin.sym} 800 2670 2 0 {name=l234 lab=vdd}
T {16/0.13: same as MPWW} 820 2715 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2670 0 0 {name=MNW l=2u w=498.75u ng=375 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2640 2 0 {name=l235 lab=nw}
C {lab_pin.sym} 1060 2670 0 0 {name=l236 lab=xm}
C {lab_pin.sym} 1100 2700 2 0 {name=l237 lab=vss}
C {lab_pin.sym} 1100 2670 2 0 {name=l238 lab=vss}
T {500/2: 375 fingers of 1 uA} 1120 2715 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2670 0 0 {name=MNWC l=1u w=940u ng=188 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2640 2 0 {name=l239 lab=nwa}
C {lab_pin.sym} 1360 2670 0 0 {name=l240 lab=vnco}
C {lab_pin.sym} 1400 2700 2 0 {name=l241 lab=nw}
C {lab_pin.sym} 1400 2670 2 0 {name=l242 lab=vss}
T {940/1: cascode at 2 uA per finger; always on} 1420 2715 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 2860 0 0 {name=MNWW l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 2830 2 0 {name=l243 lab=vctrl}
C {lab_pin.sym} -140 2860 0 0 {name=l244 lab=gnw}
C {lab_pin.sym} -100 2890 2 0 {name=l245 lab=nwa}
C {lab_pin.sym} -100 2860 2 0 {name=l246 lab=vss}
T {8/0.13: 40 mV drop at 375 uA} -80 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 2860 0 0 {name=MNWD l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 2830 2 0 {name=l247 lab=dump}
C {lab_pin.sym} 160 2860 0 0 {name=l248 lab=gnk}
C {lab_pin.sym} 200 2890 2 0 {name=l249 lab=nwa}
C {lab_pin.sym} 200 2860 2 0 {name=l250 lab=vss}
T {8/0.13: same as MNWW} 220 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2860 0 0 {name=MGA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2890 2 0 {name=l251 lab=gpw}
C {lab_pin.sym} 460 2860 0 0 {name=l252 lab=up}
C {lab_pin.sym} 500 2830 2 0 {name=l253 lab=vdd}
C {lab_pin.sym} 500 2860 2 0 {name=l254 lab=vdd}
T {1/0.13: gate, small load on the PFD} 520 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2860 0 0 {name=MGA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2890 2 0 {name=l255 lab=gpw}
C {lab_pin.sym} 760 2860 0 0 {name=l256 lab=wide}
C {lab_pin.sym} 800 2830 2 0 {name=l257 lab=vdd}
C {lab_pin.sym} 800 2860 2 0 {name=l258 lab=vdd}
T {1/0.13: gate} 820 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2860 0 0 {name=MGA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2830 2 0 {name=l259 lab=gpw}
C {lab_pin.sym} 1060 2860 0 0 {name=l260 lab=up}
C {lab_pin.sym} 1100 2890 2 0 {name=l261 lab=gA}
C {lab_pin.sym} 1100 2860 2 0 {name=l262 lab=vss}
T {1/0.13: gate} 1120 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2860 0 0 {name=MGA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 2830 2 0 {name=l263 lab=gA}
C {lab_pin.sym} 1360 2860 0 0 {name=l264 lab=wide}
C {lab_pin.sym} 1400 2890 2 0 {name=l265 lab=vss}
C {lab_pin.sym} 1400 2860 2 0 {name=l266 lab=vss}
T {1/0.13: gate} 1420 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 3050 0 0 {name=MGB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 3080 2 0 {name=l267 lab=gB}
C {lab_pin.sym} -140 3050 0 0 {name=l268 lab=upb}
C {lab_pin.sym} -100 3020 2 0 {name=l269 lab=vdd}
C {lab_pin.sym} -100 3050 2 0 {name=l270 lab=vdd}
T {2/0.13: gate, small load on the PFD} -80 3095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3050 0 0 {name=MGB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 3080 2 0 {name=l271 lab=gpd}
C {lab_pin.sym} 160 3050 0 0 {name=l272 lab=wideb}
C {lab_pin.sym} 200 3020 2 0 {name=l273 lab=gB}
C {lab_pin.sym} 200 3050 2 0 {name=l274 lab=vdd}
T {2/0.13: gate} 220 3095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3050 0 0 {name=MGB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3020 2 0 {name=l275 lab=gpd}
C {lab_pin.sym} 460 3050 0 0 {name=l276 lab=upb}
C {lab_pin.sym} 500 3080 2 0 {name=l277 lab=vss}
C {lab_pin.sym} 500 3050 2 0 {name=l278 lab=vss}
T {0.5/0.13: gate} 520 3095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3050 0 0 {name=MGB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3020 2 0 {name=l279 lab=gpd}
C {lab_pin.sym} 760 3050 0 0 {name=l280 lab=wideb}
C {lab_pin.sym} 800 3080 2 0 {name=l281 lab=vss}
C {lab_pin.sym} 800 3050 2 0 {name=l282 lab=vss}
T {0.5/0.13: gate} 820 3095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3050 0 0 {name=MGC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3080 2 0 {name=l283 lab=gC}
C {lab_pin.sym} 1060 3050 0 0 {name=l284 lab=dnb}
C {lab_pin.sym} 1100 3020 2 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1100 3050 2 0 {name=l286 lab=vdd}
T {2/0.13: gate, small load on the PFD} 1120 3095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 3050 0 0 {name=MGC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3080 2 0 {name=l287 lab=gnw}
C {lab_pin.sym} 1360 3050 0 0 {name=l288 lab=wideb}
C {lab_pin.sym} 1400 3020 2 0 {name=l289 lab=gC}
C {lab_pin.sym} 1400 3050 2 0 {name=l290 lab=vdd}
T {2/0.13: gate} 1420 3095 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 3240 0 0 {name=MGC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 3210 2 0 {name=l291 lab=gnw}
C {lab_pin.sym} -140 3240 0 0 {name=l292 lab=dnb}
C {lab_pin.sym} -100 3270 2 0 {name=l293 lab=vss}
C {lab_pin.sym} -100 3240 2 0 {name=l294 lab=vss}
T {0.5/0.13: gate} -80 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3240 0 0 {name=MGC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 3210 2 0 {name=l295 lab=gnw}
C {lab_pin.sym} 160 3240 0 0 {name=l296 lab=wideb}
C {lab_pin.sym} 200 3270 2 0 {name=l297 lab=vss}
C {lab_pin.sym} 200 3240 2 0 {name=l298 lab=vss}
T {0.5/0.13: gate} 220 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3240 0 0 {name=MGD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3270 2 0 {name=l299 lab=gnk}
C {lab_pin.sym} 460 3240 0 0 {name=l300 lab=dn}
C {lab_pin.sym} 500 3210 2 0 {name=l301 lab=vdd}
C {lab_pin.sym} 500 3240 2 0 {name=l302 lab=vdd}
T {1/0.13: gate, small load on the PFD} 520 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3240 0 0 {name=MGD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3270 2 0 {name=l303 lab=gnk}
C {lab_pin.sym} 760 3240 0 0 {name=l304 lab=wide}
C {lab_pin.sym} 800 3210 2 0 {name=l305 lab=vdd}
C {lab_pin.sym} 800 3240 2 0 {name=l306 lab=vdd}
T {1/0.13: gate} 820 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3240 0 0 {name=MGD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3210 2 0 {name=l307 lab=gnk}
C {lab_pin.sym} 1060 3240 0 0 {name=l308 lab=dn}
C {lab_pin.sym} 1100 3270 2 0 {name=l309 lab=gD}
C {lab_pin.sym} 1100 3240 2 0 {name=l310 lab=vss}
T {1/0.13: gate} 1120 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3240 0 0 {name=MGD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 3210 2 0 {name=l311 lab=gD}
C {lab_pin.sym} 1360 3240 0 0 {name=l312 lab=wide}
C {lab_pin.sym} 1400 3270 2 0 {name=l313 lab=vss}
C {lab_pin.sym} 1400 3240 2 0 {name=l314 lab=vss}
T {1/0.13: gate} 1420 3285 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 dump buffer, unity gain from vctrl
------------------------------------------------------------} -160 3470 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 3580 0 0 {name=MAN1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 3550 2 0 {name=l315 lab=a1}
C {lab_pin.sym} -140 3580 0 0 {name=l316 lab=vctrl}
C {lab_pin.sym} -100 3610 2 0 {name=l317 lab=at}
C {lab_pin.sym} -100 3580 2 0 {name=l318 lab=vss}
T {20/1: 0.9 mV offset sigma} -80 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3580 0 0 {name=MAN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 3550 2 0 {name=l319 lab=a2}
C {lab_pin.sym} 160 3580 0 0 {name=l320 lab=dump}
C {lab_pin.sym} 200 3610 2 0 {name=l321 lab=at}
C {lab_pin.sym} 200 3580 2 0 {name=l322 lab=vss}
T {20/1: pair with MAN1} 220 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3580 0 0 {name=MANT l=2u w=13.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3550 2 0 {name=l323 lab=at}
C {lab_pin.sym} 460 3580 0 0 {name=l324 lab=xm}
C {lab_pin.sym} 500 3610 2 0 {name=l325 lab=vss}
C {lab_pin.sym} 500 3580 2 0 {name=l326 lab=vss}
T {13.3/2: 10 uA tail} 520 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3580 0 0 {name=MAL1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3610 2 0 {name=l327 lab=a1}
C {lab_pin.sym} 760 3580 0 0 {name=l328 lab=a1}
C {lab_pin.sym} 800 3550 2 0 {name=l329 lab=vdd}
C {lab_pin.sym} 800 3580 2 0 {name=l330 lab=vdd}
T {5/1: short, keeps this pole near 100 MHz} 820 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3580 0 0 {name=MAL2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3610 2 0 {name=l331 lab=a2}
C {lab_pin.sym} 1060 3580 0 0 {name=l332 lab=a2}
C {lab_pin.sym} 1100 3550 2 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1100 3580 2 0 {name=l334 lab=vdd}
T {5/1: pair with MAL1} 1120 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 3580 0 0 {name=MAO1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3610 2 0 {name=l335 lab=dump}
C {lab_pin.sym} 1360 3580 0 0 {name=l336 lab=a1}
C {lab_pin.sym} 1400 3550 2 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1400 3580 2 0 {name=l338 lab=vdd}
T {10/1: mirror gain 2} 1420 3625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 3770 0 0 {name=MAO2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 3800 2 0 {name=l339 lab=ab}
C {lab_pin.sym} -140 3770 0 0 {name=l340 lab=a2}
C {lab_pin.sym} -100 3740 2 0 {name=l341 lab=vdd}
C {lab_pin.sym} -100 3770 2 0 {name=l342 lab=vdd}
T {10/1: mirror gain 2} -80 3815 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 3770 0 0 {name=MAMC l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 3740 2 0 {name=l343 lab=ab}
C {lab_pin.sym} 160 3770 0 0 {name=l344 lab=vnc}
C {lab_pin.sym} 200 3800 2 0 {name=l345 lab=am1}
C {lab_pin.sym} 200 3770 2 0 {name=l346 lab=vss}
T {20/1: cascode, matches MAOC} 220 3815 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3770 0 0 {name=MAM1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3740 2 0 {name=l347 lab=am1}
C {lab_pin.sym} 460 3770 0 0 {name=l348 lab=ab}
C {lab_pin.sym} 500 3800 2 0 {name=l349 lab=vss}
C {lab_pin.sym} 500 3770 2 0 {name=l350 lab=vss}
T {4/0.5: sink mirror, small for speed} 520 3815 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3770 0 0 {name=MAOC l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3740 2 0 {name=l351 lab=dump}
C {lab_pin.sym} 760 3770 0 0 {name=l352 lab=vnc}
C {lab_pin.sym} 800 3800 2 0 {name=l353 lab=am2}
C {lab_pin.sym} 800 3770 2 0 {name=l354 lab=vss}
T {20/1: cascode keeps the mirror ratio over the window} 820 3815 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3770 0 0 {name=MAM2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3740 2 0 {name=l355 lab=am2}
C {lab_pin.sym} 1060 3770 0 0 {name=l356 lab=ab}
C {lab_pin.sym} 1100 3800 2 0 {name=l357 lab=vss}
C {lab_pin.sym} 1100 3770 2 0 {name=l358 lab=vss}
T {4/0.5: sink mirror} 1120 3815 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 3770 0 0 {name=MBP1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 3800 2 0 {name=l359 lab=b1}
C {lab_pin.sym} 1360 3770 0 0 {name=l360 lab=vctrl}
C {lab_pin.sym} 1400 3740 2 0 {name=l361 lab=bt}
C {lab_pin.sym} 1400 3770 2 0 {name=l362 lab=vdd}
T {40/1: carries the low end of the window} 1420 3815 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 3960 0 0 {name=MBP2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 3990 2 0 {name=l363 lab=b2}
C {lab_pin.sym} -140 3960 0 0 {name=l364 lab=dump}
C {lab_pin.sym} -100 3930 2 0 {name=l365 lab=bt}
C {lab_pin.sym} -100 3960 2 0 {name=l366 lab=vdd}
T {40/1: pair with MBP1} -80 4005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 3960 0 0 {name=MBPT l=2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 3990 2 0 {name=l367 lab=bt}
C {lab_pin.sym} 160 3960 0 0 {name=l368 lab=vbpm}
C {lab_pin.sym} 200 3930 2 0 {name=l369 lab=vdd}
C {lab_pin.sym} 200 3960 2 0 {name=l370 lab=vdd}
T {40/2: 10 uA tail} 220 4005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3960 0 0 {name=MBC1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3930 2 0 {name=l371 lab=b1}
C {lab_pin.sym} 460 3960 0 0 {name=l372 lab=vnc}
C {lab_pin.sym} 500 3990 2 0 {name=l373 lab=bm1}
C {lab_pin.sym} 500 3960 2 0 {name=l374 lab=vss}
T {10/1: cascoded load} 520 4005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3960 0 0 {name=MBL1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3930 2 0 {name=l375 lab=bm1}
C {lab_pin.sym} 760 3960 0 0 {name=l376 lab=b1}
C {lab_pin.sym} 800 3990 2 0 {name=l377 lab=vss}
C {lab_pin.sym} 800 3960 2 0 {name=l378 lab=vss}
T {2/0.5: load, mirrored x2 by MBO1} 820 4005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3960 0 0 {name=MBCO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3930 2 0 {name=l379 lab=dump}
C {lab_pin.sym} 1060 3960 0 0 {name=l380 lab=vnc}
C {lab_pin.sym} 1100 3990 2 0 {name=l381 lab=bmo}
C {lab_pin.sym} 1100 3960 2 0 {name=l382 lab=vss}
T {20/1: cascode keeps the mirror ratio over the window} 1120 4005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3960 0 0 {name=MBO1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 3930 2 0 {name=l383 lab=bmo}
C {lab_pin.sym} 1360 3960 0 0 {name=l384 lab=b1}
C {lab_pin.sym} 1400 3990 2 0 {name=l385 lab=vss}
C {lab_pin.sym} 1400 3960 2 0 {name=l386 lab=vss}
T {4/0.5: mirror gain 2} 1420 4005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 4150 0 0 {name=MBC2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 4120 2 0 {name=l387 lab=b2}
C {lab_pin.sym} -140 4150 0 0 {name=l388 lab=vnc}
C {lab_pin.sym} -100 4180 2 0 {name=l389 lab=bm2}
C {lab_pin.sym} -100 4150 2 0 {name=l390 lab=vss}
T {10/1: cascoded load} -80 4195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 4150 0 0 {name=MBL2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 4120 2 0 {name=l391 lab=bm2}
C {lab_pin.sym} 160 4150 0 0 {name=l392 lab=b2}
C {lab_pin.sym} 200 4180 2 0 {name=l393 lab=vss}
C {lab_pin.sym} 200 4150 2 0 {name=l394 lab=vss}
T {2/0.5: load, mirrored x2 by MBO2} 220 4195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 4150 0 0 {name=MBC3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 4120 2 0 {name=l395 lab=bd}
C {lab_pin.sym} 460 4150 0 0 {name=l396 lab=vnc}
C {lab_pin.sym} 500 4180 2 0 {name=l397 lab=bm3}
C {lab_pin.sym} 500 4150 2 0 {name=l398 lab=vss}
T {20/1: cascode} 520 4195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4150 0 0 {name=MBO2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4120 2 0 {name=l399 lab=bm3}
C {lab_pin.sym} 760 4150 0 0 {name=l400 lab=b2}
C {lab_pin.sym} 800 4180 2 0 {name=l401 lab=vss}
C {lab_pin.sym} 800 4150 2 0 {name=l402 lab=vss}
T {4/0.5: mirror gain 2} 820 4195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 4150 0 0 {name=MBD l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 4180 2 0 {name=l403 lab=bd}
C {lab_pin.sym} 1060 4150 0 0 {name=l404 lab=bd}
C {lab_pin.sym} 1100 4120 2 0 {name=l405 lab=vdd}
C {lab_pin.sym} 1100 4150 2 0 {name=l406 lab=vdd}
T {10/1: diode for the source side} 1120 4195 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 4150 0 0 {name=MBO3 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 4180 2 0 {name=l407 lab=dump}
C {lab_pin.sym} 1360 4150 0 0 {name=l408 lab=bd}
C {lab_pin.sym} 1400 4120 2 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1400 4150 2 0 {name=l410 lab=vdd}
T {10/1: mirror gain 1} 1420 4195 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -120 4340 0 0 {name=CDU model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 4310 0 0 {name=l411 lab=dump}
C {lab_pin.sym} -120 4370 0 0 {name=l412 lab=vss}
T {24 x 24: 0.86 pF, 50 deg margin at ff} -80 4385 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 wire estimates
------------------------------------------------------------} -160 4570 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/cap_cpara.sym} -120 4680 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -120 4650 0 0 {name=l413 lab=vctrl}
C {lab_pin.sym} -120 4710 0 0 {name=l414 lab=vss}
T {output route to the filter} -80 4725 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 180 4680 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 180 4650 0 0 {name=l415 lab=dump}
C {lab_pin.sym} 180 4710 0 0 {name=l416 lab=vss}
T {dump net across the switch rows} 220 4725 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 480 4680 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 4650 0 0 {name=l417 lab=up}
C {lab_pin.sym} 480 4710 0 0 {name=l418 lab=vss}
T {input route} 520 4725 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 780 4680 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 4650 0 0 {name=l419 lab=upb}
C {lab_pin.sym} 780 4710 0 0 {name=l420 lab=vss}
T {input route} 820 4725 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1080 4680 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 4650 0 0 {name=l421 lab=dn}
C {lab_pin.sym} 1080 4710 0 0 {name=l422 lab=vss}
T {input route} 1120 4725 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1380 4680 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1380 4650 0 0 {name=l423 lab=dnb}
C {lab_pin.sym} 1380 4710 0 0 {name=l424 lab=vss}
T {input route} 1420 4725 0 0 0.18 0.18 {}
