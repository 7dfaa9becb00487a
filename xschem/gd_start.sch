v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Start-up and power-down} -200 -380 0 0 0.5 0.5 {}
T {EN buffer} -100 -200 0 0 0.3 0.3 {}
T {VPROT filter} 1640 -300 0 0 0.3 0.3 {}
T {2.25 MOhm each, so that
with C1 and C2 VPROT keeps
about 1% of the VDD ripple
at 1 MHz} 1760 20 0 0 0.2 0.2 {layer=4}
T {drawn under R1 and R2} 1920 110 0 0 0.2 0.2 {layer=4}
T {wide, so that VPROT follows
a VDD ramp to within one
threshold} 1960 -60 0 0 0.2 0.2 {layer=4}
T {twice the NMOS width} 95 -120 0 0 0.2 0.2 {layer=4}
T {minimum length,
light load} 30 140 0 0 0.2 0.2 {layer=4}
T {hold every series device off while disabled} 320 -200 0 0 0.3 0.3 {}
T {long, so its leakage into
the amplifier output
stays low at 125 C} 430 142 0 0 0.2 0.2 {layer=4}
T {long, so its leakage into
the amplifier output
stays low at 125 C} 650 142 0 0 0.2 0.2 {layer=4}
T {long, so its leakage into
the amplifier output
stays low at 125 C} 870 142 0 0 0.2 0.2 {layer=4}
T {long, so its leakage into
the amplifier output
stays low at 125 C} 1090 142 0 0 0.2 0.2 {layer=4}
T {long, so its leakage into
the amplifier output
stays low at 125 C} 1310 142 0 0 0.2 0.2 {layer=4}
T {twice the NMOS width} 1675 -150 0 0 0.2 0.2 {layer=4}
T {drives the
VPROT filter} 1610 140 0 0 0.2 0.2 {layer=4}
T {twice the NMOS width} 2295 -120 0 0 0.2 0.2 {layer=4}
T {drives the bias enable
and GUP hold} 2030 140 0 0 0.2 0.2 {layer=4}
T {long, so its leakage into
the amplifier output
stays low at 125 C} 2440 -130 0 0 0.2 0.2 {layer=4}
N 20 -100 20 -130 {lab=VDD}
N 20 -130 20 -240 {lab=VDD}
N 20 100 20 130 {lab=VSS}
N 20 130 20 240 {lab=VSS}
N 20 -70 20 0 {lab=ENB}
N 20 0 20 70 {lab=ENB}
N -20 -100 -40 -100 {lab=EN}
N -40 -100 -40 0 {lab=EN}
N -40 0 -40 100 {lab=EN}
N -40 100 -20 100 {lab=EN}
N -160 0 -40 0 {lab=EN}
N 20 0 80 0 {lab=ENB}
N 80 0 80 -40 {lab=ENB}
N 80 -40 120 -40 {lab=ENB}
N 380 100 340 100 {lab=ENB}
N 340 100 340 0 {lab=ENB}
N 420 100 420 130 {lab=VSS}
N 420 130 420 240 {lab=VSS}
N 420 70 420 40 {lab=GCOL}
N 600 100 560 100 {lab=ENB}
N 560 100 560 0 {lab=ENB}
N 640 100 640 130 {lab=VSS}
N 640 130 640 240 {lab=VSS}
N 640 70 640 40 {lab=GDN}
N 820 100 780 100 {lab=ENB}
N 780 100 780 0 {lab=ENB}
N 860 100 860 130 {lab=VSS}
N 860 130 860 240 {lab=VSS}
N 860 70 860 40 {lab=G1}
N 1040 100 1000 100 {lab=ENB}
N 1000 100 1000 0 {lab=ENB}
N 1080 100 1080 130 {lab=VSS}
N 1080 130 1080 240 {lab=VSS}
N 1080 70 1080 40 {lab=G2}
N 1260 100 1220 100 {lab=ENB}
N 1220 100 1220 0 {lab=ENB}
N 1300 100 1300 130 {lab=VSS}
N 1300 130 1300 240 {lab=VSS}
N 1300 70 1300 40 {lab=G3}
N 1600 -100 1600 -130 {lab=VDD}
N 1600 -130 1600 -240 {lab=VDD}
N 1600 100 1600 130 {lab=VSS}
N 1600 130 1600 240 {lab=VSS}
N 1600 -70 1600 0 {lab=DRIVE}
N 1600 0 1600 70 {lab=DRIVE}
N 1560 -100 1540 -100 {lab=ENB}
N 1540 -100 1540 0 {lab=ENB}
N 1540 0 1540 100 {lab=ENB}
N 1540 100 1560 100 {lab=ENB}
N 80 0 200 0 {lab=ENB}
N 200 0 340 0 {lab=ENB}
N 340 0 560 0 {lab=ENB}
N 560 0 780 0 {lab=ENB}
N 780 0 1000 0 {lab=ENB}
N 1000 0 1220 0 {lab=ENB}
N 1220 0 1480 0 {lab=ENB}
N 1480 0 1540 0 {lab=ENB}
N 1480 0 1480 -180 {lab=ENB}
N 1480 -180 2160 -180 {lab=ENB}
N 2160 -180 2160 -100 {lab=ENB}
N 2220 -100 2220 -130 {lab=VDD}
N 2220 -130 2220 -240 {lab=VDD}
N 2220 100 2220 130 {lab=VSS}
N 2220 130 2220 240 {lab=VSS}
N 2220 -70 2220 0 {lab=ENI}
N 2220 0 2220 70 {lab=ENI}
N 2180 -100 2160 -100 {lab=ENB}
N 2160 -100 2160 0 {lab=ENB}
N 2160 0 2160 100 {lab=ENB}
N 2160 100 2180 100 {lab=ENB}
N 2220 0 2380 0 {lab=ENI}
N 2380 0 2500 0 {lab=ENI}
N 2500 0 2620 0 {lab=ENI}
N 2500 0 2500 -100 {lab=ENI}
N 2500 -100 2520 -100 {lab=ENI}
N 2560 -100 2560 -130 {lab=VDD}
N 2560 -130 2560 -240 {lab=VDD}
N 2560 -70 2560 -40 {lab=GUP}
N -200 -240 20 -240 {lab=VDD}
N 20 -240 1600 -240 {lab=VDD}
N 1600 -240 1930 -240 {lab=VDD}
N 1930 -240 2220 -240 {lab=VDD}
N 2220 -240 2560 -240 {lab=VDD}
N -200 240 20 240 {lab=VSS}
N 20 240 200 240 {lab=VSS}
N 200 240 420 240 {lab=VSS}
N 420 240 640 240 {lab=VSS}
N 640 240 860 240 {lab=VSS}
N 860 240 1080 240 {lab=VSS}
N 1080 240 1300 240 {lab=VSS}
N 1300 240 1600 240 {lab=VSS}
N 1600 240 1740 240 {lab=VSS}
N 1740 240 1900 240 {lab=VSS}
N 1900 240 2220 240 {lab=VSS}
N 1600 0 1620 0 {lab=DRIVE}
N 1620 0 1640 0 {lab=DRIVE}
N 1620 -160 1620 0 {lab=DRIVE}
N 1620 -160 1900 -160 {lab=DRIVE}
N 1900 -160 1900 -130 {lab=DRIVE}
N 1700 0 1740 0 {lab=MIDDLE}
N 1740 0 1770 0 {lab=MIDDLE}
N 1770 0 1800 0 {lab=MIDDLE}
N 1740 0 1740 150 {lab=MIDDLE}
N 1770 -100 1770 0 {lab=MIDDLE}
N 1770 -100 1860 -100 {lab=MIDDLE}
N 1740 210 1740 240 {lab=VSS}
N 1860 0 1900 0 {lab=VPROT}
N 1900 0 1980 0 {lab=VPROT}
N 1900 -70 1900 0 {lab=VPROT}
N 1900 0 1900 150 {lab=VPROT}
N 1900 210 1900 240 {lab=VSS}
N 1900 -100 1930 -100 {lab=VDD}
N 1930 -240 1930 -100 {lab=VDD}
C {devices/iopin.sym} -200 -240 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 240 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=EN sim_pinnumber=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPENB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNENB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/opin.sym} 120 -40 0 0 {name=p4 lab=ENB sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MOFFGCOL
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/iopin.sym} 420 40 0 0 {name=p5 lab=GCOL sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MOFFGDN
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/iopin.sym} 640 40 0 0 {name=p6 lab=GDN sim_pinnumber=9}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MOFFG1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/iopin.sym} 860 40 0 0 {name=p7 lab=G1 sim_pinnumber=10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 100 0 0 {name=MOFFG2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/iopin.sym} 1080 40 0 0 {name=p8 lab=G2 sim_pinnumber=11}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 0 0 {name=MOFFG3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/iopin.sym} 1300 40 0 0 {name=p9 lab=G3 sim_pinnumber=12}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -100 0 0 {name=MPPROT
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 100 0 0 {name=MNPROT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -100 0 0 {name=MPENI
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MNENI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/opin.sym} 2620 0 0 0 {name=p11 lab=ENI sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -100 0 0 {name=MOFFGUP
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/iopin.sym} 2560 -40 0 0 {name=p12 lab=GUP sim_pinnumber=8}
C {sg13g2_pr/rhigh.sym} 1670 0 3 0 {name=R1
w=0.5e-6
l=21e-6
model=rhigh
body=VSS
spiceprefix=X
b=31
m=1
value=2.25M
}
C {sg13g2_pr/rhigh.sym} 1830 0 3 0 {name=R2
w=0.5e-6
l=21e-6
model=rhigh
body=VSS
spiceprefix=X
b=31
m=1
value=2.25M
}
C {sg13g2_pr/cap_cmim.sym} 1740 180 0 0 {name=C1
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 180 0 0 {name=C2
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -100 0 0 {name=MPBYPASS
l=0.5u
w=20u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 1620 -60 0 0 {name=l1 sig_type=std_logic lab=DRIVE}
C {devices/lab_wire.sym} 1720 0 0 0 {name=l2 sig_type=std_logic lab=MIDDLE}
C {devices/opin.sym} 1980 0 0 0 {name=p10 lab=VPROT sim_pinnumber=6}
