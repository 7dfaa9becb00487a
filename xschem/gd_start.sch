v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start-up and power-down} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=EN sim_pinnumber=3}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=ENI sim_pinnumber=4}
C {devices/opin.sym} -300 160 0 0 {name=p4 lab=ENB sim_pinnumber=5}
C {devices/opin.sym} -300 200 0 0 {name=p5 lab=VPROT sim_pinnumber=6}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=GCOL sim_pinnumber=7}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=GUP sim_pinnumber=8}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=GDN sim_pinnumber=9}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=G1 sim_pinnumber=10}
C {devices/iopin.sym} -300 400 0 0 {name=p10 lab=G2 sim_pinnumber=11}
C {devices/iopin.sym} -300 440 0 0 {name=p11 lab=G3 sim_pinnumber=12}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNENB
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.45u}
N 20 -30 20 -70 {lab=ENB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l0_0 sig_type=std_logic lab=ENB}
N -20 0 -80 0 {lab=EN}
C {devices/lab_pin.sym} -80 0 0 0 {name=l0_1 sig_type=std_logic lab=EN}
N 20 30 20 70 {lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l0_2 sig_type=std_logic lab=VSS}
N 20 0 130 0 {lab=VSS}
C {devices/lab_pin.sym} 130 0 0 1 {name=l0_3 sig_type=std_logic lab=VSS}
T {minimum length, light load} -80 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPENB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.4u}
N 660 30 660 70 {lab=ENB}
C {devices/lab_pin.sym} 660 70 0 1 {name=l1_0 sig_type=std_logic lab=ENB}
N 620 0 560 0 {lab=EN}
C {devices/lab_pin.sym} 560 0 0 0 {name=l1_1 sig_type=std_logic lab=EN}
N 660 -30 660 -70 {lab=VDD}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l1_2 sig_type=std_logic lab=VDD}
N 660 0 770 0 {lab=VDD}
C {devices/lab_pin.sym} 770 0 0 1 {name=l1_3 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 560 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MNENI
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.45u}
N 1300 -30 1300 -70 {lab=ENI}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l2_0 sig_type=std_logic lab=ENI}
N 1260 0 1200 0 {lab=ENB}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l2_1 sig_type=std_logic lab=ENB}
N 1300 30 1300 70 {lab=VSS}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l2_2 sig_type=std_logic lab=VSS}
N 1300 0 1410 0 {lab=VSS}
C {devices/lab_pin.sym} 1410 0 0 1 {name=l2_3 sig_type=std_logic lab=VSS}
T {drives the bias enable and GUP hold} 1200 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MPENI
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.4u}
N 1940 30 1940 70 {lab=ENI}
C {devices/lab_pin.sym} 1940 70 0 1 {name=l3_0 sig_type=std_logic lab=ENI}
N 1900 0 1840 0 {lab=ENB}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l3_1 sig_type=std_logic lab=ENB}
N 1940 -30 1940 -70 {lab=VDD}
C {devices/lab_pin.sym} 1940 -70 0 0 {name=l3_2 sig_type=std_logic lab=VDD}
N 1940 0 2050 0 {lab=VDD}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l3_3 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 1840 95 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNPROT
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.45u}
N 20 230 20 190 {lab=VPROT}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_0 sig_type=std_logic lab=VPROT}
N -20 260 -80 260 {lab=ENB}
C {devices/lab_pin.sym} -80 260 0 0 {name=l4_1 sig_type=std_logic lab=ENB}
N 20 290 20 330 {lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l4_2 sig_type=std_logic lab=VSS}
N 20 260 130 260 {lab=VSS}
C {devices/lab_pin.sym} 130 260 0 1 {name=l4_3 sig_type=std_logic lab=VSS}
T {drives five protection gates} -80 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=MPPROT
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.4u}
N 660 290 660 330 {lab=VPROT}
C {devices/lab_pin.sym} 660 330 0 1 {name=l5_0 sig_type=std_logic lab=VPROT}
N 620 260 560 260 {lab=ENB}
C {devices/lab_pin.sym} 560 260 0 0 {name=l5_1 sig_type=std_logic lab=ENB}
N 660 230 660 190 {lab=VDD}
C {devices/lab_pin.sym} 660 190 0 0 {name=l5_2 sig_type=std_logic lab=VDD}
N 660 260 770 260 {lab=VDD}
C {devices/lab_pin.sym} 770 260 0 1 {name=l5_3 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 560 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MOFFGCOL
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
N 1300 230 1300 190 {lab=GCOL}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l6_0 sig_type=std_logic lab=GCOL}
N 1260 260 1200 260 {lab=ENB}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l6_1 sig_type=std_logic lab=ENB}
N 1300 290 1300 330 {lab=VSS}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l6_2 sig_type=std_logic lab=VSS}
N 1300 260 1410 260 {lab=VSS}
C {devices/lab_pin.sym} 1410 260 0 1 {name=l6_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 1200 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 260 0 0 {name=MOFFGDN
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
N 1940 230 1940 190 {lab=GDN}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l7_0 sig_type=std_logic lab=GDN}
N 1900 260 1840 260 {lab=ENB}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l7_1 sig_type=std_logic lab=ENB}
N 1940 290 1940 330 {lab=VSS}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l7_2 sig_type=std_logic lab=VSS}
N 1940 260 2050 260 {lab=VSS}
C {devices/lab_pin.sym} 2050 260 0 1 {name=l7_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 1840 355 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MOFFG1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
N 20 490 20 450 {lab=G1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l8_0 sig_type=std_logic lab=G1}
N -20 520 -80 520 {lab=ENB}
C {devices/lab_pin.sym} -80 520 0 0 {name=l8_1 sig_type=std_logic lab=ENB}
N 20 550 20 590 {lab=VSS}
C {devices/lab_pin.sym} 20 590 0 1 {name=l8_2 sig_type=std_logic lab=VSS}
N 20 520 130 520 {lab=VSS}
C {devices/lab_pin.sym} 130 520 0 1 {name=l8_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} -80 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MOFFG2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
N 660 490 660 450 {lab=G2}
C {devices/lab_pin.sym} 660 450 0 0 {name=l9_0 sig_type=std_logic lab=G2}
N 620 520 560 520 {lab=ENB}
C {devices/lab_pin.sym} 560 520 0 0 {name=l9_1 sig_type=std_logic lab=ENB}
N 660 550 660 590 {lab=VSS}
C {devices/lab_pin.sym} 660 590 0 1 {name=l9_2 sig_type=std_logic lab=VSS}
N 660 520 770 520 {lab=VSS}
C {devices/lab_pin.sym} 770 520 0 1 {name=l9_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 560 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MOFFG3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
N 1300 490 1300 450 {lab=G3}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l10_0 sig_type=std_logic lab=G3}
N 1260 520 1200 520 {lab=ENB}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l10_1 sig_type=std_logic lab=ENB}
N 1300 550 1300 590 {lab=VSS}
C {devices/lab_pin.sym} 1300 590 0 1 {name=l10_2 sig_type=std_logic lab=VSS}
N 1300 520 1410 520 {lab=VSS}
C {devices/lab_pin.sym} 1410 520 0 1 {name=l10_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 1200 615 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 520 0 0 {name=MOFFGUP
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
N 1940 550 1940 590 {lab=GUP}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l11_0 sig_type=std_logic lab=GUP}
N 1900 520 1840 520 {lab=ENI}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l11_1 sig_type=std_logic lab=ENI}
N 1940 490 1940 450 {lab=VDD}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l11_2 sig_type=std_logic lab=VDD}
N 1940 520 2050 520 {lab=VDD}
C {devices/lab_pin.sym} 2050 520 0 1 {name=l11_3 sig_type=std_logic lab=VDD}
T {long, so its leakage into the amplifier output stays low at 125 C} 1840 615 0 0 0.25 0.25 {layer=4}
C {devices/capa.sym} 0 780 0 0 {name=CWPROT
m=1
value=100f}
N 0 750 0 710 {lab=VPROT}
C {devices/lab_pin.sym} 0 710 0 0 {name=l12_0 sig_type=std_logic lab=VPROT}
N 0 810 0 850 {lab=VSS}
C {devices/lab_pin.sym} 0 850 0 1 {name=l12_1 sig_type=std_logic lab=VSS}
T {estimated wire load, runs to five cells} -80 875 0 0 0.25 0.25 {layer=4}
C {devices/capa.sym} 640 780 0 0 {name=CWENB
m=1
value=50f}
N 640 750 640 710 {lab=ENB}
C {devices/lab_pin.sym} 640 710 0 0 {name=l13_0 sig_type=std_logic lab=ENB}
N 640 810 640 850 {lab=VSS}
C {devices/lab_pin.sym} 640 850 0 1 {name=l13_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 560 875 0 0 0.25 0.25 {layer=4}
C {devices/capa.sym} 1280 780 0 0 {name=CWENI
m=1
value=50f}
N 1280 750 1280 710 {lab=ENI}
C {devices/lab_pin.sym} 1280 710 0 0 {name=l14_0 sig_type=std_logic lab=ENI}
N 1280 810 1280 850 {lab=VSS}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l14_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1200 875 0 0 0.25 0.25 {layer=4}
