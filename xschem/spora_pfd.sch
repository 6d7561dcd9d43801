v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_pfd.sch             tri-state PFD with RC reset delay
==============================================================================} -40 -400 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=fb}
C {opin.sym} 0 -240 0 0 {name=p3 lab=up}
C {opin.sym} 0 -180 0 0 {name=p5 lab=dn}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -90 0 0 {name=p8 lab=vss}
T {The reset delay is the difference of two RC ramps built alike, one with a
4.6 um and one with a 0.5 um resistor. Their gate delays cancel, so the pulse
width follows the rppd and gate-oxide corners only (reset_delay on the pfd bench).} 300 -250 0 0 0.2 0.2 {}
T {----------------------------------------
 Edge latch, up
----------------------------------------} 200 -30 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MLU1 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 2 0 {name=lLU1s lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=lLU1g lab=ref}
C {lab_pin.sym} 320 130 2 0 {name=lLU1d lab=cu1}
C {lab_pin.sym} 320 100 2 0 {name=lLU1b lab=vdd}
T {0.75/0.5: slow, sets the set pulse} 240 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MLU2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 2 0 {name=lLU2d lab=cu1}
C {lab_pin.sym} 280 250 0 0 {name=lLU2g lab=ref}
C {lab_pin.sym} 320 280 2 0 {name=lLU2s lab=vss}
C {lab_pin.sym} 320 250 2 0 {name=lLU2b lab=vss}
T {0.5/0.5: as above} 240 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MLU3 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 2 0 {name=lLU3s lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=lLU3g lab=cu1}
C {lab_pin.sym} 520 130 2 0 {name=lLU3d lab=cu2}
C {lab_pin.sym} 520 100 2 0 {name=lLU3b lab=vdd}
T {0.75/0.5: second delay stage} 440 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MLU4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 2 0 {name=lLU4d lab=cu2}
C {lab_pin.sym} 480 250 0 0 {name=lLU4g lab=cu1}
C {lab_pin.sym} 520 280 2 0 {name=lLU4s lab=vss}
C {lab_pin.sym} 520 250 2 0 {name=lLU4b lab=vss}
T {0.5/0.5: as above} 440 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MLU5 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 2 0 {name=lLU5s lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=lLU5g lab=cu2}
C {lab_pin.sym} 720 130 2 0 {name=lLU5d lab=cu3}
C {lab_pin.sym} 720 100 2 0 {name=lLU5b lab=vdd}
T {0.75/0.5: third delay stage} 640 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MLU6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 2 0 {name=lLU6d lab=cu3}
C {lab_pin.sym} 680 250 0 0 {name=lLU6g lab=cu2}
C {lab_pin.sym} 720 280 2 0 {name=lLU6s lab=vss}
C {lab_pin.sym} 720 250 2 0 {name=lLU6b lab=vss}
T {0.5/0.5: as above} 640 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MLU7 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 2 0 {name=lLU7s lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=lLU7g lab=ref}
C {lab_pin.sym} 920 130 2 0 {name=lLU7d lab=sbu}
C {lab_pin.sym} 920 100 2 0 {name=lLU7b lab=vdd}
T {4/0.26: set nand; 0.26 long, so L spread adds less edge skew} 840 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MLU8 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 70 2 0 {name=lLU8s lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=lLU8g lab=cu3}
C {lab_pin.sym} 1120 130 2 0 {name=lLU8d lab=sbu}
C {lab_pin.sym} 1120 100 2 0 {name=lLU8b lab=vdd}
T {4/0.26: as MLU7} 1040 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MLU9 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 2 0 {name=lLU9d lab=sbu}
C {lab_pin.sym} 880 250 0 0 {name=lLU9g lab=ref}
C {lab_pin.sym} 920 280 2 0 {name=lLU9s lab=nsu}
C {lab_pin.sym} 920 250 2 0 {name=lLU9b lab=vss}
T {4/0.26: as MLU7} 840 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MLU10 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 2 0 {name=lLU10d lab=nsu}
C {lab_pin.sym} 1080 250 0 0 {name=lLU10g lab=cu3}
C {lab_pin.sym} 1120 280 2 0 {name=lLU10s lab=vss}
C {lab_pin.sym} 1120 250 2 0 {name=lLU10b lab=vss}
T {4/0.26: as MLU7} 1040 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MLU11 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 2 0 {name=lLU11s lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=lLU11g lab=sbu}
C {lab_pin.sym} 1320 130 2 0 {name=lLU11d lab=q_up}
C {lab_pin.sym} 1320 100 2 0 {name=lLU11b lab=vdd}
T {4/0.26: latch nand, in the set path} 1240 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MLU12 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 2 0 {name=lLU12s lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=lLU12g lab=qbu}
C {lab_pin.sym} 1520 130 2 0 {name=lLU12d lab=q_up}
C {lab_pin.sym} 1520 100 2 0 {name=lLU12b lab=vdd}
T {4/0.26: as MLU11} 1440 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MLU13 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 2 0 {name=lLU13d lab=q_up}
C {lab_pin.sym} 1280 250 0 0 {name=lLU13g lab=sbu}
C {lab_pin.sym} 1320 280 2 0 {name=lLU13s lab=nqu}
C {lab_pin.sym} 1320 250 2 0 {name=lLU13b lab=vss}
T {4/0.26: as MLU11} 1240 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MLU14 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 2 0 {name=lLU14d lab=nqu}
C {lab_pin.sym} 1480 250 0 0 {name=lLU14g lab=qbu}
C {lab_pin.sym} 1520 280 2 0 {name=lLU14s lab=vss}
C {lab_pin.sym} 1520 250 2 0 {name=lLU14b lab=vss}
T {4/0.26: as MLU11} 1440 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MLU15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 70 2 0 {name=lLU15s lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=lLU15g lab=rstb}
C {lab_pin.sym} 1720 130 2 0 {name=lLU15d lab=qbu}
C {lab_pin.sym} 1720 100 2 0 {name=lLU15b lab=vdd}
T {2/0.13: reset nand, off the timing path} 1640 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MLU16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 70 2 0 {name=lLU16s lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=lLU16g lab=q_up}
C {lab_pin.sym} 1920 130 2 0 {name=lLU16d lab=qbu}
C {lab_pin.sym} 1920 100 2 0 {name=lLU16b lab=vdd}
T {2/0.13: as MLU15} 1840 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=MLU17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 220 2 0 {name=lLU17d lab=qbu}
C {lab_pin.sym} 1680 250 0 0 {name=lLU17g lab=rstb}
C {lab_pin.sym} 1720 280 2 0 {name=lLU17s lab=nru}
C {lab_pin.sym} 1720 250 2 0 {name=lLU17b lab=vss}
T {2/0.13: as MLU15} 1640 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MLU18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 220 2 0 {name=lLU18d lab=nru}
C {lab_pin.sym} 1880 250 0 0 {name=lLU18g lab=q_up}
C {lab_pin.sym} 1920 280 2 0 {name=lLU18s lab=vss}
C {lab_pin.sym} 1920 250 2 0 {name=lLU18b lab=vss}
T {2/0.13: as MLU15} 1840 300 0 0 0.16 0.16 {}
T {The three slow inverters and the nand make a set pulse of about 150 ps on each
rising ref edge. A set that meets rstb low is lost, as in a flip-flop PFD.} 300 330 0 0 0.16 0.16 {}
T {----------------------------------------
 Edge latch, dn
----------------------------------------} 200 370 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MLD1 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 2 0 {name=lLD1s lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=lLD1g lab=fb}
C {lab_pin.sym} 320 530 2 0 {name=lLD1d lab=cd1}
C {lab_pin.sym} 320 500 2 0 {name=lLD1b lab=vdd}
T {0.75/0.5: slow, sets the set pulse} 240 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MLD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 2 0 {name=lLD2d lab=cd1}
C {lab_pin.sym} 280 650 0 0 {name=lLD2g lab=fb}
C {lab_pin.sym} 320 680 2 0 {name=lLD2s lab=vss}
C {lab_pin.sym} 320 650 2 0 {name=lLD2b lab=vss}
T {0.5/0.5: as above} 240 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MLD3 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 2 0 {name=lLD3s lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=lLD3g lab=cd1}
C {lab_pin.sym} 520 530 2 0 {name=lLD3d lab=cd2}
C {lab_pin.sym} 520 500 2 0 {name=lLD3b lab=vdd}
T {0.75/0.5: second delay stage} 440 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=MLD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 2 0 {name=lLD4d lab=cd2}
C {lab_pin.sym} 480 650 0 0 {name=lLD4g lab=cd1}
C {lab_pin.sym} 520 680 2 0 {name=lLD4s lab=vss}
C {lab_pin.sym} 520 650 2 0 {name=lLD4b lab=vss}
T {0.5/0.5: as above} 440 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MLD5 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 2 0 {name=lLD5s lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=lLD5g lab=cd2}
C {lab_pin.sym} 720 530 2 0 {name=lLD5d lab=cd3}
C {lab_pin.sym} 720 500 2 0 {name=lLD5b lab=vdd}
T {0.75/0.5: third delay stage} 640 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MLD6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 2 0 {name=lLD6d lab=cd3}
C {lab_pin.sym} 680 650 0 0 {name=lLD6g lab=cd2}
C {lab_pin.sym} 720 680 2 0 {name=lLD6s lab=vss}
C {lab_pin.sym} 720 650 2 0 {name=lLD6b lab=vss}
T {0.5/0.5: as above} 640 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MLD7 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 2 0 {name=lLD7s lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=lLD7g lab=fb}
C {lab_pin.sym} 920 530 2 0 {name=lLD7d lab=sbd}
C {lab_pin.sym} 920 500 2 0 {name=lLD7b lab=vdd}
T {4/0.26: set nand; 0.26 long, so L spread adds less edge skew} 840 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MLD8 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 2 0 {name=lLD8s lab=vdd}
C {lab_pin.sym} 1080 500 0 0 {name=lLD8g lab=cd3}
C {lab_pin.sym} 1120 530 2 0 {name=lLD8d lab=sbd}
C {lab_pin.sym} 1120 500 2 0 {name=lLD8b lab=vdd}
T {4/0.26: as MLD7} 1040 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MLD9 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 2 0 {name=lLD9d lab=sbd}
C {lab_pin.sym} 880 650 0 0 {name=lLD9g lab=fb}
C {lab_pin.sym} 920 680 2 0 {name=lLD9s lab=nsd}
C {lab_pin.sym} 920 650 2 0 {name=lLD9b lab=vss}
T {4/0.26: as MLD7} 840 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 650 0 0 {name=MLD10 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 620 2 0 {name=lLD10d lab=nsd}
C {lab_pin.sym} 1080 650 0 0 {name=lLD10g lab=cd3}
C {lab_pin.sym} 1120 680 2 0 {name=lLD10s lab=vss}
C {lab_pin.sym} 1120 650 2 0 {name=lLD10b lab=vss}
T {4/0.26: as MLD7} 1040 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MLD11 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 2 0 {name=lLD11s lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=lLD11g lab=sbd}
C {lab_pin.sym} 1320 530 2 0 {name=lLD11d lab=q_dn}
C {lab_pin.sym} 1320 500 2 0 {name=lLD11b lab=vdd}
T {4/0.26: latch nand, in the set path} 1240 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MLD12 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 2 0 {name=lLD12s lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=lLD12g lab=qbd}
C {lab_pin.sym} 1520 530 2 0 {name=lLD12d lab=q_dn}
C {lab_pin.sym} 1520 500 2 0 {name=lLD12b lab=vdd}
T {4/0.26: as MLD11} 1440 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=MLD13 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 620 2 0 {name=lLD13d lab=q_dn}
C {lab_pin.sym} 1280 650 0 0 {name=lLD13g lab=sbd}
C {lab_pin.sym} 1320 680 2 0 {name=lLD13s lab=nqd}
C {lab_pin.sym} 1320 650 2 0 {name=lLD13b lab=vss}
T {4/0.26: as MLD11} 1240 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 650 0 0 {name=MLD14 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 2 0 {name=lLD14d lab=nqd}
C {lab_pin.sym} 1480 650 0 0 {name=lLD14g lab=qbd}
C {lab_pin.sym} 1520 680 2 0 {name=lLD14s lab=vss}
C {lab_pin.sym} 1520 650 2 0 {name=lLD14b lab=vss}
T {4/0.26: as MLD11} 1440 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MLD15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 2 0 {name=lLD15s lab=vdd}
C {lab_pin.sym} 1680 500 0 0 {name=lLD15g lab=rstb}
C {lab_pin.sym} 1720 530 2 0 {name=lLD15d lab=qbd}
C {lab_pin.sym} 1720 500 2 0 {name=lLD15b lab=vdd}
T {2/0.13: reset nand, off the timing path} 1640 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MLD16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 470 2 0 {name=lLD16s lab=vdd}
C {lab_pin.sym} 1880 500 0 0 {name=lLD16g lab=q_dn}
C {lab_pin.sym} 1920 530 2 0 {name=lLD16d lab=qbd}
C {lab_pin.sym} 1920 500 2 0 {name=lLD16b lab=vdd}
T {2/0.13: as MLD15} 1840 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 650 0 0 {name=MLD17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 620 2 0 {name=lLD17d lab=qbd}
C {lab_pin.sym} 1680 650 0 0 {name=lLD17g lab=rstb}
C {lab_pin.sym} 1720 680 2 0 {name=lLD17s lab=nrd}
C {lab_pin.sym} 1720 650 2 0 {name=lLD17b lab=vss}
T {2/0.13: as MLD15} 1640 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 650 0 0 {name=MLD18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 620 2 0 {name=lLD18d lab=nrd}
C {lab_pin.sym} 1880 650 0 0 {name=lLD18g lab=q_dn}
C {lab_pin.sym} 1920 680 2 0 {name=lLD18s lab=vss}
C {lab_pin.sym} 1920 650 2 0 {name=lLD18b lab=vss}
T {2/0.13: as MLD15} 1840 700 0 0 0.16 0.16 {}
T {Same cell as the up latch, so both edges see one delay} 300 730 0 0 0.16 0.16 {}
T {----------------------------------------
 Reset ramp
----------------------------------------} 200 770 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MK1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 2 0 {name=lK1s lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=lK1g lab=qku}
C {lab_pin.sym} 320 930 2 0 {name=lK1d lab=kn0}
C {lab_pin.sym} 320 900 2 0 {name=lK1b lab=vdd}
T {6/0.13: nand pull-up, as in the replicas} 240 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MK2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 2 0 {name=lK2s lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=lK2g lab=qkd}
C {lab_pin.sym} 520 930 2 0 {name=lK2d lab=kn0}
C {lab_pin.sym} 520 900 2 0 {name=lK2b lab=vdd}
T {6/0.13: as MK1} 440 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MK3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 2 0 {name=lK3d lab=kn0}
C {lab_pin.sym} 680 900 0 0 {name=lK3g lab=qku}
C {lab_pin.sym} 720 930 2 0 {name=lK3s lab=ks1}
C {lab_pin.sym} 720 900 2 0 {name=lK3b lab=vss}
T {4/0.13: stack 1 top} 640 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MK4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 2 0 {name=lK4d lab=ks1}
C {lab_pin.sym} 880 900 0 0 {name=lK4g lab=qkd}
C {lab_pin.sym} 920 930 2 0 {name=lK4s lab=vss}
C {lab_pin.sym} 920 900 2 0 {name=lK4b lab=vss}
T {4/0.13: stack 1 bottom} 840 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MK5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 2 0 {name=lK5d lab=kn0}
C {lab_pin.sym} 1080 900 0 0 {name=lK5g lab=qkd}
C {lab_pin.sym} 1120 930 2 0 {name=lK5s lab=ks2}
C {lab_pin.sym} 1120 900 2 0 {name=lK5b lab=vss}
T {4/0.13: stack 2 top, inputs swapped} 1040 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MK6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 2 0 {name=lK6d lab=ks2}
C {lab_pin.sym} 1280 900 0 0 {name=lK6g lab=qku}
C {lab_pin.sym} 1320 930 2 0 {name=lK6s lab=vss}
C {lab_pin.sym} 1320 900 2 0 {name=lK6b lab=vss}
T {4/0.13: stack 2 bottom} 1240 950 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=RK1 w=0.5e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=lRK1a lab=kn0}
C {lab_pin.sym} 1500 930 0 0 {name=lRK1b lab=kn0r}
T {0.5/4.6: 2.4 kOhm; its length against the 0.5 replica sets the delay} 1440 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=CK1 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 870 2 0 {name=lCK1d lab=vss}
C {lab_pin.sym} 1680 900 0 0 {name=lCK1g lab=kn0r}
C {lab_pin.sym} 1720 930 2 0 {name=lCK1s lab=vss}
C {lab_pin.sym} 1720 900 2 0 {name=lCK1b lab=vss}
T {3/0.6: gate load; inverted all the way down the falling ramp} 1640 950 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MK7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 2 0 {name=lK7s lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=lK7g lab=kn0r}
C {lab_pin.sym} 320 1130 2 0 {name=lK7d lab=kn1}
C {lab_pin.sym} 320 1100 2 0 {name=lK7b lab=vdd}
T {6/0.13: second stage, as in the replicas} 240 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MK8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 2 0 {name=lK8d lab=kn1}
C {lab_pin.sym} 480 1100 0 0 {name=lK8g lab=kn0r}
C {lab_pin.sym} 520 1130 2 0 {name=lK8s lab=vss}
C {lab_pin.sym} 520 1100 2 0 {name=lK8b lab=vss}
T {4/0.13: as MK7} 440 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 700 1100 0 0 {name=RK2 w=0.5e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1070 0 0 {name=lRK2a lab=kn1}
C {lab_pin.sym} 700 1130 0 0 {name=lRK2b lab=kn1r}
T {0.5/4.6: as RK1} 640 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=CK2 l=0.6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 2 0 {name=lCK2s lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=lCK2g lab=kn1r}
C {lab_pin.sym} 920 1130 2 0 {name=lCK2d lab=vdd}
C {lab_pin.sym} 920 1100 2 0 {name=lCK2b lab=vdd}
T {4/0.6: gate load to vdd; inverted all the way up the rising ramp} 840 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=MK9 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 2 0 {name=lK9s lab=vdd}
C {lab_pin.sym} 1080 1100 0 0 {name=lK9g lab=kn1r}
C {lab_pin.sym} 1120 1130 2 0 {name=lK9d lab=killb}
C {lab_pin.sym} 1120 1100 2 0 {name=lK9b lab=vdd}
T {12/0.13: drives both gating nands with a sharp edge} 1040 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MK10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 2 0 {name=lK10d lab=killb}
C {lab_pin.sym} 1280 1100 0 0 {name=lK10g lab=kn1r}
C {lab_pin.sym} 1320 1130 2 0 {name=lK10s lab=vss}
C {lab_pin.sym} 1320 1100 2 0 {name=lK10b lab=vss}
T {8/0.13: as MK9} 1240 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MK11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 2 0 {name=lK11s lab=vdd}
C {lab_pin.sym} 1480 1100 0 0 {name=lK11g lab=killb}
C {lab_pin.sym} 1520 1130 2 0 {name=lK11d lab=kb2}
C {lab_pin.sym} 1520 1100 2 0 {name=lK11b lab=vdd}
T {1.5/0.13: latch reset buffer} 1440 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MK12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 2 0 {name=lK12d lab=kb2}
C {lab_pin.sym} 1680 1100 0 0 {name=lK12g lab=killb}
C {lab_pin.sym} 1720 1130 2 0 {name=lK12s lab=vss}
C {lab_pin.sym} 1720 1100 2 0 {name=lK12b lab=vss}
T {1/0.13: as MK11} 1640 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1100 0 0 {name=MK13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 2 0 {name=lK13s lab=vdd}
C {lab_pin.sym} 1880 1100 0 0 {name=lK13g lab=kb2}
C {lab_pin.sym} 1920 1130 2 0 {name=lK13d lab=rstb}
C {lab_pin.sym} 1920 1100 2 0 {name=lK13b lab=vdd}
T {1.5/0.13: as MK11} 1840 1150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MK14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 2 0 {name=lK14d lab=rstb}
C {lab_pin.sym} 2080 1100 0 0 {name=lK14g lab=kb2}
C {lab_pin.sym} 2120 1130 2 0 {name=lK14s lab=vss}
C {lab_pin.sym} 2120 1100 2 0 {name=lK14b lab=vss}
T {1/0.13: as MK11} 2040 1150 0 0 0.16 0.16 {}
T {The reset is held until the latches clear and the ramp runs back up, so a
reference edge within about 0.6 ns after a reset is lost. This is the usual dead
time of a tri-state PFD near a phase error of one period.} 300 1190 0 0 0.16 0.16 {}
T {----------------------------------------
 Rising-edge replica, up
----------------------------------------} 200 1270 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MRU1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 2 0 {name=lRU1s lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=lRU1g lab=qru}
C {lab_pin.sym} 320 1430 2 0 {name=lRU1d lab=un0}
C {lab_pin.sym} 320 1400 2 0 {name=lRU1b lab=vdd}
T {6/0.13: copy of MK1} 240 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MRU2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1370 2 0 {name=lRU2s lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=lRU2g lab=vdd}
C {lab_pin.sym} 520 1430 2 0 {name=lRU2d lab=un0}
C {lab_pin.sym} 520 1400 2 0 {name=lRU2b lab=vdd}
T {6/0.13: copy of MK2, held off} 440 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MRU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 2 0 {name=lRU3d lab=un0}
C {lab_pin.sym} 680 1400 0 0 {name=lRU3g lab=qru}
C {lab_pin.sym} 720 1430 2 0 {name=lRU3s lab=us1}
C {lab_pin.sym} 720 1400 2 0 {name=lRU3b lab=vss}
T {4/0.13: copy of MK3} 640 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MRU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 2 0 {name=lRU4d lab=us1}
C {lab_pin.sym} 880 1400 0 0 {name=lRU4g lab=vdd}
C {lab_pin.sym} 920 1430 2 0 {name=lRU4s lab=vss}
C {lab_pin.sym} 920 1400 2 0 {name=lRU4b lab=vss}
T {4/0.13: copy of MK4} 840 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MRU5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 2 0 {name=lRU5d lab=un0}
C {lab_pin.sym} 1080 1400 0 0 {name=lRU5g lab=vdd}
C {lab_pin.sym} 1120 1430 2 0 {name=lRU5s lab=us2}
C {lab_pin.sym} 1120 1400 2 0 {name=lRU5b lab=vss}
T {4/0.13: copy of MK5} 1040 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MRU6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 2 0 {name=lRU6d lab=us2}
C {lab_pin.sym} 1280 1400 0 0 {name=lRU6g lab=qru}
C {lab_pin.sym} 1320 1430 2 0 {name=lRU6s lab=vss}
C {lab_pin.sym} 1320 1400 2 0 {name=lRU6b lab=vss}
T {4/0.13: copy of MK6} 1240 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RRU1 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=lRRU1a lab=un0}
C {lab_pin.sym} 1500 1430 0 0 {name=lRRU1b lab=un0r}
T {0.5/0.5: short, keeps the layout of RK1} 1440 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=CRU1 l=0.6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 2 0 {name=lCRU1d lab=vss}
C {lab_pin.sym} 1680 1400 0 0 {name=lCRU1g lab=un0r}
C {lab_pin.sym} 1720 1430 2 0 {name=lCRU1s lab=vss}
C {lab_pin.sym} 1720 1400 2 0 {name=lCRU1b lab=vss}
T {6/0.6: twice CK1, slows the replica by gate delay only} 1640 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MRU7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 2 0 {name=lRU7s lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=lRU7g lab=un0r}
C {lab_pin.sym} 320 1630 2 0 {name=lRU7d lab=un1}
C {lab_pin.sym} 320 1600 2 0 {name=lRU7b lab=vdd}
T {6/0.13: copy of MK7} 240 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MRU8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 2 0 {name=lRU8d lab=un1}
C {lab_pin.sym} 480 1600 0 0 {name=lRU8g lab=un0r}
C {lab_pin.sym} 520 1630 2 0 {name=lRU8s lab=vss}
C {lab_pin.sym} 520 1600 2 0 {name=lRU8b lab=vss}
T {4/0.13: copy of MK8} 440 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 700 1600 0 0 {name=RRU2 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1570 0 0 {name=lRRU2a lab=un1}
C {lab_pin.sym} 700 1630 0 0 {name=lRRU2b lab=un1r}
T {0.5/0.5: as RRU1} 640 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=CRU2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 2 0 {name=lCRU2s lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=lCRU2g lab=un1r}
C {lab_pin.sym} 920 1630 2 0 {name=lCRU2d lab=vdd}
C {lab_pin.sym} 920 1600 2 0 {name=lCRU2b lab=vdd}
T {8/0.6: twice CK2} 840 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=MRU9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 2 0 {name=lRU9s lab=vdd}
C {lab_pin.sym} 1080 1600 0 0 {name=lRU9g lab=un1r}
C {lab_pin.sym} 1120 1630 2 0 {name=lRU9d lab=qdbu}
C {lab_pin.sym} 1120 1600 2 0 {name=lRU9b lab=vdd}
T {6/0.13: third stage} 1040 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MRU10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 2 0 {name=lRU10d lab=qdbu}
C {lab_pin.sym} 1280 1600 0 0 {name=lRU10g lab=un1r}
C {lab_pin.sym} 1320 1630 2 0 {name=lRU10s lab=vss}
C {lab_pin.sym} 1320 1600 2 0 {name=lRU10b lab=vss}
T {4/0.13: as MRU9} 1240 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MRU11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 2 0 {name=lRU11s lab=vdd}
C {lab_pin.sym} 1480 1600 0 0 {name=lRU11g lab=qdbu}
C {lab_pin.sym} 1520 1630 2 0 {name=lRU11d lab=qdu}
C {lab_pin.sym} 1520 1600 2 0 {name=lRU11b lab=vdd}
T {6/0.13: polarity for the gating nand} 1440 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=MRU12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 2 0 {name=lRU12d lab=qdu}
C {lab_pin.sym} 1680 1600 0 0 {name=lRU12g lab=qdbu}
C {lab_pin.sym} 1720 1630 2 0 {name=lRU12s lab=vss}
C {lab_pin.sym} 1720 1600 2 0 {name=lRU12b lab=vss}
T {4/0.13: as MRU11} 1640 1650 0 0 0.16 0.16 {}
T {----------------------------------------
 Rising-edge replica, dn
----------------------------------------} 200 1670 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MRD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 2 0 {name=lRD1s lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=lRD1g lab=qrd}
C {lab_pin.sym} 320 1830 2 0 {name=lRD1d lab=dn0}
C {lab_pin.sym} 320 1800 2 0 {name=lRD1b lab=vdd}
T {6/0.13: copy of MK1} 240 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MRD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1770 2 0 {name=lRD2s lab=vdd}
C {lab_pin.sym} 480 1800 0 0 {name=lRD2g lab=vdd}
C {lab_pin.sym} 520 1830 2 0 {name=lRD2d lab=dn0}
C {lab_pin.sym} 520 1800 2 0 {name=lRD2b lab=vdd}
T {6/0.13: copy of MK2, held off} 440 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1800 0 0 {name=MRD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 2 0 {name=lRD3d lab=dn0}
C {lab_pin.sym} 680 1800 0 0 {name=lRD3g lab=qrd}
C {lab_pin.sym} 720 1830 2 0 {name=lRD3s lab=ds1}
C {lab_pin.sym} 720 1800 2 0 {name=lRD3b lab=vss}
T {4/0.13: copy of MK3} 640 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MRD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 2 0 {name=lRD4d lab=ds1}
C {lab_pin.sym} 880 1800 0 0 {name=lRD4g lab=vdd}
C {lab_pin.sym} 920 1830 2 0 {name=lRD4s lab=vss}
C {lab_pin.sym} 920 1800 2 0 {name=lRD4b lab=vss}
T {4/0.13: copy of MK4} 840 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MRD5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 2 0 {name=lRD5d lab=dn0}
C {lab_pin.sym} 1080 1800 0 0 {name=lRD5g lab=vdd}
C {lab_pin.sym} 1120 1830 2 0 {name=lRD5s lab=ds2}
C {lab_pin.sym} 1120 1800 2 0 {name=lRD5b lab=vss}
T {4/0.13: copy of MK5} 1040 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MRD6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 2 0 {name=lRD6d lab=ds2}
C {lab_pin.sym} 1280 1800 0 0 {name=lRD6g lab=qrd}
C {lab_pin.sym} 1320 1830 2 0 {name=lRD6s lab=vss}
C {lab_pin.sym} 1320 1800 2 0 {name=lRD6b lab=vss}
T {4/0.13: copy of MK6} 1240 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RRD1 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=lRRD1a lab=dn0}
C {lab_pin.sym} 1500 1830 0 0 {name=lRRD1b lab=dn0r}
T {0.5/0.5: short, keeps the layout of RK1} 1440 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1800 0 0 {name=CRD1 l=0.6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 2 0 {name=lCRD1d lab=vss}
C {lab_pin.sym} 1680 1800 0 0 {name=lCRD1g lab=dn0r}
C {lab_pin.sym} 1720 1830 2 0 {name=lCRD1s lab=vss}
C {lab_pin.sym} 1720 1800 2 0 {name=lCRD1b lab=vss}
T {6/0.6: twice CK1, slows the replica by gate delay only} 1640 1850 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MRD7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 2 0 {name=lRD7s lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=lRD7g lab=dn0r}
C {lab_pin.sym} 320 2030 2 0 {name=lRD7d lab=dn1}
C {lab_pin.sym} 320 2000 2 0 {name=lRD7b lab=vdd}
T {6/0.13: copy of MK7} 240 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MRD8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 2 0 {name=lRD8d lab=dn1}
C {lab_pin.sym} 480 2000 0 0 {name=lRD8g lab=dn0r}
C {lab_pin.sym} 520 2030 2 0 {name=lRD8s lab=vss}
C {lab_pin.sym} 520 2000 2 0 {name=lRD8b lab=vss}
T {4/0.13: copy of MK8} 440 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 700 2000 0 0 {name=RRD2 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1970 0 0 {name=lRRD2a lab=dn1}
C {lab_pin.sym} 700 2030 0 0 {name=lRRD2b lab=dn1r}
T {0.5/0.5: as RRD1} 640 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=CRD2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 2 0 {name=lCRD2s lab=vdd}
C {lab_pin.sym} 880 2000 0 0 {name=lCRD2g lab=dn1r}
C {lab_pin.sym} 920 2030 2 0 {name=lCRD2d lab=vdd}
C {lab_pin.sym} 920 2000 2 0 {name=lCRD2b lab=vdd}
T {8/0.6: twice CK2} 840 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=MRD9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1970 2 0 {name=lRD9s lab=vdd}
C {lab_pin.sym} 1080 2000 0 0 {name=lRD9g lab=dn1r}
C {lab_pin.sym} 1120 2030 2 0 {name=lRD9d lab=qdbd}
C {lab_pin.sym} 1120 2000 2 0 {name=lRD9b lab=vdd}
T {6/0.13: third stage} 1040 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MRD10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 2 0 {name=lRD10d lab=qdbd}
C {lab_pin.sym} 1280 2000 0 0 {name=lRD10g lab=dn1r}
C {lab_pin.sym} 1320 2030 2 0 {name=lRD10s lab=vss}
C {lab_pin.sym} 1320 2000 2 0 {name=lRD10b lab=vss}
T {4/0.13: as MRD9} 1240 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MRD11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 2 0 {name=lRD11s lab=vdd}
C {lab_pin.sym} 1480 2000 0 0 {name=lRD11g lab=qdbd}
C {lab_pin.sym} 1520 2030 2 0 {name=lRD11d lab=qdd}
C {lab_pin.sym} 1520 2000 2 0 {name=lRD11b lab=vdd}
T {6/0.13: polarity for the gating nand} 1440 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2000 0 0 {name=MRD12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 2 0 {name=lRD12d lab=qdd}
C {lab_pin.sym} 1680 2000 0 0 {name=lRD12g lab=qdbd}
C {lab_pin.sym} 1720 2030 2 0 {name=lRD12s lab=vss}
C {lab_pin.sym} 1720 2000 2 0 {name=lRD12b lab=vss}
T {4/0.13: as MRD11} 1640 2050 0 0 0.16 0.16 {}
T {----------------------------------------
 Gating and outputs
----------------------------------------} 200 2070 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MGU1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 2 0 {name=lGU1s lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=lGU1g lab=qdu}
C {lab_pin.sym} 320 2230 2 0 {name=lGU1d lab=xbu}
C {lab_pin.sym} 320 2200 2 0 {name=lGU1b lab=vdd}
T {6/0.13: gating nand, up} 240 2250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2200 0 0 {name=MGU2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2170 2 0 {name=lGU2s lab=vdd}
C {lab_pin.sym} 480 2200 0 0 {name=lGU2g lab=killb}
C {lab_pin.sym} 520 2230 2 0 {name=lGU2d lab=xbu}
C {lab_pin.sym} 520 2200 2 0 {name=lGU2b lab=vdd}
T {6/0.13: ends the pulse on killb} 440 2250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=MGU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2170 2 0 {name=lGU3d lab=xbu}
C {lab_pin.sym} 680 2200 0 0 {name=lGU3g lab=qdu}
C {lab_pin.sym} 720 2230 2 0 {name=lGU3s lab=gsu}
C {lab_pin.sym} 720 2200 2 0 {name=lGU3b lab=vss}
T {8/0.13: fast start of the pulse} 640 2250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MGU4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 2 0 {name=lGU4d lab=gsu}
C {lab_pin.sym} 880 2200 0 0 {name=lGU4g lab=killb}
C {lab_pin.sym} 920 2230 2 0 {name=lGU4s lab=vss}
C {lab_pin.sym} 920 2200 2 0 {name=lGU4b lab=vss}
T {8/0.13: as MGU3} 840 2250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2200 0 0 {name=MOU1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 2 0 {name=lOU1s lab=vdd}
C {lab_pin.sym} 1080 2200 0 0 {name=lOU1g lab=xbu}
C {lab_pin.sym} 1120 2230 2 0 {name=lOU1d lab=up}
C {lab_pin.sym} 1120 2200 2 0 {name=lOU1b lab=vdd}
T {8/0.13: drives the pump and the PWD} 1040 2250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MOU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 2 0 {name=lOU2d lab=up}
C {lab_pin.sym} 1280 2200 0 0 {name=lOU2g lab=xbu}
C {lab_pin.sym} 1320 2230 2 0 {name=lOU2s lab=vss}
C {lab_pin.sym} 1320 2200 2 0 {name=lOU2b lab=vss}
T {4/0.13: as MOU1} 1240 2250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MGD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 2 0 {name=lGD1s lab=vdd}
C {lab_pin.sym} 280 2400 0 0 {name=lGD1g lab=qdd}
C {lab_pin.sym} 320 2430 2 0 {name=lGD1d lab=xbd}
C {lab_pin.sym} 320 2400 2 0 {name=lGD1b lab=vdd}
T {6/0.13: gating nand, dn} 240 2450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=MGD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2370 2 0 {name=lGD2s lab=vdd}
C {lab_pin.sym} 480 2400 0 0 {name=lGD2g lab=killb}
C {lab_pin.sym} 520 2430 2 0 {name=lGD2d lab=xbd}
C {lab_pin.sym} 520 2400 2 0 {name=lGD2b lab=vdd}
T {6/0.13: as MGU2} 440 2450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=MGD3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2370 2 0 {name=lGD3d lab=xbd}
C {lab_pin.sym} 680 2400 0 0 {name=lGD3g lab=qdd}
C {lab_pin.sym} 720 2430 2 0 {name=lGD3s lab=gsd}
C {lab_pin.sym} 720 2400 2 0 {name=lGD3b lab=vss}
T {8/0.13: as MGU3} 640 2450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MGD4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 2 0 {name=lGD4d lab=gsd}
C {lab_pin.sym} 880 2400 0 0 {name=lGD4g lab=killb}
C {lab_pin.sym} 920 2430 2 0 {name=lGD4s lab=vss}
C {lab_pin.sym} 920 2400 2 0 {name=lGD4b lab=vss}
T {8/0.13: as MGU3} 840 2450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=MOD1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 2 0 {name=lOD1s lab=vdd}
C {lab_pin.sym} 1080 2400 0 0 {name=lOD1g lab=xbd}
C {lab_pin.sym} 1120 2430 2 0 {name=lOD1d lab=dn}
C {lab_pin.sym} 1120 2400 2 0 {name=lOD1b lab=vdd}
T {8/0.13: as MOU1} 1040 2450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MOD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 2 0 {name=lOD2d lab=dn}
C {lab_pin.sym} 1280 2400 0 0 {name=lOD2g lab=xbd}
C {lab_pin.sym} 1320 2430 2 0 {name=lOD2s lab=vss}
C {lab_pin.sym} 1320 2400 2 0 {name=lOD2b lab=vss}
T {4/0.13: as MOU2} 1240 2450 0 0 0.16 0.16 {}
T {----------------------------------------
 Estimated wire loads
----------------------------------------} 1300 -330 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/cap_cpara.sym} 1400 -180 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -210 0 0 {name=lC1a lab=up}
C {lab_pin.sym} 1400 -150 0 0 {name=lC1b lab=vss}
T {2 fF: about 20 um of wire} 1360 -120 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -180 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 0 {name=lC3a lab=dn}
C {lab_pin.sym} 1720 -150 0 0 {name=lC3b lab=vss}
T {2 fF: about 20 um of wire} 1680 -120 0 0 0.16 0.16 {}
T {----------------------------------------
 Latch output buffers
----------------------------------------} 200 2570 0 0 0.25 0.25 {font=monospace}
T {The reset nand loads q with a capacitance that depends on the other input.
Each q therefore drives the reset ramp and its own replica through separate
buffers, so the start of a pulse does not depend on the other channel.} 300 2610 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2750 0 0 {name=MBU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2720 2 0 {name=lBU1s lab=vdd}
C {lab_pin.sym} 280 2750 0 0 {name=lBU1g lab=q_up}
C {lab_pin.sym} 320 2780 2 0 {name=lBU1d lab=qkbu}
C {lab_pin.sym} 320 2750 2 0 {name=lBU1b lab=vdd}
T {3/0.13: reset-side buffer, up} 240 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2750 0 0 {name=MBU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2720 2 0 {name=lBU2d lab=qkbu}
C {lab_pin.sym} 480 2750 0 0 {name=lBU2g lab=q_up}
C {lab_pin.sym} 520 2780 2 0 {name=lBU2s lab=vss}
C {lab_pin.sym} 520 2750 2 0 {name=lBU2b lab=vss}
T {2/0.13: as MBU1} 440 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2750 0 0 {name=MBU3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2720 2 0 {name=lBU3s lab=vdd}
C {lab_pin.sym} 680 2750 0 0 {name=lBU3g lab=qkbu}
C {lab_pin.sym} 720 2780 2 0 {name=lBU3d lab=qku}
C {lab_pin.sym} 720 2750 2 0 {name=lBU3b lab=vdd}
T {6/0.13: drives the reset nand} 640 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2750 0 0 {name=MBU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2720 2 0 {name=lBU4d lab=qku}
C {lab_pin.sym} 880 2750 0 0 {name=lBU4g lab=qkbu}
C {lab_pin.sym} 920 2780 2 0 {name=lBU4s lab=vss}
C {lab_pin.sym} 920 2750 2 0 {name=lBU4b lab=vss}
T {4/0.13: as MBU3} 840 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2750 0 0 {name=MBU5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2720 2 0 {name=lBU5s lab=vdd}
C {lab_pin.sym} 1080 2750 0 0 {name=lBU5g lab=q_up}
C {lab_pin.sym} 1120 2780 2 0 {name=lBU5d lab=qrbu}
C {lab_pin.sym} 1120 2750 2 0 {name=lBU5b lab=vdd}
T {3/0.13: replica-side buffer, as MBU1} 1040 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2750 0 0 {name=MBU6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2720 2 0 {name=lBU6d lab=qrbu}
C {lab_pin.sym} 1280 2750 0 0 {name=lBU6g lab=q_up}
C {lab_pin.sym} 1320 2780 2 0 {name=lBU6s lab=vss}
C {lab_pin.sym} 1320 2750 2 0 {name=lBU6b lab=vss}
T {2/0.13: as MBU1} 1240 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2750 0 0 {name=MBU7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2720 2 0 {name=lBU7s lab=vdd}
C {lab_pin.sym} 1480 2750 0 0 {name=lBU7g lab=qrbu}
C {lab_pin.sym} 1520 2780 2 0 {name=lBU7d lab=qru}
C {lab_pin.sym} 1520 2750 2 0 {name=lBU7b lab=vdd}
T {6/0.13: as MBU3} 1440 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2750 0 0 {name=MBU8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2720 2 0 {name=lBU8d lab=qru}
C {lab_pin.sym} 1680 2750 0 0 {name=lBU8g lab=qrbu}
C {lab_pin.sym} 1720 2780 2 0 {name=lBU8s lab=vss}
C {lab_pin.sym} 1720 2750 2 0 {name=lBU8b lab=vss}
T {4/0.13: as MBU3} 1640 2800 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2950 0 0 {name=MBD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2920 2 0 {name=lBD1s lab=vdd}
C {lab_pin.sym} 280 2950 0 0 {name=lBD1g lab=q_dn}
C {lab_pin.sym} 320 2980 2 0 {name=lBD1d lab=qkbd}
C {lab_pin.sym} 320 2950 2 0 {name=lBD1b lab=vdd}
T {3/0.13: reset-side buffer, dn} 240 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2950 0 0 {name=MBD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2920 2 0 {name=lBD2d lab=qkbd}
C {lab_pin.sym} 480 2950 0 0 {name=lBD2g lab=q_dn}
C {lab_pin.sym} 520 2980 2 0 {name=lBD2s lab=vss}
C {lab_pin.sym} 520 2950 2 0 {name=lBD2b lab=vss}
T {2/0.13: as MBD1} 440 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2950 0 0 {name=MBD3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2920 2 0 {name=lBD3s lab=vdd}
C {lab_pin.sym} 680 2950 0 0 {name=lBD3g lab=qkbd}
C {lab_pin.sym} 720 2980 2 0 {name=lBD3d lab=qkd}
C {lab_pin.sym} 720 2950 2 0 {name=lBD3b lab=vdd}
T {6/0.13: drives the reset nand} 640 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2950 0 0 {name=MBD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2920 2 0 {name=lBD4d lab=qkd}
C {lab_pin.sym} 880 2950 0 0 {name=lBD4g lab=qkbd}
C {lab_pin.sym} 920 2980 2 0 {name=lBD4s lab=vss}
C {lab_pin.sym} 920 2950 2 0 {name=lBD4b lab=vss}
T {4/0.13: as MBD3} 840 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2950 0 0 {name=MBD5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2920 2 0 {name=lBD5s lab=vdd}
C {lab_pin.sym} 1080 2950 0 0 {name=lBD5g lab=q_dn}
C {lab_pin.sym} 1120 2980 2 0 {name=lBD5d lab=qrbd}
C {lab_pin.sym} 1120 2950 2 0 {name=lBD5b lab=vdd}
T {3/0.13: replica-side buffer, as MBD1} 1040 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2950 0 0 {name=MBD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2920 2 0 {name=lBD6d lab=qrbd}
C {lab_pin.sym} 1280 2950 0 0 {name=lBD6g lab=q_dn}
C {lab_pin.sym} 1320 2980 2 0 {name=lBD6s lab=vss}
C {lab_pin.sym} 1320 2950 2 0 {name=lBD6b lab=vss}
T {2/0.13: as MBD1} 1240 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2950 0 0 {name=MBD7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2920 2 0 {name=lBD7s lab=vdd}
C {lab_pin.sym} 1480 2950 0 0 {name=lBD7g lab=qrbd}
C {lab_pin.sym} 1520 2980 2 0 {name=lBD7d lab=qrd}
C {lab_pin.sym} 1520 2950 2 0 {name=lBD7b lab=vdd}
T {6/0.13: as MBD3} 1440 3000 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2950 0 0 {name=MBD8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2920 2 0 {name=lBD8d lab=qrd}
C {lab_pin.sym} 1680 2950 0 0 {name=lBD8g lab=qrbd}
C {lab_pin.sym} 1720 2980 2 0 {name=lBD8s lab=vss}
C {lab_pin.sym} 1720 2950 2 0 {name=lBD8b lab=vss}
T {4/0.13: as MBD3} 1640 3000 0 0 0.16 0.16 {}
