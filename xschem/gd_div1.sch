v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Divider stage 1} -300 -540 0 0 0.6 0.6 {}
T {VGS near 1.45 V at 10 uA} 11 -104 0 0 0.2 0.2 {layer=8}
T {VDSsat near 0.1 V at 10 uA} -183 36 0 0 0.2 0.2 {layer=8}
T {VDSsat near 0.12 V at 2.5 uA} 564 -174 0 0 0.2 0.2 {layer=8}
T {VDSsat near 0.12 V at 2.5 uA} 564 -34 0 0 0.2 0.2 {layer=8}
T {VDSsat near 0.12 V at 2.5 uA} 564 106 0 0 0.2 0.2 {layer=8}
T {folding sink 5 uA, VBN copy} 571 246 0 0 0.2 0.2 {layer=8}
T {matches MPTO} 1531 -174 0 0 0.2 0.2 {layer=8}
T {matches MPCO} 1531 -34 0 0 0.2 0.2 {layer=8}
T {matches MNCO} 1531 106 0 0 0.2 0.2 {layer=8}
T {folding sink 5 uA,
VBN copy} 1531 246 0 0 0.2 0.2 {layer=8}
T {tail 5 uA, VBP copy} 1141 -34 0 0 0.2 0.2 {layer=8}
T {gm near 17 uS sets unity gain} 798 106 0 0 0.2 0.2 {layer=8}
T {matches MINF} 1271 106 0 0 0.2 0.2 {layer=8}
T {dominant pole, 1.5 pF} 415 96 0 0 0.2 0.2 {layer=8}
N 0 -140 70 -140 {}
N 0 -300 0 -170 {}
N -400 -140 -40 -140 {}
N -70 0 0 0 {}
N 0 -110 0 -70 {}
N 0 -70 0 -30 {}
N 0 30 0 100 {}
N 760 -240 760 -210 {}
N 690 -70 760 -70 {}
N 690 70 760 70 {}
N 760 210 760 240 {}
N 760 -290 760 -240 {}
N 760 -180 760 -140 {}
N 760 -140 760 -100 {}
N 760 -40 760 0 {}
N 760 0 760 40 {}
N 760 100 760 140 {}
N 760 140 760 180 {}
N 760 240 760 500 {}
N 800 -70 830 -70 {}
N 800 70 830 70 {}
N 800 210 830 210 {}
N 1520 -240 1520 -210 {}
N 1520 -70 1590 -70 {}
N 1520 70 1590 70 {}
N 1520 210 1520 240 {}
N 1520 -290 1520 -240 {}
N 1520 -180 1520 -140 {}
N 1520 -140 1520 -100 {}
N 1520 -40 1520 0 {}
N 1520 0 1520 40 {}
N 1520 100 1520 140 {}
N 1520 140 1520 180 {}
N 1520 240 1520 500 {}
N 1450 -70 1480 -70 {}
N 1450 70 1480 70 {}
N 1450 210 1480 210 {}
N 800 -210 1380 -210 {}
N 1380 -210 1480 -210 {}
N 1380 0 1450 0 {}
N 1450 0 1520 0 {}
N 1380 -210 1380 0 {}
N 760 -290 1520 -290 {}
N 1130 -100 1130 -70 {}
N 1130 -130 1130 -100 {}
N 1060 -70 1090 -70 {}
N 1000 40 1000 70 {}
N 1260 40 1260 70 {}
N 1130 -40 1130 0 {}
N 1000 0 1000 40 {}
N 1000 0 1070 0 {}
N 1070 0 1130 0 {}
N 1130 0 1260 0 {}
N 1260 0 1260 40 {}
N 1040 70 1070 70 {}
N 1190 70 1220 70 {}
N 1000 100 1000 140 {}
N 760 140 880 140 {}
N 880 140 1000 140 {}
N 1260 100 1260 140 {}
N 1260 140 1420 140 {}
N 1420 140 1520 140 {}
N 40 0 260 0 {}
N 260 0 400 0 {}
N 400 0 760 0 {}
N 400 0 400 30 {}
N 400 90 400 500 {}
N 260 -60 260 0 {}
N -700 500 -520 500 {}
N -520 500 -320 500 {}
N -320 500 0 500 {}
N 0 500 400 500 {}
N 400 500 760 500 {}
N 760 500 1520 500 {}
N 560 -290 760 -290 {}
C {devices/iopin.sym} 560 -290 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -700 500 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -700 100 0 0 {name=p3 lab=VGN sim_pinnumber=3}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=ISNK sim_pinnumber=5}
C {devices/iopin.sym} 260 -60 0 0 {name=p5 lab=G1 sim_pinnumber=6}
C {devices/ipin.sym} -400 -140 0 0 {name=p6 lab=VPROT sim_pinnumber=7}
C {devices/ipin.sym} 370 -420 0 0 {name=p7 lab=VBN sim_pinnumber=8}
C {devices/ipin.sym} -350 -420 0 0 {name=p8 lab=VBP sim_pinnumber=9}
C {devices/ipin.sym} 130 -420 0 0 {name=p9 lab=VCN sim_pinnumber=10}
C {devices/ipin.sym} -110 -420 0 0 {name=p10 lab=VCP sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -140 0 0 {name=MP1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=6u
l=4u}
C {devices/lab_pin.sym} 70 -140 0 1 {name=l0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 0 0 1 {name=MS1
model=sg13_hv_nmos
spiceprefix=X
ng=4
m=1
w=40u
l=1u}
C {devices/lab_pin.sym} -70 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=SD}
C {devices/iopin.sym} 0 100 0 0 {name=p11 lab=MD sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -210 0 1 {name=MPTO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -70 0 1 {name=MPCO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 690 -70 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 70 0 1 {name=MNCO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 690 70 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 210 0 1 {name=MSKO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 830 -70 0 1 {name=l10 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 830 70 0 1 {name=l11 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 830 210 0 1 {name=l12 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -210 0 0 {name=MPTD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -70 0 0 {name=MPCD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 1590 -70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 70 0 0 {name=MNCD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 1590 70 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 210 0 0 {name=MSKD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 1450 -70 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1450 70 0 0 {name=l16 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1450 210 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 760 -140 0 1 {name=l18 sig_type=std_logic lab=OP}
C {devices/lab_wire.sym} 1520 -140 0 0 {name=l19 sig_type=std_logic lab=OPD}
C {devices/lab_wire.sym} 1450 0 0 0 {name=l20 sig_type=std_logic lab=MIR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 -70 0 0 {name=MTAIL
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
C {devices/lab_pin.sym} 1130 -130 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -70 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 70 0 1 {name=MINF
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 70 0 0 {name=MINR
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
C {devices/lab_wire.sym} 1070 0 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1070 70 0 1 {name=l24 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1190 70 0 0 {name=l25 sig_type=std_logic lab=VGN}
C {devices/lab_wire.sym} 880 140 0 0 {name=l26 sig_type=std_logic lab=ON}
C {devices/lab_wire.sym} 1420 140 0 0 {name=l27 sig_type=std_logic lab=OND}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=31.6e-6
l=31.6e-6}
