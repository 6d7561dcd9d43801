v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_vco_bias.sch        filtered band legs, vctrl leg and replica bias
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=band[1:0]}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=pd}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=ibias}
C {opin.sym} -380 -240 0 0 {name=p5 lab=vbp}
C {opin.sym} -380 -200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -380 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -120 0 0 {name=p8 lab=vss}
T {------------------------------------------------------------------------------
 Reference and its filter
------------------------------------------------------------------------------} -420 -80 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/rppd.sym} -100 40 0 0 {name=RB0 w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 10 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 70 0 0 {name=l2 lab=sb0}
T {rppd 0.5/29: 15 kOhm unit, 0.15 V at 10 uA} -60 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MB0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 70 2 0 {name=l3 lab=vd0}
C {lab_pin.sym} 140 40 0 0 {name=l4 lab=ga}
C {lab_pin.sym} 180 10 2 0 {name=l5 lab=sb0}
C {lab_pin.sym} 180 40 2 0 {name=l6 lab=vdd}
T {W/L 4/0.5: unit, the amplifier sets its current to 0.2 vdd over RR} 200 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=MFI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 10 2 0 {name=l7 lab=fi}
C {lab_pin.sym} 400 40 0 0 {name=l8 lab=pdb}
C {lab_pin.sym} 440 70 2 0 {name=l9 lab=ga}
C {lab_pin.sym} 440 40 2 0 {name=l10 lab=vss}
T {W/L 2/0.13: NMOS, since ga sits near 0.5 V; opens in power-down so that CF keeps its charge} 460 85 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 40 0 0 {name=RF w=0.5e-6 l=620e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 10 0 0 {name=l11 lab=fi}
C {lab_pin.sym} 680 70 0 0 {name=l12 lab=pf}
T {rppd 0.5/620: 320 kOhm, with CF a corner near 100 kHz} 720 85 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 940 40 0 0 {name=CF model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 10 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 940 70 0 0 {name=l14 lab=pf}
T {57.5 x 57.5 um, 5 pF to vdd: the legs keep their bias when vdd moves, small enough for start-up} 980 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MSU l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 2 0 {name=l15 lab=pf}
C {lab_pin.sym} 1180 40 0 0 {name=l16 lab=su}
C {lab_pin.sym} 1220 70 2 0 {name=l17 lab=fi}
C {lab_pin.sym} 1220 40 2 0 {name=l18 lab=vss}
T {W/L 4/0.13: shorts RF until the start-up timer ends} 1240 85 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1460 40 0 0 {name=CWF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 10 0 0 {name=l19 lab=pf}
C {lab_pin.sym} 1460 70 0 0 {name=l20 lab=vdd}
T {pf over the leg array} 1500 85 0 0 0.18 0.18 {}
T {------------------------------------------------------------------------------
 Start-up timer and kick
------------------------------------------------------------------------------} -420 160 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 280 0 0 {name=MTP l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 310 2 0 {name=l21 lab=nt}
C {lab_pin.sym} -120 280 0 0 {name=l22 lab=pd}
C {lab_pin.sym} -80 250 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} -80 280 2 0 {name=l24 lab=vdd}
T {W/L 0.3/10: about 1 uA, the window closes 0.07 to 0.24 us after the supply ramp} -60 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 280 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 2 0 {name=l25 lab=nt}
C {lab_pin.sym} 140 280 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 180 310 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 180 280 2 0 {name=l28 lab=vss}
T {W/L 1/0.13: restarts the timer in power-down} 200 325 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 280 0 0 {name=CT model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l29 lab=nt}
C {lab_pin.sym} 420 310 0 0 {name=l30 lab=vss}
T {13 x 13 um, 0.25 pF} 460 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 280 0 0 {name=MRP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 310 2 0 {name=l31 lab=nrdy}
C {lab_pin.sym} 660 280 0 0 {name=l32 lab=nt}
C {lab_pin.sym} 700 250 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 700 280 2 0 {name=l34 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 720 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 2 0 {name=l35 lab=nrdy}
C {lab_pin.sym} 920 280 0 0 {name=l36 lab=nt}
C {lab_pin.sym} 960 310 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 960 280 2 0 {name=l38 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 980 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 280 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 310 2 0 {name=l39 lab=sub}
C {lab_pin.sym} 1180 280 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 1220 250 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 280 2 0 {name=l42 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 1240 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 480 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 510 2 0 {name=l43 lab=sub}
C {lab_pin.sym} -120 480 0 0 {name=l44 lab=nrdy}
C {lab_pin.sym} -80 450 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} -80 480 2 0 {name=l46 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} -60 525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 480 0 0 {name=MSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 2 0 {name=l47 lab=sub}
C {lab_pin.sym} 140 480 0 0 {name=l48 lab=pdb}
C {lab_pin.sym} 180 510 2 0 {name=l49 lab=sm}
C {lab_pin.sym} 180 480 2 0 {name=l50 lab=vss}
T {W/L 0.6/0.13: static logic, minimum size} 200 525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MSN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 2 0 {name=l51 lab=sm}
C {lab_pin.sym} 400 480 0 0 {name=l52 lab=nrdy}
C {lab_pin.sym} 440 510 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 440 480 2 0 {name=l54 lab=vss}
T {W/L 0.6/0.13: static logic, minimum size} 460 525 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 480 0 0 {name=RSS w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 680 510 0 0 {name=l56 lab=ssn}
T {rppd 0.5/29: one unit} 720 525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 480 0 0 {name=MSS l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 510 2 0 {name=l57 lab=sd}
C {lab_pin.sym} 920 480 0 0 {name=l58 lab=pf}
C {lab_pin.sym} 960 450 2 0 {name=l59 lab=ssn}
C {lab_pin.sym} 960 480 2 0 {name=l60 lab=vdd}
T {W/L 4/0.5: sense leg, one unit} 980 525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 2 0 {name=l61 lab=sn}
C {lab_pin.sym} 1180 480 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 1220 450 2 0 {name=l63 lab=sd}
C {lab_pin.sym} 1220 480 2 0 {name=l64 lab=vdd}
T {W/L 1/0.13: sense leg off in power-down} 1240 525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 680 0 0 {name=MSN l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 650 2 0 {name=l65 lab=sn}
C {lab_pin.sym} -120 680 0 0 {name=l66 lab=nref}
C {lab_pin.sym} -80 710 2 0 {name=l261 lab=vss}
C {lab_pin.sym} -80 680 2 0 {name=l262 lab=vss}
T {W/L 1.2/2: 0.6 of the beta multiplier's current, which runs 0.7 to 1.4 times the leg reference over the corners, so the kick stops at 40 to 85 % of the final leg current} -60 725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 680 0 0 {name=MDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 710 2 0 {name=l67 lab=det}
C {lab_pin.sym} 140 680 0 0 {name=l68 lab=sn}
C {lab_pin.sym} 180 650 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 680 2 0 {name=l70 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 200 725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 2 0 {name=l71 lab=det}
C {lab_pin.sym} 400 680 0 0 {name=l72 lab=sn}
C {lab_pin.sym} 440 710 2 0 {name=l73 lab=vss}
C {lab_pin.sym} 440 680 2 0 {name=l74 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 460 725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 680 0 0 {name=MK1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 650 2 0 {name=l75 lab=pf}
C {lab_pin.sym} 660 680 0 0 {name=l76 lab=det}
C {lab_pin.sym} 700 710 2 0 {name=l77 lab=km}
C {lab_pin.sym} 700 680 2 0 {name=l78 lab=vss}
T {W/L 1/1: pulls CF down at about 100 uA while the sense leg is short of the reference} 720 725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 680 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 650 2 0 {name=l79 lab=km}
C {lab_pin.sym} 920 680 0 0 {name=l80 lab=su}
C {lab_pin.sym} 960 710 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 960 680 2 0 {name=l82 lab=vss}
T {W/L 1/0.13: kick only inside the start-up window} 980 725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680 0 0 {name=MUP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 710 2 0 {name=l253 lab=su}
C {lab_pin.sym} 1180 680 0 0 {name=l254 lab=sub}
C {lab_pin.sym} 1220 650 2 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1220 680 2 0 {name=l256 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 1240 725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 680 0 0 {name=MUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 650 2 0 {name=l257 lab=su}
C {lab_pin.sym} 1440 680 0 0 {name=l258 lab=sub}
C {lab_pin.sym} 1480 710 2 0 {name=l259 lab=vss}
C {lab_pin.sym} 1480 680 2 0 {name=l260 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} 1500 725 0 0 0.18 0.18 {}
T {------------------------------------------------------------------------------
 Band legs, switched at their drains
------------------------------------------------------------------------------} -420 800 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/rppd.sym} -100 920 0 0 {name=RL0 w=12.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 890 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} -100 950 0 0 {name=l84 lab=sl0}
T {25 units in parallel} -60 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 920 0 0 {name=ML0 l=0.5u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 950 2 0 {name=l85 lab=d0}
C {lab_pin.sym} 140 920 0 0 {name=l86 lab=pf}
C {lab_pin.sym} 180 890 2 0 {name=l87 lab=sl0}
C {lab_pin.sym} 180 920 2 0 {name=l88 lab=vdd}
T {25 units: base leg, 250 uA, sets the bottom of band 0 below 387 MHz at ff, 1.26 V and 125 C} 200 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 920 0 0 {name=MW0 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 950 2 0 {name=l89 lab=vbn}
C {lab_pin.sym} 400 920 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 440 890 2 0 {name=l91 lab=d0}
C {lab_pin.sym} 440 920 2 0 {name=l92 lab=vdd}
T {W/L 20/0.13: drain switch, scaled with the legs} 460 965 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 920 0 0 {name=RL1 w=9.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 890 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 680 950 0 0 {name=l94 lab=sl1}
T {19 units in parallel} 720 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 920 0 0 {name=ML1 l=0.5u w=76u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 950 2 0 {name=l95 lab=d1}
C {lab_pin.sym} 920 920 0 0 {name=l96 lab=pf}
C {lab_pin.sym} 960 890 2 0 {name=l97 lab=sl1}
C {lab_pin.sym} 960 920 2 0 {name=l98 lab=vdd}
T {19 units: band[0] step, also the step from band 2 to band 3} 980 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=MW1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 950 2 0 {name=l99 lab=vbn}
C {lab_pin.sym} 1180 920 0 0 {name=l100 lab=g0b}
C {lab_pin.sym} 1220 890 2 0 {name=l101 lab=d1}
C {lab_pin.sym} 1220 920 2 0 {name=l102 lab=vdd}
T {W/L 20/0.13: drain switch} 1240 965 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -100 1120 0 0 {name=RL2 w=20.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1090 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -100 1150 0 0 {name=l104 lab=sl2}
T {41 units in parallel} -60 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1120 0 0 {name=ML2 l=0.5u w=164u ng=82 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1150 2 0 {name=l105 lab=d2}
C {lab_pin.sym} 140 1120 0 0 {name=l106 lab=pf}
C {lab_pin.sym} 180 1090 2 0 {name=l107 lab=sl2}
C {lab_pin.sym} 180 1120 2 0 {name=l108 lab=vdd}
T {41 units: band[1] step, so the overlaps of bands 1 to 2 and 2 to 3 are equal and band 3 reaches 638 MHz at ss, 1.14 V and 125 C} 200 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1120 0 0 {name=MW2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 2 0 {name=l109 lab=vbn}
C {lab_pin.sym} 400 1120 0 0 {name=l110 lab=g1b}
C {lab_pin.sym} 440 1090 2 0 {name=l111 lab=d2}
C {lab_pin.sym} 440 1120 2 0 {name=l112 lab=vdd}
T {W/L 20/0.13: drain switch} 460 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1120 0 0 {name=MG0P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1150 2 0 {name=l113 lab=g0b}
C {lab_pin.sym} 660 1120 0 0 {name=l114 lab=band[0]}
C {lab_pin.sym} 700 1090 2 0 {name=l115 lab=vdd}
C {lab_pin.sym} 700 1120 2 0 {name=l116 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 720 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1120 0 0 {name=MG0P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1150 2 0 {name=l117 lab=g0b}
C {lab_pin.sym} 920 1120 0 0 {name=l118 lab=pdb}
C {lab_pin.sym} 960 1090 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 960 1120 2 0 {name=l120 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 980 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MG0N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 2 0 {name=l121 lab=g0b}
C {lab_pin.sym} 1180 1120 0 0 {name=l122 lab=band[0]}
C {lab_pin.sym} 1220 1150 2 0 {name=l123 lab=g0m}
C {lab_pin.sym} 1220 1120 2 0 {name=l124 lab=vss}
T {W/L 0.6/0.13: static logic, minimum size} 1240 1165 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1320 0 0 {name=MG0N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1290 2 0 {name=l125 lab=g0m}
C {lab_pin.sym} -120 1320 0 0 {name=l126 lab=pdb}
C {lab_pin.sym} -80 1350 2 0 {name=l127 lab=vss}
C {lab_pin.sym} -80 1320 2 0 {name=l128 lab=vss}
T {W/L 0.6/0.13: static logic, minimum size} -60 1365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1320 0 0 {name=MG1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1350 2 0 {name=l129 lab=g1b}
C {lab_pin.sym} 140 1320 0 0 {name=l130 lab=band[1]}
C {lab_pin.sym} 180 1290 2 0 {name=l131 lab=vdd}
C {lab_pin.sym} 180 1320 2 0 {name=l132 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 200 1365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=MG1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1350 2 0 {name=l133 lab=g1b}
C {lab_pin.sym} 400 1320 0 0 {name=l134 lab=pdb}
C {lab_pin.sym} 440 1290 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 440 1320 2 0 {name=l136 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 460 1365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1320 0 0 {name=MG1N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1290 2 0 {name=l137 lab=g1b}
C {lab_pin.sym} 660 1320 0 0 {name=l138 lab=band[1]}
C {lab_pin.sym} 700 1350 2 0 {name=l139 lab=g1m}
C {lab_pin.sym} 700 1320 2 0 {name=l140 lab=vss}
T {W/L 0.6/0.13: static logic, minimum size} 720 1365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1320 0 0 {name=MG1N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1290 2 0 {name=l141 lab=g1m}
C {lab_pin.sym} 920 1320 0 0 {name=l142 lab=pdb}
C {lab_pin.sym} 960 1350 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 960 1320 2 0 {name=l144 lab=vss}
T {W/L 0.6/0.13: static logic, minimum size} 980 1365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 2 0 {name=l145 lab=pdb}
C {lab_pin.sym} 1180 1320 0 0 {name=l146 lab=pd}
C {lab_pin.sym} 1220 1290 2 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 1320 2 0 {name=l148 lab=vdd}
T {W/L 0.6/0.13: static logic, minimum size} 1240 1365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1520 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1490 2 0 {name=l149 lab=pdb}
C {lab_pin.sym} -120 1520 0 0 {name=l150 lab=pd}
C {lab_pin.sym} -80 1550 2 0 {name=l151 lab=vss}
C {lab_pin.sym} -80 1520 2 0 {name=l152 lab=vss}
T {W/L 0.3/0.13: static logic, minimum size} -60 1565 0 0 0.18 0.18 {}
T {------------------------------------------------------------------------------
 vctrl leg
------------------------------------------------------------------------------} -420 1640 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1760 0 0 {name=MV l=0.26u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1730 2 0 {name=l153 lab=nv}
C {lab_pin.sym} -120 1760 0 0 {name=l154 lab=vctrl}
C {lab_pin.sym} -80 1790 2 0 {name=l155 lab=sv}
C {lab_pin.sym} -80 1760 2 0 {name=l156 lab=vss}
T {W/L 50/0.26: conducts from the window bottom, its gm bends the V-I up} -60 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1760 0 0 {name=MVS l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1730 2 0 {name=l157 lab=sv}
C {lab_pin.sym} 140 1760 0 0 {name=l158 lab=pdb}
C {lab_pin.sym} 180 1790 2 0 {name=l159 lab=rv}
C {lab_pin.sym} 180 1760 2 0 {name=l160 lab=vss}
T {W/L 20/0.13: power-down switch, about 16 Ohm} 200 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1760 0 0 {name=RV w=10e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1730 0 0 {name=l161 lab=rv}
C {lab_pin.sym} 420 1790 0 0 {name=l162 lab=vss}
T {rppd 10/14.5: 370 Ohm degeneration, sets K_VCO} 460 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 1760 0 0 {name=RPV w=20e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1730 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 680 1790 0 0 {name=l164 lab=spv}
T {rppd 20/13: 170 Ohm, 0.1 V at 600 uA} 720 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1760 0 0 {name=MPV l=0.65u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1790 2 0 {name=l165 lab=nv}
C {lab_pin.sym} 920 1760 0 0 {name=l166 lab=nv}
C {lab_pin.sym} 960 1730 2 0 {name=l167 lab=spv}
C {lab_pin.sym} 960 1760 2 0 {name=l168 lab=vdd}
T {W/L 160/0.65: wide, so MV stays saturated at the window top, shorter than 1 um so that nv settles faster at the window bottom} 980 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 1760 0 0 {name=RLV w=20e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1200 1790 0 0 {name=l170 lab=slv}
T {rppd 20/13: matches RPV} 1240 1805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1960 0 0 {name=MLV l=0.65u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1990 2 0 {name=l171 lab=vbn}
C {lab_pin.sym} -120 1960 0 0 {name=l172 lab=nv}
C {lab_pin.sym} -80 1930 2 0 {name=l173 lab=slv}
C {lab_pin.sym} -80 1960 2 0 {name=l174 lab=vdd}
T {W/L 160/0.65: 1:1 copy of the vctrl current into MND} -60 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1960 0 0 {name=MPVD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1990 2 0 {name=l175 lab=nv}
C {lab_pin.sym} 140 1960 0 0 {name=l176 lab=pdb}
C {lab_pin.sym} 180 1930 2 0 {name=l177 lab=vdd}
C {lab_pin.sym} 180 1960 2 0 {name=l178 lab=vdd}
T {W/L 1/0.13: holds MLV off in power-down} 200 2005 0 0 0.18 0.18 {}
T {------------------------------------------------------------------------------
 Tail diode and replica bias
------------------------------------------------------------------------------} -420 2080 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2200 0 0 {name=MND l=1u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 2170 2 0 {name=l179 lab=vbn}
C {lab_pin.sym} -120 2200 0 0 {name=l180 lab=vbn}
C {lab_pin.sym} -80 2230 2 0 {name=l181 lab=vss}
C {lab_pin.sym} -80 2200 2 0 {name=l182 lab=vss}
T {W/L 120/1: equal to a stage tail, 1:1 into every tail, long for flicker noise} -60 2245 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 160 2200 0 0 {name=CVN model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 2170 0 0 {name=l183 lab=vbn}
C {lab_pin.sym} 160 2230 0 0 {name=l184 lab=vss}
T {22 x 22 um, 0.7 pF: filters ring kicks on the tail gates} 200 2245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2200 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2170 2 0 {name=l185 lab=vbn}
C {lab_pin.sym} 400 2200 0 0 {name=l186 lab=pd}
C {lab_pin.sym} 440 2230 2 0 {name=l187 lab=vss}
C {lab_pin.sym} 440 2200 2 0 {name=l188 lab=vss}
T {W/L 2/0.13: stops the tails} 460 2245 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 2200 0 0 {name=RB1 w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2170 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 680 2230 0 0 {name=l190 lab=sb1}
T {rppd 0.5/29: one unit} 720 2245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2200 0 0 {name=MB1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2230 2 0 {name=l191 lab=nref}
C {lab_pin.sym} 920 2200 0 0 {name=l192 lab=ibias}
C {lab_pin.sym} 960 2170 2 0 {name=l193 lab=sb1}
C {lab_pin.sym} 960 2200 2 0 {name=l194 lab=vdd}
T {W/L 4/0.5: unfiltered 10 uA copy for the replica tail and the start-up sense} 980 2245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 2 0 {name=l195 lab=nref}
C {lab_pin.sym} 1180 2200 0 0 {name=l196 lab=nref}
C {lab_pin.sym} 1220 2230 2 0 {name=l197 lab=vss}
C {lab_pin.sym} 1220 2200 2 0 {name=l198 lab=vss}
T {W/L 2/2: 10 uA reference diode} 1240 2245 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -100 2400 0 0 {name=RRB w=0.5e-6 l=113.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 2370 0 0 {name=l199 lab=vref}
C {lab_pin.sym} -100 2430 0 0 {name=l201 lab=vss}
T {rppd 0.5/113.4: 59 kOhm, with RREF a divider, so the swing is 0.46 vdd at every corner, which keeps the ring switching at the bottom of band 0 when hot} -60 2445 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 160 2400 0 0 {name=RREF w=0.5e-6 l=96.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 2370 0 0 {name=l203 lab=sref}
C {lab_pin.sym} 160 2430 0 0 {name=l204 lab=vref}
T {rppd 0.5/96.6: 50 kOhm with MRS, top of the swing divider} 200 2445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2400 0 0 {name=MN3 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2370 2 0 {name=l205 lab=otail}
C {lab_pin.sym} 400 2400 0 0 {name=l206 lab=nref}
C {lab_pin.sym} 440 2430 2 0 {name=l207 lab=vss}
C {lab_pin.sym} 440 2400 2 0 {name=l208 lab=vss}
T {16 x MN0: 160 uA tail for the larger loads on vbp} 460 2445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2400 0 0 {name=MRT l=1u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2370 2 0 {name=l209 lab=rtail}
C {lab_pin.sym} 660 2400 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 700 2430 2 0 {name=l211 lab=vss}
C {lab_pin.sym} 700 2400 2 0 {name=l212 lab=vss}
T {W/L 240/1: two stage tails, since the replica's own noise moves vbp and every load with it} 720 2445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2400 0 0 {name=MR1 l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2370 2 0 {name=l213 lab=rep}
C {lab_pin.sym} 920 2400 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 960 2430 2 0 {name=l215 lab=rtail}
C {lab_pin.sym} 960 2400 2 0 {name=l216 lab=vss}
T {W/L 60/0.13: two input devices, fully on} 980 2445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MR3 l=0.13u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 2 0 {name=l217 lab=rep}
C {lab_pin.sym} 1180 2400 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1220 2430 2 0 {name=l219 lab=rtail}
C {lab_pin.sym} 1220 2400 2 0 {name=l220 lab=vss}
T {W/L 60/0.13: two latch devices, fully on} 1240 2445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2600 0 0 {name=MRP l=0.26u w=72u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2630 2 0 {name=l221 lab=rep}
C {lab_pin.sym} -120 2600 0 0 {name=l222 lab=vbp}
C {lab_pin.sym} -80 2570 2 0 {name=l223 lab=vdd}
C {lab_pin.sym} -80 2600 2 0 {name=l224 lab=vdd}
T {W/L 72/0.26: two stage loads at the ring's length, so vbp tracks the loads; its flicker noise is vbp's, and only area at 2.25 um fingers lowers it} -60 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2600 0 0 {name=MO1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2570 2 0 {name=l225 lab=oa}
C {lab_pin.sym} 140 2600 0 0 {name=l226 lab=rep}
C {lab_pin.sym} 180 2630 2 0 {name=l227 lab=otail}
C {lab_pin.sym} 180 2600 2 0 {name=l228 lab=vss}
T {W/L 4/0.5: low offset, low tail headroom} 200 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=MO2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 2 0 {name=l229 lab=vbp}
C {lab_pin.sym} 400 2600 0 0 {name=l230 lab=vref}
C {lab_pin.sym} 440 2630 2 0 {name=l231 lab=otail}
C {lab_pin.sym} 440 2600 2 0 {name=l232 lab=vss}
T {W/L 4/0.5: matches MO1} 460 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2600 0 0 {name=MO3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2630 2 0 {name=l233 lab=oa}
C {lab_pin.sym} 660 2600 0 0 {name=l234 lab=oa}
C {lab_pin.sym} 700 2570 2 0 {name=l235 lab=vdd}
C {lab_pin.sym} 700 2600 2 0 {name=l236 lab=vdd}
T {W/L 4/0.5: mirror load} 720 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2600 0 0 {name=MO4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2630 2 0 {name=l237 lab=vbp}
C {lab_pin.sym} 920 2600 0 0 {name=l238 lab=oa}
C {lab_pin.sym} 960 2570 2 0 {name=l239 lab=vdd}
C {lab_pin.sym} 960 2600 2 0 {name=l240 lab=vdd}
T {W/L 4/0.5: mirror load} 980 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=CVP model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1200 2630 0 0 {name=l242 lab=vbpz}
T {28 x 28 um, 1.2 pF to vdd: dominant pole, vbp follows vdd} 1240 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 2800 0 0 {name=RZ w=0.5e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 2770 0 0 {name=l251 lab=vbpz}
C {lab_pin.sym} 680 2830 0 0 {name=l252 lab=vbp}
T {rppd 0.5/15.5: 8 kOhm zero, without it the ring's frequency rings for 10 ns after a step} 720 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2800 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 2770 2 0 {name=l243 lab=vbp}
C {lab_pin.sym} -120 2800 0 0 {name=l244 lab=pd}
C {lab_pin.sym} -80 2830 2 0 {name=l245 lab=vss}
C {lab_pin.sym} -80 2800 2 0 {name=l246 lab=vss}
T {W/L 1/0.13: loads fully on, outputs high} -60 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 160 2800 0 0 {name=CWN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 160 2770 0 0 {name=l247 lab=vbn}
C {lab_pin.sym} 160 2830 0 0 {name=l248 lab=vss}
T {vbn to four stages and eight buffers, 300 um} 200 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 2800 0 0 {name=CWP model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l249 lab=vbp}
C {lab_pin.sym} 420 2830 0 0 {name=l250 lab=vss}
T {vbp to the eight loads, 250 um} 460 2845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2800 0 0 {name=MRS l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2830 2 0 {name=l263 lab=sref}
C {lab_pin.sym} 920 2800 0 0 {name=l264 lab=pd}
C {lab_pin.sym} 960 2770 2 0 {name=l265 lab=vdd}
C {lab_pin.sym} 960 2800 2 0 {name=l266 lab=vdd}
T {W/L 10/0.13: opens the swing divider in power-down, so vref falls and MO2 cannot carry the mirror's current into MD3. RREF is 0.4 um shorter for its 200 Ohm} 980 2845 0 0 0.18 0.18 {}
T {------------------------------------------------------------------------------
 Leg reference: 0.2 vdd over an rppd
------------------------------------------------------------------------------} -420 2920 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/rppd.sym} -100 3040 0 0 {name=RR w=0.5e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 3010 0 0 {name=l267 lab=vx}
C {lab_pin.sym} -100 3070 0 0 {name=l268 lab=vss}
T {rppd 0.5/46.2: equal to RD3, so MB0 carries the divider's own vdd / 120 kOhm} -60 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 160 3040 0 0 {name=RBI w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 3010 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 160 3070 0 0 {name=l270 lab=sbi}
T {rppd 0.5/29: one unit} 200 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3040 0 0 {name=MBI l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3070 2 0 {name=l271 lab=ibias}
C {lab_pin.sym} 400 3040 0 0 {name=l272 lab=ibias}
C {lab_pin.sym} 440 3010 2 0 {name=l273 lab=sbi}
C {lab_pin.sym} 440 3040 2 0 {name=l274 lab=vdd}
T {W/L 4/0.5: unit diode for the 10 uA from spora_bias} 460 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 680 3040 0 0 {name=RAT w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 3010 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 680 3070 0 0 {name=l276 lab=sat}
T {rppd 0.5/29: one unit} 720 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3040 0 0 {name=MAT l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3070 2 0 {name=l277 lab=ta}
C {lab_pin.sym} 920 3040 0 0 {name=l278 lab=ibias}
C {lab_pin.sym} 960 3010 2 0 {name=l279 lab=sat}
C {lab_pin.sym} 960 3040 2 0 {name=l280 lab=vdd}
T {W/L 4/0.5: 10 uA tail from the beta multiplier} 980 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3040 0 0 {name=MA1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 2 0 {name=l281 lab=ga}
C {lab_pin.sym} 1180 3040 0 0 {name=l282 lab=vra}
C {lab_pin.sym} 1220 3010 2 0 {name=l283 lab=ta}
C {lab_pin.sym} 1220 3040 2 0 {name=l284 lab=vdd}
T {W/L 16/1: near weak inversion, so the tail keeps 0.2 V at ss, 1.14 V and -40 C} 1240 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 3040 0 0 {name=MA2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3070 2 0 {name=l285 lab=ad}
C {lab_pin.sym} 1440 3040 0 0 {name=l286 lab=vx}
C {lab_pin.sym} 1480 3010 2 0 {name=l287 lab=ta}
C {lab_pin.sym} 1480 3040 2 0 {name=l288 lab=vdd}
T {W/L 16/1: matches MA1} 1500 3085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 3240 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 3210 2 0 {name=l289 lab=ad}
C {lab_pin.sym} -120 3240 0 0 {name=l290 lab=ad}
C {lab_pin.sym} -80 3270 2 0 {name=l291 lab=vss}
C {lab_pin.sym} -80 3240 2 0 {name=l292 lab=vss}
T {W/L 2/4: mirror load} -60 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 3240 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3210 2 0 {name=l293 lab=ga}
C {lab_pin.sym} 140 3240 0 0 {name=l294 lab=ad}
C {lab_pin.sym} 180 3270 2 0 {name=l295 lab=vss}
C {lab_pin.sym} 180 3240 2 0 {name=l296 lab=vss}
T {W/L 2/4: mirror load} 200 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3240 0 0 {name=MCGA l=10u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3270 2 0 {name=l297 lab=vdd}
C {lab_pin.sym} 400 3240 0 0 {name=l298 lab=ga}
C {lab_pin.sym} 440 3210 2 0 {name=l299 lab=vdd}
C {lab_pin.sym} 440 3240 2 0 {name=l300 lab=vdd}
T {W/L 20/10: gate capacitor to vdd, the amplifier's dominant pole} 460 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3240 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3210 2 0 {name=l301 lab=vd0}
C {lab_pin.sym} 660 3240 0 0 {name=l302 lab=pdb}
C {lab_pin.sym} 700 3270 2 0 {name=l303 lab=vx}
C {lab_pin.sym} 700 3240 2 0 {name=l304 lab=vss}
T {W/L 2/0.13: opens MB0 in power-down. ga is left to float there, because a pull-up on it drives current back through the idle amplifier} 720 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3240 0 0 {name=MRB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3270 2 0 {name=l305 lab=vdd_d}
C {lab_pin.sym} 920 3240 0 0 {name=l306 lab=pd}
C {lab_pin.sym} 960 3210 2 0 {name=l307 lab=vdd}
C {lab_pin.sym} 960 3240 2 0 {name=l308 lab=vdd}
T {W/L 4/0.13: opens the divider in power-down} 980 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 3240 0 0 {name=RD1 w=0.5e-6 l=164e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3210 0 0 {name=l309 lab=vdd_d}
C {lab_pin.sym} 1200 3270 0 0 {name=l310 lab=vbt}
T {rppd 0.5/164: with RD2 and RD3 120 kOhm, vbt at 0.29 vdd} 1240 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1460 3240 0 0 {name=RD2 w=0.5e-6 l=20.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 3210 0 0 {name=l311 lab=vbt}
C {lab_pin.sym} 1460 3270 0 0 {name=l312 lab=vra}
T {rppd 0.5/20.8: vra at 0.2 vdd} 1500 3285 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -100 3440 0 0 {name=RD3 w=0.5e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 3410 0 0 {name=l313 lab=vra}
C {lab_pin.sym} -100 3470 0 0 {name=l314 lab=vss}
T {rppd 0.5/46.2: 24 kOhm} -60 3485 0 0 0.18 0.18 {}
T {------------------------------------------------------------------------------
 vctrl leg's replica at the window bottom
------------------------------------------------------------------------------} -420 3560 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/rppd.sym} -100 3680 0 0 {name=RVB w=0.5e-6 l=1200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 3650 0 0 {name=l315 lab=vbt}
C {lab_pin.sym} -100 3710 0 0 {name=l316 lab=vbf}
T {rppd 0.5/1200: 620 kOhm, with CVB a corner near 50 kHz, so the divider's noise stays off the tails} -60 3725 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 160 3680 0 0 {name=CVB model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 3650 0 0 {name=l317 lab=vbf}
C {lab_pin.sym} 160 3710 0 0 {name=l318 lab=vss}
T {57.5 x 57.5 um, 5 pF} 200 3725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3680 0 0 {name=MSV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3650 2 0 {name=l319 lab=vbf}
C {lab_pin.sym} 400 3680 0 0 {name=l320 lab=su}
C {lab_pin.sym} 440 3710 2 0 {name=l321 lab=vbt}
C {lab_pin.sym} 440 3680 2 0 {name=l322 lab=vss}
T {W/L 2/0.13: shorts RVB until the start-up timer ends} 460 3725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3680 0 0 {name=MVR l=0.26u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3650 2 0 {name=l323 lab=vbn}
C {lab_pin.sym} 660 3680 0 0 {name=l324 lab=vbf}
C {lab_pin.sym} 700 3710 2 0 {name=l325 lab=svr}
C {lab_pin.sym} 700 3680 2 0 {name=l326 lab=vss}
T {W/L 50/0.26: copy of MV with its gate at 0.29 vdd, takes back from vbn what MV carries at the window bottom, whose share moves with the threshold} 720 3725 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3680 0 0 {name=MVRS l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3650 2 0 {name=l327 lab=svr}
C {lab_pin.sym} 920 3680 0 0 {name=l328 lab=pdb}
C {lab_pin.sym} 960 3710 2 0 {name=l329 lab=rvr}
C {lab_pin.sym} 960 3680 2 0 {name=l330 lab=vss}
T {W/L 20/0.13: matches MVS} 980 3725 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 3680 0 0 {name=RVR w=10e-6 l=14.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3650 0 0 {name=l331 lab=rvr}
C {lab_pin.sym} 1200 3710 0 0 {name=l332 lab=vss}
T {rppd 10/14.5: matches RV} 1240 3725 0 0 0.18 0.18 {}
