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
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_0 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 60 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPR2
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 540 30 0 0 {name=l1_0 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l1_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 580 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPR3
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_0 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 1100 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MPR4
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l3_0 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l3_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=VDD}
T {mirror unit, VSG near 0.94 V at slow} 1620 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPM1
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} -20 160 0 1 {name=l4_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 20 130 0 0 {name=l4_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 60 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MPM2
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 540 190 0 0 {name=l5_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 500 160 0 1 {name=l5_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 540 130 0 0 {name=l5_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 160 0 0 {name=l5_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 580 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 160 0 0 {name=MPM3
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l6_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l6_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l6_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l6_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 1100 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 160 0 0 {name=MPM4
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=40u
l=4u}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l7_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l7_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l7_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l7_3 sig_type=std_logic lab=VDD}
T {mirror unit, same as MPR} 1620 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPS
model=sg13_hv_pmos
spiceprefix=X
ng=10
m=1
w=100u
l=1u}
C {devices/lab_pin.sym} 20 350 0 0 {name=l8_0 sig_type=std_logic lab=ISRC}
C {devices/lab_pin.sym} -20 320 0 1 {name=l8_1 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 20 290 0 0 {name=l8_2 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8_3 sig_type=std_logic lab=MD}
T {VSDsat near 0.1 V at 20 uA} 60 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MN1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=10u}
C {devices/lab_pin.sym} 540 290 0 0 {name=l9_0 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 500 320 0 1 {name=l9_1 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 540 350 0 0 {name=l9_2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 320 0 0 {name=l9_3 sig_type=std_logic lab=VSS}
T {long pair, gm near 13 uS for 1.3 MHz unity gain} 580 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MN2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=10u}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l10_0 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l10_1 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l10_2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l10_3 sig_type=std_logic lab=VSS}
T {long pair, gm near 13 uS for 1.3 MHz unity gain} 1100 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=MNT
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l11_0 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l11_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l11_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l11_3 sig_type=std_logic lab=VSS}
T {tail, 5 uA} 1620 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNBF
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} -20 480 0 1 {name=l12_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 510 0 0 {name=l12_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12_3 sig_type=std_logic lab=VSS}
T {bias copy, 5 uA} 60 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MPFD
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=32u
l=2u}
C {devices/lab_pin.sym} 540 510 0 0 {name=l13_0 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 500 480 0 1 {name=l13_1 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 540 450 0 0 {name=l13_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 480 0 0 {name=l13_3 sig_type=std_logic lab=VDD}
T {diode of the folding mirror} 580 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=MPF1
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=32u
l=2u}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l14_0 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l14_1 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l14_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l14_3 sig_type=std_logic lab=VDD}
T {folding source, VSDsat 0.12 V at slow} 1100 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=MPF2
model=sg13_hv_pmos
spiceprefix=X
ng=4
m=1
w=32u
l=2u}
C {devices/lab_pin.sym} 1580 510 0 0 {name=l15_0 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l15_1 sig_type=std_logic lab=PF}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l15_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l15_3 sig_type=std_logic lab=VDD}
T {folding source, VSDsat 0.12 V at slow} 1620 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPC1
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
C {devices/lab_pin.sym} 20 670 0 0 {name=l16_0 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} -20 640 0 1 {name=l16_1 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 20 610 0 0 {name=l16_2 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16_3 sig_type=std_logic lab=VDD}
T {cascode, small VSDsat at 2.5 uA} 60 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MPC2
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
C {devices/lab_pin.sym} 540 670 0 0 {name=l17_0 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 500 640 0 1 {name=l17_1 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 540 610 0 0 {name=l17_2 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 540 640 0 0 {name=l17_3 sig_type=std_logic lab=VDD}
T {cascode, small VSDsat at 2.5 uA} 580 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=MNC1
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l18_0 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l18_1 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l18_2 sig_type=std_logic lab=NBOT}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l18_3 sig_type=std_logic lab=VSS}
T {cascode, small VDSsat at 2.5 uA} 1100 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MNC2
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l19_0 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l19_1 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l19_2 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l19_3 sig_type=std_logic lab=VSS}
T {cascode, small VDSsat at 2.5 uA} 1620 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNB1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l20_0 sig_type=std_logic lab=NBOT}
C {devices/lab_pin.sym} -20 800 0 1 {name=l20_1 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l20_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20_3 sig_type=std_logic lab=VSS}
T {mirror, VDSsat near 0.1 V at 2.5 uA} 60 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MNB2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 540 770 0 0 {name=l21_0 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 500 800 0 1 {name=l21_1 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 540 830 0 0 {name=l21_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 800 0 0 {name=l21_3 sig_type=std_logic lab=VSS}
T {mirror, VDSsat near 0.1 V at 2.5 uA} 580 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MNBP
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l22_0 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l22_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l22_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l22_3 sig_type=std_logic lab=VSS}
T {bias copy, 5 uA} 1100 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 800 0 0 {name=MPVB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=4u}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l23_0 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l23_1 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l23_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l23_3 sig_type=std_logic lab=VDD}
T {diode, folding nodes 0.5 V to 0.7 V below VDD} 1620 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPBN
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
C {devices/lab_pin.sym} 20 990 0 0 {name=l24_0 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} -20 960 0 1 {name=l24_1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 930 0 0 {name=l24_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24_3 sig_type=std_logic lab=VDD}
T {bias copy, 5 uA} 60 1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 960 0 0 {name=MNVB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=3.5u
l=4u}
C {devices/lab_pin.sym} 540 930 0 0 {name=l25_0 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 500 960 0 1 {name=l25_1 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 540 990 0 0 {name=l25_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 960 0 0 {name=l25_3 sig_type=std_logic lab=VSS}
T {diode, ON near 0.25 V, mid mirror window} 580 1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1040 960 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=32u
l=32u}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l26_0 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l26_1 sig_type=std_logic lab=VDD}
T {dominant pole, 1.5 pF} 1100 1000 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1560 960 0 0 {name=CWVCOL
m=1
value=100f}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l27_0 sig_type=std_logic lab=VCOL}
C {devices/lab_pin.sym} 1560 990 0 0 {name=l27_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 1000 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 1120 0 0 {name=CWMD
m=1
value=200f}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l28_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l28_1 sig_type=std_logic lab=VSS}
T {estimated wire load with MPS n-well} 60 1160 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 520 1120 0 0 {name=CWGUP
m=1
value=50f}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l29_0 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l29_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 580 1160 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 1120 0 0 {name=CWISRC
m=1
value=100f}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=l30_0 sig_type=std_logic lab=ISRC}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l30_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1100 1160 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1560 1120 0 0 {name=CWVBN
m=1
value=100f}
C {devices/lab_pin.sym} 1560 1090 0 0 {name=l31_0 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1560 1150 0 0 {name=l31_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 1160 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 1280 0 0 {name=CWVBP
m=1
value=100f}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l32_0 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l32_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 1320 0 0 0.2 0.2 {layer=4}
