v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Sunk loop isolation} -1100 -460 0 0 0.5 0.5 {}
T {protection gate filter} -1080 -200 0 0 0.3 0.3 {}
T {own bias line} -800 -380 0 0 0.3 0.3 {}
T {catch levels} -560 -380 0 0 0.3 0.3 {}
T {pin detector} -360 -380 0 0 0.3 0.3 {}
T {arm buffers} -200 -380 0 0 0.3 0.3 {}
T {catch follower gate} 100 -380 0 0 0.3 0.3 {}
T {switch control} 300 -380 0 0 0.3 0.3 {}
T {fast turn-off} 780 -380 0 0 0.3 0.3 {}
T {100 kOhm} -1000 -170 0 0 0.2 0.2 {layer=4}
T {with RPG, 1 pF
for 100 ns} -1110 100 0 0 0.2 0.2 {layer=4}
T {as MLP and MCT,
which copy its 1 uA} -760 -350 0 0 0.2 0.2 {layer=4}
T {0.5 pF to VDD} -620 -270 0 0 0.2 0.2 {layer=4}
T {a fifth of MBN
in gd_ref, 1 uA} -780 40 0 0 0.2 0.2 {layer=4}
T {1 uA into
the levels} -520 -350 0 0 0.2 0.2 {layer=4}
T {at the follower's
current density} -600 310 0 0 0.2 0.2 {layer=4}
T {2 um by 10 um sets LC
about 0.13 V above VGN} -600 350 0 0 0.2 0.2 {layer=4}
T {0.3 pF} -390 150 0 0 0.2 0.2 {layer=4}
T {short, with MDN
sets the trip point} -330 -350 0 0 0.2 0.2 {layer=4}
T {1 um2 of gate, because
its capacitance on the pin
turns supply ripple
into output current} -460 310 0 0 0.2 0.2 {layer=4}
T {minimum-length
buffers} -190 -350 0 0 0.2 0.2 {layer=4}
T {twice the
NMOS width} -30 -350 0 0 0.2 0.2 {layer=4}
T {0.4 by 20 um gives about 0.25 uA,
so the pin path closes
before the catch lets go} 100 310 0 0 0.2 0.2 {layer=4}
T {short switch} 180 -350 0 0 0.2 0.2 {layer=4}
T {1 uA tail
as MLP} 440 -350 0 0 0.2 0.2 {layer=4}
T {MC1 1.5 times MC2
for about 15 mV
towards off} 280 310 0 0 0.2 0.2 {layer=4}
T {MCN2 twice MCN1,
MCN1S and MGA
act only while armed} 430 310 0 0 0.2 0.2 {layer=4}
T {minimum-size keeper} 620 -350 0 0 0.2 0.2 {layer=4}
T {40 fF couples
A2's armed edge} 740 310 0 0 0.2 0.2 {layer=4}
T {long, so P returns
to VSS slowly} 860 310 0 0 0.2 0.2 {layer=4}
T {wide, clears GS
within a nanosecond} 990 310 0 0 0.2 0.2 {layer=4}
T {0.1 pF sets the
dominant pole} 1110 310 0 0 0.2 0.2 {layer=4}
N -1120 -300 -680 -300 {lab=}
N -680 -300 -600 -300 {lab=}
N -600 -300 -480 -300 {lab=}
N -480 -300 -280 -300 {lab=}
N -280 -300 -130 -300 {lab=}
N -130 -300 20 -300 {lab=}
N 20 -300 430 -300 {lab=}
N 430 -300 740 -300 {lab=}
N 740 -300 1200 -300 {lab=}
N -1120 300 -1000 300 {lab=}
N -1000 300 -680 300 {lab=}
N -680 300 -480 300 {lab=}
N -480 300 -400 300 {lab=}
N -400 300 -280 300 {lab=}
N -280 300 -130 300 {lab=}
N -130 300 20 300 {lab=}
N 20 300 170 300 {lab=}
N 170 300 320 300 {lab=}
N 320 300 540 300 {lab=}
N 540 300 920 300 {lab=}
N 920 300 1020 300 {lab=}
N 1020 300 1100 300 {lab=}
N 1100 300 1200 300 {lab=}
N -1080 -90 -1000 -90 {lab=}
N -1000 -30 -1000 0 {lab=}
N -1000 0 -1000 30 {lab=}
N -1000 90 -1000 300 {lab=}
N -1000 0 -940 0 {lab=}
N -680 -200 -680 -230 {lab=}
N -680 -230 -680 -300 {lab=}
N -680 -170 -680 -120 {lab=}
N -720 -200 -740 -200 {lab=}
N -740 -200 -740 -120 {lab=}
N -680 0 -680 30 {lab=}
N -680 -30 -680 -120 {lab=}
N -680 30 -680 300 {lab=}
N -780 0 -720 0 {lab=}
N -600 -170 -600 -120 {lab=}
N -600 -230 -600 -300 {lab=}
N -780 -120 -740 -120 {lab=}
N -740 -120 -680 -120 {lab=}
N -680 -120 -600 -120 {lab=}
N -600 -120 -560 -120 {lab=}
N -560 -120 -520 -120 {lab=}
N -520 -120 -320 -120 {lab=}
N -320 -120 390 -120 {lab=}
N 390 -120 390 -200 {lab=}
N -480 -200 -480 -230 {lab=}
N -480 -230 -480 -300 {lab=}
N -520 -200 -520 -120 {lab=}
N -480 -170 -480 -80 {lab=}
N -480 -80 -480 -50 {lab=}
N -480 -50 -480 -30 {lab=}
N -480 0 -440 0 {lab=}
N -520 0 -520 -50 {lab=}
N -520 -50 -480 -50 {lab=}
N -480 -80 -440 -80 {lab=}
N -440 -80 -400 -80 {lab=}
N -400 -80 170 -80 {lab=}
N -480 100 -480 130 {lab=}
N -480 30 -480 50 {lab=}
N -480 50 -480 60 {lab=}
N -480 60 -480 70 {lab=}
N -520 100 -520 50 {lab=}
N -520 50 -480 50 {lab=}
N -480 130 -480 300 {lab=}
N -400 -80 -400 70 {lab=}
N -400 130 -400 300 {lab=}
N -280 -200 -280 -230 {lab=}
N -280 -230 -280 -300 {lab=}
N -320 -200 -320 -120 {lab=}
N -280 200 -280 230 {lab=}
N -280 230 -280 300 {lab=}
N -280 -170 -280 0 {lab=}
N -280 0 -280 20 {lab=}
N -280 20 -280 170 {lab=}
N -320 200 -380 200 {lab=}
N -130 -200 -130 -230 {lab=}
N -130 200 -130 230 {lab=}
N -130 -230 -130 -300 {lab=}
N -130 230 -130 300 {lab=}
N -170 -200 -170 0 {lab=}
N -170 0 -170 200 {lab=}
N -130 -170 -130 60 {lab=}
N -130 60 -130 170 {lab=}
N -280 0 -170 0 {lab=}
N 20 -200 20 -230 {lab=}
N 20 200 20 230 {lab=}
N 20 -230 20 -300 {lab=}
N 20 230 20 300 {lab=}
N -20 -200 -20 60 {lab=}
N -20 60 -20 200 {lab=}
N 20 -170 20 100 {lab=}
N 20 100 20 130 {lab=}
N 20 130 20 170 {lab=}
N -130 60 -90 60 {lab=}
N -90 60 -20 60 {lab=}
N -20 60 130 60 {lab=}
N 20 100 60 100 {lab=}
N 60 100 60 280 {lab=}
N 60 280 430 280 {lab=}
N 430 280 680 280 {lab=}
N 680 280 800 280 {lab=}
N 170 0 210 0 {lab=}
N 170 -30 170 -80 {lab=}
N 170 200 170 230 {lab=}
N 170 230 170 300 {lab=}
N 170 30 170 100 {lab=}
N 170 100 170 170 {lab=}
N 130 -60 130 0 {lab=}
N 130 0 130 60 {lab=}
N 130 60 130 200 {lab=}
N 170 100 240 100 {lab=}
N 130 -60 390 -60 {lab=}
N 430 -200 430 -230 {lab=}
N 430 -230 430 -300 {lab=}
N 430 -60 470 -60 {lab=}
N 430 -170 430 -130 {lab=}
N 430 -130 430 -90 {lab=}
N 430 -30 430 0 {lab=}
N 320 60 360 60 {lab=}
N 540 60 500 60 {lab=}
N 320 30 320 0 {lab=}
N 320 0 430 0 {lab=}
N 430 0 480 0 {lab=}
N 480 0 540 0 {lab=}
N 540 0 540 30 {lab=}
N 280 60 240 60 {lab=}
N 580 60 620 60 {lab=}
N 320 160 280 160 {lab=}
N 540 160 580 160 {lab=}
N 320 90 320 110 {lab=}
N 320 110 320 120 {lab=}
N 320 120 320 130 {lab=}
N 540 90 540 110 {lab=}
N 540 110 540 130 {lab=}
N 360 160 430 160 {lab=}
N 430 160 500 160 {lab=}
N 430 160 430 110 {lab=}
N 430 110 320 110 {lab=}
N 320 240 320 270 {lab=}
N 540 240 540 270 {lab=}
N 320 190 320 200 {lab=}
N 320 200 320 210 {lab=}
N 540 190 540 200 {lab=}
N 540 200 540 210 {lab=}
N 320 270 320 300 {lab=}
N 540 270 540 300 {lab=}
N 360 240 430 240 {lab=}
N 430 240 500 240 {lab=}
N 430 280 430 240 {lab=}
N 740 40 740 10 {lab=}
N 740 10 740 -300 {lab=}
N 700 40 680 40 {lab=}
N 680 40 680 280 {lab=}
N 740 70 740 110 {lab=}
N 540 110 740 110 {lab=}
N 740 110 1020 110 {lab=}
N 1020 110 1100 110 {lab=}
N 1100 110 1160 110 {lab=}
N 1100 170 1100 300 {lab=}
N 800 280 800 230 {lab=}
N 920 200 920 230 {lab=}
N 800 170 800 150 {lab=}
N 800 150 880 150 {lab=}
N 880 150 920 150 {lab=}
N 920 150 960 150 {lab=}
N 960 150 960 200 {lab=}
N 920 170 920 150 {lab=}
N 920 230 920 300 {lab=}
N 880 200 860 200 {lab=}
N 1020 200 1020 230 {lab=}
N 960 200 980 200 {lab=}
N 1020 170 1020 110 {lab=}
N 1020 230 1020 300 {lab=}
C {devices/iopin.sym} -1120 -300 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -1120 300 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -1080 -90 0 0 {name=p3 lab=VPROT sim_pinnumber=3}
C {devices/iopin.sym} -940 0 0 0 {name=p7 lab=PG sim_pinnumber=7}
C {devices/ipin.sym} -780 0 0 0 {name=p4 lab=VBN sim_pinnumber=4}
C {devices/iopin.sym} -780 -120 0 1 {name=p10 lab=VBL sim_pinnumber=10}
C {devices/iopin.sym} -380 200 0 1 {name=p5 lab=ISNK sim_pinnumber=5}
C {devices/iopin.sym} 240 100 0 0 {name=p9 lab=VC sim_pinnumber=9}
C {devices/ipin.sym} 620 60 0 1 {name=p6 lab=SD sim_pinnumber=6}
C {devices/iopin.sym} 1160 110 0 0 {name=p8 lab=GS sim_pinnumber=8}
C {sg13g2_pr/rhigh.sym} -1000 -60 0 0 {name=RPG
w=0.5e-6
l=37.5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} -1000 60 0 0 {name=CPG
model=cap_cmim
spiceprefix=X
m=1
w=26e-6
l=26e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -200 0 0 {name=MBL
l=4u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 0 0 0 {name=MBLS
l=4u
w=1.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 -200 2 0 {name=CBL
model=cap_cmim
spiceprefix=X
m=1
w=18e-6
l=18e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=MLP
l=4u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=MVB
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 100 0 0 {name=MVA
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=CVS
model=cap_cmim
spiceprefix=X
m=1
w=14e-6
l=14e-6}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=MDU
l=1u
w=1.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MDN
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -200 0 0 {name=MPA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 200 0 0 {name=MNA
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPB
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNB
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 0 0 0 {name=MPV
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=MNV
l=20u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 -200 0 0 {name=MCT
l=4u
w=3.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 -60 0 0 {name=MCTS
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 60 0 0 {name=MC1
l=0.7u
w=1.05u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 60 0 1 {name=MC2
l=0.7u
w=0.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 160 0 1 {name=MCN1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MCN2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 240 0 1 {name=MCN1S
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=MGA
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 40 0 0 {name=MK
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 140 0 0 {name=CGS
model=cap_cmim
spiceprefix=X
m=1
w=8e-6
l=8e-6}
C {sg13g2_pr/cap_cmim.sym} 800 200 2 0 {name=CP
model=cap_cmim
spiceprefix=X
m=1
w=5e-6
l=5e-6}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MPK
l=4u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MFN
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} -560 -120 0 0 {name=l0 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -440 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -440 -80 0 0 {name=l2 sig_type=std_logic lab=VS}
C {devices/lab_wire.sym} -480 60 0 0 {name=l3 sig_type=std_logic lab=LC}
C {devices/lab_wire.sym} -280 20 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} -90 60 0 0 {name=l5 sig_type=std_logic lab=AB}
C {devices/lab_wire.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 210 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 -60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 430 -130 0 0 {name=l9 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 360 60 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 60 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 240 60 0 0 {name=l13 sig_type=std_logic lab=ISNK}
C {devices/lab_pin.sym} 280 160 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 120 0 0 {name=l16 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 320 200 0 0 {name=l17 sig_type=std_logic lab=NN}
C {devices/lab_wire.sym} 540 200 0 0 {name=l18 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 860 200 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 880 150 0 0 {name=l20 sig_type=std_logic lab=P}
