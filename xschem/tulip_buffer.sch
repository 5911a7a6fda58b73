v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 0 {name=M3 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -80 0 0 {name=M4 l=0.13u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 620 220 0 0 {name=C1 value=5f m=1}
N 0 -300 840 -300 {}
N 0 300 840 300 {}
T {first inverter} 200 -220 0 0 0.4 0.4 {}
T {twice the NMOS for equal
edges} 410 -120 0 0 0.22 0.22 {}
T {fanout of three from the
shaper} 410 90 0 0 0.22 0.22 {}
N 320 -110 320 -300 {}
N 320 -80 340 -80 {}
N 340 -80 340 -130 {}
N 340 -130 320 -130 {}
N 320 110 320 300 {}
N 320 80 340 80 {}
N 340 80 340 130 {}
N 340 130 320 130 {}
N 320 -50 320 50 {}
N 280 -80 280 80 {}
N 0 0 280 0 {}
T {output inverter} 720 -220 0 0 0.4 0.4 {}
T {twice the NMOS for equal
edges} 930 -120 0 0 0.22 0.22 {}
T {100 fF with 30 ps edges} 930 90 0 0 0.22 0.22 {}
N 840 -110 840 -300 {}
N 840 -80 860 -80 {}
N 860 -80 860 -130 {}
N 860 -130 840 -130 {}
N 840 110 840 300 {}
N 840 80 860 80 {}
N 860 80 860 130 {}
N 860 130 840 130 {}
N 840 -50 840 50 {}
N 800 -80 800 80 {}
N 320 0 800 0 {}
C {lab_wire.sym} 400 0 0 0 {name=l4 lab=mid}
N 840 0 1180 0 {}
T {wire load} 640 150 0 0 0.4 0.4 {}
T {estimated wire load} 680 205 0 0 0.22 0.22 {}
N 620 0 620 190 {}
N 620 250 620 300 {}
C {iopin.sym} 0 -300 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 0 0 1 {name=p2 lab=in}
C {iopin.sym} 1180 0 0 0 {name=p3 lab=out}
