v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Divider stage 1} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=IREF sim_pinnumber=3}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=ISNK sim_pinnumber=4}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=G1 sim_pinnumber=5}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=VPROT sim_pinnumber=6}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=VBN sim_pinnumber=7}
C {devices/ipin.sym} -300 280 0 0 {name=p7 lab=VBP sim_pinnumber=8}
C {devices/ipin.sym} -300 320 0 0 {name=p8 lab=VCN sim_pinnumber=9}
C {devices/ipin.sym} -300 360 0 0 {name=p9 lab=VCP sim_pinnumber=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNRA1A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_2 sig_type=std_logic lab=MNRA1_1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 60 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MNRA1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l1_0 sig_type=std_logic lab=MNRA1_1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 30 0 0 {name=l1_2 sig_type=std_logic lab=MNRA1_2}
C {devices/lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 580 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNRA1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_0 sig_type=std_logic lab=MNRA1_2}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1100 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MNRA2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l3_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l3_2 sig_type=std_logic lab=MNRA2_1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1620 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNRA2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 130 0 0 {name=l4_0 sig_type=std_logic lab=MNRA2_1}
C {devices/lab_pin.sym} -20 160 0 1 {name=l4_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_2 sig_type=std_logic lab=MNRA2_2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 60 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MNRA2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 130 0 0 {name=l5_0 sig_type=std_logic lab=MNRA2_2}
C {devices/lab_pin.sym} 500 160 0 1 {name=l5_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 190 0 0 {name=l5_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 160 0 0 {name=l5_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 580 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MNRA3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l6_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l6_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l6_2 sig_type=std_logic lab=MNRA3_1}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l6_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1100 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MNRA3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l7_0 sig_type=std_logic lab=MNRA3_1}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l7_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l7_2 sig_type=std_logic lab=MNRA3_2}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l7_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1620 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNRA3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 290 0 0 {name=l8_0 sig_type=std_logic lab=MNRA3_2}
C {devices/lab_pin.sym} -20 320 0 1 {name=l8_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 350 0 0 {name=l8_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 60 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MNRA4A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 290 0 0 {name=l9_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 500 320 0 1 {name=l9_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 350 0 0 {name=l9_2 sig_type=std_logic lab=MNRA4_1}
C {devices/lab_pin.sym} 540 320 0 0 {name=l9_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 580 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MNRA4B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l10_0 sig_type=std_logic lab=MNRA4_1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l10_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l10_2 sig_type=std_logic lab=MNRA4_2}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l10_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1100 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=MNRA4C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l11_0 sig_type=std_logic lab=MNRA4_2}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l11_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l11_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l11_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1620 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNRB1A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 450 0 0 {name=l12_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 480 0 1 {name=l12_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 510 0 0 {name=l12_2 sig_type=std_logic lab=MNRB1_1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 60 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MNRB1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 450 0 0 {name=l13_0 sig_type=std_logic lab=MNRB1_1}
C {devices/lab_pin.sym} 500 480 0 1 {name=l13_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 510 0 0 {name=l13_2 sig_type=std_logic lab=MNRB1_2}
C {devices/lab_pin.sym} 540 480 0 0 {name=l13_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 580 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=MNRB1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l14_0 sig_type=std_logic lab=MNRB1_2}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l14_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l14_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l14_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1100 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 480 0 0 {name=MNRB2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l15_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1540 480 0 1 {name=l15_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 510 0 0 {name=l15_2 sig_type=std_logic lab=MNRB2_1}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l15_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1620 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNRB2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 610 0 0 {name=l16_0 sig_type=std_logic lab=MNRB2_1}
C {devices/lab_pin.sym} -20 640 0 1 {name=l16_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 670 0 0 {name=l16_2 sig_type=std_logic lab=MNRB2_2}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 60 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 640 0 0 {name=MNRB2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 610 0 0 {name=l17_0 sig_type=std_logic lab=MNRB2_2}
C {devices/lab_pin.sym} 500 640 0 1 {name=l17_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 670 0 0 {name=l17_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 640 0 0 {name=l17_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 580 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=MNRB3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l18_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 640 0 1 {name=l18_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l18_2 sig_type=std_logic lab=MNRB3_1}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l18_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1100 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MNRB3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 610 0 0 {name=l19_0 sig_type=std_logic lab=MNRB3_1}
C {devices/lab_pin.sym} 1540 640 0 1 {name=l19_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 670 0 0 {name=l19_2 sig_type=std_logic lab=MNRB3_2}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l19_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1620 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNRB3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l20_0 sig_type=std_logic lab=MNRB3_2}
C {devices/lab_pin.sym} -20 800 0 1 {name=l20_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 830 0 0 {name=l20_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 60 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=MNRB4A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 770 0 0 {name=l21_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 500 800 0 1 {name=l21_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 830 0 0 {name=l21_2 sig_type=std_logic lab=MNRB4_1}
C {devices/lab_pin.sym} 540 800 0 0 {name=l21_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 580 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MNRB4B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l22_0 sig_type=std_logic lab=MNRB4_1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l22_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l22_2 sig_type=std_logic lab=MNRB4_2}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l22_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1100 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=MNRB4C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l23_0 sig_type=std_logic lab=MNRB4_2}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l23_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l23_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l23_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1620 840 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MH1U1A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 930 0 0 {name=l24_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} -20 960 0 1 {name=l24_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 990 0 0 {name=l24_2 sig_type=std_logic lab=MH1U1_1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 60 1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 960 0 0 {name=MH1U1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 930 0 0 {name=l25_0 sig_type=std_logic lab=MH1U1_1}
C {devices/lab_pin.sym} 500 960 0 1 {name=l25_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 990 0 0 {name=l25_2 sig_type=std_logic lab=MH1U1_2}
C {devices/lab_pin.sym} 540 960 0 0 {name=l25_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 580 1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 960 0 0 {name=MH1U1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l26_0 sig_type=std_logic lab=MH1U1_2}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l26_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l26_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l26_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1100 1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 960 0 0 {name=MH1U2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l27_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1540 960 0 1 {name=l27_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 990 0 0 {name=l27_2 sig_type=std_logic lab=MH1U2_1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l27_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1620 1000 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MH1U2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l28_0 sig_type=std_logic lab=MH1U2_1}
C {devices/lab_pin.sym} -20 1120 0 1 {name=l28_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l28_2 sig_type=std_logic lab=MH1U2_2}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l28_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 60 1160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1120 0 0 {name=MH1U2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 1090 0 0 {name=l29_0 sig_type=std_logic lab=MH1U2_2}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l29_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l29_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1120 0 0 {name=l29_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 580 1160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1120 0 0 {name=MH1U3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 1090 0 0 {name=l30_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l30_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l30_2 sig_type=std_logic lab=MH1U3_1}
C {devices/lab_pin.sym} 1060 1120 0 0 {name=l30_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1100 1160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=MH1U3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 1090 0 0 {name=l31_0 sig_type=std_logic lab=MH1U3_1}
C {devices/lab_pin.sym} 1540 1120 0 1 {name=l31_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l31_2 sig_type=std_logic lab=MH1U3_2}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l31_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1620 1160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MH1U3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l32_0 sig_type=std_logic lab=MH1U3_2}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l32_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l32_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l32_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 60 1320 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1280 0 0 {name=MH1U4A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l33_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l33_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l33_2 sig_type=std_logic lab=MH1U4_1}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l33_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 580 1320 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1280 0 0 {name=MH1U4B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l34_0 sig_type=std_logic lab=MH1U4_1}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l34_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l34_2 sig_type=std_logic lab=MH1U4_2}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l34_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1100 1320 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1280 0 0 {name=MH1U4C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l35_0 sig_type=std_logic lab=MH1U4_2}
C {devices/lab_pin.sym} 1540 1280 0 1 {name=l35_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1580 1310 0 0 {name=l35_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l35_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1620 1320 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MS1
model=sg13_hv_nmos
spiceprefix=X
ng=4
m=1
w=40u
l=1u}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l36_0 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l36_1 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l36_2 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l36_3 sig_type=std_logic lab=VSS}
T {VDSsat near 0.1 V at 10 uA} 60 1480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=MP1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=6u
l=4u}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l37_0 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} 500 1440 0 1 {name=l37_1 sig_type=std_logic lab=VPROT}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l37_2 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l37_3 sig_type=std_logic lab=VSS}
T {VGS near 1.45 V at 10 uA} 580 1480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1440 0 0 {name=MTAIL
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l38_0 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l38_1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l38_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l38_3 sig_type=std_logic lab=VDD}
T {tail 5 uA, VBP copy} 1100 1480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1440 0 0 {name=MINF
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l39_0 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l39_1 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1580 1410 0 0 {name=l39_2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l39_3 sig_type=std_logic lab=TAIL}
T {gm near 17 uS sets unity gain} 1620 1480 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MINR
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l40_0 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l40_1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l40_2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l40_3 sig_type=std_logic lab=TAIL}
T {matches MINF} 60 1640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=MSKO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l41_0 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l41_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l41_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l41_3 sig_type=std_logic lab=VSS}
T {folding sink 5 uA, VBN copy} 580 1640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=MSKD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l42_0 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l42_1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 1630 0 0 {name=l42_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l42_3 sig_type=std_logic lab=VSS}
T {folding sink 5 uA, VBN copy} 1100 1640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1600 0 0 {name=MNCO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 1580 1570 0 0 {name=l43_0 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1540 1600 0 1 {name=l43_1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1580 1630 0 0 {name=l43_2 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l43_3 sig_type=std_logic lab=VSS}
T {VDSsat near 0.12 V at 2.5 uA} 1620 1640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNCD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l44_0 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l44_1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l44_2 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l44_3 sig_type=std_logic lab=VSS}
T {matches MNCO} 60 1800 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1760 0 0 {name=MPCO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l45_0 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 500 1760 0 1 {name=l45_1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l45_2 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l45_3 sig_type=std_logic lab=VDD}
T {VDSsat near 0.12 V at 2.5 uA} 580 1800 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1760 0 0 {name=MPCD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l46_0 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1020 1760 0 1 {name=l46_1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l46_2 sig_type=std_logic lab=OPD}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l46_3 sig_type=std_logic lab=VDD}
T {matches MPCO} 1100 1800 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1760 0 0 {name=MPTO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l47_0 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1540 1760 0 1 {name=l47_1 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 1580 1730 0 0 {name=l47_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l47_3 sig_type=std_logic lab=VDD}
T {VDSsat near 0.12 V at 2.5 uA} 1620 1800 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MPTD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l48_0 sig_type=std_logic lab=OPD}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l48_1 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l48_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l48_3 sig_type=std_logic lab=VDD}
T {matches MPTO} 60 1960 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 1920 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=31.6u
l=31.6u}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l49_0 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l49_1 sig_type=std_logic lab=VSS}
T {dominant pole, 1.5 pF} 580 1960 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 1920 0 0 {name=CWIREF
m=1
value=150f}
C {devices/lab_pin.sym} 1040 1890 0 0 {name=l50_0 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1040 1950 0 0 {name=l50_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1100 1960 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1560 1920 0 0 {name=CWMD
m=1
value=50f}
C {devices/lab_pin.sym} 1560 1890 0 0 {name=l51_0 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1560 1950 0 0 {name=l51_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 1960 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 2080 0 0 {name=CWISNK
m=1
value=100f}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l52_0 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l52_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 2120 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 520 2080 0 0 {name=CWVBN
m=1
value=30f}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l53_0 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l53_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 580 2120 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 2080 0 0 {name=CWVCN
m=1
value=30f}
C {devices/lab_pin.sym} 1040 2050 0 0 {name=l54_0 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1040 2110 0 0 {name=l54_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1100 2120 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1560 2080 0 0 {name=CWVBP
m=1
value=30f}
C {devices/lab_pin.sym} 1560 2050 0 0 {name=l55_0 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1560 2110 0 0 {name=l55_1 sig_type=std_logic lab=VDD}
T {estimated wire load} 1620 2120 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 2240 0 0 {name=CWVCP
m=1
value=30f}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l56_0 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l56_1 sig_type=std_logic lab=VDD}
T {estimated wire load} 60 2280 0 0 0.2 0.2 {layer=4}
