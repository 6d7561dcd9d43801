v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_vco_bias.sch        replica bias and banded vctrl-to-current converter
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=band[1:0]}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=pd}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=ibias}
C {opin.sym} -380 -240 0 0 {name=p5 lab=vbp}
C {opin.sym} -380 -200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -380 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -360 0 0 {name=MB0 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 2 0 {name=l1 lab=ibias}
C {lab_pin.sym} -120 -360 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -80 -390 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -360 2 0 {name=l4 lab=vdd}
T {W/L 8/2: diode for the 10 uA from spora_bias} -60 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -360 0 0 {name=MB1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 2 0 {name=l5 lab=nref}
C {lab_pin.sym} 140 -360 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 -390 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -360 2 0 {name=l8 lab=vdd}
T {W/L 8/2: 1:1 copy of ibias} 200 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 0 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -390 2 0 {name=l9 lab=nref}
C {lab_pin.sym} 400 -360 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 440 -330 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 440 -360 2 0 {name=l12 lab=vss}
T {W/L 2/2: 10 uA reference diode} 460 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -360 0 0 {name=MN1 l=2u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -390 2 0 {name=l13 lab=nsum}
C {lab_pin.sym} 660 -360 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 700 -330 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 700 -360 2 0 {name=l16 lab=vss}
T {1.4 x MN0: 14 uA floor, sets the bottom of each band} 720 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -360 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -390 2 0 {name=l17 lab=vref}
C {lab_pin.sym} 920 -360 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 960 -330 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 960 -360 2 0 {name=l20 lab=vss}
T {W/L 2/2: 10 uA through RREF} 980 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 -360 0 0 {name=RREF w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -390 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1200 -330 0 0 {name=l22 lab=vref}
T {rppd 0.5/97: 50 kOhm, vref 0.5 V below vdd} 1240 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -160 0 0 {name=MN3 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -190 2 0 {name=l23 lab=otail}
C {lab_pin.sym} -120 -160 0 0 {name=l24 lab=nref}
C {lab_pin.sym} -80 -130 2 0 {name=l25 lab=vss}
C {lab_pin.sym} -80 -160 2 0 {name=l26 lab=vss}
T {4 x MN0: 40 uA tail, slews vbp at 30 mV/ns} -60 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -160 0 0 {name=MV l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -190 2 0 {name=l27 lab=nsum}
C {lab_pin.sym} 140 -160 0 0 {name=l28 lab=vctrl}
C {lab_pin.sym} 180 -130 2 0 {name=l29 lab=nvs}
C {lab_pin.sym} 180 -160 2 0 {name=l30 lab=vss}
T {W/L 20/1: wide so vgs stays near 0.3 V, RV sets the slope} 200 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=MVS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -190 2 0 {name=l31 lab=nvs}
C {lab_pin.sym} 400 -160 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 440 -130 2 0 {name=l33 lab=nvr}
C {lab_pin.sym} 440 -160 2 0 {name=l34 lab=vss}
T {W/L 4/0.13: power-down switch, about 100 Ohm} 460 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 -160 0 0 {name=RV w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -190 0 0 {name=l35 lab=nvr}
C {lab_pin.sym} 680 -130 0 0 {name=l36 lab=vss}
T {rppd 1/77: 20 kOhm, 50 uA/V converter gain} 720 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -160 0 0 {name=MPS l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -130 2 0 {name=l37 lab=nsum}
C {lab_pin.sym} 920 -160 0 0 {name=l38 lab=nsum}
C {lab_pin.sym} 960 -190 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 960 -160 2 0 {name=l40 lab=vdd}
T {8 fingers 3/0.5: low vsg keeps MV saturated at the window top} 980 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=ML0 l=0.5u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l41 lab=vbn}
C {lab_pin.sym} 1180 -160 0 0 {name=l42 lab=nsum}
C {lab_pin.sym} 1220 -190 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -160 2 0 {name=l44 lab=vdd}
T {10 fingers: base leg, always on} 1240 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 40 0 0 {name=ML1 l=0.5u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 2 0 {name=l45 lab=s1}
C {lab_pin.sym} -120 40 0 0 {name=l46 lab=nsum}
C {lab_pin.sym} -80 10 2 0 {name=l47 lab=vdd}
C {lab_pin.sym} -80 40 2 0 {name=l48 lab=vdd}
T {3 fingers: band 1 and up, x1.3} -60 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 70 2 0 {name=l49 lab=vbn}
C {lab_pin.sym} 140 40 0 0 {name=l50 lab=t1b}
C {lab_pin.sym} 180 10 2 0 {name=l51 lab=s1}
C {lab_pin.sym} 180 40 2 0 {name=l52 lab=vdd}
T {W/L 2/0.13: leg switch} 200 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 40 0 0 {name=ML2 l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 70 2 0 {name=l53 lab=s2}
C {lab_pin.sym} 400 40 0 0 {name=l54 lab=nsum}
C {lab_pin.sym} 440 10 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 440 40 2 0 {name=l56 lab=vdd}
T {4 fingers: band 2 and up, x1.7} 460 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 40 0 0 {name=MW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 70 2 0 {name=l57 lab=vbn}
C {lab_pin.sym} 660 40 0 0 {name=l58 lab=t2b}
C {lab_pin.sym} 700 10 2 0 {name=l59 lab=s2}
C {lab_pin.sym} 700 40 2 0 {name=l60 lab=vdd}
T {W/L 2/0.13: leg switch} 720 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 40 0 0 {name=ML3 l=0.5u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 70 2 0 {name=l61 lab=s3}
C {lab_pin.sym} 920 40 0 0 {name=l62 lab=nsum}
C {lab_pin.sym} 960 10 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 960 40 2 0 {name=l64 lab=vdd}
T {5 fingers: band 3, x2.2} 980 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 40 0 0 {name=MW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 2 0 {name=l65 lab=vbn}
C {lab_pin.sym} 1180 40 0 0 {name=l66 lab=t3b}
C {lab_pin.sym} 1220 10 2 0 {name=l67 lab=s3}
C {lab_pin.sym} 1220 40 2 0 {name=l68 lab=vdd}
T {W/L 2/0.13: leg switch} 1240 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 240 0 0 {name=MND l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 210 2 0 {name=l69 lab=vbn}
C {lab_pin.sym} -120 240 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} -80 270 2 0 {name=l71 lab=vss}
C {lab_pin.sym} -80 240 2 0 {name=l72 lab=vss}
T {1/4 of a stage tail: tail current is 4 x leg sum} -60 285 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 160 240 0 0 {name=CVN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 210 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 160 270 0 0 {name=l74 lab=vss}
T {14 x 14 um, 0.3 pF: filters ring kicks on the tail gates} 200 285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=MRT l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 210 2 0 {name=l75 lab=rtail}
C {lab_pin.sym} 400 240 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 440 270 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 440 240 2 0 {name=l78 lab=vss}
T {W/L 4/0.26: 1/4 of a stage tail} 460 285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 2 0 {name=l79 lab=rep}
C {lab_pin.sym} 660 240 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 700 270 2 0 {name=l81 lab=rtail}
C {lab_pin.sym} 700 240 2 0 {name=l82 lab=vss}
T {W/L 2/0.13: 1/4 of an input device, fully on} 720 285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 240 0 0 {name=MR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 210 2 0 {name=l83 lab=rep}
C {lab_pin.sym} 920 240 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 960 270 2 0 {name=l85 lab=rtail}
C {lab_pin.sym} 960 240 2 0 {name=l86 lab=vss}
T {W/L 2/0.13: 1/4 of a latch device, fully on} 980 285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MRP l=0.26u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l87 lab=rep}
C {lab_pin.sym} 1180 240 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 1220 210 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 240 2 0 {name=l90 lab=vdd}
T {W/L 2.5/0.26: 1/4 of a stage load} 1240 285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 440 0 0 {name=MO1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 410 2 0 {name=l91 lab=oa}
C {lab_pin.sym} -120 440 0 0 {name=l92 lab=rep}
C {lab_pin.sym} -80 470 2 0 {name=l93 lab=otail}
C {lab_pin.sym} -80 440 2 0 {name=l94 lab=vss}
T {W/L 4/0.5: low offset, low tail headroom} -60 485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 0 {name=MO2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 410 2 0 {name=l95 lab=vbp}
C {lab_pin.sym} 140 440 0 0 {name=l96 lab=vref}
C {lab_pin.sym} 180 470 2 0 {name=l97 lab=otail}
C {lab_pin.sym} 180 440 2 0 {name=l98 lab=vss}
T {W/L 4/0.5: matches MO1} 200 485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MO3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 2 0 {name=l99 lab=oa}
C {lab_pin.sym} 400 440 0 0 {name=l100 lab=oa}
C {lab_pin.sym} 440 410 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 440 440 2 0 {name=l102 lab=vdd}
T {W/L 4/0.5: mirror load} 460 485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 440 0 0 {name=MO4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 470 2 0 {name=l103 lab=vbp}
C {lab_pin.sym} 660 440 0 0 {name=l104 lab=oa}
C {lab_pin.sym} 700 410 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} 700 440 2 0 {name=l106 lab=vdd}
T {W/L 4/0.5: mirror load} 720 485 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 940 440 0 0 {name=CVP model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 410 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 940 470 0 0 {name=l108 lab=vbp}
T {28 x 28 um, 1.2 pF to vdd: dominant pole, vbp follows vdd} 980 485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 2 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1180 440 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 1220 470 2 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 440 2 0 {name=l112 lab=vss}
T {W/L 2/0.13: stops the tails} 1240 485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 640 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 610 2 0 {name=l113 lab=vbp}
C {lab_pin.sym} -120 640 0 0 {name=l114 lab=pd}
C {lab_pin.sym} -80 670 2 0 {name=l115 lab=vss}
C {lab_pin.sym} -80 640 2 0 {name=l116 lab=vss}
T {W/L 1/0.13: loads fully on, outputs high} -60 685 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 640 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 670 2 0 {name=l117 lab=pdb}
C {lab_pin.sym} 140 640 0 0 {name=l118 lab=pd}
C {lab_pin.sym} 180 610 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 180 640 2 0 {name=l120 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 200 685 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 2 0 {name=l121 lab=pdb}
C {lab_pin.sym} 400 640 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 440 670 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 440 640 2 0 {name=l124 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 460 685 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 640 0 0 {name=MI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 670 2 0 {name=l125 lab=t2b}
C {lab_pin.sym} 660 640 0 0 {name=l126 lab=band[1]}
C {lab_pin.sym} 700 610 2 0 {name=l127 lab=vdd}
C {lab_pin.sym} 700 640 2 0 {name=l128 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 720 685 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 640 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 610 2 0 {name=l129 lab=t2b}
C {lab_pin.sym} 920 640 0 0 {name=l130 lab=band[1]}
C {lab_pin.sym} 960 670 2 0 {name=l131 lab=vss}
C {lab_pin.sym} 960 640 2 0 {name=l132 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 980 685 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MI5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 2 0 {name=l133 lab=nor}
C {lab_pin.sym} 1180 640 0 0 {name=l134 lab=band[1]}
C {lab_pin.sym} 1220 610 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 640 2 0 {name=l136 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 1240 685 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 840 0 0 {name=MI6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 870 2 0 {name=l137 lab=t1b}
C {lab_pin.sym} -120 840 0 0 {name=l138 lab=band[0]}
C {lab_pin.sym} -80 810 2 0 {name=l139 lab=nor}
C {lab_pin.sym} -80 840 2 0 {name=l140 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} -60 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 840 0 0 {name=MI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 810 2 0 {name=l141 lab=t1b}
C {lab_pin.sym} 140 840 0 0 {name=l142 lab=band[1]}
C {lab_pin.sym} 180 870 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 180 840 2 0 {name=l144 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 200 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MI8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 2 0 {name=l145 lab=t1b}
C {lab_pin.sym} 400 840 0 0 {name=l146 lab=band[0]}
C {lab_pin.sym} 440 870 2 0 {name=l147 lab=vss}
C {lab_pin.sym} 440 840 2 0 {name=l148 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 460 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 840 0 0 {name=MI9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 870 2 0 {name=l149 lab=t3b}
C {lab_pin.sym} 660 840 0 0 {name=l150 lab=band[1]}
C {lab_pin.sym} 700 810 2 0 {name=l151 lab=vdd}
C {lab_pin.sym} 700 840 2 0 {name=l152 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 720 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 840 0 0 {name=MI10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 870 2 0 {name=l153 lab=t3b}
C {lab_pin.sym} 920 840 0 0 {name=l154 lab=band[0]}
C {lab_pin.sym} 960 810 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 960 840 2 0 {name=l156 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 980 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MI11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 2 0 {name=l157 lab=t3b}
C {lab_pin.sym} 1180 840 0 0 {name=l158 lab=band[1]}
C {lab_pin.sym} 1220 870 2 0 {name=l159 lab=nand}
C {lab_pin.sym} 1220 840 2 0 {name=l160 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 1240 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1040 0 0 {name=MI12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1010 2 0 {name=l161 lab=nand}
C {lab_pin.sym} -120 1040 0 0 {name=l162 lab=band[0]}
C {lab_pin.sym} -80 1070 2 0 {name=l163 lab=vss}
C {lab_pin.sym} -80 1040 2 0 {name=l164 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} -60 1085 0 0 0.18 0.18 {}
