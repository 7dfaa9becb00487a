v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Divider stage 2} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=VGN sim_pinnumber=3}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=ISNK sim_pinnumber=4}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=G2 sim_pinnumber=5}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=VPROT sim_pinnumber=6}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=VBN sim_pinnumber=7}
C {devices/ipin.sym} -300 280 0 0 {name=p7 lab=VBP sim_pinnumber=8}
C {devices/ipin.sym} -300 320 0 0 {name=p8 lab=VCN sim_pinnumber=9}
C {devices/ipin.sym} -300 360 0 0 {name=p9 lab=VCP sim_pinnumber=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MH2U1A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_2 sig_type=std_logic lab=MH2U1_1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 60 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MH2U1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=MH2U1_1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l1_2 sig_type=std_logic lab=MH2U1_2}
C {devices/lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 580 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MH2U1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_0 sig_type=std_logic lab=MH2U1_2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1100 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MH2U2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l3_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l3_2 sig_type=std_logic lab=MH2U2_1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1620 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MH2U2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 130 0 0 {name=l4_0 sig_type=std_logic lab=MH2U2_1}
C {devices/lab_pin.sym} -20 160 0 1 {name=l4_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_2 sig_type=std_logic lab=MH2U2_2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 60 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MH2U2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 130 0 0 {name=l5_0 sig_type=std_logic lab=MH2U2_2}
C {devices/lab_pin.sym} 500 160 0 1 {name=l5_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 540 190 0 0 {name=l5_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 160 0 0 {name=l5_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 580 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MS2
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=1
w=20u
l=1u}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l6_0 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l6_1 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l6_2 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l6_3 sig_type=std_logic lab=VSS}
T {VDSsat near 0.1 V at 5 uA} 1100 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MP2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=3u
l=4u}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l7_0 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l7_1 sig_type=std_logic lab=VPROT}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l7_2 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l7_3 sig_type=std_logic lab=VSS}
T {VGS near 1.45 V at 5 uA} 1620 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MTAIL
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
C {devices/lab_pin.sym} 20 350 0 0 {name=l8_0 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 320 0 1 {name=l8_1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 290 0 0 {name=l8_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8_3 sig_type=std_logic lab=VDD}
T {tail 5 uA, VBP copy} 60 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 320 0 0 {name=MINF
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
C {devices/lab_pin.sym} 540 350 0 0 {name=l9_0 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 500 320 0 1 {name=l9_1 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 540 290 0 0 {name=l9_2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 320 0 0 {name=l9_3 sig_type=std_logic lab=TAIL}
T {gm near 17 uS sets unity gain} 580 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 320 0 0 {name=MINR
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l10_0 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l10_1 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l10_2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l10_3 sig_type=std_logic lab=TAIL}
T {matches MINF} 1100 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=MSKO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l11_0 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l11_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l11_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l11_3 sig_type=std_logic lab=VSS}
T {folding sink 5 uA, VBN copy} 1620 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MSKD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} -20 480 0 1 {name=l12_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 510 0 0 {name=l12_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12_3 sig_type=std_logic lab=VSS}
T {folding sink 5 uA, VBN copy} 60 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MNCO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 540 450 0 0 {name=l13_0 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 500 480 0 1 {name=l13_1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 540 510 0 0 {name=l13_2 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 540 480 0 0 {name=l13_3 sig_type=std_logic lab=VSS}
T {VDSsat near 0.12 V at 2.5 uA} 580 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=MNCD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l14_0 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l14_1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l14_2 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l14_3 sig_type=std_logic lab=VSS}
T {matches MNCO} 1100 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 480 0 0 {name=MPCO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 1580 510 0 0 {name=l15_0 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l15_1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l15_2 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l15_3 sig_type=std_logic lab=VDD}
T {VDSsat near 0.12 V at 2.5 uA} 1620 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPCD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 20 670 0 0 {name=l16_0 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} -20 640 0 1 {name=l16_1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 610 0 0 {name=l16_2 sig_type=std_logic lab=OPD}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16_3 sig_type=std_logic lab=VDD}
T {matches MPCO} 60 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MPTO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 540 670 0 0 {name=l17_0 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 500 640 0 1 {name=l17_1 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 540 610 0 0 {name=l17_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 640 0 0 {name=l17_3 sig_type=std_logic lab=VDD}
T {VDSsat near 0.12 V at 2.5 uA} 580 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=MPTD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l18_0 sig_type=std_logic lab=OPD}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l18_1 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l18_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l18_3 sig_type=std_logic lab=VDD}
T {matches MPTO} 1100 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1560 640 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=31.6u
l=31.6u}
C {devices/lab_pin.sym} 1560 610 0 0 {name=l19_0 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1560 670 0 0 {name=l19_1 sig_type=std_logic lab=VSS}
T {dominant pole, 1.5 pF} 1620 680 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 800 0 0 {name=CWVGN
m=1
value=150f}
C {devices/lab_pin.sym} 0 770 0 0 {name=l20_0 sig_type=std_logic lab=VGN}
C {devices/lab_pin.sym} 0 830 0 0 {name=l20_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 840 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 520 800 0 0 {name=CWMD
m=1
value=50f}
C {devices/lab_pin.sym} 520 770 0 0 {name=l21_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 520 830 0 0 {name=l21_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 580 840 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 800 0 0 {name=CWISNK
m=1
value=100f}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l22_0 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l22_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1100 840 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1560 800 0 0 {name=CWVBN
m=1
value=30f}
C {devices/lab_pin.sym} 1560 770 0 0 {name=l23_0 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1560 830 0 0 {name=l23_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 840 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 960 0 0 {name=CWVCN
m=1
value=30f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l24_0 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 0 990 0 0 {name=l24_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 1000 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 520 960 0 0 {name=CWVBP
m=1
value=30f}
C {devices/lab_pin.sym} 520 930 0 0 {name=l25_0 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 520 990 0 0 {name=l25_1 sig_type=std_logic lab=VDD}
T {estimated wire load} 580 1000 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 960 0 0 {name=CWVCP
m=1
value=30f}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l26_0 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l26_1 sig_type=std_logic lab=VDD}
T {estimated wire load} 1100 1000 0 0 0.2 0.2 {layer=4}
