v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_lpf.sch             loop filter, wide bypass and preset
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=wide}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=preset}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=level[1:0]}
C {iopin.sym} -380 -280 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -200 0 0 {name=p6 lab=vss}
T {------------------------------------------------------------
 series R and the two capacitors
------------------------------------------------------------} -160 -280 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/rppd.sym} -120 -170 0 0 {name=RA w=1e-6 l=8.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -200 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -120 -140 0 0 {name=l2 lab=r1}
T {1/8.7: 2.3 kOhm, with the bypass switches 2.5 kOhm in wide mode} -80 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 180 -170 0 0 {name=RB1 w=1e-6 l=9.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -200 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 180 -140 0 0 {name=l4 lab=rb1}
T {1/9.7: 2.57 kOhm, three make 7.7 kOhm} 220 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 -170 0 0 {name=RB2 w=1e-6 l=9.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -200 0 0 {name=l5 lab=rb1}
C {lab_pin.sym} 480 -140 0 0 {name=l6 lab=rb2}
T {1/9.7: 2.57 kOhm} 520 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 -170 0 0 {name=RB3 w=1e-6 l=9.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -200 0 0 {name=l7 lab=rb2}
C {lab_pin.sym} 780 -140 0 0 {name=l8 lab=vc1}
T {1/9.7: 2.57 kOhm} 820 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -170 0 0 {name=MWN l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -200 2 0 {name=l9 lab=r1}
C {lab_pin.sym} 1060 -170 0 0 {name=l10 lab=wide}
C {lab_pin.sym} 1100 -140 2 0 {name=l11 lab=vc1}
C {lab_pin.sym} 1100 -170 2 0 {name=l12 lab=vss}
T {25/0.13: equal to MWP, so the charges the two release on opening cancel; kick on vctrl under 3 mV} 1120 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -170 0 0 {name=MWP l=0.13u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -140 2 0 {name=l13 lab=r1}
C {lab_pin.sym} 1360 -170 0 0 {name=l14 lab=wideb}
C {lab_pin.sym} 1400 -200 2 0 {name=l15 lab=vc1}
C {lab_pin.sym} 1400 -170 2 0 {name=l16 lab=vdd}
T {25/0.13: equal to MWN; with it about 200 Ohm over the window} 1420 -125 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -120 20 0 0 {name=C1A model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -10 0 0 {name=l17 lab=vc1}
C {lab_pin.sym} -120 50 0 0 {name=l18 lab=vss}
T {100 x 100: 15 pF, one quarter of C1} -80 65 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 180 20 0 0 {name=C1B model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -10 0 0 {name=l19 lab=vc1}
C {lab_pin.sym} 180 50 0 0 {name=l20 lab=vss}
T {100 x 100: 15 pF} 220 65 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 480 20 0 0 {name=C1C model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -10 0 0 {name=l21 lab=vc1}
C {lab_pin.sym} 480 50 0 0 {name=l22 lab=vss}
T {100 x 100: 15 pF} 520 65 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 780 20 0 0 {name=C1D model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -10 0 0 {name=l23 lab=vc1}
C {lab_pin.sym} 780 50 0 0 {name=l24 lab=vss}
T {100 x 100: 15 pF} 820 65 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1080 20 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -10 0 0 {name=l25 lab=vctrl}
C {lab_pin.sym} 1080 50 0 0 {name=l26 lab=vss}
T {31.6 x 31.6: 1.5 pF} 1120 65 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 preset divider and taps
------------------------------------------------------------} -160 250 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/rppd.sym} -120 360 0 0 {name=RD1 w=1e-6 l=9.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -120 390 0 0 {name=l28 lab=ttop}
T {1/9.8: 7 units of the 7:5:5:7 divider} -80 405 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 180 360 0 0 {name=RD2 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 330 0 0 {name=l29 lab=ttop}
C {lab_pin.sym} 180 390 0 0 {name=l30 lab=tmid}
T {1/7: 5 units} 220 405 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 480 360 0 0 {name=RD3 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 330 0 0 {name=l31 lab=tmid}
C {lab_pin.sym} 480 390 0 0 {name=l32 lab=tbot}
T {1/7: 5 units} 520 405 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 360 0 0 {name=RD4 w=1e-6 l=9.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 330 0 0 {name=l33 lab=tbot}
C {lab_pin.sym} 780 390 0 0 {name=l34 lab=dbot}
T {1/9.8: 7 units, 9 kOhm in all, 130 uA in preset} 820 405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=MDS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 330 2 0 {name=l35 lab=dbot}
C {lab_pin.sym} 1060 360 0 0 {name=l36 lab=preset}
C {lab_pin.sym} 1100 390 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 1100 360 2 0 {name=l38 lab=vss}
T {20/0.13: 20 Ohm, 0.3 % of the bottom leg} 1120 405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 360 0 0 {name=MMBN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 330 2 0 {name=l39 lab=tbot}
C {lab_pin.sym} 1360 360 0 0 {name=l40 lab=sbot}
C {lab_pin.sym} 1400 390 2 0 {name=l41 lab=tap}
C {lab_pin.sym} 1400 360 2 0 {name=l42 lab=vss}
T {8/0.13: tap switch} 1420 405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 550 0 0 {name=MMBP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 580 2 0 {name=l43 lab=tbot}
C {lab_pin.sym} -140 550 0 0 {name=l44 lab=sbotb}
C {lab_pin.sym} -100 520 2 0 {name=l45 lab=tap}
C {lab_pin.sym} -100 550 2 0 {name=l46 lab=vdd}
T {8/0.13: tap switch} -80 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 550 0 0 {name=MMMN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 520 2 0 {name=l47 lab=tmid}
C {lab_pin.sym} 160 550 0 0 {name=l48 lab=level[0]}
C {lab_pin.sym} 200 580 2 0 {name=l49 lab=tap}
C {lab_pin.sym} 200 550 2 0 {name=l50 lab=vss}
T {8/0.13: tap switch, levels 1 and 3} 220 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 550 0 0 {name=MMMP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 580 2 0 {name=l51 lab=tmid}
C {lab_pin.sym} 460 550 0 0 {name=l52 lab=l0b}
C {lab_pin.sym} 500 520 2 0 {name=l53 lab=tap}
C {lab_pin.sym} 500 550 2 0 {name=l54 lab=vdd}
T {8/0.13: tap switch} 520 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 550 0 0 {name=MMTN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 520 2 0 {name=l55 lab=ttop}
C {lab_pin.sym} 760 550 0 0 {name=l56 lab=stop}
C {lab_pin.sym} 800 580 2 0 {name=l57 lab=tap}
C {lab_pin.sym} 800 550 2 0 {name=l58 lab=vss}
T {8/0.13: tap switch} 820 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 550 0 0 {name=MMTP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 580 2 0 {name=l59 lab=ttop}
C {lab_pin.sym} 1060 550 0 0 {name=l60 lab=stopb}
C {lab_pin.sym} 1100 520 2 0 {name=l61 lab=tap}
C {lab_pin.sym} 1100 550 2 0 {name=l62 lab=vdd}
T {8/0.13: tap switch} 1120 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 550 0 0 {name=MPVN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 520 2 0 {name=l63 lab=tap}
C {lab_pin.sym} 1360 550 0 0 {name=l64 lab=preset}
C {lab_pin.sym} 1400 580 2 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 1400 550 2 0 {name=l66 lab=vss}
T {8/0.13: preset to vctrl} 1420 595 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 740 0 0 {name=MPVP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 770 2 0 {name=l67 lab=tap}
C {lab_pin.sym} -140 740 0 0 {name=l68 lab=presetb}
C {lab_pin.sym} -100 710 2 0 {name=l69 lab=vctrl}
C {lab_pin.sym} -100 740 2 0 {name=l70 lab=vdd}
T {8/0.13: preset to vctrl} -80 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 740 0 0 {name=MPCN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 710 2 0 {name=l71 lab=tap}
C {lab_pin.sym} 160 740 0 0 {name=l72 lab=preset}
C {lab_pin.sym} 200 770 2 0 {name=l73 lab=vc1}
C {lab_pin.sym} 200 740 2 0 {name=l74 lab=vss}
T {8/0.13: also charges C1 directly, 1 us settling} 220 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 740 0 0 {name=MPCP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 2 0 {name=l75 lab=tap}
C {lab_pin.sym} 460 740 0 0 {name=l76 lab=presetb}
C {lab_pin.sym} 500 710 2 0 {name=l77 lab=vc1}
C {lab_pin.sym} 500 740 2 0 {name=l78 lab=vdd}
T {8/0.13: also charges C1 directly} 520 785 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 level decode
------------------------------------------------------------} -160 970 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1080 0 0 {name=MI01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1110 2 0 {name=l79 lab=l0b}
C {lab_pin.sym} -140 1080 0 0 {name=l80 lab=level[0]}
C {lab_pin.sym} -100 1050 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} -100 1080 2 0 {name=l82 lab=vdd}
T {minimum inverter, static} -80 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1080 0 0 {name=MI02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1050 2 0 {name=l83 lab=l0b}
C {lab_pin.sym} 160 1080 0 0 {name=l84 lab=level[0]}
C {lab_pin.sym} 200 1110 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 200 1080 2 0 {name=l86 lab=vss}
T {minimum inverter, static} 220 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1080 0 0 {name=MI11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1110 2 0 {name=l87 lab=l1b}
C {lab_pin.sym} 460 1080 0 0 {name=l88 lab=level[1]}
C {lab_pin.sym} 500 1050 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 500 1080 2 0 {name=l90 lab=vdd}
T {minimum inverter, static} 520 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MI12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 2 0 {name=l91 lab=l1b}
C {lab_pin.sym} 760 1080 0 0 {name=l92 lab=level[1]}
C {lab_pin.sym} 800 1110 2 0 {name=l93 lab=vss}
C {lab_pin.sym} 800 1080 2 0 {name=l94 lab=vss}
T {minimum inverter, static} 820 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1080 0 0 {name=MIW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1110 2 0 {name=l95 lab=wideb}
C {lab_pin.sym} 1060 1080 0 0 {name=l96 lab=wide}
C {lab_pin.sym} 1100 1050 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1100 1080 2 0 {name=l98 lab=vdd}
T {minimum inverter, static} 1120 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1080 0 0 {name=MIW2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1050 2 0 {name=l99 lab=wideb}
C {lab_pin.sym} 1360 1080 0 0 {name=l100 lab=wide}
C {lab_pin.sym} 1400 1110 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 1400 1080 2 0 {name=l102 lab=vss}
T {minimum inverter, static} 1420 1125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1270 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1300 2 0 {name=l103 lab=presetb}
C {lab_pin.sym} -140 1270 0 0 {name=l104 lab=preset}
C {lab_pin.sym} -100 1240 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} -100 1270 2 0 {name=l106 lab=vdd}
T {minimum inverter, static} -80 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1270 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1240 2 0 {name=l107 lab=presetb}
C {lab_pin.sym} 160 1270 0 0 {name=l108 lab=preset}
C {lab_pin.sym} 200 1300 2 0 {name=l109 lab=vss}
C {lab_pin.sym} 200 1270 2 0 {name=l110 lab=vss}
T {minimum inverter, static} 220 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1270 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1300 2 0 {name=l111 lab=na}
C {lab_pin.sym} 460 1270 0 0 {name=l112 lab=level[1]}
C {lab_pin.sym} 500 1240 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} 500 1270 2 0 {name=l114 lab=vdd}
T {sbot = nor(level[1], level[0])} 520 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1270 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1300 2 0 {name=l115 lab=sbot}
C {lab_pin.sym} 760 1270 0 0 {name=l116 lab=level[0]}
C {lab_pin.sym} 800 1240 2 0 {name=l117 lab=na}
C {lab_pin.sym} 800 1270 2 0 {name=l118 lab=vdd}
T {nor, static} 820 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1270 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1240 2 0 {name=l119 lab=sbot}
C {lab_pin.sym} 1060 1270 0 0 {name=l120 lab=level[1]}
C {lab_pin.sym} 1100 1300 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 1100 1270 2 0 {name=l122 lab=vss}
T {nor, static} 1120 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1270 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1240 2 0 {name=l123 lab=sbot}
C {lab_pin.sym} 1360 1270 0 0 {name=l124 lab=level[0]}
C {lab_pin.sym} 1400 1300 2 0 {name=l125 lab=vss}
C {lab_pin.sym} 1400 1270 2 0 {name=l126 lab=vss}
T {nor, static} 1420 1315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1460 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1490 2 0 {name=l127 lab=nb}
C {lab_pin.sym} -140 1460 0 0 {name=l128 lab=l1b}
C {lab_pin.sym} -100 1430 2 0 {name=l129 lab=vdd}
C {lab_pin.sym} -100 1460 2 0 {name=l130 lab=vdd}
T {stop = nor(l1b, level[0])} -80 1505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1460 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 1490 2 0 {name=l131 lab=stop}
C {lab_pin.sym} 160 1460 0 0 {name=l132 lab=level[0]}
C {lab_pin.sym} 200 1430 2 0 {name=l133 lab=nb}
C {lab_pin.sym} 200 1460 2 0 {name=l134 lab=vdd}
T {nor, static} 220 1505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1460 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1430 2 0 {name=l135 lab=stop}
C {lab_pin.sym} 460 1460 0 0 {name=l136 lab=l1b}
C {lab_pin.sym} 500 1490 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 500 1460 2 0 {name=l138 lab=vss}
T {nor, static} 520 1505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1460 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1430 2 0 {name=l139 lab=stop}
C {lab_pin.sym} 760 1460 0 0 {name=l140 lab=level[0]}
C {lab_pin.sym} 800 1490 2 0 {name=l141 lab=vss}
C {lab_pin.sym} 800 1460 2 0 {name=l142 lab=vss}
T {nor, static} 820 1505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1460 0 0 {name=MIB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1490 2 0 {name=l143 lab=sbotb}
C {lab_pin.sym} 1060 1460 0 0 {name=l144 lab=sbot}
C {lab_pin.sym} 1100 1430 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1100 1460 2 0 {name=l146 lab=vdd}
T {minimum inverter, static} 1120 1505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1460 0 0 {name=MIB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1430 2 0 {name=l147 lab=sbotb}
C {lab_pin.sym} 1360 1460 0 0 {name=l148 lab=sbot}
C {lab_pin.sym} 1400 1490 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 1400 1460 2 0 {name=l150 lab=vss}
T {minimum inverter, static} 1420 1505 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 1650 0 0 {name=MIT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 1680 2 0 {name=l151 lab=stopb}
C {lab_pin.sym} -140 1650 0 0 {name=l152 lab=stop}
C {lab_pin.sym} -100 1620 2 0 {name=l153 lab=vdd}
C {lab_pin.sym} -100 1650 2 0 {name=l154 lab=vdd}
T {minimum inverter, static} -80 1695 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1650 0 0 {name=MIT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 1620 2 0 {name=l155 lab=stopb}
C {lab_pin.sym} 160 1650 0 0 {name=l156 lab=stop}
C {lab_pin.sym} 200 1680 2 0 {name=l157 lab=vss}
C {lab_pin.sym} 200 1650 2 0 {name=l158 lab=vss}
T {minimum inverter, static} 220 1695 0 0 0.18 0.18 {}
T {------------------------------------------------------------
 wire estimates
------------------------------------------------------------} -160 1880 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/cap_cpara.sym} -120 1990 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -120 1960 0 0 {name=l159 lab=vctrl}
C {lab_pin.sym} -120 2020 0 0 {name=l160 lab=vss}
T {route from the pumps to the VCO input} -80 2035 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 180 1990 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 180 1960 0 0 {name=l161 lab=r1}
C {lab_pin.sym} 180 2020 0 0 {name=l162 lab=vss}
T {route to the bypass switch} 220 2035 0 0 0.18 0.18 {}
