v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Matched unit array} -300 -200 0 0 0.6 0.6 {}
T {unit U: three 30u/10u devices in series, L_eff 30 um,
about 0.25% sigma a unit at 2.5 uA} -300 -120 0 0 0.25 0.25 {layer=8}
T {every group is a count of U on VGN (IREF), so each ratio is a count of identical units} -300 -60 0 0 0.25 0.25 {layer=8}
T {diode, 8 units, takes the reference} 20 120 0 0 0.2 0.2 {layer=8}
T {ISNK20 copy, 8 units} 320 120 0 0 0.2 0.2 {layer=8}
T {column copy for the up mirror, 8 units} 620 120 0 0 0.2 0.2 {layer=8}
T {ISNK10 copy, 4 units} 920 120 0 0 0.2 0.2 {layer=8}
T {ISNK5 copy, 2 units} 1220 120 0 0 0.2 0.2 {layer=8}
T {ISNK2P5 copy, 1 unit} 1520 120 0 0 0.2 0.2 {layer=8}
T {dummy units, 4 in the grid and one at each row end} 1870 120 0 0 0.2 0.2 {layer=8}
T {edge dummies above and below every column} 2170 120 0 0 0.2 0.2 {layer=8}
N 0 170 60 170 {}
N -100 170 -40 170 {}
N 0 290 60 290 {}
N -100 290 -40 290 {}
N 0 410 60 410 {}
N -100 410 -40 410 {}
N 0 200 0 260 {}
N 0 320 0 380 {}
N -100 170 -100 290 {}
N -100 290 -100 410 {}
N 60 170 60 290 {}
N 60 290 60 410 {}
N 0 440 0 500 {}
N 60 410 60 500 {}
N -100 80 -100 110 {}
N -100 110 -100 170 {}
N 0 140 0 110 {}
N 0 110 -100 110 {}
N 300 170 360 170 {}
N 200 170 260 170 {}
N 300 290 360 290 {}
N 200 290 260 290 {}
N 300 410 360 410 {}
N 200 410 260 410 {}
N 300 200 300 260 {}
N 300 320 300 380 {}
N 200 170 200 290 {}
N 200 290 200 410 {}
N 360 170 360 290 {}
N 360 290 360 410 {}
N 300 440 300 500 {}
N 360 410 360 500 {}
N 200 80 200 170 {}
N 300 140 300 20 {}
N 600 170 660 170 {}
N 500 170 560 170 {}
N 600 290 660 290 {}
N 500 290 560 290 {}
N 600 410 660 410 {}
N 500 410 560 410 {}
N 600 200 600 260 {}
N 600 320 600 380 {}
N 500 170 500 290 {}
N 500 290 500 410 {}
N 660 170 660 290 {}
N 660 290 660 410 {}
N 600 440 600 500 {}
N 660 410 660 500 {}
N 500 80 500 170 {}
N 600 140 600 20 {}
N 900 170 960 170 {}
N 800 170 860 170 {}
N 900 290 960 290 {}
N 800 290 860 290 {}
N 900 410 960 410 {}
N 800 410 860 410 {}
N 900 200 900 260 {}
N 900 320 900 380 {}
N 800 170 800 290 {}
N 800 290 800 410 {}
N 960 170 960 290 {}
N 960 290 960 410 {}
N 900 440 900 500 {}
N 960 410 960 500 {}
N 800 80 800 170 {}
N 900 140 900 20 {}
N 1200 170 1260 170 {}
N 1100 170 1160 170 {}
N 1200 290 1260 290 {}
N 1100 290 1160 290 {}
N 1200 410 1260 410 {}
N 1100 410 1160 410 {}
N 1200 200 1200 260 {}
N 1200 320 1200 380 {}
N 1100 170 1100 290 {}
N 1100 290 1100 410 {}
N 1260 170 1260 290 {}
N 1260 290 1260 410 {}
N 1200 440 1200 500 {}
N 1260 410 1260 500 {}
N 1100 80 1100 170 {}
N 1200 140 1200 20 {}
N 1500 170 1560 170 {}
N 1400 170 1460 170 {}
N 1500 290 1560 290 {}
N 1400 290 1460 290 {}
N 1500 410 1560 410 {}
N 1400 410 1460 410 {}
N 1500 200 1500 260 {}
N 1500 320 1500 380 {}
N 1400 170 1400 290 {}
N 1400 290 1400 410 {}
N 1560 170 1560 290 {}
N 1560 290 1560 410 {}
N 1500 440 1500 500 {}
N 1560 410 1560 500 {}
N 1400 80 1400 170 {}
N 1500 140 1500 20 {}
N 1800 170 1860 170 {}
N 1700 170 1760 170 {}
N 1800 290 1860 290 {}
N 1700 290 1760 290 {}
N 1800 410 1860 410 {}
N 1700 410 1760 410 {}
N 1800 200 1800 260 {}
N 1800 320 1800 380 {}
N 1700 170 1700 290 {}
N 1700 290 1700 410 {}
N 1860 170 1860 290 {}
N 1860 290 1860 410 {}
N 1800 440 1800 500 {}
N 1860 410 1860 500 {}
N 1700 410 1700 500 {}
N 1800 140 1800 120 {}
N 1800 120 1860 120 {}
N 1860 120 1860 170 {}
N 2100 170 2160 170 {}
N 2000 170 2060 170 {}
N 2100 200 2100 500 {}
N 2160 170 2160 500 {}
N 2000 170 2000 500 {}
N 2100 140 2100 120 {}
N 2100 120 2160 120 {}
N 2160 120 2160 170 {}
N -300 80 -100 80 {}
N -100 80 200 80 {}
N 200 80 500 80 {}
N 500 80 800 80 {}
N 800 80 1100 80 {}
N 1100 80 1400 80 {}
N -300 500 0 500 {}
N 0 500 60 500 {}
N 60 500 300 500 {}
N 300 500 360 500 {}
N 360 500 600 500 {}
N 600 500 660 500 {}
N 660 500 900 500 {}
N 900 500 960 500 {}
N 960 500 1200 500 {}
N 1200 500 1260 500 {}
N 1260 500 1500 500 {}
N 1500 500 1560 500 {}
N 1560 500 1700 500 {}
N 1700 500 1800 500 {}
N 1800 500 1860 500 {}
N 1860 500 2000 500 {}
N 2000 500 2100 500 {}
N 2100 500 2160 500 {}
C {devices/iopin.sym} -300 80 0 1 {name=p1 lab=IREF sim_pinnumber=1}
C {devices/iopin.sym} 300 20 3 0 {name=p2 lab=MDM sim_pinnumber=3}
C {devices/iopin.sym} 600 20 3 0 {name=p3 lab=MDC sim_pinnumber=2}
C {devices/iopin.sym} 900 20 3 0 {name=p4 lab=MD1 sim_pinnumber=4}
C {devices/iopin.sym} 1200 20 3 0 {name=p5 lab=MD2 sim_pinnumber=5}
C {devices/iopin.sym} 1500 20 3 0 {name=p6 lab=MD3 sim_pinnumber=6}
C {devices/iopin.sym} -300 500 0 1 {name=p8 lab=VSS sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 170 0 0 {name=MNR[1:8]A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 290 0 0 {name=MNR[1:8]B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 410 0 0 {name=MNR[1:8]C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 0 245 0 1 {name=l0 sig_type=std_logic lab=MNR[1:8]_1}
C {devices/lab_wire.sym} 0 365 0 1 {name=l1 sig_type=std_logic lab=MNR[1:8]_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 170 0 0 {name=MNM[1:8]A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 290 0 0 {name=MNM[1:8]B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 410 0 0 {name=MNM[1:8]C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 300 245 0 1 {name=l2 sig_type=std_logic lab=MNM[1:8]_1}
C {devices/lab_wire.sym} 300 365 0 1 {name=l3 sig_type=std_logic lab=MNM[1:8]_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 170 0 0 {name=MNC[1:8]A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 290 0 0 {name=MNC[1:8]B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 410 0 0 {name=MNC[1:8]C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 600 245 0 1 {name=l4 sig_type=std_logic lab=MNC[1:8]_1}
C {devices/lab_wire.sym} 600 365 0 1 {name=l5 sig_type=std_logic lab=MNC[1:8]_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 170 0 0 {name=MH1[1:4]A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 290 0 0 {name=MH1[1:4]B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 410 0 0 {name=MH1[1:4]C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 900 245 0 1 {name=l6 sig_type=std_logic lab=MH1[1:4]_1}
C {devices/lab_wire.sym} 900 365 0 1 {name=l7 sig_type=std_logic lab=MH1[1:4]_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 170 0 0 {name=MH2[1:2]A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 290 0 0 {name=MH2[1:2]B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 410 0 0 {name=MH2[1:2]C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 1200 245 0 1 {name=l8 sig_type=std_logic lab=MH2[1:2]_1}
C {devices/lab_wire.sym} 1200 365 0 1 {name=l9 sig_type=std_logic lab=MH2[1:2]_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 170 0 0 {name=MH3A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 290 0 0 {name=MH3B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 410 0 0 {name=MH3C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 1500 245 0 1 {name=l10 sig_type=std_logic lab=MH3_1}
C {devices/lab_wire.sym} 1500 365 0 1 {name=l11 sig_type=std_logic lab=MH3_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 170 0 0 {name=MDUM[1:14]A
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 290 0 0 {name=MDUM[1:14]B
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 410 0 0 {name=MDUM[1:14]C
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
C {devices/lab_wire.sym} 1800 245 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1800 365 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 170 0 0 {name=MEDGE[1:18]
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=30u
l=10u}
