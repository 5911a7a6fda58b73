v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -980 0 1 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -980 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -980 0 0 {name=M43 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 150 0 0 {name=M44 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 1 {name=M5 l=1u w=66u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=M6 l=1u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -700 0 1 {name=R1 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -520 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -980 0 0 {name=M8 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -700 0 0 {name=M9 l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 -700 0 1 {name=M10 l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -980 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -700 0 0 {name=M12 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -700 0 1 {name=M13 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 150 0 1 {name=M14 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4440 150 0 0 {name=M15 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -520 0 1 {name=M16 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -520 0 0 {name=M17 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 150 0 1 {name=M18 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 150 0 0 {name=M19 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -60 0 0 {name=M41 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 1 {name=M20 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -700 0 0 {name=M21 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 150 0 1 {name=M22 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 150 0 0 {name=M23 l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -60 0 0 {name=M42 l=0.5u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2420 -200 0 1 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2420 -40 0 0 {name=C1 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -700 0 0 {name=M45 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2920 -580 0 1 {name=R3 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -420 0 0 {name=M46 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -120 0 0 {name=M47 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 -420 0 1 {name=M48 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -180 0 1 {name=M49 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4680 -100 0 0 {name=C2 model=cap_cmim w=15.5e-6 l=15.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4860 150 0 0 {name=M24 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -980 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 -150 0 0 {name=M26 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 150 0 0 {name=M27 l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 -400 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 150 0 0 {name=M29 l=3.7u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 150 0 1 {name=M30 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 150 0 0 {name=M31 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 -400 0 1 {name=M32 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5340 150 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5340 -980 0 0 {name=M34 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -980 0 0 {name=M35 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 150 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5820 150 0 0 {name=M37 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6060 150 0 0 {name=M38 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 150 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6540 150 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6780 150 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7020 150 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias mirrors} 140 -1180 0 0 0.4 0.4 {}
T {10 uA iref diode,
long for matching} 140 210 0 1 0.22 0.22 {}
T {full iref, settles
pbias about 10 ns
after the bias} 360 220 0 1 0.22 0.22 {}
N 180 150 160 150 {}
N 160 150 160 200 {}
N 160 200 180 200 {}
N 420 150 440 150 {}
N 440 150 440 200 {}
N 440 200 420 200 {}
N 0 60 180 60 {}
N 180 120 180 60 {}
N 220 150 380 150 {}
N 300 150 300 60 {}
N 300 60 180 60 {}
N 180 180 180 300 {}
N 420 180 420 300 {}
N 420 120 420 -950 {}
C {lab_wire.sym} 420 -300 0 0 {name=l2 lab=pbias}
T {10 uA pmos reference
diode, short for little
gate load} 380 -920 0 1 0.22 0.22 {}
N 420 -1010 420 -1100 {}
N 420 -980 400 -980 {}
N 400 -980 400 -1030 {}
N 400 -1030 420 -1030 {}
N 460 -980 500 -980 {}
N 500 -980 500 -900 {}
T {2.5 uA into the
cascode bias diode} 700 -880 0 0 0.22 0.22 {}
N 660 -1010 660 -1100 {}
N 660 -980 680 -980 {}
N 680 -980 680 -1030 {}
N 680 -1030 660 -1030 {}
N 620 -980 600 -980 {}
N 600 -980 600 -900 {}
T {wide-swing bias at 4x
the mirror density,
leaves the mirrors about
one Vov} 700 180 0 0 0.22 0.22 {}
N 660 150 680 150 {}
N 680 150 680 200 {}
N 680 200 660 200 {}
N 660 180 660 300 {}
N 660 -950 660 120 {}
N 600 150 600 80 {}
N 600 80 660 80 {}
N 620 150 600 150 {}
C {lab_wire.sym} 660 -200 0 0 {name=l3 lab=vcasn}
T {clamp steering pair} 1000 -850 0 0 0.4 0.4 {}
T {40 uA shared tail, 4x
reference} 1440 -1020 0 0 0.22 0.22 {}
N 1360 -1010 1360 -1100 {}
N 1360 -980 1380 -980 {}
N 1380 -980 1380 -1030 {}
N 1380 -1030 1360 -1030 {}
N 1320 -980 1300 -980 {}
N 1300 -980 1300 -900 {}
N 1360 -950 1360 -780 {}
T {61 kOhm sets
how fast the
trim grows} 930 -720 0 0 0.22 0.22 {}
N 900 -780 1480 -780 {}
N 900 -730 900 -780 {}
C {lab_wire.sym} 1050 -780 0 0 {name=l4 lab=steer_tail}
T {small,
resistor sets
its current} 810 -500 0 1 0.22 0.22 {}
N 900 -670 900 -550 {}
C {lab_wire.sym} 900 -610 1 0 {name=l5 lab=trim}
N 900 -520 960 -520 {}
C {lab_pin.sym} 960 -520 0 1 {name=l6 lab=vdd33}
N 860 -520 840 -520 {}
N 840 -520 840 -440 {}
N 840 -440 900 -440 {}
N 900 -490 900 300 {}
T {matches vring side,
dumps tail above
vclamp} 1150 -630 0 1 0.22 0.22 {}
N 1220 -730 1220 -780 {}
N 1220 -700 1280 -700 {}
C {lab_pin.sym} 1280 -700 0 1 {name=l7 lab=vdd33}
N 1220 -670 1220 300 {}
T {wide, weak inversion for
a sharp handover} 1650 -750 0 0 0.22 0.22 {}
N 1480 -730 1480 -780 {}
N 1480 -700 1420 -700 {}
C {lab_pin.sym} 1420 -700 0 0 {name=l9 lab=vdd33}
T {input pair} 1500 -400 0 0 0.4 0.4 {}
N 1480 -670 1480 -600 {}
N 1420 -600 1760 -600 {}
C {lab_wire.sym} 1620 -600 0 0 {name=l11 lab=amp_tail}
T {matches vrep side,
rated length or more} 1460 -470 0 0 0.22 0.22 {}
T {small, so the tail
current over gm sets
a faster slew} 1870 -470 0 0 0.22 0.22 {}
N 1420 -550 1420 -600 {}
N 1760 -550 1760 -600 {}
N 1420 -520 1440 -520 {}
N 1440 -520 1440 -570 {}
N 1440 -570 1420 -570 {}
N 1760 -520 1740 -520 {}
N 1740 -520 1740 -570 {}
N 1740 -570 1760 -570 {}
T {pull-down mirror} 1360 260 0 0 0.4 0.4 {}
T {20 uA diode, short
for a fast mirror
pole} 1370 90 0 1 0.22 0.22 {}
T {2x diode, matches
pull-up current} 1640 220 0 0 0.22 0.22 {}
N 1420 -490 1420 120 {}
C {lab_wire.sym} 1420 -200 1 0 {name=l14 lab=load_ctrl}
N 1460 150 1560 150 {}
N 1500 150 1500 80 {}
N 1500 80 1420 80 {}
N 1420 150 1400 150 {}
N 1400 150 1400 200 {}
N 1400 200 1420 200 {}
N 1600 150 1620 150 {}
N 1620 150 1620 200 {}
N 1620 200 1600 200 {}
N 1420 180 1420 300 {}
N 1600 180 1600 300 {}
T {cascode, twice the
mirror width for
headroom} 1510 -150 0 1 0.22 0.22 {}
N 1600 -30 1600 120 {}
C {lab_wire.sym} 1600 60 0 0 {name=l15 lab=pulldown_cas}
N 1560 -60 1540 -60 {}
N 1540 -60 1540 -10 {}
N 1600 -60 1660 -60 {}
C {lab_pin.sym} 1660 -60 0 1 {name=l16 lab=vss}
N 1600 -90 1600 -300 {}
T {pull-up mirror} 1820 260 0 0 0.4 0.4 {}
T {20 uA diode, short
for a fast mirror
pole} 1730 60 0 1 0.22 0.22 {}
T {1:1, cascoded
because its drain
follows vdd33} 2020 220 0 0 0.22 0.22 {}
N 1760 -490 1760 120 {}
C {lab_wire.sym} 1760 -140 1 0 {name=l17 lab=load_fb}
N 1800 150 1940 150 {}
N 1860 150 1860 80 {}
N 1860 80 1760 80 {}
N 1760 150 1740 150 {}
N 1740 150 1740 200 {}
N 1740 200 1760 200 {}
N 1980 150 2000 150 {}
N 2000 150 2000 200 {}
N 2000 200 1980 200 {}
N 1760 180 1760 300 {}
N 1980 180 1980 300 {}
T {cascode} 2090 -70 0 0 0.22 0.22 {}
N 1980 -30 1980 120 {}
C {lab_wire.sym} 1980 60 0 0 {name=l18 lab=pullup_cas}
N 1940 -60 1920 -60 {}
N 1920 -60 1920 -10 {}
N 1980 -60 2040 -60 {}
C {lab_pin.sym} 2040 -60 0 1 {name=l19 lab=vss}
N 660 -10 1920 -10 {}
T {long for output
resistance, no
cascode to keep vg's
swing} 1960 -630 0 1 0.22 0.22 {}
T {2x diode, vg to 0.3
V below vdd33} 2240 -640 0 0 0.22 0.22 {}
N 1980 -730 1980 -1100 {}
N 2200 -730 2200 -1100 {}
N 1980 -700 1960 -700 {}
N 1960 -700 1960 -750 {}
N 1960 -750 1980 -750 {}
N 2200 -700 2220 -700 {}
N 2220 -700 2220 -750 {}
N 2220 -750 2200 -750 {}
N 2020 -700 2160 -700 {}
N 2060 -700 2060 -620 {}
N 2060 -620 1980 -620 {}
N 1980 -670 1980 -90 {}
C {lab_wire.sym} 1980 -460 1 0 {name=l20 lab=pullup_gate}
N 2200 -670 2200 -300 {}
T {compensation} 2310 120 0 0 0.4 0.4 {}
N 1600 -300 3080 -300 {}
T {10 kOhm sets
the mid-band
loop gain} 2450 -220 0 0 0.22 0.22 {}
N 2420 -230 2420 -300 {}
N 2420 -170 2420 -120 {}
T {0.9 pF, zero near 18
MHz, so the settling
tail after a step is
about 15 ns} 2250 40 0 0 0.22 0.22 {}
N 2420 -120 2420 -70 {}
N 2420 -10 2420 300 {}
N 2420 -120 2760 -120 {}
C {lab_wire.sym} 2520 -120 0 0 {name=l22 lab=comp}
T {vg preset} 2640 -850 0 0 0.4 0.4 {}
T {lifts vg to a
follower
threshold, off
above it} 2490 -500 0 1 0.22 0.22 {}
N 2560 -450 2560 -1100 {}
N 2560 -390 2560 -300 {}
N 2560 -420 2500 -420 {}
C {lab_pin.sym} 2500 -420 0 0 {name=l23 lab=vss}
T {same for the
compensation
capacitor} 2740 -250 0 1 0.22 0.22 {}
N 2760 -210 2760 -1100 {}
N 2760 -150 2760 -120 {}
N 2760 -180 2700 -180 {}
C {lab_pin.sym} 2700 -180 0 0 {name=l24 lab=vss}
T {rated length, feeds
the stack only while
enabled} 3010 -720 0 0 0.22 0.22 {}
N 2920 -730 2920 -1100 {}
N 2920 -700 2940 -700 {}
N 2940 -700 2940 -750 {}
N 2940 -750 2920 -750 {}
C {lab_pin.sym} 2880 -700 0 0 {name=l25 lab=en33b}
T {about 20 uA,
independent of
the bias start} 2950 -590 0 0 0.22 0.22 {}
N 2920 -670 2920 -610 {}
C {lab_wire.sym} 2920 -640 1 0 {name=l26 lab=preset_top}
T {two follower
fingers, below
the replica
density} 3010 -390 0 0 0.22 0.22 {}
N 2920 -550 2920 -450 {}
N 2880 -420 2860 -420 {}
N 2860 -420 2860 -500 {}
N 2860 -500 2920 -500 {}
N 2600 -420 2860 -420 {}
N 2800 -180 2820 -180 {}
N 2820 -180 2820 -420 {}
C {lab_wire.sym} 2680 -420 0 0 {name=l27 lab=preset}
N 2920 -420 2980 -420 {}
C {lab_pin.sym} 2980 -420 0 1 {name=l28 lab=vss}
T {as XM46} 3010 -130 0 0 0.22 0.22 {}
N 2920 -390 2920 -150 {}
C {lab_wire.sym} 2920 -220 1 0 {name=l29 lab=preset_mid}
N 2880 -120 2860 -120 {}
N 2860 -120 2860 -180 {}
N 2860 -180 2920 -180 {}
N 2920 -120 2940 -120 {}
N 2940 -120 2940 -70 {}
N 2940 -70 2920 -70 {}
N 2920 -90 2920 300 {}
T {fast clamp comparator} 3220 -850 0 0 0.4 0.4 {}
T {7.5 uA tail} 3460 -1020 0 0 0.22 0.22 {}
N 3380 -1010 3380 -1100 {}
N 3380 -980 3400 -980 {}
N 3400 -980 3400 -1030 {}
N 3400 -1030 3380 -1030 {}
N 3340 -980 3320 -980 {}
N 3320 -980 3320 -900 {}
N 3380 -950 3380 -780 {}
N 3220 -780 3520 -780 {}
C {lab_wire.sym} 3280 -780 0 0 {name=l30 lab=fast_tail}
T {wide for a steep
onset, well on
vdd33 as XM10} 3240 -640 0 0 0.22 0.22 {}
T {well on vdd33, so the
tail rising at enable
does not couple into
vclamp} 3670 -760 0 0 0.22 0.22 {}
N 3220 -730 3220 -780 {}
N 3520 -730 3520 -780 {}
N 3220 -700 3280 -700 {}
C {lab_pin.sym} 3280 -700 0 1 {name=l31 lab=vdd33}
N 3520 -700 3460 -700 {}
C {lab_pin.sym} 3460 -700 0 0 {name=l32 lab=vdd33}
C {lab_pin.sym} 3180 -700 0 0 {name=l33 lab=vring}
C {lab_pin.sym} 3560 -700 0 1 {name=l34 lab=vclamp}
N 3220 -670 3220 300 {}
T {fast pull-down} 3360 260 0 0 0.4 0.4 {}
N 3520 -670 3520 120 {}
C {lab_wire.sym} 3520 -520 1 0 {name=l35 lab=fast_out}
T {4 uA offset sets
the fast onset
near vclamp} 3310 90 0 1 0.22 0.22 {}
T {4x diode, more costs
clamp margin now
that vclamp is stiff} 3760 40 0 0 0.22 0.22 {}
T {diode for a
proportional
path} 3500 -10 0 1 0.22 0.22 {}
N 3400 120 3400 60 {}
N 3400 60 3520 60 {}
C {lab_pin.sym} 3360 150 0 0 {name=l36 lab=iref}
N 3560 150 3680 150 {}
N 3600 150 3600 80 {}
N 3600 80 3520 80 {}
N 3400 150 3420 150 {}
N 3420 150 3420 200 {}
N 3420 200 3400 200 {}
N 3400 180 3400 300 {}
N 3520 150 3500 150 {}
N 3500 150 3500 200 {}
N 3500 200 3520 200 {}
N 3520 180 3520 300 {}
N 3720 150 3740 150 {}
N 3740 150 3740 200 {}
N 3740 200 3720 200 {}
N 3720 180 3720 300 {}
N 3720 120 3720 40 {}
C {lab_pin.sym} 3720 40 0 1 {name=l37 lab=vg}
T {keeps the fast
node near onset} 3620 -480 0 1 0.22 0.22 {}
N 3700 -430 3700 -1100 {}
N 3700 -370 3700 -300 {}
N 3700 -300 3520 -300 {}
N 3700 -400 3640 -400 {}
C {lab_pin.sym} 3640 -400 0 0 {name=l38 lab=vss}
T {clamp integrator} 3880 -850 0 0 0.4 0.4 {}
T {2.5 uA brings the
catchers up within
about 40 ns of
enable} 4020 -1020 0 0 0.22 0.22 {}
N 3940 -1010 3940 -1100 {}
N 3940 -980 3960 -980 {}
N 3960 -980 3960 -1030 {}
N 3960 -1030 3940 -1030 {}
N 3900 -980 3880 -980 {}
N 3880 -980 3880 -900 {}
T {replica of the
catchers} 4030 -110 0 0 0.22 0.22 {}
T {2x pull-down,
sets idle
level} 3980 80 0 0 0.22 0.22 {}
N 3940 -950 3940 -180 {}
N 3900 -150 3880 -150 {}
N 3880 -150 3880 -230 {}
N 3880 -230 3940 -230 {}
N 3940 -120 3940 120 {}
C {lab_wire.sym} 3940 20 1 0 {name=l39 lab=catch_stack}
N 3900 150 3880 150 {}
N 3880 150 3880 70 {}
N 3880 70 3940 70 {}
N 3940 -150 4000 -150 {}
C {lab_pin.sym} 4000 -150 0 1 {name=l40 lab=vss}
N 3940 150 3960 150 {}
N 3960 150 3960 200 {}
N 3960 200 3940 200 {}
N 3940 180 3940 300 {}
N 3740 -400 3940 -400 {}
C {lab_wire.sym} 3820 -400 0 0 {name=l41 lab=catch_bias}
T {integrating clamp comparator} 4220 -850 0 0 0.4 0.4 {}
T {2.5 uA tail} 4440 -1020 0 0 0.22 0.22 {}
N 4360 -1010 4360 -1100 {}
N 4360 -980 4380 -980 {}
N 4380 -980 4380 -1030 {}
N 4380 -1030 4360 -1030 {}
N 4320 -980 4300 -980 {}
N 4300 -980 4300 -900 {}
N 420 -900 4300 -900 {}
N 4360 -950 4360 -780 {}
N 4260 -780 4460 -780 {}
C {lab_wire.sym} 4410 -780 0 0 {name=l42 lab=int_tail}
T {16 um2 per side
for low offset} 4190 -630 0 1 0.22 0.22 {}
T {matches vring side,
well on its tail
because on vdd33 the
operating point at
ss_cold fails} 4610 -740 0 0 0.22 0.22 {}
N 4260 -730 4260 -780 {}
N 4460 -730 4460 -780 {}
N 4260 -700 4280 -700 {}
N 4280 -700 4280 -750 {}
N 4280 -750 4260 -750 {}
N 4460 -700 4440 -700 {}
N 4440 -700 4440 -750 {}
N 4440 -750 4460 -750 {}
C {lab_pin.sym} 4220 -700 0 0 {name=l43 lab=vring}
C {lab_pin.sym} 4500 -700 0 1 {name=l44 lab=vclamp}
T {long load for
low offset} 4220 70 0 1 0.22 0.22 {}
T {matches load
diode} 4500 80 0 0 0.22 0.22 {}
N 4260 -670 4260 120 {}
N 4460 -670 4460 120 {}
C {lab_wire.sym} 4260 -200 1 0 {name=l45 lab=int_mirror}
N 4300 150 4420 150 {}
N 4340 150 4340 80 {}
N 4340 80 4260 80 {}
N 4260 150 4240 150 {}
N 4240 150 4240 200 {}
N 4240 200 4260 200 {}
N 4460 150 4480 150 {}
N 4480 150 4480 200 {}
N 4480 200 4460 200 {}
N 4260 180 4260 300 {}
N 4460 180 4460 300 {}
N 4460 -250 4980 -250 {}
C {lab_wire.sym} 4560 -250 0 0 {name=l46 lab=integrator}
T {0.36 pF, fast enough
to take over from the
4x fast path at enable} 4710 -60 0 0 0.22 0.22 {}
N 4680 -130 4680 -250 {}
N 4680 -70 4680 300 {}
T {sinks the
saturated
amplifier
current} 4920 80 0 0 0.22 0.22 {}
N 4840 150 4820 150 {}
N 4820 150 4820 -250 {}
N 4880 120 4880 40 {}
C {lab_pin.sym} 4880 40 0 1 {name=l47 lab=vg}
N 4880 150 4900 150 {}
N 4900 150 4900 200 {}
N 4900 200 4880 200 {}
N 4880 180 4880 300 {}
T {small, only sources
the comparator tail} 5070 -430 0 0 0.22 0.22 {}
N 3940 -400 4940 -400 {}
N 4980 -430 4980 -1100 {}
N 4980 -370 4980 -250 {}
N 4980 -400 5040 -400 {}
C {lab_pin.sym} 5040 -400 0 1 {name=l48 lab=vss}
T {disable pull-downs} 5280 -600 0 0 0.4 0.4 {}
T {rated length,
turns the pmos
mirrors off} 5400 -930 0 0 0.22 0.22 {}
N 5360 -1010 5360 -1100 {}
N 5360 -980 5380 -980 {}
N 5380 -980 5380 -1030 {}
N 5380 -1030 5360 -1030 {}
N 5320 -980 5300 -980 {}
N 5300 -980 5300 -760 {}
N 5360 -950 5360 -890 {}
C {lab_pin.sym} 5360 -890 1 0 {name=l49 lab=pbias}
T {rated length,
turns the pull-up
off} 5640 -930 0 0 0.22 0.22 {}
N 5600 -1010 5600 -1100 {}
N 5600 -980 5620 -980 {}
N 5620 -980 5620 -1030 {}
N 5620 -1030 5600 -1030 {}
N 5560 -980 5540 -980 {}
N 5540 -980 5540 -760 {}
N 5600 -950 5600 -890 {}
C {lab_pin.sym} 5600 -890 1 0 {name=l50 lab=pullup_gate}
N 5300 -760 5820 -760 {}
T {rated length,
only holds a
gate node} 5400 200 0 0 0.22 0.22 {}
N 5360 180 5360 300 {}
N 5360 150 5380 150 {}
N 5380 150 5380 200 {}
N 5380 200 5360 200 {}
N 5320 150 5300 150 {}
N 5300 150 5300 -80 {}
N 5360 120 5360 20 {}
C {lab_pin.sym} 5360 20 3 1 {name=l52 lab=iref}
T {rated length,
discharges 0.9
pF in tens of ns} 5640 200 0 0 0.22 0.22 {}
N 5600 180 5600 300 {}
N 5600 150 5620 150 {}
N 5620 150 5620 200 {}
N 5620 200 5600 200 {}
N 5560 150 5540 150 {}
N 5540 150 5540 -80 {}
N 5600 120 5600 20 {}
C {lab_pin.sym} 5600 20 3 1 {name=l53 lab=vg}
T {empties 20 pF
from 1.3 V in
about 30 ns} 5880 200 0 0 0.22 0.22 {}
N 5840 180 5840 300 {}
N 5840 150 5860 150 {}
N 5860 150 5860 200 {}
N 5860 200 5840 200 {}
N 5800 150 5780 150 {}
N 5780 150 5780 -80 {}
N 5840 120 5840 20 {}
C {lab_pin.sym} 5840 20 3 1 {name=l54 lab=vring}
T {empties 2.5 pF
in under 20 ns} 6120 200 0 0 0.22 0.22 {}
N 6080 180 6080 300 {}
N 6080 150 6100 150 {}
N 6100 150 6100 200 {}
N 6100 200 6080 200 {}
N 6040 150 6020 150 {}
N 6020 150 6020 -80 {}
N 6080 120 6080 20 {}
C {lab_pin.sym} 6080 20 3 1 {name=l55 lab=vrep}
T {resets the
integrator} 6360 200 0 0 0.22 0.22 {}
N 6320 180 6320 300 {}
N 6320 150 6340 150 {}
N 6340 150 6340 200 {}
N 6340 200 6320 200 {}
N 6280 150 6260 150 {}
N 6260 150 6260 -80 {}
N 6320 120 6320 20 {}
C {lab_pin.sym} 6320 20 3 1 {name=l56 lab=integrator}
T {turns both
catchers off} 6600 200 0 0 0.22 0.22 {}
N 6560 180 6560 300 {}
N 6560 150 6580 150 {}
N 6580 150 6580 200 {}
N 6580 200 6560 200 {}
N 6520 150 6500 150 {}
N 6500 150 6500 -80 {}
N 6560 120 6560 20 {}
C {lab_pin.sym} 6560 20 3 1 {name=l57 lab=catch_bias}
T {keeps both
preset followers
off} 6840 200 0 0 0.22 0.22 {}
N 6800 180 6800 300 {}
N 6800 150 6820 150 {}
N 6820 150 6820 200 {}
N 6820 200 6800 200 {}
N 6760 150 6740 150 {}
N 6740 150 6740 -80 {}
N 6800 120 6800 20 {}
C {lab_pin.sym} 6800 20 3 1 {name=l58 lab=preset}
T {turns both
cascodes off} 7080 200 0 0 0.22 0.22 {}
N 7040 180 7040 300 {}
N 7040 150 7060 150 {}
N 7060 150 7060 200 {}
N 7060 200 7040 200 {}
N 7000 150 6980 150 {}
N 6980 150 6980 -80 {}
N 7040 120 7040 20 {}
C {lab_pin.sym} 7040 20 3 1 {name=l59 lab=vcasn}
N 5300 -80 7260 -80 {}
N 0 -1100 5600 -1100 {}
N 0 300 7040 300 {}
C {iopin.sym} 0 -1100 0 1 {name=p0 lab=vdd33}
C {iopin.sym} 0 300 0 1 {name=p1 lab=vss}
C {iopin.sym} 5820 -760 0 0 {name=p2 lab=en33}
C {iopin.sym} 7260 -80 0 0 {name=p3 lab=en33b}
C {iopin.sym} 0 60 0 1 {name=p4 lab=iref}
C {iopin.sym} 1380 -520 0 1 {name=p5 lab=vctrl}
C {iopin.sym} 1800 -520 0 0 {name=p6 lab=vrep}
C {iopin.sym} 1520 -700 0 0 {name=p7 lab=vring}
C {iopin.sym} 1180 -700 0 1 {name=p8 lab=vclamp}
C {iopin.sym} 3080 -300 0 0 {name=p9 lab=vg}
