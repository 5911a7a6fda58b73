v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 0 3 1 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 360 -190 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 380 220 0 0 {name=C1 value=3f m=1}
N 0 -340 500 -340 {}
N 0 340 500 340 {}
T {coupling} 110 -100 0 0 0.4 0.4 {}
T {about 120 fF, ten times
the inverter input} 110 50 0 1 0.22 0.22 {}
N 0 0 170 0 {}
T {self-biased inverter} 720 -240 0 0 0.4 0.4 {}
T {twice the NMOS, trip near vdd/2} 590 -120 0 0 0.22 0.22 {}
T {crowbar current near 0.15 mA at
trip} 590 90 0 0 0.22 0.22 {}
N 500 -110 500 -340 {}
N 500 -80 520 -80 {}
N 520 -80 520 -130 {}
N 520 -130 500 -130 {}
N 500 110 500 340 {}
N 500 80 520 80 {}
N 520 80 520 130 {}
N 520 130 500 130 {}
N 500 -50 500 50 {}
N 460 -80 460 80 {}
N 230 0 460 0 {}
C {lab_wire.sym} 290 0 0 0 {name=l4 lab=mid}
N 500 0 840 0 {}
T {about 80 kOhm, R times
Cc under 10 ns} 330 -220 0 1 0.22 0.22 {}
N 700 0 700 -280 {}
N 700 -280 360 -280 {}
N 360 -280 360 -220 {}
N 360 -160 360 0 {}
T {wire load} 150 180 0 0 0.4 0.4 {}
T {estimated wire load} 150 225 0 0 0.22 0.22 {}
N 380 0 380 190 {}
N 380 250 380 340 {}
C {iopin.sym} 0 -340 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 340 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 0 0 1 {name=p2 lab=in}
C {iopin.sym} 840 0 0 0 {name=p3 lab=out}
