v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -280 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M4 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=M9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -80 0 0 {name=M13 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 600 300 0 0 {name=C1 value=1f m=1}
C {capa.sym} 1100 300 0 0 {name=C2 value=1f m=1}
C {capa.sym} 1600 300 0 0 {name=C3 value=2f m=1}
C {capa.sym} 2000 300 0 0 {name=C4 value=1f m=1}
T {input stage} 220 -520 0 0 0.4 0.4 {}
T {transparent while in is low} 220 -475 0 0 0.22 0.22 {}
T {two PMOS in series, so
twice the NMOS width} 410 -320 0 0 0.22 0.22 {}
T {same as its series
partner} 460 -140 0 0 0.22 0.22 {}
T {pulls first low in the
250 ps low phase at 2
GHz with margin at ss} 410 130 0 0 0.22 0.22 {}
N 320 -310 320 -400 {}
N 320 -280 340 -280 {}
N 340 -280 340 -330 {}
N 340 -330 320 -330 {}
N 320 -250 320 -150 {}
C {lab_wire.sym} 320 -240 1 0 {name=l3 lab=stack1}
N 320 -120 380 -120 {}
C {lab_pin.sym} 380 -120 0 1 {name=l4 lab=vdd}
N 320 -90 320 90 {}
N 320 120 340 120 {}
N 340 120 340 170 {}
N 340 170 320 170 {}
N 320 150 320 400 {}
N 280 -280 200 -280 {}
C {lab_pin.sym} 200 -280 0 0 {name=l5 lab=feedback}
N 240 -280 240 120 {}
N 240 120 280 120 {}
N 0 -120 280 -120 {}
T {precharged stage} 720 -520 0 0 0.4 0.4 {}
T {evaluates while in is high} 720 -475 0 0 0.22 0.22 {}
T {precharges second within
the low phase, small to
keep the load on in low} 910 -160 0 0 0.22 0.22 {}
T {two NMOS in series, so
twice the width of a
single one} 960 70 0 0 0.22 0.22 {}
T {same as its series
partner} 910 290 0 0 0.22 0.22 {}
N 820 -150 820 -400 {}
N 820 -120 840 -120 {}
N 840 -120 840 -170 {}
N 840 -170 820 -170 {}
N 820 -90 820 90 {}
N 820 120 880 120 {}
C {lab_pin.sym} 880 120 0 1 {name=l7 lab=vss}
N 820 150 820 250 {}
C {lab_wire.sym} 820 160 1 0 {name=l8 lab=stack2}
N 820 280 840 280 {}
N 840 280 840 330 {}
N 840 330 820 330 {}
N 820 310 820 400 {}
N 780 -120 700 -120 {}
C {lab_pin.sym} 700 -120 0 0 {name=l9 lab=in}
N 740 -120 740 280 {}
N 740 280 780 280 {}
N 320 0 680 0 {}
N 680 0 680 120 {}
N 680 120 780 120 {}
C {lab_wire.sym} 400 0 0 0 {name=l10 lab=first}
T {output stage} 1220 -520 0 0 0.4 0.4 {}
T {evaluates while in is high} 1220 -475 0 0 0.22 0.22 {}
T {drives feedback high
against its three gates
and the buffer} 1410 -160 0 0 0.22 0.22 {}
T {two NMOS in series, as
XM5 and XM6} 1460 70 0 0 0.22 0.22 {}
T {same as its series
partner} 1410 290 0 0 0.22 0.22 {}
N 1320 -150 1320 -400 {}
N 1320 -120 1340 -120 {}
N 1340 -120 1340 -170 {}
N 1340 -170 1320 -170 {}
N 1320 -90 1320 90 {}
N 1320 120 1380 120 {}
C {lab_pin.sym} 1380 120 0 1 {name=l11 lab=vss}
N 1320 150 1320 250 {}
C {lab_wire.sym} 1320 160 1 0 {name=l12 lab=stack3}
N 1320 280 1340 280 {}
N 1340 280 1340 330 {}
N 1340 330 1320 330 {}
N 1320 310 1320 400 {}
N 1280 -120 1240 -120 {}
N 1240 -120 1240 280 {}
N 1240 280 1280 280 {}
N 820 0 1240 0 {}
C {lab_wire.sym} 900 0 0 0 {name=l13 lab=second}
N 1280 120 1200 120 {}
C {lab_pin.sym} 1200 120 0 0 {name=l14 lab=in}
T {output buffer} 1720 -520 0 0 0.4 0.4 {}
T {twice the NMOS for equal
edges} 1910 -120 0 0 0.22 0.22 {}
T {light load on the
dynamic feedback node} 1910 90 0 0 0.22 0.22 {}
N 1820 -110 1820 -400 {}
N 1820 -80 1840 -80 {}
N 1840 -80 1840 -130 {}
N 1840 -130 1820 -130 {}
N 1820 110 1820 400 {}
N 1820 80 1840 80 {}
N 1840 80 1840 130 {}
N 1840 130 1820 130 {}
N 1820 -50 1820 50 {}
N 1780 -80 1780 80 {}
T {twice the NMOS for equal
edges} 2310 -120 0 0 0.22 0.22 {}
T {a fanout of four into the
logic's clock buffer and its
wire, about 20 fF} 2310 90 0 0 0.22 0.22 {}
N 2220 -110 2220 -400 {}
N 2220 -80 2240 -80 {}
N 2240 -80 2240 -130 {}
N 2240 -130 2220 -130 {}
N 2220 110 2220 400 {}
N 2220 80 2240 80 {}
N 2240 80 2240 130 {}
N 2240 130 2220 130 {}
N 2220 -50 2220 50 {}
N 2180 -80 2180 80 {}
N 1320 0 1780 0 {}
C {lab_wire.sym} 1400 0 0 0 {name=l15 lab=feedback}
N 1820 0 2180 0 {}
C {lab_wire.sym} 1900 0 0 0 {name=l16 lab=middle}
N 2220 0 2500 0 {}
T {estimated wire load} 660 290 0 0 0.22 0.22 {}
N 600 0 600 270 {}
N 600 330 600 400 {}
T {estimated wire load} 1160 290 0 0 0.22 0.22 {}
N 1100 0 1100 270 {}
N 1100 330 1100 400 {}
T {estimated wire load,
three gates and the
buffer} 1660 290 0 0 0.22 0.22 {}
N 1600 0 1600 270 {}
N 1600 330 1600 400 {}
T {estimated wire load} 2060 290 0 0 0.22 0.22 {}
N 2000 0 2000 270 {}
N 2000 330 2000 400 {}
N 0 -400 2220 -400 {}
N 0 400 2220 400 {}
C {iopin.sym} 0 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p1 lab=vss}
C {iopin.sym} 0 -120 0 1 {name=p2 lab=in}
C {iopin.sym} 2500 0 0 0 {name=p3 lab=out}
