v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_vco_cell.sch        latch-type differential delay stage
==============================================================================} -420 -560 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -380 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -380 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=vbp}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -380 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -360 0 0 {name=MT l=1u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -390 2 0 {name=l1 lab=tail}
C {lab_pin.sym} -120 -360 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} -80 -330 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 -360 2 0 {name=l4 lab=vss}
T {W/L 120/1: equal to MND, long for flicker noise} -60 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -360 0 0 {name=M1 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -390 2 0 {name=l5 lab=outn}
C {lab_pin.sym} 140 -360 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 180 -330 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 -360 2 0 {name=l8 lab=vss}
T {W/L 30/0.13: switches the tail with 0.3 V of input swing} 200 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 0 {name=M2 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -390 2 0 {name=l9 lab=outp}
C {lab_pin.sym} 400 -360 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 440 -330 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 440 -360 2 0 {name=l12 lab=vss}
T {W/L 30/0.13: as M1} 460 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -360 0 0 {name=M3 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -390 2 0 {name=l13 lab=outn}
C {lab_pin.sym} 660 -360 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 700 -330 2 0 {name=l15 lab=tail}
C {lab_pin.sym} 700 -360 2 0 {name=l16 lab=vss}
T {W/L 30/0.13: latch equal to the pair, sets delay and swing} 720 -315 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -160 0 0 {name=M4 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -190 2 0 {name=l17 lab=outp}
C {lab_pin.sym} -120 -160 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -80 -130 2 0 {name=l19 lab=tail}
C {lab_pin.sym} -80 -160 2 0 {name=l20 lab=vss}
T {W/L 30/0.13: as M3} -60 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=MP1 l=0.26u w=36u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -130 2 0 {name=l21 lab=outn}
C {lab_pin.sym} 140 -160 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 180 -190 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 180 -160 2 0 {name=l24 lab=vdd}
T {W/L 36/0.26: load, half of MRP. A load set by the replica to one current conducts more the wider it is, and at 45 um the ring lost the gain to swing at the bottom of band 0 when hot} 200 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=MP2 l=0.26u w=36u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -130 2 0 {name=l25 lab=outp}
C {lab_pin.sym} 400 -160 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 440 -190 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 440 -160 2 0 {name=l28 lab=vdd}
T {W/L 36/0.26: as MP1} 460 -115 0 0 0.18 0.18 {}
