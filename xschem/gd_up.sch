v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Up-mirror equalization loop} -140 -560 0 0 0.5 0.5 {}
T {reference diode and mirror} -120 -490 0 0 0.3 0.3 {}
T {mirror unit,
VSG near 0.94 V at slow} -30 -284 0 1 0.2 0.2 {layer=4}
T {mirror unit,
same as MPR} 210 -284 0 0 0.2 0.2 {layer=4}
T {series device} 0 -160 0 0 0.3 0.3 {}
T {VSDsat near 0.15 V at 20 uA,
no wider, because its gate-drain
capacitance carries the ripple
on GUP into the pin} 190 -64 0 1 0.2 0.2 {layer=4}
T {Draw the n-well of MPS apart from the mirror's and tie it
to MD, to keep body effect off the amplifier's swing.} -140 90 0 0 0.2 0.2 {layer=4}
T {input pair and tail} 500 -40 0 0 0.3 0.3 {}
T {long pair, gm near 13 uS
for 1.3 MHz unity gain} 470 140 0 0 0.2 0.2 {layer=4}
T {long pair, gm near 13 uS
for 1.3 MHz unity gain} 790 140 0 1 0.2 0.2 {layer=4}
T {tail, 5 uA} 640 296 0 0 0.2 0.2 {layer=4}
T {folding sources on their own wide mirror} 1000 -490 0 0 0.3 0.3 {}
T {folding source,
VSDsat 0.12 V at slow} 1030 -284 0 1 0.2 0.2 {layer=4}
T {folding source,
VSDsat 0.12 V at slow} 1490 -284 0 0 0.2 0.2 {layer=4}
T {diode of the
folding mirror} 1290 -380 0 0 0.2 0.2 {layer=4}
T {cascode, small
VSDsat at 2.5 uA} 1030 -64 0 1 0.2 0.2 {layer=4}
T {cascode, small
VSDsat at 2.5 uA} 1490 -64 0 0 0.2 0.2 {layer=4}
T {cascode, small
VDSsat at 2.5 uA} 1030 96 0 1 0.2 0.2 {layer=4}
T {cascode, small
VDSsat at 2.5 uA} 1490 96 0 0 0.2 0.2 {layer=4}
T {mirror, VDSsat near
0.1 V at 2.5 uA} 1030 236 0 1 0.2 0.2 {layer=4}
T {mirror, VDSsat near
0.1 V at 2.5 uA} 1490 236 0 0 0.2 0.2 {layer=4}
T {compensation} 1740 -260 0 0 0.3 0.3 {}
T {dominant pole, 1.5 pF} 1735 -80 0 0 0.2 0.2 {layer=4}
T {cascode bias} 1960 -490 0 0 0.3 0.3 {}
T {bias copy, 5 uA} 1970 236 0 1 0.2 0.2 {layer=4}
T {bias copy, 5 uA} 2210 236 0 0 0.2 0.2 {layer=4}
T {diode, folding nodes
0.5 V to 0.7 V below VDD} 2210 -284 0 0 0.2 0.2 {layer=4}
T {bias copy, 5 uA} 2450 -284 0 0 0.2 0.2 {layer=4}
T {diode, ON near 0.25 V,
mid mirror window} 2450 236 0 0 0.2 0.2 {layer=4}
N -20 -320 -20 -350 {lab=VDD}
N 200 -320 200 -350 {lab=VDD}
N -20 -350 -20 -420 {lab=VDD}
N 200 -350 200 -420 {lab=VDD}
N 20 -320 80 -320 {lab=VCOL}
N 80 -320 160 -320 {lab=VCOL}
N -20 -290 -20 -240 {lab=VCOL}
N -20 -240 80 -240 {lab=VCOL}
N 80 -240 80 -320 {lab=VCOL}
N -20 -240 -20 -180 {lab=VCOL}
N -20 -180 -140 -180 {lab=VCOL}
N 200 -100 200 -130 {lab=MD}
N 200 -290 200 -240 {lab=MD}
N 200 -240 200 -130 {lab=MD}
N 240 -100 300 -100 {lab=GUP}
N 200 -70 200 20 {lab=ISRC}
N 200 20 100 20 {lab=ISRC}
N 200 -240 300 -240 {lab=MD}
N 300 -240 360 -240 {lab=MD}
N 360 -240 360 100 {lab=MD}
N 360 100 420 100 {lab=MD}
N 460 100 570 100 {lab=VSS}
N 800 100 690 100 {lab=VSS}
N 840 100 880 100 {lab=VCOL}
N 630 260 630 290 {lab=VSS}
N 460 130 460 190 {lab=TAIL}
N 460 190 630 190 {lab=TAIL}
N 630 190 720 190 {lab=TAIL}
N 720 190 800 190 {lab=TAIL}
N 800 190 800 130 {lab=TAIL}
N 630 190 630 230 {lab=TAIL}
N 630 290 630 340 {lab=VSS}
N 380 260 590 260 {lab=VBN}
N 1040 -320 1040 -350 {lab=VDD}
N 1040 -350 1040 -420 {lab=VDD}
N 1480 -320 1480 -350 {lab=VDD}
N 1480 -350 1480 -420 {lab=VDD}
N 1280 -320 1280 -350 {lab=VDD}
N 1280 -350 1280 -420 {lab=VDD}
N 1080 -320 1160 -320 {lab=PF}
N 1160 -320 1240 -320 {lab=PF}
N 1160 -320 1160 -260 {lab=PF}
N 1160 -260 1280 -260 {lab=PF}
N 1280 -260 1340 -260 {lab=PF}
N 1340 -260 1400 -260 {lab=PF}
N 1400 -260 1400 -320 {lab=PF}
N 1400 -320 1440 -320 {lab=PF}
N 1280 -290 1280 -260 {lab=PF}
N 1340 -260 1340 -240 {lab=PF}
N 1040 -100 930 -100 {lab=VDD}
N 1480 -100 1590 -100 {lab=VDD}
N 1040 -290 1040 -170 {lab=FOLD}
N 1040 -170 1040 -130 {lab=FOLD}
N 800 70 800 -170 {lab=FOLD}
N 800 -170 1000 -170 {lab=FOLD}
N 1000 -170 1040 -170 {lab=FOLD}
N 1480 -290 1480 -210 {lab=OP}
N 1480 -210 1480 -130 {lab=OP}
N 460 70 460 -210 {lab=OP}
N 460 -210 1440 -210 {lab=OP}
N 1440 -210 1480 -210 {lab=OP}
N 1080 -100 1300 -100 {lab=CASP}
N 1300 -100 1440 -100 {lab=CASP}
N 1300 -100 1300 -60 {lab=CASP}
N 1040 60 930 60 {lab=VSS}
N 1480 60 1590 60 {lab=VSS}
N 1040 200 1040 230 {lab=VSS}
N 1480 200 1480 230 {lab=VSS}
N 1040 -70 1040 -20 {lab=NGATE}
N 1040 -20 1040 30 {lab=NGATE}
N 1480 -70 1480 -20 {lab=GUP}
N 1480 -20 1480 30 {lab=GUP}
N 1040 90 1040 130 {lab=NBOT}
N 1040 130 1040 170 {lab=NBOT}
N 1480 90 1480 130 {lab=ON}
N 1480 130 1480 170 {lab=ON}
N 1040 230 1040 340 {lab=VSS}
N 1480 230 1480 340 {lab=VSS}
N 1080 60 1140 60 {lab=CASN}
N 1440 60 1380 60 {lab=CASN}
N 1040 -20 1200 -20 {lab=NGATE}
N 1200 -20 1240 -20 {lab=NGATE}
N 1240 -20 1240 200 {lab=NGATE}
N 1080 200 1240 200 {lab=NGATE}
N 1240 200 1440 200 {lab=NGATE}
N 1480 -20 1720 -20 {lab=GUP}
N 1720 -20 1840 -20 {lab=GUP}
N 1720 -90 1720 -20 {lab=GUP}
N 1720 -150 1720 -420 {lab=VDD}
N 1980 200 1980 230 {lab=VSS}
N 1980 230 1980 340 {lab=VSS}
N 2200 200 2200 230 {lab=VSS}
N 2200 230 2200 340 {lab=VSS}
N 2440 200 2440 230 {lab=VSS}
N 2440 230 2440 340 {lab=VSS}
N 2200 -320 2200 -350 {lab=VDD}
N 2200 -350 2200 -420 {lab=VDD}
N 2440 -320 2440 -350 {lab=VDD}
N 2440 -350 2440 -420 {lab=VDD}
N 2020 200 2090 200 {lab=VBN}
N 2090 200 2160 200 {lab=VBN}
N 2090 200 2090 250 {lab=VBN}
N 1980 170 1980 120 {lab=PF}
N 2200 -290 2200 -260 {lab=CASP}
N 2200 -260 2200 -40 {lab=CASP}
N 2200 -40 2200 170 {lab=CASP}
N 2160 -320 2140 -320 {lab=CASP}
N 2140 -320 2140 -260 {lab=CASP}
N 2140 -260 2200 -260 {lab=CASP}
N 2200 -40 2240 -40 {lab=CASP}
N 2440 -290 2440 -40 {lab=CASN}
N 2440 -40 2440 140 {lab=CASN}
N 2440 140 2440 170 {lab=CASN}
N 2400 200 2380 200 {lab=CASN}
N 2380 200 2380 140 {lab=CASN}
N 2380 140 2440 140 {lab=CASN}
N 2440 -40 2480 -40 {lab=CASN}
N 2320 -320 2400 -320 {lab=VBP}
N -140 -420 -20 -420 {lab=VDD}
N -20 -420 200 -420 {lab=VDD}
N 200 -420 1040 -420 {lab=VDD}
N 1040 -420 1280 -420 {lab=VDD}
N 1280 -420 1480 -420 {lab=VDD}
N 1480 -420 1720 -420 {lab=VDD}
N 1720 -420 2200 -420 {lab=VDD}
N 2200 -420 2440 -420 {lab=VDD}
N -140 340 630 340 {lab=VSS}
N 630 340 1040 340 {lab=VSS}
N 1040 340 1480 340 {lab=VSS}
N 1480 340 1980 340 {lab=VSS}
N 1980 340 2200 340 {lab=VSS}
N 2200 340 2440 340 {lab=VSS}
C {devices/iopin.sym} -140 -420 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -140 340 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 1 {name=MPR[1:4]
l=4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -320 0 0 {name=MPM[1:4]
l=4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/iopin.sym} -140 -180 0 1 {name=p3 lab=VCOL sim_pinnumber=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -100 0 1 {name=MPS
l=1u
w=50u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l1 sig_type=std_logic lab=GUP}
C {devices/iopin.sym} 100 20 0 1 {name=p4 lab=ISRC sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 100 0 0 {name=MN2
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 100 0 1 {name=MN1
l=10u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 570 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 690 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 100 0 1 {name=l4 sig_type=std_logic lab=VCOL}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 260 0 0 {name=MNT
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/ipin.sym} 380 260 0 0 {name=p5 lab=VBN sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -320 0 1 {name=MPF1
l=2u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -320 0 0 {name=MPF2
l=2u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -320 0 0 {name=MPFD
l=2u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1340 -240 0 1 {name=l5 sig_type=std_logic lab=PF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -100 0 1 {name=MPC1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -100 0 0 {name=MPC2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1590 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l8 sig_type=std_logic lab=CASP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 1 {name=MNC1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 60 0 0 {name=MNC2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 200 0 1 {name=MNB1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MNB2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 930 60 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1590 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l11 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l12 sig_type=std_logic lab=CASN}
C {sg13g2_pr/cap_cmim.sym} 1720 -120 2 0 {name=CC
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {devices/iopin.sym} 1840 -20 0 0 {name=p6 lab=GUP sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 1 {name=MNBF
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 200 0 0 {name=MNBP
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -320 0 0 {name=MPVB
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -320 0 0 {name=MPBN
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 200 0 0 {name=MNVB
l=4u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2090 250 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1980 120 0 1 {name=l14 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 2240 -40 0 1 {name=l15 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l16 sig_type=std_logic lab=CASN}
C {devices/ipin.sym} 2320 -320 0 0 {name=p7 lab=VBP sim_pinnumber=7}
C {devices/lab_wire.sym} 300 -240 0 0 {name=l17 sig_type=std_logic lab=MD}
C {devices/lab_wire.sym} 1000 -170 0 0 {name=l18 sig_type=std_logic lab=FOLD}
C {devices/lab_wire.sym} 1440 -210 0 0 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_wire.sym} 720 190 0 0 {name=l20 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1200 -20 0 0 {name=l21 sig_type=std_logic lab=NGATE}
C {devices/lab_wire.sym} 1040 130 0 1 {name=l22 sig_type=std_logic lab=NBOT}
C {devices/lab_wire.sym} 1480 130 0 0 {name=l23 sig_type=std_logic lab=ON}
