v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tulip_loop_filter: R1 in series with C1, and C2, from vctrl to vss} 0 -700 0 0 0.4 0.4 {}
T {Loop gain Icp Kvco Z(s) / (N s), Z = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).} 0 -650 0 0 0.22 0.22 {}
T {Icp 30 uA; Kvco/N at the geometric middle of 3 to 5 GHz/V over N 10 to 20 (0.274 GHz/V); fc 3.9 MHz.} 0 -620 0 0 0.22 0.22 {}
T {60 degrees wants C1/C2 = 13 (phase peak atan(13 / (2 sqrt 14))), zero at fc / sqrt 14, pole at fc sqrt 14.} 0 -590 0 0 0.22 0.22 {}
T {C1 + C2 = Icp Kvco sqrt(14) / (N (2 pi fc)^2) = 51.9 pF: C1 48.2 pF, C2 3.7 pF, R1 = sqrt 14 / (2 pi fc C1) = 3.19 kOhm.} 0 -560 0 0 0.22 0.22 {}
T {At Icp 30 uA: N 10 gives 4.2 MHz, 60 deg (3 GHz/V) and 6.5 MHz, 57 deg (5 GHz/V);} 0 -530 0 0 0.22 0.22 {}
T {N 20 gives 2.3 MHz, 57 deg (3 GHz/V) and 3.6 MHz, 60 deg (5 GHz/V). benches/pump.py prints the same from the simulated filter.} 0 -500 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=2e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -330 200 -350 {}
C {lab_pin.sym} 200 -350 1 0 {name=l1 sig_type=std_logic lab=vctrl}
N 200 -270 200 -250 {}
C {lab_pin.sym} 200 -250 3 0 {name=l2 sig_type=std_logic lab=mid}
T {3.2 kOhm at 260 Ohm/sq, 2 um wide for low noise spread} 230 -340 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1a model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 200 -130 200 -150 {}
C {lab_pin.sym} 200 -150 1 0 {name=l3 sig_type=std_logic lab=mid}
N 200 -70 200 -50 {}
C {lab_pin.sym} 200 -50 3 0 {name=l4 sig_type=std_logic lab=vss}
T {C1: six of 8.0 pF, 48 pF} 230 -140 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=C1b model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 360 -130 360 -150 {}
C {lab_pin.sym} 360 -150 1 0 {name=l5 sig_type=std_logic lab=mid}
N 360 -70 360 -50 {}
C {lab_pin.sym} 360 -50 3 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 -100 0 0 {name=C1c model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 520 -130 520 -150 {}
C {lab_pin.sym} 520 -150 1 0 {name=l7 sig_type=std_logic lab=mid}
N 520 -70 520 -50 {}
C {lab_pin.sym} 520 -50 3 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 -100 0 0 {name=C1d model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 680 -130 680 -150 {}
C {lab_pin.sym} 680 -150 1 0 {name=l9 sig_type=std_logic lab=mid}
N 680 -70 680 -50 {}
C {lab_pin.sym} 680 -50 3 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=C1e model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 840 -130 840 -150 {}
C {lab_pin.sym} 840 -150 1 0 {name=l11 sig_type=std_logic lab=mid}
N 840 -70 840 -50 {}
C {lab_pin.sym} 840 -50 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C1f model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 1000 -130 1000 -150 {}
C {lab_pin.sym} 1000 -150 1 0 {name=l13 sig_type=std_logic lab=mid}
N 1000 -70 1000 -50 {}
C {lab_pin.sym} 1000 -50 3 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
N 1300 -330 1300 -350 {}
C {lab_pin.sym} 1300 -350 1 0 {name=l15 sig_type=std_logic lab=vctrl}
N 1300 -270 1300 -250 {}
C {lab_pin.sym} 1300 -250 3 0 {name=l16 sig_type=std_logic lab=vss}
T {C2 3.75 pF, C1/13} 1330 -340 0 0 0.22 0.22 {}
C {iopin.sym} -300 -350 0 0 {name=pvctrl lab=vctrl}
N -300 -350 -200 -350 {}
C {lab_pin.sym} -200 -350 0 1 {name=l17 sig_type=std_logic lab=vctrl}
C {iopin.sym} -300 -290 0 0 {name=pvss lab=vss}
N -300 -290 -200 -290 {}
C {lab_pin.sym} -200 -290 0 1 {name=l18 sig_type=std_logic lab=vss}
