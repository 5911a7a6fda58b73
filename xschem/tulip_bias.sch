v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -980 0 1 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -860 0 1 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -980 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -860 0 0 {name=M4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 -720 0 1 {name=R1 w=0.5e-6 l=27.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 380 -640 0 1 {name=R2 w=0.5e-6 l=27.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 380 -560 0 1 {name=R3 w=0.5e-6 l=27.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -460 0 1 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -340 0 1 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -460 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -340 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -220 0 0 {name=R4 w=0.5e-6 l=27.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/pnpMPA.sym} 360 0 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 700 0 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 800 0 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 900 0 0 0 {name=Q4 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 1000 0 0 0 {name=Q5 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 1100 0 0 0 {name=Q6 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 1200 0 0 0 {name=Q7 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 1300 0 0 0 {name=Q8 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 1400 0 0 0 {name=Q9 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -980 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -860 0 0 {name=M10 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -680 0 0 {name=M14 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 -590 0 0 {name=R5 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -510 0 0 {name=R6 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -430 0 0 {name=R7 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -350 0 0 {name=R8 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -270 0 0 {name=R9 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -190 0 0 {name=R10 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -110 0 0 {name=R11 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -30 0 0 {name=R12 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/pnpMPA.sym} 1600 100 0 0 {name=Q10 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/pnpMPA.sym} 1760 100 0 0 {name=Q11 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -600 0 0 {name=M15 l=1u w=22u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 0 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -700 0 0 {name=M11 l=0.6u w=2.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -700 0 0 {name=M13 l=0.6u w=2.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -980 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -860 0 0 {name=M19 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -980 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -860 0 0 {name=M21 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -450 0 0 {name=M22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/pnpMPA.sym} 3800 -300 0 0 {name=Q12 model=pnpMPA spiceprefix=X w=1e-06 l=2e-06 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -980 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -860 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -600 0 0 {name=M25 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4380 -600 0 0 {name=M26 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 -600 0 0 {name=M27 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 -440 0 0 {name=M37 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 -440 0 1 {name=M28 l=3u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -980 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 250 0 0 {name=M30 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5240 250 0 0 {name=M31 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 250 0 0 {name=M32 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 250 0 0 {name=M33 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5960 250 0 0 {name=M34 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 250 0 0 {name=M35 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6440 250 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {core mirror} 300 -1180 0 0 0.4 0.4 {}
T {self-cascode bottom, 4 uA
unit, 2 um2 keeps the ratio
error that vclamp sees small} 290 -950 0 1 0.22 0.22 {}
T {5x the bottom W/L,
holds its drain near
0.2 V} 260 -830 0 1 0.22 0.22 {}
T {matches XM1} 760 -930 0 0 0.22 0.22 {}
T {matches XM2,
mirror diode} 850 -870 0 0 0.22 0.22 {}
N 380 -1010 380 -1100 {}
N 720 -1010 720 -1100 {}
N 380 -980 360 -980 {}
N 360 -980 360 -1030 {}
N 360 -1030 380 -1030 {}
N 720 -980 740 -980 {}
N 740 -980 740 -1030 {}
N 740 -1030 720 -1030 {}
N 380 -860 320 -860 {}
C {lab_pin.sym} 320 -860 0 0 {name=l1 lab=vdd33}
N 720 -860 780 -860 {}
C {lab_pin.sym} 780 -860 0 1 {name=l2 lab=vdd33}
N 380 -950 380 -890 {}
N 720 -950 720 -890 {}
C {lab_wire.sym} 380 -920 1 0 {name=l3 lab=pa}
C {lab_wire.sym} 720 -920 1 0 {name=l4 lab=pb}
N 420 -980 680 -980 {}
N 420 -860 680 -860 {}
N 550 -980 550 -860 {}
N 550 -860 550 -800 {}
N 550 -800 720 -800 {}
C {lab_wire.sym} 620 -800 0 0 {name=l5 lab=vp}
T {cascoded core pair} 430 -640 0 0 0.4 0.4 {}
T {with XR2, XR3 sets
vcas 0.17 V above vn} 230 -740 0 1 0.22 0.22 {}
T {cascode offset, unit
of XR4} 230 -660 0 1 0.22 0.22 {}
T {cascode offset, unit
of XR4} 230 -580 0 1 0.22 0.22 {}
N 380 -830 380 -750 {}
N 380 -690 380 -670 {}
N 380 -610 380 -590 {}
C {lab_wire.sym} 380 -680 1 0 {name=l6 lab=cas1}
C {lab_wire.sym} 380 -600 1 0 {name=l7 lab=cas2}
T {cascode, gives XM6
the drain voltage of
XM8} 250 -470 0 1 0.22 0.22 {}
T {offset to XM8 adds to delta-
VBE, 16 um2 halves it, larger
slows start-up at ss_cold} 250 -330 0 1 0.22 0.22 {}
T {matches XM5, shields
XM8 from vdd33} 850 -470 0 0 0.22 0.22 {}
T {matches XM6} 850 -330 0 0 0.22 0.22 {}
N 380 -530 380 -490 {}
N 380 -430 380 -370 {}
N 720 -430 720 -370 {}
N 720 -830 720 -490 {}
N 380 -460 320 -460 {}
C {lab_pin.sym} 320 -460 0 0 {name=l8 lab=vss}
N 380 -340 320 -340 {}
C {lab_pin.sym} 320 -340 0 0 {name=l9 lab=vss}
N 720 -460 780 -460 {}
C {lab_pin.sym} 780 -460 0 1 {name=l10 lab=vss}
N 720 -340 780 -340 {}
C {lab_pin.sym} 780 -340 0 1 {name=l11 lab=vss}
N 420 -460 680 -460 {}
N 500 -460 500 -780 {}
N 500 -780 380 -780 {}
C {lab_wire.sym} 380 -790 1 0 {name=l12 lab=vcas}
N 420 -340 680 -340 {}
N 600 -340 600 -510 {}
N 600 -510 380 -510 {}
C {lab_wire.sym} 520 -510 0 0 {name=l13 lab=vn}
C {lab_wire.sym} 380 -400 1 0 {name=l14 lab=na}
C {lab_wire.sym} 720 -400 1 0 {name=l15 lab=nb}
T {delta-VBE emitters} 900 180 0 0 0.4 0.4 {}
T {unit emitter} 300 60 0 1 0.22 0.22 {}
N 340 0 340 50 {}
N 340 50 380 50 {}
N 380 30 380 400 {}
N 380 -310 380 -30 {}
C {lab_wire.sym} 380 -150 1 0 {name=l16 lab=ea}
T {55 mV delta-
VBE over 4 uA} 690 -180 0 1 0.22 0.22 {}
N 720 -310 720 -250 {}
C {lab_wire.sym} 720 -280 1 0 {name=l17 lab=eb}
N 680 0 680 50 {}
N 680 50 720 50 {}
N 720 30 720 400 {}
N 720 -190 720 -30 {}
N 780 0 780 50 {}
N 780 50 820 50 {}
N 820 30 820 400 {}
N 820 -30 820 -100 {}
N 880 0 880 50 {}
N 880 50 920 50 {}
N 920 30 920 400 {}
N 920 -30 920 -100 {}
N 980 0 980 50 {}
N 980 50 1020 50 {}
N 1020 30 1020 400 {}
N 1020 -30 1020 -100 {}
N 1080 0 1080 50 {}
N 1080 50 1120 50 {}
N 1120 30 1120 400 {}
N 1120 -30 1120 -100 {}
N 1180 0 1180 50 {}
N 1180 50 1220 50 {}
N 1220 30 1220 400 {}
N 1220 -30 1220 -100 {}
N 1280 0 1280 50 {}
N 1280 50 1320 50 {}
N 1320 30 1320 400 {}
N 1320 -30 1320 -100 {}
N 1380 0 1380 50 {}
N 1380 50 1420 50 {}
N 1420 30 1420 400 {}
N 1420 -30 1420 -100 {}
N 720 -100 1420 -100 {}
C {lab_wire.sym} 800 -100 0 0 {name=l18 lab=rb}
T {XQ2 to XQ9: one of eight, ratio 8} 960 100 0 0 0.22 0.22 {}
T {clamp reference} 1480 -1180 0 0 0.4 0.4 {}
T {matches XM1, 4
uA} 1700 -1020 0 0 0.22 0.22 {}
T {matches XM2} 1730 -830 0 0 0.22 0.22 {}
N 1620 -1010 1620 -1100 {}
N 1620 -980 1640 -980 {}
N 1640 -980 1640 -1030 {}
N 1640 -1030 1620 -1030 {}
N 1620 -950 1620 -890 {}
C {lab_pin.sym} 1620 -920 0 1 {name=l19 lab=pc}
N 1620 -860 1680 -860 {}
C {lab_pin.sym} 1680 -860 0 1 {name=l20 lab=vdd33}
N 1580 -980 1560 -980 {}
N 1580 -860 1560 -860 {}
N 1560 -980 1560 -800 {}
T {cancels the Vgs of XM15 at
the same density, 4 um2
for a 3.5 mV sigma} 1730 -670 0 0 0.22 0.22 {}
N 1620 -830 1620 -710 {}
C {lab_wire.sym} 1620 -790 1 0 {name=l21 lab=vref}
N 1580 -680 1540 -680 {}
N 1540 -680 1540 -740 {}
N 1540 -740 1620 -740 {}
N 1620 -680 1680 -680 {}
C {lab_pin.sym} 1680 -680 0 1 {name=l22 lab=vss}
N 1620 -650 1620 -620 {}
N 1620 -560 1620 -540 {}
C {lab_pin.sym} 1620 -550 0 0 {name=l23 lab=clamp1}
N 1620 -480 1620 -460 {}
C {lab_pin.sym} 1620 -470 0 0 {name=l24 lab=clamp2}
N 1620 -400 1620 -380 {}
C {lab_pin.sym} 1620 -390 0 0 {name=l25 lab=clamp3}
N 1620 -320 1620 -300 {}
C {lab_pin.sym} 1620 -310 0 0 {name=l26 lab=clamp4}
N 1620 -240 1620 -220 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l27 lab=clamp5}
N 1620 -160 1620 -140 {}
C {lab_pin.sym} 1620 -150 0 0 {name=l28 lab=clamp6}
N 1620 -80 1620 -60 {}
C {lab_pin.sym} 1620 -70 0 0 {name=l29 lab=clamp7}
T {PTAT leg, eight units
total 8.3x XR4, keeps
vclamp above 1.20 V at
ss_cold} 1530 -600 0 1 0.22 0.22 {}
T {XR6 to XR12: PTAT leg,
trimmed for 1.22 V at tt} 1530 -400 0 1 0.22 0.22 {}
C {lab_pin.sym} 1620 -640 0 0 {name=l30 lab=clamp0}
N 1580 100 1580 150 {}
N 1580 150 1620 150 {}
N 1620 130 1620 400 {}
N 1740 100 1740 150 {}
N 1740 150 1780 150 {}
N 1780 130 1780 400 {}
T {XQ10, XQ11: two units set
1.22 V near zero TC} 1860 60 0 0 0.22 0.22 {}
N 1620 0 1620 70 {}
N 1620 40 1780 40 {}
N 1780 70 1780 40 {}
C {lab_wire.sym} 1700 40 0 0 {name=l31 lab=ec}
T {vclamp buffer} 2360 -960 0 0 0.4 0.4 {}
N 1620 -760 2300 -760 {}
N 2300 -760 2300 -600 {}
N 2300 -600 2380 -600 {}
T {low-impedance drive,
absorbs the charge the
comparators couple in} 2510 -640 0 0 0.22 0.22 {}
N 2420 -630 2420 -1100 {}
N 2420 -600 2480 -600 {}
C {lab_pin.sym} 2480 -600 0 1 {name=l32 lab=vss}
N 2420 -570 2420 -500 {}
N 2420 -500 2980 -500 {}
T {sink unit, two pull
back the charge
coupled in at enable} 2640 60 0 0 0.22 0.22 {}
T {sink unit, with XM16
5.5x the leg current
as XM15 is to XM14} 2820 60 0 0 0.22 0.22 {}
N 2600 -30 2600 -500 {}
N 2560 0 2540 0 {}
N 2540 0 2540 -80 {}
N 2600 0 2620 0 {}
N 2620 0 2620 50 {}
N 2620 50 2600 50 {}
N 2600 30 2600 400 {}
N 2780 -30 2780 -500 {}
N 2740 0 2720 0 {}
N 2720 0 2720 -80 {}
N 2780 0 2800 0 {}
N 2800 0 2800 50 {}
N 2800 50 2780 50 {}
N 2780 30 2780 400 {}
T {sink and amplifier outputs} 3080 -960 0 0 0.4 0.4 {}
T {10 uA at tt into
XM12} 3260 -650 0 0 0.22 0.22 {}
N 3220 -730 3220 -1100 {}
N 3220 -700 3240 -700 {}
N 3240 -700 3240 -750 {}
N 3240 -750 3220 -750 {}
N 3180 -700 3160 -700 {}
N 3160 -700 3160 -800 {}
T {same unit as the
core sinks} 3260 60 0 0 0.22 0.22 {}
N 3220 -670 3220 -30 {}
N 3180 0 3160 0 {}
N 3160 0 3160 -80 {}
N 3220 0 3240 0 {}
N 3240 0 3240 50 {}
N 3240 50 3220 50 {}
N 3220 30 3220 400 {}
N 2540 -80 3220 -80 {}
T {9.4 uA at tt,
centred in the
corner spread} 3460 -650 0 0 0.22 0.22 {}
N 3420 -730 3420 -1100 {}
N 3420 -700 3440 -700 {}
N 3440 -700 3440 -750 {}
N 3440 -750 3420 -750 {}
N 3380 -700 3360 -700 {}
N 3360 -700 3360 -800 {}
N 3420 -670 3420 -400 {}
T {start-up sense} 3640 -1180 0 0 0.4 0.4 {}
T {copy of
XM1} 3640 -920 0 1 0.22 0.22 {}
T {copy of
XM2} 3650 -790 0 1 0.22 0.22 {}
N 3720 -1010 3720 -1100 {}
N 3720 -980 3740 -980 {}
N 3740 -980 3740 -1030 {}
N 3740 -1030 3720 -1030 {}
N 3720 -950 3720 -890 {}
C {lab_pin.sym} 3720 -920 0 1 {name=l36 lab=psense1}
N 3720 -860 3780 -860 {}
C {lab_pin.sym} 3780 -860 0 1 {name=l37 lab=vdd33}
N 3680 -980 3660 -980 {}
N 3680 -860 3660 -860 {}
N 3660 -980 3660 -800 {}
T {second copy, 8 uA
keeps sense fast} 4000 -1020 0 0 0.22 0.22 {}
T {second copy of
XM2} 4030 -830 0 0 0.22 0.22 {}
N 3920 -1010 3920 -1100 {}
N 3920 -980 3940 -980 {}
N 3940 -980 3940 -1030 {}
N 3940 -1030 3920 -1030 {}
N 3920 -950 3920 -890 {}
C {lab_pin.sym} 3920 -920 0 1 {name=l38 lab=psense2}
N 3920 -860 3980 -860 {}
C {lab_pin.sym} 3980 -860 0 1 {name=l39 lab=vdd33}
N 3880 -980 3860 -980 {}
N 3880 -860 3860 -860 {}
N 3860 -980 3860 -800 {}
N 720 -800 3860 -800 {}
N 3720 -830 3720 -760 {}
N 3920 -830 3920 -760 {}
N 3720 -760 4160 -760 {}
C {lab_wire.sym} 4040 -760 0 0 {name=l40 lab=sense}
T {long load, weak enough
that the kick lets go
with vdd33 at 3.6 V and
cold} 3940 -460 0 0 0.22 0.22 {}
N 3820 -760 3820 -480 {}
C {lab_pin.sym} 3780 -450 0 0 {name=l41 lab=vdd33}
N 3820 -450 3880 -450 {}
C {lab_pin.sym} 3880 -450 0 1 {name=l42 lab=vss}
T {VBE in the source gives
the load more drive when
hot, evens the trip over
corners} 3860 -260 0 0 0.22 0.22 {}
N 3780 -300 3780 -250 {}
N 3780 -250 3820 -250 {}
N 3820 -270 3820 400 {}
N 3820 -420 3820 -330 {}
C {lab_wire.sym} 3820 -390 1 0 {name=l43 lab=sload}
T {start-up kick} 4200 -1180 0 0 0.4 0.4 {}
T {nor, kick only
while enabled} 4300 -1020 0 0 0.22 0.22 {}
T {nor, kick while
sense is low} 4330 -850 0 0 0.22 0.22 {}
N 4220 -1010 4220 -1100 {}
N 4220 -980 4240 -980 {}
N 4240 -980 4240 -1030 {}
N 4240 -1030 4220 -1030 {}
C {lab_pin.sym} 4180 -980 0 0 {name=l44 lab=en33b}
N 4220 -950 4220 -890 {}
C {lab_pin.sym} 4220 -920 0 1 {name=l45 lab=kickp}
N 4220 -860 4280 -860 {}
C {lab_pin.sym} 4280 -860 0 1 {name=l46 lab=vdd33}
N 4180 -860 4160 -860 {}
N 4160 -860 4160 -760 {}
T {nor, no
current once
sense is high} 4140 -530 0 1 0.22 0.22 {}
T {nor, holds the kick
off while disabled} 4440 -685 0 0 0.22 0.22 {}
N 4160 -760 4160 -600 {}
N 4160 -600 4180 -600 {}
C {lab_pin.sym} 4360 -600 0 0 {name=l47 lab=en33b}
N 4220 -830 4220 -630 {}
N 4400 -630 4400 -700 {}
N 4220 -600 4240 -600 {}
N 4240 -600 4240 -550 {}
N 4240 -550 4220 -550 {}
N 4220 -570 4220 400 {}
N 4400 -600 4420 -600 {}
N 4420 -600 4420 -550 {}
N 4420 -550 4400 -550 {}
N 4400 -570 4400 400 {}
N 4220 -700 4600 -700 {}
N 4600 -700 4600 -440 {}
C {lab_wire.sym} 4480 -700 0 0 {name=l48 lab=kick}
T {weak lift of vn, its
drive grows with
vdd33} 4760 -610 0 0 0.22 0.22 {}
T {second half of the
lift, hv devices
stop at 10 um} 4760 -430 0 0 0.22 0.22 {}
T {pulls vp into vn,
sized against
overshoot at ff_hot} 4460 -360 0 1 0.22 0.22 {}
N 4660 -630 4660 -1100 {}
N 4620 -600 4600 -600 {}
N 4660 -570 4660 -470 {}
C {lab_wire.sym} 4660 -520 1 0 {name=l49 lab=lift}
N 4620 -440 4600 -440 {}
N 4560 -440 4600 -440 {}
N 4520 -470 4520 -540 {}
C {lab_pin.sym} 4520 -540 3 1 {name=l50 lab=vp}
N 4520 -410 4520 -360 {}
N 4520 -360 4660 -360 {}
N 4660 -360 4660 -410 {}
C {lab_wire.sym} 4590 -360 0 0 {name=l51 lab=vn}
N 4660 -600 4720 -600 {}
C {lab_pin.sym} 4720 -600 0 1 {name=l52 lab=vss}
N 4660 -440 4720 -440 {}
C {lab_pin.sym} 4720 -440 0 1 {name=l53 lab=vss}
N 4520 -440 4460 -440 {}
C {lab_pin.sym} 4460 -440 0 0 {name=l54 lab=vss}
T {disable switches} 4940 -200 0 0 0.4 0.4 {}
T {turns every mirror
output off} 5060 -930 0 0 0.22 0.22 {}
N 5020 -1010 5020 -1100 {}
N 5020 -980 5040 -980 {}
N 5040 -980 5040 -1030 {}
N 5040 -1030 5020 -1030 {}
N 5020 -950 5020 -890 {}
C {lab_pin.sym} 5020 -890 1 0 {name=l55 lab=vp}
N 4980 -980 4960 -980 {}
N 4960 -980 4960 -760 {}
N 4960 -760 5200 -760 {}
T {turns the core
pair off} 5060 300 0 0 0.22 0.22 {}
N 5020 280 5020 400 {}
N 5020 250 5040 250 {}
N 5040 250 5040 300 {}
N 5040 300 5020 300 {}
N 4980 250 4960 250 {}
N 4960 250 4960 20 {}
N 5020 220 5020 120 {}
C {lab_pin.sym} 5020 120 3 1 {name=l57 lab=vn}
T {pulls the sink
gates to vss} 5300 300 0 0 0.22 0.22 {}
N 5260 280 5260 400 {}
N 5260 250 5280 250 {}
N 5280 250 5280 300 {}
N 5280 300 5260 300 {}
N 5220 250 5200 250 {}
N 5200 250 5200 20 {}
N 5260 220 5260 120 {}
C {lab_pin.sym} 5260 120 3 1 {name=l58 lab=vsink}
T {empties the
emitters for a
clean restart} 5540 300 0 0 0.22 0.22 {}
N 5500 280 5500 400 {}
N 5500 250 5520 250 {}
N 5520 250 5520 300 {}
N 5520 300 5500 300 {}
N 5460 250 5440 250 {}
N 5440 250 5440 20 {}
N 5500 220 5500 120 {}
C {lab_pin.sym} 5500 120 3 1 {name=l59 lab=ea}
T {empties the
emitters for a
clean restart} 5780 300 0 0 0.22 0.22 {}
N 5740 280 5740 400 {}
N 5740 250 5760 250 {}
N 5760 250 5760 300 {}
N 5760 300 5740 300 {}
N 5700 250 5680 250 {}
N 5680 250 5680 20 {}
N 5740 220 5740 120 {}
C {lab_pin.sym} 5740 120 3 1 {name=l60 lab=eb}
T {empties the
emitters for a
clean restart} 6020 300 0 0 0.22 0.22 {}
N 5980 280 5980 400 {}
N 5980 250 6000 250 {}
N 6000 250 6000 300 {}
N 6000 300 5980 300 {}
N 5940 250 5920 250 {}
N 5920 250 5920 20 {}
N 5980 220 5980 120 {}
C {lab_pin.sym} 5980 120 3 1 {name=l61 lab=ec}
T {turns the
follower off} 6260 300 0 0 0.22 0.22 {}
N 6220 280 6220 400 {}
N 6220 250 6240 250 {}
N 6240 250 6240 300 {}
N 6240 300 6220 300 {}
N 6180 250 6160 250 {}
N 6160 250 6160 20 {}
N 6220 220 6220 120 {}
C {lab_pin.sym} 6220 120 3 1 {name=l62 lab=vref}
T {pulls vclamp
down, the sink
units are off
while disabled} 6500 300 0 0 0.22 0.22 {}
N 6460 280 6460 400 {}
N 6460 250 6480 250 {}
N 6480 250 6480 300 {}
N 6480 300 6460 300 {}
N 6420 250 6400 250 {}
N 6400 250 6400 20 {}
N 6460 220 6460 120 {}
C {lab_pin.sym} 6460 120 3 1 {name=l63 lab=vclamp}
N 4960 20 6680 20 {}
N 0 -1100 5020 -1100 {}
N 0 400 6460 400 {}
C {iopin.sym} 0 -1100 0 1 {name=p0 lab=vdd33}
C {iopin.sym} 0 400 0 1 {name=p1 lab=vss}
C {iopin.sym} 5200 -760 0 0 {name=p2 lab=en33}
C {iopin.sym} 6680 20 0 0 {name=p3 lab=en33b}
C {iopin.sym} 2980 -500 0 0 {name=p4 lab=vclamp}
C {iopin.sym} 2540 -80 0 1 {name=p5 lab=vsink}
C {iopin.sym} 3420 -400 0 0 {name=p6 lab=iea}
