v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_bias.sch            beta-multiplier bias reference
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=pd}
C {opin.sym} -380 -360 0 0 {name=p2 lab=ib_cp}
C {opin.sym} -380 -320 0 0 {name=p3 lab=ib_vco}
C {iopin.sym} -380 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -360 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 2 0 {name=l1 lab=vbp}
C {lab_pin.sym} -120 -360 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -80 -390 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -360 2 0 {name=l4 lab=vdd}
T {W/L 8/2: 0.6 V gate drive at 10 uA, long for output resistance} -60 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -360 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 2 0 {name=l5 lab=vbn}
C {lab_pin.sym} 140 -360 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 180 -390 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -360 2 0 {name=l8 lab=vdd}
T {W/L 8/2: matches MP1, 1:1 mirror} 200 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -390 2 0 {name=l9 lab=vbn}
C {lab_pin.sym} 400 -360 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 440 -330 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 440 -360 2 0 {name=l12 lab=vss}
T {W/L 2/2: unit device, vbn near 0.5 V at 10 uA} 460 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -360 0 0 {name=MN2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -390 2 0 {name=l13 lab=vbp}
C {lab_pin.sym} 660 -360 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 700 -330 2 0 {name=l15 lab=nr}
C {lab_pin.sym} 700 -360 2 0 {name=l16 lab=vss}
T {4 x MN1: K = 4 sets the 0.13 V drop across R1} 720 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 940 -360 0 0 {name=R1 w=1e-6 l=49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -390 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 940 -330 0 0 {name=l18 lab=vss}
T {rppd 1/49: 0.12 V at 10 uA, about 12.7 kOhm} 980 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=MS1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 2 0 {name=l19 lab=nst}
C {lab_pin.sym} 1180 -360 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 1220 -390 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 -360 2 0 {name=l22 lab=vdd}
T {W/L 0.3/10: weak pull-up, about 1 uA, off when pd = 1} 1240 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -160 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -190 2 0 {name=l23 lab=nst}
C {lab_pin.sym} -120 -160 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -80 -130 2 0 {name=l25 lab=vss}
C {lab_pin.sym} -80 -160 2 0 {name=l26 lab=vss}
T {W/L 1/1: pulls nst low once vbn is up} -60 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -160 0 0 {name=MS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -190 2 0 {name=l27 lab=vbp}
C {lab_pin.sym} 140 -160 0 0 {name=l28 lab=nst}
C {lab_pin.sym} 180 -130 2 0 {name=l29 lab=vbn}
C {lab_pin.sym} 180 -160 2 0 {name=l30 lab=vss}
T {W/L 0.5/0.5: start-up injection from vbp into vbn} 200 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -190 2 0 {name=l31 lab=nst}
C {lab_pin.sym} 400 -160 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 440 -130 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 440 -160 2 0 {name=l34 lab=vss}
T {W/L 0.5/0.13: holds start-up off in power-down} 460 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -160 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -130 2 0 {name=l35 lab=pdb}
C {lab_pin.sym} 660 -160 0 0 {name=l36 lab=pd}
C {lab_pin.sym} 700 -190 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 700 -160 2 0 {name=l38 lab=vdd}
T {W/L 0.6/0.13: pd inverter, static} 720 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -160 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -190 2 0 {name=l39 lab=pdb}
C {lab_pin.sym} 920 -160 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 960 -130 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 960 -160 2 0 {name=l42 lab=vss}
T {W/L 0.3/0.13: pd inverter, static} 980 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l43 lab=vbp}
C {lab_pin.sym} 1180 -160 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 1220 -190 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -160 2 0 {name=l46 lab=vdd}
T {W/L 1/0.13: pulls vbp to vdd in power-down} 1240 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 10 2 0 {name=l47 lab=vbn}
C {lab_pin.sym} -120 40 0 0 {name=l48 lab=pd}
C {lab_pin.sym} -80 70 2 0 {name=l49 lab=vss}
C {lab_pin.sym} -80 40 2 0 {name=l50 lab=vss}
T {W/L 1/0.13: pulls vbn to vss in power-down} -60 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 40 0 0 {name=MO1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 10 2 0 {name=l51 lab=ib_cp}
C {lab_pin.sym} 140 40 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 180 70 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 180 40 2 0 {name=l54 lab=vss}
T {W/L 2/2: copy of MN1, 10 uA to the pumps} 200 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=MO2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 10 2 0 {name=l55 lab=ib_vco}
C {lab_pin.sym} 400 40 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 440 70 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 440 40 2 0 {name=l58 lab=vss}
T {W/L 2/2: copy of MN1, 10 uA to the oscillator} 460 85 0 0 0.18 0.18 {}
