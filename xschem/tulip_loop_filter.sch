v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tulip_loop_filter: R1 in series with C1, and C2, from vctrl to vss} -300 -700 0 0 0.4 0.4 {}
T {Loop gain Icp Kvco Z(s) H(s) exp(-s T/2) / (N s), Z = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))),} -300 -650 0 0 0.22 0.22 {}
T {H the regulator (5 ns pole, with a fifth of its step on a 14 ns tail) and T/2 the detector's sampling delay of 5 ns.} -300 -620 0 0 0.22 0.22 {}
T {Sized for the worst case over Icp 15 to 24 uA (the pump over corners), Kvco 5.2 to 7.6 GHz/V (the band at every corner) and N 10 to 20:} -300 -590 0 0 0.22 0.22 {}
T {a grid of R1, C1 and C1/C2 gave at least 47 deg at 20 uA with R1 2.0 kOhm, C1 90 pF and C2 3 pF, crossover 1.4 to 5.4 MHz.} -300 -560 0 0 0.22 0.22 {}
T {benches/pump.py prints the same from the simulated filter and the corner's own pump current.} -300 -530 0 0 0.22 0.22 {}
N -200 -300 2360 -300 {}
N -200 100 2360 100 {}
N 200 -100 1960 -100 {}
C {iopin.sym} -300 -300 0 0 {name=pvctrl lab=vctrl}
N -300 -300 -200 -300 {}
C {iopin.sym} -300 100 0 0 {name=pvss lab=vss}
N -300 100 -200 100 {}
C {lab_wire.sym} 600 -100 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R1 w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -300 200 -230 {}
N 200 -170 200 -100 {}
T {2.0 kOhm, 7.5 squares, 2 um wide} 230 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1a model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 200 -100 200 -30 {}
N 200 30 200 100 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1b model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 360 -100 360 -30 {}
N 360 30 360 100 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1c model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 520 -100 520 -30 {}
N 520 30 520 100 {}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=C1d model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 680 -100 680 -30 {}
N 680 30 680 100 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1e model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 840 -100 840 -30 {}
N 840 30 840 100 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1f model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1000 -100 1000 -30 {}
N 1000 30 1000 100 {}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=C1g model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1160 -100 1160 -30 {}
N 1160 30 1160 100 {}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C1h model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1320 -100 1320 -30 {}
N 1320 30 1320 100 {}
C {sg13g2_pr/cap_cmim.sym} 1480 0 0 0 {name=C1i model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1480 -100 1480 -30 {}
N 1480 30 1480 100 {}
C {sg13g2_pr/cap_cmim.sym} 1640 0 0 0 {name=C1j model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1640 -100 1640 -30 {}
N 1640 30 1640 100 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1k model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1800 -100 1800 -30 {}
N 1800 30 1800 100 {}
C {sg13g2_pr/cap_cmim.sym} 1960 0 0 0 {name=C1l model=cap_cmim w=70.7e-6 l=70.7e-6 m=1 spiceprefix=X}
N 1960 -100 1960 -30 {}
N 1960 30 1960 100 {}
T {C1: twelve units of 7.5 pF, 90 pF, since a kit MIM capacitor holds 8 pF at most} 230 40 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2260 -100 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
N 2260 -300 2260 -130 {}
N 2260 -70 2260 100 {}
T {C2 3 pF, C1/30} 2290 -140 0 0 0.22 0.22 {}
