v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Up-mirror equalization loop} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=VCOL sim_pinnumber=3}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=ISRC sim_pinnumber=4}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=GUP sim_pinnumber=5}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=VBN sim_pinnumber=6}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=VBP sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR1
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 20 30 20 70 {lab=VCOL}
C {devices/lab_pin.sym} 20 70 0 1 {name=l0_0 sig_type=std_logic lab=VCOL}
N -20 0 -80 0 {lab=VCOL}
C {devices/lab_pin.sym} -80 0 0 0 {name=l0_1 sig_type=std_logic lab=VCOL}
N 20 -30 20 -70 {lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l0_2 sig_type=std_logic lab=VDD}
N 20 0 130 0 {lab=VDD}
C {devices/lab_pin.sym} 130 0 0 1 {name=l0_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} -80 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPR2
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 660 30 660 70 {lab=VCOL}
C {devices/lab_pin.sym} 660 70 0 1 {name=l1_0 sig_type=std_logic lab=VCOL}
N 620 0 560 0 {lab=VCOL}
C {devices/lab_pin.sym} 560 0 0 0 {name=l1_1 sig_type=std_logic lab=VCOL}
N 660 -30 660 -70 {lab=VDD}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l1_2 sig_type=std_logic lab=VDD}
N 660 0 770 0 {lab=VDD}
C {devices/lab_pin.sym} 770 0 0 1 {name=l1_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 560 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MPR3
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 1300 30 1300 70 {lab=VCOL}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l2_0 sig_type=std_logic lab=VCOL}
N 1260 0 1200 0 {lab=VCOL}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l2_1 sig_type=std_logic lab=VCOL}
N 1300 -30 1300 -70 {lab=VDD}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l2_2 sig_type=std_logic lab=VDD}
N 1300 0 1410 0 {lab=VDD}
C {devices/lab_pin.sym} 1410 0 0 1 {name=l2_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 1200 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MPR4
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 1940 30 1940 70 {lab=VCOL}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l3_0 sig_type=std_logic lab=VCOL}
N 1900 0 1840 0 {lab=VCOL}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l3_1 sig_type=std_logic lab=VCOL}
N 1940 -30 1940 -70 {lab=VDD}
C {devices/lab_pin.sym} 1940 -70 0 0 {name=l3_2 sig_type=std_logic lab=VDD}
N 1940 0 2050 0 {lab=VDD}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l3_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 1840 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPM1
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 20 290 20 330 {lab=MD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l4_0 sig_type=std_logic lab=MD}
N -20 260 -80 260 {lab=VCOL}
C {devices/lab_pin.sym} -80 260 0 0 {name=l4_1 sig_type=std_logic lab=VCOL}
N 20 230 20 190 {lab=VDD}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_2 sig_type=std_logic lab=VDD}
N 20 260 130 260 {lab=VDD}
C {devices/lab_pin.sym} 130 260 0 1 {name=l4_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} -80 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=MPM2
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 660 290 660 330 {lab=MD}
C {devices/lab_pin.sym} 660 330 0 1 {name=l5_0 sig_type=std_logic lab=MD}
N 620 260 560 260 {lab=VCOL}
C {devices/lab_pin.sym} 560 260 0 0 {name=l5_1 sig_type=std_logic lab=VCOL}
N 660 230 660 190 {lab=VDD}
C {devices/lab_pin.sym} 660 190 0 0 {name=l5_2 sig_type=std_logic lab=VDD}
N 660 260 770 260 {lab=VDD}
C {devices/lab_pin.sym} 770 260 0 1 {name=l5_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 560 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=MPM3
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 1300 290 1300 330 {lab=MD}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l6_0 sig_type=std_logic lab=MD}
N 1260 260 1200 260 {lab=VCOL}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l6_1 sig_type=std_logic lab=VCOL}
N 1300 230 1300 190 {lab=VDD}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l6_2 sig_type=std_logic lab=VDD}
N 1300 260 1410 260 {lab=VDD}
C {devices/lab_pin.sym} 1410 260 0 1 {name=l6_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 1200 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 260 0 0 {name=MPM4
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
N 1940 290 1940 330 {lab=MD}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l7_0 sig_type=std_logic lab=MD}
N 1900 260 1840 260 {lab=VCOL}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l7_1 sig_type=std_logic lab=VCOL}
N 1940 230 1940 190 {lab=VDD}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l7_2 sig_type=std_logic lab=VDD}
N 1940 260 2050 260 {lab=VDD}
C {devices/lab_pin.sym} 2050 260 0 1 {name=l7_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 1840 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPS
model=sg13_hv_pmos
spiceprefix=X
ng=10
m=1
w=100u
l=1u}
N 20 550 20 590 {lab=ISRC}
C {devices/lab_pin.sym} 20 590 0 1 {name=l8_0 sig_type=std_logic lab=ISRC}
N -20 520 -80 520 {lab=GUP}
C {devices/lab_pin.sym} -80 520 0 0 {name=l8_1 sig_type=std_logic lab=GUP}
N 20 490 20 450 {lab=MD}
C {devices/lab_pin.sym} 20 450 0 0 {name=l8_2 sig_type=std_logic lab=MD}
N 20 520 130 520 {lab=MD}
C {devices/lab_pin.sym} 130 520 0 1 {name=l8_3 sig_type=std_logic lab=MD}
T {VSDsat near 0.1 V at 20 uA} -80 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MN1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=10u}
N 660 490 660 450 {lab=FOLD}
C {devices/lab_pin.sym} 660 450 0 0 {name=l9_0 sig_type=std_logic lab=FOLD}
N 620 520 560 520 {lab=VCOL}
C {devices/lab_pin.sym} 560 520 0 0 {name=l9_1 sig_type=std_logic lab=VCOL}
N 660 550 660 590 {lab=TAIL}
C {devices/lab_pin.sym} 660 590 0 1 {name=l9_2 sig_type=std_logic lab=TAIL}
N 660 520 770 520 {lab=VSS}
C {devices/lab_pin.sym} 770 520 0 1 {name=l9_3 sig_type=std_logic lab=VSS}
T {long pair, gm near 13 uS for 1.3 MHz unity gain} 560 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MN2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=10u}
N 1300 490 1300 450 {lab=OP}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l10_0 sig_type=std_logic lab=OP}
N 1260 520 1200 520 {lab=MD}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l10_1 sig_type=std_logic lab=MD}
N 1300 550 1300 590 {lab=TAIL}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l10_2 sig_type=std_logic lab=TAIL}
N 1300 520 1410 520 {lab=VSS}
C {devices/lab_pin.sym} 1410 520 0 1 {name=l10_3 sig_type=std_logic lab=VSS}
T {long pair, gm near 13 uS for 1.3 MHz unity gain} 1200 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=MNT
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
N 1940 490 1940 450 {lab=TAIL}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l11_0 sig_type=std_logic lab=TAIL}
N 1900 520 1840 520 {lab=VBN}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l11_1 sig_type=std_logic lab=VBN}
N 1940 550 1940 590 {lab=VSS}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l11_2 sig_type=std_logic lab=VSS}
N 1940 520 2050 520 {lab=VSS}
C {devices/lab_pin.sym} 2050 520 0 1 {name=l11_3 sig_type=std_logic lab=VSS}
T {tail, 5 uA} 1840 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNBF
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
N 20 750 20 710 {lab=PF}
C {devices/lab_pin.sym} 20 710 0 0 {name=l12_0 sig_type=std_logic lab=PF}
N -20 780 -80 780 {lab=VBN}
C {devices/lab_pin.sym} -80 780 0 0 {name=l12_1 sig_type=std_logic lab=VBN}
N 20 810 20 850 {lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l12_2 sig_type=std_logic lab=VSS}
N 20 780 130 780 {lab=VSS}
C {devices/lab_pin.sym} 130 780 0 1 {name=l12_3 sig_type=std_logic lab=VSS}
T {bias copy, 5 uA} -80 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=MPFD
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=32u
l=2u}
N 660 810 660 850 {lab=PF}
C {devices/lab_pin.sym} 660 850 0 1 {name=l13_0 sig_type=std_logic lab=PF}
N 620 780 560 780 {lab=PF}
C {devices/lab_pin.sym} 560 780 0 0 {name=l13_1 sig_type=std_logic lab=PF}
N 660 750 660 710 {lab=VDD}
C {devices/lab_pin.sym} 660 710 0 0 {name=l13_2 sig_type=std_logic lab=VDD}
N 660 780 770 780 {lab=VDD}
C {devices/lab_pin.sym} 770 780 0 1 {name=l13_3 sig_type=std_logic lab=VDD}
T {diode of the folding mirror} 560 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=MPF1
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=32u
l=2u}
N 1300 810 1300 850 {lab=FOLD}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l14_0 sig_type=std_logic lab=FOLD}
N 1260 780 1200 780 {lab=PF}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l14_1 sig_type=std_logic lab=PF}
N 1300 750 1300 710 {lab=VDD}
C {devices/lab_pin.sym} 1300 710 0 0 {name=l14_2 sig_type=std_logic lab=VDD}
N 1300 780 1410 780 {lab=VDD}
C {devices/lab_pin.sym} 1410 780 0 1 {name=l14_3 sig_type=std_logic lab=VDD}
T {folding source, VSDsat 0.12 V at slow} 1200 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 780 0 0 {name=MPF2
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=32u
l=2u}
N 1940 810 1940 850 {lab=OP}
C {devices/lab_pin.sym} 1940 850 0 1 {name=l15_0 sig_type=std_logic lab=OP}
N 1900 780 1840 780 {lab=PF}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l15_1 sig_type=std_logic lab=PF}
N 1940 750 1940 710 {lab=VDD}
C {devices/lab_pin.sym} 1940 710 0 0 {name=l15_2 sig_type=std_logic lab=VDD}
N 1940 780 2050 780 {lab=VDD}
C {devices/lab_pin.sym} 2050 780 0 1 {name=l15_3 sig_type=std_logic lab=VDD}
T {folding source, VSDsat 0.12 V at slow} 1840 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPC1
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
N 20 1070 20 1110 {lab=NGATE}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l16_0 sig_type=std_logic lab=NGATE}
N -20 1040 -80 1040 {lab=CASP}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l16_1 sig_type=std_logic lab=CASP}
N 20 1010 20 970 {lab=FOLD}
C {devices/lab_pin.sym} 20 970 0 0 {name=l16_2 sig_type=std_logic lab=FOLD}
N 20 1040 130 1040 {lab=VDD}
C {devices/lab_pin.sym} 130 1040 0 1 {name=l16_3 sig_type=std_logic lab=VDD}
T {cascode, small VSDsat at 2.5 uA} -80 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=MPC2
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
N 660 1070 660 1110 {lab=GUP}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l17_0 sig_type=std_logic lab=GUP}
N 620 1040 560 1040 {lab=CASP}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l17_1 sig_type=std_logic lab=CASP}
N 660 1010 660 970 {lab=OP}
C {devices/lab_pin.sym} 660 970 0 0 {name=l17_2 sig_type=std_logic lab=OP}
N 660 1040 770 1040 {lab=VDD}
C {devices/lab_pin.sym} 770 1040 0 1 {name=l17_3 sig_type=std_logic lab=VDD}
T {cascode, small VSDsat at 2.5 uA} 560 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1040 0 0 {name=MNC1
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
N 1300 1010 1300 970 {lab=NGATE}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l18_0 sig_type=std_logic lab=NGATE}
N 1260 1040 1200 1040 {lab=CASN}
C {devices/lab_pin.sym} 1200 1040 0 0 {name=l18_1 sig_type=std_logic lab=CASN}
N 1300 1070 1300 1110 {lab=NBOT}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=l18_2 sig_type=std_logic lab=NBOT}
N 1300 1040 1410 1040 {lab=VSS}
C {devices/lab_pin.sym} 1410 1040 0 1 {name=l18_3 sig_type=std_logic lab=VSS}
T {cascode, small VDSsat at 2.5 uA} 1200 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1040 0 0 {name=MNC2
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
N 1940 1010 1940 970 {lab=GUP}
C {devices/lab_pin.sym} 1940 970 0 0 {name=l19_0 sig_type=std_logic lab=GUP}
N 1900 1040 1840 1040 {lab=CASN}
C {devices/lab_pin.sym} 1840 1040 0 0 {name=l19_1 sig_type=std_logic lab=CASN}
N 1940 1070 1940 1110 {lab=ON}
C {devices/lab_pin.sym} 1940 1110 0 1 {name=l19_2 sig_type=std_logic lab=ON}
N 1940 1040 2050 1040 {lab=VSS}
C {devices/lab_pin.sym} 2050 1040 0 1 {name=l19_3 sig_type=std_logic lab=VSS}
T {cascode, small VDSsat at 2.5 uA} 1840 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MNB1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
N 20 1270 20 1230 {lab=NBOT}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l20_0 sig_type=std_logic lab=NBOT}
N -20 1300 -80 1300 {lab=NGATE}
C {devices/lab_pin.sym} -80 1300 0 0 {name=l20_1 sig_type=std_logic lab=NGATE}
N 20 1330 20 1370 {lab=VSS}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l20_2 sig_type=std_logic lab=VSS}
N 20 1300 130 1300 {lab=VSS}
C {devices/lab_pin.sym} 130 1300 0 1 {name=l20_3 sig_type=std_logic lab=VSS}
T {mirror, VDSsat near 0.1 V at 2.5 uA} -80 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=MNB2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
N 660 1270 660 1230 {lab=ON}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l21_0 sig_type=std_logic lab=ON}
N 620 1300 560 1300 {lab=NGATE}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l21_1 sig_type=std_logic lab=NGATE}
N 660 1330 660 1370 {lab=VSS}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l21_2 sig_type=std_logic lab=VSS}
N 660 1300 770 1300 {lab=VSS}
C {devices/lab_pin.sym} 770 1300 0 1 {name=l21_3 sig_type=std_logic lab=VSS}
T {mirror, VDSsat near 0.1 V at 2.5 uA} 560 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=MNBP
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
N 1300 1270 1300 1230 {lab=CASP}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l22_0 sig_type=std_logic lab=CASP}
N 1260 1300 1200 1300 {lab=VBN}
C {devices/lab_pin.sym} 1200 1300 0 0 {name=l22_1 sig_type=std_logic lab=VBN}
N 1300 1330 1300 1370 {lab=VSS}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l22_2 sig_type=std_logic lab=VSS}
N 1300 1300 1410 1300 {lab=VSS}
C {devices/lab_pin.sym} 1410 1300 0 1 {name=l22_3 sig_type=std_logic lab=VSS}
T {bias copy, 5 uA} 1200 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1300 0 0 {name=MPVB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=4u}
N 1940 1330 1940 1370 {lab=CASP}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l23_0 sig_type=std_logic lab=CASP}
N 1900 1300 1840 1300 {lab=CASP}
C {devices/lab_pin.sym} 1840 1300 0 0 {name=l23_1 sig_type=std_logic lab=CASP}
N 1940 1270 1940 1230 {lab=VDD}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l23_2 sig_type=std_logic lab=VDD}
N 1940 1300 2050 1300 {lab=VDD}
C {devices/lab_pin.sym} 2050 1300 0 1 {name=l23_3 sig_type=std_logic lab=VDD}
T {diode, folding nodes 0.5 V to 0.7 V below VDD} 1840 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MPBN
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
N 20 1590 20 1630 {lab=CASN}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l24_0 sig_type=std_logic lab=CASN}
N -20 1560 -80 1560 {lab=VBP}
C {devices/lab_pin.sym} -80 1560 0 0 {name=l24_1 sig_type=std_logic lab=VBP}
N 20 1530 20 1490 {lab=VDD}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l24_2 sig_type=std_logic lab=VDD}
N 20 1560 130 1560 {lab=VDD}
C {devices/lab_pin.sym} 130 1560 0 1 {name=l24_3 sig_type=std_logic lab=VDD}
T {bias copy, 5 uA} -80 1655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=MNVB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=3.5u
l=4u}
N 660 1530 660 1490 {lab=CASN}
C {devices/lab_pin.sym} 660 1490 0 0 {name=l25_0 sig_type=std_logic lab=CASN}
N 620 1560 560 1560 {lab=CASN}
C {devices/lab_pin.sym} 560 1560 0 0 {name=l25_1 sig_type=std_logic lab=CASN}
N 660 1590 660 1630 {lab=VSS}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l25_2 sig_type=std_logic lab=VSS}
N 660 1560 770 1560 {lab=VSS}
C {devices/lab_pin.sym} 770 1560 0 1 {name=l25_3 sig_type=std_logic lab=VSS}
T {diode, ON near 0.25 V, mid mirror window} 560 1655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1280 1560 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=32u
l=32u}
N 1280 1530 1280 1490 {lab=GUP}
C {devices/lab_pin.sym} 1280 1490 0 0 {name=l26_0 sig_type=std_logic lab=GUP}
N 1280 1590 1280 1630 {lab=VDD}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l26_1 sig_type=std_logic lab=VDD}
T {dominant pole, 1.5 pF} 1200 1655 0 0 0.25 0.25 {layer=4}
