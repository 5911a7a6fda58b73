* made by xschem 3.4.7 (make netlists) from xschem/tulip_shaper.sch of commit acebb38, the cell before it was drawn
.subckt tulip_shaper vdd vss in out
*.PININFO vdd:B vss:B in:B out:B
XC1 in mid cap_cmim w=9e-6 l=9e-6 m=1
XM1 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XR1 out mid vss rhigh w=0.5e-6 l=30e-6 m=1 b=0
C1 mid vss 3f m=1
.ends
