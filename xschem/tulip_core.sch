v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -760 0 1 {name=M1 l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -880 0 1 {name=M2 l=0.45u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -760 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -880 0 0 {name=M4 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1720 -950 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1960 -830 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -560 0 1 {name=M5 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -560 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -360 0 0 {name=M7 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -360 0 1 {name=M8 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -520 0 1 {name=M9 l=0.13u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -520 0 0 {name=M10 l=0.13u w=6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -220 0 0 {name=M11 l=0.13u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -360 0 0 {name=M12 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=M13 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -360 0 0 {name=M14 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -520 0 0 {name=M15 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -360 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -360 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -520 0 1 {name=M18 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -520 0 0 {name=M19 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -220 0 0 {name=M20 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -360 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -520 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -360 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -520 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -360 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -520 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -360 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -520 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -360 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {main follower and cascode} 1260 -1080 0 0 0.4 0.4 {}
T {replica follower and cascode} 2220 -1080 0 0 0.4 0.4 {}
T {twice the follower, keeps
it saturated at 3.0 V} 1480 -930 0 1 0.22 0.22 {}
T {8 fingers, Vgs near 1.3 V
at 1.2 mA, ss_cold} 1480 -770 0 1 0.22 0.22 {}
T {one finger of the main
cascode} 2320 -895 0 0 0.22 0.22 {}
T {one finger of the main
follower, N = 8} 2320 -770 0 0 0.22 0.22 {}
N 1600 -880 1540 -880 {}
C {lab_pin.sym} 1540 -880 0 0 {name=l1 lab=vss}
N 1600 -760 1540 -760 {}
C {lab_pin.sym} 1540 -760 0 0 {name=l2 lab=vss}
N 2200 -880 2260 -880 {}
C {lab_pin.sym} 2260 -880 0 1 {name=l3 lab=vss}
N 2200 -760 2260 -760 {}
C {lab_pin.sym} 2260 -760 0 1 {name=l4 lab=vss}
N 1600 -910 1600 -1000 {}
N 2200 -910 2200 -1000 {}
N 1600 -850 1600 -790 {}
C {lab_wire.sym} 1600 -810 0 0 {name=l5 lab=dmain}
N 2200 -850 2200 -790 {}
C {lab_wire.sym} 2200 -810 0 0 {name=l6 lab=drep}
T {cascode gate filter} 1700 -1060 0 0 0.4 0.4 {}
N 1640 -880 2160 -880 {}
T {about 100 kOhm, gate
only, no DC drop} 1690 -990 0 1 0.22 0.22 {}
N 1720 -980 1720 -1000 {}
N 1720 -920 1720 -880 {}
T {about 0.3 pF,
corner near 5
MHz, 50 MHz down
20 dB} 2040 -870 0 0 0.22 0.22 {}
N 1960 -880 1960 -860 {}
C {lab_pin.sym} 1960 -800 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 1680 -880 0 0 {name=l8 lab=vcas}
N 1640 -760 2160 -760 {}
N 1760 -760 1760 -700 {}
T {sinks} 1820 -470 0 0 0.4 0.4 {}
T {8 units of the bias diode,
80 uA} 1510 -570 0 1 0.22 0.22 {}
T {1 unit, 10 uA} 2290 -570 0 0 0.22 0.22 {}
N 1600 -560 1580 -560 {}
N 1580 -560 1580 -510 {}
N 1580 -510 1600 -510 {}
N 2200 -560 2220 -560 {}
N 2220 -560 2220 -510 {}
N 2220 -510 2200 -510 {}
N 1600 -730 1600 -590 {}
N 2200 -730 2200 -590 {}
N 1640 -560 2160 -560 {}
N 1760 -560 1760 -500 {}
N 1600 -530 1600 100 {}
N 2200 -530 2200 100 {}
N 100 -1000 2200 -1000 {}
N 100 100 2200 100 {}
T {ring amplifier} 160 -760 0 0 0.4 0.4 {}
T {mirror load, diode} 210 -580 0 1 0.22 0.22 {}
T {mirror load, output} 670 -580 0 0 0.22 0.22 {}
T {non-inverting input,
diode side} 220 -330 0 1 0.22 0.22 {}
T {inverting input} 680 -330 0 0 0.22 0.22 {}
N 300 -550 300 -660 {}
N 600 -550 600 -660 {}
N 300 -520 280 -520 {}
N 280 -520 280 -570 {}
N 280 -570 300 -570 {}
N 600 -520 620 -520 {}
N 620 -520 620 -570 {}
N 620 -570 600 -570 {}
N 300 -360 360 -360 {}
C {lab_pin.sym} 360 -360 0 1 {name=l13 lab=vss}
N 600 -360 540 -360 {}
C {lab_pin.sym} 540 -360 0 0 {name=l14 lab=vss}
N 340 -520 560 -520 {}
N 380 -520 380 -450 {}
N 380 -450 300 -450 {}
N 300 -490 300 -390 {}
N 600 -490 600 -390 {}
C {lab_pin.sym} 260 -360 0 0 {name=l15 lab=vp}
C {lab_pin.sym} 640 -360 0 1 {name=l16 lab=vm}
N 300 -330 300 -300 {}
N 300 -300 600 -300 {}
N 600 -300 600 -330 {}
T {tail gate on vring,
current scales with
supply} 520 -210 0 0 0.22 0.22 {}
N 450 -250 450 -300 {}
C {lab_pin.sym} 410 -220 0 0 {name=l17 lab=vring}
N 450 -190 450 100 {}
N 450 -220 470 -220 {}
N 470 -220 470 -170 {}
N 470 -170 450 -170 {}
C {lab_wire.sym} 300 -420 0 0 {name=l18 lab=vod}
C {lab_wire.sym} 400 -300 0 0 {name=l19 lab=tail}
T {ring inverter 1} 700 -760 0 0 0.4 0.4 {}
T {twice the NMOS for
balanced edges} 910 -560 0 0 0.22 0.22 {}
T {drives V+, the shaper
and the replica gates} 910 -350 0 0 0.22 0.22 {}
N 820 -550 820 -660 {}
N 820 -520 840 -520 {}
N 840 -520 840 -570 {}
N 840 -570 820 -570 {}
N 820 -330 820 100 {}
N 820 -360 840 -360 {}
N 840 -360 840 -310 {}
N 840 -310 820 -310 {}
N 820 -490 820 -390 {}
N 780 -520 780 -360 {}
N 600 -440 780 -440 {}
C {lab_wire.sym} 700 -440 0 0 {name=l20 lab=vo}
T {ring inverter 2} 1000 -760 0 0 0.4 0.4 {}
T {as inverter 1} 1210 -560 0 0 0.22 0.22 {}
T {as inverter 1} 1210 -350 0 0 0.22 0.22 {}
N 1120 -550 1120 -660 {}
N 1120 -520 1140 -520 {}
N 1140 -520 1140 -570 {}
N 1140 -570 1120 -570 {}
N 1120 -330 1120 100 {}
N 1120 -360 1140 -360 {}
N 1140 -360 1140 -310 {}
N 1140 -310 1120 -310 {}
N 1120 -490 1120 -390 {}
N 1080 -520 1080 -360 {}
N 820 -440 1080 -440 {}
N 960 -440 960 -280 {}
N 1120 -440 1240 -440 {}
C {lab_pin.sym} 1240 -440 0 1 {name=l22 lab=vm}
N 100 -660 1600 -660 {}
T {replica amplifier} 2560 -760 0 0 0.4 0.4 {}
T {one finger of XM9} 2410 -580 0 1 0.22 0.22 {}
T {one finger of XM10} 2870 -580 0 0 0.22 0.22 {}
T {one finger of XM7} 2420 -330 0 1 0.22 0.22 {}
T {one finger of XM8} 2880 -330 0 0 0.22 0.22 {}
N 2500 -550 2500 -660 {}
N 2800 -550 2800 -660 {}
N 2500 -520 2480 -520 {}
N 2480 -520 2480 -570 {}
N 2480 -570 2500 -570 {}
N 2800 -520 2820 -520 {}
N 2820 -520 2820 -570 {}
N 2820 -570 2800 -570 {}
N 2500 -360 2560 -360 {}
C {lab_pin.sym} 2560 -360 0 1 {name=l24 lab=vss}
N 2800 -360 2740 -360 {}
C {lab_pin.sym} 2740 -360 0 0 {name=l25 lab=vss}
N 2540 -520 2760 -520 {}
N 2580 -520 2580 -450 {}
N 2580 -450 2500 -450 {}
N 2500 -490 2500 -390 {}
N 2800 -490 2800 -390 {}
C {lab_pin.sym} 2460 -360 0 0 {name=l26 lab=vp}
C {lab_pin.sym} 2840 -360 0 1 {name=l27 lab=vm}
N 2500 -330 2500 -300 {}
N 2500 -300 2800 -300 {}
N 2800 -300 2800 -330 {}
T {one finger of XM11,
gate on vrep} 2720 -210 0 0 0.22 0.22 {}
N 2650 -250 2650 -300 {}
C {lab_pin.sym} 2610 -220 0 0 {name=l28 lab=vrep}
N 2650 -190 2650 100 {}
N 2650 -220 2670 -220 {}
N 2670 -220 2670 -170 {}
N 2670 -170 2650 -170 {}
C {lab_wire.sym} 2500 -420 0 0 {name=l29 lab=rod}
C {lab_wire.sym} 2600 -300 0 0 {name=l30 lab=rtail}
C {lab_wire.sym} 2900 -440 0 0 {name=l31 lab=ro}
T {replica loads} 3020 -760 0 0 0.4 0.4 {}
T {gate load of one
inverter-1 finger} 3210 -560 0 0 0.22 0.22 {}
N 3120 -550 3120 -660 {}
N 3120 -490 3140 -490 {}
N 3140 -490 3140 -570 {}
N 3140 -570 3120 -570 {}
N 3120 -520 3140 -520 {}
T {gate load of one
inverter-1 finger} 3210 -350 0 0 0.22 0.22 {}
N 3120 -330 3120 100 {}
N 3120 -390 3140 -390 {}
N 3140 -390 3140 -310 {}
N 3140 -310 3120 -310 {}
N 3120 -360 3140 -360 {}
N 3080 -520 3080 -360 {}
N 2800 -440 3080 -440 {}
T {replica inverters} 3360 -760 0 0 0.4 0.4 {}
T {one finger of XM13} 3560 -560 0 0 0.22 0.22 {}
T {one finger of XM12} 3560 -350 0 0 0.22 0.22 {}
N 3470 -550 3470 -660 {}
N 3470 -520 3490 -520 {}
N 3490 -520 3490 -570 {}
N 3490 -570 3470 -570 {}
N 3470 -330 3470 100 {}
N 3470 -360 3490 -360 {}
N 3490 -360 3490 -310 {}
N 3490 -310 3470 -310 {}
N 3470 -490 3470 -390 {}
N 3430 -520 3430 -360 {}
C {lab_pin.sym} 3430 -440 0 0 {name=l32 lab=vo}
T {one inverter-2 finger} 3860 -560 0 0 0.22 0.22 {}
N 3770 -550 3770 -660 {}
N 3770 -490 3790 -490 {}
N 3790 -490 3790 -570 {}
N 3790 -570 3770 -570 {}
N 3770 -520 3790 -520 {}
T {one amplifier and one
inverter-2 finger} 3860 -350 0 0 0.22 0.22 {}
N 3770 -330 3770 100 {}
N 3770 -390 3790 -390 {}
N 3790 -390 3790 -310 {}
N 3790 -310 3770 -310 {}
N 3770 -360 3790 -360 {}
N 3730 -520 3730 -360 {}
N 3470 -440 3730 -440 {}
C {lab_wire.sym} 3600 -440 0 0 {name=l33 lab=rp}
T {one finger of XM15} 4210 -560 0 0 0.22 0.22 {}
T {one finger of XM14} 4210 -350 0 0 0.22 0.22 {}
N 4120 -550 4120 -660 {}
N 4120 -520 4140 -520 {}
N 4140 -520 4140 -570 {}
N 4140 -570 4120 -570 {}
N 4120 -330 4120 100 {}
N 4120 -360 4140 -360 {}
N 4140 -360 4140 -310 {}
N 4140 -310 4120 -310 {}
N 4120 -490 4120 -390 {}
N 4080 -520 4080 -360 {}
C {lab_pin.sym} 4080 -440 0 0 {name=l34 lab=vp}
T {one amplifier finger} 4510 -350 0 0 0.22 0.22 {}
N 4420 -330 4420 100 {}
N 4420 -390 4440 -390 {}
N 4440 -390 4440 -310 {}
N 4440 -310 4420 -310 {}
N 4420 -360 4440 -360 {}
N 4120 -440 4360 -440 {}
N 4360 -440 4360 -360 {}
N 4360 -360 4380 -360 {}
C {lab_wire.sym} 4260 -440 0 0 {name=l35 lab=rm}
N 2200 -660 4600 -660 {}
N 2200 100 4420 100 {}
C {iopin.sym} 100 -1000 0 1 {name=p0 lab=vdd33}
C {iopin.sym} 100 100 0 1 {name=p1 lab=vss}
C {iopin.sym} 1760 -700 0 0 {name=p2 lab=vg}
C {iopin.sym} 1760 -500 0 0 {name=p3 lab=vsink}
C {iopin.sym} 100 -660 0 1 {name=p4 lab=vring}
C {iopin.sym} 4600 -660 0 0 {name=p5 lab=vrep}
C {iopin.sym} 960 -280 0 0 {name=p6 lab=vp}
