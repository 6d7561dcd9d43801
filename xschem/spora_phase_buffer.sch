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
C {iopin.sym} -380 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -360 0 0 {name=MT l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -390 2 0 {name=l1 lab=tail}
C {lab_pin.sym} -120 -360 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -330 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 -360 2 0 {name=l4 lab=vss}
T {W/L 0.5/0.5: about 70 uA tail, needs no bias line} -60 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -360 0 0 {name=M1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -390 2 0 {name=l5 lab=x}
C {lab_pin.sym} 140 -360 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 180 -330 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 -360 2 0 {name=l8 lab=vss}
T {W/L 4/0.26: 1 um2 for about 1.5 ps delay sigma} 200 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 0 {name=M2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -390 2 0 {name=l9 lab=y}
C {lab_pin.sym} 400 -360 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 440 -330 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 440 -360 2 0 {name=l12 lab=vss}
T {W/L 4/0.26: as M1} 460 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -160 0 0 {name=MP1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 2 0 {name=l13 lab=x}
C {lab_pin.sym} -120 -160 0 0 {name=l14 lab=x}
C {lab_pin.sym} -80 -190 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -160 2 0 {name=l16 lab=vdd}
T {W/L 4/0.26: mirror, 1 um2 for matching} -60 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=MP2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 2 0 {name=l17 lab=y}
C {lab_pin.sym} 140 -160 0 0 {name=l18 lab=x}
C {lab_pin.sym} 180 -190 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 180 -160 2 0 {name=l20 lab=vdd}
T {W/L 4/0.26: as MP1} 200 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 2 0 {name=l21 lab=z}
C {lab_pin.sym} 400 -160 0 0 {name=l22 lab=y}
C {lab_pin.sym} 440 -190 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 440 -160 2 0 {name=l24 lab=vdd}
T {W/L 2/0.13: high threshold evens rise and fall delay} 460 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 10 2 0 {name=l25 lab=z}
C {lab_pin.sym} -120 40 0 0 {name=l26 lab=y}
C {lab_pin.sym} -80 70 2 0 {name=l27 lab=vss}
C {lab_pin.sym} -80 40 2 0 {name=l28 lab=vss}
T {W/L 0.5/0.13: with MP3, duty near 50 % at tt} -60 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 40 0 0 {name=MP4 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 70 2 0 {name=l29 lab=out}
C {lab_pin.sym} 140 40 0 0 {name=l30 lab=z}
C {lab_pin.sym} 180 10 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 180 40 2 0 {name=l32 lab=vdd}
T {W/L 6/0.13: drives 170 fF of samplers and divider} 200 85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=MN4 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 10 2 0 {name=l33 lab=out}
C {lab_pin.sym} 400 40 0 0 {name=l34 lab=z}
C {lab_pin.sym} 440 70 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 440 40 2 0 {name=l36 lab=vss}
T {W/L 3/0.13: balanced edges with MP4} 460 85 0 0 0.18 0.18 {}
