v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Down-mirror equalization loop} -300 -540 0 0 0.6 0.6 {}
T {VGS near 1.45 V at 20 uA} 11 -104 0 0 0.2 0.2 {layer=8}
T {VDSsat near 0.1 V at 20 uA} -183 36 0 0 0.2 0.2 {layer=8}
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
T {Catch, pin detector and own protection gate} 1900 -400 0 0 0.4 0.4 {}
T {5 uA, VBP copy} 2040 -164 0 0 0.2 0.2 {layer=8}
T {replica of MCF} 2040 -24 0 0 0.2 0.2 {layer=8}
T {catch level
about 0.2 V over VGN} 2040 136 0 0 0.2 0.2 {layer=8}
T {2.5 uA, VBP copy} 2340 -164 0 0 0.2 0.2 {layer=8}
T {trip about 0.15 V
over the catch level} 2340 -24 0 0 0.2 0.2 {layer=8}
T {pin detector} 2640 -24 0 0 0.2 0.2 {layer=8}
T {0.6 uA} 2640 136 0 0 0.2 0.2 {layer=8}
T {DET low
while disabled} 2840 136 0 0 0.2 0.2 {layer=8}
T {weak} 3020 -24 0 0 0.2 0.2 {layer=8}
T {low trip} 3020 136 0 0 0.2 0.2 {layer=8}
T {off while disabled} 3440 -164 0 0 0.2 0.2 {layer=8}
T {reset
when disarmed} 3440 -24 0 0 0.2 0.2 {layer=8}
T {opens the pin path,
slow edge} 3440 136 0 0 0.2 0.2 {layer=8}
T {holds it open
while armed} 3640 136 0 0 0.2 0.2 {layer=8}
T {0.6 uA hold} 3640 276 0 0 0.2 0.2 {layer=8}
T {open while
disabled} 3840 136 0 0 0.2 0.2 {layer=8}
T {VS to the
follower gate} 2440 356 0 0 0.2 0.2 {layer=8}
T {limit about
1.2 x copy} 2640 356 0 0 0.2 0.2 {layer=8}
T {catch follower,
2.5 uA/um as MVB} 2640 496 0 0 0.2 0.2 {layer=8}
T {limit exceeded} 2840 356 0 0 0.2 0.2 {layer=8}
T {slows SD
when the pin falls} 2740 686 0 0 0.2 0.2 {layer=8}
N 0 -140 70 -140 {}
N 0 -300 0 -240 {}
N 0 -240 0 -170 {}
N -70 0 0 0 {}
N 0 -110 0 -70 {}
N 0 -70 0 -30 {}
N 0 30 0 60 {}
N 0 60 0 100 {}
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
N -400 100 -300 100 {}
N -400 500 0 500 {}
N 0 500 400 500 {}
N 400 500 760 500 {}
N 760 500 1520 500 {}
N 560 -290 760 -290 {}
N -300 100 -300 100 {}
N 2020 -230 2020 -260 {}
N 2320 -230 2320 -260 {}
N 3000 -90 3000 -120 {}
N 3200 -90 3200 -120 {}
N 3420 -230 3420 -260 {}
N 2620 290 2620 270 {}
N 2820 290 2820 270 {}
N 2020 -200 2060 -200 {}
N 2320 -200 2360 -200 {}
N 3000 -60 3040 -60 {}
N 3200 -60 3240 -60 {}
N 3420 -200 3460 -200 {}
N 3420 -60 3460 -60 {}
N 2620 320 2660 320 {}
N 2820 320 2860 320 {}
N 2020 130 2020 150 {}
N 2620 130 2620 150 {}
N 2820 130 2820 150 {}
N 3000 130 3000 150 {}
N 3200 130 3200 150 {}
N 3420 130 3420 150 {}
N 3820 130 3820 150 {}
N 2420 490 2420 510 {}
N 2820 490 2820 510 {}
N 3620 270 3620 290 {}
N 2020 -60 2060 -60 {}
N 2020 100 2060 100 {}
N 2620 100 2660 100 {}
N 2820 100 2860 100 {}
N 3000 100 3040 100 {}
N 3200 100 3240 100 {}
N 3420 100 3460 100 {}
N 3620 100 3660 100 {}
N 3620 240 3660 240 {}
N 3820 100 3860 100 {}
N 2420 460 2460 460 {}
N 2620 460 2660 460 {}
N 2820 460 2860 460 {}
N 2140 -10 2140 0 {}
N 2440 -10 2440 0 {}
N 2700 680 2700 690 {}
N 1980 -200 1940 -200 {}
N 2280 -200 2240 -200 {}
N 2580 320 2540 320 {}
N 2580 100 2540 100 {}
N 2780 460 2740 460 {}
N 2580 -60 2540 -60 {}
N 2780 100 2740 100 {}
N 3380 -200 3340 -200 {}
N 3780 100 3740 100 {}
N 3580 240 3540 240 {}
N 2020 -170 2020 -120 {}
N 2020 -120 2020 -90 {}
N 1980 -60 1960 -60 {}
N 1960 -60 1960 -120 {}
N 1960 -120 2020 -120 {}
N 2020 -120 2140 -120 {}
N 2140 -120 2140 -70 {}
N 1960 -120 1920 -120 {}
N 1920 -120 1920 260 {}
N 1920 260 2420 260 {}
N 2420 260 2420 290 {}
N 2420 260 2460 260 {}
N 2460 260 2460 320 {}
N 2460 320 2420 320 {}
N 2020 -30 2020 20 {}
N 2020 20 2020 70 {}
N 1980 100 1960 100 {}
N 1960 100 1960 20 {}
N 1960 20 2020 20 {}
N 2020 20 2140 20 {}
N 2140 20 2260 20 {}
N 2260 20 2320 20 {}
N 2320 20 2320 -30 {}
N 2280 -60 2260 -60 {}
N 2260 -60 2260 20 {}
N 2320 -170 2320 -120 {}
N 2320 -120 2320 -90 {}
N 2320 -60 2360 -60 {}
N 2360 -60 2360 -120 {}
N 2360 -120 2320 -120 {}
N 2360 -120 2440 -120 {}
N 2440 -120 2440 -70 {}
N 2440 -120 2540 -120 {}
N 2540 -120 2620 -120 {}
N 2620 -120 2620 -90 {}
N 2620 -60 2660 -60 {}
N 2660 -60 2660 -120 {}
N 2660 -120 2620 -120 {}
N 2620 -30 2620 40 {}
N 2620 40 2620 70 {}
N 2620 40 2720 40 {}
N 2720 40 2820 40 {}
N 2820 40 2820 70 {}
N 2820 40 2940 40 {}
N 2960 -60 2940 -60 {}
N 2940 -60 2940 40 {}
N 2940 40 2940 100 {}
N 2940 100 2960 100 {}
N 3000 -30 3000 20 {}
N 3000 20 3000 70 {}
N 3000 20 3060 20 {}
N 3060 20 3140 20 {}
N 3160 -60 3140 -60 {}
N 3140 -60 3140 20 {}
N 3140 20 3140 100 {}
N 3140 100 3160 100 {}
N 3140 100 3140 600 {}
N 3140 600 2360 600 {}
N 2360 600 2360 460 {}
N 2360 460 2380 460 {}
N 2380 320 2360 320 {}
N 2360 320 2360 460 {}
N 3200 -30 3200 20 {}
N 3200 20 3200 70 {}
N 3200 20 3300 20 {}
N 3300 20 3300 -60 {}
N 3300 -60 3380 -60 {}
N 3300 20 3300 160 {}
N 3300 160 3560 160 {}
N 3560 160 3560 100 {}
N 3560 100 3580 100 {}
N 3420 -170 3420 -120 {}
N 3420 -120 3420 -90 {}
N 3420 -30 3420 20 {}
N 3420 20 3420 70 {}
N 3420 20 3620 20 {}
N 3620 20 3620 70 {}
N 3620 20 3720 20 {}
N 3720 20 3820 20 {}
N 3820 20 3820 70 {}
N 3620 130 3620 180 {}
N 3620 180 3620 210 {}
N 2420 350 2420 390 {}
N 2420 390 2420 430 {}
N 2420 390 2480 390 {}
N 2480 390 2540 390 {}
N 2540 390 2540 460 {}
N 2540 460 2580 460 {}
N 2620 350 2620 390 {}
N 2620 390 2620 430 {}
N 2620 390 2680 390 {}
N 2680 390 2740 390 {}
N 2740 390 2740 320 {}
N 2740 320 2780 320 {}
N 2820 350 2820 390 {}
N 2820 390 2820 430 {}
N 2820 390 2940 390 {}
N 2940 390 3340 390 {}
N 3340 390 3340 100 {}
N 3340 100 3380 100 {}
N 0 -70 -160 -70 {}
N -160 -70 -160 -620 {}
N -160 -620 4300 -620 {}
N 4300 -620 4300 620 {}
N 4300 620 2700 620 {}
N 2700 620 2620 620 {}
N 2620 620 2620 490 {}
N -40 -140 -60 -140 {}
N -60 -140 -60 -600 {}
N -60 -600 3820 -600 {}
N 3820 -600 3820 20 {}
C {devices/iopin.sym} 560 -290 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -400 500 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=VGN sim_pinnumber=3}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=ISNK sim_pinnumber=5}
C {devices/iopin.sym} 260 -60 0 0 {name=p5 lab=GDN sim_pinnumber=6}
C {devices/ipin.sym} 610 -420 0 0 {name=p6 lab=ENB sim_pinnumber=7}
C {devices/ipin.sym} 370 -420 0 0 {name=p7 lab=VBN sim_pinnumber=8}
C {devices/ipin.sym} -350 -420 0 0 {name=p8 lab=VBP sim_pinnumber=9}
C {devices/ipin.sym} 130 -420 0 0 {name=p9 lab=VCN sim_pinnumber=10}
C {devices/ipin.sym} -110 -420 0 0 {name=p10 lab=VCP sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -140 0 0 {name=MNP
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=12u
l=4u}
C {devices/lab_pin.sym} 70 -140 0 1 {name=l0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 0 0 1 {name=MNS
model=sg13_hv_nmos
spiceprefix=X
ng=8
m=1
w=80u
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MVP
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MVB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=1u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MVA
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=4u}
C {sg13g2_pr/cap_cmim.sym} 2140 -40 0 0 {name=CVS
model=cap_cmim
spiceprefix=X
m=1
w=30e-6
l=30e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=MVQ
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -60 0 0 {name=MRP
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.8u}
C {sg13g2_pr/cap_cmim.sym} 2440 -40 0 0 {name=CVP
model=cap_cmim
spiceprefix=X
m=1
w=15e-6
l=15e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=MDP
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=1u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MDS
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=4u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 100 0 0 {name=MDOFF
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -60 0 0 {name=MI1P
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=2u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 100 0 0 {name=MI1N
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -60 0 0 {name=MI2P
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 100 0 0 {name=MI2N
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -200 0 0 {name=MPE
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -60 0 0 {name=MPR
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 100 0 0 {name=MNSET
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 100 0 0 {name=MNK1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 240 0 0 {name=MNK2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=4u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 100 0 0 {name=MNE
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 320 0 0 {name=MSW
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 460 0 0 {name=MSWN
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 320 0 0 {name=MCL
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=19.2u
l=1u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 460 0 0 {name=MCF
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=1u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=MYP
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 460 0 0 {name=MYN
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=4u}
C {sg13g2_pr/cap_cmim.sym} 2700 650 0 0 {name=CSD
model=cap_cmim
spiceprefix=X
m=1
w=18e-6
l=18e-6}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 -120 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3200 -120 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -260 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -200 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3040 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -60 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 -200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 -60 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 320 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 150 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3200 150 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 290 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -60 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3040 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3240 100 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 100 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 100 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 100 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 460 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 460 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 460 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 690 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2240 -200 0 0 {name=l69 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2540 100 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2740 460 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2540 -60 0 0 {name=l73 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3340 -200 0 0 {name=l75 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3740 100 0 0 {name=l76 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3540 240 0 0 {name=l77 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 2140 -120 0 1 {name=l78 sig_type=std_logic lab=VS}
C {devices/lab_wire.sym} 2140 20 0 1 {name=l79 sig_type=std_logic lab=LC}
C {devices/lab_wire.sym} 2540 -120 0 1 {name=l80 sig_type=std_logic lab=VP}
C {devices/lab_wire.sym} 2720 40 0 1 {name=l81 sig_type=std_logic lab=DET}
C {devices/lab_wire.sym} 3060 20 0 1 {name=l82 sig_type=std_logic lab=DETB}
C {devices/lab_wire.sym} 3300 160 0 1 {name=l83 sig_type=std_logic lab=DETX}
C {devices/lab_wire.sym} 3420 -120 0 1 {name=l84 sig_type=std_logic lab=PU}
C {devices/lab_wire.sym} 3720 20 0 1 {name=l85 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 3620 180 0 1 {name=l86 sig_type=std_logic lab=NK}
C {devices/lab_wire.sym} 2480 390 0 1 {name=l87 sig_type=std_logic lab=CGF}
C {devices/lab_wire.sym} 2680 390 0 1 {name=l88 sig_type=std_logic lab=Y}
C {devices/lab_wire.sym} 2940 390 0 1 {name=l89 sig_type=std_logic lab=YD}
