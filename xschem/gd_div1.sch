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
N 20 -30 20 -70 {lab=IREF}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l0_0 sig_type=std_logic lab=IREF}
N -20 0 -80 0 {lab=IREF}
C {devices/lab_pin.sym} -80 0 0 0 {name=l0_1 sig_type=std_logic lab=IREF}
N 20 30 20 70 {lab=MNRA1_1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l0_2 sig_type=std_logic lab=MNRA1_1}
N 20 0 130 0 {lab=VSS}
C {devices/lab_pin.sym} 130 0 0 1 {name=l0_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} -80 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNRA1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 -30 660 -70 {lab=MNRA1_1}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l1_0 sig_type=std_logic lab=MNRA1_1}
N 620 0 560 0 {lab=IREF}
C {devices/lab_pin.sym} 560 0 0 0 {name=l1_1 sig_type=std_logic lab=IREF}
N 660 30 660 70 {lab=MNRA1_2}
C {devices/lab_pin.sym} 660 70 0 1 {name=l1_2 sig_type=std_logic lab=MNRA1_2}
N 660 0 770 0 {lab=VSS}
C {devices/lab_pin.sym} 770 0 0 1 {name=l1_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 560 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNRA1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 -30 1300 -70 {lab=MNRA1_2}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l2_0 sig_type=std_logic lab=MNRA1_2}
N 1260 0 1200 0 {lab=IREF}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l2_1 sig_type=std_logic lab=IREF}
N 1300 30 1300 70 {lab=VSS}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l2_2 sig_type=std_logic lab=VSS}
N 1300 0 1410 0 {lab=VSS}
C {devices/lab_pin.sym} 1410 0 0 1 {name=l2_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1200 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MNRA2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 -30 1940 -70 {lab=IREF}
C {devices/lab_pin.sym} 1940 -70 0 0 {name=l3_0 sig_type=std_logic lab=IREF}
N 1900 0 1840 0 {lab=IREF}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l3_1 sig_type=std_logic lab=IREF}
N 1940 30 1940 70 {lab=MNRA2_1}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l3_2 sig_type=std_logic lab=MNRA2_1}
N 1940 0 2050 0 {lab=VSS}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l3_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1840 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNRA2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 230 20 190 {lab=MNRA2_1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_0 sig_type=std_logic lab=MNRA2_1}
N -20 260 -80 260 {lab=IREF}
C {devices/lab_pin.sym} -80 260 0 0 {name=l4_1 sig_type=std_logic lab=IREF}
N 20 290 20 330 {lab=MNRA2_2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l4_2 sig_type=std_logic lab=MNRA2_2}
N 20 260 130 260 {lab=VSS}
C {devices/lab_pin.sym} 130 260 0 1 {name=l4_3 sig_type=std_logic lab=VSS}
T {unit U, middle} -80 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MNRA2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 230 660 190 {lab=MNRA2_2}
C {devices/lab_pin.sym} 660 190 0 0 {name=l5_0 sig_type=std_logic lab=MNRA2_2}
N 620 260 560 260 {lab=IREF}
C {devices/lab_pin.sym} 560 260 0 0 {name=l5_1 sig_type=std_logic lab=IREF}
N 660 290 660 330 {lab=VSS}
C {devices/lab_pin.sym} 660 330 0 1 {name=l5_2 sig_type=std_logic lab=VSS}
N 660 260 770 260 {lab=VSS}
C {devices/lab_pin.sym} 770 260 0 1 {name=l5_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 560 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MNRA3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 230 1300 190 {lab=IREF}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l6_0 sig_type=std_logic lab=IREF}
N 1260 260 1200 260 {lab=IREF}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l6_1 sig_type=std_logic lab=IREF}
N 1300 290 1300 330 {lab=MNRA3_1}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l6_2 sig_type=std_logic lab=MNRA3_1}
N 1300 260 1410 260 {lab=VSS}
C {devices/lab_pin.sym} 1410 260 0 1 {name=l6_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1200 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MNRA3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 230 1940 190 {lab=MNRA3_1}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l7_0 sig_type=std_logic lab=MNRA3_1}
N 1900 260 1840 260 {lab=IREF}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l7_1 sig_type=std_logic lab=IREF}
N 1940 290 1940 330 {lab=MNRA3_2}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l7_2 sig_type=std_logic lab=MNRA3_2}
N 1940 260 2050 260 {lab=VSS}
C {devices/lab_pin.sym} 2050 260 0 1 {name=l7_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1840 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNRA3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 490 20 450 {lab=MNRA3_2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l8_0 sig_type=std_logic lab=MNRA3_2}
N -20 520 -80 520 {lab=IREF}
C {devices/lab_pin.sym} -80 520 0 0 {name=l8_1 sig_type=std_logic lab=IREF}
N 20 550 20 590 {lab=VSS}
C {devices/lab_pin.sym} 20 590 0 1 {name=l8_2 sig_type=std_logic lab=VSS}
N 20 520 130 520 {lab=VSS}
C {devices/lab_pin.sym} 130 520 0 1 {name=l8_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} -80 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MNRA4A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 490 660 450 {lab=IREF}
C {devices/lab_pin.sym} 660 450 0 0 {name=l9_0 sig_type=std_logic lab=IREF}
N 620 520 560 520 {lab=IREF}
C {devices/lab_pin.sym} 560 520 0 0 {name=l9_1 sig_type=std_logic lab=IREF}
N 660 550 660 590 {lab=MNRA4_1}
C {devices/lab_pin.sym} 660 590 0 1 {name=l9_2 sig_type=std_logic lab=MNRA4_1}
N 660 520 770 520 {lab=VSS}
C {devices/lab_pin.sym} 770 520 0 1 {name=l9_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 560 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MNRA4B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 490 1300 450 {lab=MNRA4_1}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l10_0 sig_type=std_logic lab=MNRA4_1}
N 1260 520 1200 520 {lab=IREF}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l10_1 sig_type=std_logic lab=IREF}
N 1300 550 1300 590 {lab=MNRA4_2}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l10_2 sig_type=std_logic lab=MNRA4_2}
N 1300 520 1410 520 {lab=VSS}
C {devices/lab_pin.sym} 1410 520 0 1 {name=l10_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1200 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=MNRA4C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 490 1940 450 {lab=MNRA4_2}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l11_0 sig_type=std_logic lab=MNRA4_2}
N 1900 520 1840 520 {lab=IREF}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l11_1 sig_type=std_logic lab=IREF}
N 1940 550 1940 590 {lab=VSS}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l11_2 sig_type=std_logic lab=VSS}
N 1940 520 2050 520 {lab=VSS}
C {devices/lab_pin.sym} 2050 520 0 1 {name=l11_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1840 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNRB1A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 750 20 710 {lab=IREF}
C {devices/lab_pin.sym} 20 710 0 0 {name=l12_0 sig_type=std_logic lab=IREF}
N -20 780 -80 780 {lab=IREF}
C {devices/lab_pin.sym} -80 780 0 0 {name=l12_1 sig_type=std_logic lab=IREF}
N 20 810 20 850 {lab=MNRB1_1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l12_2 sig_type=std_logic lab=MNRB1_1}
N 20 780 130 780 {lab=VSS}
C {devices/lab_pin.sym} 130 780 0 1 {name=l12_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} -80 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MNRB1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 750 660 710 {lab=MNRB1_1}
C {devices/lab_pin.sym} 660 710 0 0 {name=l13_0 sig_type=std_logic lab=MNRB1_1}
N 620 780 560 780 {lab=IREF}
C {devices/lab_pin.sym} 560 780 0 0 {name=l13_1 sig_type=std_logic lab=IREF}
N 660 810 660 850 {lab=MNRB1_2}
C {devices/lab_pin.sym} 660 850 0 1 {name=l13_2 sig_type=std_logic lab=MNRB1_2}
N 660 780 770 780 {lab=VSS}
C {devices/lab_pin.sym} 770 780 0 1 {name=l13_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 560 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 780 0 0 {name=MNRB1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 750 1300 710 {lab=MNRB1_2}
C {devices/lab_pin.sym} 1300 710 0 0 {name=l14_0 sig_type=std_logic lab=MNRB1_2}
N 1260 780 1200 780 {lab=IREF}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l14_1 sig_type=std_logic lab=IREF}
N 1300 810 1300 850 {lab=VSS}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l14_2 sig_type=std_logic lab=VSS}
N 1300 780 1410 780 {lab=VSS}
C {devices/lab_pin.sym} 1410 780 0 1 {name=l14_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1200 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 780 0 0 {name=MNRB2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 750 1940 710 {lab=IREF}
C {devices/lab_pin.sym} 1940 710 0 0 {name=l15_0 sig_type=std_logic lab=IREF}
N 1900 780 1840 780 {lab=IREF}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l15_1 sig_type=std_logic lab=IREF}
N 1940 810 1940 850 {lab=MNRB2_1}
C {devices/lab_pin.sym} 1940 850 0 1 {name=l15_2 sig_type=std_logic lab=MNRB2_1}
N 1940 780 2050 780 {lab=VSS}
C {devices/lab_pin.sym} 2050 780 0 1 {name=l15_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1840 875 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNRB2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 1010 20 970 {lab=MNRB2_1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l16_0 sig_type=std_logic lab=MNRB2_1}
N -20 1040 -80 1040 {lab=IREF}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l16_1 sig_type=std_logic lab=IREF}
N 20 1070 20 1110 {lab=MNRB2_2}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l16_2 sig_type=std_logic lab=MNRB2_2}
N 20 1040 130 1040 {lab=VSS}
C {devices/lab_pin.sym} 130 1040 0 1 {name=l16_3 sig_type=std_logic lab=VSS}
T {unit U, middle} -80 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=MNRB2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 1010 660 970 {lab=MNRB2_2}
C {devices/lab_pin.sym} 660 970 0 0 {name=l17_0 sig_type=std_logic lab=MNRB2_2}
N 620 1040 560 1040 {lab=IREF}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l17_1 sig_type=std_logic lab=IREF}
N 660 1070 660 1110 {lab=VSS}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l17_2 sig_type=std_logic lab=VSS}
N 660 1040 770 1040 {lab=VSS}
C {devices/lab_pin.sym} 770 1040 0 1 {name=l17_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 560 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1040 0 0 {name=MNRB3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 1010 1300 970 {lab=IREF}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l18_0 sig_type=std_logic lab=IREF}
N 1260 1040 1200 1040 {lab=IREF}
C {devices/lab_pin.sym} 1200 1040 0 0 {name=l18_1 sig_type=std_logic lab=IREF}
N 1300 1070 1300 1110 {lab=MNRB3_1}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=l18_2 sig_type=std_logic lab=MNRB3_1}
N 1300 1040 1410 1040 {lab=VSS}
C {devices/lab_pin.sym} 1410 1040 0 1 {name=l18_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1200 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1040 0 0 {name=MNRB3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 1010 1940 970 {lab=MNRB3_1}
C {devices/lab_pin.sym} 1940 970 0 0 {name=l19_0 sig_type=std_logic lab=MNRB3_1}
N 1900 1040 1840 1040 {lab=IREF}
C {devices/lab_pin.sym} 1840 1040 0 0 {name=l19_1 sig_type=std_logic lab=IREF}
N 1940 1070 1940 1110 {lab=MNRB3_2}
C {devices/lab_pin.sym} 1940 1110 0 1 {name=l19_2 sig_type=std_logic lab=MNRB3_2}
N 1940 1040 2050 1040 {lab=VSS}
C {devices/lab_pin.sym} 2050 1040 0 1 {name=l19_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1840 1135 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MNRB3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 1270 20 1230 {lab=MNRB3_2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l20_0 sig_type=std_logic lab=MNRB3_2}
N -20 1300 -80 1300 {lab=IREF}
C {devices/lab_pin.sym} -80 1300 0 0 {name=l20_1 sig_type=std_logic lab=IREF}
N 20 1330 20 1370 {lab=VSS}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l20_2 sig_type=std_logic lab=VSS}
N 20 1300 130 1300 {lab=VSS}
C {devices/lab_pin.sym} 130 1300 0 1 {name=l20_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} -80 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=MNRB4A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 1270 660 1230 {lab=IREF}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l21_0 sig_type=std_logic lab=IREF}
N 620 1300 560 1300 {lab=IREF}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l21_1 sig_type=std_logic lab=IREF}
N 660 1330 660 1370 {lab=MNRB4_1}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l21_2 sig_type=std_logic lab=MNRB4_1}
N 660 1300 770 1300 {lab=VSS}
C {devices/lab_pin.sym} 770 1300 0 1 {name=l21_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 560 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=MNRB4B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 1270 1300 1230 {lab=MNRB4_1}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l22_0 sig_type=std_logic lab=MNRB4_1}
N 1260 1300 1200 1300 {lab=IREF}
C {devices/lab_pin.sym} 1200 1300 0 0 {name=l22_1 sig_type=std_logic lab=IREF}
N 1300 1330 1300 1370 {lab=MNRB4_2}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l22_2 sig_type=std_logic lab=MNRB4_2}
N 1300 1300 1410 1300 {lab=VSS}
C {devices/lab_pin.sym} 1410 1300 0 1 {name=l22_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1200 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1300 0 0 {name=MNRB4C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 1270 1940 1230 {lab=MNRB4_2}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l23_0 sig_type=std_logic lab=MNRB4_2}
N 1900 1300 1840 1300 {lab=IREF}
C {devices/lab_pin.sym} 1840 1300 0 0 {name=l23_1 sig_type=std_logic lab=IREF}
N 1940 1330 1940 1370 {lab=VSS}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l23_2 sig_type=std_logic lab=VSS}
N 1940 1300 2050 1300 {lab=VSS}
C {devices/lab_pin.sym} 2050 1300 0 1 {name=l23_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1840 1395 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MH1U1A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 1530 20 1490 {lab=MD}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l24_0 sig_type=std_logic lab=MD}
N -20 1560 -80 1560 {lab=IREF}
C {devices/lab_pin.sym} -80 1560 0 0 {name=l24_1 sig_type=std_logic lab=IREF}
N 20 1590 20 1630 {lab=MH1U1_1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l24_2 sig_type=std_logic lab=MH1U1_1}
N 20 1560 130 1560 {lab=VSS}
C {devices/lab_pin.sym} 130 1560 0 1 {name=l24_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} -80 1655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=MH1U1B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 1530 660 1490 {lab=MH1U1_1}
C {devices/lab_pin.sym} 660 1490 0 0 {name=l25_0 sig_type=std_logic lab=MH1U1_1}
N 620 1560 560 1560 {lab=IREF}
C {devices/lab_pin.sym} 560 1560 0 0 {name=l25_1 sig_type=std_logic lab=IREF}
N 660 1590 660 1630 {lab=MH1U1_2}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l25_2 sig_type=std_logic lab=MH1U1_2}
N 660 1560 770 1560 {lab=VSS}
C {devices/lab_pin.sym} 770 1560 0 1 {name=l25_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 560 1655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1560 0 0 {name=MH1U1C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 1530 1300 1490 {lab=MH1U1_2}
C {devices/lab_pin.sym} 1300 1490 0 0 {name=l26_0 sig_type=std_logic lab=MH1U1_2}
N 1260 1560 1200 1560 {lab=IREF}
C {devices/lab_pin.sym} 1200 1560 0 0 {name=l26_1 sig_type=std_logic lab=IREF}
N 1300 1590 1300 1630 {lab=VSS}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l26_2 sig_type=std_logic lab=VSS}
N 1300 1560 1410 1560 {lab=VSS}
C {devices/lab_pin.sym} 1410 1560 0 1 {name=l26_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1200 1655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1560 0 0 {name=MH1U2A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 1530 1940 1490 {lab=MD}
C {devices/lab_pin.sym} 1940 1490 0 0 {name=l27_0 sig_type=std_logic lab=MD}
N 1900 1560 1840 1560 {lab=IREF}
C {devices/lab_pin.sym} 1840 1560 0 0 {name=l27_1 sig_type=std_logic lab=IREF}
N 1940 1590 1940 1630 {lab=MH1U2_1}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l27_2 sig_type=std_logic lab=MH1U2_1}
N 1940 1560 2050 1560 {lab=VSS}
C {devices/lab_pin.sym} 2050 1560 0 1 {name=l27_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1840 1655 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MH1U2B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 1790 20 1750 {lab=MH1U2_1}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l28_0 sig_type=std_logic lab=MH1U2_1}
N -20 1820 -80 1820 {lab=IREF}
C {devices/lab_pin.sym} -80 1820 0 0 {name=l28_1 sig_type=std_logic lab=IREF}
N 20 1850 20 1890 {lab=MH1U2_2}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l28_2 sig_type=std_logic lab=MH1U2_2}
N 20 1820 130 1820 {lab=VSS}
C {devices/lab_pin.sym} 130 1820 0 1 {name=l28_3 sig_type=std_logic lab=VSS}
T {unit U, middle} -80 1915 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1820 0 0 {name=MH1U2C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 1790 660 1750 {lab=MH1U2_2}
C {devices/lab_pin.sym} 660 1750 0 0 {name=l29_0 sig_type=std_logic lab=MH1U2_2}
N 620 1820 560 1820 {lab=IREF}
C {devices/lab_pin.sym} 560 1820 0 0 {name=l29_1 sig_type=std_logic lab=IREF}
N 660 1850 660 1890 {lab=VSS}
C {devices/lab_pin.sym} 660 1890 0 1 {name=l29_2 sig_type=std_logic lab=VSS}
N 660 1820 770 1820 {lab=VSS}
C {devices/lab_pin.sym} 770 1820 0 1 {name=l29_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 560 1915 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1820 0 0 {name=MH1U3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 1790 1300 1750 {lab=MD}
C {devices/lab_pin.sym} 1300 1750 0 0 {name=l30_0 sig_type=std_logic lab=MD}
N 1260 1820 1200 1820 {lab=IREF}
C {devices/lab_pin.sym} 1200 1820 0 0 {name=l30_1 sig_type=std_logic lab=IREF}
N 1300 1850 1300 1890 {lab=MH1U3_1}
C {devices/lab_pin.sym} 1300 1890 0 1 {name=l30_2 sig_type=std_logic lab=MH1U3_1}
N 1300 1820 1410 1820 {lab=VSS}
C {devices/lab_pin.sym} 1410 1820 0 1 {name=l30_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 1200 1915 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1820 0 0 {name=MH1U3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 1790 1940 1750 {lab=MH1U3_1}
C {devices/lab_pin.sym} 1940 1750 0 0 {name=l31_0 sig_type=std_logic lab=MH1U3_1}
N 1900 1820 1840 1820 {lab=IREF}
C {devices/lab_pin.sym} 1840 1820 0 0 {name=l31_1 sig_type=std_logic lab=IREF}
N 1940 1850 1940 1890 {lab=MH1U3_2}
C {devices/lab_pin.sym} 1940 1890 0 1 {name=l31_2 sig_type=std_logic lab=MH1U3_2}
N 1940 1820 2050 1820 {lab=VSS}
C {devices/lab_pin.sym} 2050 1820 0 1 {name=l31_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1840 1915 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MH1U3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 20 2050 20 2010 {lab=MH1U3_2}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l32_0 sig_type=std_logic lab=MH1U3_2}
N -20 2080 -80 2080 {lab=IREF}
C {devices/lab_pin.sym} -80 2080 0 0 {name=l32_1 sig_type=std_logic lab=IREF}
N 20 2110 20 2150 {lab=VSS}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l32_2 sig_type=std_logic lab=VSS}
N 20 2080 130 2080 {lab=VSS}
C {devices/lab_pin.sym} 130 2080 0 1 {name=l32_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} -80 2175 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2080 0 0 {name=MH1U4A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 660 2050 660 2010 {lab=MD}
C {devices/lab_pin.sym} 660 2010 0 0 {name=l33_0 sig_type=std_logic lab=MD}
N 620 2080 560 2080 {lab=IREF}
C {devices/lab_pin.sym} 560 2080 0 0 {name=l33_1 sig_type=std_logic lab=IREF}
N 660 2110 660 2150 {lab=MH1U4_1}
C {devices/lab_pin.sym} 660 2150 0 1 {name=l33_2 sig_type=std_logic lab=MH1U4_1}
N 660 2080 770 2080 {lab=VSS}
C {devices/lab_pin.sym} 770 2080 0 1 {name=l33_3 sig_type=std_logic lab=VSS}
T {unit U, top of three} 560 2175 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=MH1U4B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1300 2050 1300 2010 {lab=MH1U4_1}
C {devices/lab_pin.sym} 1300 2010 0 0 {name=l34_0 sig_type=std_logic lab=MH1U4_1}
N 1260 2080 1200 2080 {lab=IREF}
C {devices/lab_pin.sym} 1200 2080 0 0 {name=l34_1 sig_type=std_logic lab=IREF}
N 1300 2110 1300 2150 {lab=MH1U4_2}
C {devices/lab_pin.sym} 1300 2150 0 1 {name=l34_2 sig_type=std_logic lab=MH1U4_2}
N 1300 2080 1410 2080 {lab=VSS}
C {devices/lab_pin.sym} 1410 2080 0 1 {name=l34_3 sig_type=std_logic lab=VSS}
T {unit U, middle} 1200 2175 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2080 0 0 {name=MH1U4C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
N 1940 2050 1940 2010 {lab=MH1U4_2}
C {devices/lab_pin.sym} 1940 2010 0 0 {name=l35_0 sig_type=std_logic lab=MH1U4_2}
N 1900 2080 1840 2080 {lab=IREF}
C {devices/lab_pin.sym} 1840 2080 0 0 {name=l35_1 sig_type=std_logic lab=IREF}
N 1940 2110 1940 2150 {lab=VSS}
C {devices/lab_pin.sym} 1940 2150 0 1 {name=l35_2 sig_type=std_logic lab=VSS}
N 1940 2080 2050 2080 {lab=VSS}
C {devices/lab_pin.sym} 2050 2080 0 1 {name=l35_3 sig_type=std_logic lab=VSS}
T {unit U, bottom} 1840 2175 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MS1
model=sg13_hv_nmos
spiceprefix=X
ng=4
m=1
w=40u
l=1u}
N 20 2310 20 2270 {lab=SD}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l36_0 sig_type=std_logic lab=SD}
N -20 2340 -80 2340 {lab=G1}
C {devices/lab_pin.sym} -80 2340 0 0 {name=l36_1 sig_type=std_logic lab=G1}
N 20 2370 20 2410 {lab=MD}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l36_2 sig_type=std_logic lab=MD}
N 20 2340 130 2340 {lab=VSS}
C {devices/lab_pin.sym} 130 2340 0 1 {name=l36_3 sig_type=std_logic lab=VSS}
T {VDSsat near 0.1 V at 10 uA} -80 2435 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2340 0 0 {name=MP1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=6u
l=4u}
N 660 2310 660 2270 {lab=ISNK}
C {devices/lab_pin.sym} 660 2270 0 0 {name=l37_0 sig_type=std_logic lab=ISNK}
N 620 2340 560 2340 {lab=VPROT}
C {devices/lab_pin.sym} 560 2340 0 0 {name=l37_1 sig_type=std_logic lab=VPROT}
N 660 2370 660 2410 {lab=SD}
C {devices/lab_pin.sym} 660 2410 0 1 {name=l37_2 sig_type=std_logic lab=SD}
N 660 2340 770 2340 {lab=VSS}
C {devices/lab_pin.sym} 770 2340 0 1 {name=l37_3 sig_type=std_logic lab=VSS}
T {VGS near 1.45 V at 10 uA} 560 2435 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2340 0 0 {name=MTAIL
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=16u
l=4u}
N 1300 2370 1300 2410 {lab=TAIL}
C {devices/lab_pin.sym} 1300 2410 0 1 {name=l38_0 sig_type=std_logic lab=TAIL}
N 1260 2340 1200 2340 {lab=VBP}
C {devices/lab_pin.sym} 1200 2340 0 0 {name=l38_1 sig_type=std_logic lab=VBP}
N 1300 2310 1300 2270 {lab=VDD}
C {devices/lab_pin.sym} 1300 2270 0 0 {name=l38_2 sig_type=std_logic lab=VDD}
N 1300 2340 1410 2340 {lab=VDD}
C {devices/lab_pin.sym} 1410 2340 0 1 {name=l38_3 sig_type=std_logic lab=VDD}
T {tail 5 uA, VBP copy} 1200 2435 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2340 0 0 {name=MINF
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
N 1940 2370 1940 2410 {lab=ON}
C {devices/lab_pin.sym} 1940 2410 0 1 {name=l39_0 sig_type=std_logic lab=ON}
N 1900 2340 1840 2340 {lab=MD}
C {devices/lab_pin.sym} 1840 2340 0 0 {name=l39_1 sig_type=std_logic lab=MD}
N 1940 2310 1940 2270 {lab=TAIL}
C {devices/lab_pin.sym} 1940 2270 0 0 {name=l39_2 sig_type=std_logic lab=TAIL}
N 1940 2340 2050 2340 {lab=TAIL}
C {devices/lab_pin.sym} 2050 2340 0 1 {name=l39_3 sig_type=std_logic lab=TAIL}
T {gm near 17 uS sets unity gain} 1840 2435 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MINR
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=10u
l=4u}
N 20 2630 20 2670 {lab=OND}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l40_0 sig_type=std_logic lab=OND}
N -20 2600 -80 2600 {lab=IREF}
C {devices/lab_pin.sym} -80 2600 0 0 {name=l40_1 sig_type=std_logic lab=IREF}
N 20 2570 20 2530 {lab=TAIL}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l40_2 sig_type=std_logic lab=TAIL}
N 20 2600 130 2600 {lab=TAIL}
C {devices/lab_pin.sym} 130 2600 0 1 {name=l40_3 sig_type=std_logic lab=TAIL}
T {matches MINF} -80 2695 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2600 0 0 {name=MSKO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
N 660 2570 660 2530 {lab=ON}
C {devices/lab_pin.sym} 660 2530 0 0 {name=l41_0 sig_type=std_logic lab=ON}
N 620 2600 560 2600 {lab=VBN}
C {devices/lab_pin.sym} 560 2600 0 0 {name=l41_1 sig_type=std_logic lab=VBN}
N 660 2630 660 2670 {lab=VSS}
C {devices/lab_pin.sym} 660 2670 0 1 {name=l41_2 sig_type=std_logic lab=VSS}
N 660 2600 770 2600 {lab=VSS}
C {devices/lab_pin.sym} 770 2600 0 1 {name=l41_3 sig_type=std_logic lab=VSS}
T {folding sink 5 uA, VBN copy} 560 2695 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2600 0 0 {name=MSKD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=4u}
N 1300 2570 1300 2530 {lab=OND}
C {devices/lab_pin.sym} 1300 2530 0 0 {name=l42_0 sig_type=std_logic lab=OND}
N 1260 2600 1200 2600 {lab=VBN}
C {devices/lab_pin.sym} 1200 2600 0 0 {name=l42_1 sig_type=std_logic lab=VBN}
N 1300 2630 1300 2670 {lab=VSS}
C {devices/lab_pin.sym} 1300 2670 0 1 {name=l42_2 sig_type=std_logic lab=VSS}
N 1300 2600 1410 2600 {lab=VSS}
C {devices/lab_pin.sym} 1410 2600 0 1 {name=l42_3 sig_type=std_logic lab=VSS}
T {folding sink 5 uA, VBN copy} 1200 2695 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2600 0 0 {name=MNCO
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
N 1940 2570 1940 2530 {lab=G1}
C {devices/lab_pin.sym} 1940 2530 0 0 {name=l43_0 sig_type=std_logic lab=G1}
N 1900 2600 1840 2600 {lab=VCN}
C {devices/lab_pin.sym} 1840 2600 0 0 {name=l43_1 sig_type=std_logic lab=VCN}
N 1940 2630 1940 2670 {lab=ON}
C {devices/lab_pin.sym} 1940 2670 0 1 {name=l43_2 sig_type=std_logic lab=ON}
N 1940 2600 2050 2600 {lab=VSS}
C {devices/lab_pin.sym} 2050 2600 0 1 {name=l43_3 sig_type=std_logic lab=VSS}
T {VDSsat near 0.12 V at 2.5 uA} 1840 2695 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MNCD
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=10u
l=2u}
N 20 2830 20 2790 {lab=MIR}
C {devices/lab_pin.sym} 20 2790 0 0 {name=l44_0 sig_type=std_logic lab=MIR}
N -20 2860 -80 2860 {lab=VCN}
C {devices/lab_pin.sym} -80 2860 0 0 {name=l44_1 sig_type=std_logic lab=VCN}
N 20 2890 20 2930 {lab=OND}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l44_2 sig_type=std_logic lab=OND}
N 20 2860 130 2860 {lab=VSS}
C {devices/lab_pin.sym} 130 2860 0 1 {name=l44_3 sig_type=std_logic lab=VSS}
T {matches MNCO} -80 2955 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2860 0 0 {name=MPCO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
N 660 2890 660 2930 {lab=G1}
C {devices/lab_pin.sym} 660 2930 0 1 {name=l45_0 sig_type=std_logic lab=G1}
N 620 2860 560 2860 {lab=VCP}
C {devices/lab_pin.sym} 560 2860 0 0 {name=l45_1 sig_type=std_logic lab=VCP}
N 660 2830 660 2790 {lab=OP}
C {devices/lab_pin.sym} 660 2790 0 0 {name=l45_2 sig_type=std_logic lab=OP}
N 660 2860 770 2860 {lab=VDD}
C {devices/lab_pin.sym} 770 2860 0 1 {name=l45_3 sig_type=std_logic lab=VDD}
T {VDSsat near 0.12 V at 2.5 uA} 560 2955 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2860 0 0 {name=MPCD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
N 1300 2890 1300 2930 {lab=MIR}
C {devices/lab_pin.sym} 1300 2930 0 1 {name=l46_0 sig_type=std_logic lab=MIR}
N 1260 2860 1200 2860 {lab=VCP}
C {devices/lab_pin.sym} 1200 2860 0 0 {name=l46_1 sig_type=std_logic lab=VCP}
N 1300 2830 1300 2790 {lab=OPD}
C {devices/lab_pin.sym} 1300 2790 0 0 {name=l46_2 sig_type=std_logic lab=OPD}
N 1300 2860 1410 2860 {lab=VDD}
C {devices/lab_pin.sym} 1410 2860 0 1 {name=l46_3 sig_type=std_logic lab=VDD}
T {matches MPCO} 1200 2955 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2860 0 0 {name=MPTO
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
N 1940 2890 1940 2930 {lab=OP}
C {devices/lab_pin.sym} 1940 2930 0 1 {name=l47_0 sig_type=std_logic lab=OP}
N 1900 2860 1840 2860 {lab=MIR}
C {devices/lab_pin.sym} 1840 2860 0 0 {name=l47_1 sig_type=std_logic lab=MIR}
N 1940 2830 1940 2790 {lab=VDD}
C {devices/lab_pin.sym} 1940 2790 0 0 {name=l47_2 sig_type=std_logic lab=VDD}
N 1940 2860 2050 2860 {lab=VDD}
C {devices/lab_pin.sym} 2050 2860 0 1 {name=l47_3 sig_type=std_logic lab=VDD}
T {VDSsat near 0.12 V at 2.5 uA} 1840 2955 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3120 0 0 {name=MPTD
model=sg13_hv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=2u}
N 20 3150 20 3190 {lab=OPD}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l48_0 sig_type=std_logic lab=OPD}
N -20 3120 -80 3120 {lab=MIR}
C {devices/lab_pin.sym} -80 3120 0 0 {name=l48_1 sig_type=std_logic lab=MIR}
N 20 3090 20 3050 {lab=VDD}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l48_2 sig_type=std_logic lab=VDD}
N 20 3120 130 3120 {lab=VDD}
C {devices/lab_pin.sym} 130 3120 0 1 {name=l48_3 sig_type=std_logic lab=VDD}
T {matches MPTO} -80 3215 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 640 3120 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=31.6u
l=31.6u}
N 640 3090 640 3050 {lab=G1}
C {devices/lab_pin.sym} 640 3050 0 0 {name=l49_0 sig_type=std_logic lab=G1}
N 640 3150 640 3190 {lab=VSS}
C {devices/lab_pin.sym} 640 3190 0 1 {name=l49_1 sig_type=std_logic lab=VSS}
T {dominant pole, 1.5 pF} 560 3215 0 0 0.25 0.25 {layer=4}
