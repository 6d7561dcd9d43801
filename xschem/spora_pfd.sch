v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
 spora_pfd.sch             tri-state PFD with RC reset delay
==============================================================================} -40 -400 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} 40 50 0 0 {name=p1 lab=ref}
C {ipin.sym} 40 1850 0 0 {name=p2 lab=fb}
C {opin.sym} 3760 230 0 0 {name=p3 lab=up}
C {opin.sym} 3760 2030 0 0 {name=p5 lab=dn}
C {iopin.sym} 40 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} 40 -220 0 0 {name=p8 lab=vss}
T {The pulse width is set by two RC ramps with 3.45 um resistors in the reset
path against copies with 0.5 um resistors in each replica. Most gate delay
cancels. What remains, from the replicas' doubled caps and the kill inverter,
is balanced against the rppd corners by the resistor length (reset_delay on
the pfd bench).} 1200 -340 0 0 0.2 0.2 {}
T {Every device from ref and fb to the edges of up and dn that is not shared by
both channels is sized for matching. Timed devices take 0.18 um or more, except
in the output nors, whose fixed load favours width over length. Both channels
are the same cell (pulse_match on the pfd bench).} 2500 -340 0 0 0.2 0.2 {}
T {----------------------------------------
 Input and set pulse, up
----------------------------------------} 160 -200 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MIU1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=lIU1s lab=vdd}
C {lab_pin.sym} 220 0 2 0 {name=lIU1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MIU2 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 2 0 {name=lIU2s lab=vss}
C {lab_pin.sym} 220 100 2 0 {name=lIU2b lab=vss}
N 40 50 180 50 {}
N 180 0 180 50 {}
N 180 50 180 100 {}
N 220 30 220 50 {}
N 220 50 220 70 {}
T {MIU1 1.5/0.13: restores rfbu only
MIU2 3/0.18: times the ref edge,
0.74 um2 in all on the driver} 140 160 0 0 0.16 0.16 {}
N 220 50 300 50 {}
N 300 50 380 50 {}
C {lab_pin.sym} 300 50 1 0 {name=nrfbu lab=rfbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MIU3 l=0.18u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=lIU3s lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=lIU3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MIU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 2 0 {name=lIU4s lab=vss}
C {lab_pin.sym} 420 100 2 0 {name=lIU4b lab=vss}
N 380 0 380 50 {}
N 380 50 380 100 {}
N 420 30 420 50 {}
N 420 50 420 70 {}
T {MIU3 8/0.18: times refu, 1.44 um2
MIU4 2/0.13: falling refu only} 340 160 0 0 0.16 0.16 {}
N 420 50 460 50 {}
N 460 50 500 50 {}
C {lab_pin.sym} 460 50 1 0 {name=nrefu lab=refu}
N 500 50 1180 50 {}
N 500 50 500 350 {}
N 500 350 580 350 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MLU1 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=lLU1s lab=vdd}
C {lab_pin.sym} 620 300 2 0 {name=lLU1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MLU2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 2 0 {name=lLU2s lab=vss}
C {lab_pin.sym} 620 400 2 0 {name=lLU2b lab=vss}
N 580 300 580 350 {}
N 580 350 580 400 {}
N 620 330 620 350 {}
N 620 350 620 370 {}
N 620 350 700 350 {}
N 700 350 780 350 {}
C {lab_pin.sym} 700 350 1 0 {name=ncu1 lab=cu1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MLU3 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 2 0 {name=lLU3s lab=vdd}
C {lab_pin.sym} 820 300 2 0 {name=lLU3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MLU4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 2 0 {name=lLU4s lab=vss}
C {lab_pin.sym} 820 400 2 0 {name=lLU4b lab=vss}
N 780 300 780 350 {}
N 780 350 780 400 {}
N 820 330 820 350 {}
N 820 350 820 370 {}
N 820 350 900 350 {}
N 900 350 980 350 {}
C {lab_pin.sym} 900 350 1 0 {name=ncu2 lab=cu2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MLU5 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 2 0 {name=lLU5s lab=vdd}
C {lab_pin.sym} 1020 300 2 0 {name=lLU5b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MLU6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 430 2 0 {name=lLU6s lab=vss}
C {lab_pin.sym} 1020 400 2 0 {name=lLU6b lab=vss}
N 980 300 980 350 {}
N 980 350 980 400 {}
N 1020 330 1020 350 {}
N 1020 350 1020 370 {}
T {MLU1 to MLU6 0.75/0.5 and 0.5/0.5: slow on purpose,
the three stages set the length of the set pulse} 540 460 0 0 0.16 0.16 {}
N 1020 350 1070 350 {}
N 1070 350 1120 350 {}
C {lab_pin.sym} 1070 350 1 0 {name=ncu3 lab=cu3}
N 1120 350 1120 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MLU7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=lLU7s lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=lLU7b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MLU8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 2 0 {name=lLU8s lab=vdd}
C {lab_pin.sym} 1320 0 2 0 {name=lLU8b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MLU9 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 2 0 {name=lLU9b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MLU10 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 2 0 {name=lLU10s lab=vss}
C {lab_pin.sym} 1220 180 2 0 {name=lLU10b lab=vss}
N 1180 0 1180 50 {}
N 1180 50 1180 100 {}
N 1220 30 1220 50 {}
N 1220 50 1220 70 {}
N 1320 30 1320 50 {}
N 1220 50 1320 50 {}
N 1220 130 1220 140 {}
N 1220 140 1220 150 {}
C {lab_pin.sym} 1220 140 2 0 {name=nnsu lab=nsu}
N 1280 0 1280 -60 {}
N 1280 -60 1120 -60 {}
N 1120 -60 1120 180 {}
N 1120 180 1180 180 {}
T {MLU7, MLU8 2/0.26: restore sbu after the
set pulse, small to lighten refu
MLU9, MLU10 4/0.26: set edge, 0.26 long
so the length spread adds less skew} 1160 240 0 0 0.16 0.16 {}
T {The three slow inverters and the nand make a set pulse of about 150 ps on each
rising ref edge. A set that meets rstb low is lost, as in a flip-flop PFD.} 160 540 0 0 0.16 0.16 {}
T {----------------------------------------
 Latch and buffers, up
----------------------------------------} 1560 -200 0 0 0.25 0.25 {font=monospace}
N 1320 50 1400 50 {}
N 1400 50 1580 50 {}
C {lab_pin.sym} 1400 50 1 0 {name=nsbu lab=sbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MLU11 l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=lLU11s lab=vdd}
C {lab_pin.sym} 1620 0 2 0 {name=lLU11b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MLU12 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 2 0 {name=lLU12s lab=vdd}
C {lab_pin.sym} 1720 0 2 0 {name=lLU12b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MLU13 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 100 2 0 {name=lLU13b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=MLU14 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 2 0 {name=lLU14s lab=vss}
C {lab_pin.sym} 1620 180 2 0 {name=lLU14b lab=vss}
N 1580 0 1580 50 {}
N 1580 50 1580 100 {}
N 1620 30 1620 50 {}
N 1620 50 1620 70 {}
N 1720 30 1720 50 {}
N 1620 50 1720 50 {}
N 1620 130 1620 140 {}
N 1620 140 1620 150 {}
C {lab_pin.sym} 1620 140 2 0 {name=nnqu lab=nqu}
N 1680 0 1680 -60 {}
N 1680 -60 1520 -60 {}
N 1520 -60 1520 180 {}
N 1520 180 1580 180 {}
N 1720 50 1760 50 {}
N 1760 50 1800 50 {}
C {lab_pin.sym} 1760 50 1 0 {name=nq_up lab=q_up}
N 1800 50 1900 50 {}
N 1800 50 1800 300 {}
N 1800 300 1520 300 {}
N 1520 300 1520 340 {}
T {MLU11 12/0.18: sets q_up, 2.2 um2
MLU12 4/0.26: holds q_up
MLU13, MLU14 4/0.26: clear q_up} 1780 120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MLU15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 2 0 {name=lLU15s lab=vdd}
C {lab_pin.sym} 1620 400 2 0 {name=lLU15b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MLU16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 2 0 {name=lLU16s lab=vdd}
C {lab_pin.sym} 1720 400 2 0 {name=lLU16b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MLU17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 500 2 0 {name=lLU17b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=MLU18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 2 0 {name=lLU18s lab=vss}
C {lab_pin.sym} 1620 580 2 0 {name=lLU18b lab=vss}
N 1580 400 1580 450 {}
N 1580 450 1580 500 {}
N 1620 430 1620 450 {}
N 1620 450 1620 470 {}
N 1720 430 1720 450 {}
N 1620 450 1720 450 {}
N 1620 530 1620 540 {}
N 1620 540 1620 550 {}
C {lab_pin.sym} 1620 540 2 0 {name=nnru lab=nru}
N 1680 400 1680 340 {}
N 1680 340 1520 340 {}
N 1520 340 1520 580 {}
N 1520 580 1580 580 {}
N 1460 450 1580 450 {}
N 1720 450 1750 450 {}
N 1750 450 1780 450 {}
C {lab_pin.sym} 1750 450 1 0 {name=nqbu lab=qbu}
N 1780 450 1780 260 {}
N 1780 260 1520 260 {}
N 1520 260 1520 180 {}
T {MLU15 to MLU18 2/0.13: reset nand,
off the timing path} 1580 640 0 0 0.16 0.16 {}
N 1900 50 1980 50 {}
N 1900 50 1900 450 {}
N 1900 450 1980 450 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MBU5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=lBU5s lab=vdd}
C {lab_pin.sym} 2020 0 2 0 {name=lBU5b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MBU6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 2 0 {name=lBU6s lab=vss}
C {lab_pin.sym} 2020 100 2 0 {name=lBU6b lab=vss}
N 1980 0 1980 50 {}
N 1980 50 1980 100 {}
N 2020 30 2020 50 {}
N 2020 50 2020 70 {}
N 2020 50 2100 50 {}
N 2100 50 2180 50 {}
C {lab_pin.sym} 2100 50 1 0 {name=nqrbu lab=qrbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MBU7 l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 2 0 {name=lBU7s lab=vdd}
C {lab_pin.sym} 2220 0 2 0 {name=lBU7b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MBU8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 130 2 0 {name=lBU8s lab=vss}
C {lab_pin.sym} 2220 100 2 0 {name=lBU8b lab=vss}
N 2180 0 2180 50 {}
N 2180 50 2180 100 {}
N 2220 30 2220 50 {}
N 2220 50 2220 70 {}
T {MBU5 3/0.13, MBU8 4/0.13: off the timing edge
MBU6 6/0.18: times qrbu, 1.1 um2
MBU7 12/0.18: times qru, 2.2 um2} 1960 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MBU1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 2 0 {name=lBU1s lab=vdd}
C {lab_pin.sym} 2020 400 2 0 {name=lBU1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MBU2 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 2 0 {name=lBU2s lab=vss}
C {lab_pin.sym} 2020 500 2 0 {name=lBU2b lab=vss}
N 1980 400 1980 450 {}
N 1980 450 1980 500 {}
N 2020 430 2020 450 {}
N 2020 450 2020 470 {}
N 2020 450 2100 450 {}
N 2100 450 2180 450 {}
C {lab_pin.sym} 2100 450 1 0 {name=nqkbu lab=qkbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MBU3 l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 2 0 {name=lBU3s lab=vdd}
C {lab_pin.sym} 2220 400 2 0 {name=lBU3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MBU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 530 2 0 {name=lBU4s lab=vss}
C {lab_pin.sym} 2220 500 2 0 {name=lBU4b lab=vss}
N 2180 400 2180 450 {}
N 2180 450 2180 500 {}
N 2220 430 2220 450 {}
N 2220 450 2220 470 {}
T {MBU1 to MBU4: the same as MBU5 to MBU8,
so the reset sees the replica's delay} 1960 560 0 0 0.16 0.16 {}
T {The reset nand loads q with a capacitance that depends on the other input.
Each q therefore drives the reset ramp and its own replica through separate
buffers, so the start of a pulse does not depend on the other channel.} 1560 720 0 0 0.16 0.16 {}
N 2220 450 2260 450 {}
N 2260 450 2300 450 {}
C {lab_pin.sym} 2260 450 1 0 {name=nqku lab=qku}
N 2300 450 2300 1050 {}
T {----------------------------------------
 Rising-edge replica and output, up
----------------------------------------} 2460 -200 0 0 0.25 0.25 {font=monospace}
N 2220 50 2310 50 {}
N 2310 50 2400 50 {}
C {lab_pin.sym} 2310 50 1 0 {name=nqru lab=qru}
N 2400 50 2480 50 {}
N 2400 50 2400 260 {}
N 2400 260 2660 260 {}
N 2660 260 2660 180 {}
N 2660 180 2680 180 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MRU1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 2 0 {name=lRU1s lab=vdd}
C {lab_pin.sym} 2520 0 2 0 {name=lRU1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MRU2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 2 0 {name=lRU2s lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=lRU2g lab=vdd}
C {lab_pin.sym} 2620 0 2 0 {name=lRU2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MRU3 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 100 2 0 {name=lRU3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 180 0 0 {name=MRU4 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 180 0 0 {name=lRU4g lab=vdd}
C {lab_pin.sym} 2520 210 2 0 {name=lRU4s lab=vss}
C {lab_pin.sym} 2520 180 2 0 {name=lRU4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MRU5 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 100 0 0 {name=lRU5g lab=vdd}
C {lab_pin.sym} 2720 100 2 0 {name=lRU5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 180 0 0 {name=MRU6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 210 2 0 {name=lRU6s lab=vss}
C {lab_pin.sym} 2720 180 2 0 {name=lRU6b lab=vss}
N 2480 0 2480 50 {}
N 2480 50 2480 100 {}
N 2520 30 2520 50 {}
N 2520 50 2520 70 {}
N 2620 30 2620 50 {}
N 2520 50 2620 50 {}
N 2620 50 2720 50 {}
N 2720 50 2720 70 {}
N 2520 130 2520 140 {}
N 2520 140 2520 150 {}
C {lab_pin.sym} 2520 140 2 0 {name=nus1 lab=us1}
N 2720 130 2720 140 {}
N 2720 140 2720 150 {}
C {lab_pin.sym} 2720 140 2 0 {name=nus2 lab=us2}
T {MRU1, MRU2 6/0.13: copies of MK1, MK2, MRU2 held off
MRU3 to MRU6 6/0.18: copies of MK3 to MK6, time un0} 2460 300 0 0 0.16 0.16 {}
N 2720 50 2760 50 {}
N 2760 50 2800 50 {}
C {lab_pin.sym} 2760 50 1 0 {name=nun0 lab=un0}
C {sg13g2_pr/rppd.sym} 2800 80 0 0 {name=RRU1 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 110 2800 140 {}
N 2800 140 2940 140 {}
N 2940 140 2980 140 {}
C {lab_pin.sym} 2940 140 1 0 {name=nun0r lab=un0r}
N 2800 140 2800 200 {}
N 2800 200 2860 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=CRU1 l=0.6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 170 2 0 {name=lCRU1d lab=vss}
C {lab_pin.sym} 2900 230 2 0 {name=lCRU1s lab=vss}
C {lab_pin.sym} 2900 200 2 0 {name=lCRU1b lab=vss}
T {RRU1 0.5/0.5: short, drawn like RK1
CRU1 6/0.6: twice CK1, slows the
replica by gate delay only} 2780 260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 90 0 0 {name=MRU7 l=0.18u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 60 2 0 {name=lRU7s lab=vdd}
C {lab_pin.sym} 3020 90 2 0 {name=lRU7b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 190 0 0 {name=MRU8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 2 0 {name=lRU8s lab=vss}
C {lab_pin.sym} 3020 190 2 0 {name=lRU8b lab=vss}
N 2980 90 2980 140 {}
N 2980 140 2980 190 {}
N 3020 120 3020 140 {}
N 3020 140 3020 160 {}
T {MRU7 8/0.18: copy of MK7,
times un1, 1.44 um2
MRU8 4/0.13: copy of MK8} 2960 260 0 0 0.16 0.16 {}
N 3020 140 3060 140 {}
N 3060 140 3100 140 {}
C {lab_pin.sym} 3060 140 1 0 {name=nun1 lab=un1}
C {sg13g2_pr/rppd.sym} 3100 170 0 0 {name=RRU2 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3100 200 3240 200 {}
N 3240 200 3280 200 {}
C {lab_pin.sym} 3240 200 1 0 {name=nun1r lab=un1r}
N 3100 200 3100 260 {}
N 3100 260 3160 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 260 0 0 {name=CRU2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 230 2 0 {name=lCRU2s lab=vdd}
C {lab_pin.sym} 3200 290 2 0 {name=lCRU2d lab=vdd}
C {lab_pin.sym} 3200 260 2 0 {name=lCRU2b lab=vdd}
T {RRU2 0.5/0.5: as RRU1
CRU2 8/0.6: twice CK2} 3080 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 150 0 0 {name=MRU9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 120 2 0 {name=lRU9s lab=vdd}
C {lab_pin.sym} 3320 150 2 0 {name=lRU9b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 250 0 0 {name=MRU10 l=0.18u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 280 2 0 {name=lRU10s lab=vss}
C {lab_pin.sym} 3320 250 2 0 {name=lRU10b lab=vss}
N 3280 150 3280 200 {}
N 3280 200 3280 250 {}
N 3320 180 3320 200 {}
N 3320 200 3320 220 {}
T {MRU9 6/0.13: clears qdbu after the pulse
MRU10 12/0.18: starts the pulse, copy of
MK10, 2.2 um2 into the nor's 20 um gate} 3240 380 0 0 0.16 0.16 {}
N 3320 200 3370 200 {}
N 3370 200 3480 200 {}
C {lab_pin.sym} 3370 200 1 0 {name=nqdbu lab=qdbu}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 0 {name=MNU1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 70 2 0 {name=lNU1s lab=vdd}
C {lab_pin.sym} 3520 100 2 0 {name=lNU1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 180 0 0 {name=MNU2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 180 2 0 {name=lNU2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 280 0 0 {name=MNU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 310 2 0 {name=lNU4s lab=vss}
C {lab_pin.sym} 3520 280 2 0 {name=lNU4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 280 0 0 {name=MNU3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 310 2 0 {name=lNU3s lab=vss}
C {lab_pin.sym} 3640 280 2 0 {name=lNU3b lab=vss}
N 3520 130 3520 140 {}
N 3520 140 3520 150 {}
C {lab_pin.sym} 3520 140 2 0 {name=nnou lab=nou}
N 3480 180 3480 200 {}
N 3480 200 3480 280 {}
N 3520 210 3520 230 {}
N 3520 230 3520 250 {}
N 3520 230 3640 230 {}
N 3640 230 3640 250 {}
N 3640 230 3760 230 {}
N 3420 100 3480 100 {}
N 3420 100 3420 340 {}
N 3420 340 3580 340 {}
N 3580 340 3580 280 {}
N 3580 280 3600 280 {}
N 3420 340 3420 800 {}
N 3420 800 3580 800 {}
N 3580 800 3580 1200 {}
T {MNU1 20/0.13: kill side of the pull-up, on through the pulse
MNU2 20/0.13: rising up edge into the pump and PWD, 2.6 um2
MNU3 8/0.13: ends the pulse on kill
MNU4 4/0.13: holds up low between pulses} 3440 380 0 0 0.16 0.16 {}
N 3760 230 3760 260 {}
C {sg13g2_pr/cap_cpara.sym} 3760 290 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3760 320 0 0 {name=lC1b lab=vss}
T {C1 2 fF: about 20 um of wire} 3780 270 0 0 0.16 0.16 {}
T {up and dn are nor gates of qdbu or qdbd and kill. kill rises from one inverter
shared by both, so the end of both pulses has one source and only the nors'
own devices differ.} 3440 480 0 0 0.16 0.16 {}
T {----------------------------------------
 Reset ramp
----------------------------------------} 2460 840 0 0 0.25 0.25 {font=monospace}
N 2300 1050 2400 1050 {}
N 2400 1050 2480 1050 {}
N 2400 1050 2400 1260 {}
N 2400 1260 2660 1260 {}
N 2660 1260 2660 1180 {}
N 2660 1180 2680 1180 {}
N 2340 1320 2460 1320 {}
N 2460 1320 2460 1180 {}
N 2460 1180 2480 1180 {}
N 2460 1320 2640 1320 {}
N 2640 1320 2640 1100 {}
N 2640 1100 2680 1100 {}
N 2580 1000 2580 940 {}
N 2580 940 2760 940 {}
N 2760 940 2760 1320 {}
N 2760 1320 2640 1320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=MK1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 970 2 0 {name=lK1s lab=vdd}
C {lab_pin.sym} 2520 1000 2 0 {name=lK1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MK2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 2 0 {name=lK2s lab=vdd}
C {lab_pin.sym} 2620 1000 2 0 {name=lK2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1100 0 0 {name=MK3 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1100 2 0 {name=lK3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1180 0 0 {name=MK4 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1210 2 0 {name=lK4s lab=vss}
C {lab_pin.sym} 2520 1180 2 0 {name=lK4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1100 0 0 {name=MK5 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1100 2 0 {name=lK5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1180 0 0 {name=MK6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1210 2 0 {name=lK6s lab=vss}
C {lab_pin.sym} 2720 1180 2 0 {name=lK6b lab=vss}
N 2480 1000 2480 1050 {}
N 2480 1050 2480 1100 {}
N 2520 1030 2520 1050 {}
N 2520 1050 2520 1070 {}
N 2620 1030 2620 1050 {}
N 2520 1050 2620 1050 {}
N 2620 1050 2720 1050 {}
N 2720 1050 2720 1070 {}
N 2520 1130 2520 1140 {}
N 2520 1140 2520 1150 {}
C {lab_pin.sym} 2520 1140 2 0 {name=nks1 lab=ks1}
N 2720 1130 2720 1140 {}
N 2720 1140 2720 1150 {}
C {lab_pin.sym} 2720 1140 2 0 {name=nks2 lab=ks2}
T {MK1, MK2 6/0.13: pull-ups of the reset nand
MK3 to MK6 6/0.18: mirrored stacks, so either
input order gives one delay} 2460 1360 0 0 0.16 0.16 {}
N 2720 1050 2740 1050 {}
N 2740 1050 2800 1050 {}
C {lab_pin.sym} 2740 1050 3 0 {name=nkn0 lab=kn0}
C {sg13g2_pr/rppd.sym} 2800 1080 0 0 {name=RK1 w=0.5e-6 l=3.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 1110 2800 1140 {}
N 2800 1140 2940 1140 {}
N 2940 1140 2980 1140 {}
C {lab_pin.sym} 2940 1140 1 0 {name=nkn0r lab=kn0r}
N 2800 1140 2800 1200 {}
N 2800 1200 2860 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1200 0 0 {name=CK1 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1170 2 0 {name=lCK1d lab=vss}
C {lab_pin.sym} 2900 1230 2 0 {name=lCK1s lab=vss}
C {lab_pin.sym} 2900 1200 2 0 {name=lCK1b lab=vss}
T {RK1 0.5/3.45: about 2 kOhm; its length
against the 0.5 replica sets the delay
CK1 3/0.6: gate load, inverted all the
way down the falling ramp} 2780 1260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1090 0 0 {name=MK7 l=0.18u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1060 2 0 {name=lK7s lab=vdd}
C {lab_pin.sym} 3020 1090 2 0 {name=lK7b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1190 0 0 {name=MK8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1220 2 0 {name=lK8s lab=vss}
C {lab_pin.sym} 3020 1190 2 0 {name=lK8b lab=vss}
N 2980 1090 2980 1140 {}
N 2980 1140 2980 1190 {}
N 3020 1120 3020 1140 {}
N 3020 1140 3020 1160 {}
T {MK7 8/0.18, MK8 4/0.13:
the same as MRU7, MRU8} 2960 1390 0 0 0.16 0.16 {}
N 3020 1140 3060 1140 {}
N 3060 1140 3100 1140 {}
C {lab_pin.sym} 3060 1140 1 0 {name=nkn1 lab=kn1}
C {sg13g2_pr/rppd.sym} 3100 1170 0 0 {name=RK2 w=0.5e-6 l=3.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3100 1200 3240 1200 {}
N 3240 1200 3280 1200 {}
C {lab_pin.sym} 3240 1200 1 0 {name=nkn1r lab=kn1r}
N 3100 1200 3100 1260 {}
N 3100 1260 3160 1260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 1260 0 0 {name=CK2 l=0.6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 1230 2 0 {name=lCK2s lab=vdd}
C {lab_pin.sym} 3200 1290 2 0 {name=lCK2d lab=vdd}
C {lab_pin.sym} 3200 1260 2 0 {name=lCK2b lab=vdd}
T {RK2 0.5/3.45: as RK1
CK2 4/0.6: gate load to vdd, inverted
all the way up the rising ramp} 3080 1320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1150 0 0 {name=MK9 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1120 2 0 {name=lK9s lab=vdd}
C {lab_pin.sym} 3320 1150 2 0 {name=lK9b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1250 0 0 {name=MK10 l=0.18u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1280 2 0 {name=lK10s lab=vss}
C {lab_pin.sym} 3320 1250 2 0 {name=lK10b lab=vss}
N 3280 1150 3280 1200 {}
N 3280 1200 3280 1250 {}
N 3320 1180 3320 1200 {}
N 3320 1200 3320 1220 {}
T {MK9 12/0.13: restores killb
MK10 12/0.18: the same as MRU10} 3240 1490 0 0 0.16 0.16 {}
N 3320 1200 3360 1200 {}
N 3360 1200 3400 1200 {}
C {lab_pin.sym} 3360 1200 1 0 {name=nkillb lab=killb}
N 3400 1200 3480 1200 {}
N 3400 1200 3400 1330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1150 0 0 {name=MK15 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1120 2 0 {name=lK15s lab=vdd}
C {lab_pin.sym} 3520 1150 2 0 {name=lK15b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1250 0 0 {name=MK16 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1280 2 0 {name=lK16s lab=vss}
C {lab_pin.sym} 3520 1250 2 0 {name=lK16b lab=vss}
N 3480 1150 3480 1200 {}
N 3480 1200 3480 1250 {}
N 3520 1180 3520 1200 {}
N 3520 1200 3520 1220 {}
T {MK15 32/0.13, MK16 16/0.13: one sharp
kill edge for both nors, 8 um fingers} 3460 1040 0 0 0.16 0.16 {}
N 3520 1200 3550 1200 {}
N 3550 1200 3580 1200 {}
C {lab_pin.sym} 3550 1200 1 0 {name=nkill lab=kill}
N 3580 1200 3640 1200 {}
N 3580 1200 3580 1600 {}
N 3580 1600 3420 1600 {}
N 3420 1600 3420 1900 {}
C {sg13g2_pr/cap_cpara.sym} 3640 1230 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3640 1260 0 0 {name=lC2b lab=vss}
T {C2 3 fF: kill runs to both nors} 3660 1210 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 1330 0 0 {name=MK11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 1300 2 0 {name=lK11s lab=vdd}
C {lab_pin.sym} 3440 1330 2 0 {name=lK11b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1430 0 0 {name=MK12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 1460 2 0 {name=lK12s lab=vss}
C {lab_pin.sym} 3440 1430 2 0 {name=lK12b lab=vss}
N 3400 1330 3400 1380 {}
N 3400 1380 3400 1430 {}
N 3440 1360 3440 1380 {}
N 3440 1380 3440 1400 {}
N 3440 1380 3530 1380 {}
N 3530 1380 3620 1380 {}
C {lab_pin.sym} 3530 1380 1 0 {name=nkb2 lab=kb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1330 0 0 {name=MK13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1300 2 0 {name=lK13s lab=vdd}
C {lab_pin.sym} 3660 1330 2 0 {name=lK13b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1430 0 0 {name=MK14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1460 2 0 {name=lK14s lab=vss}
C {lab_pin.sym} 3660 1430 2 0 {name=lK14b lab=vss}
N 3620 1330 3620 1380 {}
N 3620 1380 3620 1430 {}
N 3660 1360 3660 1380 {}
N 3660 1380 3660 1400 {}
T {MK11 to MK14 1.5/0.13 and 1/0.13:
latch reset buffers} 3600 1490 0 0 0.16 0.16 {}
N 3660 1380 3690 1380 {}
N 3690 1380 3720 1380 {}
C {lab_pin.sym} 3690 1380 1 0 {name=nrstb lab=rstb}
N 3720 1380 3720 1520 {}
N 3720 1520 1460 1520 {}
N 1460 1520 1460 450 {}
N 1460 1520 1460 2250 {}
T {The reset is held until the latches clear and the ramp runs back up, so a
reference edge within about 0.6 ns after a reset is lost. This is the usual dead
time of a tri-state PFD near a phase error of one period.} 1560 1560 0 0 0.16 0.16 {}
T {----------------------------------------
 Input and set pulse, dn
----------------------------------------} 160 1640 0 0 0.25 0.25 {font=monospace}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MID1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 2 0 {name=lID1s lab=vdd}
C {lab_pin.sym} 220 1800 2 0 {name=lID1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MID2 l=0.18u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1930 2 0 {name=lID2s lab=vss}
C {lab_pin.sym} 220 1900 2 0 {name=lID2b lab=vss}
N 40 1850 180 1850 {}
N 180 1800 180 1850 {}
N 180 1850 180 1900 {}
N 220 1830 220 1850 {}
N 220 1850 220 1870 {}
N 220 1850 300 1850 {}
N 300 1850 380 1850 {}
C {lab_pin.sym} 300 1850 1 0 {name=nrfbd lab=rfbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MID3 l=0.18u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 2 0 {name=lID3s lab=vdd}
C {lab_pin.sym} 420 1800 2 0 {name=lID3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MID4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1930 2 0 {name=lID4s lab=vss}
C {lab_pin.sym} 420 1900 2 0 {name=lID4b lab=vss}
N 380 1800 380 1850 {}
N 380 1850 380 1900 {}
N 420 1830 420 1850 {}
N 420 1850 420 1870 {}
T {MID1 to MID4: as MIU1 to MIU4} 160 1960 0 0 0.16 0.16 {}
N 420 1850 460 1850 {}
N 460 1850 500 1850 {}
C {lab_pin.sym} 460 1850 1 0 {name=nrefd lab=refd}
N 500 1850 1180 1850 {}
N 500 1850 500 2150 {}
N 500 2150 580 2150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MLD1 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2070 2 0 {name=lLD1s lab=vdd}
C {lab_pin.sym} 620 2100 2 0 {name=lLD1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MLD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2230 2 0 {name=lLD2s lab=vss}
C {lab_pin.sym} 620 2200 2 0 {name=lLD2b lab=vss}
N 580 2100 580 2150 {}
N 580 2150 580 2200 {}
N 620 2130 620 2150 {}
N 620 2150 620 2170 {}
N 620 2150 700 2150 {}
N 700 2150 780 2150 {}
C {lab_pin.sym} 700 2150 1 0 {name=ncd1 lab=cd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MLD3 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 2 0 {name=lLD3s lab=vdd}
C {lab_pin.sym} 820 2100 2 0 {name=lLD3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MLD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2230 2 0 {name=lLD4s lab=vss}
C {lab_pin.sym} 820 2200 2 0 {name=lLD4b lab=vss}
N 780 2100 780 2150 {}
N 780 2150 780 2200 {}
N 820 2130 820 2150 {}
N 820 2150 820 2170 {}
N 820 2150 900 2150 {}
N 900 2150 980 2150 {}
C {lab_pin.sym} 900 2150 1 0 {name=ncd2 lab=cd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=MLD5 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 2 0 {name=lLD5s lab=vdd}
C {lab_pin.sym} 1020 2100 2 0 {name=lLD5b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MLD6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2230 2 0 {name=lLD6s lab=vss}
C {lab_pin.sym} 1020 2200 2 0 {name=lLD6b lab=vss}
N 980 2100 980 2150 {}
N 980 2150 980 2200 {}
N 1020 2130 1020 2150 {}
N 1020 2150 1020 2170 {}
T {MLD1 to MLD6: as MLU1 to MLU6} 540 2260 0 0 0.16 0.16 {}
N 1020 2150 1070 2150 {}
N 1070 2150 1120 2150 {}
C {lab_pin.sym} 1070 2150 1 0 {name=ncd3 lab=cd3}
N 1120 2150 1120 1980 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MLD7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 2 0 {name=lLD7s lab=vdd}
C {lab_pin.sym} 1220 1800 2 0 {name=lLD7b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MLD8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 2 0 {name=lLD8s lab=vdd}
C {lab_pin.sym} 1320 1800 2 0 {name=lLD8b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MLD9 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1900 2 0 {name=lLD9b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1980 0 0 {name=MLD10 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 2 0 {name=lLD10s lab=vss}
C {lab_pin.sym} 1220 1980 2 0 {name=lLD10b lab=vss}
N 1180 1800 1180 1850 {}
N 1180 1850 1180 1900 {}
N 1220 1830 1220 1850 {}
N 1220 1850 1220 1870 {}
N 1320 1830 1320 1850 {}
N 1220 1850 1320 1850 {}
N 1220 1930 1220 1940 {}
N 1220 1940 1220 1950 {}
C {lab_pin.sym} 1220 1940 2 0 {name=nnsd lab=nsd}
N 1280 1800 1280 1740 {}
N 1280 1740 1120 1740 {}
N 1120 1740 1120 1980 {}
N 1120 1980 1180 1980 {}
T {MLD7 to MLD10: as MLU7 to MLU10} 1160 2040 0 0 0.16 0.16 {}
T {----------------------------------------
 Latch and buffers, dn
----------------------------------------} 1560 1640 0 0 0.25 0.25 {font=monospace}
N 1320 1850 1400 1850 {}
N 1400 1850 1580 1850 {}
C {lab_pin.sym} 1400 1850 1 0 {name=nsbd lab=sbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MLD11 l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 2 0 {name=lLD11s lab=vdd}
C {lab_pin.sym} 1620 1800 2 0 {name=lLD11b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1800 0 0 {name=MLD12 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 2 0 {name=lLD12s lab=vdd}
C {lab_pin.sym} 1720 1800 2 0 {name=lLD12b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=MLD13 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1900 2 0 {name=lLD13b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1980 0 0 {name=MLD14 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2010 2 0 {name=lLD14s lab=vss}
C {lab_pin.sym} 1620 1980 2 0 {name=lLD14b lab=vss}
N 1580 1800 1580 1850 {}
N 1580 1850 1580 1900 {}
N 1620 1830 1620 1850 {}
N 1620 1850 1620 1870 {}
N 1720 1830 1720 1850 {}
N 1620 1850 1720 1850 {}
N 1620 1930 1620 1940 {}
N 1620 1940 1620 1950 {}
C {lab_pin.sym} 1620 1940 2 0 {name=nnqd lab=nqd}
N 1680 1800 1680 1740 {}
N 1680 1740 1520 1740 {}
N 1520 1740 1520 1980 {}
N 1520 1980 1580 1980 {}
N 1720 1850 1760 1850 {}
N 1760 1850 1800 1850 {}
C {lab_pin.sym} 1760 1850 1 0 {name=nq_dn lab=q_dn}
N 1800 1850 1900 1850 {}
N 1800 1850 1800 2100 {}
N 1800 2100 1520 2100 {}
N 1520 2100 1520 2140 {}
T {MLD11 to MLD14: as MLU11 to MLU14} 1780 1920 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MLD15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 2 0 {name=lLD15s lab=vdd}
C {lab_pin.sym} 1620 2200 2 0 {name=lLD15b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2200 0 0 {name=MLD16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2170 2 0 {name=lLD16s lab=vdd}
C {lab_pin.sym} 1720 2200 2 0 {name=lLD16b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2300 0 0 {name=MLD17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2300 2 0 {name=lLD17b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2380 0 0 {name=MLD18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2410 2 0 {name=lLD18s lab=vss}
C {lab_pin.sym} 1620 2380 2 0 {name=lLD18b lab=vss}
N 1580 2200 1580 2250 {}
N 1580 2250 1580 2300 {}
N 1620 2230 1620 2250 {}
N 1620 2250 1620 2270 {}
N 1720 2230 1720 2250 {}
N 1620 2250 1720 2250 {}
N 1620 2330 1620 2340 {}
N 1620 2340 1620 2350 {}
C {lab_pin.sym} 1620 2340 2 0 {name=nnrd lab=nrd}
N 1680 2200 1680 2140 {}
N 1680 2140 1520 2140 {}
N 1520 2140 1520 2380 {}
N 1520 2380 1580 2380 {}
N 1460 2250 1580 2250 {}
N 1720 2250 1750 2250 {}
N 1750 2250 1780 2250 {}
C {lab_pin.sym} 1750 2250 1 0 {name=nqbd lab=qbd}
N 1780 2250 1780 2060 {}
N 1780 2060 1520 2060 {}
N 1520 2060 1520 1980 {}
T {MLD15 to MLD18: as MLU15 to MLU18} 1580 2440 0 0 0.16 0.16 {}
N 1900 1850 1980 1850 {}
N 1900 1850 1900 2250 {}
N 1900 2250 1980 2250 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MBD5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 2 0 {name=lBD5s lab=vdd}
C {lab_pin.sym} 2020 1800 2 0 {name=lBD5b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MBD6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1930 2 0 {name=lBD6s lab=vss}
C {lab_pin.sym} 2020 1900 2 0 {name=lBD6b lab=vss}
N 1980 1800 1980 1850 {}
N 1980 1850 1980 1900 {}
N 2020 1830 2020 1850 {}
N 2020 1850 2020 1870 {}
N 2020 1850 2100 1850 {}
N 2100 1850 2180 1850 {}
C {lab_pin.sym} 2100 1850 1 0 {name=nqrbd lab=qrbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1800 0 0 {name=MBD7 l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 2 0 {name=lBD7s lab=vdd}
C {lab_pin.sym} 2220 1800 2 0 {name=lBD7b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1900 0 0 {name=MBD8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1930 2 0 {name=lBD8s lab=vss}
C {lab_pin.sym} 2220 1900 2 0 {name=lBD8b lab=vss}
N 2180 1800 2180 1850 {}
N 2180 1850 2180 1900 {}
N 2220 1830 2220 1850 {}
N 2220 1850 2220 1870 {}
T {MBD5 to MBD8: as MBU5 to MBU8} 1960 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=MBD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 2 0 {name=lBD1s lab=vdd}
C {lab_pin.sym} 2020 2200 2 0 {name=lBD1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2300 0 0 {name=MBD2 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2330 2 0 {name=lBD2s lab=vss}
C {lab_pin.sym} 2020 2300 2 0 {name=lBD2b lab=vss}
N 1980 2200 1980 2250 {}
N 1980 2250 1980 2300 {}
N 2020 2230 2020 2250 {}
N 2020 2250 2020 2270 {}
N 2020 2250 2100 2250 {}
N 2100 2250 2180 2250 {}
C {lab_pin.sym} 2100 2250 1 0 {name=nqkbd lab=qkbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2200 0 0 {name=MBD3 l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2170 2 0 {name=lBD3s lab=vdd}
C {lab_pin.sym} 2220 2200 2 0 {name=lBD3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2300 0 0 {name=MBD4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2330 2 0 {name=lBD4s lab=vss}
C {lab_pin.sym} 2220 2300 2 0 {name=lBD4b lab=vss}
N 2180 2200 2180 2250 {}
N 2180 2250 2180 2300 {}
N 2220 2230 2220 2250 {}
N 2220 2250 2220 2270 {}
T {MBD1 to MBD4: as MBU1 to MBU4} 1960 2360 0 0 0.16 0.16 {}
N 2220 2250 2260 2250 {}
N 2260 2250 2340 2250 {}
C {lab_pin.sym} 2260 2250 1 0 {name=nqkd lab=qkd}
N 2340 2250 2340 1320 {}
T {----------------------------------------
 Rising-edge replica and output, dn
----------------------------------------} 2460 1640 0 0 0.25 0.25 {font=monospace}
N 2220 1850 2310 1850 {}
N 2310 1850 2400 1850 {}
C {lab_pin.sym} 2310 1850 1 0 {name=nqrd lab=qrd}
N 2400 1850 2480 1850 {}
N 2400 1850 2400 2060 {}
N 2400 2060 2660 2060 {}
N 2660 2060 2660 1980 {}
N 2660 1980 2680 1980 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=MRD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 2 0 {name=lRD1s lab=vdd}
C {lab_pin.sym} 2520 1800 2 0 {name=lRD1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1800 0 0 {name=MRD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 2 0 {name=lRD2s lab=vdd}
C {lab_pin.sym} 2580 1800 0 0 {name=lRD2g lab=vdd}
C {lab_pin.sym} 2620 1800 2 0 {name=lRD2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1900 0 0 {name=MRD3 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1900 2 0 {name=lRD3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1980 0 0 {name=MRD4 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1980 0 0 {name=lRD4g lab=vdd}
C {lab_pin.sym} 2520 2010 2 0 {name=lRD4s lab=vss}
C {lab_pin.sym} 2520 1980 2 0 {name=lRD4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1900 0 0 {name=MRD5 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1900 0 0 {name=lRD5g lab=vdd}
C {lab_pin.sym} 2720 1900 2 0 {name=lRD5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1980 0 0 {name=MRD6 l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2010 2 0 {name=lRD6s lab=vss}
C {lab_pin.sym} 2720 1980 2 0 {name=lRD6b lab=vss}
N 2480 1800 2480 1850 {}
N 2480 1850 2480 1900 {}
N 2520 1830 2520 1850 {}
N 2520 1850 2520 1870 {}
N 2620 1830 2620 1850 {}
N 2520 1850 2620 1850 {}
N 2620 1850 2720 1850 {}
N 2720 1850 2720 1870 {}
N 2520 1930 2520 1940 {}
N 2520 1940 2520 1950 {}
C {lab_pin.sym} 2520 1940 2 0 {name=nds1 lab=ds1}
N 2720 1930 2720 1940 {}
N 2720 1940 2720 1950 {}
C {lab_pin.sym} 2720 1940 2 0 {name=nds2 lab=ds2}
T {MRD1 to MRD6: as MRU1 to MRU6} 2460 2100 0 0 0.16 0.16 {}
N 2720 1850 2760 1850 {}
N 2760 1850 2800 1850 {}
C {lab_pin.sym} 2760 1850 1 0 {name=ndn0 lab=dn0}
C {sg13g2_pr/rppd.sym} 2800 1880 0 0 {name=RRD1 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2800 1910 2800 1940 {}
N 2800 1940 2940 1940 {}
N 2940 1940 2980 1940 {}
C {lab_pin.sym} 2940 1940 1 0 {name=ndn0r lab=dn0r}
N 2800 1940 2800 2000 {}
N 2800 2000 2860 2000 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2000 0 0 {name=CRD1 l=0.6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1970 2 0 {name=lCRD1d lab=vss}
C {lab_pin.sym} 2900 2030 2 0 {name=lCRD1s lab=vss}
C {lab_pin.sym} 2900 2000 2 0 {name=lCRD1b lab=vss}
T {RRD1, CRD1: as RRU1, CRU1} 2780 2060 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1890 0 0 {name=MRD7 l=0.18u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1860 2 0 {name=lRD7s lab=vdd}
C {lab_pin.sym} 3020 1890 2 0 {name=lRD7b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1990 0 0 {name=MRD8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2020 2 0 {name=lRD8s lab=vss}
C {lab_pin.sym} 3020 1990 2 0 {name=lRD8b lab=vss}
N 2980 1890 2980 1940 {}
N 2980 1940 2980 1990 {}
N 3020 1920 3020 1940 {}
N 3020 1940 3020 1960 {}
T {MRD7, MRD8: as MRU7, MRU8} 2960 2100 0 0 0.16 0.16 {}
N 3020 1940 3060 1940 {}
N 3060 1940 3100 1940 {}
C {lab_pin.sym} 3060 1940 1 0 {name=ndn1 lab=dn1}
C {sg13g2_pr/rppd.sym} 3100 1970 0 0 {name=RRD2 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3100 2000 3240 2000 {}
N 3240 2000 3280 2000 {}
C {lab_pin.sym} 3240 2000 1 0 {name=ndn1r lab=dn1r}
N 3100 2000 3100 2060 {}
N 3100 2060 3160 2060 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 2060 0 0 {name=CRD2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 2030 2 0 {name=lCRD2s lab=vdd}
C {lab_pin.sym} 3200 2090 2 0 {name=lCRD2d lab=vdd}
C {lab_pin.sym} 3200 2060 2 0 {name=lCRD2b lab=vdd}
T {RRD2, CRD2: as RRU2, CRU2} 3080 2120 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1950 0 0 {name=MRD9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1920 2 0 {name=lRD9s lab=vdd}
C {lab_pin.sym} 3320 1950 2 0 {name=lRD9b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2050 0 0 {name=MRD10 l=0.18u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 2080 2 0 {name=lRD10s lab=vss}
C {lab_pin.sym} 3320 2050 2 0 {name=lRD10b lab=vss}
N 3280 1950 3280 2000 {}
N 3280 2000 3280 2050 {}
N 3320 1980 3320 2000 {}
N 3320 2000 3320 2020 {}
T {MRD9, MRD10: as MRU9, MRU10} 3240 2180 0 0 0.16 0.16 {}
N 3320 2000 3370 2000 {}
N 3370 2000 3480 2000 {}
C {lab_pin.sym} 3370 2000 1 0 {name=nqdbd lab=qdbd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1900 0 0 {name=MND1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1870 2 0 {name=lND1s lab=vdd}
C {lab_pin.sym} 3520 1900 2 0 {name=lND1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1980 0 0 {name=MND2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1980 2 0 {name=lND2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2080 0 0 {name=MND4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2110 2 0 {name=lND4s lab=vss}
C {lab_pin.sym} 3520 2080 2 0 {name=lND4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 2080 0 0 {name=MND3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 2110 2 0 {name=lND3s lab=vss}
C {lab_pin.sym} 3640 2080 2 0 {name=lND3b lab=vss}
N 3520 1930 3520 1940 {}
N 3520 1940 3520 1950 {}
C {lab_pin.sym} 3520 1940 2 0 {name=nnod lab=nod}
N 3480 1980 3480 2000 {}
N 3480 2000 3480 2080 {}
N 3520 2010 3520 2030 {}
N 3520 2030 3520 2050 {}
N 3520 2030 3640 2030 {}
N 3640 2030 3640 2050 {}
N 3640 2030 3760 2030 {}
N 3420 1900 3480 1900 {}
N 3420 1900 3420 2140 {}
N 3420 2140 3580 2140 {}
N 3580 2140 3580 2080 {}
N 3580 2080 3600 2080 {}
T {MND1 to MND4: as MNU1 to MNU4} 3440 2180 0 0 0.16 0.16 {}
N 3760 2030 3760 2060 {}
C {sg13g2_pr/cap_cpara.sym} 3760 2090 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3760 2120 0 0 {name=lC3b lab=vss}
T {C3 2 fF: about 20 um of wire} 3780 2070 0 0 0.16 0.16 {}
