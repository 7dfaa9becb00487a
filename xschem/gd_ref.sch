v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference column and amplifier bias} -240 -660 0 0 0.5 0.5 {}
T {column copy into the up mirror's diode} -200 -560 0 0 0.3 0.3 {}
T {VGS near 1.4 V, small to keep capacitance off VCOL} 30 -264 0 0 0.2 0.2 {layer=4}
T {VDSsat near 0.1 V at 20 uA} 30 -124 0 0 0.2 0.2 {layer=4}
T {Keep MNCS under 1.7 V at 3.6 V through the VGS of MNCP. Above about 2 V
the hv NMOS adds impact ionization current that leaves through the
substrate, and no loop sees it.} -240 -520 0 0 0.2 0.2 {layer=4}
T {loop amplifier} 480 -560 0 0 0.3 0.3 {}
T {tail 5 uA, VBP copy} 660 -284 0 0 0.2 0.2 {layer=4}
T {gm near 17 uS
sets unity gain} 550 -124 0 0 0.2 0.2 {layer=4}
T {matches MINF} 750 -124 0 1 0.2 0.2 {layer=4}
T {Tie the input wells to TAIL. With the wells at VDD the body
effect adds about 0.5 V to VSG and takes most of the tail
device's headroom at slow.} 300 -520 0 0 0.2 0.2 {layer=4}
T {matches MPTO} 1090 -284 0 1 0.2 0.2 {layer=4}
T {VDSsat near 0.12 V
at 2.5 uA} 1530 -284 0 0 0.2 0.2 {layer=4}
T {matches MPCO} 1090 -124 0 1 0.2 0.2 {layer=4}
T {VDSsat near 0.12 V
at 2.5 uA} 1530 -124 0 0 0.2 0.2 {layer=4}
T {matches MNCO} 1090 56 0 1 0.2 0.2 {layer=4}
T {VDSsat near 0.12 V
at 2.5 uA} 1530 56 0 0 0.2 0.2 {layer=4}
T {folding sink 5 uA,
VBN copy} 1090 256 0 1 0.2 0.2 {layer=4}
T {folding sink 5 uA,
VBN copy} 1530 256 0 0 0.2 0.2 {layer=4}
T {dominant pole, 1.5 pF} 1850 50 0 0 0.2 0.2 {layer=4}
T {derive VBP from VGN, then copy it into the VBN, VCN and VCP diodes} -100 420 0 0 0.3 0.3 {}
T {MBG is a short device, and its current follows the units only to within about 5% over the corners.
Every tail and folding current comes from the same diodes, which keeps this spread out of the ratios.} -100 460 0 0 0.2 0.2 {layer=4}
T {switch} 90 696 0 0 0.2 0.2 {layer=4}
T {VBP device} 290 696 0 1 0.2 0.2 {layer=4}
T {enable switch} 310 1036 0 0 0.2 0.2 {layer=4}
T {near 5 uA at VGN,
small gate area} 310 1236 0 0 0.2 0.2 {layer=4}
T {VBP copy, 5 uA} 790 696 0 0 0.2 0.2 {layer=4}
T {VBN device} 770 1236 0 1 0.2 0.2 {layer=4}
T {switch} 570 1236 0 0 0.2 0.2 {layer=4}
T {mirror load VSD
near 0.25 V} 1170 696 0 0 0.2 0.2 {layer=4}
T {VBN copy, 5 uA} 1170 1236 0 0 0.2 0.2 {layer=4}
T {switch} 1370 696 0 1 0.2 0.2 {layer=4}
T {VBP copy, 5 uA} 1650 696 0 0 0.2 0.2 {layer=4}
T {folding node
near 0.45 V} 1630 1236 0 1 0.2 0.2 {layer=4}
T {switch} 1850 1236 0 1 0.2 0.2 {layer=4}
N 20 -330 20 -400 {lab=VCOL}
N 20 -400 -80 -400 {lab=VCOL}
N 20 -270 20 -230 {lab=SD}
N 20 -230 20 -190 {lab=SD}
N 20 -130 20 -80 {lab=MD}
N 20 -300 130 -300 {lab=VSS}
N 20 -160 130 -160 {lab=VSS}
N -20 -300 -120 -300 {lab=VPROT}
N -20 -160 -80 -160 {lab=GCOL}
N 650 -320 650 -350 {lab=VDD}
N 650 -350 650 -440 {lab=VDD}
N 610 -320 570 -320 {lab=VBP}
N 540 -160 540 -190 {lab=TAIL}
N 760 -160 760 -190 {lab=TAIL}
N 540 -190 540 -250 {lab=TAIL}
N 540 -250 650 -250 {lab=TAIL}
N 650 -250 740 -250 {lab=TAIL}
N 740 -250 760 -250 {lab=TAIL}
N 760 -250 760 -190 {lab=TAIL}
N 650 -290 650 -250 {lab=TAIL}
N 20 -80 200 -80 {lab=MD}
N 200 -80 420 -80 {lab=MD}
N 420 -80 420 -160 {lab=MD}
N 420 -160 500 -160 {lab=MD}
N 800 -160 840 -160 {lab=VGN}
N 1100 -320 1100 -350 {lab=VDD}
N 1100 -350 1100 -440 {lab=VDD}
N 1520 -320 1520 -350 {lab=VDD}
N 1520 -350 1520 -440 {lab=VDD}
N 1100 220 1100 250 {lab=VSS}
N 1100 250 1100 380 {lab=VSS}
N 1520 220 1520 250 {lab=VSS}
N 1520 250 1520 380 {lab=VSS}
N 1100 -160 990 -160 {lab=VDD}
N 1520 -160 1630 -160 {lab=VDD}
N 1100 20 990 20 {lab=VSS}
N 1520 20 1630 20 {lab=VSS}
N 1100 -290 1100 -200 {lab=OPD}
N 1100 -200 1100 -190 {lab=OPD}
N 1520 -290 1520 -200 {lab=OP}
N 1520 -200 1520 -190 {lab=OP}
N 1100 -130 1100 -70 {lab=MIR}
N 1100 -70 1100 -10 {lab=MIR}
N 1520 -130 1520 -70 {lab=GCOL}
N 1520 -70 1520 -10 {lab=GCOL}
N 1100 50 1100 100 {lab=OND}
N 1100 100 1100 190 {lab=OND}
N 1520 50 1520 140 {lab=ON}
N 1520 140 1520 190 {lab=ON}
N 1140 -320 1300 -320 {lab=MIR}
N 1300 -320 1480 -320 {lab=MIR}
N 1300 -320 1300 -70 {lab=MIR}
N 1300 -70 1260 -70 {lab=MIR}
N 1260 -70 1100 -70 {lab=MIR}
N 1140 -160 1200 -160 {lab=VCP}
N 1480 -160 1420 -160 {lab=VCP}
N 1140 20 1200 20 {lab=VCN}
N 1480 20 1420 20 {lab=VCN}
N 1140 220 1200 220 {lab=VBN}
N 1480 220 1420 220 {lab=VBN}
N 760 -130 760 100 {lab=OND}
N 760 100 1060 100 {lab=OND}
N 1060 100 1100 100 {lab=OND}
N 540 -130 540 140 {lab=ON}
N 540 140 1480 140 {lab=ON}
N 1480 140 1520 140 {lab=ON}
N 1520 -70 1840 -70 {lab=GCOL}
N 1840 -70 1920 -70 {lab=GCOL}
N 1840 -30 1840 -70 {lab=GCOL}
N 1840 30 1840 380 {lab=VSS}
N 80 660 80 630 {lab=VDD}
N 80 630 80 560 {lab=VDD}
N 300 660 300 630 {lab=VDD}
N 300 630 300 560 {lab=VDD}
N 300 1200 300 1230 {lab=VSS}
N 300 1230 300 1320 {lab=VSS}
N 300 1000 410 1000 {lab=VSS}
N 300 690 300 740 {lab=VBP}
N 300 740 300 780 {lab=VBP}
N 300 780 300 970 {lab=VBP}
N 80 690 80 780 {lab=VBP}
N 80 780 300 780 {lab=VBP}
N 300 1030 300 1100 {lab=BG}
N 300 1100 300 1170 {lab=BG}
N 40 660 0 660 {lab=EN}
N 260 1000 220 1000 {lab=EN}
N 260 1200 220 1200 {lab=VGN}
N 340 660 420 660 {lab=VBP}
N 420 660 420 740 {lab=VBP}
N 420 740 300 740 {lab=VBP}
N 420 740 500 740 {lab=VBP}
N 420 660 740 660 {lab=VBP}
N 780 660 780 630 {lab=VDD}
N 780 630 780 560 {lab=VDD}
N 780 1200 780 1230 {lab=VSS}
N 780 1230 780 1320 {lab=VSS}
N 560 1200 560 1230 {lab=VSS}
N 560 1230 560 1320 {lab=VSS}
N 780 690 780 1100 {lab=VBN}
N 780 1100 780 1140 {lab=VBN}
N 780 1140 780 1170 {lab=VBN}
N 560 1170 560 1100 {lab=VBN}
N 560 1100 780 1100 {lab=VBN}
N 820 1200 900 1200 {lab=VBN}
N 900 1200 900 1140 {lab=VBN}
N 900 1140 780 1140 {lab=VBN}
N 900 1140 980 1140 {lab=VBN}
N 520 1200 480 1200 {lab=ENB}
N 900 1200 1120 1200 {lab=VBN}
N 1160 660 1160 630 {lab=VDD}
N 1160 630 1160 560 {lab=VDD}
N 1380 660 1380 630 {lab=VDD}
N 1380 630 1380 560 {lab=VDD}
N 1160 1200 1160 1230 {lab=VSS}
N 1160 1230 1160 1320 {lab=VSS}
N 1160 690 1160 740 {lab=VCP}
N 1160 740 1160 780 {lab=VCP}
N 1160 780 1160 1000 {lab=VCP}
N 1160 1000 1160 1170 {lab=VCP}
N 1120 660 1080 660 {lab=VCP}
N 1080 660 1080 740 {lab=VCP}
N 1080 740 1160 740 {lab=VCP}
N 1380 690 1380 780 {lab=VCP}
N 1380 780 1160 780 {lab=VCP}
N 1160 1000 1240 1000 {lab=VCP}
N 1420 660 1460 660 {lab=EN}
N 1640 660 1640 630 {lab=VDD}
N 1640 630 1640 560 {lab=VDD}
N 1640 1200 1640 1230 {lab=VSS}
N 1640 1230 1640 1320 {lab=VSS}
N 1860 1200 1860 1230 {lab=VSS}
N 1860 1230 1860 1320 {lab=VSS}
N 1600 660 1560 660 {lab=VBP}
N 1640 690 1640 1000 {lab=VCN}
N 1640 1000 1640 1140 {lab=VCN}
N 1640 1140 1640 1170 {lab=VCN}
N 1680 1200 1720 1200 {lab=VCN}
N 1720 1200 1720 1140 {lab=VCN}
N 1720 1140 1640 1140 {lab=VCN}
N 1860 1170 1860 1140 {lab=VCN}
N 1860 1140 1720 1140 {lab=VCN}
N 1640 1000 1720 1000 {lab=VCN}
N 1900 1200 1940 1200 {lab=ENB}
N 300 -440 650 -440 {lab=VDD}
N 650 -440 1100 -440 {lab=VDD}
N 1100 -440 1520 -440 {lab=VDD}
N 1520 -440 2260 -440 {lab=VDD}
N 2260 -440 2260 560 {lab=VDD}
N 80 560 300 560 {lab=VDD}
N 300 560 780 560 {lab=VDD}
N 780 560 1160 560 {lab=VDD}
N 1160 560 1380 560 {lab=VDD}
N 1380 560 1640 560 {lab=VDD}
N 1640 560 2260 560 {lab=VDD}
N -240 380 -200 380 {lab=VSS}
N -200 380 20 380 {lab=VSS}
N 20 380 1100 380 {lab=VSS}
N 1100 380 1520 380 {lab=VSS}
N 1520 380 1840 380 {lab=VSS}
N -200 380 -200 1320 {lab=VSS}
N -200 1320 300 1320 {lab=VSS}
N 300 1320 560 1320 {lab=VSS}
N 560 1320 780 1320 {lab=VSS}
N 780 1320 1160 1320 {lab=VSS}
N 1160 1320 1640 1320 {lab=VSS}
N 1640 1320 1860 1320 {lab=VSS}
C {devices/iopin.sym} 300 -440 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -240 380 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MNCP
l=2u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MNCS
l=1u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/iopin.sym} -80 -400 0 1 {name=p3 lab=VCOL sim_pinnumber=7}
C {devices/lab_pin.sym} 130 -300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -160 60 0 0 {name=p4 lab=VGN sim_pinnumber=3}
C {devices/ipin.sym} -120 -300 0 0 {name=p5 lab=VPROT sim_pinnumber=9}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l5 sig_type=std_logic lab=GCOL}
C {sg13g2_pr/sg13_hv_pmos.sym} 630 -320 0 0 {name=MTAIL
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -160 0 0 {name=MINF
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -160 0 1 {name=MINR
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 570 -320 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l7 sig_type=std_logic lab=VGN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -320 0 1 {name=MPTD
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -320 0 0 {name=MPTO
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -160 0 1 {name=MPCD
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -160 0 0 {name=MPCO
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 20 0 1 {name=MNCD
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 20 0 0 {name=MNCO
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 220 0 1 {name=MSKD
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=MSKO
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 990 -160 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -160 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 990 20 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 20 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -160 0 1 {name=l12 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l13 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1200 20 0 1 {name=l14 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l15 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 1840 0 0 1 {name=CC
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X}
C {devices/iopin.sym} 1920 -70 0 0 {name=p6 lab=GCOL sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 660 0 0 {name=MOFFBP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 660 0 1 {name=MBP
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1000 0 0 {name=MBGEN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1200 0 0 {name=MBG
l=2u
w=4.7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 410 1000 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 0 660 0 0 {name=p7 lab=EN sim_pinnumber=5}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l20 sig_type=std_logic lab=VGN}
C {devices/opin.sym} 500 740 0 0 {name=p8 lab=VBP sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 660 0 0 {name=MBPN
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 1 {name=MBN
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1200 0 0 {name=MOFFBN
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/opin.sym} 980 1140 0 0 {name=p9 lab=VBN sim_pinnumber=10}
C {devices/ipin.sym} 480 1200 0 0 {name=p10 lab=ENB sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 660 0 0 {name=MBCP
l=4u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1200 0 0 {name=MBNC
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 660 0 1 {name=MOFFCP
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/opin.sym} 1240 1000 0 0 {name=p11 lab=VCP sim_pinnumber=13}
C {devices/lab_pin.sym} 1460 660 0 1 {name=l21 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 660 0 0 {name=MBPC
l=4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1200 0 1 {name=MBC
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1200 0 1 {name=MOFFCN
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/opin.sym} 1720 1000 0 0 {name=p12 lab=VCN sim_pinnumber=12}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {devices/iopin.sym} 200 -80 0 0 {name=p11 lab=MD sim_pinnumber=4}
C {devices/lab_wire.sym} 20 -230 0 1 {name=l32 sig_type=std_logic lab=SD}
C {devices/lab_wire.sym} 740 -250 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1480 140 0 0 {name=l36 sig_type=std_logic lab=ON}
C {devices/lab_wire.sym} 1060 100 0 0 {name=l37 sig_type=std_logic lab=OND}
C {devices/lab_wire.sym} 1520 -200 0 1 {name=l38 sig_type=std_logic lab=OP}
C {devices/lab_wire.sym} 1100 -200 0 0 {name=l39 sig_type=std_logic lab=OPD}
C {devices/lab_wire.sym} 1260 -70 0 0 {name=l40 sig_type=std_logic lab=MIR}
C {devices/lab_wire.sym} 300 1100 0 0 {name=l41 sig_type=std_logic lab=BG}
