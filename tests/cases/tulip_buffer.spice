* made by xschem 3.4.7 (make netlists) from xschem/tulip_buffer.sch of commit acebb38, the cell before it was drawn
.subckt tulip_buffer vdd vss in out
*.PININFO vdd:B vss:B in:B out:B
XM1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 m=1
XM3 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=6 m=1
XM4 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12 m=1
C1 mid vss 5f m=1
.ends
