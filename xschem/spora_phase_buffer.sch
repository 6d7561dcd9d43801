v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_phase_buffer.sch    differential-to-CMOS phase buffer
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -380 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=vbn}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -360 0 0 {name=MT l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -390 2 0 {name=l1 lab=tail}
C {lab_pin.sym} -120 -360 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} -80 -330 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 -360 2 0 {name=l4 lab=vss}
T {W/L 24/1: 1/5 of a ring tail, so the buffer current follows the ring} -60 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -360 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -390 2 0 {name=l5 lab=x}
C {lab_pin.sym} 140 -360 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 180 -330 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 -360 2 0 {name=l8 lab=vss}
T {W/L 16/0.5: 8 um2, sets the buffer's delay sigma} 200 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -390 2 0 {name=l9 lab=y}
C {lab_pin.sym} 400 -360 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 440 -330 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 440 -360 2 0 {name=l12 lab=vss}
T {W/L 16/0.5: as M1, pulls y down as inp rises} 460 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -360 0 0 {name=MP1 l=0.26u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -330 2 0 {name=l13 lab=x}
C {lab_pin.sym} 660 -360 0 0 {name=l14 lab=x}
C {lab_pin.sym} 700 -390 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 700 -360 2 0 {name=l16 lab=vdd}
T {W/L 24/0.26: mirror diode, wide so that x stays high enough for M1 to saturate at ss and the window top} 720 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -360 0 0 {name=MP2 l=0.26u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 2 0 {name=l17 lab=y}
C {lab_pin.sym} 920 -360 0 0 {name=l18 lab=x}
C {lab_pin.sym} 960 -390 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 960 -360 2 0 {name=l20 lab=vdd}
T {W/L 24/0.26: as MP1} 980 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=MPA l=0.2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 2 0 {name=l21 lab=za}
C {lab_pin.sym} -120 -160 0 0 {name=l22 lab=y}
C {lab_pin.sym} -80 -190 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} -80 -160 2 0 {name=l24 lab=vdd}
T {W/L 12/0.2: strong pull-up, trips early on the falling y, also at ff and -40 C} -60 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -160 0 0 {name=MNA l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -190 2 0 {name=l25 lab=za}
C {lab_pin.sym} 140 -160 0 0 {name=l26 lab=y}
C {lab_pin.sym} 180 -130 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 180 -160 2 0 {name=l28 lab=vss}
T {W/L 1.2/0.8: weak, only resets za, and keeps the trip above the low level of y} 200 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=MPB l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 2 0 {name=l29 lab=zb}
C {lab_pin.sym} 400 -160 0 0 {name=l30 lab=za}
C {lab_pin.sym} 440 -190 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 440 -160 2 0 {name=l32 lab=vdd}
T {W/L 5/0.13: resets zb within a half period at 1 GHz} 460 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -160 0 0 {name=MNB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -190 2 0 {name=l33 lab=zb}
C {lab_pin.sym} 660 -160 0 0 {name=l34 lab=za}
C {lab_pin.sym} 700 -130 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 700 -160 2 0 {name=l36 lab=vss}
T {W/L 6/0.13: strong pull-down into the driver gate} 720 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -160 0 0 {name=MPC l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -130 2 0 {name=l37 lab=out}
C {lab_pin.sym} 920 -160 0 0 {name=l38 lab=zb}
C {lab_pin.sym} 960 -190 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 960 -160 2 0 {name=l40 lab=vdd}
T {W/L 32/0.13: rising edge into four samplers, wire and divider} 980 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=MNC l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 10 2 0 {name=l41 lab=out}
C {lab_pin.sym} -120 40 0 0 {name=l42 lab=zb}
C {lab_pin.sym} -80 70 2 0 {name=l43 lab=vss}
C {lab_pin.sym} -80 40 2 0 {name=l44 lab=vss}
T {W/L 8/0.13: falling edge, not timed} -60 85 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 160 40 0 0 {name=CWY model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 10 0 0 {name=l45 lab=y}
C {lab_pin.sym} 160 70 0 0 {name=l46 lab=vss}
T {y to the first inverter} 200 85 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 40 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l47 lab=zb}
C {lab_pin.sym} 420 70 0 0 {name=l48 lab=vss}
T {zb across the driver fingers} 460 85 0 0 0.18 0.18 {}
