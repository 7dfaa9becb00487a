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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_0 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 sig_type=std_logic lab=VSS}
T {minimum length, light load} 60 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPENB
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.4u}
C {devices/lab_pin.sym} 540 30 0 0 {name=l1_0 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 500 0 0 1 {name=l1_1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l1_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l1_3 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 580 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNENI
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.45u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l2_0 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l2_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2_3 sig_type=std_logic lab=VSS}
T {drives the kick capacitors} 1100 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MPENI
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.4u}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l3_0 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l3_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l3_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l3_3 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 1620 40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNPROT
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.45u}
C {devices/lab_pin.sym} 20 130 0 0 {name=l4_0 sig_type=std_logic lab=VPROT}
C {devices/lab_pin.sym} -20 160 0 1 {name=l4_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 190 0 0 {name=l4_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4_3 sig_type=std_logic lab=VSS}
T {drives five protection gates} 60 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MPPROT
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.4u}
C {devices/lab_pin.sym} 540 190 0 0 {name=l5_0 sig_type=std_logic lab=VPROT}
C {devices/lab_pin.sym} 500 160 0 1 {name=l5_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 130 0 0 {name=l5_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 160 0 0 {name=l5_3 sig_type=std_logic lab=VDD}
T {twice the NMOS width} 580 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MOFFGCOL
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l6_0 sig_type=std_logic lab=GCOL}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l6_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l6_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l6_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 1100 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MOFFGDN
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {devices/lab_pin.sym} 1580 130 0 0 {name=l7_0 sig_type=std_logic lab=GDN}
C {devices/lab_pin.sym} 1540 160 0 1 {name=l7_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l7_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l7_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 1620 200 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MOFFG1
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {devices/lab_pin.sym} 20 290 0 0 {name=l8_0 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} -20 320 0 1 {name=l8_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 20 350 0 0 {name=l8_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 60 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MOFFG2
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {devices/lab_pin.sym} 540 290 0 0 {name=l9_0 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 500 320 0 1 {name=l9_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 350 0 0 {name=l9_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 320 0 0 {name=l9_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 580 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MOFFG3
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l10_0 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l10_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l10_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l10_3 sig_type=std_logic lab=VSS}
T {long, so its leakage into the amplifier output stays low at 125 C} 1100 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 320 0 0 {name=MOFFGUP
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=1u}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l11_0 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 1540 320 0 1 {name=l11_1 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l11_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l11_3 sig_type=std_logic lab=VDD}
T {long, so its leakage into the amplifier output stays low at 125 C} 1620 360 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CKGCOL
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {devices/lab_pin.sym} 0 450 0 0 {name=l12_0 sig_type=std_logic lab=GCOL}
C {devices/lab_pin.sym} 0 510 0 0 {name=l12_1 sig_type=std_logic lab=ENI}
T {smallest MIM, 74 fF, a tenth of a step against Cc} 60 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CKGDN
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {devices/lab_pin.sym} 520 450 0 0 {name=l13_0 sig_type=std_logic lab=GDN}
C {devices/lab_pin.sym} 520 510 0 0 {name=l13_1 sig_type=std_logic lab=ENI}
T {smallest MIM, 74 fF, a tenth of a step against Cc} 580 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=CKG1
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l14_0 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l14_1 sig_type=std_logic lab=ENI}
T {smallest MIM, 74 fF, a tenth of a step against Cc} 1100 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1560 480 0 0 {name=CKG2
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l15_0 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1560 510 0 0 {name=l15_1 sig_type=std_logic lab=ENI}
T {smallest MIM, 74 fF, a tenth of a step against Cc} 1620 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CKG3
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {devices/lab_pin.sym} 0 610 0 0 {name=l16_0 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 0 670 0 0 {name=l16_1 sig_type=std_logic lab=ENI}
T {smallest MIM, 74 fF, a tenth of a step against Cc} 60 680 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CKGUP
model=cap_cmim
spiceprefix=X
m=1
w=7u
l=7u}
C {devices/lab_pin.sym} 520 610 0 0 {name=l17_0 sig_type=std_logic lab=GUP}
C {devices/lab_pin.sym} 520 670 0 0 {name=l17_1 sig_type=std_logic lab=ENB}
T {smallest MIM, pulls GUP down as ENB falls} 580 680 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 640 0 0 {name=CWPROT
m=1
value=100f}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l18_0 sig_type=std_logic lab=VPROT}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l18_1 sig_type=std_logic lab=VSS}
T {estimated wire load, runs to five cells} 1100 680 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1560 640 0 0 {name=CWENB
m=1
value=50f}
C {devices/lab_pin.sym} 1560 610 0 0 {name=l19_0 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1560 670 0 0 {name=l19_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 1620 680 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 800 0 0 {name=CWENI
m=1
value=50f}
C {devices/lab_pin.sym} 0 770 0 0 {name=l20_0 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 0 830 0 0 {name=l20_1 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 840 0 0 0.2 0.2 {layer=4}
