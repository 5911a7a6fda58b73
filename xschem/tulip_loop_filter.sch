v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tulip_loop_filter: R1 in series with C1, and C2, from vctrl to vss} -300 -700 0 0 0.4 0.4 {}
T {Loop gain Icp Kvco Z(s) / (N s), Z = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))).} -300 -650 0 0 0.22 0.22 {}
T {Icp 30 uA; Kvco/N at the geometric middle of 3 to 5 GHz/V over N 10 to 20 (0.274 GHz/V); fc 3.9 MHz.} -300 -620 0 0 0.22 0.22 {}
T {60 degrees wants C1/C2 = 13 (phase peak atan(13 / (2 sqrt 14))), zero at fc / sqrt 14, pole at fc sqrt 14.} -300 -590 0 0 0.22 0.22 {}
T {C1 + C2 = Icp Kvco sqrt(14) / (N (2 pi fc)^2) = 51.9 pF: C1 48.2 pF, C2 3.7 pF, R1 = sqrt 14 / (2 pi fc C1) = 3.19 kOhm.} -300 -560 0 0 0.22 0.22 {}
T {At Icp 30 uA: N 10 gives 4.2 MHz, 60 deg (3 GHz/V) and 6.5 MHz, 57 deg (5 GHz/V);} -300 -530 0 0 0.22 0.22 {}
T {N 20 gives 2.3 MHz, 57 deg (3 GHz/V) and 3.6 MHz, 60 deg (5 GHz/V). benches/pump.py prints the same from the simulated filter.} -300 -500 0 0 0.22 0.22 {}
N -200 -300 1400 -300 {}
N -200 100 1400 100 {}
N 200 -100 1000 -100 {}
C {iopin.sym} -300 -300 0 0 {name=pvctrl lab=vctrl}
N -300 -300 -200 -300 {}
C {iopin.sym} -300 100 0 0 {name=pvss lab=vss}
N -300 100 -200 100 {}
C {lab_wire.sym} 600 -100 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=2e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -300 200 -230 {}
N 200 -170 200 -100 {}
T {3.2 kOhm at 260 Ohm/sq, 2 um wide for low noise spread} 230 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1a model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 200 -100 200 -30 {}
N 200 30 200 100 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1b model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 360 -100 360 -30 {}
N 360 30 360 100 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1c model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 520 -100 520 -30 {}
N 520 30 520 100 {}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=C1d model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 680 -100 680 -30 {}
N 680 30 680 100 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1e model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 840 -100 840 -30 {}
N 840 30 840 100 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1f model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
N 1000 -100 1000 -30 {}
N 1000 30 1000 100 {}
T {C1: six of 8.0 pF, 48 pF} 230 40 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
N 1300 -300 1300 -130 {}
N 1300 -70 1300 100 {}
T {C2 3.75 pF, C1/13} 1330 -140 0 0 0.22 0.22 {}
