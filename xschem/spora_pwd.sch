v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_pwd.sch             UP and DN pulse-width detector
==============================================================================} -40 -400 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=up}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=dn}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=ref}
C {opin.sym} 0 -210 0 0 {name=p4 lab=quiet}
C {opin.sym} 0 -180 0 0 {name=p5 lab=wide}
C {iopin.sym} 0 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=vss}
T {----------------------------------------
 Reference timing
----------------------------------------} 300 -330 0 0 0.25 0.25 {font=monospace}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 -200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -200 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 440 -200 2 0 {name=l2 lab=ref_d1}
T {Delay cell, 0.25 to 0.5 ns} 320 -150 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 620 -200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 -200 0 0 {name=l3 lab=ref_d1}
C {lab_pin.sym} 660 -200 2 0 {name=l4 lab=ref_d2}
T {Second delay cell} 540 -150 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 -200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 800 -200 0 0 {name=l5 lab=ref_d2}
C {lab_pin.sym} 880 -200 2 0 {name=l6 lab=ref_d3}
T {Third delay cell} 760 -150 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 -200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1040 -200 0 0 {name=l7 lab=ref_d3}
C {lab_pin.sym} 1120 -200 2 0 {name=l8 lab=arm}
T {Re-arms the replicas and opens the samplers} 1000 -150 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1260 -200 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 1340 -200 2 0 {name=l10 lab=ref_b}
T {Output latch gate complement} 1220 -150 0 0 0.16 0.16 {}
T {arm falls 0.75 to 1.5 ns after ref rises, so every replica reset inside the
decision window runs with its clock high, as the reset in spora_pfd does.} 400 -90 0 0 0.16 0.16 {}
T {----------------------------------------
 UP channel
----------------------------------------} 300 40 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 2 0 {name=l11 lab=reset_up}
C {lab_pin.sym} 380 200 0 0 {name=l12 lab=up}
C {lab_pin.sym} 420 170 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 200 2 0 {name=l14 lab=vdd}
T {W/L 1.12/0.13: copy of the PFD reset gate} 340 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 2 0 {name=l15 lab=reset_up}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 620 170 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 200 2 0 {name=l18 lab=vdd}
T {W/L 1.12/0.13: held off, kept for load} 540 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=M3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 2 0 {name=l19 lab=reset_up}
C {lab_pin.sym} 380 350 0 0 {name=l20 lab=up}
C {lab_pin.sym} 420 380 2 0 {name=l21 lab=stack1_up}
C {lab_pin.sym} 420 350 2 0 {name=l22 lab=vss}
T {W/L 0.74/0.13: stack 1 top} 340 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 2 0 {name=l23 lab=stack1_up}
C {lab_pin.sym} 380 500 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 420 530 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 500 2 0 {name=l26 lab=vss}
T {W/L 0.74/0.13: stack 1 bottom} 340 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M5 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 2 0 {name=l27 lab=reset_up}
C {lab_pin.sym} 580 350 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 620 380 2 0 {name=l29 lab=stack2_up}
C {lab_pin.sym} 620 350 2 0 {name=l30 lab=vss}
T {W/L 0.74/0.13: stack 2 top} 540 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M6 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 2 0 {name=l31 lab=stack2_up}
C {lab_pin.sym} 580 500 0 0 {name=l32 lab=up}
C {lab_pin.sym} 620 530 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 500 2 0 {name=l34 lab=vss}
T {W/L 0.74/0.13: stack 2 bottom} 540 550 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 200 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 180 0 0 {name=l35 lab=arm}
C {lab_pin.sym} 810 200 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 810 220 0 0 {name=l37 lab=reset_up}
C {lab_pin.sym} 990 180 2 0 {name=l38 lab=replica_up}
C {lab_pin.sym} 990 200 2 0 {name=l39 lab=marker_up}
T {Replica of the PFD flip-flop reset} 820 250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 400 0 0 {name=M7 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 370 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 830 400 0 0 {name=l41 lab=reset_up}
C {lab_pin.sym} 870 430 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 870 400 2 0 {name=l43 lab=vss}
T {W/L 1.26/0.13: NMOS gates of a second RESET_B} 790 450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 400 0 0 {name=M8 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 430 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1030 400 0 0 {name=l45 lab=reset_up}
C {lab_pin.sym} 1070 370 2 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1070 400 2 0 {name=l47 lab=vdd}
T {W/L 1.26/0.13: PMOS gates of a second RESET_B} 990 450 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 200 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 200 0 0 {name=l48 lab=marker_up}
C {lab_pin.sym} 1240 200 2 0 {name=l49 lab=drive_quiet_up}
T {Strong driver, so R sets the delay} 1120 250 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1400 230 0 0 {name=R1 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 200 0 0 {name=l50 lab=drive_quiet_up}
C {lab_pin.sym} 1400 260 0 0 {name=l51 lab=ramp_quiet_up}
T {rppd 0.5/16: about 8 kOhm, sets the 100 ps} 1420 230 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 2 0 {name=l52 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l53 lab=ramp_quiet_up}
C {lab_pin.sym} 1420 430 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 1420 400 2 0 {name=l55 lab=vss}
T {W/L 1/1 gate as capacitor, its oxide corner moves against rppd} 1340 450 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 200 0 0 {name=l56 lab=ramp_quiet_up}
C {lab_pin.sym} 1740 200 2 0 {name=l57 lab=clock_quiet_up}
T {Squares the ramp for the clock} 1620 250 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2000 200 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1910 180 0 0 {name=l58 lab=clock_quiet_up}
C {lab_pin.sym} 1910 200 0 0 {name=l59 lab=up}
C {lab_pin.sym} 1910 220 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2090 180 2 0 {name=l61 lab=long_quiet_up}
T {Follows up until the quiet marker, then holds} 1920 250 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1700 600 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 600 0 0 {name=l62 lab=up}
C {lab_pin.sym} 1740 600 2 0 {name=l63 lab=late_up}
T {Its gate delay offsets the spread of the long wide RC} 1620 650 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 800 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 800 0 0 {name=l64 lab=marker_up}
C {lab_pin.sym} 1240 800 2 0 {name=l65 lab=drive_wide_up}
T {Strong driver, so R sets the delay} 1120 850 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1400 830 0 0 {name=R2 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 800 0 0 {name=l66 lab=drive_wide_up}
C {lab_pin.sym} 1400 860 0 0 {name=l67 lab=ramp_wide_up}
T {rppd 0.5/38: about 19 kOhm, sets the 300 ps} 1420 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M10 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 2 0 {name=l68 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l69 lab=ramp_wide_up}
C {lab_pin.sym} 1420 1030 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 1420 1000 2 0 {name=l71 lab=vss}
T {W/L 1.5/1 gate as capacitor, as M9} 1340 1050 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 800 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 800 0 0 {name=l72 lab=ramp_wide_up}
C {lab_pin.sym} 1740 800 2 0 {name=l73 lab=clock_wide_up}
T {Squares the ramp for the clock} 1620 850 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2000 800 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1910 780 0 0 {name=l74 lab=clock_wide_up}
C {lab_pin.sym} 1910 800 0 0 {name=l75 lab=late_up}
C {lab_pin.sym} 1910 820 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2090 780 2 0 {name=l77 lab=long_wide_up}
T {Follows up until the wide marker, then holds} 1920 850 0 0 0.16 0.16 {}
T {----------------------------------------
 DN channel
----------------------------------------} 300 1240 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=M11 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 2 0 {name=l78 lab=reset_dn}
C {lab_pin.sym} 380 1400 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 420 1370 2 0 {name=l80 lab=vdd}
C {lab_pin.sym} 420 1400 2 0 {name=l81 lab=vdd}
T {W/L 1.12/0.13: copy of the PFD reset gate} 340 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M12 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 2 0 {name=l82 lab=reset_dn}
C {lab_pin.sym} 580 1400 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 1370 2 0 {name=l84 lab=vdd}
C {lab_pin.sym} 620 1400 2 0 {name=l85 lab=vdd}
T {W/L 1.12/0.13: held off, kept for load} 540 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1550 0 0 {name=M13 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1520 2 0 {name=l86 lab=reset_dn}
C {lab_pin.sym} 380 1550 0 0 {name=l87 lab=dn}
C {lab_pin.sym} 420 1580 2 0 {name=l88 lab=stack1_dn}
C {lab_pin.sym} 420 1550 2 0 {name=l89 lab=vss}
T {W/L 0.74/0.13: stack 1 top} 340 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M14 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 2 0 {name=l90 lab=stack1_dn}
C {lab_pin.sym} 380 1700 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 420 1730 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 420 1700 2 0 {name=l93 lab=vss}
T {W/L 0.74/0.13: stack 1 bottom} 340 1750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1550 0 0 {name=M15 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1520 2 0 {name=l94 lab=reset_dn}
C {lab_pin.sym} 580 1550 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 620 1580 2 0 {name=l96 lab=stack2_dn}
C {lab_pin.sym} 620 1550 2 0 {name=l97 lab=vss}
T {W/L 0.74/0.13: stack 2 top} 540 1600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=M16 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 2 0 {name=l98 lab=stack2_dn}
C {lab_pin.sym} 580 1700 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 620 1730 2 0 {name=l100 lab=vss}
C {lab_pin.sym} 620 1700 2 0 {name=l101 lab=vss}
T {W/L 0.74/0.13: stack 2 bottom} 540 1750 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 1400 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 1380 0 0 {name=l102 lab=arm}
C {lab_pin.sym} 810 1400 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 810 1420 0 0 {name=l104 lab=reset_dn}
C {lab_pin.sym} 990 1380 2 0 {name=l105 lab=replica_dn}
C {lab_pin.sym} 990 1400 2 0 {name=l106 lab=marker_dn}
T {Replica of the PFD flip-flop reset} 820 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1600 0 0 {name=M17 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1570 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 830 1600 0 0 {name=l108 lab=reset_dn}
C {lab_pin.sym} 870 1630 2 0 {name=l109 lab=vss}
C {lab_pin.sym} 870 1600 2 0 {name=l110 lab=vss}
T {W/L 1.26/0.13: NMOS gates of a second RESET_B} 790 1650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1600 0 0 {name=M18 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1630 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1030 1600 0 0 {name=l112 lab=reset_dn}
C {lab_pin.sym} 1070 1570 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1070 1600 2 0 {name=l114 lab=vdd}
T {W/L 1.26/0.13: PMOS gates of a second RESET_B} 990 1650 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 1400 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1400 0 0 {name=l115 lab=marker_dn}
C {lab_pin.sym} 1240 1400 2 0 {name=l116 lab=drive_quiet_dn}
T {Strong driver, so R sets the delay} 1120 1450 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1400 1430 0 0 {name=R3 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1400 0 0 {name=l117 lab=drive_quiet_dn}
C {lab_pin.sym} 1400 1460 0 0 {name=l118 lab=ramp_quiet_dn}
T {rppd 0.5/16: about 8 kOhm, sets the 100 ps} 1420 1430 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1380 1600 0 0 {name=l120 lab=ramp_quiet_dn}
C {lab_pin.sym} 1420 1630 2 0 {name=l121 lab=vss}
C {lab_pin.sym} 1420 1600 2 0 {name=l122 lab=vss}
T {W/L 1/1 gate as capacitor, its oxide corner moves against rppd} 1340 1650 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 1400 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 1400 0 0 {name=l123 lab=ramp_quiet_dn}
C {lab_pin.sym} 1740 1400 2 0 {name=l124 lab=clock_quiet_dn}
T {Squares the ramp for the clock} 1620 1450 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2000 1400 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1910 1380 0 0 {name=l125 lab=clock_quiet_dn}
C {lab_pin.sym} 1910 1400 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 1910 1420 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2090 1380 2 0 {name=l128 lab=long_quiet_dn}
T {Follows dn until the quiet marker, then holds} 1920 1450 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1700 1800 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 1800 0 0 {name=l129 lab=dn}
C {lab_pin.sym} 1740 1800 2 0 {name=l130 lab=late_dn}
T {Its gate delay offsets the spread of the long wide RC} 1620 1850 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 2000 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 2000 0 0 {name=l131 lab=marker_dn}
C {lab_pin.sym} 1240 2000 2 0 {name=l132 lab=drive_wide_dn}
T {Strong driver, so R sets the delay} 1120 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1400 2030 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2000 0 0 {name=l133 lab=drive_wide_dn}
C {lab_pin.sym} 1400 2060 0 0 {name=l134 lab=ramp_wide_dn}
T {rppd 0.5/38: about 19 kOhm, sets the 300 ps} 1420 2030 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=M20 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 2 0 {name=l135 lab=vss}
C {lab_pin.sym} 1380 2200 0 0 {name=l136 lab=ramp_wide_dn}
C {lab_pin.sym} 1420 2230 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 1420 2200 2 0 {name=l138 lab=vss}
T {W/L 1.5/1 gate as capacitor, as M19} 1340 2250 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 2000 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 2000 0 0 {name=l139 lab=ramp_wide_dn}
C {lab_pin.sym} 1740 2000 2 0 {name=l140 lab=clock_wide_dn}
T {Squares the ramp for the clock} 1620 2050 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2000 2000 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1910 1980 0 0 {name=l141 lab=clock_wide_dn}
C {lab_pin.sym} 1910 2000 0 0 {name=l142 lab=late_dn}
C {lab_pin.sym} 1910 2020 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2090 1980 2 0 {name=l144 lab=long_wide_dn}
T {Follows dn until the wide marker, then holds} 1920 2050 0 0 0.16 0.16 {}
T {----------------------------------------
 Held pulse
----------------------------------------} 2300 -330 0 0 0.25 0.25 {font=monospace}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2400 -200 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 -220 0 0 {name=l145 lab=late_up}
C {lab_pin.sym} 2340 -180 0 0 {name=l146 lab=late_dn}
C {lab_pin.sym} 2460 -200 2 0 {name=l147 lab=either}
T {Either pulse} 2320 -150 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2650 -200 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 -220 0 0 {name=l148 lab=arm}
C {lab_pin.sym} 2560 -200 0 0 {name=l149 lab=either}
C {lab_pin.sym} 2560 -180 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 2740 -220 2 0 {name=l151 lab=held}
C {lab_pin.sym} 2740 -200 2 0 {name=l152 lab=held_b}
T {A pulse still high at arm spans the cycle} 2570 -150 0 0 0.16 0.16 {}
T {A replica held in reset at arm gives no marker, so a pulse that spans the
re-arm point is flagged here and forces wide for the next cycle.} 2300 -90 0 0 0.16 0.16 {}
T {----------------------------------------
 Outputs
----------------------------------------} 2300 200 0 0 0.25 0.25 {font=monospace}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 2400 350 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 310 0 0 {name=l153 lab=long_quiet_up}
C {lab_pin.sym} 2340 350 0 0 {name=l154 lab=long_quiet_dn}
C {lab_pin.sym} 2340 390 0 0 {name=l155 lab=held}
C {lab_pin.sym} 2460 350 2 0 {name=l156 lab=quiet_b}
T {Any long pulse} 2320 400 0 0 0.16 0.16 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2400 600 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 560 0 0 {name=l157 lab=long_wide_up}
C {lab_pin.sym} 2340 600 0 0 {name=l158 lab=long_wide_dn}
C {lab_pin.sym} 2340 640 0 0 {name=l159 lab=held}
C {lab_pin.sym} 2460 600 2 0 {name=l160 lab=wide_b}
T {Any very long pulse} 2320 650 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 350 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 320 2 0 {name=l161 lab=quiet_store}
C {lab_pin.sym} 2680 350 0 0 {name=l162 lab=ref}
C {lab_pin.sym} 2720 380 2 0 {name=l163 lab=quiet_b}
C {lab_pin.sym} 2720 350 2 0 {name=l164 lab=vss}
T {W/L 1/0.13: pass gate, open while ref is high} 2640 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 350 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 380 2 0 {name=l165 lab=quiet_store}
C {lab_pin.sym} 2880 350 0 0 {name=l166 lab=ref_b}
C {lab_pin.sym} 2920 320 2 0 {name=l167 lab=quiet_b}
C {lab_pin.sym} 2920 350 2 0 {name=l168 lab=vdd}
T {W/L 1.5/0.13: as above} 2840 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 350 0 0 {name=M23 l=0.13u w=2.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 380 2 0 {name=l169 lab=quiet}
C {lab_pin.sym} 3080 350 0 0 {name=l170 lab=quiet_store}
C {lab_pin.sym} 3120 320 2 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3120 350 2 0 {name=l172 lab=vdd}
T {W/L 2.24/0.13: drives the wire to the controller} 3040 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=M24 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 470 2 0 {name=l173 lab=quiet}
C {lab_pin.sym} 3080 500 0 0 {name=l174 lab=quiet_store}
C {lab_pin.sym} 3120 530 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 3120 500 2 0 {name=l176 lab=vss}
T {W/L 1.48/0.13: as above} 3040 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 350 0 0 {name=M25 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 380 2 0 {name=l177 lab=quiet_hold}
C {lab_pin.sym} 3280 350 0 0 {name=l178 lab=quiet}
C {lab_pin.sym} 3320 320 2 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3320 350 2 0 {name=l180 lab=vdd}
T {W/L 0.45/0.13: weak keeper} 3240 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 500 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 470 2 0 {name=l181 lab=quiet_hold}
C {lab_pin.sym} 3280 500 0 0 {name=l182 lab=quiet}
C {lab_pin.sym} 3320 530 2 0 {name=l183 lab=vss}
C {lab_pin.sym} 3320 500 2 0 {name=l184 lab=vss}
T {W/L 0.3/0.13: as above} 3240 550 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 350 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 320 2 0 {name=l185 lab=quiet_store}
C {lab_pin.sym} 3480 350 0 0 {name=l186 lab=ref_b}
C {lab_pin.sym} 3520 380 2 0 {name=l187 lab=quiet_hold}
C {lab_pin.sym} 3520 350 2 0 {name=l188 lab=vss}
T {W/L 0.3/0.13: closes the loop while ref is low} 3440 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 350 0 0 {name=M28 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 380 2 0 {name=l189 lab=quiet_store}
C {lab_pin.sym} 3680 350 0 0 {name=l190 lab=ref}
C {lab_pin.sym} 3720 320 2 0 {name=l191 lab=quiet_hold}
C {lab_pin.sym} 3720 350 2 0 {name=l192 lab=vdd}
T {W/L 0.45/0.13: as above} 3640 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 2 0 {name=l193 lab=wide_store}
C {lab_pin.sym} 2680 700 0 0 {name=l194 lab=ref}
C {lab_pin.sym} 2720 730 2 0 {name=l195 lab=wide_b}
C {lab_pin.sym} 2720 700 2 0 {name=l196 lab=vss}
T {W/L 1/0.13: pass gate, open while ref is high} 2640 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 700 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 730 2 0 {name=l197 lab=wide_store}
C {lab_pin.sym} 2880 700 0 0 {name=l198 lab=ref_b}
C {lab_pin.sym} 2920 670 2 0 {name=l199 lab=wide_b}
C {lab_pin.sym} 2920 700 2 0 {name=l200 lab=vdd}
T {W/L 1.5/0.13: as above} 2840 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 700 0 0 {name=M31 l=0.13u w=2.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 730 2 0 {name=l201 lab=wide}
C {lab_pin.sym} 3080 700 0 0 {name=l202 lab=wide_store}
C {lab_pin.sym} 3120 670 2 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3120 700 2 0 {name=l204 lab=vdd}
T {W/L 2.24/0.13: drives the wire to the controller} 3040 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 850 0 0 {name=M32 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 820 2 0 {name=l205 lab=wide}
C {lab_pin.sym} 3080 850 0 0 {name=l206 lab=wide_store}
C {lab_pin.sym} 3120 880 2 0 {name=l207 lab=vss}
C {lab_pin.sym} 3120 850 2 0 {name=l208 lab=vss}
T {W/L 1.48/0.13: as above} 3040 900 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 700 0 0 {name=M33 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 730 2 0 {name=l209 lab=wide_hold}
C {lab_pin.sym} 3280 700 0 0 {name=l210 lab=wide}
C {lab_pin.sym} 3320 670 2 0 {name=l211 lab=vdd}
C {lab_pin.sym} 3320 700 2 0 {name=l212 lab=vdd}
T {W/L 0.45/0.13: weak keeper} 3240 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 850 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 820 2 0 {name=l213 lab=wide_hold}
C {lab_pin.sym} 3280 850 0 0 {name=l214 lab=wide}
C {lab_pin.sym} 3320 880 2 0 {name=l215 lab=vss}
C {lab_pin.sym} 3320 850 2 0 {name=l216 lab=vss}
T {W/L 0.3/0.13: as above} 3240 900 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 700 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 670 2 0 {name=l217 lab=wide_store}
C {lab_pin.sym} 3480 700 0 0 {name=l218 lab=ref_b}
C {lab_pin.sym} 3520 730 2 0 {name=l219 lab=wide_hold}
C {lab_pin.sym} 3520 700 2 0 {name=l220 lab=vss}
T {W/L 0.3/0.13: closes the loop while ref is low} 3440 750 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 700 0 0 {name=M36 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 730 2 0 {name=l221 lab=wide_store}
C {lab_pin.sym} 3680 700 0 0 {name=l222 lab=ref}
C {lab_pin.sym} 3720 670 2 0 {name=l223 lab=wide_hold}
C {lab_pin.sym} 3720 700 2 0 {name=l224 lab=vdd}
T {W/L 0.45/0.13: as above} 3640 750 0 0 0.16 0.16 {}
T {Inverting latches: open while ref is high, so quiet and wide hold from the
decision until the next rising edge. The samplers reopen 1 ns after they close.} 2700 900 0 0 0.16 0.16 {}
T {----------------------------------------
 Estimated wire loads
----------------------------------------} 2300 1000 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/cap_cpara.sym} 2400 1150 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1120 0 0 {name=l225 lab=quiet}
C {lab_pin.sym} 2400 1180 0 0 {name=l226 lab=vss}
T {10 fF: about 100 um to the controller} 2360 1210 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1150 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 1120 0 0 {name=l227 lab=wide}
C {lab_pin.sym} 2600 1180 0 0 {name=l228 lab=vss}
T {10 fF: about 100 um to the controller} 2560 1210 0 0 0.16 0.16 {}
