v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 60 0 0 {name=M5 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 60 0 1 {name=M6 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -160 0 1 {name=M7 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -160 0 0 {name=M8 l=1u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 80 0 0 {name=M9 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -500 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 80 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -860 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -780 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -700 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -620 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -540 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -460 0 0 {name=M17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -380 0 0 {name=M18 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -300 0 0 {name=M19 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -860 0 0 {name=M20 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -780 0 0 {name=M21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -700 0 0 {name=M22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -620 0 0 {name=M23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -540 0 0 {name=M24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -460 0 0 {name=M25 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -380 0 0 {name=M26 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=M27 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -860 0 0 {name=M28 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -780 0 0 {name=M29 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -700 0 0 {name=M30 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -620 0 0 {name=M31 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -540 0 0 {name=M32 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -460 0 0 {name=M33 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -380 0 0 {name=M34 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -300 0 0 {name=M35 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 200 0 0 {name=M36 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 120 0 1 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2760 -600 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 0 -300 620 -300 {}
T {input buffer on vdd} 180 -240 0 0 0.4 0.4 {}
T {twice the NMOS} 410 -120 0 0 0.22 0.22 {}
T {small input load} 410 90 0 0 0.22 0.22 {}
N 320 -110 320 -300 {}
N 320 -80 340 -80 {}
N 340 -80 340 -130 {}
N 340 -130 320 -130 {}
N 320 110 320 400 {}
N 320 80 340 80 {}
N 340 80 340 130 {}
N 340 130 320 130 {}
N 320 -50 320 50 {}
N 280 -80 280 80 {}
T {twice the NMOS} 710 -120 0 0 0.22 0.22 {}
T {drives the hv pull-down
gate} 710 90 0 0 0.22 0.22 {}
N 620 -110 620 -300 {}
N 620 -80 640 -80 {}
N 640 -80 640 -130 {}
N 640 -130 620 -130 {}
N 620 110 620 400 {}
N 620 80 640 80 {}
N 640 80 640 130 {}
N 640 130 620 130 {}
N 620 -50 620 50 {}
N 580 -80 580 80 {}
N 0 0 280 0 {}
N 320 0 580 0 {}
C {lab_wire.sym} 400 0 0 0 {name=l5 lab=enb}
N 620 0 760 0 {}
N 760 0 760 60 {}
N 760 60 860 60 {}
C {lab_wire.sym} 700 0 0 0 {name=l6 lab=enl}
T {cross-coupled load} 900 -330 0 0 0.4 0.4 {}
T {pull-downs} 960 250 0 0 0.4 0.4 {}
T {weak, set by the 0.3 V
overdrive of XM5} 880 -270 0 1 0.22 0.22 {}
T {weaker than XM7, power-up
bias toward en33 low} 1290 -220 0 0 0.22 0.22 {}
T {flips the latch with 0.3 V
overdrive at ss_cold} 860 150 0 1 0.22 0.22 {}
T {wider than XM5, more
leakage toward en33 low} 1260 150 0 0 0.22 0.22 {}
N 900 -130 900 30 {}
N 1200 -130 1200 30 {}
N 940 -160 980 -160 {}
N 980 -160 980 -60 {}
N 980 -60 1200 -60 {}
N 1160 -160 1120 -160 {}
N 1120 -160 1120 -100 {}
N 1120 -100 900 -100 {}
C {lab_wire.sym} 900 -20 0 0 {name=l7 lab=en33b}
N 900 -190 900 -1000 {}
N 1200 -190 1200 -1000 {}
N 900 90 900 400 {}
N 1200 90 1200 400 {}
N 900 -160 880 -160 {}
N 880 -160 880 -210 {}
N 880 -210 900 -210 {}
N 1200 -160 1220 -160 {}
N 1220 -160 1220 -210 {}
N 1220 -210 1200 -210 {}
N 900 60 920 60 {}
N 920 60 920 110 {}
N 920 110 900 110 {}
N 1200 60 1180 60 {}
N 1180 60 1180 110 {}
N 1180 110 1200 110 {}
C {lab_pin.sym} 1240 60 0 1 {name=l8 lab=enb}
N 1200 -40 2900 -40 {}
T {power-up default} 1420 -660 0 0 0.4 0.4 {}
T {long channel, holds en33
low while vdd is absent} 1590 100 0 0 0.22 0.22 {}
N 1500 50 1500 -40 {}
C {lab_pin.sym} 1460 80 0 0 {name=l11 lab=en33b}
N 1500 110 1500 400 {}
N 1500 80 1520 80 {}
N 1520 80 1520 130 {}
N 1520 130 1500 130 {}
T {gate cap to ground, en33
stays low on a fast ramp} 2010 100 0 0 0.22 0.22 {}
N 1840 80 1840 -40 {}
N 1880 50 1900 50 {}
N 1900 50 1900 110 {}
N 1900 110 1880 110 {}
N 1880 80 1900 80 {}
N 1880 110 1880 400 {}
T {gate cap to the rail,
en33b rises with vdd33} 1630 -520 0 0 0.22 0.22 {}
C {lab_pin.sym} 1460 -500 0 0 {name=l12 lab=en33b}
N 1500 -530 1500 -1000 {}
N 1500 -470 1520 -470 {}
N 1520 -470 1520 -560 {}
N 1520 -560 1500 -560 {}
N 1500 -500 1520 -500 {}
T {vdd-absent detector} 2000 -960 0 0 0.4 0.4 {}
N 2040 -860 2020 -860 {}
N 2080 -860 2110 -860 {}
N 2080 -890 2080 -1000 {}
N 2020 -860 2020 -200 {}
N 2110 -1000 2110 -300 {}
N 2040 -780 2020 -780 {}
N 2080 -780 2110 -780 {}
N 2080 -830 2080 -810 {}
C {lab_wire.sym} 2080 -820 0 0 {name=l13 lab=absent1}
N 2040 -700 2020 -700 {}
N 2080 -700 2110 -700 {}
N 2080 -750 2080 -730 {}
C {lab_wire.sym} 2080 -740 0 0 {name=l14 lab=absent2}
N 2040 -620 2020 -620 {}
N 2080 -620 2110 -620 {}
N 2080 -670 2080 -650 {}
C {lab_wire.sym} 2080 -660 0 0 {name=l15 lab=absent3}
N 2040 -540 2020 -540 {}
N 2080 -540 2110 -540 {}
N 2080 -590 2080 -570 {}
C {lab_wire.sym} 2080 -580 0 0 {name=l16 lab=absent4}
N 2040 -460 2020 -460 {}
N 2080 -460 2110 -460 {}
N 2080 -510 2080 -490 {}
C {lab_wire.sym} 2080 -500 0 0 {name=l17 lab=absent5}
N 2040 -380 2020 -380 {}
N 2080 -380 2110 -380 {}
N 2080 -430 2080 -410 {}
C {lab_wire.sym} 2080 -420 0 0 {name=l18 lab=absent6}
N 2040 -300 2020 -300 {}
N 2080 -300 2110 -300 {}
N 2080 -350 2080 -330 {}
C {lab_wire.sym} 2080 -340 0 0 {name=l19 lab=absent7}
N 2280 -860 2260 -860 {}
N 2320 -860 2350 -860 {}
N 2080 -270 2080 -240 {}
N 2080 -240 2220 -240 {}
N 2220 -240 2220 -920 {}
N 2220 -920 2320 -920 {}
N 2320 -920 2320 -890 {}
C {lab_wire.sym} 2220 -600 1 0 {name=l20 lab=absent8}
N 2260 -860 2260 -200 {}
N 2350 -1000 2350 -300 {}
N 2280 -780 2260 -780 {}
N 2320 -780 2350 -780 {}
N 2320 -830 2320 -810 {}
C {lab_wire.sym} 2320 -820 0 0 {name=l21 lab=absent9}
N 2280 -700 2260 -700 {}
N 2320 -700 2350 -700 {}
N 2320 -750 2320 -730 {}
C {lab_wire.sym} 2320 -740 0 0 {name=l22 lab=absent10}
N 2280 -620 2260 -620 {}
N 2320 -620 2350 -620 {}
N 2320 -670 2320 -650 {}
C {lab_wire.sym} 2320 -660 0 0 {name=l23 lab=absent11}
N 2280 -540 2260 -540 {}
N 2320 -540 2350 -540 {}
N 2320 -590 2320 -570 {}
C {lab_wire.sym} 2320 -580 0 0 {name=l24 lab=absent12}
N 2280 -460 2260 -460 {}
N 2320 -460 2350 -460 {}
N 2320 -510 2320 -490 {}
C {lab_wire.sym} 2320 -500 0 0 {name=l25 lab=absent13}
N 2280 -380 2260 -380 {}
N 2320 -380 2350 -380 {}
N 2320 -430 2320 -410 {}
C {lab_wire.sym} 2320 -420 0 0 {name=l26 lab=absent14}
N 2280 -300 2260 -300 {}
N 2320 -300 2350 -300 {}
N 2320 -350 2320 -330 {}
C {lab_wire.sym} 2320 -340 0 0 {name=l27 lab=absent15}
N 2520 -860 2500 -860 {}
N 2560 -860 2590 -860 {}
N 2320 -270 2320 -240 {}
N 2320 -240 2460 -240 {}
N 2460 -240 2460 -920 {}
N 2460 -920 2560 -920 {}
N 2560 -920 2560 -890 {}
C {lab_wire.sym} 2460 -600 1 0 {name=l28 lab=absent16}
N 2500 -860 2500 -200 {}
N 2590 -1000 2590 -300 {}
N 2520 -780 2500 -780 {}
N 2560 -780 2590 -780 {}
N 2560 -830 2560 -810 {}
C {lab_wire.sym} 2560 -820 0 0 {name=l29 lab=absent17}
N 2520 -700 2500 -700 {}
N 2560 -700 2590 -700 {}
N 2560 -750 2560 -730 {}
C {lab_wire.sym} 2560 -740 0 0 {name=l30 lab=absent18}
N 2520 -620 2500 -620 {}
N 2560 -620 2590 -620 {}
N 2560 -670 2560 -650 {}
C {lab_wire.sym} 2560 -660 0 0 {name=l31 lab=absent19}
N 2520 -540 2500 -540 {}
N 2560 -540 2590 -540 {}
N 2560 -590 2560 -570 {}
C {lab_wire.sym} 2560 -580 0 0 {name=l32 lab=absent20}
N 2520 -460 2500 -460 {}
N 2560 -460 2590 -460 {}
N 2560 -510 2560 -490 {}
C {lab_wire.sym} 2560 -500 0 0 {name=l33 lab=absent21}
N 2520 -380 2500 -380 {}
N 2560 -380 2590 -380 {}
N 2560 -430 2560 -410 {}
C {lab_wire.sym} 2560 -420 0 0 {name=l34 lab=absent22}
N 2520 -300 2500 -300 {}
N 2560 -300 2590 -300 {}
N 2560 -350 2560 -330 {}
C {lab_wire.sym} 2560 -340 0 0 {name=l35 lab=absent23}
T {pull-up stack, 24 x 10 um
keeps it under 100 nA with
vdd up even at ff and -20
C} 2000 -880 0 1 0.22 0.22 {}
T {XM13 to XM35: stack unit,
at the kit's longest hv
channel} 2740 -800 0 0 0.22 0.22 {}
N 2020 -200 2500 -200 {}
C {lab_pin.sym} 2020 -200 0 0 {name=l36 lab=vdd}
T {150 fF, lifts absent with
vdd33 on a fast ramp
before the stack conducts} 2830 -560 0 0 0.22 0.22 {}
N 2760 -630 2760 -1000 {}
N 2760 -570 2760 -150 {}
N 2760 -150 2560 -150 {}
N 2560 -270 2560 170 {}
C {lab_wire.sym} 2560 -180 0 0 {name=l37 lab=absent}
T {holds en33 low while vdd is
absent, small drain load keeps
enable fast} 2390 160 0 1 0.22 0.22 {}
N 2520 120 2560 120 {}
N 2480 90 2480 -40 {}
N 2480 150 2480 400 {}
N 2480 120 2460 120 {}
N 2460 120 2460 170 {}
N 2460 170 2480 170 {}
T {holds absent low once vdd is
up, 6 uA at ss_hot against the
stack} 2650 220 0 0 0.22 0.22 {}
C {lab_pin.sym} 2520 200 0 0 {name=l38 lab=vdd}
N 2560 230 2560 400 {}
N 2560 200 2580 200 {}
N 2580 200 2580 250 {}
N 2580 250 2560 250 {}
N 0 -1000 2760 -1000 {}
N 0 400 2560 400 {}
C {iopin.sym} 0 -1000 0 1 {name=p0 lab=vdd33}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 0 0 1 {name=p3 lab=en}
C {iopin.sym} 2900 -40 0 0 {name=p4 lab=en33}
C {iopin.sym} 2900 -140 0 0 {name=p5 lab=en33b}
